# SLATO qualifier model

# Levels are 0, 1 or None (unknown, as after power-up before any reset).


def both(first, second):
    if first == 0 or second == 0:
        return 0
    if first == 1 and second == 1:
        return 1
    return None


def either(first, second):
    if first == 1 or second == 1:
        return 1
    if first == 0 and second == 0:
        return 0
    return None


class Qualifier:
    """The qualifier's rules, applied to one input change at a time."""

    INPUTS = ("en", "rst_n", "clk_raw")
    OUTPUTS = ("osc_en", "clk_out", "clk_ok")
    PERIODS = 4

    def __init__(self, en=None, rst_n=None, clk_raw=None):
        self.en = en
        self.rst_n = rst_n
        self.clk_raw = clk_raw
        self.periods = None
        self.counted = None
        self.gate = None
        self.settle()

    @property
    def osc_en(self):
        return either(self.en, self.gate)

    @property
    def clk_out(self):
        return both(self.clk_raw, self.gate)

    # clk_ok is the count masked by en, so it falls at once on en low
    @property
    def clk_ok(self):
        return both(self.counted, self.en)

    def outputs(self):
        return {name: getattr(self, name) for name in self.OUTPUTS}

    def set(self, name, value):
        if name not in self.INPUTS or value not in (0, 1):
            raise ValueError(f"no input {name} at level {value}")
        before = getattr(self, name)
        if value == before:
            return self.outputs()
        setattr(self, name, value)

        # Count periods on clk_raw's rising edge
        # Edge one starts period one, so the count is done on edge five.
        if name == "clk_raw" and before == 0:
            counting = both(self.rst_n, self.osc_en)
            if counting == 1 and self.periods is not None:
                if self.periods < self.PERIODS:
                    self.periods += 1
                else:
                    self.counted = 1
            elif counting != 0:
                self.periods = None
                self.counted = None

        # Sample en into the gate on clk_raw's falling edge
        if name == "clk_raw" and before == 1:
            self.gate = both(self.en, self.counted)

        self.settle()
        return self.outputs()

    def settle(self):
        # Close the gate on rst_n low, or on en low while clk_raw is low
        gate_kept = both(self.rst_n, either(self.en, self.clk_raw))
        if gate_kept == 0:
            self.gate = 0
        elif gate_kept is None and self.gate != 0:
            self.gate = None

        # Clear the counter on rst_n low or osc_en low
        counting = both(self.rst_n, self.osc_en)
        if counting == 0:
            self.periods = 0
            self.counted = 0
        elif counting is None:
            if self.periods != 0:
                self.periods = None
            if self.counted != 0:
                self.counted = None

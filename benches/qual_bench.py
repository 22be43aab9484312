# SLATO qualifier testbench

import json
import os
import random
from collections import Counter

import cocotb
from cocotb.triggers import ReadOnly, Timer, ValueChange
from cocotb.utils import get_sim_time

from slato.qual_model import Qualifier

US = 1_000
MS = 1_000_000

# Macro timing: a 10 kHz clock whose first rising edge comes t_first after
# enable, and whose output is low in power-down
PERIOD = 100 * US
HIGH = PERIOD // 2
FIRST_EDGE = 290 * US


def level(value):
    text = str(value).strip().lower()
    return int(text) if text in ("0", "1") else None


class Bench:
    """Drives one input at a time and checks every step against the model."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.log = dut._log
        self.checks = 0
        self.fails = 0
        self.inputs = {name: level(getattr(dut, name).value) for name in Qualifier.INPUTS}
        self.model = Qualifier(**self.inputs)
        self.clk_out = level(dut.clk_out.value)
        self.gate = level(dut.gate.value)
        self.out_edges = 0
        self.watcher = cocotb.start_soon(self.watch())
        self.seen = Counter()
        self.clock_moved = self.now()
        self.osc_en_fell = None

    async def watch(self):
        while True:
            await ValueChange(self.dut.clk_out)
            self.out_edges += 1

    def now(self):
        return round(get_sim_time("ns"))

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.fails += 1
            if self.fails <= 20:
                self.log.error("%s at %.3f us: %s", self.name, self.now() / US, message)
        return passed

    def outputs(self):
        return {name: level(getattr(self.dut, name).value) for name in Qualifier.OUTPUTS}

    def expect(self, message, **levels):
        found = self.outputs()
        for name, wanted in levels.items():
            self.check(found[name] == wanted, f"{message}: {name} is {found[name]}, expected {wanted}")

    # Drive levels at the present time
    # This is for the start of a run only, since several inputs change at
    # once here and the model takes them in the order given.
    async def begin(self, **levels):
        for name, value in levels.items():
            getattr(self.dut, name).value = value
            self.inputs[name] = value
            self.model.set(name, value)
        await ReadOnly()
        self.out_edges = 0
        self.clk_out = level(self.dut.clk_out.value)
        self.gate = level(self.dut.gate.value)
        self.compare("start")

    # Change one input, at least 1 ns after the last change
    async def set(self, name, value, after=1, at=None):
        if at is not None:
            after = at - self.now()
        await Timer(max(int(after), 1), "ns")
        before = self.inputs[name]
        was = self.outputs()
        self.note(name, before, value)
        getattr(self.dut, name).value = value
        self.inputs[name] = value
        self.model.set(name, value)
        await ReadOnly()
        self.compare(f"{name} {before}->{value}")
        self.check_pulse(name, before, value)
        now = self.outputs()
        if was["clk_ok"] == 0 and now["clk_ok"] == 1:
            self.seen["clk_ok rose"] += 1
        if was["osc_en"] == 1 and now["osc_en"] == 0:
            self.osc_en_fell = self.now()

    # Count the cases that a random run reached
    def note(self, name, before, value):
        now = self.now()
        if name == "clk_raw":
            self.clock_moved = now
        elif name == "en" and (before, value) == (1, 0) and self.gate == 1:
            stopped = now - self.clock_moved >= 500 * US
            phase = "high" if self.inputs["clk_raw"] else "low"
            self.seen[f"en fell, clock {'stopped' if stopped else 'running'} {phase}"] += 1
        elif name == "en" and (before, value) == (0, 1) and self.outputs()["osc_en"] == 0:
            if self.osc_en_fell is not None:
                gap = now - self.osc_en_fell
                bins = ((10, "10 ns"), (1 * US, "1 us"), (100 * US, "100 us"))
                label = next((text for limit, text in bins if gap <= limit), "longer")
                self.seen[f"enabled again within {label}"] += 1

    def compare(self, step):
        wanted = self.model.outputs()
        found = self.outputs()
        for name in Qualifier.OUTPUTS:
            if wanted[name] is not None:
                self.check(found[name] == wanted[name],
                           f"{name} is {found[name]}, model {wanted[name]} after {step}")

    # Flag any clk_out pulse that does not start and end with clk_raw's
    def check_pulse(self, name, before, value):
        after = level(self.dut.clk_out.value)
        edges, self.out_edges = self.out_edges, 0
        if after is not None and self.clk_out is not None and after != self.clk_out:
            rising_raw = name == "clk_raw" and (before, value) == (0, 1)
            falling_raw = name == "clk_raw" and (before, value) == (1, 0)
            reset = name == "rst_n" and value == 0
            if after == 1:
                self.check(rising_raw, f"clk_out rose on {name} {before}->{value}, a pulse cut at its start")
            else:
                self.check(falling_raw or reset, f"clk_out fell on {name} {before}->{value}, a pulse cut short")
        changed = int(after != self.clk_out)
        self.check(edges == changed, f"clk_out made {edges} edges in one step, a zero-width pulse")
        self.clk_out = after

        # Check that the gate moves only while clk_raw is low
        # A gate that opens with clk_raw's rising edge passes the port checks
        # in a zero-delay simulation, but on silicon it starts the pulse one
        # clock-to-output delay late.
        gate = level(self.dut.gate.value)
        if gate is not None and self.gate is not None and gate != self.gate:
            reset = name == "rst_n" and value == 0
            self.check(self.inputs["clk_raw"] == 0 or reset,
                       f"the gate {'opened' if gate else 'closed'} on {name} {before}->{value} with clk_raw high")
        self.gate = gate

    # Run whole clk_raw periods from a low level, ending low
    async def cycles(self, count, period=PERIOD, high=None, first=None):
        high = period // 2 if high is None else high
        for index in range(count):
            low = period - high if index or first is None else first
            await self.set("clk_raw", 1, after=low)
            await self.set("clk_raw", 0, after=high)

    # Reset, enable and count to clk_ok, checking clk_ok on every rising edge
    async def wake(self, first=FIRST_EDGE, first_high=HIGH, reset=True):
        if reset:
            if self.inputs["en"]:
                await self.set("en", 0, after=10 * US)
            await self.set("rst_n", 0, after=10 * US)
            await self.set("rst_n", 1, after=5 * US)
        if not self.inputs["en"]:
            await self.set("en", 1, after=10 * US)
        self.expect("enable", osc_en=1, clk_ok=0, clk_out=0)
        low, high = first, first_high
        for edge in range(1, 6):
            await self.set("clk_raw", 1, after=low)
            self.expect(f"rising edge {edge} after enable", clk_ok=int(edge == 5), clk_out=0)
            await self.set("clk_raw", 0, after=high)
            low, high = PERIOD - HIGH, HIGH
        self.expect("the falling edge after clk_ok", osc_en=1, clk_ok=1)
        await self.set("clk_raw", 1, after=low)
        self.expect("the first whole clk_out pulse", clk_out=1)
        await self.set("clk_raw", 0, after=HIGH)

    def finish(self, least=None):
        self.watcher.cancel()
        for case, count in sorted(self.seen.items()):
            self.log.info("%s: %s %d times", self.name, case, count)
        for case, count in (least or {}).items():
            self.check(self.seen[case] >= count, f"{case} only {self.seen[case]} times, fewer than {count}")
        record = os.environ.get("QUAL_RECORD", "qual_checks.jsonl")
        with open(record, "a", encoding="ascii") as stream:
            stream.write(json.dumps({"test": self.name, "checks": self.checks, "fails": self.fails}) + "\n")
        self.log.info("%s: %d checks, %d failed", self.name, self.checks, self.fails)
        assert self.fails == 0, f"{self.fails} of {self.checks} checks failed"


# Keep every scheduled change at its own time, after the present one
def keep_apart(due, now):
    taken = set()
    for key in sorted((key for key in due if due[key] is not None), key=due.get):
        due[key] = max(due[key], now + 1)
        while due[key] in taken:
            due[key] += 1
        taken.add(due[key])


# Supply ramp with rst_n released early
# Runs first, so that the flops start unknown as at power-up. en follows VDD,
# rst_n is released as VDD passes 1.2 V, and a pulse on clk before the
# release must not count.
@cocotb.test()
async def supply_ramp(dut):
    bench = Bench(dut, "supply_ramp")
    await bench.begin(rst_n=0, clk_raw=0, en=0)
    await bench.set("en", 1, at=450 * US)
    await bench.set("clk_raw", 1, at=550 * US)
    await bench.set("clk_raw", 0, after=5 * US)
    await bench.set("rst_n", 1, at=667 * US)
    bench.expect("reset released", osc_en=1, clk_ok=0, clk_out=0)
    await bench.wake(first=1000 * US - bench.now(), reset=False)
    await bench.cycles(4)
    bench.finish()


# Disable at points through a high phase
@cocotb.test()
async def disable_in_high_phase(dut):
    bench = Bench(dut, "disable_in_high_phase")
    for offset in (1, 10 * US, HIGH - 1):
        await bench.wake()
        await bench.cycles(6)
        await bench.set("clk_raw", 1, after=PERIOD - HIGH)
        await bench.set("en", 0, after=offset)
        bench.expect("en low in the high phase", osc_en=1, clk_ok=0, clk_out=1)
        await bench.set("clk_raw", 0, at=bench.now() + HIGH - offset)
        bench.expect("the falling edge after en low", osc_en=0, clk_ok=0, clk_out=0)
    bench.finish()


# Enable again 10 ns, 1 us and 100 us after osc_en falls
@cocotb.test()
async def re_enable(dut):
    bench = Bench(dut, "re_enable")
    await bench.wake()
    for gap in (10, 1 * US, 100 * US):
        await bench.cycles(6)
        await bench.set("clk_raw", 1, after=PERIOD - HIGH)
        await bench.set("en", 0, after=10 * US)
        await bench.set("clk_raw", 0, after=HIGH - 10 * US)
        bench.expect("disable", osc_en=0, clk_ok=0)

        # The 10 ns gap restarts with a fast first pulse, as after the kick
        await bench.set("en", 1, after=gap)
        if gap == 10:
            await bench.wake(reset=False, first=20 * US, first_high=2 * US)
        else:
            await bench.wake(reset=False)
    bench.finish()


# en glitches inside a high phase leave clk_out alone
# clk_ok follows en low for the glitch's width and comes back with it.
@cocotb.test()
async def glitch_in_high_phase(dut):
    bench = Bench(dut, "glitch_in_high_phase")
    await bench.wake()
    for start, width in ((1, 10), (10 * US, 10), (10 * US, 1 * US), (5 * US, 40 * US), (HIGH - 11, 10)):
        await bench.set("clk_raw", 1, after=PERIOD - HIGH)
        await bench.set("en", 0, after=start)
        bench.expect("en low in the high phase", osc_en=1, clk_ok=0, clk_out=1)
        await bench.set("en", 1, after=width)
        bench.expect("glitch in the high phase", osc_en=1, clk_ok=1, clk_out=1)
        await bench.set("clk_raw", 0, at=bench.now() + HIGH - start - width)
        bench.expect("the falling edge after the glitch", osc_en=1, clk_ok=1, clk_out=0)
        await bench.set("clk_raw", 1, after=PERIOD - HIGH)
        bench.expect("the pulse after the glitch", clk_out=1)
        await bench.set("clk_raw", 0, after=HIGH)
    bench.finish()


# en glitches inside a low phase power down and qualify again
# No pulse can be cut there, so en low closes the gate at once.
@cocotb.test()
async def glitch_in_low_phase(dut):
    bench = Bench(dut, "glitch_in_low_phase")
    await bench.wake()
    for start, width in ((1, 10), (20 * US, 10), (20 * US, 1 * US), (HIGH - 11, 10)):
        await bench.cycles(2)
        await bench.set("en", 0, after=start)
        bench.expect("glitch in the low phase", osc_en=0, clk_ok=0, clk_out=0)
        await bench.set("en", 1, after=width)
        bench.expect("the end of the glitch", osc_en=1, clk_ok=0, clk_out=0)
        await bench.wake(reset=False, first=PERIOD - HIGH - start - width)
    bench.finish()


# clk_raw stopped low: en low powers down at once
@cocotb.test()
async def stopped_low(dut):
    bench = Bench(dut, "stopped_low")
    await bench.wake()
    await bench.cycles(3)
    await bench.set("en", 0, after=1 * MS)
    bench.expect("en low over a clock stopped low", osc_en=0, clk_ok=0, clk_out=0)
    await bench.set("en", 1, after=10)
    bench.expect("enable 10 ns later", osc_en=1, clk_ok=0, clk_out=0)
    await bench.wake(reset=False)

    # Stopped before clk_ok, with the gate still closed
    await bench.set("en", 0, after=HIGH)
    await bench.set("en", 1, after=1 * US)
    await bench.cycles(2, first=FIRST_EDGE)
    await bench.set("en", 0, after=1 * MS)
    bench.expect("en low before clk_ok, clock stopped low", osc_en=0, clk_ok=0, clk_out=0)
    bench.finish()


# clk_raw stopped high: clk_ok falls at once, the gate waits for the falling edge
# A stopped high level cannot be told from a high phase, so the pulse is
# kept whole and the macro stays powered until clk_raw falls or rst_n.
@cocotb.test()
async def stopped_high(dut):
    bench = Bench(dut, "stopped_high")
    await bench.wake()
    await bench.cycles(3)
    await bench.set("clk_raw", 1, after=PERIOD - HIGH)
    await bench.set("en", 0, after=1 * MS)
    bench.expect("en low over a clock stopped high", osc_en=1, clk_ok=0, clk_out=1)
    await bench.set("clk_raw", 0, after=1 * MS)
    bench.expect("the clock falls again", osc_en=0, clk_ok=0, clk_out=0)

    # Enable again once the clock has moved, and count afresh
    await bench.set("en", 1, after=10 * US)
    await bench.wake(reset=False)
    await bench.cycles(3)

    # en falls and rises again over a clock stopped high, then the clock moves
    # again and keeps running with the gate open
    await bench.set("clk_raw", 1, after=PERIOD - HIGH)
    await bench.set("en", 0, after=1 * MS)
    bench.expect("en low over a clock stopped high", osc_en=1, clk_ok=0, clk_out=1)
    await bench.set("en", 1, after=100 * US)
    bench.expect("en high again over a clock stopped high", osc_en=1, clk_ok=1, clk_out=1)
    await bench.set("clk_raw", 0, after=1 * MS)
    bench.expect("the clock falls again with en high", osc_en=1, clk_ok=1, clk_out=0)
    await bench.cycles(2)
    bench.expect("the clock running again", osc_en=1, clk_ok=1, clk_out=0)

    # Recover by rst_n while still stopped high
    await bench.wake()
    await bench.cycles(2)
    await bench.set("clk_raw", 1, after=PERIOD - HIGH)
    await bench.set("en", 0, after=1 * MS)
    await bench.set("rst_n", 0, after=1 * MS)
    bench.expect("rst_n low over a clock stopped high", osc_en=0, clk_ok=0, clk_out=0)
    await bench.set("clk_raw", 0, after=10 * US)

    # Stopped high before clk_ok, with the gate still closed
    await bench.set("rst_n", 1, after=10 * US)
    await bench.set("en", 1, after=10 * US)
    await bench.cycles(2, first=FIRST_EDGE)
    await bench.set("clk_raw", 1, after=PERIOD - HIGH)
    await bench.set("en", 0, after=1 * MS)
    bench.expect("en low before clk_ok, clock stopped high", osc_en=0, clk_ok=0, clk_out=0)
    await bench.set("clk_raw", 0, after=10 * US)
    bench.finish()


# Random sequences with a free-running clock
# Every input moves on its own, including clock stops at either level and
# clk_raw edges while osc_en is low, to reach states the macro cannot make.
@cocotb.test()
async def random_free(dut):
    bench = Bench(dut, "random_free")
    draw = random.Random(20240501)
    await bench.set("rst_n", 0)
    due = {"clk_raw": bench.now() + 10 * US, "en": bench.now() + 20 * US, "rst_n": bench.now() + 5 * US}
    for _ in range(30_000):
        name = min(due, key=due.get)
        await bench.set(name, 1 - bench.inputs[name], at=due[name])
        now = bench.now()
        if name == "clk_raw":
            span = draw.choice([draw.randint(30 * US, 70 * US)] * 8 + [draw.randint(1, 100)] + [draw.randint(1 * MS, 3 * MS)])
        elif name == "en":
            span = draw.choice([draw.randint(1, 200), draw.randint(1 * US, 50 * US), draw.randint(200 * US, 3 * MS)])
        else:
            span = draw.randint(1, 5 * US) if bench.inputs["rst_n"] == 0 else draw.randint(1 * MS, 20 * MS)
        due[name] = now + span
        keep_apart(due, now)
    bench.finish(least={"clk_ok rose": 100, "en fell, clock running high": 20, "en fell, clock running low": 20,
                        "en fell, clock stopped high": 20, "en fell, clock stopped low": 20,
                        "enabled again within 10 ns": 10})


# Random sequences with the macro's clock
# clk_raw runs only while osc_en is high, starts t_first after osc_en rises,
# and falls soon after osc_en falls. en is toggled with the bench's gaps.
@cocotb.test()
async def random_macro(dut):
    bench = Bench(dut, "random_macro")
    draw = random.Random(20240502)
    await bench.set("rst_n", 0)
    await bench.set("en", 0)
    await bench.set("clk_raw", 0)
    await bench.set("rst_n", 1, after=5 * US)
    running = False
    due = {"en": bench.now() + 10 * US, "rst_n": bench.now() + draw.randint(5 * MS, 50 * MS), "clk_raw": None}
    for _ in range(30_000):
        name = min((key for key in due if due[key] is not None), key=due.get)
        value = 1 - bench.inputs[name]
        await bench.set(name, value, at=due[name])
        now = bench.now()
        osc_en = bench.outputs()["osc_en"]

        # Schedule the clock from osc_en
        if osc_en == 1 and not running:
            running = True
            due["clk_raw"] = now + draw.choice([draw.randint(20 * US, 400 * US), draw.randint(1 * US, 20 * US)])
        elif osc_en == 0 and running:
            running = False
            due["clk_raw"] = now + 100 if bench.inputs["clk_raw"] == 1 else None
        elif name == "clk_raw":
            if running:
                due["clk_raw"] = now + draw.randint(25 * US, 85 * US)
            else:
                due["clk_raw"] = None

        # Disable after a while, enable again after a gap from osc_en's fall
        if name == "en" and value == 0:
            due["en"] = None
        elif name == "en":
            due["en"] = now + draw.choice([draw.randint(1, 100), draw.randint(1 * US, 100 * US),
                                           draw.randint(500 * US, 2 * MS), draw.randint(2 * MS, 5 * MS)])
        if due["en"] is None and bench.inputs["en"] == 0 and osc_en == 0:
            due["en"] = now + draw.choice([10, 1 * US, 100 * US, draw.randint(1, 500 * US)])
        if name == "rst_n":
            due["rst_n"] = now + (draw.randint(1, 10 * US) if value == 0 else draw.randint(5 * MS, 50 * MS))

        keep_apart(due, now)
    bench.finish(least={"clk_ok rose": 100, "en fell, clock running high": 50, "en fell, clock running low": 50,
                        "enabled again within 10 ns": 50, "enabled again within 1 us": 50,
                        "enabled again within 100 us": 50})

# Qualifier model tests

from slato.qual_model import Qualifier


def awake():
    model = Qualifier(en=0, rst_n=0, clk_raw=0)
    model.set("rst_n", 1)
    model.set("en", 1)
    return model


def clock(model, cycles):
    for _ in range(cycles):
        model.set("clk_raw", 1)
        model.set("clk_raw", 0)


def disabled_in_a_high_phase():
    model = awake()
    clock(model, 6)
    model.set("clk_raw", 1)
    assert model.set("en", 0) == {"osc_en": 1, "clk_out": 1, "clk_ok": 0}
    return model


def test_unknown_until_reset():
    model = Qualifier(en=0, clk_raw=1)
    assert model.outputs() == {"osc_en": None, "clk_out": None, "clk_ok": 0}
    model.set("rst_n", 0)
    assert model.outputs() == {"osc_en": 0, "clk_out": 0, "clk_ok": 0}


def test_unknown_until_reset_with_en_high():
    model = Qualifier(en=1, clk_raw=1)
    assert model.outputs() == {"osc_en": 1, "clk_out": None, "clk_ok": None}
    model.set("rst_n", 0)
    assert model.outputs() == {"osc_en": 1, "clk_out": 0, "clk_ok": 0}


def test_clk_ok_on_the_fifth_rising_edge():
    model = awake()
    for _ in range(4):
        assert model.set("clk_raw", 1)["clk_ok"] == 0
        model.set("clk_raw", 0)
    assert model.set("clk_raw", 1) == {"osc_en": 1, "clk_out": 0, "clk_ok": 1}


def test_gate_opens_on_the_falling_edge_after_clk_ok():
    model = awake()
    clock(model, 4)
    model.set("clk_raw", 1)
    assert model.set("clk_raw", 0)["clk_out"] == 0
    assert model.set("clk_raw", 1)["clk_out"] == 1


def test_disable_in_a_high_phase_waits_for_the_falling_edge():
    model = disabled_in_a_high_phase()
    assert model.set("clk_raw", 0) == {"osc_en": 0, "clk_out": 0, "clk_ok": 0}


def test_glitch_in_a_high_phase_leaves_clk_out_alone():
    model = disabled_in_a_high_phase()
    assert model.set("en", 1) == {"osc_en": 1, "clk_out": 1, "clk_ok": 1}
    model.set("clk_raw", 0)
    assert model.set("clk_raw", 1) == {"osc_en": 1, "clk_out": 1, "clk_ok": 1}


def test_en_low_in_a_low_phase_powers_down_at_once():
    model = awake()
    clock(model, 6)
    assert model.set("en", 0) == {"osc_en": 0, "clk_out": 0, "clk_ok": 0}
    model.set("en", 1)
    assert model.set("clk_raw", 1) == {"osc_en": 1, "clk_out": 0, "clk_ok": 0}


def test_clock_stopped_high_keeps_the_pulse_until_it_falls_or_reset():
    model = disabled_in_a_high_phase()
    assert model.set("rst_n", 0) == {"osc_en": 0, "clk_out": 0, "clk_ok": 0}


def test_clock_stopped_high_drops_clk_ok_and_recovers():
    model = disabled_in_a_high_phase()

    # The clock moves again, its falling edge powers down, and a new enable counts afresh
    assert model.set("clk_raw", 0) == {"osc_en": 0, "clk_out": 0, "clk_ok": 0}
    model.set("en", 1)
    clock(model, 4)
    assert model.set("clk_raw", 1)["clk_ok"] == 1


def test_clock_stopped_high_before_clk_ok_powers_down():
    model = awake()
    clock(model, 2)
    model.set("clk_raw", 1)
    assert model.set("en", 0) == {"osc_en": 0, "clk_out": 0, "clk_ok": 0}

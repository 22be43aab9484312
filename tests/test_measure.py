# Bench figure tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))

from slato import measure  # noqa: E402

WAKE = 0.701 - 0.1


def wake_figures(early_edges, runts, after_ok_pct=0.0, wake=WAKE):
    # Each of the four enables wakes 0.601 ms after its en rises, unless told
    figures = {"wake_ms": wake, "early_edges": early_edges, "runts": runts, "after_ok_pct": after_ok_pct}
    figures.update({f"wake_{number}_ms": wake for number in range(1, 5)})
    return figures


# Figures each case must print
FIGURES = [
    # Periods 130, 120 and 110 us settle to 100 us with 30 us high. The supply
    # draws 40 nA while clk is high and 60 nA while it is low.
    ("osc", "osc_period_100us_duty_30", {"f_khz": 10.0, "power_nw": 1.8 * (0.3 * 40 + 0.7 * 60), "duty_pct": 30.0}),
    ("osc", "osc_inverted_duty_70", {"f_khz": 10.0, "power_nw": 1.8 * (0.3 * 40 + 0.7 * 60), "duty_pct": 70.0}),

    # Last four periods 101 to 104 us and 103 to 100 us, 30 us high, 50 nA
    ("osc", "osc_tail_slowing", {"f_khz": 4 / 0.410, "power_nw": 90.0, "duty_pct": 4 * 30 / 410 * 100}),
    ("osc", "osc_tail_quickening", {"f_khz": 4 / 0.406, "power_nw": 90.0, "duty_pct": 4 * 30 / 406 * 100}),

    ("drift", "drift_fastest_cold", {"drift_pct": 7.0, "f_0c_khz": 10.5, "f_15c_khz": 9.8, "f_27c_khz": 10.0,
                                     "f_45c_khz": 10.2, "f_70c_khz": 9.9}),
    ("drift", "drift_fastest_hot", {"drift_pct": 7.0, "f_0c_khz": 9.9, "f_15c_khz": 10.2, "f_27c_khz": 10.0,
                                    "f_45c_khz": 9.8, "f_70c_khz": 10.5}),

    # idd falls linearly from 6 nA to 4 nA over the window
    ("pd", "pd_leak_5na", {"i_pd_na": 5.0}),

    # Each enable's en rises 0.601 ms before its clk_ok. Every enable of the
    # inverted case idles clk_out high, so each counts one runt.
    ("wake", "wake_disable_in_high_whole", wake_figures(0, 0)),
    ("wake", "wake_disable_cuts_last_pulse", wake_figures(0, 1)),
    ("wake", "wake_first_pulse_short", wake_figures(0, 1)),
    ("wake", "wake_runt_mid", wake_figures(0, 1)),
    ("wake", "wake_runt_after_short_gap", wake_figures(0, 1)),
    ("wake", "wake_excursion_up", wake_figures(0, 1)),
    ("wake", "wake_excursion_down", wake_figures(0, 1)),
    ("wake", "wake_early_edge", wake_figures(2, 0)),
    ("wake", "wake_clk_out_inverted", wake_figures(0, 4)),
    ("wake", "wake_gate_stays_open", wake_figures(0, 6)),
    ("wake", "wake_clk_out_stuck_high", wake_figures(0, 1)),

    # clk_out periods of 103 us down to 100 us after clk_ok in every enable,
    # whose clk_ok comes 0.325 ms after the first rise; and one period of
    # 90 us in the second enable, whose 50 us low phase is also a runt
    ("wake", "wake_after_ok_creeping", wake_figures(0, 0, 3.0, 0.526)),
    ("wake", "wake_after_ok_short_period", wake_figures(0, 1, 10.0)),

    # vdd passes 1% at 0.11 ms; the settle points are 0.6 + 0.659 ms and 0.8 + 0.401 ms.
    # The first periods of 40 and 70 us give two short pulses of each level
    # before clk_ok, and a 5 us pulse after the release gives a short high
    # and a short low pulse.
    # The first clk_out periods after clk_ok are 101 us and 97 us against a
    # settled 100 us.
    ("ramp", "ramp_settles_from_above", {"settle_ms": 1.259 - 0.11, "ok_periods": 4, "runts": 0, "after_ok_pct": 1.0}),
    ("ramp", "ramp_settles_from_below", {"settle_ms": 1.201 - 0.11, "ok_periods": 4, "runts": 4, "after_ok_pct": 3.0}),
    ("ramp", "ramp_pulse_before_bias", {"settle_ms": 0.8 - 0.11, "ok_periods": 4, "runts": 2, "after_ok_pct": 0.0}),
    # A 90 us period from 1.6 ms, after clk_ok, moves the settle point past it
    ("ramp", "ramp_after_ok_short_period", {"settle_ms": 1.69 - 0.11, "ok_periods": 4, "runts": 0,
                                            "after_ok_pct": 10.0}),

    # 10.2, 10.0 and 9.8 kHz, and 9.9, 10.0 and 10.3 kHz
    ("supply", "supply_fastest_low", {"span_pct": 4.0, "f_1v6_khz": 10.2, "f_1v8_khz": 10.0, "f_2v0_khz": 9.8}),
    ("supply", "supply_fastest_high", {"span_pct": 4.0, "f_1v6_khz": 9.9, "f_1v8_khz": 10.0, "f_2v0_khz": 10.3}),

    # vdd comes back through 0.9 V at 1.051 ms + 0.5/1.4 us, and the settle
    # point is the third rise after 1.2 ms; the pull ends at 3.32 ms and the
    # settle point is 3.5 ms + 130 us
    ("brownout", "brownout_recovers", {"dip_recover_ms": 1.2 + 0.27 - (1.051 + 0.5 / 1.4e3), "pull_recover_ms": 3.63 - 3.32}),
    # A period that spans the dip by chance is not an undisturbed clock when
    # the periods after it are off; the settle point follows the 110 us period
    ("brownout", "brownout_dip_edge_in_step", {"dip_recover_ms": 1.053 + 0.39 - (1.051 + 0.5 / 1.4e3), "pull_recover_ms": 3.63 - 3.32}),

    # Settled periods of 100 us at 1.6 V and 98 us at 2.0 V, with 99 us for
    # the period in which each step falls
    ("step", "step_clean", {"step_pct": 100 / 98, "step_up_pct": 100 / 98, "step_down_pct": 1.0}),
    ("step", "step_long_after_up", {"step_pct": 10.0, "step_up_pct": 10.0, "step_down_pct": 1.0}),
    ("step", "step_short_after_down", {"step_pct": 10.0, "step_up_pct": 100 / 98, "step_down_pct": 10.0}),
]

# Cases that must print no figure, with a part of the error
FAILURES = [
    ("osc", "osc_no_edges", "0 rising edges"),
    ("osc", "osc_five_edges", "5 rising edges"),
    ("osc", "osc_stalled", "clk stalled"),
    ("osc", "osc_unsettled", "not settled"),
    ("osc", "osc_missing_idd", "lacks column idd"),
    ("osc", "osc_truncated_mid_row", "truncated"),
    ("osc", "osc_truncated_mid_number", "truncated"),
    ("osc", "osc_truncated_short_row", "truncated"),
    ("osc", "osc_garbled_text", "garbled"),
    ("osc", "osc_garbled_nan", "garbled"),
    ("osc", "osc_time_backwards", "time does not increase"),
    ("drift", "drift_missing_45c", "drift_45.dat is missing"),
    ("drift", "drift_stalled_70c", "drift_70.dat: clk stalled"),
    ("pd", "pd_short_record", "1.5 ms are needed"),
    ("pd", "pd_never_ran", "0 rising edges before en falls"),
    ("pd", "pd_no_disable", "en never falls"),
    ("wake", "wake_dead_clk_out", "0 whole high pulses"),
    ("wake", "wake_clk_out_half_rate", "period of 200.0 us"),
    ("wake", "wake_first_pulse_late", "period of 75.0 us"),
    ("wake", "wake_no_clk_ok", "clk_ok never rises"),
    ("wake", "wake_en_never_falls", "en never falls after clk_ok"),
    ("wake", "wake_ends_before_close", "ends before clk falls"),
    ("ramp", "ramp_short_record", "at least 3 ms"),
    ("ramp", "ramp_stalled", "clk stalled"),
    ("ramp", "ramp_four_periods_after_settle", "4 periods after the settle point"),
    ("ramp", "ramp_no_clk_ok", "clk_ok never rises"),
    ("wake", "wake_no_clk_ok_after_1us_gap", "enable 3: clk_ok never rises"),
    ("wake", "wake_three_enables", "en rises 3 times"),
    ("supply", "supply_missing_2v0", "supply_2v0.dat is missing"),
    ("supply", "supply_wrong_level", "runs at 1.800 V, not 1.6 V"),
    ("brownout", "brownout_dead_after_pull", "pull: clk shows 1 rising edges"),
    ("brownout", "brownout_slower_after_dip", "dip holds 0 periods after the settle point"),
    ("brownout", "brownout_no_pull", "never pulled"),
    ("brownout", "brownout_pull_undisturbed", "pull: clk runs on undisturbed through it"),
    ("wake", "wake_after_ok_truncated", "truncated"),
    ("ramp", "ramp_after_ok_truncated", "truncated"),
    ("step", "step_one_step", "vdd steps 1 times"),
    ("step", "step_short_plateau", "step 1: clk shows 7 whole periods"),
    ("step", "step_stalled", "step 2: clk stalled"),
    ("step", "step_truncated", "truncated"),
]

RECORDS = {"osc": "osc.dat", "drift": "drift_0.dat", "pd": "pd.dat", "wake": "wake.dat", "ramp": "ramp.dat",
           "supply": "supply_1v6.dat", "brownout": "brownout.dat", "step": "step.dat"}


def run(*arguments, env=None):
    command = [sys.executable, "-m", "slato.measure", *map(str, arguments)]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = match[2]
    return figures


def check_error(result, fragment):
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr
    assert fragment in lines[0]


# Figures through the command

@pytest.mark.parametrize("bench, case, expected", FIGURES, ids=[row[1] for row in FIGURES])
def test_command_figures(bench, case, expected):
    result = run(bench, CASES / case)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = parse(result.stdout)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        if isinstance(value, int):
            assert figures[name] == str(value), name
        else:
            assert float(figures[name]) == pytest.approx(value, rel=1e-5, abs=1e-9), name


@pytest.mark.parametrize("bench, case, fragment", FAILURES, ids=[row[1] for row in FAILURES])
def test_command_failures(bench, case, fragment):
    check_error(run(bench, CASES / case), fragment)


# Figures through the functions

@pytest.mark.parametrize("bench, case, expected", FIGURES, ids=[row[1] for row in FIGURES])
def test_function_figures(bench, case, expected):
    figures = measure.BENCHES[bench](CASES / case)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        if isinstance(value, int):
            assert type(figures[name]) is int and figures[name] == value, name
        else:
            assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize("bench, case, fragment", FAILURES, ids=[row[1] for row in FAILURES])
def test_function_failures(bench, case, fragment):
    with pytest.raises(measure.MeasureError, match=re.escape(fragment)):
        measure.BENCHES[bench](CASES / case)


# Folders and arguments

@pytest.mark.parametrize("bench", RECORDS)
def test_missing_record(bench, tmp_path):
    check_error(run(bench, tmp_path), f"{RECORDS[bench]} is missing")


def test_folder_from_environment():
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / "pd_leak_5na"))
    result = run("pd", env=env)
    assert result.returncode == 0, result.stderr
    assert float(parse(result.stdout)["i_pd_na"]) == pytest.approx(5.0, rel=1e-5)


def test_no_folder():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    check_error(run("osc", env=env), "SIGNOFF_DIR is not set")


def test_unknown_bench(tmp_path):
    check_error(run("jitter", tmp_path), "usage")


# Building blocks

def test_column_names():
    header = (CASES / "osc_period_100us_duty_30" / "osc.dat").read_text().split("\n")[0].split()
    assert header == ["time", "v(vdd)", "v(clk)", "idd"]
    record = measure.read_record(CASES / "osc_period_100us_duty_30" / "osc.dat", ("vdd", "clk", "idd"))
    assert list(record) == ["time", "vdd", "clk", "idd"]


def test_edges_need_a_full_swing():
    t = np.arange(9.0)
    vdd = np.full(9, 1.8)
    v = np.array([0.0, 1.08, 0.0, 0.0, 1.8, 1.8, 0.72, 1.8, 0.0])
    times, levels = measure.edges(t, v, vdd)
    assert list(times) == pytest.approx([3.5, 7.5])
    assert list(levels) == [1, -1]
    assert list(measure.excursions(t, v, vdd)) == [1.0, 6.0]


def test_edge_is_the_first_mid_crossing():
    t = np.arange(4.0)
    vdd = np.full(4, 1.8)
    v = np.array([0.0, 1.08, 0.72, 1.8])
    times, levels = measure.edges(t, v, vdd)
    assert list(times) == pytest.approx([0.9 / 1.08])
    assert list(levels) == [1]


def test_edges_follow_the_supply():
    t = np.arange(4.0)
    vdd = np.array([1.8, 1.8, 1.0, 1.0])
    v = np.array([0.0, 0.9, 0.9, 0.0])
    times, levels = measure.edges(t, v, vdd)
    assert list(times) == pytest.approx([1.0, 2 + 0.4 / 0.9])
    assert list(levels) == [1, -1]


def test_average_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 2.0, 2.0])
    assert measure.average(t, y, 0.5, 1.5) == pytest.approx(1.75)


# Generated cases

def test_cases_match_their_generator(tmp_path):
    output = tmp_path / "measure"
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_cases.py"), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = sorted(path.relative_to(output) for path in output.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*") if path.is_file())
    assert written == committed
    for path in written:
        assert (output / path).read_bytes() == (CASES / path).read_bytes(), path


# Period jitter

# RMS deviation of the 120 periods that make_cases.py draws with its seed for
# a nominal 0.5% jitter, as the generator prints it
SEEDED_JITTER_PCT = 0.475173


def jitter_of(case):
    record = measure.read_record(CASES / case / "osc.dat", ("vdd", "clk"))
    return measure.record_jitter(record, 0.0, "osc.dat")


def test_jitter_of_seeded_periods():
    figures = jitter_of("jitter_seeded_0p5pct")
    assert figures["periods"] == 120
    assert figures["jitter_pct"] == pytest.approx(SEEDED_JITTER_PCT, rel=1e-3)
    assert figures["jitter_pct"] == pytest.approx(0.5, rel=0.1)
    assert figures["period_us"] == pytest.approx(100.0, rel=1e-3)


def test_jitter_of_a_clean_clock():
    figures = jitter_of("jitter_none")
    assert figures["periods"] == 20
    assert figures["jitter_pct"] == pytest.approx(0.0, abs=1e-5)
    assert figures["period_us"] == pytest.approx(100.0, rel=1e-6)


def test_jitter_from_a_later_start():
    record = measure.read_record(CASES / "jitter_seeded_0p5pct" / "osc.dat", ("vdd", "clk"))
    whole = measure.record_jitter(record, 0.0, "osc.dat")
    later = measure.record_jitter(record, 6e-3, "osc.dat")
    assert later["periods"] < whole["periods"]
    assert later["jitter_pct"] != whole["jitter_pct"]


JITTER_FAILURES = [
    ("jitter_runt", "runt high pulse of 2.0 us"),
    ("jitter_swapped_edges", "beyond 5% of the median"),
    ("jitter_truncated", "truncated"),
    ("jitter_three_periods", "4 rising edges"),
]


@pytest.mark.parametrize("case, fragment", JITTER_FAILURES, ids=[row[0] for row in JITTER_FAILURES])
def test_jitter_failures(case, fragment):
    with pytest.raises(measure.MeasureError, match=re.escape(fragment)):
        jitter_of(case)

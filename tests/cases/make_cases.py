#!/usr/bin/env python3
# Synthetic bench records
#
# This script writes every case under tests/cases/measure/, and those records
# are generated. Change this script and rerun it rather than editing a record.

import shutil
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "measure"
VDD = 1.8
EDGE = 1e-6
GRID = 10e-6
US = 1e-6
MS = 1e-3

output = CASES


# Waveforms

def steps(changes, start=0.0):
    # Each change is (midpoint, new level), reached over one EDGE
    points = [(0.0, start)]
    level = start
    for moment, new in changes:
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, new)]
        level = new
    return points


def clock(rises, high):
    return [change for rise in rises for change in ((rise, 1.0), (rise + high, 0.0))]


def rises_from(first, periods):
    return list(first + np.concatenate(([0.0], np.cumsum(periods))))


def grid(end, *waves):
    times = [np.arange(0.0, end, GRID), [end]]
    times += [[point[0] for point in wave if 0 <= point[0] <= end] for wave in waves]
    # Round to 0.1 ns so that corners met twice give one row
    return np.unique(np.round(np.concatenate(times), 10))


def sample(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


# Record files

def write(case, file, t, columns):
    folder = output / case
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    lines = [" " + "".join(name.ljust(16) for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in table]
    path = folder / file
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {case}/{file} ({path.stat().st_size} bytes)")
    return path


def logic(t, vdd, changes, start=0.0):
    return sample(steps(changes, start), t) * vdd


# Oscillator records

def osc_record(case, periods, high, idd, end_after=50 * US, invert=False, names=("v(vdd)", "v(clk)", "idd")):
    rises = rises_from(50 * US, periods)
    changes = clock(rises, high)
    end = rises[-1] + end_after
    t = grid(end, steps(changes), idd)
    vdd = np.full_like(t, VDD)
    level = sample(steps(changes), t)
    if invert:
        level = 1 - level
    columns = dict(zip(names, (vdd, level * vdd, sample(idd, t))))
    return write(case, "osc.dat", t, columns)


def clocked_current(periods, high, surge_until):
    # Draw 500 nA during start-up, then 40 nA while clk is high and 60 nA while it is low
    rises = rises_from(50 * US, periods)
    points = [(0.0, 500e-9), (surge_until - EDGE / 2, 500e-9), (surge_until + EDGE / 2, 60e-9)]
    for rise in rises:
        if rise > surge_until:
            points += [(rise - EDGE / 2, 60e-9), (rise + EDGE / 2, 40e-9),
                       (rise + high - EDGE / 2, 40e-9), (rise + high + EDGE / 2, 60e-9)]
    return points


def constant(value):
    return [(0.0, value), (1.0, value)]


def osc_cases():
    settling = [130 * US, 120 * US, 110 * US] + [100 * US] * 8
    current = clocked_current(settling, 30 * US, 400 * US)
    good = osc_record("osc_period_100us_duty_30", settling, 30 * US, current)
    osc_record("osc_inverted_duty_70", settling, 30 * US, current, invert=True)

    # Tails that lengthen and shorten inside the 5% band
    slowing = [100 * US] * 6 + [101 * US, 102 * US, 103 * US, 104 * US]
    quickening = [106 * US, 105 * US, 104 * US, 103 * US, 102 * US, 101 * US, 100 * US]
    osc_record("osc_tail_slowing", slowing, 30 * US, constant(50e-9))
    osc_record("osc_tail_quickening", quickening, 30 * US, constant(50e-9))

    # Records that must fail
    osc_record("osc_five_edges", [100 * US] * 4, 30 * US, constant(50e-9))
    osc_record("osc_unsettled", [100 * US * 1.1 ** k for k in range(8)], 30 * US, constant(50e-9))
    osc_record("osc_stalled", [100 * US] * 8, 30 * US, constant(50e-9), end_after=600 * US)
    osc_record("osc_missing_idd", settling, 30 * US, current, names=("vdd", "clk"))
    t = grid(1.2 * MS)
    write("osc_no_edges", "osc.dat", t, {"vdd": np.full_like(t, VDD), "clk": np.zeros_like(t),
                                         "idd": np.full_like(t, 50e-9)})

    # Damaged copies of the good record
    text = good.read_text()
    lines = text.split("\n")
    middle = len(lines) // 2
    damaged = {
        "osc_truncated_mid_row": text[:len("\n".join(lines[:middle])) + 30],
        "osc_truncated_mid_number": "\n".join(lines[:middle] + [lines[middle].rstrip()[:-6]]),
        "osc_truncated_short_row": "\n".join(lines[:middle] + [" ".join(lines[middle].split()[:2])]) + "\n",
        "osc_garbled_text": text.replace(lines[middle], lines[middle].replace("e-0", "x-0", 1)),
        "osc_garbled_nan": text.replace(lines[middle], " ".join(lines[middle].split()[:2] + ["nan", "nan"])),
        "osc_time_backwards": "\n".join(lines[:middle] + [lines[middle + 1], lines[middle]] + lines[middle + 2:]),
    }
    for case, content in damaged.items():
        (output / case).mkdir()
        path = output / case / "osc.dat"
        path.write_text(content)
        print(f"wrote {case}/osc.dat ({path.stat().st_size} bytes)")


# Drift records

def drift_record(case, khz):
    for temperature, frequency in khz.items():
        period = 1 / (frequency * 1e3)
        rises = rises_from(50 * US, [period] * 10)
        changes = clock(rises, period / 2)
        end = rises[-1] + period / 2
        t = grid(end, steps(changes))
        write(case, f"drift_{temperature}.dat", t,
              {"vdd": np.full_like(t, VDD), "clk": logic(t, VDD, changes)})


def drift_cases():
    drift_record("drift_fastest_cold", {0: 10.5, 15: 9.8, 27: 10.0, 45: 10.2, 70: 9.9})
    drift_record("drift_fastest_hot", {0: 9.9, 15: 10.2, 27: 10.0, 45: 9.8, 70: 10.5})
    drift_record("drift_missing_45c", {0: 10.5, 15: 9.8, 27: 10.0, 70: 9.9})

    # Stop the 70 C clock half-way
    drift_record("drift_stalled_70c", {0: 10.5, 15: 9.8, 27: 10.0, 45: 10.2})
    rises = rises_from(50 * US, [100 * US] * 5)
    changes = clock(rises, 50 * US)
    t = grid(1.1 * MS, steps(changes))
    write("drift_stalled_70c", "drift_70.dat", t, {"vdd": np.full_like(t, VDD), "clk": logic(t, VDD, changes)})


# Power-down records

def pd_record(case, end=3.0 * MS, runs=True, disable=True):
    t_off = 1.0 * MS
    en_changes = [(50 * US, 1.0)] + ([(t_off, 0.0)] if disable else [])
    clk_changes = clock(rises_from(200 * US, [100 * US] * 7), 50 * US) if runs else []
    idd = [(0.0, 60e-9), (t_off, 60e-9), (t_off + 0.2 * MS, 30e-9), (t_off + 1.0 * MS, 6e-9),
           (t_off + 1.5 * MS, 4e-9), (t_off + 2.0 * MS, 3e-9)]
    t = grid(end, steps(en_changes), steps(clk_changes), idd)
    write(case, "pd.dat", t, {"v(vdd)": np.full_like(t, VDD), "v(en)": logic(t, VDD, en_changes),
                              "v(clk)": logic(t, VDD, clk_changes), "idd": sample(idd, t)})


def pd_cases():
    pd_record("pd_leak_5na")
    pd_record("pd_short_record", end=2.3 * MS)
    pd_record("pd_never_ran", runs=False)
    pd_record("pd_no_disable", disable=False)


# Wake records

WAKE_GAPS = (10e-9, 1 * US, 100 * US)


def wake_cycle(out_changes=None, disable_period=12, ok=True, extra=(), periods=None):
    # clk rises every 100 us from 0.3 ms with 40 us high, unless periods are
    # given. clk_ok rises 1 us after the rise that ends the fourth period, and
    # the gate opens on the next fall. Times count from the cycle's own start,
    # 0.1 ms before its enable.
    high, lag = 40 * US, 0.2 * US
    rises = rises_from(0.3 * MS, [100 * US] * 20 if periods is None else periods)
    t_dis = rises[disable_period] + 10 * US
    t_close = rises[disable_period] + high
    if out_changes is None:
        out_changes = clock([rise + lag for rise in rises[5:disable_period + 1]], high)
    return {
        "out": sorted(list(out_changes) + list(extra)),
        "en": [(0.1 * MS, 1.0), (t_dis, 0.0)],
        "ok": [(rises[4] + 1 * US, 1.0), (t_close + 1 * US, 0.0)] if ok else [],
        "clk": clock(rises, high),
    }, t_close


def wake_record(case, out_changes=None, disable_period=12, end=1.9 * MS, ok=True, extra=(), start_high=False,
                enables=4, faulty=None, every=False, periods=None):
    # Three clean enables, each ended by a disable in a high phase, are
    # followed by the case's own; each re-enable comes one gap after the
    # gate closes. faulty moves the case's own enable to that place, and
    # every makes each enable the case's own.
    faulty = enables if faulty is None else faulty
    changes = {"out": [], "en": [], "ok": [], "clk": []}
    offset = 0.0
    for number in range(1, enables + 1):
        if number == faulty or every:
            cycle, t_close = wake_cycle(out_changes, disable_period, ok, extra, periods)
        else:
            cycle, t_close = wake_cycle()
        last = number == enables

        # End an earlier enable just after clk_out's closing fall, and enable
        # again one gap later
        stop = end if last else t_close + 1 * US
        for name, wave in cycle.items():
            # Keep a late clk_out edge of an enable that is the case's own
            whole = last or name == "ok" or (name == "out" and every)
            kept = [(moment, level) for moment, level in wave if moment <= stop or whole]
            if last:
                kept = [(moment, level) for moment, level in kept if moment < end]
            changes[name] += [(moment + offset, level) for moment, level in kept]
        if not last:
            offset += stop + WAKE_GAPS[min(number, len(WAKE_GAPS)) - 1] - 0.1 * MS
    end += offset

    rst_changes = [(50 * US, 1.0)]
    waves = [steps(changes[name]) for name in ("out", "en", "ok", "clk")] + [steps(rst_changes)]
    t = grid(end, *waves)
    columns = {
        "vdd": np.full_like(t, VDD),
        "en": logic(t, VDD, changes["en"]),
        "rst_n": logic(t, VDD, rst_changes),
        "clk": logic(t, VDD, changes["clk"]),
        "clk_out": logic(t, VDD, changes["out"], 1.0 if start_high else 0.0),
        "clk_ok": logic(t, VDD, changes["ok"]),
    }
    return write(case, "wake.dat", t, columns)


def wake_cases():
    lag, high = 0.2 * US, 40 * US
    rises = rises_from(0.3 * MS, [100 * US] * 20)
    gated = [rise + lag for rise in rises[5:13]]

    wake_record("wake_disable_in_high_whole")

    # Short pulses at either end and in the middle, and a first pulse that starts late
    last_cut = clock(gated, high)
    last_cut[-1] = (rises[12] + 10 * US + lag, 0.0)
    wake_record("wake_disable_cuts_last_pulse", last_cut)
    first_short = clock(gated, high)
    first_short[1] = (rises[5] + 15 * US + lag, 0.0)
    wake_record("wake_first_pulse_short", first_short)
    first_late = clock(gated, high)
    first_late[0] = (rises[5] + 25 * US + lag, 1.0)
    wake_record("wake_first_pulse_late", first_late)
    middle_cut = clock(gated, high)
    middle_cut[7] = (rises[8] + 10 * US + lag, 0.0)
    wake_record("wake_runt_mid", middle_cut)
    wake_record("wake_runt_after_short_gap", middle_cut, faulty=2)

    # Partial excursions: a rise to 0.6 vdd in a low phase, a dip to 0.4 vdd in a high phase
    wake_record("wake_excursion_up", extra=[(1.17 * MS, 0.6), (1.175 * MS, 0.0)])
    wake_record("wake_excursion_down", extra=[(1.32 * MS, 0.4), (1.325 * MS, 1.0)])

    # One clk pulse passed before clk_ok
    wake_record("wake_early_edge", extra=[(rises[2] + lag, 1.0), (rises[2] + high + lag, 0.0)])

    # clk_out idling high, so its edges are swapped
    inverted = [(moment, 1.0 - level) for moment, level in clock(gated, high)]
    wake_record("wake_clk_out_inverted", inverted, start_high=True, every=True)

    # clk_out left high after the gate closed
    wake_record("wake_clk_out_stuck_high", clock(gated, high)[:-1])

    # Gate that never closes
    wake_record("wake_gate_stays_open", clock([rise + lag for rise in rises[5:16]], high))

    # Records that must fail
    wake_record("wake_dead_clk_out", [])
    halved = [(rise + lag, float(index % 2 == 0)) for index, rise in enumerate(rises[5:18])]
    wake_record("wake_clk_out_half_rate", halved, disable_period=14, end=2.1 * MS)
    wake_record("wake_no_clk_ok", ok=False)
    wake_record("wake_no_clk_ok_after_1us_gap", ok=False, faulty=3)
    wake_record("wake_three_enables", enables=3)
    wake_record("wake_en_never_falls", disable_period=19)
    wake_record("wake_ends_before_close", end=1.53 * MS)

    # Clocks off their settled period after clk_ok: one that creeps in from
    # 3% slow in every enable, and one with a single period 10% short in the
    # second enable. The short period's low phase also counts as a runt.
    creeping = [60 * US, 80 * US, 90 * US, 95 * US, 104 * US, 103 * US, 102 * US, 101 * US] + [100 * US] * 12
    creeping_record = wake_record("wake_after_ok_creeping", periods=creeping, every=True)
    short = [100 * US] * 7 + [90 * US] + [100 * US] * 12
    wake_record("wake_after_ok_short_period", periods=short, faulty=2)

    # Cut mid-row
    text = creeping_record.read_text()
    (output / "wake_after_ok_truncated").mkdir()
    path = output / "wake_after_ok_truncated" / "wake.dat"
    path.write_text(text[:2 * len(text) // 3])
    print(f"wrote wake_after_ok_truncated/wake.dat ({path.stat().st_size} bytes)")


# Supply ramp records

def ramp_record(case, periods, first=0.6 * MS, end=3.2 * MS, extra=(), ok=True):
    # vdd ramps from 0.1 ms to 1.1 ms and rst_n is released as it passes
    # 1.2 V. clk is high for 40% of each period, and clk_ok rises 1 us after
    # the fifth rising edge of clk after the release. clk_out follows clk
    # 0.2 us late from the first rise after clk_ok.
    vdd_points = [(0.0, 0.0), (0.1 * MS, 0.0), (1.1 * MS, VDD)]
    release = 0.1 * MS + 1.2 / VDD * MS
    rst_points = [(0.0, 0.0), (release, 0.0), (release + EDGE, 1.2), (1.1 * MS, VDD)]
    rises = [rise for rise in rises_from(first, periods) if rise < end]
    highs = [0.4 * period for period in list(periods) + [periods[-1]]]
    changes = sorted([change for rise, high in zip(rises, highs) for change in ((rise, 1.0), (rise + high, 0.0))]
                     + list(extra))
    counted = [moment for moment, level in changes if level > 0 and moment > release]
    ok_changes = [(counted[4] + 1 * US, 1.0)] if ok else []
    out_changes = [(moment + 0.2 * US, level) for moment, level in changes if ok and moment > counted[4] + 1 * US]
    if out_changes and out_changes[0][1] == 0.0:
        out_changes = out_changes[1:]
    t = grid(end, vdd_points, rst_points, steps(changes), steps(ok_changes), steps(out_changes))
    vdd = sample(vdd_points, t)
    return write(case, "ramp.dat", t, {"vdd": vdd, "rst_n": sample(rst_points, t), "clk": logic(t, vdd, changes),
                                       "clk_out": logic(t, vdd, out_changes), "clk_ok": logic(t, vdd, ok_changes)})


def ramp_cases():
    steady = [100 * US] * 30
    from_above = [200 * US, 150 * US, 104 * US, 98 * US, 107 * US, 103 * US, 101 * US] + steady
    from_below = [40 * US, 70 * US, 96 * US, 102 * US, 93 * US, 97 * US, 99 * US] + steady
    ramp_record("ramp_settles_from_above", from_above)
    ramp_record("ramp_settles_from_below", from_below, first=0.8 * MS)
    ramp_record("ramp_short_record", from_above, end=2.9 * MS)
    ramp_record("ramp_stalled", from_above[:14])
    ramp_record("ramp_four_periods_after_settle", [100 * US] * 19 + [110 * US] + [100 * US] * 4, first=0.7 * MS)

    # A 5 us pulse on clk after the reset's release, taken as a period
    ramp_record("ramp_pulse_before_bias", steady, first=0.8 * MS, extra=[(0.775 * MS, 1.0), (0.78 * MS, 0.0)])
    ramp_record("ramp_no_clk_ok", steady, ok=False)

    # One period 10% short after clk_ok
    short = [100 * US] * 8 + [90 * US] + [100 * US] * 21
    short_record = ramp_record("ramp_after_ok_short_period", short, first=0.8 * MS)

    # Cut mid-row
    text = short_record.read_text()
    (output / "ramp_after_ok_truncated").mkdir()
    path = output / "ramp_after_ok_truncated" / "ramp.dat"
    path.write_text(text[:2 * len(text) // 3])
    print(f"wrote ramp_after_ok_truncated/ramp.dat ({path.stat().st_size} bytes)")


# Supply span records

def supply_record(case, khz, levels=(1.6, 1.8, 2.0), skip=()):
    for (label, _), frequency, level in zip((("1v6", 1.6), ("1v8", 1.8), ("2v0", 2.0)), khz, levels):
        if label in skip:
            continue
        period = 1e-3 / frequency
        rises = rises_from(0.2 * MS, [period] * int(1.3 * MS / period))
        changes = clock(rises, period / 2)
        t = grid(1.5 * MS, steps(changes))
        write(case, f"supply_{label}.dat", t, {"vdd": np.full_like(t, level), "clk": logic(t, level, changes)})


def supply_cases():
    supply_record("supply_fastest_low", (10.2, 10.0, 9.8))
    supply_record("supply_fastest_high", (9.9, 10.0, 10.3))
    supply_record("supply_missing_2v0", (10.2, 10.0, 9.8), skip=("2v0",))
    supply_record("supply_wrong_level", (10.2, 10.0, 9.8), levels=(1.8, 1.8, 2.0))


# Brown-out records

def brownout_record(case, after_dip, after_pull, pull=True, through=None, first=0.1 * MS, restart=1.2 * MS):
    # clk runs at 100 us from first (0.1 ms). vdd dips to 0.4 V from 1.0 to
    # 1.05 ms and the bias line is pulled from 3.3 to 3.32 ms; clk restarts at
    # restart (1.2 ms) and at 3.5 ms with the periods given.
    dip = [(0.0, VDD), (1.0 * MS, VDD), (1.001 * MS, 0.4), (1.051 * MS, 0.4), (1.052 * MS, VDD)]
    rises = [rise for rise in rises_from(first, [100 * US] * 8) if rise < 1.0 * MS]
    rises += [rise for rise in rises_from(restart, after_dip) if rise < 3.3 * MS]
    rises += [rise for rise in rises_from(3.5 * MS, after_pull) if rise < 5.6 * MS]
    if through is not None:
        rises = [rise for rise in rises if rise < 3.3 * MS] + [rise for rise in through if 3.3 * MS <= rise < 5.6 * MS]
    changes = clock(rises, 30 * US)
    pull_changes = [(3.3 * MS, 1.0), (3.32 * MS, 0.0)] if pull else []
    t = grid(5.6 * MS, dip, steps(changes), steps(pull_changes))
    write(case, "brownout.dat", t, {"vdd": sample(dip, t), "clk": logic(t, VDD, changes),
                                    "pull": logic(t, VDD, pull_changes)})


def brownout_cases():
    settling = [150 * US, 120 * US, 104 * US] + [100 * US] * 30
    brownout_record("brownout_recovers", settling, [130 * US, 97 * US] + [100 * US] * 30)
    brownout_record("brownout_dead_after_pull", settling, [])
    brownout_record("brownout_slower_after_dip", [120 * US] * 30, [100 * US] * 30)
    brownout_record("brownout_no_pull", settling, [100 * US] * 30, pull=False)

    # The first rise after the dip lands 98 us after the last one before it,
    # as when clk comes back high with vdd, and fast periods follow
    brownout_record("brownout_dip_edge_in_step", [45 * US, 45 * US, 50 * US, 60 * US, 80 * US, 110 * US, 104 * US] + [100 * US] * 30,
                    [130 * US, 97 * US] + [100 * US] * 30, first=0.155 * MS, restart=1.053 * MS)

    # A pull that reaches no node leaves clk running through it
    brownout_record("brownout_pull_undisturbed", settling, [100 * US] * 30,
                    through=rises_from(1.2 * MS, settling + [100 * US] * 30))


# Supply step records

def step_record(case, changes=None, end=4.5 * MS, stop=None, odd=None):
    # vdd steps from 1.6 V to 2.0 V in 10 us centred on 1.5 ms and back centred
    # on 3.0 ms. clk runs at 100 us from 0.35 ms at 1.6 V and at 98 us at 2.0 V,
    # and the period in which a step falls lasts 99 us. odd gives a period
    # its own length by its count after a step: {(step, count): length}.
    # The clock stops at stop.
    if changes is None:
        changes = [(1.5 * MS, 2.0), (3.0 * MS, 1.6)]
    points, level = [(0.0, 1.6)], 1.6
    for moment, new in changes:
        points += [(moment - 5 * US, level), (moment + 5 * US, new)]
        level = new
    odd = odd or {}
    rises = [0.35 * MS]
    while rises[-1] < min(end, stop or end):
        rise = rises[-1]
        passed = [moment for moment, _ in changes if moment <= rise]
        level = changes[len(passed) - 1][1] if passed else 1.6
        period = 100 * US if level < 1.8 else 98 * US
        if any(rise < moment < rise + period for moment, _ in changes):
            period = 99 * US
        count = sum(1 for later in rises if passed and later > passed[-1])
        period = odd.get((len(passed), count), period)
        rises.append(rise + period)
    rises = [rise for rise in rises if rise < min(end, stop or end) - 50 * US]
    clk_changes = clock(rises, 40 * US)
    t = grid(end, points, steps(clk_changes))
    vdd = sample(points, t)
    return write(case, "step.dat", t, {"vdd": vdd, "clk": logic(t, vdd, clk_changes)})


def step_cases():
    clean = step_record("step_clean")

    # The second period that starts after the step up 10% long, and the
    # second after the step down 10% short
    step_record("step_long_after_up", odd={(1, 2): 1.1 * 98 * US})
    step_record("step_short_after_down", odd={(2, 2): 0.9 * 100 * US})

    # Records that must fail
    step_record("step_one_step", changes=[(1.5 * MS, 2.0)])
    step_record("step_short_plateau", changes=[(1.5 * MS, 2.0), (2.2 * MS, 1.6)])
    step_record("step_stalled", stop=4.0 * MS)
    text = clean.read_text()
    (output / "step_truncated").mkdir()
    path = output / "step_truncated" / "step.dat"
    path.write_text(text[:len(text) // 2])
    print(f"wrote step_truncated/step.dat ({path.stat().st_size} bytes)")


# Period jitter records

JITTER_SEED = 11


def seeded_periods(count, sigma):
    # Periods of 100 us with a normal jitter of sigma, the same on every run
    generator = np.random.default_rng(JITTER_SEED)
    return 100 * US * (1 + sigma * generator.standard_normal(count))


def jitter_cases():
    periods = seeded_periods(120, 0.005)
    deviation = np.sqrt(np.mean((periods - periods.mean()) ** 2)) / periods.mean() * 100
    print(f"jitter_seeded_0p5pct: drawn periods have an RMS deviation of {deviation:.6f}%")
    seeded = osc_record("jitter_seeded_0p5pct", periods, 30 * US, constant(50e-9))
    osc_record("jitter_none", [100 * US] * 20, 30 * US, constant(50e-9))

    # Records that must fail
    osc_record("jitter_three_periods", [100 * US] * 3, 30 * US, constant(50e-9))
    short = periods[:30]
    rises = rises_from(50 * US, short)
    runt = sorted(clock(rises, 30 * US) + [(rises[12] + 60 * US, 1.0), (rises[12] + 62 * US, 0.0)])
    t = grid(rises[-1] + 50 * US, steps(runt))
    write("jitter_runt", "osc.dat", t, {"vdd": np.full_like(t, VDD), "clk": logic(t, VDD, runt),
                                        "idd": np.full_like(t, 50e-9)})

    # The rise and fall of one pulse exchanged
    swapped = clock(rises, 30 * US)
    swapped[24], swapped[25] = (swapped[24][0], 0.0), (swapped[25][0], 1.0)
    t = grid(rises[-1] + 50 * US, steps(swapped))
    write("jitter_swapped_edges", "osc.dat", t, {"vdd": np.full_like(t, VDD), "clk": logic(t, VDD, swapped),
                                                 "idd": np.full_like(t, 50e-9)})

    # Cut mid-row
    text = seeded.read_text()
    (output / "jitter_truncated").mkdir()
    path = output / "jitter_truncated" / "osc.dat"
    path.write_text(text[:len(text) // 2])
    print(f"wrote jitter_truncated/osc.dat ({path.stat().st_size} bytes)")


def main(folder):
    global output
    output = Path(folder)

    # Clear the committed cases. Any other folder must be new, so nothing else is deleted.
    if output == CASES:
        shutil.rmtree(CASES, ignore_errors=True)
    output.mkdir(parents=True)
    note = output / "README.md"
    note.write_text("# Measurement cases\n\nEvery record in this folder is generated by `tests/cases/make_cases.py`.\n"
                    "Change the script and rerun it rather than editing a record.\n")
    print("wrote README.md")

    osc_cases()
    drift_cases()
    pd_cases()
    wake_cases()
    ramp_cases()
    supply_cases()
    brownout_cases()
    step_cases()
    jitter_cases()


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else CASES)

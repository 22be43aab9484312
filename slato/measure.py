# SLATO bench figures

import os
import re
import sys
from pathlib import Path

import numpy as np

LOW, MIDDLE, HIGH = 0.3, 0.5, 0.7
TEMPERATURES = (0, 15, 27, 45, 70)
NUMBER_TEXT = re.compile(r"[^0-9.eE+\-\s]")


class MeasureError(Exception):
    pass


# Records

def column_name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def read_record(path, columns, scale="time"):
    path = Path(path)
    name = path.name
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{name} is missing") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{name} is garbled (not ASCII text)") from None

    # Reject an unterminated last line, because a record cut mid-number can still parse.
    if not text.endswith("\n"):
        raise MeasureError(f"{name} is truncated (its last line has no line end)")
    lines = text.rstrip().split("\n")

    # Check the header
    names = [column_name(word) for word in lines[0].split()]
    if not names or names[0] != scale:
        raise MeasureError(f"{name} does not begin with a {scale} column")
    for column in names:
        if names.count(column) > 1:
            raise MeasureError(f"{name} names column {column} twice")
    missing = [column for column in columns if column not in names]
    if missing:
        raise MeasureError(f"{name} lacks column {', '.join(missing)}")

    # Check every row's width
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{name} holds fewer than two rows")
    width = len(names)
    for number, row in enumerate(rows, start=2):
        count = len(row.split())
        if count != width:
            state = "truncated" if number == len(lines) else "garbled"
            raise MeasureError(f"{name} is {state}: line {number} holds {count} values for {width} columns")

    # Parse the values
    body = "\n".join(rows)
    bad = NUMBER_TEXT.search(body)
    if bad:
        number = body.count("\n", 0, bad.start()) + 2
        raise MeasureError(f"{name} is garbled: line {number} holds a value that is not a number")
    try:
        table = np.array(body.split(), dtype=float).reshape(len(rows), width)
    except ValueError as error:
        raise MeasureError(f"{name} is garbled: {error}") from None
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = int(np.argmin(finite)) + 2
        raise MeasureError(f"{name} is garbled: line {number} holds a value that is not finite")
    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{name} is garbled: {scale} does not increase at line {number}")

    return {column: table[:, index] for index, column in enumerate(names)}


# Waveforms

def bands(v, vdd):
    return np.where(v < LOW * vdd, -1, np.where(v > HIGH * vdd, 1, 0))


def edges(t, v, vdd):
    # Count an edge only when the signal swings from one band to the other, and
    # time it at its first mid-level crossing. A partial excursion gives no edge.
    band = bands(v, vdd)
    visits = np.flatnonzero(band)
    start, stop = visits[:-1], visits[1:]
    swing = band[start] != band[stop]
    middle = v - MIDDLE * vdd
    times, levels = [], []
    for first, last in zip(start[swing], stop[swing]):
        level = band[last]
        segment = middle[first:last + 1] * level
        step = int(np.argmax((segment[:-1] < 0) & (segment[1:] >= 0)))
        index = first + step
        fraction = segment[step] / (segment[step] - segment[step + 1])
        times.append(t[index] + fraction * (t[index + 1] - t[index]))
        levels.append(level)
    return np.array(times, dtype=float), np.array(levels, dtype=int)


def rising(t, v, vdd):
    times, levels = edges(t, v, vdd)
    return times[levels > 0]


def excursions(t, v, vdd):
    band = bands(v, vdd)
    visits = np.flatnonzero(band)
    start, stop = visits[:-1], visits[1:]
    partial = (band[start] == band[stop]) & (stop > start + 1)
    return t[start[partial] + 1]


def average(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return area / (stop - start)


def first_after(times, moment, message):
    later = times[times > moment]
    if not len(later):
        raise MeasureError(message)
    return later[0]


def microseconds(seconds):
    return f"{seconds * 1e6:.1f} us"


# Steady oscillation

def settled_period(rise, name, where=""):
    # Mean of the last four periods, which must agree within 5%
    if len(rise) < 6:
        raise MeasureError(f"{name}: clk shows {len(rise)} rising edges{where}, at least 6 are needed")
    periods = np.diff(rise[-5:])
    mean = periods.mean()
    if np.abs(periods - mean).max() > 0.05 * mean:
        spread = ", ".join(microseconds(period) for period in periods)
        raise MeasureError(f"{name}: clk has not settled{where}, its last periods are {spread}")
    return mean


def steady_window(record, name):
    t = record["time"]
    rise = rising(t, record["clk"], record["vdd"])
    mean = settled_period(rise, name)
    if t[-1] - rise[-1] > 1.5 * mean:
        raise MeasureError(f"{name}: clk stalled, its last rising edge is {microseconds(t[-1] - rise[-1])} before the end")
    return rise[-5:]


def frequency(record, name):
    window = steady_window(record, name)
    return 4 / (window[-1] - window[0])


def period_jitter(t, clk, vdd, start, name):
    # RMS deviation of the whole periods from start, in percent of their mean.
    # A partial pulse, a runt or a period beyond 5% of the median is a fault in
    # the record rather than jitter, so the record fails.
    late = excursions(t, clk, vdd)
    late = late[late >= start]
    if len(late):
        raise MeasureError(f"{name}: clk makes a partial pulse at {microseconds(late[0])}")
    times, levels = edges(t, clk, vdd)
    keep = times >= start
    times, levels = times[keep], levels[keep]

    # Check the pulses of each level
    lengths, kinds = np.diff(times), levels[:-1]
    for kind, word in ((1, "high"), (-1, "low")):
        pulses = lengths[kinds == kind]
        if not len(pulses):
            continue
        median = np.median(pulses)
        if pulses.min() < 0.5 * median:
            raise MeasureError(f"{name}: clk has a runt {word} pulse of {microseconds(pulses.min())} "
                               f"against a median of {microseconds(median)}")

    # Check the periods
    rise = times[levels > 0]
    if len(rise) < 5:
        raise MeasureError(f"{name}: clk shows {len(rise)} rising edges from {microseconds(start)}, at least 5 are needed")
    periods = np.diff(rise)
    median = np.median(periods)
    worst = periods[np.argmax(np.abs(periods - median))]
    if abs(worst - median) > 0.05 * median:
        raise MeasureError(f"{name}: clk has a period of {microseconds(worst)} beyond 5% of the median {microseconds(median)}")

    mean = periods.mean()
    return np.sqrt(np.mean((periods - mean) ** 2)) / mean * 100, mean, len(periods)


def record_jitter(record, start, name):
    jitter, mean, count = period_jitter(record["time"], record["clk"], record["vdd"], start, name)
    return {"jitter_pct": jitter, "period_us": mean * 1e6, "periods": count}


def settle_index(periods, reference, name):
    # The settle point is the first rise after which every period lies within
    # 5% of the reference, and at least five periods must follow it.
    outside = np.flatnonzero(np.abs(periods - reference) > 0.05 * reference)
    settle = outside[-1] + 1 if len(outside) else 0
    count = len(periods) - settle
    if count < 5:
        raise MeasureError(f"{name} holds {count} periods after the settle point, at least 5 are needed")
    return settle


# Benches

def osc(folder):
    record = read_record(folder / "osc.dat", ("vdd", "clk", "idd"))
    t, vdd = record["time"], record["vdd"]
    window = steady_window(record, "osc.dat")
    start, stop = window[0], window[-1]

    # Sum the high time of the measured periods
    times, levels = edges(t, record["clk"], vdd)
    fall = times[(levels < 0) & (times > start) & (times < stop)]
    high = np.sum(fall - window[:-1])

    return {
        "f_khz": 4 / (stop - start) / 1e3,
        "power_nw": average(t, vdd * record["idd"], start, stop) * 1e9,
        "duty_pct": high / (stop - start) * 100,
    }


def span_pct(khz, nominal):
    # Spread of the frequencies against the one at the nominal point
    values = list(khz.values())
    return (max(values) - min(values)) / khz[nominal] * 100


def drift(folder):
    khz = {}
    for temperature in TEMPERATURES:
        name = f"drift_{temperature}.dat"
        record = read_record(folder / name, ("vdd", "clk"))
        khz[temperature] = frequency(record, name) / 1e3

    figures = {"drift_pct": span_pct(khz, 27)}
    figures.update({f"f_{temperature}c_khz": khz[temperature] for temperature in TEMPERATURES})
    return figures


def pd(folder):
    record = read_record(folder / "pd.dat", ("vdd", "en", "clk", "idd"))
    t, vdd = record["time"], record["vdd"]

    # Find the disable
    times, levels = edges(t, record["en"], vdd)
    t_off = first_after(times[levels < 0], -np.inf, "en never falls")

    # Check that the macro ran and that the window is recorded
    count = np.count_nonzero(rising(t, record["clk"], vdd) < t_off)
    if count < 3:
        raise MeasureError(f"clk shows {count} rising edges before en falls, at least 3 are needed")
    stop = t_off + 1.5e-3
    if t[-1] < stop:
        raise MeasureError(f"pd.dat ends {(t[-1] - t_off) * 1e3:.3f} ms after en falls, 1.5 ms are needed")

    return {"i_pd_na": average(t, record["idd"], t_off + 1e-3, stop) * 1e9}


WAKE_ENABLES = 4


def wake_cycle(t, record, vdd, t_on, stop):
    window = {}
    for name in ("en", "clk", "clk_out", "clk_ok"):
        times, levels = edges(t, record[name], vdd)
        keep = (times >= t_on) & (times < stop)
        window[name] = times[keep], levels[keep]
    en, en_level = window["en"]
    clk, clk_level = window["clk"]
    out, out_level = window["clk_out"]
    ok, ok_level = window["clk_ok"]

    # Find clk_ok, disable and gate closing
    t_ok = first_after(ok[ok_level > 0], t_on, "clk_ok never rises after en")
    t_dis = first_after(en[en_level < 0], t_ok, "en never falls after clk_ok")
    t_close = first_after(clk[clk_level < 0], t_dis, "wake.dat ends before clk falls after the disable")

    # Accept the closing fall of clk_out up to the next rise of clk, because
    # clk_out lags the falling edge of clk that closes the gate.
    after = out > t_close
    late = np.count_nonzero(after)
    cut = t_close
    if late and out_level[after][0] < 0:
        closing = out[after][0]
        reopen = clk[(clk_level > 0) & (clk > t_close)]
        if not len(reopen) or closing < reopen[0]:
            late -= 1
            cut = closing

    # Collect the pulses from enable to closing
    inside = out <= cut
    times, levels = out[inside], out_level[inside]
    lengths, kinds = np.diff(times), levels[:-1]

    # Require clean pulses between clk_ok and the disable
    whole = (times[:-1] >= t_ok) & (times[1:] <= t_dis)
    for kind, word in ((1, "high"), (-1, "low")):
        count = np.count_nonzero(whole & (kinds == kind))
        if count < 4:
            raise MeasureError(f"clk_out shows {count} whole {word} pulses between clk_ok and the disable, at least 4 are needed")
    # Compare each clk_out period with the clk period in which it starts.
    # A median of clk would fail a clock that is still off its settled
    # period after clk_ok, which after_ok_pct measures instead.
    clk_rise = clk[clk_level > 0]
    clk_periods = np.diff(clk_rise[(clk_rise >= t_ok) & (clk_rise <= t_dis)])
    if not len(clk_periods):
        raise MeasureError("clk shows no whole period between clk_ok and the disable")
    out_rise = out[(out_level > 0) & (out >= t_ok) & (out <= t_dis)]
    out_periods = np.diff(out_rise)
    index = np.searchsorted(clk_rise, out_rise[:-1], side="right") - 1
    matched = (index >= 0) & (index + 1 < len(clk_rise))
    if not matched.all():
        raise MeasureError(f"clk_out rises at {microseconds(out_rise[:-1][~matched][0])} outside any whole clk period")
    reference = clk_rise[index + 1] - clk_rise[index]
    deviation = np.abs(out_periods - reference)
    worst = int(np.argmax(deviation - 0.05 * reference))
    if deviation[worst] > 0.05 * reference[worst]:
        raise MeasureError(f"clk_out has a period of {microseconds(out_periods[worst])} "
                           f"against {microseconds(reference[worst])} of clk")

    # Count runts
    short = 0
    for kind in (1, -1):
        pulses = lengths[kinds == kind]
        if len(pulses):
            short += np.count_nonzero(pulses < 0.9 * np.median(pulses))
    moments = excursions(t, record["clk_out"], vdd)
    partial = np.count_nonzero((moments >= t_on) & (moments < stop))

    # Count a clk_out left high by the gate's closing as a pulse that never
    # ended; a rise after the closing is already counted as late
    stuck = int(len(out) > 0 and out_level[-1] > 0 and out[-1] <= t_close)

    return {
        "wake_ms": (t_ok - t_on) * 1e3,
        "early_edges": int(np.count_nonzero((out > t_on) & (out < t_ok))),
        "runts": int(short + partial + late + stuck),
        "t_dis": t_dis,
        "out_periods": out_periods,
    }


def wake(folder):
    record = read_record(folder / "wake.dat", ("vdd", "en", "clk", "clk_out", "clk_ok"))
    t, vdd = record["time"], record["vdd"]

    # Split the record at each enable: the first from power-down, then the
    # re-enables that follow each disable
    en, en_level = edges(t, record["en"], vdd)
    starts = en[en_level > 0]
    if len(starts) != WAKE_ENABLES:
        raise MeasureError(f"en rises {len(starts)} times, {WAKE_ENABLES} enables are needed")
    stops = np.append(starts[1:], np.inf)

    cycles = []
    for number, (t_on, stop) in enumerate(zip(starts, stops), start=1):
        try:
            cycles.append(wake_cycle(t, record, vdd, t_on, stop))
        except MeasureError as error:
            raise MeasureError(f"enable {number}: {error}") from None

    # Take the settled period from the clock before the last disable
    rise = rising(t, record["clk"], vdd)
    before = np.diff(rise[rise < cycles[-1]["t_dis"]][-6:])
    if len(before) < 5:
        raise MeasureError(f"clk shows {len(before)} whole periods before the last disable, at least 5 are needed")
    settled = np.median(before)
    worst = max(np.abs(cycle["out_periods"] - settled).max() for cycle in cycles)

    figures = {"wake_ms": max(cycle["wake_ms"] for cycle in cycles)}
    figures["early_edges"] = sum(cycle["early_edges"] for cycle in cycles)
    figures["runts"] = sum(cycle["runts"] for cycle in cycles)
    figures["after_ok_pct"] = worst / settled * 100
    figures.update({f"wake_{number}_ms": cycle["wake_ms"] for number, cycle in enumerate(cycles, start=1)})
    return figures


def ramp(folder):
    record = read_record(folder / "ramp.dat", ("vdd", "rst_n", "clk", "clk_out", "clk_ok"))
    t, vdd = record["time"], record["vdd"]

    # Find the start of the supply ramp
    final = vdd[-1]
    if final <= 0:
        raise MeasureError("vdd never rises")
    index = int(np.argmax(vdd > 0.01 * final))
    t0 = t[0]
    if index:
        before = index - 1
        fraction = (0.01 * final - vdd[before]) / (vdd[index] - vdd[before])
        t0 = t[before] + fraction * (t[index] - t[before])
    if t[-1] - t0 < 3e-3:
        raise MeasureError(f"ramp.dat spans {(t[-1] - t0) * 1e3:.3f} ms from the ramp's start, at least 3 ms are needed")

    # Check the final period
    rise = rising(t, record["clk"], vdd)
    if len(rise) < 2:
        raise MeasureError(f"clk shows {len(rise)} rising edges")
    periods = np.diff(rise)
    last = periods[-1]
    if t[-1] - rise[-1] > 1.5 * last:
        raise MeasureError(f"clk stalled, its last rising edge is {microseconds(t[-1] - rise[-1])} before the end")

    # Find the settle point
    settle = settle_index(periods, last, "clk")
    figures = {"settle_ms": (rise[settle] - t0) * 1e3}

    # Count the clk pulses between the reset's release and clk_ok that are
    # shorter than 80% of the last whole pulse of their level, because the
    # qualifier takes each such pulse as part of a period
    release = first_after(rising(t, record["rst_n"], vdd), -np.inf, "rst_n is never released")
    t_ok = first_after(rising(t, record["clk_ok"], vdd), release, "clk_ok never rises after rst_n is released")
    times, levels = edges(t, record["clk"], vdd)
    lengths, kinds = np.diff(times), levels[:-1]
    whole = {}
    for kind, label in ((1, "high"), (-1, "low")):
        if not np.any(kinds == kind):
            raise MeasureError(f"clk shows no whole {label} pulse")
        whole[kind] = lengths[kinds == kind][-1]
    counted = (times[:-1] > release) & (times[1:] <= t_ok)
    short = sum(np.count_nonzero(counted & (kinds == kind) & (lengths < 0.8 * whole[kind])) for kind in (1, -1))
    figures["ok_periods"] = int(np.count_nonzero((times > release) & (times <= t_ok) & (levels > 0))) - 1
    figures["runts"] = int(short)

    # Compare every clk_out period after clk_ok with the last clk periods
    settled = np.median(periods[-3:])
    out_rise = rising(t, record["clk_out"], vdd)
    out_periods = np.diff(out_rise[out_rise >= t_ok])
    if len(out_periods) < 4:
        raise MeasureError(f"clk_out shows {len(out_periods)} whole periods after clk_ok, at least 4 are needed")
    if t[-1] - out_rise[-1] > 1.5 * settled:
        raise MeasureError(f"clk_out stalled, its last rising edge is {microseconds(t[-1] - out_rise[-1])} before the end")
    figures["after_ok_pct"] = np.abs(out_periods - settled).max() / settled * 100
    return figures


SUPPLIES = (("1v6", 1.6), ("1v8", 1.8), ("2v0", 2.0))


def supply(folder):
    khz = {}
    for label, volts in SUPPLIES:
        name = f"supply_{label}.dat"
        record = read_record(folder / name, ("vdd", "clk"))
        level = np.median(record["vdd"])
        if abs(level - volts) > 0.01:
            raise MeasureError(f"{name} runs at {level:.3f} V, not {volts} V")
        khz[label] = frequency(record, name) / 1e3

    figures = {"span_pct": span_pct(khz, "1v8")}
    figures.update({f"f_{label}_khz": khz[label] for label, _ in SUPPLIES})
    return figures


def recovery(t, rise, start, stop, reference, name):
    # Time from the end of a disturbance until every later period before the
    # next one lies within 5% of the period settled before it. A clock whose
    # period spans the event and whose later periods are all within 5% was
    # never disturbed, and gives no figure.
    inside = rise[(rise > start) & (rise < stop)]
    spanning = rise[(rise < start)][-1:].tolist() + inside[:1].tolist()
    in_step = len(spanning) == 2 and abs(spanning[1] - spanning[0] - reference) <= 0.05 * reference
    if len(inside) < 2:
        if in_step:
            raise MeasureError(f"{name}: clk runs on undisturbed through it")
        raise MeasureError(f"{name}: clk shows {len(inside)} rising edges after it")
    periods = np.diff(inside)
    if in_step and np.all(np.abs(periods - reference) <= 0.05 * reference):
        raise MeasureError(f"{name}: clk runs on undisturbed through it")
    if stop - inside[-1] > 1.5 * reference:
        raise MeasureError(f"{name}: clk stalled, its last rising edge is {microseconds(stop - inside[-1])} before the next event")
    settle = settle_index(periods, reference, name)
    return inside[settle] - start


def brownout(folder):
    record = read_record(folder / "brownout.dat", ("vdd", "clk", "pull"))
    t, vdd, clk = record["time"], record["vdd"], record["clk"]
    nominal = np.median(vdd)
    rise = rising(t, clk, np.full_like(t, nominal))

    # Find the dip and the pull on the reference's bias line
    low = np.flatnonzero(vdd < 0.5 * nominal)
    if not len(low):
        raise MeasureError("vdd never dips below half its level")
    last = low[-1]
    if last + 1 == len(t):
        raise MeasureError("vdd never comes back from its dip")
    fraction = (0.5 * nominal - vdd[last]) / (vdd[last + 1] - vdd[last])
    dip_start, dip_end = t[low[0]], t[last] + fraction * (t[last + 1] - t[last])
    pulls, levels = edges(t, record["pull"], np.full_like(t, nominal))
    pull_start = first_after(pulls[levels > 0], dip_end, "the bias line is never pulled after the dip")
    pull_end = first_after(pulls[levels < 0], pull_start, "the pull on the bias line never ends")

    # Take each reference period from the settled clock before the event
    figures = {}
    for label, start, end, stop in (("dip", dip_start, dip_end, pull_start), ("pull", pull_start, pull_end, t[-1])):
        reference = settled_period(rise[rise < start], label, " before it")
        figures[f"{label}_recover_ms"] = recovery(t, rise, end, stop, reference, label) * 1e3
    return figures


def step(folder):
    record = read_record(folder / "step.dat", ("vdd", "clk"))
    t, vdd = record["time"], record["vdd"]

    # Find the steps as crossings of vdd's midpoint
    low, high = vdd.min(), vdd.max()
    if high - low < 0.1:
        raise MeasureError(f"vdd spans {(high - low) * 1e3:.1f} mV, a step needs at least 100 mV")
    times, levels = edges(t, (vdd - low) / (high - low), np.ones_like(t))
    if len(times) < 2:
        raise MeasureError(f"vdd steps {len(times)} times, at least 2 steps are needed")

    # Give each whole period to the plateau in which it ends, so that the
    # period in which a step falls counts against the new supply
    rise = rising(t, record["clk"], vdd)
    bounds = np.append(times, t[-1])
    figures = {"step_pct": 0.0, "step_up_pct": 0.0, "step_down_pct": 0.0}
    for number, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:]), start=1):
        ends = (rise[1:] > start) & (rise[1:] <= stop)
        periods = np.diff(rise)[ends]
        if len(periods) < 8:
            raise MeasureError(f"step {number}: clk shows {len(periods)} whole periods before the next step "
                               "or the end, at least 8 are needed")
        settled = np.median(periods[-5:])
        last = rise[1:][ends][-1]
        if stop - last > 1.5 * settled:
            raise MeasureError(f"step {number}: clk stalled, its last rising edge is {microseconds(stop - last)} "
                               f"before {'the end' if stop == t[-1] else 'the next step'}")
        worst = np.abs(periods - settled).max() / settled * 100
        label = "step_up_pct" if levels[number - 1] > 0 else "step_down_pct"
        figures[label] = max(figures[label], worst)
        figures["step_pct"] = max(figures["step_pct"], worst)
    return figures


BENCHES = {"osc": osc, "drift": drift, "pd": pd, "wake": wake, "ramp": ramp, "supply": supply, "brownout": brownout,
           "step": step}


def main(arguments):
    usage = f"usage: python3 -m slato.measure {'|'.join(BENCHES)} [FOLDER]"
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(f"error: {usage}", file=sys.stderr)
        return 2
    bench = arguments[0]

    try:
        folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"{folder} is not a folder")
        figures = BENCHES[bench](folder)
    except MeasureError as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

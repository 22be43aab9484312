# SLATO frequency model

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from slato.measure import MeasureError, average, edges, frequency, read_record, record_jitter

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

ENABLE = 10e-6
SETTLE = 1.5e-3
OSC_END = 2.5e-3
OSC_PERIODS = 10
SWEEP_SLOPE = 1e3
CAP_SLOPES = (10e3, 20e3)
CAP_MARGIN = 0.05
OVERRUN = 20e-6
BASELINE = 5e-6
# Take the noise from 1 Hz, so that the estimate covers periods over about a second
NOISE_BAND = (1.0, 10e6)
NOISE_POINTS = 20

FATAL = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|no such vector|doanalyses|cannot recover",
                   re.IGNORECASE | re.MULTILINE)
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class ModelError(Exception):
    pass


# Decks and runs

class Corner:
    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.kit = Path(environment.get("PDK_ROOT", "")) / KIT_CELLS
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise ModelError(f"{path} is missing")
        self.check_netlist()
        (self.folder / "times.log").unlink(missing_ok=True)

    def check_netlist(self):
        # Find the core and its timing capacitor on ramp
        text = self.netlist.read_text()
        if not re.search(r"^\.subckt slato_core\b", text, re.MULTILINE | re.IGNORECASE):
            raise ModelError(f"{self.netlist.name} holds no slato_core")
        if not re.search(r"^\S+ ramp \S+ sky130_fd_pr__cap_mim_m3_1\b", text, re.MULTILINE):
            raise ModelError(f"{self.netlist.name} holds no MIM capacitor on ramp")

    def deck(self, title, lines, buffer=False, kit=False):
        text = [title, f".include {self.header}", f".include {self.netlist}"]
        if buffer:
            text.append(f".include {ROOT / 'analog' / 'slato_buf.sp'}")
        if kit:
            if not self.kit.exists():
                raise ModelError(f"{self.kit} is missing")
            text.append(f".include {self.kit}")
        text += [f".param supply={self.vdd}", "Vdd vdd 0 {supply}"]
        return "\n".join(text + lines + [".end", ""])

    def run(self, name, text, records=()):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        print(f"running {deck.name}", flush=True)
        start = time.monotonic()
        with log.open("w") as output:
            try:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            except OSError as error:
                raise ModelError(f"ngspice cannot run: {error}") from None

        # Log each deck's run time beside the records, to keep the printed lines as they are
        with (self.folder / "times.log").open("a") as times:
            times.write(f"{deck.name} {time.monotonic() - start:.1f} s\n")
        report = log.read_text(errors="replace")
        if result.returncode:
            raise ModelError(f"ngspice exited with {result.returncode} on {deck.name}, see {log.name}")
        fatal = FATAL.search(report)
        if fatal:
            line = report[report.rfind("\n", 0, fatal.start()) + 1:].split("\n")[0].strip()
            raise ModelError(f"{deck.name} failed: {line} (see {log.name})")
        for record in records:
            if not (self.folder / record).exists():
                raise ModelError(f"{deck.name} wrote no {record}, see {log.name}")
        return report


def enable():
    return f"Ven en 0 pwl(0 0 {ENABLE:.9g} 0 {ENABLE + 1e-9:.9g} {{supply}})"


def core(name, osc):
    return f"{name} vdd 0 en {name}_enb {name}_vbp {name}_vbn {osc} {name}_armb slato_core"


def loaded_core():
    # The core with the clock buffer on osc, as in slato_analog
    return [core("xcore", "osc"), "xbuf vdd 0 xcore_enb xcore_armb xcore_vbp xcore_vbn osc clk slato_buf",
            "Cw_clk clk 0 5f"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def control(commands, record, vectors):
    return [".control", *commands, "set wr_singlescale", "set wr_vecnames",
            f"wrdata {record} {' '.join(vectors)}", ".endc"]


def echoed(report, names, deck):
    values = dict(ECHO.findall(report))
    figures = {}
    for name in names:
        try:
            figures[name] = float(values[name])
        except (KeyError, ValueError):
            raise ModelError(f"{deck} printed no number for {name}") from None
        if not np.isfinite(figures[name]):
            raise ModelError(f"{deck} printed {name} = {values[name]}")
    return figures


def load(corner, name, columns, scale="time"):
    try:
        return read_record(corner.folder / name, columns, scale=scale)
    except MeasureError as error:
        raise ModelError(str(error)) from None


# Schmitt trip points

def crossings(t, v, level):
    # Times at which v crosses level, with the direction of each
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index]), np.where(above[index + 1], 1, -1)


def schmitt_trips(corner):
    # Sweep the held ramp up and down at 1 V/ms, as the Schmitt bench does
    vdd = corner.vdd
    top = SETTLE + vdd / SWEEP_SLOPE
    points = [(0, 0), (SETTLE, 0), (top, vdd), (top + vdd / SWEEP_SLOPE, 0)]
    lines = [enable(), *loaded_core(), f"Vramp xcore.ramp 0 {pwl(points)}"]
    lines += control([f"tran 1u {points[-1][0]:.6g}", "let ramp = v(xcore.ramp)"], "schmitt.dat", ["ramp", "osc"])
    corner.run("schmitt", corner.deck("SLATO model: Schmitt sweep", lines, buffer=True), ["schmitt.dat"])

    # Read each trip where osc crosses mid-supply, once in each sweep
    record = load(corner, "schmitt.dat", ("ramp", "osc"))
    t = record["time"]
    times, levels = crossings(t, record["osc"], vdd / 2)
    trips = []
    for start, stop, level, direction in ((SETTLE, top, 1, "up"), (top, points[-1][0], -1, "down")):
        inside = (times > start) & (times < stop) & (levels == level)
        if np.count_nonzero(inside) != 1:
            raise ModelError(f"osc switches {np.count_nonzero(inside)} times in the Schmitt sweep {direction}, once is needed")
        trips.append(float(np.interp(times[inside][0], t, record["ramp"])))
    return trips


# Charge and discharge currents

def ramp_currents(corner, v_mid):
    stop = SETTLE + 0.5e-3
    lines = [enable(), core("xc", "osc_c"), core("xd", "osc_d"), "Vosc_c osc_c 0 0", "Vosc_d osc_d 0 {supply}",
             f"Vc xc.ramp 0 {v_mid:.6g}", f"Vd xd.ramp 0 {v_mid:.6g}"]
    lines += control(["option method=gear", f"tran 2u {stop:.6g}", "let ic = i(Vc)", "let id = -i(Vd)"], "currents.dat", ["ic", "id"])
    corner.run("currents", corner.deck("SLATO model: ramp currents", lines), ["currents.dat"])

    # Average two windows and require them to agree
    record = load(corner, "currents.dat", ("ic", "id"))
    t = record["time"]
    currents = []
    for name, label in (("ic", "charge"), ("id", "discharge")):
        early = average(t, record[name], SETTLE, SETTLE + 0.25e-3)
        late = average(t, record[name], SETTLE + 0.25e-3, stop)
        if late <= 0:
            raise ModelError(f"the {label} current is {late * 1e9:.3f} nA")
        if abs(early - late) > 0.005 * late:
            raise ModelError(f"the {label} current has not settled: {early * 1e9:.3f} nA, then {late * 1e9:.3f} nA")
        currents.append(late)
    return currents


# Ramp node capacitance

def ramp_capacitance(corner, v_high, v_low):
    # Sweep the ramp through the window at two slopes in each phase. The charge
    # from the source is C dV less the switch current's share, which scales
    # with the sweep time, so two slopes separate C from the current.
    window = v_high - v_low
    lines = [enable()]
    copies = []
    for phase, osc, start, sign in (("c", "0", v_low - CAP_MARGIN, 1), ("d", "{supply}", v_high + CAP_MARGIN, -1)):
        for index, slope in enumerate(CAP_SLOPES):
            name = f"x{phase}{index}"
            stop = SETTLE + (window + 2 * CAP_MARGIN) / slope
            lines += [core(name, f"{name}_osc"), f"V{name}_osc {name}_osc 0 {osc}",
                      f"V{name} {name}.ramp 0 {pwl([(0, start), (SETTLE, start), (stop, start + sign * (window + 2 * CAP_MARGIN))])}"]
            copies.append((name, phase, slope, sign))
    end = SETTLE + (window + 2 * CAP_MARGIN) / min(CAP_SLOPES)
    lets = [f"let q_{name} = -i(V{name})" for name, *_ in copies]
    lines += control(["option method=gear", f"tran 1u {end:.9g} {SETTLE - 50e-6:.9g} 1u", *lets], "capacitance.dat",
                     [f"q_{name}" for name, *_ in copies])
    corner.run("capacitance", corner.deck("SLATO model: ramp capacitance", lines), ["capacitance.dat"])

    # Integrate each source's charge over the window
    record = load(corner, "capacitance.dat", [f"q_{name}" for name, *_ in copies])
    t = record["time"]
    charge = {}
    for name, phase, slope, sign in copies:
        start = SETTLE + CAP_MARGIN / slope
        stop = start + window / slope
        charge.setdefault(phase, []).append((slope, sign * average(t, record[f"q_{name}"], start, stop) * (stop - start)))
    capacitance = []
    for phase in ("c", "d"):
        (slow, q_slow), (fast, q_fast) = charge[phase]
        value = (q_fast * fast - q_slow * slow) / (window * (fast - slow))
        if value <= 0:
            raise ModelError(f"the ramp capacitance comes out at {value * 1e12:.4f} pF")
        capacitance.append(value)
    return capacitance


# Switching delays

def equivalent_step(t, circuit, start, stop, before, after):
    # Time of the ideal step from +before to -after that carries the same
    # charge as the circuit's current over the window
    charge = average(t, circuit, start, stop) * (stop - start)
    return (charge + before * start + after * stop) / (before + after)


def switching_delays(corner, parameters):
    # Drive the ramp through each trip at the oscillator's own slope, with osc
    # loaded as in the macro. The ramp runs on past the trip for OVERRUN and is
    # then held, so that the window covers the half period that follows.
    p = parameters
    vdd = corner.vdd
    slope_up, slope_down = p["i_c"] / p["c_c"], p["i_d"] / p["c_d"]
    half_up = p["c_d"] * p["dv"] / p["i_d"] + OVERRUN
    half_down = p["c_c"] * p["dv"] / p["i_c"] + OVERRUN
    start = p["v_l"] - CAP_MARGIN
    # Stop short of the rails, and check below that osc has switched by then
    top = min(p["v_h"] + slope_up * OVERRUN, vdd - 0.05)
    bottom = max(p["v_l"] - slope_down * OVERRUN, 0.02)
    t_high = SETTLE + (p["v_h"] - start) / slope_up
    t_top = t_high + (top - p["v_h"]) / slope_up
    t_turn = t_high + half_up + BASELINE
    t_low = t_turn + (top - p["v_l"]) / slope_down
    t_bottom = t_low + (p["v_l"] - bottom) / slope_down
    end = t_low + half_down + BASELINE
    points = [(0, start), (SETTLE, start), (t_top, top), (t_turn, top), (t_bottom, bottom)]
    lines = [enable(), *loaded_core(), f"Vramp xcore.ramp 0 {pwl(points)}"]
    lines += control(["option method=gear", f"tran 0.2u {end:.9g} {SETTLE - 50e-6:.9g} 0.2u",
                      "let iramp = -i(Vramp)", "let ramp = v(xcore.ramp)"], "step.dat", ["ramp", "osc", "iramp"])
    corner.run("step", corner.deck("SLATO model: switching step", lines, buffer=True), ["step.dat"])

    record = load(corner, "step.dat", ("ramp", "osc", "iramp"))
    t = record["time"]
    times, levels = edges(t, record["osc"], np.full_like(t, vdd))
    later = times > SETTLE
    if list(levels[later]) != [1, -1]:
        raise ModelError(f"osc switches {np.count_nonzero(later)} times in the step, once each way is needed")
    rise, fall = times[later]
    if not t_high < rise < t_top - BASELINE or not t_low < fall < t_bottom - BASELINE:
        raise ModelError("osc does not switch while the ramp runs on past the trip")

    # Take the circuit's current into the ramp as the capacitor's less the
    # source's, with each phase's own capacitance
    slope = np.gradient(record["ramp"], t)
    capacitance = np.where((t < rise) | (t > fall), p["c_c"], p["c_d"])
    circuit = capacitance * slope - record["iramp"]

    # Delay from each trip to the equivalent step of that current
    delay_up = equivalent_step(t, circuit, t_high - BASELINE, t_high + half_up, p["i_c"], p["i_d"]) - t_high
    delay_down = equivalent_step(t, -circuit, t_low - BASELINE, t_low + half_down, p["i_d"], p["i_c"]) - t_low
    return delay_up, delay_down


# Jitter estimate

def settled_state(corner, name, lines):
    # Run the held circuit from power-down until the bias has settled, and
    # keep every node at the end. Give the largest step, because ngspice
    # otherwise takes a fiftieth of the saved span (40 ns) for the whole run.
    commands = [f"tran 1u {SETTLE:.9g} {SETTLE - 2e-6:.9g} 1u", "set filetype=ascii", f"write {name}.raw"]
    corner.run(name, corner.deck(f"SLATO model: {name}", [enable(), *lines, ".control", *commands, ".endc"]),
               [f"{name}.raw"])

    report = (corner.folder / f"{name}.raw").read_text()
    try:
        head, values = report.split("Values:\n")
        names = re.findall(r"^\s+\d+\s+(\S+)\s+(\S+)\s*$", head.split("Variables:\n")[1], re.MULTILINE)
        numbers = np.array(values.split(), dtype=float).reshape(-1, len(names) + 1)
    except (IndexError, ValueError):
        raise ModelError(f"{name}.raw cannot be read") from None
    if names[0][0] != "time" or numbers[-1, 1] < SETTLE * (1 - 1e-9):
        raise ModelError(f"{name}.raw does not reach {SETTLE * 1e3:.3f} ms")
    nodes = {}
    for (vector, kind), value in zip(names[1:], numbers[-1, 2:]):
        node = vector[2:-1] if vector.startswith("v(") else vector
        if kind == "voltage" and "#" not in node and node != "en":
            nodes[node] = value
    return nodes


def current_noise(corner, v_mid, osc, current, label):
    # Noise current into the held ramp, sensed as 1 V per nA. The reference
    # has more than one operating point at some corners, so the noise run
    # starts from the settled transient at every node. .noise runs on Sparse
    # rather than KLU.
    name = f"noise_{label}"
    held = [core("xcore", "osc"), f"Vosc osc 0 dc {osc} ac 1", f"Vramp xcore.ramp 0 {v_mid:.6g}",
            "Hsense sense 0 Vramp 1e9"]
    state = settled_state(corner, f"settle_{label}", held)
    nodesets = [f".nodeset v({node})={value:.9g}" for node, value in state.items()]
    lines = [".options sparse", "Ven en 0 {supply}", *held, *nodesets]
    commands = ["op", "let op_vbp = v(xcore_vbp)", "let op_iramp = i(Vramp)",
                "echo \"op_vbp = $&op_vbp\"", "echo \"op_iramp = $&op_iramp\"",
                f"noise v(sense) Vosc dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot noise1"]
    text = corner.deck(f"SLATO model: {label} current noise",
                       lines + control(commands, f"{name}.dat", ["onoise_spectrum"]))
    report = corner.run(name, text, [f"{name}.dat"])
    if not re.search(r"using sparse", report, re.IGNORECASE):
        raise ModelError(f"{name}.sp did not run on Sparse")

    # Check that the operating point carries the transient's current
    values = echoed(report, ("op_vbp", "op_iramp"), f"{name}.sp")
    sink = values["op_iramp"] * (1 if label == "charge" else -1)
    if abs(sink - current) > 0.02 * current:
        raise ModelError(f"the {label} current at the noise run's operating point is {sink * 1e9:.3f} nA, "
                         f"not {current * 1e9:.3f} nA")
    record = load(corner, f"{name}.dat", ("onoise_spectrum",), scale="frequency")
    return record["frequency"], (record["onoise_spectrum"] * 1e-9) ** 2, values["op_vbp"]


def charge_noise(f, density, duration):
    # Variance of the charge that the noise current adds over one ramp
    window = duration * np.sinc(f * duration)
    return np.trapezoid(density * window ** 2, f)


def jitter_estimate(corner, parameters):
    p = parameters
    v_mid = (p["v_h"] + p["v_l"]) / 2
    f_c, s_c, vbp_c = current_noise(corner, v_mid, 0, p["i_c"], "charge")
    f_d, s_d, vbp_d = current_noise(corner, v_mid, "{supply}", p["i_d"], "discharge")
    if abs(vbp_c - vbp_d) > 0.01:
        raise ModelError(f"the noise runs found the bias at operating points {abs(vbp_c - vbp_d) * 1e3:.1f} mV apart")

    # Convert each half's noise charge to a time error at its trip through
    # its own current. The halves are added as if fully correlated, because
    # both mirror the same reference.
    ramp_c = p["c"] * p["dv"] / p["i_c"]
    ramp_d = p["c"] * p["dv"] / p["i_d"]
    error_c = np.sqrt(charge_noise(f_c, s_c, ramp_c)) / p["i_c"]
    error_d = np.sqrt(charge_noise(f_d, s_d, ramp_d)) / p["i_d"]
    return {
        "jitter_pct": (error_c + error_d) / p["period"] * 100,
        "jitter_charge_ns": error_c * 1e9,
        "jitter_discharge_ns": error_d * 1e9,
    }


# Oscillator on transistors

def oscillator(corner, period):
    lines = ["Vdig vdig 0 {supply}", "Ven en_input 0 pwl(0 0 10u 0 10.001u {supply})",
             "xenable en_input 0 0 vdig vdig en sky130_fd_sc_hd__buf_1", *loaded_core()]
    lines += [f"xload{index} clk 0 0 vdig vdig load{index} sky130_fd_sc_hd__inv_1" for index in range(1, 5)]
    # Run on for OSC_PERIODS of the model's period after the bias has settled
    end = max(OSC_END, SETTLE + OSC_PERIODS * period)
    lines += control([f"tran 0.1u {end:.6g}"], "osc.dat", ["vdd", "clk"])
    corner.run("osc", corner.deck("SLATO model: oscillator", lines, buffer=True, kit=True), ["osc.dat"])
    record = load(corner, "osc.dat", ("vdd", "clk"))
    try:
        f_tran = frequency(record, "osc.dat")
        jitter = record_jitter(record, SETTLE, "osc.dat")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return f_tran, jitter["jitter_pct"]


# Model

def predict(corner):
    v_h, v_l = schmitt_trips(corner)
    dv = v_h - v_l
    if dv <= 0:
        raise ModelError(f"the Schmitt window is {dv * 1e3:.1f} mV")
    i_c, i_d = ramp_currents(corner, (v_h + v_l) / 2)
    c_c, c_d = ramp_capacitance(corner, v_h, v_l)
    parameters = {"v_h": v_h, "v_l": v_l, "dv": dv, "i_c": i_c, "i_d": i_d, "c_c": c_c, "c_d": c_d}
    delay_up, delay_down = switching_delays(corner, parameters)

    # The ramp overshoots each trip for the delay and must come back
    slope_up, slope_down = i_c / c_c, i_d / c_d
    t_r = delay_up * (1 + slope_up / slope_down)
    t_f = delay_down * (1 + slope_down / slope_up)

    # One C that gives each phase its own time
    c = (c_c / i_c + c_d / i_d) / (1 / i_c + 1 / i_d)
    period = c * dv * (1 / i_c + 1 / i_d) + t_r + t_f
    parameters.update({"c": c, "t_r": t_r, "t_f": t_f, "period": period})
    return parameters


def main():
    try:
        corner = Corner(os.environ)
        parameters = predict(corner)
        f_model = 1 / parameters["period"]
        f_tran, tran_jitter = oscillator(corner, parameters["period"])
        jitter = jitter_estimate(corner, parameters)
    except ModelError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 2

    p = parameters
    figures = {
        "f_model_khz": f_model / 1e3,
        "f_tran_khz": f_tran / 1e3,
        "err_pct": abs(f_model - f_tran) / f_tran * 100,
        "jitter_pct": jitter["jitter_pct"],
        "v_h": p["v_h"],
        "v_l": p["v_l"],
        "i_c_na": p["i_c"] * 1e9,
        "i_d_na": p["i_d"] * 1e9,
        "c_pf": p["c"] * 1e12,
        "c_charge_pf": p["c_c"] * 1e12,
        "c_discharge_pf": p["c_d"] * 1e12,
        "t_r_us": p["t_r"] * 1e6,
        "t_f_us": p["t_f"] * 1e6,
        "jitter_charge_ns": jitter["jitter_charge_ns"],
        "jitter_discharge_ns": jitter["jitter_discharge_ns"],
        "tran_jitter_pct": tran_jitter,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# SLATO

SLATO is a 10 kHz always-on clock macro for the sleep domain of a SKY130
microcontroller. It runs from one supply of 1.6 to 2.0 V between 0 and 70 C,
draws under 250 nW while running and almost nothing when powered down, and
wakes without a runt pulse: a small qualifier holds its output low after
enable and asserts clk_ok after four clean periods. The frequency is set by a
subthreshold, self-biased, zero-temperature-coefficient current reference (a
self-biased Wilson mirror with an added diode-connected device) that charges
and discharges a 1.40 pF MIM capacitor between the two thresholds of a
Schmitt inverter. The frequency is not trimmed. The core (reference, mirror
bank, ramp and Schmitt) is drawn in Magic from the kit's device generators,
and every transistor row runs on its extracted netlist.

## Block diagram

```
              slato_core
   en ──┬──► slato_iref ──iout──► slato_bank ──ichg, idis──► slato_ramp ──ramp──► slato_schmitt
        │    (reference,          (cascoded    ──ilimp, ilimn, vfbn, vfbp───────► (6T, current
        │     start-up,  ──enb──►  mirrors,    ──vbp, vbn──► (loop inverter,       limited)
        │     power-down)          boosted     ◄── oscb ───   arming latch)
        │                          limits,                   ◄──────── sch ────────
        │                          rails)                     │ osc, armb
        │                                                     ▼
        │                                                slato_buf ──clk──► four hd inputs
        │                                                                   and slato_qual
   slato_qual (SystemVerilog): en, rst_n, clk_raw ──► osc_en, clk_out, clk_ok
```

The qualifier drives the macro's enable (osc_en), so `en` above is osc_en.
The arming latch holds clk low until the ramp's first real charge, so no
pulse leaves the macro while the bias is still settling.
`slato_analog` (analog/slato_analog.sp) holds slato_core and slato_buf; the
benches add the qualifier through ngspice's d_cosim and Icarus Verilog.

## Results

The analog figures below come from the whole sign-off (`make test` through
`.ci/run`) on a clean clone of commit 8bce73d, run on 2026-12-23, with
slato_core as its extracted layout (capacitance only) and slato_buf and the
qualifier on their schematic and RTL. Its verdicts were SIGNOFF OPEN for
`signoff/crossings.toml` and `signoff/slato.toml`, every failure being listed
in `signoff/pending`, and SIGNOFF PASS for `signoff/slato_core.toml`. The
qualifier's bench and flow rows were added after that run and come from
single `signoff sim` runs of the bench named in each row. The second mismatch draw and the span of the full 24-corner
crossing sweep come from single `signoff sim` runs, named in the table. The
crossing sweep (`doc/design_notes.md`, Crossings) was run on an earlier
version of the reference.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| f_typ, frequency | 8.5 to 11.5 kHz | 10.10 kHz | tt | extracted | met |
| f_corners, frequency | 6 to 16 kHz | 8.27 to 12.18 kHz | five locked corners | extracted | met |
| f_drift, 0 to 70 C | at most 8% | 4.06% | tt | extracted | met |
| f_sigma, 30 mismatch samples | at most 1 kHz | 0.471 kHz; 0.481 kHz with `--seed 1000` (`signoff sim`) | tt | extracted | met, and within the 0.7 kHz aim on both draws |
| power, running | at most 250 nW | 112.8 nW | tt | extracted | met |
| power_stretch | at most 120 nW | 112.8 nW | tt | extracted | met (stretch) |
| i_pd, power-down | at most 20 nA | 0.17 to 1.53 nA | five locked corners | extracted | met |
| wake, early_edges, runts (four enables each) | at most 1.2 ms, 0, 0 | 0.42 to 0.92 ms, 0, 0 | five locked corners | extracted and qualifier | met |
| ramp_start, supply ramp to settled clock | at most 2.2 ms | 1.10 to 1.55 ms | five locked corners | extracted and qualifier | met |
| cross_f, crossings | 6 to 16 kHz | 7.99 to 12.91 kHz; 7.96 to 12.83 kHz over all 24 on an earlier version (`make crossings`) | the five kept crossings | extracted | met |
| cross_wake, cross_early_edges, cross_runts | at most 1.2 ms, 0, 0 | 0.81 and 0.57 ms, 0, 0 | sf_2v0_0c_mimhigh, fs_1v6_70c_mimlow | extracted and qualifier | met |
| supply_span | at most 5% | 2.32% (10.23, 10.10 and 10.00 kHz) | tt | extracted | met |
| brownout_dip, brownout_pull | at most 1.2 ms | 0.34 to 0.71 ms, 0.46 to 0.88 ms | tt, ss_1v6_0c, ff_2v0_70c, ss_1v6_70c_mimlow, fs_1v6_70c_mimlow | extracted | met |
| ramp_runts | 0 | 4 to 10 | tt, ss_1v6_0c, ff_2v0_70c, sf_2v0_70c_mimhigh, fs_1v6_0c_mimlow | extracted and qualifier | open |
| f_core, core alone | 6 to 16 kHz | 8.27 to 12.17 kHz | five locked corners | extracted | met |
| core DRC, LVS | 0 errors, match | 0, match (379 devices, 8 ports); area 38,798 um² | | layout | met |
| planted faults | caught | power-down fault by i_pd (97.7 to 177 nA); layout fault by LVS | | extracted | caught |
| model_error | at most 5% | 0.03 to 2.07% (f_model 8.73 to 12.42 kHz against f_tran 8.73 to 12.17 kHz) | five locked corners | model and extracted (`signoff sim ... model`) | met |
| jitter_stretch | at most 0.1% | 0.18%, an estimate from .noise | tt | model (`signoff sim ... model`) | missed (stretch, gates nothing) |
| qual_bench, qual_reset | 0, 0 | 0 failed checks, 0 unknown outputs | | Icarus and cocotb (`signoff sim ... qual`) | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0; 18747 ns; 0.169 ns; 399 um² of cells | slow and fast Liberty, 5% derate | OpenROAD (`python3 flow/run_flow.py`) | met |
| planted faults, model and logic | caught | bank slip by f_typ (4.55 kHz at tt, `signoff sim`); logic slip by qual_bench (4210 failed checks) | | | caught in single runs |

The core measures 135 um x 287.4 um, over the 100 um x 100 um that the plan
aims at, because the matched arrays of the reference (Q2, Q9, Q10, Q11 and
MP1/MP2, sized for mismatch) and the bank's units fill its lower half. The
open items, with their reasons and best figures, are listed in
`signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| en | in | Enable from the sleep domain; the qualifier turns it into osc_en |
| rst_n | in | Power-on reset of the sleep domain, clears the qualifier |
| clk_out | out | Qualified clock, low until the first whole period after clk_ok |
| clk_ok | out | High from the rising edge that ends the fourth whole period, low at once when en falls |

## Running it

You need ngspice 45 with d_cosim, Icarus Verilog 13, Magic 8.3, Netgen,
KLayout, Yosys with its built-in read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), GNU make,
Python 3.11 and the SKY130 PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which the project needs but does not contain. It
runs every bench at the corners of each configuration and judges the
figures; for the drawn core it also runs DRC, LVS and extraction. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

On a fresh machine, the main job (the whole macro on the extracted core at the
typical corner, printing frequency, power and wake time):

    make typical

and the tests (the unit tests of the measurement code and the qualifier's
model, then `signoff run`, whole, on each configuration in `signoff/`, then
the list of open items):

    make test

Both commands make the Python environment under `build/venv` from
`requirements.txt` (numpy, pytest and cocotb), build the qualifier and the wake bench's sequence for
d_cosim with Icarus, and draw the core into `build/layout/` (`make layout`).
`.ci/run` checks the tools and runs `make test`. With the extracted core the
whole run took about 33 minutes on 8 cores, over the 30 minutes that CI aims
at: one wake or drift run of the extracted core alone takes 10 to 20 minutes,
so those benches allow 75 minutes a run.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/slato.toml` | models | The specification's locked rows (`signoff/slato.limits.toml`) at the five locked corners |
| `signoff/crossings.toml` | models | The project's own rows: the worst crossings of process, MIM corner, supply and temperature, the supply span, the brown-out and the clk pulses before clk_ok in a supply ramp |
| `signoff/slato_core.toml` | analog | The drawn core: DRC, LVS, extraction and its frequency alone at the five corners, with the planted layout fault |

Longer runs are make targets whose results are recorded in
`doc/design_notes.md`: `make crossings` runs the block benches and the
oscillator at all 24 crossings, `make flow` takes the qualifier through Yosys
and the stock OpenROAD flow on sky130_fd_sc_hd, `make schmitt` sweeps the Schmitt inverter
over the supply, and `make layout-png` draws `doc/slato_core_layout.png`.

## Layout of the repository

| Path | Contents |
|---|---|
| analog/ | One SPICE subcircuit per block, with the reason for each size |
| digital/ | The qualifier and its d_cosim wrapper |
| layout/ | The Magic script that draws slato_core, its guide and the picture's generator |
| benches/ | ngspice decks: osc, drift, pd, wake (with its Icarus sequence), ramp, supply, brownout, core, schmitt, iref; the qualifier's cocotb bench and reset test |
| slato/measure.py | Computes every bench figure from the decks' records |
| slato/qual.py, slato/qual_model.py | The qualifier's bench command (cocotb bench and reset test) and its Python model |
| flow/ | The qualifier's flow script, its ORFS configuration and constraints |
| tests/ | Tests of the measurement code on generated records, and the planted faults |
| signoff/ | The locked limits, the configurations and the open items |
| doc/ | Reference sizing, design notes, the design review table and the layout picture |

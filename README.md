# SLATO

SLATO is a 10 kHz always-on clock macro for the sleep domain of a SKY130
microcontroller. It runs from one supply of 1.6 to 2.0 V between 0 and 70 C,
draws under 250 nW while running and almost nothing when powered down, and
wakes without a runt pulse: a small qualifier holds its output low after
enable and asserts clk_ok after four whole periods. The frequency is set by a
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

Every figure below comes from the whole sign-off (`make test` through
`.ci/run`) on a clean clone of commit dad38b5, run on 2026-12-24 with an
empty HOME, with slato_core as its extracted layout (capacitance only) and
slato_buf, the kit cells and the qualifier on their schematic and RTL. Its
verdicts were SIGNOFF OPEN for `signoff/crossings.toml` and
`signoff/slato.toml`, every failure being listed in `signoff/pending`, and
SIGNOFF PASS for `signoff/slato_core.toml`. The datasheet
(`doc/datasheet.md`) gives the figures at each corner.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| f_typ, frequency | 8.5 to 11.5 kHz | 9.94 kHz | tt | extracted | met |
| f_corners, frequency | 6 to 16 kHz | 8.17 to 12.01 kHz | five locked corners | extracted | met |
| f_drift, 0 to 70 C | at most 8% | 4.13% | tt | extracted | met |
| f_sigma, 30 mismatch samples | at most 1 kHz | 0.504 kHz | tt | extracted | met |
| power, running | at most 250 nW | 111.5 nW | tt | extracted | met |
| power_stretch | at most 120 nW | 111.5 nW | tt | extracted | met (stretch) |
| i_pd, power-down | at most 20 nA | 0.15 to 1.74 nA | five locked corners | extracted | met |
| wake, early_edges, runts (four enables each) | at most 1.2 ms, 0, 0 | 0.44 to 0.96 ms, 0, 0 | five locked corners | extracted and qualifier | met |
| ramp_start, 1 ms supply ramp to settled clock | at most 2.2 ms | 1.16 to 1.33 ms | five locked corners | extracted and qualifier | met |
| model_error | at most 5% | 0.33 to 1.60% | five locked corners | model and extracted | met |
| jitter_stretch | at most 0.1% | 0.181%, an estimate from .noise | tt | model | missed (stretch, gates nothing) |
| qual_bench, qual_reset | 0, 0 | 0, 0 | | Icarus and cocotb | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0; 18,747 ns; 0.157 ns (399 um² of cells) | slow and fast Liberty, 5% derate | OpenROAD | met |
| after_ok_wake (project) | at most 5% | 1.45 to 3.98%; 7.38% at ff_2v0_70c | five locked corners | extracted and qualifier | open |
| after_ok_ramp (project) | at most 5% | 0.77 to 1.93%; 6.26% at ff_2v0_70c | five locked corners | extracted and qualifier | open |
| ramp_runts (project) | 0 | 0 to 7 | five locked corners | extracted and qualifier | open |
| cross_f, crossings | 6 to 16 kHz | 7.86 to 12.71 kHz | the five kept crossings | extracted | met |
| cross_wake, cross_early_edges, cross_runts | at most 1.2 ms, 0, 0 | 0.60 and 0.84 ms, 0, 0 | sf_2v0_0c_mimhigh, fs_1v6_70c_mimlow | extracted and qualifier | met |
| cross_after_ok_wake, cross_after_ok_ramp | at most 5% | 0.62 to 1.32%; 1.08 to 2.04% | the skewed corners | extracted and qualifier | met |
| cross_ramp_runts | 0 | 5 and 1 | sf_2v0_70c_mimhigh, fs_1v6_0c_mimlow | extracted and qualifier | open |
| supply_span | at most 5% | 2.54% | tt | extracted | met |
| supply_step, 0.4 V in 10 us | at most 5% | 16.1 to 17.8% | tt, ss_1v6_0c, ff_2v0_70c | extracted | open |
| brownout_dip, brownout_pull | at most 1.2 ms | 0.48 to 0.62 ms, 0.41 to 0.73 ms | tt, ss_1v6_0c, ff_2v0_70c, ss_1v6_70c_mimlow, fs_1v6_70c_mimlow | extracted | met |
| f_core, core alone | 6 to 16 kHz | 8.17 to 12.00 kHz | five locked corners | extracted | met |
| core DRC, LVS | 0 errors, match | 0, match (356 devices, 8 ports); area 37,296 um² | | layout | met |
| planted faults | caught | power-down slip by i_pd (97.7 to 177.7 nA); bank slip by f_typ (4.49 kHz); logic slip by qual_bench (4080 failed checks); layout slip by LVS | | | caught |

The core measures 135 um x 276.3 um, over the 100 um x 100 um that the plan
aims at; the redraw comes next. The open items, with their reasons and best
figures, are listed in `signoff/pending`.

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
`.ci/run` checks the tools and runs `make test`. On a clean clone of commit
dad38b5, with an empty HOME, the whole run took 42 minutes on 8 cores, over
the 30 minutes that CI aims at: 14 minutes for `signoff/crossings.toml`,
27 for `signoff/slato.toml` (22 for its rows, 5 for its three planted
faults) and 2 for `signoff/slato_core.toml`. The longest single runs were
the wake bench (9 to 14 minutes a corner, against its 75-minute limit), the
drift bench (7 minutes) and the model bench (5 minutes a corner,
against 45).

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/slato.toml` | models | The specification's locked rows (`signoff/slato.limits.toml`) at the five locked corners |
| `signoff/crossings.toml` | models | The project's own rows on benches or corners that `signoff/slato.toml` does not run: the worst crossings of process, MIM corner, supply and temperature, the supply span, the supply step, the brown-out, and the wake and ramp rows at the skewed corners |
| `signoff/slato_core.toml` | analog | The drawn core: DRC, LVS, extraction and its frequency alone at the five corners, with the planted layout fault |

Longer runs are make targets whose results are recorded in
`doc/design_notes.md` and the datasheet: `make crossings` runs the block
benches and the oscillator at all 24 crossings, `make ramps` starts the macro
from supply ramps of 10 us and 10 ms, `make flow` takes the qualifier through Yosys
and the stock OpenROAD flow on sky130_fd_sc_hd, `make schmitt` sweeps the Schmitt inverter
over the supply, and `make layout-png` draws `doc/slato_core_layout.png`.

## Layout of the repository

| Path | Contents |
|---|---|
| analog/ | One SPICE subcircuit per block, with the reason for each size |
| digital/ | The qualifier and its d_cosim wrapper |
| layout/ | The Magic script that draws slato_core, its guide and the picture's generator |
| benches/ | ngspice decks: osc, drift, pd, wake (with its Icarus sequence), ramp, supply, step, brownout, core, schmitt, iref; the qualifier's cocotb bench and reset test |
| slato/measure.py | Computes every bench figure from the decks' records |
| slato/qual.py, slato/qual_model.py | The qualifier's bench command (cocotb bench and reset test) and its Python model |
| flow/ | The qualifier's flow script, its ORFS configuration and constraints |
| tests/ | Tests of the measurement code on generated records, and the planted faults |
| signoff/ | The locked limits, the configurations and the open items |
| doc/ | Datasheet, reference sizing, design notes, the design review table and the layout picture |

# SLATO

SLATO is a 10 kHz always-on clock macro for the sleep domain of a SKY130
microcontroller. It runs from one supply of 1.6 to 2.0 V between 0 and 70 C,
draws under 250 nW while running and almost nothing when powered down, and
wakes without a runt pulse: a small qualifier holds its output low after
enable and asserts clk_ok after four clean periods. The frequency is set by a
subthreshold, self-biased, zero-temperature-coefficient current reference (a
self-biased Wilson mirror with an added diode-connected device) that charges
and discharges a 1.15 pF MIM capacitor between the two thresholds of a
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

Every figure below comes from the sign-off run of `make test`
(`signoff run signoff/slato.toml`, 2026-12-22), with every analog block as
transistors on its schematic and marked wire-load estimates, since the core is
not drawn yet. None is from an extracted layout or from the model.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| f_typ, frequency | 8.5 to 11.5 kHz | 10.31 kHz | tt | schematic | met |
| f_corners, frequency | 6 to 16 kHz | 6.78 to 15.78 kHz | ss_2v0_70c, ff_1v6_0c | schematic | met |
| f_drift, 0 to 70 C | at most 8% | 2.23% | tt | schematic | met |
| f_sigma, 30 mismatch samples | at most 1 kHz | 0.956 kHz | tt | schematic | met |
| power, running | at most 250 nW | 100.8 nW | tt | schematic | met |
| power_stretch | at most 120 nW | 100.8 nW | tt | schematic | met (stretch) |
| i_pd, power-down current | at most 20 nA | 0.13 nA | ff_2v0_70c | schematic | met |
| wake, enable to clk_ok | at most 1.2 ms | 0.50 ms | ss_2v0_70c | schematic and qualifier | met |
| early_edges | 0 | 0 | every corner | schematic and qualifier | met |
| runts | 0 | 0 | every corner | schematic and qualifier | met |
| ramp_start, supply ramp to settled | at most 2.2 ms | 1.06 ms | ss_1v6_0c | schematic and qualifier | met |
| model_error | at most 5% | none | | model | pending: no model yet |
| jitter_stretch | at most 0.1% | none | | model | not measured (stretch) |
| qual_bench, qual_reset | 0 | none | | Icarus | pending: no cocotb bench yet |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | none | | OpenROAD | pending: no flow script yet |

The worst corner is given for each row that runs at every corner. The open
items, with their reasons, are listed in `signoff/pending`, so the run ends
in SIGNOFF OPEN, not SIGNOFF PASS.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| en | in | Enable from the sleep domain; the qualifier turns it into osc_en |
| rst_n | in | Power-on reset of the sleep domain, clears the qualifier |
| clk_out | out | Qualified clock, low until the first whole period after clk_ok |
| clk_ok | out | High from the rising edge that ends the fourth whole period |

## Running it

You need ngspice 45 with d_cosim, Icarus Verilog 13, Magic 8.3, Netgen,
KLayout, GNU make, Python 3.11 and the SKY130 PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which the project needs but does not contain. It
runs every bench at the corners of each configuration and judges the
figures; for the drawn core it also runs DRC, LVS and extraction. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

On a fresh machine, the main job (the whole macro on the extracted core at the
typical corner, printing frequency, power and wake time):

    make typical

and the tests (the unit tests of the measurement code, then `signoff run`,
whole, on each configuration in `signoff/`, then the list of open items):

    make test

Both commands make the Python environment under `build/venv` from
`requirements.txt`, build the qualifier and the wake bench's sequence for
d_cosim with Icarus, and draw the core into `build/layout/` (`make layout`).
`.ci/run` checks the tools and runs `make test`.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/slato.toml` | models | The specification's locked rows (`signoff/slato.limits.toml`) at the five locked corners |
| `signoff/crossings.toml` | models | The project's own rows: the worst crossings of process, MIM corner, supply and temperature, the supply span, the brown-out and the clk pulses before clk_ok in a supply ramp |
| `signoff/slato_core.toml` | analog | The drawn core: DRC, LVS, extraction and its frequency alone at the five corners, with the planted layout fault |

Longer runs are make targets whose results are recorded in
`doc/design_notes.md`: `make crossings` runs the block benches and the
oscillator at all 24 crossings, `make schmitt` sweeps the Schmitt inverter
over the supply, and `make layout-png` draws `doc/slato_core_layout.png`.

## Layout of the repository

| Path | Contents |
|---|---|
| analog/ | One SPICE subcircuit per block, with the reason for each size |
| digital/ | The qualifier and its d_cosim wrapper |
| layout/ | The Magic script that draws slato_core, its guide and the picture's generator |
| benches/ | ngspice decks: osc, drift, pd, wake (with its Icarus sequence), ramp, supply, brownout, core, schmitt, iref |
| slato/measure.py | Computes every bench figure from the decks' records |
| tests/ | Tests of the measurement code on generated records, and the planted faults |
| signoff/ | The locked limits, the configurations and the open items |
| doc/ | Reference sizing, design notes, the design review table and the layout picture |

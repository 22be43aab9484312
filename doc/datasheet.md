# SLATO datasheet

SLATO is a 10 kHz always-on clock for the sleep domain of a SKY130
microcontroller. A subthreshold, self-biased, zero-temperature-coefficient
current reference charges and discharges a 1.40 pF MIM capacitor between the
two trip points of a six-transistor Schmitt inverter, and a small qualifier
releases the clock only after four whole periods. The frequency is not
trimmed.

Every figure below names the run that made it. Figures marked extracted come
from the core's extracted layout (capacitance only), with slato_buf, the kit
cells and the qualifier on their schematic and RTL.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| en | in | Enable from the sleep domain |
| rst_n | in | Power-on reset of the sleep domain; clears the qualifier |
| clk_out | out | Qualified clock, low until the first whole period after clk_ok |
| clk_ok | out | High from the rising edge that ends the fourth whole period; falls at once with en |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 1.6 | 2.0 | V |
| Temperature | 0 | 70 | C |
| Load on the raw clock | | four sky130_fd_sc_hd inputs | |
| Supply ramp at power-up, enable following VDD | 10 us | 10 ms | |

clk's edges into four sky130_fd_sc_hd inputs are slower than the library's
1.5 ns maximum transition.

## Characteristics

From the whole sign-off (`make test` through `.ci/run`) on a clean clone of
commit dad38b5, extracted core, at the five corners of the specification
(tt 1.8 V 27 C; ss 1.6 V 0 C; ss 2.0 V 70 C; ff 1.6 V 0 C; ff 2.0 V 70 C).

| Parameter | tt | ss 1.6 V 0 C | ss 2.0 V 70 C | ff 1.6 V 0 C | ff 2.0 V 70 C | Limit |
|---|---|---|---|---|---|---|
| Frequency (kHz) | 9.94 | 8.62 | 8.17 | 11.51 | 12.01 | 8.5 to 11.5 at tt, 6 to 16 |
| Running power (nW) | 111.5 | | | | | at most 250 (stretch 120) |
| Power-down current (nA) | 0.18 | 0.15 | 0.27 | 0.16 | 1.74 | at most 20 |
| Enable to clk_ok, worst of four enables (ms) | 0.72 | 0.96 | 0.67 | 0.71 | 0.44 | at most 1.2 |
| Early edges, runts on clk_out | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| clk_out period after clk_ok, largest deviation from settled (%) | 3.14 | 1.45 | 3.98 | 1.72 | 7.38 | 5 (project) |
| 1 ms supply ramp to settled clock (ms) | 1.21 | 1.33 | 1.31 | 1.16 | 1.22 | at most 2.2 |
| Short clk pulses before clk_ok in that ramp | 3 | 0 | 4 | 2 | 7 | 0 (project) |
| Period after clk_ok in that ramp, largest deviation (%) | 1.25 | 0.77 | 0.96 | 1.93 | 6.26 | 5 (project) |
| Model against transistors (%) | 0.33 | 0.44 | 0.40 | 0.65 | 1.60 | at most 5 |

At enable, as after a supply ramp, the periods that the qualifier counts are
not yet settled. They run from 0.42 to 1.64 times the settled period while the
reference recovers from its start-up kick (finding F8).

| Parameter | Figure | Limit |
|---|---|---|
| Frequency drift, 0 to 70 C, tt, 1.8 V | 4.13% (9.64, 9.82, 9.94, 10.05 and 10.03 kHz at 0, 15, 27, 45 and 70 C) | at most 8% |
| Frequency sigma, 30 mismatch samples, tt | 0.504 kHz (9.28 to 10.98 kHz); 0.535 kHz on a second draw (`signoff sim ... osc --samples 30 --seed 1000`, commit 8d0f6b3) | at most 1 kHz |
| Supply span, 1.6 to 2.0 V, tt | 2.54% | 5% (project) |
| Period after a 0.4 V supply step in 10 us, largest deviation (tt, ss 1.6 V 0 C, ff 2.0 V 70 C) | 16.1, 17.8 and 17.1% | 5% (project) |
| Brown-out, VDD at 0.4 V for 50 us, clock back and settled | 0.48 to 0.62 ms over five corners | 1.2 ms (project) |
| Reference's b line pulled to vss for 20 us, clock back and settled | 0.41 to 0.73 ms over five corners | 1.2 ms (project) |
| RMS period jitter, an estimate from .noise (tt) | 0.181% | 0.1% (stretch) |
| Core area, extracted | 37,296 um² (135 x 276 um), 356 devices, 2.85 pF of wiring | |

The rows marked project are the project's own (`signoff/crossings.toml` and
the project's rows of `signoff/slato.toml`); the three that are missed, and
the short pulses in the ramp, are listed in `signoff/pending`.

Note that a supply dip that does not trip the sleep domain's power-on reset
restarts the reference with clk_ok high, so the periods of the restart reach
clk_out. A dip of the supply below the operating range must therefore reset
the qualifier through rst_n. That reset does not make the restart clean. The
qualifier counts the restart's short periods, and at ff, 2.0 V, 70 C a 50 us
dip to 0.4 V with the reset released at 1.2 V still gave a short clk_out pulse
after clk_ok.

## Crossings

The crossings of process, MIM corner, supply and temperature that
`signoff/crossings.toml` keeps, from the same run:

| Corner | Frequency (kHz) | Enable to clk_ok (ms) | Period after clk_ok (%) |
|---|---|---|---|
| sf 2.0 V 0 C, high MIM | 7.86 | 0.84 | 0.62 |
| sf 2.0 V 70 C, high MIM | 8.24 | | 1.08 (ramp) |
| fs 1.6 V 70 C, low MIM | 12.71 | 0.60 | 1.32 |
| fs 2.0 V 70 C, low MIM | 12.33 | | |
| ff 1.6 V 70 C, low MIM | 12.29 | | |
| fs 1.6 V 0 C, low MIM | | | 2.04 (ramp) |

The full sweep of all 24 crossings (`make crossings`, osc on an earlier
version of the core with the Schmitt clamp in the Schmitt) gave 7.96 to
12.83 kHz.

## Start-up from other ramps

`make ramps` starts the macro from supply ramps of 10 us and 10 ms with the
enable following VDD and the reset released at 1.2 V (ramp bench with
`ramp_time` set, extracted core, commit dad38b5, one run per case). The
reference starts in every case. The settle time runs from the ramp's start.

| Ramp | Corner | Settled clock (ms) | Short pulses before clk_ok | Period after clk_ok, largest deviation (%) |
|---|---|---|---|---|
| 10 us | tt | 0.65 | 2 | 3.20 |
| 10 us | ss 1.6 V 0 C | 0.41 | 0 | 0.40 |
| 10 us | ff 2.0 V 70 C | 0.65 | 6 | 7.36 |
| 10 ms | tt | 8.50 | 0 | 15.3 |
| 10 ms | ss 1.6 V 0 C | 9.54 | 0 | 9.21 |
| 10 ms | ff 2.0 V 70 C | 7.60 | 2 | 11.4 |

In a 10 ms ramp clk_ok comes with VDD near 1.3 V, below the operating range,
and the periods then move by 9 to 15% as VDD climbs. The 5% after clk_ok
holds for a slow ramp only if the power-on reset is released inside the
operating range.

## Frequency model

`slato/model.py` predicts the frequency from block runs at one corner and
compares it with the oscillator on transistors at the same corner:

f = 1 / (C·ΔV·(1/I_c + 1/I_d) + t_r + t_f), with ΔV = V_H − V_L.

It is the `model` bench of `signoff/slato.toml`, a command bench on the
extracted core (`signoff sim signoff/slato.toml model --corner tt -j 1`).
Every deck includes `$SIGNOFF_HEADER` and the extracted slato_core from
`$SIGNOFF_NETLIST`, starts from power-down, enables at 10 us and lets the bias
settle for 1.5 ms before anything is read. The block runs hold the ramp node
with a voltage source, so the loop is open in each of them.

| Term | Deck | How it is found |
|---|---|---|
| V_H, V_L | `schmitt.sp` | The ramp is swept up and down at 1 V/ms with osc loaded by slato_buf, and each trip is read where osc crosses half the supply. |
| I_c, I_d | `currents.sp` | Two cores hold the ramp at (V_H + V_L)/2 with osc held low and high. Each current is the mean from 1.75 to 2.0 ms and must lie within 0.5% of the mean from 1.5 to 1.75 ms. |
| C | `capacitance.sp` | Four cores hold osc in one phase each and sweep the ramp through the window at 10 and 20 V/ms. The two slopes separate C·ΔV from the switch current's share. C includes the MIM capacitor, its wiring, the switch node and the Schmitt's gates. |
| t_r, t_f | `step.sp` | The ramp is driven through each trip at the oscillator's own slope and then held, with osc free and loaded by slato_buf. The equivalent delay includes the charge that osc and the switch nodes couple into the ramp and the recovery of the bias lines. |
| f_tran | `osc.sp` | The macro as in `benches/osc.sp`, run for at least ten of the model's periods after the 1.5 ms; f from the last four whole periods. |

The bench fails when ngspice is missing or exits with an error, when a log
reports an error or an aborted analysis, when a record is missing, truncated
or garbled, when a current has not settled, when osc does not switch exactly
once each way in the sweep or in the step, or when the oscillator has fewer
than five rising edges after the bias has settled. Each deck's run time is
written to `times.log` in the bench's folder.

The model bench of the same run, at each corner:

| Corner | f_model (kHz) | f_tran (kHz) | err_pct | V_H (V) | V_L (V) | I_c (nA) | I_d (nA) | C (pF) | t_r (us) | t_f (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.960 | 9.927 | 0.33 | 0.811 | 0.355 | 19.57 | 17.92 | 1.504 | 15.49 | 11.49 |
| ss_1v6_0c | 8.579 | 8.617 | 0.44 | 0.853 | 0.405 | 17.52 | 16.16 | 1.678 | 16.17 | 11.03 |
| ss_2v0_70c | 8.247 | 8.214 | 0.40 | 0.769 | 0.309 | 17.59 | 16.69 | 1.679 | 17.17 | 13.84 |
| ff_1v6_0c | 11.582 | 11.508 | 0.65 | 0.827 | 0.377 | 20.46 | 17.88 | 1.336 | 13.94 | 9.48 |
| ff_2v0_70c | 12.194 | 12.002 | 1.60 | 0.727 | 0.285 | 21.48 | 19.79 | 1.339 | 13.94 | 10.61 |

t_r + t_f is 23% to 30% of the period. The model reads high at four corners
and most at the fast ones, where the delays are the larger share of the
period. The model's errors over supply and temperature at tt have not been
run yet.

## Jitter estimate

`jitter_pct` is an estimate from ngspice .noise, not a simulated jitter:
ngspice has no periodic noise analysis and its devices are silent in a
transient (`tran_jitter_pct` shows only the numerical floor). Two .noise runs
hold the ramp at mid-window with osc held in one phase, sense the current in
the holding source, run on the sparse solver rather than KLU, and start from
the node voltages of a settled transient of the same circuit. The current
noise S_i(f) from 1 Hz to 10 MHz is integrated over one ramp of duration
T = C·ΔV/I as the charge variance ∫ S_i(f)·T²·sinc²(fT) df, and the two halves
are added as if fully correlated, since both mirror the same reference.

Note that the estimate holds only the noise of the charge and discharge
currents. The Schmitt's trip-point noise is not in it, so the figure is a
lower bound. The reference's noise carried through the bank at low
frequency sets it. From the model bench of the same run:

| Corner | jitter_pct | Charge half (ns) | Discharge half (ns) |
|---|---|---|---|
| tt | 0.181 | 82.5 | 99.7 |
| ss_1v6_0c | 0.191 | 100.9 | 121.4 |
| ss_2v0_70c | 0.182 | 101.8 | 118.3 |
| ff_1v6_0c | 0.186 | 70.2 | 90.0 |
| ff_2v0_70c | 0.170 | 63.5 | 76.3 |

## Qualifier

| Event | Behaviour |
|---|---|
| en rises | The counter is released; clk_out stays low. |
| Fifth rising edge of clk_raw | clk_ok rises; the gate opens on the next falling edge, so the first clk_out pulse is whole. |
| en falls in a high phase | clk_ok falls at once; the gate closes on the next falling edge, so the last pulse is whole; osc_en then falls. |
| en falls in a low phase, or over a clock stopped low | The gate closes at once, osc_en and clk_ok fall. |
| en falls over a clock stopped high | clk_ok falls at once; the macro stays powered until clk_raw falls, which then closes the gate and powers it down. |
| en glitch in a high phase | clk_ok drops for the glitch; clk_out is unchanged. |
| en glitch in a low phase | A short disable: clk_ok returns after four more whole periods. |
| rst_n low | Counter, gate and clk_ok are cleared at any level. |

The bench (`python3 -m slato.qual`) runs the cocotb tests in
`benches/qual_bench.py` against the Python model `slato/qual_model.py` in
Icarus Verilog and prints `fails`, then the reset test
`benches/qual_reset.sv`, which prints `unknowns`.

`python3 flow/run_flow.py` (`make flow`) reads the RTL with Yosys's built-in
read_slang and takes the qualifier through the stock OpenROAD-flow-scripts
flow on sky130_fd_sc_hd to a routed 40 x 40 um die. It repairs and times the
block at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners with a 5% derate. flow/constraint.sdc sets clk_raw to 62.5 us, the
period at the oscillator's fast corner. OpenSTA infers no clock-gating check
on the AND gate that makes clk_out, so clk_out carries an output delay
instead.

From the same run: the qual bench gives 0 failed checks and 0 unknown
outputs, and the flow gives 0 violations, 18,747 ns of setup slack, 0.157 ns
of hold slack (a removal check at the fast corner) and 399 um² of cells.

# Notes from the oscillator work

## Schmitt clamp drained the top limit into enb

slato_schmitt had seven signal devices. XPclamp (0.42/2 um, gate on the ramp,
source on ptop) held ptop and the Schmitt output one weak V_SG above the ramp
while the output was high, and its drain sat on enb, so up to four units of the
top limit current flowed into a power-down line. Without the clamp, ptop and
the output sit at vdd while the output is high, and their droop before the
trip at V_H grows with the supply (12.3% span on the extracted core at tt).

The clamp now lives in slato_bank as XPlc, a 0.42/2 um pfet from ilimp with
its gate on the ramp and its well on ilimp, in series with XNlc, an nfet
switch on en that cuts it in power-down, where XPoffl holds ilimp at vdd and
the ramp is at vss. The bank takes the ramp as a new port for this gate.
slato_schmitt now holds the two stacks, the feedback pair and XNoff on its own
node nbot, and sinks no current into enb. XPlc sits in the schmitt_top row
beside XPtop, which shares its well net, and XNlc in the boost_n row.

The first version gated XPlc from fbh, which lies near V_H (0.76 V against a
V_H of 0.79 V at tt), so that the bank needed no new port. It met the supply
span (2.69% at tt, 3.62% at ss_1v6_0c, extracted), but the wake bench at tt
failed its own check on the second enable, which comes 38 us after a
disable. clk_out ran a period of 104.4 us against a median of 99.0 us for
clk (5.5%, the check allows 5%), because the periods after the restart
settle from 112 us over about 500 us and clk_ok came one period earlier
into that tail than before. The design with the clamp in the Schmitt gave
104.0 us against 99.5 us (4.5%) in the same run. A 0.42/4 um clamp on fbh
failed the same way (105.3 us against 100.0 us). With the gate on the ramp
the wake bench passes at tt (0.69 ms, no early edge, no runt), so that gate
was kept. The slow settling after a short disable comes from the reference,
and this check has little margin at tt with either clamp.

## Supply steps move the period through the reference

With both supplies stepped between 1.6 and 2.0 V in 10 us while running (step
bench), the period moves by 10 to 22% on the schematic and 26 to 40% on the
extracted core at tt, ss_1v6_0c and ff_2v0_70c. The largest deviation comes
in the second period after each step, and the period recovers over about
400 us. The clamp's move changed these figures by under 1%.

On the schematic at tt the reference's output current, read through a 0 V
source in series with iout in a scratch copy of the deck, rises from 5.05 to
5.83 nA (+15%) after the step up and falls to 4.36 nA (-13%) after the step
down. Its node b moves by +12 mV, a by +5 mV and g by +3 mV. Scratch variants of
the deck separate the blocks:

| Scratch variant (tt, 27 C) | Schematic step_pct | Extracted step_pct |
|---|---|---|
| As designed | 14.3% | 32.0% |
| iout cut and replaced by a constant 5.05 nA sink, every other block stepping | 0.26% | 7.35% |
| Reference on its own constant 1.8 V supply, every other block stepping | 1.70% | 8.00% |
| 3.4 pF pfet gate capacitor from p to vdd in the reference | 12.2% | not run |
| The six Q11 strings that drain into vdd moved onto a constant 1.8 V supply | 12.9% | not run |

The bank, the window, the ramp and the Schmitt therefore follow a step within
0.3% on the schematic, and the reference's own supply response causes most of
the deviation. On the extracted core the remaining 7 to 8% falls in the one
period that contains the step. vbp, the gate of every bank pfet, lags vdd by
15 to 23 mV during the edge because its wiring carries about 100 fF to nets
that do not follow vdd (vss 19 fF, the reference's o 13 fF and c9 8 fF, pc
7.5 fF), and the 5 nA input diode recharges it only at its own
transconductance. vbn, vpc and fbh follow vbp down by 10 to 25 mV for the
same 10 to 20 us.

The fix for the main part belongs in slato_iref, which was not changed here.
Its node b rises by 12 mV after the step up while p, the gate of the pfet
mirror MP1 and MP2, lags vdd by 16 mV during the edge, but a capacitor that
ties p to vdd removes only a seventh of the deviation, so the reference's
response needs its own study.

The bank's share needs vbp's wiring moved away from vss and the reference's
nets in layout/core.tcl, or a faster input diode. Extra capacitance from vbp
to vdd should not help, because by a small-signal estimate the error it
removes from the edge returns in a slower recovery within the same period.
That estimate was not simulated.

## Figures

Commit cfdb57a is the design with XPclamp in slato_schmitt, 6186bff the bank
clamp gated from fbh, and 28677e1 the bank clamp gated from the ramp (the
design as it stands). Runs are single-bench `signoff sim` runs. Step figures come from a scratch
script on the step bench's record (the largest deviation of a clk period
from the settled period of its plateau, counting every period that ends
after the step begins), because slato.measure has no step figure yet. Rows
marked probe ran a scratch copy of the step bench that also saves the bank's
nodes, with the same stimulus.

| Bench | Corner | Figure | Schematic | Extracted | Commit |
|---|---|---|---|---|---|
| supply | tt | span_pct (f at 1.6, 1.8, 2.0 V) | 1.10% (12.84, 12.76, 12.70 kHz) | 2.32% (10.24, 10.10, 10.00 kHz) | cfdb57a |
| supply | ss_1v6_0c | span_pct | not run | 5.53% (8.74, 8.41, 8.27 kHz) | cfdb57a |
| supply | tt | span_pct | 0.98% (13.03, 12.94, 12.90 kHz) | 2.69% (10.34, 10.19, 10.07 kHz) | 6186bff |
| supply | ss_1v6_0c | span_pct | 2.51% (10.81, 10.60, 10.55 kHz) | 3.62% (8.73, 8.52, 8.42 kHz) | 6186bff |
| supply | tt | span_pct | 1.12% (12.84, 12.75, 12.70 kHz) | 2.45% (10.14, 10.01, 9.90 kHz) | 28677e1 |
| supply | ss_1v6_0c | span_pct | not run | 5.72% (8.68, 8.34, 8.20 kHz) | 28677e1 |
| schmitt | tt | V_H, V_L at 1.6, 1.8, 2.0 V | 0.795, 0.796, 0.797 V and 0.364 V | not run | cfdb57a |
| schmitt | tt | V_H, V_L at 1.6, 1.8, 2.0 V | 0.792, 0.793, 0.794 V and 0.366 V | not run | 6186bff |
| schmitt | tt | V_H, V_L at 1.6, 1.8, 2.0 V | 0.795, 0.796, 0.798 V and 0.364 V | not run | 28677e1 |
| osc | tt | f_khz, power_nw | not run | 10.19 kHz, 111.3 nW | 6186bff |
| osc | ss_1v6_0c | f_khz, power_nw | not run | 8.73 kHz, 82.4 nW | 6186bff |
| osc | ff_2v0_70c | f_khz, power_nw | not run | 12.20 kHz, 155.5 nW | 6186bff |
| osc | tt | f_khz, power_nw | not run | 10.01 kHz, 113.0 nW | 28677e1 |
| osc | ss_1v6_0c | f_khz, power_nw | not run | 8.68 kHz, 84.0 nW | 28677e1 |
| osc | ff_2v0_70c | f_khz, power_nw | not run | 12.04 kHz, 157.0 nW | 28677e1 |
| pd | ff_2v0_70c | i_pd_na | not run | 1.54 nA | 6186bff |
| pd | ff_2v0_70c | i_pd_na | not run | 1.54 nA | 28677e1 |
| drift | tt | drift_pct (0, 15, 27, 45, 70 C) | not run | 3.56% (9.92, 10.09, 10.19, 10.28, 10.28 kHz) | 6186bff |
| drift | tt | drift_pct | not run | 4.01% (9.71, 9.90, 10.01, 10.11, 10.07 kHz) | 28677e1 |
| wake | tt | wake_ms, early_edges, runts | not run | 0.70 ms, 0, 0 | cfdb57a |
| wake | tt | wake_ms | not run | no figure, enable 2 fails the 5% check (104.4 us against 99.0 us) | 6186bff |
| wake | ff_2v0_70c | wake_ms, early_edges, runts | not run | 0.41 ms, 0, 0 | 6186bff |
| wake | tt | wake_ms, early_edges, runts | not run | 0.69 ms, 0, 0 | 28677e1 |
| wake | ff_2v0_70c | wake_ms, early_edges, runts | not run | 0.42 ms, 0, 0 | 28677e1 |
| wake | ss_1v6_0c | wake_ms, early_edges, runts | not run | 0.91 ms, 0, 0 | 28677e1 |
| step (probe) | tt | step_pct, up and down | not run | 32.6% (-23.9%, +32.6%) | cfdb57a |
| step (probe) | ss_1v6_0c | step_pct | not run | 39.7% (-28.1%, +39.7%) | cfdb57a |
| step | tt | step_pct | 14.3% (-12.5%, +14.3%, probe) | 32.0% (-23.8%, +32.0%) | 6186bff |
| step | ss_1v6_0c | step_pct | 22.3% (-18.1%, +22.3%) | 37.4% (-28.7%, +37.4%, probe) | 6186bff |
| step | ff_2v0_70c | step_pct | 10.5% (-9.3%, +10.5%) | 25.6% (-19.9%, +25.6%, probe) | 6186bff |
| step | tt | step_pct | 14.1% (-13.1%, +14.1%) | 32.5% (-23.0%, +32.5%) | 28677e1 |
| step | ss_1v6_0c | step_pct | 21.3% (-18.2%, +21.3%) | 39.6% (-27.6%, +39.6%) | 28677e1 |
| step | ff_2v0_70c | step_pct | 10.5% (-9.6%, +10.5%) | 26.0% (-20.2%, +26.0%) | 28677e1 |

`signoff run signoff/slato_core.toml` on 28677e1 gave SIGNOFF PASS: DRC
clean, LVS matched, f_core 8.19 kHz (ss_2v0_70c) to 12.03 kHz over its five
corners, and 39,081 um² of core.

The step bench's 5% is not met at any of the three corners. The mismatch
run (osc with 30 samples at tt), the wake bench at ss_2v0_70c and ff_1v6_0c,
and the brownout and ramp benches were not run on 28677e1. The scratch variants in
the table of the previous section ran on commit 6186bff at tt. The supply
span at ss_1v6_0c on the extracted core was already over 5% before this work
(5.53%), and the supply_span row is held at tt only.

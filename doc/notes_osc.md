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
bench), the period moves by up to 14% on the schematic and 26 to 37% on the
extracted core. The largest deviation comes in the second period after each
step and recovers over about 400 us.

On the schematic at tt the reference's output current, read through a 0 V
source in series with iout in a scratch copy of the deck, rises from 5.05 to
5.83 nA (+15%) after the step up and falls to 4.36 nA (-13%) after the step
down. Its node b moves by +12 mV, a by +5 mV and g by +3 mV. The reference's
pfet mirror gate p lags the supply by 16 mV during the step. Two scratch
variants separate the blocks:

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
The bank's share needs vbp's wiring moved away from vss and the reference's
nets in layout/core.tcl, or a faster input diode. Extra capacitance from vbp
to vdd does not help, because the error it removes from the edge returns in
a slower recovery within the same period.

## Figures

Commit cfdb57a is the design with XPclamp in slato_schmitt, and commit
6186bff the design with the clamp in the bank. Runs are single-bench
`signoff sim` runs. Step figures come from a scratch script on the step
bench's record (the largest deviation of a clk period from the settled
period of its plateau, counting every period that ends after the step
begins), because slato.measure has no step figure yet. Figures marked probe
come from a scratch copy of the step bench that also saves the bank's nodes,
with the same stimulus.

| Bench | Corner | Figure | Schematic | Extracted | Commit |
|---|---|---|---|---|---|
| supply | tt | span_pct (f at 1.6, 1.8, 2.0 V) | 1.10% (12.84, 12.76, 12.70 kHz) | 2.32% (10.24, 10.10, 10.00 kHz) | cfdb57a |
| supply | tt | span_pct | 0.98% (13.03, 12.94, 12.90 kHz) | 2.69% (10.34, 10.19, 10.07 kHz) | 6186bff |
| supply | ss_1v6_0c | span_pct | 2.51% (10.81, 10.60, 10.55 kHz) | 3.62% (8.73, 8.52, 8.42 kHz) | 6186bff |
| schmitt | tt | V_H, V_L at 1.6, 1.8, 2.0 V | 0.795, 0.796, 0.797 V and 0.364 V | not run | cfdb57a |
| schmitt | tt | V_H, V_L at 1.6, 1.8, 2.0 V | 0.792, 0.793, 0.794 V and 0.366 V | not run | 6186bff |
| osc | tt | f_khz, power_nw | not run | 10.19 kHz, 111.3 nW | 6186bff |
| osc | ss_1v6_0c | f_khz, power_nw | not run | 8.73 kHz, 82.4 nW | 6186bff |
| osc | ff_2v0_70c | f_khz, power_nw | not run | 12.20 kHz, 155.5 nW | 6186bff |
| pd | ff_2v0_70c | i_pd_na | not run | 1.54 nA | 6186bff |
| drift | tt | drift_pct (0, 15, 27, 45, 70 C) | not run | 3.56% (9.92, 10.09, 10.19, 10.28, 10.28 kHz) | 6186bff |
| step (probe) | tt | step_pct, up and down | not run | 32.6% (-23.9%, +32.6%) | cfdb57a |
| step (probe) | ss_1v6_0c | step_pct | not run | 39.7% (-28.1%, +39.7%) | cfdb57a |
| step | tt | step_pct | 14.3% (-12.5%, +14.3%, probe) | 32.0% (-23.8%, +32.0%) | 6186bff |
| step | ss_1v6_0c | step_pct | 22.3% (-18.1%, +22.3%) | 37.4% (-28.7%, +37.4%, probe) | 6186bff |
| step | ff_2v0_70c | step_pct | 10.5% (-9.3%, +10.5%) | 25.6% (-19.9%, +25.6%, probe) | 6186bff |

The step row is not met at any of the three corners. The scratch variants in
the table of the previous section ran on commit 6186bff at tt.

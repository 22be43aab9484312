# Design notes

Each entry is a design failure met while building SLATO: what failed, its
cause, the fix, and the run that shows it. Figures come from scratch runs of
the blocks with the kit's models unless the entry names a bench. Tables of
figures are in the datasheet (`doc/datasheet.md`).

## Mirror bank latched off at its operating point

A DC operating point of the bank found vbp at -0.09 V with no current in the
input unit. Its pfet cascode was biased from vpc, which a low vbp raises, so
the input cut itself off. The input unit is now a plain diode, and only the
output branches keep cascodes (scratch operating point of the bank).

## Schmitt V_L moved with the supply

With the pfet wells on vdd, V_L fell from 0.35 V at 1.6 V to 0.28 V at
2.0 V (frequency -5% to +6%), because the lower pfet's body bias grew with
VDD. The Schmitt's pfet wells are tied to their sources (scratch sweep of the
Schmitt, tt).

## Clock driver leaked 31 nA in power-down

At ff, 2.0 V, 70 C the buffer's 0.15 um output pfet leaked 31 nA. The output
stage uses 0.5 um devices, and the block leaks 66 pA there (scratch pd run of
the buffer with a stand-in reference).

## Frequency drifted 28% with a flat reference current

With a fixed 5 nA reference the drift bench gave 28.3% (9.65 kHz at 0 C,
12.69 kHz at 70 C): V_H fell 2.4 mV/K because vfbn was a plain nfet diode.
vfbn is now taken one pfet V_SG below vfbp, and the same bench gave 0.32%
at constant current.

## DC sweep of the Schmitt jumped between branches

A DC sweep showed no hysteresis, because with nA branch currents the solver
left the branch it followed. The schmitt bench sweeps the input in a
transient at 1 V/ms and reads the trips where osc crosses half the supply
(`make schmitt`).

## Reference latched and rang during its design

Met in scratch block runs while the reference was sized (tt):
- A pfet translinear loop needs 0.76 to 0.85 V of V_SG and did not fit under
  1.6 V, so the loop uses nfets.
- Q11's drain on Q9's load latched the loop high; it goes to vdd.
- The ss nfet model returned NaN at w = 0.42 um near zero V_DS, so every
  reference nfet is at least 0.5 um wide; the bank's 0.42 x 20 um diode
  failed its bin check and is two 8 um devices in series.
- iout taken from the Wilson output latched at ss, 1.6 V, 0 C; a cascoded
  copy at twice the Wilson current drives iout.
- The loop gain peaked at 0.996 near 7 kHz; MCB and MCG bring it to 0.42.
- Trapezoidal integration put ±0.5 nA of ringing on the current; the iref
  bench integrates with Gear.

## Qualifier and benches

- Only one Icarus d_cosim instance can run in an ngspice run ("This VVP
  simulation has already run"), so the wake bench's sequence is compiled
  with the qualifier into one Icarus simulation.
- adc_bridge gives x between its thresholds, and a 0-x-1 swing counted twice.
  The cosim wrapper holds each input's last known level in an always_latch,
  which also runs at time zero, where the first levels were otherwise lost.
- Verilog delays inside d_cosim gave "time reversal in Icarus Shim VPI",
  because libvvp cannot step back. The wake bench's disable and gaps are
  XSPICE d_buffer delays returned through analog nodes.
- osc_en leaves x at time zero, and the sequence took that for a disable. It
  reacts to osc_en only after its own start.
- The ramp bench sensed rst_n and clk against fractions of the final VDD, so
  the qualifier saw rst_n released at 1.26 and 1.4 V at 1.8 and 2.0 V, and
  clk pulses under 0.7 of the final VDD not at all. rst_n and en are now
  sensed against fixed levels under 1.2 V and clk against the ramping VDD
  (ramp bench, tt, schematic).

## Loop delay set the supply coefficient

The first cut ran at 11.96, 10.31 and 9.49 kHz at 1.6, 1.8 and 2.0 V (supply
bench, tt, schematic, span 24%): the loop delay was 13 to 25 us and grew with
VDD, because at each trip the Schmitt's two limit currents were equal and its
output slewed over 45 fF at 5 nA, and the Schmitt loaded the feedback rails.
Each limit is now a unit plus a three-unit boost switched to the side that
must win (oscb), the rails are source followers, and the switches and
feedback pair are minimum size. The delay fell to 12.7 to 16.8 us.

## Limit boosts drew several times their share

Boosts drawn as 3/1 and 3/2 um devices carried several times their three
units at their lower threshold, and the macro drew 139 nW at 1.6 V. They are
unit-length devices, and the macro draws 91 to 124 nW over the supply (osc
bench, tt, schematic).

## Loop ran at 140 kHz around V_H at ff, 2.0 V, 70 C

A symmetric starved loop inverter flipped before the Schmitt had
regenerated, and osc ran at 140 kHz with the ramp held near 0.77 V. The loop
inverter is ratioed (a one-unit pull-up against a 0.42/2 um pull-down), so
osc rises only once sch is under about 0.5 V (osc bench, ff_2v0_70c,
schematic). A 1/1 um pull-up failed the same way.

## Clock pulsed during a supply ramp

In a 1 ms ramp with the enable following VDD, clk gave a 38 us pulse at VDD
1.22 to 1.29 V, because the unbiased Schmitt let osc float high. An arming
latch in slato_ramp holds clk low until the ramp's first real charge passes
an nfet threshold (ramp bench, tt, schematic).

## Window falls with temperature

With a fixed 5 nA reference the window fell from 0.484 to 0.388 V from 0 to
70 C, and the drift bench gave 19.4%, because one nfet V_GS set it. A window
made of a pfet V_SG less an nfet V_GS (XPfd, XNft) cancels the two slopes:
1.80% on the schematic and 4.24% on the extracted core (drift bench, tt). A
reference tilted to cancel the window instead gave 0.80% but started two to
five times slower and was not taken. XNft as a follower from vdd raised fbh
with the supply through DIBL; as a diode it does not.

## Skewed corners pushed the window and the reference the same way

In the first cut the frequency reached 17.9 kHz at sf, 1.6 V, 0 C and
5.97 kHz at fs, 2.0 V, 0 C, because the window and the reference current
moved it the same way. The window is now set by the bank's rails, which the
skewed corners move against the reference, and every crossing lies between
7.96 and 12.83 kHz (`make crossings`, extracted).

## Reference current moved with the skewed corners

I_ref moved 0.8% per mV of nfet threshold, because the kit scales its vth0
shift by width and the exponent devices had different widths. They are two
same-width pairs (Q3 with Q11, Q9 with Q10) entering with opposite signs, and
I_ref stays within -11.8% to +7.6% of tt over the corners (iref bench,
schematic). With one unit length I_ref rose 10 to 18% to 70 C; Q9's unit is
longer than Q10's, each inside one model bin.

## Start-up sense reads gmin as current

A leakage pull-up on the start-up's sense node looked right only because
ngspice's gmin showed 2 pA everywhere; a short pfet leaks from 2 pA (ss,
1.6 V, 0 C) to 69 nA (ff, 2.0 V, 70 C). The sense compares currents of the
loop instead.

## Extracted core ran slow

The first extracted core ran at 7.66 kHz against 10.62 kHz on the schematic
(tt): long drops in a tall MIM shelf put 42 fF on sch and 126 fF on ramp.
Rows hang from the top of their shelf and the loop's nets take the nearest
tracks; the next version still ran 23% slow (7.85 kHz), because every loop
node carries 20 to 35 fF. The timing capacitor is sized on the extracted
core (osc bench, tt, extracted).

## Brown-out pull reached no node on the extracted core

The brownout bench pulled `xmacro.xcore.xiref.b`, which exists only in the
schematic, and reported a recovery of 0.05 ms. The deck also pulls the
extracted label, and `slato.measure brownout` fails a run whose clock is not
disturbed.

## Power-down fault missed on the extracted core

The planted power-down fault patched the netlist, but the rows simulated
the layout drawn before the patch. The fault rebuilds the layout
(`build = "make layout"`), and i_pd then catches it at every corner.

## Brown-out dip read as undisturbed

At ff_2v0_70c clk came back high with the supply, 87 us after its last edge,
within 5% of the settled period, and the measurement took that one period
as an undisturbed clock though the next ones ran at 4 to 57 us. The clock
counts as undisturbed only when the spanning period and every later one lie
within 5% (generated case `brownout_dip_edge_in_step`).

## Schmitt output sat at the supply

With the Schmitt's top node and output at vdd while the output was high,
their droop before regeneration grew with VDD, and the supply span was 12.2%
on the extracted core. A seventh device, XPclamp, held ptop one weak V_SG
above the ramp and gave 2.35%. It drained the top limit current into enb, a
power-down line, and broke the six-device Schmitt; see Six-device Schmitt
below for what replaced it. A clamp on vfbp raised the drift to 11.9%, and
one on fbh to 7.9%, before the ramp was chosen as its gate (scratch osc runs,
schematic).

## Short disable left the reference creeping

A 10 ns low pulse on en dented every bias line and left the loop at a fifth
of its current, where neither start-up trigger fired, and it crept back over
1.2 ms (scratch deck, ff_2v0_70c, schematic). The enable was stretched so
that any low pulse became a whole power-down of about 0.6 us (MINV, MCEN).
At sf_1v6_0c_mimlow a 200 ns stretch was too short, and MCEN set it to
630 ns at tt (iref bench at the crossings, schematic).

## Kick ended on the charge left on node a

After a pull on b or a supply dip, node a kept its charge, and the sense
that read a ended the kick with the loop at a fifth of its current: 1.26 to
1.82 ms of recovery at ss_1v6_70c_mimlow and fs_1v6_70c_mimlow (brownout
bench, extracted). A one-shot that emptied a at the start of each kick, a
restart comparator, and a dip reset on a low-threshold pfet each mended one
case and moved another: the restart's sense sat near its trip at ss, 1.6 V,
0 C, and a standard pfet in the dip reset missed ss_1v6_0c (1.57 ms). Five
interacting mechanisms were the result; see Start-up that senses missing
current below.

## Fast first periods after the supply ramp (F7)

The first clk pulses after a 1 ms supply ramp ran 25 to 31 us against a
settled 39 us at ff_2v0_70c (ramp bench, extracted, 4 to 10 runts over five
corners). The kick ended with b 0.1 V over its final level while a, with
3.7 pF, lagged, so the loop ran at up to three times its current for 300 us.
More capacitance on g or b (MCG 2.2 pF, b + 2 pF or 4 pF), a halved first
kick, and a kick ended by a copy of the Wilson current each left short
pulses at ff_2v0_70c or made a re-enable settle from the slow side by more
than 5%. The loop needs a start-up that ends below its operating point.

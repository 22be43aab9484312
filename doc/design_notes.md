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
power-down line, and broke the six-device Schmitt (see Top limit clamp
moved into the bank). A clamp on vfbp raised the drift to 11.9%, and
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
interacting mechanisms were the result (see Restart comparator removed).

## Fast first periods after the supply ramp (F7)

The first clk pulses after a 1 ms supply ramp ran 25 to 31 us against a
settled 39 us at ff_2v0_70c (ramp bench, extracted, 4 to 10 runts over five
corners). The kick ended with b 0.1 V over its final level while a, with
3.7 pF, lagged, so the loop ran at up to three times its current for 300 us.
More capacitance on g or b (MCG 2.2 pF, b + 2 pF or 4 pF), a halved first
kick, and a kick ended by a copy of the Wilson current each left short
pulses at ff_2v0_70c or made a re-enable settle from the slow side by more
than 5%. The loop needs a start-up that ends below its operating point.

## Top limit clamp moved into the bank

XPclamp, the Schmitt's seventh device, drained up to four units of the top
limit current into enb. The clamp is now XPlc in slato_bank, a 0.42/2 um
pfet from ilimp with its gate on the ramp, its drain to vss through an en
switch (XNlc) that cuts it in power-down, and slato_schmitt holds its six
signal devices. A first version gated XPlc from fbh, so that the bank needed
no ramp port, and failed the wake bench at tt: after the 10 ns re-enable
clk_out ran 104.4 us against 99.0 us of clk, over the bench's 5% check. The
ramp gate passes, and the supply span is 2.45% at tt on the extracted core
(supply bench, commit 28677e1). At ss_1v6_0c the span is 5.72% (5.53% with
the old clamp), over 5%; the row is held at tt, where the plan states it.

## Dip reset drawn with a low-threshold pfet

XMBP, the pfet of the supply-dip reset, was a pfet_01v8_lvt, outside the
specification's devices, because a standard 1/1 um pfet carried only 2.5 nA
at 0.8 V of drive at ss, 1.6 V, 0 C and missed the dip (1.57 ms). A
standard 2/0.15 um pfet, whose short-channel threshold does the implant's
job, carries about 1 uA there, and the dip recovers in 0.31 to 0.61 ms at
the five brownout corners (brownout bench, extracted, commit 4a7b4e1).

## Restart comparator removed

The restart comparator (k2: a Wilson-current copy against a Q10 copy, 25
devices) was added for the half-charged state after a dip, before the
one-shot and the dip reset existed. With both in place the block recovers
from every disturbance of the iref bench without it (within 0.5% of I_ref
1 ms later, scratch block runs, schematic), and the wake bench's worst clk_out
period after clk_ok fell from 4.5% to 3.5% at tt (extracted). It was removed,
with 0.41 nA of block current and one shelf of the core.

## Kick overshoot after the start (F8)

The kick still brings the loop to 1.5 to 3.7 times its final current, and
the loop's slow pole pair (149 us, damping 0.75, `doc/reference_sizing.md`,
Settling) then relaxes for 300 to 500 us. In a 1 ms supply ramp at
ff_2v0_70c the first clk_out period after clk_ok is 11% short, the ramp bench
counts 1 to 8 runts at every corner, and a 10 us ramp gives periods up to 65%
long after clk_ok (ramp bench, extracted). During a kick every loop branch
but Q9 carries the kick's current, so no ratio of two loop currents can stop
the kick at a set fraction of the final current, and the specification's
devices offer no second current of known size. Fourteen changes to the kick
and the damping were tried in block runs (a halved limiter, a kick ended on
Q11's current, MCB from none to 20 x 20 um, a capacitor from b to a, a sink
or corrector on b, g clamped by a switched Q9 copy, a pfet copy of MP1 into
a); none met 5% after both the first enable and a 10 ns re-enable at two
corners, and none was kept. The best, g clamped by a switched copy of Q9
during the kick, gave 3.4% after the first enable but 21% after the re-enable
at tt (block deck, schematic, deviation of iout from 300 us after each
enable).

## Supply step coupled into the reference through MSUT

A 0.4 V supply step in 10 us moved the period by up to 14% on the schematic
and 26 to 40% on the extracted core (step bench, tt, ss_1v6_0c,
ff_2v0_70c). With the reference replaced by a constant sink the schematic
gave 0.3%, so the bank follows the supply and the reference does not: its
current rose 15% after the step up and fell 13% after the step down, and
relaxed over 400 us. The gate of MSUT (two 0.5/20 um pfets) faced its n-well,
which sits on p and follows the supply, and put the step onto b; MP1 also
charged MSUT's gate, and MP2 copied that current into b. MSUT is now one
0.42/4 um pfet, and the schematic stays within 3.7, 4.8 and 2.7% at tt,
ss_1v6_0c and ff_2v0_70c (block step deck and step bench, schematic). The
extracted core still moves by 11 to 16%: a few tens of fF of wiring from b
to nodes that follow the supply and from p to still nodes do the same (24 fF
and 36 fF added to the block deck raised 3.6% to 10%), and vbp lags through
its wiring to vss. The routing of b, p and vbp comes with the redraw of the
core. A 0.42/1 um MSUT raised I_ref by 5.7% through leakage at ff, 2.0 V,
70 C; a cascode on the Q11 strings removed the second path (2%) but moved
I_ref by 8% and was not carried through.

## Supply ramps of 10 us and 10 ms

In a 10 ms ramp clk_ok comes with VDD near 1.3 V, below the specification's
range, where the periods run 14 to 16% short of the settled one, so the
clock moves by 9 to 15% after clk_ok as VDD climbs. A 10 us ramp gave 65%
through the kick's overshoot on an earlier version, and 0.4 to 7.4% with the
smaller MSUT. The reference starts at both ends at tt, ss_1v6_0c and
ff_2v0_70c (`make ramps`, extracted, commit dad38b5; figures in the
datasheet).

## Clock after clk_ok was not measured

No figure showed what the timer gets after clk_ok (F8). The wake and ramp
figures now include after_ok_pct against the settled period, and the wake
bench's last enable runs 20 periods after clk_ok so that its record ends on a
settled clock. The wake figure's own check, which compared every clk_out
period with the median of clk after clk_ok, failed any record whose clock
strayed by 5% and so gave no figure at all; it now compares each clk_out
period with the clk period it starts in (generated cases
`wake_after_ok_short_period`, `wake_after_ok_creeping`).

## Clock stopped high kept clk_ok high

With clk_raw stopped high after clk_ok, en low waited for a falling edge and
left clk_ok high over a dead clock (F2). clk_ok is now the count's flag masked
by en, so it falls at once on en low at either clock level; the gate still
closes on the next falling edge, so the last pulse stays whole. An en glitch
in a high phase now drops clk_ok for the glitch's width and leaves clk_out
alone (qual bench, `stopped_high` and `glitch_in_high_phase`).

On transistors (scratch deck: the macro with the qualifier in d_cosim, b
pulled to vss from inside a high phase at 1.16 ms for 300 us, en falling
50 us later; tt, schematic) clk_ok fell with en at 1.210 ms, the macro stayed
powered while clk stayed high, and clk fell at 1.222 ms as the bias decayed.
The gate closed on that edge and osc_en fell, and clk_out's last pulse
(71 us, against 41 us running) was whole. clk itself showed a 15 ns pulse as
the macro powered down, after the gate had closed; clk_out stayed low.

## Model's settle runs took a 40 ns step

The model bench took 564 s at tt, 259 s of it in the two settle runs of the
jitter estimate: their `tran` saved only the last 2 us and gave no largest
step, so ngspice stepped at 40 ns for 1.5 ms. With a 1 us largest step they
take 8 to 10 s, and every printed figure is unchanged (model bench, tt and
ss_1v6_0c, commits cfdb57a and 3a055d2).

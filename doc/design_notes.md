# Design notes

Each entry records a design failure met while building SLATO, its cause and
the fix that went in. Figures come from scratch runs of the blocks with the
kit's models, unless the entry names a bench.

## Mirror bank latched off at its operating point

A DC operating point of the bank with the Schmitt found vbp at -0.09 V and
vpc at 1.04 V, with no current in the input unit. The input unit had a pfet
cascode biased from vpc, and vpc is made by a diode fed from vbp, so a low vbp
raised vpc, which cut the input branch and kept vbp low: a second stable
state. The input unit is now a plain diode. Only the output branches keep
their cascodes, and vpc can no longer starve the branch that defines vbp.

## Schmitt V_L moved with the supply

With the pfet wells on vdd, V_L fell from 0.35 V at 1.6 V to 0.28 V at 2.0 V,
and the frequency moved by -5% to +6% over the supply. The source of the lower
pfet sits near vfbp, so its body bias grew with VDD and raised its threshold.
The wells of the stack and of the feedback pfet are now tied to their sources,
and the top pfet was widened so that the pull-up reaches the ilimp limit at
V_H even at 1.6 V.

## Clock driver leaked 31 nA in power-down

At ff, 2.0 V, 70 C the power-down current was 31 nA, nearly all of it in the
off pfet of the buffer's 0.15 um output stage. The output stage now uses
0.5 um devices, which still give clean edges into four hd inputs, and the
block leaks 66 pA at that corner with a stand-in reference.

## Frequency drifted 28% with a flat reference current

With a temperature-independent 5 nA in place of the reference, the drift
bench gave 9.65 kHz at 0 C and 12.69 kHz at 70 C (28.3%). A quasi-static sweep
of the Schmitt showed V_H falling by 2.4 mV/K while V_L stayed flat, because
vfbn was a plain nfet diode and V_H is vfbn plus one nfet V_GS. vfbn is now
taken one pfet V_SG below vfbp, so the rail's own coefficient cancels against
the one of V_L. ΔV then moves by -8% from 0 to 70 C in the quasi-static sweep,
and the loop delay, which shortens with temperature, takes up the rest: the
same bench gave 0.32% drift at constant current.

## DC sweep of the Schmitt jumped between branches

A DC sweep of the Schmitt at 1.8 V showed no hysteresis at all: the output
fell at 0.48 V going up and rose at the same point going down, and a coarser
step gave outputs between the rails. The transient oscillator trips at
0.39 V and 0.96 V, which matches a hand analysis of the two stacks. With
nanoampere branch currents the DC solver left the branch it was following.
The Schmitt bench (`make schmitt`) therefore sweeps the input in a transient
at 1 V/ms, slow against the Schmitt's microsecond regeneration, and takes V_H
and V_L where the output crosses half the supply.

## Schmitt window at the supply ends (make schmitt)

`make schmitt` runs `signoff sim signoff/slato.toml schmitt --corner tt`, a
quasi-static sweep of slato_schmitt with its real bias chain (slato_iref and
slato_bank) and its real load (slato_ramp, loop opened at the ramp node). The
first cut gave a window of 0.396, 0.440 and 0.447 V at 1.6, 1.8 and 2.0 V
(-10.0% and +1.7%), because the Schmitt loaded the vfbp rail, which lost
about 60 mV at 1.6 V. With the follower rails it gives, at tt, 27 C:

| Supply | V_H (V) | V_L (V) | ΔV (V) | ΔV against 1.8 V |
|---|---|---|---|---|
| 1.6 V | 0.810 | 0.370 | 0.441 | -1.6% |
| 1.8 V | 0.817 | 0.370 | 0.448 | |
| 2.0 V | 0.823 | 0.370 | 0.454 | +1.4% |

The bench sets its own supply, so at another corner only that corner's
process and temperature apply (`make crossings` runs it at each crossing).

With the Schmitt clamp, sch's high level follows the ramp one V_SG above it,
under mid-supply while the ramp is low, so the bench now reads the trips
where osc, the loop inverter's output, crosses mid-supply, from 0.5 ms on.
At tt it gives V_H 0.795, 0.797 and 0.798 V and V_L 0.364 V at 1.6, 1.8
and 2.0 V, a window of 0.431, 0.433 and 0.434 V (-0.6% and +0.1%).

## Reference latched and rang during its design

These failures were met while the reference was sized in scratch block runs
(tt unless stated).

- A pfet translinear loop did not fit under 1.6 V, because pfet_01v8 needs
  0.76 to 0.85 V of V_SG at a few nA. The loop was moved to nfets.
- With Q11's drain on Q9's load diode the loop latched in a high state, since
  a low p node starved Q11. Q11's drain now goes to vdd.
- The kit's ss nfet model returned NaN at w = 0.42 um near zero V_DS. Every
  nfet of the reference is now at least 0.5 um wide. The bank met the same
  model bin failing its parameter check at 0.42 x 20 um, and its long diode
  is now two 8 um devices in series.
- Taking iout straight from the Wilson output latched at ss, 1.6 V, 0 C: the
  load diode pushed Q11 into triode and the loop lost its restoring path. A
  cascoded copy at twice the Wilson current now drives iout.
- An early version with Q2 feeding b and a 24-unit Q3 undershot after the
  kick and crept for hundreds of microseconds. Q2 now sinks Q3's current
  directly, and Q3 has 12 units.
- The loop gain peaked at 0.996 near 7 kHz, because the Q3 path and the
  Wilson path into g cancel at low frequency but part there, so start-up
  ended in ringing or collapse. MCB and MCG (gate capacitors on b and g) bring
  the peak down to 0.42.
- An unlimited start-up kick flooded b, and a kick that turned off on a
  charged capacitor turned off too slowly. The kick now runs through the
  MSUL limiter and stops when the sensed Wilson current (MSUC) outweighs a
  share of the kick (MSUP).
- Trapezoidal integration put about ±0.5 nA of ringing on the load current
  and made the start-up time wrong. The iref bench integrates with Gear.
- MSUP at 0.5/10 um drew 2 nA instead of about 0.3 nA because of its model
  bin. It is now four 1/20 um pfets in series.

## Qualifier and benches

- A second Icarus d_cosim instance in one ngspice run stopped with "This VVP
  simulation has already run and can not be reused", because libvvp keeps
  global state. The wake bench's disable trigger is therefore built from
  XSPICE digital parts (six d_dff clocked by clk after clk_ok, then a
  d_buffer with a 10 us delay).
- adc_bridge reports x between its thresholds, and d_cosim hands that to the
  Verilog as x, so a 0-x-1 swing counted as two rising edges and clk_ok came
  on the third clock edge. The cosim wrapper holds each input's last known
  level.
- The levels that d_cosim writes at time zero were lost, because no Verilog
  process had started, so in the ramp bench the flops were never reset and
  clk_ok went x. The wrapper's input latch is an always_latch, which also
  runs once at time zero.
- Clearing the gate flop from osc_en made Yosys report a loop through the
  flop's own reset pin. The gate is cleared by rst_n alone, which does not
  change the behaviour because the gate is already low whenever osc_en is.
- With en falling at 0.6 ms the pd bench saw only two clk edges before the
  disable at 6 kHz, and measure.py needs three. en now falls at 0.8 ms and
  the record runs to 2.4 ms.

## Wake bench with re-enables

- The first version of the re-enable sequence timed its disable and its
  gaps with Verilog delays inside the d_cosim instance. ngspice stopped
  reporting figures with "Error: time reversal (0.001998718->0.001998703112)
  in Icarus Shim VPI", because Icarus had already run to a time step that
  ngspice then rejected, and libvvp cannot step back. Feeding the delayed
  bits from XSPICE d_buffer models straight into d_cosim gave the same error
  20 ns back. The Verilog now holds no delays. The bench's d_buffer models
  time the disable and the three gaps, and their outputs return through
  dac_bridge and adc_bridge models as analog nodes, as clk does. The run then
  shows only the shim's one-nanosecond "XSPICE time is behind vtime" notes.
- osc_en leaves x at time zero, and the sequence took that fall for a
  disable, so it re-enabled 10 ns after t = 0 and skipped the 1 us gap. The
  sequence now reacts to osc_en only after its own start.

## First cut against the new benches

These runs used the first cut's circuits with the new benches
(`signoff sim`, tt, schematic):

| Bench | Result |
|---|---|
| supply | 11.96, 10.31 and 9.49 kHz at 1.6, 1.8 and 2.0 V: span 24.0% |
| brownout | after the 50 us dip to 0.4 V, clk gave one edge in 1.35 ms and no settled period: the reference stayed nearly dead |
| ramp | a 4 us high pulse on clk at 0.726 ms, with VDD at 1.31 V and after the reset's release; the qualifier counted it, so clk_ok rose after three whole periods (runts 4) |
| wake | four enables, the re-enables 10 ns, 1 us and 100 us after osc_en fell: wake 0.33 to 0.42 ms, no early edge and no runt |

## Loop delay set the supply coefficient

The first cut ran at 11.96 kHz at 1.6 V, 10.31 kHz at 1.8 V and 9.49 kHz at
2.0 V (tt, 27 C). Its turn delays were 10 us per period at 1.6 V and 17.3 us
at 2.0 V, and the ramp overshot V_H by 46 to 90 mV. At each trip the two
limit currents of the Schmitt were equal, so its output had almost no net
current until the feedback pair diverted the losing stack, and it then slewed
over about 45 fF at 5 nA. The feedback rails were bias nodes that the Schmitt
loaded directly, so vfbp also sagged by about 60 mV at 1.6 V.

Each limit is now one unit plus a three-unit boost. oscb, a starved inverter
of osc in slato_ramp, switches the boost onto the side that must win the next
trip (the nfet stack while the ramp rises, the pfet stack while it falls), so
the winner has four units against one. The feedback pair and the loop
inverter's switches are minimum size, which leaves about 12 fF on the Schmitt
output. vfbn and vfbp are now source followers (XNfn, XPfp) driven from two
stacked diodes (fbh, fbl), so the Schmitt current no longer moves the rails.
The charge and discharge cascodes were shrunk to 2/0.5 um to cut the charge
that ichg and idis dump onto the ramp when the switches change over.

The loop delay, taken as the period less the time the two measured slopes
need to cross the quasi-static window, went from 13.0 us (15.6%) at 1.6 V and
24.6 us (23.3%) at 2.0 V to 12.7 us (13.1%), 15.0 us (14.9%) and 16.8 us
(16.2%) at 1.6, 1.8 and 2.0 V. That is still far from the 3% of the plan. The
ramp overshoots V_H by 38 to 57 mV and undershoots V_L by about 34 mV, because
near each trip the winning stack's current grows only by e for every n·V_t
that the ramp moves (about 3 us), and it must first carry the losing unit
and then the charge of the output swing.

## Limit boosts drew several times their share

With the boosts drawn as 3/1 um (pfet) and 3/2 um (nfet) devices, the macro
drew 139 nW at 1.6 V against 117 nW at 1.8 V (tt), and the supply current
after each V_H trip rose to 660 nA. The short devices have lower thresholds
than the 6 um units, so at the same gate voltage they carried several times
their intended three units. They are now unit-length devices (18/6 um and
12/8 um), and the macro draws 91, 105 and 124 nW at 1.6, 1.8 and 2.0 V.

## Loop ran at 140 kHz around V_H at ff, 2.0 V, 70 C

With the boosts in place and a symmetric starved loop inverter, osc at
ff_2v0_70c ran at 140 kHz with the ramp held between 0.75 and 0.78 V. The
loop inverter flipped as soon as sch drooped by a pfet threshold, before the
Schmitt had regenerated, and the ramp turned back while the Schmitt was still
undecided. oscb then moved the boost to the other side and the Schmitt fell
back. The loop inverter is now ratioed, a one-unit pull-up (6/6 um, so that
its current holds at the fast corner) against a long 0.42/2 um pull-down, so
osc rises only once sch is below about 0.5 V. That lies between the two
regeneration points of the Schmitt output (about vfbn plus an nfet threshold,
and vfbp less a pfet threshold). A first try with a 1/1 um pull-up failed
the same way at ff_2v0_70c, because the short device again carried far more
than one unit.

## Clock pulsed during a supply ramp

In a 1 ms supply ramp with the enable following VDD through a kit buffer on
the same ramp, clk gave a 38 us high pulse at VDD 1.22 to 1.29 V while the
ramp was still at 0.02 to 0.05 V (the first cut gave 1.4 to 9.8 us at 1.25 to
1.45 V). Before the bias is valid the Schmitt output is not driven, osc
floats high, and the buffer passes it. slato_ramp now holds an arming latch.
It powers up disarmed (gate capacitors pull arm to vss and armb to vdd), is
cleared by enb, and is set by an nfet whose gate is the ramp, so only a real
charge past an nfet threshold arms it. The buffer's NOR stage takes armb in
place of enb, so clk is low in power-down and until the first charge, and its
first rising edge comes when the ramp first reaches V_H.

## Remaining supply coefficient

At tt, 27 C the frequency is still 4.1% above its 1.8 V value at 1.6 V and
3.0% below it at 2.0 V (the first cut gave +16.0% and -8.0%). Two causes
remain. The quasi-static V_H rises by 13 mV from 1.6 to 2.0 V, because at
1.6 V the pfet stack and its limit source barely fit under V_H (at the trip
ptop sits 25 mV below vdd at ss, 1.6 V, 0 C and 69 mV at ff, 1.6 V, 0 C), so
the pull-up carries less than a unit and the trip comes early. The larger part is dynamic, and the loop delay grows
from 12.7 us at 1.6 V to 16.8 us at 2.0 V. Before the Schmitt regenerates, its output must droop from VDD to
about vfbn plus an nfet threshold, and that droop grows with VDD while the
nfet current that drives it only grows with the ramp. Wider pfets (16 um) and
a pfet well on vdd for the top device did not help in scratch runs, and a
short upper nfet whose DIBL offsets the droop broke the fast corner.

## Window falls with temperature

With a fixed 5 nA reference, the quasi-static window at tt, 1.8 V is 0.484 V
at 0 C, 0.448 V at 27 C and 0.388 V at 70 C, and the drift bench with the
first cut's reference gives 19.4% (9.16 kHz at 0 C, 11.09 kHz at 70 C). The
first cut gave 2.2%, partly because its long loop delay shortened with
temperature and hid the window's slope. ΔV is set by one nfet V_GS in weak
inversion (XNfh), about -1.5 mV/K, and same-type pairs at different current
densities add only n·V_t·ln(ratio) of PTAT. A flat window built that way
needs a ΔV of about 0.75 V, which does not fit under V_H at 1.6 V with the
sink's compliance at V_L. The frequency therefore needs a reference current
that falls by about 20% from 0 to 70 C (I(70 C)/I(0 C) near 0.80, about
-0.3%/K), the ratio of the window at the two ends.

## Skewed corners pushed the window and the reference the same way

In the first cut the ramp peaked at 0.81 V at sf, 1.6 V, 0 C and at 1.20 V at
fs, 2.0 V, 0 C, and the frequency reached 17.9 and 5.97 kHz there with the
MIM corners against it. The window reduced to the V_GS of the Schmitt's upper
nfet, which falls as I_ref rises, so the two moved the frequency together.
The window is now fbh less fbl (the V_GS of XNfh) plus two same-type
differences (XNtop against the follower XNfn, XPbot against the follower
XPfp), so with a fixed 5 nA reference at 1.8 V, 27 C it is 0.448 V at tt,
0.468 V at ss, 0.428 V at ff, 0.407 V at sf and 0.487 V at fs (-9.2% to
+8.7%). With the first cut's reference still in place, the crossings
configuration gives 14.0 kHz at sf_1v6_0c_mimlow and 6.07 kHz at
fs_2v0_0c_mimhigh, but 16.6 kHz at sf_1v6_70c_mimlow, where the window's
temperature slope adds to the sf terms. That corner needs the reference
within its ±12% and the temperature tilt described below.

## Reference rework

These failures were met while the reference was rebuilt for the skewed
corners, mismatch and restart (block runs of `benches/iref.sp` and scratch
copies of it, tt unless stated).

- I_ref moved about 0.8% per mV of nfet threshold at the skewed corners.
  The kit scales its corner shift of vth0 by a width factor (1.45 at
  w = 0.5 um against 1.09 at 2 um), and the loop gains about 4% per mV of
  uncancelled threshold. The exponent devices are now two same-width pairs,
  Q3 with Q11 (0.5 um) and Q9 with Q10 (2 um), each entering the loop with
  opposite signs. I_ref now stays within -11.8% to +7.6% of tt over the
  locked corners and the crossings.
- With one unit length everywhere, I_ref rose 10 to 18% from 27 C to 70 C,
  because once the thresholds cancel nothing offsets the rise of the
  specific current. Q9's unit is now longer than Q10's, each inside one
  model bin; a step across a bin boundary moved the tilt unpredictably.
- After the areas of Q2, MP1 and MP2 were raised the start took 600 to
  1800 us and rang, because the gate area on node a made the loop's negative
  path lag. The output copy now takes its gates from its own diode on b's
  side, which brought the start back to 220 to 290 us at tt. This is still
  above the plan's 150 us at ss, 1.6 V, 0 C (321 us there).
- A leakage pull-up on k, sized between the sense device's leakage and its
  sensed current, looked right only because ngspice's gmin showed 2 pA
  everywhere. A short pfet leaks 2 pA at ss, 1.6 V, 0 C and 69 nA at ff,
  2.0 V, 70 C, four decades apart. It was replaced by MSUT, a pfet from p to
  k with its gate on b, which lifts k while p - b exceeds a pfet threshold,
  that is while the loop carries no current.
- Sensing the loop current at a alone gave no restart after b was pulled
  low, because a keeps about 0.35 V for milliseconds. MSUB, gated by b, now
  lets the sense act only once b is up.
- A sense through a replica driven from b terminated the kick too slowly and
  overshot; a kick as a source follower into b never handed over to the
  loop, because a rose with b and Q2 held g low; a comparison of Q9's
  current against the Wilson current latched on at 300 nA, because the kick
  itself breaks their equality. All three were dropped.
- A VDD dip to 0.4 V for 50 us leaves the block run's loop half charged
  (b near 0.7 V, p near 1.2 V) with its current decaying, because p - b is
  then below MSUT's threshold and a's retained charge reads as current. This
  is not fixed in the block: its iref bench shows no recovery within 1 ms
  at most corners. In the macro, the brownout bench (tt) recovers in 1.17 ms.
- The kick still overshoots 1.7 to 4.8 times the final current (3.2 times
  at tt), against the plan's 20%, and the start-up branch draws about 0.8 nA
  running, against 0.5 nA. A 1/100 MSUP removed about 0.48 nA but delayed
  the kick's end and was not carried through.

## Layout

- A guard-ring cell was missing from the GDS, because after `load` Magic
  leaves the edit box in the last cell loaded and the first placement was
  refused. The script creates the top cell first and resets the box.
- 440 metal 1 spacing errors came from via pads placed off their contacts,
  because the generator centres the whole device, not its gate. The script
  reads the gate's centre from the generated cell.
- Metal 3 spacing errors in the notches between via pads came from pads
  taller than the 0.30 um tracks. The tracks are now 0.34 um wide.
- The first extracted core ran 28% slow at tt (7.66 against 10.62 kHz):
  rows in the tall MIM shelf had drops about 25 um long, sch carried 42 fF
  and ramp 126 fF, 84 fF of it metal 4 over the MIM plate. Rows now hang from
  the top of their shelf, the nets that slow the loop take the nearest
  tracks, the MIM's top-plate contact covers 5% of the plate, and the switch
  cascodes sit beside the switches.
- ss_2v0_70c stayed under 6 kHz (5.75 kHz) on the extracted core because
  ilimp carried 42 fF with the Schmitt's top-limit unit in the bank's array.
  That unit and its clamp now stand beside the Schmitt (14 fF, 6.03 kHz).
- MIM spacing errors (capm.11, capm.2b) came from a channel track within
  1.2 um of the bottom plate. The MIM now stands 1.5 um above its shelf.

## Window made of a pfet and an nfet gate voltage

With the window set by XNfh, the drift bench gave 17.85% (9.41, 10.17 and
11.23 kHz at 0, 27 and 70 C). fbh is now taken from fbl through a pfet diode
(XPfd, 2/8 um) up to fbt and an nfet diode (XNft, 18/2 um, on an eighth-unit
sink) back down, so the rail difference is a pfet V_SG less an nfet V_GS. At
a fixed 2.5 nA the pfet falls by about 2.2 mV/K and a wide, starved nfet by
about 1.6 mV/K, and the narrow, long pfet brings its slope down to the
nfet's. The two same-type differences at the Schmitt add about +13 mV from 0
to 70 C, which the rail difference's own slight fall takes up. With the first
sizing (XPfd 1.5/8 um, XNft a follower from vdd) the quasi-static window at
tt, 1.8 V was 0.457, 0.459 and 0.461 V at 0, 27 and 70 C, and the drift bench
gave 1.90%.

XNft was first a source follower with its drain on vdd. Its DIBL raised fbh
with the supply, and the supply span grew from 6.54% to 7.06%. As a diode
from fbt its drain sits one V_GS above its source at every supply, and the
span is 6.79%. The drift bench then gives 1.80% (10.09, 10.23 and 10.05 kHz at
0, 27 and 70 C).

The skewed corners now move the window against the reference. The window is
+13% at sf and -13% at fs (fixed currents, 27 C), while the old one was -9.2%
and +8.7%, so the crossings that were worst for the old window give 10.46 kHz at
sf_1v6_70c_mimlow and 10.00 kHz at fs_2v0_0c_mimhigh.

Note that this window needs a flat reference. A reference that falls by about
20% from 0 to 70 C, as the previous entry proposed, would now put the drift
near 20% again.

## Drift came back with the follower rails

With the reworked loop and the rebuilt, nearly flat reference, the drift
bench gave 17.85% (9.41 kHz at 0 C, 11.23 kHz at 70 C, schematic, tt),
over the 8% row, because the window had become one nfet gate voltage. Two
fixes were tried in parallel. Tilting the reference down (Q10's unit to
2.05 um, Q9 to 35 units of 2 x 14 um, Q3 to 8 units) gave 0.80%, but the
reference then started 2 to 5 times slower (t_start 682 us at tt) and was
not taken. The window is instead a pfet V_SG less an nfet V_GS (XPfd and
XNft in slato_bank), whose slopes cancel: 1.80% on the schematic and 4.24%
on the extracted core.

## Extracted core ran 23% slow

On the first extraction of the reworked loop the macro ran at 7.85 kHz at
tt against 10.23 kHz on the schematic (6.03 and 9.56 kHz at ss_2v0_70c and
ff_1v6_0c), below the 8.5 kHz floor of f_typ. The loop's nodes (sch, osc,
oscb, ilimp, ilimn, vfbn, vfbp) carry 20 to 35 fF of wiring each and are
driven by unit currents, so the turn delays grew by about 30% of the period
at every corner alike. Routing the loop nets first or leaving empty tracks
between them did not lower the capacitance. The timing capacitor is now
sized on the extracted core, 24 um x 24 um instead of 29 um x 29 um, which
gives 10.16 kHz at tt (7.80 and 12.42 kHz at ss_2v0_70c and ff_1v6_0c). The
delays are then a larger share of the period, which is why the supply span
grew from 6.8% on the schematic to 12.2% on the extracted core.

## Brown-out pull reached no node on the extracted core

The brownout bench pulled `xmacro.xcore.xiref.b`, a name that exists only
in the schematic, so on the extracted core the pull nfet floated and the
run reported a recovery of 0.05 ms. The deck now also pulls `xiref_b`, the
line's label in the top cell, and `slato.measure brownout` fails a run whose
clk period across the event stays within 5% of the settled one.

## Power-down fault missed on the extracted core

Once the macro's rows ran on the extracted core, the planted power-down fault
(the start-up's cut-off gate on vdd) was no longer caught: the sign-off run
reported no i_pd item going from pass to fail. The patch changes
analog/slato_iref.sp, but the rows simulate the layout drawn before the patch,
so the fault never reached them. The fault now rebuilds the layout from the
patched netlists (`build = "make layout"`), and its i_pd run gives 98 to
177 nA over the five corners against the 20 nA limit.

## Mismatch on the extracted core

The mismatch runs of the macro on the extracted core (`signoff sim
signoff/slato.toml osc --corner tt --samples 30`, and again with `--seed
1000`, capacitor 24 um x 24 um) gave:

| Draw | f range (kHz) | f sigma (kHz) | sigma/nominal |
|---|---|---|---|
| project seeds | 8.83 to 11.79 | 0.634 | 6.2% |
| `--seed 1000` | 9.30 to 11.64 | 0.616 | 6.1% |

With the reference's restart trigger (see Restart after a supply dip) the
same runs gave 0.580 kHz (9.27 to 11.67 kHz) and 0.604 kHz (8.98 to
11.49 kHz) around 10.17 kHz. All four are within the 0.7 kHz aim (the first
cut gave 0.956 and 0.798 kHz). On the version with the one-shot and the dip
reset (commit 8bce73d) the project's seeds gave 0.471 kHz in the whole
sign-off and `--seed 1000` gave 0.481 kHz (`signoff sim`, single run).

The share of each block is estimated from block runs, not from macro runs
with mismatch on one block at a time, which the sign-off command does not
offer. The reference's own sigma in its block runs is 5.06% and 4.12% on the
two draws (`doc/reference_sizing.md`, Offset sensitivities and mismatch),
and the frequency follows I_ref one to one, so the reference gives about 66%
and 46% of the frequency's variance. The rest, about a third to a half,
comes from the bank's mirrors (the charge and discharge copies and the
Schmitt's limit units) and the Schmitt's window. Within the reference, Q2,
Q10 and Q11 give 62% of its variance, and MP1 and MP2 20%.

## Schmitt output clamped below the supply

The clamp is in the design. It was first kept out, as the last paragraph
says, and went in once a short disable no longer left the reference creeping
(see Short disable left the reference creeping).

The cause recorded above (the Schmitt output and ptop droop from VDD before
the Schmitt regenerates at V_H) was taken on by holding ptop, and with it the
high level of sch, below the supply. The figures in this entry come from
single-bench `signoff sim` runs on the extracted core unless marked
schematic. Spans are from the supply bench at tt (1.6, 1.8 and 2.0 V, 27 C).
Figures at 0 and 70 C alone come from scratch runs of the osc deck at tt,
1.8 V, with the loop's nodes saved, not from the drift bench.

The first clamp was a 1/0.5 um pfet from ptop to vss with its gate on vfbp, so
that ptop stayed near vfbp plus a pfet V_SG. The Schmitt's rows, the rail
followers and the top limit array were also reordered in shelf 9 to sit next
to the loop inverter. With the 24 um capacitor the span fell from 12.2% to
3.41% (12.37, 12.15 and 11.96 kHz), and to 1.41% on the schematic. The shorter
delays raised the frequency, so the capacitor was enlarged: 26 um gave 2.92%
at 10.85 kHz and 27 um gave 2.71% (10.43, 10.27 and 10.15 kHz; 1.00% on the
schematic). The same clamp on the old placement gave 5.60% (9.64, 9.38 and
9.11 kHz), so the reordering is kept. It cut the extracted wiring of sch from
31 to 22 fF, osc from 36 to 21 fF, ilimn from 29 to 16 fF and vfbn from 35 to
21 fF. The drift bench then gave 11.86% (9.71 kHz at 0 C, 10.93 kHz at 70 C),
against 4.24% before. vfbp falls with temperature faster than the stack's
headroom does. On the schematic at 70 C ptop peaked at only 1.32 V, the
starved pull-up let the Schmitt trip early, and the ramp turned at 0.70 V
against 0.85 V at 0 C. The gate on vfbp also left a path in power-down, where
vfbp is low and XPoffl holds ptop at vdd. That path was found by reading the
netlist and was not simulated.

The clamp's gate was then moved to a node that follows the trip. Scratch runs
on the schematic with the 27 um capacitor, with the clamp's drain on vss (the
fbh clamps stood in the bank), gave:

| Clamp gate, size | f at 1.6, 1.8, 2.0 V (kHz) | Span | f at 0 and 70 C (kHz) | Change, 0 to 70 C |
|---|---|---|---|---|
| none | | | 11.43, 11.36 | -0.6% |
| vfbp, 1/0.5 um | 13.17, 13.09, 13.03 (supply bench) | 1.00% | 12.18, 14.24 | +15.8% |
| fbh, 1/0.5 um | 13.12, 13.05, 13.00 | 0.96% | 12.49, 13.52 | +7.9% |
| fbh, 0.42/2 um | 12.49, 12.41, 12.38 | 0.89% | 12.01, 12.64 | +5.1% |
| ramp, 1/0.5 um | 12.66, 12.59, 12.54 | 0.99% | 12.06, 13.00 | +7.4% |
| ramp, 0.42/2 um | 12.31, 12.23, 12.18 | 1.02% | 11.82, 12.40 | +4.7% |

With its gate on the ramp, XPclamp holds ptop one weak pfet V_SG above the
ramp. The clamp and the stack see nearly the same V_SG, and the 0.42/2 um
clamp is about 1/46 as strong as the 12/0.5 um and 8/0.5 um stack. It
therefore hands its current to the stack as the nfet stack starts to pull, and
the trip still comes at about one unit. Its drain is on enb rather than vss,
because enb is high in power-down, where ramp is clamped low and ptop is at
vdd. On the extracted core with the 27 um capacitor, the 0.42/2 um clamp gave
2.48% (9.88, 9.74 and 9.63 kHz) and 9.44 and 9.82 kHz at 0 and 70 C, and a
0.42/4 um clamp gave 2.75% (9.82, 9.65 and 9.55 kHz) and 9.39 and 9.70 kHz.
The 0.42/2 um clamp is kept, and the capacitor is 26.5 um x 26.5 um (1.40 pF,
1.15 pF before) to bring tt back to 10 kHz. The bank is unchanged.

| Bench | Corner | Figure | Row |
|---|---|---|---|
| supply | tt | 2.56% (10.16, 10.01 and 9.90 kHz) | supply_span, at most 5%: met |
| supply, schematic | tt | 1.07% (12.72, 12.64 and 12.59 kHz) | supply_span: met |
| osc | tt | 10.01 kHz, 111.0 nW | f_typ, power, power_stretch: met |
| osc | ss_2v0_70c | 8.22 kHz | f_corners, 6 to 16 kHz: met, inside 6.3 to 15.2 kHz |
| osc | ff_1v6_0c | 11.60 kHz | f_corners: met, inside 6.3 to 15.2 kHz |
| osc | the 24 crossings of `signoff/crossings.toml` (see Crossings) | 7.90 kHz (sf_2v0_0c_mimhigh) to 12.81 kHz (fs_1v6_70c_mimlow) | cross_f, 6 to 16 kHz: met |
| drift | tt | 4.14% (9.70, 9.90, 10.01, 10.12 and 10.10 kHz at 0, 15, 27, 45 and 70 C) | f_drift, at most 8%: met |
| pd | ff_2v0_70c | 1.49 nA | i_pd, at most 20 nA: met |

The clamp draws the top limit's unit while the output is high and the unit and
its boost while it is low, so the macro draws 111.0 nW at tt against 105.7 nW
before. The core passes DRC and LVS (`signoff run signoff/slato_core.toml
--only drc,lvs`) at 32,986 um².

The other rows were rerun on the extracted core with the clamp:

| Bench | Corner | Figure | Row |
|---|---|---|---|
| osc | ss_1v6_0c, ff_2v0_70c | 8.69 kHz, 12.04 kHz | f_corners: met |
| wake | tt, ss_1v6_0c, ss_2v0_70c, ff_1v6_0c | 0.69, 0.91, 0.65 and 0.67 ms, no early edge, no runt | wake, early_edges, runts: met |
| wake | ff_2v0_70c | no figure | wake, early_edges, runts: not measured |
| wake | sf_2v0_70c_mimhigh, fs_1v6_0c_mimlow | 0.60 and 0.73 ms, no early edge, no runt | cross_wake, cross_early_edges, cross_runts: met |
| brownout | tt, ff_2v0_70c | dip 1.04 and 0.66 ms, pull 0.40 and 0.37 ms | brownout_dip, brownout_pull: met |
| brownout | ss_1v6_0c | no figure (clock back within 5% 1.75 ms after the dip) | still open |
| ramp | tt, ss_1v6_0c | runts 4 and 1 (5 and 2 before) | ramp_runts: still open |
| ramp | ff_2v0_70c, sf_2v0_70c_mimhigh, fs_1v6_0c_mimlow | runts 8, 6 and 2 (no earlier figure recorded) | ramp_runts: still open |

The wake run at ff_2v0_70c fails its own check on the second enable, which
comes 30 us after the disable. The reference restarts with little current, so
clk runs at 96, 115, 105, 97, 91, 87, 85, 84 and 83 us, and clk_ok rises while
the periods still fall. The first period after it (91.1 us) lies 7% from the
median (85.1 us), over the bench's 5%. The design before the clamp, run on the
same bench and corner, showed the same slow recovery (126 down to 91 us) and
passed at 4.3%, just inside the 5%. With the clamp's drain on vss instead of
enb the same run also fails (88.8 us against 84.4 us), so the drain is not the
cause. This is the reference's restart after a short power-down, the same
cause as the brown-out at ss_1v6_0c, and it is not fixed here. The iref and
schmitt benches and the whole sign-off were not run with the clamp.

The clamp was then run together with the reference's restart (see Restart
after a supply dip), on the extracted core: supply span 2.47% (10.16, 10.02
and 9.91 kHz), osc 10.02 kHz and 112.7 nW at tt, brown-out at ss_1v6_0c
0.99 ms (dip) and 0.40 ms (pull). The wake bench at ff_2v0_70c still failed
on the re-enable 10 ns after osc_en fell, with a clk_out period of 91.7 us
against 84.9 us of clk (8.0%). On the schematic the same run passed, but that
wake took 0.91 ms, against 0.45 ms for the restart alone on the extracted
core. The clamp was therefore kept out of the design at that point: the wake row
at ff_2v0_70c is met without it, and a met row may not be given up for
another. The supply
span stays at its figure without the clamp and is listed in
`signoff/pending`. This was the third recorded attempt at the span (the
first cut gave 24.0%, the boosted Schmitt 6.5% on the schematic and 12.2%
extracted). The likely cause of the wake failure is the reference's slow
settling after a short power-down, which both designs show. With the shorter
loop delay the period follows the reference current more closely, so the
same settling moves the period further.

The cause was then found and fixed in the reference's power-down clamps (next
entry), and the clamp went in with that fix.

## Short disable left the reference creeping

The wake failure at ff_2v0_70c with the Schmitt clamp came from the re-enable
10 ns after osc_en fell. A scratch copy of the osc deck (schematic,
ff_2v0_70c, the blocks wired as in slato_core with a 0 V source in the
reference's output, en from an ideal source, low for 10 ns at 1.2 ms) showed
it without the clamp too:

- MCLP, gated by en itself, lifted p by about 0.08 V within the pulse, and
  enb, which the 0.5/2 um inverter swings fully in a few ns, let MCLA, MCLB
  and MCLG pull a, b and g down by 0.07, 0.15 and 0.06 V. XPoffb lifted vbp
  by 0.1 V, and the bank's clamps on enb dropped fbh from 0.68 to 0.08 V.
- The loop was left with every current at about a fifth (I_ref 0.95 nA
  against 5.36 nA), all nodes lower together. Neither start-up trigger
  fires in that state: p - b stays under MSUT's threshold, and the Wilson
  current is not behind Q10's. The loop crept back over about 1.2 ms, and
  osc ran at 108, 195, 228, 169, 129, 103, 87, 77 and 70 us against 60 us.
- Leaving a unclamped, so that the restart would see a charged a, made it
  worse (107, 226 and 304 us): s fell only to 1.77 V, because g was low and
  MSUG blocked the sense.

The fix makes any low pulse on en a whole power-down. MINV now lifts enb
through a strong pfet within a 10 ns pulse and lets it fall through four S
units in series (0.5/20 um each), so every clamp on enb stays on long enough
to finish. MENS inverts enb into ens, which now drives MCLP, MSUS and MSUH.
With a 1.5/0.5 um pull-up and no added capacitance the same run showed the
10 ns pulse as a restart from zero, with the same periods as the first
enable (93, 38, 38, 45, 53, 59, 62, 64 and 63 us against 31, 26, 30, 39,
47, 55, 60, 63 and 63 us). That stretch lasted only about 200 ns at 1.6 V,
0 C, too short there (see Reference block bench at the crossings), so MCEN
(8/8 um, about 0.55 pF) now loads enb and MINVP is 4/0.5 um: the stretch is
about 630 ns at tt after a 10 ns pulse.

The first version also moved the bank's XPoffb and XPoffl to ens. With the
Schmitt clamp in, the reference then never started (0.03 nA): XPclamp drains
into enb, XPoffl still held ptop at vdd, and the clamp's current held enb
high against the weak pull-down. XPoffb and XPoffl stay on en. A short pulse
there lifts vbp and ilimp for the pulse's length while the reference
restarts anyway.

In the layout, the four new units first stood in the start-up nfet row,
which was split over two shelves, and the extraction reported enb and vss
shorted. The cause inside the drawing script was not found. In the
limiter's rows the core passes LVS, at 135 um x 263.7 um.

Single-bench runs on the extracted core with the first stretch (1.5/0.5 um
pull-up, no MCEN) and the Schmitt clamp (`signoff sim ... --out build/run_s_*`):

| Bench | Corner | Figure | Row |
|---|---|---|---|
| wake | tt | 0.69 ms (0.57, 0.50, 0.69, 0.67), no early edge, no runt | wake: met |
| wake | ss_1v6_0c | 0.90 ms (0.77, 0.53, 0.90, 0.90), no early edge, no runt | wake: met |
| wake | ff_2v0_70c | 0.42 ms (0.34, 0.29, 0.42, 0.39), no early edge, no runt | wake: met |
| supply | tt | 2.53% (10.19, 10.05 and 9.94 kHz) | supply_span, at most 5%: met |
| osc | tt | 10.05 kHz, 112.3 nW | f_typ, power, power_stretch: met |
| osc | ss_1v6_0c, ss_2v0_70c, ff_1v6_0c, ff_2v0_70c | 8.72, 8.22, 11.66 and 12.08 kHz | f_corners: met |
| brownout | ff_2v0_70c | dip 0.75 ms, pull 0.40 ms (with the measurement fixed, next entry) | brownout_dip, brownout_pull: met |

With MCEN and the 4/0.5 um MINVP, the whole sign-off of commit 760c32b
(extracted core) gave wake 0.42 to 0.91 ms at the five locked corners and
0.57 and 0.81 ms at the two skewed crossings, with no early edge and no
runt; the supply span 2.35%; i_pd at most 1.51 nA; 10.06 kHz and 113.4 nW
at tt; and 8.24 to 12.11 kHz at the locked corners. A scratch deck of the
block alone with a 10 ns pulse on an ideal en gave a stretch (enb above
half the supply after the pulse) of 629 ns at tt, 751 ns at ss, 1.6 V,
0 C and 587 ns at ff, 2.0 V, 70 C, with p within 30 mV of the supply and
b at vss by its end.

## Brown-out dip read as undisturbed

The brownout bench at ff_2v0_70c on the core above gave no figure: "dip: clk
runs on undisturbed through it". The dip started 36 us after a rising edge
of clk, and clk, high when the supply came back, rose with it 87 us after
that edge, within 5% of the settled 84 us. The measurement took that one
period as proof of an undisturbed clock, though the periods after it were 18,
4, 5, 5, 7, 10, 17, 31 and 57 us. `slato/measure.py` now reports an
undisturbed clock only when the spanning period and every later period lie
within 5%, and a generated case (`brownout_dip_edge_in_step`) keeps that
record shape in the tests. The same record then gives a dip recovery of
0.75 ms.

## Fast first periods after the supply ramp (finding F7), further attempts

The ramp bench counts clk pulses shorter than 80% of the settled one between
the reset's release at 1.2 V and clk_ok. With the stretch and the Schmitt
clamp in, on the extracted core, the first pulses at ff_2v0_70c were 25 to
31 us high against a settled 39 us. A probe of the extracted core in a
scratch deck (ff_2v0_70c, VDD ramped to 2.0 V in 1 ms, en following it)
shows the cause in the loop. The kicks end at about 1.24 V with every node
slightly below its final value. g then overshoots first, and b follows, 30 mV
over its final 0.822 V at 0.95 ms, and the excess decays over about 500 us.
The same deck with VDD held at 1.4 V from 0.7 ms shows the same overshoot
(b 55 mV over), so it is the loop's own response after the kick, not the
climbing supply. Node a, with about 3.7 pF on it, lags b, so right after the
kick the negative path through a and Q2 has not caught up.

| Attempt | Ramp runts, extracted (tt, ss_1v6_0c, ff_2v0_70c, sf_2v0_70c_mimhigh, fs_1v6_0c_mimlow) | Other effect | Kept |
|---|---|---|---|
| None (stretch and clamp) | 4, 1, 8, 6, 2 (single runs of the clamp alone, above) | | |
| MCG 16/16 um (about 2.2 pF on g) | 2, 0, 7, 6, 0 | wake at tt and ff_2v0_70c gave no figure: the second enable settled from slow periods (89, 123, 130, 122, 113, 106 us at tt), and clk_out's period after clk_ok lay 6% off; wake at ss_1v6_0c 1.03 ms | no |
| MCG 10/10 um and the first kick through its own 24-unit string ahead of MSUL (half the kick current) | 2, 0, 8, 7, 0 | wake at ss_1v6_0c 1.11 ms, at tt 0.84 ms | no |
| Capacitors added to scratch copies of the extracted netlist (ff_2v0_70c ramp) | g + 1 pF: first pulses 114, 109, 107% (none short); b + 2 pF: 87 to 96%; b + 4 pF: 91 to 97% | at tt, with the enable stepped at constant VDD, g + 1 pF gave periods up to 186% of the settled one and b + 2 pF or 4 pF down to 69 to 73%; b + 2 pF still gave 74% at sf_2v0_70c_mimhigh in the ramp | no |

On the schematic the same changes looked better than on the extracted core:
MCG 16 gave no short pulse at any of the five ramp corners, and the split
kick with MCG 10 gave 91 to 96% at ff_2v0_70c and sf_2v0_70c_mimhigh. Each
change that slows g or b enough to stop the overshoot in the ramp leaves
the loop settling from the other side after a constant-supply enable, where
the wake rows need clk_out's periods within 5% four periods after clk_ok.
The loop settles over 0.5 to 1 ms in both cases, with its currents at nA on
several pF. The ramp_runts row stays open with these attempts; a kick whose
end is tied to the loop's final current, or a faster loop, is the next step.

Two more probes of the ramp on scratch copies of the extracted core, with
the reference's one-shot of the later section (Kick ended on the charge
left on node a) in: four more MSUC units in parallel, so that the kick ends
on a lower a, gave first high and low phases of 57, 63, 69 and 77% of the
settled ones at tt and 53, 56, 56 and 60% at ff_2v0_70c (54, 60, 65 and 73%
at tt without them). With MSUJ's gate tied to vss, so that the restart never
kicks, the ramp at ff_2v0_70c gave 48, 51 and 53%, and at tt the same as
with it: the restart is not what overshoots. A block probe at tt shows the
mechanism: when the kick ends, about 58 us after the enable, b stands 0.1 V
above its final value and p 0.16 V below it, while a has reached 98% of its
final voltage. MP2 keeps charging b, Q3 lifts g, and the loop runs at three
times its current until a, whose 3.7 pF recharges only through Q11, takes Q2
far enough to pull g back, over about 300 us.

## Reference block bench at the crossings

`make crossings` ran the iref bench (schematic, the block alone) at the 22
MIM crossings. With the first stretch (MCEN absent, MINVP 1.5/0.5 um), the
10 ns re-enable left the current at -99% 1 ms later at every 1.6 V, 0 C
crossing. At sf_1v6_0c_mimlow the stretch lasted about 200 ns, and MCLB and
MCLP left b at 0.54 V and p at 1.23 V, so p - b (0.68 V) stayed under
MSUT's threshold, g stayed low, and neither trigger fired. MCEN (8/8 um,
about 0.55 pF on enb) with a 4/0.5 um MINVP makes the stretch about 630 ns
at tt (p then reaches 1.77 V and b 0 V), and the same bench then recovers
in 156 to 449 us at those four crossings (current within 0.3%).

The same run shows the b pull at 1.6 V, 70 C still recovering after 1 ms
in the block alone: -24% at sf_1v6_70c, -53% at fs_1v6_70c, -64% at
ss_1v6_70c and -11% at ff_1v6_70c (current 1 ms after the pull against its
final value). This is the block without the bank and its load. The
macro's brownout bench on the extracted core then gave, at ss_1v6_70c_mimlow
and fs_1v6_70c_mimlow, dip recoveries of 1.26 and 1.63 ms and pull
recoveries of 1.82 and 1.53 ms (whole sign-off of 760c32b), against 1.2 ms,
so both crossings were added to the brownout rows, where they stand open.

A probe of the block at ss_1v6_70c_mimlow (the bench's deck with the loop's
nodes saved) shows why. After the pull, MSUT's kick runs for about 35 us
and ends with the current at 0.65 nA, because a still holds 0.35 V from
before the pull and MSUC reads that charge as current as soon as b is up.
The loop is then left with every branch at about a fifth, and the restart's
s falls only to 1.03 V at 1.6 V: the Wilson current stays at about 0.8 of
Q10's, above the trigger's 0.7. A restart inverter with a 2/1 um MSUV and an
S-unit MSUW, to trip with s higher, changed nothing (pull -30%, -53%, -66%
and -11% at the four 1.6 V, 70 C crossings, and s then fell only to
1.40 V), and was not kept. A sense that reads the Wilson current itself
rather than the charge on a was named as the next step; the fix taken instead empties a at the start
of every kick (next section).

## Kick ended on the charge left on node a

The probe above showed the cause of the slow restarts at 1.6 V, 70 C: node
a keeps its charge after a pull on b or a supply dip, and MSUC, which reads
a, ends the kick as soon as b is up, with the loop at a fifth of its current.
Probes of the block alone (scratch decks with the bench's pull at 0.6 ms and
dip at 2.0 ms, schematic, the enable buffer on a steady supply; recovery as
the last time the current lies outside 5% of its value 10 us before the
pull, which at these corners is itself still up to 3% from its final value):

| Version | ss_1v6_70c pull / dip | fs_1v6_70c pull / dip | Note |
|---|---|---|---|
| Before | over 1370 us (-66% 1 ms later) / 914 us | over 1368 us (-54%) / 661 us | |
| MSUB as 2 and 4 S units in series (kick held until b is higher) | -50% and -18% 1 ms after the pull | -28% and -7% | not kept: still creeps |
| Empty a while k is high through a one-shot (MSOA, MSOD) | 416 us / 754 us | 512 us / 325 us | the pull is fixed |
| and on k2 too (MSOB), restart pulse from four S units | 420 us / 657 us | 320 us / 338 us | |
| k2 emptying a directly, no one-shot | 421 us / 773 us | 320 us / 353 us | not kept: the loop is left at a third of its current with no kick |

In the first one-shot, 0.5/20 um devices on k added about 0.2 pF there, and
the kick's start after the pull took 60 us instead of a few, because MSUT
lifts k with a few nA. With 0.5/4 um devices the clean start's overshoot at
tt rose from 3.2 to 3.6 times the final current (block, schematic), and the
wake bench on the extracted core failed at tt: after the 10 ns re-enable,
clk_out's first period after clk_ok was 105.4 us against 99.9 us.

On the extracted core, with the enable buffer on the dipping supply, the dip
still gave 1.60 ms at fs_1v6_70c_mimlow and 1.21 ms at ss_1v6_70c_mimlow
(`signoff sim`, single runs). A copy of the run with the reference's nodes
saved showed no restart: as the supply came back, the pfet junctions on s
lifted it from 0.44 to 0.89 V, above the restart inverter's trip, while the
Wilson current stayed near 0.7 of Q10's, so s then sat near balance. In
copies of the extracted netlist at fs_1v6_70c_mimlow, 0.14 pF on s (MCS)
with a restart inverter that trips higher (MSUV 2/1 um, MSUW one S unit)
made the restart fire, and the clock was back at its period about 0.5 ms
after the dip; the capacitor alone left s at 0.76 V and k2 at 0.01 V, the
inverter alone s at 0.82 V and k2 at 0.08 V. With both in the design (MSUW
two S units, trip 0.72 to 0.82 V at 1.6 V, 70 C) the dip took 0.52 ms at
fs_1v6_70c_mimlow but 1.20 ms at ss_1v6_70c_mimlow, where s again sat at
balance (0.78 V, k2 0.14 V). With the one-shot of the next paragraph the same
run at ss_1v6_70c_mimlow gave 0.77 ms; why the restart fired there then was
not probed.

Pulling enb up through a capacitor to vdd as the supply returns (0.55 pF
moved to vdd, or 1.25 pF added) lifted enb only to 0.6 V for about 2 us,
too little to clamp the reference, and was not kept.

The second version recharged ko through a pfet gated by k. It turned on
while k was still about a volt high at the end of the kick, so a was emptied
a second time as the kick ended: at ff_2v0_70c on the extracted core the
first clk periods after the enable were 7, 10 and 16 us (a rose to 0.49 V,
against 0.35 V 0.3 ms later), and clk_out's period after clk_ok lay 22% off.
ko is now pulled up by four pfet S units, cut by enb in power-down, against
MSON or MSOM, so it comes back only once k and k2 are under an nfet
threshold, where MSOA, half of MSON by aspect ratio, is well off. MSON is
0.42/0.5 um and MSOA 0.42/1 um, which brought the clean start's overshoot at
tt back to 3.1 times (3.2 before any one-shot); at ff, 2.0 V, 70 C the final
current is unchanged to 0.01%.

With these changes the wake bench at tt failed on the extracted core:
after the 10 ns re-enable the first clk periods were 59 and 88 us (65 and
93 us at commit 4cda60c), the loop then settled from the slow side, and
clk_out's first period after clk_ok was 104.8 us against a median of
99.8 us, just over the bench's 5%. Scratch copies of that run without MCS,
or with MSON's and MSOA's gates off k, gave the same 60 and 89 us, so neither
was the cause, and MSOE, which empties ko within the enable stretch, did
not change it either; the cause was not found. A fifth MSUC unit, which
ends the kick a little earlier, gave 65 and 94 us and clk_out's periods
within 5%, and is in the design.

Single runs of this version on the extracted core (`signoff sim ...
--samples 0`, one corner a run):

| Bench | Corner | Figure |
|---|---|---|
| wake | tt | 0.693 ms (four enables 0.584, 0.502, 0.693, 0.680), no early edge, no runt |
| wake | ss_1v6_0c | 0.917 ms, none, none |
| wake | ss_2v0_70c | 0.642 ms, none, none |
| wake | ff_1v6_0c | 0.677 ms, none, none |
| wake | ff_2v0_70c | 0.419 ms, none, none |
| wake (crossings) | sf_2v0_0c_mimhigh | 0.807 ms, none, none |
| wake (crossings) | fs_1v6_70c_mimlow | 0.568 ms, none, none |
| brownout | ss_1v6_70c_mimlow | dip 0.768 ms, pull 0.472 ms |
| brownout | fs_1v6_70c_mimlow | dip 0.395 ms, pull 0.690 ms |
| brownout | tt | dip 1.372 ms (missed), pull 0.654 ms |
| brownout | ss_1v6_0c | dip 1.592 ms (missed), pull 0.855 ms |
| brownout | ff_2v0_70c | dip 0.768 ms, pull 0.751 ms |
| ramp | tt, ss_1v6_0c, ff_2v0_70c, sf_2v0_70c_mimhigh, fs_1v6_0c_mimlow | runts 7, 4, 10, 9, 5 |

The two 1.6 V, 70 C crossings were met, but the dip at tt and at ss, 1.6 V,
0 C, met at commit 4cda60c with 0.96 and 1.01 ms, was now missed (next
section).

## Supply dip at tt and ss, 1.6 V, 0 C

After the dip the clock came back slow at both corners (first periods 288,
262 and 178 us at tt, 417, 556 and 286 us at ss_1v6_0c) and crept back over
more than a millisecond. Copies of the runs with the reference's nodes saved
showed no kick at all: b and p came back within 0.2 V of each other, so MSUT
stayed off, and s, which MCS slows and the dip had pulled down with the
supply, sat at 0.87 V at tt and 0.89 V at ss_1v6_0c. There k2 stayed at
0.16 to 0.23 V and at 0 V: the restart inverter, a pfet against a weak nfet,
trips under vdd less a pfet threshold, lower at 0 C. Probes on copies of the
extracted netlists (recovery read as the bench does, 5% of the period
before the dip):

| Change | tt | ss_1v6_0c | ss_1v6_70c_mimlow | fs_1v6_70c_mimlow |
|---|---|---|---|---|
| none | 1.37 ms | 1.59 ms | | |
| MSUW as four S units (inverter trips higher) | 0.70 ms | 1.58 ms | | |
| a fourth MSUR string (trigger at a higher ratio) | 0.66 ms | | | |
| both | 0.68 ms | 1.60 ms | | |
| MCS removed | 1.38 ms | 1.59 ms | 0.68 ms | 0.37 ms |
| MCS removed, MSUW as four S units | 1.37 ms | 1.58 ms | 0.74 ms | 0.39 ms |

None of these reached ss_1v6_0c, where the loop's currents are smallest and
the sense cannot tell a creeping loop from a settled one in time. The dip is
now met by a reset of its own (reference sizing, Start-up and power-down): a
node bh holds the supply's level from before the dip, and once vdd falls
well under it a pfet lifts bd, which empties a, b and g as a power-down
would. With a standard pfet for MBP, appended to copies of the extracted
netlists without junction areas, the dip took 0.45, 0.39, 0.53, 0.46 and
0.70 ms at tt, ss_1v6_0c, ss_1v6_70c_mimlow, fs_1v6_70c_mimlow and
ff_2v0_70c. Drawn and extracted, the same circuit still missed ss_1v6_0c
(1.57 ms): there bh sat 0.34 V under vdd, not 0.16 V, and at 0.8 V under bh
the standard pfet lifted bd by only 0.44 V in 50 us. A low-threshold pfet
for MBP (sky130_fd_pr__pfet_01v8_lvt, which `layout/core.tcl` now draws)
lifted bd to 0.89 V within 2 us, and the copies gave 0.45, 0.35, 0.53, 0.44
and 0.71 ms at the same corners; MCBH was then made 8/8 um so that bd's
gates take less of bh's charge.

Single runs of the final version on the extracted core (`signoff sim ...
--samples 0`, one corner a run):

| Bench | Corner | Figure |
|---|---|---|
| brownout | tt | dip 0.459 ms, pull 0.745 ms |
| brownout | ss_1v6_0c | dip 0.339 ms, pull 0.876 ms |
| brownout | ff_2v0_70c | dip 0.709 ms, pull 0.766 ms |
| brownout | ss_1v6_70c_mimlow | dip 0.546 ms, pull 0.458 ms |
| brownout | fs_1v6_70c_mimlow | dip 0.444 ms, pull 0.697 ms |
| wake | tt | 0.696 ms (four enables 0.585, 0.499, 0.696, 0.683), no early edge, no runt |
| pd | ff_2v0_70c | 1.53 nA |
| ramp | tt | 7 runts |

The dip is met everywhere with 0.49 ms or more of margin, and the pull,
which the reset does not touch, took 0.46 to 0.88 ms. The rows at the other
corners come from the whole sign-off (README, Results).

The whole sign-off of this version (commit 8bce73d, `.ci/run` on a clean
clone) gave the same brown-out figures and met every row that it met before,
with two figures moved: ramp_start at ss_1v6_0c rose from 1.34 to 1.55 ms
(limit 2.2 ms), and ramp_runts went from 2 to 8 to 4 to 10 over its five
corners. The fifth MSUC unit, which ends the kick a little earlier, and the
one-shot are the changes that act in a ramp; which of them moved the figures
was not probed.

## Crossings (make crossings)

`make crossings` ran the iref, schmitt and osc benches at the 24 crossing
corners of `signoff/crossings.toml`, on the design with the restart trigger,
the Schmitt clamp, the 26.5 um capacitor and the first enable stretch
(MINVP 1.5/0.5 um, no MCEN). osc ran on the extracted core; iref and
schmitt are block benches on the schematic. The schmitt run was repeated
after its trip points were moved to osc (`benches/schmitt.sp`), because
with the clamp sch no longer reaches mid-supply while the ramp is low and
the first run printed zeros. MCEN and the wider MINVP, added after this
sweep, act only on enb.

osc, f_khz:

| Process, supply, temperature | low MIM | high MIM |
|---|---|---|
| sf 1.6 V 0 C | 10.14 | 8.44 |
| sf 1.6 V 70 C | 10.21 | 8.48 |
| sf 2.0 V 0 C | 9.52 | 7.96 |
| sf 2.0 V 70 C | 9.96 | 8.34 |
| fs 1.6 V 0 C | 12.10 | 10.17 |
| fs 1.6 V 70 C | 12.83 | 10.78 |
| fs 2.0 V 0 C | 11.70 | 9.90 |
| fs 2.0 V 70 C | 12.44 | 10.52 |
| ss 1.6 V 0 C | 10.44 | |
| ss 1.6 V 70 C | 10.09 | |
| ss 2.0 V 0 C | 9.80 | |
| ss 2.0 V 70 C | 9.80 | |
| ff 1.6 V 0 C | | 9.75 |
| ff 1.6 V 70 C | 12.42 | 10.39 |
| ff 2.0 V 70 C | | 10.16 |

Every crossing lies between 7.96 and 12.83 kHz, inside the 6.3 to 15.2 kHz
that leaves 5% to either limit (the sweep before the clamp gave 8.07 to
12.74 kHz, and the first cut 5.97 to 17.9 kHz). The configuration keeps the
two lowest (sf, 2.0 V, high MIM, at 0 C and 70 C) and the three highest
(fs, 1.6 V, 70 C, low MIM; fs, 2.0 V, 70 C, low MIM; ff, 1.6 V, 70 C, low
MIM), and the wake rows at the skewed crossings moved to the new lowest and
highest (sf_2v0_0c_mimhigh and fs_1v6_70c_mimlow), where single wake runs
gave 0.81 and 0.56 ms with no early edge and no runt.

schmitt (the window V_H - V_L from the quasi-static sweep at 1.6, 1.8 and
2.0 V; the bench sweeps its own supply, so the corner's supply does not
enter): 0.456 to 0.480 V at sf, 0.366 to 0.390 V at fs, 0.426 to 0.440 V at
ss and 0.417 to 0.433 V at ff, within 5.3% over the supply at any corner;
0.431, 0.433 and 0.434 V at tt.

iref (I_ref 1.19 ms after the enable): 4.43 to 5.41 nA. Overshoot after the
kick 66 to 461%, t_start 191 to 482 us, power-down current at most 0.15 nA.
Its disturbance figures are in "Reference block bench at the crossings".

## Restart after a supply dip

The starting point, run again for this entry, was the reference of "Reference
rework". Its iref bench (schematic) left the current at -85.7% (tt) and
-95.8% (ss, 1.6 V, 0 C) of its final value 1 ms after the 50 us dip, and at
-84.3% and -96.6% after the 10 ns re-enable. The brownout bench at
ss_1v6_0c gave a dip recovery of 1.81 ms on the schematic. Probes on every
loop branch showed the cause. After the dip, a and g keep their charge while b
and p settle lower, so every branch carries 2 to 8% of its final current and
the loop creeps upwards with a time constant of milliseconds. In that state
the Wilson current is 0.2 to 0.6 of the current in Q10, because a is
discharging through its own diode. During a start from zero, and while
running, the Wilson current is never below Q10's.

The start-up therefore gained a second trigger. Two of Q11's eight strings
now take their drain current from a pfet diode (MSUD), and its mirror (MSUE)
pulls node s up with a quarter of the Wilson current. Three strings of two S
units on a (MSUR, about 1/6 of Q10) pull s down, so s falls when the Wilson
current drops under about 0.7 of Q10's. An inverter (MSUV, MSUW) then drives
k2, and MSUJ pulls p down through the existing limiter and cut-off. While
the kick runs, MSUX adds a further copy of Q10 (MSUY) to the pull on s, so
the kick lasts until the Wilson current is well above Q10's. MSUG, a copy of
Q9 in series with both copies, keeps a state with g low and the kick on from
holding s down. MSUH holds s at vdd in power-down.

What was tried on the way (scratch copies of `benches/iref.sp`, schematic,
unless stated):

| Try | Result | Cause |
|---|---|---|
| Copy of I_9 from p against a copy of Q10, kick into g | s low while running, I_ref +7% at ss; no trigger after the dip | After the dip I_9 is not below Q10's current; the 0.5 um copy of Q10 has its own threshold |
| Wilson current against Q10, trigger pfet from vdd onto k | No kick | With k at vdd, MSUT conducted from k back into p and held p up |
| Same, S unit pfets for MSUD and MSUE | Latched at 38 nA (+731%) in the ramp copy at ss | The S unit copy of Q10 enters moderate inversion long before Q10 and outweighs the Wilson copy at high current; MSUG now blocks that state |
| Wilson current against I_9 (Q9 unit) | s stayed near mid-supply after the dip | The ratio in the stuck state is too close to the running one |
| MSUL at 48 units | Overshoot 47% (tt) and 14% (ss), but t_start 383 and 451 us, and the b pull left -83% at tt | The kick ends in a balanced low state that creeps like the dip |
| Copy of MP1 into a while k is high | Reference did not start (0.09 nA at 1.19 ms, tt) | Q2 held g down for the whole kick |
| Kick ended by a copy of the Wilson current | Overshoot 149% (tt), 9% (ss), 314% (ff, 2.0 V, 70 C) | The kick current, and with it the stop point, grows with VDD |

On the extracted core the first sizing (two MSUR strings, 0.5/4 um inverter)
never tripped at ss_1v6_0c. s bottomed at 0.67 V against a trip point near
0.6 V, and the brownout bench gave 1.59 ms. A long MSUW (1.61 ms) did not
help, because k2 then rose too slowly. A third MSUR string gave 1.01 ms at
ss_1v6_0c but 1.24 ms at tt, where s reached only 0.78 V. MSUV at 1 um x
2 um lifts the trip point, and the brownout bench on the extracted core then
gives:

| Corner | dip_recover_ms | pull_recover_ms |
|---|---|---|
| tt | 0.94 | 0.48 |
| ss_1v6_0c | 0.98 | 0.38 |
| ff_2v0_70c | 0.52 | 0.45 |

The iref bench (schematic) of the final block:

| Figure | tt | ss_1v6_0c |
|---|---|---|
| I_ref | 5.03 nA | 4.59 nA |
| Block current without iout | 8.68 nA (8.27 nA before) | 8.14 nA |
| t_start (within 10%) | 279 us (259 us before) | 352 us (322 us before) |
| Kick overshoot | 176% (208% before) | 96% (114% before) |
| Current 1 ms after the dip | +0.7%, within 10% after 607 us | +0.6%, within 10% after 639 us |
| Current 1 ms after the 10 ns re-enable | +1.3% | +0.4% |
| Power-down current | 0.095 nA | 0.080 nA |

At ss_2v0_70c, ff_1v6_0c and ff_2v0_70c the same bench gives I_ref 4.43,
5.36 and 5.37 nA, t_start 337, 271 and 252 us and overshoot 272%, 137% and
313%, and every disturbance (pull, dip, the three re-enables, the supply
ramp) ends within 4% of I_ref 1 ms later. I_ref rose by about 0.9% at every
corner, because two of Q11's strings now see a lower drain voltage.

Other rows on the extracted core with the final layout: power-down current
0.19, 0.15 and 1.51 nA at tt, ss_1v6_0c and ff_2v0_70c; osc at tt 10.17 kHz
and 107.0 nW (10.16 kHz and 105.7 nW before), at ss_2v0_70c 7.77 kHz and
113.2 nW, and at ff_1v6_0c 12.46 kHz and 97.1 nW (7.80 and 12.42 kHz before); wake at tt 0.613 ms with no
early edge and no runt. The core passes DRC and LVS at 135 um x 262.7 um
(35,458 um², from 33,175 um²), one shelf more for the new rows.

The kick overshoot is not fixed. The ramp bench on the extracted core gives
6 runts at tt (5 before) and 3 at ss_1v6_0c (2 before), and its other three
corners were not run. The first clk high phases are 25.9, 28.0,
33.4 and 40.0 us against a settled 48.5 us. In the supply ramp the kick ends
at about 1.3 V with the current below its final value. The current then
rises to 1.3 times its final value while VDD climbs, because g overshoots
while a, with 3.4 pF on it, lags, and the loop settles back over about
150 us. Ending the kick earlier or making it smaller leaves a balanced low
state that only creeps, as the table shows, so the overshoot needs a stop
condition tied to the final current rather than a ratio of two loop
currents.

## Qualifier flow

`make flow` runs `python3 flow/run_flow.py`, which takes the qualifier
through Yosys and the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on
sky130hd, from digital/slato_qual.sv as it stands at run time to a routed
40 x 40 um die. Yosys reads the RTL with its built-in read_slang. The work
goes to build/flow, or to `$SIGNOFF_DIR` when the sign-off runs it. The
script stops with an error if a stage fails or a figure is missing from the
flow's metrics, and otherwise prints the four figures that the rows
flow_violations, flow_setup and flow_hold judge.

The flow repairs and times the block at two Liberty corners, slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5% derate early and
late. The fast library is the kit's highest supply and sits 50 mV under the
macro's 2.0 V maximum. flow/constraint.sdc sets clk_raw to 62.5 us, the
period at the oscillator's fast corner, and times every port against it
with a fifth of the period outside the block. You get these figures from
`signoff sim signoff/slato.toml flow` (63 s) or from `make flow`:

| Figure | Value | What it is |
|---|---|---|
| violations | 0 | Routing DRC, antenna nets and unrouted nets after detailed routing |
| setup_slack_ns | 18747.3 | Worst over both corners, at slow, on the path from the gate flop to osc_en |
| hold_slack_ns | 0.137 | Worst over both corners, at fast, a removal check from en through clear_n to clk_ok |
| area_um2 | 380.4 | Cell area without fill, taps and buffers included, in a 950 um² core |

The large setup slack is the half period that the falling-edge gate flop
leaves, less the output budget. Hold repair added three dlygate4sd3 cells on
the rst_n and clear_n paths, because the inputs are given a minimum delay of
zero. OpenSTA infers no clock-gating check on the AND gate that makes
clk_out, since clk_out reaches no register in the block, so clk_out carries an
output delay and the path from the gate flop through that gate is timed as
an output path instead.

## Qualifier with a stopped clock

When clk_raw stopped with clk_ok high, en low never reached the gate, so
osc_en stayed high, the macro was never powered down and clk_ok stayed high
over a dead clock until rst_n (finding F2). The gate flop could change only
on a falling edge of clk_raw or on rst_n, and en was only sampled there. A
stopped clock gives no falling edge.

The gate is now also cleared while en and clk_raw are both low
(`gate_clear_n = rst_n & (en | clk_raw)`). No pulse can be cut while clk_raw
is low, so en low in a low phase, or over a clock stopped low, closes the gate
at once. osc_en then falls, and the counter and clk_ok are cleared with it.
A disable in a high phase still waits for the falling edge, which keeps the
last pulse whole. The clear does not use osc_en, to avoid the loop through
the flop's reset pin that Yosys reported earlier.

With clk_raw stopped high and the gate open, the qualifier cannot tell a dead
clock from a long high phase, because no other time reference reaches it.
Closing the gate there would cut the last pulse of every disable that lands in
a high phase, as in the wake bench. en low therefore waits for clk_raw to fall.
The macro stays powered meanwhile, so its start-up can bring the clock back,
and the next falling edge then closes the gate. rst_n clears the gate at any
level. With the gate still closed (before clk_ok), osc_en follows en at either
level.

Note these side effects of the fix:

- An en glitch in a low phase is now a short disable. osc_en drops for the
  glitch, clk_ok is cleared, and clk_out returns after four more whole
  periods. A glitch within a high phase is still ignored.
- The gate's clear is made from clk_raw, so the flow must treat the path from
  clk_raw to the clear as asynchronous. Its recovery has half a period. If en
  falls less than the flop's minimum clear pulse before a rising edge of
  clk_raw, the clear is too short to be sure of, and the gate can resolve late
  inside that high phase.
- With the clear in place, the `en &` at the gate flop's D input makes no
  difference at the ports, and neither does the edge that clocks the flop. A
  gate flop on the rising edge gives the same port waveforms in a zero-delay
  simulation, although on silicon it starts the first pulse one
  clock-to-output delay late. The bench therefore also checks that the gate
  only moves while clk_raw is low.

You run the qualifier's bench with `python3 -m slato.qual` (the qual bench of
`signoff/slato.toml`). It prints `fails` for the cocotb bench against the
model in `slato/qual_model.py`, and `unknowns` for the reset test
(`benches/qual_reset.sv`). These cocotb tests in `benches/qual_bench.py`
cover the fix:

| Test | Case | Expected |
|---|---|---|
| stopped_low | Clock stopped low after clk_ok, en low 1 ms later; then before clk_ok | osc_en and clk_ok fall at once, clk_out stays low, enable 10 ns later qualifies again |
| stopped_high | Clock stopped high after clk_ok, en low 1 ms later | osc_en, clk_ok and clk_out stay high until clk_raw falls, then all fall together |
| stopped_high | The same, then rst_n low; and a clock stopped high before clk_ok | All outputs low at once |
| glitch_in_low_phase | en low for 10 ns or 1 us inside a low phase | osc_en and clk_ok fall, clk_ok again on the fifth rising edge |
| glitch_in_high_phase | en low for 10 ns to 40 us inside a high phase | Ignored |
| disable_in_high_phase | en low 1 ns, 10 us and 49.999 us into a high phase | The gate closes on the next falling edge, last pulse whole |
| random_free, random_macro | 30,000 seeded changes each, with clock stops at both levels | Outputs as the model, no cut pulse |

The RTL as it was before the fix gave fails = 4483 with this bench (118 in
glitch_in_low_phase, 44 in stopped_low and 4317 in the random tests). The
fixed RTL gives fails = 0 and unknowns = 0.

## Frequency model

`slato/model.py` predicts the frequency from block runs at one corner and
compares it with the oscillator on transistors at the same corner. It is the
`model` bench of `signoff/slato.toml`, a command bench on the extracted core,
and you run it one corner at a time:

    signoff sim signoff/slato.toml model --corner tt -j 1

The model is

f = 1 / (C·ΔV·(1/I_c + 1/I_d) + t_r + t_f), with ΔV = V_H − V_L.

Every deck includes `$SIGNOFF_HEADER` and the extracted slato_core from
`$SIGNOFF_NETLIST`, starts from power-down, enables at 10 us and lets the bias
settle for 1.5 ms before anything is read. The block runs hold the ramp node
(`xcore.ramp`) with a voltage source, so the loop is open in each of them. The
decks, logs and records stay in the run folder under the names below.

| Term | Deck | How it is found |
|---|---|---|
| V_H, V_L | `schmitt.sp` | The ramp is swept up and down at 1 V/ms with osc loaded by slato_buf, and each trip is read where osc crosses half the supply, as in `benches/schmitt.sp`. |
| I_c, I_d | `currents.sp` | Two cores hold the ramp at (V_H + V_L)/2, one with osc held low and one with osc held high. Each current is the mean from 1.75 to 2.0 ms and must lie within 0.5% of the mean from 1.5 to 1.75 ms. |
| C | `capacitance.sp` | Measured in a transient, not read from the netlist. Four cores hold osc in one phase each and sweep the ramp through the window at 10 and 20 V/ms. The source's charge over the window is C·ΔV less a share of the switch current that scales with the sweep time, so the two slopes give C alone. |
| t_r, t_f | `step.sp` | The ramp is driven through each trip at the oscillator's own slope (I/C of that phase), runs on for 20 us and is then held for the rest of the half period, with osc free and loaded by slato_buf. |
| f_tran | `osc.sp` | The macro as in `benches/osc.sp`, run for at least ten of the model's periods after the 1.5 ms, and f is taken from the last four whole periods. |

C is the capacitance of the whole ramp node: the MIM capacitor, its wiring,
the switch node that is joined to the ramp in that phase and the Schmitt's
gates. The charging and discharging values differ by up to 1.5%, and the
model uses their mean weighted by the time of each phase, so that each phase
keeps its own time.

t_r and t_f are more than the delay from a trip to the switching of osc.
From the step's source current the model finds the instant of an ideal
current step that carries the same charge over the half period after the
trip. That instant includes the delay, the charge that osc and the switch
nodes couple into the ramp, and the charge lost while the bias lines recover.
In a step run at tt, vbn fell by about 8 mV at the high trip as the limit
boosts changed over, and I_d took about 40 us to return to its held value. The ramp keeps
its slope for that delay and then has to come back, so the delay counts
(1 + s_c/s_d) times in t_r, and (1 + s_d/s_c) times in t_f, where s is each
phase's slope. t_r + t_f is 23% to 29% of the period at the five corners.

The bench fails when ngspice is missing or exits with an error, when a log
reports an error or an aborted analysis, when a record is missing, truncated
or garbled, when a current has not settled, when osc does not switch exactly
once each way in the sweep or in the step, or when the oscillator has fewer
than five rising edges after the bias has settled.

### Model against the transistors

These figures come from `signoff sim signoff/slato.toml model --corner CORNER
-j 1` at commit 2d253c5, one run per corner, in `build/model_CORNER/spec/model/CORNER/`.

| Corner | f_model (kHz) | f_tran (kHz) | err_pct | V_H (V) | V_L (V) | I_c (nA) | I_d (nA) | C (pF) | t_r (us) | t_f (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.155 | 10.086 | 0.68 | 0.812 | 0.356 | 19.75 | 18.09 | 1.504 | 13.02 | 12.72 |
| ss_1v6_0c | 8.727 | 8.729 | 0.03 | 0.853 | 0.405 | 17.68 | 16.32 | 1.677 | 13.97 | 12.28 |
| ss_2v0_70c | 8.418 | 8.337 | 0.97 | 0.768 | 0.309 | 17.73 | 16.82 | 1.679 | 14.38 | 15.13 |
| ff_1v6_0c | 11.846 | 11.695 | 1.29 | 0.827 | 0.378 | 20.70 | 18.10 | 1.335 | 11.87 | 10.47 |
| ff_2v0_70c | 12.421 | 12.169 | 2.07 | 0.726 | 0.285 | 21.60 | 19.90 | 1.340 | 11.79 | 11.74 |

The model meets the model_error row (5%) at all five corners with 2.07% at
most. It reads high at four corners and most at the fast ones, where the
delays are the larger share of the period. f_tran runs longer than the osc
bench and so differs slightly from osc.f_khz (10.086 against 10.099 kHz at tt).

### Jitter estimate

`jitter_pct` is an estimate and not a simulated jitter. ngspice has no
periodic noise analysis, and its devices make no noise in a transient, so the
transient's own period spread (`tran_jitter_pct`, 0.03 to 0.07%) is numerical
and is printed only to show that floor.

The estimate takes the noise current into the ramp from two .noise runs
(`noise_charge.sp` and `noise_discharge.sp`). Each holds the ramp at
mid-window with osc held in one phase, senses the current in the holding
source with a CCVS, and runs on Sparse rather than KLU. The operating point
starts from the node voltages of a settled transient of the same circuit
(`settle_charge.sp`, `settle_discharge.sp`), because at ss_2v0_70c a plain
operating point gave a discharge current of 68 nA against 16.8 nA in the
transient. The run fails
unless the operating point carries the transient's current within 2%.

The current noise S_i(f), from 1 Hz to 10 MHz, is integrated over one ramp
of duration T = C·ΔV/I as the charge variance ∫ S_i(f)·T²·sinc²(fT) df. Its
square root divided by I is the time error at the trip, and the two halves
are added as if fully correlated, since both mirror the same reference. For
white noise this overstates the sum by up to √2. At tt the charge current's
density is 3.8 pA/√Hz at 1 Hz and 1.2 pA/√Hz at 100 Hz, about fifteen times
the shot noise of 20 nA, and it falls to 0.06 pA/√Hz above 100 kHz, so the
reference's noise carried through the bank at low frequency sets the figure.

| Corner | jitter_pct | Charge half (ns) | Discharge half (ns) |
|---|---|---|---|
| tt | 0.182 | 81.0 | 98.1 |
| ss_1v6_0c | 0.187 | 96.9 | 117.2 |
| ss_2v0_70c | 0.183 | 100.5 | 116.8 |
| ff_1v6_0c | 0.183 | 67.5 | 87.0 |
| ff_2v0_70c | 0.173 | 63.4 | 76.1 |

The estimate misses the 0.1% stretch row at tt. The Schmitt's trip-point
noise is not in it. Held inside the window, the small-signal gain from the
ramp to sch passes through zero near the trips, because the clamp makes sch
follow the ramp, so the output noise cannot be referred to the input there.

### Planted fault

`tests/faults/charge_unit_on_input.patch` moves the drain of one charge unit
(XPc4) onto vbp. That unit then joins the input diode, every mirror of the
bank copies half as much, and the charge source keeps three units. On a
scratch copy of the project with the patch and `make layout`, at tt:

| Figure | Clean | With the fault |
|---|---|---|
| osc.f_khz | 10.099 | 4.551 |
| model.f_tran_khz | 10.086 | 4.601 |
| model.f_model_khz | 10.155 | 4.642 |
| model.err_pct | 0.68 | 0.89 |
| model.i_c_na | 19.75 | 7.45 |
| model.i_d_na | 18.09 | 9.02 |

The osc bench fails f_typ and f_corners at tt (`signoff sim
signoff/slato.toml osc --corner tt -j 1 --samples 0`). The model bench at tt
follows the fault, because its block runs see the same bank: I_c falls to
3/8 and I_d to half, and model_error still holds. The fault therefore moves
the model's figures and is caught by f_typ, which runs the short osc bench.

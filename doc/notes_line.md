# Notes on the reference's supply step response

When both supplies step by 0.4 V in 10 us while the macro runs, the clock
period must stay within 5% of the settled period at the new supply. Before
the change below the reference's output current jumped by about 15% at the
step and took about 400 us to come back, which moved the period by the same
amount. These notes record how the path was found and what the change gave.

## Block step deck

The scratch deck `build/scratch/irefstep.sp` holds slato_iref alone with the
iref bench's load (a 6/6 um pfet diode on vdd behind a 0 V source in series
with iout), Gear integration and the same time step as the iref bench. The
supply (block and enable buffer) is 1.6 V from the start, steps to 2.0 V in
10 us at 1.5 ms and back at 3.0 ms, and the enable rises at 10 us. It prints
I_ref at the end of each plateau and the largest deviation from that settled
value from 100 us after each step's end to the end of the plateau
(dev_up, dev_dn), and the largest deviation from the step on (pk_up, pk_dn).
Every variant is a scratch copy of `analog/slato_iref.sp`, run through
`signoff sim` of a scratch configuration, schematic.

At tt the deck shows what the macro showed. b rises by 12 mV after the step
up, a by 5 mV and g by 3 mV, k stays near 1 mV, bd under 0.3 mV, and ko and
bh follow the supply. So neither the kick, the one-shot nor the dip reset
conducts during the step. The DC supply sensitivity is small (I_ref
4.999 nA at 1.6 V and 4.960 nA at 2.0 V), so the excursion is a transient
disturbance of the loop and not a change of its operating point.

## Paths

Each candidate was cut in a scratch copy by driving the gates on one node
from an ideal copy of that node (a voltage-controlled source), so the device
keeps its DC function but its capacitance no longer loads the node, or by
moving drains onto a constant 1.8 V source.

| Variant | dev_up (%) | dev_dn (%) |
|---|---|---|
| As drawn (commit 7af85fd) | 14.24 | 13.19 |
| MSUT's gate on a copy of b | 8.62 | 8.19 |
| Q11O's gates on a copy of b | 14.95 | 13.95 |
| MSUT's gate on a copy of b, Q9C's gate too | 8.61 | 8.18 |
| MSUT's gate on a copy of b, MP2's gates on a copy of p | 8.62 | 8.31 |
| MSUT's gate on a copy of b, Q11 drains on 1.8 V | 6.78 | 6.51 |
| As the last, and MSUT's source and well on a copy of p | 0.81 | 0.79 |

MSUT is the main path. Its two 0.5/20 um units had 20 um² of gate between b
and their n-well, which is tied to p. Because p sits a pfet V_SG under vdd, it
follows every supply step, and the gate-to-well capacitance (about 0.18 pF
from the oxide capacitance, against 3.5 pF on b) puts about 0.4 V times 0.18 pF onto b. The same
capacitance seen from p also has to be charged through MP1, whose extra
current MP2 copies into b. Together the two effects account for about 11 of
the 14%. The Q11 strings, whose drains sit on vdd, are the second path
(about 2%). Their drain voltage moves I_ref by about -5% per volt, and the
rest of the block moves it by about +3% per volt (MP2's V_SD is the likely
part, not separated here), so the two nearly cancel at DC but not in the transient. Q9C, MP2's gate overlap and
Q11O's drains are not significant.

## MSUT made small

MSUT's gate area can shrink only as far as its leakage allows. Running at
2.0 V, p sits about 0.2 V above b, and MSUT's current flows from p, so
MP1 carries it and MP2 copies it into b. Block deck, schematic:

| MSUT | Corner | I_ref 1.6 V (nA) | I_ref 2.0 V (nA) | dev_up (%) | dev_dn (%) |
|---|---|---|---|---|---|
| 2 x 0.5/20 um, well on p (as drawn) | tt | 4.999 | 4.960 | 14.24 | 13.19 |
| | ss_1v6_0c | 4.548 | 4.524 | 21.34 | 18.63 |
| | ff_2v0_70c | 5.380 | 5.338 | 10.26 | 9.76 |
| 0.5/4 um, well on p | tt | 4.999 | 4.960 | 3.74 | 3.67 |
| 0.42/1 um, well on p | tt | 4.999 | 4.960 | 2.84 | 2.79 |
| | ss_1v6_0c | 4.548 | 4.524 | 3.16 | 3.11 |
| | ff_2v0_70c | 5.380 | 5.645 | 0.85 | 0.98 |
| 0.42/1 um, well on vdd | tt | 4.994 | 4.954 | 2.65 | 2.61 |
| | ff_2v0_70c | 5.375 | 5.330 | 2.48 | 2.32 |
| 0.42/4 um, well on p (chosen) | tt | 4.999 | 4.960 | 3.55 | 3.49 |
| | ss_1v6_0c | 4.548 | 4.524 | 4.28 | 4.18 |
| | ff_2v0_70c | 5.380 | 5.364 | 2.74 | 2.60 |

The 0.42/1 um device with its well on p leaks enough at ff, 2.0 V, 70 C to
raise I_ref by 5.7%. With its well on vdd the body effect stops that leak,
but the start-up changed (scratch copy of the iref bench, tt, schematic):
the overshoot rose from 181% to 317% and the pull on b took 427 us instead
of 231 us to come back within 10%. The 0.42/4 um device with its well on p
raises I_ref at ff, 2.0 V, 70 C by 0.5% and leaves the start-up close to the
drawn one:

| MSUT (iref bench copy, tt) | t_start (us) | Overshoot (%) | t_pull (us) | t_dip (us) | t_re10n (us) | t_re1u (us) |
|---|---|---|---|---|---|---|
| 2 x 0.5/20 um, well on p | 269 | 181 | 231 | 191 | 354 | 159 |
| 0.42/1 um, well on p | 265 | 162 | 221 | 181 | 404 | 399 |
| 0.42/1 um, well on vdd | 221 | 317 | 427 | 177 | 411 | 420 |
| 0.42/4 um, well on p | 263 | 167 | 221 | 179 | 405 | 396 |

t_re1u (the last time outside 10% after a 1 us disable) moves from 159 to
396 us because the undershoot after the restart's overshoot now dips to
4.36 nA against a 4.48 nA bound, where it dipped to 4.50 nA before. The
block current and I_ref at the operating point are unchanged. The chosen
device is XMSUT_1 in commit 1600baf, and the placement plan's startup_t row
still names it.

## Q11 cascode (not carried through)

A cascode nfet from vdd to a common drain node of the eight Q11 strings, its
gate on b, holds their drain voltage. With the chosen MSUT (block deck,
schematic):

| Cascode | Q9 units | Corner | I_ref 1.6 V (nA) | I_ref 2.0 V (nA) | dev_up (%) | dev_dn (%) |
|---|---|---|---|---|---|---|
| 0.5/4 um (with the 0.42/1 um MSUT) | 36 | tt | 15.03 | 14.46 | | |
| 5/0.5 um (with the 0.42/1 um MSUT) | 36 | tt | 5.488 | 5.531 | 1.48 | 1.47 |
| 10/0.5 um | 36 | tt | 5.378 | 5.429 | 2.14 | 2.12 |
| 10/0.5 um | 36 | ff_2v0_70c | 5.799 | 5.874 | 1.39 | 1.27 |
| 10/0.5 um | 39 | tt | 6.039 | 6.094 | 2.05 | 2.04 |
| 10/0.5 um | 34 | tt | 4.924 | 4.973 | 2.19 | 2.16 |

The cascode's gate can sit no higher than b, so the Q11 strings keep only
about 0.1 V of V_DS (0.526 V against a at 0.433 V with the 5/0.5 um
cascode), which puts them at the edge of saturation and raises I_ref by 8 to
10%. The 0.5/4 um cascode left them in the linear region and tripled I_ref.
Two fewer Q9 units bring I_ref back, but the step still leaves 2.2% at tt,
and the change moves the balance of thresholds that sets I_ref over corner
and temperature. In the macro step bench (schematic, tt, scratch copies of
the analog netlists with the 10/0.5 um cascode and 34 Q9 units) the worst
periods were -2.17% after the step up and +2.04% after the step down,
against -3.46% and +3.70% without the cascode. The drift and osc rows, the
other corners and the layout were not run on it, so it was not carried
through.

## Macro step

The step bench of the oscillator work (a copy in `build/scratch/step.sp`)
steps vdd and the digital supply from 1.6 to 2.0 V in 10 us at 1.5 ms and
back at 3.0 ms, with the macro enabled at 10 us. The scratch script
`build/scratch/stepeval.py` finds the rising clk edges at half the supply and
compares each period after the step with the median period of the last
0.4 ms of its plateau.

| Run | Corner | Worst after step up (%) | Worst after step down (%) |
|---|---|---|---|
| Schematic, 7af85fd | tt | -12.35 | +14.65 |
| Schematic, 1600baf | tt | -3.46 | +3.70 |
| Schematic, 1600baf | ss_1v6_0c | -4.71 | +4.82 |
| Schematic, 1600baf | ff_2v0_70c | -2.67 | +2.65 |
| Extracted, 1600baf | tt | -12.61 | +14.97 |
| Extracted, 1600baf | ss_1v6_0c | -13.68 | +16.45 |
| Extracted, 1600baf | ff_2v0_70c | -11.09 | +13.89 |

On the schematic every period stays within 5% at the three corners,
ss_1v6_0c only just. On the extracted core it does not. The extracted core before the change was not
rerun here; the earlier figure for it was 26 to 37% at tt.

A copy of the step bench that also records the reference's nodes
(`build/scratch/stepx.sp`, extracted, tt, 1600baf) shows that the reference
still moves on the extracted core. b rises from 0.9628 V to 0.9738 V after
the step up (settled 0.9613 V) and falls to 0.9503 V after the step down
(settled 0.9628 V), so by about 11 mV each way, against about 3 mV in the
block deck on the schematic. The extracted netlist differs from the
schematic by its 1859 wire capacitors, and its device lines carry the
schematic's sizes and junction areas (LVS matched uniquely). Those on the reference's loop nodes that lead to nodes which
follow the supply are small one by one:

| Node | Wire capacitance to supply-following nodes | To vss and still nodes |
|---|---|---|
| b | vbp (iout) 10.9 fF, vdd 6.7 fF, p 6.2 fF | vss 269 fF, a 17.9 fF |
| p | vdd 38.0 fF, ens 10.1 fF | vss 17.9 fF, k 5.8 fF, b 6.2 fF |
| a | vbp 4.0 fF | vss 122 fF, o 28.8 fF |
| g | vdd 4.5 fF | vss 117 fF, c9 30.7 fF |

These small capacitances are enough. The same capacitances added to the
block deck as lumped capacitors (tt, schematic, 1600baf) give:

| Added to the block | dev_up (%) | dev_dn (%) |
|---|---|---|
| Nothing | 3.55 | 3.49 |
| 24 fF from b to vdd | 6.02 | 5.88 |
| 24 fF from b to vdd, 36 fF from p to vss | 9.97 | 9.55 |
| As the last, with MCB doubled (two 14/14 um units) | 7.85 | 7.48 |

Every femtofarad from b to a node that follows the supply, and every
femtofarad from p to a still node, whose charge MP1 supplies and MP2 copies
into b, moves I_ref by about 0.1% for 100 us and more. Meeting 2% on the
extracted core therefore needs the routing of b and p kept away from such
nodes (to a few fF in all), or a loop that forgets a disturbance within a
period. Neither is part of this change: the routing is the layout's, and a
doubled MCB, which also raises the kick's overshoot (Reference sizing,
Settling), takes off only about a fifth.

## Balancing capacitor (dropped)

A charge that moves the loop the other way would cancel the coupling. In
the block deck (tt, schematic, with the chosen MSUT), a 3/3 um pfet gate
capacitor from vdd onto a raised dev_up from 3.55% to 4.91%, and the same
onto g to 22.6%. Charge onto a, b or g moves the slow mode the same way, and
no node of the block falls when the supply rises, so no capacitor can
balance it.

## Other rows after the change

Runs of commit 1600baf:

| Bench | Run | Corner | Figures | Limit |
|---|---|---|---|---|
| osc | extracted | tt | f_khz 10.03, power_nw 111.0 (nominal run; the 30 mismatch samples were stopped after three to free the simulator) | f_typ 8.5 to 11.5 kHz, power at most 250 nW |
| pd | extracted | ff_2v0_70c | i_pd_na 1.73 | at most 20 nA |
| brownout (crossings) | extracted | tt | dip_recover_ms 0.489, pull_recover_ms 0.722 | at most 1.2 ms |
| brownout (crossings) | extracted | ss_1v6_0c | dip_recover_ms 0.609, pull_recover_ms 0.818 | at most 1.2 ms |
| wake | extracted | tt | wake_ms 0.719, early_edges 0, runts 0 | wake at most 1.2 ms, no early edge, no runt |
| iref | schematic | tt | as in the start-up table above | |
| iref | schematic | ss_1v6_0c | i_ref 4.547 nA, t_start 309 us, overshoot 89%, t_pull 272 us, t_dip 419 us, t_re10n 497 us, t_re1u 492 us | |
| iref | schematic | ff_2v0_70c | i_ref 5.338 nA, t_start 256 us, overshoot 256%, t_pull 207 us, t_dip 236 us, t_re10n 208 us, t_re1u 214 us | |

A scratch evaluation of that wake run's wake.dat (`build/scratch/wakeeval.py`
and the periods printed from it) gives the clk_out periods after each of the
four clk_ok rises against the settled 99.6 us. The first period after the
second rise is 103.0 us (+3.4%), after the first 101.7 us (+2.1%), and the
third and fourth stay within 0.5%. The notes on the start-up record 3.46% at
tt before this change, from their own scratch evaluation.

At ss_1v6_0c the dip now takes 419 us to come back within 10% in the iref
bench, where the Reference sizing page records 175 us for the drawn MSUT,
and the brownout bench's dip recovery at that corner is 0.609 ms, where the
notes on the start-up record 0.343 ms. The brownout rows stay inside their
limit.

The Reference sizing page still says that MSUT lifts k with a few nA. The
0.42/4 um device has eight times the old one's aspect ratio, and its current
at the start was not measured here. The page was not changed with this work.

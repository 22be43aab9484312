# Reference sizing

`analog/slato_iref.sp` holds slato_iref, the current reference of SLATO. It
sinks I_ref at `iout` from the mirror bank's input diode, makes `enb` from `en`
for the other blocks, and draws nothing but leakage when `en` is low. This
page shows you how its current follows from its loop, how the sizes were
chosen, and what the block runs gave.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| en | in | High to run, low for power-down |
| enb | out | en inverted and stretched: it rises within a few ns of en falling and falls about 0.6 us after en rises (tt), for the other blocks' clamps |
| iout | out | Sinks I_ref, 5.0 nA at tt, 1.8 V, 27 C |

## Origin

The circuit follows the reference of "Ultra Low Frequency Low Power CMOS
Oscillators for MPPT and Switch Mode Power Supplies", section II. There a
self-biased Wilson current mirror with an added diode-connected transistor
Q3 makes a bias voltage V_BIAS for a current-source stage built around Q9,
and equation 1 of that section gives the output current:

    I_O = I_D0 · K9 · (K1·K11 / (2·K2·K10))² · exp((2·V_GS3 + δV_TH) / (n·V_t))
    δV_TH = V_T2 + V_T11 − V_T3 − V_T9 − V_T10

K is an aspect ratio, I_D0 the weak-inversion current of a unit device at
V_GS = V_T, n the slope factor and V_t = kT/q. The figure of that circuit is
not used here. The block below is a reconstruction of the same kind with its
own numbering, and its current equation is derived from its own loop.

## Circuit

```
 vdd ──┬─────────────┬──────────────┬────────────
       MP1 (diode)   MP2            Q11 drain
       │ p           │ b            │
       Q9C (gate b)  ├── Q3 diode ──┤ g = V_BIAS         Q11: gate b, source a
       │             │   b → g      │                    Q10: diode at a
       Q9 (gate g)   MCB            Q2 (gate a)          Q2:  gate a, drain g
       │             │              │
 vss ──┴─────────────┴──────────────┴────────────

 iout ── Q11O (gate b) ── o ── Q10O (diode at o) ── vss
```

- Q10 (diode), Q11 (output device, gate on b) and Q2 (input device) form a
  Wilson mirror. Q11's drain goes to vdd, so the loop never depends on the
  headroom that the load leaves at `iout`.
- Q3, a diode-connected stack, sits between the output gate b and the input
  device's drain g, so it sets V_BIAS = g = b − V_GS3.
- V_BIAS drives Q9, the current-source stage. Its drain current comes back
  through MP1 and MP2 into b, which closes the self-biased loop. Q9C holds
  Q9's drain near 0.45 V at any supply.
- Q11O and Q10O are a copy of the Q11 and Q10 pair at twice their size, driven
  from b alone. Q10O is a diode on its own node o, so the copy's gate area
  loads b and not a (see Start-up) and `iout` sees Q11O's output resistance.
- MCB and MCG are gate capacitors that damp the loop (see Compensation).

Every loop device is an nfet_01v8 built from repeated units of two kinds,
paired so that each pair meets in the loop with opposite signs:

| Unit | Size | Used by |
|---|---|---|
| N | 2 um × 2.4 um (Q9: 2 um × 8 um) | Q10, Q2, Q10O, MSUC, Q9 |
| S | 0.5 um × 20 um | Q3, Q11, Q11O, MSUB |

## Current equation

Around the loop, b = V_GS10 + V_GS11 and g = b − V_GS3, so

    V_GS9 + V_GS3 = V_GS10 + V_GS11

Q9, Q10 and Q11 are in weak inversion, I = I_D0·K·exp((V_GS − V_T)/(n·V_t)).
Q10 and Q11 carry the Wilson current I_W. Q2 copies it into Q3, so
I_3 = (K2/K10)·I_W. Nothing but Q3 draws current from b, so MP2 carries I_3,
and with MP2 = m·MP1 the current-source stage carries I_9 = I_3/m. Putting
V_GS10 and V_GS11 into Q9's law and solving with I_ref = N·I_W gives the
block's form of equation 1:

    I_ref = I_D0 · N·K2·K11/(m·K9) · exp((V_GS3 + δV_TH) / (n·V_t))
    δV_TH = V_T9 − V_T10 − V_T11

| Term | Where it comes from | Value here |
|---|---|---|
| N | output copy over the Wilson pair | 2 |
| m | MP2 over MP1 | 1 |
| K10, K2 | 2 strings of 8, 4 strings of 16 N units | 0.21 each |
| K11 | 8 strings of 2 S units | 0.1 |
| K9 | 36 units of 2/8 | 9 |
| K3 | 12 S units in series | 1/480 |

V_GS3 stays explicit, as in equation 1, because Q3 is out of weak inversion.
With the EKV interpolation the equation above fixes Q3's inversion level IC3
by

    IC3·e^(−v3) = B,    B = K2²·K11 / (m·K9·K10·K3) · exp(ΔV_T/(n·V_t)),
    ΔV_T = V_T3 + V_T9 − V_T10 − V_T11

and I_ref = N·(K10/K2)·I_S□·K3·IC3. A solution exists only for B < 1, and the
zero-current state is also a solution, which is why the block needs its
start-up. Written as gate voltages, the loop reads

    V_GS3 − V_T3 = n·V_t·ln(m·K9·I_W / (r·I_S□·K10·K11)) − ΔV_T,    r = K2/K10

so every millivolt of threshold in ΔV_T moves Q3's overdrive by a millivolt.
Because Q3 is only in moderate inversion, its V_GS changes by about
1.7·n·V_t per e-fold of current against n·V_t for the weak-inversion
devices, and the loop turns a millivolt into about 4% of I_ref. This gain
sets both the corner spread and the mismatch, so the sizing below is about
making the thresholds in ΔV_T cancel and giving each device the area that its
sensitivity asks for.

## Thresholds at the corners

The kit moves an nfet_01v8 threshold at a corner by the corner's vth0 shift
times a geometry factor, (0.064/L + 0.992)·(0.245/W + 0.965)·(0.056/(W·L) +
0.999) with W and L in um. The shift is 15 mV at ss and ff and 27 mV at sf
and fs, where nothing else moves. In the first cut Q3 was 0.5 um wide
(factor 1.45), Q9 11 um (0.99) and the Wilson units 2 um (1.09), so ΔV_T moved
by about 7 mV at sf and I_ref by 20%.

The loop is therefore built as two pairs, each of one unit width: Q3 with
Q11 (S units, both 0.5 um wide), and Q9 with Q10 (N units, both 2 um wide).
Each pair enters ΔV_T with opposite signs, so the shift cancels within the
pair. The lengths differ within the N pair (2.4 um and 8 um), which leaves a
residue of 2% of the shift, about 0.7 mV at sf. That difference is the
temperature handle (see Temperature), and it was kept because matching the
lengths too left a tilt of +10 to +18% at 70 C.

What still moves I_ref at ss and ff is Q3's width. The kit narrows every
device by 45 nm at ss, which takes 9% off Q3's and Q11's 0.5 um. Q11 cancels
it in B, but I_ref = N·(K10/K2)·I_S□·K3·IC3 keeps Q3's K3, so I_ref falls
about 9% at ss and rises at ff.

## Offset sensitivities and mismatch

Each row below is one block run with a 1 mV source in series with the gates
of every unit of that device (a positive gate offset, a threshold 1 mV
lower for an nfet and 1 mV higher in magnitude for a pfet), against the same
run without it (4.982 nA). The runs are scratch copies of `op`, a 2 ms
transient of the block with the bench load (tt, 1.8 V, 27 C). σ_VT is the
device's threshold sigma from the kit's matching constants (3.356 mV·um for
nfet_01v8 times the geometry factor above, 5.856 mV·um for pfet_01v8) over
the square root of its gate area, and the share is each device's part of the
summed variance.

| Device | dI_ref/dV (%/mV) | Gate area (um²) | σ_VT (mV) | σ of I_ref (%) | Share |
|---|---|---|---|---|---|
| Q2 | −9.72 | 307 | 0.214 | 2.08 | 24% |
| Q10 | +4.68 | 77 | 0.429 | 2.01 | 22% |
| Q11 | −4.44 | 160 | 0.386 | 1.71 | 16% |
| Q3 | +3.40 | 120 | 0.446 | 1.52 | 13% |
| MP1 | +2.82 | 144 | 0.488 | 1.38 | 10% |
| MP2 | −2.80 | 144 | 0.488 | 1.37 | 10% |
| Q9 | +4.12 | 576 | 0.153 | 0.63 | 2% |
| Q10O | +1.35 | 154 | 0.303 | 0.41 | 1% |
| Q11O | +1.12 | 320 | 0.273 | 0.31 | 0.5% |
| Sum | | | | 4.25 | |

Q2 is the most sensitive device because it sets the current of both Q3 and
(through MP1 and MP2) Q9, so its offset enters the loop twice. Q10 enters as
a threshold in ΔV_T and as the other half of Q2's ratio, with the same sign.
The mismatch runs of the block (`signoff sim` with `--samples 30`, op bench,
tt) gave:

| Draw | Mean (nA) | σ (nA) | σ/mean |
|---|---|---|---|
| seeds 1 to 30 | 4.981 | 0.252 | 5.06% |
| `--seed 1000` | 5.051 | 0.208 | 4.12% |

The first cut gave 8.8%. The 4% aim is not reached on either draw. The next
step is Q10 at four times its area (4 strings of 16, as Q2), which the
table puts at 3.9%, but it adds 230 um² of gate to node a, which slows the
start-up (see Start-up).

## Sizing

1. Currents. N = 2 sets I_W = 2.5 nA for I_ref = 5 nA. K2 = K10 sends 2.5 nA
   through Q3, and m = 1 gives I_9 = 2.5 nA. The loop draws I_W + I_3 + I_9,
   7.5 nA, and the start-up about 1.2 nA more (see Start-up).
2. Q3. At 2.5 nA it must be out of weak inversion. 12 S units in series give
   K3 = 1/480 (120 um²). The width is 0.5 um because the kit's ss nfet model
   fails at w = 0.42 um near zero V_DS.
3. Q11 takes Q3's unit, 8 strings of 2 (K = 0.1, 160 um²).
4. Q10 and Q2 take one N unit, Q10 as 2 strings of 8 (77 um²) and Q2 as 4
   strings of 16 (307 um²), the same K at four times the area.
5. Q9 takes Q10's width. Its length is the temperature handle, and its unit
   count trims I_ref: 36 units give 4.98 nA at tt, 1.8 V, 27 C, and each unit
   moves I_ref by about 5%.
6. MP1 and MP2 are 2 strings of 2 pfet units of 4 um × 9 um (144 um² each).

## Temperature

I_S□ rises with T and, with the thresholds cancelled, nothing in ΔV_T holds
it back, so a design with one unit length everywhere rose by 10 to 18% from
27 C to 70 C. Lengthening Q9's unit against Q10's tilts I_ref down. These
scratch block runs of an intermediate design (Q2 as Q10, output copy on a;
tt, 1.8 V, a 2 ms transient, Q9's count retrimmed near 5 nA) show the
handle:

| Q10 unit length | Q9 unit length | I_ref(0 C) − I_ref(27 C) | I_ref(70 C) − I_ref(27 C) |
|---|---|---|---|
| 4.5 um | 4.5 um | −12.8% | +17.8% |
| 2.5 um | 4.5 um | −6.7% | +7.1% |
| 2.5 um | 8 um | −3.2% | +3.0% |
| 2.25 um | 8 um | −0.9% | −1.0% |
| 2.0 um | 8 um | +1.0% | −3.9% |

Both lengths stay inside one model bin each (Q10 in 2 to 4 um, Q9 in 4 to
8 um); a step across a bin boundary moves the tilt unpredictably (1.5 um gave
+10% at 70 C). The design uses 2.4 um and 8 um. If the oscillator needs a
tilt, move Q10's unit length within its bin and retrim Q9's count.

With 2.4 um and 8 um, I_ref is 4.921 nA at 0 C, 4.982 nA at 27 C and 4.900 nA
at 70 C (tt, 1.8 V, op bench, `--at temp=0,27,70`), that is −1.2% and −1.6%.
The first cut had −1.9% and −0.3%. The shape is now a shallow arch rather than
a rise, because the handle moves the slope and the curvature together. At
27 C, I_ref is 5.001 nA at 1.6 V and 4.962 nA at 2.0 V (`--at vdd=1.6,2.0`),
−2.0% per volt.

## Compensation

The loop reaches g along two paths from b. Through Q3, g follows b. Through
Q11, a and Q2, a rise of b pulls g down. At low frequency the two nearly
cancel and the loop is a positive feedback of about 0.37. Above a few hundred
hertz node a lags, so the positive part grows before the phase turns, and the
return to the operating point slows. The gate area on a sets this lag. In
scratch runs of an intermediate design (Q10 as 3 strings of 12, the output
copy on a) the positive part rose to 0.49 near 1 kHz, and moving the copy
off a (Q10O on its own node) cut t_start at tt from about 640 us to about
290 us. In the same design MCB (about 1.6 pF on b) held the gain peak at
0.83 against 0.93 without it, and taking MCB and MCG out slowed the start.

The loop gain below comes from an AC run of the loop broken at MP2's gate
(a 1 V AC source in series with it, T = −v(p)/v(p2), scratch deck, at the
operating point). No corner reaches a magnitude of 1. The peak lies where the
phase is near 0, which is negative feedback, and at low frequency the
positive feedback stays near 0.3 to 0.4.

| Corner | T at 10 Hz | Peak of abs(T) | At |
|---|---|---|---|
| tt | −0.365 | 0.85 | 71 kHz, 9° |
| ss_1v6_0c | −0.330 | 0.73 | 56 kHz, 9° |
| ff_2v0_70c | −0.420 | 0.88 | 79 kHz, 10° |
| sf_1v6_0c_mimlow | −0.347 | 0.74 | 63 kHz, 8° |
| fs_2v0_0c_mimhigh | −0.318 | 0.86 | above 1 MHz |

## Settling

The start-up has to hand the loop over close to its operating point, because
the loop returns to that point slowly. This section gives the loop's poles,
its large-signal gain and the charge a kick must deliver, at tt, 1.8 V, 27 C.

Node capacitances and conductances come from an AC run of the whole block at
its operating point (a 0.430 V, b 0.963 V, g 0.268 V, p 0.956 V, I_ref
5.03 nA). A 1 A AC current is injected into each node in turn, and the 4 x 4
admittance is read at 10 Hz for the conductances and at 1 kHz for the
capacitances. Only the diagonal terms are listed, and the poles use the
whole matrices.

| Node | Capacitance (pF) | Own conductance (nS) | Set by |
|---|---|---|---|
| a | 2.23 | 137 | gates of Q10 and Q2, the source of Q11 |
| b | 3.48 | 34.8 | MCB, gates of Q11, Q11O and Q3 |
| g | 2.22 | 42.1 | gates of Q9, MCG, Q3's source |
| p | 0.77 | 45.6 | gates of MP1 and MP2 |

The gate capacitances are those of devices in weak inversion, well under
Cox times the gate area. The matrices give two pole pairs:

| Pair | Poles | Time constant | Damping ratio |
|---|---|---|---|
| Fast | -10.3 +/- 3.5j kHz | 15.5 us | 0.95 |
| Slow | -1.07 +/- 0.93j kHz | 149 us | 0.75 |

The slow pair sets the settling. The loop's own positive feedback (0.37 at
low frequency, see Compensation) cancels part of every node's restoring
conductance, so only about 0.63 of a few tens of nanosiemens pulls
picofarads back. Moving any one node's capacitance by
+/-1.5 pF, or adding a capacitor between two nodes, keeps the slow time
constant between 120 and 250 us in the same linear model, so the damping
capacitors cannot make the loop settle within a few oscillator periods.
MCB stays at about 1.6 pF: 3.1 pF brings the slow pair close to critical
damping in the linear model, but made the kick's overshoot larger in the
transient.

Broken at Q9C's drain and driven with a current I_in into p, the loop
returns Q9's own current I_9 = F(I_in). The operating point is where the two
are equal:

| I_in (nA) | 0.1 | 0.5 | 1.0 | 2.0 | 2.5 | 3.0 | 5.0 | 8.0 | 12 |
|---|---|---|---|---|---|---|---|---|---|
| I_9 (nA) | 0.26 | 0.97 | 1.57 | 2.29 | 2.50 | 2.66 | 2.90 | 2.71 | 2.21 |
| g (V) | 0.183 | 0.232 | 0.250 | 0.264 | 0.268 | 0.270 | 0.273 | 0.270 | 0.262 |

Below the operating point the loop gain is 1.1 to 3, so the loop climbs by
itself, but its rate scales with its current and the last 20% take longest.
Released from points of this curve, the loop came within 3% of its final
current 559, 405, 285, 205 and 410 us later from 40, 60, 80, 120 and 200% of
it. A start-up must therefore leave every node on this curve and within
about 20% of the final current, and the kick's overshoot must be avoided
rather than damped.

The charge that brings the nodes from power-down to their operating levels
is about 5.6 pC:

| Node | Swing | Charge |
|---|---|---|
| a | 0 to 0.43 V | 0.96 pC |
| b | 0 to 0.96 V | 3.35 pC |
| g | 0 to 0.27 V | 0.59 pC |
| p | 1.8 to 0.96 V | 0.65 pC |

The three loop branches carry 7.5 nA, so the loop alone would take 0.75 ms
even at its final current, and far longer from the small currents of a
start. A kick that lands the loop within 100 us must deliver about 56 nA on
average, ten times I_ref, and stop with the loop within about 20% of its
final current.

Note that F is flat near the operating point: g stays within 23 mV while
I_in runs from 1 to 12 nA. With a kick into p, MP2, Q3, Q2 and Q10 all carry
I_in, so any two copies of their currents stand in the same ratio during a
kick as at the operating point, and only Q9 tells the two states apart. A
stop at a set fraction of the final current therefore needs a second current
of known size, which nfet_01v8 and pfet_01v8 give only through strong
inversion or leakage, each spanning several times over the corners. The
start-up described next stops on the charge of node a instead, and its
overshoot is open (see Not run).

## Start-up and power-down

The kick pulls p down through MSUI and the limiter MSUL, so MP1 and MP2 charge
b. Three devices decide whether k, MSUI's gate, is high:

- MSUT, a pfet from p to k with its gate on b and its n-well on p, conducts
  while p − b exceeds a pfet threshold. That is the state with no loop
  current: MP1 carries nothing, so p sits near vdd, and b is low. Running,
  p − b is near 0 V at tt, so MSUT is off. It is one 0.42/4 um device,
  because the gate area of a larger one faces its well on p, which follows
  the supply, and carried a supply step onto b (design notes, Supply step
  coupled into the reference through MSUT).
- MSUP, a copy of MP1 at 1/25, holds k high once the kick flows.
- MSUC senses 20 times the Wilson current (five N units) at a and pulls k down when that
  outweighs MSUP's share of the kick. MSUB, in series with it and gated by b,
  opens the sense only when b is up, because a keeps its charge for
  milliseconds after the loop dies and would otherwise read as current.

Running, k sits within a few mV of vss. MSUP's share is 1/25 by its aspect
ratio, but the block draws 8.27 nA at tt against 7.47 nA in the three loop
branches, and a scratch run of the same block with MSUP at 1/100 drew
7.78 nA, 0.48 nA less. The start-up and the inverter therefore draw about
0.8 nA at tt (0.9 nA at ff, 2.0 V, 70 C), above the 0.5 nA aim, and MSUP is
the larger part. MSUP at 1/100 meets it but stops the kick later (larger
overshoot, slower pull-down recovery), and was not carried through.
In power-down MCLP holds p at vdd and MCLA, MCLB and MCLG hold a, b and g at
vss, so MSUT holds k at vdd with no path for current, and MSUS cuts the
kick. The inverter that makes `enb` lifts it through a 4/0.5 um pfet and
lets it fall through four S units in series, with MCEN (8/8 um, about
0.55 pF) on enb, so any low pulse on `en`, even a few ns long, holds every
clamp on enb on for about 0.6 us at tt, long enough for p, a, b and g to
reach their rails, and the reference goes through a whole power-down and
restart. MENS inverts enb into
ens, which gates MCLP and MSUS, so the pfet clamp and the kick's cut
follow the same stretched signal. With the 0.5/2 um inverter of the first
cut and MCLP on en, a 10 ns pulse left the loop at about a fifth of its
current, from which it crept back over a millisecond (design notes, Short
disable left the reference creeping).

What was tried and dropped:

| Try | What failed | Cause |
|---|---|---|
| Pull-up on k from an off pfet | Gave 2 pA at every corner, which is ngspice's gmin, not the device; a real short pfet leaked 2 pA at ss, 0 C and 69 nA at ff, 2.0 V, 70 C | Subthreshold leakage spans four decades over the corners |
| Sense at a alone | After b was pulled low, a stayed near 0.35 V for over a millisecond and the sense held k low | a discharges only through Q10's own falling current |
| Sense through a replica of Q11 and Q10 driven from b | Its own diode node charged in hundreds of us, so the kick ran past the final value | A nA replica on a large diode is slow |
| Kick as a source follower into b | a rose with b and Q2 held g low, so the loop never took over | The kick must drive the whole loop through p |
| Comparator of I_9 against I_W | Latched on at 300 nA | The kick itself breaks I_9 = I_W |

The kick and the loop bring iout within 20% of I_ref about 45 us after the
enable at tt (scratch copy of the bench), but the
Wilson current then overshoots, because b runs ahead of a while the kick
flows and its excess drains only through Q3. The overshoot peaks at 1.7 to 4.8
times the final current and decays over 200 to 400 us, so t_start (within
10%) is 186 to 469 us, against the 150 us aim at ss, 1.6 V, 0 C. A smaller
kick lowers the peak but delays the start, because the kick first has to
discharge the 288 um² of MP1 and MP2 on p.

A pull on b or a supply dip leaves a charged while the loop's current is
gone, and MSUC would read that charge as current and end the kick with the
loop at about a fifth of its current. Every kick therefore empties a first.
When k passes an nfet threshold, MSON (with the two S units MSOL) pulls ko
down against MSOP, four pfet S units in series, and MSOC (8/8 um, about
0.55 pF) makes that fall last about a microsecond. Meanwhile MSOA (gate k)
empties a through MSOD. ko comes back only once k is under an nfet
threshold, and MSON is twice MSOA by aspect ratio, so MSOA is well off by
then. A clean enable, where k stays at vdd from power-down, never opens
MSOD. A version that recharged ko through a pfet gated by k turned on while
k was still a volt high, emptied a at the end of the kick, and ran the first
periods at 7 to 16 us at ff, 2.0 V, 70 C on the extracted core. MSON is
small because MSUT lifts k with a few nA. In power-down MSOP_1 is cut by
enb, where k sits at vdd, and MSOE empties ko, so a re-enable 10 ns after a
disable meets the same one-shot state as an enable from a long power-down.
Running, k sits at vss and the one-shot draws nothing.

After a supply dip to 0.4 V the loop is left half charged (b near 0.7 V, a
near 0.37 V, p near 1.2 V), p − b stays under MSUT's threshold, and the
loop creeps for more than a millisecond. The dip has a reset of its own. MBH,
a diode-connected 0.5/2 um pfet in its own well on bh, charges bh (MCBH,
8/8 um, about 0.55 pF) to 0.2 to 0.35 V under vdd through the well's
junction, and nothing flows back when vdd falls. MBP (a standard pfet of
2/0.15 um, gate vdd, source and well on bh) turns on once vdd lies a short
pfet's threshold under bh, so only in a dip of about a volt or more, and
lifts bd to bh. Its minimum length gives it about 1 uA at 0.8 V of gate
drive at ss, 1.6 V, 0 C, where a 1/1 um device carries 2.5 nA and missed
the dip (1.57 ms). MBA, MBB and MBG (0.5/2 um, as the power-down clamps)
then empty a, b and g within a few microseconds. When the supply returns,
MBL (one S unit, gate vdd) empties bd within a microsecond, and the loop
starts through MSUT as from power-down. Running, MBP is off and bd sits at
vss, so the reset draws nothing and does not act on a ramp or a step of the
supply within its range.

An earlier version also had a restart comparator, which kicked through a
second gate (k2) whenever the Wilson current fell under 0.7 of Q10's. With
the one-shot and the dip reset in place the block recovers without it, so it
was removed with its 25 devices. The block bench
(schematic) then still recovers from the pull on b, the dip, the three
re-enables and the supply ramp at tt, ss_1v6_0c, ff_2v0_70c and
ss_1v6_70c_mimlow:

| Corner | I_ref (nA) | Block current (nA) | Pull back within 10% (us) | Dip back within 10% (us) | 10 ns re-enable back (us) |
|---|---|---|---|---|---|
| tt | 4.979 | 8.28 | 231 | 190 | 354 |
| ss_1v6_0c | 4.548 | 7.76 | 292 | 175 | 484 |
| ff_2v0_70c | 5.309 | 9.11 | 218 | 243 | 221 |
| ss_1v6_70c_mimlow | 4.415 | 7.30 | 390 | 414 | 247 |

The block current fell from 8.69 to 8.28 nA at tt. I_ref fell by about 1%,
because Q11's first two strings now take their drain from vdd again.

## Results

All figures come from `benches/iref.sp` through signoff, schematic with the
marked wire loads. The five locked corners come from `signoff sim
signoff/slato.toml iref --corner tt,ss_1v6_0c,ss_2v0_70c,ff_1v6_0c,ff_2v0_70c
-j 2 --samples 0`, the others from `signoff sim signoff/crossings.toml iref
--corner ... -j 2 --samples 0`. The bench enables at 10 us and takes I_ref
and the own current (iout excluded) at 1.19 ms, the power-down current at
9 us, t_start as the last time iout is outside 10% of I_ref, and the
overshoot as the peak of iout after the enable over I_ref. The MIM corner
does not reach this block, so each mimlow and mimhigh pair is the same run.
The table predates the one-shot, the dip reset and the removal of the
restart comparator. The block bench figures of the present start-up at four
corners are in Start-up and power-down.

| Corner | I_ref (nA) | vs tt | Own (nA) | Power-down (nA) | t_start (us) | Overshoot |
|---|---|---|---|---|---|---|
| tt | 4.981 | +0.0% | 8.27 | 0.084 | 258 | 215% |
| ss_1v6_0c | 4.549 | -8.7% | 7.75 | 0.070 | 321 | 120% |
| ss_2v0_70c | 4.392 | -11.8% | 7.25 | 0.103 | 344 | 252% |
| ff_1v6_0c | 5.298 | +6.4% | 8.78 | 0.072 | 260 | 134% |
| ff_2v0_70c | 5.317 | +6.7% | 8.87 | 0.107 | 271 | 236% |
| ff_1v6_0c_mimhigh | 5.298 | +6.4% | 8.78 | 0.072 | 260 | 134% |
| ff_1v6_70c_mimhigh | 5.357 | +7.6% | 8.95 | 0.085 | 348 | 108% |
| ff_1v6_70c_mimlow | 5.357 | +7.6% | 8.95 | 0.085 | 348 | 108% |
| ff_2v0_70c_mimhigh | 5.317 | +6.7% | 8.87 | 0.107 | 271 | 236% |
| fs_1v6_0c_mimhigh | 5.097 | +2.3% | 8.71 | 0.069 | 280 | 115% |
| fs_1v6_0c_mimlow | 5.097 | +2.3% | 8.71 | 0.069 | 280 | 115% |
| fs_1v6_70c_mimhigh | 5.062 | +1.6% | 8.52 | 0.079 | 396 | 67% |
| fs_1v6_70c_mimlow | 5.062 | +1.6% | 8.52 | 0.079 | 396 | 67% |
| fs_2v0_0c_mimhigh | 5.057 | +1.5% | 8.63 | 0.092 | 186 | 313% |
| fs_2v0_0c_mimlow | 5.057 | +1.5% | 8.63 | 0.092 | 186 | 313% |
| fs_2v0_70c_mimhigh | 5.029 | +1.0% | 8.45 | 0.101 | 282 | 259% |
| fs_2v0_70c_mimlow | 5.029 | +1.0% | 8.45 | 0.101 | 282 | 259% |
| sf_1v6_0c_mimhigh | 4.771 | -4.2% | 7.86 | 0.073 | 293 | 142% |
| sf_1v6_0c_mimlow | 4.771 | -4.2% | 7.86 | 0.073 | 293 | 142% |
| sf_1v6_70c_mimhigh | 4.754 | -4.5% | 7.80 | 0.088 | 410 | 109% |
| sf_1v6_70c_mimlow | 4.754 | -4.5% | 7.80 | 0.088 | 410 | 109% |
| sf_2v0_0c_mimhigh | 4.734 | -5.0% | 7.79 | 0.095 | 199 | 374% |
| sf_2v0_0c_mimlow | 4.734 | -5.0% | 7.79 | 0.095 | 199 | 374% |
| sf_2v0_70c_mimhigh | 4.721 | -5.2% | 7.74 | 0.111 | 301 | 295% |
| sf_2v0_70c_mimlow | 4.721 | -5.2% | 7.74 | 0.111 | 301 | 295% |
| ss_1v6_0c_mimlow | 4.549 | -8.7% | 7.75 | 0.070 | 321 | 120% |
| ss_1v6_70c_mimlow | 4.416 | -11.3% | 7.29 | 0.080 | 469 | 71% |
| ss_2v0_0c_mimlow | 4.527 | -9.1% | 7.70 | 0.093 | 406 | 379% |
| ss_2v0_70c_mimlow | 4.392 | -11.8% | 7.25 | 0.103 | 344 | 252% |

I_ref stays within −11.8% and +7.6% of tt at every corner, against 3.82 to
6.08 nA (−24% to +22%) in the first cut. The skewed corners (sf, fs) are
within ±5.2%. The largest terms are the 0.5 um width at ss and ff and the
temperature and supply terms above.

Recovery, from the same runs. The bench pulls b to vss for 20 us at 1.2 ms,
dips VDD to 0.4 V for 50 us at 2.4 ms, and re-enables 10 ns, 1 us and 100 us
after `en` falls at 3.6, 4.6 and 5.6 ms. Each column gives iout 1 ms after
the event against I_ref, and the back columns the time from the end of the
event until iout stays within 10% (1137 us means it never came back in the
window). A second copy on a supply ramped from 0 V in 1 ms, with its enable
following VDD through a kit buffer, is compared with I_ref at 6.79 ms.

| Corner | b pulled: I 1 ms later | back within 10% (us) | dip: I 1 ms later | back (us) | re-enable 10 ns | 1 us | 100 us | ramp: I vs enable (%) | ramp settled (ms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.1% | 44 | -85.2% | 1136 | -83.1% | 0.1% | 0.0% | 0.02 | 1.14 |
| ss_1v6_0c | -0.0% | 189 | -95.7% | 1137 | -96.6% | 0.0% | 0.1% | 0.03 | 1.21 |
| ss_2v0_70c | 0.2% | 376 | -66.5% | 1136 | -43.6% | -0.1% | -0.1% | 0.22 | 1.19 |
| ff_1v6_0c | -0.0% | 293 | -89.7% | 1137 | -85.1% | 0.1% | 0.0% | 0.05 | 1.16 |
| ff_2v0_70c | -0.1% | 323 | -11.2% | 1014 | -2.3% | -0.0% | -0.0% | 0.52 | 1.11 |
| ff_1v6_0c_mimhigh | -0.0% | 293 | -89.7% | 1137 | -85.1% | 0.1% | 0.0% | 0.05 | 1.16 |
| ff_1v6_70c_mimhigh | -18.4% | 1080 | -20.6% | 1121 | 0.1% | -0.0% | -0.0% | 0.54 | 1.13 |
| ff_1v6_70c_mimlow | -18.4% | 1080 | -20.6% | 1121 | 0.1% | -0.0% | -0.0% | 0.54 | 1.13 |
| ff_2v0_70c_mimhigh | -0.1% | 323 | -11.2% | 1014 | -2.3% | -0.0% | -0.0% | 0.52 | 1.11 |
| fs_1v6_0c_mimhigh | -0.0% | 302 | -97.9% | 1137 | -98.7% | 0.1% | 0.0% | 0.04 | 1.17 |
| fs_1v6_0c_mimlow | -0.0% | 302 | -97.9% | 1137 | -98.7% | 0.1% | 0.0% | 0.04 | 1.17 |
| fs_1v6_70c_mimhigh | -32.2% | 1169 | -88.6% | 1136 | -82.9% | -0.0% | -0.0% | 0.14 | 0.98 |
| fs_1v6_70c_mimlow | -32.2% | 1169 | -88.6% | 1136 | -82.9% | -0.0% | -0.0% | 0.14 | 0.98 |
| fs_2v0_0c_mimhigh | 0.1% | 231 | -97.5% | 1136 | -99.0% | 0.1% | 0.0% | 0.06 | 1.07 |
| fs_2v0_0c_mimlow | 0.1% | 231 | -97.5% | 1136 | -99.0% | 0.1% | 0.0% | 0.06 | 1.07 |
| fs_2v0_70c_mimhigh | -0.1% | 349 | -79.4% | 1137 | -64.7% | -0.1% | -0.0% | 0.09 | 1.13 |
| fs_2v0_70c_mimlow | -0.1% | 349 | -79.4% | 1137 | -64.7% | -0.1% | -0.0% | 0.09 | 1.13 |
| sf_1v6_0c_mimhigh | 0.2% | 432 | -43.7% | 1137 | 0.3% | 0.1% | 0.0% | 0.03 | 1.20 |
| sf_1v6_0c_mimlow | 0.2% | 432 | -43.7% | 1137 | 0.3% | 0.1% | 0.0% | 0.03 | 1.20 |
| sf_1v6_70c_mimhigh | -28.7% | 1169 | -3.3% | 824 | 0.0% | -0.0% | -0.0% | 0.52 | 1.17 |
| sf_1v6_70c_mimlow | -28.7% | 1169 | -3.3% | 824 | 0.0% | -0.0% | -0.0% | 0.52 | 1.17 |
| sf_2v0_0c_mimhigh | 0.0% | 236 | -26.9% | 1128 | -19.6% | 0.2% | 0.0% | 0.02 | 1.09 |
| sf_2v0_0c_mimlow | 0.0% | 236 | -26.9% | 1128 | -19.6% | 0.2% | 0.0% | 0.02 | 1.09 |
| sf_2v0_70c_mimhigh | -0.0% | 368 | -2.3% | 775 | -3.3% | -0.2% | -0.1% | 0.50 | 1.16 |
| sf_2v0_70c_mimlow | -0.0% | 368 | -2.3% | 775 | -3.3% | -0.2% | -0.1% | 0.50 | 1.16 |
| ss_1v6_0c_mimlow | -0.0% | 189 | -95.7% | 1137 | -96.6% | 0.0% | 0.1% | 0.03 | 1.21 |
| ss_1v6_70c_mimlow | -59.0% | 1169 | -65.2% | 1138 | -8.1% | 0.0% | 0.0% | 0.22 | 0.99 |
| ss_2v0_0c_mimlow | -0.1% | 261 | -94.9% | 1137 | -98.0% | 0.2% | 0.1% | -0.02 | 1.11 |
| ss_2v0_70c_mimlow | 0.2% | 376 | -66.5% | 1136 | -43.6% | -0.1% | -0.1% | 0.22 | 1.19 |


- The b pull-down recovers at every corner at 0 C and at 2.0 V, within 44 to
  432 us. At 1.6 V and 70 C it is still 18 to 59% low after 1 ms.
- The dip is not recovered within 1 ms at most corners (half-charged state,
  see Start-up).
- The 10 ns re-enable in this bench starts from the state that the dip left,
  so a failed dip shows again there. Started from a running reference
  (scratch deck with only the 10 ns disable, tt and ss_1v6_0c), it recovered:
  4.999 nA 1.2 ms later at tt with a peak of 5.40 nA, and 4.552 nA at
  ss, 1.6 V, 0 C.
- The 1 us and 100 us re-enables recover at every corner, within 0.2%.
- The supply ramp starts at every corner and settles by 0.98 to 1.21 ms.

In the macro (`signoff sim signoff/slato.toml osc --corner tt -j 2 --samples 0`,
schematic, before the one-shot and the dip reset) the oscillator ran at
10.265 kHz with 100.87 nW. With the present start-up on the extracted core
the pd bench at ff_2v0_70c gives 1.73 nA
(`signoff sim signoff/slato.toml pd --corner ff_2v0_70c`), and the planted
fault (`tests/faults/startup_left_on.patch`, applied with `patch -p1` to a
copy of the repository, `make layout` there) gives 177.7 nA on the same
bench, against the 20 nA row.

## Not run

- The kick still peaks at 1.5 to 3.7 times the final current in the block
  bench, and the loop then settles with the slow time constant of Settling.
  The start-up meets neither the 150 us aim at ss, 1.6 V, 0 C nor the 20%
  overshoot aim. In a 10 us supply ramp at tt the clock periods after clk_ok
  run up to 65% long (see the design notes).
- The block bench with the present start-up was run at four corners only,
  and the table of Results at the other corners predates it.
- The mismatch of the start-up devices and of the power-down clamps was not
  split out. The split above is from offset runs times the kit's matching
  constants, not from runs with mismatch on subsets of devices.
- Noise.

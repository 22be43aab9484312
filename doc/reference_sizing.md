# Reference sizing

`analog/slato_iref.sp` holds slato_iref, the current reference of SLATO. It
sinks I_ref at `iout` from the mirror bank's input diode, makes `enb` from `en`
for the other blocks, and draws nothing but leakage when `en` is low. This
page shows you how its current follows from its loop, how the sizes were
chosen, and what the block runs gave.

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

Every device in the loop is an nfet_01v8 built from repeated unit instances.
Q10, Q11 and Q2 share one unit (w = 2 um, l = 4.5 um) and are each a stack of
four units in series.

```
 vdd ──┬─────────────┬──────────────┬────────────
       MP1 (diode)   MP2            Q11 drain
       │ p           │ b            │
       Q9C (gate b)  ├── Q3 diode ──┤ g = V_BIAS         Q11: gate b, source a
       │             │   b → g      │                    Q10: diode at a
       Q9 (gate g)   MCB            Q2 (gate a)          Q2:  gate a, drain g
       │             │              │
 vss ──┴─────────────┴──────────────┴────────────

 iout ── Q11O (gate b) ── o ── Q10O (gate a) ── vss      two stacks each
```

- Q10 (diode), Q11 (output device, gate on b) and Q2 (input device) form a
  Wilson mirror. Q11's drain goes to vdd, so the loop never depends on the
  headroom that the load leaves at `iout`.
- Q3, a diode-connected stack, sits between the output gate b and the input
  device's drain g, so it sets V_BIAS = g = b − V_GS3.
- V_BIAS drives Q9, the current-source stage. Its drain current comes back
  through MP1 and MP2 into b, which closes the self-biased loop. Q9C holds
  Q9's drain near 0.45 V at any supply.
- Q10O and Q11O copy the Wilson current twice into `iout`. Q11O is a cascode
  whose source o sits at the voltage of a, so the copy sees the same drain
  voltage as Q10 and `iout` sees a high output resistance.
- MCB and MCG are gate capacitors that damp the loop (see Compensation).

## Current equation

Around the loop, b = V_GS10 + V_GS11 and g = b − V_GS3, so

    V_GS9 + V_GS3 = V_GS10 + V_GS11

Q9, Q10 and Q11 are in weak inversion, I = I_D0·K·exp((V_GS − V_T)/(n·V_t)).
Q10 and Q11 carry the Wilson current I_W. Q2 copies it into Q3, so
I_3 = (K2/K10)·I_W. Nothing but Q3 draws current from b, so MP2 carries I_3,
and with MP2 = m·MP1 the current-source stage carries I_9 = I_3/m. Putting
V_GS10 and V_GS11 into Q9's law:

    I_9 = I_D0·K9 · (I_W/(I_D0·K10)) · (I_W/(I_D0·K11)) · exp((V_T10 + V_T11 − V_T9 − V_GS3)/(n·V_t))

and solving with I_9 = (K2/(m·K10))·I_W and I_ref = N·I_W gives the block's
form of equation 1:

    I_ref = I_D0 · N·K2·K11/(m·K9) · exp((V_GS3 + δV_TH) / (n·V_t))
    δV_TH = V_T9 − V_T10 − V_T11

| Term | Where it comes from | Value here |
|---|---|---|
| N | output stacks Q10O, Q11O per Wilson stack | 2 |
| m | MP2 over MP1 | 1 |
| K2, K10, K11 | Wilson devices, 2/(4 × 4.5) | 0.111 |
| K9 | current-source stage, 2 × 11.01/4 | 5.5 |
| V_GS3 | Q3 in moderate inversion at I_3 | 0.699 V |
| V_T9 | gate drive of the current-source stage | + |
| V_T10, V_T11 | the Wilson stack that sets b | − |

V_GS3 stays explicit, as in equation 1, because Q3 is out of weak inversion
and its gate voltage is not a logarithm of its current. With the EKV
interpolation I_3 = I_S3·[ln(1 + e^(v3/2))]², V_GS3 = V_T3 + n·V_t·v3 and
I_S3 = I_S□·K3, the equation above fixes v3 by

    IC3·e^(−v3) = B,    B = K2²·K11 / (m·K9·K10·K3) · exp(ΔV_T/(n·V_t)),
    ΔV_T = V_T3 + V_T9 − V_T10 − V_T11

and I_ref = N·(K10/K2)·I_S□·K3·IC3. The left side falls from 1 in weak
inversion towards zero as Q3 inverts further, so a solution exists only for
B < 1, and then it is unique. The current is set by Q3's specific current,
scaled by the inversion level that the ratios in B allow. The zero-current
state is also a solution, which is why the block needs its start-up.

## Sizing

1. Currents. N = 2 sets I_W = 2.5 nA for I_ref = 5 nA. K2 = K10 sends 2.5 nA
   through Q3, and m = 1 gives I_9 = 2.5 nA. The block draws I_W + I_3 + I_9,
   7.5 nA, plus about 0.3 nA in the start-up sense branch.
2. Q3. At 2.5 nA it must be out of weak inversion, IC3 of 1 to 4, which with
   the kit's I_S□ of about 0.8 uA (estimated from the block's operating
   point) asks for K3 near 1/500. Q3 is 12 units of w = 0.5 um, l = 20 um in
   series (K3 = 1/480, 120 um²). The width is 0.5 um because the kit's ss
   nfet model returns NaN at w = 0.42 um near zero V_DS, and each unit stays
   inside the kit's longest bin (20.2 um). A longer Q3 inverts more, but its
   channel takes longer to charge (the transit time grows with L²), which
   the start-up limit forbids.
3. Q10, Q11, Q2. Weak inversion at 2.5 nA (IC near 0.03) and at least 31 um²
   each: four units of 2 um × 4.5 um, 36 um².
4. Q9. B is set near 0.3 through K9, which puts Q3 at IC3 ≈ 1.4 by the
   estimate above. The width was then trimmed in a block run to give 5.0 nA
   at tt, 1.8 V, 27 C, which gives two units of 11.01 um × 4 um, 88 um².
5. Temperature. I_S3 rises with T (mobility times T²), and the slope is
   cancelled by the temperature coefficient of ΔV_T, which differs between the
   kit's bins. The length of the Wilson unit is the handle: with Q9 retrimmed
   for 5 nA each time, these block runs (tt, 1.8 V) show how it tilts I_ref.

| Wilson unit length | I_ref(0 C) − I_ref(27 C) | I_ref(70 C) − I_ref(27 C) |
|---|---|---|
| 4.0 um | +0.6% | −4.2% |
| 4.5 um (chosen) | −1.9% | −0.3% |
| 5.0 um | −3.9% | +2.8% |
| 5.5 um | −6.4% | +7.0% |

   If you need a tilt to cancel the temperature coefficient of ΔV, move this
   length and retrim Q9's width.

The exponent devices carry these gate areas: Q3 120 um², Q9 88 um², Q10, Q11
and Q2 36 um² each, all as repeated units. The mismatch run has not been
done for this block.

## Surviving threshold

All five thresholds of the loop belong to nfets. In the exponent V_T3 (inside
V_GS3) and V_T9 enter with a plus sign and V_T10, V_T11 with a minus sign, so
they cancel by type and no threshold survives. The finding of the SLATO
plan review that one threshold always survives holds for equation 1 as
printed, where V_GS3 appears twice, but not for this loop, where it appears
once.

No pfet sits in the exponent, so the block does not have the large-area pfet
survivor, raising I_ref at ss, that SLATO architecture (section Reference)
asks for. Two facts of this kit stand against it:

- At a few nA a pfet_01v8 needs 0.76 to 0.82 V of V_SG at 27 C and up to
  0.85 V at ss, 0 C. The loop needs two gate voltages stacked on one side,
  and two pfets do not fit under 1.6 V with any headroom left for the
  mirrors.
- A net threshold left in the exponent moves the current by
  exp(V_T/(n·V_t)). With V_T near 0.5 V this alone tilts I_ref by about 7%
  per kelvin, which no ratio can cancel against the 3% window over 0 to 70 C.

What moves I_ref at the corners is therefore Q3's specific current. At ss the
gate oxide is 3.7% thicker and Q3's 0.5 um width loses 45 nm (9%) to the
active-area shift, so I_ref falls by 15 to 20%. At ff it rises by 15 to
20%. The nfet threshold shifts cancel within a few millivolts, as the table
below shows. I_ref falls at ss together with the high MIM corner, so
both push the frequency down at ss_1v6_0c.

Thresholds of the exponent devices, from the model's vth at the operating
point of a scratch block run (schematic, 1.8 V, 27 C, iout loaded by a 6/6
pfet diode). A stack gives the mean of its units and their range, which comes
from the body effect along the stack.

| Device | Role in the exponent | tt vth (V) | units (V) | ss − tt (mV) | ff − tt (mV) | V_GS at tt (V) |
|---|---|---|---|---|---|---|
| Q3 | + (in V_GS3) | 0.608 | 0.599 to 0.623 | +15.6 | −17.0 | 0.699 |
| Q9 | + | 0.535 | 0.535 | +14.9 | −14.9 | 0.291 |
| Q10 | − | 0.545 | 0.541 to 0.551 | +16.5 | −16.6 | 0.444 |
| Q11 | − | 0.649 | 0.645 to 0.654 | +18.7 | −18.7 | 0.546 |
| Q2 | ratio K2/K10 | 0.545 | 0.541 to 0.551 | +16.5 | −16.6 | 0.444 |

ΔV_T = V_T3 + V_T9 − V_T10 − V_T11 is −51.0 mV at tt, −55.7 mV at ss and
−47.6 mV at ff.

## Compensation

The loop reaches g along two paths from b. Through Q3, g follows b. Through
Q11, a and Q2, a rise of b pulls g down. At low frequency they nearly cancel,
and the loop gain is 0.38. Near 7 kHz the two paths part and, without MCB and
MCG, the loop gain peaks at 0.996 with little phase, so the loop rings and a
large start-up step ends in a slow collapse. MCB (about 1.7 pF on b) and MCG
(about 0.3 pF on g) lower the peak to 0.42 at 2.2 kHz. These figures come
from an AC run of the loop broken at MP2's gate (scratch, tt, 1.8 V, 27 C).

## Start-up and power-down

In power-down MSUR holds k at vdd, and during a supply ramp MSUK lifts k
with vdd. When `en` rises, MSUI pulls p down through the limiter MSUL, so
MP1 and MP2 charge b. MSUC (16 times the Wilson current) and MSUP (a small
copy of MP1, so a share of the kick) compare at k. Once the Wilson current
outweighs that share, k falls and the kick stops. Running, MSUP leaves 0.26 nA
through MSUC at tt and 0.34 nA at ff, 2.0 V, 70 C (scratch operating points).

With `en` low, MCLP holds p at vdd and MCLA, MCLB and MCLG hold a, b and g at
vss, so every loop device and the output copy are off. MSUS cuts the kick
path. The inverter that makes `enb` is 0.5 um × 2 um on both sides.

## Results

All figures come from `benches/iref.sp` through signoff (`signoff sim
signoff/slato.toml iref --corner CORNER`, schematic, 500 us transient, en
rising at 10 us). i_block_na is the block's own supply current with iout
excluded, t_start_us runs from the enable until iout stays within 10% of its
final value, and i_pd_na is taken at 9 us, before the enable.

| Corner | I_ref (nA) | Own current (nA) | t_start (us) | Power-down (nA) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 5.006 | 7.77 | 108 | 0.039 |
| ss, 1.6 V, 0 C | 4.244 | 6.59 | 127 | 0.033 |
| ss, 2.0 V, 70 C | 4.022 | 6.28 | 173 | 0.052 |
| ff, 1.6 V, 0 C | 5.744 | 8.90 | 90 | 0.033 |
| ff, 2.0 V, 70 C | 6.010 | 9.34 | 102 | 0.059 |

| tt, 1.8 V | I_ref (nA) | Run |
|---|---|---|
| 0 C | 4.915 | `signoff sim signoff/slato.toml iref --corner tt --at temp=0,70` |
| 27 C | 5.006 | `signoff sim signoff/slato.toml iref --corner tt` |
| 70 C | 4.978 | `signoff sim signoff/slato.toml iref --corner tt --at temp=0,70` |

At tt and 27 C, I_ref is 5.035 nA at 1.6 V and 4.978 nA at 2.0 V
(`--at vdd=1.6,2.0`), a supply sensitivity of −2.9% per volt. In a scratch
run with vdd ramping from 0 to 1.8 V in 1 ms and `en` tied to vdd, the block
started near 1.1 V and reached 5.006 nA by 1.2 ms (tt, 27 C). At ss, 1.6 V,
0 C it started near 1.15 V and settled at 4.246 nA by 1.4 ms.

Note that iout overshoots after the kick (to 77 nA at tt, 12 us after the
enable) and comes down within the settling time above, so the bank sees a
brief excess current after every enable.

## Not run

- Mismatch runs, so the reference's share of the frequency sigma is not
  known. The exponent devices meet the 31 um² floor. MP1 and MP2 (32 um²
  each) set the ratio m in weak inversion and are the largest expected
  mismatch term.
- The block with the real mirror bank, the layout, extraction and the full
  signoff run of the configuration.
- Corners other than the five above, and noise.

# Notes on the reference's start-up and dip reset

## Dip reset drawn with a low-threshold pfet

XMBP, the pfet that lifts bd in a supply dip, was a pfet_01v8_lvt (1 x 1 um),
a device outside the macro's set of nfet_01v8, pfet_01v8 and cap_mim_m3_1.
A standard 1 x 1 um pfet had missed the dip at ss, 1.6 V, 0 C (1.57 ms),
because it carries only 2.5 nA at 0.8 V under bh there. A DC probe of
candidate devices at ss, 1.6 V, 0 C (source 1.2 V, drain 0.3 V) gave at
0.8 V gate drive 2.5 nA for 1/1 um, 12 nA for 4/0.5 um, 2.1 uA for
4/0.15 um and 1.8 uA for the lvt 1/1 um device. XMBP is now a standard
pfet_01v8 of 2/0.15 um, whose short-channel threshold does what the implant
did. Running, its gate sits 0.2 to 0.35 V above its source, so it stays off.

On the extracted core (commit ff3ebd9, `signoff sim signoff/crossings.toml
brownout`) every brown-out row is met:

| Corner | dip_recover_ms | pull_recover_ms |
|---|---|---|
| tt | 0.458 | 0.748 |
| ss_1v6_0c | 0.343 | 0.759 |
| ff_2v0_70c | 0.713 | 0.681 |
| ss_1v6_70c_mimlow | 0.543 | 0.440 |
| fs_1v6_70c_mimlow | 0.445 | 0.698 |

The pd bench at ff_2v0_70c gives 1.75 nA (1.53 nA with the lvt device).

## Restart comparator removed

The restart comparator (MSUD, MSUE, MSUR, MSUG, MSUH, MSUV, MSUW, MCS, MSUX,
MSUY and MSUJ, with MSOM and MSOB in the one-shot) kicked through k2 when the
Wilson current fell under 0.7 of Q10's. It was added for the half-charged
state after a supply dip, before the one-shot and the dip reset existed. With
both in place, a copy of the block without it (scratch copy of
`benches/iref.sp`, schematic) recovers from every disturbance of the bench:

| Corner | Pull back within 10% (us) | Dip back (us) | 10 ns re-enable back (us) | 1 us | 100 us | Block current (nA) |
|---|---|---|---|---|---|---|
| tt | 231 | 190 | 354 | 330 | 203 | 8.28 (8.69 before) |
| ss_1v6_0c | 292 | 175 | 484 | 452 | 178 | 7.76 |
| ff_2v0_70c | 218 | 243 | 221 | 227 | 258 | 9.11 |
| ss_1v6_70c_mimlow | 390 | 414 | 247 | 297 | 435 | 7.30 |

Every current 1 ms after its event lies within 0.5% of I_ref. The comparator
and its 25 devices were removed, which also takes 0.41 nA off the block at tt
and one shelf off the core (135 x 274.2 um from 135 x 287.4 um). I_ref fell
by 1.0%, because Q11's first two strings take their drain from vdd again.

## Kick overshoot and slow settling (finding F8), not fixed

The loop was linearised at its operating point (tt, 1.8 V, 27 C, the block
with the bench's load, an AC current injected into a, b, g and p in turn and
the 4 x 4 admittance read at 10 Hz and 1 kHz). Its poles are a fast pair at
-10.3 +/- 3.5j kHz (15.5 us) and a slow pair at -1.07 +/- 0.93j kHz, a time
constant of 149 us with a damping ratio of 0.75. Released from a state on
its own quasi-static curve (the loop broken at Q9C's drain and forced with a
current into p, scratch block decks), the loop needs 559, 405, 285, 205 and
410 us to come within 3% of its final current from 40, 60, 80, 120 and 200%
of it. The landed kick leaves g about 15 mV and b about 0.1 V above that
curve, so after it the current peaks at about 3 times its final value and
is still 5% off 300 us later at tt (10% after the 10 ns re-enable).

The quasi-static curve also shows why no comparison of two loop currents
can end a kick at a set fraction of the final current. With a kick into p,
MP2, Q3, Q2 and Q10 all carry the same current I_in, whatever part of it the
kick supplies, so any two copies of them give the same ratio in the kicked
state as at the operating point. Q9's own current, I_9 = F(I_in), is the only
branch that tells the two apart, and F is flat there: g stays between 0.250
and 0.273 V while I_in runs from 1 to 12 nA. A set fraction needs a second
current of known size, which the specification's devices give only through
strong inversion or leakage, each spanning a factor of several over the
corners.

Attempts, each a scratch copy of the block in a scratch deck (schematic, the
bench's load, enable at 10 us, a 10 ns disable at 1.2 ms). The figure
is the largest deviation of iout from its final value later than 300 us
after the enable, then after the re-enable.

| Attempt | tt | ff_2v0_70c | ss_1v6_0c | Result |
|---|---|---|---|---|
| Landed start-up | 5.0% / 10.4% | 4.6% / 4.4% | | |
| Kick from MSUT alone, k pulled down by two Q9 units, no hold, no restart, no one-shot, no dip reset | 33% / 18% | | | the kick runs until g rises, peak 25 times the final current |
| Limiter of 48 units (half the kick) | 27% / 17% | 25% / 6.2% | 19% / 30% | peak 1.4 times, then a plateau that decays over 300 us |
| Kick ended on the Q11 strings' current instead of a | 21% / 25% | | | ends too late, 13 times |
| MCB removed, or halved | 25% / 42%, 11% / 22% | | | larger peak |
| MCB at 20 x 20 um (near-critical slow pair in the linear model) | 26% / 5.1% | | | the start got worse |
| Capacitor between b and a (1, 2, 4 pF, ideal) | 69% to 120% | | | loop fails to start cleanly |
| Sink on b for the Wilson current above 1.11 times Q9's (10 N units) | 48% / 70% | | | sinks while a is charging, leaves the loop at half current |
| Bidirectional corrector (sink above 1.11, source below 0.89 of Q9's) replacing the restart, one-shot and dip reset | 51% / 69% | | | as above, and the source is too weak near half current |
| g clamped to vss while k is high | 36% / 52% | | | g then lags and the loop creeps from 0.63 times |
| g clamped by a switched diode of 36 Q9 units while k or k2 is high | 3.4% / 21% | 3.0% / 6.1% | | g no longer overshoots, b still does |
| same with 18 units | 3.1% / 18% | | | |
| same, with the 48-unit limiter | 2.5% / 34% | 15% / 6.2% | | |
| pfet copy of MP1 into a while k is high (1/4 and 1/2 of MP2) | 77% / 51%, 79% / 53% | | | kick latches longer |
| Restart comparator removed | 4.2% / 10.2% | | | kept, see the previous entry |
| Restart comparator removed, g clamped by 36 Q9 units | 4.4% / 23% | | | |

None of the changes to the kick met the target at both enables and two
corners, and none was kept. The removal of the restart comparator did move
the figure in the macro. On the extracted core the largest deviation of a
clk_out period after clk_ok from the settled period in the wake bench went
from 4.52% to 3.46% at tt (at the 10 ns re-enable) and from 4.49% to 3.04% at
ff_2v0_70c (at the 1 us re-enable), from a scratch evaluation of wake.dat
(table in Figures). With it every clk_out period after clk_ok lies within
3.5% of the settled period in the wake bench at the five locked corners
and the two skewed crossings. The
kick itself is unchanged, so the 1 ms ramp at ff_2v0_70c still gives a first
period after clk_ok 11% short, the ramp bench still counts 1 to 8 runts, and
the 10 us ramp still fails (next entry).

## Supply ramps of 10 us and 10 ms

Scratch copies of the ramp bench's run folder (extracted core of commit
ff3ebd9, tt) with the ramp time, the reset's release at 1.2 V and the run
length changed, measured with `python3 -m slato.measure ramp`:

| Ramp | settle_ms | ramp runts | clk_ok (ms) | Periods after clk_ok | Largest deviation after clk_ok |
|---|---|---|---|---|---|
| 1 ms (the bench) | 1.105 | 7 | 1.024 | 98.3, 101.0, 101.2, 100.6 us | 2.1% |
| 10 us | 0.820 | 8 | 0.105 | 108.5, 163.7, 155.4, 128.3, 111.2 us | 65% |
| 10 ms | 9.002 | 3 | 7.248 | 82.9 to 85.3 us | 16% |

The reference starts at both ends. In the 10 us ramp the kick's overshoot
runs the first periods fast enough for clk_ok to come 95 us after the ramp,
and the loop then undershoots, so the first periods after clk_ok are up to
65% long. In the 10 ms ramp clk_ok comes while VDD is still at 1.30 V, below
the specification's range, where the periods are 14 to 16% short; it is not the
kick. Both fail the 5% target after clk_ok.

## Open

- The kick is unchanged, and four start-up mechanisms remain (enable
  stretch, kick with its hold and stop, one-shot on a, dip reset). The
  single current-sensing start-up was not found; the reason is in the F8
  entry above.
- The block draws 8.28 nA at tt against 7.47 nA in the three loop branches,
  so the start-up, the enable inverter and the dip reset take about 0.8 nA
  running, over the 0.5 nA aim. MSUP is the larger part.
- F8 in the ramp bench: 11% at ff_2v0_70c after clk_ok (1.2 to 2.8% at the
  other six ramp corners), ramp runts 1 to 8 at every ramp corner.
  The 10 us and 10 ms ramps fail the 5% target (ff3ebd9 figures).
- Not run with the final netlist: the drift bench, the mismatch run
  (f_sigma) and the 10 us and 10 ms ramps.

## Figures

Every figure below is from the extracted core through `signoff sim` (one
bench at one corner) unless the row says otherwise. after_ok is the largest
deviation of a clock period after clk_ok from the settled period (mean of
the last four periods before the disable, or of the record's last four in
the ramp bench), from a scratch evaluation of wake.dat (clk_out) and ramp.dat
(clk), given for the four enables of the wake bench in order (first, then
10 ns, 1 us and 100 us after osc_en falls).

| Bench | Corner | Figure | after_ok | Commit |
|---|---|---|---|---|
| wake | tt | wake_ms 0.697, no early edge, no runt | 2.67, 4.52, 0.79, 0.99% | ff3ebd9 |
| wake | ff_2v0_70c | wake_ms 0.422, none, none | 4.25, 2.90, 4.49, 4.30% | ff3ebd9 |
| wake | ss_1v6_0c | wake_ms 0.921, none, none | 0.68, 3.35, 0.38, 0.29% | ff3ebd9 |
| ramp | tt | settle_ms 1.105, runts 7 | 2.14% | ff3ebd9 |
| ramp, 10 us (scratch copy) | tt | settle_ms 0.820, runts 8 | 65% | ff3ebd9 |
| ramp, 10 ms (scratch copy) | tt | settle_ms 9.002, runts 3 | 16% | ff3ebd9 |
| pd | ff_2v0_70c | i_pd 1.75 nA | | ff3ebd9 |
| wake | tt | wake_ms 0.698, none, none | 2.11, 3.46, 0.64, 0.82% | 4a7b4e1 |
| wake | ff_2v0_70c | wake_ms 0.429, none, none | 3.01, 2.28, 3.04, 2.96% | 4a7b4e1 |
| wake | ss_2v0_70c | wake_ms 0.653, none, none | 1.99, 2.22, 1.51, 1.54% | 4a7b4e1 |
| wake | ss_1v6_0c | wake_ms 0.925, none, none | 0.54, 2.77, 0.19, 0.11% | 4a7b4e1 |
| wake | ff_1v6_0c | wake_ms 0.683, none, none | 1.61, 3.03, 0.12, 0.24% | 4a7b4e1 |
| wake (crossings) | sf_2v0_0c_mimhigh | wake_ms 0.808, none, none | 0.19, 1.42, 0.31, 0.25% | 4a7b4e1 |
| wake (crossings) | fs_1v6_70c_mimlow | wake_ms 0.585, none, none | 0.94, 0.68, 0.21, 0.28% | 4a7b4e1 |
| ramp | tt | settle_ms 1.180, runts 4 | 1.89% | 4a7b4e1 |
| ramp | ff_2v0_70c | settle_ms 1.259, runts 8 | 11.0% (first period after clk_ok 73.8 us against 82.9 us) | 4a7b4e1 |
| ramp | ss_1v6_0c | settle_ms 1.312, runts 1 | 1.22% | 4a7b4e1 |
| ramp | ff_1v6_0c | settle_ms 1.230, runts 3 | 2.81% | 4a7b4e1 |
| ramp | ss_2v0_70c | settle_ms 1.383, runts 6 | 1.84% | 4a7b4e1 |
| ramp (crossings) | sf_2v0_70c_mimhigh | settle_ms 1.304, runts 6 | 2.23% | 4a7b4e1 |
| ramp (crossings) | fs_1v6_0c_mimlow | settle_ms 1.266, runts 3 | 2.66% | 4a7b4e1 |
| brownout | tt | dip 0.493 ms, pull 0.614 ms | | 4a7b4e1 |
| brownout | ss_1v6_0c | dip 0.609 ms, pull 0.800 ms | | 4a7b4e1 |
| brownout | ff_2v0_70c | dip 0.307 ms, pull 0.687 ms | | 4a7b4e1 |
| brownout | ss_1v6_70c_mimlow | dip 0.523 ms, pull 0.536 ms | | 4a7b4e1 |
| brownout | fs_1v6_70c_mimlow | dip 0.432 ms, pull 0.395 ms | | 4a7b4e1 |
| pd | ff_2v0_70c | i_pd 1.73 nA | | 4a7b4e1 |
| pd, start-up fault patch applied to a copy | ff_2v0_70c | i_pd 177.7 nA (row 20 nA: caught) | | 4a7b4e1 |
| osc | tt | f_khz 10.025, power_nw 111.8 | | 4a7b4e1 |
| `signoff run signoff/slato_core.toml` | five locked corners | SIGNOFF PASS: DRC, PEX, LVS and the fault pass; f_core 10.03 kHz at tt, 8.23 to 12.06 kHz; area 37,013 um2 | | 4a7b4e1 |

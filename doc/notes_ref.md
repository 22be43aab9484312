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

Attempts, each a scratch copy of the block (schematic, the start deck of
`build/scratch/blk`: enable at 10 us, a 10 ns disable at 1.2 ms). The figure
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

None of them meets the target at both enables and two corners, so the
start-up was not changed. The F8 rows (every clk_out period after clk_ok
within 5% in the wake and ramp benches) and ramp_runts stay open, with the
figures of the Figures section below.

## Figures

| Bench | Corner | Netlist | Figure | Commit |
|---|---|---|---|---|
| brownout | tt, ss_1v6_0c, ff_2v0_70c, ss_1v6_70c_mimlow, fs_1v6_70c_mimlow | extracted | see the table above | ff3ebd9 |
| pd | ff_2v0_70c | extracted | i_pd 1.75 nA | ff3ebd9 |

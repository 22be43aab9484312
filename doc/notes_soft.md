# Notes: clock after clk_ok, supply step, stopped clock, model run time

## Clock after clk_ok

clk_ok came while the clock was still far off its settled period (finding
F8), and no bench figure showed it. `python3 -m slato.measure wake` and
`... ramp` now print after_ok_pct, the largest deviation of a clk_out period
(rising edge to rising edge) after clk_ok from the settled period, in
percent.

| Bench | Settled period | Periods judged |
|---|---|---|
| wake | Median of the last five clk periods before the last disable | Every clk_out period of each of the four enables that starts at or after clk_ok and ends by that enable's disable |
| ramp | Median of the last three clk periods of the record | Every clk_out period after clk_ok, at least four of them, with the last rising edge of clk_out within 1.5 settled periods of the record's end |

The wake bench's last enable now stays on for 20 rising edges of clk after
clk_ok (the first three keep 6), so the record ends on a settled clock. Its
`tran` grew from 9 ms to 12.5 ms, which covers four wakes at the wake row's
1.2 ms, 38 periods after clk_ok and one period each for the gate to close,
all at 6 kHz. The ramp bench now drives clk_out out of the qualifier and
records it.

The wake figure used to compare every clk_out period between clk_ok and the
disable with the median of clk's periods there, and failed the record beyond
5%. That check also failed any record whose clock was more than 5% off its own
median after clk_ok, which is what after_ok_pct now measures, so a record
like the synthetic one with a single 10% short period could give no figure.
The check now compares each clk_out period with the clk period in which it
starts, still at 5%. It still catches a gate at half rate and a first pulse
that starts late (tests/cases). Note that with this change the wake bench
gives figures for a clock that strays after clk_ok, so only a row on
after_ok_pct can fail such a record.

In the synthetic case with one period 10% short (`wake_after_ok_short_period`)
the short period's 50 us low phase against a 60 us median also counts as a
runt, because the runt rule takes pulses under 90% of their median.

## Supply-step figure

`python3 -m slato.measure step` reads step.dat (time, vdd, clk). It finds
the steps as crossings of vdd's midpoint between its lowest and highest
level, with the same hysteresis as the clock edges, so it depends on none of
the deck's times. Each whole clk period is given to the plateau in which it
ends, so the period in which a step falls counts against the new supply. The
settled period of a plateau is the median of its last five periods.

| Figure | Meaning |
|---|---|
| step_pct | Largest deviation of any whole period after a step from that plateau's settled period, in percent |
| step_up_pct | The same over the plateaus after steps up |
| step_down_pct | The same over the plateaus after steps down |

The figure fails with no output when vdd spans under 100 mV, steps fewer
than two times, a plateau holds fewer than eight whole periods, clk stalls
(its last edge more than 1.5 settled periods before the next step or the
end), or the record is truncated or garbled. The deck (benches/step.sp) and
its bench entry are not on this branch, so the figure has been run on the
synthetic cases in tests/cases only.

## Qualifier with a stopped clock

With clk_raw stopped high after clk_ok, en low left clk_ok high over a dead
clock until the clock moved again or rst_n fell (finding F2). The gate must
wait for a falling edge there, because a clock stopped high cannot be told
from a long high phase, and closing the gate would cut the last pulse.

clk_ok is now the counter's flag masked by en (`clk_ok = counted & en`), so
it falls at once on en low at any level of clk_raw. The gate still closes on
the next falling edge, osc_en (en | gate) keeps the macro powered until then,
and its start-up can bring the clock back. That falling edge then powers the
macro down and clears the count. The counter and the gate work as before.

An en glitch now reaches clk_ok:

- Within a high phase, clk_ok goes low for the glitch's width and comes back
  with en. The count and the gate are kept, so clk_out is unchanged.
- Within a low phase, the glitch is a short disable as before. osc_en and
  clk_ok fall, and clk_ok comes back after four more whole periods.
- en low and high again over a clock stopped high brings clk_ok back high
  over the stopped clock, as a clock that stops while en is high does. The
  qualifier has no time reference of its own to see either.

The cocotb bench now expects clk_ok low on every en low, also in
disable_in_high_phase and glitch_in_high_phase. stopped_high adds recovery
when the clock moves again (a fresh count after the next enable) and en
falling and rising again over a clock stopped high. The random sequences run
as before. The planted logic slip (tests/faults/qual_count_slip.patch) was
rebased onto the renamed flop and is still caught.

The flow still meets its rows (figures below). The worst hold path is still
the removal check from en through clear_n, now onto the flop counted, at the
fast corner. clk_ok now has a path from en that passes no flop, and the flow
times it from the input budget of en to the output budget of clk_ok.

## Model bench run time

At tt on the extracted core the model bench took 564 s, and the two settle
runs of the jitter estimate took 124 s and 135 s of it. Their `tran` saves
only the last 2 us and gave no largest step, so ngspice took a fiftieth of
the saved span (40 ns) as its largest step for the whole 1.5 ms. Both runs now
give 1 us as the largest step, as the other decks do, and take 10 s and 8 s.
The printed figures did not change in any digit. The ramp-capacitance deck
took 83 to 93 s here at tt and ss_1v6_0c (four core copies to 1.56 ms at 1 us), not the longest
deck. The oscillator run (0.1 us steps over 2.5 ms) is now the longest, and it
was left as it is because its step sets f_tran and tran_jitter_pct.

`slato/model.py` writes each deck's run time to times.log in the bench's
folder, so the printed lines are unchanged.

## Figures

Every run below is a single `signoff sim` at one corner on the extracted
core, with the kit cells and slato_buf as schematics.

| Figure | Value | Run |
|---|---|---|
| wake: after_ok_pct | 4.9451% (worst in the re-enable after 10 ns, 104.01 us against a settled 99.11 us; 2.92%, 0.49% and 0.77% in the other enables) | wake, tt, commit 00ae01b |
| wake: wake_ms, early_edges, runts | 0.69649 ms, 0, 0 (wake_1 to wake_4: 0.58485, 0.49945, 0.69649, 0.683 ms) | wake, tt, commit 00ae01b |
| wake: after_ok_pct | 3.3447% (worst again in the re-enable after 10 ns, 118.35 us against a settled 114.52 us; 0.61%, 0.52% and 0.41% in the other enables) | wake, ss_1v6_0c, commit 00ae01b |
| wake: wake_ms, early_edges, runts | 0.92139 ms, 0, 0 (wake_1 to wake_4: 0.79064, 0.54609, 0.92139, 0.92016 ms); the last disable came at 7.83 ms of the 12.5 ms record | wake, ss_1v6_0c, commit 00ae01b |
| ramp: after_ok_pct | 2.2155% (101.25 us against a settled 99.05 us, clk_ok at 1.024 ms) | ramp, tt, commit 00ae01b |
| ramp: settle_ms, ok_periods, runts | 1.1047 ms, 4, 7 | ramp, tt, commit 00ae01b |
| ramp: after_ok_pct | 18.116% (the first clk_out period 67.27 us against a settled 82.15 us, clk_ok at 0.783 ms; the periods creep up to it over nine periods) | ramp, ff_2v0_70c, commit 00ae01b |
| ramp: settle_ms, ok_periods, runts | 1.1885 ms, 4, 8 | ramp, ff_2v0_70c, commit 00ae01b |
| qual: fails, unknowns | 0, 0 | `python3 -m slato.qual`, commit 150f528 |
| qual with the planted count slip | fails = 4080, unknowns = 0 | `python3 -m slato.qual` in a copy with tests/faults/qual_count_slip.patch applied, commit 150f528 |
| flow: violations, setup_slack_ns, hold_slack_ns, area_um2 | 0, 18747.3, 0.156711, 399.133 | `python3 flow/run_flow.py`, commit 150f528 |
| model, before: f_model_khz, f_tran_khz, err_pct, jitter_pct | 10.155, 10.086, 0.67537, 0.18184 | model, tt, commit cfdb57a, 564 s |
| model, after: f_model_khz, f_tran_khz, err_pct, jitter_pct | 10.155, 10.086, 0.67537, 0.18184 | model, tt, commit 3a055d2, 344 s |
| model, before: f_model_khz, f_tran_khz, err_pct, jitter_pct | 8.7265, 8.7289, 0.028438, 0.18684 | model, ss_1v6_0c, a copy of commit 863c490 with slato/model.py of commit cfdb57a, 575 s |
| model, after: f_model_khz, f_tran_khz, err_pct, jitter_pct | 8.7265, 8.7289, 0.028438, 0.18684 | model, ss_1v6_0c, commit 863c490, 344 s |

At ss_1v6_0c too every printed figure was the same in both runs, and the two
settle runs went from 121 s and 131 s to 11.9 s and 10.4 s. At tt every other
figure the model printed was the same in both runs: v_h 0.81222,
v_l 0.35555, i_c_na 19.754, i_d_na 18.094, c_pf 1.5043, c_charge_pf 1.4925,
c_discharge_pf 1.5151, t_r_us 13.017, t_f_us 12.718, jitter_charge_ns 80.999,
jitter_discharge_ns 98.072, tran_jitter_pct 0.060419.

| Model deck | Before (s) | After (s) |
|---|---|---|
| schmitt | 25 | 20.5 |
| currents | 29 | 15.6 |
| capacitance | 86 | 83.2 |
| step | 28 | 37.5 |
| osc | 124 | 158.4 |
| settle_charge | 124 | 10.3 |
| noise_charge | 2 | 1.7 |
| settle_discharge | 135 | 8.1 |
| noise_discharge | 2 | 1.5 |

The before times are taken from the files' times (one-second steps), the
after times from times.log. Other runs shared the machine in both (the flow
beside part of the second), so a deck's time can vary by tens of percent
between them. The wake bench took 750 s at tt and 701 s at ss_1v6_0c, and
the ramp bench 241 s at tt and 369 s at ff_2v0_70c, with a load average of 7
to 9 on the 8 cores.

after_ok_pct is over 5% in the ramp at ff_2v0_70c, so finding F8 stays open
there. The wake bench's worst, 4.9% at tt, is the re-enable after 10 ns.

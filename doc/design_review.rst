Design review
=============

The plan was reviewed before design work by working concrete cases through
it. Each finding below gives the failing case, its severity, the fix that is
in the design (or the reason for none) and the test or run that covers it,
with its status in the sign-off run that the README names. Rows R1 to R10
come from the review of the plan, rows F1 to F7 from the review of the first
cut, rows P1 to P3 from a second review of the plan, each run here on the
blocks before it was fixed, and rows F8 to F12 and L1 to L7 (the lesser
points) from the review of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - R1
     - The Schmitt window follows VDD: with the feedback drains on the rails,
       ΔV is 0.4, 0.6 and 0.8 V at 1.6, 1.8 and 2.0 V.
     - serious
     - The feedback drains go to vfbn and vfbp, made from vss-referred diodes
       in slato_bank. The pfet wells of the Schmitt are tied to their sources
       so that body effect does not bring VDD back in.
     - ``make schmitt`` (quasi-static sweep at tt, trips read at osc,
       schematic, single run with the clamp in the bank): V_H 0.795, 0.796
       and 0.798 V and V_L 0.364 V at 1.6, 1.8 and 2.0 V, within the ±3%
       supply term (the first cut gave a window of 0.396, 0.440 and
       0.447 V); f_corners at every corner: met.
   * - R2
     - One threshold always survives in the reference's exponent; lined up
       with the MIM corner, ss_1v6_0c and ff_1v6_0c land at 5.6 and 17.9 kHz.
     - serious
     - Not as planned. The reference built here has a loop whose exponent
       holds V_T3 (inside V_GS3) and V_T9 against V_T10 and V_T11, all
       nfets, so no threshold survives and the large-area pfet survivor of
       the plan has no place (``doc/reference_sizing.md``, Surviving
       threshold). I_ref then follows Q3's specific current, 15 to 20% low
       at ss and high at ff, in the same direction as the MIM corner.
     - Bench ``iref`` at every corner (``signoff sim``); f_corners at every
       corner: met, 8.17 kHz at ss_2v0_70c to 12.01 kHz at ff_2v0_70c
       (extracted core; the first cut gave 6.78 and 15.78 kHz).
   * - R3
     - Disable cuts the last pulse when en resets the qualifier
       asynchronously.
     - serious
     - en never resets the gate. The gate flop samples en on the falling
       edge of clk_raw, so a disable in a high phase keeps the last pulse
       whole; en only masks clk_ok (F2), and en low in a low phase closes the
       gate at once, where no pulse can be cut.
     - Bench ``wake`` (runts 0 at every corner), with the disable triggered
       inside a high phase of clk; bench ``qual`` (cocotb cases
       ``disable_in_high_phase``, ``glitch_in_high_phase`` and
       ``glitch_in_low_phase``).
   * - R4
     - Wake margin at the slowest frequency: wake reaches 1.21 to 1.25 ms at
       6 kHz with clk_ok on the falling edge.
     - serious
     - clk_ok rises on the rising edge that ends the fourth period and the
       gate opens on the next falling edge.
     - Bench ``wake`` at every corner (row wake: met, at most 0.96 ms on
       the extracted core); bench ``ramp`` (row ramp_start: met, at most
       1.33 ms).
   * - R5
     - Benches pass when nothing happens: a dead clk_out prints no runts and
       no early edges.
     - serious
     - ``slato/measure.py`` prints no figure and exits non-zero unless clk_out
       shows four whole pulses of each level, each period within 5% of
       clk_raw's; settle_ms needs five periods in a 3 ms record; the disable
       is triggered from clk.
     - ``tests/test_measure.py`` on the synthetic records in ``tests/cases``.
   * - R6
     - Minimum-size devices give 31% sigma on I_ref and 14% on ΔV.
     - serious
     - At least 31 um² per exponent device, 36 um² per bank pfet unit and
       1 um² per Schmitt device, as repeated unit instances.
     - Row f_sigma (30 samples, extracted core): met, 0.504 kHz against
       1 kHz (the first cut gave 0.956 kHz).
   * - R7
     - Slow edges into unstarved stages and the Schmitt's constant current
       were missing from the power budget.
     - serious for the stretch row
     - The loop inverter and the buffer's first two stages are starved from
       the bank.
     - Rows power and power_stretch: met, 111.5 nW (extracted core, tt).
   * - R8
     - A supply ramp with en high leaves the qualifier's flops random.
     - minor
     - rst_n input from the sleep domain's power-on reset.
     - Bench ``ramp``; the qualifier's reset test in bench ``qual`` (row
       qual_reset: 0 unknown outputs).
   * - R9
     - The bench's kit cells leak into the power-down figure.
     - minor
     - Kit cells run from their own supply source in every bench.
     - Bench ``pd`` (row i_pd: met, at most 1.74 nA on the extracted core,
       at ff_2v0_70c).
   * - R10
     - d_cosim was expected not to reset the qualifier at time zero.
     - not a fault
     - None needed; rst_n is pulsed anyway.
     - Bench ``wake``.
   * - F1
     - With en high, the reference's b line pulled to vss for 20 us, or VDD
       dipped to 0.4 V for 50 us, left I_ref at picoamperes for good, because
       the start-up answered charge stored on k, not a missing current.
     - serious
     - MSUT lifts k while p - b exceeds a pfet threshold, that is while the
       loop carries no current, and MSUB lets the sense act only once b is
       up. Every kick first empties node a through a one-shot (MSOA with
       MSOD, about a microsecond), so that a charge left on a can no longer
       end the kick early. A dip of about a volt or more is met by a reset
       of its own: bh holds the supply's level from before it, and a
       standard 2/0.15 um pfet (MBP) then lifts bd, which empties a, b and g
       as a power-down would. Any low pulse on en is stretched to a whole
       power-down of about 0.6 us, so a short disable restarts the loop from
       zero. The restart comparator of an earlier version was removed once
       the one-shot and the dip reset covered its case.
     - Bench ``brownout`` in ``signoff/crossings.toml`` (rows brownout_dip
       and brownout_pull at tt, ss_1v6_0c, ff_2v0_70c, ss_1v6_70c_mimlow and
       fs_1v6_70c_mimlow, extracted core); status in the README.
   * - F2
     - With clk_raw stopped, en low never reaches the gate flop, so the macro
       is never powered down and clk_ok stays high over a dead clock.
     - serious
     - en and clk_raw both low clear the gate at once (no pulse can be cut
       in a low phase), and clk_ok is the count's flag masked by en, so it
       falls at once on en low at either clock level. With the clock stopped
       high the gate still waits for a falling edge, so the last pulse stays
       whole, and the powered macro's start-up brings the clock back.
     - Bench ``qual`` (rows qual_bench, qual_reset): cocotb cases
       ``stopped_low``, ``stopped_high`` (with recovery when the clock moves
       again) and the seeded random sequences with clock stops at both
       levels. Not shown on transistors: the run with b pulled low inside a
       high phase and en falling was not made (``signoff/pending``).
   * - F3
     - The loop delay was 24 to 33% of the period and grew with VDD: 11.96,
       10.31 and 9.49 kHz at 1.6, 1.8 and 2.0 V (tt), a span of 24%.
     - serious
     - The Schmitt's winning side gets a three-unit boost switched by oscb,
       the feedback pair and loop inverter are switch size, the rails are
       followers, and the loop inverter is ratioed. That gave 6.8% on the
       schematic but 12.3% on the extracted core, where the wiring of the
       loop's nodes adds delay. XPlc in slato_bank now holds ilimp, the
       Schmitt's top node, one weak V_SG above the ramp, so the Schmitt
       output no longer droops from VDD before the trip (F11).
     - Bench ``supply`` (row supply_span, 5%, at tt), extracted core; status
       in the README. 12.3% before the clamp.
   * - F4
     - Skewed corners pushed I_ref and ΔV the same way: 17.9 kHz at sf, 1.6 V,
       0 C, low MIM, and 5.97 kHz at fs, 2.0 V, 0 C, high MIM.
     - serious
     - The reference's exponent devices are two same-width pairs (Q3 with
       Q11, Q9 with Q10), so the kit's width-scaled corner shift cancels;
       the window is a pfet V_SG less an nfet V_GS, which moves against the
       reference at the skewed corners.
     - ``make crossings`` (osc at 24 crossings, extracted core, an earlier
       version with the clamp in the Schmitt): 7.96 to 12.83 kHz. Rows
       cross_f (7.86 to 12.71 kHz), cross_wake, cross_early_edges and
       cross_runts at the worst crossings: met.
   * - F5
     - f sigma was 0.956 kHz against 1.0 on the project's seeds; I_ref's own
       sigma of 8.8% gave 90% of the variance.
     - serious
     - Q2 at 307 um², MP1 and MP2 at 144 um² each, Q10 and Q11 larger; the
       reference's sigma is now 4.1 to 5.1% in block runs.
     - Row f_sigma (30 samples, extracted core): 0.504 kHz, and 0.535 kHz on
       a second draw with ``--seed 1000`` (single ``signoff sim`` run), both
       within the 0.7 kHz aim.
   * - F6
     - In a 1 ms supply ramp with the enable following VDD, clk gave a 1.4 to
       9.8 us pulse before the bias was valid, and a reset released there
       let the qualifier count it as a period.
     - moderate
     - An arming latch in slato_ramp, set only by the ramp's first real
       charge, holds clk low through slato_buf until then.
     - Bench ``ramp`` with rst_n released at 1.2 V (row ramp_runts in
       ``signoff/crossings.toml``).
   * - F7
     - The kick overshot to 77 nA at tt, so the first periods ran up to twice
       as fast.
     - minor, then part of F8
     - The kick is limited by a 24-unit limiter and stopped by the sensed
       loop current. It still overshoots 1.5 to 3.7 times in block runs.
       See F8.
     - Rows ramp_runts (``signoff/slato.toml``, five locked corners) and
       cross_ramp_runts (``signoff/crossings.toml``): open, listed in
       ``signoff/pending``.
   * - P1
     - The ramp bench enabled the macro with an edge through d_cosim once
       VDD was half up, so a start-up armed by the enable edge passed.
     - serious
     - The ramp bench drives the macro's enable from the ramping VDD through
       a sky130_fd_sc_hd__buf_1 on the same ramp, with no d_cosim in that
       path, and releases rst_n as VDD passes 1.2 V. The start-up answers
       the missing current (F1).
     - Bench ``ramp`` (rows ramp_start and ramp_runts).
   * - P2
     - The frequency budget relied on slow transistors coming with a high
       MIM capacitor.
     - serious
     - Each process corner is run with the opposite MIM corner, and sf and fs
       with both.
     - ``make crossings`` and row cross_f in ``signoff/crossings.toml``.
   * - P3
     - No bench enabled the macro again after a short disable, which the
       qualifier allows to be arbitrarily short.
     - serious
     - The start-up answers the missing current, not stored state, and the
       restart trigger catches a loop left half charged. Any low pulse on en
       holds the reference's clamps on for about 0.6 us, so even a 10 ns
       disable is a whole power-down and restart; with a fast inverter it
       left the loop at a fifth of its current for a millisecond. The wake
       bench
       enables four times, the re-enables 10 ns, 1 us and 100 us after
       osc_en falls, each held to the wake, early_edges and runts rows, and
       to clk_out periods within 5% of clk's after clk_ok.
     - Bench ``wake`` at the five locked corners and the two skewed
       crossings (extracted core): met, at most 0.96 ms.
   * - F8
     - clk_ok came while the clock was still far off its settled period: in
       a 1 ms supply ramp at ff, 2.0 V, 70 C the period after clk_ok was 30%
       short, and in the wake bench the periods counted ran from 0.42 to 1.64
       times the settled one.
     - serious
     - Partly fixed. The restart comparator was removed, which brought every
       clk_out period after clk_ok in the wake bench within 3.5% of the
       settled one at the five corners (extracted core, single runs, before
       MSUT was made smaller for F9); in the sign-off run the wake bench gives
       1.5 to 4.0%, but 7.4% at ff_2v0_70c, and the 1 ms ramp 6.3% there.
       The kick's overshoot is not fixed: no ratio of two loop currents can stop it at a set fraction of
       the final current (``doc/reference_sizing.md``, Settling), and
       fourteen changes to the kick and the damping were tried
       (``doc/design_notes.md``, Kick overshoot after the start).
     - Figure after_ok_pct of the wake and ramp benches, rows after_ok_wake
       and after_ok_ramp (``signoff/slato.toml``) and cross_after_ok_wake and
       cross_after_ok_ramp (``signoff/crossings.toml``); ``make ramps`` for
       ramps of 10 us and 10 ms. Unmet rows are listed in
       ``signoff/pending``.
   * - F9
     - A 0.4 V supply step in 10 us while running moved the period by up to
       22% on the schematic and 21 to 38% on the extracted core.
     - serious
     - Partly fixed. The cause was found in the reference, not the bank:
       the gate-to-well capacitance of the start-up's sense MSUT, whose well
       sits on p, put the step onto b. MSUT is now one 0.42/4 um pfet, and
       the schematic stays within 2.7 to 4.8% at the three corners. On the
       extracted core the wiring of b, p and the bank's vbp to nodes that
       move the other way still gives 11 to 16%; their routing comes with
       the redraw of the core (F12).
     - Bench ``step`` (row supply_step in ``signoff/crossings.toml`` at tt,
       ss_1v6_0c and ff_2v0_70c); status in the README and
       ``signoff/pending``.
   * - F10
     - A low-threshold pfet (XMBP) in the supply-dip reset, outside the
       specification's device set.
     - serious
     - XMBP is a standard 2/0.15 um pfet, whose short-channel threshold does
       the implant's job. ``analog/`` names only nfet_01v8, pfet_01v8 and
       cap_mim_m3_1.
     - Rows brownout_dip and brownout_pull at their five corners; the
       layout script draws no other device type.
   * - F11
     - The Schmitt had seven signal devices, and its clamp drained the top
       limit current into enb, a power-down line.
     - serious
     - slato_schmitt holds the two stacks, the feedback pair and a power-down
       switch on its own node. The clamp is XPlc in slato_bank, from ilimp
       to vss through an en switch, gated by the ramp.
     - Benches ``schmitt`` and ``supply`` (row supply_span), and the wake
       rows, which a clamp gated from fbh failed at tt.
   * - F12
     - The common-centroid arrays match in x only, and the layout script is
       a general placer and router; the core is 135 um wide and over 270 um
       tall against the plan's 100 x 100 um.
     - moderate
     - Not fixed here: the redraw by a short script with arrays mirrored in
       x and y comes next.
     - Listed in ``signoff/pending`` (core_redraw).
   * - L1
     - The jitter estimate takes only the charge and discharge current
       noise, not the Schmitt input's.
     - minor (stretch row)
     - Not fixed: the figure is labelled a lower bound in the datasheet.
     - Row jitter_stretch (model bench): missed, a stretch row.
   * - L2
     - The model does not give its errors over supply and temperature.
     - minor
     - Not done yet; it belongs with the datasheet.
     - Listed in ``signoff/pending`` (datasheet).
   * - L3
     - The ramp bench's adc_bridge thresholds were fractions of the final
       VDD, so rst_n was seen released at 1.26 and 1.4 V, and low clk pulses
       were not seen.
     - minor
     - rst_n and en are sensed against fixed levels under 1.2 V, and clk
       against the ramping VDD.
     - Bench ``ramp``.
   * - L4
     - The supply span is held at tt only; at ss, 1.6 V, 0 C it was about
       4.5% on the schematic.
     - minor
     - None: the plan states the supply term at tt. On the extracted core
       the span at ss_1v6_0c is 5.72%, over 5%.
     - Supply bench at ss_1v6_0c, single ``signoff sim`` run (commit
       28677e1); not a row.
   * - L5
     - The dip reset restarts the reference with clk_ok high, so a dip that
       does not trip the sleep domain's power-on reset passes the restart's
       periods to clk_out.
     - minor
     - None in the macro: the qualifier has no time reference to see it.
       The datasheet must state that a dip needs the power-on reset.
     - Bench ``brownout`` (clock back and settled within 1.2 ms).
   * - L6
     - The review table gave F2 as open, and the README's flow figures
       differed from the notes.
     - minor
     - Both brought up to date from the sign-off run that the README names.
     - README, Results.
   * - L7
     - The design notes had grown into run logs.
     - minor
     - Condensed to a short note per failure; figures moved to the
       datasheet.
     - ``doc/design_notes.md``.

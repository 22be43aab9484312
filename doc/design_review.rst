Design review
=============

The plan was reviewed before design work by working concrete cases through
it. Each finding below gives the failing case, its severity, the fix that is
in the design (or the reason for none) and the test or run that covers it,
with its status in the sign-off run that the README names (schematic).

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
     - ``make schmitt`` (quasi-static sweep at tt): ΔV is 0.441, 0.448 and
       0.454 V at 1.6, 1.8 and 2.0 V with the follower rails, within the ±3%
       supply term (the first cut gave 0.396, 0.440 and 0.447 V); f_corners
       at ff_1v6_0c and ss_2v0_70c: met (``signoff sim``).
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
       corner: met, 6.78 kHz at ss_2v0_70c and 15.78 kHz at ff_1v6_0c.
   * - R3
     - Disable cuts the last pulse when en resets the qualifier
       asynchronously.
     - serious
     - en never resets the gate or clk_ok. The gate flop samples en on the
       falling edge of clk_raw; asynchronous clears come only from rst_n or
       osc_en low.
     - Bench ``wake`` (runts 0 at every corner), with the disable triggered
       inside a high phase of clk. The cocotb cases for en glitches are not
       built yet.
   * - R4
     - Wake margin at the slowest frequency: wake reaches 1.21 to 1.25 ms at
       6 kHz with clk_ok on the falling edge.
     - serious
     - clk_ok rises on the rising edge that ends the fourth period and the
       gate opens on the next falling edge.
     - Bench ``wake`` at every corner (row wake: met, at most 0.50 ms);
       bench ``ramp`` (row ramp_start: met, at most 1.06 ms).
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
     - Row f_sigma (30 samples): met, 0.956 kHz against 1 kHz, a thin
       margin.
   * - R7
     - Slow edges into unstarved stages and the Schmitt's constant current
       were missing from the power budget.
     - serious for the stretch row
     - The loop inverter and the buffer's first two stages are starved from
       the bank.
     - Rows power and power_stretch: met, 100.8 nW.
   * - R8
     - A supply ramp with en high leaves the qualifier's flops random.
     - minor
     - rst_n input from the sleep domain's power-on reset.
     - Bench ``ramp``; the qualifier's reset test is not built yet.
   * - R9
     - The bench's kit cells leak into the power-down figure.
     - minor
     - Kit cells run from their own supply source in every bench.
     - Bench ``pd`` (row i_pd: met, at most 0.13 nA).
   * - R10
     - d_cosim was expected not to reset the qualifier at time zero.
     - not a fault
     - None needed; rst_n is pulsed anyway.
     - Bench ``wake``.

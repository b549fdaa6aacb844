..  ---------------------------------------------------------------------------
..  design_review.rst    review findings and the runs that cover them
..  ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings on the plan
======================

The plan was reviewed before any design work by working concrete cases through it at
the worst corner. Each finding below was fixed in the plan, and the table names the
test or run that covers it now. A cover marked pending is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, 320 MHz, 50% duty, 1,000 ps needed after judgment. With a two-cycle bit and
       a two-flop synchroniser every SAR bit is judged on the previous trial, and the
       search ends at coarse 20 instead of 9.
     - high
     - Every decision is taken a whole decision interval (a register, 3 CLKDIV cycles by
       default) after the last code write, on a sample taken one edge before.
     - ``tests/test_model_control.py`` and the logic bench (RTL against the model): SAR
       ends at coarse 9 at 320 MHz and at coarse 3 at 800 MHz, 45% duty with 400 ps
       needed. Model cold-start sweep (bench ``model``).
   * - 2
     - ss: decisions on samples from before the last move walk the code three steps peak
       to peak, so half the dither alone is 27 ps.
     - high
     - A tracking move needs two agreeing votes, each a whole interval after the last
       move, so the dither is one fine step.
     - Model dither test at slow-corner figures over 200 CLKDIV cycles. Loop
       ``static_error_ps`` at ss is pending (two-run form).
   * - 3
     - ff: the 200 ps step needs 32 to 37 fine moves, so a 32-update watchdog starts a
       whole recalibration where a relock is wanted.
     - high
     - Reacquisition walks the coarse code one unit per decision and then runs the fine
       SAR. A whole calibration follows only 12 coarse moves without a reversal, or a
       range end.
     - Model test at fast-corner figures: a 200 ps step from every fine code 4 to 28
       never recalibrates. Loop relock at ff is pending (two-run form).
   * - 4
     - ff: preset acquisition, relock and a settled window need about 1,430 SCLK cycles
       with fine-only acquisition, and 110 to 250 time points a cycle put the run past
       30 minutes a corner.
     - high
     - Coarse-first acquisition shortens the sequence. The run length comes from the
       model's replay of the bench, and a 20-cycle slice at each corner projects the CPU
       time; a corner past 30 minutes takes the two-run form.
     - Bench ``loop`` prints ``slice_seconds_per_cycle`` and ``projected_minutes`` at
       every corner.
   * - 5
     - tt, 800 MHz, coarse 16: a carry written at a CLKDIV edge sends one edge through
       the old coarse path and the new fine code (110 ps early at tt, 200 ps at ss), and a
       turning-point change can drop or double an edge.
     - high
     - Fine steps apply at any time. After the first lock every coarse change waits for
       the host input update_en (DQS idle). The coarse unit is glitch-free.
     - Bench ``loop`` counts CLK0 runt pulses after lock (``clk0_runts``). Bench
       ``glitch`` applies a unit step and a carry at 16 phases each way at 800 MHz: no
       runt at tt, and an edge moves by up to 110 ps during a carry, which update_en
       keeps away from DQS. It has no row, so ``signoff run`` does not run it; ss, ff and
       a multi-unit jump are not run yet.
   * - 6
     - REF drove two flop clocks, the judgment data and the divider, FB one data input:
       8 to 12 fF more, 9 to 13 ps at ss. A master-slave sampler captures 68 to 123 ps
       before its clock at ss.
     - high
     - Symmetric sampler with a resolving flop, the divider on its own receiver, dummy
       inputs that equalise the loads of rx_ref and rx_fb.
     - Bench ``phase_detector``: the detector's 50% point through rx_ref and rx_fb with
       their real fanout, at every corner.
   * - 7
     - ss: with the code alternating between neighbours the mean may sit anywhere within
       a step, up to 9 ps with an 18 ps step, and the total reaches 41 ps extracted.
     - medium
     - 32 fine loads for a step of at most 14 ps at ss, mean offset budgeted at half a
       step.
     - Loop ``static_error_ps`` on the extracted fine line, pending until the fine line is
       drawn.

Noted without a fault: at 800 MHz the coarse SAR may end on a later crossing, one or two
periods more delay. That is a valid lock point.

2 Cases from the second review
==============================

A second reading of the plan, without simulation, raised five cases. The control rules of
the logic and its model twin carry the fixes below, and each case is a model test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - No.
     - Case
     - Rule now
     - Covered by
   * - 1
     - ff, 320 MHz, 50% duty, FB 30 ps after REF at minimum codes, judgment flop offset
       40 ps. Every SAR trial reads late, the search ends at 0, and the loop hangs with
       neither lock nor cal_fail.
     - A search that ends at 0 tries code 0. If it reads late, SEL is inverted and the
       SAR runs again once; a second late end sets cal_fail. The judgment flop's offset is
       measured at each corner and fed to the model.
     - Model test near the judgment boundary.
   * - 2
     - ss, CLK0 late after a relock request: walking down, the logic steps back to the
       late code and the fine SAR, which only adds delay, ends 180 ps late.
     - Fine is cleared before the walk. A downward walk stays on the first code that
       reads early; only an upward walk steps back.
     - Model relock test with CLK0 late. A transistor relock with CLK0 late is pending.
   * - 3
     - A lock at coarse 0 cannot carry below 0. Drift then leaves CLK0 80 ps late, under
       the monitor's trip, with lock still asserted.
     - Carries beyond coarse 0 or 31 are blocked and the fine code goes on moving. Two
       votes against the last fine code at a range end drop lock and rerun the
       calibration.
     - Model drift test at the range end.
   * - 4
     - A carry written just before the host lowers update_en can disturb the first DQS
       edges of a burst.
     - update_en passes a two-flop synchroniser. The host must hold update_en low for at
       least four CLKDIV cycles before the first DQS edge.
     - Pending: a logic bench case with a carry at that limit.
   * - 5
     - Inverting SEL inverts EARLY at every code, so an inverted retry of a SAR that ended
       at 31 cannot end at 31, cal_fail is never set, and at 714 MHz, 60% duty, 200 ps
       units and 820 ps needed a reachable skew hangs.
     - After an end at 31 the coarse code walks up from 0 with SEL kept until EARLY goes
       from 1 to 0. Reaching 31 without that sets cal_fail.
     - Model tests at 714 MHz and with an unreachable skew.

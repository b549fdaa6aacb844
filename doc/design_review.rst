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
     - Coarse-first acquisition shortens the sequence. The form of each corner is fixed
       in the configuration from a recorded timing, and a corner past 30 minutes takes the
       two-run form.
     - Bench ``loop`` prints ``run_minutes``. The recorded timings are in the datasheet.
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

   * - 8
     - ss, 800 MHz, interval 3: a preset start goes to reacquisition, which clears the
       fine code and only walks the coarse code, so no tracking vote falls in a ten-cycle
       transistor run.
     - high
     - A CTRL bit makes a preset start enter tracking with the codes kept, the votes
       cleared, the monitor disarmed and lock low.
     - Logic bench case for the tracking preset. The ten-cycle transistor run is pending
       (two-run form).
   * - 9
     - ss: a behavioural fine line would replace the part of the loop that sets half the
       dither and the mean offset, and at tt the power would leave out the lines.
     - high
     - In the settling run only the coarse line and the divider are stand-ins, and the
       power of a two-run corner comes from the ten-cycle run.
     - Pending with the two-run form.
   * - 10
     - ss with a 185 ps unit instead of 200: fixed presets start 600 ps early, and at
       153 ps they start in lock while the locked row still passes.
     - medium
     - The measured starting offset must lie between 250 and 350 ps early, or the bench
       fails as unable to run. Skew and presets are derived again from recorded figures.
     - Bench ``loop`` prints ``start_early_ps`` and exits non-zero outside that band.
       ``tests/test_loop_bench.py`` holds the stimulus table to the recorded figures.
   * - 11
     - Three 30-minute loops, 50 mismatch runs, the block figures taken again and the
       model-row fault add to about 234 core-minutes.
     - medium
     - A mismatch sample runs only the stimulus its row reads, and the datasheet keeps a
       measured split by bench.
     - Core-minutes of the final CI run by bench, in the datasheet. Not met yet.
   * - 12
     - 800 MHz, 60% duty, FB 500 to 625 ps after REF: REF and FB are never both low, so a
       level-sensitive arbiter never re-arms.
     - medium
     - A static NAND arbiter with no reset phase, sampled by the resolving flop five gate
       delays after REF rises, with recharge stacks for the phases where both inputs are
       low.
     - Bench ``phase_detector`` at 40, 45 and 60% duty, both signs, rows
       ``detector_rearm`` and ``detector_cases``.

Noted without a fault: at 800 MHz the coarse SAR may end on a later crossing, one or two
periods more delay. That is a valid lock point.

2 Review of the first loop
==========================

The first closed loop was reviewed by working cases through its benches, logic and model.
Each case below is fixed or listed in ``signoff/pending``. Figures are from schematic runs
or from the model, as the cover says.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_125C_1v71 and ss at -40 C and 1.71 V, 800 MHz, 60% duty, FB 300 ps from REF:
       the arbiter resets only while REF and FB are both low, its nodes recharge to
       0.18 to 0.25 V, and EARLY stays at 0 with FB 350 ps early.
     - breaks lock
     - The detector was redrawn as a static NAND arbiter with no reset phase, sampled
       after REF rises, with recharge stacks while both inputs are low.
     - Bench ``phase_detector``: cases at 40, 45 and 60% duty up to 575 ps either way,
       with FB from the DCLK0 replica. No wrong decision inside the capture range at tt,
       ss, ff and at ss -40 C 1.71 V. Rows ``detector_rearm`` and ``detector_cases``.
   * - 2
     - 1.5 fF on each coarse forward and return net grows the tt unit from 105 to 133 ps
       and shrinks the slow corner's fine range.
     - high
     - Named wire-load capacitors on every net of every sheet, by one rule of 0.1 fF per
       micrometre of expected route.
     - Line, path, monitor and divider benches run again at three corners. The tt unit
       is 134 ps and the smallest fine range 1.86 coarse units (ss).
   * - 3
     - The monitor, path, line and detector benches drove or loaded their block with
       buffers and ideal capacitors instead of the next stage.
     - medium
     - Each bench now drives and loads its block with the cells that do so in the top.
     - The benches themselves (``benches/monitor.py``, ``path.py``, ``line.py``,
       ``phase_detector.py``).
   * - 4
     - No row judged the divider's ratio or the detector's offset.
     - medium
     - Rows of the project's own: ``divider_ratio``, ``detector_offset``,
       ``detector_rearm``, ``detector_cases``.
     - ``signoff run`` at every corner.
   * - 5
     - tt, 320 MHz, 40% duty, lock at coarse 0, fine 1: with update_en low and SCLK
       30 ps earlier the range-end branch made six coarse or SEL changes, an error up to
       790 ps, and never raised lol.
     - high
     - At a range end the logic raises lol and holds the codes until update_en rises.
       Every step of a recalibration after the first lock waits for update_en.
     - Model test and logic bench case: no code change while update_en is low, lol set,
       33 ps error.
   * - 6
     - In 2,000 random cold starts per corner, a few locks ended at coarse 0 with fine at
       most 3, with no tracking room toward less delay.
     - medium
     - Such a calibration inverts SEL and runs the coarse SAR once more.
     - Model test over 2,000 seeded cold starts per corner: no such lock at ff, tt or ss
       figures.
   * - 7
     - No relock limit was shown to hold 1,000 SCLK cycles over the specification's
       disturbances.
     - medium
     - Reacquisition limit of four coarse moves.
     - Model sweep of skew steps, rate and duty changes at each corner's figures. Worst
       relock 936, 744 and 912 SCLK cycles (ff, tt, ss figures) over 1,792 cases; the CI
       test runs 108.
   * - 8
     - The judgment offset was measured on SCLK's rise, the model took DCLK0's fall
       without pulse-width distortion, and the code delay was a constant.
     - medium
     - The path bench measures SCLK's fall against DCLK0's fall, the open-loop deck gives
       the distortion and the code delay, and the model takes all three.
     - Sign tests with known answers in ``tests/test_model_edges.py`` and
       ``tests/test_loop_bench.py``.
   * - 9
     - A test accepted cal_fail at 320 MHz and 50% duty, inside the specification.
     - low
     - The test requires lock in under 1,000 SCLK cycles.
     - ``tests/test_model_sequences.py``.
   * - 10
     - ``locked`` counted a lock ever seen, ``lol_flagged`` a flag already high, and the
       monitor's bisection had no check for a bracket that never trips.
     - medium
     - Lock must hold over the whole settled window, lol must be low just before the
       step, and a bracket that never or always trips is an error.
     - Known-answer and garbled-input tests in ``tests/test_loopmeasure.py`` and
       ``tests/test_monitor.py``.
   * - 11
     - Figures stood in the README and the pending list with no run behind them.
     - low
     - The loop bench prints the model's lock time, lock times count from reset release,
       the detector's mismatch run goes through its bench script (``--mismatch``), and
       the crossing runs have a make target.
     - README and datasheet name the run of each figure.
   * - 12
     - The loop bench chose its form from a slice timed under whatever load the machine
       had.
     - medium
     - The form of each corner is fixed in the configuration. The slice timing is gone.
     - ``signoff/kei_deskew.toml``, bench ``loop``.

3 Cases from the second review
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
     - Model relock test with CLK0 late, and on transistors ``make loop-late`` (row 9 of
       section 5).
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
     - Logic bench case with a carry at that limit: the last code change reaches the line
       2.06 CLKDIV cycles after update_en falls.
   * - 5
     - Inverting SEL inverts EARLY at every code, so an inverted retry of a SAR that ended
       at 31 cannot end at 31, cal_fail is never set, and at 714 MHz, 60% duty, 200 ps
       units and 820 ps needed a reachable skew hangs.
     - After an end at 31 the coarse code walks up from 0 with SEL kept until EARLY goes
       from 1 to 0. Reaching 31 without that sets cal_fail.
     - Model tests at 714 MHz and with an unreachable skew.

4 Review of the corners
=======================

The design at the close of the corners was reviewed by running the project's benches,
model and logic at the recorded corner figures and by reading its CI logs. Each case
below is fixed or listed in ``signoff/pending``, as the cover says.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt and ss: SCLK's 20-80% time at the pin is stated nowhere. With the benches'
       clkbuf_4 SCLK (53.7 ps at tt) against DCLK0 (40.6 ps), rx_ref minus rx_fb is
       6.1 ps at tt and 7.3 ps at ss, against 2 and 3 ps planned, and the settling runs'
       threshold sits 3 to 10 ps later than the benches predict.
     - medium
     - The pin table states a range for the 20-80% time of SCLK and CLKI. DCLK0's edge at
       rx_fb is centred on its middle, the loop runs at the middle, and the path bench
       measures rx_ref's shift at each end, which the static error takes once, with its
       sign, at the worse end.
     - Bench ``path`` at every corner: rx_ref minus rx_fb at the middle (row ref_fb_edges,
       at most 3 ps) and rx_ref's shift at each end; the loop bench adds the shift to the
       static error and its bound.
   * - 2
     - Every corner: the static error is one run's mean offset, one draw within a fine
       step. The whole runs of commit e4ea2bd and the settling runs disagree by 6 to 9 ps
       in mean offset with the same dither.
     - medium
     - The settling run ends with a held-code ramp of SCLK's delay that reads the loop's
       threshold on transistors, and the loop bench prints a bound for any skew beside
       the measured static error.
     - Bench ``loop``: threshold_ps from the held-code ramp and static_error_bound_ps (row
       static_error_bound, at most 45 ps), met at every corner since the mutex was
       widened (40.8 ps at ss in the final CI run of commit 00f4237).
   * - 3
     - ss: the coarse stand-in is checked only on the line bench (3.1 ps), but in the loop
       deck the transistor line at the short run's codes is 20 to 34 ps shorter than the
       stand-in.
     - medium
     - The short run's offset at its starting codes, less the fine steps that it was
       started off, is held against the settling run's offset at the lock codes.
     - Bench ``loop``: standin_loop_error_ps (row standin_loop_fit, at most 5 ps) at every
       corner.
   * - 4
     - ss, 125 C, 1.71 V with res and cap low: 30 mismatch samples of the monitor trip
       down to 35.1 ps, 9 of 29 below 55 ps, and one flag sits at 1.23 V when it is read.
       A trip at 35 ps raises lol during ordinary tracking.
     - high
     - Sense-amplifier flops with a bridge and a late latch pair, and a 6 um offset
       resistor. The monitor bench also runs at both ends of the SCLK range.
     - ``make crossings``: monitor_trip_low, monitor_trip_high and monitor_mismatch (30
       samples) at both passive crossings. All 60 samples trip at 86.5 ps or more, once
       the bench runs each side from its smallest error and starts its bisection with
       both flags clear (commit d7ea5c4).
   * - 5
     - A machine of two cores, the size that every machine of this kind is guaranteed:
       238 core-minutes need at least 121 minutes against CI's 120.
     - high
     - The settling run holds the whole delay line as stand-ins, runs only as long as its
       sequence needs, and the line samples, block jobs and faults run only what their
       rows read. ``.ci/run`` prints its own core-minutes.
     - ``.ci/run``'s last line but one, on a two-core run under ``taskset -c 0,1``
       (datasheet, section 9.5).
   * - 6
     - Every bench: CPU figures were ngspice's "Total analysis time", which is wall time.
       Three copies of one deck pinned to one core reported 33.7 s each for 11.2 s of CPU,
       and the CI split ranked the wrong items.
     - low
     - Every CPU figure is child CPU from the operating system (os.wait4 in the benches'
       runner, the shell's times in ``.ci/run``).
     - ``tests/test_spicetools.py`` (a deck that sleeps reports its CPU, not its wall
       time); ``bench_cpu_minutes`` of every command bench.
   * - 7
     - A fresh machine: with PDK unset, xschem exits 10 and writes netlists whose devices
       are all missing, which a second ``make`` takes as current; the Python packages are
       not pinned and the tool versions are not checked.
     - medium
     - ``.ci/setup`` installs the Debian packages, pins the Python packages, checks the
       tool versions and the kit; the Makefile defaults the kit, deletes a failed target
       and refuses a netlist with missing symbols.
     - ``env -u PDK HOME= bash .ci/setup`` and ``make netlists`` in a fresh clone.
   * - 8
     - A coarse jump of many units (code 9 to 31) gave one extra CLK0 pulse 2.8 ns after
       the jump (design failures), with no row.
     - medium
     - None yet. A jump of many units happens only in calibration, before lock is
       asserted, and the host launches no DQS until lock.
     - ``make glitch``: a jump from code 9 to 31 at four phases counts extra and missing
       CLK0 pulses (one extra pulse at tt). Listed as ``coarse_jump`` in ``signoff/pending``.

5 Review of the logic on the recorded figures
=============================================

The logic and model of commit 7d22626 were reviewed by running them with the recorded
tt, ss and ff figures of ``benches/loop_figures.json``, and the model's twin gave the
same codes as the RTL on every edge of over 400 RTL runs. The recorded figures were
taken again with the extracted fine line after that commit (commit 7b5d3c5), and on
commit 7e87a88 several of the review's figures came out smaller, as the rows below say.
Figures marked before are from the model on commit 7e87a88 and those marked after from
the model on branch logic, both on the recorded figures. Each case below is fixed in the
RTL and the twin together, or left open as the cover says.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss, 581.7 MHz, 46.2% duty, 544.6 ps of skew: with K fixed at 14 a carry moves
       about 150 ps against a 175 ps coarse unit. Lock rises at coarse 2, fine 18, and
       the error reaches 27.2 ps over the next 16 edges against 16.1 ps (1.5 fine
       steps). 52 of 1,000 seeded random cold starts at ss went past that limit and 5 at
       ff. Before and after, this start settles within 6.6 ps. Before, 9 random starts
       at ss and none at tt or ff went past the limit over 16 edges after lock.
     - high
     - K is measured in every calibration by a three-bit search one coarse unit away
       from the fine SAR's result. A search that ends at an end of its window, or whose
       crossing lies outside fine 1 to 30, keeps the register's K and sets CHECKS bit 0.
       The bottom-of-range rerun is decided on the first fine trial at coarse 0, and a
       coarse SAR that ends at 31 is a miss. Adapting K from the votes after a carry was
       not taken, because it follows the dither and only rises.
     - Logic bench cases ``carry_size_ss_582mhz``, ``carry_size_ss_coarse_0_fine_10``
       and ``carry_size_ff_coarse_31``, with the planted fault
       ``carry_size_never_stored``. Model tests
       ``test_ss_581mhz_lock_settles_with_the_measured_carry_size``,
       ``test_ss_coarse_0_fine_10_reruns_and_measures_k``,
       ``test_ff_crossing_at_coarse_31_locks_a_period_lower_with_a_measured_k`` and
       ``test_random_cold_starts_settle_within_one_and_a_half_fine_steps``. After, no
       random start went past the limit at tt, ss or ff (14.6, 17.2 and 11.7 ps) over 16
       edges after the self-test. The ss
       case at coarse 0, fine 10 locks at coarse 23, fine 5, SEL 1 with K = 15 and 9.1 ps
       of error, and the ff crossing at coarse 31 locks a period lower at coarse 1 with
       K = 14 and 4.4 ps.
   * - 2
     - ss, 346.87 MHz, 43.29% duty, 68 ps of skew: model and RTL took 992 SCLK cycles
       to lock (a one-unit coarse walk, a fine result at the bottom, a SEL flip and a
       second SAR, an immediate carry and six moves to recover from it), with the
       self-test before lock. The datasheet's 848 cycles came from a 360-point grid
       only. Before, this start took 608 cycles.
     - high
     - Lock is asserted before the self-test, which runs in the first update_en window
       with STATUS and CHECKS showing it. The twin bounds the count state by state at
       108 CLKDIV cycles (864 SCLK cycles), and the model bench's lock_cycles is the
       worse of the grid and a seeded random sweep of 1,000 cold starts.
     - ``test_cold_start_bound_holds_state_by_state``,
       ``test_ss_347mhz_cold_start_stays_inside_the_bound``,
       ``test_lock_figure_takes_the_larger_in_either_order``,
       ``test_lock_is_asserted_before_the_self_test_and_checks_show_it_running`` and the
       logic bench case ``cold_start_ss_347mhz``. The model bench on branch logic gave
       lock_cycles 744 at every corner. Before, the random sweep's worst was 848, 824
       and 848 and the grid's 848, 824 and 824 at tt, ss and ff. After, the ss case
       takes 576 cycles.
   * - 3
     - ss, T = 2,780.2 ps, 43.6% duty, 1,617 ps of skew: the judgment flop resolves
       before DCLK0's fall (judge_offset_ps 45, 66 and 32 at tt, ss and ff), so SEL 0 is
       chosen with 2,697 ps left to cover (97% of T), where SEL 1 needs 1,485 ps (53%).
       Lock still follows because the lines are longer than a 320 MHz period.
     - medium
     - None in the logic, where the case must lock and flip SEL at most once. The
       sample is to be biased late in the circuit. A rule that inverts SEL beyond 0.6 T was
       not taken, because at tt, 750 MHz and 60% duty it undoes the bottom-of-range
       rerun forever.
     - Logic bench case ``judgment_ss_2780ps`` and model test
       ``test_ss_judgment_case_locks_with_at_most_one_sel_flip``. After, the case locks
       with no SEL flip. Every logic bench cold start checks SEL flips, and so does
       ``test_random_cold_starts_flip_sel_at_most_once``. The model's sweep of the delay
       left after the judgment still reaches about a period, 2,593, 2,378 and 2,694 ps
       against 1,597, 1,473 and 1,652 ps (0.6 T plus four fine steps) at tt, ss and ff
       with the early sample. The circuit's bias of row 7 brings every point inside its
       bound.
   * - 4
     - A yosys map of deskew_ctrl timed in OpenSTA at ss_100C_1v60 with a 10 ns clock
       (ideal clock, no wire load, no derate) gave -1.74 ns of worst slack and -65 ns in
       total, from mon_persist through the window mask, the 15-bit count and the trip
       into next-state logic with a fanout of 15 to 17.
     - high
     - The trip decision is registered and acted on one CLKDIV edge later, with the
       same edge in the twin.
     - Logic bench case ``monitor_trip_is_registered`` and model test
       ``test_monitor_trip_acts_one_edge_after_the_counted_hit``. The same map gave
       -1.736 ns worst and -64.66 ns total before (1,058 cells, 9,385 um2), -0.318 and
       -2.15 ns with the trip registered, and -0.146 and -0.22 ns on branch logic
       (1,437 cells, 11,956 um2). In the stock flow with a 5% derate the routed block
       has 0.61 ns of setup slack at the slow corner (datasheet, section 9.10).
   * - 5
     - ``typical_figures()`` had a 540 ps minimum delay (1,351 ps measured at tt), a
       600 ps code delay (334 ps measured) and zero offsets, and the pytest sweeps used
       synthetic sets too, so cases 1 to 3 never showed there.
     - medium
     - The logic bench's closed-loop cases and the model sweeps run on the recorded
       figures of each corner, which name the run that made them. Synthetic sets stay
       for known-answer tests.
     - Logic bench cold starts (``cold_start_tt_320_50`` and the others at each corner)
       and preset relocks on the recorded figures, and the model tests on the recorded
       corners in ``tests/test_model_sequences.py``. The logic bench through signoff on
       branch logic gave no failure in 335 checks.
   * - 6
     - Either monitor flag passed the self-test's trip check, so swapped early and late
       outputs went unseen. A MON_PERSIST hit count of 0 gave endless reacquisition,
       and a carry size of 0 or above 24 gave carry loops.
     - medium
     - The self-test steps two units, where the flag of that direction must trip, then
       two more, where either flag counts, and restores. CARRY_K writes are held to 1
       to 24, and a hit count of 0 is stored as 1 (datasheet, section 6.2).
     - Logic bench cases ``self_test_flags_swapped``, ``register_carry_k`` and
       ``register_mon_persist``, with the planted fault ``selftest_either_flag``. Model
       tests ``test_self_test_fails_when_the_flags_are_swapped``,
       ``test_self_test_moves_two_then_four_units_and_restores``,
       ``test_whole_step_passes_on_either_flag``,
       ``test_carry_size_writes_are_held_to_1_through_24`` and
       ``test_monitor_hit_count_zero_is_stored_as_one``. A hit count above the window
       still never trips and is not held, which is open.
   * - 7
     - The judgment flop resolved SCLK before DCLK0's fall (switch points 56.8, 86.3
       and 36.1 ps early at tt, ss and ff at worst over the cases and SCLK ends). At
       ss, 320 MHz, SEL 0 could be chosen with 97% of a period left to cover.
     - high
     - Four minimum inverters delay the judgment flop's clock. The switch point moved
       134, 181 and 103 ps later, to between 64 and 128 ps late over 800 MHz at 45%
       and 320 MHz at 40 and 60%, both SCLK ends and every corner (path bench,
       schematic). The bias covers the largest early offset, three sigma of the flop's
       mismatch at ss and ff (a script outside the benches, 16 seeds) and CLK0's pulse
       narrowing.
     - Path bench figures ``judge_fall_<case>_<end>_ps`` and ``judge_fall_least_ps``
       with ``tests/test_path.py``. Model sweep ``python3 -m model.judgment`` with
       ``test_late_sample_keeps_every_point_under_its_bound``: least margin 70.4, 84.1
       and 56.6 ps at tt, ss and ff, where the early sample left a whole period.
       ``make coldstart-run`` at ff, 320 MHz, 60% duty and 3,060 ps chose SEL 0 and
       locked at 1,292 ns (1,592 ns with the early sample, which chose SEL 1). The
       flop's mismatch has no bench (open).
   * - 8
     - At 800 MHz at ss with 40% duty (or 60% with SEL 1), FB left 500 ps early read
       late on transistors, and the model was thought to walk up instead.
     - medium
     - On the recorded figures the model's detector already reads late once FB leads by
       more than its own high phase. It walks down through 571, 395, 217 and 42 ps
       late, hits the walk limit and recalibrates, against 574, 398, 222 and 46 ps on
       transistors. The upward walk and the 912-cycle relock came from the synthetic
       slow figures, which have no pulse distortion.
     - ``test_fb_left_500ps_early_at_ss_walks_down_to_a_recalibration`` in
       ``tests/test_model_loop.py``. The relock sweep on the recorded figures (1,792
       cases a corner) gave 696, 744 and 720 SCLK cycles at worst at tt, ss and ff, with
       no failure.
   * - 9
     - No relock with CLK0 late had run on transistors.
     - medium
     - ``make loop-late`` runs the settling form with a second step that advances SCLK by
       200 ps after the relock has held.
     - At tt, ss and ff every run locked, flagged and relocked after both steps (318,
       320 and 361 ns after the advance), datasheet section 9.12.

5 Review after the release run
==============================

The design after the release run was reviewed by running ``make loop-corners``, the
model, the RTL in the project's cocotb harness and hand decks built like the detector
bench. Each case below is fixed or listed in ``signoff/pending``, as the cover says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The run form was taken from timings that the datasheet contradicted: every corner
       was said to take over 30 CPU-minutes whole while its table gave 27.9 and 26.1 at
       tt and ss, and the transistor run used an interval of 2 against the register's
       default of 3.
     - medium
     - The whole runs were timed again at an interval of 3 (50.6, 51.3 and 69.0
       CPU-minutes at tt, ss and ff, ``make loop-corners``), over 30 at every corner, so
       the two-run form stays, with the timings stated in the configuration. Every loop
       run uses the register's default interval.
     - Datasheet sections 8 and 9.2; the recorded lock and relock of those runs fix the
       settling runs' step and stop (``test_constants_match_the_recorded_figures``).
   * - 2
     - The model's comparison measured its replay's start-up. At ss a fresh interval
       count put the model one CLKDIV edge behind (11.5%, 176.6 ps, a coarse unit), and
       at ff the assumed zero offset without hysteresis gave 15.8% and 164.9 ps (whole
       runs at an interval of 3).
     - high
     - The replay starts from the run's state after the last edge before the step: its
       codes and their measured offset, the decision phase and pending vote, and the
       held-code threshold with its hysteresis. The bench prints the first edge where
       the trajectories part. On the same runs the error fell to 0.0, 0.0 and 0.4%.
     - ``test_model_comparison_of_the_model_own_run_is_exact`` and
       ``test_model_comparison_parts_where_the_run_steps_further``;
       ``tests/test_loopmeasure.py`` tracking-state cases; datasheet section 9.2.
   * - 3
     - The cold-start run measured its tracking error over a window that held the
       self-test's steps (374.9 ps on commit 3a59a12), and the figure quoted for it
       named no commit.
     - medium
     - The window opens at the first lock that holds after the self-test has ended.
     - ``test_window_opens_when_the_self_test_ends``; ``make coldstart-run`` on commit
       d5c50c6: lock at 1,867 ns, the self-test over at 2,117 ns, and 8.5 ps of tracking
       error from the lock after it (datasheet section 9.11).
   * - 4
     - A preset self-test at tt, 800 MHz, started 9 fine steps off, raised lock with 86.5
       or 88.3 ps of error; started a coarse unit off, lock stayed high with 133 to 136
       ps, the test failed and the monitor stayed disarmed for good.
     - high
     - The self-test runs once per calibration and ends by restoring the saved codes,
       clearing the monitor's history and returning to TRACK with lock low. A failed
       test shows in STATUS and the monitor is armed again at the next lock.
     - Logic cases ``self_test_preset_fine_steps_off`` and
       ``self_test_preset_coarse_unit_off``, and a relock check in every cold-start case.
   * - 5
     - A stop written during the four-unit step at tt, 560 MHz left IDLE at coarse 23
       instead of 19, CLK0 544.7 ps off.
     - high
     - The coarse code at the self-test's entry is saved, and a stop restores it.
     - Logic case ``self_test_stop_keeps_lock_codes`` (coarse 19, 7.1 ps).
   * - 6
     - In TRACK after a reacquisition the monitor and the range checks did not act, so a
       drifting lock point (900 ps over 2,000 SCLK cycles) left the loop walking one
       fine step per decision, up to 459 ps off, with no relock at ff within 2,000
       cycles.
     - high
     - Once armed at a lock, the monitor acts in TRACK as in LOCKED.
     - Logic cases ``track_monitor_slow_rate_change`` (relock after 384, 160 and 368
       cycles) and ``track_monitor_quiet_in_relock``. The model has no change of period,
       so the case drifts the lock point instead (open).
   * - 7
     - The logic bench's closed loop never stored the judgment flop's output, so inside
       its band the RTL kept the power-up 0 while the model kept its last decision.
     - medium
     - The bench stores the flop's state each edge as the model does.
     - Logic case ``judgment_band_agrees_with_model`` (0 of 10 runs differ at each corner).
   * - 8
     - INTERVAL accepted 1 and 2, and 2 decides on a stale sample at coarse 31, fine 31 at
       ss (10.23 ns from the code write to EARLY).
     - medium
     - A write below 3 is held at 3, in the RTL and the twin.
     - Logic case ``register_interval``; datasheet section 6.2.
   * - 9
     - The detector's pair resolves with a time constant of about 32 ps at tt and 60 to
       100 ps at ss, and at lock the loop sits on its boundary. A decision 1e-17 s from
       the boundary settled 1.29 ns after REF at ss, about 170 ps before early_s's clock
       edge, so one CLKDIV flop on EARLY had an MTBF of the order of seconds at ss with
       every sample at the boundary. Two CLKDIV flops need an interval of 4, which takes
       the twin's cold-start bound to 128 CLKDIV cycles against 125.
     - high
     - EARLY passes a retimer clocked by sclk_div, a copy of REF that leaves the ref net's
       load equal to fb's, and enabled by the divider's PHASE on the second SCLK rise
       after CLKDIV's, so early_s samples it six REF periods after it changed. The
       interval stays 3, and the model takes EARLY from the retimer's rise.
     - Bench ``near_tie`` (row near_tie_margin): 6.57 ns of margin before early_s's
       setup window at every corner, 1 fs from the tie. ``make mtbf``: EARLY's chain
       10^56.3, 10^35.1 and 10^95.1 years at tt, ss and ff. The model bench's cold start
       stays at 744 SCLK cycles. The monitor flags miss 1,000 years when every sample
       is taken at the boundary (pending, synchroniser_monitor).
   * - 10
     - The power row read the transistor blocks alone (4.39 mW at tt), while deskew_ctrl
       draws 1.60 mW in service, 5.99 mW in all against the specification's 6 mW, with no
       glitch power counted.
     - high
     - Not fixed yet. The plan sets a logic budget of 0.6 mW with the kit's clock-gating
       cell and a row of the project's own, power_with_logic, measured within the power
       bench's own run.
     - Pending (logic_power).

..  ---------------------------------------------------------------------------
..  datasheet.rst    kei-deskew de-skew DLL datasheet
..  ---------------------------------------------------------------------------

=====================================
kei-deskew all-digital de-skew DLL
=====================================

1 Description
=============

kei-deskew re-aligns the launch clock of an NV-DDR NAND Flash interface with the
system clock. CLKI, the system clock after the controller's clock tree, is delayed
until CLK0, which launches DQS into 200 fF, rises on the rising edge of SCLK, the
system clock at the node that the interface is timed against. The IP works from
320 to 800 MHz with any duty cycle from 40 to 60%, at 1.71 to 1.89 V and -40 to
125 C, in SKY130. It flags on its own when the alignment has been lost.

The IP uses fall-edge judgment, after the de-skew circuit of the four-phase DLL in
*A Four-Phase All-Digital DLL with De-Skew Circuit for NAND Flash High-Speed
Interfaces* (Electronics, vol. 12, 2023, sections 3.1 and 3.2). With minimum codes
the falling edge of DCLK0, a replica of CLK0, samples SCLK. A high sample keeps CLKI,
a low one selects its inverse, so the delay still needed is at most the longer of
the high and low times, 60% of a period. The line therefore covers 1.875 ns at
320 MHz instead of a whole period.

2 Block diagram
===============

The signal path and the loop are shown below. Every box is a transistor-level cell
drawn in xschem, except deskew_ctrl, which is synthesised logic.

::

   CLKI -> rx_in -> phase_adjuster -> coarse_line -> fine_line -> output_mirror -+-> CLK0
                     (SEL, JUDGE)      C[31:0]        F[31:0]                    +-> DCLK0
   SCLK -+-> rx_ref -> REF --------------------------> phase_detector <- FB <- rx_fb
         +-> rx_div -> divider /8 -> CLKDIV -> deskew_ctrl (EARLY, JUDGE, monitor flags)
         +-> monitor (SCLK, CLK0) -> MON_EARLY, MON_LATE

3 Pins
======

The analog top, kei_deskew, has the pins below. Codes come from deskew_ctrl.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CLKI
     - in
     - clock to be delayed, after the clock tree
   * - SCLK
     - in
     - reference clock at the timing node
   * - CLK0
     - out
     - aligned clock, drives up to 200 fF
   * - C[31:0]
     - in
     - coarse code, thermometer: C[i] = 1 for i below the code
   * - F[31:0]
     - in
     - fine code, thermometer: F[i] = 1 for i below the code
   * - SEL
     - in
     - 0 passes CLKI, 1 its inverse
   * - EARLY
     - out
     - 1 when DCLK0 rises before SCLK, so more delay is needed
   * - JUDGE
     - out
     - SCLK sampled on the falling edge of DCLK0
   * - MON_EARLY, MON_LATE
     - out
     - monitor flags, CLK0 outside the trip window against SCLK
   * - CLKDIV
     - out
     - SCLK divided by 8, clock of deskew_ctrl
   * - VDD, VSS
     - supply
     - 1.8 V core supply

CLK0's alignment moves with SCLK's edge at the pin, because a receiver's delay grows
by about a third of its input's 20-80% time. SCLK and CLKI must therefore arrive with
20-80% times inside the range below, which is the range of the kit's clkbuf_2 to
clkbuf_16 driving the pin's own load. DCLK0's edge at rx_fb is centred on the middle
of the range, and the static error is stated at its worse end (section 7.9). The
figures come from the path bench on the schematic netlists (commit 498dbdf).

.. list-table::
   :header-rows: 1

   * - 20-80% time (ps)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - SCLK and CLKI, slow end
     - 94.6
     - 112.7
     - 88.8
   * - SCLK and CLKI, middle (the benches' drive)
     - 53.8
     - 68.7
     - 47.9
   * - SCLK and CLKI, fast end
     - 24.2
     - 33.1
     - 20.0
   * - DCLK0 at rx_fb
     - 54.1
     - 70.2
     - 40.7

4 Operation
===========

4.1 Decisions
-------------

deskew_ctrl runs on CLKDIV, 40 to 100 MHz. EARLY, JUDGE and the monitor flags enter
through one synchroniser flop each, and update_en through two. A code written on
CLKDIV edge k is judged on edge k+N on the sample taken at edge k+N-1, where N is
the decision interval (INTERVAL, 3 by default). A code change reaches EARLY within
11 ns at the slow corner, so no decision is ever taken on a sample from before the
last code change.

4.2 Cold start
--------------

Writing CTRL with START set begins the sequence below. The counts are worst cases in
CLKDIV cycles with N = 3.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Cycles
   * - settle
     - coarse 0, fine 0, SEL 0
     - 4
   * - judgment
     - majority of three JUDGE samples sets SEL
     - 9
   * - coarse SAR
     - five bits, fine at 0; a bit is kept while EARLY reads 1
     - 15
   * - coarse checks
     - an end at 0 tries code 0 and, if it reads late, inverts SEL and repeats the SAR
       once; an end at 31 walks the coarse code up from 0 until EARLY falls
     - 16
   * - fine SAR
     - five bits
     - 15
   * - bottom-of-range rerun
     - only after a calibration that ends at coarse 0 with fine 3 or less: SEL is
       inverted and the coarse SAR runs once more, so that every lock has tracking room
       both ways
     - 14
   * - lock detect
     - bang-bang tracking until two reversals
     - 12
   * - self-test
     - the coarse code moves by four units (down by four above code 27), the monitor must
       trip, the code is restored and the monitor must clear
     - 20
   * - total
     - lock asserted
     - 105

The SAR may end on a later crossing, one or two periods more delay, at high rates.
That is a valid lock point. A skew that no code reaches sets cal_fail. A self-test in
which the monitor does not trip, or does not clear after the restore, sets
selftest_fail. Lock is then asserted all the same, and the monitor stays disarmed.

4.3 Tracking
------------

While locked, the fine code moves one step after two agreeing votes, each a whole
interval after the last move, so the code dithers by one fine step. A move that leaves
the fine code at 28 or above raises the coarse code by one and lowers the fine code by
K (CARRY_K, 14 by default), and one that leaves it at 3 or below does the reverse.
Fine steps only switch loads and apply at any time. After the first lock every coarse
or SEL change waits for update_en, which the host raises while DQS is idle (section 5.6).

At either end of the coarse range the carry is not made and the fine code goes on
moving. Two votes against the last fine code there raise lol, drop lock and rerun the
calibration, whose every step waits for update_en. A range end reached during a DQS
burst therefore holds the codes until the burst ends.

4.4 Loss of lock and reacquisition
----------------------------------

A monitor flag seen in 4 of 6 consecutive CLKDIV cycles (MON_PERSIST) sets lol, drops
lock and starts reacquisition. The fine code is cleared, and the first decision sets
the direction. Walking up, the coarse code rises one unit per decision until EARLY
reads 0 and then steps back one unit. Walking down, it falls until EARLY reads 1 and
stays there. The fine SAR and tracking follow. After four coarse moves without a
reversal, or at either end of the range, the whole calibration runs again. With that
limit every relock after a skew step of either sign up to a period, or a change of rate
between 320 and 800 MHz or of duty between 40 and 60%, takes under 1,000 SCLK cycles in
the model (936, 744 and 912 cycles at worst with the ff, tt and ss block figures of the
model's test sets, over 1,792 cases).

A preset start loads the coarse code, fine code and SEL from the PRESET registers. By
default it goes straight to reacquisition, with the monitor disarmed until the first
lock and without the self-test. Two CTRL bits select the other preset starts of
section 5.3.

5 Registers
===========

The register block of deskew_ctrl is a synchronous port on CLKDIV. A write
takes place on the rising CLKDIV edge at which ``reg_write`` is high, and
``reg_rdata`` follows ``reg_addr`` without a clock. Every register is eight
bits wide on the port. Unused bits read as 0 and ignore writes.

The register flops are reset by ``rst_n`` directly. The sequencer and its
outputs leave reset through a two-flop synchroniser, two CLKDIV edges after
``rst_n`` is released. A write in those two edges is kept, and a start
written then is carried out on the first edge after the sequencer leaves
reset. A write must not fall in the CLKDIV cycle in which ``rst_n`` is
released.

5.2 Register map
----------------

The registers are listed below. Reset values are hexadecimal.

======= ============= ====== ======= ====== ==============================================
Address Name          Bits   Reset   Access Meaning
======= ============= ====== ======= ====== ==============================================
0       CTRL          [3:0]  0x00    RW     Start and preset control (section 5.3)
1       STATUS        [7:0]  0x00    R      Flags and sequencer state (section 5.4)
2       COARSE        [4:0]  0x00    R      Coarse code driven on ``coarse[31:0]``
3       FINE          [4:0]  0x00    R      Fine code driven on ``fine[31:0]``
4       CARRY_K       [4:0]  0x0E    RW     Fine steps exchanged for one coarse unit (K)
5       INTERVAL      [2:0]  0x03    RW     Decision interval in CLKDIV cycles, 0 is stored as 1
6       MON_PERSIST   [7:0]  0x64    RW     Monitor window and hit count (section 5.5)
7       PRESET_COARSE [4:0]  0x10    RW     Coarse code loaded by a preset start
8       PRESET_FINE   [4:0]  0x00    RW     Fine code loaded by a preset start
9       PRESET_SEL    [0]    0x00    RW     SEL loaded by a preset start
10-15   none          none   0x00    R      Unmapped, reads 0
======= ============= ====== ======= ====== ==============================================

COARSE and FINE hold the binary codes. The line sees them as thermometer
codes, so code n sets the n lowest bits of ``coarse[31:0]`` or ``fine[31:0]``.

5.3 CTRL
--------

A write to CTRL acts on the edge that stores it. It clears lock and, when
bit 0 is set, clears lol, cal_fail and selftest_fail. The bits are listed
below.

=== ======== ===============================================================
Bit Name     Meaning when set
=== ======== ===============================================================
0   START    Start. Written as 0, the sequencer stops in IDLE with its codes kept.
1   PRESET   Preset start. Coarse, fine and SEL are loaded from the presets.
2   TRACK    With PRESET, tracking starts at the preset codes.
3   SELFTEST With PRESET, the self-test runs at once from the preset codes.
=== ======== ===============================================================

The start modes follow from the bits as shown below. SELFTEST takes
precedence over TRACK.

========== ==================================================================
CTRL value Start
========== ==================================================================
0x01       Cold start: settle, judgment, coarse and fine SAR, tracking to lock, self-test, lock
0x03       Preset start: reacquisition walk from the preset codes, lock without the self-test
0x07       Tracking preset: codes kept, votes cleared, monitor disarmed, lock low until two reversals
0x0B       Self-test preset: self-test from the preset codes, then lock
========== ==================================================================

5.4 STATUS
----------

STATUS holds the flags and the sequencer state, as shown below.

====== ============= ==================================================================================
Bits   Name          Meaning
====== ============= ==================================================================================
0      lock          Lock asserted
1      lol           Loss of lock, set by a monitor trip or a range end and cleared at the next lock
2      cal_fail      No code reaches SCLK with either SEL
3      selftest_fail The monitor did not trip on the self-test step, or did not clear after the restore
[7:4]  state         Sequencer state, coded as below
====== ============= ==================================================================================

The state codes are listed below.

==== ======== ================================================
Code State    Activity
==== ======== ================================================
0    IDLE     Waiting for a start
1    SETTLE   Codes at 0, four cycles before judgment
2    JUDGE    Majority of three JUDGE samples sets SEL
3    CSAR     Coarse successive approximation
4    CZERO    Coarse code 0 tried after a SAR result of 0
5    CWALK    Upward coarse walk after every trial read early
6    FSAR     Fine successive approximation
7    TRACK    Tracking until two reversals
8    LOCKED   Locked tracking, monitor armed
9    REACQ    Reacquisition walk of the coarse code
10   SELFTEST Coarse step of four units and restore
==== ======== ================================================

5.5 MON_PERSIST
---------------

MON_PERSIST sets how many monitor flags trip a relock. Bits [7:4] give the
window W in CLKDIV cycles and bits [3:0] the number of hits H within that
window. The reset value 0x64 trips on 4 flags in 6 consecutive cycles. The
monitor is armed only in LOCKED, and it stays disarmed after a failed
self-test.

5.6 Host rules
--------------

After the first lock, every coarse or SEL change waits for ``update_en``.
This covers carries, the reacquisition walk, the self-test steps and every
step of a recalibration. ``update_en`` passes through a two-flop
synchroniser, so a coarse change can still be written on the two CLKDIV edges
after it falls. The host must therefore lower ``update_en`` at least four
CLKDIV cycles before DQS. Fine steps only switch loads and are applied at any
time.

6 Verification
==============

Every figure is judged by the ``signoff`` command against the specification's limits
and the project's own rows. The benches below run at tt_27C_1v80, ss_125C_1v71 and
ff_m40C_1v89 on schematic netlists, with junction areas and estimated wire loads on every
net (0.1 fF per micrometre of expected route, 0.3 fF between neighbouring devices and
1.5 fF between line units). Each bench drives and loads its block with the cells that do
so in the top.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - line
     - adjuster, coarse line, fine line and output mirror into 200 fF and the monitor,
       DCLK0 into rx_fb; the coarse codes from the taps of one pulse through every unit
       (section 7.7), the fine codes one pulse each on coarse unit 0 (20 mismatch
       samples at tt, the fine line at its end codes)
     - fine_step_ps, fine_range_coarse, range_ns, coarse4_ps
   * - monitor
     - CLK0 from the output mirror swept against SCLK at 800 MHz, both signs (30 mismatch
       samples at tt)
     - trip_min_ps, trip_max_ps
   * - path
     - receivers, adjuster and mirror with the detector on REF and FB; the judgment flop's
       switch on SCLK's fall against DCLK0's fall
     - judge_fall_offset_ps, mirror_skew_ps, insertion and receiver delays
   * - phase_detector
     - REF through rx_ref, FB from the DCLK0 replica through rx_fb, at 40, 45 and 60% duty,
       FB jumping across REF by 25 to 575 ps either way, and 150 and 1,000 ps at 320 MHz
     - offset_abs_ps, wrong_decisions, decisions_judged
   * - divider
     - the divider through rx_div from three power-up states and at 40, 45 and 60% duty,
       320 and 800 MHz
     - ratio_errors
   * - model
     - block figures measured at the corner, then the model's cold-start sweep over
       320 to 800 MHz, 40 to 60% duty and 24 skews
     - lock_cycles
   * - loop
     - the closed loop with the logic co-simulated, presets about 300 ps early at 800 MHz
       and 45% duty, lock, 16 CLKDIV cycles, SCLK delayed by 200 ps, relock, in the
       two-run form below; block figures beside the runs for the stand-ins and the
       model's replay
     - locked, relocked, lol_flagged, power_mw, model_error_pct, tracking_error_ps,
       division_errors, correction_sign_ok
   * - logic
     - deskew_ctrl in Icarus, its loops closed around the model, and the reset test
     - failures, calibration_failure_flagged, reset_unknown_outputs

The loop bench starts from a stimulus fixed for each corner (skew, presets, decision
interval, step and stop times), derived from recorded block figures. The measured
starting offset must lie between 250 and 350 ps early, or the bench fails as unable to
run. The closed-loop deck caps the time step at 20 ps, which makes the path about 0.6%
slow against 10 ps steps. The loop locks against its own detector, so this moves its
lock codes and not its alignment. Its clocks are smooth (the hyperbolic tangent of a
sine, through the kit's clkbuf_4), crossing half supply where the PWL clocks did with
the PWL ramp's slope there. A PWL corner is a breakpoint, after which ngspice restarts
from a tenth of its step: on the first 80 ns of the tt settling deck (commit 32f5573,
outside the bench) smooth clocks cut the time points by a quarter and the CPU time by a
fifth, and made the path from CLKI to CLK0 3.8 ps (rise) and 2.7 ps (fall) slower at
fixed codes, with SCLK and CLKI at the IP's pins 4 to 6 ps later.

The form of each corner is fixed in the configuration. A whole transistor run took over
30 CPU-minutes at every corner (section 7.2), so every corner takes the two-run form.

- The settling run goes through the whole sequence with the coarse line and the divider
  replaced by stand-ins, and every other block on transistors. It gives locked,
  relocked, lol_flagged, the tracking error and the model's comparison.
- The short run is the whole transistor deck for ten CLKDIV cycles, started through the
  tracking preset (CTRL = 0x07) at the settling run's lock codes with the fine code six
  steps off. It gives the power, division_errors (CLKDIV periods that are not exactly
  eight SCLK periods), correction_sign_ok (the first code move reduces the measured
  starting offset) and the starting error in fine steps, which must be at least three.

The stand-ins are fitted in the same bench run. The coarse line's stand-in keeps a real
coarse unit on its input and a real unit in turnaround on its output, so the adjuster
and the fine line see the line's own load and source. Between the two, the rising and
falling delays of each code over code 0 are delay lines chosen by the thermometer code.
The rising delays are the line bench's from CLKI to CLK0, and the falls keep the pulse
width that the coarse line gives at its own output. Each run checks the stand-in in the
line bench's deck at nine codes from 0 to 31 and prints its largest error on either edge
(standin_error_ps, at most 5 ps). The divider's stand-in passes SCLK's rising edges,
moved by the divider's delay at 800 MHz from the divider bench, and a digital counter
chooses which of them reach CLKDIV, so no edge is quantized to the time step.

The detector's mismatch offset was measured once at tt through its bench script with 30
copies and fixed seeds (``python3 -m benches.phase_detector --mismatch``, commit 5126d17,
schematic): 6.0 ps at worst and 3.0 ps sigma from DCLK0 against SCLK with the receivers,
4.9 ps and 2.2 ps at the detector's own pins. It is not summed into a static error yet,
because the specification takes that row with the extracted fine line.

Three faults are planted in copies of the project and must each fail a row: the judgment
ignoring update_en in the logic (row logic_bench), the divider's third stage clocked from
the first (divider_ratio, 150 ratio errors at tt), and two coarse enables swapped
(cold_lock, 1,616 SCLK cycles at tt against 848 without the fault).

7 Results
=========

7.1 Closed loop in the two-run form
-----------------------------------

The loop bench ran in the two-run form at the three corners in the final CI run (a
clean clone of commit 1633ef4, schematic netlists, logic co-simulated). Its figures are
listed below. Every settling-run figure comes from the run with the stand-in coarse line
and divider, and every short-run figure from the whole transistor deck. The model's
replay uses the block figures measured in the same bench run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - settling run: starting offset, CLK0 early (ps)
     - 316
     - 324
     - 317
   * - settling run: lock (ns after reset release), model's replay
     - 360, 399
     - 340, 339
     - 419, 359
   * - settling run: lol flagged, relocked, relock (ns after the step)
     - yes, yes, 340
     - yes, yes, 340
     - yes, yes, 360
   * - settling run: mean offset, dither peak to peak, tracking error (ps)
     - -0.5, 13.1, 7.1
     - 3.2, 11.1, 8.8
     - 1.4, 11.9, 7.4
   * - settling run: model error after the step (%), largest (ps)
     - 2.0, 8.9
     - 0.6, 10.8
     - 1.7, 14.5
   * - settling run: CLK0 runt pulses after lock
     - 0
     - 0
     - 0
   * - stand-in line against the line, largest error (ps)
     - 2.5
     - 3.1
     - 1.4
   * - short run: starting error, CLK0 late (ps, fine steps)
     - 42.2, 4.8
     - 41.0, 3.8
     - 49.5, 6.8
   * - short run: first move corrects it, CLKDIV periods not 8 SCLK
     - yes, 0
     - yes, 0
     - yes, 0
   * - short run: power at 800 MHz (mW)
     - 3.78
     - 3.63
     - 4.09
   * - CPU time, settling and short run (minutes)
     - 24.7, 7.0
     - 25.0, 6.0
     - 28.1, 8.0

The model error at ff was 1.7% with a largest difference of 14.5 ps in this run,
against 14.4% and 161 ps in the CI run of commit 32f5573 and 14.5% and 161 ps in the
whole run at ff (section 7.2). The power row is judged at tt on the short run.

7.2 Whole transistor runs
-------------------------

The whole transistor loop ran at the three corners through ``make loop-corners`` on
commit e4ea2bd (schematic netlists, logic co-simulated). Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - decision interval (CLKDIV cycles)
     - 2
     - 2
     - 2
   * - starting offset, CLK0 early (ps)
     - 325
     - 345
     - 313
   * - lock (ns after reset release), model's replay
     - 351, 391
     - 471, 331
     - 421, 360
   * - lol flagged, relocked, relock (ns after the step)
     - yes, yes, 332
     - yes, yes, 472
     - yes, yes, 361
   * - mean offset, dither peak to peak, tracking error (ps)
     - 8.1, 12.1, 14.2
     - 9.5, 12.6, 15.8
     - 7.6, 11.6, 13.4
   * - power while locked (mW)
     - 3.83
     - 3.71
     - 4.09
   * - model error after the step (%), largest (ps)
     - 2.5, 17.8
     - 2.4, 35.3
     - 14.5, 161.3
   * - CPU time of the transistor run (minutes)
     - 51.5
     - 52.3
     - 59.0

Each whole run takes over 30 CPU-minutes, so every corner takes the two-run form in CI.
The model's replay checked the ss stop time over detector offsets of up to six fine
steps either way. With K = 14 a carry at ss moves 151 ps against a 176 ps coarse unit,
so lock and relock at ss take a few more tracking moves.

7.3 Self-test on transistors
----------------------------

``make selftest-run`` started the whole transistor deck at tt through the self-test
preset at the lock codes of the tt loop run (coarse 16, fine 7, SEL 0), on commit
8bbe636. The coarse code moved from 16 to 20 and back, CLK0 moved by 536 ps (the model's
four-unit figure is 538 ps), both monitor flags rose and cleared after the restore,
selftest_fail stayed low and lock rose 91 ns after reset release. The run took 8.3
CPU-minutes.

7.4 Crossing corners
--------------------

``make crossings`` ran each block's shortest bench at the crossings that the ranges
allow, on netlists of commit 8bbe636 (schematic). The figures are listed below with the
specification's rows or the project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss -40 C 1.71 V
     - ff 125 C 1.71 V
     - ss 125 C 1.71 V, res and cap low
     - ff -40 C 1.89 V, res and cap high
   * - fine step, largest (ps), under 30
     - 13.5
     - 11.4
     - 13.2
     - 10.5
   * - fine range (coarse units), at least 1.2
     - 1.63
     - 2.34
     - 1.85
     - 2.04
   * - coarse plus fine range (ns), at least 1.875
     - 5.88
     - 4.17
     - 5.80
     - 3.50
   * - four-unit shift (ps), at least 250
     - 716
     - 497
     - 700
     - 421
   * - monitor trips (ps), 55 to 180
     - 96.9, 116.3
     - 77.4, 91.2
     - 69.8, 90.0
     - 113.9, 121.8
   * - divider ratio errors, 0
     - 0
     - 0
     - 0
     - 0
   * - detector offset (ps), under 5
     - 2.9
     - 2.0
     - 3.5
     - 0.6
   * - detector wrong decisions, 0
     - 0
     - 0
     - 2
     - 0
   * - judgment offset on SCLK's fall (ps)
     - -61.7
     - -38.2
     - -68.8
     - -30.8

The two wrong decisions at ss with low passives come from the 60% duty case in which FB
jumps from 453 ps late to 447 ps early, 3.7 ps inside the capture limit at that corner.
EARLY keeps the stale answer there, as it does beyond the capture limit at the other
crossings. It is listed as open.

7.5 Block figures and CI time
-----------------------------

The final CI run (``bash .ci/run`` on a clean clone of commit 1633ef4, schematic
netlists) gave the block figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - fine step, largest (ps)
     - 11.1
     - 13.3
     - 9.9
   * - fine range (coarse units), worst of 20 mismatch samples at tt
     - 2.01, 1.84
     - 1.86
     - 2.09
   * - coarse unit, mean (ps)
     - 134.4
     - 176.6
     - 105.0
   * - coarse plus fine range (ns)
     - 4.44
     - 5.81
     - 3.48
   * - four-unit shift, smallest (ps)
     - 537
     - 703
     - 419
   * - monitor trips (ps), smallest of 30 mismatch samples at tt
     - 95.8, 107.2, 73.9
     - 100.6, 114.5
     - 83.5, 95.5
   * - detector offset (ps), wrong decisions of 198
     - 0.15, 0
     - 0.30, 0
     - 1.62, 0
   * - divider delay at 320 MHz (ps), ratio errors
     - 250, 0
     - 343, 0
     - 216, 0
   * - cold-start lock, worst (SCLK cycles, model)
     - 848
     - 848
     - 848

The run took 44 minutes of wall time and 238 core-minutes (user and system time of the
whole run), against a budget of 150. The CI run of commit 32f5573, before the changes of
sections 7.7 and 6 (taps, smooth clocks, the stand-in's cheaper select), took 82 minutes
and 500 core-minutes. Every failing item was on the pending list, and the three planted
faults were caught. The split by bench below is ngspice's own analysis time. It follows
wall time on a loaded machine, so it adds up to more than the core-minutes and is only a
guide to the shares.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes
   * - loop, settling runs at three corners
     - 78
   * - line, three corners and 20 mismatch samples
     - 51
   * - loop, block benches, stand-in fits and checks at three corners
     - 43
   * - model, three corners
     - 30
   * - loop, short runs at three corners
     - 21
   * - monitor, three corners and 30 mismatch samples
     - 15
   * - planted faults (the coarse-line fault reruns the model bench)
     - 14
   * - divider, three corners
     - 7
   * - detector, logic, tests and builds
     - the rest

7.6 Simulator settings of the line bench
----------------------------------------

The coarse deck of the line bench (33 pulses through the 706 transistors of the coarse
line) is the largest single cost of CI, so its ngspice settings were swept once at tt,
outside the bench, on the netlists of commit 8bbe636 (schematic, code bits through
kit buffers). Each set is compared below with a reference at reltol = 1e-4 without
bypass, which took 29 CPU-minutes. Every set uses the trapezoidal method.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU (s)
     - Largest step, error (ps)
     - Range, error (ps)
   * - chgtol = 1e-16, bypass (the bench's own)
     - 491
     - 4.0
     - 16.7
   * - chgtol = 1e-15, bypass
     - 321
     - 7.1
     - 42.8
   * - chgtol = 1e-16, bypass, reltol = 2e-3
     - 339
     - 7.8
     - 32.2
   * - default chgtol, no bypass
     - 230
     - 149
     - 51.1
   * - chgtol = 1e-16, no bypass
     - 651
     - 1.7
     - 14.4
   * - default chgtol, bypass, 20 ps step cap
     - 516
     - 1.5
     - 28.6
   * - default chgtol, bypass, 15 ps step cap
     - 674
     - 0.9
     - 13.8
   * - default chgtol, bypass, 10 ps step cap
     - 945
     - 0.5
     - 5.1
   * - chgtol = 1e-16, bypass, Sparse 1.3 in place of KLU
     - 843
     - 3.8
     - 13.8

No set is both cheaper than the bench's own and closer to the reference. The bench's
settings give the largest coarse step 3% high (135.2 ps in the reference) and the range
0.4% long, which moves the fine range over the largest coarse step by 3% toward its
limit.

7.7 Coarse delays from taps
---------------------------

The line bench takes the coarse delays from one pulse at code 31, which passes every
unit forward and back. Code k's edge runs forward to unit k, turns there and returns
the way that pulse does, so its delay is the pulse's time to unit k's forward input,
unit k's turnaround, and the pulse's time from unit k's return output to the line's
output. The turnaround is measured at units 31 and 30, one of each edge parity, and
code 0 is measured as it is. Which unit turns each code's edge is not assumed: a walk
through every code on the coarse line alone, its input low, reads each unit's forward
and turnaround enables once settled, and each code takes the delay of the unit that
turns it. A code bit wired to the wrong unit then moves that code's delay as it does in
the line, and a code that no unit turns cleanly fails the bench. With the two coarse
enables of the planted fault swapped, the walk gives code 14 to unit 13, and the model
bench's cold-start lock took 1,616 SCLK cycles at tt, as with the sweep of every code
(``signoff sim ... model`` on a clone of commit 3479cef with the fault's patch).

Outside the line, rises take the path of the pulse at code 31. The fine line and the
mirror pass a narrower pulse with an earlier fall, so for falls that path is taken
between code 0's and code 31's in proportion to the pulse width at coarse_out.

The code change from 0 to 31 enables 31 units at once, which sends pulses along the line
for a round trip, so the pulse at code 31 comes 8.9 ns later than a one-unit change
would need; the figures below are with this wait.

The fine sweep keeps only the coarse line's unit 0, which carries the edge at code 0,
with its return input tied high as unit 1 holds it; the code-0 delays of the two decks
must agree within 5 ps in every run. A mismatch sample draws each device's mismatch in
deck order, so its fine sweep keeps the whole coarse line at code 0, and both decks hold
the same devices.

``make line-sweep`` (commit b9a0209, schematic) ran the line bench with the sweep of
every coarse code beside the taps, at each corner without mismatch. The figures from
the sweep were taken from its output with the bench's own measures. The largest
difference was taken again from the same output with the measures of commit fb80a1c,
whose falls take the path outside the line by pulse width (below); its simulations are
the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - largest difference, taps against sweep, any code, rise or fall (ps)
     - 5.0
     - 8.1
     - 3.3
   * - largest coarse step, taps / sweep (ps)
     - 136.4 / 136.0
     - 179.6 / 178.4
     - 107.5 / 108.2
   * - fine range over the largest coarse step, taps / sweep
     - 2.014 / 2.020
     - 1.858 / 1.870
     - 2.088 / 2.073
   * - four-unit shift, smallest, taps / sweep (ps)
     - 537.2 / 534.3
     - 703.5 / 702.2
     - 419.3 / 419.2
   * - CPU of the coarse deck, taps and walk / sweep (s)
     - 65 + 14 / 469
     - 60 + 14 / 439
     - 68 + 20 / 505

Code by code, the taps differ from the sweep by up to 5.0, 8.1 and 3.3 ps. Two direct
measurements of code 31, one after code 30 in the sweep and one after code 0 in the
taps' deck, differ by up to 2.0, 3.8 and 1.1 ps on either edge. The largest coarse step
moves by 1.2 ps at most, within the sweep's
own 4 ps error on that step against a tight reference (section 7.6). A mismatch sample
takes the turnaround at units 31 and 30 only, so the mismatch of the other units'
turnaround gates is not in its steps, and it skips the walk, since mismatch moves no
settled logic level.
The fine sweep on unit 0 took 67 s against 214 s with the whole line at tt (commit
32f5573, outside the bench), and its delays agreed within 1.1 ps at every code.


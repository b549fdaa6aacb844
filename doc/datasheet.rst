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

Writing CTRL.enable starts the sequence below. The counts are worst cases in CLKDIV
cycles with N = 3.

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
     - up to 96
   * - fine SAR
     - five bits
     - 15
   * - lock detect
     - bang-bang tracking until two reversals
     - 12 or more
   * - total
     - lock asserted
     - 55 typical

The SAR may end on a later crossing, one or two periods more delay, at high rates.
That is a valid lock point. A skew that no code reaches sets cal_fail.

4.3 Tracking
------------

While locked, the fine code moves one step after two agreeing votes, each a whole
interval after the last move, so the code dithers by one fine step. A move that leaves
the fine code at 28 or above raises the coarse code by one and lowers the fine code by
K (CARRY_K, 14 by default), and one that leaves it at 3 or below does the reverse.
Fine steps only switch loads and apply at any time. After the first lock every coarse
change waits for update_en, which the host raises while DQS is idle. The host must
hold update_en low for at least four CLKDIV cycles before the first DQS edge of a
burst, because update_en passes a two-flop synchroniser.

At either end of the coarse range the carry is not made and the fine code goes on
moving. Two votes against the last fine code there drop lock and rerun the cold start.

4.4 Loss of lock and reacquisition
----------------------------------

A monitor flag seen in 4 of 6 consecutive CLKDIV cycles (MON_PERSIST) sets lol, drops
lock and starts reacquisition. The fine code is cleared, and the first decision sets
the direction. Walking up, the coarse code rises one unit per decision until EARLY
reads 0 and then steps back one unit. Walking down, it falls until EARLY reads 1 and
stays there. The fine SAR and tracking follow. After 12 coarse moves without a
reversal, or at either end of the range, the whole cold start runs again.

A preset start (CTRL.preset_start) loads the coarse code, fine code and SEL from the
PRESET registers and goes straight to reacquisition, with the monitor disarmed until
the first lock.

5 Registers
===========

The register port is synchronous to CLKDIV (reg_addr, reg_wdata, reg_write,
reg_rdata). The registers are listed below with their reset values.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Fields
   * - 0
     - CTRL
     - 0x00
     - bit 0 enable (writing 1 starts), bit 1 preset_start
   * - 1
     - STATUS
     - read only
     - bit 0 lock, 1 lol, 2 cal_fail, 3 selftest_fail, bits 7:4 state
   * - 2
     - COARSE
     - read only
     - coarse code
   * - 3
     - FINE
     - read only
     - fine code
   * - 4
     - CARRY_K
     - 14
     - fine codes moved on a carry
   * - 5
     - INTERVAL
     - 3
     - decision interval, 1 to 7 CLKDIV cycles (0 reads as 1)
   * - 6
     - MON_PERSIST
     - 0x64
     - bits 3:0 hits needed, bits 7:4 window length
   * - 7
     - PRESET_COARSE
     - 16
     - coarse code of a preset start
   * - 8
     - PRESET_FINE
     - 0
     - fine code of a preset start
   * - 9
     - PRESET_SEL
     - 0
     - SEL of a preset start

The self-test and its selftest_fail flag are not built yet.

6 Verification
==============

Every figure is judged by the ``signoff`` command against the specification's limits.
The benches below run at tt_27C_1v80, ss_125C_1v71 and ff_m40C_1v89 on schematic
netlists, with junction areas and estimated wire loads. The measured figures, each with
its source, are tabled in the README.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - line
     - receiver, coarse line, fine line and output mirror into 200 fF, one edge per code
       (20 mismatch samples at tt)
     - fine_step_ps, fine_range_coarse, range_ns, coarse4_ps
   * - monitor
     - CLK0 swept against SCLK at 800 MHz, both signs (30 mismatch samples at tt)
     - trip_min_ps, trip_max_ps
   * - model
     - block figures measured at the corner, then the model's cold-start sweep over
       320 to 800 MHz, 40 to 60% duty and 24 skews
     - lock_cycles
   * - loop
     - block figures, a 20-cycle slice of the whole deck, then at tt the closed
       transistor loop with the logic co-simulated: presets 300 ps early at 800 MHz and
       45% duty, lock, 24 CLKDIV cycles, SCLK delayed by 200 ps, relock
     - locked, relocked, lol_flagged, power_mw, model_error_pct, tracking_error_ps
   * - logic
     - deskew_ctrl in Icarus, its loops closed around the model, and the reset test
     - failures, calibration_failure_flagged, reset_unknown_outputs

The loop bench programs a decision interval of 2 CLKDIV cycles, which the path allows at
800 MHz at tt (a code change reaches EARLY within about 7 ns), and the model replays the
sequence with the same interval. The closed-loop deck caps the time step at 20 ps, which
makes the path about 0.6% slow against 10 ps steps. The loop locks against its own
detector, so this moves its lock codes and not its alignment.

The detector's mismatch offset is measured by the phase_detector bench with 30 copies
in one deck (6.4 ps worst at tt, in a run of that bench with PD_MISMATCH=1 outside CI, schematic). It is not yet summed into a static error, because the
specification takes that row with the extracted fine line.

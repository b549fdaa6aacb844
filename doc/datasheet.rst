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
         |                                                   |
         +-> rx_div -> sclk_div ------------------------> early_retimer -> EARLY
         |              +-> divider /8 -> CLKDIV, PHASE ------^
         |                                CLKDIV -> deskew_ctrl (EARLY, JUDGE, monitor flags)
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
     - aligned clock, drives 200 fF, the load that DCLK0 matches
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
     - 1 when DCLK0 rises before SCLK, so more delay is needed; the detector's decision
       on the first SCLK rise after CLKDIV's, retimed on the second and held for eight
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
of the range, and the static error is stated at its worse end (section 9.9). The
figures come from the path bench on the schematic netlists (commit 498dbdf).

A lighter CLK0 load makes CLK0 early against SCLK, and with a light load the static
error fails at ss with SCLK at the fast end.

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

4 Operating conditions
======================

The IP is specified, and every bench is run, under the conditions below. The three
corners of process, supply and temperature that CI runs are tt_27C_1v80, ss_125C_1v71
and ff_m40C_1v89. The crossing corners of section 9.4 add the other combinations of
supply, temperature and the kit's resistor and capacitor corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDD
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - SCLK and CLKI frequency
     - 320
     -
     - 800
     - MHz
   * - SCLK and CLKI duty cycle
     - 40
     -
     - 60
     - %
   * - SCLK and CLKI 20-80% time
     - section 3
     -
     - section 3
     -
   * - CLKDIV frequency (SCLK / 8)
     - 40
     -
     - 100
     - MHz
   * - CLK0 load
     - 200
     - 200
     - 200
     - fF

CLKI and SCLK must come from the same source, so that their periods are equal. The
skew between them can take any value. A skew that moves by more than the monitor's trip
threshold while the loop is locked raises the loss-of-lock flag.

5 Operation
===========

5.1 Decisions
-------------

deskew_ctrl runs on CLKDIV, 40 to 100 MHz. JUDGE and the monitor flags enter through
one synchroniser flop each, update_en through two, and EARLY through the retimer in the
analog top and one flop (section 7.5). A code written on CLKDIV edge k is judged on edge
k+N on the sample taken at edge k+N-1, where N is the decision interval (INTERVAL, 3 by
default and at least 3). That sample holds the decision that the detector took on the
first SCLK rise after edge k+N-2 and the retimer took on the second. A code change
reaches a resolved EARLY within 10.23 ns at ss at coarse 31 and fine 31 (code delay,
path, one REF period and the detector's EARLY delay, block figures of the model bench at
commit bff0281, schematic), and the retimer's rise comes 12.5 ns after edge k at N = 3
and 100 MHz, so no decision is ever taken on a sample from before the last code change.
At N = 2 that rise comes 2.5 ns after the write, so INTERVAL holds a written 0, 1 or 2
at 3.

5.2 Cold start
--------------

Writing CTRL with START set begins the sequence below. The counts are bounds in CLKDIV
cycles with N = 3 over the whole sequence. The coarse SAR and the code-0 trial allow two
passes each and the fine SAR one SAR and the first bit of another. Lock detect allows
five moves, two more than a clean lock needs, for the mismatch of a carry.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Cycles
   * - reset release
     - a start written in the two edges before the sequencer leaves reset waits for it
     - 2
   * - settle
     - coarse 0, fine 0, SEL 0
     - 4
   * - judgment
     - majority of three JUDGE samples sets SEL
     - 9
   * - coarse SAR
     - five bits from code 16 with fine at 0, a bit kept while EARLY reads 1
     - 30
   * - code-0 trial
     - code 0 tried after a SAR result of 0
     - 6
   * - coarse walk
     - after two misses, the first SEL from coarse 0 up two codes a move, at most four moves
     - 15
   * - fine SAR
     - five bits from code 16
     - 18
   * - carry size search
     - three bits at the neighbouring coarse code
     - 9
   * - lock detect
     - bang-bang tracking until two reversals
     - 30
   * - total
     - lock asserted
     - 123

The SAR may end on a later crossing, one or two periods more delay, at high rates.
That is a valid lock point. A coarse SAR result of 31, or a code-0 trial that reads
late, is a miss. The first miss inverts SEL and repeats the coarse SAR. A line several
periods long can make every trial of both SARs read alike, so a second miss returns to
the first SEL and walks the coarse code up from 0 two codes a move. The first late
reading steps back two codes and the fine SAR runs there, because the fine range spans
about two coarse units. A reading still early after four moves, or late at code 0, sets
cal_fail and returns the sequencer to IDLE.

A calibration at coarse 0 whose first fine trial (fine 16) reads late can only end
below fine 16, with little room to track down and no coarse neighbour below for the
carry size search. SEL is therefore inverted at once and the coarse SAR runs again.
This bottom-of-range rerun is taken at most once after each judgment and never in a
second pass. A miss during the rerun returns SEL to its first value and runs the fine
SAR at coarse 0.

A carry exchanges one coarse unit for K fine steps (section 5.3), and the ratio of the
two differs between corners. K is therefore measured after the fine SAR of every
calibration, one coarse unit away from its result. With a fine result of 15 or less
the search runs at the coarse code below, and otherwise at the code above. Its three
bits search eight fine codes, which stand for K from the register's K - 3 to K + 4. A
result at either end of that window does not count, and neither does a crossing
outside fine 1 to 30. A result that counts is clamped to 1 to 24 and written to
CARRY_K. Otherwise, and when the fine result has no neighbour (coarse 0 with fine
below 16), the register's K is kept and CHECKS bit 0 is set. The codes then return to
the fine SAR's result and tracking starts.

Lock is asserted at the second reversal. The self-test follows in the first update_en
window, with lock high and the monitor disarmed. It runs once for each cold start, at
its first lock. While it runs, STATUS shows state 10 and CHECKS bit 1 is set, and CHECKS
bit 2 is set when it ends. The coarse code at its entry is saved with its first move.
The coarse code moves two units up (down above code 27), and the flag of that direction
must trip, MON_LATE for a move up and MON_EARLY for a move down. The code then moves two
units further, and either flag must trip there, because four units (about 706 ps at ss)
exceed half a period at ss above about 708 MHz. The saved code is restored, and both
flags must be clear at the next decision. A miss at any of the three checks sets
selftest_fail. The test then ends: the monitor's history is cleared, lock falls, and
tracking resumes at the restored codes with its votes cleared, so lock rises again only
after two more reversals (18 CLKDIV cycles in the logic bench's cold starts), into
LOCKED and without a second self-test. A passed test leaves the monitor armed from the
first lock, so it acts in that tracking; a failed one disarms it until the next lock,
which arms it again. A stop written to CTRL while the test runs restores the saved code
on the edge that stops the sequencer (section 6.3).

The bound of 123 CLKDIV cycles is 984 SCLK cycles. The model bench
(``signoff sim signoff/kei_deskew.toml model --corner C``), run on branch logic with
the recorded figures of ``benches/loop_figures.json``, gave a lock_cycles figure of 744
SCLK cycles at tt, ss and ff. That figure is the worse of a 360-point grid and of 1,000
seeded random cold starts over 320 to 800 MHz, 40 to 60% duty and a skew anywhere in one
period. In the random starts the measured K was 13 to 15 at tt, 15 or 16 at ss and 13
or 14 at ff, and no search kept the register's K.

5.3 Tracking
------------

While locked, the fine code moves one step after two agreeing votes, each a whole
interval after the last move, so the code dithers by one fine step. A move that leaves
the fine code at 28 or above raises the coarse code by one and lowers the fine code by
K (CARRY_K, 14 after reset and measured in every calibration), and one that leaves it
at 3 or below does the reverse. Fine steps only switch loads and apply at any time.
After the first lock every coarse or SEL change waits for update_en, which the host
raises while DQS is idle (section 6.7).

At either end of the coarse range the carry is not made and the fine code goes on
moving. Two votes against the last fine code there raise lol, drop lock and rerun the
calibration, whose every step waits for update_en. A range end reached during a DQS
burst therefore holds the codes until the burst ends.

5.4 Loss of lock and reacquisition
----------------------------------

A monitor flag seen in 4 of 6 consecutive CLKDIV cycles (MON_PERSIST) sets lol, drops
lock and starts reacquisition. The monitor is armed at every lock and acts in tracking
(state 7) as in LOCKED from then on, so an error that keeps growing while a relock
waits for its two reversals, as under a slow change of rate, starts a reacquisition
instead of a walk of one fine step per two decisions. Its history is cleared outside
tracking, so the fine SAR of a relock does not count. The hit count is registered, so
lock drops one CLKDIV edge after the edge on which the count is reached. The fine code is cleared, and the
first decision sets the direction. Walking up, the coarse code rises one unit per
decision until EARLY reads 0 and then steps back one unit. Walking down, it falls until
EARLY reads 1 and stays there. The fine SAR and tracking follow, without the carry size
search and without the self-test. A fine result of 3 or less at coarse 0 takes the
bottom-of-range rerun of section 5.2, unless one has been taken since the last
judgment. After four coarse moves without a reversal, or at either end of the range,
the whole calibration runs again.

With that limit, ``python3 -m model.runs`` on branch logic, with the recorded figures
of each corner, gave a worst relock of 728, 824 and 848 SCLK cycles at tt, ss and ff.
Each corner has 1,792 cases (skew steps of either sign up to a period, rate changes
between 320 and 800 MHz and duty changes between 40 and 60%), and none failed. The
model's phase detector does not have the capture limit of the transistor detector, so
these figures do not cover a walk that a large early error starts downward.

A preset start loads the coarse code, fine code and SEL from the PRESET registers. By
default it goes straight to reacquisition, with the monitor disarmed until the first
lock and without the self-test. Two CTRL bits select the other preset starts of
section 6.3.

6 Registers
===========

6.1 Register port
-----------------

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

6.2 Register map
----------------

The registers are listed below. Reset values are hexadecimal.

======= ============= ====== ======= ====== ==============================================
Address Name          Bits   Reset   Access Meaning
======= ============= ====== ======= ====== ==============================================
0       CTRL          [3:0]  0x00    RW     Start and preset control (section 6.3)
1       STATUS        [7:0]  0x00    R      Flags and sequencer state (section 6.4)
2       COARSE        [4:0]  0x00    R      Coarse code driven on ``coarse[31:0]``
3       FINE          [4:0]  0x00    R      Fine code driven on ``fine[31:0]``
4       CARRY_K       [4:0]  0x0E    RW     Fine steps exchanged for one coarse unit (K)
5       INTERVAL      [2:0]  0x03    RW     Decision interval in CLKDIV cycles, 3 to 7
6       MON_PERSIST   [7:0]  0x64    RW     Monitor window and hit count (section 6.6)
7       PRESET_COARSE [4:0]  0x10    RW     Coarse code loaded by a preset start
8       PRESET_FINE   [4:0]  0x00    RW     Fine code loaded by a preset start
9       PRESET_SEL    [0]    0x00    RW     SEL loaded by a preset start
10      CHECKS        [2:0]  0x00    R      Carry size and self-test progress (section 6.5)
11-15   none          none   0x00    R      Unmapped, reads 0
======= ============= ====== ======= ====== ==============================================

COARSE and FINE hold the binary codes. The line sees them as thermometer
codes, so code n sets the n lowest bits of ``coarse[31:0]`` or ``fine[31:0]``.

Three fields have a legal range, and a write outside it is stored as shown below. K =
0 or above 24 would make a carry loop, an interval below 3 would decide on a stale
sample at the longest codes at ss (section 5.1), and a hit count of 0 would trip the
monitor on every cycle.

=========== ================= =========== ================= =======
Register    Field             Legal range Written           Stored
=========== ================= =========== ================= =======
CARRY_K     [4:0]             1 to 24     0                 1
CARRY_K     [4:0]             1 to 24     25 to 255         24
INTERVAL    [2:0]             3 to 7      0 to 2 in [2:0]   3
MON_PERSIST window [7:4]      1 to 15     0 in bits [7:4]   1
MON_PERSIST hit count [3:0]   1 to W      0 in bits [3:0]   1
MON_PERSIST hit count [3:0]   1 to W      above W           W
=========== ================= =========== ================= =======

CARRY_K is also written by the carry size search of every calibration (section 5.2).
A host write on the same edge takes precedence, and the next calibration replaces it.

6.3 CTRL
--------

A write to CTRL acts on the edge that stores it. It clears lock and, when
bit 0 is set, clears lol, cal_fail, selftest_fail, k_kept and test_done.
The bits are listed below.

=== ======== ===============================================================
Bit Name     Meaning when set
=== ======== ===============================================================
0   START    Start. Written as 0, the sequencer stops in IDLE with its codes kept.
             During the self-test those are the codes of its entry.
1   PRESET   Preset start. Coarse, fine and SEL are loaded from the presets.
2   TRACK    With PRESET, tracking starts at the preset codes.
3   SELFTEST With PRESET, the self-test runs at once from the preset codes.
=== ======== ===============================================================

The start modes follow from the bits as shown below. SELFTEST takes
precedence over TRACK.

========== ===================================================================================
CTRL value Start
========== ===================================================================================
0x01       Cold start: calibration with the carry size search, tracking to lock, then the self-test
0x03       Preset start: reacquisition walk from the preset codes, lock without the self-test
0x07       Tracking preset: codes kept, votes cleared, monitor disarmed, lock low until two reversals
0x0B       Self-test preset: self-test from the preset codes, then tracking, lock after two reversals
========== ===================================================================================

6.4 STATUS
----------

STATUS holds the flags and the sequencer state, as shown below.

====== ============= ==================================================================================
Bits   Name          Meaning
====== ============= ==================================================================================
0      lock          Lock asserted
1      lol           Loss of lock, set by a monitor trip or a range end and cleared at the next lock
2      cal_fail      No code reaches SCLK with either SEL
3      selftest_fail A self-test step did not trip its flag, or a flag stayed set after the restore
[7:4]  state         Sequencer state, coded as below
====== ============= ==================================================================================

The state codes are listed below. Code 5 is not used, and codes 12 to 15 do not occur.

==== ======== ========================================================
Code State    Activity
==== ======== ========================================================
0    IDLE     Waiting for a start
1    SETTLE   Codes at 0, four cycles before judgment
2    JUDGE    Majority of three JUDGE samples sets SEL
3    CSAR     Coarse successive approximation
4    CZERO    Coarse code 0 tried after a SAR result of 0
5    CWALK    Coarse walk of the first SEL after two SAR misses
6    FSAR     Fine successive approximation
7    TRACK    Tracking until two reversals, monitor armed after a lock
8    LOCKED   Locked tracking, monitor armed
9    REACQ    Reacquisition walk of the coarse code
10   SELFTEST Coarse steps of two and four units, then the restore
11   KSEARCH  Carry size search at the neighbouring coarse code
==== ======== ========================================================

6.5 CHECKS
----------

CHECKS shows the outcome of the carry size search and the progress of the self-test.
Its bits are listed below, and bits [7:3] read 0.

=== ============ ====================================================================
Bit Name         Meaning when set
=== ============ ====================================================================
0   k_kept       The last calibration kept the register's K (section 5.2)
1   test_running Self-test running, as STATUS state 10
2   test_done    Self-test ended since the last start, with its result in selftest_fail
=== ============ ====================================================================

A search that counts clears k_kept, and a calibration whose search does not count or
does not run sets it. A reacquisition leaves it unchanged unless it takes the
bottom-of-range rerun, which calibrates again.

6.6 MON_PERSIST
---------------

MON_PERSIST sets how many monitor flags trip a relock. Bits [7:4] give the window W in
CLKDIV cycles (1 to 15) and bits [3:0] the number of hits H within that window (1 to
W). The reset value 0x64 trips on 4 flags in 6 consecutive cycles. A window of 0 is
stored as 1, and a hit count above the window is stored as W, because it could never
trip. The monitor is
armed at every lock and acts in LOCKED and in tracking (state 7) from then on. A start
disarms it, it does not act during the self-test, and a failed self-test disarms it
until the next lock.

6.7 Host rules
--------------

After the first lock, every coarse or SEL change waits for ``update_en``.
This covers carries, the reacquisition walk, the self-test steps and every
step of a recalibration. ``update_en`` passes through a two-flop
synchroniser, so a coarse change can still be written on the two CLKDIV edges
after it falls. The host must therefore lower ``update_en`` at least four
CLKDIV cycles before DQS. Fine steps only switch loads and are applied at any
time.

The self-test of a cold start moves the coarse code while lock is asserted, and a
moved code is held while ``update_en`` is low. The test then drops lock until two more
reversals. The host must therefore launch no DQS after a cold start until CHECKS bit 2
is set and lock has risen again. A stop written during the self-test restores the
saved coarse code on the edge that stops the sequencer, whatever ``update_en``, so a
host that stops the sequencer then must do so while DQS is idle.

Before the first lock, the coarse search moves the code by many units at once. A jump
from code 9 to 31 at a quarter or half of a period gave one extra full-width CLK0 pulse
4.2 ns after the write (``make glitch``, tt, schematic). Such jumps happen only in
calibration, so CLK0 must not launch DQS while lock is low.

7 Summary of results
====================

7.1 Results at each corner
--------------------------

The rows of the specification and the project are listed below with their figures
from the release run of ``signoff run signoff/kei_deskew.toml --release`` on commit
8b2c768, a clean clone, except the loop's, which come from the loop bench runs of commit
d5c50c6 with the EARLY retimer and an interval of 3 (section 9.1), and the near-tie row
(section 7.5). Loop, line, path, detector, judge, monitor, power and divider
figures come from the schematic netlists with the extracted fine line, the model
bench's from the model fed with block figures of the same run, and the flow's from
the routed and extracted logic. The fine line's own configuration gives its step from
the extracted layout alone (section 9.8). A blank means that the row holds the typical
corner only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Bench
   * - Lock at 800 MHz, 45% duty, from presets 300 ps off
     - locks
     - yes
     - yes
     - yes
     - loop, settling run
   * - Relock after the 200 ps SCLK step, lol flagged
     - relocks
     - yes
     - yes
     - yes
     - loop, settling run
   * - Static error, mean offset plus half the dither (ps)
     - < 45
     - 24.1
     - 31.3
     - 24.2
     - loop, settling run and ramp
   * - Static error, stretch row (ps)
     - < 25
     - 24.1
     - 31.3
     - 24.2
     - loop, settling run and ramp
   * - Static error's bound for any skew (ps)
     - <= 45
     - 32.8
     - 38.2
     - 26.3
     - loop, settling run and ramp
   * - Fine step, largest (ps)
     - < 30
     - 12.6
     - 13.9
     - 10.6
     - line bench
   * - Fine range (coarse steps)
     - >= 1.2
     - 2.19
     - 1.98
     - 2.23
     - line bench
   * - Fine range, least of 20 mismatch samples (coarse steps)
     - >= 1.2
     - 2.01
     -
     -
     - line bench
   * - Coarse plus fine range (ns)
     - >= 1.875
     - 4.47
     - 5.83
     - 3.50
     - line bench
   * - Self-test shift, four coarse units (ps)
     - >= 250
     - 537
     - 704
     - 419
     - line bench
   * - Monitor trip, lower and upper (ps)
     - 55 to 180
     - 94.6, 134.6
     - 106.3, 157.7
     - 78.3, 111.8
     - monitor bench
   * - Monitor trip, least of 30 mismatch samples (ps)
     - >= 55
     - 88.8
     -
     -
     - monitor bench
   * - Cold-start lock, worst of grid and 1,000 random starts (SCLK cycles)
     - < 1,000
     - 744
     - 744
     - 744
     - model bench (model)
   * - Power at 800 MHz, transistor blocks without deskew_ctrl (mW)
     - < 6
     - 4.39
     - 4.16
     - 4.75
     - loop, short run
   * - Model against the transistors after the step (%)
     - <= 20
     - 0.0
     - 0.0
     - 0.0
     - loop, settling run and model
   * - Detector offset (ps)
     - <= 5
     - 0.95
     - 2.48
     - 1.52
     - phase detector bench
   * - Retimed EARLY ahead of early_s's setup window, 1 fs from the tie (ps)
     - >= 0
     - 6,566
     - 6,577
     - 6,568
     - near-tie bench
   * - Detector wrong decisions, re-arming
     - 0
     - 0
     - 0
     - 0
     - phase detector bench
   * - rx_ref less rx_fb (ps)
     - <= 3
     - 0.13
     - 2.45
     - 2.51
     - path bench
   * - Judgment late margin, less three sigma (ps)
     - >= 0
     - 47.0
     - 57.9
     - 45.3
     - judge bench
   * - Divider ratio errors
     - 0
     - 0
     - 0
     - 0
     - divider bench
   * - Short run: division errors, first move corrects
     - 0, yes
     - 0, yes
     - 0, yes
     - 0, yes
     - loop, short run
   * - Detector's worst mismatch copy from nominal (ps)
     - <= 8, plan
     - 3.9
     - 6.7
     - 3.4
     - loop, detector copies
   * - Receiver delay (ps)
     - <= 60, plan
     - 91.1
     - 121.1
     - 71.3
     - path bench
   * - Receiver duty distortion (ps)
     - +-10, plan
     - -8.6
     - -16.1
     - +3.9
     - path bench
   * - Monitor power with its receivers (mW)
     - <= 0.4, plan
     - 0.85
     -
     -
     - power bench
   * - Logic: setup, hold slack (ns), routing violations
     - >= 0, >= 0, 0
     - 0.558, 0.092, 0
     -
     -
     - flow bench (routed, extracted)
   * - Logic size (cells)
     - about 500, plan
     - 1,907
     -
     -
     - flow bench (routed)

Every row is met except the stretch row at ss, which gates nothing, the power row once
deskew_ctrl is counted (section 7.2), and the four plan budgets of section 10, whose
three attempts each are recorded. The cold-start figure is the model's, and every other
figure is a transistor-level simulation.

7.2 Power by block
------------------

The power bench holds the loop deck at each corner's lock codes (coarse 16, fine 6,
10 and 13) without logic, at 800 MHz and 45% duty, with each block on a supply source
of its own, and averages each source over one CLKDIV period. The tt figures come from
the release run of commit 8b2c768 and the ss and ff figures from ``signoff sim
signoff/kei_deskew.toml power`` on commit afb56da (schematic netlists with the
extracted fine line). The logic's figure is from ``make logic-power`` (section 9.10).

.. list-table::
   :header-rows: 1

   * - Block (mW)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - receivers (rx_in, rx_ref, rx_fb, rx_div)
     - 0.309
     - 0.288
     - 0.331
   * - phase_adjuster
     - 0.232
     - 0.215
     - 0.252
   * - coarse_line
     - 0.655
     - 0.608
     - 0.708
   * - fine_line (extracted)
     - 0.623
     - 0.603
     - 0.727
   * - output_mirror, with CLK0 into 200 fF
     - 1.502
     - 1.458
     - 1.553
   * - phase_detector
     - 0.175
     - 0.165
     - 0.186
   * - divider
     - 0.047
     - 0.044
     - 0.049
   * - monitor, with its receivers
     - 0.846
     - 0.792
     - 0.906
   * - analog total
     - 4.388
     - 4.172
     - 4.712
   * - deskew_ctrl at 100 MHz, tracking (routed, kit Liberty tt and ss)
     - 1.603
     - 1.269
     -

The analog total agrees with the loop's short run (4.35, 4.12 and 4.69 mW), which
holds the power row. The output mirror takes the largest share, and charging the 200 fF
load alone costs 0.52 mW at 1.8 V and 800 MHz.

With deskew_ctrl the IP draws 5.99 mW at tt at these codes. The line's power grows with
the coarse code, so at the later crossings of section 5.2 the IP with its logic fails the
specification's 6 mW.

7.3 Lock and relock
-------------------

The lock and relock times below count from reset release and from the 200 ps SCLK
step, at 800 MHz and 45% duty with presets about 300 ps early and an interval of 3. The
two-run figures come from the loop bench runs of commit d5c50c6 (section 9.1) and the
whole-run figures from ``make loop-corners`` on the decks of commit ab3a5f5, before the
EARLY retimer and the controller's new exits (section 9.2), both schematic netlists with
the extracted fine line. A cold start is bounded by the logic at 123 CLKDIV cycles (984
SCLK cycles), and the model's worst over its grid and 1,000 random starts is 744 SCLK
cycles (model bench, release run of commit 8b2c768, and again on commit 0404817 with
the retimer's decision path).

.. list-table::
   :header-rows: 1

   * - Lock, relock (ns)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - two-run form, settling run
     - 510, 489
     - 480, 489
     - 600, 519
   * - whole transistor run
     - 502, 492
     - 472, 492
     - 591, 551
   * - model's replay of the settling run's lock
     - 510
     - 480
     - 509

7.4 Random jitter (estimate)
----------------------------

ngspice's devices are silent in a transient run, so the random jitter below is an
estimate from device noise and simulated sensitivities, never from the edge spread of a
transient. The path from CLKI to CLK0 is simulated at each corner's lock codes (coarse
16 with fine 6, 10 and 13 at tt, ss and ff, the codes that the settling runs of the CI
run of commit 8dd301d held) with the loop's clocks and CLK0 into 200 fF. Charge kicks
of 0.2 fC (up to 10 fC on the mirror's large nodes) at 20, 50 and 80% of each node's
swing give the sensitivity of the CLK0 edge to charge on 25 nodes, against an unkicked
run with the same time steps. A ``.noise`` analysis with every node held at the
unkicked run's voltages at each kick instant gives the noise current into the kicked
node. The white part is the product of the two integrated over the edge, and the
flicker part is integrated from the loop's tracking bandwidth (f_CLKDIV / 30) up. The
reference side is estimated the same way on rx_ref and rx_fb with their loads, timed at
the detector's inputs. Kicks of twice the charge gave the totals within 5%. The figures
come from ``make jitter`` at commit d054788 (schematic netlists with the extracted fine
line).

The rms jitter of one CLK0 rise is listed below by block. The detector's own input
noise is not estimated. The bang-bang dither is deterministic and is listed apart,
from the two-run loop bench of the release run of commit 8b2c768.

.. list-table::
   :header-rows: 1

   * - rms jitter, estimate (ps)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - rx_in
     - 0.057
     - 0.086
     - 0.045
   * - phase_adjuster
     - 0.118
     - 0.190
     - 0.111
   * - coarse_line
     - 0.531
     - 0.849
     - 0.458
   * - fine_line
     - 0.217
     - 0.330
     - 0.160
   * - output_mirror
     - 0.076
     - 0.127
     - 0.061
   * - path, CLKI to CLK0
     - 0.593
     - 0.943
     - 0.503
   * - rx_ref (reference edge) and rx_fb (feedback edge)
     - 0.048, 0.051
     - 0.073, 0.078
     - 0.037, 0.039
   * - total, CLK0 against SCLK
     - 0.597
     - 0.949
     - 0.506
   * - bang-bang dither, peak to peak, deterministic (ps)
     - 11.8
     - 11.0
     - 15.0

The coarse line gives most of the random jitter, because an edge crosses 2 x 16 NAND
stages at the lock code. The random part is small beside the dither, which remains the
main timing term at the pin.

.. image:: jitter_by_source.png

7.5 Synchronisers
-----------------

deskew_ctrl runs on CLKDIV. update_en and the reset release pass through two flops,
JUDGE and the monitor flags through one, and EARLY through the retimer in the analog
top and then one flop. The logic's first flop of each is a kit sky130_fd_sc_hd__dfrtp
cell (dfrtp_4 for EARLY, dfrtp_1 for the others).

The detector's cross-coupled pair resolves with a time constant of about 32 ps at tt
and 60 to 100 ps at ss, and at lock the loop sits on the detector's balance point, so
EARLY can settle late after any REF rise. The retimer, early_retimer, is a master-slave
flop clocked by sclk_div, the output of rx_div, so that the ref net keeps the load of
the fb net. The divider's PHASE output is high from the first SCLK rise after the one
that raises CLKDIV to the second, and enables the retimer on that second rise. The
retimer then takes the decision of the first rise, which has resolved in the normal
case at every corner and rate (EARLY delay 483 to 831 ps against a REF period of at
least 1.25 ns), and holds it for eight REF periods. early_s samples it on the next
CLKDIV edge, six REF periods after it changed.

The near-tie bench drives REF and FB at 800 MHz through the receivers, bisects FB's
skew on the first rise after CLKDIV's to within 1 fs of the detector's switch point,
and runs the retimer and early_s with the divider's own PHASE. early_s is a dfrtp_4
behind the flow's clkdlybuf4s15_1, clocked from CLKDIV through one clkbuf_4, which is
earlier than the routed clock tree. Its setup window is taken as 1 ns, more than the
kit Liberty's largest dfrtp_4 setup time at ss_100C_1v60 (0.85 ns). The table below
gives the side of the tie that changes EARLY (near-tie bench, ``signoff sim
signoff/kei_deskew.toml near_tie``, commit 27aee6b, schematic).

.. list-table::
   :header-rows: 1

   * - Near tie, 800 MHz, FB 0.9 fs from the switch point
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - detector output settled after its REF source rise (ps)
     - 1,029
     - 1,357
     - 701
   * - retimed EARLY settled after the enabled SCLK source rise (ps)
     - 549
     - 740
     - 421
   * - retimed EARLY settled ahead of early_s's setup window (ps, row near_tie_margin)
     - 6,566
     - 6,577
     - 6,568
   * - retimed EARLY change after early_s's clock edge before it (ps)
     - 2,381
     - 2,352
     - 2,389
   * - bench CPU time (minutes)
     - 1.19
     - 1.88
     - 1.87

The metastability bench (``make mtbf``) simulates each first flop of the logic and the
retimer at transistor level with its driver and fan-out, searches the balance point of
data against clock to 1 fs and fits the clock-to-Q delay against the logarithm of the
offset from 10 fs to 1 ps. The table below gives the larger time constant tau and
window T_w of the two edges (``make mtbf``, commit cea763b, transistor level).

.. list-table::
   :header-rows: 1

   * - Flop
     - tt_27C_1v80 tau, T_w (ps)
     - ss_125C_1v71 tau, T_w (ps)
     - ff_m40C_1v89 tau, T_w (ps)
   * - update_meta (dfrtp_1)
     - 43.4, 19.5
     - 57.1, 35.3
     - 26.0, 14.5
   * - judge_s (dfrtp_1)
     - 43.2, 20.8
     - 56.5, 42.7
     - 26.6, 12.8
   * - early_retimer
     - 49.6, 51.6
     - 69.5, 67.1
     - 32.7, 38.3
   * - early_s (dfrtp_4, 22 loads)
     - 43.3, 20.4
     - 55.9, 38.4
     - 26.7, 10.8
   * - rst_meta, reset release
     - 45.4, 89.8
     - 55.4, 123.2
     - 28.6, 105.7

The MTBF is 1 / (f_clk P), where P is the share of samples that fail. update_en and
rst_n change at up to 1 MHz, so a sample meets a data edge inside the first flop's
window with probability T_w f_data. The detector and monitor outputs have no measured
rate, so every sample is taken to sit at the boundary. One flop then fails on a share
exp(-t_r / tau) of its samples. A second flop fails only when the first resolves inside
the second's window, a share T_w2 exp(-t_r2 / tau2) / tau1 of the first flop's late
outputs. For the two-flop inputs t_r is one CLKDIV period less the first flop's
clock-to-Q delay and the second's setup time. For EARLY the retimer's t_r is six REF
periods less its clock-to-Q delay and early_s's setup time (6.98 ns at ss and 100 MHz),
and early_s has the setup slack of its worst path behind it. That slack is 0.87 ns for
early_s, 6.12 ns for judge_s and 1.47 ns for the monitor flags at 100 MHz (OpenSTA at
the kit's ss_100C_1v60 Liberty corner). The table below gives the worse edge's MTBF as
powers of ten of years.

.. list-table::
   :header-rows: 1

   * - log10 MTBF (years)
     - tt, 100 MHz
     - tt, 40 MHz
     - ss, 100 MHz
     - ss, 40 MHz
     - ff, 100 MHz
     - ff, 40 MHz
   * - update_en (two flops, 1 MHz)
     - 86.5
     - 237.2
     - 61.5
     - 176.0
     - 152.6
     - 403.3
   * - rst_n release (two flops, 1 MHz)
     - 81.2
     - 225.1
     - 63.3
     - 181.3
     - 136.9
     - 365.0
   * - EARLY (retimer and early_s, at the boundary)
     - 56.3
     - 305.6
     - 35.1
     - 222.3
     - 95.1
     - 489.1
   * - JUDGE (one flop, at the boundary)
     - 46.0
     - 197.0
     - 31.5
     - 147.3
     - 84.6
     - 330.3
   * - MON_EARLY, MON_LATE (one flop, at the boundary)
     - -0.7
     - 150.3
     - -4.2
     - 111.5
     - 8.5
     - 254.3

EARLY, JUDGE and both two-flop inputs reach 1,000 years at every corner and rate. The
retimer alone, without early_s behind it, gives 10^28.1 years there. One flop on EARLY
at the boundary would give 10^-8.7 years (about 0.06 s). The monitor flags do not
reach 1,000 years at 100 MHz at tt and ss when every sample is taken at the boundary:
1.47 ns is 26 tau at ss, and 1,000 years at 100 MHz needs 43 tau (2.4 ns at ss). The rate at which the monitor's
samples sit near its trip point is not measured. It is an open item (section 10).

The loop bench's runs of section 9.1 hold the retimer, and the model replays them with
EARLY taken from the retimer's rise. The whole runs of section 9.2 and the self-test run
of section 9.3 were made before the retimer was added.

8 Verification
==============

Every figure is judged by the ``signoff`` command against the specification's limits
and the project's own rows, in two configurations: ``signoff/kei_deskew.toml`` for the
whole IP and ``signoff/fine_line.toml`` for the drawn fine line. The benches below run at
tt_27C_1v80, ss_125C_1v71 and ff_m40C_1v89. The fine line is simulated from its extracted
layout (capacitance only) wherever it appears. The other blocks are schematic netlists
with junction areas and estimated wire loads on every net (0.1 fF per micrometre of
expected route, 0.3 fF between neighbouring devices and 1.5 fF between line units). Each
bench drives and loads its block with the cells that do so in the top, and SCLK comes
through the kit's clkbuf_4, the middle of the pin range (section 3), unless a bench
names an end.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - fine (configuration fine_line)
     - the extracted fine line alone, driven by a coarse unit's return NAND in turnaround
       through a kit clkbuf_4 and loaded by the mirror's first stage, every code, both
       edges, with DRC in the kit's KLayout deck and in Magic, LVS and extraction
     - fine_step_ps
   * - line
     - adjuster, coarse line, fine line and output mirror into 200 fF and the monitor,
       DCLK0 into rx_fb; the coarse codes from the taps of one pulse through every unit
       (section 9.7), the fine codes one pulse each on coarse unit 0 (20 mismatch
       samples at tt, each in one deck with its fine end codes)
     - fine_step_ps, fine_range_coarse, range_ns, coarse4_ps
   * - monitor
     - CLK0 from the output mirror swept against SCLK at 800 MHz, both signs, with SCLK
       from clkbuf_4 and from both ends of the pin range, clkbuf_2 and clkbuf_16 (30
       mismatch samples at tt, each at the middle and both ends of the range)
     - trip_min_ps, trip_max_ps
   * - power
     - the loop deck at each corner's lock codes without logic, 800 MHz and 45% duty,
       with each block on a supply source of its own, averaged over one CLKDIV period
     - receivers_mw to monitor_mw, total_mw
   * - judge
     - the path bench's judgment fixture at 800 MHz and 45% duty with SCLK from the slow
       end of the pin range, the switch point walked down from JUDGE high, nominal and
       in ten mismatch copies under one seed
     - late_margin_ps
   * - path
     - receivers, adjuster and mirror with the detector on REF and FB; the judgment flop's
       switch on SCLK's fall against DCLK0's fall; rx_ref with SCLK from each end and the
       middle of the pin range
     - ref_fb_difference_abs_ps, sclk_shift_slow_ps, sclk_shift_fast_ps,
       judge_fall_offset_ps, mirror_skew_ps
   * - phase_detector
     - REF through rx_ref, FB from the DCLK0 replica through rx_fb, at 40, 45 and 60% duty,
       FB jumping across REF by 25 to 575 ps either way, and 150 and 1,000 ps at 320 MHz;
       with PD_MISMATCH=1 also the 30 mismatch copies
     - offset_abs_ps, wrong_decisions, decisions_judged, mismatch_from_nominal_ps
   * - divider
     - the divider through rx_div from three power-up states and at 40, 45 and 60% duty,
       320 and 800 MHz
     - ratio_errors
   * - near_tie
     - REF and FB through the receivers at 800 MHz, FB bisected to within 1 fs of the
       detector's switch point, the retimer with the divider's PHASE, and early_s
       (dfrtp_4) on CLKDIV (section 7.5)
     - margin_ps, detector_settle_ps, retimer_settle_ps, hold_ps
   * - model
     - block figures measured at the corner, then the model's cold starts over a grid of
       320 to 800 MHz, 40 to 60% duty and 24 skews and over 1,000 seeded random points
     - lock_cycles
   * - flow
     - deskew_ctrl through the stock OpenROAD flow for sky130hd (``flow/run.sh``), timed
       at the kit's slow and fast Liberty corners with a 5% derate, routed and extracted
     - setup_slack_ns, hold_slack_ns, route_violations, cells, area_um2
   * - loop
     - the closed loop with the logic co-simulated, presets about 300 ps early at 800 MHz
       and 45% duty, lock, 16 CLKDIV cycles, SCLK delayed by 200 ps, relock, the held-code
       ramp, in the two-run form below; block figures beside the runs for the stand-ins,
       the static error and the model's replay
     - locked, relocked, lol_flagged, static_error_ps, static_error_bound_ps, power_mw,
       model_error_pct, division_errors, correction_sign_ok, standin_loop_error_ps
   * - logic
     - deskew_ctrl in Icarus, its loops closed around the model, and the reset test
     - failures, calibration_failure_flagged, reset_unknown_outputs

The glitch bench (a coarse unit step and a carry at 16 phases of CKM, and a jump from
code 9 to 31 at four phases) runs outside CI as ``make glitch``, because it would add 13
to 30 core-minutes at three corners.

The loop bench starts from a stimulus fixed for each corner (skew, presets, decision
interval, step, hold and ramp), derived from recorded block figures in
``benches/loop_figures.json`` and from the lock and relock of the whole runs of section
9.2, at the register's default interval of 3. The measured
starting offset must lie between 250 and 350 ps early, or the bench fails as unable to
run. A corner whose run started outside that window has its skew moved by the recorded
miss. The step follows the recorded lock by 4 CLKDIV cycles and the 16-cycle settled
window, and the logic is held 16 CLKDIV cycles plus the 8 that lock must hold after the
recorded relock. The closed-loop deck caps the time step at 20 ps, which makes the path
about 0.6% slow against 10 ps steps. The loop locks against its own detector, so this
moves its lock codes and not its alignment. Its clocks are smooth (the hyperbolic tangent
of a sine, through the kit's clkbuf_4), crossing half supply where PWL clocks do with the
PWL ramp's slope there, because a PWL corner is a breakpoint after which ngspice restarts
from a tenth of its step.

The form of each corner is fixed in the configuration from a recorded timing. A whole
transistor run took 50.6, 51.3 and 69.0 CPU-minutes at tt, ss and ff (section 9.2),
over 30 at every corner, so every corner takes the two-run form, and the configuration
states those timings.

- The settling run goes through the whole sequence with the delay line (coarse and fine)
  and the divider replaced by stand-ins, and every other block on transistors. It gives
  locked, relocked, lol_flagged, the static error and its bound, and the model's
  comparison.
- The short run is the whole transistor deck for ten CLKDIV cycles, started through the
  tracking preset (CTRL = 0x07) at the settling run's lock codes with the fine code six
  steps off. Reset is released before the divider's first CLKDIV rise. It gives the
  power, division_errors (CLKDIV periods that are not exactly eight SCLK periods),
  correction_sign_ok (the first code move reduces the measured starting offset) and the
  starting error in fine steps, which must be at least three.

The stand-ins are fitted in the same bench run. The coarse line's stand-in keeps a real
coarse unit on its input and a real unit in turnaround on its output. Between the two,
the rising and falling delays of each code over code 0 are delay lines chosen by the
thermometer code. The rising delays are the line bench's from CLKI to CLK0, and the
falls keep the pulse width that the coarse line gives at its own output. The fine line's
stand-in keeps the fine line's first and last inverters, with a delay line for each edge
at code 0 and the fine sweep's rising delay of each code over code 0 on both edges. Its
code-0 lines are fitted to the fine line at code 0, then moved by the offset between the
transistor line and the stand-ins in a fixed-code deck with the loop's own clocks, code
drivers and loads (coarse 16, fine 8, no logic). The divider's stand-in passes SCLK's
rising edges, moved by the divider's delay at 800 MHz, and a digital counter chooses
which of them reach CLKDIV, so no edge is quantized to the time step. Every stand-in is
checked twice: the coarse stand-in in the line bench's deck at nine codes
(standin_error_ps, at most 5 ps), and both stand-ins in the loop deck, where the short
run's offset at its starting codes, less the fine steps that it was started off, must
agree with the settling run's offset at the lock codes within 5 ps
(standin_loop_error_ps).

The settling run ends with a held-code ramp. The logic's clock is held low at its bridge,
so the codes stay, SCLK's source delay steps to 1.5 of the largest fine step and is
ramped down to minus that and back at 0.5 ps a REF cycle, and EARLY is read before every
SCLK rise. The CLK0-to-SCLK offset where EARLY changes is the loop's threshold, on
transistors, in each direction. The static error and its bound are formed from it as
section 9.9 describes, with the detector's mismatch offset from 30 fixed-seed copies in
three decks of ten (seeds 11, 12 and 13) through rx_ref and rx_fb with their loads, each with FB ramped across REF
in 3 ps steps from its own measured mirror delay, and the SCLK edge shift from the path
bench's deck, both run beside the settling run.

The model's comparison replays the step from the settling run's own state after the last
CLKDIV edge before it. The replay takes that edge's codes, their offset measured over the
settled window, the decision phase and the pending vote (read from the last code move and
EARLY as sampled at each edge, because every decision clears the controller's count and
two agreeing decisions move the code), and the held-code threshold with its hysteresis,
inside whose band the model's detector keeps its last reading. The SCLK cycle from which
the replay delays SCLK is counted from the run's own edges. model_error_pct is the RMS
difference of the delay-equivalent code from the step to the relock, as a share of the
excursion, with the largest difference beside it, and the bench prints the first CLKDIV
edge where the two code trajectories part.

Six faults are planted in copies of the project and must each fail a row. Three are in
the logic and fail logic_bench: the judgment ignoring update_en, a self-test half step
that accepts either monitor flag, and a carry size search that never stores K. The
divider's third stage clocked from the first fails divider_ratio_typical (150 ratio
errors at tt). Two coarse enables swapped fail cold_lock_typical (1,680 SCLK cycles at
tt against 744 without the fault, model bench on commit 4188c9b). In the layout a
missing contact on the p gate of fine load 13 fails LVS of ``signoff/fine_line.toml``. The two typical-corner rows hold the figures of
divider_ratio and cold_lock at tt alone, so that a fault reruns one corner.

9 Results
=========

9.1 Closed loop in the two-run form
-----------------------------------

The loop bench ran in the two-run form at the three corners on commit d5c50c6, with the
EARLY retimer and the register's default interval of 3 (``signoff sim`` on the project's
configuration, three corners side by side on six cores beside other runs, schematic
blocks with the extracted fine line, logic co-simulated). Its figures are listed below.
Every settling-run figure comes from the run with the stand-in delay line and divider,
and every short-run figure from the whole transistor deck. The model's replay uses the
block figures measured in the same bench run and starts from the settling run's state
at the step (section 8). CPU is child CPU from the operating system.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - settling run: starting offset, CLK0 early (ps)
     - 329
     - 299
     - 317
   * - settling run: lock (ns after reset release), model's replay
     - 510, 510
     - 480, 480
     - 600, 509
   * - settling run: lol flagged, relocked, relock (ns after the step)
     - yes, yes, 489
     - yes, yes, 489
     - yes, yes, 519
   * - settling run: mean offset, dither peak to peak (ps)
     - 0.9, 9.9
     - -0.4, 12.9
     - -2.9, 16.0
   * - settling run: held-code threshold, rising and falling offset (ps)
     - 1.8, 2.8
     - -2.2, -0.9
     - 1.8, 2.5
   * - settling run: static error, its bound for any skew (ps)
     - 24.1, 32.8
     - 31.3, 38.2
     - 24.2, 26.3
   * - settling run: model error after the step (%), largest (ps), edges compared
     - 0.0, 0.0, 50
     - 0.0, 0.0, 50
     - 0.0, 0.0, 53
   * - settling run: CLK0 runt pulses after lock
     - 0
     - 0
     - 0
   * - coarse stand-in against the line on the line bench, largest error (ps)
     - 3.6
     - 4.2
     - 3.7
   * - both stand-ins against the transistor line in the loop deck (ps)
     - 2.9
     - 2.3
     - 1.4
   * - short run: starting error, CLK0 late (ps, fine steps)
     - 52.7, 5.4
     - 62.1, 5.4
     - 48.8, 6.3
   * - short run: first move corrects it, CLKDIV periods not 8 SCLK
     - yes, 0
     - yes, 0
     - yes, 0
   * - short run: power at 800 MHz (mW)
     - 4.39
     - 4.16
     - 4.75
   * - CPU, settling and short run (minutes)
     - 22.1, 5.6
     - 20.5, 5.2
     - 30.0, 6.8
   * - CPU, whole loop bench with its block benches (minutes)
     - 45.7
     - 42.7
     - 58.2

The power row is judged at tt on the short run. At ff the dither spans two fine steps
(16.0 ps) in the settled window. The model's replay of the relock agrees with the
settling run on every CLKDIV edge from the step to the relock at every corner. The
settling runs took about 1.7 times the CPU that the two-core CI of commit f2473d4
recorded at an interval of 2 (13.1, 12.4 and 18.2 minutes), because eight jobs shared
the host's cores here and the runs are about a fifth longer at an interval of 3.

9.2 Whole transistor runs
-------------------------

The whole transistor loop, with the real coarse line, the extracted fine line, every
other block on schematic transistors and the logic co-simulated, ran through ``make
loop-corners`` at the register's default interval of 3 on the decks of commit ab3a5f5,
three corners side by side on eight cores with the model's estimate of the step and
stop (772, 802 and 862 ns to the step at tt, ss and ff). Every row that applies to the
whole form was met at every corner, and the stretch row was missed at ss. The lock and
relock of these runs set the step and stop of the settling runs (section 8).

.. list-table::
   :header-rows: 1

   * - Figure (whole run, make loop-corners, interval 3)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - starting offset, CLK0 early (ps)
     - 330
     - 293
     - 317
   * - lock (ns after reset release), model's replay
     - 502, 501
     - 472, 471
     - 591, 500
   * - lol flagged, relocked, relock (ns after the step)
     - yes, yes, 492
     - yes, yes, 492
     - yes, yes, 551
   * - mean offset, dither peak to peak, tracking error (ps)
     - -0.7, 11.1, 6.2
     - -2.7, 12.0, 8.7
     - 0.8, 16.1, 8.9
   * - held-code threshold, rising and falling offset (ps)
     - 1.5, 1.5
     - -1.2, -1.3
     - -1.6, 2.2
   * - detector mismatch term, edge shift at the worse SCLK end (ps)
     - 3.9, 14.4
     - 6.7, -16.0
     - 3.4, 10.8
   * - static error, row at most 45 (ps)
     - 23.1
     - 31.4
     - 23.1
   * - static error's bound for any skew, row at most 45 (ps)
     - 31.5
     - 37.3
     - 25.9
   * - power while locked (mW)
     - 4.39
     - 4.19
     - 4.73
   * - model error, replay with a fresh interval count from zero offset (%), largest (ps)
     - 10.8, 136.7
     - 11.5, 176.6
     - 15.8, 164.9
   * - model error, replay from the run's state (%), largest (ps)
     - 0.0, 0.0
     - 0.0, 0.0
     - 0.4, 5.7
   * - division errors, first correction of the right sign, CLK0 runts
     - 0, yes, 0
     - 0, yes, 0
     - 0, yes, 0
   * - CPU time of the transistor run (minutes)
     - 50.6
     - 51.3
     - 69.0

The runs took 50.6, 51.3 and 69.0 CPU-minutes for the transistor deck and 66.9, 66.5
and 87.2 for the whole bench, over the 30 minutes a corner beyond which the
specification lets two runs serve, so CI keeps the two-run form at every corner. The
same target on commit 3a59a12, at an interval of 2 on another host, took 17.6, 16.3 and
22.9 CPU-minutes. This host runs the decks slower (section 9.5), and eight jobs shared
its cores here.

The bench of these runs printed the first model error row, from a replay that started
its interval count afresh at the last CLKDIV edge before the step and put the codes of
that edge at zero offset. The second row is the loop bench's comparison of commit
7883f84 run on the same run folders. It starts the replay from the run's state after
that edge: its codes, their measured offset (3.5, -6.6 and 6.9 ps), the decision phase
and the last vote read from the code moves and EARLY, and the held-code threshold with
its hysteresis. At tt and ss the two code trajectories agree on every one of 51 CLKDIV
edges from the step to the relock. At ff they part 53 edges after it, in the tracking
after the relock. The earlier replay measured its own start-up. One CLKDIV edge of
interval phase gave a whole coarse unit of difference at ss, and an assumed zero offset
with no hysteresis gave the ff figure.

9.3 Self-test on transistors
----------------------------

``make selftest-run`` starts the whole transistor deck at tt through the self-test
preset at the lock codes of the tt loop run (coarse 16, fine 7, SEL 0), with the
extracted fine line. On commit fdaf0d4 the self-test entered at 54 ns, and the coarse
code went from 16 to 18 at 64 ns, to 20 at 84 ns and back to 16 at 104 ns. The two-unit
move shifted CLK0 by 268.9 ps, MON_LATE rose 2.9 ns after it and MON_EARLY stayed low,
so the named flag tripped. The four-unit move shifted CLK0 by 538.2 ps, against the
model's 538 ps, and both flags were high. Both cleared 2.9 ns after the restore,
selftest_fail stayed low and lock rose 112 ns after reset release. ngspice took 3.8
CPU-minutes.

9.4 Crossing corners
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

``make crossings`` ran again on a clean clone of commit 36d0e45 (7.4 minutes of wall
time on six cores, 35 core-minutes), after the fine line was drawn, the replica got its
own predriver and the monitor was redrawn with sense-amplifier flops. The crossings
configuration names no layout, so its line bench simulated the fine line's schematic,
which has had no wire loads since it was drawn. ``benches/crossings.toml`` now holds the
monitor's three rows, with monitor_mismatch (30 samples at the middle of the SCLK range)
at the two passive crossings. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss -40 C 1.71 V
     - ff 125 C 1.71 V
     - ss 125 C 1.71 V, res and cap low
     - ff -40 C 1.89 V, res and cap high
   * - fine step, largest (ps), under 30
     - 12.2
     - 10.7
     - 12.0
     - 9.0
   * - fine range (coarse units), at least 1.2
     - 1.45
     - 2.11
     - 1.66
     - 1.84
   * - coarse plus fine range (ns), at least 1.875
     - 5.84
     - 4.13
     - 5.77
     - 3.46
   * - four-unit shift (ps), at least 250
     - 717
     - 497
     - 704
     - 420
   * - monitor trips over the SCLK range (ps), 55 to 180
     - 112.5, 173.7
     - 74.6, 117.4
     - 80.8, 141.5
     - 103.3, 132.8
   * - monitor, smallest trip of the mismatch samples (ps), at least 55
     - not run
     - not run
     - 86.5 (30 of 30, commit d7ea5c4)
     - 108.4 (30 of 30, commit d7ea5c4)
   * - divider ratio errors, 0
     - 0
     - 0
     - 0
     - 0
   * - detector offset (ps), under 5
     - 5.1
     - 3.1
     - 3.4
     - 1.8
   * - detector wrong decisions, 0
     - 0
     - 0
     - 2
     - 0
   * - rx_ref less rx_fb at the middle of the SCLK range (ps), project row 3
     - -3.7
     - 4.0
     - 4.2
     - -0.8
   * - judgment offset on SCLK's fall (ps)
     - -60.8
     - -37.5
     - -70.8
     - -29.7

On commit 36d0e45 two of the 60 monitor samples gave no trip: at ss with low passives
sample 6 did not trip up to 145 ps, and at ff with high passives sample 19 tripped at
159 ps already. Both were the bench's own contradictions (design failures, "Monitor bench
brackets contradicted"). With the bench mended, ``signoff sim benches/crossings.toml
monitor`` on commit d7ea5c4 (schematic, five cores) measured every sample. The smallest
trips were 86.5 ps (ss with low passives, sample 16) and 108.4 ps (ff with high
passives), against 35.1 ps with the previous monitor, so monitor_mismatch is met at both
passive crossings. The nominal trips of that run moved by at most 1.0 ps from the table
(81.8 ps low at ss with low passives), and monitor_trip_high is 173.7 ps at ss -40 C
against 180. The detector's offset at ss -40 C and rx_ref less rx_fb at three crossings
miss their rows. These misses are listed as open.

``benches/crossings.toml`` now holds detector_offset and ref_fb_edges with the limits of
the CI rows, and simulates the fine line from its extracted layout. The detector and
path benches ran once at each crossing on the present netlists (commits 56ab6ec and
75f831c, schematic with the extracted fine line), with the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss -40 C 1.71 V
     - ff 125 C 1.71 V
     - ss 125 C 1.71 V, res and cap low
     - ff -40 C 1.89 V, res and cap high
   * - detector offset (ps), at most 5
     - 4.72
     - 3.06
     - 3.43
     - 1.83
   * - rx_ref less rx_fb (ps), at most 3
     - -4.37
     - 3.88
     - 3.69
     - -0.81
   * - judgment band (ps)
     - 18.8
     - 10.4
     - 21.7
     - 9.4

The detector's offset is met at every crossing. At ss -40 C and at ss with low passives
it made no wrong decision inside the capture limit, and the two at ss with low passives
are gone since the detector's weak pull-ups were doubled (commit 44107d6).
ref_fb_edges misses at three crossings by 0.7 to 1.4 ps, so ``make crossings`` fails.
The miss is open (section 10). The waveforms of the detector case showed that a stale
EARLY after a large jump follows the time both inputs are low before REF rises, which
lets the mutex recharge, and not FB's level at REF's rise. The bench's capture rule
(FB's shorter phase less 30 ps) stands as an approximation of that recharge window.

9.5 Block figures and CI time
-----------------------------

The release run of commit 8b2c768 (a clean clone, schematic blocks with the extracted
fine line) gave the block figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - fine step, largest, line bench (ps)
     - 12.60
     - 13.91
     - 10.64
   * - fine step, largest, fine bench on the line alone (ps)
     - 13.56
     - 15.08
     - 11.65
   * - fine range (coarse units), worst of 20 mismatch samples at tt
     - 2.19, 2.01
     - 1.98
     - 2.23
   * - coarse unit, mean (ps)
     - 134.4
     - 176.6
     - 105.1
   * - coarse plus fine range (ns)
     - 4.47
     - 5.83
     - 3.50
   * - four-unit shift, smallest (ps)
     - 537
     - 704
     - 419
   * - monitor trips over the SCLK range (ps), smallest of 30 mismatch samples at tt
       over the middle and both ends
     - 94.6, 134.6, 88.8
     - 106.3, 157.7
     - 78.3, 111.8
   * - detector offset (ps), wrong decisions of 198
     - 0.95, 0
     - 2.48, 0
     - 1.52, 0
   * - rx_ref less rx_fb at the middle of the SCLK range (ps), magnitude
     - 0.13
     - 2.45
     - 2.51
   * - divider delay at 320 MHz (ps), ratio errors
     - 250, 0
     - 343, 0
     - 216, 0
   * - cold-start lock, worst of the grid and 1,000 random points (SCLK cycles, model)
     - 744
     - 744
     - 744
   * - judgment switch point on the loop's clock (ps late), model's judge offset
     - 87.5
     - 114.2
     - 70.6

The CI of commit 04a085d (``taskset -c 2-7 env HOME= CI=true bash .ci/run`` on a clean
clone, six cores of the eight-core AMD EPYC host, the other two busy with a second CI)
passed, with both configurations run and the pending list printed. It printed 338.5
core-minutes of child CPU and 59.6 minutes of wall time on six cores. ``/usr/bin/time``
around it gave 20,012 s of user and 299 s of system time. The two-core CI of commit
d46b41c (``taskset -c 0,1``, the same benches) was stopped after 74 minutes, with its loop
bench done at tt and ss (42.3 and 40.0 core-minutes, settling runs of 19.9 and 18.7) and
the rest still to run. From the split below a two-core run would need about 280
core-minutes and 150 minutes, an estimate, over the budget of 200 core-minutes and 115
minutes and over the 120 minutes that a two-core machine allows. The two-core CI of
commit f2473d4, at an interval of 2 and without the near-tie bench, printed 245.7
core-minutes and 124.3 minutes. The budget miss stands on the pending list. The split
below is each command bench's own child CPU (``bench_cpu_minutes``) in the six-core run
of commit 04a085d, and the logic bench, the faults and the rest are counted by
difference.

.. list-table::
   :header-rows: 1

   * - Bench
     - Core-minutes
   * - loop, three corners (settling runs of 23.9, 21.7 and 31.4 CPU-minutes at tt, ss
       and ff, short runs, stand-in fits and checks, block benches, detector mismatch
       copies)
     - 157.0
   * - monitor, three corners and 30 mismatch samples at three SCLK drives
     - 53.3
   * - line, three corners and 20 mismatch samples
     - 36.7
   * - path, three corners, with the judgment cases at both SCLK ends
     - 25.7
   * - model, three corners
     - 13.9
   * - flow, deskew_ctrl through the stock OpenROAD flow
     - 12.0
   * - judge, three corners with ten mismatch copies
     - 10.1
   * - phase_detector, three corners
     - 7.7
   * - divider, three corners
     - 4.5
   * - near_tie, three corners
     - 4.1
   * - fine line's configuration
     - 1.9
   * - power, tt
     - 1.1
   * - logic, faults, builds, tests and set-up (by difference)
     - 10.6
   * - whole run
     - 338.5

9.6 Simulator settings of the line bench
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

9.7 Coarse delays from taps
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
own 4 ps error on that step against a tight reference (section 9.6). A mismatch sample
takes the turnaround at units 31 and 30 only, so the mismatch of the other units'
turnaround gates is not in its steps, and it skips the walk, since mismatch moves no
settled logic level.
The fine sweep on unit 0 took 67 s against 214 s with the whole line at tt (commit
32f5573, outside the bench), and its delays agreed within 1.1 ps at every code.


9.8 Drawn fine line
-------------------

The fine line is drawn in Magic by ``layout/fine_line.tcl`` (``make layout``). Each of the
eight stages is followed by its own four loads (bits k-1, k+7, k+15 and k+23 of stage k)
between one-column dummies, so every load has the same diffusion and poly neighbours
0.6 um away and every stage net stays local. The block is 163.4 by 9.8 um (1,597.5 um2)
and holds 240 transistors, the schematic's 208 and 32 dummies tied to the rails. Every
port is labelled on metal in the top cell. ``signoff run signoff/fine_line.toml`` passed
DRC in the kit's KLayout deck and in Magic with no error, LVS and the capacitance-only
extraction on commit 04500ad, and caught the planted layout fault by LVS. The extracted
stage nets carry 7.4 fF each, against the 1.5 fF estimated on the schematic. The figure
below is drawn from the GDS by ``doc/layout_plot.py`` (``make layout-plot``) and shows
stage 1 with its dummies and four loads.

.. image:: fine_line_layout.png

The fine bench and the line bench gave the figures below, extracted on commits 04500ad
(fine) and 39c3d4d (line), schematic with the estimated wire loads on commit 8f746c3.
The extracted line is 20 to 25% slower, so the loop's stimulus was derived again from
the extracted figures (``benches/loop_figures.json``).

.. list-table::
   :header-rows: 1

   * - Figure, extracted / schematic
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - fine bench: largest step (ps)
     - 13.56 / 12.06
     - 15.08 / 14.21
     - 11.65 / 10.29
   * - fine bench: mean step (ps)
     - 9.27 / 8.43
     - 11.30 / 10.08
     - 7.34 / 6.85
   * - fine bench: range (ps)
     - 287.1 / 258.1
     - 348.2 / 309.5
     - 227.3 / 210.6
   * - fine bench: delay at code 0 (ps)
     - 925.8 / 747.2
     - 1151.5 / 928.4
     - 727.3 / 588.9
   * - line bench: largest fine step (ps)
     - 12.96 / 11.10
     - 13.76 / 13.35
     - 10.31 / 9.90
   * - line bench: fine range (coarse units)
     - 2.21 / 2.01
     - 1.98 / 1.86
     - 2.24 / 2.09
   * - line bench: coarse plus fine range (ns)
     - 4.47 / 4.44
     - 5.83 / 5.81
     - 3.50 / 3.48
   * - line bench: CLKI to CLK0 at minimum codes (ps)
     - 1546 / 1352
     - 1942 / 1700
     - 1214 / 1065

The steps alternate between two sizes because a load on a stage whose output rises costs
more than one on a falling output: 11.7 to 12.4 ps against 6.9 to 8.1 ps on the
extracted line at tt, with 8.2 and 3.3 ps for the loads on OUT. The stages' pull-up is
weaker than their pull-down (3.6 against 2.4 um), and which stages rise swaps between the
two clock edges, so sizing the loads per stage would even one edge and worsen the other.
Inverters with about equal rise and fall drive would even both. That change is not made.

9.9 Static error and its bound
------------------------------

The static error is taken in the settling run after calibration, over the 16-cycle
settled window, as the mean CLK0-to-SCLK offset plus half the peak-to-peak dither, plus
the detector's largest mismatch offset. The mean offset takes rx_ref's shift at the
worse end of the SCLK pin range, with its sign. One run's mean offset is one draw within
a fine step, so the loop bench also prints a bound that holds for any skew: the held-code
threshold plus the edge shift at the worse end, in magnitude, plus the largest fine step
within two codes of the lock code, plus the mismatch offset. The mismatch term is the
largest distance of 30 fixed-seed copies, in three decks of ten, from the nominal offset,
read within 1.5 ps by the 3 ps ramp. The table gives the terms from the loop bench
(schematic blocks, extracted fine line) in the release run of commit 8b2c768 (section
9.1).

.. list-table::
   :header-rows: 1

   * - Term (ps)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - mean offset
     - 0.57
     - -0.88
     - -1.71
   * - rx_ref's shift at the worse end (slow at tt and ss, fast at ff)
     - 14.36
     - 18.54
     - -10.02
   * - half the dither
     - 5.92
     - 5.48
     - 7.49
   * - detector mismatch offset (worst of 30 copies)
     - 3.87
     - 6.65
     - 3.40
   * - static error, row static_error (at most 45, stretch 25)
     - 24.7
     - 29.8
     - 22.6
   * - held-code threshold, rising and falling offset
     - 1.68, 3.32
     - -2.29, -0.91
     - -0.06, 3.78
   * - largest fine step near the lock code
     - 11.78
     - 13.34
     - 9.54
   * - bound for any skew, row static_error_bound (at most 45)
     - 33.3
     - 38.3
     - 27.5

The bound is met at every corner. On commit 36d0e45 it was 45.5 ps at ss, with 14.4 ps of
detector mismatch. The mutex's pairs, NMOS inputs and weak pull-ups were then doubled
(Design failures, section 8). With the copies in three decks of ten under their own
seeds, the worst copy sits 6.7 ps from the nominal offset at ss, against 9.7 ps for the
thirty copies of one deck before. The circuit did not change, so the term moved with
the draws, and the copies' spread at ss is 3.85 ps rms (20 copies in two decks). The largest term is the SCLK
edge (18.5 ps at the slow end), which the loop does not set. The stretch row is met at
tt and ff and missed at ss.

9.10 Logic through the stock flow
---------------------------------

``flow/run.sh`` runs the stock OpenROAD-flow-scripts flow for sky130hd on
``rtl/deskew_ctrl.sv``, read through Yosys's built-in read_slang, with the flow's
``config.mk`` and SDC beside it. CLKDIV is constrained at 100 MHz (800 MHz SCLK) with a
5% derate on early and late paths. The synchronisers' first stages take asynchronous
inputs (rst_n, update_en, EARLY, JUDGE and the monitor flags), which are bounded at 2 ns
and excluded from hold. The flow repairs and times the kit's slow (ss_100C_1v60) and
fast (ff_n40C_1v95) Liberty corners in one run, both outside the IP's 1.71 to 1.89 V.
Port buffers are left out (DONT_BUFFER_PORTS), which removed 94 cells. The flow bench of
``signoff/kei_deskew.toml`` in the release run of commit 8b2c768 gave the figures below,
from the routed layout with OpenRCX extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow corner
     - fast corner
   * - setup slack (ns), row flow_setup at least 0
     - 0.558
     - 1.789
   * - hold slack (ns), row flow_hold at least 0
     - 0.427
     - 0.092
   * - power at 100 MHz, vectorless estimate of OpenSTA (mW)
     - 4.07
     - 5.89

Detailed routing ends with no violation (row flow_routing). The block holds 1,907 cells
without taps and fill, in 15,345 um2 of cell area, against about 500 cells planned
(Design failures, section 9). The vectorless power takes OpenSTA's default switching
activity and is no measure of the logic in service. ``make logic-power`` gives that
measure: it runs the routed netlist in Icarus with the kit's functional cell models
through a cold start and 600 CLKDIV edges of tracking, checks every edge against the
twin, and has OpenROAD read the tracking window's activity on the routed database with
its parasitics. On commit 921fdd2 it gave the figures below, against the plan's 0.4 mW.
The gate-level run has no delays, so glitch power is not counted.

.. list-table::
   :header-rows: 1

   * - deskew_ctrl at 100 MHz, tracking (mW)
     - kit tt_025C_1v80
     - kit ss_100C_1v60
   * - clock tree
     - 0.680
     - 0.548
   * - registers
     - 0.763
     - 0.588
   * - combinational
     - 0.160
     - 0.133
   * - total
     - 1.603
     - 1.269

The flow bench took 9.1 core-minutes of child CPU in the release run.

9.11 Judgment window
--------------------

The judgment flop samples SCLK on DCLK0's fall. Four minimum inverters on its clock
bias the sample late, so that SEL is never chosen with most of a period left to cover.
The path bench places DCLK0's fall against SCLK's and gives the switch point, SCLK's
fall less DCLK0's fall, for each clock case and SCLK drive. The figures below are from
the path bench on commit 45e8e8f (schematic, tt on commit 5a7de9d), each given as slow,
middle and fast drive. Before the bias every switch point lay 27 to 86 ps early.

.. list-table::
   :header-rows: 1

   * - Case (ps late)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - 800 MHz, 45% duty
     - 78.0, 87.5, 95.6
     - 99.7, 114.3, 127.1
     - 64.1, 70.6, 76.4
   * - 320 MHz, 40% and 60% duty
     - 77.0, 86.9, 95.2
     - 95.8, 109.8, 122.8
     - 65.0, 70.7, 76.4

The bias must exceed the flop's own early offset, three sigma of its mismatch and the
SCLK edge shift. The judge bench walks SCLK's fall with the slow drive, which carries
the edge shift, at 800 MHz and 45% duty, nominal and in ten mismatch copies under one
seed, and row judge_late_margin holds the nominal switch point less three sigma of the
copies at zero or above. The table below gives its figures (commit 9cefc64, schematic).

.. list-table::
   :header-rows: 1

   * - Judge bench (ps)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - nominal switch point, slow drive
     - 77.5
     - 99.6
     - 64.4
   * - copies' sigma, least copy
     - 7.4, 67.6
     - 11.6, 84.6
     - 5.8, 54.2
   * - late margin, row at least 0
     - 55.3
     - 64.8
     - 47.2

With CLK0's pulse narrowing (29, 35 and 24 ps) taken off as well, 26.4, 29.3 and 23.5 ps
remain. The 320 MHz cases lie up to 3.9 ps less late at ss and are not in the row.

The flop keeps its state on a marginal sample, so its switch point depends on the
direction of approach. Walked down from JUDGE high (path bench, commit f691b8e) it
switches 12.2, 21.7 and 8.3 ps earlier at tt, ss and ff than walked up. The model holds
this band (``judge_band_ps`` in ``benches/loop_figures.json``) and keeps the flop's
last state inside it. The model's sweep (``python3 -m model.judgment``, 6,720 points a
corner on the recorded figures, from either power-up state) leaves at most 0.658 of a
period after the judgment, at least 54.0 ps inside its bound of 0.6 of a period plus
the bias plus four fine steps at every corner.

``make coldstart-run`` runs the settling form from a cold start at ff_m40C_1v89, 320 MHz,
60% duty and 3,060 ps of skew, where the early sample chose SEL 1. On commit d5c50c6, at
an interval of 3 with the EARLY retimer, the judgment chose SEL 0 on transistors and the
loop locked at coarse 17, fine 10, 1,867 ns after reset release. The self-test followed
and ended at 2,117 ns, lock rose again after two reversals, and over the window from
2,567 ns the tracking error was 8.5 ps with a mean offset of -2.2 ps (38.5 CPU-minutes
for the transistor run). The 6.9 ps recorded earlier for this run came from a commit
before the self-test moved after lock, with an interval of 2, and names no commit. With
the early sample the same run chose SEL 1 and locked on SEL 0 after a second SAR, 300
ns later. It ran at one skew only.

9.12 Relock with CLK0 late
--------------------------

``make loop-late`` runs the settling form with a second step that advances SCLK by
200 ps once the first relock has held, so that CLK0 is then late. It stays outside CI
because it adds about 580 ns to every run. It ran at every corner on the branch that
biased the judgment (commit b27b738 and its parents, schematic, extracted fine line; the
tt run with the previous adjuster netlist, which the settling run never uses for a
judgment).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - lock (ns after reset release)
     - 360
     - 340
     - 420
   * - relock after the 200 ps delay (ns)
     - 339
     - 341
     - 361
   * - relock after the 200 ps advance (ns)
     - 318
     - 320
     - 361
   * - codes at the second relock (coarse, fine, SEL)
     - 16, 6, 0
     - 16, 10, 0
     - 16, 14, 0
   * - CPU of the bench (minutes)
     - 20.1
     - 19.1
     - 26.9

Every run flagged each step and relocked. The whole transistor form of the target
(``LATE_FORM=whole``) has not been run.

10 Open items
=============

Everything that is not met or not built stands in ``signoff/pending``, which every CI
run prints, and the items below are all of them. The logic's power is the one item that
bears on a limit of the specification: with it the IP fails the 6 mW power row at tt at
the later crossings of section 5.2. The first four are the plan's budgets, held by
project rows of ``signoff/kei_deskew.toml`` with three attempts each, recorded in Design
failures, section 9, and in ``doc/attempts/``. The logic's power has three attempts
recorded there too. The crossing miss has a fix that was not taken. EARLY now passes the
REF-domain retimer of the architecture plan's section 4 and reaches 1,000 years, but the
monitor flags do not when every sample is taken at the boundary, so the synchroniser
item stays open. The next work is clock gating of the logic with a row that holds the
blocks and the logic together to 6 mW (plan, section 5), and the replica load taken
through the loop. The four-phase output line, the specification's next mode, is not
built yet, and the CI runs over its two-core budget on the present host (section 9.5).

.. list-table::
   :header-rows: 1

   * - Item
     - Figure, source and run
     - Target
   * - receiver delay (row receiver_delay_budget)
     - 91.1, 121.1 and 71.3 ps at tt, ss and ff (path bench, release run of
       commit 8b2c768, schematic)
     - 60 ps, plan
   * - receiver duty distortion (row receiver_duty_budget)
     - -8.6, -16.1 and +3.9 ps (path bench, same run)
     - 10 ps, plan
   * - monitor power (row monitor_power_budget)
     - 0.85 mW at tt (power bench, same run)
     - 0.4 mW, plan
   * - logic size (row logic_size_budget)
     - 1,887 routed cells without taps and fill (flow bench, CI of commit 04a085d); an RTL
       attempt reached 1,806 and was not kept (``doc/attempts/logic_size_4.rst``)
     - about 500 cells, plan
   * - logic power in service
     - 1.60 mW at tt and 1.27 mW at ss, gate-level activity through a cold start and 600
       edges of tracking (``make logic-power``, commit 921fdd2, routed netlist); three
       clock-gating attempts reached 1.45, 1.48 and 0.84 mW at tt
     - 0.4 mW, plan
   * - ref_fb_edges at the crossings
     - -4.37, 3.88 and 3.69 ps at ss -40 C, ff 125 C and ss 125 C with low passives
       (section 9.4, schematic with the extracted fine line); a replica load of
       transistor gates met it everywhere on a scratch netlist and was not adopted
     - 3 ps, project row
   * - synchronisers at 100 MHz
     - EARLY through the retimer 10^35.1 years, the monitor flags 10^-4.2 years with every
       sample at the boundary, at ss (section 7.5, ``make mtbf``, commit cea763b,
       transistor level)
     - 1,000 years at ss, plan
   * - four-phase output line for the write path
     - not built; its rows are locked in ``signoff/four_phase.limits.toml``, which no
       configuration includes yet
     - specification's next mode
   * - CI time on two cores
     - about 280 core-minutes and 150 minutes by estimate (six-core CI of commit 04a085d,
       338.5 core-minutes, and the two-core CI of commit d46b41c stopped after 74
       minutes, section 9.5)
     - 200 core-minutes and 115 minutes

The stretch row of the static error, 25 ps, is printed and gates nothing. It is met at
tt and ff (24.1 and 24.2 ps) and missed at ss (31.3 ps) in the two-run form (section 9.1).

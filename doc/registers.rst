.. ---------------------------------------------------------------------------
.. registers.rst    register block of deskew_ctrl
.. ---------------------------------------------------------------------------

Register block
==============

1 Design
--------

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

2 Register map
--------------

The registers are listed below. Reset values are hexadecimal.

======= ============= ====== ======= ====== ==============================================
Address Name          Bits   Reset   Access Meaning
======= ============= ====== ======= ====== ==============================================
0       CTRL          [3:0]  0x00    RW     Start and preset control (section 3)
1       STATUS        [7:0]  0x00    R      Flags and sequencer state (section 4)
2       COARSE        [4:0]  0x00    R      Coarse code driven on ``coarse[31:0]``
3       FINE          [4:0]  0x00    R      Fine code driven on ``fine[31:0]``
4       CARRY_K       [4:0]  0x0E    RW     Fine steps exchanged for one coarse unit (K)
5       INTERVAL      [2:0]  0x03    RW     Decision interval in CLKDIV cycles, 0 is stored as 1
6       MON_PERSIST   [7:0]  0x64    RW     Monitor window and hit count (section 5)
7       PRESET_COARSE [4:0]  0x10    RW     Coarse code loaded by a preset start
8       PRESET_FINE   [4:0]  0x00    RW     Fine code loaded by a preset start
9       PRESET_SEL    [0]    0x00    RW     SEL loaded by a preset start
10-15   none          none   0x00    R      Unmapped, reads 0
======= ============= ====== ======= ====== ==============================================

COARSE and FINE hold the binary codes. The line sees them as thermometer
codes, so code n sets the n lowest bits of ``coarse[31:0]`` or ``fine[31:0]``.

3 CTRL
------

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

4 STATUS
--------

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

5 MON_PERSIST
-------------

MON_PERSIST sets how many monitor flags trip a relock. Bits [7:4] give the
window W in CLKDIV cycles and bits [3:0] the number of hits H within that
window. The reset value 0x64 trips on 4 flags in 6 consecutive cycles. The
monitor is armed only in LOCKED, and it stays disarmed after a failed
self-test.

6 Host rules
------------

After the first lock, every coarse or SEL change waits for ``update_en``.
This covers carries, the reacquisition walk, the self-test steps and every
step of a recalibration. ``update_en`` passes through a two-flop
synchroniser, so a coarse change can still be written on the two CLKDIV edges
after it falls. The host must therefore lower ``update_en`` at least four
CLKDIV cycles before DQS. Fine steps only switch loads and are applied at any
time.

..  ---------------------------------------------------------------------------
..  design_failures.rst    failures met in design, with cause and fix
..  ---------------------------------------------------------------------------

===============
Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from schematic runs
at the corner named.

1 Signal path
=============

**Model bin stop in the output mirror.** An nfet of W = 6 um split into two fingers
at L = 0.15 um fell in the kit's 5 to 7 um bin, which stops with "u0 at current
temperature is not positive" at ff -40 C (at ss, W = 2 to 7 um in 4 to 8 fingers fails
too). Fix: one finger up to 7 um and 4 um fingers above.

**Slow replica.** A DCLK0 replica with its own quarter-width predriver ran 9 to 17 ps
behind CLK0 across corners. Fix: the predriver is shared and only the last stage is
copied at a quarter, with the same fingers. The skew is now under 2 ps.

**Slow DCLK0 edges.** DCLK0 edges of 60 ps against SCLK's 20 ps made rx_fb 17 ps
slower than rx_ref, an error that the loop cannot calibrate out. Fix: the mirror's
output stages were doubled, giving about 37 ps edges. rx_fb minus rx_ref is within
2 ps at tt.

**Replica edge against SCLK's.** DCLK0 reached rx_fb with a 40.9 ps edge against
SCLK's 53.8 ps from the benches' clkbuf_4 (tt), so rx_ref ran 6.1 ps behind rx_fb. A
slower last stage on the shared predriver delays DCLK0 by about 0.8 ps per ps of slower
edge: 12/6 um centred the edge but put CLK0 9.9 ps ahead of DCLK0, past the 8 ps budget.
Fix: the replica has a small predriver of its own and a weaker last stage, so its slower
edge starts earlier. rx_ref minus rx_fb is -0.01, -1.85 and 2.51 ps at tt, ss and ff with
the mirror skew at 2.2, 0.5 and -1.4 ps (path bench, commit 498dbdf).

**Polarity mux mismatch.** A one-inverter branch against a two-inverter branch gave
37 ps between the SEL paths at tt, and a cross-coupled pair still left 28 ps at ss.
Fix: an always-on pass gate ahead of the single inverter matches the first inverter of
the other branch, and a PMOS was trimmed to 1.92 um. The worst mismatch is 4.4 ps (ff).

**Receiver delay over budget.** The two-inverter receiver takes 72 ps at tt and 97 ps
at ss with its real fanout of 6 to 10 fF, against the plan's 60 ps. Within two
inverters and a 5 fF input no sizing meets both. Not fixed: the receiver delay appears
in both rx_ref and rx_fb and cancels in the loop, and it adds to the insertion delay,
which the line covers.

**Monitor flop hysteresis.** The master-slave flop of the monitor showed about 16 ps
of hysteresis (100 ps sweeping down, 116 ps sweeping up), because charge in the slave
pushed on an undecided master. Fix: a buffer inverter between master and slave. The
trip is now the same in both sweep directions.

**Monitor flags read too early.** Two of 30 mismatch samples read a flag between the
rails, because the master resolves slowly near the trip (about 45 ps time constant at
tt) and the bench read the flags at the flop clock's falling edge. Fix: the flags are
read at 0.9 of the cycle, where the logic's synchroniser samples them.

**Monitor bench measured its own driver.** A clkbuf_4 driving 200 fF put CLK0 about
380 ps late, so the sweep measured the driver rather than the monitor. Fix: CLK0 gets
the same kit buffer and 5 fF wire load as SCLK. The real mirror moves the trips by
about 4 ps at tt.

**Judgment sampled early.** The judgment flop resolved SCLK 27 to 86 ps before DCLK0's
fall, so at ss and 320 MHz SEL 0 could be chosen with 97% of a period left to cover.
Fix: four minimum inverters delay the flop's clock, which moved the switch point 103 to
181 ps later (datasheet, section 9.11).

**Judgment walks outside their span.** With the bias in, the path bench's rising walk
no longer held the switch point ("sweep never crosses the decision point"), and the
walks of the slow and fast SCLK drives, placed from the middle drive's lag, missed it
too. Fix: wider walks, and a lag run of its own for each drive.

2 Delay lines
=============

**Slow coarse unit.** With L = 0.30 um in the coarse NAND gates the unit took 270 ps at
tt, beyond the slow-corner budget of 200 ps. Fix: minimum length in the three path
NAND gates, for 108 ps at tt.

**Coarse fine steps.** Fine loads of 0.6 x 0.5 um gate capacitors gave steps of 32 to
43 ps. Fix: minimum gate capacitors and 2.4/3.6 um line stages, for a mean step of
7.9 ps at tt.

**Enable latch held both paths.** Code 1 measured the same as code 0, because the code
changed 1 ns before the measured edge while the L = 1 um make-before-break enables were
still holding both paths on. Fix: the enables use L = 0.5 um, and the bench changes
codes 3 ns ahead of the measured edge.

**Time-step scatter.** With ngspice's default truncation tolerance (trtol 7) the unit
delays scattered by about 20 ps, from time steps of about 30 ps across the edges. Fix:
the line bench runs with trtol 1.

3 Phase detector and divider
============================

**Slow arbiter reset.** The first reset, small series PMOS stacks gated by REF and FB,
took 400 ps at tt, longer than the shortest both-low window at ss (about 375 ps). Fix:
1.26 um stacks switched by a shared both-low signal.

**Hold latch loaded the arbiter.** A NAND hold latch on the arbiter nodes loaded them by
its state, so an exact tie went to whichever input won last. Fix: inverters isolate the
nodes from a NOR latch.

**Reset fought the decision.** With the shared reset alone, the reset fought the first
pull-down for about 60 ps, both nodes fell together and device mismatch decided. Two of
30 mismatch copies fell outside 24 ps. Fix: an input-gated PMOS in series with each
reset device. The mismatch sigma is now 2.1 ps.

**Correlated mismatch copies.** The two 30-copy mismatch decks shared one seed, so copy
k drew the same devices as copy k + 15. Fix: a seed for each deck.

**Stale EARLY at high duty.** The arbiter re-armed only while REF and FB were both
low, a window of 0.4 T less the phase difference at 60% duty. At ss, 800 MHz, FB 300 ps
off, its nodes recharged only to 0.18 to 0.25 V and EARLY stayed at 0 with FB 350 ps
early. Fix: a static NAND arbiter with no reset phase, sampled after REF rises.

**Sampling on REF's fall.** The first rework sampled the arbiter on REF's falling edge.
When FB fell while REF was still high, the arbiter handed the decision to REF, so FB
350 ps or more early read as late at tt. Fix: the resolving flop samples five gate
delays after REF rises.

**Slow latch path.** Sampling the NOR latch output, a four-gate path, was slower than
the flop clock, so a sign change at 25 ps showed one cycle late (three wrong decisions
at tt). Fix: the latch is gone and the flop samples the FB-side node, a two-gate path.

**Sampling too soon.** A three-gate sampling delay closed the flop before a near tie
resolved, for an offset of -8.9 ps at ss. Fix: five gates.

**Last winner's head start.** With weak pull-ups alone, the node of the last winner did
not recover in time at 60% duty at ss, and EARLY held its old value at 25 ps either way
(five wrong decisions). Fix: 1.26 um recharge stacks while both inputs are low.

**Capture range (open).** FB early by d cannot be told from FB late by one period less
d. The detector decides correctly up to FB's shorter phase measured at DCLK0, which the
mirror stretches from 60% to 62 to 63%. The bench counts decisions within 30 ps of that
limit apart (``wrong_decisions_beyond_capture``, 8 of 198 at each corner, all in the
575 ps cases). Reacquisition far from lock can reach this zone.

**Detector offset followed SCLK's edge.** With an unloaded SCLK in the detector bench,
the offset read -7.8 ps. With SCLK loaded by rx_div and the monitor's receivers as in
the top, it is 0.2 ps.

**Divider ratio read 7.9945.** The median input period fell on one side of an
alternating 0.9 ps interpolation error. Fix: the bench takes the mean edge spacing.

4 Logic and co-simulation
=========================

**Wide co-simulation port.** A single 72-bit output vector does not compile in
ngspice's vlnggen shim, and ports wider than 32 bits are unsafe there. Fix: three
output vectors (status, coarse, fine) in Verilator's own order, and ``make cosim``
fails when that order changes.

**Silent build failure.** vlnggen exits 0 when the compile fails and names its library
only after a .v source. Fix: a generated .v file that includes the sources, and a check
that the library exists.

**Lock without alignment went unseen.** A copy of the logic with EARLY inverted still
raised lock in the logic bench, with a CLK0 error of 618 to 1,560 ps. Fix: every lock
case also checks the error over 16 edges and that lock stays high.

**Recalibration bypassed update_en.** The range-end branch cleared the first-lock flag
on which the update_en gate depends, so the whole recalibration ran with update_en low
and lol unset. Fix: the flag survives a recalibration, lol is raised, and SETTLE holds
the codes until a change is allowed.

**Locks with no room to track down.** A calibration could end at coarse 0 with fine 3 or
less, where a small drift reaches the range end. Fix: the fine SAR inverts SEL and runs
the coarse SAR once more in that case.

**Reset synchroniser dropped host writes.** A plain two-flop release lost the writes
that a host makes on the first two edges after release. Fix: the register block takes
rst_n directly and keeps a start written in that window.

**A planted fault that nothing caught.** A SAR bit decided one edge early changed no
result, because a code reaches EARLY within seven SCLK cycles, so the earlier sample is
already current. The planted logic fault is now a judgment that ignores update_en, which
the range-end case catches.

**Reset test blind spot.** The first reset test missed a flop without reset, because
the start sequence rewrites it. Fix: outputs are checked in IDLE before the start, and
a copy with the reset removed reports one unknown output.

**Self-test direction on the whole step.** A self-test that required the four-unit step
to trip the flag of its own direction failed 209 of 1,000 seeded model cold starts at
ss. Four units are about 706 ps there, more than half a period above about 708 MHz, so
CLK0 then lies nearer the next SCLK edge and the other flag trips. Fix: the direction is
checked on a two-unit step, and the four-unit step accepts either flag.

**Bottom-of-range rerun used up the second pass.** The widened rerun first counted as
the second pass, so a rerun that missed set cal_fail. The model gave 7 cal_fail in 2,000
cold starts on a synthetic ss set. Fix: the rerun and the second pass exclude each
other, and a miss during the rerun returns to the first SEL, whose crossing lay at
coarse 0, and runs the fine SAR there.

**Cold-start bound over 125 cycles.** With the rerun decided at the end of the fine
SAR, the worst sequence held a whole fine SAR before the rerun's coarse SAR, fine SAR
and carry size search, and the state-by-state bound went over 125 CLKDIV cycles. Fix:
the rerun is decided on the first fine trial, so the bound holds one fine SAR and one
first bit, 108 cycles in all.

**SEL flips counted on register writes.** The logic bench's SEL-flip count also read
the edges on which the case wrote a register. STATUS is not read on those edges, so
their state is unknown, and the count took flips that the judgment had not made. Fix:
the count skips edges without a state and the states up to the end of the judgment.

**Both SARs miss on a long line.** On the synthetic slow figures at 714 MHz, 60% duty
and 820 ps needed, the line spans about 4.7 periods and EARLY repeats every 7 codes.
Every trial of the first SEL's SAR read early and every trial of the second read late,
so the calibration ended in cal_fail (model, since commit ffa0140), and a denser scan
found a second such point at ss, 720 MHz, 40% duty. A binary search loses its bracket
on a periodic response. Fix: after the second miss the first SEL is walked up from
coarse 0 two codes a move, at most four moves, and the fine SAR runs at the last early
code (state CWALK, RTL and twin, commit e49906f). Both cases lock in 816 SCLK cycles,
and the bound of a cold start became 984 SCLK cycles. A walk of one code a move, up to
31 codes, locked too but bounded the cold start at 1,632 cycles.

**The self-test ended by setting lock.** At tt, 800 MHz, with the lock point at coarse
12, fine 9, a self-test preset (CTRL 0x0B) started nine fine steps off raised lock on
edge 14 with -86.5 or +88.3 ps of error and held it for 31 edges above 45 ps. Started
one coarse unit off, lock rose with +133.2 or -135.8 ps, the self-test failed, and lock
stayed high for 61 edges with no lol, because a failed self-test disarmed the monitor
for good (RTL in the logic bench, commit ab3a5f5). Fix: the self-test runs once, at a
cold start's first lock or from the preset, and ends by restoring the coarse code of
its entry, clearing the monitor's history and returning to TRACK with lock low, so
lock rises again only after two reversals and that lock starts no second test. A
failed test is reported in STATUS and disarms the monitor only until the next lock,
which arms it again. Cases self_test_preset_fine_steps_off (worst error with lock high
now 9.9 and 10.6 ps) and self_test_preset_coarse_unit_off (9.9 and 10.6 ps, lol six
edges after a flag at the lock that follows a failed test).

**A stop during the self-test left the code four units off.** At tt, 560 MHz, a stop
written to CTRL during the four-unit step left IDLE at coarse 23 instead of the lock
code 19, CLK0 544.7 ps off (275.8 ps during the two-unit step), where the datasheet
promises the codes kept. Fix: the coarse code at the test's entry is saved with its
first move, and every exit (its end or a stop) leaves through a restore of that code
on the edge that leaves. Case self_test_stop_keeps_lock_codes (coarse 19 and 7.1 ps
after either stop).

**An error growing in TRACK was never acted on.** The monitor acted only in LOCKED,
and lock needs two reversals, so after a reacquisition a slow change of rate left the
loop walking one fine step per two decisions while the error grew. With the lock point
drifting 900 ps over 2,000 SCLK cycles at 800 MHz (a change to about 590 MHz with two
periods in the path), the loop relocked 1,888 and 1,200 SCLK cycles after the change
at tt and ss and not within 2,000 at ff, with up to 459 ps of error and lock low.
(The range ends already acted in TRACK.) Fix: once armed at a lock, the monitor acts
in TRACK as in LOCKED. The same drift now relocks 384, 160 and 368 SCLK cycles after
the change (case track_monitor_slow_rate_change), and steps of 200 and 400 ps either way
still take one reacquisition each, so the monitor stays quiet through a relock's fine
SAR (case track_monitor_quiet_in_relock, relock in 368 to 736 SCLK cycles).

**The logic bench's loop forgot the judgment flop.** The bench's RtlLoop never stored
the judgment flop's output, which the model's loop does, so inside the flop's band the
RTL saw the power-up 0 while the model kept its last decision, and a judgment-on-an-edge
sweep disagreed with the model in 1, 0 and 1 of 10 runs at tt, ss and ff. A cold start
written after a tracking preset that leaves the flop judging SCLK high, with SCLK's rise
inside the band at the minimum codes, disagreed in 10 of 10 runs at every corner (SEL
1 against the model's 0). Fix: RtlLoop stores the flop's output on every edge. Case
judgment_band_agrees_with_model, 0 of 10 at every corner.

5 Simulation of the loop
========================

**Delays that follow the time step.** ngspice's default charge tolerance (1e-14 C) is
larger than the charge on these nodes, so step control hardly acts. With default
options code 31 of the line came out 650 ps short of a 1 ps step reference. Fix: the
line bench runs with chgtol = 1e-16, which is 25 ps off the reference at code 31.

**Long closed-loop run.** The first 55 ns slice of the closed loop took 548 s, because
XSPICE drops trtol to 1 for the whole circuit and the default solver is Sparse 1.3.
Fix: KLU for every deck, trtol restored to 7 for the analog part (the bridges carry
explicit delays), bypass for the static code buffers and idle line units. The slice
then took 156 s.

**Loose steps slow the path.** With trtol 7 and no step cap the open-loop path at
coarse 16, fine 16 came out 115 ps slow against 10 ps steps, 80 ps slow with 40 ps
steps and 19 ps slow with 20 ps steps. Fix: the loop deck caps the step at 20 ps for
10% more run time. The loop locks against its own detector, so the offset moves its
lock codes slightly and not its alignment.

**Judgment flop hysteresis (open).** The adjuster's judgment flop keeps its state on a
marginal sample. Walked from the other side, its switch points at tt move from -33.7 to
-54.4 ps (rise) and from -44.2 to -55.8 ps (fall). The path bench starts each walk from
a fixed state and says which way it walks.

**Monitor flags alternate near a trip.** Within about 1 ps of a trip the flags alternate
from cycle to cycle, and at ss one read was at mid-rail. Fix: a bisection step counts a
switching flag as raised, and the bracket check confirms one resolution outside it.

**Path bench missed its window.** The fine walk placed SCLK as if the SCLK and CLKI
buffers had equal delay, but SCLK's buffer drives three receivers and its fall came
14 ps late. Fix: both walks are placed from lags measured in the same run.

**No relock at ss before the run ended.** A whole run at ss locked and flagged the step,
but tracking was still climbing one fine step per 40 ns when the run stopped. Every
decision agreed with the measured sign, so the decision interval of 2 was not the cause.
The model's lock point at ss lay about five fine steps below the transistors', so its
replay, which set the stop time, skipped a carry that the transistors took. Fix: the
stop time covers the model's relock with the detector offset moved by up to six fine
steps either way, and the relock margin is 12 CLKDIV cycles. The interval is checked for
each corner against the longest decision path and is 2 at every corner. With K = 14 a
carry at ss moves 151 ps against a 176 ps unit, so lock and relock at ss take a few more
tracking moves (not changed).

**Whole runs past 30 minutes.** With wire loads on every sheet the closed-loop deck costs
about 3.1 s of CPU per SCLK cycle, and a run of 818 to 850 cycles takes about
45 CPU-minutes at tt and ss, even with inverter code drivers and a shorter window and
margins.

**Multi-unit coarse jump (open).** A jump from coarse 9 to 31 in one write made one
extra CLK0 pulse 2.8 ns after the change, seen only with a 1 ps step. It suggests a
marginal race in the coarse unit's enables. Only the coarse SAR before the first lock
jumps by several units, while DQS is not launched yet; after the first lock the coarse
code moves one unit at a time. The glitch bench has no multi-unit case yet.

**Stand-in line narrowed its pulses.** The first stand-in coarse line took each code's
rising edge from one delay line and its falling edge from another by OR-ing or AND-ing
the two. Where the two edges of a code fall within a few picoseconds of each other, the
product crosses mid-rail late, and code 1 came out 28 ps late on its rise and 21 ps
early on its fall at tt. Fix: the previous code's rise line, which moves more than
60 ps ahead of both edges, chooses between the two lines while they agree.

**Stand-in falls early at ss.** With both edges fitted to the line bench's CLKI-to-CLK0
delays, the stand-in's falls came up to 10 ps early at code 31 at ss, growing with the
code, while its rises stayed within 1 ps. The pulse narrows by about 2 ps a code there,
and the fine line and mirror answer a narrower pulse with an earlier fall, so fitting the
falls at CLK0 counted that response twice. Fix: the falls keep the pulse width that the
coarse line gives at coarse_out, and the rises stay fitted at CLK0. The check in each
loop run gave 3.4, 3.2 and 1.8 ps at tt, ss and ff in the CI run of commit 32f5573.

**Stand-in divider counted on the wrong edge.** XSPICE's digital models and bridges
take a 1 ns output delay unless told otherwise, so the counter of the stand-in divider
changed half a period late and CLKDIV came out at 4, 1 and 3 SCLK periods. Fix: every
digital model and bridge of the stand-in sets its delays explicitly.

**Tap pulse among switching pulses.** The line bench's tap deck moved the coarse code
from 0 to 31 at once, 2.5 ns before its pulse, as the sweep of every code did for one
unit at a time. Enabling 31 units together sent pulses along the line for a whole round
trip (about 4.2 ns at tt) in mismatch samples, so coarse_out rose two or three times
after ckm and 17 of 20 samples failed in CI (commit 207cdff); the nominal runs passed.
Fix: a slot whose code moves by more than one unit waits 2.2 coarse units longer for
each further unit before its pulse (8.9 ns more before code 31).

**Tap falls early at low codes.** The taps gave every code the path outside the line
(CLKI to ckm, coarse_out to CLK0) of the pulse at code 31. That pulse is about 50 ps
narrower at coarse_out than code 1's at ss, and the fine line and mirror answer a
narrower pulse with an earlier fall, so the falls of low codes came up to 6.6 ps early
and the stand-in check failed at ss with 6.57 ps against its 5 (CI of commit 9169433).
Fix: for falls, the path outside the line is taken between code 0's and code 31's in
proportion to the pulse width at coarse_out; the check's waves of that run then gave
2.51, 3.10 and 1.41 ps at tt, ss and ff.

**Fine sweep on another sample.** The fine sweep on coarse unit 0 alone holds fewer
devices than the coarse deck, and a mismatch sample draws each device's mismatch in
deck order, so the two decks of one sample were two different draws of the path. Their
code-0 delays differed by 6 and 9 ps in two samples, beyond the 5 ps that the bench
allows (commit 207cdff). Fix: a mismatch sample's fine sweep keeps the whole coarse line
at code 0, so that both decks hold the same devices in the same order.

**Line sample started by a 31-unit jump.** A mismatch sample whose tap deck started
at code 0 and jumped to 31 sent four CLK0 rises through the slot, with 994 time points
against the nominal run's 606. Fix: a sample's tap deck starts with code 31 set.

**Fine stand-in falls 136 ps early.** The first fine-line stand-in used one delay line
for both edges, and its output inverter then gave rises and falls 105 ps apart against
the fine line's 31 ps (tt). Fix: code 0 has a delay line for each edge, fitted to the
fine line at code 0 in a deck of its own (0.2 ps on rises and 0.7 ps on falls after the
fit).

**Stand-ins late in the loop deck.** With both lines as stand-ins fitted on the line
bench, the short run's offset at the lock codes sat 5.0 ps from the settling run's at tt,
at the limit of the stand-in row. Fixed-code decks at coarse 16 put 3.4 to 5.6 ps of it on
the coarse stand-in, growing with the fine code, and 0.9 to 1.4 ps on the fine stand-in.
Fix: the fine stand-in's code-0 lines move by the offset between the transistor line and
the stand-ins in a fixed-code deck with the loop's own clocks, code drivers and loads, at
coarse 16, fine 8. The row then read 0.64 ps at tt on the schematic fine line.

**Relock not held before the hold.** With the run stopped 4 CLKDIV cycles after the
recorded relock, a tt run held fine code 14 for 16 cycles after its fine SAR, because its
votes alternated on the threshold, and relocked 458 ns after the step against 340
recorded. Fix: 16 cycles of slack on the recorded relock.

**Presets outside their window at ss.** With the extracted fine line the stimulus
derived from the model's path started the ss run 358 ps early, outside 250 to 350 ps.
Fix: the skew of a corner whose run missed moves by the recorded miss (300 ps early in
the next run).

**Scratch configurations with a figure in them.** Once every command bench printed its
child CPU, ``selftest config`` wrote that figure into the configuration that it
generates, which then failed validation. Fix: the configuration commands print the
configuration alone.

**Static error bound at ss (fixed).** The bound for any skew came to 45.5 ps at ss
against the project's 45 ps row (final CI runs of commit 36d0e45): 17.7 ps of
threshold with the slow end's edge shift, 13.5 ps of fine step near the lock code and
14.4 ps of detector mismatch, where 8 ps was planned. The static error itself was
37.5 ps there. The CI run's own ramp data split the 30 copies' spread at ss into 3.2 ps
rms at the detector's pins and 3.1 ps rms through the receivers. A first fix doubled
every mutex width. In scratch runs of the mismatch deck at ss the pins' share fell to
1.9 ps rms (four times the first widths gave 1.2 ps), the worst copy, set by its
receivers, moved from 14.4 to 11.3 ps from the nominal offset, and the loop bench on
commit 7e87a88 gave a bound of 42.5 ps at ss. The wider PMOS stacks loaded REF and FB,
though, and the two-core CI run of commit ec00e7c failed ref_fb_edges at ff with 3.45 ps
against 3 (2.51 ps before). Doubling only the cross-coupled pairs and the NMOS inputs
kept rx_ref less rx_fb at 2.63 ps, but the weak pull-ups then handed the grant over too
late and the detector bench gave 2 wrong decisions at tt and ss (detector_rearm). Fix:
the pairs, the NMOS inputs and the weak pull-ups are doubled, and the PMOS recharge
stacks keep their first widths. In the scratch deck at ss that gave 1.3 ps rms at the
pins and the same worst copy (11.3 ps), the detector bench gave no wrong decision at any
corner, and the path bench gave 2.51 ps of rx_ref less rx_fb at ff.

**Relock past the run's end at ff.** With the widened mutex the ff settling run relocked
521 ns after the step, after six dither moves in lock detect, where the recorded relock
was 360 ns, and the run ended 1 ns before lock had held for 8 CLKDIV cycles. Fix: the
recorded relock at ff is now the later one, and the ff run is 161 ns longer.

**CI over its budget (fixed).** The whole CI took more than its 150 core-minutes.
Three attempts, each with its record:

1. Simulator settings (commit 8bbe636, datasheet section 9.6). Shorter slots, a 20 ps
   step cap and 0.3 ns pulses in the line bench moved its figures by more than 1 ps or
   2%; of nine ngspice settings swept against a tight reference, none was both cheaper
   and closer; the code bits of the line decks went through kit inverters instead of
   buffers, 128 transistors fewer. CI then took 500 core-minutes and 82 minutes of wall
   time (commit 32f5573), against the budget's 150. The coarse line's sweep, 33 pulses
   through 706 transistors and 6 to 11 CPU-minutes a run under CI's load, ran 32 times.
2. Fewer transistor-nanoseconds in the line bench (commits d596fb2, d19e809, b9a0209;
   datasheet section 9.7). The coarse delays come from the taps of one pulse through every unit,
   with a code walk for the wiring, and the fine sweep keeps only the coarse unit that
   carries its edge. The coarse deck fell from 439 to 505 CPU-seconds to 74 to 88 with
   its walk, and the fine sweep at tt from 214 to 67, with the taps within 5.0, 8.1 and
   3.3 ps of the sweep. This leaves the closed loop as the largest cost.
3. A cheaper settling deck (commits df1bbf0, 814639d). An 80 ns slice of the tt deck,
   timed in pairs under the same load, lost a fifth of its CPU time to each of three
   changes: smooth clocks in place of PWL corners, which restart ngspice's step (147 to
   119 s; the path 2.7 to 3.8 ps slower at fixed codes); select sources of the stand-in
   read against ground with the supply as a constant (106 to 87 s); and the stand-in's
   code bits inverted behaviourally instead of by 32 unloaded kit inverters (80 to 63 s).
   The settling run fell from 41 to 47 CPU-minutes to 22.6 to 26.0, and the loop bench
   took 36 to 42 core-minutes a corner, every loop row but the pending static_error met
   (``signoff sim ... loop`` at
   the three corners side by side, commit 814639d).
   The final CI run (clean clone of commit 1633ef4) took 238 core-minutes and 44 minutes
   of wall time, against 500 and 82 before the second attempt.

Why the budget stays out of reach with this plan: the settling run must simulate about
1.2 us at each corner (a lock from 300 ps early at one fine step per two CLKDIV cycles,
340 to 420 ns; the 160 ns window and its margin; the relock after 200 ps, 340 to 480 ns,
and its margin), with the fine line, adjuster, detector, monitor, mirror and receivers on
transistors. At the 20 ps step cap that the path's accuracy needs, the deck cost 1.0 to
1.3 CPU-seconds a simulated nanosecond in the runs of commit 814639d and 1.2 to 1.4 in
the final CI run, so the three settling runs alone take 70 to 78 core-minutes, the whole
loop item of the plan, before the short runs (22), the
block figures and fits beside them (about 20) and the other benches. The budget was
then raised to 200 core-minutes, within which a two-core machine ends in its 120 minutes,
and the plan was changed: the settling run holds the whole delay line as a stand-in, runs
only as long as its sequence needs, and every sample, block job and fault runs only what
its row reads (datasheet, section 9.5).

**Whole form lost every figure.** The first ``make loop-corners`` of this design
(commit 75f831c) ran all three whole transistor runs, about 38 minutes each, and then
stopped at every corner with "fine code 6 lies outside the sweep". The whole form swept
only fine codes 0 and 31 for its block figures, while the static error bound needs the
step beside the lock code, and the error escaped the bound's own handling, so no row
got a figure. Fix: the whole form sweeps every fine code, as the two-run form does, and
a bound that cannot be formed is reported while the other figures stand (commit
d077dcb).

**Singular matrix after the redrawn sheets.** With the sheets redrawn (netlists equal in
every device and connection), ngspice at ss_125C_1v71 reported "singular matrix: check
node xdut.fb" or "xmonitor.xfe.low_n" at the operating point of the whole loop, the
line and the model's open-loop deck, then found the operating point by dynamic gmin
stepping and ran on. The benches had treated every singular-matrix line as an error, so
the loop, line and model benches at ss and the whole ss run of ``make loop-corners``
(commit c396d02) gave no figure. The runs of the same corner before the redraw gave no
such warning. Fix: a singular matrix that gmin or source stepping
resolves in the lines that follow is not an error, and every other one still is
(commit 8b2c768).

The cause lies in the solver, not in the circuit. The model's open-loop deck at
ss_125C_1v71 (commit 2ee3f05, ``op`` in place of its transient) repeats the warning at
``xdut.fb``, which rx_fb's output inverter drives. Under the Sparse 1.3 solver instead
of KLU the same deck reaches the operating point by the direct solve, with no warning
and no stepping, and raising the direct solve's iteration limit to 500 under KLU does
not help. KLU finds a zero pivot in the direct solve that Sparse 1.3 does not, which
is why the node order of the redrawn netlists matters. The two solvers land on
different states of the bistable nodes (the detector's and the monitor's flops, EARLY
and MON_EARLY differ by the whole supply), and both are operating points of the
circuit. The rule therefore stays as it is. Fixing the flops' starting state by initial
conditions would make it independent of the solver, but it would change the benches'
starting states and has not been tried.

6 Drawn fine line
=================

**Coupled stage tracks.** The first floorplan put all 32 loads in one row, with eight
125 um metal-3 stage tracks 0.4 um apart. Neighbouring stages switch opposite ways, so
each pair coupled about 14 fF doubled, and the extracted line took 2.3 ns at code 0 (tt).
Interleaving the tracks brought it to 1.65 ns only. Fix: each stage is followed by its
own four loads between dummies, so every stage net stays local (926 ps at code 0 on the
fine bench at tt).

**Magic drew over its own output.** The script loaded the previous run's ``.mag`` and
painted over it, so a fixed error came back. Fix: the script deletes the ``.mag`` first,
and the make target checks the script's own DRC count.

**A script procedure named like a command.** A Tcl procedure named ``load`` hid Magic's
command of that name. Fix: the procedure was renamed.

7 Monitor
=========

**Trip spread under mismatch.** At ss, 125 C, 1.71 V with res and cap low, 30 samples
tripped down to 35.1 ps. With mismatch switched on in one group at a time (seeds 2 and
5), the flops alone moved the early trip to 50 and 51 ps, while the receivers, offsets
and replicas moved it by 4 ps at most: the transmission-gate master latch decided on a
node that its closing gate leaves almost still. Fix: sense-amplifier flops.

**Late decision of the sense amplifier.** The first sense-amplifier flops tripped at 150
to 220 ps, because their decision comes well after the clock. Fix: two more gates on D
than on the clock, and a 6 um offset resistor in place of 9 um.

**Slow flop clock.** The offset's small output inverter drove the sense amplifier with a
150 ps clock edge. Fix: a clock buffer in the flop.

**Stalled sense nodes.** A D edge during evaluation turned the leading input off, and
the sense nodes sat at mid-rail for hundreds of picoseconds. Fix: an always-on bridge
between the pair's drains and a late latch pair clocked two gates after the clock. At ss
hot a sample can still stall near its trip (sample 16 at ss with res and cap low read
1.06 V with SCLK from both ends of its range, ``signoff sim`` on commit 73c9b30), which
stays open.

**Hysteresis of the output latch.** A NAND latch on the sense nodes loaded them by its
own state and gave at least one 16 ps sweep step of hysteresis at ss hot. Fix: output
inverters and a NOR latch.

**Monitor bench brackets contradicted.** At the two passive crossings the bench raised
on 2 of 60 samples (``make crossings``, commit 36d0e45). Its window sweep reached the
early trip from the tripped side, and a flag that held its state on a marginal decision
tripped there at 89.7 ps while the bisection, from a clear flag, found no trip at 90.7 ps
(ss with low passives, sample 6). At ff with high passives (sample 19) the late flag
tripped 1 ps below the span sweep's clear end after the jump from the early side. Fix:
both sweeps run each side from its smallest error out, as a growing error reaches the
monitor in service, the bisection starts both flags clear at zero error, and an end that
the bisection contradicts moves outward in doubling steps, at most 32 ps. Samples 6 and
19 then tripped at 91.2 and 109.6 ps, and all 60 samples were measured (commit d7ea5c4).

8 Phase detector mismatch
=========================

**Thirty PWL sources.** Thirty copies with FB from PWL sources set thirty sets of
breakpoints, and the deck had run under half its time after 15 CPU-minutes. Fix: FB's
sources are smooth clocks with a phase ramp.

**One placement for every copy.** Mismatch of each copy's mirror path moved it by -13
to +10 ps, and with one shared placement 2 of 30 copies switched outside the ramp. Fix:
a short deck of the same copies measures each copy's mirror delay and places its ramp.

**Copy beyond the ramp at ss.** A ramp of 12 ps either way held every copy at tt, but at
ss copy 19 switched 16.9 ps early and copy 12 left the ramp. The mirror deck also stopped
before DCLK0's last rise at ss. Fix: a ramp of 21 ps either way in 3 ps steps, and the
decks run 0.6 of a period past the last REF rise.

**Thirty copies in one deck.** The 30 copies in one deck took 4.2 GB at ss, and with a
second CI run on the machine the kernel stopped one. Fix: three decks of ten copies
under seeds 11, 12 and 13, run one after another, at 1.53 GB each (commit f0a7dba).
The draws changed with the decks, so the worst copy at ss moved from 9.7 to 6.7 ps
with the circuit unchanged.

9 Budgets out of reach
======================

Each budget below is the plan's and stands as a row of the project's configuration with
its three attempts. Every attempt was made on a scratch copy of the sheets, schematic,
with the benches named, and none was adopted. Figures are at tt, ss and ff unless a
corner is named.

**Receiver delay, 60 ps.** The receiver takes 91.1, 121.1 and 71.3 ps with its real
fanout (path bench, commit 75f831c).

1. Wider devices (M1 2.6, M2 1.4, M3 7.0, M4 3.0 um): 92.3, 118.3 and 74.3 ps. The
   slower fall overshot the duty distortion to +14.5 ps, rx_ref less rx_fb reached
   4.16 ps at ff and the input grew to 5.07 fF.
2. Low-Vt NMOS for M2 and M4: 81.0, 107.7 and 62.9 ps, with the duty distortion at
   -10.05 ps at ss.
3. Low-Vt NMOS with M3 at 5.2 um: 82.0, 107.1 and 65.2 ps.

Driven by a 23 ps edge, rx_in still takes 74 ps at tt and 98 ps at ss (67 and 88 ps on
low-Vt NMOS), and the pin's 54 to 69 ps edge adds about a third of itself. With the
first stage held to about 5 fF and the second driving the REF or FB fanout, two
inverters cannot reach 60 ps at ss or at tt. The delay is common to rx_ref and rx_fb and
adds only to the insertion delay, which the line covers.

**Receiver duty distortion, 10 ps.** The receiver's rising less falling delay is -8.6,
-16.1 and +3.9 ps (path bench, commit 75f831c).

1. The wider devices above: +14.5, +14.4 and +14.5 ps.
2. Low-Vt NMOS for M2 and M4: -4.8, -10.05 and +3.2 ps.
3. Low-Vt NMOS with M3 at 5.2 um: +5.0, -5.5 and +6.6 ps, met on the path bench, and
   the monitor's trips at tt stay at 100.3 and 129.0 ps.

The third attempt meets the budget only on low-Vt NMOS, which the specification keeps
for places where the slow corner runs out of speed, and it was not run through the
detector, line, loop and mismatch benches or a new whole-loop record. It is not adopted.
With standard-Vt devices the fall of two inverters at 125 C and 1.71 V stays about 16 ps
slower than the rise for any sizing that keeps the input near 5 fF.

**Monitor power, 0.4 mW.** The monitor with its two receivers draws 0.842 mW at tt and
800 MHz: receivers 0.140, offsets 0.099, replicas 0.065 and the two flops 0.538 mW, of
which the sense-amplifier cores take 0.175, their input buffers 0.138 and their clock
buffers 0.203 mW.

1. The flops' input buffers halved: 0.760 mW, trips 109.1 and 149.5 ps at tt and 117.4
   and 168.8 ps at ss.
2. The same with the sense amplifiers at about half size: 0.599 mW, trips 88.4 and
   128.7 ps at tt and 99.3 and 150.6 ps at ss.
3. The receivers gated by a NAND on an enable, on for one CLKDIV cycle in four: 0.214
   mW, trips 97.5 and 132.3 ps at tt, and the first enabled cycle after four idle ones
   flagged as the fourth did.

The receivers, offsets and replicas alone draw 0.30 mW, so sizing the flops cannot reach
0.4 mW. Gating reaches it, but it needs an enable port on the monitor, a retimer on
SCLK's fall and logic whose persistence history and self-test count only enabled
samples, which is a change of the IP's function that was not made.

**Logic size, about 500 cells.** deskew_ctrl routed to 1,993 cells (commit 75f831c) in
the stock flow: 185 flops, 1,534 gates from synthesis, 17 clock-tree buffers, 15
clock-load cells, 94 port buffers, 147 repair buffers and 3 tie cells, without taps
and fill. Each attempt was a whole ``make flow`` run.

1. ABC's area script (ABC_AREA = 1): 2,103 routed cells, 1,967 after synthesis, setup
   slack 0.835 ns at the slow corner.
2. Placement without timing drive (GPL_TIMING_DRIVEN = 0, with the coarse walk): 1,989
   cells and 0.461 ns of setup slack.
3. No port buffers (DONT_BUFFER_PORTS = 1, with the coarse walk): 1,907 cells, setup
   slack 0.558 ns, hold slack 0.092 ns, no routing violation. It is kept (commit
   921fdd2).

The 185 flops hold the 62 registered thermometer outputs that keep the code lines free
of glitches, the 14-bit monitor history, the register block and the SAR and carry
search state. The 15-bit hit count, the carry search's adders and clamps, the two 31-bit
thermometer encoders and the read multiplexer give about 1,500 gates. The plan's 500
cells did not count them, and no setting of the flow removes function.


**rx_ref less rx_fb at the crossings, 3 ps.** The difference reaches -4.37, 3.88 and
3.69 ps at ss -40 C 1.71 V, ff 125 C 1.71 V and ss 125 C with low passives (path bench,
commit 75f831c). The replica drives a MIM capacitor so that it tracks CLK0's MIM load,
while SCLK's edge comes from a kit buffer into gates and wire capacitance, which do not
follow the capacitor corner. Between the capacitor corners DCLK0's rise moves by 10.6
to 13.4 ps, and the receiver turns 0.35 to 0.46 ps of delay from each picosecond of
edge. Each attempt edited a scratch copy of the mirror's netlist, schematic.

1. The replica's MIM replaced by an NMOS and a PMOS gate of L 1 um, W 4.6 um: -0.15,
   -0.09 and 1.06 ps at tt, ss and ff and 0.32, 0.99, -0.09 and 1.06 ps at the four
   crossings, met everywhere, but the mirror skew at ff went from -1.36 to -7.48 ps.
2. The replica's last PMOS on the clock buffer's high-Vt type (W 13 um): -5.60, 4.54 and
   -3.16 ps at three crossings and a mirror skew of up to -17.6 ps. It failed.
3. A MIM of 3.4 by 3.4 um with gates of W 2.3 um: -0.36, -1.80 and 1.71 ps at tt, ss
   and ff and -2.54, 2.31, 1.67 and -0.15 ps at the crossings, with the mirror skew
   within 5 ps and the detector offset at most 3.24 ps. The path bench's judgment walk
   then missed its window at ff -40 C 1.89 V with high passives, so that corner gave no
   figure.

The first and third attempts hold the row at every corner, so the limit is within
reach of this architecture. Neither is adopted: each changes the mirror, whose skew
enters the static error, and would need the loop, line and monitor benches and a new
whole-loop record, which were not run. The item stays open.

**Logic power in service, 0.4 mW.** deskew_ctrl draws 1.603 mW at tt and 1.269 mW at ss
with the activity of a gate-level run of the routed netlist through a cold start and 600
edges of tracking (``make logic-power``, commit 921fdd2): 0.680 mW in the clock tree,
0.763 mW in the registers and 0.160 mW in the gates at tt. The 185 flops clock on every
100 MHz edge. Each attempt gated groups of flops through the kit's dlclkp_1 on a
scratch copy of the RTL, enabled when the group's next value differs, and each routed
with positive slack, no violation and a gate-level run equal to the twin on every edge.

1. The 62 registered thermometer outputs: 1.450 mW at tt. The tree grew to 0.762 mW,
   because the gated branches need balancing buffers and dummy loads.
2. The register block and the monitor history: 1.475 mW.
3. Both, with the SAR and search state, leaving 37 flops on the free-running clock:
   0.840 mW at tt and 0.679 mW at ss, in 2,134 cells.

The nine synchroniser and reset flops, the decision age, the free-running root of the
tree and about 0.19 mW of data logic stay, and the tree's balancing cells took about
0.12 mW in the third attempt, so gating with this flow ends near 0.55 to 0.6 mW by
estimate. Reaching 0.4 mW would also need less data activity or a slower clock for the
logic. No attempt is adopted, because the third changes the RTL after the transistor
record.

10 EARLY synchroniser
=====================

**One CLKDIV flop on EARLY.** The detector's cross-coupled pair resolves with a time
constant of about 32 ps at tt and 60 to 100 ps at ss, and its resolving flop samples the
pair five gate delays after REF, so near the detector's balance point that flop goes
metastable too. A decision 1.15e-17 s from the balance point settled 1.286 ns after REF
at ss, with a runt through mid-rail at 0.97 ns, about 170 ps before early_s's clock
edge at 1.455 ns (architecture plan, section 4). At lock the loop sits on that point, so
every sample that the logic takes may be a near tie, and one flop had an MTBF of the
order of a day at ss. A second CLKDIV flop needs a decision interval of 4, which takes
the cold-start bound past 125 CLKDIV cycles. Fix: the retimer early_retimer, a
master-slave flop in the analog top clocked by sclk_div and enabled by the divider's
PHASE on the second SCLK rise after CLKDIV's. It takes the decision of the rise before
and holds it for eight REF periods, and early_s samples it six REF periods after it
changed. With FB 0.9 fs from the detector's switch point at 800 MHz (near-tie bench,
commit 27aee6b, schematic), the detector settled 1,029, 1,357 and 701 ps after its REF
rise at tt, ss and ff, and the retimed EARLY was settled 6.57 ns ahead of early_s's
setup window at every corner. The chain's MTBF is given in the datasheet, section 7.5.

**Divider started between states.** The near-tie bench first started the divider three
rises before CLKDIV's rise, with q2 high. The third stage's clock was then high, its
output node was released against its own evaluating stack, and CLKDIV rose before the
first SCLK edge, so PHASE enabled the retimer on the wrong rise. Fix: the divider starts
with q1, q2 and OUT low, where every stage's clock is low and its output node is held.

**Near-tie switch point outside the search range.** FB 12 ps late at tt still read as
early, because SCLK drives three receivers in the bench and FB one, so the switch point
lay at 34 ps at tt, 43 ps at ss and 29 ps at ff. Fix: a search range of +-60 ps.

**Near-tie search at the MTBF bench's tolerances.** With reltol 1e-6 and trtol 1, a
search run took about 35 CPU-seconds at tt, so 19 runs would have taken 11 minutes.
Fix: reltol 1e-4, and the tie on the first rise after CLKDIV's, which gives 3 s a run.
Both ends of the last bracket are run again whole and repeat the search's outcomes.

**Decision interval 2 with the retimer.** The model now takes EARLY from the retimer's
rise, six REF periods before the CLKDIV edge that the one flop sampled. The loop bench
derives its interval from replays at interval 2 and runs its comparison at interval 2,
where the sample comes 2.5 ns after the code write, before the code has reached FB. The
model then does not lock from the bench's presets, and four tests of the loop bench
failed. Fix: the loop bench's interval rule counts the retimer's hold
(``model.loop.fresh_interval``) and starts at 3, and INTERVAL holds a write below 3 at 3.

11 Model replay and run form
============================

**Replay measured its own start-up.** The loop bench's model comparison loaded the twin
at the codes of the last CLKDIV edge before the step with a fresh interval count, and
put those codes at zero offset with no hysteresis. In the whole runs at an interval of
3 (``make loop-corners``, decks of commit ab3a5f5) it gave 10.8, 11.5 and 15.8% at tt,
ss and ff, the ss run one CLKDIV edge out of phase (176.6 ps, a coarse unit). Fix: the
replay starts from the run's state after that edge (its codes and their measured offset,
the decision phase and pending vote read from the last code move and EARLY, and the
held-code threshold with its hysteresis), and counts the step's first delayed SCLK cycle
from the run's edges. On the same runs it gave 0.0, 0.0 and 0.4%, and on the loop bench
runs of commit d5c50c6 0.0% at every corner.

**Whole runs over 30 minutes.** The whole transistor loop at an interval of 3 took 50.6,
51.3 and 69.0 CPU-minutes at tt, ss and ff on this host, where 3a59a12's host had taken
17.6, 16.3 and 22.9 at an interval of 2. The stand-in code was first taken out of the
loop bench and then restored from the repository once the timings were in, because two
runs may serve only over 30 minutes a corner and every corner is over. The two-run form
stays, with the timings stated in the configuration.

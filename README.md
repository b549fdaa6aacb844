# kei-deskew

kei-deskew is an all-digital de-skew delay-locked loop for the NV-DDR interface of a
NAND Flash controller, in SKY130 at transistor level. It delays CLKI, the system clock
after the controller's clock tree, until CLK0, which launches DQS into 200 fF, rises on
the rising edge of SCLK. It works from 320 to 800 MHz with a duty cycle of 40 to 60%,
at 1.8 V +-5% and -40 to 125 C, and flags on its own when the alignment is lost.

The loop uses fall-edge judgment: with minimum codes the falling edge of DCLK0, a
replica of CLK0, samples SCLK and selects CLKI or its inverse, so the delay line needs
to cover only 60% of a period whatever the duty cycle. A coarse line of 32 NAND units
is set by successive approximation, a fine line of inverters loaded by 32 switched
transmission gates is set the same way, and the fine code then tracks by bang-bang
control with carries into the coarse code.

```
 CLKI -> rx_in -> phase_adjuster -> coarse_line -> fine_line -> output_mirror -+-> CLK0 (200 fF)
                  (SEL, JUDGE)      C[31:0]        F[31:0]                    +-> DCLK0
 SCLK -+-> rx_ref -> REF --------------------------> phase_detector <- FB <- rx_fb
       |                                                   |
       +-> rx_div -> sclk_div ------------------------> early_retimer -> EARLY
       |              +-> divider /8 -> CLKDIV, PHASE ------^
       |                                CLKDIV -> deskew_ctrl (EARLY, JUDGE, monitor flags; codes)
       +-> monitor (SCLK, CLK0) -> MON_EARLY, MON_LATE
```

## Results

Every figure below is from a transistor-level simulation of the schematic blocks with
the extracted fine line and the logic co-simulated, except the cold-start lock, which
comes from the model fed with the same run's block figures. The whole transistor loop
takes 50 to 69 CPU-minutes a corner on this host, over the 30 a corner beyond which the
specification lets two runs serve, so CI runs the closed loop in the two-run form: a
settling run with the delay line and divider as stand-ins fitted in the same run, then
ten CLKDIV cycles of the whole transistor deck (800 MHz, 45% duty, presets about 300 ps
early, a 200 ps SCLK step after a 16-cycle settled window, then a held-code ramp that
reads the loop's threshold), at the register's default interval of 3. The loop figures
come from the loop bench on commit d5c50c6, with the EARLY retimer. The others come from
`signoff run signoff/kei_deskew.toml --release` on a clean clone of commit 8b2c768, and
the release run of commit 682840f gave every one of them again. The power row's 5.99 mW
adds deskew_ctrl's 1.60 mW at tt (`make logic-power`, commit 921fdd2, routed netlist
with gate-level activity) to the blocks' 4.39 mW.

| Figure | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| lock from presets, relock after the step (ns) | locks, relocks | 510, 489 | 480, 489 | 600, 519 |
| static error (ps) | < 45 (stretch 25) | 24.1 | 31.3 | 24.2 |
| static error's bound for any skew (ps) | <= 45 | 32.8 | 38.2 | 26.3 |
| fine step, largest (ps) | < 30 | 12.6 | 13.9 | 10.6 |
| fine range, coarse steps (least of 20 mismatch samples) | >= 1.2 | 2.19 (2.01) | 1.98 | 2.23 |
| coarse plus fine range (ns) | >= 1.875 | 4.47 | 5.83 | 3.50 |
| self-test shift, four units (ps) | >= 250 | 537 | 704 | 419 |
| monitor trips (ps) (least of 30 mismatch samples) | 55 to 180 (>= 55) | 94.6, 134.6 (88.8) | 106.3, 157.7 | 78.3, 111.8 |
| cold-start lock, model (SCLK cycles) | < 1,000 | 744 | 744 | 744 |
| power at 800 MHz (mW) | < 6 at tt | 4.39 (blocks alone; with deskew_ctrl 5.99, and over 6 at a later crossing) | 4.16 | 4.75 |
| model against transistors after the step (%) | <= 20 | 0.0 | 0.0 | 0.0 |
| random jitter, CLK0 against SCLK, estimate (ps rms) | | 0.60 | 0.95 | 0.51 |

The whole transistor loop, with the real coarse line, ran at every corner through
`make loop-corners` at an interval of 3 on the decks of commit ab3a5f5, before the
retimer, and met every row that applies to it (lock 502, 472 and 591 ns, relock 492,
492 and 551 ns, static error 23.1, 31.4 and 23.1 ps). The model, replayed from each
run's own state at the step, agreed with it to 0.0, 0.0 and 0.4%. The near-tie bench
puts the retimed EARLY 6.57 ns ahead of the logic's setup window at every corner, 1 fs
from the detector's tie. The random jitter is an estimate from device noise and
simulated sensitivities (`make jitter`), not the spread of a transient. The datasheet
gives every figure with its source and run, the power by block, the synchronisers' MTBF,
the crossing corners and the open items.

`bash .ci/run` passed on a clean clone of commit 04a085d on six cores (`taskset -c 2-7`),
with 338.5 core-minutes of child CPU and 59.6 minutes of wall time. A two-core run would
need about 280 core-minutes and 150 minutes by estimate (a two-core CI of commit d46b41c
was stopped after 74 minutes), over the budget of 200 core-minutes and 115 minutes, and
the miss stands on the pending list. `signoff/fine_line.toml` ended in SIGNOFF PASS.
`signoff/kei_deskew.toml` ended in SIGNOFF OPEN: 38 of 42 items passed, and the four that
failed are the plan's budgets of the datasheet's section 10, which stand on
`signoff/pending` with their attempts. All five planted faults were caught.

## Setting up and running

Two commands set everything up on a fresh machine of this project's kind (SKY130 in
`$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and the `signoff` command
on the path). The first runs the main job, the loop bench at the typical corner in the
two-run form that CI uses:

    bash .ci/setup && make loop

It took 45.7 CPU-minutes on commit d5c50c6 on a host whose cores other runs shared, and prints a
line every three minutes with the phase (block figures, stand-in fit, settling run,
short run) and the simulated time of the run in progress. It ends with the loop's
figures, each row's verdict and the open items of `signoff/pending`. Its exit status
follows `signoff`'s rule: 0 when every row that fails stands on the pending list.

The second passes the tests (the model's pytest suite, then `signoff run` on every
configuration in `signoff/`, then the list of open items, then its own core-minutes and
wall time):

    bash .ci/run

`.ci/setup` installs the Debian packages the run uses, pins the Python packages to
the versions the project is tested with and checks the tools' versions and the kit,
each failing with its own message. `.ci/run` calls it, builds the netlists, the fine
line's layout and the co-simulation library from source, and runs `make test`.

The longer runs below are make targets outside CI. Their times are from the runs named
in the datasheet.

| Target | What it runs | Time |
|---|---|---|
| `make loop-corners` | the whole transistor loop at the three corners side by side | 50 to 69 CPU-minutes a corner, about 70 minutes on eight shared cores |
| `make crossings` | each block's shortest bench at four crossing corners | about 35 core-minutes |
| `make line-sweep` | the line bench with every coarse code swept at the three corners | about 12 minutes |
| `make selftest-run` | the self-test on transistors at tt | about 4 CPU-minutes at an interval of 2, not timed at 3 |
| `make glitch` | coarse steps, carries and a multi-unit jump at the three corners | 13 to 30 core-minutes |
| `make loop-late` | the settling run with a second step that leaves CLK0 late | 20 to 27 CPU-minutes a corner at an interval of 2, not timed at 3 |
| `make coldstart-run` | a cold start, the self-test and the lock after it at ff, 320 MHz and 60% duty | about 44 CPU-minutes |
| `make jitter` | the random jitter estimate from device noise at the three corners | about 41 CPU-minutes |
| `make mtbf` | the synchronisers' metastability, EARLY's retimer included, at the three corners | 23 to 33 CPU-minutes a corner |
| `make flow` | deskew_ctrl through the stock OpenROAD flow | about 6 minutes |
| `make logic-power` | deskew_ctrl's power with the activity of a gate-level run | seconds after `make flow` |
| `make netlist-compare BEFORE=REV` | every cell's netlist against an earlier revision | seconds |
| `make layout-plot`, `make loop-plots RUN=...` | the datasheet's layout picture, lock transient and tuning curves | seconds |

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's limits in `signoff/kei_deskew.limits.toml` and
`signoff/fine_line.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which holds every row, cell and fault of
the specification that is not met or not built yet, each with its reason.
`signoff/four_phase.limits.toml` holds the locked rows of the four-phase output line
for the write path, which is not built yet, so no configuration includes it and the
line stands on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols |
| `layout/` | the Magic script that draws the fine line |
| `spice/` | the analog top, kei_deskew, above the leaf cells |
| `rtl/` | deskew_ctrl in SystemVerilog |
| `flow/` | the script, settings and constraints that take deskew_ctrl through the stock OpenROAD flow |
| `cosim/` | the wrapper that ngspice co-simulates through d_cosim and Verilator |
| `model/` | the edge-by-edge Python model and its twin of the controller |
| `benches/` | command benches run by `signoff` |
| `tests/` | pytest suites, the Icarus reset test and the co-simulation smoke deck |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |

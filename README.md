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
       +-> rx_div -> divider /8 -> CLKDIV -> deskew_ctrl (EARLY, JUDGE, monitor flags; codes)
       +-> monitor (SCLK, CLK0) -> MON_EARLY, MON_LATE
```

## Results

CI runs the closed loop at the three corners in the specification's two-run form,
because a whole transistor run takes over 30 CPU-minutes at every corner. The settling
run has the delay line (coarse and fine) and the divider as stand-ins fitted to their own
benches in the same run, every other analog block on schematic transistors, and the
logic co-simulated (800 MHz, 45% duty, presets about 300 ps early, a 200 ps SCLK step
after a 16-cycle settled window, then a held-code ramp of SCLK's delay that reads the
loop's threshold). The short run is the whole transistor deck, with the extracted fine
line, for ten CLKDIV cycles, started through the tracking preset at the settling run's
lock codes with the fine code six steps off. Lock times count from reset release. The
figures below come from the final CI run, on a clean clone of commit 00f4237 (schematic
blocks with the extracted fine line; the model's replay from the model with the block
figures of the same run).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| settling run: starting offset, CLK0 early (ps) | 330 | 301 | 317 |
| settling run: lock (ns after reset release), model's replay | 360, 360 | 340, 340 | 420, 359 |
| settling run: lol flagged, relocked, relock (ns after the step) | yes, yes, 349 | yes, yes, 351 | yes, yes, 371 |
| settling run: mean offset, dither peak to peak (ps) | 0.3, 11.9 | -0.9, 11.1 | -1.1, 15.2 |
| static error, row at most 45 (ps) | 25.9 | 33.0 | 24.5 |
| static error's bound for any skew, row at most 45 (ps) | 33.9 | 40.8 | 29.5 |
| settling run: model error after the step (%), largest (ps) | 0.6, 7.1 | 0.5, 10.0 | 2.8, 31.0 |
| stand-ins against the transistor line in the loop deck (ps) | 2.5 | 2.6 | 0.9 |
| short run: starting error (fine steps), first move corrects it | 5.4, yes | 5.4, yes | 5.2, yes |
| short run: power at 800 MHz (mW) | 4.35 | 4.12 | 4.69 |
| model: cold-start lock, worst of the grid and 1,000 random points (SCLK cycles) | 744 | 744 | 744 |

The static error takes rx_ref's shift at the worse end of the SCLK edge range (14.3,
18.5 and -10.0 ps) and the detector's worst mismatch copy (5.3, 9.7 and 5.8 ps), as the
datasheet, section 9.9, sets out. The fine line is drawn in Magic and passes DRC, LVS and
its own fine_step row in `signoff/fine_line.toml` (SIGNOFF PASS, largest step 13.6, 15.1
and 11.7 ps extracted). The whole transistor loop was last run at the three corners by
`make loop-corners` on commit e4ea2bd, before the fine line was drawn (datasheet,
section 9.2).

`bash .ci/run` passed on a clean clone of commit 00f4237 with a copy of the steering
files beside it, restricted to two cores (`taskset -c 0,1`), as a machine of this kind
may be. The tests passed, both configurations ended in SIGNOFF PASS (35 of 35 items of
the whole IP, among them the flow's three rows, with deskew_ctrl routed in the stock
OpenROAD flow at 0.61 ns of setup and 0.09 ns of hold slack), and the five planted faults
of the IP and the layout fault were caught. The items that are not built or not met
without a row of their own stand on `signoff/pending`, which the run prints. It printed
131.2 core-minutes of child CPU and 66.6 minutes of wall time, against a budget of 200
core-minutes and 115 minutes. A later run of commit 8dd301d on eight cores passed with
the same figures in 23.2 minutes and 138.4 core-minutes. The split by bench is in the
datasheet, section 9.5.

## Setting up and running

Two commands set everything up on a fresh machine of this project's kind (SKY130 in
`$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and the `signoff` command
on the path). The first runs the main job, the loop bench at the typical corner in the
two-run form that CI uses:

    bash .ci/setup && make loop

It takes about 21 CPU-minutes, 12 minutes of wall time on two idle cores, and prints a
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
| `make loop-corners` | the whole transistor loop at the three corners side by side | 40 minutes on four cores, 120 core-minutes |
| `make crossings` | each block's shortest bench at four crossing corners | about 35 core-minutes |
| `make line-sweep` | the line bench with every coarse code swept at the three corners | about 12 minutes |
| `make selftest-run` | the self-test on transistors at tt | about 4 CPU-minutes |
| `make glitch` | coarse steps, carries and a multi-unit jump at the three corners | 13 to 30 core-minutes |
| `make loop-late` | the settling run with a second step that leaves CLK0 late | 20 to 27 CPU-minutes a corner |
| `make coldstart-run` | a cold start on transistors at ff, 320 MHz and 60% duty | about 10 CPU-minutes |
| `make jitter` | the random jitter estimate from device noise at the three corners | about 41 CPU-minutes |
| `make mtbf` | the synchronisers' metastability at the three corners | 11 to 19 CPU-minutes a corner |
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

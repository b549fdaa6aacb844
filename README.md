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
run has every analog block on schematic transistors except the coarse line and the
divider, which are stand-ins fitted to their own benches in the same run, and it
co-simulates the logic (800 MHz, 45% duty, presets about 300 ps early, a 200 ps SCLK
step after a 16-cycle settled window). The short run is the whole transistor deck for
ten CLKDIV cycles, started through the tracking preset at the settling run's lock codes
with the fine code six steps off. Lock times count from reset release. The figures below
come from the final CI run, on a clean clone of commit 1633ef4 (schematic; the model's
replay from the model with the block figures of the same run).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| settling run: starting offset, CLK0 early (ps) | 316 | 324 | 317 |
| settling run: lock (ns after reset release), model's replay | 360, 399 | 340, 339 | 419, 359 |
| settling run: lol flagged, relocked, relock (ns after the step) | yes, yes, 340 | yes, yes, 340 | yes, yes, 360 |
| settling run: mean offset, dither peak to peak, tracking error (ps) | -0.5, 13.1, 7.1 | 3.2, 11.1, 8.8 | 1.4, 11.9, 7.4 |
| settling run: model error after the step (%), largest (ps) | 2.0, 8.9 | 0.6, 10.8 | 1.7, 14.5 |
| settling run: CLK0 runt pulses after lock | 0 | 0 | 0 |
| stand-in line against the line, largest error (ps) | 2.5 | 3.1 | 1.4 |
| short run: starting error, CLK0 late (ps, fine steps) | 42.2, 4.8 | 41.0, 3.8 | 49.5, 6.8 |
| short run: first move corrects it, CLKDIV periods not 8 SCLK | yes, 0 | yes, 0 | yes, 0 |
| short run: power at 800 MHz (mW) | 3.78 | 3.63 | 4.09 |
| CPU time, settling and short run (minutes) | 24.7, 7.0 | 25.0, 6.0 | 28.1, 8.0 |

The whole transistor loop, with the real coarse line and divider, was also run at the
three corners by `make loop-corners` on commit e4ea2bd. It locked, flagged the step and
relocked at every corner, with tracking errors of 14.2, 15.8 and 13.4 ps, power of 3.83,
3.71 and 4.09 mW and model errors of 2.5, 2.4 and 14.5% (tt, ss, ff), in 51.5 to
59.0 CPU-minutes a run. The static error row needs the drawn fine line and the detector's
mismatch offset, so the loop prints its schematic tracking error under another name.
The block figures are tabled in the datasheet, section 7.

That CI run passed 531 tests and ended in SIGNOFF OPEN, with every failing row on
`signoff/pending` (the static error and the three rows of the logic's flow) and the three
planted faults caught. It took 44 minutes of wall time and 238 core-minutes, over the
150 budgeted; the split, the line bench's taps and the attempts to cut it are in the
datasheet, sections 7.5 to 7.7.

## Setting up and running

Two commands set everything up on a fresh machine of this project's kind (SKY130 in
`$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and the `signoff` command
on the path). The first runs the main job, the loop bench at the typical corner in its
two runs (37 CPU-minutes and 31 minutes of wall time at commit 814639d), and prints
its figures:

    bash .ci/setup && make loop

The second passes the tests (the model's pytest suite, then `signoff run` on
`signoff/kei_deskew.toml`, then the list of open items):

    bash .ci/run

`.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib, cocotb),
builds the netlists and the co-simulation library from source and runs `make test`.
Longer runs are make targets outside CI: `make loop-corners` (the whole transistor loop at
the three corners side by side, about an hour of wall time and 200 core-minutes),
`make crossings` (each block's shortest bench at four crossing corners, about
20 minutes), `make line-sweep` (the line bench with every coarse code swept beside its
taps at the three corners, about 12 minutes of wall time) and `make selftest-run` (the self-test on transistors at tt, about
8 CPU-minutes).

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's limits in `signoff/kei_deskew.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which holds every row, cell and fault of
the specification that is not met or not built yet, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | the analog top, kei_deskew, above the leaf cells |
| `rtl/` | deskew_ctrl in SystemVerilog |
| `cosim/` | the wrapper that ngspice co-simulates through d_cosim and Verilator |
| `model/` | the edge-by-edge Python model and its twin of the controller |
| `benches/` | command benches run by `signoff` |
| `tests/` | pytest suites, the Icarus reset test and the co-simulation smoke deck |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |

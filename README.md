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

The closed transistor loop, with every analog block on schematic transistors and the
logic co-simulated, was run whole at the three corners by `make loop-corners` on commit
e4ea2bd (800 MHz, 45% duty, presets about 300 ps early, a 200 ps SCLK step after a
16-cycle settled window). Lock times count from reset release. The model's figures come
from the same bench, which measures the blocks at the corner beside the transistor run.

| Figure | Specification | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Source |
|---|---|---|---|---|---|
| measured starting offset, CLK0 early (ps) | 250 to 350 | 325 | 345 | 313 | loop, schematic |
| lock from presets (ns after release) | locks | 351 | 471 | 421 | loop, schematic |
| model's replay of the same lock (ns) | | 391 | 331 | 360 | model, corner's block figures |
| loss of lock flagged by the monitor after the step | flagged | yes | yes | yes | loop, schematic |
| relock after the 200 ps step (ns after the step) | relocks | 332 | 472 | 361 | loop, schematic |
| tracking error, mean plus half the dither (ps) | static error under 45 with the extracted fine line and detector mismatch | 14.2 | 15.8 | 13.4 | loop, schematic |
| power at 800 MHz while locked (mW) | under 6 at tt | 3.83 | 3.71 | 4.09 | loop, schematic |
| model against transistors after the step (%) | under 20 | 2.5 | 2.4 | 14.5 | loop and model |
| CLK0 runt pulses after lock | none | 0 | 0 | 0 | loop, schematic |
| CPU time of the transistor run (minutes) | | 51.5 | 52.3 | 59.0 | loop |

Every whole run takes over 30 CPU-minutes, so by the plan's rule every corner takes the
specification's two-run form, which is not built yet. CI therefore runs the loop whole at
tt alone, where the row lock_typical holds it, and the loop rows at ss and ff stand in
`signoff/pending` with these runs as their record. The static error row needs the drawn
fine line and the detector's mismatch offset, so the loop prints its schematic tracking
error under another name. The block figures of the final CI run are tabled in the
datasheet, section 7. That run (a clean clone of commit f660c00) passed 451 tests and
ended in SIGNOFF OPEN, with every failing row on `signoff/pending` and the three planted
faults caught. It took 69 minutes and 360 core-minutes, over the 150 budgeted.

## Setting up and running

Two commands set everything up on a fresh machine of this project's kind (SKY130 in
`$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and the `signoff` command
on the path). The first runs the main job, the transistor loop at the typical corner
(about an hour of CPU), and prints its figures:

    bash .ci/setup && make loop

The second passes the tests (the model's pytest suite, then `signoff run` on
`signoff/kei_deskew.toml`, then the list of open items):

    bash .ci/run

`.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib, cocotb),
builds the netlists and the co-simulation library from source and runs `make test`.
Longer runs are make targets outside CI: `make loop-corners` (the whole transistor loop at
the three corners side by side, about an hour of wall time and 200 core-minutes),
`make crossings` (each block's shortest bench at four crossing corners, about
20 minutes) and `make selftest-run` (the self-test on transistors at tt, about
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

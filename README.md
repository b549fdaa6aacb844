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

The figures below come from one `signoff run` of `signoff/kei_deskew.toml` on a clean
clone (the CI command, `bash .ci/run`), on schematic netlists with junction areas and
estimated wire loads; nothing is extracted yet. The loop figures at tt come from the
closed transistor loop (bench `loop`), the cold-start count from the model fed with
block figures measured at each corner (bench `model`). The static error row needs the
extracted fine line, so the loop prints its schematic tracking error under another name.

| Figure | Specification | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Source |
|---|---|---|---|---|---|
| lock from presets 300 ps off, 800 MHz, 45% | locks | locked | two-run form, not built | two-run form, not built | loop, schematic |
| relock after a 200 ps SCLK step | relocks | RElocked | not run | not run | loop, schematic |
| loss of lock flagged by the monitor | flagged | flagged | not run | not run | loop, schematic |
| tracking error, mean plus half the dither (ps) | static error under 45 with the extracted fine line and detector mismatch | 6.6 | not run | not run | loop, schematic |
| power at 800 MHz while locked (mW) | under 6 at tt | 3.60 | | | loop, schematic |
| model against transistors after the step (%) | under 20 | 10.6 | not run | not run | loop and model |
| CLK0 runt pulses after lock | none | 0 | | | loop, schematic |
| fine step, largest (ps) | under 30 | 10.5 | 12.3 | 8.9 | line, schematic |
| fine range over the largest coarse step | at least 1.2 | 2.23 | 2.01 | 2.34 | line, schematic |
| fine range, worst of 20 mismatch samples | at least 1.2 | 2.05 | | | line, schematic |
| coarse plus fine range (ns) | at least 1.875 | 3.54 | 4.66 | 2.76 | line, schematic |
| CLK0 shift for four coarse units, smallest (ps) | at least 250 | 422 | 554 | 328 | line, schematic |
| monitor trip, smaller and larger (ps) | 55 to 180 | 101.0, 101.7 | 108.5, 109.2 | 88.6, 88.6 | monitor, schematic |
| monitor trip, smallest of 30 mismatch samples (ps) | at least 55 | 83.6 | | | monitor, schematic |
| cold-start lock, worst over rate, duty and skew (SCLK cycles) | under 1,000 | 680 | 680 | 680 | model, block figures of the corner |
| logic bench failures, calibration failure flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic (RTL in Icarus around the model) |

The 20-cycle slices of the whole transistor deck gave 3.84, 3.45 and 4.01
seconds of CPU per SCLK cycle at tt, ss and ff (measured while the other benches shared
the machine), which project 63, 57 and 70 minutes for runs of 985, 985 and
1,049 SCLK cycles. Every corner is past 30 minutes, so ss and ff take the specification's
two-run form, which is not built yet. The typical corner still runs whole, because its row
lock_typical holds the first closed loop. Open items are listed in `signoff/pending`.

## Setting up and running

Two commands set everything up on a fresh machine of this project's kind (SKY130 in
`$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and the `signoff` command
on the path). The first runs the main job, the transistor loop at the typical corner,
and prints its figures:

    bash .ci/setup && make loop

The second passes the tests (the model's pytest suite, then `signoff run` on
`signoff/kei_deskew.toml`, then the list of open items):

    bash .ci/run

`.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib, cocotb),
builds the netlists and the co-simulation library from source and runs `make test`.

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's limits in `signoff/kei_deskew.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which holds every row, cell and fault of
the specification that is not met or not built yet, each with its reason.

## Layout of the repository

Lock at tt in that run: lock rose 363 ns after reset release (the model's replay gave
372 ns), the 24 CLKDIV cycles before the step gave a mean CLK0-to-SCLK offset of
-2.0 ps with 9.2 ps of dither, and lock rose again 361 ns after the step. The
transistor run took 59 minutes of CPU. `doc/lock_transient.png` and
`doc/tuning_curves.png` are drawn by `doc/plots.py` from that run.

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

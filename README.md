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

RESULTS_TABLE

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

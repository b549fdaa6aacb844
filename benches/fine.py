#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# fine.py    fine line bench, every code on the line alone
# -----------------------------------------------------------------------------

import numpy as np

from benches import line
from benches import spicetools as tools

MeasurementError = tools.MeasurementError

CODES = line.CODES
EDGES = ("rise", "fall")

# Slot of each code (s), sized for code 31 at the slow corner
FIRST_EDGE  = 3e-9
CODE_LEAD   = 1e-9
PULSE       = 2.5e-9
TAIL        = 2.5e-9
PRINT_STEP  = 0.5e-9


def device(name, drain, gate, source, bulk, kind, width, length=0.15):
    """A kit transistor with the diffusion areas of the project's sheets."""
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 "
            f"L={length} W={width} nf=1 ad={width * 0.29:.4g} as={width * 0.29:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


# Driver: the coarse unit's return NAND at the turnaround of unit 0, its return
# input high, so the line sees the source impedance that it has in the top.
DRIVER = [
    device("MR1", "line_in", "turn", "VDD", "VDD", "pfet", 0.84),
    device("MR2", "line_in", "VDD", "VDD", "VDD", "pfet", 0.84),
    device("MR3", "line_in", "turn", "ret_x", "VSS", "nfet", 0.84),
    device("MR4", "ret_x", "VDD", "VSS", "VSS", "nfet", 0.84),
]

# Load: the output mirror's first stage and the gate of its second
MIRROR_INPUT = [
    device("MP1", "mirror_drv1", "line_out", "VDD", "VDD", "pfet", 1.68),
    device("MN1", "mirror_drv1", "line_out", "VSS", "VSS", "nfet", 0.84),
    device("MP2", "mirror_drv2", "mirror_drv1", "VDD", "VDD", "pfet", 6),
    device("MN2", "mirror_drv2", "mirror_drv1", "VSS", "VSS", "nfet", 3),
]


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def steps(delays):
    """Code-to-code delay changes, in code order."""
    values = line._series(delays, CODES)
    return np.diff(values)


def fine_figures(delays):
    """Figures of both edges' delays (ps, code 0 to 31, keyed by edge at OUT).

    The step and insertion delay take the worse edge, the range the smaller one.
    """
    if set(delays) != set(EDGES):
        raise MeasurementError(f"fine figures need delays of {EDGES}, not {sorted(delays)}")
    ranges = {edge: line.code_range(line._series(delays[edge], CODES)) for edge in EDGES}
    for edge, span in ranges.items():
        if span <= 0:
            raise MeasurementError(f"the {edge} delay does not grow from code 0 to code 31")
    largest = {edge: float(np.max(np.abs(steps(delays[edge])))) for edge in EDGES}
    return {
        "fine_step_ps":      max(largest.values()),
        "fine_step_rise_ps": largest["rise"],
        "fine_step_fall_ps": largest["fall"],
        "fine_step_mean_ps": float(np.mean([ranges[edge] / (CODES - 1) for edge in EDGES])),
        "fine_range_ps":     min(ranges.values()),
        "fine_delay0_ps":    max(float(delays[edge][0]) for edge in EDGES),
    }


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def slots(codes):
    length = CODE_LEAD + PULSE + TAIL
    starts = FIRST_EDGE - CODE_LEAD + length * np.arange(len(codes))
    return starts, starts + length


def deck(codes):
    starts, stops = slots(codes)
    bits = " ".join(f"F{bit}" for bit in range(CODES - 1, -1, -1))
    lines = [tools.deck_preamble("fine line alone, code sweep"), "",
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += line.pulse_source("clk", "turn", starts + CODE_LEAD, PULSE)
    lines += DRIVER + [
        "Cwire_line_in line_in VSS 2f",
        f"Xfine line_in {bits} line_out VDD VSS fine_line",
        "Cwire_line_out line_out VSS 2f",
    ] + MIRROR_INPUT + [""]
    for bit in range(CODES):
        lines += line.code_source(f"F{bit}", [line.thermometer(code, bit) for code in codes],
                                  starts)
    lines += [
        "",
        ".save v(line_in) v(line_out)",
        ".control",
        "set num_threads=1",
        f"option {line.TRAN_OPTIONS}",
        f"tran {PRINT_STEP:.3g} {stops[-1]:.6e}",
        "wrdata fine.dat v(line_in) v(line_out)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts, stops


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def sweep(folder):
    """Delay in ps from the line's input to its output at every code, by edge at OUT.

    The first slot settles the line from the operating point and is dropped.
    """
    codes = line.schedule("fine")
    text, starts, stops = deck(codes)
    tools.run_ngspice(text, folder, "fine")
    wave = tools.read_wrdata(f"{folder}/fine.dat", ["line_in", "line_out"])
    vdd = float(np.max(wave["line_in"]))
    if vdd < 1.0:
        raise MeasurementError(f"the line's input never reaches a logic high ({vdd:.3g} V)")
    delays = {}
    for edge in EDGES:
        source = tools.crossings(wave["time"], wave["line_in"], vdd / 2, edge)
        sink = tools.crossings(wave["time"], wave["line_out"], vdd / 2, edge)
        delays[edge] = line.edge_delays(source, sink, starts, stops)[1:] * 1e12
    return delays


def main():
    folder = tools.work_folder("fine")
    delays = sweep(folder)
    with open(folder / "fine_delays.csv", "w") as table:
        table.write("code,rise_ps,fall_ps\n")
        for code in range(CODES):
            table.write(f"{code},{delays['rise'][code]:.3f},{delays['fall'][code]:.3f}\n")
    for name, value in fine_figures(delays).items():
        tools.figure(name, value)
    return 0


if __name__ == "__main__":
    tools.run_bench(main, "fine")

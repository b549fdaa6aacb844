#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# line.py    coarse and fine delay line bench
# -----------------------------------------------------------------------------

import sys

import numpy as np

try:
    from benches import spicetools as tools
except ImportError:
    import spicetools as tools

MeasurementError = tools.MeasurementError

CODES      = 32
MID_COARSE = 16
PERIOD     = 24e-9
FIRST_EDGE = 4e-9
STEP       = 1e-9

# Codes change well ahead of the measured edge. A coarse unit keeps both of its
# paths on for a while after a change, and an edge inside that window is early.
CODE_LEAD  = 3e-9


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def _series(delays, count=None):
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a delay series needs at least two codes")
    if count is not None and values.size != count:
        raise MeasurementError(f"expected {count} codes, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("delay series holds non-finite values")
    return values


def edge_delays(reference, output, starts, window):
    """Delay from each chosen reference rise to the first output rise after it."""
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    delays = []
    for start in starts:
        chosen = reference[(reference >= start) & (reference < start + window)]
        if chosen.size != 1:
            raise MeasurementError(f"{chosen.size} reference rises in the slot at {start:.4g} s")
        later = output[(output > chosen[0]) & (output < start + window)]
        if later.size != 1:
            raise MeasurementError(f"{later.size} output rises after the reference at {chosen[0]:.4g} s")
        delays.append(later[0] - chosen[0])
    return np.array(delays)


def largest_step(delays):
    """Largest code-to-code delay change, either sign."""
    return float(np.max(np.abs(np.diff(_series(delays)))))


def mean_step(delays):
    values = _series(delays)
    return float((values[-1] - values[0]) / (values.size - 1))


def code_range(delays):
    values = _series(delays)
    return float(values[-1] - values[0])


def fine_range_over_coarse(fine_sweeps, coarse):
    """Smallest fine range over the largest coarse step."""
    if not fine_sweeps:
        raise MeasurementError("no fine sweep given")
    steps = np.diff(_series(coarse))
    largest = float(np.max(steps))
    if largest <= 0:
        raise MeasurementError("the coarse delay never rises with the code")
    return min(code_range(sweep) for sweep in fine_sweeps) / largest


def smallest_shift(delays, span=4):
    """Smallest delay change over `span` codes, anywhere in the range."""
    values = _series(delays)
    if values.size <= span:
        raise MeasurementError(f"a {span}-code shift needs more than {span} codes")
    return float(np.min(values[span:] - values[:-span]))


# -----------------------------------------------------------------------------
# Code schedule
# -----------------------------------------------------------------------------

def schedule(full=True):
    """(coarse, fine) settings, in order: coarse sweep, range corner, fine sweeps."""
    settings = [(0, 0)]
    settings += [(coarse, 0) for coarse in range(CODES)]
    settings.append((CODES - 1, CODES - 1))
    if full:
        settings += [(MID_COARSE, fine) for fine in range(CODES - 1, -1, -1)]
        settings += [(0, fine) for fine in range(CODES)]
    else:
        settings += [(MID_COARSE, CODES - 1), (0, CODES - 1)]
    return settings


def mismatch_sample():
    with open(tools.header()) as header:
        return "MC_MM_SWITCH=1" in header.read().replace(" ", "")


def thermometer(code, bit):
    return 1 if bit < code else 0


def code_source(name, values, times):
    """PWL source for one code bit, then a kit buffer."""
    points = [f"0 {{vdd*{values[0]}}}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = times[index]
            points.append(f"{start:.6e} {{vdd*{values[index - 1]}}}")
            points.append(f"{start + 50e-12:.6e} {{vdd*{values[index]}}}")
    lines = [f"V{name} {name}_src VSS PWL("]
    lines += [f"+ {' '.join(points[index:index + 4])}" for index in range(0, len(points), 4)]
    lines += ["+ )", f"X{name}_buf {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__buf_2"]
    return lines


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(settings):
    changes = [FIRST_EDGE - CODE_LEAD + index * PERIOD for index in range(len(settings))]
    stop = FIRST_EDGE + len(settings) * PERIOD
    coarse_bits = " ".join(f"C{bit}" for bit in range(CODES - 1, -1, -1))
    fine_bits = " ".join(f"F{bit}" for bit in range(CODES - 1, -1, -1))

    lines = [tools.deck_preamble("coarse and fine line, code sweep"), ""]

    # Supplies and clock
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines.append(tools.clock_source("clk", "clki", PERIOD, 0.5, FIRST_EDGE, stop))

    # Path under test
    lines += [
        "Xrx_in clki cki VDD VSS receiver",
        f"Xcoarse cki {coarse_bits} mid VDD VSS coarse_line",
        f"Xfine mid {fine_bits} ckm VDD VSS fine_line",
        "Xmirror ckm CLK0 DCLK0 VDD VSS output_mirror",
        "Xclk0_load CLK0 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
        "Xrx_fb DCLK0 fb VDD VSS receiver",
    ]

    # Detector and mux inputs on FB
    lines.append("Cfb fb VSS 6f")

    # Code bits
    lines.append("")
    for bit in range(CODES):
        lines += code_source(f"C{bit}", [thermometer(c, bit) for c, _ in settings], changes)
        lines += code_source(f"F{bit}", [thermometer(f, bit) for _, f in settings], changes)

    lines += [
        "",
        ".save v(clki) v(CLK0)",
        ".control",
        "set num_threads=1",
        "* the default trtol leaves about 20 ps of scatter on a unit delay",
        "option method=trap trtol=1",
        f"tran {STEP:.3g} {stop:.6e}",
        "wrdata line.dat v(clki) v(CLK0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", changes


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def measure_codes(folder, full=True):
    """Delay in ps from the receiver input to CLK0 for every coarse and fine code."""
    settings = schedule(full)
    text, changes = deck(settings)
    tools.run_ngspice(text, folder, "line")
    wave = tools.read_wrdata(f"{folder}/line.dat", ["clki", "clk0"])

    vdd = float(np.max(wave["clki"]))
    if vdd < 1.0:
        raise MeasurementError(f"clock input never reaches a logic high ({vdd:.3g} V)")
    reference = tools.crossings(wave["time"], wave["clki"], vdd / 2, "rise")
    output = tools.crossings(wave["time"], wave["clk0"], vdd / 2, "rise")

    delays = edge_delays(reference, output, changes, PERIOD) * 1e12
    # The first setting only lets the path settle from the operating point
    table = dict(zip(settings[1:], delays[1:]))

    fine_codes = range(CODES) if full else (0, CODES - 1)
    return {
        "coarse_ps":        np.array([table[(code, 0)] for code in range(CODES)]),
        "fine_ps":          np.array([table[(MID_COARSE, code)] for code in fine_codes]),
        "fine_low_ps":      np.array([table[(0, code)] for code in fine_codes]),
        "fine_coarse_code": MID_COARSE,
        "min_delay_ps":     table[(0, 0)],
        "max_delay_ps":     table[(CODES - 1, CODES - 1)],
    }


def main():
    # A mismatch sample is judged on the fine range alone, so it skips the inner fine codes
    full = not mismatch_sample()
    codes = measure_codes(tools.work_folder("line"), full)
    fine_sweeps = [codes["fine_low_ps"], codes["fine_ps"]]

    if full:
        tools.figure("fine_step_ps", max(largest_step(sweep) for sweep in fine_sweeps))
    tools.figure("fine_range_coarse", fine_range_over_coarse(fine_sweeps, codes["coarse_ps"]))
    tools.figure("range_ns", (codes["max_delay_ps"] - codes["min_delay_ps"]) / 1000)
    tools.figure("coarse4_ps", smallest_shift(codes["coarse_ps"], 4))

    tools.figure("coarse_unit_ps", mean_step(codes["coarse_ps"]))
    if full:
        tools.figure("fine_step_mean_ps", np.mean([mean_step(sweep) for sweep in fine_sweeps]))
    tools.figure("min_delay_ps", codes["min_delay_ps"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tools.SimulationError, MeasurementError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)

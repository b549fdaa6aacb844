#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# line.py    coarse and fine delay line bench
# -----------------------------------------------------------------------------

import numpy as np

from benches import spicetools as tools
from benches import standins

MeasurementError = tools.MeasurementError

CODES = 32

# Typical delays from CLKI to CLK0 (s) and the slow-corner factor that sizes the slots
MIN_DELAY   = 1.35e-9
COARSE_UNIT = 135e-12
FINE_UNIT   = 10e-12
SLOW        = 2.2

# One pulse per code setting. A 0.3 ns pulse did not come through the fine line
# at code 31 (typical corner).
PULSE       = 0.5e-9
MARGIN      = 0.5e-9
FIRST_EDGE  = 3e-9
PRINT_STEP  = 0.5e-9

# Codes change well ahead of the measured edge. A coarse unit keeps both of its
# paths on for a while after a change, and an edge inside that window is early.
CODE_LEAD   = 2.5e-9

# The default charge tolerance (10 fC) is larger than a gate's charge, so the step
# control barely acts and code 31 comes out 650 ps short. At 0.1 fC it is 25 ps
# long against a 1 ps maximum step, at about the cost of trtol=1. A 20 ps step
# cap under the default tolerance cost a third less, but moved a fine step by
# 1.4 ps and a coarse step by 3 ps at the typical corner.
TRAN_OPTIONS = "method=trap chgtol=1e-16 bypass=1"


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


def edge_delays(reference, output, starts, stops, output_falls=None):
    """Delay from the one reference rise in each slot to the one output rise after it.

    With output_falls given, the output must also fall back once inside the slot,
    so the whole pulse has left the line before the next code is applied.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(starts) != len(stops):
        raise MeasurementError("slot starts and stops differ in number")
    delays = []
    for start, stop in zip(starts, stops):
        chosen = reference[(reference >= start) & (reference < stop)]
        if chosen.size != 1:
            raise MeasurementError(f"{chosen.size} reference rises in the slot at {start:.4g} s")
        later = output[(output > chosen[0]) & (output < stop)]
        if later.size != 1:
            raise MeasurementError(f"{later.size} output rises after the reference at {chosen[0]:.4g} s")
        if output_falls is not None:
            falls = np.asarray(output_falls, dtype=float)
            cleared = falls[(falls > later[0]) & (falls < stop)]
            if cleared.size != 1:
                raise MeasurementError(f"output pulse of the slot at {start:.4g} s does not end "
                                       f"inside it ({cleared.size} falls)")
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


def common_start(first, second, tolerance):
    """Shared code-0 delay of two decks, which must agree within tolerance."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise MeasurementError("code-0 delay missing")
    if abs(first - second) > tolerance:
        raise MeasurementError(f"code-0 delays of the two sweeps differ: {first:.4g} and {second:.4g}")
    return (first + second) / 2


# -----------------------------------------------------------------------------
# Code schedule
# -----------------------------------------------------------------------------

def schedule(line, full=True):
    """Codes of the swept line, in order. The first setting settles the path from the operating point."""
    if line == "coarse":
        return [0] + list(range(CODES))
    if line == "fine":
        return [0] + (list(range(CODES)) if full else [0, CODES - 1])
    raise ValueError(f"line must be 'coarse' or 'fine', not {line!r}")


def slots(line, codes):
    """Start and stop time of each code's slot, sized for the slow corner."""
    unit = COARSE_UNIT if line == "coarse" else FINE_UNIT
    starts, stops = [], []
    time = FIRST_EDGE - CODE_LEAD
    for code in codes:
        length = CODE_LEAD + PULSE + SLOW * (MIN_DELAY + unit * code) + MARGIN
        starts.append(time)
        stops.append(time + length)
        time += length
    return np.array(starts), np.array(stops)


def mismatch_sample():
    return tools.mismatch_sample()


def thermometer(code, bit):
    return 1 if bit < code else 0


def code_source(name, values, times):
    """PWL source for one code bit, inverted, then a kit inverter like the logic's output."""
    levels = [1 - value for value in values]
    points = [f"0 {{vdd*{levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = times[index]
            points.append(f"{start:.6e} {{vdd*{levels[index - 1]}}}")
            points.append(f"{start + 50e-12:.6e} {{vdd*{levels[index]}}}")
    lines = [f"V{name} {name}_src VSS PWL("]
    lines += [f"+ {' '.join(points[index:index + 4])}" for index in range(0, len(points), 4)]
    lines += ["+ )", f"X{name}_drv {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__inv_1"]
    return lines


def pulse_source(name, node, rises, width):
    """One clock pulse per slot through a kit clkbuf_4."""
    points = tools.pwl_points(rises, np.asarray(rises) + width, 40e-12)
    lines = [f"V{name} {name}_src VSS PWL("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t} {v}" for t, v in points[index:index + 4]))
    lines += ["+ )", f"X{name}_buf {name}_src VSS VSS VDD VDD {node} sky130_fd_sc_hd__clkbuf_4"]
    return lines


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(line, codes, options=TRAN_OPTIONS, monitor=True, standin=None):
    """The line deck; with standin, the given subcircuit text takes the coarse line's place."""
    starts, stops = slots(line, codes)
    rises = starts + CODE_LEAD
    # The other line's bits stay low, so they are tied to VSS rather than buffered
    swept = "C" if line == "coarse" else "F"
    coarse_bits = " ".join(f"C{bit}" if swept == "C" else "VSS" for bit in range(CODES - 1, -1, -1))
    fine_bits = " ".join(f"F{bit}" if swept == "F" else "VSS" for bit in range(CODES - 1, -1, -1))

    lines = [tools.deck_preamble(f"{line} line, code sweep"), ""]

    # Supplies and clock
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += pulse_source("clk", "clki", rises, PULSE)

    # Path under test, wired as in the top
    # SCLK is held low and SEL selects the true CKI, so the adjuster passes CKI
    # through its mux and its judgment flop and the monitor's SCLK side stay still.
    lines += [
        "Xrx_in clki cki VDD VSS receiver",
        "Xrx_ref VSS ref VDD VSS receiver",
        "Xadjust cki ref fb VSS judge ckm VDD VSS phase_adjuster",
        "Xjudge_load judge VSS VSS VDD VDD judge_buf sky130_fd_sc_hd__buf_2",
        f"Xcoarse ckm {coarse_bits} coarse_out VDD VSS "
        f"{'coarse_standin' if standin else 'coarse_line'}",
        f"Xfine coarse_out {fine_bits} fine_out VDD VSS fine_line",
        "Xmirror fine_out CLK0 dclk0 VDD VSS output_mirror",
        "Xclk0_load CLK0 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
        "Xrx_fb dclk0 fb VDD VSS receiver",
    ]
    if monitor:
        lines.append("Xmonitor VSS CLK0 mon_early mon_late VDD VSS monitor")

    # Wires, and the detector inputs on REF and FB
    lines += [
        "Cwire_cki        cki        VSS 3f",
        "Cwire_ref        ref        VSS 4f",
        "Cwire_fb         fb         VSS 4f",
        "Cwire_ckm        ckm        VSS 2f",
        "Cwire_coarse_out coarse_out VSS 2f",
        "Cwire_fine_out   fine_out   VSS 2f",
        "Cwire_dclk0      dclk0      VSS 2f",
        "Cdetector_ref    ref        VSS 4f",
        "Cdetector_fb     fb         VSS 4f",
    ]

    # Code bits
    lines.append("")
    for bit in range(CODES):
        lines += code_source(f"{swept}{bit}", [thermometer(code, bit) for code in codes], starts)

    stop = stops[-1]
    cap = f" 0 {standins.STEP_CAP}" if standin else ""
    if standin:
        lines += ["", standin]
    lines += [
        "",
        ".save v(clki) v(CLK0) v(ckm) v(coarse_out)",
        ".control",
        "set num_threads=1",
        f"option {options}",
        f"tran {PRINT_STEP:.3g} {stop:.6e}{cap}",
        f"wrdata {line}.dat v(clki) v(CLK0) v(ckm) v(coarse_out)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts, stops


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def sweep(folder, line, codes, monitor=True, standin=None):
    """Delays in ps at each code, less the first: rise and fall from the receiver input to
    CLK0, and rise and fall across the coarse line alone (ckm to coarse_out)."""
    text, starts, stops = deck(line, codes, monitor=monitor, standin=standin)
    tools.run_ngspice(text, folder, line)
    names = ["clki", "clk0", "ckm", "coarse_out"]
    wave = tools.read_wrdata(f"{folder}/{line}.dat", names)

    vdd = float(np.max(wave["clki"]))
    if vdd < 1.0:
        raise MeasurementError(f"clock input never reaches a logic high ({vdd:.3g} V)")
    edges = {(name, edge): tools.crossings(wave["time"], wave[name], vdd / 2, edge)
             for name in names for edge in ("rise", "fall")}
    delays = {}
    for key, source, sink in (("", "clki", "clk0"), ("line_", "ckm", "coarse_out")):
        delays[key + "rise"] = edge_delays(edges[source, "rise"], edges[sink, "rise"], starts,
                                           stops, edges[sink, "fall"])[1:] * 1e12
        delays[key + "fall"] = edge_delays(edges[source, "fall"], edges[sink, "fall"], starts,
                                           stops)[1:] * 1e12
    return delays


def measure_codes(folder, full=True):
    """Delay in ps from rx_in's input to CLK0 for every coarse code and the fine codes.

    The coarse sweep also gives each code's rise and fall across the coarse line
    alone, which the settling run's stand-in line takes.

    The path runs through the adjuster's mux with SEL low, as in the top. The
    fine line only switches loads, so its sweep runs once, at coarse code 0, and
    the longest delay adds its range to coarse code 31.
    """
    # A mismatch sample (full false) leaves the monitor off CLK0, which saves an
    # eighth of the run. Its few fF beside the 200 fF load only the mirror's
    # output, so they move every code's delay alike and no step or range.
    coarse = sweep(folder, "coarse", schedule("coarse"), monitor=full)
    fine = sweep(folder, "fine", schedule("fine", full), monitor=full)["rise"]
    minimum = common_start(coarse["rise"][0], fine[0], 5.0)
    return {
        "coarse_ps":      coarse["rise"],
        "coarse_fall_ps": coarse["fall"],
        "line_rise_ps":   coarse["line_rise"],
        "line_fall_ps":   coarse["line_fall"],
        "fine_ps":        fine,
        "min_delay_ps":   minimum,
        "max_delay_ps":   coarse["rise"][-1] + fine[-1] - fine[0],
    }


def main():
    # A mismatch sample is judged on the fine range alone, so it skips the inner fine codes
    full = not mismatch_sample()
    codes = measure_codes(tools.work_folder("line"), full)
    fine = codes["fine_ps"]

    if full:
        tools.figure("fine_step_ps", largest_step(fine))
    tools.figure("fine_range_coarse", fine_range_over_coarse([fine], codes["coarse_ps"]))
    tools.figure("range_ns", (codes["max_delay_ps"] - codes["min_delay_ps"]) / 1000)
    tools.figure("coarse4_ps", smallest_shift(codes["coarse_ps"], 4))

    tools.figure("coarse_unit_ps", mean_step(codes["coarse_ps"]))
    if full:
        tools.figure("fine_step_mean_ps", mean_step(fine))
    tools.figure("min_delay_ps", codes["min_delay_ps"])
    return 0


if __name__ == "__main__":
    tools.run_bench(main, "line")

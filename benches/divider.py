#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# divider.py    divide-by-8 through rx_div at both rate ends
# -----------------------------------------------------------------------------

import pathlib

import numpy as np

from benches import spicetools as tools

MeasurementError = tools.MeasurementError

RATIO      = 8
PERIODS    = {"320": 3.125e-9, "800": 1.25e-9}
DUTY       = 0.45
EXTREMES   = (0.40, 0.60)
FIRST_EDGE = 0.5e-9
CYCLES     = 80
SETTLE     = 16
TOLERANCE  = 0.02
WIRE       = "2f"
# Each rate runs at 45% duty from three power-up states: the operating point,
# every qb held at mid-rail, and alternating rails. The duty extremes start
# from the operating point only.
STARTS     = {"op": None, "mid": ("0.5", "0.5", "0.5"), "alternate": ("1", "0", "1")}

# The copy that a delay alone needs
DELAY_COPY = [("op", DUTY)]


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def divides(time, out, in_rises, vdd, ratio=RATIO, settle=SETTLE, tolerance=TOLERANCE):
    """True when every OUT period after settling is ratio input periods with full swing."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    in_rises = np.asarray(in_rises, dtype=float)
    if in_rises.size <= settle + 2 * ratio:
        raise MeasurementError(f"{in_rises.size} input rises, need more than {settle + 2 * ratio}")
    period = float(np.median(np.diff(in_rises)))
    start = in_rises[settle]
    rises = tools.crossings(time, out, 0.5 * vdd, "rise")
    rises = rises[rises > start]
    if rises.size < 3:
        return False
    if np.any(np.abs(np.diff(rises) - ratio * period) > tolerance * period):
        return False
    for first, last in zip(rises[:-1], rises[1:]):
        inside = (time >= first) & (time <= last)
        if out[inside].max() < 0.9 * vdd or out[inside].min() > 0.1 * vdd:
            return False
    return True


def delay(in_rises, out_rises):
    """Mean delay from each OUT rise back to the latest IN rise before it."""
    in_rises = np.asarray(in_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    if in_rises.size == 0 or out_rises.size == 0:
        raise MeasurementError("delay needs IN and OUT rises")
    delays = []
    for rise in out_rises:
        earlier = in_rises[in_rises < rise]
        if earlier.size:
            delays.append(rise - earlier[-1])
    if not delays:
        raise MeasurementError("no OUT rise follows an IN rise")
    return float(np.mean(delays))


def period_ratios(time, out, in_rises, vdd, settle=SETTLE):
    """Each whole OUT period after settling in input periods, and how many whole periods fit.

    The input period is the mean spacing of the input rises after settling. A
    median would pick one side of the time step's alternating interpolation
    error, about 1 ps a period at 800 MHz, which adds up over eight periods.
    """
    time = np.asarray(time, dtype=float)
    in_rises = np.asarray(in_rises, dtype=float)
    if in_rises.size <= settle + 2 * RATIO:
        raise MeasurementError(f"{in_rises.size} input rises, need more than {settle + 2 * RATIO}")
    period = float(np.mean(np.diff(in_rises[settle:])))
    start = in_rises[settle]
    rises = tools.crossings(time, out, 0.5 * vdd, "rise")
    rises = rises[rises > start]
    expected = int((time[-1] - start) // (RATIO * period)) - 1
    return np.diff(rises) / period, expected


def ratio_errors(ratios, expected, ratio=RATIO, tolerance=TOLERANCE):
    """OUT periods that are not `ratio` input periods within tolerance, missing periods included."""
    ratios = np.asarray(ratios, dtype=float)
    if not np.all(np.isfinite(ratios)):
        raise MeasurementError("period ratios hold non-finite values")
    wrong = int(np.count_nonzero(np.abs(ratios - ratio) > tolerance))
    return wrong + max(0, int(expected) - ratios.size)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def copies():
    return [(start, DUTY) for start in STARTS] + [("op", duty) for duty in EXTREMES]


def copy_name(start, duty):
    return f"{start}_{round(100 * duty)}"


def chosen_copies(chosen=None):
    """The given copies, every copy by default; each must be one of copies()."""
    if chosen is None:
        return copies()
    chosen = list(chosen)
    unknown = [copy for copy in chosen if copy not in copies()]
    if not chosen or unknown:
        raise ValueError(f"no such divider copies: {unknown or 'none given'}")
    return chosen


def divider_deck(period, output, chosen=None):
    stop = FIRST_EDGE + CYCLES * period
    chosen = chosen_copies(chosen)
    lines = [f"* divider at {1e-6 / period:.0f} MHz, {len(chosen)} copies over power-up state and duty",
             f".include {tools.header()}", f".include {tools.netlist()}", f".include {tools.kit_cells()}",
             ".options method=trap",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    vectors = []
    for start, duty in chosen:
        name = copy_name(start, duty)
        levels = STARTS[start]
        lines += [tools.clock_source(f"sclk_{name}", f"sclk_{name}", period, duty, FIRST_EDGE, stop),
                  f"Xrx_div_{name} sclk_{name} in_{name} VDD VSS receiver",
                  f"Cwire_in_{name} in_{name} VSS {WIRE}",
                  f"Xdivide_{name} in_{name} out_{name} phase_{name} VDD VSS divider",
                  f"Cwire_phase_{name} phase_{name} VSS {WIRE}",
                  f"Xclk_buf_{name} out_{name} VSS VSS VDD VDD clkdiv_{name} sky130_fd_sc_hd__buf_2"]
        if levels:
            nodes = [f"v(xdivide_{name}.qb{stage})={{{share}*vdd}}" for stage, share in enumerate(levels, 1)]
            lines.append(".ic " + " ".join(nodes))
        vectors += [f"v(in_{name})", f"v(out_{name})"]
    lines += [".control", "set num_threads=1", f"tran {period / 50:.4g} {stop:.6g}",
              f"wrdata {output} {' '.join(vectors)}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def judge_rate(data, vdd, chosen=None):
    """Swing check, period ratios, expected period count and delays of the copies in one run."""
    time, ok, ratios, expected, delays = data["time"], True, [], 0, []
    for start, duty in chosen_copies(chosen):
        name = copy_name(start, duty)
        in_rises = tools.crossings(time, data[f"v(in_{name})"], 0.5 * vdd, "rise")
        out = data[f"v(out_{name})"]
        ok = divides(time, out, in_rises, vdd) and ok
        copy_ratios, copy_expected = period_ratios(time, out, in_rises, vdd)
        ratios.append(copy_ratios)
        expected += copy_expected
        if duty == DUTY:
            out_rises = tools.crossings(time, out, 0.5 * vdd, "rise")
            delays.append(delay(in_rises, out_rises[out_rises > in_rises[SETTLE]]))
    return ok, np.concatenate(ratios), expected, delays


def read_rate(folder, rate, vdd, chosen=None):
    vectors = [f"v({node}_{copy_name(start, duty)})" for start, duty in chosen_copies(chosen)
               for node in ("in", "out")]
    return judge_rate(tools.read_wrdata(pathlib.Path(folder) / f"divider_{rate}.txt", vectors),
                      vdd, chosen)


def run_rate(folder, rate, vdd, chosen=None):
    """One rate's run of the chosen copies, every copy by default. A delay alone
    needs only DELAY_COPY."""
    deck, _ = divider_deck(PERIODS[rate], f"divider_{rate}.txt", chosen)
    tools.run_ngspice(deck, folder, f"divider_{rate}")
    return read_rate(folder, rate, vdd, chosen)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder = tools.work_folder("divider")
    vdd = tools.supply()
    results = {rate: run_rate(folder, rate, vdd) for rate in PERIODS}
    ratios = np.concatenate([result[1] for result in results.values()])
    errors = sum(ratio_errors(result[1], result[2]) for result in results.values())
    if ratios.size == 0:
        raise MeasurementError("no whole CLKDIV period at either rate")

    tools.figure("ratio_errors", errors)
    tools.figure("divide_ratio_min", float(ratios.min()))
    tools.figure("divide_ratio_max", float(ratios.max()))
    tools.figure("divider_ok", 1 if all(result[0] for result in results.values()) else 0)
    tools.figure("divider_delay_ps", 1e12 * float(np.mean(results["320"][3])))


if __name__ == "__main__":
    tools.run_bench(main, "divider")

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# divider.py    divide-by-8 through rx_div at both rate ends
# -----------------------------------------------------------------------------

import sys

import numpy as np

from benches import spicetools as tools

MeasurementError = tools.MeasurementError

RATIO      = 8
PERIODS    = {"320": 3.125e-9, "800": 1.25e-9}
DUTY       = 0.45
FIRST_EDGE = 0.5e-9
CYCLES     = 56
SETTLE     = 16
TOLERANCE  = 0.02
WIRE       = "2f"
# Each rate runs from three power-up states: the operating point, every qb
# held at mid-rail, and alternating rails.
STARTS     = {"op": None, "mid": ("0.5", "0.5", "0.5"), "alternate": ("1", "0", "1")}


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


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def divider_deck(period, output):
    stop = FIRST_EDGE + CYCLES * period
    lines = [f"* divider at {1e-6 / period:.0f} MHz from {len(STARTS)} power-up states",
             f".include {tools.header()}", f".include {tools.netlist()}", f".include {tools.kit_cells()}",
             ".options method=trap",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    vectors = []
    for name, levels in STARTS.items():
        lines += [tools.clock_source(f"sclk_{name}", f"sclk_{name}", period, DUTY, FIRST_EDGE, stop),
                  f"Xrx_div_{name} sclk_{name} in_{name} VDD VSS receiver",
                  f"Cwire_in_{name} in_{name} VSS {WIRE}",
                  f"Xdivide_{name} in_{name} out_{name} VDD VSS divider",
                  f"Xclk_buf_{name} out_{name} VSS VSS VDD VDD clkdiv_{name} sky130_fd_sc_hd__buf_2"]
        if levels:
            nodes = [f"v(xdivide_{name}.qb{stage})={{{share}*vdd}}" for stage, share in enumerate(levels, 1)]
            lines.append(".ic " + " ".join(nodes))
        vectors += [f"v(in_{name})", f"v(out_{name})"]
    lines += [".control", "set num_threads=1", f"tran {period / 50:.4g} {stop:.6g}",
              f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def run_rate(folder, rate, vdd):
    period = PERIODS[rate]
    deck, vectors = divider_deck(period, f"divider_{rate}.txt")
    tools.run_ngspice(deck, folder, f"divider_{rate}")
    data = tools.read_wrdata(folder / f"divider_{rate}.txt", vectors)
    time, ok, delays = data["time"], True, []
    for name in STARTS:
        in_rises = tools.crossings(time, data[f"v(in_{name})"], 0.5 * vdd, "rise")
        out = data[f"v(out_{name})"]
        ok = divides(time, out, in_rises, vdd) and ok
        out_rises = tools.crossings(time, out, 0.5 * vdd, "rise")
        delays.append(delay(in_rises, out_rises[out_rises > in_rises[SETTLE]]))
    return ok, delays


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def corner_vdd():
    for line in open(tools.header()):
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise MeasurementError("the corner header sets no vdd")


def main():
    folder = tools.work_folder("divider")
    vdd = corner_vdd()
    slow_ok, slow_delays = run_rate(folder, "320", vdd)
    fast_ok, _ = run_rate(folder, "800", vdd)
    tools.figure("divider_ok", 1 if slow_ok and fast_ok else 0)
    tools.figure("divider_delay_ps", 1e12 * float(np.mean(slow_delays)))


if __name__ == "__main__":
    try:
        main()
    except (tools.SimulationError, MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)

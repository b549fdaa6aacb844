#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# monitor.py    trip thresholds of the phase-error monitor
# -----------------------------------------------------------------------------

import pathlib
import re
import sys

import numpy as np

from benches import spicetools as tools

MeasurementError = tools.MeasurementError

PERIOD      = 1.25e-9
DUTY        = 0.45
FIRST_EDGE  = 0.5e-9
SETTLE      = 2
SPAN        = 300e-12
COARSE_STEP = 10e-12
RESOLUTION  = 1e-12
REPEAT      = 2
READ_PHASE  = 0.9
EDGE        = 40e-12
WIRE        = "5f"
STEP        = "10p"


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def flag_levels(time, value, instants, vdd):
    """A flag as booleans at the given instants; a level between the rails is an error."""
    instants = np.asarray(instants, dtype=float)
    levels = tools.levels_at(time, value, instants)
    unresolved = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(unresolved):
        raise MeasurementError(f"flag between the rails at {instants[unresolved]}: {levels[unresolved]}")
    return levels > 0.5 * vdd


def edge_errors(sclk_rises, clk0_rises, slots, period):
    """CLK0 rise minus SCLK rise for the SCLK edge in each slot; positive means CLK0 is late."""
    sclk_rises = np.asarray(sclk_rises, dtype=float)
    clk0_rises = np.asarray(clk0_rises, dtype=float)
    errors = []
    for start in np.asarray(slots, dtype=float):
        own = sclk_rises[(sclk_rises >= start) & (sclk_rises < start + period)]
        if own.size != 1:
            raise MeasurementError(f"{own.size} SCLK rises in the slot at {start:.4g} s, need one")
        if clk0_rises.size == 0:
            raise MeasurementError("no CLK0 rise")
        nearest = clk0_rises[np.argmin(np.abs(clk0_rises - own[0]))]
        if abs(nearest - own[0]) > 0.4 * period:
            raise MeasurementError(f"no CLK0 rise within 0.4 period of the SCLK rise at {own[0]:.4g} s")
        errors.append(nearest - own[0])
    return np.array(errors)


def trip_bracket(magnitudes, tripped):
    """The largest clear error below the smallest tripped one, from errors in any order."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    tripped = np.asarray(tripped, dtype=bool)
    if magnitudes.size == 0 or magnitudes.shape != tripped.shape:
        raise MeasurementError("a bracket needs equal, non-empty error and flag arrays")
    order = np.argsort(magnitudes)
    magnitudes, tripped = magnitudes[order], tripped[order]
    if tripped[0] or not tripped[-1]:
        raise MeasurementError("the sweep must start clear and end tripped")
    if np.count_nonzero(np.diff(tripped.astype(int))) != 1:
        raise MeasurementError(f"the flag switches more than once: {tripped.astype(int)}")
    first = int(np.argmax(tripped))
    return magnitudes[first - 1], magnitudes[first]


def bisect_trips(decide, clear, tripped, resolution, measured_clear=None, measured_tripped=None):
    """Trip errors between a clear and a tripped error for each entry, halving until resolution.

    decide(errors) returns the flags and the errors measured at the monitor's
    pins. The result is the midpoint of the last bracket in measured error, so
    the clock buffers' own skew drops out. The measured errors of the first
    bracket default to the given ones.
    """
    clear = np.array(clear, dtype=float, ndmin=1)
    tripped = np.array(tripped, dtype=float, ndmin=1)
    if clear.shape != tripped.shape or np.any(tripped <= clear) or resolution <= 0:
        raise ValueError("bisection needs clear < tripped for every entry and a positive resolution")
    measured_clear = clear.copy() if measured_clear is None else np.array(measured_clear, dtype=float, ndmin=1)
    measured_tripped = tripped.copy() if measured_tripped is None else np.array(measured_tripped, dtype=float, ndmin=1)
    if measured_clear.shape != clear.shape or measured_tripped.shape != clear.shape:
        raise ValueError("measured errors must match the bracket's shape")

    while np.max(tripped - clear) > resolution:
        middle = 0.5 * (clear + tripped)
        flags, measured = decide(middle)
        flags = np.asarray(flags, dtype=bool)
        measured = np.asarray(measured, dtype=float)
        if flags.shape != clear.shape or measured.shape != clear.shape:
            raise MeasurementError("decide returned the wrong number of flags or errors")
        clear = np.where(flags, clear, middle)
        tripped = np.where(flags, middle, tripped)
        measured_clear = np.where(flags, measured_clear, measured)
        measured_tripped = np.where(flags, measured, measured_tripped)
    return 0.5 * (measured_clear + measured_tripped)


def summary(early_ps, late_ps):
    """The judged figures from the two trip thresholds, both positive, in ps."""
    values = np.array([early_ps, late_ps], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"trip thresholds must be positive and finite: {values}")
    return {"trip_min_ps": float(values.min()), "trip_max_ps": float(values.max()),
            "trip_early_ps": float(early_ps), "trip_late_ps": float(late_ps)}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def vdd_of(header_path):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header_path).read_text(), re.I | re.M)
    if not found:
        raise MeasurementError(f"no .param vdd in {header_path}")
    return float(found[-1])


def clk0_source(offsets):
    """CLK0 through a kit clkbuf_4, its rise moved by its own offset in each SCLK cycle."""
    rises = FIRST_EDGE + PERIOD * np.arange(len(offsets)) + np.asarray(offsets, dtype=float)
    points = tools.pwl_points(rises, rises + DUTY * PERIOD, EDGE)
    body = " ".join(f"{time} {value}" for time, value in points)
    return "\n".join([f"Vclk0 clk0_src VSS PWL({body})",
                      "Xclk0_buf clk0_src VSS VSS VDD VDD clk0 sky130_fd_sc_hd__clkbuf_4"])


def monitor_deck(offsets, output):
    stop = FIRST_EDGE + len(offsets) * PERIOD
    lines = [f"* monitor trip search, {len(offsets)} SCLK cycles",
             f".include {tools.header()}", f".include {tools.netlist()}", f".include {tools.kit_cells()}",
             ".options method=trap",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             tools.clock_source("sclk", "sclk", PERIOD, DUTY, FIRST_EDGE, stop, rise=EDGE),
             clk0_source(offsets),
             f"Cwire_sclk sclk VSS {WIRE}",
             f"Cwire_clk0 clk0 VSS {WIRE}",
             "Xmonitor sclk clk0 early late VDD VSS monitor",
             "Xearly_load early VSS VSS VDD VDD early_buf sky130_fd_sc_hd__buf_2",
             "Xlate_load late VSS VSS VDD VDD late_buf sky130_fd_sc_hd__buf_2",
             ".control", "set num_threads=1", f"tran {STEP} {stop:.6e}",
             f"wrdata {output} v(sclk) v(clk0) v(early) v(late)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Monitor:
    """Runs the monitor through a list of CLK0 offsets, one SCLK cycle each."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd_of(tools.header())
        self.runs = 0

    def sweep(self, offsets, judged=None):
        """Errors at the pins, and the EARLY and LATE flags, of the judged offsets (default all).

        The first offset is held for SETTLE more cycles ahead of the list.
        """
        offsets = np.asarray(offsets, dtype=float)
        judged = np.arange(offsets.size) if judged is None else np.asarray(judged, dtype=int)
        cycles = SETTLE + judged
        name = f"run{self.runs:02d}"
        self.runs += 1
        deck = monitor_deck(np.concatenate([np.full(SETTLE, offsets[0]), offsets]), f"{name}.txt")
        tools.run_ngspice(deck, self.folder, name)
        vectors = ["v(sclk)", "v(clk0)", "v(early)", "v(late)"]
        data = tools.read_wrdata(self.folder / f"{name}.txt", vectors)
        time, level = data["time"], 0.5 * self.vdd

        slots = FIRST_EDGE - 0.25 * PERIOD + PERIOD * cycles
        errors = edge_errors(tools.crossings(time, data["v(sclk)"], level, "rise"),
                             tools.crossings(time, data["v(clk0)"], level, "rise"), slots, PERIOD)
        # Read the flags late in the cycle, after the flop's clock has fallen. A decision
        # taken within a fraction of a ps of the trip needs several hundred ps to resolve.
        instants = FIRST_EDGE + PERIOD * (cycles + READ_PHASE)
        early = flag_levels(time, data["v(early)"], instants, self.vdd)
        late = flag_levels(time, data["v(late)"], instants, self.vdd)
        return errors, early, late

    def decide(self, magnitudes):
        """Flags and measured errors for an early and a late error, each held for REPEAT cycles."""
        early_error, late_error = np.asarray(magnitudes, dtype=float)
        offsets = np.repeat([-early_error, late_error], REPEAT)
        errors, early, late = self.sweep(offsets, [REPEAT - 1, 2 * REPEAT - 1])
        return np.array([early[0], late[1]]), np.array([-errors[0], errors[1]])


def measure_trips(folder):
    """Early and late trip thresholds at this corner, in ps of CLK0 error, with their smaller and larger.

    Keys: trip_early_ps, trip_late_ps, trip_min_ps, trip_max_ps.
    """
    monitor = Monitor(folder)
    offsets = COARSE_STEP * np.arange(-round(SPAN / COARSE_STEP), round(SPAN / COARSE_STEP) + 1)
    errors, early, late = monitor.sweep(offsets)
    if np.any(late[errors < 0]) or np.any(early[errors > 0]):
        raise MeasurementError("a flag is set on the wrong side of zero error")

    brackets, measured = [], []
    for side, flags, sign in ((errors < 0, early, -1.0), (errors > 0, late, 1.0)):
        brackets.append(trip_bracket(sign * offsets[side], flags[side]))
        measured.append(trip_bracket(sign * errors[side], flags[side]))
    clear, tripped = np.transpose(brackets)
    measured_clear, measured_tripped = np.transpose(measured)

    trips = bisect_trips(monitor.decide, clear, tripped, RESOLUTION, measured_clear, measured_tripped)
    return summary(1e12 * trips[0], 1e12 * trips[1])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    trips = measure_trips(tools.work_folder("monitor"))
    for name in ("trip_min_ps", "trip_max_ps", "trip_early_ps", "trip_late_ps"):
        tools.figure(name, trips[name])


if __name__ == "__main__":
    try:
        main()
    except (tools.SimulationError, MeasurementError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# monitor.py    trip thresholds of the phase-error monitor
# -----------------------------------------------------------------------------

import pathlib

import numpy as np

from benches import spicetools as tools

MeasurementError = tools.MeasurementError

PERIOD      = 1.25e-9
DUTY        = 0.45
FIRST_EDGE  = 0.5e-9
SETTLE      = 2
SPAN        = 300e-12
COARSE_STEP = 16e-12
RESOLUTION  = 1e-12
REACH       = 32e-12
REPEAT      = 2
READ_PHASE  = 0.9
EDGE        = 40e-12
WIRE        = "5f"
STEP        = "10p"

# The CLK0 source leads SCLK's by about the mirror's delay into its 200 fF,
# so a zero offset lands near zero error at the pins.
MIRROR_LEAD = 190e-12

# Every run first sweeps a window around the typical trips (in programmed
# offset) and falls back to the whole span when the window misses.
TYPICAL_TRIPS = (120e-12, 110e-12)
WINDOW        = 48e-12
WINDOW_STEP   = 8e-12

# SCLK drivers at the middle and both ends of the pin's edge range
SCLK_BUFFERS = {"middle": "sky130_fd_sc_hd__clkbuf_4",
                "slow":   "sky130_fd_sc_hd__clkbuf_2",
                "fast":   "sky130_fd_sc_hd__clkbuf_16"}

# The ends sweep a narrower window around the middle's trips in programmed
# offset. It must reach 40 ps, because the slow end moved a mismatch sample's
# late trip 27 ps from the middle's, and a window that misses reruns the span.
END_WINDOW = 40e-12
ENDS       = ("slow", "fast")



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


def flag_raised(time, value, instants, vdd):
    """A flag as booleans at the given instants, where anything not clearly low counts as raised."""
    return tools.levels_at(time, value, instants) > 0.2 * vdd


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


def bisect_trips(decide, clear, tripped, resolution, measured_clear=None, measured_tripped=None,
                 reach=None):
    """Trip errors between a clear and a tripped error for each entry, halving until resolution.

    decide(errors) returns the flags and the errors measured at the monitor's
    pins. The result is the midpoint of the last bracket in measured error, so
    the clock buffers' own skew drops out. The measured errors of the first
    bracket default to the given ones. An end that decide contradicts moves
    outward in doubling steps, at most reach (default REACH) from where it began.
    """
    clear = np.array(clear, dtype=float, ndmin=1)
    tripped = np.array(tripped, dtype=float, ndmin=1)
    if clear.shape != tripped.shape or np.any(tripped <= clear) or resolution <= 0:
        raise ValueError("bisection needs clear < tripped for every entry and a positive resolution")
    measured_clear = clear.copy() if measured_clear is None else np.array(measured_clear, dtype=float, ndmin=1)
    measured_tripped = tripped.copy() if measured_tripped is None else np.array(measured_tripped, dtype=float, ndmin=1)
    if measured_clear.shape != clear.shape or measured_tripped.shape != clear.shape:
        raise ValueError("measured errors must match the bracket's shape")
    reach = REACH if reach is None else reach
    lowest, highest = clear - reach, tripped + reach

    def checked(errors):
        flags, measured = decide(errors)
        flags = np.asarray(flags, dtype=bool)
        measured = np.asarray(measured, dtype=float)
        if flags.shape != clear.shape or measured.shape != clear.shape:
            raise MeasurementError("decide returned the wrong number of flags or errors")
        return flags, measured

    seen_trip = np.zeros(clear.shape, dtype=bool)
    seen_clear = np.zeros(clear.shape, dtype=bool)
    widening = np.full(clear.shape, 2 * resolution)
    while True:
        while np.max(tripped - clear) > resolution:
            middle = 0.5 * (clear + tripped)
            flags, measured = checked(middle)
            seen_trip |= flags
            seen_clear |= ~flags
            clear = np.where(flags, clear, middle)
            tripped = np.where(flags, middle, tripped)
            measured_clear = np.where(flags, measured_clear, measured)
            measured_tripped = np.where(flags, measured, measured_tripped)

        # An entry whose midpoints all came out the same way rests on an end that
        # was never decided here, so that end is run once more, one resolution
        # outside the bracket. The flop keeps its state on a marginal decision,
        # so a sweep that reached an end from the other side can disagree with
        # decide there by several ps.
        confirm_trip = ~seen_trip
        confirm_clear = ~seen_clear & ~confirm_trip
        if not np.any(confirm_trip | confirm_clear):
            return 0.5 * (measured_clear + measured_tripped)
        probes = np.where(confirm_trip, tripped + resolution, clear - resolution)
        flags, measured = checked(probes)
        never = confirm_trip & ~flags
        always = confirm_clear & flags
        seen_trip |= confirm_trip & flags
        seen_clear |= confirm_clear & ~flags

        # The contradicted end becomes the far end of a wider bracket.
        far_trip = tripped + widening
        far_clear = clear - widening
        if np.any(never & (far_trip > highest)):
            raise MeasurementError(f"the bracket never trips, not even at {probes[never]}")
        if np.any(always & (far_clear < lowest)):
            raise MeasurementError(f"the bracket trips already at {probes[always]}")
        shift = measured - probes
        clear = np.where(never, probes, np.where(always, far_clear, clear))
        measured_clear = np.where(never, measured, np.where(always, far_clear + shift, measured_clear))
        tripped = np.where(always, probes, np.where(never, far_trip, tripped))
        measured_tripped = np.where(always, measured, np.where(never, far_trip + shift, measured_tripped))
        seen_trip &= ~never
        seen_clear &= ~always
        widening = np.where(never | always, 2 * widening, widening)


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

def sclk_source(buffer, stop):
    """SCLK through the given kit clock buffer."""
    if buffer not in SCLK_BUFFERS.values():
        raise ValueError(f"unknown SCLK buffer {buffer}")
    rises, falls = tools.edge_times(PERIOD, DUTY, FIRST_EDGE, stop)
    body = " ".join(f"{time} {value}" for time, value in tools.pwl_points(rises, falls, EDGE))
    return "\n".join([f"Vsclk sclk_src VSS PWL({body})",
                      f"Xsclk_buf sclk_src VSS VSS VDD VDD sclk {buffer}"])


def clk0_source(offsets):
    """The mirror's input through a kit clkbuf_4, its rise moved by its own offset in each SCLK cycle."""
    offsets = np.asarray(offsets, dtype=float)
    rises = FIRST_EDGE - MIRROR_LEAD + PERIOD * np.arange(offsets.size) + offsets
    points = tools.pwl_points(rises, rises + DUTY * PERIOD, EDGE)
    body = " ".join(f"{time} {value}" for time, value in points)
    return "\n".join([f"Vclk0 clk0_src VSS PWL({body})",
                      "Xclk0_buf clk0_src VSS VSS VDD VDD fine_out sky130_fd_sc_hd__clkbuf_4"])


def monitor_deck(offsets, output, buffer=SCLK_BUFFERS["middle"]):
    stop = FIRST_EDGE + len(offsets) * PERIOD
    lines = [f"* monitor trip search, {len(offsets)} SCLK cycles",
             f".include {tools.header()}", f".include {tools.netlist()}", f".include {tools.kit_cells()}",
             ".options method=trap",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             "",
             "* SCLK and its other receivers",
             sclk_source(buffer, stop),
             f"Cwire_sclk sclk VSS {WIRE}",
             "Xrx_ref sclk ref VDD VSS receiver",
             "Xrx_div sclk sclk_div VDD VSS receiver",
             "Cwire_ref ref VSS 4f",
             "Cref_inputs ref VSS 6f",
             "Cwire_sclk_div sclk_div VSS 2f",
             "Cdivider_input sclk_div VSS 2f",
             "",
             "* CLK0 from the output mirror",
             clk0_source(offsets),
             "Cwire_fine_out fine_out VSS 2f",
             "Xmirror fine_out clk0 dclk0 VDD VSS output_mirror",
             "Xclk0_load clk0 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
             f"Cwire_clk0 clk0 VSS {WIRE}",
             "Cwire_dclk0 dclk0 VSS 2f",
             "Xrx_fb dclk0 fb VDD VSS receiver",
             "Cwire_fb fb VSS 4f",
             "Cfb_inputs fb VSS 6f",
             "",
             "* monitor and its flag loads",
             "Xmonitor sclk clk0 early late VDD VSS monitor",
             "Xearly_load early VSS VSS VDD VDD early_buf sky130_fd_sc_hd__buf_2",
             "Xlate_load late VSS VSS VDD VDD late_buf sky130_fd_sc_hd__buf_2",
             "",
             ".control", "set num_threads=1", f"tran {STEP} {stop:.6e}",
             f"wrdata {output} v(sclk) v(clk0) v(early) v(late)", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Monitor:
    """Runs the monitor through a list of CLK0 offsets, one SCLK cycle each."""

    def __init__(self, folder, buffer=SCLK_BUFFERS["middle"]):
        self.folder = pathlib.Path(folder)
        self.buffer = buffer
        self.vdd = tools.supply()
        self.runs = 0

    def sweep(self, offsets, judged=None, read=flag_levels, lead=None):
        """Errors at the pins, and the EARLY and LATE flags, of the judged offsets (default all).

        SETTLE more cycles at the lead offset (default the first) go ahead of the list.
        """
        offsets = np.asarray(offsets, dtype=float)
        judged = np.arange(offsets.size) if judged is None else np.asarray(judged, dtype=int)
        lead = offsets[0] if lead is None else lead
        cycles = SETTLE + judged
        name = f"run{self.runs:02d}"
        self.runs += 1
        deck = monitor_deck(np.concatenate([np.full(SETTLE, lead), offsets]), f"{name}.txt",
                            self.buffer)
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
        early = read(time, data["v(early)"], instants, self.vdd)
        late = read(time, data["v(late)"], instants, self.vdd)
        return errors, early, late

    def decide(self, magnitudes):
        """Flags and measured errors for an early and a late error, each held for REPEAT cycles."""
        early_error, late_error = np.asarray(magnitudes, dtype=float)
        offsets = np.repeat([-early_error, late_error], REPEAT)
        # Within about a ps of the trip a flag can alternate from cycle to cycle
        # and still be switching when it is read. That counts as raised, so the
        # trip is the first error that raises the flag at all. The flop keeps
        # its state on a marginal decision, so both flags start clear, at zero error.
        errors, early, late = self.sweep(offsets, [REPEAT - 1, 2 * REPEAT - 1], flag_raised, lead=0.0)
        return np.array([early[0], late[1]]), np.array([-errors[0], errors[1]])


def brackets(offsets, errors, early, late):
    """Trip brackets of both sides, in programmed offset and in measured error."""
    if np.any(late[errors < 0]) or np.any(early[errors > 0]):
        raise MeasurementError("a flag is set on the wrong side of zero error")
    programmed, measured = [], []
    for side, flags, sign in ((errors < 0, early, -1.0), (errors > 0, late, 1.0)):
        programmed.append(trip_bracket(sign * offsets[side], flags[side]))
        measured.append(trip_bracket(sign * errors[side], flags[side]))
    return np.transpose(programmed), np.transpose(measured)


def straddles(errors, early, late):
    """True when each side of a sweep holds a clear error below a tripped one."""
    for side, flags in ((errors < 0, early), (errors > 0, late)):
        order = np.argsort(np.abs(errors[side]))
        flags = flags[side][order]
        if flags.size < 2 or flags[0] or not flags[-1]:
            return False
    return True


def outward_sweep(monitor, early_errors, late_errors):
    """Both sides in one run, each from its smallest error out, as a growing error
    reaches the flop in service. The first late offset is run twice and read the second time."""
    early_offsets = -np.asarray(early_errors, dtype=float)
    late_offsets = np.asarray(late_errors, dtype=float)
    offsets = np.concatenate([early_offsets, late_offsets[:1], late_offsets])
    judged = np.delete(np.arange(offsets.size), early_offsets.size)
    return (np.delete(offsets, early_offsets.size),) + monitor.sweep(offsets, judged)


def span_sweep(monitor):
    errors = COARSE_STEP * np.arange(1, round(SPAN / COARSE_STEP) + 1)
    return outward_sweep(monitor, errors, errors)


def window_sweep(monitor, centre=TYPICAL_TRIPS, window=WINDOW):
    around = np.arange(-window, window + 0.5 * WINDOW_STEP, WINDOW_STEP)
    return outward_sweep(monitor, centre[0] + around, centre[1] + around)


def search(monitor, centre, window):
    """Early and late trips in measured error, and the same trips in programmed offset."""
    offsets, errors, early, late = window_sweep(monitor, centre, window)
    if not straddles(errors, early, late):
        offsets, errors, early, late = span_sweep(monitor)
    (clear, tripped), (measured_clear, measured_tripped) = brackets(offsets, errors, early, late)
    trips = bisect_trips(monitor.decide, clear, tripped, RESOLUTION, measured_clear, measured_tripped)
    return trips, trips - 0.5 * (measured_clear + measured_tripped) + 0.5 * (clear + tripped)


def measure_trips(folder, sample=None):
    """Early and late trip thresholds at this corner, in ps of CLK0 error, with their smaller and larger.

    Keys: trip_early_ps, trip_late_ps, trip_min_ps, trip_max_ps. SCLK comes
    through the middle buffer. Nominal runs and mismatch samples search alike,
    so sample is accepted for the callers and no longer changes the search.
    """
    trips, _ = search(Monitor(folder), TYPICAL_TRIPS, WINDOW)
    return summary(1e12 * trips[0], 1e12 * trips[1])


def measure_ends(folder, ends=ENDS):
    """Trips of the middle and the given ends of the SCLK edge range, and the worst over them.

    Keys: trip_min_ps and trip_max_ps over every end run, and trip_early_ps,
    trip_late_ps, trip_min_ps and trip_max_ps of each, prefixed by its name.
    """
    trips, programmed = search(Monitor(folder), TYPICAL_TRIPS, WINDOW)
    results = {"middle": trips}
    for end in ends:
        monitor = Monitor(pathlib.Path(folder) / end, SCLK_BUFFERS[end])
        results[end] = search(monitor, programmed, END_WINDOW)[0]
    return worst_over(results, ends)


def worst_over(results, ends=ENDS):
    """The judged figures over the middle and the given ends, and each one's own, from trips in seconds."""
    names = ["middle", *ends]
    if set(results) != set(names) or not set(ends) <= set(ENDS):
        raise MeasurementError(f"trips of {sorted(results)}, need {sorted(names)}")
    figures, lowest, highest = {}, [], []
    for end in names:
        own = summary(1e12 * results[end][0], 1e12 * results[end][1])
        figures.update({f"{end}_{name}": value for name, value in own.items()})
        lowest.append(own["trip_min_ps"])
        highest.append(own["trip_max_ps"])
    figures["trip_min_ps"] = min(lowest)
    figures["trip_max_ps"] = max(highest)
    return figures


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    # Mismatch samples run both ends too: the slow end lowers the early trip and
    # the fast end the late one.
    folder = tools.work_folder("monitor")
    trips = measure_ends(folder)
    for name in ("trip_min_ps", "trip_max_ps"):
        tools.figure(name, trips[name])
    for end in ("middle", *ENDS):
        for name in ("trip_early_ps", "trip_late_ps"):
            tools.figure(f"{end}_{name}", trips[f"{end}_{name}"])


if __name__ == "__main__":
    tools.run_bench(main, "monitor")

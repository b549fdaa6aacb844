# -----------------------------------------------------------------------------
# loopmeasure.py    figures of the closed-loop transistor run
# -----------------------------------------------------------------------------

import numpy as np

from benches.spicetools import MeasurementError, crossings


def first_time(time, flag, after=-np.inf):
    """Time at which a boolean trace is first true at or after `after`, or None."""
    time = np.asarray(time)
    flag = np.asarray(flag, dtype=bool)
    if time.shape != flag.shape or time.size == 0:
        raise MeasurementError("trace and time differ in length or are empty")
    index = np.nonzero(flag & (time >= after))[0]
    return float(time[index[0]]) if index.size else None


def held(time, flag, start, stop):
    """True when the flag is set over the whole of [start, stop]."""
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError("no trace samples inside the window")
    return bool(np.all(np.asarray(flag, dtype=bool)[inside]))


def edge_offsets(reference, signal, start, stop, period):
    """Signal edge minus the nearest reference edge, for reference edges in the window."""
    reference = np.asarray(reference, dtype=float)
    signal = np.asarray(signal, dtype=float)
    chosen = reference[(reference >= start) & (reference <= stop)]
    if chosen.size < 2 or signal.size == 0:
        raise MeasurementError("too few edges inside the window")
    index = np.clip(np.searchsorted(signal, chosen), 1, signal.size - 1)
    before, after = signal[index - 1], signal[index]
    nearest = np.where(np.abs(before - chosen) <= np.abs(after - chosen), before, after)
    offsets = nearest - chosen
    if np.any(np.abs(offsets) > period / 2):
        raise MeasurementError("an edge has no partner within half a period")
    return offsets


def static_error(offsets, detector_mismatch=0.0):
    """Mean offset plus half the peak-to-peak dither, plus the detector's mismatch offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("static error needs at least two finite offsets")
    mean = float(np.mean(offsets))
    dither = float(np.ptp(offsets))
    return abs(mean) + dither / 2 + abs(detector_mismatch), mean, dither


def runt_pulses(time, value, level_low, level_high, period, start=-np.inf):
    """Pulses after `start` narrower than a fifth of a period, or excursions that miss a rail."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    time, value = time[keep], value[keep]
    middle = (level_low + level_high) / 2
    edges = np.sort(np.concatenate([crossings(time, value, middle, "rise"),
                                    crossings(time, value, middle, "fall")]))
    narrow = int(np.sum(np.diff(edges) < period / 5)) if edges.size > 1 else 0

    zone = np.where(value < level_low, 0, np.where(value > level_high, 2, 1))
    settled = np.nonzero(zone != 1)[0]
    returned = zone[settled][1:] == zone[settled][:-1]
    detoured = np.diff(settled) > 1
    partial = int(np.sum(returned & detoured))
    return narrow + partial


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop]; the source current is negative when it delivers."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 2:
        raise MeasurementError("power window holds too few samples")
    energy = np.trapezoid(-current[inside] * vdd, time[inside])
    return energy / (time[inside][-1] - time[inside][0])


def per_cycle(time, trace, edges):
    """Values of a trace just before each given edge time."""
    time = np.asarray(time, dtype=float)
    index = np.searchsorted(time, np.asarray(edges, dtype=float)) - 1
    if np.any(index < 0):
        raise MeasurementError("an edge lies before the trace starts")
    return np.asarray(trace)[index]

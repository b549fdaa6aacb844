# -----------------------------------------------------------------------------
# loopmeasure.py    figures of the closed-loop transistor run
# -----------------------------------------------------------------------------

import numpy as np

from benches.spicetools import MeasurementError, crossings, levels_at


def first_time(time, flag, after=-np.inf):
    """Time at which a boolean trace is first true at or after `after`, or None."""
    time = np.asarray(time)
    flag = np.asarray(flag, dtype=bool)
    if time.shape != flag.shape or time.size == 0:
        raise MeasurementError("trace and time differ in length or are empty")
    index = np.nonzero(flag & (time >= after))[0]
    return float(time[index[0]]) if index.size else None


def _trace(time, flag):
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=bool)
    if time.shape != flag.shape or time.size == 0:
        raise MeasurementError("trace and time differ in length or are empty")
    return time, flag


def held(time, flag, start, stop):
    """True when the flag is set over the whole of [start, stop]."""
    time, flag = _trace(time, flag)
    if stop <= start:
        raise MeasurementError("the window ends before it starts")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("the trace does not cover the window")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError("no trace samples inside the window")
    return bool(np.all(flag[inside]))


def held_lock(time, flag, after, hold):
    """First time at or after `after` that a flag is set, where it then stays set for
    `hold`; None where it never rises, drops within `hold` or the trace ends first."""
    time, flag = _trace(time, flag)
    rise = first_time(time, flag, after)
    if rise is None or time[-1] < rise + hold:
        return None
    return rise if held(time, flag, rise, rise + hold) else None


def raised_after(time, flag, event):
    """First time after `event` that a flag rises, if it was low just before the event.

    None where the flag was already high at the event or never rises after it.
    """
    time, flag = _trace(time, flag)
    before = np.nonzero(time < event)[0]
    if before.size == 0 or time[-1] <= event:
        raise MeasurementError("the trace does not span the event")
    if flag[before[-1]]:
        return None
    index = np.nonzero(flag & (time >= event))[0]
    return float(time[index[0]]) if index.size else None


def starting_offset(time, codes, preset, sclk, clk0, settle, period):
    """Mean CLK0 rise less the nearest SCLK rise while the preset codes stand (s).

    codes holds one (coarse, fine, sel) row per trace sample. The span runs from
    `settle` after the preset codes first appear to the next code change, so that
    every CLK0 edge in it entered the line with the preset codes.
    """
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 2 or codes.shape != (time.size, 3):
        raise MeasurementError("codes need one (coarse, fine, sel) row per sample")
    match = np.all(codes == np.asarray(preset, dtype=int), axis=1)
    first = np.nonzero(match)[0]
    if first.size == 0:
        raise MeasurementError(f"the preset codes {tuple(preset)} never appear")
    later = np.nonzero(~match[first[0]:])[0]
    if later.size == 0:
        raise MeasurementError("the codes never leave the preset")
    start = time[first[0]] + settle
    stop = time[first[0] + later[0]]
    clk0 = np.asarray(clk0, dtype=float)
    chosen = clk0[(clk0 >= start) & (clk0 <= stop)]
    if chosen.size < 2:
        raise MeasurementError("fewer than two CLK0 edges while the preset codes stand")
    sclk_less_clk0 = edge_offsets(chosen, sclk, -np.inf, np.inf, period)
    return -float(np.mean(sclk_less_clk0))


def offset_at_codes(time, codes, target, sclk, clk0, start, stop, settle, period):
    """Mean CLK0 rise less the nearest SCLK rise (s), over the CLK0 rises in
    [start, stop] before which the codes stood at target for `settle`."""
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 2 or codes.shape != (time.size, 3):
        raise MeasurementError("codes need one (coarse, fine, sel) row per sample")
    match = np.all(codes == np.asarray(target, dtype=int), axis=1)
    clk0 = np.asarray(clk0, dtype=float)
    chosen = []
    for edge in clk0[(clk0 >= start) & (clk0 <= stop)]:
        inside = (time >= edge - settle) & (time <= edge)
        if time[0] <= edge - settle and inside.any() and match[inside].all():
            chosen.append(edge)
    if len(chosen) < 2:
        raise MeasurementError(f"fewer than two CLK0 edges after the codes {tuple(target)} "
                               "have stood")
    sclk_less_clk0 = edge_offsets(np.array(chosen), sclk, -np.inf, np.inf, period)
    return -float(np.mean(sclk_less_clk0))


def tracking_state(code_ps, early, interval):
    """Decision phase and votes of a tracking loop after the last of a run of CLKDIV edges.

    code_ps holds the delay-equivalent code after each edge and early EARLY as
    sampled at each edge. Every decision clears the controller's age, and two
    agreeing decisions make a move, so decisions fall every `interval` edges from
    the last move, each taking the EARLY sampled on the edge before it. Returns
    (age, previous vote, previous move, last EARLY), votes +1 for more delay.
    """
    code_ps = np.asarray(code_ps, dtype=float)
    early = np.asarray(early, dtype=bool)
    if code_ps.ndim != 1 or code_ps.shape != early.shape or code_ps.size < 2:
        raise MeasurementError("codes and EARLY need one value per edge, two edges or more")
    if not np.all(np.isfinite(code_ps)):
        raise MeasurementError("the code trajectory holds a value that is not finite")
    if interval < 1:
        raise MeasurementError(f"no decision interval of {interval}")
    moves = np.nonzero(np.diff(code_ps))[0] + 1
    if moves.size == 0:
        raise MeasurementError("no code move in the edges given, so the decision phase "
                               "cannot be read")
    last = int(moves[-1])
    since = code_ps.size - 1 - last
    decisions = [last + interval * count for count in range(1, since // interval + 1)]
    vote = None
    if decisions:
        vote = 1 if early[decisions[-1] - 1] else -1
    move = 1 if code_ps[last] > code_ps[last - 1] else -1
    return since % interval, vote, move, int(early[-1])


def first_move(time, codes, preset):
    """Direction of the first code change after the preset codes appear: +1 for more delay.

    A fine change gives the direction while the coarse code stays; a coarse change
    gives it otherwise. None where the codes never leave the preset.
    """
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 2 or codes.shape != (time.size, 3):
        raise MeasurementError("codes need one (coarse, fine, sel) row per sample")
    preset = np.asarray(preset, dtype=int)
    match = np.all(codes == preset, axis=1)
    first = np.nonzero(match)[0]
    if first.size == 0:
        raise MeasurementError(f"the preset codes {tuple(preset)} never appear")
    later = np.nonzero(~match[first[0]:])[0]
    if later.size == 0:
        return None
    coarse, fine, sel = codes[first[0] + later[0]]
    if sel != preset[2]:
        raise MeasurementError("SEL changes on the first move, so its direction is not a code step")
    change = coarse - preset[0] if coarse != preset[0] else fine - preset[1]
    return int(np.sign(change))


def division_errors(reference, divided, ratio, least):
    """Periods of the divided clock that do not hold exactly `ratio` reference rises."""
    reference = np.sort(np.asarray(reference, dtype=float))
    divided = np.sort(np.asarray(divided, dtype=float))
    if divided.size < least + 1:
        raise MeasurementError(f"{max(divided.size - 1, 0)} divided periods, need {least}")
    # The last divided rise may end the run before the next reference rise, so the
    # reference need only reach the start of the last period.
    if reference.size == 0 or reference[0] > divided[0] or reference[-1] < divided[-2]:
        raise MeasurementError("the reference edges do not span the divided clock")
    counts = np.diff(np.searchsorted(reference, divided, side="left"))
    return int(np.count_nonzero(counts != ratio))


# -----------------------------------------------------------------------------
# Open-loop deck
# -----------------------------------------------------------------------------
def ordered_delays(inputs, outputs, limit):
    """Each input rise to the output rise of the same order after the first input.

    The last output may still be missing at the end of the run. Any other missing
    or extra output edge, or a delay outside (0, limit), fails.
    """
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.sort(np.asarray(outputs, dtype=float))
    if inputs.size < 2:
        raise MeasurementError("fewer than two input edges")
    outputs = outputs[outputs > inputs[0]]
    if outputs.size not in (inputs.size - 1, inputs.size):
        raise MeasurementError(f"{outputs.size} output edges for {inputs.size} input edges")
    delays = outputs - inputs[:outputs.size]
    if np.any(delays <= 0) or np.any(delays >= limit):
        raise MeasurementError("an output edge lies outside its input's slot")
    return delays


def pulse_widths(rises, falls, limit):
    """Each rise to the first fall after it, which must come within limit."""
    rises = np.asarray(rises, dtype=float)
    falls = np.sort(np.asarray(falls, dtype=float))
    if rises.size == 0:
        raise MeasurementError("no rising edges")
    index = np.searchsorted(falls, rises, side="right")
    if np.any(index >= falls.size):
        raise MeasurementError("a pulse has no falling edge")
    widths = falls[index] - rises
    if np.any(widths >= limit):
        raise MeasurementError("a pulse is wider than its limit")
    return widths


def since_latest(reference, events, limit):
    """Each event less the latest reference edge before it, which must lie within limit."""
    reference = np.sort(np.asarray(reference, dtype=float))
    events = np.asarray(events, dtype=float)
    if events.size == 0:
        raise MeasurementError("no events")
    index = np.searchsorted(reference, events, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("an event comes before every reference edge")
    delays = events - reference[index]
    if np.any(delays >= limit):
        raise MeasurementError("an event lies too far after its reference edge")
    return delays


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


# -----------------------------------------------------------------------------
# Threshold and static error
# -----------------------------------------------------------------------------
READ_LEAD = 0.1               # EARLY is read this share of a period before a SCLK rise


def ramp_threshold(sclk, clk0, early_time, early, level, start, stop, period):
    """CLK0 less SCLK (s) where EARLY first changes over one sweep of the held-code
    ramp, and EARLY at the sweep's start.

    EARLY is read just before each SCLK rise, where it holds the decision that the
    rise before made, so that decision is paired with that rise's offset.
    """
    sclk = np.asarray(sclk, dtype=float)
    rises = sclk[(sclk >= start) & (sclk <= stop)]
    if rises.size < 3:
        raise MeasurementError("too few SCLK rises in the ramp's sweep")
    offsets = edge_offsets(rises[:-1], clk0, -np.inf, np.inf, period)
    decided = levels_at(early_time, early, rises[1:] - READ_LEAD * period) > level
    changes = np.nonzero(decided[1:] != decided[:-1])[0]
    if changes.size == 0:
        raise MeasurementError("EARLY does not change over the ramp's sweep")
    first = changes[0]
    return float((offsets[first] + offsets[first + 1]) / 2), bool(decided[0])


def edge_shifts(shifts):
    """SCLK edge shift at the slow and fast ends of the pin range, in ps."""
    try:
        ends = [float(shifts["slow_ps"]), float(shifts["fast_ps"])]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"the SCLK edge shift lacks an end: {error}") from error
    if not np.all(np.isfinite(ends)):
        raise MeasurementError("the SCLK edge shift holds non-finite values")
    return ends


def worse_end(value, shifts):
    """The end's shift, sign kept, that takes value furthest from zero."""
    return max(edge_shifts(shifts), key=lambda shift: abs(value + shift))


def largest_mismatch(offsets, nominal, copies):
    """Largest distance in ps of a mismatch copy's offset from the nominal offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (copies,) or not np.all(np.isfinite(offsets)) \
            or not np.isfinite(nominal):
        raise MeasurementError(f"the detector mismatch needs {copies} finite offsets and "
                               "the nominal offset")
    return float(np.max(np.abs(offsets - nominal)))


def static_error_terms(offsets, shifts, mismatch):
    """Static error in ps and its terms: the mean offset, the SCLK edge shift at the
    worse end (sign kept), half the peak-to-peak dither and the mismatch offset."""
    _, mean, dither = static_error(offsets)
    terms = {"mean": mean, "edge_shift": worse_end(mean, shifts), "half_dither": dither / 2,
             "mismatch": abs(mismatch)}
    return abs(mean + terms["edge_shift"]) + dither / 2 + abs(mismatch), terms


def step_near(fine_ps, code, span=2):
    """Largest fine step in ps between codes within span of code."""
    fine = np.asarray(fine_ps, dtype=float)
    if fine.ndim != 1 or fine.size < 2 or not np.all(np.isfinite(fine)):
        raise MeasurementError("the fine sweep is missing or garbled")
    if not 0 <= code < fine.size:
        raise MeasurementError(f"fine code {code} lies outside the sweep")
    low, high = max(code - span, 0), min(code + span, fine.size - 1)
    return float(np.max(np.abs(np.diff(fine[low:high + 1]))))


def static_error_bound(thresholds, shifts, step, mismatch):
    """Bound in ps for any skew: the threshold plus the edge shift, worse end and worse
    direction, in magnitude, plus the fine step and the mismatch offset."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size == 0 or not np.all(np.isfinite(thresholds)) or not np.isfinite(step):
        raise MeasurementError("the bound needs the thresholds and the fine step")
    worst = max(abs(threshold + shift) for threshold in thresholds
                for shift in edge_shifts(shifts))
    return worst + abs(step) + abs(mismatch)

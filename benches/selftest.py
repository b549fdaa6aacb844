# -----------------------------------------------------------------------------
# selftest.py    self-test preset on the whole transistor deck
# -----------------------------------------------------------------------------

import sys

import numpy as np

from benches import loop, loopdeck
from benches import spicetools as tools
from benches.spicetools import MeasurementError, SimulationError

PERIOD = 1.25e-9
DUTY = 0.45
# INTERVAL holds a written 2 at 3, its smallest legal value. The self-test ends
# in tracking with lock low, and lock rises again after two reversals (18 CLKDIV
# cycles at lock, 30 at most), so the run covers about 54 ns to the entry, 100 ns
# of test and up to 300 ns of tracking.
INTERVAL = 3
STOP = 500e-9
SETTLE = 8e-9                 # CLK0 edges this long after a code change count
HOLD = 2e-9                   # a coarse code must stand this long to be seen
STATE_LOCKED = 8
STATE_SELFTEST = 10

CELLS = ["receiver", "phase_adjuster", "coarse_line", "fine_line", "output_mirror",
         "phase_detector", "divider", "monitor", "early_retimer"]


# -----------------------------------------------------------------------------
# Lock codes of each corner
# -----------------------------------------------------------------------------

# The whole tt loop run at 0675bf3 held these codes in lock before its step,
# with the fine code dithering between 7 and 8. The skew is the loop bench's.
LOCK_CODES = {
    #               coarse fine sel
    "tt_27C_1v80": (16,    7,   0),
}


def corner_stimulus(corner):
    if corner not in LOCK_CODES:
        raise SimulationError(f"no lock codes for corner {corner!r}")
    coarse, fine, sel = LOCK_CODES[corner]
    skew_ps = loop.corner_stimulus(corner).skew_ps
    return loopdeck.Stimulus(period=PERIOD, duty=DUTY, skew=skew_ps * 1e-12,
                             step_time=2 * STOP, step=0.0, stop=STOP, preset_coarse=coarse,
                             preset_fine=fine, preset_sel=sel, interval=INTERVAL)


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------
def selftest_span(time, state, lock):
    """Entry into SELFTEST and the first lock after it (s)."""
    time = np.asarray(time, dtype=float)
    state = np.asarray(state)
    lock = np.asarray(lock, dtype=bool)
    if not time.size or state.shape != time.shape or lock.shape != time.shape:
        raise MeasurementError("the state trace is empty or differs in length from its time")
    entered = np.nonzero(state == STATE_SELFTEST)[0]
    if entered.size == 0:
        raise MeasurementError("the sequencer never enters SELFTEST")
    locked = np.nonzero((state == STATE_LOCKED) & lock & (time > time[entered[0]]))[0]
    if locked.size == 0:
        raise MeasurementError("no lock after the self-test")
    return float(time[entered[0]]), float(time[locked[0]])


def settled_codes(time, codes, start, stop, hold=HOLD):
    """Codes that stand at least `hold` inside [start, stop], in order, with their first times.

    Shorter runs are the bridge ramps between two codes, caught by the trace grid.
    """
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes)
    if codes.shape != time.shape or time.size < 2:
        raise MeasurementError("the code trace is too short or differs in length from its time")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasurementError("no code samples inside the span")
    time, codes = time[inside], codes[inside]
    breaks = np.nonzero(np.diff(codes))[0] + 1
    starts = np.concatenate([[0], breaks])
    ends = np.concatenate([breaks, [codes.size]])
    seen = []
    for first, after in zip(starts, ends):
        span = time[after - 1] - time[first]
        if span >= hold and (not seen or seen[-1][0] != codes[first]):
            seen.append((int(codes[first]), float(time[first])))
    return seen


def coarse_moves(seen):
    """Half step, whole step and restore of the coarse code seen in the self-test."""
    if len(seen) != 4:
        codes = ", ".join(str(code) for code, _ in seen)
        raise MeasurementError(f"the self-test shows coarse codes {codes or 'none'}, "
                               "expected a half step, a whole step and a restore")
    (before, _), (half, half_time), (whole, whole_time), (after, restore_time) = seen
    return {"half_step": half - before, "whole_step": whole - before,
            "restored": after == before, "half_time": half_time,
            "whole_time": whole_time, "restore_time": restore_time}


def flag_seen(time, flag, start, stop):
    """True when the flag is high at any sample inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=bool)
    if flag.shape != time.shape or time.size == 0:
        raise MeasurementError("the flag trace is empty or differs in length from its time")
    if stop <= start:
        raise MeasurementError("the flag window ends before it starts")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("the flag trace does not cover the window")
    return bool(np.any(flag[(time >= start) & (time <= stop)]))


def clk0_phase(sclk, clk0, period):
    """CLK0 rise less the nearest SCLK rise, unwrapped along the run (s).

    A shift of up to half a period from one CLK0 edge to the next keeps its sign.
    """
    sclk = np.sort(np.asarray(sclk, dtype=float))
    clk0 = np.asarray(clk0, dtype=float)
    if sclk.size < 2 or clk0.size < 2:
        raise MeasurementError("too few SCLK or CLK0 edges")
    index = np.clip(np.searchsorted(sclk, clk0), 1, sclk.size - 1)
    before, after = sclk[index - 1], sclk[index]
    nearest = np.where(clk0 - before <= after - clk0, before, after)
    return np.unwrap(clk0 - nearest, period=period)


def mean_phase(clk0, phase, start, stop):
    """Mean CLK0 phase over the edges inside [start, stop]."""
    clk0 = np.asarray(clk0, dtype=float)
    chosen = np.asarray(phase)[(clk0 >= start) & (clk0 <= stop)]
    if chosen.size < 2:
        raise MeasurementError("fewer than two CLK0 edges inside the span")
    return float(np.mean(chosen))


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def run(folder, corner):
    stimulus = corner_stimulus(corner)
    text = loopdeck.deck(stimulus, f"kei-deskew self-test preset, {corner}",
                         start="selftest", flags=True)
    return tools.run_ngspice_timed(text, folder, "selftest")[1] / 60


def figures(folder, stimulus):
    edges, trace = loopdeck.read_trace(folder)
    flags = loopdeck.read_flags(folder)
    vdd = tools.supply()
    top = float(np.max(edges["sclk"]))
    if top < 0.9 * vdd:
        raise MeasurementError(f"SCLK never reaches a logic high ({top:.3g} V)")
    sclk = tools.crossings(edges["time"], edges["sclk"], vdd / 2, "rise")
    clk0 = tools.crossings(edges["time"], edges["clk0"], vdd / 2, "rise")

    # Self-test span and its coarse codes
    entry, lock_time = selftest_span(trace["time"], trace["state"], trace["lock"])
    seen = settled_codes(trace["time"], trace["coarse"], entry, lock_time)
    print("coarse codes seen: " + " ".join(str(code) for code, _ in seen), file=sys.stderr)
    moves = coarse_moves(seen)
    if seen[0][0] != stimulus.preset_coarse:
        raise MeasurementError(f"the self-test starts at coarse {seen[0][0]}, "
                               f"not at the preset {stimulus.preset_coarse}")
    tools.figure("coarse_before", seen[0][0])
    tools.figure("coarse_half", seen[1][0])
    tools.figure("coarse_whole", seen[2][0])
    tools.figure("half_step", moves["half_step"])
    tools.figure("whole_step", moves["whole_step"])
    tools.figure("coarse_restored", int(moves["restored"]))

    # Monitor on each step and after the restore
    # The half step must trip the flag of its direction (up makes CLK0 late). The
    # whole step can come near half a period, so either flag counts there. Each
    # span starts SETTLE after its step, so a flag left from the step before is
    # not counted.
    half_span = (moves["half_time"] + SETTLE, moves["whole_time"])
    whole_span = (moves["whole_time"] + SETTLE, moves["restore_time"])
    cleared_span = (moves["restore_time"] + SETTLE, lock_time)
    named = "mon_late" if moves["half_step"] > 0 else "mon_early"
    either = flags["mon_late"] | flags["mon_early"]
    tools.figure("half_late", int(flag_seen(flags["time"], flags["mon_late"], *half_span)))
    tools.figure("half_early", int(flag_seen(flags["time"], flags["mon_early"], *half_span)))
    tools.figure("half_named", int(flag_seen(flags["time"], flags[named], *half_span)))
    tools.figure("whole_tripped", int(flag_seen(flags["time"], either, *whole_span)))
    tools.figure("monitor_cleared", int(not flag_seen(flags["time"], either, *cleared_span)))

    # Controller's verdict and the lock after it
    fail_after = flags["selftest_fail"][flags["time"] >= entry]
    tools.figure("selftest_fail", int(np.any(fail_after)))
    after_lock = trace["time"] >= lock_time
    tools.figure("lock_ns", (lock_time - loopdeck.RESET_RELEASE) * 1e9)
    tools.figure("lock_held", int(np.all(trace["lock"][after_lock])
                                  and not np.any(trace["lol"][after_lock])))

    # CLK0 shift of each step from the restored span
    phase = clk0_phase(sclk, clk0, PERIOD)
    half = mean_phase(clk0, phase, *half_span)
    whole = mean_phase(clk0, phase, *whole_span)
    restored = mean_phase(clk0, phase, *cleared_span)
    tools.figure("clk0_offset_ps", restored * 1e12)
    tools.figure("clk0_half_shift_ps", (half - restored) * 1e12)
    tools.figure("clk0_whole_shift_ps", (whole - restored) * 1e12)


def bench(corner):
    folder = tools.work_folder("selftest")
    tools.figure("run_cycles", STOP / PERIOD)
    tools.figure("cpu_minutes", run(folder, corner))
    figures(folder, corner_stimulus(corner))
    return 0


# -----------------------------------------------------------------------------
# Scratch configuration
# -----------------------------------------------------------------------------
def configuration(base):
    """The project's configuration with a bench entry for this run appended."""
    return tools.scratch_configuration(base, "selftest", CELLS, 40)


if __name__ == "__main__":
    tools.target_main("selftest", configuration, lambda options: bench(tools.corner_name()))

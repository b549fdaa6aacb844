#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# coldstart.py    settling-form cold start through the judgment
# -----------------------------------------------------------------------------

import concurrent.futures
import sys

import numpy as np

from benches import line, loop, loopdeck, loopmeasure, standins
from benches import spicetools as tools
from benches.spicetools import MeasurementError
from model.control import State

CELLS = ["receiver", "phase_adjuster", "coarse_line", "fine_line", "output_mirror",
         "phase_detector", "divider", "monitor", "early_retimer"]
MINUTES = 150

# ff, 320 MHz, 60% duty. With the early judgment sample of commit 7e87a88 the
# model chose SEL 1 from about 3,036 ps of skew on, which left 99% of a period to
# cover, and the transistor run at this skew chose SEL 1 as well.
PERIOD = 3.125e-9
DUTY = 0.60
SKEW = 3060e-12
INTERVAL = 3                  # the register's default and smallest legal value
RUN_EDGES = 130               # CLKDIV cycles after the enable: lock, self-test, lock again
HOLD_EDGES = 8                # lock must hold this long after it rises
SEL_SETTLE = 2e-9             # SEL is read this long after the coarse SAR starts


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def judged_sel(time, state, sel, after):
    """SEL that the judgment left, read just after the coarse SAR starts."""
    time = np.asarray(time, dtype=float)
    state = np.asarray(state)
    if time.size == 0 or time.shape != state.shape or time.shape != np.shape(sel):
        raise MeasurementError("trace and time differ in length or are empty")
    started = np.nonzero((state == State.CSAR) & (time > after))[0]
    if started.size == 0:
        raise MeasurementError("the coarse SAR never starts, so no judgment was taken")
    read = time[started[0]] + SEL_SETTLE
    if read > time[-1]:
        raise MeasurementError("the trace ends before SEL can be read")
    return int(loopmeasure.per_cycle(time, np.asarray(sel, dtype=int), [read])[0])


def after_selftest(time, state, after):
    """First time after `after` that the sequencer leaves SELFTEST, having entered it."""
    time = np.asarray(time, dtype=float)
    state = np.asarray(state)
    if time.size == 0 or time.shape != state.shape:
        raise MeasurementError("trace and time differ in length or are empty")
    testing = (state == State.SELFTEST) & (time > after)
    entered = np.nonzero(testing)[0]
    if entered.size == 0:
        raise MeasurementError("the self-test never runs after the lock")
    left = np.nonzero(~testing[entered[0]:])[0]
    if left.size == 0:
        raise MeasurementError("the trace ends inside the self-test")
    return float(time[entered[0] + left[0]])


def stimulus(stop_edges=RUN_EDGES, skew=SKEW):
    stop = loopdeck.RESET_RELEASE + (loop.HOST_WRITES + 1 + stop_edges) * 8 * PERIOD
    return loopdeck.Stimulus(period=PERIOD, duty=DUTY, skew=skew, step_time=2 * stop,
                             step=0.0, stop=stop, preset_coarse=0, preset_fine=0,
                             interval=INTERVAL)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def settling_top(folder, corner):
    """The top with the stand-ins fitted as the loop bench fits them, at its own clock."""
    fit_clock = loop.corner_stimulus(corner).stimulus()
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        codes = pool.submit(line.measure_codes, folder / "blocks" / "line", True)
        divider_ps = pool.submit(loop.divider_delay, folder / "blocks" / "divider")
        bases = pool.submit(standins.fit_fine, folder / "blocks" / "fine_fit", tools.supply())
        codes, divider_ps, bases = codes.result(), divider_ps.result(), bases.result()
    coarse = standins.coarse_standin(*standins.line_fit(codes))
    divider_text = standins.divider_standin(divider_ps)
    fitted = loopdeck.settling_top(folder / "fit" / "settling_top.spice",
                                   coarse + standins.fine_standin(codes["fine_ps"], *bases)
                                   + divider_text)
    real = loop.fixed_offset(folder / "fit" / "real", fit_clock, loopdeck.TOP, False)
    standin = loop.fixed_offset(folder / "fit" / "standin", fit_clock, fitted, True)
    tools.figure("standin_fixed_error_ps", standin - real)
    bases = loop.corrected_bases(bases, real, standin)
    fine = standins.fine_standin(codes["fine_ps"], *bases)
    return loopdeck.settling_top(folder / "settling" / "settling_top.spice",
                                 coarse + fine + divider_text)


def figures(folder, run):
    waves, trace = loopdeck.read_trace(folder)
    vdd = tools.supply()
    edges = {name: tools.crossings(waves["time"], waves[name], vdd / 2, "rise")
             for name in ("sclk", "clk0")}
    release = run.release
    tools.figure("judged_sel", judged_sel(trace["time"], trace["state"], trace["sel"], release))
    tools.figure("cal_fail", int(trace["cal_fail"][-1]))
    hold = HOLD_EDGES * 8 * PERIOD
    lock_time = loopmeasure.held_lock(trace["time"], trace["lock"], release, hold)
    tools.figure("locked", int(lock_time is not None))
    if lock_time is None:
        print("note: lock did not rise and hold within the run", file=sys.stderr)
        return 1
    tools.figure("lock_ns", (lock_time - release) * 1e9)
    codes = np.column_stack([trace["coarse"], trace["fine"], trace["sel"]])
    coarse, fine, sel = loopmeasure.per_cycle(trace["time"], codes, [lock_time + hold])[0]
    tools.figure("lock_coarse", int(coarse))
    tools.figure("lock_fine", int(fine))
    tools.figure("lock_sel", int(sel))

    # The tracking window opens at the first lock that holds once the self-test's
    # steps are over, so that they stay out of the error.
    ended = after_selftest(trace["time"], trace["state"], lock_time)
    tools.figure("selftest_end_ns", (ended - release) * 1e9)
    window = loopmeasure.held_lock(trace["time"], trace["lock"], ended, hold)
    if window is None:
        print("note: lock did not hold for the window after the self-test", file=sys.stderr)
        return 1
    tools.figure("window_start_ns", (window - release) * 1e9)
    offsets = loopmeasure.edge_offsets(edges["sclk"], edges["clk0"], window, window + hold,
                                       PERIOD) * 1e12
    total, mean, dither = loopmeasure.static_error(offsets)
    tools.figure("tracking_error_ps", total)
    tools.figure("mean_offset_ps", mean)
    return 0


def bench(corner, stop_edges):
    folder = tools.work_folder("coldstart")
    top = settling_top(folder, corner)
    run = stimulus(stop_edges)
    text = loopdeck.deck(run, f"kei-deskew cold start, {corner}", top=top, start="calibrate",
                         standin_line=True, standin_fine=True)
    cpu = tools.run_ngspice_timed(text, folder / "settling", "loop", priority=10)[1]
    tools.figure("run_minutes", cpu / 60)
    return figures(folder / "settling", run)


def configuration(base):
    """The project's configuration with a bench entry for this run appended."""
    return tools.scratch_configuration(base, "coldstart", CELLS, MINUTES)


if __name__ == "__main__":
    tools.target_main("coldstart", configuration,
                      lambda options: bench(tools.corner_name(), options.edges),
                      options=[(["--edges"], {"type": int, "default": RUN_EDGES,
                                              "help": "CLKDIV cycles simulated after the enable"})],
                      errors=(ValueError,))

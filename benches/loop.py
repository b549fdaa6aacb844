# -----------------------------------------------------------------------------
# loop.py    block figures, model runs and the transistor loop
# -----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

from benches import divider, line, loopdeck, loopmeasure, monitor, path, phase_detector, standins
from benches import spicetools as tools
from benches.spicetools import MeasurementError, SimulationError
from model import runs
from model.control import PRESET_COARSE, PRESET_FINE, PRESET_SEL
from model.figures import CODES, BlockFigures, Clock
from model.compare import trajectory_agreement
from model.loop import SCLK_PER_CLKDIV, Loop, Threshold, fresh_interval

PERIOD = 1.25e-9
DUTY = 0.45
STEP = 200e-12
WINDOW_EDGES = 16                 # CLKDIV cycles of the settled window
LOCK_MARGIN_EDGES = 8             # slack on the model's lock time before the window
RELOCK_MARGIN_EDGES = 12          # slack on the model's relock time before the run ends
HOST_WRITES = 5                   # CLKDIV edges the start-up host spends before enabling
MODEL_LIMIT_EDGES = 400
BLOCK_NICE = 5
BLOCK_WORKERS = 1                 # block benches beside one transistor run

# Short transistor run of the two-run form
SHORT_EDGES = 10                  # CLKDIV cycles after the preset load
# The preset is this many fine steps off the settling run's lock codes. The
# transistor line in the closed loop sat two fine steps from the stand-in at ss,
# and the run must start at least three fine steps off.
SHORT_FINE_STEPS = 6
# The divider gives its first CLKDIV rise on SCLK's first rise (2.7 ns at tt, about
# 1.9 ns at ff), and every period after it is eight SCLK periods, so the short run
# releases reset before it and the host's writes start on that edge. The enable,
# on the fifth CLKDIV rise after release, then comes at most five periods after it.
SHORT_RELEASE = 1.5e-9

# Fixed stimulus aim: lock near this coarse code, presets this far early
LOCK_COARSE = 16

# The stand-in line, fitted to the line bench, sat 4.8 ps late in the loop deck at
# tt (3.4 ps from the coarse stand-in, 1.4 from the fine), and its error grows
# with the fine code. Its fine code 0 lines therefore move by the difference from
# the transistor line at these codes near the aimed lock, with the loop's clocks,
# code drivers and loads and no logic.
LOOP_FIT_CODES = (LOCK_COARSE, 8, 0)
EARLY_PS = 300.0
EARLY_RANGE_PS = (250.0, 350.0)
PRESET_SETTLE = 8e-9              # CLK0 edges this long after the preset load count

# Decision interval
CLKDIV_PERIOD = SCLK_PER_CLKDIV * PERIOD
INTERVAL_RANGE = (3, 7)

# The stop time covers the model's relock with the detector offset moved this
# many fine steps either way. The ss run at 0675bf3 locked five fine steps above
# the model's replay, and a lock point near a carry adds tracking moves to the relock.
OFFSET_SPREAD_STEPS = 6

RECORDED = pathlib.Path(__file__).resolve().parent / "loop_figures.json"


# -----------------------------------------------------------------------------
# Fixed stimulus of each corner
# -----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class CornerStimulus:
    skew_ps: float
    coarse: int
    fine: int
    sel: int
    interval: int
    step_ns: float
    hold_ns: float
    ramp_ps: float

    def stimulus(self, late_step=False):
        """The settling run: the logic held from hold_ns, then the held-code ramp.

        With late_step, SCLK is advanced by STEP where the logic would be held, and
        the hold comes as long again after that as it came after the delay step.
        """
        hold_ns, advance = self.hold_ns, {}
        if late_step:
            hold_ns = 2 * self.hold_ns - self.step_ns
            advance = {"advance_time": self.hold_ns * 1e-9, "advance": STEP}
        held = loopdeck.Stimulus(period=PERIOD, duty=DUTY, skew=self.skew_ps * 1e-12,
                                 step_time=self.step_ns * 1e-9, step=STEP,
                                 stop=hold_ns * 1e-9, preset_coarse=self.coarse,
                                 preset_fine=self.fine, preset_sel=self.sel,
                                 interval=self.interval, hold_time=hold_ns * 1e-9,
                                 ramp=self.ramp_ps * 1e-12, **advance)
        return dataclasses.replace(held, stop=loopdeck.ramp_times(held)[-1])


# Lock after reset release and relock after the step, in ns, of each corner's
# whole transistor run at the register's default interval of 3 (make loop-corners
# on commit ab3a5f5 with the interval at 3). The settling run with its stand-ins
# follows the same sequence, and its step and stop come from these.
RECORDED_RUN = {
    #                lock_ns  relock_ns
    "tt_27C_1v80":  (502.0,   492.0),
    "ss_125C_1v71": (472.0,   492.0),
    "ff_m40C_1v89": (591.0,   551.0),
}
# Skew in ps of a settling run and how early its presets started (ps), where the
# model's path put the start outside EARLY_RANGE_PS: the ss run of the extracted
# fine line's first stimulus started 358 ps early. The skew moves by the miss.
RECORDED_START = {
    #                skew_ps  start_early_ps
    "ss_125C_1v71": (1142.2,  358.4),
}
RUN_MARGIN_EDGES = 4              # CLKDIV cycles of slack on the recorded lock
RELOCK_HOLD_EDGES = 8             # CLKDIV cycles that lock must hold after the relock

# Slack on the recorded relock. Where the lock point sits on the threshold, the
# votes alternate and no move is made: a tt run at 4376142 held fine code 14 for
# 16 CLKDIV cycles after its fine SAR and relocked 458 ns after the step.
RELOCK_MARGIN_RUN_EDGES = 16

# The held-code ramp runs SCLK's delay this many of the largest fine steps each way.
RAMP_STEPS = 1.5

# Derived by derive_stimulus() from the figures recorded in loop_figures.json and
# RECORDED_RUN. Derive them again whenever a netlist on the path changes.
STIMULUS = {
    #                               skew_ps  coarse fine sel  interval  step_ns  hold_ns  ramp_ps
    "tt_27C_1v80":  CornerStimulus(1233.3,   14,    0,   0,   3,        714.0,   1446.0,  19.4),
    "ss_125C_1v71": CornerStimulus(1083.8,   15,    0,   0,   3,        684.0,   1416.0,  20.6),
    "ff_m40C_1v89": CornerStimulus( 491.6,   14,    0,   0,   3,        803.0,   1594.0,  15.5),
}


def _preset_run(figures, clock, preset, interval):
    loop = Loop(figures, clock)
    coarse, fine, sel = preset
    enable = loop.start(interval=interval, preset=True,
                        registers=((PRESET_COARSE, coarse), (PRESET_FINE, fine),
                                   (PRESET_SEL, sel)))
    locked = loop.run_until(lambda record: record.lock, MODEL_LIMIT_EDGES)
    return loop, enable, locked


def clock_preset(figures):
    """Preset coarse code that starts EARLY_PS early and locks near LOCK_COARSE."""
    aim = (figures.code_ps(LOCK_COARSE, 0) + figures.coarse_unit_ps(LOCK_COARSE) / 2
           - EARLY_PS)
    coarse = min(range(CODES), key=lambda code: abs(figures.code_ps(code, 0) - aim))
    return coarse, 0, 0


def decision_path_ps(figures, path_ps, early_delay_ps):
    """Code write to a resolved EARLY: code delay, path, a REF period and the EARLY delay."""
    if not math.isfinite(early_delay_ps) or early_delay_ps <= 0:
        raise MeasurementError(f"the detector's EARLY delay is not a positive figure: "
                               f"{early_delay_ps!r}")
    return figures.code_delay_ps + path_ps + PERIOD * 1e12 + early_delay_ps


def decision_interval(longest_ps):
    """Smallest legal interval whose EARLY sample follows a code write by longest_ps.

    The logic decides at edge k + interval on early_s's sample from the edge
    before, which holds the retimer's sample from its rise after edge
    k + interval - 2 (fresh_interval).
    """
    if not math.isfinite(longest_ps) or longest_ps <= 0:
        raise MeasurementError(f"no decision path to fit: {longest_ps!r}")
    try:
        fresh = fresh_interval(longest_ps, PERIOD * 1e12, INTERVAL_RANGE[1])
    except ValueError as error:
        raise MeasurementError(f"{error}, the register's largest") from None
    return max(INTERVAL_RANGE[0], fresh)


def replay_sequence(figures, clock, preset, interval, step_after=None):
    """Model replay of the bench: lock, settled window, step, flag and relock.

    step_after counts CLKDIV edges from the enable to the step, by default the
    lock margin and the settled window after the lock. Returns the lock, step and
    relock edges from the enable, and the longest path over the run in ps.
    """
    loop, enable, locked = _preset_run(figures, clock, preset, interval)
    if locked is None:
        raise MeasurementError("the model does not lock from the derived presets")
    if step_after is None:
        step_after = locked.edge - enable + LOCK_MARGIN_EDGES + WINDOW_EDGES
    while loop.edge < enable + step_after:
        loop.step()
    step_edge = loop.edge
    loop.clock = clock.with_step(step_edge * SCLK_PER_CLKDIV - SCLK_PER_CLKDIV + 1, STEP * 1e12)
    flagged = loop.run_until(lambda record: record.lol, MODEL_LIMIT_EDGES)
    relocked = flagged and loop.run_until(lambda record: record.lock, MODEL_LIMIT_EDGES)
    if not relocked:
        raise MeasurementError("the model does not flag and relock the step")
    longest = max(figures.path_delay_ps(record.coarse, record.fine)
                  for record in loop.records[enable:])
    return locked.edge - enable, step_edge - enable, relocked.edge - enable, longest


def spread_figures(figures):
    """The figures with the detector offset moved by every whole fine step up to
    OFFSET_SPREAD_STEPS each way, the recorded figures first."""
    step = (figures.fine_delay_ps[-1] - figures.fine_delay_ps[0]) / (CODES - 1)
    shifts = [shift for shift in range(-OFFSET_SPREAD_STEPS, OFFSET_SPREAD_STEPS + 1) if shift]
    return [figures] + [dataclasses.replace(figures, pd_offset_ps=figures.pd_offset_ps + shift * step)
                        for shift in shifts]


def run_times(lock_ns, relock_ns):
    """Step and stop time in ns from a recorded lock and relock of the transistor run."""
    if not (math.isfinite(lock_ns) and math.isfinite(relock_ns)) or lock_ns <= 0 \
            or relock_ns <= 0:
        raise MeasurementError(f"no recorded lock and relock to place the step: "
                               f"{lock_ns!r}, {relock_ns!r}")
    edge_ns = SCLK_PER_CLKDIV * PERIOD * 1e9
    step_ns = math.ceil(loopdeck.RESET_RELEASE * 1e9 + lock_ns
                        + (RUN_MARGIN_EDGES + WINDOW_EDGES) * edge_ns)
    return float(step_ns), float(math.ceil(step_ns + relock_ns + (RELOCK_MARGIN_RUN_EDGES
                                                                  + RELOCK_HOLD_EDGES) * edge_ns))


def derive_stimulus(figures, early_delay_ps, recorded=None, largest_step_ps=None,
                    started=None):
    """Skew, presets, interval, step and stop time of the bench from one corner's figures.

    With recorded, the transistor run's (lock_ns, relock_ns), the step and stop
    follow them; without, the model's replays give a first estimate. The ramp
    spans largest_step_ps, the line bench's largest fine step, where it is given,
    since figures may hold a fine line interpolated from its end codes. With
    started, a run's (skew_ps, start_early_ps), the skew is moved so that the
    presets start EARLY_PS early.
    """
    preset = clock_preset(figures)
    period_ps = PERIOD * 1e12
    skew = round((figures.path_delay_ps(preset[0], preset[1]) + EARLY_PS) % period_ps, 1)
    if started is not None:
        skew = round((started[0] + EARLY_PS - started[1]) % period_ps, 1)
    clock = Clock(period_ps, DUTY, skew)
    variants = spread_figures(figures)

    # Interval from the longest code of the shortest-interval replays
    longest = max(replay_sequence(variant, clock, preset, INTERVAL_RANGE[0])[3]
                  for variant in variants)
    interval = decision_interval(decision_path_ps(figures, longest, early_delay_ps))

    # One step time for every variant, after the latest lock
    lock_edges = max(replay_sequence(variant, clock, preset, interval)[0] for variant in variants)
    step_after = lock_edges + LOCK_MARGIN_EDGES + WINDOW_EDGES
    relock_edges = max(replay[2] - replay[1] for replay in
                       (replay_sequence(variant, clock, preset, interval, step_after)
                        for variant in variants))

    # The host's writes and the first CLKDIV edge are counted in full before the enable.
    edge_ns = SCLK_PER_CLKDIV * PERIOD * 1e9
    lock_ns = (HOST_WRITES + 1 + lock_edges) * edge_ns
    settled_ns = (LOCK_MARGIN_EDGES + WINDOW_EDGES) * edge_ns
    relock_ns = (relock_edges + 1 + RELOCK_MARGIN_EDGES) * edge_ns
    step_ns = math.ceil(loopdeck.RESET_RELEASE * 1e9 + lock_ns + settled_ns)
    times = (float(step_ns), float(math.ceil(step_ns + relock_ns)))
    if recorded is not None:
        times = run_times(*recorded)
    if largest_step_ps is None:
        largest_step_ps = float(np.max(np.diff(figures.fine_delay_ps)))
    ramp = round(RAMP_STEPS * largest_step_ps, 1)
    return CornerStimulus(skew, preset[0], preset[1], preset[2], interval, *times, ramp)


def recorded_corner(corner, path=RECORDED):
    """Block figures and the detector's EARLY delay in ps recorded for one corner."""
    values = json.loads(pathlib.Path(path).read_text())
    if corner not in values:
        raise MeasurementError(f"no recorded figures for {corner}")
    record = values[corner]
    if "early_delay_ps" not in record:
        raise MeasurementError(f"no recorded EARLY delay for {corner}")
    return BlockFigures.from_dict(record["figures"]), float(record["early_delay_ps"])


def recorded_fine_step(corner, path=RECORDED):
    """Largest fine step in ps recorded from the line bench for one corner."""
    record = json.loads(pathlib.Path(path).read_text()).get(corner, {})
    if "fine_step_ps" not in record:
        raise MeasurementError(f"no recorded largest fine step for {corner}")
    return float(record["fine_step_ps"])


def corner_stimulus(corner):
    if corner not in STIMULUS:
        raise SimulationError(f"no fixed stimulus for corner {corner!r}")
    return STIMULUS[corner]


# -----------------------------------------------------------------------------
# Block figures at this corner
# -----------------------------------------------------------------------------
def open_loop_figures(wave, vdd):
    """Minimum delay, pulse distortion and code delay of the whole top, in ps.

    Every edge is taken at half the corner's supply, since the clocks' overshoot
    lifts their maximum above it.
    """
    top = float(np.max(wave["clki"]))
    if top < vdd / 2:
        raise MeasurementError(f"CLKI never reaches half supply ({top:.3g} V)")

    def edges(name, edge):
        return tools.crossings(wave["time"], wave[name], vdd / 2, edge)

    nominal, write = loopdeck.open_loop_times()
    clki = edges("clki", "rise")
    if clki.size != nominal.size:
        raise MeasurementError(f"{clki.size} CLKI rises, expected {nominal.size}")
    delays = loopmeasure.ordered_delays(clki, edges("clk0", "rise"), 2 * loopdeck.OPEN_PERIOD)
    before = slice(1, loopdeck.OPEN_STEP_AFTER - 1)
    minimum = float(np.mean(delays[before]))

    # Pulse distortion: DCLK0 high time less CLKI's, over the same pulses
    limit = loopdeck.OPEN_PERIOD
    dclk0 = edges("dclk0", "rise")
    dclk0 = dclk0[dclk0 > clki[0]][:clki.size]
    widths_in = loopmeasure.pulse_widths(clki[before], edges("clki", "fall"), limit)
    widths_out = loopmeasure.pulse_widths(dclk0[before], edges("dclk0", "fall"), limit)
    distortion = float(np.mean(widths_out) - np.mean(widths_in))

    # Code delay: SCLK rise to CLKDIV, the logic's own delays, the bridge ramp to
    # the coarse pin, less CLKI's way to the line input
    divider = loopmeasure.since_latest(edges("sclk", "rise"),
                                       edges("clkdiv", "rise")[-1:], PERIOD)
    driver = loopmeasure.since_latest([write], edges("c0", "rise")[:1], PERIOD)
    entry = loopmeasure.ordered_delays(clki, edges("ckm", "rise"), loopdeck.OPEN_PERIOD)
    line_in = float(np.mean(entry[before]))
    to_line = float(driver[0]) - line_in
    code_delay = (float(divider[0]) + loopdeck.BRIDGE_DELAY + loopdeck.LOGIC_DELAY + to_line)

    # The CLKI edge before the code reaches the line keeps the old delay; the one after moves.
    last_old = loopdeck.OPEN_STEP_AFTER - 1
    if not clki[last_old] < write + to_line < clki[last_old + 1]:
        raise MeasurementError("the code step does not reach the line between two CLKI edges")
    if delays.size <= last_old + 1:
        raise MeasurementError("no CLK0 edge after the code step")
    if abs(delays[last_old] - minimum) > 10e-12 or delays[last_old + 1] - minimum < 100e-12:
        raise MeasurementError("CLK0 does not move on the first CLKI edge after the code step")
    return {"min_delay_ps": minimum * 1e12, "pulse_distortion_ps": distortion * 1e12,
            "code_delay_ps": code_delay * 1e12}


def open_loop(folder):
    text = loopdeck.open_loop_deck(f"kei-deskew open loop, {tools.corner_name()}",
                                   PERIOD, DUTY * PERIOD)
    tools.run_ngspice(text, folder, "open_loop")
    wave = tools.read_wrdata(pathlib.Path(folder) / "open_loop.txt", loopdeck.OPEN_WAVES)
    return open_loop_figures(wave, tools.supply())


def linear_fine(fine_ps):
    """32 fine delays from the two end codes, the line being uniform by design."""
    ends = np.asarray(fine_ps, dtype=float)
    if ends.shape != (2,) or not np.all(np.isfinite(ends)):
        raise MeasurementError("the fine sweep needs its two end codes")
    return ends[0] + (ends[1] - ends[0]) * np.arange(CODES) / (CODES - 1)


def model_figures(codes, trips, adjust, detector_ps, whole):
    """Block figures in the model's terms from the benches' own figures.

    Every sign conversion of the bench figures is made here.
    """
    if "judge_fall_offset_ps" not in adjust:
        raise MeasurementError("the path bench gives no judge_fall_offset_ps (SCLK fall less "
                               "DCLK0 fall where JUDGE switches); the model needs it")
    if "judge_band_ps" not in adjust:
        raise MeasurementError("the path bench gives no judge_band_ps (the judgment flop's "
                               "switch point walked up less walked down); the model needs it")
    fine = np.asarray(codes["fine_ps"], dtype=float)
    if fine.size == 2:
        fine = linear_fine(fine)

    # The line bench starts at its receiver; the whole top adds the adjuster.
    shift = whole["min_delay_ps"] - codes["min_delay_ps"]
    coarse = np.asarray(codes["coarse_ps"], dtype=float) + shift
    return BlockFigures(
        coarse_delay_ps=tuple(coarse), fine_delay_ps=tuple(fine - fine[0]),
        min_delay_ps=whole["min_delay_ps"], code_delay_ps=whole["code_delay_ps"],
        pulse_distortion_ps=whole["pulse_distortion_ps"],
        mirror_skew_ps=adjust["mirror_skew_ps"],
        # EARLY flips where DCLK0 less SCLK equals the detector figure; the
        # model delays DCLK0 by its offset, so the sign turns.
        pd_offset_ps=-detector_ps,
        # JUDGE switches where SCLK falls this much after DCLK0, so the flop
        # samples that much late; the model's offset counts sampling early.
        judge_offset_ps=-adjust["judge_fall_offset_ps"],
        judge_band_ps=adjust["judge_band_ps"],
        monitor_early_ps=trips["trip_early_ps"], monitor_late_ps=trips["trip_late_ps"])


def figures_record(figures):
    return {field.name: getattr(figures, field.name) for field in dataclasses.fields(figures)}


def _done(value):
    future = concurrent.futures.Future()
    future.set_result(value)
    return future


def block_jobs(pool, folder, codes=None, full=False):
    """Every block bench in its own process; codes already measured are passed in.
    With full, every fine code is swept, as the static error bound needs."""
    return {
        "codes":    pool.submit(line.measure_codes, folder / "line", full) if codes is None
                    else _done(codes),
        "trips":    pool.submit(monitor.measure_trips, folder / "monitor"),
        "path":     pool.submit(path.measure, folder / "path", tools.supply(), rising_walk=False),
        "detector": pool.submit(phase_detector.measure_offset, folder / "detector"),
        "whole":    pool.submit(open_loop, folder / "open_loop"),
    }


def block_figures(folder, jobs):
    results = {name: job.result() for name, job in jobs.items()}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench_figures.json").write_text(json.dumps(
        {name: value if not isinstance(value, dict) else
         {key: np.asarray(item).tolist() for key, item in value.items()}
         for name, value in results.items()}, indent=1))
    figures = model_figures(results["codes"], results["trips"], results["path"],
                            results["detector"], results["whole"])
    (folder / "block_figures.json").write_text(json.dumps(figures_record(figures), indent=1))
    return figures


def print_blocks(figures):
    coarse = np.asarray(figures.coarse_delay_ps)
    fine = np.asarray(figures.fine_delay_ps)
    tools.figure("min_delay_ps", figures.min_delay_ps)
    tools.figure("coarse_unit_ps", float(np.mean(np.diff(coarse))))
    tools.figure("fine_step_mean_ps", float(np.mean(np.diff(fine))))
    tools.figure("pd_offset_ps", figures.pd_offset_ps)
    tools.figure("judge_offset_ps", figures.judge_offset_ps)
    tools.figure("judge_band_ps", figures.judge_band_ps)
    tools.figure("mirror_skew_ps", figures.mirror_skew_ps)
    tools.figure("pulse_distortion_ps", figures.pulse_distortion_ps)
    tools.figure("code_delay_ps", figures.code_delay_ps)


# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------
def model_bench(folder):
    folder = pathlib.Path(folder)
    with concurrent.futures.ProcessPoolExecutor(max_workers=5) as pool:
        figures = block_figures(folder, block_jobs(pool, folder))
    print_blocks(figures)

    # cold start over the grid and a seeded random sweep
    started = time.process_time()
    cycles, grid, sweep = runs.lock_cycles_figure(figures)
    tools.figure("lock_sweep_cpu_s", round(time.process_time() - started, 2))
    tools.figure("lock_unlocked_points", grid.unlocked + sweep.unlocked)
    tools.figure("lock_points", grid.total + sweep.total)
    tools.figure("lock_grid_cycles", grid.worst_lock_cycles or 4000)
    tools.figure("lock_random_cycles", sweep.worst_lock_cycles or 4000)
    if cycles is None:
        print(f"note: {grid.unlocked + sweep.unlocked} of {grid.total + sweep.total} cold "
              "starts did not lock within 4000 cycles", file=sys.stderr)
        tools.figure("lock_cycles", 4000)
    else:
        tools.figure("lock_cycles", cycles)
    for name, worst in (("grid", grid.worst_point), ("random", sweep.worst_point)):
        if worst:
            print(f"worst {name} cold start: {worst[0]:.1f} MHz, duty {worst[1]:.4f}, "
                  f"skew {worst[2]:.1f} ps, {worst[3]} cycles", file=sys.stderr)
    return 0


# -----------------------------------------------------------------------------
# Loop bench
# -----------------------------------------------------------------------------
def transistor_run(folder, stimulus, title, top=loopdeck.TOP, start="preset",
                   standin_line=False):
    """Runs one closed-loop deck and returns its CPU seconds."""
    # The long run gets scheduling priority over the short benches that share the
    # machine in CI, so that it ends inside the bench's time limit.
    text = loopdeck.deck(stimulus, title, top=top, start=start, standin_line=standin_line,
                         standin_fine=standin_line)
    return tools.run_ngspice_timed(text, folder, "loop", priority=10)[1]


def loop_bench(folder, whole, late_step=False):
    folder = pathlib.Path(folder)
    corner = tools.corner_name()
    stimulus = corner_stimulus(corner).stimulus(late_step)
    tools.figure("run_cycles", stimulus.stop / PERIOD)
    if corner in whole:
        return whole_run(folder, corner, stimulus)
    return two_runs(folder, corner, stimulus)


def whole_run(folder, corner, stimulus):
    print(f"run form: whole transistor run at {corner}")

    # The block benches run one after another beside the transistor run and at a
    # lower priority, so that three corners side by side hold two cores each.
    with concurrent.futures.ProcessPoolExecutor(max_workers=1) as single, \
            concurrent.futures.ProcessPoolExecutor(max_workers=BLOCK_WORKERS,
                                                   initializer=os.nice,
                                                   initargs=(BLOCK_NICE,)) as pool:
        run = single.submit(transistor_run, folder / "run", stimulus,
                            f"kei-deskew loop, {corner}")
        jobs = block_jobs(pool, folder / "blocks", full=True)
        jobs_static = static_jobs(pool, folder / "blocks", jobs)
        tools.figure("run_minutes", run.result() / 60)
        status = transistor_figures(folder / "run", stimulus)
        if status is None:
            return 1
        thresholds = ramp_figures(folder / "run", stimulus)
        if status["locked"]:
            try:
                fine_ps = jobs["codes"].result()["fine_ps"]
            except (SimulationError, MeasurementError, ValueError) as error:
                print(f"loop: no static error without the line's codes: {error}",
                      file=sys.stderr)
            else:
                static_figures(status, thresholds, fine_ps, jobs_static)
        figures = model_figures_or_none(folder / "blocks", jobs)
    if figures is None:
        return 0
    print_blocks(figures)
    return model_comparison(folder / "run", figures, stimulus, status, thresholds)


def model_figures_or_none(folder, jobs):
    # A failed block bench leaves the model rows without figures, so they fail
    # as not measured, while the transistor rows keep theirs.
    try:
        return block_figures(folder, jobs)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"loop: no model figures, a block bench failed: {error}", file=sys.stderr)
        return None


# -----------------------------------------------------------------------------
# Two-run form
# -----------------------------------------------------------------------------
def divider_delay(folder):
    """Divider delay at the loop's rate in ps, for its stand-in."""
    divides, _, _, delays = divider.run_rate(folder, "800", tools.supply(),
                                               divider.DELAY_COPY)
    if not divides:
        raise MeasurementError("the divider does not divide by 8 at the loop's rate")
    return float(np.mean(delays)) * 1e12


def standin_check(folder, codes, coarse):
    """Largest error in ps of the stand-in line against the line's own sweep.

    The check keeps the monitor on CLK0, as the full sweep that the stand-ins are
    fitted to does, so that both see the same load."""
    delays = line.sweep(folder, "coarse", standins.CHECK_CODES, monitor=True, standin=coarse)
    return standins.fit_error(codes, delays["rise"], delays["fall"])


def fixed_offset(folder, stimulus, top, standin_line):
    """CLK0 less SCLK in ps at LOOP_FIT_CODES, in the loop deck without its logic."""
    folder = pathlib.Path(folder)
    text = loopdeck.fixed_code_deck(f"kei-deskew fixed codes, {tools.corner_name()}",
                                    stimulus, LOOP_FIT_CODES, top=top,
                                    standin_line=standin_line)
    tools.run_ngspice(text, folder, "fixed")
    wave = tools.read_wrdata(folder / "fixed.txt", loopdeck.FIXED_WAVES)
    vdd = tools.supply()
    sclk = tools.crossings(wave["time"], wave["sclk"], vdd / 2, "rise")
    clk0 = tools.crossings(wave["time"], wave["clk0"], vdd / 2, "rise")
    offsets = loopmeasure.edge_offsets(sclk, clk0, loopdeck.FIXED_SETTLE,
                                       loopdeck.FIXED_STOP - PERIOD, PERIOD)
    return 1e12 * float(np.mean(offsets))


def corrected_bases(bases, real_ps, standin_ps):
    """The fine stand-in's code 0 lines moved by the transistor line's offset less the
    stand-ins' in the loop deck."""
    if not (math.isfinite(real_ps) and math.isfinite(standin_ps)):
        raise MeasurementError("the loop-deck fit needs both offsets")
    return standins.fine_bases(*(base + real_ps - standin_ps for base in bases))


def short_stimulus(stimulus, codes):
    """The short run's stimulus: the settling run's lock codes, fine steps off, no skew step."""
    coarse, fine, sel = codes
    offset = SHORT_FINE_STEPS if fine + SHORT_FINE_STEPS < CODES else -SHORT_FINE_STEPS
    stop = SHORT_RELEASE + (HOST_WRITES + SHORT_EDGES + 1) * SCLK_PER_CLKDIV * PERIOD
    return dataclasses.replace(stimulus, preset_coarse=coarse, preset_fine=fine + offset,
                               preset_sel=sel, step_time=2 * stop, step=0.0, stop=stop,
                               hold_time=None, ramp=0.0, release=SHORT_RELEASE,
                               advance_time=None, advance=0.0)


def two_runs(folder, corner, stimulus):
    print(f"run form: settling run with stand-in delay line and divider at {corner}, "
          "then a short transistor run")

    # The stand-ins are fitted to the line and divider benches of this run.
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        codes = pool.submit(line.measure_codes, folder / "blocks" / "line", True)
        divider_ps = pool.submit(divider_delay, folder / "blocks" / "divider")
        bases = pool.submit(standins.fit_fine, folder / "blocks" / "fine_fit", tools.supply())
        codes, divider_ps, bases = codes.result(), divider_ps.result(), bases.result()
    tools.figure("divider_delay_ps", divider_ps)
    coarse = standins.coarse_standin(*standins.line_fit(codes))
    divider_text = standins.divider_standin(divider_ps)

    # Fit once more under the loop deck's own clocks, code drivers and loads
    fitted = loopdeck.settling_top(folder / "fit" / "settling_top.spice",
                                   coarse + standins.fine_standin(codes["fine_ps"], *bases)
                                   + divider_text)
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        real = pool.submit(fixed_offset, folder / "fit" / "real", stimulus, loopdeck.TOP, False)
        standin = pool.submit(fixed_offset, folder / "fit" / "standin", stimulus, fitted, True)
        real, standin = real.result(), standin.result()
    tools.figure("standin_fixed_error_ps", standin - real)
    bases = corrected_bases(bases, real, standin)
    tools.figure("fine_standin_rise_ps", bases[0])
    tools.figure("fine_standin_fall_ps", bases[1])
    fine = standins.fine_standin(codes["fine_ps"], *bases)
    top = loopdeck.settling_top(folder / "settling" / "settling_top.spice",
                                coarse + fine + divider_text)

    with concurrent.futures.ProcessPoolExecutor(max_workers=1) as single, \
            concurrent.futures.ProcessPoolExecutor(max_workers=BLOCK_WORKERS,
                                                   initializer=os.nice,
                                                   initargs=(BLOCK_NICE,)) as pool:
        run = single.submit(transistor_run, folder / "settling", stimulus,
                            f"kei-deskew settling run, {corner}", top, standin_line=True)
        jobs = block_jobs(pool, folder / "blocks", codes)
        check = pool.submit(standin_check, folder / "blocks" / "standin", codes, coarse)
        jobs_static = static_jobs(pool, folder / "blocks", jobs)
        tools.figure("settling_minutes", run.result() / 60)
        status = transistor_figures(folder / "settling", stimulus, whole=False)
        if status is None:
            return 1
        thresholds = ramp_figures(folder / "settling", stimulus)

        # The short run starts from the codes that held the lock.
        short = None
        if status["locked"]:
            short = short_stimulus(stimulus, status["codes"])
            run = single.submit(transistor_run, folder / "short", short,
                                f"kei-deskew short run, {corner}", start="track")
        else:
            print("note: the settling run did not lock, so the short run has no codes",
                  file=sys.stderr)
        figures = model_figures_or_none(folder / "blocks", jobs)
        try:
            tools.figure("standin_error_ps", check.result())
        except (SimulationError, MeasurementError, ValueError) as error:
            print(f"loop: the stand-in check failed: {error}", file=sys.stderr)
        if short is not None:
            tools.figure("short_minutes", run.result() / 60)
            fine = np.asarray(codes["fine_ps"], dtype=float)
            late = short_figures(folder / "short", short, (fine[-1] - fine[0]) / (CODES - 1))
            loop_check(folder / "settling", stimulus, status["codes"], late, fine,
                       short.preset_fine)
        if status["locked"]:
            static_figures(status, thresholds, codes["fine_ps"], jobs_static)
    if figures is None:
        return 0
    print_blocks(figures)
    return model_comparison(folder / "settling", figures, stimulus, status, thresholds)


def settled_window(stimulus):
    return (stimulus.step_time - WINDOW_EDGES * SCLK_PER_CLKDIV * PERIOD, stimulus.step_time)


def ramp_figures(folder, stimulus):
    """The loop's threshold in ps from the held-code ramp, in each direction of the
    offset, or None where the ramp cannot be read."""
    try:
        waves, _ = loopdeck.read_trace(folder)
        early = loopdeck.read_ramp(folder)
        vdd = tools.supply()
        edges = run_edges(waves, vdd)
        _, fall, bottom, rise, _ = loopdeck.ramp_times(stimulus)
        rising, start_rising = loopmeasure.ramp_threshold(
            edges["sclk"], edges["clk0"], early["time"], early["early"], vdd / 2, fall,
            bottom, PERIOD)
        falling, start_falling = loopmeasure.ramp_threshold(
            edges["sclk"], edges["clk0"], early["time"], early["early"], vdd / 2, bottom,
            rise, PERIOD)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"loop: no threshold from the held-code ramp: {error}", file=sys.stderr)
        return None
    if start_rising == start_falling:
        print("loop: EARLY starts both sweeps of the held-code ramp alike, so the "
              "threshold cannot be read", file=sys.stderr)
        return None
    tools.figure("threshold_rising_ps", rising * 1e12)
    tools.figure("threshold_falling_ps", falling * 1e12)
    tools.figure("threshold_hysteresis_ps", (rising - falling) * 1e12)
    tools.figure("threshold_ps", max(rising, falling, key=abs) * 1e12)
    return [rising * 1e12, falling * 1e12]


def static_jobs(pool, folder, jobs):
    """The detector's mismatch copies and rx_ref's edge shift, beside the block benches."""
    return {
        "mismatch": pool.submit(detector_mismatch, folder / "mismatch"),
        "shift":    pool.submit(edge_shift, folder / "shift", tools.supply()),
        "detector": jobs["detector"],
    }


def detector_mismatch(folder):
    """Offsets in ps of the detector's fixed-seed mismatch copies, DCLK0 less SCLK."""
    offsets = phase_detector.measure_mismatch(folder)
    if isinstance(offsets, tuple):
        offsets = offsets[0]
    return np.asarray(offsets, dtype=float)


def edge_shift(folder, vdd):
    """rx_ref's delay at each end of the SCLK edge range less the middle, in ps."""
    return path.sclk_edge_shift(folder, vdd)


def static_figures(status, thresholds, fine_ps, jobs):
    """Static error with its terms, and its bound for any skew, from the settling run."""
    try:
        mismatch = loopmeasure.largest_mismatch(jobs["mismatch"].result(),
                                                jobs["detector"].result(),
                                                phase_detector.COPIES)
        tools.figure("detector_mismatch_ps", mismatch)
        shifts = jobs["shift"].result()
        total, terms = loopmeasure.static_error_terms(status["offsets"], shifts, mismatch)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"loop: no static error: {error}", file=sys.stderr)
        return
    for name, value in terms.items():
        tools.figure(f"static_{name}_ps", value)
    tools.figure("static_error_ps", total)
    if thresholds is None:
        print("loop: no static error bound without the threshold", file=sys.stderr)
        return
    try:
        step = loopmeasure.step_near(fine_ps, status["codes"][1])
    except MeasurementError as error:
        print(f"loop: no static error bound: {error}", file=sys.stderr)
        return
    tools.figure("static_step_ps", step)
    tools.figure("static_error_bound_ps",
                 loopmeasure.static_error_bound(thresholds, shifts, step, mismatch))


def lock_offset(folder, stimulus, codes):
    """The settling run's CLK0 less SCLK in ps over the settled window, at the lock
    codes alone."""
    waves, trace = loopdeck.read_trace(folder)
    edges = run_edges(waves, tools.supply())
    table = np.column_stack([trace["coarse"], trace["fine"], trace["sel"]])
    return 1e12 * loopmeasure.offset_at_codes(trace["time"], table, codes, edges["sclk"],
                                              edges["clk0"], *settled_window(stimulus),
                                              PRESET_SETTLE, PERIOD)


def standin_loop_error(short_late_ps, fine_ps, start_fine, lock_fine, lock_offset_ps):
    """Transistor line less stand-in line in ps, in the loop deck: the short run's
    starting offset less the fine steps it was started off, against the settling
    run's offset at the lock codes."""
    fine = np.asarray(fine_ps, dtype=float)
    if fine.shape != (CODES,) or not np.all(np.isfinite(fine)):
        raise MeasurementError(f"the loop check needs {CODES} finite fine delays")
    if not (math.isfinite(short_late_ps) and math.isfinite(lock_offset_ps)):
        raise MeasurementError("the loop check needs both runs' offsets")
    return short_late_ps - (fine[start_fine] - fine[lock_fine]) - lock_offset_ps


def loop_check(folder, stimulus, codes, short_late_ps, fine_ps, start_fine):
    """Both stand-in lines against the transistor line in the loop deck itself."""
    try:
        offset = lock_offset(folder, stimulus, codes)
        error = standin_loop_error(short_late_ps, fine_ps, start_fine, codes[1], offset)
    except (SimulationError, MeasurementError) as error:
        print(f"loop: the stand-ins cannot be checked in the loop deck: {error}",
              file=sys.stderr)
        return
    tools.figure("lock_offset_ps", offset)
    tools.figure("standin_loop_shift_ps", error)
    tools.figure("standin_loop_error_ps", abs(error))


def run_edges(edges, vdd):
    return {name: tools.crossings(edges["time"], edges[name], vdd / 2, "rise")
            for name in ("sclk", "clk0", "clkdiv")}


def correction_figures(trace, edges, preset, release):
    """Starting offset, and whether the first code move corrects it, from one run."""
    after = trace["time"] > release
    codes = np.column_stack([trace["coarse"], trace["fine"], trace["sel"]])
    offset = loopmeasure.starting_offset(trace["time"][after], codes[after], preset,
                                         edges["sclk"], edges["clk0"], PRESET_SETTLE, PERIOD)
    move = loopmeasure.first_move(trace["time"][after], codes[after], preset)
    return offset, int(move is not None and move == -np.sign(offset))


def short_figures(folder, stimulus, fine_step_ps):
    """Division, correction sign, starting error and power of the short transistor run.
    Returns the starting error, CLK0 late, in ps."""
    waves, trace = loopdeck.read_trace(folder)
    vdd = tools.supply()
    edges = run_edges(waves, vdd)
    preset = (stimulus.preset_coarse, stimulus.preset_fine, stimulus.preset_sel)
    late, corrected = correction_figures(trace, edges, preset, stimulus.release)
    tools.figure("short_start_late_ps", late * 1e12)
    tools.figure("short_start_steps", abs(late * 1e12) / fine_step_ps)
    tools.figure("correction_sign_ok", corrected)
    clkdiv = edges["clkdiv"][edges["clkdiv"] > stimulus.release]
    enable = clkdiv[HOST_WRITES - 1]
    tools.figure("division_errors", loopmeasure.division_errors(
        edges["sclk"], clkdiv[HOST_WRITES - 1:], SCLK_PER_CLKDIV, SHORT_EDGES))
    tools.figure("power_mw", 1e3 * loopmeasure.average_power(
        waves["time"], waves["current"], vdd, enable,
        enable + SHORT_EDGES * SCLK_PER_CLKDIV * PERIOD))
    return late * 1e12


def transistor_figures(folder, stimulus, whole=True):
    """Figures of the transistor run alone. None where the run cannot stand.

    A settling run leaves power, division and the first correction to the short run.
    """
    waves, trace = loopdeck.read_trace(folder)
    vdd = tools.supply()
    edges = run_edges(waves, vdd)
    sclk, clk0, clkdiv = edges["sclk"], edges["clk0"], edges["clkdiv"]
    release = stimulus.release
    preset = (stimulus.preset_coarse, stimulus.preset_fine, stimulus.preset_sel)

    # Starting offset and the first correction
    late, corrected = correction_figures(trace, edges, preset, release)
    early = -1e12 * late
    tools.figure("start_early_ps", early)
    if whole:
        tools.figure("correction_sign_ok", corrected)
    if not EARLY_RANGE_PS[0] <= early <= EARLY_RANGE_PS[1]:
        print(f"loop: unable to run: the presets start {early:.0f} ps early, outside "
              f"{EARLY_RANGE_PS[0]:.0f} to {EARLY_RANGE_PS[1]:.0f}; derive the stimulus again "
              "from recorded line figures", file=sys.stderr)
        return None

    # Lock over the settled window
    window = settled_window(stimulus)
    lock_time = loopmeasure.first_time(trace["time"], trace["lock"], after=release)
    locked = lock_time is not None and loopmeasure.held(trace["time"], trace["lock"], *window)
    tools.figure("locked", int(locked))
    enable = clkdiv[clkdiv > release]
    if enable.size < HOST_WRITES:
        raise MeasurementError("too few CLKDIV edges after reset release")
    codes = np.column_stack([trace["coarse"], trace["fine"], trace["sel"]])
    status = {"locked": locked, "enable": float(enable[HOST_WRITES - 1]), "relock": None,
              "codes": tuple(int(value) for value in
                             loopmeasure.per_cycle(trace["time"], codes, [window[1]])[0])}
    if lock_time is not None:
        tools.figure("lock_ns", (lock_time - release) * 1e9)
        tools.figure("clk0_runts", loopmeasure.runt_pulses(
            waves["time"], waves["clk0"], 0.1 * vdd, 0.9 * vdd, PERIOD, start=lock_time))
    if not locked:
        print("note: lock did not hold over the whole settled window; no tracking error or "
              "power is given", file=sys.stderr)
    else:
        offsets = loopmeasure.edge_offsets(sclk, clk0, *window, PERIOD) * 1e12
        # The detector's mismatch offset comes from its own bench, so the
        # specification's static error is not summed here.
        total, mean, dither = loopmeasure.static_error(offsets)
        status["offsets"] = offsets
        tools.figure("tracking_error_ps", total)
        tools.figure("mean_offset_ps", mean)
        tools.figure("dither_ps", dither)
        if whole:
            tools.figure("power_mw", 1e3 * loopmeasure.average_power(
                waves["time"], waves["current"], vdd, *window))
    if whole:
        # Counted from the enable, after the divider's power-up periods
        tools.figure("division_errors", loopmeasure.division_errors(
            sclk, enable[HOST_WRITES - 1:], SCLK_PER_CLKDIV, SHORT_EDGES))

    # Step, flag and relock
    lol_time = loopmeasure.raised_after(trace["time"], trace["lol"], stimulus.step_time)
    tools.figure("lol_flagged", int(lol_time is not None))
    # The held logic keeps lock as it was, so the relock is judged before the hold.
    relock_time = None
    running = trace["time"] <= min(stimulus.hold_time or np.inf,
                                   stimulus.advance_time or np.inf)
    if lol_time is not None:
        relock_time = loopmeasure.held_lock(trace["time"][running], trace["lock"][running],
                                            lol_time,
                                            RELOCK_HOLD_EDGES * SCLK_PER_CLKDIV * PERIOD)
    tools.figure("relocked", int(relock_time is not None))
    if relock_time is not None:
        tools.figure("relock_ns", (relock_time - stimulus.step_time) * 1e9)
        status["relock"] = relock_time
    if stimulus.advance:
        late_relock_figures(trace, stimulus)
    return status


def late_relock_figures(trace, stimulus):
    """Flag and relock after SCLK's advance, which leaves CLK0 late."""
    time, lock = trace["time"], trace["lock"]
    lol_time = loopmeasure.raised_after(time, trace["lol"], stimulus.advance_time)
    tools.figure("late_lol_flagged", int(lol_time is not None))
    relock_time = None
    if lol_time is not None:
        running = time <= (stimulus.hold_time or np.inf)
        relock_time = loopmeasure.held_lock(time[running], lock[running], lol_time,
                                            RELOCK_HOLD_EDGES * SCLK_PER_CLKDIV * PERIOD)
    tools.figure("late_relocked", int(relock_time is not None))
    if relock_time is not None:
        tools.figure("late_relock_ns", (relock_time - stimulus.advance_time) * 1e9)
        codes = np.column_stack([trace["coarse"], trace["fine"], trace["sel"]])
        coarse, fine, sel = loopmeasure.per_cycle(time, codes, [relock_time])[0]
        tools.figure("late_relock_coarse", int(coarse))
        tools.figure("late_relock_fine", int(fine))
        tools.figure("late_relock_sel", int(sel))


def replay_state(edges, trace, early, stimulus, before, interval, threshold):
    """The run's tracking state after CLKDIV edge `before`, as the replay takes it.
    The votes are read from the retimed EARLY that the logic samples."""
    window = settled_window(stimulus)
    settled = edges[(edges >= window[0]) & (edges <= before)]
    codes = np.column_stack([trace["coarse"], trace["fine"]])
    after = loopmeasure.per_cycle(trace["time"], codes, settled + PERIOD)
    code_ps = [float(coarse) * 1e6 + float(fine) for coarse, fine in after]
    sampled = loopmeasure.per_cycle(early["time"], early["retimed"] > tools.supply() / 2,
                                    settled)
    age, vote, move, last = loopmeasure.tracking_state(code_ps, sampled, interval)
    return runs.TrackState(age, vote, move, last, Threshold(*threshold))


def first_delayed_cycle(sclk, step_time, trigger):
    """SCLK cycle, counted from the rise that starts a CLKDIV edge as 0, from which the
    step delays SCLK: the rises after the step time up to that one are delayed."""
    delayed = np.count_nonzero((sclk > step_time) & (sclk <= trigger))
    return 1 - int(delayed)


def parting_edge(model_codes, measured_codes):
    """First index at which two code trajectories differ, or None where they never do."""
    for index, (model, measured) in enumerate(zip(model_codes, measured_codes)):
        if tuple(model) != tuple(measured):
            return index
    return None


def model_comparison(folder, figures, stimulus, status, threshold):
    """Model replays of the lock and of the relock beside the transistor run.

    The relock replay starts from the run's own state after the last CLKDIV edge
    before the step: its codes, its offset at those codes, its decision phase and
    votes, and its held-code threshold."""
    clock = Clock(PERIOD * 1e12, DUTY, stimulus.skew * 1e12)
    preset = (stimulus.preset_coarse, stimulus.preset_fine, stimulus.preset_sel)
    _, enable, locked = _preset_run(figures, clock, preset, stimulus.interval)
    if locked is None:
        print("note: the model's replay does not lock from the presets", file=sys.stderr)
    else:
        cycles = (locked.edge - enable) * SCLK_PER_CLKDIV
        tools.figure("model_lock_ns", (status["enable"] - loopdeck.RESET_RELEASE
                                       + cycles * PERIOD) * 1e9)

    relock_time = status["relock"]
    if relock_time is None:
        return 0
    if threshold is None:
        raise MeasurementError("the relock replay needs the held-code threshold")

    # Code trajectory from the step to the relock
    waves, trace = loopdeck.read_trace(folder)
    vdd = tools.supply()
    edges = run_edges(waves, vdd)
    clkdiv = edges["clkdiv"]
    before = clkdiv[clkdiv <= stimulus.step_time][-1]
    edges_after = clkdiv[(clkdiv >= before) & (clkdiv <= relock_time + SCLK_PER_CLKDIV * PERIOD)]
    table = np.column_stack([trace["coarse"], trace["fine"], trace["sel"]])
    codes = loopmeasure.per_cycle(trace["time"], table, edges_after + PERIOD)
    coarse, fine, sel = (int(value) for value in codes[0])

    # The run's state after the edge before the step
    state = replay_state(clkdiv, trace, loopdeck.read_ramp(folder), stimulus, before,
                         stimulus.interval, threshold)
    offset = 1e12 * loopmeasure.offset_at_codes(trace["time"], table, codes[0], edges["sclk"],
                                                edges["clk0"], *settled_window(stimulus),
                                                PRESET_SETTLE, PERIOD)
    tools.figure("step_offset_ps", offset)
    skew = runs.offset_skew(figures, coarse, fine, PERIOD * 1e12, offset, sel=sel, duty=DUTY)
    trigger = edges["sclk"][edges["sclk"] < edges_after[1]][-1]
    replay_clock = Clock(PERIOD * 1e12, DUTY, skew)
    measured = [figures.code_ps(int(c), int(f)) for c, f, _ in codes[1:]]
    records = runs.replay_from_state(figures, replay_clock, coarse, fine, sel, True,
                                     STEP * 1e12, len(measured), interval=stimulus.interval,
                                     state=state, step_cycle=first_delayed_cycle(
                                         edges["sclk"], stimulus.step_time, trigger))
    agreement = trajectory_agreement([record.code_ps for record in records], measured)
    tools.figure("model_error_pct", agreement.error_pct)
    tools.figure("model_error_max_ps", agreement.largest_ps)

    tools.figure("model_edges_compared", len(measured))
    parted = parting_edge([(record.coarse, record.fine) for record in records],
                          [(int(c), int(f)) for c, f, _ in codes[1:]])
    if parted is not None:
        tools.figure("model_parting_edge", parted + 1)
        print(f"note: the model's codes part from the run's {parted + 1} CLKDIV edges "
              "after the last edge before the step", file=sys.stderr)
    return 0


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
# Rows of the two-run form alone: the whole run has no stand-in and no short run.
TWO_RUN_ROWS = ("loop_short_start", "standin_fit", "standin_loop_fit")
LOOP_COMMAND = re.compile(r'"python3 -m benches\.loop loop[^"]*"')
ROW_NAME     = re.compile(r'^name\s*=\s*"([^"]*)"', re.MULTILINE)
WHOLE_MINUTES = 200               # three corners side by side take about an hour each


def whole_config(text, corners, options=""):
    """A copy of the configuration whose loop bench runs whole at the given corners,
    without the rows of the two-run form."""
    if not corners:
        raise ValueError("the whole form needs at least one corner")
    command = f'"python3 -m benches.loop loop{options} --whole {" ".join(corners)}"'
    text, count = LOOP_COMMAND.subn(command, text)
    if count != 1:
        raise ValueError(f"the configuration has {count} loop commands, not one")
    blocks = re.split(r"(?m)^(?=\[)", text)
    kept = []
    dropped = set()
    for block in blocks:
        name = ROW_NAME.search(block)
        if block.startswith("[[bench]]") and command in block:
            block = re.sub(r"(?m)^minutes\s*=.*$", f"minutes = {WHOLE_MINUTES}", block)
        if block.startswith("[[spec]]") and name and name.group(1) in TWO_RUN_ROWS:
            dropped.add(name.group(1))
            continue
        kept.append(block)
    missing = set(TWO_RUN_ROWS) - dropped
    if missing:
        raise ValueError(f"the configuration has no row {', '.join(sorted(missing))}")
    return "".join(kept)


def derive_command(record_path):
    values = json.loads(pathlib.Path(record_path).read_text())
    for corner in values:
        print(corner, derive_stimulus(*recorded_corner(corner, record_path),
                                      RECORDED_RUN.get(corner),
                                      recorded_fine_step(corner, record_path),
                                      RECORDED_START.get(corner)))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("bench", choices=["model", "loop", "derive", "whole-config"])
    parser.add_argument("config", nargs="?", help="configuration that whole-config copies")
    parser.add_argument("corners", nargs="*", help="corners that whole-config runs whole")
    parser.add_argument("--whole", nargs="*", default=[], metavar="CORNER",
                        help="corners whose transistor loop runs whole")
    parser.add_argument("--late-step", action="store_true",
                        help="advance SCLK by the step once the relock has held")
    parser.add_argument("--record", default=str(RECORDED),
                        help="recorded figures that derive reads")
    options = parser.parse_args(argv)
    if options.bench == "derive":
        return derive_command(options.record)
    if options.bench == "whole-config":
        extra = " --late-step" if options.late_step else ""
        print(whole_config(pathlib.Path(options.config).read_text(), options.corners, extra),
              end="")
        return 0
    folder = tools.work_folder(options.bench)
    if options.bench == "model":
        return model_bench(folder)
    return loop_bench(folder, options.whole, options.late_step)


if __name__ == "__main__":
    # A record or a configuration goes to stdout alone, without the CPU figure
    if sys.argv[1:2] in (["derive"], ["whole-config"]):
        sys.exit(main())
    tools.run_bench(main, "loop", (ValueError,))

# -----------------------------------------------------------------------------
# loop.py    block figures, model runs and the transistor loop
# -----------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import sys
import time

import numpy as np

from benches import line, loopdeck, loopmeasure, monitor, path, phase_detector
from benches import spicetools as tools
from benches.spicetools import MeasurementError, SimulationError
from model import runs
from model.figures import BlockFigures, Clock

PERIOD = 1.25e-9
DUTY = 0.45
STEP = 200e-12
WINDOW_EDGES = 24                 # CLKDIV cycles of the settled window
SHORTEST_WINDOW_EDGES = 8         # a later lock than planned may shorten it to this
LOCK_MARGIN_EDGES = 16            # slack on the model's lock time before the window
RELOCK_MARGIN_EDGES = 10          # slack on the model's relock time before the run ends
SLICE_CYCLES = 20
FULL_RUN_MINUTES = 30
TYPICAL = "tt_27C_1v80"

# At 800 MHz a code change reaches EARLY within 7 ns at tt (code buffers 0.3 ns,
# a period to enter the line, 3.1 ns of path, a period to the next REF edge and
# the resolving flop), inside one CLKDIV period. The bench therefore programs a
# decision interval of 2, and the model's replay uses the same.
INTERVAL = 2


# -----------------------------------------------------------------------------
# Block figures at this corner
# -----------------------------------------------------------------------------
def supply():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise SimulationError("SIGNOFF_VDD is not set: run the bench through signoff")
    return vdd


def open_loop_delay(folder, coarse, fine, sel=0):
    """CLKI to CLK0 through the whole top at fixed codes, in ps.

    The clock is slow enough that every edge leaves the line before the next enters.
    """
    period = 12e-9
    stimulus = loopdeck.Stimulus(period=period, duty=0.5, skew=0.0, step_time=1.0, step=0.0,
                                 stop=6 * period, preset_coarse=coarse, preset_fine=fine,
                                 preset_sel=sel)
    text = loopdeck.open_loop_deck(stimulus, f"kei-deskew open loop, {tools.corner_name()}")
    tools.run_ngspice(text, folder, "open_loop")
    wave = tools.read_wrdata(pathlib.Path(folder) / "open_loop.txt", ["clki", "clk0"])
    vdd = float(np.max(wave["clki"]))
    clki = tools.crossings(wave["time"], wave["clki"], vdd / 2, "rise")
    clk0 = tools.crossings(wave["time"], wave["clk0"], vdd / 2, "rise")
    settled = clki[clki > 2.5 * period]
    delays = [clk0[clk0 > edge][0] - edge for edge in settled if np.any(clk0 > edge)]
    if len(delays) < 3:
        raise MeasurementError("open-loop run gave too few CLK0 edges")
    return 1e12 * float(np.median(delays))


def block_figures(folder):
    """Block figures at this corner, each block on its own bench deck, run side by side."""
    folder = pathlib.Path(folder)
    with concurrent.futures.ProcessPoolExecutor(max_workers=5) as pool:
        jobs = {
            "codes":   pool.submit(line.measure_codes, folder / "line"),
            "trips":   pool.submit(monitor.measure_trips, folder / "monitor"),
            "path":    pool.submit(path.measure, folder / "path", supply()),
            "offset":  pool.submit(phase_detector.measure_offset, folder / "detector"),
            "minimum": pool.submit(open_loop_delay, folder / "open_loop", 0, 0),
        }
        results = {name: job.result() for name, job in jobs.items()}
    codes, trips, adjust = results["codes"], results["trips"], results["path"]

    # The line bench starts at its receiver; the whole path adds the adjuster.
    minimum = results["minimum"]
    shift = minimum - codes["min_delay_ps"]
    coarse = np.asarray(codes["coarse_ps"]) + shift
    fine = np.asarray(codes["fine_ps"]) - codes["fine_ps"][0]

    figures = BlockFigures(
        coarse_delay_ps=tuple(coarse), fine_delay_ps=tuple(fine), min_delay_ps=minimum,
        # The detector bench gives DCLK0 minus SCLK where EARLY flips; the
        # model counts the offset by which DCLK0 leads there.
        mirror_skew_ps=adjust["mirror_skew_ps"], pd_offset_ps=-results["offset"],
        # The path bench gives REF rise minus FB fall at the switch, so a
        # negative figure is a flop that captures ahead of DCLK0's fall.
        judge_offset_ps=-adjust["judge_offset_ps"],
        monitor_early_ps=trips["trip_early_ps"], monitor_late_ps=trips["trip_late_ps"])
    record = {field: getattr(figures, field) for field in
              ("coarse_delay_ps", "fine_delay_ps", "min_delay_ps", "mirror_skew_ps",
               "pd_offset_ps", "judge_offset_ps", "monitor_early_ps", "monitor_late_ps")}
    (folder / "block_figures.json").write_text(json.dumps(record, indent=1))
    return figures


# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------
def print_blocks(figures):
    coarse = np.asarray(figures.coarse_delay_ps)
    fine = np.asarray(figures.fine_delay_ps)
    tools.figure("min_delay_ps", figures.min_delay_ps)
    tools.figure("coarse_unit_ps", float(np.mean(np.diff(coarse))))
    tools.figure("fine_step_mean_ps", float(np.mean(np.diff(fine))))
    tools.figure("pd_offset_ps", figures.pd_offset_ps)
    tools.figure("judge_offset_ps", figures.judge_offset_ps)
    tools.figure("mirror_skew_ps", figures.mirror_skew_ps)


def model_bench(folder):
    figures = block_figures(folder)
    print_blocks(figures)
    sweep = runs.cold_start_sweep(figures)
    tools.figure("lock_unlocked_points", sweep.unlocked)
    tools.figure("lock_points", sweep.total)
    if sweep.unlocked:
        print(f"note: {sweep.unlocked} of {sweep.total} cold starts did not lock within "
              "4000 cycles", file=sys.stderr)
        tools.figure("lock_cycles", 4000)
    else:
        tools.figure("lock_cycles", sweep.worst_lock_cycles)
    worst = sweep.worst_point
    if worst:
        print(f"worst cold start: {worst[0]:.0f} MHz, duty {worst[1]:.2f}, skew {worst[2]:.0f} ps",
              file=sys.stderr)
    return 0


# -----------------------------------------------------------------------------
# Loop bench
# -----------------------------------------------------------------------------
def plan(figures):
    replay = runs.bench_sequence(figures, period_ps=PERIOD * 1e12, duty=DUTY,
                                 step_ps=STEP * 1e12, settled_edges=WINDOW_EDGES,
                                 interval=INTERVAL)
    if replay.lock_cycle is None or replay.relock_cycle is None:
        raise MeasurementError("the model's replay of the bench sequence does not relock")
    start = loopdeck.RESET_RELEASE
    step_time = start + (replay.lock_cycle + 8 * (LOCK_MARGIN_EDGES + WINDOW_EDGES)) * PERIOD
    relock_cycles = replay.relock_cycle - replay.step_cycle
    stop = step_time + (relock_cycles + 8 * RELOCK_MARGIN_EDGES) * PERIOD
    coarse, fine, sel = replay.preset
    stimulus = loopdeck.Stimulus(period=PERIOD, duty=DUTY, skew=replay.clock.skew_ps * 1e-12,
                                 step_time=step_time, step=STEP, stop=stop,
                                 preset_coarse=coarse, preset_fine=fine, preset_sel=sel,
                                 interval=INTERVAL)
    return stimulus, replay


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    if not match:
        raise MeasurementError("ngspice did not report its analysis time")
    return float(match.group(1))


def slice_timing(folder, stimulus):
    """Seconds of CPU per SCLK cycle, from a short run of the full deck."""
    stop = loopdeck.RESET_RELEASE + SLICE_CYCLES * PERIOD
    started = time.process_time()
    log = tools.run_ngspice(loopdeck.deck(stimulus, "kei-deskew loop slice", stop=stop),
                            folder, "slice")
    seconds = analysis_seconds(log)
    return seconds / (stop / PERIOD), time.process_time() - started


def loop_bench(folder):
    folder = pathlib.Path(folder)
    figures = block_figures(folder / "blocks")
    stimulus, replay = plan(figures)
    cycles = stimulus.stop / PERIOD

    per_cycle, _ = slice_timing(folder / "slice", stimulus)
    projected = per_cycle * cycles / 60
    tools.figure("run_cycles", cycles)
    tools.figure("slice_seconds_per_cycle", per_cycle)
    tools.figure("projected_minutes", projected)
    if projected > FULL_RUN_MINUTES and tools.corner_name() != TYPICAL:
        print(f"note: the transistor loop at {tools.corner_name()} is projected at "
              f"{projected:.0f} minutes; this corner takes the two-run form, not built yet",
              file=sys.stderr)
        return 0

    # The long run gets scheduling priority over the short benches that share
    # the machine, so that it ends inside the bench's time limit.
    log = tools.run_ngspice(loopdeck.deck(stimulus, f"kei-deskew loop, {tools.corner_name()}"),
                            folder / "run", "loop", priority=10)
    tools.figure("run_minutes", analysis_seconds(log) / 60)
    return report(folder / "run", figures, stimulus)


def report(folder, figures, stimulus):
    edges, trace = loopdeck.read_trace(folder)
    vdd = float(np.max(edges["sclk"]))
    sclk = tools.crossings(edges["time"], edges["sclk"], vdd / 2, "rise")
    clk0 = tools.crossings(edges["time"], edges["clk0"], vdd / 2, "rise")
    clkdiv = tools.crossings(edges["time"], edges["clkdiv"], vdd / 2, "rise")

    lock_time = loopmeasure.first_time(trace["time"], trace["lock"])
    tools.figure("locked", 1 if lock_time is not None else 0)
    if lock_time is None:
        return 0

    # The step time is fixed before the run from the model's lock time. Where the
    # transistors lock later, the window starts at the first CLKDIV edge after
    # lock, and its length is printed.
    start = max(stimulus.step_time - 8 * WINDOW_EDGES * PERIOD,
                float(clkdiv[clkdiv > lock_time][0]) if np.any(clkdiv > lock_time) else np.inf)
    window = (start, stimulus.step_time)
    cycles = (window[1] - window[0]) / (8 * PERIOD)
    settled = (cycles >= SHORTEST_WINDOW_EDGES
               and loopmeasure.held(trace["time"], trace["lock"], *window))
    if settled:
        tools.figure("window_clkdiv_cycles", cycles)
    tools.figure("lock_ns", lock_time * 1e9)
    tools.figure("clk0_runts", loopmeasure.runt_pulses(
        edges["time"], edges["clk0"], 0.1 * vdd, 0.9 * vdd, PERIOD, start=lock_time))

    if settled:
        offsets = loopmeasure.edge_offsets(sclk, clk0, *window, PERIOD) * 1e12
        # The detector's mismatch offset comes from its own bench, so the
        # specification's static error is not summed here.
        total, mean, dither = loopmeasure.static_error(offsets)
        tools.figure("tracking_error_ps", total)
        tools.figure("mean_offset_ps", mean)
        tools.figure("dither_ps", dither)
        tools.figure("power_mw", 1e3 * loopmeasure.average_power(
            edges["time"], edges["current"], vdd, *window))
    else:
        print("note: lock did not hold over the whole settled window; no static error or "
              "power is given", file=sys.stderr)

    lol_time = loopmeasure.first_time(trace["time"], trace["lol"], after=stimulus.step_time)
    tools.figure("lol_flagged", 1 if lol_time is not None else 0)
    relock_time = None
    if lol_time is not None:
        relock_time = loopmeasure.first_time(trace["time"], trace["lock"], after=lol_time)
    tools.figure("relocked", 1 if relock_time is not None else 0)
    if relock_time is None:
        return 0
    tools.figure("relock_ns", (relock_time - stimulus.step_time) * 1e9)

    # Code trajectory from the step to the relock, against the model's replay
    before = clkdiv[clkdiv <= stimulus.step_time][-1]
    edges_after = clkdiv[(clkdiv >= before) & (clkdiv <= relock_time + 8 * PERIOD)]
    coarse = loopmeasure.per_cycle(trace["time"], trace["coarse"], edges_after + PERIOD)
    fine = loopmeasure.per_cycle(trace["time"], trace["fine"], edges_after + PERIOD)
    measured = [figures.code_ps(int(c), int(f)) for c, f in zip(coarse, fine)]
    sel = int(loopmeasure.per_cycle(trace["time"], trace["sel"], [before])[0])
    skew = runs.lock_skew(figures, int(coarse[0]), int(fine[0]), PERIOD * 1e12, sel=sel,
                          duty=DUTY)
    clock = Clock(PERIOD * 1e12, DUTY, skew)
    agreement, _ = runs.relock_agreement(figures, clock, int(coarse[0]), int(fine[0]), sel,
                                         True, STEP * 1e12, measured, interval=INTERVAL)
    tools.figure("model_error_pct", agreement.error_pct)
    tools.figure("model_error_max_ps", agreement.largest_ps)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "loop"])
    bench = parser.parse_args().bench
    folder = tools.work_folder(bench)
    if bench == "model":
        return model_bench(folder)
    return loop_bench(folder)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

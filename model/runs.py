# -----------------------------------------------------------------------------
# runs.py    cold start, sweep and bench replays of the model
# -----------------------------------------------------------------------------

import dataclasses
import random

import numpy as np

from model.compare import trajectory_agreement
from model.control import (CARRY_LOW, INTERVAL, PRESET_COARSE, PRESET_FINE, PRESET_SEL,
                           DeskewCtrl, State)
from model.figures import CODES, Clock, mean_fine_step_ps
from model.loop import SCLK_PER_CLKDIV, Loop
from model import judgment
from model.judgment import remaining_ps as remaining_delay_ps

SWEEP_MHZ = (320.0, 440.0, 560.0, 680.0, 800.0)
SWEEP_DUTIES = (0.40, 0.50, 0.60)
SWEEP_SKEWS = 24
RELOCK_LIMIT_CYCLES = 1000
RANDOM_STARTS = 1000
RANDOM_SEED = 1
SETTLED_EDGES = 16
ERROR_STEPS = 1.5
SPEC_MHZ = (320.0, 800.0)
SPEC_DUTIES = (0.40, 0.60)


def trajectory(records):
    """Coarse, fine and delay-equivalent code (ps) per CLKDIV edge."""
    return {
        "edge":    np.array([record.edge for record in records]),
        "coarse":  np.array([record.coarse for record in records]),
        "fine":    np.array([record.fine for record in records]),
        "code_ps": np.array([record.code_ps for record in records]),
    }


def lock_skew(figures, coarse, fine, period_ps, sel=0, duty=None):
    """SCLK skew that puts DCLK0 (plus the detector offset) on SCLK at these codes.

    With SEL 1 the line starts from CLKI's falling edge, so the duty is needed.
    """
    if sel and duty is None:
        raise ValueError("lock_skew needs the duty when SEL is 1")
    source = duty * period_ps if sel else 0.0
    skew = (source + figures.path_delay_ps(coarse, fine) - figures.mirror_skew_ps
            + figures.pd_offset_ps)
    return skew % period_ps


# -----------------------------------------------------------------------------
# Cold start
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class ColdStart:
    lock_cycle: object
    cal_fail: bool
    records: list
    start_edge: int
    selftest_fail: bool = False
    settled_error_ps: object = None

    @property
    def trajectory(self):
        return trajectory(self.records)


def cold_start(figures, clock, interval=3, limit_cycles=4000, update_en=1, settled_edges=0):
    """From reset through a cold start until lock or cal_fail.

    lock_cycle counts SCLK cycles from the edge that writes CTRL.enable, or is None.
    With settled_edges, the run goes on through the self-test that follows lock
    and that many edges more, and settled_error_ps is the worst |CLK0 - SCLK| there.
    """
    loop = Loop(figures, clock)
    start = loop.start(interval=interval)
    ended = loop.run_until(lambda record: record.lock or record.cal_fail,
                           limit_cycles // SCLK_PER_CLKDIV, update_en)
    lock_cycle, settled = None, None
    if ended is not None and ended.lock:
        lock_cycle = (ended.edge - start) * SCLK_PER_CLKDIV
        if settled_edges:
            tested = ended.state == State.LOCKED or loop.run_until(
                lambda record: record.state == State.LOCKED, limit_cycles // SCLK_PER_CLKDIV,
                update_en)
            if tested:
                window = [loop.step(update_en=update_en) for _ in range(settled_edges)]
                settled = max(abs(record.error_ps) for record in window)
    return ColdStart(lock_cycle, bool(ended is not None and ended.cal_fail),
                     loop.records, start, bool(loop.ctrl.selftest_fail), settled)


@dataclasses.dataclass(frozen=True)
class Sweep:
    worst_lock_cycles: object
    unlocked: int
    points: list
    worst_point: object

    @property
    def total(self):
        return len(self.points)


def cold_start_sweep(figures, frequencies_mhz=SWEEP_MHZ, duties=SWEEP_DUTIES,
                     skews=SWEEP_SKEWS, interval=3, limit_cycles=4000):
    """Worst cold-start lock over rate, duty and skew across one period.

    points holds (MHz, duty, skew ps, lock cycle or None). worst_lock_cycles is the
    worst over the points that locked, and unlocked counts the others.
    """
    points = []
    for frequency in frequencies_mhz:
        for duty in duties:
            period = 1e6 / frequency
            for index in range(skews):
                skew = period * index / skews
                result = cold_start(figures, Clock(period, duty, skew), interval, limit_cycles)
                points.append((frequency, duty, skew, result.lock_cycle))
    locked = [point for point in points if point[3] is not None]
    worst = max(locked, key=lambda point: point[3]) if locked else None
    return Sweep(worst[3] if worst else None, len(points) - len(locked), points, worst)


@dataclasses.dataclass(frozen=True)
class RandomStarts:
    worst_lock_cycles: object
    unlocked: int
    bottom_locks: int
    selftest_failures: int
    points: list
    past_limit: int = 0
    worst_point: object = None
    state_edges: dict = dataclasses.field(default_factory=dict)

    @property
    def total(self):
        return len(self.points)


def edges_by_state(result):
    """CLKDIV edges spent in each state from the enabling write to lock."""
    lock = next(record.edge for record in result.records if record.lock)
    counts = {}
    for record in result.records[result.start_edge:lock]:
        counts[record.state] = counts.get(record.state, 0) + 1
    return counts


def random_cold_starts(figures, starts=RANDOM_STARTS, seed=RANDOM_SEED,
                       frequencies_mhz=SPEC_MHZ, duties=SPEC_DUTIES, limit_cycles=4000,
                       settled_edges=SETTLED_EDGES):
    """Cold starts at random rate, duty and skew, drawn uniformly with a fixed seed.

    points holds (MHz, duty, skew ps, lock cycle or None, coarse, fine, sel, settled
    error ps or None) at the end of each run. A bottom lock is a lock at coarse 0
    with the fine code at or below the carry threshold, which leaves no room to
    track down. past_limit counts the runs whose error after the self-test exceeds
    1.5 mean fine steps, or that never finish it.
    """
    generator = random.Random(seed)
    limit = ERROR_STEPS * mean_fine_step_ps(figures)
    points, bottom, failed_tests, past, spent = [], 0, 0, 0, {}
    for _ in range(starts):
        frequency = generator.uniform(*frequencies_mhz)
        duty = generator.uniform(*duties)
        period = 1e6 / frequency
        skew = generator.uniform(0.0, period)
        result = cold_start(figures, Clock(period, duty, skew), limit_cycles=limit_cycles,
                            settled_edges=settled_edges)
        lock = next((record for record in result.records if record.lock), result.records[-1])
        points.append((frequency, duty, skew, result.lock_cycle, lock.coarse, lock.fine,
                       lock.sel, result.settled_error_ps))
        if result.lock_cycle is not None and lock.coarse == 0 and lock.fine <= CARRY_LOW:
            bottom += 1
        if result.lock_cycle is not None:
            for state, count in edges_by_state(result).items():
                spent[state] = max(spent.get(state, 0), count)
            if settled_edges:
                past += result.settled_error_ps is None or result.settled_error_ps > limit
        failed_tests += result.selftest_fail
    locked = [point for point in points if point[3] is not None]
    worst = max(locked, key=lambda point: point[3]) if locked else None
    return RandomStarts(worst[3] if worst else None, len(points) - len(locked), bottom,
                        failed_tests, points, past, worst, spent)


@dataclasses.dataclass(frozen=True)
class Remaining:
    worst_share: float
    worst_point: tuple
    points: list


def judged_remaining(figures, starts=RANDOM_STARTS, seed=RANDOM_SEED, frequencies_mhz=SPEC_MHZ,
                     duties=SPEC_DUTIES):
    """Delay left to cover after the judgment, over the random sweep's clocks.

    points holds (MHz, duty, skew ps, SEL, remaining ps, allowance ps), where the
    allowance is judgment.bound_ps: 0.6 T plus the figures' late bias plus four
    fine steps. worst_share is the largest remaining delay as a share of its allowance.
    """
    generator = random.Random(seed)
    points = []
    for _ in range(starts):
        frequency = generator.uniform(*frequencies_mhz)
        duty = generator.uniform(*duties)
        period = 1e6 / frequency
        clock = Clock(period, duty, generator.uniform(0.0, period))
        sel = judgment.judged_sel(figures, clock)
        points.append((frequency, duty, clock.skew_ps, sel,
                       remaining_delay_ps(figures, clock, sel),
                       judgment.bound_ps(figures, clock)))
    worst = max(points, key=lambda point: point[4] / point[5])
    return Remaining(worst[4] / worst[5], worst, points)


def lock_cycles_figure(figures, starts=RANDOM_STARTS, seed=RANDOM_SEED):
    """Cold-start figure: the worst of the grid and of the seeded random sweep.

    Returns (cycles or None when a point does not lock, grid, random sweep).
    """
    grid = cold_start_sweep(figures)
    sweep = random_cold_starts(figures, starts=starts, seed=seed, settled_edges=0)
    if grid.unlocked or sweep.unlocked:
        return None, grid, sweep
    return max(grid.worst_lock_cycles, sweep.worst_lock_cycles), grid, sweep


# -----------------------------------------------------------------------------
# Relock after a disturbance
# -----------------------------------------------------------------------------

RELOCK_STARTS = ((4, 8, 0), (16, 16, 0), (27, 24, 1))
RELOCK_SKEW_STEPS = (0.05, 0.15, 0.3, 0.5, 0.7, 0.9, 1.0)
RELOCK_MHZ = (320.0, 560.0, 800.0)
RELOCK_DUTIES = (0.40, 0.60)


@dataclasses.dataclass(frozen=True)
class Relocks:
    worst_cycles: object
    failures: int
    points: list
    worst_point: object

    @property
    def total(self):
        return len(self.points)


def relock_cycles(records, error_limit_ps):
    """SCLK cycles from edge 0 to the edge where lock rises again, 0 if lock never fell.

    None when lock is low at the end or the final error exceeds error_limit_ps.
    """
    if not records:
        raise ValueError("relock_cycles needs at least one record")
    final = records[-1]
    if not final.lock or abs(final.error_ps) > error_limit_ps:
        return None
    dropped = next((record.edge for record in records if not record.lock), None)
    if dropped is None:
        return 0
    return next(record.cycle for record in records[dropped:] if record.lock) - records[0].cycle


def disturbances(period_ps, duty, skew_steps=RELOCK_SKEW_STEPS, frequencies_mhz=RELOCK_MHZ,
                 duties=RELOCK_DUTIES):
    """(label, period ps, duty, added SCLK delay ps) for one starting clock."""
    cases = []
    for fraction in skew_steps:
        for sign in (1, -1):
            cases.append(("skew %+.2f period" % (sign * fraction), period_ps, duty,
                          sign * fraction * period_ps))
    for frequency in frequencies_mhz:
        if abs(1e6 / frequency - period_ps) > 1.0:
            cases.append(("rate %.0f MHz" % frequency, 1e6 / frequency, duty, 0.0))
    for changed in duties:
        if abs(changed - duty) > 1e-9:
            cases.append(("duty %.0f%%" % (100 * changed), period_ps, changed, 0.0))
    return cases


def relock_sweep(figures, starts=RELOCK_STARTS, start_mhz=(320.0, 800.0), start_duty=0.50,
                 edges=None, **options):
    """Worst relock over disturbances from locked states, each a replay in tracking.

    The controller is loaded locked at each start's codes with SCLK aligned to them,
    and the clock is then changed before the first edge. points holds (start MHz,
    codes, label, cycles or None). Every point that is not locked at the end, or
    locked far from SCLK, counts as a failure.
    """
    edges = edges or 2 * RELOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV
    points = []
    for frequency in start_mhz:
        period = 1e6 / frequency
        for coarse, fine, sel in starts:
            skew = lock_skew(figures, coarse, fine, period, sel, start_duty)
            for label, new_period, duty, delta in disturbances(period, start_duty, **options):
                clock = Clock(new_period, duty, skew + delta)
                records = replay_from_state(figures, clock, coarse, fine, sel, True, 0.0, edges)
                cycles = relock_cycles(records, figures.monitor_late_ps)
                points.append((frequency, (coarse, fine, sel), label, cycles))
    relocked = [point for point in points if point[3] is not None]
    worst = max(relocked, key=lambda point: point[3]) if relocked else None
    return Relocks(worst[3] if worst else None, len(points) - len(relocked), points, worst)


# -----------------------------------------------------------------------------
# Bench sequence
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class BenchReplay:
    records: list
    clock: Clock
    preset: tuple
    lock_cycle: object
    lol_cycle: object
    relock_cycle: object
    step_cycle: int
    run_cycles: int

    @property
    def trajectory(self):
        return trajectory(self.records)


def bench_setup(figures, period_ps=1250.0, duty=0.45, lock_coarse=16, early_ps=300.0):
    """Preset coarse code and a skew that needs exactly early_ps more delay than it.

    The preset is chosen so that lock lands about half a unit above lock_coarse.
    """
    aim = figures.code_ps(lock_coarse, 0) + figures.coarse_unit_ps(lock_coarse) / 2 - early_ps
    preset = min(range(CODES), key=lambda code: abs(figures.code_ps(code, 0) - aim))
    target = figures.path_delay_ps(preset, 0) + early_ps
    skew = (target - figures.mirror_skew_ps + figures.pd_offset_ps) % period_ps
    return Clock(period_ps, duty, skew), (preset, 0, 0)


def bench_sequence(figures, period_ps=1250.0, duty=0.45, step_ps=200.0, settled_edges=24,
                   tail_edges=4, interval=3, lock_coarse=16, early_ps=300.0, limit_edges=400):
    """Preset start, lock, a settled window, an SCLK delay step and relock.

    Cycles are SCLK cycles from the reset edge. The step delays SCLK from the cycle
    after the CLKDIV edge that ends the settled window. run_cycles covers every edge
    simulated, up to tail_edges CLKDIV edges after the relock edge.
    """
    clock, preset = bench_setup(figures, period_ps, duty, lock_coarse, early_ps)
    loop = Loop(figures, clock)
    coarse, fine, sel = preset
    loop.start(interval=interval, preset=True,
               registers=((PRESET_COARSE, coarse), (PRESET_FINE, fine), (PRESET_SEL, sel)))

    locked = loop.run_until(lambda record: record.lock, limit_edges)
    if locked is None:
        return BenchReplay(loop.records, clock, preset, None, None, None, 0, 0)
    for _ in range(settled_edges):
        loop.step()

    step_cycle = loop.edge * SCLK_PER_CLKDIV - SCLK_PER_CLKDIV + 1
    loop.clock = clock.with_step(step_cycle, step_ps)
    flagged = loop.run_until(lambda record: record.lol, limit_edges)
    relocked = None
    if flagged is not None:
        relocked = loop.run_until(lambda record: record.lock, limit_edges)
    if relocked is not None:
        for _ in range(tail_edges):
            loop.step()

    def cycle(record):
        return None if record is None else record.cycle

    return BenchReplay(loop.records, loop.clock, preset, cycle(locked), cycle(flagged),
                       cycle(relocked), step_cycle, loop.edge * SCLK_PER_CLKDIV)


# -----------------------------------------------------------------------------
# Replay from a given state
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TrackState:
    """A run's tracking state at the CLKDIV edge that a replay starts from.

    age counts the edges since the last decision, less one, as the controller
    holds it at that edge. early is EARLY as sampled on the edge before.
    """

    age: int
    previous_vote: object
    previous_move: object
    early: int
    threshold: object = None


def offset_skew(figures, coarse, fine, period_ps, offset_ps, sel=0, duty=None):
    """SCLK skew that puts CLK0 offset_ps after SCLK at these codes."""
    if sel and duty is None:
        raise ValueError("offset_skew needs the duty when SEL is 1")
    source = duty * period_ps if sel else 0.0
    return (source + figures.path_delay_ps(coarse, fine) - offset_ps) % period_ps


def replay_from_state(figures, clock, coarse, fine, sel, locked, step_ps, edges,
                      step_edge=0, interval=3, update_en=1, state=None, step_cycle=None):
    """Controller loaded in tracking at the given codes, SCLK delayed by step_ps.

    The step applies from the SCLK cycle after CLKDIV edge step_edge, or from
    step_cycle where it is given. With state,
    the controller takes the run's decision phase and votes, and the detector
    its threshold. Returns one record per CLKDIV edge, edge 0 first.
    """
    ctrl = DeskewCtrl()
    ctrl.load(coarse, fine, sel, locked, update_en)
    if interval != 3:
        ctrl.registers[INTERVAL] = interval
    threshold, early = None, 0
    if state is not None:
        if not 0 <= state.age < interval:
            raise ValueError(f"an age of {state.age} does not fit an interval of {interval}")
        ctrl.age = state.age
        ctrl.previous_vote = state.previous_vote
        ctrl.previous_move = state.previous_move
        ctrl.early_s = early = int(state.early)
        threshold = state.threshold
    if step_cycle is None:
        step_cycle = step_edge * SCLK_PER_CLKDIV + 1
    loop = Loop(figures, clock.with_step(step_cycle, step_ps), ctrl,
                codes=(coarse, fine, sel), threshold=threshold, early=early)
    for _ in range(edges):
        loop.step(update_en=update_en)
    return loop.records


def recalibrated(records):
    return any(record.state == State.SETTLE for record in records)


def relock_agreement(figures, clock, coarse, fine, sel, locked, step_ps, measured_ps, **options):
    """Replay over as many CLKDIV edges as the measured trajectory holds, and compare."""
    if measured_ps is None or len(measured_ps) < 2:
        raise ValueError("the measured trajectory needs two or more edges")
    records = replay_from_state(figures, clock, coarse, fine, sel, locked, step_ps,
                                len(measured_ps), **options)
    model_ps = [record.code_ps for record in records]
    return trajectory_agreement(model_ps, measured_ps), records


# -----------------------------------------------------------------------------
# Full sweeps
# -----------------------------------------------------------------------------

def main():
    """Full cold-start and relock sweeps on the recorded figures of each corner."""
    from model.figures import CORNERS, recorded_figures

    starts = tuple((coarse, fine, sel) for coarse in (1, 4, 10, 16, 22, 27, 30)
                   for fine in (6, 20) for sel in (0, 1))
    steps = (0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
    for corner in CORNERS:
        name, figures = corner[:2], recorded_figures(corner)
        cold = random_cold_starts(figures)
        print(f"{name}_cold_worst_cycles = {cold.worst_lock_cycles}")
        print(f"{name}_cold_worst_point = {cold.worst_point}")
        print(f"{name}_cold_unlocked = {cold.unlocked}")
        print(f"{name}_cold_bottom_locks = {cold.bottom_locks}")
        print(f"{name}_cold_past_error_limit = {cold.past_limit}")
        print(f"{name}_cold_selftest_failures = {cold.selftest_failures}")
        remaining = judged_remaining(figures)
        worst = remaining.worst_point
        print(f"{name}_judged_remaining_worst_ps = {worst[4]:.1f} against {worst[5]:.1f} "
              f"at {worst[0]:.1f} MHz, duty {worst[1]:.3f}, skew {worst[2]:.1f} ps, SEL {worst[3]}")
        relocks = relock_sweep(figures, starts=starts, skew_steps=steps, frequencies_mhz=SWEEP_MHZ)
        print(f"{name}_relock_worst_cycles = {relocks.worst_cycles}")
        print(f"{name}_relock_failures = {relocks.failures} of {relocks.total}")
        print(f"{name}_relock_worst_point = {relocks.worst_point}")


if __name__ == "__main__":
    main()

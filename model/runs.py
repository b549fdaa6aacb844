# -----------------------------------------------------------------------------
# runs.py    cold start, sweep and bench replays of the model
# -----------------------------------------------------------------------------

import dataclasses

import numpy as np

from model.compare import trajectory_agreement
from model.control import (INTERVAL, PRESET_COARSE, PRESET_FINE, PRESET_SEL, DeskewCtrl,
                           State)
from model.figures import CODES, Clock
from model.loop import SCLK_PER_CLKDIV, Loop

SWEEP_MHZ = (320.0, 440.0, 560.0, 680.0, 800.0)
SWEEP_DUTIES = (0.40, 0.50, 0.60)
SWEEP_SKEWS = 24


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

    @property
    def trajectory(self):
        return trajectory(self.records)


def cold_start(figures, clock, interval=3, limit_cycles=4000, update_en=1):
    """From reset through a cold start until lock or cal_fail.

    lock_cycle counts SCLK cycles from the edge that writes CTRL.enable, or is None.
    """
    loop = Loop(figures, clock)
    start = loop.start(interval=interval)
    ended = loop.run_until(lambda record: record.lock or record.cal_fail,
                           limit_cycles // SCLK_PER_CLKDIV, update_en)
    lock_cycle = None
    if ended is not None and ended.lock:
        lock_cycle = (ended.edge - start) * SCLK_PER_CLKDIV
    return ColdStart(lock_cycle, bool(ended is not None and ended.cal_fail),
                     loop.records, start)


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

def replay_from_state(figures, clock, coarse, fine, sel, locked, step_ps, edges,
                      step_edge=0, interval=3, update_en=1):
    """Controller loaded in tracking at the given codes, SCLK delayed by step_ps.

    The step applies from the SCLK cycle after CLKDIV edge step_edge. Returns one
    record per CLKDIV edge, edge 0 first.
    """
    ctrl = DeskewCtrl()
    ctrl.load(coarse, fine, sel, locked, update_en)
    if interval != 3:
        ctrl.registers[INTERVAL] = interval
    loop = Loop(figures, clock.with_step(step_edge * SCLK_PER_CLKDIV + 1, step_ps), ctrl,
                codes=(coarse, fine, sel))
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

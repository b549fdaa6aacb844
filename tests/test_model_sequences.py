# -----------------------------------------------------------------------------
# test_model_sequences.py    controller sequences in the closed-loop model
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from model import (Clock, Loop, State, cold_start, fast_figures, lock_skew, slow_figures,
                   typical_figures)
from model.control import (CARRY_LOW, CTRL, CTRL_PRESET, CTRL_START, CTRL_TRACK,
                           PRESET_COARSE, PRESET_FINE, PRESET_SEL, RESET_SYNC_EDGES)
from model.loop import SCLK_PER_CLKDIV, Record
from model.runs import (RELOCK_LIMIT_CYCLES, disturbances, random_cold_starts, relock_cycles,
                        relock_sweep)

CORNERS = {"ff": fast_figures, "tt": typical_figures, "ss": slow_figures}
CI_STARTS = 2000

# DCLK0 falls 5 ps before SCLK at minimum codes (tt, 320 MHz, 40% duty)
BOUNDARY_CLOCK = Clock(3125.0, 0.40, 545.0)


def bottom(record):
    return record.coarse == 0 and record.fine <= CARRY_LOW


# -----------------------------------------------------------------------------
# Range end
# -----------------------------------------------------------------------------

def test_boundary_cold_start_locks_away_from_the_bottom():
    result = cold_start(typical_figures(), BOUNDARY_CLOCK)
    final = result.records[-1]
    assert result.lock_cycle is not None and result.lock_cycle < 1000
    assert not bottom(final) and final.sel == 1
    assert not result.selftest_fail


def tracking_at_bottom():
    loop = Loop(typical_figures(), BOUNDARY_CLOCK)
    loop.step(rst_n=0)
    for address, data in ((PRESET_COARSE, 0), (PRESET_FINE, 1), (PRESET_SEL, 0)):
        loop.write(address, data)
    loop.write(CTRL, CTRL_START | CTRL_PRESET | CTRL_TRACK)
    locked = loop.run_until(lambda record: record.lock, 60)
    assert locked is not None and (locked.coarse, locked.sel) == (0, 0)
    return loop, locked


def test_range_end_with_update_enable_low_holds_codes_and_raises_lol():
    loop, locked = tracking_at_bottom()
    loop.clock = BOUNDARY_CLOCK.with_step(loop.edge * SCLK_PER_CLKDIV + 1, -30.0)

    held = [loop.step(update_en=0) for _ in range(80)]
    assert {(record.coarse, record.sel) for record in held} == {(0, 0)}
    assert held[-1].lol == 1 and held[-1].lock == 0
    assert max(abs(record.error_ps) for record in held) < 40.0
    assert held[-1].state == State.JUDGE

    released = loop.edge
    relocked = loop.run_until(lambda record: record.lock, 1000 // SCLK_PER_CLKDIV)
    assert relocked is not None
    assert (relocked.edge - released) * SCLK_PER_CLKDIV < 1000
    assert not bottom(relocked) and relocked.lol == 0


# -----------------------------------------------------------------------------
# Cold starts at random rate, duty and skew
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_random_cold_starts_never_lock_at_the_bottom(corner):
    result = random_cold_starts(CORNERS[corner](), starts=CI_STARTS, seed=1)
    assert result.total == CI_STARTS
    assert result.unlocked == 0 and result.bottom_locks == 0
    assert result.selftest_failures == 0
    assert result.worst_lock_cycles < 1000


def test_random_cold_starts_are_seeded_and_cover_the_ranges():
    first = random_cold_starts(typical_figures(), starts=40, seed=3)
    again = random_cold_starts(typical_figures(), starts=40, seed=3)
    assert first.points == again.points
    frequencies = [point[0] for point in first.points]
    duties = [point[1] for point in first.points]
    assert 320.0 <= min(frequencies) < 400.0 and 720.0 < max(frequencies) <= 800.0
    assert 0.40 <= min(duties) < 0.43 and 0.57 < max(duties) <= 0.60


# -----------------------------------------------------------------------------
# Relock
# -----------------------------------------------------------------------------

def records_from(locks, error_ps=2.0):
    return [Record(edge, State.LOCKED if lock else State.REACQ, 16, 8, 0, lock, 1 - lock, 0,
                   0.0, error_ps) for edge, lock in enumerate(locks)]


def test_relock_cycles_known_answers():
    assert relock_cycles(records_from([1, 1, 0, 0, 0, 1, 1]), 100.0) == 5 * SCLK_PER_CLKDIV
    assert relock_cycles(records_from([0, 0, 1]), 100.0) == 2 * SCLK_PER_CLKDIV
    assert relock_cycles(records_from([1, 1, 1]), 100.0) == 0
    assert relock_cycles(records_from([1, 0, 0]), 100.0) is None
    assert relock_cycles(records_from([1, 0, 1], error_ps=150.0), 100.0) is None
    with pytest.raises(ValueError):
        relock_cycles([], 100.0)


def test_disturbances_cover_both_signs_rates_and_duties():
    cases = disturbances(1250.0, 0.50)
    steps = [delta for label, _, _, delta in cases if label.startswith("skew")]
    assert min(steps) == -1250.0 and max(steps) == 1250.0
    assert {round(period) for _, period, _, _ in cases} == {1250, 3125, 1786}
    assert {duty for _, _, duty, _ in cases} == {0.40, 0.50, 0.60}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_relock_takes_under_1000_cycles(corner):
    result = relock_sweep(CORNERS[corner]())
    assert result.failures == 0
    assert result.worst_cycles < RELOCK_LIMIT_CYCLES
    assert result.worst_cycles == max(point[3] for point in result.points)
    assert sum(1 for point in result.points if point[3]) > result.total // 2


# -----------------------------------------------------------------------------
# Judgment boundary
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("fb_after_ref", [30.0, -30.0])
@pytest.mark.parametrize("judge_offset", [40.0, -40.0])
def test_judgment_boundary_at_320mhz_locks_in_time(fb_after_ref, judge_offset):
    figures = fast_figures(judge_offset_ps=judge_offset)
    period = 1e6 / 320.0
    clock = Clock(period, 0.50, lock_skew(figures, 0, 0, period) - fb_after_ref)
    result = cold_start(figures, clock)
    assert not result.cal_fail
    assert result.lock_cycle is not None and result.lock_cycle < 1000
    locked = np.array([record.error_ps for record in result.records if record.lock])
    assert np.all(np.abs(locked) < 12.0)


def test_reset_release_delays_the_start_by_two_edges():
    loop = Loop(typical_figures(), BOUNDARY_CLOCK)
    start = loop.start()
    states = [loop.step().state for _ in range(RESET_SYNC_EDGES + 1)]
    assert start == 1
    assert states == [State.IDLE, State.SETTLE, State.SETTLE]

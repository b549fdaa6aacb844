# -----------------------------------------------------------------------------
# test_model_sequences.py    controller sequences in the closed-loop model
# -----------------------------------------------------------------------------

import functools

import numpy as np
import pytest

from model import (Clock, Loop, State, cold_start, fast_figures, lock_skew, slow_figures,
                   typical_figures)
from model.control import (CARRY_K, CARRY_LOW, CHECKS, CHECKS_K_KEPT, CTRL, CTRL_PRESET,
                           CTRL_START, CTRL_TRACK, PRESET_COARSE, PRESET_FINE, PRESET_SEL,
                           RESET_SYNC_EDGES, cold_start_bound)
from model.figures import CORNERS as RECORDED_CORNERS
from model.figures import mean_fine_step_ps, recorded_figures
from model.loop import SCLK_PER_CLKDIV, Record
from model.runs import (ERROR_STEPS, RANDOM_STARTS, RELOCK_LIMIT_CYCLES, SETTLED_EDGES,
                        disturbances, edges_by_state, judged_remaining, lock_cycles_figure,
                        random_cold_starts, relock_cycles, relock_sweep, remaining_delay_ps)

CORNERS = {"ff": fast_figures, "tt": typical_figures, "ss": slow_figures}
SS = "ss_125C_1v71"
FF = "ff_m40C_1v89"


@functools.lru_cache(maxsize=None)
def recorded_sweep(corner):
    return random_cold_starts(recorded_figures(corner))


def sel_flips(records):
    chosen = [record.sel for record in records
              if record.state not in (State.IDLE, State.SETTLE, State.JUDGE)]
    return sum(1 for before, after in zip(chosen, chosen[1:]) if before != after)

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

@pytest.mark.parametrize("corner", RECORDED_CORNERS)
def test_random_cold_starts_never_lock_at_the_bottom(corner):
    result = recorded_sweep(corner)
    assert result.total == RANDOM_STARTS
    assert result.unlocked == 0 and result.bottom_locks == 0
    assert result.selftest_failures == 0
    assert result.worst_lock_cycles < 1000


@pytest.mark.parametrize("corner", RECORDED_CORNERS)
def test_random_cold_starts_settle_within_one_and_a_half_fine_steps(corner):
    result = recorded_sweep(corner)
    limit = ERROR_STEPS * mean_fine_step_ps(recorded_figures(corner))
    errors = [point[7] for point in result.points]
    assert result.past_limit == sum(1 for error in errors if error is None or error > limit)
    assert result.past_limit == 0


@pytest.mark.parametrize("corner", RECORDED_CORNERS)
def test_cold_start_bound_holds_state_by_state(corner):
    bound = cold_start_bound()
    assert sum(bound.values()) * SCLK_PER_CLKDIV < 1000
    spent = recorded_sweep(corner).state_edges
    assert set(spent) <= set(bound)
    assert all(spent[state] <= bound[state] for state in spent), spent
    assert recorded_sweep(corner).worst_lock_cycles <= sum(bound.values()) * SCLK_PER_CLKDIV


def test_cold_start_bound_scales_with_the_interval():
    three, five = cold_start_bound(3), cold_start_bound(5)
    assert sum(three.values()) == 123
    assert five[State.CSAR] == 50 and five[State.SETTLE] == three[State.SETTLE]


def test_edges_by_state_adds_up_to_the_lock_cycle():
    result = cold_start(recorded_figures(SS), Clock.from_mhz(581.7, 0.462, 544.6))
    spent = edges_by_state(result)
    assert sum(spent.values()) * SCLK_PER_CLKDIV == result.lock_cycle
    assert spent[State.JUDGE] == 9 and spent[State.KSEARCH] == 9


@pytest.mark.parametrize("grid_cycles, random_cycles", [(744, 848), (848, 744)])
def test_lock_figure_takes_the_larger_in_either_order(monkeypatch, grid_cycles, random_cycles):
    from model import runs

    def fake(cycles):
        return lambda *args, **options: runs.Sweep(cycles, 0, [], None)
    monkeypatch.setattr(runs, "cold_start_sweep", fake(grid_cycles))
    monkeypatch.setattr(runs, "random_cold_starts", fake(random_cycles))
    assert runs.lock_cycles_figure(None)[0] == 848


def test_lock_figure_is_the_worst_of_grid_and_random_sweep():
    figures = recorded_figures(SS)
    cycles, grid, sweep = lock_cycles_figure(figures, starts=50, seed=5)
    assert sweep.total == 50 and grid.total == 360
    assert cycles == max(grid.worst_lock_cycles, sweep.worst_lock_cycles)
    short_line = typical_figures(coarse_delay_ps=[540.0 + 20.0 * code for code in range(32)])
    cycles, grid, sweep = lock_cycles_figure(short_line, starts=20, seed=5)
    assert cycles is None and grid.unlocked + sweep.unlocked > 0


# -----------------------------------------------------------------------------
# Cases on the recorded figures
# -----------------------------------------------------------------------------

def settled_case(corner, clock):
    figures = recorded_figures(corner)
    result = cold_start(figures, clock, settled_edges=SETTLED_EDGES)
    assert result.lock_cycle is not None and result.lock_cycle < 1000
    assert result.settled_error_ps <= ERROR_STEPS * mean_fine_step_ps(figures)
    return result


def test_ss_581mhz_lock_settles_with_the_measured_carry_size():
    # With K fixed at 14 the carry after lock moved 150 ps against a 176 ps unit.
    result = settled_case(SS, Clock.from_mhz(581.7, 0.462, 544.6))
    assert any(record.state == State.KSEARCH for record in result.records)


def test_ss_347mhz_cold_start_stays_inside_the_bound():
    result = settled_case(SS, Clock.from_mhz(346.87, 0.4329, 68.0))
    assert result.lock_cycle <= sum(cold_start_bound().values()) * SCLK_PER_CLKDIV


def test_ss_coarse_0_fine_10_reruns_and_measures_k():
    figures = recorded_figures(SS)
    period = 2500.0
    loop = Loop(figures, Clock(period, 0.40, lock_skew(figures, 0, 10, period)))
    loop.start()
    locked = loop.run_until(lambda record: record.lock, 125)
    loop.run_until(lambda record: record.state == State.LOCKED, 40)
    window = [loop.step() for _ in range(SETTLED_EDGES)]
    fsar = [record for record in loop.records if record.state == State.FSAR]
    assert fsar[0].coarse == 0 and fsar[0].sel == 0
    assert locked is not None and locked.coarse > 0 and locked.sel == 1
    assert not loop.ctrl.read(CHECKS) & CHECKS_K_KEPT
    assert 15 <= loop.ctrl.read(CARRY_K) <= 16
    assert max(abs(record.error_ps) for record in window) <= (
        ERROR_STEPS * mean_fine_step_ps(figures))


def test_ff_crossing_at_coarse_31_locks_a_period_lower_with_a_measured_k():
    figures = recorded_figures(FF)
    period = 3125.0
    result = settled_case(FF, Clock(period, 0.50, lock_skew(figures, 31, 10, period)))
    lock = next(record for record in result.records if record.lock)
    assert lock.coarse < 31
    assert any(record.state == State.KSEARCH for record in result.records)


def test_ss_judgment_case_locks_with_at_most_one_sel_flip():
    result = settled_case(SS, Clock(2780.2, 0.436, 1617.0))
    assert sel_flips(result.records) <= 1


@pytest.mark.parametrize("corner", RECORDED_CORNERS)
def test_random_cold_starts_flip_sel_at_most_once(corner):
    figures = recorded_figures(corner)
    for point in recorded_sweep(corner).points[:200]:
        result = cold_start(figures, Clock.from_mhz(*point[:3]))
        assert sel_flips(result.records) <= 1, point


def test_remaining_delay_known_answers():
    figures = typical_figures()
    clock = Clock(2000.0, 0.40, figures.min_delay_ps + 300.0)
    assert remaining_delay_ps(figures, clock, 0) == pytest.approx(300.0)
    assert remaining_delay_ps(figures, clock, 1) == pytest.approx(1500.0)
    late = Clock(2000.0, 0.40, figures.min_delay_ps - 100.0)
    assert remaining_delay_ps(figures, late, 0) == pytest.approx(1900.0)


def test_ideal_judgment_leaves_at_most_the_allowance():
    result = judged_remaining(typical_figures(), starts=300)
    assert len(result.points) == 300 and {point[3] for point in result.points} == {0, 1}
    assert result.worst_share == max(point[4] / point[5] for point in result.points)
    assert max(point[4] * point[0] / 1e6 for point in result.points) <= 0.6


def test_early_judgment_leaves_up_to_a_period():
    result = judged_remaining(typical_figures(judge_offset_ps=60.0), starts=300)
    assert result.worst_share > 1.0


def test_random_cold_starts_are_seeded_and_cover_the_ranges():
    first = random_cold_starts(typical_figures(), starts=40, seed=3)
    again = random_cold_starts(typical_figures(), starts=40, seed=3)
    other = random_cold_starts(typical_figures(), starts=40, seed=4)
    assert first.points != other.points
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


@pytest.mark.parametrize("corner", RECORDED_CORNERS)
def test_every_relock_takes_under_1000_cycles(corner):
    result = relock_sweep(recorded_figures(corner))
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

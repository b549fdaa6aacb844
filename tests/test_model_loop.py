# -----------------------------------------------------------------------------
# test_model_loop.py    closed-loop model runs from the design reviews
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from model import (Clock, Loop, State, bench_sequence, cold_start, cold_start_sweep,
                   default_figures, fast_figures, lock_skew, recalibrated, relock_agreement,
                   replay_from_state, slow_figures, typical_figures)
from model.figures import recorded_figures


def needing(figures, frequency_mhz, duty, needed_ps):
    """Clock whose SCLK needs needed_ps over the minimum delay with SEL 0."""
    period = 1e6 / frequency_mhz
    return Clock(period, duty, lock_skew(figures, 0, 0, period) + needed_ps)


def sar_result(records):
    return next(record.coarse for record in records if record.state == State.FSAR)


def locked_errors(records):
    return np.array([record.error_ps for record in records if record.lock])


def longest_run(flags):
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


# -----------------------------------------------------------------------------
# Cold start
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, duty, needed, coarse", [
    (320.0, 0.50, 1000.0, 9),
    (800.0, 0.45, 400.0, 3),
])
def test_coarse_sar_ends_on_the_last_early_code(frequency, duty, needed, coarse):
    figures = typical_figures()
    result = cold_start(figures, needing(figures, frequency, duty, needed))
    assert sar_result(result.records) == coarse
    assert result.lock_cycle is not None and result.lock_cycle < 1000
    assert np.all(np.abs(locked_errors(result.records)) < 16.0)


@pytest.mark.parametrize("figures", [fast_figures(), typical_figures(), slow_figures()],
                         ids=["ff", "tt", "ss"])
def test_cold_start_sweep_locks_everywhere_within_1000_cycles(figures):
    sweep = cold_start_sweep(figures)
    assert sweep.total == 5 * 3 * 24
    assert sweep.unlocked == 0
    assert sweep.worst_lock_cycles < 1000
    assert sweep.worst_lock_cycles == max(point[3] for point in sweep.points)


def test_sweep_counts_points_that_fail():
    short_line = default_figures(20.0, 2.0, 540.0)
    sweep = cold_start_sweep(short_line, frequencies_mhz=(320.0,), duties=(0.5,), skews=8)
    assert 0 < sweep.unlocked < 8
    assert sweep.worst_lock_cycles == max(point[3] for point in sweep.points
                                          if point[3] is not None)


@pytest.mark.parametrize("frequency, duty", [(320.0, 0.50), (714.0, 0.60)])
def test_unreachable_skew_sets_cal_fail(frequency, duty):
    short_line = default_figures(20.0, 2.0, 950.0)
    result = cold_start(short_line, needing(short_line, frequency, duty, 820.0))
    assert result.cal_fail and result.lock_cycle is None
    assert result.records[-1].state == State.IDLE


# -----------------------------------------------------------------------------
# Tracking
# -----------------------------------------------------------------------------

def test_dither_at_slow_figures_is_one_fine_step():
    figures = slow_figures()
    loop = Loop(figures, needing(figures, 800.0, 0.45, 2 * 200.0 + 7.5 * 14.0))
    loop.start()
    assert loop.run_until(lambda record: record.lock and record.state == State.LOCKED,
                          200) is not None
    window = [loop.step() for _ in range(200)]
    codes = np.array([record.code_ps for record in window])
    assert all(record.lock for record in window)
    assert np.ptp(codes) == pytest.approx(14.0)
    assert len({(record.coarse, record.fine) for record in window}) == 2


@pytest.mark.parametrize("fine", range(4, 29))
def test_fast_200ps_step_relocks_within_1000_cycles(fine):
    """Past the walk limit the step recalibrates, which must still relock in time."""
    figures = fast_figures()
    clock = Clock(1250.0, 0.45, lock_skew(figures, 16, fine, 1250.0))
    records = replay_from_state(figures, clock, 16, fine, 0, True, 200.0, 125)
    flagged = next(record.edge for record in records if record.lol)
    relocked = [record for record in records[flagged:] if record.lock]
    assert relocked and relocked[0].cycle < 1000
    assert abs(relocked[-1].error_ps) < 12.0
    moved = relocked[-1].code_ps - figures.code_ps(16, fine)
    assert moved == pytest.approx(200.0, abs=12.0)


# -----------------------------------------------------------------------------
# Bench sequence
# -----------------------------------------------------------------------------

def test_bench_sequence_locks_flags_and_relocks():
    figures = typical_figures()
    replay = bench_sequence(figures)
    assert replay.preset == (14, 0, 0)
    assert replay.lock_cycle < replay.step_cycle < replay.lol_cycle < replay.relock_cycle
    assert replay.run_cycles == replay.relock_cycle + (1 + 4) * 8
    path = replay.trajectory
    assert path["code_ps"][replay.lock_cycle // 8] - figures.code_ps(14, 0) == pytest.approx(
        300.0, abs=8.0)
    assert path["code_ps"][-1] - path["code_ps"][replay.lock_cycle // 8] == pytest.approx(
        200.0, abs=16.0)


# -----------------------------------------------------------------------------
# Second review
# -----------------------------------------------------------------------------

def test_late_relock_walks_down_and_stays_on_first_early_code():
    figures = slow_figures()
    clock = Clock(1250.0, 0.45, lock_skew(figures, 16, 7, 1250.0))
    records = replay_from_state(figures, clock, 16, 7, 0, True, -400.0, 120)
    walk = [record for record in records if record.state == State.REACQ]
    assert walk[0].fine in (6, 7) and walk[1].fine == 0 and walk[1].coarse == 16
    assert [record.coarse for record in walk if record.fine == 0][-1] == 14
    fsar = next(record for record in records if record.state == State.FSAR)
    assert fsar.coarse == 14
    assert not recalibrated(records)
    relocked = [record for record in records if record.lock and record.edge > walk[0].edge]
    assert len(relocked) > 10
    assert np.all(np.abs([record.error_ps for record in relocked[1:]]) < 20.0)


def test_drift_beyond_fine_range_at_coarse_zero_recalibrates():
    figures = typical_figures()
    period = 1e6 / 320.0
    drift = tuple((16 + 8 * index, -10.0) for index in range(40))
    clock = Clock(period, 0.50, lock_skew(figures, 0, 10, period), drift)
    records = replay_from_state(figures, clock, 0, 10, 0, True, 0.0, 300)
    assert recalibrated(records)
    assert records[-1].lock and records[-1].sel == 1
    stuck = [record.lock and abs(record.error_ps) > figures.monitor_late_ps
             for record in records]
    assert longest_run(stuck) <= 6
    assert abs(records[-1].error_ps) < 10.0


@pytest.mark.parametrize("frequency, duty, needed", [(714.0, 0.60, 820.0), (720.0, 0.40, 1370.0)])
def test_both_sars_missing_lock_through_the_coarse_walk(frequency, duty, needed):
    # Every trial of the first SAR reads early and every trial of the second late.
    figures = slow_figures()
    result = cold_start(figures, needing(figures, frequency, duty, needed))
    states = [record.state for record in result.records]
    assert State.CWALK in states and states.count(State.CSAR) >= 2 * 5 * 3
    assert result.lock_cycle is not None and result.lock_cycle < 1000
    period = 1e6 / frequency
    final = result.records[-1]
    delay = figures.code_ps(final.coarse, final.fine) + final.sel * duty * period
    error = (delay - needed) % period
    assert min(error, period - error) < 14.0


def test_period_of_eight_units_at_60pct_locks_on_recorded_ss():
    # Every trial of a SAR can read early where the period is a whole number of
    # units; the second pass with SEL inverted must then lock.
    figures = recorded_figures("ss_125C_1v71")
    period = 8 * figures.coarse_unit_ps(16)
    cycles = [cold_start(figures, Clock(period, 0.60, period * index / 60)).lock_cycle
              for index in range(60)]
    assert None not in cycles and max(cycles) < 1000


def test_relock_agreement_of_the_model_with_itself_and_a_scaled_copy():
    figures = typical_figures()
    clock = Clock(1250.0, 0.45, lock_skew(figures, 16, 8, 1250.0))
    records = replay_from_state(figures, clock, 16, 8, 0, True, 200.0, 60)
    own = np.array([record.code_ps for record in records])
    agreement, _ = relock_agreement(figures, clock, 16, 8, 0, True, 200.0, own)
    assert agreement.error_pct == 0.0 and agreement.largest_ps == 0.0
    start = own[0]
    doubled = start + 2.0 * (own - start)
    agreement, _ = relock_agreement(figures, clock, 16, 8, 0, True, 200.0, doubled)
    assert agreement.error_pct > 20.0
    with pytest.raises(ValueError):
        relock_agreement(figures, clock, 16, 8, 0, True, 200.0, [])


def test_lock_skew_with_inverted_clki_holds_lock():
    figures = typical_figures()
    skew = lock_skew(figures, 12, 9, 1250.0, sel=1, duty=0.45)
    assert skew == pytest.approx((0.45 * 1250.0 + figures.path_delay_ps(12, 9)) % 1250.0)
    records = replay_from_state(figures, Clock(1250.0, 0.45, skew + 4.0), 12, 9, 1, True,
                                0.0, 60)
    assert all(record.lock for record in records)
    assert {record.fine for record in records} <= {9, 10}
    with pytest.raises(ValueError):
        lock_skew(figures, 12, 9, 1250.0, sel=1)


# -----------------------------------------------------------------------------
# Detector capture limit, recorded ss figures
# -----------------------------------------------------------------------------

def recorded(corner):
    from model.judgment import corner_figures
    return corner_figures(corner)


@pytest.mark.parametrize("duty, sel", [(0.40, 0), (0.60, 1)])
def test_fb_left_500ps_early_at_ss_walks_down_to_a_recalibration(duty, sel):
    """FB has fallen again before REF rises, so EARLY reads late, as on transistors,
    where the walk went 574, 398, 222 and 46 ps late."""
    figures = recorded("ss_125C_1v71")
    clock = Clock(1250.0, duty, lock_skew(figures, 16, 0, 1250.0, sel, duty) + 500.0)
    records = replay_from_state(figures, clock, 16, 0, sel, True, 0.0, 60)
    walk = [record for record in records if record.state == State.REACQ]
    assert sorted({record.coarse for record in walk}, reverse=True) == [16, 15, 14, 13, 12]
    late = [[record.error_ps for record in walk if record.coarse == code][-1]
            for code in (15, 14, 13, 12)]
    assert late == pytest.approx([574.0, 398.0, 222.0, 46.0], abs=8.0)
    assert recalibrated(records)


@pytest.mark.parametrize("lead, early", [(440.0, 1), (490.0, 0)])
def test_detector_reads_fb_by_its_own_high_phase(lead, early):
    figures = recorded("ss_125C_1v71")
    high = 0.4 * 1250.0 + figures.pulse_distortion_ps
    assert 440.0 < high < 490.0
    clock = Clock(1250.0, 0.40, lock_skew(figures, 16, 0, 1250.0) + lead)
    loop = Loop(figures, clock, codes=(16, 0, 0))
    loop.edge = 40
    assert loop.sampled_inputs()[0]["early"] == early


# Replay from a run's state
@pytest.mark.parametrize("rising, falling", [(3.0, -1.0), (-1.0, 3.0), (2.0, 2.0)])
def test_threshold_turns_where_its_figures_say(rising, falling):
    from model.loop import Threshold
    threshold = Threshold(rising, falling)
    assert threshold.early(rising - 0.1, True) and not threshold.early(rising + 0.1, True)
    assert threshold.early(falling - 0.1, False) and not threshold.early(falling + 0.1, False)


@pytest.mark.parametrize("offset", [-6.0, 1.5, 2.5, 6.0])
def test_threshold_figures_put_early_at_the_middle(offset):
    """fb_high reads early exactly where CLK0 less SCLK is below the middle."""
    from model.loop import CodePath, Threshold, clk0_error, fb_high
    from model.runs import offset_skew
    figures = Threshold(5.0, -1.0).figures(typical_figures())
    clock = Clock(1250.0, 0.45, offset_skew(figures, 16, 12, 1250.0, offset))
    path = CodePath(16, 12, 0)
    reference = clock.sclk_rise(799)
    assert clk0_error(figures, clock, path, reference) == pytest.approx(offset)
    assert fb_high(figures, clock, path, reference) == (offset < 2.0)


def test_threshold_refuses_a_missing_figure():
    from model.loop import Threshold
    with pytest.raises(ValueError):
        Threshold(float("nan"), 1.0)


def test_replay_takes_the_run_decision_phase():
    """A replay due to decide on its first edge moves one interval before a fresh one."""
    from model.control import UP
    from model.runs import TrackState, offset_skew
    figures = typical_figures()
    clock = Clock(1250.0, 0.45, offset_skew(figures, 16, 12, 1250.0, -30.0))
    due = TrackState(age=2, previous_vote=UP, previous_move=UP, early=1)
    fresh = TrackState(age=0, previous_vote=UP, previous_move=UP, early=1)

    def first_move(state):
        records = replay_from_state(figures, clock, 16, 12, 0, True, 0.0, 8, state=state)
        return next(index for index, record in enumerate(records) if record.fine != 12)

    assert first_move(due) == 0 and first_move(fresh) == 2
    with pytest.raises(ValueError):
        replay_from_state(figures, clock, 16, 12, 0, True, 0.0, 8,
                          state=TrackState(age=3, previous_vote=None, previous_move=None,
                                           early=0))

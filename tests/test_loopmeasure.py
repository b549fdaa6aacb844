# -----------------------------------------------------------------------------
# test_loopmeasure.py    known answers for the closed-loop figures
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loopmeasure
from benches.spicetools import MeasurementError

PERIOD = 1.25e-9


def square(time, period, delay=0.0, duty=0.45, vdd=1.8):
    phase = ((time - delay) % period) / period
    return np.where(phase < duty, vdd, 0.0)


# Edge offsets and static error
def test_offsets_have_sign_of_lateness():
    reference = np.arange(10) * PERIOD
    late = reference + 20e-12
    assert loopmeasure.edge_offsets(reference, late, 0, 2e-8, PERIOD) == pytest.approx(
        np.full(10, 20e-12))
    assert loopmeasure.edge_offsets(late, reference, 0, 2e-8, PERIOD) == pytest.approx(
        np.full(10, -20e-12), rel=1e-6)


def test_static_error_is_mean_plus_half_dither():
    total, mean, dither = loopmeasure.static_error([10.0, 20.0, 10.0, 20.0], 5.0)
    assert (total, mean, dither) == pytest.approx((25.0, 15.0, 10.0))
    total, mean, dither = loopmeasure.static_error([-10.0, -20.0])
    assert (total, mean) == pytest.approx((20.0, -15.0))


def test_static_error_refuses_empty():
    with pytest.raises(MeasurementError):
        loopmeasure.static_error([])
    with pytest.raises(MeasurementError):
        loopmeasure.static_error([1.0, np.nan])


def test_offsets_need_partners():
    reference = np.arange(10) * PERIOD
    with pytest.raises(MeasurementError):
        loopmeasure.edge_offsets(reference, reference + 0.7 * PERIOD, 0, 1e-8, PERIOD)
    with pytest.raises(MeasurementError):
        loopmeasure.edge_offsets(reference, [], 0, 1e-8, PERIOD)


# Runt pulses
def test_clean_clock_has_no_runt():
    time = np.linspace(0, 20 * PERIOD, 20001)
    value = square(time, PERIOD)
    assert loopmeasure.runt_pulses(time, value, 0.18, 1.62, PERIOD) == 0


def test_glitch_and_partial_pulse_are_counted():
    time = np.linspace(0, 20 * PERIOD, 20001)
    value = square(time, PERIOD)
    glitch = (time > 5.72 * PERIOD) & (time < 5.76 * PERIOD)
    value[glitch] = 1.8
    assert loopmeasure.runt_pulses(time, value, 0.18, 1.62, PERIOD) == 1
    value = square(time, PERIOD)
    partial = (time > 8.6 * PERIOD) & (time < 8.9 * PERIOD)
    value[partial] = 0.6
    assert loopmeasure.runt_pulses(time, value, 0.18, 1.62, PERIOD) == 1


# Power and traces
def test_power_from_delivered_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full(time.size, -2e-3)
    assert loopmeasure.average_power(time, current, 1.8, 0, 1e-6) == pytest.approx(3.6e-3)
    with pytest.raises(MeasurementError):
        loopmeasure.average_power(time, current, 1.8, 2e-6, 3e-6)


def test_first_time_and_held():
    time = np.arange(10.0)
    flag = np.array([0, 0, 1, 1, 1, 0, 1, 1, 1, 1], dtype=bool)
    assert loopmeasure.first_time(time, flag) == 2.0
    assert loopmeasure.first_time(time, flag, after=5) == 6.0
    assert loopmeasure.first_time(time, np.zeros(10, dtype=bool)) is None
    assert loopmeasure.held(time, flag, 6, 9)
    assert not loopmeasure.held(time, flag, 3, 7)
    with pytest.raises(MeasurementError):
        loopmeasure.first_time(time, flag[:5])


def test_per_cycle_takes_value_before_edge():
    time = np.arange(10.0)
    trace = np.arange(10) * 2
    assert list(loopmeasure.per_cycle(time, trace, [2.5, 5.0])) == [4, 8]
    with pytest.raises(MeasurementError):
        loopmeasure.per_cycle(time, trace, [-1.0])


# Lock over the window and the loss-of-lock flag
def test_held_needs_the_whole_window_covered():
    time = np.arange(10.0)
    flag = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert loopmeasure.held(time, flag, 2, 9)
    assert not loopmeasure.held(time, flag, 1, 9)
    with pytest.raises(MeasurementError):
        loopmeasure.held(time, flag, 5, 12)
    with pytest.raises(MeasurementError):
        loopmeasure.held(time, flag, 6, 3)
    with pytest.raises(MeasurementError):
        loopmeasure.held(time[:-1], flag, 2, 8)


def test_lock_that_drops_inside_the_window_is_not_held():
    time = np.arange(20.0)
    flag = np.ones(20, dtype=bool)
    flag[13] = False
    assert not loopmeasure.held(time, flag, 10, 16)
    assert loopmeasure.held(time, flag, 14, 19)


def test_flag_counts_only_when_low_before_the_event():
    time = np.arange(10.0)
    rises = np.array([0, 0, 0, 0, 0, 0, 1, 1, 0, 0], dtype=bool)
    assert loopmeasure.raised_after(time, rises, 4.5) == 6.0
    already = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert loopmeasure.raised_after(time, already, 4.5) is None
    assert loopmeasure.raised_after(time, np.zeros(10, dtype=bool), 4.5) is None
    earlier = np.array([0, 1, 0, 0, 0, 0, 0, 0, 0, 0], dtype=bool)
    assert loopmeasure.raised_after(time, earlier, 4.5) is None


def test_flag_refuses_a_trace_that_misses_the_event():
    time = np.arange(10.0)
    flag = np.zeros(10, dtype=bool)
    with pytest.raises(MeasurementError):
        loopmeasure.raised_after(time, flag, -1.0)
    with pytest.raises(MeasurementError):
        loopmeasure.raised_after(time, flag, 12.0)
    with pytest.raises(MeasurementError):
        loopmeasure.raised_after(time[:4], flag, 2.0)


# Starting offset
def preset_run(clk0_after_sclk, preset=(13, 0, 0)):
    """SCLK rises every period; CLK0 follows at the given offset. Codes: reset, preset, walk."""
    sclk = 0.3e-9 + PERIOD * np.arange(80)
    clk0 = sclk + clk0_after_sclk
    time = np.arange(0, 100e-9, 1e-9)
    codes = np.zeros((time.size, 3), dtype=int)
    codes[(time >= 20e-9) & (time < 60e-9)] = preset
    codes[time >= 60e-9] = (preset[0] + 1, 0, 0)
    return time, codes, sclk, clk0


@pytest.mark.parametrize("offset", [-300e-12, -150e-12, 280e-12])
def test_starting_offset_is_clk0_less_sclk(offset):
    time, codes, sclk, clk0 = preset_run(offset)
    measured = loopmeasure.starting_offset(time, codes, (13, 0, 0), sclk, clk0, 6e-9, PERIOD)
    assert measured == pytest.approx(offset, abs=1e-15)


def test_starting_offset_reads_only_edges_at_the_preset():
    time, codes, sclk, clk0 = preset_run(-300e-12)
    clk0 = np.where(clk0 > 61e-9, clk0 + 200e-12, clk0)
    clk0 = np.where(clk0 < 25e-9, clk0 + 400e-12, clk0)
    measured = loopmeasure.starting_offset(time, codes, (13, 0, 0), sclk, clk0, 6e-9, PERIOD)
    assert measured == pytest.approx(-300e-12, abs=1e-15)


def test_starting_offset_refuses_garbled_runs():
    time, codes, sclk, clk0 = preset_run(-300e-12)
    with pytest.raises(MeasurementError):
        loopmeasure.starting_offset(time, codes, (12, 0, 0), sclk, clk0, 6e-9, PERIOD)
    with pytest.raises(MeasurementError):
        loopmeasure.starting_offset(time, codes[:, :2], (13, 0), sclk, clk0, 6e-9, PERIOD)
    with pytest.raises(MeasurementError):
        loopmeasure.starting_offset(time, codes, (13, 0, 0), sclk, clk0, 45e-9, PERIOD)
    held = codes.copy()
    held[time >= 60e-9] = (13, 0, 0)
    with pytest.raises(MeasurementError):
        loopmeasure.starting_offset(time, held, (13, 0, 0), sclk, clk0, 6e-9, PERIOD)


# First correction
@pytest.mark.parametrize("after, direction", [((13, 3, 0), 1), ((13, 1, 0), -1),
                                              ((12, 30, 0), -1), ((14, 0, 0), 1)])
def test_first_move_gives_the_direction_of_the_first_change(after, direction):
    time, codes, _, _ = preset_run(0.0, preset=(13, 2, 0))
    codes[time >= 60e-9] = after
    codes[time >= 80e-9] = (13, 20, 0)
    assert loopmeasure.first_move(time, codes, (13, 2, 0)) == direction


def test_first_move_of_a_preset_that_never_changes_is_none():
    time, codes, _, _ = preset_run(0.0, preset=(13, 2, 0))
    codes[time >= 60e-9] = (13, 2, 0)
    assert loopmeasure.first_move(time, codes, (13, 2, 0)) is None


def test_first_move_refuses_garbled_runs():
    time, codes, _, _ = preset_run(0.0, preset=(13, 2, 0))
    with pytest.raises(MeasurementError):
        loopmeasure.first_move(time, codes, (12, 2, 0))
    with pytest.raises(MeasurementError):
        loopmeasure.first_move(time[:-1], codes, (13, 2, 0))
    codes[time >= 60e-9] = (13, 3, 1)
    with pytest.raises(MeasurementError):
        loopmeasure.first_move(time, codes, (13, 2, 0))


# Division
def test_division_counts_periods_that_are_not_eight():
    sclk = PERIOD * np.arange(200)
    clkdiv = sclk[3::8] + 250e-12
    assert loopmeasure.division_errors(sclk, clkdiv, 8, 10) == 0
    assert loopmeasure.division_errors(sclk, clkdiv, 4, 10) == clkdiv.size - 1
    skipped = np.delete(clkdiv, 5)
    assert loopmeasure.division_errors(sclk, skipped, 8, 10) == 1
    extra = np.sort(np.append(clkdiv, clkdiv[7] + 4 * PERIOD))
    assert loopmeasure.division_errors(sclk, extra, 8, 10) == 2


def test_division_counts_a_last_period_that_ends_the_run():
    sclk = PERIOD * np.arange(200)
    clkdiv = sclk[3::8] + 250e-12
    assert loopmeasure.division_errors(sclk[sclk < clkdiv[-1]], clkdiv, 8, 10) == 0


def test_division_refuses_short_or_unspanned_runs():
    sclk = PERIOD * np.arange(200)
    clkdiv = sclk[3::8] + 250e-12
    with pytest.raises(MeasurementError):
        loopmeasure.division_errors(sclk, clkdiv[:10], 8, 10)
    with pytest.raises(MeasurementError):
        loopmeasure.division_errors(sclk[50:], clkdiv, 8, 10)
    with pytest.raises(MeasurementError):
        loopmeasure.division_errors(sclk[sclk < clkdiv[-3]], clkdiv, 8, 10)
    with pytest.raises(MeasurementError):
        loopmeasure.division_errors([], clkdiv, 8, 10)


# Open-loop edges
def test_ordered_delays_pair_edges_longer_than_a_period():
    inputs = np.arange(6) * 1e-9
    outputs = inputs + np.array([1.5, 1.5, 1.5, 2.0, 2.0, 2.0]) * 1e-9
    assert loopmeasure.ordered_delays(inputs, outputs, 3e-9) == pytest.approx(
        [1.5e-9] * 3 + [2e-9] * 3)
    assert loopmeasure.ordered_delays(inputs, outputs[:-1], 3e-9).size == 5


def test_ordered_delays_refuse_extra_or_lost_edges():
    inputs = np.arange(6) * 1e-9
    outputs = inputs + 1.5e-9
    with pytest.raises(MeasurementError):
        loopmeasure.ordered_delays(inputs, np.sort(np.append(outputs, 3.7e-9)), 3e-9)
    with pytest.raises(MeasurementError):
        loopmeasure.ordered_delays(inputs, outputs[:-2], 3e-9)
    with pytest.raises(MeasurementError):
        loopmeasure.ordered_delays(inputs, outputs, 1e-9)


def test_pulse_widths_and_latest_edge():
    rises = np.array([1.0, 4.0, 7.0])
    assert loopmeasure.pulse_widths(rises, rises + [0.5, 0.6, 0.7], 2.0) == pytest.approx(
        [0.5, 0.6, 0.7])
    with pytest.raises(MeasurementError):
        loopmeasure.pulse_widths(rises, rises[:2] + 0.5, 2.0)
    reference = np.arange(10.0)
    assert loopmeasure.since_latest(reference, [3.25, 7.5], 1.0) == pytest.approx([0.25, 0.5])
    with pytest.raises(MeasurementError):
        loopmeasure.since_latest(reference, [-0.5], 1.0)
    with pytest.raises(MeasurementError):
        loopmeasure.since_latest(reference, [], 1.0)


# Relock that holds
def lock_trace(rises, falls, stop=400.0):
    time = np.arange(0.0, stop, 1.0)
    flag = np.zeros(time.size, dtype=bool)
    for rise, fall in zip(rises, falls):
        flag[(time >= rise) & (time < fall)] = True
    return time, flag


def test_held_lock_is_the_first_rise_that_holds():
    time, flag = lock_trace([100.0], [400.0])
    assert loopmeasure.held_lock(time, flag, 50.0, 80.0) == 100.0
    assert loopmeasure.held_lock(time, flag, 150.0, 80.0) == 150.0


@pytest.mark.parametrize("rises, falls, stop", [([100.0], [150.0], 400.0),
                                                ([100.0, 200.0], [150.0, 400.0], 400.0),
                                                ([100.0], [400.0], 150.0), ([], [], 400.0)])
def test_held_lock_refuses_a_lock_that_drops_or_outruns_the_trace(rises, falls, stop):
    time, flag = lock_trace(rises, falls, stop)
    assert loopmeasure.held_lock(time, flag, 50.0, 80.0) is None


def test_held_lock_refuses_a_garbled_trace():
    with pytest.raises(MeasurementError):
        loopmeasure.held_lock(np.arange(5.0), np.ones(4, dtype=bool), 0.0, 1.0)


# Offset at the lock codes
def test_offset_at_codes_keeps_only_edges_after_the_codes_have_stood():
    time = np.arange(0.0, 200e-9, 1e-9)
    codes = np.tile([16, 10, 0], (time.size, 1))
    codes[(time >= 100e-9) & (time < 140e-9), 1] = 11
    sclk = PERIOD * np.arange(1, 160)
    clk0 = sclk + np.where((sclk >= 100e-9) & (sclk < 141e-9), 30e-12, -5e-12)
    offset = loopmeasure.offset_at_codes(time, codes, (16, 10, 0), sclk, clk0, 20e-9, 190e-9,
                                         8e-9, PERIOD)
    assert offset == pytest.approx(-5e-12, abs=0.01e-12)
    other = loopmeasure.offset_at_codes(time, codes, (16, 11, 0), sclk, clk0, 20e-9, 190e-9,
                                        8e-9, PERIOD)
    assert other == pytest.approx(30e-12, abs=0.01e-12)


def test_offset_at_codes_refuses_codes_that_never_stand():
    time = np.arange(0.0, 200e-9, 1e-9)
    codes = np.tile([16, 10, 0], (time.size, 1))
    sclk = PERIOD * np.arange(1, 160)
    with pytest.raises(MeasurementError):
        loopmeasure.offset_at_codes(time, codes, (16, 12, 0), sclk, sclk, 20e-9, 190e-9,
                                    8e-9, PERIOD)
    with pytest.raises(MeasurementError):
        loopmeasure.offset_at_codes(time, codes[:, :2], (16, 10), sclk, sclk, 20e-9, 190e-9,
                                    8e-9, PERIOD)


# Held-code ramp threshold
def ramp_wave(threshold, rising=True, count=60):
    """SCLK rises every period with CLK0 offset moving 0.5 ps a cycle, and EARLY, read
    before the next rise, high while the offset lies on the early side."""
    sclk = PERIOD * np.arange(1, count + 1)
    step = 0.5e-12 if rising else -0.5e-12
    offsets = (-15e-12 if rising else 15e-12) + step * np.arange(count)
    clk0 = sclk + offsets
    time = np.arange(0.0, sclk[-1] + PERIOD, 10e-12)
    early = np.zeros(time.size)
    for rise, offset in zip(sclk, offsets):
        early[(time >= rise + 0.2e-9) & (time < rise + PERIOD + 0.2e-9)] = \
            1.8 if offset < threshold else 0.0
    return sclk, clk0, time, early


@pytest.mark.parametrize("threshold, rising", [(3.2e-12, True), (3.2e-12, False),
                                               (-6.1e-12, True), (-6.1e-12, False)])
def test_ramp_threshold_is_the_offset_where_early_changes(threshold, rising):
    sclk, clk0, time, early = ramp_wave(threshold, rising)
    found, started = loopmeasure.ramp_threshold(sclk, clk0, time, early, 0.9, 0.0, 1e-6,
                                                PERIOD)
    assert found == pytest.approx(threshold, abs=0.3e-12)
    assert started is rising


def test_ramp_threshold_refuses_a_sweep_where_early_stays():
    sclk, clk0, time, early = ramp_wave(50e-12)
    with pytest.raises(MeasurementError):
        loopmeasure.ramp_threshold(sclk, clk0, time, early, 0.9, 0.0, 1e-6, PERIOD)
    with pytest.raises(MeasurementError):
        loopmeasure.ramp_threshold(sclk[:2], clk0, time, early, 0.9, 0.0, 1e-6, PERIOD)


# Static error and its bound
SHIFTS = {"slow_ps": 4.0, "fast_ps": -3.0}


@pytest.mark.parametrize("mean, shift", [(2.0, 4.0), (-2.0, -3.0), (0.0, 4.0)])
def test_worse_end_keeps_the_sign_of_the_end_that_adds(mean, shift):
    assert loopmeasure.worse_end(mean, SHIFTS) == shift
    swapped = {"slow_ps": SHIFTS["fast_ps"], "fast_ps": SHIFTS["slow_ps"]}
    assert loopmeasure.worse_end(mean, swapped) == shift


@pytest.mark.parametrize("shifts", [{"slow_ps": 4.0}, {"slow_ps": 4.0, "fast_ps": np.nan},
                                    None, {"slow_ps": "x", "fast_ps": 1.0}])
def test_edge_shifts_refuse_a_missing_or_garbled_end(shifts):
    with pytest.raises(MeasurementError):
        loopmeasure.edge_shifts(shifts)


def test_static_error_terms_known_answer():
    offsets = np.array([-4.0, 8.0, -4.0, 8.0])
    total, terms = loopmeasure.static_error_terms(offsets, SHIFTS, -5.0)
    assert terms == {"mean": pytest.approx(2.0), "edge_shift": 4.0,
                     "half_dither": pytest.approx(6.0), "mismatch": 5.0}
    assert total == pytest.approx(6.0 + 6.0 + 5.0)
    total, terms = loopmeasure.static_error_terms(-offsets, SHIFTS, 5.0)
    assert terms["edge_shift"] == -3.0 and total == pytest.approx(5.0 + 6.0 + 5.0)


def test_largest_mismatch_is_taken_from_the_nominal_offset():
    offsets = np.array([1.0, -4.0, 6.5, 0.0])
    assert loopmeasure.largest_mismatch(offsets, 0.5, 4) == pytest.approx(6.0)
    assert loopmeasure.largest_mismatch(-offsets, 0.5, 4) == pytest.approx(7.0)
    with pytest.raises(MeasurementError):
        loopmeasure.largest_mismatch(offsets[:3], 0.5, 4)
    with pytest.raises(MeasurementError):
        loopmeasure.largest_mismatch(np.append(offsets[:3], np.nan), 0.5, 4)


def test_step_near_looks_two_codes_either_way():
    fine = 8.0 * np.arange(32)
    fine[20:] += 5.0
    assert loopmeasure.step_near(fine, 18) == pytest.approx(13.0)
    assert loopmeasure.step_near(fine, 22) == pytest.approx(8.0)
    assert loopmeasure.step_near(fine, 0) == pytest.approx(8.0)
    with pytest.raises(MeasurementError):
        loopmeasure.step_near(fine, 32)
    with pytest.raises(MeasurementError):
        loopmeasure.step_near([np.nan, 1.0], 0)


@pytest.mark.parametrize("thresholds, worst", [([3.0, -1.0], 7.0), ([-1.0, 3.0], 7.0),
                                               ([-6.0, 1.0], 9.0)])
def test_bound_takes_the_worse_end_and_direction(thresholds, worst):
    bound = loopmeasure.static_error_bound(thresholds, SHIFTS, 12.0, -6.0)
    assert bound == pytest.approx(worst + 12.0 + 6.0)


def test_bound_refuses_missing_thresholds():
    with pytest.raises(MeasurementError):
        loopmeasure.static_error_bound([], SHIFTS, 12.0, 6.0)
    with pytest.raises(MeasurementError):
        loopmeasure.static_error_bound([np.nan], SHIFTS, 12.0, 6.0)


# Tracking state before a replay
@pytest.mark.parametrize("codes, early, age, vote, move", [
    # moved up at edge 2, decisions at 5 (early at 4) and 8 (late at 7)
    ([10, 10, 11, 11, 11, 11, 11, 11, 11], [0, 0, 0, 0, 1, 0, 0, 0, 1], 0, -1, 1),
    # moved down at edge 3, one decision at 6 (early at 5), two edges on
    ([10, 10, 10, 9, 9, 9, 9, 9, 9], [0, 0, 0, 0, 0, 1, 0, 0, 0], 2, 1, -1),
    # moved up at the last edge, no decision since
    ([10, 10, 10, 10, 11], [1, 1, 1, 1, 0], 0, None, 1),
    # moved down one edge before the last
    ([12, 11, 11], [0, 1, 1], 1, None, -1),
])
def test_tracking_state_known_answers(codes, early, age, vote, move):
    assert loopmeasure.tracking_state(codes, early, 3) == (age, vote, move, early[-1])


def test_tracking_state_follows_the_interval():
    codes = [10, 11] + [11] * 6
    early = [0, 0, 0, 0, 0, 1, 1, 0]
    assert loopmeasure.tracking_state(codes, early, 2)[:2] == (0, 1)
    assert loopmeasure.tracking_state(codes, early, 3)[:2] == (0, 1)
    assert loopmeasure.tracking_state(codes, early, 4)[:2] == (2, -1)
    assert loopmeasure.tracking_state(codes, early, 5)[:2] == (1, 1)
    assert loopmeasure.tracking_state(codes, early, 7)[:2] == (6, None)


@pytest.mark.parametrize("codes, early", [
    ([10] * 8, [0] * 8),                  # no move: the phase cannot be read
    ([10, 11, 11], [0, 1]),               # lengths differ
    ([10], [0]),
    ([10, np.nan, 11], [0, 0, 1]),
])
def test_tracking_state_refuses_what_it_cannot_read(codes, early):
    with pytest.raises(MeasurementError):
        loopmeasure.tracking_state(codes, early, 3)

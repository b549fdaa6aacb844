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

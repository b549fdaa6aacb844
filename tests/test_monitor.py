# -----------------------------------------------------------------------------
# test_monitor.py    known answers for the monitor bench measures
# -----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import monitor  # noqa: E402
from benches import spicetools  # noqa: E402
from benches.spicetools import MeasurementError  # noqa: E402

VDD = 1.8


# -----------------------------------------------------------------------------
# Flag levels
# -----------------------------------------------------------------------------

def test_flag_levels_reads_each_instant():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9])
    value = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    flags = monitor.flag_levels(time, value, [0.5e-9, 2e-9, 4e-9], VDD)
    assert flags.tolist() == [False, True, False]


def test_flag_levels_between_rails_raises():
    time = np.array([0.0, 2e-9])
    value = np.array([0.0, VDD])
    with pytest.raises(MeasurementError):
        monitor.flag_levels(time, value, [1e-9], VDD)


def test_flag_raised_counts_a_switching_flag():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.1, 0.5, VDD, 0.0])
    flags = monitor.flag_raised(time, value, [0.0, 1e-9, 1.5e-9, 2e-9, 3e-9], VDD)
    assert flags.tolist() == [False, True, True, True, False]
    with pytest.raises(MeasurementError):
        monitor.flag_raised(time, value, [4e-9], VDD)
    with pytest.raises(MeasurementError):
        monitor.flag_raised([], [], [1e-9], VDD)


def test_flag_levels_outside_waveform_raises():
    with pytest.raises(MeasurementError):
        monitor.flag_levels([0.0, 1e-9], [0.0, 0.0], [2e-9], VDD)


def test_flag_levels_missing_input_raises():
    with pytest.raises(MeasurementError):
        monitor.flag_levels([], [], [1e-9], VDD)
    with pytest.raises(MeasurementError):
        monitor.flag_levels([0.0, 1e-9], [0.0, 0.0], [], VDD)


# -----------------------------------------------------------------------------
# Edge errors
# -----------------------------------------------------------------------------

PERIOD = 1e-9
SCLK = np.array([1e-9, 2e-9, 3e-9])
SLOTS = SCLK - 0.25 * PERIOD


def test_edge_errors_sign_and_size():
    clk0 = np.array([1.1e-9, 1.95e-9, 3.03e-9])
    errors = monitor.edge_errors(SCLK, clk0, SLOTS, PERIOD)
    assert errors == pytest.approx([0.1e-9, -0.05e-9, 0.03e-9])


def test_edge_errors_missing_clk0_raises():
    with pytest.raises(MeasurementError):
        monitor.edge_errors(SCLK, np.array([]), SLOTS, PERIOD)


def test_edge_errors_missing_sclk_raises():
    with pytest.raises(MeasurementError):
        monitor.edge_errors(SCLK[:2], np.array([1e-9, 2e-9, 3e-9]), SLOTS, PERIOD)


def test_edge_errors_unpaired_clk0_raises():
    clk0 = np.array([1.1e-9, 2.6e-9, 3.0e-9])
    with pytest.raises(MeasurementError):
        monitor.edge_errors(SCLK, clk0, SLOTS, PERIOD)


# -----------------------------------------------------------------------------
# Brackets
# -----------------------------------------------------------------------------

MAGNITUDES = 10.0 * np.arange(1, 11)
TRIPPED = MAGNITUDES >= 60.0


def test_trip_bracket_known_answer():
    assert monitor.trip_bracket(MAGNITUDES, TRIPPED) == pytest.approx((50.0, 60.0))


def test_trip_bracket_any_order():
    assert monitor.trip_bracket(MAGNITUDES[::-1], TRIPPED[::-1]) == pytest.approx((50.0, 60.0))


def test_trip_bracket_two_switches_raise():
    flags = TRIPPED.copy()
    flags[8] = False
    with pytest.raises(MeasurementError):
        monitor.trip_bracket(MAGNITUDES, flags)


def test_trip_bracket_needs_both_states():
    with pytest.raises(MeasurementError):
        monitor.trip_bracket(MAGNITUDES, np.ones(10, dtype=bool))
    with pytest.raises(MeasurementError):
        monitor.trip_bracket(MAGNITUDES, np.zeros(10, dtype=bool))
    with pytest.raises(MeasurementError):
        monitor.trip_bracket([], [])


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

def decide_with(thresholds, fixture):
    def decide(errors):
        errors = np.asarray(errors, dtype=float)
        return errors > np.asarray(thresholds), errors + fixture
    return decide


def test_bisect_trips_finds_each_threshold():
    trips = monitor.bisect_trips(decide_with([73.3, 121.7], 0.0), [70.0, 120.0], [80.0, 130.0], 1.0)
    assert trips[0] == pytest.approx(73.3, abs=1.0)
    assert trips[1] == pytest.approx(121.7, abs=1.0)


def test_bisect_trips_reports_measured_error():
    trips = monitor.bisect_trips(decide_with([73.3, 121.7], 2.0), [70.0, 120.0], [80.0, 130.0], 0.1)
    assert trips == pytest.approx([75.3, 123.7], abs=0.1)


def test_bisect_trips_bad_bracket_raises():
    with pytest.raises(ValueError):
        monitor.bisect_trips(decide_with([75.0], 0.0), [80.0], [70.0], 1.0)


def counting(decide):
    def counted(errors):
        counted.calls += 1
        return decide(errors)
    counted.calls = 0
    return counted


@pytest.mark.parametrize("thresholds", [[73.3, 200.0], [200.0, 121.7]])
def test_bisect_trips_bracket_that_never_trips_raises(thresholds):
    with pytest.raises(MeasurementError, match="never trips"):
        monitor.bisect_trips(decide_with(thresholds, 0.0), [70.0, 120.0], [80.0, 130.0], 1.0)


@pytest.mark.parametrize("thresholds", [[10.0, 121.7], [73.3, 10.0]])
def test_bisect_trips_bracket_that_always_trips_raises(thresholds):
    with pytest.raises(MeasurementError, match="trips already"):
        monitor.bisect_trips(decide_with(thresholds, 0.0), [70.0, 120.0], [80.0, 130.0], 1.0)


def test_bisect_trips_bracket_too_narrow_to_halve_is_checked():
    with pytest.raises(MeasurementError):
        monitor.bisect_trips(decide_with([90.0, 90.0], 0.0), [70.0, 120.0], [70.5, 120.5], 1.0)
    trips = monitor.bisect_trips(decide_with([70.2, 120.2], 0.0), [70.0, 120.0], [70.5, 120.5], 1.0)
    assert trips == pytest.approx([70.25, 120.25])


def test_bisect_trips_accepts_a_trip_within_resolution_outside():
    decide = counting(decide_with([69.6, 130.4], 0.0))
    trips = monitor.bisect_trips(decide, [70.0, 120.0], [80.0, 130.0], 1.0)
    assert trips == pytest.approx([69.6, 130.4], abs=1.0)
    assert decide.calls == 4 + 1


def test_bisect_trips_near_an_end_costs_one_more_run():
    decide = counting(decide_with([79.9, 120.1], 0.0))
    trips = monitor.bisect_trips(decide, [70.0, 120.0], [80.0, 130.0], 1.0)
    assert trips == pytest.approx([79.7, 120.3], abs=0.5)
    assert decide.calls == 4 + 1
    decide = counting(decide_with([73.3, 121.7], 0.0))
    monitor.bisect_trips(decide, [70.0, 120.0], [80.0, 130.0], 1.0)
    assert decide.calls == 4


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_summary_early_smaller():
    figures = monitor.summary(92.0, 110.0)
    assert figures["trip_min_ps"] == 92.0
    assert figures["trip_max_ps"] == 110.0
    assert figures["trip_early_ps"] == 92.0
    assert figures["trip_late_ps"] == 110.0


def test_summary_late_smaller():
    figures = monitor.summary(110.0, 92.0)
    assert figures["trip_min_ps"] == 92.0
    assert figures["trip_max_ps"] == 110.0
    assert figures["trip_early_ps"] == 110.0
    assert figures["trip_late_ps"] == 92.0


def test_summary_rejects_missing_or_negative():
    with pytest.raises(MeasurementError):
        monitor.summary(float("nan"), 100.0)
    with pytest.raises(MeasurementError):
        monitor.summary(-90.0, 100.0)


# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------

def test_straddles_needs_both_sides():
    errors = np.array([-120.0, -80.0, 80.0, 120.0])
    assert monitor.straddles(errors, np.array([1, 0, 0, 0], bool), np.array([0, 0, 0, 1], bool))
    assert not monitor.straddles(errors, np.array([1, 1, 0, 0], bool), np.array([0, 0, 0, 1], bool))
    assert not monitor.straddles(errors, np.array([1, 0, 0, 0], bool), np.array([0, 0, 0, 0], bool))
    assert not monitor.straddles(errors[2:], np.zeros(2, bool), np.array([0, 1], bool))


def test_brackets_both_sides_known_answer():
    offsets = np.array([-130.0, -110.0, -90.0, 90.0, 110.0, 130.0])
    errors = offsets + np.array([2.0, 2.0, 2.0, -3.0, -3.0, -3.0])
    early = np.array([1, 1, 0, 0, 0, 0], bool)
    late = np.array([0, 0, 0, 0, 1, 1], bool)
    (clear, tripped), (measured_clear, measured_tripped) = monitor.brackets(offsets, errors, early, late)
    assert clear == pytest.approx([90.0, 90.0])
    assert tripped == pytest.approx([110.0, 110.0])
    assert measured_clear == pytest.approx([88.0, 87.0])
    assert measured_tripped == pytest.approx([108.0, 107.0])


def test_brackets_flag_on_wrong_side_raises():
    offsets = np.array([-100.0, -50.0, 50.0, 100.0])
    with pytest.raises(MeasurementError):
        monitor.brackets(offsets, offsets, np.array([1, 0, 0, 0], bool), np.array([1, 0, 0, 1], bool))


def test_measure_trips_without_header_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicetools.SimulationError):
        monitor.measure_trips(tmp_path)

# -----------------------------------------------------------------------------
# test_near_tie.py    known answers for the near-tie bench's measures
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import near_tie
from benches.spicetools import MeasurementError

VDD = 1.8


def wave(points, step=1e-12):
    """Piecewise-linear wave through (time, volts) points on a fine grid."""
    times, volts = zip(*points)
    time = np.arange(times[0], times[-1] + step / 2, step)
    return time, np.interp(time, times, volts)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settle_time_is_the_last_entry_into_the_final_rail():
    # A runt to mid-rail at 1 ns, then a fall through 0.18 V at 2.05 ns
    time, volts = wave([(0, 1.8), (0.9e-9, 1.8), (1.0e-9, 0.9), (1.1e-9, 1.8), (2.0e-9, 1.8),
                        (2.1e-9, 0.0), (5e-9, 0.0)])
    assert near_tie.settle_time(time, volts, VDD, 4e-9) == pytest.approx(2.09e-9, abs=2e-12)


def test_settle_time_follows_a_rise_as_well_as_a_fall():
    time, volts = wave([(0, 0.0), (3.0e-9, 0.0), (3.2e-9, 1.8), (5e-9, 1.8)])
    assert near_tie.settle_time(time, volts, VDD, 4.5e-9) == pytest.approx(3.18e-9, abs=2e-12)


def test_settle_time_of_a_wave_that_never_moved_is_its_start():
    time, volts = wave([(0, 1.8), (5e-9, 1.8)])
    assert near_tie.settle_time(time, volts, VDD, 4e-9) == pytest.approx(0.0)


def test_settle_time_refuses_a_wave_between_the_rails():
    time, volts = wave([(0, 1.8), (1e-9, 0.9), (5e-9, 0.9)])
    with pytest.raises(MeasurementError):
        near_tie.settle_time(time, volts, VDD, 4e-9)


def test_settle_time_refuses_garbled_or_short_input():
    time, volts = wave([(0, 1.8), (5e-9, 1.8)])
    volts[10] = np.nan
    with pytest.raises(MeasurementError):
        near_tie.settle_time(time, volts, VDD, 4e-9)
    with pytest.raises(MeasurementError):
        near_tie.settle_time(time[:-1], volts, VDD, 4e-9)
    with pytest.raises(MeasurementError):
        near_tie.settle_time(time, np.full(time.size, 1.8), VDD, 6e-9)


# -----------------------------------------------------------------------------
# Edges and margin
# -----------------------------------------------------------------------------

def test_next_and_previous_edges():
    edges = [1e-9, 11e-9, 21e-9]
    assert near_tie.next_edge(edges, 3e-9) == pytest.approx(11e-9)
    assert near_tie.previous_edge(edges, 3e-9) == pytest.approx(1e-9)
    with pytest.raises(MeasurementError):
        near_tie.next_edge(edges, 22e-9)
    with pytest.raises(MeasurementError):
        near_tie.previous_edge(edges, 0.5e-9)


def test_margin_counts_the_setup_window_against_the_settled_output():
    assert near_tie.margin(4e-9, 11e-9, 1e-9) == pytest.approx(6e-9)
    assert near_tie.margin(10.5e-9, 11e-9, 1e-9) == pytest.approx(-0.5e-9)


def test_margin_refuses_missing_times():
    with pytest.raises(MeasurementError):
        near_tie.margin(math.nan, 11e-9)
    with pytest.raises(MeasurementError):
        near_tie.margin(4e-9, 11e-9, -1e-9)


@pytest.mark.parametrize("margins", [[5e-9, 2e-9], [2e-9, 5e-9]])
def test_worst_margin_in_either_order(margins):
    assert near_tie.worst(margins) == pytest.approx(2e-9)


def test_worst_refuses_no_or_garbled_margins():
    with pytest.raises(MeasurementError):
        near_tie.worst([])
    with pytest.raises(MeasurementError):
        near_tie.worst([1e-9, math.nan])


# -----------------------------------------------------------------------------
# Tie search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("switch", [-37.3e-12, 0.0123e-12, 41e-12])
def test_tie_search_brackets_the_switch_point(switch):
    low, high = near_tie.bisect_tie(lambda skew: skew < switch)
    assert low < switch <= high
    assert high - low <= near_tie.RESOLUTION


def test_tie_search_refuses_a_switch_point_outside_the_range_or_the_wrong_sense():
    with pytest.raises(MeasurementError):
        near_tie.bisect_tie(lambda skew: skew < 100e-12)
    with pytest.raises(MeasurementError):
        near_tie.bisect_tie(lambda skew: skew > 0.0)

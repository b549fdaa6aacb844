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


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

def run_data(captured=True):
    """EARLY falls 0.55 to 0.65 ns after the enabled rise, the flop clocks 0.8 ns
    after rises 0 and 8, and the detector falls 0.95 to 1.05 ns after the tie."""
    rises = near_tie.ref_rises()
    enabled, tie = rises[near_tie.ENABLED_RISE], rises[near_tie.TIE_RISE]
    end = rises[-1] + 1e-9
    clock = []
    for rise in rises[[0, 8]]:
        clock += [(rise + 0.78e-9, 0.0), (rise + 0.82e-9, 1.8), (rise + 1.4e-9, 1.8),
                  (rise + 1.44e-9, 0.0)]
    waves = {
        "clk_flop": [(0, 0.0)] + clock + [(end, 0.0)],
        "early": [(0, 1.8), (enabled + 0.55e-9, 1.8), (enabled + 0.65e-9, 0.0), (end, 0.0)],
        "early_raw": [(0, 1.8), (tie + 0.95e-9, 1.8), (tie + 1.05e-9, 0.0), (end, 0.0)],
        "q": [(0, 1.8), (rises[8] + 1.1e-9, 1.8), (rises[8] + 1.2e-9, 0.0 if captured else 1.8),
              (end, 0.0 if captured else 1.8)],
    }
    data = {}
    for name, points in waves.items():
        data["time"], data[name] = wave(points)
    return data, rises


def test_one_run_gives_margin_settling_hold_and_detector_time():
    data, rises = run_data()
    result = near_tie.judge_run(data, VDD, rises)
    assert result["settled"] == pytest.approx(0.64e-9, abs=2e-12)
    assert result["margin"] == pytest.approx(6 * 1.25e-9 + 0.8e-9 - 1e-9 - 0.64e-9, abs=2e-12)
    assert result["hold"] == pytest.approx(2 * 1.25e-9 + 0.6e-9 - 0.8e-9, abs=2e-12)
    assert result["raw"] == pytest.approx(1.04e-9, abs=2e-12)
    assert result["sample"] == pytest.approx(0.8e-9, abs=2e-12)
    assert result["early"] is False


def test_one_run_refuses_a_flop_that_kept_the_old_state():
    data, rises = run_data(captured=False)
    with pytest.raises(MeasurementError):
        near_tie.judge_run(data, VDD, rises)

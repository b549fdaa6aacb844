# -----------------------------------------------------------------------------
# test_fine.py    known answers for the fine line bench measures
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import fine
from benches.spicetools import MeasurementError

# Steps alternating 7 and 11 ps from 600 ps, and an even 8 ps line from 620 ps
ALTERNATING = 600.0 + np.cumsum(np.r_[0.0, np.tile([7.0, 11.0], 16)[:31]])
EVEN = 620.0 + 8.0 * np.arange(32)


def test_figures_of_a_known_line():
    figures = fine.fine_figures({"rise": ALTERNATING, "fall": EVEN})
    assert figures["fine_step_ps"] == pytest.approx(11.0)
    assert figures["fine_step_rise_ps"] == pytest.approx(11.0)
    assert figures["fine_step_fall_ps"] == pytest.approx(8.0)
    assert figures["fine_range_ps"] == pytest.approx(248.0)
    assert figures["fine_delay0_ps"] == pytest.approx(620.0)
    assert figures["fine_step_mean_ps"] == pytest.approx((ALTERNATING[-1] - 600.0 + 248.0) / 62)


def test_worst_edge_in_either_order():
    first = fine.fine_figures({"rise": ALTERNATING, "fall": EVEN})
    second = fine.fine_figures({"rise": EVEN, "fall": ALTERNATING})
    for name in ("fine_step_ps", "fine_range_ps", "fine_delay0_ps", "fine_step_mean_ps"):
        assert first[name] == pytest.approx(second[name])
    assert second["fine_step_fall_ps"] == pytest.approx(11.0)


def test_a_falling_step_counts_by_its_size():
    delays = EVEN.copy()
    delays[10:] -= 22.0
    figures = fine.fine_figures({"rise": delays, "fall": EVEN})
    assert figures["fine_step_ps"] == pytest.approx(14.0)


def test_a_doubled_step_is_seen():
    figures = fine.fine_figures({"rise": EVEN, "fall": 620.0 + 16.0 * np.arange(32)})
    assert figures["fine_step_ps"] == pytest.approx(16.0)
    assert figures["fine_range_ps"] == pytest.approx(248.0)


def test_a_line_that_does_not_grow_fails():
    with pytest.raises(MeasurementError):
        fine.fine_figures({"rise": EVEN[::-1], "fall": EVEN})


def test_missing_codes_fail():
    with pytest.raises(MeasurementError):
        fine.fine_figures({"rise": EVEN[:31], "fall": EVEN})


def test_missing_edge_fails():
    with pytest.raises(MeasurementError):
        fine.fine_figures({"rise": EVEN})


def test_garbled_delays_fail():
    garbled = EVEN.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        fine.fine_figures({"rise": EVEN, "fall": garbled})


def test_slots_follow_each_other():
    starts, stops = fine.slots(list(range(5)))
    assert np.allclose(starts[1:], stops[:-1])
    assert starts[0] + fine.CODE_LEAD == pytest.approx(fine.FIRST_EDGE)

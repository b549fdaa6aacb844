# -----------------------------------------------------------------------------
# test_model_judgment.py    delay left after the half-period judgment
# -----------------------------------------------------------------------------

import dataclasses

import pytest

from model import judgment
from model.figures import Clock, typical_figures
from model.runs import lock_skew


@pytest.mark.parametrize("sel, duty", [(0, 0.45), (1, 0.45), (1, 0.6)])
def test_remaining_delay_known_answer(sel, duty):
    figures = typical_figures(mirror_skew_ps=3.0, pd_offset_ps=-2.0)
    clock = Clock(2000.0, duty, lock_skew(figures, 9, 13, 2000.0, sel, duty))
    assert judgment.remaining_ps(figures, clock, sel) == pytest.approx(figures.code_ps(9, 13))
    other = judgment.remaining_ps(figures, clock, 1 - sel)
    assert other != pytest.approx(figures.code_ps(9, 13))


def test_bound_takes_only_a_late_bias():
    figures = typical_figures()
    clock = Clock(1250.0, 0.5, 0.0)
    step = (figures.fine_delay_ps[-1] - figures.fine_delay_ps[0]) / 31
    base = 0.6 * 1250.0 + 4 * step
    early = dataclasses.replace(figures, judge_offset_ps=45.0)
    late = dataclasses.replace(figures, judge_offset_ps=-45.0)
    assert judgment.bound_ps(early, clock) == pytest.approx(base)
    assert judgment.bound_ps(late, clock) == pytest.approx(base + 45.0)


@pytest.mark.parametrize("offset, beyond", [(65.9, True), (-60.0, False)])
def test_early_sample_leaves_a_whole_period_at_ss(offset, beyond):
    """The recorded ss figures with their own early sample, and with a late one."""
    figures = judgment.corner_figures("ss_125C_1v71", judge_offset_ps=offset)
    points = judgment.sweep(figures, frequencies_mhz=(320.0, 800.0), duties=(0.4, 0.6), skews=48)
    worst = judgment.worst(points)
    assert (worst.margin_ps < 0) == beyond
    if beyond:
        assert worst.remaining_ps > 0.9 * 1e6 / worst.frequency_mhz


def test_worst_picks_the_least_margin_in_either_order():
    points = [judgment.Point(320.0, 0.4, 0.0, 0, 1500.0, 1900.0),
              judgment.Point(800.0, 0.6, 0.0, 1, 900.0, 1000.0)]
    assert judgment.worst(points).frequency_mhz == 800.0
    assert judgment.worst(points[::-1]).frequency_mhz == 800.0
    with pytest.raises(ValueError):
        judgment.worst([])


def test_offsets_parse_and_reject():
    assert judgment.offsets(["ss_125C_1v71=-58.5"]) == {"ss_125C_1v71": -58.5}
    for bad in (["ss=-58"], ["tt_27C_1v80"], ["tt_27C_1v80=x"]):
        with pytest.raises(ValueError):
            judgment.offsets(bad)
    with pytest.raises(ValueError):
        judgment.corner_figures("nowhere")


# The path bench's least late switch point of each corner with the delayed flop clock
# (slow end of the SCLK range), as the model's judge offset.
BIASED = {"tt_27C_1v80": -77.5, "ss_125C_1v71": -95.8, "ff_m40C_1v89": -64.1}


@pytest.mark.parametrize("corner", sorted(BIASED))
def test_late_sample_keeps_every_point_under_its_bound(corner):
    figures = judgment.corner_figures(corner, judge_offset_ps=BIASED[corner])
    points = judgment.sweep(figures, frequencies_mhz=(320.0, 560.0, 800.0),
                            duties=(0.4, 0.5, 0.6), skews=64)
    worst = judgment.worst(points)
    assert worst.margin_ps > 0
    assert max(point.remaining_ps * point.frequency_mhz * 1e-6 for point in points) < 0.7
    assert figures.code_ps(31, 31) > max(point.remaining_ps for point in points)


@pytest.mark.parametrize("sclk_after, sels", [(20.0, (1, 1)), (30.0, (1, 0)), (45.0, (0, 0))])
def test_power_up_state_decides_inside_the_band(sclk_after, sels):
    """Switch point 40 ps late walked up and 25 ps walked down: SCLK falling 30 ps after
    DCLK0 keeps whatever JUDGE held, and the SEL chosen follows it."""
    figures = typical_figures(judge_offset_ps=-40.0, judge_band_ps=15.0)
    period, duty = 1250.0, 0.45
    high = period * duty
    fall = figures.min_delay_ps + high + figures.pulse_distortion_ps - figures.mirror_skew_ps
    clock = Clock(period, duty, fall + sclk_after - high)
    assert tuple(judgment.judged_sel(figures, clock, held) for held in (0, 1)) == sels
    narrow = dataclasses.replace(figures, judge_band_ps=0.0)
    assert judgment.judged_sel(narrow, clock, 1) == sels[0]


def test_sweep_takes_both_power_up_states_only_with_a_band():
    figures = typical_figures(judge_offset_ps=-40.0, judge_band_ps=15.0)
    points = judgment.sweep(figures, frequencies_mhz=(800.0,), duties=(0.45,), skews=4)
    assert [point.held for point in points] == [0, 1] * 4
    narrow = judgment.sweep(dataclasses.replace(figures, judge_band_ps=0.0),
                            frequencies_mhz=(800.0,), duties=(0.45,), skews=4)
    assert [point.held for point in narrow] == [0] * 4

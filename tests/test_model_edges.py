# -----------------------------------------------------------------------------
# test_model_edges.py    known answers for the edge equations
# -----------------------------------------------------------------------------

import math

import pytest

from model import BlockFigures, Clock, CodePath, Loop, default_figures
from model.loop import (clk0_error, clk0_pulse, early_reference, fb_high, fresh_interval,
                        judgment)


def figures(**overrides):
    return default_figures(100.0, 10.0, 500.0, **overrides)


# Block figures
def test_path_delay_adds_coarse_and_fine_to_minimum():
    blocks = figures()
    assert blocks.path_delay_ps(0, 0) == 500.0
    assert blocks.path_delay_ps(3, 7) == pytest.approx(870.0)
    assert blocks.code_ps(3, 7) == pytest.approx(370.0)


def test_coarse_table_need_not_hold_the_minimum_delay():
    table = [100.0 * code for code in range(32)]
    blocks = BlockFigures(table, [0.0] * 32, 450.0, 300.0)
    assert blocks.path_delay_ps(2, 0) == pytest.approx(650.0)


def test_figures_from_dict_accept_clock_keys():
    values = {"coarse_delay_ps": [1.0 * code for code in range(32)],
              "fine_delay_ps": [0.1 * code for code in range(32)],
              "min_delay_ps": 400.0, "code_delay_ps": 300.0, "pd_offset_ps": 3.0,
              "period_ps": 1250.0, "duty": 0.45, "skew_ps": 100.0}
    assert BlockFigures.from_dict(values).pd_offset_ps == 3.0
    assert Clock.from_dict(values) == Clock(1250.0, 0.45, 100.0)


@pytest.mark.parametrize("change", [
    {"coarse_delay_ps": [1.0] * 31},
    {"fine_delay_ps": [0.0] * 31 + [math.nan]},
    {"min_delay_ps": None},
    {"pd_ofset_ps": 2.0},
    {"code_delay_ps": None},
    {"code_delay_ps": -5.0},
])
def test_garbled_figures_raise(change):
    values = {"coarse_delay_ps": [1.0 * code for code in range(32)],
              "fine_delay_ps": [0.1 * code for code in range(32)],
              "min_delay_ps": 400.0, "code_delay_ps": 300.0}
    values.update(change)
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises((ValueError, TypeError)):
        BlockFigures.from_dict(values)


def test_clock_rejects_bad_duty():
    with pytest.raises(ValueError):
        Clock(1000.0, 1.2, 0.0)


# Clock
def test_sclk_step_applies_from_its_cycle():
    clock = Clock(1000.0, 0.4, 250.0).with_step(5, 200.0)
    assert clock.sclk_rise(4) == 4250.0
    assert clock.sclk_rise(5) == 5450.0
    assert clock.sclk_high(5300.0) is False
    assert clock.sclk_high(5500.0) is True
    assert clock.sclk_high(5851.0) is False


# CLK0 edges
@pytest.mark.parametrize("sel, rise, fall", [(0, 2500.0, 2900.0), (1, 2900.0, 3500.0)])
def test_clk0_pulse_follows_sel(sel, rise, fall):
    clock = Clock(1000.0, 0.4, 0.0)
    pulse = clk0_pulse(figures(), clock, CodePath(0, 0, sel), 2)
    assert pulse == pytest.approx((rise, fall))


def test_edges_in_flight_keep_old_codes():
    clock = Clock(1000.0, 0.5, 0.0)
    path = CodePath(0, 0, 0)
    path.apply(2500.0, (4, 0, 0))
    assert clk0_pulse(figures(), clock, path, 2)[0] == pytest.approx(2500.0)
    assert clk0_pulse(figures(), clock, path, 3)[0] == pytest.approx(3900.0)


# Detector, judgment flop and monitor
@pytest.mark.parametrize("clk0_vs_sclk, pd_offset, mirror, early", [
    (-10.0, 0.0, 0.0, True),
    (10.0, 0.0, 0.0, False),
    (-10.0, 20.0, 0.0, False),
    (10.0, 0.0, 20.0, True),
    (-600.0, 0.0, 0.0, False),
])
def test_detector_reads_early_when_dclk0_leads(clk0_vs_sclk, pd_offset, mirror, early):
    blocks = figures(pd_offset_ps=pd_offset, mirror_skew_ps=mirror)
    clock = Clock(1000.0, 0.5, 500.0 - clk0_vs_sclk)
    assert fb_high(blocks, clock, CodePath(), clock.sclk_rise(10)) is early


@pytest.mark.parametrize("fall_vs_sclk_fall, offset, judged", [
    (10.0, 0.0, False), (-10.0, 0.0, True), (10.0, 20.0, True), (-10.0, -20.0, False),
])
def test_judgment_samples_sclk_on_dclk0_fall(fall_vs_sclk_fall, offset, judged):
    blocks = figures(judge_offset_ps=offset)
    clock = Clock(1000.0, 0.5, 500.0 - fall_vs_sclk_fall)
    assert judgment(blocks, clock, CodePath(), 10_000.0) is judged


@pytest.mark.parametrize("distortion, judged", [(0.0, True), (20.0, False), (-20.0, True)])
def test_wider_pulse_moves_the_judgment_late(distortion, judged):
    blocks = figures(pulse_distortion_ps=distortion)
    clock = Clock(1000.0, 0.5, 500.0 + 10.0)
    assert clk0_pulse(blocks, clock, CodePath(), 10)[1] == pytest.approx(11_000.0 + distortion)
    assert judgment(blocks, clock, CodePath(), 11_050.0) is judged


def test_code_change_acts_from_the_code_delay_on():
    blocks = figures(code_delay_ps=300.0)
    clock = Clock(1000.0, 0.5, 800.0)
    loop = Loop(blocks, clock)
    loop.step(rst_n=0)
    loop.path.apply(clock.sclk_rise(0) + blocks.code_delay_ps, (2, 0, 0))
    assert clk0_pulse(blocks, clock, loop.path, 1)[0] == pytest.approx(1500.0)
    assert clk0_pulse(blocks, clock, loop.path, 2)[0] == pytest.approx(2700.0)


def test_clk0_error_sign_and_wrap():
    clock = Clock(1000.0, 0.5, 470.0)
    assert clk0_error(figures(), clock, CodePath(), clock.sclk_rise(10)) == pytest.approx(30.0)
    clock = Clock(1000.0, 0.5, 430.0 + 1000.0)
    assert clk0_error(figures(), clock, CodePath(), clock.sclk_rise(10)) == pytest.approx(70.0)


# EARLY retimer
@pytest.mark.parametrize("edge, rise", [(1, 1), (2, 9), (5, 33)])
def test_retimer_holds_the_decision_of_the_rise_before_its_own(edge, rise):
    clock = Clock(1250.0, 0.5, 300.0)
    assert early_reference(figures(early_delay_ps=830.0), clock, edge) == rise


def test_a_slow_detector_moves_the_held_decision_back_a_rise():
    clock = Clock(1250.0, 0.5, 300.0)
    assert early_reference(figures(early_delay_ps=1250.0), clock, 2) == 9
    assert early_reference(figures(early_delay_ps=1250.1), clock, 2) == 8
    assert early_reference(figures(early_delay_ps=2600.0), clock, 2) == 7


def test_loop_samples_early_from_the_retimed_rise():
    # DCLK0 leads SCLK only from rise 12 on, so the retimer's rise 9 reads late
    # at CLKDIV edge 2, where rise 15, one before CLKDIV's, reads early.
    blocks = figures(early_delay_ps=830.0)
    clock = Clock(1250.0, 0.5, 0.0, steps=((12, 600.0),))
    loop = Loop(blocks, clock, codes=(0, 0, 0))
    loop.edge = 2
    early = loop.sampled_inputs()[0]["early"]
    assert early == 0
    assert fb_high(blocks, clock, loop.path, clock.sclk_rise(15))


def test_early_delay_must_not_be_negative():
    with pytest.raises(ValueError):
        figures(early_delay_ps=-1.0)


@pytest.mark.parametrize("path, interval", [(2400.0, 2), (2600.0, 3), (12500.0, 3), (12600.0, 4)])
def test_fresh_interval_counts_the_retimer_hold(path, interval):
    assert fresh_interval(path, 1250.0) == interval


def test_fresh_interval_refuses_a_missing_path_or_one_beyond_the_register():
    with pytest.raises(ValueError):
        fresh_interval(math.nan, 1250.0)
    with pytest.raises(ValueError):
        fresh_interval(80000.0, 1250.0)

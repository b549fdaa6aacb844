# -----------------------------------------------------------------------------
# test_judge.py    known answers for the judgment mismatch bench
# -----------------------------------------------------------------------------

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import judge  # noqa: E402
from benches.spicetools import MeasurementError  # noqa: E402

PERIOD = 1.25e-9
DUTY = 0.45
VDD = 1.8
EDGE = 30e-12


def clock(time, rises, falls):
    points_t, points_v = [time[0]], [0.0]
    for up, down in zip(rises, falls):
        points_t += [up - EDGE / 2, up + EDGE / 2, down - EDGE / 2, down + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def copies_wave(thresholds, step=4e-12, start=-20e-12, cycles=60):
    """One walk of SCLK's fall for every copy, each copy's JUDGE turning at its threshold."""
    time = np.arange(0, (cycles + 3) * PERIOD, 1e-12)
    dclk0_rises = 0.2e-9 + PERIOD * np.arange(cycles + 2)
    dclk0_falls = dclk0_rises + DUTY * PERIOD
    offsets = start + step * np.arange(cycles + 2)
    sclk_falls = dclk0_falls + offsets
    data = {"time": time}
    for index, threshold in enumerate(thresholds):
        data[f"dclk0_{index}"] = clock(time, dclk0_rises, dclk0_falls)
        data[f"sclk{index}"] = clock(time, sclk_falls - DUTY * PERIOD, sclk_falls)
        steps_t, steps_v = [0.0], [0.0]
        for fall, value in zip(dclk0_falls, offsets > threshold):
            steps_t += [fall + 90e-12, fall + 90e-12 + EDGE]
            steps_v += [steps_v[-1], VDD if value else 0.0]
        data[f"judge{index}"] = np.interp(time, steps_t, steps_v)
    return data


def test_switch_points_known_answer():
    data = copies_wave([61.3e-12, 118.7e-12])
    points = judge.switch_points(data, 2, VDD, PERIOD, 0.0)
    assert points == pytest.approx([61.3e-12, 118.7e-12], abs=2.1e-12)


def test_switch_points_copy_that_never_switches_fails():
    data = copies_wave([61.3e-12, 400e-12])
    with pytest.raises(MeasurementError, match="copy 1"):
        judge.switch_points(data, 2, VDD, PERIOD, 0.0)
    del data["judge0"]
    with pytest.raises(MeasurementError, match="judge0"):
        judge.switch_points(data, 1, VDD, PERIOD, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_late_margin_takes_the_least_late_case_less_three_sigma(order):
    nominal = dict(list({"800": 92.0, "320_40": 81.0, "320_60": 88.0}.items())[::order])
    spread = np.array([90.0, 100.0, 110.0, 80.0, 120.0])
    margin, sigma = judge.late_margin(nominal, spread[::order])
    assert sigma == pytest.approx(np.sqrt(250.0))
    assert margin == pytest.approx(81.0 - 3 * np.sqrt(250.0))


def test_late_margin_goes_negative_when_the_spread_is_wide():
    margin, _ = judge.late_margin({"800": 40.0}, [10.0, 40.0, 70.0])
    assert margin == pytest.approx(40.0 - 90.0)


@pytest.mark.parametrize("nominal, spread", [
    ({}, [1.0, 2.0, 3.0]),
    ({"800": 50.0}, [1.0, 2.0]),
    ({"800": float("nan")}, [1.0, 2.0, 3.0]),
    ({"800": 50.0}, [1.0, float("inf"), 3.0]),
])
def test_late_margin_missing_or_garbled_fails(nominal, spread):
    with pytest.raises(MeasurementError):
        judge.late_margin(nominal, spread)


def test_ramp_settles_at_the_bottom_of_the_span_then_rises():
    """A walk starting inside the flop's band must enter it from JUDGE low."""
    offsets = judge.ramp_offsets(60e-12, 80e-12, 4e-12)
    assert offsets[:3] == pytest.approx([judge.SPAN[0]] * 3)
    assert offsets[3:] == pytest.approx(np.arange(60, 81, 4) * 1e-12)
    with pytest.raises(ValueError):
        judge.ramp_offsets(20e-12, -20e-12, 4e-12)
    with pytest.raises(ValueError):
        judge.ramp_offsets(-40e-12, 20e-12, 4e-12)


def test_measure_places_each_walk_beside_the_loop_clock_point(monkeypatch, tmp_path):
    """The coarse walk finds 80 ps, the fine walk 77.3 ps; the other walks centre on that."""
    walks = []
    monkeypatch.setattr(judge, "fall_lag", lambda folder, vdd, period, duty: 0.2e-9)
    monkeypatch.setattr(judge, "mismatch_header", lambda folder, seed: "mismatch.sp")
    monkeypatch.setattr(judge.st, "header", lambda: "nominal.sp")
    answers = {"coarse": [80e-12], "fine": [77.3e-12], "mismatch": [70e-12, 90e-12, 75e-12]}

    def fake_walk(folder, name, header_path, copies, vdd, period, duty, lag, span, step):
        walks.append((pathlib.Path(folder).name, name, header_path, copies, span, step))
        if name == "fine" and period != judge.path.PERIOD:
            return np.array([74e-12 if duty < 0.5 else 79e-12])
        return np.array(answers[name])

    monkeypatch.setattr(judge, "walk", fake_walk)
    nominal, spread = judge.measure(tmp_path, VDD, cases=judge.path.JUDGE_CASES, copies=3)
    assert nominal == pytest.approx({"800": 77.3, "320_40": 74.0, "320_60": 79.0})
    assert spread == pytest.approx([70.0, 90.0, 75.0])
    spans = {(folder, name): span for folder, name, _, _, span, _ in walks}
    assert spans["800", "coarse"] == pytest.approx(judge.SPAN)
    assert spans["800", "fine"] == pytest.approx((73e-12, 87e-12))
    assert spans["320_40", "fine"] == pytest.approx((67.3e-12, 87.3e-12))
    assert spans["mismatch", "mismatch"] == pytest.approx((29.3e-12, 125.3e-12))
    assert [entry[2:4] for entry in walks if entry[1] == "mismatch"] == [("mismatch.sp", 3)]


def test_deck_gives_each_copy_its_own_buffers_and_no_multiplier(monkeypatch):
    monkeypatch.setattr(judge.st, "netlist", lambda: "cells.spice")
    monkeypatch.setattr(judge.st, "kit_cells", lambda: "kit.spice")
    edges = (np.array([1e-9]), np.array([1.5e-9]))
    text, vectors = judge.judge_deck("header.sp", 3, edges, edges, 3e-9, "walk", 25e-12)
    assert vectors[-3:] == ["sclk2", "dclk0_2", "judge2"]
    assert len(re.findall(r"^Xsclk_buf\d \S+ .* sky130_fd_sc_hd__clkbuf_2$", text, re.M)) == 3
    assert len(re.findall(r"^Xadj\d ", text, re.M)) == 3
    assert re.search(r"^Xadj1 cki1 ref1 fb1 VSS judge1 ckm1 ", text, re.M)
    assert re.search(r"^Xmirror1 ckm1 clk0_1 dclk0_1 ", text, re.M)
    assert not re.search(r"^X(adj|mirror|rx_\w+|detect)\d.* m=", text, re.M)
    assert ".include header.sp" in text
    assert "tran 2.5000e-11 3.0000e-09" in text


def test_bench_runs_the_loop_clock_only():
    assert judge.CASES == {"800": (judge.path.PERIOD, judge.path.DUTY)}

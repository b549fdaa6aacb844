# -----------------------------------------------------------------------------
# test_path.py    known answers for the signal-path bench measures
# -----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import path  # noqa: E402
from benches.spicetools import MeasurementError  # noqa: E402

PERIOD = 1.25e-9
VDD = 1.8
EDGE = 30e-12


def clock(time, rises, falls, edge=EDGE, vdd=VDD):
    """Trapezoidal clock starting low, 50% points at the given times."""
    points_t, points_v = [time[0]], [0.0]
    for up, down in zip(rises, falls):
        points_t += [up - edge / 2, up + edge / 2, down - edge / 2, down + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


# -----------------------------------------------------------------------------
# Delays and duty
# -----------------------------------------------------------------------------

def test_edge_delays_known_answer():
    starts = 1e-9 + PERIOD * np.arange(4)
    delays = path.edge_delays(starts, starts + 37e-12, 0.4 * PERIOD)
    assert delays == pytest.approx(np.full(4, 37e-12))


def test_edge_delays_skip_earlier_and_distant_edges():
    starts = np.array([1e-9, 2e-9])
    ends = np.array([0.9e-9, 1.05e-9, 2.8e-9])
    assert path.edge_delays(starts, ends, 0.2e-9) == pytest.approx([50e-12])


def test_edge_delays_without_partner_raise():
    with pytest.raises(MeasurementError):
        path.edge_delays(np.array([1e-9]), np.array([2e-9]), 0.2e-9)
    with pytest.raises(MeasurementError):
        path.edge_delays(np.array([]), np.array([1e-9]), 0.2e-9)


def test_duty_distortion_sign_and_size():
    rises = 1e-9 + PERIOD * np.arange(5)
    in_falls = rises + 0.45 * PERIOD
    out_falls = rises + 40e-12 + 0.45 * PERIOD + 8e-12
    wider = path.duty_distortion(rises, in_falls, rises + 40e-12, out_falls, PERIOD)
    assert wider == pytest.approx(8e-12)
    narrower = path.duty_distortion(rises + 40e-12, out_falls, rises, in_falls, PERIOD)
    assert narrower == pytest.approx(-8e-12)


def test_duty_distortion_from_waveforms():
    time = np.arange(0, 8e-9, 1e-12)
    rises = 1e-9 + PERIOD * np.arange(5)
    a = clock(time, rises, rises + 0.45 * PERIOD)
    y = clock(time, rises + 60e-12, rises + 0.45 * PERIOD + 66e-12)
    level = VDD / 2
    result = path.duty_distortion(path.st.crossings(time, a, level, "rise"),
                                  path.st.crossings(time, a, level, "fall"),
                                  path.st.crossings(time, y, level, "rise"),
                                  path.st.crossings(time, y, level, "fall"), PERIOD)
    assert result == pytest.approx(6e-12, abs=0.2e-12)


# -----------------------------------------------------------------------------
# Skew and worst cases
# -----------------------------------------------------------------------------

def test_paired_skew_sign():
    second = 1e-9 + PERIOD * np.arange(6)
    assert path.paired_skew(second + 7e-12, second, 0.3e-9) == pytest.approx(7e-12)
    assert path.paired_skew(second, second + 7e-12, 0.3e-9) == pytest.approx(-7e-12)


def test_paired_skew_missing_partner_raises():
    with pytest.raises(MeasurementError):
        path.paired_skew(np.array([1e-9, 5e-9]), np.array([1e-9]), 0.3e-9)


def test_worst_magnitude_both_orders():
    assert path.worst_magnitude([3.0, -5.0]) == -5.0
    assert path.worst_magnitude([-5.0, 3.0]) == -5.0
    assert path.worst_magnitude([5.0, -3.0]) == 5.0
    assert path.worst_magnitude([-3.0, 5.0]) == 5.0


def test_worst_magnitude_garbled_raises():
    with pytest.raises(MeasurementError):
        path.worst_magnitude([])
    with pytest.raises(MeasurementError):
        path.worst_magnitude([1.0, np.nan])


# -----------------------------------------------------------------------------
# Judgment flop decision point
# -----------------------------------------------------------------------------

def judgment_waves(threshold, step=2e-12, start=-100e-12, cycles=60):
    """FB falling edges with REF walking across them and an ideal flop deciding at threshold."""
    time = np.arange(0, (cycles + 3) * PERIOD, 1e-12)
    fb_rises = 0.2e-9 + PERIOD * np.arange(cycles + 2)
    fb_falls = fb_rises + 0.45 * PERIOD
    offsets = start + step * np.arange(cycles + 2)
    ref_rises = fb_falls + offsets
    fb = clock(time, fb_rises, fb_falls)
    ref = clock(time, ref_rises, ref_rises + 0.45 * PERIOD)
    decided = offsets < threshold
    steps_t, steps_v = [0.0], [0.0]
    for fall, value in zip(fb_falls, decided):
        steps_t += [fall + 40e-12, fall + 40e-12 + EDGE]
        steps_v += [steps_v[-1], VDD if value else 0.0]
    judge = np.interp(time, steps_t, steps_v)
    return time, fb, ref, judge


def test_decision_point_known_answer():
    time, fb, ref, judge = judgment_waves(-31e-12)
    offsets, decisions = path.judgments(time, fb, ref, judge, VDD, PERIOD)
    assert offsets[0] == pytest.approx(-100e-12, abs=0.5e-12)
    assert decisions[0] and not decisions[-1]
    assert path.decision_point(offsets, decisions) == pytest.approx(-31e-12, abs=1.5e-12)


def test_decision_point_follows_a_late_threshold():
    time, fb, ref, judge = judgment_waves(12e-12)
    offsets, decisions = path.judgments(time, fb, ref, judge, VDD, PERIOD)
    assert path.decision_point(offsets, decisions) == pytest.approx(12e-12, abs=1.5e-12)


def test_decision_point_order_of_samples_does_not_matter():
    offsets = np.array([10e-12, -20e-12, 0.0, -10e-12])
    decisions = np.array([False, True, False, True])
    assert path.decision_point(offsets, decisions) == pytest.approx(-5e-12)


def test_decision_point_without_crossing_raises():
    with pytest.raises(MeasurementError):
        path.decision_point([-10e-12, 0.0, 10e-12], [True, True, True])
    with pytest.raises(MeasurementError):
        path.decision_point([-10e-12, 0.0, 10e-12], [False, False, False])


def test_decision_point_inverted_or_noisy_raises():
    with pytest.raises(MeasurementError):
        path.decision_point([-10e-12, 0.0, 10e-12], [False, False, True])
    with pytest.raises(MeasurementError):
        path.decision_point([-20e-12, -10e-12, 0.0, 10e-12], [True, False, True, False])


def test_decision_point_garbled_input_raises():
    with pytest.raises(MeasurementError):
        path.decision_point([0.0, 1e-12], [True])


def fall_waves(threshold, step=2e-12, start=-100e-12, cycles=100):
    """DCLK0 falling edges with SCLK's fall walking across them, at 45% duty.

    An ideal flop reads SCLK at DCLK0's fall shifted by the threshold, so JUDGE
    is 1 where SCLK falls more than the threshold after DCLK0.
    """
    time = np.arange(0, (cycles + 3) * PERIOD, 1e-12)
    dclk0_rises = 0.2e-9 + PERIOD * np.arange(cycles + 2)
    dclk0_falls = dclk0_rises + 0.45 * PERIOD
    offsets = start + step * np.arange(cycles + 2)
    sclk_falls = dclk0_falls + offsets
    dclk0 = clock(time, dclk0_rises, dclk0_falls)
    sclk = clock(time, sclk_falls - 0.45 * PERIOD, sclk_falls)
    decided = offsets > threshold
    steps_t, steps_v = [0.0], [0.0]
    for fall, value in zip(dclk0_falls, decided):
        steps_t += [fall + 90e-12, fall + 90e-12 + EDGE]
        steps_v += [steps_v[-1], VDD if value else 0.0]
    judge = np.interp(time, steps_t, steps_v)
    return time, dclk0, sclk, judge


@pytest.mark.parametrize("threshold", [23e-12, -41e-12])
def test_fall_decision_point_known_answer(threshold):
    time, dclk0, sclk, judge = fall_waves(threshold)
    offsets, decisions = path.fall_judgments(time, dclk0, sclk, judge, VDD, PERIOD)
    assert offsets[0] == pytest.approx(-100e-12, abs=0.5e-12)
    assert offsets[-1] > 80e-12
    assert not decisions[0] and decisions[-1]
    point = path.decision_point(offsets, decisions, first=False)
    assert point == pytest.approx(threshold, abs=1.5e-12)


def test_fall_judgments_use_falling_edges():
    """SCLK's rises lie 0.45 period from DCLK0's falls, so pairing them would fail."""
    time, dclk0, sclk, judge = fall_waves(23e-12)
    offsets, _ = path.fall_judgments(time, dclk0, sclk, judge, VDD, PERIOD)
    assert np.all(np.abs(offsets) < 0.2e-9)
    with pytest.raises(MeasurementError):
        path.fall_judgments(time, dclk0, np.zeros_like(sclk), judge, VDD, PERIOD)


def test_fall_decision_point_with_rising_order_raises():
    time, dclk0, sclk, judge = fall_waves(23e-12)
    offsets, decisions = path.fall_judgments(time, dclk0, sclk, judge, VDD, PERIOD)
    with pytest.raises(MeasurementError):
        path.decision_point(offsets, decisions)


@pytest.mark.parametrize("share", [0.0, path.DUTY])
def test_walk_edges_place_the_walking_edge(share):
    first_edge = 4.8e-9
    offsets = np.array([-120e-12, -120e-12, -120e-12, -43e-12, -42e-12, -41e-12])
    rises, falls = path.walk_edges(first_edge, offsets, share)
    walking = falls if share else rises
    zero = first_edge + path.PERIOD * (np.arange(6) - path.SETTLE_CYCLES)
    assert walking - zero == pytest.approx(offsets, abs=1e-16)
    assert falls - rises == pytest.approx(np.full(6, path.DUTY * path.PERIOD))
    with pytest.raises(ValueError):
        path.walk_edges(1e-9, offsets, share)


@pytest.mark.parametrize("threshold, first", [(-37.3e-12, False), (12.6e-12, True)])
def test_find_decision_narrows_to_the_fine_step(monkeypatch, threshold, first):
    first_edge, share, calls = 5.1e-9, path.DUTY, []

    def fake_sweep(folder, name, edge, sclk_share, offsets, vectors, clock):
        assert (edge, sclk_share) == (first_edge, share)
        assert clock == path.JudgeClock()
        settle, walk = offsets[:path.SETTLE_CYCLES], offsets[path.SETTLE_CYCLES:]
        assert settle == pytest.approx(np.full(path.SETTLE_CYCLES, -100e-12))
        calls.append((name, walk[1] - walk[0], walk[0], walk[-1]))
        return {"offsets": walk, "decisions": (walk > threshold) != first}

    monkeypatch.setattr(path, "judge_sweep", fake_sweep)
    point = path.find_decision("unused", "walk", first_edge, share, (-100e-12, 100e-12), ("a",),
                               lambda sweep: (sweep["offsets"], sweep["decisions"]), first)
    assert point == pytest.approx(threshold, abs=0.6e-12)
    assert [call[0] for call in calls] == ["walk_coarse", "walk_fine"]
    assert [call[1] for call in calls] == pytest.approx([path.COARSE_WALK, path.FINE_WALK])
    assert calls[0][2] == pytest.approx(-100e-12, abs=1e-15)
    assert calls[1][2] < threshold < calls[1][3]


def test_find_decision_walks_down_from_the_top_of_the_span(monkeypatch):
    """The flop holds its state between 20 and 35 ps, so only the walk down finds 20 ps."""
    calls = []

    def fake_sweep(folder, name, edge, sclk_share, offsets, vectors, clock):
        settle, walk = offsets[:path.SETTLE_CYCLES], offsets[path.SETTLE_CYCLES:]
        assert settle == pytest.approx(np.full(path.SETTLE_CYCLES, 80e-12))
        assert np.all(np.diff(walk) < 0)
        calls.append(name)
        return {"offsets": walk, "decisions": walk > 20.3e-12}

    monkeypatch.setattr(path, "judge_sweep", fake_sweep)
    point = path.find_decision("unused", "down", 5e-9, path.DUTY, (-50e-12, 80e-12), ("a",),
                               lambda sweep: (sweep["offsets"], sweep["decisions"]), False,
                               downward=True)
    assert point == pytest.approx(20.3e-12, abs=0.6e-12)
    assert calls == ["down_coarse", "down_fine"]


def test_judgments_flat_fb_raises():
    time = np.arange(0, 5e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        path.judgments(time, flat, flat, flat, VDD, PERIOD)


def test_read_single_scale_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        path.read_single_scale(tmp_path / "absent.txt", ["a"])


# -----------------------------------------------------------------------------
# Input capacitance
# -----------------------------------------------------------------------------

def test_input_capacitance_known_answer():
    time = np.arange(0, 6e-9, 1e-12)
    rises = 1e-9 + PERIOD * np.arange(4)
    voltage = clock(time, rises, rises + 0.45 * PERIOD)
    current = 4e-15 * np.gradient(voltage, time)
    capacitance = path.input_capacitance(time, current, rises, VDD, PERIOD)
    assert capacitance == pytest.approx(4e-15, rel=0.02)


def test_input_capacitance_wrong_sign_or_no_edge_raises():
    time = np.arange(0, 6e-9, 1e-12)
    rises = 1e-9 + PERIOD * np.arange(4)
    voltage = clock(time, rises, rises + 0.45 * PERIOD)
    with pytest.raises(MeasurementError):
        path.input_capacitance(time, -4e-15 * np.gradient(voltage, time), rises, VDD, PERIOD)
    with pytest.raises(MeasurementError):
        path.input_capacitance(time, np.zeros_like(time), np.array([]), VDD, PERIOD)


def test_read_single_scale_garbled_file_raises(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-12 oops 3\n")
    with pytest.raises(MeasurementError):
        path.read_single_scale(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-12 2\n")
    with pytest.raises(MeasurementError):
        path.read_single_scale(short, ["a", "b"])


# -----------------------------------------------------------------------------
# SCLK edge range
# -----------------------------------------------------------------------------

def ramp_clock(time, rises, rise_time, vdd=VDD):
    """Clock whose rising 0-100% ramp lasts rise_time (20-80% is 0.6 of it); falls take 20 ps."""
    points_t, points_v = [time[0]], [0.0]
    for up in rises:
        points_t += [up - rise_time / 2, up + rise_time / 2, up + 0.45 * PERIOD - 10e-12,
                     up + 0.45 * PERIOD + 10e-12]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def test_transition_times_known_answer():
    time = np.arange(0, 6e-9, 0.5e-12)
    rises = 0.5e-9 + PERIOD * np.arange(4)
    wave = ramp_clock(time, rises, 90e-12)
    assert path.transition_times(time, wave, VDD, "rise") == pytest.approx(np.full(4, 54e-12), abs=0.5e-12)
    assert path.transition_times(time, wave, VDD, "fall") == pytest.approx(np.full(4, 12e-12), abs=0.5e-12)
    window = path.transition_times(time, wave, VDD, "rise", 1e-9, 3e-9)
    assert window.size == 2


def test_transition_times_without_whole_edge_raise():
    time = np.arange(0, 2e-9, 1e-12)
    partial = np.clip((time - 1e-9) / 1e-9, 0, 0.5) * VDD
    with pytest.raises(MeasurementError):
        path.transition_times(time, partial, VDD, "rise")
    with pytest.raises(MeasurementError):
        path.transition_times(time, np.full_like(time, np.nan), VDD, "rise")


def edge_data(edges_ps, delays_ps):
    time = np.arange(0, 0.5e-9 + 8 * PERIOD, 0.5e-12)
    rises = 0.5e-9 + PERIOD * np.arange(7)
    data = {"time": time}
    for name, edge in edges_ps.items():
        data[f"sclk_{name}"] = ramp_clock(time, rises, edge * 1e-12 / 0.6)
        data[f"ref_{name}"] = clock(time, rises + delays_ps[name] * 1e-12, rises + 0.45 * PERIOD)
    return data


@pytest.mark.parametrize("slow, fast", [(14.3, -12.5), (-6.0, 9.0)])
def test_edge_figures_and_shifts_keep_their_sign(slow, fast):
    edges_ps = {"slow": 94.6, "middle": 53.8, "fast": 24.2}
    delays_ps = {"slow": 88.0 + slow, "middle": 88.0, "fast": 88.0 + fast}
    rise_times, delays = path.edge_figures(edge_data(edges_ps, delays_ps), VDD, list(edges_ps))
    for name in edges_ps:
        assert rise_times[name] == pytest.approx(edges_ps[name], abs=0.5)
        assert delays[name] == pytest.approx(delays_ps[name], abs=0.2)
    shifts = path.edge_shifts(delays)
    assert shifts["slow_ps"] == pytest.approx(slow, abs=0.3)
    assert shifts["fast_ps"] == pytest.approx(fast, abs=0.3)


def test_edge_shifts_missing_or_garbled_fail():
    with pytest.raises(MeasurementError):
        path.edge_shifts({"slow": 90.0, "middle": 80.0})
    with pytest.raises(MeasurementError):
        path.edge_shifts({"slow": 90.0, "middle": np.nan, "fast": 70.0})


def test_edge_figures_missing_waveform_fails():
    data = edge_data({"middle": 53.8}, {"middle": 88.0})
    del data["ref_middle"]
    with pytest.raises(KeyError):
        path.edge_figures(data, VDD, ["middle"])


def test_edge_deck_drives_each_end_with_its_buffer(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("*\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(path.st, "kit_cells", lambda: "kit.spice")
    text, vectors = path.edge_deck(5e-9, path.st.SCLK_DRIVES)
    for name, cell in path.st.SCLK_DRIVES.items():
        assert f"sclk_{name} {cell}" in text
        assert f"Cwire_sclk_{name} sclk_{name} VSS {path.WIRE_SCLK}" in text
    assert path.st.SCLK_DRIVES["middle"] == "sky130_fd_sc_hd__clkbuf_4"
    assert vectors == ["sclk_slow", "ref_slow", "sclk_middle", "ref_middle", "sclk_fast", "ref_fast"]


@pytest.mark.parametrize("rising_walk", [True, False])
def test_measure_leaves_out_the_rising_walk_on_request(monkeypatch, rising_walk):
    calls = []
    monkeypatch.setattr(path.st, "run_ngspice", lambda *arguments: None)
    monkeypatch.setattr(path, "path_deck", lambda stop, switch: "")
    monkeypatch.setattr(path, "read_single_scale", lambda *arguments: {})
    monkeypatch.setattr(path, "measure_path", lambda data, vdd, switch: (
        {"mirror_skew_ps": -1.5}, {"ref_fb": 0.3e-9, "sclk_dclk0": 0.4e-9}))
    monkeypatch.setattr(path, "find_decision",
                        lambda folder, name, *rest, **options: calls.append(name) or -40e-12)
    figures = path.measure("unused", VDD, rising_walk=rising_walk) if not rising_walk \
        else path.measure("unused", VDD)
    falls = ["judge_fall", "judge_fall_down"]
    assert calls == (["judge"] + falls if rising_walk else falls)
    assert ("judge_offset_ps" in figures) == rising_walk
    assert figures["judge_fall_offset_ps"] == pytest.approx(-40.0)


def test_measure_walks_the_fall_both_ways(monkeypatch):
    """A flop that holds its state switches at 52 ps walking up and 37 ps walking down."""
    spans = {}
    monkeypatch.setattr(path.st, "run_ngspice", lambda *arguments: None)
    monkeypatch.setattr(path, "path_deck", lambda stop, switch: "")
    monkeypatch.setattr(path, "read_single_scale", lambda *arguments: {})
    monkeypatch.setattr(path, "measure_path", lambda data, vdd, switch: (
        {}, {"ref_fb": 0.3e-9, "sclk_dclk0": 0.4e-9}))

    def fake_decision(folder, name, edge, share, span, vectors, pairing, first,
                      clock=path.JudgeClock(), downward=False):
        spans[name] = (span, downward)
        return 37e-12 if downward else 52e-12

    monkeypatch.setattr(path, "find_decision", fake_decision)
    figures = path.measure("unused", VDD, rising_walk=False)
    assert figures["judge_fall_offset_ps"] == pytest.approx(52.0)
    assert figures["judge_fall_down_offset_ps"] == pytest.approx(37.0)
    assert figures["judge_band_ps"] == pytest.approx(15.0)
    span, downward = spans["judge_fall_down"]
    assert downward and not spans["judge_fall"][1]
    assert span[0] < 37e-12 < 52e-12 < span[1]


# -----------------------------------------------------------------------------
# Judgment cases
# -----------------------------------------------------------------------------

def test_walk_edges_keep_the_case_period_and_duty():
    period, duty, first_edge = 3.125e-9, 0.6, 12e-9
    offsets = np.array([-100e-12] * 3 + [-100e-12, 150e-12, 290e-12])
    rises, falls = path.walk_edges(first_edge, offsets, duty, period, duty)
    zero = first_edge + period * (np.arange(6) - path.SETTLE_CYCLES)
    assert falls - zero == pytest.approx(offsets, abs=1e-16)
    assert falls - rises == pytest.approx(np.full(6, duty * period))


@pytest.mark.parametrize("period, duty", [(1.25e-9, 0.45), (3.125e-9, 0.4)])
def test_fall_lag_known_answer(period, duty):
    time = np.arange(0, 12 * period, 1e-12)
    rises = 0.5e-9 + period * np.arange(10)
    sclk = clock(time, rises, rises + duty * period)
    late = rises + 1.37e-9
    dclk0 = clock(time, late, late + duty * period - 30e-12)
    lag = path.fall_lag(time, sclk, dclk0, VDD, period, 2e-9)
    assert lag == pytest.approx((1.37e-9 - 30e-12) % period, abs=1e-12)


def test_fall_lag_reads_falling_edges():
    """DCLK0's pulse is narrower than SCLK's, so pairing rises would give 20 ps more."""
    time = np.arange(0, 10e-9, 1e-12)
    rises = 0.5e-9 + PERIOD * np.arange(7)
    sclk = clock(time, rises, rises + 0.45 * PERIOD)
    dclk0 = clock(time, rises + 300e-12, rises + 0.45 * PERIOD + 280e-12)
    assert path.fall_lag(time, sclk, dclk0, VDD, PERIOD, 1e-9) == pytest.approx(280e-12, abs=1e-12)


def test_fall_lag_missing_waveform_fails():
    time = np.arange(0, 10e-9, 1e-12)
    rises = 0.5e-9 + PERIOD * np.arange(7)
    sclk = clock(time, rises, rises + 0.45 * PERIOD)
    with pytest.raises(MeasurementError):
        path.fall_lag(time, sclk, np.zeros_like(time), VDD, PERIOD, 1e-9)
    with pytest.raises(MeasurementError):
        path.fall_lag(time, sclk, sclk, VDD, PERIOD, 20e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_late_picks_the_smallest_in_either_order(order):
    cases = list({"800_slow": 61.5, "320_40_fast": 48.2, "320_60_middle": 75.0}.items())[::order]
    assert path.least_late(dict(cases)) == ("320_40_fast", pytest.approx(48.2))
    assert path.least_late({"a": -3.0, "b": 2.0}) == ("a", pytest.approx(-3.0))


def test_least_late_missing_or_garbled_fails():
    with pytest.raises(MeasurementError):
        path.least_late({})
    with pytest.raises(MeasurementError):
        path.least_late({"800_slow": float("nan"), "800_fast": 40.0})


def test_judge_case_places_each_walk_from_the_lag(monkeypatch, tmp_path):
    period, duty, lag = 3.125e-9, 0.4, 0.8e-9
    calls = []
    monkeypatch.setattr(path.st, "run_ngspice", lambda *arguments: None)
    monkeypatch.setattr(path, "judge_deck", lambda *arguments: "")
    monkeypatch.setattr(path, "read_single_scale", lambda *arguments: {
        "time": np.zeros(2), "sclk": np.zeros(2), "dclk0": np.zeros(2)})
    monkeypatch.setattr(path, "fall_lag", lambda *arguments: lag)

    def fake_decision(folder, name, first_edge, share, span, vectors, pairing, first, clock):
        calls.append((name, first_edge, share, span, first, clock))
        return {"sky130_fd_sc_hd__clkbuf_2": 71e-12, "sky130_fd_sc_hd__clkbuf_16": 64e-12}[clock.drive]

    monkeypatch.setattr(path, "find_decision", fake_decision)
    drives = {"slow": "sky130_fd_sc_hd__clkbuf_2", "fast": "sky130_fd_sc_hd__clkbuf_16"}
    points = path.judge_case(tmp_path, VDD, period, duty, 70e-12, drives)
    assert points == pytest.approx({"slow": 71.0, "fast": 64.0})
    fall = 0.5e-9 + path.SETTLE_CYCLES * period + duty * period
    for name, first_edge, share, span, first, clock_used in calls:
        assert first_edge == pytest.approx(fall + lag)
        assert share == duty and first is False
        assert span == pytest.approx((70e-12 - path.CASE_HALF_SPAN, 70e-12 + path.CASE_HALF_SPAN))
        assert (clock_used.period, clock_used.duty) == (period, duty)
    assert [call[0] for call in calls] == ["judge_slow", "judge_fast"]


def test_judge_deck_uses_the_case_clock_and_drive(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("*\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(path.st, "kit_cells", lambda: "kit.spice")
    rises = np.array([1e-9, 4.125e-9])
    text = path.judge_deck(8e-9, rises, rises + 1.25e-9, "walk", ("sclk",),
                           path.JudgeClock(3.125e-9, 0.4, "sky130_fd_sc_hd__clkbuf_2"))
    assert "sclk sky130_fd_sc_hd__clkbuf_2" in text
    assert "clki sky130_fd_sc_hd__clkbuf_4" in text


def test_measure_judgment_keeps_the_loop_case_and_walks_the_rest(monkeypatch, tmp_path):
    calls = []

    def fake_case(folder, vdd, period, duty, centre, drives):
        calls.append((folder.name, centre, sorted(drives)))
        return {end: 60.0 + index for index, end in enumerate(sorted(drives))}

    monkeypatch.setattr(path, "judge_case", fake_case)
    figures = path.measure_judgment(tmp_path, VDD, 81.5)
    assert figures["judge_fall_800_middle_ps"] == 81.5
    assert calls[0] == ("800", pytest.approx(81.5e-12), ["fast", "slow"])
    assert [call[2] for call in calls[1:]] == [["fast", "middle", "slow"]] * 2
    assert len(figures) == 9

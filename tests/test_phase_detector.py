# -----------------------------------------------------------------------------
# test_phase_detector.py    known answers for detector and divider measures
# -----------------------------------------------------------------------------

import pathlib
import re

import numpy as np
import pytest

from benches import divider
from benches import phase_detector as detector
from benches import spicetools

VDD = 1.8


def square(time, period, duty, delay, rise=20e-12):
    """A trapezoid clock that starts low, rising at delay + k * period."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - duty * period) / rise, 0, 1)
    wave = VDD * (up - down)
    wave[time < delay] = 0.0
    return wave


# -----------------------------------------------------------------------------
# Sampling and skew
# -----------------------------------------------------------------------------

def test_levels_are_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.8, 1.8])
    assert spicetools.levels_at(time, value, [0.25e-9, 1.5e-9]) == pytest.approx([0.45, 1.8])


def test_levels_reject_bad_input():
    time = np.array([0.0, 1e-9])
    with pytest.raises(spicetools.MeasurementError):
        spicetools.levels_at(time, [0.0, 1.8], [2e-9])
    with pytest.raises(spicetools.MeasurementError):
        spicetools.levels_at(time, [0.0], [0.5e-9])
    with pytest.raises(spicetools.MeasurementError):
        spicetools.levels_at(time, [0.0, 1.8], [])


def test_decision_reads_the_last_instant():
    time = np.linspace(0, 4e-9, 4001)
    early = np.where(time < 2.5e-9, 0.0, VDD)
    assert detector.decision(time, early, [1e-9, 2e-9, 3e-9], VDD) is True
    assert detector.decision(time, VDD - early, [1e-9, 2e-9, 3e-9], VDD) is False
    assert detector.decision(time, early, [3e-9, 2e-9], VDD) is False


def test_decision_rejects_a_level_between_rails():
    time = np.linspace(0, 4e-9, 401)
    early = np.full_like(time, 0.5 * VDD)
    with pytest.raises(spicetools.MeasurementError):
        detector.decision(time, early, [1e-9, 2e-9, 3e-9], VDD)
    with pytest.raises(spicetools.MeasurementError):
        detector.decision(time, early, [], VDD)


@pytest.mark.parametrize("skew", [-7e-12, 13e-12, -450e-12, 600e-12])
def test_paired_skews_have_the_sign_of_fb_late(skew):
    time = np.linspace(0, 8e-9, 80001)
    ref = square(time, 1.25e-9, 0.45, 0.7e-9)
    fb = square(time, 1.25e-9, 0.45, 0.7e-9 + skew)
    level = 0.5 * VDD
    found = detector.paired_skews(spicetools.crossings(time, ref, level, "rise"),
                                  spicetools.crossings(time, fb, level, "rise"), 1.25e-9)
    assert found[1:-1] == pytest.approx(skew, abs=0.05e-12)


def test_paired_skews_leave_a_gap_unpaired():
    ref = 1e-9 * np.arange(6)
    fb = np.array([0.1e-9, 1.1e-9, 2.1e-9, 3.9e-9, 4.9e-9, 5.9e-9])
    found = detector.paired_skews(ref, fb, 1e-9)
    assert found[[0, 1, 2, 4, 5]] == pytest.approx([0.1e-9, 0.1e-9, 0.1e-9, -0.1e-9, -0.1e-9])
    assert np.isnan(found[3])


def test_paired_skews_reject_bad_input():
    ref = 1e-9 * np.arange(4)
    with pytest.raises(spicetools.MeasurementError):
        detector.paired_skews(ref, [], 1e-9)
    with pytest.raises(spicetools.MeasurementError):
        detector.paired_skews(ref, ref, 2e-9)


def test_fb_source_jumps_without_a_short_pulse():
    period = 1.25e-9
    late = detector.fb_rises(period, 8, 300e-12, -300e-12, 3)
    early = detector.fb_rises(period, 8, -300e-12, 300e-12, 3)
    assert np.diff(late).min() == pytest.approx(period)
    assert np.diff(late).max() == pytest.approx(2 * period - 600e-12)
    assert np.diff(early).max() == pytest.approx(period + 600e-12)
    assert late[0] == pytest.approx(detector.FIRST_EDGE + 300e-12)
    assert early[-1] == pytest.approx(detector.FIRST_EDGE + 7 * period + 300e-12)
    assert np.all(detector.fb_rises(period, 4, -detector.FIRST_EDGE - 0.1e-9) > 0)


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------

PERIOD_800 = 1.25e-9


def decision_wave(decisions, period=PERIOD_800, delay=0.3e-9, start=1e-9):
    """EARLY that takes each decision a fixed delay after its REF rise."""
    ref_rises = start + period * np.arange(len(decisions) + 1)
    time = np.linspace(0, ref_rises[-1] + period, 20001)
    early = np.zeros_like(time)
    for rise, value in zip(ref_rises, decisions):
        early[time >= rise + delay] = VDD * value
    return time, early, ref_rises


def test_right_decisions_count_none_wrong():
    skews = np.array([50, 50, -50, -50, 300, -300, np.nan]) * 1e-12
    time, early, rises = decision_wave([0, 0, 1, 1, 0, 1])
    assert detector.count_wrong(time, early, rises, skews, PERIOD_800, 0.45, VDD, settle=0) == (0, 0, 6)


def test_swapped_sense_counts_every_decision():
    skews = np.array([50, 50, -50, -50, 300, -300, np.nan]) * 1e-12
    time, early, rises = decision_wave([1, 1, 0, 0, 1, 0])
    assert detector.count_wrong(time, early, rises, skews, PERIOD_800, 0.45, VDD, settle=0) == (6, 0, 6)


def test_stale_decision_after_a_jump_counts():
    skews = np.array([-300, -300, -300, 300, 300, 300, np.nan]) * 1e-12
    time, early, rises = decision_wave([1, 1, 1, 1, 0, 0])
    assert detector.count_wrong(time, early, rises, skews, PERIOD_800, 0.6, VDD, settle=1) == (1, 0, 5)


def test_ties_and_gaps_are_not_judged_and_far_skews_count_apart():
    skews = np.array([10, -10, np.nan, 480, -560, 100, np.nan]) * 1e-12
    time, early, rises = decision_wave([1, 0, 1, 1, 0, 1])
    assert detector.count_wrong(time, early, rises, skews, PERIOD_800, 0.4, VDD, settle=0) == (1, 2, 3)
    assert detector.count_wrong(time, early, rises, skews, PERIOD_800, 0.45, VDD, settle=0) == (2, 1, 3)


def test_undecided_early_is_wrong():
    skews = np.array([-50, -50, 50, np.nan]) * 1e-12
    time, early, rises = decision_wave([0.5, 0.5, 0.5])
    assert detector.count_wrong(time, early, rises, skews, PERIOD_800, 0.45, VDD, settle=0) == (3, 0, 3)


def test_count_rejects_bad_input():
    time, early, rises = decision_wave([0, 1, 0])
    with pytest.raises(spicetools.MeasurementError):
        detector.count_wrong(time, early, rises, np.zeros(3), PERIOD_800, 0.45, VDD, settle=0)
    with pytest.raises(spicetools.MeasurementError):
        detector.count_wrong(time, early, rises[:2], np.zeros(2), PERIOD_800, 0.45, VDD, settle=1)
    with pytest.raises(ValueError):
        detector.count_wrong(time, early, rises, np.zeros(4), PERIOD_800, 1.2, VDD, settle=0)


@pytest.mark.parametrize("duty", [0.4, 0.63])
def test_high_fraction_of_a_clock(duty):
    time = np.linspace(0, 8e-9, 80001)
    clock = square(time, 1.25e-9, duty, 0.3e-9)
    level = 0.5 * VDD
    found = detector.high_fraction(spicetools.crossings(time, clock, level, "rise"),
                                   spicetools.crossings(time, clock, level, "fall"), 1.25e-9)
    assert found == pytest.approx(duty, abs=0.002)


def test_high_fraction_rejects_missing_edges():
    with pytest.raises(spicetools.MeasurementError):
        detector.high_fraction([1e-9, 2e-9], [1.5e-9], 1e-9)
    with pytest.raises(spicetools.MeasurementError):
        detector.high_fraction([1e-9, 2e-9], [], 1e-9)
    with pytest.raises(spicetools.MeasurementError):
        detector.high_fraction([1e-9, 2e-9], [2.5e-9, 3.5e-9], 1e-9)


@pytest.mark.parametrize("delays", [[0.2e-9, 0.45e-9], [0.45e-9, 0.2e-9]])
def test_decision_delay_takes_the_longest(delays):
    rises = np.array([1e-9, 2.25e-9, 3.5e-9])
    changes = rises[:2] + np.array(delays)
    assert detector.decision_delay(changes, rises) == pytest.approx(0.45e-9)


def test_decision_delay_rejects_missing_changes():
    rises = np.array([1e-9, 2.25e-9])
    with pytest.raises(spicetools.MeasurementError):
        detector.decision_delay([], rises)
    with pytest.raises(spicetools.MeasurementError):
        detector.decision_delay([0.5e-9], rises)


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

def threshold_detector(thresholds, fixtures, sense=1):
    """EARLY while the skew seen at the receivers lies below each copy's threshold."""
    thresholds = np.asarray(thresholds)
    fixtures = np.asarray(fixtures)

    def decide(skews):
        seen = np.asarray(skews) + fixtures
        return sense * (seen - thresholds) < 0, seen
    return decide


@pytest.mark.parametrize("thresholds", [[3.7e-12, -5.2e-12], [-5.2e-12, 3.7e-12]])
def test_bisection_finds_each_threshold(thresholds):
    fixtures = [0.4e-12, -0.3e-12]
    found = detector.bisect_switch(threshold_detector(thresholds, fixtures),
                                   [-24.125e-12] * 2, [24e-12] * 2, 0.5e-12)
    assert found == pytest.approx(thresholds, abs=0.25e-12)


class FakeDetector:
    """Threshold copies whose pins see the skew shifted by the receivers."""

    def __init__(self, thresholds, receivers):
        self.decide = threshold_detector(thresholds, [0.0] * len(thresholds))
        self.copies = len(thresholds)
        self.receivers = np.asarray(receivers)
        self.pin_fixture = np.zeros(self.copies)

    def __call__(self, skews):
        self.pin_fixture = self.receivers
        return self.decide(skews)


@pytest.mark.parametrize("thresholds", [[2.1e-12, -6.3e-12], [-6.3e-12, 2.1e-12]])
def test_offsets_at_inputs_and_at_pins(thresholds):
    receivers = [0.8e-12, -1.5e-12]
    offsets, pins = detector.search_offsets(FakeDetector(thresholds, receivers))
    assert offsets == pytest.approx(1e12 * np.array(thresholds), abs=0.25)
    assert pins == pytest.approx(1e12 * (np.array(thresholds) + receivers), abs=0.25)


def test_bisection_rejects_a_swapped_sense():
    with pytest.raises(spicetools.MeasurementError):
        detector.bisect_switch(threshold_detector([2e-12], [0.0], sense=-1),
                               [-24.125e-12], [24e-12], 0.5e-12)


def test_bisection_rejects_a_threshold_out_of_range():
    with pytest.raises(spicetools.MeasurementError):
        detector.bisect_switch(threshold_detector([30e-12], [0.0]), [-24.125e-12], [24e-12], 0.5e-12)
    with pytest.raises(ValueError):
        detector.bisect_switch(threshold_detector([0.0], [0.0]), [1e-12], [-1e-12], 0.5e-12)


# -----------------------------------------------------------------------------
# Corner header and cells
# -----------------------------------------------------------------------------

def test_mismatch_header_switches_mismatch_on(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = open(detector.mismatch_header(tmp_path, 23)).read()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=23" in text
    assert "seed=1 " not in text


def test_header_without_mismatch_switch_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(spicetools.SimulationError):
        detector.mismatch_header(tmp_path, 23)


def test_netlist_without_a_neighbour_fails(tmp_path):
    cells = ["receiver", "phase_detector", "phase_adjuster", "output_mirror"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in cells))
    detector.check_cells(netlist)
    netlist.write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in cells[:3]))
    with pytest.raises(spicetools.SimulationError):
        detector.check_cells(netlist)


# -----------------------------------------------------------------------------
# Divider measures
# -----------------------------------------------------------------------------

PERIOD = 1.25e-9


def divider_waves(ratio, swing=1.0, delay=0.3e-9):
    time = np.linspace(0, 40 * PERIOD, 40001)
    clock = square(time, PERIOD, 0.45, 0.2e-9)
    out = swing * square(time, ratio * PERIOD, 0.5, 0.2e-9 + delay)
    return time, clock, out


def test_divide_by_eight_passes():
    time, clock, out = divider_waves(8)
    rises = spicetools.crossings(time, clock, 0.5 * VDD, "rise")
    assert divider.divides(time, out, rises, VDD, settle=4)


@pytest.mark.parametrize("ratio", [4, 16])
def test_wrong_ratio_fails(ratio):
    time, clock, out = divider_waves(ratio)
    rises = spicetools.crossings(time, clock, 0.5 * VDD, "rise")
    assert not divider.divides(time, out, rises, VDD, settle=4)


def test_short_swing_fails():
    time, clock, out = divider_waves(8)
    rises = spicetools.crossings(time, clock, 0.5 * VDD, "rise")
    assert not divider.divides(time, 0.3 * VDD + 0.6 * out, rises, VDD, settle=4)


def test_divider_needs_enough_input_edges():
    time, clock, out = divider_waves(8)
    rises = spicetools.crossings(time, clock, 0.5 * VDD, "rise")
    with pytest.raises(spicetools.MeasurementError):
        divider.divides(time, out, rises[:10], VDD, settle=4)


def test_divider_delay_is_from_the_latest_input_rise():
    in_rises = 0.2e-9 + PERIOD * np.arange(40)
    out_rises = in_rises[::8] + 0.3e-9
    assert divider.delay(in_rises, out_rises) == pytest.approx(0.3e-9)
    with pytest.raises(spicetools.MeasurementError):
        divider.delay(in_rises, [])


# -----------------------------------------------------------------------------
# Mismatch ramp
# -----------------------------------------------------------------------------

def ramp_answers(threshold, skews):
    return np.asarray(skews) < threshold


@pytest.mark.parametrize("threshold", [3.3e-12, -4.6e-12])
def test_ramp_switch_known_answer(threshold):
    skews = 1e-12 * np.arange(-12, 13) + 0.02e-12
    found = detector.ramp_switch(skews, ramp_answers(threshold, skews))
    assert found == pytest.approx(threshold, abs=0.5e-12)
    assert np.sign(found) == np.sign(threshold)


def test_ramp_switch_takes_the_measured_skew():
    skews = 1e-12 * np.arange(-12, 13) + 2e-12
    early = ramp_answers(1e-12, 1e-12 * np.arange(-12, 13))
    assert detector.ramp_switch(skews, early) == pytest.approx(3.5e-12)


def test_ramp_switch_rejects_swapped_sense_and_no_crossing():
    skews = 1e-12 * np.arange(-12, 13)
    with pytest.raises(spicetools.MeasurementError):
        detector.ramp_switch(skews, ~ramp_answers(2e-12, skews))
    with pytest.raises(spicetools.MeasurementError):
        detector.ramp_switch(skews, ramp_answers(30e-12, skews))


def test_ramp_switch_rejects_chatter_and_garbled_input():
    skews = 1e-12 * np.arange(-12, 13)
    early = ramp_answers(0.0, skews)
    early[3] = False
    with pytest.raises(spicetools.MeasurementError):
        detector.ramp_switch(skews, early)
    with pytest.raises(spicetools.MeasurementError):
        detector.ramp_switch(skews[::-1], ramp_answers(0.0, skews))
    with pytest.raises(spicetools.MeasurementError):
        detector.ramp_switch(skews[:-1], ramp_answers(0.0, skews))
    garbled = skews.copy()
    garbled[5] = np.nan
    with pytest.raises(spicetools.MeasurementError):
        detector.ramp_switch(garbled, ramp_answers(0.0, skews))


def test_ramp_skews_settle_then_rise():
    skews = detector.ramp_skews(-12e-12, 12e-12, 1e-12, 3)
    assert skews[:3] == pytest.approx([-12e-12] * 3)
    assert skews[3:] == pytest.approx(1e-12 * np.arange(-12, 13))
    with pytest.raises(ValueError):
        detector.ramp_skews(1e-12, -1e-12, 1e-12, 3)


def pulses(time, rises, width, edge=20e-12):
    """Trapezoid pulses starting low, half supply at each rise and width later."""
    points_t, points_v = [time[0]], [0.0]
    for rise in rises:
        points_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def ramp_waves(threshold, skews):
    """SCLK, DCLK0 at the programmed skews, and EARLY from a threshold detector."""
    period = detector.PERIOD
    time = np.linspace(0, (skews.size + 1.5) * period, 40001)
    rises = 0.5e-9 + period * np.arange(skews.size + 1)
    shifted = rises + np.append(skews, skews[-1])
    early = np.zeros_like(time)
    for rise, skew in zip(rises, skews):
        early[(time > rise + 0.2 * period) & (time < rise + 1.05 * period)] = (
            VDD if skew < threshold else 0.0)
    return time, pulses(time, rises, 0.45 * period), pulses(time, shifted, 0.45 * period), early


@pytest.mark.parametrize("threshold", [2.4e-12, -3.6e-12])
def test_ramp_offsets_from_waveforms(threshold):
    skews = detector.ramp_skews(-12e-12, 12e-12, 1e-12, 3)
    time, sclk, dclk0, early = ramp_waves(threshold, skews)
    data = {"time": time, "sclk0": sclk, "dclk0_0": dclk0, "ref0": sclk, "fb0": dclk0,
            "early0": early}
    offsets, pins = detector.ramp_offsets(data, 1, VDD)
    assert offsets[0] == pytest.approx(threshold, abs=0.5e-12)
    assert pins[0] == pytest.approx(threshold, abs=0.5e-12)


def test_ramp_offsets_missing_vector_fails():
    skews = detector.ramp_skews(-12e-12, 12e-12, 1e-12, 3)
    time, sclk, dclk0, early = ramp_waves(1e-12, skews)
    data = {"time": time, "sclk0": sclk, "dclk0_0": dclk0, "ref0": sclk, "early0": early}
    with pytest.raises(KeyError):
        detector.ramp_offsets(data, 1, VDD)


def test_read_columns_garbled_or_missing(tmp_path):
    with pytest.raises(spicetools.MeasurementError):
        detector.read_columns(tmp_path / "none.txt", ["a"])
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-9 3 4\n")
    data = detector.read_columns(good, ["a", "b"])
    assert data["b"] == pytest.approx([2, 4])
    with pytest.raises(spicetools.MeasurementError):
        detector.read_columns(good, ["a", "b", "c"])


def test_ramp_offsets_misplaced_ramp_fails():
    skews = detector.ramp_skews(-12e-12, 12e-12, 1e-12, 3)
    time, sclk, dclk0, early = ramp_waves(1.4e-12, skews)
    data = {"time": time, "sclk0": sclk, "dclk0_0": dclk0, "ref0": sclk, "fb0": dclk0,
            "early0": early}
    assert detector.ramp_offsets(data, 1, VDD, -12e-12)[0][0] == pytest.approx(1.4e-12, abs=0.5e-12)
    with pytest.raises(spicetools.MeasurementError):
        detector.ramp_offsets(data, 1, VDD, -9e-12)


# -----------------------------------------------------------------------------
# Mismatch decks
# -----------------------------------------------------------------------------

def test_chunks_hold_ten_copies_a_seed():
    assert detector.mismatch_chunks() == [(11, 0, 10), (12, 10, 10), (13, 20, 10)]
    assert detector.mismatch_chunks(25, 40, 10) == [(40, 0, 10), (41, 10, 10), (42, 20, 5)]
    assert detector.mismatch_chunks(3, 7, 10) == [(7, 0, 3)]
    with pytest.raises(ValueError):
        detector.mismatch_chunks(0)


def chunk_threshold(seed, index):
    """Switch point of each fake copy, in ps, distinct for every seed and index."""
    return -19.5 + 3.0 * index + 6.0 * (seed - 11)


def fake_simulator(monkeypatch, tmp_path, skip_seed=None):
    """Writes each deck's wrdata from its title and seed instead of running ngspice."""
    header = tmp_path / "header.sp"
    header.write_text(".param MC_MM_SWITCH=0\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(detector.tools, "kit_cells", lambda: "kit.spice")
    decks = []

    def run(text, folder, name):
        seed = int(re.search(r"header_mismatch_(\d+)\.sp", text).group(1))
        decks.append((seed, text.splitlines()[0]))
        written = next(line for line in text.splitlines() if line.startswith("wrdata"))
        vectors = [vector[2:-1] for vector in written.split()[2:]]
        mirror = "mirror delays" in text.splitlines()[0]
        skews = np.zeros(6) if mirror else detector.ramp_skews()
        columns = []
        for vector in vectors:
            index = int(re.search(r"(\d+)$", vector).group(1))
            time, sclk, dclk0, early = ramp_waves(chunk_threshold(seed, index) * 1e-12, skews)
            wave = {"sclk": sclk, "ref": sclk, "dclk0_": dclk0, "fb": dclk0, "early": early}
            columns.append(wave[vector.rstrip("0123456789")])
        if seed != skip_seed:
            folder = pathlib.Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            np.savetxt(folder / f"{name}.txt", np.column_stack([time] + columns))
        return "", 1.0

    monkeypatch.setattr(detector.tools, "run_ngspice", lambda *args: run(*args)[0])
    monkeypatch.setattr(detector.tools, "run_ngspice_timed", run)
    return decks


def test_mismatch_joins_each_seed_in_copy_order(monkeypatch, tmp_path):
    decks = fake_simulator(monkeypatch, tmp_path)
    offsets, pins = detector.measure_mismatch(tmp_path / "mismatch", copies=5, seed=11, size=2)
    assert offsets == pytest.approx([-19.5, -16.5, -13.5, -10.5, -7.5], abs=0.5)
    assert pins == pytest.approx(offsets, abs=0.5)
    assert [seed for seed, _ in decks] == [11, 11, 12, 12, 13, 13]
    assert "2 copies, seed 11" in decks[0][1] and "1 copies, seed 13" in decks[-1][1]
    assert (tmp_path / "mismatch" / "copies_4_4" / "ramp.txt").is_file()


def test_mismatch_with_a_missing_chunk_output_fails(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, tmp_path, skip_seed=12)
    with pytest.raises(spicetools.MeasurementError):
        detector.measure_mismatch(tmp_path / "mismatch", copies=5, seed=11, size=2)


def ramp_source_rises(start, rate, ramp_from, first_rise=2.05e-9, cycles=12):
    text = detector.ramp_clock("line0", first_rise, detector.PERIOD, detector.DUTY, start, rate,
                               ramp_from)
    shape = text.splitlines()[0].split("V={vdd}*", 1)[1]
    time = np.arange(0, first_rise + cycles * detector.PERIOD, 0.2e-12)
    wave = eval(shape, {"tanh": np.tanh, "sin": np.sin, "max": np.maximum, "time": time})
    return spicetools.crossings(time, wave, 0.5, "rise")


def test_ramp_clock_places_and_ramps_its_rises():
    period, half_edge = detector.PERIOD, detector.EDGE / 2
    steady = ramp_source_rises(-30e-12, 0.0, 0.0)
    expected = 2.05e-9 + half_edge - 30e-12 + period * np.arange(steady.size)
    assert steady == pytest.approx(expected, abs=0.05e-12)
    ramp_from = 2.05e-9 + 3 * period
    ramped = ramp_source_rises(-30e-12, 1e-12 / period, ramp_from)
    moved = 1e12 * (ramped - steady)
    assert moved[:3] == pytest.approx([0, 0, 0], abs=0.05)
    assert np.diff(moved[4:]) == pytest.approx(np.ones(moved.size - 5), abs=0.05)
    late = ramp_source_rises(-30e-12, -1e-12 / period, ramp_from)
    assert np.all(np.diff(1e12 * (late - steady)[4:]) < -0.9)


def test_ramp_deck_keeps_only_the_nodes_it_writes(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(path))
    monkeypatch.setattr(detector.tools, "kit_cells", lambda: "kit.spice")
    text, vectors = detector.ramp_deck("header.spice", 2, [0.0, 1e-12], -3e-12, 1e-3, 4, "ramp")
    saved = [line for line in text.splitlines() if line.startswith(".save")]
    written = [line for line in text.splitlines() if line.startswith("wrdata")]
    assert len(saved) == 1 and len(written) == 1
    assert saved[0].split()[1:] == written[0].split()[2:] == [f"v({vector})" for vector in vectors]
    assert len(vectors) == 2 * 5

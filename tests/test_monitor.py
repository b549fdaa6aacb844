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
        monitor.bisect_trips(decide_with(thresholds, 0.0), [70.0, 120.0], [80.0, 130.0], 1.0,
                             reach=32.0)


@pytest.mark.parametrize("thresholds", [[10.0, 121.7], [73.3, 10.0]])
def test_bisect_trips_bracket_that_always_trips_raises(thresholds):
    with pytest.raises(MeasurementError, match="trips already"):
        monitor.bisect_trips(decide_with(thresholds, 0.0), [70.0, 120.0], [80.0, 130.0], 1.0,
                             reach=32.0)


@pytest.mark.parametrize("thresholds", [[85.4, 121.7], [73.3, 114.6], [91.0, 111.2]])
def test_bisect_trips_widens_an_end_that_decide_contradicts(thresholds):
    trips = monitor.bisect_trips(decide_with(thresholds, 2.0), [70.0, 120.0], [80.0, 130.0], 1.0,
                                 reach=32.0)
    assert trips == pytest.approx(np.add(thresholds, 2.0), abs=1.0)


def test_bisect_trips_widens_no_further_than_its_reach():
    with pytest.raises(MeasurementError, match="never trips"):
        monitor.bisect_trips(decide_with([95.0, 121.7], 0.0), [70.0, 120.0], [80.0, 130.0], 1.0,
                             reach=8.0)
    trips = monitor.bisect_trips(decide_with([95.0, 121.7], 0.0), [70.0, 120.0], [80.0, 130.0],
                                 1.0, reach=32.0)
    assert trips == pytest.approx([95.0, 121.7], abs=1.0)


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


# -----------------------------------------------------------------------------
# SCLK range
# -----------------------------------------------------------------------------

def test_sclk_source_names_its_buffer_and_edges():
    for buffer in monitor.SCLK_BUFFERS.values():
        text = monitor.sclk_source(buffer, monitor.FIRST_EDGE + 2.5 * monitor.PERIOD)
        assert text.splitlines()[-1].split()[-1] == buffer
    text = monitor.sclk_source(monitor.SCLK_BUFFERS["slow"], monitor.FIRST_EDGE + 1.5 * monitor.PERIOD)
    times = [float(value) for value in text.split("PWL(")[1].split(")")[0].split()[0::2]]
    assert times[1] == pytest.approx(monitor.FIRST_EDGE)
    assert times[5] == pytest.approx(monitor.FIRST_EDGE + monitor.PERIOD)
    assert times[3] == pytest.approx(monitor.FIRST_EDGE + monitor.DUTY * monitor.PERIOD)


def test_sclk_source_unknown_buffer_raises():
    with pytest.raises(ValueError):
        monitor.sclk_source("sky130_fd_sc_hd__clkbuf_1", 10e-9)


def test_monitor_deck_drives_sclk_through_the_buffer(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    deck = monitor.monitor_deck(np.zeros(3), "out.txt", monitor.SCLK_BUFFERS["fast"])
    line = [text for text in deck.splitlines() if text.startswith("Xsclk_buf")]
    assert line == ["Xsclk_buf sclk_src VSS VSS VDD VDD sclk sky130_fd_sc_hd__clkbuf_16"]


def ends(middle, slow, fast):
    return {"middle": np.array(middle) * 1e-12, "slow": np.array(slow) * 1e-12,
            "fast": np.array(fast) * 1e-12}


def test_worst_over_takes_the_worst_end_in_any_order():
    figures = monitor.worst_over(ends([100.0, 110.0], [85.0, 140.0], [120.0, 95.0]))
    assert figures["trip_min_ps"] == pytest.approx(85.0)
    assert figures["trip_max_ps"] == pytest.approx(140.0)
    assert figures["slow_trip_early_ps"] == pytest.approx(85.0)
    assert figures["fast_trip_late_ps"] == pytest.approx(95.0)
    figures = monitor.worst_over(ends([100.0, 110.0], [120.0, 95.0], [85.0, 140.0]))
    assert figures["trip_min_ps"] == pytest.approx(85.0)
    assert figures["trip_max_ps"] == pytest.approx(140.0)
    assert figures["fast_trip_early_ps"] == pytest.approx(85.0)


def test_worst_over_missing_or_bad_end_raises():
    results = ends([100.0, 110.0], [85.0, 140.0], [120.0, 95.0])
    del results["fast"]
    with pytest.raises(MeasurementError):
        monitor.worst_over(results)
    with pytest.raises(MeasurementError):
        monitor.worst_over(ends([100.0, 110.0], [-85.0, 140.0], [120.0, 95.0]))


def test_worst_over_the_slow_end_alone():
    results = ends([100.0, 110.0], [85.0, 140.0], [70.0, 95.0])
    del results["fast"]
    figures = monitor.worst_over(results, ("slow",))
    assert figures["trip_min_ps"] == pytest.approx(85.0)
    assert figures["trip_max_ps"] == pytest.approx(140.0)
    assert "fast_trip_min_ps" not in figures
    results = ends([100.0, 110.0], [140.0, 85.0], [70.0, 95.0])
    del results["fast"]
    assert monitor.worst_over(results, ("slow",))["slow_trip_late_ps"] == pytest.approx(85.0)
    # An end that was not asked for, or a missing one, is an error
    with pytest.raises(MeasurementError):
        monitor.worst_over(ends([100.0, 110.0], [85.0, 140.0], [70.0, 95.0]), ("slow",))
    with pytest.raises(MeasurementError):
        monitor.worst_over({"middle": np.array([100e-12, 110e-12])}, ("slow",))


class EndMonitor:
    """Stands in for Monitor, with trips set by its SCLK buffer."""

    trips = {"sky130_fd_sc_hd__clkbuf_4":  [100e-12, 130e-12],
             "sky130_fd_sc_hd__clkbuf_2":  [86e-12, 141e-12],
             "sky130_fd_sc_hd__clkbuf_16": [112e-12, 120e-12]}

    def __init__(self, folder, buffer=monitor.SCLK_BUFFERS["middle"]):
        self.folder, self.buffer = folder, buffer


def fake_search(runs):
    def search(found, centre, window):
        runs.append((found.buffer, centre, window))
        trips = np.array(EndMonitor.trips[found.buffer])
        return trips, trips - 20e-12
    return search


@pytest.mark.parametrize("run_ends, lowest, highest", [(("slow",), 86.0, 141.0),
                                                       (("slow", "fast"), 86.0, 141.0),
                                                       (("fast",), 100.0, 130.0)])
def test_measure_ends_runs_each_named_end(monkeypatch, tmp_path, run_ends, lowest, highest):
    runs = []
    monkeypatch.setattr(monitor, "Monitor", EndMonitor)
    monkeypatch.setattr(monitor, "search", fake_search(runs))
    figures = monitor.measure_ends(tmp_path, run_ends)
    assert [buffer for buffer, _, _ in runs] == [monitor.SCLK_BUFFERS[end]
                                                 for end in ("middle", *run_ends)]
    # The ends search around the middle's trips in programmed offset
    assert all(centre == pytest.approx([80e-12, 110e-12]) for _, centre, _ in runs[1:])
    assert figures["trip_min_ps"] == pytest.approx(lowest)
    assert figures["trip_max_ps"] == pytest.approx(highest)


@pytest.mark.parametrize("sample", [True, False])
def test_main_runs_both_ends_in_a_sample_and_alone(monkeypatch, tmp_path, capsys, sample):
    run_ends = monitor.ENDS
    runs = []
    monkeypatch.setattr(monitor, "Monitor", EndMonitor)
    monkeypatch.setattr(monitor, "search", fake_search(runs))
    monkeypatch.setattr(monitor.tools, "mismatch_sample", lambda: sample)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monitor.main()
    assert len(runs) == 1 + len(run_ends)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trip_min_ps"]) == pytest.approx(86.0)
    assert "slow_trip_early_ps" in printed
    assert ("fast_trip_early_ps" in printed) == ("fast" in run_ends)


class Fixture:
    """A monitor whose flags trip at fixed errors, with measured error shifted from the offset."""

    def __init__(self, early_trip, late_trip, shift):
        self.early_trip, self.late_trip, self.shift = early_trip, late_trip, shift
        self.sweeps = []

    def measured(self, offsets):
        return np.where(offsets < 0, offsets - self.shift, offsets + self.shift)

    def sweep(self, offsets, judged=None, read=None):
        offsets = np.asarray(offsets, dtype=float)
        offsets = offsets if judged is None else offsets[np.asarray(judged)]
        self.sweeps.append(offsets)
        errors = self.measured(offsets)
        return errors, errors < -self.early_trip, errors > self.late_trip

    def decide(self, magnitudes):
        early_error, late_error = magnitudes
        errors = self.measured(np.array([-early_error, late_error]))
        return np.array([errors[0] < -self.early_trip, errors[1] > self.late_trip]), np.abs(errors)


def test_search_known_trips_and_programmed_offsets():
    fixture = Fixture(93.3e-12, 131.7e-12, 20e-12)
    trips, programmed = monitor.search(fixture, (75e-12, 110e-12), 24e-12)
    assert trips * 1e12 == pytest.approx([93.3, 131.7], abs=1.0)
    assert programmed * 1e12 == pytest.approx([73.3, 111.7], abs=1.0)
    assert len(fixture.sweeps[0]) == 2 * 7


def test_search_window_that_misses_falls_back_to_the_span():
    fixture = Fixture(131.7e-12, 93.3e-12, 0.0)
    trips, _ = monitor.search(fixture, (75e-12, 140e-12), 24e-12)
    assert trips * 1e12 == pytest.approx([131.7, 93.3], abs=1.0)
    assert len(fixture.sweeps[1]) == 2 * round(monitor.SPAN / monitor.COARSE_STEP)


class Recorder(monitor.Monitor):
    """A monitor whose runs are recorded, with every flag clear."""

    def __init__(self):
        self.calls = []

    def sweep(self, offsets, judged=None, read=None, lead=None):
        offsets = np.asarray(offsets, dtype=float)
        self.calls.append((offsets, judged, lead))
        count = len(offsets) if judged is None else len(judged)
        return np.zeros(count), np.zeros(count, dtype=bool), np.zeros(count, dtype=bool)


def test_outward_sweep_runs_each_side_from_its_smallest_error():
    recorder = Recorder()
    offsets, _, _, _ = monitor.window_sweep(recorder, (100e-12, 120e-12), 16e-12)
    deck_offsets, judged, _ = recorder.calls[0]
    assert 1e12 * offsets == pytest.approx([-84, -92, -100, -108, -116, 104, 112, 120, 128, 136])
    assert 1e12 * deck_offsets[5:7] == pytest.approx([104, 104])
    assert list(judged) == [0, 1, 2, 3, 4, 6, 7, 8, 9, 10]


def test_decide_starts_both_flags_clear():
    recorder = Recorder()
    recorder.decide(np.array([90e-12, 110e-12]))
    offsets, judged, lead = recorder.calls[0]
    assert lead == 0.0
    assert 1e12 * offsets == pytest.approx([-90] * monitor.REPEAT + [110] * monitor.REPEAT)
    assert list(judged) == [monitor.REPEAT - 1, 2 * monitor.REPEAT - 1]

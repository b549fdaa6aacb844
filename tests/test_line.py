# -----------------------------------------------------------------------------
# test_line.py    known answers for the line bench measures
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import line
from benches.spicetools import MeasurementError

# Coarse line of 110 ps units and a fine line of 8 ps steps
COARSE = 540.0 + 110.0 * np.arange(32)
FINE = 540.0 + 8.0 * np.arange(32)


# -----------------------------------------------------------------------------
# Edge pairing
# -----------------------------------------------------------------------------

def test_edge_delays_pair_each_slot():
    reference = np.array([1e-9, 11e-9, 21e-9])
    output = np.array([1.6e-9, 11.7e-9, 21.9e-9])
    delays = line.edge_delays(reference, output, [0.5e-9, 10.5e-9, 20.5e-9],
                              [10.5e-9, 20.5e-9, 30.5e-9])
    assert delays == pytest.approx([0.6e-9, 0.7e-9, 0.9e-9])


def test_edge_delays_ignore_output_before_reference():
    reference = np.array([1e-9])
    output = np.array([0.8e-9, 1.5e-9])
    assert line.edge_delays(reference, output, [0.5e-9], [10e-9]) == pytest.approx([0.5e-9])


def test_edge_delays_output_past_the_slot_raises():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([3e-9]), [0.5e-9], [2.5e-9])


def test_edge_delays_missing_output_raises():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([]), [0.5e-9], [10e-9])


def test_edge_delays_extra_output_raises():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([1.2e-9, 1.3e-9]), [0.5e-9], [10e-9])


def test_edge_delays_require_the_pulse_to_end_in_its_slot():
    reference = np.array([1e-9, 11e-9])
    output = np.array([1.6e-9, 11.7e-9])
    falls = np.array([2.1e-9, 12.2e-9])
    starts, stops = [0.5e-9, 10.5e-9], [10.5e-9, 20.5e-9]
    assert line.edge_delays(reference, output, starts, stops, falls) == pytest.approx([0.6e-9, 0.7e-9])
    with pytest.raises(MeasurementError):
        line.edge_delays(reference, output, starts, stops, np.array([2.1e-9, 20.6e-9]))
    with pytest.raises(MeasurementError):
        line.edge_delays(reference, output, starts, stops, np.array([2.1e-9]))


def test_edge_delays_fall_before_the_output_rise_does_not_count():
    reference = np.array([1e-9])
    with pytest.raises(MeasurementError):
        line.edge_delays(reference, np.array([1.6e-9]), [0.5e-9], [10e-9], np.array([1.2e-9]))


def test_edge_delays_unequal_slots_raise():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([1.2e-9]), [0.5e-9], [])


# -----------------------------------------------------------------------------
# Steps and ranges
# -----------------------------------------------------------------------------

def test_largest_step_finds_the_odd_step():
    delays = FINE.copy()
    delays[20:] += 12.0
    assert line.largest_step(delays) == pytest.approx(20.0)
    assert line.largest_step(delays[::-1]) == pytest.approx(20.0)


def test_mean_step_and_sign():
    assert line.mean_step(COARSE) == pytest.approx(110.0)
    assert line.mean_step(COARSE[::-1]) == pytest.approx(-110.0)


def test_fine_range_over_coarse_known_answer():
    coarse = COARSE.copy()
    coarse[10:] += 20.0
    # 248 ps of fine range against a largest coarse step of 130 ps
    assert line.fine_range_over_coarse([FINE], coarse) == pytest.approx(248.0 / 130.0)


def test_fine_range_takes_the_smaller_sweep_in_either_order():
    short = 540.0 + 4.0 * np.arange(32)
    assert line.fine_range_over_coarse([FINE, short], COARSE) == pytest.approx(124.0 / 110.0)
    assert line.fine_range_over_coarse([short, FINE], COARSE) == pytest.approx(124.0 / 110.0)


def test_fine_range_reversed_line_is_negative():
    assert line.fine_range_over_coarse([FINE[::-1]], COARSE) < 0


def test_fine_range_reversed_coarse_raises():
    with pytest.raises(MeasurementError):
        line.fine_range_over_coarse([FINE], COARSE[::-1])


def test_smallest_shift_finds_the_short_span():
    coarse = COARSE.copy()
    coarse[13:] -= 50.0
    assert line.smallest_shift(coarse, 4) == pytest.approx(390.0)
    assert line.smallest_shift(COARSE, 4) == pytest.approx(440.0)


def test_smallest_shift_reversed_is_negative():
    assert line.smallest_shift(COARSE[::-1], 4) == pytest.approx(-440.0)


def test_code_range_known_answer():
    assert line.code_range(FINE) == pytest.approx(248.0)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("measure", [line.largest_step, line.mean_step, line.code_range,
                                     line.smallest_shift])
@pytest.mark.parametrize("delays", [[], [540.0], [540.0, np.nan, 560.0]])
def test_bad_series_raises(measure, delays):
    with pytest.raises(MeasurementError):
        measure(delays)


def test_missing_fine_sweep_raises():
    with pytest.raises(MeasurementError):
        line.fine_range_over_coarse([], COARSE)


def test_short_coarse_series_raises():
    with pytest.raises(MeasurementError):
        line.smallest_shift(COARSE[:4], 4)


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def test_schedule_covers_every_code():
    assert line.schedule("coarse")[1:] == list(range(32))
    assert line.schedule("fine")[1:] == list(range(32))
    assert line.schedule("fine", full=False)[1:] == [0, 31]
    with pytest.raises(ValueError):
        line.schedule("medium")


def test_slots_follow_each_other_and_grow_with_the_code():
    starts, stops = line.slots("coarse", range(32))
    assert np.all(stops > starts)
    assert starts[1:] == pytest.approx(stops[:-1])
    lengths = stops - starts
    assert np.all(np.diff(lengths) > 0)
    # Every slot holds the slow-corner delay after its rising edge
    slow = line.SLOW * (line.MIN_DELAY + line.COARSE_UNIT * np.arange(32))
    assert np.all(lengths - line.CODE_LEAD - slow > line.PULSE)


def test_common_start_known_answer():
    assert line.common_start(1096.0, 1098.0, 5.0) == pytest.approx(1097.0)


@pytest.mark.parametrize("first, second", [(1096.0, 1110.0), (1096.0, np.nan)])
def test_common_start_disagreement_raises(first, second):
    with pytest.raises(MeasurementError):
        line.common_start(first, second, 5.0)


def test_thermometer_convention():
    assert [line.thermometer(3, bit) for bit in range(5)] == [1, 1, 1, 0, 0]
    assert [line.thermometer(0, bit) for bit in range(3)] == [0, 0, 0]


# -----------------------------------------------------------------------------
# Mismatch header
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("switch, expected", [("0", False), ("1", True)])
def test_mismatch_sample_reads_the_header(tmp_path, monkeypatch, switch, expected):
    header = tmp_path / "header.spice"
    header.write_text(f".param MC_MM_SWITCH={switch}\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert line.mismatch_sample() is expected


def test_missing_header_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(line.tools.SimulationError):
        line.mismatch_sample()


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("monitor", [True, False])
def test_deck_wires_the_path_as_the_top(tmp_path, monkeypatch, monitor):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(line.tools, "kit_cells", lambda: "kit.spice")
    text, starts, stops = line.deck("coarse", line.schedule("coarse"), monitor=monitor)
    cards = {card.split()[0]: card.split() for card in text.splitlines() if card.startswith("X")}
    assert cards["Xadjust"][1] == "cki" and cards["Xadjust"][6] == "ckm"
    assert cards["Xcoarse"][1] == "ckm"
    assert cards["Xmirror"][1:4] == ["fine_out", "CLK0", "dclk0"]
    assert cards["Xrx_fb"][1] == "dclk0"
    assert ("Xmonitor" in cards) is monitor
    assert len(starts) == len(stops) == 33

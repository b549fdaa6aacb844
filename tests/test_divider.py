# -----------------------------------------------------------------------------
# test_divider.py    known answers for the divider bench measures
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import divider, spicetools
from benches.spicetools import MeasurementError

VDD    = 1.8
PERIOD = 1.25e-9
STEP   = 5e-12


def square(time, rises, width, edge=30e-12):
    """Trapezoidal clock starting low, 50% points at the rises and `width` later."""
    points_t, points_v = [time[0]], [0.0]
    for rise in rises:
        points_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def waves(ratio, cycles=112, lag=300e-12):
    """Input clock at 45% duty and an output that rises every `ratio` input rises, `lag` later."""
    time = np.arange(0, (cycles + 1) * PERIOD, STEP)
    in_rises = 0.5e-9 + PERIOD * np.arange(cycles)
    out_rises = in_rises[::ratio] + lag
    out = square(time, out_rises, 0.5 * ratio * PERIOD)
    inputs = square(time, in_rises, 0.45 * PERIOD)
    return time, spicetools.crossings(time, inputs, 0.5 * VDD, "rise"), out


# -----------------------------------------------------------------------------
# Period ratios
# -----------------------------------------------------------------------------

def test_divide_by_eight_has_no_errors():
    time, in_rises, out = waves(8)
    ratios, expected = divider.period_ratios(time, out, in_rises, VDD)
    assert ratios == pytest.approx(np.full(ratios.size, 8.0), abs=1e-3)
    assert ratios.size >= expected >= 10
    assert divider.ratio_errors(ratios, expected) == 0


def test_alternating_edge_error_does_not_bias_the_ratio():
    time, in_rises, out = waves(8)
    wobble = np.where(np.arange(in_rises.size) % 2, 0.9e-12, -0.9e-12)
    ratios, _ = divider.period_ratios(time, out, in_rises + wobble, VDD)
    assert ratios == pytest.approx(np.full(ratios.size, 8.0), abs=2e-4)


@pytest.mark.parametrize("ratio", [6, 9])
def test_wrong_ratio_counts_every_period(ratio):
    time, in_rises, out = waves(ratio)
    ratios, expected = divider.period_ratios(time, out, in_rises, VDD)
    assert ratios == pytest.approx(np.full(ratios.size, float(ratio)), abs=1e-3)
    # A slower divider also leaves whole periods missing, and they count too
    assert divider.ratio_errors(ratios, expected) >= ratios.size >= 10


def test_one_skipped_pulse_is_caught():
    time, in_rises, out = waves(8)
    ratios, expected = divider.period_ratios(time, out, in_rises, VDD)
    ratios = np.concatenate([ratios[:3], [16.0], ratios[5:]])
    assert divider.ratio_errors(ratios, expected) == 2


def test_missing_periods_count_as_errors():
    time, in_rises, _ = waves(8)
    still = np.zeros_like(time)
    ratios, expected = divider.period_ratios(time, still, in_rises, VDD)
    assert ratios.size == 0
    assert divider.ratio_errors(ratios, expected) == expected > 0


def test_short_input_raises():
    time, in_rises, out = waves(8, cycles=20)
    with pytest.raises(MeasurementError):
        divider.period_ratios(time, out, in_rises, VDD)


def test_garbled_ratios_raise():
    with pytest.raises(MeasurementError):
        divider.ratio_errors([8.0, np.nan], 2)


# -----------------------------------------------------------------------------
# Whole rate
# -----------------------------------------------------------------------------

def rate_data(ratio_of):
    """wrdata-style columns of every copy, each with its own output ratio."""
    time, _, _ = waves(8)
    data = {"time": time}
    for start, duty in divider.copies():
        name = divider.copy_name(start, duty)
        in_rises = 0.5e-9 + PERIOD * np.arange(112)
        data[f"v(in_{name})"] = square(time, in_rises, duty * PERIOD)
        ratio = ratio_of(start, duty)
        data[f"v(out_{name})"] = square(time, in_rises[::ratio] + 300e-12, 0.5 * ratio * PERIOD)
    return data


def test_judge_rate_known_answer():
    ok, ratios, expected, delays = divider.judge_rate(rate_data(lambda start, duty: 8), VDD)
    assert ok
    assert divider.ratio_errors(ratios, expected) == 0
    assert np.mean(delays) == pytest.approx(300e-12, abs=2e-12)


def test_judge_rate_catches_one_copy():
    def ratio_of(start, duty):
        return 9 if (start, duty) == ("op", 0.60) else 8
    ok, ratios, expected, _ = divider.judge_rate(rate_data(ratio_of), VDD)
    assert not ok
    assert ratios.max() == pytest.approx(9.0, abs=1e-3)
    assert divider.ratio_errors(ratios, expected) >= 10


def test_copies_cover_every_start_and_both_duty_extremes():
    copies = divider.copies()
    assert {start for start, duty in copies} == set(divider.STARTS)
    assert {duty for start, duty in copies} == {0.40, 0.45, 0.60}
    assert len({divider.copy_name(*copy) for copy in copies}) == len(copies)


def test_judge_rate_of_the_delay_copy_alone():
    data = rate_data(lambda start, duty: 9 if (start, duty) == ("op", 0.60) else 8)
    ok, ratios, expected, delays = divider.judge_rate(data, VDD, divider.DELAY_COPY)
    assert ok and len(delays) == 1
    assert divider.ratio_errors(ratios, expected) == 0
    assert delays[0] == pytest.approx(300e-12, abs=2e-12)
    ok, ratios, expected, _ = divider.judge_rate(data, VDD, [("op", 0.60)])
    assert not ok and divider.ratio_errors(ratios, expected) >= 10


@pytest.mark.parametrize("chosen", [[], [("op", 0.5)], [("cold", 0.45)]])
def test_unknown_copies_raise(chosen):
    with pytest.raises(ValueError):
        divider.chosen_copies(chosen)


def test_deck_of_the_delay_copy_holds_one_divider(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(divider.tools, "kit_cells", lambda: "kit.spice")
    text, vectors = divider.divider_deck(divider.PERIODS["800"], "out.txt", divider.DELAY_COPY)
    assert [card.split()[0] for card in text.splitlines() if card.startswith("Xdivide")] == ["Xdivide_op_45"]
    assert vectors == ["v(in_op_45)", "v(out_op_45)"]
    text, vectors = divider.divider_deck(divider.PERIODS["800"], "out.txt")
    assert sum(card.startswith("Xdivide") for card in text.splitlines()) == len(divider.copies())


def test_delay_copy_file_missing_a_column_fails(tmp_path):
    # Columns for one copy where two are read
    (tmp_path / "divider_800.txt").write_text("0 0 0 0\n1e-9 1.8 1e-9 0\n")
    with pytest.raises(MeasurementError):
        divider.read_rate(tmp_path, "800", VDD, [("op", 0.45), ("mid", 0.45)])


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        divider.read_rate(tmp_path, "800", VDD)


def test_garbled_output_file_fails(tmp_path):
    (tmp_path / "divider_800.txt").write_text("0 0 0 0\n1e-9 1.8 1e-9 0\n")
    with pytest.raises(MeasurementError):
        divider.read_rate(tmp_path, "800", VDD)

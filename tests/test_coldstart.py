# -----------------------------------------------------------------------------
# test_coldstart.py    cold-start bench measures
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import coldstart, loopdeck
from benches.spicetools import MeasurementError
from model.control import State


def trace(sel_after_judgment, csar_at=300e-9, flip_at=None):
    time = np.arange(0.0, 600e-9, 1e-9)
    state = np.where(time < 100e-9, State.SETTLE, State.JUDGE)
    state = np.where(time >= csar_at, State.CSAR, state)
    sel = np.where(time >= csar_at - 5e-9, sel_after_judgment, 0)
    if flip_at is not None:
        sel = np.where(time >= flip_at, 1 - sel_after_judgment, sel)
    return time, state, sel


@pytest.mark.parametrize("chosen", [0, 1])
def test_judged_sel_known_answer(chosen):
    time, state, sel = trace(chosen)
    assert coldstart.judged_sel(time, state, sel, 12e-9) == chosen


def test_judged_sel_ignores_a_later_flip():
    """A bottom-of-range rerun flips SEL well after the judgment."""
    time, state, sel = trace(1, flip_at=450e-9)
    assert coldstart.judged_sel(time, state, sel, 12e-9) == 1


def test_judged_sel_without_coarse_sar_fails():
    time, state, sel = trace(1, csar_at=700e-9)
    with pytest.raises(MeasurementError):
        coldstart.judged_sel(time, state, sel, 12e-9)
    with pytest.raises(MeasurementError):
        coldstart.judged_sel(time[:10], state, sel, 12e-9)


def test_stimulus_is_a_cold_start_at_the_case_clock():
    run = coldstart.stimulus(40)
    assert (run.period, run.duty, run.skew) == (coldstart.PERIOD, coldstart.DUTY, coldstart.SKEW)
    assert run.step == 0.0 and run.hold_time is None and run.advance == 0.0
    edges = (run.stop - loopdeck.RESET_RELEASE) / (8 * run.period)
    assert edges == pytest.approx(40 + 6)


def test_calibrate_start_writes_no_preset_bit(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("*\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    run = coldstart.stimulus(20)
    cold = loopdeck.deck(run, "t", start="calibrate", standin_line=True, standin_fine=True)
    preset = loopdeck.deck(run, "t", standin_line=True, standin_fine=True)
    assert "Vpreset_start preset_start 0 0\n" in cold
    assert "Vpreset_start preset_start 0 {vdd}\n" in preset
    assert "Vpreset_track preset_track 0 0\n" in cold
    assert cold.replace("preset_start 0 0\n", "preset_start 0 {vdd}\n") == preset


def selftest_trace(test_from=400e-9, test_to=600e-9, stop=900e-9):
    time = np.arange(0.0, stop, 1e-9)
    state = np.where(time < 300e-9, State.FSAR, State.LOCKED)
    state = np.where((time >= test_from) & (time < test_to), State.SELFTEST, state)
    return time, state


@pytest.mark.parametrize("test_from, test_to", [(400e-9, 600e-9), (450e-9, 520e-9)])
def test_window_opens_when_the_self_test_ends(test_from, test_to):
    time, state = selftest_trace(test_from, test_to)
    assert coldstart.after_selftest(time, state, 300e-9) == pytest.approx(test_to)


def test_a_run_without_a_finished_self_test_fails():
    time, state = selftest_trace()
    with pytest.raises(MeasurementError, match="never runs"):
        coldstart.after_selftest(time, state, 650e-9)
    with pytest.raises(MeasurementError, match="ends inside"):
        coldstart.after_selftest(*selftest_trace(test_to=2e-6), 300e-9)
    with pytest.raises(MeasurementError):
        coldstart.after_selftest(time[:-1], state, 300e-9)

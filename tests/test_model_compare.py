# -----------------------------------------------------------------------------
# test_model_compare.py    known answers for the trajectory agreement
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from model import trajectory_agreement

MEASURED = np.linspace(0.0, 200.0, 21)
MEASURED_RMS = np.sqrt(np.mean(MEASURED ** 2))


def test_constant_offset():
    agreement = trajectory_agreement(MEASURED + 20.0, MEASURED)
    assert agreement.error_pct == pytest.approx(10.0)
    assert agreement.largest_ps == pytest.approx(20.0)
    assert agreement.excursion_ps == pytest.approx(200.0)


def test_factor_of_two_is_caught():
    agreement = trajectory_agreement(2.0 * MEASURED, MEASURED)
    assert agreement.error_pct == pytest.approx(100.0 * MEASURED_RMS / 200.0)
    assert agreement.error_pct > 50.0
    assert agreement.largest_ps == pytest.approx(200.0)


def test_swapped_sign_is_caught():
    agreement = trajectory_agreement(-MEASURED, MEASURED)
    assert agreement.error_pct == pytest.approx(200.0 * MEASURED_RMS / 200.0)
    assert agreement.largest_ps == pytest.approx(400.0)


def test_excursion_comes_from_the_measured_run():
    small = MEASURED / 2.0
    assert trajectory_agreement(small, MEASURED).error_pct == pytest.approx(
        100.0 * MEASURED_RMS / 2.0 / 200.0)
    assert trajectory_agreement(MEASURED, small).error_pct == pytest.approx(
        100.0 * MEASURED_RMS / 2.0 / 100.0)


def test_largest_difference_is_found_anywhere():
    model = MEASURED.copy()
    model[7] += 35.0
    model[15] -= 50.0
    assert trajectory_agreement(model, MEASURED).largest_ps == pytest.approx(50.0)


@pytest.mark.parametrize("model, measured", [
    (None, MEASURED),
    (MEASURED, None),
    (MEASURED[:-1], MEASURED),
    (np.array([1.0]), np.array([1.0])),
    (MEASURED, np.full(21, 5.0)),
    (np.where(MEASURED > 100, np.nan, MEASURED), MEASURED),
    (MEASURED.reshape(3, 7), MEASURED.reshape(3, 7)),
])
def test_missing_or_garbled_input_raises(model, measured):
    with pytest.raises(ValueError):
        trajectory_agreement(model, measured)

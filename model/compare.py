# -----------------------------------------------------------------------------
# compare.py    model against transistors on the code trajectory
# -----------------------------------------------------------------------------

import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class Agreement:
    error_pct: float
    largest_ps: float
    excursion_ps: float


def trajectory_agreement(model_ps, measured_ps):
    """RMS difference of the delay-equivalent code as a share of the measured excursion.

    Both trajectories hold one value per CLKDIV edge over the relock, aligned at the
    step. The excursion is the measured trajectory's peak to peak.
    """
    if model_ps is None or measured_ps is None:
        raise ValueError("both trajectories are needed")
    model = np.asarray(model_ps, dtype=float)
    measured = np.asarray(measured_ps, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or model.size < 2:
        raise ValueError("trajectories must be equal-length 1-D arrays of two or more edges")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ValueError("trajectory holds non-finite values")
    excursion = float(np.ptp(measured))
    if excursion <= 0:
        raise ValueError("the measured trajectory does not move")
    difference = model - measured
    rms = float(np.sqrt(np.mean(difference ** 2)))
    return Agreement(100.0 * rms / excursion, float(np.max(np.abs(difference))), excursion)

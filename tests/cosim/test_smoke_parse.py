# -----------------------------------------------------------------------------
# test_smoke_parse.py    log parsing of the co-simulation smoke run
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "run_smoke", Path(__file__).with_name("run_smoke.py"))
run_smoke = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_smoke)

LOG = """Total analysis time (seconds) = 54.6
smoke_coarse_changes = 5
smoke_fine_changes = 16
smoke_coarse_end = 25
smoke_fine_end = 18
smoke_state_end = 8
smoke_selftest_fail_end = 1
smoke_lock_time = 6.95e-07
smoke_simulated_us = 1.2
"""


def test_parse_figures():
    figures = run_smoke.parse_figures(LOG)
    assert figures["smoke_fine_changes"] == 16
    assert figures["smoke_lock_time"] == pytest.approx(695e-9)


def test_parse_figures_rejects_missing_and_empty():
    with pytest.raises(ValueError):
        run_smoke.parse_figures(LOG.replace("smoke_state_end = 8\n", ""))
    with pytest.raises(ValueError):
        run_smoke.parse_figures(LOG.replace("smoke_selftest_fail_end = 1\n", ""))
    with pytest.raises(ValueError):
        run_smoke.parse_figures(LOG.replace("= 6.95e-07", "= "))


def test_seconds_per_us():
    assert run_smoke.seconds_per_us(LOG, 1.2) == pytest.approx(45.5)
    with pytest.raises(ValueError):
        run_smoke.seconds_per_us("", 1.2)
    with pytest.raises(ValueError):
        run_smoke.seconds_per_us(LOG, 0)

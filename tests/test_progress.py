# -----------------------------------------------------------------------------
# test_progress.py    progress lines of a long bench
# -----------------------------------------------------------------------------

import os
import time

import pytest

from benches import progress


def write_log(path, times, stop="1.5e-06", age=0.0):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"header\n" + b"".join(b" Reference value :  %.5e\r" % t for t in times))
    path.with_suffix(".sp").write_text(f"* deck\n.control\ntran 1n {stop} 0 20p\n.endc\n")
    stamp = time.time() - age
    os.utime(path, (stamp, stamp))


def test_last_reference_value_and_stop(tmp_path):
    log = tmp_path / "run" / "loop.log"
    write_log(log, [1e-9, 3.25e-7, 6.5e-7], stop="1.3930e-06")
    assert progress.simulated_time(log) == pytest.approx(6.5e-7)
    assert progress.stop_time(log.with_suffix(".sp")) == pytest.approx(1.393e-6)
    assert progress.spice_number("20p") == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        progress.spice_number("fast")


def test_report_names_the_running_transistor_run(tmp_path):
    write_log(tmp_path / "loop" / "settling" / "loop.log", [0.0, 1.0e-7, 4.65e-7])
    write_log(tmp_path / "loop" / "blocks" / "line" / "sweep.log", [1e-9, 2e-9], stop="2.5e-08")
    line = progress.report(tmp_path, time.monotonic())
    assert "settling run, 465 of 1500 ns simulated" in line


def test_report_skips_a_finished_run(tmp_path):
    write_log(tmp_path / "loop" / "settling" / "loop.log", [1.5e-6], age=600)
    write_log(tmp_path / "loop" / "short" / "loop.log", [2.8e-8], stop="1.615e-07")
    assert "short run, 28 of 162 ns" in progress.report(tmp_path, time.monotonic())


def test_report_without_logs_or_values(tmp_path):
    assert progress.report(tmp_path, time.monotonic()).endswith("setting up")
    write_log(tmp_path / "loop" / "run" / "loop.log", [])
    assert progress.report(tmp_path, time.monotonic()).endswith("whole transistor run")

# -----------------------------------------------------------------------------
# test_spicetools.py    known answers for the shared deck helpers
# -----------------------------------------------------------------------------

import math

from time import monotonic

import numpy as np
import pytest

from benches import spicetools


# Crossings
def test_ramp_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    assert spicetools.crossings(time, value, 0.9, "rise") == pytest.approx([1.5])
    assert spicetools.crossings(time, value, 0.45, "rise") == pytest.approx([1.25])


def test_edges_are_not_swapped():
    time = np.linspace(0, 10, 1001)
    value = np.where((time % 4) < 2, 1.8, 0.0)
    rises = spicetools.crossings(time, value, 0.9, "rise")
    falls = spicetools.crossings(time, value, 0.9, "fall")
    assert rises == pytest.approx([3.995, 7.995], abs=1e-6)
    assert falls == pytest.approx([1.995, 5.995, 9.995], abs=1e-6)


def test_crossings_reject_bad_input():
    with pytest.raises(spicetools.MeasurementError):
        spicetools.crossings([0.0], [0.0], 0.5)
    with pytest.raises(spicetools.MeasurementError):
        spicetools.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(ValueError):
        spicetools.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# Clock edges
def test_clock_edges_follow_period_and_duty():
    rises, falls = spicetools.edge_times(1.25e-9, 0.45, 1e-9, 6e-9)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 1.25e-9))
    assert falls - rises == pytest.approx(np.full(len(rises), 0.5625e-9))
    assert rises[0] == pytest.approx(1e-9)


def test_clock_jitter_is_seeded():
    first = spicetools.edge_times(1e-9, 0.5, 0, 20e-9, seed=3, jitter=1e-12)
    second = spicetools.edge_times(1e-9, 0.5, 0, 20e-9, seed=3, jitter=1e-12)
    other = spicetools.edge_times(1e-9, 0.5, 0, 20e-9, seed=4, jitter=1e-12)
    assert np.array_equal(first[0], second[0])
    assert not np.array_equal(first[0], other[0])


def test_clock_rejects_bad_duty():
    with pytest.raises(ValueError):
        spicetools.edge_times(1e-9, 1.5, 0, 5e-9)


# Output files and figures
def test_wrdata_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    data = spicetools.read_wrdata(path, ["a", "b"])
    assert data["a"] == pytest.approx([1, 3])
    assert data["b"] == pytest.approx([2, 4])


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(spicetools.MeasurementError):
        spicetools.read_wrdata(tmp_path / "none.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1 x\n")
    with pytest.raises(spicetools.MeasurementError):
        spicetools.read_wrdata(path, ["a"])
    path.write_text("0 1 0 2\n1 3 1 4\n")
    with pytest.raises(spicetools.MeasurementError):
        spicetools.read_wrdata(path, ["a"])


def test_figure_refuses_missing_value(capsys):
    spicetools.figure("delay_ps", 12.5)
    assert capsys.readouterr().out == "delay_ps = 12.5\n"
    with pytest.raises(spicetools.MeasurementError):
        spicetools.figure("delay_ps", float("nan"))


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicetools.SimulationError):
        spicetools.header()


def test_supply_reads_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert spicetools.supply() == pytest.approx(1.71)


def test_supply_missing_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(spicetools.SimulationError):
        spicetools.supply()


@pytest.mark.parametrize("text", ["", "one", "nan", "0", "-1.8"])
def test_supply_garbled_raises(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(spicetools.MeasurementError):
        spicetools.supply()


def test_table_names_what_is_missing_or_garbled(tmp_path):
    with pytest.raises(spicetools.MeasurementError, match="missing noise output"):
        spicetools.read_table(tmp_path / "none.txt", "noise output")
    path = tmp_path / "bad.txt"
    path.write_text("1e4 2e-9\n1e5 x\n")
    with pytest.raises(spicetools.MeasurementError, match="unreadable simulation output"):
        spicetools.read_table(path)
    path.write_text("1e4 2e-9\n1e5 3e-9\n")
    assert spicetools.read_table(path)[1] == pytest.approx([1e5, 3e-9])


# ngspice errors
def test_ngspice_error_is_raised(tmp_path):
    deck = "* bad\nV1 a 0 1\nX1 a b nosuch\n.control\ntran 1n 10n\nquit\n.endc\n.end\n"
    with pytest.raises(spicetools.SimulationError):
        spicetools.run_ngspice(deck, tmp_path, "bad")


def test_failed_measure_is_raised(tmp_path):
    deck = ("* meas\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n"
            "meas tran x when v(a)=5\nquit\n.endc\n.end\n")
    with pytest.raises(spicetools.SimulationError):
        spicetools.run_ngspice(deck, tmp_path, "meas")


def test_timed_run_counts_cpu_not_wall(tmp_path):
    # A busy loop of a known length, then a sleep that costs no CPU
    deck = ("* cpu\nV1 a 0 1\nR1 a 0 1k\n.control\nlet n = 0\n"
            "while n < 200000\nlet n = n + 1\nend\nshell sleep 2\nquit\n.endc\n.end\n")
    start = monotonic()
    _, cpu = spicetools.run_ngspice_timed(deck, tmp_path, "cpu")
    wall = monotonic() - start
    assert wall > 2.0
    assert 0.0 < cpu < wall - 1.5


def test_timed_run_raises_on_error(tmp_path):
    deck = "* bad\nV1 a 0 1\nX1 a b nosuch\n.control\ntran 1n 10n\nquit\n.endc\n.end\n"
    with pytest.raises(spicetools.SimulationError):
        spicetools.run_ngspice_timed(deck, tmp_path, "bad")


# Mismatch samples
@pytest.mark.parametrize("switch, seed, expected", [("0", "", False), ("0", "3", False), ("1", "3", True)])
def test_mismatch_sample_reads_header_and_seed(tmp_path, monkeypatch, switch, seed, expected):
    header = tmp_path / "header.spice"
    header.write_text(f".param MC_MM_SWITCH = {switch}\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert spicetools.mismatch_sample() is expected


def test_mismatch_without_seed_raises(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(spicetools.SimulationError):
        spicetools.mismatch_sample()


# Bench exit
def failing(error):
    def main():
        raise error
    return main


@pytest.mark.parametrize("error", [spicetools.SimulationError("no netlist"),
                                   spicetools.MeasurementError("no edge")])
def test_run_bench_turns_failures_into_exit_1(error, capsys):
    with pytest.raises(SystemExit) as stop:
        spicetools.run_bench(failing(error), "bench")
    assert stop.value.code == 1
    assert capsys.readouterr().err == f"bench: {error}\n"


def test_run_bench_passes_status_and_other_errors():
    with pytest.raises(SystemExit) as stop:
        spicetools.run_bench(lambda: None, "bench")
    assert stop.value.code == 0
    with pytest.raises(SystemExit) as stop:
        spicetools.run_bench(lambda: 3, "bench")
    assert stop.value.code == 3
    with pytest.raises(KeyError):
        spicetools.run_bench(failing(KeyError("x")), "bench")
    with pytest.raises(SystemExit) as stop:
        spicetools.run_bench(failing(ValueError("x")), "bench", (ValueError,))
    assert stop.value.code == 1


# Make-target command line
def target(argv, bench, capsys):
    def configuration(base):
        return f"base {base}\n[[bench]]\n"
    options = [(["--edges"], {"type": int, "default": 80})]
    with pytest.raises(SystemExit) as stop:
        spicetools.target_main("glitch", configuration, bench, argv, options)
    return stop.value.code, capsys.readouterr().out


def test_target_config_prints_the_configuration_alone(capsys):
    status, out = target(["config", "other.toml"], failing(KeyError("ran")), capsys)
    assert status == 0 and out == "base other.toml\n[[bench]]\n"
    status, out = target(["config"], failing(KeyError("ran")), capsys)
    assert out.startswith(f"base {spicetools.PROJECT_CONFIGURATION}\n")


def test_target_run_passes_options_and_reports_cpu(capsys):
    seen = []
    status, out = target(["run", "--edges", "12"], lambda options: seen.append(options.edges) or 2,
                         capsys)
    assert seen == [12] and status == 2
    assert out.startswith("bench_cpu_minutes = ")


def test_target_run_failure_exits_1(capsys):
    refuse = failing(spicetools.MeasurementError("no edge"))
    status, out = target(["run"], lambda options: refuse(), capsys)
    assert status == 1 and "bench_cpu_minutes" not in out
    with pytest.raises(SystemExit) as stop:
        spicetools.target_main("glitch", str, lambda options: 0, ["sideways"])
    assert stop.value.code == 2


# -----------------------------------------------------------------------------
# Smooth clock
# -----------------------------------------------------------------------------

def smooth_wave(expression, times):
    """The expression evaluated as ngspice would, at the given times."""
    code = compile(expression.replace("time", "t"), "smooth", "eval")
    return np.array([eval(code, {"sin": math.sin, "tanh": math.tanh, "t": t}) for t in times])


def smooth_edges(expression, stop):
    times = np.arange(0.0, stop, 0.05e-12)
    wave = smooth_wave(expression, times)
    return (spicetools.crossings(times, wave, 0.5, "rise"),
            spicetools.crossings(times, wave, 0.5, "fall"), wave)


@pytest.mark.parametrize("duty", [0.45, 0.6])
def test_smooth_clock_crosses_where_the_pwl_clock_does(duty):
    expression = spicetools.smooth_clock_expression(1.25e-9, duty, 1.25e-9)
    rises, falls, wave = smooth_edges(expression, 6e-9)
    pwl_rises, pwl_falls = spicetools.edge_times(1.25e-9, duty, 1.25e-9, 6e-9)
    assert rises == pytest.approx(pwl_rises[:rises.size] + 20e-12, abs=0.1e-12)
    assert falls == pytest.approx(pwl_falls[:falls.size] + 20e-12, abs=0.1e-12)
    assert rises.size == 4 and falls.size == 4
    # Low before the first rise, with the PWL ramp's slope at the crossing
    assert np.max(wave[:int(1.0e-9 / 0.05e-12)]) < 0.01
    slope = np.max(np.diff(wave)) / 0.05e-12
    assert slope == pytest.approx(1 / 40e-12, rel=0.02)


def test_smooth_clock_step_moves_every_rise_from_its_time():
    step_time, step = 3.2e-9, 200e-12
    expression = spicetools.smooth_clock_expression(1.25e-9, 0.45, 1.25e-9,
                                                     step_time=step_time, step=step)
    rises, falls, _ = smooth_edges(expression, 7e-9)
    pwl_rises, pwl_falls = spicetools.edge_times(1.25e-9, 0.45, 1.25e-9, 7e-9)
    moved = pwl_rises >= step_time
    expected_rises = np.where(moved, pwl_rises + step, pwl_rises) + 20e-12
    expected_falls = np.where(moved, pwl_falls + step, pwl_falls) + 20e-12
    assert rises == pytest.approx(expected_rises[:rises.size], abs=0.1e-12)
    assert falls == pytest.approx(expected_falls[:falls.size], abs=0.1e-12)
    assert rises.size == 5


@pytest.mark.parametrize("arguments", [
    dict(period=0.0, duty=0.45, first_rise=1e-9),
    dict(period=1.25e-9, duty=0.9, first_rise=1.25e-9),
    dict(period=1.25e-9, duty=0.45, first_rise=0.5e-9),
    dict(period=1.25e-9, duty=0.45, first_rise=1.25e-9, step=200e-12),
])
def test_smooth_clock_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        spicetools.smooth_clock_expression(**arguments)


# -----------------------------------------------------------------------------
# Error lines of a log
# -----------------------------------------------------------------------------
RESOLVED_OP = """Warning: redefinition of .subckt receiver, ignored
Warning: singular matrix:  check node xdut.fb

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_singular_operating_point_resolved_by_stepping_is_no_problem():
    assert spicetools.ngspice_problems(RESOLVED_OP) == []


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check node xdut.fb\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\n",
    "Warning: singular matrix:  check node xdut.fb\n Reference value :  1.2e-07\n",
    RESOLVED_OP + "Warning: singular matrix:  check node clk0\ndoAnalyses: TRAN:  Timestep too small\n",
    "Error: no such vector v(clk0)\n",
])
def test_singular_matrix_without_stepping_or_a_later_error_is_a_problem(text):
    assert spicetools.ngspice_problems(text)

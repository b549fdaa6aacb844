# -----------------------------------------------------------------------------
# test_glitch.py    known answers for the glitch bench measures
# -----------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from benches import glitch
from benches.spicetools import MeasurementError

PERIOD = 1.25e-9
INPUT = 1e-9 + PERIOD * np.arange(40)
BASE = 2.9e-9
TARGET = 3.01e-9


# -----------------------------------------------------------------------------
# Steady delay
# -----------------------------------------------------------------------------

def test_steady_delay_pairs_across_periods():
    output = INPUT + BASE
    delay = glitch.steady_delay(INPUT, output, 10e-9, 20e-9, 2.8e-9, PERIOD)
    assert delay == pytest.approx(BASE)


def test_steady_delay_moving_edges_raise():
    output = INPUT + BASE + 1e-12 * 20 * np.arange(40)
    with pytest.raises(MeasurementError):
        glitch.steady_delay(INPUT, output, 10e-9, 20e-9, BASE, PERIOD)


def test_steady_delay_empty_window_raises():
    with pytest.raises(MeasurementError):
        glitch.steady_delay(INPUT, INPUT + BASE, 100e-9, 110e-9, BASE, PERIOD)


# -----------------------------------------------------------------------------
# Displacement
# -----------------------------------------------------------------------------

def test_nearest_delay_picks_the_right_period():
    edge = INPUT[10] + BASE
    assert glitch.nearest_delay(INPUT, edge, [BASE]) == pytest.approx(BASE)
    assert glitch.nearest_delay(INPUT, edge, [BASE - PERIOD]) == pytest.approx(BASE - PERIOD)


def test_largest_shift_known_answer():
    output = INPUT + BASE
    output[20:] = INPUT[20:] + TARGET
    output[19] = INPUT[19] + BASE - 40e-12
    output[25] = INPUT[25] + TARGET + 15e-12
    shift = glitch.largest_shift(INPUT, output[5:], [BASE, TARGET])
    assert shift == pytest.approx(40e-12)


def test_largest_shift_edge_between_positions_takes_the_nearer():
    output = np.array([INPUT[12] + BASE + 80e-12])
    # 80 ps past the base and 30 ps short of the target
    assert glitch.largest_shift(INPUT, output, [BASE, TARGET]) == pytest.approx(30e-12)


def test_largest_shift_without_edges_raises():
    with pytest.raises(MeasurementError):
        glitch.largest_shift(INPUT, [], [BASE, TARGET])


# -----------------------------------------------------------------------------
# Pulse count
# -----------------------------------------------------------------------------

def test_missing_pulses_counts_a_swallowed_pulse():
    output = np.delete(INPUT + BASE, 17)
    cutoff = INPUT[30] + PERIOD / 2
    assert glitch.missing_pulses(INPUT, INPUT + BASE, BASE, cutoff) == 0
    assert glitch.missing_pulses(INPUT, output, BASE, cutoff) == 1


def test_missing_pulses_extra_pulse_is_negative():
    output = np.sort(np.append(INPUT + BASE, INPUT[17] + BASE + 0.2e-9))
    assert glitch.missing_pulses(INPUT, output, BASE, INPUT[30] + PERIOD / 2) == -1


def test_missing_pulses_without_input_raises():
    with pytest.raises(MeasurementError):
        glitch.missing_pulses([], INPUT, BASE, 10e-9)


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def test_change_times_cover_every_phase_both_ways():
    times = glitch.change_times(10e-9)
    phases = np.round(((times - 10e-9) % PERIOD) / PERIOD * glitch.PHASES).astype(int) % glitch.PHASES
    assert sorted(phases[0::2]) == list(range(glitch.PHASES))
    assert sorted(phases[1::2]) == list(range(glitch.PHASES))
    assert np.all(np.diff(times) > 0.99 * glitch.TOGGLE * PERIOD)


def test_plan_alternates_and_ends_on_the_base():
    settings, times, windows, stop = glitch.plan()
    assert settings[0] == glitch.BASE and settings[-1] == glitch.BASE
    assert np.all(np.diff(times) > 0)
    assert stop > times[-1]
    assert glitch.STEP in settings and glitch.CARRY in settings
    for start, end in windows.values():
        assert end > start


def test_bit_source_ties_a_constant_bit_to_a_rail():
    assert glitch.bit_source("C3", [1, 1, 1], [0, 1, 2]) == ([], "VDD")
    assert glitch.bit_source("C30", [0, 0], [0, 1]) == ([], "VSS")
    lines, net = glitch.bit_source("C16", [0, 1, 0], [0, 1e-9, 2e-9])
    assert net == "C16" and any("inv_1" in text for text in lines)
    assert "0 {vdd*1}" in lines[1] and "{vdd*0}" in lines[1]


# -----------------------------------------------------------------------------
# Runts by section
# -----------------------------------------------------------------------------

def clock_wave(rises, width, stop, step=5e-12, ramp=40e-12, vdd=1.8):
    time = np.arange(0, stop, step)
    level = np.zeros(time.size)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((rise + width - time) / ramp + 0.5, 0, 1)
        level = np.maximum(level, np.minimum(up, down))
    return time, vdd * level


def test_section_runts_count_a_narrow_pulse_in_its_own_window():
    rises = list(INPUT[:20]) + [INPUT[10] + 0.7e-9]
    time, value = clock_wave(np.sort(rises), 0.45 * PERIOD, 30e-9)
    # The extra pulse overlaps the next one and narrows it, inside the second window only
    assert glitch.section_runts(time, value, 1.8, (0.5e-9, 9e-9), BASE) == 0
    assert glitch.section_runts(time, value, 1.8, (9e-9, 20e-9), 0.0) >= 1


def test_section_runts_count_a_pulse_that_misses_the_rail():
    time, value = clock_wave(INPUT[:10], 0.45 * PERIOD, 14e-9)
    assert glitch.section_runts(time, value, 1.8, (0, 13e-9), 0.0) == 0
    value[(time > INPUT[4] - 0.2e-9) & (time < INPUT[4] + 0.9e-9)] *= 0.8
    assert glitch.section_runts(time, value, 1.8, (0, 13e-9), 0.0) == 1
    assert glitch.section_runts(time, value, 1.8, (6.7e-9, 13e-9), 0.0) == 0


def test_section_runts_empty_window_raises():
    time, value = clock_wave(INPUT[:4], 0.45 * PERIOD, 6e-9)
    with pytest.raises(MeasurementError):
        glitch.section_runts(time, value, 1.8, (10e-9, 12e-9), 0.0)


# -----------------------------------------------------------------------------
# Scratch configuration
# -----------------------------------------------------------------------------

def test_configuration_appends_the_bench(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[[bench]]\nname = "line"\n')
    text = glitch.configuration(base)
    assert text.startswith('[[bench]]\nname = "line"\n')
    assert text.count("[[bench]]") == 2
    assert 'command = "python3 -m benches.glitch run"' in text
    assert '"coarse_line", "fine_line"' in text


def test_configuration_of_a_missing_base_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        glitch.configuration(tmp_path / "absent.toml")


def test_configuration_command_prints_the_configuration_alone(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[[bench]]\nname = "line"\n')
    result = subprocess.run([sys.executable, "-m", "benches.glitch", "config", str(base)],
                            capture_output=True, text=True, check=True)
    assert result.stdout == glitch.configuration(base)


# -----------------------------------------------------------------------------
# Multi-unit jump
# -----------------------------------------------------------------------------

EARLY = 2.0e-9
LATE = 5.3e-9


def test_jump_plan_holds_each_jump_and_stops_the_clock_after_the_last():
    settings, times, jumps, rises, stop = glitch.jump_plan()
    assert len(jumps) == glitch.JUMP_PHASES
    assert settings[0] == glitch.JUMP_FROM and settings[-1] == glitch.JUMP_TO
    assert np.all(np.diff(times) > 0)
    phases = np.round(((jumps - glitch.FIRST_EDGE) % PERIOD) / PERIOD * glitch.JUMP_PHASES)
    assert sorted(phases % glitch.JUMP_PHASES) == list(range(glitch.JUMP_PHASES))
    gaps = np.diff(rises)
    assert np.sum(gaps > 1.5 * PERIOD) == 1 and gaps.max() == pytest.approx(glitch.JUMP_GAP)
    assert stop > rises[-1] + glitch.JUMP_GAP / 2
    downs = [time for setting, time in zip(settings, times) if setting == glitch.JUMP_FROM][1:]
    assert np.array(downs) - jumps[:-1] == pytest.approx(glitch.JUMP_UP * PERIOD)


def jump_edges(jump, extra=None, swallowed=None):
    """Inputs every period; outputs at EARLY before the jump and LATE after it."""
    reference = 1e-9 + PERIOD * np.arange(30)
    delay = np.where(reference < jump, EARLY, LATE)
    output = reference + delay
    if swallowed is not None:
        output = np.delete(output, swallowed)
    if extra is not None:
        output = np.sort(np.append(output, extra))
    return reference, output


def test_jump_pulse_errors_of_a_clean_jump_are_zero():
    reference, output = jump_edges(10.3e-9)
    assert glitch.jump_pulse_errors(reference, output, [10.3e-9], EARLY, LATE) == [0]


def test_jump_pulse_errors_count_an_extra_and_a_swallowed_pulse():
    jump = 10.3e-9
    reference, output = jump_edges(jump, extra=jump + 2.8e-9)
    assert glitch.jump_pulse_errors(reference, output, [jump], EARLY, LATE) == [1]
    reference, output = jump_edges(jump, swallowed=8)
    assert glitch.jump_pulse_errors(reference, output, [jump], EARLY, LATE) == [-1]


def test_jump_pulse_errors_need_a_growing_delay_and_edges_around():
    reference, output = jump_edges(10.3e-9)
    with pytest.raises(MeasurementError):
        glitch.jump_pulse_errors(reference, output, [10.3e-9], LATE, EARLY)
    with pytest.raises(MeasurementError):
        glitch.jump_pulse_errors(reference, output, [60e-9], EARLY, LATE)


def test_gap_delay_pairs_by_count():
    resumed = 50e-9 + PERIOD * np.arange(4)
    output = np.concatenate([[30e-9, 31.25e-9], resumed + LATE + [20e-12, 0, 0, 0]])
    assert glitch.gap_delay(resumed, output) == pytest.approx(LATE, abs=1e-12)


@pytest.mark.parametrize("output", [np.array([]), 50e-9 + LATE + PERIOD * np.arange(3),
                                    50e-9 + LATE + PERIOD * np.array([0, 1, 2, 3.5])])
def test_gap_delay_missing_or_unsteady_edges_raise(output):
    with pytest.raises(MeasurementError):
        glitch.gap_delay(50e-9 + PERIOD * np.arange(4), output)


def square_wave(time, rises, width, ramp=40e-12, vdd=1.8):
    level = np.zeros(time.size)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((rise + width - time) / ramp + 0.5, 0, 1)
        level = np.maximum(level, np.minimum(up, down))
    return vdd * level


def write_jump_run(folder, extra=None):
    """A jump deck's output: CLK0 at EARLY while the code is 9 and LATE at 31."""
    settings, times, jumps, rises, stop = glitch.jump_plan()
    codes = [setting[0] for setting in settings]
    at = np.searchsorted(times, rises, side="right") - 1
    delays = np.where(np.array(codes)[at] == glitch.JUMP_TO[0], LATE, EARLY)
    output = rises + delays
    # A fall of the code loses the edges beyond unit 9
    kept = [output[0]]
    for edge in output[1:]:
        if edge > kept[-1] + PERIOD / 2:
            kept.append(edge)
    if extra is not None:
        kept = sorted(kept + [jumps[extra] + 4.2e-9])
    time = np.arange(0, stop, 10e-12)
    columns = [square_wave(time, rises, glitch.DUTY * PERIOD),
               square_wave(time, np.array(kept), 0.3 * PERIOD)]
    path = folder / "glitch"
    path.mkdir(exist_ok=True)
    np.savetxt(path / "jump.dat", np.column_stack([value for column in columns
                                                    for value in (time, column)]))


@pytest.fixture
def jump_run(tmp_path, monkeypatch, capsys):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(glitch.tools, "kit_cells", lambda: "kit.spice")
    monkeypatch.setattr(glitch.tools, "run_ngspice", lambda *args, **kwargs: "")

    def run(extra=None):
        write_jump_run(tmp_path, extra)
        glitch.jump_bench()
        printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
        return {name: float(value) for name, value in printed}
    return run


def test_jump_bench_of_a_clean_line(jump_run):
    figures = jump_run()
    assert figures["glitch_jump_extra_pulses"] == 0
    assert figures["glitch_jump_missing_pulses"] == 0
    assert figures["glitch_jump_runts"] == 0
    assert figures["glitch_jump_ps"] == pytest.approx(1e12 * (LATE - EARLY), abs=1)


def test_jump_bench_counts_an_extra_pulse(jump_run):
    assert jump_run(extra=1)["glitch_jump_extra_pulses"] == 1


def test_jump_bench_without_output_or_with_a_dead_clock_fails(tmp_path, jump_run):
    with pytest.raises(MeasurementError):
        glitch.jump_bench()
    write_jump_run(tmp_path)
    data = np.loadtxt(tmp_path / "glitch" / "jump.dat")
    data[:, 1] *= 0.5
    np.savetxt(tmp_path / "glitch" / "jump.dat", data)
    with pytest.raises(MeasurementError):
        glitch.jump_bench()

# -----------------------------------------------------------------------------
# test_selftest.py    measures of the self-test preset bench
# -----------------------------------------------------------------------------

import dataclasses
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import loopdeck, selftest
from benches.spicetools import MeasurementError, SimulationError

NS = 1e-9
PS = 1e-12
PERIOD = selftest.PERIOD


# -----------------------------------------------------------------------------
# Synthetic run
# -----------------------------------------------------------------------------
ENTRY, HALF, WHOLE, RESTORE, LOCK = 53, 63, 83, 103, 123        # ns
HALF_SHIFT_PS = 268.0
SHIFT_PS = 536.0
OFFSET_PS = 28.0


@pytest.fixture(autouse=True)
def corner_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def state_trace(stop=200):
    time = np.arange(stop + 1) * NS
    state = np.zeros(time.size, dtype=int)
    state[(time >= ENTRY * NS) & (time < LOCK * NS)] = selftest.STATE_SELFTEST
    state[time >= LOCK * NS] = selftest.STATE_LOCKED
    return time, state, state == selftest.STATE_LOCKED


def coarse_trace(time, before=16, half=18, whole=20):
    coarse = np.full(time.size, before)
    coarse[(time >= HALF * NS) & (time < WHOLE * NS)] = half
    coarse[(time >= WHOLE * NS) & (time < RESTORE * NS)] = whole
    # One grid point on the bridge ramp into each step
    coarse[np.argmin(np.abs(time - HALF * NS)) - 1] = before + 1
    coarse[np.argmin(np.abs(time - WHOLE * NS)) - 1] = half + 1
    return coarse


def clock_edges(shift_ps, half_shift_ps=None, stop=200 * NS):
    if half_shift_ps is None:
        half_shift_ps = shift_ps / 2
    sclk = np.arange(1, int(stop / PERIOD)) * PERIOD
    offset = np.full(sclk.size, OFFSET_PS)
    offset[(sclk >= HALF * NS + 4 * NS) & (sclk < WHOLE * NS + 4 * NS)] += half_shift_ps
    offset[(sclk >= WHOLE * NS + 4 * NS) & (sclk < RESTORE * NS + 4 * NS)] += shift_ps
    return sclk, sclk + offset * PS


def square(rises, high, stop, step=10 * PS, ramp=40 * PS):
    """A clock of linear ramps that cross mid-rail exactly at the given rises."""
    time = np.arange(0, stop, step)
    index = np.searchsorted(rises, time + ramp / 2, side="right") - 1
    rise = np.where(index >= 0, rises[np.maximum(index, 0)], -1.0)
    level = np.minimum((time - rise) / ramp, (rise + high - time) / ramp) + 0.5
    return time, 1.8 * np.clip(level, 0.0, 1.0)


def write_run(folder, half_flag="late", whole_flag="late", fail=False, down=False,
              overshoot=0.0, clk0_ramp=40 * PS):
    time, state, lock = state_trace()
    coarse = coarse_trace(time, 29, 27, 25) if down else coarse_trace(time)
    zeros = np.zeros(time.size)
    columns = [coarse, zeros + 7, zeros, lock.astype(float), zeros, zeros, state]
    np.savetxt(folder / "trace.txt", np.column_stack(
        [value for column in columns for value in (time, column)]))

    sclk, clk0 = clock_edges(-SHIFT_PS if down else SHIFT_PS)
    stop = 200 * NS
    wave_time, sclk_wave = square(sclk, 0.45 * PERIOD, stop)
    sclk_wave[sclk_wave >= 1.8] += overshoot
    _, clk0_wave = square(clk0, 0.45 * PERIOD, stop, ramp=clk0_ramp)
    columns = [sclk_wave, clk0_wave, np.zeros(wave_time.size), np.full(wave_time.size, -2e-3)]
    np.savetxt(folder / "edges.txt", np.column_stack(
        [value for column in columns for value in (wave_time, column)]))

    # Each flag rises 5 ns after the step that trips it and falls 5 ns after it ends
    flag_time = np.arange(0, stop, 0.1 * NS)
    half_span = (flag_time >= HALF * NS + 5 * NS) & (flag_time < WHOLE * NS + 5 * NS)
    whole_span = (flag_time >= WHOLE * NS + 5 * NS) & (flag_time < RESTORE * NS + 5 * NS)
    early = ((half_span & (half_flag == "early"))
             | (whole_span & (whole_flag == "early"))).astype(float)
    late = ((half_span & (half_flag == "late"))
            | (whole_span & (whole_flag == "late"))).astype(float)
    failed = ((flag_time >= RESTORE * NS) & fail).astype(float)
    columns = [early, late, failed]
    np.savetxt(folder / "flags.txt", np.column_stack(
        [value for column in columns for value in (flag_time, column)]))


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# -----------------------------------------------------------------------------
# Span and codes
# -----------------------------------------------------------------------------
def test_span_from_entry_to_the_lock_after_it():
    time, state, lock = state_trace()
    state[:10], lock[:10] = selftest.STATE_LOCKED, True
    entry, locked = selftest.selftest_span(time, state, lock)
    assert entry == pytest.approx(ENTRY * NS)
    assert locked == pytest.approx(LOCK * NS)


def test_span_needs_the_state_and_a_lock():
    time, state, lock = state_trace()
    with pytest.raises(MeasurementError):
        selftest.selftest_span(time, np.zeros(time.size, dtype=int), lock)
    with pytest.raises(MeasurementError):
        selftest.selftest_span(time, state, np.zeros(time.size, dtype=bool))
    with pytest.raises(MeasurementError):
        selftest.selftest_span(time, state[:-1], lock)


def test_codes_skip_the_ramp_between_two_codes():
    time, _, _ = state_trace()
    seen = selftest.settled_codes(time, coarse_trace(time), ENTRY * NS, LOCK * NS)
    assert [code for code, _ in seen] == [16, 18, 20, 16]
    assert [at / NS for _, at in seen[1:]] == pytest.approx([HALF, WHOLE, RESTORE])


def test_codes_reject_garbled_traces():
    time, _, _ = state_trace()
    with pytest.raises(MeasurementError):
        selftest.settled_codes(time, coarse_trace(time)[:-3], ENTRY * NS, LOCK * NS)
    with pytest.raises(MeasurementError):
        selftest.settled_codes(time, coarse_trace(time), 300 * NS, 400 * NS)


def test_moves_keep_the_sign_of_each_step():
    up = selftest.coarse_moves([(16, 0.0), (18, 1.0), (20, 2.0), (16, 3.0)])
    assert (up["half_step"], up["whole_step"]) == (2, 4) and up["restored"]
    assert (up["half_time"], up["whole_time"], up["restore_time"]) == (1.0, 2.0, 3.0)
    down = selftest.coarse_moves([(29, 0.0), (27, 1.0), (25, 2.0), (29, 3.0)])
    assert (down["half_step"], down["whole_step"]) == (-2, -4) and down["restored"]
    # A step of four then two is not read as two then four
    swapped = selftest.coarse_moves([(16, 0.0), (20, 1.0), (22, 2.0), (16, 3.0)])
    assert (swapped["half_step"], swapped["whole_step"]) == (4, 6)
    assert not selftest.coarse_moves([(16, 0.0), (18, 1.0), (20, 2.0), (17, 3.0)])["restored"]


def test_moves_need_both_steps_and_a_restore():
    with pytest.raises(MeasurementError):
        selftest.coarse_moves([(16, 0.0), (20, 1.0), (16, 2.0)])
    with pytest.raises(MeasurementError):
        selftest.coarse_moves([(16, 0.0), (18, 1.0), (20, 2.0), (16, 3.0), (18, 4.0)])
    with pytest.raises(MeasurementError):
        selftest.coarse_moves([])


# -----------------------------------------------------------------------------
# Flags and CLK0
# -----------------------------------------------------------------------------
def test_flag_seen_only_inside_its_window():
    time = np.arange(0, 30, 0.5) * NS
    flag = (time >= 10 * NS) & (time <= 12 * NS)
    assert selftest.flag_seen(time, flag, 5 * NS, 15 * NS)
    assert not selftest.flag_seen(time, flag, 13 * NS, 20 * NS)
    with pytest.raises(MeasurementError):
        selftest.flag_seen(time, flag, 20 * NS, 40 * NS)
    with pytest.raises(MeasurementError):
        selftest.flag_seen(time, flag, 15 * NS, 5 * NS)
    with pytest.raises(MeasurementError):
        selftest.flag_seen(time, flag[1:], 5 * NS, 15 * NS)


@pytest.mark.parametrize("shift_ps", [SHIFT_PS, -SHIFT_PS, 268.0])
def test_clk0_shift_keeps_size_and_sign(shift_ps):
    sclk, clk0 = clock_edges(shift_ps)
    phase = selftest.clk0_phase(sclk, clk0, PERIOD)
    moved = selftest.mean_phase(clk0, phase, WHOLE * NS + 12 * NS, RESTORE * NS)
    restored = selftest.mean_phase(clk0, phase, RESTORE * NS + 12 * NS, LOCK * NS)
    assert restored / PS == pytest.approx(OFFSET_PS, abs=0.5)
    assert (moved - restored) / PS == pytest.approx(shift_ps, abs=0.5)


def test_clk0_phase_needs_edges():
    sclk, clk0 = clock_edges(SHIFT_PS)
    with pytest.raises(MeasurementError):
        selftest.clk0_phase(sclk[:1], clk0, PERIOD)
    phase = selftest.clk0_phase(sclk, clk0, PERIOD)
    with pytest.raises(MeasurementError):
        selftest.mean_phase(clk0, phase, 300 * NS, 310 * NS)


# -----------------------------------------------------------------------------
# Whole measurement on written files
# -----------------------------------------------------------------------------
def test_figures_of_a_passing_run(tmp_path, capsys):
    write_run(tmp_path)
    selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    figures = printed(capsys)
    assert (figures["coarse_before"], figures["coarse_half"], figures["coarse_whole"]) \
        == (16, 18, 20)
    assert figures["half_step"] == 2 and figures["whole_step"] == 4
    assert figures["coarse_restored"] == 1
    assert figures["half_late"] == 1 and figures["half_early"] == 0
    assert figures["half_named"] == 1 and figures["whole_tripped"] == 1
    assert figures["monitor_cleared"] == 1 and figures["selftest_fail"] == 0
    assert figures["lock_held"] == 1
    assert figures["lock_ns"] == pytest.approx(LOCK - loopdeck.RESET_RELEASE / NS)
    assert figures["clk0_half_shift_ps"] == pytest.approx(HALF_SHIFT_PS, abs=0.5)
    assert figures["clk0_whole_shift_ps"] == pytest.approx(SHIFT_PS, abs=0.5)
    assert figures["clk0_offset_ps"] == pytest.approx(OFFSET_PS, abs=0.5)


def test_figures_of_a_run_down_name_the_early_flag(tmp_path, capsys):
    write_run(tmp_path, half_flag="early", whole_flag="late", down=True)
    stimulus = dataclasses.replace(selftest.corner_stimulus("tt_27C_1v80"), preset_coarse=29)
    selftest.figures(tmp_path, stimulus)
    figures = printed(capsys)
    assert figures["half_step"] == -2 and figures["whole_step"] == -4
    assert figures["half_early"] == 1 and figures["half_late"] == 0
    assert figures["half_named"] == 1 and figures["whole_tripped"] == 1
    assert figures["clk0_half_shift_ps"] == pytest.approx(-HALF_SHIFT_PS, abs=0.5)
    assert figures["clk0_whole_shift_ps"] == pytest.approx(-SHIFT_PS, abs=0.5)


def test_figures_of_a_half_step_that_trips_the_other_flag(tmp_path, capsys):
    write_run(tmp_path, half_flag="early", whole_flag="early")
    selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    figures = printed(capsys)
    assert figures["half_early"] == 1 and figures["half_named"] == 0
    assert figures["whole_tripped"] == 1


def test_figures_cross_at_half_the_supply_under_overshoot(tmp_path, capsys):
    # Half of a 2.2 V peak would move SCLK's rises 4.4 ps late and CLK0's 22 ps
    write_run(tmp_path, overshoot=0.4, clk0_ramp=200 * PS)
    selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    figures = printed(capsys)
    assert figures["clk0_offset_ps"] == pytest.approx(OFFSET_PS, abs=0.5)
    assert figures["clk0_whole_shift_ps"] == pytest.approx(SHIFT_PS, abs=0.5)


def test_figures_need_the_corner_supply(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SimulationError):
        selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    with pytest.raises(MeasurementError):
        selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))


def test_figures_report_the_controller_failure(tmp_path, capsys):
    write_run(tmp_path, fail=True)
    selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    assert printed(capsys)["selftest_fail"] == 1


def test_figures_of_a_monitor_that_never_trips(tmp_path, capsys):
    write_run(tmp_path, half_flag="none", whole_flag="none")
    selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    figures = printed(capsys)
    assert figures["half_named"] == 0 and figures["whole_tripped"] == 0
    assert figures["monitor_cleared"] == 1


def test_figures_of_a_whole_step_that_trips_neither_flag(tmp_path, capsys):
    # The half step's flag lingers 5 ns into the whole step and must not count there
    write_run(tmp_path, whole_flag="none")
    selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    figures = printed(capsys)
    assert figures["half_named"] == 1 and figures["whole_tripped"] == 0


def test_figures_catch_a_flag_that_stays_up(tmp_path, capsys):
    write_run(tmp_path)
    flags = np.loadtxt(tmp_path / "flags.txt")
    flags[flags[:, 0] >= RESTORE * NS, 3] = 1.0
    np.savetxt(tmp_path / "flags.txt", flags)
    selftest.figures(tmp_path, selftest.corner_stimulus("tt_27C_1v80"))
    assert printed(capsys)["monitor_cleared"] == 0


def test_figures_fail_on_missing_or_garbled_files(tmp_path):
    stimulus = selftest.corner_stimulus("tt_27C_1v80")
    write_run(tmp_path)
    (tmp_path / "flags.txt").unlink()
    with pytest.raises(MeasurementError):
        selftest.figures(tmp_path, stimulus)
    write_run(tmp_path)
    (tmp_path / "trace.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(MeasurementError):
        selftest.figures(tmp_path, stimulus)


# -----------------------------------------------------------------------------
# Stimulus, deck and configuration
# -----------------------------------------------------------------------------
def test_stimulus_holds_the_lock_codes_and_no_step():
    stimulus = selftest.corner_stimulus("tt_27C_1v80")
    assert (stimulus.preset_coarse, stimulus.preset_fine, stimulus.preset_sel) == (16, 7, 0)
    assert stimulus.interval == 3 and stimulus.step_time > stimulus.stop
    # the test, then two reversals of tracking before lock rises again
    assert stimulus.stop / PERIOD <= 400
    with pytest.raises(SimulationError):
        selftest.corner_stimulus("ss_125C_1v71")


@pytest.fixture
def deck_files(tmp_path, monkeypatch):
    for name in ["HEADER", "NETLIST"]:
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(path))


def test_deck_start_bits(deck_files):
    stimulus = selftest.corner_stimulus("tt_27C_1v80")
    plain = loopdeck.deck(stimulus, "t")
    assert "Vpreset_track preset_track 0 0" in plain
    assert "Vpreset_selftest preset_selftest 0 0" in plain
    assert "flags.txt" not in plain
    tested = loopdeck.deck(stimulus, "t", start="selftest", flags=True)
    assert "Vpreset_selftest preset_selftest 0 {vdd}" in tested
    assert "Vpreset_track preset_track 0 0" in tested
    assert tested.index("flags.txt") < tested.index("linearize")
    tracked = loopdeck.deck(stimulus, "t", start="track")
    assert "Vpreset_track preset_track 0 {vdd}" in tracked
    with pytest.raises(ValueError):
        loopdeck.deck(stimulus, "t", start="cold")


def test_deck_code_drivers_and_clocks(deck_files):
    stimulus = selftest.corner_stimulus("tt_27C_1v80")
    whole = loopdeck.deck(stimulus, "t")
    settling = loopdeck.deck(stimulus, "t", standin_line=True)
    kit = re.compile(r"^Xdrv_(\w+) \1_n 0 0 vdd_bench vdd_bench \1 sky130_fd_sc_hd__inv_1$", re.M)
    assert len(kit.findall(whole)) == 65
    # With a stand-in line only its 32 coarse bits lose their kit inverters
    driven = kit.findall(settling)
    assert len(driven) == 33 and "sel" in driven and "c0" not in driven and "f31" in driven
    assert "Bdrv_c17 c17 0 V={vdd}-v(c17_n)" in settling
    # Both clocks are smooth sources into kit buffers, no PWL
    for text in (whole, settling):
        assert re.search(r"^Bclki clki_src 0 V=", text, re.M)
        assert re.search(r"^Bsclk sclk_src 0 V=", text, re.M)
        assert not re.search(r"^V(clki|sclk) .*PWL", text, re.M)


def test_vector_bits_match_the_wrapper():
    assert len(loopdeck.INPUT_BITS) == 24 and len(loopdeck.OUTPUT_BITS) == 73
    assert loopdeck.INPUT_BITS[7:10] == ["preset_start", "preset_track", "preset_selftest"]
    assert loopdeck.OUTPUT_BITS[:6] == ["sel", "lock", "lol", "cal_fail", "selftest_fail",
                                        "state3"]


def test_configuration_appends_the_bench(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('include = "limits.toml"\n')
    text = selftest.configuration(base)
    assert text.startswith('include = "limits.toml"\n')
    assert 'name    = "selftest"' in text
    assert 'command = "python3 -m benches.selftest run"' in text
    with pytest.raises(FileNotFoundError):
        selftest.configuration(tmp_path / "missing.toml")


def test_configuration_command_prints_the_configuration_alone(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[[bench]]\nname = "line"\n')
    result = subprocess.run([sys.executable, "-m", "benches.selftest", "config", str(base)],
                            capture_output=True, text=True, check=True)
    assert result.stdout == selftest.configuration(base)

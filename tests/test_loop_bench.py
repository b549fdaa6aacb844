# -----------------------------------------------------------------------------
# test_loop_bench.py    block figure conversions and fixed stimulus
# -----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from benches import loop, loopdeck
from benches.spicetools import MeasurementError, SimulationError
from model import Clock, CodePath, typical_figures
from model.loop import SCLK_PER_CLKDIV, fb_high, judgment

VDD = 1.8
GRID = np.arange(0.0, 24e-9, 1e-12)


def pulses(rises, width):
    """Square wave on GRID with the given rise times and high time."""
    value = np.zeros(GRID.size)
    for rise in rises:
        value[(GRID >= rise) & (GRID < rise + width)] = VDD
    return value


def open_loop_wave(distortion=20e-12, divider=300e-12, driver=120e-12, entry=200e-12,
                   before=1.35e-9, after=1.85e-9):
    clki = loopdeck.OPEN_FIRST + 0.1e-9 + loopdeck.OPEN_PERIOD * np.arange(loopdeck.OPEN_EDGES)
    _, write = loopdeck.open_loop_times()
    delay = np.where(np.arange(clki.size) < loopdeck.OPEN_STEP_AFTER, before, after)
    high = loop.DUTY * loop.PERIOD
    sclk = loop.PERIOD * np.arange(1, 20)
    return {
        "time":   GRID,
        "clki":   pulses(clki, high),
        "ckm":    pulses(clki + entry, high),
        "clk0":   pulses(clki + delay, high),
        "dclk0":  pulses(clki + delay, high + distortion),
        "sclk":   pulses(sclk, loop.PERIOD / 2),
        "clkdiv": pulses(sclk[[7, 15]] + divider, 4 * loop.PERIOD),
        "c0":     np.where(GRID >= write + driver, VDD, 0.0),
    }


# Open-loop figures
def test_open_loop_figures_known_answer():
    figures = loop.open_loop_figures(open_loop_wave(), VDD)
    assert figures["min_delay_ps"] == pytest.approx(1350.0, abs=1.0)
    assert figures["pulse_distortion_ps"] == pytest.approx(20.0, abs=1.0)
    assert figures["code_delay_ps"] == pytest.approx(300.0 + 10.0 + 100.0 + 120.0 - 200.0,
                                                     abs=2.0)


def test_open_loop_figures_keep_signs():
    figures = loop.open_loop_figures(open_loop_wave(distortion=-20e-12, entry=400e-12), VDD)
    assert figures["pulse_distortion_ps"] == pytest.approx(-20.0, abs=1.0)
    assert figures["code_delay_ps"] == pytest.approx(130.0, abs=2.0)


def test_open_loop_figures_refuse_a_step_that_does_not_move_clk0():
    with pytest.raises(MeasurementError):
        loop.open_loop_figures(open_loop_wave(after=1.35e-9), VDD)
    with pytest.raises(MeasurementError):
        loop.open_loop_figures(open_loop_wave(driver=2e-9), VDD)
    wave = open_loop_wave()
    wave["clki"] = np.zeros(GRID.size)
    with pytest.raises(MeasurementError):
        loop.open_loop_figures(wave, VDD)


def test_edges_are_taken_at_half_the_supply_not_half_the_overshoot():
    time = np.arange(0.0, 1e-9, 1e-12)
    ramp = np.clip((time - 100e-12) / 200e-12, 0.0, 1.0) * 2.0
    edges = loop.run_edges({"time": time, "sclk": ramp, "clk0": ramp, "clkdiv": ramp}, VDD)
    assert edges["sclk"] == pytest.approx([190e-12], abs=0.1e-12)


def test_open_loop_figures_refuse_a_clock_below_half_supply():
    wave = open_loop_wave()
    wave["clki"] = 0.4 * wave["clki"]
    with pytest.raises(MeasurementError):
        loop.open_loop_figures(wave, VDD)


# Conversion into the model's terms
CODES_PS = {"coarse_ps": [1000.0 + 130.0 * code for code in range(32)],
            "fine_ps": [1000.0, 1250.0], "min_delay_ps": 1000.0}
TRIPS = {"trip_early_ps": 95.0, "trip_late_ps": 105.0}
WHOLE = {"min_delay_ps": 1350.0, "pulse_distortion_ps": 0.0, "code_delay_ps": 330.0}


def converted(judge_fall=0.0, detector=0.0, mirror=0.0, band=0.0, **whole):
    adjust = {"mirror_skew_ps": mirror, "judge_fall_offset_ps": judge_fall, "judge_band_ps": band}
    return loop.model_figures(CODES_PS, TRIPS, adjust, detector, {**WHOLE, **whole})


def test_lines_move_to_the_whole_top_and_fine_is_filled():
    figures = converted()
    assert figures.min_delay_ps == 1350.0 and figures.code_delay_ps == 330.0
    assert figures.path_delay_ps(0, 0) == pytest.approx(1350.0)
    assert figures.path_delay_ps(4, 0) == pytest.approx(1350.0 + 4 * 130.0)
    assert figures.code_ps(0, 31) == pytest.approx(250.0)
    assert figures.code_ps(0, 1) == pytest.approx(250.0 / 31)


def dclk0_fall(figures, clock):
    """CLK0 edges of cycle 0 at codes 0, with the mirror skew taken off the fall."""
    return figures.min_delay_ps + clock.high_ps + figures.pulse_distortion_ps \
        - figures.mirror_skew_ps


@pytest.mark.parametrize("judge_fall, sclk_after, judged", [
    (0.0, 10.0, True), (0.0, -10.0, False), (20.0, 10.0, False), (20.0, 30.0, True),
    (-20.0, -10.0, True), (-20.0, -30.0, False),
])
def test_judge_fall_offset_moves_the_sample_by_its_own_sign(judge_fall, sclk_after, judged):
    figures = converted(judge_fall=judge_fall)
    assert figures.judge_offset_ps == pytest.approx(-judge_fall)
    clock = Clock(1250.0, 0.45, 0.0)
    fall = dclk0_fall(figures, clock)
    clock = Clock(1250.0, 0.45, fall + sclk_after - clock.high_ps)
    assert judgment(figures, clock, CodePath(), fall + 1.0) is judged


@pytest.mark.parametrize("sclk_after, held, judged", [
    (45.0, False, True), (45.0, True, True), (30.0, False, False), (30.0, True, True),
    (20.0, False, False), (20.0, True, False),
])
def test_judgment_holds_its_state_inside_the_band(sclk_after, held, judged):
    """Switch point 40 ps late walked up and 15 ps earlier walked down."""
    figures = converted(judge_fall=40.0, band=15.0)
    assert figures.judge_band_ps == pytest.approx(15.0)
    clock = Clock(1250.0, 0.45, 0.0)
    fall = dclk0_fall(figures, clock)
    clock = Clock(1250.0, 0.45, fall + sclk_after - clock.high_ps)
    assert judgment(figures, clock, CodePath(), fall + 1.0, held) is judged


def test_negative_band_is_refused():
    with pytest.raises(ValueError, match="judge_band_ps"):
        converted(band=-3.0)


@pytest.mark.parametrize("distortion, judged", [(0.0, True), (20.0, False), (-20.0, True)])
def test_dclk0_falling_late_moves_the_judgment_late(distortion, judged):
    """SCLK falls 10 ps after DCLK0's undistorted fall; 20 ps of widening puts it before."""
    figures = converted(pulse_distortion_ps=distortion)
    assert figures.pulse_distortion_ps == distortion
    clock = Clock(1250.0, 0.45, 0.0)
    fall = figures.min_delay_ps + clock.high_ps
    clock = Clock(1250.0, 0.45, fall + 10.0 - clock.high_ps)
    assert judgment(figures, clock, CodePath(), fall + 40.0) is judged


@pytest.mark.parametrize("detector, dclk0_less_sclk, early", [
    (0.0, -5.0, True), (0.0, 5.0, False), (20.0, 15.0, True), (20.0, 25.0, False),
    (-20.0, -15.0, False), (-20.0, -25.0, True),
])
def test_detector_figure_is_where_early_flips(detector, dclk0_less_sclk, early):
    figures = converted(detector=detector, mirror=7.0)
    dclk0 = figures.min_delay_ps - 7.0
    clock = Clock(1250.0, 0.5, dclk0 - dclk0_less_sclk)
    assert fb_high(figures, clock, CodePath(), clock.sclk_rise(0)) is early


def test_missing_judgment_figure_fails():
    with pytest.raises(MeasurementError, match="judge_fall_offset_ps"):
        loop.model_figures(CODES_PS, TRIPS, {"mirror_skew_ps": 0.0, "judge_offset_ps": 5.0},
                           0.0, WHOLE)
    with pytest.raises(MeasurementError, match="judge_band_ps"):
        loop.model_figures(CODES_PS, TRIPS, {"mirror_skew_ps": 0.0, "judge_fall_offset_ps": 5.0},
                           0.0, WHOLE)
    with pytest.raises(MeasurementError):
        loop.linear_fine([1000.0, np.nan])


# Fixed stimulus
def test_derived_stimulus_starts_300ps_early_and_aims_at_coarse_16():
    figures = typical_figures()
    derived = loop.derive_stimulus(figures, 600.0)
    start = figures.path_delay_ps(derived.coarse, derived.fine) - derived.skew_ps
    assert (start % 1250.0) - 1250.0 == pytest.approx(-300.0, abs=0.1)
    aim = figures.code_ps(16, 0) + 55.0 - 300.0
    assert abs(figures.code_ps(derived.coarse, 0) - aim) <= 55.0
    assert derived.interval == 3
    assert derived.step_ns < derived.hold_ns


def test_a_slow_early_delay_lengthens_the_interval_and_the_run():
    figures = typical_figures()
    short = loop.derive_stimulus(figures, 600.0)
    long = loop.derive_stimulus(figures, 16000.0)
    assert (short.skew_ps, short.coarse) == (long.skew_ps, long.coarse)
    assert long.interval == 4
    assert long.step_ns > short.step_ns and long.hold_ns - long.step_ns > \
        short.hold_ns - short.step_ns


def test_constants_match_the_recorded_figures():
    recorded = json.loads(loop.RECORDED.read_text())
    for corner, stimulus in loop.STIMULUS.items():
        assert corner in recorded
        assert loop.derive_stimulus(*loop.recorded_corner(corner), loop.RECORDED_RUN[corner],
                                    loop.recorded_fine_step(corner),
                                    loop.RECORDED_START.get(corner)) == stimulus


def test_a_recorded_start_moves_the_skew_by_its_miss():
    figures, early = loop.recorded_corner("tt_27C_1v80")
    aimed = loop.derive_stimulus(figures, early, (372.0, 340.0), 13.0)
    late = loop.derive_stimulus(figures, early, (372.0, 340.0), 13.0, (1000.0, 360.0))
    early_start = loop.derive_stimulus(figures, early, (372.0, 340.0), 13.0, (1000.0, 240.0))
    assert late.skew_ps == pytest.approx(940.0)
    assert early_start.skew_ps == pytest.approx(1060.0)
    wrapped = loop.derive_stimulus(figures, early, (372.0, 340.0), 13.0, (1240.0, 200.0))
    assert wrapped.skew_ps == pytest.approx(90.0)
    assert (late.coarse, late.step_ns) == (aimed.coarse, aimed.step_ns)


def test_step_follows_the_recorded_lock_and_the_stop_the_recorded_relock():
    step, stop = loop.run_times(372.0, 340.0)
    assert step == 12.0 + 372.0 + 40.0 + 160.0
    assert stop == step + 340.0 + 160.0 + 80.0
    later, _ = loop.run_times(400.0, 340.0)
    assert later == step + 28.0
    _, longer = loop.run_times(372.0, 400.0)
    assert longer == stop + 60.0


@pytest.mark.parametrize("lock, relock", [(float("nan"), 340.0), (372.0, 0.0),
                                          (-5.0, 340.0)])
def test_run_times_refuse_a_missing_record(lock, relock):
    with pytest.raises(MeasurementError):
        loop.run_times(lock, relock)


# Decision interval
def test_decision_path_sums_its_four_terms():
    figures = typical_figures()
    path = figures.path_delay_ps(16, 4)
    assert loop.decision_path_ps(figures, path, 700.0) == pytest.approx(
        600.0 + 540.0 + 16 * 110.0 + 32.0 + 1250.0 + 700.0)


@pytest.mark.parametrize("early", [0.0, -300.0, float("nan")])
def test_decision_path_refuses_a_missing_early_delay(early):
    with pytest.raises(MeasurementError):
        loop.decision_path_ps(typical_figures(), 4000.0, early)


@pytest.mark.parametrize("longest, interval", [
    (3000.0, 3), (12500.0, 3), (12501.0, 4), (22500.0, 4), (22501.0, 5), (52500.0, 7),
])
def test_interval_waits_for_the_retimed_sample(longest, interval):
    assert loop.decision_interval(longest) == interval


@pytest.mark.parametrize("longest", [52501.0, 0.0, -5.0, float("nan"), float("inf")])
def test_interval_refuses_paths_it_cannot_hold(longest):
    with pytest.raises(MeasurementError):
        loop.decision_interval(longest)


def test_offset_spread_moves_only_the_detector_figure():
    figures = typical_figures(pd_offset_ps=3.0)
    spread = loop.spread_figures(figures)
    assert spread[0] == figures
    offsets = sorted(variant.pd_offset_ps for variant in spread)
    steps = loop.OFFSET_SPREAD_STEPS
    assert len(offsets) == 2 * steps + 1
    assert offsets[0] == pytest.approx(3.0 - steps * 8.0)
    assert offsets[-1] == pytest.approx(3.0 + steps * 8.0)
    assert np.diff(offsets) == pytest.approx(np.full(2 * steps, 8.0))
    assert all(variant.coarse_delay_ps == figures.coarse_delay_ps for variant in spread)


def test_recorded_corner_needs_figures_and_early_delay(tmp_path):
    record = json.loads(loop.RECORDED.read_text())
    corner = next(iter(record))
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(record))
    figures, early = loop.recorded_corner(corner, path)
    assert early == record[corner]["early_delay_ps"] and early > 0
    assert figures.min_delay_ps == record[corner]["figures"]["min_delay_ps"]
    with pytest.raises(MeasurementError, match="no recorded figures"):
        loop.recorded_corner("xx_0C_0v00", path)
    del record[corner]["early_delay_ps"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="EARLY delay"):
        loop.recorded_corner(corner, path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        loop.recorded_corner(corner, path)


@pytest.mark.parametrize("whole, form", [(["tt_27C_1v80"], "two_runs"),
                                         (["ss_125C_1v71"], "whole_run"), ([], "two_runs")])
def test_run_form_follows_the_configuration(monkeypatch, tmp_path, whole, form):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125C_1v71")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    chosen = []
    monkeypatch.setattr(loop, "whole_run", lambda *args: chosen.append("whole_run") or 0)
    monkeypatch.setattr(loop, "two_runs", lambda *args: chosen.append("two_runs") or 0)
    assert loop.main(["loop", "--whole"] + whole) == 0
    assert chosen == [form]


def test_corner_without_a_stimulus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="no fixed stimulus"):
        loop.main(["loop"])


@pytest.mark.parametrize("fine, preset_fine", [(10, 16), (25, 31), (26, 20), (31, 25)])
def test_short_run_starts_six_fine_steps_off_the_lock(fine, preset_fine):
    stimulus = loop.corner_stimulus("tt_27C_1v80").stimulus()
    short = loop.short_stimulus(stimulus, (16, fine, 1))
    assert (short.preset_coarse, short.preset_fine, short.preset_sel) == (16, preset_fine, 1)
    assert short.skew == stimulus.skew and short.step_time > short.stop
    clkdiv = SCLK_PER_CLKDIV * loop.PERIOD
    assert short.release == loop.SHORT_RELEASE < stimulus.release
    latest_enable = short.release + loop.HOST_WRITES * clkdiv
    assert short.stop >= latest_enable + (loop.SHORT_EDGES + 1) * clkdiv
    assert short.stop == pytest.approx(loop.SHORT_RELEASE + 160e-9)


# Model comparison on a run made by the model itself
RUN_ORIGIN = 100e-9           # s, model time 0 in the run
RUN_EDGES = 80
STEP_EDGE = 40                # last CLKDIV edge before the step
DIVIDER_PS = 100.0            # CLKDIV edge after its SCLK rise
THRESHOLD = (3.0, -1.0)       # rising and falling, ps


def model_run(step_ps, threshold=THRESHOLD, offset_ps=2.0):
    """A tracking run of the model with SCLK delayed by step_ps after STEP_EDGE: its
    clock, loop, and EARLY as sampled at each edge."""
    from model.control import DeskewCtrl
    from model.loop import Loop, Threshold
    from model.runs import offset_skew
    figures = typical_figures()
    skew = offset_skew(figures, 16, 12, 1250.0, offset_ps)
    clock = Clock(1250.0, loop.DUTY, skew)
    ctrl = DeskewCtrl()
    ctrl.load(16, 12, 0, True)
    run = Loop(figures, clock.with_step(8 * STEP_EDGE + 5, step_ps), ctrl, codes=(16, 12, 0),
               threshold=Threshold(*threshold))
    early = []
    for _ in range(RUN_EDGES):
        run.step(update_en=1)
        early.append(run.early)
    return clock, run, early


def piecewise(points, grid):
    times, values = zip(*sorted(points))
    return np.interp(grid, times, values)


def write_run(folder, run, early):
    """edges.txt, trace.txt and ramp.txt of the model's run, edges placed exactly."""
    from model.loop import clk0_pulse
    seconds = lambda ps: RUN_ORIGIN + ps * 1e-12
    cycles = range(-4, 8 * RUN_EDGES + 8)
    sclk = [seconds(run.clock.sclk_rise(cycle)) for cycle in cycles]
    clk0 = [seconds(clk0_pulse(run.figures, run.clock, run.path, cycle)[0]) for cycle in cycles]
    clkdiv = [seconds(run.clock.sclk_rise(8 * edge) + DIVIDER_PS) for edge in range(RUN_EDGES)]

    def square(rises):
        points = []
        for rise in rises:
            points += [(rise - 1e-12, 0.0), (rise + 1e-12, VDD), (rise + 400e-12, VDD),
                       (rise + 402e-12, 0.0)]
        return points

    waves = [square(sclk), square(clk0), square(clkdiv)]
    grid = np.unique(np.concatenate([[time for time, _ in wave] for wave in waves]))
    columns = []
    for wave in waves:
        columns += [grid, piecewise(wave, grid)]
    columns += [grid, np.zeros(grid.size)]
    np.savetxt(folder / "edges.txt", np.column_stack(columns))

    def steps(changes, stop):
        rows = []
        for (start, value), (end, _) in zip(changes, changes[1:] + [(stop, None)]):
            rows += [(start, value), (end - 1e-12, value)]
        return rows

    stop = clkdiv[-1] + 20e-9
    codes = [(0.0, (16, 12, 0))] + [(time + 0.5e-9, (record.coarse, record.fine, record.sel))
                                    for time, record in zip(clkdiv, run.records)]
    trace = []
    for instant, (coarse, fine, sel) in steps(codes, stop):
        trace.append([instant, coarse, instant, fine, instant, sel, instant, 1.0,
                      instant, 0.0, instant, 0.0, instant, 8.0])
    np.savetxt(folder / "trace.txt", np.array(trace))
    readings = [(0.0, VDD * early[0])] + [(time + 2e-9, VDD * value)
                                         for time, value in zip(clkdiv, early)]
    ramp = np.array(steps(readings, stop))
    np.savetxt(folder / "ramp.txt", np.column_stack([ramp, ramp]))
    return np.array(sclk), np.array(clkdiv)


def comparison(tmp_path, capsys, monkeypatch, step_ps=200.0, threshold=THRESHOLD):
    """The bench's comparison of a model run with a replay stepped by 200 ps."""
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    clock, run, early = model_run(step_ps)
    sclk, clkdiv = write_run(tmp_path, run, early)
    step_time = RUN_ORIGIN + (clock.sclk_rise(8 * STEP_EDGE + 5) - 300.0) * 1e-12
    assert clkdiv[STEP_EDGE] < step_time < clkdiv[STEP_EDGE + 1]
    stimulus = loopdeck.Stimulus(period=loop.PERIOD, duty=loop.DUTY, skew=1e-9,
                                 step_time=step_time, step=loop.STEP, stop=1e-6,
                                 preset_coarse=14, preset_fine=0, interval=3)
    status = {"enable": 80e-9, "relock": clkdiv[STEP_EDGE + 30]}
    assert loop.model_comparison(tmp_path, typical_figures(), stimulus, status,
                                 list(threshold)) == 0
    captured = capsys.readouterr()
    return dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


def test_model_comparison_of_the_model_own_run_is_exact(tmp_path, capsys, monkeypatch):
    printed, notes = comparison(tmp_path, capsys, monkeypatch)
    assert float(printed["step_offset_ps"]) == pytest.approx(
        model_run(200.0)[1].records[STEP_EDGE].error_ps, abs=0.1)
    assert float(printed["model_error_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(printed["model_error_max_ps"]) == pytest.approx(0.0, abs=1e-9)
    assert int(printed["model_edges_compared"]) == 31
    assert "model_parting_edge" not in printed and "part" not in notes
    # enable at 80 ns, reset released at 12 ns, the model's lock 43 edges later
    assert float(printed["model_lock_ns"]) == pytest.approx(68.0 + 430.0, abs=0.5)


def test_model_comparison_parts_where_the_run_steps_further(tmp_path, capsys, monkeypatch):
    """The replay steps by 200 ps and the run by 300 ps, so the walks part."""
    printed, notes = comparison(tmp_path, capsys, monkeypatch, step_ps=300.0)
    assert float(printed["model_error_max_ps"]) > 50.0
    assert float(printed["model_error_pct"]) > 2.0
    assert 1 <= int(printed["model_parting_edge"]) <= 30 and "part" in notes


def test_model_comparison_needs_the_trace_and_the_threshold(tmp_path, capsys, monkeypatch):
    comparison(tmp_path, capsys, monkeypatch)
    stimulus = loopdeck.Stimulus(period=loop.PERIOD, duty=loop.DUTY, skew=1e-9,
                                 step_time=RUN_ORIGIN + 400e-9, step=loop.STEP, stop=1e-6,
                                 preset_coarse=14, preset_fine=0, interval=3)
    status = {"enable": 80e-9, "relock": RUN_ORIGIN + 700e-9}
    with pytest.raises(MeasurementError, match="threshold"):
        loop.model_comparison(tmp_path, typical_figures(), stimulus, status, None)
    (tmp_path / "trace.txt").write_text("garbled\n")
    with pytest.raises(MeasurementError):
        loop.model_comparison(tmp_path, typical_figures(), stimulus, status, list(THRESHOLD))


@pytest.mark.parametrize("delayed, cycle", [(0, 1), (3, -2), (8, -7)])
def test_first_delayed_cycle_counts_the_rises_after_the_step(delayed, cycle):
    sclk = 1.25e-9 * np.arange(40)
    trigger = sclk[30]
    step_time = trigger - (delayed - 0.5) * 1.25e-9 if delayed else trigger + 0.1e-9
    assert loop.first_delayed_cycle(sclk, step_time, trigger) == cycle


def test_parting_edge_finds_the_first_difference():
    model = [(16, 12), (16, 13), (16, 14)]
    assert loop.parting_edge(model, model) is None
    assert loop.parting_edge(model, [(16, 12), (16, 12), (16, 14)]) == 1
    assert loop.parting_edge([(16, 11)] + model[1:], model) == 0


# Settling top
def test_settling_top_puts_the_stand_ins_in_place(tmp_path):
    text = loopdeck.settling_top(tmp_path / "top.spice", "* stand-ins\n").read_text()
    assert text.startswith("* stand-ins\n")
    assert "coarse_out VDD VSS coarse_standin\n" in text and " coarse_line\n" not in text
    assert "sclk_div CLKDIV phase VDD VSS divider_standin\n" in text and " divider\n" not in text
    assert "VDD VSS early_retimer\n" in text
    assert "fine_out VDD VSS fine_standin\n" in text and " fine_line\n" not in text
    assert "VDD VSS phase_detector\n" in text and "VDD VSS receiver\n" in text


@pytest.mark.parametrize("coarse, fine, drivers", [(False, False, 65), (True, False, 33),
                                                   (False, True, 33), (True, True, 1)])
def test_stand_in_lines_read_their_codes_without_kit_drivers(coarse, fine, drivers):
    lines = loopdeck._code_drivers(coarse, fine)
    assert len(lines) == 65
    assert sum(line.startswith("Xdrv_") for line in lines) == drivers
    assert any(line.startswith("Xdrv_sel ") for line in lines)
    assert ("Bdrv_f7 f7 0 V={vdd}-v(f7_n)" in lines) is fine
    assert ("Bdrv_c7 c7 0 V={vdd}-v(c7_n)" in lines) is coarse


def test_settling_top_refuses_a_top_without_the_instances(tmp_path):
    top = tmp_path / "old_top.spice"
    top.write_text(loopdeck.TOP.read_text().replace("VDD VSS divider\n", "VDD VSS divider2\n"))
    with pytest.raises(SimulationError):
        loopdeck.settling_top(tmp_path / "top.spice", "", top=top)


# Stand-ins checked in the loop deck
FINE_SWEEP = 700.0 + 8.0 * np.arange(32) + 0.5 * (np.arange(32) % 2)


@pytest.mark.parametrize("start, lock, late, shift", [(16, 10, 45.0, 45.0 - 48.0 - 2.0),
                                                      (4, 10, -45.0, -45.0 + 48.0 - 2.0)])
def test_standin_loop_error_takes_off_the_fine_steps_of_the_start(start, lock, late, shift):
    error = loop.standin_loop_error(late, FINE_SWEEP, start, lock, 2.0)
    assert error == pytest.approx(shift)


@pytest.mark.parametrize("fine, late, offset", [(FINE_SWEEP[:31], 45.0, 2.0),
                                                (np.append(FINE_SWEEP[:31], np.nan), 45.0, 2.0),
                                                (FINE_SWEEP, float("nan"), 2.0),
                                                (FINE_SWEEP, 45.0, float("inf"))])
def test_standin_loop_error_refuses_garbled_inputs(fine, late, offset):
    with pytest.raises(MeasurementError):
        loop.standin_loop_error(late, fine, 16, 10, offset)


# Held-code ramp
def ramp_stimulus(ramp=18e-12):
    return loopdeck.Stimulus(period=loop.PERIOD, duty=loop.DUTY, skew=1e-9, step_time=500e-9,
                             step=loop.STEP, stop=900e-9, preset_coarse=14, preset_fine=0,
                             hold_time=700e-9, ramp=ramp)


def test_ramp_delay_steps_up_then_falls_and_rises_at_its_rate(tmp_path):
    from benches import spicetools
    stimulus = ramp_stimulus()
    top, fall, bottom, rise, end = loopdeck.ramp_times(stimulus)
    deck = "\n".join(["* ramp", f"Bdelay delay 0 V=1e12*{loopdeck.ramp_delay(stimulus)}",
                      "Rdelay delay 0 1k", ".control", f"tran 0.1n {end:.4e}",
                      "wrdata ramp.txt v(delay)", "quit", ".endc", ".end", ""])
    spicetools.run_ngspice(deck, tmp_path, "ramp")
    wave = spicetools.read_wrdata(tmp_path / "ramp.txt", ["delay"])
    at = dict(zip(["before", "top", "bottom", "end"], spicetools.levels_at(
        wave["time"], wave["delay"], [top - 1e-9, fall - 5e-9, bottom, end])))
    assert at["before"] == pytest.approx(0.0, abs=0.01)
    assert at["top"] == pytest.approx(18.0, abs=0.01)
    assert at["bottom"] == pytest.approx(-18.0, abs=0.15)
    assert at["end"] == pytest.approx(18.0, abs=0.05)
    sweep = (wave["time"] > fall) & (wave["time"] < rise + 3e-9)
    slope = np.diff(wave["delay"][sweep]) / np.diff(wave["time"][sweep]) * loop.PERIOD
    assert np.max(np.abs(slope)) <= 0.5 + 1e-6
    first, second = spicetools.levels_at(wave["time"], wave["delay"], [fall + 5e-9, fall + 25e-9])
    assert (second - first) / 16 == pytest.approx(-0.5, abs=1e-3)


def test_ramp_follows_the_hold_and_refuses_a_missing_one():
    stimulus = ramp_stimulus()
    top, fall, bottom, rise, end = loopdeck.ramp_times(stimulus)
    leg = 2 * 18e-12 / 0.5e-12 * loop.PERIOD
    assert top == pytest.approx(720e-9) and fall == pytest.approx(730e-9)
    assert bottom - fall == pytest.approx(leg) and rise - bottom == pytest.approx(leg)
    with pytest.raises(ValueError):
        loopdeck.ramp_times(ramp_stimulus(ramp=0.0))


def test_settling_stimulus_ends_after_its_ramp_and_the_short_run_has_none():
    corner = loop.corner_stimulus("tt_27C_1v80")
    stimulus = corner.stimulus()
    assert stimulus.hold_time == pytest.approx(corner.hold_ns * 1e-9)
    assert stimulus.stop == pytest.approx(loopdeck.ramp_times(stimulus)[-1])
    short = loop.short_stimulus(stimulus, (16, 10, 0))
    assert short.hold_time is None and short.ramp == 0.0


# Static error from the block jobs
def done(value):
    return loop._done(value)


def failed(error):
    future = loop.concurrent.futures.Future()
    future.set_exception(error)
    return future


def static_jobs(shift=None):
    shift = done({"slow_ps": 4.0, "fast_ps": -3.0}) if shift is None else shift
    copies = np.zeros(loop.phase_detector.COPIES)
    copies[7] = 6.5
    return {"shift": shift, "mismatch": done(copies), "detector": done(0.5)}


def test_static_figures_print_each_term_and_the_bound(capsys):
    status = {"offsets": np.array([-4.0, 8.0, -4.0, 8.0]), "codes": (16, 18, 0)}
    fine = 8.0 * np.arange(32)
    loop.static_figures(status, [3.0, -1.0], fine, static_jobs())
    printed = {key: float(value) for key, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["static_mean_ps"] == pytest.approx(2.0)
    assert printed["static_edge_shift_ps"] == pytest.approx(4.0)
    assert printed["static_half_dither_ps"] == pytest.approx(6.0)
    assert printed["static_mismatch_ps"] == pytest.approx(6.0)
    assert printed["static_error_ps"] == pytest.approx(6.0 + 6.0 + 6.0)
    assert printed["static_error_bound_ps"] == pytest.approx(7.0 + 8.0 + 6.0)


def test_static_figures_without_the_edge_shift_print_nothing(capsys):
    status = {"offsets": np.array([-4.0, 8.0]), "codes": (16, 18, 0)}
    jobs = static_jobs(failed(MeasurementError("no sclk_edge_shift")))
    loop.static_figures(status, [3.0, -1.0], 8.0 * np.arange(32), jobs)
    captured = capsys.readouterr()
    assert captured.out == "detector_mismatch_ps = 6\n" and "no static error" in captured.err


def test_edge_shift_calls_the_path_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.path, "sclk_edge_shift",
                        lambda folder, vdd: {"slow_ps": vdd, "fast_ps": -vdd})
    assert loop.edge_shift(tmp_path, 1.8) == {"slow_ps": 1.8, "fast_ps": -1.8}


# Fit in the loop deck
@pytest.mark.parametrize("real, standin, moved", [(-9.7, -4.9, -4.8), (-4.9, -9.7, 4.8)])
def test_corrected_bases_move_both_lines_by_the_loop_deck_error(real, standin, moved):
    rise, fall = loop.corrected_bases((569.5, 705.4), real, standin)
    assert rise == pytest.approx(569.5 + moved) and fall == pytest.approx(705.4 + moved)


def test_corrected_bases_refuse_a_missing_offset():
    with pytest.raises(MeasurementError):
        loop.corrected_bases((569.5, 705.4), float("nan"), -4.9)


def test_fixed_code_deck_holds_the_codes_and_drives_them_as_the_loop_does(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    stimulus = loop.corner_stimulus("tt_27C_1v80").stimulus()
    text = loopdeck.fixed_code_deck("t", stimulus, (16, 8, 1), standin_line=True)
    assert "Vc15_n c15_n 0 0\n" in text and "Vc16_n c16_n 0 {vdd}\n" in text
    assert "Vf7_n f7_n 0 0\n" in text and "Vf8_n f8_n 0 {vdd}\n" in text
    assert "Vsel_n sel_n 0 0\n" in text and "Xdrv_sel " in text and "Xdrv_c0 " not in text
    assert "Alogic" not in text
    real = loopdeck.fixed_code_deck("t", stimulus, (16, 8, 0))
    assert "Xdrv_f0 " in real and "Vsel_n sel_n 0 {vdd}\n" in real


# -----------------------------------------------------------------------------
# Whole-form configuration
# -----------------------------------------------------------------------------
WHOLE_SOURCE = """include = "signoff/kei_deskew.limits.toml"

[[bench]]
name    = "loop"
command = "python3 -m benches.loop loop"
minutes = 100

[[bench]]
name    = "path"
command = "python3 -m benches.path"
minutes = 20

[[spec]]
name   = "loop_division"
figure = "loop.division_errors"
max    = 0

[[spec]]
name   = "loop_short_start"
figure = "loop.short_start_steps"
min    = 3

[[spec]]
name   = "standin_fit"
figure = "loop.standin_error_ps"
max    = 5

[[spec]]
name   = "standin_loop_fit"
figure = "loop.standin_loop_error_ps"
max    = 5
"""


def test_whole_config_drops_the_two_run_rows():
    text = loop.whole_config(WHOLE_SOURCE, ["tt_27C_1v80", "ff_m40C_1v89"])
    assert 'command = "python3 -m benches.loop loop --whole tt_27C_1v80 ff_m40C_1v89"' in text
    assert "standin" not in text and "short_start" not in text
    assert 'name   = "loop_division"' in text
    assert "minutes = 200" in text and "minutes = 20\n" in text


def test_whole_config_keeps_the_late_step():
    text = loop.whole_config(WHOLE_SOURCE, ["ss_125C_1v71"], " --late-step")
    assert '"python3 -m benches.loop loop --late-step --whole ss_125C_1v71"' in text


@pytest.mark.parametrize("source, corners", [
    (WHOLE_SOURCE, []),
    (WHOLE_SOURCE.replace("benches.loop loop", "benches.other"), ["tt_27C_1v80"]),
    (WHOLE_SOURCE + '\n[[bench]]\ncommand = "python3 -m benches.loop loop"\n', ["tt_27C_1v80"]),
    (WHOLE_SOURCE.replace('"standin_fit"', '"standin_check"'), ["tt_27C_1v80"]),
])
def test_whole_config_refuses_what_it_cannot_copy(source, corners):
    with pytest.raises(ValueError):
        loop.whole_config(source, corners)

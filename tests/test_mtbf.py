# -----------------------------------------------------------------------------
# test_mtbf.py    known answers for the synchroniser MTBF bench
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import mtbf
from benches.spicetools import MeasurementError

VDD       = 1.8
TAU       = 40e-12
INTERCEPT = -1.1e-9
STEP      = 1e-12


def law(deltas, tau=TAU, intercept=INTERCEPT):
    return intercept - tau * np.log(deltas)


# -----------------------------------------------------------------------------
# Resolution fit and window
# -----------------------------------------------------------------------------

def test_fit_recovers_tau_and_intercept():
    deltas = np.logspace(-15, -11, 13)
    tau, intercept, residual = mtbf.fit_resolution(deltas, law(deltas), 1e-15, 1e-12)
    assert tau == pytest.approx(TAU, rel=1e-6)
    assert intercept == pytest.approx(INTERCEPT, rel=1e-6)
    assert residual < 1e-15


def test_fit_tells_double_tau():
    deltas = np.logspace(-14, -12, 7)
    tau, _, _ = mtbf.fit_resolution(deltas, law(deltas, 2 * TAU))
    assert tau == pytest.approx(2 * TAU, rel=1e-6)


def test_fit_ignores_points_outside_its_range():
    deltas = np.logspace(-16, -10, 19)
    delays = law(deltas)
    delays[deltas > 1e-12] = 300e-12
    delays[deltas < 1e-14] = 900e-12
    tau, _, _ = mtbf.fit_resolution(deltas, delays)
    assert tau == pytest.approx(TAU, rel=1e-6)


def test_fit_rejects_a_delay_that_falls_toward_balance():
    deltas = np.logspace(-14, -12, 7)
    with pytest.raises(MeasurementError):
        mtbf.fit_resolution(deltas, INTERCEPT + TAU * np.log(deltas))


def test_fit_needs_four_points():
    deltas = np.array([1e-14, 1e-13, 1e-12])
    with pytest.raises(MeasurementError):
        mtbf.fit_resolution(deltas, law(deltas))


def test_fit_rejects_unequal_lengths():
    with pytest.raises(MeasurementError):
        mtbf.fit_resolution(np.logspace(-14, -12, 5), np.ones(4))


def test_window_is_both_sides_of_the_nominal_crossing():
    nominal = 250e-12
    crossing = math.exp((INTERCEPT - nominal) / TAU)
    assert mtbf.window(TAU, INTERCEPT, nominal) == pytest.approx(2 * crossing)
    assert law(np.array([crossing]))[0] == pytest.approx(nominal)


def test_window_needs_positive_tau():
    with pytest.raises(MeasurementError):
        mtbf.window(-TAU, INTERCEPT, 250e-12)


# -----------------------------------------------------------------------------
# MTBF arithmetic
# -----------------------------------------------------------------------------

def test_mtbf_known_answer():
    # exp(46.0517) = 1e20, over 1e-11 s x 100 MHz x 1 MHz = 1e3, is 1e17 s
    resolution = TAU * 20 * math.log(10)
    years = mtbf.mtbf_years(resolution, TAU, 1e-11, 100e6, 1e6)
    assert years == pytest.approx(17 - math.log10(365.25 * 86400), abs=1e-9)


def test_mtbf_grows_with_resolution_and_falls_with_rates():
    base = mtbf.mtbf_years(5e-9, TAU, 1e-11, 100e6, 1e6)
    assert mtbf.mtbf_years(5e-9 + TAU, TAU, 1e-11, 100e6, 1e6) - base == pytest.approx(
        1 / math.log(10))
    assert mtbf.mtbf_years(5e-9, TAU, 1e-11, 40e6, 1e6) - base == pytest.approx(
        math.log10(2.5))
    assert mtbf.mtbf_years(5e-9, TAU, 1e-11, 100e6, 2e6) < base


def test_mtbf_rejects_zero_rate():
    with pytest.raises(MeasurementError):
        mtbf.mtbf_years(5e-9, TAU, 1e-11, 100e6, 0)


def fit(tau, window, nominal, setup):
    return {"tau": tau, "window": window, "nominal": nominal, "setup": setup}


def test_table_takes_the_worse_edge_in_either_order():
    slow, fast = fit(50e-12, 1e-11, 300e-12, 60e-12), fit(30e-12, 1e-11, 250e-12, 40e-12)
    for first, second in ((slow, fast), (fast, slow)):
        fits = {("update", "rise"): first, ("update", "fall"): second,
                ("judge", "rise"): first, ("judge", "fall"): second,
                ("early", "rise"): first, ("early", "fall"): second,
                ("retimer", "rise"): second, ("retimer", "fall"): first,
                ("reset", "release"): slow}
        rows = mtbf.mtbf_table(fits)
        resolution, years = rows["update_en_100"]
        assert resolution == pytest.approx(10e-9 - 300e-12 - 60e-12)
        assert years == pytest.approx(mtbf.mtbf_years(resolution, 50e-12, 1e-11, 100e6, 1e6))
        resolution, years = rows["judge_40"]
        assert resolution == pytest.approx(mtbf.FLOW_SLACK["judge"] + 15e-9)
        assert years == pytest.approx(mtbf.chain_years([(resolution, 50e-12, 1e-11)], 40e6))

        # Retimer from its enabled rise, six REF periods, to early_s's setup window
        resolution, years = rows["early_100"]
        assert resolution == pytest.approx(7.5e-9 - 300e-12 - 60e-12)
        assert years == pytest.approx(mtbf.chain_years(
            [(resolution, 50e-12, 1e-11), (mtbf.FLOW_SLACK["early"], 50e-12, 1e-11)], 100e6))


# -----------------------------------------------------------------------------
# Chains
# -----------------------------------------------------------------------------

def test_chain_of_one_flop_with_a_rate_is_the_single_flop_figure():
    assert mtbf.chain_years([(5e-9, TAU, 1e-11)], 100e6, 1e6) == pytest.approx(
        mtbf.mtbf_years(5e-9, TAU, 1e-11, 100e6, 1e6))


def test_chain_at_the_boundary_fails_exp_minus_t_over_tau_of_samples():
    # 43 tau at 100 MHz is about 1,500 years
    years = mtbf.chain_years([(43 * TAU, TAU, 1e-11)], 100e6)
    assert years == pytest.approx((43 / math.log(10)) - 8 - math.log10(mtbf.YEAR))
    assert 3.0 < years < 3.3


def test_second_flop_adds_its_own_resolution_over_the_first_flop_spread():
    one = mtbf.chain_years([(2e-9, TAU, 1e-11)], 100e6)
    two = mtbf.chain_years([(2e-9, TAU, 1e-11), (1e-9, 2 * TAU, 2e-11)], 100e6)
    gained = (1e-9 / (2 * TAU) - math.log(2e-11 / TAU)) / math.log(10)
    assert two - one == pytest.approx(gained)
    # A second flop never makes the chain worse
    assert mtbf.chain_years([(2e-9, TAU, 1e-11), (0.0, TAU, 1.0)], 100e6) == pytest.approx(one)


def test_chain_refuses_an_empty_or_garbled_chain():
    with pytest.raises(MeasurementError):
        mtbf.chain_years([], 100e6)
    with pytest.raises(MeasurementError):
        mtbf.chain_years([(2e-9, -TAU, 1e-11)], 100e6)
    with pytest.raises(MeasurementError):
        mtbf.chain_years([(math.nan, TAU, 1e-11)], 100e6)
    with pytest.raises(MeasurementError):
        mtbf.chain_years([(2e-9, TAU, 1e-11)], 100e6, 0.0)


# -----------------------------------------------------------------------------
# Bracket and setup
# -----------------------------------------------------------------------------

def test_narrow_finds_the_first_miss():
    offsets = [-3e-12, -1e-12, 1e-12, 3e-12]
    assert mtbf.narrow(offsets, [True, True, False, False]) == (-1e-12, 1e-12)
    assert mtbf.narrow(offsets, [True, False, True, False]) == (-3e-12, -1e-12)


def test_narrow_rejects_a_span_without_the_balance():
    offsets = [-3e-12, -1e-12, 1e-12]
    with pytest.raises(MeasurementError):
        mtbf.narrow(offsets, [True, True, True])
    with pytest.raises(MeasurementError):
        mtbf.narrow(offsets, [False, False, False])
    with pytest.raises(MeasurementError):
        mtbf.narrow(offsets[::-1], [True, False, False])


def test_setup_time_interpolates_in_any_order():
    pins = np.array([-100e-12, -60e-12, -40e-12, -20e-12])     # pin less clock
    delays = np.array([250e-12, 260e-12, 280e-12, 330e-12])
    expected = 45e-12                                           # 275 ps at -45 ps
    assert mtbf.setup_time(pins, delays, 250e-12) == pytest.approx(expected)
    order = [2, 0, 3, 1]
    assert mtbf.setup_time(pins[order], delays[order], 250e-12) == pytest.approx(expected)


def test_setup_time_needs_a_crossing():
    with pytest.raises(MeasurementError):
        mtbf.setup_time([-100e-12, -50e-12], [250e-12, 260e-12], 250e-12)


# -----------------------------------------------------------------------------
# Copies from waveforms
# -----------------------------------------------------------------------------

def ramp(time, at, rising=True, edge=40e-12):
    share = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def copy_waves(mode, captured, clock_to_q=300e-12, pin_offset=-50e-12):
    time = np.arange(0, mtbf.SAMPLE + mtbf.RESOLVE, STEP)
    clock_at = mtbf.SAMPLE + 80e-12
    clk = np.where(time < mtbf.SAMPLE - 0.6e-9, ramp(time, 0.2e-9), ramp(time, clock_at))
    falling = mode == "fall"
    pin = ramp(time, clock_at + pin_offset, rising=not falling)
    if captured:
        q = ramp(time, clock_at + clock_to_q, rising=not falling)
    else:
        q = np.full_like(time, VDD if falling else 0.0)
    return time, clk, pin, q


@pytest.mark.parametrize("mode", ["rise", "fall", "release"])
def test_outcome_of_a_capture(mode):
    result = mtbf.outcome(*copy_waves(mode, True), mode, VDD)
    assert result[0]
    assert result[1] == pytest.approx(300e-12, abs=1e-13)
    assert result[2] == pytest.approx(-50e-12, abs=1e-13)


def test_outcome_of_a_miss():
    captured, delay, pin = mtbf.outcome(*copy_waves("rise", False, pin_offset=30e-12), "rise", VDD)
    assert not captured and math.isnan(delay)
    assert pin == pytest.approx(30e-12, abs=1e-13)


def test_outcome_rejects_a_wrong_starting_state():
    time, clk, pin, q = copy_waves("rise", True)
    with pytest.raises(MeasurementError):
        mtbf.outcome(time, clk, pin, VDD - q, "rise", VDD)


def test_outcome_rejects_a_swapped_edge():
    time, clk, pin, q = copy_waves("rise", True)
    with pytest.raises(MeasurementError):
        mtbf.outcome(time, clk, pin, q, "fall", VDD)


def write_copies(path, waves):
    columns = []
    for time, clk, pin, q in waves:
        columns += [time, clk, time, pin, time, q]
    np.savetxt(path, np.column_stack(columns))


def test_read_copies_from_simulator_output(tmp_path):
    path = tmp_path / "copies.txt"
    write_copies(path, [copy_waves("rise", True), copy_waves("rise", False, pin_offset=20e-12)])
    results = mtbf.read_copies(path, 2, "rise", VDD)
    assert [result[0] for result in results] == [True, False]


def test_read_copies_fails_on_missing_output(tmp_path):
    with pytest.raises(MeasurementError):
        mtbf.read_copies(tmp_path / "absent.txt", 2, "rise", VDD)


def test_read_copies_fails_on_garbled_output(tmp_path):
    path = tmp_path / "copies.txt"
    path.write_text("0 0.1 x\nno numbers here\n")
    with pytest.raises(MeasurementError):
        mtbf.read_copies(path, 1, "rise", VDD)


def test_read_copies_fails_on_a_missing_copy(tmp_path):
    path = tmp_path / "copies.txt"
    write_copies(path, [copy_waves("rise", True)])
    with pytest.raises(MeasurementError):
        mtbf.read_copies(path, 2, "rise", VDD)


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

PORTS = {"sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def test_instance_ties_unused_inputs_low():
    line = mtbf.instance("load0", "nand2_1", {"A": "q"}, PORTS)
    assert line == "Xload0 q VSS VSS VSS VDD VDD load0_y sky130_fd_sc_hd__nand2_1"


def test_instance_rejects_an_unknown_pin_or_cell():
    with pytest.raises(MeasurementError):
        mtbf.instance("load0", "nand2_1", {"D": "q"}, PORTS)
    with pytest.raises(MeasurementError):
        mtbf.instance("load0", "nand9_1", {"A": "q"}, PORTS)


def test_data_source_directions():
    assert mtbf.data_source("rise", 0).startswith("0.5*(1+tanh(")
    assert mtbf.data_source("fall", 0).startswith("(1-0.5*(1+tanh(")
    with pytest.raises(ValueError):
        mtbf.data_source("sideways", 0)


def test_configuration_appends_the_bench(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('include = "limits.toml"\n')
    text = mtbf.configuration(base)
    assert text.startswith('include = "limits.toml"\n')
    assert 'name    = "mtbf"' in text and 'command = "python3 -m benches.mtbf run"' in text


def test_fit_keeps_points_a_rounding_error_off_its_ends():
    deltas = np.array([1e-14, 4.6e-14, 2.2e-13, 1e-12]) * np.array([1 - 1e-12, 1, 1, 1 + 1e-12])
    tau, _, _ = mtbf.fit_resolution(deltas, law(deltas))
    assert tau == pytest.approx(TAU, rel=1e-6)

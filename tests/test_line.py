# -----------------------------------------------------------------------------
# test_line.py    known answers for the line bench measures
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import line
from benches.spicetools import MeasurementError

# Coarse line of 110 ps units and a fine line of 8 ps steps
COARSE = 540.0 + 110.0 * np.arange(32)
FINE = 540.0 + 8.0 * np.arange(32)


# -----------------------------------------------------------------------------
# Edge pairing
# -----------------------------------------------------------------------------

def test_edge_delays_pair_each_slot():
    reference = np.array([1e-9, 11e-9, 21e-9])
    output = np.array([1.6e-9, 11.7e-9, 21.9e-9])
    delays = line.edge_delays(reference, output, [0.5e-9, 10.5e-9, 20.5e-9],
                              [10.5e-9, 20.5e-9, 30.5e-9])
    assert delays == pytest.approx([0.6e-9, 0.7e-9, 0.9e-9])


def test_edge_delays_ignore_output_before_reference():
    reference = np.array([1e-9])
    output = np.array([0.8e-9, 1.5e-9])
    assert line.edge_delays(reference, output, [0.5e-9], [10e-9]) == pytest.approx([0.5e-9])


def test_edge_delays_output_past_the_slot_raises():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([3e-9]), [0.5e-9], [2.5e-9])


def test_edge_delays_missing_output_raises():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([]), [0.5e-9], [10e-9])


def test_edge_delays_extra_output_raises():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([1.2e-9, 1.3e-9]), [0.5e-9], [10e-9])


def test_edge_delays_require_the_pulse_to_end_in_its_slot():
    reference = np.array([1e-9, 11e-9])
    output = np.array([1.6e-9, 11.7e-9])
    falls = np.array([2.1e-9, 12.2e-9])
    starts, stops = [0.5e-9, 10.5e-9], [10.5e-9, 20.5e-9]
    assert line.edge_delays(reference, output, starts, stops, falls) == pytest.approx([0.6e-9, 0.7e-9])
    with pytest.raises(MeasurementError):
        line.edge_delays(reference, output, starts, stops, np.array([2.1e-9, 20.6e-9]))
    with pytest.raises(MeasurementError):
        line.edge_delays(reference, output, starts, stops, np.array([2.1e-9]))


def test_edge_delays_fall_before_the_output_rise_does_not_count():
    reference = np.array([1e-9])
    with pytest.raises(MeasurementError):
        line.edge_delays(reference, np.array([1.6e-9]), [0.5e-9], [10e-9], np.array([1.2e-9]))


def test_edge_delays_unequal_slots_raise():
    with pytest.raises(MeasurementError):
        line.edge_delays(np.array([1e-9]), np.array([1.2e-9]), [0.5e-9], [])


# -----------------------------------------------------------------------------
# Steps and ranges
# -----------------------------------------------------------------------------

def test_largest_step_finds_the_odd_step():
    delays = FINE.copy()
    delays[20:] += 12.0
    assert line.largest_step(delays) == pytest.approx(20.0)
    assert line.largest_step(delays[::-1]) == pytest.approx(20.0)


def test_mean_step_and_sign():
    assert line.mean_step(COARSE) == pytest.approx(110.0)
    assert line.mean_step(COARSE[::-1]) == pytest.approx(-110.0)


def test_fine_range_over_coarse_known_answer():
    coarse = COARSE.copy()
    coarse[10:] += 20.0
    # 248 ps of fine range against a largest coarse step of 130 ps
    assert line.fine_range_over_coarse([FINE], coarse) == pytest.approx(248.0 / 130.0)


def test_fine_range_takes_the_smaller_sweep_in_either_order():
    short = 540.0 + 4.0 * np.arange(32)
    assert line.fine_range_over_coarse([FINE, short], COARSE) == pytest.approx(124.0 / 110.0)
    assert line.fine_range_over_coarse([short, FINE], COARSE) == pytest.approx(124.0 / 110.0)


def test_fine_range_reversed_line_is_negative():
    assert line.fine_range_over_coarse([FINE[::-1]], COARSE) < 0


def test_fine_range_reversed_coarse_raises():
    with pytest.raises(MeasurementError):
        line.fine_range_over_coarse([FINE], COARSE[::-1])


def test_smallest_shift_finds_the_short_span():
    coarse = COARSE.copy()
    coarse[13:] -= 50.0
    assert line.smallest_shift(coarse, 4) == pytest.approx(390.0)
    assert line.smallest_shift(COARSE, 4) == pytest.approx(440.0)


def test_smallest_shift_reversed_is_negative():
    assert line.smallest_shift(COARSE[::-1], 4) == pytest.approx(-440.0)


def test_code_range_known_answer():
    assert line.code_range(FINE) == pytest.approx(248.0)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("measure", [line.largest_step, line.mean_step, line.code_range,
                                     line.smallest_shift])
@pytest.mark.parametrize("delays", [[], [540.0], [540.0, np.nan, 560.0]])
def test_bad_series_raises(measure, delays):
    with pytest.raises(MeasurementError):
        measure(delays)


def test_missing_fine_sweep_raises():
    with pytest.raises(MeasurementError):
        line.fine_range_over_coarse([], COARSE)


def test_short_coarse_series_raises():
    with pytest.raises(MeasurementError):
        line.smallest_shift(COARSE[:4], 4)


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def test_schedule_covers_every_code():
    assert line.schedule("coarse")[1:] == list(range(32))
    assert line.schedule("fine")[1:] == list(range(32))
    assert line.schedule("fine", full=False)[1:] == [0, 31]
    with pytest.raises(ValueError):
        line.schedule("medium")


def test_slots_follow_each_other_and_grow_with_the_code():
    starts, stops = line.slots("coarse", range(32))
    assert np.all(stops > starts)
    assert starts[1:] == pytest.approx(stops[:-1])
    lengths = stops - starts
    assert np.all(np.diff(lengths) > 0)
    # Every slot holds the slow-corner delay after its rising edge
    slow = line.SLOW * (line.MIN_DELAY + line.COARSE_UNIT * np.arange(32))
    assert np.all(lengths - line.CODE_LEAD - slow > line.PULSE)


def test_leads_wait_for_a_jump_of_many_units_only():
    codes = [0, 0, 31, 30]
    assert line.leads(codes) == pytest.approx([line.CODE_LEAD] * 4)
    jumped = line.leads(codes, jumps=True)
    assert jumped == pytest.approx([line.CODE_LEAD, line.CODE_LEAD,
                                    line.CODE_LEAD + 30 * line.SLOW * line.COARSE_UNIT,
                                    line.CODE_LEAD])
    starts, stops = line.slots("coarse", codes, jumps=True)
    plain_starts, plain_stops = line.slots("coarse", codes)
    assert (stops - starts) - (plain_stops - plain_starts) == pytest.approx(jumped - line.CODE_LEAD)


def test_leads_take_the_first_code_as_set_from_the_operating_point():
    jumped = line.leads([31, 31, 30, 2], jumps=True)
    assert jumped == pytest.approx([line.CODE_LEAD] * 3
                                   + [line.CODE_LEAD + 27 * line.SLOW * line.COARSE_UNIT])


def test_slots_grow_with_the_fine_code_of_a_coarse_sweep():
    codes = [0, 0, 0]
    plain_starts, plain_stops = line.slots("coarse", codes)
    starts, stops = line.slots("coarse", codes, fine=[0, 31, 5])
    extra = (stops - starts) - (plain_stops - plain_starts)
    assert extra == pytest.approx(line.SLOW * line.FINE_UNIT * np.array([0, 31, 5]))
    with pytest.raises(ValueError):
        line.slots("coarse", codes, fine=[0, 31])


def test_common_start_known_answer():
    assert line.common_start(1096.0, 1098.0, 5.0) == pytest.approx(1097.0)


@pytest.mark.parametrize("first, second", [(1096.0, 1110.0), (1096.0, np.nan)])
def test_common_start_disagreement_raises(first, second):
    with pytest.raises(MeasurementError):
        line.common_start(first, second, 5.0)


def test_thermometer_convention():
    assert [line.thermometer(3, bit) for bit in range(5)] == [1, 1, 1, 0, 0]
    assert [line.thermometer(0, bit) for bit in range(3)] == [0, 0, 0]


# -----------------------------------------------------------------------------
# Mismatch header
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("switch, expected", [("0", False), ("1", True)])
def test_mismatch_sample_reads_the_header(tmp_path, monkeypatch, switch, expected):
    header = tmp_path / "header.spice"
    header.write_text(f".param MC_MM_SWITCH={switch}\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert line.mismatch_sample() is expected


def test_missing_header_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(line.tools.SimulationError):
        line.mismatch_sample()


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("monitor", [True, False])
def test_deck_wires_the_path_as_the_top(tmp_path, monkeypatch, monitor):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(line.tools, "kit_cells", lambda: "kit.spice")
    text, starts, stops = line.deck("coarse", line.schedule("coarse"), monitor=monitor)
    cards = {card.split()[0]: card.split() for card in text.splitlines() if card.startswith("X")}
    assert cards["Xadjust"][1] == "cki" and cards["Xadjust"][6] == "ckm"
    assert cards["Xcoarse"][1] == "ckm"
    assert cards["Xmirror"][1:4] == ["fine_out", "CLK0", "dclk0"]
    assert cards["Xrx_fb"][1] == "dclk0"
    assert ("Xmonitor" in cards) is monitor
    assert len(starts) == len(stops) == 33


def test_tap_deck_writes_every_tap_and_the_fine_deck_keeps_unit_0(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(line.tools, "kit_cells", lambda: "kit.spice")
    text, _, _ = line.deck("coarse", line.TAP_SCHEDULE, taps=True)
    written = [card for card in text.splitlines() if card.startswith("wrdata taps.dat")]
    assert len(written) == 1 and written[0].count("v(xcoarse.") == 62
    assert "v(xcoarse.fwd31)" in written[0] and "v(xcoarse.ret1)" in written[0]
    text, _, _ = line.deck("fine", line.schedule("fine"))
    cards = {card.split()[0]: card.split() for card in text.splitlines() if card.startswith("X")}
    # Unit 0 at code 0: return input high, enable low, output into the fine line
    assert cards["Xcoarse"][1:6] == ["ckm", "VDD", "VSS", "coarse_fwd1", "coarse_out"]
    assert cards["Xcoarse"][-1] == "coarse_unit"
    assert cards["Xfine"][1] == "coarse_out"
    with pytest.raises(ValueError):
        line.deck("fine", line.schedule("fine"), taps=True)
    # Without fine codes the coarse deck ties the fine bits low
    text, _, _ = line.deck("coarse", line.TAP_SCHEDULE, taps=True)
    cards = {card.split()[0]: card.split() for card in text.splitlines() if card.startswith("X")}
    assert cards["Xfine"][2:34] == ["VSS"] * 32


def pwl_levels(text, name):
    """Voltages (in units of vdd) of one code source's PWL, in order."""
    cards = text.splitlines()
    start = cards.index(f"V{name} {name}_src VSS PWL(")
    points = []
    for card in cards[start + 1:]:
        if card == "+ )":
            break
        points += card[2:].split()
    return [float(value.strip("{}").split("*")[1]) for value in points[1::2]]


def test_tap_deck_of_a_sample_holds_the_fine_codes(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(line.tools, "kit_cells", lambda: "kit.spice")
    text, starts, stops = line.deck("coarse", line.SAMPLE_SCHEDULE, taps=True,
                                    fine=line.SAMPLE_FINE)
    assert len(starts) == len(stops) == 5
    cards = {card.split()[0]: card.split() for card in text.splitlines() if card.startswith("X")}
    assert cards["Xcoarse"][-1] == "coarse_line"
    assert cards["Xfine"][2:34] == [f"F{bit}" for bit in range(31, -1, -1)]
    # Sources are inverted before their kit inverter. The coarse line starts at
    # code 31 and the fine line at 0, and the fine line alone reaches 31 at the end.
    assert pwl_levels(text, "C31")[0] == 1 and pwl_levels(text, "C30")[0] == 0
    assert pwl_levels(text, "C0")[0] == 0 and pwl_levels(text, "C0")[-1] == 1
    assert pwl_levels(text, "F31") == [1] and pwl_levels(text, "F30")[-1] == 0
    assert pwl_levels(text, "F0")[0] == 1 and pwl_levels(text, "F0")[-1] == 0
    with pytest.raises(ValueError):
        line.deck("fine", line.schedule("fine"), fine=[0] * 33)


# -----------------------------------------------------------------------------
# Crossing levels
# -----------------------------------------------------------------------------

def test_clock_edges_cross_at_half_the_supply_not_half_the_peak():
    # A ramp overshooting to 2.0 V with a 1.8 V supply crosses 0.9 V at 0.45 ns
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = {"time": time, "clki": np.array([0.0, 2.0, 2.0, 0.0])}
    edges = line.clock_edges(wave, ["clki"], 1.8)
    assert edges["clki", "rise"] == pytest.approx([0.45e-9])
    assert edges["clki", "fall"] == pytest.approx([2.55e-9])


def test_clock_edges_of_a_weak_clock_raise():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = {"time": time, "clki": np.array([0.0, 1.5, 0.0])}
    with pytest.raises(MeasurementError):
        line.clock_edges(wave, ["clki"], 1.8)


# -----------------------------------------------------------------------------
# Coarse delays from the taps of one pulse
# -----------------------------------------------------------------------------

# A pulse through every unit: uneven forward and return unit delays, and a
# turnaround that differs between odd and even units
FORWARD_PS = 60.0 + 0.5 * np.arange(31)
BACK_PS = 70.0 - 0.25 * np.arange(31)
TURN = {1: 101.0, 0: 104.0}


def pulse_taps():
    """Input, output, forward and return tap times of the pulse through units 1 to 31."""
    start = 1000.0
    forward = start + np.cumsum(FORWARD_PS)            # forward[k-1]: unit k's input
    back = np.empty(31)
    back[30] = forward[30] + TURN[1]                   # unit 31 turns the long pulse
    for unit in range(30, 0, -1):
        back[unit - 1] = back[unit] + BACK_PS[unit]    # unit k's return output
    end = back[0] + BACK_PS[0]
    return start, end, forward, back


def expected_code(code):
    """Code k: forward through units 0 to k-1, turn at unit k, back through k-1 to 0."""
    return FORWARD_PS[:code].sum() + TURN[code % 2] + BACK_PS[:code].sum()


def test_tap_line_delays_known_answer():
    start, end, forward, back = pulse_taps()
    delays = line.tap_line_delays(start, end, forward, back, TURN[1], TURN[0])
    assert delays == pytest.approx([expected_code(code) for code in range(1, 32)])


def test_tap_line_delays_swapped_turnarounds_move_the_steps():
    start, end, forward, back = pulse_taps()
    right = line.tap_line_delays(start, end, forward, back, TURN[1], TURN[0])
    swapped = line.tap_line_delays(start, end, forward, back, TURN[0], TURN[1])
    assert np.diff(swapped) != pytest.approx(np.diff(right))


@pytest.mark.parametrize("garble", ["swap", "reverse", "nan", "short", "outside"])
def test_tap_line_delays_garbled_taps_raise(garble):
    start, end, forward, back = pulse_taps()
    if garble == "swap":
        forward, back = back, forward
    elif garble == "reverse":
        forward = forward[::-1]
    elif garble == "nan":
        back = back.copy()
        back[7] = np.nan
    elif garble == "short":
        forward = forward[:-1]
    elif garble == "outside":
        end = back[0] - 1.0
    with pytest.raises(MeasurementError):
        line.tap_line_delays(start, end, forward, back, TURN[1], TURN[0])


def test_tap_line_delays_negative_turn_raises():
    start, end, forward, back = pulse_taps()
    with pytest.raises(MeasurementError):
        line.tap_line_delays(start, end, forward, back, -TURN[1], TURN[0])


@pytest.mark.parametrize("rises, falls, first_rises, expected", [
    ([0.5, 2.0], [3.0], True, (2.0, 3.0)),     # the crossing at 0.5 is before the pulse
    ([0.5, 3.5], [2.5], False, (2.5, 3.5)),
])
def test_tap_arrivals_follow_the_node_polarity(rises, falls, first_rises, expected):
    assert line.tap_arrivals(np.array(rises), np.array(falls), 1.0, 4.0,
                             first_rises) == pytest.approx(expected)


def test_tap_arrivals_wrong_polarity_raises():
    # The node falls first, but the rising edge should arrive as a rise
    with pytest.raises(MeasurementError):
        line.tap_arrivals(np.array([3.0]), np.array([2.0]), 1.0, 4.0, True)


@pytest.mark.parametrize("rises, falls", [([], [2.0]), ([2.0, 2.5], [3.0]), ([2.0], [])])
def test_tap_arrivals_missing_or_extra_crossings_raise(rises, falls):
    with pytest.raises(MeasurementError):
        line.tap_arrivals(np.array(rises), np.array(falls), 1.0, 4.0, True)


def test_path_times_in_path_order():
    edges = {("clki", "rise"): np.array([1.0, 11.0]), ("ckm", "rise"): np.array([1.2, 11.2]),
             ("coarse_out", "rise"): np.array([1.9, 11.9]), ("clk0", "rise"): np.array([2.3])}
    assert line.path_times(edges, "rise", 0.5, 10.5) == pytest.approx([1.0, 1.2, 1.9, 2.3])
    with pytest.raises(MeasurementError):
        line.path_times(edges, "rise", 10.5, 20.5)      # no CLK0 edge in the second slot


def test_tap_error_known_answer_either_order():
    base = {"rise": COARSE.copy(), "fall": COARSE + 5.0}
    moved = {"rise": COARSE.copy(), "fall": COARSE + 5.0}
    moved["fall"][12] += 3.5
    moved["rise"][3] -= 2.0
    assert line.tap_error(moved, base) == pytest.approx(3.5)
    assert line.tap_error(base, moved) == pytest.approx(3.5)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_tap_error_garbled_raises(garble):
    base = {"rise": COARSE.copy(), "fall": COARSE.copy()}
    other = {"rise": COARSE.copy(), "fall": COARSE.copy()}
    if garble == "nan":
        other["rise"][4] = np.nan
    else:
        other["fall"] = other["fall"][:-1]
    with pytest.raises(MeasurementError):
        line.tap_error(base, other)


# -----------------------------------------------------------------------------
# Code walk
# -----------------------------------------------------------------------------

def walk_tables(wiring=None):
    """Settled enables of a line whose unit j takes code bit wiring[j]."""
    wiring = list(range(32)) if wiring is None else wiring
    forward = np.zeros((32, 32), dtype=bool)
    turn = np.zeros((32, 32), dtype=bool)
    back = np.ones((32, 32), dtype=bool)
    for code in range(32):
        enabled = np.array([wiring[unit] < code for unit in range(32)])
        forward[code], turn[code] = enabled, ~enabled
    return forward, turn, back


def test_turning_units_of_a_right_line():
    assert line.turning_units(*walk_tables()) == list(range(32))


def test_turning_units_of_two_swapped_enables():
    wiring = list(range(32))
    wiring[13], wiring[14] = 14, 13
    units = line.turning_units(*walk_tables(wiring))
    assert units[14] == 13 and units[13] == 13 and units[15] == 15
    assert units[:13] == list(range(13)) and units[16:] == list(range(16, 32))


@pytest.mark.parametrize("garble", ["all_forward", "no_turn", "early_turn", "return_low", "short"])
def test_turning_units_garbled_walk_raises(garble):
    forward, turn, back = walk_tables()
    if garble == "all_forward":
        forward[31] = True
    elif garble == "no_turn":
        turn[9, 9] = False
    elif garble == "early_turn":
        turn[20, 3] = True
    elif garble == "return_low":
        back[12, 12] = False
    elif garble == "short":
        forward = forward[:31]
    with pytest.raises(MeasurementError):
        line.turning_units(forward, turn, back)


def test_walk_deck_holds_every_code_on_the_line_alone(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    monkeypatch.setattr(line.tools, "kit_cells", lambda: "kit.spice")
    text, starts = line.walk_deck()
    cards = {card.split()[0]: card.split() for card in text.splitlines() if card.startswith("X")}
    assert cards["Xcoarse"][1] == "VSS" and cards["Xcoarse"][-1] == "coarse_line"
    assert starts == pytest.approx(line.WALK_HOLD * np.arange(32))
    assert "v(xcoarse.xu31.en_turn)" in text and "v(xcoarse.ret1)" in text
    assert not any(card.startswith(("Vclk", "Xrx")) for card in text.splitlines())


def test_width_share_known_answer_either_sign():
    widths = -46e-12 - 1.5e-12 * np.arange(32)
    share = line.width_share(widths)
    assert share[0] == 0 and share[-1] == pytest.approx(1.0)
    assert share[10] == pytest.approx(10 / 31)
    assert line.width_share(-widths) == pytest.approx(share)
    assert line.width_share(np.full(32, 3e-12)) == pytest.approx(np.zeros(32))


@pytest.mark.parametrize("widths", [np.zeros(31), np.append(np.zeros(31), np.nan)])
def test_width_share_garbled_raises(widths):
    with pytest.raises(MeasurementError):
        line.width_share(widths)

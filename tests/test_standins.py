# -----------------------------------------------------------------------------
# test_standins.py    stand-in coarse line and divider against known delays
# -----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import spicetools, standins
from benches.spicetools import MeasurementError

VDD = 1.8
RISE_PS = 1000.0 + 130.0 * np.arange(32)
FALL_PS = 990.0 + 129.5 * np.arange(32)

# Test doubles of the kit pieces: a unit in turnaround passes FWD_IN to RET_OUT
DOUBLES = """
.subckt coarse_unit FWD_IN RET_IN EN FWD_OUT RET_OUT VDD VSS
Bpass RET_OUT VSS V = v(FWD_IN,VSS)
Rpass RET_OUT VSS 1meg
Rhigh FWD_OUT VDD 1
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Cgate A VGND 2f
.ends
"""


def select_value(text, code, taps):
    """The stand-in's output in volts at a code and given tap voltages."""
    bits = {f"C{bit}": VDD if bit < code else 0.0 for bit in range(32)}
    values = dict(bits, VDD=VDD, **taps)
    current = 0.0
    for expression in re.findall(r"^Bselect\d+ VSS drive I = (.*)$", text, re.M):
        numeric = re.sub(r"v\((\w+)\)", lambda match: repr(values[match.group(1)]), expression)
        numeric = numeric.replace("{vdd}", repr(VDD))
        current += eval(numeric)
    resistance = float(re.search(r"^Rselect drive VSS (\S+)$", text, re.M).group(1))
    return current * resistance


# Offsets and text
def test_offsets_are_over_code_zero():
    rise, fall = standins.code_offsets(RISE_PS, FALL_PS)
    assert rise[5] == pytest.approx(650.0) and fall[5] == pytest.approx(647.5)


def test_delay_lines_carry_the_offsets_of_their_edge():
    text = standins.coarse_standin(RISE_PS, FALL_PS)
    assert re.search(r"^Trise7 tap VSS rise7 VSS .* TD=910\.000p", text, re.M)
    assert re.search(r"^Tfall7 tap VSS fall7 VSS .* TD=906\.500p", text, re.M)
    assert len(re.findall(r"^T(rise|fall)\d+ ", text, re.M)) == 62


@pytest.mark.parametrize("code", [1, 2, 16, 31])
def test_select_takes_the_rise_line_while_the_previous_code_is_high(code):
    text = standins.coarse_standin(RISE_PS, FALL_PS)
    taps = {"IN": 0.3, **{f"rise{k}": 0.0 for k in range(1, 32)},
            **{f"fall{k}": 0.0 for k in range(1, 32)}}
    taps[f"rise{code}"], taps[f"fall{code}"] = 0.9, 1.5
    gate = "IN" if code == 1 else f"rise{code - 1}"
    taps[gate] = VDD
    assert select_value(text, code, taps) == pytest.approx(0.9)
    taps[gate] = 0.0
    assert select_value(text, code, taps) == pytest.approx(1.5)


def test_code_zero_passes_the_input():
    text = standins.coarse_standin(RISE_PS, FALL_PS)
    taps = {"IN": 1.1, **{f"rise{k}": 0.5 for k in range(1, 32)},
            **{f"fall{k}": 0.5 for k in range(1, 32)}}
    assert select_value(text, 0, taps) == pytest.approx(1.1)


@pytest.mark.parametrize("rise, fall", [(RISE_PS[:31], FALL_PS[:31]),
                                        (RISE_PS, np.append(FALL_PS[:31], np.nan)),
                                        (RISE_PS, np.full(32, 990.0)),
                                        (RISE_PS, 990.0 + 126.0 * np.arange(32))])
def test_offsets_refuse_short_garbled_flat_or_crowded_delays(rise, fall):
    with pytest.raises(MeasurementError):
        standins.code_offsets(rise, fall)


@pytest.mark.parametrize("delay", [0.0, -5.0, float("nan")])
def test_divider_refuses_a_delay_that_is_not_positive(delay):
    with pytest.raises(MeasurementError):
        standins.divider_standin(delay)


# Simulated against an ideal clock
def clock_deck(standin, instance, probes, period, stop, codes=None):
    rises = 1e-9 + period * np.arange(int(stop / period))
    points = spicetools.pwl_points(rises, rises + 0.45 * period, 40e-12, vhigh=str(VDD))
    source = "Vin in 0 PWL(" + " ".join(f"{t} {v}" for t, v in points) + ")"
    lines = ["* stand-in test", ".param vdd=1.8", "Vdd VDD 0 1.8", source, DOUBLES, standin,
             instance]
    for bit in range(32):
        lines.append(f"Vc{bit} c{bit} 0 {VDD if codes is not None and bit < codes else 0}")
    lines += [".control", f"tran 1p {stop} 0 20p",
              "wrdata out.txt " + " ".join(f"v({probe})" for probe in probes),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(folder, names, edge):
    wave = spicetools.read_wrdata(folder / "out.txt", names)
    return [spicetools.crossings(wave["time"], wave[name], VDD / 2, edge) for name in names]


@pytest.mark.parametrize("code", [1, 20, 31])
def test_coarse_standin_delays_each_edge_by_its_own_offset(tmp_path, code):
    bits = " ".join(f"c{bit}" for bit in range(31, -1, -1))
    deck = clock_deck(standins.coarse_standin(RISE_PS, FALL_PS),
                      f"X1 in {bits} out VDD 0 coarse_standin", ["in", "out"], 6e-9, 30e-9,
                      codes=code)
    spicetools.run_ngspice(deck, tmp_path, "coarse")
    for edge, delays in (("rise", RISE_PS), ("fall", FALL_PS)):
        reference, output = edges(tmp_path, ["in", "out"], edge)
        moved = output[output > reference[0]][:3] - reference[:3]
        assert moved == pytest.approx([(delays[code] - delays[0]) * 1e-12] * 3, abs=1e-12)


def test_divider_standin_divides_by_eight_after_its_delay(tmp_path):
    deck = clock_deck(standins.divider_standin(247.0), "X1 in out phase VDD 0 divider_standin",
                      ["in", "out", "phase"], 1.25e-9, 60e-9)
    spicetools.run_ngspice(deck, tmp_path, "divider")
    reference, output, rises = edges(tmp_path, ["in", "out", "phase"], "rise")
    assert np.diff(output) == pytest.approx([8 * 1.25e-9] * (output.size - 1), abs=1e-12)
    latest = [reference[reference < time][-1] for time in output]
    assert np.asarray(output) - latest == pytest.approx([247e-12] * output.size, abs=1e-12)

    # PHASE spans the first IN rise after each OUT rise to the second
    falls = edges(tmp_path, ["in", "out", "phase"], "fall")[2]
    for time in output[:-1]:
        after = reference[reference > time - 257e-12]
        assert rises[rises > time][0] - after[1] == pytest.approx(standins.CONTROL_DELAY, abs=50e-12)
        assert falls[falls > time][0] - after[2] == pytest.approx(standins.CONTROL_DELAY, abs=50e-12)


# Fit check
def check_delays(rise_error=0.0, fall_error=0.0):
    chosen = standins.CHECK_CODES[1:]
    rise = RISE_PS[chosen] + np.where(np.arange(len(chosen)) == 3, rise_error, 0.0)
    fall = FALL_PS[chosen] + np.where(np.arange(len(chosen)) == 5, fall_error, 0.0)
    return {"coarse_ps": RISE_PS, "coarse_fall_ps": FALL_PS}, rise, fall


@pytest.mark.parametrize("rise_error, fall_error, largest", [(2.5, -0.5, 2.5), (0.5, -4.0, 4.0),
                                                             (0.0, 0.0, 0.0)])
def test_fit_error_is_the_largest_of_either_edge(rise_error, fall_error, largest):
    assert standins.fit_error(*check_delays(rise_error, fall_error)) == pytest.approx(largest)


def test_fit_error_refuses_short_or_garbled_checks():
    codes, rise, fall = check_delays()
    with pytest.raises(MeasurementError):
        standins.fit_error(codes, rise[:-1], fall)
    with pytest.raises(MeasurementError):
        standins.fit_error(codes, rise, np.append(fall[:-1], np.nan))


def test_line_fit_keeps_the_rises_to_clk0_and_the_line_own_pulse_width():
    codes = {"coarse_ps": RISE_PS, "line_rise_ps": RISE_PS - 900.0,
             "line_fall_ps": RISE_PS - 900.0 - 2.0 * np.arange(32)}
    rise, fall = standins.line_fit(codes)
    assert rise == pytest.approx(RISE_PS)
    assert fall - rise == pytest.approx(-2.0 * np.arange(32))


# Fine line
FINE_PS = 700.0 + 8.0 * np.arange(32) + 0.5 * (np.arange(32) % 3)

# Test double of the fine line's inverter: an ideal inversion
IDEAL_STAGE = """.subckt fine_standin_stage A Y VDD VSS
Binvert Y VSS V = v(VDD,VSS)-v(A,VSS)
.ends fine_standin_stage"""


@pytest.mark.parametrize("code", [0, 5, 31])
def test_fine_standin_delays_each_edge_by_its_base_and_the_code_offset(tmp_path, code):
    bits = " ".join(f"c{bit}" for bit in range(31, -1, -1))
    deck = clock_deck(standins.fine_standin(FINE_PS, 300.0, 340.0, stage=IDEAL_STAGE),
                      f"X1 in {bits} out VDD 0 fine_standin", ["in", "out"], 2.5e-9, 15e-9,
                      codes=code)
    spicetools.run_ngspice(deck, tmp_path, "fine")
    for edge, base in (("rise", 300.0), ("fall", 340.0)):
        reference, output = edges(tmp_path, ["in", "out"], edge)
        moved = output[output > reference[0]][:3] - reference[:3]
        # Two delay lines in series each interpolate a 40 ps ramp at 20 ps steps.
        expected = (base + FINE_PS[code] - FINE_PS[0]) * 1e-12
        assert moved == pytest.approx([expected] * 3, abs=1.5e-12)


def test_fine_standin_lines_hold_the_offsets_over_code_zero():
    text = standins.fine_standin(FINE_PS, 300.0, 340.0)
    assert re.search(r"^Trise tap VSS rise VSS .* TD=300\.000p", text, re.M)
    assert re.search(r"^Tfall tap VSS fall VSS .* TD=340\.000p", text, re.M)
    assert re.search(r"^Tgate tap VSS gate VSS .* TD=490\.000p", text, re.M)
    assert re.search(r"^Tcode4 code0 VSS code4 VSS .* TD=32\.500p", text, re.M)
    assert len(re.findall(r"^Tcode\d+ ", text, re.M)) == 31
    assert ".subckt fine_standin_stage A Y VDD VSS" in text


@pytest.mark.parametrize("fine", [FINE_PS[:31], np.append(FINE_PS[:31], np.nan),
                                  np.full(32, 700.0), FINE_PS[::-1]])
def test_fine_offsets_refuse_short_garbled_flat_or_falling_delays(fine):
    with pytest.raises(MeasurementError):
        standins.fine_offsets(fine)


@pytest.mark.parametrize("rise, fall", [(0.0, 300.0), (300.0, -1.0), (float("nan"), 300.0),
                                        (300.0, 520.0), (520.0, 300.0)])
def test_fine_bases_refuse_lines_the_gate_cannot_hold(rise, fall):
    with pytest.raises(MeasurementError):
        standins.fine_bases(rise, fall)


def fit(real_rise, real_fall, standin_rise, standin_fall):
    return {("real", "rise"): real_rise, ("real", "fall"): real_fall,
            ("standin", "rise"): standin_rise, ("standin", "fall"): standin_fall}


def test_fit_base_corrects_each_edge_by_its_own_error():
    rise, fall = standins.fit_base(fit(722.0, 752.0, 252.0, 147.0), probe_ps=100.0)
    assert (rise, fall) == (pytest.approx(570.0), pytest.approx(705.0))
    rise, fall = standins.fit_base(fit(752.0, 722.0, 147.0, 252.0), probe_ps=100.0)
    assert (rise, fall) == (pytest.approx(705.0), pytest.approx(570.0))


def test_fit_base_refuses_a_line_faster_than_the_stand_in_stages():
    with pytest.raises(MeasurementError):
        standins.fit_base(fit(100.0, 752.0, 252.0, 147.0), probe_ps=100.0)


def fit_wave(passed=standins.FIT_PULSES, delay=700e-12):
    time = np.arange(0.0, standins.FIT_PERIOD * (standins.FIT_PULSES + 1), 1e-12)
    rises = standins.FIT_PERIOD * (1 + np.arange(standins.FIT_PULSES))

    def pulses(starts):
        value = np.zeros(time.size)
        for start in starts:
            value[(time >= start) & (time < start + standins.FIT_HIGH)] = VDD
        return value

    return {"time": time, "in_real": pulses(rises), "out_real": pulses(rises[:passed] + delay),
            "in_standin": pulses(rises), "out_standin": pulses(rises + delay - 50e-12)}


def test_fit_delays_known_answer_and_missing_pulses():
    delays = standins.fit_delays(fit_wave(), VDD)
    assert delays["real", "rise"] == pytest.approx(700.0, abs=1.0)
    assert delays["standin", "fall"] == pytest.approx(650.0, abs=1.0)
    with pytest.raises(MeasurementError):
        standins.fit_delays(fit_wave(passed=standins.FIT_PULSES - 1), VDD)
    with pytest.raises(MeasurementError):
        standins.fit_delays(fit_wave(delay=2e-9), VDD)

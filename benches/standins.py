# -----------------------------------------------------------------------------
# standins.py    behavioural coarse line and divider for the settling run
# -----------------------------------------------------------------------------

import numpy as np

from benches.spicetools import MeasurementError

CODES = 32
LINE_IMPEDANCE = 1000         # ohm, matched at each delay line's far end
SUM_RESISTANCE = 1            # ohm, low enough that the output unit's gates add no delay
CONTROL_DELAY = 250e-12       # divider control update after each SCLK edge
CONTROL_RAMP = 50e-12
DIGITAL_DELAY = 1e-12
GATE_LEAD_PS = 60.0           # previous code's rise ahead of this code's edges

# A delay line sets a breakpoint wherever its input bends, which would copy every
# edge's time points to all 62 taps. The tolerances switch that off, and the
# output is interpolated from the stored input at the circuit's own points, so
# a deck with the stand-in caps its time step.
LINE_TOLERANCES = "REL=1e9 ABS=1e9"
STEP_CAP = "20p"
CHECK_CODES = [0, 0, 1, 2, 8, 15, 16, 24, 30, 31]   # the first settles the path


# -----------------------------------------------------------------------------
# Coarse line
# -----------------------------------------------------------------------------
def code_offsets(rise_ps, fall_ps):
    """Rise and fall delay of each coarse code over code 0's, in ps."""
    rise = np.asarray(rise_ps, dtype=float)
    fall = np.asarray(fall_ps, dtype=float)
    if rise.shape != (CODES,) or fall.shape != (CODES,):
        raise MeasurementError(f"the stand-in needs {CODES} rise and fall delays")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("the coarse delays hold non-finite values")
    rise, fall = rise - rise[0], fall - fall[0]
    if np.any(rise[1:] <= 0) or np.any(fall[1:] <= 0):
        raise MeasurementError("a coarse code is not slower than code 0")
    lead = np.minimum(rise[1:], fall[1:]) - np.concatenate([[0.0], rise[1:-1]])
    if np.any(lead < GATE_LEAD_PS):
        raise MeasurementError("a code's edges come too close to the previous code's rise "
                               "for the stand-in to tell them apart")
    return rise, fall


def line_fit(codes):
    """Rise and fall delays in ps of every code for the stand-in, from the line bench.

    Rises are taken from CLKI to CLK0, the edge that the loop aligns. Falls keep the
    pulse width that the coarse line itself gives at coarse_out. Falls taken from
    CLKI to CLK0 would count twice the fine line's and mirror's response to the
    narrower pulses of high codes, which made them 10 ps early at code 31 at ss.
    """
    rise = np.asarray(codes["coarse_ps"], dtype=float)
    width = (np.asarray(codes["line_fall_ps"], dtype=float)
             - np.asarray(codes["line_rise_ps"], dtype=float))
    return rise, rise + width


def _fraction(node):
    """A node's voltage as a share of the corner's supply. The decks that hold the
    stand-in tie VSS to ground, and each read against VSS and VDD made every select
    source depend on two nodes more, which cost a fifth of the settling deck's CPU
    time (80 ns at tt)."""
    return f"v({node})/{{vdd}}"


def _weight(code):
    """1 at this thermometer code and 0 at any other, linear in the bits."""
    if code == 0:
        return f"(1-{_fraction('C0')})"
    return f"({_fraction(f'C{code - 1}')}-{_fraction(f'C{code}')})"


def _edges(code):
    """Tap of one code: rises from its rise line, falls from its fall line.

    The choice is made by the previous code's rise line, which moves a coarse
    unit before both edges of this code, so it switches while both lines agree.
    """
    if code == 0:
        return _fraction("IN")
    gate = _fraction("IN" if code == 1 else f"rise{code - 1}")
    rise, fall = _fraction(f"rise{code}"), _fraction(f"fall{code}")
    return f"({gate}*{rise}+(1-{gate})*{fall})"


def coarse_standin(rise_ps, fall_ps, name="coarse_standin"):
    """Subcircuit with the coarse line's pins, delays from its bench at this corner.

    rise_ps and fall_ps are the rise and fall delays of every code, as line_fit
    gives them. A real coarse unit loads the input, and a real unit in turnaround
    drives the output, so the fine line sees the line's own source. Code 0 passes
    through that unit alone, as in the line, and every other code adds its
    measured delay over code 0 through one delay line for each edge. The delay
    lines, their terminations and the select sources are the behavioural model
    itself, not parts of the kit.
    """
    rise, fall = code_offsets(rise_ps, fall_ps)
    bits = " ".join(f"C{bit}" for bit in range(CODES - 1, -1, -1))
    lines = [f".subckt {name} IN {bits} OUT VDD VSS",
             "",
             "* Input load",
             "Xinput IN VDD VSS input_fwd input_ret VDD VSS coarse_unit",
             "Cinput_fwd input_fwd VSS 1.5f",
             "Cinput_ret input_ret VSS 1.5f",
             "",
             "* Delay lines, matched at the far end"]
    lines.append("Etap tap VSS IN VSS 1")
    for code in range(1, CODES):
        for edge, delays in (("rise", rise), ("fall", fall)):
            node = f"{edge}{code}"
            lines += [f"T{node} tap VSS {node} VSS Z0={LINE_IMPEDANCE} "
                      f"TD={delays[code]:.3f}p {LINE_TOLERANCES}",
                      f"R{node} {node} VSS {LINE_IMPEDANCE}"]
    # One small source for each code, summed as currents into one resistor, so
    # that each source depends on five nodes rather than one on all 96.
    lines += ["", "* Code select"]
    lines += [f"Bselect{code} VSS drive I = {{vdd}}/{SUM_RESISTANCE}*{_weight(code)}*{_edges(code)}"
              for code in range(CODES)]
    lines += [f"Rselect drive VSS {SUM_RESISTANCE}",
              "",
              "* Output unit in turnaround",
              "Xoutput drive VDD VSS output_fwd OUT VDD VSS coarse_unit",
              "Coutput_fwd output_fwd VSS 1.5f",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def fit_error(codes, check_rise, check_fall):
    """Largest difference in ps between CLKI-to-CLK0 delays with the stand-in, in
    CHECK_CODES order, and with the line."""
    chosen = CHECK_CODES[1:]
    rise = np.asarray(check_rise, dtype=float)
    fall = np.asarray(check_fall, dtype=float)
    if rise.shape != (len(chosen),) or fall.shape != (len(chosen),):
        raise MeasurementError(f"the stand-in check needs {len(chosen)} rise and fall delays")
    line_rise = np.asarray(codes["coarse_ps"], dtype=float)[chosen]
    line_fall = np.asarray(codes["coarse_fall_ps"], dtype=float)[chosen]
    errors = np.concatenate([rise - line_rise, fall - line_fall])
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("the stand-in check holds non-finite delays")
    return float(np.max(np.abs(errors)))


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
def divider_standin(delay_ps, name="divider_standin"):
    """Divide-by-8 whose OUT edges are IN's rising edges moved by the divider's delay.

    A digital counter chooses, in the phase of the delayed input that keeps the
    output still, whether OUT follows that input, its inverse or a constant, so
    the output edge is the input edge itself and carries no bridge time step.
    Both OUT edges take the rising delay, since the logic uses only CLKDIV's rise.
    """
    if not np.isfinite(delay_ps) or delay_ps <= 0:
        raise MeasurementError(f"the divider delay is not a positive figure: {delay_ps!r}")
    control = delay_ps * 1e-12 + CONTROL_DELAY
    lines = [f".subckt {name} IN OUT VDD VSS",
             "",
             "* Input load: a first stage's gates",
             "Xload IN VSS VSS VDD VDD load_out sky130_fd_sc_hd__inv_1",
             "",
             "* Input moved by the divider's delay",
             "Etap tap VSS IN VSS 1",
             f"Tdelay tap VSS moved VSS Z0={LINE_IMPEDANCE} TD={delay_ps:.3f}p {LINE_TOLERANCES}",
             f"Rdelay moved VSS {LINE_IMPEDANCE}",
             "",
             "* Counter of IN's rising edges",
             "Aclock [IN] [clock] sample",
             "Abit0 qb0 clock NULL NULL q0 qb0 count_flop",
             "Acarry1 [q1 q0] sum1 count_xor",
             "Abit1 sum1 clock NULL NULL q1 qb1 count_flop",
             "Aboth [q1 q0] carry2 count_and",
             "Acarry2 [q2 carry2] sum2 count_xor",
             "Abit2 sum2 clock NULL NULL q2 qb2 count_flop",
             "Aseven [q0 q1 q2] seven count_and",
             "Athree [q0 q1 qb2] three count_and",
             "Alow clock low count_inv",
             "",
             "* Output levels: constant A, plus B times the moved input",
             "Alevel qb2 level_d control_buffer",
             "Arise [seven low] rise_d control_and",
             "Afall [three low] fall_d control_and",
             "Aanalog [level_d rise_d fall_d] [level rise fall] control_dac",
             "Bout OUT VSS V = v(VDD,VSS)*(v(level)+(v(rise)-v(fall))*v(moved,VSS)/v(VDD,VSS))",
             "",
             ".model sample adc_bridge(in_low={vdd/2} in_high={vdd/2} "
             f"rise_delay={DIGITAL_DELAY:.0e} fall_delay={DIGITAL_DELAY:.0e})",
             f".model count_flop d_dff(clk_delay={DIGITAL_DELAY:.0e} rise_delay={DIGITAL_DELAY:.0e} "
             f"fall_delay={DIGITAL_DELAY:.0e} ic=0)",
             f".model count_xor d_xor(rise_delay={DIGITAL_DELAY:.0e} fall_delay={DIGITAL_DELAY:.0e})",
             f".model count_and d_and(rise_delay={DIGITAL_DELAY:.0e} fall_delay={DIGITAL_DELAY:.0e})",
             f".model count_inv d_inverter(rise_delay={DIGITAL_DELAY:.0e} "
             f"fall_delay={DIGITAL_DELAY:.0e})",
             f".model control_buffer d_buffer(rise_delay={control:.4e} fall_delay={control:.4e})",
             f".model control_and d_and(rise_delay={control - DIGITAL_DELAY:.4e} "
             f"fall_delay={control - DIGITAL_DELAY:.4e})",
             f".model control_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 "
             f"t_rise={CONTROL_RAMP:.0e} t_fall={CONTROL_RAMP:.0e})",
             f".ends {name}"]
    return "\n".join(lines) + "\n"

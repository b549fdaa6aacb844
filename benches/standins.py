# -----------------------------------------------------------------------------
# standins.py    behavioural delay line and divider for the settling run
# -----------------------------------------------------------------------------

import numpy as np

from benches import spicetools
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

# Fine stand-in fit: code 0's delay line before the correction, and the pulses
FIT_PROBE_PS = 100.0
FIT_PERIOD = 3e-9
FIT_PULSES = 4                # the first settles the path
FIT_HIGH = 0.45 * 1.25e-9
FINE_GATE_LEAD_PS = 150.0     # gate after the later of code 0's edges
FINE_SKEW_PS = 200.0          # largest rise to fall difference the gate can hold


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
# Fine line
# -----------------------------------------------------------------------------
def _fet(name, kind, drain, gate, source, width):
    """A device with the fine line's own length and diffusion terms."""
    return (f"XM{name} {drain} {gate} {source} {source} sky130_fd_pr__{kind}_01v8 L=0.3 "
            f"W={width} nf=1 ad='{width}*0.29' as='{width}*0.29' pd='2*({width}+0.29)' "
            f"ps='2*({width}+0.29)' nrd='0.29/{width}' nrs='0.29/{width}' sa=0 sb=0 sd=0 "
            "mult=1 m=1")


# One inverter of the fine line, with its device sizes
FINE_STAGE = "\n".join([
    ".subckt fine_standin_stage A Y VDD VSS",
    _fet("p", "pfet", "Y", "A", "VDD", 3.6),
    _fet("n", "nfet", "Y", "A", "VSS", 2.4),
    ".ends fine_standin_stage"])


def fine_offsets(fine_ps):
    """Delay of each fine code over code 0 in ps, from the fine sweep."""
    fine = np.asarray(fine_ps, dtype=float)
    if fine.shape != (CODES,) or not np.all(np.isfinite(fine)):
        raise MeasurementError(f"the fine stand-in needs {CODES} finite fine delays")
    offsets = fine - fine[0]
    if np.any(offsets[1:] <= 0):
        raise MeasurementError("a fine code is not slower than code 0")
    return offsets


def fine_bases(rise_ps, fall_ps):
    rise, fall = float(rise_ps), float(fall_ps)
    if not (np.isfinite(rise) and np.isfinite(fall)) or rise <= 0 or fall <= 0:
        raise MeasurementError(f"the fine stand-in's code 0 delays are not positive: "
                               f"{rise_ps!r}, {fall_ps!r}")
    if abs(rise - fall) > FINE_SKEW_PS:
        raise MeasurementError(f"code 0's rise and fall lines differ by {rise - fall:.0f} ps, "
                               f"more than the {FINE_SKEW_PS:.0f} ps that the gate can hold")
    return rise, fall


def fine_standin(fine_ps, base_rise_ps, base_fall_ps, name="fine_standin", stage=FINE_STAGE):
    """Subcircuit with the fine line's pins, each code's delay from the fine sweep.

    Code 0's edges come from one delay line for each edge, whose delays fit_base
    matches against the fine line itself. A gate, the input moved past the later
    of the two, picks the rise line until both have risen and the fall line until
    both have fallen, so it switches while they agree. Every other code adds its
    delay over code 0 from the fine sweep to both edges, because the fine line
    only switches loads. The line's first inverter loads the input and its last
    drives the output, so the coarse line and the mirror see the line's own load
    and source.
    """
    offsets = fine_offsets(fine_ps)
    rise, fall = fine_bases(base_rise_ps, base_fall_ps)
    gate = max(rise, fall) + FINE_GATE_LEAD_PS
    bits = " ".join(f"F{bit}" for bit in range(CODES - 1, -1, -1))
    lines = [stage, "",
             f".subckt {name} IN {bits} OUT VDD VSS",
             "",
             "* Input load",
             "Xinput IN input_load VDD VSS fine_standin_stage",
             "Cinput_load input_load VSS 1.5f",
             "",
             "* Code 0, one delay line for each edge",
             "Etap tap VSS IN VSS 1"]
    for node, delay in (("rise", rise), ("fall", fall), ("gate", gate)):
        lines += [f"T{node} tap VSS {node} VSS Z0={LINE_IMPEDANCE} TD={delay:.3f}p "
                  f"{LINE_TOLERANCES}",
                  f"R{node} {node} VSS {LINE_IMPEDANCE}"]
    lines += ["Bcode0 code0 VSS V = {vdd}*(" + f"{_fraction('gate')}*{_fraction('fall')}"
              f"+(1-{_fraction('gate')})*{_fraction('rise')})",
              "",
              "* Codes 1 to 31 over code 0"]
    for code in range(1, CODES):
        lines += [f"Tcode{code} code0 VSS code{code} VSS Z0={LINE_IMPEDANCE} "
                  f"TD={offsets[code]:.3f}p {LINE_TOLERANCES}",
                  f"Rcode{code} code{code} VSS {LINE_IMPEDANCE}"]

    # The sum is inverted, so that the last inverter restores the polarity.
    lines += ["", "* Code select"]
    for code in range(CODES):
        weight = (f"(1-{_fraction('F0')})" if code == 0
                  else f"({_fraction(f'F{code - 1}')}-{_fraction(f'F{code}')})")
        lines.append(f"Bselect{code} VSS drive I = {{vdd}}/{SUM_RESISTANCE}*{weight}"
                     f"*(1-{_fraction(f'code{code}')})")
    lines += [f"Rselect drive VSS {SUM_RESISTANCE}",
              "",
              "* Output stage",
              "Xoutput drive OUT VDD VSS fine_standin_stage",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def fit_deck(title, standin, vdd):
    """The fine line and its stand-in at code 0 side by side, each driven as in the top
    by a coarse unit in turnaround and loaded by the mirror, CLK0's load and rx_fb."""
    rises = FIT_PERIOD * (1 + np.arange(FIT_PULSES))
    points = spicetools.pwl_points(rises, rises + FIT_HIGH, 40e-12)
    low = " ".join(["VSS"] * CODES)
    lines = [spicetools.deck_preamble(title), "", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             "Vclk clk_src VSS PWL(" + " ".join(f"{t} {v}" for t, v in points) + ")", ""]
    for side, cell in (("real", "fine_line"), ("standin", "fine_standin")):
        lines += [f"* {side.capitalize()} line",
                  f"Xclk_{side} clk_src VSS VSS VDD VDD clk_{side} sky130_fd_sc_hd__clkbuf_4",
                  f"Xunit_{side} clk_{side} VDD VSS fwd_{side} in_{side} VDD VSS coarse_unit",
                  f"Cfwd_{side} fwd_{side} VSS 1.5f",
                  f"Xline_{side} in_{side} {low} out_{side} VDD VSS {cell}",
                  f"Xmirror_{side} out_{side} clk0_{side} dclk0_{side} VDD VSS output_mirror",
                  f"Xload_{side} clk0_{side} VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1",
                  f"Xrx_fb_{side} dclk0_{side} fb_{side} VDD VSS receiver",
                  f"Cwire_in_{side} in_{side} VSS 2f",
                  f"Cwire_out_{side} out_{side} VSS 2f",
                  f"Cwire_clk0_{side} clk0_{side} VSS 3f",
                  f"Cwire_dclk0_{side} dclk0_{side} VSS 2f",
                  f"Cwire_fb_{side} fb_{side} VSS 4f", ""]
    stop = FIT_PERIOD * (FIT_PULSES + 1)
    probes = " ".join(f"v({node}_{side})" for side in ("real", "standin")
                      for node in ("in", "out"))
    lines += [standin, f".csparam vdd={vdd}", ".control", "set num_threads=1",
              "option method=trap bypass=1", f"tran 1p {stop:.4e} 0 {STEP_CAP}",
              f"wrdata fit.txt {probes}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


FIT_WAVES = ["in_real", "out_real", "in_standin", "out_standin"]


def fit_delays(wave, vdd):
    """Rise and fall delays in ps across each line, real and stand-in, after the first
    pulse."""
    delays = {}
    for side in ("real", "standin"):
        for edge in ("rise", "fall"):
            start = spicetools.crossings(wave["time"], wave[f"in_{side}"], vdd / 2, edge)
            end = spicetools.crossings(wave["time"], wave[f"out_{side}"], vdd / 2, edge)
            if start.size != FIT_PULSES or end.size != FIT_PULSES:
                raise MeasurementError(f"the {side} line passes {end.size} of {start.size} "
                                       f"{edge}s, expected {FIT_PULSES}")
            moved = (end - start)[1:] * 1e12
            if np.any(moved <= 0) or np.any(moved > FIT_PERIOD * 1e12 / 2):
                raise MeasurementError(f"the {side} line's {edge} delay is out of range")
            delays[side, edge] = float(np.mean(moved))
    return delays


def fit_base(delays, probe_ps=FIT_PROBE_PS):
    """Code 0's rise and fall delay lines in ps that give the fine line's own edges,
    from a stand-in whose lines were both probe_ps."""
    return fine_bases(probe_ps + delays["real", "rise"] - delays["standin", "rise"],
                      probe_ps + delays["real", "fall"] - delays["standin", "fall"])


def fit_fine(folder, vdd):
    """Code 0's rise and fall delay lines of the fine stand-in in ps, fitted against the
    fine line."""
    standin = fine_standin(np.arange(CODES) + 1.0, FIT_PROBE_PS, FIT_PROBE_PS)
    text = fit_deck(f"fine stand-in fit, {spicetools.corner_name()}", standin, vdd)
    spicetools.run_ngspice(text, folder, "fit")
    wave = spicetools.read_wrdata(f"{folder}/fit.txt", FIT_WAVES)
    return fit_base(fit_delays(wave, vdd))


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
def divider_standin(delay_ps, name="divider_standin"):
    """Divide-by-8 whose OUT edges are IN's rising edges moved by the divider's delay.

    A digital counter chooses, in the phase of the delayed input that keeps the
    output still, whether OUT follows that input, its inverse or a constant, so
    the output edge is the input edge itself and carries no bridge time step.
    Both OUT edges take the rising delay, since the logic uses only CLKDIV's rise.
    PHASE is high from the first IN rise after OUT's to the next, CONTROL_DELAY
    after each, as the divider's own PHASE enables the EARLY retimer.
    """
    if not np.isfinite(delay_ps) or delay_ps <= 0:
        raise MeasurementError(f"the divider delay is not a positive figure: {delay_ps!r}")
    control = delay_ps * 1e-12 + CONTROL_DELAY
    lines = [f".subckt {name} IN OUT PHASE VDD VSS",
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
             "Aone [q0 qb1 qb2] one count_and",
             "",
             "* Output levels: constant A, plus B times the moved input",
             "Alevel qb2 level_d control_buffer",
             "Arise [seven low] rise_d control_and",
             "Afall [three low] fall_d control_and",
             "Aanalog [level_d rise_d fall_d] [level rise fall] control_dac",
             "Bout OUT VSS V = v(VDD,VSS)*(v(level)+(v(rise)-v(fall))*v(moved,VSS)/v(VDD,VSS))",
             "",
             "* Retimer enable",
             "Aphase one phase_d phase_buffer",
             "Aphase_analog [phase_d] [phase_level] control_dac",
             "Bphase PHASE VSS V = v(VDD,VSS)*v(phase_level)",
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
             f".model phase_buffer d_buffer(rise_delay={CONTROL_DELAY - DIGITAL_DELAY:.4e} "
             f"fall_delay={CONTROL_DELAY - DIGITAL_DELAY:.4e})",
             f".model control_and d_and(rise_delay={control - DIGITAL_DELAY:.4e} "
             f"fall_delay={control - DIGITAL_DELAY:.4e})",
             f".model control_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 "
             f"t_rise={CONTROL_RAMP:.0e} t_fall={CONTROL_RAMP:.0e})",
             f".ends {name}"]
    return "\n".join(lines) + "\n"

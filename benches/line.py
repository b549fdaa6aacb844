#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# line.py    coarse and fine delay line bench
# -----------------------------------------------------------------------------

import sys

import numpy as np

from benches import spicetools as tools
from benches import standins

MeasurementError = tools.MeasurementError

CODES = 32

# Typical delays from CLKI to CLK0 (s) and the slow-corner factor that sizes the slots
MIN_DELAY   = 1.35e-9
COARSE_UNIT = 135e-12
FINE_UNIT   = 10e-12
SLOW        = 2.2

# One pulse per code setting. A 0.3 ns pulse did not come through the fine line
# at code 31 (typical corner).
PULSE       = 0.5e-9
MARGIN      = 0.5e-9
FIRST_EDGE  = 3e-9
PRINT_STEP  = 0.5e-9

# The coarse line is measured from one pulse that passes every unit (code 31): code
# k's edge runs forward to unit k, turns there and comes back the way that pulse
# does, so its delay is the pulse's forward taps up to unit k, unit k's turnaround
# and the pulse's return taps from unit k. The turnaround is taken at units 31 and
# 30, one of each edge parity; code 0 is measured as it is. The first slot settles
# the path from the operating point. It came within 5.0, 8.1 and 3.3 ps of the sweep
# of every code at tt, ss and ff (datasheet, section 7.7).
TAP_SCHEDULE = [0, 0, CODES - 1, CODES - 2]
TAP_FIRST, TAP_WHOLE, TAP_SHORT = 1, 2, 3

# A mismatch sample takes the fine line's end codes in its tap deck at coarse code 0,
# so that one deck holds one draw. Its deck starts at code 31 from the operating
# point, because in mismatch samples the change from code 0 to 31 sent pulses round
# the line and needs 8.9 ns to settle at the slow corner. The settling slot is kept:
# at code 31 its delay was 28 ps off the next slot's at tt.
SAMPLE_SCHEDULE = [CODES - 1, CODES - 1, CODES - 2, 0, 0]
SAMPLE_FINE     = [0, 0, 0, 0, CODES - 1]
SAMPLE_WHOLE, SAMPLE_SHORT, SAMPLE_FIRST, SAMPLE_FINE_SLOT = 1, 2, 3, 4
TAPS = [f"fwd{unit}" for unit in range(1, CODES)] + [f"ret{unit}" for unit in range(1, CODES)]

# The taps assume that code k turns the edge at unit k. A walk through every code
# on the coarse line alone, its input low, reads each unit's enables once they have
# settled, so a code wired to the wrong unit moves its delay as it does in the line.
WALK_HOLD   = 2.5e-9
WALK_OPTIONS = "method=trap bypass=1"     # settled levels only, no edge timing

# Codes change well ahead of the measured edge. A coarse unit keeps both of its
# paths on for a while after a change, and an edge inside that window is early.
CODE_LEAD   = 2.5e-9

# The default charge tolerance (10 fC) is larger than a gate's charge, so the step
# control barely acts and code 31 comes out 650 ps short. At 0.1 fC it is 25 ps
# long against a 1 ps maximum step, at about the cost of trtol=1. A 20 ps step
# cap under the default tolerance cost a third less, but moved a fine step by
# 1.4 ps and a coarse step by 3 ps at the typical corner.
TRAN_OPTIONS = "method=trap chgtol=1e-16 bypass=1"


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def _series(delays, count=None):
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a delay series needs at least two codes")
    if count is not None and values.size != count:
        raise MeasurementError(f"expected {count} codes, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("delay series holds non-finite values")
    return values


def edge_delays(reference, output, starts, stops, output_falls=None):
    """Delay from the one reference rise in each slot to the one output rise after it.

    With output_falls given, the output must also fall back once inside the slot,
    so the whole pulse has left the line before the next code is applied.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(starts) != len(stops):
        raise MeasurementError("slot starts and stops differ in number")
    delays = []
    for start, stop in zip(starts, stops):
        chosen = reference[(reference >= start) & (reference < stop)]
        if chosen.size != 1:
            raise MeasurementError(f"{chosen.size} reference rises in the slot at {start:.4g} s")
        later = output[(output > chosen[0]) & (output < stop)]
        if later.size != 1:
            raise MeasurementError(f"{later.size} output rises after the reference at {chosen[0]:.4g} s")
        if output_falls is not None:
            falls = np.asarray(output_falls, dtype=float)
            cleared = falls[(falls > later[0]) & (falls < stop)]
            if cleared.size != 1:
                raise MeasurementError(f"output pulse of the slot at {start:.4g} s does not end "
                                       f"inside it ({cleared.size} falls)")
        delays.append(later[0] - chosen[0])
    return np.array(delays)


def largest_step(delays):
    """Largest code-to-code delay change, either sign."""
    return float(np.max(np.abs(np.diff(_series(delays)))))


def mean_step(delays):
    values = _series(delays)
    return float((values[-1] - values[0]) / (values.size - 1))


def code_range(delays):
    values = _series(delays)
    return float(values[-1] - values[0])


def fine_range_over_coarse(fine_sweeps, coarse):
    """Smallest fine range over the largest coarse step."""
    if not fine_sweeps:
        raise MeasurementError("no fine sweep given")
    steps = np.diff(_series(coarse))
    largest = float(np.max(steps))
    if largest <= 0:
        raise MeasurementError("the coarse delay never rises with the code")
    return min(code_range(sweep) for sweep in fine_sweeps) / largest


def smallest_shift(delays, span=4):
    """Smallest delay change over `span` codes, anywhere in the range."""
    values = _series(delays)
    if values.size <= span:
        raise MeasurementError(f"a {span}-code shift needs more than {span} codes")
    return float(np.min(values[span:] - values[:-span]))


def common_start(first, second, tolerance):
    """Shared code-0 delay of two decks, which must agree within tolerance."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise MeasurementError("code-0 delay missing")
    if abs(first - second) > tolerance:
        raise MeasurementError(f"code-0 delays of the two sweeps differ: {first:.4g} and {second:.4g}")
    return (first + second) / 2


def single_crossing(times, after, stop, what):
    """The one crossing in (after, stop)."""
    chosen = np.asarray(times, dtype=float)
    chosen = chosen[(chosen > after) & (chosen < stop)]
    if chosen.size != 1:
        raise MeasurementError(f"{chosen.size} {what} between {after:.4g} and {stop:.4g} s")
    return float(chosen[0])


def path_times(edges, edge, start, stop):
    """CLKI, ckm, coarse_out and CLK0 crossings of one edge in one slot, in path order."""
    times = [start]
    for name in ("clki", "ckm", "coarse_out", "clk0"):
        times.append(single_crossing(edges[name, edge], times[-1], stop, f"{name} {edge}s"))
    return times[1:]


def tap_arrivals(rises, falls, after, stop, first_rises):
    """Times at which a pulse passes one tap node: its rising edge's wave, then its
    falling edge's. An inverting stage count makes the rising edge a fall there."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[(rises > after) & (rises < stop)]
    falls = falls[(falls > after) & (falls < stop)]
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError(f"a tap node crosses {rises.size} times up and {falls.size} "
                               f"down in the slot ending at {stop:.4g} s, not once each")
    first, second = (rises[0], falls[0]) if first_rises else (falls[0], rises[0])
    if not first < second:
        raise MeasurementError(f"a tap node sees the falling edge's wave before the rising "
                               f"edge's, in the slot ending at {stop:.4g} s")
    return float(first), float(second)


def tap_line_delays(start, end, forward, back, turn_odd, turn_even):
    """Delay across the coarse line at codes 1 to 31 from one pulse through every unit.

    start and end are the pulse's times at the line's input and output, forward[k-1]
    and back[k-1] its times at unit k's forward input and return output, and
    turn_odd and turn_even the time from a unit's forward input to its return
    output when that unit turns the edge, for odd and even units.
    """
    forward = np.asarray(forward, dtype=float)
    back = np.asarray(back, dtype=float)
    if forward.shape != (CODES - 1,) or back.shape != (CODES - 1,):
        raise MeasurementError(f"the taps need {CODES - 1} forward and return times")
    if not (np.all(np.isfinite(forward)) and np.all(np.isfinite(back))
            and np.isfinite(turn_odd) and np.isfinite(turn_even)):
        raise MeasurementError("the taps hold non-finite times")
    if np.any(np.diff(forward) <= 0) or np.any(np.diff(back) >= 0):
        raise MeasurementError("the pulse does not pass the units forward in order and back "
                               "in reverse")
    if not (start < forward[0] and back[0] < end) or turn_odd <= 0 or turn_even <= 0:
        raise MeasurementError("the taps do not lie between the line's input and output")
    unit = np.arange(1, CODES)
    turn = np.where(unit % 2 == 1, turn_odd, turn_even)
    return (forward - start) + turn + (end - back)


def width_share(widths):
    """Where each unit's pulse width lies between unit 0's (0) and unit 31's (1)."""
    widths = np.asarray(widths, dtype=float)
    if widths.shape != (CODES,) or not np.all(np.isfinite(widths)):
        raise MeasurementError(f"the pulse widths need {CODES} finite values")
    span = widths[-1] - widths[0]
    if abs(span) < 1e-15:
        return np.zeros(CODES)
    return (widths - widths[0]) / span


def turning_units(forward_on, turn_on, return_high):
    """The unit that turns each code's edge, from the settled enables of the walk.

    Row k of each table is code k, column j unit j: its forward enable, its
    turnaround enable, and whether its return input is high. The edge runs forward
    through every unit whose forward side is on, and the first other unit must turn
    it, with no unit before it turning and its return input high.
    """
    tables = [np.asarray(table, dtype=bool) for table in (forward_on, turn_on, return_high)]
    if any(table.shape != (CODES, CODES) for table in tables):
        raise MeasurementError(f"the walk needs {CODES} codes of {CODES} units")
    forward_on, turn_on, return_high = tables
    units = []
    for code in range(CODES):
        off = np.flatnonzero(~forward_on[code])
        if off.size == 0:
            raise MeasurementError(f"code {code} passes every unit forward and none turns it")
        unit = int(off[0])
        if not turn_on[code, unit] or np.any(turn_on[code, :unit]):
            raise MeasurementError(f"code {code} is not turned by unit {unit} alone")
        if not return_high[code, unit]:
            raise MeasurementError(f"code {code} turns at unit {unit}, whose return input is low")
        units.append(unit)
    return units


# -----------------------------------------------------------------------------
# Code schedule
# -----------------------------------------------------------------------------

def schedule(line, full=True):
    """Codes of the swept line, in order. The first setting settles the path from the operating point."""
    if line == "coarse":
        return [0] + list(range(CODES))
    if line == "fine":
        return [0] + (list(range(CODES)) if full else [0, CODES - 1])
    raise ValueError(f"line must be 'coarse' or 'fine', not {line!r}")


def leads(codes, jumps=False):
    """Time from each slot's code change to its pulse. With jumps, a change of many
    units at once waits until the line has settled: enabling 31 units together sent
    pulses along the line for a whole round trip in mismatch samples at tt. The
    first code is set from the operating point."""
    previous = list(codes[:1]) + list(codes[:-1])
    extra = [SLOW * COARSE_UNIT * max(abs(code - before) - 1, 0) if jumps else 0.0
             for code, before in zip(codes, previous)]
    return CODE_LEAD + np.array(extra)


def slots(line, codes, jumps=False, fine=None):
    """Start and stop time of each code's slot, sized for the slow corner. fine gives
    the fine code of each slot of a coarse sweep."""
    unit = COARSE_UNIT if line == "coarse" else FINE_UNIT
    fine = [0] * len(codes) if fine is None else list(fine)
    if len(fine) != len(codes):
        raise ValueError("a fine code is needed for every slot")
    starts, stops = [], []
    time = FIRST_EDGE - CODE_LEAD
    for code, fine_code, lead in zip(codes, fine, leads(codes, jumps)):
        length = lead + PULSE + SLOW * (MIN_DELAY + unit * code + FINE_UNIT * fine_code) + MARGIN
        starts.append(time)
        stops.append(time + length)
        time += length
    return np.array(starts), np.array(stops)


def mismatch_sample():
    return tools.mismatch_sample()


def clock_edges(wave, names, vdd):
    """Rising and falling crossings of each node at half the supply.

    Half the clock's maximum sits above half the supply by its overshoot (0.947 V
    at tt), which moved ckm to coarse_out at code 0 by 4.0 ps on rises and 1.7 ps
    on falls.
    """
    top = float(np.max(wave["clki"]))
    if top < 0.9 * vdd:
        raise MeasurementError(f"clock input never reaches a logic high ({top:.3g} V)")
    return {(name, edge): tools.crossings(wave["time"], wave[name], vdd / 2, edge)
            for name in names for edge in ("rise", "fall")}


def thermometer(code, bit):
    return 1 if bit < code else 0


def code_source(name, values, times):
    """PWL source for one code bit, inverted, then a kit inverter like the logic's output."""
    levels = [1 - value for value in values]
    points = [f"0 {{vdd*{levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = times[index]
            points.append(f"{start:.6e} {{vdd*{levels[index - 1]}}}")
            points.append(f"{start + 50e-12:.6e} {{vdd*{levels[index]}}}")
    lines = [f"V{name} {name}_src VSS PWL("]
    lines += [f"+ {' '.join(points[index:index + 4])}" for index in range(0, len(points), 4)]
    lines += ["+ )", f"X{name}_drv {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__inv_1"]
    return lines


def pulse_source(name, node, rises, width):
    """One clock pulse per slot through a kit clkbuf_4."""
    points = tools.pwl_points(rises, np.asarray(rises) + width, 40e-12)
    lines = [f"V{name} {name}_src VSS PWL("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t} {v}" for t, v in points[index:index + 4]))
    lines += ["+ )", f"X{name}_buf {name}_src VSS VSS VDD VDD {node} sky130_fd_sc_hd__clkbuf_4"]
    return lines


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(line, codes, options=TRAN_OPTIONS, monitor=True, standin=None, taps=False,
         fine=None):
    """The line deck; with standin, the given subcircuit text takes the coarse line's place,
    with taps, the coarse line's inner nodes are written to taps.dat, and with fine, the
    coarse sweep sets that fine code in each slot."""
    starts, stops = slots(line, codes, jumps=taps, fine=fine)
    rises = starts + leads(codes, jumps=taps)
    swept = "C" if line == "coarse" else "F"
    if taps and (swept != "C" or standin):
        raise ValueError("taps are read on the coarse line's own sweep only")
    if fine is not None and swept != "C":
        raise ValueError("fine codes are set in a coarse sweep only")
    # The fine line's bits stay low in a coarse deck without fine codes, so they are tied to VSS
    fine_driven = swept == "F" or (fine is not None and any(fine))
    coarse_bits = " ".join(f"C{bit}" for bit in range(CODES - 1, -1, -1))
    fine_bits = " ".join(f"F{bit}" if fine_driven else "VSS" for bit in range(CODES - 1, -1, -1))

    lines = [tools.deck_preamble(f"{line} line, code sweep"), ""]

    # Supplies and clock
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += pulse_source("clk", "clki", rises, PULSE)

    # Path under test, wired as in the top
    # SCLK is held low and SEL selects the true CKI, so the adjuster passes CKI
    # through its mux and its judgment flop and the monitor's SCLK side stay still.
    if swept == "C":
        coarse = [f"Xcoarse ckm {coarse_bits} coarse_out VDD VSS "
                  f"{'coarse_standin' if standin else 'coarse_line'}"]
    else:
        # At code 0 the coarse line's unit 0 alone carries the edge: it turns it
        # round, unit 1 stops the forward side, and every other unit is still with
        # its return output high. The fine sweep keeps unit 0 and ties its return
        # input high; the code-0 delays of the two sweeps must agree (common_start).
        coarse = ["Xcoarse ckm VDD VSS coarse_fwd1 coarse_out VDD VSS coarse_unit",
                  "Cwire_coarse_fwd1 coarse_fwd1 VSS 1.5f"]
    lines += [
        "Xrx_in clki cki VDD VSS receiver",
        "Xrx_ref VSS ref VDD VSS receiver",
        "Xadjust cki ref fb VSS judge ckm VDD VSS phase_adjuster",
        "Xjudge_load judge VSS VSS VDD VDD judge_buf sky130_fd_sc_hd__buf_2",
    ] + coarse + [
        f"Xfine coarse_out {fine_bits} fine_out VDD VSS fine_line",
        "Xmirror fine_out CLK0 dclk0 VDD VSS output_mirror",
        "Xclk0_load CLK0 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
        "Xrx_fb dclk0 fb VDD VSS receiver",
    ]
    if monitor:
        lines.append("Xmonitor VSS CLK0 mon_early mon_late VDD VSS monitor")

    # Wires, and the detector inputs on REF and FB
    lines += [
        "Cwire_cki        cki        VSS 3f",
        "Cwire_ref        ref        VSS 4f",
        "Cwire_fb         fb         VSS 4f",
        "Cwire_ckm        ckm        VSS 2f",
        "Cwire_coarse_out coarse_out VSS 2f",
        "Cwire_fine_out   fine_out   VSS 2f",
        "Cwire_dclk0      dclk0      VSS 2f",
        "Cdetector_ref    ref        VSS 4f",
        "Cdetector_fb     fb         VSS 4f",
    ]

    # Code bits
    lines.append("")
    for bit in range(CODES):
        lines += code_source(f"{swept}{bit}", [thermometer(code, bit) for code in codes], starts)
    if swept == "C" and fine_driven:
        for bit in range(CODES):
            lines += code_source(f"F{bit}", [thermometer(code, bit) for code in fine], starts)

    stop = stops[-1]
    cap = f" 0 {standins.STEP_CAP}" if standin else ""
    if standin:
        lines += ["", standin]
    probes = " ".join(f"v(xcoarse.{node})" for node in TAPS) if taps else ""
    lines += [
        "",
        f".save v(clki) v(CLK0) v(ckm) v(coarse_out) {probes}".rstrip(),
        ".control",
        "set num_threads=1",
        f"option {options}",
        f"tran {PRINT_STEP:.3g} {stop:.6e}{cap}",
        f"wrdata {line}.dat v(clki) v(CLK0) v(ckm) v(coarse_out)",
    ] + ([f"wrdata taps.dat {probes}"] if taps else []) + [
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts, stops


def walk_deck(options=WALK_OPTIONS):
    """The coarse line alone with its input low, each code held WALK_HOLD in turn."""
    starts = WALK_HOLD * np.arange(CODES)
    bits = " ".join(f"C{bit}" for bit in range(CODES - 1, -1, -1))
    lines = [tools.deck_preamble("coarse line, code walk"), "",
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"Xcoarse VSS {bits} coarse_out VDD VSS coarse_line",
             "Cwire_coarse_out coarse_out VSS 2f", ""]
    for bit in range(CODES):
        lines += code_source(f"C{bit}", [thermometer(code, bit) for code in range(CODES)],
                             starts)
    probes = " ".join(WALK_PROBES)
    lines += ["", f".save {probes}", ".control", "set num_threads=1", f"option {options}",
              f"tran {PRINT_STEP:.3g} {WALK_HOLD * CODES:.6e}", f"wrdata walk.dat {probes}",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts


WALK_PROBES = ([f"v(xcoarse.xu{unit}.en_fwd)" for unit in range(CODES)]
               + [f"v(xcoarse.xu{unit}.en_turn)" for unit in range(CODES)]
               + [f"v(xcoarse.ret{unit})" for unit in range(1, CODES)])


def walk(folder):
    """Unit that turns each code's edge, read from the walk."""
    text, starts = walk_deck()
    tools.run_ngspice(text, folder, "walk")
    wave = tools.read_wrdata(f"{folder}/walk.dat", WALK_PROBES)
    instants = starts + 0.95 * WALK_HOLD
    levels = {probe: tools.levels_at(wave["time"], wave[probe], instants)
              for probe in WALK_PROBES}
    vdd = tools.supply()
    top = max(float(np.max(values)) for values in levels.values())
    if top < 0.9 * vdd:
        raise MeasurementError(f"no unit enable reaches a logic high ({top:.3g} V)")

    def high(probe):
        return levels[probe] > vdd / 2

    forward = np.column_stack([high(f"v(xcoarse.xu{unit}.en_fwd)") for unit in range(CODES)])
    turn = np.column_stack([high(f"v(xcoarse.xu{unit}.en_turn)") for unit in range(CODES)])
    # Unit j's return input is ret(j+1); the last unit's is tied high
    back = np.column_stack([high(f"v(xcoarse.ret{unit + 1})") for unit in range(CODES - 1)]
                           + [np.ones(CODES, dtype=bool)])
    return turning_units(forward, turn, back)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def sweep(folder, line, codes, monitor=True, standin=None):
    """Delays in ps at each code, less the first: rise and fall from the receiver input to
    CLK0, and rise and fall across the coarse line alone (ckm to coarse_out)."""
    text, starts, stops = deck(line, codes, monitor=monitor, standin=standin)
    tools.run_ngspice(text, folder, line)
    names = ["clki", "clk0", "ckm", "coarse_out"]
    wave = tools.read_wrdata(f"{folder}/{line}.dat", names)
    edges = clock_edges(wave, names, tools.supply())
    delays = {}
    for key, source, sink in (("", "clki", "clk0"), ("line_", "ckm", "coarse_out")):
        delays[key + "rise"] = edge_delays(edges[source, "rise"], edges[sink, "rise"], starts,
                                           stops, edges[sink, "fall"])[1:] * 1e12
        delays[key + "fall"] = edge_delays(edges[source, "fall"], edges[sink, "fall"], starts,
                                           stops)[1:] * 1e12
    return delays


def tap_sweep(folder, monitor=True, walked=True, fine=False):
    """Rise and fall delays in ps of every coarse code, from CLKI to CLK0 and across
    the coarse line alone, from the taps of TAP_SCHEDULE (SAMPLE_SCHEDULE with
    fine) and the code walk.

    Without walked, code k is taken to turn at unit k. Mismatch moves no settled
    logic level, so a mismatch sample leaves the walk to the nominal runs. With
    fine, the deck also runs fine code 31 at coarse code 0, and the rises from
    CLKI to CLK0 at fine codes 0 and 31 come back as "fine".
    """
    units = walk(folder) if walked else list(range(CODES))
    schedule = SAMPLE_SCHEDULE if fine else TAP_SCHEDULE
    for code in schedule:
        if units[code] != code:
            raise MeasurementError(f"code {code} turns at unit {units[code]}, and the taps "
                                   "need it at its own unit")
    text, starts, stops = deck("coarse", schedule, monitor=monitor, taps=True,
                               fine=SAMPLE_FINE if fine else None)
    tools.run_ngspice(text, folder, "coarse")
    names = ["clki", "clk0", "ckm", "coarse_out"]
    wave = tools.read_wrdata(f"{folder}/coarse.dat", names)
    taps = tools.read_wrdata(f"{folder}/taps.dat", TAPS)

    vdd = tools.supply()
    edges = clock_edges(wave, names, vdd)
    tap_edges = {node: [tools.crossings(taps["time"], taps[node], vdd / 2, edge)
                        for edge in ("rise", "fall")] for node in TAPS}

    if fine:
        first, whole, short = SAMPLE_FIRST, SAMPLE_WHOLE, SAMPLE_SHORT
    else:
        first, whole, short = TAP_FIRST, TAP_WHOLE, TAP_SHORT
    # Tap crossings count from ckm's rise, after the code change has settled
    after = {slot: path_times(edges, "rise", starts[slot], stops[slot])[1]
             for slot in (whole, short)}

    def arrivals(node, slot, unit):
        return tap_arrivals(*tap_edges[node], after[slot], stops[slot], unit % 2 == 0)

    parts = {}
    for wave_index, edge in enumerate(("rise", "fall")):
        clki0, ckm0, out0, clk00 = path_times(edges, edge, starts[first], stops[first])
        clki, ckm, out, clk0 = path_times(edges, edge, starts[whole], stops[whole])
        forward = [arrivals(f"fwd{unit}", whole, unit)[wave_index] for unit in range(1, CODES)]
        back = [arrivals(f"ret{unit}", whole, unit)[wave_index] for unit in range(1, CODES)]
        even = CODES - 2
        turn_even = (arrivals(f"ret{even}", short, even)[wave_index]
                     - arrivals(f"fwd{even}", short, even)[wave_index])
        across = tap_line_delays(ckm, out, forward, back, back[-1] - forward[-1], turn_even)
        parts[edge] = {"line": np.concatenate([[out0 - ckm0], across]),
                       "outside": np.array([(ckm0 - clki0) + (clk00 - out0),
                                            (ckm - clki) + (clk0 - out)])}

    # Delays by turning unit, then each code takes its own unit's. Outside the line,
    # rises take the path of the pulse at code 31. The fine line and mirror pass a
    # narrower pulse with an earlier fall, so for falls that path is taken between
    # code 0's and code 31's as the pulse width at coarse_out lies between theirs;
    # code 31's alone made the falls of low codes up to 6.6 ps early against the
    # stand-in check at ss.
    shares = {"rise": np.append(0.0, np.ones(CODES - 1)),
              "fall": width_share(parts["fall"]["line"] - parts["rise"]["line"])}
    delays = {}
    for edge, part in parts.items():
        share = shares[edge]
        outside = part["outside"][0] + share * (part["outside"][1] - part["outside"][0])
        delays["line_" + edge] = part["line"][units] * 1e12
        delays[edge] = (part["line"] + outside)[units] * 1e12
    if fine:
        chosen = [SAMPLE_FIRST, SAMPLE_FINE_SLOT]
        delays["fine"] = edge_delays(edges["clki", "rise"], edges["clk0", "rise"],
                                     starts[chosen], stops[chosen], edges["clk0", "fall"]) * 1e12
    return delays


def measure_codes(folder, full=True):
    """Delay in ps from rx_in's input to CLK0 for every coarse code and the fine codes.

    The coarse delays come from the taps of TAP_SCHEDULE, which also give each
    code's rise and fall across the coarse line alone for the settling run's
    stand-in line.

    The path runs through the adjuster's mux with SEL low, as in the top. The
    fine line only switches loads, so it is measured at coarse code 0, and the
    longest delay adds its range to coarse code 31. A mismatch sample takes fine
    codes 0 and 31 in its tap deck; otherwise the fine codes (every one with full)
    are swept in a deck of their own, with unit 0 alone of the coarse line.
    """
    # A mismatch sample (full false) leaves the monitor off CLK0, which saves an
    # eighth of the run. Its few fF beside the 200 fF load only the mirror's
    # output, so they move every code's delay alike and no step or range.
    sample = mismatch_sample()
    coarse = tap_sweep(folder, monitor=full, walked=not sample, fine=sample)
    if sample:
        fine = coarse["fine"]
    else:
        fine = sweep(folder, "fine", schedule("fine", full), monitor=full)["rise"]
    minimum = common_start(coarse["rise"][0], fine[0], 5.0)
    return {
        "coarse_ps":      coarse["rise"],
        "coarse_fall_ps": coarse["fall"],
        "line_rise_ps":   coarse["line_rise"],
        "line_fall_ps":   coarse["line_fall"],
        "fine_ps":        fine,
        "min_delay_ps":   minimum,
        "max_delay_ps":   coarse["rise"][-1] + fine[-1] - fine[0],
    }


def tap_error(taps, swept):
    """Largest difference in ps between the tap delays and the sweep of every code,
    rise and fall."""
    errors = []
    for edge in ("rise", "fall"):
        first = np.asarray(taps[edge], dtype=float)
        second = np.asarray(swept[edge], dtype=float)
        if first.shape != (CODES,) or second.shape != (CODES,):
            raise MeasurementError(f"tap and sweep delays need {CODES} codes of each edge")
        errors.append(first - second)
    errors = np.concatenate(errors)
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("tap or sweep delays hold non-finite values")
    return float(np.max(np.abs(errors)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    # A mismatch sample is judged on the fine range alone, so it skips the inner fine codes
    full = not mismatch_sample()
    folder = tools.work_folder("line")
    codes = measure_codes(folder, full)
    if "--sweep" in argv:
        # Long check: every coarse code swept as it is, against the taps
        swept = sweep(folder / "sweep", "coarse", schedule("coarse"), monitor=full)
        tools.figure("tap_error_ps", tap_error({"rise": codes["coarse_ps"],
                                                "fall": codes["coarse_fall_ps"]}, swept))
    fine = codes["fine_ps"]

    if full:
        tools.figure("fine_step_ps", largest_step(fine))
    tools.figure("fine_range_coarse", fine_range_over_coarse([fine], codes["coarse_ps"]))
    tools.figure("range_ns", (codes["max_delay_ps"] - codes["min_delay_ps"]) / 1000)
    tools.figure("coarse4_ps", smallest_shift(codes["coarse_ps"], 4))

    tools.figure("coarse_unit_ps", mean_step(codes["coarse_ps"]))
    if full:
        tools.figure("fine_step_mean_ps", mean_step(fine))
    tools.figure("min_delay_ps", codes["min_delay_ps"])
    return 0


if __name__ == "__main__":
    tools.run_bench(main, "line")

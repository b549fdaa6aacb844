#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# path.py    receiver, phase adjuster and output mirror timing
# -----------------------------------------------------------------------------

import dataclasses
import os
import pathlib

import numpy as np

from benches import spicetools as st

MeasurementError = st.MeasurementError

PERIOD = 1.25e-9
DUTY = 0.45
SETTLE_CYCLES = 3
MODE_CYCLES = 6
# The judgment flop's clock is delayed inside the adjuster, so both switch points
# lie late of FB's and DCLK0's falls and each walk spans mostly late offsets.
SWEEP_START = -120e-12
SWEEP_STOP = 280e-12
FALL_START = -100e-12
FALL_STOP = 300e-12

# Each decision point is found by a coarse walk over its whole span, then a
# fine walk either side of the coarse answer.
COARSE_WALK = 10e-12
FINE_WALK = 1e-12
FINE_HALF_SPAN = 7e-12

# The walk down starts above the upward switch point and ends well below it.
DOWN_ABOVE = 30e-12
DOWN_BELOW = 100e-12

# Wires as in the top, and next-stage estimates (F)
WIRE_SCLK = 5e-15
WIRE_CKI = 3e-15
WIRE_REF = 4e-15
WIRE_FB = 4e-15
WIRE_CKM = 2e-15
WIRE_CLK0 = 4e-15
WIRE_DCLK0 = 2e-15
WIRE_SCLK_DIV = 2e-15
MONITOR_FLOP = 3e-15
LOGIC_INPUT = 2e-15

EDGE_CYCLES = 4

# Judgment cases beyond the loop's own clock, each at both ends of the SCLK range
JUDGE_CASES = {
    #          period     duty
    "800":    (1.25e-9,   0.45),
    "320_40": (3.125e-9,  0.40),
    "320_60": (3.125e-9,  0.60),
}
# Each case walks this far either side of the loop clock's own switch point, which
# covers the SCLK edge shift at both ends.
CASE_HALF_SPAN = 40e-12
LAG_CYCLES = 4
EDGE_LOW = 0.2
EDGE_HIGH = 0.8

WAVES = ["clki", "cki", "sclk", "ref", "dclk0", "fb", "ckm", "clk0", "judge", "i(vref_probe)"]


# -----------------------------------------------------------------------------
# Measurement functions
# -----------------------------------------------------------------------------

def _times(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: no edges")
    return values


def edge_delays(starts, ends, limit):
    """Delay from each start edge to the first end edge after it, no later than limit."""
    starts = _times(starts, "start edges")
    ends = _times(ends, "end edges")
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size and later[0] - start <= limit:
            delays.append(later[0] - start)
    if not delays:
        raise MeasurementError("no end edge follows a start edge within the limit")
    return np.array(delays)


def high_times(rises, falls, limit):
    """Width of each high pulse: a rising edge to the next falling edge."""
    return edge_delays(rises, falls, limit)


def duty_distortion(in_rises, in_falls, out_rises, out_falls, period):
    """Mean output high time less mean input high time (s)."""
    width_in = high_times(in_rises, in_falls, period)
    width_out = high_times(out_rises, out_falls, period)
    return float(width_out.mean() - width_in.mean())


def paired_skew(first, second, window):
    """Mean of first minus second, each first edge paired with the nearest second edge."""
    first = _times(first, "first edges")
    second = _times(second, "second edges")
    differences = []
    for edge in first:
        nearest = second[np.argmin(np.abs(second - edge))]
        if abs(nearest - edge) > window:
            raise MeasurementError(f"edge at {edge:.4e} s has no partner within {window:.1e} s")
        differences.append(edge - nearest)
    return float(np.mean(differences))


def input_capacitance(time, current, rises, vdd, period):
    """Charge drawn on each rising input edge over the swing (F).

    Each edge is integrated from a fifth of a period before it to three tenths after.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    rises = _times(rises, "input rising edges")
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise MeasurementError("current and time must be finite and of equal length")
    values = []
    for rise in rises:
        inside = (time >= rise - 0.2 * period) & (time <= rise + 0.3 * period)
        if rise - 0.2 * period < time[0] or rise + 0.3 * period > time[-1] or inside.sum() < 3:
            continue
        values.append(np.trapezoid(current[inside], time[inside]) / vdd)
    if not values:
        raise MeasurementError("no whole rising edge to integrate")
    capacitance = float(np.mean(values))
    if capacitance <= 0:
        raise MeasurementError("input draws no charge on its rising edge")
    return capacitance


def worst_magnitude(values):
    """The entry of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to compare")
    return float(values[np.argmax(np.abs(values))])


def transition_times(time, value, vdd, edge="rise", after=0.0, before=np.inf):
    """20-80% time of every whole edge of the given sense that starts inside the window (s)."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    starts = st.crossings(time, value, low if edge == "rise" else high, edge)
    ends = st.crossings(time, value, high if edge == "rise" else low, edge)
    times = []
    for index, start in enumerate(starts):
        if not after < start < before:
            continue
        later = ends[ends > start]
        following = starts[index + 1] if index + 1 < starts.size else np.inf
        if later.size and later[0] < following:
            times.append(later[0] - start)
    if not times:
        raise MeasurementError(f"no whole {edge} edge between {after:.3e} and {before:.3e} s")
    return np.array(times)


def _sampled(time, clock_falls, data_edges, judge, level, period, what):
    """Data edge minus clock fall, and JUDGE read just before the next clock fall."""
    data_edges = _times(data_edges, what)
    if clock_falls.size < 3:
        raise MeasurementError("fewer than three clock falling edges")
    offsets, decisions = [], []
    for this, following in zip(clock_falls[:-1], clock_falls[1:]):
        nearest = data_edges[np.argmin(np.abs(data_edges - this))]
        if abs(nearest - this) > 0.4 * period:
            continue
        read = following - 0.05 * period
        offsets.append(nearest - this)
        decisions.append(bool(np.interp(read, time, judge) > level))
    if len(offsets) < 2:
        raise MeasurementError(f"no {what} lies near a clock falling edge")
    return np.array(offsets), np.array(decisions)


def judgments(time, fb, ref, judge, vdd, period):
    """REF-rise minus FB-fall offset and the sampled JUDGE level for every FB falling edge.

    JUDGE is read just before the next FB fall, so it holds the decision of this one.
    """
    level = vdd / 2
    return _sampled(time, st.crossings(time, fb, level, "fall"),
                    st.crossings(time, ref, level, "rise"), judge, level, period, "REF rising edge")


def fall_judgments(time, dclk0, sclk, judge, vdd, period):
    """SCLK-fall minus DCLK0-fall offset and the sampled JUDGE level for every DCLK0 falling edge.

    Both are taken at the IP's own nodes, ahead of rx_ref and rx_fb.
    """
    level = vdd / 2
    return _sampled(time, st.crossings(time, dclk0, level, "fall"),
                    st.crossings(time, sclk, level, "fall"), judge, level, period, "SCLK falling edge")


def decision_point(offsets, decisions, first=True):
    """Offset at which JUDGE changes from `first`, its value at the smallest offsets.

    Midway between the last offset judged `first` and the earliest judged
    otherwise. The sweep must hold both answers and change answer exactly once.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.size != decisions.size or offsets.size < 2:
        raise MeasurementError("offsets and decisions must be equal and at least two")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order] == first
    if decisions.all() or not decisions.any():
        raise MeasurementError("the sweep never crosses the decision point")
    changes = np.count_nonzero(decisions[1:] != decisions[:-1])
    if changes != 1 or not decisions[0]:
        raise MeasurementError(f"JUDGE is not monotonic in the offset ({changes} changes)")
    last_first = offsets[decisions].max()
    first_other = offsets[~decisions].min()
    return float(0.5 * (last_first + first_other))


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def _fixture(sel_source, clki_clock, sclk_clock):
    """The signal path as the top connects it, with the lines replaced by a wire."""
    return f"""
VDD VDD 0 {{vdd}}
VSS VSS 0 0

* clocks
{clki_clock}
{sclk_clock}

* code bit SEL through a kit buffer
{sel_source}
Xsel_buf sel_src VSS VSS VDD VDD sel sky130_fd_sc_hd__buf_2

* receivers
Cwire_sclk sclk VSS {WIRE_SCLK}
Xrx_in  clki  cki  VDD VSS receiver
Vref_probe sclk sclk_rx 0
Xrx_ref sclk_rx ref VDD VSS receiver
Xrx_fb  dclk0 fb   VDD VSS receiver
Xrx_div sclk  sclk_div VDD VSS receiver
Cwire_cki      cki      VSS {WIRE_CKI}
Cwire_sclk_div sclk_div VSS {WIRE_SCLK_DIV}
Cdivider_input sclk_div VSS {LOGIC_INPUT}
Xmon_sclk_rx sclk mon_sclk VDD VSS receiver
Cmon_sclk mon_sclk VSS {MONITOR_FLOP}

* phase adjuster, then the mirror straight from CKM
Xadj cki ref fb sel judge ckm VDD VSS phase_adjuster
Xjudge_buf judge VSS VSS VDD VDD judge_out sky130_fd_sc_hd__buf_2
Cckm_wire ckm VSS {WIRE_CKM}
Xmirror ckm clk0 dclk0 VDD VSS output_mirror

* CLK0 load and monitor tap
XCload clk0 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Cclk0_wire clk0 VSS {WIRE_CLK0}
Xmon_clk0_rx clk0 mon_clk0 VDD VSS receiver
Cmon_clk0 mon_clk0 VSS {MONITOR_FLOP}
Cdclk0_wire dclk0 VSS {WIRE_DCLK0}

* phase detector on REF and FB
Cwire_ref ref VSS {WIRE_REF}
Cwire_fb  fb  VSS {WIRE_FB}
Xdetect ref fb early VDD VSS phase_detector
Xearly_buf early VSS VSS VDD VDD early_out sky130_fd_sc_hd__buf_2
"""


def path_deck(stop, switch):
    """SEL low, then high from `switch`, with CLKI and SCLK in phase."""
    clki = st.clock_source("clki", "clki", PERIOD, DUTY, 0.5e-9, stop, seed=1)
    sclk = st.clock_source("sclk", "sclk", PERIOD, DUTY, 0.5e-9, stop, seed=2)
    sel = f"Vsel sel_src VSS PWL(0 0 {switch:.4e} 0 {switch + 50e-12:.4e} {{vdd}})"
    vectors = " ".join(name if "(" in name else f"v({name})" for name in WAVES)
    return (st.deck_preamble("signal path: receivers, phase adjuster, output mirror")
            + _fixture(sel, clki, sclk) + f"""
.control
set num_threads=1
set wr_singlescale
option method=trap
tran 5p {stop:.4e}
wrdata path.txt {vectors}
rusage all
.endc
.end
""")


@dataclasses.dataclass(frozen=True)
class JudgeClock:
    period: float = PERIOD
    duty: float = DUTY
    drive: str = st.MIDDLE_DRIVE


def judge_deck(stop, sclk_rises, sclk_falls, name, vectors, clock=JudgeClock()):
    """CLKI as in the path run, and SCLK with its edges placed cycle by cycle."""
    clki = st.clock_source("clki", "clki", clock.period, clock.duty, 0.5e-9, stop, seed=1)
    sclk = st.edge_source("sclk", "sclk", sclk_rises, sclk_falls, drive=clock.drive)
    sel = "Vsel sel_src VSS 0"
    saved = " ".join(f"v({vector})" for vector in vectors)
    return (st.deck_preamble("judgment flop decision point")
            + _fixture(sel, clki, sclk) + f"""
.control
set num_threads=1
set wr_singlescale
option method=trap
tran 10p {stop:.4e}
wrdata {name}.txt {saved}
rusage all
.endc
.end
""")


def sclk_load(name):
    """SCLK's pin load as the top connects it, with REF loaded by the detector and adjuster."""
    return f"""
Cwire_sclk_{name} sclk_{name} VSS {WIRE_SCLK}
Xrx_ref_{name} sclk_{name} ref_{name} VDD VSS receiver
Xrx_div_{name} sclk_{name} div_{name} VDD VSS receiver
Cwire_div_{name} div_{name} VSS {WIRE_SCLK_DIV + LOGIC_INPUT}
Xmon_rx_{name} sclk_{name} mon_{name} VDD VSS receiver
Cmon_{name} mon_{name} VSS {MONITOR_FLOP}
Cwire_ref_{name} ref_{name} VSS {WIRE_REF}
Xdetect_{name} ref_{name} VSS early_{name} VDD VSS phase_detector
Xadj_{name} VSS ref_{name} VSS VSS judge_{name} ckm_{name} VDD VSS phase_adjuster
"""


def edge_deck(stop, drives):
    """SCLK through each kit buffer of `drives` (end name to cell) into its own pin load."""
    lines = [st.deck_preamble("SCLK edge range at the pin"), "VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    vectors = []
    for name, cell in drives.items():
        lines.append(st.clock_source(f"sclk_{name}", f"sclk_{name}", PERIOD, DUTY, 0.5e-9, stop,
                                     seed=2, drive=cell))
        lines.append(sclk_load(name))
        vectors += [f"sclk_{name}", f"ref_{name}"]
    saved = " ".join(f"v({vector})" for vector in vectors)
    lines.append(f"""
.control
set num_threads=1
set wr_singlescale
option method=trap
tran 5p {stop:.4e}
wrdata edges.txt {saved}
rusage all
.endc
.end
""")
    return "\n".join(lines), vectors


def read_single_scale(path, names):
    """wrdata with wr_singlescale: one time column, then one column a vector."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing simulation output {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"unreadable simulation output {path}: {error}") from error
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns, expected {len(names) + 1}")
    data = {"time": table[:, 0]}
    data.update({name: table[:, index + 1] for index, name in enumerate(names)})
    return data


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def edges(data, name, level, edge, after=0.0, before=np.inf):
    times = st.crossings(data["time"], data[name], level, edge)
    times = times[(times > after) & (times < before)]
    if times.size < 2:
        raise MeasurementError(f"{name} has fewer than two {edge} edges in the window")
    return times


def measure_path(data, vdd, switch):
    level = vdd / 2
    start = 0.5e-9 + SETTLE_CYCLES * PERIOD
    stop = data["time"][-1]
    figures = {}

    # receivers
    delays, distortion, rising = [], [], {}
    for source, output in [("clki", "cki"), ("sclk", "ref"), ("dclk0", "fb")]:
        for edge in ("rise", "fall"):
            delays.append(edge_delays(edges(data, source, level, edge, start, switch),
                                      edges(data, output, level, edge, start, switch),
                                      0.4 * PERIOD).mean())
        rising[output] = delays[-2]
        distortion.append(duty_distortion(edges(data, source, level, "rise", start, switch),
                                          edges(data, source, level, "fall", start, switch),
                                          edges(data, output, level, "rise", start, switch),
                                          edges(data, output, level, "fall", start, switch), PERIOD))
    figures["receiver_delay_ps"] = max(delays) * 1e12
    figures["receiver_duty_ps"] = worst_magnitude(distortion) * 1e12
    figures["receiver_fb_ref_ps"] = (rising["fb"] - rising["ref"]) * 1e12
    figures["ref_fb_difference_ps"] = (rising["ref"] - rising["fb"]) * 1e12
    figures["ref_fb_difference_abs_ps"] = abs(figures["ref_fb_difference_ps"])
    figures["dclk0_edge_ps"] = transition_times(
        data["time"], data["dclk0"], vdd, "rise", start, switch).mean() * 1e12
    figures["receiver_input_ff"] = input_capacitance(
        data["time"], data["i(vref_probe)"], edges(data, "sclk", level, "rise", start, switch),
        vdd, PERIOD) * 1e15

    # polarity mux, each CKM edge against the CKI edge that caused it
    windows = [(start, switch), (switch + 2 * PERIOD, stop)]
    mux = {}
    for sel, (after, before) in enumerate(windows):
        for out_edge in ("rise", "fall"):
            in_edge = out_edge if sel == 0 else ("fall" if out_edge == "rise" else "rise")
            mux[sel, out_edge] = edge_delays(edges(data, "cki", level, in_edge, after, before),
                                             edges(data, "ckm", level, out_edge, after, before),
                                             0.4 * PERIOD).mean()
    figures["mux_mismatch_ps"] = worst_magnitude(
        [mux[0, edge] - mux[1, edge] for edge in ("rise", "fall")]) * 1e12

    # mirror, SEL low
    figures["mirror_skew_ps"] = paired_skew(edges(data, "clk0", level, "rise", start, switch),
                                            edges(data, "dclk0", level, "rise", start, switch),
                                            0.25 * PERIOD) * 1e12
    figures["mirror_skew_fall_ps"] = paired_skew(edges(data, "clk0", level, "fall", start, switch),
                                                 edges(data, "dclk0", level, "fall", start, switch),
                                                 0.25 * PERIOD) * 1e12

    # insertion with SEL low, and where FB falls for the sweep
    figures["insertion_ps"] = edge_delays(edges(data, "clki", level, "rise", start, switch),
                                          edges(data, "clk0", level, "rise", start, switch),
                                          PERIOD).mean() * 1e12
    # How long after its own REF rise and SCLK fall each FB and DCLK0 fall comes.
    # CLKI and SCLK run in phase here, so the walks below place SCLK from these.
    lags = {"ref_fb": edge_delays(edges(data, "ref", level, "rise", start, switch),
                                  edges(data, "fb", level, "fall", start, switch), PERIOD).mean(),
            "sclk_dclk0": edge_delays(edges(data, "sclk", level, "fall", start, switch),
                                      edges(data, "dclk0", level, "fall", start, switch), PERIOD).mean()}
    return figures, lags


def walk_edges(first_edge, offsets, sclk_share, period=PERIOD, duty=DUTY):
    """SCLK source edges that put the walking edge `offsets[j]` after cycle j's zero point.

    first_edge is the source time of a zero offset in cycle SETTLE_CYCLES. The
    walking edge is SCLK's rise (sclk_share 0) or its fall (sclk_share duty),
    and the other edge keeps the duty.
    """
    offsets = np.asarray(offsets, dtype=float)
    walking = first_edge + period * (np.arange(offsets.size) - SETTLE_CYCLES) + offsets
    rises = walking - sclk_share * period
    if rises[0] < 0.2e-9:
        raise ValueError("the walk starts too early for the first SCLK rise")
    return rises, rises + duty * period


def judge_sweep(folder, name, first_edge, sclk_share, offsets, vectors, clock=JudgeClock()):
    rises, falls = walk_edges(first_edge, offsets, sclk_share, clock.period, clock.duty)
    stop = falls[-1] + 2 * clock.period
    st.run_ngspice(judge_deck(stop, rises, falls, name, vectors, clock), folder, name)
    sweep = read_single_scale(pathlib.Path(folder) / f"{name}.txt", list(vectors))
    after = sweep["time"] > first_edge - 0.5 * clock.period
    return {key: values[after] for key, values in sweep.items()}


def find_decision(folder, name, first_edge, sclk_share, span, vectors, pairing, first,
                  clock=JudgeClock(), downward=False):
    """Decision point of one edge pairing, from a coarse walk and a fine one.

    Both walks settle at the start of the whole span, so JUDGE enters each walk
    in the state it holds at the smallest offsets, or at the largest when the
    walks go downward. The flop's decision depends on the state it leaves, so
    the two walks must start alike.
    """
    low, high = span
    start = high if downward else low
    for stage, step in (("coarse", COARSE_WALK), ("fine", FINE_WALK)):
        walk = low + step * np.arange(int(np.ceil((high - low) / step)) + 1)
        if downward:
            walk = walk[::-1]
        offsets = np.concatenate([np.full(SETTLE_CYCLES, start), walk])
        sweep = judge_sweep(folder, f"{name}_{stage}", first_edge, sclk_share, offsets, vectors,
                            clock)
        point = decision_point(*pairing(sweep), first)
        low, high = point - FINE_HALF_SPAN, point + FINE_HALF_SPAN
    return point


def edge_figures(data, vdd, names):
    """SCLK's 20-80% rise time and rx_ref's rising delay for each drive (ps)."""
    level = vdd / 2
    start = 0.5e-9 + SETTLE_CYCLES * PERIOD
    rise_times, delays = {}, {}
    for name in names:
        sclk = f"sclk_{name}"
        rise_times[name] = 1e12 * transition_times(data["time"], data[sclk], vdd, "rise",
                                                   start).mean()
        delays[name] = 1e12 * edge_delays(edges(data, sclk, level, "rise", start),
                                          edges(data, f"ref_{name}", level, "rise", start),
                                          0.4 * PERIOD).mean()
    return rise_times, delays


def edge_shifts(delays):
    """rx_ref's delay at each end of the range less its delay at the middle (ps)."""
    missing = {"slow", "middle", "fast"} - set(delays)
    if missing:
        raise MeasurementError(f"no rx_ref delay for the {', '.join(sorted(missing))} drive")
    values = [delays[name] for name in ("slow", "middle", "fast")]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("rx_ref delays must be finite")
    return {"slow_ps": float(delays["slow"] - delays["middle"]),
            "fast_ps": float(delays["fast"] - delays["middle"])}


def measure_edges(folder, vdd, drives=None):
    """SCLK rise times and rx_ref delays with SCLK driven by each end and the middle."""
    drives = dict(st.SCLK_DRIVES if drives is None else drives)
    stop = 0.5e-9 + (SETTLE_CYCLES + EDGE_CYCLES) * PERIOD
    text, vectors = edge_deck(stop, drives)
    st.run_ngspice(text, folder, "edges")
    data = read_single_scale(pathlib.Path(folder) / "edges.txt", vectors)
    return edge_figures(data, vdd, list(drives))


def sclk_edge_shift(folder, vdd):
    """Shift of rx_ref's delay at the slow and fast ends of the SCLK range against the
    middle, positive when later (ps)."""
    return edge_shifts(measure_edges(folder, vdd)[1])


def fall_lag(time, sclk, dclk0, vdd, period, after):
    """Mean delay from each SCLK fall after `after` to the next DCLK0 fall, within a period."""
    level = vdd / 2
    falls = st.crossings(time, sclk, level, "fall")
    return float(edge_delays(falls[falls > after], st.crossings(time, dclk0, level, "fall"),
                             period).mean())


def least_late(figures):
    """The case whose JUDGE switch point lies least late after DCLK0's fall, as (name, ps)."""
    if not figures:
        raise MeasurementError("no judgment case measured")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("every judgment case needs a finite switch point")
    name = min(values, key=values.get)
    return name, values[name]


def judge_case(folder, vdd, period, duty, centre, drives=None):
    """SCLK fall less DCLK0 fall where JUDGE switches, at one rate and duty, for each
    SCLK drive (ps). The walks span CASE_HALF_SPAN either side of centre (s).

    For each drive, a first run with SCLK's source in phase with CLKI gives the
    lag from SCLK's fall at the pin to DCLK0's, and the walks are placed from it,
    so that the fine walk lands where the coarse one found the switch point.
    """
    folder = pathlib.Path(folder)
    drives = dict(st.SCLK_DRIVES if drives is None else drives)
    start = 0.5e-9 + SETTLE_CYCLES * period
    stop = start + LAG_CYCLES * period
    rises, falls = st.edge_times(period, duty, 0.5e-9, stop, seed=1)

    def falling(sweep):
        return fall_judgments(sweep["time"], sweep["dclk0"], sweep["sclk"], sweep["judge"], vdd,
                              period)

    points = {}
    for end, cell in drives.items():
        clock = JudgeClock(period, duty, cell)
        name = f"lag_{end}"
        st.run_ngspice(judge_deck(stop, rises, falls, name, ("sclk", "dclk0"), clock), folder,
                       name)
        data = read_single_scale(folder / f"{name}.txt", ["sclk", "dclk0"])
        lag = fall_lag(data["time"], data["sclk"], data["dclk0"], vdd, period, start)
        points[end] = 1e12 * find_decision(
            folder, f"judge_{end}", start + duty * period + lag, duty,
            (centre - CASE_HALF_SPAN, centre + CASE_HALF_SPAN), ("dclk0", "sclk", "judge"),
            falling, False, clock)
    return points


def measure_judgment(folder, vdd, loop_point_ps, cases=None):
    """judge_fall_CASE_END_ps for every case of JUDGE_CASES and SCLK drive.

    loop_point_ps is judge_fall_offset_ps, the loop clock's own case at the middle
    drive, which is kept rather than measured again.
    """
    cases = JUDGE_CASES if cases is None else cases
    figures = {}
    for name, (period, duty) in cases.items():
        drives = dict(st.SCLK_DRIVES)
        if (period, duty) == (PERIOD, DUTY):
            figures[f"judge_fall_{name}_middle_ps"] = loop_point_ps
            del drives["middle"]
        points = judge_case(pathlib.Path(folder) / name, vdd, period, duty,
                            1e-12 * loop_point_ps, drives)
        for end, value in points.items():
            figures[f"judge_fall_{name}_{end}_ps"] = value
    return figures


def measure(folder, vdd, rising_walk=True):
    """Path figures at this corner.

    judge_offset_ps is REF's rise minus FB's fall where JUDGE switches.
    judge_fall_offset_ps is SCLK's fall minus DCLK0's fall where JUDGE
    switches, both at the IP's nodes ahead of their receivers. JUDGE reads 1
    above it (SCLK still high when DCLK0 falls), so a positive figure means
    SCLK must fall that much after DCLK0 to be judged high. Both are taken
    walking the offset upwards, from JUDGE high for the rise and low for the
    fall. The flop keeps its state on a marginal sample, so the fall is walked
    down from JUDGE high as well: judge_fall_down_offset_ps is that switch
    point and judge_band_ps the upward one less it. Without rising_walk
    judge_offset_ps is left out.
    """
    folder = pathlib.Path(folder)

    # path run
    switch = 0.5e-9 + (SETTLE_CYCLES + MODE_CYCLES) * PERIOD
    stop = switch + (2 + MODE_CYCLES) * PERIOD
    st.run_ngspice(path_deck(stop, switch), folder, "path")
    data = read_single_scale(folder / "path.txt", WAVES)
    figures, lags = measure_path(data, vdd, switch)
    sclk_rise = 0.5e-9 + SETTLE_CYCLES * PERIOD
    sclk_fall = sclk_rise + DUTY * PERIOD

    # REF rise across FB fall
    def rising(sweep):
        return judgments(sweep["time"], sweep["fb"], sweep["ref"], sweep["judge"], vdd, PERIOD)

    if rising_walk:
        figures["judge_offset_ps"] = 1e12 * find_decision(
            folder, "judge", sclk_rise + lags["ref_fb"], 0.0, (SWEEP_START, SWEEP_STOP),
            ("fb", "ref", "judge"), rising, True)

    # SCLK fall across DCLK0 fall
    def falling(sweep):
        return fall_judgments(sweep["time"], sweep["dclk0"], sweep["sclk"], sweep["judge"], vdd, PERIOD)

    upward = find_decision(folder, "judge_fall", sclk_fall + lags["sclk_dclk0"], DUTY,
                           (FALL_START, FALL_STOP), ("dclk0", "sclk", "judge"), falling, False)
    downward = find_decision(folder, "judge_fall_down", sclk_fall + lags["sclk_dclk0"], DUTY,
                             (upward - DOWN_BELOW, upward + DOWN_ABOVE),
                             ("dclk0", "sclk", "judge"), falling, False, downward=True)
    figures["judge_fall_offset_ps"] = 1e12 * upward
    figures["judge_fall_down_offset_ps"] = 1e12 * downward
    figures["judge_band_ps"] = 1e12 * (upward - downward)
    return figures


def main():
    vdd = st.supply()
    folder = st.work_folder()
    figures = measure(folder, vdd)
    for name in ["receiver_delay_ps", "receiver_duty_ps", "receiver_input_ff", "mux_mismatch_ps",
                 "mirror_skew_ps", "judge_offset_ps", "insertion_ps", "mirror_skew_fall_ps",
                 "receiver_fb_ref_ps", "judge_fall_offset_ps", "dclk0_edge_ps",
                 "ref_fb_difference_ps", "ref_fb_difference_abs_ps", "judge_fall_down_offset_ps",
                 "judge_band_ps"]:
        st.figure(name, figures[name])

    cases = measure_judgment(folder / "cases", vdd, figures["judge_fall_offset_ps"])
    for name, value in cases.items():
        st.figure(name, value)
    least = least_late(cases)
    st.figure("judge_fall_least_ps", least[1])

    rise_times, delays = measure_edges(folder / "edges", vdd)
    for name in ("slow", "middle", "fast"):
        st.figure(f"sclk_edge_{name}_ps", rise_times.get(name))
    for name, value in edge_shifts(delays).items():
        st.figure(f"sclk_shift_{name}", value)


if __name__ == "__main__":
    st.run_bench(main, "path")

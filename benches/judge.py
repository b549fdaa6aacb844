#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# judge.py    judgment flop switch point with device mismatch
# -----------------------------------------------------------------------------

import pathlib

import numpy as np

from benches import path
from benches import spicetools as st
from benches.phase_detector import mismatch_header

MeasurementError = st.MeasurementError

FIRST          = 0.5e-9
LAG_SETTLE     = 2
LAG_CYCLES     = 2
DRIVE          = st.SCLK_DRIVES["slow"]

# Mismatch copies, all in one deck under one seed
COPIES         = 10
SEED           = 17

# SCLK's fall walks up across DCLK0's fall from JUDGE low, as on the path bench.
# The loop clock's nominal switch point is found by a coarse walk over the whole
# span and a fine one beside it, any slower case by a fine walk beside that, and
# the copies by one walk of 48 ps either side. Every walk settles at the bottom
# of the whole span, because the flop keeps its state on a marginal sample.
SPAN           = (-20e-12, 220e-12)
COARSE_STEP    = 10e-12
FINE_STEP      = 1e-12
FINE_HALF_SPAN = 7e-12
CASE_STEP      = 2e-12
CASE_HALF_SPAN = 10e-12
COPY_STEP      = 6e-12
COPY_HALF_SPAN = 48e-12
# A 25 ps step put the measured offsets up to 5 ps off the walk, so the path
# bench's 10 ps is kept.
TIME_STEP      = 10e-12

# The loop clock only: the path bench's 320 MHz cases lie within 4 ps of it and
# would add a quarter to the run.
CASES          = {"800": (path.PERIOD, path.DUTY)}
SIGMAS         = 3


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def switch_points(data, copies, vdd, period, after):
    """Each copy's SCLK fall less DCLK0 fall where JUDGE turns high, from the walk (s)."""
    points = []
    for index in range(copies):
        missing = [name for name in (f"dclk0_{index}", f"sclk{index}", f"judge{index}")
                   if name not in data]
        if missing:
            raise MeasurementError(f"copy {index}: no waveform for {', '.join(missing)}")
        inside = data["time"] > after
        wave = {name: data[f"{name}{index}"][inside] for name in ("dclk0_", "sclk", "judge")}
        offsets, decisions = path.fall_judgments(data["time"][inside], wave["dclk0_"],
                                                 wave["sclk"], wave["judge"], vdd, period)
        try:
            points.append(path.decision_point(offsets, decisions, first=False))
        except MeasurementError as error:
            raise MeasurementError(f"copy {index}: {error}") from error
    return np.array(points)


def late_margin(nominal, spread, sigmas=SIGMAS):
    """Least late nominal switch point less `sigmas` standard deviations of the copies.

    nominal maps each clock case to its switch point; spread holds the copies'
    switch points. Every value is in ps and must be finite.
    """
    if not nominal:
        raise MeasurementError("no nominal switch point")
    values = np.array(list(nominal.values()), dtype=float)
    spread = np.asarray(spread, dtype=float)
    if spread.ndim != 1 or spread.size < 3:
        raise MeasurementError(f"{spread.size} mismatch copies, need 3 or more")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(spread))):
        raise MeasurementError("switch points must be finite")
    sigma = float(np.std(spread, ddof=1))
    return float(values.min()) - sigmas * sigma, sigma


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pwl_source(name, rises, falls):
    points = st.pwl_points(rises, falls, 40e-12)
    lines = [f"V{name} {name} VSS PWL("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t} {v}" for t, v in points[index:index + 4]))
    return "\n".join(lines + ["+ )"])


def copy_lines(index):
    """One adjuster with its receivers, mirror and pin loads as the top connects them,
    the lines replaced by a wire and SEL low, as on the path bench."""
    return f"""
Xsclk_buf{index} sclk_src VSS VSS VDD VDD sclk{index} {DRIVE}
Cwire_sclk{index} sclk{index} VSS {path.WIRE_SCLK}
Xrx_ref{index} sclk{index} ref{index} VDD VSS receiver
Xrx_div{index} sclk{index} div{index} VDD VSS receiver
Cwire_div{index} div{index} VSS {path.WIRE_SCLK_DIV + path.LOGIC_INPUT}
Xrx_mon{index} sclk{index} mon{index} VDD VSS receiver
Cmon{index} mon{index} VSS {path.MONITOR_FLOP}
Xclki_buf{index} clki_src VSS VSS VDD VDD clki{index} sky130_fd_sc_hd__clkbuf_4
Xrx_in{index} clki{index} cki{index} VDD VSS receiver
Cwire_cki{index} cki{index} VSS {path.WIRE_CKI}
Cwire_ckm{index} ckm{index} VSS {path.WIRE_CKM}
Xmirror{index} ckm{index} clk0_{index} dclk0_{index} VDD VSS output_mirror
XCload{index} clk0_{index} VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Cwire_clk0_{index} clk0_{index} VSS {path.WIRE_CLK0}
Cwire_dclk0_{index} dclk0_{index} VSS {path.WIRE_DCLK0}
Xrx_fb{index} dclk0_{index} fb{index} VDD VSS receiver
Cwire_ref{index} ref{index} VSS {path.WIRE_REF}
Cwire_fb{index} fb{index} VSS {path.WIRE_FB}
Xdetect{index} ref{index} fb{index} early{index} VDD VSS phase_detector
Xadj{index} cki{index} ref{index} fb{index} VSS judge{index} ckm{index} VDD VSS phase_adjuster
Xjudge_buf{index} judge{index} VSS VSS VDD VDD judge_out{index} sky130_fd_sc_hd__buf_2
"""


def judge_deck(header_path, copies, line_edges, sclk_edges, stop, name, step):
    """`copies` adjusters on shared CLKI and SCLK sources, each through its own buffer."""
    vectors = []
    for index in range(copies):
        vectors += [f"sclk{index}", f"dclk0_{index}", f"judge{index}"]
    saved = " ".join(f"v({vector})" for vector in vectors)
    body = [f"* judgment flop switch point, {copies} copies", f".include {header_path}",
            f".include {st.netlist()}", f".include {st.kit_cells()}",
            "VDD VDD 0 {vdd}", "VSS VSS 0 0",
            pwl_source("clki_src", *line_edges), pwl_source("sclk_src", *sclk_edges)]
    body += [copy_lines(index) for index in range(copies)]
    body += [f".save {saved}", ".control", "set num_threads=1", "set wr_singlescale",
             "option method=trap", f"tran {step:.4e} {stop:.4e}", f"wrdata {name}.txt {saved}",
             "rusage all", ".endc", ".end"]
    return "\n".join(body) + "\n", vectors


def ramp_offsets(low, high, step, settle=SPAN[0]):
    """Settling cycles at settle, then a rise from low to high."""
    if high <= low or step <= 0 or settle > low:
        raise ValueError("a ramp needs settle <= low < high and a positive step")
    walk = low + step * np.arange(int(np.floor((high - low) / step + 1e-9)) + 1)
    return np.concatenate([np.full(path.SETTLE_CYCLES, settle), walk])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def fall_lag(folder, vdd, period, duty):
    """DCLK0's fall less SCLK's at the IP's nodes with both sources in phase (s)."""
    stop = FIRST + (LAG_SETTLE + LAG_CYCLES) * period
    edges = st.edge_times(period, duty, FIRST, stop)
    text, vectors = judge_deck(st.header(), 1, edges, edges, stop, "lag", TIME_STEP)
    st.run_ngspice(text, folder, "lag")
    data = path.read_single_scale(pathlib.Path(folder) / "lag.txt", vectors)
    return path.fall_lag(data["time"], data["sclk0"], data["dclk0_0"], vdd, period,
                         FIRST + LAG_SETTLE * period)


def walk(folder, name, header_path, copies, vdd, period, duty, lag, span, step):
    """Switch point of every copy on one upward walk of SCLK's fall (s)."""
    offsets = ramp_offsets(*span, step)
    first_edge = FIRST + (path.SETTLE_CYCLES + duty) * period + lag
    sclk_edges = path.walk_edges(first_edge, offsets, duty, period, duty)
    stop = sclk_edges[1][-1] + 2 * period
    line_edges = st.edge_times(period, duty, FIRST, stop)
    text, vectors = judge_deck(header_path, copies, line_edges, sclk_edges, stop, name,
                               TIME_STEP)
    st.run_ngspice(text, folder, name)
    data = path.read_single_scale(pathlib.Path(folder) / f"{name}.txt", vectors)
    return switch_points(data, copies, vdd, period, first_edge - 0.5 * period)


def measure(folder, vdd, cases=None, copies=COPIES, seed=SEED):
    """Nominal switch point of each clock case and the copies' spread at 800 MHz (ps)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = CASES if cases is None else cases
    lags = {name: fall_lag(folder / name, vdd, period, duty)
            for name, (period, duty) in cases.items()}
    loop_case = next(name for name, clock in cases.items() if clock == (path.PERIOD, path.DUTY))

    # loop clock
    coarse = walk(folder / loop_case, "coarse", st.header(), 1, vdd, path.PERIOD, path.DUTY,
                  lags[loop_case], SPAN, COARSE_STEP)[0]
    point = walk(folder / loop_case, "fine", st.header(), 1, vdd, path.PERIOD, path.DUTY,
                 lags[loop_case], (coarse - FINE_HALF_SPAN, coarse + FINE_HALF_SPAN), FINE_STEP)[0]
    nominal = {loop_case: 1e12 * point}

    # slower clocks
    for name, (period, duty) in cases.items():
        if name != loop_case:
            nominal[name] = 1e12 * walk(folder / name, "fine", st.header(), 1, vdd, period, duty,
                                        lags[name],
                                        (point - CASE_HALF_SPAN, point + CASE_HALF_SPAN),
                                        CASE_STEP)[0]

    # mismatch copies
    header_path = mismatch_header(folder, seed)
    spread = 1e12 * walk(folder / "mismatch", "mismatch", header_path, copies, vdd, path.PERIOD,
                         path.DUTY, lags[loop_case],
                         (point - COPY_HALF_SPAN, point + COPY_HALF_SPAN), COPY_STEP)
    return nominal, spread


def main():
    vdd = st.supply()
    nominal, spread = measure(st.work_folder("judge"), vdd)
    for name, value in nominal.items():
        st.figure(f"switch_{name}_ps", value)
    margin, sigma = late_margin(nominal, spread)
    st.figure("switch_least_ps", min(nominal.values()))
    st.figure("mismatch_mean_ps", float(np.mean(spread)))
    st.figure("mismatch_sigma_ps", sigma)
    st.figure("mismatch_least_ps", float(np.min(spread)))
    st.figure("late_margin_ps", margin)


if __name__ == "__main__":
    st.run_bench(main, "judge")

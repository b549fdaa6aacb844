#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phase_detector.py    detector decisions and offset between its neighbours
# -----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import loopmeasure
from benches import spicetools as tools

MeasurementError = tools.MeasurementError

PERIOD     = 1.25e-9
DUTY       = 0.45
# FB's source leads REF by the mirror delay and up to half a period, and
# its first edge must still fall after time zero.
FIRST_EDGE = 0.8e-9
EDGE       = 40e-12
STEP       = 10e-12
WORKERS    = 2

# Offset search. The latches power up undecided, so the decision of the last
# full cycle is read.
CYCLES     = 4
RESOLUTION = 0.5e-12
# The skew range is off centre by a quarter step, so no midpoint is an exact
# tie, which a noiseless run holds metastable.
LOW        = -24.125e-12
HIGH       = 24e-12

# Decision cases: FB jumps from one side of REF to the other after HOLD
# cycles, so a detector that fails to re-arm keeps a stale answer.
HOLD       = 3
AFTER      = 3
SETTLE     = 1
CASE_STEP  = 25e-12
TIE_PS     = 15.0
GUARD_PS   = 30.0
SAMPLE     = 0.1
CASES = [
    # period   duty  skews in ps
    (1.25e-9,  0.40, [25, 100, 300, 350, 450, 575]),
    (1.25e-9,  0.45, [25, 100, 300, 350, 450, 575]),
    (1.25e-9,  0.60, [25, 100, 300, 350, 450, 575]),
    (3.125e-9, 0.40, [150, 1000]),
    (3.125e-9, 0.60, [150, 1000]),
]

# Wire loads as in the top deck, and the 200 fF MIM on CLK0
WIRE       = {"sclk": "5f", "ref": "4f", "fb": "4f", "dclk0": "2f"}
CLK0_CAP   = "W=10 L=10"

# Mismatch copies, CHUNK to a deck, so that a deck stays near 1.5 GB at ss
# (thirty in one deck took 4.2 GB). Each deck has its own seed, counting up
# from SEED, and the decks run one after another. FB is ramped against REF
# at RAMP_STEP a cycle, so each copy's switch point comes from one transient.
# A copy at ss switched beyond -12 ps, so the ramp spans 21 ps either way. A
# 3 ps step reads each switch point within 1.5 ps in 18 cycles, where 1 ps
# steps over 12 ps each way took 28 cycles and 10.8 CPU-minutes a corner.
COPIES     = 30
CHUNK      = 10
SEED       = 11
RAMP_LOW   = -21e-12
RAMP_HIGH  = 21e-12
RAMP_STEP  = 3e-12
RAMP_SETTLE = 3
# Each copy's ramp is placed from its own mirror delay, measured in a deck of
# the same copies under the same seed, so it must start this close to RAMP_LOW.
RAMP_PLACED = 1e-12


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def decision(time, early, instants, vdd):
    """EARLY as a logic level at the last of the given instants."""
    if len(instants) < 1:
        raise MeasurementError("no instant to read EARLY at")
    level = tools.levels_at(time, early, instants[-1:])[0]
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasurementError(f"EARLY is not at a rail when sampled: {level:.3f} V")
    return bool(level > 0.5 * vdd)


def paired_skews(ref_rises, fb_rises, period):
    """FB rise minus REF rise for each REF rise, NaN where no single FB rise lies within half a period."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if ref_rises.size == 0 or fb_rises.size == 0:
        raise MeasurementError(f"{ref_rises.size} REF and {fb_rises.size} FB rises")
    if period <= 0 or np.any(np.abs(np.diff(ref_rises) - period) > 0.1 * period):
        raise MeasurementError("REF rises are not spaced by the period")
    skews = np.full(ref_rises.size, np.nan)
    for index, reference in enumerate(ref_rises):
        near = fb_rises[np.abs(fb_rises - reference) < 0.5 * period]
        if near.size == 1:
            skews[index] = near[0] - reference
    return skews


def high_fraction(rises, falls, period):
    """Mean high time of a clock as a fraction of the period."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    highs = []
    for index, rise in enumerate(rises):
        after = falls[falls > rise]
        if after.size == 0:
            break
        if index + 1 < rises.size and after[0] > rises[index + 1]:
            raise MeasurementError("a high phase spans two rises")
        highs.append(after[0] - rise)
    if len(highs) < 2:
        raise MeasurementError(f"{len(highs)} complete high phases, need 2")
    fraction = float(np.mean(highs)) / period
    if not 0 < fraction < 1:
        raise MeasurementError(f"high phase of {fraction:.2f} periods")
    return fraction


def count_wrong(time, early, ref_rises, skews, period, duty, vdd, settle=SETTLE):
    """Wrong decisions inside and beyond the capture range, and the number judged.

    The decision taken at REF rise k is read just before rise k + 1. It is
    wrong when EARLY is not at a rail or does not say whether FB rose first.
    Skews under TIE_PS are not judged. A skew counts as beyond the capture
    range when it is within GUARD_PS of the shorter of FB's high and low
    phases (duty is FB's own, as it reaches the receiver), where FB early by
    d cannot be told from FB late by one period minus d.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    skews = np.asarray(skews, dtype=float)
    if ref_rises.size != skews.size or ref_rises.size < settle + 2:
        raise MeasurementError(f"{ref_rises.size} REF rises and {skews.size} skews, need {settle + 2} or more")
    if not 0 < duty < 1:
        raise ValueError("duty must lie between 0 and 1")
    instants = ref_rises[settle + 1:] - SAMPLE * period
    levels = tools.levels_at(time, early, instants)
    capture = 1e12 * min(duty, 1 - duty) * period - GUARD_PS
    inside = beyond = judged = 0
    for level, skew in zip(levels, 1e12 * skews[settle:-1]):
        if not np.isfinite(skew) or abs(skew) < TIE_PS:
            continue
        judged += 1
        right = (level > 0.8 * vdd) if skew < 0 else (level < 0.2 * vdd)
        if not right:
            if abs(skew) < capture:
                inside += 1
            else:
                beyond += 1
    return inside, beyond, judged


def decision_delay(early_crossings, ref_rises):
    """Longest time from a REF rise to the next change of EARLY."""
    early_crossings = np.asarray(early_crossings, dtype=float)
    ref_rises = np.asarray(ref_rises, dtype=float)
    if early_crossings.size == 0:
        raise MeasurementError("EARLY never changes")
    delays = []
    for crossing in early_crossings:
        before = ref_rises[ref_rises < crossing]
        if before.size == 0:
            continue
        delays.append(crossing - before[-1])
    if not delays:
        raise MeasurementError("no EARLY change follows a REF rise")
    return float(max(delays))


def bisect_switch(decide, low, high, resolution):
    """Switching skew of each copy, where EARLY turns from 1 (FB early) to 0.

    decide(skews) returns the EARLY decisions and the skews measured at the
    receiver inputs. The result carries the measured skew's own offset from
    the programmed one, so clock buffer mismatch drops out.
    """
    low = np.array(low, dtype=float, ndmin=1)
    high = np.array(high, dtype=float, ndmin=1)
    if low.shape != high.shape or np.any(high <= low) or resolution <= 0:
        raise ValueError("bisection needs low < high for every copy and a positive resolution")
    bottom, top = low.copy(), high.copy()

    fixture = None
    while fixture is None or np.max(high - low) > resolution:
        middle = 0.5 * (low + high)
        early, measured = decide(middle)
        early = np.asarray(early, dtype=bool)
        low = np.where(early, middle, low)
        high = np.where(early, high, middle)
        fixture = np.asarray(measured, dtype=float) - middle

    # A copy that never changed one of its ends has its switch point outside
    # the range, or EARLY has the wrong sense.
    stuck = (low == bottom) | (high == top)
    if np.any(stuck):
        raise MeasurementError(f"copies {np.nonzero(stuck)[0]} switch outside the skew range")
    return 0.5 * (low + high) + fixture


def ramp_switch(skews, early):
    """Skew where EARLY turns from 1 (FB early) to 0 on a rising ramp.

    Midway between the last cycle judged early and the first judged late.
    The ramp must rise every cycle and EARLY must change exactly once.
    """
    skews = np.asarray(skews, dtype=float)
    early = np.asarray(early, dtype=bool)
    if skews.ndim != 1 or skews.shape != early.shape or skews.size < 2:
        raise MeasurementError("a ramp needs equal skews and decisions, two or more")
    if not np.all(np.isfinite(skews)) or np.any(np.diff(skews) <= 0):
        raise MeasurementError("the measured skew does not rise every cycle")
    changes = np.nonzero(early[1:] != early[:-1])[0]
    if not early[0] or early[-1]:
        raise MeasurementError("EARLY does not turn from 1 to 0 inside the ramp")
    if changes.size != 1:
        raise MeasurementError(f"EARLY changes {changes.size} times on the ramp")
    index = changes[0]
    return float(0.5 * (skews[index] + skews[index + 1]))


def ramp_decisions(time, early, ref_rises, vdd, settle=RAMP_SETTLE):
    """EARLY after each REF rise from the settle cycle on, read just before the next rise."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    if ref_rises.size < settle + 3:
        raise MeasurementError(f"{ref_rises.size} REF rises, need {settle + 3} or more")
    levels = tools.levels_at(time, early, ref_rises[settle + 1:] - SAMPLE * PERIOD)
    between = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(between):
        raise MeasurementError(f"EARLY is not at a rail when sampled: {levels[between][0]:.3f} V")
    return levels > 0.5 * vdd


def ramp_skews(low=RAMP_LOW, high=RAMP_HIGH, step=RAMP_STEP, settle=RAMP_SETTLE):
    """Programmed skew of every cycle: settle cycles at low, then a rise to high."""
    if high <= low or step <= 0:
        raise ValueError("a ramp needs low < high and a positive step")
    walk = low + step * np.arange(int(np.floor((high - low) / step + 1e-9)) + 1)
    return np.concatenate([np.full(settle, low), walk])


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def check_cells(netlist_path):
    text = pathlib.Path(netlist_path).read_text()
    missing = [cell for cell in ("receiver", "phase_detector", "phase_adjuster", "output_mirror")
               if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M)]
    if missing:
        raise tools.SimulationError(f"the netlist lacks {', '.join(missing)}")


def pwl_clock(name, node, rises, duty, period):
    """A PWL clock with the given rise times through a kit clkbuf_4."""
    rises = np.asarray(rises, dtype=float)
    points = tools.pwl_points(rises, rises + duty * period, EDGE)
    lines = [f"V{name} {name}_src VSS PWL("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t} {v}" for t, v in points[index:index + 4]))
    lines += ["+ )", f"X{name}_buf {name}_src VSS VSS VDD VDD {node} sky130_fd_sc_hd__clkbuf_4"]
    return "\n".join(lines)


def fb_rises(period, count, before, after=None, hold=None):
    """FB source rises at a skew that changes after hold cycles.

    A jump ahead is made as a jump back of one period less, so no FB pulse
    is ever shorter than the source's own.
    """
    rises = FIRST_EDGE + period * np.arange(count) + before
    if hold is not None:
        shift = after - before
        if shift < 0:
            shift += period
        rises[hold:] += shift
    return rises[rises > EDGE]


def copy_lines(index, ref_rises, fb_source_rises, duty, period, fb_clock=None):
    ref, fb, dclk0 = f"ref{index}", f"fb{index}", f"dclk0_{index}"
    return [
        pwl_clock(f"sclk{index}", f"sclk{index}", ref_rises, duty, period),
        fb_clock or pwl_clock(f"line{index}", f"line{index}", fb_source_rises, duty, period),
        f"Xmirror{index} line{index} clk0_{index} {dclk0} VDD VSS output_mirror",
        f"XCclk0_{index} clk0_{index} VSS sky130_fd_pr__cap_mim_m3_1 {CLK0_CAP} MF=1 m=1",
        f"Xrx_ref{index} sclk{index} {ref} VDD VSS receiver",
        f"Xrx_fb{index}  {dclk0} {fb} VDD VSS receiver",
        # SCLK also feeds rx_div and the monitor's own receiver in the top.
        f"Xrx_div{index} sclk{index} sclk_div{index} VDD VSS receiver",
        f"Xrx_mon{index} sclk{index} sclk_mon{index} VDD VSS receiver",
        f"Cwire_sclk{index} sclk{index} VSS {WIRE['sclk']}",
        f"Cwire_{ref} {ref} VSS {WIRE['ref']}",
        f"Cwire_{fb} {fb} VSS {WIRE['fb']}",
        f"Cwire_{dclk0} {dclk0} VSS {WIRE['dclk0']}",
        f"Xdetect{index} {ref} {fb} early{index} VDD VSS phase_detector",
        # Only the adjuster's REF and FB pin loads matter here, so CKI and SEL are tied low.
        f"Xadjust{index} VSS {ref} {fb} VSS judge{index} ckm{index} VDD VSS phase_adjuster",
        f"Xearly_load{index} early{index} VSS VSS VDD VDD early_buf{index} sky130_fd_sc_hd__buf_2",
    ]


def deck(title, header_path, copies, stop, output, step=STEP, pins=False):
    """copies is a list of (index, REF rises, FB source rises, duty, period)."""
    body = [f"* {title}", f".include {header_path}", f".include {tools.netlist()}",
            f".include {tools.kit_cells()}", ".options method=trap", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    vectors = []
    for index, ref_rises, fb_source_rises, duty, period in copies:
        body += copy_lines(index, ref_rises, fb_source_rises, duty, period)
        vectors += [f"v(sclk{index})", f"v(dclk0_{index})", f"v(early{index})"]
        if pins:
            vectors += [f"v(ref{index})", f"v(fb{index})"]
    body += [".control", "set num_threads=1", f"tran {step} {stop}",
             f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(body) + "\n", vectors


def mismatch_header(folder, seed):
    """The corner header with device mismatch on and its own seed."""
    text = pathlib.Path(tools.header()).read_text()
    text, switched = re.subn(r"(?im)^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>1", text)
    if not switched:
        raise tools.SimulationError("the corner header does not set MC_MM_SWITCH")
    text, seeded = re.subn(r"(?im)^\s*\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
    if not seeded:
        text += f".option seed={seed}\n"
    path = pathlib.Path(folder) / f"header_mismatch_{seed}.sp"
    path.write_text(text)
    return str(path)


def run_deck(folder, name, text, vectors):
    tools.run_ngspice(text, folder, name)
    return tools.read_wrdata(pathlib.Path(folder) / f"{name}.txt", vectors)


def last_skew(ref_rises, fb_rises, index):
    pairs = paired_skews(ref_rises, fb_rises, PERIOD)[-2:]
    if not np.all(np.isfinite(pairs)):
        raise MeasurementError(f"copy {index}: FB and REF edges do not pair up")
    return float(pairs.mean())


class Detector:
    """Runs the copies at given skews of DCLK0 against SCLK and reads their decisions.

    The copies are split over one deck for each header, at most WORKERS side
    by side. Each header carries its own seed, so no two decks draw the same
    mismatch. The mirror delay is measured once and taken off the programmed
    skews.
    """

    def __init__(self, folder, headers, copies):
        self.folder = pathlib.Path(folder)
        self.headers = [headers] if isinstance(headers, str) else list(headers)
        self.groups = np.array_split(np.arange(copies), min(len(self.headers), copies))
        self.copies = copies
        self.vdd = tools.supply()
        check_cells(tools.netlist())
        self.runs = 0
        self.pin_fixture = np.zeros(copies)
        self.mirror = np.zeros(copies)
        self.mirror = self(np.zeros(copies))[1]

    def run_group(self, name, header_path, indexes, skews):
        stop = FIRST_EDGE + (CYCLES - 1 + DUTY) * PERIOD + 0.2e-9
        count = CYCLES + 1
        ref_rises = FIRST_EDGE + PERIOD * np.arange(count)
        copies = [(index, ref_rises, fb_rises(PERIOD, count, skew - self.mirror[index]), DUTY, PERIOD)
                  for index, skew in zip(indexes, skews)]
        text, vectors = deck(f"phase detector against FB skew, {len(indexes)} copies",
                             header_path, copies, stop, f"{name}.txt", pins=True)
        data = run_deck(self.folder, name, text, vectors)
        time, level = data["time"], 0.5 * self.vdd
        early, measured, pins = [], [], []
        for index in indexes:
            def rises(node):
                return tools.crossings(time, data[f"v({node})"], level, "rise")
            ref_rise = rises(f"sclk{index}")
            early.append(decision(time, data[f"v(early{index})"], ref_rise[-1:] - SAMPLE * PERIOD, self.vdd))
            measured.append(last_skew(ref_rise, rises(f"dclk0_{index}"), index))
            pins.append(last_skew(rises(f"ref{index}"), rises(f"fb{index}"), index))
        return early, measured, pins

    def __call__(self, skews):
        skews = np.broadcast_to(np.asarray(skews, dtype=float), (self.copies,))
        names = [f"run{self.runs:02d}_{group}" for group in range(len(self.groups))]
        self.runs += 1
        with ThreadPoolExecutor(min(WORKERS, len(self.groups))) as pool:
            results = list(pool.map(lambda job: self.run_group(job[0], job[1], job[2], skews[job[2]]),
                                    zip(names, self.headers, self.groups)))
        early = np.concatenate([np.array(result[0], dtype=bool) for result in results])
        measured = np.concatenate([np.array(result[1], dtype=float) for result in results])
        pins = np.concatenate([np.array(result[2], dtype=float) for result in results])
        self.pin_fixture = pins - measured
        return early, measured


def search_offsets(detector):
    """Skews in ps where EARLY flips, as DCLK0 minus SCLK and as FB minus REF at the detector's pins."""
    offsets = bisect_switch(detector, np.full(detector.copies, LOW), np.full(detector.copies, HIGH), RESOLUTION)
    return 1e12 * offsets, 1e12 * (offsets + detector.pin_fixture)


def measure_offset(folder):
    """Nominal detector offset in ps: DCLK0 minus SCLK skew at which EARLY flips."""
    return float(search_offsets(Detector(folder, tools.header(), 1))[0][0])


def read_columns(path, names):
    """wrdata with wr_singlescale: one time column, then one column a vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing simulation output {path}")
    values = np.fromfile(path, sep=" ")
    columns = len(names) + 1
    if values.size < 2 * columns or values.size % columns or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} does not hold {columns} finite columns")
    table = values.reshape(-1, columns)
    data = {"time": table[:, 0]}
    data.update({name: table[:, index + 1] for index, name in enumerate(names)})
    return data


def ramp_clock(name, first_rise, period, duty, start, rate, ramp_from):
    """Smooth clock through a kit clkbuf_4 whose rises come `start` late, and from
    ramp_from on later still by `rate` seconds a second.

    A PWL corner is a breakpoint, and thirty sources with their own corners
    cost several times the run, so FB's sources set none.
    """
    turn = math.pi * (0.5 - duty)
    level = math.sin(turn)
    sharpness = period / (math.pi * EDGE * math.cos(turn))
    middle = first_rise + EDGE / 2 + start
    gate = f"0.5*(1+tanh((time-{middle - (1 - duty) * period / 2:.6e})/{tools.SMOOTH_TAU:.3e}))"
    shift = f"{start:.6e}+{rate:.6e}*max(0,time-{ramp_from:.6e})"
    phase = f"6.283185307*(time-{first_rise + EDGE / 2:.6e}-({shift}))/{period:.6e}+{turn:.9f}"
    shape = f"{gate}*0.5*(1+tanh({sharpness:.6f}*(sin({phase})-{level:.9f})))"
    return "\n".join([f"B{name} {name}_src VSS V={{vdd}}*{shape}",
                      f"X{name}_buf {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__clkbuf_4"])


def ramp_deck(header_path, copies, mirror, low, rate, cycles, title):
    """Every copy in one deck, each FB source placed by its own mirror delay so that
    DCLK0 less SCLK starts at low and rises by rate a second from cycle RAMP_SETTLE."""
    count = cycles + 1
    ref_rises = FIRST_EDGE + PERIOD * (1 + np.arange(count))
    mirror = np.broadcast_to(np.asarray(mirror, dtype=float), (copies,))
    # DCLK0's last rise comes 0.46 ns after REF's at ss, past 0.3 of a period
    stop = ref_rises[-1] + 0.6 * PERIOD
    body = [f"* {title}", f".include {header_path}", f".include {tools.netlist()}",
            f".include {tools.kit_cells()}", ".options method=trap", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    vectors = []
    for index in range(copies):
        fb_clock = ramp_clock(f"line{index}", ref_rises[0], PERIOD, DUTY, low - mirror[index], rate,
                              ref_rises[min(RAMP_SETTLE, cycles)])
        body += copy_lines(index, ref_rises, None, DUTY, PERIOD, fb_clock)
        vectors += [f"sclk{index}", f"dclk0_{index}", f"ref{index}", f"fb{index}", f"early{index}"]
    # Keeping only the read nodes cut the ramp deck's 4.6 GB at ss by 0.4 GB.
    saved = " ".join(f"v({vector})" for vector in vectors)
    body += [f".save {saved}", ".control", "set num_threads=1", "set wr_singlescale",
             f"tran {STEP} {stop}", f"wrdata ramp.txt {saved}",
             "rusage all", ".endc", ".end"]
    return "\n".join(body) + "\n", vectors


def mirror_delays(data, copies, vdd):
    """DCLK0 less SCLK of each copy over its last two cycles with FB's source in phase (s)."""
    time, level = data["time"], 0.5 * vdd
    delays = []
    for index in range(copies):
        delays.append(last_skew(tools.crossings(time, data[f"sclk{index}"], level, "rise"),
                                tools.crossings(time, data[f"dclk0_{index}"], level, "rise"), index))
    return np.array(delays)


def ramp_offsets(data, copies, vdd, start=None):
    """Each copy's switch point as DCLK0 minus SCLK and as FB minus REF at the pins (s).

    With start, every copy's measured skew must begin within RAMP_PLACED of it.
    """
    time, level = data["time"], 0.5 * vdd
    offsets, pins = [], []
    for index in range(copies):
        def rises(node):
            return tools.crossings(time, data[node], level, "rise")
        ref_rises, pin_rises = rises(f"sclk{index}"), rises(f"ref{index}")
        if pin_rises.size != ref_rises.size:
            raise MeasurementError(f"copy {index}: {ref_rises.size} SCLK and {pin_rises.size} REF rises")
        early = ramp_decisions(time, data[f"early{index}"], ref_rises, vdd)
        cycles = slice(RAMP_SETTLE, RAMP_SETTLE + early.size)
        skews = paired_skews(ref_rises, rises(f"dclk0_{index}"), PERIOD)[cycles]
        if start is not None and not abs(skews[0] - start) <= RAMP_PLACED:
            raise MeasurementError(f"copy {index}: the ramp starts at {1e12 * skews[0]:.2f} ps, "
                                   f"not at {1e12 * start:.2f} ps")
        at_pins = paired_skews(pin_rises, rises(f"fb{index}"), PERIOD)[cycles]
        try:
            offsets.append(ramp_switch(skews, early))
            pins.append(ramp_switch(at_pins, early))
        except MeasurementError as error:
            raise MeasurementError(f"copy {index}: {error}") from error
    return np.array(offsets), np.array(pins)


def mismatch_chunks(copies=COPIES, seed=SEED, size=CHUNK):
    """Seed, first copy and number of copies of each mismatch deck."""
    if copies < 1 or size < 1:
        raise ValueError("mismatch decks need one copy or more")
    return [(seed + number, first, min(size, copies - first))
            for number, first in enumerate(range(0, copies, size))]


def measure_chunk(folder, copies, seed, vdd):
    """Offsets in s of one deck's copies at the receiver inputs and at the pins.

    A short deck of the same copies under the same seed gives each copy's
    mirror delay, which places its ramp.
    """
    header_path = mismatch_header(folder, seed)
    zero = np.zeros(copies)
    text, vectors = ramp_deck(header_path, copies, zero, 0.0, 0.0, CYCLES,
                              f"phase detector mirror delays, {copies} copies, seed {seed}")
    tools.run_ngspice(text, folder / "mirror", "ramp")
    mirror = mirror_delays(read_columns(folder / "mirror" / "ramp.txt", vectors), copies, vdd)

    skews = ramp_skews()
    text, vectors = ramp_deck(header_path, copies, mirror, skews[0], RAMP_STEP / PERIOD, skews.size,
                              f"phase detector mismatch, {copies} copies, seed {seed}, FB ramped")
    seconds = tools.run_ngspice_timed(text, folder, "ramp")[1]
    print(f"mismatch ramp: {copies} copies, seed {seed}, {seconds / 60:.2f} CPU minutes",
          file=sys.stderr)
    return ramp_offsets(read_columns(folder / "ramp.txt", vectors), copies, vdd, skews[0])


def measure_mismatch(folder, copies=COPIES, seed=SEED, size=CHUNK):
    """Offsets in ps of the detector copies with device mismatch, at the receiver inputs and at the pins.

    The decks run one after another, each in its own folder under its own seed,
    and each instance in a deck draws its own mismatch.
    """
    folder = pathlib.Path(folder)
    vdd = tools.supply()
    offsets, pins = [], []
    for chunk_seed, first, count in mismatch_chunks(copies, seed, size):
        chunk_folder = folder / f"copies_{first}_{first + count - 1}"
        chunk_folder.mkdir(parents=True, exist_ok=True)
        chunk_offsets, chunk_pins = measure_chunk(chunk_folder, count, chunk_seed, vdd)
        offsets.append(chunk_offsets)
        pins.append(chunk_pins)
    return 1e12 * np.concatenate(offsets), 1e12 * np.concatenate(pins)


def case_jobs(mirror, cases=CASES):
    """One deck for each case copy, because copies in one deck share every time step."""
    jobs = []
    for group, (period, duty, skews) in enumerate(cases):
        count = HOLD + AFTER + 1
        ref_rises = FIRST_EDGE + period * np.arange(count)
        stop = ref_rises[-1] + 0.3 * period
        for skew in skews:
            for sign in (1, -1):
                before, after = sign * skew * 1e-12, -sign * skew * 1e-12
                copy = (0, ref_rises, fb_rises(period, count + 1, before - mirror, after - mirror, HOLD),
                        duty, period)
                name = f"case{group}_{skew}{'late' if sign > 0 else 'early'}"
                text, vectors = deck(f"phase detector decisions, {1 / period / 1e6:.0f} MHz, "
                                     f"{duty:.0%} duty, FB {skew} ps {'late' if sign > 0 else 'early'} first",
                                     tools.header(), [copy], stop, f"{name}.txt", CASE_STEP)
                jobs.append((name, text, vectors, period, duty))
    return jobs


def measure_decisions(folder, mirror, cases=CASES):
    """Wrong decisions inside and beyond the capture range, the number judged and the decision delay."""
    folder = pathlib.Path(folder)
    vdd = tools.supply()

    def evaluate(job):
        name, text, vectors, period, duty = job
        data = run_deck(folder, name, text, vectors)
        time, level = data["time"], 0.5 * vdd
        ref_rise = tools.crossings(time, data["v(sclk0)"], level, "rise")
        fb_rise = tools.crossings(time, data["v(dclk0_0)"], level, "rise")
        fb_fall = tools.crossings(time, data["v(dclk0_0)"], level, "fall")
        early = data["v(early0)"]
        wrong = count_wrong(time, early, ref_rise, paired_skews(ref_rise, fb_rise, period), period,
                            high_fraction(fb_rise, fb_fall, period), vdd)
        changes = np.concatenate([tools.crossings(time, early, level, "rise"),
                                  tools.crossings(time, early, level, "fall")])
        changes = changes[changes > ref_rise[SETTLE]]
        delay = decision_delay(changes, ref_rise) if changes.size else 0.0
        return (*wrong, delay)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(evaluate, case_jobs(mirror, cases)))
    totals = np.sum([result[:3] for result in results], axis=0)
    if totals[2] == 0:
        raise MeasurementError("no decision was judged")
    return int(totals[0]), int(totals[1]), int(totals[2]), max(result[3] for result in results)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="phase detector bench")
    parser.add_argument("--mismatch", action="store_true",
                        help="also run the mismatch copies (PD_MISMATCH=1 does the same)")
    arguments = parser.parse_args()
    folder = tools.work_folder("phase_detector")

    detector = Detector(folder / "nominal", tools.header(), 1)
    offsets, pins = search_offsets(detector)
    nominal = offsets[0]
    tools.figure("offset_ps", offsets[0])
    tools.figure("offset_abs_ps", abs(offsets[0]))
    tools.figure("pin_offset_ps", pins[0])

    inside, beyond, judged, delay = measure_decisions(folder / "cases", detector.mirror[0])
    tools.figure("wrong_decisions", inside)
    tools.figure("wrong_decisions_beyond_capture", beyond)
    tools.figure("decisions_judged", judged)
    tools.figure("early_delay_ps", 1e12 * delay)

    if arguments.mismatch or os.environ.get("PD_MISMATCH") == "1":
        offsets, pins = measure_mismatch(folder / "mismatch")
        tools.figure("mismatch_max_ps", float(np.max(np.abs(offsets))))
        tools.figure("mismatch_from_nominal_ps",
                     loopmeasure.largest_mismatch(offsets, nominal, COPIES))
        tools.figure("mismatch_sigma_ps", float(np.std(offsets, ddof=1)))
        tools.figure("mismatch_pin_max_ps", float(np.max(np.abs(pins))))
        tools.figure("mismatch_pin_sigma_ps", float(np.std(pins, ddof=1)))


if __name__ == "__main__":
    tools.run_bench(main, "phase_detector")

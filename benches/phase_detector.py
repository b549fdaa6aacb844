#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phase_detector.py    detector offset through rx_ref and rx_fb
# -----------------------------------------------------------------------------

import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import spicetools as tools

MeasurementError = tools.MeasurementError

PERIOD     = 1.25e-9
DUTY       = 0.45
FIRST_EDGE = 0.2e-9
# The latches power up metastable, so only the decision of the last full
# cycle is read.
CYCLES     = 3
STEP       = 10e-12
RESOLUTION = 0.5e-12
# The skew range is off centre by a quarter step, so no midpoint is an exact
# tie, which a noiseless run holds metastable.
LOW        = -24.125e-12
HIGH       = 24e-12
WIRE       = "4f"
COPIES     = 30
SEED       = 11


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def decision(time, early, ref_falls, vdd, count=1):
    """EARLY as a logic level just before the last REF falls, each showing the decision before it."""
    if len(ref_falls) < count + 1:
        raise MeasurementError(f"{len(ref_falls)} REF falls, need {count + 1}")
    levels = tools.levels_at(time, early, ref_falls[-count:])
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasurementError(f"EARLY is not at a rail when sampled: {levels}")
    return bool(levels[-1] > 0.5 * vdd)


def edge_skew(ref_rises, fb_rises, count=2):
    """FB rise minus REF rise, averaged over the last pairs; negative means FB is early."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if ref_rises.size < count or fb_rises.size < count:
        raise MeasurementError(f"{ref_rises.size} REF and {fb_rises.size} FB rises, need {count} each")
    differences = []
    for reference in ref_rises[-count:]:
        nearest = fb_rises[np.argmin(np.abs(fb_rises - reference))]
        differences.append(nearest - reference)
    differences = np.array(differences)
    gaps = np.diff(ref_rises)
    if np.any(np.abs(differences) > 0.25 * gaps.min()):
        raise MeasurementError(f"FB and REF edges do not pair up: {differences}")
    return float(differences.mean())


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


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def has_adjuster(netlist_path):
    text = pathlib.Path(netlist_path).read_text()
    return re.search(r"^\s*\.subckt\s+phase_adjuster\b", text, re.I | re.M) is not None


def copy_lines(index, skew, stop, adjuster):
    ref, fb = f"ref{index}", f"fb{index}"
    lines = [
        tools.clock_source(f"sclk{index}", f"sclk{index}", PERIOD, DUTY, FIRST_EDGE, stop, seed=SEED),
        tools.clock_source(f"dclk{index}", f"dclk{index}", PERIOD, DUTY, FIRST_EDGE + skew, stop, seed=SEED),
        f"Xrx_ref{index} sclk{index} {ref} VDD VSS receiver",
        f"Xrx_fb{index}  dclk{index} {fb} VDD VSS receiver",
        f"Cwire_{ref} {ref} VSS {WIRE}",
        f"Cwire_{fb}  {fb} VSS {WIRE}",
        f"Xdetect{index} {ref} {fb} early{index} VDD VSS phase_detector",
        f"Xearly_load{index} early{index} VSS VSS VDD VDD early_buf{index} sky130_fd_sc_hd__buf_2",
    ]
    # Only the adjuster's REF and FB pin loads matter here, so CKI and SEL are tied low.
    if adjuster:
        lines.append(f"Xadjust{index} VSS {ref} {fb} VSS judge{index} ckm{index} VDD VSS phase_adjuster")
    else:
        lines += [f"Xref_load{index} {ref} VSS VSS VDD VDD ref_load{index} sky130_fd_sc_hd__inv_1",
                  f"Xfb_load{index}  {fb} VSS VSS VDD VDD fb_load{index} sky130_fd_sc_hd__inv_1"]
    return lines


def detector_deck(indexes, skews, header_path, adjuster, output="waves.txt"):
    stop = FIRST_EDGE + (CYCLES - 1 + DUTY) * PERIOD + 50e-12
    vectors = []
    body = [f"* phase detector against FB skew, {len(skews)} copies",
            f".include {header_path}", f".include {tools.netlist()}", f".include {tools.kit_cells()}",
            ".options method=trap",
            "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for index, skew in zip(indexes, skews):
        body += copy_lines(index, skew, stop, adjuster)
        vectors += [f"v(sclk{index})", f"v(dclk{index})", f"v(early{index})"]
    body += [".control", "set num_threads=1", f"tran {STEP} {stop}",
             f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(body) + "\n", vectors


def vdd_of(header_path):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header_path).read_text(), re.I | re.M)
    if not found:
        raise MeasurementError(f"no .param vdd in {header_path}")
    return float(found[-1])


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


class Detector:
    """Runs the copies at given skews and reads their decisions.

    The copies are split over one deck for each header, run side by side.
    Each header carries its own seed, so no two decks draw the same mismatch.
    """

    def __init__(self, folder, headers, copies):
        self.folder = pathlib.Path(folder)
        self.headers = [headers] if isinstance(headers, str) else list(headers)
        self.groups = np.array_split(np.arange(copies), min(len(self.headers), copies))
        self.copies = copies
        self.vdd = vdd_of(self.headers[0])
        self.adjuster = has_adjuster(tools.netlist())
        self.runs = 0

    def run_group(self, name, header_path, indexes, skews):
        deck, vectors = detector_deck(indexes, skews, header_path, self.adjuster, f"{name}.txt")
        tools.run_ngspice(deck, self.folder, name)
        data = tools.read_wrdata(self.folder / f"{name}.txt", vectors)
        time, level = data["time"], 0.5 * self.vdd
        early, measured = [], []
        for index in indexes:
            ref = data[f"v(sclk{index})"]
            ref_rises = tools.crossings(time, ref, level, "rise")
            ref_falls = tools.crossings(time, ref, level, "fall")
            fb_rises = tools.crossings(time, data[f"v(dclk{index})"], level, "rise")
            early.append(decision(time, data[f"v(early{index})"], ref_falls, self.vdd))
            measured.append(edge_skew(ref_rises, fb_rises))
        return early, measured

    def __call__(self, skews):
        skews = np.broadcast_to(np.asarray(skews, dtype=float), (self.copies,))
        names = [f"run{self.runs:02d}_{group}" for group in range(len(self.groups))]
        self.runs += 1
        with ThreadPoolExecutor(len(self.groups)) as pool:
            results = list(pool.map(lambda job: self.run_group(job[0], job[1], job[2], skews[job[2]]),
                                    zip(names, self.headers, self.groups)))
        early = np.concatenate([np.array(result[0], dtype=bool) for result in results])
        measured = np.concatenate([np.array(result[1], dtype=float) for result in results])
        return early, measured


def measure_offset(folder):
    """Nominal detector offset in ps: FB minus REF skew at which EARLY flips."""
    detector = Detector(folder, tools.header(), 1)
    return 1e12 * float(bisect_switch(detector, [LOW], [HIGH], RESOLUTION)[0])


def measure_mismatch(folder, copies=COPIES, seed=SEED):
    """Offsets in ps of the given number of detector copies with device mismatch."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    detector = Detector(folder, [mismatch_header(folder, seed + 1000 * group) for group in range(2)], copies)
    return 1e12 * bisect_switch(detector, np.full(copies, LOW), np.full(copies, HIGH), RESOLUTION)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder = tools.work_folder("phase_detector")
    if not has_adjuster(tools.netlist()):
        print("note: phase_adjuster is not in the netlist, kit inverters stand in for its REF and FB pins",
              file=sys.stderr)
    tools.figure("pd_offset_ps", measure_offset(folder / "nominal"))

    if os.environ.get("PD_MISMATCH") == "1":
        offsets = measure_mismatch(folder / "mismatch")
        tools.figure("pd_mismatch_max_ps", float(np.max(np.abs(offsets))))
        tools.figure("pd_mismatch_sigma_ps", float(np.std(offsets, ddof=1)))


if __name__ == "__main__":
    try:
        main()
    except (tools.SimulationError, MeasurementError) as error:
        print(f"phase_detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)

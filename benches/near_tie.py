#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# near_tie.py    EARLY retimer against the CLKDIV flop at a detector tie
# -----------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import numpy as np

from benches import mtbf
from benches import spicetools as tools

MeasurementError = tools.MeasurementError

PERIOD      = 1.25e-9         # s, 800 MHz, the shortest REF period
DUTY        = 0.5
FIRST_EDGE  = 0.5e-9
EDGE        = 40e-12
EARLY_SKEW  = -80e-12         # s, FB less REF before the tie
RISES       = 11

# The divider starts one REF rise before CLKDIV's (q1, q2 and OUT low), so CLKDIV
# rises on SCLK rise 0, the tie is taken at rise 1 and PHASE enables the retimer
# at rise 2. The detector's first decision, at rise 0, is FB early, and the
# retimer starts out holding EARLY high.
TIE_RISE     = 1
ENABLED_RISE = 2
DIVIDER_START = {"qb1": "{vdd}", "qb2": "{vdd}", "qb3": "{vdd}"}
RETIMER_START = {"s1": "0", "s2": "{vdd}"}

# Tie search, to within RESOLUTION of the switch point
# SCLK drives three receivers and FB one, so the switch point lies off zero.
LOW         = -60.125e-12
HIGH        = 60e-12
RESOLUTION  = 1e-15
READ_AFTER  = 0.3e-9          # s after the retimer's rise, before the next decision moves

# Larger than the kit Liberty's largest dfrtp_4 setup time at ss_100C_1v60 (0.85 ns)
SETUP       = 1.0e-9
BAND        = 0.1             # share of the supply that counts as settled at a rail

WIRE = {"sclk": "5f", "dclk0": "2f", "ref": "4f", "fb": "4f", "sclk_div": "3f", "early_raw": "2f",
        "phase": "2f", "early": "10f", "pin": "5f", "clk_flop": "20f", "q": "30f"}
FLOP = mtbf.SYNCHRONISERS["early"]
KIT_CELLS = ["clkbuf_4", FLOP.cell, *FLOP.drivers]

# reltol 1e-4 keeps a search run near 3 CPU-seconds at tt. The two ends of the
# last bracket are run again whole, so they repeat the outcomes found.
OPTIONS     = ".options method=trap reltol=1e-4"
STEP        = 1e-12
MAX_STEP    = 10e-12
VECTORS     = ["ref", "sclk_div", "early_raw", "early", "clkdiv", "clk_flop", "q"]


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def settle_time(time, wave, vdd, before, band=BAND):
    """Time at which the wave last entered the rail band that it holds at `before`."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or not np.all(np.isfinite(wave)):
        raise MeasurementError("the wave needs equal, finite time and value columns")
    if not time[0] < before <= time[-1]:
        raise MeasurementError(f"{before:.4g} s lies outside the run")
    final = tools.levels_at(time, wave, [before])[0]
    if band * vdd < final < (1 - band) * vdd:
        raise MeasurementError(f"the wave is not at a rail at {before:.4g} s: {final:.3f} V")
    high = final > 0.5 * vdd
    level = (1 - band) * vdd if high else band * vdd
    entries = tools.crossings(time, wave, level, "rise" if high else "fall")
    entries = entries[entries <= before]
    return float(entries[-1]) if entries.size else float(time[0])


def next_edge(edges, after):
    """First edge later than `after`."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > after]
    if later.size == 0:
        raise MeasurementError(f"no edge after {after:.4g} s")
    return float(later[0])


def previous_edge(edges, before):
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < before]
    if earlier.size == 0:
        raise MeasurementError(f"no edge before {before:.4g} s")
    return float(earlier[-1])


def margin(settled, sample, setup=SETUP):
    """Settled output ahead of the sampling flop's setup window (positive is in time)."""
    if not all(math.isfinite(value) for value in (settled, sample, setup)) or setup < 0:
        raise MeasurementError("the margin needs finite times and a setup time not negative")
    return sample - setup - settled


def worst(margins):
    margins = [float(value) for value in margins]
    if not margins or not all(math.isfinite(value) for value in margins):
        raise MeasurementError("no finite margins to judge")
    return min(margins)


def bisect_tie(decide, low=LOW, high=HIGH, resolution=RESOLUTION):
    """Bracket (low, high) of FB less REF skews, EARLY high at low and low at high."""
    if not high > low or resolution <= 0:
        raise ValueError("the search needs low < high and a positive resolution")
    if not decide(low) or decide(high):
        raise MeasurementError("the skew range does not hold the detector's switch point")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            low = middle
        else:
            high = middle
    return low, high


def judge_run(data, vdd, rises):
    """Settle, sample and hold times of the retimed EARLY after the tie, in s."""
    flop = tools.crossings(data["time"], data["clk_flop"], vdd / 2, "rise")
    enabled = rises[ENABLED_RISE]
    sample = next_edge(flop, enabled + PERIOD)
    settled = settle_time(data["time"], data["early"], vdd, sample)
    if settled < enabled:
        settled = enabled
    before = previous_edge(flop, enabled)
    changes = np.concatenate([tools.crossings(data["time"], data["early"], vdd / 2, edge)
                              for edge in ("rise", "fall")])
    changes = changes[changes > before]
    hold = float(np.min(changes) - before) if changes.size else math.inf
    early = tools.levels_at(data["time"], data["early"], [sample])[0] > vdd / 2
    captured = tools.levels_at(data["time"], data["q"], [data["time"][-1]])[0]
    if BAND * vdd < captured < (1 - BAND) * vdd or (captured > vdd / 2) != early:
        raise MeasurementError("the CLKDIV flop did not take the retimed EARLY")
    raw = settle_time(data["time"], data["early_raw"], vdd, enabled + READ_AFTER)
    return {"margin": margin(settled, sample), "settled": settled - enabled,
            "hold": hold, "raw": raw - rises[TIE_RISE], "early": bool(early),
            "sample": sample - rises[ENABLED_RISE + 6]}


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def ref_rises():
    return FIRST_EDGE + PERIOD * np.arange(RISES)


def fb_rises(skew):
    skews = np.where(np.arange(RISES) < TIE_RISE, EARLY_SKEW, skew)
    return ref_rises() + skews


def source(name, rises):
    points = ["0 0"]
    for rise in rises:
        fall = rise + DUTY * PERIOD
        points += [f"{rise:.15e} 0", f"{rise + EDGE:.15e} {{vdd}}",
                   f"{fall:.15e} {{vdd}}", f"{fall + EDGE:.15e} 0"]
    lines = [f"V{name} {name}_src VSS PWL("]
    lines += ["+ " + " ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return lines + ["+ )"]


def deck(skew, stop, output):
    path = tools.kit_cells()
    ports = mtbf.kit_ports(path)
    pin = "pin"
    lines = [f"* near tie of the detector, FB less REF {1e12 * skew:.6f} ps at the tie",
             f".include {tools.header()}", f".include {tools.netlist()}",
             mtbf.kit_text(path, KIT_CELLS).rstrip("\n"), OPTIONS,
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0", ""]
    lines += source("sclk", ref_rises()) + source("line", fb_rises(skew))
    lines += [mtbf.instance("sclk_buf", "clkbuf_4", {"A": "sclk_src", "X": "sclk"}, ports),
              mtbf.instance("line_buf", "clkbuf_4", {"A": "line_src", "X": "dclk0"}, ports),
              "Xrx_ref sclk ref VDD VSS receiver", "Xrx_fb dclk0 fb VDD VSS receiver",
              "Xrx_div sclk sclk_div VDD VSS receiver", "Xrx_mon sclk sclk_mon VDD VSS receiver",
              "Xadjust VSS ref fb VSS judge ckm VDD VSS phase_adjuster",
              "Xdetect ref fb early_raw VDD VSS phase_detector",
              "Xdivide sclk_div clkdiv phase VDD VSS divider",
              "Xretime early_raw sclk_div phase early VDD VSS early_retimer", ""]
    node = "early"
    for stage, driver in enumerate(FLOP.drivers):
        target = pin if stage == len(FLOP.drivers) - 1 else f"early_d{stage}"
        lines.append(mtbf.instance(f"drv{stage}", driver, {"A": node, "X": target}, ports))
        node = target
    lines += [mtbf.instance("clkdiv_buf", "clkbuf_4", {"A": "clkdiv", "X": "clk_flop"}, ports),
              mtbf.instance("early_s", FLOP.cell, {"CLK": "clk_flop", "D": pin, "RESET_B": "VDD",
                                                   "Q": "q"}, ports), ""]
    lines += [f"Cwire_{net} {net} VSS {value}" for net, value in WIRE.items()]
    starts = [f"v(xdivide.{node})={value}" for node, value in DIVIDER_START.items()]
    starts += [f"v(xretime.{node})={value}" for node, value in RETIMER_START.items()]
    lines += [".ic " + " ".join(starts), ".control", "set num_threads=1",
              f"tran {STEP:.3g} {stop:.9e} 0 {MAX_STEP:.3g}",
              f"wrdata {output} {' '.join(f'v({vector})' for vector in VECTORS)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run(folder, skew, stop, tag):
    output = f"{tag}.txt"
    cpu = tools.run_ngspice_timed(deck(skew, stop, output), folder, tag)[1]
    return tools.read_wrdata(pathlib.Path(folder) / output, VECTORS), cpu


def tie_search(folder, vdd):
    """Switch point of the decision at the tie rise, read at the retimer's own rise."""
    rises = ref_rises()
    read = rises[ENABLED_RISE] + READ_AFTER
    count = [0]

    def decide(skew):
        data, _ = run(folder, skew, read + 20e-12, f"search{count[0]}")
        count[0] += 1
        level = tools.levels_at(data["time"], data["early_raw"], [read])[0]
        if BAND * vdd < level < (1 - BAND) * vdd:
            raise MeasurementError(f"EARLY is not at a rail {1e12 * READ_AFTER:.0f} ps after "
                                   f"the retimer's rise at {1e12 * skew:.6f} ps")
        return bool(level > vdd / 2)

    return bisect_tie(decide), count[0]


def main():
    folder = tools.work_folder("near_tie")
    vdd = tools.supply()
    (low, high), runs = tie_search(folder, vdd)
    rises = ref_rises()
    stop = rises[ENABLED_RISE + 6] + 2.5e-9
    results = {}
    for name, skew in (("early", low), ("late", high)):
        data, _ = run(folder, skew, stop, f"tie_{name}")
        results[name] = judge_run(data, vdd, rises)
        print(f"near tie {name} side, FB less REF {1e12 * skew:.6f} ps: EARLY "
              f"{int(results[name]['early'])}, detector settled "
              f"{1e12 * results[name]['raw']:.1f} ps after its REF rise, retimer "
              f"{1e12 * results[name]['settled']:.1f} ps after its enabled rise", file=sys.stderr)
    if results["early"]["early"] == results["late"]["early"]:
        raise MeasurementError("both sides of the tie leave the retimer in the same state")
    tools.figure("tie_bracket_fs", 1e15 * (high - low))
    tools.figure("search_runs", runs)
    tools.figure("detector_settle_ps", 1e12 * max(result["raw"] for result in results.values()))
    tools.figure("retimer_settle_ps", 1e12 * max(result["settled"] for result in results.values()))
    tools.figure("hold_ps", 1e12 * min(result["hold"] for result in results.values()))
    tools.figure("sample_after_clkdiv_ps", 1e12 * results["late"]["sample"])
    tools.figure("margin_ps", 1e12 * worst(result["margin"] for result in results.values()))
    return 0


if __name__ == "__main__":
    tools.run_bench(main, "near_tie")

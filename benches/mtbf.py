#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# mtbf.py    synchroniser flops' resolution time constant and MTBF
# -----------------------------------------------------------------------------

import dataclasses
import functools
import itertools
import math
import pathlib
import sys

import numpy as np

from benches import spicetools as tools

MeasurementError = tools.MeasurementError

KIT           = "sky130_fd_sc_hd__"
FIRST_RISE    = 0.1e-9        # s, source edge that loads the starting state
FIRST_FALL    = 0.4e-9
SAMPLE        = 1.2e-9        # s, source edge of the sampling clock rise
RESOLVE       = 1.5e-9        # s, simulated after the sampling edge
EDGE_WIDTH    = 18e-12        # s, tanh width of a source edge (about 40 ps 10-90%)
START_SPAN    = (-0.6e-9, 0.6e-9)   # s, data less clock source edge bracketing the balance
COPIES        = 4
SEARCH_RUNS   = 9
NOMINAL_OFFSETS = np.array([300e-12, 100e-12, 30e-12, 10e-12])   # s, before the balance point
FIT_OFFSETS   = np.array([1e-12, 2.2e-13, 4.6e-14, 1e-14])         # s, before the balance point
FIT_BOTTOM    = 1e-14         # s, offsets from the balance point in the log-law fit
FIT_TOP       = 1e-12
DEGRADE       = 0.10          # setup: clock-to-Q this much above nominal
YEAR          = 365.25 * 86400

# Setup slack of the worst path from each single synchroniser flop at the 10 ns
# clock, from OpenSTA on the routed controller (6_final.v and .spef, the kit's
# ss_100C_1v60 Liberty, the flow's SDC with its 5% derate and 0.1 ns uncertainty).
# A late Q has this long to resolve at 100 MHz, and the longer period on top.
FLOW_PERIOD   = 10e-9
FLOW_SLACK    = {"early": 0.87e-9, "judge": 6.12e-9, "monitor": 1.47e-9}

CLKDIV        = {"100": 100e6, "40": 40e6}
HOST_TOGGLE   = 1e6           # Hz, update_en and rst_n changes at most

# trtol 1 and reltol 1e-6 hold the balance point to within 10 fs from one run to
# the next at tt, where the default tolerances moved it by about 0.1 ps.
SIMULATOR_OPTIONS = ".options method=trap reltol=1e-6 abstol=1e-14 vntol=1e-9 trtol=1"
STEP          = 1e-12
MAX_STEP      = 20e-12


# -----------------------------------------------------------------------------
# Synchronisers as placed in the routed controller
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Synchroniser:
    name: str
    cell: str
    drivers: tuple            # kit cells from the pin to the flop, in order
    loads: tuple              # (cell, pin) on Q
    modes: tuple              # rise, fall (D) or release (RESET_B)
    wire_in: str = "5f"
    wire_q: str = "4f"
    own: bool = False         # a cell of the project's netlist, D CLK EN Q VDD VSS


# Each copy has a clock buffer of its own, because a shared buffer's load, and so
# the balance point, moved with the number of copies in the run.
CLOCK_DRIVER = "clkbuf_4"
CLOCK_WIRE   = "20f"

SYNCHRONISERS = {
    "update": Synchroniser("update_meta", "dfrtp_1", ("clkdlybuf4s15_1",), (("dfrtp_1", "D"),),
                           ("rise", "fall")),
    "judge":  Synchroniser("judge_s", "dfrtp_1", ("clkdlybuf4s15_1",),
                           (("nand2_1", "A"), ("nand2_1", "A"), ("nor2_1", "A"), ("a21oi_1", "A1")),
                           ("rise", "fall")),
    "early":  Synchroniser("early_s", "dfrtp_4", ("clkdlybuf4s15_1",),
                           (("nor4bb_2", "D_N"), ("nor2b_1", "B_N"), ("or4b_4", "D_N"),
                            ("nor4bb_4", "D_N"), ("nor2_1", "A"), ("and3_1", "A"), ("or3_1", "A"),
                            ("nand2_1", "A"), ("o22ai_1", "B2"), ("or4_1", "A"), ("or4_1", "A"),
                            ("nand3_1", "A"), ("and4_1", "A"), ("nor4_1", "A"), ("nor3_1", "A"),
                            ("xor2_1", "A"), ("a21oi_1", "A1"), ("a31oi_1", "A1"),
                            ("nor4b_2", "D_N"), ("buf_2", "A"), ("buf_2", "A"), ("buf_4", "A")),
                           ("rise", "fall"), wire_q="30f"),
    "reset":  Synchroniser("rst_meta", "dfrtp_1", ("buf_2", "buf_4"), (("dfrtp_4", "D"),),
                           ("release",)),
    "retimer": Synchroniser("early_retimer", "early_retimer", ("buf_2",),
                            (("clkdlybuf4s15_1", "A"),), ("rise", "fall"), wire_in="2f",
                            wire_q="10f", own=True),
}

# The retimer takes EARLY on the second REF rise after CLKDIV's (PHASE), and the
# CLKDIV flop samples it on the eighth, a CLKDIV insertion delay later. That delay
# is longer than the retimer's own clock path, so it is left out.
REF_PER_CLKDIV  = 8
RETIMER_RISE    = 2


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def kit_subcircuits(path):
    """Port list and text of every subcircuit in the kit's cell netlist."""
    cells, name = {}, None
    with open(path) as text:
        for line in text:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = (words[2:], [line])
            elif name:
                cells[name][1].append(line)
                if words and words[0].lower() == ".ends":
                    name = None
    if not cells:
        raise MeasurementError(f"no subcircuits in {path}")
    return {cell: (ports, "".join(lines)) for cell, (ports, lines) in cells.items()}


def kit_ports(path):
    return {cell: ports for cell, (ports, _) in kit_subcircuits(path).items()}


def kit_text(path, cells):
    """Only the named kit subcircuits. Reading the whole cell netlist costs ngspice
    about 8 s a run, more than a short search run itself."""
    subcircuits = kit_subcircuits(path)
    missing = [cell for cell in cells if KIT + cell not in subcircuits]
    if missing:
        raise MeasurementError(f"the kit has no cell {', '.join(KIT + cell for cell in missing)}")
    return "".join(subcircuits[KIT + cell][1] for cell in sorted(set(cells)))


def instance(name, cell, pins, ports):
    """A kit cell instance: named pins as given, supplies to VDD and VSS, inputs low."""
    full = KIT + cell
    if full not in ports:
        raise MeasurementError(f"the kit has no cell {full}")
    supplies = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
    nodes = []
    for port in ports[full]:
        if port in pins:
            nodes.append(pins[port])
        elif port in supplies:
            nodes.append(supplies[port])
        elif port in ("X", "Y", "Q", "Q_N"):
            nodes.append(f"{name}_{port.lower()}")
        else:
            nodes.append("VSS")
    unknown = set(pins) - set(ports[full])
    if unknown:
        raise MeasurementError(f"{full} has no pin {', '.join(sorted(unknown))}")
    return f"X{name} {' '.join(nodes)} {full}"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def step(edge_time):
    return f"0.5*(1+tanh((time-{edge_time:.9e})/{EDGE_WIDTH:.3e}))"


def data_source(mode, offset):
    """Source waveform, as a share of the supply, of the swept pin."""
    edge = step(SAMPLE + offset)
    if mode in ("rise", "release"):
        return edge
    if mode == "fall":
        return f"(1-{edge})"
    raise ValueError(f"mode must be rise, fall or release, not {mode!r}")


def copy_lines(sync, mode, index, offset, ports):
    name = f"c{index}"
    lines = [f"Bd_{name} d_src_{name} VSS V={{vdd}}*{data_source(mode, offset)}"]
    node = f"d_src_{name}"
    for stage, driver in enumerate(sync.drivers):
        last = stage == len(sync.drivers) - 1
        target = f"pin_{name}" if last else f"d{stage}_{name}"
        lines.append(instance(f"drv{stage}_{name}", driver, {"A": node, "X": target}, ports))
        node = target
    lines += [f"Cwire_pin_{name} pin_{name} VSS {sync.wire_in}",
              instance(f"ck_{name}", CLOCK_DRIVER, {"A": "clk_src", "X": f"clk_{name}"}, ports),
              f"Cwire_clk_{name} clk_{name} VSS {CLOCK_WIRE}"]
    if sync.own:
        lines.append(f"Xflop_{name} pin_{name} clk_{name} VDD q_{name} VDD VSS {sync.cell}")
    elif mode == "release":
        flop_pins = {"CLK": f"clk_{name}", "D": "VDD", "RESET_B": f"pin_{name}", "Q": f"q_{name}"}
        lines.append(instance(f"flop_{name}", sync.cell, flop_pins, ports))
    else:
        flop_pins = {"CLK": f"clk_{name}", "D": f"pin_{name}", "RESET_B": "VDD", "Q": f"q_{name}"}
        lines.append(instance(f"flop_{name}", sync.cell, flop_pins, ports))
    lines.append(f"Cwire_q_{name} q_{name} VSS {sync.wire_q}")
    for load, (cell, pin) in enumerate(sync.loads):
        pins = {pin: f"q_{name}"}
        if cell.startswith("df"):
            pins.update({"CLK": f"clk_{name}", "RESET_B": "VDD"})
        lines.append(instance(f"load{load}_{name}", cell, pins, ports))
    return lines


def deck(sync, mode, offsets, output):
    path = tools.kit_cells()
    ports = kit_ports(path)
    cells = [CLOCK_DRIVER, *sync.drivers, *(cell for cell, _ in sync.loads)]
    cells += [] if sync.own else [sync.cell]
    clock = f"{step(FIRST_RISE)}-{step(FIRST_FALL)}+{step(SAMPLE)}"
    lines = [f"* {sync.name} ({sync.cell}) {mode}, {len(offsets)} copies",
             f".include {tools.header()}", kit_text(path, cells).rstrip("\n"),
             *([f".include {tools.netlist()}"] if sync.own else []),
             SIMULATOR_OPTIONS,
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             f"Bclk clk_src VSS V={{vdd}}*({clock})"]
    vectors = []
    for index, offset in enumerate(offsets):
        lines += copy_lines(sync, mode, index, offset, ports)
        vectors += [f"v(clk_c{index})", f"v(pin_c{index})", f"v(q_c{index})"]
    lines += [".control", "set num_threads=1",
              f"tran {STEP:.3g} {SAMPLE + RESOLVE:.6g} 0 {MAX_STEP:.3g}",
              f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def outcome(time, clk, pin, q, mode, vdd):
    """Capture, clock-to-Q (s, NaN when not captured) and pin less clock offset (s) of one copy."""
    clock = tools.crossings(time, clk, vdd / 2, "rise")
    clock = clock[clock > SAMPLE - 0.5e-9]
    if clock.size != 1:
        raise MeasurementError(f"{clock.size} sampling clock rises at the flop, expected one")
    edge = "fall" if mode == "fall" else "rise"
    crossed = tools.crossings(time, pin, vdd / 2, edge)
    if crossed.size != 1:
        raise MeasurementError(f"{crossed.size} {edge} edges on the swept pin, expected one")
    start_high = mode == "fall"
    if (tools.levels_at(time, q, clock[:1])[0] > vdd / 2) != start_high:
        raise MeasurementError("Q does not start in the state that the first clock edge loads")
    captured = (q[-1] > vdd / 2) != start_high
    if not captured:
        return False, math.nan, float(crossed[0] - clock[0])
    moves = tools.crossings(time, q, vdd / 2, "fall" if start_high else "rise")
    moves = moves[moves > clock[0]]
    if moves.size == 0:
        raise MeasurementError("Q ends in the new state without crossing after the sampling edge")
    return True, float(moves[-1] - clock[0]), float(crossed[0] - clock[0])


def judge_copies(data, count, mode, vdd):
    results = []
    for index in range(count):
        results.append(outcome(data["time"], data[f"v(clk_c{index})"], data[f"v(pin_c{index})"],
                               data[f"v(q_c{index})"], mode, vdd))
    return results


def narrow(offsets, captured):
    """Bracket (last capturing offset, next offset that does not capture) in a sorted run.

    A copy that captures after one that did not is numerical noise at the balance
    point, so the first miss ends the bracket.
    """
    offsets = np.asarray(offsets, dtype=float)
    captured = np.asarray(captured, dtype=bool)
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0) or captured.shape != offsets.shape:
        raise MeasurementError("a bracket needs two or more increasing offsets with outcomes")
    misses = np.nonzero(~captured)[0]
    if not captured[0] or misses.size == 0:
        raise MeasurementError("the offsets do not bracket the balance point")
    first = misses[0]
    return float(offsets[first - 1]), float(offsets[first])


def fit_resolution(deltas, clock_to_q, bottom=FIT_BOTTOM, top=FIT_TOP):
    """tau, intercept and rms residual of clock_to_q = intercept - tau * ln(delta) over
    bottom <= delta <= top."""
    deltas = np.asarray(deltas, dtype=float)
    clock_to_q = np.asarray(clock_to_q, dtype=float)
    if deltas.shape != clock_to_q.shape:
        raise MeasurementError("offsets and clock-to-Q delays differ in length")
    # A copy placed at an end of the range lands a rounding error off it
    inside = (deltas >= bottom * (1 - 1e-6)) & (deltas <= top * (1 + 1e-6))
    chosen = inside & np.isfinite(clock_to_q)
    if np.count_nonzero(chosen) < 4:
        raise MeasurementError(f"{np.count_nonzero(chosen)} usable points in the log-law fit, need 4")
    slope, intercept = np.polyfit(np.log(deltas[chosen]), clock_to_q[chosen], 1)
    tau = -slope
    if not tau > 0:
        raise MeasurementError(f"clock-to-Q does not grow toward the balance point (tau {tau:.3g} s)")
    residual = clock_to_q[chosen] - (intercept + slope * np.log(deltas[chosen]))
    return float(tau), float(intercept), float(np.sqrt(np.mean(residual ** 2)))


def window(tau, intercept, nominal):
    """Metastability window T_w (s): both sides of the offset at which the log law meets
    the nominal clock-to-Q, so that the window for resolution time t is T_w exp(-t/tau)."""
    if not tau > 0 or not np.isfinite(intercept) or not np.isfinite(nominal):
        raise MeasurementError("the window needs a positive tau and finite delays")
    return 2.0 * math.exp((intercept - nominal) / tau)


def setup_time(pin_offsets, clock_to_q, nominal, degrade=DEGRADE):
    """Clock less pin time (s) at which clock-to-Q is `degrade` above nominal."""
    pin_offsets = np.asarray(pin_offsets, dtype=float)
    clock_to_q = np.asarray(clock_to_q, dtype=float)
    order = np.argsort(pin_offsets)
    pin_offsets, clock_to_q = pin_offsets[order], clock_to_q[order]
    limit = (1 + degrade) * nominal
    above = np.nonzero(clock_to_q > limit)[0]
    if above.size == 0 or above[0] == 0 or clock_to_q[0] > limit:
        raise MeasurementError("the sweep does not cross the degraded clock-to-Q")
    high = above[0]
    low = high - 1
    share = (limit - clock_to_q[low]) / (clock_to_q[high] - clock_to_q[low])
    return float(-(pin_offsets[low] + share * (pin_offsets[high] - pin_offsets[low])))


def mtbf_years(resolution, tau, window_s, clock_hz, data_hz):
    """exp(t_r / tau) / (T_w f_clk f_data) in years, as its base-10 logarithm."""
    if not (tau > 0 and window_s > 0 and clock_hz > 0 and data_hz > 0):
        raise MeasurementError("MTBF needs positive tau, window and rates")
    natural = resolution / tau - math.log(window_s * clock_hz * data_hz) - math.log(YEAR)
    return natural / math.log(10)


def chain_years(stages, clock_hz, data_hz=None):
    """log10 MTBF in years of flops in series, each stage (t_r, tau, T_w).

    The first flop sees a data edge inside its window on T_w f_data of its samples,
    or on every sample when data_hz is None. A later flop fails only when the one
    before resolves inside its own window, T_w exp(-t_r / tau) of the earlier
    flop's late outputs, which spread over that flop's tau.
    """
    if not stages:
        raise MeasurementError("a chain needs one flop or more")
    for resolution, tau, window_s in stages:
        if not (tau > 0 and window_s > 0 and math.isfinite(resolution)):
            raise MeasurementError("MTBF needs positive tau and window and a finite resolution")
    if not clock_hz > 0 or (data_hz is not None and not data_hz > 0):
        raise MeasurementError("MTBF needs positive rates")
    resolution, tau, window_s = stages[0]
    share = 0.0 if data_hz is None else min(0.0, math.log(window_s * data_hz))
    failing = share - resolution / tau
    for (_, before, _), (resolution, tau, window_s) in zip(stages, stages[1:]):
        failing += min(0.0, math.log(window_s / before) - resolution / tau)
    return (-failing - math.log(clock_hz) - math.log(YEAR)) / math.log(10)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def read_copies(path, count, mode, vdd):
    vectors = [f"v({node}_c{index})" for index in range(count) for node in ("clk", "pin", "q")]
    return judge_copies(tools.read_wrdata(path, vectors), count, mode, vdd)


def run_copies(folder, sync, mode, offsets, tag, vdd):
    output = f"{tag}.txt"
    text, _ = deck(sync, mode, offsets, output)
    cpu = tools.run_ngspice_timed(text, folder, tag)[1]
    return read_copies(pathlib.Path(folder) / output, len(offsets), mode, vdd), cpu


def search(folder, sync, mode, vdd):
    """Balance point by a count-limited bracket search, COPIES offsets a run, and every
    copy's (source offset, captured, clock-to-Q, pin less clock offset).

    The first run holds the ends of the starting span, which must bracket the
    balance point, and each later run the inside of the last bracket.
    """
    low, high = START_SPAN
    offsets = np.linspace(low, high, COPIES)
    cpu, seen = 0.0, []
    for run in range(SEARCH_RUNS):
        results, seconds = run_copies(folder, sync, mode, offsets, f"{sync.name}_{mode}_search{run}", vdd)
        cpu += seconds
        seen += [(offset, *result) for offset, result in zip(offsets, results)]
        captured = [result[0] for result in results]
        if run:
            offsets = np.concatenate([[low], offsets, [high]])
            captured = [True] + captured + [False]
        low, high = narrow(offsets, captured)
        offsets = np.linspace(low, high, COPIES + 2)[1:-1]
    return low, high, seen, cpu


def characterise(folder, sync, mode, vdd):
    """Resolution fit on the search's copies and one run of FIT_OFFSETS, and the nominal
    clock-to-Q far from balance."""
    low, high, seen, cpu = search(folder, sync, mode, vdd)
    balance = 0.5 * (low + high)
    for part, deltas in (("nominal", NOMINAL_OFFSETS), ("fit", FIT_OFFSETS)):
        offsets = balance - deltas
        results, seconds = run_copies(folder, sync, mode, offsets, f"{sync.name}_{mode}_{part}", vdd)
        cpu += seconds
        if not all(result[0] for result in results):
            raise MeasurementError(f"{sync.name} {mode}: a copy {1e15 * deltas.min():.0f} fs or "
                                   "more before the balance point did not capture")
        seen += [(offset, *result) for offset, result in zip(offsets, results)]
    captured = sorted((balance - offset, delay, pin) for offset, kept, delay, pin in seen
                      if kept and offset < low + 0.5 * (high - low))
    deltas = np.array([row[0] for row in captured])
    clock_to_q = np.array([row[1] for row in captured])
    pins = np.array([row[2] for row in captured])
    for delta, delay in zip(deltas, clock_to_q):
        print(f"{sync.name} {mode}: offset {delta:.3e} s  clock-to-Q {1e12 * delay:.2f} ps",
              file=sys.stderr)
    tau, intercept, residual = fit_resolution(deltas, clock_to_q)
    nominal = float(clock_to_q[-1])
    return {"tau": tau, "window": window(tau, intercept, nominal), "nominal": nominal,
            "setup": setup_time(pins, clock_to_q, nominal), "residual": residual,
            "bracket": high - low, "points": int(np.count_nonzero(
                (deltas >= FIT_BOTTOM * (1 - 1e-6)) & (deltas <= FIT_TOP * (1 + 1e-6)))),
            "cpu": cpu}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def worst(results, key):
    return max(result[key] for result in results)


def mtbf_table(fits):
    """Resolution time and log10 MTBF in years of each synchronised input at each CLKDIV
    rate. The monitor flags' flops are dfrtp_1 like JUDGE's and take its fits.

    update_en and rst_n change at HOST_TOGGLE at most. The detector and monitor
    outputs have no measured rate, so every sample is taken to sit at the boundary.
    EARLY's chain is the retimer, which resolves from its enabled rise to the CLKDIV
    flop's setup window, and early_s behind it.
    """
    update = [fits[("update", mode)] for mode in ("rise", "fall")]
    reset = [fits[("reset", "release")]]
    early = [fits[("early", mode)] for mode in ("rise", "fall")]
    judge = [fits[("judge", mode)] for mode in ("rise", "fall")]
    retimer = [fits[("retimer", mode)] for mode in ("rise", "fall")]
    second_update = worst(update, "setup")
    second_reset = worst(early, "setup")
    rows = {}
    for rate, clock_hz in CLKDIV.items():
        period = 1 / clock_hz
        spare = period - FLOW_PERIOD
        held = (REF_PER_CLKDIV - RETIMER_RISE) * period / REF_PER_CLKDIV
        retimed = held - worst(retimer, "nominal") - worst(early, "setup")
        cases = {"update_en": ([update], [period - worst(update, "nominal") - second_update],
                               HOST_TOGGLE),
                 "rst_n": ([reset], [period - worst(reset, "nominal") - second_reset],
                           HOST_TOGGLE),
                 "early": ([retimer, early], [retimed, FLOW_SLACK["early"] + spare], None),
                 "judge": ([judge], [FLOW_SLACK["judge"] + spare], None),
                 "monitor": ([judge], [FLOW_SLACK["monitor"] + spare], None)}
        for name, (flops, resolutions, data_hz) in cases.items():
            years = min(chain_years([(resolution, fit["tau"], fit["window"])
                                     for resolution, fit in zip(resolutions, chosen)],
                                    clock_hz, data_hz)
                        for chosen in itertools.product(*flops))
            rows[f"{name}_{rate}"] = (resolutions[0], years)
    return rows


def main():
    folder = tools.work_folder("mtbf")
    vdd = tools.supply()
    fits = {}
    for key, sync in SYNCHRONISERS.items():
        for mode in sync.modes:
            fit = characterise(folder, sync, mode, vdd)
            fits[(key, mode)] = fit
            label = f"{key}_{mode}"
            tools.figure(f"tau_ps_{label}", 1e12 * fit["tau"])
            tools.figure(f"window_fs_{label}", 1e15 * fit["window"])
            tools.figure(f"clock_to_q_ps_{label}", 1e12 * fit["nominal"])
            tools.figure(f"setup_ps_{label}", 1e12 * fit["setup"])
            tools.figure(f"fit_residual_ps_{label}", 1e12 * fit["residual"])
            tools.figure(f"bracket_fs_{label}", 1e15 * fit["bracket"])
            tools.figure(f"fit_points_{label}", fit["points"])
            tools.figure(f"cpu_s_{label}", fit["cpu"])
    for name, (resolution, years) in mtbf_table(fits).items():
        tools.figure(f"resolution_ns_{name}", 1e9 * resolution)
        tools.figure(f"log10_mtbf_years_{name}", years)
    return 0


# -----------------------------------------------------------------------------
# Scratch configuration
# -----------------------------------------------------------------------------

def configuration(base):
    """The project's configuration with a bench entry for this run appended."""
    return tools.scratch_configuration(base, "mtbf", ["early_retimer"], 40)


if __name__ == "__main__":
    tools.target_main("mtbf", configuration, lambda options: main())

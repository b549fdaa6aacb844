# -----------------------------------------------------------------------------
# jitter.py    random jitter estimate of CLK0 against SCLK
# -----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

from benches import loopdeck
from benches import spicetools as tools
from benches.spicetools import MeasurementError, SimulationError

PERIOD = 1.25e-9
DUTY = 0.45

CELLS = ["receiver", "phase_adjuster", "coarse_line", "fine_line", "output_mirror",
         "phase_detector"]
BLOCKS = ["rx_in", "phase_adjuster", "coarse_line", "fine_line", "output_mirror"]
REFERENCE_BLOCKS = ["rx_ref", "rx_fb"]

# Lock codes (coarse, fine, sel) at the end of the settled window of each corner's
# settling run in the CI run of commit 8dd301d, where the fine code dithered
# between this code and the next.
LOCK_CODES = {
    "tt_27C_1v80":  (16, 6,  0),
    "ss_125C_1v71": (16, 10, 0),
    "ff_m40C_1v89": (16, 13, 0),
}

# Bang-bang dither peak to peak (ps) of the settling runs of commit 00f4237, schematic
DITHER_PS = {
    "tt_27C_1v80":  11.9,
    "ss_125C_1v71": 11.1,
    "ff_m40C_1v89": 15.2,
}
DITHER_SOURCE = "loop bench dither_ps, settling runs of the CI run of commit 00f4237, schematic"

# Run length and time step. The step cap of 10 ps keeps the three corners near
# 30 CPU-minutes. At tt a 5 ps cap gave a path estimate 2.5% lower.
SETTLE_CYCLES = 3             # CLKI cycles before the first kick
TAIL_CYCLES = 5               # after the last kick, longer than the slowest path
MAX_STEP = 10e-12

# Kicks: a trapezoid of current at three points of each node's swing, and a
# second run at twice the charge for linearity
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
KICK_LEVELS = (0.2, 0.5, 0.8)
KICK_SIZES = (1.0, 2.0)

# Noise analysis. Flicker noise counts from the loop's tracking bandwidth, about
# f_CLKDIV / 30, to where an edge of about 50 ps averages it out, 1 / (2 pi 50 ps).
NOISE_START = 1e4
NOISE_STOP = 1e10
CLKDIV_PERIOD = 8 * PERIOD
FLICKER_BAND = (1 / (30 * CLKDIV_PERIOD), 1 / (2 * math.pi * 50e-12))


# -----------------------------------------------------------------------------
# Path nodes
# -----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Node:
    name: str                 # ngspice node name, flattened
    block: str
    after: str                # the node whose edge drives this one
    weight: int = 0           # nodes it stands for; 0 where it is not kicked
    charge: float = 0.2e-15   # kick charge of the single-size run, C


def path_nodes(coarse):
    """The nodes that carry CLKI's rising edge to CLK0, in the order the edge
    passes them, at the given coarse code and SEL 0.

    Alike units of the coarse line are kicked at two neighbours (one of each
    edge direction), each standing for half the units.
    """
    if not 4 <= coarse <= 31:
        raise ValueError("the coarse code must lie between 4 and 31")
    half = coarse // 2
    forward = [f"xcoarse.fwd{unit}" for unit in range(1, coarse + 1)]
    back = [f"xcoarse.ret{unit}" for unit in range(coarse, 0, -1)]
    turn = f"xcoarse.xu{coarse}.turn"
    kicked = {f"xcoarse.fwd{half}": half, f"xcoarse.fwd{half + 1}": coarse - half,
              f"xcoarse.ret{half + 1}": half, f"xcoarse.ret{half}": coarse - half}
    nodes = [Node("xrx_in.mid", "rx_in", "clki", 1), Node("cki", "rx_in", "xrx_in.mid", 1),
             Node("xadjust.cka", "phase_adjuster", "cki", 1),
             Node("xadjust.ckd", "phase_adjuster", "cki", 1),
             Node("xadjust.ckt", "phase_adjuster", "xadjust.ckd", 1),
             Node("xadjust.ckb", "phase_adjuster", "xadjust.cka", 1),
             Node("ckm", "phase_adjuster", "xadjust.ckb", 1)]
    previous = "ckm"
    for name in forward + [turn] + back + ["coarse_out"]:
        weight = kicked.get(name, int(name in (turn, "coarse_out")))
        nodes.append(Node(name, "coarse_line", previous, weight))
        previous = name
    for name in [f"xfine.stage{stage}" for stage in range(1, 8)] + ["fine_out"]:
        nodes.append(Node(name, "fine_line", previous, 1))
        previous = name
    # The mirror's larger nodes take more charge, so that every kick moves its node
    # by a few tens of millivolts, well above the simulator's edge noise.
    for name, charge in [("xmirror.drv1", 0.2e-15), ("xmirror.drv2", 0.6e-15),
                         ("xmirror.drv3", 2e-15), ("clk0", 10e-15)]:
        nodes.append(Node(name, "output_mirror", previous, 1, charge))
        previous = name
    return nodes


def reference_nodes():
    """The nodes that carry SCLK's rise to REF and DCLK0's rise to FB at the
    detector's inputs. DCLK0 is held in the noise deck but not kicked, because
    the mirror's replica stage is counted with the path."""
    return [Node("xrx_ref.mid", "rx_ref", "sclk", 1),
            Node("ref", "rx_ref", "xrx_ref.mid", 1, 0.4e-15),
            Node("dclk0", "rx_fb", "xmirror.drv2"),
            Node("xrx_fb.mid", "rx_fb", "dclk0", 1),
            Node("fb", "rx_fb", "xrx_fb.mid", 1, 0.4e-15)]


# Edges measured at the end of each side, and the side of each block
MEASURED = {"clk0": BLOCKS, "ref": ["rx_ref"], "fb": ["rx_fb"]}


def measured_edge(block):
    for name, blocks in MEASURED.items():
        if block in blocks:
            return name
    raise MeasurementError(f"unknown block {block!r}")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def _path(codes):
    """The path's cells with the top's wire loads, CLK0's load and taps, and the
    loop deck's code drivers held at the codes."""
    coarse, fine, sel = codes
    coarse_pins = " ".join(f"c{bit}" for bit in range(31, -1, -1))
    fine_pins = " ".join(f"f{bit}" for bit in range(31, -1, -1))
    lines = ["* Path, receivers and detector, as in the top",
             "Xrx_in  clki cki vdd_ip 0 receiver",
             "Xrx_ref sclk ref vdd_ip 0 receiver",
             "Xrx_fb  dclk0 fb vdd_ip 0 receiver",
             "Xrx_div sclk sclk_div vdd_ip 0 receiver",
             "Xadjust cki ref fb sel judge ckm vdd_ip 0 phase_adjuster",
             f"Xcoarse ckm {coarse_pins}", "+ coarse_out vdd_ip 0 coarse_line",
             f"Xfine   coarse_out {fine_pins}", "+ fine_out vdd_ip 0 fine_line",
             "Xmirror fine_out clk0 dclk0 vdd_ip 0 output_mirror",
             "Xdetect ref fb early vdd_ip 0 phase_detector",
             "",
             "* Loads: the DQS launch load, the monitor's receiver, wires",
             f"Xload clk0 0 sky130_fd_pr__cap_mim_m3_1 W={loopdeck.LOAD_SIDE_UM} "
             f"L={loopdeck.LOAD_SIDE_UM} MF=1",
             "Xmon_rx clk0 mon_tap vdd_ip 0 receiver",
             "Cwire_sclk       sclk       0 5f",
             "Cwire_sclk_div   sclk_div   0 2f",
             "Cwire_cki        cki        0 3f",
             "Cwire_ref        ref        0 4f",
             "Cwire_fb         fb         0 4f",
             "Cwire_ckm        ckm        0 2f",
             "Cwire_coarse_out coarse_out 0 2f",
             "Cwire_fine_out   fine_out   0 2f",
             "Cwire_clk0       clk0       0 3f",
             "Cwire_dclk0      dclk0      0 2f",
             "", "* Codes, held"]
    for name in loopdeck.CODE_BITS:
        if name == "sel":
            high = bool(sel)
        else:
            high = int(name[1:]) < (coarse if name.startswith("c") else fine)
        lines.append(f"V{name}_n {name}_n 0 {'0' if high else '{vdd}'}")
    lines += loopdeck._code_drivers()
    return lines


def kick_source(index, node, kicks):
    """A current source that pushes each (time, charge) kick into node as a trapezoid."""
    width = KICK_FLAT + KICK_EDGE
    points = ["0 0"]
    for time, charge in sorted(kicks):
        current = charge / width
        start = time - width / 2 - KICK_EDGE / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    lines = [f"Ikick{index} 0 {node} PWL("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[start:start + 4]))
    lines.append("+ )")
    return lines


def transient_deck(title, codes, cycles, saved, kicks=None, skew=0.0):
    """The path driven by the loop's CLKI for the given cycles, and SCLK skew
    after CLKI; kicks maps a node name to its (time, charge) kicks, and saved
    names the nodes written out."""
    stop = cycles * PERIOD
    lines = [tools.deck_preamble(title), "",
             "Vip vdd_ip 0 {vdd}", "Vbench vdd_bench 0 {vdd}", "",
             "* Clocks", tools.smooth_clock("clki", "clki", PERIOD, DUTY, PERIOD,
                                            supply="vdd_bench", ground="0"),
             tools.smooth_clock("sclk", "sclk", PERIOD, DUTY, PERIOD + skew,
                                supply="vdd_bench", ground="0"), ""]
    lines += _path(codes)
    if kicks:
        lines += ["", "* Charge kicks"]
        for index, (node, times) in enumerate(sorted(kicks.items())):
            lines += kick_source(index, node, times)
    # The step is capped everywhere, and the unkicked run carries the same kick
    # sources at zero charge, so that both runs take nearly the same steps and the
    # simulator's own edge noise cancels in their difference.
    vectors = " ".join(f"v({name})" for name in saved)
    lines += ["", ".csparam vdd={vdd}", ".control", "set num_threads=1",
              "option method=trap bypass=1", f"save {vectors}",
              f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}", f"wrdata waves.txt {vectors}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(title, codes, names, instants):
    """The path with every named node held at its voltage at each instant of the
    unkicked run, and the noise current into one node read at each instant.

    instants holds (index of the probed name, voltages of every named node), and
    names starts with CLKI. Each node is held by its own source, whose current a
    unit transresistance reads, so the probe adds no noise. Cell-internal stack
    nodes are left free.
    """
    lines = [tools.deck_preamble(title), "", "Vip vdd_ip 0 {vdd}", "Vbench vdd_bench 0 {vdd}",
             "", "* Node holds and their current sensors"]
    for index, name in enumerate(names):
        lines.append(f"Vhold{index} {name} 0 dc 0" + (" ac 1" if index == 0 else ""))
        lines.append(f"Hsense{index} sense{index} 0 Vhold{index} 1")
    lines += [""] + _path(codes)
    # KLU breaks .noise, so the noise deck goes back to the sparse solver.
    lines += ["", ".csparam vdd={vdd}", ".control", "set num_threads=1", "option sparse",
              "set appendwrite"]
    for probe, voltages in instants:
        if len(voltages) != len(names):
            raise ValueError("an instant needs one voltage for every held node")
        lines += [f"alter Vhold{index} dc = {value:.6f}" for index, value in enumerate(voltages)]
        lines += [f"noise v(sense{probe}) Vhold0 dec 1 {NOISE_START:.0e} {NOISE_STOP:.0e}",
                  "setplot noise1", "wrdata noise.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Edges along the path
# -----------------------------------------------------------------------------
def signed_crossings(time, value, level):
    """Times at which value crosses level, and +1 for a rise or -1 for a fall."""
    rises = tools.crossings(time, value, level, "rise")
    falls = tools.crossings(time, value, level, "fall")
    times = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(times)
    return times[order], signs[order]


def follow_edge(start, crossings, nodes, limit, seeds=None):
    """Time and direction of the edge at every node, following one CLKI rise at
    start down the path: each node's edge is its first crossing after the edge of
    the node that drives it, within limit. seeds adds other starting edges."""
    edge = {"clki": (start, 1.0), **(seeds or {})}
    for node in nodes:
        if node.after not in edge:
            raise MeasurementError(f"{node.name} follows {node.after}, which comes later")
        times, signs = crossings[node.name]
        later = np.nonzero(times > edge[node.after][0])[0]
        if not later.size or times[later[0]] - edge[node.after][0] > limit:
            raise MeasurementError(f"no edge at {node.name} within {limit:.1e} s of "
                                   f"{node.after}'s")
        edge[node.name] = (float(times[later[0]]), float(signs[later[0]]))
    return edge


def level_time(time, value, middle, direction, share, vdd):
    """Time at which the edge through middle has gone share of its swing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not 0 < share < 1 or direction not in (1.0, -1.0):
        raise ValueError("share lies between 0 and 1, direction is +1 or -1")
    progress = value / vdd if direction > 0 else 1 - value / vdd
    centre = int(np.searchsorted(time, middle))
    if not 0 < centre < time.size:
        raise MeasurementError("the edge lies outside the waveform")
    if share <= 0.5:
        index = centre - 1
        while index >= 0 and progress[index] > share:
            index -= 1
        if index < 0:
            raise MeasurementError("the edge starts before the waveform")
        low, high = index, index + 1
    else:
        index = centre
        while index < time.size and progress[index] < share:
            index += 1
        if index == time.size:
            raise MeasurementError("the edge ends after the waveform")
        low, high = index - 1, index
    span = progress[high] - progress[low]
    if span <= 0:
        raise MeasurementError("the edge is not monotonic at the level")
    return float(time[low] + (share - progress[low]) * (time[high] - time[low]) / span)


def edge_profile(waves, nodes, vdd, cycle):
    """Each node's level times for the CLKI rise of the given cycle, less that rise,
    and the delays of the measured edges after it. SCLK's edge is its rise nearest
    that CLKI rise."""
    clki = tools.crossings(waves["time"], waves["clki"], vdd / 2, "rise")
    sclk = tools.crossings(waves["time"], waves["sclk"], vdd / 2, "rise")
    if clki.size <= cycle or not sclk.size:
        raise MeasurementError("the pilot run has too few CLKI or SCLK edges")
    crossings = {node.name: signed_crossings(waves["time"], waves[node.name], vdd / 2)
                 for node in nodes}
    seed = float(sclk[np.argmin(np.abs(sclk - clki[cycle]))])
    edge = follow_edge(clki[cycle], crossings, nodes, PERIOD / 2, {"sclk": (seed, 1.0)})
    profile = {}
    for node in nodes:
        middle, direction = edge[node.name]
        profile[node.name] = {
            "direction": direction,
            "offsets": [level_time(waves["time"], waves[node.name], middle, direction, share,
                                   vdd) - clki[cycle] for share in KICK_LEVELS]}
    delays = {name: edge[name][0] - clki[cycle] for name in MEASURED if name in edge}
    return profile, delays


def aligned(profile, delays):
    """The profile and delays with SCLK moved by the skew that brings REF's rise
    onto FB's, as in lock, and that skew. The receivers see a periodic clock, so
    REF's side moves by the skew exactly."""
    skew = (delays["fb"] - delays["ref"]) % PERIOD
    moved = {name: dict(entry) for name, entry in profile.items()}
    for node in reference_nodes():
        if node.block == "rx_ref":
            moved[node.name]["offsets"] = [offset + skew
                                           for offset in profile[node.name]["offsets"]]
    return moved, {**delays, "ref": delays["ref"] + skew}, skew


# -----------------------------------------------------------------------------
# Kicks and sensitivities
# -----------------------------------------------------------------------------
def kick_plan(nodes, profile):
    """One kick a CLKI cycle from SETTLE_CYCLES on: (cycle, node, level, offset, charge)."""
    plan = []
    for node in nodes:
        if not node.weight:
            continue
        for level, offset in zip(KICK_LEVELS, profile[node.name]["offsets"]):
            plan.append((SETTLE_CYCLES + len(plan), node.name, level, offset, node.charge))
    return plan


def run_cycles(plan):
    return SETTLE_CYCLES + len(plan) + TAIL_CYCLES


def kick_times(plan, first_rise):
    """Kick times: CLKI's rise of the kick's cycle plus the node's offset. CLKI is
    strictly periodic, so its rises follow from the first."""
    return np.array([first_rise + cycle * PERIOD + offset for cycle, _, _, offset, _ in plan])


def kicks_for(plan, first_rise, size):
    """Kick times and charges of each node at size times the plan's charge."""
    kicks = {}
    for time, (_, name, _, _, charge) in zip(kick_times(plan, first_rise), plan):
        kicks.setdefault(name, []).append((float(time), charge * size))
    return kicks


def edge_shifts(reference, kicked, targets, window):
    """Shift of the kicked run's CLK0 rise nearest each target time against the
    reference run's, both within window of the target."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    shifts = []
    for target in targets:
        first = reference[np.argmin(np.abs(reference - target))] if reference.size else None
        second = kicked[np.argmin(np.abs(kicked - target))] if kicked.size else None
        if first is None or second is None or abs(first - target) > window \
                or abs(second - target) > window:
            raise MeasurementError(f"no CLK0 edge within {window:.1e} s of {target:.4e} s")
        shifts.append(second - first)
    return np.array(shifts)


def untouched_shift(reference, kicked, kicked_targets, window):
    """Largest shift of a CLK0 rise that no kick aimed at: the simulator's own
    difference between the runs."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size != kicked.size or not reference.size:
        raise MeasurementError("the runs differ in their count of CLK0 rises")
    aimed = np.zeros(reference.size, dtype=bool)
    for target in kicked_targets:
        aimed |= np.abs(reference - target) <= window
    if aimed.all():
        raise MeasurementError("every CLK0 rise was kicked")
    return float(np.max(np.abs(kicked - reference)[~aimed]))


# -----------------------------------------------------------------------------
# Noise and jitter
# -----------------------------------------------------------------------------
def read_noise(path, count):
    """Noise current densities (A^2/Hz) of each instant from the noise deck, as
    (frequencies, densities with one row an instant)."""
    table = tools.read_table(path, "noise output")
    points = int(round(math.log10(NOISE_STOP / NOISE_START))) + 1
    if table.shape != (count * points, 2):
        raise MeasurementError(f"{path} holds {table.shape[0]} rows, expected {count * points}")
    frequencies = table[:points, 0]
    if not np.allclose(table[:, 0].reshape(count, points), frequencies, rtol=1e-6):
        raise MeasurementError(f"{path} does not repeat one frequency sweep")
    densities = table[:, 1].reshape(count, points) ** 2
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise MeasurementError(f"{path} holds a density that is not positive")
    return frequencies, densities


def split_density(frequencies, density, low, high):
    """White density (the sweep's highest point) and the flicker power in [low, high]:
    the density less its white part, integrated on log-log segments."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 2 or density.shape != frequencies.shape or not low < high \
            or low < frequencies[0] or high > frequencies[-1]:
        raise ValueError("the band must lie inside a sweep of two or more points")
    white = float(density[-1])
    grid = np.geomspace(low, high, 200)
    excess = np.interp(np.log(grid), np.log(frequencies),
                       np.log(np.maximum(density - white, white * 1e-9)))
    return white, float(np.trapezoid(np.exp(excess), grid))


def extended(times, values):
    """The samples with a zero one mean spacing beyond each end: the kick has no
    effect before the node's edge starts or after it has ended."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or values.shape != times.shape or np.any(np.diff(times) <= 0):
        raise ValueError("a node needs two or more kicks in rising time order")
    spacing = (times[-1] - times[0]) / (times.size - 1)
    return (np.concatenate([[times[0] - spacing], times, [times[-1] + spacing]]),
            np.concatenate([[0.0], values, [0.0]]))


def node_variance(times, sensitivity, white, flicker):
    """Edge-time variance (s^2) from one node, as (white part, flicker part).

    White current noise of one-sided density S(t) gives
        sigma^2 = integral of (S(t)/2) * (dt/dq)(t)^2 dt,
    and flicker noise, slow against the edge, shifts it coherently:
        sigma^2 = (integral of (dt/dq)(t) * sqrt(P(t)) dt)^2,
    where P(t) is the flicker power in the band at the bias of time t.
    """
    grid, squared = extended(times, np.asarray(white) / 2 * np.asarray(sensitivity) ** 2)
    if np.any(np.asarray(white) < 0) or np.any(np.asarray(flicker) < 0):
        raise ValueError("noise densities and powers are never negative")
    _, coherent = extended(times, np.asarray(sensitivity) * np.sqrt(flicker))
    return float(np.trapezoid(squared, grid)), float(np.trapezoid(coherent, grid) ** 2)


def block_jitter(contributions, blocks=BLOCKS, total="path"):
    """rms jitter (s) of each block and of their total from (block, weight, white
    variance, flicker variance) per kicked node. A node stands for weight alike
    nodes, whose noise is independent."""
    totals = {block: 0.0 for block in blocks}
    for block, weight, white, flicker in contributions:
        if block not in totals:
            raise MeasurementError(f"unknown block {block!r}")
        if weight < 1 or white < 0 or flicker < 0:
            raise MeasurementError(f"a node of {block} has a weight below one or a "
                                   "negative variance")
        totals[block] += weight * (white + flicker)
    rms = {block: math.sqrt(value) for block, value in totals.items()}
    rms[total] = math.sqrt(sum(totals.values()))
    return rms


def total_jitter(path, side):
    """rms jitter of CLK0 against SCLK from the path's rms and the reference side's
    rms by block, all in the same unit. The sources are independent."""
    values = [path] + [side.get(block) for block in REFERENCE_BLOCKS]
    if any(value is None or not math.isfinite(value) or value < 0 for value in values):
        raise MeasurementError("the total needs a finite, non-negative path and "
                               f"{' and '.join(REFERENCE_BLOCKS)} rms")
    reference = math.sqrt(sum(side[block] ** 2 for block in REFERENCE_BLOCKS))
    return reference, math.sqrt(path ** 2 + reference ** 2)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
LABEL = "estimate from device noise and simulated sensitivities"


def read_waves(folder, names):
    return tools.read_wrdata(pathlib.Path(folder) / "waves.txt", names)


def transient(folder, title, codes, cycles, saved, kicks=None, skew=0.0):
    text = transient_deck(title, codes, cycles, saved, kicks, skew)
    return tools.run_ngspice_timed(text, folder, "path")[1]


def noise(folder, title, codes, names, instants):
    text = noise_deck(title, codes, names, instants)
    return tools.run_ngspice_timed(text, folder, "noise")[1]


RUNS = {"reference": 0.0, "single": KICK_SIZES[0], "double": KICK_SIZES[1]}


def held_names(nodes):
    return ["clki", "sclk"] + [node.name for node in nodes]


def simulate(folder, corner, codes, nodes, vdd):
    """Pilot, the unkicked and kicked runs and the noise deck. Returns CPU seconds."""
    names = held_names(nodes)
    title = f"kei-deskew path jitter, {corner}"

    # Pilot: where each node's edge lies after CLKI's rise, SCLK with CLKI
    cpu = transient(folder / "pilot", title, codes, SETTLE_CYCLES + TAIL_CYCLES + 2, names)
    plan, first_rise, _, skew = planned(folder, nodes, vdd)

    # Unkicked and kicked runs with the same kick sources, REF aligned with FB
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(transient, folder / name, title, codes, run_cycles(plan),
                            names if name == "reference" else ["clki"] + list(MEASURED),
                            kicks_for(plan, first_rise, size), skew)
                for name, size in RUNS.items()]
        cpu += sum(job.result() for job in jobs)

    # Noise at every kick instant, every held node at the unkicked run's voltage
    reference = read_waves(folder / "reference", names)
    instants = []
    for time, (_, name, *_) in zip(kick_times(plan, first_rise), plan):
        voltages = [float(tools.levels_at(reference["time"], reference[held], [time])[0])
                    for held in names]
        instants.append((names.index(name), voltages))
    return cpu + noise(folder / "noise", title, codes, names, instants)


def planned(folder, nodes, vdd):
    """The kick plan from the pilot run, CLKI's first rise, the delays of the
    measured edges after CLKI's rise and SCLK's skew for the later runs."""
    pilot = read_waves(folder / "pilot", held_names(nodes))
    profile, delays, skew = aligned(*edge_profile(pilot, nodes, vdd, SETTLE_CYCLES))
    first_rise = float(tools.crossings(pilot["time"], pilot["clki"], vdd / 2, "rise")[0])
    return kick_plan(nodes, profile), first_rise, delays, skew


def shift_sensitivities(plan, nodes, first_rise, delays, base, kicked, size):
    """Each kick's edge shift per charge at the end of its own side, and the
    largest shift of every measured edge that no kick on its side aimed at. The
    path's kicks move FB too, so they count as aimed at FB."""
    blocks = {node.name: node.block for node in nodes}
    edges = [measured_edge(blocks[name]) for _, name, *_ in plan]
    cycles = np.array([cycle for cycle, *_ in plan])
    charges = np.array([charge for *_, charge in plan]) * size
    sensitivity = np.zeros(len(plan))
    residual = {}
    for edge in MEASURED:
        picked = np.array([measured == edge for measured in edges])
        aimed = picked | (np.array([measured == "clk0" for measured in edges]) if edge == "fb"
                          else False)
        targets = first_rise + cycles * PERIOD + delays[edge]
        if picked.any():
            sensitivity[picked] = edge_shifts(base[edge], kicked[edge], targets[picked],
                                              PERIOD / 4) / charges[picked]
        residual[edge] = untouched_shift(base[edge], kicked[edge], targets[aimed], PERIOD / 4)
    return sensitivity, residual


def analyse(folder, corner, codes, nodes, vdd):
    """The estimate from the run files under folder."""
    plan, first_rise, delays, skew = planned(folder, nodes, vdd)
    runs = {name: read_waves(folder / name, held_names(nodes) if name == "reference"
                             else ["clki"] + list(MEASURED)) for name in RUNS}
    rises = {name: {edge: tools.crossings(waves["time"], waves[edge], vdd / 2, "rise")
                    for edge in MEASURED} for name, waves in runs.items()}
    sensitivity, residual = {}, {}
    for name in ("single", "double"):
        sensitivity[name], residual[name] = shift_sensitivities(
            plan, nodes, first_rise, delays, rises["reference"], rises[name], RUNS[name])
    frequencies, densities = read_noise(folder / "noise" / "noise.txt", len(plan))
    result = combine(nodes, plan, sensitivity, frequencies, densities)
    result.update(corner=corner, codes=list(codes), clk0_delay_ps=delays["clk0"] * 1e12,
                  sclk_skew_ps=skew * 1e12, kicks=len(plan), max_step_ps=MAX_STEP * 1e12,
                  untouched_shift_ps={f"{edge}_{name}": value * 1e12
                                      for name, edges in residual.items()
                                      for edge, value in edges.items()},
                  dither_pp_ps=DITHER_PS[corner], dither_source=DITHER_SOURCE,
                  detector="not estimated", label=LABEL)
    return result


def bench(corner):
    if corner not in LOCK_CODES:
        raise SimulationError(f"no lock codes for corner {corner!r}")
    codes = LOCK_CODES[corner]
    nodes = path_nodes(codes[0]) + reference_nodes()
    folder = tools.work_folder("jitter")
    vdd = tools.supply()
    cpu = simulate(folder, corner, codes, nodes, vdd)
    result = analyse(folder, corner, codes, nodes, vdd)
    result["cpu_minutes"] = cpu / 60
    tools.figure("kicks", result["kicks"])
    tools.figure("clk0_delay_ps", result["clk0_delay_ps"])
    tools.figure("sclk_skew_ps", result["sclk_skew_ps"])
    for name, value in result["untouched_shift_ps"].items():
        tools.figure(f"untouched_shift_{name}_ps", value)
    for block in BLOCKS + ["path"]:
        tools.figure(f"rms_{block}_ps", result["rms_ps"][block])
        tools.figure(f"white_{block}_ps", result["white_rms_ps"][block])
    for block in REFERENCE_BLOCKS + ["reference"]:
        tools.figure(f"rms_{block}_ps", result["reference_ps"][block])
    tools.figure("rms_total_ps", result["total_ps"])
    tools.figure("linearity_ratio", result["linearity_ratio"])
    tools.figure("path_cpu_minutes", cpu / 60)
    (folder / "jitter.json").write_text(json.dumps(result, indent=1))
    return 0


def combine(nodes, plan, sensitivity, frequencies, densities):
    """Per-node variances and per-block rms (ps) at the single and double kick size.
    Each node's kicks are placed by their offset from CLKI's rise, so the edge is
    integrated over its own time, whatever cycles the kicks fell in."""
    by_name = {node.name: node for node in nodes}
    rows, contributions = [], {"single": [], "double": []}
    for name in dict.fromkeys(entry[1] for entry in plan):
        picked = [position for position, entry in enumerate(plan) if entry[1] == name]
        offsets = np.array([plan[position][3] for position in picked])
        white, flicker = zip(*(split_density(frequencies, densities[position], *FLICKER_BAND)
                               for position in picked))
        node = by_name[name]
        row = {"node": name, "block": node.block, "weight": node.weight,
               "offsets_ps": [float(offset) * 1e12 for offset in offsets],
               "white_a2_hz": list(white), "flicker_a2": list(flicker)}
        for size in contributions:
            variance = node_variance(offsets, sensitivity[size][picked], white, flicker)
            row[f"sensitivity_{size}_s_per_c"] = [float(sensitivity[size][position])
                                                  for position in picked]
            row[f"sigma_{size}_ps"] = math.sqrt(sum(variance)) * 1e12
            contributions[size].append((node.block, node.weight, *variance))
        rows.append(row)
    def side(entries, blocks, total):
        return block_jitter([entry for entry in entries if entry[0] in blocks], blocks, total)

    rms, reference = {}, {}
    for size, entries in contributions.items():
        rms[size] = side(entries, BLOCKS, "path")
        reference[size] = side(entries, REFERENCE_BLOCKS, "reference")
    white_only = side([(block, weight, white, 0.0)
                       for block, weight, white, _ in contributions["single"]], BLOCKS, "path")
    _, total = total_jitter(rms["single"]["path"], reference["single"])
    _, total_double = total_jitter(rms["double"]["path"], reference["double"])
    return {"nodes": rows,
            "rms_ps": {block: value * 1e12 for block, value in rms["single"].items()},
            "rms_double_ps": {block: value * 1e12 for block, value in rms["double"].items()},
            "white_rms_ps": {block: value * 1e12 for block, value in white_only.items()},
            "reference_ps": {block: value * 1e12 for block, value in reference["single"].items()},
            "reference_double_ps": {block: value * 1e12
                                    for block, value in reference["double"].items()},
            "total_ps": total * 1e12, "total_double_ps": total_double * 1e12,
            "linearity_ratio": rms["double"]["path"] / rms["single"]["path"],
            "reference_linearity_ratio": (reference["double"]["reference"]
                                          / reference["single"]["reference"])}


# -----------------------------------------------------------------------------
# Collection of the corners
# -----------------------------------------------------------------------------
CORNERS = ["tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89"]


def collect(folder, run):
    """Every corner's result under folder into one record, which names its run."""
    folder = pathlib.Path(folder)
    corners = {}
    for corner in CORNERS:
        found = sorted(folder.glob(f"{corner}/**/jitter/jitter.json"))
        if len(found) != 1:
            raise MeasurementError(f"{corner}: expected one jitter.json under {folder / corner}, "
                                   f"found {len(found)}")
        record = json.loads(found[0].read_text())
        if record.get("corner") != corner or "rms_ps" not in record \
                or "total_ps" not in record:
            raise MeasurementError(f"{found[0]} is not the result of {corner}")
        corners[corner] = record
    return {"run": run, "label": LABEL, "blocks": BLOCKS,
            "reference_blocks": REFERENCE_BLOCKS, "corners": corners}


def collect_command(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.jitter collect")
    parser.add_argument("folder", help="the make target's folder of corners")
    parser.add_argument("--run", default="", help="the run that the record names")
    options = parser.parse_args(argv)
    record = collect(options.folder, options.run)
    (pathlib.Path(options.folder) / "jitter.json").write_text(json.dumps(record, indent=1))
    return 0


def configuration(base):
    """The project's configuration with a bench entry for this run appended."""
    return tools.scratch_configuration(base, "jitter", CELLS, 40)


if __name__ == "__main__":
    if sys.argv[1:2] == ["collect"]:
        try:
            sys.exit(collect_command(sys.argv[2:]))
        except MeasurementError as error:
            print(f"jitter: {error}", file=sys.stderr)
            sys.exit(1)
    tools.target_main("jitter", configuration, lambda options: bench(tools.corner_name()))

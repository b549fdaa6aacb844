#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# glitch.py    CLK0 during coarse code steps and carries
# -----------------------------------------------------------------------------

import numpy as np

from benches import line, loopmeasure
from benches import spicetools as tools

MeasurementError = tools.MeasurementError

PERIOD     = 1.25e-9
DUTY       = 0.45
PHASES     = 16
FIRST_EDGE = 1e-9

# Codes either side of each change: a unit step, and a carry with the fine code 14 down
BASE  = (16, 20)
STEP  = (17, 20)
CARRY = (17, 6)

# Codes change every period, far more often than the logic changes them, to keep
# the run short. This holds only while a unit's enables settle inside a period.
TOGGLE = 1

# A hold gives the steady position. Edges that enter in its last periods can still
# meet the next change inside the line, so they are left out.
HOLD   = 7
TAIL   = 3

# A multi-unit jump, as the coarse search makes before the first lock: coarse 9 to 31
# in one write at several phases, each back to 9 after a hold. The hold at 31 outlasts
# the slow corner's delay there (about ten periods), so every counted edge leaves
# before the code falls again, and the fall loses the edges beyond unit 9.
JUMP_FROM   = (9, 20)
JUMP_TO     = (31, 20)
JUMP_PHASES = 4
JUMP_UP     = 16
JUMP_DOWN   = 10
# The clock stops for longer than the slow corner's delay at code 31 after the last
# jump, so the first edges after the gap pair by count and give that code's delay.
JUMP_GAP    = 16e-9
JUMP_TAIL   = 4

TRAN_OPTIONS = line.TRAN_OPTIONS


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def steady_delay(reference, output, start, stop, guess, period):
    """Median delay of the output rises in [start, stop], each paired to put it nearest guess."""
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    chosen = output[(output >= start) & (output <= stop)]
    if chosen.size < 2 or reference.size == 0:
        raise MeasurementError(f"too few edges for a steady delay in [{start:.4g}, {stop:.4g}] s")
    delays = np.array([nearest_delay(reference, edge, [guess]) for edge in chosen])
    if np.any(np.abs(delays - guess) > period / 2):
        raise MeasurementError("a steady edge lies more than half a period from the guess")
    if np.ptp(delays) > 0.02 * period:
        raise MeasurementError(f"the delay is not steady in [{start:.4g}, {stop:.4g}] s")
    return float(np.median(delays))


def nearest_delay(reference, edge, positions):
    """Delay from the input rise that puts an output edge nearest one of the positions."""
    candidates = edge - np.asarray(reference, dtype=float)
    candidates = candidates[candidates > 0]
    if candidates.size == 0 or len(positions) == 0:
        raise MeasurementError(f"no input rise before the output edge at {edge:.4g} s")
    offsets = candidates[:, None] - np.asarray(positions, dtype=float)[None, :]
    index = np.unravel_index(np.argmin(np.abs(offsets)), offsets.shape)
    return float(candidates[index[0]])


def largest_shift(reference, output, positions):
    """Largest distance of an output rise from the nearer of the steady positions."""
    output = np.asarray(output, dtype=float)
    if output.size == 0:
        raise MeasurementError("no output edges to judge")
    positions = np.asarray(positions, dtype=float)
    shifts = [np.min(np.abs(nearest_delay(reference, edge, positions) - positions)) for edge in output]
    return float(np.max(shifts))


def section_runts(time, value, vdd, window, delay):
    """CLK0 runts of the edges that enter inside the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    first, last = window[0] + delay, window[1] + delay
    inside = (time >= first) & (time <= last)
    if inside.sum() < 2:
        raise MeasurementError(f"no CLK0 samples in [{first:.4g}, {last:.4g}] s")
    return loopmeasure.runt_pulses(time[inside], value[inside], 0.1 * vdd, 0.9 * vdd, PERIOD)


def missing_pulses(reference, output, delay, cutoff):
    """Input rises before cutoff less the output rises before cutoff plus one delay."""
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.size == 0:
        raise MeasurementError("no input rises")
    return int(np.sum(reference < cutoff) - np.sum(output < cutoff + delay))


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def change_times(first, phases=PHASES, toggle=TOGGLE, period=PERIOD):
    """Times of alternate away and back changes, each direction once at every phase."""
    times = []
    for index in range(2 * phases):
        times.append(first + index * toggle * period + (index // 2) * period / phases)
    return np.array(times)


def plan():
    """Code settings with their start times, and the windows the measures use."""
    settings, times, windows = [BASE], [0.0], {}
    time = FIRST_EDGE + HOLD * PERIOD
    windows["base"] = (FIRST_EDGE + 1.5 * PERIOD, time - TAIL * PERIOD)

    for name, target in (("step", STEP), ("carry", CARRY)):
        changes = change_times(time)
        for index, change in enumerate(changes):
            settings.append(target if index % 2 == 0 else BASE)
            times.append(change)
        hold_start = changes[-1] + TOGGLE * PERIOD
        settings.append(target)
        times.append(hold_start)
        hold_stop = hold_start + HOLD * PERIOD
        settings.append(BASE)
        times.append(hold_stop)
        windows[name] = (time, hold_stop + TOGGLE * PERIOD)
        windows[name + "_hold"] = (hold_start + 2 * PERIOD, hold_stop - TAIL * PERIOD)
        time = hold_stop + TOGGLE * PERIOD

    return settings, np.array(times), windows, time + HOLD * PERIOD


def jump_plan():
    """Code settings and their times, jump instants, clock rises and stop of the jump deck."""
    settings, times, jumps = [JUMP_FROM], [0.0], []
    time = FIRST_EDGE + JUMP_DOWN * PERIOD
    for index in range(JUMP_PHASES):
        jump = time + index * PERIOD / JUMP_PHASES
        jumps.append(jump)
        settings.append(JUMP_TO)
        times.append(jump)
        if index < JUMP_PHASES - 1:
            settings.append(JUMP_FROM)
            times.append(jump + JUMP_UP * PERIOD)
        time += (JUMP_UP + JUMP_DOWN) * PERIOD
    last = jumps[-1] + JUMP_UP * PERIOD
    before = FIRST_EDGE + PERIOD * np.arange(int((last - FIRST_EDGE) / PERIOD) + 1)
    resume = before[-1] + JUMP_GAP
    after = resume + PERIOD * np.arange(JUMP_TAIL)
    stop = after[-1] + JUMP_GAP
    return settings, np.array(times), np.array(jumps), np.concatenate([before, after]), stop


def jump_pulse_errors(reference, output, jumps, early, late, period=PERIOD):
    """Output rises less input rises around each jump from delay early to delay late.

    The input window runs from a period before the first edge that can still be in
    the line at the jump to two periods after it, its ends midway between input
    rises, and the output window is the same span moved by early at its start and
    late at its end. A swallowed pulse counts -1 and an extra one +1.
    """
    reference = np.sort(np.asarray(reference, dtype=float))
    output = np.asarray(output, dtype=float)
    if reference.size < 2 or not early > 0 or not late > early:
        raise MeasurementError("the jump count needs input rises and a delay that grows")
    errors = []
    for jump in np.asarray(jumps, dtype=float):
        index = np.searchsorted(reference, jump - early - period)
        after = np.searchsorted(reference, jump + 2 * period)
        if index < 1 or after >= reference.size:
            raise MeasurementError(f"too few input rises around the jump at {jump:.4g} s")
        first = (reference[index - 1] + reference[index]) / 2
        last = (reference[after] + reference[after + 1]) / 2 if after + 1 < reference.size \
            else reference[after] + period / 2
        inputs = np.sum((reference > first) & (reference < last))
        outputs = np.sum((output > first + early) & (output < last + late))
        errors.append(int(outputs - inputs))
    return errors


def gap_delay(resumed, output, period=PERIOD):
    """Median delay of the output rises after a clock gap, paired by count with the
    input rises that resume the clock. A first edge after a gap can run a few tens of
    ps off the others, so only a spread above a quarter period fails."""
    resumed = np.asarray(resumed, dtype=float)
    output = np.asarray(output, dtype=float)
    after = output[output > resumed[0]]
    if resumed.size < 2 or after.size != resumed.size:
        raise MeasurementError(f"{after.size} output rises after the gap for {resumed.size} "
                               "input rises")
    delays = after - resumed
    if np.ptp(delays) > period / 4:
        raise MeasurementError("the delays after the gap are not steady")
    return float(np.median(delays))


def bit_source(name, values, times):
    """A toggling code bit through its kit inverter, or a rail when it never changes."""
    if all(value == values[0] for value in values):
        return [], "VDD" if values[0] else "VSS"
    return line.code_source(name, values, times), name


def deck(settings, times, stop, rises=None, title="coarse code steps and carries at 800 MHz",
         output="glitch.dat"):
    lines = [tools.deck_preamble(title), ""]

    # Supplies and clock
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    if rises is None:
        lines.append(tools.clock_source("clk", "clki", PERIOD, DUTY, FIRST_EDGE, stop))
    else:
        lines.append(tools.edge_source("clk", "clki", rises, np.asarray(rises) + DUTY * PERIOD))

    # Code bits
    nets = {}
    for prefix, column in (("C", 0), ("F", 1)):
        for bit in range(line.CODES):
            values = [line.thermometer(setting[column], bit) for setting in settings]
            source, nets[prefix, bit] = bit_source(f"{prefix}{bit}", values, times)
            lines += source
    coarse_bits = " ".join(nets["C", bit] for bit in range(line.CODES - 1, -1, -1))
    fine_bits = " ".join(nets["F", bit] for bit in range(line.CODES - 1, -1, -1))

    # Path under test
    lines += [
        "",
        "Xrx_in clki cki VDD VSS receiver",
        f"Xcoarse cki {coarse_bits} mid VDD VSS coarse_line",
        f"Xfine mid {fine_bits} ckm VDD VSS fine_line",
        "Xmirror ckm CLK0 DCLK0 VDD VSS output_mirror",
        "Xclk0_load CLK0 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
        "Xrx_fb DCLK0 fb VDD VSS receiver",
        "Cfb fb VSS 6f",
        "",
        ".save v(clki) v(CLK0)",
        ".control",
        "set num_threads=1",
        f"option {TRAN_OPTIONS}",
        f"tran {PERIOD / 4:.4g} {stop:.6e}",
        f"wrdata {output} v(clki) v(CLK0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def steps_and_carries():
    settings, times, windows, stop = plan()
    folder = tools.work_folder("glitch")
    tools.run_ngspice(deck(settings, times, stop), folder, "glitch")
    wave = tools.read_wrdata(folder / "glitch.dat", ["clki", "clk0"])

    vdd = tools.supply()
    edges = line.clock_edges(wave, ["clki", "clk0"], vdd)
    reference = edges["clki", "rise"]
    output = edges["clk0", "rise"]

    # Steady positions
    # The base delay pairs edges by count, because nothing changes before the first output edge.
    if output.size == 0:
        raise MeasurementError("CLK0 never rises")
    start, stop_base = windows["base"]
    guess = output[0] - reference[0]
    base = steady_delay(reference, output, start + guess, stop_base + guess, guess, PERIOD)

    # Displacements
    shifts, steps = [], {}
    for name in ("step", "carry"):
        hold_start, hold_stop = windows[name + "_hold"]
        target = steady_delay(reference, output, hold_start + base, hold_stop + base, base, PERIOD)
        first, last = windows[name]
        judged = output[(output >= first + base) & (output <= last + base)]
        shifts.append(largest_shift(reference, judged, [base, target]))
        steps[name] = target - base

    # Pulse count
    # The cutoff sits half a period after an input rise whose output edge lies inside the run.
    settled = reference[reference + base + PERIOD < stop]
    if settled.size == 0:
        raise MeasurementError("the run ends before any edge leaves the line")
    missing = missing_pulses(reference, output, base, settled[-1] + PERIOD / 2)
    runts = {name: section_runts(wave["time"], wave["clk0"], vdd, windows[name], base)
             for name in ("step", "carry")}

    tools.figure("glitch_step_runts", runts["step"])
    tools.figure("glitch_carry_runts", runts["carry"])
    tools.figure("glitch_shift_max_ps", 1e12 * max(shifts))
    tools.figure("glitch_missing_pulses", missing)
    tools.figure("glitch_step_ps", 1e12 * steps["step"])
    tools.figure("glitch_carry_ps", 1e12 * steps["carry"])


def jump_bench():
    settings, times, jumps, rises, stop = jump_plan()
    folder = tools.work_folder("glitch")
    text = deck(settings, times, stop, rises, "coarse jumps from 9 to 31 at 800 MHz", "jump.dat")
    tools.run_ngspice(text, folder, "jump")
    wave = tools.read_wrdata(folder / "jump.dat", ["clki", "clk0"])
    vdd = tools.supply()
    edges = line.clock_edges(wave, ["clki", "clk0"], vdd)
    reference, output = edges["clki", "rise"], edges["clk0", "rise"]
    if output.size == 0:
        raise MeasurementError("CLK0 never rises")

    # Delays at codes 9 and 31, each from edges paired by count
    guess = output[0] - reference[0]
    early = steady_delay(reference, output, FIRST_EDGE + guess, jumps[0], guess, PERIOD)
    resume = rises[-JUMP_TAIL]
    late = gap_delay(rises[-JUMP_TAIL:], output)
    if late > (JUMP_UP - 3) * PERIOD:
        raise MeasurementError(f"code 31's delay ({late:.4g} s) outlasts the hold after a jump")

    errors = jump_pulse_errors(reference[reference < resume], output, jumps, early, late)
    runts = section_runts(wave["time"], wave["clk0"], vdd, (jumps[0], rises[-JUMP_TAIL - 1]), early)
    tools.figure("glitch_jump_extra_pulses", max(max(errors), 0))
    tools.figure("glitch_jump_missing_pulses", max(-min(errors), 0))
    tools.figure("glitch_jump_runts", runts)
    tools.figure("glitch_jump_ps", 1e12 * (late - early))


def bench():
    steps_and_carries()
    jump_bench()
    return 0


# -----------------------------------------------------------------------------
# Scratch configuration
# -----------------------------------------------------------------------------

CELLS = ["receiver", "coarse_line", "fine_line", "output_mirror"]


def configuration(base):
    """The project's configuration with a bench entry for this run appended."""
    return tools.scratch_configuration(base, "glitch", CELLS, 60)


if __name__ == "__main__":
    tools.target_main("glitch", configuration, lambda options: bench())

# -----------------------------------------------------------------------------
# spicetools.py    deck helpers shared by the command benches
# -----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\noption klu\n"
SINGULAR         = re.compile(r"^\s*warning: singular matrix", re.IGNORECASE)
STEPPING_STARTED = re.compile(r"^\s*note: starting (dynamic gmin|source) stepping", re.IGNORECASE)
STEPPING_DONE    = re.compile(r"^\s*note: (dynamic gmin|source) stepping completed", re.IGNORECASE)
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal|.*\berror:|.*could not find|.*unknown subckt|.*singular matrix"
    r"|.*timestep too small|.*no such vector|.*failed!|.*is not available|.*simulation\(s\) aborted)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class MeasurementError(ValueError):
    pass


# Paths
def _existing(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"{variable} is not set: run the bench through signoff")
    if not pathlib.Path(value).is_file():
        raise SimulationError(f"{variable} names a missing file: {value}")
    return value


def header():
    return _existing("SIGNOFF_HEADER")


def netlist():
    return _existing("SIGNOFF_NETLIST")


def kit_cells():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(root) / os.environ.get("PDK", "sky130A") / KIT_CELLS
    if not path.is_file():
        raise SimulationError(f"kit cell netlist missing: {path}")
    return str(path)


def work_folder(name=""):
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".")
    folder = base / name if name else base
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "")


def supply():
    """The corner's supply in V, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise SimulationError("SIGNOFF_VDD is not set: run the bench through signoff")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"SIGNOFF_VDD is not a supply: {text!r}")
    return vdd


def mismatch_sample():
    """True in a mismatch sample, which has a seed and MC_MM_SWITCH=1 in its header."""
    with open(header()) as text:
        switched = "MC_MM_SWITCH=1" in text.read().replace(" ", "")
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    if switched and not seeded:
        raise SimulationError("the header switches mismatch on but SIGNOFF_SEED is not set")
    return switched


# Clock sources
# Kit clock buffers that drive SCLK into its pin load at the ends and the middle
# of the pin table's edge range
SCLK_DRIVES = {
    "slow":   "sky130_fd_sc_hd__clkbuf_2",
    "middle": "sky130_fd_sc_hd__clkbuf_4",
    "fast":   "sky130_fd_sc_hd__clkbuf_16",
}
MIDDLE_DRIVE = SCLK_DRIVES["middle"]


def edge_times(period, duty, delay, stop, seed=1, jitter=0.0):
    """Rising and falling edge times of a clock, with seeded Gaussian edge jitter."""
    if period <= 0 or not 0 < duty < 1 or stop <= delay:
        raise ValueError("clock needs period > 0, 0 < duty < 1 and stop after delay")
    count = int(np.ceil((stop - delay) / period)) + 1
    rises = delay + period * np.arange(count)
    falls = rises + duty * period
    if jitter:
        generator = np.random.default_rng(seed)
        rises = rises + generator.normal(0.0, jitter, count)
        falls = falls + generator.normal(0.0, jitter, count)
    return rises, falls


def pwl_points(rises, falls, rise, vhigh="{vdd}"):
    """PWL (time, value) pairs for a clock that starts low."""
    points = [("0", "0")]
    for up, down in zip(rises, falls):
        points += [(f"{up:.6e}", "0"), (f"{up + rise:.6e}", vhigh),
                   (f"{down:.6e}", vhigh), (f"{down + rise:.6e}", "0")]
    return points


def clock_source(name, node, period, duty, delay, stop, rise=40e-12, seed=1, jitter=0.0,
                 supply="VDD", ground="VSS", drive=MIDDLE_DRIVE):
    """A seeded PWL clock through a kit clock buffer, so the block sees a real driver."""
    rises, falls = edge_times(period, duty, delay, stop, seed, jitter)
    return edge_source(name, node, rises, falls, rise, supply, ground, drive)


def edge_source(name, node, rises, falls, rise=40e-12, supply="VDD", ground="VSS",
                drive=MIDDLE_DRIVE):
    """A PWL clock with the given edges through a kit clock buffer."""
    points = pwl_points(rises, falls, rise)
    lines = [f"V{name} {name}_src {ground} PWL("]
    for index in range(0, len(points), 4):
        chunk = " ".join(f"{t} {v}" for t, v in points[index:index + 4])
        lines.append(f"+ {chunk}")
    lines.append("+ )")
    lines.append(f"X{name}_buf {name}_src {ground} {ground} {supply} {supply} {node} {drive}")
    return "\n".join(lines)


# Smooth clock: tanh of a sine. A PWL corner is a breakpoint, after which ngspice
# restarts from a tenth of its step, and the closed-loop deck spent a quarter of its
# time points there. The smooth clock crosses half supply where the PWL clock does,
# with the PWL ramp's slope there, and sets no breakpoint.
SMOOTH_TAU = 60e-12           # s, width of the start and of the step's phase ramp


def smooth_clock_expression(period, duty, first_rise, rise=40e-12, step_time=None, step=0.0):
    """Waveform, as a share of the supply, of a clock that crosses half supply rising at
    first_rise + rise/2 and every period after, high for duty of the period.

    With step, every rise from step_time on comes step later: the phase moves in the
    middle of the low phase before the first such rise. The clock is held low before
    the middle of the low phase before its first rise.
    """
    if period <= 0 or not 0.2 < duty < 0.8 or rise <= 0 or first_rise < period:
        raise ValueError("a smooth clock needs period > 0, 0.2 < duty < 0.8, rise > 0 "
                         "and its first rise a period or more after zero")
    turn = math.pi * (0.5 - duty)             # sine phase at the rising crossing
    level = math.sin(turn)
    sharpness = period / (math.pi * rise * math.cos(turn))
    middle = first_rise + rise / 2
    low = (1 - duty) * period
    start = f"0.5*(1+tanh((time-{middle - low / 2:.6e})/{SMOOTH_TAU:.3e}))"
    shift = ""
    if step:
        if step_time is None:
            raise ValueError("a clock step needs its time")
        moved = middle + period * math.ceil((step_time + rise / 2 - middle) / period)
        shift = (f"-{step:.6e}*0.5*(1+tanh((time-{moved - low / 2:.6e})"
                 f"/{SMOOTH_TAU:.3e}))")
    phase = f"6.283185307*(time-{middle:.6e}{shift})/{period:.6e}+{turn:.9f}"
    return (f"{start}*0.5*(1+tanh({sharpness:.6f}*(sin({phase})-{level:.9f})))")


def smooth_clock(name, node, period, duty, first_rise, rise=40e-12, step_time=None, step=0.0,
                 supply="VDD", ground="VSS", drive=MIDDLE_DRIVE):
    """A smooth clock through a kit clock buffer, so the block sees a real driver."""
    shape = smooth_clock_expression(period, duty, first_rise, rise, step_time, step)
    return "\n".join([f"B{name} {name}_src {ground} V={{vdd}}*{shape}",
                      f"X{name}_buf {name}_src {ground} {ground} {supply} {supply} {node} {drive}"])


def deck_preamble(title, include_kit_cells=True):
    """Title, corner header, project cells and kit cells."""
    lines = [f"* {title}", f".include {header()}", f".include {netlist()}"]
    if include_kit_cells:
        lines.append(f".include {kit_cells()}")
    return "\n".join(lines)


# Running ngspice
def ngspice_problems(text):
    """Error lines of an ngspice log.

    A singular matrix at the operating point that dynamic gmin or source stepping then
    resolves is not one: the stepping finds the operating point that the direct solve
    could not, and the transient starts from it.
    """
    lines = text.splitlines()
    problems = []
    for index, line in enumerate(lines):
        if not NGSPICE_ERROR.match(line):
            continue
        if SINGULAR.match(line) and resolved_by_stepping(lines[index + 1:index + 4]):
            continue
        problems.append(line)
    return problems


def resolved_by_stepping(following):
    started = [line for line in following if STEPPING_STARTED.match(line)]
    done = [line for line in following if STEPPING_DONE.match(line)]
    return bool(started) and bool(done)


def run_ngspice(deck_text, folder, name, priority=0):
    return run_ngspice_timed(deck_text, folder, name, priority)[0]


def run_ngspice_timed(deck_text, folder, name, priority=0):
    """ngspice's output and the CPU seconds that its process used.

    The CPU time comes from the operating system (os.wait4). ngspice's own
    "Total analysis time" is wall time and grows with the machine's load.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    command = ["ngspice", "-b", deck.name]
    if priority:
        command = ["nice", "-n", str(-priority)] + command
    with open(log, "w+") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        text = output.read()
    problems = ngspice_problems(text)
    if process.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return text, usage.ru_utime + usage.ru_stime


def child_cpu_minutes():
    """CPU minutes of every finished child process of this one, from the operating system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def read_table(path, what="simulation output"):
    """A whitespace-separated table of numbers written by ngspice, as a 2-D array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing {what} {path}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"unreadable {what} {path}: {error}") from error


def read_wrdata(path, names):
    """Columns written by `wrdata` (time, value pairs per vector) as a dict of arrays."""
    table = read_table(path)
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasurementError(
            f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
            f"expected {2 * len(names)} columns for {names}")
    data = {"time": table[:, 0]}
    for index, vector in enumerate(names):
        data[vector] = table[:, 2 * index + 1]
    return data


# Waveform measures
def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times at which value crosses level on the given edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("crossings needs two equal-length arrays of at least two points")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds non-finite values")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def levels_at(time, value, instants):
    """Waveform values at the given instants, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasurementError("a waveform needs equal time and value arrays of two points or more")
    if instants.size == 0:
        raise MeasurementError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise MeasurementError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


# Command line
PROJECT_CONFIGURATION = "signoff/kei_deskew.toml"


def scratch_configuration(base, bench, cells, minutes):
    """The project's configuration with one more bench entry, for a make target."""
    listed = ", ".join(f'"{cell}"' for cell in cells)
    entry = ["", "[[bench]]", f'name    = "{bench}"',
             f'command = "python3 -m benches.{bench} run"']
    if cells:
        entry.append(f"cell    = [{listed}]")
    entry += [f"minutes = {minutes}", ""]
    return pathlib.Path(base).read_text().rstrip("\n") + "\n" + "\n".join(entry)


def run_bench(main, name, errors=()):
    """Run a bench's main and exit 1 when a simulation or a measurement fails."""
    try:
        status = main()
    except (SimulationError, MeasurementError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    figure("bench_cpu_minutes", child_cpu_minutes())
    sys.exit(status or 0)


def target_main(name, configuration, bench, argv=None, options=(), errors=()):
    """Command line of a bench that a make target runs from a scratch configuration.

    `config [BASE]` prints BASE with the bench's entry added and nothing else, so no
    CPU figure follows it. `run` is the entry's command, run through run_bench.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m benches.{name}")
    parser.add_argument("command", choices=["run", "config"])
    parser.add_argument("base", nargs="?", default=PROJECT_CONFIGURATION,
                        help="configuration that config extends")
    for flags, settings in options:
        parser.add_argument(*flags, **settings)
    parsed = parser.parse_args(argv)
    if parsed.command == "config":
        sys.stdout.write(configuration(parsed.base))
        sys.exit(0)
    run_bench(lambda: bench(parsed), name, errors)

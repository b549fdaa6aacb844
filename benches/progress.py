# -----------------------------------------------------------------------------
# progress.py    a long bench's phase and simulated time, while it runs
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import sys
import time

REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")
TRAN      = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.MULTILINE | re.IGNORECASE)
TAIL      = 4096
ACTIVE_SECONDS = 120

# Folders of the loop bench, by the phase that writes them
PHASES = (
    ("settling", "settling run"),
    ("short",    "short run"),
    ("run",      "whole transistor run"),
    ("fit",      "stand-in fit"),
    ("blocks",   "block figures"),
)


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def simulated_time(log):
    """The last time point ngspice reported in a log, in seconds, or None."""
    with open(log, "rb") as handle:
        handle.seek(0, 2)
        handle.seek(max(handle.tell() - TAIL, 0))
        found = REFERENCE.findall(handle.read())
    return float(found[-1]) if found else None


def stop_time(deck):
    match = TRAN.search(pathlib.Path(deck).read_text(errors="replace"))
    return spice_number(match.group(1)) if match else None


def phase_rank(log, root):
    parts = log.relative_to(root).parts
    for rank, (folder, _) in enumerate(PHASES):
        if folder in parts:
            return rank
    return len(PHASES)


def phase_of(log, root):
    parts = log.relative_to(root).parts
    for folder, name in PHASES:
        if folder in parts:
            return name
    return "setting up"


def report(root, started):
    """One line: time since the start, the phase of the newest log and how far it is."""
    minutes = (time.monotonic() - started) / 60
    logs = [path for path in pathlib.Path(root).rglob("*.log") if path.is_file()]
    if not logs:
        return f"progress: {minutes:.0f} min, setting up"
    # The transistor runs share the time with block benches beside them, so the
    # run that is still writing comes first.
    latest = max(path.stat().st_mtime for path in logs)
    active = [path for path in logs if path.stat().st_mtime > latest - ACTIVE_SECONDS]
    newest = min(active, key=lambda path: phase_rank(path, root))
    line = f"progress: {minutes:.0f} min, {phase_of(newest, root)}"
    now = simulated_time(newest)
    deck = newest.with_suffix(".sp")
    stop = stop_time(deck) if deck.is_file() else None
    if now is not None and stop:
        line += f", {now * 1e9:.0f} of {stop * 1e9:.0f} ns simulated ({newest.parent.name})"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.progress")
    parser.add_argument("folder", help="run folder that the command writes")
    parser.add_argument("--every", type=float, default=180.0, help="seconds between lines")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command to run")
    started = time.monotonic()
    process = subprocess.Popen(command)
    while True:
        try:
            return process.wait(timeout=options.every)
        except subprocess.TimeoutExpired:
            print(report(options.folder, started), flush=True)


if __name__ == "__main__":
    sys.exit(main())

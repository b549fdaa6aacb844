#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_smoke.py    runs the co-simulation smoke deck and prints figures
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cosim" / "smoke.sp"
FOLDER = ROOT / "build" / "cosim-smoke"
LIBRARY = ROOT / "build" / "cosim" / "deskew_cosim.so"

REQUIRED = ["smoke_coarse_changes", "smoke_fine_changes", "smoke_coarse_end",
            "smoke_fine_end", "smoke_state_end", "smoke_selftest_fail_end",
            "smoke_lock_time", "smoke_simulated_us"]
FIGURE = re.compile(r"^(smoke_\w+) = (.*)$", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
STATE_LOCKED = 8


# -----------------------------------------------------------------------------
# Log parsing
# -----------------------------------------------------------------------------

def parse_figures(log):
    """Return the smoke_* figures echoed by the deck, raising on a missing one."""
    figures = {}
    for name, text in FIGURE.findall(log.replace("\r", "\n")):
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError("%s has no value (%r)" % (name, text)) from None
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ValueError("log lacks " + ", ".join(missing))
    return figures


def seconds_per_us(log, simulated_us):
    """ngspice analysis time per microsecond of simulated time."""
    found = ANALYSIS.findall(log.replace("\r", "\n"))
    if len(found) != 1:
        raise ValueError("log holds %d analysis times" % len(found))
    if simulated_us <= 0:
        raise ValueError("simulated time must be positive")
    return float(found[0]) / simulated_us


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def corner_header():
    """The corner from $SIGNOFF_HEADER, or tt from the PDK's combined models."""
    if os.environ.get("SIGNOFF_HEADER"):
        return ".include %s\n" % os.environ["SIGNOFF_HEADER"]
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = (combined / "sky130.lib.spice").read_text().splitlines()
    section = lines[lines.index(".lib tt") + 1:lines.index(".endl tt")]
    section = [re.sub(r"^\.include ", ".include %s/" % combined, line) for line in section]
    return "\n".join(["* tt corner", *section, ".temp 27", ".param vdd=1.8", ""])


def prepare(folder):
    if not LIBRARY.is_file():
        raise FileNotFoundError("%s is missing (make cosim)" % LIBRARY)
    cells = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
             / "spice" / "sky130_fd_sc_hd.spice")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corner_header())
    (folder / "kit_cells.spice").write_text(".include %s\n" % cells)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    prepare(FOLDER)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=FOLDER,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (FOLDER / "smoke.log").write_text(log)
    errors = [line for line in log.replace("\r", "\n").splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        print("\n".join(errors[:10]) or "ngspice exit %d" % result.returncode)
        return 1

    figures = parse_figures(log)
    for name in REQUIRED:
        print("%s = %g" % (name, figures[name]))
    print("smoke_seconds_per_us = %.3g" % seconds_per_us(log, figures["smoke_simulated_us"]))

    walked = figures["smoke_coarse_changes"] > 0 and figures["smoke_fine_changes"] > 0
    if not walked or figures["smoke_state_end"] != STATE_LOCKED:
        print("codes did not walk to a lock")
        return 1

    # The monitor inputs are tied low, so the cold start's self-test must fail.
    if round(figures["smoke_selftest_fail_end"]) != 1:
        print("selftest_fail did not rise with the monitor inputs held low")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

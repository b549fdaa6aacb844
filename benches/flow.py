# -----------------------------------------------------------------------------
# flow.py    stock OpenROAD flow of deskew_ctrl, slack and routing
# -----------------------------------------------------------------------------

import json
import math
import re
import subprocess
from pathlib import Path

from benches import spicetools

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "deskew_ctrl" / "base"
CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "power_mw")
DESIGN_FIGURES = ("cells", "area_um2")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA gives a slack of 1e30 where nothing is timed.
UNTIMED = 1e29

CORNER_LINE = re.compile(r"^(\w+) (\w+) (\S+)$")
DESIGN_LINE = re.compile(r"^(\w+) (\S+)$")


class FlowError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED:
        raise FlowError(f"{name} has no timed value: {text}")
    return value


def parse_figures(text):
    """Figures of figures.tcl: {figure: {corner: value}} for each corner figure,
    and {figure: value} for the cell count and the area."""
    figures = {name: {} for name in CORNER_FIGURES}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        corner_match = CORNER_LINE.match(line)
        design_match = DESIGN_LINE.match(line)
        if corner_match and corner_match.group(1) in CORNER_FIGURES:
            name, corner, value = corner_match.groups()
            if corner not in CORNERS:
                raise FlowError(f"line {number}: {name} at unknown corner {corner}")
            if corner in figures[name]:
                raise FlowError(f"line {number}: {name} given twice for corner {corner}")
            figures[name][corner] = _number(value, f"{name} at {corner}")
        elif design_match and design_match.group(1) in DESIGN_FIGURES:
            name, value = design_match.groups()
            if name in figures:
                raise FlowError(f"line {number}: {name} given twice")
            figures[name] = _number(value, name)
        else:
            raise FlowError(f"line {number} of the figures is garbled: {line!r}")

    for name in CORNER_FIGURES:
        missing = [corner for corner in CORNERS if corner not in figures[name]]
        if missing:
            raise FlowError(f"{name} is missing at {', '.join(missing)}")
    for name in DESIGN_FIGURES:
        if name not in figures:
            raise FlowError(f"{name} is missing")
    if figures["cells"] < 1 or figures["cells"] != int(figures["cells"]):
        raise FlowError(f"cell count is not a positive whole number: {figures['cells']}")
    return figures


def worst_slack(by_corner):
    """The smaller slack of the slow and the fast corner."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no slack at {', '.join(missing)}")
    return min(by_corner[corner] for corner in CORNERS)


def count_drc_report(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line and not line[0].isspace():
            raise FlowError(f"DRC report line is garbled: {line!r}")
    return count


def parse_route_metrics(text):
    """The detailed router's violation count from its metrics JSON."""
    try:
        metrics = json.loads(text)
    except ValueError as problem:
        raise FlowError(f"route metrics are not valid JSON: {problem}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {value!r}")
    return value


def route_violations(report_text, metrics_text):
    """Violations after detailed routing, where the report and the metrics agree."""
    listed = count_drc_report(report_text)
    counted = parse_route_metrics(metrics_text)
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics count {counted}")
    return counted


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text()


def run_flow(log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow script ended with code {result.returncode}, see {log_path}")


def main():
    folder = spicetools.work_folder("flow").resolve()
    run_flow(folder / "flow.log")

    reports = WORK / "reports" / STAGE
    figures = parse_figures(read(reports / "6_figures.txt"))
    violations = route_violations(read(reports / "5_route_drc.rpt"),
                                  read(WORK / "logs" / STAGE / "5_2_route.json"))

    spicetools.figure("setup_slack_ns", worst_slack(figures["setup_slack_ns"]))
    spicetools.figure("hold_slack_ns", worst_slack(figures["hold_slack_ns"]))
    spicetools.figure("route_violations", violations)
    for corner in CORNERS:
        spicetools.figure(f"setup_slack_{corner}_ns", figures["setup_slack_ns"][corner])
        spicetools.figure(f"hold_slack_{corner}_ns", figures["hold_slack_ns"][corner])
        spicetools.figure(f"power_{corner}_mw", figures["power_mw"][corner])
    spicetools.figure("cells", figures["cells"])
    spicetools.figure("area_um2", figures["area_um2"])
    return 0


if __name__ == "__main__":
    spicetools.run_bench(main, "flow bench", errors=(FlowError, OSError))

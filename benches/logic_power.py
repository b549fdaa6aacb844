# -----------------------------------------------------------------------------
# logic_power.py    workload power of the routed logic
# -----------------------------------------------------------------------------

import argparse
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

from benches import spicetools as tools
from model import Clock, Loop, State, lock_skew
from model.control import DeskewCtrl
from model.figures import recorded_figures

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "flow" / "logic_power_tb.sv"
SCRIPT = ROOT / "flow" / "logic_power.tcl"
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "deskew_ctrl" / "base"
OUT = ROOT / "build" / "logic_power"
SCOPE = "logic_power_tb/dut"
FIELDS = ("rst_n", "update_en", "early", "judge", "mon_early", "mon_late",
          "reg_addr", "reg_wdata", "reg_write")

CORNERS = ("typical", "slow")
GROUPS = {"clock_tree": "Clock", "registers": "Sequential", "combinational": "Combinational"}
COMPONENTS = ("internal", "switching", "leakage", "total")

# Workload: a cold start at tt, 800 MHz SCLK and 45% duty, then tracking
WORKLOAD_CORNER = "tt_27C_1v80"
SCLK_MHZ = 800.0
DUTY = 0.45
NEEDED_PS = 400.0
TRACKING_EDGES = 600
START_LIMIT = 400


class PowerError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Workload
# -----------------------------------------------------------------------------

class RecordingCtrl(DeskewCtrl):
    """The twin, keeping every edge's inputs and outputs."""

    def __init__(self):
        self.edges = []
        super().__init__()

    def step(self, inputs):
        outputs = super().step(inputs)
        self.edges.append((inputs, outputs))
        return outputs


def stimulus_line(inputs):
    return " ".join(str(int(getattr(inputs, name))) for name in FIELDS)


def response_line(outputs):
    return (f"{outputs.reg_rdata} {outputs.coarse} {outputs.fine} {outputs.sel} {outputs.lock} "
            f"{outputs.lol} {outputs.cal_fail} {outputs.selftest_fail}")


def workload(tracking_edges=TRACKING_EDGES):
    """Cold start, lock and self-test through the twin, then tracking_edges of tracking.

    Returns (stimulus lines, expected response lines, first edge of the tracking window).
    """
    figures = recorded_figures(WORKLOAD_CORNER)
    period = 1e6 / SCLK_MHZ
    clock = Clock(period, DUTY, lock_skew(figures, 0, 0, period) + NEEDED_PS)
    ctrl = RecordingCtrl()
    loop = Loop(figures, clock, ctrl=ctrl)
    loop.start()
    locked = loop.run_until(lambda record: record.state == State.LOCKED and record.lock,
                            START_LIMIT)
    if locked is None:
        raise PowerError(f"the workload did not lock within {START_LIMIT} edges")
    window = loop.edge
    records = [loop.step() for _ in range(tracking_edges)]
    if not all(record.lock for record in records):
        raise PowerError("the workload lost lock in its tracking window")
    if len({(record.coarse, record.fine) for record in records}) < 2:
        raise PowerError("the tracking window holds no code move")
    lines = [stimulus_line(inputs) for inputs, _ in ctrl.edges]
    expected = [response_line(outputs) for _, outputs in ctrl.edges]
    return lines, expected, window


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

def _watts(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PowerError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value) or value < 0:
        raise PowerError(f"{where} is not a finite power: {value!r}")
    return float(value)


def parse_power(text):
    """Milliwatts of report_power's JSON: {group: {component: mW}} with a total."""
    try:
        report = json.loads(text)
    except ValueError as problem:
        raise PowerError(f"power report is not valid JSON: {problem}") from None
    if not isinstance(report, dict):
        raise PowerError("power report is not a JSON object")

    power = {}
    for name, group in list(GROUPS.items()) + [("total", "Total")]:
        entry = report.get(group)
        if not isinstance(entry, dict):
            raise PowerError(f"power report holds no {group} group")
        power[name] = {component: 1e3 * _watts(entry.get(component), f"{group} {component}")
                       for component in COMPONENTS}

    listed = sum(power[name]["total"] for name in GROUPS)
    total = power["total"]["total"]
    if total <= 0:
        raise PowerError("power report gives no power")
    if abs(listed - total) > 0.02 * total + 1e-6:
        raise PowerError(f"groups add to {listed:.4g} mW against a total of {total:.4g} mW")
    return power


def compare_responses(response, expected):
    """Edge of the first gate-level output that differs from the twin's, or None."""
    if len(response) != len(expected):
        raise PowerError(f"gate-level run gave {len(response)} edges of {len(expected)}")
    return next((edge for edge, (gate, twin) in enumerate(zip(response, expected))
                 if gate != twin), None)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise PowerError(f"{name} is not on PATH")
    return path


def run(command, folder, log_name, environment=None):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise PowerError(f"{Path(command[0]).name} ended with code {result.returncode}, "
                         f"see {folder / log_name}")


def gate_simulation(folder, lines, expected, window):
    netlist = RESULTS / "6_final.v"
    if not netlist.is_file():
        raise PowerError(f"no routed netlist {netlist}, run make flow first")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" \
        / "sky130_fd_sc_hd" / "verilog"
    (folder / "stimulus.txt").write_text("\n".join(lines) + "\n")
    (folder / "expected.txt").write_text("\n".join(expected) + "\n")
    run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", "gate_sim",
         str(TESTBENCH), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"),
         str(netlist)], folder, "iverilog.log")
    run([tool("vvp"), "-n", "gate_sim", f"+window_start={window}", "+vcd=tracking.vcd"],
        folder, "vvp.log")

    response = (folder / "response.txt").read_text().splitlines()
    mismatch = compare_responses(response, expected)
    if mismatch is not None:
        raise PowerError(f"edge {mismatch}: gate level {response[mismatch]}, "
                         f"twin {expected[mismatch]}")
    vcd = folder / "tracking.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError("the gate-level run wrote no activity dump")
    return vcd


def power_report(folder, vcd):
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), VCD_FILE=str(vcd.resolve()),
                       VCD_SCOPE=SCOPE, POWER_DIR=str(folder.resolve()))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    for corner in CORNERS:
        (folder / f"report_{corner}.json").unlink(missing_ok=True)
    run([tool("openroad"), "-no_init", "-exit", str(SCRIPT)], folder, "openroad.log",
        environment)
    log = (folder / "openroad.log").read_text()
    if "[ERROR" in log:
        raise PowerError(f"OpenROAD reported an error, see {folder / 'openroad.log'}")
    power = {}
    for corner in CORNERS:
        report = folder / f"report_{corner}.json"
        if not report.is_file():
            raise PowerError(f"OpenROAD wrote no {report.name}")
        power[corner] = parse_power(report.read_text())
    return power


def main(argv=None):
    parser = argparse.ArgumentParser(description="Workload power of the routed logic")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--tracking-edges", type=int, default=TRACKING_EDGES)
    options = parser.parse_args(argv)

    folder = options.out
    folder.mkdir(parents=True, exist_ok=True)
    lines, expected, window = workload(options.tracking_edges)
    vcd = gate_simulation(folder, lines, expected, window)
    power = power_report(folder, vcd)

    summary = {
        "activity": "gate-level Icarus run of 6_final.v with the kit's functional cell "
                    "models, checked edge for edge against the twin",
        "workload": {"corner": WORKLOAD_CORNER, "sclk_mhz": SCLK_MHZ, "duty": DUTY,
                     "needed_ps": NEEDED_PS, "edges": len(lines), "window_start": window,
                     "window_edges": len(lines) - window},
        "clkdiv_mhz": SCLK_MHZ / 8,
        "power_mw": power,
    }
    (folder / "power.json").write_text(json.dumps(summary, indent=2) + "\n")
    for corner in CORNERS:
        groups = ", ".join(f"{name} {power[corner][name]['total']:.4f}" for name in GROUPS)
        print(f"{corner}: {power[corner]['total']['total']:.4f} mW ({groups})")
    return 0


if __name__ == "__main__":
    tools.run_bench(main, "logic power", (PowerError, OSError, ValueError))

# -----------------------------------------------------------------------------
# logic.py    cocotb logic bench and Icarus reset test
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from benches import spicetools

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "deskew_ctrl.sv"
CASES = ROOT / "tests" / "logic"
CASE_MODULE = "logic_cases"
RESET_TEST = ROOT / "tests" / "test_reset.py"
TOPLEVEL = "deskew_ctrl"
ICARUS_MAJOR = 13
CALIBRATION_FLAG = "calibration_failure_flagged"
RESET_FIGURE = re.compile(r"^reset_unknown_outputs = (\d+)\s*$", re.MULTILINE)
ICARUS_VERSION = re.compile(r"Icarus Verilog version (\d+)\.")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Result parsing
# -----------------------------------------------------------------------------

def parse_results(text):
    """Test names and pass flags from cocotb's JUnit results.xml text."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as problem:
        raise BenchError(f"results file is not valid XML: {problem}") from None

    tests = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("results file holds a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        tests[name] = not failed
    if not tests:
        raise BenchError("results file holds no test case")
    return tests


def parse_checks(text):
    """Checks and flags from the bench's JSON-lines log.

    Returns (checks, flags): checks maps a case to a list of (check, passed, detail),
    flags maps a flag name to its value.
    """
    checks, flags = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            case = entry["case"]
            if "flag" in entry:
                flags[entry["flag"]] = int(entry["value"])
            else:
                checks.setdefault(case, []).append(
                    (entry["check"], bool(entry["passed"]), entry["detail"]))
        except (ValueError, KeyError, TypeError) as problem:
            raise BenchError(f"check log line {number} is garbled: {problem}") from None
    if not checks:
        raise BenchError("check log holds no check")
    return checks, flags


def count_failures(tests, checks):
    """Failed checks, plus one for every failed test that logged no failed check.

    A case that ran no check at all is an error, because its result would read as a pass.
    """
    missing = sorted(set(tests) - set(checks))
    if missing:
        raise BenchError(f"tests without any logged check: {', '.join(missing)}")
    unknown = sorted(set(checks) - set(tests))
    if unknown:
        raise BenchError(f"checks logged by cases missing from the results: {', '.join(unknown)}")

    failures = 0
    for name, passed in tests.items():
        failed_checks = sum(1 for _, ok, _ in checks[name] if not ok)
        if failed_checks:
            failures += failed_checks
        elif not passed:
            failures += 1
    return failures


def parse_reset_output(text):
    """N from the reset test's single `reset_unknown_outputs = N` line."""
    found = RESET_FIGURE.findall(text)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} reset_unknown_outputs lines")
    return int(found[0])


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def check_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    found = ICARUS_VERSION.search(banner)
    if found is None or int(found.group(1)) != ICARUS_MAJOR:
        first = banner.splitlines()[0] if banner else "no version banner"
        raise BenchError(f"iverilog on PATH is not Icarus {ICARUS_MAJOR}: {first}")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_cases(folder):
    """Build and run the cocotb cases. Returns (failures, calibration flag)."""
    from cocotb_tools.runner import get_runner

    results = folder / "results.xml"
    log = folder / "checks.jsonl"
    for stale in (results, log):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                 always=True, timescale=("1ns", "1ps"), log_file=folder / "build.log")
    environment = {
        "LOGIC_CHECKS": str(log),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
    }
    runner.test(test_module=CASE_MODULE, hdl_toplevel=TOPLEVEL, test_dir=CASES,
                build_dir=folder / "build", results_xml=str(results), seed=1,
                extra_env=environment, log_file=folder / "cases.log")

    if not results.is_file():
        raise BenchError(f"cocotb wrote no results file, see {folder / 'cases.log'}")
    if not log.is_file():
        raise BenchError(f"the cases wrote no check log, see {folder / 'cases.log'}")
    tests = parse_results(results.read_text())
    checks, flags = parse_checks(log.read_text())
    if CALIBRATION_FLAG not in flags:
        raise BenchError("the calibration failure case logged no flag")
    for case, entries in sorted(checks.items()):
        for check, passed, detail in entries:
            if not passed:
                print(f"# FAIL {case}.{check}: {detail}", file=sys.stderr)
    return count_failures(tests, checks), flags[CALIBRATION_FLAG]


def run_reset(folder):
    # The test exits 1 when outputs stay unknown, so only its printed figure counts.
    result = subprocess.run([sys.executable, str(RESET_TEST)], cwd=ROOT,
                            capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise BenchError(f"reset test ended with code {result.returncode}, see {folder / 'reset.log'}")
    return parse_reset_output(result.stdout)


def main():
    folder = spicetools.work_folder("logic").resolve()
    try:
        check_icarus()
        failures, flagged = run_cases(folder)
        unknown = run_reset(folder)
    except (ImportError, OSError, RuntimeError, subprocess.CalledProcessError) as problem:
        print(f"logic bench: {problem} (logs in {folder})", file=sys.stderr)
        return 2

    spicetools.figure("failures", failures)
    spicetools.figure(CALIBRATION_FLAG, flagged)
    spicetools.figure("reset_unknown_outputs", unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# -----------------------------------------------------------------------------
# test_reset.py    Icarus reset test of deskew_ctrl
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "deskew_ctrl.sv", ROOT / "tests" / "reset" / "tb_reset.sv"]
FIGURE = re.compile(r"^reset_unknown_outputs = (\d+)$", re.MULTILINE)
STARTS = re.compile(r"^reset_release_starts = (\d+) of (\d+)$", re.MULTILINE)
VERSION = re.compile(r"Icarus Verilog version (\d+)\.")
ICARUS_MAJOR = 13


def parse_unknown_outputs(log):
    """Return N from the testbench's `reset_unknown_outputs = N` line."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ValueError("testbench log holds %d reset_unknown_outputs lines" % len(found))
    return int(found[0])


def check_tools():
    """Raise unless iverilog and vvp of Icarus 13 are on PATH."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FileNotFoundError("%s is not on PATH" % tool)
    banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    found = VERSION.search(banner)
    if found is None or int(found.group(1)) != ICARUS_MAJOR:
        raise RuntimeError("iverilog on PATH is not Icarus %d: %s"
                           % (ICARUS_MAJOR, banner.splitlines()[:1]))


def run_reset_test(folder):
    """Compile and run the testbench in folder, returning (N, log)."""
    check_tools()

    image = Path(folder) / "tb_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image)]
                   + [str(source) for source in SOURCES],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)],
                            check=True, capture_output=True, text=True)
    return parse_unknown_outputs(result.stdout), result.stdout


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_parse_unknown_outputs():
    assert parse_unknown_outputs("x\nreset_unknown_outputs = 3\n") == 3
    with pytest.raises(ValueError):
        parse_unknown_outputs("reset_unknown_outputs = \n")
    with pytest.raises(ValueError):
        parse_unknown_outputs("")


def test_no_unknown_output_after_reset(tmp_path):
    try:
        check_tools()
    except (FileNotFoundError, RuntimeError) as problem:
        pytest.fail(str(problem))

    unknown, log = run_reset_test(tmp_path)
    print(log)
    assert unknown == 0, log
    found = STARTS.findall(log)
    assert len(found) == 1, log
    started, releases = map(int, found[0])
    assert releases == 3 and started == releases, log


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        unknown, _ = run_reset_test(folder)
    print("reset_unknown_outputs = %d" % unknown)
    sys.exit(1 if unknown else 0)

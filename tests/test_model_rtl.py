# -----------------------------------------------------------------------------
# test_model_rtl.py    controller twin and RTL in lockstep
# -----------------------------------------------------------------------------

import pathlib
import random
import shutil
import subprocess

import pytest

from model.control import CtrlInputs, DeskewCtrl, State

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "deskew_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "deskew_ctrl_lockstep.sv"
FIELDS = ("rst_n", "update_en", "early", "judge", "mon_early", "mon_late",
          "reg_addr", "reg_wdata", "reg_write")


def stimulus(seed, edges):
    """Inputs closed around an ideal line through the twin, with random upsets.

    The detector follows the codes most of the time, so every state is visited.
    Register writes, restarts, resets, monitor bursts and update_en toggles are random.
    """
    generator = random.Random(seed)
    ctrl = DeskewCtrl()
    needed, update_en, burst = generator.uniform(-200, 3500), 1, 0
    out = ctrl.outputs()
    lines, expected, visited = [], [], set()
    for edge in range(edges):
        if generator.random() < 0.004:
            needed = generator.uniform(-200, 3500)
        if generator.random() < 0.02:
            update_en = int(generator.random() < 0.7)
        delay = out.coarse_code * 100 + out.fine_code * 9
        early = int(delay <= needed)
        if generator.random() < 0.05:
            early = generator.randint(0, 1)
        if burst == 0 and generator.random() < 0.01:
            burst = generator.randint(1, 8)
        flag = 0
        if burst:
            flag, burst = int(generator.random() < 0.8), burst - 1
        inputs = dict(rst_n=1, update_en=update_en, early=early,
                      judge=int(needed % 700 < 350) if generator.random() > 0.3
                      else generator.randint(0, 1),
                      mon_early=flag,
                      mon_late=int(abs(delay - needed) > 150 and generator.random() < 0.5),
                      reg_addr=1 if generator.random() < 0.5 else generator.randint(0, 15),
                      reg_wdata=generator.randint(0, 255), reg_write=0)

        draw = generator.random()
        if edge == 0 or draw < 0.0005:
            inputs["rst_n"] = 0
        elif edge == 1 or draw < 0.006:
            inputs.update(reg_addr=0, reg_write=1,
                          reg_wdata=1 if edge == 1 else generator.choice(
                              [1, 1, 1, 3, 3, 7, 11, 15, 5, 0, 2]))
        elif draw < 0.012:
            inputs.update(reg_addr=generator.choice([4, 5, 6, 7, 8, 9, 1, 2, 10, 12]),
                          reg_write=1)
        elif draw < 0.013:
            inputs.update(reg_addr=6, reg_write=1,
                          reg_wdata=generator.choice([0x64, 0x31, 0x11, 0x00, 0xF8]))

        searching = ctrl.state == State.KSEARCH
        out = ctrl.step(CtrlInputs(**inputs))
        visited.add(out.state)
        for flag in ("cal_fail", "selftest_fail"):
            if getattr(out, flag):
                visited.add(flag)
        if searching and out.state == State.TRACK:
            visited.add("k_kept" if ctrl.k_kept else "k_measured")
        lines.append(" ".join(str(inputs[name]) for name in FIELDS))
        expected.append(f"{out.reg_rdata} {out.coarse} {out.fine} {out.sel} {out.lock} "
                        f"{out.lol} {out.cal_fail} {out.selftest_fail}")
    return lines, expected, visited


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_twin_matches_rtl_edge_for_edge(seed, tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed for the lockstep check"
    assert RTL.is_file(), f"missing {RTL}"

    lines, expected, visited = stimulus(seed, 20000)
    wanted = set(State) | {"cal_fail", "selftest_fail", "k_kept", "k_measured"}
    assert visited == wanted, f"stimulus left out {wanted - visited}"
    (tmp_path / "stimulus.txt").write_text("\n".join(lines) + "\n")
    subprocess.run([iverilog, "-g2012", "-o", "lockstep", str(BENCH), str(RTL)],
                   cwd=tmp_path, check=True, capture_output=True)
    subprocess.run([vvp, "-n", "lockstep"], cwd=tmp_path, check=True, capture_output=True)

    response = (tmp_path / "response.txt").read_text().splitlines()
    assert len(response) == len(expected)
    mismatch = next((edge for edge, (rtl, twin) in enumerate(zip(response, expected))
                     if rtl != twin), None)
    assert mismatch is None, (
        f"edge {mismatch}: inputs {lines[mismatch]}, RTL {response[mismatch]}, "
        f"twin {expected[mismatch]}")

# -----------------------------------------------------------------------------
# power.py    supply power of each block at the lock codes
# -----------------------------------------------------------------------------

import re

import numpy as np

from benches import loop, loopdeck
from benches import spicetools as tools
from benches.spicetools import MeasurementError, SimulationError

# Instances of the analog top, grouped by the block they belong to
BLOCKS = {
    "receivers":      ("Xrx_in", "Xrx_ref", "Xrx_fb", "Xrx_div"),
    "phase_adjuster": ("Xadjust",),
    "coarse_line":    ("Xcoarse",),
    "fine_line":      ("Xfine",),
    "output_mirror":  ("Xmirror",),
    "phase_detector": ("Xdetect", "Xretime"),
    "divider":        ("Xdivide",),
    "monitor":        ("Xmonitor",),
}

# Codes held by the settling runs of the final CI run of commit 00f4237 over their
# settled window, with the fine code on the lower of its two dither values
LOCK_CODES = {
    #               coarse fine sel
    "tt_27C_1v80":  (16,    6,   0),
    "ss_125C_1v71": (16,    10,  0),
    "ff_m40C_1v89": (16,    13,  0),
}

SPLIT_CELL = "kei_deskew_split"
WINDOW_CYCLES = 8             # SCLK periods averaged, one CLKDIV period


# -----------------------------------------------------------------------------
# Top with one supply a block
# -----------------------------------------------------------------------------
def split_top(text):
    """The analog top with each block on a supply pin of its own, added after VSS."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt kei_deskew ")]
    if len(header) != 1:
        raise SimulationError("the top holds no single .subckt kei_deskew")
    pins = " ".join(f"VDD_{block}" for block in BLOCKS)
    end = header[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    if not lines[end].rstrip().endswith("VDD VSS"):
        raise SimulationError("the top's pins do not end in VDD VSS")
    lines[end] = lines[end].rstrip() + f" {pins}"
    lines[header[0]] = lines[header[0]].replace("kei_deskew", SPLIT_CELL, 1)
    lines = [line.replace(".ends kei_deskew", f".ends {SPLIT_CELL}") for line in lines]
    text = "\n".join(lines) + "\n"
    for block, instances in BLOCKS.items():
        for instance in instances:
            pattern = re.compile(rf"^({instance}\s(?:[^\n]*\n\+)*[^\n]*?)\sVDD\sVSS\s(\w+)$",
                                 re.MULTILINE)
            text, count = pattern.subn(rf"\1 VDD_{block} VSS \2", text)
            if count != 1:
                raise SimulationError(f"the top has {count} instances {instance} on VDD")
    return text


def split_deck(title, stimulus, codes, top_path):
    """The fixed-code loop deck on the split top, with one source for each block."""
    text = loopdeck.fixed_code_deck(title, stimulus, codes, top=top_path)
    pins = " ".join(f"vdd_{block}" for block in BLOCKS)
    old = "+ sel early judge mon_early mon_late clkdiv vdd_ip 0 kei_deskew"
    if text.count(old) != 1:
        raise SimulationError("the fixed-code deck holds no single top instance")
    text = text.replace(old, f"+ sel early judge mon_early mon_late clkdiv vdd_ip 0 {pins} "
                             f"{SPLIT_CELL}")
    sources = "\n".join(f"Vp_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS)
    text = text.replace("Vip vdd_ip 0 {vdd}", "Vip vdd_ip 0 {vdd}\n" + sources)
    start = loopdeck.FIXED_STOP - (WINDOW_CYCLES + 1) * stimulus.period
    stop = start + WINDOW_CYCLES * stimulus.period
    measures = [f"meas tran i_{block} avg i(vp_{block}) from={start:.6e} to={stop:.6e}"
                for block in BLOCKS]
    saved = " ".join(f"i(vp_{block})" for block in BLOCKS)
    if text.count("save sclk clk0\n") != 1:
        raise SimulationError("the fixed-code deck holds no single save line")
    text = text.replace("save sclk clk0\n", f"save sclk clk0 {saved}\n")
    marker = "wrdata fixed.txt v(sclk) v(clk0)"
    return text.replace(marker, marker + "\n" + "\n".join(measures))


def block_power(log, vdd):
    """Power in mW of each block from the deck's measured supply currents."""
    found = {}
    for name, value in re.findall(r"^i_(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[name] = -float(value) * vdd * 1e3
    missing = [block for block in BLOCKS if block not in found]
    if missing:
        raise MeasurementError(f"no supply current for {', '.join(missing)}")
    if any(value < 0 for value in found.values()):
        raise MeasurementError("a block returns power to its supply")
    return {block: found[block] for block in BLOCKS}


def main():
    corner = tools.corner_name()
    if corner not in LOCK_CODES:
        raise MeasurementError(f"no lock codes for corner {corner!r}")
    folder = tools.work_folder("power")
    vdd = tools.supply()
    stimulus = loop.corner_stimulus(corner).stimulus(False)
    top = folder / "split_top.spice"
    top.write_text(split_top(loopdeck.TOP.read_text()))
    text = split_deck(f"kei-deskew power by block, {corner}", stimulus, LOCK_CODES[corner],
                      top)
    log, seconds = tools.run_ngspice_timed(text, folder, "power")
    tools.figure("cpu_minutes", seconds / 60)
    powers = block_power(log, vdd)
    for block, value in powers.items():
        tools.figure(f"{block}_mw", value)
    tools.figure("total_mw", float(np.sum(list(powers.values()))))
    return 0


if __name__ == "__main__":
    tools.run_bench(main, "power", (OSError,))

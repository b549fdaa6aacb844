# -----------------------------------------------------------------------------
# plots.py    datasheet plots from bench results
# -----------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import loop, loopdeck, spicetools  # noqa: E402

PERIOD = 1.25e-9


def lock_transient(run, out, label, step_time):
    edges, trace = loopdeck.read_trace(run)
    vdd = float(np.max(edges["sclk"]))
    sclk = spicetools.crossings(edges["time"], edges["sclk"], vdd / 2, "rise")
    clk0 = spicetools.crossings(edges["time"], edges["clk0"], vdd / 2, "rise")
    index = np.clip(np.searchsorted(clk0, sclk), 1, clk0.size - 1)
    nearest = np.where(np.abs(clk0[index - 1] - sclk) < np.abs(clk0[index] - sclk),
                       clk0[index - 1], clk0[index])
    error = (nearest - sclk) * 1e12
    keep = np.abs(error) < PERIOD * 1e12 / 2

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].step(trace["time"] * 1e9, trace["coarse"], where="post", label="coarse")
    axes[0].step(trace["time"] * 1e9, trace["fine"], where="post", label="fine")
    axes[0].set_ylabel("code")
    axes[0].legend(loc="upper right")
    axes[1].plot(sclk[keep] * 1e9, error[keep], ".", markersize=2)
    axes[1].set_ylabel("CLK0 - SCLK (ps)")
    axes[1].set_ylim(-400, 400)
    axes[2].step(trace["time"] * 1e9, trace["lock"], where="post", label="lock")
    axes[2].step(trace["time"] * 1e9, 1.5 + trace["lol"], where="post", label="lol")
    axes[2].set_yticks([])
    axes[2].legend(loc="upper right")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.axvline(step_time * 1e9, color="grey", linewidth=0.8, linestyle="--")
    axes[1].annotate("200 ps SCLK step", (step_time * 1e9, 300), xytext=(4, 0),
                     textcoords="offset points", fontsize=8)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning_curves(blocks, out, label):
    """Coarse and fine tuning at every corner; blocks maps a corner to its block figures."""
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for corner, path in blocks.items():
        figures = json.loads(pathlib.Path(path).read_text())
        axes[0].plot(np.array(figures["coarse_delay_ps"]) / 1000, ".-", markersize=3,
                     label=corner)
        axes[1].plot(figures["fine_delay_ps"], ".-", markersize=3, label=corner)
    axes[0].set_xlabel("coarse code")
    axes[0].set_ylabel("CLKI to CLK0 (ns)")
    axes[1].set_xlabel("fine code")
    axes[1].set_ylabel("added delay (ps)")
    axes[0].legend(fontsize=7)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def jitter_by_source(record_path, out):
    """Random jitter by block at each corner from make jitter's jitter.json: the
    path's blocks and total, the reference side's receivers, and CLK0 against SCLK."""
    record = json.loads(pathlib.Path(record_path).read_text())
    path = record["blocks"] + ["path"]
    side = record["reference_blocks"]
    labels = path + side + ["total"]
    corners = list(record["corners"])
    width = 0.8 / len(corners)
    figure, axes = plt.subplots(figsize=(9, 3.4))
    for index, corner in enumerate(corners):
        result = record["corners"][corner]
        values = ([result["rms_ps"][block] for block in path]
                  + [result["reference_ps"][block] for block in side] + [result["total_ps"]])
        axes.bar(np.arange(len(labels)) + (index - (len(corners) - 1) / 2) * width, values,
                 width, label=corner)
    for position in (len(path) - 0.5, len(path) + len(side) - 0.5):
        axes.axvline(position, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(np.arange(len(labels)))
    axes.set_xticklabels([label.replace("_", " ") for label in labels], fontsize=8)
    axes.set_ylabel("rms jitter, one CLK0 rise (ps)")
    axes.legend(fontsize=8)
    axes.set_title(f"Random jitter of CLK0 against SCLK, {record['label']}\n{record['run']}, "
                   "detector not estimated, bang-bang dither not included", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89")


def main():
    here = pathlib.Path(__file__).resolve().parent
    if sys.argv[1:2] == ["jitter"]:
        parser = argparse.ArgumentParser(prog="plots.py jitter")
        parser.add_argument("record", help="build/jitter/jitter.json of the run to draw")
        arguments = parser.parse_args(sys.argv[2:])
        jitter_by_source(arguments.record, here / "jitter_by_source.png")
        return
    parser = argparse.ArgumentParser()
    parser.add_argument("loop_runs", help="folder of make loop-corners, build/loop")
    parser.add_argument("label", help="the run that made the data, printed on each plot")
    arguments = parser.parse_args()
    root = pathlib.Path(arguments.loop_runs)

    def folder(corner):
        return root / corner / "spec" / "loop" / corner / "loop"

    step_time = loop.corner_stimulus(CORNERS[0]).stimulus(False).step_time
    lock_transient(folder(CORNERS[0]) / "run", here / "lock_transient.png",
                   f"{arguments.label}, {CORNERS[0]}", step_time)
    tuning_curves({corner: folder(corner) / "blocks" / "block_figures.json"
                   for corner in CORNERS}, here / "tuning_curves.png", arguments.label)


if __name__ == "__main__":
    main()

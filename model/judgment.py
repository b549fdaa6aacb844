# -----------------------------------------------------------------------------
# judgment.py    delay left after the half-period judgment
# -----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import pathlib
import sys

from model.control import State
from model.figures import CODES, BlockFigures, Clock
from model.loop import SCLK_PER_CLKDIV, Loop

RECORDED = pathlib.Path(__file__).resolve().parent.parent / "benches" / "loop_figures.json"
CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89")
SWEEP_MHZ = (320.0, 400.0, 480.0, 560.0, 640.0, 720.0, 800.0)
SWEEP_DUTIES = (0.40, 0.45, 0.50, 0.55, 0.60)
SWEEP_SKEWS = 96
JUDGE_LIMIT_EDGES = 40
LONGEST_PHASE = 0.6
BOTTOM_STEPS = 4


def remaining_ps(figures, clock, sel):
    """Delay the lines must add at SEL `sel` to put DCLK0, through the detector, on SCLK."""
    source = clock.high_ps if sel else 0.0
    needed = (clock.skew_ps - source - figures.min_delay_ps + figures.mirror_skew_ps
              - figures.pd_offset_ps)
    return needed % clock.period_ps


def judged_sel(figures, clock, held=0):
    """SEL that the controller's judgment chooses from a cold start, with the
    judgment flop powered up holding `held`."""
    loop = Loop(figures, clock, judge=held)
    loop.start()
    record = loop.run_until(lambda record: record.state == State.CSAR, JUDGE_LIMIT_EDGES)
    if record is None:
        raise RuntimeError("the judgment did not end within "
                           f"{JUDGE_LIMIT_EDGES * SCLK_PER_CLKDIV} SCLK cycles")
    return record.sel


def late_bias_ps(figures):
    """How late the judgment samples SCLK after DCLK0's fall, never below zero."""
    return max(0.0, -figures.judge_offset_ps)


def bound_ps(figures, clock):
    """0.6 T plus the late bias plus the four fine steps of the bottom-of-range rerun."""
    step = (figures.fine_delay_ps[-1] - figures.fine_delay_ps[0]) / (CODES - 1)
    return LONGEST_PHASE * clock.period_ps + late_bias_ps(figures) + BOTTOM_STEPS * step


@dataclasses.dataclass(frozen=True)
class Point:
    frequency_mhz: float
    duty: float
    skew_ps: float
    sel: int
    remaining_ps: float
    bound_ps: float
    held: int = 0

    @property
    def margin_ps(self):
        return self.bound_ps - self.remaining_ps


def power_up_states(figures):
    """The judgment flop's states before the first judgment: either, where it has a band."""
    return (0, 1) if figures.judge_band_ps else (0,)


def sweep(figures, frequencies_mhz=SWEEP_MHZ, duties=SWEEP_DUTIES, skews=SWEEP_SKEWS):
    """Judgment over rate, duty and skew across a period, from each power-up state
    of the flop. Returns every point."""
    points = []
    for frequency in frequencies_mhz:
        for duty in duties:
            period = 1e6 / frequency
            for index in range(skews):
                clock = Clock(period, duty, period * (index + 0.5) / skews)
                for held in power_up_states(figures):
                    sel = judged_sel(figures, clock, held)
                    points.append(Point(frequency, duty, clock.skew_ps, sel,
                                        remaining_ps(figures, clock, sel),
                                        bound_ps(figures, clock), held))
    return points


def worst(points):
    """The point with the least room under its bound."""
    if not points:
        raise ValueError("no sweep points")
    return min(points, key=lambda point: point.margin_ps)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def corner_figures(corner, path=RECORDED, judge_offset_ps=None):
    values = json.loads(pathlib.Path(path).read_text())
    if corner not in values:
        raise ValueError(f"no recorded figures for {corner}")
    figures = BlockFigures.from_dict(values[corner]["figures"])
    if judge_offset_ps is not None:
        figures = dataclasses.replace(figures, judge_offset_ps=judge_offset_ps)
    return figures


def offsets(pairs):
    """CORNER=PS pairs as a dict of floats."""
    result = {}
    for pair in pairs:
        corner, _, value = pair.partition("=")
        if corner not in CORNERS or not value:
            raise ValueError(f"expected CORNER=PS with a corner of {', '.join(CORNERS)}: {pair!r}")
        result[corner] = float(value)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.judgment")
    parser.add_argument("--record", default=str(RECORDED))
    parser.add_argument("--judge-offset", nargs="*", default=[], metavar="CORNER=PS",
                        help="the model's judge_offset_ps in place of the recorded one "
                             "(negative when the sample is late)")
    options = parser.parse_args(argv)
    replaced = offsets(options.judge_offset)
    failed = 0
    for corner in CORNERS:
        figures = corner_figures(corner, options.record, replaced.get(corner))
        points = sweep(figures)
        point = worst(points)
        largest = max(points, key=lambda item: item.remaining_ps / (1e6 / item.frequency_mhz))
        print(f"{corner}: judge_offset_ps {figures.judge_offset_ps:.1f}, judge_band_ps "
              f"{figures.judge_band_ps:.1f}, {len(points)} points")
        print(f"  least margin {point.margin_ps:.1f} ps: {point.remaining_ps:.1f} ps left against "
              f"{point.bound_ps:.1f} at {point.frequency_mhz:.0f} MHz, {100 * point.duty:.0f}% "
              f"duty, skew {point.skew_ps:.1f} ps, SEL {point.sel}, JUDGE {point.held} at power-up")
        print(f"  largest share of a period left {largest.remaining_ps / (1e6 / largest.frequency_mhz):.3f}"
              f" ({largest.remaining_ps:.1f} ps at {largest.frequency_mhz:.0f} MHz, "
              f"{100 * largest.duty:.0f}% duty)")
        failed += point.margin_ps < 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

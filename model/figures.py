# -----------------------------------------------------------------------------
# figures.py    block figures and clock of one model run
# -----------------------------------------------------------------------------

import bisect
import dataclasses
import json
import math
import pathlib

CODES = 32
RECORDED = pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop_figures.json"
CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89")
CLOCK_KEYS = ("period_ps", "duty", "skew_ps")
REQUIRED = {"coarse_delay_ps", "fine_delay_ps", "min_delay_ps", "code_delay_ps"}


def _finite(name, value):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return number


def _table(name, values):
    table = tuple(_finite(name, value) for value in values)
    if len(table) != CODES:
        raise ValueError(f"{name} needs {CODES} entries, got {len(table)}")
    return table


# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class BlockFigures:
    """Measured delays and offsets of the blocks at one corner, in ps."""

    coarse_delay_ps: tuple
    fine_delay_ps: tuple
    min_delay_ps: float
    code_delay_ps: float
    mirror_skew_ps: float = 0.0
    pd_offset_ps: float = 0.0
    judge_offset_ps: float = 0.0
    pulse_distortion_ps: float = 0.0
    monitor_early_ps: float = 100.0
    monitor_late_ps: float = 100.0
    judge_band_ps: float = 0.0
    early_delay_ps: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "coarse_delay_ps", _table("coarse_delay_ps", self.coarse_delay_ps))
        object.__setattr__(self, "fine_delay_ps", _table("fine_delay_ps", self.fine_delay_ps))
        for field in dataclasses.fields(self)[2:]:
            object.__setattr__(self, field.name, _finite(field.name, getattr(self, field.name)))
        if self.min_delay_ps <= 0 or self.code_delay_ps < 0:
            raise ValueError("min_delay_ps must be positive and code_delay_ps not negative")
        if self.monitor_early_ps <= 0 or self.monitor_late_ps <= 0:
            raise ValueError("monitor thresholds must be positive")
        if self.judge_band_ps < 0:
            raise ValueError("judge_band_ps must not be negative")
        if self.early_delay_ps < 0:
            raise ValueError("early_delay_ps must not be negative")

        paths = [self.path_delay_ps(c, f) for c in (0, CODES - 1) for f in (0, CODES - 1)]
        object.__setattr__(self, "shortest_ps", min(paths + [self.min_delay_ps]))
        object.__setattr__(self, "longest_ps", max(paths))

    @classmethod
    def from_dict(cls, values):
        """Figures from a measurement dict. Clock keys are allowed and ignored here."""
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(values) - names - set(CLOCK_KEYS)
        if unknown:
            raise ValueError(f"unknown block figures: {sorted(unknown)}")
        missing = REQUIRED - set(values)
        if missing:
            raise ValueError(f"missing block figures: {sorted(missing)}")
        return cls(**{name: value for name, value in values.items() if name in names})

    def code_ps(self, coarse, fine):
        """Delay-equivalent code: delay added by the codes over coarse 0, fine 0."""
        return (self.coarse_delay_ps[coarse] - self.coarse_delay_ps[0]
                + self.fine_delay_ps[fine] - self.fine_delay_ps[0])

    def path_delay_ps(self, coarse, fine):
        """CLKI (or its inverse) to CLK0."""
        return self.min_delay_ps + self.code_ps(coarse, fine)

    def coarse_unit_ps(self, coarse):
        upper = min(coarse + 1, CODES - 1)
        return self.coarse_delay_ps[upper] - self.coarse_delay_ps[upper - 1]


def default_figures(unit_ps, fine_step_ps, min_delay_ps, **overrides):
    """Uniform lines with ideal blocks, for tests and first estimates.

    The 600 ps code delay is an estimate for these sets only. A bench passes its own.
    """
    figures = {
        "coarse_delay_ps": [min_delay_ps + unit_ps * code for code in range(CODES)],
        "fine_delay_ps":   [fine_step_ps * code for code in range(CODES)],
        "min_delay_ps":    min_delay_ps,
        "code_delay_ps":   600.0,
    }
    figures.update(overrides)
    return BlockFigures(**figures)


def recorded_figures(corner, path=RECORDED):
    """Block figures recorded at one corner by the model bench (benches/loop.py)."""
    values = json.loads(pathlib.Path(path).read_text())
    if corner not in values or "figures" not in values[corner]:
        raise ValueError(f"no recorded block figures for {corner} in {path}")
    figures = dict(values[corner]["figures"])
    if "early_delay_ps" in values[corner]:
        figures.setdefault("early_delay_ps", values[corner]["early_delay_ps"])
    return BlockFigures.from_dict(figures)


def mean_fine_step_ps(figures):
    return (figures.fine_delay_ps[-1] - figures.fine_delay_ps[0]) / (CODES - 1)


# Synthetic sets for known-answer tests
def fast_figures(**overrides):
    return default_figures(72.0, 5.5, 380.0, **overrides)


def typical_figures(**overrides):
    return default_figures(110.0, 8.0, 540.0, **overrides)


def slow_figures(**overrides):
    return default_figures(200.0, 14.0, 950.0, **overrides)


# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Clock:
    """CLKI rises at n * period. SCLK rises skew_ps later, plus any steps made so far.

    steps holds (SCLK cycle, added delay in ps) pairs, each applying from that cycle on.
    """

    period_ps: float
    duty: float
    skew_ps: float
    steps: tuple = ()

    def __post_init__(self):
        for name in CLOCK_KEYS:
            _finite(name, getattr(self, name))
        if self.period_ps <= 0 or not 0 < self.duty < 1:
            raise ValueError("clock needs period_ps > 0 and 0 < duty < 1")
        steps = tuple(sorted((int(cycle), float(delta)) for cycle, delta in self.steps))
        object.__setattr__(self, "steps", steps)
        object.__setattr__(self, "_step_cycles", [cycle for cycle, _ in steps])
        total, cumulative = 0.0, [0.0]
        for _, delta in steps:
            total += delta
            cumulative.append(total)
        object.__setattr__(self, "_step_totals", cumulative)

    @classmethod
    def from_dict(cls, values):
        missing = set(CLOCK_KEYS) - set(values)
        if missing:
            raise ValueError(f"missing clock figures: {sorted(missing)}")
        return cls(*(values[name] for name in CLOCK_KEYS))

    @classmethod
    def from_mhz(cls, frequency_mhz, duty, skew_ps, steps=()):
        return cls(1e6 / frequency_mhz, duty, skew_ps, steps)

    @property
    def high_ps(self):
        return self.duty * self.period_ps

    def with_step(self, cycle, delta_ps):
        return dataclasses.replace(self, steps=self.steps + ((cycle, delta_ps),))

    def sclk_rise(self, cycle):
        shift = self._step_totals[bisect.bisect_right(self._step_cycles, cycle)]
        return cycle * self.period_ps + self.skew_ps + shift

    def sclk_high(self, time):
        """SCLK level at a time."""
        cycle = math.floor((time - self.skew_ps) / self.period_ps)
        while self.sclk_rise(cycle) > time:
            cycle -= 1
        while self.sclk_rise(cycle + 1) <= time:
            cycle += 1
        return time < self.sclk_rise(cycle) + self.high_ps

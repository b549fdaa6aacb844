# -----------------------------------------------------------------------------
# loop.py    edge-by-edge model of the closed de-skew loop
# -----------------------------------------------------------------------------

import bisect
import dataclasses
import math

from model.control import CTRL, INTERVAL, CtrlInputs, DeskewCtrl, State

SCLK_PER_CLKDIV = 8

# The EARLY retimer takes the detector's output on this SCLK rise after the one
# that raises CLKDIV, and holds it until the next CLKDIV edge samples it.
RETIMER_RISE = 2


# -----------------------------------------------------------------------------
# Code path
# -----------------------------------------------------------------------------

class CodePath:
    """Codes seen by the line over time. An edge keeps the codes it entered with."""

    def __init__(self, coarse=0, fine=0, sel=0):
        self.times = [-math.inf]
        self.codes = [(coarse, fine, sel)]

    def apply(self, time, codes):
        if time < self.times[-1]:
            raise ValueError("code changes must come in time order")
        if codes != self.codes[-1]:
            self.times.append(time)
            self.codes.append(codes)

    def at(self, time):
        return self.codes[bisect.bisect_right(self.times, time) - 1]


# -----------------------------------------------------------------------------
# Edge equations
# -----------------------------------------------------------------------------

def clk0_pulse(figures, clock, path, cycle):
    """CLK0 rise and fall launched by CLKI cycle `cycle`.

    The path widens every high pulse by pulse_distortion_ps, so a positive figure
    makes the fall, and the judgment taken on it, later.
    """
    start = cycle * clock.period_ps
    sel = path.at(start)[2]
    source = start + (clock.high_ps if sel else 0.0)
    coarse, fine, _ = path.at(source)
    rise = source + figures.path_delay_ps(coarse, fine)
    high = clock.period_ps - clock.high_ps if sel else clock.high_ps
    return rise, rise + high + figures.pulse_distortion_ps


def launching_cycles(figures, clock, time):
    """CLKI cycles whose CLK0 pulse can have an edge near `time`."""
    period = clock.period_ps
    first = math.floor((time - figures.longest_ps - 3 * period) / period)
    last = math.floor((time - figures.shortest_ps + 2 * period) / period)
    return range(first, last + 1)


def fb_high(figures, clock, path, time):
    """Detector view of DCLK0 at a REF edge: level set by the latest edge before it.

    FB that leads REF by more than its own high phase has fallen again and reads
    late, as on the detector bench, whose FB 575 ps early at 800 MHz and 40% duty
    reads late. The high phase is CLK0's, with the path's pulse distortion.
    """
    shift = figures.pd_offset_ps - figures.mirror_skew_ps
    latest, level = -math.inf, False
    for cycle in launching_cycles(figures, clock, time):
        rise, fall = clk0_pulse(figures, clock, path, cycle)
        if latest < rise + shift <= time:
            latest, level = rise + shift, True
        if latest < fall + shift <= time:
            latest, level = fall + shift, False
    return level


def early_reference(figures, clock, edge):
    """SCLK rise whose detector decision early_s samples at CLKDIV edge `edge`.

    The retimer's rise is RETIMER_RISE after the last CLKDIV edge. It holds the
    latest decision taken on an earlier rise that has had early_delay_ps to
    resolve.
    """
    taken = (edge - 1) * SCLK_PER_CLKDIV + RETIMER_RISE
    rise = taken - 1
    while clock.sclk_rise(rise) + figures.early_delay_ps > clock.sclk_rise(taken):
        rise -= 1
    return rise


def fresh_interval(decision_path_ps, period_ps, largest=7):
    """Smallest decision interval whose EARLY sample follows a code write.

    A decision at CLKDIV edge k + N uses early_s's sample from edge k + N - 1,
    which holds the retimer's rise RETIMER_RISE after edge k + N - 2. A code
    written at edge k must have reached a resolved EARLY by that rise.
    """
    if not (math.isfinite(decision_path_ps) and decision_path_ps > 0 and period_ps > 0):
        raise ValueError(f"no decision path to fit: {decision_path_ps!r} ps at {period_ps!r} ps")
    for interval in range(1, largest + 1):
        if (SCLK_PER_CLKDIV * (interval - 2) + RETIMER_RISE) * period_ps >= decision_path_ps:
            return interval
    raise ValueError(f"a decision path of {decision_path_ps:.0f} ps needs an interval beyond {largest}")


def judgment(figures, clock, path, time, held=False):
    """Judgment flop output at `time`: SCLK sampled on the latest DCLK0 fall.

    A positive judge_offset_ps means that the flop captures before its clock edge.
    The flop keeps its state (held) when SCLK changes within judge_band_ps ahead
    of that point, so walked up it switches at judge_offset_ps and walked down
    judge_band_ps earlier.
    """
    latest = -math.inf
    for cycle in launching_cycles(figures, clock, time):
        fall = clk0_pulse(figures, clock, path, cycle)[1] - figures.mirror_skew_ps
        if latest < fall <= time:
            latest = fall
    if latest == -math.inf:
        raise ValueError("no DCLK0 fall before the sample")
    sample = latest - figures.judge_offset_ps
    high = clock.sclk_high(sample)
    if figures.judge_band_ps and clock.sclk_high(sample - figures.judge_band_ps) != high:
        return bool(held)
    return high


@dataclasses.dataclass(frozen=True)
class Threshold:
    """The loop's held-code threshold: CLK0 less SCLK in ps where EARLY turns, with
    the offset rising and with it falling. Unequal figures are hysteresis."""

    rising_ps: float
    falling_ps: float

    def __post_init__(self):
        for value in (self.rising_ps, self.falling_ps):
            if not math.isfinite(value):
                raise ValueError(f"a threshold must be a finite figure, not {value!r}")

    @property
    def middle_ps(self):
        return (self.rising_ps + self.falling_ps) / 2

    @property
    def band_ps(self):
        return abs(self.rising_ps - self.falling_ps)

    def early(self, error_ps, previous):
        """EARLY after the last reading `previous`: an early detector turns late once
        the offset passes the rising figure, a late one early below the falling one."""
        if previous:
            return error_ps <= self.rising_ps
        return error_ps < self.falling_ps

    def figures(self, figures):
        """Block figures whose detector turns at the middle of the threshold.

        EARLY is high where CLK0 less SCLK is at most mirror_skew_ps less
        pd_offset_ps (fb_high).
        """
        return dataclasses.replace(figures, pd_offset_ps=figures.mirror_skew_ps - self.middle_ps)


def clk0_error(figures, clock, path, time):
    """CLK0 rise nearest to the SCLK rise at `time`, less that time."""
    errors = [clk0_pulse(figures, clock, path, cycle)[0] - time
              for cycle in launching_cycles(figures, clock, time)]
    return min(errors, key=abs)


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Record:
    """Codes and flags after one CLKDIV edge. error_ps is CLK0 less SCLK at the REF
    edge before it."""

    edge: int
    state: State
    coarse: int
    fine: int
    sel: int
    lock: int
    lol: int
    cal_fail: int
    code_ps: float
    error_ps: float

    @property
    def cycle(self):
        return self.edge * SCLK_PER_CLKDIV


class Loop:
    """Blocks and controller, stepped one CLKDIV edge at a time.

    CLKDIV edge k is SCLK rise 8k. The judgment flop and monitor outputs that the
    controller samples there come from the edges before it, and EARLY from the
    retimer (early_reference). Codes written there act on every CLKI edge that
    enters code_delay_ps or more after SCLK rise 8k.
    """

    def __init__(self, figures, clock, ctrl=None, codes=(0, 0, 0), judge=0, threshold=None,
                 early=0):
        self.threshold = threshold
        self.figures = threshold.figures(figures) if threshold else figures
        self.clock = clock
        self.ctrl = ctrl or DeskewCtrl()
        self.path = CodePath(*codes)
        self.judge = judge
        self.early = early
        self.edge = 0
        self.records = []

    def sampled_inputs(self):
        figures, clock, path = self.figures, self.clock, self.path
        now = clock.sclk_rise(self.edge * SCLK_PER_CLKDIV)
        reference = clock.sclk_rise(self.edge * SCLK_PER_CLKDIV - 1)
        error = clk0_error(figures, clock, path, reference)
        retimed = clock.sclk_rise(early_reference(figures, clock, self.edge))
        early = fb_high(figures, clock, path, retimed)

        # Inside a threshold's band the detector keeps its last reading. Far from
        # it fb_high stands, since it reads the wrong way beyond the capture range.
        threshold = self.threshold
        if threshold:
            offset = clk0_error(figures, clock, path, retimed)
            if abs(offset - threshold.middle_ps) <= threshold.band_ps:
                early = threshold.early(offset, self.early)
        return {
            "early":     int(early),
            "judge":     int(judgment(figures, clock, path, now, self.judge)),
            "mon_early": int(error < -figures.monitor_early_ps),
            "mon_late":  int(error > figures.monitor_late_ps),
        }, now, error

    def step(self, **host):
        """One CLKDIV edge. host holds rst_n, update_en and register-port inputs."""
        sampled, now, error = self.sampled_inputs()
        self.judge = sampled["judge"]
        self.early = sampled["early"]
        out = self.ctrl.step(CtrlInputs(**host, **sampled))
        codes = (out.coarse_code, out.fine_code, out.sel)
        self.path.apply(now + self.figures.code_delay_ps, codes)
        record = Record(self.edge, out.state, out.coarse_code, out.fine_code, out.sel,
                        out.lock, out.lol, out.cal_fail,
                        self.figures.code_ps(out.coarse_code, out.fine_code), error)
        self.records.append(record)
        self.edge += 1
        return record

    def write(self, address, data, update_en=1):
        return self.step(update_en=update_en, reg_addr=address, reg_wdata=data, reg_write=1)

    def start(self, interval=3, registers=(), preset=False):
        """Reset, write the registers and enable. Returns the enabling edge."""
        self.step(rst_n=0)
        if interval != 3:
            self.write(INTERVAL, interval)
        for address, data in registers:
            self.write(address, data)
        self.write(CTRL, 0x03 if preset else 0x01)
        return self.edge - 1

    def run_until(self, done, limit, update_en=1):
        """Steps until done(record) holds. Returns that record, or None at the limit."""
        for _ in range(limit):
            record = self.step(update_en=update_en)
            if done(record):
                return record
        return None

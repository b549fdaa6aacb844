# -----------------------------------------------------------------------------
# logic_cases.py    cocotb cases of deskew_ctrl around the loop model
# -----------------------------------------------------------------------------

import dataclasses
import json
import os

import cocotb
from cocotb.triggers import Timer

from model.control import (CARRY_K, CHECKS, CHECKS_K_KEPT, CHECKS_TEST_DONE,
                           CHECKS_TEST_RUNNING, COARSE, CTRL, CTRL_PRESET, CTRL_SELFTEST,
                           CTRL_START,
                           CTRL_TRACK, FINE, INTERVAL, MON_PERSIST, PRESET_COARSE, PRESET_FINE,
                           PRESET_SEL, STATUS, CtrlInputs, State, cold_start_bound)
from model.figures import (CORNERS, Clock, default_figures, mean_fine_step_ps,
                           recorded_figures, slow_figures, typical_figures)
from model.loop import SCLK_PER_CLKDIV, CodePath, Loop, judgment
from model.runs import bench_setup, lock_skew

HALF_PERIOD_NS = 5
LOCK_LIMIT_CYCLES = 1000
BOUND_CYCLES = sum(cold_start_bound().values()) * SCLK_PER_CLKDIV
TEST_EDGES = 40
SETTLED_EDGES = 16
ERROR_STEPS = 1.5
STEP_PS = 200.0
SKEW_FRACTIONS = (0.10, 0.37, 0.62, 0.85)

# Register values after reset, from the register map
RESET_VALUES = {
    CTRL:          0x00,
    STATUS:        0x00,
    COARSE:        0,
    FINE:          0,
    CARRY_K:       14,
    INTERVAL:      3,
    MON_PERSIST:   0x64,
    PRESET_COARSE: 16,
    PRESET_FINE:   0,
    PRESET_SEL:    0,
    CHECKS:        0,
}


# -----------------------------------------------------------------------------
# Check log
# -----------------------------------------------------------------------------

class Checks:
    """Appends one JSON line per check or flag to the file named by LOGIC_CHECKS."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failed = 0
        self.path = os.environ["LOGIC_CHECKS"]

    def _write(self, entry):
        with open(self.path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")

    def check(self, name, passed, detail):
        passed = bool(passed)
        self._write({"case": self.case, "check": name, "passed": passed, "detail": detail})
        if passed:
            self.dut._log.info("pass  %s: %s", name, detail)
        else:
            self.failed += 1
            self.dut._log.error("FAIL  %s: %s", name, detail)
        return passed

    def flag(self, name, value):
        self._write({"case": self.case, "flag": name, "value": int(value)})

    def close(self):
        assert self.failed == 0, "%s: %d failed checks" % (self.case, self.failed)


# -----------------------------------------------------------------------------
# RTL in the loop
# -----------------------------------------------------------------------------

def level(handle):
    """Integer value of a port, raising on X or Z bits."""
    bits = str(handle.value)
    if not bits or set(bits) - {"0", "1"}:
        raise ValueError("%s is not resolved: %s" % (handle._name, bits))
    return int(bits, 2)


def thermometer_code(handle):
    word = level(handle)
    code = bin(word).count("1")
    if word != (1 << code) - 1:
        raise ValueError("%s is not a thermometer code: %s" % (handle._name, bin(word)))
    return code


class RtlLoop:
    """deskew_ctrl stepped one CLKDIV edge at a time against the model's blocks.

    The model's Loop supplies the detector, judgment and monitor levels and keeps
    the code path; the RTL replaces the controller twin.
    """

    def __init__(self, dut, figures, clock):
        self.dut = dut
        self.model = Loop(figures, clock)
        self.records = []
        self.monitor = None
        self.swapped = False
        dut.clk.value = 0

    @property
    def edge(self):
        return self.model.edge

    @property
    def figures(self):
        return self.model.figures

    async def step(self, **host):
        dut, model = self.dut, self.model
        host.setdefault("reg_addr", STATUS)
        sampled, now, error = model.sampled_inputs()
        # The judgment flop keeps its state inside its band, as in the model's loop.
        model.judge = sampled["judge"]
        if self.monitor is not None:
            sampled.update(mon_early=self.monitor, mon_late=self.monitor)
        if self.swapped:
            sampled.update(mon_early=sampled["mon_late"], mon_late=sampled["mon_early"])
        inputs = CtrlInputs(**host, **sampled)
        for name, value in dataclasses.asdict(inputs).items():
            getattr(dut, name).value = value

        await Timer(HALF_PERIOD_NS, "ns")
        dut.clk.value = 1
        await Timer(1, "ns")
        status = level(dut.reg_rdata) if inputs.reg_addr == STATUS else None
        record = {
            "edge":     model.edge,
            "coarse":   thermometer_code(dut.coarse),
            "fine":     thermometer_code(dut.fine),
            "sel":      level(dut.sel),
            "lock":     level(dut.lock),
            "lol":      level(dut.lol),
            "cal_fail": level(dut.cal_fail),
            "selftest_fail": level(dut.selftest_fail),
            "update_en": inputs.update_en,
            "state":    None if status is None else State(status >> 4),
            "error_ps": error,
        }
        await Timer(HALF_PERIOD_NS - 1, "ns")
        dut.clk.value = 0

        codes = (record["coarse"], record["fine"], record["sel"])
        model.path.apply(now + model.figures.code_delay_ps, codes)
        model.edge += 1
        self.records.append(record)
        return record

    async def write(self, address, data):
        return await self.step(reg_addr=address, reg_wdata=data, reg_write=1)

    async def start(self, registers=(), preset=False, ctrl=None):
        """Reset, register writes and enable. Returns the enabling edge."""
        await self.step(rst_n=0)
        for address, data in registers:
            await self.write(address, data)
        if ctrl is None:
            ctrl = CTRL_START | CTRL_PRESET if preset else CTRL_START
        await self.write(CTRL, ctrl)
        return self.edge - 1

    async def run_until(self, done, limit, **host):
        for _ in range(limit):
            record = await self.step(**host)
            if done(record):
                return record
        return None


async def read_register(dut, address):
    dut.reg_addr.value = address
    await Timer(1, "ns")
    return level(dut.reg_rdata)


def fine_step_ps(figures):
    return mean_fine_step_ps(figures)


def self_test_span(records, locked):
    """Records of the self-test that starts at the lock record, and the first after it."""
    span = [record for record in records[locked["edge"]:]]
    end = next((index for index, record in enumerate(span)
                if record["state"] != State.SELFTEST), None)
    return span, end


def relocked_after_self_test(records, locked):
    """The test held lock, ended in TRACK with lock low at its entry codes, and lock
    rose again only at the LOCKED that follows two reversals."""
    span, end = self_test_span(records, locked)
    if end is None or end == 0:
        return False
    ended = span[end]
    relock = next((index for index, record in enumerate(span[end:], end)
                   if record["lock"]), None)
    return (all(record["lock"] for record in span[:end])
            and ended["state"] == State.TRACK and not ended["lock"]
            and ended["coarse"] == locked["coarse"]
            and relock is not None and span[relock]["state"] == State.LOCKED
            and all(record["state"] == State.TRACK for record in span[end:relock]))


def self_test_exit(records, locked):
    span, end = self_test_span(records, locked)
    if end is None:
        return "the self-test did not end"
    relock = next((index for index, record in enumerate(span[end:], end)
                   if record["lock"]), None)
    return ("self-test from coarse %d over %d edges, left to %s at coarse %d with lock %d, "
            "lock again after %s edges in %s"
            % (locked["coarse"], end, span[end]["state"].name, span[end]["coarse"],
               span[end]["lock"], None if relock is None else relock - end,
               None if relock is None else span[relock]["state"].name))


def sel_flips(records):
    chosen = [record["sel"] for record in records
              if record["state"] not in (None, State.IDLE, State.SETTLE, State.JUDGE)]
    return sum(1 for before, after in zip(chosen, chosen[1:]) if before != after)


async def locked_cold_start(checks, rtl, label, error_limit=None):
    """Cold start, lock within the bound, the self-test after it, then a settled window.

    The self-test ends in tracking with lock low, and lock rises again after two
    reversals, into LOCKED and without a second self-test. Lock must hold from there.
    Returns the records from lock to the end of the window, or None without a lock.
    """
    start = await rtl.start()
    locked = await rtl.run_until(lambda record: record["lock"],
                                 LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV)
    cycles = None if locked is None else (locked["edge"] - start) * SCLK_PER_CLKDIV
    if not checks.check("lock", cycles is not None and cycles <= BOUND_CYCLES,
                        "%s: no lock within %d SCLK cycles" % (label, LOCK_LIMIT_CYCLES)
                        if cycles is None else "%s: lock after %d SCLK cycles, bound %d"
                        % (label, cycles, BOUND_CYCLES)):
        return None
    tested = await rtl.run_until(lambda record: record["state"] == State.LOCKED, TEST_EDGES)
    checks.check("self_test_after_lock", tested is not None and not tested["selftest_fail"],
                 "%s: self-test %s" % (label, "did not end" if tested is None else
                                       "failed" if tested["selftest_fail"] else "passed"))
    if tested is not None:
        checks.check("relock_after_self_test", relocked_after_self_test(rtl.records, locked),
                     "%s: %s" % (label, self_test_exit(rtl.records, locked)))
        locked = tested
    settled = [await rtl.step() for _ in range(SETTLED_EDGES)]
    limit = error_limit or ERROR_STEPS * fine_step_ps(rtl.figures)
    worst = max(abs(record["error_ps"]) for record in settled)
    checks.check("locked_error", worst <= limit,
                 "%s: worst |CLK0 - SCLK| %.1f ps over %d edges after the self-test, "
                 "limit %.1f ps" % (label, worst, SETTLED_EDGES, limit))
    dropped = sum(1 for record in rtl.records[locked["edge"]:] if not record["lock"])
    checks.check("lock_held", dropped == 0,
                 "%s: lock low on %d edges after lock" % (label, dropped))
    flips = sel_flips(rtl.records)
    checks.check("sel_flips", flips <= 1, "%s: SEL changed %d times after the judgment"
                 % (label, flips))
    return rtl.records[locked["edge"]:]


# -----------------------------------------------------------------------------
# Cold start
# -----------------------------------------------------------------------------

COLD_STARTS = ((320.0, 0.50), (800.0, 0.45), (560.0, 0.60))


async def cold_start_case(dut, name, corner, frequency_mhz, duty):
    checks = Checks(dut, name)
    period = 1e6 / frequency_mhz
    figures = recorded_figures(corner)
    for fraction in SKEW_FRACTIONS:
        skew = fraction * period
        rtl = RtlLoop(dut, figures, Clock(period, duty, skew))
        await locked_cold_start(checks, rtl, "skew %.0f ps" % skew)
    checks.close()


def cold_start_test(corner, frequency_mhz, duty):
    name = "cold_start_%s_%d_%d" % (corner[:2], frequency_mhz, round(duty * 100))

    async def case(dut):
        await cold_start_case(dut, name, corner, frequency_mhz, duty)
    case.__name__ = case.__qualname__ = name
    return name, cocotb.test()(case)


for _corner in CORNERS:
    for _frequency, _duty in COLD_STARTS:
        _name, _case = cold_start_test(_corner, _frequency, _duty)
        globals()[_name] = _case


# -----------------------------------------------------------------------------
# Cases on the recorded corner figures
# -----------------------------------------------------------------------------

SS = "ss_125C_1v71"
FF = "ff_m40C_1v89"


async def k_search_case(dut, name, corner, clock, low, high):
    checks = Checks(dut, name)
    rtl = RtlLoop(dut, recorded_figures(corner), clock)
    records = await locked_cold_start(checks, rtl, name)
    if records is not None:
        searched = sum(1 for record in rtl.records if record["state"] == State.KSEARCH)
        carry_k = await read_register(dut, CARRY_K)
        kept = await read_register(dut, CHECKS) & CHECKS_K_KEPT
        checks.check("carry_size", searched and not kept and low <= carry_k <= high,
                     "K %d after %d search edges, kept flag %d, expected %d to %d"
                     % (carry_k, searched, kept, low, high))
    checks.close()


@cocotb.test()
async def carry_size_ss_582mhz(dut):
    # With K fixed at 14 the carry after this lock overshot by two fine steps.
    await k_search_case(dut, "carry_size_ss_582mhz", SS, Clock.from_mhz(581.7, 0.462, 544.6),
                        15, 16)


@cocotb.test()
async def carry_size_ss_coarse_0_fine_10(dut):
    # The first calibration ends at coarse 0 below fine 16, so SEL is inverted
    # once and K is measured at the lock that follows.
    figures = recorded_figures(SS)
    period = 2500.0
    name = "carry_size_ss_coarse_0_fine_10"
    await k_search_case(dut, name, SS, Clock(period, 0.40, lock_skew(figures, 0, 10, period)),
                        15, 16)


@cocotb.test()
async def carry_size_ff_coarse_31(dut):
    # A crossing at coarse 31 ends the SAR a period lower, where K is measured.
    figures = recorded_figures(FF)
    period = 3125.0
    name = "carry_size_ff_coarse_31"
    await k_search_case(dut, name, FF, Clock(period, 0.50, lock_skew(figures, 31, 10, period)),
                        13, 14)


@cocotb.test()
async def cold_start_ss_347mhz(dut):
    # A one-unit coarse walk, a bottom result, a SEL flip and an early carry took
    # 992 cycles with the self-test before lock.
    checks = Checks(dut, "cold_start_ss_347mhz")
    rtl = RtlLoop(dut, recorded_figures(SS), Clock.from_mhz(346.87, 0.4329, 68.0))
    await locked_cold_start(checks, rtl, "ss, 346.87 MHz")
    checks.close()


@cocotb.test()
async def judgment_ss_2780ps(dut):
    # SEL 0 leaves 97% of the period to cover here, SEL 1 only 53%.
    checks = Checks(dut, "judgment_ss_2780ps")
    rtl = RtlLoop(dut, recorded_figures(SS), Clock(2780.2, 0.436, 1617.0))
    await locked_cold_start(checks, rtl, "ss, 2780.2 ps")
    checks.close()


# -----------------------------------------------------------------------------
# Coarse SAR result
# -----------------------------------------------------------------------------

async def coarse_sar_case(dut, frequency_mhz, duty, needed_ps, expected):
    case = "coarse_sar_%d_%dps" % (frequency_mhz, round(needed_ps))
    checks = Checks(dut, case)
    figures = typical_figures()
    period = 1e6 / frequency_mhz
    rtl = RtlLoop(dut, figures, Clock(period, duty, (figures.min_delay_ps + needed_ps) % period))

    await rtl.start()
    previous, ended = None, None
    for _ in range(LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV):
        record = await rtl.step()
        if previous is not None and previous["state"] == State.CSAR \
                and record["state"] != State.CSAR:
            ended = record
            break
        previous = record

    if ended is None:
        checks.check("sar_end", False, "coarse SAR did not end")
    else:
        checks.check("sar_end", ended["state"] == State.FSAR and ended["coarse"] == expected
                     and ended["sel"] == 0,
                     "SAR left for %s at coarse %d, sel %d; expected FSAR at coarse %d, sel 0"
                     % (ended["state"].name, ended["coarse"], ended["sel"], expected))
    checks.close()


@cocotb.test()
async def coarse_sar_320_1000ps(dut):
    await coarse_sar_case(dut, 320.0, 0.50, 1000.0, 9)


@cocotb.test()
async def coarse_sar_800_400ps(dut):
    await coarse_sar_case(dut, 800.0, 0.45, 400.0, 3)


# -----------------------------------------------------------------------------
# Coarse walk
# -----------------------------------------------------------------------------

@cocotb.test()
async def coarse_walk_714mhz(dut):
    # On the synthetic slow figures at 714 MHz and 60% duty, every trial of the
    # first SAR reads early and every trial of the second late.
    checks = Checks(dut, "coarse_walk_714mhz")
    figures = slow_figures()
    period = 1e6 / 714.0
    needed = 820.0
    rtl = RtlLoop(dut, figures, Clock(period, 0.60, lock_skew(figures, 0, 0, period) + needed))

    start = await rtl.start()
    locked = await rtl.run_until(lambda record: record["lock"],
                                 LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV)
    walked = any(record["state"] == State.CWALK for record in rtl.records)
    checks.check("walked", walked, "the coarse walk was %s" % ("taken" if walked else "not taken"))
    cycles = None if locked is None else (locked["edge"] - start) * SCLK_PER_CLKDIV
    checks.check("lock", cycles is not None and cycles <= BOUND_CYCLES,
                 "no lock within %d SCLK cycles" % LOCK_LIMIT_CYCLES if cycles is None
                 else "lock after %d SCLK cycles, bound %d" % (cycles, BOUND_CYCLES))
    if locked is not None:
        code_ps = figures.code_ps(locked["coarse"], locked["fine"])
        checks.check("locked_code", locked["sel"] == 0 and abs(code_ps - needed) < 14.0,
                     "locked at %.0f ps with SEL %d, needed %.0f ps with SEL 0"
                     % (code_ps, locked["sel"], needed))
    checks.close()


# -----------------------------------------------------------------------------
# Calibration failure
# -----------------------------------------------------------------------------

@cocotb.test()
async def calibration_failure(dut):
    # A line of 20 ps units reaches about 680 ps, short of the 1,000 ps needed
    # with either SEL at 320 MHz.
    checks = Checks(dut, "calibration_failure")
    figures = default_figures(20.0, 2.0, 540.0)
    rtl = RtlLoop(dut, figures, Clock(3125.0, 0.50, (figures.min_delay_ps + 1000.0) % 3125.0))

    await rtl.start()
    ended = await rtl.run_until(lambda record: record["cal_fail"] or record["lock"],
                                2 * LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV)
    flagged = ended is not None and ended["cal_fail"] == 1 and ended["lock"] == 0
    checks.flag("calibration_failure_flagged", flagged)
    checks.check("cal_fail", flagged,
                 "no cal_fail within %d SCLK cycles" % (2 * LOCK_LIMIT_CYCLES)
                 if ended is None else
                 "edge %d: cal_fail %d, lock %d" % (ended["edge"], ended["cal_fail"], ended["lock"]))
    if flagged:
        idle = await rtl.step()
        checks.check("cal_fail_idle", idle["state"] == State.IDLE and idle["cal_fail"],
                     "after cal_fail: state %s, cal_fail %d" % (idle["state"].name, idle["cal_fail"]))
    checks.close()


# -----------------------------------------------------------------------------
# Preset start, SCLK step and relock
# -----------------------------------------------------------------------------

async def preset_step_relock_case(dut, name, corner):
    checks = Checks(dut, name)
    figures = recorded_figures(corner)
    clock, preset = bench_setup(figures, period_ps=1250.0, duty=0.45, early_ps=300.0)
    rtl = RtlLoop(dut, figures, clock)
    coarse, fine, sel = preset

    await rtl.start(preset=True, registers=((PRESET_COARSE, coarse), (PRESET_FINE, fine),
                                            (PRESET_SEL, sel)))
    started = rtl.records[-1]
    checks.check("preset_start", (started["coarse"], started["fine"], started["sel"]) == preset,
                 "codes after the preset start: %d, %d, %d; expected %d, %d, %d"
                 % (started["coarse"], started["fine"], started["sel"], *preset))
    locked = await rtl.run_until(lambda record: record["lock"], 400)
    if not checks.check("preset_lock", locked is not None,
                        "no lock within 400 edges of a preset start at coarse %d" % coarse
                        if locked is None else
                        "lock at edge %d, coarse %d, fine %d" % (locked["edge"], locked["coarse"],
                                                                  locked["fine"])):
        checks.close()
        return

    limit = ERROR_STEPS * fine_step_ps(figures)
    settled = [await rtl.step() for _ in range(SETTLED_EDGES)]
    worst = max(abs(record["error_ps"]) for record in settled)
    checks.check("preset_error", worst <= limit,
                 "worst |CLK0 - SCLK| %.1f ps over %d edges, limit %.1f ps"
                 % (worst, SETTLED_EDGES, limit))
    rtl.model.clock = clock.with_step(rtl.edge * SCLK_PER_CLKDIV - SCLK_PER_CLKDIV + 1, STEP_PS)
    flagged = await rtl.run_until(lambda record: record["lol"], 400)
    if checks.check("step_lol", flagged is not None and not flagged["lock"],
                    "no lol within 400 edges of a %g ps SCLK step" % STEP_PS
                    if flagged is None else "lol at edge %d" % flagged["edge"]):
        relocked = await rtl.run_until(lambda record: record["lock"], 400)
        checks.check("relock", relocked is not None and not relocked["lol"],
                     "no relock within 400 edges" if relocked is None else
                     "relock at edge %d, coarse %d, fine %d, lol %d"
                     % (relocked["edge"], relocked["coarse"], relocked["fine"], relocked["lol"]))
        if relocked is not None:
            settled = [await rtl.step() for _ in range(SETTLED_EDGES)]
            worst = max(abs(record["error_ps"]) for record in settled)
            checks.check("relock_error", worst <= limit,
                         "worst |CLK0 - SCLK| %.1f ps over %d edges after relock, limit %.1f ps"
                         % (worst, SETTLED_EDGES, limit))
    checks.close()


for _corner in CORNERS:
    _name = "preset_step_relock_" + _corner[:2]

    def _preset_test(name=_name, corner=_corner):
        async def case(dut):
            await preset_step_relock_case(dut, name, corner)
        case.__name__ = case.__qualname__ = name
        return cocotb.test()(case)
    globals()[_name] = _preset_test()


# -----------------------------------------------------------------------------
# Register block
# -----------------------------------------------------------------------------

# Written values and what each reads back; STATUS, COARSE and FINE ignore writes
REGISTER_WRITES = {
    CTRL:          ((0x0E, 0x0E), (0xF0, 0x00)),
    STATUS:        ((0xFF, 0x00),),
    COARSE:        ((0xFF, 0x00),),
    FINE:          ((0xFF, 0x00),),
    CARRY_K:       ((0xFF, 0x18), (0x05, 0x05), (0x00, 0x01), (0x19, 0x18), (0x18, 0x18)),
    INTERVAL:      ((0x00, 0x03), (0x01, 0x03), (0x02, 0x03), (0xFF, 0x07), (0x05, 0x05),
                    (0x09, 0x03), (0x04, 0x04)),
    MON_PERSIST:   ((0x31, 0x31), (0xFF, 0xFF), (0x60, 0x61), (0xF0, 0xF1), (0x28, 0x22),
                    (0x05, 0x11)),
    PRESET_COARSE: ((0xFF, 0x1F), (0x0B, 0x0B)),
    PRESET_FINE:   ((0xFF, 0x1F), (0x06, 0x06)),
    PRESET_SEL:    ((0xFF, 0x01), (0xFE, 0x00)),
    CHECKS:        ((0xFF, 0x00),),
}
REGISTER_NAMES = {CTRL: "ctrl", STATUS: "status", COARSE: "coarse", FINE: "fine",
                  CARRY_K: "carry_k", INTERVAL: "interval", MON_PERSIST: "mon_persist",
                  PRESET_COARSE: "preset_coarse", PRESET_FINE: "preset_fine",
                  PRESET_SEL: "preset_sel", CHECKS: "checks"}


async def register_case(dut, address):
    checks = Checks(dut, "register_" + REGISTER_NAMES[address])
    rtl = RtlLoop(dut, typical_figures(), Clock(1250.0, 0.5, 300.0))
    await rtl.step(rst_n=0)
    for _ in range(2):
        await rtl.step()

    value = await read_register(dut, address)
    checks.check("reset", value == RESET_VALUES[address],
                 "reads 0x%02x after reset, expected 0x%02x" % (value, RESET_VALUES[address]))
    for data, expected in REGISTER_WRITES[address]:
        await rtl.write(address, data)
        value = await read_register(dut, address)
        checks.check("write_%02x" % data, value == expected,
                     "written 0x%02x reads 0x%02x, expected 0x%02x" % (data, value, expected))
    checks.close()


def register_test(address):
    async def case(dut):
        await register_case(dut, address)
    case.__name__ = case.__qualname__ = "register_" + REGISTER_NAMES[address]
    return cocotb.test()(case)


for _address in REGISTER_NAMES:
    globals()["register_" + REGISTER_NAMES[_address]] = register_test(_address)


@cocotb.test()
async def register_unmapped(dut):
    checks = Checks(dut, "register_unmapped")
    rtl = RtlLoop(dut, typical_figures(), Clock(1250.0, 0.5, 300.0))
    await rtl.step(rst_n=0)
    for address in range(11, 16):
        await rtl.write(address, 0xFF)
        value = await read_register(dut, address)
        checks.check("read_%d" % address, value == 0,
                     "unmapped address %d reads 0x%02x" % (address, value))
    checks.close()


@cocotb.test()
async def register_codes_and_preset_start(dut):
    checks = Checks(dut, "register_codes_and_preset_start")
    rtl = RtlLoop(dut, typical_figures(), Clock(1250.0, 0.5, 300.0))
    await rtl.step(rst_n=0)

    # Writes in the two edges of the reset release are kept
    await rtl.write(PRESET_COARSE, 21)
    await rtl.write(PRESET_FINE, 7)
    await rtl.write(PRESET_SEL, 1)
    started = await rtl.write(CTRL, CTRL_START | CTRL_PRESET)
    checks.check("preset_codes",
                 (started["coarse"], started["fine"], started["sel"]) == (21, 7, 1),
                 "codes after a preset start: coarse %d, fine %d, sel %d; expected 21, 7, 1"
                 % (started["coarse"], started["fine"], started["sel"]))
    readback = (await read_register(dut, COARSE), await read_register(dut, FINE))
    checks.check("code_registers", readback == (21, 7),
                 "COARSE and FINE read %d, %d; expected 21, 7" % readback)
    following = await rtl.step()
    checks.check("preset_state", following["state"] == State.REACQ,
                 "state after a preset start: %s, expected REACQ" % following["state"].name)
    checks.close()


@cocotb.test()
async def reset_release_holds_start(dut):
    checks = Checks(dut, "reset_release_holds_start")
    rtl = RtlLoop(dut, typical_figures(), Clock(1250.0, 0.5, 300.0))
    await rtl.step(rst_n=0)
    await rtl.write(CTRL, CTRL_START)
    second = await rtl.step()
    checks.check("held", second["state"] == State.IDLE,
                 "state on the second edge after release: %s" % second["state"].name)
    third = await rtl.step()
    checks.check("start", third["state"] == State.SETTLE,
                 "state on the third edge after release: %s, expected SETTLE"
                 % third["state"].name)
    checks.close()


# -----------------------------------------------------------------------------
# Range end and update_en
# -----------------------------------------------------------------------------

RANGE_END_PERIOD_PS = 3125.0
RANGE_END_DUTY = 0.40
RANGE_END_SKEW_PS = 545.0
RANGE_END_STEP_PS = -30.0
UPDATE_LOW_EDGES = 60


@cocotb.test()
async def range_end_waits_for_update_enable(dut):
    # DCLK0 falls 5 ps before SCLK at minimum codes, so lock with SEL 0 sits at
    # coarse 0, fine 0 or 1. The tracking preset starts there directly.
    checks = Checks(dut, "range_end_waits_for_update_enable")
    figures = typical_figures()
    clock = Clock(RANGE_END_PERIOD_PS, RANGE_END_DUTY, RANGE_END_SKEW_PS)
    rtl = RtlLoop(dut, figures, clock)
    await rtl.start(registers=((PRESET_COARSE, 0), (PRESET_FINE, 1), (PRESET_SEL, 0)),
                    ctrl=CTRL_START | CTRL_PRESET | CTRL_TRACK)
    locked = await rtl.run_until(lambda record: record["lock"], 100)
    if not checks.check("lock", locked is not None and locked["coarse"] == 0
                        and locked["sel"] == 0,
                        "no lock after the tracking preset" if locked is None else
                        "lock at coarse %d, fine %d, sel %d"
                        % (locked["coarse"], locked["fine"], locked["sel"])):
        checks.close()
        return

    rtl.model.clock = clock.with_step(rtl.edge * SCLK_PER_CLKDIV + 1, RANGE_END_STEP_PS)
    held = [await rtl.step(update_en=0) for _ in range(UPDATE_LOW_EDGES)]
    changes = sum(1 for before, after in zip([locked] + held, held)
                  if (before["coarse"], before["sel"]) != (after["coarse"], after["sel"]))
    worst = max(abs(record["error_ps"]) for record in held)
    checks.check("codes_held", changes == 0,
                 "%d coarse or SEL changes with update_en low, worst error %.0f ps"
                 % (changes, worst))
    checks.check("lol", held[-1]["lol"] == 1 and held[-1]["lock"] == 0,
                 "after %d edges with update_en low: lol %d, lock %d"
                 % (UPDATE_LOW_EDGES, held[-1]["lol"], held[-1]["lock"]))

    released = rtl.edge
    relocked = await rtl.run_until(lambda record: record["lock"],
                                   LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV)
    checks.check("relock", relocked is not None and not (relocked["coarse"] == 0
                                                         and relocked["fine"] <= 3),
                 "no relock within %d SCLK cycles of update_en rising" % LOCK_LIMIT_CYCLES
                 if relocked is None else
                 "relock after %d SCLK cycles at coarse %d, fine %d, sel %d"
                 % ((relocked["edge"] - released) * SCLK_PER_CLKDIV, relocked["coarse"],
                    relocked["fine"], relocked["sel"]))
    checks.close()


CARRY_PRESET = (10, 26, 0)
CARRY_LOCK_FINE = 26
CARRY_STEP_PS = 16.0
CARRY_LOCK_EDGES = 80
UPDATE_LIMIT_CLKDIV = 4


@cocotb.test()
async def carry_at_update_enable_limit(dut):
    # Lock is taken next to the carry threshold after the self-test preset, and
    # SCLK is then delayed by two fine steps, so that the carry that follows comes
    # after the first lock. update_en then falls at every offset around that carry.
    # The self-test used to raise lock at once, five fine steps below the lock
    # point, and the carry followed from there; lock now needs two reversals.
    checks = Checks(dut, "carry_at_update_enable_limit")
    figures = typical_figures()
    period = 1250.0
    coarse, fine, sel = CARRY_PRESET
    clock = Clock(period, 0.5, lock_skew(figures, coarse, CARRY_LOCK_FINE, period))
    clkdiv_ps = SCLK_PER_CLKDIV * period
    latest, boundary, blocked = -1.0, 0, 0

    for offset in range(12):
        rtl = RtlLoop(dut, figures, clock)
        await rtl.start(registers=((PRESET_COARSE, coarse), (PRESET_FINE, fine),
                                   (PRESET_SEL, sel)),
                        ctrl=CTRL_START | CTRL_PRESET | CTRL_SELFTEST)
        locked = await rtl.run_until(lambda record: record["lock"], CARRY_LOCK_EDGES)
        if locked is None:
            checks.check("lock_%d" % offset, False, "no lock after the self-test preset")
            continue
        rtl.model.clock = clock.with_step(rtl.edge * SCLK_PER_CLKDIV - SCLK_PER_CLKDIV + 1,
                                          CARRY_STEP_PS)
        low = rtl.edge + offset
        trace = [locked]
        for _ in range(40):
            trace.append(await rtl.step(update_en=int(rtl.edge < low)))
        moves = [after["edge"] for before, after in zip(trace, trace[1:])
                 if after["coarse"] != before["coarse"]]
        fall_ps = clock.sclk_rise((low - 1) * SCLK_PER_CLKDIV)
        late = [edge for edge in moves if edge >= low]
        for edge in late:
            arrival = clock.sclk_rise(edge * SCLK_PER_CLKDIV) + figures.code_delay_ps
            latest = max(latest, (arrival - fall_ps) / clkdiv_ps)
            boundary += edge == low + 1
        blocked += not moves
        checks.check("offset_%d" % offset, all(edge <= low + 1 for edge in moves),
                     "update_en first low at edge %d, coarse moves at edges %s"
                     % (low, moves))

    checks.check("limit", latest < UPDATE_LIMIT_CLKDIV,
                 "latest coarse change reaches the line %.2f CLKDIV cycles after update_en "
                 "falls, limit %d" % (latest, UPDATE_LIMIT_CLKDIV))
    checks.check("exercised", boundary > 0 and blocked > 0,
                 "%d runs carried on the last allowed edge, %d runs blocked the carry"
                 % (boundary, blocked))
    checks.close()


# -----------------------------------------------------------------------------
# Self-test and presets
# -----------------------------------------------------------------------------

async def self_test_case(dut, name, monitor, expect_fail, swapped=False):
    checks = Checks(dut, name)
    figures = recorded_figures("tt_27C_1v80")
    period = 1e6 / 560.0
    rtl = RtlLoop(dut, figures, Clock(period, 0.5, 0.37 * period))
    rtl.monitor = monitor
    rtl.swapped = swapped
    start = await rtl.start()
    locked = await rtl.run_until(lambda record: record["lock"],
                                 LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV)
    if not checks.check("lock", locked is not None,
                        "no lock within %d SCLK cycles" % LOCK_LIMIT_CYCLES if locked is None
                        else "lock after %d SCLK cycles"
                        % ((locked["edge"] - start) * SCLK_PER_CLKDIV)):
        checks.close()
        return
    running = await read_register(dut, CHECKS)
    checks.check("running", locked["state"] == State.SELFTEST
                 and running & (CHECKS_TEST_RUNNING | CHECKS_TEST_DONE) == CHECKS_TEST_RUNNING,
                 "state %s and CHECKS 0x%02x on the lock edge" % (locked["state"].name, running))

    ended = await rtl.run_until(lambda record: record["state"] == State.LOCKED, TEST_EDGES)
    if not checks.check("ended", ended is not None, "self-test still running after %d edges"
                        % TEST_EDGES):
        checks.close()
        return
    test = [record for record in rtl.records if record["state"] == State.SELFTEST]
    codes = [record["coarse"] for record in test]
    changes = [code for index, code in enumerate(codes) if index and code != codes[index - 1]]
    step = 1 if locked["coarse"] <= 27 else -1
    expected = [locked["coarse"] + 2 * step, locked["coarse"] + 4 * step, locked["coarse"]]
    checks.check("coarse_steps", changes == expected and all(record["lock"] for record in test),
                 "coarse codes in the self-test %s from %d at lock, expected %s"
                 % (changes, locked["coarse"], expected))
    checks.check("selftest_fail", ended["selftest_fail"] == int(expect_fail),
                 "selftest_fail %d after the test, expected %d"
                 % (ended["selftest_fail"], expect_fail))
    status = await read_register(dut, STATUS)
    done = await read_register(dut, CHECKS)
    checks.check("status", bool(status & 0x08) == expect_fail and status & 0x01
                 and done & (CHECKS_TEST_RUNNING | CHECKS_TEST_DONE) == CHECKS_TEST_DONE,
                 "STATUS 0x%02x, CHECKS 0x%02x" % (status, done))
    checks.close()


@cocotb.test()
async def self_test_pass(dut):
    await self_test_case(dut, "self_test_pass", None, False)


@cocotb.test()
async def self_test_monitor_never_trips(dut):
    await self_test_case(dut, "self_test_monitor_never_trips", 0, True)


@cocotb.test()
async def self_test_flags_swapped(dut):
    # With early and late exchanged, the two-unit step trips the wrong flag.
    await self_test_case(dut, "self_test_flags_swapped", None, True, swapped=True)


@cocotb.test()
async def monitor_trip_is_registered(dut):
    # The fourth hit is counted on the fourth edge after the flag is synchronised,
    # and the trip registered there drops lock on the edge after.
    checks = Checks(dut, "monitor_trip_is_registered")
    figures = recorded_figures("tt_27C_1v80")
    period = 1250.0
    rtl = RtlLoop(dut, figures, Clock(period, 0.5, lock_skew(figures, 12, 9, period) + 2.0))
    await rtl.start(registers=((PRESET_COARSE, 12), (PRESET_FINE, 9), (PRESET_SEL, 0)),
                    ctrl=CTRL_START | CTRL_PRESET | CTRL_SELFTEST)
    rtl.monitor = None
    locked = await rtl.run_until(lambda record: record["lock"] and
                                 record["state"] == State.LOCKED, TEST_EDGES)
    if not checks.check("lock", locked is not None and not locked["selftest_fail"],
                        "no clean lock after the self-test preset"):
        checks.close()
        return
    for _ in range(4):
        await rtl.step()
    rtl.monitor = 1
    trace = [await rtl.step() for _ in range(8)]
    dropped = next((index for index, record in enumerate(trace) if not record["lock"]), None)
    checks.check("trip_edge", dropped == 5 and trace[dropped]["lol"]
                 and trace[dropped]["state"] == State.REACQ,
                 "lock dropped %s edges after the first flagged input, expected 5"
                 % dropped)
    checks.close()


@cocotb.test()
async def tracking_preset(dut):
    checks = Checks(dut, "tracking_preset")
    figures = typical_figures()
    period = 1250.0
    clock = Clock(period, 0.5, lock_skew(figures, 12, 9, period) + 4.0)
    rtl = RtlLoop(dut, figures, clock)
    rtl.monitor = 1
    await rtl.start(registers=((PRESET_COARSE, 12), (PRESET_FINE, 5), (PRESET_SEL, 0)),
                    ctrl=CTRL_START | CTRL_PRESET | CTRL_TRACK)
    first = await rtl.step()
    checks.check("entry", (first["state"], first["coarse"], first["fine"], first["lock"])
                 == (State.TRACK, 12, 5, 0),
                 "after the start: %s, coarse %d, fine %d, lock %d"
                 % (first["state"].name, first["coarse"], first["fine"], first["lock"]))
    trace = [await rtl.step() for _ in range(9)]
    fines = [record["fine"] for record in trace]
    checks.check("moves", fines[-1] >= 6 and all(record["state"] == State.TRACK
                                                  for record in trace),
                 "fine codes %s over 9 edges with the monitor flagging" % fines)
    checks.close()


# -----------------------------------------------------------------------------
# Exits of the self-test
# -----------------------------------------------------------------------------

TT = "tt_27C_1v80"
EXIT_PERIOD_PS = 1250.0
EXIT_LOCK = (12, 9, 0)
EXIT_EDGES = 200
EXIT_ERROR_PS = 45.0


def worst_locked_error(records):
    """Largest |CLK0 - SCLK| over the edges with lock high, 0 without any."""
    return max((abs(record["error_ps"]) for record in records if record["lock"]), default=0.0)


async def preset_self_test(dut, figures, clock, preset, edges):
    """Self-test preset (CTRL 0x0B) from the given codes, run for a number of edges."""
    rtl = RtlLoop(dut, figures, clock)
    coarse, fine, sel = preset
    start = await rtl.start(registers=((PRESET_COARSE, coarse), (PRESET_FINE, fine),
                                       (PRESET_SEL, sel)),
                            ctrl=CTRL_START | CTRL_PRESET | CTRL_SELFTEST)
    for _ in range(edges):
        await rtl.step()
    return rtl, rtl.records[start:]


def test_exit_detail(records):
    """Edge of the test's exit, its state and lock, the lock after it and its state."""
    end = next((index for index, record in enumerate(records)
                if index and record["state"] not in (None, State.SELFTEST)), None)
    if end is None:
        return None, None
    relock = next((index for index, record in enumerate(records[end:], end)
                   if record["lock"]), None)
    return end, relock


@cocotb.test()
async def self_test_preset_fine_steps_off(dut):
    # tt, 800 MHz, lock point at coarse 12, fine 9: the self-test preset started nine
    # fine steps off raised lock at its end, on edge 14, with -86.5 or +88.3 ps of
    # error, and held it for 31 edges above 45 ps.
    checks = Checks(dut, "self_test_preset_fine_steps_off")
    figures = recorded_figures(TT)
    coarse, fine, sel = EXIT_LOCK
    clock = Clock(EXIT_PERIOD_PS, 0.5, lock_skew(figures, coarse, fine, EXIT_PERIOD_PS))
    for preset in ((coarse, fine - 9, sel), (coarse, fine + 9, sel)):
        label = "preset coarse %d, fine %d" % preset[:2]
        rtl, records = await preset_self_test(dut, figures, clock, preset, EXIT_EDGES)
        end, relock = test_exit_detail(records)
        checks.check("exit_%d" % preset[1],
                     end is not None and records[end]["state"] == State.TRACK
                     and not records[end]["lock"] and records[end]["coarse"] == preset[0]
                     and relock is not None and records[relock]["state"] == State.LOCKED,
                     "%s: test left to %s with lock %s at coarse %s, lock again %s edges "
                     "later" % (label, None if end is None else records[end]["state"].name,
                                None if end is None else records[end]["lock"],
                                None if end is None else records[end]["coarse"],
                                None if end is None or relock is None else relock - end))
        worst = worst_locked_error(records)
        high = sum(1 for record in records
                   if record["lock"] and abs(record["error_ps"]) > EXIT_ERROR_PS)
        checks.check("locked_error_%d" % preset[1], worst <= EXIT_ERROR_PS,
                     "%s: worst |CLK0 - SCLK| with lock high %.1f ps, %d edges above %.0f ps"
                     % (label, worst, high, EXIT_ERROR_PS))
        # records[0] is the CTRL write, whose read port shows CTRL, not STATUS
        tests = sum(1 for before, after in zip(records[1:], records[2:])
                    if after["state"] == State.SELFTEST and before["state"] != State.SELFTEST)
        checks.check("one_test_%d" % preset[1], tests == 0 and records[1]["state"]
                     == State.SELFTEST,
                     "%s: %d self-tests after the one of the start" % (label, tests))
    checks.close()


@cocotb.test()
async def self_test_preset_coarse_unit_off(dut):
    # Started one coarse unit off, lock rose with +133.2 or -135.8 ps, the self-test
    # failed, and lock stayed high for 61 edges with no lol, because a failed
    # self-test disarmed the monitor for good.
    checks = Checks(dut, "self_test_preset_coarse_unit_off")
    figures = recorded_figures(TT)
    coarse, fine, sel = EXIT_LOCK
    clock = Clock(EXIT_PERIOD_PS, 0.5, lock_skew(figures, coarse, fine, EXIT_PERIOD_PS))
    for preset in ((coarse - 1, fine, sel), (coarse + 1, fine, sel)):
        label = "preset coarse %d, fine %d" % preset[:2]
        rtl, records = await preset_self_test(dut, figures, clock, preset, EXIT_EDGES)
        status = await read_register(dut, STATUS)
        failed = any(record["selftest_fail"] for record in records)
        checks.check("status_%d" % preset[0], not failed or status & 0x08,
                     "%s: selftest_fail %d, STATUS 0x%02x" % (label, failed, status))
        worst = worst_locked_error(records)
        checks.check("locked_error_%d" % preset[0], worst <= EXIT_ERROR_PS
                     and any(record["lock"] for record in records),
                     "%s: worst |CLK0 - SCLK| with lock high %.1f ps, lock %s"
                     % (label, worst, "reached" if any(record["lock"] for record in records)
                        else "never reached"))
        # the monitor is armed again at the lock
        rtl.monitor = 1
        trace = [await rtl.step() for _ in range(8)]
        dropped = next((index for index, record in enumerate(trace) if record["lol"]), None)
        checks.check("armed_%d" % preset[0], records[-1]["lock"] and dropped is not None
                     and not trace[dropped]["lock"],
                     "%s: monitor flagged at lock %d: lol %s"
                     % (label, records[-1]["lock"], "never" if dropped is None
                        else "after %d edges" % (dropped + 1)))
    checks.close()


async def stop_in_self_test(checks, dut, figures, clock, moved, label):
    """Cold start to the self-test, a stop written when the coarse code is `moved`
    units from the lock, and the codes and error after it."""
    rtl = RtlLoop(dut, figures, clock)
    await rtl.start()
    locked = await rtl.run_until(lambda record: record["lock"],
                                 LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV)
    if locked is None or locked["state"] != State.SELFTEST:
        checks.check("lock_" + label, False, "no lock into the self-test")
        return
    lock_codes = (locked["coarse"], locked["fine"], locked["sel"])
    reached = await rtl.run_until(lambda record: abs(record["coarse"] - locked["coarse"])
                                  == moved, TEST_EDGES)
    if reached is None:
        checks.check("moved_" + label, False, "the coarse code never moved %d units" % moved)
        return
    await rtl.step()
    stopped = await rtl.write(CTRL, 0x00)
    after = [await rtl.step() for _ in range(8)]
    codes = [(record["coarse"], record["fine"], record["sel"]) for record in [stopped] + after]
    worst = max(abs(record["error_ps"]) for record in after)
    checks.check("stop_" + label, after[0]["state"] == State.IDLE
                 and all(code == lock_codes for code in codes) and worst <= EXIT_ERROR_PS,
                 "stop at coarse %d, lock codes %s: %s after the stop with codes %s, worst "
                 "|CLK0 - SCLK| %.1f ps" % (reached["coarse"], lock_codes,
                                             after[0]["state"].name, codes[-1], worst))


@cocotb.test()
async def self_test_stop_keeps_lock_codes(dut):
    # tt, 560 MHz: a stop written during the four-unit step left IDLE at coarse 23
    # instead of the lock code 19, CLK0 544.7 ps off.
    checks = Checks(dut, "self_test_stop_keeps_lock_codes")
    figures = recorded_figures(TT)
    period = 1e6 / 560.0
    clock = Clock(period, 0.5, 0.37 * period)
    for moved, label in ((4, "whole_step"), (2, "half_step")):
        await stop_in_self_test(checks, dut, figures, clock, moved, label)
    checks.close()


# -----------------------------------------------------------------------------
# Monitor in TRACK after the first lock
# -----------------------------------------------------------------------------

RATE_LOCK = (16, 10, 0)
RATE_DRIFT_PS = 900.0
RATE_CHANGE_CYCLES = 2000
RATE_DRIFT_STEP_CYCLES = 8
RELOCK_BOUND_CYCLES = 1000


def drifting_clock(clock, first_cycle, drift_ps, cycles, every=RATE_DRIFT_STEP_CYCLES):
    """SCLK's delay ramped by drift_ps over `cycles` SCLK cycles in equal steps."""
    count = cycles // every
    steps = tuple((first_cycle + index * every, drift_ps / count) for index in range(count))
    return Clock(clock.period_ps, clock.duty, clock.skew_ps, clock.steps + steps)


@cocotb.test()
async def track_monitor_slow_rate_change(dut):
    # A change of rate from 800 to about 590 MHz over 2,000 SCLK cycles moves the
    # lock point of a path two periods long by about 900 ps. The model's clock keeps
    # its period and takes the change as that drift of SCLK's delay, 0.45 ps a
    # cycle, faster than tracking's one fine step in 48 SCLK cycles. After the
    # first reacquisition the loop sat in TRACK, where nothing acted, and the error
    # passed 300 ps; it relocked 1,904 SCLK cycles after the change at tt in the
    # model and not within 2,000 at ff.
    checks = Checks(dut, "track_monitor_slow_rate_change")
    coarse, fine, sel = RATE_LOCK
    for corner in CORNERS:
        figures = recorded_figures(corner)
        clock = Clock(EXIT_PERIOD_PS, 0.5, lock_skew(figures, coarse, fine, EXIT_PERIOD_PS))
        rtl = RtlLoop(dut, figures, clock)
        await rtl.start(preset=True, registers=((PRESET_COARSE, coarse), (PRESET_FINE, fine),
                                                (PRESET_SEL, sel)))
        locked = await rtl.run_until(lambda record: record["lock"], 200)
        if not checks.check("lock_" + corner[:2], locked is not None,
                            "%s: no lock after the preset start" % corner[:2]):
            continue
        for _ in range(SETTLED_EDGES):
            await rtl.step()
        begin = rtl.edge * SCLK_PER_CLKDIV - SCLK_PER_CLKDIV + 1
        rtl.model.clock = drifting_clock(clock, begin, RATE_DRIFT_PS, RATE_CHANGE_CYCLES)
        first = rtl.edge
        end_edge = first + RATE_CHANGE_CYCLES // SCLK_PER_CLKDIV
        for _ in range(RATE_CHANGE_CYCLES // SCLK_PER_CLKDIV):
            await rtl.step()
        relocked = await rtl.run_until(lambda record: record["lock"],
                                       2 * RELOCK_BOUND_CYCLES // SCLK_PER_CLKDIV)
        records = rtl.records[first:]
        from_track = sum(1 for before, after in zip(records, records[1:])
                         if before["state"] == State.TRACK and after["state"] == State.REACQ)
        cycles = None if relocked is None else (relocked["edge"] - end_edge) * SCLK_PER_CLKDIV
        checks.check("relock_" + corner[:2], cycles is not None
                     and cycles < RELOCK_BOUND_CYCLES,
                     "%s: %s after the change ends, %d reacquisitions from TRACK, worst "
                     "|CLK0 - SCLK| while unlocked %.0f ps"
                     % (corner[:2], "no relock" if cycles is None
                        else "relock after %d SCLK cycles" % cycles, from_track,
                        max(abs(record["error_ps"]) for record in records
                            if not record["lock"])))
        checks.check("acted_in_track_" + corner[:2], from_track >= 1,
                     "%s: %d reacquisitions started from TRACK during the change"
                     % (corner[:2], from_track))
        if relocked is not None:
            settled = [await rtl.step() for _ in range(SETTLED_EDGES)]
            worst = max(abs(record["error_ps"]) for record in settled)
            limit = ERROR_STEPS * fine_step_ps(figures)
            checks.check("relock_error_" + corner[:2], worst <= limit,
                         "%s: worst |CLK0 - SCLK| %.1f ps over %d edges after relock, limit "
                         "%.1f ps" % (corner[:2], worst, SETTLED_EDGES, limit))
    checks.close()


RELOCK_STEPS_PS = (200.0, -200.0, 400.0, -400.0)


@cocotb.test()
async def track_monitor_quiet_in_relock(dut):
    # With the monitor acting in TRACK, the fine SAR of a relock must not trip it
    # again: one reacquisition for each SCLK step, and relock within the bound.
    checks = Checks(dut, "track_monitor_quiet_in_relock")
    for corner in CORNERS:
        figures = recorded_figures(corner)
        clock, preset = bench_setup(figures, period_ps=EXIT_PERIOD_PS, duty=0.45,
                                    early_ps=300.0)
        for step in RELOCK_STEPS_PS:
            label = "%s_%+d" % (corner[:2], step)
            rtl = RtlLoop(dut, figures, clock)
            coarse, fine, sel = preset
            await rtl.start(preset=True, registers=((PRESET_COARSE, coarse),
                                                    (PRESET_FINE, fine), (PRESET_SEL, sel)))
            locked = await rtl.run_until(lambda record: record["lock"], 400)
            if not checks.check("lock_" + label, locked is not None, "no lock"):
                continue
            for _ in range(SETTLED_EDGES):
                await rtl.step()
            first = rtl.edge
            rtl.model.clock = clock.with_step(first * SCLK_PER_CLKDIV - SCLK_PER_CLKDIV + 1,
                                              step)
            trace = [await rtl.step() for _ in range(2 * RELOCK_BOUND_CYCLES
                                                     // SCLK_PER_CLKDIV)]
            walks = sum(1 for before, after in zip([locked] + trace, trace)
                        if after["state"] == State.REACQ and before["state"] != State.REACQ)
            dropped = next((index for index, record in enumerate(trace)
                            if not record["lock"]), None)
            relock = None if dropped is None else next(
                (index for index, record in enumerate(trace[dropped:], dropped)
                 if record["lock"]), None)
            cycles = None if relock is None else (relock + 1) * SCLK_PER_CLKDIV
            checks.check("relock_" + label, walks == 1 and cycles is not None
                         and cycles < RELOCK_BOUND_CYCLES and trace[-1]["lock"],
                         "%+.0f ps step: %d reacquisitions, relock %s, lock %d at the end"
                         % (step, walks, "never" if cycles is None
                            else "after %d SCLK cycles" % cycles, trace[-1]["lock"]))
    checks.close()


# -----------------------------------------------------------------------------
# Judgment flop state against the model
# -----------------------------------------------------------------------------

BAND_RUNS = 10
BAND_PRESET = (2, 16, 0)
BAND_TRACK_EDGES = 9
BAND_EDGES = 120


def band_skews(figures, clock_period, duty, runs=BAND_RUNS):
    """Skews at which SCLK's rise lies inside the judgment flop's band at the
    minimum codes, while the preset codes judge SCLK high."""
    minimum, preset = CodePath(0, 0, 0), CodePath(*BAND_PRESET)
    inside = []
    for index in range(int(clock_period * 4)):
        clock = Clock(clock_period, duty, index / 4.0)
        time = clock.sclk_rise(400)
        if (judgment(figures, clock, minimum, time, held=False)
                != judgment(figures, clock, minimum, time, held=True)
                and judgment(figures, clock, preset, time, held=False)):
            inside.append(index / 4.0)
    low, high = min(inside), max(inside)
    return [low + (high - low) * (run + 0.5) / runs for run in range(runs)]


def twin_run(figures, clock, host):
    """The model's loop with the twin, driven by the same host inputs."""
    loop = Loop(figures, clock)
    return [loop.step(**inputs) for inputs in host]


@cocotb.test()
async def judgment_band_agrees_with_model(dut):
    # Inside the judgment flop's band the flop keeps its last state. The bench's
    # RtlLoop never stored it, so the RTL saw the power-up 0 where the model saw
    # its last decision. Here a tracking preset leaves the flop judging SCLK high,
    # and a cold start then judges with SCLK's rise inside the band.
    checks = Checks(dut, "judgment_band_agrees_with_model")
    coarse, fine, sel = BAND_PRESET
    host = ([dict(rst_n=0)]
            + [dict(reg_addr=address, reg_wdata=data, reg_write=1)
               for address, data in ((PRESET_COARSE, coarse), (PRESET_FINE, fine),
                                     (PRESET_SEL, sel), (CTRL, CTRL_START | CTRL_PRESET
                                                         | CTRL_TRACK))]
            + [dict()] * BAND_TRACK_EDGES
            + [dict(reg_addr=CTRL, reg_wdata=CTRL_START, reg_write=1)]
            + [dict()] * BAND_EDGES)
    for corner in CORNERS:
        figures = recorded_figures(corner)
        disagreed = []
        for skew in band_skews(figures, EXIT_PERIOD_PS, 0.5):
            clock = Clock(EXIT_PERIOD_PS, 0.5, skew)
            rtl = RtlLoop(dut, figures, clock)
            for inputs in host:
                await rtl.step(**inputs)
            twin = twin_run(figures, clock, host)
            mismatch = next((index for index, (ours, theirs) in enumerate(zip(rtl.records,
                                                                                 twin))
                             if (ours["coarse"], ours["fine"], ours["sel"], ours["lock"])
                             != (theirs.coarse, theirs.fine, theirs.sel, theirs.lock)), None)
            if mismatch is not None:
                disagreed.append("skew %.1f ps at edge %d" % (skew, mismatch))
            locked = any(record["lock"] for record in rtl.records)
            checks.check("lock_%s_%.0f" % (corner[:2], skew * 10), locked,
                         "%s, skew %.1f ps: lock %s" % (corner[:2], skew,
                                                        "reached" if locked else "not reached"))
        checks.check("agree_" + corner[:2], not disagreed,
                     "%s: %d of %d runs disagreed with the model%s"
                     % (corner[:2], len(disagreed), BAND_RUNS,
                        ": " + ", ".join(disagreed) if disagreed else ""))
    checks.close()

# -----------------------------------------------------------------------------
# logic_cases.py    cocotb cases of deskew_ctrl around the loop model
# -----------------------------------------------------------------------------

import dataclasses
import json
import os

import cocotb
from cocotb.triggers import Timer

from model.control import (CARRY_K, COARSE, CTRL, FINE, INTERVAL, MON_PERSIST,
                           PRESET_COARSE, PRESET_FINE, PRESET_SEL, STATUS, CtrlInputs,
                           State)
from model.figures import Clock, default_figures, typical_figures
from model.loop import SCLK_PER_CLKDIV, Loop
from model.runs import bench_setup

HALF_PERIOD_NS = 5
LOCK_LIMIT_CYCLES = 1000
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

    async def start(self, registers=(), preset=False):
        """Reset, register writes and enable. Returns the enabling edge."""
        await self.step(rst_n=0)
        for address, data in registers:
            await self.write(address, data)
        await self.write(CTRL, 0x03 if preset else 0x01)
        return self.edge - 1

    async def run_until(self, done, limit):
        for _ in range(limit):
            record = await self.step()
            if done(record):
                return record
        return None


async def read_register(dut, address):
    dut.reg_addr.value = address
    await Timer(1, "ns")
    return level(dut.reg_rdata)


def fine_step_ps(figures):
    return (figures.fine_delay_ps[-1] - figures.fine_delay_ps[0]) / (len(figures.fine_delay_ps) - 1)


# -----------------------------------------------------------------------------
# Cold start
# -----------------------------------------------------------------------------

async def cold_start_case(dut, frequency_mhz, duty):
    case = "cold_start_%d_%d" % (frequency_mhz, round(duty * 100))
    checks = Checks(dut, case)
    period = 1e6 / frequency_mhz
    figures = typical_figures()
    limit = ERROR_STEPS * fine_step_ps(figures)

    for fraction in SKEW_FRACTIONS:
        skew = fraction * period
        label = "skew %.0f ps" % skew
        rtl = RtlLoop(dut, figures, Clock(period, duty, skew))
        start = await rtl.start()
        locked = await rtl.run_until(lambda record: record["lock"],
                                     LOCK_LIMIT_CYCLES // SCLK_PER_CLKDIV)
        if not checks.check("lock", locked is not None,
                            "%s: no lock within %d SCLK cycles" % (label, LOCK_LIMIT_CYCLES)
                            if locked is None else
                            "%s: lock after %d SCLK cycles" % (label, (locked["edge"] - start)
                                                              * SCLK_PER_CLKDIV)):
            continue

        settled = [await rtl.step() for _ in range(SETTLED_EDGES)]
        worst = max(abs(record["error_ps"]) for record in settled)
        checks.check("locked_error", worst <= limit,
                     "%s: worst |CLK0 - SCLK| %.1f ps over %d edges, limit %.1f ps"
                     % (label, worst, SETTLED_EDGES, limit))
        dropped = sum(1 for record in settled if not record["lock"])
        checks.check("lock_held", dropped == 0,
                     "%s: lock low on %d of %d edges after lock" % (label, dropped, SETTLED_EDGES))
    checks.close()


@cocotb.test()
async def cold_start_320_50(dut):
    await cold_start_case(dut, 320.0, 0.50)


@cocotb.test()
async def cold_start_800_45(dut):
    await cold_start_case(dut, 800.0, 0.45)


@cocotb.test()
async def cold_start_560_60(dut):
    await cold_start_case(dut, 560.0, 0.60)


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

@cocotb.test()
async def preset_step_relock(dut):
    checks = Checks(dut, "preset_step_relock")
    figures = typical_figures()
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


# -----------------------------------------------------------------------------
# Register block
# -----------------------------------------------------------------------------

@cocotb.test()
async def register_block(dut):
    checks = Checks(dut, "register_block")
    rtl = RtlLoop(dut, typical_figures(), Clock(1250.0, 0.5, 300.0))
    await rtl.step(rst_n=0)

    # Reset values
    for address, expected in RESET_VALUES.items():
        value = await read_register(dut, address)
        checks.check("reset_%d" % address, value == expected,
                     "register %d reads 0x%02x after reset, expected 0x%02x"
                     % (address, value, expected))

    # INTERVAL 0 reads 1
    await rtl.write(INTERVAL, 0)
    value = await read_register(dut, INTERVAL)
    checks.check("interval_zero", value == 1, "INTERVAL written 0 reads %d, expected 1" % value)
    await rtl.write(INTERVAL, 3)

    # Writable fields
    for address, data, mask in ((CARRY_K, 0xFF, 0x1F), (MON_PERSIST, 0x31, 0xFF)):
        await rtl.write(address, data)
        value = await read_register(dut, address)
        checks.check("write_%d" % address, value == data & mask,
                     "register %d written 0x%02x reads 0x%02x" % (address, data, value))
    await rtl.write(CARRY_K, RESET_VALUES[CARRY_K])
    await rtl.write(MON_PERSIST, RESET_VALUES[MON_PERSIST])

    # Presets loaded on a preset start
    for address, data in ((PRESET_COARSE, 21), (PRESET_FINE, 7), (PRESET_SEL, 1)):
        await rtl.write(address, data)
    started = await rtl.write(CTRL, 0x03)
    checks.check("preset_codes",
                 (started["coarse"], started["fine"], started["sel"]) == (21, 7, 1),
                 "codes after a preset start: coarse %d, fine %d, sel %d; expected 21, 7, 1"
                 % (started["coarse"], started["fine"], started["sel"]))
    following = await rtl.step()
    checks.check("preset_state", following["state"] == State.REACQ,
                 "state after a preset start: %s, expected REACQ" % following["state"].name)
    checks.close()

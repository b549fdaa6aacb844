# -----------------------------------------------------------------------------
# loopdeck.py    closed-loop transistor deck and its trace
# -----------------------------------------------------------------------------

import dataclasses
import math
import pathlib

import numpy as np

from benches import spicetools

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "kei_deskew.spice"
COSIM = ROOT / "build" / "cosim" / "deskew_cosim.so"
LOAD_SIDE_UM = 10.0          # 10 x 10 um MIM, about 200 fF: the DQS launch load
BRIDGE_DELAY = 10e-12
LOGIC_DELAY = 100e-12
BRIDGE_RAMP = 100e-12
MAX_STEP = "20p"
RESET_RELEASE = 12e-9

# Vector bits of the co-simulated logic, most significant first in each list
INPUT_BITS = (["clk", "rst_n", "update_en", "early", "judge", "mon_early", "mon_late",
               "preset_start", "preset_track", "preset_selftest"]
              + [f"preset_coarse{bit}" for bit in range(4, -1, -1)]
              + [f"preset_fine{bit}" for bit in range(4, -1, -1)]
              + ["preset_sel"]
              + [f"interval{bit}" for bit in range(2, -1, -1)])
STATUS_BITS = (["lock", "lol", "cal_fail", "selftest_fail"]
               + [f"state{bit}" for bit in range(3, -1, -1)])
CODE_BITS = (["sel"] + [f"c{bit}" for bit in range(31, -1, -1)]
             + [f"f{bit}" for bit in range(31, -1, -1)])
OUTPUT_BITS = CODE_BITS[:1] + STATUS_BITS + CODE_BITS[1:]
CODE_DRIVER = "sky130_fd_sc_hd__inv_1"
LOGIC_INPUTS = ["clkdiv", "early", "judge", "mon_early", "mon_late"]
TRACE = ["coarse", "fine", "sel", "lock", "lol", "cal_fail", "state"]
FLAGS = ["mon_early", "mon_late", "selftest_fail"]

# CTRL bits 2 and 3 that the host adds to its preset start. A calibrate start
# writes no preset bit, so the logic runs its whole cold-start calibration.
STARTS = {
    "preset":    (0, 0),
    "track":     (1, 0),
    "selftest":  (0, 1),
    "calibrate": (0, 0),
}


@dataclasses.dataclass
class Stimulus:
    period: float                 # s
    duty: float
    skew: float                   # SCLK rising edge after CLKI's, s
    step_time: float              # SCLK source delayed from here on
    step: float                   # s
    stop: float
    preset_coarse: int
    preset_fine: int
    preset_sel: int = 0
    interval: int = 3
    seed: int = 1
    hold_time: float = None       # logic clock held low from here, s
    ramp: float = 0.0             # held-code ramp of SCLK's delay, each way, s
    release: float = RESET_RELEASE
    advance_time: float = None    # SCLK source advanced from here on, s
    advance: float = 0.0          # s


# -----------------------------------------------------------------------------
# Held-code ramp
# -----------------------------------------------------------------------------
RAMP_RATE = 0.5e-12           # SCLK delay a REF cycle
RAMP_START = 20e-9            # after the hold, so that the last code write reaches CLK0
RAMP_SETTLE = 10e-9           # at the ramp's top before it falls
RAMP_CORNER = 0.2e-9          # width of the ramp's rounded corners
RAMP_TAIL = 5e-9


def ramp_times(stimulus):
    """Step to the ramp's top, start of its fall, its bottom, its top again and the
    end of the run."""
    if stimulus.hold_time is None or not stimulus.ramp > 0:
        raise ValueError("a held-code ramp needs its hold time and a positive size")
    leg = 2 * stimulus.ramp / (RAMP_RATE / stimulus.period)
    top = stimulus.hold_time + RAMP_START
    fall = top + RAMP_SETTLE
    return top, fall, fall + leg, fall + 2 * leg, fall + 2 * leg + RAMP_TAIL


def _softplus(start):
    """Zero before start and time less start after it, with a rounded corner."""
    x = f"(time-{start:.6e})"
    return f"(0.5*({x}+abs({x}))+{RAMP_CORNER:.1e}*ln(1+exp(-abs({x})/{RAMP_CORNER:.1e})))"


def ramp_delay(stimulus):
    """SCLK's added source delay in s: a step up to the ramp's size, a fall to minus
    that size and a rise back, at RAMP_RATE. Smooth, so that it sets no breakpoint."""
    top, fall, bottom, rise, _ = ramp_times(stimulus)
    slope = RAMP_RATE / stimulus.period
    step = f"{stimulus.ramp:.4e}*0.5*(1+tanh((time-{top:.6e})/{spicetools.SMOOTH_TAU:.3e}))"
    return (f"({step}-{slope:.6e}*{_softplus(fall)}+{2 * slope:.6e}*{_softplus(bottom)}"
            f"-{slope:.6e}*{_softplus(rise)})")


def advance_shift(stimulus, rise=40e-12):
    """SCLK's source advance in s as a smooth step in the middle of the low phase
    before the first rise at or after advance_time."""
    if stimulus.advance_time is None or stimulus.advance_time <= stimulus.step_time:
        raise ValueError("an SCLK advance needs its time, after the delay step")
    first = stimulus.period + stimulus.skew + rise / 2 + stimulus.step
    rises = math.ceil((stimulus.advance_time - first) / stimulus.period)
    middle = first + rises * stimulus.period - (1 - stimulus.duty) * stimulus.period / 2
    return (f"{stimulus.advance:.4e}*0.5*(1+tanh((time-{middle:.6e})"
            f"/{spicetools.SMOOTH_TAU:.3e}))")


def _sclk(stimulus):
    shape = spicetools.smooth_clock_expression(stimulus.period, stimulus.duty,
                                               stimulus.period + stimulus.skew,
                                               step_time=stimulus.step_time, step=stimulus.step)
    warped = "time"
    if stimulus.hold_time is not None:
        warped += f"-{ramp_delay(stimulus)}"
    if stimulus.advance:
        warped += f"+{advance_shift(stimulus)}"
    if warped != "time":
        shape = shape.replace("time", f"({warped})")
    return "\n".join([f"Bsclk sclk_src 0 V={{vdd}}*{shape}",
                      "Xsclk_buf sclk_src 0 0 vdd_bench vdd_bench sclk sky130_fd_sc_hd__clkbuf_4"])


# -----------------------------------------------------------------------------
# Shared pieces
# -----------------------------------------------------------------------------
def _sclk_source(stimulus, supply, ground):
    rises, falls = spicetools.edge_times(stimulus.period, stimulus.duty,
                                         stimulus.period + stimulus.skew, stimulus.stop,
                                         seed=stimulus.seed + 1)
    rises = np.where(rises >= stimulus.step_time, rises + stimulus.step, rises)
    falls = np.where(rises >= stimulus.step_time, falls + stimulus.step, falls)
    points = spicetools.pwl_points(rises, falls, 40e-12)
    lines = [f"Vsclk sclk_src {ground} PWL("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t} {v}" for t, v in points[index:index + 4]))
    lines.append("+ )")
    lines.append(f"Xsclk_buf sclk_src {ground} {ground} {supply} {supply} sclk "
                 "sky130_fd_sc_hd__clkbuf_4")
    return "\n".join(lines)


def _constant(name, value):
    return f"V{name} {name} 0 {'{vdd}' if value else '0'}"


def _device_under_test():
    coarse_pins = " ".join(f"c{bit}" for bit in range(31, -1, -1))
    fine_pins = " ".join(f"f{bit}" for bit in range(31, -1, -1))
    lines = ["* Device under test",
             f"Xdut clki sclk clk0 {coarse_pins}",
             f"+ {fine_pins}",
             "+ sel early judge mon_early mon_late clkdiv vdd_ip 0 kei_deskew",
             f"Xload clk0 0 sky130_fd_pr__cap_mim_m3_1 W={LOAD_SIDE_UM} L={LOAD_SIDE_UM} MF=1",
             "",
             "* Logic inputs: the synchroniser flops' pins as kit buffer loads"]
    for net in LOGIC_INPUTS:
        lines.append(f"Xin_{net} {net} 0 0 vdd_bench vdd_bench {net}_load sky130_fd_sc_hd__buf_2")
    return lines


def _code_drivers(standin_line=False, standin_fine=False):
    """One kit inverter per code bit, fed by the inverted bridge node NAME_n.

    A stand-in line reads its code bits in select sources that draw no current,
    so the bits of the coarse stand-in (standin_line) and of the fine stand-in
    (standin_fine) are inverted behaviourally: 32 kit inverters driving no load
    cost a fifth of the settling deck's CPU time (80 ns at tt).
    """
    def behavioural(name):
        return (standin_line and name.startswith("c")) or (standin_fine and name.startswith("f"))

    return [f"Bdrv_{name} {name} 0 V={{vdd}}-v({name}_n)" if behavioural(name)
            else f"Xdrv_{name} {name}_n 0 0 vdd_bench vdd_bench {name} {CODE_DRIVER}"
            for name in CODE_BITS]


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------
def deck(stimulus, title, cosim=COSIM, stop=None, start="preset", flags=False, top=TOP,
         standin_line=False, standin_fine=False):
    if start not in STARTS:
        raise ValueError(f"start must be one of {', '.join(STARTS)}, not {start!r}")
    stop = stimulus.stop if stop is None else stop
    track, selftest = STARTS[start]
    lines = [spicetools.deck_preamble(title), f".include {top}", ""]

    lines += ["* Supplies: the IP alone on vdd_ip, so its power is read apart",
              "Vip vdd_ip 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]

    # Smooth clocks: PWL corners would cost a quarter of the run's time points
    lines += ["* Clocks", spicetools.smooth_clock(
        "clki", "clki", stimulus.period, stimulus.duty, stimulus.period,
        supply="vdd_bench", ground="0"), _sclk(stimulus), ""]

    lines += _device_under_test()
    lines += ["Vrst rst_n 0 PWL(0 0 {:.4e} 0 {:.4e} {{vdd}})".format(
        stimulus.release, stimulus.release + 100e-12), _constant("update_en", 1),
        _constant("preset_start", int(start != "calibrate")), _constant("preset_track", track),
        _constant("preset_selftest", selftest)]
    for bit in range(5):
        lines.append(_constant(f"preset_coarse{bit}", (stimulus.preset_coarse >> bit) & 1))
        lines.append(_constant(f"preset_fine{bit}", (stimulus.preset_fine >> bit) & 1))
    lines.append(_constant("preset_sel", stimulus.preset_sel))
    for bit in range(3):
        lines.append(_constant(f"interval{bit}", (stimulus.interval >> bit) & 1))
    lines.append("")

    # The held-code ramp stops the logic with its codes kept. Its clock is gated
    # only at the bridge, so CLKDIV keeps its load and its measured edges.
    clock = "clkdiv"
    if stimulus.hold_time is not None:
        lines += ["* Logic clock, held low from the ramp's hold time",
                  f"Bclk_logic clk_logic 0 V=v(clkdiv)*0.5*(1-tanh((time-"
                  f"{stimulus.hold_time:.6e})/{spicetools.SMOOTH_TAU:.3e}))", ""]
        clock = "clk_logic"

    # The code bridge drives its rails swapped, so that one kit inverter per bit,
    # no larger than the logic's own output stage, restores the polarity at the IP.
    analog_in = " ".join([clock] + INPUT_BITS[1:])
    digital_in = " ".join(f"d_{name}" for name in INPUT_BITS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUT_BITS)
    lines += ["* Logic, compiled by Verilator",
              f"Aadc [{analog_in}]", f"+ [{digital_in}] adc_in",
              f"Alogic [{digital_in}]", f"+ [{digital_out}] logic",
              "Astatus [" + " ".join(f"d_{name}" for name in STATUS_BITS) + "]",
              "+ [" + " ".join(f"a_{name}" for name in STATUS_BITS) + "] dac_status",
              "Acode [" + " ".join(f"d_{name}" for name in CODE_BITS) + "]",
              "+ [" + " ".join(f"{name}_n" for name in CODE_BITS) + "] dac_code",
              ".model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} "
              f"rise_delay={BRIDGE_DELAY:.0e} fall_delay={BRIDGE_DELAY:.0e})",
              f'.model logic d_cosim(simulation="{cosim}" delay={LOGIC_DELAY:.0e})',
              ".model dac_status dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
              f"input_load=1f t_rise={BRIDGE_RAMP:.0e} t_fall={BRIDGE_RAMP:.0e})",
              ".model dac_code dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} "
              f"input_load=1f t_rise={BRIDGE_RAMP:.0e} t_fall={BRIDGE_RAMP:.0e})",
              "",
              "* Code drivers"]
    lines += _code_drivers(standin_line, standin_fine)
    lines.append("")

    coarse_sum = " + ".join(f"v(c{bit}_n)" for bit in range(32))
    fine_sum = " + ".join(f"v(f{bit}_n)" for bit in range(32))
    state_sum = " + ".join(f"{1 << bit}*v(a_state{bit})" for bit in range(4))
    saved = (["sclk", "clk0", "clkdiv", "vip#branch", "sel_n", "a_lock", "a_lol", "a_cal_fail"]
             + [f"c{bit}_n" for bit in range(32)] + [f"f{bit}_n" for bit in range(32)]
             + [f"a_state{bit}" for bit in range(4)])
    if flags:
        saved += ["mon_early", "mon_late", "a_selftest_fail"]
    # The ramp reads the detector's own output on every REF rise, because the EARLY
    # port holds the retimer's sample for eight REF periods.
    if stimulus.hold_time is not None:
        saved += ["xdut.early_raw", "early"]
    # XSPICE drops trtol to 1 for the whole circuit when any A device is present.
    # The bridges carry explicit delays, so the analog default of 7 is restored.
    # Bypass skips the static code drivers and idle line units. Steps of 40 ps or
    # more slow a 3 ns path by up to 80 ps, so the step is capped at 20 ps.
    lines += [".csparam vdd={vdd}", ".control", "set num_threads=1", "set xtrtol=7",
              "option method=trap bypass=1",
              "save " + " ".join(saved),
              f"tran 1n {stop:.4e} 0 {MAX_STEP}",
              "wrdata edges.txt v(sclk) v(clk0) v(clkdiv) vip#branch"]
    # The flags switch at SCLK rate, so they are written before the 1 ns linearize.
    if stimulus.hold_time is not None:
        lines.append("wrdata ramp.txt v(xdut.early_raw) v(early)")
    if flags:
        lines += ["let early_flag = v(mon_early)/vdd", "let late_flag = v(mon_late)/vdd",
                  "let test_flag = v(a_selftest_fail)/vdd",
                  "wrdata flags.txt early_flag late_flag test_flag"]
    lines += ["linearize",
              f"let coarse = 32 - ({coarse_sum})/vdd",
              f"let fine = 32 - ({fine_sum})/vdd",
              f"let state = ({state_sum})/vdd",
              "let sel = 1 - v(sel_n)/vdd", "let lock = v(a_lock)/vdd",
              "let lol = v(a_lol)/vdd", "let cal_fail = v(a_cal_fail)/vdd",
              "wrdata trace.txt " + " ".join(TRACE),
              "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Settling top: delay line and divider as stand-ins
# -----------------------------------------------------------------------------
STANDIN_INSTANCES = {
    "coarse_out VDD VSS coarse_line": "coarse_out VDD VSS coarse_standin",
    "fine_out VDD VSS fine_line": "fine_out VDD VSS fine_standin",
    "sclk_div CLKDIV phase VDD VSS divider": "sclk_div CLKDIV phase VDD VSS divider_standin",
}


def settling_top(path, standins, top=TOP):
    """The analog top with the line and divider instances on their stand-ins."""
    text = pathlib.Path(top).read_text()
    for real, standin in STANDIN_INSTANCES.items():
        if text.count(real + "\n") != 1:
            raise spicetools.SimulationError(f"the top does not hold exactly one '{real}'")
        text = text.replace(real + "\n", standin + "\n")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(standins + "\n" + text)
    return path


# -----------------------------------------------------------------------------
# Fixed codes: the loop's clocks, loads and code drivers, no logic
# -----------------------------------------------------------------------------
FIXED_STOP = 30e-9
FIXED_SETTLE = 15e-9          # CLK0 edges after this count


def fixed_code_deck(title, stimulus, codes, top=TOP, standin_line=False):
    """The closed-loop deck with the logic replaced by constant codes (coarse, fine, sel)."""
    coarse, fine, sel = codes
    lines = [spicetools.deck_preamble(title), f".include {top}", "",
             "Vip vdd_ip 0 {vdd}", "Vbench vdd_bench 0 {vdd}", "",
             "* Clocks", spicetools.smooth_clock(
                 "clki", "clki", stimulus.period, stimulus.duty, stimulus.period,
                 supply="vdd_bench", ground="0"), _sclk(dataclasses.replace(
                     stimulus, step=0.0, hold_time=None, advance=0.0)), ""]
    lines += _device_under_test()
    lines += ["", "* Codes, held"]
    for name in CODE_BITS:
        if name == "sel":
            high = bool(sel)
        else:
            high = int(name[1:]) < (coarse if name.startswith("c") else fine)
        lines.append(f"V{name}_n {name}_n 0 {'0' if high else '{vdd}'}")
    lines += _code_drivers(standin_line, standin_line)
    lines += ["", ".csparam vdd={vdd}", ".control", "set num_threads=1", "set xtrtol=7",
              "option method=trap bypass=1", "save sclk clk0",
              f"tran 1n {FIXED_STOP:.4e} 0 {MAX_STEP}", "wrdata fixed.txt v(sclk) v(clk0)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


FIXED_WAVES = ["sclk", "clk0"]


# -----------------------------------------------------------------------------
# Trace
# -----------------------------------------------------------------------------
def read_trace(folder):
    folder = pathlib.Path(folder)
    edges = spicetools.read_wrdata(folder / "edges.txt", ["sclk", "clk0", "clkdiv", "current"])
    trace = spicetools.read_wrdata(folder / "trace.txt", TRACE)
    for name in ["coarse", "fine", "state"]:
        trace[name] = np.rint(trace[name]).astype(int)
    for name in ["sel", "lock", "lol", "cal_fail"]:
        trace[name] = trace[name] > 0.5
    return edges, trace


def read_ramp(folder):
    """The detector's output (early) and the retimed EARLY port (retimed) at the
    simulator's own time points, written for the held-code ramp and the replay."""
    return spicetools.read_wrdata(pathlib.Path(folder) / "ramp.txt", ["early", "retimed"])


def read_flags(folder):
    """Monitor flags and selftest_fail as booleans at the simulator's own time points."""
    flags = spicetools.read_wrdata(pathlib.Path(folder) / "flags.txt", FLAGS)
    for name in FLAGS:
        flags[name] = flags[name] > 0.5
    return flags


# -----------------------------------------------------------------------------
# Open loop: fixed codes, one coarse step, no logic
# -----------------------------------------------------------------------------

# CLKI runs slowly enough that every edge leaves the line before the next enters,
# with the loop's high time. SCLK runs at the loop's rate only to clock the divider.
# CLKI carries only the edges that are measured: the first settles the path, and
# the last is the first after the code step. The run ends a period and a half
# after it, which holds the slow corner's path at coarse code 4 (2.4 ns).
OPEN_PERIOD = 3e-9
OPEN_FIRST = 3e-9
OPEN_STEP_AFTER = 4           # the code step falls midway after this CLKI rise
OPEN_EDGES = OPEN_STEP_AFTER + 1
OPEN_STOP = OPEN_FIRST + OPEN_PERIOD * (OPEN_EDGES - 1) + 1.5 * OPEN_PERIOD
OPEN_STEP_CODE = 4            # coarse code after the step


def open_loop_times():
    """CLKI rise times and the instant the code bridge starts to switch."""
    rises = OPEN_FIRST + OPEN_PERIOD * np.arange(OPEN_EDGES)
    return rises, float(rises[OPEN_STEP_AFTER - 1] + OPEN_PERIOD / 2)


def open_loop_deck(title, sclk_period, high_time):
    rises, write = open_loop_times()
    duty = high_time / OPEN_PERIOD
    sclk = Stimulus(period=sclk_period, duty=0.5, skew=0.0, step_time=1.0, step=0.0,
                    stop=OPEN_STOP, preset_coarse=0, preset_fine=0)
    lines = [spicetools.deck_preamble(title), f".include {TOP}", "",
             "Vip vdd_ip 0 {vdd}", "Vbench vdd_bench 0 {vdd}", "",
             spicetools.edge_source("clki", "clki", rises, rises + duty * OPEN_PERIOD,
                                    supply="vdd_bench", ground="0"),
             _sclk_source(sclk, "vdd_bench", "0"), ""]
    lines += _device_under_test()
    lines += ["", "* Codes: coarse steps from 0 with the bridge's ramp"]
    ramp = f"PWL(0 {{vdd}} {write:.4e} {{vdd}} {write + BRIDGE_RAMP:.4e} 0)"
    for name in CODE_BITS:
        stepped = name.startswith("c") and int(name[1:]) < OPEN_STEP_CODE
        lines.append(f"V{name}_n {name}_n 0 {ramp if stepped else '{vdd}'}")
    lines += _code_drivers()
    lines += ["", ".control", "set num_threads=1", "option method=trap bypass=1",
              "save clki clk0 sclk clkdiv c0 xdut.ckm xdut.dclk0",
              f"tran 10p {OPEN_STOP:.4e}",
              "wrdata open_loop.txt v(clki) v(clk0) v(sclk) v(clkdiv) v(c0) v(xdut.ckm) "
              "v(xdut.dclk0)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


OPEN_WAVES = ["clki", "clk0", "sclk", "clkdiv", "c0", "ckm", "dclk0"]

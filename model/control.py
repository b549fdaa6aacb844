# -----------------------------------------------------------------------------
# control.py    cycle-exact twin of deskew_ctrl
# -----------------------------------------------------------------------------

import dataclasses
import enum


class State(enum.IntEnum):
    IDLE = 0
    SETTLE = 1
    JUDGE = 2
    CSAR = 3
    CZERO = 4
    CWALK = 5
    FSAR = 6
    TRACK = 7
    LOCKED = 8
    REACQ = 9
    SELFTEST = 10
    KSEARCH = 11


class Walk(enum.IntEnum):
    CLEAR = 0
    FIRST = 1
    MOVE = 2


class Test(enum.IntEnum):
    MOVE = 0
    TRIP = 1
    CLEAR = 2
    DIRECTION = 3


# Register map
CTRL = 0
STATUS = 1
COARSE = 2
FINE = 3
CARRY_K = 4
INTERVAL = 5
MON_PERSIST = 6
PRESET_COARSE = 7
PRESET_FINE = 8
PRESET_SEL = 9
CHECKS = 10

# CTRL bits
CTRL_START = 0x01
CTRL_PRESET = 0x02
CTRL_TRACK = 0x04
CTRL_SELFTEST = 0x08

# CHECKS bits
CHECKS_K_KEPT = 0x01
CHECKS_TEST_RUNNING = 0x02
CHECKS_TEST_DONE = 0x04

RESET_REGISTERS = {
    CTRL:          0x00,
    CARRY_K:       14,
    INTERVAL:      3,
    MON_PERSIST:   0x64,
    PRESET_COARSE: 16,
    PRESET_FINE:   0,
    PRESET_SEL:    0,
}
WRITE_MASKS = {
    CTRL:          0x0F,
    CARRY_K:       0x1F,
    INTERVAL:      0x07,
    MON_PERSIST:   0xFF,
    PRESET_COARSE: 0x1F,
    PRESET_FINE:   0x1F,
    PRESET_SEL:    0x01,
}

SETTLE_CYCLES = 4
RESET_SYNC_EDGES = 2
WALK_LIMIT = 4
WALK_STEP = 2
AGE_MAX = 7
CARRY_HIGH = 28
CARRY_LOW = 3
TEST_TOP = 27
TEST_STEP = 4
TEST_HALF = 2
CODE_MAX = 31
K_MIN = 1
K_MAX = 24
K_BELOW = 3
K_ABOVE = 4
K_SPLIT = 15
INTERVAL_MIN = 3
UP = 1
DOWN = -1


@dataclasses.dataclass(frozen=True)
class CtrlInputs:
    rst_n: int = 1
    update_en: int = 1
    early: int = 0
    judge: int = 0
    mon_early: int = 0
    mon_late: int = 0
    reg_addr: int = 0
    reg_wdata: int = 0
    reg_write: int = 0


@dataclasses.dataclass(frozen=True)
class CtrlOutputs:
    coarse_code: int
    fine_code: int
    sel: int
    lock: int
    lol: int
    cal_fail: int
    selftest_fail: int
    reg_rdata: int
    state: State

    @property
    def coarse(self):
        return (1 << self.coarse_code) - 1

    @property
    def fine(self):
        return (1 << self.fine_code) - 1


def clamp(code):
    return min(max(code, 0), CODE_MAX)


def thermometer(code):
    return (1 << code) - 1


def written_value(address, data):
    """Value stored by a register write: masked, and held to the legal range.

    An interval below 3 would decide on a stale sample at the longest codes at ss,
    so 0, 1 and 2 are held at 3.
    """
    if address == CARRY_K:
        return min(max(data, K_MIN), K_MAX)
    value = data & WRITE_MASKS[address]
    if address == INTERVAL:
        value = max(value, INTERVAL_MIN)
    if address == MON_PERSIST:
        window = max(value >> 4, 1)
        hits = min(max(value & 0x0F, 1), window)
        value = (window << 4) | hits
    return value


def cold_start_bound(interval=3):
    """Most CLKDIV edges that a cold start spends in each state before lock.

    A second pass and a bottom-of-range rerun exclude each other, and a miss in
    the rerun goes straight to the fine SAR, so two coarse SARs and two code-0
    trials at most, one coarse walk, and one fine SAR plus the first bit of
    another. Lock detect allows five moves, two beyond a clean lock, for the
    mismatch of a carry. The release edges count when the start is written
    during the reset release.
    """
    return {
        State.SETTLE:   SETTLE_CYCLES,
        State.JUDGE:    3 * interval,
        State.CSAR:     2 * 5 * interval,
        State.CZERO:    2 * interval,
        State.CWALK:    (WALK_LIMIT + 1) * interval,
        State.FSAR:     6 * interval,
        State.KSEARCH:  3 * interval,
        State.TRACK:    5 * 2 * interval,
        State.IDLE:     RESET_SYNC_EDGES,
    }


# -----------------------------------------------------------------------------
# Controller
# -----------------------------------------------------------------------------

class DeskewCtrl:
    """One call of step() is one rising edge of CLKDIV."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.registers = dict(RESET_REGISTERS)
        self.held_start = 0
        self.released = 0
        self._reset_sequencer()

    def _reset_sequencer(self):
        self.early_s = self.judge_s = 0
        self.mon_early_s = self.mon_late_s = 0
        self.update_meta = self.upd_s = 0

        self.state = State.IDLE
        self.coarse_code = self.fine_code = self.sel = 0
        self.lock = self.lol = self.cal_fail = self.selftest_fail = 0
        self.first_lock = 0
        self.mon_armed = 0
        self.test_armed = 0
        self.test_done = 0
        self.test_coarse = 0
        self.k_kept = 0
        self.measure_k = 0
        self.trip = 0
        self.age = 0

        self.sar_bit = 0
        self.sar_result = 0
        self.second_pass = 0
        self.rerun = 0
        self.judge_count = self.judge_ones = 0
        self.previous_vote = None
        self.previous_move = None
        self.reversals = 0
        self.walk = Walk.CLEAR
        self.walk_up = 0
        self.walk_moves = 0
        self.test = Test.MOVE
        self.test_down = 0
        self.history = 0
        self.k_lower = 0
        self.k_base = 0
        self.k_fine = 0

    def load(self, coarse_code, fine_code, sel, locked, update_en=1):
        """Start in tracking at given codes, as a replay of a run caught at that point."""
        self.reset()
        self.released = RESET_SYNC_EDGES
        self.coarse_code, self.fine_code, self.sel = coarse_code, fine_code, sel
        self.state = State.LOCKED if locked else State.TRACK
        self.lock = self.first_lock = self.mon_armed = int(bool(locked))
        self.registers[CTRL] = CTRL_START
        self.update_meta = self.upd_s = update_en

    # Register block
    @property
    def interval(self):
        """INTERVAL as used, held at 3 or more like the register's writes."""
        return max(self.registers[INTERVAL], INTERVAL_MIN)

    def read(self, address):
        if address == STATUS:
            return (self.lock | self.lol << 1 | self.cal_fail << 2 | self.selftest_fail << 3
                    | int(self.state) << 4)
        if address == COARSE:
            return self.coarse_code
        if address == FINE:
            return self.fine_code
        if address == INTERVAL:
            return self.interval
        if address == CHECKS:
            return (self.k_kept * CHECKS_K_KEPT
                    | int(self.state == State.SELFTEST) * CHECKS_TEST_RUNNING
                    | self.test_done * CHECKS_TEST_DONE)
        return self.registers.get(address, 0)

    def outputs(self, reg_addr=0):
        return CtrlOutputs(self.coarse_code, self.fine_code, self.sel, self.lock, self.lol,
                           self.cal_fail, self.selftest_fail, self.read(reg_addr), self.state)

    # Clock edge
    def step(self, inputs):
        if not inputs.rst_n:
            self.reset()
            return self.outputs(inputs.reg_addr)

        running = self.released == RESET_SYNC_EDGES
        ctrl_write = inputs.reg_write and inputs.reg_addr == CTRL

        # The sequencer stays in reset for two edges after the release.
        if running:
            testing = self.state == State.SELFTEST
            self.history_kept = False
            cleared = self._sequence()
            if not self.history_kept:
                self.history = 0

            # A CTRL write, or one held over the release, overrides the sequencer.
            if ctrl_write:
                cleared = self._start(inputs.reg_wdata, testing) or cleared
            elif self.held_start:
                cleared = self._start(self.registers[CTRL], testing) or cleared

            self.age = 0 if cleared else min(self.age + 1, AGE_MAX)

            # Synchronisers
            self.early_s = inputs.early
            self.judge_s = inputs.judge
            self.mon_early_s = inputs.mon_early
            self.mon_late_s = inputs.mon_late
            self.upd_s, self.update_meta = self.update_meta, inputs.update_en

        # Register block, reset by rst_n alone
        if ctrl_write:
            self.held_start = int(not running and bool(inputs.reg_wdata & CTRL_START))
        elif running:
            self.held_start = 0
        if inputs.reg_write and inputs.reg_addr in WRITE_MASKS:
            self.registers[inputs.reg_addr] = written_value(inputs.reg_addr, inputs.reg_wdata)
        self.released = min(self.released + 1, RESET_SYNC_EDGES)

        return self.outputs(inputs.reg_addr)

    def _start(self, data, testing=False):
        """A CTRL write. A stop keeps the codes, and a stop during the self-test
        (testing) those of the test's entry."""
        self.lock = 0
        self.history = 0
        if not data & CTRL_START:
            if testing:
                self.coarse_code = self._test_entry()
            self.state = State.IDLE
            return False
        self.cal_fail = self.selftest_fail = self.lol = self.first_lock = self.mon_armed = 0
        self.test_armed = self.test_done = self.k_kept = self.measure_k = 0
        if data & CTRL_PRESET:
            self.coarse_code = self.registers[PRESET_COARSE]
            self.fine_code = self.registers[PRESET_FINE]
            self.sel = self.registers[PRESET_SEL]
            if data & CTRL_SELFTEST:
                self.state = State.SELFTEST
                self.test = Test.MOVE
            elif data & CTRL_TRACK:
                self._enter_track()
            else:
                self.state = State.REACQ
                self.walk = Walk.CLEAR
        else:
            self.state = State.SETTLE
            self.coarse_code = self.fine_code = self.sel = 0
            self.test_armed = 1
        return True

    @property
    def coarse_allowed(self):
        """After the first lock every coarse or SEL change waits for update_en."""
        return not self.first_lock or self.upd_s

    # -------------------------------------------------------------------------
    # Sequencer
    # -------------------------------------------------------------------------

    def _sequence(self):
        """Acts on one edge. Returns True when the age counter is cleared."""
        decide = self.age >= self.interval - 1
        state = self.state
        tripped, self.trip = self.trip, 0

        if state == State.SETTLE:
            return self._settle()

        if state in (State.TRACK, State.LOCKED):
            return self._track(decide, tripped)

        if state == State.REACQ:
            return self._reacquire(decide and self.coarse_allowed)

        if state == State.SELFTEST:
            return self._self_test(decide)

        if state == State.FSAR:
            return self._fine_sar(decide)

        if state == State.IDLE or not (decide and self.coarse_allowed):
            return False

        if state == State.JUDGE:
            if self.judge_count == 2:
                ones = self.judge_ones + self.judge_s
                self.sel = 0 if ones >= 2 else 1
                self.second_pass = 0
                self.rerun = 0
                self.measure_k = 1
                self._enter_csar()
            else:
                self.judge_count += 1
                self.judge_ones += self.judge_s

        elif state == State.CSAR:
            result = self._kept_bit()
            if self.sar_bit > 0:
                self.sar_bit -= 1
                self.coarse_code = result | (1 << self.sar_bit)
            elif result == CODE_MAX:
                self._missed()
            elif result == 0:
                self.state = State.CZERO
                self.coarse_code = 0
            else:
                self.coarse_code = result
                self._enter_fsar()

        elif state == State.CZERO:
            if self.early_s:
                self._enter_fsar()
            else:
                self._missed()

        elif state == State.CWALK:
            self._coarse_walk()

        elif state == State.KSEARCH:
            self._k_search()

        return True

    def _settle(self):
        # Codes left from tracking are held until a coarse change is allowed.
        if self.coarse_code or self.fine_code or self.sel:
            if self.coarse_allowed:
                self.coarse_code = self.fine_code = self.sel = 0
                return True
            return False
        if self.age >= SETTLE_CYCLES - 1:
            self.state = State.JUDGE
            self.judge_count = self.judge_ones = 0
            return True
        return False

    def _fine_sar(self, decide):
        kept = self.sar_result | (1 << self.sar_bit) if self.early_s else self.sar_result
        last = self.sar_bit == 0
        if self.measure_k:
            # A calibration at coarse 0 whose first fine trial reads late ends below
            # fine 16, where the search has no neighbour, so it reruns at once.
            low = self.sar_bit == 4 and not self.early_s and not self.second_pass
        else:
            low = last and kept <= CARRY_LOW
        bottom = self.coarse_code == 0 and low and not self.rerun
        searched = last and self.measure_k and self._k_neighbour(kept) is not None
        if not decide or ((bottom or searched) and not self.coarse_allowed):
            return False

        result = self._kept_bit()
        if bottom:
            # No room to track down at coarse 0, so the other SEL is tried once.
            self.sel ^= 1
            self.rerun = 1
            self.measure_k = 1
            self._enter_csar()
        elif self.sar_bit > 0:
            self.sar_bit -= 1
            self.fine_code = result | (1 << self.sar_bit)
        elif searched:
            self.fine_code = result
            self._enter_k_search()
        else:
            self.fine_code = result
            self.k_kept |= self.measure_k
            self._enter_track()
        return True

    def _kept_bit(self):
        if self.early_s:
            self.sar_result |= 1 << self.sar_bit
        return self.sar_result

    def _missed(self):
        """A SAR that found no crossing: SEL is inverted once, then the coarse walk.

        A miss in the bottom-of-range rerun goes back to the first SEL, whose
        crossing lay at coarse 0, and runs the fine SAR there.
        """
        if self.second_pass:
            self.sel ^= 1
            self.state = State.CWALK
            self.coarse_code = self.fine_code = 0
            self.walk_moves = 0
        elif self.rerun:
            self.sel ^= 1
            self.second_pass = 1
            self.coarse_code = 0
            self._enter_fsar()
        else:
            self.sel ^= 1
            self.second_pass = 1
            self._enter_csar()

    def _coarse_walk(self):
        """First SEL up from coarse 0 in steps of two codes, then the fine SAR.

        A line several periods long can make every trial of both SARs read alike.
        The fine range spans about two coarse units, so the fine SAR at the last
        early code ends at the crossing or within a step of it, and tracking
        takes up the rest.
        """
        if self.early_s and self.walk_moves < WALK_LIMIT:
            self.coarse_code += WALK_STEP
            self.walk_moves += 1
        elif self.early_s or self.coarse_code == 0:
            self._fail()
        else:
            self.coarse_code -= WALK_STEP
            self._enter_fsar()

    def _fail(self):
        self.cal_fail = 1
        self.state = State.IDLE

    # State entries, each writing its first codes on the entering edge
    def _enter_csar(self):
        self.state = State.CSAR
        self.sar_bit, self.sar_result = 4, 0
        self.coarse_code, self.fine_code = 16, 0

    def _enter_fsar(self):
        self.state = State.FSAR
        self.sar_bit, self.sar_result = 4, 0
        self.fine_code = 16

    def _enter_track(self):
        self.state = State.TRACK
        self.previous_vote = None
        self.previous_move = None
        self.reversals = 0

    # -------------------------------------------------------------------------
    # Carry size search
    # -------------------------------------------------------------------------

    def _k_neighbour(self, fine):
        """Neighbour coarse code whose crossing lies nearer the middle of the fine range."""
        if fine <= K_SPLIT and self.coarse_code > 0:
            return -1
        if fine > K_SPLIT and self.coarse_code < CODE_MAX:
            return 1
        return None

    def _k_trial(self, offset):
        return clamp(self.k_base + offset)

    def _enter_k_search(self):
        # The window is searched upward in fine code at either neighbour: below
        # it holds K from the register's K - 3 up, above from K + 4 down.
        carry_k = self.registers[CARRY_K]
        self.k_fine = self.fine_code
        self.k_lower = int(self._k_neighbour(self.fine_code) < 0)
        if self.k_lower:
            self.k_base = self.fine_code + carry_k - K_BELOW
            self.coarse_code -= 1
        else:
            self.k_base = self.fine_code - carry_k - K_ABOVE
            self.coarse_code += 1
        self.state = State.KSEARCH
        self.sar_bit, self.sar_result = 2, 0
        self.fine_code = self._k_trial(1 << 2)

    def _k_search(self):
        result = self._kept_bit()
        if self.sar_bit > 0:
            self.sar_bit -= 1
            self.fine_code = self._k_trial(result | (1 << self.sar_bit))
            return
        crossing = self.k_base + result
        if 0 < result < 7 and 1 <= crossing <= CODE_MAX - 1:
            measured = crossing - self.k_fine if self.k_lower else self.k_fine - crossing
            self.registers[CARRY_K] = min(max(measured, K_MIN), K_MAX)
            self.k_kept = 0
        else:
            self.k_kept = 1
        self.coarse_code += 1 if self.k_lower else -1
        self.fine_code = self.k_fine
        self._enter_track()

    # -------------------------------------------------------------------------
    # Tracking, carry and monitor
    # -------------------------------------------------------------------------

    def _track(self, decide, tripped):
        if self.mon_armed:
            # Once armed, the monitor acts in TRACK as in LOCKED. The trip decision
            # is registered and acted on one edge later.
            shifted = self._shift_history()
            self.trip = int(bin(shifted).count("1") >= (self.registers[MON_PERSIST] & 0x0F))
            if tripped:
                self._lose_lock()
                return True
            self.history = shifted
            self.history_kept = True

        if not decide:
            return False

        vote = UP if self.early_s else DOWN
        if self.previous_vote != vote:
            self.previous_vote = vote
            return True

        if (vote == UP and self.fine_code == CODE_MAX and self.coarse_code == CODE_MAX
                or vote == DOWN and self.fine_code == 0 and self.coarse_code == 0):
            self.lock, self.lol = 0, 1
            self.state = State.SETTLE
            return True

        self.previous_vote = None
        self._move(vote)

        reversal = self.previous_move is not None and vote != self.previous_move
        self.previous_move = vote
        if self.state == State.TRACK and reversal:
            if not self.reversals:
                self.reversals = 1
            else:
                # The monitor is armed at every lock.
                self.state = State.LOCKED
                self.lock = self.first_lock = self.mon_armed = 1
                self.lol = 0
                if self.test_armed:
                    self.test_armed = 0
                    self.state = State.SELFTEST
                    self.test = Test.MOVE
        return True

    def _lose_lock(self):
        self.lol, self.lock = 1, 0
        self.state = State.REACQ
        self.walk = Walk.CLEAR

    def _move(self, direction):
        moved = self.fine_code + direction
        carry_k = self.registers[CARRY_K]
        if moved >= CARRY_HIGH and self.coarse_code < CODE_MAX and self.coarse_allowed:
            self.coarse_code += 1
            moved -= carry_k
        elif moved <= CARRY_LOW and self.coarse_code > 0 and self.coarse_allowed:
            self.coarse_code -= 1
            moved += carry_k
        self.fine_code = clamp(moved)

    def _shift_history(self):
        window = self.registers[MON_PERSIST] >> 4
        flag = self.mon_early_s | self.mon_late_s
        return ((self.history << 1) | flag) & thermometer(window)

    # -------------------------------------------------------------------------
    # Self-test
    # -------------------------------------------------------------------------

    def _self_test(self, decide):
        """One edge of the self-test: each phase moves the coarse code to its place
        from the code of the test's entry once update_en allows, and checks the flags
        that the code before it set."""
        ready, missed, code = self._test_step(decide)
        if not ready:
            return False
        if missed:
            self.selftest_fail = 1
        if self.test == Test.MOVE:
            self.test_coarse = self.coarse_code
            self.test_down = int(self.coarse_code > TEST_TOP)
            self.test = Test.DIRECTION
        elif self.test == Test.DIRECTION:
            self.test = Test.TRIP
        elif self.test == Test.TRIP:
            self.test = Test.CLEAR
        else:
            # The test ends in tracking with lock low at the codes of its entry, so
            # lock rises again only after two reversals, and a failed test leaves
            # the monitor disarmed until that lock.
            if self.selftest_fail:
                self.mon_armed = 0
            self.test_done = 1
            self.lock = 0
            self._enter_track()
        self.coarse_code = code
        return True

    def _test_step(self, decide):
        """(ready, missed, coarse code) of the self-test's phase.

        The half step names its flag (up makes CLK0 late). The whole step can come
        near half a period at ss, where either flag may trip, so either counts. The
        last decision moves nothing, so it does not wait for update_en.
        """
        flagged = self.mon_early_s | self.mon_late_s
        entry = self._test_entry()
        if self.test == Test.MOVE:
            sign = -1 if self.coarse_code > TEST_TOP else 1
            return self.upd_s, False, entry + sign * TEST_HALF
        sign = -1 if self.test_down else 1
        if self.test == Test.DIRECTION:
            expected = self.mon_early_s if self.test_down else self.mon_late_s
            return decide and self.upd_s, not expected, entry + sign * TEST_STEP
        if self.test == Test.TRIP:
            return decide and self.upd_s, not flagged, entry
        return decide, bool(flagged), entry

    def _test_entry(self):
        """Coarse code at the self-test's entry, saved with its first move."""
        return self.coarse_code if self.test == Test.MOVE else self.test_coarse

    # -------------------------------------------------------------------------
    # Reacquisition walk
    # -------------------------------------------------------------------------

    def _reacquire(self, ready):
        if self.walk == Walk.CLEAR:
            self.fine_code = 0
            self.walk = Walk.FIRST
            self.walk_moves = 0
            return True

        if not ready:
            return False

        if self.walk == Walk.FIRST:
            self.walk_up = self.early_s
        continuing = self.walk == Walk.FIRST or self.walk_up == self.early_s
        self.walk = Walk.MOVE

        if not continuing:
            if self.walk_up:
                self.coarse_code -= 1
            self.measure_k = 0
            self._enter_fsar()
            return True

        target = self.coarse_code + (UP if self.early_s else DOWN)
        if self.walk_moves == WALK_LIMIT or not 0 <= target <= CODE_MAX:
            self.lock = 0
            self.state = State.SETTLE
            self.coarse_code = self.fine_code = self.sel = 0
        else:
            self.coarse_code = target
            self.walk_moves += 1
        return True

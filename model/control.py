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


class Walk(enum.IntEnum):
    CLEAR = 0
    FIRST = 1
    MOVE = 2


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
    CTRL:          0x03,
    CARRY_K:       0x1F,
    INTERVAL:      0x07,
    MON_PERSIST:   0xFF,
    PRESET_COARSE: 0x1F,
    PRESET_FINE:   0x1F,
    PRESET_SEL:    0x01,
}

SETTLE_CYCLES = 4
WALK_LIMIT = 12
AGE_MAX = 7
CARRY_HIGH = 28
CARRY_LOW = 3
CODE_MAX = 31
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


# -----------------------------------------------------------------------------
# Controller
# -----------------------------------------------------------------------------

class DeskewCtrl:
    """One call of step() is one rising edge of CLKDIV."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.registers = dict(RESET_REGISTERS)

        self.early_s = self.judge_s = 0
        self.mon_early_s = self.mon_late_s = 0
        self.update_meta = self.upd_s = 0

        self.state = State.IDLE
        self.coarse_code = self.fine_code = self.sel = 0
        self.lock = self.lol = self.cal_fail = 0
        self.first_lock = 0
        self.age = 0

        self.sar_bit = 0
        self.sar_result = 0
        self.second_pass = 0
        self.judge_count = self.judge_ones = 0
        self.previous_vote = None
        self.previous_move = None
        self.reversals = 0
        self.walk = Walk.CLEAR
        self.walk_up = 0
        self.walk_moves = 0
        self.history = 0

    def load(self, coarse_code, fine_code, sel, locked, update_en=1):
        """Start in tracking at given codes, as a replay of a run caught at that point."""
        self.reset()
        self.coarse_code, self.fine_code, self.sel = coarse_code, fine_code, sel
        self.state = State.LOCKED if locked else State.TRACK
        self.lock = self.first_lock = int(bool(locked))
        self.registers[CTRL] = 0x01
        self.update_meta = self.upd_s = update_en

    # Register block
    @property
    def interval(self):
        return self.registers[INTERVAL] or 1

    def read(self, address):
        if address == STATUS:
            return (self.lock | self.lol << 1 | self.cal_fail << 2 | 0 << 3
                    | int(self.state) << 4)
        if address == COARSE:
            return self.coarse_code
        if address == FINE:
            return self.fine_code
        if address == INTERVAL:
            return self.interval
        return self.registers.get(address, 0)

    def outputs(self, reg_addr=0):
        return CtrlOutputs(self.coarse_code, self.fine_code, self.sel, self.lock, self.lol,
                           self.cal_fail, 0, self.read(reg_addr), self.state)

    # Clock edge
    def step(self, inputs):
        if not inputs.rst_n:
            self.reset()
            return self.outputs(inputs.reg_addr)

        cleared = self._sequence()

        # A CTRL write overrides whatever the sequencer did on this edge.
        if inputs.reg_write and inputs.reg_addr == CTRL:
            cleared = self._start(inputs.reg_wdata) or cleared
        if inputs.reg_write and inputs.reg_addr in WRITE_MASKS:
            self.registers[inputs.reg_addr] = inputs.reg_wdata & WRITE_MASKS[inputs.reg_addr]

        self.age = 0 if cleared else min(self.age + 1, AGE_MAX)
        if self.state != State.LOCKED:
            self.history = 0

        # Synchronisers
        self.early_s = inputs.early
        self.judge_s = inputs.judge
        self.mon_early_s = inputs.mon_early
        self.mon_late_s = inputs.mon_late
        self.upd_s, self.update_meta = self.update_meta, inputs.update_en

        return self.outputs(inputs.reg_addr)

    def _start(self, data):
        self.lock = 0
        self.history = 0
        if not data & 0x01:
            self.state = State.IDLE
            return False
        self.cal_fail = self.lol = self.first_lock = 0
        if data & 0x02:
            self.coarse_code = self.registers[PRESET_COARSE]
            self.fine_code = self.registers[PRESET_FINE]
            self.sel = self.registers[PRESET_SEL]
            self.state = State.REACQ
            self.walk = Walk.CLEAR
        else:
            self._enter_settle()
        return True

    # -------------------------------------------------------------------------
    # Sequencer
    # -------------------------------------------------------------------------

    def _sequence(self):
        """Acts on one edge. Returns True when the age counter is cleared."""
        decide = self.age >= self.interval - 1
        state = self.state

        if state == State.SETTLE:
            if self.age >= SETTLE_CYCLES - 1:
                self.state = State.JUDGE
                self.judge_count = self.judge_ones = 0
                return True
            return False

        if state in (State.TRACK, State.LOCKED):
            return self._track(decide)

        if state == State.REACQ:
            return self._reacquire(decide)

        if not decide or state == State.IDLE:
            return False

        if state == State.JUDGE:
            if self.judge_count == 2:
                ones = self.judge_ones + self.judge_s
                self.sel = 0 if ones >= 2 else 1
                self.second_pass = 0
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
                self.state = State.CWALK
                self.coarse_code = 0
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
                self._late_at_zero()

        elif state == State.CWALK:
            if self.early_s:
                if self.coarse_code < CODE_MAX:
                    self.coarse_code += 1
                else:
                    self._fail()
            elif self.coarse_code > 0:
                self.coarse_code -= 1
                self._enter_fsar()
            else:
                self._late_at_zero()

        elif state == State.FSAR:
            result = self._kept_bit()
            if self.sar_bit > 0:
                self.sar_bit -= 1
                self.fine_code = result | (1 << self.sar_bit)
            else:
                self.fine_code = result
                self.state = State.TRACK
                self.previous_vote = None
                self.previous_move = None
                self.reversals = 0

        return True

    def _kept_bit(self):
        if self.early_s:
            self.sar_result |= 1 << self.sar_bit
        return self.sar_result

    def _late_at_zero(self):
        if self.second_pass:
            self._fail()
        else:
            self.sel ^= 1
            self.second_pass = 1
            self._enter_csar()

    def _fail(self):
        self.cal_fail = 1
        self.state = State.IDLE

    # State entries, each writing its first codes on the entering edge
    def _enter_settle(self):
        self.state = State.SETTLE
        self.coarse_code = self.fine_code = self.sel = 0
        self.lock = self.first_lock = 0

    def _enter_csar(self):
        self.state = State.CSAR
        self.sar_bit, self.sar_result = 4, 0
        self.coarse_code, self.fine_code = 16, 0

    def _enter_fsar(self):
        self.state = State.FSAR
        self.sar_bit, self.sar_result = 4, 0
        self.fine_code = 16

    # -------------------------------------------------------------------------
    # Tracking, carry and monitor
    # -------------------------------------------------------------------------

    def _track(self, decide):
        if self.state == State.LOCKED and self.first_lock and self._monitor_trips():
            self.lol, self.lock = 1, 0
            self.history = 0
            self.state = State.REACQ
            self.walk = Walk.CLEAR
            return True

        if not decide:
            return False

        vote = UP if self.early_s else DOWN
        if self.previous_vote != vote:
            self.previous_vote = vote
            return True

        if (vote == UP and self.fine_code == CODE_MAX and self.coarse_code == CODE_MAX
                or vote == DOWN and self.fine_code == 0 and self.coarse_code == 0):
            self.history = 0
            self._enter_settle()
            return True

        self.previous_vote = None
        self._move(vote)

        reversal = self.previous_move is not None and vote != self.previous_move
        self.previous_move = vote
        if self.state == State.TRACK and reversal:
            self.reversals += 1
            if self.reversals == 2:
                self.state = State.LOCKED
                self.lock = self.first_lock = 1
                self.lol = 0
        return True

    def _move(self, direction):
        moved = self.fine_code + direction
        carry_allowed = not self.first_lock or self.upd_s
        carry_k = self.registers[CARRY_K]
        if moved >= CARRY_HIGH and self.coarse_code < CODE_MAX and carry_allowed:
            self.coarse_code += 1
            moved -= carry_k
        elif moved <= CARRY_LOW and self.coarse_code > 0 and carry_allowed:
            self.coarse_code -= 1
            moved += carry_k
        self.fine_code = clamp(moved)

    def _monitor_trips(self):
        persist = self.registers[MON_PERSIST]
        hits, window = persist & 0x0F, persist >> 4
        flag = self.mon_early_s | self.mon_late_s
        self.history = ((self.history << 1) | flag) & thermometer(window)
        return bin(self.history).count("1") >= hits

    # -------------------------------------------------------------------------
    # Reacquisition walk
    # -------------------------------------------------------------------------

    def _reacquire(self, decide):
        if self.walk == Walk.CLEAR:
            self.fine_code = 0
            self.walk = Walk.FIRST
            self.walk_moves = 0
            return True

        if not decide or (self.first_lock and not self.upd_s):
            return False

        if self.walk == Walk.FIRST:
            self.walk_up = self.early_s
        continuing = self.walk == Walk.FIRST or self.walk_up == self.early_s
        self.walk = Walk.MOVE

        if not continuing:
            if self.walk_up:
                self.coarse_code -= 1
            self._enter_fsar()
            return True

        target = self.coarse_code + (UP if self.early_s else DOWN)
        if self.walk_moves == WALK_LIMIT or not 0 <= target <= CODE_MAX:
            self._enter_settle()
        else:
            self.coarse_code = target
            self.walk_moves += 1
        return True

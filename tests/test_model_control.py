# -----------------------------------------------------------------------------
# test_model_control.py    controller twin against scripted inputs
# -----------------------------------------------------------------------------

import pytest

from model import control
from model.control import CtrlInputs, DeskewCtrl, State


def started(preset=False, **registers):
    ctrl = DeskewCtrl()
    ctrl.step(CtrlInputs(rst_n=0))
    for _ in range(control.RESET_SYNC_EDGES):
        ctrl.step(CtrlInputs())
    for address, data in registers.items():
        ctrl.step(CtrlInputs(reg_addr=getattr(control, address), reg_wdata=data, reg_write=1))
    ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x03 if preset else 0x01,
                         reg_write=1))
    return ctrl


def plant(needed_ps, unit_ps=100.0, step_ps=10.0, judge=1):
    """Ideal line and detector: early while the codes add no more than needed_ps."""
    def inputs(out, **extra):
        delay = out.coarse_code * unit_ps + out.fine_code * step_ps
        return CtrlInputs(early=int(delay <= needed_ps), judge=judge, **extra)
    return inputs


def run(ctrl, inputs, edges, until=None):
    out = ctrl.outputs()
    trace = []
    for _ in range(edges):
        out = ctrl.step(inputs(out))
        trace.append(out)
        if until and until(out):
            break
    return trace


def first(trace, state):
    return next(index for index, out in enumerate(trace) if out.state == state)


# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------

def test_reset_values_read_back():
    ctrl = DeskewCtrl()
    ctrl.step(CtrlInputs(rst_n=0))
    expected = {0: 0x00, 1: 0x00, 2: 0, 3: 0, 4: 14, 5: 3, 6: 0x64, 7: 16, 8: 0, 9: 0}
    assert {address: ctrl.read(address) for address in expected} == expected
    assert ctrl.read(12) == 0


def test_register_writes_are_masked_and_interval_zero_reads_three():
    ctrl = DeskewCtrl()
    for address, data in ((4, 0x13), (5, 0x08), (7, 0xE5), (9, 0xFE)):
        ctrl.step(CtrlInputs(reg_addr=address, reg_wdata=data, reg_write=1))
    assert [ctrl.read(address) for address in (4, 5, 7, 9)] == [19, 3, 5, 0]


@pytest.mark.parametrize("data, stored", [(0, 3), (1, 3), (2, 3), (3, 3), (4, 4), (7, 7),
                                          (0x09, 3), (0xFF, 7)])
def test_interval_writes_below_three_are_held_at_three(data, stored):
    """At coarse 31 and fine 31 the decision path is 10.23 ns at ss, so an interval
    of 2 would decide on a stale sample."""
    ctrl = DeskewCtrl()
    ctrl.step(CtrlInputs(reg_addr=control.INTERVAL, reg_wdata=data, reg_write=1))
    assert ctrl.read(control.INTERVAL) == stored and ctrl.interval == stored


def test_interval_set_below_three_directly_is_used_as_three():
    ctrl = DeskewCtrl()
    ctrl.registers[control.INTERVAL] = 2
    assert ctrl.interval == 3 and ctrl.read(control.INTERVAL) == 3
    for address in (1, 10):
        ctrl.step(CtrlInputs(reg_addr=address, reg_wdata=0xFF, reg_write=1))
        assert ctrl.read(address) == 0


@pytest.mark.parametrize("data, stored", [(0, 1), (1, 1), (24, 24), (25, 24), (0x20, 24),
                                          (0xFF, 24), (16, 16)])
def test_carry_size_writes_are_held_to_1_through_24(data, stored):
    ctrl = DeskewCtrl()
    ctrl.step(CtrlInputs(reg_addr=control.CARRY_K, reg_wdata=data, reg_write=1))
    assert ctrl.read(control.CARRY_K) == stored


@pytest.mark.parametrize("data, stored", [(0x60, 0x61), (0x00, 0x11), (0xF0, 0xF1),
                                          (0x64, 0x64), (0x31, 0x31), (0x12, 0x11),
                                          (0x28, 0x22), (0x05, 0x11), (0x6F, 0x66),
                                          (0xFF, 0xFF)])
def test_monitor_persist_is_held_to_hits_within_the_window(data, stored):
    ctrl = DeskewCtrl()
    ctrl.step(CtrlInputs(reg_addr=control.MON_PERSIST, reg_wdata=data, reg_write=1))
    assert ctrl.read(control.MON_PERSIST) == stored


def test_status_holds_flags_and_state():
    ctrl = started()
    assert ctrl.read(control.STATUS) == int(State.SETTLE) << 4
    ctrl.cal_fail, ctrl.lol = 1, 1
    assert ctrl.read(control.STATUS) == (int(State.SETTLE) << 4) | 0b0110


def test_disable_returns_to_idle_and_keeps_codes():
    ctrl = started()
    run(ctrl, plant(930.0), 40)
    coarse, fine = ctrl.coarse_code, ctrl.fine_code
    out = ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x00, reg_write=1))
    assert out.state == State.IDLE and (out.coarse_code, out.fine_code) == (coarse, fine)
    assert out.lock == 0


def test_thermometer_outputs():
    out = control.CtrlOutputs(9, 3, 0, 0, 0, 0, 0, 0, State.CSAR)
    assert out.coarse == 0x1FF and out.fine == 0b111


# -----------------------------------------------------------------------------
# Decision timing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("interval", [3, 5])
def test_decision_uses_sample_taken_one_edge_before(interval):
    """CSAR's first trial is written on the edge that leaves JUDGE. Only an early
    pulse at edge k+N-1 is seen by the decision at edge k+N."""
    for pulse_offset, kept in ((interval - 1, True), (interval - 2, False), (interval, False)):
        ctrl = started(INTERVAL=interval)
        trace = run(ctrl, lambda out: CtrlInputs(judge=1), 200,
                    until=lambda out: out.state == State.CSAR)
        assert trace[-1].coarse_code == 16
        outs = [ctrl.step(CtrlInputs(early=int(offset == pulse_offset)))
                for offset in range(1, interval + 1)]
        assert outs[-1].coarse_code == (24 if kept else 8)
        assert all(out.coarse_code == 16 for out in outs[:-1])


def test_settle_and_judgment_take_four_and_three_intervals():
    ctrl = started()
    trace = run(ctrl, plant(500.0), 40)
    assert first(trace, State.JUDGE) == 3
    assert first(trace, State.CSAR) == 3 + 3 * 3


@pytest.mark.parametrize("samples, sel", [((1, 1, 0), 0), ((0, 1, 0), 1), ((1, 0, 1), 0),
                                          ((0, 0, 1), 1)])
def test_judgment_majority(samples, sel):
    ctrl = started()
    run(ctrl, lambda out: CtrlInputs(), 4)
    judged = iter(samples)
    out = None
    for edge in range(9):
        value = next(judged) if edge % 3 == 1 else 0
        out = ctrl.step(CtrlInputs(judge=value))
    assert out.state == State.CSAR and out.sel == sel


# -----------------------------------------------------------------------------
# Successive approximation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("needed, coarse, fine", [(930.0, 9, 3), (310.0, 3, 1), (1590.0, 15, 9)])
def test_sar_finds_last_early_codes(needed, coarse, fine):
    ctrl = started()
    trace = run(ctrl, plant(needed), 200, until=lambda out: out.state == State.TRACK)
    assert (trace[-1].coarse_code, trace[-1].fine_code) == (coarse, fine)
    assert first(trace, State.FSAR) - first(trace, State.CSAR) == 15


def test_zero_sar_result_tries_code_zero_then_inverts_sel():
    ctrl = started()
    trace = run(ctrl, plant(-1.0), 200, until=lambda out: out.cal_fail)
    exits = [index + 1 for index, out in enumerate(trace[:-1])
             if out.state == State.CZERO and trace[index + 1].state != State.CZERO]
    assert all(out.coarse_code == 0 for out in trace if out.state == State.CZERO)
    assert len(exits) == 2
    assert trace[exits[0]].state == State.CSAR and trace[exits[0]].sel == 1
    assert trace[-1].cal_fail == 1 and trace[-1].state == State.IDLE
    assert sum(1 for out in trace if out.state == State.CSAR and out.coarse_code == 16) == 6


def test_sar_end_at_31_still_early_inverts_sel_and_repeats():
    # Every trial of the first SAR reads early; with SEL inverted 930 ps are needed.
    ctrl = started()
    needed = plant(930.0)
    trace = run(ctrl, lambda out: CtrlInputs(early=1 if out.sel == 0 else needed(out).early,
                                             judge=1),
                200, until=lambda out: out.state == State.TRACK)
    first_pass = [out for out in trace if out.state == State.CSAR and out.sel == 0]
    assert [out.coarse_code for out in first_pass][-1] == 31
    assert (trace[-1].coarse_code, trace[-1].fine_code, trace[-1].sel) == (9, 3, 1)
    assert sum(1 for out in trace if out.state == State.CSAR) == 30


def test_second_sar_end_at_31_walks_four_moves_then_sets_cal_fail():
    ctrl = started()
    trace = run(ctrl, lambda out: CtrlInputs(early=1), 400, until=lambda out: out.cal_fail)
    assert trace[-1].state == State.IDLE and trace[-1].cal_fail and trace[-1].coarse_code == 8
    assert sum(1 for out in trace if out.state == State.CSAR) == 30
    walk = [out for out in trace if out.state == State.CWALK]
    assert sorted({out.coarse_code for out in walk}) == [0, 2, 4, 6, 8]
    assert all(out.sel == trace[first(trace, State.CSAR)].sel for out in walk)
    assert len(trace) == 3 + 9 + 30 + 15 + 1


def test_walk_steps_back_to_the_last_early_code_for_the_fine_sar():
    # The first SEL (1) reads early and the second late in every SAR trial.
    ctrl = started()
    needed = plant(530.0, judge=0)

    def inputs(out):
        if out.state in (State.CSAR, State.CZERO):
            return CtrlInputs(early=out.sel)
        return needed(out)
    trace = run(ctrl, inputs, 400, until=lambda out: out.state == State.TRACK)
    walk = [out.coarse_code for out in trace if out.state == State.CWALK]
    assert sorted(set(walk)) == [0, 2, 4, 6]
    assert trace[first(trace, State.FSAR)].coarse_code == 4
    assert (trace[-1].coarse_code, trace[-1].fine_code, trace[-1].sel) == (4, 13, 1)
    assert not trace[-1].cal_fail


def test_walk_late_at_coarse_0_sets_cal_fail():
    ctrl = started()
    trace = run(ctrl, lambda out: CtrlInputs(early=0), 400, until=lambda out: out.cal_fail)
    walk = [out for out in trace if out.state == State.CWALK]
    assert len(walk) == 3 and all(out.coarse_code == 0 for out in walk)
    assert trace[-1].state == State.IDLE


def test_new_start_clears_cal_fail():
    ctrl = started()
    run(ctrl, lambda out: CtrlInputs(early=1), 400, until=lambda out: out.cal_fail)
    out = ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x01, reg_write=1))
    assert out.cal_fail == 0 and out.state == State.SETTLE


# -----------------------------------------------------------------------------
# Tracking
# -----------------------------------------------------------------------------

def test_lock_on_second_reversal_with_two_votes_a_move():
    ctrl = started()
    trace = run(ctrl, plant(975.0), 300, until=lambda out: out.lock)
    track = trace[first(trace, State.TRACK):]
    fines = [out.fine_code for out in track]
    assert fines[0] == 7
    moves = [index for index in range(1, len(fines)) if fines[index] != fines[index - 1]]
    assert [track[index].fine_code for index in moves] == [8, 7, 8]
    assert [moves[0], moves[1] - moves[0], moves[2] - moves[1]] == [6, 6, 6]
    assert track[-1].state == State.SELFTEST and track[-1].lock
    assert all(not out.lock for out in track[:-1])


def test_dither_is_one_step():
    ctrl = started()
    trace = run(ctrl, plant(975.0), 300)
    locked = [out.fine_code for out in trace if out.lock]
    assert len(locked) > 100 and set(locked) == {7, 8}


def carried_state(first_lock, fine=27):
    ctrl = DeskewCtrl()
    ctrl.load(10, fine, 0, locked=first_lock)
    return ctrl


@pytest.mark.parametrize("update_en, coarse, fine", [(1, 11, 14), (0, 10, 28)])
def test_carry_waits_for_update_enable_after_first_lock(update_en, coarse, fine):
    ctrl = carried_state(first_lock=1)
    ctrl.update_meta = ctrl.upd_s = update_en
    out = None
    for _ in range(6):
        out = ctrl.step(CtrlInputs(early=1, update_en=update_en))
    assert (out.coarse_code, out.fine_code) == (coarse, fine)


def test_carry_is_free_before_first_lock():
    ctrl = carried_state(first_lock=0)
    for _ in range(6):
        out = ctrl.step(CtrlInputs(early=1, update_en=0))
    assert (out.coarse_code, out.fine_code) == (11, 14)


def test_carry_down_adds_k():
    ctrl = carried_state(first_lock=0, fine=4)
    for _ in range(6):
        out = ctrl.step(CtrlInputs(early=0))
    assert (out.coarse_code, out.fine_code) == (9, 17)


@pytest.mark.parametrize("coarse, fine, early", [(0, 0, 0), (31, 31, 1)])
def test_range_end_raises_lol_and_reruns_calibration(coarse, fine, early):
    ctrl = DeskewCtrl()
    ctrl.load(coarse, fine, 0, locked=True)
    outs = [ctrl.step(CtrlInputs(early=early)) for _ in range(6)]
    assert outs[-1].state == State.SETTLE and outs[-1].lock == 0 and outs[-1].lol == 1
    assert ctrl.first_lock == 1
    out = ctrl.step(CtrlInputs(early=early))
    assert (out.coarse_code, out.fine_code, out.sel) == (0, 0, 0)


def test_range_end_holds_codes_until_update_enable():
    ctrl = DeskewCtrl()
    ctrl.load(31, 31, 1, locked=True, update_en=0)
    trace = [ctrl.step(CtrlInputs(early=1, update_en=0)) for _ in range(40)]
    assert trace[-1].state == State.SETTLE and trace[-1].lol == 1 and trace[-1].lock == 0
    assert {(out.coarse_code, out.fine_code, out.sel) for out in trace} == {(31, 31, 1)}
    trace = [ctrl.step(CtrlInputs(early=1, update_en=1)) for _ in range(3)]
    assert [(out.coarse_code, out.sel) for out in trace] == [(31, 1), (31, 1), (0, 0)]


def test_recalibration_after_lock_waits_for_update_enable():
    ctrl = DeskewCtrl()
    ctrl.load(0, 0, 0, locked=True, update_en=0)
    trace = [ctrl.step(CtrlInputs(early=0, judge=0, update_en=0)) for _ in range(60)]
    assert trace[-1].state == State.JUDGE
    assert {(out.coarse_code, out.sel) for out in trace} == {(0, 0)}
    trace = run(ctrl, lambda out: CtrlInputs(judge=0, update_en=1), 20,
                until=lambda out: out.state == State.CSAR)
    assert trace[-1].sel == 1 and trace[-1].coarse_code == 16


def bottom_plant(out, **extra):
    """Lock needs 10 ps with SEL 0 and 1,000 ps with SEL 1."""
    needed = 1000.0 if out.sel else 10.0
    delay = out.coarse_code * 100 + out.fine_code * 9
    return CtrlInputs(early=int(delay <= needed), judge=1, **extra)


def test_bottom_of_range_inverts_sel_and_reruns_coarse_sar_once():
    ctrl = started()
    trace = run(ctrl, bottom_plant, 300, until=lambda out: out.state == State.TRACK)
    fsar_ends = [index for index in range(1, len(trace))
                 if trace[index - 1].state == State.FSAR and trace[index].state != State.FSAR]
    assert len(fsar_ends) == 2
    rerun = trace[fsar_ends[0]]
    assert rerun.state == State.CSAR and rerun.sel == 1 and rerun.coarse_code == 16
    assert (trace[-1].coarse_code, trace[-1].fine_code, trace[-1].sel) == (10, 0, 1)


def test_bottom_of_range_rerun_happens_once():
    ctrl = started()
    trace = run(ctrl, lambda out: CtrlInputs(early=int(out.coarse_code * 100
                                                       + out.fine_code * 9 <= 10), judge=1),
                300, until=lambda out: out.state == State.TRACK)
    assert sum(1 for index in range(1, len(trace)) if trace[index].state == State.CSAR
               and trace[index - 1].state == State.FSAR) == 1
    assert (trace[-1].coarse_code, trace[-1].fine_code) == (0, 1)


def test_bottom_of_range_rerun_waits_for_update_enable():
    ctrl = started()
    run(ctrl, bottom_plant, 300, until=lambda out: out.state == State.FSAR)
    ctrl.first_lock = 1
    trace = run(ctrl, lambda out: bottom_plant(out, update_en=0), 60)
    assert trace[-1].state == State.FSAR and {out.sel for out in trace} == {0}
    trace = run(ctrl, lambda out: bottom_plant(out, update_en=1), 4)
    assert trace[-1].state == State.CSAR and trace[-1].sel == 1


# -----------------------------------------------------------------------------
# Monitor and reacquisition
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("flags, trips", [((1, 1, 1, 0, 0, 0, 1, 0), False),
                                          ((1, 0, 1, 0, 1, 1), True),
                                          ((1, 1, 1, 1), True)])
def test_monitor_needs_four_hits_in_six(flags, trips):
    ctrl = DeskewCtrl()
    ctrl.load(12, 10, 0, locked=True)
    states = []
    for flag in flags + (0, 0):
        states.append(ctrl.step(CtrlInputs(early=1, mon_late=flag)).state)
    assert (State.REACQ in states) == trips
    if trips:
        assert ctrl.lol == 1 and ctrl.lock == 0


@pytest.mark.parametrize("hits", [1, 4])
def test_monitor_trip_acts_one_edge_after_the_counted_hit(hits):
    """The flag is synchronised on edge 0, counted on edge `hits`, and the trip
    registered there acts on the edge after."""
    ctrl = DeskewCtrl()
    ctrl.load(12, 10, 0, locked=True)
    ctrl.registers[control.MON_PERSIST] = 0x60 | hits
    states = [ctrl.step(CtrlInputs(early=1, mon_early=1)).state for _ in range(hits + 2)]
    assert states[:hits + 1] == [State.LOCKED] * (hits + 1)
    assert states[hits + 1] == State.REACQ


def test_monitor_is_disarmed_in_track_before_the_first_lock():
    ctrl = DeskewCtrl()
    ctrl.load(12, 10, 0, locked=False)
    states = {ctrl.step(CtrlInputs(early=0, mon_early=1)).state for _ in range(5)}
    assert State.REACQ not in states


def test_monitor_acts_in_track_after_a_reacquisition():
    """After the first lock the monitor trips in TRACK as in LOCKED, so an error
    that keeps growing before two reversals leads to reacquisition."""
    ctrl = DeskewCtrl()
    ctrl.load(12, 10, 0, locked=True)
    ctrl._lose_lock()
    ctrl._enter_track()
    assert ctrl.state == State.TRACK and ctrl.first_lock and ctrl.mon_armed
    states = [ctrl.step(CtrlInputs(early=1, mon_late=1)).state for _ in range(6)]
    assert states[:5] == [State.TRACK] * 5 and states[5] == State.REACQ
    assert ctrl.lol == 1 and ctrl.lock == 0


def tripped(coarse=12):
    ctrl = DeskewCtrl()
    ctrl.load(coarse, 10, 0, locked=True)
    for _ in range(6):
        out = ctrl.step(CtrlInputs(mon_early=1, early=1))
    assert out.state == State.REACQ
    return ctrl, out


def test_reacquisition_clears_fine_then_walks_up_and_steps_back():
    ctrl, out = tripped()
    assert out.fine_code == 10
    out = ctrl.step(CtrlInputs(early=1))
    assert out.fine_code == 0 and out.coarse_code == 12
    trace = run(ctrl, lambda out: CtrlInputs(early=int(out.coarse_code <= 14)), 30,
                until=lambda out: out.state == State.FSAR)
    walk = [out.coarse_code for out in trace]
    assert sorted(set(walk)) == [12, 13, 14, 15] and walk.index(15) < len(walk) - 1
    assert trace[-1].coarse_code == 14 and trace[-1].fine_code == 16


def test_reacquisition_walks_down_and_stays_on_first_early_code():
    ctrl, _ = tripped()
    trace = run(ctrl, lambda out: CtrlInputs(early=int(out.coarse_code <= 9)), 40,
                until=lambda out: out.state == State.FSAR)
    assert trace[0].fine_code == 0 and trace[0].coarse_code == 12
    assert trace[-1].coarse_code == 9


def test_reacquisition_waits_for_update_enable():
    ctrl, _ = tripped()
    trace = run(ctrl, lambda out: CtrlInputs(early=1, update_en=0), 12)
    assert all(out.coarse_code == 12 for out in trace)
    out = None
    for edge in range(3):
        out = ctrl.step(CtrlInputs(early=1, update_en=1))
    assert out.coarse_code == 13


def test_walk_limit_without_reversal_reruns_calibration():
    ctrl, _ = tripped(coarse=14)
    trace = run(ctrl, lambda out: CtrlInputs(early=1), 60,
                until=lambda out: out.state == State.SETTLE)
    walk = [out.coarse_code for out in trace if out.state == State.REACQ]
    assert max(walk) == 14 + control.WALK_LIMIT and trace[-1].state == State.SETTLE
    assert trace[-1].lol == 1 and ctrl.first_lock == 1


def test_walk_beyond_zero_reruns_cold_start():
    ctrl, _ = tripped(coarse=2)
    trace = run(ctrl, lambda out: CtrlInputs(early=0), 30,
                until=lambda out: out.state == State.SETTLE)
    assert min(out.coarse_code for out in trace[:-1]) == 0
    assert trace[-1].state == State.SETTLE


def test_preset_start_loads_codes_and_walks_with_monitor_disarmed():
    ctrl = started(preset=True, PRESET_COARSE=5, PRESET_FINE=7, PRESET_SEL=1)
    out = ctrl.outputs()
    assert (out.state, out.coarse_code, out.fine_code, out.sel) == (State.REACQ, 5, 7, 1)
    assert ctrl.first_lock == 0
    out = ctrl.step(CtrlInputs(early=1, update_en=0))
    assert out.fine_code == 0
    trace = run(ctrl, lambda out: CtrlInputs(early=1, update_en=0), 3)
    assert trace[-1].coarse_code == 6


def test_lock_clears_loss_of_lock():
    ctrl, _ = tripped()
    trace = run(ctrl, plant(1234.0), 300, until=lambda out: out.lock)
    assert trace[-1].lock == 1 and trace[-1].lol == 0
    assert any(out.lol for out in trace[:-1])


# -----------------------------------------------------------------------------
# Self-test
# -----------------------------------------------------------------------------

def monitor_plant(needed_ps, trips=True, clears=True, swapped=False):
    """Ideal line whose monitor flags an error beyond 100 ps, optionally broken."""
    def inputs(out, **extra):
        error = out.coarse_code * 100 + out.fine_code * 10 - needed_ps
        late, early = int(error > 100.0), int(error < -100.0)
        if not trips:
            late = early = 0
        if not clears and out.state == State.SELFTEST:
            late = early = 1
        if swapped:
            late, early = early, late
        return CtrlInputs(early=int(error <= 0), judge=1, mon_late=late, mon_early=early,
                          **extra)
    return inputs


def through_self_test(needed_ps, **plant):
    ctrl = started()
    trace = run(ctrl, monitor_plant(needed_ps, **plant), 400,
                until=lambda out: out.lock and out.state == State.LOCKED)
    return ctrl, trace, [out for out in trace if out.state == State.SELFTEST]


@pytest.mark.parametrize("needed, half, moved", [(975.0, 11, 13), (2975.0, 27, 25)])
def test_self_test_moves_two_then_four_units_and_restores(needed, half, moved):
    ctrl, trace, test = through_self_test(needed)
    start = test[0].coarse_code
    codes = [out.coarse_code for out in test]
    assert [code for index, code in enumerate(codes) if code != codes[index - 1]] == [
        half, moved, start]
    assert test[-1].coarse_code == start and trace[-1].coarse_code == start
    assert trace[-1].lock == 1 and trace[-1].state == State.LOCKED
    assert trace[-1].selftest_fail == 0 and ctrl.read(control.STATUS) & 0x08 == 0
    assert len(test) <= 11
    assert all(out.lock for out in test)
    assert ctrl.read(control.CHECKS) == control.CHECKS_TEST_DONE | control.CHECKS_K_KEPT


def test_lock_is_asserted_before_the_self_test_and_checks_show_it_running():
    ctrl = started()
    plant = monitor_plant(975.0)
    trace = run(ctrl, plant, 400, until=lambda out: out.lock)
    assert trace[-1].state == State.SELFTEST
    assert ctrl.read(control.CHECKS) & control.CHECKS_TEST_RUNNING
    assert not ctrl.read(control.CHECKS) & control.CHECKS_TEST_DONE
    run(ctrl, plant, 40, until=lambda out: out.state == State.LOCKED)
    assert ctrl.read(control.CHECKS) & 0x06 == control.CHECKS_TEST_DONE


@pytest.mark.parametrize("needed", [975.0, 2975.0])
def test_self_test_fails_when_the_flags_are_swapped(needed):
    ctrl, trace, test = through_self_test(needed, swapped=True)
    assert trace[-1].lock == 1 and trace[-1].selftest_fail == 1


def test_whole_step_passes_on_either_flag():
    # Near half a period the whole step reads as the other direction.
    ctrl = started(PRESET_COARSE=12, PRESET_FINE=5)
    ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x0B, reg_write=1))
    trace = run(ctrl, lambda out: CtrlInputs(mon_late=int(out.coarse_code == 14),
                                             mon_early=int(out.coarse_code == 16)), 16,
                until=lambda out: out.state != State.SELFTEST)
    assert trace[-1].state == State.TRACK and not trace[-1].lock
    assert trace[-1].coarse_code == 12 and not trace[-1].selftest_fail


def test_self_test_ends_in_tracking_with_lock_low_and_runs_once():
    """The test restores the codes of its entry and returns to tracking with lock
    low, so lock rises again only after two reversals, and that lock starts no
    second test."""
    ctrl = started()
    plant = monitor_plant(975.0)
    trace = run(ctrl, plant, 400, until=lambda out: out.lock)
    entry = trace[-1].coarse_code
    trace = run(ctrl, plant, 40, until=lambda out: out.state != State.SELFTEST)
    ended = trace[-1]
    assert (ended.state, ended.lock, ended.coarse_code) == (State.TRACK, 0, entry)
    assert ctrl.history == 0 and ctrl.mon_armed and ctrl.test_done
    trace = run(ctrl, plant, 60, until=lambda out: out.lock)
    assert trace[-1].lock and trace[-1].state == State.LOCKED
    assert len(trace) >= 3 * 2 * ctrl.interval
    later = run(ctrl, plant, 200)
    assert all(out.state == State.LOCKED and out.lock for out in later)


@pytest.mark.parametrize("plant", [dict(trips=False), dict(clears=False)])
def test_self_test_failure_is_flagged_and_monitor_armed_again_at_the_next_lock(plant):
    ctrl, trace, _ = through_self_test(975.0, **plant)
    assert trace[-1].lock == 1 and trace[-1].selftest_fail == 1
    assert ctrl.read(control.STATUS) & 0x08
    ended = next(index for index, out in enumerate(trace)
                 if out.state == State.TRACK and trace[index - 1].state == State.SELFTEST)
    assert all(not out.lock for out in trace[ended:-1])
    trace = run(ctrl, lambda out: CtrlInputs(early=0, mon_early=1), 20)
    assert State.REACQ in [out.state for out in trace] and ctrl.lol == 1


def test_failed_self_test_leaves_the_monitor_disarmed_in_tracking():
    ctrl = started()
    plant = monitor_plant(975.0, trips=False)
    run(ctrl, plant, 400, until=lambda out: out.lock)
    trace = run(ctrl, plant, 40, until=lambda out: out.state != State.SELFTEST)
    assert trace[-1].state == State.TRACK and trace[-1].selftest_fail and not ctrl.mon_armed
    flagged = run(ctrl, lambda out: CtrlInputs(early=0, mon_late=1), 12)
    assert all(out.state == State.TRACK and not out.lock for out in flagged)


@pytest.mark.parametrize("phase_edges", [1, 2, 4, 7, 9])
def test_stop_during_the_self_test_keeps_the_codes_of_its_entry(phase_edges):
    """A stop written while the test holds the coarse code two or four units away
    restores the code of the test's entry on the edge that stops it."""
    ctrl = started()
    plant = monitor_plant(975.0)
    run(ctrl, plant, 400, until=lambda out: out.lock)
    entry = (ctrl.coarse_code, ctrl.fine_code, ctrl.sel)
    run(ctrl, plant, phase_edges)
    assert ctrl.state == State.SELFTEST
    out = ctrl.step(plant(ctrl.outputs(), reg_addr=control.CTRL, reg_wdata=0x00, reg_write=1))
    assert out.state == State.IDLE and (out.coarse_code, out.fine_code, out.sel) == entry
    held = run(ctrl, plant, 10)
    assert all((out.coarse_code, out.fine_code, out.sel) == entry for out in held)


def test_self_test_coarse_moves_wait_for_update_enable():
    ctrl = started()
    plant = monitor_plant(975.0)
    run(ctrl, plant, 400, until=lambda out: out.state == State.SELFTEST)
    start = ctrl.coarse_code
    held = run(ctrl, lambda out: plant(out, update_en=0), 30)
    assert {out.coarse_code for out in held} <= {start, start + 2}
    assert held[-1].state == State.SELFTEST
    trace = run(ctrl, plant, 30, until=lambda out: out.state == State.LOCKED)
    assert trace[-1].lock and trace[-1].coarse_code == start and not trace[-1].selftest_fail


def test_self_test_is_skipped_after_a_preset_start():
    ctrl = started(preset=True, PRESET_COARSE=8)
    trace = run(ctrl, monitor_plant(975.0), 400, until=lambda out: out.lock)
    assert trace[-1].lock and all(out.state != State.SELFTEST for out in trace)


# -----------------------------------------------------------------------------
# Preset variants
# -----------------------------------------------------------------------------

def test_tracking_preset_keeps_codes_and_tracks_at_once():
    ctrl = started(preset=False, PRESET_COARSE=9, PRESET_FINE=12, PRESET_SEL=1)
    out = ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x07, reg_write=1))
    assert (out.state, out.coarse_code, out.fine_code, out.sel, out.lock) == (
        State.TRACK, 9, 12, 1, 0)
    assert ctrl.first_lock == 0 and ctrl.read(control.CTRL) == 0x07
    trace = [ctrl.step(CtrlInputs(early=0, mon_late=1)) for _ in range(6)]
    assert [out.fine_code for out in trace] == [12, 12, 12, 12, 12, 11]
    assert all(out.state == State.TRACK for out in trace)


def test_self_test_preset_runs_from_the_preset_codes():
    ctrl = started(PRESET_COARSE=29, PRESET_FINE=5)
    out = ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x0B, reg_write=1))
    assert (out.state, out.coarse_code, out.fine_code) == (State.SELFTEST, 29, 5)
    trace = run(ctrl, lambda out: CtrlInputs(mon_early=int(out.coarse_code != 29)), 16,
                until=lambda out: out.state != State.SELFTEST)
    assert [out.coarse_code for out in trace][:4] == [27, 27, 27, 25]
    assert not trace[-1].lock and trace[-1].state == State.TRACK
    assert trace[-1].coarse_code == 29 and not trace[-1].selftest_fail


# -----------------------------------------------------------------------------
# Reset release and update_en
# -----------------------------------------------------------------------------

def test_sequencer_leaves_reset_two_edges_after_release_and_keeps_held_writes():
    ctrl = DeskewCtrl()
    ctrl.step(CtrlInputs(rst_n=0))
    first = ctrl.step(CtrlInputs(reg_addr=control.PRESET_COARSE, reg_wdata=5, reg_write=1))
    second = ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x03, reg_write=1))
    assert first.state == second.state == State.IDLE
    assert ctrl.read(control.PRESET_COARSE) == 5 and ctrl.held_start == 1
    out = ctrl.step(CtrlInputs(early=1))
    assert (out.state, out.coarse_code) == (State.REACQ, 5) and ctrl.held_start == 0


def test_start_written_after_release_is_immediate():
    ctrl = DeskewCtrl()
    ctrl.step(CtrlInputs(rst_n=0))
    for _ in range(control.RESET_SYNC_EDGES):
        ctrl.step(CtrlInputs())
    out = ctrl.step(CtrlInputs(reg_addr=control.CTRL, reg_wdata=0x01, reg_write=1))
    assert out.state == State.SETTLE and ctrl.held_start == 0


@pytest.mark.parametrize("low, changes", [(2, []), (3, []), (4, [5]), (5, [5]), (9, [5])])
def test_no_coarse_change_two_edges_after_update_enable_falls(low, changes):
    """The carry falls due at edge 5. update_en is first seen low at edge `low`, and
    a coarse change is still allowed on that edge and the next, never later."""
    ctrl = carried_state(first_lock=1)
    seen = []
    for edge in range(40):
        before = ctrl.coarse_code
        out = ctrl.step(CtrlInputs(early=1, update_en=int(edge < low)))
        if out.coarse_code != before:
            seen.append(edge)
    assert seen == changes

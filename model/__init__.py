# -----------------------------------------------------------------------------
# __init__.py    edge-by-edge model of the de-skew loop
# -----------------------------------------------------------------------------

from model.compare import Agreement, trajectory_agreement
from model.control import CtrlInputs, CtrlOutputs, DeskewCtrl, State
from model.figures import (BlockFigures, Clock, default_figures, fast_figures, slow_figures,
                           typical_figures)
from model.loop import CodePath, Loop, Record
from model.runs import (BenchReplay, ColdStart, Sweep, bench_sequence, bench_setup, cold_start,
                        cold_start_sweep, lock_skew, recalibrated, relock_agreement,
                        replay_from_state, trajectory)

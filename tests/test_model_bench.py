import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402


def log(cycles=20000, locked_from=4000, missing=None, flags=0, flagged_from=0):
    cycle = np.arange(1, cycles + 1)
    lock = (cycle >= locked_from).astype(float)
    reference = (cycle - 1) * 25e-9
    feedback = reference + 8e-12
    if missing is not None:
        feedback[missing] = np.nan
    status = np.where(cycle >= flagged_from, flags, 0).astype(float)
    return {"cycle": cycle, "lock": lock, "reference_s": reference, "feedback_s": feedback, "flags": status}


def test_a_lock_after_a_failed_calibration_is_no_lock():
    held, window, problem = bench.locked_window(log(flags=bench.run.FLAG_CAL_FAIL, flagged_from=3000), "run")
    assert held is None and window is None and "CAL_FAIL" in problem
    held, window, problem = bench.locked_window(log(flags=bench.run.FLAG_NO_BAND | bench.run.FLAG_ACQUIRE_FAIL), "run")
    assert held is None and "NO_BAND" in problem and "ACQUIRE_FAIL" in problem
    # loss of lock alone, later cleared by a relock, leaves the lock standing
    held, window, problem = bench.locked_window(log(flags=bench.run.FLAG_LOSS_OF_LOCK, flagged_from=100), "run")
    assert held is not None and problem is None


def test_window_starts_after_the_lock_settles():
    held, window, problem = bench.locked_window(log(locked_from=4000), "run")
    assert problem is None
    assert held * 40e6 == 3999.5
    assert window.start == 4000 + bench.SETTLE


def test_a_later_lock_moves_the_window():
    early = bench.locked_window(log(locked_from=3000), "run")[1]
    late = bench.locked_window(log(locked_from=6000), "run")[1]
    assert late.start - early.start == 3000


def test_a_lock_too_late_or_missing_leaves_no_window():
    late = bench.CYCLES - bench.SETTLE - bench.SHORTEST_WINDOW + 10
    held, window, problem = bench.locked_window(log(locked_from=late), "run")
    assert held is not None and window is None and "too late" in problem
    held, window, problem = bench.locked_window(log(locked_from=30000), "run")
    assert held is None and window is None and "did not lock" in problem


def test_a_missing_feedback_edge_in_the_window_is_reported():
    problem = bench.locked_window(log(missing=18000), "run")[2]
    assert "missed a feedback edge" in problem
    assert bench.locked_window(log(missing=100), "run")[2] is None


def test_an_undecided_figure_prints_as_no_value():
    assert bench.value_text(None, 1e-3) == "nan"
    assert bench.value_text(512e3, 1e-3) == "512"

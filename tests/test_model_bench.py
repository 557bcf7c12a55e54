import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
from measure import MeasureError  # noqa: E402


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


def phase_noise():
    offsets = np.geomspace(1e3, 600e6, 40)
    return {"offset_hz": offsets, "phase_noise_dbc": -110.0 - 20 * np.log10(offsets / 1e6), "frequency_hz": 1.2e9}


def test_the_budget_takes_the_fitted_gains():
    measured = {"phase_noise": phase_noise()}
    plan = bench.fitted_budget(measured, 10e-12, (bench.budget.PROPORTIONAL, bench.budget.INTEGRAL))
    fitted = bench.fitted_budget(measured, 10e-12, (0.02, 1e-4))
    assert (fitted["proportional"], fitted["integral"]) == (0.02, 1e-4)
    # the oscillator's term follows the proportional gain as 1 / sqrt(a)
    assert fitted["dco_ps"] / plan["dco_ps"] == pytest.approx(np.sqrt(bench.budget.PROPORTIONAL / 0.02), rel=0.05)
    assert bench.fitted_budget(measured, 10e-12, None) is None


def test_a_budget_without_fitted_gains_prints_as_no_value(capsys):
    plan = bench.fitted_budget({"phase_noise": phase_noise()}, 10e-12, (bench.budget.PROPORTIONAL,
                                                                        bench.budget.INTEGRAL))
    bench.print_budget(None, plan)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["jitter_ps"] == "nan" and printed["jitter_dco_ps"] == "nan" and printed["budget_proportional"] == "nan"
    assert float(printed["jitter_plan_gains_ps"]) == pytest.approx(plan["jitter_ps"], rel=1e-3)
    assert float(printed["sigma_detector_ps"]) == pytest.approx(0.1)
    bench.print_budget(plan, plan)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["jitter_ps"]) == pytest.approx(plan["jitter_ps"], rel=1e-3)
    assert float(printed["budget_integral"]) == pytest.approx(bench.budget.INTEGRAL, rel=1e-3)


def settled(gain, band, code, cycles=20000, locked_from=4000):
    run = log(cycles, locked_from)
    run.update(lock_gain=np.full(cycles, gain), coarse=np.full(cycles, float(band)),
               fine_code=np.where(np.arange(cycles) % 2, code, code + 1).astype(float))
    return run


def test_operating_point_averages_the_settled_runs():
    logs = [("a", settled(0.30, 61, 57)), ("b", settled(0.50, 61, 59)), ("c", settled(0.10, 62, 20))]
    point = bench.operating_point(logs)
    assert point["lock_gain"] == pytest.approx(0.30)
    assert point["setting"] == 19
    assert point["band"] == 61
    assert point["fine"] == pytest.approx(58.5)


def test_operating_point_leaves_out_a_run_that_did_not_lock():
    logs = [("a", settled(0.55, 61, 57)), ("b", settled(1.20, 61, 57, locked_from=30000))]
    assert bench.operating_point(logs)["lock_gain"] == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        bench.operating_point([logs[1]])
    with pytest.raises(MeasureError):
        bench.operating_point([])


def linear_bank(low=1.1e9, high=1.3e9):
    return {"band_low_hz": [low] * 128, "band_high_hz": [high] * 128, "segment_weight": [8 / 127] * 15,
            "unit_weight": [1 / 127] * 7}


def test_boundary_reference_centres_the_nearest_segment_boundary():
    parameters = linear_bank()
    reference, boundary = bench.boundary_reference(parameters, 5, 61.3)
    assert boundary == 64
    assert reference * 30 == pytest.approx(1.1e9 + 0.2e9 * 63.5 / 127)
    assert bench.boundary_reference(parameters, 5, 66.9)[1] == 64
    assert bench.boundary_reference(parameters, 5, 68.1)[1] == 72
    assert bench.boundary_reference(parameters, 5, 2.0)[1] == 8
    assert bench.boundary_reference(parameters, 5, 126.0)[1] == 120


def test_boundary_reference_follows_the_weights():
    parameters = linear_bank()
    # a boundary whose segment weighs two LSB less than its eight units sits lower by that much
    parameters["segment_weight"] = [8 / 127] * 7 + [6 / 127] + [8 / 127] * 6 + [10 / 127]
    reference = bench.boundary_reference(parameters, 0, 64)[0]
    assert reference * 30 == pytest.approx(1.1e9 + 0.2e9 * 62.5 / 127)


def test_dj_writes_hold_the_gain_and_take_the_band_before_ctrl():
    assert bench.dj_writes(35) == [(3, 12, 35), (4, 0, 0x61)]
    assert bench.dj_writes(13, 61) == [(3, 12, 13), (4, 6, 61), (5, 0, 0x65)]


def dj_log(amplitude=1e-12, codes=(63, 64), cycles=10000, locked_from=4000, reference_hz=40e6, dither=0.4):
    run = log(cycles, locked_from)
    run["reference_s"] = (run["cycle"] - 1) / reference_hz
    run.update(lock_gain=np.full(cycles, 0.55), dither_lsb=np.where(np.arange(cycles) % 4 < 2, dither, -dither),
               fine_code=np.where(np.arange(cycles) % 2, codes[0], codes[1]).astype(float))
    period = 1 / (reference_hz * 30)
    number = np.arange(cycles * 15)
    run["edges600"] = number * 2 * period + amplitude * np.sin(2 * np.pi * number / 97)
    return run


def test_dj_is_the_peak_to_peak_of_the_window():
    found = bench.deterministic_jitter(dj_log(1e-12), "run")
    assert found["dj_s"] == pytest.approx(2e-12, rel=0.01)
    assert found["lock_gain"] == pytest.approx(0.55)
    assert found["dither_lsb"] == pytest.approx(0.4)
    assert found["codes"] == (63, 64)
    shifted = 40e6 * (1 - 2e-4)
    found = bench.deterministic_jitter(dj_log(3e-12, reference_hz=shifted), "run", shifted, boundary=64)
    assert found["dj_s"] == pytest.approx(6e-12, rel=0.01)


def test_dj_fails_off_the_boundary_or_without_a_window():
    with pytest.raises(MeasureError):
        bench.deterministic_jitter(dj_log(codes=(64, 65)), "run", boundary=64)
    with pytest.raises(MeasureError):
        bench.deterministic_jitter(dj_log(codes=(62, 63)), "run", boundary=64)
    with pytest.raises(MeasureError):
        bench.deterministic_jitter(dj_log(locked_from=7000), "run")
    short = dj_log()
    short["edges600"] = short["edges600"][:90000]
    with pytest.raises(MeasureError):
        bench.deterministic_jitter(short, "run")


def test_the_worse_dj_run_stands_in_either_order():
    low, high = {"dj_s": 1.1e-12}, {"dj_s": 2.3e-12}
    assert bench.worst_dj({"operating": low, "boundary": high}) is high
    assert bench.worst_dj({"operating": high, "boundary": low}) is high
    with pytest.raises(MeasureError):
        bench.worst_dj({})

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIFORM = {"segment_weight": [8 / 127] * 15, "unit_weight": [1 / 127] * 7}


def bands(lows, span=127 * 70e3, weights=UNIFORM):
    return dict(weights, band_low_hz=list(lows), band_high_hz=[low + span for low in lows])


# preset codes

def test_fine_frequencies_follow_the_line_weights():
    weights = {"segment_weight": [0.06] * 15, "unit_weight": [0.1 / 7] * 7}
    frequencies = settle.fine_frequencies(bands([1.19e9], span=9e6, weights=weights), 0)
    assert frequencies[0] == pytest.approx(1.19e9)
    assert frequencies[127] == pytest.approx(1.19e9 + 9e6)
    assert frequencies[41] - frequencies[40] == pytest.approx(9e6 * 0.1 / 7)
    assert frequencies[40] - frequencies[39] == pytest.approx(9e6 * (0.06 - 7 * 0.1 / 7))


def test_preset_takes_the_band_nearest_mid_scale_in_either_order():
    # band 1.195 GHz needs code 71.43, band 1.1955 GHz code 64.29, and the others cannot reach
    lows = [1.10e9, 1.19e9, 1.195e9, 1.1955e9]
    band, fine, lsb = settle.preset_code(bands(lows))
    assert band == 3
    assert fine == pytest.approx((1.2e9 - 1.1955e9) / 70e3)
    assert lsb == pytest.approx(70e3)
    band, fine, _ = settle.preset_code(bands(lows[::-1]))
    assert band == 0
    assert fine == pytest.approx((1.2e9 - 1.1955e9) / 70e3)


def test_preset_interpolates_inside_a_segment_step():
    # segments a little over eight units, as a bank drawn to be monotonic
    weights = {"segment_weight": [0.0633] * 15, "unit_weight": [(1 - 15 * 0.0633) / 7] * 7}
    parameters = bands([1.19e9], span=12e6, weights=weights)
    frequencies = settle.fine_frequencies(parameters, 0)
    target = frequencies[40] + 0.25 * (frequencies[41] - frequencies[40])
    band, fine, _ = settle.preset_code(parameters, target)
    assert (band, fine) == (0, pytest.approx(40.25))


def test_preset_of_a_reversed_bank():
    parameters = {"band_low_hz": [1.2045e9], "band_high_hz": [1.2045e9 - 127 * 70e3], **UNIFORM}
    band, fine, lsb = settle.preset_code(parameters)
    assert fine == pytest.approx(4.5e6 / 70e3)
    assert lsb == pytest.approx(-70e3)


def test_no_band_reaches_the_target():
    assert settle.preset_code(bands([1.10e9, 1.30e9])) is None
    # reached only at code 2, outside the codes the loop may start from
    assert settle.preset_code(bands([1.2e9 - 2.5 * 70e3])) is None


# register writes

def test_writes_preset_the_loop_frozen_and_let_it_go_at_the_step():
    writes = settle.register_writes(70, 71.4286, 75)
    at_zero = {address: data for cycle, address, data in writes if cycle == 0}
    assert at_zero[settle.BAND] == 70
    assert at_zero[settle.FINE_HI] == 71
    assert at_zero[settle.FINE_LO] == round(0.4286 * 256)
    assert at_zero[settle.NORM] == 75
    assert at_zero[settle.LOCK_COUNT] == 16
    assert at_zero[settle.LOCK_GAIN] == 64
    # enable, freeze and preset, with auto relock and adaptation off
    assert at_zero[settle.CTRL] == 0b011001
    assert writes[-1] == (settle.STEP_EDGE, settle.CTRL, 0b010001)
    assert [cycle for cycle, _, _ in writes] == sorted(cycle for cycle, _, _ in writes)


def test_a_fraction_that_rounds_up_carries():
    at_zero = {address: data for cycle, address, data in settle.register_writes(70, 12.999, 64) if cycle == 0}
    assert (at_zero[settle.FINE_HI], at_zero[settle.FINE_LO]) == (13, 0)


# reference and window

def test_reference_edges_and_windows():
    points = settle.reference_points([10e-9], 1.2)
    assert points == [(0.0, 0.0), (10e-9, 0.0), (10e-9 + 50e-12, 1.2), (22.5e-9, 1.2), (22.5e-9 + 50e-12, 0.0)]
    window = settle.window_points([40e-9])
    high = [at for at, level in window if level == 1.0]
    assert high == [0.0, settle.POWER_UP, pytest.approx(40e-9 + settle.WINDOW[0], abs=1e-18),
                    pytest.approx(40e-9 + settle.WINDOW[1], abs=1e-18)]
    times = [at for at, _ in window]
    assert times == sorted(times)


# aim of the phase error

def test_placement_aims_the_step_behind_the_lock_point():
    feedback = 3e-9 + np.arange(12) * settle.PERIOD
    lock_point, reference_delay, feedback_delay = 5e-12, 60e-12, 500e-12
    starts = settle.placement(feedback, lock_point, reference_delay, feedback_delay, 70)
    assert starts.size == settle.STEP_EDGE - 1 + 70
    assert starts[0] >= settle.FIRST_EDGE
    reference_at_tdc = starts + settle.EDGE / 2 + reference_delay
    lags = []
    for edge in reference_at_tdc[:settle.STEP_EDGE + 2]:
        at_tdc = feedback + feedback_delay
        lags.append(at_tdc[np.argmin(np.abs(at_tdc - edge))] - edge)
    # the edges before the step sit on the lock point, and the feedback lags by 25 ps more from the step on
    assert lags[:settle.STEP_EDGE - 1] == pytest.approx([lock_point] * (settle.STEP_EDGE - 1), abs=1e-15)
    assert lags[settle.STEP_EDGE - 1:] == pytest.approx([lock_point + 25e-12] * 3, abs=1e-15)
    assert np.diff(starts[settle.STEP_EDGE - 1:]) == pytest.approx(settle.PERIOD, abs=1e-18)


def test_placement_needs_feedback_edges_late_enough():
    with pytest.raises(MeasureError):
        settle.placement(np.array([1e-9, 26e-9]), 5e-12, 60e-12, 500e-12, 70)


# time step inside the windows

def test_the_longest_step_inside_a_window_either_order():
    starts = [10e-9, 35e-9]
    for slow in starts:
        time = np.concatenate([np.arange(0, 9.8e-9, 0.5e-9), np.arange(9.85e-9, 11.3e-9, 10e-12),
                               np.arange(11.5e-9, 34.8e-9, 0.5e-9), np.arange(34.85e-9, 36.3e-9, 10e-12),
                               [37e-9]])
        inside = np.nonzero((time > slow + 0.3e-9) & (time < slow + 0.4e-9))[0]
        time = np.delete(time, inside[1])
        assert settle.largest_window_step(time, starts) == pytest.approx(20e-12, abs=1e-18)


# edges at the detector's inputs

def square(time, edges, delay, vdd=1.2):
    value = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start - delay) / 50e-12, 0, 1)
        fall = np.clip((time - start - delay - settle.PERIOD / 2) / 50e-12, 0, 1)
        value += vdd * (rise - fall)
    return value


def test_edges_at_the_detector_keep_the_sign_of_the_lag():
    starts = [10e-9, 35e-9, 60e-9]
    lags = [30e-12, -20e-12, 7e-12]
    time = np.arange(0, 85e-9, 1e-12)
    feedback = np.zeros_like(time)
    for start, lag in zip(starts, lags):
        feedback += square(time, [start], 60e-12 + lag)
    waves = {"time": time, "v(reference_source)": square(time, starts, 0.0), "v(ref)": square(time, starts, 60e-12),
             "v(fb40)": feedback}
    source, reference, detected = settle.edges_at_detector(waves, starts, 1.2)
    assert source - np.array(starts) == pytest.approx([25e-12] * 3, abs=1e-14)
    assert reference - source == pytest.approx([60e-12] * 3, abs=1e-14)
    assert detected - reference == pytest.approx(lags, abs=1e-14)


def test_a_missing_reference_or_feedback_edge():
    starts = [10e-9, 35e-9]
    time = np.arange(0, 60e-9, 1e-12)
    waves = {"time": time, "v(reference_source)": square(time, starts, 0.0), "v(ref)": square(time, starts[:1], 60e-12),
             "v(fb40)": square(time, starts, 60e-12)}
    with pytest.raises(MeasureError):
        settle.edges_at_detector(waves, starts, 1.2)
    waves["v(ref)"] = square(time, starts, 60e-12)
    waves["v(fb40)"] = square(time, starts[:1], 60e-12)
    _, reference, detected = settle.edges_at_detector(waves, starts, 1.2)
    assert detected[0] - reference[0] == pytest.approx(0, abs=1e-14)
    assert np.isnan(detected[1])
    waves["v(fb40)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        settle.edges_at_detector(waves, starts, 1.2)


# the model's feedback edges

def test_model_feedback_reads_edges_and_refuses_garbled_files(tmp_path):
    (tmp_path / "feedback.txt").write_text("1.0e-9\n26.0e-9\n51.0e-9\n")
    assert settle.model_feedback(tmp_path) == pytest.approx([1e-9, 26e-9, 51e-9], abs=1e-18)
    for text in ("1.0e-9\nlate\n", "26.0e-9\n1.0e-9\n", "1.0e-9\n", ""):
        (tmp_path / "feedback.txt").write_text(text)
        with pytest.raises(MeasureError):
            settle.model_feedback(tmp_path)
    (tmp_path / "feedback.txt").unlink()
    with pytest.raises(MeasureError):
        settle.model_feedback(tmp_path)


# the lock judgement over the run

def run_log(counts, lock_from):
    cycles = np.arange(1, len(counts) + 1)
    return {"cycle": cycles, "count": np.array(counts), "lock": (cycles >= lock_from).astype(int)}


def settled(edges=60, lock_point=5e-12):
    before = [0] * (settle.STEP_EDGE - 1)
    after = [7, 6, 6, 5, 5, 4, 4, 4] + [3, 4] * edges
    counts = (before + after)[:edges]
    lags = np.full(edges, lock_point) + 0.8e-12 * np.where(np.array(counts) == 4, 1, -1)
    lags[settle.STEP_EDGE - 1:settle.STEP_EDGE + 7] = lock_point + np.linspace(30e-12, 3e-12, 8)
    return counts, lags


def test_a_settled_run_is_locked_and_its_initial_error_is_the_first_moved_edge():
    counts, lags = settled()
    figures = settle.judge(run_log(counts, 30), lags, 12e-12)
    assert figures["locked"] == 1
    assert figures["initial_error_ps"] == pytest.approx(30 - np.mean((lags[-24:] - 5e-12) * 1e12), abs=1e-9)
    assert figures["final_lag_ps"] == pytest.approx(np.mean(lags[-24:]) * 1e12)
    assert list(figures["counts"][:3]) == [7, 6, 6]


def test_a_run_that_holds_one_code_and_drifts_is_not_locked():
    counts, lags = settled()
    counts = counts[:30] + [3] * 30
    lags[30:] = 5e-12 - np.linspace(0, 6e-12, 30)
    figures = settle.judge(run_log(counts, 30), lags, 12e-12)
    assert figures["locked"] == 0 and figures["both_codes"] == 0


def test_the_lock_flag_is_read_at_the_last_judged_edge():
    counts, lags = settled()
    assert settle.judge(run_log(counts, 61), lags, 12e-12)["locked"] == 0
    log = run_log(counts, 30)
    log["lock"][-1] = 0
    assert settle.judge(log, lags, 12e-12)["lock_flag"] == 0


def test_a_garbled_or_short_log_fails():
    counts, lags = settled()
    log = run_log(counts, 30)
    log["cycle"] = log["cycle"] + 1
    with pytest.raises(MeasureError):
        settle.judge(log, lags, 12e-12)
    with pytest.raises(MeasureError):
        settle.judge(run_log(counts[:settle.STEP_EDGE + 20], 10), lags, 12e-12)
    lags = lags.copy()
    lags[settle.STEP_EDGE - 1] = np.nan
    with pytest.raises(MeasureError):
        settle.judge(run_log(counts, 30), lags, 12e-12)



def test_the_cosim_module_builds(tmp_path):
    program = settle.build(tmp_path)
    assert program.is_file() and program.stat().st_size > 0


# the model's lock, which sets the run's length

def model_log(counts, lags, lock_from):
    counts = np.asarray(counts)
    reference = 10e-9 + np.arange(counts.size) * settle.PERIOD
    return {"count": counts, "lock": (np.arange(1, counts.size + 1) >= lock_from).astype(int),
            "reference_s": reference, "feedback_s": reference + np.asarray(lags, float)}


def test_the_model_is_first_judged_locked_where_its_window_holds_the_limit_cycle():
    # lines 1 and 2 before the release, 20 cycles of approach, then the limit cycle from cycle 21
    counts = [0, 0] + [6] * 10 + [5] * 10 + [3, 4] * 40
    lags = np.where(np.array(counts) == 4, 1e-12, -1e-12) + np.where(np.array(counts) >= 5, 20e-12, 0.0)
    log = model_log(counts, lags, lock_from=40)
    # the window of 24 first holds only limit-cycle cycles at cycle 44, but the flag is up only from line 40
    assert settle.first_locked(log, 3, 12e-12) == 44
    assert settle.first_locked(model_log(counts, lags, lock_from=60), 3, 12e-12) == 58


def test_a_model_that_never_settles_and_a_missing_feedback_edge():
    counts = [0, 0] + [3] * 80
    assert settle.first_locked(model_log(counts, np.full(82, -1e-12), 10), 3, 12e-12) is None
    counts = [0, 0] + [3, 4] * 40
    lags = np.where(np.array(counts) == 4, 1e-12, -1e-12)
    lags[19] = np.nan
    # line 20 is cycle 18 from line 3, so every window up to the one that ends at cycle 41 is passed over
    assert settle.first_locked(model_log(counts, lags, 1), 3, 12e-12) == 42


def test_the_run_file_holds_the_detector_except_in_the_schedule_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    parameters = tmp_path / "fitted.txt"
    parameters.write_text("logic_delay_s 3e-10\n")
    for detector in (True, False):
        settle.run_file(tmp_path, "header.spice", "cells.spice", "settle.vvp", parameters, [40e-9, 65e-9], 90e-9, 1.2,
                        detector)
        text = (tmp_path / "run.spice").read_text()
        assert ("stave_tdc" in text) == detector
        assert (text.count("0 1meg") == 8) == (not detector)
        assert f"delay={settle.LONG_STEP:.4g}" in text and f".tran 1.667e-11 9e-08 0 {settle.LONG_STEP:.4g}" in text
    assert (tmp_path / "parameters.txt").read_text() == "logic_delay_s 3e-10\n"


# the transistor /5 against the model's feedback

def test_the_feedback_offset_is_taken_after_the_latest_model_edge():
    model = 10e-9 + np.cumsum(np.full(8, 25e-9) + np.array([0, 1, -1, 2, 0, -2, 1, 0]) * 1e-13)
    detected = model[2:] + 17.3e-9
    assert settle.feedback_offset(detected, model) == pytest.approx(17.3e-9, abs=1e-15)
    # an offset past one period is the same edge pairing modulo the period
    assert settle.feedback_offset(model[3:] + 2.1e-9, model) == pytest.approx(2.1e-9, abs=1e-15)


def test_feedback_that_drifts_from_the_model_or_is_missing_fails():
    model = 10e-9 + np.arange(8) * 25e-9
    with pytest.raises(MeasureError):
        settle.feedback_offset(model[2:] + 3e-9 + np.arange(6) * 0.3e-9, model)
    with pytest.raises(MeasureError):
        settle.feedback_offset([model[3] + 3e-9, np.nan], model)

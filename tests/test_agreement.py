import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 25e-9
GAIN = 1.2e-12
LATENCY = 0.56
STEP = 10e-12
LOCK = -5e-12
CENTRE = 60
PROPORTIONAL = 0.5
INTEGRAL = 0.0075
CYCLES = 80
SETTLE = 10


def thresholds(step=STEP):
    return LOCK + (np.arange(1, 9) - 4) * step


def loop(gain=GAIN, latency=LATENCY, step=STEP, state=0.0, lag=-30e-12, drift=0.0, ppm=0.0, offsets=None,
         cycles=CYCLES):
    """A discrete loop with a known answer. Row 0 is frozen at the lag given, and the loop acts from
    row 1. The fine code of row n is set from that row's detector code through a proportional-integral
    filter and a first-order sigma-delta whose state starts at state, and it acts latency cycles after
    the reference edge of row n. drift is the change of the free-running lag rate per cycle, and ppm
    a reference frequency step at row SETTLE + 1."""
    edges = thresholds(step)
    moved = np.zeros(cycles) if offsets is None else np.array(offsets, float)
    if ppm:
        moved = moved - np.maximum(np.arange(cycles) - SETTLE - 1, 0) * PERIOD * ppm * 1e-6
    phase = lag + moved[0]
    integrator = float(CENTRE)
    lags, counts, codes = [], [], []
    whole, share = int(np.floor(latency)), latency - np.floor(latency)
    for row in range(cycles):
        lags.append(phase - moved[row])
        count = int(np.searchsorted(edges, lags[-1], side="right"))
        counts.append(count)
        if row == 0:
            codes.append(CENTRE)
        else:
            error = count - 3.5
            total = integrator + PROPORTIONAL * error + state
            codes.append(int(np.floor(total)))
            state = total - codes[-1]
            integrator += INTEGRAL * error

        def code(back):
            return codes[row - back] if row - back >= 0 else CENTRE
        acting = (1 - share) * code(whole) + share * code(whole + 1)
        phase += -gain * (acting - CENTRE) + drift * row
    return {"lag_s": np.array(lags), "count": np.array(counts, float), "fine_code": np.array(codes, float)}


def phase(transistor, model, model_step=STEP, **options):
    return agreement.compare(transistor, model, thresholds(model_step), 1, 1, 40, "initial", **options)


def ramp(ppm=50):
    return -np.maximum(np.arange(CYCLES) - SETTLE - 1, 0) * PERIOD * ppm * 1e-6


def frequency(transistor, model, model_step=STEP, **options):
    options.setdefault("offsets_s", ramp())
    return agreement.compare(transistor, model, thresholds(model_step), 1, SETTLE + 1, 60, "peak", **options)


# the same response

def test_equal_runs_agree_exactly():
    run = loop()
    result = phase(run, dict(run))
    assert set(result["differences_pct"]) == set(agreement.DIFFERENCES)
    for name in ("trajectory", "gain", "latency"):
        assert result["differences_pct"][name] == pytest.approx(0, abs=1e-6)
    # the boundaries fitted from the pairs lie within half a cycle's change of lag of the thresholds
    assert result["differences_pct"]["detector"] < 3
    assert result["transistor"]["gain_s"] * 1e12 == pytest.approx(GAIN * 1e12, rel=1e-6)
    assert result["transistor"]["latency"] == pytest.approx(LATENCY, abs=1e-6)
    assert result["transistor"]["gain_error_s"] < 1e-3 * GAIN
    assert result["reproduced_pct"] == 100


def test_the_synthetic_run_locks_from_the_early_start():
    run = loop()
    assert run["count"][1] == 1
    assert set(run["count"][-16:]) == {3, 4}
    assert run["lag_s"][-16:].mean() == pytest.approx(LOCK, abs=STEP / 2)


def test_another_sigma_delta_state_passes():
    for state in (0.3, 0.7, 0.95):
        result = phase(loop(), loop(state=state))
        assert result["largest_pct"] < 10
        assert result["differences_pct"]["gain"] == pytest.approx(0, abs=1e-6)
        assert result["differences_pct"]["latency"] == pytest.approx(0, abs=1e-6)
        assert result["differences_pct"]["detector"] < 3


def test_another_sigma_delta_state_passes_after_a_frequency_step():
    for state in (0.3, 0.7):
        result = frequency(loop(lag=LOCK, ppm=50), loop(lag=LOCK, ppm=50, state=state))
        assert result["largest_pct"] < 10


# gain, detector step and latency

def test_thirty_percent_more_gain_fails_in_both_orders():
    result = phase(loop(), loop(gain=1.3 * GAIN))
    assert result["differences_pct"]["gain"] == pytest.approx(30, abs=0.1)
    assert result["model"]["gain_s"] * 1e12 == pytest.approx(1.3 * GAIN * 1e12, rel=1e-6)
    assert result["largest_pct"] > 29.9
    result = phase(loop(gain=1.3 * GAIN), loop())
    assert result["differences_pct"]["gain"] == pytest.approx(100 * 0.3 / 1.3, abs=0.1)
    assert result["largest_pct"] > 20


def test_a_reversed_gain_is_200_percent():
    run = loop()
    reversed_run = dict(run, fine_code=2 * CENTRE - run["fine_code"])
    assert phase(run, reversed_run)["differences_pct"]["gain"] == pytest.approx(200, abs=0.1)


def test_thirty_percent_more_gain_fails_after_a_frequency_step():
    result = frequency(loop(lag=LOCK, ppm=50), loop(lag=LOCK, ppm=50, gain=1.3 * GAIN))
    assert result["differences_pct"]["gain"] == pytest.approx(30, abs=0.1)
    assert result["largest_pct"] > 20


def test_a_thirty_percent_wider_detector_step_fails_in_both_orders():
    result = phase(loop(), loop(step=1.3 * STEP), model_step=1.3 * STEP)
    assert result["differences_pct"]["detector"] == pytest.approx(30, abs=5)
    assert result["transistor"]["step_s"] * 1e12 == pytest.approx(STEP * 1e12, rel=0.05)
    assert result["model"]["step_s"] * 1e12 == pytest.approx(1.3 * STEP * 1e12, rel=1e-9)
    assert result["largest_pct"] > 20
    assert result["reproduced_pct"] < 100
    result = phase(loop(step=1.3 * STEP), loop(), model_step=STEP)
    assert result["differences_pct"]["detector"] == pytest.approx(100 * 0.3 / 1.3, abs=5)
    assert result["largest_pct"] > 20


def test_a_thirty_percent_narrower_detector_step_fails_after_a_frequency_step():
    result = frequency(loop(lag=LOCK, ppm=50), loop(lag=LOCK, ppm=50, step=0.7 * STEP), model_step=0.7 * STEP)
    assert result["differences_pct"]["detector"] == pytest.approx(30, abs=6)
    assert result["largest_pct"] > 20


def test_half_a_cycle_more_latency_fails_in_both_orders():
    result = phase(loop(latency=0.3), loop(latency=0.8))
    assert result["differences_pct"]["latency"] == pytest.approx(50, abs=0.1)
    assert result["largest_pct"] > 49.9
    result = phase(loop(latency=0.8), loop(latency=0.3))
    assert result["differences_pct"]["latency"] == pytest.approx(50, abs=0.1)


def test_half_a_cycle_more_latency_beyond_a_whole_cycle_fails():
    result = phase(loop(), loop(latency=LATENCY + 0.5))
    assert result["differences_pct"]["latency"] > 30
    assert result["largest_pct"] > 20


def test_a_slow_frequency_drift_is_not_read_as_gain():
    drifting = loop(drift=0.02e-12)
    # the drift is large enough that the loop's codes follow it
    assert drifting["fine_code"][-10:].mean() - loop()["fine_code"][-10:].mean() > 0.5
    result = phase(drifting, loop())
    assert result["transistor"]["gain_s"] * 1e12 == pytest.approx(GAIN * 1e12, rel=1e-6)
    assert result["differences_pct"]["gain"] == pytest.approx(0, abs=1e-4)
    assert result["differences_pct"]["latency"] == pytest.approx(0, abs=1e-4)


def test_known_reference_offsets_are_taken_out_of_the_gain():
    jitter = np.concatenate([[0, 0], np.random.default_rng(1).standard_normal(CYCLES - 2) * 1e-12])
    run = loop(offsets=jitter)
    result = phase(run, dict(run), offsets_s=jitter)
    assert result["transistor"]["gain_s"] * 1e12 == pytest.approx(GAIN * 1e12, rel=1e-6)
    # without them the same run reads another gain
    assert abs(phase(run, dict(run))["transistor"]["gain_s"] / GAIN - 1) > 0.05


def test_the_frequency_step_is_taken_out_of_the_gain_by_its_offsets():
    run = loop(lag=LOCK, ppm=50)
    result = frequency(run, dict(run))
    assert result["transistor"]["gain_s"] * 1e12 == pytest.approx(GAIN * 1e12, rel=1e-6)
    assert result["transistor"]["latency"] == pytest.approx(LATENCY, abs=1e-6)
    # without them the step reads as gain
    unstepped = frequency(run, dict(run), offsets_s=None)["transistor"]["gain_s"]
    assert abs(unstepped / GAIN - 1) > 0.1


# the trajectory

def test_a_two_picosecond_shift_against_the_initial_error():
    run = loop()
    shifted = dict(run, lag_s=run["lag_s"] + 2e-12)
    result = phase(run, shifted)
    initial = abs(run["lag_s"][1] - run["lag_s"][-16:].mean())
    assert result["scale_s"] == pytest.approx(initial, rel=1e-9, abs=0)
    assert result["rms_s"] == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert result["differences_pct"]["trajectory"] == pytest.approx(2e-12 / initial * 100)
    assert result["largest_pct"] == result["differences_pct"]["trajectory"]


def test_the_trajectory_is_taken_over_the_window_only():
    run = loop()
    later = dict(run, lag_s=run["lag_s"] + np.where(np.arange(CYCLES) >= 41, 5e-12, 0.0))
    assert phase(run, later)["rms_s"] == pytest.approx(0, abs=1e-18)


def test_the_peak_scale_is_the_largest_deviation_from_the_settled_lag():
    run = loop(lag=LOCK, ppm=50)
    shifted = dict(run, lag_s=run["lag_s"] - 1e-12)
    result = frequency(run, shifted)
    window = run["lag_s"][SETTLE + 1:SETTLE + 61]
    peak = np.max(np.abs(window - run["lag_s"][1:SETTLE + 1].mean()))
    assert peak > 8e-12
    assert result["scale_s"] == pytest.approx(peak, rel=1e-9, abs=0)
    assert result["differences_pct"]["trajectory"] == pytest.approx(1e-12 / peak * 100)


def test_the_largest_is_picked_from_each_difference():
    base = loop()
    cases = {"trajectory": dict(base, lag_s=base["lag_s"] + 8e-12),
             "gain": loop(gain=1.3 * GAIN), "latency": loop(latency=LATENCY + 0.3)}
    for name, model in cases.items():
        result = phase(base, model)
        assert max(result["differences_pct"], key=result["differences_pct"].get) == name
        assert result["largest_pct"] == result["differences_pct"][name]
    result = phase(base, dict(base), model_step=1.4 * STEP)
    assert result["largest_pct"] == result["differences_pct"]["detector"] == pytest.approx(40, abs=5)


# the detector's boundaries

def test_the_boundaries_come_from_the_pairs():
    lags = np.linspace(-40e-12, 40e-12, 161)
    edges = thresholds()
    counts = np.searchsorted(edges, lags, side="right").astype(float)
    found = agreement._boundaries(lags, counts)
    assert sorted(found) == list(range(1, 9))
    for k, place in found.items():
        assert place == pytest.approx(edges[k - 1], abs=0.5e-12)


def test_a_stray_code_moves_a_boundary_by_little():
    lags = np.linspace(-20e-12, 10e-12, 61)
    counts = np.searchsorted(thresholds(), lags, side="right").astype(float)
    counts[5] = 4
    found = agreement._boundaries(lags, counts)
    assert found[4] == pytest.approx(LOCK, abs=0.5e-12)


# missing or garbled input

def test_missing_or_garbled_input_fails():
    run = loop()
    bad_runs = [None, {}, {"lag_s": run["lag_s"], "count": run["count"]},
                dict(run, lag_s="late"), dict(run, lag_s=run["lag_s"].reshape(2, -1)),
                dict(run, count=np.where(np.arange(CYCLES) == 5, 9, run["count"])),
                dict(run, count=run["count"] + 0.5), dict(run, fine_code=run["fine_code"] - 100),
                dict(run, fine_code=run["fine_code"][:-1]),
                dict(run, lag_s=np.where(np.arange(CYCLES) == 20, np.nan, run["lag_s"])),
                dict(run, fine_code=np.where(np.arange(CYCLES) == 20, np.inf, run["fine_code"]))]
    for bad in bad_runs:
        with pytest.raises(agreement.AgreementError):
            phase(run, bad)
        with pytest.raises(agreement.AgreementError):
            phase(bad, run)


def test_bad_settings_fail():
    run = loop()
    for thresholds_s in (thresholds()[:7], thresholds()[::-1], "ten", [np.nan] * 8):
        with pytest.raises(agreement.AgreementError):
            agreement.compare(run, run, thresholds_s, 1, 1, 40, "initial")
    for start, response, window, scale in ((0, 1, 40, "initial"), (1.0, 1, 40, "initial"), (2, 1, 40, "initial"),
                                           (1, 1, 1, "initial"), (1, 1, 40, "final"), (1, 41, 40, "initial"),
                                           (1, 1, 40, "peak"), (True, 1, 40, "initial")):
        with pytest.raises(agreement.AgreementError):
            agreement.compare(run, run, thresholds(), start, response, window, scale)
    for offsets in (np.zeros(CYCLES - 1), "none", np.full(CYCLES, np.nan)):
        with pytest.raises(agreement.AgreementError):
            phase(run, run, offsets_s=offsets)


def test_too_short_runs_fail():
    run = loop(cycles=40)
    with pytest.raises(agreement.AgreementError):
        phase(run, run)
    with pytest.raises(agreement.AgreementError):
        frequency(loop(lag=LOCK, ppm=50, cycles=70), loop(lag=LOCK, ppm=50))


def test_unvaried_codes_fail():
    run = loop()
    flat = dict(run, fine_code=np.full(CYCLES, float(CENTRE)))
    with pytest.raises(agreement.AgreementError, match="do not vary"):
        phase(run, flat)


def test_a_single_boundary_fails():
    run = loop()
    held = dict(run, count=np.where(run["count"] > 3, 4.0, 3.0))
    with pytest.raises(agreement.AgreementError, match="boundary"):
        phase(held, run)


def test_no_initial_error_fails():
    run = loop(lag=LOCK)
    flat = dict(run, lag_s=np.full(CYCLES, LOCK))
    with pytest.raises(agreement.AgreementError):
        phase(flat, run)


def test_an_agreement_error_is_a_measurement_error():
    assert issubclass(agreement.AgreementError, MeasureError)

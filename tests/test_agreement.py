import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 12e-12
LSB = 72e3
CENTRE = 1.2e9
PERIOD = 25e-9
BEFORE = 10
CYCLES = 80
# the frequency offset that moves the feedback edge by one TDC step in one reference cycle
STEP_HZ = STEP / PERIOD * CENTRE


def hump(peak_cycle, delay=0, cycles=CYCLES):
    """0 before the step, then a hump whose largest value, 1, ends cycle peak_cycle + delay after it."""
    after = np.arange(1, cycles - BEFORE + 1) - delay
    shape = np.where(after > 0, after / peak_cycle * np.exp(1 - after / peak_cycle), 0.0)
    return np.concatenate([np.zeros(BEFORE), shape])


def run(integrator, frequency):
    return {"integrator_lsb": 64.25 + np.asarray(integrator), "dco_hz": CENTRE + np.asarray(frequency)}


def pulse(height, cycles_high):
    values = np.zeros(CYCLES)
    values[BEFORE:BEFORE + cycles_high] = height
    return values


def compare(transistor, model, **options):
    return agreement.compare(transistor, model, STEP, BEFORE, LSB, **options)


# equal and scaled responses

def test_equal_responses_agree_exactly():
    response = run(0.3 * hump(6), 80e3 * hump(2))
    result = compare(response, dict(response))
    assert result["largest_pct"] == 0
    assert set(result["differences_pct"]) == {f"{quantity}_{figure}" for quantity in ("integrator", "frequency")
                                               for figure in ("peak", "time_to_peak", "settling")}
    assert result["transistor"]["integrator_peak"] == pytest.approx(0.3)
    assert result["transistor"]["frequency_peak"] == pytest.approx(80e3)


def test_a_response_half_as_large_again_is_50_percent_in_peak():
    transistor = run(0.3 * hump(6), 80e3 * hump(2))
    model = run(0.45 * hump(6), 120e3 * hump(2))
    result = compare(transistor, model)
    assert result["differences_pct"]["integrator_peak"] == pytest.approx(50)
    assert result["differences_pct"]["frequency_peak"] == pytest.approx(50)
    assert result["differences_pct"]["integrator_time_to_peak"] == 0
    assert result["differences_pct"]["frequency_time_to_peak"] == 0


def test_peak_is_relative_to_the_transistors():
    result = compare(run(0.45 * hump(6), 80e3 * hump(2)), run(0.3 * hump(6), 80e3 * hump(2)))
    assert result["differences_pct"]["integrator_peak"] == pytest.approx(100 / 3)


def test_deviation_is_taken_from_the_pre_step_value():
    transistor = run(0.3 * hump(6), 80e3 * hump(2))
    model = run(0.3 * hump(6), 80e3 * hump(2))
    model["integrator_lsb"] = model["integrator_lsb"] + 5.0
    model["dco_hz"] = model["dco_hz"] + 1e6
    result = compare(transistor, model)
    assert result["differences_pct"]["integrator_peak"] == pytest.approx(0, abs=1e-9)
    assert result["differences_pct"]["frequency_peak"] == pytest.approx(0, abs=1e-6)


def test_a_swapped_sign_is_200_percent():
    result = compare(run(0.3 * hump(6), 80e3 * hump(2)), run(-0.3 * hump(6), 80e3 * hump(2)))
    assert result["model"]["integrator_peak"] == pytest.approx(-0.3)
    assert result["differences_pct"]["integrator_peak"] == pytest.approx(200)
    assert result["largest_pct"] == pytest.approx(200)


# the largest difference, either quantity

def test_the_largest_is_picked_from_the_integrator():
    # small enough that neither run leaves the settling band
    result = compare(run(0.1 * hump(6), 20e3 * hump(2)), run(0.2 * hump(6), 22e3 * hump(2)))
    assert result["differences_pct"]["integrator_peak"] == pytest.approx(100)
    assert result["differences_pct"]["frequency_peak"] == pytest.approx(10)
    assert result["largest_pct"] == pytest.approx(100)


def test_the_largest_is_picked_from_the_frequency():
    result = compare(run(0.1 * hump(6), 20e3 * hump(2)), run(0.11 * hump(6), 40e3 * hump(2)))
    assert result["differences_pct"]["integrator_peak"] == pytest.approx(10)
    assert result["differences_pct"]["frequency_peak"] == pytest.approx(100)
    assert result["largest_pct"] == pytest.approx(100)


# time to peak

def test_time_to_peak_counts_cycles_from_the_step():
    result = compare(run(0.3 * hump(6), 80e3 * hump(1)), run(0.3 * hump(6), 80e3 * hump(1)))
    assert result["transistor"]["integrator_time_to_peak"] == 6
    assert result["transistor"]["frequency_time_to_peak"] == 1


def test_a_delay_of_three_cycles_on_a_peak_at_six():
    result = compare(run(0.3 * hump(6), 80e3 * hump(2)), run(0.3 * hump(6, delay=3), 80e3 * hump(2)))
    assert result["model"]["integrator_time_to_peak"] == 9
    assert result["differences_pct"]["integrator_time_to_peak"] == pytest.approx(50)
    assert result["differences_pct"]["integrator_peak"] == pytest.approx(0, abs=1e-9)


def test_a_delayed_transistor_response_in_the_other_order():
    result = compare(run(0.3 * hump(6, delay=3), 80e3 * hump(2)), run(0.3 * hump(6), 80e3 * hump(2)))
    assert result["differences_pct"]["integrator_time_to_peak"] == pytest.approx(100 / 3)


# settling within one TDC step, on the edge time that each response implies

def test_settling_of_a_frequency_pulse():
    # 230 kHz for a reference cycle moves the edge by 0.4 steps, so ten cycles of it end 4 steps
    # away and the edge is within one step of that from the end of cycle 8
    transistor = run(0.01 * hump(6), pulse(0.4 * STEP_HZ, 10))
    model = run(0.01 * hump(6), pulse(0.4 * STEP_HZ, 14))
    result = compare(transistor, model)
    assert result["transistor"]["frequency_settling"] == 8
    assert result["model"]["frequency_settling"] == 12
    assert result["differences_pct"]["frequency_settling"] == pytest.approx(50)


def test_settling_of_an_integrator_pulse_through_the_lsb():
    transistor = run(pulse(0.4 * STEP_HZ / LSB, 10), 80e3 * hump(2))
    result = compare(transistor, dict(transistor))
    assert result["transistor"]["integrator_settling"] == 8
    doubled = agreement.compare(transistor, dict(transistor), STEP, BEFORE, 2 * LSB)
    assert doubled["transistor"]["integrator_settling"] == 9


def test_settling_takes_the_last_excursion():
    frequency = pulse(0.4 * STEP_HZ, 10)
    frequency[BEFORE + 30:BEFORE + 35] = -0.4 * STEP_HZ
    result = compare(run(0.01 * hump(6), frequency), run(0.01 * hump(6), frequency))
    assert result["transistor"]["frequency_settling"] == 33


def test_a_response_inside_one_step_settles_at_once():
    small = run(0.01 * hump(6), 1e3 * hump(2))
    result = compare(small, dict(small))
    assert result["transistor"]["integrator_settling"] == 0
    assert result["transistor"]["frequency_settling"] == 0
    assert result["differences_pct"]["frequency_settling"] == 0


def test_settling_against_none_counts_from_one_cycle():
    transistor = run(0.01 * hump(6), pulse(0.04 * STEP_HZ, 10))
    model = run(0.01 * hump(6), pulse(0.4 * STEP_HZ, 5))
    result = compare(transistor, model)
    assert result["transistor"]["frequency_settling"] == 0
    assert result["model"]["frequency_settling"] == 3
    assert result["differences_pct"]["frequency_settling"] == pytest.approx(300)


def test_runs_of_unequal_length_are_compared_over_their_common_cycles():
    transistor = run(0.3 * hump(6), 80e3 * hump(2))
    model = run(0.3 * hump(6, cycles=CYCLES + 6), 80e3 * hump(2, cycles=CYCLES + 6))
    model["integrator_lsb"][-6:] = 90.0
    assert compare(transistor, model)["largest_pct"] == pytest.approx(0, abs=1e-9)


# missing and garbled input

def test_missing_or_garbled_input_fails():
    good = run(0.3 * hump(6), 80e3 * hump(2))
    cases = [
        {"dco_hz": good["dco_hz"]},
        {"integrator_lsb": good["integrator_lsb"]},
        None,
        {**good, "dco_hz": np.where(np.arange(CYCLES) == 40, np.nan, good["dco_hz"])},
        {**good, "integrator_lsb": ["64.0"] * (CYCLES - 1) + ["sixty"]},
        {**good, "dco_hz": np.vstack([good["dco_hz"], good["dco_hz"]])},
        {**good, "dco_hz": good["dco_hz"][:-1]},
    ]
    for broken in cases:
        with pytest.raises(agreement.AgreementError):
            compare(good, broken)
        with pytest.raises(agreement.AgreementError):
            compare(broken, good)


def test_bad_settings_fail():
    good = run(0.3 * hump(6), 80e3 * hump(2))
    with pytest.raises(agreement.AgreementError):
        agreement.compare(good, good, 0.0, BEFORE, LSB)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(good, good, float("nan"), BEFORE, LSB)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(good, good, STEP, 0, LSB)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(good, good, STEP, 10.5, LSB)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(good, good, STEP, BEFORE, 0.0)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(good, good, STEP, CYCLES - 10, LSB)


def test_no_transistor_response_fails():
    flat = run(0.01 * hump(6), np.zeros(CYCLES))
    with pytest.raises(agreement.AgreementError):
        compare(flat, run(0.3 * hump(6), 80e3 * hump(2)))


def test_an_agreement_error_is_a_measurement_error():
    with pytest.raises(MeasureError):
        compare({}, {})

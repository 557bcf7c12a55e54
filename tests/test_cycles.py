import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
from measure import MeasureError  # noqa: E402

RISING = np.array([-30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0]) * 1e-12
GAIN = 0.01


def loop_cycles(lags, rising=RISING, falling=RISING, start=4, sign=1):
    """Counts of a detector with the given thresholds and a PI word that follows e = 2 count - 7."""
    counts, integrator, word = [start], [64.0], [64.0]
    for lag in lags[1:]:
        count = cycles.expected_count(lag, rising, falling, counts[-1])
        error = sign * (2 * count - 7)
        counts.append(count)
        word.append(integrator[-1] + 8 * GAIN * error)
        integrator.append(integrator[-1] + GAIN * error)
    return {"count": np.array(counts), "lag_s": np.asarray(lags), "integrator_lsb": np.array(integrator),
            "word_lsb": np.array(word)}


LAGS = np.array([25.0, 24.0, 22.5, 19.0, 16.0, 12.5, 9.0, 5.5, 2.5, -1.5, -3.0]) * 1e-12


def test_a_loop_that_follows_its_detector_is_correct():
    table = loop_cycles(LAGS)
    checked = cycles.check_cycles(table, RISING, RISING, 0.5e-12)
    assert checked["correct"] == 1
    assert checked["codes_right"] == checked["signs_right"] == 10


def test_a_swapped_sign_fails():
    table = loop_cycles(LAGS, sign=-1)
    checked = cycles.check_cycles(table, RISING, RISING, 0.5e-12)
    assert checked["correct"] == 0
    assert checked["signs_right"] == 0
    assert checked["codes_right"] == 10


def test_a_wrong_code_fails_in_either_direction():
    for change in (1, -1):
        table = loop_cycles(LAGS)
        table["count"][6] += change
        checked = cycles.check_cycles(table, RISING, RISING, 0.5e-12)
        assert checked["correct"] == 0
        assert checked["code_right"][5] is False


def test_a_code_one_step_off_is_caught_despite_the_resolution():
    # a threshold table shifted by a whole step reads every count one off
    table = loop_cycles(LAGS)
    checked = cycles.check_cycles(table, RISING + 10e-12, RISING + 10e-12, 0.5e-12)
    assert checked["correct"] == 0


def test_a_lag_within_the_resolution_of_a_threshold_accepts_either_count():
    lags = np.array([5.0, 0.2, 0.2]) * 1e-12
    table = loop_cycles(lags)
    table["count"][1:] = 3
    table["integrator_lsb"][1:] = [64.0 - GAIN, 64.0 - 2 * GAIN]
    table["word_lsb"][1:] = [64.0 - 8 * GAIN, 64.0 - GAIN - 8 * GAIN]
    assert cycles.check_cycles(table, RISING, RISING, 0.5e-12)["correct"] == 1
    assert cycles.check_cycles(table, RISING, RISING, 0.1e-12)["correct"] == 0


def test_hysteresis_keeps_the_count_until_the_falling_threshold():
    falling = RISING - 15e-12
    assert cycles.expected_count(5e-12, RISING, falling, 4) == 4
    assert cycles.expected_count(4e-12, RISING, falling, 6) == 5
    assert cycles.expected_count(5e-12, RISING, falling, 2) == 4
    assert cycles.expected_count(-16e-12, RISING, falling, 4) == 3
    table = loop_cycles(LAGS, falling=falling)
    assert cycles.check_cycles(table, RISING, falling, 0.5e-12)["correct"] == 1
    assert cycles.check_cycles(table, RISING, RISING, 0.5e-12)["correct"] == 0


def test_missing_or_garbled_cycles_fail():
    table = loop_cycles(LAGS)
    with pytest.raises(MeasureError):
        cycles.check_cycles({**table, "lag_s": table["lag_s"][:5]}, RISING, RISING, 0.5e-12)
    table["lag_s"] = table["lag_s"].copy()
    table["lag_s"][3] = np.nan
    with pytest.raises(MeasureError):
        cycles.check_cycles(table, RISING, RISING, 0.5e-12)
    with pytest.raises(MeasureError):
        cycles.check_cycles(loop_cycles(LAGS), RISING[:7], RISING, 0.5e-12)

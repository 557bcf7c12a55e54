import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402

OFFSETS = np.logspace(3, 8, 51)


def flat(level):
    return OFFSETS, np.full(OFFSETS.size, level)


# integrated jitter from a table

def test_a_flat_table_gives_a_known_rms():
    # 2 x 1e-10 /Hz over 19.99 MHz is 4.0e-3 rad^2, so 63.2 mrad, 16.77 ps at 600 MHz
    expected = np.sqrt(2 * 1e-10 * (20e6 - 10e3)) / (2 * np.pi * 600e6)
    assert budget.integrated_jitter(*flat(-100.0), 600e6) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(16.77e-12, rel=1e-3)


def test_six_db_more_is_twice_the_jitter():
    assert budget.integrated_jitter(*flat(-100.0 + 20 * np.log10(2)), 600e6) == pytest.approx(
        2 * budget.integrated_jitter(*flat(-100.0), 600e6), rel=1e-9)


def test_half_the_carrier_is_twice_the_jitter():
    assert budget.integrated_jitter(*flat(-100.0), 300e6) == pytest.approx(
        2 * budget.integrated_jitter(*flat(-100.0), 600e6), rel=1e-9)


def test_swapped_or_empty_limits_fail():
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(*flat(-100.0), 600e6, low=20e6, high=10e3)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(*flat(-100.0), 600e6, low=1e6, high=1e6)


def test_a_table_that_does_not_cover_the_band_fails():
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(OFFSETS[OFFSETS >= 1e5], np.full((OFFSETS >= 1e5).sum(), -100.0), 600e6)


def test_garbled_tables_fail():
    offsets, levels = flat(-100.0)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(offsets, np.where(offsets > 1e6, np.nan, levels), 600e6)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(offsets[::-1], levels, 600e6)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(offsets, levels[:-1], 600e6)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter([], [], 600e6)


# the loop

def test_the_plan_gains_give_its_bandwidth():
    corner, peaking = budget.bandwidth()
    assert corner == pytest.approx(497e3, rel=0.01)
    assert peaking == pytest.approx(1.3, abs=0.1)


def test_more_proportional_gain_widens_the_loop():
    assert budget.bandwidth(proportional=2 * budget.PROPORTIONAL)[0] > 1.5 * budget.bandwidth()[0]


def test_transfers_at_the_band_ends():
    low, high = budget.transfers(np.array([1e3, 19e6]))
    assert low[0] == pytest.approx(1.0, abs=1e-3) and high[0] < 1e-4
    assert high[1] == pytest.approx(1.0, abs=0.2) and low[1] < 0.01


# the budget

def oscillator(level):
    return {"offset_hz": np.logspace(3, np.log10(600e6), 60), "phase_noise_dbc": np.full(60, level), "frequency_hz": 1.2e9}


def test_terms_scale_with_their_sources():
    base = budget.budget(oscillator(-130.0), 10e-12)
    louder = budget.budget(oscillator(-130.0 + 20 * np.log10(2)), 20e-12)
    assert louder["dco_ps"] == pytest.approx(2 * base["dco_ps"], rel=1e-6)
    assert louder["tdc_ps"] == pytest.approx(2 * base["tdc_ps"], rel=1e-6)
    assert louder["reference_ps"] == pytest.approx(base["reference_ps"], rel=1e-9)
    assert base["jitter_ps"] == pytest.approx(np.sqrt(sum(base[k] ** 2 for k in ("dco_ps", "tdc_ps", "reference_ps",
                                                                                   "divider_ps"))))


def test_quantisation_term_of_a_ten_ps_step():
    # step^2 / 12 white over 20 MHz, through the continuous second-order loop's noise bandwidth
    # wn (zeta + 1 / (4 zeta)) / 2, with wn = sqrt(b) f_ref and zeta = a / (2 sqrt(b))
    natural = np.sqrt(budget.INTEGRAL) * 40e6
    damping = budget.PROPORTIONAL / (2 * np.sqrt(budget.INTEGRAL))
    noise_bandwidth = natural * (damping + 1 / (4 * damping)) / 2
    tdc = budget.budget(oscillator(-150.0), 10e-12)["tdc_ps"]
    assert tdc == pytest.approx(10 / np.sqrt(12) * np.sqrt(noise_bandwidth / 20e6), rel=0.05)


def test_the_detector_error_grows_with_the_oscillator_noise():
    quiet = budget.budget(oscillator(-140.0), 10e-12)["sigma_s"]
    noisy = budget.budget(oscillator(-110.0), 10e-12)["sigma_s"]
    assert noisy > 5 * quiet


def test_bad_inputs_fail():
    with pytest.raises(budget.BudgetError):
        budget.budget(oscillator(-130.0), 0.0)
    with pytest.raises(budget.BudgetError):
        budget.budget({"offset_hz": OFFSETS, "phase_noise_dbc": np.full(OFFSETS.size, -130.0)}, 10e-12)
    with pytest.raises(budget.BudgetError):
        budget.budget({**oscillator(-130.0), "frequency_hz": 40e6}, 10e-12)
    # a table that stops short of half the carrier cannot give the detector's error
    short = oscillator(-130.0)
    keep = short["offset_hz"] < 100e6
    with pytest.raises(budget.BudgetError):
        budget.budget({**short, "offset_hz": short["offset_hz"][keep], "phase_noise_dbc": short["phase_noise_dbc"][keep]},
                      10e-12)

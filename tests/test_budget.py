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
    assert budget.integrated_jitter(*flat(-100.0), 600e6) == pytest.approx(expected, rel=1e-6, abs=0)
    assert expected == pytest.approx(16.77e-12, rel=1e-3, abs=0)


def test_six_db_more_is_twice_the_jitter():
    assert budget.integrated_jitter(*flat(-100.0 + 20 * np.log10(2)), 600e6) == pytest.approx(
        2 * budget.integrated_jitter(*flat(-100.0), 600e6), rel=1e-9, abs=0)


def test_half_the_carrier_is_twice_the_jitter():
    assert budget.integrated_jitter(*flat(-100.0), 300e6) == pytest.approx(
        2 * budget.integrated_jitter(*flat(-100.0), 600e6), rel=1e-9, abs=0)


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

PLAN = (budget.PROPORTIONAL, budget.INTEGRAL)
# Loops of damping 1 whose continuous closed forms hold within 1.2%, since their bandwidth is a
# small share of the reference. The sampled loop's half-cycle update adds 3.4% at the plan's gains.
NARROW = [(0.01, 2.5e-5), (0.02, 1e-4)]
CARRIER = 1.2e9


def oscillator(level):
    return {"offset_hz": np.logspace(3, np.log10(600e6), 60), "phase_noise_dbc": np.full(60, level), "frequency_hz": 1.2e9}


def falling(level_1mhz):
    """An oscillator whose phase noise falls at 20 dB a decade through level_1mhz at 1 MHz."""
    offsets = np.geomspace(1e3, CARRIER / 2, 40)
    return {"offset_hz": offsets, "phase_noise_dbc": level_1mhz - 20 * np.log10(offsets / 1e6), "frequency_hz": CARRIER}


def natural(gains):
    """The natural frequency (rad/s) of the continuous loop of the same gains."""
    return np.sqrt(gains[1]) * 40e6


def low_pass_band(gains, low, high):
    """Integral over frequency (Hz) of |low pass|^2 from low to high, for the continuous loop of damping 1."""
    primitive = lambda x: 2.5 * np.arctan(x) - 1.5 * x / (1 + x * x)  # noqa: E731
    scale = natural(gains)
    return scale / (2 * np.pi) * (primitive(2 * np.pi * high / scale) - primitive(2 * np.pi * low / scale))


def high_pass_over_square(gains, low, high):
    """Integral over frequency (Hz) of |high pass|^2 / f^2 from low to high, for the continuous loop of damping 1."""
    primitive = lambda x: np.arctan(x) - x / (1 + x * x)  # noqa: E731
    scale = natural(gains)
    return np.pi / scale * (primitive(2 * np.pi * high / scale) - primitive(2 * np.pi * low / scale))


def white_reference(monkeypatch, level):
    monkeypatch.setattr(budget, "REFERENCE_10KHZ_DBC", level)
    monkeypatch.setattr(budget, "REFERENCE_FLOOR_DBC", level)


def test_the_narrow_loops_have_damping_one():
    for proportional, integral in NARROW:
        assert proportional / (2 * np.sqrt(integral)) == pytest.approx(1.0)


def test_terms_scale_with_their_sources():
    base = budget.budget(oscillator(-130.0), 10e-12, *PLAN)
    louder = budget.budget(oscillator(-130.0 + 20 * np.log10(2)), 20e-12, *PLAN)
    assert louder["dco_ps"] == pytest.approx(2 * base["dco_ps"], rel=1e-6)
    assert louder["tdc_ps"] == pytest.approx(2 * base["tdc_ps"], rel=1e-6)
    assert louder["reference_ps"] == pytest.approx(base["reference_ps"], rel=1e-9)
    assert base["jitter_ps"] == pytest.approx(np.sqrt(sum(base[k] ** 2 for k in ("dco_ps", "tdc_ps", "reference_ps",
                                                                                   "divider_ps"))))


def test_quantisation_term_of_a_ten_ps_step():
    # step^2 / 12 white over 20 MHz, through the continuous second-order loop's noise bandwidth
    # wn (zeta + 1 / (4 zeta)) / 2, with wn = sqrt(b) f_ref and zeta = a / (2 sqrt(b))
    natural_rad = np.sqrt(budget.INTEGRAL) * 40e6
    damping = budget.PROPORTIONAL / (2 * np.sqrt(budget.INTEGRAL))
    noise_bandwidth = natural_rad * (damping + 1 / (4 * damping)) / 2
    tdc = budget.budget(oscillator(-150.0), 10e-12, *PLAN)["tdc_ps"]
    assert tdc == pytest.approx(10 / np.sqrt(12) * np.sqrt(noise_bandwidth / 20e6), rel=0.05)


@pytest.mark.parametrize("gains", NARROW)
def test_quantisation_term_in_closed_form(gains):
    density = (10e-12) ** 2 / 12 / 20e6
    tdc = budget.budget(oscillator(-150.0), 10e-12, *gains)["tdc_ps"] * 1e-12
    assert tdc == pytest.approx(np.sqrt(density * low_pass_band(gains, 10e3, 20e6)), rel=0.02, abs=0)


@pytest.mark.parametrize("gains", NARROW)
def test_oscillator_term_of_a_falling_oscillator_in_closed_form(gains):
    # L(f) = 1e-11 (1 MHz / f)^2 is a time density c / f^2 through the high pass
    c = 2 * 1e-11 * 1e12 / (2 * np.pi * CARRIER) ** 2
    dco = budget.budget(falling(-110.0), 10e-12, *gains)["dco_ps"] * 1e-12
    assert dco == pytest.approx(np.sqrt(c * high_pass_over_square(gains, 10e3, 20e6)), rel=0.02, abs=0)


def test_the_oscillator_term_follows_the_proportional_gain():
    # the integral of c / f^2 through the high pass is c pi^2 / (a f_ref), whatever the integral gain
    narrow, wide = (budget.budget(falling(-110.0), 10e-12, *gains)["dco_ps"] for gains in NARROW)
    assert (narrow / wide) ** 2 == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("gains", NARROW)
def test_reference_term_of_a_white_reference_in_closed_form(monkeypatch, gains):
    white_reference(monkeypatch, -130.0)
    density = 2 * 1e-13 / (2 * np.pi * 40e6) ** 2
    reference = budget.budget(oscillator(-200.0), 10e-12, *gains)["reference_ps"] * 1e-12
    assert reference == pytest.approx(np.sqrt(density * low_pass_band(gains, 10e3, 20e6)), rel=0.02, abs=0)


def test_the_crystal_falls_onto_its_floor():
    # -145 dBc/Hz at 10 kHz is the -155 dBc/Hz floor and a part falling at 10 dB a decade
    levels = 10 * np.log10(budget.reference_noise(np.array([10e3, 100e3, 20e6])))
    assert levels == pytest.approx([-145.0, -152.21, -154.98], abs=0.01)


def nyquist_high_pass(gains):
    """Integral of |high pass|^2 from 0 to 20 MHz. The low pass's impulse response starts a cycle
    late, so the high pass's is the unit sample less it, and by Parseval's theorem the integral is
    f_ref / 2 plus that of |low pass|^2."""
    frequency = np.geomspace(1, 20e6, 200000)
    return 20e6 + float(np.trapezoid(budget.transfers(frequency, *gains)[0], frequency))


@pytest.mark.parametrize("gains", [*NARROW, PLAN])
def test_detector_error_of_a_white_reference(monkeypatch, gains):
    white_reference(monkeypatch, -130.0)
    density = 2 * 1e-13 / (2 * np.pi * 40e6) ** 2
    sigma = budget.budget(oscillator(-250.0), 10e-12, *gains, detector_s=0.0)["sigma_s"]
    assert sigma == pytest.approx(np.sqrt(density * nyquist_high_pass(gains)), rel=0.002, abs=0)


@pytest.mark.parametrize("gains", [*NARROW, PLAN])
def test_detector_error_of_a_white_oscillator_folds_thirty_bands(monkeypatch, gains):
    # a flat table up to half the 1.2 GHz carrier folds 30 bands of 20 MHz onto the detector
    white_reference(monkeypatch, -250.0)
    density = 2 * 1e-14 / (2 * np.pi * CARRIER) ** 2
    sigma = budget.budget(oscillator(-140.0), 10e-12, *gains, detector_s=0.0)["sigma_s"]
    assert sigma == pytest.approx(np.sqrt(30 * density * nyquist_high_pass(gains)), rel=0.002, abs=0)


@pytest.mark.parametrize("gains", NARROW)
def test_detector_error_of_a_falling_oscillator_in_closed_form(monkeypatch, gains):
    white_reference(monkeypatch, -250.0)
    c = 2 * 1e-11 * 1e12 / (2 * np.pi * CARRIER) ** 2
    sigma = budget.budget(falling(-110.0), 10e-12, *gains, detector_s=0.0)["sigma_s"]
    assert sigma == pytest.approx(np.sqrt(c * high_pass_over_square(gains, 1e3, CARRIER / 2)), rel=0.02, abs=0)


def test_the_detector_noise_adds_in_rms(monkeypatch):
    white_reference(monkeypatch, -250.0)
    alone = budget.budget(oscillator(-250.0), 10e-12, *PLAN, detector_s=1e-12)["sigma_s"]
    assert alone == pytest.approx(1e-12, rel=1e-6, abs=0)
    alone = budget.budget(falling(-110.0), 10e-12, *PLAN, detector_s=0.0)["sigma_s"]
    both = budget.budget(falling(-110.0), 10e-12, *PLAN, detector_s=0.5e-12)["sigma_s"]
    assert both ** 2 == pytest.approx(alone ** 2 + 0.25e-24, rel=1e-6, abs=0)


def test_the_budget_reports_its_gains_and_estimates():
    result = budget.budget(oscillator(-130.0), 10e-12, 0.02, 1e-4)
    assert (result["proportional"], result["integral"]) == (0.02, 1e-4)
    assert result["bandwidth_hz"] == pytest.approx(budget.bandwidth(0.02, 1e-4)[0])
    assert result["divider_ps"] == pytest.approx(budget.DIVIDER_S * 1e12, rel=1e-6)
    assert result["detector_ps"] == pytest.approx(budget.DETECTOR_S * 1e12)
    assert set(budget.ESTIMATES) == {"divider", "detector"}


def test_the_detector_error_grows_with_the_oscillator_noise():
    quiet = budget.budget(oscillator(-140.0), 10e-12, *PLAN)["sigma_s"]
    noisy = budget.budget(oscillator(-110.0), 10e-12, *PLAN)["sigma_s"]
    assert noisy > 5 * quiet


def test_bad_inputs_fail():
    with pytest.raises(budget.BudgetError):
        budget.budget(oscillator(-130.0), 0.0, *PLAN)
    with pytest.raises(budget.BudgetError):
        budget.budget({"offset_hz": OFFSETS, "phase_noise_dbc": np.full(OFFSETS.size, -130.0)}, 10e-12, *PLAN)
    with pytest.raises(budget.BudgetError):
        budget.budget({**oscillator(-130.0), "frequency_hz": 40e6}, 10e-12, *PLAN)
    # a table that stops short of half the carrier cannot give the detector's error
    short = oscillator(-130.0)
    keep = short["offset_hz"] < 100e6
    with pytest.raises(budget.BudgetError):
        budget.budget({**short, "offset_hz": short["offset_hz"][keep], "phase_noise_dbc": short["phase_noise_dbc"][keep]},
                      10e-12, *PLAN)
    # missing or garbled gains
    for gains in ((0.0, 1e-4), (0.02, -1e-4), (float("nan"), 1e-4), (0.02, float("inf"))):
        with pytest.raises(budget.BudgetError):
            budget.budget(oscillator(-130.0), 10e-12, *gains)
    with pytest.raises(TypeError):
        budget.budget(oscillator(-130.0), 10e-12)

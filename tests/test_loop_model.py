import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "logic_nominal.txt"


@pytest.fixture(scope="module")
def parameters():
    # a missing simulator is a failure, not a skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are required"
    return fit.read_parameters(NOMINAL)


def test_the_model_starts_at_the_wanted_lag_a_cycle_after_its_reference_moves(parameters, tmp_path):
    lock = parameters["tdc_threshold_s"][3]
    table, preset = loop.model_response(tmp_path, parameters, 64, (60, 68), 64, lock + 25e-12, 12)
    period = np.diff(table["reference_s"])
    # row 0 keeps the free-running phase, row 1 has moved and is still frozen, row 2 is the first acted on
    assert abs(period[0] - loop.PERIOD) > 1e-12
    assert np.allclose(period[1:], loop.PERIOD, atol=1e-15)
    assert table["lag_s"][1] == pytest.approx(lock + 25e-12, abs=0.2e-12)
    assert table["lag_s"][2] == pytest.approx(lock + 25e-12, abs=1e-12)
    assert table["integrator_lsb"][1] == pytest.approx(table["integrator_lsb"][0])
    assert table["integrator_lsb"][2] > table["integrator_lsb"][1]
    # the model's own 1.2 GHz point, not the deck's
    frequency = table["dco_hz"][0]
    assert frequency == pytest.approx(loop.TARGET_HZ, abs=0.5 * (parameters["band_high_hz"][64]
                                                                 - parameters["band_low_hz"][64]) / 127)
    assert 0 < preset < 127


def test_the_frequency_step_comes_where_the_deck_puts_it(parameters, tmp_path):
    lock = parameters["tdc_threshold_s"][3]
    table, _ = loop.model_response(tmp_path, parameters, 64, (60, 68), 64, lock, 20, settle=8, ppm=50)
    period = np.diff(table["reference_s"])
    step = 8 + 3
    assert np.allclose(period[1:step - 1], loop.PERIOD, atol=1e-15)
    assert np.allclose(period[step - 1:], loop.PERIOD / (1 + 50e-6), atol=1e-15)
    assert table["lag_s"][2] == pytest.approx(lock, abs=1e-12)

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop  # noqa: E402
import run as model  # noqa: E402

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
    assert np.allclose(period[1:], loop.PERIOD, rtol=0, atol=1e-15)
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
    assert np.allclose(period[1:step - 1], loop.PERIOD, rtol=0, atol=1e-15)
    assert np.allclose(period[step - 1:], loop.PERIOD / (1 + 50e-6), rtol=0, atol=1e-15)
    assert table["lag_s"][2] == pytest.approx(lock, abs=1e-12)


def test_the_model_takes_the_decks_reference_offsets(parameters, tmp_path):
    lock = parameters["tdc_threshold_s"][3]
    offsets = np.zeros(14)
    offsets[2:] = np.random.default_rng(1).standard_normal(12) * 1e-12
    table, _ = loop.model_response(tmp_path, parameters, 64, (60, 68), 64, lock - 25e-12, 12, offsets=offsets)
    period = np.diff(table["reference_s"])
    assert period[1:13] * 1e12 == pytest.approx((loop.PERIOD + np.diff(offsets[1:])) * 1e12, abs=1e-3)
    assert table["lag_s"][2] == pytest.approx(lock - 25e-12, abs=1e-12)
    # the same run without them starts from the same lag, its reference edges on the grid
    plain, _ = loop.model_response(tmp_path / "plain", parameters, 64, (60, 68), 64, lock - 25e-12, 12)
    assert np.diff(plain["reference_s"])[1:] * 1e12 == pytest.approx(np.full(12, loop.PERIOD * 1e12), abs=1e-3)
    # both take the same code at row 2, so the feedback edge of row 3 is the same and only the reference moved
    assert table["count"][2] == plain["count"][2]
    assert table["lag_s"][3] * 1e12 == pytest.approx((plain["lag_s"][3] - offsets[3] + offsets[2]) * 1e12, abs=1e-3)


def test_the_model_refuses_offsets_past_its_table(parameters, tmp_path):
    program = model.build(tmp_path / "build")
    writes = model.preset_writes(64, 64.0, 64)
    for bad in ({model.OFFSET_EDGES + 1: 1e-12},):
        with pytest.raises(model.ModelError):
            model.write_stimulus(tmp_path / "stimulus.txt", {"cycles": 20, "edge_offset_s": bad})
    folder = tmp_path / "twice"
    folder.mkdir()
    (folder / "stimulus.txt").write_text("cycles 20\nedge_offset_s[5] 1e-12\nedge_offset_s[5] 2e-12\n")
    fit.write_parameters(folder / "parameters.txt", parameters)
    model.write_writes(folder / "writes.hex", writes)
    done = subprocess.run(["vvp", "-n", str(program), "+parameters=parameters.txt", "+writes=writes.hex",
                           "+stimulus=stimulus.txt", "+log=model.log"], cwd=folder, capture_output=True, text=True)
    assert "given twice" in done.stdout + done.stderr
    assert done.returncode != 0 or "fatal" in (done.stdout + done.stderr).lower()

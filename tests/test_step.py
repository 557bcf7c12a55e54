import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import step  # noqa: E402


def test_the_frequency_step_comes_settle_cycles_after_the_loop_acts():
    rising = step.stepped_edges(4, 3e-9, 8, 20, 50)
    period = np.diff(rising)
    held = 4 + 1 + 8
    assert rising[:4] == pytest.approx(loop.reference_edges(4), abs=1e-18)
    assert period[3] == pytest.approx(loop.PERIOD + 3e-9, abs=1e-18)
    assert np.allclose(period[4:held], loop.PERIOD, rtol=0, atol=1e-16)
    assert np.allclose(period[held:], loop.PERIOD / (1 + 50e-6), rtol=0, atol=1e-16)
    assert rising.size == 4 + 8 + 20 + 3


def test_a_step_down_lengthens_the_period():
    rising = step.stepped_edges(4, 0.0, 8, 20, -50)
    assert np.diff(rising)[-1] == pytest.approx(loop.PERIOD / (1 - 50e-6), rel=1e-12, abs=0)


def test_the_stepped_edges_read_as_a_ramp_from_the_step_on():
    first, ppm = 20, 50
    rising = step.stepped_edges(first, 2e-9, step.SETTLE_CYCLES, step.STEP_CYCLES, ppm)
    rows = step.SETTLE_CYCLES + step.STEP_CYCLES + 2
    offsets = loop.table_offsets(rising, first, rows)
    held = step.SETTLE_CYCLES + 2
    assert offsets[:held + 1] * 1e12 == pytest.approx(np.zeros(held + 1), abs=1e-6)
    later = np.arange(rows)[held + 1:] - held
    expected = -later * loop.PERIOD * (1 - 1 / (1 + ppm * 1e-6))
    assert offsets[held + 1:] * 1e12 == pytest.approx(expected * 1e12, abs=1e-6)
    # the model steps its own reference, so nothing is left for it to take
    beyond = offsets - loop.table_offsets(step.stepped_edges(first, 0.0, step.SETTLE_CYCLES, step.STEP_CYCLES, ppm),
                                          first, rows)
    assert np.max(np.abs(beyond)) < 1e-18


def test_the_run_holds_the_response_window():
    assert step.STEP_CYCLES >= step.RESPONSE_CYCLES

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
    assert rising[:4] == pytest.approx(loop.reference_edges(4))
    assert period[3] == pytest.approx(loop.PERIOD + 3e-9)
    assert np.allclose(period[4:held], loop.PERIOD, atol=1e-16)
    assert np.allclose(period[held:], loop.PERIOD / (1 + 50e-6), atol=1e-16)
    assert rising.size == 4 + 8 + 20 + 3


def test_a_step_down_lengthens_the_period():
    rising = step.stepped_edges(4, 0.0, 8, 20, -50)
    assert np.diff(rising)[-1] == pytest.approx(loop.PERIOD / (1 - 50e-6), rel=1e-12)

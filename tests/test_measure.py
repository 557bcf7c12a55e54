import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def square(frequency, delay, stop, points=20000, high=1.2):
    time = np.linspace(0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((time >= delay) & (phase < 0.5), high, 0.0)


# edge times

def test_rising_edges_of_a_sine():
    time = np.linspace(0.1e-9, 10e-9, 99001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 1.2e9 * time)
    edges = measure.crossings(time, value, 0.6, rising=True)
    assert edges[0] == pytest.approx(1 / 1.2e9, abs=1e-14)
    assert np.allclose(np.diff(edges), 1 / 1.2e9, atol=1e-14)


def test_falling_edges_are_not_rising_edges():
    time = np.linspace(0, 10e-9, 100001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 1.2e9 * time)
    falling = measure.crossings(time, value, 0.6, rising=False)
    assert falling[0] == pytest.approx(0.5 / 1.2e9, abs=1e-14)


def test_edge_interpolates_between_points():
    edges = measure.crossings([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6)
    assert edges == pytest.approx([1.5])


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# frequency from edges

def test_frequency_of_a_square_wave():
    time, value = square(40e6, 3e-9, 1e-6, points=400001)
    edges = measure.crossings(time, value, 0.6)
    assert measure.frequency(edges) == pytest.approx(40e6, rel=1e-4)


def test_frequency_catches_a_factor_of_two():
    edges = np.arange(10) * 1 / 600e6
    assert measure.frequency(edges) == pytest.approx(600e6, rel=1e-9)
    assert measure.frequency(edges[::2]) == pytest.approx(300e6, rel=1e-9)


def test_frequency_needs_edges_in_order():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1.0, 3.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.frequency([1.0, 2.0])


# pairing of reference and feedback edges

def test_pairing_keeps_the_sign_of_a_late_feedback():
    reference = np.arange(5) * 25e-9
    assert measure.pair_edges(reference, reference + 30e-12, 25e-9) == pytest.approx([30e-12] * 5)
    assert measure.pair_edges(reference + 30e-12, reference, 25e-9) == pytest.approx([-30e-12] * 5)


# lock judgement

def test_lock_when_codes_and_edges_hold():
    counts = [3, 4] * 20
    offsets = 50e-12 + 3e-12 * np.sin(np.arange(40))
    assert measure.lock_judgement(True, counts, offsets, 12e-12)["locked"] == 1


def test_no_lock_without_the_flag():
    assert measure.lock_judgement(False, [3, 4] * 20, np.zeros(40), 12e-12)["locked"] == 0


def test_no_lock_when_a_code_leaves_three_and_four():
    counts = [3, 4] * 19 + [5, 4]
    assert measure.lock_judgement(True, counts, np.zeros(40), 12e-12)["locked"] == 0


def test_no_lock_when_the_edge_wanders_more_than_a_step():
    offsets = np.zeros(40)
    offsets[10] = 20e-12
    result = measure.lock_judgement(True, [3, 4] * 20, offsets, 12e-12)
    assert result["locked"] == 0
    assert result["spread"] == pytest.approx(20e-12 - 0.5e-12)
    offsets[10] = -20e-12
    assert measure.lock_judgement(True, [3, 4] * 20, offsets, 12e-12)["locked"] == 0


def test_only_the_last_forty_cycles_count():
    counts = [8] * 30 + [3, 4] * 20
    assert measure.lock_judgement(True, counts, np.zeros(70), 12e-12)["locked"] == 1


def test_lock_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_judgement(True, [3, 4] * 10, np.zeros(20), 12e-12)


# power averaging

def test_power_of_two_supplies():
    time = np.linspace(0, 1e-6, 1001)
    ripple = 1e-3 * np.sin(2 * np.pi * 10e6 * time)
    pairs = [(np.full_like(time, 1.2), 5e-3 + ripple), (np.full_like(time, 1.2), 2e-3 + 0 * time)]
    assert measure.average_power(time, pairs, 0, 1e-6) == pytest.approx(1.2 * 7e-3, rel=1e-3)
    assert measure.average_power(time, pairs[:1], 0, 1e-6) == pytest.approx(1.2 * 5e-3, rel=1e-3)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(time, time)], 0.5e-6, 2e-6)


# waveform files

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 0.7\n 2e-9 1.2 0.1\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(0.1)


def test_missing_or_garbled_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 zz\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    path.write_text(" time v(a)\n 0 0\n 1e-9 0.2 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)

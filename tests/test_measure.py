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
    assert np.allclose(np.diff(edges), 1 / 1.2e9, rtol=0, atol=1e-14)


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
    assert measure.pair_edges(reference, reference + 30e-12, 25e-9) == pytest.approx([30e-12] * 5, abs=1e-18)
    assert measure.pair_edges(reference + 30e-12, reference, 25e-9) == pytest.approx([-30e-12] * 5, abs=1e-18)


# lock judgement

STEP = 12e-12


def limit_cycle(cycles=24, lag=6e-12, swing=2e-12):
    """Codes 3 and 4 alternating with the feedback lag moving half a swing either side of its mean."""
    counts = np.array([3, 4] * (cycles // 2))
    offsets = lag + np.where(counts == 4, swing / 2, -swing / 2)
    return counts, offsets


def test_lock_in_a_limit_cycle():
    counts, offsets = limit_cycle()
    result = measure.lock_judgement(True, counts, offsets, STEP)
    assert result["locked"] == 1
    assert result["spread"] == pytest.approx(1e-12, abs=1e-18)
    assert result["drift"] == pytest.approx(0.0, abs=1e-18)


def test_no_lock_without_the_flag():
    counts, offsets = limit_cycle()
    assert measure.lock_judgement(False, counts, offsets, STEP)["locked"] == 0


def test_the_first_loops_drifting_run_is_not_locked():
    # code 3 held for the last 45 cycles while the feedback lag drifted by 8 ps
    counts = np.array([5, 4, 4, 3, 4] + [3] * 45)
    offsets = np.concatenate([[30e-12, 18e-12, 14e-12, 9e-12, 12e-12], np.linspace(-2e-12, 6e-12, 45)])
    result = measure.lock_judgement(True, counts, offsets, STEP)
    assert result["locked"] == 0
    assert result["codes_held"] == 1 and result["both_codes"] == 0
    assert result["drift"] == pytest.approx(12 * 8e-12 / 44, abs=1e-18)


def test_no_lock_with_one_code_alone():
    offsets = np.full(24, 6e-12)
    assert measure.lock_judgement(True, [3] * 24, offsets, STEP)["locked"] == 0
    assert measure.lock_judgement(True, [4] * 24, offsets, STEP)["locked"] == 0


def test_no_lock_when_a_code_leaves_three_and_four():
    counts, offsets = limit_cycle()
    counts[5] = 5
    assert measure.lock_judgement(True, counts, offsets, STEP)["locked"] == 0
    counts[5] = 2
    assert measure.lock_judgement(True, counts, offsets, STEP)["locked"] == 0


def test_drift_between_the_halves_in_both_directions():
    counts, offsets = limit_cycle()
    for sign in (1, -1):
        # 1 ps between the halves holds, 2 ps does not, so a limit of half or twice 1.5 ps fails one case
        assert measure.lock_judgement(True, counts, offsets + sign * np.repeat([0, 1e-12], 12), STEP)["locked"] == 1
        result = measure.lock_judgement(True, counts, offsets + sign * np.repeat([0, 2e-12], 12), STEP)
        assert result["locked"] == 0
        assert result["drift"] == pytest.approx(sign * 2e-12, abs=1e-18)


def test_only_the_window_counts_for_drift():
    # a long approach before the window must not count as drift; a swapped or wrong half would
    counts, offsets = limit_cycle(48)
    offsets[:24] += 20e-12
    counts[:24] = 6
    assert measure.lock_judgement(True, counts, offsets, STEP)["locked"] == 1
    result = measure.lock_judgement(True, counts, offsets, STEP, cycles=48)
    assert result["locked"] == 0


def test_spread_is_taken_from_the_mean_not_peak_to_peak():
    counts, offsets = limit_cycle()
    # 0.6 step either side of the mean is 1.2 steps peak to peak, and holds
    wide = measure.lock_judgement(True, counts, np.where(counts == 4, 0.6, -0.6) * STEP, STEP)
    assert wide["locked"] == 1
    assert wide["spread"] == pytest.approx(0.6 * STEP, abs=1e-18)
    offsets = np.zeros(24)
    for sign in (1, -1):
        offsets[9] = sign * 1.2 * STEP
        result = measure.lock_judgement(True, counts, offsets, STEP)
        assert result["locked"] == 0
        assert result["spread"] == pytest.approx(1.2 * STEP * 23 / 24, abs=1e-18)


def test_one_turn_of_a_slow_drift_is_not_a_limit_cycle():
    # the hysteretic settle run: code 3 for 8 cycles, then 4 for 16, lag within a step, halves close
    counts = np.array([3] * 8 + [4] * 16)
    offsets = 8e-12 + np.concatenate([np.linspace(0, -1e-12, 8), np.linspace(-1e-12, 1.5e-12, 16)])
    result = measure.lock_judgement(True, counts, offsets, STEP)
    assert result["both_codes"] == 1 and result["changes"] == 1
    assert abs(result["drift"]) <= 1.5e-12 and result["spread"] <= STEP
    assert result["locked"] == 0


def test_four_changes_hold_and_three_do_not():
    offsets = np.full(24, 6e-12)
    four = np.array([3] * 6 + [4] * 6 + [3] * 6 + [4] * 3 + [3] * 3)
    three = np.array([3] * 6 + [4] * 6 + [3] * 6 + [4] * 6)
    assert measure.lock_judgement(True, four, offsets, STEP)["changes"] == 4
    assert measure.lock_judgement(True, four, offsets, STEP)["locked"] == 1
    assert measure.lock_judgement(True, three, offsets, STEP)["changes"] == 3
    assert measure.lock_judgement(True, three, offsets, STEP)["locked"] == 0


def test_the_models_limit_cycle_is_locked():
    # codes of the real-number model in lock at tt, noiseless, with its lag a step wide at most
    counts = np.array([int(code) for code in "443333443344333443334433"])
    offsets = 8e-12 + np.where(counts == 4, 0.3e-12, -0.3e-12)
    assert measure.lock_judgement(True, counts, offsets, STEP)["locked"] == 1


def test_lock_needs_a_whole_window():
    counts, offsets = limit_cycle()
    with pytest.raises(measure.MeasureError):
        measure.lock_judgement(True, counts[:20], offsets[:20], STEP)
    with pytest.raises(measure.MeasureError):
        measure.lock_judgement(True, counts, offsets, STEP, cycles=23)
    offsets[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lock_judgement(True, counts, offsets, STEP)


# tables and cycle frequency

def test_read_table(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("cycle time_s count\n1 2.5e-08 3\n2 5e-08 4\n")
    table = measure.read_table(path, ["time_s", "count"])
    assert table["count"].tolist() == [3, 4]
    assert table["time_s"][1] == pytest.approx(5e-8, abs=1e-18)


def test_missing_or_garbled_table_fails(tmp_path):
    path = tmp_path / "logic.log"
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["count"])
    path.write_text("cycle time_s count\n1 2.5e-08 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["count"])
    path.write_text("cycle time_s count\n1 2.5e-08\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["count"])
    path.write_text("cycle time_s\n1 2.5e-08\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["count"])
    path.write_text("cycle time_s count\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["count"])


def test_cycle_frequency_follows_a_step():
    # 1.2 GHz, then 1.2012 GHz from 25 ns on
    first = np.arange(0, 25e-9, 1 / 1.2e9)
    second = first[-1] + np.cumsum(np.full(60, 1 / 1.2012e9))
    edges = np.concatenate([first, second])
    frequency = measure.cycle_frequency(edges, [0.5e-9, 20e-9, 30e-9, 45e-9])
    assert frequency[0] == pytest.approx(1.2e9, rel=1e-9)
    assert frequency[2] == pytest.approx(1.2012e9, rel=1e-9)
    halved = measure.cycle_frequency(edges[::2], [0.5e-9, 20e-9])
    assert halved[0] == pytest.approx(0.6e9, rel=1e-9)


def test_cycle_frequency_needs_edges_around_its_boundaries():
    edges = np.arange(10) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.cycle_frequency(edges, [0.5e-9, 12e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_frequency(edges, [5e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_frequency(edges[:1], [0, 1e-9])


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


# failed simulations

def test_a_failed_simulation_is_caught():
    clean = "Circuit: STAVE settling\nNo. of Data Rows : 561\nngspice-45 done\n"
    assert not measure.ngspice_failed(0, clean)
    assert measure.ngspice_failed(1, clean)
    assert measure.ngspice_failed(0, clean + "FATAL: parameters.txt line 3: not a name and a number\n")
    assert measure.ngspice_failed(0, clean + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert measure.ngspice_failed(0, clean + "tran simulation(s) aborted\n")
    assert measure.ngspice_failed(0, clean + "Error: incomplete or empty netlist\n")
    assert measure.ngspice_failed(0, clean + "Error: no such vector v(outp)\n")
    assert measure.ngspice_failed(0, clean + "Warning: v(fb40) doesn't exist\n")
    assert measure.ngspice_failed(0, clean + "Error on line 12: unknown subckt, can't find stave_tdc\n")
    assert measure.ngspice_failed(0, clean + "wrdata: cannot open waves.txt\n")

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import figures  # noqa: E402
from figures import MeasureError  # noqa: E402

PERIOD = 25e-9


def flags(cycles, high_from, low_again=None):
    lock = np.zeros(cycles)
    lock[high_from:] = 1
    if low_again is not None:
        lock[low_again] = 0
    return np.arange(1, cycles + 1), lock


def edge(index):
    """Time of the clock edge of the log line at index (cycle index + 1)."""
    return (index + 0.5) * PERIOD


# lock time from a log

def test_lock_time_is_the_edge_where_the_flag_rose():
    cycle, lock = flags(4000, 2400)
    assert figures.lock_time(cycle, lock) == pytest.approx(edge(2400))


def test_lock_time_catches_a_factor_of_two():
    cycle, lock = flags(4000, 1200)
    assert figures.lock_time(cycle, lock) == pytest.approx(30.0125e-6)
    assert figures.lock_time(cycle, lock, reference_hz=20e6) == pytest.approx(60.025e-6)


def test_lock_time_takes_the_last_rise():
    cycle, lock = flags(4000, 1000, low_again=1500)
    assert figures.lock_time(cycle, lock) == pytest.approx(edge(1501))


def test_lock_time_counts_from_the_first_logged_cycle():
    cycle, lock = flags(4000, 1000)
    assert figures.lock_time(cycle + 100, lock) == pytest.approx(edge(1100))


def test_no_lock_when_the_flag_is_low_at_the_end():
    cycle, lock = flags(4000, 1000, low_again=3999)
    assert figures.lock_time(cycle, lock) is None
    cycle, lock = flags(4000, 4000)
    assert figures.lock_time(cycle, lock) is None


def test_no_lock_when_the_flag_is_held_too_briefly():
    cycle, lock = flags(4000, 3990)
    assert figures.lock_time(cycle, lock) is None
    assert figures.lock_time(cycle, lock, held=10) == pytest.approx(edge(3990))


def test_lock_time_rejects_a_garbled_log():
    cycle, lock = flags(100, 10)
    with pytest.raises(MeasureError):
        figures.lock_time(cycle, lock[:-1])
    with pytest.raises(MeasureError):
        figures.lock_time(cycle[::-1], lock)
    skipped = cycle.copy()
    skipped[50:] += 1
    with pytest.raises(MeasureError):
        figures.lock_time(skipped, lock)
    with pytest.raises(MeasureError):
        figures.lock_time(cycle - 1, lock)
    garbled = lock.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        figures.lock_time(cycle, garbled)
    garbled[50] = 2
    with pytest.raises(MeasureError):
        figures.lock_time(cycle, garbled)
    with pytest.raises(MeasureError):
        figures.lock_time([], [])


# worst of the reference phases

def test_worst_lock_time_in_both_orders():
    assert figures.worst_lock_time([30e-6, 95e-6, 40e-6], 250e-6) == pytest.approx(95e-6)
    assert figures.worst_lock_time([95e-6, 30e-6, 40e-6], 250e-6) == pytest.approx(95e-6)
    assert figures.worst_lock_time([40e-6, 30e-6, 95e-6], 250e-6) == pytest.approx(95e-6)


def test_a_run_that_did_not_lock_counts_its_full_length():
    assert figures.worst_lock_time([30e-6, None, 40e-6], 250e-6) == pytest.approx(250e-6)
    assert figures.worst_lock_time([None, 30e-6], 250e-6) == pytest.approx(250e-6)


def test_worst_lock_time_rejects_bad_input():
    with pytest.raises(MeasureError):
        figures.worst_lock_time([], 250e-6)
    with pytest.raises(MeasureError):
        figures.worst_lock_time([30e-6, float("nan")], 250e-6)
    with pytest.raises(MeasureError):
        figures.worst_lock_time([300e-6], 250e-6)
    with pytest.raises(MeasureError):
        figures.worst_lock_time([-1e-6], 250e-6)


# transfer and bandwidth

def modulated(frequency, response, amplitude=2e-12, cycles=4000, delay=5e-12):
    """Reference edges with sinusoidal phase modulation and feedback edges that follow them by response."""
    nominal = np.arange(cycles) * PERIOD
    angle = 2 * np.pi * frequency * nominal
    reference = nominal + amplitude * np.sin(angle)
    feedback = nominal + delay + amplitude * abs(response) * np.sin(angle + np.angle(response))
    return reference, feedback


def closed_loop(frequency, corner=500e3, damping=0.9):
    """A type-2 loop's closed-loop response whose -3 dB frequency is worked out numerically by the test."""
    natural = corner / 2.0
    s = 2j * np.pi * np.asarray(frequency, float)
    omega = 2 * np.pi * natural
    return (2 * damping * omega * s + omega ** 2) / (s ** 2 + 2 * damping * omega * s + omega ** 2)


def exact_corner(response):
    grid = np.geomspace(10e3, 10e6, 200001)
    magnitude = np.abs(response(grid))
    return grid[np.nonzero(magnitude < 1 / np.sqrt(2))[0][0]]


def test_transfer_of_a_known_response():
    for frequency, response in ((200e3, 0.9 * np.exp(-0.3j)), (700e3, 0.45 * np.exp(-1.2j))):
        reference, feedback = modulated(frequency, response)
        assert figures.transfer(reference, feedback, frequency) == pytest.approx(response, abs=1e-3)


def test_transfer_catches_a_factor_of_two_and_a_swapped_sign():
    reference, feedback = modulated(300e3, 0.5)
    assert figures.transfer(reference, feedback, 300e3) == pytest.approx(0.5, abs=1e-3)
    reference, feedback = modulated(300e3, -1.0)
    assert figures.transfer(reference, feedback, 300e3) == pytest.approx(-1.0, abs=1e-3)


def test_transfer_ignores_a_frequency_offset_and_noise():
    reference, feedback = modulated(400e3, 0.8 * np.exp(-0.5j))
    ramp = np.arange(reference.size) * 1e-15
    noise = np.random.default_rng(7).normal(0, 0.3e-12, reference.size)
    assert figures.transfer(reference + ramp, feedback + ramp + noise, 400e3) == pytest.approx(
        0.8 * np.exp(-0.5j), abs=0.02)


def test_transfer_rejects_bad_input():
    reference, feedback = modulated(300e3, 1.0)
    with pytest.raises(MeasureError):
        figures.transfer(reference, feedback[:-1], 300e3)
    garbled = feedback.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        figures.transfer(reference, garbled, 300e3)
    with pytest.raises(MeasureError):
        figures.transfer(reference[:20], feedback[:20], 300e3)
    with pytest.raises(MeasureError):
        figures.transfer(reference, feedback, 0.0)
    flat = np.arange(reference.size) * PERIOD
    with pytest.raises(MeasureError):
        figures.transfer(flat, flat, 300e3)


FREQUENCIES = np.array([100e3, 200e3, 300e3, 400e3, 500e3, 600e3, 800e3, 1000e3, 1500e3, 2000e3])


def test_bandwidth_of_a_known_loop():
    for corner in (300e3, 500e3, 900e3):
        response = lambda frequency: closed_loop(frequency, corner)  # noqa: E731
        measured = figures.bandwidth(FREQUENCIES, response(FREQUENCIES))
        assert measured == pytest.approx(exact_corner(response), rel=0.04)


def test_bandwidth_from_runs_of_modulated_edges():
    transfers = []
    for frequency in FREQUENCIES:
        reference, feedback = modulated(frequency, closed_loop(frequency))
        transfers.append(figures.transfer(reference, feedback, frequency))
    exact = exact_corner(closed_loop)
    assert figures.bandwidth(FREQUENCIES, transfers) == pytest.approx(exact, rel=0.04)


def test_bandwidth_catches_a_factor_of_two():
    narrow = figures.bandwidth(FREQUENCIES, closed_loop(FREQUENCIES, 400e3))
    wide = figures.bandwidth(FREQUENCIES, closed_loop(FREQUENCIES, 800e3))
    assert wide / narrow == pytest.approx(2.0, rel=0.06)


def test_bandwidth_does_not_depend_on_the_order_of_the_runs():
    order = np.array([5, 0, 9, 2, 7, 1, 8, 3, 6, 4])
    assert figures.bandwidth(FREQUENCIES[order], closed_loop(FREQUENCIES[order])) == pytest.approx(
        figures.bandwidth(FREQUENCIES, closed_loop(FREQUENCIES)))


def test_bandwidth_beyond_the_range_is_none():
    assert figures.bandwidth(FREQUENCIES[:4], closed_loop(FREQUENCIES[:4])) is None


def test_bandwidth_fails_for_an_inverted_or_weak_loop():
    with pytest.raises(MeasureError):
        figures.bandwidth(FREQUENCIES, -closed_loop(FREQUENCIES))
    with pytest.raises(MeasureError):
        figures.bandwidth(FREQUENCIES, 0.5 * closed_loop(FREQUENCIES))


def test_bandwidth_rejects_bad_input():
    with pytest.raises(MeasureError):
        figures.bandwidth(FREQUENCIES, closed_loop(FREQUENCIES)[:-1])
    with pytest.raises(MeasureError):
        figures.bandwidth([100e3, 100e3], [1.0, 0.5])
    with pytest.raises(MeasureError):
        figures.bandwidth([100e3, np.nan], [1.0, 0.5])
    with pytest.raises(MeasureError):
        figures.bandwidth([100e3, 200e3], [1.0, np.nan])


# deterministic jitter from edges

def edges600(displacement, count=6000, drift=0.0):
    number = np.arange(count)
    return number * (1 / 600e6) * (1 + drift) + displacement(number)


def test_peak_to_peak_of_a_known_displacement():
    # a 40 MHz pattern of 15 clk600 edges, sampled at its peaks
    wave = lambda number: 1.5e-12 * np.sin(2 * np.pi * (number + 3.75) / 15)  # noqa: E731
    assert figures.peak_to_peak(edges600(wave)) == pytest.approx(3.0e-12, rel=0.02, abs=0)


def test_peak_to_peak_catches_a_factor_of_two():
    step = lambda number: np.where(number % 15 < 5, 1.0e-12, 0.0)  # noqa: E731
    assert figures.peak_to_peak(edges600(step)) == pytest.approx(1.0e-12, rel=0.01, abs=0)
    double = lambda number: np.where(number % 15 < 5, 2.0e-12, 0.0)  # noqa: E731
    assert figures.peak_to_peak(edges600(double)) == pytest.approx(2.0e-12, rel=0.01, abs=0)


def test_mean_period_is_removed():
    assert figures.peak_to_peak(edges600(lambda number: 0.0 * number, drift=50e-6)) < 1e-18


def test_one_late_edge_counts_once():
    late = lambda number: np.where(number == 3000, 2.0e-12, 0.0)  # noqa: E731
    assert figures.peak_to_peak(edges600(late)) == pytest.approx(2.0e-12, rel=0.01, abs=0)
    early = lambda number: np.where(number == 3000, -2.0e-12, 0.0)  # noqa: E731
    assert figures.peak_to_peak(edges600(early)) == pytest.approx(2.0e-12, rel=0.01, abs=0)


def test_peak_to_peak_rejects_bad_edges():
    edges = edges600(lambda number: 0.0 * number)
    swapped = edges.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError):
        figures.peak_to_peak(swapped)
    garbled = edges.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        figures.peak_to_peak(garbled)
    with pytest.raises(MeasureError):
        figures.peak_to_peak(edges[:2])
    with pytest.raises(MeasureError):
        figures.peak_to_peak([])


# bandwidth from a fitted loop

def test_design_gains_give_the_plans_bandwidth():
    # the plan's a = 0.059 and b = 0.00087 with the half-cycle update close at 497 kHz
    assert figures.loop_bandwidth(0.059, 0.00087) == pytest.approx(497e3, rel=0.005)


def test_loop_response_follows_at_low_frequency_and_falls_above():
    low, high = figures.loop_response(0.059, 0.00087, [1e3, 10e6])
    assert abs(low) == pytest.approx(1.0, abs=1e-3) and abs(np.angle(low)) < 0.01
    assert abs(high) < 0.1


def test_fit_recovers_known_gains():
    for proportional, integral in ((0.059, 0.00087), (0.03, 0.0004), (0.1, 0.002)):
        transfers = figures.loop_response(proportional, integral, FREQUENCIES)
        fitted = figures.fit_loop(FREQUENCIES, transfers)
        assert fitted[0] == pytest.approx(proportional, rel=0.01)
        assert fitted[1] == pytest.approx(integral, rel=0.01)
        assert fitted[3] is None


def test_fitted_bandwidth_catches_a_factor_of_two():
    narrow = figures.fit_loop(FREQUENCIES, figures.loop_response(0.04, 0.0006, FREQUENCIES))
    wide = figures.fit_loop(FREQUENCIES, figures.loop_response(0.08, 0.0012, FREQUENCIES))
    assert wide[0] / narrow[0] == pytest.approx(2.0, rel=0.02)
    ratio = figures.loop_bandwidth(*wide[:2]) / figures.loop_bandwidth(*narrow[:2])
    assert 1.7 < ratio < 2.3


def test_fit_averages_out_measurement_noise():
    rng = np.random.default_rng(3)
    exact = figures.loop_bandwidth(0.059, 0.00087)
    for _ in range(3):
        transfers = figures.loop_response(0.059, 0.00087, FREQUENCIES)
        transfers = transfers * (1 + rng.normal(0, 0.05, FREQUENCIES.size) + 1j * rng.normal(0, 0.05, FREQUENCIES.size))
        fitted = figures.fit_loop(FREQUENCIES, transfers)
        assert figures.loop_bandwidth(*fitted[:2]) == pytest.approx(exact, rel=0.06)


def test_fit_from_runs_of_modulated_edges_in_any_order():
    order = np.array([3, 7, 0, 5, 1, 6, 2, 4])
    frequencies = FREQUENCIES[:8][order]
    transfers = []
    for frequency in frequencies:
        reference, feedback = modulated(frequency, figures.loop_response(0.059, 0.00087, frequency))
        transfers.append(figures.transfer(reference, feedback, frequency))
    fitted = figures.fit_loop(frequencies, transfers)
    assert figures.loop_bandwidth(*fitted[:2]) == pytest.approx(497e3, rel=0.01)


def test_fit_fails_for_an_inverted_or_foreign_response():
    with pytest.raises(MeasureError):
        figures.fit_loop(FREQUENCIES, -figures.loop_response(0.059, 0.00087, FREQUENCIES))
    foreign = np.where(FREQUENCIES < 700e3, 1.0, 0.1 + 0j)
    with pytest.raises(MeasureError):
        figures.fit_loop(FREQUENCIES, foreign)


def test_fit_rejects_bad_input():
    transfers = figures.loop_response(0.059, 0.00087, FREQUENCIES)
    with pytest.raises(MeasureError):
        figures.fit_loop(FREQUENCIES, transfers[:-1])
    with pytest.raises(MeasureError):
        figures.fit_loop(FREQUENCIES[:3], transfers[:3])
    garbled = transfers.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        figures.fit_loop(FREQUENCIES, garbled)


def test_fit_leaves_out_one_spoilt_point():
    rng = np.random.default_rng(5)
    transfers = figures.loop_response(0.059, 0.00087, FREQUENCIES)
    transfers = transfers * (1 + rng.normal(0, 0.02, FREQUENCIES.size))
    for spoilt in (4, 1):
        damaged = transfers.copy()
        damaged[spoilt] = 1.05 * np.exp(-1j)
        proportional, integral, misfit, dropped = figures.fit_loop(FREQUENCIES, damaged)
        assert dropped == spoilt
        assert figures.loop_bandwidth(proportional, integral) == pytest.approx(497e3, rel=0.03)
    assert figures.fit_loop(FREQUENCIES, transfers)[3] is None

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import tdc_sweep  # noqa: E402

THRESHOLDS = np.array([-31.0, -20.5, -10.0, 1.5, 11.0, 22.0, 33.5, 44.0]) * 1e-12


def ideal_counts(lags, thresholds=THRESHOLDS):
    return np.array([int(np.sum(thresholds <= lag)) for lag in lags])


# brackets and thresholds

def test_thresholds_from_a_fine_sweep():
    lags = np.arange(-60e-12, 70e-12, 0.5e-12)
    result = tdc_sweep.summary(tdc_sweep.brackets(lags, ideal_counts(lags)))
    assert np.allclose(result["thresholds_s"], THRESHOLDS, atol=0.25e-12)
    assert result["lock_point_s"] == pytest.approx(1.5e-12, abs=0.25e-12)
    assert result["largest_step_s"] == pytest.approx(11.5e-12, abs=0.5e-12)
    assert result["mean_step_s"] == pytest.approx(75e-12 / 7, abs=0.1e-12)
    assert result["resolution_s"] <= 0.25e-12


def test_order_of_the_conversions_does_not_matter():
    lags = np.arange(-60e-12, 70e-12, 2e-12)
    shuffled = np.random.default_rng(3).permutation(lags.size)
    forward = tdc_sweep.brackets(lags, ideal_counts(lags))
    assert tdc_sweep.brackets(lags[shuffled], ideal_counts(lags)[shuffled]) == forward


def test_a_count_that_falls_as_the_lag_rises_fails():
    lags = np.arange(-60e-12, 70e-12, 2e-12)
    counts = ideal_counts(lags)
    counts[40] = 0
    with pytest.raises(measure.MeasureError):
        tdc_sweep.brackets(lags, counts)


def test_a_sweep_that_misses_an_end_fails():
    lags = np.arange(-25e-12, 70e-12, 2e-12)
    with pytest.raises(measure.MeasureError):
        tdc_sweep.brackets(lags, ideal_counts(lags))
    lags = np.arange(-60e-12, 40e-12, 2e-12)
    with pytest.raises(measure.MeasureError):
        tdc_sweep.brackets(lags, ideal_counts(lags))


def test_the_lock_point_is_the_three_four_boundary():
    # a swapped index (the 4/5 or 2/3 boundary) would miss by a whole step
    lags = np.arange(-60e-12, 70e-12, 0.25e-12)
    result = tdc_sweep.summary(tdc_sweep.brackets(lags, ideal_counts(lags)))
    assert result["lock_point_s"] == pytest.approx(THRESHOLDS[3], abs=0.2e-12)
    assert abs(result["lock_point_s"] - THRESHOLDS[4]) > 5e-12


def test_steps_picks_the_largest_in_either_place():
    lags = np.arange(-60e-12, 90e-12, 0.25e-12)
    wide_first = THRESHOLDS.copy()
    wide_first[1:] += 8e-12
    wide_last = THRESHOLDS.copy()
    wide_last[-1] += 8e-12
    for thresholds in (wide_first, wide_last):
        result = tdc_sweep.summary(tdc_sweep.brackets(lags, ideal_counts(lags, thresholds)))
        assert result["largest_step_s"] == pytest.approx(np.max(np.diff(thresholds)), abs=0.3e-12)


def test_reference_edges_are_placed_ahead_of_the_feedback():
    feedback = np.array([10e-9, 15e-9, 20e-9])
    edges = tdc_sweep.placed(feedback, [5e-12, -5e-12], 60e-12)
    assert edges == pytest.approx([10e-9 - 65e-12, 15e-9 - 55e-12])


# conversions read from waveforms

def waveform(edges, stop, points_per_ns=200, rise=40e-12, vdd=1.2):
    time = np.linspace(0, stop, int(stop * 1e9 * points_per_ns))
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / rise + 0.5, 0, 1) * ((time - edge) < 2e-9))
    return time, value * vdd


def synthetic_conversions(lags, vdd=1.2):
    period = tdc_sweep.CONVERSION
    references = 5e-9 + period * np.arange(len(lags))
    stop = references[-1] + period
    time, reference = waveform(references, stop)
    _, feedback = waveform(references + np.asarray(lags), stop)
    waves = {"time": time, "v(ref)": reference, "v(fb40)": feedback}
    counts = ideal_counts(lags)
    for bit in range(tdc_sweep.STAGES):
        level = np.zeros_like(time)
        for edge, count in zip(references, counts):
            level = np.where(time > edge + 1e-9, vdd if count > bit else 0.0, level)
        waves[f"v(q{bit})"] = level
    return waves, references - 30e-12, counts


def test_conversions_read_lag_and_count():
    lags = np.array([12e-12, -25e-12, 40e-12, 0.0])
    waves, sources, counts = synthetic_conversions(lags)
    offsets, read = tdc_sweep.conversions(waves, 1.2, sources)
    assert offsets == pytest.approx(lags, abs=0.05e-12)
    assert read.tolist() == counts.tolist()


def test_conversions_keep_the_sign_of_the_lag():
    lags = np.array([20e-12, -20e-12])
    waves, sources, _ = synthetic_conversions(lags)
    swapped = dict(waves, **{"v(ref)": waves["v(fb40)"], "v(fb40)": waves["v(ref)"]})
    offsets, _ = tdc_sweep.conversions(swapped, 1.2, sources)
    assert offsets == pytest.approx(-lags, abs=0.05e-12)


def test_conversions_need_a_reference_edge_after_each_source_edge():
    waves, sources, _ = synthetic_conversions(np.array([0.0, 10e-12]))
    with pytest.raises(measure.MeasureError):
        tdc_sweep.conversions(waves, 1.2, sources + 2e-9)


# rising and falling sweeps

def hysteretic_sweep(lags, rising, falling):
    """Counts of a detector whose arbiter k switches on above rising[k] and off below falling[k]."""
    state = np.zeros(len(rising), bool)
    counts = []
    for lag in lags:
        state = (state | (lag >= rising)) & (lag >= falling)
        counts.append(int(state.sum()))
    return np.array(counts)


def test_a_detector_without_memory_gives_common_brackets():
    up_lags = np.arange(-60e-12, 70e-12, 5e-12)
    lags = np.concatenate([up_lags, up_lags[::-1][1:]])
    counts = hysteretic_sweep(lags, THRESHOLDS, THRESHOLDS)
    up = tdc_sweep.brackets(lags[:up_lags.size], counts[:up_lags.size])
    down = tdc_sweep.brackets(lags[up_lags.size - 1:], counts[up_lags.size - 1:])
    common, hysteresis = tdc_sweep.both_ways(up, down)
    assert hysteresis == 0.0
    assert all(low < threshold <= high for (low, high), threshold in zip(common, THRESHOLDS))


def test_hysteresis_is_rising_less_falling():
    up_lags = np.arange(-80e-12, 90e-12, 5e-12)
    lags = np.concatenate([up_lags, up_lags[::-1][1:]])
    falling = THRESHOLDS - np.array([10, 10, 10, 20, 10, 10, 10, 10]) * 1e-12
    counts = hysteretic_sweep(lags, THRESHOLDS, falling)
    up = tdc_sweep.brackets(lags[:up_lags.size], counts[:up_lags.size])
    down = tdc_sweep.brackets(lags[up_lags.size - 1:], counts[up_lags.size - 1:])
    common, hysteresis = tdc_sweep.both_ways(up, down)
    assert common is None
    # the largest is picked wherever it is, and its sign says rising minus falling
    assert hysteresis == pytest.approx(20e-12, abs=5e-12)
    swapped, reversed_hysteresis = tdc_sweep.both_ways(down, up)
    assert reversed_hysteresis < 0


# small memory and shared brackets

def test_a_fall_within_the_tolerance_is_memory_not_failure():
    lags = np.arange(-60e-12, 70e-12, 2e-12)
    counts = ideal_counts(lags)
    # a conversion 0.3 ps above the 3/4 boundary reads 3, as a detector with 0.3 ps of memory may
    lags = np.append(lags, THRESHOLDS[3] + 0.3e-12)
    counts = np.append(counts, 3)
    extra = np.append(lags, THRESHOLDS[3] + 0.1e-12)
    counts_extra = np.append(counts, 4)
    bounds = tdc_sweep.brackets(extra, counts_extra, 2.5e-12)
    assert bounds[3][0] == pytest.approx(THRESHOLDS[3] + 0.1e-12)
    assert bounds[3][1] == pytest.approx(THRESHOLDS[3] + 0.3e-12)
    assert tdc_sweep.memory(extra, counts_extra) == pytest.approx(0.2e-12)
    with pytest.raises(measure.MeasureError):
        tdc_sweep.brackets(extra, counts_extra, 0.1e-12)


def test_memory_is_zero_without_a_fall_and_catches_a_wide_one():
    lags = np.arange(-60e-12, 70e-12, 2e-12)
    assert tdc_sweep.memory(lags, ideal_counts(lags)) == 0.0
    counts = ideal_counts(lags)
    wrong = np.argmin(np.abs(lags - 20e-12))
    counts[wrong] = 3
    # the lowest lag that read 4 lies between 1.5 and 3.5 ps, the highest that read 3 at 20 ps
    assert tdc_sweep.memory(lags, counts) == pytest.approx(lags[wrong] - lags[lags >= THRESHOLDS[3]].min())
    with pytest.raises(measure.MeasureError):
        tdc_sweep.brackets(lags, counts, 2.5e-12)


def test_refinement_gives_a_shared_range_more_points():
    ranges = [(0.0, 6e-12), (10e-12, 16e-12), (10e-12, 16e-12)]
    lags = tdc_sweep.refinement(ranges, 3)
    assert lags.size == 9 and np.unique(lags).size == 9
    assert np.sum((lags > 10e-12) & (lags < 16e-12)) == 6
    assert np.allclose(np.diff(np.sort(lags[lags < 7e-12])), 1.5e-12)


def test_both_ways_accepts_brackets_within_the_tolerance():
    up = [(0.0, 2e-12), (10e-12, 12e-12)]
    down = [(2.4e-12, 4e-12), (9e-12, 11e-12)]
    ranges, hysteresis = tdc_sweep.both_ways(up, down, 0.5e-12)
    assert hysteresis == 0.0
    assert ranges == [(0.0, 4e-12), (9e-12, 12e-12)]
    assert tdc_sweep.both_ways(up, down, 0.2e-12)[0] is None

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import tdc  # noqa: E402

# unequal steps: the largest (12.5 ps) lies between thresholds 5 and 6, the smallest (8 ps) next to it
THRESHOLDS = np.array([-31.0, -20.5, -10.0, 1.5, 11.0, 23.5, 31.5, 42.0]) * 1e-12


def ideal_counts(lags, thresholds=THRESHOLDS):
    return np.array([int(np.sum(thresholds <= lag)) for lag in lags])


class Detector:
    """Counts of a detector whose arbiter k turns on at or above rising[k] and off below falling[k]."""

    def __init__(self, rising=THRESHOLDS, falling=None, last=0):
        self.rising = np.asarray(rising, float)
        self.falling = self.rising if falling is None else np.asarray(falling, float)
        self.state = np.arange(tdc.STAGES) < last

    def convert(self, lag):
        self.state = (self.state | (lag >= self.rising)) & (lag >= self.falling)
        return int(self.state.sum())


def search(detector, width=tdc.WIDTH, aim=0.0, seed=0, last=0):
    """The bisection driven by next_lags on a synthetic detector, each lag missed by up to aim."""
    rng = np.random.default_rng(seed)
    lags, counts, previous = [], [], []
    for round_number in range(tdc.ROUNDS + 1):
        wanted = tdc.next_lags(np.array(lags), np.array(counts, int), np.array(previous, int), np.zeros(len(lags)),
                               round_number, last, width)
        if not wanted:
            return np.array(lags), np.array(counts, int), np.array(previous, int), round_number
        for lag in wanted:
            lag += rng.uniform(-aim, aim)
            count = detector.convert(lag)
            lags.append(lag)
            counts.append(count)
            previous.append(last)
            last = count
    raise AssertionError("the search did not end")


# the bisection

def test_the_bisection_converges_to_known_thresholds():
    lags, counts, previous, rounds = search(Detector(), aim=0.1e-12)
    result = tdc.characterisation(lags, counts, previous, np.zeros(lags.size))
    assert result["resolution_s"] <= tdc.WIDTH / 2
    assert np.all(np.abs(np.array(result["thresholds_s"]) - THRESHOLDS) <= result["resolution_s"] + 1e-18)
    assert result["hysteresis_s"] == 0.0
    assert rounds <= tdc.ROUNDS
    # eight brackets halved from 230 ps to 0.5 ps cost about 8 log2(12 / 0.5) after a coarse start
    assert lags.size < 70


def test_the_width_sets_the_resolution_and_the_cost():
    fine = search(Detector(), width=0.25e-12)
    coarse = search(Detector(), width=1e-12)
    for lags, counts, previous, _ in (fine, coarse):
        result = tdc.characterisation(lags, counts, previous, np.zeros(lags.size))
        assert np.all(np.abs(np.array(result["thresholds_s"]) - THRESHOLDS) <= result["resolution_s"] + 1e-18)
    assert tdc.characterisation(*fine[:3], np.zeros(fine[0].size))["resolution_s"] <= 0.125e-12
    assert coarse[0].size < fine[0].size


def test_each_round_halves_every_bracket_at_once():
    # one conversion at 5 ps tells all eight arbiters their side
    brackets = tdc.bounds([5e-12], ideal_counts([5e-12]))
    assert np.all(np.isinf(brackets[:4, 0])) and np.all(brackets[:4, 1] == 5e-12)
    assert np.all(brackets[4:, 0] == 5e-12) and np.all(np.isinf(brackets[4:, 1]))
    low, high = (tdc.SPAN[0] + 5e-12) / 2, (5e-12 + tdc.SPAN[1]) / 2
    assert tdc.halving(brackets, tdc.WIDTH, descending=False) == pytest.approx([low, high], abs=1e-18)
    assert tdc.halving(brackets, tdc.WIDTH, descending=True) == pytest.approx([high, low], abs=1e-18)
    assert tdc.halving(tdc.bounds([], []), tdc.WIDTH, False) == pytest.approx([sum(tdc.SPAN) / 2], abs=1e-18)


def test_a_narrow_bracket_that_its_conversions_keep_missing_closes():
    brackets = np.array([[-1e-12, 1e-12]] + [[k * 10e-12, k * 10e-12 + 0.5e-12] for k in range(1, tdc.STAGES)])
    assert tdc.halving(brackets, tdc.WIDTH, False) == pytest.approx([0.0], abs=1e-18)
    assert tdc.halving(brackets, tdc.WIDTH, False, aims=[0.1e-12, -0.2e-12]) == pytest.approx([0.0], abs=1e-18)
    assert tdc.halving(brackets, tdc.WIDTH, False, aims=[0.1e-12, -0.2e-12, 0.0, 30e-12]) == []
    # a bracket wider than MISSED_WIDTH is probed however often it was missed
    wide = brackets.copy()
    wide[0] = [-tdc.MISSED_WIDTH / 2 - 0.1e-12, tdc.MISSED_WIDTH / 2 + 0.1e-12]
    assert tdc.halving(wide, tdc.WIDTH, False, aims=[0.0] * 5) == pytest.approx([0.0], abs=1e-18)


def test_the_order_of_the_conversions_does_not_matter():
    lags = np.arange(-60e-12, 70e-12, 2e-12)
    shuffled = np.random.default_rng(3).permutation(lags.size)
    forward = tdc.bounds(lags, ideal_counts(lags))
    assert np.array_equal(tdc.bounds(lags[shuffled], ideal_counts(lags)[shuffled]), forward)


def test_a_threshold_outside_the_span_widens_it():
    wide = THRESHOLDS.copy()
    wide[0], wide[-1] = -100e-12, 90e-12
    lags, counts, previous, _ = search(Detector(wide))
    result = tdc.characterisation(lags, counts, previous, np.zeros(lags.size))
    assert np.all(np.abs(np.array(result["thresholds_s"]) - wide) <= result["resolution_s"] + 1e-18)
    assert lags.min() < tdc.SPAN[0] - 40e-12 and lags.max() > tdc.SPAN[1] + 20e-12


def test_a_threshold_beyond_the_reach_fails():
    far = THRESHOLDS.copy()
    far[0] = tdc.REACH[0] - 10e-12
    with pytest.raises(measure.MeasureError, match="beyond"):
        search(Detector(far))


def test_a_margin_keeps_an_early_conversion_from_narrowing_a_bracket():
    # conversions 1 ps above the 3/4 boundary read while the branch still settled, 1.95 mV and 13.45 mV below
    # the median of the six levels, 1.18345 V
    lags = np.array([1e-12, 1e-12, -3e-12, 3e-12, -20e-12, 20e-12]) + THRESHOLDS[3]
    counts = ideal_counts(lags)
    margins = tdc.margins_of(np.array([1.1815, 1.170, 1.1836, 1.1835, 1.1835, 1.1834]))
    assert margins[0] == pytest.approx((1.95e-3 - tdc.LEVEL_SPREAD) * tdc.SUPPLY_SENSITIVITY, abs=1e-18)
    assert margins[1] == np.inf and np.all(margins[2:] == 0.0)
    assert tdc.bounds(lags, counts, margins)[3, 1] == pytest.approx(THRESHOLDS[3] + 1e-12 + margins[0], abs=1e-18)
    assert tdc.bounds(lags[1:], counts[1:], margins[1:])[3, 1] == pytest.approx(THRESHOLDS[3] + 3e-12, abs=1e-18)
    assert tdc.bounds(lags, counts)[3, 1] == pytest.approx(THRESHOLDS[3] + 1e-12, abs=1e-18)


def test_one_conversion_that_draws_the_branch_down_moves_no_margin():
    levels = np.array([1.1835, 1.1834, 1.1836, 1.1835, 1.1835, 1.1834, 1.1836, 1.1826])
    assert tdc.settled(levels) == pytest.approx(1.1835)
    margins = tdc.margins_of(levels)
    # the last lies 0.9 mV below the settled level, within the 1 mV spread
    assert np.all(margins == 0.0)


# steps and lock point from known thresholds

def tight(thresholds, half=0.05e-12):
    return np.column_stack([thresholds - half, thresholds + half])


def test_steps_mean_largest_and_lock_point():
    result = tdc.summary(tight(THRESHOLDS))
    assert result["thresholds_s"] == pytest.approx(THRESHOLDS.tolist(), abs=1e-18)
    steps = [10.5e-12, 10.5e-12, 11.5e-12, 9.5e-12, 12.5e-12, 8e-12, 10.5e-12]
    assert result["steps_s"] == pytest.approx(steps, abs=1e-18)
    assert result["mean_step_s"] == pytest.approx(73e-12 / 7, abs=1e-18)
    assert result["largest_step_s"] == pytest.approx(12.5e-12, abs=1e-18)
    # the 3/4 boundary, not the 4/5 or 2/3 one
    assert result["lock_point_s"] == pytest.approx(1.5e-12, abs=1e-18)
    assert result["resolution_s"] == pytest.approx(0.05e-12, abs=1e-18)


@pytest.mark.parametrize("place", [0, 3, 6])
def test_the_largest_step_is_found_wherever_it_lies(place):
    steps = np.full(7, 10e-12)
    steps[place] = 14e-12
    steps[(place + 1) % 7] = 7e-12
    thresholds = -35e-12 + np.concatenate([[0], np.cumsum(steps)])
    result = tdc.summary(tight(thresholds))
    assert result["largest_step_s"] == pytest.approx(14e-12, abs=1e-18)
    assert result["steps_s"][place] == pytest.approx(14e-12, abs=1e-18)


def test_brackets_given_high_end_first_keep_their_sign():
    result = tdc.summary(tight(THRESHOLDS)[:, ::-1])
    assert result["lock_point_s"] == pytest.approx(1.5e-12, abs=1e-18)
    assert result["steps_s"][0] > 0


def test_crossing_thresholds_fail():
    thresholds = THRESHOLDS.copy()
    thresholds[4] = thresholds[3] - 1e-12
    with pytest.raises(measure.MeasureError):
        tdc.summary(tight(thresholds))


# memory

def test_a_count_that_falls_by_more_than_a_quarter_step_fails():
    lags = np.arange(-60e-12, 70e-12, 2e-12)
    counts = ideal_counts(lags)
    counts[np.argmin(np.abs(lags - 20e-12))] = 3
    with pytest.raises(measure.MeasureError, match="falls below 4"):
        tdc.characterisation(lags, counts, np.r_[0, counts[:-1]], np.zeros(lags.size))


def test_a_fall_within_the_tolerance_is_reported_as_hysteresis():
    lags = np.arange(-60e-12, 70e-12, 2e-12)
    lags = np.concatenate([lags, [THRESHOLDS[3] + 0.3e-12, THRESHOLDS[3] + 0.1e-12]])
    counts = np.concatenate([ideal_counts(lags[:-2]), [3, 4]])
    result = tdc.characterisation(lags, counts, np.r_[0, counts[:-1]], np.zeros(lags.size))
    assert result["hysteresis_s"] == pytest.approx(0.2e-12, abs=1e-18)
    assert result["memoryless"] is True
    assert result["thresholds_s"][3] == pytest.approx(THRESHOLDS[3] + 0.2e-12, abs=1e-15)


def test_a_memory_that_holds_the_last_decision_fails_the_search():
    # arbiters that keep their last decision over 5 ps, twice the quarter step
    with pytest.raises(measure.MeasureError, match="falls below"):
        search(Detector(THRESHOLDS + 2.5e-12, THRESHOLDS - 2.5e-12))


def test_a_memory_within_the_quarter_step_is_measured_once_it_shows():
    # arbiters that keep their last decision over 2 ps, less than the quarter step of 2.6 ps
    rising, falling = THRESHOLDS + 1e-12, THRESHOLDS - 1e-12
    lags, counts, previous, _ = search(Detector(rising, falling), aim=0.1e-12)
    result = tdc.characterisation(lags, counts, previous, np.zeros(lags.size))
    assert 1.2e-12 < result["hysteresis_s"] <= 2e-12
    shown = np.array(result["rising_thresholds_s"]) - np.array(result["falling_thresholds_s"])
    assert np.max(shown) == pytest.approx(2e-12, abs=0.7e-12)
    assert np.all(np.abs(np.array(result["thresholds_s"]) - THRESHOLDS) <= 1e-12 + result["resolution_s"])


def test_a_memory_never_reads_wider_than_it_is():
    for band, seed in ((0.5e-12, 0), (1e-12, 1)):
        detector = Detector(THRESHOLDS + band / 2, THRESHOLDS - band / 2)
        lags, counts, previous, _ = search(detector, seed=seed, aim=0.1e-12)
        assert tdc.characterisation(lags, counts, previous, np.zeros(lags.size))["hysteresis_s"] <= band


def test_every_boundary_is_met_with_the_count_before_it_on_both_sides():
    lags, counts, previous, _ = search(Detector(), seed=4)
    limit = tdc.tolerance(tdc.bounds(lags, counts))
    assert tdc.unmet(lags, counts, previous, np.zeros(lags.size), limit) == []
    for k in range(1, tdc.STAGES + 1):
        near = np.abs(lags - THRESHOLDS[k - 1]) <= limit
        assert np.any(near & (previous < k)) and np.any(near & (previous >= k))


def test_a_missing_history_gets_its_own_conversion_and_a_start_from_the_span_end():
    # closed brackets, every conversion after a count of 0, so no boundary met with the count before above it
    lags = np.concatenate([THRESHOLDS - 0.3e-12, THRESHOLDS + 0.3e-12])
    counts = ideal_counts(lags)
    previous = np.zeros(lags.size, int)
    needs = tdc.unmet(lags, counts, previous, np.zeros(lags.size), 2.5e-12)
    assert [need[:2] for need in needs] == [(k, True) for k in range(1, tdc.STAGES + 1)]
    assert [need[2] for need in needs] == pytest.approx(THRESHOLDS - 0.3e-12 - 1.25e-12, abs=1e-18)
    order = tdc.ordered(needs, tdc.bounds(lags, counts), last_count=0)
    # a falling probe needs a count at or above its boundary before it: the span's top comes first,
    # and from there each probe reads the count that the next one needs
    assert order == pytest.approx([tdc.SPAN[1]] + sorted(THRESHOLDS - 1.55e-12, reverse=True), abs=1e-18)
    first = tdc.ordered(needs, tdc.bounds(lags, counts), last_count=8)[0]
    assert first == pytest.approx(THRESHOLDS[-1] - 1.55e-12, abs=1e-18)
    # two boundaries that want one lag and history share its conversion
    assert tdc.ordered([(4, True, 0.0), (5, True, 0.0)], tdc.bounds(lags, counts), last_count=8) == [0.0]


def test_a_history_met_with_a_margin_counts_and_one_not_counted_does_not():
    lags = np.concatenate([THRESHOLDS - 0.3e-12, THRESHOLDS + 0.3e-12])
    counts = ideal_counts(lags)
    previous = np.concatenate([np.full(tdc.STAGES, 8), np.zeros(tdc.STAGES, int)])
    margins = np.zeros(lags.size)
    assert tdc.unmet(lags, counts, previous, margins, 2.5e-12) == []
    # the probes after a jump from the span's top carry 2 ps of margin from the branch's drop
    margins[:tdc.STAGES] = 2e-12
    assert tdc.unmet(lags, counts, previous, margins, 2.5e-12) == []
    margins[:tdc.STAGES] = np.inf
    assert [need[:2] for need in tdc.unmet(lags, counts, previous, margins, 2.5e-12)] == \
        [(k, True) for k in range(1, tdc.STAGES + 1)]


def test_a_rising_probe_after_a_high_count_starts_from_the_span_bottom():
    lags = np.array([-40e-12, 1.2e-12, 1.8e-12, 50e-12])
    counts = ideal_counts(lags)
    needs = [(4, False, 3e-12)]
    assert tdc.ordered(needs, tdc.bounds(lags, counts), last_count=8) == [tdc.SPAN[0], 3e-12]
    assert tdc.ordered(needs, tdc.bounds(lags, counts), last_count=2) == [3e-12]


# conversions read from waveforms

def ramp(time, edges, rise=40e-12, width=2e-9):
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / rise + 0.5, 0, 1) * ((time - edge) < width))
    return value


def synthetic_conversions(lags, vdd=1.2, delay=30e-12):
    period = tdc.CONVERSION
    references = 5e-9 + period * np.arange(len(lags))
    stop = references[-1] + period
    time = np.linspace(0, stop, int(stop / 5e-12) + 1)
    waves = {"time": time, "v(ref)": vdd * ramp(time, references), "v(fb40)": vdd * ramp(time, references + lags),
             "v(vdd_filtered)": np.full_like(time, 1.18)}
    counts = ideal_counts(lags)
    for bit in range(tdc.STAGES):
        level = np.zeros_like(time)
        for edge, count in zip(references, counts):
            level = np.where(time > edge + 1e-9, vdd if count > bit else 0.0, level)
        waves[f"v(q{bit})"] = level
    return waves, references - delay, counts


def test_conversions_read_edge_lag_and_count():
    lags = np.array([12e-12, -25e-12, 40e-12, 0.0])
    waves, sources, counts = synthetic_conversions(lags)
    edges, measured, read = tdc.conversions(waves, 1.2, sources)
    assert measured == pytest.approx(lags, abs=0.05e-12)
    assert edges - sources == pytest.approx(np.full(4, 30e-12), abs=0.05e-12)
    assert read.tolist() == counts.tolist()


def test_conversions_keep_the_sign_of_the_lag():
    lags = np.array([20e-12, -20e-12])
    waves, sources, _ = synthetic_conversions(lags)
    swapped = dict(waves, **{"v(ref)": waves["v(fb40)"], "v(fb40)": waves["v(ref)"]})
    _, measured, _ = tdc.conversions(swapped, 1.2, sources)
    assert measured == pytest.approx(-lags, abs=0.05e-12)


def test_conversions_need_a_reference_edge_after_each_source_edge():
    # an alter that ngspice refused leaves the source without the round's edges
    waves, sources, _ = synthetic_conversions(np.array([0.0, 10e-12]))
    with pytest.raises(measure.MeasureError, match="no single reference edge"):
        tdc.conversions(waves, 1.2, sources + 2e-9)


def test_a_conversion_cut_short_fails():
    waves, sources, _ = synthetic_conversions(np.array([0.0, 10e-12]))
    short = {name: values[waves["time"] < sources[-1] + 2e-9] for name, values in waves.items()}
    with pytest.raises(measure.MeasureError, match="not simulated to its end"):
        tdc.conversions(short, 1.2, sources)


def test_the_branch_is_read_before_each_edge():
    time = np.linspace(0, 10e-9, 1001)
    branch = 1.2 - 0.001 * time / 1e-9
    levels = tdc.branch_levels(time, branch, [2e-9, 5.3e-9])
    assert levels == pytest.approx([1.2 - 0.0017, 1.2 - 0.005])
    assert tdc.branch_level(time, branch, [2e-9, 5.3e-9]) == pytest.approx(1.2 - 0.00335)
    with pytest.raises(measure.MeasureError):
        tdc.branch_level(time, branch, [])


def test_a_divider_that_skips_an_edge_fails():
    time = np.linspace(0, 40e-9, 8001)
    good = {"time": time, "v(fb40)": 1.2 * ramp(time, 12.65e-9 + 5e-9 * np.arange(5))}
    assert tdc.divider_edges(good, 1.2).size == 5
    bad = {"time": time, "v(fb40)": 1.2 * ramp(time, [12.65e-9, 17.65e-9, 26.65e-9])}
    with pytest.raises(measure.MeasureError, match="/5"):
        tdc.divider_edges(bad, 1.2)


# the decision loop on a synthetic bench

class Bench:
    """The waveforms that ngspice would write at a pause: reference pulses after a fixed path delay,
    the /5 on a 5 ns grid whose edge moves with the lag by up to shift, a branch that follows the
    supply's source less a fixed drop, and the detector's held code."""

    def __init__(self, detector, delay=86e-12, phase=2.65e-9, shift=0.3e-12, drop=16.5e-3, step=5e-12):
        self.detector, self.delay, self.phase, self.shift = detector, delay, phase, shift
        self.drop, self.step = drop, step
        self.counts = []

    def waves(self, plan):
        stop = plan["pause"] + 0.05e-9
        time = np.arange(0, stop, self.step)
        sources = np.asarray(plan["sources"], float)
        references = sources + self.delay
        grid = self.phase + tdc.CONVERSION * np.arange(1, int(stop / tdc.CONVERSION) + 1)
        feedback = []
        for index, reference in enumerate(references):
            nominal = grid[np.argmin(np.abs(grid - reference))]
            feedback.append(nominal + self.shift * np.tanh((nominal - reference) / 10e-12))
            if index >= len(self.counts):
                self.counts.append(self.detector.convert(feedback[-1] - reference))
        others = [edge for edge in grid if np.min(np.abs(edge - references)) > 1e-9]
        supply = np.interp(time, *np.array(plan["supply"]).T)
        waves = {"time": time, "v(ref)": plan["vdd"] * ramp(time, references, width=tdc.CONVERSION / 2),
                 "v(fb40)": plan["vdd"] * ramp(time, np.sort(np.concatenate([feedback, others])), width=2.5e-9),
                 "v(vdd_filtered)": supply - self.drop}
        for bit in range(tdc.STAGES):
            level = np.zeros_like(time)
            for reference, count in zip(references, self.counts):
                level = np.where(time > reference + 1e-9, plan["vdd"] if count > bit else 0.0, level)
            waves[f"v(q{bit})"] = level
        return waves


def start(vdd=1.2, level=None, width=tdc.WIDTH):
    return tdc.first_plan(vdd, level, width)


def run_plan(bench, plan):
    while not plan["finished"]:
        plan, edges = tdc.advance(plan, bench.waves(plan))
        if edges:
            assert edges[0] > plan["after"] + tdc.EDGE
            tdc.pulses(edges, plan["vdd"], plan["sync"], plan["after"])
    return plan


def test_the_decision_loop_finds_the_thresholds_of_a_synthetic_bench():
    bench = Bench(Detector())
    plan = run_plan(bench, start())
    data = tdc.judged(plan, bench.waves(plan))
    result = tdc.characterisation(data["lag"], data["count"], data["previous"], tdc.margins_of(data["level"]))
    assert np.all(np.abs(np.array(result["thresholds_s"]) - THRESHOLDS) <= result["resolution_s"] + 1e-18)
    assert result["resolution_s"] <= tdc.WIDTH / 2
    # the aim learns the lag's own pull on the /5's edge, so lags land within a few hundredths of a ps
    aimed = np.array(plan["lags"][1:], float)[data["kept"]]
    late = aimed[data["lag"].size // 2:]
    assert np.max(np.abs(data["lag"][data["lag"].size // 2:] - late)) < 0.1e-12
    # conversions follow one another on consecutive /5 edges within each round
    assert np.all(np.diff(plan["sources"]) > tdc.CONVERSION * 0.9)
    assert data["delay"][1:] == pytest.approx(np.full(len(plan["sources"]) - 1, 86e-12), abs=1e-15)


def test_the_decision_loop_sets_the_branch_to_a_level():
    bench = Bench(Detector())
    plan = run_plan(bench, start(level=1.1715))
    waves = bench.waves(plan)
    data = tdc.judged(plan, waves)
    assert data["settled"] == pytest.approx(1.1715, abs=0.3e-3)
    assert plan["supply"][-1][1] == pytest.approx(1.1715 + bench.drop, abs=0.3e-3)
    # the branch moved by 13 mV at the first pause after 35 ns, so the conversions before do not count
    margins = tdc.margins_of(data["level"])
    before = data["level"] > 1.1715 + 2e-3
    assert np.any(before) and np.all(margins[before] == np.inf)
    assert np.all(margins[~before] <= tdc.SUPPLY_SENSITIVITY * (2e-3 - tdc.LEVEL_SPREAD))
    assert np.mean(margins[~before] == 0.0) > 0.9


def test_a_divider_edge_just_before_the_first_source_edge_still_gives_the_grid():
    # at slow the /5's edge may come 0.1 ns before the first reference source edge, the next 5 ns later
    bench = Bench(Detector(), phase=4.9e-9)
    plan = run_plan(bench, start())
    assert plan["error"] is None
    data = tdc.judged(plan, bench.waves(plan))
    result = tdc.characterisation(data["lag"], data["count"], data["previous"], tdc.margins_of(data["level"]))
    assert np.all(np.abs(np.array(result["thresholds_s"]) - THRESHOLDS) <= result["resolution_s"] + 1e-18)


def test_a_conversion_after_an_unpaired_divider_edge_is_not_judged():
    bench = Bench(Detector())
    slots = bench.phase + tdc.CONVERSION * np.array([2, 3, 4, 6, 7])
    lags = [None, 3e-12, -14e-12, 3e-12, 22e-12]
    plan = dict(start(), sources=(slots - bench.delay - np.array([0.0] + lags[1:])).tolist(), lags=lags,
                pause=slots[-1] + tdc.READ + 0.5e-9)
    data = tdc.judged(plan, bench.waves(plan))
    # the first of the search is never judged, and the one after the skipped slot is not
    assert data["kept"].tolist() == [False, True, False, True]
    assert data["lag"] == pytest.approx([-14e-12, 22e-12], abs=0.5e-12)
    assert data["count"].tolist() == [2, 5]
    assert data["previous"].tolist() == [4, 4]


def test_a_decision_that_cannot_read_its_waveforms_ends_the_search(tmp_path):
    (tmp_path / "plan.json").write_text(json.dumps(start()))
    for text in (None, "", "time v(ref)\n0 zero\n"):
        (tmp_path / "waves.txt").unlink(missing_ok=True)
        if text is not None:
            (tmp_path / "waves.txt").write_text(text)
        tdc.decide(tmp_path)
        plan = json.loads((tmp_path / "plan.json").read_text())
        assert plan["finished"] and plan["error"]
        assert "let finished = 1" in (tmp_path / "next.cmd").read_text()
        with pytest.raises(measure.MeasureError):
            tdc.searched(tmp_path)
        (tmp_path / "plan.json").write_text(json.dumps(start()))


def test_a_decision_writes_the_next_rounds_commands(tmp_path):
    bench = Bench(Detector())
    plan = start()
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    waves = bench.waves(plan)
    names = list(waves)
    np.savetxt(tmp_path / "waves.txt", np.column_stack([waves[name] for name in names]), header=" ".join(names),
               comments="")
    tdc.decide(tmp_path)
    plan = json.loads((tmp_path / "plan.json").read_text())
    text = (tmp_path / "next.cmd").read_text()
    assert text.startswith("*ng_script\n") and "alter @vreference[pwl] = [ 0 0 " in text
    assert f"let pause = {plan['pause']:.9g}" in text and "let finished = 0" in text
    assert plan["error"] is None and len(plan["sources"]) == 2
    assert plan["lags"][1] == pytest.approx(sum(tdc.SPAN) / 2, abs=1e-18)


def test_a_changed_supply_sends_only_its_last_two_corners():
    plan = dict(start(level=1.179), supply=[[0.0, 0.0], [1e-9, 1.2], [40.1e-9, 1.2], [41.1e-9, 1.1955]], pause=44e-9,
                sync=44.3e-9)
    text = tdc.commands(plan, [], 0.0, True)
    assert "alter @vsupply[pwl] = [ 4.01e-08 1.2 4.11e-08 1.1955 ]" in text
    assert "vreference" not in text and "let finished = 0" in text
    assert "vsupply" not in tdc.commands(plan, [], 0.0, False)


@pytest.mark.parametrize("plan, message", [(None, "no readable plan"), ({"round": 3}, "no readable plan"),
                                           (dict(start(), error="the /5 stopped"), "the /5 stopped"),
                                           (dict(start(), round=4), "without closing")])
def test_a_search_that_failed_or_stopped_is_refused(tmp_path, plan, message):
    if plan is not None:
        (tmp_path / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(measure.MeasureError, match=message):
        tdc.searched(tmp_path)


def test_an_aim_far_from_the_measured_lag_fails():
    bench = Bench(Detector())
    plan, _ = tdc.advance(start(), bench.waves(start()))
    plan["lags"][1] += 60e-12
    with pytest.raises(measure.MeasureError, match="aimed at"):
        tdc.judged(plan, bench.waves(plan))


# deck, pulses and placement

def test_pulses_run_from_the_last_corner_to_the_next_sync_corner():
    text = tdc.pulses([20e-9], 1.2, 24e-9, after=15e-9)
    values = [float(word) for word in text.split()]
    times = values[0::2]
    assert times[:3] == pytest.approx([0, 15e-9, 20e-9], abs=1e-18) and times[-1] == pytest.approx(24e-9, abs=1e-18)
    assert values[1::2] == [0, 0, 0, 1.2, 1.2, 0, 0]
    with pytest.raises(measure.MeasureError):
        tdc.pulses([20e-9], 1.2, 22e-9, after=15e-9)
    with pytest.raises(measure.MeasureError):
        tdc.pulses([14e-9], 1.2, 24e-9, after=15e-9)


def test_reference_edges_are_placed_ahead_of_the_feedback_by_the_lag_and_offset():
    edges = tdc.placed(12.65e-9, [5e-12, -5e-12], [-86e-12, -86e-12], after=14e-9)
    assert edges == pytest.approx([17.65e-9 - 91e-12, 22.65e-9 - 81e-12], abs=1e-18)
    late = tdc.placed(12.65e-9, [5e-12], [-86e-12], after=17.6e-9)
    assert late == pytest.approx([22.65e-9 - 91e-12], abs=1e-18)


def test_the_offset_comes_from_the_nearest_lags():
    lags, offsets = np.array([-20e-12, 0.0, 1e-12, 30e-12]), np.array([-86.4e-12, -86.1e-12, -85.9e-12, -85.5e-12])
    assert tdc.offset_near(lags, offsets, np.zeros(4), 0.4e-12) == pytest.approx(-86.0e-12, abs=1e-18)
    assert tdc.offset_near(lags, offsets, np.zeros(4), 40e-12) == pytest.approx((-85.5e-12 - 85.9e-12) / 2, abs=1e-18)
    # a conversion made while the branch settled stands further off
    margins = np.array([0, 0, 30e-12, 0])
    assert tdc.offset_near(lags, offsets, margins, 1e-12) == pytest.approx((-86.1e-12 - 86.4e-12) / 2, abs=1e-18)


def cells(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    return header, netlist


def test_the_deck_includes_the_divider_only_where_the_netlist_lacks_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header, netlist = cells(tmp_path, ".subckt stave_tdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 vddd vss\n.ends\n")
    text = tdc.deck(header, netlist, start())
    assert f'.include "{tdc.DIVIDER}"' in text
    header, netlist = cells(tmp_path, ".SUBCKT STAVE_DIV5 clk rst q vddd vss\n.ENDS\n.subckt stave_tdc\n.ends\n")
    assert str(tdc.DIVIDER) not in tdc.deck(header, netlist, start())


def test_the_deck_integrates_as_the_loop_decks_do(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = tdc.deck(*cells(tmp_path, ".subckt stave_div5\n.ends\n"), start())
    assert ".option method=trap trtol=1" in text
    assert "tran 1.667e-11 2e-06 0 1.667e-11" in text
    assert "xfilter vddd vdd_filtered 0 rppd w=5u l=1.9u" in text
    assert "xfilter_decap vdd_filtered 0 cap_cmim w=163u l=163u" in text
    assert "xtdc ref fb40 q0 q1 q2 q3 q4 q5 q6 q7 vdd_filtered 0 stave_tdc" in text
    assert all(f"cq{bit} q{bit} 0 5f" in text for bit in range(tdc.STAGES))
    assert f"stop when time > {start()['pause']:.9g}" in text and "--decide" in text


# the bench's figures

def test_main_prints_the_rows_figures(tmp_path, monkeypatch, capsys):
    result = tdc.summary(tight(THRESHOLDS))
    result.update(hysteresis_s=0.2e-12, cpu_seconds=90.0)
    monkeypatch.setattr(tdc, "characterise", lambda *arguments, **keywords: result)
    monkeypatch.setattr(tdc.corners, "cells", lambda *arguments: (tmp_path / "h", tmp_path / "n", {}))
    monkeypatch.setattr(sys, "argv", ["tdc.py", "--folder", str(tmp_path)])
    assert tdc.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["step_ps"]) == pytest.approx(12.5)
    assert float(figures["mean_step_ps"]) == pytest.approx(73 / 7, rel=1e-5)
    assert float(figures["step5_ps"]) == pytest.approx(12.5) and float(figures["step6_ps"]) == pytest.approx(8)
    assert float(figures["threshold1_ps"]) == pytest.approx(-31)
    assert float(figures["threshold8_ps"]) == pytest.approx(42)
    assert float(figures["lock_point_ps"]) == pytest.approx(1.5)
    assert float(figures["hysteresis_ps"]) == pytest.approx(0.2)
    assert float(figures["cpu_minutes"]) == pytest.approx(1.5)
    assert len(figures) == 2 + 7 + 8 + 4

"""The TDC's thresholds, steps and lock point at a corner, from many conversions in a few transients."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["stave_div5", "stave_tdc"]
STAGES = 8
STEP_LIMIT = 1 / (50 * 1.2e9)
EDGE = 50e-12

# The /5 runs at five times the loop's rate, so that a conversion takes 5 ns rather than 25 ns;
# its output edge, driven by its own output stage into the TDC, is what the TDC sees in the loop.
CONVERSION = 5e-9
DIVIDER_PERIOD = CONVERSION / 5
# the filtered branch settles over about 20 ns from the supply's ramp, and the /5's delay with it
START = 30e-9
TIMING_CONVERSIONS = 3
SKIPPED = 1
SPAN = (-90e-12, 126e-12)
COARSE = 6e-12
FINE_POINTS = 3


def reference_points(rising, vdd, high=CONVERSION / 2):
    points = [(0.0, 0.0)]
    for start in rising:
        points += [(start, 0.0), (start + EDGE, vdd), (start + high, vdd), (start + high + EDGE, 0.0)]
    return " ".join(f"{at:.15g} {level:g}" for at, level in points)


def deck(header, netlist, vdd, rising, stop, source=None):
    """The sweep deck: the reference through 50 ohm and its kit buffer, which also drives the logic's
    clock inverter, and the /5 clocked through a kit inverter, both into the TDC, whose codes drive
    the logic's input pins. These blocks run from a filtered branch like the PLL's, fed from a
    source at vdd unless given, so that each conversion draws down its own supply as in the loop."""
    pdk = Path(os.environ["PDK_ROOT"])
    clock = np.arange(DIVIDER_PERIOD, stop, DIVIDER_PERIOD)
    lines = ["STAVE TDC characterisation", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{pdk / KIT_CELLS}"',
             "* vddd ramps from zero, so that the dynamic /5 starts from power-up",
             f"vsupply vddd 0 pwl(0 0 1n {source or vdd})",
             "* the filtered branch of vddd that feeds the detector in stave_pll",
             "xfilter vddd vdd_filtered 0 rppd w=5u l=1.9u",
             "xfilter_decap vdd_filtered 0 cap_cmim w=163u l=163u",
             f"vreference reference_source 0 pwl({reference_points(rising, vdd)})",
             "rreference reference_source ref_in 50",
             "xrefbuf ref ref_in vdd_filtered 0 sg13g2_buf_2",
             "xclock clk ref vdd_filtered 0 sg13g2_inv_1",
             "cclock clk 0 10f",
             "* the /5's clock falls where a 200 MHz clock would rise, because the driver inverts",
             f"vdivider divider_source 0 pwl({reference_points(clock, vdd, DIVIDER_PERIOD / 2)})",
             "xdriver q200 divider_source vdd_filtered 0 sg13g2_inv_2",
             "xdivider q200 0 fb40 vdd_filtered 0 stave_div5",
             "xtdc ref fb40 q0 q1 q2 q3 q4 q5 q6 q7 vdd_filtered 0 stave_tdc",
             *(f"cq{bit} q{bit} 0 5f" for bit in range(STAGES)),
             ".option method=trap",
             ".save v(ref) v(fb40) v(vdd_filtered) " + " ".join(f"v(q{bit})" for bit in range(STAGES)),
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"tran {STEP_LIMIT:.4g} {stop:.6g} 0 {STEP_LIMIT:.4g}",
             "wrdata waves.txt v(ref) v(fb40) v(vdd_filtered) " + " ".join(f"v(q{bit})" for bit in range(STAGES)),
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def branch_level(time, branch, edges, before=0.3e-9):
    """The mean level of the detector's supply branch a little before the given reference edges,
    where a conversion starts from."""
    if len(edges) == 0:
        raise MeasureError("no reference edges to read the branch before")
    return float(np.mean(np.interp(np.asarray(edges) - before, time, branch)))


def simulate(folder, header, netlist, environment, vdd, rising, stop, source=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(header, netlist, vdd, rising, stop, source))
    cpu = runs.ngspice(folder, "sweep.sp", environment)[1]
    waves = measure.read_wrdata(folder / "waves.txt")
    if waves["time"][-1] < stop - STEP_LIMIT:
        raise MeasureError(f"the sweep in {folder} stopped at {waves['time'][-1]:g} s, not {stop:g} s")
    return waves, cpu


def conversions(waves, vdd, sources, delay_bound=CONVERSION / 4):
    """The feedback-minus-reference time at the TDC's inputs and the count for each reference source
    edge, the count read from the held code just before the next conversion."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb40)"], vdd / 2)
    offsets, counts = [], []
    for start in sources:
        edge = reference[(reference > start) & (reference < start + delay_bound)]
        if edge.size != 1:
            raise MeasureError(f"no single reference edge at the TDC after the source edge at {start:g} s")
        edge = edge[0]
        read = edge + 0.7 * CONVERSION
        if read > time[-1] or feedback.size == 0:
            raise MeasureError(f"the conversion at {edge:g} s was not simulated to its end")
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        offsets.append(nearest - edge)
        counts.append(int(measure.thermometer_counts(time, [waves[f"v(q{bit})"] for bit in range(STAGES)],
                                                     [read], vdd / 2)[0]))
    return np.array(offsets), np.array(counts)


def brackets(offsets, counts, tolerance=0.0):
    """For each count boundary k = 1..8, the bracket between the largest lag read below k and the
    smallest read at k or above. Where those two cross, the count fell as the lag rose; a crossing no
    wider than the tolerance is the detector's small memory or the lags' own error, and its bracket
    runs between the two lags, while a wider one is a failure."""
    offsets, counts = np.asarray(offsets, float), np.asarray(counts)
    if offsets.size != counts.size or offsets.size == 0:
        raise MeasureError("offsets and counts must be nonempty and of one length")
    result = []
    for k in range(1, STAGES + 1):
        below, above = offsets[counts < k], offsets[counts >= k]
        if below.size == 0 or above.size == 0:
            raise MeasureError(f"the sweep did not reach both sides of the boundary of counts {k - 1} and {k}")
        low, high = float(below.max()), float(above.min())
        if low - high > tolerance:
            raise MeasureError(f"the count falls below {k} at {low * 1e12:.2f} ps after reaching it at "
                               f"{high * 1e12:.2f} ps, {(low - high) * 1e12:.2f} ps apart")
        result.append((min(low, high), max(low, high)))
    return result


def memory(offsets, counts):
    """The largest width over which the count fell as the lag rose, 0 where it never did."""
    offsets, counts = np.asarray(offsets, float), np.asarray(counts)
    widths = [0.0]
    for k in range(1, STAGES + 1):
        below, above = offsets[counts < k], offsets[counts >= k]
        if below.size and above.size:
            widths.append(float(below.max() - above.min()))
    return max(widths)


def summary(bounds):
    """Thresholds at the middle of their brackets, the steps between them and the lock point."""
    thresholds = np.array([(low + high) / 2 for low, high in bounds])
    steps = np.diff(thresholds)
    if np.any(steps <= 0):
        raise MeasureError("two thresholds coincide or cross")
    return {"thresholds_s": thresholds.tolist(), "steps_s": steps.tolist(), "mean_step_s": float(steps.mean()),
            "largest_step_s": float(steps.max()), "lock_point_s": float(thresholds[3]),
            "resolution_s": float(max(high - low for low, high in bounds) / 2)}


def both_ways(up, down, tolerance=0.0):
    """Brackets met with the lag rising and falling. Where every pair overlaps or comes within the
    tolerance, the detector has no memory worth the name: returns the ranges that hold both brackets
    of each boundary, and a hysteresis of 0. Otherwise returns None and the largest rising threshold
    less its falling one, from the middles."""
    if len(up) != len(down):
        raise MeasureError("the rising and falling sweeps found different numbers of boundaries")
    if all(max(a[0], b[0]) - min(a[1], b[1]) <= tolerance for a, b in zip(up, down)):
        return [(min(a[0], b[0]), max(a[1], b[1])) for a, b in zip(up, down)], 0.0
    return None, float(max((a[0] + a[1]) / 2 - (b[0] + b[1]) / 2 for a, b in zip(up, down)))


def refinement(ranges, points=3):
    """Lags that split each range into equal parts, points for every boundary that it holds, so that
    boundaries sharing a range share more points rather than repeat the same ones."""
    lags = []
    for low, high in sorted(set(ranges)):
        count = points * ranges.count((low, high))
        lags += [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]
    return np.array(lags)


def placed(feedback, offsets, delay):
    """Reference source edges that put the wanted lags at the TDC's inputs, one for each /5 edge."""
    return np.asarray(feedback[:len(offsets)]) - np.asarray(offsets) - delay


def characterise(folder, header, netlist, environment, vdd=None, span=SPAN, coarse=COARSE, level=None):
    """Characterise the TDC at the corner of the given model header and cells, in the given folder.

    The reference comes from a 50 ohm source through the kit's buffer, which also drives the logic's
    clock inverter, and the feedback from the /5's own output stage, clocked at five times the loop's
    rate; every code bit drives a logic input pin. These blocks run from a filtered branch like the
    PLL's, so that a conversion draws its own supply down as in the loop (about 8 mV in its first
    300 ps at tt, and 10 mV of supply moves the lock point by about 1.6 ps). The branch is fed from
    the corner's vdd, or, given level, from a source set after the first transient so that the branch
    sits at that level before each conversion, as a bench that has measured its deck asks. The decks
    run with trapezoidal integration at the loop's step limit. A first transient finds the /5's edges,
    the reference path's delay and the branch's level. A second sweeps the feedback lag over span in
    coarse steps, rising and then falling, so that each threshold is met from both sides. Where the
    two sweeps agree within a quarter of the step, a third transient splits each threshold's bracket
    evenly in a shuffled order. Every lag is measured at the TDC's inputs at half of vdd, and the
    count is read from the held code before the next conversion.

    Returns, and writes as tdc.json in the folder, a dict with
    thresholds_s: eight times, k = 1..8, the feedback-minus-reference time at which the count
        changes from k - 1 to k, each the middle of its bracket (of the rising and falling
        thresholds where these differ);
    rising_thresholds_s and falling_thresholds_s: the same met with the lag rising and falling;
    memoryless: whether the rising and falling sweeps agreed within a quarter of the step, so that
        the thresholds were refined from both;
    hysteresis_s: with memoryless, the widest lag span over which the count fell as the lag rose
        (at most a quarter of the step); otherwise the largest rising threshold less its falling one;
    steps_s: the seven inner steps between consecutive thresholds;
    mean_step_s and largest_step_s: their mean and largest;
    lock_point_s: the boundary of counts 3 and 4, the lag at which the loop's phase error is zero;
    resolution_s: the largest half-width of a threshold's bracket;
    conversions, offsets_s and counts: every conversion that was judged, in the order run;
    reference_delay_s: from the source's edge start to the reference at the TDC;
    branch_v: the branch's level before a conversion in the sweeps;
    cpu_seconds: ngspice's CPU time for the transients.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        match = re.search(r"(?mi)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
        if not match:
            raise MeasureError(f"the header {header} sets no vdd")
        vdd = float(match.group(1))
    cpu = 0.0

    # the /5's edges and the reference path's delay
    sources = START + np.arange(TIMING_CONVERSIONS) * CONVERSION
    waves, seconds = simulate(folder / "timing", header, netlist, environment, vdd, sources, sources[-1] + CONVERSION)
    cpu += seconds
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    delays = [reference[(reference > start) & (reference < start + CONVERSION / 4)] - start for start in sources]
    if any(delay.size != 1 for delay in delays):
        raise MeasureError("the timing transient did not pass every reference edge to the TDC")
    delay = float(np.mean([delay[0] for delay in delays]))
    feedback = measure.crossings(time, waves["v(fb40)"], vdd / 2)
    settled = feedback[feedback > START - CONVERSION]
    # the branch still settles by a few tenths of a ps a conversion, which only moves the lags that
    # the sweeps measure, not what they measure
    if settled.size < 3 or np.max(np.abs(np.diff(settled) - CONVERSION)) > 2e-12:
        raise MeasureError(f"the /5 does not run at one conversion a {CONVERSION * 1e9:g} ns: {np.diff(settled)}")
    period = float(np.diff(settled).mean())
    timing_level = branch_level(time, waves["v(vdd_filtered)"], reference[1:])
    source = vdd if level is None else vdd + level - timing_level

    def run(name, offsets):
        lags = np.concatenate([np.full(SKIPPED, span[0]), offsets])
        edges = placed(settled[0] + period * np.arange(1, lags.size + 1), lags, delay)
        waves, seconds = simulate(folder / name, header, netlist, environment, vdd, edges, edges[-1] + CONVERSION,
                                  source)
        measured, counts = conversions(waves, vdd, edges)
        branches.append(branch_level(waves["time"], waves["v(vdd_filtered)"], edges[SKIPPED:] + delay))
        return measured[SKIPPED:], counts[SKIPPED:], seconds

    branches = []

    # the lag swept up and back down
    rising = np.arange(span[0], span[1] + coarse / 2, coarse)
    offsets, counts, seconds = run("sweep", np.concatenate([rising, rising[::-1][1:]]))
    cpu += seconds
    # a quarter of the step is the most memory the detector may have
    rough = brackets(offsets[:rising.size], counts[:rising.size], coarse)
    tolerance = (sum(rough[-1]) - sum(rough[0])) / 2 / (STAGES - 1) / 4
    up = brackets(offsets[:rising.size], counts[:rising.size], tolerance)
    down = brackets(offsets[rising.size - 1:], counts[rising.size - 1:], tolerance)
    ranges, hysteresis = both_ways(up, down, tolerance)

    if ranges is not None:
        # each range split evenly, in a shuffled order that would show a memory
        refine = refinement(ranges, FINE_POINTS)
        refine = refine[np.random.default_rng(1).permutation(refine.size)]
        fine_offsets, fine_counts, seconds = run("fine", refine)
        cpu += seconds
        offsets, counts = np.concatenate([offsets, fine_offsets]), np.concatenate([counts, fine_counts])
        result = summary(brackets(offsets, counts, tolerance))
        result["memoryless"] = True
        hysteresis = memory(offsets, counts)
    else:
        # a detector with a memory has two sets of thresholds, and the loop sits between them
        result = summary([((a[0] + b[0]) / 2, (a[1] + b[1]) / 2) for a, b in zip(up, down)])
        result["memoryless"] = False
    result["hysteresis_s"] = hysteresis
    rising_thresholds = [(low + high) / 2 for low, high in up]
    falling_thresholds = [(low + high) / 2 for low, high in down]
    result.update({"rising_thresholds_s": rising_thresholds, "falling_thresholds_s": falling_thresholds,
                   "conversions": int(offsets.size), "offsets_s": offsets.tolist(), "counts": counts.tolist(),
                   "reference_delay_s": delay, "branch_v": float(np.mean(branches)), "cpu_seconds": cpu})
    (folder / "tdc.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    arguments = corners.arguments()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)
    result = characterise(folder, header, netlist, environment)
    for k, threshold in enumerate(result["thresholds_s"], 1):
        print(f"threshold{k}_ps = {measure.fmt(threshold * 1e12)}")
    print(f"mean_step_ps = {measure.fmt(result['mean_step_s'] * 1e12)}")
    print(f"largest_step_ps = {measure.fmt(result['largest_step_s'] * 1e12)}")
    print(f"lock_point_ps = {measure.fmt(result['lock_point_s'] * 1e12)}")
    print(f"resolution_ps = {measure.fmt(result['resolution_s'] * 1e12)}")
    print(f"hysteresis_ps = {measure.fmt(result['hysteresis_s'] * 1e12)}")
    print(f"cpu_minutes = {measure.fmt(result['cpu_seconds'] / 60)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

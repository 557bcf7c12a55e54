"""The TDC's thresholds, steps, lock point and memory at a corner, by bisection in one transient."""

import json
import math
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
DIVIDER = ROOT / "circuits" / "stave_div5.sp"
LEAVES = ["stave_div5", "stave_tdc"]
STAGES = 8
STEP_LIMIT = 1 / (50 * 1.2e9)
EDGE = 50e-12

# The /5 runs at five times the loop's rate, so that a conversion takes 5 ns rather than 25 ns;
# its output edge, driven by its own output stage into the TDC, is what the TDC sees in the loop.
CONVERSION = 5e-9
DIVIDER_PERIOD = CONVERSION / 5
# The first reference edge comes once the /5 runs. Its conversion, the first after the supply's
# ramp, only gives the reference path's delay and the history of the next.
FIRST_SOURCE = 10e-9
READ = 0.7 * CONVERSION
BEFORE = 0.3e-9
# The search starts from a span that holds every threshold of a 10 ps design from fast to slow,
# 120 ps wide so that seven halvings close a bracket to 0.94 ps, and widens it by half at an end
# beyond which a threshold turns out to lie, as far as REACH.
SPAN = (-56e-12, 64e-12)
REACH = (-300e-12, 300e-12)
WIDTH = 1.25e-12
HALVINGS = math.ceil(math.log2((SPAN[1] - SPAN[0]) / WIDTH))
# rounds beyond the halvings for lags that miss their middles, early lags widened by the branch's
# settling, and a span widened at an end
ROUNDS = HALVINGS + 6
# Near some thresholds a lag is pulled by 1 to 3 ps towards the far side, so that a conversion aimed
# inside a narrow bracket keeps landing beyond it; after MISSES such conversions the bracket stands
# at up to MISSED_WIDTH, which the printed resolution shows.
MISSES = 3
MISSED_WIDTH = 4 * WIDTH
# The branch settles over about 40 ns from the supply's ramp and after each change of its source.
# 10 mV on it moves the lock point by about 1.6 ps at tt, but 37 mV at slow moved the 0/1 boundary
# by more than 40 ps. A conversion's lag therefore counts with a margin of SUPPLY_SENSITIVITY for
# each volt by which its branch level lies more than LEVEL_SPREAD from the settled level, which
# the conversions' own draw moves by up to about 1 mV, and not at all beyond LEVEL_CUT. A code that
# jumps across the whole span draws the branch down by 2 to 4 mV more, since every hold latch flips.
SUPPLY_SENSITIVITY = 1.5e-12 / 1e-3
LEVEL_SPREAD = 1e-3
LEVEL_CUT = 10e-3
LEVEL_FROM = 35e-9
LEVEL_ERROR = 1e-3
STOP = 2e-6
VECTORS = ["v(ref)", "v(fb40)", "v(vdd_filtered)"] + [f"v(q{bit})" for bit in range(STAGES)]


# deck and its control loop

def pulses(edges, vdd, sync, after=0.0):
    """PWL corners of the reference pulses that start at the given source edges, from after to the flat
    corner sync. The source asks for a breakpoint at its next corner only when it reaches a corner, so
    each list ends on a corner beyond the next pause, where the list that replaces it picks up."""
    points = [(0.0, 0.0)] + ([(after, 0.0)] if after > 0 else [])
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + CONVERSION / 2, vdd), (edge + CONVERSION / 2 + EDGE, 0.0)]
    points.append((sync, 0.0))
    times = np.array([time for time, _ in points])
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the reference pulses overlap, or start before the last corner or end after the next")
    return points_text(points)


def points_text(points):
    return " ".join(f"{time:.15g} {level:.9g}" for time, level in points)


def deck(header, netlist, plan, python=sys.executable, script=Path(__file__).resolve()):
    """The characterisation deck: the reference through 50 ohm and its kit buffer, which also drives the
    logic's clock inverter, and the /5 clocked through a kit inverter, both into the TDC, whose codes
    drive the logic's input pins. These blocks run from a filtered branch like the PLL's, so that each
    conversion draws down its own supply as in the loop. One transient runs every conversion: at each
    pause the bench's own --decide step reads the waveforms, places the next round of reference edges
    and sets the next pause, and the transient resumes."""
    if " " in str(python) + str(script):
        raise MeasureError("the decision step's interpreter and script must lie on paths without spaces")
    pdk = Path(os.environ["PDK_ROOT"])
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    lines = ["STAVE TDC characterisation", f'.include "{header}"', f'.include "{netlist}"']
    if not re.search(r"(?mi)^\s*\.subckt\s+stave_div5\b", Path(netlist).read_text()):
        lines += ["* the netlist holds the drawn TDC alone: the /5 is not drawn, so its schematic drives the TDC",
                  f'.include "{DIVIDER}"']
    lines += [f'.include "{pdk / KIT_CELLS}"',
              "* vddd ramps from zero, so that the dynamic /5 starts from power-up",
              f"vsupply vddd 0 pwl({points_text(plan['supply'])})",
              "* the filtered branch of vddd that feeds the detector in stave_pll",
              "xfilter vddd vdd_filtered 0 rppd w=5u l=1.9u",
              "xfilter_decap vdd_filtered 0 cap_cmim w=163u l=163u",
              f"vreference reference_source 0 pwl({pulses(plan['sources'], plan['vdd'], plan['sync'])})",
              "rreference reference_source ref_in 50",
              "xrefbuf ref ref_in vdd_filtered 0 sg13g2_buf_2",
              "xclock clk ref vdd_filtered 0 sg13g2_inv_1",
              "cclock clk 0 10f",
              "* the /5's clock falls where a 200 MHz clock would rise, because the driver inverts",
              f"vdivider divider_source 0 pulse(0 {plan['vdd']:.9g} {DIVIDER_PERIOD:.6g} {EDGE:.6g} {EDGE:.6g} "
              f"{DIVIDER_PERIOD / 2 - EDGE:.6g} {DIVIDER_PERIOD:.6g})",
              "xdriver q200 divider_source vdd_filtered 0 sg13g2_inv_2",
              "xdivider q200 0 fb40 vdd_filtered 0 stave_div5",
              "xtdc ref fb40 q0 q1 q2 q3 q4 q5 q6 q7 vdd_filtered 0 stave_tdc",
              *(f"cq{bit} q{bit} 0 5f" for bit in range(STAGES)),
              # A truncation tolerance tighter than ngspice's 7 keeps the arbiters' regeneration from
              # stopping a schematic sample with "timestep too small" on the branch.
              ".option method=trap trtol=1",
              ".save " + " ".join(VECTORS),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"stop when time > {plan['pause']:.9g}",
              f"tran {STEP_LIMIT:.4g} {STOP:.4g} 0 {STEP_LIMIT:.4g}",
              "let passes = 0",
              f"while passes lt {ROUNDS + 2}",
              "  let passes = passes + 1",
              "  wrdata waves.txt " + " ".join(VECTORS),
              # numpy's thread pool would only spin beside the simulator
              f"  shell OPENBLAS_NUM_THREADS=1 {python} {script} --decide",
              "  delete all",
              "  source next.cmd",
              "  shell rm -f next.cmd",
              "  if finished eq 1",
              "    break",
              "  end",
              # a stop set inside a sourced script does not take, so the script only sets its time
              "  stop when time > $&pause",
              "  resume",
              "end",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def commands(plan, edges, after, supply_changed):
    """The script that the deck sources at a pause: the next round's reference pulses, the supply's
    corners where they changed, the next pause and whether the search has finished."""
    lines = ["*ng_script"]
    if len(edges):
        lines.append(f"alter @vreference[pwl] = [ {pulses(edges, plan['vdd'], plan['sync'], after)} ]")
    if supply_changed:
        # the corners already passed may go, since the source's value now lies on the last two
        lines.append(f"alter @vsupply[pwl] = [ {points_text(plan['supply'][-2:])} ]")
    lines += [f"let pause = {plan['pause']:.9g}", f"let finished = {int(plan['finished'])}"]
    return "\n".join(lines) + "\n"


# conversions read from the waveforms

def conversions(waves, vdd, sources, delay_bound=CONVERSION / 4):
    """The reference edge at the TDC, the feedback-minus-reference lag at its inputs and the count for
    each reference source edge, the count read from the held code READ after the reference edge."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb40)"], vdd / 2)
    edges, lags = [], []
    for start in sources:
        edge = reference[(reference > start) & (reference < start + delay_bound)]
        if edge.size != 1:
            raise MeasureError(f"no single reference edge at the TDC after the source edge at {start:g} s")
        if edge[0] + READ > time[-1] or feedback.size == 0:
            raise MeasureError(f"the conversion at {edge[0]:g} s was not simulated to its end")
        edges.append(edge[0])
        lags.append(feedback[np.argmin(np.abs(feedback - edge[0]))] - edge[0])
    edges = np.array(edges)
    counts = measure.thermometer_counts(time, [waves[f"v(q{bit})"] for bit in range(STAGES)], edges + READ, vdd / 2)
    return edges, np.array(lags), np.asarray(counts).astype(int)


def branch_levels(time, branch, edges, before=BEFORE):
    """The level of the detector's supply branch a little before each given reference edge, where a
    conversion starts from."""
    if len(edges) == 0:
        raise MeasureError("no reference edges to read the branch before")
    return np.interp(np.asarray(edges, float) - before, time, branch)


def branch_level(time, branch, edges, before=BEFORE):
    """The mean level of the branch before the given reference edges."""
    return float(np.mean(branch_levels(time, branch, edges, before)))


def divider_edges(waves, vdd, start=FIRST_SOURCE, spread=0.1e-9):
    """The /5's output edges from start on, which must come one a conversion."""
    feedback = measure.crossings(waves["time"], waves["v(fb40)"], vdd / 2)
    feedback = feedback[feedback > start]
    if feedback.size < 1 or np.any(np.abs(np.diff(feedback) - CONVERSION) > spread):
        raise MeasureError(f"the /5 does not run at one edge a {CONVERSION * 1e9:g} ns: {np.diff(feedback)}")
    return feedback


# brackets

def bounds(lags, counts, margins=None, previous=None, falling=None):
    """For each count boundary k = 1..8, the largest lag, less its margin, that read below k and the
    smallest lag, plus its margin, that read k or more; -inf or +inf where none did. Given previous
    counts, only the conversions whose previous count lay at k or above (falling) or below k (rising)
    count for boundary k. A low end above the high end is a count that fell as the lag rose."""
    lags, counts = np.asarray(lags, float), np.asarray(counts)
    margins = np.zeros_like(lags) if margins is None else np.asarray(margins, float)
    if not lags.size == counts.size == margins.size:
        raise MeasureError("lags, counts and margins must be of one length")
    result = np.empty((STAGES, 2))
    for k in range(1, STAGES + 1):
        chosen = np.ones(lags.size, bool)
        if falling is not None:
            chosen = (np.asarray(previous) >= k) == falling
        below, above = chosen & (counts < k), chosen & (counts >= k)
        result[k - 1, 0] = np.max(lags[below] - margins[below]) if below.any() else -np.inf
        result[k - 1, 1] = np.min(lags[above] + margins[above]) if above.any() else np.inf
    return result


def clipped(brackets, span=SPAN):
    return np.clip(brackets, span[0], span[1])


def reach(brackets, width, span=SPAN):
    """The span, reaching to every conversion beyond it, and widened by half its width at an end for
    as long as the outermost bracket has closed on that end with no conversion beyond it, as a
    threshold outside the span leaves it."""
    brackets = np.asarray(brackets, float)
    extension = (span[1] - span[0]) / 2
    low = min(span[0], brackets[0, 0]) if np.isfinite(brackets[0, 0]) else span[0]
    high = max(span[1], brackets[-1, 1]) if np.isfinite(brackets[-1, 1]) else span[1]
    while brackets[0, 0] == -np.inf and brackets[0, 1] - low <= width and low >= REACH[0]:
        low -= extension
    while brackets[-1, 1] == np.inf and high - brackets[-1, 0] <= width and high <= REACH[1]:
        high += extension
    if low < REACH[0] or high > REACH[1]:
        raise MeasureError(f"a threshold lies beyond {REACH[0] * 1e12:g} to {REACH[1] * 1e12:g} ps")
    return low, high


def tolerance(brackets, span=SPAN):
    """A quarter of the mean step between the brackets' middles, an open end counting at the span's:
    the most memory the detector may have."""
    brackets = np.asarray(brackets, float)
    middles = np.where(np.isfinite(brackets), brackets, clipped(brackets, span)).mean(axis=1)
    return max((middles[-1] - middles[0]) / (STAGES - 1) / 4, 0.0)


def falls(brackets):
    """For each boundary, how far the count fell as the lag rose, 0 where it never did."""
    brackets = np.asarray(brackets, float)
    with np.errstate(invalid="ignore"):
        return np.nan_to_num(np.maximum(brackets[:, 0] - brackets[:, 1], 0.0))


def monotonic(brackets, limit):
    """Refuse a count that fell by more than limit as the lag rose: a memory or a bubble."""
    widths = falls(brackets)
    if widths.max() > limit:
        k = int(np.argmax(widths))
        raise MeasureError(f"the count falls below {k + 1} at {brackets[k, 0] * 1e12:.2f} ps after reaching it at "
                           f"{brackets[k, 1] * 1e12:.2f} ps, {widths[k] * 1e12:.2f} ps apart, more than "
                           f"{limit * 1e12:.2f} ps")


def middles(brackets):
    brackets = np.asarray(brackets, float)
    if not np.all(np.isfinite(brackets)):
        k = int(np.nonzero(~np.all(np.isfinite(brackets), axis=1))[0][0])
        raise MeasureError(f"no conversion read on both sides of the boundary of counts {k} and {k + 1}")
    return np.sort(brackets, axis=1).mean(axis=1)


def summary(brackets):
    """Thresholds at the middle of their brackets, the steps between them and the lock point."""
    brackets = np.sort(np.asarray(brackets, float), axis=1)
    thresholds = middles(brackets)
    steps = np.diff(thresholds)
    if np.any(steps <= 0):
        raise MeasureError("two thresholds coincide or cross")
    return {"thresholds_s": thresholds.tolist(), "steps_s": steps.tolist(), "mean_step_s": float(steps.mean()),
            "largest_step_s": float(steps.max()), "lock_point_s": float(thresholds[3]),
            "resolution_s": float(np.max(brackets[:, 1] - brackets[:, 0]) / 2)}


# the search

def count_range(brackets, lag):
    """The least and the most count that a conversion at lag may read, given the brackets."""
    brackets = np.sort(np.asarray(brackets, float), axis=1)
    return int(np.sum(brackets[:, 1] <= lag)), int(np.sum(brackets[:, 0] < lag))


def halving(brackets, width, descending, span=SPAN, aims=()):
    """The middle of each distinct bracket wider than width, lowest first or highest first. An outer
    bracket with no conversion beyond the span's end is probed at that end once it has narrowed to an
    eighth of the span, so that a threshold outside the span shows early. A bracket no wider than
    MISSED_WIDTH counts as closed once MISSES conversions aimed inside it have landed outside it."""
    brackets = np.asarray(brackets, float)
    aims = np.asarray(aims, float)
    eighth = (span[1] - span[0]) / 8
    probes = {}
    for (low, high), (raw_low, raw_high) in zip(clipped(brackets, span), brackets):
        missed = np.count_nonzero((aims > low) & (aims < high))
        if high - low <= width or (missed >= MISSES and high - low <= MISSED_WIDTH):
            continue
        lag = (low + high) / 2
        if raw_low == -np.inf and high - low <= eighth:
            lag = low
        elif raw_high == np.inf and high - low <= eighth:
            lag = high
        probes[(low, high)] = lag
    lags = [probes[key] for key in sorted(probes)]
    return lags[::-1] if descending else lags


def unmet(lags, counts, previous, margins, limit, span=SPAN):
    """(k, falling, lag) for each boundary that no conversion has met within limit above its bracket
    with the count before it below the boundary, or within limit below it with the count before at
    or above: a conversion half of limit beyond the bracket there. A memory that holds the arbiter's
    last decision over more than limit and the bracket's width then shows as a count that falls.
    A conversion meets its history with no margin, only one that does not count at all is left out:
    the jump to an end of the span that sets a history draws the branch down, and its margin would
    otherwise ask for the same conversion again."""
    union = np.sort(clipped(bounds(lags, counts, margins), span), axis=1)
    counted = np.where(np.isinf(np.asarray(margins, float)), np.inf, 0.0)
    needs = []
    for falling in (False, True):
        own = bounds(lags, counts, counted, previous, falling)
        for k in range(STAGES):
            if falling and own[k, 0] < union[k, 0] - limit:
                needs.append((k + 1, True, union[k, 0] - limit / 2))
            if not falling and own[k, 1] > union[k, 1] + limit:
                needs.append((k + 1, False, union[k, 1] + limit / 2))
    return needs


def ordered(needs, brackets, last_count, descending=False, span=SPAN):
    """The lags of needs (k, falling, lag) in an order that gives each the history it needs: those with
    the count before below k from the lowest lag, those with it at k or above from the highest, and
    those of no history (falling None) with the first group on a rising round and the second on a
    falling one. A conversion at an end of the span goes before any whose predecessor may read on
    the wrong side."""
    # one conversion serves every boundary that wants the same lag and history, the highest boundary
    # setting the falling history's need and the lowest the rising one's
    wants = {}
    for k, wanted, lag in needs:
        known = wants.get((lag, wanted), k)
        wants[(lag, wanted)] = max(known, k) if wanted else min(known, k)
    rising = sorted((lag, k, wanted) for (lag, wanted), k in wants.items()
                    if wanted is False or (wanted is None and not descending))
    falling = sorted(((lag, k, wanted) for (lag, wanted), k in wants.items()
                      if wanted is True or (wanted is None and descending)), reverse=True)
    lags, least, most = [], last_count, last_count
    for lag, k, wanted in (falling + rising if descending else rising + falling):
        if wanted is True and least < k:
            lags.append(span[1])
            least = most = STAGES
        elif wanted is False and most >= k:
            lags.append(span[0])
            least = most = 0
        lags.append(lag)
        least, most = count_range(brackets, lag)
    return lags


def settled(levels, recent=24):
    """The branch's level now: the median before the latest conversions, which the history round's
    jumps to the ends of the span draw down by a few mV."""
    return float(np.median(np.asarray(levels, float)[-recent:]))


def margins_of(levels):
    """Each conversion's margin from its branch level's distance to the settled level, infinite where
    the branch lay too far off for the conversion to count."""
    levels = np.asarray(levels, float)
    if not levels.size:
        return levels
    distance = np.abs(levels - settled(levels))
    margins = SUPPLY_SENSITIVITY * np.maximum(distance - LEVEL_SPREAD, 0.0)
    return np.where(distance > LEVEL_CUT, np.inf, margins)


def next_lags(lags, counts, previous, margins, round_number, last_count, width=WIDTH, span=SPAN, aims=()):
    """The lags of the next round, or none once every bracket is width or narrower and every boundary
    has been met from both sides. Bisection rounds alternate lowest first and highest first, so that
    a boundary is met with the count before it on either side. Once every bracket is closed, a round
    brings the histories that a boundary still lacks within a quarter of the step, so that a memory
    that holds the arbiter's last decision shows as a count that falls. A fall within the quarter
    step is reported as it was met and not bisected further."""
    brackets = bounds(lags, counts, margins)
    span = reach(brackets, width, span)
    limit = tolerance(brackets, span)
    monotonic(brackets, limit)
    descending = round_number % 2 == 1
    needs = [(0, None, lag) for lag in halving(brackets, width, descending, span, aims)]
    if needs or len(lags) == 0:
        return ordered(needs, brackets, last_count, descending, span)
    middles(brackets)
    return ordered(unmet(lags, counts, previous, margins, max(limit, 2 * width), span), brackets, last_count,
                   span=span)


def characterisation(lags, counts, previous, margins):
    """The thresholds and their steps from every judged conversion, and the thresholds met with the
    count before them below each boundary (rising) and at it or above (falling). An end of such a
    bracket that no conversion met within a quarter of the step counts a quarter of the step beyond
    the common bracket."""
    brackets = bounds(lags, counts, margins)
    middles(brackets)
    limit = tolerance(brackets)
    monotonic(brackets, limit)
    result = summary(brackets)
    union = np.sort(brackets, axis=1)
    sides = {}
    for name, falling in (("rising", False), ("falling", True)):
        own = bounds(lags, counts, margins, previous, falling)
        sides[name] = np.clip(own, union[:, :1] - limit, union[:, 1:] + limit).mean(axis=1).tolist()
    result.update({"memoryless": True, "hysteresis_s": float(falls(brackets).max()),
                   "rising_thresholds_s": sides["rising"], "falling_thresholds_s": sides["falling"],
                   "tolerance_s": limit})
    return result


# the step at each pause

def judged(plan, waves):
    """Every judged conversion: lag, count, the count before it, branch level, the lag it was aimed at
    and the offset of its lag from the lag that its source edge set against the /5's grid; and for
    every conversion run, the reference path's delay and that offset."""
    sources = np.asarray(plan["sources"], float)
    edges, lags, counts = conversions(waves, plan["vdd"], sources)
    levels = branch_levels(waves["time"], waves["v(vdd_filtered)"], edges)
    grid = plan["grid"] if plan.get("grid") is not None else float(divider_edges(waves, plan["vdd"])[-1])
    feedback = edges + lags
    slots = grid + CONVERSION * np.round((feedback - grid) / CONVERSION)
    offsets = lags - (slots - sources)
    # the first conversion meets a /5 edge from before the grid's, and its offset is its path's delay
    offsets[0] = sources[0] - edges[0]
    aimed = np.asarray(plan["lags"][1:], float)
    miss = np.abs(lags[1:] - aimed)
    if miss.size and miss.max() > 50e-12:
        index = int(np.argmax(miss)) + 1
        raise MeasureError(f"the conversion at {edges[index]:g} s was aimed at {aimed[index - 1] * 1e12:.1f} ps "
                           f"and met {lags[index] * 1e12:.1f} ps")
    # the level since the source last changed, and after most of the ramp's settling
    since = levels[edges > max(plan["supply"][-1][0] + 1e-9, LEVEL_FROM - 10e-9)]
    # A /5 edge with no reference edge of its own leaves the detector's feedback state set, and the
    # next conversion pairs the reference with it. Only a conversion whose /5 slot follows the one
    # before at once is judged. The first of the search is never judged, because the /5 edges of
    # the start leave it unknown which of them the first reference edge paired with.
    kept = np.isclose(np.diff(slots), CONVERSION, atol=CONVERSION / 10)
    kept[:1] = False
    return {"lag": lags[1:][kept], "count": counts[1:][kept], "previous": counts[:-1][kept],
            "level": levels[1:][kept], "aim": aimed[kept], "lag_offset": offsets[1:][kept],
            "delay": edges - sources, "offset": offsets, "kept": kept, "grid": grid,
            "last_count": int(counts[-1]), "settled": settled(levels[1:]) if levels.size > 1 else float(levels[-1]),
            "since_change": settled(since) if since.size else None}


def offset_near(lags, offsets, margins, target):
    """The offset that the conversions nearest target in lag met, their branch margins counted as
    distance: the mean of the two nearest, or the one offset given alone. The offset follows the
    lag by a few tenths of a picosecond, as the detector loads its inputs by what it decides."""
    lags, offsets, margins = (np.asarray(values, float) for values in (lags, offsets, margins))
    nearest = np.argsort(np.abs(lags - target) + margins)[:2]
    return float(np.mean(offsets[nearest]))


def placed(grid, lags, offsets, after):
    """Reference source edges that put the wanted lags at the TDC's inputs on consecutive /5 edges of
    the grid, from the first whose pulse starts after the given time."""
    slot = grid + CONVERSION * math.ceil((after + EDGE + max(lags) - min(offsets) - grid) / CONVERSION)
    return [slot + index * CONVERSION - lag + offset for index, (lag, offset) in enumerate(zip(lags, offsets))]


def advance(plan, waves):
    """The plan at the next pause: the next round's reference edges, the supply's source and the pause,
    or the search finished."""
    plan = dict(plan)
    data = judged(plan, waves)
    divider_edges(waves, plan["vdd"])
    plan["grid"] = data["grid"]
    # the source follows the branch's median level since its last change, outside a dead band that
    # keeps it from chasing the conversions' own draw
    if plan["level"] is not None and waves["time"][-1] > LEVEL_FROM and data["since_change"] is not None:
        error = plan["level"] - data["since_change"]
        if abs(error) > LEVEL_SPREAD / 2:
            now, source = float(waves["time"][-1]), plan["supply"][-1][1]
            plan["supply"] = plan["supply"] + [[now + 0.1e-9, source], [now + 1.1e-9, source + error]]
            plan["supply_changed"] = True
    margins = margins_of(data["level"])
    lags = next_lags(data["lag"], data["count"], data["previous"], margins, plan["round"], data["last_count"],
                     plan["width"], aims=data["aim"])
    if not lags:
        if plan["level"] is not None and abs(plan["level"] - data["settled"]) > LEVEL_ERROR:
            raise MeasureError(f"the branch sits at {data['settled']:.4f} V, not the {plan['level']:.4f} V asked")
        plan["finished"] = True
        return plan, []
    if plan["round"] >= ROUNDS:
        raise MeasureError(f"the search did not close every bracket to {plan['width'] * 1e12:g} ps in {ROUNDS} rounds")
    if data["lag"].size:
        offsets = [offset_near(data["lag"], data["lag_offset"], margins, lag) for lag in lags]
    else:
        offsets = [float(data["offset"][-1])] * len(lags)
    edges = placed(data["grid"], lags, offsets, plan["sync"])
    plan["round"] += 1
    plan["sources"] = plan["sources"] + edges
    plan["lags"] = plan["lags"] + list(lags)
    plan["after"] = plan["sync"]
    plan["pause"] = edges[-1] + float(data["delay"][-1]) + READ + 0.1e-9
    plan["sync"] = plan["pause"] + 0.3e-9
    return plan, edges


def decide(folder):
    """The step that the deck calls at each pause: reads the waveforms so far and writes the next
    round's commands, or a finished search with its error."""
    folder = Path(folder)
    plan = json.loads((folder / "plan.json").read_text())
    plan.pop("supply_changed", None)
    try:
        plan, edges = advance(plan, measure.read_wrdata(folder / "waves.txt"))
    except MeasureError as error:
        plan.update(error=str(error), finished=True)
        edges = []
    (folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    (folder / "next.cmd").write_text(commands(plan, edges, plan.get("after", 0.0), plan.get("supply_changed", False)))
    return 0


# the whole characterisation

def first_plan(vdd, level=None, width=WIDTH):
    """The plan before the first pause: the supply's ramp and the first reference source edge."""
    # the first pause waits a whole conversion, so that a /5 edge falls after the first source edge
    # even where the /5's edge at slow comes just before it
    pause = FIRST_SOURCE + CONVERSION + 0.5e-9
    return {"vdd": vdd, "level": level, "width": width, "supply": [[0.0, 0.0], [1e-9, vdd]], "sources": [FIRST_SOURCE],
            "lags": [None], "pause": pause, "sync": pause + 0.3e-9, "grid": None, "round": 0, "finished": False,
            "error": None}


def characterise(folder, header, netlist, environment, vdd=None, level=None, width=WIDTH):
    """Characterise the TDC at the corner of the given model header and cells, in the given folder.

    The reference comes from a 50 ohm source through the kit's buffer, which also drives the logic's
    clock inverter, and the feedback from the /5's own output stage, clocked at five times the loop's
    rate; every code bit drives a logic input pin. These blocks run from a filtered branch like the
    PLL's, so that a conversion draws its own supply down as in the loop. The branch is fed from the
    corner's vdd, or, given level, from a source that the bench corrects at each pause from 35 ns on
    so that the branch sits at that level before each conversion. The deck runs with trapezoidal
    integration at the loop's step limit.

    One transient holds every conversion. The first after the supply's ramp gives the reference
    path's delay and is not judged, nor is any conversion whose /5 edge does not follow the one
    before at once. Each round then places one conversion at the middle of every distinct bracket
    wider than width, starting from -56 to +64 ps for every threshold, so that each conversion tells
    all eight arbiters' sides at once and every round halves every bracket; seven rounds close a
    bracket to 0.94 ps. A threshold outside that span widens it, and a bracket up to 5 ps wide
    that three aimed conversions have missed stands as it is. Rounds alternate lowest lag first and
    highest lag first, so that each boundary is met with the count before it on either side. A count
    that falls as the lag rises by more than a quarter of the mean step fails the characterisation,
    and a smaller fall is reported as it was met. Once every bracket is closed, a last round meets
    each boundary within a quarter step above its bracket with the count before it below, and below
    its bracket with the count before at or above, where it has not been met so already, so that a
    memory that holds the arbiter's last decision shows. A conversion counts with a margin for its
    branch level's distance from the recent median, and not at all while the branch still settles
    from the ramp or from a change of its source. The placement of each reference edge takes the
    offset that earlier conversions met near the same lag. Every lag is measured at the TDC's inputs
    at half of vdd, and the count is read from the held code 3.5 ns after the reference edge.

    Returns, and writes as tdc.json in the folder, a dict with
    thresholds_s: eight times, k = 1..8, the feedback-minus-reference time at which the count
        changes from k - 1 to k, each the middle of its bracket;
    steps_s: the seven inner steps between consecutive thresholds;
    mean_step_s and largest_step_s: their mean and largest;
    lock_point_s: the boundary of counts 3 and 4, the lag at which the loop's phase error is zero;
    resolution_s: the largest half-width of a threshold's bracket;
    memoryless: true, since a count that falls by more than a quarter of the step as the lag rises
        fails the characterisation;
    hysteresis_s: the widest lag span over which the count fell as the lag rose, 0 where it never did;
    rising_thresholds_s and falling_thresholds_s: the thresholds from the conversions whose count
        before lay below each boundary and at it or above;
    reference_delay_s: from the source's edge start to the reference at the TDC;
    branch_v: the branch's settled level before a conversion, to which the margins refer;
    conversions, offsets_s, counts and previous_counts: every judged conversion in the order run;
    tolerance_s: a quarter of the mean step, the widest fall accepted;
    rounds: the rounds of the search;
    cpu_seconds: CPU time of the transient and its decision steps.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = corners.supply_voltage(header, environment)
    plan = first_plan(vdd, level, width)
    for name in ("plan.json", "waves.txt", "next.cmd", "tdc.json"):
        (folder / name).unlink(missing_ok=True)
    (folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    (folder / "tdc.sp").write_text(deck(header, netlist, plan))
    try:
        cpu = runs.ngspice(folder, "tdc.sp", environment)[1]
    except MeasureError:
        searched(folder)
        raise
    return outcome(folder, cpu)


def searched(folder):
    """The plan that the search left in folder, refused where it failed or did not finish."""
    path = Path(folder) / "plan.json"
    try:
        plan = json.loads(path.read_text())
        error, finished, rounds = plan["error"], plan["finished"], plan["round"]
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise MeasureError(f"no readable plan of the search in {path}: {failure}") from None
    if error:
        raise MeasureError(error)
    if finished is not True:
        raise MeasureError(f"the search stopped after {rounds} rounds without closing its brackets")
    return plan


def outcome(folder, cpu):
    """The characterisation from the finished search's plan and waveforms in folder, written as tdc.json."""
    folder = Path(folder)
    plan = searched(folder)
    data = judged(plan, measure.read_wrdata(folder / "waves.txt"))
    result = characterisation(data["lag"], data["count"], data["previous"], margins_of(data["level"]))
    result.update({"reference_delay_s": float(np.mean(data["delay"][1:])), "branch_v": data["settled"],
                   "conversions": int(data["lag"].size), "offsets_s": data["lag"].tolist(),
                   "counts": data["count"].tolist(), "previous_counts": data["previous"].tolist(),
                   "rounds": plan["round"], "cpu_seconds": cpu})
    (folder / "tdc.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    arguments = corners.arguments()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)
    result = characterise(folder, header, netlist, environment)
    print(f"step_ps = {measure.fmt(result['largest_step_s'] * 1e12)}")
    print(f"mean_step_ps = {measure.fmt(result['mean_step_s'] * 1e12)}")
    for k, step in enumerate(result["steps_s"], 1):
        print(f"step{k}_ps = {measure.fmt(step * 1e12)}")
    for k, threshold in enumerate(result["thresholds_s"], 1):
        print(f"threshold{k}_ps = {measure.fmt(threshold * 1e12)}")
    print(f"lock_point_ps = {measure.fmt(result['lock_point_s'] * 1e12)}")
    print(f"hysteresis_ps = {measure.fmt(result['hysteresis_s'] * 1e12)}")
    print(f"resolution_ps = {measure.fmt(result['resolution_s'] * 1e12)}")
    print(f"cpu_minutes = {measure.fmt(result['cpu_seconds'] / 60)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(decide(Path.cwd()) if sys.argv[1:] == ["--decide"] else main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

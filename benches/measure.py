"""Measurements on simulated waveforms and logs: edge times, frequency, lock and power."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ngspice reports an aborted analysis, a missing vector or node and an Icarus $fatal inside d_cosim
# only in its log, and can still exit 0
NGSPICE_FAILURE = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector"
                             r"|doesn't exist|can't find|on non-existent node|cannot open")


def ngspice_failed(returncode, log):
    return returncode != 0 or bool(NGSPICE_FAILURE.search(log))


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path.name} has no header line of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numbers: {line[:60]!r}") from None
        if len(row) != len(names):
            raise MeasureError(f"{path.name} line {number} has {len(row)} columns, the header {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path.name} has time points out of order")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be arrays of the same length, at least two points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not finite")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges):
    """Frequency from a train of same-direction edges, by a straight-line fit of edge time to edge number."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not increasing")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / period


def sample(time, value, instants):
    """Values of a waveform at given instants, by linear interpolation inside its span."""
    time, instants = np.asarray(time, float), np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def thermometer_counts(time, bits, instants, threshold):
    """The number of bits above threshold at each instant."""
    if not bits:
        raise MeasureError("no code bits given")
    return sum((sample(time, bit, instants) > threshold).astype(int) for bit in bits)


def pair_edges(reference, feedback, period):
    """Feedback edge time less the nearest reference edge, for each reference edge with a feedback edge within half a period."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    differences = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            differences.append(nearest - edge)
    return np.array(differences)


def lock_judgement(flag, counts, offsets, step, cycles=24, drift=1.5e-12, changes=4):
    """Lock as the project defines it: the logic's lock flag high and, over the last cycles, every code
    at 3 or 4 with the code changing between them at least the given number of times (the limit
    cycle has begun, not one turn of a slow drift), the reference-to-feedback edge time within one
    TDC step of its mean, and the means of the window's two halves no further apart than the drift
    limit."""
    counts, offsets = np.asarray(counts), np.asarray(offsets, float)
    if cycles < 2 or cycles % 2:
        raise MeasureError(f"the lock window must be an even number of cycles, not {cycles}")
    if counts.size < cycles or offsets.size < cycles:
        raise MeasureError(f"lock needs {cycles} cycles of codes and edge times, got {counts.size} and {offsets.size}")
    if not step > 0:
        raise MeasureError("the TDC step must be positive")
    if not np.all(np.isfinite(offsets[-cycles:])):
        raise MeasureError("an edge time in the lock window is not finite")
    counts, offsets = counts[-cycles:], offsets[-cycles:]
    codes_held = bool(np.all((counts == 3) | (counts == 4)))
    both_codes = bool(np.any(counts == 3) and np.any(counts == 4))
    turns = int(np.count_nonzero(np.diff(counts) != 0)) if codes_held else 0
    spread = float(np.max(np.abs(offsets - offsets.mean())))
    half = cycles // 2
    halves = float(offsets[half:].mean() - offsets[:half].mean())
    locked = bool(flag) and codes_held and turns >= changes and spread <= step and abs(halves) <= drift
    return {"locked": int(locked), "flag": int(bool(flag)), "codes_held": int(codes_held),
            "both_codes": int(both_codes), "changes": turns, "spread": spread, "drift": halves}


def read_table(path, columns):
    """Columns of a whitespace-separated table with a header line, such as the logic's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    names = lines[0].split()
    if missing := [name for name in columns if name not in names]:
        raise MeasureError(f"{path.name} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path.name} line {number} has {len(words)} columns, the header {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path.name} holds no rows")
    data = np.array(rows)
    return {name: data[:, names.index(name)] for name in columns}


def cycle_frequency(edges, boundaries):
    """Frequency averaged over each interval between consecutive boundaries, from the edge train's
    phase interpolated linearly between edges."""
    edges, boundaries = np.asarray(edges, float), np.asarray(boundaries, float)
    if edges.size < 2 or boundaries.size < 2:
        raise MeasureError("a cycle frequency needs two edges and two boundaries")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(boundaries) <= 0):
        raise MeasureError("edge or boundary times are not increasing")
    if boundaries[0] < edges[0] or boundaries[-1] > edges[-1]:
        raise MeasureError("a boundary lies outside the edge train")
    phase = np.interp(boundaries, edges, np.arange(edges.size, dtype=float))
    return np.diff(phase) / np.diff(boundaries)


def average_power(time, pairs, start, stop):
    """Average power drawn from supplies over a window, from (voltage, current into the circuit) pairs."""
    time = np.asarray(time, float)
    if not pairs:
        raise MeasureError("no supplies given")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    total = 0.0
    for volts, amps in pairs:
        power = np.asarray(volts, float) * np.asarray(amps, float)
        total += np.trapezoid(power[inside], time[inside])
    return total / (time[inside][-1] - time[inside][0])


def fmt(value):
    if isinstance(value, float) and not math.isfinite(value):
        raise MeasureError("a figure is not finite")
    return f"{value:.6g}"

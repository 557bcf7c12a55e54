"""Measurements on simulated waveforms: edge times, frequency, lock and power."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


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


def lock_judgement(flag, counts, offsets, step, cycles=40):
    """Lock as the project defines it: the lock flag high, and over the last cycles the code at 3 or 4
    and the reference-to-feedback time within one TDC step of its mean."""
    counts, offsets = np.asarray(counts), np.asarray(offsets, float)
    if counts.size < cycles or offsets.size < cycles:
        raise MeasureError(f"lock needs {cycles} cycles of codes and edge times, got {counts.size} and {offsets.size}")
    if not step > 0:
        raise MeasureError("the TDC step must be positive")
    counts, offsets = counts[-cycles:], offsets[-cycles:]
    codes_held = bool(np.all((counts == 3) | (counts == 4)))
    spread = float(np.max(np.abs(offsets - offsets.mean())))
    return {"locked": int(bool(flag) and codes_held and spread <= step), "flag": int(bool(flag)),
            "codes_held": int(codes_held), "spread": spread}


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

"""The model's own measurements: lock time, closed-loop bandwidth and deterministic jitter."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402


def _finite(name, values, size=None):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a list of numbers")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if size is not None and values.size != size:
        raise MeasureError(f"{name} holds {values.size} values, not {size}")
    return values


def lock_time(cycle, lock, reference_hz=40e6, held=24):
    """Time (s) of the clock edge at which the lock flag rose for the last time, or None when the flag
    is low at the end of the run or has been high for fewer than held cycles.

    cycle holds the log's cycle numbers, from 1, and clock edge n falls half a reference period after
    reference edge n, (n - 0.5) / reference_hz from the start. The cycle number, not the logged
    reference edge, sets the time, because the detector logs no new reference edge while its front
    end waits for a feedback edge."""
    cycle = _finite("cycle numbers", cycle)
    lock = _finite("lock flags", lock, cycle.size)
    if np.any(np.diff(cycle) != 1) or cycle[0] < 1:
        raise MeasureError("cycle numbers must count up by one from 1 or later")
    if np.any((lock != 0) & (lock != 1)):
        raise MeasureError("the lock flag holds a value other than 0 and 1")
    if not reference_hz > 0:
        raise MeasureError("the reference frequency must be positive")
    if lock[-1] != 1:
        return None
    low = np.nonzero(lock == 0)[0]
    first = low[-1] + 1 if low.size else 0
    if lock.size - first < held:
        return None
    return float((cycle[first] - 0.5) / reference_hz)


def worst_lock_time(times, run_length):
    """The longest of several lock times (s), a run that did not lock (None) counting as its full length."""
    if not times:
        raise MeasureError("no lock times to compare")
    if not run_length > 0:
        raise MeasureError("the run length must be positive")
    worst = 0.0
    for time in times:
        if time is None:
            time = run_length
        if not (math.isfinite(time) and 0 <= time <= run_length):
            raise MeasureError(f"lock time {time} lies outside the run")
        worst = max(worst, time)
    return worst


def transfer(reference_s, feedback_s, frequency):
    """Complex transfer from reference phase to feedback phase at one modulation frequency.

    Each edge train is fitted by least squares with an offset, a straight line in cycles (the mean
    period) and a sine and cosine at the frequency, which is a correlation that tolerates a
    non-integer number of periods in the window. The result is the ratio of the feedback's complex
    amplitude to the reference's, so a feedback edge that follows its reference gives 1."""
    reference_s = _finite("reference edge times", reference_s)
    feedback_s = _finite("feedback edge times", feedback_s, reference_s.size)
    if not frequency > 0:
        raise MeasureError("the modulation frequency must be positive")
    span = reference_s[-1] - reference_s[0]
    if not span * frequency >= 2:
        raise MeasureError(f"the window holds {span * frequency:.2f} periods of the modulation, fewer than 2")
    # the edges themselves carry the modulation, so the basis runs on the mean period
    instant = np.arange(reference_s.size) * span / (reference_s.size - 1)
    angle = 2 * np.pi * frequency * instant
    basis = np.column_stack([np.ones_like(instant), instant / span, np.cos(angle), np.sin(angle)])
    amplitudes = []
    for edges in (reference_s, feedback_s):
        solution = np.linalg.lstsq(basis, edges - edges[0], rcond=None)[0]
        amplitudes.append(complex(solution[2], -solution[3]))
    if abs(amplitudes[0]) < 1e-15:
        raise MeasureError("the reference carries no modulation at this frequency")
    return amplitudes[1] / amplitudes[0]


def bandwidth(frequencies, transfers):
    """The closed-loop -3 dB frequency from the transfer at several modulation frequencies.

    Returns the frequency at which the magnitude first falls through 1/sqrt(2) going upwards,
    interpolated in decibels against the logarithm of frequency, or None when it never falls below
    in the range. The lowest frequency must show a magnitude near one and a phase within 45 degrees,
    so that an inverted or missing response fails rather than reading as a bandwidth."""
    frequencies = _finite("modulation frequencies", frequencies)
    transfers = np.asarray(transfers, complex)
    if transfers.shape != frequencies.shape or not np.all(np.isfinite(transfers)):
        raise MeasureError("give one finite transfer for each frequency")
    if frequencies.size < 2 or np.any(frequencies <= 0) or np.unique(frequencies).size != frequencies.size:
        raise MeasureError("the frequencies must be at least two, positive and distinct")
    order = np.argsort(frequencies)
    frequencies, transfers = frequencies[order], transfers[order]
    low = transfers[0]
    if abs(np.angle(low)) > np.pi / 4 or not 0.7071 <= abs(low) <= 1.5:
        raise MeasureError(f"the transfer at the lowest frequency is {low:.3f}, not near 1: the loop does not follow")
    level = 20 * np.log10(np.abs(transfers)) + 20 * np.log10(np.sqrt(2))
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        return None
    index = below[0]
    lower, upper = np.log10(frequencies[index - 1]), np.log10(frequencies[index])
    share = level[index - 1] / (level[index - 1] - level[index])
    return float(10 ** (lower + share * (upper - lower)))


def loop_response(proportional, integral, frequency, reference_hz=40e6):
    """Closed-loop transfer from reference phase to feedback phase of the PI loop at given frequencies.

    proportional and integral are the phase corrections per cycle for one unit of phase error. The
    fine word of cycle n is on the bank for the second half of cycle n and the first half of cycle
    n + 1, so the oscillator's phase over a cycle takes the mean of two successive words."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / reference_hz)
    filter_ = proportional + integral / (1 - 1 / z)
    loop = filter_ * (1 / z + 1 / z ** 2) / 2 / (1 - 1 / z)
    return loop / (1 + loop)


def loop_bandwidth(proportional, integral, reference_hz=40e6):
    """The -3 dB frequency of loop_response, found on a fine grid and refined by bisection."""
    grid = np.geomspace(reference_hz * 1e-5, reference_hz / 2, 4001)
    magnitude = np.abs(loop_response(proportional, integral, grid, reference_hz))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"a loop of gains {proportional:g} and {integral:g} has no -3 dB frequency in range")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(loop_response(proportional, integral, middle, reference_hz)) < 1 / np.sqrt(2):
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high))


def _fit_gains(frequencies, transfers, reference_hz):
    centre, span = np.array([np.log(0.05), np.log(1e-3)]), np.log(100.0)
    for _ in range(6):
        proportional = np.exp(np.linspace(centre[0] - span, centre[0] + span, 61))
        integral = np.exp(np.linspace(centre[1] - span, centre[1] + span, 61))
        misfit = np.array([[np.sum(np.abs(loop_response(p, i, frequencies, reference_hz) - transfers) ** 2)
                            for i in integral] for p in proportional])
        row, column = np.unravel_index(np.argmin(misfit), misfit.shape)
        centre = np.log([proportional[row], integral[column]])
        span /= 5
    return float(proportional[row]), float(integral[column])


def fit_loop(frequencies, transfers, reference_hz=40e6):
    """Proportional and integral gains of loop_response that fit measured transfers best, by least
    squares on the complex transfers over a logarithmic grid narrowed five times about its best point.

    A tone of the loop's own (the sigma-delta's, for example) that falls on one modulation frequency
    spoils that one transfer, so a point that misses the fit by more than three times the rms misfit
    of the others is left out once and the fit is repeated. Returns the two gains, the rms misfit of
    the points kept and the index of the point left out (None when all were kept). A fit whose rms
    misfit exceeds 0.2 (a fifth of the transfer at low frequency) fails, because then the
    measurements do not describe this loop."""
    frequencies = _finite("modulation frequencies", frequencies)
    transfers = np.asarray(transfers, complex)
    if transfers.shape != frequencies.shape or not np.all(np.isfinite(transfers)):
        raise MeasureError("give one finite transfer for each frequency")
    if frequencies.size < 4 or np.any(frequencies <= 0) or np.unique(frequencies).size != frequencies.size:
        raise MeasureError("the frequencies must be at least four, positive and distinct")
    low = transfers[np.argmin(frequencies)]
    if abs(np.angle(low)) > np.pi / 4 or not 0.7071 <= abs(low) <= 1.5:
        raise MeasureError(f"the transfer at the lowest frequency is {low:.3f}, not near 1: the loop does not follow")
    kept = np.ones(frequencies.size, bool)
    proportional, integral = _fit_gains(frequencies, transfers, reference_hz)
    residual = np.abs(loop_response(proportional, integral, frequencies, reference_hz) - transfers)
    worst = int(np.argmax(residual))
    others = np.delete(residual, worst)
    dropped = None
    if residual[worst] > 3 * np.sqrt(np.mean(others ** 2)):
        dropped = worst
        kept[worst] = False
        proportional, integral = _fit_gains(frequencies[kept], transfers[kept], reference_hz)
        residual = np.abs(loop_response(proportional, integral, frequencies, reference_hz) - transfers)
    rms = float(np.sqrt(np.mean(residual[kept] ** 2)))
    if rms > 0.2:
        raise MeasureError(f"the loop model misses the measured transfers by {rms:.2f} rms")
    return proportional, integral, rms, dropped


def time_interval_error(edges):
    """Time-interval error of an edge train after removing the mean period by a straight-line fit."""
    edges = _finite("edge times", edges)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a time-interval error")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not increasing")
    number = np.arange(edges.size)
    slope, offset = np.polyfit(number, edges - edges[0], 1)
    return edges - edges[0] - (offset + slope * number)


def peak_to_peak(edges):
    """Peak-to-peak time-interval error (s) of an edge train."""
    error = time_interval_error(edges)
    return float(error.max() - error.min())

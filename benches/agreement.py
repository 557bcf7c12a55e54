"""The model's agreement with the transistors on the lag of the feedback edge behind the reference."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

COLUMNS = ("lag_s", "count", "fine_code")
DIFFERENCES = ("trajectory", "gain", "latency", "detector")
SCALES = ("initial", "peak")
CODES = 8
FINE_CODES = 128
# the fewest cycles that fit four coefficients with a useful margin
FIT_CYCLES = 12


class AgreementError(MeasureError):
    pass


def compare(transistor, model, thresholds_s, start, response, window, scale, offsets_s=None, final_cycles=16):
    """Compare the transistor run with the model run under the same settings, cycle by cycle.

    transistor and model map "lag_s" (the feedback edge's lag behind the reference at the detector's
    inputs), "count" (the detector's code of that conversion, 0 to 8) and "fine_code" (the fine code
    that the logic sets at the clk edge that takes it) to per-cycle arrays, index 0 being the same
    reference cycle in both runs. Runs of unequal length are compared over their common cycles.
    thresholds_s are the model's eight detector thresholds, code k reading where the lag reaches
    threshold k. start is the first cycle that the loop acts on, and response the first cycle of the
    response, window cycles long. offsets_s, one a cycle, are the reference edges' known movements
    from a uniform grid, the same in both runs (jitter and a frequency step); none means a uniform grid.

    The four differences, each in percent, are these.

    trajectory: the rms difference of the two lags over the window, as a share of the transistor run's
    scale. With scale "initial" that is the initial error, the lag at response less the mean lag over
    the run's last final_cycles. With scale "peak" it is the largest deviation of the lag in the window
    from its mean over the cycles from start to response.

    gain and latency: each run's phase gain K per fine code and cycle and its latency share delta come
    from a least-squares fit over every common cycle from start on,
        d(n) = a + b (n - start) - K ((1 - delta) code(n) + delta code(n - 1)),
    where d(n) is the change of lag plus offset from cycle n to n + 1 (the oscillator's own phase
    against the grid) and code the fine code. The time term takes up a slow drift of the free-running
    frequency. gain is |K_model - K_transistor| / |K_transistor|, and latency is |delta_model -
    delta_transistor| as a share of a cycle.

    detector: each boundary k between codes k - 1 and k that the transistor run shows on both sides is
    placed where the fewest of its pairs of code and lag fall on the wrong side, at the middle of that
    place. The transistor run's step is the least-squares slope of those boundaries against k, and the
    model's step the slope of its thresholds at the same k; the difference is taken as a share of the
    transistor run's step. At least two boundaries are needed.

    Returns a dict: "largest_pct"; "differences_pct" under trajectory, gain, latency and detector;
    "transistor" and "model", each with gain_s, gain_error_s (the fit's standard error), latency and
    step_s; "reproduced_pct", the share of the transistor run's cycles from start on whose code the
    model's thresholds give from its lag; "scale_s" and "rms_s".
    """
    runs = {"transistor": _read(transistor, "transistor"), "model": _read(model, "model")}
    length = min(run["lag_s"].size for run in runs.values())
    thresholds = _thresholds(thresholds_s)
    start = _index(start, "the first cycle that the loop acts on", 1)
    response = _index(response, "the first cycle of the response", start)
    window = _index(window, "the response window", 2)
    final_cycles = _index(final_cycles, "the final window", 2)
    if scale not in SCALES:
        raise AgreementError(f"the scale must be one of {SCALES}, not {scale!r}")
    if response + window > length:
        raise AgreementError(f"the runs hold {length} common cycles, too few for {window} from cycle {response}")
    if length - start - 1 < FIT_CYCLES:
        raise AgreementError(f"{length - start - 1} changes of lag from cycle {start} are too few to fit the gain")
    offsets = np.zeros(length) if offsets_s is None else _series(offsets_s, "the reference offsets")
    if offsets.size < length:
        raise AgreementError(f"the reference offsets cover {offsets.size} cycles, the runs {length}")
    offsets = offsets[:length]

    for name, run in runs.items():
        for column in COLUMNS:
            run[column] = run[column][:length]
        if not np.all(np.isfinite(run["lag_s"][start:])):
            raise AgreementError(f"the {name} run misses a feedback edge after cycle {start}")

    measured, modelled = runs["transistor"], runs["model"]
    lags = measured["lag_s"][response:response + window], modelled["lag_s"][response:response + window]
    rms = float(np.sqrt(np.mean((lags[1] - lags[0]) ** 2)))
    if scale == "initial":
        if length - final_cycles <= response:
            raise AgreementError(f"the runs hold {length} cycles, too few for a final window after cycle {response}")
        size = abs(measured["lag_s"][response] - measured["lag_s"][-final_cycles:].mean())
    else:
        if response - start < 1:
            raise AgreementError("the peak deviation needs a cycle between the start and the response")
        size = float(np.max(np.abs(lags[0] - measured["lag_s"][start:response].mean())))
    if not size > 0:
        raise AgreementError(f"the transistor run shows no {scale} lag to compare with")

    figures = {name: _gain(run, offsets, start, name) for name, run in runs.items()}
    boundaries = _boundaries(measured["lag_s"][start:], measured["count"][start:])
    if len(boundaries) < 2:
        raise AgreementError(f"the transistor run's codes show {len(boundaries)} boundary, too few to fit a step")
    indices = np.array(sorted(boundaries), float)
    figures["transistor"]["step_s"] = _slope(indices, [boundaries[k] for k in sorted(boundaries)])
    figures["model"]["step_s"] = _slope(indices, [thresholds[k - 1] for k in sorted(boundaries)])
    if not figures["transistor"]["step_s"] > 0:
        raise AgreementError("the transistor run's boundaries do not rise with the code")
    reproduced = np.searchsorted(thresholds, measured["lag_s"][start:], side="right") == measured["count"][start:]

    gains = figures["transistor"]["gain_s"], figures["model"]["gain_s"]
    differences = {"trajectory": rms / size * 100,
                   "gain": abs(gains[1] - gains[0]) / abs(gains[0]) * 100,
                   "latency": abs(figures["model"]["latency"] - figures["transistor"]["latency"]) * 100,
                   "detector": abs(figures["model"]["step_s"] - figures["transistor"]["step_s"])
                   / figures["transistor"]["step_s"] * 100}
    return {"largest_pct": max(differences.values()), "differences_pct": differences,
            "transistor": figures["transistor"], "model": figures["model"],
            "reproduced_pct": float(np.mean(reproduced)) * 100, "scale_s": size, "rms_s": rms}


def _gain(run, offsets, start, name):
    phase = run["lag_s"][start:] + offsets[start:]
    change = np.diff(phase)
    codes = run["fine_code"][start - 1:]
    cycles = np.arange(change.size, dtype=float)
    basis = np.column_stack([np.ones(change.size), cycles, codes[1:-1], codes[:-2]])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise AgreementError(f"the {name} run's fine codes do not vary enough to fit its gain and latency")
    fitted, *_ = np.linalg.lstsq(basis, change, rcond=None)
    gain = -(fitted[2] + fitted[3])
    if gain == 0:
        raise AgreementError(f"the {name} run shows no phase gain")
    residual = change - basis @ fitted
    variance = residual @ residual / (change.size - basis.shape[1]) * np.linalg.inv(basis.T @ basis)
    error = math.sqrt(max(variance[2, 2] + variance[3, 3] + 2 * variance[2, 3], 0.0))
    return {"gain_s": float(gain), "gain_error_s": error, "latency": float(-fitted[3] / gain)}


def _boundaries(lags, counts):
    """Boundary k for every k whose codes k - 1 and k both occur, from the pairs of lag and code."""
    order = np.argsort(lags, kind="stable")
    lags, counts = lags[order], counts[order]
    places = np.concatenate([[lags[0] - 1e-12], (lags[1:] + lags[:-1]) / 2, [lags[-1] + 1e-12]])
    found = {}
    for k in range(1, CODES + 1):
        if not (np.any(counts == k - 1) and np.any(counts == k)):
            continue
        above = counts >= k
        # pairs on the wrong side of each place
        below_wrong = np.concatenate([[0], np.cumsum(above)])
        above_wrong = np.concatenate([[0], np.cumsum((~above)[::-1])])[::-1]
        wrong = below_wrong + above_wrong
        best = places[wrong == wrong.min()]
        found[k] = float((best.min() + best.max()) / 2)
    return found


def _slope(indices, values):
    values = np.asarray(values, float)
    centred = indices - indices.mean()
    return float(centred @ (values - values.mean()) / (centred @ centred))


def _read(run, name):
    series = {}
    for column in COLUMNS:
        try:
            values = run[column]
        except (KeyError, TypeError, IndexError):
            raise AgreementError(f"the {name} run has no {column}") from None
        series[column] = _series(values, f"the {name} run's {column}", finite=column != "lag_s")
    sizes = {values.size for values in series.values()}
    if len(sizes) != 1:
        raise AgreementError(f"the {name} run's columns differ in length: {sorted(sizes)}")
    for column, top in (("count", CODES), ("fine_code", FINE_CODES - 1)):
        values = series[column]
        if np.any(values != np.round(values)) or np.any(values < 0) or np.any(values > top):
            raise AgreementError(f"the {name} run's {column} holds a value that is not a code from 0 to {top}")
    return series


def _series(values, what, finite=True):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"{what} is not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise AgreementError(f"{what} is not one value a cycle")
    if finite and not np.all(np.isfinite(values)):
        raise AgreementError(f"{what} holds a value that is not finite")
    return values


def _thresholds(values):
    values = _series(values, "the model's thresholds")
    if values.size != CODES or np.any(np.diff(values) <= 0):
        raise AgreementError(f"the model needs {CODES} rising thresholds, not {values.size} in that order")
    return values


def _index(value, what, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise AgreementError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def figures(prefix, compared):
    """The bench's printed figures of one comparison, each named under prefix: the figure and its four
    differences in percent, K in ps and delta of both runs, both steps in ps and the reproduced codes."""
    named = {f"{prefix}_pct": compared["largest_pct"]}
    named.update({f"{prefix}_{name}_pct": compared["differences_pct"][name] for name in DIFFERENCES})
    for run in ("transistor", "model"):
        figures_of = compared[run]
        named[f"{prefix}_{run}_gain_ps"] = figures_of["gain_s"] * 1e12
        named[f"{prefix}_{run}_gain_error_ps"] = figures_of["gain_error_s"] * 1e12
        named[f"{prefix}_{run}_latency"] = figures_of["latency"]
        named[f"{prefix}_{run}_step_ps"] = figures_of["step_s"] * 1e12
    named[f"{prefix}_codes_reproduced_pct"] = compared["reproduced_pct"]
    named[f"{prefix}_scale_ps"] = compared["scale_s"] * 1e12
    return named

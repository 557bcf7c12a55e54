"""The model's agreement with the transistors on the loop's response to a reference step."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

QUANTITIES = {"integrator": "integrator_lsb", "frequency": "dco_hz"}
FIGURES = ("peak", "time_to_peak", "settling")


class AgreementError(MeasureError):
    pass


def compare(transistor, model, tdc_step_s, step_cycle, lsb_hz, final_cycles=16, reference_hz=40e6):
    """Compare the transistor run's and the model run's responses to one reference step.

    transistor and model map "integrator_lsb" (the integrator word in fine LSB) and "dco_hz" (the
    oscillator frequency averaged over each reference cycle) to per-cycle arrays, index 0 being the
    same reference cycle in both runs. step_cycle is the index of the first cycle whose reference
    edge has moved, and at least one cycle must come before it. Runs of unequal length are compared
    over their common cycles. lsb_hz is the fine LSB at the corner, in Hz.

    Each response is taken as its deviation from the pre-step value, the mean of the cycles before
    step_cycle. The peak deviation is the signed deviation of largest magnitude, and the time to
    peak runs from the step to the end of that cycle, in reference cycles, so the first cycle after
    the step counts as 1.

    A TDC step is a time, so settling is judged on the feedback edge time that each response implies.
    A frequency held for one reference cycle moves the feedback edge by -(f - f_final) / f_final of a
    reference period against an edge at the final frequency, and an integrator word acts as that
    word times lsb_hz of frequency. These shifts are summed cycle by cycle from the step, and the
    settling time is the end of the last cycle after which the summed edge time lies more than one
    TDC step from its mean over the final cycles, or 0 when it never does. f_final and the integrator's
    final value are the means over the final cycles.

    The relative difference of a peak is |model - transistor| / |transistor|. A time is a whole
    number of cycles and may be 0, so its difference is divided by the transistor's time or by one
    cycle, whichever is larger.

    Returns a dict: "largest_pct", the largest of the six differences in percent;
    "differences_pct", each difference in percent under integrator_peak, integrator_time_to_peak,
    integrator_settling, frequency_peak, frequency_time_to_peak and frequency_settling; and
    "transistor" and "model", the figures of each run under the same names (LSB, Hz and cycles).
    """
    step = _positive(tdc_step_s, "the TDC step")
    lsb = _finite(lsb_hz, "the fine LSB")
    if lsb == 0:
        raise AgreementError("the fine LSB is zero")
    period = 1 / _positive(reference_hz, "the reference frequency")
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, np.integer)) or step_cycle < 1:
        raise AgreementError(f"the step cycle must be an index of at least 1, not {step_cycle!r}")
    if isinstance(final_cycles, bool) or not isinstance(final_cycles, (int, np.integer)) or final_cycles < 2:
        raise AgreementError(f"the final window must hold at least 2 cycles, not {final_cycles!r}")

    runs = {"transistor": _read(transistor, "transistor"), "model": _read(model, "model")}
    length = min(series.size for run in runs.values() for series in run.values())
    if length - step_cycle < final_cycles + 2:
        raise AgreementError(f"{length - step_cycle} cycles after the step are too few for a final window of "
                             f"{final_cycles}")

    figures = {}
    for name, run in runs.items():
        frequency = run["dco_hz"][:length]
        final_hz = frequency[-final_cycles:].mean()
        if not final_hz > 0:
            raise AgreementError(f"the {name} run ends at a frequency of {final_hz:g} Hz")
        hertz = {"integrator": lsb, "frequency": 1.0}
        figures[name] = {}
        for quantity, column in QUANTITIES.items():
            response = _response(run[column][:length], step_cycle, final_cycles,
                                 -hertz[quantity] / final_hz * period, step)
            for figure in FIGURES:
                figures[name][f"{quantity}_{figure}"] = response[figure]

    differences = {}
    for key, measured in figures["transistor"].items():
        modelled = figures["model"][key]
        if key.endswith("_peak") and not key.endswith("time_to_peak"):
            if measured == 0:
                raise AgreementError(f"the transistor run shows no {key.split('_')[0]} response to compare with")
            differences[key] = abs(modelled - measured) / abs(measured) * 100
        else:
            differences[key] = abs(modelled - measured) / max(measured, 1) * 100
    return {"largest_pct": max(differences.values()), "differences_pct": differences,
            "transistor": figures["transistor"], "model": figures["model"]}


def _response(values, step_cycle, final_cycles, seconds_per_unit, step):
    deviation = values[step_cycle:] - values[:step_cycle].mean()
    peak = int(np.argmax(np.abs(deviation)))
    shifts = (values[step_cycle:] - values[-final_cycles:].mean()) * seconds_per_unit
    # edge time at the end of each cycle after the step, the step's own edge first
    edge = np.concatenate([[0.0], np.cumsum(shifts)])
    outside = np.nonzero(np.abs(edge - edge[-final_cycles:].mean()) > step)[0]
    return {"peak": float(deviation[peak]), "time_to_peak": peak + 1,
            "settling": int(outside[-1]) + 1 if outside.size else 0}


def _read(run, name):
    series = {}
    for column in QUANTITIES.values():
        try:
            values = run[column]
        except (KeyError, TypeError, IndexError):
            raise AgreementError(f"the {name} run has no {column}") from None
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise AgreementError(f"the {name} run's {column} is not numbers") from None
        if values.ndim != 1:
            raise AgreementError(f"the {name} run's {column} is not one value a cycle")
        if not np.all(np.isfinite(values)):
            raise AgreementError(f"the {name} run's {column} holds a value that is not finite")
        series[column] = values
    sizes = {values.size for values in series.values()}
    if len(sizes) != 1:
        raise AgreementError(f"the {name} run's columns differ in length: {sorted(sizes)}")
    return series


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise AgreementError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise AgreementError(f"{what} is not finite")
    return value


def _positive(value, what):
    value = _finite(value, what)
    if value <= 0:
        raise AgreementError(f"{what} must be positive, not {value:g}")
    return value

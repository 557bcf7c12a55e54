"""Integrated jitter at 600 MHz and the rms time error at the detector, an estimate from the loop's transfer and its noise sources."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

REFERENCE_HZ = 40e6
DIVISION = 30
OUTPUT_HZ = 600e6
# the plan's loop gains, which the lock gain's adaptation aims at
PROPORTIONAL = 0.059
INTEGRAL = 0.00087
LOW_HZ = 10e3
HIGH_HZ = 20e6
# a clean 40 MHz crystal oscillator, falling at 10 dB a decade from 10 kHz onto its floor
REFERENCE_10KHZ_DBC = -145.0
REFERENCE_FLOOR_DBC = -155.0
# Dividers and buffers take the plan's allocation, an estimate that is not simulated. Their thermal
# edge jitter is tens of fs, well under it.
DIVIDER_S = 0.2e-12
# The detector's own random noise is an estimate, not simulated: kT/C of about 5 fF (0.9 mV) at a
# slew of 40 V/ns is 23 fs a stage, and 16 stages in RSS give about 0.1 ps.
DETECTOR_S = 0.1e-12
ESTIMATES = {"divider": "the plan's allocation for dividers and buffers",
             "detector": "kT/C of about 5 fF on 16 delay stages at 40 V/ns"}
SIGMA_LOW_HZ = 1e3
POINTS = 2000


class BudgetError(Exception):
    pass


def loop_gain(frequency, proportional=PROPORTIONAL, integral=INTEGRAL, reference_hz=REFERENCE_HZ):
    """Open-loop gain of the sampled loop, in phase at the detector.

    Each reference cycle the code's error e (in TDC steps) sets the fine word u = a e + b (sum of e),
    and u moves the feedback phase by u steps a cycle. The word lands half a cycle after the
    conversion, so a cycle's phase change is the mean of the old and the new word.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / reference_hz)
    return (1 + 1 / z) / 2 * (proportional + integral * z / (z - 1)) / (z - 1)


def transfers(frequency, proportional=PROPORTIONAL, integral=INTEGRAL, reference_hz=REFERENCE_HZ):
    """Closed-loop low pass (reference and detector to output) and high pass (oscillator to output)."""
    gain = loop_gain(frequency, proportional, integral, reference_hz)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def bandwidth(proportional=PROPORTIONAL, integral=INTEGRAL, reference_hz=REFERENCE_HZ):
    """Closed-loop -3 dB frequency and peaking (dB) of the low pass."""
    frequency = np.geomspace(1e3, reference_hz / 2, 20000)
    low, _ = transfers(frequency, proportional, integral, reference_hz)
    below = np.nonzero(low < 0.5)[0]
    if below.size == 0:
        raise BudgetError("the closed loop never falls 3 dB below the reference's Nyquist frequency")
    return float(frequency[below[0]]), float(10 * np.log10(low.max()))


def reference_noise(frequency):
    """L of the 40 MHz reference (1/Hz)."""
    frequency = np.asarray(frequency, float)
    floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    return floor + (10 ** (REFERENCE_10KHZ_DBC / 10) - floor) * 10e3 / frequency


def table(offset_hz, level_dbc):
    """A phase-noise table checked for use: offsets rising and positive, levels finite."""
    offset_hz, level_dbc = np.asarray(offset_hz, float), np.asarray(level_dbc, float)
    if offset_hz.ndim != 1 or offset_hz.shape != level_dbc.shape or offset_hz.size < 2:
        raise BudgetError("a phase-noise table needs matching offsets and levels, at least two of each")
    if not (np.all(np.isfinite(offset_hz)) and np.all(np.isfinite(level_dbc))):
        raise BudgetError("a phase-noise table holds a value that is not finite")
    if offset_hz[0] <= 0 or np.any(np.diff(offset_hz) <= 0):
        raise BudgetError("a phase-noise table's offsets must be positive and rising")
    return offset_hz, level_dbc


def level(offset_hz, level_dbc, frequency):
    """L (1/Hz) of a table at the given frequencies, log-log between its points; outside it raises."""
    offset_hz, level_dbc = table(offset_hz, level_dbc)
    frequency = np.asarray(frequency, float)
    if frequency.min() < offset_hz[0] * (1 - 1e-9) or frequency.max() > offset_hz[-1] * (1 + 1e-9):
        raise BudgetError(f"the table covers {offset_hz[0]:g} to {offset_hz[-1]:g} Hz, not "
                          f"{frequency.min():g} to {frequency.max():g} Hz")
    return 10 ** (np.interp(np.log(frequency), np.log(offset_hz), level_dbc) / 10)


def integrate(frequency, density):
    """Integral of a density over frequency, by the trapezoid rule on the given points."""
    return float(np.trapezoid(density, frequency))


def integrated_jitter(offset_hz, level_dbc, carrier_hz, low=LOW_HZ, high=HIGH_HZ):
    """Rms time jitter (s) of a carrier whose phase-noise table is given, from low to high."""
    if not (0 < low < high):
        raise BudgetError(f"the integration runs from {low:g} to {high:g} Hz, which is not a rising band")
    if not carrier_hz > 0:
        raise BudgetError("the carrier frequency must be positive")
    frequency = np.geomspace(low, high, POINTS)
    variance = 2 * integrate(frequency, level(offset_hz, level_dbc, frequency))
    return float(np.sqrt(variance) / (2 * np.pi * carrier_hz))


def budget(phase_noise, tdc_step_s, proportional, integral, divider_s=DIVIDER_S, detector_s=DETECTOR_S):
    """Jitter budget of the locked loop at one corner, an estimate.

    phase_noise is the dict of benches/noise.py's characterise (offset_hz, phase_noise_dbc and
    frequency_hz of the free-running oscillator); tdc_step_s is the TDC's mean step at the corner;
    proportional and integral are the loop's gains in lock at the corner, the phase correction per
    cycle for one step of error, as figures.fit_loop fits them to the model's transfers.
    The oscillator's noise is high-passed by the loop; the TDC's quantisation (step^2 / 12 a
    conversion, white at the reference rate), the reference (a clean crystal oscillator times 30)
    and the dividers' stated term pass the low pass. Time jitter is the same at 1.2 GHz and 600 MHz.

    Returns a dict: jitter_ps (rms at 600 MHz, 10 kHz to 20 MHz, all terms in RSS), dco_ps, tdc_ps,
    reference_ps, divider_ps, sigma_s (the rms time error at the detector from the oscillator, whose
    noise above 20 MHz aliases, the reference and the detector's own noise, without quantisation,
    which the model's TDC applies itself), detector_ps (that own noise), proportional and integral,
    bandwidth_hz and peaking_db of the closed loop, and
    spectra: offset_hz and, for each source, its phase noise at 600 MHz (dBc/Hz) after the loop,
    with total, and dco_free for the free-running oscillator divided to 600 MHz.
    """
    if not (np.isfinite(tdc_step_s) and 0 < tdc_step_s < 1e-9):
        raise BudgetError(f"a TDC step of {tdc_step_s!r} s is not a step")
    if not (np.isfinite(proportional) and np.isfinite(integral) and proportional > 0 and integral > 0):
        raise BudgetError(f"loop gains of {proportional!r} and {integral!r} are not a loop's gains")
    for key in ("offset_hz", "phase_noise_dbc", "frequency_hz"):
        if key not in phase_noise:
            raise BudgetError(f"the phase-noise result has no {key}")
    offsets, levels = table(phase_noise["offset_hz"], phase_noise["phase_noise_dbc"])
    carrier = float(phase_noise["frequency_hz"])
    if not 0.5e9 < carrier < 2.5e9:
        raise BudgetError(f"an oscillator at {carrier:g} Hz is not this oscillator")
    low_pass_of = lambda frequency: transfers(frequency, proportional, integral)[0]  # noqa: E731
    high_pass_of = lambda frequency: transfers(frequency, proportional, integral)[1]  # noqa: E731

    # time densities (s^2/Hz) at the output
    frequency = np.geomspace(LOW_HZ, HIGH_HZ, POINTS)
    low_pass, high_pass = low_pass_of(frequency), high_pass_of(frequency)
    oscillator = 2 * level(offsets, levels, frequency) / (2 * np.pi * carrier) ** 2
    quantisation = np.full(frequency.size, tdc_step_s ** 2 / 12 / (REFERENCE_HZ / 2))
    reference = 2 * reference_noise(frequency) / (2 * np.pi * REFERENCE_HZ) ** 2
    divider = np.full(frequency.size, divider_s ** 2 / (HIGH_HZ - LOW_HZ))
    terms = {"dco": oscillator * high_pass, "tdc": quantisation * low_pass, "reference": reference * low_pass,
             "divider": divider}
    seconds = {name: np.sqrt(integrate(frequency, density)) for name, density in terms.items()}
    total = float(np.sqrt(sum(value ** 2 for value in seconds.values())))

    # the detector's error, with the oscillator's noise up to half its frequency folded into the first Nyquist band
    if offsets[0] > SIGMA_LOW_HZ * (1 + 1e-9) or offsets[-1] < carrier / 2 * (1 - 1e-9):
        raise BudgetError(f"the phase-noise table must cover {SIGMA_LOW_HZ:g} Hz to {carrier / 2:g} Hz for the detector's error")
    near = np.geomspace(SIGMA_LOW_HZ, REFERENCE_HZ / 2, POINTS)
    folded = np.zeros(near.size)
    for k in range(-int(carrier / 2 / REFERENCE_HZ) - 1, int(carrier / 2 / REFERENCE_HZ) + 2):
        image = np.abs(near + k * REFERENCE_HZ)
        inside = (image >= SIGMA_LOW_HZ) & (image <= min(carrier / 2, offsets[-1]))
        if np.any(inside):
            folded[inside] += 2 * level(offsets, levels, image[inside]) / (2 * np.pi * carrier) ** 2
    folded += 2 * reference_noise(near) / (2 * np.pi * REFERENCE_HZ) ** 2
    error = integrate(near, folded * high_pass_of(near))
    sigma = float(np.sqrt(error + detector_s ** 2))

    corner_hz, peaking = bandwidth(proportional, integral)
    spectra = {"offset_hz": frequency}
    for name, density in terms.items():
        spectra[name] = 10 * np.log10(density * (2 * np.pi * OUTPUT_HZ) ** 2 / 2)
    spectra["total"] = 10 * np.log10(sum(terms.values()) * (2 * np.pi * OUTPUT_HZ) ** 2 / 2)
    spectra["dco_free"] = 10 * np.log10(oscillator * (2 * np.pi * OUTPUT_HZ) ** 2 / 2)
    return {"jitter_ps": total * 1e12, "dco_ps": seconds["dco"] * 1e12, "tdc_ps": seconds["tdc"] * 1e12,
            "reference_ps": seconds["reference"] * 1e12, "divider_ps": seconds["divider"] * 1e12,
            "sigma_s": sigma, "detector_ps": detector_s * 1e12, "proportional": float(proportional),
            "integral": float(integral), "bandwidth_hz": corner_hz, "peaking_db": peaking, "spectra": spectra}


def save(result, path):
    """The budget's figures and spectra as JSON, for model/plot_noise.py."""
    plain = {key: value for key, value in result.items() if key != "spectra"}
    plain["spectra"] = {key: np.asarray(value).tolist() for key, value in result["spectra"].items()}
    Path(path).write_text(json.dumps(plain, indent=1) + "\n")


def main():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import corner as corners
    import noise
    from measure import MeasureError, fmt

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--tdc-step-ps", type=float, required=True, help="the TDC's mean step at the corner")
    parser.add_argument("--coarse", type=int)
    parser.add_argument("--proportional", type=float, default=PROPORTIONAL, help="the loop's gains at the corner")
    parser.add_argument("--integral", type=float, default=INTEGRAL)
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    try:
        header, netlist, environment = corners.cells(arguments.corner, folder, noise.LEAVES)
        phase_noise = noise.characterise(folder, header, netlist, environment, arguments.coarse)
        result = budget(phase_noise, arguments.tdc_step_ps * 1e-12, arguments.proportional, arguments.integral)
    except (MeasureError, BudgetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    result["corner"] = arguments.corner
    result["l_1mhz_dbc"] = phase_noise["l_1mhz_dbc"]
    save(result, folder / "budget.json")
    print(f"jitter budget at loop gains {arguments.proportional:g} and {arguments.integral:g}, an estimate from "
          "simulated sensitivities and device noise (schematic)", file=sys.stderr)
    for name, source in ESTIMATES.items():
        print(f"{name} jitter is an estimate from {source}", file=sys.stderr)
    for name in ("jitter_ps", "dco_ps", "tdc_ps", "reference_ps", "divider_ps", "detector_ps", "sigma_s", "bandwidth_hz",
                 "peaking_db", "l_1mhz_dbc"):
        print(f"{name} = {fmt(float(result[name]))}")
    print(f"cpu_minutes = {fmt(phase_noise['cpu_minutes'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

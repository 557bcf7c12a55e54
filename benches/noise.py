"""Phase noise of the free-running oscillator, an estimate from its impulse sensitivity and its devices' noise."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["stave_bias", "stave_coil", "stave_dco_core", "stave_coarse_bank", "stave_fine_bank", "stave_dco_buffer",
          "stave_div2", "stave_div3", "stave_div5", "stave_tdc", "stave_outbuf"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TARGET_HZ = 1.2e9
FINE = 64
STEPS = 200
# kicks of 15 fC move the phase by a few mrad at most, well inside the linear range and far above
# the run's numerical floor; four cycles apart they step through the cycle in 1/24 of a period
KICKS = 24
KICK_SPACING = 4
KICK_CHARGE = 15e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
QUIET_FROM = 16e-9
QUIET_CYCLES = 10
KNOT_SPACING = 12e-9
HARMONICS = 8
BIAS_POINTS = 16
FLICKER_GRID = "dec 2 1e3 1e8"
FLICKER = r"_(flicker|1overf|body 1/f noise)$"
OFFSETS = np.logspace(3, 9, 121)
GROUPS = {"pair": r"\.xcore\.xm[1245]\b", "tail and bias": r"\.xcore\.xm3\b|\.xbias\.",
          "coil and banks": r"\.xcoil\.|\.xcoarse\.|\.xfine\.", "buffer": r"\.xbuffer\."}


def includes(header, netlist, environment, assemblies=("circuits/stave_dco.sp",)):
    pdk = Path(environment.get("PDK_ROOT") or os.environ["PDK_ROOT"])
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{pdk / KIT_CELLS}"',
            *(f'.include "{ROOT / path}"' for path in assemblies)]


def code_lines(coarse, fine, high="{vdd}", supply=None):
    """Static code lines of the banks: coarse binary, fine as segments below fine // 8 and units below fine % 8.

    With supply, a high line is tied to that node, as the logic's output cells hold it at their own rail.
    """
    if not (0 <= coarse <= 127 and 0 <= fine <= 127):
        raise MeasureError(f"codes out of range: coarse {coarse}, fine {fine}")
    levels = [(f"c{bit}", coarse >> bit & 1) for bit in range(7)]
    levels += [(f"s{i}", i < fine // 8) for i in range(15)] + [(f"u{j}", j < fine % 8) for j in range(7)]
    if supply:
        return [f"v{line} {line} {supply if on else 0} 0" for line, on in levels]
    return [f"v{line} {line} 0 {high if on else 0}" for line, on in levels]


def simulate(folder, deck, environment, lines):
    """Write run.spice beside a copy of a deck of benches/, run it, and return ngspice's log and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    return runs.ngspice(folder, deck, environment)


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path.name} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path.name} has rows that do not match its header")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """Vectors of an ngspice ASCII raw file as (names, rows of values); names may repeat."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    text = path.read_text()
    head, _, values = text.partition("\nValues:\n")
    variables = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not values or not variables or not points:
        raise MeasureError(f"{path.name} is not an ASCII raw file")
    count, rows = int(variables.group(1)), int(points.group(1))
    # fields are tab-separated, and the kit's resistor model puts spaces in its noise sources' names
    names = [line.split("\t")[2] for line in head.partition("Variables:")[2].split("\n") if line.count("\t") >= 3]
    if len(names) != count:
        raise MeasureError(f"{path.name} names {len(names)} vectors, not {count}")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path.name} holds a value that is not a number") from None
    if numbers.size != rows * (count + 1):
        raise MeasureError(f"{path.name} holds {numbers.size} values, not {rows * (count + 1)}")
    return names, numbers.reshape(rows, count + 1)[:, 1:]


def noise_table(path):
    """Spectral densities of one .noise run: frequency, the total and each leaf generator, in V^2/Hz."""
    names, rows = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError(f"{Path(path).name} has no frequency or onoise_spectrum")
    table = {"frequency": rows[:, names.index("frequency")], "total": rows[:, names.index("onoise_spectrum")] ** 2}
    generators = [name[len("onoise_"):] for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(generators)
    sources = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        short = name[len("onoise_"):]
        # a device's total stands beside its own sources, so only leaves are kept
        if any(other.startswith(short + "_") for other in known):
            continue
        # the kit's PSP lists two sources as flicker, so repeated names add
        sources[short] = sources.get(short, 0.0) + rows[:, index] ** 2
    table["sources"] = sources
    return table


def isf_from_kicks(rising, falling, kicks, charges, quiet_from, knot_spacing=KNOT_SPACING):
    """Phase shift per unit charge of each kick, from the zero crossings of the tank voltage.

    rising and falling are the crossings of outp - outn in seconds, kicks the kicks' centre times in
    order, charges the signed charge of each kick into outp. The crossings from quiet_from up to the
    first kick give the unkicked period. The unkicked phase may still drift as the oscillator
    settles, so it is fitted as a cubic spline with knots knot_spacing apart, together with the
    kicks: after a kick the phase moves at once by A and then by B as the amplitude settles,
    A + B (1 - exp(-t / tau)), with one tau for every kick, found by a search. Kicks of alternating
    sign keep their steps apart from the slow drift.
    Returns the kicks' phases in the cycle (rad, zero at the rising crossing), their sensitivities
    (rad/C, the settled shift A + B over the charge), tau (s), the period (s) and the rms residual (rad).
    """
    rising, falling, kicks = (np.asarray(values, float) for values in (rising, falling, kicks))
    for name, values in (("rising", rising), ("falling", falling), ("kick", kicks)):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} times are missing or not finite")
        if np.any(np.diff(values) <= 0):
            raise MeasureError(f"{name} times are not increasing")
    charges = np.broadcast_to(np.asarray(charges, float), kicks.shape)
    if not np.all(np.isfinite(charges)) or np.any(charges == 0):
        raise MeasureError("every kick's charge must be finite and nonzero")
    quiet = rising[(rising >= quiet_from) & (rising < kicks[0])]
    if quiet.size < 6:
        raise MeasureError(f"{quiet.size} unkicked crossings are too few for the period")
    period, start = np.polyfit(np.arange(quiet.size), quiet, 1)
    if kicks[-1] > rising[-1] - 2 * period:
        raise MeasureError("the run ends too soon after the last kick")
    quiet_falling = falling[(falling >= quiet_from) & (falling < kicks[0])]
    if quiet_falling.size < 3:
        raise MeasureError("too few unkicked falling crossings")
    index = np.round((quiet_falling - start - period / 2) / period)
    offset = float(np.mean(quiet_falling - start - (index + 0.5) * period))

    # phase of every crossing against the unkicked line
    times = np.concatenate([rising[rising >= quiet_from], falling[falling >= quiet_from]])
    expected = np.concatenate([start + np.round((rising[rising >= quiet_from] - start) / period) * period,
                               start + offset + (np.round((falling[falling >= quiet_from] - start - offset
                                                          - period / 2) / period) + 0.5) * period])
    order = np.argsort(times)
    times, phase = times[order], -2 * np.pi * (times - expected)[order] / period
    # a crossing within half a cycle after a kick still carries the kick's fast response
    near = np.zeros(times.size, bool)
    for kick in kicks:
        near |= (times > kick - KICK_WIDTH) & (times < kick + 0.5 * period)
    times, phase = times[~near], phase[~near]
    baseline = spline_basis(times, times[0], times[-1], knot_spacing)

    def fit(tau):
        after = times[:, None] > kicks[None, :]
        elapsed = np.where(after, times[:, None] - kicks[None, :], 0.0)
        design = np.hstack([baseline, after.astype(float), np.where(after, 1 - np.exp(-elapsed / tau), 0.0)])
        solution, _, rank, _ = np.linalg.lstsq(design, phase, rcond=None)
        if rank < design.shape[1]:
            raise MeasureError("too few crossings between kicks to separate their responses")
        return solution, float(np.sqrt(np.mean((design @ solution - phase) ** 2)))

    taus = np.geomspace(0.3, 30, 50) * period
    best = taus[int(np.argmin([fit(tau)[1] for tau in taus]))]
    taus = np.geomspace(best / 1.1, best * 1.1, 21)
    tau = float(taus[int(np.argmin([fit(tau)[1] for tau in taus]))])
    solution, residual = fit(tau)
    drift = solution[:baseline.shape[1]]
    prompt = solution[baseline.shape[1]:baseline.shape[1] + kicks.size]
    slow = solution[baseline.shape[1] + kicks.size:]
    shifts = prompt + slow
    if residual > 0.05 * np.median(np.abs(shifts)):
        raise MeasureError(f"the kick responses leave an rms residual of {residual:.3g} rad, over 5% of a typical shift")

    # each kick's own phase, with the drift and the shifts of the kicks before it
    before = spline_basis(kicks, times[0], times[-1], knot_spacing) @ drift
    before += np.array([np.sum(prompt[:k] + slow[:k] * (1 - np.exp(-(kicks[k] - kicks[:k]) / tau)))
                        for k in range(kicks.size)])
    phases = np.mod(2 * np.pi * (kicks - start) / period + before, 2 * np.pi)
    return phases, shifts / charges, tau, float(period), residual


def spline_basis(times, first, last, spacing):
    """Cubic B-spline basis on uniform knots about spacing apart, covering first to last."""
    pieces = max(1, int(np.ceil((last - first) / spacing)))
    width = (last - first) / pieces
    knots = first + width * np.arange(-3, pieces + 4)
    x = np.asarray(times, float)
    basis = np.array([(x >= knots[i]) & (x < knots[i + 1]) for i in range(knots.size - 1)], float).T
    for degree in range(1, 4):
        left = (x[:, None] - knots[None, :-degree - 1]) / (knots[degree:-1] - knots[:-degree - 1])
        right = (knots[None, degree + 1:] - x[:, None]) / (knots[degree + 1:] - knots[1:-degree])
        basis = left * basis[:, :-1] + right * basis[:, 1:]
    return basis


def isf_series(phases, values, harmonics=HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of a periodic function sampled at the given phases."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise MeasureError(f"{phases.size} samples are too few for {harmonics} harmonics")
    design = isf_design(phases, harmonics)
    return np.linalg.lstsq(design, values, rcond=None)[0]


def isf_design(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def isf_value(coefficients, phases):
    phases = np.asarray(phases, float)
    return isf_design(phases, (len(coefficients) - 1) // 2) @ coefficients


def phase_noise(coefficients, phases, white, flicker, flicker_frequency, offsets):
    """Single-sideband phase noise L (1/Hz) of the free-running oscillator at the given offsets.

    coefficients: Fourier series of the sensitivity to charge into outp (rad/C); outn's is the same
    half a cycle later. phases: the bias points' phases. white: per bias point (p, n, s), the
    densities (A^2/Hz) at the carrier of the currents into outp, into outn and of their sum.
    flicker: per generator, arrays (bias point, p/n/s, frequency) of its flicker densities.
    White noise folds in through every harmonic, so its drive is the mean over the cycle of the
    sensitivity-weighted density; flicker moves the phase only through the mean of the signed
    sensitivity times its generator's amplitude. A generator's transfer to the side it reaches more
    is taken to keep its sign through the cycle, and the other side's sign follows from the cross term.
    """
    phases = np.asarray(phases, float)
    to_p = isf_value(coefficients, phases)
    to_n = isf_value(coefficients, phases + np.pi)
    white = np.asarray(white, float)
    if white.shape != (phases.size, 3):
        raise MeasureError("the white densities need one row of p, n and sum for each bias point")
    drive = float(np.mean(weighted(white, to_p, to_n)))
    flicker_drive = np.zeros(np.size(flicker_frequency))
    for densities in flicker.values():
        flicker_drive += flicker_mean(densities, to_p, to_n) ** 2
    spectrum = interpolate_power(flicker_frequency, flicker_drive, offsets)
    return (drive + spectrum) / (2 * (2 * np.pi * np.asarray(offsets, float)) ** 2), drive, spectrum


def weighted(densities, to_p, to_n):
    """Density of to_p * i_p + to_n * i_n from the densities of i_p, i_n and i_p + i_n."""
    p, n, both = densities[:, 0], densities[:, 1], densities[:, 2]
    return to_p ** 2 * p + to_n ** 2 * n + to_p * to_n * (both - p - n)


def flicker_mean(densities, to_p, to_n):
    """Mean over the cycle of a generator's signed drive, for each frequency of its densities."""
    densities = np.asarray(densities, float)
    p, n, both = densities[:, 0, :], densities[:, 1, :], densities[:, 2, :]
    sign = np.where(both - p - n >= 0, 1.0, -1.0)
    if np.sum(p) >= np.sum(n):
        amplitude_p, amplitude_n = np.sqrt(p), sign * np.sqrt(n)
    else:
        amplitude_p, amplitude_n = sign * np.sqrt(p), np.sqrt(n)
    return np.mean(to_p[:, None] * amplitude_p + to_n[:, None] * amplitude_n, axis=0)


def interpolate_power(frequency, values, offsets):
    """Log-log interpolation of a positive spectrum, extended with its end slopes; zero where it is zero."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if not np.any(values > 0):
        return np.zeros(np.size(offsets))
    floor = values[values > 0].min() * 1e-12
    logs = np.log(np.maximum(values, floor))
    x = np.log(frequency)
    slope_low = (logs[1] - logs[0]) / (x[1] - x[0])
    slope_high = (logs[-1] - logs[-2]) / (x[-1] - x[-2])
    target = np.log(np.asarray(offsets, float))
    result = np.interp(target, x, logs)
    result = np.where(target < x[0], logs[0] + slope_low * (target - x[0]), result)
    result = np.where(target > x[-1], logs[-1] + slope_high * (target - x[-1]), result)
    return np.exp(result)


def find_band(folder, header, netlist, environment, fine=FINE, target=TARGET_HZ):
    """The coarse code nearest the target and its estimated frequency, with the CPU seconds spent.

    The tank's small-signal resonance orders the bands, and one short transient at code 64 scales
    it to the running oscillator, which runs about 1.4% faster at tt than its small-signal tank.
    """
    vdd = corners.supply_voltage(header, environment)

    def resonances(codes, name):
        control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
        for code in codes:
            control += [f"alter vc{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(7)]
            control += ["ac lin 401 0.8g 1.8g", "let impedance = mag(v(outp) - v(outn))",
                        f"wrdata band_{code}.txt impedance"]
        control += ["quit", ".endc"]
        lines = [*includes(header, netlist, environment), *code_lines(codes[0], fine, vdd), *control]
        _, spent = simulate(Path(folder) / name, "noise_band.sp", environment, lines)
        found = {}
        for code in codes:
            columns = read_columns(Path(folder) / name / f"band_{code}.txt")
            found[code] = resonance(columns["frequency"], columns["impedance"])
        return found, spent

    small, cpu = resonances([32, 64, 96], "band_estimate")
    running, spent = free_running(Path(folder) / "band_transient", header, netlist, environment, 64, fine)
    cpu += spent
    wanted = target * small[64] / running
    # 1/f^2 follows the capacitance, which the coarse code adds in nearly equal steps
    slope = (small[96] ** -2 - small[32] ** -2) / 64
    estimate = int(np.clip(np.round(64 + (wanted ** -2 - small[64] ** -2) / slope), 1, 126))
    near, spent = resonances([estimate - 1, estimate, estimate + 1], "band")
    cpu += spent
    coarse = min(near, key=lambda code: abs(near[code] - wanted))
    return coarse, near[coarse] * running / small[64], cpu


def free_running(folder, header, netlist, environment, coarse, fine):
    """Frequency of the oscillator in a short transient at 50 steps a cycle, and the CPU seconds."""
    step = 1 / (50 * TARGET_HZ)
    lines = [*includes(header, netlist, environment), *code_lines(coarse, fine), f".tran {step:.5g} 30n 0 {step:.5g}"]
    _, spent = simulate(folder, "noise_kicks.sp", environment, lines)
    waves = measure.read_wrdata(Path(folder) / "waves.txt")
    rising = measure.crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0)
    return measure.frequency(rising[rising > QUIET_FROM]), spent


def at_kick_steps(frequency, steps=50):
    """A frequency from a run at steps a cycle, carried to the kick run's STEPS; trapezoidal
    integration slows an LC by atan(x)/x with x = pi/steps, 1.3e-3 at 50 steps."""
    def slowing(count):
        return np.arctan(np.pi / count) / (np.pi / count)
    return frequency * slowing(STEPS) / slowing(steps)


def largest_gap(phases):
    """The widest stretch of the cycle (rad) that no kick phase falls in."""
    ordered = np.sort(np.mod(np.asarray(phases, float), 2 * np.pi))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))))


def resonance(frequency, magnitude):
    """Frequency of an impedance peak, by a parabola through the largest sample and its neighbours in log magnitude."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    peak = int(np.argmax(magnitude))
    if peak in (0, magnitude.size - 1):
        raise MeasureError(f"the tank's impedance peaks at the sweep's edge, {frequency[peak]:g} Hz")
    y = np.log(magnitude[peak - 1:peak + 2])
    shift = 0.5 * (y[0] - y[2]) / (y[0] - 2 * y[1] + y[2])
    return float(frequency[peak] + shift * (frequency[peak + 1] - frequency[peak]))


def kick_times(period):
    first = QUIET_FROM + (QUIET_CYCLES + 1) * period
    return first + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period


def kick_charges(count):
    return KICK_CHARGE * (-1.0) ** np.arange(count)


def kick_source(times, charges):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        current = charge / KICK_WIDTH
        for at, level in ((time - KICK_WIDTH / 2 - KICK_EDGE / 2, 0), (time - KICK_WIDTH / 2 + KICK_EDGE / 2, current),
                          (time + KICK_WIDTH / 2 - KICK_EDGE / 2, current), (time + KICK_WIDTH / 2 + KICK_EDGE / 2, 0)):
            points.append(f"{at:.9e} {level:.6g}")
    return f"ikick 0 outp pwl({' '.join(points)})"


def kick_run(folder, header, netlist, environment, coarse, fine, period_guess):
    """One transient with the kicks; returns the ISF fit, the bias points and the CPU seconds."""
    kicks = kick_times(period_guess)
    charges = kick_charges(kicks.size)
    stop = kicks[-1] + (KICK_SPACING + 2) * period_guess
    step = period_guess / STEPS
    lines = [*includes(header, netlist, environment), *code_lines(coarse, fine), kick_source(kicks, charges),
             f".tran {step:.5g} {stop:.6g} 0 {step:.5g}"]
    run = Path(folder) / "kicks"
    _, spent = simulate(run, "noise_kicks.sp", environment, lines)
    waves = measure.read_wrdata(run / "waves.txt")
    time_axis, difference = waves["time"], waves["v(outp)"] - waves["v(outn)"]
    rising = measure.crossings(time_axis, difference, 0.0, rising=True)
    falling = measure.crossings(time_axis, difference, 0.0, rising=False)
    phases, sensitivity, tau, period, residual = isf_from_kicks(rising, falling, kicks, charges, QUIET_FROM)
    if largest_gap(phases) > 3 * 2 * np.pi / KICKS:
        raise MeasureError(f"the kicks leave {largest_gap(phases):.2f} rad of the cycle unsampled; "
                           f"they were spaced for {1 / period_guess:.6g} Hz and the oscillator ran at {1 / period:.6g} Hz")
    np.savetxt(run / "isf.txt", np.column_stack([phases, sensitivity]), header="phase_rad sensitivity_rad_per_c")

    # bias points along the last unkicked cycle
    quiet = rising[(rising >= QUIET_FROM) & (rising < kicks[0])]
    instants = quiet[-2] + (quiet[-1] - quiet[-2]) * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = np.column_stack([2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS,
                            measure.sample(time_axis, waves["v(outp)"], instants),
                            measure.sample(time_axis, waves["v(outn)"], instants)])
    amplitude = float(np.max(difference[time_axis > QUIET_FROM]))
    return {"phases": phases, "sensitivity": sensitivity, "tau": tau, "period": period, "residual": residual,
            "bias": bias, "amplitude": amplitude}, spent


def bias_run(folder, header, netlist, environment, coarse, fine, bias, carrier):
    """.noise at each bias point for the currents into outp, into outn and their sum; returns the tables and CPU seconds."""
    outputs = {"p": "v(sensep)", "n": "v(sensen)", "s": "v(sense_sum)"}
    control = [".control", "set filetype=ascii"]
    # each .noise run of two or more frequencies adds a plot of densities and one of integrals
    plot = 0
    for point, (_, outp, outn) in enumerate(bias):
        control += [f"alter vpinp = {outp:.9g}", f"alter vpinn = {outn:.9g}"]
        for side, vector in outputs.items():
            for band, sweep in (("flicker", FLICKER_GRID), ("white", f"lin 2 {carrier:.9g} {1.001 * carrier:.9g}")):
                plot += 1
                control += [f"noise {vector} vinput {sweep} 1", f"setplot noise{2 * plot - 1}",
                            f"write bias{point}_{side}_{band}.raw"]
    control += ["quit", ".endc"]
    lines = [*includes(header, netlist, environment), *code_lines(coarse, fine), *control]
    run = Path(folder) / "bias"
    log, spent = simulate(run, "noise_bias.sp", environment, lines)
    if "KLU" in log or "SPARSE" not in log.upper():
        raise MeasureError("the .noise runs must use Sparse 1.3, and the log does not show it")
    tables = {(point, side, band): noise_table(run / f"bias{point}_{side}_{band}.raw")
              for point in range(len(bias)) for side in outputs for band in ("flicker", "white")}
    return tables, spent


def combine(isf, tables, points):
    """Phase noise at OFFSETS from the kick fit and the bias points' noise tables, with a breakdown by block."""
    coefficients = isf_series(isf["phases"], isf["sensitivity"])
    phases = isf["bias"][:, 0]
    sides = ("p", "n", "s")
    white = np.array([[tables[(point, side, "white")]["total"][0] for side in sides] for point in range(points)])
    frequency = tables[(0, "p", "flicker")]["frequency"]
    devices = {}
    for point in range(points):
        for index, side in enumerate(sides):
            carrier = tables[(point, side, "white")]["sources"]
            for name, density in tables[(point, side, "flicker")]["sources"].items():
                if re.search(FLICKER, name):
                    device = re.sub(FLICKER, "", name)
                else:
                    # a white source behind a low-pass (the tail's gate filter) reaches the tank at low
                    # offsets but not at the carrier, so its excess over its carrier density counts here
                    density = np.maximum(density - carrier[name][0], 0.0)
                    device = name
                devices.setdefault(device, np.zeros((points, 3, frequency.size)))[point, index] += density
    spectrum, drive, flicker_drive = phase_noise(coefficients, phases, white, devices, frequency, OFFSETS)
    # flicker_drive is at OFFSETS; each block's flicker stays on the .noise grid

    # the same sum block by block
    to_p, to_n = isf_value(coefficients, phases), isf_value(coefficients, phases + np.pi)
    blocks = {}
    for group, pattern in GROUPS.items():
        names = {name for name in tables[(0, "p", "white")]["sources"] if re.search(pattern, "." + name)}
        densities = np.array([[sum(tables[(point, side, "white")]["sources"][name][0] for name in names)
                               for side in sides] for point in range(points)])
        block_white = float(np.mean(weighted(densities, to_p, to_n))) if names else 0.0
        block_flicker = np.zeros(frequency.size)
        for device, values in devices.items():
            if re.search(pattern, "." + device):
                block_flicker += flicker_mean(values, to_p, to_n) ** 2
        blocks[group] = (block_white, block_flicker)
    return coefficients, spectrum, drive, flicker_drive, blocks, frequency


def characterise(folder, header, netlist, environment, coarse=None, fine=FINE):
    """Phase noise of the free-running oscillator at the corner of header, an estimate.

    The oscillator (bias, core, coil, banks, buffer and its /2 load) runs at coarse, or at the band
    that find_band places nearest 1.2 GHz, and at fine code fine. One transient at 200 steps a
    cycle gives the impulse sensitivity from 24 charge kicks of alternating sign into outp, and
    .noise at 16 bias points of the unkicked cycle gives the devices' noise, each of them pinned
    at the tank's voltages of that instant. The linear time-varying model of "A General Theory of
    Phase Noise in Electrical Oscillators" (Hajimiri and Lee) combines them. Costs about 1.5 CPU
    minutes at tt, almost all of it the transient, and 10 s more to find the band.

    Returns a dict: offset_hz and phase_noise_dbc (L of the free-running oscillator, dBc/Hz, from
    1 kHz to 1 GHz), l_100khz_dbc, l_1mhz_dbc, l_10mhz_dbc, flicker_corner_hz (where flicker
    equals the white drive, 0 if below the grid), frequency_hz (of the kicked run), coarse, fine,
    amplitude_v (differential peak), isf_rms and isf_mean (rad/C), amplitude_tau_s, kick_residual_rad,
    blocks (L at 1 MHz in dBc/Hz of each block's devices alone) and cpu_minutes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0
    if coarse is None:
        coarse, expected, spent = find_band(folder, header, netlist, environment, fine)
    else:
        # the kicks step through the cycle only if they are spaced by the band's own period, and a
        # band can run several MHz from 1.2 GHz
        expected, spent = free_running(folder / "band_transient", header, netlist, environment, coarse, fine)
    cpu += spent
    isf, spent = kick_run(folder, header, netlist, environment, coarse, fine, 1 / at_kick_steps(expected))
    cpu += spent
    tables, spent = bias_run(folder, header, netlist, environment, coarse, fine, isf["bias"], 1 / isf["period"])
    cpu += spent
    coefficients, spectrum, drive, flicker_drive, blocks, frequency = combine(isf, tables, BIAS_POINTS)
    above = OFFSETS[flicker_drive > drive]
    decibels = 10 * np.log10(spectrum)
    at = lambda offset: float(np.interp(np.log(offset), np.log(OFFSETS), decibels))  # noqa: E731
    block_levels = {}
    for group, (block_white, block_flicker) in blocks.items():
        level = (block_white + interpolate_power(frequency, block_flicker, [1e6])[0]) / (2 * (2 * np.pi * 1e6) ** 2)
        block_levels[group] = float(10 * np.log10(level)) if level > 0 else float("-inf")
    sensitivity = isf_value(coefficients, np.linspace(0, 2 * np.pi, 256, endpoint=False))
    np.savetxt(folder / "phase_noise.txt", np.column_stack([OFFSETS, decibels]), header="offset_hz l_dbc_per_hz")
    return {"offset_hz": OFFSETS.copy(), "phase_noise_dbc": decibels, "l_100khz_dbc": at(1e5), "l_1mhz_dbc": at(1e6),
            "l_10mhz_dbc": at(1e7), "flicker_corner_hz": float(above[-1]) if above.size else 0.0,
            "frequency_hz": 1 / isf["period"], "coarse": int(coarse), "fine": int(fine),
            "amplitude_v": isf["amplitude"], "isf_rms": float(np.sqrt(np.mean(sensitivity ** 2))),
            "isf_mean": float(coefficients[0]), "amplitude_tau_s": isf["tau"], "kick_residual_rad": isf["residual"],
            "blocks": block_levels, "cpu_minutes": cpu / 60}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=int)
    parser.add_argument("--fine", type=int, default=FINE)
    arguments = corners.arguments(parser)
    folder = Path(arguments.folder).resolve()
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)
    result = characterise(folder, header, netlist, environment, arguments.coarse, arguments.fine)
    print("phase noise of the free-running oscillator, an estimate from kicks and .noise (schematic)", file=sys.stderr)
    for name in ("l_100khz_dbc", "l_1mhz_dbc", "l_10mhz_dbc", "flicker_corner_hz", "frequency_hz", "coarse", "fine",
                 "amplitude_v", "isf_rms", "isf_mean", "amplitude_tau_s", "kick_residual_rad", "cpu_minutes"):
        print(f"{name} = {measure.fmt(float(result[name]))}")
    for group, level in result["blocks"].items():
        print(f"l_1mhz_{group.replace(' ', '_')}_dbc = {measure.fmt(level)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""The model bench: every block characterised at the corner, the real-number model around the real logic
from cold start, and the noise, spur and supply figures of the transistor benches."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402
import corner as corners  # noqa: E402
import dco_bands  # noqa: E402
import figures  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import run  # noqa: E402
import runs  # noqa: E402
import spur  # noqa: E402
import supply  # noqa: E402
from measure import MeasureError  # noqa: E402

LEAVES = ["stave_bias", "stave_coil", "stave_dco_core", "stave_coarse_bank", "stave_fine_bank", "stave_dco_buffer",
          "stave_div2", "stave_div3", "stave_div5", "stave_tdc", "stave_outbuf"]
REFERENCE_HZ = 40e6
PHASES = 8
# the reference's first edge steps through one reference period, so that the band search's clk200
# count windows and the dividers' start meet the reference at every phase
PHASE_SPAN = 1 / REFERENCE_HZ

# Every cold start runs long enough for a lock at the specification's 200 us, about three time
# constants of the lock gain's adaptation after it, and a measuring window of at least 3,000 cycles.
# The window runs from the settled point to the end of the run.
CYCLES = 20000
# At twice the budget's noise a phase excursion outside codes 2 to 5 drops the lock flag at fast in two
# or three of the eight runs, and the flag last rose as late as 644 us, so those runs are twice as long.
TWICE_CYCLES = 40000
SETTLE = 9000
SHORTEST_WINDOW = 3000
HELD = 24

# one modulation frequency a run, the same eight for each detector noise
FREQUENCIES = [100e3, 250e3, 400e3, 500e3, 600e3, 750e3, 1000e3, 1500e3]
NOISE_SCALES = {"budget": 1.0, "half": 0.5, "twice": 2.0}
# The modulation is half the run's rms detector noise, and never less than half the budget's. At the
# budget's noise a modulation of the whole noise drew the lock gain's adaptation after it (0.32 at
# 100 kHz to 0.38 at 1 MHz at tt). At half the budget's noise the loop's own limit cycle and
# sigma-delta tones left the transfers of a quarter of the budget's noise scattered (misfit 0.15),
# and half the budget's noise left the lock gain where it was.
MODULATION_SHARE = 0.5
DJ_CYCLES = 2000
CLK600_EDGES = 15
DIVIDE = 30
# The dj runs hold the lock gain, so their loop settles within a few hundred cycles of lock and not
# after the adaptation's 9,000. A run of 10,000 cycles leaves a whole window after a lock at 150 us.
DJ_RUN_CYCLES = 10000
DJ_SETTLE = 2000
ADDRESS_CTRL, ADDRESS_BAND, ADDRESS_LOCK_GAIN = 0, 6, 12
ENABLE, MANUAL_BAND, ADAPT, HOLD_GAIN = 0x01, 0x04, 0x20, 0x40


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def blocks(folder, header, netlist, environment):
    """Every block characterised at the corner and the model's parameters, with the oscillator's
    phase noise, the supply term of dj and the reference spur from their transistor benches at the
    corner's band nearest 1.2 GHz, and the jitter budget (an estimate) with the rms time error at
    the detector. The runs that need only the band start once the bands are known, beside the fine
    bank's weights run and the detector's characterisation, each on an idle core or once the runs
    before it have ended."""
    folder = Path(folder)
    fitted = folder / "fit"
    with ThreadPoolExecutor(max_workers=3) as pool:
        detector = pool.submit(fit.characterise_detector, fitted / "detector", header, netlist, environment)
        oscillator = dco_bands.characterise(fitted / "oscillator", header, netlist, environment, weights=False)
        band = fit.band_nearest(oscillator)[0]
        runs.wait_for_core([detector])
        phase_noise = pool.submit(noise.characterise, folder / "noise/phase_noise", header, netlist, environment,
                                  coarse=band)
        runs.wait_for_core([detector, phase_noise])
        supply_and_spur = pool.submit(supply_spur, folder / "noise", header, netlist, environment, band)
        dco_bands.add_weights(fitted / "oscillator", header, netlist, environment, oscillator)
        parameters = fit.characterise(fitted, header, netlist, environment, oscillator, detector.result())
        displacement, spurs = supply_and_spur.result()
        # The runs' detector noise comes from the plan's gains, because the gains in lock are fitted to
        # those runs. The lock gain's adaptation aims at the plan's gains.
        estimate = budget.budget(phase_noise.result(), parameters["detector"]["mean_step_s"], budget.PROPORTIONAL,
                                 budget.INTEGRAL)
    measured = {"sigma_s": estimate["sigma_s"], "spur_dbc": spurs["spur_dbc"], "spur_cpu_minutes": spurs["cpu_minutes"],
                "supply_pp_s": displacement["dj_ps"] * 1e-12, "budget": estimate, "phase_noise": phase_noise.result()}
    return parameters, measured


def fitted_budget(measured, step_s, gains):
    """The jitter budget at the loop gains fitted to the cold starts at the budget's noise, or None
    when those runs gave no fit."""
    if gains is None:
        return None
    return budget.budget(measured["phase_noise"], step_s, *gains)


def print_budget(fitted, plan):
    """The budget's total and terms at the fitted gains (nan when there are none), the detector's own
    noise in sigma, and the total at the plan's gains."""
    print(f"jitter_ps = {value_text(None if fitted is None else fitted['jitter_ps'], 1)}")
    for name in ("dco", "tdc", "reference", "divider"):
        print(f"jitter_{name}_ps = {value_text(None if fitted is None else fitted[f'{name}_ps'], 1)}")
    print(f"sigma_detector_ps = {measure.fmt(plan['detector_ps'])}")
    for name in ("proportional", "integral"):
        print(f"budget_{name} = {value_text(None if fitted is None else fitted[name], 1)}")
    print(f"jitter_plan_gains_ps = {measure.fmt(plan['jitter_ps'])}")
    for name, source in budget.ESTIMATES.items():
        print(f"the budget's {name} jitter is an estimate from {source}", file=sys.stderr)


def supply_spur(folder, header, netlist, environment, band):
    displacement = supply.characterise(folder / "supply", header, netlist, environment, coarse=band)
    spurs = spur.characterise(folder / "spur", header, netlist, environment, coarse=band, logic=displacement)
    return displacement, spurs


def value_text(value, scale):
    return "nan" if value is None else measure.fmt(value * scale)


def locked_window(log, name, settle=SETTLE, shortest=SHORTEST_WINDOW):
    """The lock time and the measuring window, from settle cycles after a lock that holds to the end,
    or what went wrong."""
    held = figures.lock_time(log["cycle"], log["lock"], REFERENCE_HZ, HELD)
    if held is None:
        return None, None, f"{name} did not lock"
    # a lock reached with default gains after a failed calibration or search is no lock of the product
    errors = np.bitwise_or.reduce(log["flags"].astype(int)) & (run.FLAG_NO_BAND | run.FLAG_CAL_FAIL |
                                                               run.FLAG_ACQUIRE_FAIL)
    if errors:
        raised = [text for bit, text in ((run.FLAG_NO_BAND, "NO_BAND"), (run.FLAG_CAL_FAIL, "CAL_FAIL"),
                                         (run.FLAG_ACQUIRE_FAIL, "ACQUIRE_FAIL")) if errors & bit]
        return None, None, f"{name} raised {' and '.join(raised)}"
    start = int(held * REFERENCE_HZ + 0.5) + settle
    if log["cycle"].size - start < shortest:
        return held, None, f"{name} locked at {held * 1e6:.1f} us, too late to settle before the end of the run"
    window = slice(start, None)
    if np.any(np.isnan(log["feedback_s"][window])):
        return held, window, f"{name} missed a feedback edge in its window"
    return held, window, None


def cold_start_runs(folder, program, parameters, sigma, modulation, cycles=CYCLES):
    """Eight cold starts with the product's settings and sigma of rms detector noise, each at its own
    reference phase and at its own frequency of a reference phase modulation of the given amplitude,
    as calls for runs.side_by_side. Each returns its run's name and log."""
    def cold_start(index, frequency):
        name = f"noise{sigma * 1e12:.3g}ps_run{index}"
        stimulus = {"cycles": cycles, "start_phase_s": index * PHASE_SPAN / PHASES, "noise_s": sigma,
                    "seed": int(round(sigma * 1e15)) + index + 1, "modulation_s": modulation,
                    "modulation_hz": frequency}
        return name, run.simulate(folder / name, parameters, [], stimulus, program=program)
    return [lambda index=index, frequency=frequency: cold_start(index, frequency)
            for index, frequency in enumerate(FREQUENCIES)]


def cold_starts(logs, sigma):
    """The lock times of eight cold starts made by cold_start_runs at sigma of rms detector noise
    (None for a run that did not lock) and the -3 dB frequency of the PI loop whose response fits
    their eight measured transfers, which averages out the noise of each (None when undecided), with
    what went wrong, the band each run chose and the fitted gains (None when undecided)."""
    times, transfers, problems, bands = [], [], [], []
    for (name, log), frequency in zip(logs, FREQUENCIES):
        held, window, problem = locked_window(log, name)
        times.append(held)
        bands.append(int(log["coarse"][-1]) if held is not None else None)
        if problem:
            problems.append(problem)
            continue
        transfers.append(figures.transfer(log["reference_s"][window], log["feedback_s"][window], frequency))
        print(f"{name}: lock at {held * 1e6:.1f} us in band {log['coarse'][-1]:.0f}, lock gain "
              f"{np.mean(log['lock_gain'][window]):.3f}, transfer {abs(transfers[-1]):.3f} at "
              f"{np.degrees(np.angle(transfers[-1])):.0f} degrees at {frequency / 1e3:g} kHz", file=sys.stderr)
    if problems:
        return times, None, problems, bands, None
    # a response that no PI loop fits is a design failure of the loop, not of the bench
    try:
        proportional, integral, misfit, dropped = figures.fit_loop(FREQUENCIES, transfers, REFERENCE_HZ)
        corner = figures.loop_bandwidth(proportional, integral, REFERENCE_HZ)
        crossing = figures.bandwidth(FREQUENCIES, transfers)
    except MeasureError as error:
        return times, None, [str(error)], bands, None
    between = f"{crossing / 1e3:.0f} kHz" if crossing else f"above {FREQUENCIES[-1] / 1e3:g} kHz"
    if dropped is not None:
        print(f"noise {sigma * 1e12:.3g} ps: the transfer at {FREQUENCIES[dropped] / 1e3:g} kHz misses the loop "
              "fit by more than three times the others and is left out", file=sys.stderr)
    print(f"noise {sigma * 1e12:.3g} ps: fitted gains {proportional:.4f} and {integral:.6f} (misfit {misfit:.3f}), "
          f"-3 dB at {corner / 1e3:.0f} kHz, and {between} between the measured points", file=sys.stderr)
    return times, corner, [], bands, (proportional, integral)


def operating_point(logs):
    """The lock gain, band and mean fine code that the cold starts at the budget's noise settle at,
    averaged over the measuring windows of the runs that locked, with LOCK_GAIN's nearest code
    (6 fractional bits). The band is the one that most of those runs chose."""
    gains, bands, codes = [], [], []
    for name, log in logs:
        window, problem = locked_window(log, name)[1:]
        if problem is None:
            gains.append(np.mean(log["lock_gain"][window]))
            bands.append(int(log["coarse"][-1]))
            codes.append(np.mean(log["fine_code"][window]))
    if not gains:
        raise MeasureError("no cold start at the budget's noise settled, so the operating lock gain is unknown")
    gain = float(np.mean(gains))
    setting = int(round(gain * 64))
    if not 1 <= setting <= 255:
        raise MeasureError(f"the operating lock gain {gain:.3f} lies outside LOCK_GAIN's range")
    band = max(set(bands), key=bands.count)
    fine = float(np.mean([code for code, chosen in zip(codes, bands) if chosen == band]))
    return {"lock_gain": gain, "setting": setting, "band": band, "fine": fine}


def boundary_reference(parameters, band, fine):
    """The reference frequency that puts the oscillator midway between the two codes either side of
    the segment boundary nearest the fine code, where one segment line and seven unit lines switch,
    and the upper code of that boundary."""
    boundary = int(np.clip(np.rint(fine / 8), 1, 15)) * 8
    oscillator = (fit.tuning(parameters, band, boundary - 1) + fit.tuning(parameters, band, boundary)) / 2
    return oscillator / DIVIDE, boundary


def dj_writes(setting, band=None):
    """Register writes for a dj run: LOCK_GAIN, then BAND when the band is given, then CTRL with the
    product's enable and adaptation, the lock gain held with the dither running, and the manual band
    when given."""
    writes = [(3, ADDRESS_LOCK_GAIN, setting)]
    control = ENABLE | ADAPT | HOLD_GAIN
    if band is not None:
        writes.append((4, ADDRESS_BAND, band))
        control |= MANUAL_BAND
    writes.append((writes[-1][0] + 1, ADDRESS_CTRL, control))
    return writes


def deterministic_jitter(log, name, reference_hz=REFERENCE_HZ, boundary=None):
    """Peak-to-peak time-interval error of DJ_CYCLES of clk600 after DJ_SETTLE cycles of lock, with the
    lock gain, the dither's amplitude in LSB and the fine codes of that window. A run that does not
    lock, misses edges or, given a boundary, does not switch across it fails."""
    window, problem = locked_window(log, name, DJ_SETTLE, DJ_CYCLES)[1:]
    if problem:
        raise MeasureError(problem)
    window = slice(window.start, window.start + DJ_CYCLES)
    codes = log["fine_code"][window]
    if boundary is not None and not codes.min() < boundary <= codes.max():
        raise MeasureError(f"{name} holds fine codes {codes.min():.0f} to {codes.max():.0f}, not across the "
                           f"segment boundary below {boundary}")
    first = (window.start + 0.5) / reference_hz
    edges = log["edges600"][log["edges600"] > first][:DJ_CYCLES * CLK600_EDGES]
    if edges.size < DJ_CYCLES * CLK600_EDGES:
        raise MeasureError(f"{name} holds {edges.size} clk600 edges in its window, not {DJ_CYCLES * CLK600_EDGES}")
    return {"dj_s": figures.peak_to_peak(edges), "lock_gain": float(np.mean(log["lock_gain"][window])),
            "dither_lsb": float(np.max(np.abs(log["dither_lsb"][window]))), "codes": (codes.min(), codes.max())}


def dj_runs(folder, program, parameters, point):
    """The two dj runs side by side: a cold start at 40 MHz, and one in the operating band with the
    reference moved so that the lock lies across a segment boundary. Both are noiseless with the lock
    gain held at its operating setting and the dither running. Returns the worse of their figures with
    both runs' figures, or raises MeasureError when either cannot be measured."""
    reference_hz, boundary = boundary_reference(parameters, point["band"], point["fine"])
    settings = {"operating": (REFERENCE_HZ, dj_writes(point["setting"]), None),
                "boundary": (reference_hz, dj_writes(point["setting"], point["band"]), boundary)}

    def dj_run(label):
        frequency, writes, _ = settings[label]
        stimulus = {"cycles": DJ_RUN_CYCLES, "reference_hz": frequency, "start_phase_s": 0.0, "noise_s": 0.0,
                    "seed": 1, "edges_from": 0}
        return run.simulate(folder / f"dj_{label}", parameters, writes, stimulus, edges=True, program=program)
    logs = runs.side_by_side([lambda label=label: dj_run(label) for label in settings])
    found = {}
    for (label, (frequency, _, crossing)), log in zip(settings.items(), logs):
        found[label] = deterministic_jitter(log, f"the {label} dj run", frequency, crossing)
        low, high = found[label]["codes"]
        print(f"dj: the {label} run at {frequency / 1e6:.6f} MHz holds a lock gain of {found[label]['lock_gain']:.3f}, "
              f"a dither of {found[label]['dither_lsb']:.3f} LSB and fine codes {low:.0f} to {high:.0f}, "
              f"{found[label]['dj_s'] * 1e12:.3f} ps", file=sys.stderr)
    return worst_dj(found), found


def worst_dj(found):
    """The figures of the run with the largest dj."""
    if not found:
        raise MeasureError("no dj run to choose from")
    return max(found.values(), key=lambda figure: figure["dj_s"])


def main():
    arguments = corners.arguments()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)
    started = cpu_seconds()

    # blocks at the corner
    parameters, measured = blocks(folder, header, netlist, environment)
    sigma = measured["sigma_s"]

    # Cold starts at the budget's sigma, half and twice, all side by side. The runs at the budget's
    # sigma are also the lock-time runs, and their reference carries its modulation from the start.
    program = run.build(folder / "model")
    calls = []
    for scale in NOISE_SCALES.values():
        modulation = MODULATION_SHARE * sigma * max(scale, 1.0)
        calls += cold_start_runs(folder / "model", program, parameters, sigma * scale, modulation,
                                 TWICE_CYCLES if scale > 1 else CYCLES)
    logs = runs.side_by_side(calls)

    bandwidths = {}
    lock_times, bands, gains = None, None, None
    for number, (label, scale) in enumerate(NOISE_SCALES.items()):
        times, corner, problems, run_bands, fitted = cold_starts(logs[number * PHASES:(number + 1) * PHASES],
                                                                 sigma * scale)
        if label == "budget":
            lock_times, bands, gains = times, run_bands, fitted
        for problem in problems:
            print(f"bandwidth at {scale:g} sigma: {problem}", file=sys.stderr)
        bandwidths[label] = corner
    run_length = CYCLES / REFERENCE_HZ
    for index, time in enumerate(lock_times):
        if time is None:
            print(f"the cold start at phase {index} did not lock in its {run_length * 1e6:g} us, which stands as "
                  "its lock time", file=sys.stderr)
    worst = figures.worst_lock_time(lock_times, run_length)

    # deterministic jitter at the lock gain where the budget's noise settles it
    dj_model, found = None, {}
    try:
        point = operating_point(logs[:PHASES])
        print(f"dj: the cold starts at the budget's noise settle at a lock gain of {point['lock_gain']:.3f} "
              f"(LOCK_GAIN {point['setting']}) in band {point['band']} at a mean fine code of {point['fine']:.2f}",
              file=sys.stderr)
        chosen, found = dj_runs(folder / "model", program, parameters, point)
        dj_model = chosen["dj_s"]
    except MeasureError as error:
        print(f"dj: {error}", file=sys.stderr)

    # A bandwidth or dj that a loop out of lock leaves undecided is printed as nan, which signoff reads
    # as no value, so its row fails as not measured while the rows that were measured stand.
    print(f"lock_time_us = {measure.fmt(worst * 1e6)}")
    for corner in bandwidths.values():
        print(f"bandwidth_khz = {value_text(corner, 1e-3)}")
    for label, corner in bandwidths.items():
        print(f"bandwidth_{label}_sigma_khz = {value_text(corner, 1e-3)}")
    print(f"dj_ps = {value_text(None if dj_model is None else dj_model + measured['supply_pp_s'], 1e12)}")
    print(f"dj_model_ps = {value_text(dj_model, 1e12)}")
    for label in ("operating", "boundary"):
        figure = found.get(label)
        print(f"dj_{label}_model_ps = {value_text(figure and figure['dj_s'], 1e12)}")
        print(f"dj_{label}_lock_gain = {value_text(figure and figure['lock_gain'], 1)}")
        print(f"dj_{label}_dither_lsb = {value_text(figure and figure['dither_lsb'], 1)}")
    print(f"dj_supply_ps = {measure.fmt(measured['supply_pp_s'] * 1e12)}")
    print(f"spur_dbc = {measure.fmt(measured['spur_dbc'])}")
    print(f"spur_cpu_minutes = {measure.fmt(measured['spur_cpu_minutes'])}")
    print_budget(fitted_budget(measured, parameters["detector"]["mean_step_s"], gains), measured["budget"])
    print(f"sigma_ps = {measure.fmt(sigma * 1e12)}")
    chosen = [band for band in bands if band is not None]
    band = chosen[0] if chosen else fit.band_nearest(parameters)[0]
    if len(set(chosen)) > 1:
        print(f"the cold starts chose the bands {bands}", file=sys.stderr)
    if not chosen:
        print(f"no cold start locked, so band {band}, the nearest 1.2 GHz, stands for the fine LSB", file=sys.stderr)
    print(f"band = {band}")
    print(f"fine_lsb_khz = {measure.fmt(fit.fine_lsb(parameters, band) / 1e3)}")
    print(f"tdc_step_ps = {measure.fmt(parameters['detector']['mean_step_s'] * 1e12)}")
    print(f"tdc_largest_step_ps = {measure.fmt(parameters['detector']['largest_step_s'] * 1e12)}")
    print(f"lock_point_ps = {measure.fmt(parameters['detector']['lock_point_s'] * 1e12)}")
    print(f"cpu_minutes = {measure.fmt((cpu_seconds() - started) / 60)}")
    print(f"lock_time_us, bandwidth_khz and dj_model_ps come from the real-number model fitted to schematic benches "
          f"at {arguments.corner}. dj_supply_ps and spur_dbc come from schematic benches. jitter_ps and sigma_ps are "
          "estimates of the jitter budget from simulated device noise and the TDC step, jitter_ps at the loop gains "
          "fitted to the model's transfers at the budget's noise and sigma_ps at the plan's gains.", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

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
# At twice the budget's noise the lock flag at fast first held only after 410 to 490 us, so those runs
# are twice as long. At fast it still drops and rises for the whole 1 ms, and that bandwidth stays
# unmeasured.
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
        estimate = budget.budget(phase_noise.result(), parameters["detector"]["mean_step_s"])
    measured = {"sigma_s": estimate["sigma_s"], "jitter_s": estimate["jitter_ps"] * 1e-12, "spur_dbc": spurs["spur_dbc"],
                "supply_pp_s": displacement["dj_ps"] * 1e-12, "budget": estimate}
    return parameters, measured


def supply_spur(folder, header, netlist, environment, band):
    displacement = supply.characterise(folder / "supply", header, netlist, environment, coarse=band)
    spurs = spur.characterise(folder / "spur", header, netlist, environment, coarse=band, logic=displacement)
    return displacement, spurs


def value_text(value, scale):
    return "nan" if value is None else measure.fmt(value * scale)


def locked_window(log, name):
    """The lock time and the measuring window, from SETTLE cycles after a lock that holds to the end,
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
    start = int(held * REFERENCE_HZ + 0.5) + SETTLE
    if log["cycle"].size - start < SHORTEST_WINDOW:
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
    what went wrong and the band each run chose."""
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
        return times, None, problems, bands
    # a response that no PI loop fits is a design failure of the loop, not of the bench
    try:
        proportional, integral, misfit, dropped = figures.fit_loop(FREQUENCIES, transfers, REFERENCE_HZ)
        corner = figures.loop_bandwidth(proportional, integral, REFERENCE_HZ)
        crossing = figures.bandwidth(FREQUENCIES, transfers)
    except MeasureError as error:
        return times, None, [str(error)], bands
    between = f"{crossing / 1e3:.0f} kHz" if crossing else f"above {FREQUENCIES[-1] / 1e3:g} kHz"
    if dropped is not None:
        print(f"noise {sigma * 1e12:.3g} ps: the transfer at {FREQUENCIES[dropped] / 1e3:g} kHz misses the loop "
              "fit by more than three times the others and is left out", file=sys.stderr)
    print(f"noise {sigma * 1e12:.3g} ps: fitted gains {proportional:.4f} and {integral:.6f} (misfit {misfit:.3f}), "
          f"-3 dB at {corner / 1e3:.0f} kHz, and {between} between the measured points", file=sys.stderr)
    return times, corner, [], bands


def main():
    arguments = corners.arguments()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)
    started = cpu_seconds()

    # blocks at the corner
    parameters, measured = blocks(folder, header, netlist, environment)
    sigma = measured["sigma_s"]

    # Cold starts at the budget's sigma, half and twice, and the noiseless run for dj, all side by side.
    # The runs at the budget's sigma are also the lock-time runs, and their reference carries its
    # modulation from the start. The noiseless run has the product's settings and gives clk600's
    # edges after the lock gain has settled.
    program = run.build(folder / "model")
    calls = []
    for scale in NOISE_SCALES.values():
        modulation = MODULATION_SHARE * sigma * max(scale, 1.0)
        calls += cold_start_runs(folder / "model", program, parameters, sigma * scale, modulation,
                                 TWICE_CYCLES if scale > 1 else CYCLES)
    stimulus = {"cycles": CYCLES, "start_phase_s": 0.0, "noise_s": 0.0, "seed": 1, "edges_from": 0}
    calls.append(lambda: ("noiseless", run.simulate(folder / "model/noiseless", parameters, [], stimulus, edges=True,
                                                    program=program)))
    logs = runs.side_by_side(calls)

    bandwidths = {}
    lock_times, bands = None, None
    for number, (label, scale) in enumerate(NOISE_SCALES.items()):
        times, corner, problems, run_bands = cold_starts(logs[number * PHASES:(number + 1) * PHASES], sigma * scale)
        if label == "budget":
            lock_times, bands = times, run_bands
        for problem in problems:
            print(f"bandwidth at {scale:g} sigma: {problem}", file=sys.stderr)
        bandwidths[label] = corner
    run_length = CYCLES / REFERENCE_HZ
    for index, time in enumerate(lock_times):
        if time is None:
            print(f"the cold start at phase {index} did not lock in its {run_length * 1e6:g} us, which stands as "
                  "its lock time", file=sys.stderr)
    worst = figures.worst_lock_time(lock_times, run_length)

    # deterministic jitter
    log = logs[-1][1]
    held, window, problem = locked_window(log, "the noiseless run")
    dj_model = None
    if problem:
        print(f"dj: {problem}", file=sys.stderr)
    else:
        first = (window.start + 0.5) / REFERENCE_HZ
        edges = log["edges600"][log["edges600"] > first]
        dj_model = figures.peak_to_peak(edges[:DJ_CYCLES * CLK600_EDGES])
        print(f"dj: the noiseless run holds a lock gain of {np.mean(log['lock_gain'][window]):.3f} "
              f"({np.min(log['lock_gain'][window]):.3f} to {np.max(log['lock_gain'][window]):.3f}) and fine codes "
              f"{np.min(log['fine_code'][window]):.0f} to {np.max(log['fine_code'][window]):.0f}", file=sys.stderr)

    # A bandwidth or dj that a loop out of lock leaves undecided is printed as nan, which signoff reads
    # as no value, so its row fails as not measured while the rows that were measured stand.
    print(f"lock_time_us = {measure.fmt(worst * 1e6)}")
    for corner in bandwidths.values():
        print(f"bandwidth_khz = {value_text(corner, 1e-3)}")
    for label, corner in bandwidths.items():
        print(f"bandwidth_{label}_sigma_khz = {value_text(corner, 1e-3)}")
    print(f"dj_ps = {value_text(None if dj_model is None else dj_model + measured['supply_pp_s'], 1e12)}")
    print(f"dj_model_ps = {value_text(dj_model, 1e12)}")
    print(f"dj_supply_ps = {measure.fmt(measured['supply_pp_s'] * 1e12)}")
    print(f"spur_dbc = {measure.fmt(measured['spur_dbc'])}")
    print(f"jitter_ps = {measure.fmt(measured['jitter_s'] * 1e12)}")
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
          "estimates of the jitter budget from simulated device noise and the TDC step.", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

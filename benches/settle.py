"""The settle bench: the real-number oscillator, /2 and /3 fitted at the corner, with the logic in Icarus
through d_cosim and the /5 and detector on transistors, from preset codes and a phase error to lock."""

import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import corner as corners  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["stave_bias", "stave_coil", "stave_dco_core", "stave_coarse_bank", "stave_fine_bank", "stave_dco_buffer",
          "stave_div2", "stave_div3", "stave_div5", "stave_tdc", "stave_outbuf"]
SOURCES = ["rtl/stave_ctrl.sv", "model/stave_model_file.sv", "model/stave_dco_model.sv",
           "model/stave_divider_model.sv", "benches/settle_cosim.sv"]

REFERENCE_HZ = 40e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 30 * REFERENCE_HZ
STEP_LIMIT = 1 / (50 * TARGET_HZ)
EDGE = 50e-12
PHASE_ERROR = 25e-12

# The deck's step governor holds the time step under STEP_LIMIT through WINDOW about each reference
# edge, where the detector converts. Between conversions only the /5 and its clock move, and a step of
# LONG_STEP keeps the feedback edge to 0.2 ps from cycle to cycle, where 0.5 ns let it wander by
# 1.8 ps. The logic's model line delays its outputs by as much, so that no output falls inside a step
# already taken.
WINDOW = (-0.3e-9, 1.2e-9)
WINDOW_EDGE = 20e-12
POWER_UP = 12e-9
LONG_STEP = 0.1e-9

# registers
CTRL, LOCK_COUNT, BAND, FINE_HI, FINE_LO, NORM, LOCK_GAIN = 0, 4, 6, 7, 8, 9, 12
ENABLE, FREEZE, PRESET = 1, 1 << 3, 1 << 4
LOCK_COUNT_VALUE = 16
LOCK_GAIN_VALUE = 64
# the TDC step and fine LSB for which the logic's nominal gains are set
NOMINAL_STEP = 10e-12
NOMINAL_LSB = 70e3

# the filtered branch settles within 20 ns of the supply's ramp, and the transistor /5, let go at
# 25 ns, gives its first edge within a reference period after
FIRST_EDGE = 60e-9
STEP_EDGE = 4
HELD_CYCLES = 24
# the run lasts until the model under the same settings is judged locked, and a margin
MARGIN_CYCLES = 15
LONGEST_RUN = 240


def fine_frequencies(parameters, band):
    """Oscillator frequency at every fine code 0..127 of a band, from the line weights."""
    segments = np.concatenate([[0.0], np.cumsum(parameters["segment_weight"])])
    units = np.concatenate([[0.0], np.cumsum(parameters["unit_weight"])])
    codes = np.arange(128)
    share = segments[codes // 8] + units[codes % 8]
    low, high = parameters["band_low_hz"][band], parameters["band_high_hz"][band]
    return low + (high - low) * share


def preset_code(parameters, target=TARGET_HZ):
    """The band and fractional fine code that put the oscillator at the target, with the band's mean LSB.

    The sigma-delta averages codes n and n + 1, so a fractional code interpolates between their
    frequencies. The band whose code lies nearest mid-scale is taken; None when no band reaches the
    target between codes 4 and 123."""
    best = None
    for band in range(len(parameters["band_low_hz"])):
        frequencies = fine_frequencies(parameters, band)
        sides = (frequencies[4:123] - target) * (frequencies[5:124] - target)
        inside = np.nonzero(sides <= 0)[0]
        if inside.size == 0 or frequencies[5 + inside[0]] == frequencies[4 + inside[0]]:
            continue
        lower = 4 + int(inside[0])
        fine = lower + (target - frequencies[lower]) / (frequencies[lower + 1] - frequencies[lower])
        if best is None or abs(fine - 63.5) < abs(best[1] - 63.5):
            best = (band, float(fine))
    if best is None:
        return None
    band, fine = best
    lsb = (parameters["band_high_hz"][band] - parameters["band_low_hz"][band]) / 127
    return band, fine, lsb


def register_writes(band, fine, norm):
    """(cycle, address, data): the preset at time zero with the loop frozen, and the loop let go at the
    clock edge that samples the first moved reference edge."""
    integer = int(np.floor(fine))
    fraction = int(round((fine - integer) * 256))
    if fraction == 256:
        integer, fraction = integer + 1, 0
    return [(0, LOCK_COUNT, LOCK_COUNT_VALUE), (0, LOCK_GAIN, LOCK_GAIN_VALUE), (0, BAND, band), (0, NORM, norm),
            (0, FINE_HI, integer), (0, FINE_LO, fraction), (0, CTRL, ENABLE | PRESET | FREEZE),
            (STEP_EDGE, CTRL, ENABLE | PRESET)]


def reference_points(starts, vdd):
    """The reference source's corners: 50 ps edges, half a period high."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + EDGE, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)]
    return points


def window_points(starts):
    """The step governor's window: 1 through WINDOW about each reference edge and 0 elsewhere, and 1
    from time zero through the supply's ramp, where the detector's keepers take sides."""
    points = [(0.0, 1.0), (POWER_UP, 1.0), (POWER_UP + WINDOW_EDGE, 0.0)]
    for start in starts:
        points += [(start + WINDOW[0] - WINDOW_EDGE, 0.0), (start + WINDOW[0], 1.0), (start + WINDOW[1], 1.0),
                   (start + WINDOW[1] + WINDOW_EDGE, 0.0)]
    return points


def pwl(name, node, points):
    pairs = [f"{at:.15g} {level:g}" for at, level in points]
    return [f"{name} {node} 0 pwl(", *(f"+ {' '.join(pairs[index:index + 8])}" for index in range(0, len(pairs), 8)),
            "+ )"]


def run_file(folder, header, netlist, program, parameters, starts, stop, vdd, detector):
    pdk = Path(os.environ["PDK_ROOT"])
    shutil.copy(parameters, folder / "parameters.txt")
    # Without the detector, resistors hold the code low. The schedule pass leaves it out: the frozen
    # loop ignores the code, and conversions of feedback edges far from the reference's windows would
    # need small steps that the governor does not give.
    code = " ".join(f"q{bit}" for bit in range(8))
    detector_lines = ([f"xtdc ref fb40 {code} vdd_filtered 0 stave_tdc"] if detector else
                      [f"rq{bit} q{bit} 0 1meg" for bit in range(8)])
    lines = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{pdk / KIT_CELLS}"', *detector_lines,
             *pwl("vreference", "reference_source", reference_points(starts, vdd)),
             *pwl("vwindow", "window", window_points(starts)),
             f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{program}\"] delay={LONG_STEP:.4g}",
             f".tran {STEP_LIMIT:.4g} {stop:.12g} 0 {LONG_STEP:.4g}"]
    (folder / "run.spice").write_text("\n".join(lines) + "\n")


def simulate(folder, environment):
    shutil.copy(ROOT / "benches/settle.sp", folder / "settle.sp")
    done = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if measure.ngspice_failed(done.returncode, log):
        raise MeasureError(f"ngspice failed in {folder}; see ngspice.log")
    return measure.read_wrdata(folder / "waves.txt")


def run_pass(folder, header, netlist, environment, program, parameters, writes, starts, stop, vdd, detector=True):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{cycle:04x} {address:x} {data:02x}" for cycle, address, data in writes]
    (folder / "writes.hex").write_text("\n".join(lines) + "\n")
    run_file(folder, header, netlist, program, parameters, starts, stop, vdd, detector)
    waves = simulate(folder, environment)
    if waves["time"][-1] < stop - 1e-12:
        raise MeasureError(f"the pass in {folder} stopped at {waves['time'][-1]:g} s, not {stop:g} s")
    return waves


def model_feedback(folder):
    path = folder / "feedback.txt"
    if not path.is_file():
        raise MeasureError(f"the model wrote no feedback edges in {folder}")
    try:
        edges = np.array([float(word) for word in path.read_text().split()])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not a time") from None
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{path} holds too few edges or edges out of order")
    return edges


def feedback_offset(detected, model):
    """Time from the model's feedback edge to the transistor /5's edge at the TDC, from edges of both.

    Both count the same clk200, so each detected edge lies a fixed time after the latest model edge
    before it; that time is taken as the median, and a spread over 1 ns means the two disagree."""
    detected, model = np.asarray(detected, float), np.asarray(model, float)
    detected = detected[np.isfinite(detected) & (detected > model[0])]
    if detected.size < 2:
        raise MeasureError(f"{detected.size} feedback edges at the TDC after the model's first are too few")
    offsets = detected - model[np.searchsorted(model, detected, side="right") - 1]
    if np.ptp(offsets) > 1e-9:
        raise MeasureError(f"the transistor /5 and the model's feedback disagree by {np.ptp(offsets) * 1e9:.2f} ns")
    return float(np.median(offsets))


def largest_window_step(time, starts):
    """The longest time step inside the windows, where the detector converts."""
    steps = np.diff(time)
    largest = 0.0
    for start in starts:
        inside = (time[:-1] >= start + WINDOW[0]) & (time[1:] <= start + WINDOW[1])
        if inside.any():
            largest = max(largest, float(steps[inside].max()))
    return largest


def placement(feedback, lock_point, reference_delay, feedback_delay, cycles):
    """Reference source edges, ramp starts, that put the feedback edge of the first moved edge
    PHASE_ERROR behind the lock point at the TDC's inputs and the edges before it on the lock point,
    with cycles edges from the moved one on."""
    aimed = feedback + feedback_delay - reference_delay - EDGE / 2 - lock_point - PHASE_ERROR
    first = aimed - (STEP_EDGE - 1) * PERIOD + PHASE_ERROR
    usable = np.nonzero(first >= FIRST_EDGE)[0]
    if usable.size == 0:
        raise MeasureError("the model's feedback edges end before the reference could start")
    moved = aimed[usable[0]]
    edges = moved + (np.arange(1, STEP_EDGE + cycles) - STEP_EDGE) * PERIOD
    edges[:STEP_EDGE - 1] += PHASE_ERROR
    return edges


def edges_at_detector(waves, starts, vdd):
    """Reference and feedback crossings at the TDC's inputs, one pair a source edge, and the source's
    own mid-level crossings."""
    time = waves["time"]
    source = measure.crossings(time, waves["v(reference_source)"], vdd / 2)
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb40)"], vdd / 2)
    paired_source, paired_reference, paired_feedback = [], [], []
    for start in starts:
        near = source[(source > start) & (source < start + EDGE)]
        at = reference[(reference > start) & (reference < start + PERIOD / 4)]
        if near.size != 1 or at.size != 1:
            raise MeasureError(f"no single reference edge at the TDC after the source edge at {start:g} s")
        if feedback.size == 0:
            raise MeasureError("no feedback edge reached the TDC")
        nearest = feedback[np.argmin(np.abs(feedback - at[0]))]
        paired_source.append(near[0])
        paired_reference.append(at[0])
        paired_feedback.append(nearest if abs(nearest - at[0]) < PERIOD / 2 else np.nan)
    return np.array(paired_source), np.array(paired_reference), np.array(paired_feedback)


def first_locked(log, start, step):
    """The first cycle, counted from 1 at log line start, at which a model log is judged locked over
    the HELD_CYCLES that end there; None if never. log holds the model's columns count, lock,
    reference_s and feedback_s, line n at index n - 1."""
    counts = np.asarray(log["count"])[start - 1:].astype(int)
    lags = (np.asarray(log["feedback_s"], float) - np.asarray(log["reference_s"], float))[start - 1:]
    flags = np.asarray(log["lock"])[start - 1:]
    for end in range(HELD_CYCLES, counts.size + 1):
        if not np.all(np.isfinite(lags[end - HELD_CYCLES:end])):
            continue
        if measure.lock_judgement(flags[end - 1] > 0.5, counts[:end], lags[:end], step, HELD_CYCLES)["locked"]:
            return end
    return None


def model_length(folder, parameters, band, fine, norm, step):
    """Cycles after the step for the run, and the cycle at which the real-number model is judged locked.

    The model runs under the run's settings: the same preset with the loop frozen, released at the
    line that samples the first moved reference edge, with the feedback PHASE_ERROR behind its own
    lock point there. The run lasts until the model is judged locked and MARGIN_CYCLES more, at most
    LONGEST_RUN; the model's cycle is None when it is not judged locked within LONGEST_RUN."""
    import run as model
    folder = Path(folder)
    program = model.build(folder)
    writes = model.preset_writes(band, fine, norm)
    entered = writes[-1][0]
    release = entered + STEP_EDGE
    writes = writes[:-1] + [(entered, CTRL, ENABLE | PRESET | FREEZE), (release, CTRL, ENABLE | PRESET)]
    target = parameters["tdc_threshold_s"][3] + PHASE_ERROR

    # The model's log line n holds the conversion of its reference edge n - 1, and it logs no feedback
    # edge more than its time-out from the reference, so probes move the reference by whole
    # nanoseconds until the release's line shows one.
    for trial in np.arange(0.0, PERIOD, 2.5e-9):
        probe = model.simulate(folder / "probe", parameters, writes,
                               {"cycles": release + 2, "phase_step_s": trial, "phase_step_cycle": release - 1},
                               program=program)
        unmoved = probe["feedback_s"][release - 1] - probe["reference_s"][release - 1] + trial
        if np.isfinite(unmoved):
            break
    else:
        raise MeasureError("the model's frozen run shows no feedback edge near the reference")
    log = model.simulate(folder / "run", parameters, writes,
                         {"cycles": release + LONGEST_RUN, "phase_step_s": unmoved - target,
                          "phase_step_cycle": release - 1}, program=program)
    started = log["feedback_s"][release - 1] - log["reference_s"][release - 1]
    if not abs(started - target) < 1e-12:
        raise MeasureError(f"the model started from a lag of {started * 1e12:.2f} ps, not {target * 1e12:.2f} ps")
    locked = first_locked(log, release, step)
    return (LONGEST_RUN if locked is None else min(locked + MARGIN_CYCLES, LONGEST_RUN)), locked


def settle(folder, header, netlist, environment, program, parameter_file, parameters, lock_point, step, vdd):
    """The three passes and the lock judgement; returns the figures.

    A schedule pass without the detector finds the model's feedback edges with the loop frozen at the
    preset, which do not depend on the reference, and roughly how long after them the transistor /5's
    edges come. A calibration pass over the edges before the step measures that time and the
    reference's delay at the TDC's inputs, so that the run can aim its phase error from the lock point. The run then moves every reference edge from edge
    STEP_EDGE on by PHASE_ERROR earlier and lets the loop go at the clock edge that samples it."""
    folder = Path(folder)
    preset = preset_code(parameters)
    if preset is None:
        return {"locked": 0, "reason": "no band reaches 1.2 GHz between fine codes 4 and 123"}
    band, fine, lsb = preset
    norm = int(round(64 * step / NOMINAL_STEP * NOMINAL_LSB / abs(lsb)))
    if not 16 <= norm <= 255:
        raise MeasureError(f"the normalisation factor {norm / 64:.2f} is out of the register's useful range")
    writes = register_writes(band, fine, norm)
    cycles, model_locked = model_length(folder / "model", parameters, band, fine, norm, step)

    # schedule
    nominal = FIRST_EDGE + np.arange(STEP_EDGE + 2) * PERIOD
    waves = run_pass(folder / "schedule", header, netlist, environment, program, parameter_file, writes, nominal,
                     nominal[-1] + PERIOD, vdd, detector=False)
    feedback = model_feedback(folder / "schedule")
    feedback_delay = feedback_offset(measure.crossings(waves["time"], waves["v(fb40)"], vdd / 2), feedback)

    # calibration over the edges before the step
    reference_delay = parameters["reference_delay_s"]
    starts = placement(feedback, lock_point, reference_delay, feedback_delay, 1)
    before = starts[:STEP_EDGE - 1]
    waves = run_pass(folder / "calibration", header, netlist, environment, program, parameter_file, writes, before,
                     before[-1] + WINDOW[1] + 0.5e-9, vdd)
    source, reference, detected = edges_at_detector(waves, before, vdd)
    if not np.all(np.isfinite(detected)):
        raise MeasureError("a feedback edge before the step did not reach the TDC near its reference edge")
    reference_delay = float(np.mean(reference - source))
    feedback_delay = feedback_offset(detected, model_feedback(folder / "calibration"))

    # the run
    starts = placement(feedback, lock_point, reference_delay, feedback_delay, cycles + 1)
    stop = starts[-1] + 0.6 * PERIOD
    waves = run_pass(folder / "run", header, netlist, environment, program, parameter_file, writes, starts, stop, vdd)
    window_step = largest_window_step(waves["time"], starts)
    if window_step > STEP_LIMIT * (1 + 1e-6):
        raise MeasureError(f"a time step of {window_step * 1e12:.2f} ps fell inside a conversion window")
    source, reference, detected = edges_at_detector(waves, starts, vdd)
    lags = detected - reference
    logic = measure.read_table(folder / "run" / "logic.log", ["cycle", "count", "integrator_lsb", "fine_code", "lock"])
    figures = judge(logic, lags, step)
    judged = np.arange(STEP_EDGE, STEP_EDGE + len(figures["counts"]))

    # The delays from the model's edge and from the source to the TDC's inputs, over the held cycles,
    # show that the bridges pass edges without the time step's jitter. Before that they follow the lag
    # by about 0.05 ps a ps, through the detector's load on its inputs.
    model = model_feedback(folder / "run")
    held = judged[-HELD_CYCLES:] - 1
    if not np.all(np.isfinite(detected[held])):
        raise MeasureError("a held cycle has no feedback edge within half a period")
    origins = np.array([model[np.argmin(np.abs(model + feedback_delay - edge))] for edge in detected[held]])
    feedback_spread = float(np.ptp(detected[held] - origins))
    reference_spread = float(np.ptp(reference[held] - source[held]))
    np.savetxt(folder / "cycles.txt",
               np.column_stack([judged, reference[judged - 1], lags[judged - 1], figures.pop("counts"),
                                logic["integrator_lsb"][judged - 1], logic["fine_code"][judged - 1],
                                logic["lock"][judged - 1]]),
               header="edge reference_s feedback_minus_reference_s count integrator_lsb fine_code lock")
    return dict(figures, aimed_error_ps=PHASE_ERROR * 1e12, run_cycles=cycles,
                model_locked_cycle=model_locked, pre_step_lag_ps=float(np.nanmean(lags[1:STEP_EDGE - 1])) * 1e12,
                lock_point_ps=lock_point * 1e12, band=band, preset_fine=fine, fine_lsb_khz=lsb / 1e3, norm=norm / 64,
                feedback_delay_ps=feedback_delay * 1e12, reference_delay_ps=reference_delay * 1e12,
                feedback_path_spread_ps=feedback_spread * 1e12, reference_path_spread_ps=reference_spread * 1e12,
                window_step_ps=window_step * 1e12)


def judge(logic, lags, step):
    """Lock as the loop bench judges it, over the cycles from the first moved reference edge on.

    logic holds the logic's log columns cycle, count and lock, line n for clock edge n, whose count is
    the conversion of reference edge n; lags holds the feedback-minus-reference time at the TDC's
    inputs for reference edges 1, 2 and so on. The initial error is the first moved edge's lag less
    the mean lag of the held cycles."""
    cycles = np.asarray(logic["cycle"]).astype(int)
    if cycles.size == 0 or cycles[0] != 1 or np.any(np.diff(cycles) != 1):
        raise MeasureError("the logic's log does not run one line a clock edge from edge 1")
    last = min(int(cycles[-1]), len(lags))
    if last - STEP_EDGE + 1 < HELD_CYCLES:
        raise MeasureError(f"{last - STEP_EDGE + 1} cycles after the step are too few to judge lock over {HELD_CYCLES}")
    judged = np.arange(STEP_EDGE, last + 1)
    counts = np.asarray(logic["count"])[judged - 1].astype(int)
    offsets = np.asarray(lags, float)[judged - 1]
    flag = bool(np.asarray(logic["lock"])[last - 1])
    judgement = measure.lock_judgement(flag, counts, offsets, step, HELD_CYCLES)
    final = float(np.mean(offsets[-HELD_CYCLES:]))
    if not np.isfinite(offsets[0]):
        raise MeasureError("the first moved reference edge has no feedback edge within half a period")
    return {"locked": judgement["locked"], "lock_flag": judgement["flag"], "codes_held": judgement["codes_held"],
            "both_codes": judgement["both_codes"], "code_changes": judgement["changes"],
            "edge_spread_ps": judgement["spread"] * 1e12,
            "drift_ps": judgement["drift"] * 1e12, "initial_error_ps": (offsets[0] - final) * 1e12,
            "final_lag_ps": final * 1e12, "counts": counts}


def build(folder):
    program = folder / "settle.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "settle_cosim", "-o", str(program),
                           *(str(ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return program


def main():
    arguments = corners.arguments()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners.corner(arguments.corner)["vdd"])
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)

    import fit
    parameters = fit.characterise(folder / "fit", header, netlist, environment)
    detector = parameters["detector"]
    program = build(folder)
    figures = settle(folder, header, netlist, environment, program, folder / "fit" / "parameters.txt", parameters,
                     detector["lock_point_s"], detector["mean_step_s"], vdd)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["tdc_step_ps"] = detector["mean_step_s"] * 1e12
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    if "reason" in figures:
        print(figures["reason"], file=sys.stderr)
    elif figures["model_locked_cycle"] is None:
        print(f"the model is not judged locked within {LONGEST_RUN} cycles, so the run takes that many", file=sys.stderr)
    for name in ("locked", "initial_error_ps", "aimed_error_ps", "edge_spread_ps", "lock_flag", "codes_held",
                 "both_codes", "code_changes", "drift_ps", "run_cycles", "model_locked_cycle", "pre_step_lag_ps", "lock_point_ps",
                 "final_lag_ps", "tdc_step_ps", "band", "preset_fine", "fine_lsb_khz", "norm", "feedback_path_spread_ps",
                 "reference_path_spread_ps", "window_step_ps", "cpu_minutes"):
        if figures.get(name) is not None:
            print(f"{name} = {measure.fmt(figures[name])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""Block characterisation at a corner and the real-number model's parameter file."""

import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco_bands  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
import tdc  # noqa: E402
from measure import MeasureError  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIMING_DECK = ROOT / "benches/model_timing.sp"
SERIALIZER_LOAD = ROOT / "benches/serializer_load.sp"

REFERENCE_HZ = 40e6
TARGET_HZ = 30 * REFERENCE_HZ
STEP_LIMIT = 1 / (50 * TARGET_HZ)
# the reference starts 30 ns in, once the filtered branch (100 ohm, 40 pF) has followed the supply
REFERENCE_START = 30e-9
BANDS = 128
SEGMENTS = 15
UNITS = 7
TDC_STAGES = 8

# the /5 is reset from the start, released, reset again and released half a 200 MHz cycle later,
# so that one of the two releases lies well clear of the /5's setup window
RELEASE_FIRST = 37e-9
RESET_AGAIN = 62e-9
RELEASE_SECOND = 74.5e-9
TIMING_STOP = 103e-9
# edges before this are the supply ramp, the branch's settling and the dividers' start
SETTLED = 33e-9
DEFAULT_SWING = 0.18

PARAMETER_NAMES = ["band_low_hz", "band_high_hz", "segment_weight", "unit_weight", "tdc_threshold_s", "tdc_noise_s",
                   "reference_delay_s", "feedback_delay_s", "clk600_delay_s", "clk200_delay_s", "logic_delay_s",
                   "divider_release_cycles"]
ARRAY_RANGES = {"band_low_hz": range(BANDS), "band_high_hz": range(BANDS), "segment_weight": range(SEGMENTS),
                "unit_weight": range(UNITS), "tdc_threshold_s": range(1, TDC_STAGES + 1)}


class FitError(MeasureError):
    pass


# parameter file

def write_parameters(path, parameters, comments=()):
    """Write the model's parameter file: `name value` lines, arrays as `name[index] value`."""
    lines = [f"# {text}" for text in comments]
    for name in PARAMETER_NAMES:
        if name not in parameters:
            raise FitError(f"parameter {name} is missing")
        value = parameters[name]
        if name in ARRAY_RANGES:
            indices = list(ARRAY_RANGES[name])
            if len(value) != len(indices):
                raise FitError(f"{name} holds {len(value)} values, the model takes {len(indices)}")
            lines += [f"{name}[{index}] {_number(name, item)}" for index, item in zip(indices, value)]
        else:
            lines.append(f"{name} {_number(name, value)}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    """Read a parameter file back into the dictionary that write_parameters takes."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no parameter file {path}")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"([a-z0-9_]+)(?:\[(\d+)\])?\s+(\S+)", text)
        if not match:
            raise FitError(f"{path.name} line {number} is not `name value`: {line[:60]!r}")
        name, index, word = match.groups()
        if name not in PARAMETER_NAMES or (index is None) != (name not in ARRAY_RANGES):
            raise FitError(f"{path.name} line {number} names an unknown parameter {text.split()[0]}")
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"{path.name} line {number} holds {word!r}, not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path.name} line {number} holds {word!r}, not a finite number")
        if index is None:
            found[name] = value
        else:
            if int(index) not in ARRAY_RANGES[name]:
                raise FitError(f"{path.name} line {number}: {name} has no index {index}")
            found.setdefault(name, {})[int(index)] = value
    parameters = {}
    for name in PARAMETER_NAMES:
        if name not in found:
            raise FitError(f"{path.name} has no {name}")
        if name in ARRAY_RANGES:
            missing = [index for index in ARRAY_RANGES[name] if index not in found[name]]
            if missing:
                raise FitError(f"{path.name} lacks {name}[{missing[0]}]")
            parameters[name] = [found[name][index] for index in ARRAY_RANGES[name]]
        else:
            parameters[name] = found[name]
    parameters["divider_release_cycles"] = int(round(parameters["divider_release_cycles"]))
    return parameters


def _number(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"{name} is not a finite number")
    if name == "divider_release_cycles":
        return str(int(round(value)))
    return f"{value:.12g}"


# divider and reference path timing

def causes(effects, inputs):
    """For each output edge, the index of the latest input edge before it.

    A stage's delay must be shorter than its input's period, which holds for every stage here,
    so the latest earlier input edge is the one that caused the output edge."""
    effects, inputs = np.asarray(effects, float), np.asarray(inputs, float)
    if inputs.size == 0 or effects.size == 0:
        raise FitError("no edges to trace")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(effects) <= 0):
        raise FitError("edge times are not increasing")
    index = np.searchsorted(inputs, effects, side="left") - 1
    if np.any(index < 0):
        raise FitError("an output edge comes before every input edge")
    return index


def trace(effects, chain):
    """Indices into the first train of chain of the edges that caused each output edge, stage by stage
    back through the trains of chain (listed from the oscillator outwards)."""
    index = np.arange(len(effects))
    current = np.asarray(effects, float)
    for inputs in reversed(chain):
        index = causes(current, inputs)
        current = np.asarray(inputs, float)[index]
    return index


def release_count(release, oscillator, q600, q200, fb40):
    """Oscillator cycles from the first 200 MHz edge after a /5 reset release to the first fb40 edge,
    with the time from the release to that 200 MHz edge."""
    later = q200[q200 > release]
    if later.size == 0:
        raise FitError(f"no 200 MHz edge after the release at {release:g} s")
    feedback = fb40[fb40 > release]
    if feedback.size == 0:
        raise FitError(f"no fb40 edge after the release at {release:g} s")
    start = trace(later[:1], [oscillator, q600])[0]
    end = trace(feedback[:1], [oscillator, q600, q200])[0]
    if end <= start:
        raise FitError(f"fb40 rose before the first 200 MHz edge after the release at {release:g} s")
    return int(end - start), float(later[0] - release)


def timing_from_edges(edges, clock_hz):
    """The model's fixed delays and the /5's release from the timing deck's edge times.

    edges holds the rising-edge times (s) of oscillator (the tank crossing that the buffer turns into
    a rising edge), q600, q200, fb40, clk600, clk200, reference_source (the source's mid-level
    crossings) and ref (at the TDC input). It also holds the source's falling crossings
    (reference_falling), at which the model's logic clock rises, the line's crossings in both
    directions (line) and the /5's reset releases (releases, falling crossings of fb_rst). The logic
    delay runs from the source's falling edge, because the model's clock has no delay of its own, so
    it takes in the reference buffer and the clock inverter as well as the register."""
    for name in ("oscillator", "q600", "q200", "fb40", "clk600", "clk200", "reference_source", "ref",
                 "reference_falling", "line", "releases"):
        if name not in edges:
            raise FitError(f"no {name} edges")
    oscillator = np.asarray(edges["oscillator"], float)
    if oscillator.size < 60:
        raise FitError(f"{oscillator.size} oscillator edges are too few")
    period = 1 / clock_hz
    q600, q200, fb40 = (np.asarray(edges[name], float) for name in ("q600", "q200", "fb40"))
    releases = np.asarray(edges["releases"], float)
    if releases.size != 2:
        raise FitError(f"the /5 reset was released {releases.size} times, not twice")

    # divide ratios from the traced edges
    for name, train, chain, ratio in (("q600", q600, [oscillator], 2), ("q200", q200, [oscillator, q600], 6)):
        steps = np.diff(trace(train[train > SETTLED], chain))
        if steps.size < 2 or np.any(steps != ratio):
            raise FitError(f"{name} does not divide the oscillator by {ratio}: steps of {sorted(set(steps.tolist()))}")
    running = fb40[(fb40 > releases[0]) & (fb40 < RESET_AGAIN) | (fb40 > releases[1])]
    origins = trace(running, [oscillator, q600, q200])
    feedback = running - oscillator[origins]

    # the release whose 200 MHz edge lies nearest the middle of its cycle is clear of the setup window
    counts = [release_count(release, oscillator, q600, q200, fb40) for release in releases]
    chosen = min(counts, key=lambda item: abs(item[1] - 3 * period))
    outputs = {}
    for name, chain in (("clk600", [oscillator, q600]), ("clk200", [oscillator, q600, q200])):
        train = np.asarray(edges[name], float)
        train = train[train > SETTLED]
        if train.size < 2:
            raise FitError(f"{train.size} {name} edges are too few")
        outputs[name] = train - oscillator[trace(train, chain)]

    reference = measure.pair_edges(edges["reference_source"], edges["ref"], 1 / REFERENCE_HZ)
    if reference.size == 0 or np.any(reference <= 0):
        raise FitError("the reference's edge at the TDC does not follow its source edge")
    clock = np.asarray(edges["reference_falling"], float)
    line = np.asarray(edges["line"], float)
    logic = []
    for edge in clock[clock > SETTLED]:
        after = line[(line > edge) & (line < edge + 2e-9)]
        if after.size:
            logic.append(after[0] - edge)
    if not logic:
        raise FitError("the fine line never switched within 2 ns of a falling reference edge")

    return {"reference_delay_s": float(np.mean(reference)), "feedback_delay_s": float(np.mean(feedback)),
            "clk600_delay_s": float(np.mean(outputs["clk600"])), "clk200_delay_s": float(np.mean(outputs["clk200"])),
            "logic_delay_s": float(np.mean(logic)), "divider_release_cycles": chosen[0],
            "release_counts": [item[0] for item in counts], "release_margins_s": [item[1] for item in counts],
            "feedback_delay_spread_s": float(np.ptp(feedback)), "reference_delay_spread_s": float(np.ptp(reference))}


def header_vdd(header):
    match = re.search(r"(?mi)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise FitError(f"{header} sets no vdd")
    return float(match.group(1))


def run_ngspice(folder, deck, environment):
    """Run a deck in its folder and return ngspice's log."""
    try:
        return runs.ngspice(folder, deck, environment)[0]
    except MeasureError as error:
        raise FitError(str(error)) from None


def divider_timing(folder, header, netlist, environment, clock_hz=TARGET_HZ, swing=DEFAULT_SWING):
    """Run the timing deck (dividers, output buffers, reference path and a register stand-in, with the
    detector and the serializer loads) at the corner, and return timing_from_edges' dictionary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(environment["PDK_ROOT"])
    lines = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{pdk / KIT_CELLS}"',
             f'.include "{SERIALIZER_LOAD}"',
             f".param fosc={clock_hz:.9g} swing={swing:.4g} treference={REFERENCE_START:.4g}",
             f".param trelease1={RELEASE_FIRST:.4g} treset2={RESET_AGAIN:.4g} trelease2={RELEASE_SECOND:.4g}",
             f".tran {STEP_LIMIT:.4g} {TIMING_STOP:.4g} 0 {STEP_LIMIT:.4g}"]
    (folder / "run.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(TIMING_DECK, folder / TIMING_DECK.name)
    run_ngspice(folder, TIMING_DECK.name, environment)
    waves = measure.read_wrdata(folder / "timing.txt")
    if waves["time"][-1] < TIMING_STOP * (1 - 1e-6):
        raise FitError(f"the timing deck stopped at {waves['time'][-1]:g} s, not {TIMING_STOP:g} s")
    vdd = header_vdd(header)
    time = waves["time"]
    # three inverting stages in the buffer, so its rising edge follows the tank's falling crossing
    edges = {"oscillator": measure.crossings(time, waves["v(outp)"] - waves["v(outn)"], 0.0, rising=False)}
    for name in ("q600", "q200", "fb40", "clk600", "clk200", "ref", "reference_source"):
        edges[name] = measure.crossings(time, waves[f"v({name})"], vdd / 2)
    edges["reference_falling"] = measure.crossings(time, waves["v(reference_source)"], vdd / 2, rising=False)
    edges["line"] = np.sort(np.concatenate([measure.crossings(time, waves["v(line)"], vdd / 2, rising=direction)
                                            for direction in (True, False)]))
    edges["releases"] = measure.crossings(time, waves["v(fb_rst)"], vdd / 2, rising=False)
    timing = timing_from_edges(edges, clock_hz)
    (folder / "timing.json").write_text(json.dumps(timing, indent=1) + "\n")
    return timing


# oscillator and detector

def characterise_oscillator(folder, header, netlist, environment):
    """Band frequencies and fine-line weights from the oscillator's own characterisation at the corner."""
    return dco_bands.characterise(folder, header, netlist, environment)


def characterise_detector(folder, header, netlist, environment):
    """Thresholds, steps and lock point from the TDC's own characterisation at the corner."""
    return tdc.characterise(folder, header, netlist, environment, vdd=header_vdd(header))


def assemble(oscillator, detector, timing):
    """The model's parameters from the three characterisations, checked for shape and order only:
    a reversed fine bank (band_high_hz below band_low_hz) is kept, so that the model runs with it."""
    parameters = {}
    for name, size in (("band_low_hz", BANDS), ("band_high_hz", BANDS), ("segment_weight", SEGMENTS),
                       ("unit_weight", UNITS)):
        values = np.asarray(oscillator.get(name, []), float)
        if values.shape != (size,) or not np.all(np.isfinite(values)):
            raise FitError(f"the oscillator's {name} is not {size} finite numbers")
        parameters[name] = values.tolist()
    if min(parameters["band_low_hz"] + parameters["band_high_hz"]) <= 0:
        raise FitError("the oscillator's band frequencies must be positive")
    total = sum(parameters["segment_weight"]) + sum(parameters["unit_weight"])
    if abs(total - 1) > 1e-3:
        raise FitError(f"the fine-line weights sum to {total:.5f}, not 1")
    thresholds = np.asarray(detector.get("thresholds_s", []), float)
    if thresholds.shape != (TDC_STAGES,) or not np.all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) <= 0):
        raise FitError(f"the detector's thresholds are not {TDC_STAGES} rising times")
    parameters["tdc_threshold_s"] = thresholds.tolist()
    parameters["tdc_noise_s"] = 0.0
    for name in ("reference_delay_s", "feedback_delay_s", "clk600_delay_s", "clk200_delay_s", "logic_delay_s",
                 "divider_release_cycles"):
        parameters[name] = timing[name]
    if parameters["logic_delay_s"] < 0 or parameters["divider_release_cycles"] < 1:
        raise FitError("the logic delay must not be negative, and the /5 must take at least one cycle")
    return parameters


def band_nearest(parameters, target=TARGET_HZ):
    """The coarse code whose mid-scale frequency lies nearest the target, and that frequency."""
    middle = (np.asarray(parameters["band_low_hz"]) + np.asarray(parameters["band_high_hz"])) / 2
    band = int(np.argmin(np.abs(middle - target)))
    return band, float(middle[band])


def tuning(parameters, band, code):
    """The model oscillator's frequency (Hz) in a band at a fine code, with the lines that the logic
    drives for that code: code // 8 segments and code % 8 single units."""
    if not 0 <= code < 128:
        raise FitError(f"fine code {code} lies outside 0 to 127")
    share = sum(parameters["segment_weight"][:code // 8]) + sum(parameters["unit_weight"][:code % 8])
    low, high = parameters["band_low_hz"][band], parameters["band_high_hz"][band]
    return low + (high - low) * share


def fine_lsb(parameters, band):
    """Mean fine LSB of a band (Hz), negative for a reversed bank."""
    return (parameters["band_high_hz"][band] - parameters["band_low_hz"][band]) / 127


# the whole characterisation

def characterise(folder, header, netlist, environment, oscillator=None, detector=None):
    """Characterise every block at the corner and write the model's parameter file.

    folder: a run folder of its own, with the oscillator, detector and timing runs in sub-folders.
    header, netlist: the corner's model header and the leaf cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
    environment: the environment for ngspice (SPICE_USERINIT_DIR and PDK_ROOT included).
    oscillator, detector: dco_bands.characterise's and tdc.characterise's results at the same
        corner, when the caller has them already. Each one left out is run here.

    Every deck uses trapezoidal integration with at most 16.7 ps a step, as the loop decks do. The
    oscillator and the TDC run side by side where a core is idle and cost about 6 and 1.3 CPU minutes
    at tt, and the timing deck about 2.
    Returns the model's parameters under their own names (as write_parameters takes them, with
    tdc_noise_s 0), written to folder/parameters.txt, and beside them "oscillator", "detector" and
    "timing", the three characterisations' own dictionaries. A reversed fine bank is fitted as it is:
    band_high_hz then lies below band_low_hz, and the model runs with it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    calls = [lambda: oscillator if oscillator is not None else
             characterise_oscillator(folder / "oscillator", header, netlist, environment),
             lambda: detector if detector is not None else
             characterise_detector(folder / "detector", header, netlist, environment)]
    oscillator, detector = runs.side_by_side(calls)
    timing = divider_timing(folder / "timing", header, netlist, environment,
                            swing=oscillator.get("swing_v", DEFAULT_SWING))
    parameters = assemble(oscillator, detector, timing)
    write_parameters(folder / "parameters.txt", parameters,
                     [f"fitted at corner {environment.get('SIGNOFF_CORNER', 'unnamed')} from schematic benches"])
    return dict(parameters, oscillator=oscillator, detector=detector, timing=timing)

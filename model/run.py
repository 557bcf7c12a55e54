"""The real-number model around the real logic in Icarus: build, run and read its log."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

TOP = "stave_pll_model"
PROGRAM = "stave_pll_model.vvp"
LOG_COLUMNS = ["cycle", "reference_s", "feedback_s", "count", "integrator_lsb", "fine_code", "coarse", "state", "lock",
               "lock_gain", "flags", "dither_lsb", "dco_hz"]
# the flags column holds STATUS bits 7 to 4: acquire_fail, cal_fail, no_band and loss_of_lock
FLAG_LOSS_OF_LOCK, FLAG_NO_BAND, FLAG_CAL_FAIL, FLAG_ACQUIRE_FAIL = 1, 2, 4, 8
STIMULUS_NAMES = ["cycles", "reference_hz", "start_phase_s", "phase_step_s", "phase_step_cycle", "frequency_step_ppm",
                  "frequency_step_cycle", "modulation_s", "modulation_hz", "noise_s", "seed", "edges_from",
                  "edge_offset_s"]
INTEGER_STIMULUS = {"cycles", "phase_step_cycle", "frequency_step_cycle", "seed", "edges_from"}
# the model's table of per-edge offsets
OFFSET_EDGES = 8192


class ModelError(MeasureError):
    pass


def sources():
    """The logic and the real-number models that make up the model's Icarus build."""
    found = [ROOT / "rtl/stave_ctrl.sv", *sorted((ROOT / "model").glob("*.sv"))]
    if not (ROOT / "model" / f"{TOP}.sv").is_file():
        raise ModelError(f"model/{TOP}.sv is missing")
    return found


def build(folder):
    """Compile the model and the logic into folder with iverilog and return the program's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / PROGRAM
    files = sources()
    program.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", TOP, *map(str, files)],
                          cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        program.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed to build the model; see {folder / 'iverilog.log'}")
    return program


def write_writes(path, writes):
    """Register writes as the logic's loader reads them: `cycle address data` in hex, cycles rising."""
    lines = []
    last = -1
    for cycle, address, data in writes:
        if not (0 <= address < 16 and 0 <= data < 256 and cycle >= 3):
            raise ModelError(f"register write {cycle, address, data} is out of range")
        if cycle <= last:
            raise ModelError("register writes must come one a cycle, in rising cycle order")
        last = cycle
        lines.append(f"{cycle:04x} {address:x} {data:02x}")
    Path(path).write_text("\n".join(lines) + ("\n" if lines else ""))


def preset_writes(band, fine, norm, lock_count=16, lock_gain=64, first=3):
    """Register writes that start the loop as the transistor decks do: LOCK_COUNT, LOCK_GAIN (64 is
    1.0), BAND, the fine word (7 integer and 8 fractional bits), NORM (64 is 1.0) and last CTRL with
    enable and preset only, so auto relock and adaptation are off. The logic enters TRACK at the
    edge that takes CTRL, cycle first + 6."""
    word = int(round(fine * 256))
    if not (0 <= word < 128 * 256 and 0 <= band < 128 and 0 < norm < 256 and 0 < lock_count < 256
            and 0 < lock_gain < 256):
        raise ModelError(f"preset band {band}, fine {fine}, NORM {norm}, LOCK_COUNT {lock_count} or "
                         f"LOCK_GAIN {lock_gain} is out of its register's range")
    return [(first, 4, lock_count), (first + 1, 12, lock_gain), (first + 2, 6, band), (first + 3, 7, word >> 8),
            (first + 4, 8, word & 0xff), (first + 5, 9, norm), (first + 6, 0, 0x11)]


def write_stimulus(path, stimulus):
    """The stimulus file of `name value` lines. The model takes 0 (40e6 for reference_hz) for names left out.
    edge_offset_s maps rising edge numbers of the reference source, counted from 1, to the time in
    seconds by which each of those edges moves, and is written as one `edge_offset_s[n] value` line an edge."""
    lines = []
    for name, value in stimulus.items():
        if name not in STIMULUS_NAMES:
            raise ModelError(f"unknown stimulus {name}")
        if name == "edge_offset_s":
            lines.extend(offset_lines(value))
        elif name in INTEGER_STIMULUS:
            if float(value) != int(value) or int(value) < 0:
                raise ModelError(f"stimulus {name} must be a whole number, not {value}")
            lines.append(f"{name} {int(value)}")
        else:
            if not math.isfinite(float(value)):
                raise ModelError(f"stimulus {name} is not finite")
            lines.append(f"{name} {float(value):.12g}")
    if int(stimulus.get("cycles", 0)) < 1:
        raise ModelError("the stimulus must give a run length in cycles")
    Path(path).write_text("\n".join(lines) + "\n")


def offset_lines(offsets):
    try:
        items = sorted(dict(offsets).items())
    except (TypeError, ValueError):
        raise ModelError("edge_offset_s must map edge numbers to times") from None
    lines = []
    for edge, offset in items:
        if isinstance(edge, bool) or not isinstance(edge, (int, np.integer)) or not 1 <= edge <= OFFSET_EDGES:
            raise ModelError(f"edge_offset_s names edge {edge!r}, not one from 1 to {OFFSET_EDGES}")
        try:
            offset = float(offset)
        except (TypeError, ValueError):
            raise ModelError(f"the offset of edge {edge} is not a number") from None
        if not math.isfinite(offset):
            raise ModelError(f"the offset of edge {edge} is not finite")
        lines.append(f"edge_offset_s[{int(edge)}] {offset:.12g}")
    return lines


def read_log(path, cycles=None):
    """The model's per-cycle log as a dictionary of arrays named by its header line.

    feedback_s is nan in a cycle without a feedback edge, and every other value must be finite."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model log {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise ModelError(f"{path.name} is empty")
    names = lines[0].split()
    if sorted(names) != sorted(LOG_COLUMNS):
        raise ModelError(f"{path.name} has the columns {names}, not {LOG_COLUMNS}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ModelError(f"{path.name} line {number} has {len(words)} columns, the header {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path.name} line {number} is not numbers: {line[:60]!r}") from None
    if not rows:
        raise ModelError(f"{path.name} holds no cycles")
    data = np.array(rows)
    log = {name: data[:, index] for index, name in enumerate(names)}
    for name in names:
        if name != "feedback_s" and not np.all(np.isfinite(log[name])):
            raise ModelError(f"{path.name}: {name} holds a value that is not finite")
    if np.any(np.diff(log["cycle"]) != 1):
        raise ModelError(f"{path.name} skips or repeats a cycle")
    if cycles is not None and log["cycle"].size != cycles:
        raise ModelError(f"{path.name} holds {log['cycle'].size} cycles, the run {cycles}")
    return log


def read_edges(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no edge file {path}")
    try:
        edges = np.array([float(line) for line in path.read_text().split("\n") if line.strip()])
    except ValueError:
        raise ModelError(f"{path.name} holds a line that is not a time") from None
    if edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ModelError(f"{path.name} does not hold rising edge times in order")
    return edges


def simulate(folder, parameters, writes, stimulus, edges=False, program=None):
    """Run the real-number model around the real logic and return its log as per-cycle arrays.

    folder: the run's own folder, where the parameter, register, stimulus and log files are written.
    parameters: the dictionary from fit.characterise (or fit.read_parameters), or a parameter file.
    writes: register writes as (cycle, address, data) tuples, cycle 3 or later and rising, one a cycle,
        taken at rising clk edge `cycle` (rst_n is released at edge 2), or a writes.hex file in that format.
        The transistor decks' settings are preset on, LOCK_COUNT 16, LOCK_GAIN 64 and adaptation off.
    stimulus: a dictionary of the model's stimulus names (cycles is required; others default to 0 and
        reference_hz to 40e6); an unknown name is an error.
    edges: also ask for the clk600 rising edges from cycle stimulus["edges_from"] on.
    program: a build from build(); by default the model is built in folder.

    Returns a dictionary of numpy arrays, one entry a reference cycle, named as the log's columns:
    cycle, reference_s and feedback_s (edge times at the TDC's inputs, s; feedback_s nan without a
    feedback edge), count, integrator_lsb, fine_code, coarse, state, lock, lock_gain, flags, dither_lsb (the
    dither that the logic adds to the fine word) and dco_hz (the oscillator frequency averaged over the cycle). With edges there is also "edges600" (s)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = Path(program).resolve() if program else build(folder)
    if isinstance(parameters, (str, Path)):
        parameters = fit.read_parameters(parameters)
    fit.write_parameters(folder / "parameters.txt", parameters)
    if isinstance(writes, (str, Path)):
        text = Path(writes).read_text()
        if text.strip() and not re.fullmatch(r"(\s*[0-9a-fA-F]+\s+[0-9a-fA-F]+\s+[0-9a-fA-F]+\s*\n?)+", text):
            raise ModelError(f"{writes} is not a register file of `cycle address data` lines")
        (folder / "writes.hex").write_text(text)
    else:
        write_writes(folder / "writes.hex", writes)
    stimulus = dict(stimulus)
    if edges:
        stimulus.setdefault("edges_from", 0)
    write_stimulus(folder / "stimulus.txt", stimulus)
    arguments = ["vvp", "-n", str(program), "+parameters=parameters.txt", "+writes=writes.hex",
                 "+stimulus=stimulus.txt", "+log=model.log"]
    if edges:
        arguments.append("+edges600=edges600.txt")
    (folder / "model.log").unlink(missing_ok=True)
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "vvp.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|\$fatal|\bfatal:", output):
        raise ModelError(f"the model run failed in {folder}; see vvp.log")
    log = read_log(folder / "model.log", int(stimulus["cycles"]))
    if edges:
        log["edges600"] = read_edges(folder / "edges600.txt")
    return log

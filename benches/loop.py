"""The whole loop on transistors: free-running passes for the preset fine code, then the run from a phase error to lock."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import measure  # noqa: E402
import tdc as tdc_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["stave_bias", "stave_coil", "stave_dco_core", "stave_coarse_bank", "stave_fine_bank", "stave_dco_buffer",
          "stave_div2", "stave_div3", "stave_div5", "stave_tdc", "stave_outbuf"]
ASSEMBLIES = ["circuits/stave_dco.sp", "circuits/stave_pll.sp", "benches/serializer_load.sp"]
MODELS = {"dco": "benches/behavioural_dco.sp", "dividers": "benches/behavioural_dividers.sp"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS_LIMIT = 430

REFERENCE_HZ = 40e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 30 * REFERENCE_HZ
STEP_LIMIT = 1 / (50 * TARGET_HZ)
EDGE = 50e-12
REFERENCE_START = 15e-9

# registers
CTRL = 0
LOCK_COUNT = 4
BAND = 6
FINE_HI = 7
FINE_LO = 8
NORM = 9
LOCK_GAIN = 12
LOCK_COUNT_VALUE = 16
LOCK_GAIN_VALUE = 64
NORM_UNITY = 64

# the logic's nominal gains hold for this TDC step and fine LSB, so NORM scales from them
NOMINAL_STEP = 10e-12
NOMINAL_LSB = 70e3

# clk edges of the run, counted from the one that vddd's ramp makes: the preset takes the fine
# code at SWITCH_EDGE, and the loop acts from the edge after RUN_EDGE. The reference edges move
# from the one that RUN_EDGE samples, a cycle before the loop acts, because the detector's front end
# pairs that first moved edge with a feedback edge of the free-running phase.
# After the tank starts, the deck's oscillator settles with a time constant of about 110 ns at slow,
# so the preset waits until edge 21, 0.5 us in.
SWITCH_EDGE = 21
RUN_EDGE = 22
# A pass runs to 530 ns so that every phase of the /5 gives three feedback edges after 445 ns, and
# it measures the last three.
FREE_STOP = 530e-9
FREE_SETTLE = 445e-9
FREE_EDGES = 3
PROBE_SPAN = 8
PROBE_GAP = 3
# A pass whose frequency over the later half of its whole reference cycles after DRIFT_FROM differs
# from that over the earlier half by more than DRIFT_LIMIT fine codes is still settling, and its
# frequency would set the preset that far off. Halves of four cycles keep an edge's interpolation
# error of about 1 ps at the step limit to about 0.2 LSB, where two single cycles read up to 1.4 LSB.
DRIFT_FROM = 300e-9
DRIFT_LIMIT = 1.0
HELD_CYCLES = 24
# The feedback edge starts 25 ps early. The deck runs until the model under the same settings is
# judged locked, and LOCK_MARGIN cycles more, at most LOCK_CYCLES_CAP cycles after the release, which
# the CPU budget sets. At fast the early start can leave the loop at code 4 for about 30 cycles with
# the flag up, while the integrator creeps, so the model there locks after about 80 cycles. The
# start 25 ps late is the settle bench's: the integrator's overshoot then bleeds off at an error of
# one half step for about 80 cycles, 3.3 us and 51 CPU minutes a corner here.
PHASE_ERROR = -25e-12
MODEL_CYCLES = 200
LOCK_MARGIN = 15
LOCK_CYCLES_CAP = 100
SHIFT_RANGE = (-10e-9, 15e-9)
# the agreement: the table's first row that the loop acts on, and the phase step's response window
ACTED_ROW = 2
PHASE_CYCLES = 40


def ctrl(enable=False, freeze=False, preset=False):
    return int(enable) | int(freeze) << 3 | int(preset) << 4


def split_fine(fine):
    """FINE_HI and FINE_LO for a fine word, rounded to 1/256 LSB."""
    integer = int(np.floor(fine))
    fraction = int(round((fine - integer) * 256))
    if fraction == 256:
        integer, fraction = integer + 1, 0
    if not 0 <= integer <= 127:
        raise MeasureError(f"the fine word {fine:g} is outside the bank")
    return integer, fraction


def preset_writes(band, fine, norm, frozen=True):
    """The preset, written at time zero by the register loader: lock count, lock gain with adaptation
    off, band, fine word and NORM, then CTRL with preset on and auto relock off."""
    integer, fraction = split_fine(fine)
    return [(0, LOCK_COUNT, LOCK_COUNT_VALUE), (0, LOCK_GAIN, LOCK_GAIN_VALUE), (0, BAND, band), (0, FINE_HI, integer),
            (0, FINE_LO, fraction), (0, NORM, norm), (0, CTRL, ctrl(enable=True, freeze=frozen, preset=True))]


def switch_writes(fine):
    """The preset fine word taken at SWITCH_EDGE, and the loop released at RUN_EDGE."""
    integer, fraction = split_fine(fine)
    return [(SWITCH_EDGE - 1, FINE_LO, fraction), (SWITCH_EDGE, FINE_HI, integer),
            (RUN_EDGE, CTRL, ctrl(enable=True, preset=True))]


def write_register_file(folder, writes):
    cycles = [cycle for cycle, _, _ in writes]
    later = [cycle for cycle in cycles if cycle]
    if cycles != sorted(cycles) or len(later) != len(set(later)) or any(cycle == 1 for cycle in later):
        raise MeasureError("register writes must be at cycle 0, or one a cycle from cycle 2, in order")
    lines = [f"{cycle:04x} {address:x} {data:02x}" for cycle, address, data in writes]
    (folder / "writes.hex").write_text("\n".join(lines) + "\n")


def norm_register(step, lsb):
    norm = int(round(64 * step / NOMINAL_STEP * NOMINAL_LSB / lsb))
    if not 16 <= norm <= 255:
        raise MeasureError(f"the normalisation factor {norm / 64:.2f} is out of the register's useful range")
    return norm


def reference_edges(count, shift_from=None, shift=0.0):
    """Rising-edge times of the reference source; edges from shift_from on move by shift."""
    rising = np.arange(count) * PERIOD + REFERENCE_START
    if shift_from is not None:
        rising[shift_from:] += shift
    return rising


def clk_edge_time(edge, rising):
    """Nominal time of a clk rising edge: edge 1 comes with vddd's ramp, edge k >= 2 with the
    falling edge of reference edge k - 2."""
    return rising[edge - 2] + PERIOD / 2


def reference_source(rising, vdd):
    points = [(0.0, 0.0)]
    for start in rising:
        for at, level in ((start, 0.0), (start + EDGE, vdd), (start + PERIOD / 2, vdd),
                          (start + PERIOD / 2 + EDGE, 0.0)):
            points.append((at, level))
    text = " ".join(f"{at:.15g} {level:g}" for at, level in points)
    return f"vreference reference_source 0 pwl({text})"


class Deck:
    """The whole transistor deck at one corner: models, cells and the logic's Icarus build."""

    sources = [ROOT / "rtl/stave_ctrl.sv", ROOT / "benches/stave_ctrl_cosim.sv"]

    def __init__(self, folder, corner, models=()):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.models = list(models)
        if unknown := [name for name in self.models if name not in MODELS]:
            raise MeasureError(f"no behavioural model for {unknown}")
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or corners.corner(corner)["vdd"])
        self.header, self.netlist, self.environment = corners.cells(corner, self.folder, LEAVES)
        self.vvp = self.folder / "stave_ctrl.vvp"
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        built = subprocess.run(["iverilog", "-g2012", "-o", str(self.vvp), "-s", "stave_ctrl_cosim",
                                *map(str, self.sources)], capture_output=True, text=True)
        if built.returncode != 0:
            raise MeasureError(f"the logic did not build for d_cosim:\n{built.stderr}")
        self.cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started

    def mos_count(self):
        """The deck's MOS count, which may not pass MOS_LIMIT."""
        flattened = self.folder / "flattened.spice"
        paths = [*(ROOT / MODELS[name] for name in self.models), self.netlist, *(ROOT / path for path in ASSEMBLIES),
                 Path(os.environ["PDK_ROOT"]) / KIT_CELLS]
        flattened.write_text("\n".join(joined_lines(path) for path in paths))
        transistors = mos_count([flattened])
        if transistors > MOS_LIMIT:
            raise MeasureError(f"the deck holds {transistors} MOS, over its {MOS_LIMIT}")
        return transistors

    def run(self, name, writes, rising, stop):
        """Simulate one pass in its own folder; returns its waves and the logic's log."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        write_register_file(folder, writes)
        pdk = Path(os.environ["PDK_ROOT"])
        lines = [f'.include "{self.header}"', *(f'.include "{ROOT / MODELS[model]}"' for model in self.models),
                 f'.include "{self.netlist}"', f'.include "{pdk / KIT_CELLS}"',
                 *(f'.include "{ROOT / path}"' for path in ASSEMBLIES),
                 reference_source(rising, self.vdd),
                 f'.model logic d_cosim simulation="ivlng" sim_args=["{self.vvp}"] delay=10p',
                 f".tran {STEP_LIMIT:.4g} {stop:.6g} 0 {STEP_LIMIT:.4g}"]
        (folder / "run.spice").write_text("\n".join(lines) + "\n")
        shutil.copy(ROOT / "benches/loop.sp", folder / "loop.sp")
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, env=self.environment, capture_output=True,
                              text=True)
        self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        if measure.ngspice_failed(done.returncode, log):
            raise MeasureError(f"ngspice failed in {folder}; see ngspice.log")
        waves = measure.read_wrdata(folder / "waves.txt")
        if waves["time"][-1] < stop - STEP_LIMIT:
            raise MeasureError(f"the pass in {folder} stopped at {waves['time'][-1]:g} s, not {stop:g} s")
        logic = measure.read_table(folder / "logic.log", LOG_COLUMNS)
        return Pass(folder, waves, logic, self.vdd, rising)


LOG_COLUMNS = ["cycle", "time_s", "count", "integrator_lsb", "word_lsb", "fine_code", "state", "lock", "lock_gain"]


class Pass:
    """Edge times of one pass: the reference source and its edge at the TDC, feedback, clk and the oscillator."""

    def __init__(self, folder, waves, logic, vdd, rising):
        self.folder, self.waves, self.logic, self.vdd, self.rising = folder, waves, logic, vdd, rising
        time = waves["time"]
        self.time = time
        self.reference = measure.crossings(time, waves["v(xpll.ref)"], vdd / 2)
        self.feedback = measure.crossings(time, waves["v(xpll.fb40)"], vdd / 2)
        self.clock = measure.crossings(time, waves["v(clk)"], vdd / 2)
        self.oscillator = measure.crossings(time, waves["v(xpll.dco_out)"], vdd / 2)

    def clk_edge(self, edge):
        """The time of clk edge number edge as the logic counted it, the first being vddd's ramp."""
        if not 1 <= edge <= self.clock.size or self.clock[0] > REFERENCE_START:
            raise MeasureError(f"the run has no clk edge {edge}, or no edge with vddd's ramp")
        logged = self.logic["time_s"][self.logic["cycle"] == edge]
        if logged.size and abs(logged[0] - self.clock[edge - 1]) > 0.1e-9:
            raise MeasureError(f"clk edge {edge} is at {self.clock[edge - 1]:g} s, the logic logged {logged[0]:g} s")
        return float(self.clock[edge - 1])

    def reference_delay(self, edges):
        """From the reference source's edge to the reference's edge at the TDC, over the given source edges."""
        delays = []
        for start in edges:
            later = self.reference[(self.reference > start) & (self.reference < start + PERIOD / 4)]
            if later.size != 1:
                raise MeasureError(f"no single reference edge at the TDC after the source edge at {start:g} s")
            delays.append(later[0] - start)
        return float(np.mean(delays))

    def detector_supply(self, start):
        """The level of the TDC's filtered supply branch just before its conversions from start on."""
        edges = self.reference[self.reference > start]
        return tdc_bench.branch_level(self.time, self.waves["v(xpll.vdd_filtered)"], edges)

    def launches(self, edges):
        """The oscillator edge that each given feedback edge follows. Successive feedback edges must
        follow oscillator edges 30 cycles apart."""
        index = np.searchsorted(self.oscillator, edges) - 1
        if np.any(index < 0) or np.any(np.diff(index) != 30):
            raise MeasureError(f"the feedback edges in {self.folder} follow oscillator edges {index.tolist()}, "
                               "not 30 apart")
        return self.oscillator[index]

    def frequency(self, start, stop):
        edges = self.oscillator[(self.oscillator > start) & (self.oscillator < stop)]
        half = edges.size // 2
        return measure.frequency(edges), measure.frequency(edges[half:]) - measure.frequency(edges[:half])

    def cycles(self, first_source_edge, frequency=True):
        """One row a reference cycle from the given source edge on: the reference edge at the TDC, the
        feedback lag behind it, the count and the logic's words from the clk edge that sampled it, and
        with frequency the oscillator frequency averaged from that clk edge to the next, as the model
        logs it, which drops the last row. Rows stop where the run ends."""
        rows = {name: [] for name in ["reference_s", "lag_s", "clock_s", *LOG_COLUMNS[2:]]}
        for start in self.rising[first_source_edge:]:
            edge = self.reference[(self.reference > start) & (self.reference < start + PERIOD / 4)]
            clock = self.clock[(self.clock > start) & (self.clock < start + PERIOD)]
            line = np.nonzero((self.logic["time_s"] > start) & (self.logic["time_s"] < start + PERIOD))[0]
            if edge.size != 1 or clock.size != 1 or line.size != 1:
                break
            lags = self.feedback - edge[0]
            nearest = lags[np.argmin(np.abs(lags))] if lags.size else np.nan
            rows["reference_s"].append(edge[0])
            rows["lag_s"].append(nearest if abs(nearest) < PERIOD / 2 else np.nan)
            rows["clock_s"].append(clock[0])
            for name in LOG_COLUMNS[2:]:
                rows[name].append(self.logic[name][line[0]])
        table = {name: np.array(values) for name, values in rows.items()}
        if table["clock_s"].size < 3:
            raise MeasureError("the run holds fewer than three whole reference cycles")
        if not frequency:
            return table
        for name in LOG_COLUMNS[2:]:
            table[name] = table[name][:-1]
        table["dco_hz"] = measure.cycle_frequency(self.oscillator, table["clock_s"])
        for name in ("reference_s", "lag_s", "clock_s"):
            table[name] = table[name][:-1]
        return table


def mos_count(paths):
    """Transistors in the deck's hierarchy, one for each instance whatever its m."""
    definitions = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                # ngspice keeps a subcircuit's first definition, and so does the count
                current = [] if words[1].lower() in definitions else definitions.setdefault(words[1].lower(), [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                current.append([word.lower() for word in words])

    # continuation lines hold ports, so the model is the last word that names a definition or a device
    def count(name):
        total = 0
        for words in definitions.get(name, []):
            called = [word for word in words if word in definitions or word.startswith("sg13_lv_")]
            if not called:
                continue
            total += 1 if called[-1].startswith("sg13_lv_") else count(called[-1])
        return total
    return count("stave_pll") + count("stave_serializer_load") * 2


def joined_lines(path):
    text = Path(path).read_text()
    return re.sub(r"\n\+", " ", text)


# characterisation at the corner

def characterise(deck):
    """Every block at the deck's corner through the model's fit: the oscillator's bands, the TDC's
    thresholds and the fixed delays, with the model's parameters. Returns the parameters, whose
    "detector" and "oscillator" entries hold the TDC's and the oscillator's own results."""
    sys.path.insert(0, str(ROOT / "model"))
    import fit
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    parameters = fit.characterise(deck.folder / "characterise", deck.header, deck.netlist, deck.environment)
    deck.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return parameters


def oscillator_estimate(parameters):
    """The band for 1.2 GHz, the fine code expected there and the band's mean fine LSB, from the
    oscillator's characterisation in the model's parameters."""
    low, high = parameters["band_low_hz"], parameters["band_high_hz"]
    band, fine = choose_band(low, high)
    return band, fine, (high[band] - low[band]) / 127


def choose_band(low, high, target=TARGET_HZ):
    """The band whose fine range holds the target nearest its middle, and the fine code there."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or low.size == 0:
        raise MeasureError("the band table is empty or uneven")
    span = high - low
    if np.any(span == 0):
        raise MeasureError("a band has no fine span")
    code = 127 * (target - low) / span
    inside = np.nonzero((code >= 0) & (code <= 127))[0]
    if inside.size == 0:
        raise MeasureError(f"no band reaches {target / 1e9:g} GHz")
    best = inside[np.argmin(np.abs(code[inside] - 63.5))]
    return int(best), float(code[best])


# free-running passes and the preset

def halves_drift(launches):
    """The frequency over the later half of the whole reference cycles between the given launching
    oscillator edges less that over the earlier half, in Hz."""
    launches = np.asarray(launches, float)
    half = (launches.size - 1) // 2
    if half < 2:
        raise MeasureError(f"the drift needs at least five feedback edges after {DRIFT_FROM:g} s, got {launches.size}")
    if not np.all(np.diff(launches) > 0):
        raise MeasureError("the launching edges are not in order")
    return 30 * half / (launches[-1] - launches[-1 - half]) - 30 * half / (launches[half] - launches[0])


def free_passes(deck, band, fine, lsb_estimate):
    """Two short passes, frozen from time zero: the first at the code that the oscillator's
    characterisation expects, the second at the code that the first pass and the characterisation's
    fine LSB point to, at least PROBE_GAP codes away, so that the preset lies within about a code of
    the second pass and the slope between them serves for the rest. The frequency of each comes from
    its feedback edges, whole reference cycles apart, because the detector's and the logic's activity
    move the oscillator within each cycle. The run repeats the second pass up to its switch."""
    rising = reference_edges(int(FREE_STOP / PERIOD) + 2)
    passes, frequencies, drifts, codes = [], [], [], []

    def free_pass(name, code):
        free = deck.run(name, preset_writes(band, code, NORM_UNITY), rising, FREE_STOP)
        edges = free.feedback[free.feedback > FREE_SETTLE][-FREE_EDGES:]
        if edges.size < FREE_EDGES:
            raise MeasureError(f"the pass {name} gave {edges.size} feedback edges after {FREE_SETTLE:g} s")
        # The dividers' delay still settles with the filtered branch after power-up, by 3 ps between the
        # first two cycles, so the periods are taken between the oscillator edges that launch them.
        periods = np.diff(free.launches(edges))
        passes.append(free)
        codes.append(code)
        frequencies.append(30 / periods.mean())
        drifts.append(halves_drift(free.launches(free.feedback[free.feedback > DRIFT_FROM])))

    free_pass("free_a", int(np.clip(round(fine), 0, 127)))
    if not lsb_estimate > 0:
        raise MeasureError(f"the oscillator's characterisation gives a fine LSB of {lsb_estimate:g} Hz")
    second = codes[0] + round((TARGET_HZ - frequencies[0]) / lsb_estimate)
    if abs(second - codes[0]) < PROBE_GAP:
        second = codes[0] + (PROBE_GAP if second >= codes[0] else -PROBE_GAP)
    free_pass("free_b", int(np.clip(second, 0, 127)))
    if codes[1] == codes[0]:
        raise MeasureError(f"both passes fell on fine code {codes[0]}, at the end of the bank")
    lsb = (frequencies[1] - frequencies[0]) / (codes[1] - codes[0])
    if not lsb > 0:
        raise MeasureError(f"the fine bank moved the frequency by {lsb:g} Hz a code, not upwards")
    drift = max(abs(drift) for drift in drifts) / lsb
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"the free-running oscillator drifted by {drift:.2f} fine codes within a pass, "
                           f"so the pass sets no preset")
    preset = codes[1] + (TARGET_HZ - frequencies[1]) / lsb
    return {"pass": passes[1], "codes": tuple(codes), "frequencies": frequencies, "lsb": lsb, "preset": preset,
            "drift": drift, "rising": rising, "start": (codes[1], frequencies[1]),
            "writes": preset_writes(band, codes[1], NORM_UNITY)}


def aim(free, lag):
    """The first moved source edge, the one that clk edge RUN_EDGE samples, and the shift of the
    reference's source edges from it on that puts the given feedback lag at the TDC's inputs, from
    the first pass's feedback edges and the preset frequency that the switch at SWITCH_EDGE brings."""
    run = free["pass"]
    code, f_start = free["start"]
    f_preset = f_start + free["lsb"] * (free["preset"] - code)
    switch = run.clk_edge(SWITCH_EDGE)
    last = run.feedback[run.feedback < switch][-1]
    following = switch + (last + 30 / f_start - switch) * f_start / f_preset
    delay = run.reference_delay(free["rising"][1:SWITCH_EDGE - 1])
    first = RUN_EDGE - 2
    feedback = following + 30 / f_preset * np.arange(4)
    shifts = feedback - lag - delay - free["rising"][first]
    inside = shifts[(shifts >= SHIFT_RANGE[0]) & (shifts < SHIFT_RANGE[1])]
    if inside.size == 0:
        raise MeasureError("no feedback edge falls where the reference can be moved to")
    return first, float(inside[0])


def same_prefix(free, run, until):
    """The run repeats the first free pass up to the switch, which the aim relies on."""
    early = free.feedback[free.feedback < until]
    later = run.feedback[run.feedback < until]
    if early.size != later.size or early.size == 0 or np.max(np.abs(early - later)) > 0.2e-12:
        raise MeasureError("the run does not repeat the free-running pass before the switch")


def run_from_preset(deck, name, free, norm, rising, stop=None):
    """The run repeats the first pass's writes, with the loop's NORM in the preset, which does not
    move the oscillator while the loop is frozen, then takes the preset fine word and runs."""
    writes = [(cycle, address, norm if (cycle, address) == (0, NORM) else data)
              for cycle, address, data in free["writes"]] + switch_writes(free["preset"])
    run = deck.run(name, writes, rising, stop or rising[-1] + 0.6 * PERIOD)
    same_prefix(free["pass"], run, free["pass"].clk_edge(SWITCH_EDGE))
    return run


def power(run, start, stop):
    waves = run.waves
    supply = np.full_like(run.time, run.vdd)
    pairs = [(supply, -waves["i(vanalog)"]), (supply, -waves["i(vdigital)"])]
    return measure.average_power(run.time, pairs, start, stop)


def model_response(folder, parameters, band, codes, norm, lag, cycles, settle=0, ppm=0.0, offsets=None):
    """The model run under the deck's settings: the band and NORM preset with the loop frozen at the
    fine word where the model's own oscillator runs at 1.2 GHz, found as the deck finds its own, from
    the frequencies at the two probe codes; the reference moved to the given feedback lag at the
    edge that the release samples, so that the loop acts from the next; and with ppm a reference
    frequency step settle cycles after that. offsets, indexed as the deck's table, move the reference
    edge of each row from row 1 on by that time on top of the phase and frequency steps, as the deck's
    own edges move, and the lag is then met at row 2 with its offset. Returns the model's per-cycle
    log from the cycle before the moved edge on, so that index 0 matches the deck's table, and the
    model's preset."""
    moves = edge_offsets(offsets, cycles)
    sys.path.insert(0, str(ROOT / "model"))
    import run as model
    program = model.build(folder / "model")

    def writes(fine):
        frozen = model.preset_writes(band, fine, norm)
        entered = frozen[-1][0]
        frozen[-1] = (entered, CTRL, ctrl(enable=True, freeze=True, preset=True))
        release = entered + RUN_EDGE - SWITCH_EDGE + 2
        return frozen + [(release, CTRL, ctrl(enable=True, preset=True))], entered, release

    # the model's own free-running frequencies at the deck's probe codes
    frequencies = []
    for code in codes:
        sequence, entered, release = writes(code)
        probe = model.simulate(folder / "model" / f"free_{code}", parameters, sequence[:-1], {"cycles": release + 2},
                               program=program)
        frequencies.append(float(np.mean(probe["dco_hz"][entered + 1:release + 1])))
    slope = (frequencies[1] - frequencies[0]) / (codes[1] - codes[0])
    if not slope > 0:
        raise MeasureError(f"the model's fine bank moves its frequency by {slope:g} Hz a code, not upwards")
    preset = codes[0] + (TARGET_HZ - frequencies[0]) / slope
    if not 1 <= preset <= 126:
        raise MeasureError(f"the model's band {band} cannot reach 1.2 GHz: its preset would be {preset:.1f}")

    sequence, entered, release = writes(preset)
    # log line n holds the conversion of reference edge n - 1 in the model's numbering of its steps;
    # the model logs no feedback edge that comes more than its time-out after the reference, so the
    # probes move the reference by whole nanoseconds until the moved line shows one
    moved = release - 1
    for trial in (0.0, 5e-9, 10e-9, 15e-9, 20e-9, -5e-9, -10e-9, -15e-9, -20e-9):
        probe = model.simulate(folder / "model" / "probe", parameters, sequence,
                               {"cycles": release + 2, "phase_step_s": trial, "phase_step_cycle": moved},
                               program=program)
        unmoved = probe["feedback_s"][release - 1] - probe["reference_s"][release - 1] + trial
        if np.isfinite(unmoved):
            break
    else:
        raise MeasureError("the model's frozen run shows no feedback edge near the reference")
    stimulus = {"cycles": release + cycles, "phase_step_s": unmoved - lag - moves[2], "phase_step_cycle": moved}
    # row i of the table is the model's source edge moved - 1 + i
    if np.any(moves):
        stimulus["edge_offset_s"] = {moved - 1 + row: offset for row, offset in enumerate(moves) if row and offset}
    if ppm:
        stimulus.update(frequency_step_ppm=ppm, frequency_step_cycle=moved + 1 + settle)
    log = model.simulate(folder / "model" / "run", parameters, sequence, stimulus, program=program)
    if abs(log["reference_s"][release - 1] - log["reference_s"][release - 2] - PERIOD) < 1e-15:
        raise MeasureError("the model's reference did not move at the line that its release samples")
    started = log["feedback_s"][release] - log["reference_s"][release]
    if not abs(started - lag) <= 1e-12:
        raise MeasureError(f"the model started from a lag of {started * 1e12:.2f} ps, not {lag * 1e12:.2f} ps")
    table = {name: values[release - 2:] for name, values in log.items()}
    table["lag_s"] = table["feedback_s"] - table["reference_s"]
    return table, preset


def edge_offsets(offsets, cycles):
    """The reference offsets for the model's table rows, zeros where none are given. Row 0 keeps the
    free-running phase, so its offset must be zero, and the rows must cover the run."""
    if offsets is None:
        return np.zeros(cycles + 2)
    try:
        moves = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the reference offsets are not numbers") from None
    if moves.ndim != 1 or moves.size < 3 or not np.all(np.isfinite(moves)):
        raise MeasureError("the reference offsets must be finite, one a row of the table")
    if moves[0] != 0:
        raise MeasureError("the reference offset of row 0, the free-running phase, must be zero")
    if np.any(np.abs(moves) > PERIOD / 4):
        raise MeasureError("a reference offset passes a quarter of the reference period")
    return moves


def table_offsets(rising, first, rows):
    """The offsets of the source edges of a table's rows from a uniform grid at the reference period,
    anchored at the first moved edge, row i being source edge first - 1 + i; row 0 is zero."""
    rising = np.asarray(rising, float)
    if first < 1 or first - 1 + rows > rising.size:
        raise MeasureError(f"the source holds {rising.size} edges, too few for {rows} rows from edge {first - 1}")
    edges = rising[first - 1:first - 1 + rows]
    offsets = edges - rising[first] - (np.arange(rows) - 1) * PERIOD
    offsets[0] = 0.0
    return offsets


def first_locked(table, step):
    """The number of cycles after the release at which a run is first judged locked, from its
    per-cycle table whose index 2 is the first cycle that the loop acts on; None if never."""
    counts, lags, flags = table["count"][2:], table["lag_s"][2:], table["lock"][2:]
    for end in range(HELD_CYCLES, counts.size + 1):
        if measure.lock_judgement(flags[end - 1] > 0.5, counts[:end], lags[:end], step, HELD_CYCLES)["locked"]:
            return end
    return None


def loop_run(deck, parameters, error, name="lock"):
    """Free-running passes, the model under the same settings for the run's length, then the run
    from the preset with the given phase error at the first conversion that the loop acts on.
    Returns the run's per-cycle table and what led to it."""
    tdc = parameters["detector"]
    band, fine, lsb = oscillator_estimate(parameters)
    free = free_passes(deck, band, fine, lsb)
    found = {"band": band, "expected_fine": fine, "free": free, "tdc": tdc}
    if not 1 <= free["preset"] <= 126:
        found["reason"] = (f"band {band} runs at {free['frequencies'][1] / 1e9:.5f} GHz at fine code "
                           f"{free['codes'][1]}, so the preset fine code would be {free['preset']:.1f}")
        return found
    found["norm"] = norm_register(tdc["mean_step_s"], free["lsb"])

    # run length from the model
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        model, _ = model_response(deck.folder / "length", parameters, band, free["codes"], found["norm"],
                                  tdc["lock_point_s"] + error, MODEL_CYCLES)
    finally:
        deck.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    found["model_locked"] = first_locked(model, tdc["mean_step_s"])
    cycles = LOCK_CYCLES_CAP if found["model_locked"] is None else found["model_locked"] + LOCK_MARGIN
    found["cycles"] = min(cycles, LOCK_CYCLES_CAP)
    if cycles > LOCK_CYCLES_CAP:
        print(f"the model locks {found['model_locked']} cycles after the release; the run stops at the cap of "
              f"{LOCK_CYCLES_CAP} cycles", file=sys.stderr)

    first, shift = aim(free, tdc["lock_point_s"] + error)
    rising = reference_edges(first + found["cycles"] + 3, first, shift)
    run = run_from_preset(deck, name, free, found["norm"], rising)
    found.update(run=run, table=run.cycles(first - 1), first=first)
    return found


def report(found, figures):
    free = found["free"]
    tdc = found["tdc"]
    print(f"band = {found['band']}")
    print(f"free_running_code = {free['start'][0]}")
    print(f"free_running_ghz = {measure.fmt(free['start'][1] / 1e9)}")
    print(f"fine_lsb_khz = {measure.fmt(free['lsb'] / 1e3)}")
    if "drift" in free:
        print(f"free_running_drift_codes = {measure.fmt(free['drift'])}")
    print(f"preset_fine = {measure.fmt(free['preset'])}")
    if "norm" in found:
        print(f"norm = {measure.fmt(found['norm'] / 64)}")
    print(f"tdc_lock_point_ps = {measure.fmt(tdc['lock_point_s'] * 1e12)}")
    print(f"tdc_step_ps = {measure.fmt(tdc['mean_step_s'] * 1e12)}")
    print(f"tdc_hysteresis_ps = {measure.fmt(tdc['hysteresis_s'] * 1e12)}")
    for name, value in figures.items():
        print(f"{name} = {measure.fmt(value)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", default="", help="blocks to replace by their behavioural models: dco, dividers")
    arguments = corners.arguments(parser)
    deck = Deck(arguments.folder, arguments.corner, [name for name in arguments.models.split(",") if name])
    transistors = deck.mos_count()
    parameters = characterise(deck)
    found = loop_run(deck, parameters, PHASE_ERROR)
    if "run" not in found:
        # out of the fine bank's reach is a failure to lock, not a broken run
        print(found["reason"], file=sys.stderr)
        report(found, {"locked": 0, "mos_count": transistors, "cpu_minutes": deck.cpu / 60})
        return 0
    report(found, judge(deck, found))
    print(f"start_error_ps = {measure.fmt(PHASE_ERROR * 1e12)}")
    if found["model_locked"] is None:
        print(f"the model is not judged locked within {MODEL_CYCLES} cycles", file=sys.stderr)
    else:
        print(f"model_locked_cycles = {found['model_locked']}")
    print(f"run_cycles = {found['cycles']}")
    print("codes after the release: " + "".join(str(int(count)) for count in found["table"]["count"][2:]),
          file=sys.stderr)
    print(f"mos_count = {transistors}")
    # the transistor figures stand before the comparison, which fails the bench on its own if it cannot run
    try:
        for name, value in compare(deck, found, parameters).items():
            print(f"{name} = {measure.fmt(value)}")
    finally:
        print(f"cpu_minutes = {measure.fmt(deck.cpu / 60)}")
    return 0


def judge(deck, found):
    """The lock judgement and power in the held window."""
    table, tdc, run = found["table"], found["tdc"], found["run"]
    if table["lag_s"].size < HELD_CYCLES + 2:
        raise MeasureError(f"the run gave {table['lag_s'].size} cycles, fewer than the judgement needs")
    judged = measure.lock_judgement(table["lock"][-1] > 0.5, table["count"], table["lag_s"], tdc["mean_step_s"],
                                    HELD_CYCLES)
    locked_at = first_locked(table, tdc["mean_step_s"])
    held = table["reference_s"][-HELD_CYCLES:]
    final = float(np.mean(table["lag_s"][-HELD_CYCLES:]))
    np.savetxt(run.folder / "cycles.txt",
               np.column_stack([table[name] for name in TABLE_COLUMNS]), header=" ".join(TABLE_COLUMNS))
    return {"locked": judged["locked"], "power_mw": power(run, held[0], held[-1]) * 1e3,
            "lock_flag": judged["flag"], "codes_held": judged["codes_held"], "code_changes": judged["changes"],
            "edge_spread_ps": judged["spread"] * 1e12, "drift_ps": judged["drift"] * 1e12,
            "initial_error_ps": (table["lag_s"][2] - final) * 1e12,
            "codes_low": int(table["count"][-HELD_CYCLES:].min()),
            "codes_high": int(table["count"][-HELD_CYCLES:].max()),
            **({} if locked_at is None else {"locked_cycles": locked_at})}


def compare(deck, found, parameters):
    """The model under the same settings against the run, on the phase step's response from the first
    cycle that the loop acts on, with the run's own reference edges."""
    import agreement
    table = found["table"]
    offsets = table_offsets(found["run"].rising, found["first"], table["lag_s"].size)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        model, preset = model_response(deck.folder, parameters, found["band"], found["free"]["codes"], found["norm"],
                                       table["lag_s"][2], table["lag_s"].size - 1, offsets=offsets)
    finally:
        deck.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    compared = agreement.compare(table, model, parameters["tdc_threshold_s"], ACTED_ROW, ACTED_ROW, PHASE_CYCLES,
                                 "initial", offsets_s=offsets)
    return {"model_preset_fine": preset, **agreement.figures("phase_step", compared)}


TABLE_COLUMNS = ["reference_s", "lag_s", "clock_s", "count", "integrator_lsb", "word_lsb", "fine_code", "lock",
                 "lock_gain", "dco_hz"]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

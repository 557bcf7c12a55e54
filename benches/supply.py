"""Supply term of deterministic jitter: the clk600 edge displacement from reference-periodic supply current,
with the logic on a supply of its own."""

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
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
REFERENCE_HZ = 40e6
STEP = 1 / (200 * noise.TARGET_HZ)
HARMONICS = 7

# The reference's first rising edge comes once vddd has ramped. The logic's clk follows each falling
# edge through the reference buffer and the clock inverter, and the logic's first burst of current
# falls at the start, so that the window opens a whole reference cycle after the first of each source.
FIRST = 12.5e-9
CLOCK_DELAY = 0.1e-9
WINDOW = (25e-9, 75e-9)

# charge a reference cycle at 1.2 V, from the kit's typical Liberty: every flop's clock pin and
# internal energy (0.032 pJ) with its share of the clock tree, about 36 fC, and for every cell a
# toggle of about 17 fC (internal energy, two fanouts and wire; 21 fC for a flop's output) 0.1 times
# a cycle, the activity of control logic in which the band search and calibration stand idle
ACTIVITY = 0.1
FLOP_CLOCK = 36e-15
FLOP_TOGGLE = 21e-15
GATE_TOGGLE = 17e-15
FLOP_CHARGE = FLOP_CLOCK + ACTIVITY * FLOP_TOGGLE
GATE_CHARGE = ACTIVITY * GATE_TOGGLE
# the flops and clock tree draw within 0.3 ns of the clk edge, the gates over the next 2 ns
FLOP_SHAPE = (0.0, 0.1e-9, 0.3e-9)
GATE_SHAPE = (0.1e-9, 0.5e-9, 2.1e-9)

# A node that does not switch in a cycle holds its capacitance between the logic's rails through an
# on transistor, so the cells decouple their own supply by the capacitance of the nodes that stand
# still. It is placed as kit decap cells of the same capacitance (sg13g2_decap_8 is 35.5 fF at tt by AC).
DECAP_CELL = 35.5e-15
# one 75 um square of cap_cmim
DECOUPLING_UNIT = 8.44e-12
# each bank line runs about 100 um of Metal2 from the logic's output cell to the oscillator
LINE_WIRE = 20e-15
# the feedback edge lags the reference by about the detector's lock point at tt; the codes read are returned
FEEDBACK_LAG = 7e-12
# the supply term's share of deterministic jitter in the architecture's budgets
ALLOCATION_PS = 0.9
# the ground returns that supply.sp knows: none (an ideal node), one package that the logic shares
# with the IP, or a package for each, joined on the board
GROUNDS = {"ideal": 0, "shared": 1, "separate": 2}
# the kit's passive devices in stave_pll, and the nets that reach its ports
KIT_DEVICES = ("rppd", "cap_cmim")
PORT_SUPPLIES = ("vdda", "vddd", "vss")


def logic_cells(folder, environment):
    """Flops and other cells of rtl/stave_ctrl.sv mapped onto the kit's standard cells by Yosys."""
    if not shutil.which("yosys"):
        raise MeasureError("yosys is not installed, so the logic's gate count cannot be made")
    liberty = Path(environment.get("PDK_ROOT") or os.environ["PDK_ROOT"]) / LIBERTY
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"read_slang {ROOT / 'rtl/stave_ctrl.sv'}; synth -top stave_ctrl -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; tee -o {folder / 'cells.txt'} stat")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "cells.txt").is_file():
        raise MeasureError(f"yosys failed on the logic; see {folder / 'yosys.log'}")
    flops, gates = count_cells((folder / "cells.txt").read_text())
    return flops, gates, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def count_cells(statistics):
    """Flops and latches, and all other kit cells, in Yosys's statistics."""
    counts = re.findall(r"(?m)^\s*(\d+)\s+(?:\S+\s+)?(sg13g2_\w+)\s*$", statistics)
    if not counts:
        raise MeasureError("yosys's statistics name no kit cell")
    flops = sum(int(count) for count, cell in counts if re.match(r"sg13g2_(df|dl|sdf)", cell))
    return flops, sum(int(count) for count, _ in counts) - flops


def logic_capacitance(flops, gates):
    """Capacitance (F) between the logic's rails from its own nodes that do not switch in a cycle."""
    if flops < 0 or gates < 0 or flops + gates == 0:
        raise MeasureError(f"{flops} flops and {gates} gates make no logic")
    return (1 - ACTIVITY) * (gates * GATE_TOGGLE + flops * FLOP_TOGGLE) / 1.2


def logic_current(edges, flop_charge, gate_charge, supply="vdd_logic", ground="vss_logic"):
    """PWL current drawn by the logic from its supply: a triangle for the flops and one for the gates after each clk edge."""
    def triangle(time, shape, charge):
        start, peak, end = shape
        height = 2 * charge / (end - start)
        return np.interp(time, [start, peak, end], [0.0, height, 0.0], left=0.0, right=0.0)

    offsets = sorted(set(FLOP_SHAPE) | set(GATE_SHAPE))
    points = ["0 0"]
    for edge in edges:
        for offset in offsets:
            current = triangle(offset, FLOP_SHAPE, flop_charge) + triangle(offset, GATE_SHAPE, gate_charge)
            points.append(f"{edge + offset:.9e} {current:.6g}")
    return f"ilogic {supply} {ground} pwl({' '.join(points)})"


def bank_lines(coarse, fine, supply="vdd_logic", ground="vss_logic", levels=("vdd_logic", "vss_logic"), inputs=None):
    """The oscillator's instance with its bank lines, each held by a kit buffer between supply and ground behind its wire.

    Coarse bits, segments and units are set by the codes as the logic sets them, and a line's
    buffer takes its input from the first of levels when high and the second when low, the logic's
    rails, as a flop's output does. inputs maps a line to the node that drives its buffer instead.
    Lines of one kind with the same input share a node, driven by one buffer and one wire for each
    line in it.
    """
    if not (0 <= coarse <= 127 and 0 <= fine <= 127):
        raise MeasureError(f"codes out of range: coarse {coarse}, fine {fine}")
    inputs = inputs or {}
    kinds = {**{f"c{bit}": ("coarse", coarse >> bit & 1) for bit in range(7)},
             **{f"s{i}": ("segment", i < fine // 8) for i in range(15)},
             **{f"u{j}": ("unit", j < fine % 8) for j in range(7)}}
    unknown = set(inputs) - set(kinds)
    if unknown:
        raise MeasureError(f"no bank line named {sorted(unknown)}")
    nodes, groups = {}, {}
    for line, (kind, high) in kinds.items():
        if line in inputs:
            node, source = f"{kind}_switching_{inputs[line]}", inputs[line]
        else:
            node, source = (f"{kind}_high", levels[0]) if high else (f"{kind}_low", levels[1])
        nodes[line] = node
        groups.setdefault(node, [source, 0])[1] += 1
    ports = " ".join(nodes[line] for line in kinds)
    lines = [f"xdco vdda vddd vss vdda {ports} outp outn dco_out stave_dco"]
    for node, (source, count) in groups.items():
        lines += [f"xdriver_{node} {node} {source} {supply} {ground} sg13g2_buf_2 m={count}",
                  f"cwire_{node} {node} vss {count * LINE_WIRE:.4g}"]
    return lines


def reference_source(rising, vdd, node="reference_source", edge=50e-12):
    """A 40 MHz square wave with 50 ps edges that rises at the given times."""
    points = ["0 0"]
    for time in rising:
        fall = time + 0.5 / REFERENCE_HZ
        points += [f"{time:.9e} 0", f"{time + edge:.9e} {vdd:g}", f"{fall:.9e} {vdd:g}", f"{fall + edge:.9e} 0"]
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def assembly_lines():
    """The instance lines of stave_pll as lists of words, continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", (ROOT / "circuits/stave_pll.sp").read_text())
    body = text.partition(".subckt stave_pll")[2].partition(".ends")[0]
    return [line.split(";")[0].split() for line in body.split("\n") if line.strip()[:1] in ("x", "X")]


def cell_name(words):
    """The subcircuit that an instance line names, ahead of its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise MeasureError(f"no nodes and cell in the instance {' '.join(words)!r}")
    return names[-1]


def decoupling_lines():
    """The IP's decoupling capacitors from stave_pll, which the assemblies below it do not hold."""
    lines = [" ".join(words) for words in assembly_lines()
             if len(words) >= 4 and "cap_cmim" in words and {words[1], words[2]} <= set(PORT_SUPPLIES)]
    if not lines:
        raise MeasureError("stave_pll holds no decoupling capacitor between its supplies")
    return lines


def branch_lines(design=None):
    """stave_pll's kit resistors and capacitors on its internal supply nets, the filtered branch of vddd."""
    lines = [" ".join(words) for words in (design or assembly_lines())
             if cell_name(words) in KIT_DEVICES and not set(words[1:3]) <= set(PORT_SUPPLIES)]
    if not lines:
        raise MeasureError("stave_pll holds no filtered branch of its supplies")
    return lines


def supply_nets(design):
    """The nets of stave_pll that supply its blocks: its supply ports and the nets that its kit passives make."""
    nets = set(PORT_SUPPLIES)
    for words in design:
        if cell_name(words) in KIT_DEVICES:
            nets.update(word for word in words[1:] if "=" not in word and word != cell_name(words))
    return nets


def deck_instances(text):
    """The instance lines of a deck as lists of words, continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    return [line.split(";")[0].split() for line in text.split("\n") if line.strip()[:1] in ("x", "X")]


def wiring_mismatches(design, bench):
    """How the bench's instances differ from stave_pll's in their supplies, one text a difference.

    Every instance of stave_pll must appear in the bench under its own name. A block must have
    stave_pll's supply net at each port where stave_pll has one, and a kit resistor or capacitor
    must be the same line. Ports that carry signals are the bench's own business.
    """
    nets = supply_nets(design)
    found = {words[0].lower(): words for words in bench}
    mismatches = []
    for words in design:
        name, cell = words[0].lower(), cell_name(words)
        other = found.get(name)
        if other is None:
            mismatches.append(f"{name} ({cell}) is missing")
        elif cell_name(other) != cell:
            mismatches.append(f"{name} is {cell_name(other)}, not {cell}")
        elif cell in KIT_DEVICES:
            if [word.lower() for word in other] != [word.lower() for word in words]:
                mismatches.append(f"{name} is {' '.join(other)!r}, not {' '.join(words)!r}")
        else:
            for port, net in enumerate(words[1:-1], 1):
                if net in nets and (port >= len(other) - 1 or other[port] != net):
                    mismatches.append(f"{name} has {other[port] if port < len(other) - 1 else 'nothing'} "
                                      f"at port {port}, not {net}")
    return mismatches


def branch_levels(time, supply, branch, ground, start, stop):
    """Mean drop (V) from supply to the branch, and the branch's peak to peak (V) against ground, from start to stop."""
    time = np.asarray(time, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples of the branch from {start:g} s to {stop:g} s")
    supply, branch, ground = (np.asarray(values, float)[inside] for values in (supply, branch, ground))
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(branch)) and np.all(np.isfinite(ground))):
        raise MeasureError("the branch's voltages are not finite")
    return float(np.mean(supply - branch)), float(np.ptp(branch - ground))


def divider_clock():
    """The /2 output that clocks the /3 in stave_pll."""
    found = [words[1] for words in assembly_lines() if words[-1] == "stave_div3"]
    if len(found) != 1 or found[0] not in ("q600", "q600_b"):
        raise MeasureError(f"stave_pll clocks its /3 from {found or 'nothing'}, not one output of the /2")
    return found[0]


def fit_edges(edges, frequency=REFERENCE_HZ, harmonics=HARMONICS):
    """The part of the edge times that repeats at frequency, and what no fitted term explains.

    The edge times are fitted with a parabola in the edge number (the mean period and a slow drift of
    it) and with harmonics 1 to harmonics of frequency. Returns the cosine and sine amplitudes (s),
    one row a harmonic, and the residual (s) at each edge. The edges must span at least two periods.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 * harmonics + 6 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"a periodic displacement needs at least {2 * harmonics + 6} finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not increasing")
    if (edges[-1] - edges[0]) * frequency < 1.9:
        raise MeasureError("the edges span less than two periods of the displacement")
    index = np.arange(edges.size) / (edges.size - 1)
    design = np.column_stack([np.ones(edges.size), index, index ** 2, *harmonic_columns(edges, frequency, harmonics)])
    solution = np.linalg.lstsq(design, edges, rcond=None)[0]
    return solution[3:].reshape(harmonics, 2), edges - design @ solution


def harmonic_columns(times, frequency, harmonics):
    columns = []
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * frequency * np.asarray(times, float)
        columns += [np.cos(angle), np.sin(angle)]
    return columns


def displacement_pattern(edges, frequency=REFERENCE_HZ, harmonics=HARMONICS):
    return fit_edges(edges, frequency, harmonics)[0]


def pattern_values(pattern, times, frequency=REFERENCE_HZ):
    """The displacement (s) that a pattern of harmonic amplitudes gives at the given times."""
    pattern = np.asarray(pattern, float)
    return np.column_stack(harmonic_columns(times, frequency, len(pattern))) @ pattern.ravel()


def periodic_displacement(edges, frequency=REFERENCE_HZ, harmonics=HARMONICS):
    """Displacement (s) of each edge, the part of the edge times that repeats at frequency."""
    return pattern_values(displacement_pattern(edges, frequency, harmonics), edges, frequency)


def peak_to_peak(edges, frequency=REFERENCE_HZ, harmonics=HARMONICS):
    displacement = periodic_displacement(edges, frequency, harmonics)
    return float(displacement.max() - displacement.min())


def pattern_spread(pairs, frequency=REFERENCE_HZ):
    """Peak to peak (s) of the displacements that patterns give at their edges, over every (pattern, edges) pair.

    The rising and falling edges of a double-data-rate clock each have their own mean, which is the
    duty cycle and not a displacement, so each set is fitted apart and their displacements are
    pooled here.
    """
    if not pairs:
        raise MeasureError("no edges to spread")
    values = np.concatenate([pattern_values(pattern, times, frequency) for pattern, times in pairs])
    return float(values.max() - values.min())


def fundamental(edges, frequency=REFERENCE_HZ, harmonics=HARMONICS):
    """Peak amplitude (s) of the displacement's component at frequency."""
    return float(np.hypot(*displacement_pattern(edges, frequency, harmonics)[0]))


def buffer_sensitivity(buffered, tank, time, supply):
    """Delay (s/V) that the DCO buffer adds per volt of vddd, from its edges against the tank's."""
    count = min(buffered.size, tank.size)
    lag = buffered[:count] - tank[:count]
    if np.ptp(lag) > 0.5 * np.median(np.diff(tank)):
        raise MeasureError("the buffer's edges cannot be paired with the tank's")
    level = np.interp(buffered[:count], time, supply)
    return float(np.polyfit(level - level.mean(), lag, 1)[0])


def mid_rail_crossings(time, value, high, low, rising=True):
    """Crossings of a CMOS signal through the middle of its own, moving rails."""
    return measure.crossings(time, np.asarray(value) - (np.asarray(high) + np.asarray(low)) / 2, 0.0, rising)


def read_run(folder, activity, vdd, conversions):
    """Edges, rails and codes of one supply run inside the window."""
    waves = measure.read_wrdata(Path(folder) / "waves.txt")
    time, ground = waves["time"], waves["v(vss)"]

    def inside(values):
        return values[(values >= WINDOW[0]) & (values <= WINDOW[1])]

    def dip(values):
        busy = (time >= WINDOW[0]) & (time <= WINDOW[1])
        return float(np.mean(values[busy]) - np.min(values[busy]))

    digital, logic = waves["v(vddd)"] - ground, waves["v(vdd_logic)"] - waves["v(vss_logic)"]
    clock = {direction: inside(mid_rail_crossings(time, waves["v(clk600)"], waves["v(vddd)"], ground, direction == "rising"))
             for direction in ("rising", "falling")}
    buffered = inside(mid_rail_crossings(time, waves["v(dco_out)"], waves["v(vddd)"], ground))
    tank = inside(measure.crossings(time, waves["v(outp)"] - waves["v(outn)"], 0.0))
    tank = tank[tank > buffered[0] - 0.5 / noise.TARGET_HZ]
    busy = (time >= WINDOW[0]) & (time <= WINDOW[1])
    result = {"clock": clock, "buffered": buffered, "tank": tank, "frequency": measure.frequency(tank),
              "droop": dip(digital), "logic_droop": dip(logic), "bounce": float(np.ptp(ground[busy])),
              "sensitivity": buffer_sensitivity(buffered, tank, time, digital)}
    if activity:
        result["codes"] = measure.thermometer_counts(time, [waves[f"v(q{i})"] - ground for i in range(8)],
                                                     conversions + 10e-9, vdd / 2)
        # the last reference cycle, where the branch has settled from the supply's rise
        result["branch_drop"], result["branch_ripple"] = branch_levels(
            time, waves["v(vddd)"], waves["v(vdd_filtered)"], ground, WINDOW[1] - 1 / REFERENCE_HZ, WINDOW[1])
    return result


def characterise(folder, header, netlist, environment, coarse=None, fine=noise.FINE, extra_decoupling=0.0, charge=None,
                 logic_decoupling=0.0, driver_supply="vdd_logic", ground="separate", lag=FEEDBACK_LAG):
    """The clk600 edge displacement over a reference cycle from reference-periodic supply current.

    The logic is on a supply of its own with its own package (1 nH and 0.5 ohm), decoupled by the
    capacitance of its own cells, which kit decap cells stand in for, and logic_decoupling (F) of
    kit capacitors more. Yosys maps the logic onto the kit's cells, and the stated charges per flop
    and per gate give its charge a reference cycle (scaled with the supply), which a current source
    in place of the logic draws from its supply after each clk edge. charge (C) replaces that
    estimate, in the same shares of flops and gates. Every bank line is held by a kit buffer on
    driver_supply (the logic's, or vdda) through its wire. vdda and vddd reach the board through
    their own packages with the IP's decoupling, and extra_decoupling (F) adds kit capacitors on
    vddd. With ground "separate" the IP's ground and the logic's each return through a package of
    1 nH and 0.5 ohm and meet on the board, with "shared" they meet on chip and return through one
    such package, and "ideal" ties both to the board. Substrate coupling is not modelled.

    Two transients at 200 steps a cycle follow, about 5 CPU minutes together at tt. The logic run
    has the oscillator, the DCO buffer, the /2, the 600 MHz output buffer, its wire and the serializer
    load on vddd, and a capacitor for the /3's clock input. The total run adds the IP's own activity
    on the filtered branch: the /3 clocked as stave_pll clocks it, the /5, the 200 MHz output buffer
    driving the word logic's clock pins (on the logic's supply), the reference buffer and clock
    inverter, and the detector converting a reference and a feedback edge lag apart once a
    reference cycle. clk600's edges are read where it crosses the middle of its rails at the load,
    over two reference cycles after one for the packages to settle.

    Returns a dict: dj_ps (peak to peak of the part of the clk600 edge times that repeats each
    reference cycle in the total run, over rising and falling edges, each set with its own mean
    period and drift removed, because the serializer uses both), logic_ps (the logic run alone),
    activity_ps (the total run's patterns less the logic run's, the IP's own activity), residual_ps
    (the largest clk600 edge time in the total run that the fit leaves unexplained),
    charge_pc, flops, gates, logic_decoupling_pf (cells and added capacitors), droop_mv (vddd's largest
    dip below its mean), logic_droop_mv, bounce_mv (the ground's peak to peak against the board),
    spur_rad, logic_spur_rad and activity_spur_rad (the 40 MHz phase modulation of the DCO
    buffer's output in the total run, the logic run and their difference), spur_tank_rad,
    logic_spur_tank_rad and activity_spur_tank_rad (the same at the tank), buffer_s_per_v (the DCO
    buffer's delay per volt of vddd in the total run), branch_drop_mv and branch_ripple_mv (the
    filtered branch's mean drop below vddd and its peak to peak over the total run's last reference
    cycle), detector_codes, ground, driver_supply, coarse and cpu_minutes.

    Both runs hold stave_pll's filtered branch of vddd, and the blocks that stave_pll puts on it run
    from it in the total run. The total run's netlist is checked against stave_pll's supplies first.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if driver_supply not in ("vdd_logic", "vdda"):
        raise MeasureError(f"bank-line drivers on {driver_supply!r}: only vdd_logic or vdda")
    if ground not in GROUNDS:
        raise MeasureError(f"no ground return named {ground!r}: {', '.join(GROUNDS)}")
    driver_ground = "vss_logic" if driver_supply == "vdd_logic" else "vss"
    vdd = corners.supply_voltage(header, environment)
    cpu = 0.0
    if coarse is None:
        coarse, _, spent = noise.find_band(folder, header, netlist, environment, fine)
        cpu += spent
    flops, gates, spent = logic_cells(folder / "logic_cells", environment)
    cpu += spent
    scale = vdd / 1.2
    flop_charge, gate_charge = flops * FLOP_CHARGE * scale, gates * GATE_CHARGE * scale
    if charge is not None:
        share = charge / (flop_charge + gate_charge)
        flop_charge, gate_charge = flop_charge * share, gate_charge * share
    cells = max(1, int(round(logic_capacitance(flops, gates) / DECAP_CELL)))

    rising = FIRST + np.arange(3) / REFERENCE_HZ
    bursts = rising[0] - 0.5 / REFERENCE_HZ + CLOCK_DELAY + np.arange(4) / REFERENCE_HZ
    stop = WINDOW[1] + 0.5e-9
    common = [*noise.includes(header, netlist, environment, ("circuits/stave_dco.sp", "benches/serializer_load.sp")),
              f".param ground={GROUNDS[ground]}",
              *bank_lines(coarse, fine, driver_supply, driver_ground, ("vdd_logic", "vss_logic")), *decoupling_lines(),
              *branch_lines(),
              f"xlogic_cells vdd_logic vss_logic sg13g2_decap_8 m={cells}",
              logic_current(bursts, flop_charge, gate_charge)]
    if logic_decoupling > 0:
        units = max(1, int(round(logic_decoupling / DECOUPLING_UNIT)))
        common.append(f"xlogic_decoupling vdd_logic vss_logic cap_cmim w=75u l=75u m={units}")
    if extra_decoupling > 0:
        common.append(f"xextra vddd vss cap_cmim w=75u l=75u m={max(1, int(round(extra_decoupling / DECOUPLING_UNIT)))}")
    probes = ["v(outp)", "v(outn)", "v(dco_out)", "v(clk600)", "v(vddd)", "v(vdda)", "v(vdd_logic)", "v(vss)",
              "v(vss_logic)"]
    activity_lines = [f"xdiv3 {divider_clock()} q200 vdd_filtered vss stave_div3", reference_source(rising, vdd),
                      reference_source(rising + lag, vdd, "feedback_source")]
    deck = (ROOT / "benches/supply.sp").read_text()
    mismatches = wiring_mismatches(assembly_lines(), deck_instances("\n".join([deck, *common, *activity_lines])))
    if mismatches:
        raise MeasureError("the supply bench is not wired as stave_pll: " + "; ".join(mismatches))
    runs = {}
    for name, activity in (("logic", 0), ("total", 1)):
        lines = [*common, f".param activity={activity}"]
        saved = probes
        if activity:
            lines += activity_lines
            saved = probes + ["v(vdd_filtered)", "v(ref)", "v(fb)"] + [f"v(q{i})" for i in range(8)]
        else:
            # the /3's clock input, about 7 fF of gate
            lines.append(f"cdivider {divider_clock()} vss 7f")
        lines += [f".tran {STEP:.5g} {stop:.6g} 0 {STEP:.5g}", ".control", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=12", "run", f"wrdata waves.txt {' '.join(saved)}", "quit", ".endc"]
        _, spent = noise.simulate(folder / name, "supply.sp", environment, lines)
        cpu += spent
        runs[name] = read_run(folder / name, activity, vdd, rising[1:])

    total, logic = runs["total"], runs["logic"]
    # the runs' patterns are subtracted edge set by edge set, which needs the /2 to start in the same phase in both
    first = [run["clock"]["rising"][0] for run in (total, logic)]
    if abs(first[0] - first[1]) > 0.25 / noise.TARGET_HZ:
        raise MeasureError(f"clk600 rises at {first[0]:.4e} s in the total run and {first[1]:.4e} s in the logic run, "
                           "so the /2 started in opposite phases and the parts cannot be separated")
    fits = {name: {direction: fit_edges(edges) for direction, edges in run["clock"].items()} for name, run in runs.items()}
    patterns = {name: {"buffered": displacement_pattern(run["buffered"]), "tank": displacement_pattern(run["tank"])}
                for name, run in runs.items()}

    def spread(name, subtract=None):
        pairs = []
        for direction, edges in runs[name]["clock"].items():
            pattern = fits[name][direction][0]
            if subtract:
                pattern = pattern - fits[subtract][direction][0]
            pairs.append((pattern, edges))
        return pattern_spread(pairs) * 1e12

    def tone(name, kind):
        return 2 * np.pi * total["frequency"] * float(np.hypot(*patterns[name][kind][0]))

    def activity_tone(kind):
        difference = patterns["total"][kind] - patterns["logic"][kind]
        return 2 * np.pi * total["frequency"] * float(np.hypot(*difference[0]))

    residual = max(float(np.max(np.abs(fit[1]))) for fit in fits["total"].values())
    return {"dj_ps": spread("total"), "logic_ps": spread("logic"), "activity_ps": spread("total", "logic"),
            "residual_ps": residual * 1e12,
            "charge_pc": (flop_charge + gate_charge) * 1e12, "flops": flops, "gates": gates,
            "logic_decoupling_pf": (cells * DECAP_CELL + max(0.0, logic_decoupling)) * 1e12,
            "droop_mv": total["droop"] * 1e3, "logic_droop_mv": total["logic_droop"] * 1e3,
            "bounce_mv": total["bounce"] * 1e3,
            "spur_rad": tone("total", "buffered"), "logic_spur_rad": tone("logic", "buffered"),
            "activity_spur_rad": activity_tone("buffered"), "spur_tank_rad": tone("total", "tank"),
            "logic_spur_tank_rad": tone("logic", "tank"), "activity_spur_tank_rad": activity_tone("tank"),
            "buffer_s_per_v": total["sensitivity"], "branch_drop_mv": total["branch_drop"] * 1e3,
            "branch_ripple_mv": total["branch_ripple"] * 1e3, "detector_codes": [int(code) for code in total["codes"]],
            "ground": ground, "driver_supply": driver_supply, "coarse": int(coarse), "cpu_minutes": cpu / 60}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=int)
    parser.add_argument("--extra-decoupling-pf", type=float, default=0.0, help="kit capacitors added on vddd")
    parser.add_argument("--logic-decoupling-pf", type=float, default=0.0, help="kit capacitors added on the logic's supply")
    parser.add_argument("--charge-pc", type=float, help="in place of the estimate from the gate count")
    parser.add_argument("--drivers-on-vdda", action="store_true", help="bank-line drivers on vdda")
    parser.add_argument("--ground", choices=list(GROUNDS), default="separate")
    arguments = corners.arguments(parser)
    folder = Path(arguments.folder).resolve()
    header, netlist, environment = corners.cells(arguments.corner, folder, noise.LEAVES)
    result = characterise(folder, header, netlist, environment, arguments.coarse,
                          extra_decoupling=arguments.extra_decoupling_pf * 1e-12,
                          charge=None if arguments.charge_pc is None else arguments.charge_pc * 1e-12,
                          logic_decoupling=arguments.logic_decoupling_pf * 1e-12,
                          driver_supply="vdda" if arguments.drivers_on_vdda else "vdd_logic",
                          ground=arguments.ground)
    print("clk600 edge displacement from reference-periodic supply current, the logic on its own supply "
          "(schematic, logic as a current source)", file=sys.stderr)
    for name in ("dj_ps", "logic_ps", "activity_ps", "residual_ps", "charge_pc", "flops", "gates", "logic_decoupling_pf",
                 "droop_mv", "logic_droop_mv", "bounce_mv", "spur_rad", "logic_spur_rad", "activity_spur_rad",
                 "spur_tank_rad", "buffer_s_per_v", "branch_drop_mv", "branch_ripple_mv", "coarse", "cpu_minutes"):
        print(f"{name} = {measure.fmt(float(result[name]))}")
    print(f"detector codes {result['detector_codes']}", file=sys.stderr)
    if result["dj_ps"] > ALLOCATION_PS:
        print(f"the supply term is {result['dj_ps'] - ALLOCATION_PS:.2f} ps over its {ALLOCATION_PS} ps allocation",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""Reference spur at 40 MHz offset on the oscillator, from transistor benches of its reference-periodic sources."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import supply  # noqa: E402
from measure import MeasureError  # noqa: E402

REFERENCE_HZ = 40e6
STEP = 1 / (50 * noise.TARGET_HZ)
FIRST = 22e-9
EDGE = 50e-12
HARMONICS = 5
TREND = 3
# The 40 MHz terms are read over four toggle patterns. Over one, the fit's trend terms took up part
# of the 20 MHz triangle, so that 7.4% of its amplitude leaked into the 40 MHz term, and vddd's fast
# ripple on the simulator's uneven time points read as 94 uV at 40 MHz, where four read under 1 uV.
PATTERNS = 4
# the fine code toggles once, then twice for each pattern read
SWITCHES = FIRST + np.arange(2 * PATTERNS + 2) / REFERENCE_HZ


def edge_phase(edges):
    """Phase deviation (rad) of each edge of a train from the train's straight line; later edges lag."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)):
        raise MeasureError("an edge train needs at least 8 finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not increasing")
    index = np.arange(edges.size)
    period, start = np.polyfit(index, edges, 1)
    return -2 * np.pi * (edges - start - index * period) / period


def tone_amplitudes(times, phase, base_hz, harmonics):
    """Peak amplitudes (rad) of harmonics 1 to harmonics of base_hz in a sampled phase, a cubic trend removed."""
    times, phase = np.asarray(times, float), np.asarray(phase, float)
    if times.shape != phase.shape or times.ndim != 1 or not (np.all(np.isfinite(times)) and np.all(np.isfinite(phase))):
        raise MeasureError("times and phases must be finite arrays of one length")
    if not base_hz > 0 or harmonics < 1:
        raise MeasureError("a tone needs a positive base frequency and at least one harmonic")
    if times.size < 4 * harmonics + 2 * TREND + 2 or times[-1] - times[0] < 0.95 / base_hz:
        raise MeasureError("the samples do not span a period of the base frequency")
    centred = (times - times.mean()) / (times[-1] - times[0])
    # The trend is cubic, because a quadratic one left 15% of the tone's amplitude in error under a
    # frequency drift that settles over 50 ns across the four patterns.
    columns = [centred ** power for power in range(TREND + 1)]
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * base_hz * times
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.column_stack(columns), phase, rcond=None)[0]
    return np.hypot(solution[TREND + 1::2], solution[TREND + 2::2])


def sideband_dbc(amplitude):
    """Level of each first sideband of a carrier phase-modulated by a tone of the given peak amplitude (rad)."""
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"a modulation amplitude of {amplitude!r} rad has no sideband level")
    return float(20 * np.log10(amplitude / 2))


def window_tone(edges, start, stop, base_hz, harmonics):
    """Amplitudes of a base frequency's harmonics in the phase of the edges between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    return tone_amplitudes(inside, edge_phase(inside), base_hz, harmonics)


def pattern_window(switches=SWITCHES):
    """The toggle patterns read for the reference spur: from the second switch to the last."""
    return float(switches[1]), float(switches[-1])


def reference_tone(edges, switches=SWITCHES):
    """Peak amplitude (rad) of the 40 MHz term in the phase of an edge train over the toggle patterns.
    The edges must cover the whole window."""
    edges = np.asarray(edges, float)
    start, stop = pattern_window(switches)
    if edges.size == 0 or edges[0] > start or edges[-1] < stop:
        raise MeasureError(f"the edges do not cover the toggle patterns from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(window_tone(edges, start, stop, REFERENCE_HZ / 2, HARMONICS)[1])


def square_source(name, node, times, vdd, start_high, ground="0"):
    """A PWL source that toggles at the given times with 50 ps edges."""
    level = vdd if start_high else 0.0
    points = [f"0 {level:g}"]
    for time in times:
        points.append(f"{time:.9e} {level:g}")
        level = vdd - level
        points.append(f"{time + EDGE:.9e} {level:g}")
    return f"{name} {node} {ground} pwl({' '.join(points)})"


def supply_tone(time_axis, level, window, base_hz, order):
    """Peak amplitude (V) of one harmonic of a supply's ripple inside a window."""
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    return float(tone_amplitudes(time_axis[inside], level[inside], base_hz, HARMONICS)[order - 1])


def tank_edges(waves):
    return measure.crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0)


def fine_update(folder, header, netlist, environment, coarse, vdd, ground="separate", cells=1, driver_supply="vdd_logic"):
    """The fine code toggling between 63 and 64 once a reference cycle; returns figures and CPU seconds.

    The pattern repeats every two reference cycles, so the window is PATTERNS patterns from the
    second switch on and the reference spur is its second harmonic.
    """
    switches = SWITCHES
    window = pattern_window(switches)
    driver_ground = "vss_logic" if driver_supply == "vdd_logic" else "vss"
    switched = {"s7": "segment_in", **{f"u{j}": "units_in" for j in range(7)}}
    lines = [*noise.includes(header, netlist, environment), f".param ground={supply.GROUNDS[ground]}",
             *supply.bank_lines(coarse, 63, driver_supply, driver_ground, ("vdd_logic", "vss_logic"), switched),
             f"cdivider {supply.divider_clock()} vss 7f", *supply.decoupling_lines(),
             f"xlogic_cells vdd_logic vss_logic sg13g2_decap_8 m={cells}",
             square_source("vsegment", "segment_in", switches, vdd, False, "vss_logic"),
             square_source("vunits", "units_in", switches, vdd, True, "vss_logic"),
             f".tran {STEP:.5g} {window[1] + 1e-9:.6g} 0 {STEP:.5g}"]
    run = Path(folder) / "fine"
    _, spent = noise.simulate(run, "spur_fine.sp", environment, lines)
    waves = measure.read_wrdata(run / "waves.txt")
    tank = tank_edges(waves)
    # the oscillator's step from code 63 to 64, from the cycles away from the switches; codes 64, 63
    # and 64 in turn cancel the oscillator's own slow drift
    rates = []
    for start in switches[:3]:
        edges = tank[(tank > start + 3e-9) & (tank < start + 1 / REFERENCE_HZ)]
        rates.append(measure.frequency(edges))
    ripple = supply_tone(waves["time"], waves["v(vddd)"] - waves["v(vss)"], window, REFERENCE_HZ / 2, 2)
    step = float((rates[0] + rates[2]) / 2 - rates[1])
    return {"tank": reference_tone(tank, switches), "ripple": ripple, "step_hz": step}, spent


def characterise(folder, header, netlist, environment, coarse=None, fine=noise.FINE, logic=None):
    """Reference spur at 40 MHz offset on the oscillator at the corner of header, from transistor benches.

    Three reference-periodic sources are summed in phase. The fine bank's code update toggles the
    code between 63 and 64 each cycle, which switches eight lines through the logic's output
    buffers, and is read over four toggle patterns at 50 steps a cycle. The logic's supply current
    and the IP's own activity on vddd (the detector converting, the /3 and /5, the 200 MHz output
    buffer) come from benches/supply.py's characterise at 200 steps a cycle, whose result may be
    passed as logic (otherwise it runs here, about 5 CPU minutes). The fine run takes its ground
    returns and the supply of its bank-line drivers from that result. Each source's 40 MHz phase
    modulation at the DCO buffer's output is taken: for the fine bank from the tank's zero
    crossings with the buffer's delay modulation added from the 40 MHz ripple of vddd and the
    buffer's delay per volt measured in the supply bench, for the other two from the buffer's
    edges. Substrate coupling is not modelled.

    Returns a dict: spur_dbc (all sources in phase, at the DCO buffer's output), fine_dbc,
    activity_dbc, logic_dbc (each source alone, buffer included), tank_dbc (all sources in phase at
    the tank), fine_step_hz (the oscillator's step between codes 63 and 64 in the toggling run, a
    check that the code acted; it is approximate, because the off coarse bits' plates still move
    the frequency by up to 100 kHz in the first 100 ns and the three windows cancel that drift only
    to first order), detector_codes (from the supply bench), ground, coarse, and cpu_minutes (this
    call's simulations only).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corners.supply_voltage(header, environment)
    cpu = 0.0
    if coarse is None:
        coarse, _, spent = noise.find_band(folder, header, netlist, environment, fine)
        cpu += spent
    if logic is None:
        logic = supply.characterise(folder / "supply", header, netlist, environment, coarse, fine)
        cpu += logic["cpu_minutes"] * 60
    for key in ("logic_spur_rad", "activity_spur_rad", "logic_spur_tank_rad", "activity_spur_tank_rad",
                "buffer_s_per_v", "detector_codes", "ground", "driver_supply", "flops", "gates"):
        if key not in logic:
            raise MeasureError(f"the supply bench's result has no {key}")
    cells = max(1, int(round(supply.logic_capacitance(logic["flops"], logic["gates"]) / supply.DECAP_CELL)))
    bank, spent = fine_update(folder, header, netlist, environment, coarse, vdd, logic["ground"], cells,
                              logic["driver_supply"])
    cpu += spent
    # the buffer's delay modulation in radians of the oscillator
    per_volt = 2 * np.pi * noise.TARGET_HZ * abs(logic["buffer_s_per_v"])
    amplitudes = {"fine": bank["tank"] + per_volt * bank["ripple"], "activity": logic["activity_spur_rad"],
                  "logic": logic["logic_spur_rad"]}
    tank = bank["tank"] + logic["activity_spur_tank_rad"] + logic["logic_spur_tank_rad"]
    return {"spur_dbc": sideband_dbc(sum(amplitudes.values())),
            **{f"{name}_dbc": sideband_dbc(value) for name, value in amplitudes.items()},
            "tank_dbc": sideband_dbc(tank), "fine_step_hz": bank["step_hz"], "detector_codes": logic["detector_codes"],
            "ground": logic["ground"], "coarse": int(coarse), "cpu_minutes": cpu / 60}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=int)
    arguments = corners.arguments(parser)
    folder = Path(arguments.folder).resolve()
    header, netlist, environment = corners.cells(arguments.corner, folder, noise.LEAVES)
    result = characterise(folder, header, netlist, environment, arguments.coarse)
    print(f"reference spur at 40 MHz on the DCO buffer's output, sources in phase (schematic, {result['ground']} ground)",
          file=sys.stderr)
    for name in ("spur_dbc", "fine_dbc", "activity_dbc", "logic_dbc", "tank_dbc", "fine_step_hz", "coarse", "cpu_minutes"):
        print(f"{name} = {measure.fmt(float(result[name]))}")
    print(f"detector codes {result['detector_codes']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

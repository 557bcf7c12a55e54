"""The bias from power-up at one corner: the en edge fires the filter bypass's one-shot, which releases
within microseconds, and with en held high from the start the filter alone carries raw to vbn."""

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
LEAVES = ["stave_bias", "stave_dco_core"]
DECK = ROOT / "benches/bias.sp"

RAMP = 1e-6
EN_AT = 2e-6
EDGE = 100e-12
STOP = 12e-6
HELD_STOP = 10e-6
STEP = 10e-9
# the held case starts the filter 1 mV below raw, so that its slow approach shows that the bypass is off
OFFSET = 1e-3
TOLERANCES = (1e-3, 1e-4)
COLUMNS = ["v(vdda)", "v(en)", "v(vbn)", "v(xbias.raw)", "v(xbias.release)", "@n.xbias.xm11.nsg13_lv_nmos[vth]"]


# measurements

def conduction(time, gate, first, second, threshold):
    """How long a device conducts: its gate above the lower of its two channel terminals by more than
    its threshold. Returns the total time and the last instant at which it stops conducting, or None
    when it never conducts; a device still on at the end stops there."""
    time = np.asarray(time, float)
    arrays = [np.asarray(item, float) for item in (gate, first, second, threshold)]
    if any(item.shape != time.shape for item in arrays) or time.size < 2:
        raise MeasureError("time, gate, terminals and threshold must be arrays of the same length, at least two")
    if not all(np.all(np.isfinite(item)) for item in [time, *arrays]):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the times are not increasing")
    gate, first, second, threshold = arrays
    overdrive = gate - np.minimum(first, second) - threshold
    on = overdrive > 0
    if not np.any(on):
        return 0.0, None
    starts = list(measure.crossings(time, overdrive, 0.0, rising=True))
    stops = list(measure.crossings(time, overdrive, 0.0, rising=False))
    if on[0]:
        starts.insert(0, time[0])
    if on[-1]:
        stops.append(time[-1])
    if len(starts) != len(stops):
        raise MeasureError("the device's on and off instants do not pair")
    total = float(sum(stop - start for start, stop in zip(starts, stops)))
    return total, float(stops[-1])


def settle_time(time, difference, tolerance, start, stop):
    """How long after start a difference comes within a tolerance and stays there until stop; None when
    it is outside at stop."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    if time.shape != difference.shape or time.size < 2:
        raise MeasureError("time and difference must be arrays of the same length, at least two")
    if not np.all(np.isfinite(difference)):
        raise MeasureError("the difference holds a value that is not finite")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], np.abs(difference[inside])
    if times.size < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    outside = np.nonzero(values > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        return None
    share = (values[last] - tolerance) / (values[last] - values[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


# runs

def run_case(folder, header, netlist, environment, sources, initial, stop):
    """One transient of the deck with its sources, initial conditions and stop time; returns its
    waves and ngspice's CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f'.include "{header}"', f'.include "{netlist}"', *sources]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={volts:.9g}" for node, volts in initial.items()))
    lines.append(f".tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}")
    (folder / "run.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(DECK, folder / "bias.sp")
    _, seconds = runs.ngspice(folder, "bias.sp", environment)
    waves = measure.read_wrdata(folder / "waves.txt")
    if missing := [name for name in COLUMNS if name not in waves]:
        raise MeasureError(f"{folder / 'waves.txt'} has no column {', '.join(missing)}")
    if waves["time"][-1] < stop - STEP:
        raise MeasureError(f"the run in {folder} stopped at {waves['time'][-1]:g} s, not {stop:g} s")
    return waves, seconds


def bypass(waves):
    return conduction(waves["time"], waves["v(xbias.release)"], waves["v(xbias.raw)"], waves["v(vbn)"],
                      waves["@n.xbias.xm11.nsg13_lv_nmos[vth]"])


def main():
    arguments = corners.arguments()
    folder = Path(arguments.folder).resolve()
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)
    vdd = corners.supply_voltage(header, environment)

    # vdda from zero, then en's edge
    edge, cpu = run_case(folder / "edge", header, netlist, environment,
                         [f"vanalog analog_pad 0 pwl(0 0 {RAMP:g} {vdd:g})",
                          f"ven en_source 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + EDGE:g} {vdd:g})"], {}, STOP)
    time, vbn, raw = edge["time"], edge["v(vbn)"], edge["v(xbias.raw)"]
    conducting, released = bypass(edge)
    if conducting == 0:
        raise MeasureError("en's edge did not fire the one-shot: the filter bypass never conducts")
    # vbn is judged against raw while the bypass conducts, since afterwards the tail's gate leakage
    # through the filter resistor holds it about 0.1 mV under raw
    settled = [settle_time(time, vbn - raw, tolerance, EN_AT, released) for tolerance in TOLERANCES]
    figures = {"release_peak_v": float(np.max(edge["v(xbias.release)"])), "bypass_us": conducting * 1e6,
               "bypass_end_us": (released - EN_AT) * 1e6}
    for tolerance, found in zip(TOLERANCES, settled):
        name = f"{tolerance * 1e3:g}".replace(".", "p")
        figures[f"settled_{name}mv"] = int(found is not None)
        if found is not None:
            figures[f"settle_{name}mv_us"] = found * 1e6
    figures.update({"offset_end_uv": (vbn[-1] - raw[-1]) * 1e6, "vbn_v": float(vbn[-1])})

    # en held high from the start, the one-shot's node at 0 V and the filter 1 mV off raw
    held, seconds = run_case(folder / "held", header, netlist, environment,
                             [f"vanalog analog_pad 0 {vdd:g}", f"ven en_source 0 {vdd:g}"],
                             {"xbias.release": 0.0, "vbn": float(raw[-1]) - OFFSET}, HELD_STOP)
    cpu += seconds
    held_conducting, _ = bypass(held)
    figures.update({"held_release_peak_v": float(np.max(held["v(xbias.release)"])),
                    "held_bypass_us": held_conducting * 1e6,
                    "held_offset_start_uv": (held["v(vbn)"][0] - held["v(xbias.raw)"][0]) * 1e6,
                    "held_offset_end_uv": (held["v(vbn)"][-1] - held["v(xbias.raw)"][-1]) * 1e6,
                    "cpu_minutes": cpu / 60})
    print("bias with the core's tail as load, from power-up (schematic)", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {measure.fmt(value)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

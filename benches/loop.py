"""The whole loop on transistors: a free-running pass for the preset fine code, then the run from a phase error to lock."""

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
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["stave_bias", "stave_coil", "stave_dco_core", "stave_coarse_bank", "stave_fine_bank", "stave_dco_buffer",
          "stave_div2", "stave_div3", "stave_div5", "stave_tdc", "stave_outbuf"]
ASSEMBLIES = ["circuits/stave_dco.sp", "circuits/stave_pll.sp", "benches/serializer_load.sp"]
MODELS = {"dco": "benches/behavioural_dco.sp", "dividers": "benches/behavioural_dividers.sp"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE_HZ = 40e6
TARGET_HZ = 30 * REFERENCE_HZ
STEP_LIMIT = 1 / (50 * TARGET_HZ)
EDGE = 50e-12
BAND = 64
START_FINE = 64
PROBE_FINE = 72
NOMINAL_LSB = 70e3
LOCK_COUNT = 40
SWITCH_CYCLE = 7
FREE_CYCLES = 12
LOCK_CYCLES = 70
PHASE_ERROR = 25e-12
HELD_CYCLES = 40

# the TDC's lock point and step at tt from its own bench, with the loop's method and step limit;
# the run reports the phase error it really started from
TDC_ZERO = 6.75e-12
TDC_STEP = 12.75e-12


def ctrl(enable=False, preset=False, freeze=False):
    return int(enable) | int(freeze) << 3 | int(preset) << 4


def register_writes(fine, norm, unfreeze):
    """(cycle, address, data) for the logic's register loader, one write a cycle from cycle 3.
    BAND and the start fine word are the reset values. Both passes share every write that moves
    the oscillator before the switch; NORM acts only once the loop runs."""
    integer = int(np.floor(fine))
    fraction = int(round((fine - integer) * 256))
    if fraction == 256:
        integer, fraction = integer + 1, 0
    writes = [(3, 4, LOCK_COUNT), (4, 0, ctrl(enable=True, preset=True, freeze=True)), (5, 9, norm),
              (SWITCH_CYCLE - 1, 8, fraction), (SWITCH_CYCLE, 7, integer)]
    if unfreeze:
        writes.append((SWITCH_CYCLE + 1, 0, ctrl(enable=True, preset=True)))
    return writes


def write_register_file(folder, writes):
    lines = [f"{cycle:04x} {address:x} {data:02x}" for cycle, address, data in writes]
    (folder / "writes.hex").write_text("\n".join(lines) + "\n")


def reference_edges(count, shift_from=None, shift=0.0):
    """Rising-edge times of the reference; edges from shift_from on move by shift."""
    rising = np.arange(count) * (1 / REFERENCE_HZ) + 5e-9
    if shift_from is not None:
        rising[shift_from:] += shift
    return rising


def reference_source(rising, vdd):
    points = [(0.0, 0.0)]
    for start in rising:
        for at, level in ((start, 0.0), (start + EDGE, vdd), (start + 0.5 / REFERENCE_HZ, vdd),
                          (start + 0.5 / REFERENCE_HZ + EDGE, 0.0)):
            points.append((at, level))
    text = " ".join(f"{at:.15g} {level:g}" for at, level in points)
    return f"vreference reference_source 0 pwl({text})"


def run_file(folder, header, netlist, vdd, rising, stop, vvp, models):
    pdk = Path(os.environ["PDK_ROOT"])
    lines = [f'.include "{header}"', *(f'.include "{ROOT / MODELS[name]}"' for name in models),
             f'.include "{netlist}"', f'.include "{pdk / KIT_CELLS}"',
             *(f'.include "{ROOT / path}"' for path in ASSEMBLIES),
             reference_source(rising, vdd),
             f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
             f".tran {STEP_LIMIT:.4g} {stop:.6g} 0 {STEP_LIMIT:.4g}"]
    (folder / "run.spice").write_text("\n".join(lines) + "\n")


def simulate(folder, environment):
    shutil.copy(ROOT / "benches/loop.sp", folder / "loop.sp")
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    # ngspice reports an aborted transient on stderr and still exits 0
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
        raise MeasureError(f"ngspice failed in {folder}; see ngspice.log")
    return measure.read_wrdata(folder / "waves.txt"), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--models", default="", help="blocks to replace by their behavioural models: dco, dividers")
    arguments = parser.parse_args()
    models = [name for name in arguments.models.split(",") if name]
    if unknown := [name for name in models if name not in MODELS]:
        raise SystemExit(f"no behavioural model for {unknown}")
    if not arguments.folder:
        raise SystemExit("give --folder or run under signoff")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners.corner(arguments.corner)["vdd"])

    environment = dict(os.environ)
    if os.environ.get("SIGNOFF_HEADER"):
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header = folder / "header.spice"
        header.write_text(corners.header(arguments.corner))
        netlist = folder / "cells.spice"
        netlist.write_text("".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in LEAVES))
        corners.spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
        environment["PDK"] = "ihp-sg13g2"
    vvp = ROOT / "build/cosim/stave_ctrl.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing: run make cosim")
    flattened = folder / "flattened.spice"
    flattened.write_text("\n".join(joined_lines(path) for path in [*(ROOT / MODELS[name] for name in models), netlist,
                                                                  *(ROOT / path for path in ASSEMBLIES),
                                                                  Path(os.environ["PDK_ROOT"]) / KIT_CELLS]))
    transistors = mos_count([flattened])

    # free-running pass: fine code 64, then 72, loop frozen
    free = folder / "free"
    free.mkdir(exist_ok=True)
    write_register_file(free, register_writes(PROBE_FINE, 64, unfreeze=False))
    rising = reference_edges(FREE_CYCLES + 1)
    run_file(free, header, netlist, vdd, rising, rising[-1], vvp, models)
    waves, free_cpu = simulate(free, environment)
    time_axis = waves["time"]
    switch = measure.crossings(time_axis, waves["v(f64)"], vdd / 2)
    if switch.size != 1:
        raise MeasureError(f"the fine code switched {switch.size} times in the free-running pass, not once")
    switch = switch[0]
    dco = measure.crossings(time_axis, waves["v(xpll.dco_out)"], vdd / 2)
    before = dco[(dco > 60e-9) & (dco < switch - 2e-9)]
    after = dco[dco > switch + 10e-9]
    f_start, f_probe = measure.frequency(before), measure.frequency(after)
    lsb = (f_probe - f_start) / (PROBE_FINE - START_FINE)
    if not lsb > 0:
        raise MeasureError(f"the fine bank moved the frequency by {lsb:g} Hz a code, not upwards")
    preset = START_FINE + (TARGET_HZ - f_start) / lsb
    if not 4 <= preset <= 124:
        # without the band search the loop cannot be preset here, which is a failure to lock, not a broken run
        print(f"band {BAND} runs at {f_start / 1e9:.4f} GHz, so the preset fine code would be {preset:.1f}; no lock run",
              file=sys.stderr)
        print("locked = 0")
        print(f"free_running_ghz = {measure.fmt(f_start / 1e9)}")
        print(f"fine_lsb_khz = {measure.fmt(lsb / 1e3)}")
        return 0
    half = before.size // 2
    drift = measure.frequency(before[half:]) - measure.frequency(before[:half])
    if abs(drift) > 0.25 * lsb:
        raise MeasureError(f"the free-running oscillator drifted by {drift:g} Hz within its window, {drift / lsb:.2f} codes")
    feedback = measure.crossings(time_axis, waves["v(xpll.fb40)"], vdd / 2)
    last = feedback[feedback < switch][-1]
    source = measure.crossings(time_axis, waves["v(ref_in)"], vdd / 2)
    buffered = measure.crossings(time_axis, waves["v(xpll.ref)"], vdd / 2)
    buffer_delay = float(np.mean(measure.pair_edges(source, buffered, 1 / REFERENCE_HZ)))

    # the feedback edges after the switch, at the preset frequency
    f_preset = f_start + lsb * (preset - START_FINE)
    next_edge = switch + (last + 30 / f_start - switch) * f_start / f_preset
    first_shifted = int(np.searchsorted(rising, switch + 2e-9))
    wanted = next_edge + 30 / f_preset * np.arange(LOCK_CYCLES + FREE_CYCLES)
    # the shift keeps at least 2.5 ns of low reference before the moved edge
    shifts = wanted - TDC_ZERO - PHASE_ERROR - buffer_delay - rising[first_shifted]
    shift = shifts[(shifts >= -10e-9) & (shifts < 15e-9)][0]

    # the run from a phase error to lock
    run = folder / "lock"
    run.mkdir(exist_ok=True)
    norm = int(round(64 * TDC_STEP / 12e-12 * NOMINAL_LSB / lsb))
    if not 16 <= norm <= 255:
        raise MeasureError(f"the normalisation factor {norm / 64:.2f} is out of the register's useful range")
    write_register_file(run, register_writes(preset, norm, unfreeze=True))
    rising = reference_edges(first_shifted + LOCK_CYCLES + 1, first_shifted, shift)
    run_file(run, header, netlist, vdd, rising, rising[-1] + 0.6 / REFERENCE_HZ, vvp, models)
    waves, lock_cpu = simulate(run, environment)
    time_axis = waves["time"]
    reference = measure.crossings(time_axis, waves["v(xpll.ref)"], vdd / 2)
    feedback = measure.crossings(time_axis, waves["v(xpll.fb40)"], vdd / 2)
    clock = measure.crossings(time_axis, waves["v(clk)"], vdd / 2)
    tracked = reference[reference > rising[first_shifted] - 1e-9]
    offsets = measure.pair_edges(tracked, feedback, 1 / REFERENCE_HZ)
    instants = clock[clock > tracked[0]]
    counts = measure.thermometer_counts(time_axis, [waves[f"v(q{i})"] for i in range(8)], instants, vdd / 2)
    flag = measure.sample(time_axis, waves["v(lock)"], [time_axis[-1]])[0] > vdd / 2
    judged = measure.lock_judgement(flag, counts, offsets, TDC_STEP, HELD_CYCLES)
    held_from = tracked[-HELD_CYCLES]
    power = measure.average_power(time_axis, [(waves["v(vdda)"] * 0 + vdd, -waves["i(vanalog)"]),
                                              (waves["v(vddd)"] * 0 + vdd, -waves["i(vdigital)"])],
                                  held_from, tracked[-1])
    np.savetxt(run / "cycles.txt", np.column_stack([tracked[:len(offsets)], offsets, counts[:len(offsets)]]),
               header="reference_edge_s feedback_minus_reference_s code")

    print(f"locked = {judged['locked']}")
    print(f"power_mw = {measure.fmt(power * 1e3)}")
    print(f"lock_flag = {judged['flag']}")
    print(f"codes_held = {judged['codes_held']}")
    print(f"edge_spread_ps = {measure.fmt(judged['spread'] * 1e12)}")
    print(f"initial_error_ps = {measure.fmt((offsets[0] - np.mean(offsets[-HELD_CYCLES:])) * 1e12)}")
    print(f"free_running_ghz = {measure.fmt(f_start / 1e9)}")
    print(f"fine_lsb_khz = {measure.fmt(lsb / 1e3)}")
    print(f"preset_fine = {measure.fmt(preset)}")
    print(f"norm = {measure.fmt(norm / 64)}")
    print(f"free_running_drift_codes = {measure.fmt(drift / lsb)}")
    print(f"mos_count = {transistors}")
    print(f"cpu_minutes = {measure.fmt((free_cpu + lock_cpu) / 60)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

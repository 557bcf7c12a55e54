"""Every coarse band of the oscillator at fine codes 0 and 127, and the weight of each fine line, at one corner."""

import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["stave_bias", "stave_coil", "stave_dco_core", "stave_coarse_bank", "stave_fine_bank", "stave_dco_buffer",
          "stave_div2"]
ASSEMBLY = ROOT / "circuits/stave_dco.sp"

BANDS = 128
SEGMENTS = 15
UNITS = 7
TOP = 127
TARGET_HZ = 1.2e9
STEP_LIMIT = 1 / (50 * TARGET_HZ)
AC_START = 0.7e9
AC_STOP = 2.0e9
AC_POINTS = 261
CARRIES = (0, 31, 32, 63, 64, 95, 96, 127)
# the pull-up of a sg13g2_buf_4 at tt: a weaker driver lets the varactors' even-harmonic current ripple
# the fine lines and shortens a segment's step (7.66 units behind 1 kohm)
LINE_RESISTANCE = 460
EDGE = 50e-12
START = 16e-9
WINDOW = 10e-9
SETTLE = 4e-9
PEAK_FROM = 10e-9
# The tank's common mode rises by about 75 mV as the oscillation grows, and the off bits' plates settle
# back through their 25 kohm bias. At slow the frequency still falls by 257 kHz from 60 ns on with a time
# constant of about 70 ns, which the mean of a line's rise and fall does not cancel, so the weights run
# waits 300 ns, where under 10 kHz of it is left.
WEIGHTS_START = 300e-9
WEIGHTS_WINDOW = 8e-9
WEIGHTS_SETTLE = 3e-9
# pushing from the frequency at the weights band and mid-scale fine code, with vdda this far either side
# of the corner's supply, and the tone on vdda that moves clk600's edges by 1 ps peak
PUSH_STEP = 0.03
PUSH_FINE = 64
TONE_HZ = 1e6
TONE_PEAK = 1e-12
# the tank starts from a differential initial condition, 20 mV across the coil, which drives about
# 9 mA through its 2.3 ohm at the operating point, half the steady oscillation's peak coil current
START_ACROSS = 0.02
# the tail's drain current at the operating point, which the start-up gain sees
TAIL_CURRENT = "@n.xdco.xcore.xm3.nsg13_lv_nmos[ids]"
DEVICES = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"), "cap_cmim": ("plus", "minus"),
           "rppd": ("1", "2", "bn"), "rhigh": ("1", "2", "bn")}

# the fine lines in the order that the weights run turns them on: units first, so that after the
# seventh unit each segment adds eight codes and the last level is code 127
LINES = [f"u{j}" for j in range(UNITS)] + [f"s{i}" for i in range(SEGMENTS)]


# measurements

def resonance(frequency, susceptance, magnitude):
    """The tank's resonance: where the susceptance of the whole tank crosses zero upwards, by linear
    interpolation, taking the crossing of largest impedance magnitude if there are several."""
    frequency, susceptance, magnitude = (np.asarray(item, float) for item in (frequency, susceptance, magnitude))
    if not (frequency.shape == susceptance.shape == magnitude.shape) or frequency.size < 3:
        raise MeasureError("frequency, susceptance and magnitude must be arrays of the same length, at least three")
    if not (np.all(np.isfinite(susceptance)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("the admittance holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies are not increasing")
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if index.size == 0:
        raise MeasureError(f"no resonance between {frequency[0]:g} and {frequency[-1]:g} Hz")
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    found = frequency[index] + share * (frequency[index + 1] - frequency[index])
    heights = magnitude[index] + share * (magnitude[index + 1] - magnitude[index])
    return float(found[np.argmax(heights)])


def window_frequencies(edges, windows):
    """Frequency in each (start, stop) window from the rising edges inside it."""
    edges = np.asarray(edges, float)
    result = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise MeasureError(f"{inside.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                               "so the oscillator did not run")
        result.append(measure.frequency(inside))
    return np.array(result)


def tank_conductance(frequency, total_conductance, core_conductance, at):
    """The conductance across the tank of everything but the core, at a frequency."""
    return float(np.interp(at, frequency, total_conductance) - np.interp(at, frequency, core_conductance))


def loop_gain(frequency, total_conductance, core_conductance, at):
    """The core's small-signal loop gain at a frequency: the core's negative conductance over the
    conductance of everything else across the tank."""
    tank = tank_conductance(frequency, total_conductance, core_conductance, at)
    if not tank > 0:
        raise MeasureError(f"the tank's own conductance is {tank:g} S, not positive")
    return -float(np.interp(at, frequency, core_conductance)) / tank


def pushing(low_hz, high_hz, low_v, high_v):
    """The oscillator's pushing in Hz/V: the finite difference of its frequency between two supplies."""
    values = [float(item) for item in (low_hz, high_hz, low_v, high_v)]
    if not all(np.isfinite(values)):
        raise MeasureError("a frequency or supply of the pushing runs is not finite")
    if not (values[0] > 0 and values[1] > 0):
        raise MeasureError("the pushing runs' frequencies must be positive")
    if not values[3] > values[2]:
        raise MeasureError("the second pushing run needs the higher supply")
    return (values[1] - values[0]) / (values[3] - values[2])


def tone_for_peak(push_hz_per_v, tone_hz=TONE_HZ, peak_s=TONE_PEAK, carrier_hz=TARGET_HZ):
    """The amplitude of a supply tone that moves the oscillator's edges by peak_s at its peak, with no
    loop to correct it: the tone frequency-modulates the carrier by pushing times amplitude, whose
    phase deviation is that over the tone frequency, and a divider keeps the time deviation."""
    values = [float(item) for item in (push_hz_per_v, tone_hz, peak_s, carrier_hz)]
    if not all(np.isfinite(values)):
        raise MeasureError("the pushing or the tone is not finite")
    if not (values[1] > 0 and values[2] > 0 and values[3] > 0):
        raise MeasureError("the tone frequency, peak and carrier must be positive")
    if values[0] == 0:
        raise MeasureError("the oscillator shows no pushing, so no tone amplitude follows")
    return 2 * np.pi * values[1] * values[3] * values[2] / abs(values[0])


def correction_terms(ac_hz, conductance):
    """The terms of the correction's fit: a cubic in the resonance, and the tank's conductance, which
    sets the amplitude at a given frequency and differs between the two sides of a carry."""
    scale = np.asarray(ac_hz, float) / TARGET_HZ
    return np.column_stack([scale ** 3, scale ** 2, scale, np.ones_like(scale), np.asarray(conductance, float) * 100])


def corrected_bands(ac_hz, conductance, codes, transient_hz):
    """Band frequencies from the AC resonances, scaled by the ratio of transient to AC frequency. The
    tank's large-signal capacitance follows its amplitude, so the ratio is fitted by least squares
    through the codes that the transients ran, as a cubic in the resonance plus a term in the tank's
    conductance. Returns the corrected frequencies, the ratio for every band, and the transient
    frequency less the corrected one at each transient code."""
    ac_hz, conductance = np.asarray(ac_hz, float), np.asarray(conductance, float)
    codes, transient_hz = np.asarray(codes, int), np.asarray(transient_hz, float)
    if ac_hz.shape != (BANDS,) or conductance.shape != (BANDS,):
        raise MeasureError(f"the AC run must give {BANDS} resonances and conductances")
    terms = correction_terms(ac_hz, conductance)
    if codes.shape != transient_hz.shape or len(set(codes.tolist())) != codes.size or codes.size <= terms.shape[1]:
        raise MeasureError(f"the transients need more than {terms.shape[1]} distinct codes, each with its frequency")
    if codes.min() != 0 or codes.max() != BANDS - 1:
        raise MeasureError("the transients must include both end bands")
    if not (np.all(ac_hz > 0) and np.all(transient_hz > 0) and np.all(np.isfinite(conductance))):
        raise MeasureError("band frequencies must be positive and conductances finite")
    fit = np.linalg.lstsq(terms[codes], transient_hz / ac_hz[codes], rcond=None)[0]
    ratios = terms @ fit
    corrected = ac_hz * ratios
    return corrected, ratios, transient_hz - corrected[codes]


def least_overlap(low_hz, high_hz):
    """The least overlap of adjacent bands as a share of their coarse step, in percent.

    For bands k and k+1 the overlap is f(k+1, fine 127) - f(k, fine 0) and the step is
    f(k, fine 0) - f(k+1, fine 0). A pair whose step is not positive is out of order: it leaves no gap,
    so it is counted and left out of the least. Returns (percent, k, pairs out of order)."""
    low, high = np.asarray(low_hz, float), np.asarray(high_hz, float)
    if low.shape != high.shape or low.size < 2:
        raise MeasureError("band frequencies must be two arrays of the same length, at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a band frequency is not finite")
    step = low[:-1] - low[1:]
    overlap = high[1:] - low[:-1]
    ordered = step > 0
    if not np.any(ordered):
        raise MeasureError("no pair of adjacent bands steps down in frequency")
    share = np.full(step.shape, np.inf)
    share[ordered] = overlap[ordered] / step[ordered] * 100
    band = int(np.argmin(share))
    return float(share[band]), band, int(np.count_nonzero(~ordered))


def line_weights(up_hz, down_hz):
    """Weights of the fine lines from the weights run: up_hz[i] with the first i lines of LINES high, for
    i = 0 to 22, then down_hz[k] with the first 22 - k high as they go low again in reverse order
    (down_hz[0] is the top level itself). Each line's step is the mean of its rise and its fall, which
    cancels a drift that is linear in time and the slow settling that each switching leaves behind.
    Each line's weight is its step over the whole span, so the weights sum to 1, and they stay positive
    when the bank is reversed, whose span is then negative. A bank whose frequency does not move the
    same way at every segment boundary, where one segment replaces the seven units, is refused.
    Returns (segment weights, unit weights, span in Hz)."""
    up_hz, down_hz = np.asarray(up_hz, float), np.asarray(down_hz, float)
    if up_hz.shape != (len(LINES) + 1,) or down_hz.shape != up_hz.shape:
        raise MeasureError(f"the weights run needs {len(LINES) + 1} levels up and as many down")
    if not (np.all(np.isfinite(up_hz)) and np.all(np.isfinite(down_hz))):
        raise MeasureError("a level frequency is not finite")
    rising = np.diff(up_hz)
    falling = -np.diff(down_hz)[::-1]
    steps = (rising + falling) / 2
    span = float(np.sum(steps))
    if span == 0:
        raise MeasureError("the fine bank does not move the frequency")
    steps = steps / span
    segments, units = steps[UNITS:], steps[:UNITS]
    if backwards := np.nonzero(segments <= np.sum(units))[0].tolist():
        raise MeasureError(f"the fine bank is not monotonic where segments {backwards} replace the seven units")
    return segments, units, span


def swing(waves, names, windows):
    """The largest single-ended swing, peak above the mean, of the named nodes within any window."""
    time = waves["time"]
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"no waveform between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        for name in names:
            value = waves[name][inside]
            worst = max(worst, float(np.max(value) - np.mean(value)))
    return worst


def device_peak(waves, devices, start):
    """The worst terminal-to-terminal voltage of any device from start on. devices holds
    (instance, {terminal: vector name}), with "0" for ground. Returns (volts, instance, terminals)."""
    time = waves["time"]
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"the run ends before {start * 1e9:.1f} ns")
    worst = (-1.0, "", "")
    for instance, terminals in devices:
        names = list(terminals.items())
        for i, (first, one) in enumerate(names):
            for second, other in names[i + 1:]:
                if one == other:
                    continue
                for net in (one, other):
                    if net != "0" and net not in waves:
                        raise MeasureError(f"no waveform for {net}, a terminal of {instance}")
                a = waves[one][after] if one != "0" else 0.0
                b = waves[other][after] if other != "0" else 0.0
                value = float(np.max(np.abs(a - b)))
                if value > worst[0]:
                    worst = (value, instance, f"{first}-{second}")
    if worst[0] < 0:
        raise MeasureError("no device terminals to measure")
    return worst


def mean_over(time, value, start, stop):
    """The mean of a waveform over a window, by the trapezoidal rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(value[inside])):
        raise MeasureError(f"no finite waveform between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def logged_value(text, name):
    """The value that a deck echoed into its log as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]!r} in the log is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} in the log is not finite")
    return value


# netlist

def subcircuits(text):
    """Subcircuit definitions of a SPICE text: name -> (ports, [(instance, nets, model)])."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        line = line.split(";", 1)[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            # ngspice keeps a subcircuit's first definition
            name = words[1].lower()
            current = None
            if name not in found:
                current = found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            plain = [word.lower() for word in words if "=" not in word]
            current[1].append((plain[0], plain[1:-1], plain[-1]))
    return found


def flatten(definitions, model, instance, nets):
    """Every kit device under an instance of a subcircuit, as (path, {terminal: vector name}).
    nets maps the subcircuit's ports to the vector names of the nets that they meet."""
    if model not in definitions:
        raise MeasureError(f"no subcircuit {model}")
    ports, children = definitions[model]
    if len(ports) != len(nets):
        raise MeasureError(f"{instance} gives {model} {len(nets)} nets for {len(ports)} ports")
    local = dict(zip(ports, nets))
    found = []
    for name, connections, child in children:
        mapped = [local.get(net, "0" if net == "0" else f"{instance}.{net}") for net in connections]
        if child in DEVICES:
            if len(mapped) != len(DEVICES[child]):
                raise MeasureError(f"{instance}.{name} gives {child} {len(mapped)} nets")
            found.append((f"{instance}.{name}", dict(zip(DEVICES[child], mapped))))
        else:
            found += flatten(definitions, child, f"{instance}.{name}", mapped)
    return found


# decks

def common_lines(title, header, netlist, vdd, coarse, divider=True, analog=None):
    analog = vdd if analog is None else analog
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{ASSEMBLY}"', ".option method=trap",
             "",
             "* supplies through the package, 1 nH and 0.5 ohm each, and en from vdda as the IP ties it",
             f"vanalog analog_pad 0 {analog:g}", "ranalog analog_pad analog_wire 0.5", "lanalog analog_wire vdda 1n",
             f"vdigital digital_pad 0 {vdd}", "rdigital digital_pad digital_wire 0.5", "ldigital digital_wire vddd 1n",
             f"ven en 0 {analog:g}", "", "* coarse code, binary, through a sg13g2_buf_4 driver"]
    for bit in range(7):
        level = vdd if (coarse >> bit) & 1 else 0
        lines += [f"vc{bit} c{bit}_source 0 {level}", f"rc{bit} c{bit}_source c{bit} {LINE_RESISTANCE:g}"]
    lines += ["", "* the oscillator with the /2 and its wire as the buffer's load",
              "xdco vdda vddd 0 en c0 c1 c2 c3 c4 c5 c6 " + " ".join(f"s{i}" for i in range(SEGMENTS)) + " "
              + " ".join(f"u{j}" for j in range(UNITS)) + " outp outn out stave_dco", "cwire out 0 10f"]
    if divider:
        lines += ["xdivider out q600 q600_b vddd 0 stave_div2", "cthree q600 0 5f", ""]
    else:
        # the /2's charge-held nodes have no DC solution, and the gmin search for one would cost each
        # operating point half a second, so the small-signal deck loads the buffer with the /2's clock gates
        lines += ["cdivider out 0 6f", ""]
    return lines


def ac_deck(header, netlist, vdd, names):
    """Every band at fine codes 0 and 127 in one run: the tank's differential admittance with a 1 A
    current across it, and the core's own admittance from a copy of the core and its bias held at the
    tank's operating point."""
    lines = common_lines("STAVE oscillator bands, small-signal resonance", header, netlist, vdd, 0, divider=False)
    lines += ["* fine lines, all at one level through a sg13g2_buf_4 driver", "vfine fine_source 0 0"]
    lines += [f"rf{line} fine_source {line} {LINE_RESISTANCE:g}" for line in LINES]
    lines += ["", "* differential test current", "itest outn outp dc 0 ac 1", "",
              "* the core alone at the tank's operating point, on a supply of its own",
              "vcopy copy_supply 0 1", "xcopybias copy_supply 0 copy_supply copy_vbn stave_bias",
              "xcopycore copy_outp copy_outn copy_vbn copy_supply 0 stave_dco_core",
              "vholdp copy_outp 0 dc 1 ac 0.5", "vholdn copy_outn 0 dc 1 ac -0.5", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for coarse, fine, name in names:
        for bit in range(7):
            lines.append(f"alter vc{bit} dc = {vdd if (coarse >> bit) & 1 else 0}")
        lines += [f"alter vfine dc = {vdd if fine else 0}", "op"]
        if (coarse, fine) == (BANDS - 1, 0):
            lines += [f"let tail_current = {TAIL_CURRENT}", 'echo "tail_current_a = $&tail_current"']
        lines += ["let held_p = v(outp)", "let held_n = v(outn)",
                  "let held_supply = v(vdda)", "alter vholdp dc = $&held_p", "alter vholdn dc = $&held_n",
                  "alter vcopy dc = $&held_supply",
                  f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                  "let admittance = 1/(v(outp) - v(outn))", "let core = -i(vholdp)",
                  "let total_conductance = real(admittance)", "let susceptance = imag(admittance)",
                  "let magnitude = abs(v(outp) - v(outn))", "let core_conductance = real(core)",
                  f"wrdata {name} total_conductance susceptance magnitude core_conductance", "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(title, header, netlist, vdd, coarse, switching, stop, nets, high=(), analog=None):
    """A transient at one coarse code from a differential initial condition on the tank; switching maps
    a fine line to the times at which it rises and falls in turn, a line in high is high throughout,
    and any other stays low. analog is vdda's source, the corner's supply unless given."""
    lines = common_lines(title, header, netlist, vdd, coarse, analog=analog)
    lines.append("* fine lines, switching at their times through a sg13g2_buf_4 driver")
    for line in LINES:
        if line in high:
            lines.append(f"v{line} {line}_source 0 {vdd:g}")
        else:
            points = [(0.0, 0)]
            for index, at in enumerate(switching.get(line, [])):
                rising = index % 2 == 0
                points += [(at, 0 if rising else vdd), (at + EDGE, vdd if rising else 0)]
            lines.append(f"v{line} {line}_source 0 pwl(" + " ".join(f"{at:.6g} {level:g}" for at, level in points)
                         + ")")
        lines.append(f"r{line} {line}_source {line} {LINE_RESISTANCE:g}")
    middle = 0.6 * (vdd if analog is None else analog)
    lines += ["", "* the tank starts from a small differential voltage near its common mode",
              f".ic v(outp)={middle + START_ACROSS / 2:.6g} v(outn)={middle - START_ACROSS / 2:.6g}",
              "* the bias's filter bypass starts on, as it is in the first microseconds after en rises, because the",
              "* tail's drain steps up as the tank starts and through its overlap capacitance would leave the",
              "* filtered gate 0.3 to 0.5 mV high for the filter's 24 us",
              f".ic v(xdco.xbias.release)={vdd if analog is None else analog}",
              f".tran {STEP_LIMIT:.4g} {stop:.6g} 0 {STEP_LIMIT:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
              "wrdata waves.txt " + " ".join(f"v({net})" for net in nets) + " i(vanalog)", "rusage time", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck, text, environment):
    """Write and run a deck in its folder; returns the CPU seconds that ngspice took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    return runs.ngspice(folder, deck, environment, log=f"{Path(deck).stem}.log")[1]


def read_ac(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no AC output {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    wanted = ["frequency", "total_conductance", "susceptance", "magnitude", "core_conductance"]
    if names != wanted:
        raise MeasureError(f"{path.name} has columns {names}, not {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numbers") from None
        if len(row) != len(wanted):
            raise MeasureError(f"{path.name} line {number} has {len(row)} columns")
        rows.append(row)
    if len(rows) != AC_POINTS:
        raise MeasureError(f"{path.name} holds {len(rows)} frequencies, not {AC_POINTS}")
    return dict(zip(wanted, np.array(rows).T))


# characterisation

def characterise(folder, header, netlist, environment, weights=True):
    """Characterise the oscillator at the corner of the given model header.

    folder: a run folder of its own. header, netlist: the corner's model header and the leaf cells
    ($SIGNOFF_HEADER and $SIGNOFF_NETLIST). environment: the environment for ngspice, with PDK_ROOT and
    the ngspice start-up folder.

    Every band's resonance comes from an AC run at fine codes 0 and 127. Transients at coarse codes
    0, 31, 32, 63, 64, 95, 96 and 127 (trapezoidal integration at 50 steps a 1.2 GHz cycle, as the loop
    decks use) give the ratio of the running frequency to the resonance, which is fitted (a cubic in the
    resonance and a term in the tank's conductance) and applied to every band. A last transient at the
    band nearest 1.2 GHz turns the fine lines on one by one (the units, then the segments) and off again
    in reverse order, and gives each line's weight. With weights=False that run is left out (it is
    about 60% of the CPU time), and so are the keys that it gives.

    Returns a dict, also written to folder/oscillator.json:
      band_low_hz, band_high_hz: 128 frequencies each, at fine code 0 and 127, after the correction.
        For a bank that runs the wrong way, band_high_hz lies below band_low_hz.
      segment_weight (15), unit_weight (7): each line's step as a share of the span at the weights
        band; they sum to 1, and the band's frequency is band_low_hz + span x (weights of the lines high).
      ac_low_hz, ac_high_hz: the resonances before the correction.
      correction: the transient codes and, at fine 0 and 127, the transient frequencies, the fitted
        ratios and the residuals (transient less corrected frequency).
      weights_band, weights_level_hz (45 levels, up to code 127 and down again), weights_swing_v,
        fine_lsb_hz: the weights run; fine_lsb_hz is the span over 127, negative for a reversed bank.
      swing_v: the largest single-ended swing (peak above the mean) in any measuring window.
      peak_v, peak_device, peak_terminals: the worst terminal-to-terminal voltage of any device in the
        oscillator over every transient, after the first 10 ns.
      startup_gain: the core's small-signal loop gain at coarse 127, fine 0.
      tail_a: the tail's drain current at the operating point of coarse 127, fine 0, where the start-up
        gain is taken.
      analog_supply_a: the mean current from vdda while the oscillator runs at coarse 127, fine 0, the
        core and the bias together.
      cpu_seconds: ngspice's CPU time for all runs on one thread."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corners.supply_voltage(header, environment)
    cpu = 0.0
    nets, devices = probes(netlist)

    # small-signal resonance of every band
    names = [(coarse, fine, f"ac_{coarse}_{fine}.txt") for coarse in range(BANDS) for fine in (0, TOP)]
    cpu += run_ngspice(folder / "ac", "bands.sp", ac_deck(header, netlist, vdd, names), environment)
    ac = {(coarse, fine): read_ac(folder / "ac" / name) for coarse, fine, name in names}
    ac_hz, conductance = {}, {}
    for fine in (0, TOP):
        resonances = [ac[coarse, fine] for coarse in range(BANDS)]
        ac_hz[fine] = np.array([resonance(run["frequency"], run["susceptance"], run["magnitude"]) for run in resonances])
        conductance[fine] = np.array([tank_conductance(run["frequency"], run["total_conductance"],
                                                       run["core_conductance"], at)
                                      for run, at in zip(resonances, ac_hz[fine])])
    start = ac[BANDS - 1, 0]
    startup = loop_gain(start["frequency"], start["total_conductance"], start["core_conductance"], ac_hz[0][-1])
    tail = logged_value((folder / "ac" / "bands.log").read_text(), "tail_current_a")

    # running frequency at the carries, fine 0 then 127
    windows = [(START, START + WINDOW), (START + 2 * WINDOW + SETTLE, START + 3 * WINDOW + SETTLE)]
    switch_at = START + WINDOW + SETTLE / 2

    def carry(coarse):
        run = folder / f"coarse_{coarse}"
        text = transient_deck(f"STAVE oscillator at coarse {coarse}, fine 0 then 127", header, netlist, vdd, coarse,
                              {line: [switch_at] for line in LINES}, windows[-1][1], nets)
        seconds = run_ngspice(run, "oscillator.sp", text, environment)
        waves = measure.read_wrdata(run / "waves.txt")
        edges = measure.crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0)
        low, high = window_frequencies(edges, windows)
        supply = -mean_over(waves["time"], waves["i(vanalog)"], *windows[0])
        return (low, high, swing(waves, ["v(outp)", "v(outn)"], windows), device_peak(waves, devices, PEAK_FROM),
                seconds, supply)

    carried = runs.side_by_side([lambda coarse=coarse: carry(coarse) for coarse in CARRIES])
    analog_supply = carried[CARRIES.index(BANDS - 1)][5]
    carried = [run[:5] for run in carried]
    running = {0: [low for low, *_ in carried], TOP: [high for _, high, *_ in carried]}
    worst_swing = max(run_swing for _, _, run_swing, _, _ in carried)
    peak = max(run_peak for *_, run_peak, _ in carried)
    cpu += sum(seconds for *_, seconds in carried)
    low_hz, low_ratio, low_residual = corrected_bands(ac_hz[0], conductance[0], CARRIES, running[0])
    high_hz, high_ratio, high_residual = corrected_bands(ac_hz[TOP], conductance[TOP], CARRIES, running[TOP])

    result = {"band_low_hz": low_hz.tolist(), "band_high_hz": high_hz.tolist(),
              "ac_low_hz": ac_hz[0].tolist(), "ac_high_hz": ac_hz[TOP].tolist(),
              "correction": {"codes": list(CARRIES), "low_hz": running[0], "high_hz": running[TOP],
                             "low_ratio": low_ratio[list(CARRIES)].tolist(),
                             "high_ratio": high_ratio[list(CARRIES)].tolist(),
                             "low_residual_hz": low_residual.tolist(), "high_residual_hz": high_residual.tolist()},
              "startup_gain": startup, "tail_a": tail, "analog_supply_a": analog_supply}
    result.update({"swing_v": worst_swing, "peak_v": peak[0], "peak_device": peak[1], "peak_terminals": peak[2],
                   "cpu_seconds": cpu})
    if weights:
        return add_weights(folder, header, netlist, environment, result)
    (folder / "oscillator.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def probes(netlist):
    """The oscillator's nets and its devices with their terminals as ngspice vectors."""
    definitions = subcircuits(Path(netlist).read_text() + "\n" + ASSEMBLY.read_text())
    ports = ["vdda", "vddd", "0", "en", *(f"c{bit}" for bit in range(7)), *(f"s{i}" for i in range(SEGMENTS)),
             *(f"u{j}" for j in range(UNITS)), "outp", "outn", "out"]
    devices = flatten(definitions, "stave_dco", "xdco", ports)
    nets = sorted({net for _, terminals in devices for net in terminals.values() if net != "0"})
    devices = [(instance, {terminal: net if net == "0" else f"v({net})" for terminal, net in terminals.items()})
               for instance, terminals in devices]
    return nets, devices


def add_weights(folder, header, netlist, environment, result):
    """The fine lines one by one at the band nearest 1.2 GHz, up and down again, for a result of
    characterise made with weights=False: adds the weights run's keys, takes its swing and device
    peak into the worst, adds its CPU time and writes oscillator.json again."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    vdd = corners.supply_voltage(header, environment)
    nets, devices = probes(netlist)
    seconds, band_swing, band_peak = weights_run(folder / "weights", header, netlist, environment, vdd, nets, devices,
                                                 np.array(result["band_low_hz"]), np.array(result["band_high_hz"]),
                                                 result)
    peak = max((result["peak_v"], result["peak_device"], result["peak_terminals"]), band_peak)
    result.update({"swing_v": max(result["swing_v"], band_swing), "peak_v": peak[0], "peak_device": peak[1],
                   "peak_terminals": peak[2], "cpu_seconds": result["cpu_seconds"] + seconds})
    (folder / "oscillator.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def nearest_band(low_hz, high_hz):
    """The band whose mid-scale frequency lies nearest 1.2 GHz."""
    return int(np.argmin(np.abs((np.asarray(low_hz) + np.asarray(high_hz)) / 2 - TARGET_HZ)))


def pushing_runs(folder, header, netlist, environment, result):
    """The oscillator's pushing on vdda, for a result of characterise: two transients at the band nearest
    1.2 GHz and fine code 64, with vdda PUSH_STEP below and above the corner's supply, each measured
    over the carries' first window. Returns the keys pushing_hz_per_v, pushing_band, pushing_supply_v,
    pushing_level_hz and cpu_seconds, and leaves result alone."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    vdd = corners.supply_voltage(header, environment)
    nets, _ = probes(netlist)
    band = nearest_band(result["band_low_hz"], result["band_high_hz"])
    high = set(LINES[UNITS:UNITS + PUSH_FINE // 8])
    supplies = (vdd - PUSH_STEP, vdd + PUSH_STEP)

    def run(index):
        text = transient_deck(f"STAVE oscillator at coarse {band}, fine {PUSH_FINE}, vdda {supplies[index]:g} V",
                              header, netlist, vdd, band, {}, START + WINDOW, nets, high=high,
                              analog=supplies[index])
        seconds = run_ngspice(folder / f"supply_{index}", "oscillator.sp", text, environment)
        waves = measure.read_wrdata(folder / f"supply_{index}" / "waves.txt")
        edges = measure.crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0)
        return window_frequencies(edges, [(START, START + WINDOW)])[0], seconds

    (low_hz, first), (high_hz, second) = runs.side_by_side([lambda: run(0), lambda: run(1)])
    return {"pushing_hz_per_v": pushing(low_hz, high_hz, *supplies), "pushing_band": band,
            "pushing_supply_v": list(supplies), "pushing_level_hz": [low_hz, high_hz], "cpu_seconds": first + second}


def weights_run(folder, header, netlist, environment, vdd, nets, devices, low_hz, high_hz, result):
    """The weights run at the band nearest 1.2 GHz. Adds its keys to result and returns its CPU
    seconds, its swing and its worst device peak."""
    band = nearest_band(low_hz, high_hz)
    levels = [(WEIGHTS_START, WEIGHTS_START + WEIGHTS_WINDOW)]
    switching = {line: [] for line in LINES}
    for line in LINES + LINES[::-1]:
        at = levels[-1][1]
        switching[line].append(at)
        levels.append((at + WEIGHTS_SETTLE, at + WEIGHTS_SETTLE + WEIGHTS_WINDOW))
    text = transient_deck(f"STAVE oscillator fine lines one by one at coarse {band}, up and down", header, netlist,
                          vdd, band, switching, levels[-1][1], nets)
    cpu = run_ngspice(folder, "oscillator.sp", text, environment)
    waves = measure.read_wrdata(Path(folder) / "waves.txt")
    edges = measure.crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0)
    level_hz = window_frequencies(edges, levels)
    top = len(LINES)
    segment_weight, unit_weight, span = line_weights(level_hz[:top + 1], level_hz[top:])
    band_swing = swing(waves, ["v(outp)", "v(outn)"], levels)
    result.update({"segment_weight": segment_weight.tolist(), "unit_weight": unit_weight.tolist(),
                   "weights_band": band, "weights_level_hz": level_hz.tolist(), "weights_swing_v": band_swing,
                   "fine_lsb_hz": span / TOP})
    return cpu, band_swing, device_peak(waves, devices, PEAK_FROM)


def main():
    arguments = corners.arguments()
    folder = Path(arguments.folder).resolve()
    header, netlist, environment = corners.cells(arguments.corner, folder, LEAVES)
    result = characterise(folder, header, netlist, environment, weights=False)
    # the pushing runs go beside the weights run, which takes most of the bench's time
    _, pushed = runs.side_by_side([lambda: add_weights(folder, header, netlist, environment, result),
                                   lambda: pushing_runs(folder / "pushing", header, netlist, environment, result)])
    result.update({key: value for key, value in pushed.items() if key != "cpu_seconds"})
    result["cpu_seconds"] += pushed["cpu_seconds"]
    (folder / "oscillator.json").write_text(json.dumps(result, indent=1) + "\n")
    low, high = np.array(result["band_low_hz"]), np.array(result["band_high_hz"])
    overlap, band, disordered = least_overlap(low, high)
    ratios = np.array(result["correction"]["low_ratio"] + result["correction"]["high_ratio"])
    residuals = np.abs(result["correction"]["low_residual_hz"] + result["correction"]["high_residual_hz"])
    print("oscillator bands from AC resonances corrected by transients (schematic)", file=sys.stderr)
    print(f"worst device peak on {result['peak_device']} ({result['peak_terminals']})", file=sys.stderr)
    figures = {"f_low_ghz": min(low.min(), high.min()) / 1e9, "f_high_ghz": max(low.max(), high.max()) / 1e9,
               "overlap_pct": overlap, "overlap_band": band, "bands_out_of_order": disordered,
               "swing_v": result["swing_v"], "peak_v": result["peak_v"], "startup_gain": result["startup_gain"],
               "tail_ma": result["tail_a"] * 1e3, "analog_supply_ma": result["analog_supply_a"] * 1e3,
               "pushing_mhz_per_v": result["pushing_hz_per_v"] / 1e6,
               "vdda_tone_1ps_uv": tone_for_peak(result["pushing_hz_per_v"]) * 1e6,
               "fine_lsb_khz": result["fine_lsb_hz"] / 1e3, "weights_band": result["weights_band"],
               "correction_min_pct": (ratios.min() - 1) * 100, "correction_max_pct": (ratios.max() - 1) * 100,
               "correction_residual_khz": residuals.max() / 1e3,
               "cpu_minutes": result["cpu_seconds"] / 60}
    for name, value in figures.items():
        print(f"{name} = {measure.fmt(value if isinstance(value, int) else float(value))}")
    # the project's startup_gain row holds the gain to the plan's margin, so a low gain is printed and
    # judged there, and only a gain that was not measured stops the bench
    if not np.isfinite(result["startup_gain"]):
        raise MeasureError("the core's start-up gain in the highest-capacitance band was not measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

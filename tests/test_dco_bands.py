import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_bands  # noqa: E402
from measure import MeasureError  # noqa: E402


def tank(frequency, inductance=3e-9, capacitance=5.86e-12, conductance=5e-3):
    omega = 2 * np.pi * frequency
    admittance = conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return admittance.imag, np.abs(1 / admittance)


def grid():
    return np.linspace(dco_bands.AC_START, dco_bands.AC_STOP, dco_bands.AC_POINTS)


# resonance

def test_resonance_of_a_parallel_tank():
    frequency = grid()
    susceptance, magnitude = tank(frequency)
    expected = 1 / (2 * np.pi * np.sqrt(3e-9 * 5.86e-12))
    assert dco_bands.resonance(frequency, susceptance, magnitude) == pytest.approx(expected, rel=2e-5)


def test_resonance_doubles_with_a_quarter_of_the_capacitance():
    frequency = np.linspace(0.5e9, 3e9, 2001)
    low = dco_bands.resonance(frequency, *tank(frequency, capacitance=8e-12))
    high = dco_bands.resonance(frequency, *tank(frequency, capacitance=2e-12))
    assert high / low == pytest.approx(2, rel=1e-4)


def test_resonance_with_the_sign_swapped_is_not_found():
    frequency = grid()
    susceptance, magnitude = tank(frequency)
    with pytest.raises(MeasureError):
        dco_bands.resonance(frequency, -susceptance, magnitude)


@pytest.mark.parametrize("first, second", [(5e-3, 1e-3), (1e-3, 5e-3)])
def test_resonance_takes_the_sharper_of_two_in_either_order(first, second):
    frequency = np.linspace(0.5e9, 3e9, 5001)
    one = tank(frequency, capacitance=8e-12, conductance=first)
    two = tank(frequency, capacitance=2e-12, conductance=second)
    susceptance = np.where(frequency < 1.4e9, one[0], two[0])
    magnitude = np.where(frequency < 1.4e9, one[1], two[1])
    found = dco_bands.resonance(frequency, susceptance, magnitude)
    sharper = 8e-12 if first < second else 2e-12
    assert found == pytest.approx(1 / (2 * np.pi * np.sqrt(3e-9 * sharper)), rel=1e-4)


def test_resonance_fails_on_garbled_input():
    frequency = grid()
    susceptance, magnitude = tank(frequency)
    with pytest.raises(MeasureError):
        dco_bands.resonance(frequency, np.where(frequency > 1.2e9, np.nan, susceptance), magnitude)
    with pytest.raises(MeasureError):
        dco_bands.resonance(frequency[:-1], susceptance, magnitude)
    with pytest.raises(MeasureError):
        dco_bands.resonance(frequency[::-1], susceptance, magnitude)
    with pytest.raises(MeasureError):
        dco_bands.resonance(frequency, np.full(frequency.shape, -1.0), magnitude)


# loop gain

def test_loop_gain_is_the_core_over_the_tank():
    frequency = grid()
    core = np.full(frequency.shape, -15e-3)
    total = core + 5e-3
    assert dco_bands.loop_gain(frequency, total, core, 1.2e9) == pytest.approx(3.0)
    assert dco_bands.loop_gain(frequency, core * 2 + 5e-3, core * 2, 1.2e9) == pytest.approx(6.0)


def test_loop_gain_fails_without_a_lossy_tank():
    frequency = grid()
    core = np.full(frequency.shape, -15e-3)
    with pytest.raises(MeasureError):
        dco_bands.loop_gain(frequency, core - 1e-3, core, 1.2e9)


# frequency in windows

def test_window_frequencies_follow_a_step():
    edges = np.concatenate([np.arange(0, 20e-9, 1 / 1.2e9), 20e-9 + np.arange(1, 30) / 0.6e9])
    found = dco_bands.window_frequencies(edges, [(2e-9, 18e-9), (22e-9, 45e-9)])
    assert found == pytest.approx([1.2e9, 0.6e9], rel=1e-9)


def test_window_without_edges_fails():
    edges = np.arange(0, 20e-9, 1 / 1.2e9)
    with pytest.raises(MeasureError):
        dco_bands.window_frequencies(edges, [(25e-9, 35e-9)])


# the transient correction

def model_bands():
    codes = np.arange(dco_bands.BANDS)
    ac_hz = 1.45e9 - 3.2e6 * codes
    conductance = 6e-3 + 2e-5 * (codes % 32)
    terms = dco_bands.correction_terms(ac_hz, conductance)
    ratio = terms @ np.array([0.01, -0.05, 0.02, 1.0, 0.3])
    return ac_hz, conductance, ac_hz * ratio


def test_correction_recovers_a_ratio_of_its_own_form():
    ac_hz, conductance, true_hz = model_bands()
    codes = np.array(dco_bands.CARRIES)
    corrected, ratios, residual = dco_bands.corrected_bands(ac_hz, conductance, codes, true_hz[codes])
    assert corrected == pytest.approx(true_hz, rel=1e-9)
    assert np.max(np.abs(residual)) < 1.0


def test_correction_follows_the_transients_not_the_resonances():
    ac_hz, conductance, _ = model_bands()
    codes = np.array(dco_bands.CARRIES)
    corrected, ratios, _ = dco_bands.corrected_bands(ac_hz, conductance, codes, 0.5 * ac_hz[codes])
    assert corrected == pytest.approx(0.5 * ac_hz, rel=1e-9)
    assert ratios == pytest.approx(0.5, rel=1e-9)


def test_correction_fails_on_short_or_garbled_input():
    ac_hz, conductance, true_hz = model_bands()
    with pytest.raises(MeasureError):
        dco_bands.corrected_bands(ac_hz, conductance, np.array([0, 64, 127]), true_hz[[0, 64, 127]])
    with pytest.raises(MeasureError):
        codes = np.array([1, 31, 32, 63, 64, 95, 96, 127])
        dco_bands.corrected_bands(ac_hz, conductance, codes, true_hz[codes])
    with pytest.raises(MeasureError):
        codes = np.array(dco_bands.CARRIES)
        dco_bands.corrected_bands(ac_hz[:-1], conductance[:-1], codes, true_hz[codes])
    with pytest.raises(MeasureError):
        codes = np.array(dco_bands.CARRIES)
        dco_bands.corrected_bands(ac_hz, np.where(ac_hz > 1.3e9, np.nan, conductance), codes, true_hz[codes])


# overlap

def bands(step=3e6, span=9e6, count=8):
    low = 1.4e9 - step * np.arange(count)
    return low, low + span


def test_overlap_of_uniform_bands():
    low, high = bands()
    share, band, disordered = dco_bands.least_overlap(low, high)
    assert share == pytest.approx(200.0)
    assert disordered == 0


def test_overlap_halves_when_the_step_doubles():
    low, high = bands(step=3e6, span=6e6)
    assert dco_bands.least_overlap(low, high)[0] == pytest.approx(100.0)
    low, high = bands(step=6e6, span=6e6)
    assert dco_bands.least_overlap(low, high)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("narrow", [1, 5])
def test_overlap_picks_the_least_wherever_it_lies(narrow):
    low, high = bands()
    low[narrow + 1:] -= 2e6
    high[narrow + 1:] -= 2e6
    share, band, _ = dco_bands.least_overlap(low, high)
    assert band == narrow
    assert share == pytest.approx((9e6 - 5e6) / 5e6 * 100)


def test_a_gap_reads_negative():
    low, high = bands(step=3e6, span=2e6)
    assert dco_bands.least_overlap(low, high)[0] == pytest.approx(-100 / 3)


def test_a_reversed_bank_reads_as_a_gap():
    low, high = bands()
    assert dco_bands.least_overlap(high, low)[0] < 0


def test_a_pair_out_of_order_is_counted_and_left_out():
    low, high = bands()
    low[3:] += 4e6
    high[3:] += 4e6
    share, band, disordered = dco_bands.least_overlap(low, high)
    assert disordered == 1
    assert band != 2
    assert share == pytest.approx(200.0)


def test_overlap_fails_on_garbled_bands():
    low, high = bands()
    with pytest.raises(MeasureError):
        dco_bands.least_overlap(low, high[:-1])
    with pytest.raises(MeasureError):
        dco_bands.least_overlap(np.where(low > 1.39e9, np.nan, low), high)
    with pytest.raises(MeasureError):
        dco_bands.least_overlap(low[:1], high[:1])


# fine-line weights

def steps(unit_hz=60e3):
    values = np.array([unit_hz] * dco_bands.UNITS + [8 * unit_hz] * dco_bands.SEGMENTS)
    values[2] = 1.5 * unit_hz
    values[dco_bands.UNITS + 4] = 9 * unit_hz
    return values


def run_levels(values, start=1.2e9, drift=0.0):
    """Levels of the weights run, up then down, with a drift added to each level in turn."""
    up = start + np.concatenate([[0.0], np.cumsum(values)])
    down = up[::-1]
    levels = np.concatenate([up, down[1:]]) + drift * np.arange(2 * len(values) + 1)
    return levels[:len(values) + 1], levels[len(values):]


def test_line_weights_of_a_known_bank():
    segment, unit, span = dco_bands.line_weights(*run_levels(steps()))
    total = 60e3 * (6 + 1.5 + 8 * 14 + 9)
    assert span == pytest.approx(total)
    assert unit[0] == pytest.approx(60e3 / total)
    assert unit[2] == pytest.approx(1.5 * 60e3 / total)
    assert segment[0] == pytest.approx(8 * 60e3 / total)
    assert segment[4] == pytest.approx(9 * 60e3 / total)
    assert np.sum(segment) + np.sum(unit) == pytest.approx(1.0)


def test_line_weights_cancel_a_linear_drift():
    plain = dco_bands.line_weights(*run_levels(steps()))
    drifting = dco_bands.line_weights(*run_levels(steps(), drift=20e3))
    assert drifting[0] == pytest.approx(plain[0], rel=1e-9)
    assert drifting[1] == pytest.approx(plain[1], rel=1e-9)
    assert drifting[2] == pytest.approx(plain[2], rel=1e-9)


@pytest.mark.parametrize("segment", range(15))
def test_line_weights_refuse_a_bank_that_falls_at_a_segment_boundary(segment):
    values = steps()
    values[dco_bands.UNITS + segment] = 7.4 * 60e3
    with pytest.raises(MeasureError, match=rf"\[{segment}\]"):
        dco_bands.line_weights(*run_levels(values))
    values[dco_bands.UNITS + segment] = 7.6 * 60e3
    dco_bands.line_weights(*run_levels(values))


def test_line_weights_refuse_units_that_outweigh_a_segment():
    values = steps()
    values[:dco_bands.UNITS] *= 1.2
    with pytest.raises(MeasureError):
        dco_bands.line_weights(*run_levels(values))
    reversed_values = -values
    with pytest.raises(MeasureError):
        dco_bands.line_weights(*run_levels(reversed_values))


def test_line_weights_of_a_reversed_bank_keep_their_sign():
    forward = dco_bands.line_weights(*run_levels(steps()))
    reverse = dco_bands.line_weights(*run_levels(-steps()))
    assert reverse[2] == pytest.approx(-forward[2])
    assert reverse[0] == pytest.approx(forward[0])
    assert reverse[1] == pytest.approx(forward[1])


def test_line_weights_follow_a_doubled_unit():
    one = dco_bands.line_weights(*run_levels(steps(60e3)))
    two = dco_bands.line_weights(*run_levels(steps(120e3)))
    assert two[2] == pytest.approx(2 * one[2])
    assert two[1] == pytest.approx(one[1])


def test_line_weights_fail_on_garbled_levels():
    up, down = run_levels(steps())
    with pytest.raises(MeasureError):
        dco_bands.line_weights(up[:-1], down)
    with pytest.raises(MeasureError):
        dco_bands.line_weights(np.full(up.shape, 1.2e9), np.full(down.shape, 1.2e9))
    broken = up.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        dco_bands.line_weights(broken, down)


# swing and device peak

def waves(amplitude_p=0.4, amplitude_n=0.3):
    time = np.linspace(0, 40e-9, 20001)
    phase = 2 * np.pi * 1.2e9 * time
    return {"time": time, "v(outp)": 0.75 + amplitude_p * np.sin(phase), "v(outn)": 0.75 - amplitude_n * np.sin(phase),
            "v(vdda)": np.full(time.shape, 1.2)}


@pytest.mark.parametrize("first, second", [(0.4, 0.3), (0.3, 0.4)])
def test_swing_takes_the_larger_side_in_either_order(first, second):
    found = dco_bands.swing(waves(first, second), ["v(outp)", "v(outn)"], [(10e-9, 30e-9)])
    assert found == pytest.approx(0.4, rel=1e-3)


def test_swing_doubles_with_the_amplitude():
    one = dco_bands.swing(waves(0.2, 0.2), ["v(outp)"], [(10e-9, 30e-9)])
    two = dco_bands.swing(waves(0.4, 0.4), ["v(outp)"], [(10e-9, 30e-9)])
    assert two / one == pytest.approx(2, rel=1e-3)


def test_swing_fails_outside_the_run():
    with pytest.raises(MeasureError):
        dco_bands.swing(waves(), ["v(outp)"], [(50e-9, 60e-9)])


@pytest.mark.parametrize("reverse", [False, True])
def test_device_peak_finds_the_worst_device_in_either_order(reverse):
    devices = [("x.across", {"plus": "v(outp)", "minus": "v(outn)"}),
               ("x.pmos", {"d": "v(outp)", "s": "v(vdda)"})]
    if reverse:
        devices.reverse()
    volts, instance, terminals = dco_bands.device_peak(waves(0.4, 0.3), devices, 10e-9)
    assert volts == pytest.approx(1.2 - 0.35, rel=1e-3)
    assert (instance, terminals) == ("x.pmos", "d-s")
    volts, instance, terminals = dco_bands.device_peak(waves(0.4, 0.6), devices, 10e-9)
    assert volts == pytest.approx(1.0, rel=1e-3)
    assert (instance, terminals) == ("x.across", "plus-minus")


def test_device_peak_counts_ground_terminals():
    volts, _, terminals = dco_bands.device_peak(waves(0.4, 0.3), [("x.m1", {"d": "v(outp)", "s": "0"})], 10e-9)
    assert volts == pytest.approx(1.15, rel=1e-3)
    assert terminals == "d-s"


def test_device_peak_fails_on_a_missing_net():
    with pytest.raises(MeasureError):
        dco_bands.device_peak(waves(), [("x.m1", {"d": "v(tail)", "s": "0"})], 10e-9)


# netlist

NETLIST = """
.subckt inner a b vss
XM1 a b mid vss sg13_lv_nmos w=1u l=0.13u ; comment
XC1 mid vss cap_cmim w=5u
+ l=5u
.ends
.subckt outer p n vss
Xone p n vss inner
XR1 p 0 vss rppd w=0.5u l=10u
XR2 n p vss rhigh w=0.5u l=184u
.ends
"""


def test_flatten_names_every_device_by_its_vectors():
    definitions = dco_bands.subcircuits(NETLIST)
    devices = dict(dco_bands.flatten(definitions, "outer", "xtop", ["outp", "outn", "0"]))
    assert devices["xtop.xone.xm1"] == {"d": "outp", "g": "outn", "s": "xtop.xone.mid", "b": "0"}
    assert devices["xtop.xone.xc1"] == {"plus": "xtop.xone.mid", "minus": "0"}
    assert devices["xtop.xr1"] == {"1": "outp", "2": "0", "bn": "0"}
    assert devices["xtop.xr2"] == {"1": "outn", "2": "outp", "bn": "0"}


def test_flatten_fails_on_a_wrong_port_count_or_model():
    definitions = dco_bands.subcircuits(NETLIST)
    with pytest.raises(MeasureError):
        dco_bands.flatten(definitions, "outer", "xtop", ["outp", "0"])
    with pytest.raises(MeasureError):
        dco_bands.flatten(definitions, "missing", "xtop", ["outp"])


# AC output files

def write_ac(path, rows, header="frequency total_conductance susceptance magnitude core_conductance"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_ac_reads_its_columns(tmp_path):
    rows = [[1e9 + i, 1e-3, -1 + i * 0.01, 100.0, -2e-3] for i in range(dco_bands.AC_POINTS)]
    write_ac(tmp_path / "ac.txt", rows)
    columns = dco_bands.read_ac(tmp_path / "ac.txt")
    assert columns["susceptance"][1] == pytest.approx(-0.99)


def test_read_ac_fails_on_garbled_files(tmp_path):
    rows = [[1e9 + i, 1e-3, -1.0, 100.0, -2e-3] for i in range(dco_bands.AC_POINTS)]
    with pytest.raises(MeasureError):
        dco_bands.read_ac(tmp_path / "none.txt")
    write_ac(tmp_path / "short.txt", rows[:-1])
    with pytest.raises(MeasureError):
        dco_bands.read_ac(tmp_path / "short.txt")
    write_ac(tmp_path / "columns.txt", rows, header="frequency susceptance")
    with pytest.raises(MeasureError):
        dco_bands.read_ac(tmp_path / "columns.txt")
    header = "frequency total_conductance susceptance magnitude core_conductance"
    (tmp_path / "words.txt").write_text(header + "\n1e9 x 1 1 1\n")
    with pytest.raises(MeasureError):
        dco_bands.read_ac(tmp_path / "words.txt")


def start_up_result(gain):
    low = 1.0e9 + 3e6 * np.arange(128)[::-1]
    return {"band_low_hz": low.tolist(), "band_high_hz": (low + 7e6).tolist(),
            "correction": {"low_ratio": [1.0], "high_ratio": [1.0], "low_residual_hz": [0.0], "high_residual_hz": [0.0]},
            "peak_device": "xm1", "peak_terminals": "d-s", "swing_v": 0.43, "peak_v": 1.3, "startup_gain": gain,
            "tail_a": 2.8e-3, "analog_supply_a": 3.5e-3,
            "fine_lsb_hz": 55e3, "weights_band": 64, "cpu_seconds": 120.0}


def pushed(push_hz_per_v=-105e6):
    return {"pushing_hz_per_v": push_hz_per_v, "pushing_band": 64, "pushing_supply_v": [1.17, 1.23],
            "pushing_level_hz": [1.2e9, 1.2e9 + 0.06 * push_hz_per_v], "cpu_seconds": 6.0}


def run_main(monkeypatch, tmp_path, gain, push_hz_per_v=-105e6):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(sys, "argv", ["dco_bands.py", "--folder", str(tmp_path)])
    monkeypatch.setattr(dco_bands, "characterise", lambda *arguments, **options: start_up_result(gain))
    monkeypatch.setattr(dco_bands, "add_weights", lambda folder, header, netlist, environment, result: result)
    monkeypatch.setattr(dco_bands, "pushing_runs", lambda *arguments: pushed(push_hz_per_v))
    return dco_bands.main()


@pytest.mark.parametrize("gain, fails", [(3.36, False), (2.9, False), (float("nan"), True)])
def test_the_bench_prints_the_start_up_gain_for_its_row(monkeypatch, tmp_path, capsys, gain, fails):
    if fails:
        with pytest.raises(MeasureError):
            run_main(monkeypatch, tmp_path, gain)
    else:
        assert run_main(monkeypatch, tmp_path, gain) == 0
    out = capsys.readouterr().out
    assert "swing_v = " in out
    if not fails:
        assert f"startup_gain = {gain:g}" in out


def test_the_bench_prints_pushing_tail_and_tone(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, 3.36) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(found["pushing_mhz_per_v"]) == pytest.approx(-105)
    assert float(found["vdda_tone_1ps_uv"]) == pytest.approx(71.81, rel=1e-3)
    assert float(found["tail_ma"]) == pytest.approx(2.8)
    assert float(found["analog_supply_ma"]) == pytest.approx(3.5)
    assert float(found["cpu_minutes"]) == pytest.approx(2.1)


def test_the_bench_fails_without_pushing(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        run_main(monkeypatch, tmp_path, 3.36, push_hz_per_v=0.0)


# pushing and the supply tone

@pytest.mark.parametrize("sign", [1, -1])
def test_pushing_is_the_slope_of_either_sign(sign):
    assert dco_bands.pushing(1.2e9, 1.2e9 + sign * 6.3e6, 1.17, 1.23) == pytest.approx(sign * 105e6)


def test_pushing_halves_over_twice_the_supply_step():
    one = dco_bands.pushing(1.2e9, 1.2e9 - 6.3e6, 1.17, 1.23)
    two = dco_bands.pushing(1.2e9, 1.2e9 - 6.3e6, 1.14, 1.26)
    assert two / one == pytest.approx(0.5)


def test_pushing_fails_on_garbled_runs():
    with pytest.raises(MeasureError):
        dco_bands.pushing(1.2e9, 1.2e9 - 6.3e6, 1.23, 1.17)
    with pytest.raises(MeasureError):
        dco_bands.pushing(float("nan"), 1.2e9, 1.17, 1.23)
    with pytest.raises(MeasureError):
        dco_bands.pushing(0.0, 1.2e9, 1.17, 1.23)


def test_tone_for_one_picosecond_at_the_finding_s_pushing():
    # 1 mV at 1 MHz on -105 MHz/V moves the edges by 13.9 ps peak, so 1 ps takes 71.8 uV
    assert dco_bands.tone_for_peak(-105e6) == pytest.approx(71.81e-6, rel=1e-3)
    assert dco_bands.tone_for_peak(105e6) == pytest.approx(71.81e-6, rel=1e-3)
    assert dco_bands.tone_for_peak(-210e6) == pytest.approx(35.90e-6, rel=1e-3)
    assert dco_bands.tone_for_peak(-105e6, tone_hz=2e6) == pytest.approx(143.6e-6, rel=1e-3)


def test_tone_fails_without_pushing_or_with_garbled_input():
    with pytest.raises(MeasureError):
        dco_bands.tone_for_peak(0.0)
    with pytest.raises(MeasureError):
        dco_bands.tone_for_peak(float("nan"))
    with pytest.raises(MeasureError):
        dco_bands.tone_for_peak(-105e6, tone_hz=0.0)


# supply current and logged values

def test_mean_over_a_window_of_whole_cycles():
    time = np.linspace(0, 20e-9, 20001)
    current = -3.5e-3 + 1e-3 * np.sin(2 * np.pi * 1.2e9 * time)
    assert dco_bands.mean_over(time, current, 5e-9, 5e-9 + 12 / 1.2e9) == pytest.approx(-3.5e-3, rel=1e-4)
    assert dco_bands.mean_over(time, 2 * current, 5e-9, 5e-9 + 12 / 1.2e9) == pytest.approx(-7e-3, rel=1e-4)


def test_mean_over_fails_outside_the_run_or_on_garbled_input():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        dco_bands.mean_over(time, np.zeros(time.shape), 10e-9, 30e-9)
    with pytest.raises(MeasureError):
        dco_bands.mean_over(time, np.full(time.shape, np.nan), 5e-9, 15e-9)


def test_logged_value_reads_one_echoed_value():
    log = "Doing analysis\ntail_current_a = 2.812e-03\nNo. of Data Rows : 1\n"
    assert dco_bands.logged_value(log, "tail_current_a") == pytest.approx(2.812e-3)


def test_logged_value_fails_when_missing_repeated_or_garbled():
    with pytest.raises(MeasureError):
        dco_bands.logged_value("nothing here\n", "tail_current_a")
    with pytest.raises(MeasureError):
        dco_bands.logged_value("tail_current_a = 1e-3\ntail_current_a = 2e-3\n", "tail_current_a")
    with pytest.raises(MeasureError):
        dco_bands.logged_value("tail_current_a = abc\n", "tail_current_a")
    with pytest.raises(MeasureError):
        dco_bands.logged_value("tail_current_a = nan\n", "tail_current_a")


# decks

def test_the_transient_starts_the_tank_without_a_source_inside_the_ip(tmp_path):
    text = dco_bands.transient_deck("title", tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 127, {}, 20e-9,
                                    ["outp", "outn"])
    lines = [line.lower() for line in text.split("\n")]
    assert not [line for line in lines if line.startswith("i")]
    starts = [line for line in lines if line.startswith(".ic v(outp)")]
    assert len(starts) == 1
    values = dict(part.split("=") for part in starts[0].split()[1:])
    assert float(values["v(outp)"]) - float(values["v(outn)"]) == pytest.approx(dco_bands.START_ACROSS)


def test_the_pushing_deck_moves_vdda_and_en_alone(tmp_path):
    text = dco_bands.transient_deck("title", tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 64, {}, 20e-9,
                                    ["outp", "outn"], high={"s0", "s1"}, analog=1.23)
    lines = text.split("\n")
    assert "vanalog analog_pad 0 1.23" in lines
    assert "ven en 0 1.23" in lines
    assert "vdigital digital_pad 0 1.2" in lines
    assert "vs0 s0_source 0 1.2" in lines
    assert [line for line in lines if line.startswith("vs2 ")][0].startswith("vs2 s2_source 0 pwl(")


def test_the_ac_deck_echoes_the_tail_current_once(tmp_path):
    names = [(coarse, fine, f"ac_{coarse}_{fine}.txt") for coarse in (126, 127) for fine in (0, 127)]
    text = dco_bands.ac_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, names)
    assert text.count('echo "tail_current_a = $&tail_current"') == 1

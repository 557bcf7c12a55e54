import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
from fit import FitError  # noqa: E402

CLOCK = 1.2e9
PERIOD = 1 / CLOCK
DELAYS = {"q600": 60e-12, "q200": 150e-12, "fb40": 485e-12, "clk600": 500e-12, "clk200": 590e-12,
          "ref": 60e-12, "line": 270e-12}


def synthetic(delays=DELAYS, counts=(12, 6), phase=0, releases=(fit.RELEASE_FIRST, fit.RELEASE_SECOND), q600_ratio=2):
    """Edge trains as the timing deck would give them, from an oscillator with known stage delays.

    phase moves the 200 MHz edges by whole oscillator cycles, which sets where each release falls."""
    start = 0.3e-9
    cycles = int(fit.TIMING_STOP / PERIOD) + 2
    oscillator = start + np.arange(cycles) * PERIOD
    q600_index = np.arange(0, cycles, q600_ratio)
    q200_index = np.arange(phase % 6, cycles, 6)
    edges = {"oscillator": oscillator, "q600": oscillator[q600_index] + delays["q600"],
             "q200": oscillator[q200_index] + delays["q200"]}
    fb40 = []
    for release, count, stop in zip(releases, counts, (fit.RESET_AGAIN, fit.TIMING_STOP)):
        first = q200_index[oscillator[q200_index] + delays["q200"] > release][0]
        index = first + count
        while index < cycles and oscillator[index] + delays["fb40"] < stop:
            fb40.append(oscillator[index] + delays["fb40"])
            index += 30
    edges["fb40"] = np.array(fb40)
    edges["clk600"] = edges["q600"] + delays["clk600"] - delays["q600"]
    edges["clk200"] = edges["q200"] + delays["clk200"] - delays["q200"]
    source = fit.REFERENCE_START + 25e-12 + np.arange(3) * 25e-9
    edges["reference_source"] = source
    edges["ref"] = source + delays["ref"]
    edges["reference_falling"] = source + 12.5e-9
    edges["line"] = edges["reference_falling"] + delays["line"]
    edges["releases"] = np.array(releases)
    return edges


def margin(edges, release):
    return edges["q200"][edges["q200"] > release][0] - release


# tracing edges back to the oscillator

def test_causes_picks_the_latest_earlier_edge():
    assert list(fit.causes([1.5, 2.5, 2.7], [1.0, 2.0, 3.0])) == [0, 1, 1]


def test_causes_rejects_an_edge_with_no_cause():
    with pytest.raises(FitError):
        fit.causes([0.5], [1.0, 2.0])
    with pytest.raises(FitError):
        fit.causes([1.5], [2.0, 1.0])
    with pytest.raises(FitError):
        fit.causes([1.5], [])


# delays and the divider's release

def test_known_delays_are_recovered():
    timing = fit.timing_from_edges(synthetic(), CLOCK)
    assert timing["feedback_delay_s"] == pytest.approx(485e-12, abs=1e-15)
    assert timing["clk600_delay_s"] == pytest.approx(500e-12, abs=1e-15)
    assert timing["clk200_delay_s"] == pytest.approx(590e-12, abs=1e-15)
    assert timing["reference_delay_s"] == pytest.approx(60e-12, abs=1e-15)
    assert timing["logic_delay_s"] == pytest.approx(270e-12, abs=1e-15)


def test_delays_catch_a_factor_of_two():
    doubled = dict(DELAYS, fb40=970e-12, clk600=1000e-12, ref=120e-12)
    timing = fit.timing_from_edges(synthetic(doubled), CLOCK)
    assert timing["feedback_delay_s"] == pytest.approx(970e-12, abs=1e-15)
    assert timing["clk600_delay_s"] == pytest.approx(1000e-12, abs=1e-15)
    assert timing["reference_delay_s"] == pytest.approx(120e-12, abs=1e-15)


def test_release_clear_of_the_setup_window_is_taken_in_both_orders():
    # the phase puts the first release 0.4 ns and the second about 2.9 ns ahead of a 200 MHz edge
    for phase in range(6):
        edges = synthetic(phase=phase)
        near, far = margin(edges, fit.RELEASE_FIRST), margin(edges, fit.RELEASE_SECOND)
        if abs(near - 3 * PERIOD) > abs(far - 3 * PERIOD):
            break
    timing = fit.timing_from_edges(synthetic(counts=(12, 6), phase=phase), CLOCK)
    assert timing["divider_release_cycles"] == 6
    assert timing["release_counts"] == [12, 6]
    timing = fit.timing_from_edges(synthetic(counts=(6, 12), phase=phase), CLOCK)
    assert timing["divider_release_cycles"] == 12
    for phase in range(6):
        edges = synthetic(phase=phase)
        if abs(margin(edges, fit.RELEASE_FIRST) - 3 * PERIOD) < abs(margin(edges, fit.RELEASE_SECOND) - 3 * PERIOD):
            break
    timing = fit.timing_from_edges(synthetic(counts=(6, 12), phase=phase), CLOCK)
    assert timing["divider_release_cycles"] == 6


def test_a_wrong_divide_ratio_fails():
    with pytest.raises(FitError):
        fit.timing_from_edges(synthetic(q600_ratio=3), CLOCK)


def test_missing_or_short_edge_trains_fail():
    edges = synthetic()
    for name in ("fb40", "releases", "line"):
        broken = dict(edges)
        del broken[name]
        with pytest.raises(FitError):
            fit.timing_from_edges(broken, CLOCK)
    broken = dict(edges, releases=edges["releases"][:1])
    with pytest.raises(FitError):
        fit.timing_from_edges(broken, CLOCK)
    broken = dict(edges, oscillator=edges["oscillator"][:40])
    with pytest.raises(FitError):
        fit.timing_from_edges(broken, CLOCK)
    broken = dict(edges, line=np.array([]))
    with pytest.raises(FitError):
        fit.timing_from_edges(broken, CLOCK)


# parameter file

def nominal(span=9e6):
    low = 1.40e9 - np.arange(128) * 2.8e6
    return {"band_low_hz": low, "band_high_hz": low + span,
            "segment_weight": np.full(15, 8 / 127), "unit_weight": np.full(7, 1 / 127),
            "tdc_threshold_s": -30e-12 + 10e-12 * np.arange(8), "tdc_noise_s": 0.0,
            "reference_delay_s": 60e-12, "feedback_delay_s": 485e-12, "clk600_delay_s": 500e-12,
            "clk200_delay_s": 590e-12, "logic_delay_s": 270e-12, "divider_release_cycles": 6}


def test_parameter_file_round_trip(tmp_path):
    path = fit.write_parameters(tmp_path / "parameters.txt", nominal(), ["tt, schematic"])
    text = path.read_text()
    assert "band_low_hz[127] " in text and "tdc_threshold_s[8] " in text and "tdc_threshold_s[0]" not in text
    back = fit.read_parameters(path)
    assert back["band_high_hz"][5] == pytest.approx(1.40e9 - 5 * 2.8e6 + 9e6)
    assert back["tdc_threshold_s"][0] == pytest.approx(-30e-12, abs=1e-18)
    assert back["divider_release_cycles"] == 6


def test_a_negative_fine_gain_is_written_and_read(tmp_path):
    path = fit.write_parameters(tmp_path / "parameters.txt", nominal(span=-9e6))
    back = fit.read_parameters(path)
    assert back["band_high_hz"][0] < back["band_low_hz"][0]


def test_missing_parameters_fail(tmp_path):
    parameters = nominal()
    del parameters["logic_delay_s"]
    with pytest.raises(FitError):
        fit.write_parameters(tmp_path / "parameters.txt", parameters)
    parameters = nominal()
    parameters["unit_weight"] = parameters["unit_weight"][:6]
    with pytest.raises(FitError):
        fit.write_parameters(tmp_path / "parameters.txt", parameters)
    parameters = nominal()
    parameters["feedback_delay_s"] = float("nan")
    with pytest.raises(FitError):
        fit.write_parameters(tmp_path / "parameters.txt", parameters)


def test_garbled_parameter_files_fail(tmp_path):
    path = fit.write_parameters(tmp_path / "parameters.txt", nominal())
    text = path.read_text()
    for broken in (text.replace("logic_delay_s 2.7e-10\n", ""), text.replace("unit_weight[6]", "unit_weight[7]"),
                   text.replace("clk200_delay_s 5.9e-10", "clk200_delay_s five"), text + "tdc_gain 1\n",
                   text.replace("tdc_noise_s 0", "tdc_noise_s")):
        assert broken != text
        path.write_text(broken)
        with pytest.raises(FitError):
            fit.read_parameters(path)
    with pytest.raises(FitError):
        fit.read_parameters(tmp_path / "missing.txt")


# the three characterisations put together

def characterisations(span=9e6):
    parameters = nominal(span)
    oscillator = {name: parameters[name] for name in ("band_low_hz", "band_high_hz", "segment_weight", "unit_weight")}
    detector = {"thresholds_s": parameters["tdc_threshold_s"]}
    timing = {name: parameters[name] for name in ("reference_delay_s", "feedback_delay_s", "clk600_delay_s",
                                                  "clk200_delay_s", "logic_delay_s", "divider_release_cycles")}
    return oscillator, detector, timing


def test_assemble_keeps_a_reversed_bank():
    parameters = fit.assemble(*characterisations(span=-9e6))
    assert parameters["band_high_hz"][64] < parameters["band_low_hz"][64]
    assert parameters["tdc_noise_s"] == 0.0
    assert fit.fine_lsb(parameters, 64) == pytest.approx(-9e6 / 127)


def test_assemble_rejects_broken_characterisations():
    oscillator, detector, timing = characterisations()
    for broken in (dict(oscillator, unit_weight=np.full(7, 2 / 127)),
                   dict(oscillator, band_low_hz=oscillator["band_low_hz"][:127]),
                   dict(oscillator, band_high_hz=np.full(128, np.nan))):
        with pytest.raises(FitError):
            fit.assemble(broken, detector, timing)
    for thresholds in (detector["thresholds_s"][::-1], detector["thresholds_s"][:7]):
        with pytest.raises(FitError):
            fit.assemble(oscillator, {"thresholds_s": thresholds}, timing)
    with pytest.raises(FitError):
        fit.assemble(oscillator, detector, dict(timing, divider_release_cycles=0))


def test_band_nearest_the_target():
    parameters = fit.assemble(*characterisations())
    band, frequency = fit.band_nearest(parameters)
    middles = np.array(parameters["band_low_hz"]) + 4.5e6
    assert band == int(np.argmin(np.abs(middles - 1.2e9)))
    assert frequency == pytest.approx(middles[band])
    assert fit.band_nearest(parameters, target=1.3e9)[0] < band

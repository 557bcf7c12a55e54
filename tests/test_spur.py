import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from measure import MeasureError  # noqa: E402

CARRIER = 1.2e9
REFERENCE = 40e6


def modulated_edges(phase, stop=200e-9, carrier=CARRIER):
    """Rising edges of a carrier whose phase is phase(t), solved edge by edge."""
    edges = []
    for n in range(1, int(stop * carrier)):
        t = n / carrier
        for _ in range(5):
            t = (n - phase(t) / (2 * np.pi)) / carrier
        edges.append(t)
    return np.array(edges)


def test_a_known_tone_gives_its_sideband():
    edges = modulated_edges(lambda t: 0.01 * np.sin(2 * np.pi * REFERENCE * t + 0.4))
    amplitude = spur.window_tone(edges, 50e-9, 150e-9, REFERENCE, 1)[0]
    assert amplitude == pytest.approx(0.01, rel=1e-3)
    assert spur.sideband_dbc(amplitude) == pytest.approx(-46.02, abs=0.01)


def test_twice_the_tone_is_six_db_more():
    edges = modulated_edges(lambda t: 0.02 * np.sin(2 * np.pi * REFERENCE * t))
    assert spur.sideband_dbc(spur.window_tone(edges, 50e-9, 150e-9, REFERENCE, 1)[0]) == pytest.approx(-40.0, abs=0.01)


def test_frequency_offset_and_drift_are_not_a_spur():
    edges = modulated_edges(lambda t: 2e5 * t + 4e13 * t ** 2 + 0.001 * np.cos(2 * np.pi * REFERENCE * t), carrier=1.23e9)
    assert spur.window_tone(edges, 50e-9, 150e-9, REFERENCE, 1)[0] == pytest.approx(0.001, rel=0.01)


def toggled(triangle, tone, drift_hz=0.0):
    """The phase of a code toggled at the spur bench's switches: a 20 MHz triangle of the given peak,
    a 40 MHz tone and a frequency drift that settles with a 50 ns time constant."""
    def phase(t):
        cycle = ((t - spur.SWITCHES[0]) * REFERENCE / 2) % 1
        settling = 2 * np.pi * drift_hz * 50e-9 * (1 - np.exp(-t / 50e-9))
        return triangle * (1 - 4 * np.abs(cycle - 0.5)) + tone * np.sin(2 * np.pi * REFERENCE * t + 0.3) + settling
    return phase


def test_the_window_holds_four_patterns():
    start, stop = spur.pattern_window()
    assert start == pytest.approx(spur.SWITCHES[1], rel=0, abs=1e-18)
    assert stop - start == pytest.approx(4 * 2 / REFERENCE, rel=1e-12, abs=0)


def test_the_reference_harmonic_is_separated_from_the_half_rate():
    # a code that toggles each cycle makes a 20 MHz triangle; only the 40 MHz part is the reference spur
    edges = modulated_edges(toggled(0.003, 0.0005), stop=spur.SWITCHES[-1] + 5e-9)
    assert spur.reference_tone(edges) == pytest.approx(0.0005, rel=0.01)
    assert spur.reference_tone(modulated_edges(toggled(0.003, 0.0), stop=spur.SWITCHES[-1] + 5e-9)) < 0.005 * 0.003
    start, stop = spur.pattern_window()
    assert spur.window_tone(edges, start, stop, REFERENCE / 2, 1)[0] == pytest.approx(8 / np.pi ** 2 * 0.003, rel=0.02)


def test_one_pattern_leaks_the_triangle():
    # the reason for four: over one pattern 7.4% of the triangle reads as 40 MHz
    edges = modulated_edges(toggled(0.003, 0.0), stop=spur.SWITCHES[-1] + 5e-9)
    leak = spur.window_tone(edges, spur.SWITCHES[1], spur.SWITCHES[3], REFERENCE / 2, spur.HARMONICS)[1]
    assert leak == pytest.approx(0.074 * 0.003, rel=0.05)


def test_a_settling_drift_is_not_a_spur():
    edges = modulated_edges(toggled(0.003, 0.0005, drift_hz=100e3), stop=spur.SWITCHES[-1] + 5e-9, carrier=1.23e9)
    assert spur.reference_tone(edges) == pytest.approx(0.0005, rel=0.01)


def test_edges_short_of_the_window_fail():
    edges = modulated_edges(toggled(0.003, 0.0005), stop=spur.SWITCHES[-1] + 5e-9)
    with pytest.raises(MeasureError):
        spur.reference_tone(edges[edges < spur.SWITCHES[-1] - 10e-9])
    with pytest.raises(MeasureError):
        spur.reference_tone(edges[edges > spur.SWITCHES[1] + 10e-9])
    with pytest.raises(MeasureError):
        spur.reference_tone([])


def test_edge_phase_sign_follows_a_late_edge():
    edges = np.arange(20) / CARRIER
    edges[10] += 1e-12
    phase = spur.edge_phase(edges)
    assert phase[10] < 0 and phase[10] == pytest.approx(-2 * np.pi * 1e-12 * CARRIER, rel=0.1)


def test_missing_or_garbled_edges_fail():
    with pytest.raises(MeasureError):
        spur.edge_phase([])
    with pytest.raises(MeasureError):
        spur.edge_phase(np.r_[np.arange(10) / CARRIER, np.nan])
    with pytest.raises(MeasureError):
        spur.edge_phase(np.arange(10)[::-1] / CARRIER)
    with pytest.raises(MeasureError):
        spur.tone_amplitudes(np.arange(10) * 1e-9, np.zeros(10), REFERENCE, 1)
    with pytest.raises(MeasureError):
        spur.sideband_dbc(0.0)
    with pytest.raises(MeasureError):
        spur.sideband_dbc(float("nan"))


def test_a_supply_tone_is_read_from_its_harmonic():
    time = np.linspace(0, 100e-9, 20001)
    level = 1.2 + 2e-3 * np.sin(2 * np.pi * REFERENCE * time + 0.2) + 1e-3 * np.cos(2 * np.pi * 2 * REFERENCE * time)
    assert spur.supply_tone(time, level, (20e-9, 70e-9), REFERENCE, 1) == pytest.approx(2e-3, rel=0.01)
    assert spur.supply_tone(time, level, (20e-9, 70e-9), REFERENCE, 2) == pytest.approx(1e-3, rel=0.01)
    assert spur.supply_tone(time, level, (20e-9, 70e-9), REFERENCE / 2, 2) == pytest.approx(2e-3, rel=0.01)


def test_a_small_supply_tone_under_a_fast_ripple_over_the_bench_window():
    # The simulator's uneven time points and 0.5 mV of ripple at 600 MHz and 1.2 GHz read 94 uV at 40 MHz
    # over one pattern of the bench's vddd, and under 2 uV over four.
    time = np.cumsum(np.random.default_rng(3).uniform(2e-12, 16.7e-12, 20000))
    time = time[time < spur.SWITCHES[-1] + 2e-9]
    level = (1.198 + 0.3e-3 * np.sin(2 * np.pi * 1.2e9 * time) + 0.2e-3 * np.sin(2 * np.pi * 600e6 * time + 1)
             + 10e-6 * np.sin(2 * np.pi * REFERENCE * time + 0.5))
    assert spur.supply_tone(time, level, spur.pattern_window(), REFERENCE / 2, 2) == pytest.approx(10e-6, rel=0.25)


def test_the_square_source_toggles_at_its_times():
    line = spur.square_source("vsegment", "segment_in", [10e-9, 35e-9], 1.2, False, "vss_logic")
    assert line.startswith("vsegment segment_in vss_logic pwl(")
    numbers = np.array(line.partition("pwl(")[2].rstrip(")").split(), float)
    time, level = numbers[0::2], numbers[1::2]
    assert np.interp([5e-9, 20e-9, 40e-9], time, level) == pytest.approx([0.0, 1.2, 0.0])


def supply_result(**changes):
    result = {"logic_spur_rad": 2e-3, "activity_spur_rad": 1e-3, "logic_spur_tank_rad": 1.5e-3,
              "activity_spur_tank_rad": 0.5e-3, "buffer_s_per_v": -0.4e-9, "detector_codes": [3, 4],
              "ground": "separate", "driver_supply": "vdd_logic", "flops": 592, "gates": 8498}
    result.update(changes)
    return result


@pytest.fixture
def fine_run(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    seen = {}

    def fake(folder, header, netlist, environment, coarse, vdd, ground, cells, driver_supply):
        seen.update(ground=ground, cells=cells, driver_supply=driver_supply)
        return {"tank": 0.5e-3, "ripple": 1e-4, "step_hz": 57e3}, 12.0
    monkeypatch.setattr(spur, "fine_update", fake)
    return tmp_path, header, seen


def test_the_sources_add_in_phase(fine_run):
    folder, header, seen = fine_run
    result = spur.characterise(folder, header, None, {}, coarse=64, logic=supply_result())
    fine = 0.5e-3 + 2 * np.pi * 1.2e9 * 0.4e-9 * 1e-4
    assert result["fine_dbc"] == pytest.approx(20 * np.log10(fine / 2), abs=1e-9)
    assert result["logic_dbc"] == pytest.approx(20 * np.log10(1e-3), abs=1e-9)
    assert result["spur_dbc"] == pytest.approx(20 * np.log10((fine + 3e-3) / 2), abs=1e-9)
    assert result["tank_dbc"] == pytest.approx(20 * np.log10(2.5e-3 / 2), abs=1e-9)
    assert result["cpu_minutes"] == pytest.approx(0.2)
    # the fine run follows the supply bench's ground returns and drivers
    assert seen == {"ground": "separate", "cells": 3315, "driver_supply": "vdd_logic"}
    # twice the logic's modulation moves its line by 6 dB, and the buffer's sign does not matter
    louder = spur.characterise(folder, header, None, {}, coarse=64, logic=supply_result(logic_spur_rad=4e-3,
                                                                                      buffer_s_per_v=0.4e-9))
    assert louder["logic_dbc"] - result["logic_dbc"] == pytest.approx(6.02, abs=0.01)
    assert louder["fine_dbc"] == pytest.approx(result["fine_dbc"], abs=1e-9)


def test_a_supply_result_without_its_parts_fails(fine_run):
    folder, header, _ = fine_run
    partial = supply_result()
    del partial["activity_spur_rad"]
    with pytest.raises(MeasureError):
        spur.characterise(folder, header, None, {}, coarse=64, logic=partial)
    with pytest.raises(MeasureError):
        spur.characterise(folder, header, None, {}, coarse=64, logic=supply_result(logic_spur_rad=0.0))

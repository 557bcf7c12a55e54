import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias  # noqa: E402
from measure import MeasureError  # noqa: E402


def decay(peak=1.2, tau=6e-6, start=2e-6, stop=12e-6, points=5001):
    time = np.linspace(0, stop, points)
    gate = np.where(time >= start, peak * np.exp(-(time - start) / tau), 0.0)
    return time, gate


# conduction

def test_conduction_of_a_decaying_gate():
    time, gate = decay()
    raw, vbn, threshold = [np.full(time.shape, value) for value in (0.42, 0.42, 0.49)]
    total, end = bias.conduction(time, gate, raw, vbn, threshold)
    expected = 6e-6 * np.log(1.2 / 0.91)
    assert total == pytest.approx(expected, rel=1e-3)
    assert end == pytest.approx(2e-6 + expected, rel=1e-4)


def test_conduction_doubles_with_the_decay():
    time, gate = decay(tau=3e-6)
    _, slow = decay(tau=6e-6)
    flat = [np.full(time.shape, value) for value in (0.42, 0.42, 0.49)]
    one = bias.conduction(time, gate, *flat)[0]
    two = bias.conduction(time, slow, *flat)[0]
    assert two / one == pytest.approx(2, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.42, 0.30), (0.30, 0.42)])
def test_conduction_counts_from_the_lower_terminal_in_either_order(first, second):
    time, gate = decay()
    total, _ = bias.conduction(time, gate, np.full(time.shape, first), np.full(time.shape, second),
                               np.full(time.shape, 0.49))
    assert total == pytest.approx(6e-6 * np.log(1.2 / 0.79), rel=1e-3)


def test_conduction_adds_separate_intervals_and_ends_at_the_run():
    time = np.linspace(0, 10e-6, 10001)
    gate = np.where((time > 1e-6) & (time < 2e-6), 1.2, 0.0) + np.where(time > 7e-6, 1.2, 0.0)
    flat = [np.full(time.shape, value) for value in (0.4, 0.4, 0.5)]
    total, end = bias.conduction(time, gate, *flat)
    assert total == pytest.approx(1e-6 + 3e-6, rel=2e-3)
    assert end == pytest.approx(10e-6)


def test_a_gate_under_its_threshold_never_conducts():
    time, gate = decay(peak=0.8)
    flat = [np.full(time.shape, value) for value in (0.42, 0.42, 0.49)]
    assert bias.conduction(time, gate, *flat) == (0.0, None)


def test_conduction_fails_on_garbled_input():
    time, gate = decay()
    flat = [np.full(time.shape, value) for value in (0.42, 0.42, 0.49)]
    with pytest.raises(MeasureError):
        bias.conduction(time[:-1], gate, *flat)
    with pytest.raises(MeasureError):
        bias.conduction(time, np.where(time > 5e-6, np.nan, gate), *flat)
    with pytest.raises(MeasureError):
        bias.conduction(time[::-1], gate, *flat)


# settling

def approach(amplitude=-4e-3, tau=0.2e-6, start=2e-6, stop=12e-6, points=20001):
    time = np.linspace(0, stop, points)
    difference = np.where(time >= start, amplitude * np.exp(-(time - start) / tau), 6e-3)
    return time, difference


@pytest.mark.parametrize("amplitude", [-4e-3, 4e-3])
def test_settle_time_of_an_exponential_of_either_sign(amplitude):
    time, difference = approach(amplitude)
    found = bias.settle_time(time, difference, 1e-4, 2e-6, 10e-6)
    assert found == pytest.approx(0.2e-6 * np.log(40), rel=2e-3)


def test_settle_time_doubles_with_the_time_constant():
    one = bias.settle_time(*approach(tau=0.2e-6), 1e-3, 2e-6, 10e-6)
    two = bias.settle_time(*approach(tau=0.4e-6), 1e-3, 2e-6, 10e-6)
    assert two / one == pytest.approx(2, rel=2e-3)


def test_settle_time_ignores_what_follows_the_window():
    time, difference = approach()
    difference = np.where(time > 8e-6, -2e-4, difference)
    assert bias.settle_time(time, difference, 1e-4, 2e-6, 7e-6) == pytest.approx(0.2e-6 * np.log(40), rel=2e-3)
    assert bias.settle_time(time, difference, 1e-4, 2e-6, 10e-6) is None


def test_settle_time_is_zero_when_already_within():
    time = np.linspace(0, 1e-6, 101)
    assert bias.settle_time(time, np.full(time.shape, 5e-5), 1e-4, 0.2e-6, 0.8e-6) == 0.0


def test_settle_time_fails_on_garbled_input():
    time, difference = approach()
    with pytest.raises(MeasureError):
        bias.settle_time(time, np.where(time > 5e-6, np.nan, difference), 1e-4, 2e-6, 10e-6)
    with pytest.raises(MeasureError):
        bias.settle_time(time[:-1], difference, 1e-4, 2e-6, 10e-6)
    with pytest.raises(MeasureError):
        bias.settle_time(time, difference, 0.0, 2e-6, 10e-6)
    with pytest.raises(MeasureError):
        bias.settle_time(time, difference, 1e-4, 2e-6, 20e-6)


# the bench

def edge_waves(fires=True):
    time = np.linspace(0, bias.STOP, 12001)
    raw = np.where(time >= bias.EN_AT, 0.42 * (1 - np.exp(-(time - bias.EN_AT) / 0.1e-6)), 0.0)
    release = np.where(time >= bias.EN_AT, 1.18 * np.exp(-(time - bias.EN_AT) / 18e-6), 0.0)
    if not fires:
        release = np.zeros(time.shape)
    vbn = raw - 1e-3 * np.exp(-np.maximum(time - bias.EN_AT, 0) / 0.3e-6) - 5e-5 * (time > 6e-6)
    return {"time": time, "v(vdda)": np.full(time.shape, 1.2), "v(en)": (time >= bias.EN_AT) * 1.2, "v(vbn)": vbn,
            "v(xbias.raw)": raw, "v(xbias.release)": release,
            "@n.xbias.xm11.nsg13_lv_nmos[vth]": np.full(time.shape, 0.49)}


def held_waves():
    time = np.linspace(0, bias.HELD_STOP, 1001)
    raw = np.full(time.shape, 0.42)
    vbn = raw - 1e-3 * np.exp(-time / 27e-6)
    return {"time": time, "v(vdda)": np.full(time.shape, 1.2), "v(en)": np.full(time.shape, 1.2), "v(vbn)": vbn,
            "v(xbias.raw)": raw, "v(xbias.release)": np.zeros(time.shape),
            "@n.xbias.xm11.nsg13_lv_nmos[vth]": np.full(time.shape, 0.49)}


def run_bench(monkeypatch, tmp_path, fires=True):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(sys, "argv", ["bias.py", "--folder", str(tmp_path)])
    cases = {"edge": (edge_waves(fires), 1.0), "held": (held_waves(), 1.0)}
    monkeypatch.setattr(bias, "run_case", lambda folder, *arguments: cases[Path(folder).name])
    return bias.main()


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


def test_the_bench_reports_the_one_shot_and_its_release(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path) == 0
    found = figures(capsys.readouterr().out)
    conducting = 18 * np.log(1.18 / 0.91)
    assert found["bypass_us"] == pytest.approx(conducting, rel=1e-2)
    assert found["settle_1mv_us"] == pytest.approx(0.0, abs=0.01)
    assert found["settle_0p1mv_us"] == pytest.approx(0.3 * np.log(10), rel=2e-2)
    assert found["offset_end_uv"] == pytest.approx(-50, rel=1e-3)
    assert found["held_bypass_us"] == 0
    assert found["held_offset_start_uv"] == pytest.approx(-1000, rel=1e-6)
    assert found["cpu_minutes"] == pytest.approx(2 / 60)


def test_the_bench_fails_when_the_one_shot_does_not_fire(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        run_bench(monkeypatch, tmp_path, fires=False)


def test_a_run_without_the_threshold_column_fails(monkeypatch, tmp_path):
    def ngspice(folder, deck, environment, log="ngspice.log"):
        (Path(folder) / "waves.txt").write_text("time v(vdda) v(en) v(vbn) v(xbias.raw) v(xbias.release)\n"
                                                "0 1.2 0 0 0 0\n2e-5 1.2 1.2 0.42 0.42 0\n")
        return "", 0.5

    monkeypatch.setattr(bias.runs, "ngspice", ngspice)
    with pytest.raises(MeasureError):
        bias.run_case(tmp_path / "edge", tmp_path / "header.spice", tmp_path / "cells.spice", {}, [], {}, 1e-5)


def test_a_run_that_stops_early_fails(monkeypatch, tmp_path):
    def ngspice(folder, deck, environment, log="ngspice.log"):
        names = " ".join(["time", *bias.COLUMNS])
        (Path(folder) / "waves.txt").write_text(f"{names}\n0 1.2 0 0 0 0 0.49\n1e-6 1.2 1.2 0.42 0.42 0 0.49\n")
        return "", 0.5

    monkeypatch.setattr(bias.runs, "ngspice", ngspice)
    with pytest.raises(MeasureError):
        bias.run_case(tmp_path / "edge", tmp_path / "header.spice", tmp_path / "cells.spice", {}, [], {}, 1e-5)

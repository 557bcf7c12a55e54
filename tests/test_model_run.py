import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run  # noqa: E402
from run import ModelError  # noqa: E402

HEADER = "cycle reference_s feedback_s count integrator_lsb fine_code coarse state lock lock_gain flags dither_lsb dco_hz"


def log_text(rows=4, feedback="2.5e-08"):
    lines = [HEADER]
    for cycle in range(rows):
        lines.append(f"{cycle} {cycle * 25e-9 + 5e-9:.15e} {feedback if cycle == 1 else cycle * 25e-9 + 5.01e-9} "
                     f"4 64.25 64 61 5 {int(cycle > 2)} 0.75 0 0.5 1.2000001e9")
    return "\n".join(lines) + "\n"


def test_log_is_read_into_arrays(tmp_path):
    path = tmp_path / "model.log"
    path.write_text(log_text(feedback="nan"))
    log = run.read_log(path, cycles=4)
    assert list(log["cycle"]) == [0, 1, 2, 3]
    assert np.isnan(log["feedback_s"][1])
    assert log["integrator_lsb"][0] == pytest.approx(64.25)
    assert log["lock"][3] == 1 and log["lock"][2] == 0
    assert log["dco_hz"][0] == pytest.approx(1.2000001e9)


def test_columns_are_found_by_name(tmp_path):
    words = [line.split() for line in log_text().strip().split("\n")]
    swapped = "\n".join(" ".join([row[1], row[0], *row[2:]]) for row in words)
    path = tmp_path / "model.log"
    path.write_text(swapped + "\n")
    log = run.read_log(path)
    assert list(log["cycle"]) == [0, 1, 2, 3]
    assert log["reference_s"][1] == pytest.approx(30e-9, abs=1e-18)


def test_garbled_logs_fail(tmp_path):
    path = tmp_path / "model.log"
    good = log_text()
    broken = [good.replace("lock_gain", "gain"), good.replace(" 64.25 ", " x "), good.replace("\n2 ", "\n5 ", 1),
              good.replace(" 0.75 ", " nan ", 1), good.replace(" 61 5 ", " 61 ", 1), HEADER + "\n", ""]
    for text in broken:
        path.write_text(text)
        with pytest.raises(ModelError):
            run.read_log(path)
    path.write_text(good)
    with pytest.raises(ModelError):
        run.read_log(path, cycles=5)
    with pytest.raises(ModelError):
        run.read_log(tmp_path / "missing.log")


def test_stimulus_file(tmp_path):
    path = tmp_path / "stimulus.txt"
    run.write_stimulus(path, {"cycles": 4000, "start_phase_s": 104e-12, "noise_s": 1e-12, "seed": 3})
    assert path.read_text().split("\n")[:2] == ["cycles 4000", "start_phase_s 1.04e-10"]
    for bad in ({"cycles": 10, "phase_error_s": 1e-12}, {"cycles": 10.5}, {"start_phase_s": 0.0},
                {"cycles": 10, "noise_s": float("nan")}, {"cycles": 10, "seed": -1}):
        with pytest.raises(ModelError):
            run.write_stimulus(path, bad)


def test_register_writes(tmp_path):
    path = tmp_path / "writes.hex"
    run.write_writes(path, [(3, 4, 16), (4, 12, 64), (5, 0, 0x11)])
    assert path.read_text() == "0003 4 10\n0004 c 40\n0005 0 11\n"
    for bad in ([(3, 4, 16), (3, 0, 1)], [(2, 4, 16)], [(3, 16, 0)], [(3, 0, 256)]):
        with pytest.raises(ModelError):
            run.write_writes(path, bad)


def test_edge_file(tmp_path):
    path = tmp_path / "edges600.txt"
    path.write_text("".join(f"{index / 600e6:.15e}\n" for index in range(10)))
    assert run.read_edges(path)[3] == pytest.approx(3 / 600e6, abs=1e-18)
    path.write_text("1e-9\n0.5e-9\n2e-9\n")
    with pytest.raises(ModelError):
        run.read_edges(path)
    path.write_text("1e-9\nedge\n")
    with pytest.raises(ModelError):
        run.read_edges(path)


def test_preset_writes_follow_the_register_map():
    writes = run.preset_writes(band=59, fine=71.5, norm=80)
    assert writes == [(3, 4, 16), (4, 12, 64), (5, 6, 59), (6, 7, 71), (7, 8, 128), (8, 9, 80), (9, 0, 0x11)]
    assert run.preset_writes(band=59, fine=35.75, norm=32)[3:5] == [(6, 7, 35), (7, 8, 192)]
    for bad in ({"band": 128, "fine": 64, "norm": 64}, {"band": 59, "fine": 128.0, "norm": 64},
                {"band": 59, "fine": -0.5, "norm": 64}, {"band": 59, "fine": 64, "norm": 0}):
        with pytest.raises(ModelError):
            run.preset_writes(**bad)


def test_edge_offsets_in_the_stimulus_file(tmp_path):
    path = tmp_path / "stimulus.txt"
    run.write_stimulus(path, {"cycles": 10, "edge_offset_s": {12: 1e-12, 11: -2.5e-12}})
    assert path.read_text().split("\n")[:3] == ["cycles 10", "edge_offset_s[11] -2.5e-12", "edge_offset_s[12] 1e-12"]
    for bad in ({0: 1e-12}, {run.OFFSET_EDGES + 1: 1e-12}, {3: float("nan")}, {3: "late"}, {2.0: 1e-12}, [1e-12]):
        with pytest.raises(ModelError):
            run.write_stimulus(path, {"cycles": 10, "edge_offset_s": bad})

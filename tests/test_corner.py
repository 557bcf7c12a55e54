import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_supply_voltage_from_signoff_before_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.14\n")
    assert corner.supply_voltage(header, {}) == pytest.approx(1.14)
    assert corner.supply_voltage(header, {"SIGNOFF_VDD": "1.26"}) == pytest.approx(1.26)


def test_supply_voltage_fails_without_a_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vcc=1.2\n")
    with pytest.raises(MeasureError):
        corner.supply_voltage(header, {})
    with pytest.raises(FileNotFoundError):
        corner.supply_voltage(tmp_path / "missing.spice", {})


def test_cells_under_signoff_are_signoffs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "signoff_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "signoff_cells.spice"))
    header, netlist, environment = corner.cells("slow", tmp_path / "run", ["stave_div5"])
    assert (header, netlist) == (tmp_path / "signoff_header.spice", tmp_path / "signoff_cells.spice")
    assert environment["SIGNOFF_HEADER"] == str(header)
    assert not (tmp_path / "run").exists()


def test_cells_outside_signoff_are_written_for_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    header, netlist, environment = corner.cells("slow", tmp_path / "run", ["stave_div5", "stave_tdc"])
    assert ".temp 105" in header.read_text() and "mos_ss" in header.read_text()
    assert corner.supply_voltage(header, {}) == pytest.approx(corner.corner("slow")["vdd"])
    text = netlist.read_text()
    assert text.index(".subckt stave_div5") < text.index(".subckt stave_tdc")
    assert environment["SPICE_USERINIT_DIR"] == str((tmp_path / "run").resolve())
    assert environment["SIGNOFF_CORNER"] == "slow"
    assert (tmp_path / "run" / ".spiceinit").is_file()

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "stave_ctrl_tb.sv"
FAULT = ROOT / "tests" / "faults" / "swapped_error_sign.patch"


def run_bench(rtl, folder):
    # a missing simulator is a failure, not a skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are required"
    program = folder / "stave_ctrl_tb.vvp"
    sources = [str(BENCH)] + sorted(str(path) for path in rtl.glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, check=True, cwd=folder)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    output = result.stdout
    figures = dict(re.findall(r"^(cases|failures) = (\d+)$", output, re.MULTILINE))
    assert "cases" in figures and "failures" in figures, output
    return int(figures["cases"]), int(figures["failures"]), output


def test_logic_bench_passes(tmp_path):
    cases, failures, output = run_bench(ROOT / "rtl", tmp_path)
    assert cases >= 6, output
    assert failures == 0, output
    assert "FAIL" not in output


def test_swapped_error_sign_fails(tmp_path):
    assert shutil.which("patch"), "patch is required"
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], check=True, cwd=tmp_path, capture_output=True)
    assert (tmp_path / "rtl" / "stave_ctrl.sv").read_text() != (ROOT / "rtl" / "stave_ctrl.sv").read_text()
    cases, failures, output = run_bench(tmp_path / "rtl", tmp_path)
    assert cases >= 6, output
    assert failures > 0, output

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

FAULTS = ROOT / "tests" / "faults"
NOMINAL = ROOT / "tests" / "cases" / "logic_nominal.txt"


def patched_rtl(folder, fault):
    """A copy of rtl/ with the deliberate test bug applied, as signoff applies it to a copy."""
    assert shutil.which("patch"), "patch is required"
    text = (FAULTS / fault).read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], check=True, cwd=folder, capture_output=True)
    assert (folder / "rtl" / "stave_ctrl.sv").read_text() != (ROOT / "rtl" / "stave_ctrl.sv").read_text()
    return folder / "rtl"


def test_logic_bench_passes(tmp_path):
    totals, outputs = logic.run(tmp_path)
    assert totals["cases"] >= 40, outputs
    assert totals["failures"] == 0, outputs
    assert totals["unknown_outputs"] == 0, outputs["reset"]
    assert not any(line.startswith("FAIL") for output in outputs.values() for line in output.splitlines())


def test_swapped_error_sign_fails(tmp_path):
    rtl = patched_rtl(tmp_path, "swapped_error_sign.patch")
    found, output = logic.run_bench("direct", tmp_path / "direct", rtl)
    assert found["cases"] >= 9, output
    assert found["failures"] > 0, output
    assert "FAIL count 8 gives e = -9" in output


LOOP_SLIPS = ["band_search_slip.patch", "adaptation_removed.patch", "saturated_gain_cut.patch", "settle_skipped.patch"]


@pytest.fixture(scope="module")
def slipped(tmp_path_factory):
    """The loop bench on a copy with each slip, run side by side, because each takes most of a minute."""
    def run(fault):
        folder = tmp_path_factory.mktemp(fault.split(".")[0])
        return logic.run_bench("loop", folder / "loop", patched_rtl(folder, fault))
    with ThreadPoolExecutor(len(LOOP_SLIPS)) as pool:
        return dict(zip(LOOP_SLIPS, pool.map(run, LOOP_SLIPS)))


def test_band_search_slip_fails(slipped):
    found, output = slipped["band_search_slip.patch"]
    assert found["cases"] >= 20, output
    assert found["failures"] > 0, output
    assert "FAIL the search's own band 70 wins the tie" in output
    assert "FAIL NO_BAND and HALT" in output


def test_adaptation_removed_fails(slipped):
    found, output = slipped["adaptation_removed.patch"]
    assert found["failures"] > 0, output
    assert "FAIL lock gain adapts from 0.156 to 0.156" in output
    assert "FAIL lock gain adapts from 0.625 to 0.625" in output


def test_saturated_gain_cut_fails(slipped):
    found, output = slipped["saturated_gain_cut.patch"]
    assert found["failures"] > 0, output
    assert "FAIL leaves ACQUIRE for NORMALISE within 920 cycles" in output


def test_settle_skipped_fails(slipped):
    found, output = slipped["settle_skipped.patch"]
    assert found["failures"] > 0, output
    assert "FAIL the last 64 cycles before NORMALISE settle at the tracking gains (1," in output


def test_figures_are_read_once_each():
    assert logic.figures("cases = 20\nfailures = 0\n", ("cases", "failures")) == {"cases": 20, "failures": 0}
    with pytest.raises(logic.LogicBenchError):
        logic.figures("cases = 20\n", ("cases", "failures"))
    with pytest.raises(logic.LogicBenchError):
        logic.figures("cases = 20\ncases = 21\nfailures = 0\n", ("cases", "failures"))
    with pytest.raises(logic.LogicBenchError):
        logic.figures("cases = twenty\nfailures = 0\n", ("cases", "failures"))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are required"
    folder = tmp_path_factory.mktemp("model")
    program = folder / "model.vvp"
    files = [ROOT / "rtl" / "stave_ctrl.sv", *sorted((ROOT / "model").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "stave_pll_model", *map(str, files)],
                   check=True, capture_output=True)
    return folder, program


def simulate(model, parameters, stimulus, writes=None):
    folder, program = model
    (folder / "parameters.txt").write_text(parameters)
    (folder / "stimulus.txt").write_text(stimulus)
    arguments = ["vvp", "-n", str(program), "+parameters=parameters.txt", "+stimulus=stimulus.txt", "+log=model.log"]
    if writes is not None:
        (folder / "writes.hex").write_text(writes)
        arguments.append("+writes=writes.hex")
    (folder / "model.log").unlink(missing_ok=True)
    return subprocess.run(arguments, capture_output=True, text=True, cwd=folder)


def test_model_writes_one_line_a_cycle(model):
    done = simulate(model, NOMINAL.read_text(), "cycles 120\nstart_phase_s 2e-9\n", "0003 4 10\n0004 c 40\n")
    assert done.returncode == 0, done.stdout
    lines = (model[0] / "model.log").read_text().splitlines()
    assert lines[0].split() == ["cycle", "reference_s", "feedback_s", "count", "integrator_lsb", "fine_code", "coarse",
                                "state", "lock", "lock_gain", "flags", "dither_lsb", "dco_hz"]
    rows = [line.split() for line in lines[1:]]
    assert [int(row[0]) for row in rows] == list(range(1, 121))
    # the fine bank sits at mid-scale in START, band 64 runs near 1.199 GHz
    assert all(abs(float(row[12]) - 1.1991e9) < 1e6 for row in rows[5:])
    assert all(row[10] == "0" and float(row[11]) == 0 for row in rows)
    assert [row[7] for row in rows[2:80]] == ["1"] * 78


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tdc_threshold_s[3]", "# tdc_threshold_s[3]"), "tdc_threshold_s[3] is missing"),
    (lambda text: text.replace("clk200_delay_s 200e-12", "clk200_delay_s 200e-12x"), "not a name and a number"),
    (lambda text: text + "fine_lsb_hz 70e3\n", "unknown name"),
    (lambda text: text + "tdc_noise_s 2e-12\n", "given twice"),
    (lambda text: text.replace("unit_weight[6] 0.007874015748", "unit_weight[6] 0.5"), "sum to"),
])
def test_model_refuses_a_bad_parameter_file(model, change, message):
    done = simulate(model, change(NOMINAL.read_text()), "cycles 10\n")
    assert done.returncode != 0
    assert message in done.stdout


@pytest.mark.parametrize("stimulus, writes, message", [
    ("cycles 10\nbogus 1\n", None, "unknown name"),
    ("start_phase_s 1e-9\n", None, "cycles must be at least 1"),
    ("cycles 10\n", "0002 4 10\n", "in reset until rising edge 3"),
    ("cycles 10\n", "0005 4 10\n0004 4 11\n", "cycles must rise"),
])
def test_model_refuses_a_bad_stimulus(model, stimulus, writes, message):
    done = simulate(model, NOMINAL.read_text(), stimulus, writes)
    assert done.returncode != 0
    assert message in done.stdout


FLOW = ROOT / "flow" / "timing.sh"


def flow_figures(output):
    """The figures `name = value` that the flow script printed."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (-?[0-9.]+)$", output)}


def test_flow_times_the_logic(tmp_path):
    assert shutil.which("yosys") and shutil.which("sta") and shutil.which("openroad"), "the flow's tools are required"
    done = subprocess.run([str(FLOW), str(ROOT / "rtl" / "stave_ctrl.sv"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = flow_figures(done.stdout)
    assert set(figures) >= {"cells", "area_um2", "output_buffers", "setup_slack_ns", "hold_slack_ns", "code_slack_ns"}
    # one sg13g2_buf_4 behind each of the 39 output bits
    assert figures["output_buffers"] == 39
    assert figures["setup_slack_ns"] <= figures["code_slack_ns"]
    assert "slow: setup slack" in done.stdout and "fast: setup slack" in done.stdout


def test_flow_fails_without_its_input(tmp_path):
    done = subprocess.run([str(FLOW), str(tmp_path / "missing.sv"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "setup_slack_ns" not in done.stdout


def test_flow_fails_when_the_code_reaches_no_register(tmp_path):
    """A logic whose code input drives nothing leaves the half-cycle path untimed, which must fail."""
    assert shutil.which("yosys") and shutil.which("sta") and shutil.which("openroad"), "the flow's tools are required"
    rtl = tmp_path / "stave_ctrl.sv"
    rtl.write_text("""module stave_ctrl (
    input  logic clk, clk200, rst_n,
    input  logic [7:0] code,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic we,
    output logic [7:0] rdata,
    output logic [6:0] coarse,
    output logic [21:0] fine,
    output logic fb_rst, lock
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rdata, coarse, fine, fb_rst, lock} <= '0;
    else {rdata, coarse, fine, fb_rst, lock} <= {wdata, addr, we, 27'd0, 2'd0};
endmodule
""")
    done = subprocess.run([str(FLOW), str(rtl), str(tmp_path / "flow")], capture_output=True, text=True)
    assert done.returncode != 0, done.stdout
    assert "setup_slack_ns" not in done.stdout

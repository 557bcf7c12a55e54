"""The logic bench: the closed-loop cases around the real-number models, the direct cases and the reset
test, each built and run in Icarus Verilog."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "logic_nominal.txt"

# name: testbench, top module, whether it needs the models, the figures it prints
BENCHES = {
    "loop": ("tests/logic/stave_loop_tb.sv", "stave_loop_tb", True, ("cases", "failures")),
    "direct": ("tests/logic/stave_ctrl_tb.sv", "stave_ctrl_tb", False, ("cases", "failures")),
    "reset": ("tests/logic/stave_reset_tb.sv", "stave_reset_tb", False, ("unknown_outputs",)),
}


class LogicBenchError(Exception):
    pass


def figures(output, names):
    """The integer figures `name = N` that a bench printed, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise LogicBenchError(f"the bench printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    return found


def sources(bench, rtl):
    testbench, _, models, _ = BENCHES[bench]
    files = [ROOT / testbench, Path(rtl).resolve() / "stave_ctrl.sv"]
    if models:
        files += sorted((ROOT / "model").glob("*.sv"))
    for path in files:
        if not path.is_file():
            raise LogicBenchError(f"{path} is missing")
    return files


def run_bench(bench, folder, rtl):
    """Builds and runs one bench in folder; returns its figures and its output."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicBenchError(f"{tool} is not installed")
    _, top, models, names = BENCHES[bench]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", top, *map(str, sources(bench, rtl))],
                           capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise LogicBenchError(f"iverilog failed on the {bench} bench:\n{built.stderr}")
    arguments = ["vvp", "-n", str(program)]
    if models:
        arguments.append(f"+parameters={PARAMETERS}")
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(output)
    if done.returncode != 0 or "FATAL" in output or "$finish called" not in output:
        raise LogicBenchError(f"the {bench} bench did not run to its end; see {folder / f'{top}.log'}")
    return figures(done.stdout, names), output


def run(folder, rtl=ROOT / "rtl"):
    """Every bench against the logic in rtl; returns cases, failures and unknown_outputs, and the outputs."""
    totals = {"cases": 0, "failures": 0, "unknown_outputs": 0}
    outputs = {}
    for bench in BENCHES:
        found, outputs[bench] = run_bench(bench, Path(folder) / bench, rtl)
        for name, value in found.items():
            totals[name] += value
    return totals, outputs


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    arguments = parser.parse_args()
    try:
        totals, outputs = run(arguments.folder)
    except LogicBenchError as problem:
        print(problem, file=sys.stderr)
        return 1
    for bench, output in outputs.items():
        for line in output.splitlines():
            if re.match(r"FAIL|case \d+:|\d+ unknown output", line):
                print(f"{bench}: {line}", file=sys.stderr)
    for name in ("cases", "failures", "unknown_outputs"):
        print(f"{name} = {totals[name]}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import stat
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402

# a stand-in for ngspice: writes to both outputs, burns a counted loop, waits for a marker file,
# and then exits with the code the deck names
STAND_IN = """#!{python}
import os, sys, time
deck = open(sys.argv[2]).read().split()
code, loops, marker, makes = int(deck[0]), int(deck[1]), deck[2], deck[3]
print("standard output of " + sys.argv[2])
sys.stderr.write("standard error\\n")
total = 0
for number in range(loops):
    total += number * number
if makes != "-":
    open(makes, "w").close()
for poll in range(20000):
    if marker == "-" or os.path.exists(marker):
        break
    time.sleep(0.01)
sys.exit(code)
"""


@pytest.fixture
def stand_in(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(STAND_IN.format(python=sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")


def deck(folder, code=0, loops=0, marker="-", makes="-"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(f"{code} {loops} {marker} {makes}\n")
    return folder


def test_ngspice_writes_its_log_and_returns_it(tmp_path, stand_in):
    folder = deck(tmp_path / "run")
    log, seconds = runs.ngspice(folder, "deck.sp", stand_in, log="deck.log")
    assert log.index("standard output of deck.sp") < log.index("standard error")
    assert (folder / "deck.log").read_text() == log
    assert seconds >= 0


def test_ngspice_fails_on_an_exit_code_and_on_an_error_in_its_log(tmp_path, stand_in):
    with pytest.raises(MeasureError):
        runs.ngspice(deck(tmp_path / "exit", code=1), "deck.sp", stand_in)
    folder = tmp_path / "error"
    folder.mkdir()
    (folder / "deck.sp").write_text("0 0 - -\n")
    program = Path(stand_in["PATH"].split(":")[0]) / "ngspice"
    program.write_text(program.read_text().replace('"standard error\\n"', '"Error: no such vector v(out)\\n"'))
    with pytest.raises(MeasureError):
        runs.ngspice(folder, "deck.sp", stand_in)


def test_ngspice_fails_without_its_deck_or_program(tmp_path, stand_in):
    folder = tmp_path / "empty"
    folder.mkdir()
    with pytest.raises(MeasureError):
        runs.ngspice(folder, "deck.sp", stand_in)
    with pytest.raises(FileNotFoundError):
        runs.ngspice(deck(tmp_path / "run"), "deck.sp", dict(os.environ, PATH=str(tmp_path / "nowhere")))


def test_a_run_beside_a_busy_one_counts_only_its_own_time(tmp_path, stand_in):
    # the quiet run waits until the busy one has ended, so a count of all children would give it the
    # busy run's time too
    marker = tmp_path / "busy_done"
    busy = deck(tmp_path / "busy", loops=3_000_000, makes=str(marker))
    quiet = deck(tmp_path / "quiet", marker=str(marker))
    (_, quiet_seconds), (_, busy_seconds) = runs.side_by_side(
        [lambda: runs.ngspice(quiet, "deck.sp", stand_in), lambda: runs.ngspice(busy, "deck.sp", stand_in)],
        idle=None)
    assert busy_seconds > 0.1
    assert quiet_seconds < busy_seconds / 2


def test_side_by_side_keeps_the_order_of_the_calls():
    gate = threading.Barrier(2, timeout=60)

    def first():
        gate.wait()
        return "first"

    def second():
        gate.wait()
        return "second"

    # each call waits for the other, so this returns only if both run at once
    assert runs.side_by_side([first, second], workers=2, idle=None) == ["first", "second"]
    assert runs.side_by_side([lambda number=number: number * 3 for number in range(9)], workers=4) == \
        [number * 3 for number in range(9)]
    assert runs.side_by_side([]) == []


def test_side_by_side_finishes_every_call_and_raises_the_first_error():
    finished = []

    def fails(message):
        finished.append(message)
        raise MeasureError(message)

    calls = [lambda: finished.append("a"), lambda: fails("b"), lambda: fails("c"), lambda: finished.append("d")]
    with pytest.raises(MeasureError, match="^b$"):
        runs.side_by_side(calls, workers=1)
    assert finished == ["a", "b", "c", "d"]
    with pytest.raises(ValueError):
        runs.side_by_side(calls, workers=0)


def test_a_further_call_waits_for_an_idle_core_or_for_the_calls_before_it_to_end():
    events = []
    first_done = threading.Event()

    def first():
        events.append("first starts")
        first_done.wait(60)
        events.append("first ends")

    def busy_until_first_ends():
        # the machine stays busy until the test lets the first call end
        if len(events) == 1:
            events.append("asked")
            first_done.set()
        return 0

    def second():
        events.append("second starts")

    runs.side_by_side([first, second], workers=2, idle=busy_until_first_ends)
    assert events.index("second starts") > events.index("first ends")
    # on an idle machine the second starts while the first still runs
    events.clear()
    first_done.clear()
    gate = threading.Barrier(2, timeout=60)
    assert runs.side_by_side([gate.wait, gate.wait], workers=2, idle=lambda: 3) is not None


def test_running_processes_are_read_from_the_load_line():
    assert runs.runnable("0.52 0.61 0.70 3/512 12345\n") == 2
    assert runs.runnable("7.90 7.00 6.10 10/700 999") == 9
    for garbled in ("", "0.5 0.6 0.7", "0.5 0.6 0.7 512 1"):
        with pytest.raises(MeasureError):
            runs.runnable(garbled)
    assert 0 <= runs.idle_cores(samples=1) <= len(os.sched_getaffinity(0))

"""Simulator runs of the benches: one deck in its folder, and independent runs side by side."""

import os
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
from measure import MeasureError

# half the machine's eight cores, since signoff runs a bench's corners side by side too
WORKERS = 4
# Signoff already runs as many benches as there are cores, so a further run starts only on a core
# that is idle, or once the bench's own runs have all ended. A run started on a busy machine would
# stretch the long loop decks beside it, which set the length of the whole sign-off.
POLL = 2.0
SAMPLES = 5


def child(arguments, folder, environment=None):
    """Run a program in folder and wait for it alone. Returns its exit code, its output (standard
    output, then standard error) and its own CPU seconds, user and system.

    The CPU time comes from the child's own resource usage, not from the difference of the process's
    children before and after, which would also count every run that ends beside it."""
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(arguments, cwd=folder, env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        text = out.read().decode(errors="replace") + err.read().decode(errors="replace")
    return process.returncode, text, usage.ru_utime + usage.ru_stime


def ngspice(folder, deck, environment, log="ngspice.log"):
    """Run a deck that lies in folder in batch mode and write its log there. Returns the log and
    ngspice's CPU seconds, or raises MeasureError when ngspice failed."""
    folder = Path(folder)
    returncode, text, seconds = child(["ngspice", "-b", deck], folder, environment)
    (folder / log).write_text(text)
    if measure.ngspice_failed(returncode, text):
        raise MeasureError(f"ngspice failed on {deck} in {folder}; see {log}")
    return text, seconds


def runnable(text):
    """The processes running or ready to run, less the one reading, from the text of /proc/loadavg."""
    fields = text.split()
    if len(fields) < 4 or "/" not in fields[3]:
        raise MeasureError(f"cannot read the running processes from /proc/loadavg: {text!r}")
    return max(int(fields[3].split("/")[0]) - 1, 0)


def idle_cores(samples=SAMPLES, gap=0.2):
    """The cores of this process's set that no process is running on: the median of a few readings."""
    cores = len(os.sched_getaffinity(0))
    readings = []
    for index in range(samples):
        if index:
            time.sleep(gap)
        readings.append(runnable(Path("/proc/loadavg").read_text()))
    return max(0, cores - sorted(readings)[len(readings) // 2])


def wait_for_core(futures, idle=idle_cores, poll=POLL):
    """Return once a core is idle, or at once when none of futures is still running."""
    while any(not future.done() for future in futures) and idle() < 1:
        time.sleep(poll)


def side_by_side(calls, workers=WORKERS, idle=idle_cores):
    """Call each of calls (functions of no arguments) with at most workers running at once, each
    after the first only on an idle core (idle None starts them all at once), and return their
    results in the order of calls. Every call runs to its end, and then the first error in that
    order is raised."""
    calls = list(calls)
    if workers < 1:
        raise ValueError("side_by_side needs at least one worker")
    futures = []
    with ThreadPoolExecutor(max_workers=min(workers, max(len(calls), 1))) as pool:
        for call in calls:
            if idle is not None:
                wait_for_core(futures, idle)
            futures.append(pool.submit(call))
    for future in futures:
        error = future.exception()
        if error is not None:
            raise error
    return [future.result() for future in futures]

"""Ten reference cycles on transistors from lock with a known phase offset: the TDC's code and the sign of each correction."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import tdc as tdc_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CYCLES = 10
OFFSET = 20e-12
# The bench starts at the coarse bank's mid-scale and, where its pass shows 1.2 GHz beyond the fine
# bank's reach, moves the band by the nominal coarse step near mid-scale and passes again; the band
# table of the oscillator's characterisation costs more than this bench may spend.
BAND = 64
COARSE_STEP = 2.5e6
PROBE_CODE = 56
# The probe takes the two reference cycles before the switch, after the oscillator has settled, and
# the pass ends 2.5 ns after clk edge SWITCH_EDGE, the last that it measures.
PROBE_EDGE = loop.SWITCH_EDGE - 2
PASS_STOP = float(loop.clk_edge_time(loop.SWITCH_EDGE, loop.reference_edges(loop.SWITCH_EDGE))) + 2.5e-9


def expected_count(lag, rising, falling, previous):
    """The count of a detector whose count rises to k once the lag reaches rising[k - 1] and falls
    below k once it drops under falling[k - 1], given the count of the conversion before. Without
    hysteresis both lists are the same and the count follows the lag alone."""
    up = int(np.sum(np.asarray(rising) <= lag))
    down = int(np.sum(np.asarray(falling) <= lag))
    return max(up, min(previous, down))


def check_cycles(table, rising, falling, resolution):
    """Each judged cycle's count against the count expected from its lag and the count before, a lag
    within the thresholds' resolution of a threshold accepting either side; and the signs of the
    integrator's step and of the fine word's correction against the error e = 2 count - 7. Row 0
    gives the history only. Returns per-cycle flags and the overall verdict."""
    counts = np.asarray(table["count"]).astype(int)
    lags = np.asarray(table["lag_s"], float)
    integrator = np.asarray(table["integrator_lsb"], float)
    word = np.asarray(table["word_lsb"], float)
    if not counts.size == lags.size == integrator.size == word.size or counts.size < 2:
        raise MeasureError("the cycles need at least two rows of count, lag, integrator and word")
    if not np.all(np.isfinite(lags)) or not np.all(np.isfinite(integrator)) or not np.all(np.isfinite(word)):
        raise MeasureError("a cycle has no feedback edge or a garbled word")
    if len(rising) != 8 or len(falling) != 8:
        raise MeasureError("the detector needs eight rising and eight falling thresholds")
    code_right, sign_right, expected = [], [], []
    for row in range(1, counts.size):
        low = expected_count(lags[row] - resolution, rising, falling, counts[row - 1])
        high = expected_count(lags[row] + resolution, rising, falling, counts[row - 1])
        expected.append((low, high))
        code_right.append(bool(low <= counts[row] <= high))
        error = 2 * counts[row] - 7
        step = integrator[row] - integrator[row - 1]
        correction = word[row] - integrator[row - 1]
        sign_right.append(bool(np.sign(step) == np.sign(error) and np.sign(correction) == np.sign(error)))
    return {"correct": int(all(code_right) and all(sign_right)), "codes_right": int(sum(code_right)),
            "signs_right": int(sum(sign_right)), "expected": expected, "code_right": code_right,
            "sign_right": sign_right}


def single_pass(deck, band, code):
    """One free-running pass, frozen from time zero at code and a segment higher from clk edge
    PROBE_EDGE: the frequency at each comes from the oscillator's edges over a whole reference
    cycle, clk edge to clk edge, which leaves out the detector's and the logic's pull within it."""
    writes = loop.preset_writes(band, code, loop.NORM_UNITY) + [(PROBE_EDGE, loop.FINE_HI, code + loop.PROBE_SPAN)]
    rising = loop.reference_edges(int(PASS_STOP / loop.PERIOD) + 2)
    free = deck.run(f"free_{band}", writes, rising, PASS_STOP)
    edges = [free.clk_edge(edge) for edge in (PROBE_EDGE - 1, PROBE_EDGE, loop.SWITCH_EDGE - 1, loop.SWITCH_EDGE)]
    low, _, high = measure.cycle_frequency(free.oscillator, edges)
    lsb = (high - low) / loop.PROBE_SPAN
    if not lsb > 0:
        raise MeasureError(f"the fine bank moved the frequency by {lsb:g} Hz a code, not upwards")
    start = code + loop.PROBE_SPAN
    return {"pass": free, "codes": (code, start), "frequencies": [low, high], "lsb": lsb,
            "preset": start + (loop.TARGET_HZ - high) / lsb, "rising": rising, "start": (start, high),
            "writes": writes}


def cycles_run(deck):
    band = BAND
    free = single_pass(deck, band, PROBE_CODE)
    if not 8 <= free["preset"] <= 120:
        # a higher coarse code adds capacitance and lowers the frequency
        band = int(np.clip(band + round((free["frequencies"][1] - loop.TARGET_HZ) / COARSE_STEP), 0, 127))
        free = single_pass(deck, band, PROBE_CODE)

    # the TDC with its supply branch at the level that the deck's branch has before a conversion
    started = loop.resource.getrusage(loop.resource.RUSAGE_CHILDREN).ru_utime
    tdc = tdc_bench.characterise(deck.folder / "detector", deck.header, deck.netlist, deck.environment, vdd=deck.vdd,
                                 level=free["pass"].detector_supply(loop.FREE_SETTLE))
    deck.cpu += loop.resource.getrusage(loop.resource.RUSAGE_CHILDREN).ru_utime - started
    found = {"band": band, "free": free, "tdc": tdc}
    if not 1 <= free["preset"] <= 126:
        raise MeasureError(f"band {band} runs at {free['frequencies'][1] / 1e9:.5f} GHz at fine code "
                           f"{free['codes'][1]}, so the preset fine code would be {free['preset']:.1f}")
    found["norm"] = loop.norm_register(tdc["mean_step_s"], free["lsb"])
    first, shift = loop.aim(free, tdc["lock_point_s"] + OFFSET)
    # the last cycle's line in the logic's log comes with the next reference edge, where the run stops
    rising = loop.reference_edges(first + CYCLES + 2, first, shift)
    run = loop.run_from_preset(deck, "cycles", free, found["norm"], rising, stop=rising[-1] + 1e-9)
    found.update(run=run, table=run.cycles(first - 1, frequency=False), first=first)
    return found


def main():
    arguments = corners.arguments()
    deck = loop.Deck(arguments.folder, arguments.corner)
    transistors = deck.mos_count()
    found = cycles_run(deck)
    table, tdc = found["table"], found["tdc"]
    # row 1 is the moved cycle with the loop still frozen, and gives the history of the ten that follow
    if table["count"].size < CYCLES + 2:
        raise MeasureError(f"the run gave {table['count'].size - 2} cycles after the release, not {CYCLES}")
    table = {name: values[1:CYCLES + 2] for name, values in table.items()}
    columns = [name for name in loop.TABLE_COLUMNS if name != "dco_hz"]
    np.savetxt(found["run"].folder / "cycles.txt", np.column_stack([table[name] for name in columns]),
               header=" ".join(columns))
    if tdc["memoryless"]:
        # a lag within the detector's small memory of a threshold may read either count
        checked = check_cycles(table, tdc["thresholds_s"], tdc["thresholds_s"],
                               tdc["resolution_s"] + tdc["hysteresis_s"])
    else:
        checked = check_cycles(table, tdc["rising_thresholds_s"], tdc["falling_thresholds_s"], tdc["resolution_s"])
    for row in range(1, CYCLES + 1):
        low, high = checked["expected"][row - 1]
        print(f"cycle {row}: lag {table['lag_s'][row] * 1e12:.2f} ps, count {int(table['count'][row])} "
              f"(expected {low}" + (f" to {high}" if high != low else "") + f"), integrator step "
              f"{table['integrator_lsb'][row] - table['integrator_lsb'][row - 1]:+.5f} LSB", file=sys.stderr)
    loop.report(found, {"correct": checked["correct"], "codes_right": checked["codes_right"],
                        "signs_right": checked["signs_right"],
                        "initial_offset_ps": (table["lag_s"][1] - tdc["lock_point_s"]) * 1e12,
                        "mos_count": transistors, "cpu_minutes": deck.cpu / 60})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

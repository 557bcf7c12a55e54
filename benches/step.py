"""The whole loop on transistors from preset lock through a 50 ppm reference frequency step, against the model."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP_PPM = 50
SETTLE_CYCLES = 8
# the agreement's window after the step, which the run holds with a cycle to spare
RESPONSE_CYCLES = 60
STEP_CYCLES = RESPONSE_CYCLES + 2


def stepped_edges(first, shift, settle, cycles, ppm):
    """Reference source edges moved by shift from first on. The loop acts from the edge after first,
    and settle edges later the reference steps: that edge stays where it was and the ones after it
    come at the stepped period, as the model steps its reference."""
    rising = loop.reference_edges(first + settle + cycles + 3, first, shift)
    held = first + 1 + settle
    later = np.arange(rising.size) > held
    rising[later] = rising[held] + (np.arange(rising.size)[later] - held) * loop.PERIOD / (1 + ppm * 1e-6)
    return rising


def step_run(deck, parameters):
    """Free-running passes, the run from the preset at the lock point and the frequency step."""
    tdc = parameters["detector"]
    band, fine, lsb = loop.oscillator_estimate(parameters)
    free = loop.free_passes(deck, band, fine, lsb)
    found = {"band": band, "expected_fine": fine, "free": free, "tdc": tdc}
    if not 1 <= free["preset"] <= 126:
        found["reason"] = (f"band {band} runs at {free['frequencies'][1] / 1e9:.5f} GHz at fine code "
                           f"{free['codes'][1]}, so the preset fine code would be {free['preset']:.1f}")
        return found
    found["norm"] = loop.norm_register(tdc["mean_step_s"], free["lsb"])
    first, shift = loop.aim(free, tdc["lock_point_s"])
    rising = stepped_edges(first, shift, SETTLE_CYCLES, STEP_CYCLES, STEP_PPM)
    run = loop.run_from_preset(deck, "step", free, found["norm"], rising)
    found.update(run=run, table=run.cycles(first - 1), first=first)
    return found


def judge(found):
    """The run's own figures. The table's index 0 is the cycle before the reference moved, 1 the moved
    cycle with the loop still frozen, 2 the first that the loop acts on, and SETTLE_CYCLES + 3 the
    first after the reference's frequency steps."""
    table = found["table"]
    step_index = SETTLE_CYCLES + 3
    if table["lag_s"].size < step_index + STEP_CYCLES - 2:
        raise MeasureError(f"the run gave {table['lag_s'].size} cycles, too few for the step's response")
    np.savetxt(found["run"].folder / "cycles.txt",
               np.column_stack([table[name] for name in loop.TABLE_COLUMNS]), header=" ".join(loop.TABLE_COLUMNS))
    before = table["lag_s"][2:step_index]
    return {"peak_lag_ps": float(np.max(np.abs(table["lag_s"][step_index:] - before.mean()))) * 1e12,
            "codes_before_step_low": int(table["count"][2:step_index].min()),
            "codes_before_step_high": int(table["count"][2:step_index].max()),
            "lock_flag": int(table["lock"][-1] > 0.5)}


def compare(deck, found, parameters):
    """The model under the same settings against the run, on the frequency step's response. The
    model steps its own reference, so it takes only the edges' movements beyond the step, while the
    comparison takes them all out of each run's gain."""
    import agreement
    table = found["table"]
    rows = table["lag_s"].size
    offsets = loop.table_offsets(found["run"].rising, found["first"], rows)
    stepped = stepped_edges(found["first"], 0.0, SETTLE_CYCLES, STEP_CYCLES, STEP_PPM)
    beyond = offsets - loop.table_offsets(stepped, found["first"], rows)
    started = loop.resource.getrusage(loop.resource.RUSAGE_CHILDREN).ru_utime
    try:
        model, preset = loop.model_response(deck.folder, parameters, found["band"], found["free"]["codes"],
                                            found["norm"], table["lag_s"][2], rows - 1, settle=SETTLE_CYCLES,
                                            ppm=STEP_PPM, offsets=beyond)
    finally:
        deck.cpu += loop.resource.getrusage(loop.resource.RUSAGE_CHILDREN).ru_utime - started
    compared = agreement.compare(table, model, parameters["tdc_threshold_s"], loop.ACTED_ROW, SETTLE_CYCLES + 3,
                                 RESPONSE_CYCLES, "peak", offsets_s=offsets)
    return {"model_preset_fine": preset, **agreement.figures("frequency_step", compared)}


def main():
    arguments = corners.arguments()
    deck = loop.Deck(arguments.folder, arguments.corner)
    transistors = deck.mos_count()
    parameters = loop.characterise(deck)
    found = step_run(deck, parameters)
    if "run" not in found:
        raise MeasureError(found["reason"])
    loop.report(found, judge(found))
    print(f"mos_count = {transistors}")
    try:
        for name, value in compare(deck, found, parameters).items():
            print(f"{name} = {measure.fmt(value)}")
    finally:
        print(f"cpu_minutes = {measure.fmt(deck.cpu / 60)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

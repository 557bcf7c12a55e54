import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_mos_count_follows_the_hierarchy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""
.subckt stave_pll a b
x1 a b inner
x2 a b inner m=4
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt inner a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
xm2 a b 1 1 sg13_lv_pmos w=1u l=0.13u
.ends
.subckt inner a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt stave_serializer_load clk vdd vss
xm1 clk vdd vss vss sg13_lv_nmos w=1u l=0.13u
.ends
""")
    # two inners of two devices, one device of its own, and two loads of one device each;
    # the second definition of inner is ignored, as ngspice ignores it
    assert loop.mos_count([netlist]) == 2 * 2 + 1 + 2


def test_preset_and_switch_writes():
    preset = loop.preset_writes(63, 64, 70)
    assert all(cycle == 0 for cycle, _, _ in preset)
    assert preset[-1] == (0, loop.CTRL, loop.ctrl(enable=True, freeze=True, preset=True))
    assert (0, loop.LOCK_COUNT, 16) in preset and (0, loop.LOCK_GAIN, 64) in preset
    assert (0, loop.BAND, 63) in preset and (0, loop.NORM, 70) in preset
    # adaptation (bit 5) and auto relock (bit 1) stay off
    assert not preset[-1][2] & 0x22
    switch = loop.switch_writes(68.25)
    assert switch == [(loop.SWITCH_EDGE - 1, loop.FINE_LO, 64), (loop.SWITCH_EDGE, loop.FINE_HI, 68),
                      (loop.RUN_EDGE, loop.CTRL, loop.ctrl(enable=True, preset=True))]


def test_register_file_keeps_the_loader_rules(tmp_path):
    loop.write_register_file(tmp_path, loop.preset_writes(64, 64, 64) + loop.switch_writes(70.5))
    lines = (tmp_path / "writes.hex").read_text().split()
    assert lines[:3] == ["0000", "4", "10"]
    with pytest.raises(MeasureError):
        loop.write_register_file(tmp_path, [(3, 0, 1), (3, 4, 16)])
    with pytest.raises(MeasureError):
        loop.write_register_file(tmp_path, [(4, 0, 1), (3, 4, 16)])
    with pytest.raises(MeasureError):
        loop.write_register_file(tmp_path, [(1, 0, 1)])


def test_fraction_rounding_carries_into_the_integer():
    assert loop.split_fine(68.999) == (69, 0)
    assert loop.split_fine(68.5) == (68, 128)
    with pytest.raises(MeasureError):
        loop.split_fine(128.0)
    with pytest.raises(MeasureError):
        loop.split_fine(-0.5)


def test_reference_shift_moves_only_later_edges():
    rising = loop.reference_edges(6, 3, 2e-9)
    assert np.allclose(np.diff(rising), [25e-9, 25e-9, 27e-9, 25e-9, 25e-9], rtol=0, atol=1e-18)
    text = loop.reference_source(rising, 1.2)
    times = [float(word) for word in re.findall(r"(\S+) \S+", text.split("pwl(")[1].rstrip(")"))]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert loop.clk_edge_time(2, rising) == pytest.approx(rising[0] + 12.5e-9, rel=0, abs=1e-18)


def test_band_choice_takes_the_band_with_the_target_nearest_mid_range():
    low = 1.19e9 + 3e6 * np.arange(5)[::-1]
    high = low + 9e6
    band, fine = loop.choose_band(low, high)
    # bands 1, 2 and 3 reach 1.2 GHz at codes 127 x 1/9, 4/9 and 7/9, and band 2 is nearest the middle
    assert band == 2
    assert fine == pytest.approx(127 * 4 / 9)
    assert loop.choose_band(low[::-1], high[::-1])[0] == 2
    assert loop.choose_band(low[:3], high[:3])[0] == 2


def test_band_choice_fails_out_of_reach():
    with pytest.raises(MeasureError):
        loop.choose_band([1.21e9, 1.22e9], [1.215e9, 1.225e9])
    with pytest.raises(MeasureError):
        loop.choose_band([1.19e9], [1.19e9])


def test_norm_scales_with_the_step_and_against_the_lsb():
    assert loop.norm_register(loop.NOMINAL_STEP, loop.NOMINAL_LSB) == 64
    assert loop.norm_register(2 * loop.NOMINAL_STEP, loop.NOMINAL_LSB) == 128
    assert loop.norm_register(loop.NOMINAL_STEP, 2 * loop.NOMINAL_LSB) == 32
    with pytest.raises(MeasureError):
        loop.norm_register(loop.NOMINAL_STEP, 10 * loop.NOMINAL_LSB)


SETTLED = loop.FREE_SETTLE


class FakePass:
    def __init__(self, frequency):
        self.feedback = SETTLED - 35e-9 + 30 / frequency * np.arange(6)
        self.delay = np.full(6, 330e-12)

    def launches(self, edges):
        return edges - self.delay[np.searchsorted(self.feedback, edges)]


class FakeDeck:
    """A deck whose free-running frequency is linear in the fine code."""

    def __init__(self, at_zero=1.195e9, lsb=60e3):
        self.at_zero, self.lsb, self.codes = at_zero, lsb, []

    def run(self, name, writes, rising, stop):
        code = dict((address, data) for cycle, address, data in writes if cycle == 0)[loop.FINE_HI]
        self.codes.append(code)
        return FakePass(self.at_zero + self.lsb * code)


def test_free_passes_land_the_preset_near_the_second_code():
    deck = FakeDeck()
    # the characterisation expects code 50 and a 50 kHz LSB; the oscillator needs 83.3 at 60 kHz
    free = loop.free_passes(deck, 64, 50.0, 50e3)
    assert deck.codes == [50, 50 + round((1.2e9 - 1.198e9) / 50e3)]
    assert free["preset"] == pytest.approx(5e6 / 60e3, abs=1e-6)
    assert free["lsb"] == pytest.approx(60e3, rel=1e-9)
    assert free["start"][0] == deck.codes[1]
    assert free["writes"] == loop.preset_writes(64, deck.codes[1], loop.NORM_UNITY)


def test_free_passes_keep_a_gap_between_their_codes():
    deck = FakeDeck(at_zero=1.2e9 - 60e3 * 70.2)
    free = loop.free_passes(deck, 64, 70.0, 60e3)
    assert deck.codes == [70, 70 + loop.PROBE_GAP]
    assert free["preset"] == pytest.approx(70.2, abs=1e-6)


def test_free_passes_fail_on_a_reversed_bank():
    deck = FakeDeck(lsb=-60e3, at_zero=1.2e9 + 60e3 * 64)
    with pytest.raises(MeasureError):
        loop.free_passes(deck, 64, 60.0, 60e3)


def test_first_locked_counts_cycles_from_the_release():
    approach = [1, 1, 2, 2, 2, 2]
    cycle = [3, 4, 4, 3, 3, 4, 3, 4]
    counts = np.array([0, 1] + approach + cycle * 5)
    lags = np.where(counts == 4, 1e-12, -1e-12) + 8e-12
    flags = np.zeros(counts.size)
    flags[2 + len(approach) + 16:] = 1
    table = {"count": counts, "lag_s": lags, "lock": flags}
    # the flag comes 16 cycles into the limit cycle, and the window of 24 is then already inside it
    assert loop.first_locked(table, 12e-12) == len(approach) + 24
    table["lock"] = np.zeros(counts.size)
    assert loop.first_locked(table, 12e-12) is None


def test_free_passes_fail_on_a_drifting_oscillator():
    class DriftingDeck(FakeDeck):
        def run(self, name, writes, rising, stop):
            free = super().run(name, writes, rising, stop)
            free.feedback = free.feedback + 0.1e-12 * np.arange(6) ** 2 * 30
            return free
    with pytest.raises(MeasureError):
        loop.free_passes(DriftingDeck(), 64, 50.0, 50e3)


def test_free_passes_measure_the_last_edges_whatever_the_divider_phase():
    class LatePhaseDeck(FakeDeck):
        def run(self, name, writes, rising, stop):
            free = super().run(name, writes, rising, stop)
            period = free.feedback[1] - free.feedback[0]
            # the /5 released late: a short first cycle long before, then whole cycles, the last three after
            # the settling
            first = SETTLED - 11.5e-9
            whole = first + period * np.arange(-6, 4)
            free.feedback = np.concatenate([[whole[0] - 20e-9], whole])
            free.delay = np.full(free.feedback.size, 330e-12)
            return free
    free = loop.free_passes(LatePhaseDeck(), 64, 50.0, 50e3)
    assert free["preset"] == pytest.approx(5e6 / 60e3, abs=1e-6)
    assert free["drift"] < 1e-6


def test_halves_drift_reads_a_frequency_ramp():
    # the frequency rises by 2 kHz a cycle, and the halves of four cycles lie four cycles apart
    frequency = 1.2e9 + 2e3 * np.arange(9)
    launches = np.concatenate([[0.0], np.cumsum(30 / frequency[:8])])
    assert loop.halves_drift(launches) == pytest.approx(8e3, rel=0.01)
    assert loop.halves_drift(launches[::-1] * -1 + launches[-1]) == pytest.approx(-8e3, rel=0.01)


def test_halves_drift_reads_one_displaced_edge_as_little():
    launches = 25e-9 * np.arange(10)
    launches[4] += 0.9e-12
    # two single cycles around the edge would read 86 kHz, the halves of four cycles read 10.8 kHz
    assert loop.halves_drift(launches) == pytest.approx(10.8e3, rel=0.02)


def test_halves_drift_fails_on_few_or_unordered_edges():
    with pytest.raises(MeasureError):
        loop.halves_drift(25e-9 * np.arange(4))
    with pytest.raises(MeasureError):
        loop.halves_drift(25e-9 * np.array([0, 1, 3, 2, 4, 5]))


def test_free_passes_fail_with_two_edges_after_the_settling():
    class ShortDeck(FakeDeck):
        def run(self, name, writes, rising, stop):
            free = super().run(name, writes, rising, stop)
            free.feedback = SETTLED + np.array([-35e-9, -25e-9, 0.0, 25e-9])
            free.delay = np.full(4, 330e-12)
            return free
    with pytest.raises(MeasureError):
        loop.free_passes(ShortDeck(), 64, 50.0, 50e3)


def test_free_passes_take_the_periods_from_the_launching_oscillator_edges():
    class SettlingDividerDeck(FakeDeck):
        def run(self, name, writes, rising, stop):
            free = super().run(name, writes, rising, stop)
            # the dividers' delay falls by 3 ps a cycle while the oscillator runs steady
            free.delay = 330e-12 + 3e-12 * np.arange(6)[::-1]
            free.feedback = free.feedback + free.delay - 330e-12
            return free
    free = loop.free_passes(SettlingDividerDeck(), 64, 50.0, 50e3)
    assert free["preset"] == pytest.approx(5e6 / 60e3, abs=1e-6)
    assert free["drift"] < 1e-6


def launching_pass(period=1 / 1.2e9, delay=330e-12, skip=None):
    free = loop.Pass.__new__(loop.Pass)
    free.folder = "pass"
    free.oscillator = period * np.arange(200)
    launches = [10, 40, 70, 100] if skip is None else skip
    return free, free.oscillator[launches] + delay


def test_launches_find_the_oscillator_edge_before_each_feedback_edge():
    free, feedback = launching_pass()
    assert np.allclose(free.launches(feedback), free.oscillator[[10, 40, 70, 100]], rtol=0, atol=1e-15)
    # a delay over one oscillator period still finds an edge 30 cycles from the last, as the dividers do
    free, feedback = launching_pass(delay=900e-12)
    assert np.allclose(free.launches(feedback), free.oscillator[[11, 41, 71, 101]], rtol=0, atol=1e-15)


def test_launches_fail_on_a_miscounting_divider():
    free, feedback = launching_pass(skip=[10, 40, 71, 100])
    with pytest.raises(MeasureError):
        free.launches(feedback)
    free, feedback = launching_pass()
    with pytest.raises(MeasureError):
        free.launches(feedback - 20e-9)


def test_table_offsets_read_each_rows_edge_against_the_grid():
    first = 20
    rising = loop.reference_edges(first + 40, first, 3e-9)
    jitter = np.zeros(rising.size)
    jitter[first + 1:] = np.linspace(-2e-12, 3e-12, rising.size - first - 1)
    offsets = loop.table_offsets(rising + jitter, first, 30)
    # row i is source edge first - 1 + i; row 0 keeps the free-running phase and row 1 anchors the grid
    assert offsets[0] == 0 and offsets[1] == 0
    assert offsets[2:] * 1e12 == pytest.approx(jitter[first + 1:first + 29] * 1e12, abs=1e-6)
    with pytest.raises(MeasureError):
        loop.table_offsets(rising, first, 42)


def test_edge_offsets_refuse_a_moved_free_running_row_and_garbled_values():
    assert np.all(loop.edge_offsets(None, 10) == 0) and loop.edge_offsets(None, 10).size == 12
    for bad in ([1e-12, 0, 0, 0], [0, np.nan, 0], [0, 0], "late", [0, 0, 7e-9], [[0, 0, 0]]):
        with pytest.raises(MeasureError):
            loop.edge_offsets(bad, 10)

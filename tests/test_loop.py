import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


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


def test_register_writes_one_a_cycle_and_a_shared_prefix():
    probe = loop.register_writes(loop.PROBE_FINE, 64, unfreeze=False)
    run = loop.register_writes(68.25, 70, unfreeze=True)
    for writes in (probe, run):
        cycles = [cycle for cycle, _, _ in writes]
        assert cycles == sorted(set(cycles)) and cycles[0] >= 3
    shared = [write for write in probe if write[0] < loop.SWITCH_CYCLE - 1 and write[1] != 9]
    assert shared == [write for write in run if write[0] < loop.SWITCH_CYCLE - 1 and write[1] != 9]
    assert (loop.SWITCH_CYCLE, 7, 68) in run and (loop.SWITCH_CYCLE - 1, 8, 64) in run
    assert run[-1] == (loop.SWITCH_CYCLE + 1, 0, loop.ctrl(enable=True, preset=True))


def test_reference_shift_moves_only_later_edges():
    rising = loop.reference_edges(6, 3, 2e-9)
    assert np.allclose(np.diff(rising), [25e-9, 25e-9, 27e-9, 25e-9, 25e-9])
    text = loop.reference_source(rising, 1.2)
    times = [float(word) for word in re.findall(r"(\S+) \S+", text.split("pwl(")[1].rstrip(")"))]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_fraction_rounding_carries_into_the_integer():
    writes = loop.register_writes(68.999, 64, unfreeze=False)
    assert (loop.SWITCH_CYCLE, 7, 69) in writes and (loop.SWITCH_CYCLE - 1, 8, 0) in writes


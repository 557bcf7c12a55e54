import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import supply  # noqa: E402
from measure import MeasureError  # noqa: E402

CLOCK = 600e6
REFERENCE = 40e6


def displaced_edges(displacement, cycles=2, clock=CLOCK * (1 + 1.1e-3), start=47e-9):
    """clk600 rising edges, not locked to the reference, each moved by displacement(t) (s)."""
    edges = start + np.arange(int(cycles * clock / REFERENCE) + 1) / clock
    return edges + displacement(edges)


def pattern(first, third):
    return lambda t: first * np.sin(2 * np.pi * REFERENCE * t + 0.3) + third * np.cos(2 * np.pi * 3 * REFERENCE * t)


def expected_peak_to_peak(displacement):
    edges = displaced_edges(lambda t: 0 * t)
    values = displacement(edges)
    return values.max() - values.min()


def test_a_periodic_displacement_gives_its_peak_to_peak():
    shape = pattern(1e-12, 0.4e-12)
    assert supply.peak_to_peak(displaced_edges(shape)) == pytest.approx(expected_peak_to_peak(shape), rel=0.01, abs=0)


def test_the_fundamental_is_the_reference_tone():
    assert supply.fundamental(displaced_edges(pattern(1e-12, 0.4e-12))) == pytest.approx(1e-12, rel=0.01, abs=0)
    assert supply.fundamental(displaced_edges(pattern(2e-12, 0.4e-12))) == pytest.approx(2e-12, rel=0.01, abs=0)


def test_early_and_late_shapes_in_either_order():
    # a late bump then an early one, and the reverse, give the same spread
    late_first = lambda t: 1e-12 * np.sin(2 * np.pi * REFERENCE * t) + 0.5e-12 * np.sin(4 * np.pi * REFERENCE * t)  # noqa: E731
    early_first = lambda t: -1e-12 * np.sin(2 * np.pi * REFERENCE * t) + 0.5e-12 * np.sin(4 * np.pi * REFERENCE * t)  # noqa: E731
    for shape in (late_first, early_first):
        assert supply.peak_to_peak(displaced_edges(shape)) == pytest.approx(expected_peak_to_peak(shape), rel=0.01,
                                                                            abs=0)


def test_the_mean_period_and_its_drift_are_not_a_displacement():
    assert supply.peak_to_peak(displaced_edges(lambda t: 0 * t)) == pytest.approx(0.0, abs=1e-16)
    drifting = displaced_edges(lambda t: 2e-3 * (t - 47e-9))
    assert supply.peak_to_peak(drifting) == pytest.approx(0.0, abs=1e-16)
    # the oscillator's frequency creeping up by 100 kHz over 100 ns, about 1 ps over the window
    creeping = displaced_edges(lambda t: -0.5 * (1e5 / 1.2e9) * (t - 47e-9) ** 2 / 100e-9)
    assert supply.peak_to_peak(creeping) == pytest.approx(0.0, abs=1e-15)
    shape = pattern(1e-12, 0.4e-12)
    both = displaced_edges(lambda t: shape(t) - 0.5 * (1e5 / 1.2e9) * (t - 47e-9) ** 2 / 100e-9)
    assert supply.peak_to_peak(both) == pytest.approx(expected_peak_to_peak(shape), rel=0.01, abs=0)


def test_a_pattern_on_every_third_edge_is_kept():
    # the /3's load on the /2 moves one clk600 edge in three
    shape = lambda t: 3e-12 * np.cos(2 * np.pi * 200e6 * t)  # noqa: E731
    assert supply.peak_to_peak(displaced_edges(shape)) == pytest.approx(expected_peak_to_peak(shape), rel=0.01, abs=0)
    assert supply.fundamental(displaced_edges(shape)) == pytest.approx(0.0, abs=1e-15)


def test_the_difference_of_two_runs_is_the_second_source():
    first = lambda t: 1e-12 * np.sin(2 * np.pi * REFERENCE * t + 0.3)  # noqa: E731
    second = lambda t: 2e-12 * np.cos(2 * np.pi * 5 * REFERENCE * t)  # noqa: E731
    alone = displaced_edges(first)
    together = displaced_edges(lambda t: first(t) + second(t), start=47.1e-9)
    difference = supply.displacement_pattern(together) - supply.displacement_pattern(alone)
    spread = pytest.approx(expected_peak_to_peak(second), rel=0.01, abs=0)
    assert supply.pattern_spread([(difference, together)]) == spread
    # the other way round the sign flips and the spread stays
    assert supply.pattern_spread([(-difference, together)]) == spread
    assert np.hypot(*difference[4]) == pytest.approx(2e-12, rel=0.01, abs=0)
    assert np.hypot(*difference[0]) == pytest.approx(0.0, abs=1e-15)


def test_a_late_edge_is_a_positive_displacement():
    edges = displaced_edges(lambda t: 0 * t)
    late = edges.copy()
    late[7] += 1e-12
    late[7 + 15] += 1e-12
    displacement = supply.periodic_displacement(late)
    assert np.argmax(displacement) in (7, 22)
    assert displacement[7] > 0.5e-12


def test_missing_or_garbled_edges_fail():
    edges = displaced_edges(pattern(1e-12, 0.0))
    with pytest.raises(MeasureError):
        supply.peak_to_peak([])
    with pytest.raises(MeasureError):
        supply.peak_to_peak(np.where(np.arange(edges.size) == 5, np.nan, edges))
    with pytest.raises(MeasureError):
        supply.peak_to_peak(edges[::-1])
    # a single reference cycle cannot separate the pattern from the mean period
    with pytest.raises(MeasureError):
        supply.peak_to_peak(displaced_edges(pattern(1e-12, 0.0), cycles=1))


def test_buffer_sensitivity_from_paired_edges():
    tank = 10e-9 + np.arange(60) / 1.2e9
    supply_time = np.linspace(0, 70e-9, 7001)
    level = 1.2 + 0.05 * np.sin(2 * np.pi * REFERENCE * supply_time)
    buffered = tank + 80e-12 - 0.3e-9 * (np.interp(tank + 80e-12, supply_time, level) - 1.2)
    assert supply.buffer_sensitivity(buffered, tank, supply_time, level) == pytest.approx(-0.3e-9, rel=0.01, abs=0)


def logic_current_points():
    line = supply.logic_current([10e-9, 35e-9], 20e-12, 15e-12)
    numbers = np.array(re.search(r"pwl\((.*)\)", line).group(1).split(), float)
    return line, numbers[0::2], numbers[1::2]


@pytest.mark.xfail(strict=True, reason="the current is written to six digits, which loses 1.4 ppm of the charge")
def test_logic_current_carries_the_charge():
    line, time, current = logic_current_points()
    assert np.trapezoid(current, time) == pytest.approx(2 * 35e-12, rel=1e-6, abs=0)


def test_logic_current_draws_for_the_flops_first():
    line, time, current = logic_current_points()
    assert line.startswith("ilogic vdd_logic vss_logic ")
    first = time < 20e-9
    # the flops draw at the clk edge, before the gates
    assert time[first][np.argmax(current[first])] == pytest.approx(10e-9 + supply.FLOP_SHAPE[1], abs=1e-18)


def test_mid_rail_crossings_follow_both_rails():
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.clip((time - 5e-9) / 1e-9, 0, 1) * 1.2
    quiet = supply.mid_rail_crossings(time, ramp, np.full_like(time, 1.2), np.zeros_like(time))
    assert quiet[0] == pytest.approx(5.5e-9, abs=2e-12)
    # a ground that sits 0.1 V up moves the middle of the rails up by 50 mV, a later crossing
    raised = supply.mid_rail_crossings(time, ramp, np.full_like(time, 1.3), np.full_like(time, 0.1))
    assert raised[0] - quiet[0] == pytest.approx(0.1 / 1.2 * 1e-9, rel=0.01, abs=0)
    lowered = supply.mid_rail_crossings(time, ramp, np.full_like(time, 1.1), np.full_like(time, -0.1))
    assert lowered[0] - quiet[0] == pytest.approx(-0.1 / 1.2 * 1e-9, rel=0.01, abs=0)


def test_the_logic_decouples_itself_with_its_quiet_nodes():
    capacitance = supply.logic_capacitance(592, 8498)
    assert capacitance == pytest.approx(0.9 * (8498 * 17e-15 + 592 * 21e-15) / 1.2, rel=1e-9, abs=0)
    assert supply.logic_capacitance(2 * 592, 2 * 8498) == pytest.approx(2 * capacitance, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        supply.logic_capacitance(0, 0)
    with pytest.raises(MeasureError):
        supply.logic_capacitance(-1, 10)


def test_bank_lines_follow_the_codes():
    lines = supply.bank_lines(64, 75)
    ports = lines[0].split()[5:34]
    assert lines[0].startswith("xdco vdda vddd vss vdda ")
    assert ports[:7] == ["coarse_low"] * 6 + ["coarse_high"]
    # fine 75 is nine segments and three units
    assert ports[7:22] == ["segment_high"] * 9 + ["segment_low"] * 6
    assert ports[22:29] == ["unit_high"] * 3 + ["unit_low"] * 4
    drivers = {line.split()[1]: line for line in lines if line.startswith("xdriver_")}
    assert drivers["segment_high"].split()[2:5] == ["vdd_logic", "vdd_logic", "vss_logic"]
    assert drivers["segment_high"].endswith("m=9") and drivers["unit_low"].endswith("m=4")
    assert drivers["coarse_low"].split()[2] == "vss_logic"
    wires = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cwire_")}
    assert wires["segment_high"] == pytest.approx(9 * supply.LINE_WIRE, rel=1e-9, abs=0)


def test_bank_line_drivers_on_another_supply_and_switched_lines():
    lines = supply.bank_lines(0, 63, supply="vdda", ground="vss", inputs={"s7": "segment_in", **{f"u{j}": "units_in" for j in range(7)}})
    drivers = {line.split()[1]: line.split() for line in lines if line.startswith("xdriver_")}
    assert drivers["segment_switching_segment_in"][2:5] == ["segment_in", "vdda", "vss"]
    assert drivers["unit_switching_units_in"][-1] == "m=7"
    assert drivers["segment_high"][-1] == "m=7"
    with pytest.raises(MeasureError):
        supply.bank_lines(0, 128)
    with pytest.raises(MeasureError):
        supply.bank_lines(0, 64, inputs={"s15": "segment_in"})


def test_the_reference_rises_at_its_times():
    line = supply.reference_source([10e-9, 35e-9], 1.2)
    numbers = np.array(re.search(r"pwl\((.*)\)", line).group(1).split(), float)
    time, level = numbers[0::2], numbers[1::2]
    assert np.all(np.diff(time) >= 0)
    assert np.interp(10.1e-9, time, level) == pytest.approx(1.2)
    assert np.interp(22.4e-9, time, level) == pytest.approx(1.2)
    assert np.interp(22.6e-9, time, level) == pytest.approx(0.0)
    assert np.interp(9.9e-9, time, level) == pytest.approx(0.0)


def test_cell_counts_from_the_statistics():
    text = """
     2586 3.38E+04 cells
       49  622.339   sg13g2_a21o_1
      198 9.7E+03   sg13g2_dfrbpq_1
        3   43.546   sg13g2_dlhq_1
      138  751.162   sg13g2_inv_1
"""
    assert supply.count_cells(text) == (201, 187)
    with pytest.raises(MeasureError):
        supply.count_cells("no cells here")


def test_decoupling_comes_from_the_assembly():
    lines = supply.decoupling_lines()
    assert lines and all("cap_cmim" in line for line in lines)
    assert all({line.split()[1], line.split()[2]} <= {"vdda", "vddd", "vss"} for line in lines)


def test_bank_lines_driven_from_vdda():
    lines = supply.bank_lines(1, 0, "vdda", "vss", ("vdd_logic", "vss_logic"))
    drivers = {line.split()[1]: line.split() for line in lines if line.startswith("xdriver_")}
    assert drivers["coarse_high"][2:5] == ["vdd_logic", "vdda", "vss"]
    assert drivers["segment_low"][2:5] == ["vss_logic", "vdda", "vss"]
    assert "segment_high" not in drivers and drivers["segment_low"][-1] == "m=15"


def test_the_divider_clock_comes_from_the_assembly(tmp_path, monkeypatch):
    assert supply.divider_clock() in ("q600", "q600_b")
    (tmp_path / "circuits").mkdir()
    assembly = tmp_path / "circuits" / "stave_pll.sp"
    monkeypatch.setattr(supply, "ROOT", tmp_path)
    assembly.write_text(".subckt stave_pll a b\nxdiv2 dco_out q600 q600_b vddd vss stave_div2\n"
                        "xdiv3 q600_b q200 vddd vss\n+ stave_div3\n.ends\n")
    assert supply.divider_clock() == "q600_b"
    assembly.write_text(".subckt stave_pll a b\nxdiv2 dco_out q600 q600_b vddd vss stave_div2\n.ends\n")
    with pytest.raises(MeasureError):
        supply.divider_clock()
    assembly.write_text(".subckt stave_pll a b\nxdiv3 dco_out q200 vddd vss stave_div3\n.ends\n")
    with pytest.raises(MeasureError):
        supply.divider_clock()


def test_rising_and_falling_edges_pool_their_displacements():
    # the falling edges sit 0.49 of a period after the rising ones (a duty cycle, not a displacement)
    rising = displaced_edges(lambda t: 0 * t)
    falling = rising + 0.49 / (CLOCK * (1 + 1.1e-3))
    late_rise = rising.copy()
    late_rise[[4, 19]] += 1e-12
    early_fall = falling.copy()
    early_fall[[9, 24]] -= 0.5e-12
    pairs = [(supply.displacement_pattern(late_rise), late_rise), (supply.displacement_pattern(early_fall), early_fall)]
    spread = supply.pattern_spread(pairs)
    # a 1 ps late rising edge and a 0.5 ps early falling edge, each less its own set's mean shift
    expected = (1e-12 - 2e-12 / 30) - (-0.5e-12 + 1e-12 / 30)
    assert spread == pytest.approx(expected, rel=0.02, abs=0)
    assert supply.pattern_spread(pairs[::-1]) == pytest.approx(spread, rel=1e-9, abs=0)
    # the duty cycle alone is no spread
    quiet = [(supply.displacement_pattern(rising), rising), (supply.displacement_pattern(falling), falling)]
    assert supply.pattern_spread(quiet) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(MeasureError):
        supply.pattern_spread([])


DESIGN = """.subckt stave_pll vdda vddd vss ref_in fb_rst
xrefbuf ref ref_in vdd_filtered vss sg13g2_buf_2
xdco vdda vddd vss en c0
+ outp outn dco_out stave_dco
xdiv2 dco_out q600 q600_b vddd vss stave_div2
xdiv3 q600_b q200 vdd_filtered vss stave_div3
xfilter vddd vdd_filtered vss rppd w=5u l=1.9u ; 100 ohm
xfilter_decap vdd_filtered vss cap_cmim w=163u l=163u
xdecap_digital vddd vss cap_cmim w=75u l=75u m=18
.ends
"""


def design_lines(tmp_path, monkeypatch, text=DESIGN):
    (tmp_path / "circuits").mkdir(exist_ok=True)
    (tmp_path / "circuits" / "stave_pll.sp").write_text(text)
    monkeypatch.setattr(supply, "ROOT", tmp_path)
    return supply.assembly_lines()


def test_the_branch_comes_from_the_assembly(tmp_path, monkeypatch):
    design = design_lines(tmp_path, monkeypatch)
    assert supply.branch_lines() == ["xfilter vddd vdd_filtered vss rppd w=5u l=1.9u",
                                     "xfilter_decap vdd_filtered vss cap_cmim w=163u l=163u"]
    assert supply.decoupling_lines() == ["xdecap_digital vddd vss cap_cmim w=75u l=75u m=18"]
    assert supply.supply_nets(design) == {"vdda", "vddd", "vss", "vdd_filtered"}
    with pytest.raises(MeasureError):
        supply.branch_lines(design[:3])


def test_a_bench_wired_as_the_design_matches(tmp_path, monkeypatch):
    design = design_lines(tmp_path, monkeypatch)
    bench = supply.deck_instances("""
xrefbuf ref ref_in vdd_filtered vss sg13g2_buf_2
xdco vdda vddd vss vdda c0_low outp outn dco_out stave_dco
xdiv2 dco_out q600 q600_b vddd vss stave_div2
* the /3 on the branch
xdiv3 q600_b q200 vdd_filtered vss
+ stave_div3
xfilter vddd vdd_filtered vss rppd w=5u l=1.9u
xfilter_decap vdd_filtered vss cap_cmim w=163u l=163u
xdecap_digital vddd vss cap_cmim w=75u l=75u m=18
xextra vddd vss cap_cmim w=75u l=75u
""")
    assert supply.wiring_mismatches(design, bench) == []
    assert supply.wiring_mismatches(design, bench[::-1]) == []


def test_a_bench_wired_as_before_the_split_is_caught(tmp_path, monkeypatch):
    design = design_lines(tmp_path, monkeypatch)
    bench = supply.deck_instances("""
xrefbuf ref ref_in vddd vss sg13g2_buf_2
xdco vdda vddd vss vdda c0_low outp outn dco_out stave_dco
xdiv2 dco_out q600 q600_b vddd vss stave_div2
xdiv3 q600 q200 vddd vss stave_div3
xfilter vddd vdd_filtered vss rppd w=5u l=3.8u
xdecap_digital vddd vss cap_cmim w=75u l=75u m=18
""")
    mismatches = supply.wiring_mismatches(design, bench)
    assert len(mismatches) == 4
    assert any(text.startswith("xrefbuf has vddd at port 3") for text in mismatches)
    assert any(text.startswith("xdiv3 has vddd at port 3") for text in mismatches)
    assert any(text.startswith("xfilter is") for text in mismatches)
    assert any(text.startswith("xfilter_decap (cap_cmim) is missing") for text in mismatches)
    # the /3's clock is a signal port, which divider_clock checks
    assert not any("port 1" in text for text in mismatches)
    # a block swapped for another cell under the same name
    swapped = [words if words[0] != "xdiv2" else ["xdiv2", "dco_out", "q600", "q600_b", "vddd", "vss", "stave_div3"]
               for words in supply.deck_instances(DESIGN)]
    assert supply.wiring_mismatches(design, swapped) == ["xdiv2 is stave_div3, not stave_div2"]


def test_the_supply_bench_is_wired_as_the_design():
    lines = [*supply.bank_lines(64, 64), *supply.decoupling_lines(), *supply.branch_lines(),
             f"xdiv3 {supply.divider_clock()} q200 vdd_filtered vss stave_div3"]
    text = (supply.ROOT / "benches" / "supply.sp").read_text() + "\n".join(lines)
    assert supply.wiring_mismatches(supply.assembly_lines(), supply.deck_instances(text)) == []


def test_branch_drop_and_ripple():
    time = np.linspace(0, 50e-9, 5001)
    ground = 0.002 * np.sin(2 * np.pi * 40e6 * time)
    supply_level = 1.2 + ground
    # a 10 mV drop and 6 mV of ripple that repeat each 25 ns
    branch = supply_level - 0.010 + 0.003 * np.cos(2 * np.pi * 40e6 * time)
    drop, ripple = supply.branch_levels(time, supply_level, branch, ground, 25e-9, 50e-9)
    assert drop == pytest.approx(0.010, rel=0.01)
    assert ripple == pytest.approx(0.006, rel=0.01)
    # a slow start before the window is left out
    rising = branch - 0.2 * np.exp(-time / 2e-9)
    drop, ripple = supply.branch_levels(time, supply_level, rising, ground, 25e-9, 50e-9)
    assert drop == pytest.approx(0.010, rel=0.05) and ripple == pytest.approx(0.006, rel=0.05)
    # supply and branch swapped give a negative drop
    assert supply.branch_levels(time, branch, supply_level, ground, 25e-9, 50e-9)[0] == pytest.approx(-0.010, rel=0.01)
    with pytest.raises(MeasureError):
        supply.branch_levels(time, supply_level, branch, ground, 60e-9, 70e-9)
    with pytest.raises(MeasureError):
        supply.branch_levels(time, supply_level, np.where(time > 30e-9, np.nan, branch), ground, 25e-9, 50e-9)

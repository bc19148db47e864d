import math

import pytest

from octavco.measure import MeasureError
from octavco.varactor_q import (FREQUENCY, VOLTAGES, bias_deck, deck_text, groups, least_q, read_log, read_taps,
                                units, whole)

SCHEMATIC = """
.subckt vco_core P N
xvtp1 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.22u ng=16 rfmode=1   ; unit
xvtp2 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.22u ng=16 rfmode=1
xvcp1 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.22u ng=16
+ rfmode=1
xm1a P N sp VSS sg13_lv_nmos w=20u l=0.13u ng=10
xbuf out in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends vco_core
"""

MERGED = """
.subckt vco_ring AP AN
Xxa_xvtp1 vtw xa_gtp vtw vtw sg13_lv_pmos w=80u l=0.22u ng=16 ad=1e-12 pd=2e-05 as=1e-12 ps=2e-05 rfmode=1
Xxb_xvtp1 vtw xb_gtp vtw vtw sg13_lv_pmos w=80u l=2u ng=16 ad=1e-12 pd=2e-05 as=1e-12 ps=2e-05 rfmode=1
Xxa_xvcp1 vcw xa_gcp vcw vcw sg13_lv_pmos w=80u l=0.22u ng=16 ad=1e-12 pd=2e-05 as=1e-12 ps=2e-05 rfmode=1
.ends vco_ring
"""


def log_lines(rows):
    return "\n".join(f"unit {index} {bias:g} {real:.6e} {imaginary:.6e}" for index, bias, real, imaginary in rows)


def test_units_are_found_once_each_and_sorted_by_well():
    found = units(SCHEMATIC)
    assert found == [("vtune", "sg13_lv_pmos", "w=80u l=0.22u ng=16 rfmode=1"),
                     ("vcomp", "sg13_lv_pmos", "w=80u l=0.22u ng=16 rfmode=1")]


def test_units_of_a_merged_extraction_keep_their_own_parameters():
    found = units(MERGED)
    assert [kind for kind, _, _ in found] == ["vtune", "vtune", "vcomp"]
    assert "l=2u" in found[1][2] and "l=0.22u" in found[0][2]


def test_a_varactor_on_an_unknown_well_fails():
    with pytest.raises(MeasureError, match="neither VTW nor VCW"):
        units(SCHEMATIC.replace("xvcp1 VCW gcp VCW VCW", "xvcp1 VX gcp VX VX"))


def test_a_netlist_without_vcomp_units_fails():
    with pytest.raises(MeasureError, match="VTUNE and VCOMP"):
        units("\n".join(line for line in SCHEMATIC.splitlines() if "VCW" not in line and not line.startswith("+")))


def test_a_unit_with_garbled_parameters_fails():
    with pytest.raises(MeasureError, match="parameters"):
        units(SCHEMATIC.replace("w=80u l=0.22u ng=16 rfmode=1   ; unit", "w=80u 0.22u ng=16 rfmode=1"))


def test_the_deck_sweeps_every_unit():
    text = deck_text("tt", "/header.spice", units(SCHEMATIC))
    assert text.count("alter vbias") == 2
    assert "xunit1 well1 gate1 well1 well1 sg13_lv_pmos w=80u l=0.22u ng=16 rfmode=1" in text
    assert "foreach bias 0.1 0.15" in text and " 1.1\n" in text


def test_read_log_gives_capacitance_and_q():
    # 100 fF with Q = 25 at 1 GHz
    susceptance = 2 * math.pi * FREQUENCY * 100e-15
    table = read_log(log_lines([(0, bias, susceptance / 25, susceptance) for bias in VOLTAGES]), 1)
    bias, capacitance, q = table[0][0]
    assert bias == pytest.approx(0.1)
    assert capacitance == pytest.approx(100e-15, rel=1e-6)
    assert q == pytest.approx(25, rel=1e-6)


def test_least_q_takes_the_worst_of_each_varactor_in_either_order():
    susceptance = 2 * math.pi * FREQUENCY * 100e-15
    rows = []
    for index, low in ((0, 30), (1, 18), (2, 24)):
        rows += [(index, bias, susceptance / (low if bias == 0.4 else 60), susceptance) for bias in VOLTAGES]
    found = [("vtune", "m", "w=1u"), ("vtune", "m", "w=2u"), ("vcomp", "m", "w=1u")]
    worst = least_q(found, read_log(log_lines(rows), 3))
    assert worst["vtune"][0] == pytest.approx(18) and worst["vtune"][1] == pytest.approx(0.4)
    assert worst["vcomp"][0] == pytest.approx(24)

    swapped = [found[1], found[0], found[2]]
    rows = [(1 - index if index < 2 else 2, bias, real, imaginary) for index, bias, real, imaginary in rows]
    assert least_q(swapped, read_log(log_lines(rows), 3))["vtune"][0] == pytest.approx(18)


def test_read_log_fails_on_a_missing_point_a_garbled_line_or_a_gain():
    susceptance = 2 * math.pi * FREQUENCY * 100e-15
    full = [(0, bias, susceptance / 25, susceptance) for bias in VOLTAGES]
    with pytest.raises(MeasureError, match="bias points"):
        read_log(log_lines(full[:-1]), 1)
    with pytest.raises(MeasureError, match="cannot read"):
        read_log(log_lines(full) + "\nunit 0 0.5 nan?", 1)
    with pytest.raises(MeasureError, match="not a lossy capacitance"):
        read_log(log_lines([(0, bias, -susceptance / 25, susceptance) for bias in VOLTAGES]), 1)
    with pytest.raises(MeasureError, match="names unit 3"):
        read_log(log_lines(full + [(3, 0.1, 1e-6, 1e-3)]), 1)


GROUPED = """
.subckt vco_core P N VTW VCW VG1 VSS
xct1 P gt0p cap_cmim w=50u l=50u
xct2 P gt1p cap_cmim w=40u l=40u
xct3 N gt0n cap_cmim w=50u l=50u
xvtp1 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp2 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp3 VTW gt1p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn1 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt1 gt0p gt0pr VSS rppd w=0.5u l=200u
xrt2 gt0pr VSS VSS rppd w=0.5u l=200u
xrt3 gt1p gt1pr VSS rppd w=0.5u l=200u
xrt4 gt1pr VG1 VSS rppd w=0.5u l=200u
xrt5 gt0n VSS VSS rppd w=0.5u l=200u
xst gt1p PRE VG1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xccp P gcp cap_cmim w=16u l=16u
xvcp1 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrc gcp VSS VSS rppd w=0.5u l=200u
.ends vco_core
.subckt vco_bias IREF EN RANGE BAND VG1 VDD VSS
.ends vco_bias
"""


def test_groups_of_the_first_tank_side_with_their_taps():
    found = groups(GROUPED)
    assert [(g.kind, g.gate, g.count, g.tap) for g in found] == \
        [("vtune", "gt0p", 2, "vss"), ("vtune", "gt1p", 1, "vg1"), ("vcomp", "gcp", 1, "vss")]


def test_groups_fail_on_a_broken_chain_or_mixed_units():
    with pytest.raises(MeasureError, match="neither a port nor VSS"):
        groups(GROUPED.replace("xrt4 gt1pr VG1 VSS rppd w=0.5u l=200u\n", ""))
    with pytest.raises(MeasureError, match="differ"):
        groups(GROUPED.replace("xvtp2 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u", "xvtp2 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.3u"))


def test_bias_deck_ties_the_taps_and_fails_without_the_ladder():
    text = bias_deck("tt", "/header.spice", "/cells.spice", GROUPED, ["vg1"])
    assert "xbias reference supply 0 0 vg1 supply 0 vco_bias" in text
    assert 'echo "tap vg1 $&v(vg1)"' in text
    with pytest.raises(MeasureError, match="no vco_bias"):
        bias_deck("tt", "/header.spice", "/cells.spice", GROUPED.split(".subckt vco_bias")[0], ["vg1"])
    assert read_taps("tap vg1 0.164\n", ["vg1"]) == {"vg1": 0.164}
    with pytest.raises(MeasureError, match="no voltage"):
        read_taps("tap vg2 0.3\n", ["vg1"])


def test_whole_varactor_sums_its_groups_by_count():
    # two units of 100 fF at Q 20 and one of 200 fF at Q 40: 400 fF, and a conductance of 10 + 5 = 15 parts
    susceptance = 2 * math.pi * FREQUENCY * 100e-15
    rows = [(0, bias, susceptance / 20, susceptance) for bias in VOLTAGES]
    rows += [(1, bias, 2 * susceptance / 40, 2 * susceptance) for bias in VOLTAGES]
    found = groups(GROUPED)[:2]
    table = read_log(log_lines(rows), 2)
    vtune = whole(found, table)["vtune"]
    assert vtune[0][1] == pytest.approx(400e-15, rel=1e-6)
    assert vtune[0][2] == pytest.approx(4 / (2 / 20 + 2 / 40), rel=1e-6)

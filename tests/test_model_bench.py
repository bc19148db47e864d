"""Tests of the model bench's readers on the records in tests/cases/model."""

import math
import re
from pathlib import Path

import pytest

from helpers import parse_figures
from octavco.measure import MeasureError
from octavco.model import phase_weighted
from octavco.model_bench import (ANGLES, FEED, ROOT, TANK_A_PHASE, Point, admittance, block, core_phase,
                                 figure_lines, flicker_corner, gate_lines, gate_network, read_cycle, read_tank,
                                 simulated_netlist, tagged, tail_deck, tank_deck, winding_capacitance)

CASES = Path(__file__).resolve().parent / "cases" / "model"


def text(name):
    return (CASES / name).read_text()


# tagged lines
def test_ac_lines_are_read_in_order():
    rows = tagged(text("noise_block.data"), "ac_main", 3, "noise_block")
    assert rows == [[0.0, -0.00417, 3.5966e-12], [0.1, -0.00301, 3.5801e-12]]


@pytest.mark.parametrize("name, complaint", [
    ("ac_short_line.data", "2 fields, not 3"),
    ("ac_garbled.data", "not a number"),
    ("ac_nan.data", "NaN or infinity"),
])
def test_garbled_ac_line_stops_the_bench(name, complaint):
    with pytest.raises(MeasureError, match=complaint):
        tagged(text(name), "ac_main", 3, name)


def test_missing_ac_lines_stop_the_bench():
    with pytest.raises(MeasureError, match="did not run to its end"):
        tagged(text("noise_block.data"), "ac_low", 3, "noise_block")


# noise
def test_flicker_corner_of_the_switching_and_coupling_devices():
    # (2^2 + 1^2) / (1^2 + 1^2) of the two core devices; the tail unit is left out
    values = block(text("noise_block.data"), "flicker_begin", "flicker_end", "noise_block")
    assert flicker_corner(values) == pytest.approx(2.5e6, rel=1e-9)


def test_flicker_corner_needs_a_core_device():
    with pytest.raises(MeasureError, match="no channel noise"):
        flicker_corner({"onoise_r.xdut.xla.rp": 4e-10})


@pytest.mark.parametrize("name, complaint", [
    ("noise_unclosed.data", "did not run"),
    ("noise_garbled.data", "has no number"),
])
def test_garbled_noise_block_stops_the_bench(name, complaint):
    with pytest.raises(MeasureError, match=complaint):
        block(text(name), "flicker_begin", "flicker_end", name)


# one held cycle
def cycle(tmp_path, name):
    (tmp_path / "cycle_00_0.6.log").write_text(text(name))
    return read_cycle(tmp_path, Point((0, 0), 0.6))


@pytest.mark.parametrize("name, lag_deg", [("cycle_lag_10.data", 10), ("cycle_lead_10.data", -10)])
def test_core_phase_keeps_the_sign_of_the_lag(tmp_path, name, lag_deg):
    held = cycle(tmp_path, name)
    assert len(held["cores"]) == ANGLES
    phi, lags = core_phase(held["cores"], 0.5)

    # 16 angles alias the limited current's 15th and 17th harmonics, 0.07 degree here
    assert math.degrees(phi) == pytest.approx(lag_deg, abs=0.1)
    assert [math.degrees(lag) for lag in lags] == pytest.approx([lag_deg] * 4, abs=0.1)


def test_cycle_capacitance_is_weighted_by_tank_a_phase(tmp_path):
    # 3.5 pF + 0.2 pF cos(2 (theta - pi/4)) gives 3.4 pF weighted by sin^2(theta - pi/4)
    held = cycle(tmp_path, "cycle_lag_10.data")
    capacitance = phase_weighted(held["angles"], held["capacitances"], TANK_A_PHASE)
    assert capacitance == pytest.approx(3.4e-12, rel=1e-6)
    assert held["conductances"] == [-2e-3] * ANGLES
    assert held["noise"][4] == pytest.approx(9e-10, rel=1e-6)


def test_cycle_flicker_ratio_scales_down_to_the_flicker_frequency(tmp_path):
    # (1e-12 / k e-10)^2 at 1 GHz is (1e-4 / k^2) 1000 at 1 MHz
    held = cycle(tmp_path, "cycle_lag_10.data")
    assert held["white"][5] == pytest.approx([1e-10, 2e-10, 3e-10, 4e-10], rel=1e-9)
    assert held["ratios"][5] == pytest.approx([0.1 / kind ** 2 for kind in range(1, 5)], rel=1e-9)


@pytest.mark.parametrize("name, complaint", [
    ("cycle_short.data", f"hold 10 angles, not the {ANGLES}"),
    ("cycle_garbled.data", "not a number"),
    ("cycle_no_device.data", "no onoise_n.xdut.xring.xxa_xm3a.nsg13_lv_nmos_idid at angle 0.000000"),
])
def test_garbled_cycle_record_stops_the_bench(tmp_path, name, complaint):
    with pytest.raises(MeasureError, match=complaint):
        cycle(tmp_path, name)


def test_missing_cycle_record_stops_the_bench(tmp_path):
    with pytest.raises(MeasureError, match="no cycle record"):
        read_cycle(tmp_path, Point((0, 0), 0.6))


# netlist readers
RING = """* ring
.subckt vco_core P N CP CN TAIL VTW VCW SWR SWB BKR BKB KICK VSS
xm1a P N sp VSS sg13_lv_nmos w=20u l=0.13u ng=10
xctp1 P gtp cap_cmim w=40u l=40u            ; 2.4 pF
xctp2 P gtp cap_cmim w=20u l=20u
xctn1 N gtn cap_cmim w=40u l=40u
xctn2 N gtn cap_cmim
+ w=20u l=20u
xvtp1 VTW gtp VTW VTW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1
xvtp2 VTW gtp VTW VTW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1
xvtn1 VTW gtn VTW VTW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1
xvtn2 VTW gtn VTW VTW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1
xrtp1 gtp gtp1 VSS rppd w=0.5u l=200u
xrtp2 gtp1 VSS VSS rppd w=0.5u l=100u
xrtn1 gtn gtn1 VSS rppd w=0.5u l=100u
xrtn2 VSS gtn1 VSS rppd w=0.5u l=200u
xccp P gcp cap_cmim w=20u l=20u
xccn N gcn cap_cmim w=20u l=20u
xvcp1 VCW gcp VCW VCW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1
xvcn1 VCW gcn VCW VCW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1
xrcp gcp VSS VSS rppd w=0.5u l=50u
xrcn gcn VSS VSS rppd w=0.5u l=50u
.ends vco_core

.subckt vco_ring AP AN BP BN CP CN DP DN VSS
xa AP AN DP DN ta VTW VCW SWR SWB BKR BKB KA VSS vco_core
xb BP BN AN AP tb VTW VCW SWR SWB BKR BKB VSS VSS vco_core
xc CP CN BN BP tc VTW VCW SWR SWB BKR BKB KC VSS vco_core
.ends vco_ring
"""


def test_gate_network_reads_each_gate_from_its_instance_names():
    # 400 + 200 squares in series at 260 ohm; (1600 + 400) um2 at 1.5 fF/um2; two gates in each of three cores
    network = gate_network(RING)
    assert network.resistance == pytest.approx(156e3, rel=1e-9)
    assert network.coupling == pytest.approx(3.0e-12, rel=1e-9, abs=0)
    assert network.units == 2
    assert network.device == "sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1"
    assert network.gates == 6


def test_gate_network_reads_the_vcomp_gates_apart():
    # 100 squares; 400 um2
    network = gate_network(RING, kind="c")
    assert network.resistance == pytest.approx(26e3, rel=1e-9)
    assert network.coupling == pytest.approx(0.6e-12, rel=1e-9, abs=0)
    assert network.units == 1
    assert network.gates == 6


def test_gate_network_of_the_design_sums_its_segments():
    # four and two segments of 400 squares
    tune, comp = gate_network(kind="t"), gate_network(kind="c")
    assert tune.resistance == pytest.approx(4 * 400 * 260, rel=1e-9)
    assert comp.resistance == pytest.approx(2 * 400 * 260, rel=1e-9)
    assert tune.coupling > 10 * comp.coupling > 0
    assert (tune.units, comp.units, tune.gates, comp.gates) == (20, 20, 8, 8)
    assert "rfmode=1" in tune.device and "rfmode=1" in comp.device


@pytest.mark.parametrize("old, new, complaint", [
    ("xrtn2 VSS gtn1 VSS rppd w=0.5u l=200u", "", "0 rppd segments on to VSS from gtn1"),
    ("xrtn2 VSS gtn1 VSS rppd w=0.5u l=200u", "xrtn2 VSS gtn1 VSS rppd w=0.5u l=200u\nxrtn3 gtn1 VSS VSS rppd w=1u l=1u",
     "2 rppd segments on to VSS from gtn1"),
    ("xrtp2 gtp1 VSS VSS rppd w=0.5u l=100u", "xrtp2 gtp1 VSS VSS rppd w=0.5u l=100u\nxkp gtp1 VSS VSS VSS sg13_lv_nmos",
     "joins more than its two segments"),
    ("xrtp2 gtp1 VSS VSS rppd w=0.5u l=100u", "xrtp2 gtp1 gtp VSS rppd w=0.5u l=100u", "2 rppd segments on to VSS from gtp"),
    ("xrtp1 gtp gtp1 VSS", "xrtp1 gtp gtp VSS", "returns to its own net"),
    ("xrtp2 gtp1 VSS VSS rppd w=0.5u l=100u", "xrtp2 gtp1 VSS VSS rppd w=0.5u l=200u", "differ"),
    ("xctp1 P gtp cap_cmim w=40u l=40u", "xmimp1 P gtp cap_cmim w=40u l=40u", "differ"),
    ("xctp2 P gtp cap_cmim w=20u l=20u\n", "", "differ"),
    ("xctp1 P gtp cap_cmim w=40u l=40u            ; 2.4 pF\nxctp2 P gtp cap_cmim w=20u l=20u", "", "0 gate nets"),
    ("xvtp1 VTW gtp VTW VTW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1\n"
     "xvtp2 VTW gtp VTW VTW sg13_lv_pmos w=4u l=0.25u ng=1 rfmode=1", "", "no xvtp"),
    ("xrtp1 gtp gtp1 VSS rppd w=0.5u l=200u", "xrtp1 gtp gtp1 VSS rppd w=0.5u", "no l="),
    ("xctn1 N gtn cap_cmim", "xctn1 N gtx cap_cmim", "2 gate nets"),
    ("xvtn2 VTW gtn VTW VTW sg13_lv_pmos w=4u", "xvtn2 VTW gtn VTW VTW sg13_lv_pmos w=8u", "units on gtn differ"),
    ("xvtn2 VTW gtn VTW VTW", "xvtn2 VTW gtn VTW VSS", "units on gtn differ"),
    (".subckt vco_ring", ".subckt vco_loop", "no .subckt vco_ring"),
])
def test_gate_network_stops_on_a_missing_or_unequal_part(old, new, complaint):
    text = RING.replace(old, new)
    assert text != RING
    with pytest.raises(MeasureError, match=complaint):
        gate_network(text)


def test_gate_network_counts_two_gates_a_core():
    text = RING.replace("xc CP CN BN BP tc VTW VCW SWR SWB BKR BKB KC VSS vco_core\n", "")
    assert gate_network(text).gates == 4


def test_winding_capacitance_comes_from_the_inductor():
    text = ".subckt vco_inductor P N CT\nlp CT p_mid 4.5n\ncp P 0 31f\ncn N 0 31f\n.ends vco_inductor\n"
    assert winding_capacitance(text) == ("31f", "31f")
    assert "cp P 0 31f" in FEED.format(tank="a", order=1, winding_p="31f", winding_n="31f")


@pytest.mark.parametrize("text", [
    ".subckt vco_inductor P N CT\ncp P 0 25f\n.ends vco_inductor\n",
    ".subckt vco_inductor P N CT\ncp P 0 25f\ncn N 0 25f\ncn N 0 25f\n.ends vco_inductor\n",
    ".subckt vco_inductor P N CT\ncp P 0 25f\ncn N 0 wide\n.ends vco_inductor\n",
    "cp P 0 25f\ncn N 0 25f\n",
])
def test_winding_capacitance_stops_on_a_garbled_inductor(text):
    with pytest.raises(MeasureError):
        winding_capacitance(text)


def test_the_winding_capacitance_of_the_inductor_reaches_the_feed():
    winding_p, winding_n = winding_capacitance()
    text = (ROOT / "circuits/vco_inductor.spice").read_text()
    assert re.search(rf"^cp\s+P\s+0\s+{winding_p}\s*$", text, re.MULTILINE)
    assert re.search(rf"^cn\s+N\s+0\s+{winding_n}\s*$", text, re.MULTILINE)


# tank record
TANK_LOG = """ac_main 0 -0.004 3.50e-12
ac_main 0.1 -0.004 3.48e-12
op_main 0 0.0016 0.21
units_main 0 1.5e-13 1.6e-13
units_main 0.1 1.4e-13 1.5e-13
ac_low 0 -0.004 3.60e-12
ac_high 0 -0.004 3.40e-12
ac_comp_low 0 -0.004 3.52e-12
ac_comp_high 0 -0.004 3.48e-12
supply -0.025 0.00158 0.20
supply 0.025 0.00162 0.22
flicker_begin
onoise_n.xdut.xring.xxa_xm1a.nsg13_lv_nmos_flicker = 2e-9
onoise_n.xdut.xring.xxa_xm1a.nsg13_lv_nmos_idid = 1e-9
flicker_end
loss {loss} 1.2e-13
"""


@pytest.mark.parametrize("loss", [1.5e-3, 2.5e-3])
def test_the_tank_loss_is_the_loss_line_of_the_tank_deck(tmp_path, loss):
    (tmp_path / "tank_00_0.6.log").write_text(TANK_LOG.format(loss=loss))
    data = read_tank(tmp_path, Point((0, 0), 0.6), 0.1)
    assert data["loss"] == loss
    assert data["capacitances"] == [3.50e-12, 3.48e-12]
    assert data["tail"] == 0.0016
    assert data["units"] == {"t": [1.5e-13, 1.4e-13], "c": [1.6e-13, 1.5e-13]}
    assert (data["comp_low"], data["comp_high"]) == ([3.52e-12], [3.48e-12])


@pytest.mark.parametrize("old, new, complaint", [
    ("units_main 0.1 1.4e-13 1.5e-13\n", "", "units_main lines hold the offsets"),
    ("units_main 0.1 1.4e-13 1.5e-13", "units_main 0.1 1.4e-13", "fields"),
    ("ac_comp_high", "ac_comp_higher", "'ac_comp_high'"),
])
def test_a_tank_record_without_its_units_or_vcomp_tables_stops_the_bench(tmp_path, old, new, complaint):
    text = TANK_LOG.format(loss=1e-3)
    assert old in text
    (tmp_path / "tank_00_0.6.log").write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=complaint):
        read_tank(tmp_path, Point((0, 0), 0.6), 0.1)


def test_the_tank_deck_steps_the_vcomp_gates_alone():
    text = tank_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice", 0.4)
    low = text.split('echo "ac_comp_low 0 ')[0].rsplit("destroy all", 1)[1]
    assert "let level = 0*$share_c + -0.05\nalter vgcap dc = $&level" in low
    assert "let level = 0*$share_t\nalter vgtap dc = $&level" in low
    assert text.count('echo "ac_comp_high ') == text.count('echo "ac_high ') == 3
    assert text.count('echo "units_main ') == 5


def test_the_units_beside_the_ring_are_the_design_s_own():
    text = tank_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice", 0.4)
    assert "eunitt uwt 0 xdut.xring.vtw 0 1" in text
    assert "eunitc uwc 0 xdut.xring.vcw 0 1" in text
    assert f"xunitcn uwc ugcn uwc uwc {gate_network(kind='c').device}" in text
    assert f"xunittp uwt ugtp uwt uwt {gate_network(kind='t').device}" in text


def test_a_tank_record_without_its_loss_line_stops_the_bench(tmp_path):
    (tmp_path / "tank_00_0.6.log").write_text(TANK_LOG.replace("loss {loss}", "lost 1e-3"))
    with pytest.raises(MeasureError, match="'loss'"):
        read_tank(tmp_path, Point((0, 0), 0.6), 0.1)


def test_every_admittance_of_the_decks_comes_from_one_helper():
    text = tail_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice")
    assert text.count(admittance("tail_loss")) == 1
    assert text.count("ac lin 1") == 1


# netlist that the decks address
def test_a_schematic_netlist_is_written_out_flat(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n" + RING + ".subckt vco_bias A B\nxr A B B rppd w=1u l=2u\n.ends vco_bias\n")
    flat = simulated_netlist(cells, tmp_path)
    text = Path(flat).read_text()
    assert Path(flat).parent == tmp_path and flat != str(cells)
    assert ".subckt vco_core" not in text and text.count(".subckt vco_ring") == 1
    assert "xxa_xrtp2 xa_gtp1 VSS VSS rppd w=0.5u l=100u" in text
    assert ".subckt vco_bias A B" in text


def test_an_extracted_netlist_is_simulated_as_it_is(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco_ring AP AN VSS\nxxa_xm1a AP AN xa_sp VSS sg13_lv_nmos w=20u l=0.13u\n.ends vco_ring\n")
    assert simulated_netlist(cells, tmp_path) == str(cells)
    assert not (tmp_path / "cells_flat.spice").exists()


# figure lines
def noise_result(pn, gate):
    return {"noise": {1e6: pn}, "fm_gate": {1e6: gate}}


@pytest.mark.parametrize("order", [1, -1])
def test_figure_lines_take_the_worst_point_in_either_order(order):
    results = dict(list({Point((0, 0), 0.6): noise_result(-121.0, -136.5),
                         Point((1, 1), 0.6): noise_result(-119.5, -138.0),
                         Point((0, 0), 1.1): noise_result(-120.0, -134.25)}.items())[::order])
    errors = dict(list({"00_0.6": 0.4, "11_0.6": 0.7}.items())[::order])
    figures = parse_figures("\n".join(figure_lines(results, errors)[1:]))
    assert figures["pn_1mhz_dbc"] == -119.5
    assert figures["freq_error_pct"] == 0.7
    assert figures["fm_gate_dbc"] == -134.25
    assert figures["fm_gate_dbc_00_06"] == -136.5
    assert figures["fm_gate_dbc_11_06"] == -138.0
    assert figures["fm_gate_dbc_00_11"] == -134.25


def test_figure_lines_refuse_a_point_that_is_not_finite():
    with pytest.raises(ValueError):
        figure_lines({Point((0, 0), 0.6): noise_result(-121.0, math.nan)}, {"00_0.6": 0.4})


def test_gate_lines_give_each_kind_of_each_point():
    tune, comp = gate_network(kind="t"), gate_network(kind="c")
    gates = {"t": {"network": tune, "gain": 160e6, "capacitance": 25e-12, "fm": -136.0},
             "c": {"network": comp, "gain": 40e6, "capacitance": 4e-12, "fm": -138.5}}
    lines = gate_lines({Point((1, 1), 0.6): {"gates": gates}})
    assert len(lines) == 4
    assert lines[2].split() == ["1", "1", "0.6", "VTUNE", "416", "21.61", "25.00", "15.3", "20.00", "-136.0"]
    assert lines[3].split()[3:5] == ["VCOMP", "208"]

"""Tests of the model bench's circuit readers and of the netlist that its decks address."""

import re
from pathlib import Path

import pytest

from octavco.measure import MeasureError
from octavco.model_decks import FEED
from octavco.model_netlist import ROOT, gate_network, simulated_netlist, winding_capacitance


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

"""Tests of the model bench's decks."""

import pytest

from octavco.model_decks import Point, admittance, cycle_deck, tail_deck, tank_deck
from octavco.model_netlist import gate_network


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


def test_every_admittance_of_the_decks_comes_from_one_helper():
    text = tail_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice")
    assert text.count(admittance("tail_loss")) == 1
    assert text.count("ac lin 1") == 1


def test_each_ac_point_solves_its_own_operating_point():
    # shares, core A at 0 V and the two supplies; the 24 ac points of a 0.4 V table run no op of their own
    text = tank_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice", 0.4)
    assert text.count("\nop\n") == 4
    assert text.count("\nac lin 1") == 1 + 5 + 4 * 3 + 1
    assert text.count('echo "op_main 0 ') == 1
    tail = tail_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice")
    assert tail.count("\nop\n") == 1


def test_the_held_decks_start_from_the_tail_deck_s_operating_point():
    tail = tail_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice")
    assert ".nodeset" not in tail
    assert tail.index('op\necho "nodes_begin"\nprint all\necho "nodes_end"\n') < tail.index("let tail =")
    nodes = {f"n{k:02d}": 0.01 * k for k in range(25)}
    nodes.update({"xdut.ntail": 0.4635, "vsup#branch": -0.004, "n.xdut.xbias.xmd.nsg13_lv_nmos#gp": 0.5})
    tank = tank_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice", 0.4, nodes)
    cycle = cycle_deck("fast", Point((0, 1), 0.6), 0.36, "top.spice", "header.spice", "netlist.spice", nodes)
    for text in (tank, cycle):
        lines = [line for line in text.splitlines() if line.startswith(".nodeset ")]
        assert [line.count("v(") for line in lines] == [20, 6]
        assert "v(xdut.ntail)=0.4635" in lines[1] and "v(n07)=0.07" in lines[0]
        assert "#" not in "".join(lines)
        assert text.index(".nodeset") < text.index(".control")


def test_the_second_try_raises_the_direct_iterations_and_the_node_shunt_of_a_held_deck_alone():
    from octavco.measure import MeasureError
    from octavco.model_decks import second_try
    text = tank_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice", 0.4)
    again = second_try(text)
    assert again.replace("option itl1=300\noption rshunt=1e11\n", "", 1) == text
    assert again.index("option rshunt=1e12\noption itl1=300\noption rshunt=1e11\n") < again.index("\nop\n")
    with pytest.raises(MeasureError, match="node shunt"):
        second_try("* no shunt\n")

"""Tests of the model bench's decks."""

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


def test_the_held_decks_start_ntail_at_the_tail_deck_s_level():
    tail = tail_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice")
    assert ".nodeset" not in tail
    assert 'let ntail = v(xdut.ntail)\necho "tail_ntail $&ntail"' in tail
    tank = tank_deck("tt", Point((0, 0), 0.6), "top.spice", "header.spice", "netlist.spice", 0.4, 0.4635)
    cycle = cycle_deck("fast", Point((0, 1), 0.6), 0.36, "top.spice", "header.spice", "netlist.spice", 0.4635)
    for text in (tank, cycle):
        assert text.count(".nodeset v(xdut.ntail)=0.4635\n") == 1
        assert text.index(".nodeset") < text.index(".control")

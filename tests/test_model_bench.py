"""Tests of the model bench's figure lines."""

import math

import pytest

from helpers import fake_ngspice, parse_figures
from octavco.model_bench import bias_lines, figure_lines, gate_lines
from octavco.measure import MeasureError
from octavco.model_decks import Point
from octavco.model_netlist import gate_network


# figure lines
def noise_result(pn, gate, bias=-130.0):
    return {"noise": {1e6: pn}, "fm_gate": {1e6: gate}, "fm_bias": {1e6: bias}}


@pytest.mark.parametrize("order", [1, -1])
def test_figure_lines_take_the_worst_point_in_either_order(order):
    results = dict(list({Point((0, 0), 0.6): noise_result(-121.0, -136.5, -127.0),
                         Point((1, 1), 0.6): noise_result(-119.5, -138.0, -124.5),
                         Point((0, 0), 1.1): noise_result(-120.0, -134.25, -131.0)}.items())[::order])
    errors = dict(list({"00_0.6": 0.4, "11_0.6": 0.7}.items())[::order])
    figures = parse_figures("\n".join(figure_lines(results, errors)[1:]))
    assert figures["pn_1mhz_dbc"] == -119.5
    assert figures["freq_error_pct"] == 0.7
    assert figures["fm_gate_dbc"] == -134.25
    assert figures["fm_gate_dbc_00_06"] == -136.5
    assert figures["fm_gate_dbc_11_06"] == -138.0
    assert figures["fm_gate_dbc_00_11"] == -134.25
    assert figures["fm_bias_dbc"] == -124.5
    assert figures["fm_bias_dbc_00_06"] == -127.0
    assert figures["fm_bias_dbc_00_11"] == -131.0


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


def test_bias_lines_give_each_part_of_each_point():
    result = {"tank_part": {1e6: -126.9}, "fm_gate": {1e6: -137.5}, "fm_bias": {1e6: -112.9},
              "noise": {1e6: -112.7}, "ntail_noise": 9.42e-9, "iref_noise": 6.9e-12, "bias_slope": 336e6,
              "iref_slope": 0.46e12}
    lines = bias_lines({Point((1, 1), 0.6): result})
    assert len(lines) == 3
    assert lines[2].split() == ["1", "1", "0.6", "-126.9", "-137.5", "-112.9", "-112.7", "9.420", "6.900", "336.0",
                                "0.460"]


# a held deck's second try
# The fake fails the op of a deck without the second try's option, and names the deck it ran.
FAILS_FIRST = """deck="$2"
echo "ran $deck"
if grep -q 'option itl1=300' "$deck" && ! grep -q 'fails always' "$deck"; then echo "tail_current 1 2"; exit 0; fi
echo 'Error: The operating point could not be simulated successfully.'
"""


def held_text(extra=""):
    return f"* held deck{extra}\n.control\noption rshunt=1e12\nop\n.endc\n"


def test_a_held_deck_that_fails_runs_once_more_with_the_second_try(tmp_path, monkeypatch, capsys):
    from octavco.model_bench import run
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, FAILS_FIRST))
    run(tmp_path, [("cycle_11_0.6", held_text()), ("tank_00_0.6", held_text())], processes=2)
    for name in ("cycle_11_0.6", "tank_00_0.6"):
        assert "tail_current 1 2" in (tmp_path / f"{name}.log").read_text()
        assert "option rshunt=1e12\noption itl1=300\noption rshunt=1e11\nop" in (tmp_path / f"{name}.sp").read_text()
        assert "Error:" in (tmp_path / f"{name}.first.log").read_text()
        assert "itl1" not in (tmp_path / f"{name}.first.sp").read_text()
        assert (tmp_path / f"{name}.first.cpu").exists() and (tmp_path / f"{name}.cpu").exists()
    assert capsys.readouterr().err.count("run once more with option itl1=300, option rshunt=1e11") == 2


def test_a_held_deck_that_fails_twice_stops_the_bench(tmp_path, monkeypatch):
    from octavco.model_bench import run
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, FAILS_FIRST))
    with pytest.raises(MeasureError, match=r"cycle_11_0\.6\.sp .*operating point could not be simulated"):
        run(tmp_path, [("cycle_11_0.6", held_text(", fails always"))], processes=1)


@pytest.mark.parametrize("name", ["tail_00_0.6", "bias_00_0.6", "transient_00"])
def test_any_other_deck_that_fails_stops_the_bench_at_once(tmp_path, monkeypatch, name):
    from octavco.model_bench import run
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, FAILS_FIRST))
    with pytest.raises(MeasureError, match=name.replace(".", r"\.")):
        run(tmp_path, [(name, held_text())], processes=1)
    assert not (tmp_path / f"{name}.first.log").exists()

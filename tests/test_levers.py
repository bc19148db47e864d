"""Decks and figures of the lever pricing."""

import pytest

from octavco.decks import ROOT, locked_corners, read_circuits
from octavco.levers import POINTS, deck, figure
from octavco.measure import MeasureError


def test_figure_reads_the_last_echo():
    log = "swing_mv = 120.5\nnoise\nswing_mv = 344.88\nsupply_ma = -9.9\n"
    assert figure(log, "swing_mv") == pytest.approx(344.88)
    assert figure(log, "supply_ma") == pytest.approx(-9.9)


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        figure("swing_mv =\nNo. of Data Rows : 10\n", "swing_mv")


def test_supply_deck_measures_the_supply_over_the_record():
    bench, corner, params, kind = POINTS["supply_tt"]
    text = deck(read_circuits(ROOT / "circuits"), bench, locked_corners()[corner], params, kind)
    assert "i(vsup)" in text.split("save ", 1)[1].splitlines()[0]
    assert "meas tran supply_avg avg i(vsup) from=18n to=32n" in text
    assert "let supply_ma = -1000*supply_avg" in text
    assert "_mismatch" not in text


def test_sample_deck_draws_mismatch_on_every_varactor_unit():
    bench, corner, params, kind = POINTS["sample_tt"]
    text = deck(read_circuits(ROOT / "circuits"), bench, locked_corners()[corner], params, kind)
    assert "mos_tt_mismatch" in text
    assert "range_bit=1" in text
    assert " m=20" not in text and text.count("\nxvtp") == 20


def test_range_ends_are_the_binding_corners():
    assert POINTS["low_top_slow"][1:3] == ("slow", {"range_bit": 0, "band_bit": 1, "vtune": 0.1, "vcomp": 0})
    assert POINTS["low_bottom_fast"][1:3] == ("fast", {"range_bit": 0, "band_bit": 0, "vtune": 1.1, "vcomp": 1.2})

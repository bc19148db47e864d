"""Tests of the tuning range figures."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import fake_ngspice
from octavco.measure import MeasureError
from octavco.tuning import (CODES, KVCO_AT, KVCO_POINTS, RANGE_ENDS, VCOMP_VALUES, VTUNE_ENDS, check_ends, choose,
                             deck_text, end_margin, kvco, kvco_name, kvco_ratio, next_vcomp, ranges, share)

ROOT = Path(__file__).resolve().parents[1]


def table(low_band0, low_band1, high_band0, high_band1):
    """{(code, vtune): GHz} from the GHz at VTUNE 0.1 V and 1.1 V of each RANGE, BAND code."""
    found = {}
    for code, pair in zip(CODES, (low_band0, low_band1, high_band0, high_band1)):
        for vtune, ghz in zip(VTUNE_ENDS, pair):
            found[code, vtune] = ghz
    return found


# range ends and overlap
def test_range_ends():
    found = table((0.95, 0.88), (1.08, 0.93), (1.14, 1.03), (1.24, 1.10))
    figures = ranges(found)
    assert figures["low_min_ghz"] == pytest.approx(0.88)
    assert figures["low_max_ghz"] == pytest.approx(1.08)
    assert figures["high_min_ghz"] == pytest.approx(1.03)
    assert figures["high_max_ghz"] == pytest.approx(1.24)


@pytest.mark.parametrize("found, overlap_mhz", [
    # low range 0.93 to 0.95, high range 1.10 to 1.14
    (table((0.95, 0.88), (1.08, 0.93), (1.14, 1.03), (1.24, 1.10)), 20),
    # low range 0.91 to 0.95, high range 1.11 to 1.12
    (table((0.95, 0.88), (1.08, 0.91), (1.12, 1.03), (1.24, 1.11)), 10),
    # a gap from 0.95 to 0.97 in the low range
    (table((0.95, 0.88), (1.08, 0.97), (1.14, 1.03), (1.24, 1.10)), -20),
])
def test_least_overlap_of_the_sub_bands(found, overlap_mhz):
    assert ranges(found)["overlap_mhz"] == pytest.approx(overlap_mhz, abs=1e-6)


# margin of the range ends and the choice of VCOMP
LIMITS = {"low_min_ghz": 0.90, "low_max_ghz": 1.07, "high_min_ghz": 1.05, "high_max_ghz": 1.22}
BELOW = ("low_min_ghz", "high_min_ghz")


def ends(margin, **missed):
    """{(code, vtune): GHz} of the four range ends, each past its limit by the relative margin, or by missed[name]."""
    found = {}
    for name, point in RANGE_ENDS.items():
        past = missed.get(name, margin)
        found[point] = LIMITS[name] * (1 - past if name in BELOW else 1 + past)
    return found


def test_margin_when_every_end_is_met():
    assert end_margin(ends(0.05)) == pytest.approx(0.05)


@pytest.mark.parametrize("name", list(LIMITS))
def test_missed_end_gives_negative_margin(name):
    assert end_margin(ends(0.05, **{name: -0.02})) == pytest.approx(-0.02)


@pytest.mark.parametrize("order", [(0.0, 0.6, 1.2), (1.2, 0.6, 0.0)])
def test_choice_takes_the_widest_margin_in_either_order(order):
    margins = {0.0: 0.01, 0.6: 0.03, 1.2: -0.01}
    table = {vcomp: ends(margins[vcomp]) for vcomp in order}
    assert choose(table) == 0.6


def test_choice_weighs_the_worst_end_not_the_sum():
    table = {0.0: ends(0.10, low_min_ghz=0.001), 0.6: ends(0.02)}
    assert choose(table) == 0.6


def test_end_check_passes_where_the_ends_lie_at_their_points():
    check_ends(table((0.95, 0.88), (1.08, 0.93), (1.14, 1.03), (1.24, 1.10)))


def test_end_check_stops_where_an_end_moved():
    # BAND 1 of the low range reaches below BAND 0 at the top of VTUNE
    with pytest.raises(MeasureError, match="low_min_ghz"):
        check_ends(table((0.95, 0.88), (1.08, 0.87), (1.14, 1.03), (1.24, 1.10)))


# VCOMP search
@pytest.mark.parametrize("name, side", [("low_max_ghz", 0.0), ("high_max_ghz", 0.0),
                                        ("low_min_ghz", 1.2), ("high_min_ghz", 1.2)])
def test_search_goes_where_the_worst_end_asks(name, side):
    assert next_vcomp(ends(0.05, **{name: 0.01})) == side
    assert next_vcomp(ends(0.05, **{name: -0.03})) == side


def test_search_takes_the_worst_end_of_unequal_ones_in_either_order():
    assert next_vcomp(ends(0.05, low_max_ghz=0.02, low_min_ghz=0.01)) == 1.2
    assert next_vcomp(ends(0.05, low_max_ghz=0.01, low_min_ghz=0.02)) == 0.0
    assert VCOMP_VALUES == (0.0, 0.6, 1.2)


def test_margin_of_named_ends_only():
    found = ends(0.05, low_min_ghz=-0.01)
    assert end_margin(found, "high_max_ghz", "low_max_ghz") == pytest.approx(0.05)
    assert end_margin(found, "low_min_ghz") == pytest.approx(-0.01)


# KVCO on the VTUNE grid
def grid(slopes_mhz_per_v, top_ghz=1.2):
    """{(code, vtune): GHz} on the VTUNE grid, each code falling with VTUNE at its slopes between grid points."""
    found = {}
    vtunes = sorted(VTUNE_ENDS + KVCO_POINTS)
    for code, slopes in zip(CODES, slopes_mhz_per_v):
        ghz = top_ghz
        for k, vtune in enumerate(vtunes):
            found[code, vtune] = ghz
            if k < len(slopes):
                ghz -= slopes[k] / 1000 * 0.2
    return found


STEEP_THEN_FLAT = (300, 250, 150, 60, 20)


def test_kvco_at_each_point_of_each_code():
    found = grid([STEEP_THEN_FLAT, (100,) * 5, (200,) * 5, (50, 100, 150, 200, 250)])
    slopes = kvco(found)
    assert [slopes[CODES[0], v] for v in KVCO_AT] == pytest.approx(STEEP_THEN_FLAT)
    assert [slopes[CODES[3], v] for v in KVCO_AT] == pytest.approx([50, 100, 150, 200, 250])
    assert slopes[CODES[1], 0.6] == pytest.approx(100)


def test_kvco_is_a_magnitude_in_either_direction():
    rising = {key: 2.0 - ghz for key, ghz in grid([STEEP_THEN_FLAT] * 4).items()}
    assert kvco(rising)[CODES[2], 1.0] == pytest.approx(20)


def test_kvco_ratio_is_the_worst_code_in_either_order():
    assert kvco_ratio(kvco(grid([STEEP_THEN_FLAT, (100,) * 5, (100,) * 5, (100,) * 5]))) == pytest.approx(15)
    assert kvco_ratio(kvco(grid([(100,) * 5, (100,) * 5, (100,) * 5, STEEP_THEN_FLAT[::-1]]))) == pytest.approx(15)


def test_kvco_ratio_fails_on_a_flat_code():
    with pytest.raises(MeasureError, match="no slope"):
        kvco_ratio(kvco(grid([(100, 100, 0, 100, 100)] * 4)))


def test_kvco_needs_every_grid_point():
    found = grid([STEEP_THEN_FLAT] * 4)
    del found[CODES[2], KVCO_POINTS[1]]
    with pytest.raises(KeyError):
        kvco(found)


def test_kvco_names():
    assert kvco_name((0, 1), 0.6) == "kvco01_0v6_mhz_per_v"
    assert kvco_name((1, 0), 1.0) == "kvco10_1v0_mhz_per_v"


# decks
@pytest.mark.parametrize("count", [1, 2, 3, 8, 11])
def test_points_shared_out_once_each(count):
    points = list(range(count))
    runs = share(points)
    assert 1 <= len(runs) <= 4
    assert all(runs)
    assert sorted(p for run in runs for p in run) == points


def test_deck_runs_each_point_with_its_own_record():
    points = [((0, 1), 0.55), ((1, 1), 0.65)]
    text = deck_text("cold", 1.2, points, "header.spice", "cells.spice", "/root")
    assert text.startswith("* tuning points at cold, VCOMP 1.2 V")
    assert "vcomp=1.2" in text
    assert text.count("reset") == 2
    assert "alterparam band_bit = 1" in text
    assert "wrdata point_1.2_01_0.55 " in text
    assert "wrdata point_1.2_11_0.65 " in text
    assert text.rstrip().endswith(".end")


# command line
@pytest.mark.parametrize("variables, missing", [
    ({}, "SIGNOFF_DIR"),
    ({"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
      "SIGNOFF_HEADER": "header.spice"}, "SIGNOFF_NETLIST"),
])
def test_main_needs_the_signoff_environment(variables, missing):
    environment = {name: os.environ[name] for name in ("PATH", "HOME") if name in os.environ}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    done = subprocess.run(
        [sys.executable, "-m", "octavco.tuning"], cwd=ROOT, env=environment | variables,
        capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stdout == ""
    assert f"{missing} is not set" in done.stderr


# each deck's CPU
def test_each_deck_leaves_its_cpu(tmp_path, monkeypatch):
    from octavco.tuning import simulate
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done\necho done\n'))
    simulate(tmp_path, [("one", "* deck\n"), ("two", "* deck\n")])
    for name in ("one", "two"):
        seconds = float((tmp_path / f"{name}.cpu").read_text())
        assert 0 < seconds < 30


def test_a_failed_deck_stops_the_bench(tmp_path, monkeypatch):
    from octavco.tuning import simulate
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 3\n"))
    with pytest.raises(MeasureError, match="exit 3"):
        simulate(tmp_path, [("one", "* deck\n")])

def test_process_cap_from_the_environment(monkeypatch):
    points = list(range(20))
    monkeypatch.setenv("OCTAVCO_PROCESSES", "3")
    assert len(share(points, 5)) == 3
    assert sorted(p for run in share(points, 5) for p in run) == points
    monkeypatch.setenv("OCTAVCO_PROCESSES", "8")
    assert len(share(points, 4)) == 4


@pytest.mark.parametrize("given", ["0", "two", ""])
def test_garbled_process_cap_fails(monkeypatch, given):
    monkeypatch.setenv("OCTAVCO_PROCESSES", given)
    with pytest.raises(MeasureError):
        share(list(range(8)), 4)

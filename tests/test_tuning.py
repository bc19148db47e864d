"""Tests of the tuning range figures."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from octavco.tuning import CODES, KVCO_POINTS, VTUNE_ENDS, deck_text, kvco, ranges, share, worst_margin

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


# margin
ENDS = {"low_min_ghz": 0.90, "low_max_ghz": 1.07, "high_min_ghz": 1.05, "high_max_ghz": 1.22}
BELOW = ("low_min_ghz", "high_min_ghz")


def reaching(margin, overlap_mhz=100):
    """Figures that pass every range end by the relative margin."""
    figures = {name: end * (1 - margin if name in BELOW else 1 + margin) for name, end in ENDS.items()}
    figures["overlap_mhz"] = overlap_mhz
    return figures


def test_margin_when_every_end_is_met():
    assert worst_margin(reaching(0.05)) == pytest.approx(0.05)


@pytest.mark.parametrize("name", list(ENDS))
def test_missed_end_gives_negative_margin(name):
    figures = reaching(0.05)
    figures[name] = reaching(-0.02)[name]
    assert worst_margin(figures) == pytest.approx(-0.02)


def test_gap_between_sub_bands_gives_negative_margin():
    assert worst_margin(reaching(0.05, overlap_mhz=-5)) < 0


def test_small_overlap_counts_as_a_share_of_frequency():
    assert worst_margin(reaching(0.05, overlap_mhz=21)) == pytest.approx(0.02)


# KVCO at mid-band
def middle(slopes_mhz_per_v, centre_ghz=1.0):
    """{(code, vtune): GHz} around VTUNE 0.6 V with the given slope of each code, falling with VTUNE."""
    found = {}
    for code, slope in zip(CODES, slopes_mhz_per_v):
        for vtune in KVCO_POINTS:
            found[code, vtune] = centre_ghz - slope / 1000 * (vtune - 0.6)
    return found


def test_kvco_of_each_code():
    slopes = kvco(middle((150, 170, 190, 210)))
    assert [slopes[code] for code in CODES] == pytest.approx([150, 170, 190, 210])


def test_kvco_is_a_magnitude_in_either_direction():
    rising = {key: 2.0 - ghz for key, ghz in middle((150, 170, 190, 210)).items()}
    assert [kvco(rising)[code] for code in CODES] == pytest.approx([150, 170, 190, 210])


def test_kvco_needs_both_points():
    found = middle((150, 170, 190, 210))
    del found[CODES[2], KVCO_POINTS[1]]
    with pytest.raises(KeyError):
        kvco(found)


# decks
@pytest.mark.parametrize("count", [1, 2, 3, 8, 11])
def test_points_shared_out_once_each(count):
    points = list(range(count))
    runs = share(points)
    assert 1 <= len(runs) <= 3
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

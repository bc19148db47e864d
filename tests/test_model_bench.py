"""Tests of the model bench's readers on the records in tests/cases/model."""

import math
from pathlib import Path

import pytest

from octavco.measure import MeasureError
from octavco.model_bench import ANGLES, block, core_phase, flicker_corner, read_cores, tagged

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


# core currents
@pytest.mark.parametrize("name, lag_deg", [("core_lag_10.data", 10), ("core_lead_10.data", -10)])
def test_core_phase_keeps_the_sign_of_the_lag(name, lag_deg):
    rows = read_cores(CASES / name)
    assert len(rows) == ANGLES
    phi, lags = core_phase(rows, 0.5)
    assert math.degrees(phi) == pytest.approx(lag_deg, abs=0.01)
    assert [math.degrees(lag) for lag in lags] == pytest.approx([lag_deg] * 4, abs=0.01)


@pytest.mark.parametrize("name, complaint", [
    ("core_short.data", f"19 angles, not {ANGLES}"),
    ("core_garbled.data", "not a number"),
])
def test_garbled_core_record_stops_the_bench(name, complaint):
    with pytest.raises(MeasureError, match=complaint):
        read_cores(CASES / name)


def test_missing_core_record_stops_the_bench(tmp_path):
    with pytest.raises(MeasureError, match="no core currents"):
        read_cores(tmp_path / "core_00_0.6")

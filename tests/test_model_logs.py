"""Tests of the model bench's record readers on the records in tests/cases/model."""

import math
from pathlib import Path

import pytest

from octavco.measure import MeasureError
from octavco.model import phase_weighted
from octavco.model_decks import ANGLES, Point
from octavco.model_evaluation import TANK_A_PHASE, core_phase
from octavco.model_logs import block, flicker_corner, read_cycle, read_tank, tagged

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


def test_a_tank_record_without_its_loss_line_stops_the_bench(tmp_path):
    (tmp_path / "tank_00_0.6.log").write_text(TANK_LOG.replace("loss {loss}", "lost 1e-3"))
    with pytest.raises(MeasureError, match="'loss'"):
        read_tank(tmp_path, Point((0, 0), 0.6), 0.1)

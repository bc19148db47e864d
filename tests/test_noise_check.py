"""Tests of the noise check's netlist, noise sizing and jitter measurement."""

import math

import numpy as np
import pytest

from octavco.measure import MeasureError
from octavco.model_netlist import flat_ring, gate_network
from octavco.noise_check import (common_edges, held_sigma, increment_rate, seed_difference, spread_db,
                                 transient_phase_noise)

RING = """* ring
.subckt vco_core P N CP CN VTW VSS
xm1a P N sp VSS sg13_lv_nmos w=20u l=0.13u ng=10   ; a unit
xctp1 P gtp cap_cmim w=49u l=49u
xctn1 N gtn cap_cmim
+ w=49u l=49u
xvtp1 VTW gtp VTW VTW sg13_lv_pmos w=4u l=0.25u rfmode=1
xvtn1 VTW gtn VTW VTW sg13_lv_pmos w=4u l=0.25u rfmode=1
xrtp gtp VSS VSS rppd w=0.5u l=200u
xrtn gtn VSS VSS rppd w=0.5u l=200u
.ends vco_core

.subckt vco_ring AP AN BP BN VTUNE VSS
xa AP AN BN BP VTW VSS vco_core
xb BP BN AP AN VTW VSS vco_core
xrvt VTUNE VTW VSS rppd w=0.5u l=107u
.ends vco_ring
"""


# netlist
def test_flat_ring_names_devices_and_nets_as_the_extraction_does():
    lines = flat_ring(RING).splitlines()
    assert lines[0] == ".subckt vco_ring ap an bp bn vtune vss"
    assert "xxa_xm1a AP AN xa_sp VSS sg13_lv_nmos w=20u l=0.13u ng=10" in lines
    assert "xxb_xm1a BP BN xb_sp VSS sg13_lv_nmos w=20u l=0.13u ng=10" in lines
    assert "xxa_xctn1 AN xa_gtn cap_cmim w=49u l=49u" in lines
    assert "xxb_xvtp1 VTW xb_gtp VTW VTW sg13_lv_pmos w=4u l=0.25u rfmode=1" in lines
    assert "xrvt VTUNE VTW VSS rppd w=0.5u l=107u" in lines
    assert lines[-1] == ".ends vco_ring"


def test_flat_ring_keeps_the_gate_network():
    # the flat ring still reads as two cores of two gates in the model bench's reader once wrapped back
    assert gate_network(RING).gates == 4
    assert sum(line.startswith("xx") and "rppd" in line for line in flat_ring(RING).splitlines()) == 4


@pytest.mark.parametrize("old, new", [
    ("xa AP AN BN BP VTW VSS vco_core", "xa AP AN BN BP VSS vco_core"),
    ("xm1a P N sp VSS", "m1a P N sp VSS"),
    (".subckt vco_core P N CP CN VTW VSS", ".subckt core P N CP CN VTW VSS"),
])
def test_flat_ring_stops_on_a_netlist_it_cannot_write_out(old, new):
    with pytest.raises(MeasureError):
        flat_ring(RING.replace(old, new))


# noise sizing
def test_held_sigma_against_hand_numbers():
    # 5.78e-23 A^2/Hz held 1 ns: sqrt(5.78e-23 / 2e-9) = 0.170 uA, the octaphase bench's value
    assert held_sigma(5.78e-23, 1e-9, 0.0) == pytest.approx(0.170e-6, rel=1e-3)
    # at f T = 0.5 the held value keeps sinc^2 = (2 / pi)^2 of its density, so sigma grows by pi / 2
    assert held_sigma(5.78e-23, 1e-9, 0.5e9) == pytest.approx(0.170e-6 * math.pi / 2, rel=1e-3)


@pytest.mark.parametrize("density, hold, frequency", [(0.0, 25e-12, 1e9), (-1e-22, 25e-12, 1e9),
                                                      (math.nan, 25e-12, 1e9), (1e-22, 0.0, 1e9)])
def test_held_sigma_refuses_garbled_inputs(density, hold, frequency):
    with pytest.raises(ValueError):
        held_sigma(density, hold, frequency)


# jitter
def outputs(time, period, shift):
    """OUT0 to OUT7 as sines, OUT(k) lagging by k/8 of a period, plus a common time shift."""
    return [np.sin(2 * np.pi * (time - shift - k * period / 8) / period) * 0.6 + 0.6 for k in range(8)]


def test_common_edges_average_the_eight_outputs():
    period = 1e-9
    time = np.arange(0, 80e-9, 2e-12)
    waves = outputs(time, period, 0.1e-9)

    # a 3 ps lag on OUT3 alone moves the common phase by 3/8 ps
    late = waves.copy()
    late[3] = np.sin(2 * np.pi * (time - 0.1e-9 - 3e-12 - 3 * period / 8) / period) * 0.6 + 0.6
    first, common = common_edges(time, waves, 1.2, 10e-9)
    _, shifted = common_edges(time, late, 1.2, 10e-9)
    assert first[0] == pytest.approx(10.1e-9, abs=1e-14)
    assert list(np.diff(common)) == pytest.approx([period] * (common.size - 1), abs=1e-14)
    assert list(shifted - common) == pytest.approx([3e-12 / 8] * common.size, abs=2e-15)


def test_common_edges_refuse_the_reverse_order():
    period = 1e-9
    time = np.arange(0, 80e-9, 2e-12)
    with pytest.raises(MeasureError, match="not in the forward order"):
        common_edges(time, outputs(time, period, 0)[::-1], 1.2, 10e-9)


def test_common_edges_need_enough_edges():
    time = np.arange(0, 30e-9, 2e-12)
    with pytest.raises(MeasureError, match="too few"):
        common_edges(time, outputs(time, 1e-9, 0), 1.2, 10e-9)


def test_seed_difference_pairs_the_edges_of_the_two_runs():
    # the second run starts one edge earlier and runs 2 ps late
    edges = 10e-9 + 1e-9 * np.arange(50)
    common = edges + 0.1e-9
    others = np.concatenate([[9e-9], edges + 2e-12])
    period, difference = seed_difference((edges, common), (others, others + 0.1e-9))
    assert period == pytest.approx(1e-9, rel=1e-12)
    assert difference.size == 50
    assert list(difference) == pytest.approx([-2e-12] * 50, abs=1e-18)


def test_seed_difference_refuses_runs_a_quarter_period_apart():
    edges = 10e-9 + 1e-9 * np.arange(50)
    with pytest.raises(MeasureError, match="quarter period"):
        seed_difference((edges, edges), (edges + 0.3e-9, edges + 0.3e-9))


def test_increment_rate_of_a_random_walk_with_white_timing_error():
    # 1.5e-25 s^2 a period of 1 ns is 1.5e-16 s^2/s; 0.3 ps of white error gives a = 2 * 0.09 ps^2
    generator = np.random.default_rng(7)
    series = np.cumsum(generator.normal(0, math.sqrt(1.5e-25), 20000)) + generator.normal(0, 0.3e-12, 20000)
    rate, intercept = increment_rate(series, 1e-9)
    assert rate == pytest.approx(1.5e-16, rel=0.05)
    assert intercept == pytest.approx(2 * 0.09e-24, rel=0.2)


def test_increment_rate_ignores_a_constant_frequency_offset():
    generator = np.random.default_rng(8)
    walk = np.cumsum(generator.normal(0, math.sqrt(1.5e-25), 20000))
    drift = 2e-14 * np.arange(20000)
    assert increment_rate(walk + drift, 1e-9)[0] == pytest.approx(increment_rate(walk, 1e-9)[0], rel=1e-9)


@pytest.mark.parametrize("series, period", [(np.zeros(60), 1e-9), ([0.0] * 500 + [math.nan], 1e-9),
                                            (np.zeros(1000), 0.0), (np.zeros((2, 500)), 1e-9)])
def test_increment_rate_refuses_garbled_series(series, period):
    with pytest.raises(MeasureError):
        increment_rate(series, period)


def test_transient_phase_noise_against_hand_numbers():
    # two runs drift apart at 2e-19 s^2/s, so one run gathers D = 1e-19 s^2/s;
    # D f^2 / df^2 = 1e-19 * 1e18 / 1e12 = 1e-13, -130 dBc/Hz
    assert transient_phase_noise(2e-19, 1e9, 1e6) == pytest.approx(-130.0, abs=1e-9)
    assert transient_phase_noise(2e-19, 1e9, 1e7) == pytest.approx(-150.0, abs=1e-9)


@pytest.mark.parametrize("rate", [0.0, -1e-19, math.nan])
def test_transient_phase_noise_refuses_a_rate_that_is_no_random_walk(rate):
    with pytest.raises(MeasureError, match="no random walk"):
        transient_phase_noise(rate, 1e9, 1e6)


def test_spread_of_a_long_record_is_below_that_of_a_short_one():
    long = spread_db(1.5e-16, 2e-25, 4000, 1e-9, trials=60)
    short = spread_db(1.5e-16, 2e-25, 500, 1e-9, trials=60)
    assert 0 < long < short < 3

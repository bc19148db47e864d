"""Tests of the zero-crossing measurement of frequency and phase."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import case, case_record, parse_figures
from octavco.measure import (
    MeasureError,
    falling_crossings,
    load_record,
    measure_phases,
    rising_crossings,
    working,
)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
FREQUENCY = 1.1e9
UNIFORM = [45.0 * k for k in range(8)]
FIGURES = {"freq_ghz", "step_error_deg", "in_order", "rail_to_rail"} | {
    f"step{k}_deg" for k in range(8)}


# synthetic records
def sample_times(frequency=FREQUENCY, periods=26, step=2e-12):
    # Uneven steps, like a simulator's, so that no edge lands on a sample.
    rng = np.random.default_rng(7)
    count = int(periods / frequency / step)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, count))])
    return time * (periods / frequency / time[-1])


def wave(time, phase_deg, frequency=FREQUENCY, low=0.0, high=VDD):
    """Square-ish wave from low to high whose rising VDD/2 crossing lags by phase_deg."""
    shape = np.tanh(4 * np.sin(2 * np.pi * frequency * time - np.radians(phase_deg))) / np.tanh(4)
    return low + (high - low) * (1 + shape) / 2


def octaphase(phases_deg=UNIFORM, frequency=FREQUENCY, periods=26):
    time = sample_times(frequency, periods)
    return time, [wave(time, phase, frequency) for phase in phases_deg]


def write_record(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="% .9e", delimiter="  ", header=header, comments="")


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "octavco.measure", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def assert_steps(result, expected, tolerance=0.2):
    assert len(result.steps_deg) == 8
    for k, (step, want) in enumerate(zip(result.steps_deg, expected)):
        assert step == pytest.approx(want, abs=tolerance), f"step {k}"


# crossings
def test_ramp_crossing_is_interpolated():
    time = np.arange(0, 1e-9, 10e-12)
    crossing = 313.7e-12
    values = 0.6 + (time - crossing) * 2e9
    found = rising_crossings(time, values, 0.6)
    assert found.size == 1
    assert abs(found[0] - crossing) < 1e-12
    assert falling_crossings(time, values, 0.6).size == 0


def test_falling_ramp_crossing_is_interpolated():
    time = np.arange(0, 1e-9, 10e-12)
    crossing = 527.3e-12
    values = 0.6 - (time - crossing) * 2e9
    found = falling_crossings(time, values, 0.6)
    assert found.size == 1
    assert abs(found[0] - crossing) < 1e-12
    assert rising_crossings(time, values, 0.6).size == 0


def test_crossings_of_a_wave_are_one_per_period():
    time, outputs = octaphase(periods=10.25)
    rising = rising_crossings(time, outputs[0], VDD / 2)
    falling = falling_crossings(time, outputs[0], VDD / 2)
    assert rising.size == 10
    assert falling.size == 10
    # The wave starts on VDD/2, so its first rising edge is one period in.
    assert rising == pytest.approx(np.arange(1, 11) / FREQUENCY, abs=1e-12)
    assert falling == pytest.approx(np.arange(0.5, 10) / FREQUENCY, abs=1e-12)


# frequency and uniform steps
@pytest.mark.parametrize("frequency", [0.8e9, 1.1e9, 1.4e9])
def test_uniform_octaphase(frequency):
    time, outputs = case_record("uniform.data")
    result = measure_phases(time * FREQUENCY / frequency, outputs, VDD)
    assert abs(result.frequency_hz / frequency - 1) < 1e-3
    assert_steps(result, [45] * 8)
    assert result.step_error_deg < 0.2
    assert result.in_order
    assert result.rail_to_rail
    assert working(result)


def test_one_output_late_by_three_degrees():
    result = measure_phases(*case_record("late_out3.data"), VDD)
    assert_steps(result, [45, 45, 48, 42, 45, 45, 45, 45])
    assert result.step_error_deg == pytest.approx(3, abs=0.2)
    assert result.in_order
    assert working(result)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_step_is_picked_by_magnitude(sign):
    # Offsets 0, 2, 2, -1, -1 give step errors +2, 0, -3, 0, +1; the negated set gives -2, +3, -1.
    offsets = np.array([0, 2, 2, -1, -1, 0, 0, 0]) * sign
    time, outputs = octaphase(np.array(UNIFORM) + offsets)
    result = measure_phases(time, outputs, VDD)
    expected = 45 + sign * np.array([2, 0, -3, 0, 1, 0, 0, 0])
    assert_steps(result, expected)
    assert result.step_error_deg == pytest.approx(3, abs=0.2)


def test_swapped_pair_is_out_of_order():
    result = measure_phases(*case_record("swapped_out2_out3.data"), VDD)
    assert_steps(result, [45, 90, 315, 90, 45, 45, 45, 45])
    assert result.step_error_deg == pytest.approx(270, abs=0.2)
    assert not result.in_order
    assert not working(result)


def test_reversed_order_leads_by_315():
    result = measure_phases(*case_record("reversed.data"), VDD)
    assert_steps(result, [315] * 8)
    assert not result.in_order
    assert not working(result)


def test_factor_of_two_in_time_scale_is_seen():
    time, outputs = case_record("uniform.data")
    result = measure_phases(time * 2, outputs, VDD)
    assert abs(result.frequency_hz / (FREQUENCY / 2) - 1) < 1e-3
    assert_steps(result, [45] * 8)


# swing
def test_swing_to_85_percent_is_not_rail_to_rail():
    time, outputs = octaphase()
    outputs[5] = wave(time, UNIFORM[5], high=0.85 * VDD)
    result = measure_phases(time, outputs, VDD)
    assert not result.rail_to_rail
    assert not working(result)


def test_missing_low_rail_in_last_cycle_is_not_rail_to_rail():
    time, outputs = octaphase()
    edges = rising_crossings(time, outputs[6], VDD / 2)
    last = (time >= edges[-2]) & (time <= edges[-1])
    outputs[6] = np.where(last, np.maximum(outputs[6], 0.15 * VDD), outputs[6])
    result = measure_phases(time, outputs, VDD)
    assert result.in_order
    assert not result.rail_to_rail


def test_small_swing_before_the_last_cycles_is_ignored():
    time, outputs = octaphase(periods=30.5)
    early = time < 4 / FREQUENCY
    outputs[1] = np.where(early, VDD / 2 + 0.2 * (outputs[1] - VDD / 2), outputs[1])
    assert measure_phases(time, outputs, VDD).rail_to_rail
    assert not measure_phases(time, outputs, VDD, cycles=28).rail_to_rail


# measurement errors
def test_truncated_record_is_an_error():
    time, outputs = case_record("truncated.data")
    with pytest.raises(MeasureError, match="14 full periods"):
        measure_phases(time, outputs, VDD)
    assert measure_phases(time, outputs, VDD, cycles=10).in_order


def test_record_of_one_more_period_than_cycles_is_enough():
    # OUT0 starts on VDD/2 and first rises one period in, so 22.05 periods hold 21 full ones.
    time, outputs = octaphase(periods=22.05)
    assert measure_phases(time, outputs, VDD, cycles=20).in_order
    time, outputs = octaphase(periods=21.95)
    with pytest.raises(MeasureError, match="OUT0 has 20 full periods"):
        measure_phases(time, outputs, VDD, cycles=20)


def test_flat_output_is_an_error():
    time, outputs = octaphase()
    outputs[4] = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="OUT4 never rises"):
        measure_phases(time, outputs, VDD)


def test_output_at_another_frequency_is_an_error():
    time, outputs = octaphase()
    outputs[7] = wave(time, UNIFORM[7], frequency=2 * FREQUENCY)
    with pytest.raises(MeasureError, match="OUT7 runs at"):
        measure_phases(time, outputs, VDD)


@pytest.mark.parametrize("count", [7, 9])
def test_wrong_number_of_outputs_is_an_error(count):
    time, outputs = octaphase()
    with pytest.raises(MeasureError, match="expected 8 outputs"):
        measure_phases(time, (outputs * 2)[:count], VDD)


# records
def test_record_is_read(tmp_path):
    path = tmp_path / "tran.data"
    time = np.linspace(0, 1e-9, 11)
    write_record(path, time, {"v(out0)": time * 1e9, "i(vdd)": -time})
    read_time, signals = load_record(path)
    assert read_time == pytest.approx(time, rel=1e-9, abs=1e-24)
    assert list(signals) == ["v(out0)", "i(vdd)"]
    assert signals["v(out0)"] == pytest.approx(time * 1e9)


@pytest.mark.parametrize("name, message", [
    ("empty", "empty"),
    ("blank", "empty"),
    ("no_header", "no header"),
    ("time_not_first", "not time"),
    ("name_twice", "twice"),
    ("one_row", "fewer than two rows"),
    ("row_short", "line 5 has 1 fields"),
    ("row_long", "line 5 has 3 fields"),
    ("token", "line 5 has a non-numeric"),
    ("nan", "line 5 holds NaN"),
    ("inf", "line 5 holds NaN"),
    ("time_repeats", "time does not increase at line 5"),
    ("time_falls", "time does not increase at line 5"),
])
def test_bad_record_is_an_error(name, message):
    with pytest.raises(MeasureError, match=message):
        load_record(case(f"bad/{name}.data"))


def test_missing_record_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load_record(tmp_path / "absent.data")


# command line
def test_command_line_prints_every_figure():
    done = run_cli(case("uniform.data"), "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert set(figures) == FIGURES
    assert figures["freq_ghz"] == pytest.approx(1.1, rel=1e-3)
    assert figures["step_error_deg"] < 0.2
    assert figures["in_order"] == 1
    assert figures["rail_to_rail"] == 1
    for k in range(8):
        assert figures[f"step{k}_deg"] == pytest.approx(45, abs=0.2)


def test_command_line_prefix_and_plain_names():
    done = run_cli(case("plain_names_swapped_out3_out4.data"), "--vdd", VDD, "--cycles", 10, "--prefix", "tt")
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert set(figures) == {f"tt_{name}" for name in FIGURES}
    assert figures["tt_in_order"] == 0
    assert figures["tt_step3_deg"] == pytest.approx(315, abs=0.2)


@pytest.mark.parametrize("name, message", [
    ("garbled_token", "line 301 has a non-numeric field"),
    ("short_row", "line 301 has 8 fields, the header names 9"),
    ("missing_out6", "no v(out6) or out6"),
])
def test_command_line_fails_without_figures(name, message):
    done = run_cli(case(f"{name}.data"), "--vdd", VDD)
    assert done.returncode == 2
    assert done.stdout == ""
    assert message in done.stderr


def test_command_line_fails_on_missing_record(tmp_path):
    done = run_cli(tmp_path / "absent.data", "--vdd", VDD)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "cannot read" in done.stderr

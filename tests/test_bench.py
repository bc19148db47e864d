"""Tests of the sign-off bench figures."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from octavco.bench import settle_time
from octavco.measure import MeasureError
from cases import make_cases as cases
from cases.make_cases import falling_edge
from helpers import case, case_record, parse_figures

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
FREQUENCY = 1.1e9
PERIOD = 1 / FREQUENCY
UNIFORM = [45.0 * k for k in range(8)]
NAMES = [f"v(out{k})" for k in range(8)]
CODES = ("00", "01", "10", "11")
JUMP = 60e-9


# synthetic records
def sample_times(stop, start=0.0, step=2e-12):
    # Uneven steps, like a simulator's, so that no edge lands on a sample.
    rng = np.random.default_rng(7)
    count = int((stop - start) / step)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, count))])
    return start + time * ((stop - start) / time[-1])


def wave(time, phase_deg, frequency=FREQUENCY, low=0.0, high=VDD):
    """Square-ish wave from low to high whose rising VDD/2 crossing lags by phase_deg."""
    shape = np.tanh(4 * np.sin(2 * np.pi * frequency * time - np.radians(phase_deg))) / np.tanh(4)
    return low + (high - low) * (1 + shape) / 2


def small(values):
    """The same wave squeezed to 40 % to 60 % of VDD."""
    return VDD / 2 + 0.2 * (values - VDD / 2)


def octaphase(phases_deg=UNIFORM, periods=26):
    time = sample_times(periods * PERIOD)
    return time, [wave(time, phase) for phase in phases_deg]


def write_record(path, time, outputs):
    header = " ".join(f"{name:<16}" for name in ["time", *NAMES])
    data = np.column_stack([time, *outputs])
    np.savetxt(path, data, fmt="% .9e", delimiter="  ", header=header, comments="")


def write_codes(folder, stem, special=None):
    """Good records of the four codes, but the case or (time, outputs) that special names for a code."""
    special = special or {}
    for code in CODES:
        given = special.get(code, "uniform.data")
        if isinstance(given, str):
            shutil.copy(case(given), folder / f"{stem}_{code}")
        else:
            write_record(folder / f"{stem}_{code}", *given)


def run_bench(bench, folder, *options):
    return subprocess.run(
        [sys.executable, "-m", "octavco.bench", bench, "--folder", str(folder), "--vdd", str(VDD),
         *map(str, options)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return parse_figures(done.stdout)


# startup records, as tests/cases/make_cases.py writes them
def startup(settle_times, periods=60):
    return cases.startup(settle_times, periods)


# settle time
def test_settle_is_within_a_period_after_full_swing():
    settle = 20.3 * PERIOD
    time, outputs = startup([settle] * 8)
    assert settle < settle_time(time, outputs, VDD) <= settle + PERIOD


@pytest.mark.parametrize("last", [0, 7])
def test_latest_output_sets_the_settle_time(last):
    settles = [falling_edge(k, 8 + k) for k in range(8)]
    settles[last] = falling_edge(last, 30)
    time, outputs = startup(settles)

    # The cycle that holds the change still has a small high half, so the output
    # settles on its next rising edge, half a period later.
    expected = settles[last] + PERIOD / 2
    assert settle_time(time, outputs, VDD) == pytest.approx(expected, abs=0.02 * PERIOD)


def test_rail_to_rail_only_in_the_last_ten_cycles_is_an_error():
    time, outputs = startup([50 * PERIOD] * 8)
    with pytest.raises(MeasureError, match="fewer than 20"):
        settle_time(time, outputs, VDD)
    assert 50 * PERIOD < settle_time(time, outputs, VDD, cycles=8) <= 51 * PERIOD


@pytest.mark.parametrize("start, settles", [(38, True), (39, False)])
def test_twenty_rail_to_rail_cycles_are_needed(start, settles):
    # OUT3 to OUT7 last rise in period 59 of 60.3, so each has 58 - start full cycles after the change.
    time, outputs = startup([falling_edge(k, start) for k in range(8)], periods=60.3)
    if settles:
        expected = falling_edge(7, start) + PERIOD / 2
        assert settle_time(time, outputs, VDD) == pytest.approx(expected, abs=0.02 * PERIOD)
    else:
        with pytest.raises(MeasureError, match="OUT3 .* only its last 19 cycles"):
            settle_time(time, outputs, VDD)


@pytest.mark.parametrize("name, output", [("startup_stuck_high_at_end", 4), ("startup_half_low_at_end", 2)])
def test_part_cycle_after_the_last_rising_edge_counts(name, output):
    # Both outputs switch rail to rail in every whole cycle, and fail only after their last rising edge.
    with pytest.raises(MeasureError, match=f"OUT{output} stops switching rail to rail after its last rising edge"):
        settle_time(*case_record(f"{name}.data"), VDD)


def test_drop_out_restarts_the_settle_time():
    time, outputs = startup([5 * PERIOD] * 8)
    start, stop = falling_edge(3, 20), falling_edge(3, 23)
    dropped = (time >= start) & (time < stop)
    outputs[3] = np.where(dropped, small(outputs[3]), outputs[3])
    expected = stop + PERIOD / 2
    assert settle_time(time, outputs, VDD) == pytest.approx(expected, abs=0.02 * PERIOD)


# startup bench
def test_startup_prints_settle_after_enable(tmp_path):
    # OUT5 settles last, after its falling edge in period 20.
    shutil.copy(case("startup_late_out5.data"), tmp_path / "startup_record")
    figures = figures_of(run_bench("startup", tmp_path, "--enable-ns", 2))
    expected_ns = (falling_edge(5, 20) + PERIOD / 2) * 1e9 - 2
    assert figures["settle_ns"] == pytest.approx(expected_ns, abs=0.02)


@pytest.mark.parametrize("fault, message", [("token", "non-numeric"), ("missing", "cannot read")])
def test_startup_fails_without_settle(tmp_path, fault, message):
    if fault == "token":
        shutil.copy(case("garbled_token.data"), tmp_path / "startup_record")

    done = run_bench("startup", tmp_path, "--enable-ns", 2)
    assert done.returncode == 2
    assert "settle_ns" not in done.stdout
    assert message in done.stderr


@pytest.mark.parametrize("name", ["startup_never_settles", "startup_stuck_high_at_end"])
def test_startup_that_never_settles_prints_no_settle_time(tmp_path, name):
    shutil.copy(case(f"{name}.data"), tmp_path / "startup_record")
    done = run_bench("startup", tmp_path, "--enable-ns", 2)
    assert done.returncode == 0
    assert "settle_ns" not in done.stdout
    assert "no settle time" in done.stderr


# octaphase bench
def test_octaphase_counts_four_working_codes(tmp_path):
    write_codes(tmp_path, "octaphase")
    figures = figures_of(run_bench("octaphase", tmp_path))
    assert figures["working_codes"] == 4
    for code in CODES:
        assert figures[f"code{code}_freq_ghz"] == pytest.approx(1.1, rel=1e-3)
        assert figures[f"code{code}_step_error_deg"] < 0.2


def test_octaphase_swapped_pair_is_not_working(tmp_path):
    write_codes(tmp_path, "octaphase", {"01": "swapped_out2_out3.data"})
    done = run_bench("octaphase", tmp_path)
    figures = figures_of(done)
    assert figures["working_codes"] == 3
    assert "RANGE,BAND 01: phases out of order" in done.stderr
    assert figures["code01_step_error_deg"] == pytest.approx(270, abs=0.2)
    assert figures["code10_step_error_deg"] < 0.2


def test_octaphase_names_a_code_that_never_switches(tmp_path):
    # A ripple much slower than the VCO has too few edges to measure.
    time = sample_times(26 * PERIOD)
    ripple = VDD / 2 + 0.01 * np.sin(2 * np.pi * 100e6 * time)
    write_codes(tmp_path, "octaphase", {"10": (time, [ripple] * 8)})
    done = run_bench("octaphase", tmp_path)
    figures = figures_of(done)
    assert figures["working_codes"] == 3
    assert "code10_freq_ghz" not in figures
    assert "code11_freq_ghz" in figures
    assert "RANGE,BAND 10: not measured" in done.stderr


def test_octaphase_small_swing_is_not_working(tmp_path):
    time, outputs = octaphase()
    write_codes(tmp_path, "octaphase", {"11": (time, [small(values) for values in outputs])})
    done = run_bench("octaphase", tmp_path)
    assert figures_of(done)["working_codes"] == 3
    assert "RANGE,BAND 11: outputs not rail to rail" in done.stderr
    assert "RANGE,BAND 10" not in done.stderr


def test_octaphase_fails_on_missing_record(tmp_path):
    write_codes(tmp_path, "octaphase")
    (tmp_path / "octaphase_11").unlink()
    done = run_bench("octaphase", tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "octaphase_11" in done.stderr


# reverse bench
@pytest.mark.parametrize("reversed_codes, forward", [((), 4), (("01",), 3)])
def test_reverse_counts_forward_codes(tmp_path, reversed_codes, forward):
    write_codes(tmp_path, "reverse", {code: "reversed.data" for code in reversed_codes})
    figures = figures_of(run_bench("reverse", tmp_path))
    assert figures["forward_codes"] == forward
    for code in reversed_codes:
        assert figures[f"code{code}_step_error_deg"] == pytest.approx(270, abs=0.2)


# steady bench
def test_steady_counts_working_points(tmp_path):
    shutil.copy(case("uniform.data"), tmp_path / "steady_6")
    time, outputs = octaphase()
    write_record(tmp_path / "steady_11", time, [small(values) for values in outputs])
    done = run_bench("steady", tmp_path)
    assert figures_of(done)["working_points"] == 1
    assert "VTUNE 1.1 V: outputs not rail to rail" in done.stderr
    assert "VTUNE 0.6 V" not in done.stderr


def test_steady_ring_that_does_not_start_is_not_working(tmp_path):
    shutil.copy(case("reversed.data"), tmp_path / "steady_6")
    time = sample_times(26 * PERIOD)
    write_record(tmp_path / "steady_11", time, [np.full_like(time, VDD / 2) for _ in range(8)])
    done = run_bench("steady", tmp_path)
    assert figures_of(done)["working_points"] == 0
    assert "VTUNE 0.6 V: phases out of order" in done.stderr
    assert "VTUNE 1.1 V: not measured, OUT0 never rises" in done.stderr


def test_steady_fails_on_missing_record(tmp_path):
    shutil.copy(case("uniform.data"), tmp_path / "steady_6")
    done = run_bench("steady", tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "steady_11" in done.stderr


# phase bench
def test_phase_step_error(tmp_path):
    shutil.copy(case("late_out3.data"), tmp_path / "phase_record")
    figures = figures_of(run_bench("phase", tmp_path))
    assert figures["step_error_deg"] == pytest.approx(3, abs=0.1)
    assert figures["freq_ghz"] == pytest.approx(1.1, rel=1e-3)


def test_phase_needs_rail_to_rail(tmp_path):
    time, outputs = octaphase()
    outputs[6] = wave(time, UNIFORM[6], high=0.85 * VDD)
    write_record(tmp_path / "phase_record", time, outputs)
    done = run_bench("phase", tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "rail to rail" in done.stderr


# pushing bench
def pushing(frequency, before=None, stop=100e-9):
    """Eight phases from 40 ns, as the deck records them; at frequency before until the supply jump when given."""
    time = sample_times(stop, start=40e-9)
    if before is None:
        cycles = time * frequency
    else:
        cycles = np.where(time < JUMP, time * before, JUMP * before + (time - JUMP) * frequency)
    return time, [wave(cycles, phase, frequency=1) for phase in UNIFORM]


def write_pushing(folder, low, high, step):
    write_record(folder / "pushing_low", *pushing(low))
    write_record(folder / "pushing_high", *pushing(high))
    write_record(folder / "pushing_step", *pushing(step, before=low))


@pytest.mark.parametrize("low, high, step, ripple", [
    (1.000e9, 1.001e9, 1.0005e9, 10),
    (1.001e9, 1.000e9, 1.0005e9, 10),
    (1.000e9, 1.001e9, 1.0002e9, 4),
])
def test_pushing_static_and_fast(tmp_path, low, high, step, ripple):
    write_pushing(tmp_path, low, high, step)
    figures = figures_of(run_bench("pushing", tmp_path, "--window-ns", 70, 100))
    assert figures["pushing_mhz_per_v"] == pytest.approx(20, abs=0.5)
    assert figures["ripple_mhz_per_v"] == pytest.approx(ripple, abs=0.5)
    assert figures["freq_ghz"] == pytest.approx(low / 1e9, abs=1e-5)


def test_pushing_needs_cycles_in_the_window(tmp_path):
    write_pushing(tmp_path, 1.000e9, 1.001e9, 1.0005e9)
    write_record(tmp_path / "pushing_step", *pushing(1.0005e9, before=1.000e9, stop=88e-9))
    done = run_bench("pushing", tmp_path, "--window-ns", 70, 100)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "full periods" in done.stderr

"""Tests of the tail bias part of the model's phase noise: its deck, its records and its FM."""

import math

import numpy as np
import pytest

from octavco.measure import MeasureError
from octavco.model_decks import IREF_STEP, OFFSETS_HZ, Point, bias_deck, bias_record
from octavco.model_evaluation import tail_fm
from octavco.model_logs import read_bias

POINT = Point((1, 1), 0.6)
VDD = 1.2


# deck
def test_the_bias_deck_runs_the_ntail_noise_and_both_iref_steps():
    text = bias_deck("tt", POINT, "header.spice", "netlist.spice")
    assert text.count("noise v(xdut.ntail) iref lin 1 ") == len(OFFSETS_HZ)
    assert "alter iref dc = 9.5e-05\ntran " in text
    assert "alter iref dc = 0.000105\ntran " in text
    assert text.index("save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(xdut.ntail)") \
        < text.index("\ntran ")
    assert text.count("wrdata bias_11_0.6_") == 2
    assert text.count("v(out7) v(xdut.ntail)\n") == 3
    assert "alterparam range_bit = 1\nalterparam band_bit = 1\nalterparam vtune = 0.6\nreset" in text
    assert text.index("option sparse") < text.index("\nnoise ") < text.index("option klu") < text.index("\ntran ")


# FM of the NTAIL noise
def bias(low_frequency, high_frequency, low_level, high_level, density):
    return {"noise": {offset: density for offset in OFFSETS_HZ}, "referred": {offset: 0.0 for offset in OFFSETS_HZ},
            "steps": {"low": (low_frequency, low_level), "high": (high_frequency, high_level)}}


def test_tail_fm_against_a_hand_number():
    # 0.46 MHz/uA and 6.9 pA/rtHz referred to IREF through a 1 kohm mirror: (3.174 Hz/rtHz)^2 / (2 (1 MHz)^2)
    fm, slope, iref_slope = tail_fm(bias(1.1e9 - 2.3e6, 1.1e9 + 2.3e6, 0.5 - 5e-3, 0.5 + 5e-3, 6.9e-9))
    assert fm[1e6] == pytest.approx(-112.98, abs=0.01)
    assert slope == pytest.approx(460e6)
    assert iref_slope == pytest.approx(0.46e12)
    assert fm[1e5] == pytest.approx(fm[1e6] + 20, abs=1e-9)


def test_tail_fm_keeps_the_slope_s_size_whichever_way_frequency_moves():
    rising = tail_fm(bias(1.0e9, 1.0e9 + 1e6, 0.50, 0.51, 2e-9))[0][1e6]
    falling = tail_fm(bias(1.0e9 + 1e6, 1.0e9, 0.50, 0.51, 2e-9))[0][1e6]
    assert rising == falling
    assert tail_fm(bias(1.0e9, 1.0e9 + 2e6, 0.50, 0.51, 2e-9))[0][1e6] == pytest.approx(rising + 20 * math.log10(2))


def test_tail_fm_refuses_an_ntail_that_does_not_follow_iref():
    with pytest.raises(ValueError, match="does not follow IREF"):
        tail_fm(bias(1.0e9, 1.0e9 + 1e6, 0.51, 0.50, 2e-9))
    with pytest.raises(ValueError, match="does not follow IREF"):
        tail_fm(bias(1.0e9, 1.0e9 + 1e6, 0.50, 0.50, 2e-9))


# records
def write_record(path, frequency, level):
    time = np.arange(12e-9, 24e-9, 2e-12)
    columns = [time] + [0.6 + 0.6 * np.sin(2 * math.pi * frequency * time - k * math.pi / 4) for k in range(8)]
    columns.append(level + 1e-3 * np.sin(2 * math.pi * 2 * frequency * time))
    names = ["time"] + [f"v(out{k})" for k in range(8)] + ["v(xdut.ntail)"]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def write_bias(folder, noise_lines, low=(1.000e9, 0.52), high=(1.004e9, 0.53)):
    (folder / f"bias_{POINT.name}.log").write_text("some ngspice output\n" + "".join(noise_lines))
    write_record(folder / bias_record(POINT, "low"), *low)
    write_record(folder / bias_record(POINT, "high"), *high)


def noise_lines():
    return [f"ntail_noise {offset:g} {1e-9 * (1 + k):.6e} {1e-12 * (1 + k):.6e}\n" for k, offset in enumerate(OFFSETS_HZ)]


def test_the_bias_records_give_each_step_s_frequency_and_ntail_level(tmp_path):
    write_bias(tmp_path, noise_lines())
    found = read_bias(tmp_path, POINT, VDD)
    assert found["noise"][1e6] == pytest.approx(5e-9)
    assert found["noise"][1e4] == pytest.approx(1e-9)
    assert found["referred"][1e6] == pytest.approx(5e-12)
    (low_frequency, low_level), (high_frequency, high_level) = found["steps"]["low"], found["steps"]["high"]
    assert low_frequency == pytest.approx(1.000e9, rel=1e-5)
    assert high_frequency == pytest.approx(1.004e9, rel=1e-5)
    assert low_level == pytest.approx(0.52, abs=1e-4)
    assert high_level == pytest.approx(0.53, abs=1e-4)


def test_a_bias_log_short_of_an_offset_stops_the_bench(tmp_path):
    write_bias(tmp_path, noise_lines()[:-1])
    with pytest.raises(MeasureError, match="ntail_noise lines hold the offsets"):
        read_bias(tmp_path, POINT, VDD)


def test_a_garbled_noise_line_stops_the_bench(tmp_path):
    lines = noise_lines()
    lines[4] = "ntail_noise 1e+06 nan 1e-12\n"
    write_bias(tmp_path, lines)
    with pytest.raises(MeasureError, match="NaN"):
        read_bias(tmp_path, POINT, VDD)


def test_a_missing_step_record_stops_the_bench(tmp_path):
    write_bias(tmp_path, noise_lines())
    (tmp_path / bias_record(POINT, "high")).unlink()
    with pytest.raises(MeasureError, match="cannot read record"):
        read_bias(tmp_path, POINT, VDD)


@pytest.mark.parametrize("edit, complaint", [
    (lambda lines: [" ".join(line.split()[:-1]) for line in lines], "no v\\(xdut.ntail\\)"),
    (lambda lines: lines[:400], "periods|cycles|crossings|record"),
])
def test_a_record_without_ntail_or_cut_short_stops_the_bench(tmp_path, edit, complaint):
    write_bias(tmp_path, noise_lines())
    record = tmp_path / bias_record(POINT, "low")
    record.write_text("\n".join(edit(record.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=complaint):
        read_bias(tmp_path, POINT, VDD)

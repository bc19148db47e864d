"""Tests of the phase-seed summary."""

import math
import shutil

import pytest

from octavco.measure import MeasureError
from octavco.phase_seeds import read_run, summary
from helpers import case

VDD = {"cold": 1.2}


def run_folder(tmp_path, records):
    for sample, name in enumerate(records, start=1):
        folder = tmp_path / "phase" / f"cold_range_bit_1.0_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(case(name), folder / "phase_record")
    return tmp_path


def test_summary_counts_worst_and_sigma():
    figures = summary({1: [0.5, -0.5], 2: [2.5, -2.5], 3: [1.0, -1.0]})
    assert figures["worst_deg"] == 2.5
    assert figures["worst_sample"] == 2
    assert figures["above"] == 1
    assert figures["sigma_deg"] == pytest.approx(math.sqrt((0.25 + 6.25 + 1.0) / 3))


def test_summary_worst_in_either_order():
    first = summary({1: [-3.0, 3.0], 2: [0.1, -0.1]})
    second = summary({1: [0.1, -0.1], 2: [3.0, -3.0]})
    assert (first["worst_deg"], first["worst_sample"]) == (3.0, 1)
    assert (second["worst_deg"], second["worst_sample"]) == (3.0, 2)


def test_summary_of_nothing_fails():
    with pytest.raises(MeasureError):
        summary({})


def test_records_read_again(tmp_path):
    runs = read_run(run_folder(tmp_path, ["uniform.data", "late_out3.data"]), VDD)
    figures = summary(runs["cold"])
    assert figures["worst_sample"] == 2
    assert figures["worst_deg"] == pytest.approx(3.0, abs=0.02)
    assert figures["above"] == 1
    assert figures["sigma_deg"] == pytest.approx(math.sqrt(18 / 16), abs=0.02)


def test_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(run_folder(tmp_path, ["uniform.data", "garbled_token.data"]), VDD)


def test_empty_run_fails(tmp_path):
    (tmp_path / "phase").mkdir()
    with pytest.raises(MeasureError):
        read_run(tmp_path, VDD)


def test_unknown_folder_fails(tmp_path):
    (tmp_path / "phase" / "cold_sample_x").mkdir(parents=True)
    with pytest.raises(MeasureError):
        read_run(tmp_path, VDD)

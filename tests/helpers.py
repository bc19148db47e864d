"""Shared parts of the measurement tests."""

import os
from pathlib import Path


def parse_figures(text):
    """{name: value} of the lines 'name = value' that a bench command prints."""
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    """Path of a committed test record in tests/cases."""
    path = CASES / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; python3 tests/cases/make_cases.py writes it")
    return path


def case_record(name):
    """(time, [OUT0..OUT7]) of a committed test record."""
    from octavco.measure import load_record, select_outputs
    time, signals = load_record(case(name))
    return time, select_outputs(signals)


def fake_ngspice(tmp_path, script):
    """PATH with an ngspice of its own first: a shell script that stands in for the simulator."""
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return str(tools) + os.pathsep + os.environ["PATH"]

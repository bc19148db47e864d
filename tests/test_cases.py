"""The committed test records are what tests/cases/make_cases.py writes."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"


def numbers(line):
    try:
        return np.array([float(field) for field in line.split()])
    except ValueError:
        return None


def test_committed_records_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True, timeout=120)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.data"))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.data"))
    assert written == committed
    assert len(written) >= 20

    # Last-digit differences of another numpy's tanh are allowed.
    for name in written:
        fresh, kept = (tmp_path / name).read_text().splitlines(), (CASES / name).read_text().splitlines()
        assert len(fresh) == len(kept), name
        for number, (a, b) in enumerate(zip(fresh, kept), 1):
            if a != b:
                x, y = numbers(a), numbers(b)
                assert x is not None and y is not None and x.shape == y.shape, f"{name}:{number}"
                assert x == pytest.approx(y, rel=1e-6, abs=2e-4), f"{name}:{number}"

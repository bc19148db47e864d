"""Netlist edits and bookkeeping of the phase budget."""

import math

import pytest

from types import SimpleNamespace

from octavco.budget import GROUPS, Part, folded, offset_circuits, offset_device, print_table, step_variance
from octavco.decks import ROOT, ngspice_trouble, read_circuits


def test_threshold_source_is_one_sigma_of_the_unit():
    lines = offset_device("xm1a P N sp VSS sg13_lv_nmos w=12u l=0.13u ng=6   ; note",
                          Part("xm1", "current", "threshold"), 1)
    assert lines[0].startswith("xm1a P xm1a_vt sp VSS sg13_lv_nmos w=12u l=0.13u")
    source = lines[1].split()
    assert source[:3] == ["vxm1a_vt", "xm1a_vt", "N"]
    assert float(source[-1]) == pytest.approx(-3.9e-3 / math.sqrt(12 * 0.13), rel=1e-5)


def test_pmos_threshold_raises_the_gate():
    lines = offset_device("xmp1 OUT gate vdv VDD sg13_lv_pmos w=8u l=0.13u ng=3",
                          Part("xmp", "current", "threshold"), 2)
    assert float(lines[1].split()[-1]) == pytest.approx(2 * 2.2e-3 / math.sqrt(8 * 0.13), rel=1e-5)


def test_geometry_is_one_joint_sigma_toward_less_current():
    line = offset_device("xm1a P N sp VSS sg13_lv_nmos w=12u l=0.13u ng=6", Part("xm1", "current", "geometry"), 1)[0]
    sizes = dict(token.split("=") for token in line.split() if "=" in token)
    length = float(sizes["l"].rstrip("u")) * 1e-6
    width = float(sizes["w"].rstrip("u")) * 1e-6
    assert length > 0.13e-6 and width < 12e-6
    terms = (2e-9 / 0.13e-6, 4e-9 / 12e-6, 0.005 / math.sqrt(12 * 0.13))
    change = (length - 0.13e-6) / 0.13e-6 + (12e-6 - width) / 12e-6
    assert change == pytest.approx(math.sqrt(sum(t * t for t in terms)), rel=1e-3)


def test_mim_area_follows_its_sigma():
    line = offset_device("xcrp P rp cap_cmim w=28.3u l=28.3u   ; 1.2 pF", Part("xcrp", "mim", "both"), 1)[0]
    sizes = dict(token.split("=") for token in line.split() if "=" in token)
    area = float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
    assert area / 28.3 ** 2 - 1 == pytest.approx(0.01 / 28.3, rel=1e-3)


def test_every_group_finds_its_units_in_the_design():
    circuits = read_circuits(ROOT / "circuits")
    units = {}
    for group in GROUPS:
        for parts in group.runs:
            edited, count = offset_circuits(circuits, group, parts, 1)
            assert edited != circuits
            units[group.name] = count
    assert units == {"switching pair": 4, "coupling pair": 4, "tail": 5, "VTUNE varactor": 20, "VCOMP varactor": 20,
                     "bank switch": 1, "MIM": 6, "buffer": 6}


def test_only_core_a_uses_the_offset_core():
    circuits = read_circuits(ROOT / "circuits")
    group = GROUPS[0]
    edited, _ = offset_circuits(circuits, group, group.runs[0], 1)
    users = [line.split()[0] for line in edited["vco_ring.spice"].splitlines() if line.startswith("x") and line.endswith("vco_core_offset")]
    assert users == ["xa"]


def test_folding_keeps_the_offset_varactor_unit_apart():
    circuits = read_circuits(ROOT / "circuits")
    group = next(g for g in GROUPS if g.name == "VTUNE varactor")
    for parts in group.runs:
        edited, units = offset_circuits(circuits, group, parts, 10)
        ring = folded(edited)["vco_ring.spice"]
        units_a = [line for line in ring.splitlines() if line.startswith("xvtp")]
        assert units == 20
        assert units_a[0].startswith("xvtp1 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1 m=20")
        assert units_a[1].startswith("xvtp1 ") and "m=" not in units_a[1]
        assert units_a[1] != units_a[0].removesuffix(" m=20")
        assert units_a[2].startswith("xvtp2 ") and units_a[2].endswith(" m=19")
        assert len(units_a) == 3


def test_folding_leaves_every_other_device_alone():
    circuits = read_circuits(ROOT / "circuits")
    ring = folded(circuits)["vco_ring.spice"]
    devices = [line.split()[0] for line in ring.splitlines() if line and line[0] in "xXvV"]
    original = [line.split()[0] for line in circuits["vco_ring.spice"].splitlines() if line and line[0] in "xXvV"]
    assert [name for name in original if not name.startswith(("xvt", "xvc"))] == \
        [name for name in devices if not name.startswith(("xvt", "xvc"))]
    assert sorted(name for name in devices if name.startswith(("xvt", "xvc"))) == \
        ["xvcn1", "xvcp1", "xvtn1", "xvtp1"]
    assert ";" not in ring
    assert folded(circuits)["vco_buffer.spice"] == circuits["vco_buffer.spice"]


def test_step_variance_of_rotated_patterns():
    # one unit moves step 0 up and step 1 down by a degree
    change = [1.0, -1.0, 0, 0, 0, 0, 0, 0]
    assert step_variance(change, units=1, positions=8) == pytest.approx(2.0)
    assert step_variance(change, units=4, positions=4) == pytest.approx(4.0)


def test_ngspice_trouble_finds_the_lines_that_void_a_run():
    log = "Circuit: x\nError: no such vector v(out9)\ndoTask: Timestep too small\nNo. of Data Rows : 10\n"
    assert ngspice_trouble(log) == ["Error: no such vector v(out9)", "doTask: Timestep too small"]
    assert ngspice_trouble("Circuit: x\nNo. of Data Rows : 10\n") == []


def test_table_prints_each_point_with_its_frequency():
    groups = [g for g in GROUPS if g.name in ("tail", "buffer")]
    table = {("cold", 1): {"tail": 0.3, "buffer": 0.4}, ("slow", 0): {"tail": 0.05, "buffer": 0.12}}
    nominal = {("cold", 1): SimpleNamespace(frequency_hz=1.0937e9, step_error_deg=0.098),
               ("slow", 0): SimpleNamespace(frequency_hz=0.9218e9, step_error_deg=0.016)}
    rows = print_table(table, nominal, "test", groups).splitlines()
    assert rows[2] == "| Point | frequency, GHz | tail | buffer | total | nominal worst step error |"
    assert rows[4] == "| cold, RANGE 1 | 1.0937 | 0.300 | 0.400 | 0.500 | 0.098 |"
    assert rows[5] == "| slow, RANGE 0 | 0.9218 | 0.050 | 0.120 | 0.130 | 0.016 |"


def test_table_without_a_group_term_fails():
    groups = [g for g in GROUPS if g.name in ("tail", "buffer")]
    nominal = {("cold", 1): SimpleNamespace(frequency_hz=1.0937e9, step_error_deg=0.098)}
    with pytest.raises(KeyError):
        print_table({("cold", 1): {"tail": 0.3}}, nominal, "test", groups)

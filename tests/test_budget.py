"""Netlist edits and bookkeeping of the phase budget."""

import math

import pytest

from octavco.budget import GROUPS, Part, first_unit, folded, offset_circuits, offset_device, step_variance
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
    assert units == {"switching pair": 4, "coupling pair": 4, "tail": 5, "VTUNE varactor, gate group 0": 7,
                     "VTUNE varactor, gate group 1": 5, "VTUNE varactor, gate group 2": 4,
                     "VTUNE varactor, gate group 3": 4, "VCOMP varactor": 20, "bank switch": 1, "MIM": 2, "buffer": 6}


def test_only_core_a_uses_the_offset_core():
    circuits = read_circuits(ROOT / "circuits")
    group = GROUPS[0]
    edited, _ = offset_circuits(circuits, group, group.runs[0], 1)
    users = [line.split()[0] for line in edited["vco_ring.spice"].splitlines() if line.startswith("x") and line.endswith("vco_core_offset")]
    assert users == ["xa"]


def test_folding_keeps_the_offset_varactor_unit_apart():
    circuits = read_circuits(ROOT / "circuits")
    group = next(g for g in GROUPS if g.name == "VTUNE varactor, gate group 1")
    for parts in group.runs:
        edited, units = offset_circuits(circuits, group, parts, 10)
        ring = folded(edited)["vco_ring.spice"]
        offset_core = ring[ring.index(".subckt vco_core_offset"):]
        units_a = [line for line in offset_core.splitlines() if line.startswith("xvtp")]
        assert units == 5
        assert units_a[0].startswith("xvtp1 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1 m=7")
        assert units_a[1].startswith("xvtp8 ") and "m=" not in units_a[1]
        assert units_a[1] != "xvtp8 VTW gt1p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1"
        assert units_a[2].startswith("xvtp9 VTW gt1p ") and units_a[2].endswith(" m=4")
        assert units_a[3].endswith(" m=4") and units_a[4].endswith(" m=4")
        assert len(units_a) == 5


def test_a_unit_prefix_names_one_unit_and_counts_its_gate_group():
    lines = ["xvtp1 VTW gt0p VTW VTW pmos", "xvtp2 VTW gt0p VTW VTW pmos", "xvtp3 VTW gt1p VTW VTW pmos",
             "xvtp13 VTW gt1p VTW VTW pmos"]
    assert first_unit(lines, 0, len(lines), "xvtp1") == (0, 2)
    assert first_unit(lines, 0, len(lines), "xvtp13") == (3, 2)
    with pytest.raises(ValueError):
        first_unit(lines, 0, len(lines), "xvtp4")


def test_folding_leaves_every_other_device_alone():
    circuits = read_circuits(ROOT / "circuits")
    ring = folded(circuits)["vco_ring.spice"]
    devices = [line.split()[0] for line in ring.splitlines() if line and line[0] in "xXvV"]
    original = [line.split()[0] for line in circuits["vco_ring.spice"].splitlines() if line and line[0] in "xXvV"]
    assert [name for name in original if not name.startswith(("xvt", "xvc"))] == \
        [name for name in devices if not name.startswith(("xvt", "xvc"))]
    assert sorted(name for name in devices if name.startswith(("xvt", "xvc"))) == \
        ["xvcn1", "xvcp1", "xvtn1", "xvtn13", "xvtn17", "xvtn8", "xvtp1", "xvtp13", "xvtp17", "xvtp8"]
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

"""Tests of the merging of Magic's fingers into the schematic's units."""

import pytest

from layout.merge_fingers import MergeError, merge, parallel_units, separate_units

SCHEMATIC = """* two units and a tail
.subckt half P N TAIL VSS
xm1a P N TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm1b P N TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2
xc P s cap_cmim w=10u l=10u
.ends half
.subckt top P N VSS
xh P N t VSS half
xt t N VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
.ends top
"""

FINGERS = """* top, extracted by Magic
.subckt top P N VSS
X0 P N t VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X1 t N P VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.4u w=2u l=0.13u pre_layout=0
X2 P N t VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X3 t N P VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.4u w=2u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X5 t N VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.5u pre_layout=0
X6 P xh_s cap_cmim l=10u w=10u
C0 P VSS 1.5e-15
.ends top
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_lv" in line}


def test_fingers_become_the_schematic_units():
    text, notes = merge(FINGERS, SCHEMATIC, "top")
    found = devices(text)
    assert notes == []
    assert sorted(found) == ["Xxh_xm1a", "Xxh_xm1b", "Xxt"]
    unit = found["Xxh_xm1a"]
    assert unit[1:5] == ["p", "n", "t", "vss"]
    assert "w=4u" in unit and "ng=2" in unit and "pre_layout=0" in unit
    # four fingers put 2.0p on P and 1.6p on t, shared by two units
    assert "ad=1e-12" in unit and "as=8e-13" in unit


def test_dummy_dropped_and_capacitors_kept():
    text, _ = merge(FINGERS, SCHEMATIC, "top")
    assert "X4 " not in text
    assert "X6 P xh_s cap_cmim" in text
    assert "C0 P VSS 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt top")
    assert text.rstrip().endswith(".ends top")


def test_miswired_finger_left_as_drawn():
    wrong = FINGERS.replace("X3 t N P VSS", "X3 t N VSS VSS")
    text, notes = merge(wrong, SCHEMATIC, "top")
    found = devices(text)
    assert "X3" in found and "X0" in found and "Xxh_xm1a" not in found
    assert any("xh_xm1a" in note for note in notes)


def test_missing_subcircuit_line_fails():
    with pytest.raises(MergeError):
        merge("X0 a b c d sg13_lv_nmos w=1u l=0.13u\n", SCHEMATIC, "top")


VARACTOR_SCHEMATIC = """* a varactor pair, one side on the kit's RF card
.subckt top W GP GN
xvp1 W GP W W sg13_lv_pmos w=4u l=0.22u ng=2 rfmode=1
xvp2 W GP W W sg13_lv_pmos w=4u l=0.22u ng=2 rfmode=1
xvn1 W GN W W sg13_lv_pmos w=4u l=0.22u ng=2
.ends top
"""

VARACTOR_FINGERS = """* top, extracted by Magic
.subckt top W GP GN
X0 W GP W W sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.22u
X1 W GP W W sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.22u
X2 W GP W W sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.22u
X3 W GP W W sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.22u
X4 W GN W W sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.22u
X5 W GN W W sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.22u
.ends top
"""


def test_unit_keeps_its_rfmode():
    text, notes = merge(VARACTOR_FINGERS, VARACTOR_SCHEMATIC, "top")
    found = devices(text)
    assert notes == []
    assert sorted(found) == ["Xxvn1", "Xxvp1", "Xxvp2"]
    for name in ("Xxvp1", "Xxvp2"):
        assert found[name][1:6] == ["w", "gp", "w", "w", "sg13_lv_pmos"]
        assert "w=4u" in found[name] and "ng=2" in found[name]
        assert [word for word in found[name] if word.startswith("rfmode")] == ["rfmode=1"]


def test_unit_without_rfmode_gains_none():
    text, _ = merge(VARACTOR_FINGERS, VARACTOR_SCHEMATIC, "top")
    found = devices(text)
    assert "w=4u" in found["Xxvn1"]
    assert not any(word.startswith("rfmode") for word in found["Xxvn1"])
    plain, _ = merge(FINGERS, SCHEMATIC, "top")
    assert "rfmode" not in plain


def test_schematic_parameter_replaces_magic_one():
    drawn = VARACTOR_FINGERS.replace("l=0.22u\n", "l=0.22u rfmode=0\n")
    text, notes = merge(drawn, VARACTOR_SCHEMATIC, "top")
    found = devices(text)
    assert notes == []
    assert [word for word in found["Xxvp1"] if word.startswith("rfmode")] == ["rfmode=1"]
    assert [word for word in found["Xxvn1"] if word.startswith("rfmode")] == ["rfmode=0"]


def test_parallel_units_fold_only_identical_nqs_units():
    text = "\n".join([
        "* ring",
        "Xa_v1 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1",
        "Xa_v2 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1",
        "Xa_v3 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1",
        "Xa_v4 vtw a_gtn vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1",
        "Xa_v5 vtw a_gtn vtw vtw sg13_lv_pmos w=80u l=0.22u ng=16 rfmode=1",
        "Xa_m1 ap an a_sp vss sg13_lv_nmos w=20u l=0.13u ng=10",
        "Xa_m2 ap an a_sp vss sg13_lv_nmos w=20u l=0.13u ng=10",
        "Xa_v6 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1 m=2",
        "Xa_v7 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1 m=2",
    ])
    given = text.splitlines()
    assert parallel_units(text).splitlines() == [given[0], given[1] + " m=3", *given[4:]]


def test_parallel_units_need_consecutive_numbers():
    text = "\n".join([
        "Xa_v1 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1",
        "Xa_v3 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1",
        "Xb_v4 vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1",
    ])
    assert parallel_units(text) == text + "\n"


def test_separate_units_undo_parallel_units():
    units = [f"Xa_xvtp{k} vtw a_gtp vtw vtw sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1" for k in range(1, 21)]
    text = "\n".join(["* ring", *units, "Xa_m1 ap an a_sp vss sg13_lv_nmos w=20u l=0.13u ng=10 m=2", ""])
    folded = parallel_units(text)
    assert folded.splitlines()[1] == units[0] + " m=20"
    assert len(folded.splitlines()) == 3
    assert separate_units(folded) == text

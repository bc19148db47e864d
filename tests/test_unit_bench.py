from octavco.unit_bench import deck_text


def test_deck_takes_header_cells_and_signoff_parameters():
    text = deck_text("phase", "/run/header.spice", "/run/cells_units.spice",
                     {"SIGNOFF_RANGE_BIT": "1", "SIGNOFF_VDD": "1.08"})
    lines = text.splitlines()
    assert lines[0].startswith("Phase")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells_units.spice"]
    assert any(line.endswith("circuits/octavco.spice") and line.startswith(".include /") for line in lines)
    assert lines[-2:] == [".param range_bit=1", ".end"]
    assert sum(line == ".end" for line in lines) == 1


def test_deck_without_signoff_parameters_keeps_its_own():
    lines = deck_text("phase", "h.spice", "c.spice", {}).splitlines()
    assert lines[-2:] == [".endc", ".end"]
    assert [line for line in lines if "range_bit=" in line] == [".param range_bit=0 band_bit=1 vtune=0.6 vcomp=0"]

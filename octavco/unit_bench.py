"""A deck bench with mismatch, run on the extraction with each varactor unit as an instance of its own."""

# The sign-off netlist writes each varactor's 20 units as one instance with m=20, which is the same
# circuit without mismatch. The kit draws a length error once an instance, whatever its m, so a
# mismatch sample needs the units written out again, each with a draw of its own.

import os
import re
import sys
from pathlib import Path

from layout.merge_fingers import separate_units
from octavco import bench
from octavco.decks import signoff_environment
from octavco.measure import MeasureError
from octavco.tuning import simulate

ROOT = Path(__file__).resolve().parent.parent


def deck_text(name, header, netlist, environment):
    """benches/NAME.sp on the given header and cells, its includes from the project and its
    parameters set from SIGNOFF_<NAME> where signoff gives them, as signoff writes a deck."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body, names = [], []
    for line in lines[1:]:
        included = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if included:
            body.append(f".include {ROOT / included.group(1)}")
            continue
        if line.lower().startswith(".param"):
            names += [word.split("=")[0].lower() for word in line.split()[1:] if "=" in word]
        if line.lower().startswith(".end") and not line.lower().startswith(".endc"):
            break
        body.append(line)
    given = [f".param {key}={environment[f'SIGNOFF_{key.upper()}']}" for key in names
             if f"SIGNOFF_{key.upper()}" in environment]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *given, ".end"]) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or not (ROOT / "benches" / f"{arguments[0]}.sp").is_file():
        print("usage: python3 -m octavco.unit_bench BENCH, with benches/BENCH.sp", file=sys.stderr)
        return 2
    name = arguments[0]
    given = signoff_environment("octavco.unit_bench", "DIR", "VDD", "HEADER", "NETLIST")
    if given is None:
        return 2
    folder, vdd, header, netlist = given
    folder = Path(folder)

    cells = folder / "cells_units.spice"
    cells.write_text(separate_units(Path(netlist).read_text()))
    try:
        simulate(folder, [(name, deck_text(name, header, cells, os.environ))])
    except MeasureError as error:
        print(f"octavco.unit_bench: {error}", file=sys.stderr)
        return 2
    return bench.main([name, "--folder", str(folder), "--vdd", vdd])


if __name__ == "__main__":
    sys.exit(main())

"""Phase error budget: step sigma from one-at-a-time mismatch offsets of each device group."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from layout.merge_fingers import logical_lines, parallel_units
from octavco.decks import ROOT, bench_deck, locked_corners, read_circuits, run_all
from octavco.measure import MeasureError, load_record, measure_phases, select_outputs

# kit mismatch model, one sigma (sg13g2_moslv_mismatch.lib, capacitors_mod_mismatch.lib)
THRESHOLD_MV_UM = {"nmos": 3.9, "pmos": 2.2}
MOBILITY_UM = {"nmos": 0.005, "pmos": 0.0033}
LENGTH_SIGMA = 2e-9
WIDTH_SIGMA = 4e-9
MIM_AREA_UM = 0.01

PHASES = 8
TITLE = "Phase budget: spacing of the eight outputs with one device offset"


@dataclass(frozen=True)
class Part:
    prefix: str
    kind: str        # current, varactor or mim
    mode: str        # threshold, geometry or both


@dataclass(frozen=True)
class Group:
    name: str
    cell: str        # vco_core, vco_ring or vco_buffer
    positions: int   # 8 where each tank side or output has its own, 4 where each core has one
    runs: tuple      # each run is a tuple of parts offset together
    sigmas: float    # offset applied, in sigmas


# The threshold and geometry runs of the large groups are kept apart, so
# that they add in squares. The small groups take all their parts in one
# run, which adds them linearly and so over-states the term a little.
# Offsets go in at 3 or 10 sigmas and the step changes are scaled back, so
# that a varactor's or a MIM's change stands clear of the simulator's noise.
GROUPS = (
    Group("switching pair", "vco_core", 8,
          ((Part("xm1", "current", "threshold"),), (Part("xm1", "current", "geometry"),)), 3),
    Group("coupling pair", "vco_core", 8,
          ((Part("xm3", "current", "threshold"),), (Part("xm3", "current", "geometry"),)), 3),
    Group("tail", "vco_ring", 4,
          ((Part("xta", "current", "threshold"),), (Part("xta", "current", "geometry"),)), 3),
    *(Group(f"VTUNE varactor, gate group {group}", "vco_core", 8,
            ((Part(first, "varactor", "threshold"),), (Part(first, "varactor", "geometry"),)), 10)
      for group, first in enumerate(("xvtp1", "xvtp8", "xvtp13", "xvtp17"))),
    Group("VCOMP varactor", "vco_core", 8, ((Part("xvcp", "varactor", "both"),),), 10),
    Group("bank switch", "vco_core", 4, ((Part("xsr", "current", "both"), Part("xsb", "current", "both")),), 3),
    Group("MIM", "vco_core", 8, ((Part("xctp", "mim", "both"), Part("xccp", "mim", "both"),
                                  Part("xcrp", "mim", "both"), Part("xcbp", "mim", "both")),), 10),
    Group("buffer", "vco_buffer", 8, ((Part("xmn", "current", "threshold"),), (Part("xmn", "current", "geometry"),),
                                      (Part("xmp", "current", "threshold"),), (Part("xmp", "current", "geometry"),)), 3),
)

SUFFIX = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    number = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(number.group(1)) * SUFFIX[number.group(2).lower()[:1]]


def sizes(tokens):
    return {key.lower(): value(text) for key, text in
            (token.split("=", 1) for token in tokens if "=" in token)}


def replace_size(line, key, number):
    return re.sub(rf"\b{key}=\S+", f"{key}={number * 1e6:.9g}u", line, count=1)


def offset_device(line, part, sigmas):
    """The instance line of one device with its offset, plus any source that the offset needs."""
    code, _, comment = line.partition(";")
    tokens = code.split()
    name, model = tokens[0], tokens[5] if part.kind != "mim" else tokens[3]
    size = sizes(tokens)
    width, length = size["w"], size["l"]
    extra = []

    if part.kind == "mim":
        relative = sigmas * MIM_AREA_UM / math.sqrt(width * length * 1e12)
        scale = math.sqrt(1 + relative)
        code = replace_size(replace_size(code, "w", width * scale), "l", length * scale)
        return [f"{code.rstrip()}   ; {comment.strip()}".rstrip(" ;"), *extra]

    kind = "pmos" if "pmos" in model else "nmos"
    area_um = width * length * 1e12

    # threshold, as a source in series with the gate
    if part.mode in ("threshold", "both"):
        shift = sigmas * THRESHOLD_MV_UM[kind] * 1e-3 / math.sqrt(area_um)
        gate = tokens[2]
        inner = f"{name}_vt"
        tokens[2] = inner
        code = " ".join(tokens)
        extra.append(f"v{name}_vt {inner} {gate} dc {-shift if kind == 'nmos' else shift:.6g}")

    # Length, width and mobility move together toward less current, each
    # scaled so that their joint shift is one sigma in that direction. A
    # varactor takes more area instead, and its mobility does not matter.
    if part.mode in ("geometry", "both"):
        if part.kind == "varactor":
            terms = (LENGTH_SIGMA / length, WIDTH_SIGMA / width)
            joint = math.hypot(*terms) / sum(terms)
            code = replace_size(code, "l", length + sigmas * joint * LENGTH_SIGMA)
            code = replace_size(code, "w", width + sigmas * joint * WIDTH_SIGMA)
        else:
            mobility = MOBILITY_UM[kind] / math.sqrt(area_um)
            terms = (LENGTH_SIGMA / length, WIDTH_SIGMA / width, mobility)
            joint = math.sqrt(sum(t * t for t in terms)) / sum(terms)
            code = replace_size(code, "l", length + sigmas * joint * LENGTH_SIGMA)
            code = replace_size(code, "w", width * (1 - sigmas * joint * mobility) - sigmas * joint * WIDTH_SIGMA)
    return [f"{code.rstrip()}   ; {comment.strip()}".rstrip(" ;"), *extra]


def subcircuit_span(lines, cell):
    start = next(i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.IGNORECASE))
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends", lines[i], re.IGNORECASE))
    return start, end


def first_unit(lines, start, end, prefix):
    """Index of the first instance of a group in a span, and how many units share its first two nodes.

    A prefix that ends in a digit names one unit, such as xvtp8 and not xvtp80, and
    the units counted with it are those of its family (xvtp) on the same two nodes,
    so each gate group of a varactor counts its own units."""
    name = re.compile(re.escape(prefix) + (r"(?!\d)" if prefix[-1].isdigit() else ""), re.IGNORECASE)
    found = [i for i in range(start, end) if name.match(lines[i])]
    if not found:
        raise ValueError(f"no instance starting with {prefix} in the netlist")
    family = prefix.rstrip("0123456789").lower()
    nodes = lines[found[0]].split()[1:3]
    units = sum(1 for i in range(start, end)
                if lines[i].lower().startswith(family) and lines[i].split()[1:3] == nodes)
    return found[0], units


def offset_circuits(circuits, group, run, sigmas):
    """Copies of the circuit texts with one unit of each part offset, and the units of the first part."""
    circuits = dict(circuits)
    file = {"vco_core": "vco_ring.spice", "vco_ring": "vco_ring.spice", "vco_buffer": "vco_buffer.spice"}[group.cell]
    lines = circuits[file].splitlines()
    start, end = subcircuit_span(lines, group.cell)

    # Core and buffer edits go into a renamed copy of the cell, which only
    # core A or buffer 1 uses, since every core and buffer shares one subcircuit.
    if group.cell in ("vco_core", "vco_buffer"):
        copy = lines[start:end + 1]
        copy[0] = re.sub(rf"\b{group.cell}\b", f"{group.cell}_offset", copy[0], count=1)
        copy[-1] = f".ends {group.cell}_offset"
        lines = lines + [""] + copy
        start, end = len(lines) - len(copy), len(lines) - 1

    units = None
    for part in run:
        index, count = first_unit(lines, start, end, part.prefix)
        units = units or count
        edited = offset_device(lines[index], part, sigmas)
        lines[index:index + 1] = edited
        end += len(edited) - 1
    circuits[file] = "\n".join(lines) + "\n"

    if group.cell == "vco_core":
        circuits[file] = re.sub(r"^(xa\s.*)\bvco_core\s*$", r"\1vco_core_offset", circuits[file],
                                count=1, flags=re.MULTILINE | re.IGNORECASE)
    if group.cell == "vco_buffer":
        circuits["octavco.spice"] = re.sub(r"^(xbuf1\s.*)\bvco_buffer\s*$", r"\1vco_buffer_offset",
                                           circuits["octavco.spice"], count=1, flags=re.MULTILINE | re.IGNORECASE)
    return circuits, units


def folded(circuits):
    """The circuits with each run of identical NQS varactor units in vco_ring.spice as one instance with m=N.

    No run of the budget draws statistical mismatch, so this is the same circuit
    with a twentieth of the NQS nodes. An offset unit differs from its neighbours
    in its gate net or its size, so it stays an instance of its own."""
    ring = "\n".join(logical_lines(circuits["vco_ring.spice"]))
    return dict(circuits) | {"vco_ring.spice": parallel_units(ring)}


def steps(folder, vdd):
    time, signals = load_record(folder / "phase_record")
    result = measure_phases(time, select_outputs(signals), vdd)
    if not result.rail_to_rail:
        raise MeasureError(f"{folder}: an output does not switch rail to rail")
    return result


def run_name(group, index):
    return f"{re.sub(r'[^a-z0-9]+', '_', group.name.lower())}_{index}"


def plan(circuits, corners, ranges, out, groups=GROUPS, tail_units=None):
    """Every deck of the budget as (folder, deck), with the bookkeeping that reads them back."""
    jobs, entries = [], []
    for corner in corners:
        for range_bit in ranges:
            condition = out / f"{corner.name}_range{range_bit}"
            params = {"range_bit": range_bit, "band_bit": 1, "vtune": 0.6}
            jobs.append((condition / "nominal", bench_deck("phase.sp", folded(circuits), f"{TITLE}, nominal", corner,
                                                           params)))
            for group in groups:
                for index, parts in enumerate(group.runs):
                    edited, units = offset_circuits(circuits, group, parts, group.sigmas)
                    if group.name == "tail" and tail_units:
                        units = tail_units[range_bit]
                    folder = condition / run_name(group, index)
                    title = f"{TITLE}, {group.name} run {index}"
                    jobs.append((folder, bench_deck("phase.sp", folded(edited), title, corner, params)))
                    entries.append((corner, range_bit, group, index, units, folder))
    return jobs, entries


def step_variance(change, units, positions):
    """Variance of one step when every unit of the group varies as the one offset did.

    Each unit at each of the group's positions moves the steps by the same
    pattern rotated, so a step's variance is the units a position times the
    share of positions times the pattern's sum of squares.
    """
    return units * positions / PHASES * sum(c * c for c in change)


def budget(entries, out):
    """{(corner, range): {group: sigma in degrees}} and the nominal steps."""
    table, nominal = {}, {}
    for corner, range_bit, group, index, units, folder in entries:
        key = (corner.name, range_bit)
        if key not in nominal:
            nominal[key] = steps(out / f"{corner.name}_range{range_bit}" / "nominal", corner.vdd)
        shifted = steps(folder, corner.vdd)
        change = [(a - b) / group.sigmas for a, b in zip(shifted.steps_deg, nominal[key].steps_deg)]

        variance = step_variance(change, units, group.positions)
        table.setdefault(key, {}).setdefault(group.name, 0.0)
        table[key][group.name] += variance
    return {key: {name: math.sqrt(v) for name, v in groups.items()} for key, groups in table.items()}, nominal


def print_table(table, nominal, source, groups=GROUPS):
    keys = sorted(table)
    heads = [f"{corner}, RANGE {range_bit}" for corner, range_bit in keys]
    lines = [f"Step sigma in degrees, schematic, {source}", "",
             "| Group | " + " | ".join(heads) + " |", "|---|" + "---|" * len(keys)]
    for group in groups:
        lines.append(f"| {group.name} | " + " | ".join(f"{table[k][group.name]:.3f}" for k in keys) + " |")
    totals = [math.sqrt(sum(v * v for v in table[k].values())) for k in keys]
    lines.append("| total | " + " | ".join(f"{t:.3f}" for t in totals) + " |")
    lines.append("| nominal worst step error | " + " | ".join(f"{nominal[k].step_error_deg:.3f}" for k in keys) + " |")
    lines.append("| frequency, GHz | " + " | ".join(f"{nominal[k].frequency_hz / 1e9:.4f}" for k in keys) + " |")
    return "\n".join(lines) + "\n"


def spread(folder, reference, vdd):
    """Step sigma and worst step error of the mismatch samples under a signoff sim folder, each step less the nominal."""
    errors, worst, count = [], 0.0, 0
    for sample in sorted(Path(folder).glob("*_sample_*")):
        result = steps(sample, vdd)
        errors += [a - b for a, b in zip(result.steps_deg, reference.steps_deg)]
        worst = max(worst, result.step_error_deg)
        count += 1
    if not count:
        raise MeasureError(f"{folder}: no sample records")
    return math.sqrt(sum(e * e for e in errors) / len(errors)), worst, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octavco.budget")
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits", help="folder of the design's circuits")
    parser.add_argument("--corner", nargs="+", default=["slow", "cold"])
    parser.add_argument("--range", nargs="+", type=int, default=[0, 1], dest="ranges")
    parser.add_argument("--out", type=Path, default=ROOT / "build/budget")
    parser.add_argument("--spread", nargs="+", default=[], metavar="CORNER:RANGE:FOLDER",
                        help="signoff sim sample folders to set beside the budget")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--tail-units", nargs=2, type=int, metavar=("RANGE0", "RANGE1"),
                        help="tail units that run at BAND 1 in each range (default: those on the tail node itself)")
    parser.add_argument("--groups", nargs="+", help="only these groups, by the first word of their name")
    arguments = parser.parse_args(argv)
    groups = [g for g in GROUPS if not arguments.groups or g.name.split()[0].lower() in
              [name.lower() for name in arguments.groups]]

    corners = [locked_corners()[name] for name in arguments.corner]
    circuits = read_circuits(arguments.circuits)
    out = arguments.out
    jobs, entries = plan(circuits, corners, arguments.ranges, out, groups, arguments.tail_units)

    results = run_all(jobs, arguments.jobs)
    failed = {folder: error for folder, error in results.items() if isinstance(error, Exception)}
    for folder, error in failed.items():
        print(f"octavco.budget: {error}", file=sys.stderr)
    if failed:
        return 2

    try:
        table, nominal = budget(entries, out)
    except MeasureError as error:
        print(f"octavco.budget: {error}", file=sys.stderr)
        return 2
    command = "python3 -m octavco.budget " + " ".join(argv if argv is not None else sys.argv[1:])
    text = print_table(table, nominal, f"{arguments.circuits}, `{command.strip()}`", groups)

    if arguments.spread:
        rows = ["", "| Point | samples | sigma from samples | budget total | worst step error |", "|---|---|---|---|---|"]
        for entry in arguments.spread:
            name, range_bit, folder = entry.split(":", 2)
            corner = locked_corners()[name]
            key = (name, int(range_bit))
            try:
                sigma, worst, count = spread(folder, nominal[key], corner.vdd)
            except MeasureError as error:
                print(f"octavco.budget: {error}", file=sys.stderr)
                return 2
            total = math.sqrt(sum(v * v for v in table[key].values()))
            rows.append(f"| {name}, RANGE {range_bit} | {count} | {sigma:.3f} | {total:.3f} | {worst:.3f} |")
        text += "\n".join(rows) + "\n"

    print(text)
    out.mkdir(parents=True, exist_ok=True)
    (out / "budget.md").write_text(text)
    (out / "budget.json").write_text(json.dumps(
        {f"{c}_range{r}": groups for (c, r), groups in table.items()}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

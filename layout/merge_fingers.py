"""Merge Magic's per-finger MOS devices back into the schematic's units."""

import argparse
import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps", "ng")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip())
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def read_subcircuits(text):
    """{name: (ports, [(instance, nets, model, parameters)])} of a schematic."""
    circuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = (words[2:], [])
            circuits[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0].lower(), plain[:-1], plain[-1].lower(), parameters(words[1:])))
    return circuits


def schematic_units(text, top):
    """Flatten the schematic into [(name, model, d, g, s, b, w, l, ng, own)] with Magic's net names,
    where own holds the unit's parameters other than geometry, such as rfmode."""
    circuits = read_subcircuits(text)
    units = []

    def walk(name, mapping, prefix):
        ports, instances = circuits[name]
        for instance, nets, model, values in instances:
            local = [mapping.get(net.lower(), prefix + net.lower()) for net in nets]
            if model in circuits:
                inner_ports = [port.lower() for port in circuits[model][0]]
                walk(model, dict(zip(inner_ports, local)), prefix + instance + "_")
            elif model in MOS_MODELS:
                d, g, s, b = local
                own = {key: value for key, value in values.items() if key not in GEOMETRY}
                units.append((prefix + instance, model, d, g, s, b, number(values["w"].rstrip("u")) * 1e-6,
                              number(values["l"].rstrip("u")) * 1e-6, int(values.get("ng", 1)), own))

    ports = [port.lower() for port in circuits[top][0]]
    walk(top, {port: port for port in ports}, "")
    return units


def group_key(model, d, g, s, b, length):
    return (model, frozenset((d, s)), g, b, round(length * 1e9))


def merge(extracted_text, schematic_text, top):
    units = schematic_units(schematic_text, top)
    wanted = defaultdict(list)
    for unit in units:
        name, model, d, g, s, b, width, length, ng, own = unit
        wanted[group_key(model, d, g, s, b, length)].append(unit)

    fingers = defaultdict(list)
    kept = []
    header = None
    for line in logical_lines(extracted_text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            header = line
            continue
        if words and words[0].lower() == ".ends":
            continue
        if len(words) > 5 and words[0].upper().startswith("X") and words[5].lower() in MOS_MODELS:
            d, g, s, b = (word.lower() for word in words[1:5])
            given = parameters(words[6:])
            values = {key: number(value) for key, value in given.items() if key in GEOMETRY}
            values["extra"] = tuple(sorted((key, value) for key, value in given.items() if key not in GEOMETRY))
            # a dummy has every terminal on one net and does nothing
            if d == g == s:
                continue
            fingers[group_key(words[5].lower(), d, g, s, b, values["l"])].append((d, s, values, line))
        elif line.strip():
            kept.append(line)
    if header is None:
        raise MergeError("the extracted netlist has no .subckt line")

    merged = []
    notes = []
    for key, group in sorted(fingers.items(), key=lambda item: sorted(item[0][1]) + [item[0][2]]):
        targets = wanted.pop(key, [])
        problem = check_group(group, targets, key)
        if problem:
            # LVS judges the wiring; the fingers stay as Magic drew them
            notes.append(problem)
            merged.extend(line for _, _, _, line in group)
            continue
        merged.extend(merged_units(group, targets))
    for group in wanted.values():
        notes.append(f"{group[0][0]}: no drawn fingers")

    lines = [f"* {top}, Magic's extraction with each unit's fingers merged", header]
    return "\n".join(lines + merged + kept + [f".ends {top}", ""]), notes


def check_group(group, targets, key):
    if not targets:
        return f"fingers between {sorted(key[1])} with gate {key[2]} have no schematic unit"
    drawn = sum(values["w"] for _, _, values, _ in group)
    planned = sum(unit[6] for unit in targets)
    if abs(drawn - planned) > 1e-3 * planned:
        return f"{targets[0][0]}: drawn width {drawn * 1e6:.3f}u, schematic {planned * 1e6:.3f}u"
    if len(group) != sum(unit[8] for unit in targets):
        return f"{targets[0][0]}: {len(group)} fingers drawn, {sum(unit[8] for unit in targets)} in the schematic"
    if len({values["extra"] for _, _, values, _ in group}) != 1:
        return f"{targets[0][0]}: fingers differ in their other parameters"
    return None


def merged_units(group, targets):
    drawn = dict(group[0][2]["extra"])

    # junction areas and perimeters follow the net they sit on
    junction = defaultdict(float)
    for finger_d, finger_s, values, _ in group:
        junction[(finger_d, "a")] += values.get("ad", 0.0)
        junction[(finger_d, "p")] += values.get("pd", 0.0)
        junction[(finger_s, "a")] += values.get("as", 0.0)
        junction[(finger_s, "p")] += values.get("ps", 0.0)
    lines = []
    for name, model, d, g, s, b, width, length, ng, own in targets:
        # Magic writes no rfmode, so the unit's own parameters come from the schematic
        carried = {key: value for key, value in drawn.items() if key not in own}
        carried.update(own)
        extra = " ".join(f"{key}={value}" for key, value in carried.items())
        count = len(targets) * (2 if d == s else 1)
        share = {part: junction[(net, kind)] / count for part, net, kind in
                 (("ad", d, "a"), ("pd", d, "p"), ("as", s, "a"), ("ps", s, "p"))}
        lines.append(f"X{name} {d} {g} {s} {b} {model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u ng={ng} "
                     f"ad={share['ad']:.6g} pd={share['pd']:.6g} as={share['as']:.6g} ps={share['ps']:.6g} {extra}".rstrip())
    return lines


def numbered(name):
    """(stem, number) of an instance name that ends in digits, else None."""
    found = re.fullmatch(r"(.*?)(\d+)", name)
    return (found[1], int(found[2])) if found else None


def nqs_unit(words):
    """The nets and parameters of a kit MOS instance with rfmode=1 and no m=, else None."""
    if (len(words) > 5 and words[0][0] in "xX" and words[5].lower() in KIT_MOS and "rfmode=1" in words[6:]
            and numbered(words[0]) and not any(word.lower().startswith("m=") for word in words[6:])):
        return tuple(word.lower() for word in words[1:])
    return None


def parallel_units(text):
    """The netlist with each run of NQS kit MOS instances that differ only in their consecutive numbers
    (a varactor's units) written as the first of them with m=N.

    The kit's MOS cell hands m to its device as a multiplier, so without mismatch this is the same
    circuit with an Nth of the NQS nodes (an .ac of 20 varactor units against one with m=20 gives the
    same C and Q). With mismatch it is not, since the kit draws a length error once an instance,
    whatever its m. separate_units writes the units out again."""
    lines, run, key = [], [], None

    def flush():
        if run:
            lines.append(run[0] if len(run) == 1 else f"{run[0]} m={len(run)}")

    for line in text.splitlines():
        words = line.split()
        same = nqs_unit(words)
        if same is not None and same == key:
            stem, first = numbered(run[0].split()[0])
            if numbered(words[0]) == (stem, first + len(run)):
                run.append(line)
                continue
        flush()
        run, key = ([line], same) if same is not None else ([], None)
        if same is None:
            lines.append(line)
    flush()
    return "\n".join(lines) + "\n"


def separate_units(text):
    """parallel_units undone: each NQS kit MOS instance with m=N as N instances numbered on from its own."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        counts = [word for word in words[6:] if word.lower().startswith("m=")]
        if (len(words) > 5 and words[0][0] in "xX" and words[5].lower() in KIT_MOS and "rfmode=1" in words[6:]
                and len(counts) == 1 and numbered(words[0])):
            stem, first = numbered(words[0])
            rest = [word for word in words[1:] if not word.lower().startswith("m=")]
            lines += [" ".join([f"{stem}{first + k}", *rest]) for k in range(int(number(counts[0][2:])))]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--top", default="vco_ring")
    parser.add_argument("--parallel", help="also write the netlist with each varactor's units as one instance with m=N")
    arguments = parser.parse_args(argv)
    with open(arguments.extracted) as handle:
        extracted = handle.read()
    with open(arguments.schematic) as handle:
        schematic = handle.read()
    try:
        text, notes = merge(extracted, schematic, arguments.top)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"merge_fingers: left as drawn: {note}", file=sys.stderr)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    if arguments.parallel:
        with open(arguments.parallel, "w") as handle:
            handle.write(parallel_units(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())

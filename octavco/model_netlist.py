"""The circuit files as the model bench reads them: the inductor, the varactor gate networks, and the ring
written out flat for the decks."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from layout.merge_fingers import logical_lines, parallel_units
from octavco.measure import MeasureError


ROOT = Path(__file__).resolve().parent.parent


def number(word):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", word.lower())
    if not found:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(found[1]) * scales.get(found[2] or "", 1.0)


def subcircuit(text, name):
    """The body of one .subckt of a netlist, continuation lines joined and comments after ';' taken off."""
    found = re.search(rf"^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasureError(f"the netlist has no .subckt {name}")
    return "\n".join(logical_lines(found[1]))


def subckt_ports(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"the netlist has no .subckt {name}")
    return [port.lower() for port in found[1].split() if "=" not in port]


def inductor(text=None):
    """Differential inductance and series resistance of circuits/vco_inductor.spice at its defaults."""
    text = (ROOT / "circuits/vco_inductor.spice").read_text() if text is None else text
    found = re.search(r"^\.param\s+lside=(\S+)\s+qdesign=(\S+)\s+fdesign=(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasureError("circuits/vco_inductor.spice has no '.param lside= qdesign= fdesign=' line")
    side, q, frequency = (number(word) for word in found.groups())
    return 2 * side, 2 * 2 * math.pi * frequency * side / q


def winding_capacitance(text=None):
    """The winding capacitance of each side of circuits/vco_inductor.spice, as SPICE numbers."""
    text = (ROOT / "circuits/vco_inductor.spice").read_text() if text is None else text
    sides = {}
    for side in "pn":
        found = re.findall(rf"^c{side}\s+{side}\s+0\s+(\S+)\s*$", subcircuit(text, "vco_inductor"),
                           re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise MeasureError(f"circuits/vco_inductor.spice has {len(found)} 'c{side} {side.upper()} 0 C' lines, not one")
        number(found[0])
        sides[side] = found[0]
    return sides["p"], sides["n"]


def flat_ring(text):
    """vco_ring with each vco_core instance written out in place, its devices named x<core>_<device> and its
    own nets <core>_<net>, as layout/merge_fingers.py names the extraction's."""
    ports = subckt_ports(text, "vco_core")
    core = subcircuit(text, "vco_core")
    lines = []
    for line in subcircuit(text, "vco_ring").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        plain = [word for word in words if "=" not in word]
        if plain[-1].lower() != "vco_core":
            lines.append(line)
            continue
        if len(plain) - 2 != len(ports):
            raise MeasureError(f"{words[0]} has {len(plain) - 2} nets, vco_core has {len(ports)} ports")
        mapping = dict(zip(ports, plain[1:-1]))
        lines += [f"* {words[0]}, written out"] + [instance_line(inner, words[0], mapping) for inner in core.splitlines()
                                                  if inner.split() and not inner.lstrip().startswith("*")]
    return f".subckt vco_ring {' '.join(subckt_ports(text, 'vco_ring'))}\n" + "\n".join(lines) + "\n.ends vco_ring\n"


def instance_line(line, core, mapping):
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise MeasureError(f"vco_core holds {words[0]}, which is not a subcircuit instance, so it cannot be written out")
    plain = [word for word in words[1:] if "=" not in word]
    nets = [net if net == "0" else mapping.get(net.lower(), f"{core}_{net}".lower()) for net in plain[:-1]]
    return " ".join([f"x{core}_{words[0]}".lower(), *nets, plain[-1], *(word for word in words[1:] if "=" in word)])


def simulated_netlist(path, folder):
    """The bench's netlist as its decks address it. A netlist that holds vco_core as a subcircuit, the schematic,
    is written into the run folder with its ring written out flat."""
    text = Path(path).read_text()
    if not re.search(r"^\.subckt\s+vco_core\b", text, re.MULTILINE | re.IGNORECASE):
        return str(path)
    ring = flat_ring(text)
    rest = re.sub(r"^\.subckt\s+(vco_core|vco_ring)\b.*?^\.ends\b[^\n]*\n?", "", text,
                  flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    flat = Path(folder) / "cells_flat.spice"
    flat.write_text(rest + "\n" + ring)
    return str(flat)


def collapsed_netlist(path, folder):
    """parallel_units of the netlist, written into the run folder."""
    collapsed = Path(folder) / "cells_parallel.spice"
    collapsed.write_text(parallel_units(Path(path).read_text()))
    return str(collapsed)


@dataclass(frozen=True)
class GateNetwork:
    """One kind of varactor gate of vco_core, read from the schematic."""
    kind: str            # t for VTUNE, c for VCOMP
    resistance: float    # the rppd chain from the gate net to VSS
    coupling: float      # the MIMs from the tank node to the gate net
    units: int           # varactor units with their gate on the net
    device: str          # a unit's model and parameters, as on its instance line
    gates: int           # gates of this kind in the ring, two a core


GATE_KINDS = {"t": "VTUNE", "c": "VCOMP"}


def gate_network(text=None, kind="t"):
    """The gate network of the VTUNE (kind t) or VCOMP (kind c) varactors, from vco_core and vco_ring in
    circuits/vco_ring.spice.

    Each side of a core has one gate net: its xc<kind><side>* MIMs from the tank node, its xv<kind><side>*
    varactor units and a chain of rppd segments in series from it to VSS. The rppd sheet resistance and
    the MIM density are the kit's typical values, so this part of the estimate does not follow the corner.
    """
    text = (ROOT / "circuits/vco_ring.spice").read_text() if text is None else text
    core = subcircuit(text, "vco_core")
    sides = []
    for side, tank in (("p", "P"), ("n", "N")):
        mims = [(net.lower(), fields) for plate, net, fields in
                re.findall(rf"^xc{kind}{side}\w*\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", core, re.MULTILINE | re.IGNORECASE)
                if plate.upper() == tank]
        nets = {net for net, _ in mims}
        if len(nets) != 1:
            raise MeasureError(f"vco_core has xc{kind}{side}* cap_cmim from {tank} to {len(nets)} gate nets, not one")
        gate = nets.pop()
        units = [((drain, source, bulk), device.strip()) for drain, net, source, bulk, device in
                 re.findall(rf"^xv{kind}{side}\w*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+.*)$", core,
                            re.MULTILINE | re.IGNORECASE)
                 if net.lower() == gate]
        if not units:
            raise MeasureError(f"vco_core has no xv{kind}{side}* varactor unit with its gate on {gate}")
        if len({device for _, device in units}) != 1 or any(len({net.lower() for net in nets}) != 1
                                                           for nets, _ in units):
            raise MeasureError(f"the xv{kind}{side}* units on {gate} differ, or have drain, source and bulk apart")
        area_um2 = sum(size(fields, "w") * size(fields, "l") * 1e12 for _, fields in mims)
        sides.append((resistor_chain(core, gate), MIM_F_PER_UM2 * area_um2, len(units), units[0][1]))
    if sides[0][2:] != sides[1][2:] or not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(sides[0][:2], sides[1][:2])):
        raise MeasureError(f"the two gates of vco_core differ: {sides[0]} against {sides[1]} (ohm, F, units, device)")
    cores = re.findall(r"^x\S+\s.*\bvco_core\s*$", subcircuit(text, "vco_ring"), re.MULTILINE | re.IGNORECASE)
    if not cores:
        raise MeasureError("vco_ring holds no vco_core instance")
    return GateNetwork(kind, *sides[0], 2 * len(cores))


def resistor_chain(core, gate):
    """Resistance of the rppd segments in series from the gate net to VSS, each inner net joining two segments
    and nothing else."""
    segments = re.findall(r"^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\b(.*)$", core, re.MULTILINE | re.IGNORECASE)
    net, total, used = gate, 0.0, set()
    while net != "vss":
        touching = [segment for segment in segments
                    if net in (segment[1].lower(), segment[2].lower()) and segment[0] not in used]
        if len(touching) != 1:
            raise MeasureError(f"vco_core has {len(touching)} rppd segments on to VSS from {net}, not one")
        if net != gate and len(re.findall(rf"(?<!\S){net}(?!\S)", core, re.IGNORECASE)) != 2:
            raise MeasureError(f"the inner net {net} of the gate resistor on {gate} joins more than its two segments")
        name, one, other, fields = touching[0]
        used.add(name)
        total += RPPD_OHM_PER_SQUARE * size(fields, "l") / size(fields, "w")
        net = other.lower() if one.lower() == net else one.lower()
        if net == gate:
            raise MeasureError(f"the gate resistor on {gate} returns to its own net")
    return total


def size(fields, name):
    """The value of w= or l= on an instance line."""
    found = re.search(rf"\b{name}=(\S+)", fields, re.IGNORECASE)
    if not found:
        raise MeasureError(f"an instance has no {name}=: {fields.strip()!r}")
    return number(found[1])


RPPD_OHM_PER_SQUARE = 260.0
MIM_F_PER_UM2 = 1.5e-15

"""Model bench: the tank of each model point from .op, .ac and .noise of the extracted ring, the model's
frequency and phase noise from it, and a transient at mid-band in every code to hold the model to."""

import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from octavco import model
from octavco.decks import signoff_environment
from octavco.measure import MeasureError
from octavco.tuning import PROCESSES, deck_text, frequencies, simulate
from layout.merge_fingers import logical_lines, parallel_units

# mid-band in every code, and the lowest band
POINTS = (((0, 0), 0.6), ((0, 1), 0.6), ((1, 0), 0.6), ((1, 1), 0.6), ((0, 0), 1.1))
VCOMP = 0.0
OFFSETS = tuple(round(0.1 * k, 1) for k in range(11))
KVCO_OFFSETS = tuple(round(0.2 * k, 1) for k in range(6))
ANGLES = 16
AC_FREQUENCY = 1e9
PUSH_STEP = 0.025
KVCO_STEP = 0.05
FLICKER_HZ = 1e6
TANK_A_PHASE = math.pi / 4
OFFSETS_HZ = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
REPORT_HZ = 1e6
TANKS = "abcd"

# Core A's switching (1, 2) and coupling (3, 4) devices, with the tank side that each
# drives. The four units of a kind share their nets, so unit a stands for all four.
CORE_DEVICES = tuple((f"xdut.xring.xxa_xm{kind}a", 1 if kind in (1, 3) else -1) for kind in range(1, 5))
UNITS = 4

ROOT = Path(__file__).resolve().parent.parent

# Each tank is held at its own DC level through a 1 H feed, which is open at
# the AC frequency, so that .op and .ac see the ring at any point of a cycle.
# The feed keeps the inductor's winding capacitance.
FEED = """
.subckt tank_feed_{tank} P N CT
vfp fp CT dc {{feed_{tank}/2}}
lfp fp P 1
vfn fn CT dc {{-feed_{tank}/2}}
lfn fn N 1
cp P 0 {winding_p}
cn N 0 {winding_n}
.ends tank_feed_{tank}
"""

HEAD = """* {title}
.include {header}
.include {netlist}
.include {top}
.include {root}/benches/fixture.spice
.param supply_step=0 supply_jump=0 jump_ns=1000
.param en_initial=1 enable_ns=0
.param range_bit={range_bit} band_bit={band_bit} vtune={vtune} vcomp={vcomp}
.param feed_a=0 feed_b=0 feed_c=0 feed_d=0

* iback takes the reference back out of IREF when the tails must be off
iback iref vdd dc 0
vnoisein nin 0 dc 0 ac 1
rnoisein nin 0 1k
iinject xdut.ap xdut.an dc 0 ac 1
{gates}{units}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every op, ac and noise run starts its operating point over, and some held
* points failed to converge with a planted fault; 1 pS on every node mends them.
option rshunt=1e12
"""

@dataclass(frozen=True)
class Point:
    code: tuple
    vtune: float

    @property
    def name(self):
        return f"{self.code[0]}{self.code[1]}_{self.vtune:g}"

    @property
    def mid_band(self):
        return self.vtune == 0.6

    @property
    def figure(self):
        """The point in a figure name, VTUNE in tenths of a volt: 00_06 for RANGE,BAND 00 at 0.6 V."""
        return f"{self.code[0]}{self.code[1]}_{round(10 * self.vtune):02d}"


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


def subcircuit(text, name):
    """The body of one .subckt of a netlist, continuation lines joined and comments after ';' taken off."""
    found = re.search(rf"^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasureError(f"the netlist has no .subckt {name}")
    return "\n".join(logical_lines(found[1]))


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


def subckt_ports(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"the netlist has no .subckt {name}")
    return [port.lower() for port in found[1].split() if "=" not in port]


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


def number(word):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", word.lower())
    if not found:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(found[1]) * scales.get(found[2] or "", 1.0)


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


def tagged(text, tag, fields, where):
    """Rows of numbers from the log lines that start with tag, each with exactly `fields` numbers after it."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise MeasureError(f"{where}: a '{tag}' line has {len(words) - 1} fields, not {fields}: {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{where}: a '{tag}' line holds a field that is not a number: {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{where}: a '{tag}' line holds NaN or infinity: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{where}: no '{tag}' line, so the analysis did not run to its end")
    return rows


def block(text, begin, end, where):
    """{name: value} of the 'name = value' lines between two echo markers."""
    if begin not in text or end not in text:
        raise MeasureError(f"{where}: no {begin} ... {end} block, so the noise analysis did not run")
    values = {}
    for line in text.split(begin, 1)[1].split(end, 1)[0].splitlines():
        found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not found:
            continue
        try:
            values[found[1].lower()] = float(found[2])
        except ValueError:
            raise MeasureError(f"{where}: {found[1]} has no number: {line.strip()!r}") from None
    if not values:
        raise MeasureError(f"{where}: the {begin} block holds no values")
    return values


# decks

def replaced_top(folder, kind, template, **fields):
    """circuits/octavco.spice with each tank inductor replaced by a subcircuit of ours, written into the run folder."""
    text = (ROOT / "circuits/octavco.spice").read_text()
    for tank in TANKS:
        text, count = re.subn(rf"^(xl{tank}\s+\S+\s+\S+\s+\S+\s+)vco_inductor\b", rf"\1tank_{kind}_{tank}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"circuits/octavco.spice has no single xl{tank} vco_inductor line to replace")
    path = folder / f"octavco_{kind}s.spice"
    path.write_text(text + "".join(template.format(tank=tank, order=order, **fields) for order, tank in enumerate(TANKS, 1)))
    return path


# The varactor gates sit behind MIMs with their DC at VSS, so a DC level on the
# tank never reaches them. Each gate gets a 1 H feed of its own, which carries
# the share of the tank's level that its MIM passes at the AC frequency.
GATES = (("t", "gt"), ("c", "gc"))


# The buffer inputs sit behind 600 fF at their own trip point. Their feeds start
# open (1 Tohm), the trip point is read, and then each feed holds its input at
# the trip point plus its share of the tank level, so that the inverters are not
# left at their high-gain point, where their Miller capacitance is largest.
BUFFERS = {"a": (1, 5), "b": (2, 6), "c": (3, 7), "d": (4, 0)}


def gate_feeds():
    lines = ["", "* varactor gate feeds"]
    for tank in TANKS:
        for kind, net in GATES:
            for side in "pn":
                name = f"g{kind}{tank}{side}"
                lines += [f"v{name} {name} 0 dc 0", f"l{name} {name} xdut.xring.x{tank}_{net}{side} 1"]
    lines += ["", "* buffer input feeds"]
    for buffer in range(8):
        lines += [f"vbuffer{buffer} bf{buffer} 0 dc 0", f"rbuffer{buffer} bf{buffer} bg{buffer} 1e12",
                  f"lbuffer{buffer} bg{buffer} xdut.xbuf{buffer}.gate 1"]
    return "\n".join(lines) + "\n"


# One varactor unit of each kind stands beside the ring, its well on the ring's well
# and its gate on a source of its own that follows the share of tank A's level that
# the gates carry, P side and N side. Its AC current gives the gate node's capacitance.
WELLS = {"t": "vtw", "c": "vcw"}


def unit_probes():
    lines = ["", "* varactor units beside the ring"]
    for kind, well in WELLS.items():
        device = gate_network(kind=kind).device
        lines.append(f"eunit{kind} uw{kind} 0 xdut.xring.{well} 0 1")
        for side in "pn":
            lines += [f"vunit{kind}{side} ug{kind}{side} 0 dc 0 ac 1",
                      f"xunit{kind}{side} uw{kind} ug{kind}{side} uw{kind} uw{kind} {device}"]
    return "\n".join(lines) + "\n"


def head(title, point, top, header, netlist):
    return HEAD.format(title=title, header=header, netlist=netlist, top=top, root=ROOT, range_bit=point.code[0],
                       band_bit=point.code[1], vtune=f"{point.vtune:g}", vcomp=f"{VCOMP:g}", gates=gate_feeds(),
                       units=unit_probes())


def tank_levels(levels, comp_step=0.0):
    """alter lines that hold tank k at the differential DC level levels[k], with its varactor gates and buffer
    inputs at their shares of it, every VCOMP gate comp_step above its share, and the units beside the ring
    at tank A's shares."""
    lines = []
    for tank, volts in zip(TANKS, levels):
        half = volts / 2
        lines += [f"alter v.xdut.xl{tank}.vfp dc = {half:.6g}", f"alter v.xdut.xl{tank}.vfn dc = {-half:.6g}"]
        for kind, _ in GATES:
            step = f" + {comp_step:g}" if kind == "c" and comp_step else ""
            for side, level in (("p", half), ("n", -half)):
                lines += [f"let level = {level:.6g}*$share_{kind}{step}", f"alter vg{kind}{tank}{side} dc = $&level"]
        for buffer, level in zip(BUFFERS[tank], (half, -half)):
            lines += [f"let level = $trip_{buffer} + {level:.6g}*$share_b", f"alter vbuffer{buffer} dc = $&level"]
    for kind in WELLS:
        for side, level in (("p", levels[0] / 2), ("n", -levels[0] / 2)):
            lines += [f"let level = {level:.6g}*$share_{kind}", f"alter vunit{kind}{side} dc = $&level"]
    return "\n".join(lines) + "\n"


def ring_levels(amplitude, angle):
    """Tank levels at one angle of a cycle in the forward order, tank k at A cos(angle - (k + 1) pi / 4)."""
    return [amplitude * math.cos(angle - order * math.pi / 4) for order in range(1, 5)]


def offsets(table, highest):
    """The table's tank levels up to highest."""
    return tuple(offset for offset in table if offset <= highest + 1e-9)


def walk_down(levels, comp_step=0.0):
    """Operating points back down a table to 0 V, since one step from its top can fail to converge."""
    return "".join(tank_levels([offset] * 4, comp_step) + "op\ndestroy all\n" for offset in reversed(levels[:-1]))


AC_POINT = f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"


def admittance(echo):
    """The AC point at the tank port, then an echo of its conductance and capacitance."""
    return AC_POINT + f"""let y = 1/(v(xdut.an) - v(xdut.ap))
let g = real(y)
let c = imag(y)/(2*pi*{AC_FREQUENCY:g})
echo "{echo} $&g $&c"
"""


def core_a(echo):
    """An echo of core A's tail current and the source of its switching pair at the operating point."""
    return f"""let tail = -(i(v.xdut.xla.vfp) + i(v.xdut.xla.vfn))
let source = v(xdut.xring.xa_sp)
echo "{echo} $&tail $&source"
"""


def unit_capacitance(echo):
    """An echo of the mean capacitance of the P and N units beside the ring of each kind, from the last AC point."""
    lines = [f"let unit_{kind} = (abs(imag(i(vunit{kind}p))) + abs(imag(i(vunit{kind}n))))/(4*pi*{AC_FREQUENCY:g})"
             for kind in WELLS]
    return "\n".join(lines) + f'\necho "{echo} ' + " ".join(f"$&unit_{kind}" for kind in WELLS) + '"\n'


def tank_run(tag, offset, comp_step=0.0):
    return tank_levels([offset] * 4, comp_step) + "op\n" + core_a(f"op_{tag} {offset:g}") \
        + admittance(f"ac_{tag} {offset:g}") + unit_capacitance(f"units_{tag} {offset:g}") + "destroy all\n"


def tail_deck(corner, point, top, header, netlist):
    """The tail current of core A at the quiescent point, and the passive loss with every tail off."""
    text = head(f"model tail at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V",
                point, top, header, netlist)
    return text + "op\n" + core_a("tail_current") + "alter iback dc = 100u\nop\n" + admittance("tail_loss") \
        + ".endc\n.end\n"


def table_top(tail, loss):
    """Highest tank level a C-V table needs: 1.2 times the swing that the tail drives into the device loss and
    the inductor's at 1.3 GHz, above every range, and at most 1 V.

    Operating points far beyond the swing can fail to converge (cold, RANGE,BAND 11 at 0.9 V),
    so the tables stop where the swing cannot reach.
    """
    resistance = 1 / (loss + inductor_conductance(1.3e9))
    return min(1.0, math.ceil(10 * 1.2 * model.current_limited_amplitude(tail, resistance)) / 10)


def shares():
    """Each MIM's share of the tank swing at its varactor gate and buffer input, and the buffers' trip points."""
    return "op\n" + AC_POINT + """let ratio_t = real(v(xdut.xring.xa_gtp)/v(xdut.ap))
let ratio_c = real(v(xdut.xring.xa_gcp)/v(xdut.ap))
let ratio_b = real(v(xdut.xbuf1.gate)/v(xdut.ap))
echo "shares $&ratio_t $&ratio_c $&ratio_b"
set share_t = "$&ratio_t"
set share_c = "$&ratio_c"
set share_b = "$&ratio_b"
setplot op1
""" + "".join(f"""let trip = v(xdut.xbuf{buffer}.gate)
set trip_{buffer} = "$&trip"
alter rbuffer{buffer} = 1e-3
""" for buffer in range(8)) + """destroy all
"""


def tank_deck(corner, point, top, header, netlist, highest):
    """C-V tables at VTUNE and beside it, and with the VCOMP gates stepped, the flicker corner, the passive loss
    and the tail at VDD +- 25 mV."""
    text = head(f"model tank at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V",
                point, top, header, netlist)

    text += shares()

    # capacitance against the tank's differential level
    main, beside = offsets(OFFSETS, highest), offsets(KVCO_OFFSETS, highest)
    text += "".join(tank_run("main", offset) for offset in main) + walk_down(main)
    for tag, vtune in (("low", point.vtune - KVCO_STEP), ("high", point.vtune + KVCO_STEP)):
        text += f"alter vtune dc = {vtune:g}\n" + "".join(tank_run(tag, offset) for offset in beside) + walk_down(beside)
    text += f"alter vtune dc = {point.vtune:g}\n"
    for tag, step in (("comp_low", -KVCO_STEP), ("comp_high", KVCO_STEP)):
        text += "".join(tank_run(tag, offset, step) for offset in beside) + walk_down(beside, step)
    text += tank_levels([0] * 4)

    # flicker against channel noise at the quiescent point
    text += f"""noise v(xdut.an, xdut.ap) vnoisein lin 1 {FLICKER_HZ:g} {FLICKER_HZ:g} 1
setplot noise1
echo "flicker_begin"
print all
echo "flicker_end"
destroy all
"""

    # passive loss with every tail off
    text += "alter iback dc = 100u\nop\n" + admittance("loss") + "destroy all\n"

    # tail and stack at the two supplies, each its own operating point
    for step in (-PUSH_STEP, PUSH_STEP):
        text += f"alterparam supply_step = {step:g}\nreset\nop\n" + core_a(f"supply {step:g}") + "destroy all\n"
    return text + ".endc\n.end\n"


def cycle_deck(corner, point, amplitude, top, header, netlist):
    """Every tank held through one cycle of the model's amplitude in the forward order: the core currents,
    tank A's admittance and its noise at each angle."""
    text = head(f"model cycle at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V, "
                f"{1000 * amplitude:.0f} mV", point, top, header, netlist) + shares()

    # up to the amplitude in steps, then round the cycle, each angle starting from the last
    text += "".join(tank_levels(ring_levels(amplitude * step / 4, 0)) + "op\ndestroy all\n" for step in range(1, 4))
    for angle in cycle_angles():
        text += tank_levels(ring_levels(amplitude, angle)) + "op\n"
        text += "".join(f"let core_{tank} = i(v.xdut.xl{tank}.vfn) - i(v.xdut.xl{tank}.vfp)\n" for tank in TANKS)
        text += f'echo "cycle_core {angle:.6f} $&core_a $&core_b $&core_c $&core_d"\n'
        text += admittance(f"cycle_ac {angle:.6f}") + f"""noise v(xdut.an, xdut.ap) vnoisein lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g} 1
setplot noise1
echo "cycle_noise {angle:.6f} $&onoise_spectrum"
echo "devices_begin {angle:.6f}"
print {' '.join(device_noise('flicker') + device_noise('idid'))}
echo "devices_end {angle:.6f}"
destroy all
"""
    return text + ".endc\n.end\n"


def device_noise(part):
    return [f"onoise_n.{name}.nsg13_lv_nmos_{part}" for name, _ in CORE_DEVICES]


def cycle_angles():
    return [2 * math.pi * n / ANGLES for n in range(ANGLES)]


# reading

def read_tank(folder, point, highest):
    where = folder / f"tank_{point.name}.log"
    text = where.read_text(errors="replace")

    def table(tag, offsets):
        rows = tagged(text, f"ac_{tag}", 3, where)
        if [row[0] for row in rows] != list(offsets):
            raise MeasureError(f"{where}: the ac_{tag} lines hold the offsets {[row[0] for row in rows]}, not {list(offsets)}")
        return [row[2] for row in rows], rows[0][1]

    voltages, kvco_voltages = offsets(OFFSETS, highest), offsets(KVCO_OFFSETS, highest)
    capacitances = table("main", voltages)[0]
    units = tagged(text, "units_main", 1 + len(WELLS), where)
    if [row[0] for row in units] != list(voltages):
        raise MeasureError(f"{where}: the units_main lines hold the offsets {[row[0] for row in units]}, not {list(voltages)}")
    operating = tagged(text, "op_main", 3, where)[0]
    supplies = {row[0]: row[1:] for row in tagged(text, "supply", 3, where)}
    if set(supplies) != {-PUSH_STEP, PUSH_STEP}:
        raise MeasureError(f"{where}: the supply lines hold the steps {sorted(supplies)}, not -+{PUSH_STEP}")
    return {
        "voltages": voltages,
        "kvco_voltages": kvco_voltages,
        "capacitances": capacitances,
        "low": table("low", kvco_voltages)[0],
        "high": table("high", kvco_voltages)[0],
        "comp_low": table("comp_low", kvco_voltages)[0],
        "comp_high": table("comp_high", kvco_voltages)[0],
        "units": {kind: [row[1 + index] for row in units] for index, kind in enumerate(WELLS)},
        "tail": operating[1],
        "source": operating[2],
        "loss": tagged(text, "loss", 2, where)[0][0],
        "supplies": supplies,
        "flicker": flicker_corner(block(text, "flicker_begin", "flicker_end", where)),
    }


def read_cycle(folder, point):
    """Angles, drawn core currents, tank A's conductance and capacitance, and its noise over one cycle."""
    where = folder / f"cycle_{point.name}.log"
    try:
        text = where.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{where}: no cycle record: {error}") from None
    columns = {tag: tagged(text, tag, fields, where) for tag, fields in
               (("cycle_core", 5), ("cycle_ac", 3), ("cycle_noise", 2))}
    expected = cycle_angles()
    for tag, rows in columns.items():
        angles = [row[0] for row in rows]
        if len(angles) != ANGLES or any(abs(angle - want) > 1e-5 for angle, want in zip(angles, expected)):
            raise MeasureError(f"{where}: the {tag} lines hold {len(angles)} angles, not the {ANGLES} of one cycle")

    # Each core A device's channel noise at the port, and its flicker over channel noise
    # at FLICKER_HZ. The kit's flicker noise falls as 1/f (EFO = 1), so the ratio at
    # the AC frequency scales down to FLICKER_HZ.
    white, ratios = [], []
    for angle in expected:
        at = f"{angle:.6f}"
        port = block(text, f"devices_begin {at}", f"devices_end {at}", where)
        missing = [name for name in device_noise("flicker") + device_noise("idid") if name not in port]
        if missing:
            raise MeasureError(f"{where}: no {missing[0]} at angle {at}")
        white.append([port[name] for name in device_noise("idid")])
        ratios.append([(port[flicker] / port[channel]) ** 2 * AC_FREQUENCY / FLICKER_HZ if port[channel] > 0 else 0.0
                       for flicker, channel in zip(device_noise("flicker"), device_noise("idid"))])
    return {
        "angles": expected,
        "white": white,
        "ratios": ratios,
        "cores": [row[:5] for row in columns["cycle_core"]],
        "conductances": [row[1] for row in columns["cycle_ac"]],
        "capacitances": [row[2] for row in columns["cycle_ac"]],
        "noise": [row[1] for row in columns["cycle_noise"]],
    }


# model

def flicker_corner(values):
    """fc = f (flicker / channel thermal noise) of the switching and coupling devices at the tank port, at f.

    Flicker noise falls as 1/f and channel noise is white, so their ratio at one
    offset frequency gives the corner. Each device's parts reach the port through
    the same transfer, which drops out of the ratio.
    """
    mos = re.compile(r"onoise_n\.xdut\.xring\.xx?[a-d]_xm[1-4][a-d]\.nsg13_lv_nmos_(flicker|idid)$")
    parts = {"flicker": 0.0, "idid": 0.0}
    for name, density in values.items():
        found = mos.match(name)
        if found:
            parts[found[1]] += density ** 2
    if parts["idid"] <= 0:
        raise MeasureError("the flicker noise block holds no channel noise of a switching or coupling device")
    return FLICKER_HZ * parts["flicker"] / parts["idid"]


def core_phase(rows, amplitude):
    """Mean lag of each core's current behind its own tank voltage, from the fundamental over one cycle."""
    lags = []
    for k in range(4):
        current = sum(row[1 + k] * complex(math.cos(row[0]), -math.sin(row[0])) for row in rows) * 2 / len(rows)
        voltage = amplitude * complex(math.cos((k + 1) * math.pi / 4), -math.sin((k + 1) * math.pi / 4))
        lags.append(-math.atan2((-current / voltage).imag, (-current / voltage).real))
    return sum(lags) / 4, lags


def strength(phi, step=math.pi / 4):
    """Coupled share m that gives phi in model.coupling_phase."""
    return math.tan(phi) / (math.sin(step) - math.tan(phi) * math.cos(step))


def solve(data, vdd, inductance, series_resistance):
    """Amplitude of one point, with the amplitude and the table's averaged capacitance agreeing."""
    headroom = 2 * (vdd - data["source"])
    swing = 0.3
    for _ in range(40):
        capacitance = model.cycle_average(data["voltages"], data["capacitances"], swing)
        tank = model.Tank(inductance, series_resistance, capacitance, data["loss"])
        resonance = model.resonance(tank)
        resistance = model.parallel_resistance(tank, resonance)
        swing = model.amplitude(data["tail"], resistance, headroom)
    return {"amplitude": swing, "headroom": headroom}


def port_admittances(cycle):
    """|Y|^2 of tank A's port at each angle, at the AC frequency."""
    omega = 2 * math.pi * AC_FREQUENCY
    return [g ** 2 + (omega * c) ** 2 for g, c in zip(cycle["conductances"], cycle["capacitances"])]


def inductor_conductance(frequency):
    """G = Rs / (Rs^2 + (2 pi f L)^2), the inductor's loss as a conductance across the tank at f."""
    inductance, series_resistance = inductor()
    return series_resistance / (series_resistance ** 2 + (2 * math.pi * frequency * inductance) ** 2)


def white_noise(cycle, temperature, phase=TANK_A_PHASE):
    """White current noise at tank A, the inductor's and each angle's port noise turned into a current by the
    port's admittance there, weighted over the cycle as its kicks of the phase are, or with phase less pi/2
    as its kicks of the swing are."""
    currents = [density ** 2 * admittance for density, admittance in zip(cycle["noise"], port_admittances(cycle))]
    devices = model.phase_weighted(cycle["angles"], currents, phase)
    return devices + 4 * model.BOLTZMANN * temperature * inductor_conductance(AC_FREQUENCY)


def noise_factor(white, data, temperature):
    """F = white current noise / (noise of the tank loss and the inductor's), at the AC frequency."""
    return white / (4 * model.BOLTZMANN * temperature * (inductor_conductance(AC_FREQUENCY) + data["loss"]))


def flicker_sources(cycle):
    """Flicker current at tank A's port at FLICKER_HZ of each of core A's switching and coupling units over one
    cycle, its channel noise there times its own flicker ratio, signed by the side it drives."""
    flicker = []
    for index, (_, side) in enumerate(CORE_DEVICES):
        currents = [side * math.sqrt(devices[index] ** 2 * admittance * ratios[index])
                    for devices, ratios, admittance in zip(cycle["white"], cycle["ratios"], port_admittances(cycle))]
        flicker += [currents] * UNITS
    return flicker


def evaluate(data, solved, cycle, vdd, temperature):
    """Every model figure of one point.

    The amplitude comes from the C-V table at equal tank levels, and the cycle is then run at it.
    The capacitance of the resonance is the cycle's, since the coupling devices' gates follow the
    neighbouring tank, 45 degrees away, and not tank A.
    """
    inductance, series_resistance = inductor()
    swing = solved["amplitude"]
    capacitance = model.phase_weighted(cycle["angles"], cycle["capacitances"], TANK_A_PHASE)
    tank = model.Tank(inductance, series_resistance, capacitance, data["loss"])
    resonance = model.resonance(tank)
    resistance = model.parallel_resistance(tank, resonance)
    phi, lags = core_phase(cycle["cores"], swing)
    q = model.loaded_q(tank, resonance)
    frequency = model.coupling_shift(resonance, q, phi)

    def tuned(capacitances):
        average = model.cycle_average(data["kvco_voltages"], capacitances, swing)
        shifted = model.Tank(inductance, series_resistance, average, data["loss"])
        return model.coupling_shift(model.resonance(shifted), q, phi)

    gain = abs(tuned(data["high"]) - tuned(data["low"])) / (2 * KVCO_STEP)
    comp_gain = abs(tuned(data["comp_high"]) - tuned(data["comp_low"])) / (2 * KVCO_STEP)

    # pushing through the amplitude
    def swing_at(step):
        tail, source = data["supplies"][step]
        return model.amplitude(tail, resistance, 2 * (vdd + step - source))
    damplitude = (swing_at(PUSH_STEP) - swing_at(-PUSH_STEP)) / (2 * PUSH_STEP)
    delta = 0.01
    dcapacitance = (model.cycle_average(data["voltages"], data["capacitances"], swing + delta)
                    - model.cycle_average(data["voltages"], data["capacitances"], swing - delta)) / (2 * delta)
    pushing = model.pushing(frequency, tank.capacitance, dcapacitance, damplitude, 0.0)

    # The ring's phase noise from one tank's white noise in quadrature with its swing and in
    # phase with it, with the flicker noise that the cycle upconverts. The tank loss is the
    # .ac of the tank deck alone, which holds the varactors' NQS loss where they carry rfmode=1.
    quadrature = white_noise(cycle, temperature)
    in_phase = white_noise(cycle, temperature, TANK_A_PHASE - math.pi / 2)
    factor = noise_factor(quadrature, data, temperature)
    flicker = flicker_sources(cycle)
    corner_hz = FLICKER_HZ * model.upconverted_share(cycle["angles"], flicker, quadrature, TANK_A_PHASE)
    am_gain = model.am_to_fm_gain(frequency, q, swing, phi, capacitance, dcapacitance)

    # The in-phase part of the flicker current moves the swing, A = I Rp, which the coupling
    # phase and the varactors turn into frequency. The ring's frequency is the mean of its
    # four tanks', whose noise is their own, so it holds a quarter of one tank's.
    swing_noise = model.in_phase_fundamental(cycle["angles"], flicker, TANK_A_PHASE) * resistance ** 2 / len(TANKS)
    power = model.signal_power(swing, resistance)

    # The gate node holds its MIMs, whose tank end is grounded through the inductor at
    # the offset frequency, and its varactor units, averaged over the cycle. Each gate
    # has a resistor of its own, so each moves its kind's gain over the number of gates
    # and their noise adds in power.
    gates = {}
    for network, kind_gain in ((gate_network(kind="t"), gain), (gate_network(kind="c"), comp_gain)):
        units = model.cycle_average(data["voltages"], data["units"][network.kind], swing)
        gates[network.kind] = {"network": network, "gain": kind_gain,
                               "capacitance": network.coupling + network.units * units}

    def gate_fm(gate, offset):
        network = gate["network"]
        density = network.gates * model.gate_noise_density(network.resistance, gate["capacitance"], offset, temperature)
        return float(model.fm_noise(offset, gate["gain"] / network.gates, density))

    for gate in gates.values():
        gate["fm"] = gate_fm(gate, REPORT_HZ)
    noise, fm_gate = {}, {}
    for offset in OFFSETS_HZ:
        ring = model.ring_phase_noise(offset, frequency, q, swing, resistance, quadrature, in_phase, am_gain,
                                      len(TANKS), corner_hz)
        fm_gate[offset] = model.add_dbc(*(gate_fm(gate, offset) for gate in gates.values()))
        conversion = model.fm_noise(offset, am_gain, swing_noise * FLICKER_HZ / offset)
        noise[offset] = model.add_dbc(ring, fm_gate[offset], float(conversion))
    white = model.ring_phase_noise(REPORT_HZ, frequency, q, swing, resistance, quadrature, in_phase, am_gain,
                                   len(TANKS))
    single = float(model.leeson(REPORT_HZ, frequency, q, factor, power, corner_hz, temperature))

    # step error for one tank 1 % heavy
    slope = model.coupling_slope(strength(phi))
    steps = model.step_errors_deg([-0.005, 0, 0, 0], q, phi, slope)

    return {"f0": resonance, "frequency": frequency, "capacitance": capacitance, "q": q, "amplitude": swing,
            "headroom": solved["headroom"], "tail": data["tail"], "phi": phi, "lags": lags, "gain": gain,
            "pushing": pushing, "factor": factor, "flicker": corner_hz, "device_flicker": data["flicker"],
            "noise": noise, "fm_gate": fm_gate, "gates": gates, "comp_gain": comp_gain, "white": white,
            "single": single, "resistance": resistance,
            "quadrature": quadrature, "in_phase": in_phase, "am_gain": am_gain,
            "step_error": max(abs(step) for step in steps)}


def run(folder, decks, processes=PROCESSES):
    """The decks, at most `processes` at a time, since signoff runs other benches beside this one."""
    for start in range(0, len(decks), processes):
        simulate(folder, decks[start:start + processes])


def model_run(folder, corner, vdd, temperature, header, netlist, points, transients=(), processes=PROCESSES):
    """{point: evaluate()} of each point, with the (code, vtune) transients of the bench run beside the tank decks."""
    winding_p, winding_n = winding_capacitance()
    top = replaced_top(folder, "feed", FEED, winding_p=winding_p, winding_n=winding_n)
    netlist = collapsed_netlist(netlist, folder)
    run(folder, [(f"tail_{point.name}", tail_deck(corner, point, top, header, netlist)) for point in points],
        processes)
    highest = {}
    for point in points:
        where = folder / f"tail_{point.name}.log"
        text = where.read_text(errors="replace")
        highest[point] = table_top(tagged(text, "tail_current", 2, where)[0][0], tagged(text, "tail_loss", 2, where)[0][0])
    run(folder, [(f"tank_{point.name}", tank_deck(corner, point, top, header, netlist, highest[point]))
                 for point in points]
        + [(f"transient_{code[0]}{code[1]}", deck_text(corner, VCOMP, [(code, vtune)], header, netlist, ROOT))
           for code, vtune in transients], processes)
    tanks = {point: read_tank(folder, point, highest[point]) for point in points}
    inductance, series_resistance = inductor()
    solved = {point: solve(tanks[point], vdd, inductance, series_resistance) for point in points}
    run(folder, [(f"cycle_{point.name}", cycle_deck(corner, point, solved[point]["amplitude"], top, header, netlist))
                 for point in points], processes)
    return {point: evaluate(tanks[point], solved[point], read_cycle(folder, point), vdd, temperature)
            for point in points}


def figure_lines(results, errors):
    """The worst phase noise and model error, and the gate resistors' FM noise at each point and at worst."""
    worst_noise = model.worst({point.name: result["noise"][REPORT_HZ] for point, result in results.items()})
    worst_error = model.worst(errors)
    worst_gate = model.worst({point.name: result["fm_gate"][REPORT_HZ] for point, result in results.items()})
    lines = [f"worst phase noise at 1 MHz: RANGE,BAND,VTUNE {worst_noise[0]}; worst model error: {worst_error[0]}; "
             f"worst gate FM noise at 1 MHz: {worst_gate[0]}"]
    lines += [f"fm_gate_dbc_{point.figure} = {result['fm_gate'][REPORT_HZ]:.2f}" for point, result in results.items()]
    lines += [f"pn_1mhz_dbc = {worst_noise[1]:.2f}", f"freq_error_pct = {worst_error[1]:.3f}",
              f"fm_gate_dbc = {worst_gate[1]:.2f}"]
    return lines


def gate_lines(results):
    """A table of each point's gate networks: resistance, node capacitance, pole, gain of one gate and FM noise."""
    lines = ["varactor gates at 1 MHz: the rppd chain to VSS, the gate node's MIMs and cycle-averaged units, and the "
             "gain of one gate, the ring's eight gates of a kind adding in power",
             "  RANGE BAND VTUNE  kind   R kohm  MIM pF  node pF  pole kHz  gain MHz/V  FM dBc/Hz"]
    for point, result in results.items():
        for kind, gate in result["gates"].items():
            network = gate["network"]
            pole = 1 / (2 * math.pi * network.resistance * gate["capacitance"])
            lines.append(f"  {point.code[0]}     {point.code[1]}    {point.vtune:<4g}  {GATE_KINDS[kind]:<5}  "
                         f"{network.resistance / 1e3:6.0f}  {1e12 * network.coupling:6.2f}  "
                         f"{1e12 * gate['capacitance']:7.2f}  {pole / 1e3:8.1f}  "
                         f"{gate['gain'] / network.gates / 1e6:10.2f}  {gate['fm']:9.1f}")
    return lines


def main():
    given = signoff_environment("octavco.model_bench", "DIR", "CORNER", "VDD", "TEMP", "HEADER", "NETLIST")
    if given is None:
        return 2
    folder, corner, vdd, temperature, header, netlist = given
    folder, vdd, temperature = Path(folder), float(vdd), float(temperature) + 273.15

    points = [Point(code, vtune) for code, vtune in POINTS]
    middle = [(point.code, point.vtune) for point in points if point.mid_band]
    try:
        # A shared machine can hold the bench to fewer processes than it runs in CI.
        processes = int(os.environ.get("MODEL_BENCH_PROCESSES", PROCESSES))
        if processes < 1:
            raise ValueError(f"MODEL_BENCH_PROCESSES is {processes}, not a count of processes")
        netlist = simulated_netlist(netlist, folder)
        results = model_run(folder, corner, vdd, temperature, header, netlist, points, middle, processes)
        measured = frequencies(folder, vdd, VCOMP, middle)
    except (MeasureError, ValueError) as error:
        print(f"octavco.model_bench: {error}", file=sys.stderr)
        return 2

    # every point
    print(f"model at {corner}, VCOMP {VCOMP:g} V; the phase noise is an estimate for the ring's four tanks and "
          "their coupling phase, with .noise at each angle of a held cycle and fc from the flicker noise that the "
          "cycle upconverts, since ngspice has no periodic noise analysis; 'one tank' is one tank's Leeson figure")
    print("  RANGE BAND VTUNE  C pF    Q     A mV  tail mA  phi deg  f0 GHz   f GHz    transient GHz  error %"
          "  KVCO MHz/V  pushing MHz/V  F     fc kHz  device fc kHz  step deg/%  L(1 MHz) dBc/Hz  white  one tank"
          "  gate FM")
    errors = {}
    for point, result in results.items():
        transient = measured.get((point.code, point.vtune))
        error = 100 * (result["frequency"] / (transient * 1e9) - 1) if transient else None
        if error is not None:
            errors[point.name] = abs(error)
        print(f"  {point.code[0]}     {point.code[1]}    {point.vtune:<4g}  {1e12 * result['capacitance']:.4f}  "
              f"{result['q']:.2f}  {1000 * result['amplitude']:4.0f}  {1000 * result['tail']:.3f}    "
              f"{math.degrees(result['phi']):6.2f}   {result['f0'] / 1e9:.4f}   {result['frequency'] / 1e9:.4f}   "
              + (f"{transient:.4f}         {error:+.2f}" if transient else "  -                -   ")
              + f"    {result['gain'] / 1e6:7.1f}     {result['pushing'] / 1e6:7.2f}       {result['factor']:.2f}  "
              f"{result['flicker'] / 1e3:6.0f}  {result['device_flicker'] / 1e3:6.0f}         "
              f"{result['step_error']:.3f}       {result['noise'][REPORT_HZ]:.1f}           {result['white']:.1f}  "
              f"{result['single']:.1f}    {result['fm_gate'][REPORT_HZ]:.1f}")

    print("\n".join(gate_lines(results)))

    with open(folder / "model_points.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "range_bit", "band_bit", "vtune", "offset_hz", "pn_dbc"])
        for point, result in results.items():
            for offset, level in result["noise"].items():
                writer.writerow([corner, point.code[0], point.code[1], f"{point.vtune:g}", f"{offset:g}", f"{level:.2f}"])

    try:
        lines = figure_lines(results, errors)
    except ValueError as error:
        print(f"octavco.model_bench: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

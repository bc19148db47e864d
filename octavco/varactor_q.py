"""Varactor bench: C and Q at 1 GHz of the ring's own varactors over VTUNE 0.1 to 1.1 V, each gate group at its offset."""

import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from layout.merge_fingers import logical_lines
from octavco.decks import signoff_environment
from octavco.measure import MeasureError
from octavco.tuning import simulate

FREQUENCY = 1e9
VOLTAGES = tuple(round(0.1 + 0.05 * k, 2) for k in range(21))
PMOS_MODELS = ("sg13_lv_pmos", "sg13_hv_pmos")

# which varactor a unit belongs to, by the net on its well
WELLS = {"vtw": "vtune", "vcw": "vcomp"}

DECK = """* varactor units at {corner}, {frequency:g} Hz
.include {header}
{units}
.control
set num_threads=1
foreach bias {voltages}
{alters}
  ac lin 1 {frequency:g} {frequency:g}
{echoes}
  destroy all
end
.endc
.end
"""

ROW = re.compile(r"^unit (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$")


def units(netlist):
    """[(kind, model, parameters)] of the distinct varactor units of a netlist.

    A varactor unit is a PMOS instance whose drain, source and well share one net, a VTUNE or VCOMP well.
    """
    found = []
    for line in logical_lines(netlist):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in PMOS_MODELS:
            continue
        drain, gate, source, well = (word.lower() for word in words[1:5])
        if not (drain == source == well) or gate == well:
            continue
        net = well.rsplit(".", 1)[-1].rsplit("_", 1)[-1] if well not in WELLS else well
        kind = WELLS.get(net)
        if kind is None:
            raise MeasureError(f"{words[0]}: varactor-connected PMOS with its well on {well}, neither VTW nor VCW")
        parameters = " ".join(words[6:])
        if "=" not in parameters or any("=" not in word for word in words[6:]):
            raise MeasureError(f"{words[0]}: cannot read the parameters {parameters!r}")
        unit = (kind, words[5].lower(), parameters)
        if unit not in found:
            found.append(unit)
    kinds = {kind for kind, _, _ in found}
    if kinds != set(WELLS.values()):
        raise MeasureError(f"the netlist holds varactor units for {sorted(kinds) or 'neither'} of VTUNE and VCOMP")
    return found


@dataclass(frozen=True)
class Group:
    kind: str        # vtune or vcomp
    gate: str        # gate net
    model: str
    parameters: str
    count: int       # units on the gate net
    tap: str         # net at the far end of the gate's rppd chain


def groups(netlist):
    """[Group] of one tank side's varactors: every gate net that a coupling MIM joins to the first tank node.

    Each gate net holds identical units and an rppd chain to its tap, a ladder port or VSS, through inner
    nets of exactly two segments each.
    """
    lines = [line.split() for line in logical_lines(netlist)]
    ports = {word.lower() for words in lines if words and words[0].lower() == ".subckt" for word in words[2:]}
    units, mims, segments = {}, [], []
    for words in lines:
        if len(words) < 4 or not words[0].lower().startswith("x"):
            continue
        model = next((word.lower() for word in words[1:] if "=" not in word and not word.startswith("(")), "")
        if len(words) >= 6 and words[5].lower() in PMOS_MODELS:
            drain, gate, source, well = (word.lower() for word in words[1:5])
            if drain == source == well and gate != well:
                units.setdefault(gate, []).append((well, words[5].lower(), " ".join(words[6:])))
        elif words[3].lower() == "cap_cmim":
            mims.append((words[1].lower(), words[2].lower()))
        elif words[4:5] and words[4].lower() == "rppd":
            segments.append((words[0], words[1].lower(), words[2].lower()))
    touching = Counter(net for _, one, other in segments for net in (one, other))

    def tap(gate):
        net, used = gate, set()
        while True:
            step = [segment for segment in segments if net in segment[1:] and segment[0] not in used]
            if len(step) != 1:
                raise MeasureError(f"the gate net {gate} has {len(step)} rppd segments on from {net}, not one")
            name, one, other = step[0]
            used.add(name)
            net = other if one == net else one
            if net == gate:
                raise MeasureError(f"the rppd chain of {gate} returns to its own net")
            if net in ports or net.endswith("vss"):
                return net
            if touching[net] != 2:
                raise MeasureError(f"the rppd chain of {gate} ends on {net}, which is neither a port nor VSS")

    tanks = [top for top, bottom in mims if bottom in units]
    if not tanks:
        raise MeasureError("no coupling MIM joins a tank node to a varactor gate net")
    found = []
    for top, gate in mims:
        if top != tanks[0] or gate not in units or any(group.gate == gate for group in found):
            continue
        kinds = {WELLS.get(well.rsplit(".", 1)[-1].rsplit("_", 1)[-1]) for well, _, _ in units[gate]}
        devices = {(model, parameters) for _, model, parameters in units[gate]}
        if len(kinds) != 1 or None in kinds:
            raise MeasureError(f"the units on {gate} have their wells on neither VTW nor VCW, or on both")
        if len(devices) != 1:
            raise MeasureError(f"the units on {gate} differ: {sorted(devices)}")
        (model, parameters), = devices
        found.append(Group(kinds.pop(), gate, model, parameters, len(units[gate]), tap(gate)))
    if {group.kind for group in found} != set(WELLS.values()):
        raise MeasureError(f"the tank node {tanks[0]} has varactors of {sorted({g.kind for g in found})} only")
    return found


BIAS_DECK = """* varactor gate taps at {corner}
.include {header}
{netlist}
vsupply supply 0 dc {{vdd}}
ireference supply reference 100u
{instance}
.control
set num_threads=1
op
{echoes}
.endc
.end
"""

TAP = re.compile(r"^tap (\S+) ([-+0-9.eE]+)\s*$")


def bias_deck(corner, header, netlist, text, taps):
    """An operating point of vco_bias, the netlist's text at its path, with the reference and EN on, echoing the
    voltage of each tap."""
    circuits = {words[1].lower(): words[2:] for words in (line.split() for line in logical_lines(text))
                if words and words[0].lower() == ".subckt"}
    if "vco_bias" not in circuits:
        raise MeasureError("the netlist holds no vco_bias, whose ladder sets the gate taps")
    pins = {"iref": "reference", "en": "supply", "vdd": "supply", "vss": "0", "range": "0", "band": "0"}
    nodes = [pins.get(port.lower(), port.lower()) for port in circuits["vco_bias"]]
    missing = [net for net in taps if net not in nodes]
    if missing:
        raise MeasureError(f"vco_bias has no port for the taps {missing}")
    echoes = "\n".join(f'echo "tap {net} $&v({net})"' for net in taps)
    return BIAS_DECK.format(corner=corner, header=header, netlist=f".include {netlist}",
                            instance=f"xbias {' '.join(nodes)} vco_bias", echoes=echoes)


def read_taps(text, taps):
    """{tap: V} from the bias deck's echo lines, VSS at 0 V."""
    found = {}
    for line in text.splitlines():
        match = TAP.match(line)
        if match:
            found[match[1]] = float(match[2])
    missing = [net for net in taps if net not in found]
    if missing:
        raise MeasureError(f"the bias deck gave no voltage for the taps {missing}")
    return found


def whole(found, table):
    """{kind: [(VTUNE, C in F, Q)]} of each whole varactor, its groups' admittances summed at each VTUNE."""
    sums = {}
    for index, group in enumerate(found):
        for bias, capacitance, q in table[index]:
            susceptance = 2 * 3.141592653589793 * FREQUENCY * capacitance * group.count
            entry = sums.setdefault(group.kind, {}).setdefault(bias, [0.0, 0.0])
            entry[0] += susceptance
            entry[1] += susceptance / q
    result = {}
    for kind, points in sums.items():
        result[kind] = [(vtune, b / (2 * 3.141592653589793 * FREQUENCY), b / g) for vtune, (b, g) in sorted(points.items())]
        if len(result[kind]) != len(VOLTAGES):
            raise MeasureError(f"the {kind} groups were read at different VTUNE points")
    return result


def deck_text(corner, header, found, offsets=None):
    """The AC sweep of each (kind, model, parameters) unit, its well on VTUNE and its gate at its offset, 0 V by default."""
    lines, alters, echoes = [], [], []
    offsets = offsets or [0.0] * len(found)
    for index, (_, model, parameters) in enumerate(found):
        lines.append(f"vbias{index} well{index} 0 dc 0.6")
        lines.append(f"vgate{index} gate{index} 0 dc {offsets[index]:.6g} ac 1")
        lines.append(f"xunit{index} well{index} gate{index} well{index} well{index} {model} {parameters}")
        alters.append(f"  alter vbias{index} dc = $bias")
        echoes.append(f"  let conductance{index} = real(-i(vgate{index}))\n"
                      f"  let susceptance{index} = imag(-i(vgate{index}))\n"
                      f"  echo \"unit {index} $bias $&conductance{index} $&susceptance{index}\"")
    return DECK.format(corner=corner, frequency=FREQUENCY, header=header, units="\n".join(lines),
                       voltages=" ".join(f"{v:g}" for v in VOLTAGES), alters="\n".join(alters),
                       echoes="\n".join(echoes))


def read_log(text, count):
    """{unit: [(bias, C in F, Q)]} from the deck's echo lines, every unit at every bias."""
    table = {index: [] for index in range(count)}
    for line in text.splitlines():
        if not line.startswith("unit "):
            continue
        match = ROW.match(line)
        if not match:
            raise MeasureError(f"cannot read the line {line!r}")
        index, bias, real, imaginary = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        if index not in table:
            raise MeasureError(f"the log names unit {index}, and the deck has {count}")
        if not (real > 0 and imaginary > 0):
            raise MeasureError(f"unit {index} at {bias:g} V has admittance {real:g} + j{imaginary:g}, not a lossy capacitance")
        table[index].append((bias, imaginary / (2 * 3.141592653589793 * FREQUENCY), imaginary / real))
    for index, rows in table.items():
        if [bias for bias, _, _ in rows] != list(VOLTAGES):
            raise MeasureError(f"unit {index} has {len(rows)} of the {len(VOLTAGES)} bias points")
    return table


def least_q(found, table):
    """{kind: (Q, bias)} of the least Q of each varactor over the sweep."""
    worst = {}
    for index, (kind, _, _) in enumerate(found):
        bias, _, q = min(table[index], key=lambda row: row[2])
        if kind not in worst or q < worst[kind][0]:
            worst[kind] = (q, bias)
    return worst


def main():
    given = signoff_environment("octavco.varactor_q", "DIR", "CORNER", "HEADER", "NETLIST")
    if given is None:
        return 2
    folder, corner, header, netlist = given
    folder = Path(folder)

    try:
        text = Path(netlist).read_text()
        found = groups(text)
        taps = sorted({group.tap for group in found if not group.tap.endswith("vss")})
        voltages = {}
        if taps:
            simulate(folder, [("taps", bias_deck(corner, header, netlist, text, taps))])
            voltages = read_taps((folder / "taps.log").read_text(), taps)
        offsets = [voltages.get(group.tap, 0.0) for group in found]
        units_found = [(group.kind, group.model, group.parameters) for group in found]
        simulate(folder, [("varactor_q", deck_text(corner, header, units_found, offsets))])
        table = read_log((folder / "varactor_q.log").read_text(), len(found))
        varactors = whole(found, table)
    except (MeasureError, OSError) as error:
        print(f"octavco.varactor_q: {error}", file=sys.stderr)
        return 2

    print(f"varactor groups of one tank side at {corner}, {FREQUENCY / 1e9:g} GHz: units, gate offset, "
          f"C fF and Q a unit at VTUNE 0.1 and 1.1 V, least unit Q")
    for index, (group, offset) in enumerate(zip(found, offsets)):
        rows = table[index]
        bias, _, q = min(rows, key=lambda row: row[2])
        print(f"  {group.kind} {group.gate} {group.count} x {group.model} {group.parameters}, {offset:.3f} V: "
              f"{1e15 * rows[0][1]:.1f} / {1e15 * rows[-1][1]:.1f} fF, Q {rows[0][2]:.1f} / {rows[-1][2]:.1f}, "
              f"least {q:.1f} at {bias:g} V")
    print("whole varactors: VTUNE V, C pF and Q")
    for kind, rows in varactors.items():
        print(f"  {kind}: " + "  ".join(f"{vtune:g} {1e12 * c:.3f} {q:.1f}" for vtune, c, q in rows))
    worst = {kind: min(q for _, _, q in rows) for kind, rows in varactors.items()}
    for kind in WELLS.values():
        print(f"{kind}_q_min = {worst[kind]:.2f}")
    print(f"varactor_q_min = {min(worst.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

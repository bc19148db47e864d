"""Varactor bench: C and Q at 1 GHz of the ring's own varactor units over VTUNE 0.1 to 1.1 V."""

import re
import sys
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


def deck_text(corner, header, found):
    lines, alters, echoes = [], [], []
    for index, (_, model, parameters) in enumerate(found):
        lines.append(f"vbias{index} well{index} 0 dc 0.6")
        lines.append(f"vgate{index} gate{index} 0 dc 0 ac 1")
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
        found = units(Path(netlist).read_text())
        simulate(folder, [("varactor_q", deck_text(corner, header, found))])
        table = read_log((folder / "varactor_q.log").read_text(), len(found))
    except (MeasureError, OSError) as error:
        print(f"octavco.varactor_q: {error}", file=sys.stderr)
        return 2

    print(f"varactor units at {corner}, {FREQUENCY / 1e9:g} GHz: C fF and Q at VTUNE 0.1 and 1.1 V, least Q")
    for index, (kind, model, parameters) in enumerate(found):
        rows = table[index]
        bias, _, q = min(rows, key=lambda row: row[2])
        print(f"  {kind} {model} {parameters}: {1e15 * rows[0][1]:.1f} / {1e15 * rows[-1][1]:.1f} fF, "
              f"Q {rows[0][2]:.1f} / {rows[-1][2]:.1f}, least {q:.1f} at {bias:g} V")
    worst = least_q(found, table)
    for kind in WELLS.values():
        print(f"{kind}_q_min = {worst[kind][0]:.2f}")
    print(f"varactor_q_min = {min(q for q, _ in worst.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

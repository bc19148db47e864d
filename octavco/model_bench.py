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
from octavco.measure import MeasureError
from octavco.tuning import PROCESSES, deck_text, frequencies, simulate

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
GATES_PER_RING = 8
TANK_A_PHASE = math.pi / 4
OFFSETS_HZ = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
TANKS = "abcd"

# Core A's switching (1, 2) and coupling (3, 4) devices, with the tank side that each
# drives. The four units of a kind share their nets, so unit a stands for all four.
CORE_DEVICES = tuple((f"xdut.xring.xxa_xm{kind}a", 1 if kind in (1, 3) else -1) for kind in range(1, 5))
UNITS = 4

ROOT = Path(__file__).resolve().parent.parent

# Each tank is held at its own DC level through a 1 H feed, which is open at
# the AC frequency, so that .op and .ac see the ring at any point of a cycle.
FEED = """
.subckt tank_feed_{tank} P N CT
vfp fp CT dc {{feed_{tank}/2}}
lfp fp P 1
vfn fn CT dc {{-feed_{tank}/2}}
lfn fn N 1
cp P 0 25f
cn N 0 25f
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
{gates}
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


def inductor():
    """Differential inductance and series resistance of circuits/vco_inductor.spice at its defaults."""
    text = (ROOT / "circuits/vco_inductor.spice").read_text()
    found = re.search(r"^\.param\s+lside=(\S+)\s+qdesign=(\S+)\s+fdesign=(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasureError("circuits/vco_inductor.spice has no '.param lside= qdesign= fdesign=' line")
    side, q, frequency = (number(word) for word in found.groups())
    return 2 * side, 2 * 2 * math.pi * frequency * side / q


def number(word):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", word.lower())
    if not found:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(found[1]) * scales.get(found[2] or "", 1.0)


def gate_network():
    """Resistance and coupling capacitance of one VTUNE varactor gate, from vco_core in circuits/vco_ring.spice.

    The rppd sheet resistance and the MIM density are the kit's typical values, so this part of the
    estimate does not follow the corner.
    """
    text = (ROOT / "circuits/vco_ring.spice").read_text()
    resistor = re.search(r"^xrtp\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE)
    mims = re.findall(r"^xctp\d*\s+P\s+gtp\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE)
    if not resistor or not mims:
        raise MeasureError("circuits/vco_ring.spice has no xrtp rppd gate resistor or no xctp MIMs")
    squares = number(resistor[2]) / number(resistor[1])
    area_um2 = sum(number(w) * number(l) * 1e12 for w, l in mims)
    return RPPD_OHM_PER_SQUARE * squares, MIM_F_PER_UM2 * area_um2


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

def replaced_top(folder, kind, template):
    """circuits/octavco.spice with each tank inductor replaced by a subcircuit of ours, written into the run folder."""
    text = (ROOT / "circuits/octavco.spice").read_text()
    for tank in TANKS:
        text, count = re.subn(rf"^(xl{tank}\s+\S+\s+\S+\s+\S+\s+)vco_inductor\b", rf"\1tank_{kind}_{tank}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"circuits/octavco.spice has no single xl{tank} vco_inductor line to replace")
    path = folder / f"octavco_{kind}s.spice"
    path.write_text(text + "".join(template.format(tank=tank, order=order) for order, tank in enumerate(TANKS, 1)))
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


def head(title, point, top, header, netlist):
    return HEAD.format(title=title, header=header, netlist=netlist, top=top, root=ROOT, range_bit=point.code[0],
                       band_bit=point.code[1], vtune=f"{point.vtune:g}", vcomp=f"{VCOMP:g}", gates=gate_feeds())


def tank_levels(levels):
    """alter lines that hold tank k at the differential DC level levels[k], with its varactor gates and buffer
    inputs at their shares of it."""
    lines = []
    for tank, volts in zip(TANKS, levels):
        half = volts / 2
        lines += [f"alter v.xdut.xl{tank}.vfp dc = {half:.6g}", f"alter v.xdut.xl{tank}.vfn dc = {-half:.6g}"]
        for kind, _ in GATES:
            for side, level in (("p", half), ("n", -half)):
                lines += [f"let level = {level:.6g}*$share_{kind}", f"alter vg{kind}{tank}{side} dc = $&level"]
        for buffer, level in zip(BUFFERS[tank], (half, -half)):
            lines += [f"let level = $trip_{buffer} + {level:.6g}*$share_b", f"alter vbuffer{buffer} dc = $&level"]
    return "\n".join(lines) + "\n"


def ring_levels(amplitude, angle):
    """Tank levels at one angle of a cycle in the forward order, tank k at A cos(angle - (k + 1) pi / 4)."""
    return [amplitude * math.cos(angle - order * math.pi / 4) for order in range(1, 5)]


def offsets(table, highest):
    """The table's tank levels up to highest."""
    return tuple(offset for offset in table if offset <= highest + 1e-9)


def walk_down(levels):
    """Operating points back down a table to 0 V, since one step from its top can fail to converge."""
    return "".join(tank_levels([offset] * 4) + "op\ndestroy all\n" for offset in reversed(levels[:-1]))


def admittance(echo):
    """The AC point at the tank port, then an echo of its conductance and capacitance."""
    return f"""ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let y = 1/(v(xdut.an) - v(xdut.ap))
let g = real(y)
let c = imag(y)/(2*pi*{AC_FREQUENCY:g})
echo "{echo} $&g $&c"
"""


def tank_run(tag, offset):
    return tank_levels([offset] * 4) + f"""op
let tail = -(i(v.xdut.xla.vfp) + i(v.xdut.xla.vfn))
let source = v(xdut.xring.xa_sp)
echo "op_{tag} {offset:g} $&tail $&source"
""" + admittance(f"ac_{tag} {offset:g}") + "destroy all\n"


def tail_deck(corner, point, top, header, netlist):
    """The tail current of core A at the quiescent point, and the passive loss with every tail off."""
    text = head(f"model tail at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V",
                point, top, header, netlist)
    return text + f"""op
let tail = -(i(v.xdut.xla.vfp) + i(v.xdut.xla.vfn))
echo "tail_current $&tail"
alter iback dc = 100u
op
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let g = real(1/(v(xdut.an) - v(xdut.ap)))
echo "tail_loss $&g"
.endc
.end
"""


def table_top(tail, loss):
    """Highest tank level a C-V table needs: 1.2 times the swing that the tail drives into the device loss and
    the inductor's at 1.3 GHz, above every range, and at most 1 V.

    Operating points far beyond the swing can fail to converge (cold, RANGE,BAND 11 at 0.9 V),
    so the tables stop where the swing cannot reach.
    """
    inductance, series_resistance = inductor()
    omega = 2 * math.pi * 1.3e9
    resistance = 1 / (loss + series_resistance / (series_resistance ** 2 + (omega * inductance) ** 2))
    return min(1.0, math.ceil(10 * 1.2 * model.current_limited_amplitude(tail, resistance)) / 10)


def shares():
    """Each MIM's share of the tank swing at its varactor gate and buffer input, and the buffers' trip points."""
    return f"""op
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let ratio_t = real(v(xdut.xring.xa_gtp)/v(xdut.ap))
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
    """C-V tables at VTUNE and beside it, the flicker corner, the passive loss and the tail at VDD +- 25 mV."""
    text = head(f"model tank at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V",
                point, top, header, netlist)

    text += shares()

    # capacitance against the tank's differential level
    main, beside = offsets(OFFSETS, highest), offsets(KVCO_OFFSETS, highest)
    text += "".join(tank_run("main", offset) for offset in main) + walk_down(main)
    for tag, vtune in (("low", point.vtune - KVCO_STEP), ("high", point.vtune + KVCO_STEP)):
        text += f"alter vtune dc = {vtune:g}\n" + "".join(tank_run(tag, offset) for offset in beside) + walk_down(beside)
    text += f"alter vtune dc = {point.vtune:g}\n" + tank_levels([0] * 4)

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
        text += f"""alterparam supply_step = {step:g}
reset
op
let tail = -(i(v.xdut.xla.vfp) + i(v.xdut.xla.vfn))
let source = v(xdut.xring.xa_sp)
echo "supply {step:g} $&tail $&source"
destroy all
"""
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


def white_noise(cycle, inductance, series_resistance, temperature):
    """White current noise at tank A, the inductor's and each angle's port noise turned into a current by the
    port's admittance there, weighted over the cycle as its phase kicks are."""
    omega = 2 * math.pi * AC_FREQUENCY
    currents = [density ** 2 * admittance for density, admittance in zip(cycle["noise"], port_admittances(cycle))]
    devices = model.phase_weighted(cycle["angles"], currents, TANK_A_PHASE)
    inductor_g = series_resistance / (series_resistance ** 2 + (omega * inductance) ** 2)
    return devices + 4 * model.BOLTZMANN * temperature * inductor_g


def noise_factor(white, data, inductance, series_resistance, temperature):
    """F = white current noise / (noise of the tank loss and the inductor's), at the AC frequency."""
    omega = 2 * math.pi * AC_FREQUENCY
    inductor_g = series_resistance / (series_resistance ** 2 + (omega * inductance) ** 2)
    return white / (4 * model.BOLTZMANN * temperature * (inductor_g + data["loss"]))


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

    # pushing through the amplitude
    def swing_at(step):
        tail, source = data["supplies"][step]
        return model.amplitude(tail, resistance, 2 * (vdd + step - source))
    damplitude = (swing_at(PUSH_STEP) - swing_at(-PUSH_STEP)) / (2 * PUSH_STEP)
    delta = 0.01
    dcapacitance = (model.cycle_average(data["voltages"], data["capacitances"], swing + delta)
                    - model.cycle_average(data["voltages"], data["capacitances"], swing - delta)) / (2 * delta)
    pushing = model.pushing(frequency, tank.capacitance, dcapacitance, damplitude, 0.0)

    # phase noise: Leeson, the gate resistors' FM noise, and flicker noise through the swing
    white = white_noise(cycle, inductance, series_resistance, temperature)
    factor = noise_factor(white, data, inductance, series_resistance, temperature)
    flicker = flicker_sources(cycle)
    corner_hz = FLICKER_HZ * model.upconverted_share(cycle["angles"], flicker, white, TANK_A_PHASE)

    # The in-phase part of the flicker current moves the swing, A = I Rp, and the
    # varactors turn that into frequency. The ring's frequency is the mean of its
    # four tanks', whose noise is their own, so a quarter of each tank's reaches it.
    swing_noise = model.in_phase_fundamental(cycle["angles"], flicker, TANK_A_PHASE) * resistance ** 2 / len(TANKS)
    swing_gain = -frequency / (2 * capacitance) * dcapacitance
    power = model.signal_power(swing, resistance)
    gate_resistance, coupling = gate_network()
    noise = {}
    for offset in OFFSETS_HZ:
        leeson = model.leeson(offset, frequency, q, factor, power, corner_hz, temperature)

        # Each of the ring's eight varactors has a gate resistor of its own, so each
        # moves an eighth of KVCO and their noise adds in power.
        gate = GATES_PER_RING * model.gate_noise_density(gate_resistance, coupling, offset, temperature)
        fm = model.fm_noise(offset, gain / GATES_PER_RING, gate)
        conversion = model.fm_noise(offset, swing_gain, swing_noise * FLICKER_HZ / offset)
        noise[offset] = model.add_dbc(float(leeson), float(fm), float(conversion))

    # step error for one tank 1 % heavy
    slope = model.coupling_slope(strength(phi))
    steps = model.step_errors_deg([-0.005, 0, 0, 0], q, phi, slope)

    return {"f0": resonance, "frequency": frequency, "capacitance": capacitance, "q": q, "amplitude": swing,
            "headroom": solved["headroom"], "tail": data["tail"], "phi": phi, "lags": lags, "gain": gain,
            "pushing": pushing, "factor": factor, "flicker": corner_hz, "device_flicker": data["flicker"],
            "noise": noise,
            "step_error": max(abs(step) for step in steps)}


def run(folder, decks):
    """The decks, at most PROCESSES at a time, since signoff runs other benches beside this one."""
    for start in range(0, len(decks), PROCESSES):
        simulate(folder, decks[start:start + PROCESSES])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"octavco.model_bench: {missing.args[0]} is not set; run it through signoff", file=sys.stderr)
        return 2

    points = [Point(code, vtune) for code, vtune in POINTS]
    middle = [(point.code, point.vtune) for point in points if point.mid_band]
    try:
        top = replaced_top(folder, "feed", FEED)
        run(folder, [(f"tail_{point.name}", tail_deck(corner, point, top, header, netlist)) for point in points])
        highest = {}
        for point in points:
            where = folder / f"tail_{point.name}.log"
            text = where.read_text(errors="replace")
            highest[point] = table_top(tagged(text, "tail_current", 1, where)[0][0], tagged(text, "tail_loss", 1, where)[0][0])
        run(folder, [(f"tank_{point.name}", tank_deck(corner, point, top, header, netlist, highest[point]))
                          for point in points]
                 + [(f"transient_{code[0]}{code[1]}", deck_text(corner, VCOMP, [(code, vtune)], header, netlist, ROOT))
                    for code, vtune in middle])
        tanks = {point: read_tank(folder, point, highest[point]) for point in points}
        inductance, series_resistance = inductor()
        solved = {point: solve(tanks[point], vdd, inductance, series_resistance) for point in points}
        run(folder, [(f"cycle_{point.name}", cycle_deck(corner, point, solved[point]["amplitude"], top, header,
                                                             netlist)) for point in points])
        results = {point: evaluate(tanks[point], solved[point], read_cycle(folder, point), vdd, temperature)
                   for point in points}
        measured = frequencies(folder, vdd, VCOMP, middle)
    except (MeasureError, ValueError) as error:
        print(f"octavco.model_bench: {error}", file=sys.stderr)
        return 2

    # every point
    print(f"model at {corner}, VCOMP {VCOMP:g} V; the phase noise is an estimate (Leeson, with .noise at each "
          "angle of a held cycle and fc from the flicker noise that the cycle upconverts), since ngspice has no "
          "periodic noise analysis")
    print("  RANGE BAND VTUNE  C pF    Q     A mV  tail mA  phi deg  f0 GHz   f GHz    transient GHz  error %"
          "  KVCO MHz/V  pushing MHz/V  F     fc kHz  device fc kHz  step deg/%  L(1 MHz) dBc/Hz")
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
              f"{result['step_error']:.3f}       {result['noise'][1e6]:.1f}")

    with open(folder / "model_points.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "range_bit", "band_bit", "vtune", "offset_hz", "pn_dbc"])
        for point, result in results.items():
            for offset, level in result["noise"].items():
                writer.writerow([corner, point.code[0], point.code[1], f"{point.vtune:g}", f"{offset:g}", f"{level:.2f}"])

    worst_noise = model.worst({point.name: result["noise"][1e6] for point, result in results.items()})
    worst_error = model.worst(errors)
    print(f"worst phase noise at 1 MHz: RANGE,BAND,VTUNE {worst_noise[0]}; worst model error: {worst_error[0]}")
    print(f"pn_1mhz_dbc = {worst_noise[1]:.2f}")
    print(f"freq_error_pct = {worst_error[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The model bench's decks: the tail, the C-V tables of the tank and the held cycle."""

import math
import re
from dataclasses import dataclass

from octavco.measure import MeasureError
from octavco.model_netlist import ROOT, gate_network
from octavco.tuning import SETTLE_NS, STOP_NS, whole_deck


VCOMP = 0.0
OFFSETS = tuple(round(0.1 * k, 1) for k in range(11))
KVCO_OFFSETS = tuple(round(0.2 * k, 1) for k in range(6))
ANGLES = 16
AC_FREQUENCY = 1e9
PUSH_STEP = 0.025
KVCO_STEP = 0.05
FLICKER_HZ = 1e6
TANKS = "abcd"
OFFSETS_HZ = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
IREF = 100e-6
IREF_STEP = 5e-6


# Core A's switching (1, 2) and coupling (3, 4) devices, with the tank side that each
# drives. The four units of a kind share their nets, so unit a stands for all four.
CORE_DEVICES = tuple((f"xdut.xring.xxa_xm{kind}a", 1 if kind in (1, 3) else -1) for kind in range(1, 5))
UNITS = 4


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
{gates}{units}{start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every op, ac and noise run starts its operating point over, and some held
* points failed to converge with a planted fault; 1 pS on every node mends them.
{shunt}"""
SHUNT = "option rshunt=1e12\n"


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


# From all-zero node voltages the diode-connected reference takes IREF's 100 uA into a node
# that nothing else holds, and the first Newton step lands where the transistor models
# return NaN, so every operating point of a held deck fell back to gmin stepping, and one
# at a corner or another failed that as well. The held decks therefore start from the
# node voltages of the tail deck's quiescent operating point, which has converged at every
# corner. A nodeset only starts the solve, so the solution is the same within the solver's
# tolerances. The models' inner nodes (named with '#') and branch currents take no nodeset.
def quiescent_start(nodes):
    """.nodeset lines, twenty nodes a line, from {node: volts} of the tail deck's operating point."""
    if not nodes:
        return ""
    items = [f"v({name})={volts:.6g}" for name, volts in sorted(nodes.items()) if "#" not in name]
    return "\n* node voltages of the tail deck's quiescent operating point\n" + "".join(
        ".nodeset " + " ".join(items[start:start + 20]) + "\n" for start in range(0, len(items), 20))


# From the quiescent start an operating point of a held deck still failed now and then
# (one held angle at cold in the runs of the four corners), and the same point converged
# with any small change of the solver's path: more direct iterations, another gmin factor
# or another node shunt. More iterations alone did not mend the table tops at cold and
# fast once the charge path's middle nodes sat on VDD, and 10 pS on every node did. So a
# held deck that fails runs once more with 300 direct Newton iterations in place of 100
# and 10 pS in place of 1 pS on every node, and a second failure fails the bench. 10 pS
# is 1e-5 of the filter resistor's conductance and 1e-8 of a tank's.
SECOND_TRY = "option itl1=300\noption rshunt=1e11\n"


def second_try(text):
    """The held deck text with the second try's option after its node shunt."""
    if text.count(SHUNT) != 1:
        raise MeasureError("a held deck without its one node shunt line has no place for the second try's option")
    return text.replace(SHUNT, SHUNT + SECOND_TRY)


def head(title, point, top, header, netlist, start=None):
    return HEAD.format(title=title, header=header, netlist=netlist, top=top, root=ROOT, range_bit=point.code[0],
                       band_bit=point.code[1], vtune=f"{point.vtune:g}", vcomp=f"{VCOMP:g}", gates=gate_feeds(),
                       units=unit_probes(), start=quiescent_start(start), shunt=SHUNT)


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


# An ac point solves its own operating point from the start, so no op runs before it
# and no table walks back down from its top.
def tank_run(tag, offset, comp_step=0.0):
    return tank_levels([offset] * 4, comp_step) + admittance(f"ac_{tag} {offset:g}") \
        + unit_capacitance(f"units_{tag} {offset:g}") + "destroy all\n"


def tail_deck(corner, point, top, header, netlist):
    """Every node voltage and the tail current of core A at the quiescent point, and the passive loss with every
    tail off."""
    text = head(f"model tail at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V",
                point, top, header, netlist)
    return text + 'op\necho "nodes_begin"\nprint all\necho "nodes_end"\n' + core_a("tail_current") + "alter iback dc = 100u\n" + admittance("tail_loss") \
        + ".endc\n.end\n"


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


def tank_deck(corner, point, top, header, netlist, highest, start=None):
    """C-V tables at VTUNE and beside it, and with the VCOMP gates stepped, the flicker corner, the passive loss
    and the tail at VDD +- 25 mV, each operating point started from the node voltages start when they are given."""
    text = head(f"model tank at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V",
                point, top, header, netlist, start)

    text += shares()

    # capacitance against the tank's differential level
    main, beside = offsets(OFFSETS, highest), offsets(KVCO_OFFSETS, highest)
    text += tank_levels([0] * 4) + "op\n" + core_a("op_main 0") + "destroy all\n"
    text += "".join(tank_run("main", offset) for offset in main)
    for tag, vtune in (("low", point.vtune - KVCO_STEP), ("high", point.vtune + KVCO_STEP)):
        text += f"alter vtune dc = {vtune:g}\n" + "".join(tank_run(tag, offset) for offset in beside)
    text += f"alter vtune dc = {point.vtune:g}\n"
    for tag, step in (("comp_low", -KVCO_STEP), ("comp_high", KVCO_STEP)):
        text += "".join(tank_run(tag, offset, step) for offset in beside)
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
    text += "alter iback dc = 100u\n" + admittance("loss") + "destroy all\n"

    # tail and stack at the two supplies, each its own operating point
    for step in (-PUSH_STEP, PUSH_STEP):
        text += f"alterparam supply_step = {step:g}\nreset\nop\n" + core_a(f"supply {step:g}") + "destroy all\n"
    return text + ".endc\n.end\n"


def cycle_deck(corner, point, amplitude, top, header, netlist, start=None):
    """Every tank held through one cycle of the model's amplitude in the forward order: the core currents,
    tank A's admittance and its noise at each angle, each operating point started from the node voltages start
    when they are given."""
    text = head(f"model cycle at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V, "
                f"{1000 * amplitude:.0f} mV", point, top, header, netlist, start) + shares()

    # round the cycle, each angle an operating point of its own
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


# The tails copy whatever noise NTAIL holds at the offset, and the tail current sets
# the swing, which the varactors turn into frequency. So NTAIL's noise runs at the
# whole VCO's own operating point with its inductors, and two transients at IREF
# -+ IREF_STEP give the frequency's slope against the NTAIL level. ngspice's noise
# analysis does not run on KLU, so the noise runs on the sparse solver.
def bias_deck(corner, point, header, netlist):
    """.noise at NTAIL at each offset, then a transient at each IREF step with NTAIL in its record."""
    text = f"""
alterparam range_bit = {point.code[0]}
alterparam band_bit = {point.code[1]}
alterparam vtune = {point.vtune:g}
reset
option sparse
alter @iref[acmag] = 1
"""
    for offset in OFFSETS_HZ:
        text += f"""noise v(xdut.ntail) iref lin 1 {offset:g} {offset:g} 1
setplot noise1
echo "ntail_noise {offset:g} $&onoise_spectrum $&inoise_spectrum"
destroy all
"""
    text += "option klu\nsave v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(xdut.ntail)\n"
    for side, step in (("low", -IREF_STEP), ("high", IREF_STEP)):
        text += f"""alter iref dc = {IREF + step:g}
tran 5p {STOP_NS}n {SETTLE_NS}n 10p
wrdata {bias_record(point, side)} v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(xdut.ntail)
destroy all
"""
    title = f"model bias at {corner}, RANGE,BAND {point.code[0]}{point.code[1]}, VTUNE {point.vtune:g} V"
    return whole_deck(title, VCOMP, text, header, netlist, ROOT)


def bias_record(point, side):
    return f"bias_{point.name}_{side}.txt"

"""Tuning bench: the range ends for every VCOMP value, the VCOMP that fits them best, and there every code at
both VTUNE ends and KVCO."""

import os
import subprocess
import sys
from pathlib import Path

from octavco.decks import ngspice_trouble
from octavco.measure import MeasureError, load_record, measure_phases, select_outputs

VCOMP_VALUES = (0.0, 0.6, 1.2)
VTUNE_ENDS = (0.1, 1.1)
KVCO_POINTS = (0.55, 0.65)
PROCESSES = 4
CODES = ((0, 0), (0, 1), (1, 0), (1, 1))

# Frequency falls as VTUNE rises and BAND 1 lies above BAND 0, so each range
# ends at its BAND 0 code at the top of VTUNE and its BAND 1 code at the foot.
RANGE_ENDS = {"low_min_ghz": ((0, 0), 1.1), "low_max_ghz": ((0, 1), 0.1),
              "high_min_ghz": ((1, 0), 1.1), "high_max_ghz": ((1, 1), 0.1)}

# A point settles within 20 ns of its kick, to 0.2 MHz of its frequency at 48 ns
# (extracted ring, slow, cold and fast). Ten periods then give the frequency.
CYCLES = 10

# range ends of the specification, GHz
LOW_BOTTOM, LOW_TOP = 0.90, 1.07
HIGH_BOTTOM, HIGH_TOP = 1.05, 1.22

DECK = """* tuning points at {corner}, VCOMP {vcomp} V
.include {header}
.include {netlist}
.include {root}/circuits/vco_inductor.spice
.include {root}/circuits/octavco.spice
.include {root}/benches/fixture.spice
.include {root}/benches/kick.spice
.param supply_step=0 supply_jump=0 jump_ns=1000
.param en_initial=1 enable_ns=0 kick_ns=1 kick_current=3m kick_order=1 kick_step=110p
.param range_bit=0 band_bit=0 vtune=0.6 vcomp={vcomp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
{points}.endc
.end
"""

POINT = """
alterparam range_bit = {range_bit}
alterparam band_bit = {band_bit}
alterparam vtune = {vtune}
reset
tran 5p 36n 20n 10p
wrdata {record} v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
destroy all
"""


def record_name(vcomp, code, vtune):
    return f"point_{vcomp:g}_{code[0]}{code[1]}_{vtune:g}"


def deck_text(corner, vcomp, points, header, netlist, root):
    """One deck that runs each (code, vtune) point at one VCOMP value, each with its own operating point."""
    blocks = "".join(POINT.format(range_bit=code[0], band_bit=code[1], vtune=f"{vtune:g}",
                                  record=record_name(vcomp, code, vtune)) for code, vtune in points)
    return DECK.format(corner=corner, vcomp=f"{vcomp:g}", header=header, netlist=netlist, root=root, points=blocks)


def share(points, processes=PROCESSES):
    """Points dealt out to at most `processes` runs, none of them empty."""
    return [points[k::processes] for k in range(min(processes, len(points)))]


def simulate(folder, decks):
    """Each (name, text) deck in its own ngspice process, side by side, each on one thread.

    ngspice's notes on stderr can land inside a line that the deck echoes, so the
    two streams go to NAME.log and NAME.err, and both are searched for trouble.
    """
    runs = []
    for name, text in decks:
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        out, err = open(folder / f"{name}.log", "w"), open(folder / f"{name}.err", "w")
        runs.append((deck, out, err, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                                      stderr=err, text=True)))

    failed = []
    for deck, out, err, process in runs:
        code = process.wait()
        out.close()
        err.close()
        trouble = ngspice_trouble(Path(out.name).read_text() + "\n" + Path(err.name).read_text())
        if code != 0 or trouble:
            failed.append(f"{deck.name} (exit {code}): {trouble[:2]}")
    if failed:
        raise MeasureError(f"ngspice failed: {'; '.join(failed)}; see the logs in {folder}")


def frequencies(folder, vdd, vcomp, points):
    """{(code, vtune): GHz} of the (code, vtune) points at one VCOMP value."""
    found = {}
    for code, vtune in points:
        name = record_name(vcomp, code, vtune)
        time, signals = load_record(folder / name)
        try:
            result = measure_phases(time, select_outputs(signals), vdd, CYCLES)
        except MeasureError as error:
            raise MeasureError(f"RANGE,BAND {code[0]}{code[1]}, VTUNE {vtune:g} V, VCOMP {vcomp:g} V: {error}")
        found[code, vtune] = result.frequency_hz / 1e9
    return found


def ranges(found):
    """Range ends and the least overlap of the two BAND sub-bands within a range, from the VTUNE ends."""
    def span(range_bit):
        values = [f for (code, vtune), f in found.items() if code[0] == range_bit and vtune in VTUNE_ENDS]
        return min(values), max(values)

    def overlap(range_bit):
        bands = [[found[(range_bit, band), vtune] for vtune in VTUNE_ENDS] for band in (0, 1)]
        return min(max(b) for b in bands) - max(min(b) for b in bands)

    low, high = span(0), span(1)
    return {"low_min_ghz": low[0], "low_max_ghz": low[1], "high_min_ghz": high[0], "high_max_ghz": high[1],
            "overlap_mhz": 1000 * min(overlap(0), overlap(1))}


def kvco(found):
    """{code: MHz/V} at mid-band from the two KVCO points, as a magnitude, since frequency falls as VTUNE rises."""
    low, high = KVCO_POINTS
    return {code: 1000 * abs(found[code, low] - found[code, high]) / (high - low) for code in CODES}


def end_margin(found):
    """Smallest relative margin of the four range ends, from their points alone, negative where one is missed."""
    return min((LOW_BOTTOM - found[RANGE_ENDS["low_min_ghz"]]) / LOW_BOTTOM,
               (found[RANGE_ENDS["low_max_ghz"]] - LOW_TOP) / LOW_TOP,
               (HIGH_BOTTOM - found[RANGE_ENDS["high_min_ghz"]]) / HIGH_BOTTOM,
               (found[RANGE_ENDS["high_max_ghz"]] - HIGH_TOP) / HIGH_TOP)


def choose(table):
    """The VCOMP value of {vcomp: {(code, vtune): GHz}} whose range ends hold the widest margin."""
    return max(table, key=lambda vcomp: end_margin(table[vcomp]))


def check_ends(found):
    """Stop where a range end lies at another point than RANGE_ENDS, since the VCOMP choice read those points."""
    figures = ranges(found)
    for name, point in RANGE_ENDS.items():
        if found[point] != figures[name]:
            raise MeasureError(f"{name} is {figures[name]:.4f} GHz, not at RANGE,BAND {point[0][0]}{point[0][1]} and "
                               f"VTUNE {point[1]:g} V ({found[point]:.4f} GHz), so VCOMP was chosen on the wrong points")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"octavco.tuning: {missing.args[0]} is not set; run it through signoff", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent

    try:
        # the four range ends at each VCOMP value, and the VCOMP with the widest margin
        ends = list(RANGE_ENDS.values())
        simulate(folder, [(f"tuning_{vcomp:g}", deck_text(corner, vcomp, ends, header, netlist, root))
                          for vcomp in VCOMP_VALUES])
        table = {vcomp: frequencies(folder, vdd, vcomp, ends) for vcomp in VCOMP_VALUES}
        chosen = choose(table)

        # there, the other VTUNE end of each code and the KVCO points
        rest = [(code, vtune) for code in CODES for vtune in VTUNE_ENDS if (code, vtune) not in ends]
        rest += [(code, vtune) for code in CODES for vtune in KVCO_POINTS]
        simulate(folder, [(f"chosen_{k}", deck_text(corner, chosen, points, header, netlist, root))
                          for k, points in enumerate(share(rest))])
        table[chosen] |= frequencies(folder, vdd, chosen, rest)
        check_ends(table[chosen])
        slopes = kvco(table[chosen])
    except MeasureError as error:
        print(f"octavco.tuning: {error}", file=sys.stderr)
        return 2

    # every point, GHz, with a dash where a VCOMP value ran only the range ends
    print(f"tuning at {corner}: VCOMP V, RANGE BAND, GHz at VTUNE " + " and ".join(f"{v:g} V" for v in VTUNE_ENDS))
    for vcomp, found in table.items():
        for code in CODES:
            cells = (f"{found[code, v]:.4f}" if (code, v) in found else "   -  " for v in VTUNE_ENDS)
            print(f"  {vcomp:g}  {code[0]}{code[1]}  " + "  ".join(cells))

    # chosen VCOMP and its figures
    for name, value in ranges(table[chosen]).items():
        print(f"{name} = {value:.4f}")
    print(f"vcomp_v = {chosen:g}")
    for code, slope in slopes.items():
        print(f"kvco{code[0]}{code[1]}_mhz_per_v = {slope:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

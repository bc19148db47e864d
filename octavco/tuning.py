"""Tuning bench: the range ends for the VCOMP values that a search visits, the VCOMP that fits them best, and
there every code on a VTUNE grid with its KVCO."""

import os
import subprocess
import sys
from pathlib import Path

from octavco.decks import ngspice_trouble, signoff_environment
from octavco.measure import MeasureError, load_record, measure_phases, select_outputs

VCOMP_VALUES = (0.0, 0.6, 1.2)
VTUNE_ENDS = (0.1, 1.1)
KVCO_POINTS = (0.3, 0.5, 0.7, 0.9)
KVCO_AT = (0.2, 0.4, 0.6, 0.8, 1.0)
PROCESSES = 4
REST_PROCESSES = 5
CODES = ((0, 0), (0, 1), (1, 0), (1, 1))

# Frequency falls as VTUNE rises and BAND 1 lies above BAND 0, so each range
# ends at its BAND 0 code at the top of VTUNE and its BAND 1 code at the foot.
RANGE_ENDS = {"low_min_ghz": ((0, 0), 1.1), "low_max_ghz": ((0, 1), 0.1),
              "high_min_ghz": ((1, 0), 1.1), "high_max_ghz": ((1, 1), 0.1)}

# The slowest point, the lowest band at slow and VTUNE 1.1 V, settles within 0.02 % of
# its frequency at 36 ns by 12 ns after a kick of 15 mA. Eight periods then give the frequency.
SETTLE_NS = 12
STOP_NS = 24
CYCLES = 8

# range ends of the specification, GHz
LOW_BOTTOM, LOW_TOP = 0.90, 1.07
HIGH_BOTTOM, HIGH_TOP = 1.05, 1.22

DECK = """* {title}
.include {header}
.include {netlist}
.include {root}/circuits/vco_inductor.spice
.include {root}/circuits/octavco.spice
.include {root}/benches/fixture.spice
.include {root}/benches/kick.spice
.param supply_step=0 supply_jump=0 jump_ns=1000
.param en_initial=1 enable_ns=0 kick_ns=1 kick_current=15m kick_order=1 kick_step=110p
.param range_bit=0 band_bit=0 vtune=0.6 vcomp={vcomp}
.options klu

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
tran 5p {stop}n {settle}n 10p
wrdata {record} v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
destroy all
"""


def record_name(vcomp, code, vtune):
    return f"point_{vcomp:g}_{code[0]}{code[1]}_{vtune:g}"


def deck_text(corner, vcomp, points, header, netlist, root):
    """One deck that runs each (code, vtune) point at one VCOMP value, each with its own operating point."""
    blocks = "".join(POINT.format(range_bit=code[0], band_bit=code[1], vtune=f"{vtune:g}", stop=STOP_NS,
                                  settle=SETTLE_NS, record=record_name(vcomp, code, vtune)) for code, vtune in points)
    return whole_deck(f"tuning points at {corner}, VCOMP {vcomp:g} V", vcomp, blocks, header, netlist, root)


def whole_deck(title, vcomp, blocks, header, netlist, root):
    """The whole VCO in its fixture at one VCOMP value, with the kick, running the control blocks given."""
    return DECK.format(title=title, vcomp=f"{vcomp:g}", header=header, netlist=netlist, root=root, points=blocks)


def process_cap(wanted):
    """wanted, or OCTAVCO_PROCESSES where that is smaller, for a machine shared with other runs."""
    given = os.environ.get("OCTAVCO_PROCESSES")
    if given is None:
        return wanted
    if not given.isdigit() or int(given) < 1:
        raise MeasureError(f"OCTAVCO_PROCESSES is {given!r}, not a whole number of at least 1")
    return min(wanted, int(given))


def share(points, processes=PROCESSES):
    """Points dealt out to at most `processes` runs, none of them empty."""
    processes = process_cap(processes)
    return [points[k::processes] for k in range(min(processes, len(points)))]


def failures(folder, decks):
    """Each (name, text) deck in its own ngspice process, side by side, each on one thread, and the
    {name: reason} of those that failed.

    ngspice's notes on stderr can land inside a line that the deck echoes, so the
    two streams go to NAME.log and NAME.err, and both are searched for trouble.
    Each run's user CPU in seconds goes to NAME.cpu, for the run-time table.
    """
    runs = []
    for name, text in decks:
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        out, err = open(folder / f"{name}.log", "w"), open(folder / f"{name}.err", "w")
        runs.append((deck, out, err, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                                      stderr=err, text=True)))

    failed = {}
    for deck, out, err, process in runs:
        _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
        (folder / f"{deck.stem}.cpu").write_text(f"{usage.ru_utime:.2f}\n")
        out.close()
        err.close()
        trouble = ngspice_trouble(Path(out.name).read_text() + "\n" + Path(err.name).read_text())
        if code != 0 or trouble:
            failed[deck.stem] = f"{deck.name} (exit {code}): {trouble[:2]}"
    return failed


def simulate(folder, decks):
    """Each (name, text) deck as failures() runs it; any failed deck fails the bench."""
    failed = failures(folder, decks)
    if failed:
        raise MeasureError(f"ngspice failed: {'; '.join(failed.values())}; see the logs in {folder}")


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
    """{(code, vtune): MHz/V} at each KVCO_AT point from the grid points 0.1 V either side, as a magnitude."""
    slopes = {}
    for code in CODES:
        for vtune in KVCO_AT:
            low, high = round(vtune - 0.1, 2), round(vtune + 0.1, 2)
            slopes[code, vtune] = 1000 * abs(found[code, low] - found[code, high]) / (high - low)
    return slopes


def kvco_name(code, vtune):
    """Figure name of KVCO in one code at one VTUNE, such as kvco01_0v6_mhz_per_v."""
    return f"kvco{code[0]}{code[1]}_{vtune:.1f}".replace(".", "v") + "_mhz_per_v"


def kvco_ratio(slopes):
    """Largest over least KVCO of any code across KVCO_AT."""
    ratios = []
    for code in CODES:
        values = [slopes[code, vtune] for vtune in KVCO_AT]
        if min(values) <= 0:
            raise MeasureError(f"RANGE,BAND {code[0]}{code[1]} has no slope somewhere on the VTUNE grid")
        ratios.append(max(values) / min(values))
    return max(ratios)


END_LIMITS = {"low_min_ghz": (LOW_BOTTOM, -1), "low_max_ghz": (LOW_TOP, 1),
              "high_min_ghz": (HIGH_BOTTOM, -1), "high_max_ghz": (HIGH_TOP, 1)}


def end_margin(found, *names):
    """Smallest relative margin of the named range ends (all four by default), from their points alone,
    negative where one is missed."""
    margins = []
    for name in names or tuple(RANGE_ENDS):
        limit, sign = END_LIMITS[name]
        margins.append(sign * (found[RANGE_ENDS[name]] - limit) / limit)
    return min(margins)


def choose(table):
    """The VCOMP value of {vcomp: {(code, vtune): GHz}} whose range ends hold the widest margin."""
    return max(table, key=lambda vcomp: end_margin(table[vcomp]))


def next_vcomp(found):
    """The VCOMP value that the search tries after 0.6 V, on the side that the worst range end asks for.

    A higher VCOMP adds capacitance at every point, so each top end's margin falls with it and each bottom
    end's margin rises. Where a top end is the worst at 0.6 V, 1.2 V can only be worse, and 0 V is the one
    to try, and the other way round, so two values give the choice that all three would.
    """
    margins = {name: end_margin({point: found[point]}, name) for name, point in RANGE_ENDS.items()}
    worst = min(margins, key=margins.get)
    return VCOMP_VALUES[0] if worst in ("low_max_ghz", "high_max_ghz") else VCOMP_VALUES[-1]


def check_ends(found):
    """Stop where a range end lies at another point than RANGE_ENDS, since the VCOMP choice read those points."""
    figures = ranges(found)
    for name, point in RANGE_ENDS.items():
        if found[point] != figures[name]:
            raise MeasureError(f"{name} is {figures[name]:.4f} GHz, not at RANGE,BAND {point[0][0]}{point[0][1]} and "
                               f"VTUNE {point[1]:g} V ({found[point]:.4f} GHz), so VCOMP was chosen on the wrong points")


def main():
    given = signoff_environment("octavco.tuning", "DIR", "CORNER", "VDD", "HEADER", "NETLIST")
    if given is None:
        return 2
    folder, corner, vdd, header, netlist = given
    folder, vdd = Path(folder), float(vdd)
    root = Path(__file__).resolve().parent.parent

    try:
        # the four range ends at 0.6 V, then on the side that the worst end asks for
        ends = list(RANGE_ENDS.values())
        table = {}
        vcomp = VCOMP_VALUES[1]
        for _ in range(2):
            simulate(folder, [(f"tuning_{vcomp:g}_{k}", deck_text(corner, vcomp, points, header, netlist, root))
                              for k, points in enumerate(share(ends))])
            table[vcomp] = frequencies(folder, vdd, vcomp, ends)
            vcomp = next_vcomp(table[vcomp])
        chosen = choose(table)

        # there, every code on the VTUNE grid
        rest = [(code, vtune) for code in CODES for vtune in VTUNE_ENDS if (code, vtune) not in ends]
        rest += [(code, vtune) for code in CODES for vtune in KVCO_POINTS]
        simulate(folder, [(f"chosen_{k}", deck_text(corner, chosen, points, header, netlist, root))
                          for k, points in enumerate(share(rest, REST_PROCESSES))])
        table[chosen] |= frequencies(folder, vdd, chosen, rest)
        check_ends(table[chosen])
        slopes = kvco(table[chosen])
        ratio = kvco_ratio(slopes)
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
    for (code, vtune), slope in slopes.items():
        print(f"{kvco_name(code, vtune)} = {slope:.1f}")
    print(f"kvco_ratio = {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Tuning bench: each code at both VTUNE ends for every VCOMP value, and the VCOMP that fits the ranges best."""

import os
import subprocess
import sys
from pathlib import Path

from octavco.measure import MeasureError, load_record, measure_phases, select_outputs

VCOMP_VALUES = (0.0, 0.6, 1.2)
VTUNE_ENDS = (0.1, 1.1)
CODES = ((0, 0), (0, 1), (1, 0), (1, 1))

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
foreach range_value 0 1
  foreach band_value 0 1
    foreach vtune_value {vtune_values}
      alterparam range_bit = $range_value
      alterparam band_bit = $band_value
      alterparam vtune = $vtune_value
      reset
      tran 5p 48n 20n 10p
      wrdata point_{vcomp}_{{$range_value}}{{$band_value}}_{{$vtune_value}} v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
      destroy all
    end
  end
end
.endc
.end
"""


def record_name(vcomp, code, vtune):
    return f"point_{vcomp:g}_{code[0]}{code[1]}_{vtune:g}"


def simulate(folder, root, corner, header, netlist):
    """One ngspice run for each VCOMP value, side by side, each on one thread."""
    runs = []
    for vcomp in VCOMP_VALUES:
        deck = folder / f"tuning_{vcomp:g}.sp"
        deck.write_text(DECK.format(corner=corner, vcomp=f"{vcomp:g}", header=header, netlist=netlist, root=root,
                                    vtune_values=" ".join(f"{v:g}" for v in VTUNE_ENDS)))
        log = open(folder / f"tuning_{vcomp:g}.log", "w")
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT, text=True)))

    failed = []
    for deck, log, process in runs:
        code = process.wait()
        log.close()
        text = Path(log.name).read_text()
        trouble = [line for line in text.splitlines()
                   if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if code != 0 or trouble:
            failed.append(f"{deck.name} (exit {code}): {trouble[:2]}")
    if failed:
        raise MeasureError(f"ngspice failed: {'; '.join(failed)}; see the logs in {folder}")


def frequencies(folder, vdd, vcomp):
    """{(code, vtune): GHz} at one VCOMP value."""
    found = {}
    for code in CODES:
        for vtune in VTUNE_ENDS:
            name = record_name(vcomp, code, vtune)
            time, signals = load_record(folder / name)
            try:
                result = measure_phases(time, select_outputs(signals), vdd)
            except MeasureError as error:
                raise MeasureError(f"RANGE,BAND {code[0]}{code[1]}, VTUNE {vtune:g} V, VCOMP {vcomp:g} V: {error}")
            found[code, vtune] = result.frequency_hz / 1e9
    return found


def ranges(found):
    """Range ends and the least overlap of the two BAND sub-bands within a range."""
    def span(range_bit):
        values = [f for (code, _), f in found.items() if code[0] == range_bit]
        return min(values), max(values)

    def overlap(range_bit):
        bands = [[found[(range_bit, band), vtune] for vtune in VTUNE_ENDS] for band in (0, 1)]
        return min(max(b) for b in bands) - max(min(b) for b in bands)

    low, high = span(0), span(1)
    return {"low_min_ghz": low[0], "low_max_ghz": low[1], "high_min_ghz": high[0], "high_max_ghz": high[1],
            "overlap_mhz": 1000 * min(overlap(0), overlap(1))}


def worst_margin(figures):
    """Smallest relative margin to the range ends, negative where one is missed.

    The overlap counts as a share of the frequency where the two ranges meet, so that
    every term is relative.
    """
    return min((LOW_BOTTOM - figures["low_min_ghz"]) / LOW_BOTTOM,
               (figures["low_max_ghz"] - LOW_TOP) / LOW_TOP,
               (HIGH_BOTTOM - figures["high_min_ghz"]) / HIGH_BOTTOM,
               (figures["high_max_ghz"] - HIGH_TOP) / HIGH_TOP,
               figures["overlap_mhz"] / (1000 * HIGH_BOTTOM))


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
        simulate(folder, root, corner, header, netlist)
        table = {vcomp: frequencies(folder, vdd, vcomp) for vcomp in VCOMP_VALUES}
    except MeasureError as error:
        print(f"octavco.tuning: {error}", file=sys.stderr)
        return 2

    # every point, GHz
    print(f"tuning at {corner}: VCOMP V, RANGE BAND, GHz at VTUNE " + " and ".join(f"{v:g} V" for v in VTUNE_ENDS))
    for vcomp, found in table.items():
        for code in CODES:
            print(f"  {vcomp:g}  {code[0]}{code[1]}  " + "  ".join(f"{found[code, v]:.4f}" for v in VTUNE_ENDS))

    # VCOMP choice
    chosen = max(VCOMP_VALUES, key=lambda vcomp: worst_margin(ranges(table[vcomp])))
    for name, value in ranges(table[chosen]).items():
        print(f"{name} = {value:.4f}")
    print(f"vcomp_v = {chosen:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

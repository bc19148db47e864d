"""Figures of the sign-off benches from the records that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from octavco.measure import (HIGH_RAIL, LOW_RAIL, MeasureError, load_record, measure_phases, reaches_rails,
                             rising_crossings, select_outputs, working)

CODES = ("00", "01", "10", "11")
PUSH_STEP_V = 0.05


def record(folder, name):
    """Time and the eight outputs of one record. A record that can't be read stops the bench."""
    time, signals = load_record(folder / name)
    return time, select_outputs(signals)


def window(time, outputs, start, stop):
    keep = (time >= start) & (time <= stop)
    return time[keep], [values[keep] for values in outputs]


def results_of(folder, records, vdd):
    """{key: PhaseResult or the reason it has none} for records given as {key: file name}."""
    results = {}
    for key, name in records.items():
        time, outputs = record(folder, name)
        try:
            results[key] = measure_phases(time, outputs, vdd)
        except MeasureError as error:
            results[key] = str(error)
    return results


def code_results(folder, stem, vdd):
    """{code: PhaseResult or the reason it has none} for the four RANGE, BAND codes."""
    return results_of(folder, {code: f"{stem}_{code}" for code in CODES}, vdd)


def print_codes(results, title):
    for code, result in results.items():
        if isinstance(result, str):
            print(f"{title} RANGE,BAND {code}: not measured, {result}", file=sys.stderr)
        else:
            print(f"code{code}_freq_ghz = {result.frequency_hz / 1e9:.6f}")
            print(f"code{code}_step_error_deg = {result.step_error_deg:.3f}")
            if not result.in_order:
                print(f"{title} RANGE,BAND {code}: phases out of order", file=sys.stderr)
            if not result.rail_to_rail:
                print(f"{title} RANGE,BAND {code}: outputs not rail to rail", file=sys.stderr)


def octaphase(folder, vdd, arguments):
    results = code_results(folder, "octaphase", vdd)
    print_codes(results, "octaphase")
    print(f"working_codes = {sum(not isinstance(r, str) and working(r) for r in results.values())}")


def reverse(folder, vdd, arguments):
    results = code_results(folder, "reverse", vdd)
    print_codes(results, "reverse start")
    print(f"forward_codes = {sum(not isinstance(r, str) and r.in_order for r in results.values())}")


STEADY_TENTHS = (6, 11)   # VTUNE of benches/steady.sp's records, in tenths of a volt


def steady(folder, vdd, arguments):
    """Tuning points where the ring, started from the enabled operating point, has eight phases."""
    results = results_of(folder, {tenths: f"steady_{tenths}" for tenths in STEADY_TENTHS}, vdd)
    for tenths, result in results.items():
        title = f"steady VTUNE {tenths / 10:g} V"
        if isinstance(result, str):
            print(f"{title}: not measured, {result}", file=sys.stderr)
        elif not working(result):
            print(f"{title}: {'phases out of order' if not result.in_order else 'outputs not rail to rail'}",
                  file=sys.stderr)
    print(f"working_points = {sum(not isinstance(r, str) and working(r) for r in results.values())}")


PHASE_CYCLES = 10   # benches/phase.sp records 14 ns, eleven periods or more at VTUNE 0.6 V


def phase(folder, vdd, arguments):
    result = measure_phases(*record(folder, "phase_record"), vdd, cycles=PHASE_CYCLES)
    if not result.rail_to_rail:
        raise MeasureError("an output does not switch rail to rail, so its phase is not the mixer's")
    print(f"freq_ghz = {result.frequency_hz / 1e9:.6f}")
    print(f"step_error_deg = {result.step_error_deg:.3f}")


def tail_holds(time, values, edges, vdd):
    """True when the part-cycle after the last rising edge still swings as a full cycle would.

    The high half must reach the upper rail once the tail is past its middle, the low
    half the lower rail once the tail is nearly a period long, and a tail longer than
    1.2 periods has lost an edge.
    """
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    tail = values[np.searchsorted(time, edges[-1]):]
    share = (time[-1] - edges[-1]) / period
    if share > 1.2:
        return False
    if share >= 0.35 and tail.max() <= HIGH_RAIL * vdd:
        return False
    if share >= 0.85 and tail.min() >= LOW_RAIL * vdd:
        return False
    return True


def settle_time(time, outputs, vdd, cycles=20):
    """Earliest time from which every output switches rail to rail in each cycle to the end of the record."""
    settled = []
    for k, values in enumerate(outputs):
        edges = rising_crossings(time, values, vdd / 2)
        if len(edges) < 2:
            raise MeasureError(f"OUT{k} has fewer than two rising edges")
        if not tail_holds(time, values, edges, vdd):
            raise MeasureError(f"OUT{k} stops switching rail to rail after its last rising edge")
        good = [reaches_rails(time, values, edges[i:i + 2], vdd) for i in range(len(edges) - 1)]
        run = 0
        while run < len(good) and good[len(good) - 1 - run]:
            run += 1
        if run < cycles:
            raise MeasureError(f"OUT{k} switches rail to rail in only its last {run} cycles, fewer than {cycles}")
        settled.append(edges[len(edges) - 1 - run])
    return max(settled)


def startup(folder, vdd, arguments):
    time, outputs = record(folder, "startup_record")

    # An oscillator that never settles has no settle time, and the row reads
    # it as not measured. The deck's swing figure still stands.
    try:
        settled = settle_time(time, outputs, vdd)
    except MeasureError as error:
        print(f"octavco.bench startup: no settle time, {error}", file=sys.stderr)
        return
    print(f"settle_ns = {(settled - arguments.enable_ns * 1e-9) * 1e9:.3f}")


def pushing(folder, vdd, arguments):
    """Static pushing from two supplies, and fast pushing from a supply step in one run."""
    start, stop = arguments.window_ns[0] * 1e-9, arguments.window_ns[1] * 1e-9
    frequency = {}
    for name in ("low", "high", "step"):
        time, outputs = window(*record(folder, f"pushing_{name}"), start, stop)
        frequency[name] = measure_phases(time, outputs, vdd).frequency_hz
    static = abs(frequency["high"] - frequency["low"]) / PUSH_STEP_V / 1e6
    fast = abs(frequency["step"] - frequency["low"]) / PUSH_STEP_V / 1e6
    print(f"freq_ghz = {frequency['low'] / 1e9:.6f}")
    print(f"pushing_mhz_per_v = {static:.3f}")
    print(f"ripple_mhz_per_v = {fast:.3f}")


BENCHES = {"octaphase": octaphase, "reverse": reverse, "steady": steady, "phase": phase, "startup": startup, "pushing": pushing}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octavco.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path, default=None, help="records (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--enable-ns", type=float, default=2.0, help="time of the enable edge")
    parser.add_argument("--window-ns", type=float, nargs=2, default=(31.0, 58.0), help="pushing window")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.folder or Path(os.environ["SIGNOFF_DIR"])
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"octavco.bench: no --folder or --vdd and no {missing.args[0]}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments.bench](folder, vdd, arguments)
    except MeasureError as error:
        print(f"octavco.bench {arguments.bench}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

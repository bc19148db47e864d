"""Model bench: the tank of each model point from .op, .ac and .noise of the extracted ring, the model's
frequency and phase noise from it, and a transient at mid-band in every code to hold the model to."""

import csv
import math
import sys
from pathlib import Path

from octavco import model
from octavco.decks import signoff_environment
from octavco.measure import MeasureError
from octavco.model_decks import (FEED, SECOND_TRY, VCOMP, Point, bias_deck, cycle_deck, replaced_top, second_try,
                                  tail_deck, tank_deck)
from octavco.model_evaluation import REPORT_HZ, evaluate, solve, table_top
from octavco.model_logs import block, read_bias, read_cycle, read_tank, tagged
from octavco.model_netlist import GATE_KINDS, ROOT, collapsed_netlist, inductor, simulated_netlist, winding_capacitance
from octavco.tuning import PROCESSES, deck_text, failures, frequencies, process_cap


# mid-band in every code, and the lowest band
POINTS = (((0, 0), 0.6), ((0, 1), 0.6), ((1, 0), 0.6), ((1, 1), 0.6), ((0, 0), 1.1))


HELD = ("tank_", "cycle_")


def run(folder, decks, processes=PROCESSES):
    """The decks, at most `processes` at a time, since signoff runs other benches beside this one. A held deck
    that fails runs once more from second_try(), its first run's files kept as NAME.first.*; any other failure, or
    a second one, fails the bench."""
    for start in range(0, len(decks), processes):
        batch = decks[start:start + processes]
        failed = failures(folder, batch)
        final = {name: reason for name, reason in failed.items() if not name.startswith(HELD)}
        again = [(name, second_try(text)) for name, text in batch if name in failed and name.startswith(HELD)]
        for name, _ in again:
            print(f"octavco.model_bench: {failed[name]}; run once more with {', '.join(SECOND_TRY.strip().splitlines())}", file=sys.stderr)
            for suffix in ("sp", "log", "err", "cpu"):
                (folder / f"{name}.{suffix}").replace(folder / f"{name}.first.{suffix}")
        if again:
            final |= failures(folder, again)
        if final:
            raise MeasureError(f"ngspice failed: {'; '.join(final.values())}; see the logs in {folder}")


def model_run(folder, corner, vdd, temperature, header, netlist, points, transients=(), processes=PROCESSES):
    """{point: evaluate()} of each point, with the (code, vtune) transients of the bench run beside the tank decks."""
    winding_p, winding_n = winding_capacitance()
    top = replaced_top(folder, "feed", FEED, winding_p=winding_p, winding_n=winding_n)
    netlist = collapsed_netlist(netlist, folder)
    run(folder, [(f"tail_{point.name}", tail_deck(corner, point, top, header, netlist)) for point in points],
        processes)
    highest, start = {}, {}
    for point in points:
        where = folder / f"tail_{point.name}.log"
        text = where.read_text(errors="replace")
        highest[point] = table_top(tagged(text, "tail_current", 2, where)[0][0], tagged(text, "tail_loss", 2, where)[0][0])
        start[point] = block(text, "nodes_begin", "nodes_end", where)
    run(folder, [(f"tank_{point.name}", tank_deck(corner, point, top, header, netlist, highest[point], start[point]))
                 for point in points]
        + [(f"bias_{point.name}", bias_deck(corner, point, header, netlist)) for point in points]
        + [(f"transient_{code[0]}{code[1]}", deck_text(corner, VCOMP, [(code, vtune)], header, netlist, ROOT))
           for code, vtune in transients], processes)
    tanks = {point: read_tank(folder, point, highest[point]) for point in points}
    biases = {point: read_bias(folder, point, vdd) for point in points}
    inductance, series_resistance = inductor()
    solved = {point: solve(tanks[point], vdd, inductance, series_resistance) for point in points}
    run(folder, [(f"cycle_{point.name}", cycle_deck(corner, point, solved[point]["amplitude"], top, header, netlist,
                                                             start[point]))
                 for point in points], processes)
    return {point: evaluate(tanks[point], solved[point], read_cycle(folder, point), biases[point], vdd, temperature)
            for point in points}


def figure_lines(results, errors):
    """The worst phase noise and model error, and the FM noise of the gate resistors and of the tail bias at each
    point and at worst."""
    worst_noise = model.worst({point.name: result["noise"][REPORT_HZ] for point, result in results.items()})
    worst_error = model.worst(errors)
    worst_gate = model.worst({point.name: result["fm_gate"][REPORT_HZ] for point, result in results.items()})
    worst_bias = model.worst({point.name: result["fm_bias"][REPORT_HZ] for point, result in results.items()})
    lines = [f"worst phase noise at 1 MHz: RANGE,BAND,VTUNE {worst_noise[0]}; worst model error: {worst_error[0]}; "
             f"worst gate FM noise at 1 MHz: {worst_gate[0]}; worst tail bias FM noise at 1 MHz: {worst_bias[0]}"]
    lines += [f"fm_gate_dbc_{point.figure} = {result['fm_gate'][REPORT_HZ]:.2f}" for point, result in results.items()]
    lines += [f"fm_bias_dbc_{point.figure} = {result['fm_bias'][REPORT_HZ]:.2f}" for point, result in results.items()]
    lines += [f"pn_1mhz_dbc = {worst_noise[1]:.2f}", f"freq_error_pct = {worst_error[1]:.3f}",
              f"fm_gate_dbc = {worst_gate[1]:.2f}", f"fm_bias_dbc = {worst_bias[1]:.2f}"]
    return lines


def bias_lines(results):
    """A table of each point's phase noise parts at 1 MHz and the tail bias behind its own part."""
    lines = ["phase noise parts at 1 MHz: the tanks (white, flicker and their swing conversion), the varactor gate "
             "resistors, and the tail bias, whose NTAIL noise from .noise moves every tail at the offset, times "
             "the frequency's slope against NTAIL from transients at IREF -+ 5 uA",
             "  RANGE BAND VTUNE  tanks dBc/Hz  gates dBc/Hz  bias dBc/Hz  total dBc/Hz  NTAIL nV/rtHz  "
             "at IREF pA/rtHz  df/dNTAIL MHz/V  df/dIREF MHz/uA"]
    for point, result in results.items():
        lines.append(f"  {point.code[0]}     {point.code[1]}    {point.vtune:<4g}  "
                     f"{result['tank_part'][REPORT_HZ]:12.1f}  {result['fm_gate'][REPORT_HZ]:12.1f}  "
                     f"{result['fm_bias'][REPORT_HZ]:11.1f}  {result['noise'][REPORT_HZ]:12.1f}  "
                     f"{1e9 * result['ntail_noise']:13.3f}  {1e12 * result['iref_noise']:15.3f}  "
                     f"{result['bias_slope'] / 1e6:15.1f}  "
                     f"{result['iref_slope'] / 1e12:15.3f}")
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
        processes = process_cap(PROCESSES)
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
    print("\n".join(bias_lines(results)))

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

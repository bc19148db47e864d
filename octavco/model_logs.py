"""The model bench's records: the tagged lines and noise blocks that its decks echo."""

import math
import re

import numpy as np

from octavco.measure import MeasureError, load_record, measure_phases, select_outputs
from octavco.model_decks import (AC_FREQUENCY, ANGLES, FLICKER_HZ, KVCO_OFFSETS, OFFSETS, OFFSETS_HZ, PUSH_STEP,
                                 WELLS, bias_record, cycle_angles, device_noise, offsets)
from octavco.tuning import CYCLES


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
        raise MeasureError(f"{where}: no {begin} ... {end} block, so the analysis did not run to its end")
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


def read_bias(folder, point, vdd):
    """NTAIL's noise density at each offset, alone and referred to IREF, and (frequency, mean NTAIL level) at each
    IREF step."""
    where = folder / f"bias_{point.name}.log"
    try:
        text = where.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{where}: no bias record: {error}") from None
    rows = tagged(text, "ntail_noise", 3, where)
    if [row[0] for row in rows] != list(OFFSETS_HZ):
        raise MeasureError(f"{where}: the ntail_noise lines hold the offsets {[row[0] for row in rows]}, "
                           f"not {list(OFFSETS_HZ)}")

    steps = {}
    for side in ("low", "high"):
        record = folder / bias_record(point, side)
        time, signals = load_record(record)
        lowered = {name.lower(): values for name, values in signals.items()}
        if "v(xdut.ntail)" not in lowered:
            raise MeasureError(f"{record}: no v(xdut.ntail)")
        try:
            result = measure_phases(time, select_outputs(signals), vdd, CYCLES)
        except MeasureError as error:
            raise MeasureError(f"{record}: {error}") from None
        level = np.trapezoid(lowered["v(xdut.ntail)"], time) / (time[-1] - time[0])
        steps[side] = (result.frequency_hz, float(level))
    return {"noise": {row[0]: row[1] for row in rows}, "referred": {row[0]: row[2] for row in rows}, "steps": steps}

"""Frequency and phase steps of the eight VCO outputs from their VDD/2 crossings."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASES = 8
STEP_DEG = 360 / PHASES
ORDER_TOLERANCE_DEG = 10
FREQUENCY_TOLERANCE = 0.01
LOW_RAIL = 0.1
HIGH_RAIL = 0.9


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class PhaseResult:
    frequency_hz: float
    steps_deg: tuple[float, ...]
    step_error_deg: float
    in_order: bool
    rail_to_rail: bool


def load_record(path):
    """Read an ngspice wrdata record (wr_singlescale, wr_vecnames) as (time, {name: values})."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read record: {error}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty record")

    # header
    header_number, names = rows[0]
    if is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first vector is {names[0]!r}, not time")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: header names a vector twice")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # data rows
    data = np.empty((len(rows) - 1, len(names)))
    numbers = [number for number, _ in rows[1:]]
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric field") from None

    # values and time axis
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise MeasureError(f"{path}: line {numbers[np.argmin(finite)]} holds NaN or infinity")
    time = data[:, 0]
    increasing = np.diff(time) > 0
    if not increasing.all():
        raise MeasureError(
            f"{path}: time does not increase at line {numbers[np.argmin(increasing) + 1]}")

    return time, {name: data[:, column] for column, name in enumerate(names[1:], 1)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, values, level, edge="rising"):
    """Times where values cross level, interpolated linearly between samples."""
    if edge == "falling":
        return crossings(time, -np.asarray(values, float), -level)
    if edge != "rising":
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")

    time = np.asarray(time, float)
    values = np.asarray(values, float)
    below = values < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_crossings(time, values, level):
    return crossings(time, values, level, "rising")


def falling_crossings(time, values, level):
    return crossings(time, values, level, "falling")


def measure_phases(time, outputs, vdd, cycles=20):
    """Frequency, phase steps and swing of OUT0..OUT7 over the last cycles periods."""
    if len(outputs) != PHASES:
        raise MeasureError(f"expected {PHASES} outputs, got {len(outputs)}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"VDD must be a positive voltage, not {vdd}")
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, not {cycles}")
    time = np.asarray(time, float)
    outputs = [np.asarray(values, float) for values in outputs]
    for k, values in enumerate(outputs):
        if values.shape != time.shape:
            raise MeasureError(f"OUT{k} has {values.size} samples, time has {time.size}")
        if not np.isfinite(values).all():
            raise MeasureError(f"OUT{k} holds NaN or infinity")

    # rising edges at VDD/2
    edges = [rising_crossings(time, values, vdd / 2) for values in outputs]
    for k, times in enumerate(edges):
        if times.size == 0:
            raise MeasureError(f"OUT{k} never rises through VDD/2")
        if times.size < cycles + 2:
            raise MeasureError(
                f"OUT{k} has {times.size - 1} full periods, the measurement needs {cycles + 1}")

    # period
    periods = [(times[-1] - times[-1 - cycles]) / cycles for times in edges]
    period = periods[0]
    for k, other in enumerate(periods):
        if abs(other / period - 1) > FREQUENCY_TOLERANCE:
            raise MeasureError(
                f"OUT{k} runs at {1e-9 / other:.4f} GHz, OUT0 at {1e-9 / period:.4f} GHz")

    # steps from each rising edge of OUT(k) to the next one of OUT(k+1)
    steps = []
    for k in range(PHASES):
        leading, lagging = edges[k], edges[(k + 1) % PHASES]
        starts = leading[leading <= lagging[-1]][-cycles:]
        if starts.size < cycles:
            raise MeasureError(
                f"OUT{k} has fewer than {cycles} rising edges followed by one of OUT{(k + 1) % PHASES}")
        delays = lagging[np.searchsorted(lagging, starts)] - starts
        steps.append(float(np.mean(delays)) / period * 360)

    step_error = max(abs(step - STEP_DEG) for step in steps)
    rail_to_rail = all(
        reaches_rails(time, values, times[-1 - cycles:], vdd)
        for values, times in zip(outputs, edges))
    return PhaseResult(
        frequency_hz=1 / period,
        steps_deg=tuple(steps),
        step_error_deg=step_error,
        in_order=step_error <= ORDER_TOLERANCE_DEG,
        rail_to_rail=rail_to_rail,
    )


def reaches_rails(time, values, edges, vdd):
    """True when every cycle between consecutive edges goes below 10% and above 90% of VDD."""
    for start, end in zip(edges[:-1], edges[1:]):
        cycle = values[np.searchsorted(time, start):np.searchsorted(time, end, side="right")]
        if cycle.min() >= LOW_RAIL * vdd or cycle.max() <= HIGH_RAIL * vdd:
            return False
    return True


def working(result):
    return result.in_order and result.rail_to_rail


def select_outputs(signals):
    """OUT0..OUT7 from a record, named v(outK) or outK in any case."""
    lowered = {name.lower(): values for name, values in signals.items()}
    outputs = []
    for k in range(PHASES):
        names = [name for name in (f"v(out{k})", f"out{k}") if name in lowered]
        if not names:
            raise MeasureError(f"record has no v(out{k}) or out{k}")
        outputs.append(lowered[names[0]])
    return outputs


def figures(result):
    values = {
        "freq_ghz": f"{result.frequency_hz / 1e9:.6f}",
        "step_error_deg": f"{result.step_error_deg:.3f}",
        "in_order": str(int(result.in_order)),
        "rail_to_rail": str(int(result.rail_to_rail)),
    }
    values.update({f"step{k}_deg": f"{step:.3f}" for k, step in enumerate(result.steps_deg)})
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m octavco.measure",
        description="Frequency and phase steps of the eight VCO outputs in a wrdata record.")
    parser.add_argument("record", type=Path)
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in volts")
    parser.add_argument("--cycles", type=int, default=20, help="periods averaged at the end")
    parser.add_argument("--prefix", default="", help="prefix P gives figure names P_name")
    args = parser.parse_args(argv)

    try:
        time, signals = load_record(args.record)
        result = measure_phases(time, select_outputs(signals), args.vdd, args.cycles)
    except MeasureError as error:
        print(f"octavco.measure: {error}", file=sys.stderr)
        return 2

    prefix = f"{args.prefix}_" if args.prefix else ""
    for name, text in figures(result).items():
        print(f"{prefix}{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

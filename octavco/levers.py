"""What a phase-budget lever costs: the low range's ends, start-up at slow, supply current and the CPU of a sample."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

from octavco.bench import settle_time
from octavco.budget import folded
from octavco.decks import ROOT, bench_deck, locked_corners, read_circuits, run, run_all
from octavco.measure import MeasureError, load_record, measure_phases, select_outputs

ENABLE_NS = 2

# The phase record holds under twelve periods at the low range's bottom, so the frequency
# points read eight, as the tuning bench does.
FREQUENCY_CYCLES = 8
TITLE = "Lever price"

# name: bench, corner, parameters, what is read
POINTS = {
    "low_top_slow": ("phase.sp", "slow", {"range_bit": 0, "band_bit": 1, "vtune": 0.1, "vcomp": 0}, "frequency"),
    "low_bottom_fast": ("phase.sp", "fast", {"range_bit": 0, "band_bit": 0, "vtune": 1.1, "vcomp": 1.2}, "frequency"),
    "startup_slow": ("startup.sp", "slow", {}, "startup"),
    "supply_tt": ("phase.sp", "tt", {"range_bit": 0, "band_bit": 1, "vtune": 0.6}, "supply"),
    "sample_tt": ("phase.sp", "tt", {"range_bit": 1, "band_bit": 1, "vtune": 0.6}, "sample"),
}

SUPPLY = """save i(vsup)
.endc"""
# the phase deck records from 18 to 32 ns
SUPPLY_MEASURE = """meas tran supply_avg avg i(vsup) from=18n to=32n
let supply_ma = -1000*supply_avg
echo "supply_ma = $&supply_ma"
.endc"""


def figure(log, name):
    """The last `name = number` that a deck echoed; a missing one fails."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise MeasureError(f"no {name} in the log")
    return float(found[-1])


def timed(job):
    """Run one deck alone and return its log with the user CPU seconds of its ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    (job[0] / "run.done").unlink(missing_ok=True)
    try:
        log = run(*job)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        return error
    return log + f"\nsample_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.2f}\n"


def deck(circuits, bench, corner, params, kind):
    """A bench deck for one point. Only the mismatch sample keeps every varactor unit apart and draws a seed."""
    if kind == "sample":
        return bench_deck(bench, circuits, f"{TITLE}, one mismatch sample", corner, params, seed=1)
    text = bench_deck(bench, folded(circuits), f"{TITLE}, {kind}", corner, params)
    if kind == "supply":
        text = text.replace(".endc", SUPPLY_MEASURE, 1)
        text = re.sub(r"^(save .*)$", r"\1 i(vsup)", text, count=1, flags=re.MULTILINE)
    return text


def read(folder, log, kind, vdd):
    if kind == "startup":
        time, signals = load_record(folder / "startup_record")
        settled = settle_time(time, select_outputs(signals), vdd)
        return {"swing_mv": figure(log, "swing_mv"), "settle_ns": (settled - ENABLE_NS * 1e-9) * 1e9}
    if kind == "supply":
        return {"supply_ma": figure(log, "supply_ma")}
    if kind == "sample":
        return {"sample_cpu_s": figure(log, "sample_cpu_s")}
    time, signals = load_record(folder / "phase_record")
    result = measure_phases(time, select_outputs(signals), vdd, cycles=FREQUENCY_CYCLES)
    return {"ghz": result.frequency_hz / 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octavco.levers")
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--points", nargs="+", default=list(POINTS), choices=list(POINTS))
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)

    corners = locked_corners()
    circuits = read_circuits(arguments.circuits)
    jobs = []
    for name in arguments.points:
        bench, corner, params, kind = POINTS[name]
        jobs.append((arguments.out / name, deck(circuits, bench, corners[corner], params, kind)))
    # The sample runs after the others and alone, so that its CPU time is its own.
    sample = [job for job in jobs if job[0].name == "sample_tt"]
    logs = run_all([job for job in jobs if job not in sample], arguments.jobs)
    logs |= {job[0]: timed(job) for job in sample}

    status = 0
    for name in arguments.points:
        bench, corner, params, kind = POINTS[name]
        log = logs[arguments.out / name]
        try:
            if isinstance(log, Exception):
                raise MeasureError(str(log))
            values = read(arguments.out / name, log, kind, corners[corner].vdd)
        except MeasureError as error:
            print(f"octavco.levers: {name}: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{name}: " + ", ".join(f"{key} = {value:.4f}" for key, value in values.items()))
    return status


if __name__ == "__main__":
    sys.exit(main())

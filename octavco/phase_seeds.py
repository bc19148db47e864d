"""Phase bench under mismatch seeds other than the sign-off's, with the worst step, the count above the
limit and the sigma of every step of a run."""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

from octavco.bench import PHASE_CYCLES, record
from octavco.measure import STEP_DEG, MeasureError, measure_phases

LIMIT_DEG = 2.0
SAMPLE_FOLDER = re.compile(r"(?P<corner>[a-z]+)_range_bit_(?P<range>[0-9.]+)_sample_(?P<sample>\d+)")


def sample_steps(folder, vdd):
    """The eight step deviations from 45 degrees of one sample, read again from its record."""
    result = measure_phases(*record(folder, "phase_record"), vdd, cycles=PHASE_CYCLES)
    return [step - STEP_DEG for step in result.steps_deg]


def summary(deviations):
    """Worst step, samples above the limit and sigma of all steps, for {sample: [deviation, ...]}."""
    if not deviations:
        raise MeasureError("no samples to summarise")
    steps = [step for sample in deviations.values() for step in sample]
    if len(steps) < 2:
        raise MeasureError("one step gives no sigma")
    worst = {sample: max(abs(step) for step in sample_deviations) for sample, sample_deviations in deviations.items()}
    worst_sample = max(worst, key=worst.get)
    return {"samples": len(deviations), "worst_deg": worst[worst_sample], "worst_sample": worst_sample,
            "above": sum(value > LIMIT_DEG for value in worst.values()), "sigma_deg": statistics.pstdev(steps)}


def read_run(spec, vdd_of):
    """{corner: {sample: deviations}} from every sample folder of one run's phase bench."""
    folders = sorted((spec / "phase").glob("*_sample_*"))
    if not folders:
        raise MeasureError(f"{spec / 'phase'} holds no sample folders")
    runs = {}
    for folder in folders:
        name = SAMPLE_FOLDER.fullmatch(folder.name)
        if not name:
            raise MeasureError(f"{folder.name} is not a corner, range and sample")
        corner = name["corner"]
        runs.setdefault(corner, {})[int(name["sample"])] = sample_steps(folder, vdd_of[corner])
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octavco.phase_seeds", description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1001, 2002])
    parser.add_argument("--corners", default="cold,slow")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", type=Path, default=Path("build/phase-seeds"))
    arguments = parser.parse_args(argv)

    vdd_of = {"tt": 1.2, "slow": 1.08, "cold": 1.08, "fast": 1.32}
    status = 0
    print("| Seed | Corner | Samples | Worst step, degrees | Sample | Above 2 degrees | Step sigma, degrees |")
    print("|---|---|---|---|---|---|---|")
    for seed in arguments.seeds:
        out = arguments.out / f"seed_{seed}"
        run = subprocess.run(["signoff", "sim", "signoff/octavco.toml", "phase", "--corner", arguments.corners,
                              "--at", "range_bit=1", "--samples", str(arguments.samples), "--seed", str(seed),
                              "-j", str(arguments.jobs), "--out", str(out)], capture_output=True, text=True)
        (arguments.out / f"seed_{seed}.log").write_text(run.stdout + run.stderr)
        try:
            runs = read_run(out / "spec", vdd_of)
        except (MeasureError, OSError) as error:
            print(f"octavco.phase_seeds: seed {seed}: {error}", file=sys.stderr)
            status = 1
            continue
        for corner, deviations in sorted(runs.items()):
            figures = summary(deviations)
            if figures["samples"] != arguments.samples:
                print(f"octavco.phase_seeds: seed {seed} at {corner} has {figures['samples']} samples, "
                      f"not {arguments.samples}", file=sys.stderr)
                status = 1
            print(f"| {seed} | {corner} | {figures['samples']} | {figures['worst_deg']:.3f} | {figures['worst_sample']} "
                  f"| {figures['above']} | {figures['sigma_deg']:.3f} |")
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Crossing runs: each block's shortest benches where the specification's ranges cross."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from octavco.decks import ROOT, Corner, bench_deck, locked_corners, read_circuits, run_all

ALUMINIUM_TC = 0.0039


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    corner: Corner
    at: dict = field(default_factory=dict, hash=False)   # overrides that signoff sim takes with --at
    signoff: str = ""                                     # locked corner that signoff sim runs, if any
    inductor_tc: float = 0.0


def crossings():
    locked = locked_corners()
    slow, cold, fast = locked["slow"], locked["cold"], locked["fast"]
    return (
        Crossing("cold", "slow and cold, the locked cold corner", cold, signoff="cold"),
        Crossing("fast_hot_low", "fast and hot at low supply, best-case passives",
                 Corner("fast_hot_low", "ff", 1.08, 85, "bcs", "bcs", "bcs"), {"vdd": 1.08, "temp": 85}, "fast"),
        Crossing("slow_best_passives", "slow transistors with best-case resistors and capacitors",
                 Corner("slow_best_passives", "ss", slow.vdd, slow.temp, "bcs", "bcs", "bcs")),
        Crossing("fast_worst_passives", "fast transistors with worst-case resistors and capacitors",
                 Corner("fast_worst_passives", "ff", fast.vdd, fast.temp, "wcs", "wcs", "wcs")),
        Crossing("slow_inductor_tc", "slow corner with aluminium's coefficient on the inductor resistance",
                 slow, inductor_tc=ALUMINIUM_TC),
    )


# bench, post-processing arguments, and the rows its figures are held to
BENCHES = {
    "startup": ["startup", "--enable-ns", "2"],
    "octaphase": ["octaphase"],
    "buffer_loop": None,
}
ROWS = (
    ("startup", "swing_mv", "tank_swing", ">=", 300),
    ("startup", "settle_ns", "startup_time", "<=", 200),
    ("octaphase", "working_codes", "function", ">=", 4),
    ("buffer_loop", "phase_margin_deg", "buffer_stability", ">=", 45),
)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


def figures_of(text):
    """{name: [values]} of the 'name = number' lines of a log or a post-processing output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def signoff_run(crossing, out, jobs):
    """The crossing through signoff sim at a locked corner, with --at for what differs."""
    folder = out / crossing.name / "signoff"
    command = ["signoff", "sim", "signoff/octavco.toml", *BENCHES, "--corner", crossing.signoff,
               "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    for name, number in crossing.at.items():
        command += ["--at", f"{name}={number:g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    found = {}
    for line in text.splitlines():
        bench = line.split(" ", 1)[0]
        if bench in BENCHES and ":" in line:
            for pair in line.split(":", 1)[1].split(","):
                if "=" in pair:
                    name, numbers = pair.strip().split("=", 1)
                    # a figure printed several times shows as its range, low..high
                    try:
                        values = [float(number) for number in numbers.split("..")]
                    except ValueError:
                        continue
                    found.setdefault(f"{bench}.{name}", []).extend(values)
    return " ".join(command), text, found, result.returncode


def own_jobs(crossing, circuits, out):
    """Decks with a header written from the kit's corner libraries, for crossings that no locked corner gives."""
    circuits = dict(circuits)
    if crossing.inductor_tc:
        circuits["vco_inductor.spice"] = circuits["vco_inductor.spice"].replace(
            "tcside=0", f"tcside={crossing.inductor_tc:g}")
        if f"tcside={crossing.inductor_tc:g}" not in circuits["vco_inductor.spice"]:
            raise ValueError("the inductor model has no tcside parameter to set")
    title = {"startup": "Startup", "octaphase": "Octaphase", "buffer_loop": "Buffer loop"}
    return [(out / crossing.name / bench, bench_deck(f"{bench}.sp", circuits, f"{title[bench]} at {crossing.about}",
                                                     crossing.corner, {})) for bench in BENCHES]


def post(crossing, bench, folder):
    found = {f"{bench}.{k}": v for k, v in figures_of((folder / "run.log").read_text()).items()}
    if BENCHES[bench]:
        command = [sys.executable, "-m", "octavco.bench", *BENCHES[bench], "--folder", str(folder),
                   "--vdd", f"{crossing.corner.vdd:g}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        found.update({f"{bench}.{k}": v for k, v in figures_of(result.stdout).items()})
    return found


def verdicts(found):
    lines = []
    for bench, name, row, sense, limit in ROWS:
        values = found.get(f"{bench}.{name}")
        if not values:
            lines.append(f"{row}: {bench}.{name} not measured, fails")
            continue
        worst = min(values) if sense == ">=" else max(values)
        held = worst >= limit if sense == ">=" else worst <= limit
        lines.append(f"{row}: {bench}.{name} = {worst:g} ({sense} {limit}) {'met' if held else 'MISSED'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octavco.crossings")
    parser.add_argument("--only", nargs="+", help="crossing names")
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--design", help="words that name the design in the summary (default: the commit)")
    arguments = parser.parse_args(argv)

    chosen = [c for c in crossings() if not arguments.only or c.name in arguments.only]
    circuits = read_circuits(ROOT / "circuits")

    # The drawn ring runs as its extraction with each varactor's units folded, as in sign-off,
    # so `make layout` must come first.
    extracted = ROOT / "build/extracted/vco_ring_parallel.spice"
    if not extracted.exists():
        print(f"octavco.crossings: {extracted} is missing; run `make layout` first", file=sys.stderr)
        return 2
    circuits["vco_ring.spice"] = extracted.read_text()
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    design = arguments.design or f"commit {revision}{' with uncommitted circuit changes' if dirty else ''}, extracted ring"

    # The signoff runs go one after another, each with the job limit, and
    # the own decks after them, so no more than that many run at once.
    results = {}
    for crossing in chosen:
        if crossing.signoff:
            command, text, found, code = signoff_run(crossing, arguments.out, arguments.jobs)
            if code != 0 or not found:
                found.setdefault("run.failed", []).append(code)
            results[crossing.name] = (command, text, found)

    jobs = {}
    for crossing in chosen:
        if not crossing.signoff:
            for folder, deck in own_jobs(crossing, circuits, arguments.out):
                jobs[folder] = (crossing, folder.name, deck)
    finished = run_all([(folder, deck) for folder, (_, _, deck) in jobs.items()], arguments.jobs)
    for folder, (crossing, bench, _) in jobs.items():
        command, text, found = results.get(crossing.name, (
            f"python3 -m octavco.crossings (own header: {crossing.corner.process}, {crossing.corner.vdd:g} V, "
            f"{crossing.corner.temp:g} C, res {crossing.corner.res}, cap {crossing.corner.cap}"
            f"{f', inductor tc1 {crossing.inductor_tc:g}' if crossing.inductor_tc else ''})", "", {}))
        outcome = finished[folder]
        if isinstance(outcome, Exception):
            text += f"{bench}: {outcome}\n"
        else:
            found.update(post(crossing, bench, folder))
        results[crossing.name] = (command, text, found)

    summary = [f"Crossings on {design}", ""]
    for crossing in chosen:
        command, text, found = results[crossing.name]
        lines = [f"crossing {crossing.name}: {crossing.about}", f"command: {command}",
                 *[f"{name} = {', '.join(f'{v:g}' for v in values)}" for name, values in sorted(found.items())],
                 *verdicts(found)]
        folder = arguments.out / crossing.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "figures.txt").write_text("\n".join(lines) + "\n")
        if text:
            (folder / "signoff.log").write_text(text)
        summary += lines + [""]
    (arguments.out / "summary.txt").write_text("\n".join(summary))
    print("\n".join(summary))
    return 0 if all("MISSED" not in line and "not measured" not in line for line in summary) else 1


if __name__ == "__main__":
    sys.exit(main())

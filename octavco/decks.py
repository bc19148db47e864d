"""Corner headers, netlist edits and a small ngspice pool for runs outside signoff."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OPTIONS = "method=gear reltol=3e-4"
JOBS = 3


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict, hash=False)


def signoff_environment(program, *names):
    """The SIGNOFF_<NAME> values that a command bench runs on, or None once it has said which is missing."""
    try:
        return [os.environ[f"SIGNOFF_{name}"] for name in names]
    except KeyError as missing:
        print(f"{program}: {missing.args[0]} is not set; run it through signoff", file=sys.stderr)
        return None


def locked_corners():
    """{name: Corner} of the locked limits file."""
    table = tomllib.loads((ROOT / "signoff/octavco.limits.toml").read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
            for entry in table["corner"]}


def header(corner, seed=None):
    """Model libraries and conditions in the order that signoff writes them; a seed selects the mismatch sections."""
    tail = "_mismatch" if seed is not None else ""
    models = MODELS / "models"
    lines = [
        f"* run at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, cap {corner.cap}, hbt {corner.hbt}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}{tail}",
        f".lib {models}/cornerRES.lib res_{corner.res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}{tail}",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed if seed is not None else 1} {OPTIONS}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def bench_deck(bench, circuits, title, corner, params, seed=None):
    """A bench deck with its circuit includes replaced by the text of the given circuit files."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        included = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if included:
            name = Path(included.group(1)).name
            source = circuits.get(name)
            body.append(source if source is not None else (ROOT / included.group(1)).read_text())
            continue
        if line.lower().startswith(".param"):
            for name, value in params.items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value}", line)
        body.append(line)

    # cells that the bench instantiates by name, as signoff adds them
    cells = [text for name, text in circuits.items() if name not in
             {Path(m.group(1)).name for m in re.finditer(r"\.include\s+(\S+)", "\n".join(lines), re.IGNORECASE)}]
    return "\n".join([title, header(corner, seed), *cells, *body]) + "\n"


def read_circuits(folder):
    """{file name: text} of the four circuit files of a design."""
    folder = Path(folder)
    return {name: (folder / name).read_text() for name in
            ("vco_bias.spice", "vco_ring.spice", "vco_buffer.spice", "vco_inductor.spice", "octavco.spice")}


def ngspice_trouble(text):
    """Lines of an ngspice log that void its run, since ngspice can exit 0 after them."""
    return [line for line in text.splitlines()
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]


def run(folder, deck, timeout=1800):
    """Write and run one deck in its own folder; a failed or erroring run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A folder that already ran this very deck to the end is not run again.
    done = folder / "run.done"
    if done.exists() and (folder / "run.sp").read_text() == deck:
        return (folder / "run.log").read_text()
    done.unlink(missing_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parent.parent.parent))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment, timeout=timeout).returncode
    text = (folder / "run.log").read_text()
    trouble = ngspice_trouble(text)
    if code != 0 or trouble:
        raise RuntimeError(f"ngspice failed in {folder} (exit {code}): {trouble[:2]}")
    done.write_text("")
    return text


def run_all(jobs, workers=JOBS):
    """Run (folder, deck) pairs, at most workers at once; returns {folder: log text or the exception}."""
    def one(job):
        try:
            return job[0], run(*job)
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            return job[0], error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))

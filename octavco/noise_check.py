"""Noise check: the model's conversion of tank noise into phase noise against a transient of the whole VCO."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from layout.merge_fingers import parallel_units
from octavco import model, model_bench, model_decks, model_netlist
from octavco.decks import MODELS, ROOT, bench_deck, header, locked_corners, read_circuits, run
from octavco.measure import PHASES, MeasureError, load_record, rising_crossings, select_outputs

EXTRACTED = ROOT / "build/extracted/vco_ring_merged.spice"
SCHEMATIC = ROOT / "circuits/vco_ring.spice"
POINT = model_decks.Point((1, 1), 0.6)
CORNER = "tt"
OFFSET_HZ = 1e6
LIMIT_DB = 2.0
SEEDS = (101, 202)
HOLD = 50e-12
SETTLE_NS = 100
LAGS = tuple(range(2, 21))
ORDER_TOLERANCE_DEG = 10
TRIALS = 200
TIMEOUT_S = 3 * 3600


class CheckError(Exception):
    pass


# netlist

def ring_netlist():
    """(text, what) of the ring that the check runs: the merged extraction when `make layout` wrote it, else the
    schematic written out flat with the extraction's names, which the model bench's decks address."""
    if EXTRACTED.is_file():
        return EXTRACTED.read_text(), f"the extracted layout ({EXTRACTED.relative_to(ROOT)})"
    return model_netlist.flat_ring(SCHEMATIC.read_text()), f"the schematic ({SCHEMATIC.relative_to(ROOT)}, written out flat)"


def commit():
    """The commit of the work tree, marked when circuits/ or benches/ differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuits", "benches", "octavco"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckError(f"git cannot name the commit: {error}") from None
    return head + (" with uncommitted changes in circuits/, benches/ or octavco/" if changed else "")


# noise

def held_sigma(density, hold, frequency):
    """sigma = sqrt(S / (2 T sinc^2(f T))) of a Gaussian value held for T, whose one-sided density at f is S"""
    if not (density > 0 and hold > 0 and frequency >= 0):
        raise ValueError(f"density {density}, hold {hold} and frequency {frequency} must be positive")
    return math.sqrt(density / (2 * hold * np.sinc(frequency * hold) ** 2))


def common_edges(time, outputs, vdd, start):
    """(OUT0's rising edges after start, the ring's common phase at each as a time): each OUT0 edge averaged
    with the next rising edge of each of OUT1 to OUT7 less its k/8 of a period.

    The ring's differential phase modes move the eight outputs apart and average out, so what is
    left is the common phase, which the model's 1/f^2 phase noise describes.
    """
    if len(outputs) != PHASES:
        raise MeasureError(f"expected {PHASES} outputs, got {len(outputs)}")
    edges = [rising_crossings(time, values, vdd / 2) for values in outputs]
    first = edges[0][edges[0] >= start]
    if first.size < max(LAGS) + 10:
        raise MeasureError(f"OUT0 has {first.size} rising edges after {start * 1e9:g} ns, "
                           f"too few for lags up to {max(LAGS)} periods")
    period = float(np.mean(np.diff(first)))
    following = []
    for k, times in enumerate(edges[1:], 1):
        index = np.searchsorted(times, first)
        first = first[index < times.size]
        following = [values[:first.size] for values in following]
        next_edges = times[index[index < times.size]]
        delay_deg = 360 * float(np.mean(next_edges - first)) / period
        if abs(delay_deg - 45 * k) > ORDER_TOLERANCE_DEG:
            raise MeasureError(f"OUT{k} follows OUT0 by {delay_deg:.1f} degrees, not {45 * k}, "
                               "so the ring is not in the forward order")
        following.append(next_edges - k * period / PHASES)
    return first, (first + sum(following)) / PHASES


def increment_rate(series, period, lags=LAGS):
    """(D, a) of var(x[n + k] - x[n]) = a + D k T fitted over the lags k, each weighted by 1/k.

    D is the variance that the random walk in x gathers a second, and a holds the white timing
    error of each sample. The mean of each lag's increments is taken out first, which takes out
    a constant frequency offset between the records.
    """
    series = np.asarray(series, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if series.ndim != 1 or not np.isfinite(series).all():
        raise MeasureError("the timing series is not one row of finite numbers")
    if lags.size < 2 or lags.min() < 1 or series.size < 4 * lags.max():
        raise MeasureError(f"{series.size} samples are too few for lags up to {lags.max():g}")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period} is not positive")
    variances = np.array([np.var(series[int(k):] - series[:-int(k)]) for k in lags])
    weight = np.sqrt(1 / lags)
    design = np.vstack([np.ones_like(lags), lags * period]).T
    (intercept, rate), *_ = np.linalg.lstsq(design * weight[:, None], variances * weight, rcond=None)
    return float(rate), float(intercept)


def transient_phase_noise(difference_rate, frequency, offset):
    """L = 10 log10(D f^2 / df^2), dBc/Hz, with D = difference_rate / 2 for the difference of two seeds' runs

    A white-FM oscillator's crossings gather a timing variance D tau over tau, with
    L(df) = h / df^2 and D = h / f^2. Two seeds' runs hold independent noise, so their
    difference gathers twice one run's.
    """
    if not (math.isfinite(difference_rate) and difference_rate > 0):
        raise MeasureError(f"the two runs' crossings drift apart at {difference_rate} s^2/s, not a positive rate, "
                           "so the noise left no random walk above the timing error")
    return 10 * math.log10(difference_rate / 2 * frequency ** 2 / offset ** 2)


def seed_difference(first, second):
    """(period, x) of two runs' (OUT0 edges, common phase): the difference of their common phase, edge by edge from
    the first edge of the first run."""
    (edges, one), (others, other) = first, second
    period = float(np.mean(np.diff(edges)))
    start = int(np.argmin(np.abs(others - edges[0])))
    if abs(others[start] - edges[0]) > period / 4:
        raise MeasureError("the two runs' first edges after the settling time lie a quarter period or more apart")
    count = min(one.size, other.size - start)
    return period, one[:count] - other[start:start + count]


def spread_db(rate, intercept, samples, period, lags=LAGS, trials=TRIALS, seed=1):
    """Standard deviation in dB of increment_rate over synthetic records of the same length, rate and white
    timing error, so that a difference can be read against the record's own statistics."""
    generator = np.random.default_rng(seed)
    step = math.sqrt(rate * period)
    white = math.sqrt(max(intercept, 0.0) / 2)
    found = []
    for _ in range(trials):
        series = np.cumsum(generator.normal(0, step, samples)) + generator.normal(0, white, samples)
        estimate, _ = increment_rate(series, period, lags)
        found.append(10 * math.log10(max(estimate, 1e-30) / rate))
    return float(np.std(found))


# runs

def model_point(folder, corner, ring, circuits):
    """evaluate() of the model bench at POINT, from its own decks on the same ring."""
    headers = folder / "header.spice"
    headers.write_text(header(corner))
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join([ring, circuits["vco_bias.spice"], circuits["vco_buffer.spice"]]))
    results = model_bench.model_run(folder, corner.name, corner.vdd, corner.temp + 273.15, str(headers),
                                    str(netlist), [POINT], processes=1)
    return results[POINT]


def transient_decks(circuits, corner, sigma, stop_ns, seeds=SEEDS):
    params = {"range_bit": POINT.code[0], "band_bit": POINT.code[1], "vtune": f"{POINT.vtune:g}",
              "vcomp": f"{model_decks.VCOMP:g}", "noise_hold": f"{HOLD:g}", "noise_sigma": f"{sigma:.6g}",
              "start_ns": f"{SETTLE_NS / 2:g}", "stop_ns": f"{stop_ns:g}"}
    return {seed: bench_deck("noise_check.sp", circuits, f"* noise check, seed {seed}", corner,
                             params | {"noise_seed": seed}) for seed in seeds}


def common_phase(folder, vdd):
    time, signals = load_record(folder / "noise_record")
    return common_edges(time, select_outputs(signals), vdd, SETTLE_NS * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octavco.noise_check",
                                     description="The model's white phase noise against a transient with seeded "
                                                 "noise currents in the four tanks, at tt.")
    parser.add_argument("--stop-ns", type=float, default=1000, help="length of each transient")
    parser.add_argument("--gain-db", type=float, default=20,
                        help="injected noise above the tank's own, to lift the random walk over the timing error")
    parser.add_argument("--out", type=Path, default=ROOT / "build/noise_check")
    parser.add_argument("--seeds", type=int, nargs=2, default=SEEDS, help="the two runs' noise seeds")
    args = parser.parse_args(argv)

    try:
        corner = locked_corners()[CORNER]
        folder = args.out.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
        os.environ["PDK"] = "ihp-sg13g2"
        ring, what = ring_netlist()
        circuits = read_circuits(ROOT / "circuits") | {"vco_ring.spice": ring}
        print(f"noise check at {corner.name}, RANGE,BAND {POINT.code[0]}{POINT.code[1]}, VTUNE {POINT.vtune:g} V, "
              f"VCOMP {model_decks.VCOMP:g} V, on {what}, commit {commit()}", flush=True)

        # the model at the point, and the noise sized from its tank
        result = model_point(folder, corner, ring, circuits)
        density = result["quadrature"] * 10 ** (args.gain_db / 10)
        sigma = held_sigma(density, HOLD, result["frequency"])
        predicted = model.ring_phase_noise(OFFSET_HZ, result["frequency"], result["q"], result["amplitude"],
                                           result["resistance"], density, density, result["am_gain"],
                                           len(model_decks.TANKS))

        # two seeds, side by side, each varactor's units as one instance with m=20, the same circuit
        parallel = circuits | {"vco_ring.spice": parallel_units(ring)}
        decks = transient_decks(parallel, corner, sigma, args.stop_ns, args.seeds)
        with ThreadPoolExecutor(max_workers=len(args.seeds)) as pool:
            runs = {seed: pool.submit(run, folder / f"seed_{seed}", deck, TIMEOUT_S) for seed, deck in decks.items()}
            for future in runs.values():
                future.result()
        edges = [common_phase(folder / f"seed_{seed}", corner.vdd) for seed in args.seeds]

        # accumulated jitter between the two seeds' common phase
        period, difference = seed_difference(*edges)
        rate, intercept = increment_rate(difference, period)
        measured = transient_phase_noise(rate, 1 / period, OFFSET_HZ)
    except (MeasureError, CheckError, ValueError, RuntimeError, OSError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"octavco.noise_check: {error}", file=sys.stderr)
        return 2
    count = difference.size
    spread = spread_db(rate, intercept, count, period)
    jitter_ps = 1e12 * math.sqrt(rate / 2 * count * period)
    gain = args.gain_db
    print(f"tank white current noise in quadrature {result['quadrature']:.3e} A^2/Hz (model, from .noise); injected "
          f"{gain:g} dB above it, {density:.3e} A^2/Hz, sigma {1e6 * sigma:.2f} uA held {1e12 * HOLD:g} ps")
    print(f"frequency {result['frequency'] / 1e9:.4f} GHz (model), {1e-9 / period:.4f} GHz (transient); Q "
          f"{result['q']:.2f}, A {1000 * result['amplitude']:.0f} mV, Rp {result['resistance']:.0f} ohm, phi "
          f"{math.degrees(result['phi']):.2f} deg, K_A {result['am_gain'] / 1e6:.1f} MHz/V")
    print(f"{count} edges of OUT0 from {SETTLE_NS} to {args.stop_ns:g} ns, common phase of the eight outputs, lags of "
          f"{LAGS[0]} to {LAGS[-1]} periods; timing error {1e12 * math.sqrt(max(intercept, 0) / 2):.3f} ps an edge, "
          f"one run's accumulated jitter {jitter_ps:.2f} ps over the record")
    print(f"at 1 MHz with the injected noise: model white part {predicted:.2f} dBc/Hz, transient {measured:.2f} "
          f"dBc/Hz, statistical spread of the transient figure {spread:.2f} dB (1 sigma)")
    print(f"referred to the tank's own noise: model {predicted - gain:.2f} dBc/Hz, transient {measured - gain:.2f} dBc/Hz")
    print(f"model_white_dbc = {predicted - gain:.2f}")
    print(f"transient_dbc = {measured - gain:.2f}")
    print(f"difference_db = {measured - predicted:.2f}")
    verdict = "met" if abs(measured - predicted) <= LIMIT_DB else "not met"
    print(f"model within {LIMIT_DB:g} dB of the transient: {verdict} (a recorded result, not a CI gate)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

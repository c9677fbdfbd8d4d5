#!/usr/bin/env python3
"""Trim of the model drawn over the recorded mismatch spread."""

import argparse
import collections
import concurrent.futures
import math
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import mismatch_spread  # noqa: E402
from arophase import fit, model, trim  # noqa: E402

DRAWS_PER_DECK = 100
UNTRIMMED_CAPS = (4, 4, 4)
LIMIT_DEG = 20.0


def draw_values(nominal, samples, generator):
    """One draw: the sample deviations weighted by independent normals over sqrt(N - 1).

    This has the samples' covariance, so the modes keep the correlation that the
    transistor samples show.
    """
    seeds = sorted(samples)
    weights = generator.standard_normal(len(seeds)) / math.sqrt(len(seeds) - 1)
    delta = {}
    for name in samples[seeds[0]]:
        delta[name] = (sum(w * samples[s][name][0] for w, s in zip(weights, seeds)),
                       sum(w * samples[s][name][1] for w, s in zip(weights, seeds)))
    values = dict(nominal)
    for bias in trim.CODES:
        values[f"g0b{bias}_db"] += delta[f"g0b{bias}"][0]
        values[f"g0b{bias}_deg"] += delta[f"g0b{bias}"][1]

    # bank states move with their ratio to max mode and with max mode at the fitted BIAS
    reference = delta[f"g0b{nominal['bias_fit']}"]
    for mode in trim.BANK_MODES:
        for cap in trim.CODES:
            values[f"g{mode}c{cap}_db"] += delta[f"r{mode}c{cap}"][0] + reference[0]
            values[f"g{mode}c{cap}_deg"] += delta[f"r{mode}c{cap}"][1] + reference[1]
    return values


def rows_of(states, s21):
    rows = []
    for (mode, caps, bias), values in zip(states, s21):
        cap = None if mode == 0 else caps[mode - 1]
        rows += [(mode, bias, cap, f, 20 * math.log10(abs(v)), math.degrees(np.angle(v)))
                 for f, v in zip(trim.FREQS_GHZ, values)]
    return rows


def simulate(folder, draws):
    """Tester tables of a batch of draws from two ac runs: max mode, then banks at the chosen BIAS."""
    cards = "\n".join(fit.Model(values).spice(f"arophase_d{index}") for index, values in draws)
    max_states = [(f"arophase_d{index}", (0, (0, 0, 0), bias)) for index, _ in draws for bias in trim.CODES]
    _, s21 = model.s21_of_instances(folder, "max", cards, max_states, "lin 3 2.4g 2.5g")
    tables = {}
    for position, (index, _) in enumerate(draws):
        part = slice(position * 8, position * 8 + 8)
        tables[index] = rows_of([state for _, state in max_states[part]], s21[part])

    # the bank rows sit at the BIAS that the trim picks from max mode, or at 7 for a part short of it
    bank_states = []
    for index, _ in draws:
        path = folder / f"draw_{index:04d}_max.csv"
        trim.write_table(path, tables[index])
        try:
            bias = trim.choose_bias(trim.read_table(path, attenuated=False))
        except trim.TrimError:
            bias = 7
        bank_states += [(f"arophase_d{index}", (mode, tuple(cap if bank == mode else 0 for bank in (1, 2, 3)), bias))
                        for mode in trim.BANK_MODES for cap in trim.CODES]
    _, s21 = model.s21_of_instances(folder, "banks", cards, bank_states, "lin 3 2.4g 2.5g")
    for position, (index, _) in enumerate(draws):
        part = slice(position * 24, position * 24 + 24)
        tables[index] += rows_of([state for _, state in bank_states[part]], s21[part])
        trim.write_table(folder / f"draw_{index:04d}.csv", tables[index])
    return [folder / f"draw_{index:04d}.csv" for index, _ in draws]


def trim_table(path):
    """Apply python3 -m arophase.trim to one table, as a tester would."""
    result = subprocess.run([sys.executable, "-m", "arophase.trim", str(path)], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parent.parent)
    if result.returncode != 0:
        return {"failure": (result.stderr.strip().splitlines() or ["no message"])[-1]}
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    codes = tuple(int(figures[name]) for name in ("bias", "cap1", "cap2", "cap3"))
    table = trim.read_table(path)
    return {"codes": codes, "spread": float(figures["spread_deg"]),
            "untrimmed": trim.spread_deg(table, codes[0], UNTRIMMED_CAPS)}


def percentile(values, fraction):
    return float(np.percentile(values, 100 * fraction)) if values else float("nan")


def record(results, draws, seed, samples, command):
    passed = [result for result in results if "failure" not in result]
    failed = [result["failure"] for result in results if "failure" in result]
    trimmed = [result["spread"] for result in passed]
    untrimmed = [result["untrimmed"] for result in passed]
    lines = [f"Model draws: {draws}, seed {seed}, over the deviations of {samples} transistor samples. "
             f"Command: `{command}`.", "",
             "| Spread at 2.40, 2.45, 2.50 GHz (deg) | Mean | Sigma | Median | 99th percentile | Worst | Over 20 |",
             "|---|---|---|---|---|---|---|"]
    for label, values in (("after trim", trimmed), ("untrimmed, codes 4, 4, 4", untrimmed)):
        if values:
            lines.append(f"| {label} | {statistics.fmean(values):.2f} | {statistics.pstdev(values):.2f} | "
                         f"{percentile(values, 0.5):.2f} | {percentile(values, 0.99):.2f} | {max(values):.2f} | "
                         f"{sum(value > LIMIT_DEG for value in values)} |")
    lines += ["", f"Trim failures: {len(failed)} of {len(results)}."]
    for message, count in collections.Counter(failed).most_common():
        lines.append(f"- {count} x {message}")
    lines += ["", "| Code | Value: draws |", "|---|---|"]
    for position, name in enumerate(("BIAS", "CAP1", "CAP2", "CAP3")):
        counts = collections.Counter(result["codes"][position] for result in passed)
        lines.append(f"| {name} | " + ", ".join(f"{code}: {counts[code]}" for code in sorted(counts)) + " |")
    yield_fraction = sum(value <= LIMIT_DEG for value in trimmed) / len(results) if results else 0.0
    lines += ["", f"Yield (trim succeeds and spread at most {LIMIT_DEG:g} deg): {100 * yield_fraction:.1f}%.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the model over the recorded mismatch spread and trim each draw.")
    parser.add_argument("model_json", help="model.json of a model bench run")
    parser.add_argument("spread", help="mismatch spread written by scripts/mismatch_spread.py")
    parser.add_argument("out", help="folder for the tables and the record")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--command", default="make model-mismatch")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        nominal = fit.Model.read(arguments.model_json).values
        samples = mismatch_spread.read(arguments.spread)
    except (fit.FitError, mismatch_spread.SpreadError) as error:
        print(f"model_mismatch: {error}", file=sys.stderr)
        return 1
    generator = np.random.default_rng(arguments.seed)
    draws = [(index, draw_values(nominal, samples, generator)) for index in range(arguments.draws)]

    # simulate the draws in batches, one ngspice run per batch and worker
    batches = [draws[start:start + DRAWS_PER_DECK] for start in range(0, len(draws), DRAWS_PER_DECK)]
    folders = [out / f"batch_{number:02d}" for number in range(len(batches))]
    for folder in folders:
        folder.mkdir(exist_ok=True)
    print(f"model_mismatch: {len(draws)} draws in {len(batches)} batches", file=sys.stderr)
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        tables = [path for paths in pool.map(simulate, folders, batches) for path in paths]
        print(f"model_mismatch: trimming {len(tables)} tables", file=sys.stderr)
        results = list(pool.map(trim_table, tables))

    lines = ["draw,bias,cap1,cap2,cap3,spread_deg,untrimmed_deg,failure"]
    for index, result in enumerate(results):
        if "failure" in result:
            lines.append(f"{index},,,,,,,\"{result['failure']}\"")
        else:
            lines.append(f"{index}," + ",".join(map(str, result["codes"]))
                         + f",{result['spread']:.4f},{result['untrimmed']:.4f},")
    (out / "results.csv").write_text("\n".join(lines) + "\n")
    text = record(results, arguments.draws, arguments.seed, len(samples), arguments.command)
    (out / "record.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

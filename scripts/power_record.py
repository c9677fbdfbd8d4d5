#!/usr/bin/env python3
"""Power sweep record."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")
MODES = (0, 1, 2, 3)
CODES = ("code_bias", "code_cap1", "code_cap2", "code_cap3")
MODE_FIGURES = ("gain_m{mode}_db", "p1db_m{mode}_dbm", "iip3_m{mode}_dbm", "im3_slope_m{mode}")
SETTLE_FIGURES = ("tone_settle_m{mode}_db", "twotone_settle_m{mode}_db", "im3_settle_m{mode}_db")
MODE_NAMES = {0: "max gain", 1: "input pad", 2: "input pad, switched load",
              3: "input pad, switched load, output pad"}
COMMAND = "signoff sim sweeps/power.toml power --corner tt"
TAG = "extracted, tt"


class RecordError(Exception):
    pass


def read_figures(log):
    """Every 'name = number' line of a bench log; a name given twice or a value that is no number fails."""
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{log} line {number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{log} line {number}: {name} is not finite: {text!r}")
        if name in figures:
            raise RecordError(f"{log} line {number}: {name} is printed twice")
        figures[name] = value
    return figures


def failure_lines(log):
    if not log.is_file():
        return []
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if "failed" in line or "error" in line.lower()]


def two_tone_levels(figures, mode):
    """Per-level pairs (input dBm, IIP3 dBm) of one mode, in level order."""
    levels = []
    index = 1
    while f"twotone_m{mode}_l{index}_pin_dbm" in figures:
        iip3 = figures.get(f"iip3_m{mode}_l{index}_dbm")
        if iip3 is None:
            raise RecordError(f"mode {mode} level {index} has an input power but no IIP3")
        levels.append((figures[f"twotone_m{mode}_l{index}_pin_dbm"], iip3))
        index += 1
    return levels


def source_revision(root):
    """Commit of the work tree, and whether it held changes or new files."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if changes else "")


def record(log, status, revision):
    """Markdown record and CSV rows of one run; the rows are None when the run failed."""
    lines = ["# Input compression and intercept", "",
             f"Run of `{COMMAND}` ({TAG}) from the work tree at {revision}, written by scripts/power_record.py.",
             "Input power is the available power of the 50 ohm source at 2.44 GHz. The two-tone test "
             "uses equal tones at 2.43 and 2.45 GHz. The IIP3 of a level is the mean of those found from the "
             "IM3 products at 2.41 and 2.47 GHz, and the IIP3 of a mode is the mean over its levels.", ""]
    problems = []
    if status != 0:
        problems.append(f"signoff sim ended with exit {status}")
    figures = {}
    if not log.is_file():
        problems.append(f"no bench log at {log}")
    else:
        try:
            figures = read_figures(log)
        except RecordError as error:
            problems.append(str(error))
    missing = [name for name in CODES if name not in figures]
    missing += [pattern.format(mode=mode) for mode in MODES for pattern in MODE_FIGURES + SETTLE_FIGURES
                if pattern.format(mode=mode) not in figures]
    if figures and missing:
        problems.append(f"no {', '.join(missing)}")
    elif not figures and log.is_file() and not problems:
        problems.append("the bench log holds no figures")

    if problems:
        lines += ["## Result: failed", ""]
        lines += [f"- {problem}" for problem in problems]
        reported = failure_lines(log)
        if reported:
            lines += ["", "The bench reported:", "", "```"] + reported[-10:] + ["```"]
        lines += ["", "model/compression.csv was left as it was.", ""]
        return "\n".join(lines), None

    codes = " ".join(f"{name[5:].upper()} {int(figures[name])}" for name in CODES)
    lines += ["## Result: complete", "", f"Trimmed codes: {codes}.", ""]
    lines += ["| MODE | Mode | Gain (dB) | Input P1dB (dBm) | Input IIP3 (dBm) | IM3 slope (dB/dB) |",
              "|---|---|---|---|---|---|"]
    rows = []
    for mode in MODES:
        gain, p1db, iip3, im3_slope = (figures[pattern.format(mode=mode)] for pattern in MODE_FIGURES)
        lines.append(f"| {mode} | {MODE_NAMES[mode]} | {gain:.2f} | {p1db:.2f} | {iip3:.2f} | {im3_slope:.2f} |")
        rows.append((mode, gain, p1db, iip3))
    lines += ["", "## Two-tone levels", "",
              "| MODE | Input per tone (dBm) | IIP3 (dBm) |", "|---|---|---|"]
    for mode in MODES:
        for level_dbm, iip3 in two_tone_levels(figures, mode):
            lines.append(f"| {mode} | {level_dbm:.1f} | {iip3:.2f} |")
    lines += ["", "## Settling", "",
              "Each single-tone level is read over a window of whole cycles at the end of its dwell and "
              "compared with an equal window just before it. Each two-tone level is read over the last 100 ns of its dwell and "
              "compared with a window that starts half the settling time earlier.", "",
              "| MODE | Single-tone drift (dB) | Two-tone tone drift (dB) | Two-tone IM3 drift (dB) |",
              "|---|---|---|---|"]
    for mode in MODES:
        tone, fundamental, im3 = (figures[pattern.format(mode=mode)] for pattern in SETTLE_FIGURES)
        lines.append(f"| {mode} | {tone:.4f} | {fundamental:.4f} | {im3:.3f} |")
    lines.append("")
    return "\n".join(lines), rows


def write_csv(path, rows, revision):
    text = [f"# Generated by make power-sweep (scripts/power_record.py) from `{COMMAND}` ({TAG}),",
            f"# work tree at {revision}. Do not edit; run make power-sweep again.",
            "mode,gain_db,p1db_in_dbm,iip3_in_dbm"]
    text += [f"{mode},{gain:.3f},{p1db:.3f},{iip3:.3f}" for mode, gain, p1db, iip3 in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="the bench's command.log")
    parser.add_argument("status", type=int, help="exit status of signoff sim")
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--csv", type=Path, required=True)
    arguments = parser.parse_args()

    revision = source_revision(Path(__file__).resolve().parent.parent)
    text, rows = record(arguments.log, arguments.status, revision)
    arguments.record.parent.mkdir(parents=True, exist_ok=True)
    arguments.record.write_text(text)
    print(f"power-sweep: record in {arguments.record}", flush=True)
    if rows is None:
        print("power-sweep: the run failed, see the record", file=sys.stderr, flush=True)
        return 1
    write_csv(arguments.csv, rows, revision)
    print(f"power-sweep: {arguments.csv} written", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

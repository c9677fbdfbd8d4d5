#!/usr/bin/env python3
"""Mismatch record of the rf bench."""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z0-9_\[\]]+) = (\S+)$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>[0-9]+)$")
CODES = ("code_bias", "code_cap1", "code_cap2", "code_cap3")
SPREADS = ("phase_spread_deg", "phase_spread_untrimmed_deg", "s21_max_db")
DELAYS = tuple(f"group_delay_m{mode}_ps" for mode in range(4)) + ("group_delay_spread_ps",)


class RecordError(Exception):
    pass


def read_figures(log):
    """Every 'name = number' line of a bench log."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RecordError(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    return figures


def read_samples(folder, corner):
    """One row per sample folder of the corner: its seed and figures, or why it has none."""
    rows = []
    for path in sorted(Path(folder).iterdir()):
        match = SAMPLE.match(path.name)
        if not match or match.group("corner") != corner:
            continue
        log = path / "command.log"
        figures = read_figures(log) if log.is_file() else {}
        missing = [name for name in CODES + SPREADS + DELAYS if name not in figures]
        failure = None
        if not log.is_file():
            failure = "no command.log"
        elif missing:
            failures = [line for line in log.read_text(errors="replace").splitlines() if "failed" in line]
            failure = failures[-1].strip() if failures else f"no {', '.join(missing)}"
        rows.append({"seed": int(match.group("seed")), "figures": figures, "failure": failure})
    if not rows:
        raise RecordError(f"{folder}: no sample folders of corner {corner}")
    return sorted(rows, key=lambda row: row["seed"])


def summary(values):
    if not values:
        return "none"
    low, high = min(values), max(values)
    spread = statistics.pstdev(values) if len(values) > 1 else 0.0
    return f"{low:.2f} to {high:.2f} (mean {statistics.fmean(values):.2f}, sigma {spread:.2f})"


def record(folder, corner, limit_deg):
    rows = read_samples(folder, corner)
    lines = [f"### {corner}, {len(rows)} samples", "",
             "| Seed | BIAS | CAP1 | CAP2 | CAP3 | Spread after trim (deg) | Untrimmed (deg) | S21 max (dB) "
             "| Delay spread (ps) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    trimmed, untrimmed, ends, failed = [], [], 0, 0
    delays = {name: [] for name in DELAYS}
    for row in rows:
        if row["failure"]:
            failed += 1
            lines.append(f"| {row['seed']} | | | | | | | | | failed: {row['failure']} |")
            continue
        figures = row["figures"]
        codes = [int(figures[name]) for name in CODES]
        if codes[0] in (0, 7):
            ends += 1
        spread = figures["phase_spread_deg"]
        trimmed.append(spread)
        untrimmed.append(figures["phase_spread_untrimmed_deg"])
        for name in DELAYS:
            delays[name].append(figures[name])
        result = "met" if spread <= limit_deg else "missed"
        lines.append(f"| {row['seed']} | " + " | ".join(str(code) for code in codes)
                     + f" | {spread:.2f} | {figures['phase_spread_untrimmed_deg']:.2f}"
                     + f" | {figures['s21_max_db']:.2f} | {figures['group_delay_spread_ps']:.1f} | {result} |")
    biases = sorted({int(row["figures"]["code_bias"]) for row in rows if not row["failure"]})
    lines += ["",
              f"Spread after trim {summary(trimmed)} deg, untrimmed {summary(untrimmed)} deg. "
              f"BIAS codes chosen: {', '.join(map(str, biases)) or 'none'}; on code 0 or 7: {ends}. "
              f"Samples over {limit_deg:g} deg: {sum(value > limit_deg for value in trimmed)}. "
              f"Failed runs: {failed}.", "",
              "Group delay over the band at the trimmed codes (ps): "
              + "; ".join(f"mode {mode} {summary(delays[DELAYS[mode]])}" for mode in range(4))
              + f"; spread between modes {summary(delays['group_delay_spread_ps'])}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the rf bench's mismatch samples.")
    parser.add_argument("folder", help="the bench's run folder, holding CORNER_sample_N folders")
    parser.add_argument("corners", nargs="+", help="corner names")
    parser.add_argument("--limit-deg", type=float, default=20.0)
    arguments = parser.parse_args(argv)
    try:
        for corner in arguments.corners:
            print(f"mismatch_record: reading {corner} in {arguments.folder}", file=sys.stderr)
            print(record(arguments.folder, corner, arguments.limit_deg))
    except (RecordError, OSError) as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

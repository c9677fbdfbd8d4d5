#!/usr/bin/env python3
"""Stability, match and supply rejection of the rf bench against ground inductance."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mismatch_record import RecordError, read_figures  # noqa: E402

RUN = re.compile(r"^(?P<corner>.+?)_(?P<pin>ground(?:_core|_out|_filter)?_nh)_(?P<value>[0-9.]+)$")
PINS = {"ground_nh": "VSS", "ground_core_nh": "VSSC", "ground_out_nh": "VSSO", "ground_filter_nh": "VSSF1 and VSSF2"}
FIGURES = ("k_trimmed_min", "k_min", "delta_max", "s11_max_db", "s21_max_db", "code_bias", "psrr_worst_mode_db")
K_MIN = 1.0
DELTA_MAX = 1.0
S11_MAX_DB = -7.0
PSRR_MIN_DB = 20.0
BOARD_NH = 0.1


def read_runs(folder):
    """Every CORNER_PARAMETER_VALUE run folder: {pin: {corner: {value: figures or the reason it has none}}}."""
    runs = {}
    for path in sorted(Path(folder).iterdir()):
        match = RUN.match(path.name)
        if not match or not path.is_dir():
            continue
        value = float(match.group("value"))
        log = path / "command.log"
        figures = read_figures(log) if log.is_file() else {}
        missing = [name for name in FIGURES if name not in figures]
        if not log.is_file():
            figures = "no command.log"
        elif missing:
            failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if "failed" in line]
            figures = failures[-1] if failures else f"no {', '.join(missing)}"
        pin = PINS[match.group("pin")]
        runs.setdefault(pin, {}).setdefault(match.group("corner"), {})[value] = figures
    if not runs:
        raise RecordError(f"{folder}: no CORNER_ground_nh_VALUE run folders")
    return runs


def holds(figures):
    return (not isinstance(figures, str) and figures["k_min"] >= K_MIN and figures["delta_max"] < DELTA_MAX
            and figures["s11_max_db"] <= S11_MAX_DB)


def rejects_supply(figures):
    return not isinstance(figures, str) and figures["psrr_worst_mode_db"] >= PSRR_MIN_DB


def passing(runs, test):
    """Every swept value, in order, with whether every corner passes the test there."""
    values = sorted({value for corner in runs.values() for value in corner})
    return [(value, all(value in corner and test(corner[value]) for corner in runs.values())) for value in values]


def largest_holding(runs):
    """The largest swept inductance up to which every corner holds K, |Delta| and S11 at every value."""
    largest = None
    for value, passes in passing(runs, holds):
        if not passes:
            break
        largest = value
    return largest


def window(runs, test, around=BOARD_NH):
    """The run of swept values on both sides of the board's inductance at which every corner passes the test.

    A tuned return can fail at low inductance as well as at high, so the window need not start at 0 nH.
    """
    values = passing(runs, test)
    index = next((i for i, (value, _) in enumerate(values) if value == around), None)
    if index is None:
        raise RecordError(f"the sweep has no point at the board's {around:g} nH")
    if not values[index][1]:
        return None
    low = high = index
    while low > 0 and values[low - 1][1]:
        low -= 1
    while high < len(values) - 1 and values[high + 1][1]:
        high += 1
    return values[low][0], values[high][0]


def record(folder):
    lines = []
    for pin, runs in sorted(read_runs(folder).items()):
        lines += pin_record(pin, runs)
    return "\n".join(lines)


def pin_record(pin, runs):
    lines = [f"### Inductance from {pin} to the board", "",
             "| Corner | Ground (nH) | BIAS | K, trimmed codes | K, all codes | Max \\|Delta\\| | S11 max (dB) "
             "| S21 max (dB) | Holds | Supply rejection, worst mode (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in sorted(runs):
        for value in sorted(runs[corner]):
            figures = runs[corner][value]
            if isinstance(figures, str):
                lines.append(f"| {corner} | {value:g} | | | | | | | failed: {figures} | |")
                continue
            lines.append(f"| {corner} | {value:g} | {int(figures['code_bias'])} | {figures['k_trimmed_min']:.2f} "
                         f"| {figures['k_min']:.2f} | {figures['delta_max']:.3f} | {figures['s11_max_db']:.2f} "
                         f"| {figures['s21_max_db']:.2f} | {'yes' if holds(figures) else 'no'} "
                         f"| {figures['psrr_worst_mode_db']:.1f} |")
    largest = largest_holding(runs)
    try:
        rejecting = window(runs, rejects_supply)
    except RecordError as error:
        rejecting = f"not placed, because {error}"
    else:
        rejecting = "none around the board value" if rejecting is None else f"{rejecting[0]:g} to {rejecting[1]:g} nH"
    lines += ["", f"Largest inductance on {pin} with K at least 1, |Delta| below 1 and S11 at most -7 dB at every "
              f"corner: {'none' if largest is None else f'{largest:g} nH'}.",
              "", f"Inductance on {pin} with supply rejection at least 20 dB in every mode at every corner: "
              f"{rejecting}.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the rf bench against ground inductance.")
    parser.add_argument("folder", help="the bench's run folder, holding CORNER_ground_nh_VALUE folders")
    arguments = parser.parse_args(argv)
    try:
        print(f"ground_record: reading {arguments.folder}", file=sys.stderr)
        print(record(arguments.folder))
    except (RecordError, OSError) as error:
        print(f"ground_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

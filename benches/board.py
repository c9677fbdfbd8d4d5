#!/usr/bin/env python3
"""Arophase board tolerance bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arophase import measure, trim  # noqa: E402
from arophase.bench import (BAND_GHZ, LG_H, TABLE_TEMP, TABLE_VDD, BenchError, Board, clear,  # noqa: E402
                            control, corner_from_environment, deck, fail, figure, max_mode_rows,
                            max_mode_table_lines, run, sp_point)
from arophase.trim import TrimError  # noqa: E402

# Ends of the board's stated tolerances, taken one at a time
LG_TOLERANCE = 0.05
LG_Q_LOW = 25
VSSC_NH = (0.05, 0.2)
BOARD_ENDS = (
    Board("lg_low", lg_h=LG_H * (1 - LG_TOLERANCE)),
    Board("lg_high", lg_h=LG_H * (1 + LG_TOLERANCE)),
    Board("lg_q25", lg_q=LG_Q_LOW),
    Board("vssc_low", ground_nh=(("VSSC", VSSC_NH[0]),)),
    Board("vssc_high", ground_nh=(("VSSC", VSSC_NH[1]),)),
)


def tables(corner, ends):
    """Max-mode trim table of every board end at 27 C and 1.8 V, in one run."""
    lines = []
    for end in ends:
        lines += end.alter_lines() + max_mode_table_lines(f"table_{end.name}")
    run(corner, "board_table", deck("board ends, max-mode tables", corner, "sp") + control(lines, TABLE_TEMP, TABLE_VDD))


def verify(corner, biases, ends):
    """Max mode over the band at each end's trimmed BIAS, at the corner's supply and temperature."""
    lines = []
    for end in ends:
        lines += end.alter_lines() + sp_point({"MODE": 0, "BIAS": biases[end.name]}, corner.vdd,
                                              f"verify_{end.name}.txt")
    run(corner, "board_verify", deck("board ends, verification", corner, "sp") + control(lines))


def trim_end(folder, end):
    """BIAS of one end's table (None where it fails the trim, with the reason), and its reach."""
    path = folder / f"table_{end.name}.csv"
    trim.write_table(path, max_mode_rows(folder, f"table_{end.name}"))
    table = trim.read_table(path, attenuated=False)
    index = trim.FREQS_GHZ.index(trim.BIAS_FREQ_GHZ)
    reach_db = table.max_mode_db[(trim.CODES[-1], index)] - trim.BIAS_TARGET_DB
    try:
        return trim.choose_bias(table), reach_db, None
    except TrimError as error:
        return None, reach_db, f"board end {end.name} does not trim: {error}"


def main():
    corner = corner_from_environment()
    folder = corner.folder
    clear(folder, "table_*")
    clear(folder, "verify_*.txt")
    tables(corner, BOARD_ENDS)

    # trim each end as a part is trimmed
    biases, reaches, failures = {}, {}, []
    for end in BOARD_ENDS:
        biases[end.name], reaches[end.name], failure = trim_end(folder, end)
        figure(f"reach_{end.name}_db", reaches[end.name])
        if failure:
            failures.append(failure)
        else:
            figure(f"bias_{end.name}", biases[end.name])
    if failures:
        raise BenchError("; ".join(failures))

    verify(corner, biases, BOARD_ENDS)
    s11_worst, s21_worst = -np.inf, np.inf
    for end in BOARD_ENDS:
        network = measure.band(measure.read_sparameters(folder / f"verify_{end.name}.txt"),
                               BAND_GHZ[0] * 1e9, BAND_GHZ[1] * 1e9)
        s11 = float(np.max(measure.s11_db(network)))
        s21 = float(np.min(measure.s21_db(network)))
        figure(f"s11_{end.name}_db", s11)
        figure(f"s21_{end.name}_db", s21)
        s11_worst, s21_worst = max(s11_worst, s11), min(s21_worst, s21)

    figure("reach_min_db", min(reaches.values()))
    figure("s11_max_db", s11_worst)
    figure("s21_min_db", s21_worst)
    figure("lg_tolerance_pct", 100 * LG_TOLERANCE)
    figure("lg_q_min", min(end.lg_q for end in BOARD_ENDS))
    figure("vssc_max_nh", max(value for end in BOARD_ENDS for pin, value in end.ground_nh if pin == "VSSC"))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, measure.MeasureError) as error:
        fail(error)

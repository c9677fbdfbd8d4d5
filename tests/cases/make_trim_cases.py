"""Synthetic tester tables for the trim tests.

This script generated every trim_*.csv file beside it. The tables are
committed, so run it again only after changing a case here, and commit its
outputs with it.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arophase.trim import BIAS_TARGET_DB  # noqa: E402

FREQS_GHZ = (2.40, 2.45, 2.50)
HEADER = "mode,bias,cap,freq_ghz,s21_db,phase_deg"

# Max-mode |S21| at 2.45 GHz against BIAS, from the trim's target; 2.40 GHz
# reads 1.2 dB higher and 2.50 GHz 0.5 dB lower, so only the 2.45 GHz column
# picks code 3.
def from_target(offsets_db):
    return tuple(round(BIAS_TARGET_DB + offset, 4) for offset in offsets_db)


BIAS_DB = from_target((-5.0, -3.0, -1.0, 0.2, 0.8, 1.3, 1.7, 2.0))
BIAS_DB_LAST = from_target((-6.0, -5.0, -4.0, -3.0, -2.0, -1.0, -0.1, 0.1))
BIAS_DB_NEVER = from_target((-6.0, -5.0, -4.0, -3.0, -2.0, -1.0, -0.5, -0.1))
BIAS_DB_WRAP = from_target((-5.0, -3.0, -1.0, -0.5, -0.2, 0.4, 1.0, 1.5))
FREQ_DB_OFFSET = (1.2, 0.0, -0.5)

# Phase slope of each bank in degrees a code
SLOPES_DEG = {1: 6.0, 2: -5.0, 3: 7.0}

# Relative phase of each bank at its best code, per frequency
RESIDUALS_DEG = {
    1: (0.5, 0.2, -0.8),
    2: (-0.3, 0.4, 0.6),
    3: (1.0, -0.6, 0.1),
}

# Residuals that put modes 1 and 3 just past +180 degrees
RESIDUALS_WRAP_DEG = {
    1: (2.0, 1.8, 2.2),
    2: (0.5, -0.4, 0.3),
    3: (1.5, 2.4, 1.9),
}


def wrap(phase_deg):
    wrapped = (phase_deg + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def max_mode_rows(bias_db, reference_deg):
    rows = []
    for bias, level_db in enumerate(bias_db):
        for index, freq in enumerate(FREQS_GHZ):
            phase = reference_deg(bias, index)
            rows.append((0, bias, None, freq, level_db + FREQ_DB_OFFSET[index], wrap(phase)))
    return rows


def bank_rows(bias, reference_deg, relative_deg, shift_deg=None):
    rows = []
    for mode in (1, 2, 3):
        for cap in range(8):
            for index, freq in enumerate(FREQS_GHZ):
                level_db = 16.0 - 8.0 * mode - 0.1 * cap + FREQ_DB_OFFSET[index]
                phase = wrap(reference_deg(bias, index) + relative_deg(mode, cap, index))
                if shift_deg:
                    phase += shift_deg.get(mode, 0.0)
                rows.append((mode, bias, cap, freq, level_db, phase))
    return rows


def separate_optimum(best_caps, residuals=RESIDUALS_DEG):
    def relative(mode, cap, index):
        return SLOPES_DEG[mode] * (cap - best_caps[mode - 1]) + residuals[mode][index]
    return relative


def tied_optimum(mode, cap, index):
    # Mode 1 codes 3 and 4 sit at -3 and +3 degrees, mode 2 codes 5 and 6
    # likewise, and mode 3 code 1 at 0, so (3, 5, 1) and (4, 6, 1) tie at 3.
    centres = {1: 3.5, 2: 5.5, 3: 1.0}
    return 6.0 * (cap - centres[mode])


def plain_reference(bias, index):
    return 40.0 - 5.0 * index + 7.0 * (bias - 3)


def wrap_reference(bias, index):
    return 179.0 - 0.4 * index + 3.0 * (bias - 5)


def format_row(row):
    mode, bias, cap, freq, level_db, phase = row
    cap_text = "-" if cap is None else str(cap)
    return f"{mode},{bias},{cap_text},{freq:.2f},{level_db:.4f},{phase:.4f}"


def write(folder, name, rows, header=HEADER):
    path = folder / name
    lines = [header] + [row if isinstance(row, str) else format_row(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(lines) - 1} rows)")


def replace_field(rows, key, field, text):
    # Return the rows as text, with one field of the row at key replaced
    lines = []
    for row in rows:
        line = format_row(row)
        if row[:4] == key:
            fields = line.split(",")
            fields[field] = text
            line = ",".join(fields)
        lines.append(line)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    folder = parser.parse_args().out
    folder.mkdir(parents=True, exist_ok=True)

    # Build the good tables
    basic = (max_mode_rows(BIAS_DB, plain_reference)
             + bank_rows(3, plain_reference, separate_optimum((2, 5, 7))))
    basic.sort(key=lambda row: (row[0], row[1], -1 if row[2] is None else row[2], row[3]))
    write(folder, "trim_basic.csv", basic)
    write(folder, "trim_basic_reversed.csv", list(reversed(basic)))
    write(folder, "trim_max_mode.csv", [row for row in basic if row[0] == 0])

    # Write modes 2 and 3 a turn off the principal value to check any wrap
    wrapped = (max_mode_rows(BIAS_DB_WRAP, wrap_reference)
               + bank_rows(5, wrap_reference, separate_optimum((6, 0, 3), RESIDUALS_WRAP_DEG), {2: -360.0, 3: 360.0}))
    write(folder, "trim_wrap.csv", wrapped)

    write(folder, "trim_bias_last.csv",
          max_mode_rows(BIAS_DB_LAST, plain_reference)
          + bank_rows(7, plain_reference, separate_optimum((4, 1, 6))))
    write(folder, "trim_bias_never.csv",
          max_mode_rows(BIAS_DB_NEVER, plain_reference)
          + bank_rows(7, plain_reference, separate_optimum((0, 7, 3))))
    write(folder, "trim_tie.csv",
          max_mode_rows(BIAS_DB, plain_reference) + bank_rows(3, plain_reference, tied_optimum))

    # Break the basic table one way at a time
    write(folder, "trim_bad_header.csv", basic, header="mode,bias,cap,freq_ghz,s21_db,phase")
    write(folder, "trim_bad_fields.csv",
          [line.rsplit(",", 1)[0] if line.startswith("2,3,4,2.45,") else line
           for line in map(format_row, basic)])
    write(folder, "trim_bad_missing_mode.csv", [row for row in basic if row[0] != 2])
    write(folder, "trim_bad_missing_bias.csv", [row for row in basic if row[:2] != (0, 6)])
    write(folder, "trim_bad_missing_cap.csv",
          [row for row in basic if not (row[0] == 3 and row[2] == 4)])
    write(folder, "trim_bad_missing_freq.csv", [row for row in basic if row[:4] != (1, 3, 6, 2.50)])
    write(folder, "trim_bad_garbled.csv", replace_field(basic, (2, 3, 5, 2.45), 4, "8.1x"))
    write(folder, "trim_bad_nan.csv", replace_field(basic, (3, 3, 2, 2.40), 5, "nan"))
    write(folder, "trim_bad_inf.csv", replace_field(basic, (1, 3, 0, 2.50), 4, "1e999"))
    write(folder, "trim_bad_duplicate.csv", basic + [(1, 3, 2, 2.45, 8.0, 12.5)])
    write(folder, "trim_bad_off_grid_freq.csv", replace_field(basic, (3, 3, 1, 2.50), 3, "2.47"))
    write(folder, "trim_bad_off_grid_cap.csv", replace_field(basic, (2, 3, 7, 2.40), 2, "8"))
    write(folder, "trim_bad_mode0_cap.csv", replace_field(basic, (0, 4, None, 2.45), 2, "0"))
    write(folder, "trim_bad_wrong_bias.csv",
          [row if row[0] == 0 else (row[0], 4) + row[2:] for row in basic])
    write(folder, "trim_bad_two_biases.csv",
          [(row[0], 4) + row[2:] if row[0] == 3 else row for row in basic])


if __name__ == "__main__":
    main()

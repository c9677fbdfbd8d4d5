"""Arophase production trim."""

import argparse
import cmath
import itertools
import math
import re
import sys
from dataclasses import dataclass, field

HEADER = "mode,bias,cap,freq_ghz,s21_db,phase_deg"
FREQS_GHZ = (2.40, 2.45, 2.50)
FREQ_TOLERANCE_GHZ = 1e-6
BIAS_FREQ_GHZ = 2.45
BIAS_TARGET_DB = 15.3
BANK_MODES = (1, 2, 3)
CODES = range(8)

# Figures this close count as equal, so phase rounding cannot break a tie
# that the table was meant to have.
TIE_DEG = 1e-9

_INTEGER = re.compile(r"[+-]?[0-9]+")
_DECIMAL = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
_NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class TrimError(Exception):
    pass


@dataclass
class Row:
    line: int
    text: str


@dataclass
class Table:
    path: str
    max_mode_db: dict = field(default_factory=dict)
    max_mode: dict = field(default_factory=dict)
    banks: dict = field(default_factory=dict)
    bank_bias: int | None = None
    rows: dict = field(default_factory=dict)


@dataclass
class TrimResult:
    bias: int
    cap1: int
    cap2: int
    cap3: int
    spread_deg: float
    spread_by_freq_deg: dict


def _frequency_label(index):
    return f"{FREQS_GHZ[index]:.2f} GHz"


def _row_error(path, row, problem):
    return TrimError(f"{path} line {row.line}: {problem}: {row.text}")


def _parse_int(path, row, name, value, low, high):
    if not _INTEGER.fullmatch(value):
        raise _row_error(path, row, f"{name} {value!r} does not parse as an integer")
    number = int(value)
    if not low <= number <= high:
        raise _row_error(path, row, f"{name} {number} is off the grid ({low} to {high})")
    return number


def _parse_float(path, row, name, value):
    if _NON_FINITE.fullmatch(value):
        raise _row_error(path, row, f"{name} {value!r} is not finite")
    if not _DECIMAL.fullmatch(value):
        raise _row_error(path, row, f"{name} {value!r} does not parse as a number")
    number = float(value)
    if not math.isfinite(number):
        raise _row_error(path, row, f"{name} {value!r} is not finite")
    return number


def _frequency_index(path, row, value):
    frequency = _parse_float(path, row, "freq_ghz", value)
    for index, grid in enumerate(FREQS_GHZ):
        if abs(frequency - grid) <= FREQ_TOLERANCE_GHZ:
            return index
    grid_text = ", ".join(f"{grid:.2f}" for grid in FREQS_GHZ)
    raise _row_error(path, row, f"frequency {value} GHz is off the grid ({grid_text})")


def _s21(magnitude_db, phase_deg):
    return 10.0 ** (magnitude_db / 20.0) * cmath.exp(1j * math.radians(phase_deg))


def _read_lines(path):
    try:
        with open(path, encoding="utf-8-sig", newline="") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read the table ({error})") from None


def read_table(path, attenuated=True):
    path = str(path)
    lines = _read_lines(path)
    if not lines:
        raise TrimError(f"{path}: empty file, expected the header {HEADER}")
    header = lines[0].strip()
    if header != HEADER:
        raise TrimError(f"{path} line 1: expected the header {HEADER}, found {header!r}")

    # Parse every row
    table = Table(path=path)
    bank_rows = []
    for number, text in enumerate(lines[1:], start=2):
        if not text.strip():
            continue
        row = Row(number, text.strip())
        fields = [value.strip() for value in text.split(",")]
        if len(fields) != 6:
            raise _row_error(path, row, f"expected 6 fields, found {len(fields)}")
        mode = _parse_int(path, row, "mode", fields[0], 0, 3)
        bias = _parse_int(path, row, "bias", fields[1], 0, 7)
        if mode == 0:
            if fields[2] != "-":
                raise _row_error(path, row, f"mode 0 has no bank, so cap must be '-', not {fields[2]!r}")
            cap = None
        elif fields[2] == "-":
            raise _row_error(path, row, f"mode {mode} needs a cap code, found '-'")
        else:
            cap = _parse_int(path, row, "cap", fields[2], 0, 7)
        frequency = _frequency_index(path, row, fields[3])
        magnitude_db = _parse_float(path, row, "s21_db", fields[4])
        phase_deg = _parse_float(path, row, "phase_deg", fields[5])

        if mode and not attenuated:
            raise _row_error(path, row, f"mode {mode} row in a table of mode 0 only")
        key = (mode, bias, cap, frequency)
        if key in table.rows:
            first = table.rows[key].line
            raise _row_error(path, row, f"repeated key (first on line {first})")
        table.rows[key] = row

        if mode == 0:
            table.max_mode_db[(bias, frequency)] = magnitude_db
            table.max_mode[(bias, frequency)] = _s21(magnitude_db, phase_deg)
        else:
            table.banks[(mode, cap, frequency)] = _s21(magnitude_db, phase_deg)
            bank_rows.append((row, bias))

    # Check the mode 0 grid
    if not table.max_mode:
        raise TrimError(f"{path}: mode 0 is missing")
    for bias in CODES:
        if not any((bias, index) in table.max_mode for index in range(len(FREQS_GHZ))):
            raise TrimError(f"{path}: mode 0 bias {bias} is missing")
        for index in range(len(FREQS_GHZ)):
            if (bias, index) not in table.max_mode:
                raise TrimError(f"{path}: mode 0 bias {bias} has no row at {_frequency_label(index)}")
    if not attenuated:
        return table

    # Check the bank bias
    for mode in BANK_MODES:
        if not any(key[0] == mode for key in table.banks):
            raise TrimError(f"{path}: mode {mode} is missing")
    first_row, first_bias = min(bank_rows, key=lambda item: item[0].line)
    for row, bias in sorted(bank_rows, key=lambda item: item[0].line):
        if bias != first_bias:
            raise _row_error(
                path, row,
                f"attenuated modes at two bias values ({first_bias} on line {first_row.line}, {bias} here)")
    chosen = choose_bias(table)
    if first_bias != chosen:
        raise _row_error(
            path, first_row,
            f"attenuated modes at bias {first_bias}, but the mode 0 rows pick bias {chosen}")
    table.bank_bias = first_bias

    # Check the bank grid
    for mode in BANK_MODES:
        for cap in CODES:
            if not any((mode, cap, index) in table.banks for index in range(len(FREQS_GHZ))):
                raise TrimError(f"{path}: mode {mode} cap {cap} is missing")
            for index in range(len(FREQS_GHZ)):
                if (mode, cap, index) not in table.banks:
                    raise TrimError(f"{path}: mode {mode} cap {cap} has no row at {_frequency_label(index)}")
    return table


def choose_bias(table):
    index = FREQS_GHZ.index(BIAS_FREQ_GHZ)
    for bias in CODES:
        if table.max_mode_db[(bias, index)] >= BIAS_TARGET_DB:
            return bias

    # A part short of the target at the top code fails, because a silent code 7 hides a weak part
    top = CODES[-1]
    reached = table.max_mode_db[(top, index)]
    raise TrimError(f"{table.path}: the part fails the trim: max mode reaches {reached:.2f} dB at "
                    f"{BIAS_FREQ_GHZ:.2f} GHz at bias {top}, short of the {BIAS_TARGET_DB:.1f} dB target")


def _relative_phases(table, bias):
    phases = {}
    for mode in BANK_MODES:
        for cap in CODES:
            for index in range(len(FREQS_GHZ)):
                product = table.banks[(mode, cap, index)] * table.max_mode[(bias, index)].conjugate()
                phases[(mode, cap, index)] = math.degrees(cmath.phase(product))
    return phases


def _spreads(phases, caps):
    spreads = []
    for index in range(len(FREQS_GHZ)):
        values = [0.0] + [phases[(mode, cap, index)] for mode, cap in zip(BANK_MODES, caps)]
        spreads.append(max(values) - min(values))
    return spreads


def _check_banks(table, bias):
    if table.bank_bias is None:
        raise TrimError(f"{table.path}: the table holds no attenuated-mode rows")
    if bias != table.bank_bias:
        raise TrimError(f"{table.path}: the banks were measured at bias {table.bank_bias}, not {bias}")


def spread_deg(table, bias, caps):
    _check_banks(table, bias)
    caps = tuple(caps)
    if len(caps) != len(BANK_MODES) or any(cap not in CODES for cap in caps):
        raise TrimError(f"bank codes must be three values from 0 to 7, found {caps}")
    return max(_spreads(_relative_phases(table, bias), caps))


def trim(table):
    bias = choose_bias(table)
    _check_banks(table, bias)
    phases = _relative_phases(table, bias)

    # Search every bank combination in ascending order
    best_caps = None
    best_spreads = None
    for caps in itertools.product(CODES, repeat=len(BANK_MODES)):
        spreads = _spreads(phases, caps)
        if best_spreads is None or max(spreads) < max(best_spreads) - TIE_DEG:
            best_caps, best_spreads = caps, spreads

    return TrimResult(
        bias=bias,
        cap1=best_caps[0],
        cap2=best_caps[1],
        cap3=best_caps[2],
        spread_deg=max(best_spreads),
        spread_by_freq_deg=dict(zip(FREQS_GHZ, best_spreads)),
    )


def write_table(path, rows):
    lines = [HEADER]
    for row in rows:
        if len(row) != 6:
            raise TrimError(f"a table row needs 6 values, found {len(row)}: {row!r}")
        mode, bias, cap, freq_ghz, s21_db, phase_deg = row
        if (mode == 0) != (cap is None):
            raise TrimError(f"mode 0 rows, and only they, have no cap code: {row!r}")
        values = [float(freq_ghz), float(s21_db), float(phase_deg)]
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"a table row has a value that is not finite: {row!r}")
        cap_text = "-" if cap is None else str(int(cap))
        lines.append(",".join([str(int(mode)), str(int(bias)), cap_text] + [repr(value) for value in values]))
    with open(path, "w", encoding="utf-8", newline="") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m arophase.trim",
        description="Pick the BIAS and bank codes from a tester table.")
    parser.add_argument("table", help="tester table (CSV)")
    arguments = parser.parse_args(argv)
    try:
        result = trim(read_table(arguments.table))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"bias = {result.bias}")
    print(f"cap1 = {result.cap1}")
    print(f"cap2 = {result.cap2}")
    print(f"cap3 = {result.cap3}")
    print(f"spread_deg = {result.spread_deg:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

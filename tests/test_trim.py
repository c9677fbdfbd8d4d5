"""Production trim tests."""

import itertools
import subprocess
import sys
from pathlib import Path

import pytest

from arophase.trim import BIAS_TARGET_DB, TrimError, choose_bias, read_table, spread_deg, trim, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Codes and worst spread that make_trim_cases.py builds into each good table
GOOD_CASES = {
    "trim_basic.csv": (3, (2, 5, 7), 1.4, {2.40: 1.3, 2.45: 1.0, 2.50: 1.4}),
    "trim_basic_reversed.csv": (3, (2, 5, 7), 1.4, {2.40: 1.3, 2.45: 1.0, 2.50: 1.4}),
    "trim_wrap.csv": (5, (6, 0, 3), 2.8, {2.40: 2.0, 2.45: 2.8, 2.50: 2.2}),
    "trim_bias_last.csv": (7, (4, 1, 6), 1.4, {2.40: 1.3, 2.45: 1.0, 2.50: 1.4}),
    "trim_tie.csv": (3, (3, 5, 1), 3.0, {2.40: 3.0, 2.45: 3.0, 2.50: 3.0}),
}

# Each bad table, the words its error must hold and, for a row fault, a
# token found only on the faulty line (its last occurrence for a duplicate)
BAD_CASES = [
    ("trim_bad_header.csv", ["header", "line 1"], None),
    ("trim_bad_fields.csv", ["expected 6 fields"], "2,3,4,2.45,-0.4000"),
    ("trim_bad_missing_mode.csv", ["mode 2 is missing"], None),
    ("trim_bad_missing_bias.csv", ["mode 0 bias 6 is missing"], None),
    ("trim_bad_missing_cap.csv", ["mode 3 cap 4 is missing"], None),
    ("trim_bad_missing_freq.csv", ["mode 1 cap 6 has no row at 2.50 GHz"], None),
    ("trim_bad_garbled.csv", ["does not parse", "8.1x"], "8.1x"),
    ("trim_bad_nan.csv", ["not finite", "phase_deg"], "nan"),
    ("trim_bad_inf.csv", ["not finite", "s21_db"], "1e999"),
    ("trim_bad_duplicate.csv", ["repeated key", "first on line 33"], "1,3,2,2.45,"),
    ("trim_bad_off_grid_freq.csv", ["off the grid", "2.47"], "2.47"),
    ("trim_bad_off_grid_cap.csv", ["cap 8 is off the grid"], "2,3,8,"),
    ("trim_bad_mode0_cap.csv", ["mode 0 has no bank"], "0,4,0,"),
    ("trim_bad_wrong_bias.csv", ["bias 4", "pick bias 3"], "1,4,0,2.40,"),
    ("trim_bad_two_biases.csv", ["two bias values"], "3,4,0,2.40,"),
]


def faulty_line(path, token):
    lines = path.read_text().splitlines()
    hits = [number for number, line in enumerate(lines, start=1) if token in line]
    assert hits, f"{token!r} is not in {path.name}"
    return hits[-1], lines[hits[-1] - 1]


@pytest.mark.parametrize("name", sorted(GOOD_CASES))
def test_good_table(name):
    bias, caps, worst, by_frequency = GOOD_CASES[name]
    result = trim(read_table(CASES / name))
    print(f"{name}: bias {result.bias}, caps {result.cap1} {result.cap2} {result.cap3}, "
          f"spread {result.spread_deg:.4f} deg")
    assert (result.bias, (result.cap1, result.cap2, result.cap3)) == (bias, caps)
    assert result.spread_deg == pytest.approx(worst, abs=1e-6)
    assert result.spread_by_freq_deg == pytest.approx(by_frequency, abs=1e-6)


def test_both_row_orders_agree():
    forward = trim(read_table(CASES / "trim_basic.csv"))
    backward = trim(read_table(CASES / "trim_basic_reversed.csv"))
    assert forward == backward


def test_choice_is_the_exhaustive_minimum():
    table = read_table(CASES / "trim_wrap.csv")
    result = trim(table)
    figures = {caps: spread_deg(table, result.bias, caps) for caps in itertools.product(range(8), repeat=3)}
    best = min(figures.values())
    assert result.spread_deg == pytest.approx(best, abs=1e-12)
    runner_up = sorted(figures.values())[1]
    print(f"best {best:.3f} deg, next {runner_up:.3f} deg")
    assert runner_up > best + 1.0


def test_tie_goes_to_lower_codes():
    table = read_table(CASES / "trim_tie.csv")
    assert spread_deg(table, 3, (3, 5, 1)) == pytest.approx(spread_deg(table, 3, (4, 6, 1)), abs=1e-9)
    assert (trim(table).cap1, trim(table).cap2, trim(table).cap3) == (3, 5, 1)


def test_untrimmed_spread():
    table = read_table(CASES / "trim_basic.csv")
    # Codes 4, 4, 4 sit 2, -1 and -3 codes from the optimum: 12, 5 and -21 degrees off
    assert spread_deg(table, 3, (4, 4, 4)) == pytest.approx(33.8, abs=1e-6)
    with pytest.raises(TrimError, match="bias 3, not 4"):
        spread_deg(table, 4, (4, 4, 4))
    with pytest.raises(TrimError, match="three values"):
        spread_deg(table, 3, (4, 4, 8))


def test_bias_rule_uses_2p45_ghz_only():
    assert choose_bias(read_table(CASES / "trim_max_mode.csv", attenuated=False)) == 3
    assert choose_bias(read_table(CASES / "trim_bias_last.csv")) == 7


def test_part_short_of_the_target_fails():
    # the top code is 0.1 dB short, well inside the 0.5 dB of reach that a part is given
    with pytest.raises(TrimError, match=f"fails the trim.*at bias 7, short of the {BIAS_TARGET_DB:.1f} dB target"):
        read_table(CASES / "trim_bias_never.csv")
    result = subprocess.run([sys.executable, "-m", "arophase.trim", str(CASES / "trim_bias_never.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "fails the trim" in result.stderr
    assert "bias =" not in result.stdout


def test_max_mode_table():
    table = read_table(CASES / "trim_max_mode.csv", attenuated=False)
    assert choose_bias(table) == 3
    with pytest.raises(TrimError, match="no attenuated-mode rows"):
        trim(table)
    with pytest.raises(TrimError, match="mode 1 is missing"):
        read_table(CASES / "trim_max_mode.csv")
    with pytest.raises(TrimError, match="mode 1 row in a table of mode 0 only"):
        read_table(CASES / "trim_basic.csv", attenuated=False)


@pytest.mark.parametrize("name, words, token", BAD_CASES, ids=[case[0] for case in BAD_CASES])
def test_bad_table(name, words, token):
    path = CASES / name
    with pytest.raises(TrimError) as caught:
        read_table(path)
    message = str(caught.value)
    print(f"{name}: {message}")
    for word in words:
        assert word in message
    if token is not None:
        number, text = faulty_line(path, token)
        assert f"line {number}:" in message
        assert text in message


def test_missing_file(tmp_path):
    with pytest.raises(TrimError, match="no such file"):
        read_table(tmp_path / "absent.csv")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(TrimError, match="empty file"):
        read_table(path)


def test_write_table_round_trip(tmp_path):
    source = read_table(CASES / "trim_basic.csv")
    rows = []
    for line in (CASES / "trim_basic.csv").read_text().splitlines()[1:]:
        mode, bias, cap, freq, level, phase = line.split(",")
        rows.append((int(mode), int(bias), None if cap == "-" else int(cap), float(freq), float(level), float(phase)))
    path = tmp_path / "written.csv"
    write_table(path, rows)
    assert trim(read_table(path)) == trim(source)
    with pytest.raises(TrimError, match="no cap code"):
        write_table(tmp_path / "bad.csv", [(1, 3, None, 2.45, 1.0, 2.0)])
    with pytest.raises(TrimError, match="not finite"):
        write_table(tmp_path / "bad.csv", [(1, 3, 2, 2.45, float("nan"), 2.0)])


def test_cases_match_generator(tmp_path):
    subprocess.run(
        [sys.executable, str(CASES / "make_trim_cases.py"), "--out", str(tmp_path)],
        check=True, capture_output=True, text=True)
    generated = sorted(path.name for path in tmp_path.glob("trim_*.csv"))
    committed = sorted(path.name for path in CASES.glob("trim_*.csv"))
    assert generated == committed
    for name in generated:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "arophase.trim", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_codes():
    result = run_command(str(CASES / "trim_basic.csv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "bias = 3", "cap1 = 2", "cap2 = 5", "cap3 = 7", "spread_deg = 1.400"]
    assert result.stderr == ""


@pytest.mark.parametrize("name, words", [
    ("trim_bad_nan.csv", ["not finite"]),
    ("trim_bad_missing_mode.csv", ["mode 2 is missing"]),
    ("absent.csv", ["no such file"]),
])
def test_command_fails_plainly(name, words):
    result = run_command(str(CASES / name))
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr

"""Board tolerance bench."""

import importlib.util
import math

import pytest

from arophase import bench, trim
from arophase.bench import BenchError, Board
from conftest import ROOT

spec = importlib.util.spec_from_file_location("board_bench", ROOT / "benches/board.py")
board_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(board_bench)


@pytest.fixture(autouse=True)
def board_values(monkeypatch):
    for key in ("SIGNOFF_GROUND_NH", "SIGNOFF_GROUND_CORE_NH", "SIGNOFF_GROUND_OUT_NH"):
        monkeypatch.delenv(key, raising=False)


def altered(lines):
    values = {}
    for line in lines:
        word, name, equals, value = line.split()
        assert (word, equals) == ("alter", "=")
        values[name] = float(value)
    return values


def test_nominal_board_is_the_deck():
    values = altered(Board().alter_lines())
    assert values["LG"] == pytest.approx(bench.LG_H)
    assert values["RLG"] == pytest.approx(2 * math.pi * 2.44e9 * 8.4e-9 / 30, rel=1e-5)
    for pin, inductor, _ in bench.GROUND_PINS:
        assert values[inductor] == pytest.approx(bench.GROUND_NH[pin] * 1e-9)


def test_an_end_moves_only_its_own_part():
    values = altered(Board("vssc_high", ground_nh=(("VSSC", 0.2),)).alter_lines())
    assert values["LGNDC"] == pytest.approx(0.2e-9)
    assert values["LGND"] == pytest.approx(0.1e-9)
    assert values["LGNDO"] == pytest.approx(0.1e-9)

    # Q 25 has 1.2 times the loss of Q 30 at the same inductance
    values = altered(Board("lg_q25", lg_q=25).alter_lines())
    assert values["RLG"] / altered(Board().alter_lines())["RLG"] == pytest.approx(1.2, rel=1e-5)
    assert values["LG"] == pytest.approx(8.4e-9)


def test_the_ends_span_the_stated_tolerances():
    ends = {end.name: end for end in board_bench.BOARD_ENDS}
    assert ends["lg_low"].lg_h == pytest.approx(7.98e-9)
    assert ends["lg_high"].lg_h == pytest.approx(8.82e-9)
    assert ends["lg_q25"].lg_q == 25
    assert dict(ends["vssc_low"].ground_nh) == {"VSSC": 0.05}
    assert dict(ends["vssc_high"].ground_nh) == {"VSSC": 0.2}


@pytest.mark.parametrize("board", [Board("bad", lg_h=0), Board("bad", lg_q=-1),
                                   Board("bad", ground_nh=(("VDDA", 0.1),)),
                                   Board("bad", ground_nh=(("VSSC", -0.1),))])
def test_an_impossible_board_fails(board):
    with pytest.raises(BenchError):
        board.alter_lines()


def write_sweeps(folder, prefix, gains_db):
    """wrdata files of a max-mode sweep at every BIAS, S21 at each code as given at all three points."""
    for bias, gain_db in enumerate(gains_db):
        s21 = 10 ** (gain_db / 20)
        lines = ["frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"]
        for frequency_hz in (2.40e9, 2.45e9, 2.50e9):
            lines.append(f"{frequency_hz:g} 0.1 0 {s21:.9g} 0 0.01 0 0.2 0")
        (folder / f"{prefix}_m0_b{bias}.txt").write_text("\n".join(lines) + "\n")


def test_an_end_trims_and_reports_its_reach(tmp_path):
    end = Board("lg_high", lg_h=10.5e-9)
    gains = [trim.BIAS_TARGET_DB - 1.45 + 0.25 * code for code in range(8)]
    write_sweeps(tmp_path, "table_lg_high", gains)
    bias, reach_db, failure = board_bench.trim_end(tmp_path, end)
    assert failure is None
    assert bias == 6
    assert reach_db == pytest.approx(0.30, abs=1e-6)


def test_an_end_short_of_the_target_is_named(tmp_path):
    end = Board("vssc_high", ground_nh=(("VSSC", 0.2),))
    gains = [trim.BIAS_TARGET_DB - 2.0 + 0.2 * code for code in range(8)]
    write_sweeps(tmp_path, "table_vssc_high", gains)
    bias, reach_db, failure = board_bench.trim_end(tmp_path, end)
    assert bias is None
    assert reach_db == pytest.approx(-0.6, abs=1e-6)
    assert "vssc_high" in failure and "fails the trim" in failure


def test_a_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, "table_lg_low", [trim.BIAS_TARGET_DB] * 7)
    with pytest.raises(Exception):
        board_bench.trim_end(tmp_path, Board("lg_low", lg_h=9.5e-9))

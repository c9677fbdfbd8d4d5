"""Ground sweep record tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import ground_record  # noqa: E402
from mismatch_record import RecordError  # noqa: E402


def write_run(folder, corner, value, k=3.0, delta=0.95, s11=-10.0, psrr=30.0, text=None, parameter="ground_nh"):
    path = folder / f"{corner}_{parameter}_{value}"
    path.mkdir(parents=True)
    if text is None:
        text = ("verify: ngspice verify.sp\n"
                f"code_bias = 2\nk_trimmed_min = {k + 0.5}\nk_min = {k}\ndelta_max = {delta}\n"
                f"s11_max_db = {s11}\ns21_max_db = 16.5\npsrr_worst_mode_db = {psrr}\n")
    (path / "command.log").write_text(text)


def test_known_sweep(tmp_path):
    # written out of order, so the record must sort by value
    write_run(tmp_path, "tt", "1.0", k=0.8)
    write_run(tmp_path, "tt", "0.0", k=4.0)
    write_run(tmp_path, "tt", "0.5", k=1.2)
    write_run(tmp_path, "ff_cold", "0.5", k=1.1, s11=-7.5)
    write_run(tmp_path, "ff_cold", "0.0", k=3.0)
    write_run(tmp_path, "ff_cold", "1.0", k=2.0)
    runs = ground_record.read_runs(tmp_path)["VSS"]
    assert sorted(runs["tt"]) == [0.0, 0.5, 1.0]
    assert runs["tt"][0.5]["k_min"] == pytest.approx(1.2)
    assert ground_record.largest_holding(runs) == pytest.approx(0.5)
    text = ground_record.record(tmp_path)
    print(text)
    assert "on VSS with" in text and "0.5 nH." in text
    assert text.index("| ff_cold | 0 |") < text.index("| ff_cold | 0.5 |") < text.index("| ff_cold | 1 |")


@pytest.mark.parametrize("first, second", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_sets_the_limit_in_either_order(tmp_path, first, second):
    write_run(tmp_path, first, "0.0")
    write_run(tmp_path, first, "0.2")
    write_run(tmp_path, second, "0.0")
    write_run(tmp_path, second, "0.2", s11=-6.5)
    assert ground_record.largest_holding(ground_record.read_runs(tmp_path)["VSS"]) == pytest.approx(0.0)


def test_delta_at_one_does_not_hold(tmp_path):
    write_run(tmp_path, "tt", "0.0", delta=1.0)
    assert ground_record.largest_holding(ground_record.read_runs(tmp_path)["VSS"]) is None


def test_failed_run_is_listed_and_does_not_hold(tmp_path):
    write_run(tmp_path, "tt", "0.0")
    write_run(tmp_path, "tt", "0.1", text="bench failed: the part fails the trim\n")
    runs = ground_record.read_runs(tmp_path)["VSS"]
    assert runs["tt"][0.1] == "bench failed: the part fails the trim"
    assert ground_record.largest_holding(runs) == pytest.approx(0.0)
    assert "failed: bench failed" in ground_record.record(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "tt", "0.0", text="k_min = three\n")
    with pytest.raises(RecordError):
        ground_record.read_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        ground_record.read_runs(tmp_path)
    assert ground_record.main([str(tmp_path)]) == 1


def test_pins_are_kept_apart(tmp_path):
    write_run(tmp_path, "ss_hot", "0.5", parameter="ground_out_nh", k=0.5)
    write_run(tmp_path, "ss_hot", "0.5", parameter="ground_core_nh", k=2.0)
    write_run(tmp_path, "ss_hot", "0.5", parameter="ground_nh", k=3.0)
    runs = ground_record.read_runs(tmp_path)
    assert set(runs) == {"VSS", "VSSC", "VSSO"}
    assert runs["VSSO"]["ss_hot"][0.5]["k_min"] == pytest.approx(0.5)
    assert runs["VSSC"]["ss_hot"][0.5]["k_min"] == pytest.approx(2.0)
    assert ground_record.largest_holding(runs["VSSO"]) is None
    assert ground_record.largest_holding(runs["VSS"]) == pytest.approx(0.5)


def test_supply_rejection_window_around_the_board(tmp_path):
    # K and S11 hold everywhere, supply rejection only between 0.05 and 0.15 nH, as a tuned return does
    for value, psrr in (("0.0", 18.0), ("0.05", 22.0), ("0.1", 36.0), ("0.15", 20.0), ("0.2", 19.9)):
        write_run(tmp_path, "tt", value, psrr=psrr, parameter="ground_filter_nh")
        write_run(tmp_path, "ff_cold", value, psrr=psrr + 5, parameter="ground_filter_nh")
    runs = ground_record.read_runs(tmp_path)["VSSF1 and VSSF2"]
    assert ground_record.largest_holding(runs) == pytest.approx(0.2)
    assert ground_record.window(runs, ground_record.rejects_supply) == (pytest.approx(0.05), pytest.approx(0.15))
    text = ground_record.record(tmp_path)
    assert "supply rejection at least 20 dB in every mode at every corner: 0.05 to 0.15 nH." in text
    assert "| tt | 0.2 | 2 |" in text and "| 19.9 |" in text


def test_supply_rejection_window_from_zero(tmp_path):
    for value, psrr in (("0.0", 30.0), ("0.1", 25.0), ("0.5", 12.0)):
        write_run(tmp_path, "tt", value, psrr=psrr)
    runs = ground_record.read_runs(tmp_path)["VSS"]
    assert ground_record.window(runs, ground_record.rejects_supply) == (pytest.approx(0.0), pytest.approx(0.1))


@pytest.mark.parametrize("first, second", [(15.0, 25.0), (25.0, 15.0)])
def test_supply_rejection_worst_corner_in_either_order(tmp_path, first, second):
    write_run(tmp_path, "tt", "0.1", psrr=first, parameter="ground_filter_nh")
    write_run(tmp_path, "ss_hot", "0.1", psrr=second, parameter="ground_filter_nh")
    runs = ground_record.read_runs(tmp_path)["VSSF1 and VSSF2"]
    assert ground_record.window(runs, ground_record.rejects_supply) is None
    assert "every corner: none around the board value." in ground_record.record(tmp_path)


def test_supply_rejection_window_needs_the_board_point(tmp_path):
    write_run(tmp_path, "tt", "0.05", psrr=30.0)
    write_run(tmp_path, "tt", "0.2", psrr=30.0)
    with pytest.raises(RecordError):
        ground_record.window(ground_record.read_runs(tmp_path)["VSS"], ground_record.rejects_supply)
    assert "every corner: not placed, because the sweep has no point at the board's 0.1 nH." in \
        ground_record.record(tmp_path)


def test_run_without_supply_rejection_is_listed(tmp_path):
    write_run(tmp_path, "tt", "0.1", text="code_bias = 2\nk_trimmed_min = 3\nk_min = 2\ndelta_max = 0.9\n"
                                           "s11_max_db = -10\ns21_max_db = 16\n")
    assert ground_record.read_runs(tmp_path)["VSS"]["tt"][0.1] == "no psrr_worst_mode_db"

"""Mismatch record tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import mismatch_record  # noqa: E402


def write_sample(folder, corner, seed, figures):
    path = folder / f"{corner}_sample_{seed}"
    path.mkdir(parents=True)
    text = "table_max: ngspice table_max.sp\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())
    (path / "command.log").write_text(text)


def figures(bias, spread, untrimmed=7.5, s21=17.0, delay_spread=300.0):
    return {"code_bias": bias, "code_cap1": 4, "code_cap2": 3, "code_cap3": 5,
            "phase_spread_deg": spread, "phase_spread_untrimmed_deg": untrimmed, "s21_max_db": s21,
            "group_delay_m0_ps": 850.0, "group_delay_m1_ps": 770.0, "group_delay_m2_ps": 850.0 - delay_spread,
            "group_delay_m3_ps": 540.0, "group_delay_spread_ps": delay_spread}


def test_known_samples(tmp_path):
    write_sample(tmp_path, "tt", 2, figures(0, 25.0, delay_spread=320.0))
    write_sample(tmp_path, "tt", 1, figures(3, 5.0, delay_spread=280.0))
    write_sample(tmp_path, "ff_cold", 1, figures(7, 1.0))
    text = mismatch_record.record(tmp_path, "tt", 20.0)
    print(text)
    assert "tt, 2 samples" in text
    assert "| 1 | 3 | 4 | 3 | 5 | 5.00 | 7.50 | 17.00 | 280.0 | met |" in text
    assert "| 2 | 0 | 4 | 3 | 5 | 25.00 | 7.50 | 17.00 | 320.0 | missed |" in text
    assert text.index("| 1 | 3") < text.index("| 2 | 0")
    assert "5.00 to 25.00 (mean 15.00, sigma 10.00)" in text
    assert "on code 0 or 7: 1" in text
    assert "Samples over 20 deg: 1" in text
    assert "mode 2 530.00 to 570.00 (mean 550.00, sigma 20.00)" in text
    assert "spread between modes 280.00 to 320.00 (mean 300.00, sigma 20.00)" in text


def test_failed_sample_is_listed(tmp_path):
    write_sample(tmp_path, "tt", 1, figures(3, 5.0))
    broken = tmp_path / "tt_sample_2"
    broken.mkdir()
    (broken / "command.log").write_text("bench failed: trim: the part fails the trim\n")
    text = mismatch_record.record(tmp_path, "tt", 20.0)
    assert "| 2 | | | | | | | | | failed: bench failed: trim: the part fails the trim |" in text
    assert "Failed runs: 1" in text


def test_missing_corner_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, figures(3, 5.0))
    with pytest.raises(mismatch_record.RecordError, match="no sample folders of corner ss_hot"):
        mismatch_record.record(tmp_path, "ss_hot", 20.0)
    assert mismatch_record.main([str(tmp_path / "none"), "tt"]) == 1


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, dict(figures(3, 5.0), phase_spread_deg="9.1x"))
    with pytest.raises(mismatch_record.RecordError, match="phase_spread_deg is not a number"):
        mismatch_record.record(tmp_path, "tt", 20.0)


def test_sample_without_group_delay_is_a_failure(tmp_path):
    sample = figures(3, 5.0)
    del sample["group_delay_m3_ps"]
    write_sample(tmp_path, "tt", 1, sample)
    text = mismatch_record.record(tmp_path, "tt", 20.0)
    assert "failed: no group_delay_m3_ps" in text
    assert "Failed runs: 1" in text

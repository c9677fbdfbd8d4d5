"""Mismatch spread of the tester tables and the model's draws."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_spread  # noqa: E402
import model_mismatch  # noqa: E402
from arophase import trim  # noqa: E402
from mismatch_spread import SpreadError  # noqa: E402


def table(offset_db, bank_deg, bias=2):
    """A tester table whose max mode sits offset_db up and whose banks turn bank_deg against it.

    Max mode reaches the trim's target first at BIAS 2, where the banks are measured.
    """
    rows = []
    for b in trim.CODES:
        for f in trim.FREQS_GHZ:
            rows.append((0, b, None, f, trim.BIAS_TARGET_DB - 0.7 + 0.4 * b + offset_db, -100.0 + b))
    for mode in trim.BANK_MODES:
        for cap in trim.CODES:
            for f in trim.FREQS_GHZ:
                rows.append((mode, bias, cap, f, 15.8 + offset_db - 8 * mode, -100.0 + bias + 3 * cap + bank_deg))
    return rows


def tables(tmp_path, offsets, turns):
    result = []
    for index, (offset, turn) in enumerate(zip(offsets, turns)):
        path = tmp_path / f"t{index}.csv"
        trim.write_table(path, table(offset, turn))
        result.append(trim.read_table(path))
    return result


def test_deviations_known_answer(tmp_path):
    offsets = [0.02 * k for k in range(10)]
    turns = [-2.0 * k for k in range(10)]
    rows = mismatch_spread.deviations(tables(tmp_path, offsets, turns))
    print(f"sample 9: {rows[9]['g0b3']}, {rows[9]['r2c5']}")

    # max mode moves with the offset; a bank's ratio to max mode moves only with its turn
    assert rows[9]["g0b3"][0] == pytest.approx(0.18 - 0.09, abs=1e-9)
    assert rows[9]["g0b3"][1] == pytest.approx(0.0, abs=1e-9)
    assert rows[0]["r2c5"][1] == pytest.approx(0.0 + 9.0, abs=1e-9)
    assert rows[9]["r2c5"][1] == pytest.approx(-18.0 + 9.0, abs=1e-9)
    assert rows[9]["r2c5"][0] == pytest.approx(0.0, abs=1e-9)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(SpreadError, match="at least 10"):
        mismatch_spread.deviations(tables(tmp_path, [0.0] * 9, [0.0] * 9))


def test_written_spread_reads_back(tmp_path):
    offsets = [0.01 * k for k in range(12)]
    rows = mismatch_spread.deviations(tables(tmp_path, offsets, [0.5 * k for k in range(12)]))
    path = tmp_path / "spread.csv"
    mismatch_spread.write(path, "tt", list(range(1, 13)), rows, [])
    samples = mismatch_spread.read(path)
    assert sorted(samples) == list(range(1, 13))
    assert samples[12]["g0b0"][0] == pytest.approx(rows[11]["g0b0"][0], abs=1e-6)

    # a garbled number, a lost row and a missing file fail
    text = path.read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    fields = text[5].split(",")
    fields[2] = "x" + fields[2]
    garbled.write_text("\n".join(text[:5] + [",".join(fields)] + text[6:]) + "\n")
    with pytest.raises(SpreadError, match="not a number"):
        mismatch_spread.read(garbled)
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in text if ",r3c7," not in line or not line.startswith("4,")) + "\n")
    with pytest.raises(SpreadError, match="quantities"):
        mismatch_spread.read(short)
    with pytest.raises(SpreadError, match="no such file"):
        mismatch_spread.read(tmp_path / "none.csv")


def nominal():
    values = {"bias_fit": 2}
    for bias in trim.CODES:
        values[f"g0b{bias}_db"], values[f"g0b{bias}_deg"] = 15.0 + 0.4 * bias, -100.0
    for mode in trim.BANK_MODES:
        for cap in trim.CODES:
            values[f"g{mode}c{cap}_db"], values[f"g{mode}c{cap}_deg"] = 16.0 - 8 * mode, -100.0 + 3 * cap
    return values


def test_draws_follow_the_sample_spread():
    # ten samples whose max mode at BIAS 2 moves +-d dB, with the bank ratio of mode 1 code 3 opposite in phase
    names = [f"g0b{bias}" for bias in trim.CODES] + [f"r{m}c{c}" for m in trim.BANK_MODES for c in trim.CODES]
    samples = {}
    for seed in range(10):
        sign = 1 if seed % 2 else -1
        samples[seed] = {name: (0.0, 0.0) for name in names}
        samples[seed]["g0b2"] = (0.3 * sign, 0.0)
        samples[seed]["r1c3"] = (0.0, -2.0 * sign)
    generator = np.random.default_rng(7)
    draws = [model_mismatch.draw_values(nominal(), samples, generator) for _ in range(4000)]

    # the sample sigma with N - 1, and the bank follows max mode at the fitted BIAS
    max_mode = np.array([draw["g0b2_db"] for draw in draws]) - 15.8
    bank_db = np.array([draw["g1c3_db"] for draw in draws]) - 8.0
    bank_deg = np.array([draw["g1c3_deg"] for draw in draws]) + 91.0
    expected = 0.3 * math.sqrt(10 / 9)
    print(f"max mode sigma {max_mode.std():.4f} dB, expected {expected:.4f}")
    assert max_mode.std() == pytest.approx(expected, rel=0.05)
    assert np.allclose(bank_db, max_mode)
    assert bank_deg.std() == pytest.approx(2.0 * math.sqrt(10 / 9), rel=0.05)
    assert np.corrcoef(max_mode, bank_deg)[0, 1] == pytest.approx(-1.0, abs=1e-6)
    assert all(draw["g0b5_db"] == 17.0 for draw in draws)


def test_record_counts():
    results = [{"codes": (2, 4, 4, 4), "spread": 10.0, "untrimmed": 12.0},
               {"codes": (3, 4, 1, 4), "spread": 21.0, "untrimmed": 25.0},
               {"failure": "trim: the part fails the trim"}]
    text = model_mismatch.record(results, 3, 1, 30, "make model-mismatch")
    print(text)
    assert "Trim failures: 1 of 3." in text
    assert "| BIAS | 2: 1, 3: 1 |" in text
    assert "| CAP2 | 1: 1, 4: 1 |" in text
    assert "Yield (trim succeeds and spread at most 20 deg): 33.3%." in text
    assert "| after trim | 15.50 | 5.50 |" in text

"""Split of the mode-switching transient into two segments."""

import cmath
import importlib.util
import math

import pytest

from arophase.bench import BenchError
from conftest import ROOT

spec = importlib.util.spec_from_file_location("tran_bench", ROOT / "benches/tran.py")
tran = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tran)


def gain(db, deg):
    return 10 ** (db / 20) * cmath.exp(1j * math.radians(deg))


def test_segments_hold_every_edge_of_the_sequence():
    whole = set(zip(tran.MODES, tran.MODES[1:]))
    split = {edge for modes in tran.SEGMENTS for edge in zip(modes, modes[1:])}
    assert split == whole
    edges = sum(len(modes) - 1 for modes in tran.SEGMENTS)
    assert edges == len(tran.MODES) - 1
    # the first segment steps through all four modes, which the step and phase figures need
    assert sorted(tran.SEGMENTS[0]) == [0, 1, 2, 3]


def test_agreeing_segments():
    shared = {0: [gain(10.0, 80.0), gain(10.0, 80.0)], 3: [gain(-14.0, 82.0), gain(-14.0, 82.0)], 1: [gain(2.0, 81.0)]}
    assert tran.split_mismatch(shared) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_difference_in_either_order(order):
    # mode 0 differs by 0.04 dB and 0.1 deg, mode 3 by 0.01 dB and 0.25 deg
    pairs = {0: [gain(10.0, 80.0), gain(10.04, 80.1)], 3: [gain(-14.0, 82.0), gain(-14.01, 81.75)]}
    shared = {mode: values[::-1] if order else values for mode, values in pairs.items()}
    split_db, split_deg = tran.split_mismatch(shared)
    assert split_db == pytest.approx(0.04, abs=1e-9)
    assert split_deg == pytest.approx(0.25, abs=1e-9)


def test_phase_across_the_wrap():
    shared = {0: [gain(0.0, 179.9), gain(0.0, -179.9)]}
    assert tran.split_mismatch(shared)[1] == pytest.approx(0.2, abs=1e-9)


def test_no_shared_mode_fails():
    with pytest.raises(BenchError):
        tran.split_mismatch({0: [gain(10.0, 80.0)], 3: [gain(-14.0, 82.0)]})
    with pytest.raises(BenchError):
        tran.split_mismatch({})


def test_mode_pwl_follows_its_own_sequence():
    line = tran.mode_pwl("MODE[1]", 1, 1.8, (3, 0, 3, 0))
    assert line.startswith("VMODE1 PMODE1 0 pwl(")
    points = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == 1.8
    # falls at 40 ns, rises at 80 ns, falls at 120 ns, each over 0.5 ns
    assert times[1:3] == pytest.approx([40e-9, 40.5e-9])
    assert levels[1:3] == [1.8, 0.0]
    assert times[3:5] == pytest.approx([80e-9, 80.5e-9])
    assert levels[3:5] == [0.0, 1.8]
    assert levels[-1] == 0.0

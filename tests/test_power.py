"""Power sweep measurement tests."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arophase import power
from arophase.bench import tone_amplitude_v
from arophase.power import PowerError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import power_record  # noqa: E402

A1 = 3.0
A3 = -40.0
F0_HZ = 2.44e9
F_LOW_HZ = 2.43e9
F_HIGH_HZ = 2.45e9
TONE_WINDOW_S = 20 / F0_HZ
TWO_TONE_WINDOW_S = 100e-9


def cubic(x):
    return A1 * x + A3 * x ** 3


def available_dbm(amplitude_v):
    """Closed form: a generator of open-circuit amplitude A has A^2 / (8 * 50 ohm) available."""
    return 10 * math.log10(amplitude_v ** 2 / 400.0 / 1e-3)


P1DB_DBM = available_dbm(math.sqrt(0.145 * abs(A1 / A3)))
IIP3_DBM = available_dbm(math.sqrt(4.0 / 3.0 * abs(A1 / A3)))


def jittered_time(stop_s, mean_step_s=4e-12, seed=1):
    """Uneven time points, as an adaptive transient writes them."""
    generator = np.random.default_rng(seed)
    steps = mean_step_s * generator.uniform(0.5, 1.5, int(1.2 * stop_s / mean_step_s))
    time_s = np.concatenate(([0.0], np.cumsum(steps)))
    return time_s[time_s <= stop_s + 2 * mean_step_s]


def tones(time_s, pairs):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time_s + phase) for frequency, amplitude, phase in pairs)


def single_tone_sweep(transfer, levels_dbm):
    time_s = jittered_time(TONE_WINDOW_S + 0.3e-9)
    gains = []
    for level in levels_dbm:
        amplitude = power.source_amplitude_v(level)
        output = transfer(tones(time_s, [(F0_HZ, amplitude, 0.4)]))
        out_dbm = power.load_power_dbm(power.tone_amplitude(time_s, output, F0_HZ, 0.1e-9, TONE_WINDOW_S))
        gains.append(out_dbm - level)
    return np.array(gains)


def two_tone_output(low_dbm, high_dbm):
    time_s = jittered_time(TWO_TONE_WINDOW_S + 0.3e-9)
    source = tones(time_s, [(F_LOW_HZ, power.source_amplitude_v(low_dbm), 0.3),
                            (F_HIGH_HZ, power.source_amplitude_v(high_dbm), -1.1)])
    return time_s, cubic(source)


# Levels

def test_source_amplitude_matches_bench():
    print("checking the generator amplitude against the bench's")
    assert power.source_amplitude_v(-40.0) == pytest.approx(tone_amplitude_v(-40.0), rel=1e-12)
    assert power.source_amplitude_v(10.0) == pytest.approx(2.0, rel=1e-12)


def test_levels_in_dbm():
    print("checking available and load power")
    assert power.available_power_dbm(2.0) == pytest.approx(10.0, abs=1e-9)
    assert power.load_power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert power.available_power_dbm(power.source_amplitude_v(-23.5)) == pytest.approx(-23.5, abs=1e-9)
    with pytest.raises(PowerError):
        power.load_power_dbm(0.0)


# Tone amplitude

def test_tone_amplitude_on_uneven_points():
    print("checking a DFT of two tones on uneven time points")
    time_s = jittered_time(TONE_WINDOW_S + 1e-9)
    voltage = tones(time_s, [(F0_HZ, 0.3, 0.7), (2 * F0_HZ, 0.05, 0.0)]) + 0.2
    assert power.tone_amplitude(time_s, voltage, F0_HZ, 0.5e-9, TONE_WINDOW_S) == pytest.approx(0.3, rel=1e-5)
    assert power.tone_amplitude(time_s, voltage, 2 * F0_HZ, 0.5e-9, TONE_WINDOW_S) == pytest.approx(0.05, rel=1e-4)


def test_tone_phase():
    time_s = jittered_time(TONE_WINDOW_S)
    phasor = power.tone_phasors(time_s, tones(time_s, [(F0_HZ, 0.5, 0.9)]), [F0_HZ], 0.0, TONE_WINDOW_S)[0]
    assert np.angle(phasor) == pytest.approx(0.9, abs=0.01)


def test_tone_needs_whole_cycles():
    time_s = jittered_time(TONE_WINDOW_S + 1e-9)
    voltage = tones(time_s, [(F0_HZ, 0.3, 0.0)])
    with pytest.raises(PowerError, match="whole number"):
        power.tone_amplitude(time_s, voltage, F0_HZ, 0.0, TONE_WINDOW_S * 1.025)


def test_tone_window_may_end_at_the_last_point_within_rounding():
    time_s = np.linspace(0.0, TONE_WINDOW_S * (1 - 1e-10), 2000)
    voltage = tones(time_s, [(F0_HZ, 0.3, 0.0)])
    assert power.tone_amplitude(time_s, voltage, F0_HZ, 0.0, TONE_WINDOW_S) == pytest.approx(0.3, rel=1e-4)
    with pytest.raises(PowerError, match="outside"):
        power.tone_amplitude(time_s[:-2], voltage[:-2], F0_HZ, 0.0, TONE_WINDOW_S)


@pytest.mark.parametrize("case", ["nan", "short", "outside", "coarse", "backwards", "frequency"])
def test_tone_rejects_bad_waveforms(case):
    print(f"checking that a {case} waveform fails")
    time_s = jittered_time(TONE_WINDOW_S + 1e-9)
    voltage = tones(time_s, [(F0_HZ, 0.3, 0.0)])
    frequency, start_s = F0_HZ, 0.0
    if case == "nan":
        voltage[len(voltage) // 2] = np.nan
    elif case == "short":
        voltage = voltage[:-1]
    elif case == "outside":
        start_s = 2e-9
    elif case == "coarse":
        time_s, voltage = time_s[::8], voltage[::8]
    elif case == "backwards":
        time_s[10], time_s[11] = time_s[11], time_s[10]
    elif case == "frequency":
        frequency = -F0_HZ
    with pytest.raises(PowerError):
        power.tone_amplitude(time_s, voltage, frequency, start_s, TONE_WINDOW_S)


# Compression point

def test_cubic_compression_point():
    print(f"checking P1dB of the cubic against {P1DB_DBM:.3f} dBm")
    levels = np.arange(-40.0, -4.0, 1.0)
    gains = single_tone_sweep(cubic, levels)
    result = power.compression_point(levels, gains)
    assert result.p1db_dbm == pytest.approx(P1DB_DBM, abs=0.05)
    assert result.small_signal_db == pytest.approx(10 * math.log10(4 * A1 ** 2), abs=0.01)


def test_cubic_compression_point_coarse_steps():
    levels = np.array([-40.0] + list(np.arange(-25.0, 6.0, 3.0)))
    result = power.compression_point(levels, single_tone_sweep(cubic, levels))
    assert result.p1db_dbm == pytest.approx(P1DB_DBM, abs=0.15)


def test_linear_sweep_never_compresses():
    print("checking that a linear sweep fails")
    levels = np.arange(-40.0, 6.0, 3.0)
    gains = single_tone_sweep(lambda x: A1 * x, levels)
    with pytest.raises(PowerError, match="no 1 dB compression"):
        power.compression_point(levels, gains)


def test_compression_after_expansion_in_both_orders():
    levels = [-40.0, -20.0, -15.0, -10.0, -5.0]
    gains = [10.0, 10.5, 10.2, 9.5, 8.5]
    forward = power.compression_point(levels, gains)
    backward = power.compression_point(levels[::-1], gains[::-1])
    assert forward.p1db_dbm == pytest.approx(-7.5)
    assert backward.p1db_dbm == pytest.approx(-7.5)
    assert forward.peak_expansion_db == pytest.approx(0.5)


@pytest.mark.parametrize("levels, gains", [
    ([-40.0], [10.0]),
    ([-40.0, -40.0, -5.0], [10.0, 10.0, 8.0]),
    ([-40.0, -20.0, -5.0], [10.0, float("nan"), 8.0]),
    ([-40.0, -20.0], [10.0, 9.0, 8.0]),
])
def test_compression_rejects_bad_sweeps(levels, gains):
    with pytest.raises(PowerError):
        power.compression_point(levels, gains)


# Two-tone intercept

def test_cubic_intercept_equal_tones():
    print(f"checking IIP3 of the cubic against {IIP3_DBM:.3f} dBm")
    level = IIP3_DBM - 30.0
    time_s, output = two_tone_output(level, level)
    result = power.two_tone(time_s, output, [(F_LOW_HZ, level), (F_HIGH_HZ, level)], 0.2e-9, TWO_TONE_WINDOW_S)
    assert result.im3_frequencies_hz == pytest.approx((2.41e9, 2.47e9))
    assert result.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.05)
    for value in result.iip3_products_dbm:
        assert value == pytest.approx(IIP3_DBM, abs=0.05)
    assert result.fundamental_mean_dbm - result.im3_mean_dbm == pytest.approx(60.0, abs=0.1)


def test_cubic_intercept_unequal_tones_both_orders():
    print("checking unequal tones, given in both orders")
    low_dbm, high_dbm = IIP3_DBM - 28.0, IIP3_DBM - 34.0
    time_s, output = two_tone_output(low_dbm, high_dbm)
    forward = power.two_tone(time_s, output, [(F_LOW_HZ, low_dbm), (F_HIGH_HZ, high_dbm)],
                             0.2e-9, TWO_TONE_WINDOW_S)
    backward = power.two_tone(time_s, output, [(F_HIGH_HZ, high_dbm), (F_LOW_HZ, low_dbm)],
                              0.2e-9, TWO_TONE_WINDOW_S)
    assert forward.iip3_products_dbm == pytest.approx(backward.iip3_products_dbm, abs=1e-9)
    for value in forward.iip3_products_dbm:
        assert value == pytest.approx(IIP3_DBM, abs=0.05)
    # The product near the stronger tone is 6 dB above the other
    assert forward.im3_dbm[0] - forward.im3_dbm[1] == pytest.approx(6.0, abs=0.05)


def test_cubic_im3_slope():
    levels = [IIP3_DBM - 36.0, IIP3_DBM - 33.0, IIP3_DBM - 30.0]
    im3 = []
    for level in levels:
        time_s, output = two_tone_output(level, level)
        im3.append(power.two_tone(time_s, output, [(F_LOW_HZ, level), (F_HIGH_HZ, level)],
                                  0.2e-9, TWO_TONE_WINDOW_S).im3_mean_dbm)
    assert power.slope(levels, im3) == pytest.approx(3.0, abs=0.02)
    assert power.slope(levels[::-1], im3[::-1]) == pytest.approx(3.0, abs=0.02)


def test_iip3_formula():
    assert power.iip3_dbm(-30.0, -14.0, -74.0) == pytest.approx(0.0)
    with pytest.raises(PowerError):
        power.iip3_dbm(-30.0, float("nan"), -74.0)


@pytest.mark.parametrize("tone_list", [
    [(F_LOW_HZ, -30.0)],
    [(F_LOW_HZ, -30.0), (F_LOW_HZ, -30.0)],
    [(F_LOW_HZ, -30.0), (F_HIGH_HZ, float("inf"))],
])
def test_two_tone_rejects_bad_tones(tone_list):
    time_s, output = two_tone_output(-40.0, -40.0)
    with pytest.raises(PowerError):
        power.two_tone(time_s, output, tone_list, 0.2e-9, TWO_TONE_WINDOW_S)


def test_two_tone_needs_whole_cycles_of_the_spacing():
    time_s, output = two_tone_output(-40.0, -40.0)
    with pytest.raises(PowerError, match="whole number"):
        power.two_tone(time_s, output, [(F_LOW_HZ, -40.0), (F_HIGH_HZ, -40.0)], 0.2e-9, 50e-9)


# Record

CASE_LOG = Path(__file__).resolve().parent / "cases" / "power_complete.txt"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "power_record.py"


def edited_log(tmp_path, drop=(), replace=None, reverse=False):
    lines = CASE_LOG.read_text().splitlines()
    lines = [line for line in lines if line.split(" = ")[0] not in drop]
    if replace:
        lines = [replace.get(line.split(" = ")[0], line) for line in lines]
    if reverse:
        lines = lines[::-1]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_record_of_a_complete_run():
    print("checking the record of a complete run")
    text, rows = power_record.record(CASE_LOG, 0, "commit 0000000")
    assert "## Result: complete" in text
    assert "`signoff sim sweeps/power.toml power --corner tt` (extracted, tt)" in text
    assert "BIAS 2 CAP1 4 CAP2 1 CAP3 4" in text
    assert "| 1 | input pad | 8.15 | -6.60 | 3.40 | 3.01 |" in text
    assert "| 0 | -33.0 | -5.30 |" in text
    assert rows == [(0, 16.59, -15.1, -5.2), (1, 8.15, -6.6, 3.4), (2, 8.3, -12.5, -2.25), (3, 8.1, -14.9, -5.0)]


def test_record_rows_do_not_follow_log_order(tmp_path):
    _, forward = power_record.record(CASE_LOG, 0, "commit 0000000")
    _, backward = power_record.record(edited_log(tmp_path, reverse=True), 0, "commit 0000000")
    assert backward == forward


def test_csv_says_it_is_generated(tmp_path):
    _, rows = power_record.record(CASE_LOG, 0, "commit 0000000")
    path = tmp_path / "compression.csv"
    power_record.write_csv(path, rows, "commit 0000000")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by make power-sweep (scripts/power_record.py)")
    assert "Do not edit" in lines[1]
    assert lines[2] == "mode,gain_db,p1db_in_dbm,iip3_in_dbm"
    assert lines[4] == "1,8.150,-6.600,3.400"
    assert len(lines) == 7


@pytest.mark.parametrize("status, drop, replace, reason", [
    (1, (), None, "exit 1"),
    (0, ("p1db_m2_dbm",), None, "no p1db_m2_dbm"),
    (0, ("code_cap3",), None, "no code_cap3"),
    (0, (), {"iip3_m1_dbm": "iip3_m1_dbm = 3.4dBm"}, "not a number"),
    (0, (), {"gain_m3_db": "gain_m3_db = nan"}, "not finite"),
    (0, (), {"gain_m0_db": "gain_m1_db = 8.15"}, "printed twice"),
])
def test_record_of_a_failed_run(tmp_path, status, drop, replace, reason):
    print(f"checking that a run with {reason} is recorded as failed")
    text, rows = power_record.record(edited_log(tmp_path, drop, replace), status, "commit 0000000")
    assert rows is None
    assert "## Result: failed" in text
    assert reason in text


def test_record_without_a_log(tmp_path):
    text, rows = power_record.record(tmp_path / "command.log", 0, "commit 0000000")
    assert rows is None
    assert "no bench log" in text


def run_record_script(tmp_path, log, status):
    csv = tmp_path / "compression.csv"
    csv.write_text("kept\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(log), str(status), "--record",
                             str(tmp_path / "record.md"), "--csv", str(csv)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result.returncode, (tmp_path / "record.md").read_text(), csv.read_text()


def test_script_writes_record_and_csv(tmp_path):
    code, record_text, csv_text = run_record_script(tmp_path, CASE_LOG, 0)
    assert code == 0
    assert "Result: complete" in record_text
    assert csv_text.splitlines()[3] == "0,16.590,-15.100,-5.200"


def test_script_fails_after_writing_the_record(tmp_path):
    code, record_text, csv_text = run_record_script(tmp_path, CASE_LOG, 2)
    assert code == 1
    assert "Result: failed" in record_text and "exit 2" in record_text
    assert csv_text == "kept\n"


def test_record_needs_the_settling_figures(tmp_path):
    text, rows = power_record.record(edited_log(tmp_path, drop=("im3_settle_m3_db",)), 0, "commit 0000000")
    assert rows is None
    assert "no im3_settle_m3_db" in text

#!/usr/bin/env python3
"""Arophase input compression and intercept."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arophase import measure, power  # noqa: E402
from arophase.bench import (BenchError, F0_HZ, alter_pins, clear, control, corner_from_environment,  # noqa: E402
                            deck, fail, figure, measure_trim, run, trimmed_codes)
from arophase.trim import TrimError  # noqa: E402

MODES = (0, 1, 2, 3)
SWEEP_DBM = (-40.0,) + tuple(float(level) for level in range(-25, 6, 3))
TONE_CYCLES = 6
TONE_SETTLE_S = 5e-9
TWO_TONE_HZ = (2.43e9, 2.45e9)
TWO_TONE_WINDOW_S = 100e-9
TWO_TONE_SETTLE_S = 12e-9
TWO_TONE_BACKOFF_DB = (21.0, 15.0)
EDGE_S = 0.1e-9
STEP_S = 8e-12
SETTLE_LIMIT_DB = 0.05
IM3_SETTLE_LIMIT_DB = 0.3
SOURCE_LIMIT_DB = 0.01
SLOPE_RANGE = (2.5, 3.5)
WORKERS = 2
RUN_TIMEOUT_S = 3600


@dataclass
class ModeResult:
    mode: int
    gain_db: float
    p1db_dbm: float
    peak_expansion_db: float
    tone_settle_db: float
    levels_dbm: list
    iip3_levels_dbm: list
    iip3_dbm: float
    im3_slope: float
    two_tone_settle_db: float
    im3_settle_db: float


def mode_codes(trimmed, mode):
    codes = {"MODE": mode, "BIAS": trimmed["BIAS"]}
    codes.update({key: value for key, value in trimmed.items() if key.startswith("CAP")})
    return codes


def stepped_source(amplitudes_v, dwell_s, frequencies_hz):
    """Source lines, in place of the board's sine, for tones whose amplitude steps every dwell_s."""
    points = [(0.0, amplitudes_v[0])]
    for index in range(1, len(amplitudes_v)):
        points += [(index * dwell_s, amplitudes_v[index - 1]), (index * dwell_s + EDGE_S, amplitudes_v[index])]
    points.append((len(amplitudes_v) * dwell_s, amplitudes_v[-1]))
    text = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
    tones = " + ".join(f"sin({2 * math.pi * frequency:.12g}*time)" for frequency in frequencies_hz)
    return [f"VAMP AMP 0 pwl({text})", f"BVS SRC50 0 V=v(AMP)*({tones})"]


def macro_deck(title, corner, source_lines):
    lines = deck(title, corner, "tran")
    board = [index for index, line in enumerate(lines) if line.startswith("VS SRC50 0 ")]
    if len(board) != 1:
        raise BenchError(f"expected one 'VS SRC50 0' source in the tran deck, found {len(board)}")
    return lines[:board[0]] + source_lines + lines[board[0] + 1:]


def simulate(corner, name, title, codes, source_lines, stop_s):
    output = f"{name}.txt"
    clear(corner.folder, output)

    # Run one edge past the last dwell, so that rounding the stop time cannot cut the last window
    lines = alter_pins(codes, corner.vdd) + [
        "save v(RFOUT) v(SRC50)",
        f"tran {STEP_S:g} {stop_s + EDGE_S:.9g} 0 {STEP_S:g}",
        f"wrdata {output} v(RFOUT) v(SRC50)",
    ]
    run(corner, name, macro_deck(title, corner, source_lines) + control(lines), timeout_s=RUN_TIMEOUT_S)
    waves = measure.read_wrdata(corner.folder / output)
    time_s, rfout, source = measure.drop_repeated_times(waves.scale, waves["v(RFOUT)"], waves["v(SRC50)"])
    if time_s[-1] < stop_s:
        raise BenchError(f"{output} ends at {time_s[-1] * 1e9:g} ns, before {stop_s * 1e9:g} ns")
    return time_s, rfout, source


def check_source(name, level_dbm, measured_v):
    error_db = power.available_power_dbm(measured_v) - level_dbm
    if abs(error_db) > SOURCE_LIMIT_DB:
        raise BenchError(f"{name}: the source gave {level_dbm + error_db:.3f} dBm where {level_dbm:g} dBm was set")


def tone_sweep(corner, mode, codes):
    """Gain against available input power, one level a dwell, and its 1 dB compression point."""
    name = f"power_tone_m{mode}"
    window_s = TONE_CYCLES / F0_HZ
    dwell_s = TONE_SETTLE_S + 2 * window_s
    amplitudes = [power.source_amplitude_v(level) for level in SWEEP_DBM]
    time_s, rfout, source = simulate(corner, name, f"single-tone sweep, mode {mode}", codes,
                                     stepped_source(amplitudes, dwell_s, [F0_HZ]), len(SWEEP_DBM) * dwell_s)

    # Take the gain from the last window of each dwell and the drift from the window before it
    gains, drifts = [], []
    for index, level in enumerate(SWEEP_DBM):
        end_s = (index + 1) * dwell_s
        final = power.tone_amplitude(time_s, rfout, F0_HZ, end_s - window_s, window_s)
        before = power.tone_amplitude(time_s, rfout, F0_HZ, end_s - 2 * window_s, window_s)
        check_source(name, level, power.tone_amplitude(time_s, source, F0_HZ, end_s - window_s, window_s))
        gains.append(power.load_power_dbm(final) - level)
        drifts.append(20 * math.log10(final / before))
        print(f"{name}: {level:6.1f} dBm in, gain {gains[-1]:7.3f} dB, drift {drifts[-1]:+.4f} dB", flush=True)
    settle_db = float(np.max(np.abs(drifts)))
    if settle_db > SETTLE_LIMIT_DB:
        raise BenchError(f"{name}: the output still moved by {settle_db:.3f} dB in the last "
                         f"{2 * TONE_CYCLES} cycles of a dwell, so the levels had not settled")
    try:
        compression = power.compression_point(SWEEP_DBM, gains)
    except power.PowerError as error:
        raise BenchError(f"{name}: {error}") from None
    return compression, settle_db


def two_tone_test(corner, mode, codes, p1db_dbm):
    """Equal tones at levels below P1dB; IIP3 at each level and the IM3 slope."""
    name = f"power_twotone_m{mode}"
    levels = [round(p1db_dbm) - backoff for backoff in TWO_TONE_BACKOFF_DB]
    dwell_s = TWO_TONE_SETTLE_S + TWO_TONE_WINDOW_S
    amplitudes = [power.source_amplitude_v(level) for level in levels]
    time_s, rfout, source = simulate(corner, name, f"two-tone test, mode {mode}", codes,
                                     stepped_source(amplitudes, dwell_s, TWO_TONE_HZ), len(levels) * dwell_s)

    # Compare the final window with one that starts half the settle time earlier
    results, fundamental_drift, im3_drift = [], 0.0, 0.0
    for index, level in enumerate(levels):
        end_s = (index + 1) * dwell_s
        tones = [(frequency, level) for frequency in TWO_TONE_HZ]
        final = power.two_tone(time_s, rfout, tones, end_s - TWO_TONE_WINDOW_S, TWO_TONE_WINDOW_S)
        early = power.two_tone(time_s, rfout, tones, end_s - TWO_TONE_WINDOW_S - TWO_TONE_SETTLE_S / 2,
                               TWO_TONE_WINDOW_S)
        for frequency, amplitude in zip(TWO_TONE_HZ, power.tone_phasors(
                time_s, source, TWO_TONE_HZ, end_s - TWO_TONE_WINDOW_S, TWO_TONE_WINDOW_S)):
            check_source(name, level, abs(amplitude))
        fundamental_drift = max(fundamental_drift, abs(final.fundamental_mean_dbm - early.fundamental_mean_dbm))
        im3_drift = max(im3_drift, abs(final.im3_mean_dbm - early.im3_mean_dbm))
        results.append(final)
        print(f"{name}: {level:6.1f} dBm a tone, fundamental {final.fundamental_dbm[0]:.2f} and "
              f"{final.fundamental_dbm[1]:.2f} dBm, IM3 {final.im3_dbm[0]:.2f} and {final.im3_dbm[1]:.2f} dBm, "
              f"IIP3 {final.iip3_products_dbm[0]:.2f} and {final.iip3_products_dbm[1]:.2f} dBm", flush=True)
    if fundamental_drift > SETTLE_LIMIT_DB or im3_drift > IM3_SETTLE_LIMIT_DB:
        raise BenchError(f"{name}: the tones moved by {fundamental_drift:.3f} dB and IM3 by {im3_drift:.3f} dB "
                         f"over the last {TWO_TONE_SETTLE_S / 2 * 1e9:g} ns of settling, so the levels had not settled")

    im3 = [result.im3_mean_dbm for result in results]
    im3_slope = power.slope(levels, im3)
    if not SLOPE_RANGE[0] <= im3_slope <= SLOPE_RANGE[1]:
        raise BenchError(f"{name}: IM3 rises {im3_slope:.2f} dB per dB from {levels[0]:g} to {levels[-1]:g} dBm, "
                         "not near 3, so these levels give no intercept")
    return levels, results, im3_slope, fundamental_drift, im3_drift


def measure_mode(corner, trimmed, mode):
    codes = mode_codes(trimmed, mode)
    compression, tone_settle_db = tone_sweep(corner, mode, codes)
    levels, results, im3_slope, fundamental_drift, im3_drift = two_tone_test(corner, mode, codes,
                                                                            compression.p1db_dbm)
    iip3_levels = [result.iip3_dbm for result in results]
    return ModeResult(
        mode=mode,
        gain_db=compression.small_signal_db,
        p1db_dbm=compression.p1db_dbm,
        peak_expansion_db=compression.peak_expansion_db,
        tone_settle_db=tone_settle_db,
        levels_dbm=levels,
        iip3_levels_dbm=iip3_levels,
        iip3_dbm=float(np.mean(iip3_levels)),
        im3_slope=im3_slope,
        two_tone_settle_db=fundamental_drift,
        im3_settle_db=im3_drift,
    )


def report(result):
    mode = result.mode
    figure(f"gain_m{mode}_db", result.gain_db)
    figure(f"p1db_m{mode}_dbm", result.p1db_dbm)
    figure(f"iip3_m{mode}_dbm", result.iip3_dbm)
    figure(f"im3_slope_m{mode}", result.im3_slope)
    figure(f"expansion_m{mode}_db", result.peak_expansion_db)
    figure(f"tone_settle_m{mode}_db", result.tone_settle_db)
    figure(f"twotone_settle_m{mode}_db", result.two_tone_settle_db)
    figure(f"im3_settle_m{mode}_db", result.im3_settle_db)
    for index, (level, iip3) in enumerate(zip(result.levels_dbm, result.iip3_levels_dbm), start=1):
        figure(f"twotone_m{mode}_l{index}_pin_dbm", level)
        figure(f"iip3_m{mode}_l{index}_dbm", iip3)


def main():
    corner = corner_from_environment()
    clear(corner.folder, "power_*")
    _, trim_result = measure_trim(corner)
    trimmed = trimmed_codes(trim_result)
    for key in ("BIAS", "CAP1", "CAP2", "CAP3"):
        figure(f"code_{key.lower()}", trimmed[key])

    # Run two modes at a time, one ngspice each, and start no more after a failure
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(measure_mode, corner, trimmed, mode) for mode in MODES]
        for future in as_completed(futures):
            if future.exception() is not None:
                for other in futures:
                    other.cancel()

    # Report in mode order
    errors = []
    for mode, future in zip(MODES, futures):
        if future.cancelled():
            errors.append(f"mode {mode}: not run after an earlier failure")
        elif future.exception() is not None:
            errors.append(f"mode {mode}: {future.exception()}")
        else:
            report(future.result())
    if errors:
        raise BenchError("; ".join(errors))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, measure.MeasureError) as error:
        fail(error)

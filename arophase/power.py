"""Arophase power sweep measurements."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from arophase.measure import MeasureError

Z0_OHM = 50.0
POINTS_PER_CYCLE = 64
MIN_SOURCE_POINTS_PER_CYCLE = 16
WHOLE_CYCLE_TOLERANCE = 1e-6


class PowerError(MeasureError):
    pass


# Power and amplitude

def source_amplitude_v(power_dbm, ohm=Z0_OHM):
    """Open-circuit amplitude of a generator whose available power is power_dbm."""
    return 2.0 * math.sqrt(2.0 * 1e-3 * 10 ** (power_dbm / 10) * ohm)


def available_power_dbm(amplitude_v, ohm=Z0_OHM):
    """Available power of a generator with open-circuit amplitude amplitude_v."""
    return _dbm(abs(amplitude_v) ** 2 / (8.0 * ohm))


def load_power_dbm(amplitude_v, ohm=Z0_OHM):
    """Power that a tone of amplitude amplitude_v delivers into ohm."""
    return _dbm(abs(amplitude_v) ** 2 / (2.0 * ohm))


def _dbm(watts):
    if not watts > 0 or not math.isfinite(watts):
        raise PowerError(f"power {watts!r} W has no level in dBm")
    return 10.0 * math.log10(watts / 1e-3)


# Tones by DFT over whole cycles

def tone_phasors(time_s, voltage_v, frequencies_hz, start_s, window_s):
    """Complex amplitudes of tones over [start_s, start_s + window_s].

    The window must hold whole cycles of every frequency, so the tones and
    their products fall on DFT bins and do not leak into one another. The
    waveform is resampled onto a uniform grid by a cubic spline, because
    straight lines between points 6 ps apart lose 0.01 dB at 2.44 GHz.
    A cos(2 pi f t + phi) gives A exp(j phi).
    """
    time_s = np.asarray(time_s, dtype=float)
    voltage_v = np.asarray(voltage_v, dtype=float)
    frequencies_hz = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    if time_s.ndim != 1 or voltage_v.shape != time_s.shape or len(time_s) < 2:
        raise PowerError("time and voltage must be 1-D arrays of one length, at least two long")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(voltage_v))):
        raise PowerError("time and voltage must be finite")
    if np.any(np.diff(time_s) <= 0):
        raise PowerError("time must rise strictly")
    if len(frequencies_hz) == 0 or not np.all(np.isfinite(frequencies_hz)) or np.any(frequencies_hz <= 0):
        raise PowerError("tone frequencies must be finite and positive")
    if not window_s > 0:
        raise PowerError("window must be longer than zero")
    stop_s = start_s + window_s
    if start_s < time_s[0] * (1 - 1e-9) or stop_s > time_s[-1] * (1 + 1e-9):
        raise PowerError(f"window {start_s * 1e9:g} to {stop_s * 1e9:g} ns runs outside the waveform "
                         f"({time_s[0] * 1e9:g} to {time_s[-1] * 1e9:g} ns)")

    # Check whole cycles
    for frequency_hz in frequencies_hz:
        cycles = frequency_hz * window_s
        if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_CYCLE_TOLERANCE * max(1.0, cycles):
            raise PowerError(f"window of {window_s * 1e9:g} ns holds {cycles:.6g} cycles of "
                             f"{frequency_hz / 1e9:g} GHz, not a whole number")

    # Check the waveform resolves the fastest tone
    highest_hz = float(np.max(frequencies_hz))
    first = max(int(np.searchsorted(time_s, start_s, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time_s, stop_s, side="left")), len(time_s) - 1)
    largest_step_s = float(np.max(np.diff(time_s[first:last + 1])))
    if largest_step_s > 1.0 / (highest_hz * MIN_SOURCE_POINTS_PER_CYCLE):
        raise PowerError(f"a time step of {largest_step_s * 1e12:.3g} ps is too coarse for "
                         f"{highest_hz / 1e9:g} GHz (at most 1/{MIN_SOURCE_POINTS_PER_CYCLE} of a cycle)")

    # Resample and correlate
    count = int(math.ceil(highest_hz * window_s)) * POINTS_PER_CYCLE
    grid_s = start_s + window_s * np.arange(count) / count
    near = slice(max(first - 2, 0), min(last + 3, len(time_s)))
    samples = CubicSpline(time_s[near], voltage_v[near])(grid_s)
    phase = -2j * np.pi * np.outer(frequencies_hz, grid_s)
    return 2.0 * (np.exp(phase) @ samples) / count


def tone_amplitude(time_s, voltage_v, frequency_hz, start_s, window_s):
    """Amplitude of one tone over a window of whole cycles."""
    return float(abs(tone_phasors(time_s, voltage_v, [frequency_hz], start_s, window_s)[0]))


# Gain compression

@dataclass
class Compression:
    p1db_dbm: float
    small_signal_db: float
    gain_db: np.ndarray
    input_dbm: np.ndarray
    peak_expansion_db: float


def _levels(input_dbm, values, name):
    input_dbm = np.asarray(input_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if input_dbm.ndim != 1 or values.shape != input_dbm.shape:
        raise PowerError(f"input power and {name} must be 1-D arrays of one length")
    if len(input_dbm) < 2:
        raise PowerError(f"need at least two input levels, found {len(input_dbm)}")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(values))):
        raise PowerError(f"input power and {name} must be finite")
    order = np.argsort(input_dbm, kind="stable")
    input_dbm, values = input_dbm[order], values[order]
    if np.any(np.diff(input_dbm) <= 0):
        raise PowerError("input levels repeat")
    return input_dbm, values


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain first falls drop_db below its small-signal value.

    The small-signal gain is the gain at the lowest level. The point is
    interpolated linearly in dB between the last level above the line and
    the first level on or below it. A sweep that never falls that far
    raises PowerError rather than extrapolating.
    """
    input_dbm, gain_db = _levels(input_dbm, gain_db, "gain")
    if not drop_db > 0:
        raise PowerError("the compression drop must be positive")
    small_signal_db = float(gain_db[0])
    line_db = small_signal_db - drop_db
    below = np.flatnonzero(gain_db <= line_db)
    if len(below) == 0:
        worst = int(np.argmin(gain_db))
        raise PowerError(f"no {drop_db:g} dB compression within the sweep: the gain falls at most "
                         f"{small_signal_db - gain_db[worst]:.3f} dB under its small-signal value "
                         f"{small_signal_db:.3f} dB up to {input_dbm[-1]:g} dBm")
    index = int(below[0])
    low_dbm, high_dbm = input_dbm[index - 1], input_dbm[index]
    low_db, high_db = gain_db[index - 1], gain_db[index]
    p1db_dbm = low_dbm + (line_db - low_db) * (high_dbm - low_dbm) / (high_db - low_db)
    return Compression(
        p1db_dbm=float(p1db_dbm),
        small_signal_db=small_signal_db,
        gain_db=gain_db,
        input_dbm=input_dbm,
        peak_expansion_db=float(np.max(gain_db[:index + 1]) - small_signal_db),
    )


# Two-tone intercept

def iip3_dbm(input_dbm, fundamental_dbm, im3_dbm):
    """Input intercept of equal tones from one tone's output and its IM3 product's output."""
    values = (input_dbm, fundamental_dbm, im3_dbm)
    if not all(math.isfinite(value) for value in values):
        raise PowerError(f"levels must be finite, found {values}")
    return input_dbm + (fundamental_dbm - im3_dbm) / 2.0


@dataclass
class TwoTone:
    frequencies_hz: tuple
    im3_frequencies_hz: tuple
    fundamental_dbm: tuple
    im3_dbm: tuple
    iip3_products_dbm: tuple
    iip3_dbm: float
    fundamental_mean_dbm: float
    im3_mean_dbm: float


def two_tone(time_s, output_v, tones, start_s, window_s, ohm=Z0_OHM):
    """Output tones, IM3 products and input intercept of a two-tone test.

    tones holds two (frequency in Hz, available input power in dBm) pairs in
    any order. The product at 2 fa - fb grows as the square of tone a and in
    proportion to tone b, so its intercept is Pin(a) + (Pout(fb) - Pout(2 fa - fb)) / 2.
    That holds for unequal tones and reduces to Pin + (Pfund - Pim3) / 2 for
    equal ones. Results are ordered by frequency, lower tone first.
    """
    if len(tones) != 2:
        raise PowerError(f"a two-tone test needs two tones, found {len(tones)}")
    (low_hz, low_dbm), (high_hz, high_dbm) = sorted((float(frequency), float(level)) for frequency, level in tones)
    if not high_hz > low_hz:
        raise PowerError("the two tones must differ in frequency")
    if not (math.isfinite(low_dbm) and math.isfinite(high_dbm)):
        raise PowerError("tone levels must be finite")
    lower_im3_hz = 2 * low_hz - high_hz
    upper_im3_hz = 2 * high_hz - low_hz
    if not lower_im3_hz > 0:
        raise PowerError("the lower IM3 product falls at or below DC")

    phasors = tone_phasors(time_s, output_v, [low_hz, high_hz, lower_im3_hz, upper_im3_hz], start_s, window_s)
    low_out, high_out, lower_im3, upper_im3 = (load_power_dbm(value, ohm) for value in phasors)
    products = (iip3_dbm(low_dbm, high_out, lower_im3), iip3_dbm(high_dbm, low_out, upper_im3))
    return TwoTone(
        frequencies_hz=(low_hz, high_hz),
        im3_frequencies_hz=(lower_im3_hz, upper_im3_hz),
        fundamental_dbm=(low_out, high_out),
        im3_dbm=(lower_im3, upper_im3),
        iip3_products_dbm=products,
        iip3_dbm=float(np.mean(products)),
        fundamental_mean_dbm=float(np.mean((low_out, high_out))),
        im3_mean_dbm=float(np.mean((lower_im3, upper_im3))),
    )


def slope(input_dbm, output_dbm):
    """Least-squares slope of an output level against the input level, in dB per dB."""
    input_dbm, output_dbm = _levels(input_dbm, output_dbm, "output level")
    return float(np.polyfit(input_dbm, output_dbm, 1)[0])

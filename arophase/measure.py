"""Arophase bench measurements."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN_J_PER_K = 1.380649e-23
REFERENCE_TEMP_K = 290.0
Z0_OHM = 50.0
SPEED_OF_LIGHT_M_PER_S = 299792458.0
MIN_DELAY_POINTS = 3
BANK_CODES = 8
MIN_POINTS_PER_CYCLE = 32
SPARAMETER_NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
SIGNAL_GROUPS = ("xin", "xamp", "xout")


class MeasureError(Exception):
    pass


# ngspice wrdata files

@dataclass
class Waveforms:
    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        if name in self.vectors:
            return self.vectors[name]
        for key, values in self.vectors.items():
            if key.lower() == name.lower():
                return values
        raise MeasureError(f"{self.path}: no vector {name!r} (found {', '.join(self.vectors) or 'none'})")


def _parse_value(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path} line {number}: {text!r} does not parse as a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path} line {number}: {text!r} is not finite")
    return value


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale. A real vector takes one column and a complex
    vector two adjacent columns (real, imaginary) under the same name.
    """
    path = str(path)
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # Decode the header
    names = numbered[0][1]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line, so set wr_vecnames before wrdata")
    scale_name = names[0]
    layout = []
    column = 1
    while column < len(names):
        name = names[column]
        if name == scale_name:
            raise MeasureError(f"{path}: the scale {scale_name!r} repeats, so set wr_singlescale before wrdata")
        if column + 1 < len(names) and names[column + 1] == name:
            layout.append((name, column, True))
            column += 2
        else:
            layout.append((name, column, False))
            column += 1
    if not layout:
        raise MeasureError(f"{path}: header names no vector after the scale")

    # Read the data rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: expected {len(names)} columns, found {len(fields)}")
        rows.append([_parse_value(path, number, text) for text in fields])
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(rows)

    vectors = {}
    for name, column, is_complex in layout:
        if name in vectors:
            raise MeasureError(f"{path}: vector {name!r} appears twice")
        vectors[name] = data[:, column] + 1j * data[:, column + 1] if is_complex else data[:, column]
    return Waveforms(path=path, scale_name=scale_name, scale=data[:, 0], vectors=vectors)


# S-parameters

@dataclass
class Stability:
    frequency_hz: np.ndarray
    k: np.ndarray
    delta: np.ndarray
    k_min: float
    k_min_frequency_hz: float
    delta_max: float
    delta_max_frequency_hz: float


def network_from_s(frequency_hz, s):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency_hz.ndim != 1 or len(frequency_hz) == 0:
        raise MeasureError("frequency must be a non-empty 1-D array")
    if s.shape != (len(frequency_hz), 2, 2):
        raise MeasureError(f"S must have shape ({len(frequency_hz)}, 2, 2), found {s.shape}")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(s))):
        raise MeasureError("frequency and S must be finite")
    if np.any(np.diff(frequency_hz) <= 0):
        raise MeasureError("frequency must rise strictly")
    frequency = skrf.Frequency.from_f(frequency_hz, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0_OHM)


def read_sparameters(path):
    """Build a two-port from `wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2` after an sp analysis."""
    waveforms = read_wrdata(path)
    if waveforms.scale_name.lower() != "frequency":
        raise MeasureError(f"{path}: scale is {waveforms.scale_name!r}, expected frequency")
    s = np.empty((len(waveforms.scale), 2, 2), dtype=complex)
    for name in SPARAMETER_NAMES:
        values = waveforms[name]
        if not np.iscomplexobj(values):
            raise MeasureError(f"{path}: {name} has one column, expected real and imaginary")
        s[:, int(name[2]) - 1, int(name[4]) - 1] = values
    return network_from_s(waveforms.scale, s)


def band(network, low_hz, high_hz):
    frequency_hz = network.f
    keep = (frequency_hz >= low_hz) & (frequency_hz <= high_hz)
    if not np.any(keep):
        raise MeasureError(f"no frequency point from {low_hz:g} to {high_hz:g} Hz")
    return network[keep]


def _db(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def s21_db(network):
    return _db(network.s[:, 1, 0])


def s11_db(network):
    return _db(network.s[:, 0, 0])


def s22_db(network):
    return _db(network.s[:, 1, 1])


def s21_phase_deg(network):
    return np.degrees(np.angle(network.s[:, 1, 0]))


def delta_magnitude(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(network):
    s = network.s
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        raise MeasureError("|S12 S21| is zero, so K is undefined")
    delta = delta_magnitude(network)
    return (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta ** 2) / (2 * loop)


def stability(network):
    k = rollett_k(network)
    delta = delta_magnitude(network)
    worst_k = int(np.argmin(k))
    worst_delta = int(np.argmax(delta))
    return Stability(
        frequency_hz=network.f,
        k=k,
        delta=delta,
        k_min=float(k[worst_k]),
        k_min_frequency_hz=float(network.f[worst_k]),
        delta_max=float(delta[worst_delta]),
        delta_max_frequency_hz=float(network.f[worst_delta]),
    )


# Group delay

def _transfer(frequency_hz, s21):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency_hz.ndim != 1 or s21.shape != frequency_hz.shape:
        raise MeasureError(f"frequency and S21 have {frequency_hz.size} and {s21.size} points")
    if len(frequency_hz) < MIN_DELAY_POINTS:
        raise MeasureError(f"group delay needs at least {MIN_DELAY_POINTS} points, found {len(frequency_hz)}")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(s21))):
        raise MeasureError("frequency and S21 must be finite")
    if np.any(s21 == 0):
        raise MeasureError("S21 is zero, so its phase is undefined")
    if np.any(np.diff(frequency_hz) <= 0):
        raise MeasureError("frequency must rise strictly")
    return frequency_hz, s21


def group_delay_ps(frequency_hz, s21):
    """Minus the slope of a least-squares line through the unwrapped phase of S21 against omega.

    Unwrapping takes the shorter way round between neighbouring points, so
    the points must be closer than half a period of the delay (50 ns at a
    10 MHz step).
    """
    frequency_hz, s21 = _transfer(frequency_hz, s21)
    phase_rad = np.unwrap(np.angle(s21))
    slope_s = np.polyfit(2 * np.pi * frequency_hz, phase_rad, 1)[0]
    return float(-slope_s * 1e12)


def group_delay_spread_ps(delays):
    """Largest difference in group delay between any two modes."""
    if len(delays) < 2:
        raise MeasureError(f"delay spread needs at least two modes, found {len(delays)}")
    values = np.array([_finite(value, f"delay of mode {mode}") for mode, value in delays.items()])
    return float(values.max() - values.min())


def group_delay_error_ps(model_delays, macro_delays):
    """Largest difference in group delay between the model and the macro in any one mode."""
    modes = set(model_delays) | set(macro_delays)
    missing = sorted(str(mode) for mode in modes if mode not in model_delays or mode not in macro_delays)
    if missing:
        raise MeasureError(f"mode {', '.join(missing)} has a delay on one side only")
    if not modes:
        raise MeasureError("delay error needs at least one mode")
    return max(abs(_finite(model_delays[mode], f"model delay of mode {mode}")
                   - _finite(macro_delays[mode], f"macro delay of mode {mode}")) for mode in modes)


def path_length_mm(delay_ps):
    return delay_ps * 1e-12 * SPEED_OF_LIGHT_M_PER_S * 1e3


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# Capacitor banks

@dataclass
class BankSteps:
    steps_deg: np.ndarray
    step_max_deg: float
    monotonic: bool


def bank_steps(phases_deg):
    """Steps in phase between neighbouring codes of one bank, codes 0 to 7.

    Each step is wrapped into -180 to 180 degrees, because a phase that
    crosses 180 degrees between two codes is a small step. The bank is
    monotonic when no step has the opposite sign to another.
    """
    missing = [code for code in range(BANK_CODES) if code not in phases_deg]
    if missing:
        raise MeasureError(f"no phase for code {', '.join(map(str, missing))}")
    extra = sorted(set(phases_deg) - set(range(BANK_CODES)))
    if extra:
        raise MeasureError(f"codes must be 0 to {BANK_CODES - 1}, found {extra}")
    phases = np.array([_finite(phases_deg[code], f"phase at code {code}") for code in range(BANK_CODES)])

    steps = (np.diff(phases) + 180.0) % 360.0 - 180.0
    monotonic = bool(np.all(steps >= 0) or np.all(steps <= 0))
    return BankSteps(steps_deg=steps, step_max_deg=float(np.max(np.abs(steps))), monotonic=monotonic)


# Noise figure

def noise_factor(inoise_v_per_rthz, source_ohm=Z0_OHM):
    """Noise factor from the input-referred noise density of a .noise run.

    The source resistor must sit at 290 K and the load must be noiseless
    (noisy=0). ngspice 45 evaluates the noise of a resistor with an instance
    temp= at TNOM plus that value (temp=16.85 gives 43.85 C at the default
    TNOM), so give the source resistor dtemp=16.85 minus the circuit
    temperature instead.
    """
    inoise = np.asarray(inoise_v_per_rthz, dtype=float)
    if inoise.size == 0 or not np.all(np.isfinite(inoise)) or np.any(inoise <= 0):
        raise MeasureError("input noise density must be finite and positive")
    return inoise ** 2 / (4 * BOLTZMANN_J_PER_K * REFERENCE_TEMP_K * source_ohm)


def noise_figure_db(inoise_v_per_rthz, source_ohm=Z0_OHM):
    return 10.0 * np.log10(noise_factor(inoise_v_per_rthz, source_ohm))


def read_noise_figure_db(path, source_ohm=Z0_OHM):
    """Return (frequency_hz, nf_db) from `wrdata FILE inoise_spectrum` in the noise1 plot."""
    waveforms = read_wrdata(path)
    if waveforms.scale_name.lower() != "frequency":
        raise MeasureError(f"{path}: scale is {waveforms.scale_name!r}, expected frequency")
    return waveforms.scale, noise_figure_db(waveforms["inoise_spectrum"], source_ohm)


# Supply rejection

def pin_gain(output_v, pin_v):
    """Gain from a pin to an output, both complex phasors of one AC run."""
    output_v = np.asarray(output_v, dtype=complex)
    pin_v = np.asarray(pin_v, dtype=complex)
    if output_v.shape != pin_v.shape:
        raise MeasureError(f"output and pin have {output_v.size} and {pin_v.size} points")
    if not (np.all(np.isfinite(output_v)) and np.all(np.isfinite(pin_v))):
        raise MeasureError("output and pin voltages must be finite")
    if np.any(pin_v == 0):
        raise MeasureError("pin voltage must be non-zero")
    return output_v / pin_v


def psrr_db(s21_db_value, supply_gain_v_per_v):
    """S21 in dB over the gain from a 1 V AC supply source to RFOUT."""
    gain = np.abs(np.asarray(supply_gain_v_per_v))
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("supply gain must be finite and non-zero")
    return np.asarray(s21_db_value, dtype=float) - 20.0 * np.log10(gain)


def worst_mode_psrr(psrr_db_by_mode, modes=range(4)):
    """Lowest supply rejection over the gain modes, and the mode that sets it."""
    modes = list(modes)
    missing = [str(mode) for mode in modes if mode not in psrr_db_by_mode]
    if missing:
        raise MeasureError(f"supply rejection of mode {', '.join(missing)} is missing")
    extra = sorted(str(mode) for mode in set(psrr_db_by_mode) - set(modes))
    if extra:
        raise MeasureError(f"supply rejection given for unknown mode {', '.join(extra)}")
    values = {mode: _finite(psrr_db_by_mode[mode], f"supply rejection of mode {mode}") for mode in modes}
    worst = min(values, key=values.get)
    return values[worst], worst


# Transient

def _series(time_s, values, name):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values)
    if time_s.ndim != 1 or values.shape != time_s.shape:
        raise MeasureError(f"time and {name} must be 1-D arrays of one length")
    if len(time_s) < 2:
        raise MeasureError(f"{name} needs at least two points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise MeasureError(f"time and {name} must be finite")
    if np.any(np.diff(time_s) <= 0):
        raise MeasureError("time must rise strictly")
    return time_s, values


def drop_repeated_times(time_s, *vectors):
    """Keep the last sample at each time, as ngspice can write a breakpoint twice.

    Time that runs backwards is an error.
    """
    time_s = np.asarray(time_s, dtype=float)
    step = np.diff(time_s)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")
    keep = np.concatenate((step > 0, [True]))
    return (time_s[keep],) + tuple(np.asarray(vector)[keep] for vector in vectors)


def resample(time_s, voltage_v, f0_hz, points_per_cycle=64):
    """Interpolate onto a uniform grid with points_per_cycle steps a period of f0."""
    time_s, voltage_v = _series(time_s, voltage_v, "voltage")
    if points_per_cycle < MIN_POINTS_PER_CYCLE:
        raise MeasureError(f"need at least {MIN_POINTS_PER_CYCLE} points a cycle, found {points_per_cycle}")
    if not f0_hz > 0:
        raise MeasureError("tone frequency must be positive")
    step_s = 1.0 / (f0_hz * points_per_cycle)
    count = int(math.floor((time_s[-1] - time_s[0]) / step_s * (1 + 1e-12))) + 1
    grid_s = time_s[0] + step_s * np.arange(count)
    return grid_s, np.interp(grid_s, time_s, voltage_v)


def demodulate(time_s, voltage_v, f0_hz, points_per_cycle=64):
    """Complex amplitude over sliding one-cycle windows.

    A sample is (2/T) times the integral of v exp(-j 2 pi f0 t) over one
    period, so A cos(2 pi f0 t + phi) gives A exp(j phi). Samples step by one
    grid point and are labelled with the centre time of their window.
    """
    grid_s, voltage = resample(time_s, voltage_v, f0_hz, points_per_cycle)
    if len(grid_s) < points_per_cycle:
        raise MeasureError("the transient is shorter than one cycle of the tone")
    mixed = voltage * np.exp(-2j * np.pi * f0_hz * grid_s)
    running = np.concatenate(([0.0], np.cumsum(mixed)))
    window_sum = running[points_per_cycle:] - running[:-points_per_cycle]
    amplitude = 2.0 * window_sum / points_per_cycle
    step_s = grid_s[1] - grid_s[0]
    centre_s = grid_s[: len(amplitude)] + 0.5 * (points_per_cycle - 1) * step_s
    return centre_s, amplitude


def cycle_mean(time_s, voltage_v, f0_hz, points_per_cycle=64):
    """Mean over sliding one-cycle windows, which removes the tone and keeps the DC level."""
    grid_s, voltage = resample(time_s, voltage_v, f0_hz, points_per_cycle)
    if len(grid_s) < points_per_cycle:
        raise MeasureError("the transient is shorter than one cycle of the tone")
    running = np.concatenate(([0.0], np.cumsum(voltage)))
    mean = (running[points_per_cycle:] - running[:-points_per_cycle]) / points_per_cycle
    step_s = grid_s[1] - grid_s[0]
    centre_s = grid_s[: len(mean)] + 0.5 * (points_per_cycle - 1) * step_s
    return centre_s, mean


def complex_gain(time_s, output_v, f0_hz, source_v, points_per_cycle=64):
    """Gain from the source to the output, sampled as in demodulate.

    source_v is either the complex source amplitude (a scalar) or the source
    waveform on the same time points as output_v.
    """
    centre_s, output = demodulate(time_s, output_v, f0_hz, points_per_cycle)
    if np.ndim(source_v) == 0:
        source = complex(source_v)
        if source == 0 or not np.isfinite(source):
            raise MeasureError("source amplitude must be finite and non-zero")
    else:
        _, source = demodulate(time_s, source_v, f0_hz, points_per_cycle)
        if np.any(source == 0):
            raise MeasureError("source waveform has a zero amplitude window")
    return centre_s, output / source


@dataclass
class EdgeSettle:
    edge_ns: float
    settle_ns: float
    settled: bool
    reference: complex


@dataclass
class ModeSwitching:
    edges: list
    settle_max_ns: float
    gains: dict
    step_error_db: float
    phase_spread_deg: float


def _dwell_samples(centre_s, window_s, start_s, dwell_s, first_s):
    # Leave out windows that reach past the dwell, because they already see the next edge
    stop_s = start_s + dwell_s
    step_s = centre_s[1] - centre_s[0]
    if (start_s < centre_s[0] - 0.5 * window_s - 1.5 * step_s
            or stop_s > centre_s[-1] + 0.5 * window_s + 1.5 * step_s):
        raise MeasureError(
            f"dwell {start_s * 1e9:g} to {stop_s * 1e9:g} ns runs outside the transient")
    keep = (centre_s >= first_s) & (centre_s + 0.5 * window_s <= stop_s + 0.51 * step_s)
    if not np.any(keep):
        raise MeasureError(f"no samples between {first_s * 1e9:.3f} and {stop_s * 1e9:.3f} ns")
    return keep


def _gain_samples(centre_s, gain):
    centre_s = np.asarray(centre_s, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if centre_s.ndim != 1 or gain.shape != centre_s.shape or len(centre_s) < 2:
        raise MeasureError("sample times and gain must be 1-D arrays of one length, at least two long")
    if not (np.all(np.isfinite(centre_s)) and np.all(np.isfinite(gain))):
        raise MeasureError("sample times and gain must be finite")
    return centre_s, gain


def dwell_reference(centre_s, gain, start_s, dwell_s, f0_hz, tail_s=10e-9):
    """Complex mean of the gain over the last tail_s of a dwell."""
    centre_s, gain = _gain_samples(centre_s, gain)
    if dwell_s < tail_s:
        raise MeasureError(f"dwell of {dwell_s * 1e9:g} ns is shorter than the {tail_s * 1e9:g} ns reference")
    keep = _dwell_samples(centre_s, 1.0 / f0_hz, start_s, dwell_s, start_s + dwell_s - tail_s)
    reference = complex(np.mean(gain[keep]))
    if reference == 0:
        raise MeasureError(f"dwell at {start_s * 1e9:g} ns has zero gain")
    return reference


def settle_edge(centre_s, gain, edge_s, dwell_s, f0_hz, tail_s=10e-9, amplitude_db=0.5, phase_deg=2.0):
    """Settle time of one edge against the reference of the dwell after it.

    An edge that is still outside the tolerance at the end of its dwell
    reports the whole dwell and settled=False.
    """
    centre_s, gain = _gain_samples(centre_s, gain)
    reference = dwell_reference(centre_s, gain, edge_s, dwell_s, f0_hz, tail_s)
    keep = _dwell_samples(centre_s, 1.0 / f0_hz, edge_s, dwell_s, edge_s)
    times = centre_s[keep]
    ratio = gain[keep] / reference
    with np.errstate(divide="ignore"):
        amplitude_error = np.abs(20.0 * np.log10(np.abs(ratio)))
    phase_error = np.abs(np.degrees(np.angle(ratio)))
    outside = np.flatnonzero((amplitude_error > amplitude_db) | (phase_error > phase_deg))

    if len(outside) == 0:
        settle_s, settled = times[0] - edge_s, True
    elif outside[-1] == len(times) - 1:
        settle_s, settled = dwell_s, False
    else:
        settle_s, settled = times[outside[-1] + 1] - edge_s, True
    return EdgeSettle(edge_ns=edge_s * 1e9, settle_ns=settle_s * 1e9, settled=settled, reference=reference)


def step_error_db(gains, step_db=8.0):
    """Largest departure from step_db of the steps from mode m-1 to m, m = 1 to 3."""
    _check_modes(gains)
    levels = {mode: 20.0 * math.log10(abs(gains[mode])) for mode in range(4)}
    return max(abs(levels[mode - 1] - levels[mode] - step_db) for mode in range(1, 4))


def phase_spread_deg(gains):
    """Spread of the phase of every mode relative to mode 0, mode 0 included."""
    _check_modes(gains)
    relative = [math.degrees(np.angle(gains[mode] * np.conj(gains[0]))) for mode in range(4)]
    return max(relative) - min(relative)


def _check_modes(gains):
    missing = [mode for mode in range(4) if mode not in gains]
    if missing:
        raise MeasureError(f"no gain for mode {', '.join(map(str, missing))}")
    if any(gains[mode] == 0 for mode in range(4)):
        raise MeasureError("a mode has zero gain")


def dwell_gains(centre_s, gain, starts_s, modes, dwell_s, f0_hz, tail_s=10e-9):
    """Gain of each mode from its first dwell, and the settling of every edge after the first dwell."""
    if len(starts_s) != len(modes) or not len(modes):
        raise MeasureError("need one start time for every dwell")
    if any(mode not in range(4) for mode in modes):
        raise MeasureError(f"modes must be 0 to 3, found {list(modes)}")
    if any(later - earlier < dwell_s - 1e-15 for earlier, later in zip(starts_s, starts_s[1:])):
        raise MeasureError("dwells overlap")

    gains = {}
    for start_s, mode in zip(starts_s, modes):
        if mode not in gains:
            gains[mode] = dwell_reference(centre_s, gain, start_s, dwell_s, f0_hz, tail_s)
    edges = [settle_edge(centre_s, gain, start_s, dwell_s, f0_hz, tail_s) for start_s in starts_s[1:]]
    if not edges:
        raise MeasureError("need at least two dwells to see an edge")
    return gains, edges


def mode_switching(centre_s, gain, starts_s, modes, dwell_s, f0_hz, step_db=8.0, tail_s=10e-9):
    """Settling, per-mode gain, step error and phase spread of a mode sequence.

    starts_s holds the start of every dwell. The first dwell has no edge,
    and the gain of a mode is the reference of its first dwell.
    """
    gains, edges = dwell_gains(centre_s, gain, starts_s, modes, dwell_s, f0_hz, tail_s)
    return ModeSwitching(
        edges=edges,
        settle_max_ns=max(edge.settle_ns for edge in edges),
        gains=gains,
        step_error_db=step_error_db(gains, step_db),
        phase_spread_deg=phase_spread_deg(gains),
    )


# Supply current

def mean_current_a(time_s, current_a, start_s, stop_s):
    """Time-weighted mean of a current over [start_s, stop_s].

    ngspice gives the branch current of a source that delivers power as
    negative, so negate the mean of i(VDDA) to get the supply current.
    """
    time_s, current_a = _series(time_s, current_a, "current")
    if not stop_s > start_s:
        raise MeasureError("window must end after it starts")
    if start_s < time_s[0] or stop_s > time_s[-1]:
        raise MeasureError(
            f"window {start_s * 1e9:g} to {stop_s * 1e9:g} ns runs outside the transient "
            f"({time_s[0] * 1e9:g} to {time_s[-1] * 1e9:g} ns)")
    inside = (time_s > start_s) & (time_s < stop_s)
    times = np.concatenate(([start_s], time_s[inside], [stop_s]))
    currents = np.interp(times, time_s, current_a)
    return float(np.trapezoid(currents, times) / (stop_s - start_s))


# ngspice ASCII raw files

def read_raw_ascii(path):
    """Read the first plot of an ASCII raw file written with filetype=ascii (real data only)."""
    path = str(path)
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # Read the header
    fields = {}
    names = []
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    for _ in range(count):
        if position >= len(lines):
            raise MeasureError(f"{path}: the variable list ends early")
        parts = lines[position].split()
        position += 1
        if len(parts) < 2:
            raise MeasureError(f"{path} line {position}: garbled variable line")
        names.append(parts[1])
    if position >= len(lines) or not lines[position].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")
    position += 1

    # Read the values, point by point
    tokens = []
    for number in range(position, len(lines)):
        tokens += [(number + 1, token) for token in lines[number].split()]
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise MeasureError(f"{path}: {len(tokens)} values, expected {expected}")
    data = np.empty((points, count))
    for point in range(points):
        block = tokens[point * (count + 1):(point + 1) * (count + 1)]
        number, index_text = block[0]
        if index_text != str(point):
            raise MeasureError(f"{path} line {number}: point {index_text!r}, expected {point}")
        for column, (number, text) in enumerate(block[1:]):
            data[point, column] = _parse_value(path, number, text)
    vectors = {name: data[:, column] for column, name in enumerate(names[1:], start=1)}
    return Waveforms(path=path, scale_name=names[0], scale=data[:, 0], vectors=vectors)


def noise_group(name):
    """Instance path of a device's total noise vector, or None for one of its parts.

    ngspice names a MOS total onoise.m.xdut.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8,
    with its parts (.id, .1overf, .rg and so on) after the model name, and a
    resistor onoise_r.xdut.xamp.xcore.xrb.x0.rbody, with _thermal and _1overf parts.
    The path below the macro's signal groups (xin, xamp, xout) is kept to two
    levels (xcore_xm1); a bench element keeps its own name (onoise_rlg gives rlg).
    """
    if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
        return None
    if name.endswith(("_thermal", "_1overf")):
        return None
    body = name[len("onoise") + 1:]
    parts = body.split(".")
    if parts[0] == "m" and not parts[-1].startswith(("msky130", "m.")):
        return None
    if "xdut" not in parts:
        return body
    inner = parts[parts.index("xdut") + 1:]
    if inner and inner[0] in SIGNAL_GROUPS:
        inner = inner[1:]
    return "_".join(inner[:2])

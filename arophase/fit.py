"""Arophase model fit from block runs."""

import csv
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

from arophase import trim

F0_HZ = 2.44e9
Z0_OHM = 50.0
T0_K = 290.0
MODES = (0, 1, 2, 3)
BANK_MODES = (1, 2, 3)
CODES = tuple(range(8))
BLOCK_HEADER = ("block", "state", "freq_hz", "s11_re", "s11_im", "s21_re", "s21_im",
                "s12_re", "s12_im", "s22_re", "s22_im")
SCALAR_HEADER = ("name", "value")
COMPRESSION_HEADER = ("mode", "gain_db", "p1db_in_dbm", "iip3_in_dbm")
FREQ_TOLERANCE_HZ = 1.0
_NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


class FitError(Exception):
    pass


def input_state(mode, cap=None):
    return "m0" if mode == 0 else f"m{mode}c{cap}"


def amp_state(mode, bias):
    return f"b{bias}{'on' if mode in (2, 3) else 'off'}"


def output_state(mode):
    return f"m{mode}"


EXPECTED_STATES = {
    "input": [input_state(0)] + [input_state(mode, cap) for mode in BANK_MODES for cap in CODES],
    "amp": [f"b{bias}{load}" for load in ("off", "on") for bias in CODES],
    "output": [output_state(mode) for mode in MODES],
}


@dataclass
class Board:
    """Pads and the off-chip gate inductor around the macro, as the rf bench places them."""

    pad_f: float = 0.0
    lg_h: float = 0.0
    lg_ohm: float = 0.0


# Block tables

def _number(path, line, name, text):
    if not _NUMBER.fullmatch(text.strip()):
        raise FitError(f"{path}, line {line}: {name} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FitError(f"{path}, line {line}: {name} is not finite")
    return value


def _rows(path, header):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    with open(path, newline="") as stream:
        lines = [line for line in stream if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    found = next(reader, None)
    if found is None or tuple(cell.strip() for cell in found) != header:
        raise FitError(f"{path}: header is {found}, expected {','.join(header)}")
    for number, row in enumerate(reader, start=2):
        if len(row) != len(header):
            raise FitError(f"{path}, line {number}: {len(row)} fields, expected {len(header)}")
        yield number, [cell.strip() for cell in row]


def read_blocks(path):
    """Read block S-parameters into {block: {state: skrf.Network}}, every state on one grid."""
    points = {}
    for number, row in _rows(path, BLOCK_HEADER):
        block, state = row[0], row[1]
        if block not in EXPECTED_STATES:
            raise FitError(f"{path}, line {number}: unknown block {block!r}")
        if state not in EXPECTED_STATES[block]:
            raise FitError(f"{path}, line {number}: {block} has no state {state!r}")
        values = [_number(path, number, name, text) for name, text in zip(BLOCK_HEADER[2:], row[2:])]
        frequency = values[0]
        s = np.array([[complex(values[1], values[2]), complex(values[5], values[6])],
                      [complex(values[3], values[4]), complex(values[7], values[8])]])
        state_points = points.setdefault(block, {}).setdefault(state, {})
        key = round(frequency / FREQ_TOLERANCE_HZ)
        if key in state_points:
            raise FitError(f"{path}, line {number}: {block} {state} repeats {frequency:g} Hz")
        state_points[key] = (frequency, s)

    grid = None
    blocks = {}
    for block, states in EXPECTED_STATES.items():
        for state in states:
            if state not in points.get(block, {}):
                raise FitError(f"{path}: {block} block has no state {state}")
            ordered = sorted(points[block][state].values(), key=lambda item: item[0])
            frequency = np.array([item[0] for item in ordered])
            if grid is None:
                grid = frequency
            elif frequency.shape != grid.shape or np.max(np.abs(frequency - grid)) > FREQ_TOLERANCE_HZ:
                raise FitError(f"{path}: {block} {state} is not on the frequency grid of the other states")
            network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                                   s=np.array([item[1] for item in ordered]), z0=Z0_OHM)
            blocks.setdefault(block, {})[state] = network
    if np.min(np.abs(grid - F0_HZ)) > FREQ_TOLERANCE_HZ:
        raise FitError(f"{path}: no point at {F0_HZ / 1e9:g} GHz")
    return blocks


def write_blocks(path, blocks):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(BLOCK_HEADER)
        for block, states in blocks.items():
            for state, network in states.items():
                for index, frequency in enumerate(network.f):
                    s = network.s[index]
                    writer.writerow([block, state, f"{frequency:.6f}"] + [
                        f"{value:.9e}" for z in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]) for value in (z.real, z.imag)])


def read_scalars(path, names):
    """Read name,value rows; every name in names must be there once."""
    values = {}
    for number, (name, text) in _rows(path, SCALAR_HEADER):
        if name in values:
            raise FitError(f"{path}, line {number}: {name} repeats")
        values[name] = _number(path, number, name, text)
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return values


def write_scalars(path, values):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(SCALAR_HEADER)
        for name, value in values.items():
            writer.writerow([name, f"{value:.9e}"])


def read_compression(path):
    """Input IIP3 per mode from the power sweep's record."""
    iip3 = {}
    for number, row in _rows(path, COMPRESSION_HEADER):
        mode = row[0]
        if mode not in {str(m) for m in MODES}:
            raise FitError(f"{path}, line {number}: mode {mode!r}")
        if int(mode) in iip3:
            raise FitError(f"{path}, line {number}: mode {mode} repeats")
        values = [_number(path, number, name, text) for name, text in zip(COMPRESSION_HEADER[1:], row[1:])]
        iip3[int(mode)] = values[2]
    missing = [str(mode) for mode in MODES if mode not in iip3]
    if missing:
        raise FitError(f"{path}: no mode {', '.join(missing)}")
    return iip3


# Cascade

def _media(frequency):
    return skrf.media.DefinedGammaZ0(frequency, z0=Z0_OHM)


def _pad(frequency, board):
    return _media(frequency).shunt_capacitor(board.pad_f)


def _gate_inductor(frequency, board):
    media = _media(frequency)
    return media.inductor(board.lg_h) ** media.resistor(board.lg_ohm)


def input_side(blocks, board, mode, cap):
    """RFIN pad, input block, LGA pad, Lg and the GATE pad."""
    network = blocks["input"][input_state(mode, cap)]
    frequency = network.frequency
    return (_pad(frequency, board) ** network ** _pad(frequency, board)
            ** _gate_inductor(frequency, board) ** _pad(frequency, board))


def cascade(blocks, board, mode, cap, bias):
    """The macro with its board from RFIN to RFOUT, built from the block runs."""
    source_side = input_side(blocks, board, mode, cap)
    return (source_side ** blocks["amp"][amp_state(mode, bias)] ** blocks["output"][output_state(mode)]
            ** _pad(source_side.frequency, board))


def f0_index(network):
    return int(np.argmin(np.abs(network.f - F0_HZ)))


def source_impedance(blocks, board, mode, cap):
    """Impedance that the GATE pin sees at f0, looking back into a 50 ohm source."""
    network = input_side(blocks, board, mode, cap)
    s22 = network.s[f0_index(network), 1, 1]
    return Z0_OHM * (1 + s22) / (1 - s22)


def available_gain(network):
    """Available gain at f0 from a 50 ohm source."""
    s = network.s[f0_index(network)]
    return abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)


# Model equations, as model/arophase.va writes them

def band_shape(frequency_hz, fc_hz, q):
    s = 1j * 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    wc = 2 * np.pi * fc_hz
    return s * wc / q / (s * s + s * wc / q + wc * wc)


def model_s21(gain_f0, fc_hz, q, frequency_hz):
    """(a + j b (w/w0 + w0/w) / 2) H(j w), with a + j b = S21(f0) / H(j w0)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    k = gain_f0 / band_shape(F0_HZ, fc_hz, q)
    quadrature = (frequency_hz / F0_HZ + F0_HZ / frequency_hz) / 2
    return (k.real + 1j * k.imag * quadrature) * band_shape(frequency_hz, fc_hz, q)


def _polar(value):
    return 20 * math.log10(abs(value)), math.degrees(np.angle(value))


def _complex(magnitude_db, phase_deg):
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


@dataclass
class Model:
    """Fitted parameters of one corner, in the names of model/arophase.va."""

    values: dict = field(default_factory=dict)

    def gain_f0(self, mode, cap, bias):
        v = self.values
        max_mode = _complex(v[f"g0b{bias}_db"], v[f"g0b{bias}_deg"])
        if mode == 0:
            return max_mode
        fitted = _complex(v[f"g0b{v['bias_fit']}_db"], v[f"g0b{v['bias_fit']}_deg"])
        return _complex(v[f"g{mode}c{cap}_db"], v[f"g{mode}c{cap}_deg"]) * max_mode / fitted

    def s21(self, mode, cap, bias, frequency_hz):
        return model_s21(self.gain_f0(mode, cap, bias), self.values[f"fc{mode}"], self.values[f"q{mode}"],
                         frequency_hz)

    def s11(self, mode, frequency_hz):
        admittance = (self.values[f"yin{mode}_re"]
                      + 1j * self.values[f"yin{mode}_im"] * np.asarray(frequency_hz, dtype=float) / F0_HZ)
        return (1 - Z0_OHM * admittance) / (1 + Z0_OHM * admittance)

    def spice(self, name="arophase_fit"):
        cards = [f"{key}={self.values[key]:.9g}" for key in sorted(self.values)]
        lines = [f".model {name} arophase"]
        lines += [f"+ {' '.join(cards[index:index + 4])}" for index in range(0, len(cards), 4)]
        return "\n".join(lines) + "\n"

    def write(self, folder):
        folder = Path(folder)
        (folder / "model.params").write_text("* Arophase model parameters, written by arophase.fit\n" + self.spice())
        (folder / "model.json").write_text(json.dumps(self.values, indent=1, sort_keys=True) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FitError(f"{path}: no such parameter file")
        try:
            values = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: {error}") from None
        return cls(values)


# Fit

def fitted_bias(blocks, board):
    """The BIAS that the trim picks on the cascade's max mode; the banks are fitted there."""
    index = trim.FREQS_GHZ.index(trim.BIAS_FREQ_GHZ)
    max_mode_db = {}
    for bias in CODES:
        network = cascade(blocks, board, 0, None, bias)
        point = int(np.argmin(np.abs(network.f - trim.BIAS_FREQ_GHZ * 1e9)))
        if abs(network.f[point] - trim.BIAS_FREQ_GHZ * 1e9) > FREQ_TOLERANCE_HZ:
            raise FitError(f"block runs have no point at {trim.BIAS_FREQ_GHZ} GHz")
        max_mode_db[(bias, index)] = 20 * math.log10(abs(network.s[point, 1, 0]))
    try:
        return trim.choose_bias(trim.Table(path="block cascade", max_mode_db=max_mode_db))
    except trim.TrimError as error:
        raise FitError(str(error)) from None


def _fit_band(states, networks_of):
    """fc and q of one mode, common to its states, each state holding its own S21 at f0."""
    networks = [networks_of(state) for state in states]
    frequency = networks[0].f
    index = f0_index(networks[0])
    measured = [network.s[:, 1, 0] for network in networks]

    def residual(parameters):
        fc_hz, q = parameters[0] * 1e9, parameters[1]
        errors = []
        for values in measured:
            model = model_s21(values[index], fc_hz, q, frequency)
            error = (model - values) / abs(values[index])
            errors += [error.real, error.imag]
        return np.concatenate(errors)

    best = None
    for start_q in (1.0, 3.0, 10.0):
        result = least_squares(residual, x0=[F0_HZ / 1e9, start_q], bounds=([1.0, 0.05], [5.0, 200.0]))
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise FitError(f"band fit did not converge: {best.message}")
    return best.x[0] * 1e9, best.x[1]


def fit_sparameters(blocks, board, bias_fit=None):
    """Gain and phase per state at f0, band shape and input admittance per mode.

    The banks are fitted at bias_fit, by default the BIAS that the trim picks on the cascade.
    """
    values = {"f0": F0_HZ, "z0": Z0_OHM}
    if bias_fit is None:
        bias_fit = fitted_bias(blocks, board)
    elif bias_fit not in CODES:
        raise FitError(f"no BIAS code {bias_fit} to fit the banks at")
    values["bias_fit"] = bias_fit

    for bias in CODES:
        network = cascade(blocks, board, 0, None, bias)
        values[f"g0b{bias}_db"], values[f"g0b{bias}_deg"] = _polar(network.s[f0_index(network), 1, 0])
    for mode in BANK_MODES:
        for cap in CODES:
            network = cascade(blocks, board, mode, cap, bias_fit)
            values[f"g{mode}c{cap}_db"], values[f"g{mode}c{cap}_deg"] = _polar(network.s[f0_index(network), 1, 0])

    for mode in MODES:
        if mode == 0:
            states = [(0, None, bias_fit)]
        else:
            states = [(mode, cap, bias_fit) for cap in CODES]
        values[f"fc{mode}"], values[f"q{mode}"] = _fit_band(states, lambda state: cascade(blocks, board, *state))

        # input admittance at the mode's middle code
        network = cascade(blocks, board, mode, None if mode == 0 else 4, bias_fit)
        s11 = network.s[f0_index(network), 0, 0]
        admittance = (1 - s11) / (Z0_OHM * (1 + s11))
        values[f"yin{mode}_re"], values[f"yin{mode}_im"] = admittance.real, admittance.imag
    return Model(values)


def noise_figure_db(input_network, amp_noise_factor, temp_c):
    """Friis over the passive input side at the corner's temperature and the amplifier behind it."""
    gain = available_gain(input_network)
    input_factor = 1 + (temp_c + 273.15) / T0_K * (1 / gain - 1)
    return 10 * math.log10(input_factor + (amp_noise_factor - 1) / gain)


def scalar_names():
    names = ["idd_a", "yvdd_re", "yvdd_im"]
    for mode in MODES:
        names += [f"cap_m{mode}", f"amp_noise_factor_m{mode}", f"supply_gain_m{mode}_re", f"supply_gain_m{mode}_im"]
    return names


def fit_noise_supply(model, blocks, board, scalars, temp_c):
    """Noise figure, supply coupling and current from the noise and supply runs."""
    values = model.values
    values["idd"] = scalars["idd_a"]
    values["yvdd_re"], values["yvdd_im"] = scalars["yvdd_re"], scalars["yvdd_im"]
    for mode in MODES:
        cap = None if mode == 0 else int(scalars[f"cap_m{mode}"])
        if mode and cap not in CODES:
            raise FitError(f"noise run of mode {mode} names code {scalars[f'cap_m{mode}']}")
        values[f"nf{mode}_db"] = noise_figure_db(input_side(blocks, board, mode, cap),
                                                 scalars[f"amp_noise_factor_m{mode}"], temp_c)

        # the model's EMF is twice the voltage that it gives a 50 ohm load
        values[f"hs{mode}_re"] = 2 * scalars[f"supply_gain_m{mode}_re"]
        values[f"hs{mode}_im"] = 2 * scalars[f"supply_gain_m{mode}_im"]
    return model


def fit_compression(model, iip3_dbm):
    """Limiter amplitude per mode: the cubic's IIP3 in source EMF is twice it."""
    for mode in MODES:
        power_w = 1e-3 * 10 ** (iip3_dbm[mode] / 10)
        model.values[f"vlim{mode}"] = 2 * math.sqrt(2 * Z0_OHM * power_w) / 2
    return model


def fit_residuals(model, blocks, board):
    """Worst departure of the model from the cascade over the band, in dB and degrees.

    band covers every state at the fitted BIAS; bias covers the bank states at every
    other BIAS at f0, where the model scales them by max mode's BIAS ratio.
    """
    bias_fit = model.values["bias_fit"]
    band_db = band_deg = bias_db = bias_deg = 0.0
    states = [(0, None, bias) for bias in CODES] + [(mode, cap, bias_fit) for mode in BANK_MODES for cap in CODES]
    for mode, cap, bias in states:
        network = cascade(blocks, board, mode, cap, bias)
        ratio = model.s21(mode, cap, bias, network.f) / network.s[:, 1, 0]
        band_db = max(band_db, float(np.max(np.abs(20 * np.log10(np.abs(ratio))))))
        band_deg = max(band_deg, float(np.max(np.abs(np.degrees(np.angle(ratio))))))
    for mode in BANK_MODES:
        for cap in CODES:
            for bias in CODES:
                network = cascade(blocks, board, mode, cap, bias)
                ratio = model.gain_f0(mode, cap, bias) / network.s[f0_index(network), 1, 0]
                bias_db = max(bias_db, abs(20 * math.log10(abs(ratio))))
                bias_deg = max(bias_deg, abs(math.degrees(np.angle(ratio))))
    return {"band_db": band_db, "band_deg": band_deg, "bias_db": bias_db, "bias_deg": bias_deg}

#!/usr/bin/env python3
"""Synthetic block runs with known model parameters, for the fit's tests.

The tests call write_cases() into their own folder; `python3 tests/cases/make_fit_cases.py DIR`
writes the same files for a look by hand.
"""

import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arophase import fit, trim  # noqa: E402

FREQS_HZ = np.array([2.40e9, 2.42e9, 2.44e9, 2.45e9, 2.46e9, 2.48e9, 2.50e9])
PAD_DB = -8.0
AMP_LOAD_OFF = (2.45e9, 5.0)
AMP_LOAD_ON = (2.43e9, 4.0)
IIP3_DBM = {0: 0.0, 1: 8.0, 2: 3.0, 3: -2.0}
NOISE_FACTORS = {0: 1.3, 1: 1.3, 2: 1.4, 3: 1.8}
SUPPLY_GAINS = {0: -0.09 - 0.28j, 1: -0.08 - 0.27j, 2: 0.01 - 0.15j, 3: 0.009 - 0.06j}
YVDD = 0.28 + 0.09j
IDD_A = 4.5e-3
TRIMMED_CAP = 4


def polar(magnitude_db, phase_deg):
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


def input_gain(mode, cap):
    """Flat gain of an input state: a thru in max mode, an 8 dB pad turned by the bank otherwise."""
    if mode == 0:
        return 1.0 + 0j
    return polar(PAD_DB, -30.0 + 6.0 * cap + 2.0 * mode)


def amp_gain(bias):
    return polar(14.0 + 0.5 * bias, 100.0 + 2.0 * bias)


def output_gain(mode):
    return polar(PAD_DB, 0.0) if mode == 3 else 1.0 + 0j


def network(s21, reciprocal=True):
    s = np.zeros((len(FREQS_HZ), 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    if reciprocal:
        s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQS_HZ, unit="hz"), s=s, z0=fit.Z0_OHM)


def blocks():
    flat = np.ones(len(FREQS_HZ))
    result = {"input": {}, "amp": {}, "output": {}}
    for state in fit.EXPECTED_STATES["input"]:
        mode = int(state[1])
        cap = None if mode == 0 else int(state[3])
        result["input"][state] = network(input_gain(mode, cap) * flat)
    for bias in fit.CODES:
        for load, (fc_hz, q) in (("off", AMP_LOAD_OFF), ("on", AMP_LOAD_ON)):
            result["amp"][f"b{bias}{load}"] = network(fit.model_s21(amp_gain(bias), fc_hz, q, FREQS_HZ),
                                                      reciprocal=False)
    for mode in fit.MODES:
        result["output"][f"m{mode}"] = network(output_gain(mode) * flat)
    return result


def expected_bias():
    """First BIAS whose max-mode S21 at 2.45 GHz reaches the trim's target."""
    for bias in fit.CODES:
        level = 20 * np.log10(abs(fit.model_s21(amp_gain(bias), *AMP_LOAD_OFF, 2.45e9)))
        if level >= trim.BIAS_TARGET_DB:
            return bias
    raise ValueError("no BIAS reaches the target")


def scalars():
    values = {"idd_a": IDD_A, "yvdd_re": YVDD.real, "yvdd_im": YVDD.imag}
    for mode in fit.MODES:
        values[f"cap_m{mode}"] = 0 if mode == 0 else TRIMMED_CAP
        values[f"amp_noise_factor_m{mode}"] = NOISE_FACTORS[mode]
        values[f"supply_gain_m{mode}_re"] = SUPPLY_GAINS[mode].real
        values[f"supply_gain_m{mode}_im"] = SUPPLY_GAINS[mode].imag
    return values


def _without(lines, block, state):
    return [line for line in lines if not line.startswith(f"{block},{state},")]


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    good = folder / "fit_blocks.csv"
    fit.write_blocks(good, blocks())
    lines = good.read_text().splitlines()
    header, rows = lines[0], lines[1:]

    # the same rows with the modes and codes in reverse order
    (folder / "fit_blocks_reversed.csv").write_text("\n".join([header] + rows[::-1]) + "\n")

    # broken tables
    (folder / "fit_bad_missing_mode.csv").write_text("\n".join([header] + _without(rows, "output", "m3")) + "\n")
    (folder / "fit_bad_missing_code.csv").write_text("\n".join([header] + _without(rows, "input", "m2c5")) + "\n")
    garbled = list(rows)
    fields = garbled[40].split(",")
    fields[5] = "0.31x"
    garbled[40] = ",".join(fields)
    (folder / "fit_bad_garbled.csv").write_text("\n".join([header] + garbled) + "\n")
    (folder / "fit_bad_header.csv").write_text("\n".join([header.replace("s21_im", "s21_imag")] + rows) + "\n")

    fit.write_scalars(folder / "fit_scalars.csv", scalars())
    compression = ["mode,gain_db,p1db_in_dbm,iip3_in_dbm"]
    compression += [f"{mode},0,{IIP3_DBM[mode] - 9.6},{IIP3_DBM[mode]}" for mode in fit.MODES]
    (folder / "fit_compression.csv").write_text("\n".join(compression) + "\n")
    (folder / "fit_bad_compression.csv").write_text("\n".join(compression[:-1]) + "\n")
    return folder


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/fit_cases")
    print(f"writing fit cases into {write_cases(target)}")

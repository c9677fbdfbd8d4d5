"""Model fit from block runs."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))

import make_fit_cases as cases  # noqa: E402
from arophase import fit, model  # noqa: E402
from arophase.fit import FitError  # noqa: E402

BOARD = fit.Board()


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("fit_cases")
    print(f"writing synthetic block runs into {path}")
    return cases.write_cases(path)


@pytest.fixture(scope="module")
def fitted(folder):
    blocks = fit.read_blocks(folder / "fit_blocks.csv")
    return blocks, fit.fit_sparameters(blocks, BOARD)


def polar(value):
    return 20 * math.log10(abs(value)), math.degrees(np.angle(value))


def test_gains_come_back(fitted):
    _, result = fitted
    values = result.values
    bias_fit = cases.expected_bias()
    assert values["bias_fit"] == bias_fit
    for bias in fit.CODES:
        magnitude, phase = polar(cases.amp_gain(bias))
        assert values[f"g0b{bias}_db"] == pytest.approx(magnitude, abs=1e-6)
        assert values[f"g0b{bias}_deg"] == pytest.approx(phase, abs=1e-6)
    for mode in fit.BANK_MODES:
        for cap in fit.CODES:
            expected = cases.input_gain(mode, cap) * cases.amp_gain(bias_fit) * cases.output_gain(mode)
            magnitude, phase = polar(expected)
            assert values[f"g{mode}c{cap}_db"] == pytest.approx(magnitude, abs=1e-6)
            assert values[f"g{mode}c{cap}_deg"] == pytest.approx(phase, abs=1e-6)


def test_band_and_match_come_back(fitted):
    blocks, result = fitted
    for mode in fit.MODES:
        fc_hz, q = cases.AMP_LOAD_ON if mode in (2, 3) else cases.AMP_LOAD_OFF
        assert result.values[f"fc{mode}"] == pytest.approx(fc_hz, abs=0.5e6)
        assert result.values[f"q{mode}"] == pytest.approx(q, rel=0.01)
        assert result.values[f"yin{mode}_re"] == pytest.approx(1 / 50, abs=1e-9)
        assert result.values[f"yin{mode}_im"] == pytest.approx(0, abs=1e-9)
    residuals = fit.fit_residuals(result, blocks, BOARD)
    print(f"residuals {residuals}")
    assert residuals["band_db"] < 0.01 and residuals["band_deg"] < 0.05
    assert residuals["bias_db"] < 1e-6 and residuals["bias_deg"] < 1e-6


def test_noise_supply_and_compression(folder, fitted):
    blocks, _ = fitted
    result = fit.fit_sparameters(blocks, BOARD)
    scalars = fit.read_scalars(folder / "fit_scalars.csv", fit.scalar_names())

    # at 290 K the padded input side multiplies the amplifier's noise factor by its loss
    fit.fit_noise_supply(result, blocks, BOARD, scalars, temp_c=16.85)
    assert result.values["nf0_db"] == pytest.approx(10 * math.log10(1.3), abs=1e-6)
    assert result.values["nf1_db"] == pytest.approx(10 * math.log10(1.3) - cases.PAD_DB, abs=1e-6)

    # a hot input pad adds its own excess noise
    fit.fit_noise_supply(result, blocks, BOARD, scalars, temp_c=105.0)
    loss = 10 ** (-cases.PAD_DB / 10)
    hot = 1 + (105.0 + 273.15) / 290.0 * (loss - 1) + (1.4 - 1) * loss
    assert result.values["nf2_db"] == pytest.approx(10 * math.log10(hot), abs=1e-6)
    assert result.values["hs3_re"] == pytest.approx(2 * cases.SUPPLY_GAINS[3].real)
    assert result.values["hs0_im"] == pytest.approx(2 * cases.SUPPLY_GAINS[0].imag)
    assert result.values["idd"] == pytest.approx(cases.IDD_A)

    # 0 dBm IIP3 is a 0.632 V source EMF, twice the limiter amplitude
    fit.fit_compression(result, fit.read_compression(folder / "fit_compression.csv"))
    assert result.values["vlim0"] == pytest.approx(0.31623, rel=1e-4)
    assert result.values["vlim1"] == pytest.approx(0.31623 * 10 ** (8 / 20), rel=1e-4)


def test_modes_in_both_orders(folder, fitted):
    _, result = fitted
    reversed_fit = fit.fit_sparameters(fit.read_blocks(folder / "fit_blocks_reversed.csv"), BOARD)
    assert reversed_fit.values.keys() == result.values.keys()
    for key, value in result.values.items():
        assert reversed_fit.values[key] == pytest.approx(value, rel=1e-9, abs=1e-12), key


@pytest.mark.parametrize("name, message", [
    ("fit_bad_missing_mode.csv", "output block has no state m3"),
    ("fit_bad_missing_code.csv", "input block has no state m2c5"),
    ("fit_bad_garbled.csv", "is not a number"),
    ("fit_bad_header.csv", "header"),
    ("fit_no_such_file.csv", "no such table"),
])
def test_bad_block_tables_fail(folder, name, message):
    with pytest.raises(FitError, match=message):
        fit.read_blocks(folder / name)


def test_bad_side_tables_fail(folder, tmp_path):
    with pytest.raises(FitError, match="no mode 3"):
        fit.read_compression(folder / "fit_bad_compression.csv")
    lines = (folder / "fit_scalars.csv").read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in lines if not line.startswith("amp_noise_factor_m2")) + "\n")
    with pytest.raises(FitError, match="amp_noise_factor_m2"):
        fit.read_scalars(short, fit.scalar_names())


def test_compiled_model_follows_the_equations(fitted, tmp_path):
    missing = [tool for tool in ("openvaf", "ngspice") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {' '.join(missing)}")
    _, result = fitted
    osdi = tmp_path / "arophase.osdi"
    print("compiling model/arophase.va")
    subprocess.run(["openvaf", str(ROOT / "model/arophase.va"), "-o", str(osdi)], check=True,
                   capture_output=True)

    # max mode at two codes, and bank states at the fitted BIAS and away from it
    bias_fit = result.values["bias_fit"]
    states = [(0, (0, 0, 0), bias_fit), (0, (0, 0, 0), 0), (1, (2, 0, 0), bias_fit), (2, (0, 7, 0), 1),
              (3, (0, 0, 5), bias_fit)]
    frequency, s21 = model.s21_of_states(tmp_path, "check", result.spice(), states, "lin 11 2.4g 2.5g", osdi=osdi)
    for (mode, caps, bias), values in zip(states, s21):
        cap = None if mode == 0 else caps[mode - 1]
        expected = result.s21(mode, cap, bias, frequency)
        ratio = values / expected
        print(f"mode {mode} caps {caps} bias {bias}: worst {np.max(np.abs(20 * np.log10(np.abs(ratio)))):.2e} dB")
        assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 1e-3
        assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.01


def test_compiled_model_noise(folder, fitted, tmp_path):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf or ngspice is not on PATH")
    blocks, _ = fitted
    result = fit.fit_sparameters(blocks, BOARD)
    fit.fit_noise_supply(result, blocks, BOARD, fit.read_scalars(folder / "fit_scalars.csv", fit.scalar_names()),
                         temp_c=16.85)
    osdi = tmp_path / "arophase.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/arophase.va"), "-o", str(osdi)], check=True, capture_output=True)

    # a 290 K source and a noiseless load in max mode and in the input-pad mode
    for mode, caps in ((0, (0, 0, 0)), (1, (4, 0, 0))):
        lines = ["* model noise check", ".control", f"pre_osdi {osdi}", ".endc", result.spice().rstrip(),
                 "VDD VDDA 0 dc 1.8", "VS S 0 dc 0 ac 1", "RS S IN 50 dtemp=-10.15",
                 f"N1 IN OUT VDDA 0 {model.MODEL_NAME} mode={mode} cap1={caps[0]} cap2={caps[1]} cap3={caps[2]} "
                 f"bias={result.values['bias_fit']}",
                 "RL OUT 0 50 noisy=0", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 "noise v(OUT) VS lin 1 2.44g 2.44g", "setplot noise1", f"wrdata noise{mode}.txt inoise_spectrum",
                 ".endc", ".end"]
        model.run_deck(tmp_path, f"noise{mode}", lines)
        density = np.loadtxt(tmp_path / f"noise{mode}.txt", skiprows=1)[1]
        nf_db = 10 * math.log10(density ** 2 / (4 * 1.380649e-23 * 290 * 50))
        print(f"mode {mode}: model NF {nf_db:.4f} dB, parameter {result.values[f'nf{mode}_db']:.4f} dB")
        assert nf_db == pytest.approx(result.values[f"nf{mode}_db"], abs=0.01)


def test_banks_fitted_at_a_given_bias(fitted):
    blocks, default = fitted
    chosen = 7 if default.values["bias_fit"] != 7 else 0
    result = fit.fit_sparameters(blocks, BOARD, bias_fit=chosen)
    assert result.values["bias_fit"] == chosen
    # max-mode gains do not depend on where the banks are fitted
    assert result.values["g0b3_db"] == pytest.approx(default.values["g0b3_db"], abs=1e-12)
    with pytest.raises(fit.FitError):
        fit.fit_sparameters(blocks, BOARD, bias_fit=8)

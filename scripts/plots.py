#!/usr/bin/env python3
"""Datasheet plots from the typical-corner bench runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arophase import measure  # noqa: E402

MODES = (0, 1, 2, 3, 0, 3, 0)
DWELL_S = 40e-9
F0_HZ = 2.44e9


def s_parameter_plots(rf_folder, out):
    networks = [measure.read_sparameters(rf_folder / f"verify_trim_m{mode}.txt") for mode in range(4)]
    reference = networks[0].s[:, 1, 0]
    frequency_ghz = networks[0].f / 1e9
    figure, (gain, phase) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for mode, network in enumerate(networks):
        gain.plot(frequency_ghz, measure.s21_db(network), label=f"mode {mode}")
        phase.plot(frequency_ghz, np.degrees(np.angle(network.s[:, 1, 0] * np.conj(reference))), label=f"mode {mode}")
    gain.plot(frequency_ghz, measure.s11_db(networks[0]), "k--", label="S11, mode 0")
    gain.set(xlabel="frequency (GHz)", ylabel="dB", title="S21 at trimmed codes")
    phase.set(xlabel="frequency (GHz)", ylabel="degrees", title="phase against max mode")
    for axes in (gain, phase):
        axes.grid(True, alpha=0.3)
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "s21_modes.png")
    print(f"wrote {out / 's21_modes.png'}")


def transient_plot(tran_folder, out):
    """The two segments of the tran bench laid end to end as the sequence 0, 1, 2, 3, 0, 3, 0.

    The second segment starts in mode 3 at the sequence's 120 ns, so its first
    dwell is left out and the rest is shifted by 120 ns.
    """
    pieces = []
    for index, shift_s in ((0, 0.0), (1, 120e-9)):
        wave = measure.read_wrdata(tran_folder / f"segment{index}" / "tran_wave.txt")
        time_s, output, source = measure.drop_repeated_times(wave.scale, wave["v(RFOUT)"], wave["v(SRC50)"])
        centre_s, gain = measure.complex_gain(time_s, output, F0_HZ, source)
        keep = centre_s >= (40e-9 if index else 0.0)
        pieces.append((centre_s[keep] + shift_s, gain[keep]))
    centre_s = np.concatenate([piece[0] for piece in pieces])
    gain = np.concatenate([piece[1] for piece in pieces])
    reference = np.exp(-1j * np.angle(np.mean(gain[(centre_s > 30e-9) & (centre_s < 39e-9)])))
    figure, (level, phase) = plt.subplots(2, 1, figsize=(8, 4), dpi=100, sharex=True)
    level.plot(centre_s * 1e9, 20 * np.log10(np.abs(gain)))
    phase.plot(centre_s * 1e9, np.degrees(np.angle(gain * reference)))
    for index, mode in enumerate(MODES):
        level.text(index * 40 + 2, 12, f"mode {mode}", fontsize=7)
    for axes in (level, phase):
        axes.axvline(160, color="k", linestyle=":", linewidth=0.8)
    level.set(ylabel="RFOUT over EMF (dB)", title="mode switching, -40 dBm at 2.44 GHz (second segment from 160 ns)")
    phase.set(xlabel="time (ns)", ylabel="phase (degrees)")
    for axes in (level, phase):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "mode_switching.png")
    print(f"wrote {out / 'mode_switching.png'}")


def noise_plot(rf_folder, out):
    frequency_hz, nf_db = measure.read_noise_figure_db(rf_folder / "noise_nf.txt")
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=100)
    axes.plot(frequency_hz / 1e9, nf_db, marker="o", markersize=3)
    axes.axhline(5, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="max-mode NF, 290 K source", ylim=(0, 6))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "nf.png")
    print(f"wrote {out / 'nf.png'}")


def model_plot(model_folder, out):
    """Max-mode S21 of the compiled model and of the transistor macro at the same codes."""
    macro = measure.read_sparameters(model_folder / "macro_m0.txt")
    band = measure.read_wrdata(model_folder / "model_band.txt")
    model_s21 = 2 * band["v(out0)"]
    frequency_ghz = macro.f / 1e9
    figure, (gain, phase) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    gain.plot(frequency_ghz, measure.s21_db(macro), "o", markersize=4, label="transistors")
    gain.plot(band.scale / 1e9, 20 * np.log10(np.abs(model_s21)), label="model")
    phase.plot(frequency_ghz, np.degrees(np.angle(macro.s[:, 1, 0])), "o", markersize=4, label="transistors")
    phase.plot(band.scale / 1e9, np.degrees(np.angle(model_s21)), label="model")
    gain.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title="max mode, model and transistors")
    phase.set(xlabel="frequency (GHz)", ylabel="S21 phase (degrees)")
    for axes in (gain, phase):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_vs_transistors.png")
    print(f"wrote {out / 'model_vs_transistors.png'}")


def draws_plot(results, out):
    """Histogram of the phase spread over the model's mismatch draws, trimmed and untrimmed."""
    lines = Path(results).read_text().splitlines()[1:]
    rows = [line.split(",") for line in lines if line and not line.split(",")[-1]]
    trimmed = [float(row[5]) for row in rows]
    untrimmed = [float(row[6]) for row in rows]
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=100)
    low, high = min(trimmed + untrimmed), max(trimmed + untrimmed)
    bins = np.linspace(low - 0.05, high + 0.05, 40)
    axes.hist(untrimmed, bins=bins, histtype="step", linewidth=1.5, label="banks at code 4")
    axes.hist(trimmed, bins=bins, alpha=0.5, label="after trim")
    axes.set(xlabel="phase spread at 2.40, 2.45, 2.50 GHz (degrees)", ylabel="draws",
             title=f"model over {len(lines)} mismatch draws, tt (limit 20)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_draws.png")
    print(f"wrote {out / 'model_draws.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rf", type=Path, required=True, help="run folder of the rf bench at tt")
    parser.add_argument("--tran", type=Path, required=True, help="run folder of the tran bench at tt")
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model bench at tt")
    parser.add_argument("--draws", type=Path, required=True, help="results.csv of make model-mismatch")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    s_parameter_plots(arguments.rf, arguments.out)
    noise_plot(arguments.rf, arguments.out)
    transient_plot(arguments.tran, arguments.out)
    model_plot(arguments.model, arguments.out)
    draws_plot(arguments.draws, arguments.out)


if __name__ == "__main__":
    main()

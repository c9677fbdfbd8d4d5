#!/usr/bin/env python3
"""Arophase rf bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arophase import measure, trim  # noqa: E402
from arophase.bench import (BAND_GHZ, BAND_POINTS, BAND_SWEEP, BenchError, F0_HZ, PAD_F, TABLE_TEMP, TABLE_VDD, alter_pins,  # noqa: E402
                            clear, control, corner_from_environment, deck, fail, figure, measure_trim,
                            print_ground, run, sp_point, trimmed_codes)
from arophase.trim import TrimError  # noqa: E402

STABILITY_SWEEP = "dec 20 0.1g 10g"
REMEASURE_DB = 0.01
REMEASURE_DEG = 0.05
NOISE_GROUPS = 8


def mode_codes(trimmed, mode):
    codes = {"MODE": mode, "BIAS": trimmed["BIAS"]}
    codes.update({key: value for key, value in trimmed.items() if key.startswith("CAP")})
    return codes


def band_of(path):
    return measure.band(measure.read_sparameters(path), BAND_GHZ[0] * 1e9, BAND_GHZ[1] * 1e9)


def f0_index(frequency_hz):
    return int(np.argmin(np.abs(frequency_hz - F0_HZ)))


def at_f0(network):
    return network.s[f0_index(network.f), 1, 0]


def spread_over_band(networks):
    """Worst-frequency spread of angle(S21(mode) conj(S21(max mode)))."""
    reference = networks[0].s[:, 1, 0]
    relative = np.array([np.degrees(np.angle(networks[mode].s[:, 1, 0] * np.conj(reference)))
                         for mode in range(4)])
    return float(np.max(relative.max(axis=0) - relative.min(axis=0)))


def stability_name(mode, bias, cap):
    return f"verify_k_m{mode}_b{bias}_c{cap if cap is not None else 'x'}.txt"


def verify(corner, trimmed):
    """S-parameters at the corner's supply and temperature with the codes held."""
    folder = corner.folder
    clear(folder, "verify_*.txt")
    lines = []

    # band at trimmed codes and untrimmed
    for mode in range(4):
        lines += sp_point(mode_codes(trimmed, mode), corner.vdd, f"verify_trim_m{mode}.txt")
        untrimmed = {"MODE": mode, "BIAS": 4, "CAP1": 4, "CAP2": 4, "CAP3": 4}
        lines += sp_point(untrimmed, corner.vdd, f"verify_untrim_m{mode}.txt")

    # bank reach at every code
    for mode in (1, 2, 3):
        for cap in range(measure.BANK_CODES):
            codes = dict(mode_codes(trimmed, mode), **{f"CAP{mode}": cap})
            lines += sp_point(codes, corner.vdd, f"verify_reach_m{mode}_c{cap}.txt")

    # stability in every mode, at trimmed and end codes and BIAS
    stability_points = []
    for bias in sorted({trimmed["BIAS"], 0, 7}):
        for mode in range(4):
            caps = [None] if mode == 0 else sorted({trimmed[f"CAP{mode}"], 0, 7})
            for cap in caps:
                codes = dict(mode_codes(trimmed, mode), BIAS=bias)
                if cap is not None:
                    codes[f"CAP{mode}"] = cap
                name = stability_name(mode, bias, cap)
                lines += sp_point(codes, corner.vdd, name, STABILITY_SWEEP)
                stability_points.append(name)

    # one trimmed point again at 27 C and 1.8 V
    lines += [f"option temp={TABLE_TEMP:g}", f"alter VSUP dc={TABLE_VDD:g}", f"alter VREFSUP dc={TABLE_VDD:g}"]
    # Same pins as the table row (bank codes at 0), because the unused codes move max mode slightly
    lines += sp_point({"MODE": 0, "BIAS": trimmed["BIAS"]}, TABLE_VDD, "verify_remeasure.txt", "lin 3 2.4g 2.5g")

    run(corner, "verify", deck("rf verification", corner, "sp") + control(lines))
    return stability_points


def supply_name(mode):
    return f"noise_supply_m{mode}.txt"


def noise_and_supply(corner, trimmed):
    """Noise figure against a 290 K source in max mode, and each mode's supply-to-output gain."""
    folder = corner.folder
    clear(folder, "noise_*")
    lines = alter_pins(mode_codes(trimmed, 0), corner.vdd) + [
        "destroy all",
        f"noise v(RFOUT) VS {BAND_SWEEP} 1",
        "setplot noise1",
        "wrdata noise_nf.txt inoise_spectrum onoise_spectrum",
        "set filetype=ascii",
        "write noise_contributions.raw",
        "alter @VS[acmag]=0",
        "alter @VSUP[acmag]=1",
    ]

    # supply gain at 2.44 GHz in every mode, at its trimmed codes
    for mode in range(4):
        lines += alter_pins(mode_codes(trimmed, mode), corner.vdd) + [
            "destroy all",
            f"ac lin 1 {F0_HZ:g} {F0_HZ:g}",
            "let supply_out=v(RFOUT)",
            "let supply_pin=v(VDDA)",
            f"wrdata {supply_name(mode)} supply_out supply_pin",
        ]
    run(corner, "noise", deck("rf noise and supply", corner, "noise") + control(lines))


def noise_shares(raw):
    """F - 1 shares of the largest noise sources at 2.44 GHz, grouped by instance."""
    index = f0_index(raw.scale)
    source = raw["onoise_rs"][index] ** 2
    groups = {}
    for name, values in raw.vectors.items():
        group = measure.noise_group(name)
        if group is None or name == "onoise_rs":
            continue
        groups[group] = groups.get(group, 0.0) + values[index] ** 2 / source
    return sorted(groups.items(), key=lambda item: -item[1])


def source_temperature_k(raw):
    """Noise temperature of the 50 ohm source, from its own output noise and the gain to the output."""
    index = f0_index(raw.scale)
    gain_squared = (raw["onoise_spectrum"][index] / raw["inoise_spectrum"][index]) ** 2
    return float(raw["onoise_rs"][index] ** 2 / (gain_squared * 4 * measure.BOLTZMANN_J_PER_K * 50.0))


def main():
    corner = corner_from_environment()
    table_path, result = measure_trim(corner)
    trimmed = trimmed_codes(result)
    for key in ("BIAS", "CAP1", "CAP2", "CAP3"):
        figure(f"code_{key.lower()}", trimmed[key])
    figure("table_spread_deg", result.spread_deg)

    stability_points = verify(corner, trimmed)
    folder = corner.folder

    # max mode
    trimmed_bands = [band_of(folder / f"verify_trim_m{mode}.txt") for mode in range(4)]
    s21 = [measure.s21_db(network) for network in trimmed_bands]
    figure("s21_max_db", float(np.min(s21[0])))
    figure("s11_max_db", float(np.max(measure.s11_db(trimmed_bands[0]))))

    # gain steps and phase
    steps = np.array([s21[mode - 1] - s21[mode] for mode in (1, 2, 3)])
    for mode in (1, 2, 3):
        figure(f"step{mode}_min_db", float(np.min(steps[mode - 1])))
        figure(f"step{mode}_max_db", float(np.max(steps[mode - 1])))
    figure("step_min_db", float(np.min(steps)))
    figure("step_max_db", float(np.max(steps)))
    figure("phase_spread_deg", spread_over_band(trimmed_bands))
    untrimmed = [band_of(folder / f"verify_untrim_m{mode}.txt") for mode in range(4)]
    figure("phase_spread_untrimmed_deg", spread_over_band(untrimmed))

    # group delay at the trimmed codes
    if any(len(network.f) != BAND_POINTS for network in trimmed_bands):
        raise BenchError(f"group delay needs all {BAND_POINTS} points of the band in every mode")
    delays = {mode: measure.group_delay_ps(network.f, network.s[:, 1, 0])
              for mode, network in enumerate(trimmed_bands)}
    for mode, delay in delays.items():
        figure(f"group_delay_m{mode}_ps", delay)
        figure(f"path_m{mode}_mm", measure.path_length_mm(delay))
    delay_spread = measure.group_delay_spread_ps(delays)
    figure("group_delay_spread_ps", delay_spread)
    figure("path_spread_mm", measure.path_length_mm(delay_spread))

    # bank reach and steps at 2.44 GHz against max mode
    reference = at_f0(trimmed_bands[0])
    step_max = {}
    for mode in (1, 2, 3):
        phases = {cap: float(np.degrees(np.angle(at_f0(band_of(folder / f"verify_reach_m{mode}_c{cap}.txt"))
                                                 * np.conj(reference)))) for cap in range(measure.BANK_CODES)}
        for cap, phase in phases.items():
            figure(f"phase_m{mode}_code{cap}_deg", phase)
        figure(f"reach_m{mode}_up_deg", phases[0] - phases[4])
        figure(f"reach_m{mode}_down_deg", phases[4] - phases[7])
        steps = measure.bank_steps(phases)
        step_max[mode] = steps.step_max_deg
        figure(f"bank_step_m{mode}_max_deg", steps.step_max_deg)
        figure(f"bank_monotonic_m{mode}", int(steps.monotonic))
    figure("bank_step_max_deg", max(step_max.values()))

    # stability, and apart from it every mode at its trimmed codes alone
    k_min, delta_max, k_trimmed_min = np.inf, -np.inf, np.inf
    trimmed_points = {stability_name(mode, trimmed["BIAS"], None if mode == 0 else trimmed[f"CAP{mode}"])
                      for mode in range(4)}
    for name in stability_points:
        worst = measure.stability(measure.read_sparameters(folder / name))
        k_min, delta_max = min(k_min, worst.k_min), max(delta_max, worst.delta_max)
        if name in trimmed_points:
            k_trimmed_min = min(k_trimmed_min, worst.k_min)
    if not trimmed_points <= set(stability_points):
        raise BenchError("the stability sweep lacks a mode at its trimmed codes")
    figure("k_min", k_min)
    figure("delta_max", delta_max)
    figure("k_trimmed_min", k_trimmed_min)

    # the draw did not move between runs
    again = measure.read_sparameters(folder / "verify_remeasure.txt")
    s21_table = trim.read_table(table_path).max_mode[(result.bias, 1)]
    s21_again = again.s[1, 1, 0]
    error_db = abs(20 * np.log10(abs(s21_again) / abs(s21_table)))
    error_deg = abs(np.degrees(np.angle(s21_again * np.conj(s21_table))))
    figure("remeasure_error_db", error_db)
    if error_db > REMEASURE_DB or error_deg > REMEASURE_DEG:
        raise BenchError(f"max mode at 2.45 GHz moved by {error_db:.4f} dB and {error_deg:.3f} deg "
                         "between the table and the verification run, so the draw changed")

    # noise and supply rejection
    noise_and_supply(corner, trimmed)
    frequency_hz, nf_db = measure.read_noise_figure_db(folder / "noise_nf.txt")
    figure("nf_max_db", float(np.max(nf_db)))
    figure("nf_f0_db", float(np.interp(F0_HZ, frequency_hz, nf_db)))
    psrr = {}
    for mode, network in enumerate(trimmed_bands):
        supply = measure.read_wrdata(folder / supply_name(mode))
        s21_f0_db = 20 * np.log10(abs(at_f0(network)))
        psrr[mode] = float(measure.psrr_db(s21_f0_db, measure.pin_gain(supply["supply_out"], supply["supply_pin"])[0]))
        figure(f"psrr_m{mode}_db", psrr[mode])
        if mode == 0:
            figure("psrr_db", psrr[0])
            figure("psrr_source_db", float(measure.psrr_db(s21_f0_db, supply["supply_out"][0])))
    worst_db, worst_mode = measure.worst_mode_psrr(psrr)
    figure("psrr_worst_mode_db", worst_db)
    figure("psrr_worst_mode", worst_mode)
    contributions = measure.read_raw_ascii(folder / "noise_contributions.raw")
    figure("nf_source_temp_k", source_temperature_k(contributions))
    figure("pad_cap_pf", PAD_F * 1e12)
    print_ground(folder / "verify.sp")
    for group, share in noise_shares(contributions)[:NOISE_GROUPS]:
        figure(f"noise_{group}", share)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, measure.MeasureError) as error:
        fail(error)

#!/usr/bin/env python3
"""Arophase model bench."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arophase import fit, measure, model, trim  # noqa: E402
from arophase.bench import (BAND_POINTS, BAND_SWEEP, BenchError, F0_HZ, LG_H, LG_Q, PAD_F, PIN_OHM, ROOT, TABLE_TEMP, TABLE_VDD,  # noqa: E402
                            alter_pins, clear,
                            control, corner_from_environment, deck, deck_head, fail, figure, ground_lines, pin_names,
                            pin_source, print_ground, run, sp_point, supply_lines)

TRIM_SWEEP = "lin 3 2.4g 2.5g"
BLOCK_CAP_F = 100e-9
MODEL_DECK_TEMP_C = 27.0
COMPRESSION = ROOT / "model/compression.csv"
CTRL_PINS = ("MODE[1] MODE[0] CAP1[2] CAP1[1] CAP1[0] CAP2[2] CAP2[1] CAP2[0] CAP3[2] CAP3[1] CAP3[0] "
             "IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0] "
             "LOAD_ONB OUT_BYP OUT_PAD OUT_CX")
IN_PINS = "IN_BYP IN_PAD MAX_CAP EN1[2] EN1[1] EN1[0] EN2[2] EN2[1] EN2[0] EN3[2] EN3[1] EN3[0]"
AMP_LINE = ("XAMP GATE SRC D VDDA VDDF VSSC_DIE VSSO_DIE VSSF1_DIE VSSF2_DIE IREF BIAS[2] BIAS[1] BIAS[0] LOAD_ONB "
            "arophase_amp")


def board():
    return fit.Board(pad_f=PAD_F, lg_h=LG_H, lg_ohm=2 * math.pi * F0_HZ * LG_H / LG_Q)


def block_deck(title, corner, body, ctrl_supply=None):
    """Kit, cells and pins for a block run; ctrl_supply feeds lna_ctrl from a source, else from VDDF."""
    lines = deck_head(title, corner) + [f"* pins through {PIN_OHM} ohm"]
    for pin in pin_names():
        source = pin_source(pin)
        lines += [f"{source} P{source[1:]} 0 dc 0", f"R{source[1:]} P{source[1:]} {pin} {PIN_OHM}"]
    if ctrl_supply is not None:
        lines += ["", "* decoder supply at the amplifier's VDDF", f"VCTRL VDDF 0 dc {ctrl_supply:.6g}"]
    lines += ["", "XCTRL " + CTRL_PINS + " VDDF VSS_DIE lna_ctrl", ""] + ground_lines() + [""] + body
    return lines


def two_ports(first, second, first_dc=0.0, second_dc=0.0):
    """ngspice ports; a DC level holds a block's pin where the macro biases it."""
    return [f"VP1 {first} 0 dc {first_dc:.6g} ac 1 portnum 1 z0 50",
            f"VP2 {second} 0 dc {second_dc:.6g} ac 0 portnum 2 z0 50"]


def amp_run(corner, temp=None):
    """Core with load, bias and supply filter, GATE to D, at every BIAS with the load off and on."""
    body = supply_lines(corner) + [
        AMP_LINE,
        "* DC blocks in the port leads, 0.7 milliohm at 2.44 GHz",
        f"CBLOCK1 PG GATE {BLOCK_CAP_F:g}",
        f"CBLOCK2 PD D {BLOCK_CAP_F:g}",
    ] + two_ports("PG", "PD")
    lines = []
    for load, mode in (("off", 0), ("on", 2)):
        for bias in fit.CODES:
            state = f"b{bias}{load}"
            lines += alter_pins({"MODE": mode, "BIAS": bias}, corner.vdd) + [
                "destroy all",
                "op",
                "let vddf_now = v(VDDF)",
                "let idd_now = -i(VSUP)",
                "let gate_now = v(GATE)",
                "let d_now = v(D)",
                f"echo op {state} $&vddf_now $&idd_now $&gate_now $&d_now",
                "destroy all",
                f"sp {BAND_SWEEP}",
                f"wrdata amp_{state}.txt S_1_1 S_2_1 S_1_2 S_2_2",
            ]
    log = run(corner, "amp", block_deck("amp block run", corner, body) + control(lines, temp))
    operating = {}
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "op":
            operating[fields[1]] = tuple(float(field) for field in fields[2:])
    missing = [state for state in fit.EXPECTED_STATES["amp"] if state not in operating]
    if missing:
        raise BenchError(f"amp run printed no operating point for {', '.join(missing)}")
    networks = {state: measure.read_sparameters(corner.folder / f"amp_{state}.txt")
                for state in fit.EXPECTED_STATES["amp"]}
    return networks, operating


def input_run(corner, vddf, gate_v, temp=None):
    # LGA sits at the gate's DC level through Lg, and the MIMs on it are biased by it
    body = [f"XIN RFIN LGA {IN_PINS} VSS_DIE arophase_in"] + two_ports("RFIN", "LGA", second_dc=gate_v)
    lines = []
    for state in fit.EXPECTED_STATES["input"]:
        mode = int(state[1])
        codes = {"MODE": mode} if mode == 0 else {"MODE": mode, f"CAP{mode}": int(state[3])}
        lines += sp_point(codes, vddf, f"input_{state}.txt", BAND_SWEEP)
    run(corner, "input", block_deck("input block run", corner, body, ctrl_supply=vddf) + control(lines, temp))
    return {state: measure.read_sparameters(corner.folder / f"input_{state}.txt")
            for state in fit.EXPECTED_STATES["input"]}


def output_run(corner, vddf, d_v, temp=None):
    body = ["XOUT D RFOUT OUT_BYP OUT_PAD OUT_CX VSSO_DIE arophase_out"] + two_ports("D", "RFOUT", first_dc=d_v)
    lines = []
    for mode in fit.MODES:
        lines += sp_point({"MODE": mode}, vddf, f"output_m{mode}.txt", BAND_SWEEP)
    run(corner, "output", block_deck("output block run", corner, body, ctrl_supply=vddf) + control(lines, temp))
    return {f"m{mode}": measure.read_sparameters(corner.folder / f"output_m{mode}.txt") for mode in fit.MODES}


def source_network(impedance, temp_c):
    """The input side's impedance at f0 as a 290 K resistor and a lossless reactance."""
    reactance = impedance.imag
    lines = ["VS SRC50 0 dc 0 ac 1",
             f"RS SRC50 ZS1 {impedance.real:.6g} dtemp={16.85 - temp_c:g}"]
    if reactance >= 0:
        lines.append(f"LZS ZS1 ZS2 {reactance / (2 * math.pi * F0_HZ):.6g}")
    else:
        lines.append(f"CZS ZS1 ZS2 {-1 / (2 * math.pi * F0_HZ * reactance):.6g}")
    lines.append(f"CBLOCK ZS2 GATE {BLOCK_CAP_F:g}")
    return lines


def noise_run(corner, blocks, mode, codes):
    """Amplifier and output block in one mode, driven from the input side's impedance."""
    cap = None if mode == 0 else codes[f"CAP{mode}"]
    impedance = fit.source_impedance(blocks, board(), mode, cap)
    body = supply_lines(corner) + [
        AMP_LINE,
        "XOUT D RFOUT OUT_BYP OUT_PAD OUT_CX VSSO_DIE arophase_out",
        f"CPRFOUT RFOUT 0 {PAD_F:g}",
        "RL RFOUT 0 50 noisy=0",
    ] + source_network(impedance, corner.temp)
    name = f"noise_m{mode}"
    lines = alter_pins(dict(codes, MODE=mode), corner.vdd) + [
        "op",
        "let idd_now = -i(VSUP)",
        "echo op idd $&idd_now",
        "destroy all",
        "noise v(RFOUT) VS lin 1 2.44g 2.44g",
        "setplot noise1",
        f"wrdata {name}_density.txt inoise_spectrum",
        "destroy all",
        "alter @VS[acmag]=0",
        "alter @VSUP[acmag]=1",
        "ac lin 1 2.44g 2.44g",
        "let supply_out = v(RFOUT)",
        "let supply_pin = v(VDDA)",
        "let supply_current = (v(SUP1) - v(VDDA)) / 0.5",
        f"wrdata {name}_supply.txt supply_out supply_pin supply_current",
    ]
    log = run(corner, name, block_deck(f"noise and supply run, mode {mode}", corner, body) + control(lines))
    idd = [float(line.split()[2]) for line in log.read_text().splitlines() if line.startswith("op idd ")]
    if len(idd) != 1:
        raise BenchError(f"{name}: no idle current in the log")
    density = measure.read_wrdata(corner.folder / f"{name}_density.txt")["inoise_spectrum"]
    supply = measure.read_wrdata(corner.folder / f"{name}_supply.txt")
    out, pin, current = (complex(supply[key][0]) for key in ("supply_out", "supply_pin", "supply_current"))
    return {
        f"amp_noise_factor_m{mode}": float(measure.noise_factor(density, impedance.real)[0]),
        f"supply_gain_m{mode}_re": (out / pin).real,
        f"supply_gain_m{mode}_im": (out / pin).imag,
        f"cap_m{mode}": float(cap if cap is not None else 0),
        "_idd": idd[0], "_yvdd": current / pin,
    }


def model_table(folder, model_fit):
    """Tester table of the compiled model at the trim frequencies, and its trim."""
    states = [(0, (0, 0, 0), bias) for bias in fit.CODES]
    rows = []
    _, s21 = model.s21_of_states(folder, "model_max", model_fit.spice(), states, TRIM_SWEEP)
    for (mode, _, bias), values in zip(states, s21):
        rows += [(0, bias, None, f, 20 * np.log10(abs(v)), np.degrees(np.angle(v)))
                 for f, v in zip(trim.FREQS_GHZ, values)]
    trim.write_table(folder / "model_table.csv", rows)
    bias = trim.choose_bias(trim.read_table(folder / "model_table.csv", attenuated=False))

    states = [(mode, tuple(cap if bank == mode else 0 for bank in (1, 2, 3)), bias)
              for mode in fit.BANK_MODES for cap in fit.CODES]
    _, s21 = model.s21_of_states(folder, "model_banks", model_fit.spice(), states, TRIM_SWEEP)
    for (mode, caps, _), values in zip(states, s21):
        rows += [(mode, bias, caps[mode - 1], f, 20 * np.log10(abs(v)), np.degrees(np.angle(v)))
                 for f, v in zip(trim.FREQS_GHZ, values)]
    trim.write_table(folder / "model_table.csv", rows)
    return trim.trim(trim.read_table(folder / "model_table.csv"))


def model_figures(folder, model_fit, codes):
    """Band, group delay, noise and supply rejection of the compiled model at the trimmed codes."""
    caps = (codes["CAP1"], codes["CAP2"], codes["CAP3"])
    states = [(mode, caps, codes["BIAS"]) for mode in fit.MODES]
    frequency, s21 = model.s21_of_states(folder, "model_band", model_fit.spice(), states, BAND_SWEEP)
    index = int(np.argmin(np.abs(frequency - F0_HZ)))
    delays = group_delays("model", {mode: (frequency, values) for mode, values in zip(fit.MODES, s21)})

    # noise against a 290 K source in max mode, and supply rejection in every
    # mode, from one copy of the model a mode, each with its own feed and ports
    lines = ["* model noise and supply", ".control", f"pre_osdi {model.osdi_path()}", ".endc",
             model_fit.spice().rstrip()]
    for mode in fit.MODES:
        lines += [f"VSUP{mode} SUP{mode} 0 dc 1.8 ac 0", f"LSUP{mode} SUP{mode} FEED{mode} 1n",
                  f"RSUP{mode} FEED{mode} VDDA{mode} 0.5",
                  f"VS{mode} SRC{mode} 0 dc 0 ac {1 if mode == 0 else 0}",
                  f"RS{mode} SRC{mode} IN{mode} 50 dtemp={16.85 - MODEL_DECK_TEMP_C:g}",
                  f"NDUT{mode} IN{mode} OUT{mode} VDDA{mode} 0 {model.MODEL_NAME} mode={mode} cap1={caps[0]} "
                  f"cap2={caps[1]} cap3={caps[2]} bias={codes['BIAS']}",
                  f"RL{mode} OUT{mode} 0 50 noisy=0"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "noise v(OUT0) VS0 lin 1 2.44g 2.44g", "setplot noise1", "wrdata model_noise.txt inoise_spectrum",
              "destroy all", "alter @VS0[acmag]=0"]
    lines += [f"alter @VSUP{mode}[acmag]=1" for mode in fit.MODES]
    lines += ["ac lin 1 2.44g 2.44g"]
    for mode in fit.MODES:
        lines += [f"let supply_out{mode} = v(OUT{mode})", f"let supply_pin{mode} = v(VDDA{mode})"]
    lines += ["wrdata model_supply.txt " + " ".join(f"supply_out{mode} supply_pin{mode}" for mode in fit.MODES),
              ".endc", ".end"]
    model.run_deck(folder, "model_noise", lines)
    density = measure.read_wrdata(folder / "model_noise.txt")["inoise_spectrum"]
    supply = measure.read_wrdata(folder / "model_supply.txt")

    s21_db = [20 * np.log10(np.abs(values)) for values in s21]
    relative = np.array([np.degrees(np.angle(values * np.conj(s21[0]))) for values in s21])
    psrr = {mode: float(measure.psrr_db(s21_db[mode][index],
                                        measure.pin_gain(supply[f"supply_out{mode}"], supply[f"supply_pin{mode}"])[0]))
            for mode in fit.MODES}
    return {
        "s21_f0": s21[0][index],
        "s21_max_db": float(np.min(s21_db[0])),
        "s11_db": float(20 * np.log10(abs(model_fit.s11(0, F0_HZ)))),
        "steps_db": [float(s21_db[mode - 1][index] - s21_db[mode][index]) for mode in (1, 2, 3)],
        "phase_spread_deg": float(np.max(relative.max(axis=0) - relative.min(axis=0))),
        "nf_db": float(measure.noise_figure_db(density)[0]),
        "psrr_db": psrr,
        "group_delays_ps": delays,
    }


def group_delays(name, bands):
    """Group delay of each mode's band, given as {mode: (frequency, S21)}."""
    missing = [str(mode) for mode in fit.MODES if mode not in bands]
    if missing:
        raise BenchError(f"{name} has no band in mode {', '.join(missing)}")
    short = [str(mode) for mode in fit.MODES if len(bands[mode][0]) != BAND_POINTS]
    if short:
        raise BenchError(f"{name} group delay needs all {BAND_POINTS} points of the band, "
                         f"mode {', '.join(short)} has fewer")
    return {mode: measure.group_delay_ps(*bands[mode]) for mode in fit.MODES}


def macro_bands(corner, codes):
    """S21 of the whole transistor macro in every mode at the trimmed codes, from one run."""
    clear(corner.folder, "macro_*.txt")
    lines = []
    for mode in fit.MODES:
        lines += sp_point(dict(codes, MODE=mode), corner.vdd, f"macro_m{mode}.txt", BAND_SWEEP)
    run(corner, "macro", deck("macro in every mode", corner, "sp") + control(lines))
    networks = {mode: measure.read_sparameters(corner.folder / f"macro_m{mode}.txt") for mode in fit.MODES}
    return {mode: (network.f, network.s[:, 1, 0]) for mode, network in networks.items()}


def block_runs(corner, temp=None):
    """Input, amplifier and output block runs, read back from their files."""
    amp, operating = amp_run(corner, temp)
    vddf, _, gate_v, d_v = operating["b4off"]
    print(f"model: at BIAS 4 in max mode VDDF {vddf:.4f} V feeds the decoder of the input and output runs, "
          f"and GATE {gate_v:.4f} V and D {d_v:.4f} V bias their ports", flush=True)
    blocks = {"input": input_run(corner, vddf, gate_v, temp), "amp": amp,
              "output": output_run(corner, vddf, d_v, temp)}
    fit.write_blocks(corner.folder / "blocks.csv", blocks)
    return fit.read_blocks(corner.folder / "blocks.csv")


def main():
    corner = corner_from_environment()
    folder = corner.folder
    model.osdi_path()
    clear(folder, "*.txt")

    # trim the model as a part is trimmed, on a fit from block runs at 27 C and 1.8 V
    table_corner = dataclasses.replace(corner, folder=folder / "table", vdd=TABLE_VDD, temp=TABLE_TEMP)
    table_corner.folder.mkdir(exist_ok=True)
    clear(table_corner.folder, "*.txt")
    table_fit = fit.fit_sparameters(block_runs(table_corner, TABLE_TEMP), board())
    table_fit.write(table_corner.folder)
    result = model_table(table_corner.folder, table_fit)
    codes = {"BIAS": result.bias, "CAP1": result.cap1, "CAP2": result.cap2, "CAP3": result.cap3}
    print(f"model: trimmed at 27 C and 1.8 V to BIAS {result.bias} CAP1 {result.cap1} CAP2 {result.cap2} "
          f"CAP3 {result.cap3}", flush=True)

    # fit S21 at the corner with the banks at the trimmed BIAS, then noise and supply at the trimmed codes
    blocks = block_runs(corner)
    model_fit = fit.fit_sparameters(blocks, board(), bias_fit=result.bias)
    model_fit.write(folder)
    scalars = {}
    for mode in fit.MODES:
        values = noise_run(corner, blocks, mode, codes)
        if mode == 0:
            scalars.update(idd_a=values["_idd"], yvdd_re=values["_yvdd"].real, yvdd_im=values["_yvdd"].imag)
        scalars.update({key: value for key, value in values.items() if not key.startswith("_")})
    fit.write_scalars(folder / "scalars.csv", scalars)
    fit.fit_noise_supply(model_fit, blocks, board(), fit.read_scalars(folder / "scalars.csv", fit.scalar_names()),
                         corner.temp)
    fit.fit_compression(model_fit, fit.read_compression(COMPRESSION))
    model_fit.write(folder)
    residuals = fit.fit_residuals(model_fit, blocks, board())

    # compiled model against the transistor macro
    figures = model_figures(folder, model_fit, codes)
    bands = macro_bands(corner, codes)
    macro_frequency, macro_s21 = bands[0]
    macro = macro_s21[int(np.argmin(np.abs(macro_frequency - F0_HZ)))]
    macro_delays = group_delays("macro", bands)
    error_db = abs(20 * math.log10(abs(figures["s21_f0"]) / abs(macro)))
    error_deg = abs(math.degrees(np.angle(figures["s21_f0"] * np.conj(macro))))

    figure("s21_error_db", error_db)
    figure("s21_error_deg", error_deg)
    figure("macro_s21_f0_db", 20 * math.log10(abs(macro)))
    figure("s21_f0_db", 20 * math.log10(abs(figures["s21_f0"])))
    figure("s21_max_db", figures["s21_max_db"])
    figure("s11_f0_db", figures["s11_db"])
    for mode, step in zip((1, 2, 3), figures["steps_db"]):
        figure(f"step{mode}_db", step)
    figure("step_min_db", min(figures["steps_db"]))
    figure("step_max_db", max(figures["steps_db"]))
    figure("phase_spread_deg", figures["phase_spread_deg"])
    model_delays = figures["group_delays_ps"]
    for mode in fit.MODES:
        figure(f"model_group_delay_m{mode}_ps", model_delays[mode])
        figure(f"macro_group_delay_m{mode}_ps", macro_delays[mode])
    figure("group_delay_error_ps", measure.group_delay_error_ps(model_delays, macro_delays))
    figure("model_group_delay_spread_ps", measure.group_delay_spread_ps(model_delays))
    figure("macro_group_delay_spread_ps", measure.group_delay_spread_ps(macro_delays))
    figure("table_spread_deg", result.spread_deg)
    figure("nf_db", figures["nf_db"])
    figure("psrr_db", figures["psrr_db"][0])
    for mode, value in figures["psrr_db"].items():
        figure(f"psrr_m{mode}_db", value)
    figure("psrr_worst_mode_db", measure.worst_mode_psrr(figures["psrr_db"])[0])
    print_ground(folder / "macro.sp")
    for key in ("BIAS", "CAP1", "CAP2", "CAP3"):
        figure(f"code_{key.lower()}", codes[key])
    figure("bias_fit", model_fit.values["bias_fit"])
    for name, value in residuals.items():
        figure(f"fit_{name}", value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, model.ModelRunError, measure.MeasureError, trim.TrimError, OSError) as error:
        fail(error)

#!/usr/bin/env python3
"""Arophase mode-switching transient."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arophase import measure  # noqa: E402
from arophase.bench import (BenchError, F0_HZ, alter_pins, clear, control, corner_from_environment,  # noqa: E402
                            deck, fail, figure, measure_trim, pin_source, print_ground, run, trimmed_codes)
from arophase.trim import TrimError  # noqa: E402

MODES = (0, 1, 2, 3, 0, 3, 0)
DWELL_S = 40e-9
EDGE_S = 0.5e-9
STEP_S = 8e-12
BIAS7_S = 20e-9
MODE2_CURRENT_MA = 0.5


def mode_pwl(pin, bit, high_v):
    """PWL source for one MODE pin over the whole sequence, with 0.5 ns edges."""
    points = [(0.0, high_v if (MODES[0] >> bit) & 1 else 0.0)]
    for index in range(1, len(MODES)):
        before = high_v if (MODES[index - 1] >> bit) & 1 else 0.0
        after = high_v if (MODES[index] >> bit) & 1 else 0.0
        edge = index * DWELL_S
        points += [(edge, before), (edge + EDGE_S, after)]
    text = " ".join(f"{time:.4g} {level:g}" for time, level in points)
    source = pin_source(pin)
    return f"{source} P{source[1:]} 0 pwl({text})"


def transient(corner, trimmed):
    folder = corner.folder
    clear(folder, "tran_*.txt")
    stop_s = len(MODES) * DWELL_S
    pins = {f"MODE[{bit}]": mode_pwl(f"MODE[{bit}]", bit, corner.vdd) for bit in (0, 1)}
    lines = [line for line in alter_pins(trimmed, corner.vdd) if "MODE" not in line]
    # Gear integration, because trapezoidal steps stalled on a switch gate at a mode edge
    lines += [
        "option method=gear",
        "save v(RFOUT) v(SRC50) i(VSUP) v(xdut.d) v(GATE) v(MODE[0]) v(MODE[1])",
        f"tran {STEP_S:g} {stop_s:g} 0 {STEP_S:g}",
        "let idd=-i(VSUP)",
        "let vd=v(xdut.d)",
        "let vgate=v(GATE)",
        "wrdata tran_wave.txt v(RFOUT) v(SRC50) idd vd vgate",
        "destroy all",
    ]

    # BIAS forced to its top code, in the first dwell, which is max mode
    bias7 = dict(trimmed, BIAS=7)
    lines += [line for line in alter_pins(bias7, corner.vdd) if "MODE" not in line]
    lines += [
        f"tran {STEP_S * 4:g} {BIAS7_S:g} 0 {STEP_S * 4:g}",
        "let idd=-i(VSUP)",
        "wrdata tran_bias7.txt idd",
    ]
    run(corner, "tran", deck("mode-switching transient", corner, "tran", pins=pins) + control(lines),
        timeout_s=3000)


def main():
    corner = corner_from_environment()
    _, result = measure_trim(corner)
    trimmed = trimmed_codes(result)
    for key in ("BIAS", "CAP1", "CAP2", "CAP3"):
        figure(f"code_{key.lower()}", trimmed[key])

    transient(corner, trimmed)
    print_ground(corner.folder / "tran.sp")
    report(corner.folder)


def report(folder):
    """Figures of a finished transient."""
    wave = measure.read_wrdata(folder / "tran_wave.txt")
    names = ("v(RFOUT)", "v(SRC50)", "idd", "vd", "vgate")
    time_s, *vectors = measure.drop_repeated_times(wave.scale, *(wave[name] for name in names))
    wave = dict(zip(names, vectors))
    starts_s = [index * DWELL_S for index in range(len(MODES))]

    # settling, steps and phase from the demodulated gain
    centre_s, gain = measure.complex_gain(time_s, wave["v(RFOUT)"], F0_HZ, wave["v(SRC50)"])
    switching = measure.mode_switching(centre_s, gain, starts_s, MODES, DWELL_S, F0_HZ)
    figure("idd_max_ma", 1e3 * measure.mean_current_a(time_s, wave["idd"], 0.0, DWELL_S))
    figure("settle_ns", switching.settle_max_ns)
    for index, edge in enumerate(switching.edges, start=1):
        figure(f"settle_edge{index}_{MODES[index - 1]}to{MODES[index]}_ns", edge.settle_ns)
        if not edge.settled:
            print(f"edge {index} ({MODES[index - 1]} to {MODES[index]}) had not settled when its dwell ended",
                  flush=True)
    figure("step_error_db", switching.step_error_db)
    figure("phase_spread_deg", switching.phase_spread_deg)
    for mode in range(4):
        figure(f"gain_mode{mode}_db", 20 * np.log10(abs(switching.gains[mode])))

    # supply current of each mode, over the last 20 ns of its first dwell
    currents = {}
    for start_s, mode in zip(starts_s, MODES):
        if mode not in currents:
            currents[mode] = 1e3 * measure.mean_current_a(time_s, wave["idd"], start_s + DWELL_S / 2,
                                                          start_s + DWELL_S)
            figure(f"idd_mode{mode}_ma", currents[mode])
    if abs(currents[2] - currents[0]) > MODE2_CURRENT_MA:
        print(f"mode 2 draws {currents[2] - currents[0]:+.2f} mA against max mode, so the load bank draws DC",
              flush=True)

    # drain peak on the 3 to 0 edge and gate excursions after each edge
    edge30_s = starts_s[4]
    window = (time_s >= edge30_s) & (time_s <= edge30_s + DWELL_S)
    figure("vd_peak_3to0_v", float(np.max(wave["vd"][window])))
    gate_centre_s, gate_level = measure.cycle_mean(time_s, wave["vgate"], F0_HZ)
    worst = 0.0
    for index, start_s in enumerate(starts_s[1:], start=1):
        settled = (gate_centre_s > start_s + DWELL_S - 10e-9) & (gate_centre_s < start_s + DWELL_S - 1e-9)
        after = (gate_centre_s > start_s) & (gate_centre_s < start_s + DWELL_S - 1e-9)
        excursion = float(np.max(np.abs(gate_level[after] - np.mean(gate_level[settled]))))
        figure(f"gate_excursion_edge{index}_mv", 1e3 * excursion)
        worst = max(worst, excursion)
    figure("gate_excursion_mv", 1e3 * worst)

    bias7 = measure.read_wrdata(folder / "tran_bias7.txt")
    bias7_time_s, bias7_idd = measure.drop_repeated_times(bias7.scale, bias7["idd"])
    figure("idd_bias7_ma", 1e3 * measure.mean_current_a(bias7_time_s, bias7_idd, BIAS7_S / 2, BIAS7_S))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, measure.MeasureError) as error:
        fail(error)

#!/usr/bin/env python3
"""Arophase mode-switching transient."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arophase import measure  # noqa: E402
from arophase.bench import (BenchError, F0_HZ, alter_pins, clear, control, corner_from_environment,  # noqa: E402
                            deck, fail, figure, measure_trim, pin_source, print_ground, run_in, trimmed_codes)
from arophase.trim import TrimError  # noqa: E402

MODES = (0, 1, 2, 3, 0, 3, 0)
DWELL_S = 40e-9
EDGE_S = 0.5e-9
STEP_S = 8e-12
BIAS7_S = 20e-9
MODE2_CURRENT_MA = 0.5

# The sequence runs as two transients at once, each on one core: the first
# steps up through every mode, the second starts in mode 3 and takes the
# 3 to 0 and 0 to 3 edges. Both start from the operating point, and the mode
# that they share must agree within these.
SEGMENTS = ((0, 1, 2, 3), (3, 0, 3, 0))
SPLIT_DB = 0.05
SPLIT_DEG = 0.3


def mode_pwl(pin, bit, high_v, modes=MODES):
    """PWL source for one MODE pin over a sequence, with 0.5 ns edges."""
    points = [(0.0, high_v if (modes[0] >> bit) & 1 else 0.0)]
    for index in range(1, len(modes)):
        before = high_v if (modes[index - 1] >> bit) & 1 else 0.0
        after = high_v if (modes[index] >> bit) & 1 else 0.0
        edge = index * DWELL_S
        points += [(edge, before), (edge + EDGE_S, after)]
    text = " ".join(f"{time:.4g} {level:g}" for time, level in points)
    source = pin_source(pin)
    return f"{source} P{source[1:]} 0 pwl({text})"


def segment_deck(corner, trimmed, modes, bias7):
    """Deck of one segment: the tone, the mode pins' edges and, in one of them, BIAS 7."""
    stop_s = len(modes) * DWELL_S
    pins = {f"MODE[{bit}]": mode_pwl(f"MODE[{bit}]", bit, corner.vdd, modes) for bit in (0, 1)}
    lines = [line for line in alter_pins(trimmed, corner.vdd) if "MODE" not in line]
    # Trapezoidal at 8 ps matches a run at 4 ps (gain within 0.01 dB, phase
    # against max mode within 0.3 deg), where gear at 8 ps read 4 deg low
    lines += [
        "option method=trap",
        "save v(RFOUT) v(SRC50) i(VSUP) v(xdut.d) v(GATE)",
        f"tran {STEP_S:g} {stop_s:g} 0 {STEP_S:g}",
        "rusage time",
        "let idd=-i(VSUP)",
        "let vd=v(xdut.d)",
        "let vgate=v(GATE)",
        "wrdata tran_wave.txt v(RFOUT) v(SRC50) idd vd vgate",
        "destroy all",
    ]
    if bias7:
        # BIAS forced to its top code, in max mode
        lines += [line for line in alter_pins(dict(trimmed, BIAS=7), corner.vdd) if "MODE" not in line]
        lines += [
            f"tran {STEP_S * 4:g} {BIAS7_S:g} 0 {STEP_S * 4:g}",
            "let idd=-i(VSUP)",
            "wrdata tran_bias7.txt idd",
        ]
    title = "mode-switching transient, modes " + " ".join(map(str, modes))
    return deck(title, corner, "tran", pins=pins) + control(lines)


def segment_folder(folder, index):
    return Path(folder) / f"segment{index}"


def transient(corner, trimmed):
    """Both segments at once, each in its own folder."""
    jobs = []
    for index, modes in enumerate(SEGMENTS):
        folder = segment_folder(corner.folder, index)
        folder.mkdir(exist_ok=True)
        clear(folder, "tran_*.txt")
        jobs.append((folder, segment_deck(corner, trimmed, modes, bias7=index == 0)))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = [pool.submit(run_in, folder, "tran", lines, 3000) for folder, lines in jobs]
        for job in runs:
            job.result()


def main():
    corner = corner_from_environment()
    _, result = measure_trim(corner)
    trimmed = trimmed_codes(result)
    for key in ("BIAS", "CAP1", "CAP2", "CAP3"):
        figure(f"code_{key.lower()}", trimmed[key])

    transient(corner, trimmed)
    print_ground(segment_folder(corner.folder, 0) / "tran.sp")
    report(corner.folder)


def read_segment(folder):
    wave = measure.read_wrdata(Path(folder) / "tran_wave.txt")
    names = ("v(RFOUT)", "v(SRC50)", "idd", "vd", "vgate")
    time_s, *vectors = measure.drop_repeated_times(wave.scale, *(wave[name] for name in names))
    return time_s, dict(zip(names, vectors))


def report(folder):
    """Figures of the finished segments, numbered as edges of the whole sequence."""
    edge_index = 0
    settles, excursions, currents, shared = [], [], {}, {}
    vd_peak_v = None
    for index, modes in enumerate(SEGMENTS):
        time_s, wave = read_segment(segment_folder(folder, index))
        starts_s = [dwell * DWELL_S for dwell in range(len(modes))]

        # settling and gain of each dwell from the demodulated gain
        centre_s, gain = measure.complex_gain(time_s, wave["v(RFOUT)"], F0_HZ, wave["v(SRC50)"])
        gains, edges = measure.dwell_gains(centre_s, gain, starts_s, modes, DWELL_S, F0_HZ)
        for edge, before, after in zip(edges, modes, modes[1:]):
            edge_index += 1
            figure(f"settle_edge{edge_index}_{before}to{after}_ns", edge.settle_ns)
            settles.append(edge.settle_ns)
            if not edge.settled:
                print(f"edge {edge_index} ({before} to {after}) had not settled when its dwell ended", flush=True)
        for mode, value in gains.items():
            shared.setdefault(mode, []).append(value)

        # supply current of each mode, over the last 20 ns of its first dwell
        if index == 0:
            switching_gains = gains
            figure("idd_max_ma", 1e3 * measure.mean_current_a(time_s, wave["idd"], 0.0, DWELL_S))
            for start_s, mode in zip(starts_s, modes):
                if mode not in currents:
                    currents[mode] = 1e3 * measure.mean_current_a(time_s, wave["idd"], start_s + DWELL_S / 2,
                                                                  start_s + DWELL_S)
                    figure(f"idd_mode{mode}_ma", currents[mode])

        # drain peak on the first 3 to 0 edge
        for start_s, before, after in zip(starts_s[1:], modes, modes[1:]):
            if (before, after) == (3, 0) and vd_peak_v is None:
                window = (time_s >= start_s) & (time_s <= start_s + DWELL_S)
                vd_peak_v = float(np.max(wave["vd"][window]))

        # gate excursions after each edge
        gate_centre_s, gate_level = measure.cycle_mean(time_s, wave["vgate"], F0_HZ)
        first_edge = edge_index - len(modes) + 2
        for offset, start_s in enumerate(starts_s[1:]):
            settled = (gate_centre_s > start_s + DWELL_S - 10e-9) & (gate_centre_s < start_s + DWELL_S - 1e-9)
            after = (gate_centre_s > start_s) & (gate_centre_s < start_s + DWELL_S - 1e-9)
            excursion = float(np.max(np.abs(gate_level[after] - np.mean(gate_level[settled]))))
            figure(f"gate_excursion_edge{first_edge + offset}_mv", 1e3 * excursion)
            excursions.append(excursion)

    figure("settle_ns", max(settles))
    figure("step_error_db", measure.step_error_db(switching_gains))
    figure("phase_spread_deg", measure.phase_spread_deg(switching_gains))
    for mode in range(4):
        figure(f"gain_mode{mode}_db", 20 * np.log10(abs(switching_gains[mode])))
    if abs(currents[2] - currents[0]) > MODE2_CURRENT_MA:
        print(f"mode 2 draws {currents[2] - currents[0]:+.2f} mA against max mode, so the load bank draws DC",
              flush=True)
    if vd_peak_v is None:
        raise BenchError("no segment has a 3 to 0 edge")
    figure("vd_peak_3to0_v", vd_peak_v)
    figure("gate_excursion_mv", 1e3 * max(excursions))

    # the segments agree on the modes that both settle in
    split_db, split_deg = split_mismatch(shared)
    figure("split_mismatch_db", split_db)
    figure("split_mismatch_deg", split_deg)
    if split_db > SPLIT_DB or split_deg > SPLIT_DEG:
        raise BenchError(f"the two segments disagree by {split_db:.3f} dB and {split_deg:.2f} deg on a shared mode")

    bias7 = measure.read_wrdata(segment_folder(folder, 0) / "tran_bias7.txt")
    bias7_time_s, bias7_idd = measure.drop_repeated_times(bias7.scale, bias7["idd"])
    figure("idd_bias7_ma", 1e3 * measure.mean_current_a(bias7_time_s, bias7_idd, BIAS7_S / 2, BIAS7_S))


def split_mismatch(shared):
    """Largest gain and phase difference between segments on a mode that both settle in."""
    worst_db, worst_deg, compared = 0.0, 0.0, 0
    for mode, values in shared.items():
        if len(values) < 2:
            continue
        compared += 1
        for other in values[1:]:
            worst_db = max(worst_db, abs(20 * np.log10(abs(other) / abs(values[0]))))
            worst_deg = max(worst_deg, abs(np.degrees(np.angle(other * np.conj(values[0])))))
    if not compared:
        raise BenchError("the segments share no mode, so their agreement cannot be checked")
    return worst_db, worst_deg


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, measure.MeasureError) as error:
        fail(error)

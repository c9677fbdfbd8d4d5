"""Arophase model runs in ngspice."""

from pathlib import Path

import numpy as np

from arophase import bench, measure

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/arophase.osdi"
MODEL_NAME = "arophase_fit"


class ModelRunError(Exception):
    pass


def osdi_path():
    if not OSDI.is_file():
        raise ModelRunError(f"{OSDI} is missing; run make model")
    return OSDI


def _instance(name, model, state):
    mode, caps, bias = state
    return (f"N{name} IN{name} OUT{name} VDDA 0 {model} mode={mode} cap1={caps[0]} cap2={caps[1]} "
            f"cap3={caps[2]} bias={bias}")


def run_deck(folder, name, lines, timeout_s=600):
    """Run an ngspice deck of the compiled model and fail on any error."""
    try:
        return bench.run_in(folder, name, lines, timeout_s)
    except bench.BenchError as error:
        raise ModelRunError(str(error)) from None


def s21_of_states(folder, name, model_cards, states, sweep, osdi=None):
    """S21 of the model in each state (mode, (cap1, cap2, cap3), bias), from one ac run."""
    return s21_of_instances(folder, name, model_cards, [(MODEL_NAME, state) for state in states], sweep, osdi)


def s21_of_instances(folder, name, model_cards, instances, sweep, osdi=None):
    """S21 of each (model name, state) instance, from one ac run.

    Each instance has its own 50 ohm source and load, so S21 is twice the
    output voltage for a 1 V source.
    """
    lines = [f"* {name}", ".control", f"pre_osdi {osdi or osdi_path()}", ".endc", model_cards.rstrip(),
             "VDD VDDA 0 dc 1.8"]
    for index, (model_name, state) in enumerate(instances):
        lines += [f"VS{index} S{index} 0 dc 0 ac 1", f"RS{index} S{index} IN{index} 50",
                  _instance(index, model_name, state), f"RL{index} OUT{index} 0 50"]
    vectors = " ".join(f"v(OUT{index})" for index in range(len(instances)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac {sweep}", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    run_deck(folder, name, lines)
    waveforms = measure.read_wrdata(Path(folder) / f"{name}.txt")
    return waveforms.scale, [2 * np.asarray(waveforms[f"v(OUT{index})"]) for index in range(len(instances))]

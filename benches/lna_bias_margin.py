#!/usr/bin/env python3
"""lna_bias saturation margins"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lna_bias_ratio import subckt_lines  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))

# Instances of the two blocks in benches/lna_bias.sp
BLOCKS = {"lna_bias": "xbias", "lna_core": "xcore"}
CODES = (0, 7)

# Schematic names of the devices, by drain, gate and source (drain and source
# in either order), for the printout only
ROLES = {
    ("iref", "iref", "vss"): "MA",
    ("pd", "iref", "vss"): "MB",
    ("t0", "iref", "vss"): "MT0",
    ("t1", "iref", "vss"): "MT1",
    ("t2", "iref", "vss"): "MT2",
    ("pc", "iref", "vss"): "MBC",
    ("pd", "pd", "vddf"): "MP",
    ("vgr", "pd", "vddf"): "MQ",
    ("pc", "pc", "vddf"): "MPC",
    ("vcr", "pc", "vddf"): "MQC",
    ("vcr", "vcr", "vcm"): "MC1",
    ("vgr", "vcr", "vrd"): "MR2",
    ("vrd", "vgr", "vss"): "MR",
    ("m1d", "gate", "src"): "M1",
}


class MarginError(Exception):
    pass


def subckt_devices(text, name):
    """MOS lines of one subcircuit as (name, drain, gate, source, model), nets in lower case."""
    lines = subckt_lines(text, name)
    if not lines:
        raise MarginError(f"no subcircuit {name} with devices in the netlist")

    devices = []
    for line in lines:
        words = line.lower().split()
        models = [word for word in words[1:] if word.startswith("sky130_fd_pr__") and "fet" in word]
        if words[0].startswith("x") and models:
            drain, gate, source = words[1:4]
            devices.append((words[0], drain, gate, source, models[0]))
    return devices


def role(drain, gate, source):
    for (d, g, s), label in ROLES.items():
        if g == gate and {d, s} == {drain, source}:
            return label
    return "?"


def counted(device, code):
    """Whether a device carries current as a source, mirror, cascode or generator at this code."""
    _, drain, gate, source, _ = device
    if drain == source:
        return False
    if gate.startswith("bias["):
        return False
    for bit in range(3):
        if f"t{bit}" in (drain, source) and not (code >> bit) & 1:
            return False
    return True


def parse_show(text):
    """Columns of ngspice's show output, as {truncated name: {parameter: value}}."""
    table, names = {}, []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].endswith(":"):
            names = []
            continue
        key, values = words[0], words[1:]
        if key == "device":
            names = values
            for name in names:
                if name in table:
                    raise MarginError(f"show lists {name} twice")
                table[name] = {}
        elif names and key in ("id", "vds", "vdsat"):
            if len(values) != len(names):
                raise MarginError(f"show row {key} has {len(values)} values for {len(names)} devices")
            for name, value in zip(names, values):
                try:
                    table[name][key] = float(value)
                except ValueError:
                    raise MarginError(f"show gives {key} = {value} for {name}") from None
    return table


def read_device(table, full):
    """A device's values, found by the column name that show truncated from its full name."""
    matches = [name for name in table if full.startswith(name)]
    if len(matches) != 1:
        raise MarginError(f"{full} matches {len(matches)} columns of show")
    values = table[matches[0]]
    if set(values) != {"id", "vds", "vdsat"}:
        raise MarginError(f"show gives {full} only {sorted(values)}")
    if values["vdsat"] <= 0:
        raise MarginError(f"show gives {full} vdsat = {values['vdsat']}")
    return values


def margins(netlist, shows):
    """(margin in mV, instance, label, code) for every counted device at every code."""
    devices = []
    for subckt, instance in BLOCKS.items():
        for device in subckt_devices(netlist, subckt):
            label = role(*device[1:4])
            if subckt == "lna_core" and label != "M1":
                continue
            devices.append((instance, label, device))
    if not any(label == "M1" for _, label, _ in devices):
        raise MarginError("no M1 finger (gate GATE, channel M1D to SRC) in lna_core")
    if not any(instance == "xbias" for instance, _, _ in devices):
        raise MarginError("no MOS device in lna_bias")

    result = []
    for code in CODES:
        table = parse_show(shows[code])
        for instance, label, device in devices:
            if not counted(device, code):
                continue
            name, model = device[0], device[4]
            values = read_device(table, f"m.{instance}.{name}.m{model}")
            margin = (abs(values["vds"]) - values["vdsat"]) * 1000
            result.append((margin, f"{instance}.{name}", label, code))
    return result


def main():
    try:
        netlist = (RUN / "cells.spice").read_text()
        shows = {code: (RUN / f"show{code}.txt").read_text() for code in CODES}
        found = margins(netlist, shows)
    except (OSError, MarginError) as error:
        sys.exit(f"lna_bias_margin: {error}")

    # Report every device, then the smallest margins
    for margin, name, label, code in sorted(found):
        print(f"lna_bias_margin: {label:4s} {name:16s} code {code}: {margin:8.1f} mV", file=sys.stderr)
    margin, name, label, code = min(found)
    m1 = min(entry for entry in found if entry[2] == "M1")
    print(f"margin_min_mv = {margin:.1f}")
    print(f"margin_min_device: {label} ({name}) at code {code}")
    print(f"margin_m1_mv = {m1[0]:.1f}")


if __name__ == "__main__":
    main()

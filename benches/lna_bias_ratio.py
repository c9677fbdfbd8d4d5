#!/usr/bin/env python3
"""lna_bias replica current and M1's ratio to it"""

import os
import sys
from pathlib import Path

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))


def subckt_lines(text, name):
    """The device lines of one subcircuit in a netlist's text, continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    return lines


def replica_fingers(netlist):
    """MR's devices, found by their nets (gate VGR, channel from VRD to VSS),
    since the extracted netlist numbers its devices afresh."""
    names = []
    for line in subckt_lines(netlist.read_text(), "lna_bias"):
        words = line.lower().split()
        if len(words) < 6 or words[5] != "sky130_fd_pr__nfet_01v8":
            continue
        drain, gate, source = words[1:4]
        if gate == "vgr" and {drain, source} == {"vrd", "vss"}:
            names.append(words[0])
    return names


def read_raw(path):
    """Vector values of a one-point ASCII raw file."""
    names, values, section = [], [], None
    for line in path.read_text().splitlines():
        if line.startswith("Variables:"):
            section = "names"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "names" and line.strip():
            names.append(line.split()[1])
        elif section == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if len(names) != len(values):
        sys.exit(f"lna_bias_ratio: {path.name} holds {len(names)} names and {len(values)} values")
    return dict(zip(names, values))


def main():
    fingers = replica_fingers(RUN / "cells.spice")
    if not fingers:
        sys.exit("lna_bias_ratio: no replica device (gate vgr, vrd to VSS) in lna_bias")
    print(f"lna_bias_ratio: replica drawn as {len(fingers)} device(s): {' '.join(fingers)}", file=sys.stderr)

    # Sum the replica's fingers and divide M1's current by the sum
    for code in (0, 7):
        values = read_raw(RUN / f"code{code}.raw")
        try:
            replica = sum(abs(values[f"i(@m.xbias.{name}.msky130_fd_pr__nfet_01v8[id])"]) for name in fingers)
            m1 = values["i(vid)"]
        except KeyError as missing:
            sys.exit(f"lna_bias_ratio: code{code}.raw lacks {missing}")
        print(f"replica_code{code}_ua = {replica * 1e6:.4f}")
        print(f"ratio_code{code} = {m1 / replica:.4f}")


if __name__ == "__main__":
    main()

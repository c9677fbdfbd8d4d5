# lna_ctrl tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/lna_ctrl.sv"
BENCH = ROOT / "benches/lna_ctrl_tb.sv"
NETLIST = ROOT / "spice/lna_ctrl.spice"
FRAGMENT = ROOT / "mk/ctrl.mk"
PASSED = "SUMMARY lna_ctrl_tb mismatches=0 unknown=0 vectors=2048 reset=pass"

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICE_INIT = "sky130A/libs.tech/combined/spinit"

INPUTS = [("MODE", 2), ("CAP1", 3), ("CAP2", 3), ("CAP3", 3)]
OUTPUTS = [("IN_BYP", 1), ("IN_PAD", 1), ("MAX_CAP", 1), ("EN1", 3), ("EN2", 3), ("EN3", 3),
           ("LOAD_ONB", 1), ("OUT_BYP", 1), ("OUT_PAD", 1), ("OUT_CX", 1)]

VDD = 1.8
LOAD = 1e-12
ROUTE = 45e-15
FEED_OHMS = 8e3
DIRECT_OUTPUTS = ("IN_PAD", "OUT_PAD")
SOURCE_OHMS = 200
EDGE = 0.5e-9
STEP = 4e-9
TIME_STEP = 50e-12
SETTLE_LIMIT = 2e-9
BAND = 0.1 * VDD

# Order the steps so that every one of the twelve mode changes occurs once.
STEPS = [
    (0, 7, 7, 7), (1, 5, 2, 6), (2, 3, 5, 1), (3, 4, 6, 7), (0, 1, 2, 3),
    (2, 0, 7, 0), (0, 6, 5, 4), (3, 2, 1, 5), (1, 7, 0, 2), (3, 0, 3, 6),
    (2, 1, 6, 0), (1, 2, 4, 3), (0, 5, 5, 5),
]


def bits(groups):
    return [name if width == 1 else f"{name}[{bit}]"
            for name, width in groups for bit in reversed(range(width))]


def node(pin):
    return re.sub(r"\[(\d+)\]", r"_\1", pin).lower()


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {' '.join(missing)}")


def pdk_root():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"])
    if not (root / MODELS).is_file():
        pytest.fail(f"no SKY130 models under {root}")
    return root


def expected(mode, cap1, cap2, cap3):
    levels = {
        "IN_BYP": mode == 0, "IN_PAD": mode != 0, "MAX_CAP": mode == 0,
        "LOAD_ONB": mode < 2, "OUT_BYP": mode != 3, "OUT_PAD": mode == 3, "OUT_CX": mode >= 2,
    }
    for bank, code in ((1, cap1), (2, cap2), (3, cap3)):
        for bit in range(3):
            levels[f"EN{bank}[{bit}]"] = mode == bank and bool(code >> bit & 1)
    return levels


def run_bench(sources, folder):
    require("iverilog", "vvp")
    image = folder / "lna_ctrl_tb.vvp"
    print(f"compiling {BENCH.name} with {', '.join(Path(s).name for s in sources)}")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, sources)],
                   check=True, cwd=folder)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    print(result.stdout)
    return result


# regenerate once through the make fragment
@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    require("make", "yosys")
    pdk_root()
    folder = tmp_path_factory.mktemp("ctrl_check")
    result = subprocess.run(["make", "-f", str(FRAGMENT), "check-ctrl", f"CTRL_CHECK={folder}"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return folder, result


def test_rtl_bench(tmp_path):
    result = run_bench([RTL], tmp_path)
    assert result.returncode == 0
    assert PASSED in result.stdout
    assert "MISMATCH" not in result.stdout


@pytest.mark.parametrize("fault", ["flip", "float"])
def test_bench_catches_faults(tmp_path, fault):
    # Wrap the real module so that one output is wrong or floating and expect the bench to fail.
    core = RTL.read_text().replace("module lna_ctrl", "module lna_ctrl_core", 1)
    broken = {"flip": "en2[1] ^ (CAP2 == 3'd5)", "float": "1'bz"}[fault]
    wrapper = f"""
module lna_ctrl (
    input logic [1:0] MODE, input logic [2:0] CAP1, CAP2, CAP3,
    output logic IN_BYP, IN_PAD, MAX_CAP, output logic [2:0] EN1, EN2, EN3,
    output logic LOAD_ONB, OUT_BYP, OUT_PAD, OUT_CX
);
    logic [2:0] en2;
    lna_ctrl_core core (.EN2(en2), .*);
    assign EN2 = {{en2[2], {broken}, en2[0]}};
endmodule
"""
    source = tmp_path / "lna_ctrl_fault.sv"
    source.write_text(core + wrapper)
    result = run_bench([source], tmp_path)
    assert "SUMMARY lna_ctrl_tb" in result.stdout
    assert PASSED not in result.stdout


def test_check_ctrl(regenerated):
    folder, result = regenerated
    assert result.returncode == 0, "regenerated netlist differs from spice/lna_ctrl.spice"
    assert (folder / "lna_ctrl.spice").read_text() == NETLIST.read_text()


def test_check_ctrl_detects_change(tmp_path):
    require("make", "yosys")
    pdk_root()

    # drop one cell from a copy of the netlist
    lines = NETLIST.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith("x"))
    stale = tmp_path / "stale.spice"
    stale.write_text("".join(lines[:first] + lines[first + 1:]))

    result = subprocess.run(["make", "-f", str(FRAGMENT), "check-ctrl",
                             f"CTRL_CHECK={tmp_path / 'check'}", f"CTRL_SPICE={stale}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_gate_bench(regenerated, tmp_path):
    require("iverilog", "vvp")
    folder, _ = regenerated
    models = pdk_root() / CELL_LIBRARY / "verilog"
    sources = [folder / "lna_ctrl.v", models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    image = tmp_path / "ctrl_gate.vvp"
    print("compiling the gate netlist with the PDK's functional cell models")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
                    str(BENCH), *map(str, sources)], check=True, cwd=tmp_path,
                   capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout)
    assert PASSED in result.stdout


def test_netlist_header():
    text = NETLIST.read_text()
    head = "\n".join(text.splitlines()[:4])
    assert "Generated by scripts/ctrl_netlist.py from rtl/lna_ctrl.sv" in head
    assert "Do not edit" in head
    assert "sky130_fd_sc_hd.spice" in head
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.MULTILINE | re.IGNORECASE)
    assert "/opt/" not in text and "PDK_ROOT" not in text
    ports = re.search(r"^\.subckt lna_ctrl (.*)$", text, re.MULTILINE).group(1).split()
    assert ports == bits(INPUTS) + bits(OUTPUTS) + ["VDDF", "VSS"]


def write_deck(folder, root):
    inputs, outputs = bits(INPUTS), bits(OUTPUTS)
    ports = re.search(r"^\.subckt lna_ctrl (.*)$", NETLIST.read_text(), re.MULTILINE).group(1).split()
    lines = [
        "lna_ctrl transient at tt, 1.8 V, 1 pF loads",
        f".lib {root / MODELS} tt",
        f".include {root / CELL_LIBRARY / 'spice/sky130_fd_sc_hd.spice'}",
        f".include {NETLIST}",
        "",
        f"Vdd vddf 0 {VDD}",
        "Xdut " + " ".join({"VDDF": "vddf", "VSS": "0"}.get(pin, node(pin)) for pin in ports) + " lna_ctrl",
    ]

    # drive inputs through the source resistance
    codes = [dict(zip(inputs, format(m << 9 | c1 << 6 | c2 << 3 | c3, "011b"))) for m, c1, c2, c3 in STEPS]
    for pin in inputs:
        points = [(0.0, codes[0][pin])]
        for index in range(1, len(STEPS)):
            points += [(index * STEP, codes[index - 1][pin]), (index * STEP + EDGE, codes[index][pin])]
        pwl = " ".join(f"{time:.4g} {VDD if level == '1' else 0}" for time, level in points)
        lines += [f"V{node(pin)} {node(pin)}_src 0 PWL({pwl})",
                  f"R{node(pin)} {node(pin)}_src {node(pin)} {SOURCE_OHMS}"]

    # load outputs
    # Each output carries a 1 pF switch gate. The pad enables drive theirs
    # directly, and every other output through the gate feed of the switch
    # (8 kohm, under the drawn 8.8 kohm), beyond its route.
    for pin in outputs:
        if pin in DIRECT_OUTPUTS:
            lines.append(f"C{node(pin)} {node(pin)} 0 {LOAD}")
        else:
            lines += [f"CR{node(pin)} {node(pin)} 0 {ROUTE}",
                      f"RF{node(pin)} {node(pin)} {node(pin)}_gate {FEED_OHMS}",
                      f"C{node(pin)} {node(pin)}_gate 0 {LOAD}"]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIME_STEP:.4g} {len(STEPS) * STEP:.4g}",
        "wrdata ctrl_tran.txt " + " ".join(f"v({node(pin)})" for pin in outputs),
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "ctrl_tran.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def settling(time, error):
    outside = np.nonzero(error > BAND)[0]
    if not outside.size:
        return time[0]
    last = outside[-1]
    if last + 1 == time.size:
        return time[-1]

    # interpolate the crossing into the band
    fraction = (error[last] - BAND) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def test_transient(tmp_path):
    require("ngspice")
    root = pdk_root()
    deck = write_deck(tmp_path, root)
    shutil.copy(root / SPICE_INIT, tmp_path / ".spiceinit")

    # simulate
    print(f"running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    (tmp_path / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    with open(tmp_path / "ctrl_tran.txt") as stream:
        header = stream.readline().split()
    assert header == ["time"] + [f"v({node(pin)})" for pin in bits(OUTPUTS)]
    table = np.loadtxt(tmp_path / "ctrl_tran.txt", skiprows=1)
    time = table[:, 0]
    waves = dict(zip(bits(OUTPUTS), table[:, 1:].T))

    # check levels and settling per step
    failures = []
    worst = (0.0, "", 0)
    for index, step in enumerate(STEPS):
        start, end = index * STEP, (index + 1) * STEP
        window = (time >= start) & (time <= end)
        for pin, level in expected(*step).items():
            rail = VDD if level else 0.0
            wave = waves[pin][window]
            final = np.interp(end, time, waves[pin])
            if abs(final - rail) > BAND:
                failures.append(f"step {index} {step}: {pin} ends at {final:.3f} V")
            if index == 0:
                continue
            settle = settling(time[window], np.abs(wave - rail)) - start
            if settle > SETTLE_LIMIT:
                failures.append(f"step {index} {step}: {pin} settles in {settle * 1e9:.2f} ns")
            if settle > worst[0]:
                worst = (settle, pin, index)

    # report
    print(f"worst settling {worst[0] * 1e9:.3f} ns ({worst[1]}, step {worst[2]}) "
          f"from the input edge start, limit {SETTLE_LIMIT * 1e9:.1f} ns")
    (tmp_path / "ctrl_settle.txt").write_text(f"{worst[0]:.4e} {worst[1]} {worst[2]}\n")
    assert not failures, "\n".join(failures)

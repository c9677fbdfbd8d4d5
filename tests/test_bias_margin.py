"""lna_bias saturation margin tests."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "lna_bias_margin.py"

CELLS = """* extracted cells
.subckt lna_bias IREF BIAS[2] BIAS[1] BIAS[0] VG VCAS VDDF VSS
X0 vcr pc VDDF VDDF sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X1 VSS VGR vrd VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8
+ as=0.4 ps=2.8 w=2.5 l=0.15
X2 t0 IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=1
X3 pd BIAS[0] t0 VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=1
X5 vrd vrd vrd VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X6 VG VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22
.ends
.subckt lna_core GATE SRC D VG VCAS VSS
X0 m1d GATE SRC VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X1 SRC GATE m1d VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X2 D VCAS m1d VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
.ends
"""

# Each device's vds and vdsat at code 0 and code 7, in the sign conventions of
# show: a finger drawn drain-left reads a negative vds
VALUES = {
    "m.xbias.x0.msky130_fd_pr__pfet_01v8": ((0.30, 0.20), (0.30, 0.20)),
    "m.xbias.x1.msky130_fd_pr__nfet_01v8": ((-0.45, 0.15), (-0.45, 0.15)),
    "m.xbias.x2.msky130_fd_pr__nfet_01v8": ((0.001, 0.10), (0.60, 0.17)),
    "m.xbias.x3.msky130_fd_pr__nfet_01v8": ((0.50, 0.05), (0.01, 0.30)),
    "m.xbias.x4.msky130_fd_pr__nfet_01v8": ((0.0, 0.10), (0.0, 0.10)),
    "m.xbias.x5.msky130_fd_pr__nfet_01v8": ((0.0, 0.10), (0.0, 0.10)),
    "m.xcore.x0.msky130_fd_pr__nfet_01v8": ((0.40, 0.12), (0.35, 0.15)),
    "m.xcore.x1.msky130_fd_pr__nfet_01v8": ((-0.40, 0.12), (-0.35, 0.15)),
    "m.xcore.x2.msky130_fd_pr__nfet_01v8": ((0.01, 0.20), (0.01, 0.20)),
}


def show(code, values=VALUES, width=21, per_block=3):
    """ngspice's show text, names cut to width, a few devices a block."""
    names = list(values)
    blocks = []
    for start in range(0, len(names), per_block):
        chunk = names[start:start + per_block]
        rows = [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
                "     device " + " ".join(name[:width] for name in chunk),
                "      model " + " ".join("nshort_model" for _ in chunk),
                "         id " + " ".join("1e-05" for _ in chunk),
                "        vds " + " ".join(f"{values[name][code != 0][0]:g}" for name in chunk),
                "      vdsat " + " ".join(f"{values[name][code != 0][1]:g}" for name in chunk)]
        blocks.append("\n".join(rows))
    return "\n\n".join(blocks) + "\n"


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    return result


def write_run(folder, values=VALUES, cells=CELLS, width=21):
    (folder / "cells.spice").write_text(cells)
    for code in (0, 7):
        (folder / f"show{code}.txt").write_text(show(code, values, width))


def test_known_margins(tmp_path):
    # MQC 100, MR 300, MT0 500 at code 7 only, M1 280 and 200: the least is MQC
    write_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0
    assert "margin_min_mv = 100.0" in result.stdout
    assert "margin_min_device: MQC (xbias.x0) at code 0" in result.stdout
    assert "margin_m1_mv = 200.0" in result.stdout


def test_switch_off_leg_and_dummies_left_out(tmp_path):
    # The switch reads -290 mV at code 7 and the off leg -99 mV at code 0, and
    # neither may set the figure; the dummies and M2 read negative too
    write_run(tmp_path)
    result = run(tmp_path)
    assert "xbias.x3" not in result.stderr
    assert "xbias.x4" not in result.stderr
    assert "xbias.x5" not in result.stderr
    assert "xcore.x2" not in result.stderr
    assert "MT0  xbias.x2         code 7:    430.0 mV" in result.stderr
    assert not any("xbias.x2 " in line and "code 0" in line for line in result.stderr.splitlines())


def test_worst_in_either_order(tmp_path):
    for first, second in ((0.25, 0.60), (0.60, 0.25)):
        values = dict(VALUES)
        values["m.xbias.x0.msky130_fd_pr__pfet_01v8"] = ((first, 0.20), (first, 0.20))
        values["m.xbias.x1.msky130_fd_pr__nfet_01v8"] = ((-second, 0.15), (-second, 0.15))
        write_run(tmp_path, values)
        result = run(tmp_path)
        assert result.returncode == 0
        worst = "MQC (xbias.x0)" if first < second else "MR (xbias.x1)"
        margin = min(first - 0.20, second - 0.15) * 1000
        assert f"margin_min_mv = {margin:.1f}" in result.stdout
        assert worst in result.stdout


def test_negative_margin_is_reported(tmp_path):
    values = dict(VALUES)
    values["m.xcore.x1.msky130_fd_pr__nfet_01v8"] = ((-0.40, 0.12), (-0.10, 0.15))
    write_run(tmp_path, values)
    result = run(tmp_path)
    assert result.returncode == 0
    assert "margin_min_mv = -50.0" in result.stdout
    assert "margin_m1_mv = -50.0" in result.stdout


def test_missing_device_fails(tmp_path):
    values = dict(VALUES)
    del values["m.xbias.x1.msky130_fd_pr__nfet_01v8"]
    write_run(tmp_path, values)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "m.xbias.x1.msky130_fd_pr__nfet_01v8 matches 0 columns" in result.stderr


def test_names_cut_too_short_fail(tmp_path):
    write_run(tmp_path, width=9)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "show lists m.xbias.x twice" in result.stderr


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "show7.txt").read_text().replace("0.3 ", "0.3x ", 1)
    (tmp_path / "show7.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "show gives vds" in result.stderr


def test_missing_row_fails(tmp_path):
    write_run(tmp_path)
    text = "\n".join(line for line in (tmp_path / "show0.txt").read_text().splitlines()
                     if not line.strip().startswith("vdsat"))
    (tmp_path / "show0.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "only" in result.stderr


def test_missing_show_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "show0.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_no_m1_fails(tmp_path):
    write_run(tmp_path, cells=CELLS.replace("m1d GATE SRC", "m1x GATE SRC").replace("SRC GATE m1d", "SRC GATE m1x"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no M1 finger" in result.stderr

"""lna_bias replica ratio tests."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "lna_bias_ratio.py"

CELLS = """* extracted cells
.subckt lna_bias IREF BIAS[2] BIAS[1] BIAS[0] VG VCAS VDDF VSS
X0 VRD VGR VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X1 VSS VGR VRD VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8
+ as=0.4 ps=2.8 w=2.5 l=0.15
X2 VGR VCR VRD VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=1
.ends
"""


def raw(names_values):
    lines = ["Title: op", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names_values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, (name, _) in enumerate(names_values)]
    lines += ["Values:"]
    lines += [f" {'0' if index == 0 else ''}\t{value:.6e}" for index, (_, value) in enumerate(names_values)]
    return "\n".join(lines) + "\n"


def replica(name, amps):
    return (f"i(@m.xbias.{name}.msky130_fd_pr__nfet_01v8[id])", amps)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    return result


def write_run(folder, m1_code0=3.0e-3, m1_code7=7.6e-3, cells=CELLS):
    (folder / "cells.spice").write_text(cells)
    (folder / "code0.raw").write_text(raw([replica("x0", 75e-6), replica("x1", -75e-6), replica("x2", 150e-6),
                                           ("i(vid)", m1_code0)]))
    (folder / "code7.raw").write_text(raw([replica("x0", 200e-6), replica("x1", 200e-6), replica("x2", 400e-6),
                                           ("i(vid)", m1_code7)]))


def test_known_ratio(tmp_path):
    write_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0
    assert "replica_code0_ua = 150.0000" in result.stdout
    assert "ratio_code0 = 20.0000" in result.stdout
    assert "replica_code7_ua = 400.0000" in result.stdout
    assert "ratio_code7 = 19.0000" in result.stdout
    assert "2 device(s)" in result.stderr


def test_missing_raw_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "code7.raw").unlink()
    assert run(tmp_path).returncode != 0


def test_missing_vector_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "code0.raw").write_text(raw([replica("x0", 75e-6), ("i(vid)", 3e-3)]))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "lacks" in result.stderr


def test_garbled_raw_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "code0.raw").read_text().replace("\t1.500000e-04", "")
    (tmp_path / "code0.raw").write_text(text)
    assert run(tmp_path).returncode != 0


def test_no_replica_fails(tmp_path):
    write_run(tmp_path, cells=CELLS.replace("VGR VSS VSS", "VGX VSS VSS").replace("VSS VGR VRD", "VSS VGX VRD"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no replica device" in result.stderr

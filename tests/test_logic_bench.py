"""Logic bench tests."""

import itertools
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches/logic.py"
RTL = ROOT / "rtl/lna_ctrl.sv"
FAULT = ROOT / "tests/faults/ctrl_bank2_in_mode3.patch"

PORTS = {"IN_BYP": 1, "IN_PAD": 1, "MAX_CAP": 1, "EN1": 3, "EN2": 3, "EN3": 3,
         "LOAD_ONB": 1, "OUT_BYP": 1, "OUT_PAD": 1, "OUT_CX": 1}
VECTORS = list(itertools.product(range(4), range(8), range(8), range(8)))


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {' '.join(missing)}")


def run_bench(*options, environment=None):
    print(f"running {BENCH.name} {' '.join(map(str, options))}")
    result = subprocess.run([sys.executable, str(BENCH), *map(str, options)], cwd=ROOT,
                            env=os.environ if environment is None else environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = int(number)
    return values


def wrapped(folder, drives):
    """The real RTL behind a wrapper that drives some ports from an expression of their
    own value (inner_PORT) and of the inputs."""
    core = RTL.read_text().replace("module lna_ctrl", "module lna_ctrl_core", 1)
    locals_ = "".join(f"    logic [{PORTS[port] - 1}:0] inner_{port};\n" for port in drives)
    overrides = "".join(f".{port}(inner_{port}), " for port in drives)
    assigns = "".join(f"    assign {port} = {expression};\n" for port, expression in drives.items())
    source = folder / "lna_ctrl_fault.sv"
    source.write_text(core + f"""
module lna_ctrl (
    input logic [1:0] MODE, input logic [2:0] CAP1, CAP2, CAP3,
    output logic IN_BYP, IN_PAD, MAX_CAP, output logic [2:0] EN1, EN2, EN3,
    output logic LOAD_ONB, OUT_BYP, OUT_PAD, OUT_CX
);
{locals_}    lna_ctrl_core core ({overrides}.*);
{assigns}endmodule
""")
    return source


def fake_vvp(folder, case=None, status=0):
    """A bin folder whose vvp prints a canned testbench output."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "vvp"
    text = f"cat '{CASES / case}'\n" if case else ""
    script.write_text(f"#!/bin/sh\n{text}exit {status}\n")
    script.chmod(0o755)
    environment = dict(os.environ)
    environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    return environment


def test_real_rtl(tmp_path):
    require("iverilog", "vvp")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = run_bench(environment=environment)
    assert result.returncode == 0
    assert figures(result) == {"failures": 0, "vectors": 2048}
    assert (tmp_path / "run/lna_ctrl_tb.vvp").is_file()


def test_flipped_bit_counts_each_vector(tmp_path):
    require("iverilog", "vvp")

    # flip EN2[1] wherever CAP2 is 5, in every mode
    source = wrapped(tmp_path, {"EN2": "{inner_EN2[2], inner_EN2[1] ^ (CAP2 == 3'd5), inner_EN2[0]}"})
    expected = sum(1 for _, _, cap2, _ in VECTORS if cap2 == 5)
    assert expected == 256

    result = run_bench("--dir", tmp_path / "run", "--rtl", source)
    assert result.returncode == 0
    assert figures(result) == {"failures": expected, "vectors": 2048}
    assert "EN2[1]" in result.stderr


def test_swapped_outputs_count_once_per_vector(tmp_path):
    require("iverilog", "vvp")

    # swap OUT_BYP and OUT_PAD, which differ in every mode, so two bits fail on every vector
    source = wrapped(tmp_path, {"OUT_BYP": "inner_OUT_PAD", "OUT_PAD": "inner_OUT_BYP"})
    expected = sum(1 for mode, _, _, _ in VECTORS if (mode != 3) != (mode == 3))
    assert expected == 2048

    result = run_bench("--dir", tmp_path / "run", "--rtl", source)
    assert result.returncode == 0
    assert figures(result) == {"failures": expected, "vectors": 2048}


def test_floating_output_fails_reset(tmp_path):
    require("iverilog", "vvp")
    source = wrapped(tmp_path, {"OUT_CX": "1'bz"})

    # every vector is unknown, and the reset test fails once more
    result = run_bench("--dir", tmp_path / "run", "--rtl", source)
    assert result.returncode == 0
    assert figures(result) == {"failures": len(VECTORS) + 1, "vectors": 2048}
    assert "reset test failed" in result.stderr


def test_late_output_fails_reset(tmp_path):
    require("iverilog", "vvp")

    # IN_BYP arrives 2 ns late, after the 1 ns check and before the next vector at 4 ns
    source = wrapped(tmp_path, {"IN_BYP": "inner_IN_BYP"})
    text = source.read_text().replace("assign IN_BYP =", "assign #2 IN_BYP =")
    source.write_text(text)

    # X at time zero fails the reset test and vector 0, and the fall at mode 1 is seen late once
    result = run_bench("--dir", tmp_path / "run", "--rtl", source)
    assert result.returncode == 0
    assert figures(result) == {"failures": 3, "vectors": 2048}
    assert "reset test failed" in result.stderr
    assert "1 vectors mismatched, 1 had unknown outputs" in result.stderr


def test_planted_fault(tmp_path):
    require("iverilog", "vvp", "patch")

    # apply the fault to a copy of the RTL and the bench
    for name in ("rtl", "benches"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    print(f"applying {FAULT.name} to a copy in {tmp_path}")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    assert "(gain2 || gain3) ? CAP2" in (tmp_path / "rtl/lna_ctrl.sv").read_text()

    # bank 2 follows CAP2 in mode 3
    expected = sum(1 for mode, _, cap2, _ in VECTORS if mode == 3 and cap2 != 0)
    assert expected == 448
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert figures(result) == {"failures": expected, "vectors": 2048}


def test_canned_counts_add_up(tmp_path):
    require("iverilog")
    result = run_bench("--dir", tmp_path / "run",
                       environment=fake_vvp(tmp_path, "logic_summary_counts.txt"))
    assert result.returncode == 0
    assert figures(result) == {"failures": 3 + 20 + 1, "vectors": 2048}


@pytest.mark.parametrize("case, words", [
    ("logic_summary_missing.txt", "no summary line"),
    ("logic_summary_garbled.txt", "garbled summary line"),
    ("logic_summary_twice.txt", "2 summary lines"),
    ("logic_summary_short.txt", "applied 2047 vectors"),
])
def test_bad_summary_fails(tmp_path, case, words):
    require("iverilog")
    result = run_bench("--dir", tmp_path / "run", environment=fake_vvp(tmp_path, case))
    assert result.returncode != 0
    assert words in result.stderr
    assert "failures =" not in result.stdout


def test_vvp_error_fails(tmp_path):
    require("iverilog")
    environment = fake_vvp(tmp_path, "logic_summary_counts.txt", status=1)
    result = run_bench("--dir", tmp_path / "run", environment=environment)
    assert result.returncode != 0
    assert "vvp exited 1" in result.stderr
    assert "failures =" not in result.stdout


def test_compile_error_fails(tmp_path):
    require("iverilog")
    source = tmp_path / "lna_ctrl_broken.sv"
    source.write_text(RTL.read_text().replace("endmodule", ""))
    result = run_bench("--dir", tmp_path / "run", "--rtl", source)
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = run_bench("--dir", tmp_path / "run", "--rtl", tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_tools_fail(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    result = run_bench("--dir", tmp_path / "run", environment=environment)
    assert result.returncode != 0
    assert "not on PATH: iverilog vvp" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_bench(environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is unset" in result.stderr

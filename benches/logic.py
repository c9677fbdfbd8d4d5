#!/usr/bin/env python3
"""lna_ctrl logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches/lna_ctrl_tb.sv"
RTL = ROOT / "rtl/lna_ctrl.sv"
TOP = "lna_ctrl_tb"
VECTORS = 2048
SUMMARY = re.compile(r"SUMMARY lna_ctrl_tb mismatches=(\d+) unknown=(\d+) vectors=(\d+) reset=(pass|fail)")
SHOWN = 10


def fail(message):
    sys.exit(f"logic: bench failed: {message}")


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def parse(text):
    """Counts from the testbench's one summary line."""
    lines = [line for line in text.splitlines() if line.startswith("SUMMARY")]
    if not lines:
        fail("the testbench printed no summary line")
    if len(lines) > 1:
        fail(f"the testbench printed {len(lines)} summary lines")
    match = SUMMARY.fullmatch(lines[0].rstrip())
    if not match:
        fail(f"garbled summary line: {lines[0]!r}")
    mismatches, unknown, vectors = (int(group) for group in match.groups()[:3])
    return mismatches, unknown, vectors, match.group(4) == "pass"


def arguments():
    parser = argparse.ArgumentParser(description="Run the lna_ctrl testbench on the RTL in Icarus.")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL,
                        help="RTL under test, for the bench's own tests (default: rtl/lna_ctrl.sv)")
    return parser.parse_args()


def main():
    options = arguments()
    if options.dir is None:
        fail("no run folder: SIGNOFF_DIR is unset and --dir is not given")
    folder = options.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = options.rtl.resolve()
    for source in (TESTBENCH, rtl):
        if not source.is_file():
            fail(f"no such file: {source}")
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        fail(f"not on PATH: {' '.join(missing)}")

    # compile the testbench with the RTL
    image = folder / f"{TOP}.vvp"
    progress(f"compiling {TESTBENCH.name} with {rtl} in {folder}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(TESTBENCH), str(rtl)],
                              cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        fail(f"iverilog exited {compiled.returncode}:\n{compiled.stdout}{compiled.stderr}")

    # simulate every vector
    progress(f"running vvp on {image.name}")
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                                   stdin=subprocess.DEVNULL, timeout=600)
    except subprocess.TimeoutExpired:
        fail("vvp did not finish within 600 s")
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        fail(f"vvp exited {simulated.returncode}:\n{simulated.stdout[-2000:]}{simulated.stderr[-2000:]}")

    # read the counts
    mismatches, unknown, vectors, reset_pass = parse(simulated.stdout)
    if vectors != VECTORS:
        fail(f"the testbench applied {vectors} vectors, not {VECTORS}")
    for line in [line for line in simulated.stdout.splitlines() if line.startswith(("MISMATCH", "RESET"))][:SHOWN]:
        progress(line)
    progress(f"{mismatches} vectors mismatched, {unknown} had unknown outputs, "
             f"reset test {'passed' if reset_pass else 'failed'}")

    print(f"failures = {mismatches + unknown + (0 if reset_pass else 1)}")
    print(f"vectors = {vectors}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py    Icarus reset test of tayra_ctrl
# ---------------------------------------------------------------------------

"""Sign-off command bench of the logic: the reset test of tayra_ctrl.

Compiles tb/tayra_ctrl_reset_tb.sv with the RTL in Icarus, runs it in
$SIGNOFF_DIR/reset (build/logic/reset when run by hand) and prints the count
of output bits found unknown as `unknown_outputs = N`. A failed compilation
or simulation, or a log without one well-formed summary line, exits with 1.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "tb" / "tayra_ctrl_reset_tb.sv"
RTL     = ROOT / "rtl" / "tayra_ctrl.sv"
TOP     = "tayra_ctrl_reset_tb"
TIMEOUT = 600

SUMMARY_START = "reset test: checked"
SUMMARY       = re.compile(r"^reset test: checked (\d+) edges, (\d+) unknown output bits$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def unknown_outputs(log: str) -> int:
    summaries = [line.strip() for line in log.splitlines() if line.startswith(SUMMARY_START)]
    if not summaries:
        raise BenchError("the simulation printed no summary line")
    if len(summaries) > 1:
        raise BenchError(f"the simulation printed {len(summaries)} summary lines")

    match = SUMMARY.match(summaries[0])
    if not match:
        raise BenchError(f"garbled summary line: {summaries[0]!r}")
    edges, unknown = (int(group) for group in match.groups())
    if edges == 0:
        raise BenchError("the simulation checked no clock edge")
    return unknown


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

def step(command: list[str], run_dir: Path, log_name: str) -> str:
    log = run_dir / log_name
    try:
        result = subprocess.run(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIMEOUT} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def run(run_dir: Path, rtl: Path = RTL) -> int:
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "reset.vvp"
    image.unlink(missing_ok=True)

    step(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(rtl), str(BENCH)], run_dir, "compile.log")
    if not image.is_file():
        raise BenchError("iverilog wrote no simulation image")

    return unknown_outputs(step(["vvp", "-n", str(image)], run_dir, "reset.log"))


def default_dir() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "reset" if signoff_dir else ROOT / "build" / "logic" / "reset"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL, help="design file (default: rtl/tayra_ctrl.sv)")
    parser.add_argument("--out", type=Path, help="run folder")
    args = parser.parse_args(argv)

    try:
        count = run((args.out or default_dir()).resolve(), args.rtl.resolve())
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

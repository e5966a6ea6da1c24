#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py    reset test and self-checking bench of tayra_ctrl
# ---------------------------------------------------------------------------

"""Sign-off command bench of the logic: reset test and self-checking bench.

The reset test runs in Icarus and prints `unknown_outputs = N`. The
self-checking bench of tayra_ctrl around the real-number model runs in Icarus
and in Verilator and prints `failures = N` (summed over both) and
`checked = N` (the smaller of the two). A failed compilation or simulation,
or a log without exactly one well-formed summary line, exits with 1.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "tb" / "tayra_ctrl_reset_tb.sv"
RTL     = ROOT / "rtl" / "tayra_ctrl.sv"
TOP     = "tayra_ctrl_reset_tb"
TIMEOUT = 1800

SUMMARY_START = "reset test: checked"
SUMMARY       = re.compile(r"^reset test: checked (\d+) edges, (\d+) unknown output bits$")

MODEL         = ROOT / "model" / "tayra_model.sv"
CHECK_BENCH   = ROOT / "tb" / "tayra_logic_tb.sv"
CHECK_TOP     = "tayra_logic_tb"
CHECK_START   = "logic bench: checked"
CHECK_SUMMARY = re.compile(r"^logic bench: checked (\d+), failures (\d+)$")
SIMULATORS    = ("icarus", "verilator")

# Verilator builds on two jobs with its default compiler flags.
VERILATOR = ["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps",
             "-Wno-fatal", "-Wno-lint", "-Wno-style"]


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


def check_counts(log: str, simulator: str) -> tuple[int, int]:
    """Checked and failed counts of one simulator's self-checking run."""
    summaries = [line.strip() for line in log.splitlines() if line.startswith(CHECK_START)]
    if not summaries:
        raise BenchError(f"the {simulator} run printed no summary line")
    if len(summaries) > 1:
        raise BenchError(f"the {simulator} run printed {len(summaries)} summary lines")

    match = CHECK_SUMMARY.match(summaries[0])
    if not match:
        raise BenchError(f"garbled {simulator} summary line: {summaries[0]!r}")
    checked, failures = (int(group) for group in match.groups())
    if checked == 0:
        raise BenchError(f"the {simulator} run made no check")
    if failures > checked:
        raise BenchError(f"the {simulator} run failed {failures} of {checked} checks")
    return checked, failures


def combined(counts: dict[str, tuple[int, int]]) -> tuple[int, int]:
    """Checked and failures over both simulators.

    Failures add up, so a miss in either simulator fails the row. Checked is
    the smaller count, the number that each simulator made at least.
    """
    missing = [simulator for simulator in SIMULATORS if simulator not in counts]
    if missing:
        raise BenchError(f"no summary from {', '.join(missing)}")
    checked  = min(counts[simulator][0] for simulator in SIMULATORS)
    failures = sum(counts[simulator][1] for simulator in SIMULATORS)
    return checked, failures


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


def run_icarus(run_dir: Path, rtl: Path) -> tuple[int, int]:
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "logic.vvp"
    image.unlink(missing_ok=True)

    step(["iverilog", "-g2012", "-s", CHECK_TOP, "-o", str(image), str(rtl), str(MODEL), str(CHECK_BENCH)],
         run_dir, "compile.log")
    if not image.is_file():
        raise BenchError("iverilog wrote no simulation image of the logic bench")

    return check_counts(step(["vvp", "-n", str(image)], run_dir, "logic.log"), "icarus")


def run_verilator(run_dir: Path, rtl: Path) -> tuple[int, int]:
    run_dir.mkdir(parents=True, exist_ok=True)
    objects = run_dir / "obj_dir"
    binary  = objects / CHECK_TOP
    shutil.rmtree(objects, ignore_errors=True)

    step(VERILATOR + ["--Mdir", str(objects), "--top-module", CHECK_TOP, "-o", CHECK_TOP,
                      str(rtl), str(MODEL), str(CHECK_BENCH)], run_dir, "build.log")
    if not binary.is_file():
        raise BenchError("verilator built no simulation binary of the logic bench")

    return check_counts(step([str(binary)], run_dir, "logic.log"), "verilator")


def run_checks(run_dir: Path, rtl: Path = RTL) -> tuple[int, int]:
    counts = {
        "icarus":    run_icarus(run_dir / "icarus", rtl),
        "verilator": run_verilator(run_dir / "verilator", rtl),
    }
    return combined(counts)


def default_dir() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) if signoff_dir else ROOT / "build" / "logic"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL, help="design file (default: rtl/tayra_ctrl.sv)")
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--reset-only", action="store_true", help="run the reset test alone")
    args = parser.parse_args(argv)

    out = (args.out or default_dir()).resolve()
    rtl = args.rtl.resolve()
    try:
        count = run(out / "reset", rtl)
        if not args.reset_only:
            checked, failures = run_checks(out / "checks", rtl)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    if not args.reset_only:
        print(f"failures = {failures}")
        print(f"checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

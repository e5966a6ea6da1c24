#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# conversion.py    one typical conversion of the extracted sensor
# ---------------------------------------------------------------------------

"""Run the conversion deck once at the typical corner and print its result.

The drawn cells come from their extraction in build/extracted, the bias,
comparator and level shifters from their schematics in build/xschem, and the
run goes through benches/deck.py as the sign-off runs it. It prints a line of
progress while ngspice runs, then the pair duty, the duty word and the
untrimmed reading.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from tayra.scale import NOMINAL_DUTY_27C, untrimmed_c  # noqa: E402

# ---------------------------------------------------------------------------
# Typical conditions
# ---------------------------------------------------------------------------

VDD      = 3.0
VDDL     = 1.2
TEMP_C   = 27
STOP_US  = 750

LIBRARIES = (("cornerMOSlv.lib",  "mos_tt"),
             ("cornerMOShv.lib",  "mos_tt"),
             ("cornerRES.lib",    "res_typ"),
             ("cornerCAP.lib",    "cap_typ"),
             ("cornerHBT.lib",    "hbt_typ"),
             ("cornerDIO.lib",    "dio_tt"))

SCHEMATIC_CELLS = ("tayra_bias", "tayra_comparator", "tayra_ls")
EXTRACTED_CELLS = ("tayra_bjt_sim", "tayra_switches", "tayra_capbank")

FIGURE   = re.compile(r"^([a-z][a-z_0-9]*) = ([-+0-9.eE]+)\s*$")
PROGRESS = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


class RunError(RuntimeError):
    """A conversion that could not be set up, simulated or read."""


def header(kit: Path) -> str:
    models = kit / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise RunError(f"no ngspice models in {models}; is PDK_ROOT right?")
    lines = [f"* typical corner, {VDD} V, {TEMP_C} degC"]
    lines += [f".lib {models / name} {section}" for name, section in LIBRARIES]
    lines += [".option method=gear", f".temp {TEMP_C}", f".param vdd={VDD}", f".param vddl={VDDL}"]
    return "\n".join(lines) + "\n"


def cells(build: Path) -> str:
    parts = []
    for name in SCHEMATIC_CELLS:
        parts.append(build / "xschem" / f"{name}.spice")
    for name in EXTRACTED_CELLS:
        parts.append(build / "extracted" / f"{name}.spice")
    missing = [str(path) for path in parts if not path.is_file()]
    if missing:
        raise RunError(f"missing {', '.join(missing)}; run 'make all' first")
    return "\n".join(path.read_text() for path in parts)


def simulated_us(log: Path) -> float | None:
    """Last simulated time that ngspice reported in its log, in us."""
    if not log.is_file():
        return None
    with open(log, "rb") as handle:
        handle.seek(max(0, log.stat().st_size - 4000))
        tail = handle.read().decode(errors="replace")
    found = PROGRESS.findall(tail)
    return float(found[-1]) * 1e6 if found else None


def run(folder: Path, kit: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        if old.is_file():
            old.unlink()
    (folder / "header.spice").write_text(header(kit))
    (folder / "cells.spice").write_text(cells(ROOT / "build"))

    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder))
    command = ["python3", str(ROOT / "benches" / "deck.py"), "benches/conversion.sp", "--strobe", "valid",
               "--post", "python3 python/measure.py conversion conversion.txt --switching"]
    output = folder / "run.log"
    # one line rewritten in a terminal, a line every 30 s in a log
    terminal = sys.stdout.isatty()
    started = time.monotonic()
    printed = 0.0
    with open(output, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(5)
            elapsed = time.monotonic() - started
            reached = simulated_us(folder / "conversion.log")
            if reached is None or (not terminal and elapsed - printed < 30):
                continue
            printed = elapsed
            line = f"simulated {reached:3.0f} us of at most {STOP_US} after {elapsed:3.0f} s"
            print(f"\r{line}" if terminal else line, end="" if terminal else "\n", flush=True)
    if terminal:
        print()
    text = output.read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"the run failed (exit {process.returncode}); see {output}\n"
                       + "\n".join(text.splitlines()[-10:]))

    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    for name in ("duty", "word", "word_error_counts"):
        if name not in figures:
            raise RunError(f"the run printed no {name}; see {output}")
    return figures


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "conversion",
                        help="run folder, emptied first")
    arguments = parser.parse_args(argv)

    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("conversion: PDK_ROOT is not set (the folder that holds ihp-sg13g2)", file=sys.stderr)
        return 1
    print(f"conversion at tt, {VDD} V, {TEMP_C} degC, extracted core, about 4 minutes of one core")
    try:
        figures = run(arguments.out.resolve(), Path(kit_root) / "ihp-sg13g2")
    except (RunError, OSError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    duty, word = figures["duty"], figures["word"]
    rows = [("Pair duty, edge times",    f"{duty:.6f}"),
            ("Duty word",                f"{word:.6f}  ({round(word * 65536)} of 65536)"),
            ("Word against edge times",  f"{figures['word_error_counts']:.2f} counts"),
            ("Untrimmed reading",        f"{untrimmed_c(duty):.2f} degC"),
            ("Nominal line",             f"duty {NOMINAL_DUTY_27C} at {TEMP_C} degC, through 0 K")]
    print()
    for label, value in rows:
        print(f"  {label:<26}{value}")
    print(f"\nrun folder: {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

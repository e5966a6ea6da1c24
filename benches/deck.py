#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# deck.py    a deck run as a command bench, repeated after solver stops
# ---------------------------------------------------------------------------

"""Run a whole-sensor deck for one corner or sample, then its measurement.

The deck gets the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the kit's
1.2 V cells before its .end line, runs in $SIGNOFF_DIR, and is run again with
a smaller step cap when the solver stops. With --strobe the run ends 10 us
after that node first rises. The post command then runs from the project's
root, as a deck bench's post line would.

    deck.py benches/mismatch.sp --strobe valid_dem --post "python3 python/measure.py reading mismatch mismatch.txt"
"""

from __future__ import annotations

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from tayra import solver  # noqa: E402


PROJECT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$")
FIGURE = re.compile(r"^\s*[a-z][a-z_0-9]* = [-+0-9.eE]+\s*$")


class DeckError(RuntimeError):
    """A deck that could not be prepared, simulated or measured."""


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"${name} is not set; run the bench through signoff")
    return value


def inlined(text: str, depth: int = 0) -> str:
    """Text with every .include of a project file replaced by that file.

    ngspice does not resolve $ROOT, and d_cosim's model line in the shared
    logic drive names its library through it, so project files are inlined.
    """
    if depth > 8:
        raise DeckError("project includes nest deeper than 8 levels")
    lines = []
    for line in text.splitlines():
        match = PROJECT_INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        path = ROOT / match[1]
        if not path.is_file():
            raise DeckError(f"{path} is missing")
        lines.append(inlined(path.read_text(), depth + 1))
    return "\n".join(lines)


def prepared(deck: Path, kit: Path) -> str:
    """The deck with the corner's models and cells before its .end line."""
    if not deck.is_file():
        raise DeckError(f"{deck} is missing")
    title, _, body = deck.read_text().partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise DeckError(f"{deck} has no title line")
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    includes = [f".include {environment('SIGNOFF_HEADER')}",
                f".include {environment('SIGNOFF_NETLIST')}",
                f".include {stdcells}"]

    # after the deck's own lines, as signoff places them, so that the
    # corner's .param lines win over any default in the deck
    lines = inlined(body).split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError(f"{deck} has no .end line")
    return "\n".join([title] + lines[:ends[-1]] + includes + lines[ends[-1]:])


CAP = re.compile(r"^[0-9]+(\.[0-9]+)?n$")


def step_caps(text: str) -> tuple[str, ...]:
    """Step caps from a list such as '100n,90n', largest first."""
    caps = tuple(item.strip() for item in text.split(","))
    if not all(CAP.match(cap) for cap in caps):
        raise DeckError(f"step caps must be in ns, such as 100n,90n (got '{text}')")
    values = [float(cap[:-1]) for cap in caps]
    if values != sorted(values, reverse=True) or len(set(values)) != len(values):
        raise DeckError(f"step caps must fall from one run to the next (got '{text}')")
    return caps


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="deck.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--post", default="", help="measurement command, run from the project's root")
    parser.add_argument("--caps", default=",".join(solver.STEP_CAPS),
                        help="step caps to run with in turn, with commas between them")
    parser.add_argument("--strobe", default=None,
                        help="node whose first rise ends the run, after a margin")
    arguments = parser.parse_args(argv)

    try:
        caps = step_caps(arguments.caps)
        folder = Path(environment("SIGNOFF_DIR"))
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
        text = prepared(ROOT / arguments.deck if not arguments.deck.is_absolute() else arguments.deck, kit)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        name = arguments.deck.stem
        attempts = solver.run(folder, name, text, dict(os.environ, PDK="ihp-sg13g2"), caps,
                              strobe=arguments.strobe)
    except (DeckError, solver.SolverError, OSError) as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    print(f"deck: {arguments.deck.name} {solver.describe(attempts)}")

    # figures that the deck itself printed
    for line in attempts[-1].log.read_text(errors="replace").splitlines():
        if FIGURE.match(line):
            print(line.strip())

    if not arguments.post:
        return 0
    result = subprocess.run(shlex.split(arguments.post), cwd=ROOT, check=False)
    if result.returncode != 0:
        print(f"deck: '{arguments.post}' exited {result.returncode}", file=sys.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

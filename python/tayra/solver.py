# ---------------------------------------------------------------------------
# solver.py    ngspice runs repeated after a solver stop
# ---------------------------------------------------------------------------

"""Run one ngspice deck, and run it again with a smaller step cap if it stops.

Some whole-sensor runs stop with "timestep too small" at a supply ramp, a
control edge or a comparator trip, at a point that moves with any change of
the time steps (design failures, 1.16). A stopped run is repeated with the
next step cap, and the log of every stopped attempt is kept beside the run.

A run given a strobe ends a margin after the strobe first rises, as nothing
that a bench measures lies later; a run whose strobe never rises goes on to
the stop time of its transient.
"""

from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

STEP_CAPS = ("100n", "90n", "80n", "70n")

STOP_SIGN = "Timestep too small"
FAILURE_SIGNS = ("aborted", "Transient op", "failed to load", "could not find a valid modelname")
ERROR_LINE = re.compile(r"^\s*Error\b.*$|^.*\berror:.*$|^.*(Undefined parameter|Unable to open).*$",
                        re.MULTILINE)

TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(\s+uic\s*)$", re.MULTILINE)
STOP_TIME = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")

STROBE = re.compile(r"^[a-z][a-z_0-9]*$")
STROBE_MARGIN = "10u"

# ngspice pauses the transient where the strobe rises, then runs on to the
# margin; a stopped run leaves its strobe low and skips the second part
STROBE_END = """\
{indent}let strobe_time = time[length(time) - 1]
{indent}let strobe_level = v({strobe})[length(time) - 1]
{indent}if strobe_level > 0.5
{indent}  delete all
{indent}  let finish_time = strobe_time + {margin}
{indent}  stop when time > $&finish_time
{indent}  resume
{indent}end
"""


class SolverError(RuntimeError):
    """A run that failed, or stopped at every step cap."""


@dataclass(frozen=True)
class Attempt:
    step: str
    stopped: bool
    stopped_at: float | None
    log: Path


def with_step(deck: str, step: str) -> str:
    """The deck with the step and the step cap of its one transient set to step."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise SolverError(f"the deck needs exactly one 'tran STEP STOP 0 CAP uic' line, found {len(found)}")
    return TRAN.sub(lambda match: f"{match[1]}{step}{match[3]}{step}{match[5]}", deck)


def with_strobe(deck: str, strobe: str | None, margin: str = STROBE_MARGIN) -> str:
    """The deck ending its transient a margin after v(strobe) first rises above 0.5 V."""
    if strobe is None:
        return deck
    if not STROBE.match(strobe):
        raise SolverError(f"'{strobe}' is not a node name that a strobe can take")
    found = list(TRAN.finditer(deck))
    if len(found) != 1:
        raise SolverError(f"the deck needs exactly one 'tran STEP STOP 0 CAP uic' line, found {len(found)}")
    keyword = found[0].start() + found[0][1].index("tran")
    line_start = deck.rfind("\n", 0, keyword) + 1
    line_end = deck.find("\n", keyword)
    line_end = len(deck) if line_end < 0 else line_end + 1
    indent = deck[line_start:keyword]
    line = deck[line_start:line_end].rstrip("\n") + "\n"
    before = f"{indent}stop when v({strobe}) > 0.5\n"
    after = STROBE_END.format(indent=indent, strobe=strobe, margin=margin)
    return deck[:line_start] + before + line + after + deck[line_end:]


def stop_time(log: str) -> float | None:
    match = STOP_TIME.search(log)
    return float(match[1]) if match else None


def run(folder: Path, name: str, deck: str, environment: dict[str, str] | None = None,
        caps: Sequence[str] = STEP_CAPS,
        simulate: Callable[..., subprocess.CompletedProcess] = subprocess.run,
        strobe: str | None = None) -> list[Attempt]:
    """Run folder/name.sp until one attempt passes; return every attempt."""
    if not caps:
        raise SolverError("no step cap to run with")
    deck = with_strobe(deck, strobe)
    attempts: list[Attempt] = []
    log_path = folder / f"{name}.log"
    for step in caps:
        (folder / f"{name}.sp").write_text(with_step(deck, step))
        with open(log_path, "w") as log:
            result = simulate(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, check=False)
        text = log_path.read_text(errors="replace")
        stopped = stop_time(text)
        if STOP_SIGN in text:
            kept = folder / f"{name}.stop_{step}.log"
            log_path.replace(kept)
            attempts.append(Attempt(step, True, stopped, kept))
            continue
        for sign in FAILURE_SIGNS:
            if sign in text:
                raise SolverError(f"{name}: '{sign}' in {log_path}")
        error = ERROR_LINE.search(text)
        if error:
            raise SolverError(f"{name}: '{error[0].strip()}' in {log_path}")
        if result.returncode != 0:
            raise SolverError(f"{name}: ngspice exited {result.returncode}; see {log_path}")
        attempts.append(Attempt(step, False, None, log_path))
        return attempts
    where = ", ".join(_stop_text(attempt) for attempt in attempts)
    raise SolverError(f"{name}: the solver stopped at every step cap ({where}); logs in {folder}")


def _stop_text(attempt: Attempt) -> str:
    if attempt.stopped_at is None:
        return f"stopped with {attempt.step} steps"
    return f"stopped at {attempt.stopped_at * 1e6:.2f} us with {attempt.step} steps"


def describe(attempts: Sequence[Attempt]) -> str:
    """One line on the attempts, for a bench's output."""
    if not attempts:
        raise SolverError("no attempt to describe")
    stops = [_stop_text(attempt) for attempt in attempts if attempt.stopped]
    last = attempts[-1]
    if last.stopped:
        return ", ".join(stops)
    return "; ".join([", ".join(stops), f"ran with {last.step} steps"] if stops else [f"ran with {last.step} steps"])

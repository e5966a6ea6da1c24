#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep.py    whole-sensor points over temperature, supply and ripple
# ---------------------------------------------------------------------------

"""Sign-off command bench for the rows that compare several runs.

Every point simulates the whole sensor under its logic from a rail ramp,
through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and measures the
pair after the discarded first one. Its duty comes from edge times and is
checked against the logic's word, and the run ends 10 us after the word's
strobe. A point that stops in the solver is run again with a smaller step
cap, and each stopped log is kept in its folder.

    sweep.py trim        12 points, two-point trim at 0 and 70 degC, 3.0 V
    sweep.py supply      2.2, 3.0 and 3.6 V at the corner's temperature
    sweep.py ripple      clean, and under a 40 kHz square ripple of 50 mV
    sweep.py headroom    2.2 V against 2.1 V at the corner's temperature
"""

from __future__ import annotations

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from tayra import solver, trim  # noqa: E402
from tayra.edges import EdgeError  # noqa: E402
from tayra.reading import measured_duty, sensitivity_c_per_v  # noqa: E402
from tayra.scale import shift_c  # noqa: E402

TRIM_POINTS = [(temp, 3.0) for temp in (-20, 0, 27, 50, 70, 85)] + \
              [(temp, vdd) for vdd in (2.2, 3.6) for temp in (-20, 27, 85)]
RIPPLE_V = 0.05
HEADROOM_V = 0.1

# Each ngspice run keeps one thread; signoff runs its own simulations beside these.
WORKERS = max(1, min(3, (os.cpu_count() or 2) // 2))

# hold, two pairs and the word, with the slow process's lower bias current;
# below 0 degC the typical second pair ends as late as 699 us (3.0 V)
STOP      = {"ss": "1.1m", "tt": "0.7m", "ff": "0.7m"}
STOP_COLD = {"ss": "1.1m", "tt": "0.8m", "ff": "0.7m"}

SHARED = ["spice/tayra_analog.spice", "benches/common/logic_drive.spice",
          "benches/common/sensor_drive.spice"]

DECK = """tayra-duty point {name}
.include {header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{shared}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

VBAT     BAT      0        PWL(0 0 10u {vdd})
VRIPPLE  BAT      RIPPLED  {ripple}
RBAT     RIPPLED  VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        PWL(0 0 5u {{vddl}})
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p

.control
  set num_threads=1
  save v(xsensor.s1_h) v(xsensor.s2_h) v(cmp) v(valid) v(word)
  tran 100n {stop} 0 100n uic
  rusage all
  let s1    = v(xsensor.s1_h)
  let s2    = v(xsensor.s2_h)
  let cmp   = v(cmp)
  let valid = v(valid)
  let word  = v(word)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata point.txt s1 s2 cmp valid word
.endc
.end
"""

# square ripple about the rail from the start, 40 kHz with 1 us edges
SQUARE = "PULSE({low:g} {high:g} 0 1u 1u 11.5u 25u)"


@dataclass(frozen=True)
class Point:
    name: str
    temp: float
    vdd: float
    ripple: float = 0.0


class SweepError(RuntimeError):
    """A point that could not be simulated or measured."""


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SweepError(f"${name} is not set; run the bench through signoff")
    return value


def shared_text() -> str:
    """The SPICE levels above the cells, with $ROOT resolved."""
    parts = []
    for relative in SHARED:
        path = ROOT / relative
        if not path.is_file():
            raise SweepError(f"{path} is missing")
        parts.append(path.read_text().replace("$ROOT", str(ROOT)))
    return "\n".join(parts)


def ripple_source(amplitude: float) -> str:
    return SQUARE.format(low=-amplitude, high=amplitude) if amplitude else "0"


def run_point(base: Path, point: Point) -> tuple[float, str]:
    folder = base / point.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    process = environment("SIGNOFF_PROCESS")
    if process not in STOP:
        raise SweepError(f"no run length for process '{process}'")
    deck = DECK.format(
        name=point.name, header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
        kit=kit, shared=shared_text(), temp=f"{point.temp:g}", vdd=f"{point.vdd:g}",
        ripple=ripple_source(point.ripple), stop=(STOP_COLD if point.temp < 0 else STOP)[process])

    run_env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        attempts = solver.run(folder, "point", deck, run_env, strobe="valid")
    except solver.SolverError as error:
        raise SweepError(f"point {point.name}: {error}") from None
    try:
        return measured_duty(folder / "point.txt"), solver.describe(attempts)
    except EdgeError as error:
        raise SweepError(f"point {point.name}: {error}") from None


def points(kind: str) -> list[Point]:
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    if kind == "trim":
        return [Point(f"{t:g}C_{v:g}V", t, v) for t, v in TRIM_POINTS]
    if kind == "supply":
        return [Point(f"{v:g}V", temp, v) for v in (2.2, 3.0, 3.6)]
    if kind == "ripple":
        return [Point("clean", temp, vdd), Point("square", temp, vdd, RIPPLE_V)]
    if kind == "headroom":
        return [Point(f"{vdd:g}V", temp, vdd), Point(f"{vdd - HEADROOM_V:g}V", temp, vdd - HEADROOM_V)]
    raise SweepError(f"unknown sweep '{kind}' (trim, supply, ripple or headroom)")


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: sweep.py trim|supply|ripple|headroom", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        wanted = points(kind)
        base = Path(environment("SIGNOFF_DIR"))
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {point: pool.submit(run_point, base, point) for point in wanted}
    duties, runs, failures = {}, {}, []
    for point, future in futures.items():
        try:
            duties[point], runs[point] = future.result()
        except SweepError as error:
            failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"sweep: {failure}", file=sys.stderr)
        print(f"sweep: {len(failures)} of {len(wanted)} points failed", file=sys.stderr)
        return 1

    for point, duty in duties.items():
        print(f"point {point.name} at {point.temp:g} degC, {point.vdd:g} V: duty {duty:.6f} ({runs[point]})")

    try:
        if kind == "trim":
            results = base / "results.csv"
            rows = [",".join(trim.HEADER)] + [f"{point.temp:g},{point.vdd:g},{duty:.9f}"
                                              for point, duty in duties.items()]
            results.write_text("\n".join(rows) + "\n")
            return trim.main([str(results)])
        if kind == "supply":
            figure = sensitivity_c_per_v({point.vdd: duties[point] for point in wanted}, wanted[0].temp)
            print(f"sensitivity_c_per_v = {figure:.4f}")
        else:
            reference, shifted = (duties[point] for point in wanted)
            print(f"shift_c = {abs(shift_c(shifted, reference, wanted[0].temp)):.4f}")
    except (ValueError, EdgeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

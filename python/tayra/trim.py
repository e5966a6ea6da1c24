# ---------------------------------------------------------------------------
# trim.py    two-point trim of the duty reading
# ---------------------------------------------------------------------------

"""Two-point trim of the duty against temperature.

The duty is proportional to absolute temperature, so the reading is a
straight line through the duties measured at the two trim temperatures.
A results file is CSV with the header temp_c,vdd_v,duty and one row per
simulated point.
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

TRIM_TEMPS_C = (0.0, 70.0)
TRIM_VDD_V = 3.0
HEADER = ("temp_c", "vdd_v", "duty")


class TrimError(ValueError):
    """A results file or a trim that can't be used."""


@dataclass(frozen=True)
class Point:
    temp_c: float
    vdd_v: float
    duty: float


@dataclass(frozen=True)
class Line:
    """temp_c = slope * duty + offset"""

    slope: float
    offset: float

    def reading(self, duty: float) -> float:
        return self.slope * duty + self.offset


def fit(first: Point, second: Point) -> Line:
    """The trim line through two points, given in either order."""
    if first.temp_c == second.temp_c:
        raise TrimError("the two trim points share one temperature")
    if first.duty == second.duty:
        raise TrimError("the two trim points share one duty")
    slope = (second.temp_c - first.temp_c) / (second.duty - first.duty)
    if slope <= 0:
        raise TrimError(f"the duty falls with temperature (slope {slope:.4g} degC per unit duty); "
                        "a PTAT duty must rise")
    return Line(slope, first.temp_c - slope * first.duty)


def trim_points(points: list[Point], temps_c: tuple[float, float] = TRIM_TEMPS_C,
                vdd_v: float = TRIM_VDD_V) -> tuple[Point, Point]:
    chosen = []
    for temp in temps_c:
        matches = [point for point in points
                   if math.isclose(point.temp_c, temp) and math.isclose(point.vdd_v, vdd_v)]
        if len(matches) != 1:
            raise TrimError(f"{len(matches)} results at {temp:g} degC and {vdd_v:g} V, expected one")
        chosen.append(matches[0])
    return chosen[0], chosen[1]


def errors(points: list[Point], temps_c: tuple[float, float] = TRIM_TEMPS_C,
           vdd_v: float = TRIM_VDD_V) -> list[tuple[Point, float]]:
    """Each point with its reading error in degC after the trim."""
    line = fit(*trim_points(points, temps_c, vdd_v))
    return [(point, line.reading(point.duty) - point.temp_c) for point in points]


def error_max(points: list[Point], temps_c: tuple[float, float] = TRIM_TEMPS_C,
              vdd_v: float = TRIM_VDD_V) -> float:
    return max(abs(error) for _, error in errors(points, temps_c, vdd_v))


def read_results(path: str | Path) -> list[Point]:
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such results file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(field.strip() for field in rows[0]) != HEADER:
        raise TrimError(f"{path}: the first line must be {','.join(HEADER)}")

    points = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(HEADER):
            raise TrimError(f"{path}:{number}: {len(row)} fields, expected {len(HEADER)}")
        try:
            temp, vdd, duty = (float(field) for field in row)
        except ValueError:
            raise TrimError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in (temp, vdd, duty)):
            raise TrimError(f"{path}:{number}: value is not finite")
        if not 0.0 < duty < 1.0:
            raise TrimError(f"{path}:{number}: duty {duty} lies outside 0 to 1")
        if any(math.isclose(point.temp_c, temp) and math.isclose(point.vdd_v, vdd)
               for point in points):
            raise TrimError(f"{path}:{number}: a second result at {temp:g} degC and {vdd:g} V")
        points.append(Point(temp, vdd, duty))
    if not points:
        raise TrimError(f"{path}: no results")
    return points


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Two-point trim of simulated duties.")
    parser.add_argument("results", type=Path, help="CSV with temp_c,vdd_v,duty")
    arguments = parser.parse_args(argv)
    try:
        points = read_results(arguments.results)
        table = errors(points)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for point, error in table:
        print(f"point {point.temp_c:g} degC {point.vdd_v:g} V: error {error:+.3f} degC")
    print(f"error_max_c = {max(abs(error) for _, error in table):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

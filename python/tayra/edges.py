# ---------------------------------------------------------------------------
# edges.py    edge times from an ngspice transient table
# ---------------------------------------------------------------------------

"""Read the table that ngspice's wrdata writes and find edge times in it.

The benches write with ``set wr_singlescale`` and ``set wr_vecnames``, so the
file holds one header line of vector names, the first being time, and one row
of numbers per time point.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path


class EdgeError(ValueError):
    """A table that can't be read, or an edge that isn't there."""


@dataclass(frozen=True)
class Table:
    names: tuple[str, ...]
    columns: dict[str, list[float]]

    @property
    def time(self) -> list[float]:
        return self.columns[self.names[0]]

    def column(self, name: str) -> list[float]:
        key = name.lower()
        for candidate in self.names:
            if candidate.lower() == key:
                return self.columns[candidate]
        raise EdgeError(f"no column '{name}' in the table (has {', '.join(self.names)})")


def read_table(path: str | Path) -> Table:
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise EdgeError(f"{path}: too short to hold a transient")

    names = tuple(lines[0])
    if any(_is_number(name) for name in names):
        raise EdgeError(f"{path}: the first line holds no vector names")
    if len(set(name.lower() for name in names)) != len(names):
        raise EdgeError(f"{path}: repeated vector names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise EdgeError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise EdgeError(f"{path}:{number}: not a number ({error})") from None
        if not all(math.isfinite(value) for value in row):
            raise EdgeError(f"{path}:{number}: value is not finite")
        rows.append(row)

    time = [row[0] for row in rows]
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise EdgeError(f"{path}:{index + 2}: time runs backwards")

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Table(names, columns)


def crossings(time: list[float], values: list[float], threshold: float,
              direction: str) -> list[float]:
    """Times at which values cross threshold, interpolated linearly.

    direction is "rise" or "fall". A sample that sits exactly on the
    threshold counts once, on the side it leaves towards.
    """
    if direction not in ("rise", "fall"):
        raise EdgeError(f"direction must be 'rise' or 'fall', not '{direction}'")
    if len(time) != len(values) or len(time) < 2:
        raise EdgeError("time and values differ in length or are too short")

    sign = 1.0 if direction == "rise" else -1.0
    found = []
    below = sign * (values[0] - threshold) < 0
    for index in range(1, len(values)):
        now_below = sign * (values[index] - threshold) < 0
        if below and not now_below:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            fraction = (threshold - v0) / (v1 - v0) if v1 != v0 else 1.0
            found.append(t0 + fraction * (t1 - t0))
        below = now_below
    return found


def first_after(edges: list[float], start: float) -> float:
    """The first edge strictly after start."""
    for edge in edges:
        if edge > start:
            return edge
    raise EdgeError(f"no edge after {start:.9g} s")


def worst(values: list[float]) -> float:
    """The value of largest magnitude, with its sign."""
    if not values:
        raise EdgeError("no values to pick a worst from")
    return max(values, key=abs)


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def midpoint(values: list[float]) -> float:
    """Half-way level of a logic column."""
    low, high = min(values), max(values)
    if high - low <= 0:
        raise EdgeError("a logic column never switches")
    return 0.5 * (low + high)


def value_at(time: list[float], values: list[float], when: float) -> float:
    """Value at a time, interpolated linearly."""
    if not time[0] <= when <= time[-1]:
        raise EdgeError(f"{when:.9g} s lies outside the transient")
    for index in range(1, len(time)):
        if time[index] >= when:
            t0, t1 = time[index - 1], time[index]
            if t1 == t0:
                return values[index]
            fraction = (when - t0) / (t1 - t0)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]

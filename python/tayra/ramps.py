# ---------------------------------------------------------------------------
# ramps.py    where each ramp starts against the edge that its count starts at
# ---------------------------------------------------------------------------

"""Start of the C1 and C2 ramps against their counted edges.

Each ramp should start at the edge that its counter counts from: the whole
of IS should enter the capacitor there, and nothing before. The start of a
ramp is the time at which a least-squares straight line, fitted to the
middle of the ramp, crosses the level that the capacitor held before the
ramp (zero: C1 is shorted to VSS by S1, C2 to V_BE2 by S2). The fit leaves
out the switching transient at the start and the comparator trip at the
end, so the switches' resistance and charge, which move the charge the
capacitor holds at the edge, show as a shift of the line and not as its
slope.

C1 is read as V_C1 against VSS, C2 as V_C2 - V_BE2. The offset is the
intercept minus the counted edge, in seconds: negative when the capacitor
already held charge at the edge (the ramp started early), positive when
charge was taken off it (the ramp started late).
"""

from __future__ import annotations

from typing import TYPE_CHECKING

from tayra.edges import EdgeError, Table, worst

if TYPE_CHECKING:
    from tayra.conversion import Conversion

# share of the span from the counted edge to the trip that the fit covers
FIT_FROM = 0.2
FIT_TO = 0.8
# fewest table points that the fit accepts
MIN_POINTS = 8


def ramp_start(time: list[float], values: list[float], edge: float, trip: float,
               level: float = 0.0, fit_from: float = FIT_FROM, fit_to: float = FIT_TO,
               min_points: int = MIN_POINTS) -> float:
    """Intercept of the fitted line with level, minus edge, in seconds."""
    if len(time) != len(values):
        raise EdgeError("time and values differ in length")
    if not 0.0 <= fit_from < fit_to <= 1.0:
        raise EdgeError(f"fit span {fit_from:g} to {fit_to:g} is not inside the ramp")
    if not trip > edge:
        raise EdgeError(f"the trip at {trip:.9g} s does not follow the edge at {edge:.9g} s")
    span = trip - edge
    low, high = edge + fit_from * span, edge + fit_to * span
    # times taken from the edge, so the sums keep their precision
    points = [(when - edge, value - level) for when, value in zip(time, values)
              if low <= when <= high]
    if len(points) < min_points:
        raise EdgeError(f"{len(points)} points on the ramp from {edge:.9g} s, "
                        f"at least {min_points} are needed for its fit")
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    s_tt = sum((t - mean_t) ** 2 for t, _ in points)
    s_tv = sum((t - mean_t) * (v - mean_v) for t, v in points)
    if s_tt <= 0.0:
        raise EdgeError(f"the ramp from {edge:.9g} s has no time span to fit")
    slope = s_tv / s_tt
    if slope <= 0.0:
        raise EdgeError(f"the ramp from {edge:.9g} s does not rise")
    # the line v = mean_v + slope * (t - mean_t) meets zero at:
    return mean_t - mean_v / slope


def offsets(table: Table, found: list[Conversion], vc1: str = "vc1", vc2: str = "vc2",
            vbe2: str = "vbe2") -> list[tuple[float, float]]:
    """(C1, C2) start offsets of each conversion, in seconds."""
    if not found:
        raise EdgeError("no conversion to take the ramps from")
    time = table.time
    c1 = table.column(vc1)
    c2 = [top - bottom for top, bottom in zip(table.column(vc2), table.column(vbe2))]
    return [(ramp_start(time, c1, conversion.start_c1, conversion.end_c1),
             ramp_start(time, c2, conversion.start_c2, conversion.end_c2))
            for conversion in found]


def figures(table: Table, found: list[Conversion], vc1: str = "vc1", vc2: str = "vc2",
            vbe2: str = "vbe2") -> dict[str, float]:
    """The ramp-start figures of the last two conversions (the measured pair), in ns.

    ramp_start_c1_ns and ramp_start_c2_ns are the largest magnitudes over
    the pair; the _signed figures carry the sign of that worst offset, and
    _first and _second the offset of each conversion.
    """
    if len(found) < 2:
        raise EdgeError(f"{len(found)} conversions, a pair needs two")
    measured = offsets(table, found[-2:], vc1, vc2, vbe2)
    result = {}
    for index, name in enumerate(("c1", "c2")):
        values = [pair[index] * 1e9 for pair in measured]
        signed = worst(values)
        result[f"ramp_start_{name}_ns"] = abs(signed)
        result[f"ramp_start_{name}_signed_ns"] = signed
        result[f"ramp_start_{name}_first_ns"] = values[0]
        result[f"ramp_start_{name}_second_ns"] = values[1]
    return result

# ---------------------------------------------------------------------------
# switching.py    disturbances of the core at its control edges
# ---------------------------------------------------------------------------

"""Figures of the switching of a conversion run.

IS must stay near V_BE1 while S3 breaks between targets, V_BE2 must not dip
below the level it holds at the end of Phi2, PB and PC must stay put after
every control edge and comparator trip, V_BE2 must have settled by the
end of Phi3, and every unit source of the mirrors must keep its headroom. All
five are read from the transient table of a conversion.
"""

from __future__ import annotations

from typing import TYPE_CHECKING

from tayra.edges import EdgeError, Table, crossings, midpoint, value_at

if TYPE_CHECKING:
    from tayra.conversion import Conversion

SETTLE_SPAN = 2e-6
EDGE_GUARD = 20e-9

LEVEL_BEFORE_TRIP = 100e-9

# Edges closer than this are one event.
EVENT_MERGE = 20e-9
KICK_WINDOW = 20e-6

# VDDA less the drain of each PB-gated unit source: MQ1, MI, MK and MD of
# tayra_bjt, MP1 and MP2 of tayra_bias.
SOURCE_DRAIN_COLUMNS = ["sd_q1", "sd_i", "sd_k", "sd_d", "sd_p1", "sd_p2"]


def break_windows(table: Table, steer_columns: list[str]) -> list[tuple[float, float]]:
    """Intervals in which none of the S3 drives is high."""
    if not steer_columns:
        raise EdgeError("no S3 drive columns given")
    time = table.time
    drives = [table.column(name) for name in steer_columns]
    thresholds = [midpoint(values) for values in drives]

    windows = []
    start = None
    for index, when in enumerate(time):
        open_now = all(values[index] < threshold for values, threshold in zip(drives, thresholds))
        if open_now and start is None:
            start = when
        elif not open_now and start is not None:
            windows.append((start, when))
            start = None
    if start is not None:
        windows.append((start, time[-1]))
    return windows


def stray_v(table: Table, node: str, reference: str,
            windows: list[tuple[float, float]]) -> float:
    """Largest distance of node from reference inside the windows."""
    if not windows:
        raise EdgeError("S3 never breaks in this run")
    time, values, against = table.time, table.column(node), table.column(reference)
    worst = None
    for start, end in windows:
        # a window ends on the first point with a target closed, which is not part of it
        inside = [abs(value - ref) for when, value, ref in zip(time, values, against)
                  if start <= when < end]
        if inside:
            distance = max(inside)
            worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise EdgeError("no table point falls inside a break of S3")
    return worst


def vbe2_dip_v(table: Table, found: list[Conversion], column: str) -> float:
    """Largest fall of V_BE2 below its level at the end of Phi2.

    The level is taken just before the C1 trip, and the fall is looked for
    from there to the start of the next conversion (or the end of this one's
    C2 phase).
    """
    if not found:
        raise EdgeError("no conversion to take V_BE2 from")
    time, values = table.time, table.column(column)
    worst = 0.0
    for index, conversion in enumerate(found):
        level = value_at(time, values, conversion.end_c1 - LEVEL_BEFORE_TRIP)
        until = found[index + 1].start_c1 if index + 1 < len(found) else conversion.end_c2
        lowest = min([value for when, value in zip(time, values)
                      if conversion.end_c1 <= when <= until] + [level])
        worst = max(worst, level - lowest)
    return worst


def vbe2_settle_v(table: Table, found: list[Conversion], column: str,
                  steer_c2: str = "st2") -> float:
    """Largest change of V_BE2 over the last 2 us of Phi3.

    Phi3 ends where S3 first reaches for V_C2 (its C2 line rises, while S2
    still holds V_C2 at V_BE2); the window stops just short of that edge, so
    none of its injection is counted.
    """
    if not found:
        raise EdgeError("no conversion to take V_BE2 from")
    time, values = table.time, table.column(column)
    steer = table.column(steer_c2)
    reaches = crossings(time, steer, midpoint(steer), "rise")
    worst = 0.0
    for conversion in found:
        before = [edge for edge in reaches if conversion.end_c1 < edge <= conversion.start_c2]
        if not before:
            raise EdgeError(f"S3 never reaches for V_C2 in the conversion at "
                            f"{conversion.start_c1:.9g} s")
        end = before[-1] - EDGE_GUARD
        start = end - SETTLE_SPAN
        if start <= conversion.end_c1:
            raise EdgeError(f"Phi3 of the conversion at {conversion.start_c1:.9g} s is shorter "
                            "than its settling span")
        worst = max(worst, abs(value_at(time, values, end) - value_at(time, values, start)))
    return worst


def events(table: Table, columns: list[str], after: float) -> list[float]:
    """Times at which any of the columns switches, either way, from after on."""
    if not columns:
        raise EdgeError("no control columns given")
    time = table.time
    found = []
    for name in columns:
        values = table.column(name)
        threshold = midpoint(values)
        found += crossings(time, values, threshold, "rise")
        found += crossings(time, values, threshold, "fall")
    found = sorted(when for when in found if when >= after)

    merged = []
    for when in found:
        if not merged or when - merged[-1] > EVENT_MERGE:
            merged.append(when)
    if not merged:
        raise EdgeError("no control edge in the run")
    return merged


def kick_v(table: Table, column: str, edges: list[float], reference: str | None = None,
           window: float = KICK_WINDOW) -> float:
    """Largest move of a bias line after an edge, against its value just
    before the edge, up to the next edge or the end of the window.

    With a reference column the line is taken against it: PB and PC are
    measured from VDDA, which the mirrors' sources sit on.
    """
    time, values = table.time, table.column(column)
    if reference is not None:
        values = [value - base for value, base in zip(values, table.column(reference))]
    worst = 0.0
    for index, edge in enumerate(edges):
        before = value_at(time, values, max(time[0], edge - EVENT_MERGE))
        until = min(edge + window, time[-1])
        if index + 1 < len(edges):
            until = min(until, edges[index + 1] - EVENT_MERGE)
        moves = [abs(value - before) for when, value in zip(time, values) if edge <= when <= until]
        if moves:
            worst = max(worst, max(moves))
    return worst


def source_drain_min_v(table: Table, columns: list[str], after: float) -> float:
    """Least source-to-drain voltage of the unit sources from after on.

    Each column holds VDDA less the drain of one unit source, so the least
    value over every column is the source nearest to the edge of saturation.
    """
    if not columns:
        raise EdgeError("no source-to-drain columns given")
    time = table.time
    least = None
    for name in columns:
        inside = [value for when, value in zip(time, table.column(name)) if when >= after]
        if not inside:
            raise EdgeError(f"no table point of '{name}' from {after:.9g} s on")
        lowest = min(inside)
        least = lowest if least is None else min(least, lowest)
    return least


def figures(table: Table, found: list[Conversion], s1: str = "s1", s2: str = "s2",
            cmp: str = "cmp") -> dict[str, float]:
    """The switching figures, in mV, uV and V, from the first conversion on."""
    after = found[0].start_c1
    windows = [window for window in break_windows(table, ["st0", "st1", "st2"])
               if window[0] >= after]
    edges = events(table, [s1, s2, "st0", "st1", "st2", "ka", "mux", "chop", cmp], after)
    return {
        "is_stray_mv": 1e3 * stray_v(table, "is", "vbe1", windows),
        "vbe2_dip_mv": 1e3 * vbe2_dip_v(table, found, "vbe2"),
        "bias_kick_mv": 1e3 * max(kick_v(table, "pb", edges, "supply"),
                                  kick_v(table, "pc", edges, "supply")),
        "vbe2_settle_uv": 1e6 * vbe2_settle_v(table, found, "vbe2"),
        "source_drain_min_v": source_drain_min_v(table, SOURCE_DRAIN_COLUMNS, after),
    }

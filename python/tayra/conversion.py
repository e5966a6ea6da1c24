# ---------------------------------------------------------------------------
# conversion.py    pair duties from edge times, against the duty word
# ---------------------------------------------------------------------------

"""Edge-time duty of every chopped pair in a conversion transient.

A charge phase runs from the edge that opens its shorting switch (S1 for C1,
S2 for C2) to the next rising edge of the comparator. The counts and edge
times of the two conversions of a pair are summed before the one division,
as the logic does.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from tayra import ramps, switching
from tayra.edges import (EdgeError, Table, crossings, first_after, midpoint, read_table,
                         value_at, worst)
from tayra.scale import untrimmed_c

CLOCK_HZ = 8e6


@dataclass(frozen=True)
class Conversion:
    start_c1: float
    end_c1: float
    start_c2: float
    end_c2: float

    @property
    def t_vbe(self) -> float:
        return self.end_c1 - self.start_c1

    @property
    def t_dvbe(self) -> float:
        return self.end_c2 - self.start_c2


@dataclass(frozen=True)
class Pair:
    first: Conversion
    second: Conversion

    @property
    def t_vbe(self) -> float:
        return self.first.t_vbe + self.second.t_vbe

    @property
    def t_dvbe(self) -> float:
        return self.first.t_dvbe + self.second.t_dvbe

    @property
    def duty(self) -> float:
        return self.t_dvbe / (self.t_vbe + self.t_dvbe)

    @property
    def end(self) -> float:
        return self.second.end_c2


@dataclass(frozen=True)
class Word:
    time: float
    duty: float



def conversions(table: Table, s1: str, s2: str, cmp: str,
                c2_edge: tuple[str, str] | None = None) -> list[Conversion]:
    """Every complete conversion, in order.

    s1 and s2 are the switch drives (high closes), cmp the comparator output.
    The C1 count starts where S1 opens. The C2 count starts where S2 opens,
    or at c2_edge, a (column, "rise" or "fall") pair, when the logic counts
    from another edge (S3's V_C2 drive rising, for one).
    """
    time = table.time
    s1_values, cmp_values = table.column(s1), table.column(cmp)
    c2_column, c2_direction = c2_edge if c2_edge is not None else (s2, "fall")
    c2_values = table.column(c2_column)
    opens_c1 = crossings(time, s1_values, midpoint(s1_values), "fall")
    opens_c2 = crossings(time, c2_values, midpoint(c2_values), c2_direction)
    trips = crossings(time, cmp_values, midpoint(cmp_values), "rise")

    found = []
    for start_c1 in opens_c1:
        later = [edge for edge in opens_c2 if edge > start_c1]
        if not later:
            break
        start_c2 = later[0]
        try:
            end_c1 = first_after(trips, start_c1)
            end_c2 = first_after(trips, start_c2)
        except EdgeError:
            break
        if not start_c1 < end_c1 < start_c2 < end_c2:
            raise EdgeError(f"phase edges out of order in the conversion at {start_c1:.9g} s")
        found.append(Conversion(start_c1, end_c1, start_c2, end_c2))
    return found


def pairs(found: list[Conversion]) -> list[Pair]:
    return [Pair(found[index], found[index + 1]) for index in range(0, len(found) - 1, 2)]


WORD_SETTLE = 40e-9


def words(table: Table, valid: str, word: str) -> list[Word]:
    """The duty word at each valid strobe, read 40 ns after the strobe rises,
    once the word's bits have settled."""
    time = table.time
    valid_values, word_values = table.column(valid), table.column(word)
    rises = crossings(time, valid_values, midpoint(valid_values), "rise")
    return [Word(rise, value_at(time, word_values, rise + WORD_SETTLE)) for rise in rises
            if rise + WORD_SETTLE <= time[-1]]



def word_errors(found_pairs: list[Pair], found_words: list[Word],
                clock_hz: float = CLOCK_HZ) -> list[float]:
    """Each word against the last pair completed before it, in clock counts."""
    if not found_words:
        raise EdgeError("the logic gave no duty word")
    errors = []
    for word in found_words:
        done = [pair for pair in found_pairs if pair.end < word.time]
        if not done:
            raise EdgeError(f"word at {word.time:.9g} s follows no complete pair")
        pair = done[-1]
        total_counts = (pair.t_vbe + pair.t_dvbe) * clock_hz
        errors.append((word.duty - pair.duty) * total_counts)
    return errors


def parse_edge(text: str) -> tuple[str, str]:
    """A COLUMN:DIRECTION edge name, direction rise or fall."""
    column, _, direction = text.partition(":")
    if not column or direction not in ("rise", "fall"):
        raise EdgeError(f"edge '{text}' is not COLUMN:rise or COLUMN:fall")
    return column, direction


def found_pairs_conversions(found_pairs: list[Pair]) -> list[Conversion]:
    """The conversions of the pairs, in order."""
    return [conversion for pair in found_pairs for conversion in (pair.first, pair.second)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Pair duties and word error of a conversion run.")
    parser.add_argument("table", type=Path, help="wrdata table of the run")
    parser.add_argument("--s1", default="s1")
    parser.add_argument("--s2", default="s2")
    parser.add_argument("--cmp", default="cmp")
    parser.add_argument("--valid", default="valid")
    parser.add_argument("--word", default="word")
    parser.add_argument("--switching", action="store_true",
                        help="also the switching figures, from columns is, vbe1, vbe2, pb, pc, "
                             "st0, st1, st2, ka, mux, chop and sd_q1, sd_i, sd_k, sd_d, sd_p1, "
                             "sd_p2")
    parser.add_argument("--ramps", action="store_true",
                        help="also the start of each ramp against its counted edge, from columns "
                             "vc1, vc2 and vbe2")
    parser.add_argument("--c2-edge", default=None, metavar="COLUMN:DIRECTION",
                        help="the edge that the C2 count starts at, for example st2:rise "
                             "(default: S2 opening, the fall of --s2)")
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    arguments = parser.parse_args(argv)

    try:
        c2_edge = parse_edge(arguments.c2_edge) if arguments.c2_edge else None
        table = read_table(arguments.table)
        found = conversions(table, arguments.s1, arguments.s2, arguments.cmp, c2_edge)
        found_pairs = pairs(found)
        if len(found_pairs) < 2:
            raise EdgeError(f"{len(found_pairs)} complete pairs, at least two are needed")
        found_words = words(table, arguments.valid, arguments.word)
        errors = word_errors(found_pairs, found_words, arguments.clock_hz)
        if arguments.switching:
            figures = switching.figures(table, found, arguments.s1, arguments.s2, arguments.cmp)
        if arguments.ramps:
            ramp_figures = ramps.figures(table, found_pairs_conversions(found_pairs))
    except EdgeError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    for number, pair in enumerate(found_pairs, start=1):
        print(f"pair{number}_t_vbe_us = {pair.t_vbe * 1e6 / 2:.4f}")
        print(f"pair{number}_t_dvbe_us = {pair.t_dvbe * 1e6 / 2:.4f}")
        print(f"pair{number}_duty = {pair.duty:.6f}")
    print(f"pair_step = {found_pairs[1].duty - found_pairs[0].duty:.3e}")
    for word in found_words:
        print(f"word = {word.duty:.6f}")
    if arguments.switching:
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    if arguments.ramps:
        for name, value in ramp_figures.items():
            print(f"{name} = {value:.2f}")
    print(f"duty = {found_pairs[-1].duty:.6f}")
    print(f"reading_c = {untrimmed_c(found_pairs[-1].duty):.3f}")
    print(f"word_error_counts = {abs(worst(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

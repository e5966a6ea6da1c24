# ---------------------------------------------------------------------------
# reading.py    duties and readings of bench runs under the logic
# ---------------------------------------------------------------------------

"""Duty of the pairs that a bench run measures, checked against the logic.

Every bench runs the sensor under its logic from a rail ramp. The logic
discards the first pair after en rises, so a run's measured pairs are the
ones after it: one pair, or the nine of a DEM cycle. Their duty comes from
summed edge times, and the logic's word for the same pairs must agree with
it, else the run is void.
"""

from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

from tayra.conversion import CLOCK_HZ, Pair, conversions, pairs, words
from tayra.edges import EdgeError, read_table
from tayra.scale import shift_c, untrimmed_c

# the limit of the conversion row, in counts of the 8 MHz clock
WORD_TOLERANCE_COUNTS = 2.5
DEM_PAIRS = 9


def summed_duty(found: list[Pair]) -> float:
    t_vbe = sum(pair.t_vbe for pair in found)
    t_dvbe = sum(pair.t_dvbe for pair in found)
    return t_dvbe / (t_vbe + t_dvbe)


def measured_duty(path: Path, measured: int = 1, valid: str = "valid", word: str = "word",
                  clock_hz: float = CLOCK_HZ) -> float:
    """Duty of the measured pairs of one run, after the discarded first pair.

    The word strobed after the last measured pair must match the edge-time
    duty of those pairs to WORD_TOLERANCE_COUNTS clock counts of one pair.
    The logic's latency from each comparator edge to its count adds the same
    few counts to every pair, so a DEM word over nine pairs is held to the
    pair's tolerance on its counts a pair, not on the sum of all nine.
    """
    table = read_table(path)
    found = pairs(conversions(table, "s1", "s2", "cmp"))
    if len(found) < 1 + measured:
        raise EdgeError(f"{path}: {len(found)} pairs, the discarded one and {measured} "
                        "measured are needed")
    kept = found[1:1 + measured]
    duty = summed_duty(kept)

    end = kept[-1].end
    later = [found_word for found_word in words(table, valid, word) if found_word.time > end]
    if not later:
        raise EdgeError(f"{path}: no word from the logic after the measured pairs")
    counts_a_pair = sum(pair.t_vbe + pair.t_dvbe for pair in kept) * clock_hz / measured
    error = (later[0].duty - duty) * counts_a_pair
    if abs(error) > WORD_TOLERANCE_COUNTS:
        raise EdgeError(f"{path}: the logic's word {later[0].duty:.6f} differs from the edge "
                        f"duty {duty:.6f} by {error:.2f} counts a pair")
    return duty


def sensitivity_c_per_v(duties: dict[float, float], temp_c: float) -> float:
    """Largest reading change per volt between any two supplies."""
    if len(duties) < 2:
        raise EdgeError("a supply sensitivity needs two supplies at least")
    worst = 0.0
    for (low, duty_low), (high, duty_high) in itertools.combinations(sorted(duties.items()), 2):
        change = abs(shift_c(duty_high, duty_low, temp_c)) / (high - low)
        worst = max(worst, change)
    return worst


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Readings from bench tables.")
    parser.add_argument("kind", choices=["pair", "supply", "shift", "mismatch"])
    parser.add_argument("tables", nargs="+", type=Path)
    parser.add_argument("--temp", type=float, default=27.0, help="temperature of the run, degC")
    parser.add_argument("--vdd", type=float, nargs="*", default=[],
                        help="supply of each table, for kind supply")
    arguments = parser.parse_args(argv)

    try:
        if arguments.kind == "pair":
            if len(arguments.tables) != 1:
                raise EdgeError("give one table")
            print(f"duty = {measured_duty(arguments.tables[0]):.6f}")
        elif arguments.kind == "supply":
            if len(arguments.vdd) != len(arguments.tables):
                raise EdgeError("give one --vdd for each table")
            if len(set(arguments.vdd)) != len(arguments.vdd):
                raise EdgeError("a supply is given twice in --vdd")
            duties = [measured_duty(table) for table in arguments.tables]
            for vdd, duty in zip(arguments.vdd, duties):
                print(f"duty at {vdd:g} V: {duty:.6f}")
            figure = sensitivity_c_per_v(dict(zip(arguments.vdd, duties)), arguments.temp)
            print(f"sensitivity_c_per_v = {figure:.4f}")
        elif arguments.kind == "shift":
            if len(arguments.tables) != 2:
                raise EdgeError("give the reference table, then the shifted one")
            reference, shifted = (measured_duty(table) for table in arguments.tables)
            print(f"duty reference {reference:.6f}, shifted {shifted:.6f}")
            print(f"shift_c = {abs(shift_c(shifted, reference, arguments.temp)):.4f}")
        else:
            if len(arguments.tables) != 1:
                raise EdgeError("give one table of a DEM cycle")
            duty = measured_duty(arguments.tables[0], DEM_PAIRS, "valid_dem", "word_dem")
            print(f"duty_dem = {duty:.6f}")
            print(f"reading_c = {untrimmed_c(duty):.4f}")
    except EdgeError as error:
        print(f"reading: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

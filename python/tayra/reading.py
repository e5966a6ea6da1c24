# ---------------------------------------------------------------------------
# reading.py    temperature readings and shifts from duties
# ---------------------------------------------------------------------------

"""Readings from duties without a trim.

The duty is proportional to absolute temperature, so near a known
temperature a duty change reads as dT = T_K * d(duty) / duty. An untrimmed
reading uses one fixed nominal line through the origin in kelvin.
"""

from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

from tayra.conversion import conversions, pairs
from tayra.edges import EdgeError, read_table

KELVIN = 273.15

# Pair duty at 27 degC, 3.0 V, typical corner, schematic, without mismatch:
# the nine units are then equal, so it is also the DEM cycle's duty.
NOMINAL_DUTY_27C = 0.4546


def shift_c(duty: float, reference: float, temp_c: float) -> float:
    """Reading change in degC of duty against reference at temp_c."""
    if not (0.0 < reference < 1.0 and 0.0 < duty < 1.0):
        raise EdgeError(f"duties {duty} and {reference} must lie between 0 and 1")
    return (temp_c + KELVIN) * (duty - reference) / reference


def sensitivity_c_per_v(duties: dict[float, float], temp_c: float) -> float:
    """Largest reading change per volt between any two supplies."""
    if len(duties) < 2:
        raise EdgeError("a supply sensitivity needs two supplies at least")
    worst = 0.0
    for (low, duty_low), (high, duty_high) in itertools.combinations(sorted(duties.items()), 2):
        change = abs(shift_c(duty_high, duty_low, temp_c)) / (high - low)
        worst = max(worst, change)
    return worst


def untrimmed_c(duty: float, nominal: float = NOMINAL_DUTY_27C) -> float:
    """Reading in degC on the fixed nominal line."""
    return shift_c(duty, nominal, 27.0) + 27.0


def cycle_duty(path: Path, expected_pairs: int) -> float:
    """Duty of all the pairs in one run, from summed edge times."""
    found = pairs(conversions(read_table(path), "s1", "s2", "cmp"))
    if len(found) != expected_pairs:
        raise EdgeError(f"{path}: {len(found)} pairs, expected {expected_pairs}")
    t_vbe = sum(pair.t_vbe for pair in found)
    t_dvbe = sum(pair.t_dvbe for pair in found)
    return t_dvbe / (t_vbe + t_dvbe)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Readings from sweep bench tables.")
    parser.add_argument("kind", choices=["supply", "ripple", "mismatch"])
    parser.add_argument("tables", nargs="+", type=Path)
    parser.add_argument("--temp", type=float, default=27.0, help="temperature of the run, degC")
    parser.add_argument("--vdd", type=float, nargs="*", default=[],
                        help="supply of each table, for kind supply")
    parser.add_argument("--pairs", type=int, default=1, help="pairs in each table")
    arguments = parser.parse_args(argv)

    try:
        duties = [cycle_duty(table, arguments.pairs) for table in arguments.tables]
        if arguments.kind == "supply":
            if len(arguments.vdd) != len(duties):
                raise EdgeError("give one --vdd for each table")
            for vdd, duty in zip(arguments.vdd, duties):
                print(f"duty at {vdd:g} V: {duty:.6f}")
            figure = sensitivity_c_per_v(dict(zip(arguments.vdd, duties)), arguments.temp)
            print(f"sensitivity_c_per_v = {figure:.4f}")
        elif arguments.kind == "ripple":
            if len(duties) != 2:
                raise EdgeError("give the clean table, then the rippled one")
            print(f"duty clean {duties[0]:.6f}, rippled {duties[1]:.6f}")
            print(f"shift_c = {abs(shift_c(duties[1], duties[0], arguments.temp)):.4f}")
        else:
            if len(duties) != 1:
                raise EdgeError("give one table of a DEM cycle")
            print(f"duty_dem = {duties[0]:.6f}")
            print(f"reading_c = {untrimmed_c(duties[0]):.4f}")
    except EdgeError as error:
        print(f"reading: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

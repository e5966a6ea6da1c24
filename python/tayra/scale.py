# ---------------------------------------------------------------------------
# scale.py    readings in degC from duties, without a trim
# ---------------------------------------------------------------------------

"""The duty is proportional to absolute temperature, so near a known
temperature a duty change reads as dT = T_K * d(duty) / duty. An untrimmed
reading uses one fixed nominal line through the origin in kelvin."""

from __future__ import annotations

from tayra.edges import EdgeError

KELVIN = 273.15

# Pair duty at 27 degC, 3.0 V, typical corner, extracted core, without
# mismatch (0.456596 in the conversion bench): the nine units are then equal,
# so it is also the DEM cycle's duty.
NOMINAL_DUTY_27C = 0.4566


def shift_c(duty: float, reference: float, temp_c: float) -> float:
    """Reading change in degC of duty against reference at temp_c."""
    if not (0.0 < reference < 1.0 and 0.0 < duty < 1.0):
        raise EdgeError(f"duties {duty} and {reference} must lie between 0 and 1")
    return (temp_c + KELVIN) * (duty - reference) / reference


def untrimmed_c(duty: float, nominal: float = NOMINAL_DUTY_27C) -> float:
    """Reading in degC on the fixed nominal line."""
    return shift_c(duty, nominal, 27.0) + 27.0

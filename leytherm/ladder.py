"""Trim ladder of the trim resistor, read from its netlist."""

import re
from pathlib import Path

import numpy as np

from .resistors import CODES, code_resistances, read_trim_resistor

NOMINAL_CODE = 64
TRIM_RESISTOR_NETLIST = Path(__file__).resolve().parents[1] / "cells" / "trim_resistor.spice"


def load_trim_resistor(path=TRIM_RESISTOR_NETLIST):
    """Parse cells/trim_resistor.spice, or another netlist of the same form."""
    return read_trim_resistor(path)


def segment_resistances(trim, temp_c=27.0, corner="nom", process="tt"):
    """Card resistance of each string segment XRSEG<k>, indexed by k."""
    segments = {}
    for resistor in trim.resistors:
        match = re.fullmatch(r"XRSEG(\d+)", resistor.name, re.IGNORECASE)
        if match:
            segments[int(match.group(1))] = resistor.resistance(temp_c, corner, process)
    if not segments:
        raise ValueError("the netlist holds no XRSEG segments")
    if sorted(segments) != list(range(len(segments))):
        raise ValueError("XRSEG segments are not numbered 0 to N-1")
    return np.array([segments[index] for index in range(len(segments))])


def ladder_resistances(trim, temp_c=27.0, corner="nom", process="tt"):
    """Sensed tap to RBOT resistance at every code. The tap and group switches carry no
    current, so they are left out."""
    return code_resistances(trim, temp_c, corner, process)


def frequency_steps(resistances):
    """Relative rate step from each code to the next one up, f(k+1)/f(k) - 1.

    The rate goes as 1/R, so every entry is positive on a good ladder.
    """
    resistances = np.asarray(resistances, dtype=float)
    if resistances.shape != (CODES,) or not np.all(np.isfinite(resistances)) or np.any(resistances <= 0):
        raise ValueError(f"expected {CODES} positive resistances")
    return resistances[:-1] / resistances[1:] - 1.0


def trim_range(resistances, nominal_code=NOMINAL_CODE):
    """Rate range from the nominal code as (up, down) fractions: f(127)/f(64) - 1 and 1 - f(0)/f(64)."""
    resistances = np.asarray(resistances, dtype=float)
    frequency_steps(resistances)
    up = resistances[nominal_code] / resistances[-1] - 1.0
    down = 1.0 - resistances[nominal_code] / resistances[0]
    return up, down

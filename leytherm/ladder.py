"""Trim ladder of the trim resistor, read from its netlist."""

import math
import re
from pathlib import Path

import numpy as np

from .resistors import CODES, code_resistances, read_trim_resistor
from .spice import node_voltages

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


# Trim ladder bench measurements

RAIL_TOLERANCE_V = 0.005


def operating_points(log, codes):
    """Node voltages of each code's operating point, printed between 'begin code N' and 'end code N'."""
    blocks = {}
    for match in re.finditer(r"^begin code (\d+)\s*$(.*?)^end code (\d+)\s*$", log, re.MULTILINE | re.DOTALL):
        if match.group(1) == match.group(3):
            blocks[int(match.group(1))] = match.group(2)
    points = {}
    for code in codes:
        if code not in blocks:
            raise ValueError(f"no operating point printed for code {code}")
        nodes = node_voltages(blocks[code])
        if not nodes:
            raise ValueError(f"the operating point of code {code} holds no node voltages")
        points[code] = nodes
    names = {frozenset(nodes) for nodes in points.values()}
    if len(names) > 1:
        raise ValueError("the operating points print different node sets, so the log is garbled")
    return points


def rail_violations(nodes, vdd, tolerance=RAIL_TOLERANCE_V):
    """Nodes outside 0 to vdd by more than tolerance, NaN included."""
    return {node: volts for node, volts in nodes.items() if not -tolerance <= volts <= vdd + tolerance}


def sensed_resistance(nodes, current, sense="rsense", bottom="rbot"):
    """R(code) in ohms: the sensed tap's drop to RBOT over the current fed into RTOP."""
    for node in (sense, bottom):
        if node not in nodes:
            raise ValueError(f"no voltage for {node}")
    if not (isinstance(current, (int, float, np.floating)) and math.isfinite(current) and current > 0):
        raise ValueError(f"test current must be positive, got {current!r}")
    resistance = (nodes[sense] - nodes[bottom]) / current
    if not (math.isfinite(resistance) and resistance > 0):
        raise ValueError(f"sensed drop {nodes[sense] - nodes[bottom]:.4g} V gives no positive resistance")
    return resistance


def checked_rates(rates):
    rates = np.asarray(rates, dtype=float)
    if rates.shape != (CODES,) or not np.all(np.isfinite(rates)) or np.any(rates <= 0):
        raise ValueError(f"expected {CODES} positive rates")
    return rates


def rate_figures(rates, nominal_code=NOMINAL_CODE):
    """Largest step between adjacent codes and the range about the nominal code, in percent.

    step_max_code is the lower code of the largest step. The range is taken from the
    highest- and lowest-rate codes, wherever they sit.
    """
    rates = checked_rates(rates)
    steps = np.abs(rates[1:] / rates[:-1] - 1.0)
    largest = int(np.argmax(steps))
    return {
        "step_max_pct": 100 * float(steps[largest]),
        "step_max_code": largest,
        "range_up_pct": 100 * float(rates.max() / rates[nominal_code] - 1.0),
        "range_down_pct": 100 * float(1.0 - rates.min() / rates[nominal_code]),
    }


def confirmation_codes(step_code, nominal_code=NOMINAL_CODE):
    """Both ends, the nominal code and the two codes of the largest step."""
    if not 0 <= step_code < CODES - 1:
        raise ValueError(f"no step above code {step_code}")
    return sorted({0, nominal_code, CODES - 1, step_code, step_code + 1})


def confirmation_errors(measured, predicted, nominal_code=NOMINAL_CODE):
    """Measured rate ratio to the nominal code against the predicted one, in percent, by code.

    measured maps code to rate. predicted holds every code's rate.
    """
    predicted = checked_rates(predicted)
    if nominal_code not in measured:
        raise ValueError(f"no measured rate at the nominal code {nominal_code}")
    for code, value in measured.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise ValueError(f"measured rate at code {code} is {value!r}")
    base = measured[nominal_code] / predicted[nominal_code]
    return {code: 100 * (value / predicted[code] / base - 1.0) for code, value in sorted(measured.items())}

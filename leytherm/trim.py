"""One-point trim: one count at a known temperature gives the trim code."""

import numpy as np

from .conversion import check_number, charge_time, check_code, count_rate
from .ladder import NOMINAL_CODE
from .resistors import code_resistances


def predicted_rates(measured_hz, temp_c, code_used, design):
    """Rates the measured part would give at every code, and the R(code) table at temp_c
    they come from.

    The part's charge time is the measured one scaled by R(code)/R(code_used), and
    the comparator lag stays as it is.
    """
    resistances = code_resistances(design.trim, temp_c)
    lag_time = design.lag_time(temp_c)
    measured_time = 1.0 / measured_hz - lag_time
    if measured_time <= 0:
        raise ValueError("measured rate is too high for the comparator lag")
    return 1.0 / (measured_time * resistances / resistances[code_used] + lag_time), resistances


def trim_code(count, window_cycles, clock_hz, temp_c, code_used=NOMINAL_CODE, *, design):
    """Code that brings the part's rate closest to the nominal design rate at temp_c.

    A count that is missing, garbled or further than half a step beyond code 0 or
    code 127 raises ValueError.
    """
    measured = count_rate(count, window_cycles, clock_hz)
    temp_c = check_number(temp_c, "temperature")
    code_used = check_code(code_used)

    rates, resistances = predicted_rates(measured, temp_c, code_used, design)
    target = 1.0 / (charge_time(temp_c, resistances[NOMINAL_CODE], design) + design.lag_time(temp_c))

    # Reach check
    lowest = rates[0] - (rates[1] - rates[0]) / 2
    highest = rates[-1] + (rates[-1] - rates[-2]) / 2
    if not lowest <= target <= highest:
        raise ValueError(
            f"count {count} needs {target / measured:.4f} of the measured rate, "
            f"beyond the {lowest / measured:.4f} to {highest / measured:.4f} that the codes reach"
        )

    return int(np.argmin(np.abs(rates - target)))


def trim_position(measured_hz, temp_c, code_used=NOMINAL_CODE, *, design):
    """Fractional code at which the measured part would sit exactly on the trim target.

    The rate is interpolated in log between the two codes around the target, so the
    result rounds to the code that trim_code returns for a part well away from a midpoint.
    """
    measured_hz = check_number(measured_hz, "measured rate")
    if measured_hz <= 0:
        raise ValueError(f"measured rate must be positive, got {measured_hz}")
    temp_c = check_number(temp_c, "temperature")
    rates, resistances = predicted_rates(measured_hz, temp_c, check_code(code_used), design)
    target = 1.0 / (charge_time(temp_c, resistances[NOMINAL_CODE], design) + design.lag_time(temp_c))
    if not rates[0] <= target <= rates[-1]:
        raise ValueError("no code reaches the trim target")
    below = int(np.searchsorted(rates, target, side="right")) - 1
    if below == len(rates) - 1:
        return float(below)
    low, high = np.log(rates[below]), np.log(rates[below + 1])
    return below + float((np.log(target) - low) / (high - low))

"""Datasheet conversion from a window count and the trim code to die temperature."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .ladder import NOMINAL_CODE
from .resistors import CODES, TrimResistor, code_resistance

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Pair ratio of the PTAT core (one pnp against eight)
PAIR_RATIO = 8

# Readings are searched over this span and refused outside it
LOWEST_READING_C = -100.0
HIGHEST_READING_C = 250.0


@dataclass(frozen=True)
class Design:
    """Nominal design values that the conversion and the trim work from.

    delay_s is the comparator's fixed delay at each threshold. VC overshoots the
    threshold by slope times delay and has to travel back, so every half period
    carries twice the delay and a whole period four times.
    """

    trim: TrimResistor
    delay_s: float
    capacitance_f: float = 2e-12
    swing_v: float = 0.4

    def __post_init__(self):
        if not isinstance(self.trim, TrimResistor):
            raise ValueError("trim must be a parsed trim resistor")
        for name in ("delay_s", "capacitance_f", "swing_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if self.delay_s < 0:
            raise ValueError("delay_s must not be negative")
        if self.capacitance_f <= 0 or self.swing_v <= 0:
            raise ValueError("capacitance_f and swing_v must be positive")


def check_number(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def _whole(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def check_code(code):
    code = _whole(code, "code")
    if not 0 <= code < CODES:
        raise ValueError(f"code must be 0 to {CODES - 1}, got {code}")
    return code


def count_rate(count, window_cycles, clock_hz):
    """Rate in Hz from a count of OUT rising edges in a window of clock cycles.

    A count must be a positive integer, so floats, NaN, None and text are refused.
    """
    count = _whole(count, "count")
    if count <= 0:
        raise ValueError(f"count must be positive, got {count}")
    window_cycles = _whole(window_cycles, "window_cycles")
    if window_cycles <= 0:
        raise ValueError(f"window_cycles must be positive, got {window_cycles}")
    clock_hz = check_number(clock_hz, "clock_hz")
    if clock_hz <= 0:
        raise ValueError(f"clock_hz must be positive, got {clock_hz}")
    return count * clock_hz / window_cycles


def thermal_voltage(temp_c):
    return BOLTZMANN * (check_number(temp_c, "temperature") + ZERO_CELSIUS) / ELECTRON_CHARGE


def core_current(temp_c, resistance):
    """PTAT core current, kT/q ln 8 over R."""
    return thermal_voltage(temp_c) * math.log(PAIR_RATIO) / resistance


def charge_time(temp_c, resistance, design):
    """Time the core current spends on one full swing up and down, delay excluded."""
    return 2 * design.capacitance_f * design.swing_v / core_current(temp_c, resistance)


def rate(temp_c, code, design, corner="nom", process="tt"):
    """Output rate in Hz of a part built exactly to the netlist."""
    resistance = code_resistance(design.trim, check_code(code), temp_c, corner, process)
    return 1.0 / (charge_time(temp_c, resistance, design) + 4 * design.delay_s)


def design_rate(temp_c, design):
    """Nominal design rate, the typical part at the nominal code, which the trim aims for."""
    return rate(temp_c, NOMINAL_CODE, design)


def temperature_from_count(count, window_cycles, clock_hz, code, trim_temp_c, trim_rate_hz=None, *, design):
    """Die temperature in C from a window count, the stored trim code and the trim temperature.

    Only the code is stored at trim, so the conversion assumes that the trim brought
    the rate at trim_temp_c to the nominal design rate there. Give trim_rate_hz when
    the tester logged the rate it actually reached, to remove the trim's half-step residue.
    The part's charge time is taken as a common factor times the nominal one, with the
    composite resistor curve at the code's own mix of xhigh and generic poly.
    """
    measured = count_rate(count, window_cycles, clock_hz)
    code = check_code(code)
    trim_temp_c = check_number(trim_temp_c, "trim_temp_c")
    if trim_rate_hz is None:
        trim_rate_hz = design_rate(trim_temp_c, design)
    trim_rate_hz = check_number(trim_rate_hz, "trim_rate_hz")
    if trim_rate_hz <= 0:
        raise ValueError(f"trim_rate_hz must be positive, got {trim_rate_hz}")

    delay_time = 4 * design.delay_s
    trimmed_time = 1.0 / trim_rate_hz - delay_time
    measured_time = 1.0 / measured - delay_time
    if trimmed_time <= 0 or measured_time <= 0:
        raise ValueError("rate is too high for the comparator delay")
    scale = trimmed_time / charge_time(trim_temp_c, code_resistance(design.trim, code, trim_temp_c), design)

    def mismatch(temp_c):
        nominal = charge_time(temp_c, code_resistance(design.trim, code, temp_c), design)
        return math.log(scale * nominal / measured_time)

    low = mismatch(LOWEST_READING_C)
    high = mismatch(HIGHEST_READING_C)
    if low * high > 0:
        raise ValueError(
            f"count {count} reads outside {LOWEST_READING_C:g} to {HIGHEST_READING_C:g} C"
        )
    return brentq(mismatch, LOWEST_READING_C, HIGHEST_READING_C, xtol=1e-6, rtol=1e-12)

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

    lag is the typical sum of both thresholds' lags, tauL + tauH, in seconds over
    temperature. VC overshoots each threshold by slope times lag and has to travel
    back, so a whole period carries twice that sum. charge is the typical charge that
    the comparator draws from VC over one half period, in coulombs over temperature,
    which adds to C times the swing.
    """

    trim: TrimResistor
    lag: "TemperatureCurve"
    charge: "TemperatureCurve"
    capacitance_f: float = 2e-12
    swing_v: float = 0.4

    def __post_init__(self):
        if not isinstance(self.trim, TrimResistor):
            raise ValueError("trim must be a parsed trim resistor")
        for name in ("lag", "charge"):
            if not isinstance(getattr(self, name), TemperatureCurve):
                raise ValueError(f"{name} must be a TemperatureCurve")
        for name in ("capacitance_f", "swing_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if self.capacitance_f <= 0 or self.swing_v <= 0:
            raise ValueError("capacitance_f and swing_v must be positive")
        for temp, value in self.lag.points.items():
            if value < 0:
                raise ValueError(f"lag must not be negative, got {value} s at {temp} C")
        for temp, value in self.charge.points.items():
            if value <= -self.capacitance_f * self.swing_v:
                raise ValueError(f"charge at {temp} C cancels the integrator")

    def lag_time(self, temp_c):
        """Time that the comparator's lag adds to a whole period."""
        return 2 * self.lag(temp_c)


def check_number(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


class TemperatureCurve:
    """A figure known at a few temperatures, read between them by the polynomial through all of them.

    With the three points -40, 27 and 125 C this is the parabola through them, which is
    what the comparator's lag and charge look like over temperature on the tt bench.
    """

    def __init__(self, points, name="curve"):
        if not isinstance(points, dict) or len(points) < 1:
            raise ValueError(f"{name} needs at least one (temperature, value) point")
        self.name = name
        self.points = {}
        for temp, value in points.items():
            self.points[check_number(temp, f"{name} temperature")] = check_number(value, f"{name} value")
        if len(self.points) != len(points):
            raise ValueError(f"{name} repeats a temperature")

    def __call__(self, temp_c):
        temp_c = check_number(temp_c, "temperature")
        total = 0.0
        for temp_i, value_i in self.points.items():
            weight = 1.0
            for temp_j in self.points:
                if temp_j != temp_i:
                    weight *= (temp_c - temp_j) / (temp_i - temp_j)
            total += weight * value_i
        return total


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
    """Time the core current spends on one full swing up and down, lag excluded."""
    charge = design.capacitance_f * design.swing_v + design.charge(temp_c)
    return 2 * charge / core_current(temp_c, resistance)


def resistance_rate(temp_c, resistance, design):
    """Output rate in Hz of a typical part whose core sees resistance ohms, lag included."""
    resistance = check_number(resistance, "resistance")
    if resistance <= 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    return 1.0 / (charge_time(temp_c, resistance, design) + design.lag_time(temp_c))


def rate(temp_c, code, design, corner="nom", process="tt"):
    """Output rate in Hz of a part built exactly to the netlist."""
    resistance = code_resistance(design.trim, check_code(code), temp_c, corner, process)
    return resistance_rate(temp_c, resistance, design)


def fit_lag_charge(rates, temp_c, design):
    """Lag sum and charge beyond C times the swing that fit a part's rates at several codes.

    A period is 2 Q / I(code) + 2 L, so the measured periods against 2 / I(code) give the
    charge Q a half period as the slope and the lag sum L as half the intercept. Returns
    (L in s, Q - C x swing in coulombs, the largest period residual as a fraction).
    """
    if not isinstance(rates, dict) or len({check_code(code) for code in rates}) < 2:
        raise ValueError("the fit needs rates at two codes or more")
    weights, periods = [], []
    for code, rate_hz in rates.items():
        rate_hz = check_number(rate_hz, f"rate at code {code}")
        if rate_hz <= 0:
            raise ValueError(f"rate at code {code} must be positive")
        current = core_current(temp_c, code_resistance(design.trim, check_code(code), temp_c))
        weights.append(2.0 / current)
        periods.append(1.0 / rate_hz)
    slope, intercept = np.polyfit(weights, periods, 1)
    residual = max(abs(slope * w + intercept - p) / p for w, p in zip(weights, periods))
    if slope <= 0 or intercept < 0:
        raise ValueError(f"the rates give no physical fit (charge {slope:.3g} C, lag {intercept / 2:.3g} s)")
    return intercept / 2, slope - design.capacitance_f * design.swing_v, residual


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

    trimmed_time = 1.0 / trim_rate_hz - design.lag_time(trim_temp_c)
    if trimmed_time <= 0 or 1.0 / measured <= design.lag_time(trim_temp_c):
        raise ValueError("rate is too high for the comparator lag")
    scale = trimmed_time / charge_time(trim_temp_c, code_resistance(design.trim, code, trim_temp_c), design)

    def mismatch(temp_c):
        nominal = charge_time(temp_c, code_resistance(design.trim, code, temp_c), design)
        return math.log((scale * nominal + design.lag_time(temp_c)) * measured)

    low = mismatch(LOWEST_READING_C)
    high = mismatch(HIGHEST_READING_C)
    if low * high > 0:
        raise ValueError(
            f"count {count} reads outside {LOWEST_READING_C:g} to {HIGHEST_READING_C:g} C"
        )
    return brentq(mismatch, LOWEST_READING_C, HIGHEST_READING_C, xtol=1e-6, rtol=1e-12)

"""Datasheet constants that the trim procedure and the conversion share."""

from pathlib import Path

from .conversion import Design, TemperatureCurve
from .resistors import read_trim_resistor

TRIM_RESISTOR = Path(__file__).resolve().parent.parent / "cells" / "trim_resistor.spice"

# Counter window of the datasheet: 160000 cycles of the 8 MHz bench clock, 20 ms
CLOCK_HZ = 8e6
WINDOW_CYCLES = 160000

TRIM_TEMP_C = 27.0

# Typical comparator at each temperature, from the comparator bench at tt on the schematic:
# the sum of both thresholds' lags (lag_l_ns + lag_h_ns) and the charge that both draw
# from VC over a half period (charge_l_fc + charge_h_fc).
TYPICAL_LAG_NS = {-40.0: 119.328, 27.0: 110.744, 125.0: 115.986}
TYPICAL_CHARGE_FC = {-40.0: 134.328, 27.0: 139.076, 125.0: 147.170}

# Core amplifier input-referred offset sigma and the input device that trim_error offsets
CORE_OFFSET_SIGMA_V = 0.0
CORE_OFFSET_DEVICE = "XMAN"


def typical_lag():
    return TemperatureCurve({temp: value * 1e-9 for temp, value in TYPICAL_LAG_NS.items()}, "lag")


def typical_charge():
    return TemperatureCurve({temp: value * 1e-15 for temp, value in TYPICAL_CHARGE_FC.items()}, "charge")


def design(path=TRIM_RESISTOR, lag=None, charge=None):
    return Design(trim=read_trim_resistor(path), lag=lag or typical_lag(), charge=charge or typical_charge())

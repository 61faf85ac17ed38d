"""Datasheet constants that the trim procedure and the conversion share."""

from pathlib import Path

from .conversion import Design, TemperatureCurve
from .resistors import read_trim_resistor

TRIM_RESISTOR = Path(__file__).resolve().parent.parent / "cells" / "trim_resistor.spice"

# Counter window of the datasheet: 160000 cycles of the 8 MHz bench clock, 20 ms
CLOCK_HZ = 8e6
WINDOW_CYCLES = 160000

TRIM_TEMP_C = 27.0

# Typical comparator at each temperature, as the conversion carries it: the lag sum and the
# charge beyond C times the swing that the macro draws from VC a half period. Both are the
# macro's own (lag_sum_ns and implied_charge_fc of the macro_lag bench at tt: the extracted
# core with res_xhigh_po's temperature coefficient restored, 1.2 pF integrator, 1 ns steps at
# reltol 1e-4, fitted to the rates at codes 8, 32, 64, 96 and 120, the span the trim reaches
# at the corners; the periods bend away from the fitted line by up to 0.13%, 0.10% and 0.21% at
# -40, 27 and 125 C). The fitted lag is shorter than the time from a tap crossing to the UP
# edge (197.5 ns at 27 C), because VC keeps moving while the steering turns over, and the
# difference shows up as charge.
TYPICAL_LAG_NS = {-40.0: 130.43, 27.0: 139.20, 125.0: 147.62}
TYPICAL_CHARGE_FC = {-40.0: 219.84, 27.0: 210.88, 125.0: 205.76}

# The schematic comparator's own typical curves (comparator bench at tt: lag_l_ns + lag_h_ns
# and charge_l_fc + charge_h_fc), against which the comparator rows judge each corner's change
COMPARATOR_LAG_NS = {-40.0: 119.328, 27.0: 110.744, 125.0: 115.986}
COMPARATOR_CHARGE_FC = {-40.0: 134.328, 27.0: 139.076, 125.0: 147.170}

# Nominal rate of the schematic macro at tt, 27 C, code 64 with res_xhigh_po restored (the
# untrimmed bench without mismatch), against which the untrimmed reading scales its samples
SCHEMATIC_RATE_HZ = 562.31e3

# Integrator (cells/integrator.spice: six 200 fF MIM units) and the window VH - VL
CAPACITANCE_F = 1.2e-12
SWING_V = 0.4

# Core amplifier input-referred offset sigma and the input device that trim_error offsets:
# thirty mismatch seeds of the core's operating point at tt, 27 C, code 64 gave 274.5 uV
# (design notes, PTAT core, offset and matching)
CORE_OFFSET_SIGMA_V = 2.745e-4
CORE_OFFSET_DEVICE = "XMAN"


def typical_lag(points=None):
    return TemperatureCurve({temp: value * 1e-9 for temp, value in (points or TYPICAL_LAG_NS).items()}, "lag")


def typical_charge(points=None):
    return TemperatureCurve({temp: value * 1e-15 for temp, value in (points or TYPICAL_CHARGE_FC).items()}, "charge")


def comparator_lag():
    return typical_lag(COMPARATOR_LAG_NS)


def comparator_charge():
    return typical_charge(COMPARATOR_CHARGE_FC)


def design(path=TRIM_RESISTOR, lag=None, charge=None):
    return Design(trim=read_trim_resistor(path), lag=lag or typical_lag(), charge=charge or typical_charge(),
                  capacitance_f=CAPACITANCE_F, swing_v=SWING_V)

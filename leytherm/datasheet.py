"""Datasheet constants that the trim procedure and the conversion share."""

from pathlib import Path

from .conversion import Design
from .resistors import read_trim_resistor

TRIM_RESISTOR = Path(__file__).resolve().parent.parent / "cells" / "trim_resistor.spice"

# Counter window of the datasheet: 160000 cycles of the 8 MHz bench clock, 20 ms
CLOCK_HZ = 8e6
WINDOW_CYCLES = 160000

TRIM_TEMP_C = 27.0

# Comparator fixed delay at each threshold: 2.99 ns at VL and 3.08 ns at VH in the
# comparator bench at tt, 1.8 V, 27 C, on the schematic
TYPICAL_DELAY_S = 3.0e-9


def design(path=TRIM_RESISTOR, delay_s=TYPICAL_DELAY_S):
    return Design(trim=read_trim_resistor(path), delay_s=delay_s)

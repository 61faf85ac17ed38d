from pathlib import Path

import pytest

from designs import flat_design
from leytherm.ladder import load_trim_resistor
from leytherm.trim import trim_position

GENERIC = load_trim_resistor(Path(__file__).parent / "cases" / "generic_trim_resistor.spice")

# As in test_trim: the case netlist follows R(code) = R(64) x 1.005^(64 - code), and the
# nominal charge time at code 64 is 1.993136 us, so a part 1.005^x fast sits x codes low.
NOMINAL_TIME = 1.993136e-6


@pytest.mark.parametrize("codes_off", [0.0, 0.3, -0.45, 10.25, -20.5])
def test_known_position(codes_off):
    design = flat_design(GENERIC, lag_s=0.0)
    measured = 1.005**codes_off / NOMINAL_TIME
    assert trim_position(measured, 27, design=design) == pytest.approx(64 - codes_off, abs=0.01)


def test_slow_part_sits_high_and_fast_part_low():
    design = flat_design(GENERIC, lag_s=0.0)
    slow = trim_position(0.99 / NOMINAL_TIME, 27, design=design)
    fast = trim_position(1.01 / NOMINAL_TIME, 27, design=design)
    assert slow > 64 > fast
    assert slow - 64 == pytest.approx(64 - fast, abs=0.05)


@pytest.mark.parametrize("measured", [None, float("nan"), -5e5, 0.0, "500k"])
def test_garbled_rate_fails(measured):
    with pytest.raises(ValueError):
        trim_position(measured, 27, design=flat_design(GENERIC, lag_s=0.0))


def test_unreachable_rate_fails():
    with pytest.raises(ValueError):
        trim_position(3.0 / NOMINAL_TIME, 27, design=flat_design(GENERIC, lag_s=0.0))

import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from leytherm.conversion import design_rate
from leytherm.ladder import load_trim_resistor
from leytherm.trim import trim_code

from designs import flat_design

CASES = Path(__file__).parent / "cases"
SYNTHETIC = load_trim_resistor(CASES / "synthetic_trim_resistor.spice")
GENERIC = load_trim_resistor(CASES / "generic_trim_resistor.spice")

CLOCK = 8e6
WINDOW = 262143  # the longest window, 32.8 ms
WINDOW_TIME = WINDOW / CLOCK

# Both case netlists follow R(code) = R(64) x 1.005^(64 - code) at 27 C, so with the
# charge time P = 1/f - 2 (tauL + tauH), a part measured at code 64 gives P(code) = P(64) x 1.005^(64 - code).
# The nominal charge time at code 64 is 2 x 2 pF x 0.4 V x 67k / (25.8649 mV x ln 8) = 1.993136 us.
NOMINAL_TIME = 1.993136e-6


def law_rate(measured_hz, code, lag_s):
    return 1 / ((1 / measured_hz - 2 * lag_s) * 1.005 ** (64 - code) + 2 * lag_s)


def count_of(rate_hz):
    return round(rate_hz * WINDOW_TIME)


def test_nominal_part_keeps_nominal_code():
    design = flat_design(SYNTHETIC, lag_s=3e-9)
    assert trim_code(count_of(design_rate(27, design)), WINDOW, CLOCK, 27, design=design) == 64


@pytest.mark.parametrize("factor, expected", [
    # ln 1.1 / ln 1.005 = 19.11 codes down, ln(1/0.9) / ln 1.005 = 21.12 codes up
    (1.10, 45),
    (0.90, 85),
])
def test_known_answer(factor, expected):
    design = flat_design(GENERIC, lag_s=0.0)
    count = count_of(factor / NOMINAL_TIME)
    assert trim_code(count, WINDOW, CLOCK, 27, design=design) == expected


def test_known_answer_from_another_code():
    # A nominal part measured at code 100 runs 1.005^36 fast and must come back to 64
    design = flat_design(GENERIC, lag_s=0.0)
    count = count_of(1.005**36 / NOMINAL_TIME)
    assert trim_code(count, WINDOW, CLOCK, 27, code_used=100, design=design) == 64


@pytest.mark.parametrize("lag_s", [0.0, 4e-9])
@pytest.mark.parametrize("lower", [31, 63])
def test_one_code_off_at_boundary(lower, lag_s):
    design = flat_design(GENERIC, lag_s=lag_s)
    target = 1 / (NOMINAL_TIME + 2 * lag_s)

    # Measured rate at which codes lower and lower + 1 land equally far from the target
    def imbalance(measured_hz):
        return law_rate(measured_hz, lower, lag_s) + law_rate(measured_hz, lower + 1, lag_s) - 2 * target

    midpoint = brentq(imbalance, 0.5 * target, 2 * target, xtol=1e-6) * WINDOW_TIME
    below = math.ceil(midpoint) - 1
    above = math.floor(midpoint) + 1

    # A faster part needs more resistance, so the lower code
    assert trim_code(above, WINDOW, CLOCK, 27, design=design) == lower
    assert trim_code(below, WINDOW, CLOCK, 27, design=design) == lower + 1


@pytest.mark.parametrize("typical_fraction, end", [
    (0.764 * 0.96, "top"),
    (1.320 * 1.04, "bottom"),
])
def test_parts_beyond_corners_trim(typical_fraction, end):
    # ss_cold runs at 0.764 of typical, ff_hot at 1.320. 4% beyond them the law still
    # reaches, since 1.005^63.5 = 1.373 up and 1.005^64.5 = 1.380 down.
    lag_s = 3e-9
    design = flat_design(SYNTHETIC, lag_s=lag_s)
    target = design_rate(27, design)
    measured = typical_fraction * target
    code = trim_code(count_of(measured), WINDOW, CLOCK, 27, design=design)
    assert code >= 124 if end == "top" else code <= 3
    assert abs(law_rate(measured, code, lag_s) / target - 1) < 0.0025 + 1e-4


@pytest.mark.parametrize("typical_fraction", [0.764 * 0.96 * 0.99, 1.320 * 1.04 * 1.01])
def test_unreachable_part_refused(typical_fraction):
    design = flat_design(SYNTHETIC, lag_s=3e-9)
    count = count_of(typical_fraction * design_rate(27, design))
    with pytest.raises(ValueError):
        trim_code(count, WINDOW, CLOCK, 27, design=design)


@pytest.mark.parametrize("count", [None, 16384.0, float("nan"), -16384, 0, "16384", b"\x00\x40", True])
def test_garbled_or_missing_count(count):
    with pytest.raises(ValueError):
        trim_code(count, WINDOW, CLOCK, 27, design=flat_design(SYNTHETIC, lag_s=3e-9))


@pytest.mark.parametrize("bad", [dict(code_used=128), dict(code_used=-1), dict(window_cycles=0),
                                 dict(temp_c=None), dict(temp_c=float("nan")), dict(clock_hz=-8e6)])
def test_refuses_arguments(bad):
    arguments = dict(count=16384, window_cycles=WINDOW, clock_hz=CLOCK, temp_c=27) | bad
    with pytest.raises(ValueError):
        trim_code(**arguments, design=flat_design(SYNTHETIC, lag_s=3e-9))

import math
from pathlib import Path

import pytest

from leytherm.conversion import (
    Design,
    charge_time,
    count_rate,
    design_rate,
    rate,
    temperature_from_count,
)
from leytherm.ladder import load_trim_resistor
from leytherm.resistors import code_resistance
from leytherm.trim import trim_code

CASES = Path(__file__).parent / "cases"
SYNTHETIC = load_trim_resistor(CASES / "synthetic_trim_resistor.spice")
GENERIC = load_trim_resistor(CASES / "generic_trim_resistor.spice")

CLOCK = 8e6
WINDOW = 160000  # 20 ms

# Generic poly from 27 to 125 C: R x (1 + 8.916e-4 x 98 + 8.443e-7 x 98^2) = 1.0954855,
# T x 398.15 / 300.15 = 1.3265034, so the charge time falls to 1 / 1.2108818
GENERIC_RATE_RATIO_125 = 1.2108818


def test_design_rate_known_answer():
    # 25.8649 mV x ln 8 / 67k = 0.802755 uA at 27 C, over 2 x 2 pF x 0.4 V
    assert design_rate(27, Design(SYNTHETIC, delay_s=0.0)) == pytest.approx(501722, rel=2e-6)
    # 4 x 3 ns added to the 1.993136 us charge time
    assert design_rate(27, Design(SYNTHETIC, delay_s=3e-9)) == pytest.approx(1 / 2.005136e-6, rel=2e-6)


def test_count_rate():
    assert count_rate(10000, 160000, 8e6) == pytest.approx(500e3)
    assert count_rate(10000, 320000, 8e6) == pytest.approx(250e3)


@pytest.mark.parametrize("delay_s", [0.0, 5e-9])
def test_known_answer_at_125(delay_s):
    design = Design(GENERIC, delay_s=delay_s)
    trimmed_time = 1 / 500e3 - 4 * delay_s
    expected_rate = 1 / (trimmed_time / GENERIC_RATE_RATIO_125 + 4 * delay_s)
    count = round(expected_rate * WINDOW / CLOCK)
    reading = temperature_from_count(count, WINDOW, CLOCK, 64, 27, trim_rate_hz=500e3, design=design)
    assert reading == pytest.approx(125, abs=0.05)


def test_known_answer_cold_and_at_trim():
    design = Design(GENERIC, delay_s=0.0)
    # -40 C: R x (1 - 8.916e-4 x 67 + 8.443e-7 x 67^2) = 0.9440529, T x 233.15 / 300.15 = 0.7767783
    count = round(500e3 * 0.7767783 / 0.9440529 * WINDOW / CLOCK)
    assert temperature_from_count(count, WINDOW, CLOCK, 64, 27, 500e3, design=design) == pytest.approx(-40, abs=0.05)
    assert temperature_from_count(10000, WINDOW, CLOCK, 64, 27, 500e3, design=design) == pytest.approx(27, abs=1e-6)
    # Trimmed at 85 C instead, the same count reads 85 C
    assert temperature_from_count(10000, WINDOW, CLOCK, 64, 85, 500e3, design=design) == pytest.approx(85, abs=1e-6)


def test_reading_rises_with_count():
    design = Design(SYNTHETIC, delay_s=3e-9)
    low = temperature_from_count(9000, WINDOW, CLOCK, 70, 27, design=design)
    high = temperature_from_count(11000, WINDOW, CLOCK, 70, 27, design=design)
    assert low < 27 < high


def test_mix_follows_code():
    # At code 0 xhigh is a smaller share of R than at code 127, so the same rate ratio reads differently
    design = Design(SYNTHETIC, delay_s=0.0)
    count = round(500e3 * 1.2 * WINDOW / CLOCK)
    at_0 = temperature_from_count(count, WINDOW, CLOCK, 0, 27, 500e3, design=design)
    at_127 = temperature_from_count(count, WINDOW, CLOCK, 127, 27, 500e3, design=design)
    assert at_0 > at_127 + 1


@pytest.mark.parametrize("scale", [0.80, 1.00, 1.25])
def test_round_trip(scale):
    design = Design(SYNTHETIC, delay_s=3e-9)

    def part_rate(temp_c, code):
        nominal = charge_time(temp_c, code_resistance(SYNTHETIC, code, temp_c), design)
        return 1 / (scale * nominal + 4 * design.delay_s)

    window_time = WINDOW / CLOCK
    code = trim_code(round(part_rate(27, 64) * window_time), WINDOW, CLOCK, 27, design=design)
    trimmed = part_rate(27, code)
    assert abs(trimmed / design_rate(27, design) - 1) < 0.0026

    for temp_c in (-40, 27, 125):
        count = round(part_rate(temp_c, code) * window_time)
        # Half a 0.5% step of residue at most, about 1 C at 125 C
        reading = temperature_from_count(count, WINDOW, CLOCK, code, 27, design=design)
        assert reading == pytest.approx(temp_c, abs=1.05)
        # With the rate that the trim really reached, only the count's own resolution is left
        reading = temperature_from_count(count, WINDOW, CLOCK, code, 27, trimmed, design=design)
        assert reading == pytest.approx(temp_c, abs=0.05)


@pytest.mark.parametrize("count", [None, 0, -9974, 9974.0, float("nan"), "9974", True])
def test_refuses_count(count):
    with pytest.raises(ValueError):
        temperature_from_count(count, WINDOW, CLOCK, 64, 27, design=Design(SYNTHETIC, delay_s=3e-9))


@pytest.mark.parametrize("bad", [
    dict(code=128), dict(code=-1), dict(code=64.0), dict(code=None),
    dict(window_cycles=0), dict(window_cycles=-5), dict(window_cycles=1.6e5),
    dict(clock_hz=0.0), dict(clock_hz=float("inf")),
    dict(trim_temp_c=float("nan")), dict(trim_temp_c=None),
    dict(trim_rate_hz=float("nan")), dict(trim_rate_hz=-500e3),
])
def test_refuses_arguments(bad):
    arguments = dict(count=9974, window_cycles=WINDOW, clock_hz=CLOCK, code=64, trim_temp_c=27) | bad
    with pytest.raises(ValueError):
        temperature_from_count(**arguments, design=Design(SYNTHETIC, delay_s=3e-9))


def test_refuses_reading_out_of_range():
    design = Design(SYNTHETIC, delay_s=3e-9)
    with pytest.raises(ValueError):
        temperature_from_count(2000, WINDOW, CLOCK, 64, 27, design=design)
    with pytest.raises(ValueError):
        temperature_from_count(40000, WINDOW, CLOCK, 64, 27, design=design)


@pytest.mark.parametrize("bad", [dict(delay_s=None), dict(delay_s=-1e-9), dict(delay_s=math.nan),
                                 dict(capacitance_f=0.0), dict(trim="netlist")])
def test_design_refuses(bad):
    with pytest.raises(ValueError):
        Design(**(dict(trim=SYNTHETIC, delay_s=3e-9) | bad))


def test_rate_at_corner():
    # Res high at 27 C: generic 55.6 / 48.2, so a generic-only ladder runs 0.8669 of nominal
    design = Design(GENERIC, delay_s=0.0)
    assert rate(27, 64, design, corner="high") / rate(27, 64, design) == pytest.approx(48.2 / 55.6, rel=1e-9)

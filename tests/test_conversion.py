import math
from pathlib import Path

import pytest

from leytherm.conversion import (
    Design,
    TemperatureCurve,
    charge_time,
    count_rate,
    design_rate,
    fit_lag_charge,
    rate,
    resistance_rate,
    temperature_from_count,
)
from leytherm.ladder import load_trim_resistor
from leytherm.resistors import code_resistance
from leytherm.trim import trim_code

from designs import flat_design

CASES = Path(__file__).parent / "cases"
SYNTHETIC = load_trim_resistor(CASES / "synthetic_trim_resistor.spice")
GENERIC = load_trim_resistor(CASES / "generic_trim_resistor.spice")

CLOCK = 8e6
WINDOW = 160000  # 20 ms

# Generic poly from 27 to 125 C: R x (1 + 8.916e-4 x 98 + 8.443e-7 x 98^2) = 1.0954855,
# T x 398.15 / 300.15 = 1.3265034, so the charge time falls to 1 / 1.2108818
GENERIC_RATE_RATIO_125 = 1.2108818


def test_fit_lag_charge_known_answer():
    # rates built from a 6 ns lag sum and 80 fC over C x swing come back out of the fit
    truth = flat_design(SYNTHETIC, lag_s=6e-9, charge_c=80e-15)
    rates = {code: rate(27, code, truth) for code in (20, 64, 110)}
    lag, charge, residual = fit_lag_charge(rates, 27, flat_design(SYNTHETIC))
    assert lag == pytest.approx(6e-9, rel=1e-6)
    assert charge == pytest.approx(80e-15, rel=1e-6)
    assert residual < 1e-9
    # codes in either order, and a 1% slower code shows as a residual
    assert fit_lag_charge(dict(reversed(list(rates.items()))), 27, truth)[0] == pytest.approx(6e-9, rel=1e-6)
    slowed = {**rates, 110: rates[110] / 1.01}
    assert fit_lag_charge(slowed, 27, truth)[2] > 1e-3


@pytest.mark.parametrize("rates", [{64: 5e5}, {64: 5e5, 65: -1.0}, {64: 5e5, 70: None}, {64: 5e5, 200: 5e5},
                                   {64: 5e5, 70: "5e5"}, [(64, 5e5), (70, 5.1e5)], {64: 5e5, 90: 4e5}])
def test_fit_lag_charge_refuses(rates):
    with pytest.raises(ValueError):
        fit_lag_charge(rates, 27, flat_design(SYNTHETIC))


def test_design_rate_known_answer():
    # 25.8649 mV x ln 8 / 67k = 0.802755 uA at 27 C, over 2 x 2 pF x 0.4 V
    assert design_rate(27, flat_design(SYNTHETIC, lag_s=0.0)) == pytest.approx(501722, rel=2e-6)
    # twice the 6 ns lag sum added to the 1.993136 us charge time
    assert design_rate(27, flat_design(SYNTHETIC, lag_s=6e-9)) == pytest.approx(1 / 2.005136e-6, rel=2e-6)
    # 80 fC drawn by the comparator each half period adds a tenth to the 800 fC of C x swing
    assert design_rate(27, flat_design(SYNTHETIC, charge_c=80e-15)) == pytest.approx(501722 / 1.1, rel=2e-6)


def test_resistance_rate_known_answer():
    # 25.8649 mV x ln 8 over 67 kohm is 0.802755 uA, so the charge time is 1.993136 us,
    # and a 6 ns lag sum adds 12 ns to the period
    design = flat_design(SYNTHETIC, lag_s=6e-9)
    assert resistance_rate(27, 67e3, design) == pytest.approx(1 / 2.005136e-6, rel=2e-6)
    assert resistance_rate(27, 2 * 67e3, design) == pytest.approx(1 / (2 * 1.993136e-6 + 12e-9), rel=2e-6)
    assert rate(27, 100, design) == resistance_rate(27, code_resistance(SYNTHETIC, 100, 27), design)
    for bad in (0.0, -67e3, math.nan, None, "67k"):
        with pytest.raises(ValueError):
            resistance_rate(27, bad, design)


def test_lag_that_follows_temperature():
    # A lag sum of 10 ns at 27 C and 30 ns at 125 C: the 125 C period carries 60 ns, not 20 ns
    lag = TemperatureCurve({-40.0: 0.0, 27.0: 10e-9, 125.0: 30e-9})
    design = Design(GENERIC, lag=lag, charge=TemperatureCurve({27.0: 0.0}))
    trimmed_time = 1 / 500e3 - 20e-9
    expected_rate = 1 / (trimmed_time / GENERIC_RATE_RATIO_125 + 60e-9)
    count = round(expected_rate * WINDOW / CLOCK)
    reading = temperature_from_count(count, WINDOW, CLOCK, 64, 27, trim_rate_hz=500e3, design=design)
    assert reading == pytest.approx(125, abs=0.05)
    # read as if the lag stayed at 10 ns, the same count comes out over 1 C low
    flat = flat_design(GENERIC, lag_s=10e-9)
    assert temperature_from_count(count, WINDOW, CLOCK, 64, 27, trim_rate_hz=500e3, design=flat) < 124


def test_curve_through_points():
    curve = TemperatureCurve({-40.0: 1.0, 27.0: 2.0, 125.0: 5.0})
    assert curve(-40) == pytest.approx(1.0)
    assert curve(27) == pytest.approx(2.0)
    assert curve(125) == pytest.approx(5.0)
    # parabola: 2 + a (T - 27) + b (T - 27)^2 through the three points
    b = (3 / 98 - 1 / 67) / (98 + 67)
    a = 3 / 98 - b * 98
    assert curve(80) == pytest.approx(2 + a * 53 + b * 53**2)
    assert TemperatureCurve({27.0: 4.0})(125) == 4.0


@pytest.mark.parametrize("points", [{}, None, {27.0: "2"}, {27.0: math.nan}, {"hot": 1.0}, {27.0: 1.0, 125.0: math.inf}])
def test_curve_refuses(points):
    with pytest.raises(ValueError):
        TemperatureCurve(points)


def test_count_rate():
    assert count_rate(10000, 160000, 8e6) == pytest.approx(500e3)
    assert count_rate(10000, 320000, 8e6) == pytest.approx(250e3)


@pytest.mark.parametrize("lag_s", [0.0, 5e-9])
def test_known_answer_at_125(lag_s):
    design = flat_design(GENERIC, lag_s=lag_s)
    trimmed_time = 1 / 500e3 - 2 * lag_s
    expected_rate = 1 / (trimmed_time / GENERIC_RATE_RATIO_125 + 2 * lag_s)
    count = round(expected_rate * WINDOW / CLOCK)
    reading = temperature_from_count(count, WINDOW, CLOCK, 64, 27, trim_rate_hz=500e3, design=design)
    assert reading == pytest.approx(125, abs=0.05)


def test_known_answer_cold_and_at_trim():
    design = flat_design(GENERIC, lag_s=0.0)
    # -40 C: R x (1 - 8.916e-4 x 67 + 8.443e-7 x 67^2) = 0.9440529, T x 233.15 / 300.15 = 0.7767783
    count = round(500e3 * 0.7767783 / 0.9440529 * WINDOW / CLOCK)
    assert temperature_from_count(count, WINDOW, CLOCK, 64, 27, 500e3, design=design) == pytest.approx(-40, abs=0.05)
    assert temperature_from_count(10000, WINDOW, CLOCK, 64, 27, 500e3, design=design) == pytest.approx(27, abs=1e-6)
    # Trimmed at 85 C instead, the same count reads 85 C
    assert temperature_from_count(10000, WINDOW, CLOCK, 64, 85, 500e3, design=design) == pytest.approx(85, abs=1e-6)


def test_reading_rises_with_count():
    design = flat_design(SYNTHETIC, lag_s=3e-9)
    low = temperature_from_count(9000, WINDOW, CLOCK, 70, 27, design=design)
    high = temperature_from_count(11000, WINDOW, CLOCK, 70, 27, design=design)
    assert low < 27 < high


def test_mix_follows_code():
    # At code 0 xhigh is a smaller share of R than at code 127, so the same rate ratio reads differently
    design = flat_design(SYNTHETIC, lag_s=0.0)
    count = round(500e3 * 1.2 * WINDOW / CLOCK)
    at_0 = temperature_from_count(count, WINDOW, CLOCK, 0, 27, 500e3, design=design)
    at_127 = temperature_from_count(count, WINDOW, CLOCK, 127, 27, 500e3, design=design)
    assert at_0 > at_127 + 1


@pytest.mark.parametrize("scale", [0.80, 1.00, 1.25])
def test_round_trip(scale):
    design = flat_design(SYNTHETIC, lag_s=3e-9)

    def part_rate(temp_c, code):
        nominal = charge_time(temp_c, code_resistance(SYNTHETIC, code, temp_c), design)
        return 1 / (scale * nominal + design.lag_time(temp_c))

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
        temperature_from_count(count, WINDOW, CLOCK, 64, 27, design=flat_design(SYNTHETIC, lag_s=3e-9))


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
        temperature_from_count(**arguments, design=flat_design(SYNTHETIC, lag_s=3e-9))


def test_refuses_reading_out_of_range():
    design = flat_design(SYNTHETIC, lag_s=3e-9)
    with pytest.raises(ValueError):
        temperature_from_count(2000, WINDOW, CLOCK, 64, 27, design=design)
    with pytest.raises(ValueError):
        temperature_from_count(40000, WINDOW, CLOCK, 64, 27, design=design)


@pytest.mark.parametrize("bad", [dict(lag=None), dict(lag=3e-9), dict(lag=TemperatureCurve({27.0: -1e-9})),
                                 dict(charge=TemperatureCurve({27.0: -1e-12})), dict(charge=0.0),
                                 dict(capacitance_f=0.0), dict(trim="netlist")])
def test_design_refuses(bad):
    good = dict(trim=SYNTHETIC, lag=TemperatureCurve({27.0: 6e-9}), charge=TemperatureCurve({27.0: 0.0}))
    with pytest.raises(ValueError):
        Design(**(good | bad))


def test_rate_at_corner():
    # Res high at 27 C: generic 55.6 / 48.2, so a generic-only ladder runs 0.8669 of nominal
    design = flat_design(GENERIC, lag_s=0.0)
    assert rate(27, 64, design, corner="high") / rate(27, 64, design) == pytest.approx(48.2 / 55.6, rel=1e-9)

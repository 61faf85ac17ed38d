from pathlib import Path

import numpy as np
import pytest

from leytherm.ladder import (
    TRIM_RESISTOR_NETLIST,
    confirmation_codes,
    confirmation_errors,
    frequency_steps,
    ladder_resistances,
    load_trim_resistor,
    operating_points,
    rail_violations,
    rate_figures,
    segment_resistances,
    sensed_resistance,
    trim_range,
)
from leytherm.resistors import parse_trim_resistor

SYNTHETIC = Path(__file__).parent / "cases" / "synthetic_trim_resistor.spice"

# The specification's trim rows: step at most 0.6% of frequency, range at least 25% each way
STEP_LIMIT = 0.006
RANGE_LIMIT = 0.25


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_real_ladder(corner, temp_c):
    # Fails rather than skips while cells/trim_resistor.spice is missing
    trim = load_trim_resistor(TRIM_RESISTOR_NETLIST)
    resistances = ladder_resistances(trim, temp_c, corner)
    steps = frequency_steps(resistances)
    assert steps.min() > 0, f"rate falls from code {int(steps.argmin())} to the next"
    assert steps.max() < STEP_LIMIT, f"step of {100 * steps.max():.3f}% above code {int(steps.argmax())}"
    up, down = trim_range(resistances)
    assert up >= RANGE_LIMIT
    assert down >= RANGE_LIMIT


def test_synthetic_ladder():
    trim = load_trim_resistor(SYNTHETIC)
    resistances = ladder_resistances(trim, 27)
    assert resistances[64] == pytest.approx(67000, rel=1e-6)
    np.testing.assert_allclose(frequency_steps(resistances), 0.005, atol=1e-6)
    up, down = trim_range(resistances)
    assert up == pytest.approx(1.005**63 - 1, abs=1e-6)
    assert down == pytest.approx(1 - 1.005**-64, abs=1e-6)

    # Segments grow 0.5% a tap towards code 0
    segments = segment_resistances(trim, 27)
    assert len(segments) == 127
    np.testing.assert_allclose(segments[:-1] / segments[1:], 1.005, rtol=1e-5)
    assert segments[126] == pytest.approx(67000 / 1.005**63 * 0.005, rel=1e-5)


def test_steps_follow_the_rate():
    # Rate goes as 1/R: a ladder listed the wrong way round gives falling steps
    law = 50e3 * 1.005 ** (127 - np.arange(128))
    assert np.all(frequency_steps(law) > 0)
    assert np.all(frequency_steps(law[::-1]) < 0)

    # Largest step found whichever end it sits at
    for position in (3, 120):
        uneven = law.copy()
        uneven[position + 1:] /= 1.004
        steps = frequency_steps(uneven)
        assert steps.argmax() == position
        assert steps.max() == pytest.approx(1.005 * 1.004 - 1, rel=1e-9)


def test_range_known_answer():
    # R(64) = 1.3 R(127) and R(0) = 1.4 R(64): up 30%, down 1 - 1/1.4
    resistances = np.r_[np.linspace(1.4 * 1.3, 1.3, 65), np.linspace(1.3, 1.0, 64)[1:]]
    assert resistances[64] == 1.3
    up, down = trim_range(resistances)
    assert up == pytest.approx(0.3, rel=1e-9)
    assert down == pytest.approx(1 - 1 / 1.4, rel=1e-9)


@pytest.mark.parametrize("bad", [np.ones(127), np.r_[np.ones(127), np.nan], np.r_[np.ones(127), -1.0]])
def test_steps_refuse(bad):
    with pytest.raises(ValueError):
        frequency_steps(bad)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_trim_resistor(tmp_path / "trim_resistor.spice")


def test_segments_refuse_gaps():
    trim = load_trim_resistor(SYNTHETIC)
    renamed = SYNTHETIC.read_text().replace("XRSEG40 ", "XRSEG400 ")
    with pytest.raises(ValueError):
        segment_resistances(parse_trim_resistor(renamed))
    assert len(segment_resistances(trim)) == 127


# Bench measurements on rates

def geometric(ratio, bumps=()):
    """Rate of every code, growing by ratio a step, with the step above each code in bumps replaced."""
    rates = [1.0]
    for code in range(127):
        rates.append(rates[-1] * dict(bumps).get(code, ratio))
    return np.array(rates)


def test_figures_known_answer():
    result = rate_figures(500e3 * geometric(1.005))
    assert result["step_max_pct"] == pytest.approx(0.5, rel=1e-9)
    assert result["range_up_pct"] == pytest.approx((1.005**63 - 1) * 100, rel=1e-9)
    assert result["range_down_pct"] == pytest.approx((1 - 1.005**-64) * 100, rel=1e-9)

    bumped = rate_figures(geometric(1.005, {40: 1.012}))
    assert bumped["step_max_code"] == 40
    assert bumped["step_max_pct"] == pytest.approx(1.2, rel=1e-9)
    assert bumped["range_down_pct"] == pytest.approx((1 - 1 / (1.005**63 * 1.012)) * 100, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.009, 1.011), (1.011, 1.009)])
@pytest.mark.parametrize("direction", [1, -1])
def test_figures_pick_the_largest_step(first, second, direction):
    rates = geometric(1.005**direction, {20: first**direction, 100: second**direction})
    result = rate_figures(rates)
    assert result["step_max_code"] == (100 if second > first else 20)
    assert result["step_max_pct"] == pytest.approx(abs(1.011**direction - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("peak, dip", [(120, 5), (5, 120)])
def test_range_takes_the_extreme_codes(peak, dip):
    rates = geometric(1.001)
    rates[peak] = 1.5 * rates[64]
    rates[dip] = 0.6 * rates[64]
    result = rate_figures(rates)
    assert result["range_up_pct"] == pytest.approx(50, rel=1e-9)
    assert result["range_down_pct"] == pytest.approx(40, rel=1e-9)


@pytest.mark.parametrize("bad", [geometric(1.005)[:127], np.r_[geometric(1.005), 2.0], [],
                                 np.r_[geometric(1.005)[:127], np.nan], np.r_[geometric(1.005)[:127], -1.0],
                                 np.r_[geometric(1.005)[:127], 0.0], ["fast"] * 128])
def test_figures_refuse(bad):
    with pytest.raises(ValueError):
        rate_figures(bad)


def test_confirmation_known_answer():
    predicted = 500e3 * geometric(1.005)
    # the whole circuit may run at another absolute rate: only ratios to code 64 count
    measured = {code: 0.9 * predicted[code] for code in (0, 64, 127, 40, 41)}
    measured[127] *= 1.002
    measured[0] *= 0.997
    errors = confirmation_errors(measured, predicted)
    assert errors[64] == 0
    assert errors[127] == pytest.approx(0.2, rel=1e-9)
    assert errors[0] == pytest.approx(-0.3, rel=1e-9)
    assert errors[40] == pytest.approx(0, abs=1e-12)

    # a slow nominal code moves every other ratio up
    measured[64] *= 0.995
    assert confirmation_errors(measured, predicted)[40] == pytest.approx(100 / 0.995 - 100, rel=1e-9)


@pytest.mark.parametrize("change", ["no nominal", "nan", "negative", "text"])
def test_confirmation_refuses(change):
    predicted = geometric(1.005)
    measured = {0: 1.0, 64: 1.37, 127: 1.88}
    if change == "no nominal":
        del measured[64]
    else:
        measured[127] = {"nan": float("nan"), "negative": -1.88, "text": "1.88"}[change]
    with pytest.raises(ValueError):
        confirmation_errors(measured, predicted)


def test_confirmation_codes():
    assert confirmation_codes(40) == [0, 40, 41, 64, 127]
    assert confirmation_codes(63) == [0, 63, 64, 127]
    assert confirmation_codes(126) == [0, 64, 126, 127]
    with pytest.raises(ValueError):
        confirmation_codes(127)


# Bench measurements on operating points

POINT = """begin code {code}
rtop = 6.94e-01
rsense = {sense}
rbot = 6.20e-01
xtrim.t1 = 6.93e-01
vbot#branch = -8.0e-07
end code {code}
"""


def test_operating_points_and_resistance():
    log = "Note: a note\n" + POINT.format(code=0, sense="6.94e-01") + POINT.format(code=64, sense="6.74e-01")
    points = operating_points(log, [0, 64])
    assert points[64] == {"rtop": 0.694, "rsense": 0.674, "rbot": 0.620, "xtrim.t1": 0.693}
    assert sensed_resistance(points[64], 0.8e-6) == pytest.approx(67500, rel=1e-9)
    assert sensed_resistance(points[0], 0.8e-6) == pytest.approx(92500, rel=1e-9)


def test_operating_points_refuse_a_garbled_log():
    good = POINT.format(code=0, sense="6.94e-01")
    with pytest.raises(ValueError):
        operating_points(good, [0, 1])
    with pytest.raises(ValueError):
        operating_points(good.replace("end code 0", "end code"), [0])
    garbled = POINT.format(code=1, sense="6.9e-01").replace("xtrim.t1 = 6.93e-01", "xtrim.Note: gmin stepping\n.t1 = 6.93e-01")
    with pytest.raises(ValueError):
        operating_points(good + garbled, [0, 1])


@pytest.mark.parametrize("nodes, current", [
    ({"rsense": 0.61, "rbot": 0.62}, 0.8e-6),
    ({"rsense": 0.62, "rbot": 0.62}, 0.8e-6),
    ({"rbot": 0.62}, 0.8e-6),
    ({"rsense": 0.674, "rbot": 0.62}, 0.0),
    ({"rsense": 0.674, "rbot": 0.62}, float("nan")),
])
def test_resistance_refuses(nodes, current):
    with pytest.raises(ValueError):
        sensed_resistance(nodes, current)


def test_rail_violations():
    nodes = {"a": 0.0, "b": 1.8, "c": 1.804, "d": -0.004, "e": 1.81, "f": -0.02, "g": float("nan"), "h": -4.35e9}
    assert sorted(rail_violations(nodes, 1.8)) == ["e", "f", "g", "h"]
    assert sorted(rail_violations({"a": 1.9}, 1.98)) == []

import math

import pytest

from leytherm.comparator import charge_deviation, lag_share_deviation, window_drift
from leytherm.conversion import TemperatureCurve

TYPICAL_LAG = TemperatureCurve({-40.0: 40e-9, 27.0: 50e-9, 125.0: 70e-9})
TYPICAL_CHARGE = TemperatureCurve({-40.0: 150e-15, 27.0: 160e-15, 125.0: 175e-15})


def test_typical_corner_reads_zero():
    assert lag_share_deviation(70e-9, 50e-9, 125, 1.5e-6, TYPICAL_LAG) == pytest.approx(0, abs=1e-15)
    assert charge_deviation(150e-15, 160e-15, -40, TYPICAL_CHARGE) == pytest.approx(0, abs=1e-27)


def test_constant_offset_is_trimmed_out():
    # a corner 7 ns slower at every temperature differs only through the period
    assert lag_share_deviation(77e-9, 57e-9, 125, 1.5e-6, TYPICAL_LAG) == pytest.approx(0, abs=1e-15)


def test_lag_share_known_answer():
    # 3 ns more lag sum at 125 C than tt, at 27 C equal: 2 x 3 ns / 1.5 us = 0.4%
    assert lag_share_deviation(73e-9, 50e-9, 125, 1.5e-6, TYPICAL_LAG) == pytest.approx(0.004)
    # and the sign follows: 3 ns less reads -0.4%
    assert lag_share_deviation(67e-9, 50e-9, 125, 1.5e-6, TYPICAL_LAG) == pytest.approx(-0.004)
    # a corner whose 27 C lag is 3 ns over tt and equal at 125 C reads -0.4%
    assert lag_share_deviation(70e-9, 53e-9, 125, 1.5e-6, TYPICAL_LAG) == pytest.approx(-0.004)


def test_charge_known_answer():
    # the corner's change from 27 C is 20 fC against the typical 15 fC
    assert charge_deviation(180e-15, 160e-15, 125, TYPICAL_CHARGE) == pytest.approx(5e-15)
    assert charge_deviation(160e-15, 180e-15, 125, TYPICAL_CHARGE) == pytest.approx(-35e-15)


def test_window_drift():
    # VH crossing 0.5 mV up and VL 0.2 mV down from 27 C: the window grows 0.7 mV
    assert window_drift(-0.2, 0.5, 0.0, 0.0) == pytest.approx(0.7)
    assert window_drift(0.0, 0.0, -0.2, 0.5) == pytest.approx(-0.7)


@pytest.mark.parametrize("bad", [None, "3e-9", math.nan, math.inf])
def test_refuses_garbled(bad):
    with pytest.raises(ValueError):
        lag_share_deviation(bad, 50e-9, 125, 1.5e-6, TYPICAL_LAG)
    with pytest.raises(ValueError):
        charge_deviation(160e-15, bad, 125, TYPICAL_CHARGE)
    with pytest.raises(ValueError):
        window_drift(0.0, bad, 0.0, 0.0)


@pytest.mark.parametrize("period", [0.0, -1e-6, None])
def test_refuses_period(period):
    with pytest.raises(ValueError):
        lag_share_deviation(70e-9, 50e-9, 125, period, TYPICAL_LAG)

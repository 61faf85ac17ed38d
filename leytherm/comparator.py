"""Comparator lag and charge as the conversion carries them, and a corner's deviation from them."""

from .conversion import check_number


def _period(period_s):
    period_s = check_number(period_s, "period")
    if period_s <= 0:
        raise ValueError(f"period must be positive, got {period_s}")
    return period_s


def lag_share_deviation(lag_sum_s, lag_sum_27_s, temp_c, period_s, typical):
    """Deviation of the lag share 2(tauL + tauH)/P from the typical curve, with the 27 C value removed.

    dF(T) = 2 [(S(T) - S_typ(T)) - (S(27) - S_typ(27))] / P(T), where S is the sum of
    both thresholds' lags. It reads directly as a relative rate error after a 27 C trim.
    """
    lag_sum_s = check_number(lag_sum_s, "lag sum")
    lag_sum_27_s = check_number(lag_sum_27_s, "lag sum at 27 C")
    period_s = _period(period_s)
    deviation = (lag_sum_s - typical(temp_c)) - (lag_sum_27_s - typical(27.0))
    return 2.0 * deviation / period_s


def charge_deviation(charge_c, charge_27_c, temp_c, typical):
    """A corner's change of the charge drawn from VC from 27 C to temp_c, minus the typical change."""
    charge_c = check_number(charge_c, "charge")
    charge_27_c = check_number(charge_27_c, "charge at 27 C")
    return (charge_c - charge_27_c) - (typical(temp_c) - typical(27.0))


def window_drift(cross_low, cross_high, cross_low_27, cross_high_27):
    """Change of the window (VH crossing minus VL crossing) from 27 C, in the unit given."""
    values = [check_number(value, "crossing") for value in (cross_low, cross_high, cross_low_27, cross_high_27)]
    low, high, low_27, high_27 = values
    return (high - low) - (high_27 - low_27)


"""Designs with a flat comparator lag and charge, for tests that need one."""

from leytherm.conversion import Design, TemperatureCurve


def flat_design(trim, lag_s=0.0, charge_c=0.0):
    """Design whose lag sum (tauL + tauH) and charge do not change with temperature."""
    return Design(trim, lag=TemperatureCurve({27.0: lag_s}, "lag"), charge=TemperatureCurve({27.0: charge_c}, "charge"))

"""Comparator lags of the whole macro at the nominal code, with res_xhigh_po's temperature
coefficient restored, and the charge beyond C times the swing that its rate implies: the
conversion's typical lag and charge curves (run at tt, -40, 27 and 125 C)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import datasheet, spice  # noqa: E402
from leytherm.conversion import implied_charge  # noqa: E402
from leytherm.part import NOMINAL, Part  # noqa: E402
from leytherm.resistors import restore_xhigh  # noqa: E402


def main():
    header, netlist, workdir = spice.signoff_environment()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    res_corner = os.environ.get("SIGNOFF_RES", "nom") or "nom"
    res_corner = {"typ": "nom", "typical": "nom"}.get(res_corner, res_corner)
    restored = workdir / "cells_restored.spice"
    restored.write_text(restore_xhigh(netlist.read_text(), temp_c, res_corner))
    with Part(header, restored, workdir, "lag") as part:
        rate, lag_l, lag_h = part.lags(temp_c, NOMINAL)
    print(f"freq_khz = {rate / 1e3:.4f}")
    print(f"lag_l_ns = {lag_l:.3f}")
    print(f"lag_h_ns = {lag_h:.3f}")
    print(f"lag_sum_ns = {lag_l + lag_h:.3f}")
    charge = implied_charge(rate, (lag_l + lag_h) * 1e-9, temp_c, datasheet.design())
    print(f"implied_charge_fc = {charge * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"macro_lag: {failure}", file=sys.stderr)
        sys.exit(1)

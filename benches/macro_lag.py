"""Comparator lag and charge of the whole macro, as the conversion carries them: the lag sum
and the charge beyond C times the swing that fit the rates at codes 8, 32, 64, 96 and 120 (the
span the trim reaches at the corners), with res_xhigh_po's temperature coefficient restored
(run at tt, -40, 27 and 125 C)."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import datasheet, spice  # noqa: E402
from leytherm.conversion import fit_lag_charge  # noqa: E402
from leytherm.part import CONVERGED_RELTOL, CONVERGED_STEP, NOMINAL, Part  # noqa: E402
from leytherm.resistors import res_corner, restore_xhigh  # noqa: E402

CODES = (8, 32, NOMINAL, 96, 120)


def main():
    header, netlist, workdir = spice.signoff_environment()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    corner = res_corner(os.environ.get("SIGNOFF_RES"), header.read_text())
    restored = workdir / "cells_restored.spice"
    restored.write_text(restore_xhigh(netlist.read_text(), temp_c, corner))

    # converged numerics: the fit turns a few tenths of a percent of rate error into lag and
    # charge. Each code is a die of its own, in its own ngspice session, side by side.
    def run(code):
        with Part(header, restored, workdir, f"lag_{code}", step=CONVERGED_STEP, reltol=CONVERGED_RELTOL) as part:
            return part.lags(temp_c, code) if code == NOMINAL else (part.rate(temp_c, code),)

    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        results = dict(zip(CODES, pool.map(run, CODES)))
    rates = {code: result[0] for code, result in results.items()}
    lag_l, lag_h = results[NOMINAL][1:]
    for code, rate in rates.items():
        print(f"freq_khz_code_{code} = {rate / 1e3:.4f}")

    # the crossing-to-edge lags at the nominal code, beside the fitted ones
    print(f"crossing_lag_l_ns = {lag_l:.3f}")
    print(f"crossing_lag_h_ns = {lag_h:.3f}")
    lag, charge, residual = fit_lag_charge(rates, temp_c, datasheet.design())
    print(f"lag_sum_ns = {lag * 1e9:.3f}")
    print(f"implied_charge_fc = {charge * 1e15:.3f}")
    print(f"fit_residual_pct = {residual * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"macro_lag: {failure}", file=sys.stderr)
        sys.exit(1)

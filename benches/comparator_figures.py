"""Comparator deviations from the schematic comparator's typical curves, after the comparator deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import datasheet, spice  # noqa: E402
from leytherm.comparator import charge_deviation, lag_share_deviation, window_drift  # noqa: E402
from leytherm.conversion import design_rate  # noqa: E402

NAMES = ["cross_l_mv", "cross_h_mv", "lag_l_ns", "lag_h_ns", "charge_l_fc", "charge_h_fc",
         "cross_l_27_mv", "cross_h_27_mv", "lag_l_27_ns", "lag_h_27_ns", "charge_l_27_fc", "charge_h_27_fc"]


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    figures = spice.parse_figures(log.read_text(), NAMES)
    design = datasheet.design()

    lag = (figures["lag_l_ns"] + figures["lag_h_ns"]) * 1e-9
    lag_27 = (figures["lag_l_27_ns"] + figures["lag_h_27_ns"]) * 1e-9
    charge = (figures["charge_l_fc"] + figures["charge_h_fc"]) * 1e-15
    charge_27 = (figures["charge_l_27_fc"] + figures["charge_h_27_fc"]) * 1e-15
    period = 1.0 / design_rate(temp_c, design)

    share = lag_share_deviation(lag, lag_27, temp_c, period, datasheet.comparator_lag())
    print(f"lag_share_dev_pct = {100 * share:.4f}")
    print(f"charge_dev_fc = {1e15 * charge_deviation(charge, charge_27, temp_c, datasheet.comparator_charge()):.4f}")
    drift = window_drift(figures["cross_l_mv"], figures["cross_h_mv"], figures["cross_l_27_mv"], figures["cross_h_27_mv"])
    print(f"window_drift_mv = {drift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, OSError) as failure:
        print(f"comparator_figures: {failure}", file=sys.stderr)
        sys.exit(1)

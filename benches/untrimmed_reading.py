"""Untrimmed reading: the osc rate at code 64 read through the datasheet conversion as if trimmed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import datasheet, spice  # noqa: E402
from leytherm.conversion import temperature_from_count  # noqa: E402

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
rate_khz = spice.parse_figures(log.read_text(), ["freq_khz"])["freq_khz"]
count = int(round(rate_khz * 1e3 * datasheet.WINDOW_CYCLES / datasheet.CLOCK_HZ))
reading = temperature_from_count(count, datasheet.WINDOW_CYCLES, datasheet.CLOCK_HZ, 64,
                                 datasheet.TRIM_TEMP_C, design=datasheet.design())
print(f"reading_c = {reading:.4f}")

"""Reading error after one trim at 27 C: trim on a 27 C count, then read at the corner's temperature.

Each corner is trimmed three times: as built, and with the integrator scaled so that the
trim residue sits just inside plus and minus half a step. The worst reading is the figure.
The netlist simulated has res_xhigh_po's temperature coefficient restored from the card;
the unrestored error is printed beside it.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import datasheet, spice  # noqa: E402
from leytherm.part import NOMINAL, Part  # noqa: E402
from leytherm.conversion import temperature_from_count  # noqa: E402
from leytherm.resistors import restore_xhigh  # noqa: E402
from leytherm.trim import trim_code, trim_position  # noqa: E402

RESIDUE = 0.45


def count(rate_hz):
    return int(round(rate_hz * datasheet.WINDOW_CYCLES / datasheet.CLOCK_HZ))


def read(part, temp_c, code, scale, design):
    reading = temperature_from_count(count(part.rate(temp_c, code, scale)), datasheet.WINDOW_CYCLES,
                                     datasheet.CLOCK_HZ, code, datasheet.TRIM_TEMP_C, design=design)
    return reading - temp_c


def main():
    header, netlist, workdir = spice.signoff_environment()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    res_corner = os.environ.get("SIGNOFF_RES", "nom") or "nom"
    res_corner = {"typ": "nom", "typical": "nom"}.get(res_corner, res_corner)
    design = datasheet.design()
    text = netlist.read_text()

    restored = {}
    for temp in sorted({datasheet.TRIM_TEMP_C, temp_c}):
        path = workdir / f"cells_restored_{temp:+.0f}.spice"
        path.write_text(restore_xhigh(text, temp, res_corner))
        restored[temp] = path

    # trim at 27 C, as built and at plus and minus half a step of residue
    trim_part = Part(header, restored[datasheet.TRIM_TEMP_C], workdir, "trim_27")
    built = trim_part.rate(datasheet.TRIM_TEMP_C, NOMINAL)
    position = trim_position(built, datasheet.TRIM_TEMP_C, NOMINAL, design=design)
    nearest = round(position)
    cases = {"built": 1.0}
    for name, sign in (("plus_half", 1), ("minus_half", -1)):
        cases[name] = 1.005 ** ((nearest + sign * RESIDUE) - position)
    codes = {}
    for name, scale in cases.items():
        rate = built if scale == 1.0 else trim_part.rate(datasheet.TRIM_TEMP_C, NOMINAL, scale)
        codes[name] = trim_code(count(rate), datasheet.WINDOW_CYCLES, datasheet.CLOCK_HZ,
                                datasheet.TRIM_TEMP_C, NOMINAL, design=design)
        print(f"code_{name} = {codes[name]}")
    print(f"residue_built_codes = {position - nearest:.3f}")

    # read at the corner's temperature
    if temp_c == datasheet.TRIM_TEMP_C:
        read_part = trim_part
    else:
        trim_part.close()
        read_part = Part(header, restored[temp_c], workdir, f"read_{temp_c:+.0f}")
    errors = {name: read(read_part, temp_c, codes[name], cases[name], design) for name in cases}
    read_part.close()
    for name, error in errors.items():
        print(f"error_{name}_c = {error:.4f}")
    worst = max(errors.values(), key=abs)

    # The same read on the netlist as ngspice has it, at the code trimmed above: at 27 C the
    # restored and plain netlists differ by about 0.05% of R, well inside half a step.
    with Part(header, netlist, workdir, "unrestored") as plain:
        print(f"error_unrestored_c = {read(plain, temp_c, codes['built'], 1.0, design):.4f}")

    print(f"error_c = {worst:.4f}")


if __name__ == "__main__":
    main()

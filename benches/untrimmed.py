"""Untrimmed reading at 27 C: one mismatch sample of the macro on its schematic cells, read at code 64."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import datasheet, spice  # noqa: E402
from leytherm.conversion import check_number, design_rate, temperature_from_count  # noqa: E402
from leytherm.part import CONVERGED_RELTOL, CONVERGED_STEP, NOMINAL, defines_core, whole_circuit  # noqa: E402
from leytherm.resistors import res_corner, restore_xhigh  # noqa: E402

# Eight whole periods of OUT from its second rising edge. Over 30 samples at tt these read
# within 0.009% of eight periods after 12 us. The run stops at 19 us, which holds them down
# to about 470 kHz; a slower sample gives no last edge and fails.
FIRST_EDGE = 2
PERIODS = 8
STOP_S = 19e-6

# The schematic macro runs faster than the drawn one, whose lag and charge the conversion
# carries. Each rate is scaled by the design rate over the nominal schematic rate, so the
# nominal schematic part reads 27 C and the spread is read on the conversion's slope there.
SCHEMATIC_RATE_HZ = datasheet.SCHEMATIC_RATE_HZ

# The latch starts with UP low: an operating point can leave it balanced, and a noiseless
# transient then never leaves that state.
ANALYSIS = f"""* converged numerics; straight to gmin stepping, as a plain first Newton step can take a
* res_xhigh_po body out of its range
.options reltol={CONVERGED_RELTOL} noopiter
.ic v(xleytherm.xcore.xschmitt.xlatch.q)=0
.tran {CONVERGED_STEP} {STOP_S * 1e6:g}u
.control
save v(out) v(vdd)
run
let vhalf = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_first when v(out)=$&vhalf rise={FIRST_EDGE}
meas tran t_last when v(out)=$&vhalf rise={FIRST_EDGE + PERIODS}
let rate_hz = {PERIODS}/(t_last - t_first)
print rate_hz
.endc
.end"""


def schematic_deck(header, netlist):
    """Whole-circuit deck on the schematic cells with the transient and its read."""
    if defines_core(netlist):
        raise RuntimeError("the untrimmed reading runs on the schematic: leytherm_core must not be a listed cell")
    deck = whole_circuit(header, netlist)
    body, end = deck.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise RuntimeError("the whole-circuit deck does not end in .end")
    return body + "\n" + ANALYSIS + "\n"


def untrimmed_reading(rate_hz, schematic_rate_hz=SCHEMATIC_RATE_HZ, design=None):
    """Reading in C of a part that runs at rate_hz untrimmed, through the datasheet conversion at code 64."""
    rate_hz = check_number(rate_hz, "rate_hz")
    schematic_rate_hz = check_number(schematic_rate_hz, "schematic_rate_hz")
    if rate_hz <= 0 or schematic_rate_hz <= 0:
        raise ValueError(f"rates must be positive, got {rate_hz} and {schematic_rate_hz}")
    design = design or datasheet.design()
    scaled = rate_hz * design_rate(datasheet.TRIM_TEMP_C, design) / schematic_rate_hz
    count = int(round(scaled * datasheet.WINDOW_CYCLES / datasheet.CLOCK_HZ))
    return temperature_from_count(count, datasheet.WINDOW_CYCLES, datasheet.CLOCK_HZ, NOMINAL,
                                  datasheet.TRIM_TEMP_C, design=design)


def main():
    header, netlist, workdir = spice.signoff_environment()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    corner = res_corner(os.environ.get("SIGNOFF_RES"), header.read_text())
    restored = workdir / "cells_restored.spice"
    restored.write_text(restore_xhigh(netlist.read_text(), temp_c, corner))

    rate_hz = spice.run(schematic_deck(header, restored), workdir, "untrimmed", ["rate_hz"], minutes=25)["rate_hz"]
    print(f"rate_khz = {rate_hz / 1e3:.4f}")
    print(f"reading_c = {untrimmed_reading(rate_hz):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"untrimmed: {failure}", file=sys.stderr)
        sys.exit(1)

"""Start-up of ptat_core from all nodes at zero, against its checked operating point."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import core, spice  # noqa: E402
from leytherm.resistors import parse_trim_resistor  # noqa: E402

CODES = (0, 64, 127)
RAMP_US = 10.0
SETTLE_US = 20.0

# The current is averaged over the last microseconds before the limit's instant
AVERAGE_US = 2.0
STOP_US = RAMP_US + SETTLE_US + 2.0
STEP_NS = 20

RAIL_TOLERANCE = 0.005


def copies(code):
    """Eight unit copies of one core, their drains at 0.9 V through the common load source."""
    return core.unit_copies(pbias=f"pbias{code}", pcas=f"pcas{code}", drain="load", prefix=f"xl{code}_")


def circuit(trim, vdd, temp_c, hints):
    """Netlist lines of the three cores, with operating-point hints when hints is true."""
    lines = [
        f"vdd vdd 0 pwl(0 0 {RAMP_US * 1e-6:g} {vdd})",
        "vload load 0 0.9",
    ]
    values = {}
    for code in CODES:
        levels = spice.bits(code)
        nodes = {"RTOP": f"rin{code}", "RSENSE": f"rsense{code}", "RBOT": f"rbot{code}",
                 "PBIAS": f"pbias{code}", "PCAS": f"pcas{code}"}
        lines += [
            f"* code {code}",
            f"xcore{code} vdd 0 pbias{code} pcas{code} rtop{code} rsense{code} rbot{code} ptat_core",
            f"vtop{code} rtop{code} rin{code} 0",
            f"xtrim{code} rin{code} rsense{code} rbot{code} "
            + " ".join(f"{'vdd' if level else '0'}" for level in levels) + " vdd 0 trim_resistor",
            *copies(code),
        ]
        values.update(core.hints(trim, vdd, temp_c, code, nodes, core=f"xcore{code}", trim_instance=f"xtrim{code}"))
    if hints:
        lines += core.nodeset_lines(values)
    return lines


def reference_deck(header, netlist, trim, vdd, temp_c):
    """Operating point at full supply, with tight tolerances."""
    return "\n".join([
        "ptat_core operating point for the start-up reference",
        f".include {header}",
        f".include {netlist}",
        *circuit(trim, vdd, temp_c, hints=True),
        ".option klu reltol=1e-6 vntol=1e-10",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"alter @vdd[pwl] = [ 0 {vdd} 1 {vdd} ]",
        "op",
        "echo \"begin reference\"",
        "print all",
        "echo \"end reference\"",
        *(f"let final_c{code} = 1e6*i(vtop{code})\necho \"final_ua_c{code} = $&final_c{code}\"" for code in CODES),
        ".endc",
        ".end",
        "",
    ])


def ramp_deck(header, netlist, trim, vdd, temp_c):
    """VDD ramp with every node at zero. It carries no .nodeset, because ngspice starts a
    uic transient from the nodeset values."""
    start = RAMP_US + SETTLE_US - AVERAGE_US
    end = RAMP_US + SETTLE_US
    lines = [
        "ptat_core start-up from zero",
        f".include {header}",
        f".include {netlist}",
        *circuit(trim, vdd, temp_c, hints=False),
        ".option klu reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"save {' '.join(f'i(vtop{code})' for code in CODES)} v(vdd)",
        f"tran {STEP_NS}n {STOP_US}u uic",
    ]
    for code in CODES:
        lines += [
            f"let late_c{code} = -1",
            f"meas tran late_c{code} avg i(vtop{code}) from={start}u to={end}u",
            f"let late_c{code} = 1e6*late_c{code}",
            f"echo \"late_ua_c{code} = $&late_c{code}\"",
        ]
    lines += [f"wrdata startup_currents.txt {' '.join(f'i(vtop{code})' for code in CODES)}", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist, workdir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    trim = parse_trim_resistor(netlist.read_text())

    log = spice.simulate(reference_deck(header, netlist, trim, vdd, temp_c), workdir, "core_reference")
    match = re.search(r"^begin reference\s*$(.*?)^end reference\s*$", log, re.MULTILINE | re.DOTALL)
    if not match:
        raise RuntimeError("the reference operating point printed no node voltages")
    if "transient op" in log[:match.start()].lower():
        raise RuntimeError("the reference operating point fell back to a transient run")
    nodes = spice.node_voltages(match.group(1))
    outside = {node: volts for node, volts in nodes.items() if not -RAIL_TOLERANCE <= volts <= vdd + RAIL_TOLERANCE}
    if outside:
        node, volts = max(outside.items(), key=lambda item: abs(item[1]))
        raise RuntimeError(f"reference: {len(outside)} nodes outside 0 to {vdd} V, {node} at {volts:.4g} V")

    values = spice.parse_figures(log, [f"final_ua_c{code}" for code in CODES])
    ramp = spice.simulate(ramp_deck(header, netlist, trim, vdd, temp_c), workdir, "core_startup", minutes=25)
    values.update(spice.parse_figures(ramp, [f"late_ua_c{code}" for code in CODES]))
    errors = {}
    for code in CODES:
        final, late = values[f"final_ua_c{code}"], values[f"late_ua_c{code}"]
        if not 0.2 < final < 3.0:
            raise RuntimeError(f"code {code}: reference current {final:.4g} uA, not the working point")
        if late <= 0:
            raise RuntimeError(f"code {code}: no current after the ramp")
        errors[code] = 100 * abs(late / final - 1)
        print(f"final_ua_c{code} = {final:.5g}")
        print(f"late_ua_c{code} = {late:.5g}")
        print(f"settle_error_c{code}_pct = {errors[code]:.4g}")
    print(f"settle_error_pct = {max(errors.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as failure:
        print(f"core_startup: {failure}", file=sys.stderr)
        sys.exit(1)

"""Operating points of ptat_core with the trim resistor and eight unit copies."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import core, spice  # noqa: E402
from leytherm.resistors import parse_trim_resistor  # noqa: E402

NOMINAL_CODE = 64
END_CODES = (127, 0)
SUPPLIES = (1.62, 1.80, 1.98)

# A node this far outside 0 to VDD means a false solution
RAIL_TOLERANCE = 0.005

# Start-up devices are switches or a gate capacitor once the core runs, and XMCE is a capacitor
EXEMPT = re.compile(r"XMS\w*|XMCE", re.IGNORECASE)

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)", re.IGNORECASE | re.MULTILINE)

PORTS = {"RTOP": "rin", "RSENSE": "rsense", "RBOT": "rout", "PBIAS": "pbias", "PCAS": "pcas"}


def subckt_text(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise RuntimeError(f"the netlist holds no .subckt {name}")
    return match.group(0)


def judged_devices(core_text):
    """MOS devices of the core whose saturation margin counts, as (instance, model).

    In a series stack with a shared gate only the device at the drain end saturates, so a
    device whose drain is only the source of a stack partner is left out, and so are the
    start-up devices.
    """
    devices = [(match.group(1), match.group(2), match.group(3), match.group(4), match.group(6))
               for match in DEVICE.finditer(core_text)]
    if not devices:
        raise RuntimeError("ptat_core holds no transistors")
    uses = {}
    for name, drain, gate, source, _ in devices:
        for node in (drain, gate, source):
            uses.setdefault(node.upper(), []).append(name)
    judged = []
    for name, drain, gate, source, model in devices:
        if EXEMPT.fullmatch(name):
            continue
        partners = [other for other, _, other_gate, other_source, _ in devices
                    if other != name and other_source.upper() == drain.upper() and other_gate.upper() == gate.upper()]
        if partners and len(uses[drain.upper()]) == 2:
            continue
        judged.append((name, model))
    return judged


def margin_vector(instance, model):
    base = f"@m.{instance}.m{model}".lower()
    return f"1000*(abs({base}[vds]) - abs({base}[vdsat]))"


def deck(header, netlist, trim, devices, vdd, temp_c):
    levels = {code: spice.bits(code) for code in (NOMINAL_CODE, *END_CODES)}
    values = core.hints(trim, vdd, temp_c, NOMINAL_CODE, PORTS)
    copies = [(f"xl{half}{index}", core.UNIT_PFET) for index in range(core.COPIES) for half in "bc"]
    lines = [
        "ptat_core operating points",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "xdut vdd 0 pbias pcas rtop rsense rbot ptat_core",
        "vtop rtop rin 0",
        "xtrim rin rsense rout trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor",
        "vbot rout rbot 0",
        *(f"vt{bit} trim{bit} 0 {level * vdd}" for bit, level in enumerate(levels[NOMINAL_CODE])),
        "vload load 0 0.9",
        *core.unit_copies(),
        *core.nodeset_lines(values),
        "* KLU finds these points without gmin stepping, and the tight tolerances hold the",
        "* amplifier residual, tens of microvolts, to well under a microvolt",
        ".option klu reltol=1e-6 vntol=1e-10",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]

    def point(label, supply, code):
        block = [f"alter vdd dc = {supply}"]
        block += [f"alter vt{bit} dc = {level * supply}" for bit, level in enumerate(levels[code])]
        block += ["op", f"echo \"begin {label}\"", "print all", f"echo \"end {label}\""]
        for name, model in [(f"xdut.{name}", model) for name, model in devices] + copies:
            key = name.replace(".", "_").lower()
            block.append(f"let m_{key} = {margin_vector(name, model)}")
            block.append(f"echo \"{label} margin {key} = $&m_{key}\"")
        block += [
            "let i_pullup = 1e9*abs(@m.xdut.xms2p.msky130_fd_pr__pfet_01v8[id])",
            "let i_detect = 1e9*abs(@m.xdut.xmsd6.msky130_fd_pr__pfet_01v8_lvt[id])",
            "let i_inject = 1e9*(abs(@m.xdut.xmsi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xms4.msky130_fd_pr__nfet_01v8[id])"
            " + abs(@m.xdut.xmsw.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmse.msky130_fd_pr__nfet_01v8_lvt[id])"
            " + abs(@m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[id]))",
            "let i_copy = 1e6*abs(@m.xlb0.msky130_fd_pr__pfet_01v8_lvt[id])",
            "let i_supply = -1e6*i(vdd)",
            "let i_top = 1e6*i(vtop)",
            "let i_bottom = 1e6*i(vbot)",
            *(f"echo \"{label} {name} = $&{vector}\"" for name, vector in
              (("pullup_na", "i_pullup"), ("detect_na", "i_detect"), ("inject_na", "i_inject"), ("copy_ua", "i_copy"),
               ("supply_ua", "i_supply"), ("top_ua", "i_top"), ("bottom_ua", "i_bottom"))),
        ]
        return block

    lines += point(f"c{NOMINAL_CODE}", vdd, NOMINAL_CODE)
    for code in END_CODES:
        lines += point(f"c{code}", vdd, code)
    for supply in SUPPLIES:
        lines += point(f"s{supply:.2f}", supply, NOMINAL_CODE)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(log, labels):
    """Node voltages and figures of each labelled operating point."""
    points = {}
    for label in labels:
        match = re.search(rf"^begin {re.escape(label)}\s*$(.*?)^end {re.escape(label)}\s*$", log, re.MULTILINE | re.DOTALL)
        if not match:
            raise RuntimeError(f"no node voltages printed for {label}")
        figures = {}
        for line in log.splitlines():
            found = re.match(rf"^{re.escape(label)} (margin \S+|\w+) = (\S+)\s*$", line)
            if found:
                figures[found.group(1)] = float(found.group(2))
        points[label] = {"nodes": spice.node_voltages(match.group(1)), "figures": figures}
    return points


def check_point(label, point, supply):
    """Refuse a false solution: any node outside the rails, or a core that is off or runaway."""
    nodes = point["nodes"]
    if len(nodes) < 100:
        raise RuntimeError(f"{label}: only {len(nodes)} node voltages printed")
    outside = {node: volts for node, volts in nodes.items()
               if not -RAIL_TOLERANCE <= volts <= supply + RAIL_TOLERANCE}
    if outside:
        node, volts = max(outside.items(), key=lambda item: abs(item[1]))
        raise RuntimeError(f"{label}: {len(outside)} nodes outside 0 to {supply} V, {node} at {volts:.4g} V")
    current = point["figures"]["top_ua"]
    if not 0.2 < current < 3.0:
        raise RuntimeError(f"{label}: core current {current:.4g} uA, not the working point")


def main():
    header, netlist, workdir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    text = netlist.read_text()
    trim = parse_trim_resistor(text)
    devices = judged_devices(subckt_text(text, "ptat_core"))

    log = spice.simulate(deck(header, netlist, trim, devices, vdd, temp_c), workdir, "core_op")
    if "transient op" in log.lower():
        raise RuntimeError("an operating point fell back to a transient run")
    labels = [f"c{NOMINAL_CODE}", *(f"c{code}" for code in END_CODES), *(f"s{supply:.2f}" for supply in SUPPLIES)]
    points = read_points(log, labels)
    for label in labels:
        supply = float(label[1:]) if label.startswith("s") else vdd
        check_point(label, points[label], supply)

    # Saturation margins over the codes at the corner's supply
    code_labels = labels[:1 + len(END_CODES)]
    margins = {}
    for label in code_labels:
        for key, value in points[label]["figures"].items():
            if key.startswith("margin "):
                margins.setdefault(key.split()[1], []).append(value)
    for key, values in sorted(margins.items()):
        print(f"margin_{key.removeprefix('xdut_')}_mv = {min(values):.4g}")
    for label in code_labels:
        smallest = min(value for key, value in points[label]["figures"].items() if key.startswith("margin "))
        print(f"sat_margin_{label.replace('c', 'code')}_mv = {smallest:.4g}")
    print(f"sat_margin_min_mv = {min(min(values) for values in margins.values()):.4g}")

    # Amplifier residual at every point of the run
    errors = {label: 1e6 * (points[label]["nodes"]["xdut.e1"] - points[label]["nodes"]["rsense"]) for label in labels}
    for label in labels:
        print(f"amp_error_{label.replace('.', 'v')}_uv = {errors[label]:.4g}")
    print(f"amp_error_uv = {max(abs(value) for value in errors.values()):.4g}")

    nominal = points[labels[0]]
    figures = nominal["figures"]
    for label in code_labels:
        print(f"iptat_{label.replace('c', 'code')}_ua = {points[label]['figures']['top_ua']:.6g}")
    print(f"iptat_ua = {figures['top_ua']:.6g}")
    print(f"icopy_ua = {figures['copy_ua']:.6g}")
    print(f"startup_na = {figures['pullup_na'] + figures['detect_na'] + figures['inject_na']:.4g}")
    print(f"startup_pullup_na = {figures['pullup_na']:.4g}")
    print(f"startup_detect_na = {figures['detect_na']:.4g}")
    print(f"startup_inject_na = {figures['inject_na']:.4g}")
    print(f"core_supply_ua = {figures['supply_ua'] - core.COPIES * figures['copy_ua']:.4g}")
    for label in code_labels:
        lost = 1e3 * (points[label]["figures"]["top_ua"] - points[label]["figures"]["bottom_ua"])
        print(f"leak_string_{label.replace('c', 'code')}_na = {lost:.4g}")
    print(f"v_rtop_mv = {1000 * nominal['nodes']['rtop']:.5g}")
    print(f"v_rsense_mv = {1000 * nominal['nodes']['rsense']:.5g}")
    print(f"v_pbias_mv = {1000 * nominal['nodes']['pbias']:.5g}")
    print(f"v_pcas_mv = {1000 * nominal['nodes']['pcas']:.5g}")
    print(f"v_tail_mv = {1000 * nominal['nodes']['xdut.tail']:.5g}")

    # Supply sensitivity at the nominal code
    currents = [points[f"s{supply:.2f}"]["figures"]["top_ua"] for supply in SUPPLIES]
    print(f"iptat_1v62_ua = {currents[0]:.6g}")
    print(f"iptat_1v98_ua = {currents[-1]:.6g}")
    print(f"supply_change_pct = {100 * (max(currents) - min(currents)) / currents[1]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as failure:
        print(f"core_op: {failure}", file=sys.stderr)
        sys.exit(1)

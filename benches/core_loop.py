"""Loop gain of the PTAT core's error amplifier, broken at the amplifier output by Tian's method."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import core, spice  # noqa: E402
from leytherm.resistors import parse_trim_resistor  # noqa: E402

NOMINAL_CODE = 64

# Every drain on PBIAS inside the core (the amplifier output pair and the start-up pull-down)
# moves to a new port, so the probe sits between the amplifier and all the gates it drives.
BREAK_NET = "PBIAS"
BREAK_PORT = "LOOP"


def split_core(netlist_text):
    """ptat_core with the drains on PBIAS moved to an extra port LOOP, as subckt ptat_core_open."""
    match = re.search(r"^\.subckt\s+ptat_core\b.*?^\.ends\b[^\n]*", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise RuntimeError("the netlist holds no .subckt ptat_core")
    lines = match.group(0).splitlines()
    header = lines[0].split()
    if BREAK_NET not in [port.upper() for port in header[2:]]:
        raise RuntimeError(f"ptat_core has no {BREAK_NET} port")
    opened = [" ".join([".subckt", "ptat_core_open"] + header[2:] + [BREAK_PORT])]
    moved = 0
    for line in lines[1:-1]:
        fields = line.split()
        if fields and fields[0][0].upper() == "X" and len(fields) > 5 and fields[1].upper() == BREAK_NET:
            fields[1] = BREAK_PORT
            line = " ".join(fields)
            moved += 1
        opened.append(line)
    opened.append(".ends ptat_core_open")
    if moved < 2:
        raise RuntimeError(f"only {moved} drains on {BREAK_NET}; the amplifier output was not found")
    return "\n".join(opened), moved


CODES = (NOMINAL_CODE, 127, 0)
FIGURES = ("copy_ua", "dc_gain_db", "dc_phase_deg", "unity_hz", "unity_phase_deg")
NODES = {"RTOP": "rtop", "RSENSE": "rsense", "RBOT": "rbot", "PBIAS": "pbias", "PCAS": "pcas"}


def tian(voltage_run, current_run):
    """Return ratio from the two injections of Tian's method, as an ngspice expression."""
    v = voltage_run
    i = current_run
    return (f"-1/(1-1/(2*({v}.i(vprobe)*{i}.v(loop)-{v}.v(loop)*{i}.i(vprobe))"
            f"+{v}.v(loop)+{i}.i(vprobe)))")


def loop_deck(header, netlist, opened, vdd, hints=None, codes=CODES):
    """Deck that breaks the loop at each code in turn. Plots op<n>, ac<2n-1> and ac<2n> belong to the n-th code."""
    values = dict(hints or {})
    values.setdefault("pbias", vdd - 0.95)
    values["loop"] = values["pbias"]
    lines = [
        "core loop gain, Tian's method at the amplifier output",
        f".include {header}",
        f".include {netlist}",
        opened,
        f"vdd vdd 0 {vdd}",
        *(f"vt{bit} trim{bit} 0 {level * vdd}" for bit, level in enumerate(spice.bits(codes[0]))),
        "xdut vdd 0 pbias pcas rtop rsense rbot loop ptat_core_open",
        "xtrim rtop rsense rbot trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor",
        "* probe: the voltage source carries the loop, the current source injects at the amplifier side",
        "vprobe loop pbias dc 0 ac 1",
        "iprobe 0 loop dc 0 ac 0",
        "* unit copies elsewhere load PBIAS and PCAS with their gates",
        "vload load 0 0.9",
        *core.unit_copies(),
        *core.nodeset_lines(values),
        ".control",
        "set num_threads=1",
    ]
    for number, code in enumerate(codes, start=1):
        voltage_run, current_run = f"ac{2 * number - 1}", f"ac{2 * number}"
        suffix = f"_c{code}"
        lines += [f"alter vt{bit} dc = {level * vdd}" for bit, level in enumerate(spice.bits(code))]
        lines += [
            "alter vprobe ac = 1",
            "alter iprobe ac = 0",
            "op",
            f"let core_ua = 1e6*abs(@m.xlb0.msky130_fd_pr__pfet_01v8_lvt[id])",
            f"echo \"copy_ua{suffix} = $&core_ua\"",
            "ac dec 40 10 100meg",
            "alter vprobe ac = 0",
            "alter iprobe ac = 1",
            "ac dec 40 10 100meg",
            f"let loop_gain = {tian(voltage_run, current_run)}",
            "let gain_db = db(loop_gain)",
            "let phase_deg = 180/pi*cph(loop_gain)",
            "let unity = -1",
            "let phase_at_unity = 0",
            "meas ac unity when gain_db=0 fall=1",
            "meas ac phase_at_unity find phase_deg when gain_db=0 fall=1",
            "let dc_gain = gain_db[0]",
            "let dc_phase = phase_deg[0]",
            f"echo \"dc_gain_db{suffix} = $&dc_gain\"",
            f"echo \"dc_phase_deg{suffix} = $&dc_phase\"",
            f"echo \"unity_hz{suffix} = $&unity\"",
            f"echo \"unity_phase_deg{suffix} = $&phase_at_unity\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def margin(values):
    """Phase margin and unity-gain frequency from the measured loop, after sanity checks."""
    if not 0.2 < values["copy_ua"] < 3.0:
        raise RuntimeError(f"the core settled at {values['copy_ua']:.3g} uA, not at its working point")
    if values["dc_gain_db"] < 10:
        raise RuntimeError(f"loop gain at 10 Hz is only {values['dc_gain_db']:.1f} dB")
    if abs(values["dc_phase_deg"]) > 20:
        raise RuntimeError(f"loop phase at 10 Hz is {values['dc_phase_deg']:.1f} deg, so the feedback is not negative")
    unity = values["unity_hz"]
    if not math.isfinite(unity) or unity <= 0:
        raise RuntimeError("no unity-gain crossing")
    return 180.0 + values["unity_phase_deg"], unity / 1e3


def main():
    header, netlist, workdir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    text = netlist.read_text()
    opened, moved = split_core(text)
    hints = core.hints(parse_trim_resistor(text), vdd, temp_c, NOMINAL_CODE, NODES)
    names = [f"{name}_c{code}" for code in CODES for name in FIGURES]
    values = spice.run(loop_deck(header, netlist, opened, vdd, hints), workdir, "core_loop", names)
    print(f"moved_drains = {moved}")
    margins = {}
    unity = {}
    for code in CODES:
        found = {name: values[f"{name}_c{code}"] for name in FIGURES}
        margins[code], unity[code] = margin(found)
        print(f"copy_ua_c{code} = {found['copy_ua']:.4g}")
        print(f"dc_gain_db_c{code} = {found['dc_gain_db']:.2f}")
        print(f"phase_margin_deg_c{code} = {margins[code]:.2f}")
        print(f"ugf_khz_c{code} = {unity[code]:.3f}")
    print(f"dc_gain_db = {values[f'dc_gain_db_c{NOMINAL_CODE}']:.2f}")
    print(f"ugf_khz = {unity[NOMINAL_CODE]:.3f}")
    print(f"phase_margin_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"core_loop: {failure}", file=sys.stderr)
        sys.exit(1)

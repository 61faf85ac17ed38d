"""Loop gain of the PTAT core's error amplifier, broken at the amplifier output by Tian's method."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import spice  # noqa: E402

NOMINAL_CODE = 64
COPIES = 8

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


def loop_deck(header, netlist, opened, vdd):
    copies = []
    for index in range(COPIES):
        copies += [
            f"xla{index} la{index} pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"xlb{index} lb{index} pbias la{index} vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"xlc{index} load pcas lb{index} vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        ]
    levels = spice.bits(NOMINAL_CODE)
    lines = [
        "core loop gain, Tian's method at the amplifier output",
        f".include {header}",
        f".include {netlist}",
        opened,
        f"vdd vdd 0 {vdd}",
        *(f"vt{bit} trim{bit} 0 {level * vdd}" for bit, level in enumerate(levels)),
        "xdut vdd 0 pbias pcas rtop rbot loop ptat_core_open",
        "xtrim rtop rbot trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor",
        "* probe: the voltage source carries the loop, the current source injects at the amplifier side",
        "vprobe loop pbias dc 0 ac 1",
        "iprobe 0 loop dc 0 ac 0",
        "* unit copies elsewhere load PBIAS and PCAS with their gates",
        "vload load 0 0.9",
        *copies,
        f".nodeset v(pbias)={vdd - 0.98:.3f} v(loop)={vdd - 0.98:.3f} v(pcas)={vdd - 1.25:.3f}",
        f"+ v(xdut.da)={vdd - 0.98:.3f} v(xdut.tail)=0.27 v(xdut.nbias)=0.6 v(xdut.sx)=0.02",
        f"+ v(rtop)={0.675 + (1.8 - vdd) * 0.65:.3f} v(rbot)={0.62 + (1.8 - vdd) * 0.7:.3f}",
        f"+ v(xdut.e1)={0.675 + (1.8 - vdd) * 0.65:.3f} v(xtrim.f0)={0.675 + (1.8 - vdd) * 0.65:.3f}",
        f"+ v(xtrim.t127)={0.66 + (1.8 - vdd) * 0.65:.3f} v(xtrim.t64)={0.62 + (1.8 - vdd) * 0.7:.3f}",
        ".control",
        "set num_threads=1",
        "op",
        "let core_ua = 1e6*abs(@m.xlb0.msky130_fd_pr__pfet_01v8_lvt[id])",
        "echo \"copy_ua = $&core_ua\"",
        "ac dec 40 10 100meg",
        "alter vprobe ac = 0",
        "alter iprobe ac = 1",
        "ac dec 40 10 100meg",
        "let loop_gain = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(loop)-ac1.v(loop)*ac2.i(vprobe))+ac1.v(loop)+ac2.i(vprobe)))",
        "let gain_db = db(loop_gain)",
        "let phase_deg = 180/pi*cph(loop_gain)",
        "meas ac unity when gain_db=0 fall=1",
        "meas ac phase_at_unity find phase_deg when gain_db=0 fall=1",
        "let dc_gain = gain_db[0]",
        "let dc_phase = phase_deg[0]",
        "echo \"dc_gain_db = $&dc_gain\"",
        "echo \"dc_phase_deg = $&dc_phase\"",
        "echo \"unity_hz = $&unity\"",
        "echo \"unity_phase_deg = $&phase_at_unity\"",
        ".endc",
        ".end",
        "",
    ]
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
    opened, moved = split_core(netlist.read_text())
    names = ["copy_ua", "dc_gain_db", "dc_phase_deg", "unity_hz", "unity_phase_deg"]
    values = spice.run(loop_deck(header, netlist, opened, vdd), workdir, "core_loop", names)
    phase_margin, unity_khz = margin(values)
    print(f"moved_drains = {moved}")
    print(f"copy_ua = {values['copy_ua']:.4g}")
    print(f"dc_gain_db = {values['dc_gain_db']:.2f}")
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"ugf_khz = {unity_khz:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"core_loop: {failure}", file=sys.stderr)
        sys.exit(1)

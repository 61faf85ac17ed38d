"""Rate over the 128 trim codes from operating points, confirmed by whole-circuit transients."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import spice  # noqa: E402
from leytherm.part import Part  # noqa: E402

CODES = range(128)
NOMINAL = 64


HINT_NODES = ["pbias", "pcas", "rtop", "rsense", "rbot", "xptat.da", "xptat.tail", "xptat.nbias",
              "xptat.nbd", "xptat.sxa", "xptat.d1", "xptat.d2", "xptat.e1"]


def hint_name(node):
    return "hint_" + node.replace(".", "_")


def operating_point_deck(header, netlist, vdd, codes, hints=None):
    """Operating points at the given codes. hints maps node to voltage, or None for the default guesses."""
    if hints is None:
        hints = {
            "pbias": vdd - 0.95, "pcas": vdd - 1.17, "xptat.da": vdd - 0.95, "xptat.tail": 0.302 + (1.8 - vdd) * 0.4,
            "xptat.nbias": 0.555, "xptat.nbd": 0.302 + (1.8 - vdd) * 0.4, "xptat.sxa": 0.01,
            "xptat.d1": vdd - 0.58, "xptat.d2": vdd - 0.58,
            "rtop": 0.694 + (1.8 - vdd) * 0.6, "rsense": 0.674 + (1.8 - vdd) * 0.65,
            "rbot": 0.62 + (1.8 - vdd) * 0.75, "xptat.e1": 0.674 + (1.8 - vdd) * 0.65,
        }
    lines = [
        "trim ladder operating points",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        *(f"vt{bit} trim{bit} 0 0" for bit in range(7)),
        "xptat vdd 0 pbias pcas rtop rsense rbot ptat_core",
        "xtrim rtop rsense rbot trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor",
        "* one steering copy sourcing into VC, one sinking from it, VC held mid-window",
        "xsource vdd 0 pbias pcas on off vcsource vh steering",
        "xsink vdd 0 pbias pcas off on vcsink vh steering",
        f"von on 0 {vdd}",
        "voff off 0 0",
        "vcsource vcsource 0 0.6",
        "vcsink vcsink 0 0.6",
        "vh vh 0 0.8",
        "* hints away from the core's non-conducting and false solutions",
        ".nodeset " + " ".join(f"v({node})={volts:.6f}" for node, volts in hints.items()),
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        for bit, level in enumerate(spice.bits(code)):
            lines.append(f"alter vt{bit} dc = {level * vdd}")
        lines += [
            "op",
            "* the source's current leaves it at VC; the sink's enters at VC",
            f"let source_{code} = i(vcsource)",
            f"let sink_{code} = -i(vcsink)",
            f"print source_{code} sink_{code}",
        ]
        for node in HINT_NODES:
            lines.append(f"let {hint_name(node)}_{code} = v({node})\nprint {hint_name(node)}_{code}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def implausible(source, sink):
    """Codes whose rate leaves the geometric ladder by over 5%: the core's false operating point gives several uA.

    The ladder is fitted in log by medians, so a few false points do not move the fit.
    """
    logs = []
    for s, n in zip(source, sink):
        logs.append(math.log(1.0 / (1.0 / s + 1.0 / n)) if s > 0 and n > 0 else float("nan"))
    steps = sorted(logs[c + 1] - logs[c] for c in range(len(logs) - 1) if logs[c] == logs[c] and logs[c + 1] == logs[c + 1])
    if not steps:
        return list(range(len(logs)))
    slope = steps[len(steps) // 2]
    offsets = sorted(value - slope * c for c, value in enumerate(logs) if value == value)
    offset = offsets[len(offsets) // 2]
    return [c for c, value in enumerate(logs) if not abs(value - (offset + slope * c)) <= 0.05]


def ladder(source, sink):
    """Relative rate of each code: each half period is C*dV over its own current."""
    rate = []
    for code in CODES:
        if not (source[code] > 0 and sink[code] > 0):
            raise RuntimeError(f"code {code}: no current ({source[code]:.3g}, {sink[code]:.3g} A)")
        rate.append(1.0 / (1.0 / source[code] + 1.0 / sink[code]))
    return rate


def figures(rate):
    if len(rate) != len(CODES):
        raise RuntimeError(f"{len(rate)} rates for {len(CODES)} trim codes")
    steps = [abs(rate[code + 1] / rate[code] - 1) * 100 for code in range(len(rate) - 1)]
    largest = max(range(len(steps)), key=lambda code: steps[code])
    return {
        "step_max_pct": steps[largest],
        "step_max_code": largest,
        "range_up_pct": (rate[-1] / rate[NOMINAL] - 1) * 100,
        "range_down_pct": (1 - rate[0] / rate[NOMINAL]) * 100,
    }


def main():
    header, netlist, workdir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    names = [f"{kind}_{code}" for code in CODES for kind in ("source", "sink")]
    hint_names = [f"{hint_name(node)}_{code}" for code in CODES for node in HINT_NODES]
    # 128 operating points took 10 minutes alone and over 20 with eight runs sharing the machine
    values = spice.run(operating_point_deck(header, netlist, vdd, CODES), workdir, "ladder_op", names + hint_names,
                       minutes=50)
    source = [values[f"source_{c}"] for c in CODES]
    sink = [values[f"sink_{c}"] for c in CODES]

    # Solve again, from a good neighbour's node voltages, any code that landed on a false point.
    bad = implausible(source, sink)
    for code in bad:
        good = [c for c in sorted(CODES, key=lambda c: abs(c - code)) if c not in bad]
        if not good:
            raise RuntimeError("no trim code found a plausible operating point")
        hints = {node: values[f"{hint_name(node)}_{good[0]}"] for node in HINT_NODES}
        retry = spice.run(operating_point_deck(header, netlist, vdd, [code], hints), workdir,
                          f"ladder_op_{code}", [f"source_{code}", f"sink_{code}"])
        source[code], sink[code] = retry[f"source_{code}"], retry[f"sink_{code}"]
        print(f"resolved_code_{code} = {code}")
    still = implausible(source, sink)
    if still:
        raise RuntimeError(f"codes {still} stay off the ladder after a second solve")
    rate = ladder(source, sink)
    result = figures(rate)

    # whole-circuit check of the ends, the nominal code and the largest step
    largest = result["step_max_code"]
    confirm = sorted({0, NOMINAL, 127, largest, largest + 1})
    measured = {}
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    with Part(header, netlist, workdir, "ladder_transients") as part:
        for code in confirm:
            measured[code] = part.rate(temp_c, code) / 1e3
            print(f"freq_khz_code_{code} = {measured[code]:.4f}")
    errors = [
        abs((measured[code] / measured[NOMINAL]) / (rate[code] / rate[NOMINAL]) - 1) * 100
        for code in confirm
    ]
    step_transient = abs(measured[largest + 1] / measured[largest] - 1) * 100

    print(f"step_max_code = {largest}")
    for name in ("step_max_pct", "range_up_pct", "range_down_pct"):
        print(f"{name} = {result[name]:.4f}")
    print(f"step_transient_pct = {step_transient:.4f}")
    print(f"confirm_error_pct = {max(errors):.4f}")


if __name__ == "__main__":
    main()

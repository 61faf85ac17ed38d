"""Rate over the 128 trim codes from the resistor network, confirmed by whole-circuit transients."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import core, ladder, spice  # noqa: E402
from leytherm.conversion import resistance_rate  # noqa: E402
from leytherm.datasheet import design  # noqa: E402
from leytherm.part import CONVERGED_RELTOL, CONVERGED_STEP, Part  # noqa: E402
from leytherm.resistors import CODES, parse_trim_resistor, res_corner, string_voltages  # noqa: E402

NOMINAL = ladder.NOMINAL_CODE
PORTS = {"RTOP": "rtop", "RSENSE": "rsense", "RBOT": "rbot"}
TRANSIENT_WORKERS = 4


def string_hints(trim, vdd, temp_c, corner):
    """Hints for every string node, the xhigh body's inner nodes and the three ports."""
    values = core.hints(trim, vdd, temp_c, NOMINAL, PORTS, corner=corner)
    return {node: volts for node, volts in values.items() if node in PORTS.values() or node.startswith("xtrim.")}


def working_current(trim, temp_c, corner):
    """The core's working current at the nominal code, from the card resistance."""
    return core.delta_vbe(temp_c) / string_voltages(trim, temp_c, corner)[trim.tap(NOMINAL)]


def ladder_deck(header, netlist, trim, vdd, temp_c, corner):
    current = working_current(trim, temp_c, corner)
    lines = [
        "trim_resistor ladder operating points",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"itest 0 rtop dc {current:.6e}",
        f"vbot rbot 0 dc {core.emitter_estimate(temp_c) - core.delta_vbe(temp_c):.5f}",
        *(f"vt{bit} trim{bit} 0 0" for bit in range(7)),
        "xtrim rtop rsense rbot trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 trim_resistor",
        *core.nodeset_lines(string_hints(trim, vdd, temp_c, corner)),
        "* adjacent codes differ by 0.53% of a 50 mV drop, so the points are solved tightly",
        ".option klu reltol=1e-6 vntol=1e-10",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    for code in range(CODES):
        lines += [f"alter vt{bit} dc = {level * vdd}" for bit, level in enumerate(spice.bits(code))]
        lines += ["op", f"echo \"begin code {code}\"", "print all", f"echo \"end code {code}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), current


def network_ladder(header, netlist, workdir, vdd, temp_c):
    """R(code) of every code from one deck of the trim resistor alone."""
    netlist_text = Path(netlist).read_text()
    trim = parse_trim_resistor(netlist_text)
    corner = res_corner(os.environ.get("SIGNOFF_RES"), Path(header).read_text())
    deck, current = ladder_deck(header, netlist, trim, vdd, temp_c, corner)
    log = spice.simulate(deck, workdir, "ladder_op", minutes=30, notes_apart=True)

    points = ladder.operating_points(log, range(CODES))
    resistances = []
    for code, nodes in points.items():
        outside = ladder.rail_violations(nodes, vdd)
        if outside:
            node, volts = max(outside.items(), key=lambda item: abs(item[1]))
            raise RuntimeError(f"code {code}: {len(outside)} nodes outside 0 to {vdd} V, {node} at {volts:.4g} V")
        resistances.append(ladder.sensed_resistance(nodes, current))
    return resistances


def transient_rates(header, netlist, workdir, temp_c, codes):
    """Whole-circuit rate of each code on converged numerics, one ngspice session a code."""
    def run(code):
        with Part(header, netlist, workdir, f"confirm_{code}", step=CONVERGED_STEP, reltol=CONVERGED_RELTOL) as part:
            rate = part.rate(temp_c, code) if code == NOMINAL else part.switched_rate(temp_c, code)
            part.session.command(f"wrdata out_code_{code}.txt v(out)")
        return rate

    with ThreadPoolExecutor(max_workers=TRANSIENT_WORKERS) as pool:
        return dict(zip(codes, pool.map(run, codes)))


def main():
    header, netlist, workdir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # Network ladder
    resistances = network_ladder(header, netlist, workdir, vdd, temp_c)
    typical = design(Path(netlist))
    predicted = [resistance_rate(temp_c, resistance, typical) for resistance in resistances]
    result = ladder.rate_figures(predicted)
    with open(workdir / "ladder_points.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "resistance_ohm", "predicted_rate_hz"])
        writer.writerows(zip(range(CODES), resistances, predicted))

    # Whole-circuit confirmation
    largest = result["step_max_code"]
    codes = ladder.confirmation_codes(largest)
    measured = transient_rates(header, netlist, workdir, temp_c, codes)
    errors = ladder.confirmation_errors(measured, predicted)

    for code in codes:
        print(f"freq_khz_code_{code} = {measured[code] / 1e3:.4f}")
        print(f"confirm_error_code_{code}_pct = {errors[code]:.4f}")
    print(f"r_nominal_kohm = {resistances[NOMINAL] / 1e3:.4f}")
    print(f"step_max_code = {largest}")
    for name in ("step_max_pct", "range_up_pct", "range_down_pct"):
        print(f"{name} = {result[name]:.4f}")
    print(f"step_transient_pct = {abs(measured[largest + 1] / measured[largest] - 1) * 100:.4f}")
    print(f"confirm_error_pct = {max(abs(error) for error in errors.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        sys.exit(f"trim_ladder bench: {failure}")

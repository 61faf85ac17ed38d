#!/usr/bin/env python3
"""Trim resistor in ngspice against the card formulas, with and without the xhigh restoration."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leytherm.resistors import (XHIGH_MODEL, code_resistance, parse_trim_resistor, res_corner, restore_xhigh,  # noqa: E402
                                string_voltages)

# Every corner is swept over the whole range, whatever its own temperature
TEMPERATURES = (-40, 27, 125)
CODES = (0, 64, 127)
TEST_CURRENT = 0.8e-6

# RBOT is held at the core's eight-pnp emitter voltage at 0.8 uA (tt), so the tap
# switches see their real junction bias. RSENSE is left open, as the amplifier's gate leaves it.
BOTTOM_VOLTAGE = {-40: 0.757, 27: 0.619, 125: 0.405}

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|no such command|unable to open|undefined parameter|aborted|timestep too small",
    re.IGNORECASE | re.MULTILINE,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, names):
    """Values of `name = number` lines for every name asked for. A name that is absent,
    repeated with another value or not followed by a number raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"{name} is not a number: {value!r}")
        number = float(value)
        if name in found and found[name] != number:
            raise ValueError(f"{name} is printed twice with different values")
        found[name] = number
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"missing from the simulation output: {', '.join(missing[:5])}")
    return found


def rename_subckt(text, old, new):
    pattern = re.compile(rf"^(\s*\.(?:subckt|ends)\s+){re.escape(old)}\b", re.IGNORECASE | re.MULTILINE)
    renamed, count = pattern.subn(lambda match: match.group(1) + new, text)
    if count == 0:
        raise ValueError(f"no .subckt {old} to rename")
    return renamed


def temperature_tag(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"p{temp_c}"


def port_nodes(ports):
    nodes = []
    for port in ports:
        upper = port.upper()
        if upper == "RTOP":
            nodes.append("top")
        elif upper == "RSENSE":
            nodes.append("sense")
        elif upper == "RBOT":
            nodes.append("bot")
        elif upper == "VDD":
            nodes.append("vdd")
        elif upper == "VSS":
            nodes.append("0")
        elif re.fullmatch(r"TRIM[0-6]", upper):
            nodes.append(upper.lower())
        else:
            raise ValueError(f"trim_resistor port {port} has no drive in this bench")
    return nodes


def switch_nodes(trim, code):
    """Flattened names of the two nodes that the closed tap switch joins."""
    ports = {"RTOP": "top", "RSENSE": "sense", "RBOT": "bot"}
    names = []
    for node in trim.switches[code]:
        upper = node.upper()
        if upper in ports:
            names.append(ports[upper])
        elif node in trim.ports:
            raise ValueError(f"tap switch of code {code} sits on port {node}")
        else:
            names.append(f"xdut.{node}".lower())
    return names


def nodesets(trim):
    """Every string node near its 27 C voltage at the test current, xhigh inner nodes too,
    because res_xhigh_po has a false solution at hundreds of volts."""
    names = {"RTOP": "top", "RSENSE": "sense", "RBOT": "bot"}
    volts = {}
    for node, per_ampere in string_voltages(trim, 27).items():
        volts[names.get(node, f"xdut.{node}".lower())] = BOTTOM_VOLTAGE[27] + TEST_CURRENT * per_ampere
    for resistor in trim.resistors:
        if resistor.model == XHIGH_MODEL:
            for inner, node in zip(("t1", "t2"), resistor.nodes):
                volts[f"xdut.{resistor.name}.{inner}".lower()] = volts[names.get(node, f"xdut.{node}".lower())]
    volts["sense"] = volts[names.get(trim.tap(64), f"xdut.{trim.tap(64)}".lower())]
    items = [f"v({node})={value:.5f}" for node, value in volts.items()]
    return [(".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + 6]) for start in range(0, len(items), 6)]


def build_deck(trim, header, netlist, subckt, label, temperatures, vdd):
    """One instance, stepped through codes and temperatures in .control.

    Each deck holds a single instance, because ngspice's set-up time for the kit's
    transistors grows faster than their count (plain ngspice took 34 s for one
    trim_resistor and 126 s for two).
    """
    lines = [
        "Leytherm trim resistor against the card formulas",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 dc {vdd}",
        f"vbot bot 0 dc {BOTTOM_VOLTAGE[27]}",
        f"itest 0 top dc {TEST_CURRENT}",
        *(f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(7)),
        f"xdut {' '.join(port_nodes(trim.ports))} {subckt}",
        *nodesets(trim),
        "* the sensed drop is a few microvolts, so the operating point is solved tightly",
        ".option klu reltol=1e-6 vntol=1e-10",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    for temp in temperatures:
        lines += [f"option temp={temp}", f"alter vbot dc = {BOTTOM_VOLTAGE[temp]}"]
        for code in CODES:
            name = f"{label}_{temperature_tag(temp)}_{code}"
            tap = [node for node in switch_nodes(trim, code) if node != "sense"][0]
            lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(7)]
            lines += [
                "op",
                f"let {name} = (v(sense) - v(bot)) / i(vbot)",
                f"let drop_{name} = abs(v(sense) - v({tap})) / (v({tap}) - v(bot))",
                f"let leak_{name} = 1 - i(vbot) / {TEST_CURRENT}",
                f"print {name} drop_{name} leak_{name}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(deck_text, work, stem):
    deck = work / f"{stem}.sp"
    deck.write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"{stem}.log").write_text(log)
    if run.returncode != 0 or FAILURE.search(log):
        sys.exit(f"resistor bench: ngspice failed with code {run.returncode}, see {work / stem}.log")
    return log


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        sys.exit(f"resistor bench: {missing} is not set")
    corner = res_corner(os.environ.get("SIGNOFF_RES"), Path(header).read_text())

    netlist_text = Path(netlist).read_text()
    trim = parse_trim_resistor(netlist_text)

    log = simulate(build_deck(trim, header, netlist, trim.name, "unrestored", TEMPERATURES, vdd), work, "unrestored")
    for temp in TEMPERATURES:
        tag = temperature_tag(temp)
        subckt = f"{trim.name}_{tag}"
        restored = work / f"trim_resistor_{tag}.spice"
        restored.write_text(rename_subckt(restore_xhigh(netlist_text, temp, corner), trim.name, subckt))
        log += simulate(build_deck(trim, header, restored, subckt, "restored", [temp], vdd), work, f"restored_{tag}")

    names = []
    for temp in TEMPERATURES:
        for label in ("restored", "unrestored"):
            for code in CODES:
                key = f"{label}_{temperature_tag(temp)}_{code}"
                names += [key, f"drop_{key}", f"leak_{key}"]
    figures = read_figures(log, names)

    # A false solution of the xhigh body shows as a resistance far from the card
    for key, value in figures.items():
        if not key.startswith(("drop_", "leak_")) and not 0.5e4 < value < 5e5:
            raise RuntimeError(f"{key} reads {value:.4g} ohm, a false operating point")

    # Compare with the formula
    errors = {"restored": [], "unrestored": []}
    end_errors = []
    drops = []
    leaks = []
    rows = []
    for temp in TEMPERATURES:
        for code in CODES:
            formula = code_resistance(trim, code, temp, corner, process)
            for label in errors:
                key = f"{label}_{temperature_tag(temp)}_{code}"
                simulated = figures[key]
                drop = figures[f"drop_{key}"]
                error = simulated / formula - 1.0
                errors[label].append(abs(error))
                if label == "restored" and code == 127:
                    end_errors.append(abs(error))
                drops.append(drop)
                leaks.append(abs(figures[f"leak_{key}"]))
                rows.append([label, temp, code, simulated, drop, formula, error, figures[f"leak_{key}"]])
    with open(work / "resistor_points.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["netlist", "temp_c", "code", "ngspice_ohm", "sense_drop", "formula_ohm", "error", "lost_current"])
        writer.writerows(rows)

    print(f"r_error_max_pct = {100 * max(errors['restored']):.4f}")
    print(f"r_error_unrestored_max_pct = {100 * max(errors['unrestored']):.4f}")
    print(f"r_nominal_kohm = {figures['restored_p27_64'] / 1e3:.4f}")
    print(f"r_error_code127_max_pct = {100 * max(end_errors):.4f}")
    print(f"sense_drop_max_pct = {100 * max(drops):.4f}")
    print(f"current_lost_max_pct = {100 * max(leaks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        sys.exit(f"resistor bench: {failure}")

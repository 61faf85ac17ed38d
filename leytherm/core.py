"""Pieces shared by the PTAT core's benches: unit copies and operating-point hints."""

import math

from .conversion import thermal_voltage
from .resistors import XHIGH_MODEL, string_voltages

COPIES = 8
PAIR_RATIO = 8

UNIT_PFET = "sky130_fd_pr__pfet_01v8_lvt"
UNIT_HALF = "w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58"
UNIT_CASCODE = "w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"

# 1x emitter at the nominal code: 0.674 V at 27 C, about -1.88 mV/K
EMITTER_27C = 0.674
EMITTER_SLOPE = -1.88e-3

# Inner nodes of ptat_core as (reference, offset at 27 C, slope per kelvin), fitted to
# operating points at the nine corner points; the references are VDD, ground and the 1x emitter
CORE_HINTS = {
    "pbias": ("vdd", -0.95, 0.0),
    "da": ("vdd", -0.95, 0.0),
    "pcas": ("vdd", -1.17, 0.0),
    "d1": ("vdd", -0.58, -2.2e-3),
    "d2": ("vdd", -0.58, -2.2e-3),
    "mpb_2": ("vdd", -0.58, -2.2e-3),
    "mp1_1": ("vdd", -0.115, 0.0),
    "mp2_1": ("vdd", -0.115, 0.0),
    "mld_1": ("vdd", -0.115, 0.0),
    "mlo_1": ("vdd", -0.115, 0.0),
    "mpb_1": ("vdd", -0.115, 0.0),
    "mpc_1": ("vdd", -0.075, 0.0),
    "mpc_2": ("vdd", -0.165, 0.0),
    "mpc_3": ("vdd", -0.29, 0.0),
    "tail": ("emitter", -0.372, 1.1e-3),
    "nbd": ("emitter", -0.372, 1.1e-3),
    "nbias": ("ground", 0.555, -0.6e-3),
    "sxa": ("ground", 0.01, 0.0),
    "sxn": ("vdd", 0.0, 0.0),
    "sxk": ("ground", 0.0, 0.0),
}


def unit_copies(pbias="pbias", pcas="pcas", drain="load", supply="vdd", prefix="xl", count=COPIES):
    """Unit copies with their cascodes, as the steering and the comparator bias load PBIAS and PCAS."""
    lines = []
    for index in range(count):
        lines += [
            f"{prefix}a{index} {prefix[1:]}a{index} {pbias} {supply} {supply} {UNIT_PFET} {UNIT_HALF}",
            f"{prefix}b{index} {prefix[1:]}b{index} {pbias} {prefix[1:]}a{index} {supply} {UNIT_PFET} {UNIT_HALF}",
            f"{prefix}c{index} {drain} {pcas} {prefix[1:]}b{index} {supply} {UNIT_PFET} {UNIT_CASCODE}",
        ]
    return lines


def emitter_estimate(temp_c):
    return EMITTER_27C + EMITTER_SLOPE * (temp_c - 27.0)


def delta_vbe(temp_c):
    return thermal_voltage(temp_c) * math.log(PAIR_RATIO)


def hints(trim, vdd, temp_c, code, nodes, core="xdut", trim_instance="xtrim", corner="nom"):
    """Node voltages near the working point for .nodeset, keyed by the deck's node names.

    nodes maps the trim resistor's ports RTOP, RSENSE and RBOT and the core's PBIAS and PCAS
    to the deck's nets. Every string node gets a value, because res_xhigh_po has a false
    solution at hundreds of volts.
    """
    emitter = emitter_estimate(temp_c)
    step = delta_vbe(temp_c)
    per_ampere = string_voltages(trim, temp_c, corner)
    sensed = per_ampere[trim.tap(code)]
    bottom = emitter - step
    values = {}
    for node, volts in per_ampere.items():
        name = nodes[node] if node in trim.ports else f"{trim_instance}.{node}".lower()
        values[name] = bottom + step * volts / sensed
    # res_xhigh_po's body sits between two inner nodes behind its heads
    for resistor in trim.resistors:
        if resistor.model == XHIGH_MODEL:
            for inner, node in zip(("t1", "t2"), resistor.nodes):
                name = nodes[node] if node in trim.ports else f"{trim_instance}.{node}".lower()
                values[f"{trim_instance}.{resistor.name}.{inner}".lower()] = values[name]
    values[nodes["RSENSE"]] = emitter
    values[f"{core}.e1"] = emitter
    levels = {"vdd": vdd, "ground": 0.0, "emitter": emitter}
    for node, (reference, offset, slope) in CORE_HINTS.items():
        name = nodes.get(node.upper(), f"{core}.{node}")
        values[name] = levels[reference] + offset + slope * (temp_c - 27.0)
    return values


def nodeset_lines(values, per_line=6):
    """.nodeset card for a dict of node voltages, split into continuation lines."""
    items = [f"v({node})={volts:.5f}" for node, volts in values.items()]
    lines = []
    for start in range(0, len(items), per_line):
        lead = ".nodeset" if start == 0 else "+"
        lines.append(lead + " " + " ".join(items[start:start + per_line]))
    return lines

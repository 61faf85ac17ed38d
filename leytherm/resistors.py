"""Card formulas of the kit's poly resistors and the trim resistor built from them."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

XHIGH_MODEL = "sky130_fd_pr__res_xhigh_po"
XHIGH_VARIANT = re.compile(r"sky130_fd_pr__res_xhigh_po_\dp\d+$")
GENERIC_MODEL = "sky130_fd_pr__res_generic_po"
CODES = 128

# SKY130 model cards, res_xhigh_po and res_generic_po, per res corner
XHIGH_SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}
GENERIC_SHEET = {"nom": 48.2, "high": 55.6, "low": 42.1}

# SKY130 model cards, sw_polycd per FET process corner (metres)
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}

# SKY130 model cards, temperature coefficients
XHIGH_TNOM = 25.0
XHIGH_BODY_TC2 = 2.7e-6
XHIGH_HEAD_TC1 = -4.3e-4
XHIGH_HEAD_TC2 = -1.3e-5
GENERIC_TC1 = 8.916e-4
GENERIC_TC2 = 8.443e-7

# The generic card sets no tnom, so ngspice's default of 27 C applies.
GENERIC_TNOM = 27.0

REQUIRED_PORTS = ("RTOP", "RSENSE", "RBOT")
SENSE_PORT = "RSENSE"


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _lookup(table, key, name):
    if key not in table:
        raise ValueError(f"unknown {name} {key!r}, expected one of {sorted(table)}")
    return table[key]


def xhigh_body_tc1(corner="nom"):
    """Body tc1 of res_xhigh_po, which follows the corner's sheet resistance."""
    return -1.47e-3 - 5e-7 * _lookup(XHIGH_SHEET, corner, "res corner")


def xhigh_body_factor(temp_c, corner="nom"):
    """Body resistance at temp_c over its value at the card's tnom (25 C)."""
    delta = _finite(temp_c, "temperature") - XHIGH_TNOM
    return 1.0 + xhigh_body_tc1(corner) * delta + XHIGH_BODY_TC2 * delta**2


def xhigh_parts(width, length, temp_c, corner="nom", process="tt", body_tc=True):
    """Body and one head of a res_xhigh_po in ohms, as the card computes them.

    The bias terms of the card (voltage and substrate coefficients) are left out. With
    body_tc false the body stays at its 25 C value, which is what ngspice simulates
    because the card's body is a behavioural resistor and drops its coefficients.
    """
    width = _positive(width, "width")
    length = _positive(length, "length")
    temp_c = _finite(temp_c, "temperature")
    sheet = _lookup(XHIGH_SHEET, corner, "res corner")
    head_factor = _lookup(HEAD_FACTOR, corner, "res corner")
    poly_cd = _lookup(POLY_CD, process, "process")

    # Narrow parts lose width to current crowding
    effective_width = width - 0.056 + 2 * poly_cd - 0.0672 * max(0.69 - width, 0.0)
    effective_length = length - 0.0592
    if effective_width <= 0 or effective_length <= 0:
        raise ValueError(f"res_xhigh_po w={width} l={length} is below the card's minimum")

    body = sheet * effective_length / effective_width
    head = 188.2 / (effective_width + 1.41) * head_factor

    delta = temp_c - XHIGH_TNOM
    if body_tc:
        body *= xhigh_body_factor(temp_c, corner)
    head *= 1.0 + XHIGH_HEAD_TC1 * delta + XHIGH_HEAD_TC2 * delta**2
    return body, head


def xhigh_resistance(width, length, temp_c, corner="nom", process="tt", body_tc=True):
    """Resistance of one res_xhigh_po in ohms, body plus both heads."""
    body, head = xhigh_parts(width, length, temp_c, corner, process, body_tc)
    return body + 2 * head


def generic_resistance(width, length, temp_c, corner="nom", process="tt"):
    """Resistance of one res_generic_po in ohms."""
    width = _positive(width, "width")
    length = _positive(length, "length")
    temp_c = _finite(temp_c, "temperature")
    sheet = _lookup(GENERIC_SHEET, corner, "res corner")
    poly_cd = _lookup(POLY_CD, process, "process")

    effective_width = width - 1e6 * (4 * poly_cd + 0.056e-6)
    if effective_width <= 0:
        raise ValueError(f"res_generic_po w={width} is below the card's minimum")

    delta = temp_c - GENERIC_TNOM
    return sheet * length / effective_width * (1.0 + GENERIC_TC1 * delta + GENERIC_TC2 * delta**2)


# Netlist reading

@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    nodes: tuple
    width: float
    length: float
    copies: int = 1

    def resistance(self, temp_c, corner="nom", process="tt", xhigh_tc=True):
        if self.model == XHIGH_MODEL:
            value = xhigh_resistance(self.width, self.length, temp_c, corner, process, xhigh_tc)
        else:
            value = generic_resistance(self.width, self.length, temp_c, corner, process)
        return value / self.copies


@dataclass(frozen=True)
class TrimResistor:
    """A parsed trim_resistor subcircuit. switches maps each code to the node pair that
    its closed switches join, the string tap and RSENSE, directly or through a group bus."""

    name: str
    ports: tuple
    resistors: tuple
    switches: dict

    def resistors_named(self, prefix):
        return [resistor for resistor in self.resistors if resistor.name.upper().startswith(prefix)]

    def tap(self, code):
        """String node that the switch of this code senses."""
        first, second = self.switches[code]
        return second if first == SENSE_PORT else first


@dataclass(frozen=True)
class _Line:
    first: int
    last: int
    text: str


def _strip_comment(line):
    for marker in (" $", "\t$", ";"):
        index = line.find(marker)
        if index >= 0:
            line = line[:index]
    return line.rstrip()


def _logical_lines(text):
    """Join continuation lines. A continuation after a comment or blank line is refused,
    because rewriting such a line would lose its place."""
    if not isinstance(text, str):
        raise ValueError(f"netlist must be text, got {type(text).__name__}")
    lines = []
    physical = text.splitlines()
    for index, raw in enumerate(physical):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1].last != index - 1 or lines[-1].text is None:
                raise ValueError(f"line {index + 1}: continuation does not follow an element")
            previous = lines[-1]
            lines[-1] = _Line(previous.first, index, previous.text + " " + _strip_comment(stripped[1:]))
        elif not stripped or stripped.startswith("*"):
            lines.append(_Line(index, index, None))
        else:
            lines.append(_Line(index, index, _strip_comment(stripped)))
    return physical, lines


def _tokens(text):
    return re.sub(r"\s*=\s*", "=", text.strip()).split()


def _split_instance(text, line_number):
    tokens = _tokens(text)
    positional = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens[len(positional):]:
        if "=" not in token:
            raise ValueError(f"line {line_number}: positional field after parameters in {text!r}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    if len(positional) < 3:
        raise ValueError(f"line {line_number}: too few fields in {text!r}")
    return positional[0], positional[1:-1], positional[-1], params


def _plain_number(value, key, line_number):
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"line {line_number}: {key}={value} is not a plain number") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"line {line_number}: {key}={value} must be positive")
    return number


def _resistor(name, nodes, model, params, line_number):
    expected_nodes = 3 if model == XHIGH_MODEL else 2
    if len(nodes) != expected_nodes:
        raise ValueError(f"line {line_number}: {name} has {len(nodes)} nodes, {model} takes {expected_nodes}")
    unknown = set(params) - {"w", "l", "m", "mult"}
    if unknown:
        raise ValueError(f"line {line_number}: {name} has parameters the card formula does not cover: {sorted(unknown)}")
    if "w" not in params or "l" not in params:
        raise ValueError(f"line {line_number}: {name} must give w and l")
    copies = 1
    if "m" in params:
        copies_value = _plain_number(params["m"], "m", line_number)
        if copies_value != int(copies_value):
            raise ValueError(f"line {line_number}: {name} m={params['m']} is not a whole number")
        copies = int(copies_value)
    return Resistor(
        name=name,
        model=model,
        nodes=(nodes[0], nodes[1]),
        width=_plain_number(params["w"], "w", line_number),
        length=_plain_number(params["l"], "l", line_number),
        copies=copies,
    )


def parse_trim_resistor(text, name="trim_resistor"):
    """Parse the named subcircuit. Anything the reader does not understand raises ValueError."""
    _, lines = _logical_lines(text)
    start = None
    body = []
    ports = None
    for line in lines:
        if line.text is None:
            continue
        tokens = _tokens(line.text)
        keyword = tokens[0].lower()
        if start is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
                start = line.first
                ports = tuple(token for token in tokens[2:] if "=" not in token)
                if len(ports) != len(tokens) - 2:
                    raise ValueError(f"line {line.first + 1}: parameters on .subckt {name} are not supported")
            continue
        if keyword == ".ends":
            break
        body.append(line)
    else:
        if start is None:
            raise ValueError(f"no .subckt {name} in the netlist")
        raise ValueError(f".subckt {name} has no .ends")

    missing = [port for port in REQUIRED_PORTS if port not in ports]
    if missing:
        raise ValueError(f".subckt {name} lacks ports {missing}")

    resistors = []
    switches = {}
    tap_switches = {}
    group_switches = {}
    for line in body:
        line_number = line.first + 1
        if line.text[0] not in "xX":
            raise ValueError(f"line {line_number}: only subcircuit instances are read, got {line.text!r}")
        instance, nodes, model, params = _split_instance(line.text, line_number)
        model_lower = model.lower()
        if model_lower in (XHIGH_MODEL, GENERIC_MODEL):
            resistors.append(_resistor(instance, nodes, model_lower, params, line_number))
            continue
        if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model_lower):
            raise ValueError(f"line {line_number}: unknown device {model} in {instance}")
        if len(nodes) != 4:
            raise ValueError(f"line {line_number}: transistor {instance} must have four nodes")
        match = re.fullmatch(r"X(TG[NP]|TS|GS)(\d+)", instance, re.IGNORECASE)
        if match:
            pair = frozenset((nodes[0], nodes[2]))
            if len(pair) != 2:
                raise ValueError(f"line {line_number}: switch {instance} shorts its own drain and source")
            kind, number = match.group(1).upper(), int(match.group(2))
            table = {"TS": tap_switches, "GS": group_switches}.get(kind, switches)
            table.setdefault(number, set()).add(pair)

    # A tap switch onto a group bus reaches RSENSE through that bus's group switch
    if tap_switches or group_switches:
        if switches:
            raise ValueError("a trim resistor mixes direct tap switches with group buses")
        buses = {}
        for group, pairs in group_switches.items():
            if len(pairs) != 1:
                raise ValueError(f"group switch {group} is drawn twice with different nodes")
            pair = next(iter(pairs))
            if SENSE_PORT not in pair:
                raise ValueError(f"group switch {group} does not reach {SENSE_PORT}")
            bus = next(node for node in pair if node != SENSE_PORT)
            if bus in buses:
                raise ValueError(f"group switches {buses[bus]} and {group} serve the same bus {bus}")
            buses[bus] = group
        for code, pairs in tap_switches.items():
            if len(pairs) != 1:
                raise ValueError(f"tap switch {code} is drawn twice with different nodes")
            pair = next(iter(pairs))
            on_bus = [node for node in pair if node in buses]
            if len(on_bus) != 1:
                raise ValueError(f"tap switch of code {code} does not join exactly one group bus")
            tap = next(node for node in pair if node != on_bus[0])
            switches[code] = {frozenset((tap, SENSE_PORT))}
        bus_nodes = set(buses)
    else:
        bus_nodes = set()

    if not resistors:
        raise ValueError(f".subckt {name} holds no kit resistors")
    for code, pairs in switches.items():
        if len(pairs) != 1:
            raise ValueError(f"tap switch devices of code {code} join different nodes")
    expected = set(range(CODES))
    if set(switches) != expected:
        absent = sorted(expected - set(switches))[:5]
        extra = sorted(set(switches) - expected)[:5]
        raise ValueError(f"tap switches must cover codes 0 to {CODES - 1} (absent {absent}, extra {extra})")

    # Every switch is a Kelvin connection from one string node to RSENSE
    string_nodes = {node for resistor in resistors for node in resistor.nodes}
    sensed = {}
    for code, pairs in switches.items():
        pair = next(iter(pairs))
        if SENSE_PORT not in pair:
            raise ValueError(f"tap switch of code {code} does not reach {SENSE_PORT}")
        tap = next(node for node in pair if node != SENSE_PORT)
        if tap not in string_nodes:
            raise ValueError(f"tap switch of code {code} senses {tap}, which is not on the string")
        if tap in sensed:
            raise ValueError(f"codes {sensed[tap]} and {code} sense the same node {tap}")
        sensed[tap] = code
    if SENSE_PORT in string_nodes:
        raise ValueError(f"{SENSE_PORT} is a resistor node, so the sensed tap would carry current")
    if bus_nodes & string_nodes:
        raise ValueError(f"group bus {sorted(bus_nodes & string_nodes)[0]} is a resistor node")

    return TrimResistor(
        name=name,
        ports=ports,
        resistors=tuple(resistors),
        switches={code: tuple(sorted(next(iter(pairs)))) for code, pairs in switches.items()},
    )


def read_trim_resistor(path):
    return parse_trim_resistor(Path(path).read_text())


def res_corner(setting, header_text):
    """Res corner of the run, from SIGNOFF_RES and the parameter file that the header loads."""
    names = {"typ": "nom", "typical": "nom", "nom": "nom", "high": "high", "low": "low"}
    loaded = set(re.findall(r"parameters_res_(\w+)\.spice", header_text))
    if len(loaded) != 1 or not loaded <= set(names.values()):
        raise ValueError(f"the header loads res parameters {sorted(loaded)}, expected one of nom, high, low")
    corner = loaded.pop()
    if setting and names.get(setting.lower()) != corner:
        raise ValueError(f"SIGNOFF_RES={setting} disagrees with the header's parameters_res_{corner}")
    return corner


# Composite resistance

def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code must be 0 to {CODES - 1}, got {code}")
    return int(code)


def _string_solution(trim, conductances):
    """Node voltages of the string for 1 A into RTOP with RBOT grounded, as a dict.

    No switch carries current, so the network is the resistors alone.
    """
    top, bottom = "RTOP", "RBOT"
    neighbours = {}
    for resistor in trim.resistors:
        first, second = resistor.nodes
        if first == second:
            continue
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    if top not in neighbours or bottom not in neighbours:
        raise ValueError("RTOP and RBOT must both be resistor nodes")

    # Keep the part of the network that RTOP reaches
    reached = {top}
    frontier = [top]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if bottom not in reached:
        raise ValueError("the string leaves RTOP and RBOT unconnected")

    # Nodal solve with RBOT grounded and 1 A into RTOP
    # Solve sparse, because dense solves of this size took 0.2 s each under threaded BLAS
    index = {node: position for position, node in enumerate(sorted(reached - {bottom}))}
    rows, columns, values = [], [], []
    for resistor, conductance in zip(trim.resistors, conductances):
        first, second = resistor.nodes
        if first == second or first not in reached:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                rows.append(index[node])
                columns.append(index[node])
                values.append(conductance)
                if other in index:
                    rows.append(index[node])
                    columns.append(index[other])
                    values.append(-conductance)
    matrix = sparse.csc_matrix((values, (rows, columns)), shape=(len(index), len(index)))
    current = np.zeros(len(index))
    current[index[top]] = 1.0
    solution = spsolve(matrix, current)
    if not np.all(np.isfinite(solution)):
        raise ValueError("the string gives no finite solution")
    voltages = {node: float(solution[position]) for node, position in index.items()}
    voltages[bottom] = 0.0
    return voltages


def _tap_resistance(trim, voltages, code):
    tap = trim.tap(code)
    if tap not in voltages:
        raise ValueError(f"code {code} senses {tap}, which RTOP does not reach")
    resistance = voltages[tap]
    if not math.isfinite(resistance) or resistance <= 0:
        raise ValueError(f"code {code} gives no positive resistance")
    return resistance


def _conductances(trim, temp_c, corner, process, xhigh_tc):
    return [1.0 / resistor.resistance(temp_c, corner, process, xhigh_tc) for resistor in trim.resistors]


def string_voltages(trim, temp_c, corner="nom", process="tt", xhigh_tc=True):
    """Voltage of every string node over the string current, RBOT at zero, from the card formulas."""
    return _string_solution(trim, _conductances(trim, temp_c, corner, process, xhigh_tc))


def code_resistance(trim, code, temp_c, corner="nom", process="tt", xhigh_tc=True):
    """Sensed resistance in ohms at one code, from the card formulas: the voltage from the
    tap that the code senses to RBOT over the current that enters RTOP.

    The switch carries no current, so its resistance is not part of it.
    """
    code = _check_code(code)
    return _tap_resistance(trim, string_voltages(trim, temp_c, corner, process, xhigh_tc), code)


def code_resistances(trim, temp_c, corner="nom", process="tt", xhigh_tc=True):
    """code_resistance for every code, as an array indexed by code."""
    voltages = string_voltages(trim, temp_c, corner, process, xhigh_tc)
    return np.array([_tap_resistance(trim, voltages, code) for code in range(CODES)])


def string_resistance(trim, temp_c, corner="nom", process="tt", xhigh_tc=True):
    """Whole string from RTOP to RBOT in ohms, which sets the headroom at RTOP."""
    return string_voltages(trim, temp_c, corner, process, xhigh_tc)["RTOP"]


# Restoring the xhigh coefficient for ngspice

def restore_xhigh(netlist_text, temp_c, corner="nom"):
    """Rescale every res_xhigh_po body length so that ngspice's flat body matches the card at temp_c.

    The card's body is proportional to leff = l - 0.0592, so leff is scaled and the head is
    left alone (ngspice keeps the head's own coefficients). Note that the card's mismatch
    term uses the drawn l, so a restored netlist carries slightly more mismatch when hot.
    """
    factor = xhigh_body_factor(temp_c, corner)
    physical, lines = _logical_lines(netlist_text)
    output = []
    for line in lines:
        original = physical[line.first:line.last + 1]
        if line.text is None or XHIGH_MODEL not in line.text.lower():
            output.extend(original)
            continue
        line_number = line.first + 1
        if line.text[0] not in "xX":
            raise ValueError(f"line {line_number}: {XHIGH_MODEL} is named outside an instance")
        instance, nodes, model, params = _split_instance(line.text, line_number)
        if model.lower() == XHIGH_MODEL:
            length = _resistor(instance, nodes, model.lower(), params, line_number).length
        elif XHIGH_VARIANT.match(model.lower()):
            # fixed-width wrapper of the same model, as the layout extraction names it
            if "l" not in params or len(nodes) != 3:
                raise ValueError(f"line {line_number}: {instance} must give l and three nodes")
            length = _plain_number(params["l"], "l", line_number)
        else:
            raise ValueError(f"line {line_number}: {XHIGH_MODEL} is not the model of {instance}")
        length = (length - 0.0592) * factor + 0.0592
        fields = [instance, *nodes, model]
        for key, value in params.items():
            fields.append(f"{key}={length:.9g}" if key == "l" else f"{key}={value}")
        output.append(" ".join(fields))
    text = "\n".join(output)
    return text + "\n" if netlist_text.endswith("\n") else text

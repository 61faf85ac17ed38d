"""Running ngspice from a command bench and reading the figures it prints."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|simulation interrupted|failed!)", re.IGNORECASE)

ROOT = Path(__file__).resolve().parent.parent


def parse_figures(text, names):
    """Return {name: value} for each of names printed as 'name = number'; raise if one is missing."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError("ngspice printed no value for " + ", ".join(missing))
    return values


def signoff_environment():
    """Corner header, cell netlist and work folder given by signoff to a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise RuntimeError(f"not run by signoff: {missing} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"{path} does not exist")
    return header, netlist, workdir


def run(deck_text, workdir, name, names, minutes=20):
    """Write deck_text to workdir/name.sp, run ngspice on it and return the named figures."""
    return parse_figures(simulate(deck_text, workdir, name, minutes), names)


def simulate(deck_text, workdir, name, minutes=20, notes_apart=False):
    """Write deck_text to workdir/name.sp, run ngspice on it and return its log.

    With notes_apart, stderr is appended after stdout instead of joining it.
    """
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    # stderr joins stdout so that ngspice's notes stay beside the analysis that made them.
    # Long prints need it apart, because a note can land inside a printed line.
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=workdir,
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE if notes_apart else subprocess.STDOUT,
        text=True,
        timeout=60 * minutes,
    )
    log = result.stdout + (result.stderr or "")
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck}")
    errors = [line for line in log.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if errors:
        raise RuntimeError(f"ngspice reported on {deck}: {errors[0].strip()}")
    return log


def node_voltages(text):
    """Node voltages from the lines of a 'print all' after an operating point; branch currents are left out."""
    voltages = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([^\s=#]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and "#" not in line:
            voltages[match.group(1).lower()] = float(match.group(2))
    return voltages


def bits(code):
    """TRIM0..TRIM6 levels (0 or 1) of a code, TRIM0 first."""
    if not isinstance(code, int) or not 0 <= code <= 127:
        raise ValueError(f"trim code must be an integer 0..127, got {code!r}")
    return [(code >> bit) & 1 for bit in range(7)]


def inline_includes(text):
    """Replace '.include cells/...' and '.include benches/...' by the file, as signoff does for decks."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+((cells|benches)/\S+)\s*$", line)
        if match:
            lines.append(inline_includes((ROOT / match.group(1)).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


class Session:
    """One ngspice process in pipe mode, so a bench can simulate, decide and simulate again
    without paying the netlist expansion each time."""

    def __init__(self, deck_text, workdir, name):
        self.workdir = Path(workdir)
        self.deck = self.workdir / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(self.deck)],
            cwd=self.workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.command("set num_threads=1")

    def command(self, text, expected=()):
        """Send control lines and return what ngspice printed; raise on an ngspice error.

        Lines that hold one of the expected strings are not taken as errors.
        """
        self.count += 1
        sentinel = f"LEYTHERM_DONE_{self.count}"
        self.process.stdin.write(f"{text}\necho {sentinel}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == sentinel:
                break
            lines.append(line)
        else:
            raise RuntimeError(f"ngspice stopped during: {text.splitlines()[0]}")
        output = "".join(lines)
        errors = [line for line in lines if FAILURE.search(line) and "warning" not in line.lower()
                  and not any(text in line for text in expected)]
        if errors:
            raise RuntimeError(f"ngspice reported on {self.deck.name}: {errors[0].strip()}")
        return output

    def figures(self, text, names):
        return parse_figures(self.command(text), names)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def inject_offset(text, subckt, device, volts):
    """Netlist text with a DC source of volts in series with the gate of device inside subckt.

    The gate's net is split: the device's gate moves to a new net that sits volts above
    the old one, so a positive offset raises that input. Used to put a known input offset
    on an amplifier. A missing subcircuit or device raises ValueError.
    """
    if not isinstance(volts, (int, float)) or isinstance(volts, bool) or volts != volts:
        raise ValueError(f"offset must be a number, got {volts!r}")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(subckt)}\b.*?^\.ends\b[^\n]*", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    match = pattern.search(text)
    if not match:
        raise ValueError(f"the netlist holds no .subckt {subckt}")
    lines = match.group(0).splitlines()
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == device.lower():
            if len(fields) < 6:
                raise ValueError(f"{device} in {subckt} is not a four-terminal device line")
            gate = fields[2]
            shifted = f"{gate}_offset_{device}".lower()
            fields[2] = shifted
            lines[index] = " ".join(fields) + f"\nV_OFFSET_{device} {shifted} {gate} DC {volts:.6e}"
            found += 1
    if found != 1:
        raise ValueError(f"{subckt} holds {found} lines for device {device}, expected one")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]

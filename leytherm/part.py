"""The whole circuit in one ngspice session, for benches that trim, read and sweep codes."""

from . import spice

NOMINAL = 64
INTEGRATOR_UNITS = 8
TRAN = "tran 2n 22u"

# Periods 2 to 6 after the operating point, so the loops have settled
RATE = """let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
let t2 = -1
let t6 = -1
meas tran t2 when v(out)=$&vhalf rise=2
meas tran t6 when v(out)=$&vhalf rise=6
if t2 > 0 and t6 > t2
  let rate_hz = 4/(t6-t2)
else
  let rate_hz = -1
end
print rate_hz"""


def whole_circuit(header, netlist):
    """Bench deck of the macro from signoff's corner header and cell netlist, as the osc bench builds it."""
    deck = "\n".join([
        "Leytherm whole circuit",
        f".include {header}",
        f".include {netlist}",
        ".include cells/leytherm.spice",
        ".include cells/leytherm_core.spice",
        ".include cells/schmitt.spice",
        f".param code={NOMINAL} vstart=1 tramp=1n",
        ".ic v(xleytherm.vc)=0.6",
        ".include benches/harness.spice",
        ".end",
    ])
    return spice.inline_includes(deck)


class Part:
    """One simulated die: code, integrator scale and temperature are set before each rate."""

    def __init__(self, header, netlist, workdir, name):
        self.session = spice.Session(whole_circuit(header, netlist), workdir, name)
        self.session.command("save v(out) v(vdd)")
        names = [f"c_{unit}" for unit in range(INTEGRATOR_UNITS)]
        lines = [f"let c_{unit} = @c.xleytherm.xint.xc{unit}.c1[capacitance]\nprint c_{unit}"
                 for unit in range(INTEGRATOR_UNITS)]
        values = self.session.figures("\n".join(lines), names)
        self.capacitance = [values[name] for name in names]

    def rate(self, temp_c, code, scale=1.0):
        """OUT rate in Hz over periods 2 to 6 after the operating point, with VC mid-window."""
        commands = [f"option temp={temp_c}"]
        commands += [f"alter et{bit} gain = {level}" for bit, level in enumerate(spice.bits(code))]
        commands += [f"alter c.xleytherm.xint.xc{unit}.c1 = {value * scale:.6e}"
                     for unit, value in enumerate(self.capacitance)]
        commands += [TRAN, RATE]
        rate = self.session.figures("\n".join(commands), ["rate_hz"])["rate_hz"]
        if rate <= 0:
            raise RuntimeError(f"OUT gave fewer than six edges in 22 us at {temp_c} C, code {code}, integrator x{scale}")
        return rate

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

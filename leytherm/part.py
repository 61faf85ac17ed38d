"""The whole circuit in one ngspice session, for benches that trim, read and sweep codes."""

import re
from pathlib import Path

from . import spice

NOMINAL = 64
# unit MIMs of cells/integrator.spice, each scaled by Part.rate
INTEGRATOR_UNITS = 6
# 5 ns steps at reltol 1e-5. Over five 4-period windows from the 2nd to the 22nd OUT edge
# (code 64, ff_hot, 27 C, res_xhigh_po restored) the rate held within 635.961 to 635.964 kHz;
# 2 ns at reltol 1e-4 gave 635.956 to 635.969, 1 ns at 1e-4 635.996 to 635.998 and 1 ns at
# 1e-5 635.928 to 635.932, taking 1.04, 1.66 and 1.97 times as long (four runs side by side,
# 379 s for 45 us at 5 ns and 1e-5). At 5 ns and reltol 1e-4 the same windows wandered from
# 636.0 to 638.0 kHz, and at the default reltol the rate at code 64 read 0.21% (tt) and
# 0.34% (ff_hot) above converged runs of the same netlist, and trims from code 64 missed
# their targets by up to 1.12 steps. The run lasts about 6.5 periods of 85% of the PTAT rate
# at the temperature, and twice that if OUT gave too few edges (a code far from the nominal).
STEP = "5n"
RELTOL = 1e-5
# Converged numerics for the benches that fit or confirm against the conversion: at a 1 ns
# step and reltol 1e-4 gear and trapezoidal integration give the same rate within 0.02%.
CONVERGED_STEP = "1n"
CONVERGED_RELTOL = 1e-4
NOMINAL_RATE_HZ = 500e3
RATE_MARGIN = 0.85
SETTLE_S = 1e-6

# Dynamic gmin stepping can pass through res_xhigh_po's runaway region on the way to the
# operating point (seen at tt, -40 C with the restored netlist). ngspice prints this
# and then goes on to true gmin stepping. The rate is read after settling either way, and a
# core left off gives no edges, which stops the run.
GMIN_STEP_NOTE = "out of range for ^"
# A code reached from the nominal one switches 1 us into the run. At tt, 27 C a switch
# from code 64 to code 0 left the rate within 0.15% of its final value from 25 us on.
SWITCH_S = 1e-6
SWITCHED_SETTLE_S = 25e-6


def run_time(temp_c, longer=1):
    """Transient length in seconds that holds six rising edges of OUT at temp_c."""
    expected = RATE_MARGIN * NOMINAL_RATE_HZ * (temp_c + 273.15) / 300.15
    return longer * (SETTLE_S + 6.5 / expected)

# Periods 2 to 6 after the operating point, so the loops have settled
RATE_TEMPLATE = """let vfull = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfull
let t2 = -1
let t6 = -1
meas tran t2 when v(out)=$&vhalf rise={first} td={delay}
meas tran t6 when v(out)=$&vhalf rise={last} td={delay}
if t2 > 0 and t6 > t2
  let rate_hz = 4/(t6-t2)
else
  let rate_hz = -1
end
print rate_hz"""
RATE = RATE_TEMPLATE.format(first=2, last=6, delay=0)


def defines_core(netlist):
    return re.search(r"^\s*\.subckt\s+leytherm_core\b", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE) is not None


# Comparator lags in the macro over periods 4 and 5: from VC crossing its tap to the UP edge
# that answers it (UP rises on the VL decision and falls on the VH one)
LAGS = """let vhalf = 0.5*v(vdd)[length(v(vdd))-1]
let lags_l = vector(2)
let lags_h = vector(2)
foreach k 0 1
  let n = $k + 4
  meas tran tcl when v(xleytherm.vc)=v(xleytherm.vl) fall=$&n
  meas tran tul when v(xleytherm.up)=$&vhalf rise=1 td=$&tcl
  meas tran tch when v(xleytherm.vc)=v(xleytherm.vh) rise=$&n
  meas tran tuh when v(xleytherm.up)=$&vhalf fall=1 td=$&tch
  let lags_l[$k] = tul - tcl
  let lags_h[$k] = tuh - tch
end
let lag_l_ns = 1e9*mean(lags_l)
let lag_h_ns = 1e9*mean(lags_h)
print lag_l_ns lag_h_ns"""


def whole_circuit(header, netlist):
    """Bench deck of the macro from signoff's corner header and cell netlist, as the osc bench builds it."""
    # A netlist that brings leytherm_core holds the extracted layout, which replaces the
    # schematic core and its schmitt
    schematic_core = [] if defines_core(netlist) else [".include cells/leytherm_core.spice", ".include cells/schmitt.spice"]
    deck = "\n".join([
        "Leytherm whole circuit",
        f".include {header}",
        f".include {netlist}",
        ".include cells/leytherm.spice",
        *schematic_core,
        f".param code={NOMINAL} vstart=1 tramp=1n",
        ".ic v(xleytherm.vc)=0.6",
        ".include benches/harness.spice",
        ".end",
    ])
    return spice.inline_includes(deck)


class Part:
    """One simulated die: code, integrator scale and temperature are set before each rate."""

    def __init__(self, header, netlist, workdir, name, step=STEP, reltol=RELTOL):
        self.session = spice.Session(whole_circuit(header, netlist), workdir, name)
        self.step = step
        self.session.command(f"option reltol={reltol}")
        self.session.command("save v(out) v(vdd)")
        names = [f"c_{unit}" for unit in range(INTEGRATOR_UNITS)]
        lines = [f"let c_{unit} = @c.xleytherm.xint.xc{unit}.c1[capacitance]\nprint c_{unit}"
                 for unit in range(INTEGRATOR_UNITS)]
        values = self.session.figures("\n".join(lines), names)
        self.capacitance = [values[name] for name in names]

    def settings(self, temp_c, code, scale):
        """Control lines that set the temperature, the trim code and the integrator scale."""
        commands = [f"option temp={temp_c}"]
        commands += [f"alter et{bit} gain = {level}" for bit, level in enumerate(spice.bits(code))]
        commands += [f"alter c.xleytherm.xint.xc{unit}.c1 = {value * scale:.6e}"
                     for unit, value in enumerate(self.capacitance)]
        return commands

    def rate(self, temp_c, code, scale=1.0):
        """OUT rate in Hz over periods 2 to 6 after the operating point, with VC mid-window."""
        commands = self.settings(temp_c, code, scale)
        for longer in (1, 2):
            tran = f"tran {self.step} {run_time(temp_c, longer) * 1e6:.2f}u"
            output = self.session.command("\n".join(commands + [tran, RATE]), expected=(GMIN_STEP_NOTE,))
            rate = spice.parse_figures(output, ["rate_hz"])["rate_hz"]
            if rate > 0:
                return rate
        raise RuntimeError(f"OUT gave fewer than six edges in {run_time(temp_c, 2) * 1e6:.1f} us at {temp_c} C, "
                           f"code {code}, integrator x{scale}")

    def lags(self, temp_c, code):
        """Rate and both comparator lags (ns) at temp_c and code, from one transient."""
        self.session.command("save v(out) v(vdd) v(xleytherm.vc) v(xleytherm.vl) v(xleytherm.vh) v(xleytherm.up)")
        try:
            rate = self.rate(temp_c, code)
            figures = self.session.figures(LAGS, ["lag_l_ns", "lag_h_ns"])
        finally:
            self.session.command("save v(out) v(vdd)")
        if not all(0 < figures[name] < 1e3 for name in figures):
            raise RuntimeError(f"comparator lags out of range at {temp_c} C: {figures}")
        return rate, figures["lag_l_ns"], figures["lag_h_ns"]

    def switched_rate(self, temp_c, code, scale=1.0):
        """OUT rate in Hz of a code reached from the nominal code's operating point.

        The run starts at the nominal code and switches the trim inputs to code after
        SWITCH_S. The rate is taken over four periods once SWITCHED_SETTLE_S has passed.
        We use this where the code's own operating point is not found (code 0 lands on
        a point with the core off, which then runs near 1.4 MHz at tt).
        """
        commands = self.settings(temp_c, NOMINAL, scale)
        rate_lines = RATE_TEMPLATE.format(first=1, last=5, delay=f"{SWITCHED_SETTLE_S:.3e}")
        for longer in (1, 2):
            stop = SWITCHED_SETTLE_S + run_time(temp_c, longer)
            self.session.command("\n".join(commands + [f"stop when time = {SWITCH_S:.3e}",
                                                       f"tran {self.step} {stop * 1e6:.2f}u"]),
                                 expected=("simulation interrupted",))
            switch = [f"alter et{bit} gain = {level}" for bit, level in enumerate(spice.bits(code))]
            self.session.command("\n".join(switch + ["resume"]))
            self.session.command("delete all")
            rate = self.session.figures(rate_lines, ["rate_hz"])["rate_hz"]
            if rate > 0:
                return rate
        raise RuntimeError(f"OUT gave fewer than five edges after the switch to code {code} at {temp_c} C")

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

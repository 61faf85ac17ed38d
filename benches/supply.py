"""Rate over the supply range: the whole circuit at 1.62, 1.80 and 1.98 V, one ngspice each."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import spice  # noqa: E402
from leytherm.conversion import check_number  # noqa: E402
from leytherm.part import CONVERGED_RELTOL, CONVERGED_STEP, whole_circuit  # noqa: E402

SUPPLIES_V = (1.62, 1.80, 1.98)
NOMINAL_V = 1.80

# Window: eight whole periods from the fourth rising edge of OUT. From the operating point
# with VC held mid-window the period is within 0.01% of its final value by the second edge.
FIRST_EDGE = 4
PERIODS = 8

# The run stops once the window is in. A first stop, late enough for the third edge at the
# slowest rate the macro may run at 27 C (0.7 of 500 kHz), measures the period and sets it.
PROBE_S = 11e-6
LONGEST_S = 45e-6


def change_pct(rates):
    """Largest minus smallest rate over the rate at the nominal supply, in percent."""
    values = {}
    for supply in SUPPLIES_V:
        if supply not in rates:
            raise ValueError(f"no rate at {supply} V")
        values[supply] = check_number(rates[supply], f"rate at {supply} V")
        if values[supply] <= 0:
            raise ValueError(f"rate at {supply} V must be positive, got {values[supply]}")
    return 100 * (max(values.values()) - min(values.values())) / values[NOMINAL_V]


def drift_pct(edges):
    """Mean period of the window's second half against its first half, in percent.

    edges holds the rising-edge times of the window in order; an odd count of periods
    splits at the middle edge rounded down.
    """
    times = [check_number(time, "edge time") for time in edges]
    if len(times) < 3:
        raise ValueError(f"a drift needs at least three edges, got {len(times)}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("edge times must rise")
    middle = (len(times) - 1) // 2
    first = (times[middle] - times[0]) / middle
    second = (times[-1] - times[middle]) / (len(times) - 1 - middle)
    return 100 * (second / first - 1)


EDGE_NAMES = [f"edge_{index}" for index in range(FIRST_EDGE, FIRST_EDGE + PERIODS + 1)]
EDGES = "\n".join(
    f"meas tran {name} when v(out)={{half}} rise={index}"
    for index, name in enumerate(EDGE_NAMES, FIRST_EDGE)
) + "\nprint " + " ".join(EDGE_NAMES)


def window_edges(header, netlist, workdir, supply):
    """Rising-edge times of OUT over the window, at one supply."""
    half = f"{supply / 2:.4f}"
    with spice.Session(whole_circuit(header, netlist), workdir, f"supply_{supply:.2f}") as session:
        session.command("save v(out)")
        session.command(f"option reltol={CONVERGED_RELTOL}")
        session.command(f"alter @vdd[pwl] = [ 0 {supply} 1 {supply} ]")
        session.command(f"stop when time = {PROBE_S:.3e}\ntran {CONVERGED_STEP} {LONGEST_S * 1e6:.0f}u",
                        expected=("simulation interrupted",))
        probe = session.figures(f"meas tran probe_2 when v(out)={half} rise=2\n"
                                f"meas tran probe_3 when v(out)={half} rise=3\nprint probe_2 probe_3",
                                ["probe_2", "probe_3"])
        period = probe["probe_3"] - probe["probe_2"]
        end = probe["probe_3"] + (FIRST_EDGE + PERIODS - 3 + 0.5) * period
        if end > LONGEST_S:
            raise RuntimeError(f"the window would end at {end * 1e6:.1f} us, past the run's {LONGEST_S * 1e6:.0f} us")
        if end > PROBE_S:
            session.command(f"delete all\nstop when time = {end:.4e}\nresume", expected=("simulation interrupted",))
        values = session.figures(EDGES.format(half=half), EDGE_NAMES)
    return [values[name] for name in EDGE_NAMES]


def main():
    header, netlist, workdir = spice.signoff_environment()
    with ThreadPoolExecutor(max_workers=len(SUPPLIES_V)) as pool:
        jobs = {supply: pool.submit(window_edges, header, netlist, workdir, supply) for supply in SUPPLIES_V}
        edges = {supply: job.result() for supply, job in jobs.items()}

    rates = {supply: PERIODS / (times[-1] - times[0]) for supply, times in edges.items()}
    for supply, rate in rates.items():
        print(f"f{round(supply * 100)}_khz = {rate / 1e3:.4f}")
    print(f"period_drift_pct = {max((drift_pct(times) for times in edges.values()), key=abs):.4f}")
    print(f"freq_change_pct = {change_pct(rates):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"supply: {failure}", file=sys.stderr)
        sys.exit(1)

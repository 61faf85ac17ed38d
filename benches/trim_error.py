"""Reading error after one trim at 27 C: trim on a 27 C count, then read at the corner's temperature.

The part is trimmed once for each core amplifier offset case (none, plus and minus three
sigma, put in series with one input gate). For each case, parts whose trimmed rate sits a
residue of plus or minus 0.45 step off the target are derived from the trimmed rate. The
worst reading is the figure. The netlist simulated has res_xhigh_po's temperature
coefficient restored from the card; the unrestored error is printed beside it.
"""

import fcntl
import hashlib
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leytherm import datasheet, spice  # noqa: E402
from leytherm.conversion import check_number, design_rate, temperature_from_count  # noqa: E402
from leytherm.part import NOMINAL, Part  # noqa: E402
from leytherm.resistors import res_corner, restore_xhigh  # noqa: E402
from leytherm.trim import trim_code  # noqa: E402

RESIDUE_STEPS = 0.45
STEP = 1.0053

# Core amplifier input offset: sigma from the core's mismatch run (see the datasheet), put
# on the gate of one input device of the pair
OFFSET_SIGMA_V = datasheet.CORE_OFFSET_SIGMA_V
OFFSET_SUBCKT = "ptat_core"
OFFSET_DEVICE = datasheet.CORE_OFFSET_DEVICE


def count(rate_hz):
    return int(round(rate_hz * datasheet.WINDOW_CYCLES / datasheet.CLOCK_HZ))


def residue_rate(rate_hz, trimmed_hz, target_hz, steps, design, temp_c):
    """Rate at temp_c of a part whose 27 C rate sits steps of trim away from target_hz.

    The part is the one measured (rate_hz at temp_c, trimmed_hz at the trim temperature)
    with its charge time scaled by one factor, and the comparator lag kept.
    """
    rate_hz, trimmed_hz, target_hz, steps = (check_number(value, name) for value, name in (
        (rate_hz, "rate"), (trimmed_hz, "trimmed rate"), (target_hz, "target rate"), (steps, "steps")))
    if min(rate_hz, trimmed_hz, target_hz) <= 0:
        raise ValueError("rates must be positive")
    lag_trim = design.lag_time(datasheet.TRIM_TEMP_C)
    lag_read = design.lag_time(temp_c)
    wanted = target_hz * STEP ** steps
    scale = (1.0 / wanted - lag_trim) / (1.0 / trimmed_hz - lag_trim)
    return 1.0 / ((1.0 / rate_hz - lag_read) * scale + lag_read)


def residue_steps(rate_hz, target_hz):
    """Trim residue in steps of the ladder (0.53%): how far a rate sits from the target."""
    return math.log(rate_hz / target_hz) / math.log(STEP)


def reading_error(rate_hz, temp_c, code, design):
    reading = temperature_from_count(count(rate_hz), datasheet.WINDOW_CYCLES, datasheet.CLOCK_HZ, code,
                                     datasheet.TRIM_TEMP_C, design=design)
    return reading - temp_c


def trim_key(header, case_text, corner):
    """Name of a die's trim at 27 C: the corner's models and the netlist, not the read temperature."""
    kept = [line for line in Path(header).read_text().splitlines()
            if not line.startswith("*") and not line.lower().startswith(".temp")]
    digest = hashlib.sha256("\n".join(kept + [case_text, corner]).encode())
    return digest.hexdigest()[:20]


def shared_trim(folder, key, trim):
    """The trim at 27 C, done once a corner: the runs of the other temperatures of the same
    corner wait on the lock and read the result instead of trimming again."""
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            return json.loads(result.read_text())
        values = trim()
        result.write_text(json.dumps(values))
        return values


def trim_and_read(case, case_text, header, workdir, temp_c, corner, design, target):
    """Trim one die at 27 C on one count at the nominal code, then read it at temp_c."""
    paths = {}
    for temp in sorted({datasheet.TRIM_TEMP_C, temp_c}):
        paths[temp] = workdir / f"cells_{case}_{temp:+.0f}.spice"
        paths[temp].write_text(restore_xhigh(case_text, temp, corner))

    def trim():
        with Part(header, paths[datasheet.TRIM_TEMP_C], workdir, f"trim_{case}") as part:
            built = part.rate(datasheet.TRIM_TEMP_C, NOMINAL)
            code = trim_code(count(built), datasheet.WINDOW_CYCLES, datasheet.CLOCK_HZ,
                             datasheet.TRIM_TEMP_C, NOMINAL, design=design)
            return {"code": code, "built": built, "trimmed": part.rate(datasheet.TRIM_TEMP_C, code)}

    key = trim_key(header, case_text, corner)
    trimmed_part = shared_trim(workdir.parent / "trims", key, trim)
    code, trimmed = trimmed_part["code"], trimmed_part["trimmed"]
    read_rate = trimmed
    if temp_c != datasheet.TRIM_TEMP_C:
        with Part(header, paths[temp_c], workdir, f"read_{case}") as part:
            read_rate = part.rate(temp_c, code)

    errors = {case: reading_error(read_rate, temp_c, code, design)}
    for name, steps in (("plus_half", RESIDUE_STEPS), ("minus_half", -RESIDUE_STEPS)):
        rate = residue_rate(read_rate, trimmed, target, steps, design, temp_c)
        errors[f"{case}_{name}"] = reading_error(rate, temp_c, code, design)
    return code, residue_steps(trimmed, target), errors


def main():
    header, netlist, workdir = spice.signoff_environment()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    corner = res_corner(os.environ.get("SIGNOFF_RES"), header.read_text())
    design = datasheet.design()
    target = design_rate(datasheet.TRIM_TEMP_C, design)
    text = netlist.read_text()

    # the three offset cases are separate dies, so they run side by side, one ngspice each
    offsets = {"nominal": 0.0, "offset_plus": 3 * OFFSET_SIGMA_V, "offset_minus": -3 * OFFSET_SIGMA_V}
    with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
        jobs = {}
        for case, volts in offsets.items():
            case_text = text if volts == 0 else spice.inject_offset(text, OFFSET_SUBCKT, OFFSET_DEVICE, volts)
            jobs[case] = pool.submit(trim_and_read, case, case_text, header, workdir, temp_c, corner,
                                     design, target)
        results = {case: job.result() for case, job in jobs.items()}

    errors = {}
    for case, (code, residue, case_errors) in results.items():
        print(f"code_{case} = {code}")
        print(f"residue_{case}_steps = {residue:.3f}")
        errors.update(case_errors)
    for name, error in errors.items():
        print(f"error_{name}_c = {error:.4f}")

    # the same read on the netlist as ngspice has it, at the nominal case's code
    nominal_code = results["nominal"][0]
    with Part(header, netlist, workdir, "unrestored") as plain:
        print(f"error_unrestored_c = {reading_error(plain.rate(temp_c, nominal_code), temp_c, nominal_code, design):.4f}")

    print(f"error_c = {max(errors.values(), key=abs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"trim_error: {failure}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Datasheet plots from signoff runs: python3 doc/plots.py SPEC_FOLDER [LADDER_SPEC_FOLDER]

Writes doc/trim_ladder.png and doc/trim_error.png (generated files, committed with this script).
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("ss_cold", "tt", "ff_hot")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def ladder(spec):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        points = spec / "trim_ladder" / f"{corner}_temp_27" / "ladder_points.csv"
        if not points.exists():
            print(f"no trim ladder at {corner}")
            continue
        with open(points) as table:
            rate = [float(row["predicted_rate_hz"]) for row in csv.DictReader(table)]
        axis.plot(range(128), [r / rate[64] for r in rate], label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("rate / rate at code 64")
    axis.set_title("Trim law at 27 C (resistor network)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(HERE / "trim_ladder.png")


def trim_error(spec):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        temps, errors = [], []
        for temp in (-40, 27, 125):
            log = spec / "trim_error" / f"{corner}_temp_{temp}" / "command.log"
            values = figures(log) if log.exists() else {}
            if "error_c" in values:
                temps.append(temp)
                errors.append(values["error_c"])
        if temps:
            axis.plot(temps, errors, marker="o", label=corner)
    axis.axhspan(-4, 4, color="green", alpha=0.08)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("worst reading error (C)")
    axis.set_title("Error after one trim at 27 C (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(HERE / "trim_error.png")


def main():
    spec = Path(sys.argv[1])
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not a signoff spec folder")
    ladder(Path(sys.argv[2]) if len(sys.argv) > 2 else spec)
    trim_error(spec)


if __name__ == "__main__":
    main()

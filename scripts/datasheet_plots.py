#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the run folders that signoff leaves."""

import argparse
import math
import re
import sys
from pathlib import Path

PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLY_CORNERS = {"lc": "1.08 V, -40 C", "lh": "1.08 V, 125 C", "hc": "1.32 V, -40 C", "hh": "1.32 V, 125 C"}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def figures(log):
    """Every 'name = number' line of a run log; a garbled number is an error."""
    if not log.is_file():
        raise PlotError(f"no run log at {log}")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise PlotError(f"{log}: {match.group(1)} is {match.group(2)}")
        values[match.group(1)] = value
    return values


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise PlotError(f"{log}: no figure {name}")
    return values[name]


def ramp(path):
    """VDDA against time from PWR_EN's rising edge, in us and V, from a wrdata file."""
    if not path.is_file():
        raise PlotError(f"no ramp data at {path}")
    times, supply, enable = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise PlotError(f"{path}:{number}: expected four columns, found {len(fields)}")
        try:
            time, vdda, _, pwr_en = (float(field) for field in fields)
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
        times.append(time)
        supply.append(vdda)
        enable.append(pwr_en)
    if len(times) < 2:
        raise PlotError(f"{path}: too few points")
    half = max(enable) / 2
    start = next((time for time, level in zip(times, enable) if level > half), None)
    if start is None:
        raise PlotError(f"{path}: PWR_EN never rises")
    return [(time - start) * 1e6 for time in times], supply


def access_table(folder):
    """t_access_ns by process corner and temperature, from folders named CORNER_temp_T."""
    table = {}
    for run in sorted(folder.glob("*_temp_*")):
        corner, _, temp = run.name.rpartition("_temp_")
        table[(corner, float(temp))] = figure(run / "run.log", "t_access_ns")
    if not table:
        raise PlotError(f"no access runs in {folder}")
    return table


def fhd_table(folders):
    """FHD at each supply and temperature corner, one list per corner, over every sample found."""
    table = {name: [] for name in SUPPLY_CORNERS}
    runs = [run for folder in folders for run in sorted(folder.glob("*_sample_*"))]
    if not runs:
        raise PlotError(f"no reproducibility runs in {', '.join(str(folder) for folder in folders)}")
    # a command bench's output is command.log
    for run in runs:
        log = run / "command.log"
        for name in SUPPLY_CORNERS:
            table[name].append(figure(log, f"fhd_{name}_pct"))
    return table


def draw_ramps(folder, output, pyplot):
    axes = pyplot.subplots(figsize=(6, 3.4))[1]
    for corner in PROCESS_CORNERS:
        time, supply = ramp(folder / f"{corner}_sample_1" / "ramp.txt")
        axes.plot(time, supply, label=corner)
    axes.set_xlim(-0.2, 3.0)
    axes.set_xlabel("time from PWR_EN rising (us)")
    axes.set_ylabel("VDDA (V)")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    save(pyplot, output)


def draw_access(folder, output, pyplot):
    table = access_table(folder)
    axes = pyplot.subplots(figsize=(6, 3.4))[1]
    for corner in PROCESS_CORNERS:
        points = sorted((temp, value) for (name, temp), value in table.items() if name == corner)
        if points:
            axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(6, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("WL to Q access (ns)")
    axes.set_ylim(0, 6.5)
    axes.legend(loc="lower right", ncol=5)
    axes.grid(alpha=0.3)
    save(pyplot, output)


def draw_fhd(folders, output, pyplot):
    table = fhd_table(folders)
    axes = pyplot.subplots(figsize=(6, 3.4))[1]
    for position, name in enumerate(SUPPLY_CORNERS):
        values = table[name]
        axes.scatter([position] * len(values), values, alpha=0.6)
    axes.axhline(10, color="black", linestyle="--", linewidth=1)
    axes.axhline(2, color="grey", linestyle=":", linewidth=1)
    axes.set_xticks(range(len(SUPPLY_CORNERS)), list(SUPPLY_CORNERS.values()))
    axes.set_ylabel("noiseless FHD (%)")
    axes.set_ylim(0, 11)
    axes.grid(alpha=0.3)
    save(pyplot, output)


def save(pyplot, output):
    pyplot.tight_layout()
    pyplot.savefig(output, dpi=90)
    pyplot.close("all")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--powerup", type=Path, required=True, help="signoff folder spec/powerup")
    parser.add_argument("--access", type=Path, required=True, help="signoff folder spec/access")
    parser.add_argument("--reproducibility", type=Path, nargs="+", required=True,
                        help="signoff folders spec/reproducibility")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        draw_ramps(arguments.powerup, arguments.output / "ramp.png", pyplot)
        draw_access(arguments.access, arguments.output / "access.png", pyplot)
        draw_fhd(arguments.reproducibility, arguments.output / "fhd_corners.png", pyplot)
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()

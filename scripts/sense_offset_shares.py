#!/usr/bin/env python3
"""Offset sigma of the sense amplifier with the kit's mismatch on one device group at a time."""

import argparse
import math
import os
import re
import sys
import time

import startup_bench
from startup_bench import read

CELLS = ("keyram_sense_input", "keyram_sense")

GROUPS = {
    "input_pair": ("xin_bl", "xin_blb"),
    "tail": ("xtail",),
    "reset": ("xrst_dil", "xrst_dir"),
    "latch_supply": ("xtop_l", "xtop_r"),
    "latch_pmos": ("xlatch_pl", "xlatch_pr"),
    "latch_nmos": ("xlatch_nl", "xlatch_nr"),
    "hold": ("xhold_l", "xhold_r"),
}

# every other transistor of the two cells: isolation inverters, output latch, output driver
OUTPUT = "output"
ALL = "all"


class SharesError(RuntimeError):
    pass


def grouped_devices():
    return {name for names in GROUPS.values() for name in names}


def mismatch_on(name, group):
    if group == ALL:
        return True
    if group == OUTPUT:
        return name not in grouped_devices()
    if group not in GROUPS:
        raise SharesError(f"unknown device group {group}")
    return name in GROUPS[group]


def with_mismatch_only(cells, group):
    """The cells' netlist with mm_ok=0 on every transistor of the sense cells outside the group."""
    lines = []
    inside = False
    found = set()
    for line in cells.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() in CELLS
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x") and re.search(r"\bsg13_lv_[np]mos\b", line, re.IGNORECASE):
            found.add(keyword)
            if not mismatch_on(keyword, group):
                body, dollar, comment = line.partition("$")
                line = body.rstrip() + " mm_ok=0" + (" $" + comment if dollar else "")
        lines.append(line)
    missing = sorted(grouped_devices() - found)
    if missing:
        raise SharesError(f"sense cells lack {', '.join(missing)}")
    if not found - grouped_devices():
        raise SharesError("sense cells have no output devices")
    return "\n".join(lines) + "\n"


def parse_figures(log):
    if re.search(r"^\s*Error\b", log, re.MULTILINE | re.IGNORECASE):
        raise SharesError("ngspice reported an error")
    figures = {}
    for name in ("offset_sigma_mv", "offset_mean_mv", "undecided_reads", "at_bracket"):
        match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise SharesError(f"no {name} in the log")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            raise SharesError(f"{name} is not a number: {match.group(1)}") from None
    if figures["undecided_reads"] or figures["at_bracket"]:
        raise SharesError("a read was undecided or an offset reached the bracket")
    return figures


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def largest(shares):
    """The group with the largest sigma, from (group, sigma) pairs."""
    if not shares:
        raise SharesError("no shares")
    return max(shares, key=lambda pair: pair[1])[0]


def simulate(run, folder, group):
    path = startup_bench.prepare(folder, group, read(os.path.join(run, "run.sp")))
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(with_mismatch_only(read(os.path.join(run, "cells.spice")), group))
    startup_bench.simulate(path, group)
    return parse_figures(read(os.path.join(path, "run.log")))


def report(run, results, command, seconds):
    deck = read(os.path.join(run, "run.sp"))
    header = deck.splitlines()[0].lstrip("* ")
    seed = re.search(r"\bseed=(\d+)", deck)
    if seed:
        header += f", seed {seed.group(1)}"
    shares = [(group, results[group]["offset_sigma_mv"]) for group in list(GROUPS) + [OUTPUT]]
    lines = [f"Output of '{command}', {header}, from {run}.",
             "Each line is the offset sigma of the same 32 instances with mismatch left on that group alone.",
             "",
             f"{'group':<14} {'devices':<22} {'sigma_mv':>9} {'mean_mv':>9}"]
    for group in [ALL] + list(GROUPS) + [OUTPUT]:
        devices = "every device" if group == ALL else ("the rest" if group == OUTPUT else " ".join(GROUPS[group]))
        lines.append(f"{group:<14} {devices:<22} {results[group]['offset_sigma_mv']:9.2f} "
                     f"{results[group]['offset_mean_mv']:9.2f}")
    lines += ["",
              f"root sum square of the groups: {root_sum_square(value for _, value in shares):.2f} mV",
              f"largest group: {largest(shares)}",
              f"CPU time of the runs: {seconds:.0f} s"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a run folder of the sense_offset bench (run.sp, cells.spice)")
    parser.add_argument("--out", required=True, help="folder for the group runs")
    parser.add_argument("--output", help="record file")
    args = parser.parse_args(argv)

    started = time.time()
    results = {}
    try:
        for group in [ALL] + list(GROUPS) + [OUTPUT]:
            results[group] = simulate(args.run, args.out, group)
            print(f"{group}: {results[group]['offset_sigma_mv']:.2f} mV", file=sys.stderr, flush=True)
    except (SharesError, startup_bench.BenchError) as error:
        print(f"sense_offset_shares: {error}", file=sys.stderr)
        return 1
    command = "python3 scripts/sense_offset_shares.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(args.run, results, command, sum(startup_bench.CPU_SECONDS.values()))
    print(text, end="")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Function benches of the keyram macro: a power-up, then accesses from the state it leaves.

The power-up runs with the start-up benches' strict charge tolerance. The accesses start from the
node voltages at its end, in a second run without it, since it would multiply the time steps of
every clock edge and buys nothing once the cells hold.
"""

import argparse
import os
import re
import subprocess
import sys

from startup_bench import BenchError, environment, failed, read, spiceinit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POWER_UP = os.path.join(ROOT, "benches", "function_powerup.cir")
ACCESSES = {
    "function": os.path.join(ROOT, "benches", "function_access.cir"),
    "function_margin": os.path.join(ROOT, "benches", "function_margin_access.cir"),
}
FIGURES = {
    "function": ["errors", "startup_errors", "pattern_errors", "ready_errors", "vdda_at_read_mv", "ones_pct"],
    "function_margin": ["errors", "startup_errors", "ready_errors", "vdda_at_read_mv", "ones_pct"],
}

# skewed power-up with BL held high: WL_ALL released after MID (about 0.8 us at tt), then the divider
MARGINING = ".param margin_en=1 margin_pol=0 wl_all=1 wl_all_off=850n margin_off=900n\n"
NORMAL = ".param margin_en=0 margin_pol=0 wl_all=0 wl_all_off=850n margin_off=900n\n"


def last_point(raw, name="state.raw"):
    """Node voltages at the last time point of an ascii raw file."""
    lines = raw.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{name}: not an ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise BenchError(f"{name}: garbled variable line {line!r}")
        names.append((fields[1], fields[2]))
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) < count or len(numbers) % count:
        raise BenchError(f"{name}: {len(numbers)} values for {count} variables")
    try:
        final = [float(value) for value in numbers[-count:]]
    except ValueError:
        raise BenchError(f"{name}: garbled value in the last point") from None
    state = {}
    for (variable, kind), value in zip(names, final):
        if kind != "voltage":
            continue
        node = variable[2:-1] if variable.startswith("v(") and variable.endswith(")") else variable
        state[node] = value
    if not state:
        raise BenchError(f"{name}: no node voltage")
    return state


def initial_conditions(state):
    """.ic lines for the macro's own nodes and its outputs."""
    nodes = sorted(node for node in state
                   if "#" not in node and (node.startswith("xdut.") or re.fullmatch(r"q\d+", node)))
    if not nodes:
        raise BenchError("power-up state holds no node of the macro")
    lines = []
    for first in range(0, len(nodes), 6):
        group = nodes[first:first + 6]
        lines.append(".ic " + " ".join(f"v({node})={state[node]:.9g}" for node in group))
    return "\n".join(lines) + "\n"


def figures(log, wanted, name):
    """The named figures printed by a deck, each exactly once and numeric."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in wanted:
            if match.group(1) in found:
                raise BenchError(f"{name}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [figure for figure in wanted if figure not in found]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}")
    return found


def ngspice(folder, deck, name):
    """Run one deck in FOLDER; any ngspice error fails the bench."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or failed(log):
        raise BenchError(f"{name}: ngspice failed, see {folder}/{name}.log")
    return log


def run(bench, folder, header, netlist):
    with open(os.path.join(folder, "netlist.spice"), "w") as handle:
        handle.write(netlist)
    levels = MARGINING if bench == "function_margin" else NORMAL
    power_up = f"keyram {bench} power-up\n{header}\n{levels}.include netlist.spice\n{read(POWER_UP)}"
    ngspice(folder, power_up, "power_up")
    state = last_point(read(os.path.join(folder, "state.raw")))
    accesses = (f"keyram {bench} accesses\n{header}\n.include netlist.spice\n"
                f"{initial_conditions(state)}{read(ACCESSES[bench])}")
    log = ngspice(folder, accesses, "accesses")
    for figure, value in figures(log, FIGURES[bench], "accesses").items():
        print(f"{figure} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(ACCESSES))
    args = parser.parse_args()
    try:
        run(args.bench, environment("SIGNOFF_DIR"), read(environment("SIGNOFF_HEADER")),
            read(environment("SIGNOFF_NETLIST")))
    except BenchError as error:
        sys.exit(f"function_bench: {error}")


if __name__ == "__main__":
    main()

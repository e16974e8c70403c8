#!/usr/bin/env python3
"""Function benches of the keyram macro: a power-up, then clocked reads and writes from its end state."""

import argparse
import os
import re
import resource
import sys

import startup_bench
from startup_bench import BenchError, environment, read, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ACCESSES = os.path.join(ROOT, "benches", "function_access.cir")
CONTROLS = os.path.join(ROOT, "benches", "clocked_controls.inc")
PARENTS = [os.path.join(ROOT, "cells", "keyram_core.spice"), os.path.join(ROOT, "cells", "keyram.spice")]

ROWS = 16
COLUMNS = 16
CELL = "xdut.xcore.xarray.xc{row}_{column}_{side}"
VDDA = "xdut.xcore.vdda"

# clock of the clocked part
FIRST_EDGE = 10e-9
PERIOD = 20e-9
EDGE = 0.1e-9
LATE = 0.5e-9
SAMPLE = 19e-9

# longest step of the clocked part; every edge is a breakpoint, so only idle stretches reach it
MAXIMUM_STEP = "5n"

# Edges count from 0. RDY_RAW is already high, so READY rises after edge 2 through three flops,
# the driving logic sees it at edge 3 and issues the first access at edge 4.
FIRST_ACCESS = 4

# written rows and their data, column 0 the most significant bit
# The rows differ in every address bit and hold complements, so every column is written both ways.
PATTERN = [(3, 0xA5C3), (12, 0x5A3C)]

BENCHES = ("function", "function_margin")

# The power-up is the start-up bench's power-up of the top cell, with the phased run of
# benches/powerup_run.inc. ngspice tests its stops only at written points, so the run is written
# from 0 with every node saved, and state.raw holds every node at its last nanosecond, which seeds
# the clocked run. A plain run at 1e-18 C with the default truncation error factor of 7 took
# 2.3 ns steps into a near-tie cell's regeneration at ss and stopped there (doc/failures.rst).
POWER_UP_CONTROL = (".control\nsave all\n.include powerup_run.inc\n"
                    + startup_bench.state_snapshot(startup_bench.STOP, "power-up stop") + ".endc\n.end\n")


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def schedule(bench, pattern=PATTERN):
    """Accesses as (edge, kind, row, data): 16 reads, then for the function bench writes and read-back."""
    accesses = [(FIRST_ACCESS + row, "read", row, None) for row in range(ROWS)]
    if bench == "function":
        edge = FIRST_ACCESS + ROWS
        for row, data in pattern:
            accesses.append((edge, "write", row, data))
            edge += 1
        for row, data in pattern:
            accesses.append((edge, "readback", row, data))
            edge += 1
    return accesses


def stop_time(accesses):
    return edge_time(max(edge for edge, _, _, _ in accesses) + 1)


def pwl(name, levels, vdd_name="{vdd}"):
    """A PWL source that takes each (edge, level) LATE after the edge before it, with EDGE transitions."""
    points = ["0", "0"]
    value = 0
    for edge, level in levels:
        if level == value:
            continue
        start = max(edge_time(edge - 1) + LATE, 0.0)
        old = vdd_name if value else "0"
        new = vdd_name if level else "0"
        points += [f"{start * 1e9:.4g}n", old, f"{(start + EDGE) * 1e9:.4g}n", new]
        value = level
    return f"{name} {name[1:]}_in 0 pwl({' '.join(points)})"


def stimulus(accesses):
    """CS, WE, A and D sources for the accesses; A and D change LATE after each rising edge."""
    by_edge = {edge: (kind, row, data) for edge, kind, row, data in accesses}
    last = max(by_edge)
    signals = {"vcs": [], "vwe": []}
    signals.update({f"va{bit}": [] for bit in range(4)})
    signals.update({f"vd{column}": [] for column in range(COLUMNS)})
    address = 0
    data = 0
    for edge in range(last + 2):
        kind, row, value = by_edge.get(edge, (None, None, None))
        if kind is not None:
            address = row
        if kind == "write":
            data = value
        signals["vcs"].append((edge, int(kind is not None)))
        signals["vwe"].append((edge, int(kind == "write")))
        for bit in range(4):
            signals[f"va{bit}"].append((edge, (address >> bit) & 1))
        for column in range(COLUMNS):
            signals[f"vd{column}"].append((edge, (data >> (COLUMNS - 1 - column)) & 1))
    return "\n".join(pwl(name, levels) for name, levels in signals.items()) + "\n"


def vector(vectors, node, name="raw file"):
    try:
        return vectors[node.lower()]
    except KeyError:
        raise BenchError(f"{name}: no vector {node}") from None


def at(vectors, node, time, name="raw file"):
    """A vector's value at TIME, linearly interpolated."""
    times = vectors["time"]
    values = vector(vectors, node, name)
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{name}: {time:.4g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def startup_values(state, vdd, name="state.raw"):
    """Start-up values from the cell nodes at the last point; a node pair that has not split fails."""
    bits = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q = vector(state, CELL.format(row=row, column=column, side="q"), name)[-1]
            qb = vector(state, CELL.format(row=row, column=column, side="qb"), name)[-1]
            if abs(q - qb) < vdd / 2:
                raise BenchError(f"{name}: cell {row} {column} not resolved (q {q:.3g} V, qb {qb:.3g} V)")
            bits.append(int(q > qb))
    return bits


def bits_hex(bits):
    """256 values as 64 hex digits, row 0 first and column 0 the most significant bit."""
    if len(bits) != ROWS * COLUMNS or any(bit not in (0, 1) for bit in bits):
        raise BenchError("start-up values: expected 256 bits")
    return f"{int(''.join(map(str, bits)), 2):064x}"


def initial_conditions(state):
    """.ic lines for the macro's named nodes and its outputs at the last point of the power-up."""
    nodes = sorted(node for node in state
                   if "#" not in node and (node.startswith("xdut.") or re.fullmatch(r"q\d+|ready|mid", node)))
    if not any(node.startswith("xdut.") for node in nodes):
        raise BenchError("power-up state holds no node of the macro")
    lines = []
    for first in range(0, len(nodes), 6):
        group = nodes[first:first + 6]
        lines.append(".ic " + " ".join(f"v({node})={state[node][-1]:.9g}" for node in group))
    return "\n".join(lines) + "\n"


def count_errors(vectors, accesses, startup, vdd, name="accesses.raw"):
    """Start-up, pattern and READY errors of the clocked part, and VDDA at the first read."""
    half = vdd / 2
    startup_errors = pattern_errors = ready_errors = 0
    written = {}
    for edge, kind, row, data in sorted(accesses):
        if at(vectors, "ready", edge_time(edge - 1), name) < half:
            ready_errors += 1
        if kind == "write":
            written[row] = data
            continue
        word = [int(at(vectors, f"q{column}", edge_time(edge) + SAMPLE, name) > half)
                for column in range(COLUMNS)]
        if kind == "read":
            expected = startup[row * COLUMNS:(row + 1) * COLUMNS]
            startup_errors += sum(bit != want for bit, want in zip(word, expected))
        else:
            if written.get(row) != data:
                raise BenchError(f"schedule: row {row} read back before it is written")
            expected = [(data >> (COLUMNS - 1 - column)) & 1 for column in range(COLUMNS)]
            pattern_errors += sum(bit != want for bit, want in zip(word, expected))
    first_read = min(edge for edge, kind, _, _ in accesses if kind == "read")
    return {
        "errors": startup_errors + pattern_errors + ready_errors,
        "startup_errors": startup_errors,
        "pattern_errors": pattern_errors,
        "ready_errors": ready_errors,
        "vdda_at_read_mv": 1000 * at(vectors, VDDA, edge_time(first_read), name),
    }


def ngspice(folder, deck, name):
    """Run one deck in its own folder; returns the folder, and any failure ends the bench."""
    path = startup_bench.prepare(folder, name, deck)
    startup_bench.simulate(path, name)
    return path


def clocked_control(accesses, cells=()):
    saves = ["v(ready)", f"v({VDDA})"] + [f"v(q{column})" for column in range(COLUMNS)]
    saves += [f"v({node})" for node in cells]
    stop = stop_time(accesses)
    return (".control\n"
            f"save {' '.join(saves)}\n"
            f"tran 0.1n {stop * 1e9:.4g}n 0 {MAXIMUM_STEP}\n"
            "set filetype=ascii\n"
            f"write accesses.raw {' '.join(saves)}\n"
            ".endc\n.end\n")


def run(bench, folder, header, netlist):
    vdd = float(environment("SIGNOFF_VDD"))
    margin = 1 if bench == "function_margin" else 0
    parameters = f".param margin_en={margin} margin_pol=0\n"
    circuit = f"{header}\n{parameters}{netlist}\n" + "".join(read(path) + "\n" for path in PARENTS)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    control = startup_bench.inline(POWER_UP_CONTROL, startup_bench.RUN, "power-up control")
    power_up = f"keyram {bench} power-up\n{circuit}{startup_bench.stimulus(macro=True)}\n{control}"
    path = ngspice(folder, power_up, "power_up")
    state = read_raw(read(os.path.join(path, "state.raw")), "state.raw")
    startup = startup_values(state, vdd)
    rdy_raw = vector(state, "xdut.rdy_raw", "state.raw")[-1]
    middle = resource.getrusage(resource.RUSAGE_CHILDREN)

    accesses = schedule(bench)
    body = startup_bench.inline(read(ACCESSES), CONTROLS, ACCESSES)
    clocked = (f"keyram {bench} accesses\n{circuit}{body}\n{stimulus(accesses)}\n"
               f"{initial_conditions(state)}{clocked_control(accesses)}")
    path = ngspice(folder, clocked, "accesses")
    figures = count_errors(read_raw(read(os.path.join(path, "accesses.raw")), "accesses.raw"),
                           accesses, startup, vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    print(f"rdy_raw_at_end_mv = {1000 * rdy_raw:.6g}")
    print(f"ones_pct = {100 * sum(startup) / len(startup):.4g}")
    print(f"powerup_core_minutes = {(middle.ru_utime + middle.ru_stime - before.ru_utime - before.ru_stime) / 60:.3g}")
    print(f"clocked_core_minutes = {(after.ru_utime + after.ru_stime - middle.ru_utime - middle.ru_stime) / 60:.3g}")
    print(f"startup_bits = {bits_hex(startup)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    args = parser.parse_args()
    try:
        run(args.bench, environment("SIGNOFF_DIR"), read(environment("SIGNOFF_HEADER")),
            read(environment("SIGNOFF_NETLIST")))
    except BenchError as error:
        sys.exit(f"function_bench: {error}")


if __name__ == "__main__":
    main()

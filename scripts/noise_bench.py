#!/usr/bin/env python3
"""Input-referred noise of one bit cell inverter at its trip point: an estimate from .noise."""

import math
import os
import re
import sys

import sensitivity
import startup_bench

# a cell away from the array's edge
ROW, COLUMN = 7, 7


class NoiseError(RuntimeError):
    pass


def target(netlist):
    """Element lines and the two storage nodes of the cell: from the flat extracted array, else from keyram_bitcell."""
    try:
        lines = sensitivity.subcircuit_lines(netlist, "keyram_array")
    except sensitivity.SensitivityError:
        raise NoiseError("netlist: no subcircuit keyram_array") from None
    flat = [line for line in lines[1:] if not line.lower().startswith("x") or "sg13_lv_" in line.lower()]
    q, qb = f"xc{ROW}_{COLUMN}_q", f"xc{ROW}_{COLUMN}_qb"
    if any(q in line.lower().split() for line in flat):
        return flat, q, qb
    cell = sensitivity.Cell(netlist)
    return cell.lines, cell.node["q"], cell.node["qb"]


def cut(lines, q, qb):
    """The cell's devices and node capacitors, with the gate of the inverter that drives Q moved to IN.

    Every other node is an AC ground: bitlines at the supply, wordline, neighbours and rails.
    """
    def node(name):
        name = name.lower()
        if name == q:
            return "out"
        if name == qb:
            return "other"
        if re.fullmatch(r"blb?\d*", name):
            return "bitline"
        return "vdda" if name == "vdda" else "0"

    out, driver = [], 0
    for line in lines:
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("x") and len(fields) > 5 and fields[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            terminals = [fields[1].lower(), fields[3].lower()]
            if q not in terminals and qb not in terminals:
                continue
            gate = node(fields[2])
            if q in terminals and fields[2].lower() == qb:
                gate = "in"
                driver += 1
            out.append(" ".join([fields[0], node(fields[1]), gate, node(fields[3]), node(fields[4]), *fields[5:]]))
        elif name.startswith("c") and len(fields) >= 4:
            ends = [node(fields[1]), node(fields[2])]
            if (fields[1].lower() in (q, qb) or fields[2].lower() in (q, qb)) and ends[0] != ends[1]:
                out.append(" ".join([fields[0], *ends, *fields[3:]]))
    if driver != 2:
        raise NoiseError(f"netlist: expected a two-device inverter on {q}, found {driver} devices")
    return out


def deck(header, elements):
    header = re.sub(r"\bklu\b", "", header, flags=re.IGNORECASE)
    body = "\n".join(elements)
    return f"""keyram cell noise estimate
{header}
* Sparse, because KLU breaks .noise
.options sparse

vsupply vdda 0 {{vdd}}
rbitline vdda bitline 1k
vin in 0 dc 0.5 ac 1

{body}

.control
dc vin 0 1.4 1m
let difference = v(out) - v(in)
meas dc trip when difference=0
let trip_mv = 1000 * trip
echo "trip_mv = $&trip_mv"
alter vin dc = trip
op
ac dec 20 1k 1e12
meas ac gain_db max vdb(out)
meas ac unity when vdb(out)=0 fall=1

* input-referred noise up to the frequency where the inverter's gain falls to one
noise v(out) vin dec 20 1k $&unity
setplot noise2
let vn_mv = 1000 * inoise_total
echo "vn_mv = $&vn_mv"
.endc
.end
"""


def figures(log):
    values = {}
    for name in ("trip_mv", "vn_mv", "gain_db"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise NoiseError(f"expected one {name}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise NoiseError(f"garbled {name}: {found[0]!r}")
    return values


def main():
    try:
        folder = startup_bench.environment("SIGNOFF_DIR")
        header = startup_bench.read(startup_bench.environment("SIGNOFF_HEADER"))
        netlist = startup_bench.read(startup_bench.environment("SIGNOFF_NETLIST"))
        lines, q, qb = target(netlist)
        path = startup_bench.prepare(folder, "noise", deck(header, cut(lines, q, qb)))
        values = figures(startup_bench.simulate(path, "noise"))
    except (NoiseError, sensitivity.SensitivityError, startup_bench.BenchError) as error:
        sys.exit(f"noise_bench: {error}")
    print(f"trip_mv = {values['trip_mv']:.5g}")
    print(f"gain_db = {values['gain_db']:.4g}")
    print(f"vn_mv = {values['vn_mv']:.4g}")
    print("note: vn_mv is an estimate from .noise of one inverter, not a noise figure of the start-up transient")


if __name__ == "__main__":
    main()

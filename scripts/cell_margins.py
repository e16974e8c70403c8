#!/usr/bin/env python3
"""Read noise margin and write time of the keyram bit cell at their worst corners."""

import argparse
import math
import os
import shlex
import sys
import time

import sensitivity
import startup_bench

ROOT = sensitivity.ROOT
WRITE = os.path.join(ROOT, "cells", "keyram_write.spice")

READ_CORNER = ("fs", 125, 1.32)
WRITE_CORNER = ("sf", -40, 1.08)

# extracted column wire and cell drains (about 20 fF), plus an estimate for the sense input and margin taps
BITLINE_FF = 40.0
# extracted row wire (26 fF) and the other 15 access gates
WORDLINE_FF = 30.0


class MarginError(RuntimeError):
    pass


def open_loop(cell, offsets_mv=None):
    """The shifted cell with both inverter inputs moved to a new port IN, so each half gives its own curve."""
    out = [f".subckt keyram_bitcell_open {' '.join(cell.ports)} IN"]
    for line in cell.shifted(offsets_mv or {}).splitlines()[1:-1]:
        fields = line.split()
        if fields[0].startswith("vshift_pull_"):
            fields[1] = "IN"
        out.append(" ".join(fields))
    out.append(".ends keyram_bitcell_open")
    return "\n".join(out) + "\n"


def butterfly_deck(cell, process, temp, vdd, offsets_mv=None):
    return f"""keyram bit cell read butterfly
.lib {sensitivity.kit_library()} mos_{process}
.temp {temp}
.param vdd={vdd}
{open_loop(cell, offsets_mv)}
vsupply vdd 0 {{vdd}}
rbl vdd bl 1k
rblb vdd blb 1k
rwordline vdd wordline 500
rin sweep in 10
vsweep sweep 0 0
xcell bl blb wordline vdd 0 in keyram_bitcell_open

.control
set wr_singlescale
dc vsweep 0 {vdd} 1m
wrdata butterfly.txt v(in) v(xcell.{cell.node['q']}) v(xcell.{cell.node['qb']})
.endc
.end
"""


def write_deck(cell, process, temp, vdd):
    q, qb = (f"xcell.{cell.node[side]}" for side in ("q", "qb"))
    return f"""keyram bit cell write
.lib {sensitivity.kit_library()} mos_{process}
.temp {temp}
.param vdd={vdd}
.options method=gear reltol=1e-4
.include {sensitivity.CELL}
.include {sensitivity.PRECHARGE}
.include {WRITE}
vsupply vdd 0 {{vdd}}

* precharge off and the write cycle from 2 ns, data 0 into Q
vclock clock_in 0 pwl(0 0 2n 0 2.1n {{vdd}})
rclock clock_in clock 200
renable clock_in enable 200
rprecharge clock_in precharge 200
rdata data 0 200
rclear clear 0 200
vwordline wordline_in 0 pwl(0 0 2n 0 2.1n {{vdd}})
rwordline wordline_in wordline 500
cwordline wordline 0 {WORDLINE_FF}f

xprecharge vdd 0 vdd precharge precharge precharge bl blb keyram_precharge
xwrite vdd 0 clock data enable clear bl blb keyram_write
cbl bl 0 {BITLINE_FF}f
cblb blb 0 {BITLINE_FF}f
xcell bl blb wordline vdd 0 keyram_bitcell
.ic v({q})={{vdd}} v({qb})=0

.control
save v({q}) v({qb}) v(wordline) v(bl)
tran 5p 12n 0 20p
let split = v({q}) - v({qb})
meas tran wordline_half when v(wordline)={vdd / 2} rise=1
meas tran flip when split=0 fall=1
let write_ns = (flip - wordline_half) * 1e9
echo "write_ns = $&write_ns"
let final = split[length(split) - 1]
echo "final_split = $&final"
.endc
.end
"""


def read_curves(text):
    """Rows of IN, Q, QB from wrdata."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MarginError(f"butterfly: garbled line {line!r}") from None
        if len(values) != 4:
            raise MarginError(f"butterfly: expected 4 columns, found {len(values)}")
        rows.append(values[1:])
    if len(rows) < 10:
        raise MarginError(f"butterfly: {len(rows)} points")
    return rows


def noise_margins(inputs, q, qb):
    """Side of the largest square in each lobe of the butterfly (Seevinck's 45 degree rotation).

    Curve A is Q against QB = IN, curve B is QB against Q = IN. Returns (upper-left, lower-right).
    """
    root = math.sqrt(2)
    first = sorted(((x - y) / root, (x + y) / root) for x, y in zip(inputs, q))
    second = sorted(((x - y) / root, (x + y) / root) for x, y in zip(qb, inputs))

    def at(curve, u):
        for (u0, v0), (u1, v1) in zip(curve, curve[1:]):
            if u0 <= u <= u1:
                return v0 if u1 == u0 else v0 + (v1 - v0) * (u - u0) / (u1 - u0)
        return None

    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    lobes = [0.0, 0.0]
    steps = 2000
    for number in range(steps + 1):
        u = low + (high - low) * number / steps
        a, b = at(first, u), at(second, u)
        if a is None or b is None:
            continue
        lobe = 0 if a > b else 1
        lobes[lobe] = max(lobes[lobe], abs(a - b) / root)
    return tuple(lobes)


def worst_lobe(nominal, variance):
    """The lobe with the smaller margin three sigma down."""
    return min(range(len(nominal)), key=lambda lobe: nominal[lobe] - 3 * math.sqrt(variance[lobe]))


def run(folder, name, deck):
    path = startup_bench.prepare(folder, name, deck)
    log = startup_bench.simulate(path, name)
    if "failed" in log.lower():
        raise MarginError(f"a measurement failed, see {path}/run.log")
    return path, log


def figure(log, name):
    values = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.startswith(f"{name} =")]
    if len(values) != 1:
        raise MarginError(f"expected one {name}, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise MarginError(f"garbled {name}: {values[0]!r}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "cell_margins"))
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    try:
        cell = sensitivity.Cell(sensitivity.read(sensitivity.CELL))
        lines = [f"command: {' '.join(['python3', 'scripts/cell_margins.py', *map(shlex.quote, argv)])}",
                 f"date: {time.strftime('%Y-%m-%d')}, cells/keyram_bitcell.spice (schematic), no mismatch seed",
                 ""]
        lines.append("read: wordline from VDD through 500 ohm, both bitlines from VDD through 1 kohm, the two"
                     " half-cells swept apart from one input (DC, 1 mV steps)")
        lines.append("sigma: root sum of squares of the change from -1 to +1 sigma of each device's threshold,"
                     " half of it per device")
        lines.append("corner  temp_c  vdd_v  upper_left_mv  lower_right_mv  snm_mv  sigma_mv  snm_over_sigma")
        for corner in (READ_CORNER, ("tt", 27, 1.2)):
            def lobes(offsets_mv):
                name = f"read_{corner[0]}"
                path, _ = run(args.folder, name, butterfly_deck(cell, *corner, offsets_mv))
                return noise_margins(*zip(*read_curves(sensitivity.read(os.path.join(path, "butterfly.txt")))))
            nominal = lobes({})
            variance = [0.0, 0.0]
            for label in sensitivity.LABELS:
                plus, minus = lobes({label: cell.sigma_mv(label)}), lobes({label: -cell.sigma_mv(label)})
                variance = [total + ((high - low) / 2) ** 2 for total, high, low in zip(variance, plus, minus)]
            worst = worst_lobe(nominal, variance)
            sigma = math.sqrt(variance[worst])
            lines.append(f"{corner[0]:<6}  {corner[1]:>6}  {corner[2]:>5}  {1000 * nominal[0]:>13.1f}"
                         f"  {1000 * nominal[1]:>14.1f}  {1000 * nominal[worst]:>6.1f}  {1000 * sigma:>8.1f}"
                         f"  {nominal[worst] / sigma:>14.1f}")
        lines += ["", f"write: 0 into a cell holding 1, through keyram_write (data 0, enable with the clock),"
                  f" precharge off at the same edge, {BITLINE_FF:g} fF on each bitline, {WORDLINE_FF:g} fF on the"
                  f" wordline driven through 500 ohm; time from the wordline's 50% point to Q = QB",
                  "corner  temp_c  vdd_v  write_ns  final_split_v"]
        for corner in (WRITE_CORNER, ("tt", 27, 1.2)):
            _, log = run(args.folder, f"write_{corner[0]}", write_deck(cell, *corner))
            final = figure(log, "final_split")
            if final > -0.5 * corner[2]:
                raise MarginError(f"write at {corner[0]}: the cell did not flip (Q - QB = {final:.3g} V)")
            lines.append(f"{corner[0]:<6}  {corner[1]:>6}  {corner[2]:>5}  {figure(log, 'write_ns'):>8.3f}"
                         f"  {final:>13.3f}")
    except (MarginError, sensitivity.SensitivityError, startup_bench.BenchError) as error:
        sys.exit(f"cell_margins: {error}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Start-up weight of each bit cell device, from threshold shifts on a copy of the cell."""

import argparse
import math
import os
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import startup_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "keyram_bitcell.spice")
PRECHARGE = os.path.join(ROOT, "cells", "keyram_precharge.spice")

LABELS = ("pull_down_q", "pull_down_qb", "pull_up_q", "pull_up_qb", "access_q", "access_qb")
REFERENCE = "pull_down_q"
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.08, 1.32)

# threshold mismatch, mV um (delvto term of sg13g2_moslv_mismatch.lib)
DELVTO_MV_UM = {"nmos": 3.9, "pmos": 2.2}

# Each device gets a fixed shift and the tie is found on the reference, so every bisection
# runs over the same bracket whatever the device's weight.
SHIFT_MV = 10.0
BRACKET_MV = 60.0
TOLERANCE_MV = 0.02

# VDDA 10 to 90% in 0.9 us, as the macro's switch ramps it
RAMP_START_NS = 20.0
RAMP_NS = 1125.0
STOP_NS = 1300.0
MAXIMUM_STEP_NS = 2.0

# extracted column wire (17.9 fF) and the other 15 cells' access drains
BITLINE_FF = 20.0


class SensitivityError(RuntimeError):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SensitivityError(f"{path}: {error.strerror}") from None


def subcircuit_lines(text, name="keyram_bitcell"):
    """The subcircuit's header and element lines, continuations joined and comments dropped."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise SensitivityError(f"no subcircuit {name}")
    lines = []
    for raw in match.group(0).splitlines()[:-1]:
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Cell:
    """keyram_bitcell with its six transistors found by their connections."""

    def __init__(self, text):
        lines = subcircuit_lines(text)
        ports = lines[0].split()[2:]
        if len(ports) != 5:
            raise SensitivityError(f"keyram_bitcell: expected ports BL BLB WL VDDA VSS, found {' '.join(ports)}")
        self.ports = ports
        bl, blb, wl, vdda, vss = (port.lower() for port in ports)
        self.lines = lines[1:]
        self.devices = {}
        nodes = {}
        transistors = [line.split() for line in self.lines if re.search(r"\bsg13_lv_[np]mos\b", line)]
        if len(transistors) != 6:
            raise SensitivityError(f"keyram_bitcell: expected six transistors, found {len(transistors)}")

        # access devices name the storage nodes
        for fields in transistors:
            drain, gate, source = (node.lower() for node in fields[1:4])
            if gate == wl:
                bitline, node = (drain, source) if drain in (bl, blb) else (source, drain)
                if bitline not in (bl, blb):
                    raise SensitivityError(f"keyram_bitcell: {fields[0]} joins no bitline")
                side = "q" if bitline == bl else "qb"
                nodes[node] = side
                self._add(f"access_{side}", fields)
        if sorted(nodes.values()) != ["q", "qb"]:
            raise SensitivityError("keyram_bitcell: expected one access device on each bitline")

        for fields in transistors:
            if fields[2].lower() == wl:
                continue
            kind = "pull_up" if fields[5].lower() == "sg13_lv_pmos" else "pull_down"
            outputs = [nodes[node.lower()] for node in (fields[1], fields[3]) if node.lower() in nodes]
            if len(outputs) != 1 or fields[2].lower() not in nodes or nodes[fields[2].lower()] == outputs[0]:
                raise SensitivityError(f"keyram_bitcell: {fields[0]} is not a cell inverter device")
            self._add(f"{kind}_{outputs[0]}", fields)
        if sorted(self.devices) != sorted(LABELS):
            raise SensitivityError(f"keyram_bitcell: not a 6T cell ({', '.join(sorted(self.devices))})")
        self.node = {side: node for node, side in nodes.items()}

    def _add(self, label, fields):
        if label in self.devices:
            raise SensitivityError(f"keyram_bitcell: two devices for {label}")
        self.devices[label] = fields

    def size(self, label):
        parameters = dict(field.lower().split("=", 1) for field in self.devices[label][6:] if "=" in field)
        try:
            return tuple(float(parameters[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise SensitivityError(f"keyram_bitcell: cannot read the size of {self.devices[label][0]}") from None

    def kind(self, label):
        return self.devices[label][5].lower()[-4:]

    def sigma_mv(self, label):
        w, l = self.size(label)
        return DELVTO_MV_UM[self.kind(label)] / math.sqrt(w * l)

    def shifted(self, offsets_mv):
        """The cell's text with a source in series with every gate; a positive offset weakens the device."""
        unknown = set(offsets_mv) - set(LABELS)
        if unknown:
            raise SensitivityError(f"unknown device {', '.join(sorted(unknown))}")
        names = {fields[0]: label for label, fields in self.devices.items()}
        out = [f".subckt keyram_bitcell {' '.join(self.ports)}"]
        for line in self.lines:
            fields = line.split()
            label = names.get(fields[0])
            if label is None:
                out.append(line)
                continue
            offset = offsets_mv.get(label, 0.0) * 1e-3
            sign = 1 if self.kind(label) == "nmos" else -1
            inner = f"shifted_gate_{label}"
            out.append(f"vshift_{label} {fields[2]} {inner} {sign * offset:.9g}")
            out.append(" ".join([fields[0], fields[1], inner, *fields[3:]]))
        out.append(".ends keyram_bitcell")
        return "\n".join(out) + "\n"


def kit_library():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                        "models", "cornerMOSlv.lib")
    if not os.path.isfile(path):
        raise SensitivityError(f"kit model library {path} is missing")
    return path


def power_up_deck(cell, temp, vdd, offsets_mv, process="tt"):
    return f"""keyram bit cell power-up
.lib {kit_library()} mos_{process}
.temp {temp}
.param vdd={vdd}
.options method=gear reltol=1e-4 chgtol=1e-18
.include {PRECHARGE}
{cell.shifted(offsets_mv)}
vsupply vdd 0 {{vdd}}
vramp ramp 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_START_NS + RAMP_NS}n {{vdd}})
rramp ramp vdda 20

* precharge and equalise on, wordline held low by its driver
rpcbl pcbl 0 1k
rpcblb pcblb 0 1k
req eq_n 0 1k
rwordline wordline 0 1k
cwordline wordline 0 10f
xprecharge vdd 0 vdda pcbl pcblb eq_n bl blb keyram_precharge
cbl bl 0 {BITLINE_FF}f
cblb blb 0 {BITLINE_FF}f

xcell bl blb wordline vdda 0 keyram_bitcell

.control
save v(xcell.{cell.node['q']}) v(xcell.{cell.node['qb']})
tran 1n {STOP_NS}n 0 {MAXIMUM_STEP_NS}n
let split = v(xcell.{cell.node['q']}) - v(xcell.{cell.node['qb']})
let decision = split[length(split) - 1]
echo "decision = $&decision"
.endc
.end
"""


def parse_decision(log, vdd):
    """+1 for Q high, -1 for Q low; a split short of half the supply is an unfinished decision."""
    values = []
    for line in log.splitlines():
        if line.startswith("decision"):
            match = re.fullmatch(r"decision = (\S+)", line.strip())
            try:
                values.append(float(match.group(1)))
            except (AttributeError, ValueError):
                raise SensitivityError(f"garbled line {line!r}") from None
    if len(values) != 1 or not math.isfinite(values[0]):
        raise SensitivityError(f"expected one finite decision, found {values}")
    if abs(values[0]) < 0.5 * vdd:
        raise SensitivityError(f"undecided: Q - QB = {values[0]:.4g} V")
    return 1 if values[0] > 0 else -1


def bisect(decides, low, high, tolerance=TOLERANCE_MV):
    """The offset where decides() changes between low and high."""
    at_low, at_high = decides(low), decides(high)
    if at_low == at_high:
        raise SensitivityError(f"no tie between {low:g} and {high:g} mV")
    while high - low > tolerance:
        middle = (low + high) / 2
        if decides(middle) == at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def weight(tie_mv, shift_mv=SHIFT_MV):
    """Weight of a device with shift_mv on it, in units of the reference device, from the reference's tie."""
    return -tie_mv / shift_mv


class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.runs = 0

    def decide(self, name, deck, vdd):
        self.runs += 1
        return parse_decision(startup_bench.simulate(startup_bench.prepare(self.folder, name, deck), name), vdd)

    def tie(self, cell, temp, vdd, label):
        """The reference offset that restores the tie with SHIFT_MV on label."""
        name = f"{label}_t{temp}_v{vdd}".replace("-", "m")

        def decides(offset):
            return self.decide(name, power_up_deck(cell, temp, vdd, {label: SHIFT_MV, REFERENCE: offset}), vdd)
        return bisect(decides, -BRACKET_MV, BRACKET_MV)


def pair_sigma(cell, weights, kind):
    return math.hypot(*(weights[label] * cell.sigma_mv(label) for label in LABELS if label.startswith(kind)))


def report(cell, weights, command, seconds):
    lines = [f"command: {command}",
             f"date: {time.strftime('%Y-%m-%d')}, schematic cell, no mismatch seed",
             f"cell: cells/keyram_bitcell.spice, tt, {SHIFT_MV:g} mV on each device in turn and the tie"
             f" found on {REFERENCE} by bisection to {TOLERANCE_MV:g} mV",
             f"power-up: VDDA from 0 V, 10 to 90% in {0.8 * RAMP_NS / 1000:g} us through 20 ohm; wordline held low"
             f" through 1 kohm; bitlines follow VDDA through keyram_precharge (precharge and equalise on, gates at"
             f" 0 V through 1 kohm) with {BITLINE_FF:g} fF each; decision is the sign of Q - QB at {STOP_NS:g} ns",
             "weight: offset on the reference that a 1 mV shift on the device needs to restore the tie, with a"
             " positive offset weakening its device; the pull-down pair is the unit, and the tie offset found is"
             f" -{SHIFT_MV:g} mV times the weight",
             "sigma_mv: delvto term alone, 3.9 mV um NMOS and 2.2 mV um PMOS over the root of W L",
             "",
             "device        w_um  l_um  sigma_mv"]
    for label in LABELS:
        w, l = cell.size(label)
        lines.append(f"{label:<13} {w:>4g}  {l:>4g}  {cell.sigma_mv(label):>8.2f}")
    lines += ["", "temp_c  vdd_v  " + "  ".join(f"{label:>12}" for label in LABELS) + "  pd_over_pu  pd_over_access"]
    for (temp, vdd), values in weights.items():
        pull_down = pair_sigma(cell, values, "pull_down")
        ratios = [pull_down / pair_sigma(cell, values, kind) for kind in ("pull_up", "access")]
        lines.append(f"{temp:>6}  {vdd:>5}  " + "  ".join(f"{values[label]:>12.4f}" for label in LABELS)
                     + f"  {ratios[0]:>10.1f}  {ratios[1]:>14.1f}")
    lines += ["", "pd_over_pu and pd_over_access: weighted threshold sigma of the pull-down pair over that of the"
              " other pair", f"{sum(1 for _ in weights) * (len(LABELS) - 1)} bisections in {seconds:.0f} s", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "sensitivity"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        cell = Cell(read(args.cell))
        runner = Runner(args.folder)
        conditions = [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
        others = [label for label in LABELS if label != REFERENCE]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {(condition, label): pool.submit(runner.tie, cell, *condition, label)
                    for condition in conditions for label in others}
            weights = {condition: {REFERENCE: 1.0} for condition in conditions}
            for (condition, label), job in jobs.items():
                weights[condition][label] = weight(job.result())
    except (SensitivityError, startup_bench.BenchError) as error:
        sys.exit(f"sensitivity: {error}")
    command = " ".join(["python3", "scripts/sensitivity.py", *map(shlex.quote, argv)])
    text = report(cell, weights, command, time.monotonic() - started)
    print(text)
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()

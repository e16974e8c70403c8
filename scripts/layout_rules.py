#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of IHP SG13G2, measured on a flattened GDS cell.

The rules are those of the SG13G2 layout rules, sections 7.2 (LU.b), 5.16 (M1.e, M1.f), 5.17 (Mn.e,
Mn.f) and 5.25 (TM2.bR). N+ Activ is Activ outside pSD and nSD:block, PWell is everywhere outside
NWell and PWell:block, and a substrate tie is Activ in pSD and in PWell, as the kit's DRC deck
derives them. Every limit is strict as the rules word it: a line wider than the limit, a parallel
run longer than the limit, and a space below the value is a violation.
"""

import argparse
import math
import os
import re
import sys
import time
from collections import defaultdict
from fractions import Fraction

try:
    import klayout.db as db
except ImportError:
    db = None

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# lengths in nm: name, layers, line wider than, run longer than, least space
WIDE_RULES = [
    ("M1.e", ["Metal1"], 300, 1000, 220),
    ("M1.f", ["Metal1"], 10000, 10000, 600),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 390, 1000, 240),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10000, 10000, 600),
    ("TM2.bR", ["TopMetal2"], 5000, 50000, 5000),
]

TIE_REACH_NM = 20000

# The disc is inscribed in the 20 um circle with every vertex checked in integers, so a reported
# part may lie up to 2 database units inside 20 um, but a part beyond 20 um is never missed.
DISC_VERTICES = 512

REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}
LISTED = 20


class RuleError(Exception):
    pass


def to_dbu(nm, dbu_nm, what):
    value = Fraction(nm) / dbu_nm
    if value.denominator != 1:
        raise RuleError(f"{what} of {nm} nm is not a whole number of database units ({float(dbu_nm)} nm)")
    return value.numerator


def open_layout(path, top_name):
    if not os.path.exists(path):
        raise RuleError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise RuleError(f"{path}: not a file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: empty file")
    try:
        with open(path, "rb"):
            pass
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None

    top = layout.cell(top_name)
    if top is None:
        names = sorted(cell.name for cell in layout.top_cells())
        shown = ", ".join(names[:8]) + (", ..." if len(names) > 8 else "")
        raise RuleError(f"{path}: no cell {top_name} (top cells: {shown or 'none'})")
    return layout, top


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def check_netlist(path, top_name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"netlist {path}: {error.strerror}") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(top_name)}\s", text):
        raise RuleError(f"netlist {path} has no subcircuit {top_name}, so the layout is not the bench's cell")


def disc(radius):
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        x = int(radius * math.cos(angle))
        y = int(radius * math.sin(angle))
        while x * x + y * y > radius * radius:
            x -= (x > 0) - (x < 0)
            y -= (y > 0) - (y < 0)
        points.append(db.Point(x, y))
    return db.Polygon(points)


def latchup(layers, reach):
    """N+ parts in PWell beyond reach of every substrate tie, with the counts of N+ areas and ties."""
    activ = layers["activ"]
    not_pwell = layers["nwell"] + layers["pwell_block"]
    nplus = activ - (layers["psd"] + layers["nsd_block"]) - not_pwell
    ties = (activ & layers["psd"]) - not_pwell
    covered = ties.minkowski_sum(disc(reach)) if not ties.is_empty() else db.Region()
    far = nplus - covered
    far.merge()
    return list(far.each()), nplus.count(), ties.count()


class ShapeIndex:
    """Finds which merged shape a point lies in or on."""

    def __init__(self, polygons, pitch):
        self.polygons = polygons
        self.pitch = pitch
        self.grid = defaultdict(list)
        for index, polygon in enumerate(polygons):
            box = polygon.bbox()
            for gx in range(box.left // pitch, box.right // pitch + 1):
                for gy in range(box.bottom // pitch, box.top // pitch + 1):
                    self.grid[(gx, gy)].append(index)

    def owner(self, edge):
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for point in (middle, edge.p1, edge.p2):
            for index in self.grid.get((point.x // self.pitch, point.y // self.pitch), ()):
                if self.polygons[index].inside(point):
                    return index
        raise RuleError(f"edge {edge} lies on no shape of its layer")


def wide_spacing(metal, width, run, space):
    """Parts wider than width, and their edge pairs closer than space to any shape over a run above run."""
    half, odd = divmod(width, 2)
    if odd:
        raise RuleError(f"line width limit of {width} database units is odd, so it cannot be halved exactly")
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, []

    # no shielding: each wide part lies on its own shape, which would hide every neighbour
    pairs = wide.separation_check(metal, space, False, db.Region.Euclidian, None, run + 1, None, False)
    return wide.count(), list(pairs.each())


def measure(path, top_name):
    layout, top = open_layout(path, top_name)
    dbu_nm = Fraction(str(layout.dbu)) * 1000

    regions = {}

    def region(layer):
        if layer not in regions:
            regions[layer] = layer_region(layout, top, layer)
        return regions[layer]

    for name, layer in REQUIRED.items():
        if region(layer).is_empty():
            raise RuleError(f"{path}: cell {top_name} has no shapes on {name} {layer[0]}/{layer[1]}")

    layers = {"activ": region(ACTIV), "psd": region(PSD), "nsd_block": region(NSD_BLOCK),
              "nwell": region(NWELL), "pwell_block": region(PWELL_BLOCK)}
    far, nplus_count, tie_count = latchup(layers, to_dbu(TIE_REACH_NM, dbu_nm, "LU.b reach"))
    read = [f"{nplus_count} N+ areas in PWell, {tie_count} substrate ties"]

    violations = {}
    for metal_name, layer in METALS.items():
        metal = region(layer)
        if metal.is_empty():
            read.append(f"no {metal_name}")
            continue
        index = None
        wide_counts = []
        for rule, names, width, run, space in WIDE_RULES:
            if metal_name not in names:
                continue
            wide_count, pairs = wide_spacing(metal, to_dbu(width, dbu_nm, f"{rule} width"),
                                             to_dbu(run, dbu_nm, f"{rule} run"), to_dbu(space, dbu_nm, f"{rule} space"))
            wide_counts.append(f"{wide_count} parts wider than {width / 1000:g} um")
            if pairs and index is None:
                index = ShapeIndex(list(metal.each()), to_dbu(10000, dbu_nm, "index pitch"))
            for pair in pairs:
                first = index.owner(pair.first)
                second = index.owner(pair.second)
                key = (metal_name, min(first, second), max(first, second))
                found = violations.setdefault(key, {"rules": [], "distance": pair.distance(), "box": pair.bbox()})
                if rule not in found["rules"]:
                    found["rules"].append(rule)
                if pair.distance() < found["distance"]:
                    found["distance"], found["box"] = pair.distance(), pair.bbox()
        read.append(f"{metal_name} {metal.count()} shapes, {', '.join(wide_counts)}")
    return layout.dbu, read, far, violations


def centre(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def report(dbu, read, far, violations):
    lines = [f"latchup_violations = {len(far)}", f"wide_spacing_violations = {len(violations)}"]
    lines += [f"read: {line}" for line in read]

    lines.append(f"LU.b: {len(far)} N+ parts in PWell beyond {TIE_REACH_NM / 1000:g} um of a substrate tie")
    for polygon in far[:LISTED]:
        box = polygon.bbox()
        lines.append(f"  N+ part {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um at {centre(box, dbu)}")
    if len(far) > LISTED:
        lines.append(f"  and {len(far) - LISTED} more")

    lines.append(f"wide metal: {len(violations)} pairs of shapes too close")
    for (metal_name, first, second), found in list(sorted(violations.items()))[:LISTED]:
        kind = "notch of one shape" if first == second else "two shapes"
        lines.append(f"  {' '.join(found['rules'])} {metal_name} {kind}, {found['distance'] * dbu:.3f} um apart "
                     f"at {centre(found['box'], dbu)}")
    if len(violations) > LISTED:
        lines.append(f"  and {len(violations) - LISTED} more")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="a SPICE netlist that must define the top cell")
    args = parser.parse_args()

    if db is None:
        sys.exit(f"layout_rules: {sys.executable} has no klayout module; run the script with $PYTHON_EXE")
    started = time.process_time()
    try:
        if args.netlist is not None:
            check_netlist(args.netlist, args.top)
        dbu, read, far, violations = measure(args.gds, args.top)
    except RuleError as error:
        sys.exit(f"layout_rules: {error}")
    print("\n".join(report(dbu, read, far, violations)))
    print(f"checked {args.top} in {args.gds} in {time.process_time() - started:.1f} s of CPU")


if __name__ == "__main__":
    main()

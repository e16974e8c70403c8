"""Writes test layouts described in JSON: {file: {"cell": name, "shapes": [[layer, datatype, x, y, ...]]}}.

Coordinates are in nm, with a database unit of 1 nm. Four numbers make a box, more make a polygon.
"""

import json
import os
import sys

import klayout.db as db


def write(folder, layouts):
    for file_name, description in layouts.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(description["cell"])
        for layer, datatype, *points in description["shapes"]:
            shapes = cell.shapes(layout.layer(layer, datatype))
            if len(points) == 4:
                shapes.insert(db.Box(*points))
            else:
                shapes.insert(db.Polygon([db.Point(x, y) for x, y in zip(points[::2], points[1::2])]))
        layout.write(os.path.join(folder, file_name))


if __name__ == "__main__":
    write(sys.argv[1], json.load(sys.stdin))

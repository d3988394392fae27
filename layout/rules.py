#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a drawn GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_DISTANCE = 20.0
CIRCLE_POINTS = 256

# (rule, layer, space, wider than, parallel run above), um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)
] + [
    (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

LAYERS = ["Activ", "pSD", "NWell"] + [f"Metal{n}" for n in range(1, 6)] + ["TopMetal2"]


class RuleError(Exception):
    pass


def kit_layer_file():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_numbers(path):
    """GDS layer and datatype of each drawing layer, from KLayout's layer properties."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer file {path}: {error}")
    numbers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or not name.endswith(".drawing"):
            continue
        layer, _, datatype = source.split("@")[0].partition("/")
        try:
            numbers[name[:-len(".drawing")]] = (int(layer), int(datatype))
        except ValueError:
            continue
    missing = [layer for layer in LAYERS if layer not in numbers]
    if missing:
        raise RuleError(f"{path} gives no drawing layer for {' '.join(missing)}")
    return numbers


def read_gds(path, cell_name):
    if not Path(path).is_file():
        raise RuleError(f"no such layout: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def um(layout, value):
    return int(round(value / layout.dbu))


def circle(layout, radius):
    # Vertices on the circle, so the disc never reaches past the radius.
    points = [db.Point(um(layout, radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       um(layout, radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def check_tie_distance(layout, cell, numbers):
    activ = region(layout, cell, numbers, "Activ")
    psd = region(layout, cell, numbers, "pSD")
    nwell = region(layout, cell, numbers, "NWell")

    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(circle(layout, TIE_DISTANCE)) if not ties.is_empty() else db.Region()
    reach.merge()
    far = nplus - reach
    found = []
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append(f"LU.b: N+ Activ more than {TIE_DISTANCE:g} um from a substrate tie at {box}")
    return found


def check_wide_spacing(layout, cell, numbers):
    found = {}
    for rule, layer, space, width, run in WIDE_SPACING:
        metal = region(layout, cell, numbers, layer)
        half = um(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, um(layout, space), False, db.Metrics.Euclidian, None,
                                       um(layout, run) + 1, None)
        found[rule] = [
            f"{rule}: {layer} {pair.distance() * layout.dbu:.3f} um beside a line wider than {width:g} um "
            f"(run above {run:g} um, needs {space:g} um) at {pair.bbox().to_dtype(layout.dbu)}"
            for pair in pairs.each()
        ]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell, if the file has several")
    parser.add_argument("--layers", type=Path, default=kit_layer_file(), help="KLayout layer properties of the kit")
    args = parser.parse_args()

    try:
        numbers = read_layer_numbers(args.layers)
        layout, cell = read_gds(args.gds, args.cell)
        counts = {"LU.b": check_tie_distance(layout, cell, numbers)}
        counts.update(check_wide_spacing(layout, cell, numbers))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for lines in counts.values():
        for line in lines:
            print(line)
    for rule, lines in counts.items():
        print(f"{rule} {len(lines)}")
    total = sum(len(lines) for lines in counts.values())
    print(f"rules: {total} violations in {cell.name} of {args.gds}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())

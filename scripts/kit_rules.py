#!/usr/bin/env python3
# Measures two of the kit's layout rules on a GDS file: LU.b (every part of an N+ area outside a well
# within 20 um of a substrate tie) and the spacing beside wide metal lines. Exit status 0 when both hold,
# 1 on a violation, 2 when the layout can't be judged.
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# a core without these can't be a drawn analog block, so their absence is a wrong file or layer map
REQUIRED = ["Activ", "pSD", "Metal1", "Metal2"]

TIE_REACH_UM = 20.0

# layer, line wider than (um), parallel run above (um), least space (um)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"can't read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def shapes(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return None
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    # vertices on the circle, so the polygon never reaches past the radius
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 128)),
                       round(radius * math.sin(2 * math.pi * k / 128))) for k in range(128)]
    return db.Polygon(points)


def tie_reach(layout, top):
    dbu = layout.dbu
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD") or db.Region()
    nwell = shapes(layout, top, "NWell") or db.Region()
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(circle(TIE_REACH_UM / dbu)) if not ties.is_empty() else db.Region()
    return [polygon.bbox().transformed(db.CplxTrans(dbu)) for polygon in (nplus - reach).each()]


def overlap_run(edge, other):
    # length of edge projected onto the line of other, within other's extent
    direction = other.d()
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0.0
    ux, uy = direction.x / length, direction.y / length
    low, high = sorted(((edge.p1.x - other.p1.x) * ux + (edge.p1.y - other.p1.y) * uy,
                        (edge.p2.x - other.p1.x) * ux + (edge.p2.y - other.p1.y) * uy))
    return max(0.0, min(high, length) - max(low, 0.0))


def wide_spacing(layout, top, name, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, top, name)
    if metal is None or metal.is_empty():
        return []
    half = int(round(width / 2 / dbu))

    # an opening by half the width keeps only the parts wider than it
    wide = metal.sized(-half).sized(half)
    wide.merge()
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    violations = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide_edges).each():
                if overlap_run(part, other) * dbu > run:
                    violations.append((pair.distance() * dbu, pair.bbox().transformed(db.CplxTrans(dbu))))
                    break
            else:
                continue
            break
    return violations


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        for name in REQUIRED:
            region = shapes(layout, top, name)
            if region is None or region.is_empty():
                raise LayoutError(f"layer {name} {LAYERS[name]} is missing from {top.name}")
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    failed = False
    far = tie_reach(layout, top)
    for box in far:
        print(f"LU.b: N+ area beyond {TIE_REACH_UM:g} um of a substrate tie at {box}")
    print(f"lu_b_violations = {len(far)}")
    failed |= bool(far)

    total = 0
    for name, width, run, space in WIDE_SPACING:
        found = wide_spacing(layout, top, name, width, run, space)
        for distance, box in found:
            print(f"{name}: {distance:.3f} um beside a line wider than {width:g} um over a run above "
                  f"{run:g} um (least {space:g} um) at {box}")
        total += len(found)
    print(f"wide_spacing_violations = {total}")
    failed |= bool(total)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# Small layouts typed out here, each judged by scripts/kit_rules.py against a known answer.
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECKER = os.path.join(ROOT, "scripts", "kit_rules.py")
OUT = os.path.join(ROOT, "build", "tests", "kit_rules")

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
PASS, VIOLATION, UNJUDGED = 0, 1, 2


def write(name, boxes, skip=()):
    # boxes: (layer, x1, y1, x2, y2) in um; every case gets a tied N+ device and short lines on
    # Metal1 and Metal2 far from the rest, unless a layer is skipped on purpose
    base = [("Activ", -100, -100, -98, -99), ("Activ", -96, -100, -95, -99), ("pSD", -96.5, -100.5, -94.5, -98.5),
            ("Metal1", -100, -90, -99.8, -89), ("Metal2", -100, -80, -99.8, -79)]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in base + boxes:
        if layer in skip:
            continue
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(OUT, name + ".gds")
    layout.write(path)
    return path


def lines(layer, wide, narrow, space, run, wide_first):
    # two vertical lines, wide and narrow, facing over their whole run
    if wide_first:
        return [(layer, 0, 0, wide, run), (layer, wide + space, 0, wide + space + narrow, run)]
    return [(layer, 0, 0, narrow, run), (layer, narrow + space, 0, narrow + space + wide, run)]


def cases():
    found = []

    # the farthest corner of an N+ area 19 um and 21 um from a substrate tie, straight and diagonal,
    # and a long N+ strip whose near end lies inside the reach
    found.append(("tie_19um", [("Activ", 0, 0, 2, 2), ("Activ", 19, 0, 20, 1), ("pSD", 18.5, -0.5, 20.5, 1.5)], PASS))
    found.append(("tie_21um", [("Activ", 0, 0, 2, 2), ("Activ", 21, 0, 22, 1), ("pSD", 20.5, -0.5, 22.5, 1.5)], VIOLATION))
    found.append(("tie_19um_diagonal", [("Activ", 0, 0, 2, 2), ("Activ", 13.43, 13.43, 14.43, 14.43),
                                        ("pSD", 12.93, 12.93, 14.93, 14.93)], PASS))
    found.append(("tie_21um_diagonal", [("Activ", 0, 0, 2, 2), ("Activ", 14.85, 14.85, 15.85, 15.85),
                                        ("pSD", 14.35, 14.35, 16.35, 16.35)], VIOLATION))
    found.append(("tie_strip_far_end", [("Activ", 0, 0, 60, 2), ("Activ", 62, 0, 63, 1), ("pSD", 61.5, -0.5, 63.5, 1.5)], VIOLATION))
    found.append(("nplus_in_well", [("Activ", 0, 0, 10, 2), ("NWell", -1, -1, 11, 3), ("Activ", 40, 0, 41, 1),
                                    ("pSD", 39.5, -0.5, 41.5, 1.5)], PASS))

    # each wide-line spacing just above and just below its limit, in both orders
    rules = [("Metal1", 0.5, 0.2, 0.22, 5), ("Metal2", 0.6, 0.2, 0.24, 5), ("Metal3", 0.6, 0.2, 0.24, 5),
             ("Metal4", 0.6, 0.2, 0.24, 5), ("Metal5", 0.6, 0.2, 0.24, 5), ("Metal1", 10.5, 0.3, 0.6, 12),
             ("Metal3", 10.5, 0.3, 0.6, 12), ("TopMetal2", 5.5, 2.0, 5.0, 55)]
    for layer, wide, narrow, space, run in rules:
        for wide_first in (True, False):
            order = "wide_first" if wide_first else "narrow_first"
            tag = f"{layer}_{space:g}_{order}"
            found.append((tag + "_above", lines(layer, wide, narrow, space + 0.01, run, wide_first), PASS))
            found.append((tag + "_below", lines(layer, wide, narrow, space - 0.01, run, wide_first), VIOLATION))

    # no wide line, or too short a run: only the ordinary spacing applies
    found.append(("Metal1_width_0.3", lines("Metal1", 0.3, 0.3, 0.2, 5, True), PASS))
    found.append(("Metal1_run_0.9", lines("Metal1", 0.5, 0.2, 0.2, 0.9, True), PASS))
    found.append(("Metal2_width_0.39", lines("Metal2", 0.39, 0.2, 0.22, 5, True), PASS))
    return found


def run(path, expected, name):
    result = subprocess.run([sys.executable, CHECKER, path], capture_output=True, text=True)
    if result.returncode == expected:
        print(f"ok     {name}")
        return True
    print(f"FAILED {name}: exit {result.returncode}, expected {expected}")
    print(result.stdout + result.stderr)
    return False


def main():
    os.makedirs(OUT, exist_ok=True)
    results = []
    for name, boxes, expected in cases():
        results.append(run(write(name, boxes), expected, name))

    # a layout without Metal1, and a file that does not exist, can't be judged
    results.append(run(write("no_metal1", [("Activ", 0, 0, 10, 2)], skip=("Metal1",)), UNJUDGED, "no_metal1"))
    results.append(run(os.path.join(OUT, "absent.gds"), UNJUDGED, "absent_file"))

    passed = sum(results)
    print(f"kit_rules: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Latch-up and wide-line spacing check"""

import math
import pathlib
import sys

import klayout.db as db

# SG13G2 drawing layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

LATCHUP_DISTANCE = 20.0

# Wide-line spacing rules: (rule, layer, width above, parallel run above, space), um
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                      (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def read_top_cell(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDSII file (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot be read ({str(error).splitlines()[0]})") from None

    top_cells = layout.top_cells()
    if not top_cells:
        raise InputError(f"{path}: no top cell")
    if len(top_cells) > 1:
        names = ", ".join(cell.name for cell in top_cells)
        raise InputError(f"{path}: {len(top_cells)} top cells ({names}), expected one")
    top = top_cells[0]
    if top.is_empty() or top.bbox().empty():
        raise InputError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def flat_layers(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def disc(radius, dbu, sides=64):
    # Vertices lie on the circle, so the reach falls short by up to 0.12% between them, on the strict side.
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


def latchup_markers(regions, dbu):
    # N+ area and substrate tie as the kit's LU.b rule derives them
    not_pwell = regions["NWell"] + regions["PWell.block"]
    n_active = regions["Activ"] - (regions["pSD"] + regions["nSD.block"]) - not_pwell
    ties = (regions["Activ"] & regions["pSD"]) - not_pwell

    # Grow every tie by the rule distance
    reach = ties.minkowski_sum(disc(LATCHUP_DISTANCE, dbu)).merged()
    return [polygon.bbox() for polygon in (n_active - reach).each()]


def spacing_markers(regions, dbu, layer, width, run, space):
    metal = regions[layer]
    half = round(width / 2 / dbu)

    # Keep the parts wider than the width limit
    # The kit does not apply TM2.bR inside an inductor (IND) region.
    source = metal - regions["IND"] if layer == "TopMetal2" else metal
    wide = source.sized(-half).sized(half)

    # Check the space from any line to a wide part over a longer run
    # Shielding is off because the coincident edges of the lines would hide the gap between two wide lines.
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                   shielded=False)

    # Merge the markers of one gap seen from both sides
    return [polygon.bbox() for polygon in pairs.polygons().merged().each()]


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def check_file(path):
    print(f"reading {path}")
    layout, top = read_top_cell(path)
    dbu = layout.dbu
    regions = flat_layers(layout, top)
    shapes = sum(region.count() for region in regions.values())
    print(f"  top cell {top.name}, {shapes} merged shapes on the checked layers")

    # Measure every rule
    results = [("LU.b", latchup_markers(regions, dbu))]
    for rule, layer, width, run, space in SPACING_RULES:
        results.append((rule, spacing_markers(regions, dbu, layer, width, run, space)))

    # Report each rule
    total = 0
    for rule, markers in results:
        places = " ".join(place(box, dbu) for box in markers)
        noun = "violation" if len(markers) == 1 else "violations"
        print(f"  {rule:<7} {len(markers)} {noun}" + (f" at {places}" if markers else ""))
        total += len(markers)
    return total


def main(paths):
    if not paths:
        print("usage: rule_check.py LAYOUT.gds [...]", file=sys.stderr)
        return 2

    violations = 0
    unreadable = 0
    for path in paths:
        try:
            violations += check_file(path)
        except InputError as error:
            print(f"  ERROR {error}")
            unreadable += 1

    # Summarize
    verdict = "PASS" if violations == 0 and unreadable == 0 else "FAIL"
    print(f"rule check {verdict}: {violations} violations, {unreadable} unreadable of {len(paths)} files")
    if unreadable:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

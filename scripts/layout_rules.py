#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules of SG13G2 on GDS files.

Every violation is printed with its place in um, and the exit status is 1 when there is any.
A file that is missing, unreadable or holds no shapes ends the run with status 2.
"""
import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# name, layer, least space, line wider than, parallel run above (um)
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *((f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

LATCHUP_REACH = 20.0


class Unreadable(Exception):
    pass


def read(path):
    """The merged shapes of every layer in LAYERS, flattened from the file's top cells."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f"{path}: no cell")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        region = db.Region()
        index = layout.find_layer(number, datatype)
        if index is not None:
            for top in tops:
                region.insert(db.Region(top.begin_shapes_rec(index)))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise Unreadable(f"{path}: none of the checked layers holds a shape")
    return layout.dbu, regions


def disc(radius, dbu, sides=128):
    """A polygon inside the circle of this radius, so that a point it covers is surely in reach."""
    r = radius / dbu
    points = [db.Point(math.floor(r * math.cos(2 * math.pi * k / sides)),
                       math.floor(r * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def latchup(dbu, regions):
    """LU.b: every part of N+ Activ outside a well within 20 um of a P+ substrate tie."""
    extent = db.Region(sum((region.bbox() for region in regions.values()), db.Box()))
    pwell = extent - regions["NWell"] - regions["PWell.block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"]) & pwell
    ties = regions["Activ"] & regions["pSD"] & pwell
    reach = ties.minkowski_sum(disc(LATCHUP_REACH, dbu)) if not ties.is_empty() else db.Region()
    found = []
    for part in (nplus - reach).each_merged():
        box = part.bbox()
        found.append(("LU.b", box.center().to_dtype(dbu),
                      f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um of N+ Activ farther than "
                      f"{LATCHUP_REACH:g} um from a substrate tie"))
    return found


def spacing(dbu, regions):
    """Wide-metal spacing: pairs of facing edges closer than the space beside a line wider than
    the width, where the two run side by side over more than the run."""
    found = []
    for rule, layer, space, width, run in SPACING:
        metal = regions[layer]
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                       round(run / dbu) + 1, None)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((str(pair.first), str(pair.second))))
            if key in seen:
                continue
            seen.add(key)
            box = pair.bbox()
            overlap = min(pair.first.length(), pair.second.length()) * dbu
            found.append((rule, box.center().to_dtype(dbu),
                          f"{pair.distance() * dbu:.3f} um beside a {layer} line wider than {width:g} um "
                          f"over {overlap:.3f} um, against {space:g} um"))
    return found


def check(path):
    dbu, regions = read(path)
    return latchup(dbu, regions) + spacing(dbu, regions)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    args = parser.parse_args(argv)
    total = 0
    for path in args.gds:
        try:
            found = check(path)
        except Unreadable as error:
            print(f"error: {error}")
            return 2
        for rule, place, text in found:
            print(f"{path}: {rule} at ({place.x:.3f}, {place.y:.3f}): {text}")
        if not found:
            print(f"{path}: clean")
        total += len(found)
    print(f"{total} violation{'s' if total != 1 else ''}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())

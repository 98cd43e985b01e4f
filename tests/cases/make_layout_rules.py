#!/usr/bin/env python3
"""Writes two small GDS files for the test of scripts/layout_rules.py: violating.gds with exactly
one violation of each rule, and clean.gds, its twin with every space at its limit."""

import pathlib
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

# rule, layer, least space, line wider than, parallel run above, neighbour's width (um)
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0, 0.2),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0, 1.0),
    *((f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0, 0.2) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0, 1.0) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]

# Each case gets a square of its own, far beyond 20 um from every other.
PITCH = 200.0
ORIGINS = {rule: (PITCH * n, 0.0) for n, (rule, *_) in enumerate(SPACING)}
ORIGINS["LU.b"] = (0.0, PITCH)
CASE_SIZE = 150.0


class Writer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rules")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def pair(writer, layer, x, y, width, gap, run, neighbour):
    """A line of this width, and beside it a neighbour that runs along it for run um at gap."""
    length = run + 4.0
    writer.box(layer, x, y, x + length, y + width)
    writer.box(layer, x + 2.0, y + width + gap, x + 2.0 + run, y + width + gap + neighbour)


def spacing_case(writer, rule, layer, space, width, run, neighbour, clean):
    x, y = ORIGINS[rule]
    step = width + 2 * neighbour + 2 * space + 10.0

    # the violation, or its clean twin at exactly the space
    pair(writer, layer, x, y, width + 0.1, space if clean else space - 0.02, run + 1.0, neighbour)

    # a line exactly as wide as the limit, and a run exactly as long, are no wide-line cases
    pair(writer, layer, x, y + step, width, space - 0.02, run + 1.0, neighbour)
    pair(writer, layer, x, y + 2 * step, width + 0.1, space - 0.02, run, neighbour)


def latchup_case(writer, clean):
    x, y = ORIGINS["LU.b"]
    # substrate tie
    writer.box("Activ", x, y, x + 1.0, y + 1.0)
    writer.box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)

    # N+ Activ reaching 20.5 um from the tie, or 19.9 um in the twin
    writer.box("Activ", x + 11.0, y, x + (20.9 if clean else 21.5), y + 1.0)

    # N+ Activ inside an NWell is a well tie, which LU.b leaves alone
    writer.box("NWell", x + 60.0, y, x + 64.0, y + 4.0)
    writer.box("Activ", x + 61.0, y + 1.0, x + 63.0, y + 3.0)


def write(path, clean):
    writer = Writer()
    for rule, *numbers in SPACING:
        spacing_case(writer, rule, *numbers, clean)
    latchup_case(writer, clean)
    writer.layout.write(str(path))


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "violating.gds", clean=False)
    write(folder / "clean.gds", clean=True)


if __name__ == "__main__":
    main(sys.argv[1])

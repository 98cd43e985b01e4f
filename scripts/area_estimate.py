"""Area of the drawn cells and an estimate for the blocks that are not drawn yet.

usage: python3 scripts/area_estimate.py [SEQUENCER_AREA_UM2]

Each undrawn block's estimate is its transistors' gate area (W L) times the ratio of cell area to gate
area of the drawn cells, which covers diffusion, wells, guard rings and wiring, plus its capacitors'
and resistors' own area (W L) times 1.2 for their spacing. The drawn cells' areas are their GDS
bounding boxes, and the ratio is taken after their own passives are counted the same way."""

import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAWN = {"squarer": 1, "vdba": 2}
UNDRAWN = {"dac": 1, "bias": 1, "damp": 2, "agc": 1, "comparator": 2, "ls_down": 2, "ls_up": 9,
           "logic_rail": 1}
TRANSISTORS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
PASSIVES = ("cap_cmim", "rhigh", "rppd", "rsil")
PASSIVE_SPACING = 1.2


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def device_area(path, devices, subckt=None):
    """Sum of W L in um2 over the named kit devices of a netlist (of one subcircuit when named)."""
    total, inside = 0.0, subckt is None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = subckt is None or words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = subckt is None
        elif inside and words[0].lower().startswith("x") and any(d in words for d in devices):
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            total += value(sizes["w"]) * value(sizes["l"])
    return total


def drawn_area(cell):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "layout" / f"{cell}.gds"))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def parts(cell, subckt=None):
    path = ROOT / "circuits" / f"{cell}.sp"
    return device_area(path, TRANSISTORS, subckt), PASSIVE_SPACING * device_area(path, PASSIVES, subckt)


def main():
    drawn = {cell: drawn_area(cell) for cell in DRAWN}
    gates = sum(parts(c)[0] for c in DRAWN)
    ratio = (sum(drawn[c] for c in DRAWN) - sum(parts(c)[1] for c in DRAWN)) / gates
    print("| block | copies | area of one (um2) | source |")
    print("|---|---|---|---|")
    total = 0.0
    for cell, copies in DRAWN.items():
        total += copies * drawn[cell]
        print(f"| {cell} | {copies} | {drawn[cell]:.0f} | drawn |")
    for cell, copies in UNDRAWN.items():
        gate, passive = parts(cell)
        area = ratio * gate + passive
        total += copies * area
        print(f"| {cell} | {copies} | {area:.0f} | estimate |")
    gate, passive = parts("onset_quad", "onset_quad")
    top = ratio * gate + passive
    total += top
    print(f"| top-level filters | 1 | {top:.0f} | estimate |")
    if len(sys.argv) > 1:
        sequencer = float(sys.argv[1])
        total += sequencer
        print(f"| sequencer | 1 | {sequencer:.0f} | routed |")
    print(f"\ncell to gate area ratio of the drawn cells: {ratio:.2f}")
    print(f"total of the blocks: {total:.0f} um2 ({total * 1e-6:.4f} mm2), without the wiring between them")


if __name__ == "__main__":
    main()

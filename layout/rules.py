#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH = 20.0  # LU.b, um

# rule, layer, line wider than (um), parallel run above (um), spacing (um)
WIDE_METAL = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    table = {}
    for entry in ElementTree.parse(Path(root) / LAYER_PROPERTIES).getroot().iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name[: -len(".drawing")]] = (int(layer), int(datatype))
    return table


class Layout:
    def __init__(self, path, cell_name=None):
        self.layout = db.Layout()
        self.layout.read(str(path))
        if cell_name:
            self.top = self.layout.cell(cell_name)
            if self.top is None:
                raise RuntimeError(f"{path} has no cell {cell_name}")
        else:
            tops = list(self.layout.each_top_cell())
            if len(tops) != 1:
                raise RuntimeError(f"{path} has {len(tops)} top cells, so name one with --cell")
            self.top = self.layout.cell(tops[0])
        self.dbu = self.layout.dbu
        self.layers = kit_layers()

    def region(self, name):
        layer, datatype = self.layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def um(self, value):
        return int(round(value / self.dbu))


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


# LATCH-UP
# The reach is a 256-gon inside the 20 um circle, so a point at most 2 nm short of the limit
# may be reported, never one beyond it missed.

def tie_reach(layout):
    well = layout.region("NWell")
    active = layout.region("Activ")
    plus = layout.region("pSD")
    n_active = active - plus - well
    ties = (active & plus) - well
    radius = layout.um(TIE_REACH)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 256)),
                                  round(radius * math.sin(2 * math.pi * k / 256)))
                         for k in range(256)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return [f"LU.b: N+ active {place(piece.bbox(), layout.dbu)} is more than "
            f"{TIE_REACH:g} um from a substrate tie"
            for piece in (n_active - reach).each()]


# WIDE-METAL SPACING

def wide_metal(layout):
    found = []
    for rule, name, width, run, space in WIDE_METAL:
        metal = layout.region(name)
        if metal.is_empty():
            continue
        half = layout.um(width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, layout.um(space), min_projection=layout.um(run) + 1,
                                        shielded=False)
        for pair in pairs.each():
            found.append(f"{rule}: {name} space {pair.distance() * layout.dbu:.3f} um < {space:g} um "
                         f"beside a line wider than {width:g} um, {place(pair.bbox(), layout.dbu)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()

    path = Path(args.gds)
    if not path.is_file():
        print(f"rules: {path} does not exist", file=sys.stderr)
        return 2
    try:
        layout = Layout(path, args.cell)
    except Exception as error:
        print(f"rules: cannot read {path}: {error}", file=sys.stderr)
        return 2

    found = tie_reach(layout) + wide_metal(layout)
    for line in found:
        print(line)
    print(f"rules: {len(found)} violations in {layout.top.name} of {path}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules import kit_layers  # noqa: E402

# Magic writes its rhigh cells without nSD and EXTBlock, so the kit's decks would take them for
# rppd. Both are added over each cell's pSD, as the kit's PCell draws them. Stripes placed side
# by side as one divider also get one implant and salicide block over them all, because the
# gaps between their own would break the implant spacing rules.

HEAD = 0.43  # um of contact head at each end of a stripe, kept clear of the salicide block
IMPLANT = 0.18
SALICIDE = 0.2


def main():
    path = sys.argv[1]
    layers = kit_layers()
    layout = db.Layout()
    layout.read(path)
    index = {name: layout.layer(*layers[name]) for name in ("pSD", "nSD", "EXTBlock", "SalBlock", "GatPoly")}
    grid = int(round(0.005 / layout.dbu))
    um = lambda value: int(round(value / layout.dbu / grid)) * grid  # noqa: E731

    stripes = set()
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        region = db.Region(cell.shapes(index["pSD"]))
        region.merge()
        for name in ("nSD", "EXTBlock"):
            cell.shapes(index[name]).insert(region)
        stripes.add(cell.cell_index())

    top = layout.top_cell()
    bodies = [instance.cell.bbox_per_layer(index["GatPoly"]).transformed(instance.trans)
              for instance in top.each_inst() if instance.cell_index in stripes]
    # The merged outline only groups the stripes: its corners come back off the grid after
    # sizing, so each block's box is taken from the stripes themselves.
    blocks = db.Region(bodies).sized(um(0.5), 0).merged()
    for block in blocks.each():
        box = db.Box()
        for body in bodies:
            if block.bbox().overlaps(body):
                box += body
        implant = box.enlarged(um(IMPLANT), um(IMPLANT))
        for name in ("pSD", "nSD", "EXTBlock"):
            top.shapes(index[name]).insert(implant)
        top.shapes(index["SalBlock"]).insert(db.Box(box.left - um(SALICIDE), box.bottom + um(HEAD),
                                                    box.right + um(SALICIDE), box.top - um(HEAD)))
    layout.write(path)
    print(f"rhigh_layers: {len(stripes)} rhigh cells and {blocks.count()} blocks in {path}")


if __name__ == "__main__":
    main()

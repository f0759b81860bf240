#!/usr/bin/env python3
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600  # px; the height follows the layout's aspect ratio
HIDDEN = {(189, 4), (52, 0), (28, 0), (111, 0), (7, 0), (14, 0)}  # markers and implants


def tag_png(path, text):
    """Insert a tEXt chunk after IHDR that names the script that drew the picture."""
    data = Path(path).read_bytes()
    body = b"Software\x00" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 4 + 4 + 13 + 4
    Path(path).write_bytes(data[:end] + chunk + data[end:])


def main():
    gds, png = sys.argv[1], sys.argv[2]
    tech = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(tech / "tech" / "sg13g2.lyp"))
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(WIDTH * (box.height() + 4.0) / (box.width() + 4.0)) + 1
    view.save_image(png, WIDTH, height)
    tag_png(png, "layout/picture.py from build/core.gds")
    print(f"picture: {png}, {WIDTH} x {height} px of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py    generates the PNG view of a drawn cell
# ---------------------------------------------------------------------------

"""Draw a GDS cell to a PNG with the kit's layer colours, for the documents.

Usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds CELL OUT.png [WIDTH]

The MIM contact array (Vmim) and the boundary are hidden, because at the
scale of a whole block they only grey the picture.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(129, 0), (189, 4), (189, 0)}
MAX_BYTES = 150_000


def layer_properties() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("layout_png.py: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"layout_png.py: no layer properties at {path}")
    return path


def draw(gds: Path, cell: str, png: Path, width: int) -> None:
    if not gds.is_file():
        raise SystemExit(f"layout_png.py: no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise SystemExit(f"layout_png.py: {gds} has no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise SystemExit(f"layout_png.py: cell {cell} is empty")

    # TopMetal1's pale fill only shows on a dark background
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(layer_properties()))
    view.active_cellview().cell_name = cell
    used = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())}
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in HIDDEN
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, db.DBox(), False)
    size = png.stat().st_size
    if size > MAX_BYTES:
        png.unlink()
        raise SystemExit(f"layout_png.py: the picture takes {size} bytes, over {MAX_BYTES}; give a smaller width")
    print(f"{png}: {width} x {height} px, {size} bytes")


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4):
        print("usage: layout_png.py LAYOUT.gds CELL OUT.png [WIDTH]", file=sys.stderr)
        return 2
    width = argv[3] if len(argv) == 4 else "800"
    if not width.isdigit() or not 100 <= int(width) <= 4000:
        print(f"layout_png.py: width '{width}' is no whole number of pixels from 100 to 4000", file=sys.stderr)
        return 2
    draw(Path(argv[0]), argv[1], Path(argv[2]), int(width))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

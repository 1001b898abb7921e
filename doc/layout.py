"""Draws doc/column_layout.png, doc/array_layout.png and doc/bitcell_layout.png from build/layout/
(run `make layout` first)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawn layers shown, bottom to top; implants, markers and labels are left out so the devices read clearly
WIRING = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}
DEVICES = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20)}

# (GDS, cell, PNG, width and height in pixels, layers)
PICTURES = [
    ("column.gds", "column", "column_layout.png", 240, 1280, WIRING),
    ("array.gds", "array", "array_layout.png", 1000, 560, WIRING),
    ("column.gds", "rw_bitcell", "bitcell_layout.png", 880, 240, DEVICES),
]


def draw(gds, cell, png, width, height, shown):
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


def main():
    for name, cell, png, width, height, shown in PICTURES:
        if not (BUILD / name).exists():
            print(f"{BUILD / name} is missing: run make layout", file=sys.stderr)
            return 1
        draw(BUILD / name, cell, ROOT / "doc" / png, width, height, shown)
    return 0


if __name__ == "__main__":
    sys.exit(main())

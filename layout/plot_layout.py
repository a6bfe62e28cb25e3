# Draws build/layout/NAME.gds into doc/NAME_layout.png for each block named, each sixth-order section
# and the assembled top, and the blocks side by side at one scale into doc/blocks_layout.png, run from
# the project root after make layout
import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = os.environ.get("BLOCKS", "bias biquad1 biquad2 buffer").split()
SECTIONS = ["biquad6a", "biquad6b", "biquad6c"]
TOP = "hydrofilter"

# drawn layers, lowest first, with a fill colour each
SHOWN = [
    ((64, 18), 0x9b59b6), ((64, 20), 0xd5c4f0), ((65, 20), 0x2ecc71), ((65, 44), 0x1e8449),
    ((66, 20), 0xe74c3c), ((86, 20), 0xf5b041), ((67, 20), 0x85c1e9), ((68, 20), 0x2e86c1),
    ((69, 20), 0xe59866), ((70, 20), 0x48c9b0), ((89, 44), 0x7d3c98), ((71, 20), 0xf4d03f),
    ((72, 20), 0x566573),
]


def draw(name):
    gds, png = f"build/layout/{name}.gds", f"doc/{name}_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    # 900 pixels across, the height from the cell's own aspect
    bounds = view.cellview(index).cell.dbbox()
    view.save_image(png, 900, max(200, round(900 * bounds.height() / bounds.width())))
    return 0


def side_by_side():
    """Places every block's top cell in one row, 20 um apart, in build/layout/blocks.gds."""
    row = db.Layout()
    row.dbu = 0.001
    top = row.create_cell("blocks")
    x = 0
    for name in BLOCKS:
        block = db.Layout()
        block.read(f"build/layout/{name}.gds")
        cell = row.create_cell(name)
        cell.copy_tree(block.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 20000
    row.write("build/layout/blocks.gds")


def main():
    missing = [name for name in BLOCKS + SECTIONS + [TOP] if not os.path.isfile(f"build/layout/{name}.gds")]
    if missing:
        print(f"error: no GDS for {' '.join(missing)}; run make layout first", file=sys.stderr)
        return 1
    for name in BLOCKS + SECTIONS:
        draw(name)
    side_by_side()
    draw("blocks")
    draw(TOP)
    return 0


if __name__ == "__main__":
    sys.exit(main())

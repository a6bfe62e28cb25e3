# Draws build/layout/biquad2.gds into doc/biquad2_layout.png, run from the project root after make layout
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/biquad2.gds"
PNG = "doc/biquad2_layout.png"

# drawn layers, lowest first, with a fill colour each
SHOWN = [
    ((64, 18), 0x9b59b6), ((64, 20), 0xd5c4f0), ((65, 20), 0x2ecc71), ((65, 44), 0x1e8449),
    ((66, 20), 0xe74c3c), ((86, 20), 0xf5b041), ((67, 20), 0x85c1e9), ((68, 20), 0x2e86c1),
    ((69, 20), 0xe59866), ((70, 20), 0x48c9b0), ((89, 44), 0x7d3c98), ((71, 20), 0xf4d03f),
    ((72, 20), 0x566573),
]


def main():
    if not os.path.isfile(GDS):
        print(f"error: {GDS} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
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
    view.save_image(PNG, 900, 1040)
    return 0


if __name__ == "__main__":
    sys.exit(main())

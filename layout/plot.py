"""Generates doc/slato_core_layout.png, a picture of the drawn core, from its GDS."""

import sys

import klayout.lay as lay

# Layers shown, bottom to top, with their fill colours
LAYERS = [
    ((64, 20), "nwell", 0xc8e6c9),
    ((65, 20), "diff", 0x66bb6a),
    ((65, 44), "tap", 0x2e7d32),
    ((66, 20), "poly", 0xe53935),
    ((67, 20), "li1", 0x8d6e63),
    ((68, 20), "met1", 0x1e88e5),
    ((69, 20), "met2", 0xab47bc),
    ((70, 20), "met3", 0x26c6da),
    ((89, 44), "capm", 0xffb300),
    ((71, 20), "met4", 0x9e9d24),
]


def main(gds_path, png_path, width=600):
    print(f"plot: reading {gds_path}")
    view = lay.LayoutView()
    view.load_layout(gds_path, False)
    view.clear_layers()

    # Add the layers with fixed colours
    for (layer, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    # Show the whole hierarchy, sized to the top cell
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = max(1, round(width * bbox.height() / bbox.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png_path, width, height)
    print(f"plot: wrote {png_path} ({width} x {height} pixels)")


if __name__ == "__main__":
    main(*sys.argv[1:3])

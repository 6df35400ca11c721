"""Layout plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers: GDS layer, datatype, colour
LAYERS = [
    (64, 20, 0x80c0ff, "nwell"),
    (65, 20, 0x40c040, "diff"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0xa060c0, "li1"),
    (68, 20, 0x3050e0, "met1"),
    (69, 20, 0xe080e0, "met2"),
    (70, 20, 0x40d0d0, "met3"),
    (71, 20, 0xe0c040, "met4"),
    (89, 44, 0x606060, "capm"),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gain_cell.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "build/layout/gain_cell.png"
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    # Show only the drawn layers, half transparent so that stacks stay readable
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot: wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()

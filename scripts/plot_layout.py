# Layout plot
# Drawn by `make layout-png`, which runs this file with $PYTHON_EXE (the Python that has the klayout module).
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom up, with their colours
SHOWN = [
    ((31, 0), 0xd0e8d0, "nwell"),
    ((1, 0), 0x40a040, "activ"),
    ((5, 0), 0xc03030, "poly"),
    ((128, 0), 0xe08080, "polyres"),
    ((8, 0), 0x3060c0, "metal1"),
    ((10, 0), 0xc0a000, "metal2"),
    ((30, 0), 0xa040c0, "metal3"),
    ((67, 0), 0x808080, "metal5"),
    ((36, 0), 0x606060, "mim"),
    ((126, 0), 0xe0a060, "topmetal1"),
]


def main(gds, png):
    # Load the drawing and show only the chosen layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    # Write a small image
    print(f"plot_layout: drawing {gds} into {png}")
    view.save_image(png, 900, 480)


if __name__ == "__main__":
    main(*sys.argv[1:3])

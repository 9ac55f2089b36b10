# Layout plot
# Drawn by `make layout-png`, which runs this file with $PYTHON_EXE (the Python that has the klayout module).
import math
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
    ((50, 0), 0x40b0b0, "metal4"),
    ((67, 0), 0x808080, "metal5"),
    ((36, 0), 0x606060, "mim"),
    ((126, 0), 0xe0a060, "topmetal1"),
]
CUTS = [(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]
SCALE = (250, 0)
SIZE = 1600


def layer_node(index, number, datatype, colour, name, dither=1, frame=None):
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour if frame is None else frame
    props.dither_pattern = dither
    props.transparent = True
    return props


def scale_bar(layout, cell):
    """A bar of a round length under the drawing, with its length written beside it."""
    box = cell.dbbox()
    length = 10 ** math.floor(math.log10(box.width() / 5))
    if box.width() / length > 12:
        length *= 5
    elif box.width() / length > 6:
        length *= 2
    layer = layout.layer(*SCALE)
    y = box.bottom - 0.04 * box.height()
    height = 0.01 * box.height()
    cell.shapes(layer).insert(db.DBox(box.left, y - height, box.left + length, y))
    text = db.DText(f"{length:g} um", db.DTrans(db.DVector(box.left + length * 1.1, y - height)))
    text.size = 0.03 * box.height()
    cell.shapes(layer).insert(text)


def main(gds, png):
    # Load the drawing and add the scale
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-font", "1")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    scale_bar(layout, top)
    view.max_hier()

    # Show only the chosen layers, cuts dark and labels on top
    view.clear_layers()
    for (number, datatype), colour, name in SHOWN:
        view.insert_layer(view.end_layers(), layer_node(index, number, datatype, colour, name))
    for number, datatype in CUTS:
        view.insert_layer(view.end_layers(), layer_node(index, number, datatype, 0x202020, f"cut {number}", dither=0))
    for number, datatype in LABELS + [SCALE]:
        view.insert_layer(view.end_layers(), layer_node(index, number, datatype, 0x000000, f"text {number}", dither=0))
    view.zoom_fit()

    # Write the image at the drawing's aspect, its longer side SIZE pixels
    box = top.dbbox()
    scale = SIZE / max(box.width(), box.height())
    width, height = max(300, int(scale * box.width())), max(300, int(scale * box.height()))
    print(f"plot_layout: drawing {gds} into {png}, {width} x {height} pixels")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, KLayout dither pattern (0 solid, 1 hollow)
LAYERS = [
    (64, 20, 0x9ccc7c, 1),   # nwell
    (65, 20, 0x5ac85a, 0),   # diffusion
    (65, 44, 0x2e8b2e, 0),   # tap
    (66, 20, 0xe8413c, 0),   # poly
    (86, 20, 0x808080, 1),   # poly resistor implant
    (67, 20, 0xa070d0, 1),   # local interconnect
    (68, 20, 0x2f6fe0, 9),   # metal1
    (69, 20, 0xd040b0, 5),   # metal2
    (70, 20, 0xf09a10, 0),   # metal3
]
LONG_SIDE = 900


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    top = view.cellview(index).layout().top_cell()
    if top is None:
        sys.exit(f"{gds}: no single top cell")

    # Only the layers listed, in this order
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    width = max(1, round(box.width()*scale))
    height = max(1, round(box.height()*scale))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)

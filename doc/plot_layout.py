# Draws doc/CELL.png, a generated file, from the GDS that `make layout` writes:
#   $PYTHON_EXE doc/plot_layout.py build/layout/int_bank.gds doc/int_bank.png
# Magic's pnm plot has no layer colours without a display, so KLayout draws it.
import sys

import klayout.lay as lay

# sky130 drawing layers shown, with their colours
LAYERS = [
    ((64, 20), 0x9c9c9c, "nwell"),
    ((65, 20), 0x2ea043, "diff"),
    ((66, 20), 0xd1242f, "poly"),
    ((67, 20), 0xa371f7, "li1"),
    ((68, 20), 0x1f6feb, "met1"),
    ((69, 20), 0xd4a72c, "met2"),
    ((70, 20), 0x3fb950, "met3"),
    ((75, 20), 0xf0883e, "capm"),
    ((71, 20), 0x8957e5, "met4"),
    ((72, 20), 0xdb61a2, "met5"),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

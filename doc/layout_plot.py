# ----------------------------------------------------------------------------
# layout_plot.py : generates doc/layout.png from the divq layout
# ----------------------------------------------------------------------------
# Run with the Python that has the klayout module ($PYTHON_EXE), after
# make layout: $PYTHON_EXE doc/layout_plot.py build/layout/divq.gds doc/layout.png
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1400

# ---------------------------------------------------------------- layers
# GDS layer, datatype, fill colour, dither pattern index
LAYERS = [
    ((64, 20), 0xd8d0f0, 0,  "nwell"),
    ((65, 20), 0x40a040, 0,  "diff"),
    ((65, 44), 0x40a040, 0,  "tap"),
    ((66, 20), 0xd03030, 0,  "poly"),
    ((67, 20), 0x8a6f3a, 5,  "li1"),
    ((68, 20), 0x3050d0, 5,  "met1"),
    ((69, 20), 0xc040c0, 9,  "met2"),
    ((70, 20), 0x20a0a0, 13, "met3"),
    ((71, 20), 0xe09020, 11, "met4"),
    ((68, 5),  0x000000, 1,  "met1 labels"),
    ((70, 5),  0x000000, 1,  "met3 labels"),
    ((71, 5),  0x000000, 1,  "met4 labels"),
]


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-font", "1")
    view.load_layout(source, False)
    view.clear_layers()
    for (layer, datatype), color, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height_px = int(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(target, WIDTH_PX, height_px, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

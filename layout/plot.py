"""Draw a GDS as a small PNG of its metal, MIM and device layers."""

import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 GDS layers shown, with their colours
LAYERS = {
    (1, 0): ("Activ", 0x00C000),
    (5, 0): ("GatPoly", 0xD00000),
    (31, 0): ("NWell", 0xB0B0B0),
    (8, 0): ("Metal1", 0x3050FF),
    (10, 0): ("Metal2", 0xC040C0),
    (30, 0): ("Metal3", 0x20B0B0),
    (50, 0): ("Metal4", 0xE0A000),
    (36, 0): ("MIM", 0x606060),
}


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    layout = view.cellview(0).layout()
    for (layer, datatype), (name, colour) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(0).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, width, max(height, 200))


if __name__ == "__main__":
    main(*sys.argv[1:3])

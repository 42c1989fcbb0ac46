# Generates doc/ota_core.png from build/layout/ota_core.gds.
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, colour
    (31, 0, "#c8c8ff"),  # NWell
    (1, 0, "#30a030"),  # Activ
    (5, 0, "#d02020"),  # GatPoly
    (8, 0, "#2040d0"),  # Metal1
    (10, 0, "#a040c0"),  # Metal2
    (30, 0, "#20a0a0"),  # Metal3
    (50, 0, "#d0a000"),  # Metal4
    (67, 0, "#808080"),  # Metal5
    (36, 0, "#ff8040"),  # MIM
    (126, 0, "#604020"),  # TopMetal1
]


def main(gds="build/layout/ota_core.gds", png="doc/ota_core.png", width="400"):
    width = int(width)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])

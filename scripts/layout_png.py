"""Draw the sense core's GDS as a PNG, one colour per layer group."""
import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, colour, fill pattern, label
LAYERS = [
    ((64, 18), 0x606060, 1, "deep n-well"),
    ((64, 20), 0xc8a000, 1, "n-well"),
    ((65, 20), 0x00a000, 0, "diffusion"),
    ((66, 20), 0xd01010, 0, "poly"),
    ((67, 20), 0x8080ff, 1, "local interconnect"),
    ((68, 20), 0x2040ff, 1, "metal1"),
    ((69, 20), 0xff40ff, 1, "metal2"),
    ((70, 20), 0x00c0c0, 1, "metal3"),
    ((71, 20), 0xa05000, 1, "metal4"),
    ((89, 44), 0xffffff, 1, "mim"),
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)

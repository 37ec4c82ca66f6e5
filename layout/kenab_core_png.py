import sys

import klayout.lay as lay

# layers shown, drawn bottom first: (layer, datatype, colour)
SHOWN = [
    (31, 0, 0x80A0A0),   # NWell
    (1, 0, 0x20A020),    # Activ
    (5, 0, 0xD03030),    # GatPoly
    (8, 0, 0x3060D0),    # Metal1
    (10, 0, 0xC0A000),   # Metal2
    (30, 0, 0x30B0B0),   # Metal3
    (50, 0, 0xB040B0),   # Metal4
    (67, 0, 0x806040),   # Metal5
    (36, 0, 0x606060),   # MIM
    (126, 0, 0xE08020),  # TopMetal1
]


def main(gds_path, png_path, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds_path, True)
    view.max_hier()
    for layer, datatype, colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

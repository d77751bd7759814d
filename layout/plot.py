"""Picture of a drawn cell, from its GDS, for the datasheet."""

import sys

import klayout.lay as lay

# layers shown, back to front, with their colours
SHOWN = [
    ("64/20", 0x9ab0d0),   # nwell
    ("65/20", 0x40a040),   # diffusion
    ("65/44", 0x80c080),   # tap
    ("66/20", 0xd03030),   # poly
    ("67/20", 0xa060c0),   # li
    ("68/20", 0x3060e0),   # met1
    ("69/20", 0xe0a020),   # met2
    ("70/20", 0x20b0b0),   # met3
    ("89/44", 0x806040),   # capm
    ("71/20", 0xc04080),   # met4
]


def plot(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for source, colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if source in ("65/20", "66/20") else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, max(height, 100))


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])

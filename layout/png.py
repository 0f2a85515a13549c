import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# LAYERS
# drawn from the bottom up, so each metal stays readable over the one below
LAYERS = [
    ("diffusion", "65/20", 0x2e9e3e, 5),
    ("tap", "65/44", 0x8a6a2a, 5),
    ("poly", "66/20", 0xd02020, 9),
    ("li", "67/20", 0x9a5ad8, 1),
    ("metal1", "68/20", 0x2060e0, 2),
    ("metal2", "69/20", 0xe08a00, 7),
    ("metal3", "70/20", 0x009a9a, 11),
    ("metal4", "71/20", 0xc03090, 4),
    ("mim", "89/44", 0x404040, 12),
    ("metal5", "72/20", 0x6a8a20, 4),
]
LABELS = ["67/5", "68/5", "69/5", "70/5", "71/5", "72/5"]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    bbox = top.dbbox()
    height = int(round(WIDTH * bbox.height() / bbox.width()))
    height = max(200, min(height, 1600))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "%g" % (bbox.width() / 60))
    view.load_layout(gds, False)
    view.clear_layers()
    for name, source, color, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = source + "@1"
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    for source in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = source + "@1"
        node.frame_color = 0x000000
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(bbox.enlarged(bbox.width() * 0.02, bbox.height() * 0.02))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

# Mysbend layout picture

import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mysbend.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "build/layout/layout.png"
WIDTH = 800

# Layers drawn, bottom first: name, layer, colour, KLayout stipple (0 solid, 1 hollow)
STYLE = [
    ("nwell", "64/20", 0xb9cde8, 0),
    ("diff", "65/20", 0x4caf50, 0),
    ("tap", "65/44", 0x2e7d32, 0),
    ("poly", "66/20", 0xe53935, 0),
    ("li1", "67/20", 0x9c27b0, 5),
    ("met1", "68/20", 0x1e5bd6, 4),
    ("met2", "69/20", 0xf39c12, 0),
    ("met3", "70/20", 0x00a0a0, 0),
    ("met4", "71/20", 0x6d4c41, 9),
]

view = lay.LayoutView()
view.load_layout(GDS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for name, source, colour, stipple in STYLE:
    layer = lay.LayerProperties()
    layer.source = source
    layer.name = name
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = stipple
    view.insert_layer(view.end_layers(), layer)
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = round(WIDTH * box.height() / box.width())
print(f"rendering {GDS} to {PNG}, {WIDTH} x {height} px")
view.save_image(PNG, WIDTH, height)

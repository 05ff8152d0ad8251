# KOKSA core layout plot

import os

import pya

SOURCE = "build/layout/koksa_core.gds"
OUTPUT = "doc/koksa_core_layout.png"
WIDTH = 1400

# layer, colour, fill pattern
STYLES = [
    ((31, 0), 0x9fc5e8, 1),
    ((1, 0), 0x38a844, 0),
    ((5, 0), 0xd62728, 0),
    ((128, 0), 0xff7f0e, 0),
    ((8, 0), 0x3b5bdb, 5),
    ((10, 0), 0xe8a317, 9),
    ((30, 0), 0x9c27b0, 9),
    ((67, 0), 0x795548, 5),
    ((36, 0), 0x444444, 3),
    ((126, 0), 0xf06292, 9),
]

print(f"reading {SOURCE}")
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.max_hier()
layout = view.cellview(0).layout()
top = layout.top_cell()
view.clear_layers()

# show only the main layers, so the plot stays readable
for (number, datatype), colour, pattern in STYLES:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = False
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

bounds = top.dbbox()
height = int(WIDTH * bounds.height() / bounds.width())
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
view.save_image_with_options(OUTPUT, WIDTH, height, 1, 1, 0, pya.DBox(), False)
print(f"wrote {OUTPUT}, {os.path.getsize(OUTPUT) // 1024} kB")
print(f"koksa_core: {bounds.width():.1f} um wide, {bounds.height():.1f} um high, "
      f"{bounds.width() * bounds.height() / 1e6:.4f} mm2")

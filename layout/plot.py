# Picture of the drawn core for the notes; run with klayout -zz -r layout/plot.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/thrim_core.gds")
PNG = os.path.join(ROOT, "doc/thrim_core_layout.png")

# Layers shown, bottom to top, with their colours
SHOWN = [
    ((31, 0), 0xd0d0a0, "NWell"),
    ((1, 0), 0x40a040, "Activ"),
    ((5, 0), 0xd04040, "GatPoly"),
    ((8, 0), 0x4060d0, "Metal1"),
    ((10, 0), 0xc0a000, "Metal2"),
    ((30, 0), 0x30b0b0, "Metal3"),
    ((50, 0), 0xa040c0, "Metal4"),
    ((67, 0), 0x808080, "Metal5"),
    ((126, 0), 0xe08030, "TopMetal1"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.max_hier()
view.clear_layers()
for (number, datatype), colour, name in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (number, datatype)
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if number in (67, 126) else 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(PNG, 900, 900)
print("wrote", PNG, os.path.getsize(PNG), "bytes")

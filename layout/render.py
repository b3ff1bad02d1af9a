# Column core picture
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "layout", "column.gds")
PICTURE = os.path.join(ROOT, "doc", "column_layout.png")

# Layers shown, bottom up, with their colours
SHOWN = [((31, 0), 0xc8e6c9), ((44, 0), 0xfff3e0), ((1, 0), 0x2e7d32), ((5, 0), 0xd32f2f),
         ((8, 0), 0x1565c0), ((10, 0), 0x8e24aa), ((30, 0), 0x00897b), ((50, 0), 0xf9a825),
         ((67, 0), 0x6d4c41), ((36, 0), 0x424242), ((126, 0), 0xef6c00)]

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.clear_layers()
for (layer, datatype), colour in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (31, 44, 67, 126, 36) else 0
    props.transparent = layer in (67, 126, 36)
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 360, 2900)
print("picture: %s" % PICTURE)

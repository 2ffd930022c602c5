# Layout picture from a GDS file
import os
import sys

import pya

gds = os.environ.get("GDS", "build/layout/comparator.gds")
png = os.environ.get("PNG", "doc/comparator_layout.png")
width = int(os.environ.get("WIDTH", "1600"))
window = os.environ.get("WINDOW", "")

# layer number, datatype, colour and name of what is shown
layers = [
    (31, 0, 0x80ff80, "NWell"),
    (1, 0, 0x00cc00, "Activ"),
    (5, 0, 0xff0000, "GatPoly"),
    (6, 0, 0x202020, "Cont"),
    (8, 0, 0x0050ff, "Metal1"),
    (10, 0, 0xc000c0, "Metal2"),
    (30, 0, 0xff8000, "Metal3"),
    (50, 0, 0x008080, "Metal4"),
    (67, 0, 0x806000, "Metal5"),
]

print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for number, datatype, colour, name in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if number in (31, 1) else 5
    view.insert_layer(view.end_layers(), props)
if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width()) + 1 if not window else width
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height}), cell {bbox.width():.1f} x {bbox.height():.1f} um")

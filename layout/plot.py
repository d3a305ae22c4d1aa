import os
import sys

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCE = os.path.join(ROOT, "build", "gds", "vmix_core.gds")
TARGET = os.path.join(ROOT, "doc", "vmix_core_layout.png")
COMPARATOR = os.path.join(ROOT, "doc", "comparator_layout.png")

if not os.path.isfile(SOURCE):
    sys.exit(f"error: {os.path.relpath(SOURCE)} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(SOURCE, False)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(TARGET, 1200, 700)
print(f"wrote {os.path.relpath(TARGET, ROOT)} ({os.path.getsize(TARGET) // 1024} kB)")


# COMPARATOR ALONE
# Its axis carries the clk label, and it is the rightmost block, so it spans the core's right edge
# and that edge's mirror image about the axis.
layout = view.cellview(0).layout()
top = layout.top_cell()
axis = None
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text_string == "clk":
            axis = shape.dtext.x
if axis is None:
    sys.exit("error: no clk label in the core, so the comparator's axis is unknown")
right = top.dbbox().right
left = 2 * axis - right
bottom, upper = None, None
for index in layout.layer_indexes():
    region = pya.DBox(left, top.dbbox().bottom, right, top.dbbox().top).to_itype(layout.dbu)
    shapes = pya.RecursiveShapeIterator(layout, top, index, region)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans()).to_dtype(layout.dbu)
        if box.left >= left - 0.5:
            bottom = box.bottom if bottom is None else min(bottom, box.bottom)
            upper = box.top if upper is None else max(upper, box.top)
        shapes.next()
margin = 1.0
view.zoom_box(pya.DBox(left - margin, bottom - margin, right + margin, upper + margin))
width = 1600
height = int(width * (upper - bottom + 2 * margin) / (right - left + 2 * margin))
view.save_image(COMPARATOR, width, height)
print(f"wrote {os.path.relpath(COMPARATOR, ROOT)} ({os.path.getsize(COMPARATOR) // 1024} kB)")

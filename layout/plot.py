import os
import sys

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCE = os.path.join(ROOT, "build", "gds", "vmix_core.gds")
TARGET = os.path.join(ROOT, "doc", "vmix_core_layout.png")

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

# Layout picture

import os
import sys

import pya


def fail(message):
    print(f"png: {message}", file=sys.stderr)
    sys.exit(1)


for name in ("gds", "lyp", "out"):
    if not globals().get(name):
        fail(f"-rd {name}=... is missing")
for path in (gds, lyp):
    if not os.path.isfile(path):
        fail(f"missing {path}")

# Draw with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the aspect of the layout, with the longer side 1600 pixels
box = view.active_cellview().cell.bbox()
longer = 1600
if box.width() >= box.height():
    width, height = longer, max(1, round(longer * box.height() / box.width()))
else:
    width, height = max(1, round(longer * box.width() / box.height())), longer
view.save_image(out, width, height)
print(f"png: wrote {out}, {width} x {height} pixels")

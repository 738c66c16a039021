# Layout plot
# Run by KLayout in batch: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png

import os
import sys

import pya

WIDTH = 1000
HEIGHT_MAX = 2000


def fail(message):
    print(f"plot: {message}", file=sys.stderr)
    sys.exit(1)


# read the arguments
layout_file = globals().get("gds")
image_file = globals().get("png")
if not layout_file or not image_file:
    fail("give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(layout_file):
    fail(f"no layout {layout_file}")
pdk_root = os.environ.get("PDK_ROOT")
if not pdk_root:
    fail("PDK_ROOT is not set")
properties = os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(properties):
    fail(f"no layer properties {properties}")

# load the layout with the kit's colours
# Layers that the kit's file does not list are added with default colours, and every layer is
# made visible, because the file hides a few marker layers.
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(layout_file, True)
if view.cellview(index).cell is None:
    fail(f"{layout_file} has no top cell")
view.load_layer_props(properties, True)
for layer in view.each_layer():
    layer.visible = True
view.max_hier()
view.zoom_fit()

# size the image to the layout's shape
box = view.cellview(index).cell.dbbox()
if box.empty() or box.width() <= 0:
    fail(f"{layout_file} is empty")
height = max(1, min(HEIGHT_MAX, round(WIDTH * box.height() / box.width())))
print(f"plot: {layout_file}, {box.width():.1f} by {box.height():.1f} um, to {image_file} at {WIDTH} by {height}")

# write the image
view.save_image(image_file, WIDTH, height)
if not os.path.isfile(image_file) or os.path.getsize(image_file) == 0:
    fail(f"no image written to {image_file}")

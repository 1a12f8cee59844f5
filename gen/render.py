import os
import sys

import pya

WIDTH = 600
MARGIN = 0.05


def fail(message):
    sys.stderr.write("render: %s\n" % message)
    sys.exit(1)


# ARGUMENTS
try:
    source = gds
    target = png
except NameError:
    fail("usage: klayout -zz -r gen/render.py -rd gds=PATH -rd png=PATH")

# A failed run must not leave an older picture behind
if os.path.exists(target):
    os.remove(target)

if "PDK_ROOT" not in os.environ:
    fail("PDK_ROOT is not set")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(properties):
    fail("no layer properties at %s" % properties)
if not os.path.isfile(source):
    fail("no GDS at %s" % source)

# LAYOUT
layout = pya.Layout()
try:
    layout.read(source)
except Exception as error:
    fail("%s: %s" % (source, error))
tops = layout.top_cells()
if len(tops) != 1:
    fail("%s: %d top cells, expected one" % (source, len(tops)))
top = tops[0]
box = top.dbbox()
if top.is_empty() or box.empty() or box.width() <= 0 or box.height() <= 0:
    fail("%s: top cell %s is empty" % (source, top.name))

# VIEW
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("cell-box-visible", "false")
view.load_layout(source, False)
view.load_layer_props(properties)
view.select_cell(top.cell_index(), 0)
view.max_hier()

# The picture keeps the cell's aspect, with a small white border
height = int(round(WIDTH * box.height() / box.width()))
border = MARGIN * max(box.width(), box.height())
frame = box.enlarged(border, border * box.height() / box.width())
view.save_image_with_options(target, WIDTH, height, 0, 0, 0, frame, False)
if not os.path.isfile(target) or os.path.getsize(target) == 0:
    fail("no picture written to %s" % target)

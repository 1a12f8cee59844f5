import sys

import pya


def fail(message):
    sys.stderr.write("abut_column: %s\n" % message)
    sys.exit(1)


# ARGUMENTS
try:
    column_gds, leaf_gds, target = column, leaf, out
    rows = int(bits)
    pitch = float(bit_pitch)
except NameError:
    fail("usage: klayout -zz -r tests/abut_column.py -rd column=GDS -rd leaf=GDS -rd bits=N -rd bit_pitch=UM -rd out=GDS")

layout = pya.Layout()
layout.read(column_gds)
layout.read(leaf_gds)
names = [cell.name for cell in layout.top_cells()]
if len(names) != 2:
    fail("expected two top cells, found %s" % names)
column_name = [name for name in names if name.startswith("sw_")]
leaf_name = [name for name in names if not name.startswith("sw_")]
if len(column_name) != 1 or len(leaf_name) != 1:
    fail("expected one switch column and one leaf cell, found %s" % names)
column_cell = layout.cell(column_name[0])
leaf_cell = layout.cell(leaf_name[0])

# PLACEMENT
# The column at the origin, and one leaf cell a row beside its right edge,
# rows alternating N and FS as the tiler places them
top = layout.create_cell("abut")
dbu = layout.dbu
width = column_cell.bbox().width()
top.insert(pya.CellInstArray(column_cell.cell_index(), pya.Trans(0, 0)))
for row in range(rows):
    if row % 2 == 0:
        trans = pya.Trans(pya.Trans.R0, width, int(round(row * pitch / dbu)))
    else:
        trans = pya.Trans(pya.Trans.M0, width, int(round((row + 1) * pitch / dbu)))
    top.insert(pya.CellInstArray(leaf_cell.cell_index(), trans))
layout.write(target)

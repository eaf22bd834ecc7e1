# Resistor implant layers
"""Add EXTBlock (111/0) and nSD (7/0) over every rhigh in a GDS file that Magic wrote.

Magic leaves both layers out of its GDS. Each resistor, its body (PolyRes) and
its contact heads, gets them 0.18 um wider on every side, where Magic draws its pSD.
"""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
print(f"rhigh_marks: reading {path}, top cell {top.name}")

# find the resistor bodies and their heads
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
marks = (bodies + poly.interacting(bodies)).merged().sized(180)

# draw both layers in the top cell
for number, datatype in ((111, 0), (7, 0)):
    top.shapes(layout.layer(number, datatype)).insert(marks)
layout.write(path)
print(f"rhigh_marks: {marks.count()} resistor areas marked")

# Layout of the resistor site tests

import sys

import klayout.db as db

# Read the output path and the variant
if len(sys.argv) != 3 or sys.argv[2] not in ("apart", "touching", "empty"):
    print("usage: make_layout.py OUT apart|touching|empty", file=sys.stderr)
    sys.exit(2)
path, variant = sys.argv[1:]

layout = db.Layout()
layout.dbu = 0.001
metal = layout.layer(68, 20)
top = layout.create_cell("ldo")

# Draw cell_a from 0 to 10 um and cell_b from 20 um, or from 10 um where it touches cell_a
if variant != "empty":
    start = 10 if variant == "touching" else 20
    for name, left in (("cell_a", 0), ("cell_b", start)):
        cell = layout.create_cell(name)
        cell.shapes(metal).insert(db.DBox(0, 0, 10, 10))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(left, 0))))

# Span the top cell over 40 by 20 um, so that every node lies inside the layout
top.shapes(metal).insert(db.DBox(0, 0, 40, 20))
layout.write(path)
print(f"make_layout: {variant} layout written to {path}")

# EXTBlock over each rppd body of a GDS from Magic
#
# Magic writes rppd without EXTBlock (111/0), and without it the kit's LVS deck sees no resistor. The rppd
# cell's SalBlock (28/0) covers exactly the body, so it is copied onto 111/0 in place.
# Run: klayout -zz -r layout/extblock.py -rd gds=FILE.gds

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

path = gds  # noqa: F821 (set by klayout -rd)
layout = db.Layout()
layout.read(path)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        for shape in cell.shapes(salblock).each():
            cell.shapes(extblock).insert(shape)
            count += 1
if count == 0:
    print(f"{path}: no rppd body found", file=sys.stderr)
    sys.exit(1)
layout.write(path)
print(f"{path}: EXTBlock over {count} rppd bodies")

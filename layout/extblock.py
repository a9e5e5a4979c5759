"""Add EXTBlock (111/0), which Magic leaves out, over every rppd group: extblock.py IN.gds OUT.gds."""
# one shape a device group, 0.18 um over poly, body and heads (Rppd.d): strips 0.48 um apart
# leave no room for two
import sys

import klayout.db as db

GATPOLY, BODY, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSE, JOIN = 0.18, 0.5  # um

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
poly, body, block = (layout.layer(*pair) for pair in (GATPOLY, BODY, EXTBLOCK))
step = lambda microns: round(microns / layout.dbu)
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    parts = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
    cover = parts.sized(step(ENCLOSE)).sized(step(JOIN)).sized(-step(JOIN)).merged()
    cell.shapes(block).insert(cover)
    count += 1
if not count:
    sys.exit(f"{source}: no rppd body (128/0) found")
layout.write(target)
print(f"EXTBlock added in {count} cell(s): {target}")

# Core GDS finishing
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py DRAWN.gds OUT.gds")
source, target = sys.argv[1:]

layout = db.Layout()
try:
    layout.read(source)
except RuntimeError as error:
    sys.exit(f"error: cannot read {source}: {error}")
if not any(cell.name == "core" for cell in layout.top_cells()):
    sys.exit(f"error: {source} has no top cell core")

# Cover each rppd with EXTBlock, which Magic does not write
gatpoly, polyres, extblock = (layout.layer(number, 0) for number in (5, 128, 111))
covered = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged().interacting(bodies)
    cell.shapes(extblock).insert(poly.sized(180))
    covered += 1
print(f"extblock: covered the resistors of {covered} cells")
layout.write(target)
print(f"extblock: wrote {target}")

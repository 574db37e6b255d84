# Adds EXTBlock over every rppd that Magic wrote, because Magic leaves it out
# and the kit deck then reads the resistor as wiring. The block copies the
# resistor's pSD outline, as the kit's own rppd cell draws it.
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: rppd_extblock.py LAYOUT.gds")

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

patched = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    outline = db.Region(cell.shapes(psd))
    if outline.is_empty():
        sys.exit(f"rppd_extblock.py: {cell.name} has no pSD to copy")
    cell.shapes(extblock).insert(outline)
    patched += 1

layout.write(sys.argv[1])
print(f"rppd_extblock.py: EXTBlock added to {patched} rppd cells")

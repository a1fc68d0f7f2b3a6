# ------------------------------------------------------------------
# finish_gds.py  Add the layers that Magic leaves out of a GDS
# ------------------------------------------------------------------
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
psd = layout.find_layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

# Magic writes rppd bodies without EXTBlock, which the kit's deck needs
# over the whole resistor, heads included
added = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    if psd is None or cell.shapes(psd).is_empty():
        sys.exit(f"finish_gds: {cell.name} has no pSD")
    region = db.Region(cell.shapes(psd)).merged()
    cell.shapes(extblock).insert(region)
    added += 1

layout.write(target)
print(f"finish_gds: EXTBlock over {added} rppd cell(s), wrote {target}")

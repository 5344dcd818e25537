# rhigh markers for Magic's GDS
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
unit = layout.dbu
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)

# Cover each rhigh body and its heads as the kit's PCell does
# Magic writes rhigh without nSD and EXTBlock, and without nSD the kit's LVS reads it as rppd.
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
    outline = resistor.bbox()
    cell.shapes(nsd).insert(outline.enlarged(round(0.18 / unit)))
    cell.shapes(extblock).insert(outline.enlarged(round(0.2 / unit), round(0.18 / unit)))
    count += 1

layout.write(path)
print(f"rhigh_markers: nSD and EXTBlock over {count} rhigh cell(s) in {path}")

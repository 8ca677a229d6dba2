# ------------------------------------------------------------------
# extblock.py  add EXTBlock to rppd cells of a Magic GDS
# ------------------------------------------------------------------
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
gatpoly = layout.layer(5, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

# Magic draws no EXTBlock: the kit's PCell covers the SalBlock body and each head's poly grown by 0.18 um (Rppd.b).
grow = int(round(0.18 / layout.dbu))
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    heads = db.Region(cell.shapes(gatpoly)).sized(grow)
    body = db.Region(cell.shapes(salblock))
    cell.shapes(extblock).insert((heads + body).merged())
    count += 1

layout.write(target)
print(f"extblock: {count} rppd cells")

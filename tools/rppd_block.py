# ----------------------------------------------------------------------------
# rppd_block.py : adds EXTBlock over the core's rppd resistors
# ----------------------------------------------------------------------------
# Magic writes rppd with no EXTBlock (111/0), and without it the kit's LVS sees
# no resistor. The marker is drawn in every rppd cell over its poly (the GatPoly
# heads and the PolyRes body) grown by 0.18 um.
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
poly = [layout.layer(*GATPOLY), layout.layer(*POLYRES)]
block = layout.layer(*EXTBLOCK)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region()
    for layer in poly:
        region += db.Region(cell.begin_shapes_rec(layer))
    region.merge()
    cell.shapes(block).insert(region.sized(int(round(GROW_UM / layout.dbu))))
    count += 1

if count == 0:
    sys.exit(f"rppd_block: no rppd cell in {source}")
layout.write(target)
print(f"rppd_block: EXTBlock drawn in {count} rppd cells")

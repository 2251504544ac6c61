# ---------------------------------------------------------------------------
# refbuf_cbias_gds.py  rhigh implants added to the Magic GDS
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

if len(sys.argv) != 2:
    sys.exit("usage: refbuf_cbias_gds.py FILE.gds")
path = sys.argv[1]

layout = db.Layout()
layout.read(path)
polyres = layout.layer(*POLYRES)
psd = layout.layer(*PSD)
targets = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]

# The kit's rhigh cell draws nSD and EXTBlock on exactly its pSD shapes
added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    implant = db.Region(cell.shapes(psd)).interacting(bodies)
    for target in targets:
        cell.shapes(target).insert(implant)
    added += 1

if added == 0:
    sys.exit(f"{path}: no rhigh body found")
layout.write(path)
print(f"{path}: nSD and EXTBlock added in {added} resistor cells")

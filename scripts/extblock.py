import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) off its rppd; the pSD that covers each resistor
# and its heads is copied to EXTBlock, cell by cell
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(polyres))
    if resistors.is_empty():
        continue
    implant = db.Region(cell.shapes(psd))
    cell.shapes(extblock).insert(implant.interacting(resistors))
layout.write(path)

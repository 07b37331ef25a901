"""Add the resistor marker layers that Magic leaves out of an SG13G2 GDS.

usage: $PYTHON_EXE scripts/resistor_marks.py GDS

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
(7/0). Both are drawn over the pSD (14/0) of every resistor cell, as the kit's
own cells have them.
"""

import sys

import klayout.db as db

PSD = (14, 0)
MARKS = {"rppd": [(111, 0)], "rhigh": [(111, 0), (7, 0)]}


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        for number, datatype in MARKS.get(kind, []):
            cell.shapes(layout.layer(number, datatype)).insert(db.Region(cell.shapes(psd)))
    layout.write(path)


if __name__ == "__main__":
    main()

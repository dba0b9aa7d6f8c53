"""EXTBlock for the poly resistors of a Magic GDS."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    marker = layout.layer(*POLY_RESISTOR)
    implant = layout.layer(*PSD)
    block = layout.layer(*EXTBLOCK)
    added = 0

    # Cover the pSD of each resistor, in the cell that draws it
    # Magic writes rppd without EXTBlock, which the kit's rules and LVS need over
    # the whole resistor.
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(marker))
        if resistors.is_empty():
            continue
        implants = db.Region(cell.shapes(implant)).merged().interacting(resistors)
        for polygon in implants.each():
            cell.shapes(block).insert(polygon.bbox())
            added += 1

    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: add_extblock.py FILE.gds")
    count = add_extblock(sys.argv[1])
    print(f"added {count} EXTBlock boxes to {sys.argv[1]}")

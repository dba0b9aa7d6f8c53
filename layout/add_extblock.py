"""Add EXTBlock over poly resistors in a GDS written by Magic."""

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

    # Cover each resistor's own pSD with EXTBlock, in the cell that draws it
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
    print(f"added EXTBlock in {count} poly resistor cells of {sys.argv[1]}")

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    # Magic draws rppd without EXTBlock, so cover each resistor's pSD, as the kit's PCell does
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        cover = db.Region(cell.shapes(psd)).interacting(bodies)
        cover -= db.Region(cell.shapes(extblock))
        cell.shapes(extblock).insert(cover)

    layout.write(path)


if __name__ == "__main__":
    add_extblock(sys.argv[1])

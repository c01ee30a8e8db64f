# ==============================================================================
# rhigh_layers.py    Adds nSD and EXTBlock to Magic's rhigh resistors
# ==============================================================================
"""Usage: rhigh_layers.py GDS

Magic writes an rhigh resistor with its pSD implant but without the nSD and
EXTBlock layers that the kit's rhigh needs (Rhi.b, Rhi.e), so the decks would
read it as an rppd. Each pSD shape that touches a poly resistor body in a cell
is copied onto nSD and EXTBlock in that cell, as the kit's own rhigh cell draws
them, and the file is written back in place.
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    bodies_layer = layout.find_layer(*POLYRES)
    implant_layer = layout.find_layer(*PSD)
    if bodies_layer is None or implant_layer is None:
        print(f"rhigh_layers: no poly resistor or pSD in {path}, nothing added")
        return 0

    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(bodies_layer))
        if bodies.is_empty():
            continue
        implant = db.Region(cell.shapes(implant_layer)).interacting(bodies)
        for target in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*target)).insert(implant)
        marked += 1

    layout.write(path)
    print(f"rhigh_layers: nSD and EXTBlock added in {marked} cell(s) of {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))

# ==============================================================================
# klayout_lvs_cases.py    Small labelled layouts for the KLayout LVS inputs
# ==============================================================================
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
METAL1, LABEL = 8, 25


def pad(layout, cell, name, x, y):
    cell.shapes(layout.layer(METAL1, 0)).insert(db.DBox(x, y, x + 0.5, y + 0.5))
    if name:
        cell.shapes(layout.layer(METAL1, LABEL)).insert(db.DText(name, db.DTrans(db.DVector(x + 0.25, y + 0.25))))


# A device cell with the pin labels that the kit's generators write, placed
# twice under a top cell that labels its own nets
def device(layout):
    cell = layout.create_cell("device")
    for index, name in enumerate(("S", "G", "D")):
        pad(layout, cell, name, index * 1.0, 0.0)
    return cell


def labelled(top_labels):
    def draw(layout, top):
        inner = device(layout)
        for row in range(2):
            top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(0.0, row * 2.0))))
        for index, name in enumerate(("in", "out")):
            pad(layout, top, name if top_labels else None, 4.0, index * 2.0)
    return draw


def two_tops(layout, top):
    labelled(True)(layout, top)
    pad(layout, layout.create_cell("other"), "in", 0.0, 0.0)


CASES = {
    "labels":        labelled(True),
    "no_top_labels": labelled(False),
    "two_tops":      two_tops,
}


def main(name, path, top):
    layout = db.Layout()
    layout.dbu = 0.001
    CASES[name](layout, layout.create_cell(top))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in CASES:
        raise SystemExit("usage: klayout_lvs_cases.py CASE GDS TOP, CASE one of " + " ".join(sorted(CASES)))
    main(*sys.argv[1:])

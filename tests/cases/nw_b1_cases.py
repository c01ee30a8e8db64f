# ==============================================================================
# nw_b1_cases.py    Small n-wells for the NW.b1 check's tests
# ==============================================================================
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
# Each well is a square of NWell with an N+ tie in its middle: Activ, nSD, a
# contact and a Metal1 pad labelled with its net. The check names nets by the
# top cell's labels, so equal labels stand for one net.
SIDE = 3.0


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, net, xc, yc):
    box(layout, cell, 1, xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3)
    box(layout, cell, 7, xc - 0.4, yc - 0.4, xc + 0.4, yc + 0.4)
    box(layout, cell, 6, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box(layout, cell, 8, xc - 0.13, yc - 0.13, xc + 0.13, yc + 0.13)
    cell.shapes(layout.layer(8, 25)).insert(db.DText(net, db.DTrans(db.DVector(xc, yc))))


def well(layout, cell, net, x, y):
    box(layout, cell, 31, x, y, x + SIDE, y + SIDE)
    tie(layout, cell, net, x + SIDE / 2, y + SIDE / 2)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# A row of wells from the left, each given by its net and its space from the
# well before it
def row(*wells):
    def draw(layout, cell):
        x = 0.0
        for net, space in wells:
            x += space
            well(layout, cell, net, x, 0.0)
            x += SIDE
    return draw


def corner(step):
    def draw(layout, cell):
        well(layout, cell, "vdd", 0.0, 0.0)
        well(layout, cell, "ptop", SIDE + step, SIDE + step)
    return draw


# A PMOS in the vdd well with its source tied to vdd and its drain wired on
# Metal1 to the tie of a ptop well 1.0 um away. Only its channel stands
# between the two nets.
def channel(layout, cell):
    well(layout, cell, "vdd", 0.0, 0.0)
    box(layout, cell, 31, SIDE, 0.0, 2 * SIDE, SIDE)
    well(layout, cell, "ptop", 2 * SIDE + 1.0, 0.0)
    y = SIDE / 2
    box(layout, cell, 1, 2.2, y - 1.0, 4.2, y + 1.0)
    box(layout, cell, 5, 3.0, y - 1.3, 3.45, y + 1.3)
    box(layout, cell, 14, 2.0, y - 1.2, 4.4, y + 1.2)
    for x in (2.55, 3.85):
        box(layout, cell, 6, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(layout, cell, 8, SIDE / 2 - 0.13, y - 0.13, 2.68, y + 0.13)
    box(layout, cell, 8, 3.72, y - 0.13, 2 * SIDE + 1.0 + SIDE / 2 + 0.13, y + 0.13)


def ties_only(layout, cell):
    tie(layout, cell, "vdd", 0.0, 0.0)
    tie(layout, cell, "ptop", 5.0, 0.0)


def two_tops(layout, cell):
    row(("vdd", 0.0), ("ptop", 2.0))(layout, cell)
    well(layout, layout.create_cell("other"), "vdd", 0.0, 10.0)


CASES = {
    "under":       row(("vdd", 0.0), ("ptop", 1.79)),
    "limit":       row(("vdd", 0.0), ("ptop", 1.8)),
    "over":        row(("vdd", 0.0), ("ptop", 1.81)),
    "same_net":    row(("vdd", 0.0), ("vdd", 1.0), ("ptop", 2.5)),
    "least_right": row(("vdd", 0.0), ("ptop", 2.5), ("vdd", 2.0)),
    "least_left":  row(("vdd", 0.0), ("ptop", 2.0), ("vdd", 2.5)),
    "corner_near": corner(1.2),
    "corner_far":  corner(1.3),
    "channel":     channel,
    "no_well":     ties_only,
    "one_net":     row(("vdd", 0.0), ("vdd", 3.0)),
    "two_tops":    two_tops,
    "empty":       lambda layout, cell: None,
}


def main(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    CASES[name](layout, layout.create_cell("case"))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        raise SystemExit("usage: nw_b1_cases.py CASE GDS, CASE one of " + " ".join(sorted(CASES)))
    main(*sys.argv[1:])

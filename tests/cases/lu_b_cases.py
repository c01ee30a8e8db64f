# ==============================================================================
# lu_b_cases.py    Small N+ areas and ties for the LU.b check's tests
# ==============================================================================
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
# A tie is a square of Activ under pSD of the same size, with a contact in
# its middle unless it is drawn uncontacted. An N+ area is bare Activ, as the
# check takes N+ to be the Activ that pSD does not cover.
ACTIV, CONT, PSD, NWELL = 1, 6, 14, 31
TIE                     = 2.0
CONTACT                 = 0.16


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x, y, contacted=True):
    box(layout, cell, ACTIV, x, y, x + TIE, y + TIE)
    box(layout, cell, PSD, x, y, x + TIE, y + TIE)
    if contacted:
        middle = TIE / 2 - CONTACT / 2
        box(layout, cell, CONT, x + middle, y + middle, x + middle + CONTACT, y + middle + CONTACT)


def nplus(layout, cell, x1, y1, x2, y2):
    box(layout, cell, ACTIV, x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# A tie at the origin and, in its row, an N+ strip whose near and far ends
# lie the given distances from the tie's right edge
def reach(near, far):
    def draw(layout, cell):
        tie(layout, cell, 0.0, 0.0)
        nplus(layout, cell, TIE + near, 0.0, TIE + far, TIE)
    return draw


# An N+ square whose far corner lies the given offset from the tie's upper
# right corner on both axes
def diagonal(offset):
    def draw(layout, cell):
        tie(layout, cell, 0.0, 0.0)
        nplus(layout, cell, offset, offset, TIE + offset, TIE + offset)
    return draw


# An N+ rectangle whose near and far corners lie the given offsets in x and y
# from the tie's upper right corner
def offset(near, far):
    def draw(layout, cell):
        tie(layout, cell, 0.0, 0.0)
        nplus(layout, cell, TIE + near[0], TIE + near[1], TIE + far[0], TIE + far[1])
    return draw


# Ties at the given places, each with an N+ strip from 5 um off its left
# edge to the given distance from its right edge
def pairs(*places):
    def draw(layout, cell):
        for x, far in places:
            tie(layout, cell, x, 0.0)
            nplus(layout, cell, x + 5.0, 0.0, x + TIE + far, TIE)
    return draw


# A contacted P+ ring 2 um wide round a square hole, with a 10 um N+ square
# in the middle of the hole
def ring(hole):
    def draw(layout, cell):
        side = hole + 2 * TIE
        for layer in (ACTIV, PSD):
            box(layout, cell, layer, 0.0, 0.0, side, TIE)
            box(layout, cell, layer, 0.0, side - TIE, side, side)
            box(layout, cell, layer, 0.0, 0.0, TIE, side)
            box(layout, cell, layer, side - TIE, 0.0, side, side)
        middle = side / 2 - CONTACT / 2
        box(layout, cell, CONT, middle, TIE / 2 - CONTACT / 2, middle + CONTACT, TIE / 2 + CONTACT / 2)
        nplus(layout, cell, side / 2 - 5.0, side / 2 - 5.0, side / 2 + 5.0, side / 2 + 5.0)
    return draw


def uncontacted(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, 27.0, 0.0, 29.0, TIE)
    tie(layout, cell, 31.0, 0.0, contacted=False)


def tie_in_well(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, 27.0, 0.0, 29.0, TIE)
    box(layout, cell, NWELL, 30.0, -1.0, 34.0, 3.0)
    tie(layout, cell, 31.0, 0.0)


def ntap(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, 5.0, 0.0, 7.0, TIE)
    box(layout, cell, NWELL, 60.0, 0.0, 66.0, 6.0)
    nplus(layout, cell, 62.0, 2.0, 64.0, 4.0)


# An N+ strip 39.8 um long butted by a tie at each end
def between(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, TIE, 0.0, TIE + 39.8, TIE)
    tie(layout, cell, TIE + 39.8, 0.0)


def ties_only(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    tie(layout, cell, 10.0, 0.0)


def nplus_only(layout, cell):
    nplus(layout, cell, 5.0, 0.0, 7.0, TIE)


def two_tops(layout, cell):
    reach(10.0, 19.9)(layout, cell)
    tie(layout, layout.create_cell("other"), 0.0, 10.0)


# A second N+ area 150 mm away, too far for 32-bit coordinates on the
# check's 0.1 nm grid
def too_wide(layout, cell):
    reach(3.0, 5.0)(layout, cell)
    nplus(layout, cell, 150000.0, 0.0, 150002.0, TIE)


CASES = {
    "near":           reach(10.0, 19.9),
    "limit":          reach(10.0, 20.0),
    "far":            reach(10.0, 20.1),
    "strip":          reach(15.0, 25.0),
    "diagonal_near":  diagonal(14.1),
    "diagonal_far":   diagonal(14.2),
    "octagon":        offset((7.0, 19.0), (7.5, 19.5)),
    "uncontacted":    uncontacted,
    "tie_in_well":    tie_in_well,
    "ntap":           ntap,
    "ring":           ring(60.0),
    "ring_near":      ring(36.0),
    "between":        between,
    "farthest_left":  pairs((0.0, 15.0), (40.0, 12.0)),
    "farthest_right": pairs((0.0, 12.0), (40.0, 15.0)),
    "two_violations": pairs((0.0, 21.0), (60.0, 23.0)),
    "no_nplus":       ties_only,
    "no_tie":         nplus_only,
    "two_tops":       two_tops,
    "too_wide":       too_wide,
    "empty":          lambda layout, cell: None,
}


def main(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    CASES[name](layout, layout.create_cell("case"))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        raise SystemExit("usage: lu_b_cases.py CASE GDS, CASE one of " + " ".join(sorted(CASES)))
    main(*sys.argv[1:])

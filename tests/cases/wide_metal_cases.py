# ==============================================================================
# wide_metal_cases.py    Wide lines and neighbours for the wide metal tests
# ==============================================================================
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
ACTIV, METAL2 = 1, 10
DBU = 0.001

# ------------------------------------------------------------------------------
# Rules as drawn
# ------------------------------------------------------------------------------
# Each rule with its layer, its width and run thresholds, its least space and
# the width of the narrow neighbour, in um. The values are kept apart from
# the check's own table, so that a slip in either shows.
RULES = {
    #          GDS   wider    run   space  neighbour
    "m1e":   (   8,   0.30,   1.0,  0.22,  0.16),
    "m1f":   (   8,  10.0,   10.0,  0.60,  0.16),
    "m2e":   (  10,   0.39,   1.0,  0.24,  0.20),
    "m2f":   (  10,  10.0,   10.0,  0.60,  0.20),
    "m3e":   (  30,   0.39,   1.0,  0.24,  0.20),
    "m3f":   (  30,  10.0,   10.0,  0.60,  0.20),
    "m4e":   (  50,   0.39,   1.0,  0.24,  0.20),
    "m4f":   (  50,  10.0,   10.0,  0.60,  0.20),
    "m5e":   (  67,   0.39,   1.0,  0.24,  0.20),
    "m5f":   (  67,  10.0,   10.0,  0.60,  0.20),
    "tm2br": ( 134,   5.0,   50.0,  5.00,  1.80),
}
STEP = 0.01     # each parameter moved by this past or short of its limit


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2).to_itype(DBU))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# A wide line with its left edge on x = 0 from y = -1 up to 1 um past the
# run, and a narrow neighbour from y = 0 to the run at the given space on its
# right, so that the two face each other over the whole run
def beside(layer, width, run, space, neighbour):
    def draw(cell):
        box(cell, layer, 0.0, -1.0, width, run + 1.0)
        box(cell, layer, width + space, 0.0, width + space + neighbour, run)
    return draw


# The base one step over the width and run thresholds and one step under the
# space, and each parameter alone moved from it
def rule_cases(prefix, layer, width, run, space, neighbour):
    wide, long, close = width + STEP, run + STEP, space - STEP
    return {
        f"{prefix}_space_under": beside(layer, wide, long, close, neighbour),
        f"{prefix}_space_at":    beside(layer, wide, long, space, neighbour),
        f"{prefix}_width_under": beside(layer, width - STEP, long, close, neighbour),
        f"{prefix}_run_under":   beside(layer, wide, run - STEP, close, neighbour),
    }


# A U of Metal2 with arms 0.5 um wide and 3 um long, 0.23 um apart
def notch(cell):
    points = [(0.0, -0.5), (0.0, 3.0), (0.5, 3.0), (0.5, 0.0), (0.73, 0.0), (0.73, 3.0),
              (1.23, 3.0), (1.23, -0.5)]
    polygon = db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(DBU)
    cell.shapes(cell.layout().layer(METAL2, 0)).insert(polygon)


# A narrow line off the upper right corner of a wide one, 0.07 um away on
# both axes
def corner(cell):
    box(cell, METAL2, 0.0, 0.0, 0.4, 3.0)
    box(cell, METAL2, 0.47, 3.07, 0.67, 5.07)


# A wide line between two narrow neighbours at the given spaces
def between(left, right):
    def draw(cell):
        box(cell, METAL2, -left - 0.2, 0.0, -left, 2.0)
        box(cell, METAL2, 0.0, -0.5, 0.4, 2.5)
        box(cell, METAL2, 0.4 + right, 0.0, 0.6 + right, 2.0)
    return draw


# A wide Metal2 line in a GDS of 10 nm units, in which 0.39 um is an odd
# count and half of it no whole unit
def coarse_unit(cell):
    cell.layout().dbu = 0.01
    cell.shapes(cell.layout().layer(METAL2, 0)).insert(db.DBox(0.0, 0.0, 0.4, 3.0))


def activ_only(cell):
    box(cell, ACTIV, 0.0, 0.0, 1.0, 1.0)


def two_tops(cell):
    beside(METAL2, 0.4, 1.01, 0.3, 0.2)(cell)
    beside(METAL2, 0.4, 1.01, 0.3, 0.2)(cell.layout().create_cell("other"))


CASES = {}
for prefix, values in RULES.items():
    CASES.update(rule_cases(prefix, *values))
CASES.update({
    "notch":       notch,
    "corner":      corner,
    "least_left":  between(0.30, 0.35),
    "least_right": between(0.35, 0.30),
    "no_metal":    activ_only,
    "coarse_unit": coarse_unit,
    "two_tops":    two_tops,
    "empty":       lambda cell: None,
})


def main(name, path):
    layout = db.Layout()
    layout.dbu = DBU
    CASES[name](layout.create_cell("case"))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        raise SystemExit("usage: wide_metal_cases.py CASE GDS, CASE one of " + " ".join(sorted(CASES)))
    main(*sys.argv[1:])

# ==============================================================================
# lu_b.py    LU.b distance from N+ to substrate ties
# ==============================================================================
import argparse
import math
import sys

import klayout.db as db

from extraction import ACTIV, CONT, NWELL, PSD, Failure, counted, guarded, read_layout

# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------
LIMIT_UM    = 20.0      # greatest distance from N+ to a contacted substrate tie
NSD_BLOCK   = (7, 21)   # nSD:block, GDS layer and datatype
SUBDIVISION = 10        # grid steps per database unit while growing ties
POINTS      = 2048      # corners of the circle, 0.024 nm inside it at 20 um
STEPS       = 32        # bisection steps, 0.05 nm on the widest layout
COORDINATE  = 2 ** 31   # KLayout coordinates are 32-bit integers


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# The top cell flattened onto a grid SUBDIVISION times finer than the
# database unit, so that the corners of a grown circle round off by less than
# 0.1 nm.
def drawn(layout, top, number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).transformed(db.ICplxTrans(float(SUBDIVISION)))


class Block:
    def __init__(self, path):
        layout, top = read_layout(path)
        self.unit = layout.dbu / SUBDIVISION

        # Reach
        box = top.bbox()
        if box.empty():
            box = db.Box(0, 0, 0, 0)
        self.reach = math.hypot(box.width(), box.height()) * SUBDIVISION
        extent = max(abs(box.left), abs(box.right), abs(box.bottom), abs(box.top)) * SUBDIVISION
        if extent + self.reach >= COORDINATE:
            raise Failure(f"{path} spans {box.width() * layout.dbu:.3f} by {box.height() * layout.dbu:.3f} um, "
                          f"too wide to grow on a {self.unit * 1000:g} nm grid")

        # N+ areas and ties
        activ, cont, psd, nwell = (drawn(layout, top, number) for number in (ACTIV, CONT, PSD, NWELL))
        block = drawn(layout, top, *NSD_BLOCK)
        self.areas = (activ - psd - block - nwell).merged()
        if self.areas.is_empty():
            raise Failure(f"{path} holds no N+ area outside an n-well, so nothing was measured")
        self.ties = ((activ & psd) - nwell).merged().overlapping(cont)
        if self.ties.is_empty():
            raise Failure(f"{path} holds no contacted substrate tie")

        # A tie with a hole, such as a guard ring, is cut into convex pieces
        # and each piece is grown alone, so that the hole stays open until
        # the growth closes it.
        self.pieces = [from_bottom([(point.x, point.y) for point in piece.each_point_hull()])
                       for piece in self.ties.decompose_convex_to_region().each()]


# ------------------------------------------------------------------------------
# Growth
# ------------------------------------------------------------------------------
# Convex polygons are kept as lists of corners, counterclockwise from the
# lowest, leftmost corner.
def from_bottom(corners):
    area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]))
    if area < 0:
        corners = corners[::-1]
    start = min(range(len(corners)), key=lambda index: (corners[index][1], corners[index][0]))
    return corners[start:] + corners[:start]


def cross(origin, first, second):
    return ((first[0] - origin[0]) * (second[1] - origin[1])
            - (first[1] - origin[1]) * (second[0] - origin[0]))


def hull(points):
    points = sorted(set(points))
    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and cross(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return from_bottom(lower[:-1] + upper[:-1] if len(points) > 1 else points)


# The circle's corners lie on it, with one on every axis and diagonal, so
# the growth falls short of a true circle by at most 0.024 nm at 20 um.
# Rounding to the grid can dent a small circle, so it is taken as the hull of
# its rounded corners.
def circle(radius):
    return hull([(round(radius * math.cos(2 * math.pi * corner / POINTS)),
                  round(radius * math.sin(2 * math.pi * corner / POINTS))) for corner in range(POINTS)])


# Minkowski sum of two convex polygons, their edges merged in order of angle
def convex_sum(first, second):
    first = first + first[:2]
    second = second + second[:2]
    i = j = 0
    corners = []
    while i < len(first) - 2 or j < len(second) - 2:
        corners.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        turn = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if turn >= 0 and i < len(first) - 2:
            i += 1
        if turn <= 0 and j < len(second) - 2:
            j += 1
    return db.Polygon(corners)


def grown(block, radius):
    disc = circle(radius)
    return db.Region([convex_sum(piece, disc) for piece in block.pieces])


# ------------------------------------------------------------------------------
# Distances
# ------------------------------------------------------------------------------
# Greatest distance of any point of a region from the ties, with the centre of
# what the last growth short of it leaves uncovered as its place
def farthest(block, region):
    low, high = 0.0, block.reach
    left = region
    for _ in range(STEPS):
        middle = (low + high) / 2
        uncovered = region - grown(block, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low, left = middle, uncovered
    return high, left.bbox().center()


def measure(block):
    uncovered = block.areas - grown(block, round(LIMIT_UM / block.unit))
    violations = []
    for area in block.areas.interacting(uncovered).each():
        distance, place = farthest(block, db.Region(area))
        violations.append((distance, place, area.bbox()))
    violations.sort(key=lambda violation: (-violation[0], violation[2].left, violation[2].bottom))
    return violations, farthest(block, block.areas)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def at(block, point):
    return f"({point.x * block.unit:.3f}, {point.y * block.unit:.3f})"


def report(block, violations, worst):
    for distance, place, box in violations:
        print(f"lu_b  violation  N+ area from {at(block, box.p1)} to {at(block, box.p2)}: "
              f"a part at {at(block, place)} lies {distance * block.unit:.3f} um "
              f"from the nearest contacted substrate tie, more than {LIMIT_UM} um")
    distance, place = worst
    print(f"lu_b  farthest  {distance * block.unit:.3f} um from a contacted substrate tie, at {at(block, place)}")
    print(f"summary  {counted(block.areas.count(), 'N+ area')}, "
          f"{counted(block.ties.count(), 'contacted substrate tie')}, "
          f"{counted(len(violations), 'violation')}, limit {LIMIT_UM} um")
    return not violations


def main(argv):
    parser = argparse.ArgumentParser(prog="lu_b.py")
    parser.add_argument("gds")
    options = parser.parse_args(argv)

    def work():
        block = Block(options.gds)
        return report(block, *measure(block))
    return guarded("lu_b", options.gds, work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

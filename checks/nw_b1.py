# ==============================================================================
# nw_b1.py    NW.b1 space between n-wells on different nets
# ==============================================================================
import argparse
import math
import sys
from fractions import Fraction

from extraction import Failure, counted, extract, guarded

# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------
LIMIT_UM = 1.8      # least p-well width between n-wells on different nets


# ------------------------------------------------------------------------------
# Wells and their nets
# ------------------------------------------------------------------------------
# Each merged n-well with the name of its net. Wells on nets of one name
# count as one net, as the labels name one pin of the block.
def wells(path):
    layout, top, extraction = extract(path, wells=True)
    nwell = extraction.layer_by_name("nwell")
    if nwell.is_empty():
        raise Failure(f"{path} holds no n-well")
    circuit = extraction.netlist().circuit_by_name(top.name)

    found = []
    for net in circuit.each_net():
        for polygon in extraction.shapes_of_net(net, nwell, True).merged().each():
            found.append((net.expanded_name(), polygon))
    expected = nwell.merged().count()
    if len(found) != expected:
        raise Failure(f"{path} holds {expected} n-wells but {len(found)} of them on a net")
    names = sorted({name for name, _ in found})
    if len(names) < 2:
        raise Failure(f"{path} holds all its {len(found)} n-wells on net {names[0]}, so no space was measured")
    return layout.dbu, found


# ------------------------------------------------------------------------------
# Spaces
# ------------------------------------------------------------------------------
# Spaces are kept as squared lengths in database units, exact fractions of
# integers, and the limit in whole units. A space of exactly 1.8 um then
# equals the limit and passes, with no tolerance to choose.
def nearest_on_edge(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    along = Fraction((point.x - ax) * dx + (point.y - ay) * dy, length)
    along = min(max(along, Fraction(0)), Fraction(1))
    return (ax + along * dx, ay + along * dy)


def corners(polygon):
    yield from polygon.each_point_hull()
    for hole in range(polygon.holes()):
        yield from polygon.each_point_hole(hole)


# Least space between two wells that neither touch nor overlap: the least
# distance from a corner of one to an edge of the other, with the middle of
# that span as its place
def least_space(first, second):
    best = None
    for own, other in ((first, second), (second, first)):
        edges = list(other.each_edge())
        for corner in corners(own):
            for edge in edges:
                x, y = nearest_on_edge(corner, edge)
                square = (x - corner.x) ** 2 + (y - corner.y) ** 2
                middle = ((x + corner.x) / 2, (y + corner.y) / 2)
                if best is None or (square, middle) < best:
                    best = (square, middle)
    return best


def box_gap(first, second):
    a, b = first.bbox(), second.bbox()
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy


# Every pair of wells on different nets that could fall under the limit or
# hold the least space, nearest boxes first
def measure(dbu, found):
    limit_square = round(LIMIT_UM / dbu) ** 2
    pairs = sorted(((box_gap(a, b), i, j) for i, (name_a, a) in enumerate(found)
                    for j, (name_b, b) in enumerate(found) if i < j and name_a != name_b))
    spaces = []
    least = None
    for gap, i, j in pairs:
        if gap >= limit_square and least is not None and gap > least[0]:
            break
        square, middle = least_space(found[i][1], found[j][1])
        names = tuple(sorted((found[i][0], found[j][0])))
        space = (square, middle, names)
        spaces.append(space)
        if least is None or space < least:
            least = space
    violations = sorted(space for space in spaces if space[0] < limit_square)
    return len(pairs), violations, least


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def shown(dbu, space):
    square, (x, y), (first, second) = space
    place = f"({float(x) * dbu:.3f}, {float(y) * dbu:.3f})"
    return f"{math.sqrt(square) * dbu:.3f} um between {first} and {second} at {place}"


def report(dbu, found, measured, violations, least):
    for space in violations:
        print(f"nw_b1  violation  {shown(dbu, space)}, less than {LIMIT_UM} um")
    print(f"nw_b1  least  {shown(dbu, least)}")
    nets = len({name for name, _ in found})
    print(f"summary  {counted(len(found), 'n-well')} on {counted(nets, 'net')}, "
          f"{counted(measured, 'pair')} on different nets, {counted(len(violations), 'violation')}, "
          f"limit {LIMIT_UM} um")
    return not violations


def main(argv):
    parser = argparse.ArgumentParser(prog="nw_b1.py")
    parser.add_argument("gds")
    options = parser.parse_args(argv)

    def work():
        dbu, found = wells(options.gds)
        return report(dbu, found, *measure(dbu, found))
    return guarded("nw_b1", options.gds, work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

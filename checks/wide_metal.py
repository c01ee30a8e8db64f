# ==============================================================================
# wide_metal.py    Space beside wide metal lines
# ==============================================================================
import argparse
import sys
from collections import namedtuple

import klayout.db as db

from extraction import Failure, counted, guarded, read_layout

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# A part of the metal wider than the width threshold needs the space from
# every edge that faces it over a run longer than the run threshold. Widths
# and runs are thresholds to exceed, spaces are least values, all in um.
Rule = namedtuple("Rule", "name layer number width run space")

RULES = [
    #    rule      layer         GDS   wider    run   space
    Rule("M1.e",   "Metal1",       8,   0.30,   1.0,  0.22),
    Rule("M1.f",   "Metal1",       8,  10.0,   10.0,  0.60),
    Rule("M2.e",   "Metal2",      10,   0.39,   1.0,  0.24),
    Rule("M2.f",   "Metal2",      10,  10.0,   10.0,  0.60),
    Rule("M3.e",   "Metal3",      30,   0.39,   1.0,  0.24),
    Rule("M3.f",   "Metal3",      30,  10.0,   10.0,  0.60),
    Rule("M4.e",   "Metal4",      50,   0.39,   1.0,  0.24),
    Rule("M4.f",   "Metal4",      50,  10.0,   10.0,  0.60),
    Rule("M5.e",   "Metal5",      67,   0.39,   1.0,  0.24),
    Rule("M5.f",   "Metal5",      67,  10.0,   10.0,  0.60),
    Rule("TM2.bR", "TopMetal2",  134,   5.0,   50.0,  5.00),
]


# ------------------------------------------------------------------------------
# Metal from the GDS
# ------------------------------------------------------------------------------
def metals(path):
    layout, top = read_layout(path)
    found = {}
    for number in {rule.number for rule in RULES}:
        index = layout.find_layer(number, 0)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        found[number] = region.merged()
    if all(region.is_empty() for region in found.values()):
        raise Failure(f"{path} holds no shapes on Metal1 to Metal5 or TopMetal2")

    # The opening shrinks by half a width, which must be whole database units
    if any(round(rule.width / layout.dbu) % 2 for rule in RULES):
        raise Failure(f"{path} has a database unit of {layout.dbu} um, in which a width threshold is odd")
    return layout.dbu, found


# ------------------------------------------------------------------------------
# Spaces beside wide lines
# ------------------------------------------------------------------------------
Space = namedtuple("Space", "distance run place")


# The wide lines are the opening of the merged metal by the width threshold,
# so a line exactly at the threshold vanishes and one 1 nm over it stays.
def wide_lines(metal, half):
    return metal.sized(-half).sized(half)


def run_of(pair):
    first, second = pair.first.d(), pair.second.d()
    return abs(first.sprod(second)) / second.length()


# Every place where an edge of a wide line faces a metal edge closer than the
# reach over a run longer than the threshold. The space check of the merged
# metal finds the facing edges with shielding and notches, then each edge
# keeps only its stretch on a wide line and is checked again against the
# other edge. Two wide lines facing each other count once, at their least.
# A separation check of the wide lines against the metal is no use here, as
# with shielding the metal under each wide line hides everything beyond it.
def spaces(metal, wide, reach, run):
    boundary = wide.edges()
    options = (False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in metal.space_check(reach, *options).each():
        measured = []
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            pieces = db.Edges([own]) & boundary
            if pieces.is_empty():
                continue
            for part in pieces.separation_check(db.Edges([other]), reach, *options).each():
                box = part.bbox()
                place = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
                measured.append(Space(part.distance(), run_of(part), place))
        if measured:
            found.append(min(measured, key=lambda space: (space.distance, -space.run, space.place)))
    return found


# Whether the layer has a wide line, the violations under the space, and the
# least space out to twice the space or None
def judge(rule, dbu, metal):
    width, run, space = (round(value / dbu) for value in (rule.width, rule.run, rule.space))
    wide = wide_lines(metal, width // 2)
    if wide.is_empty():
        return False, [], None
    nearby = spaces(metal, wide, 2 * space, run)
    violations = sorted((found for found in nearby if found.distance < space), key=lambda found: found.place)
    least = min(nearby, key=lambda found: (found.distance, found.place)) if nearby else None
    return True, violations, least


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def shown(dbu, space):
    x, y = space.place
    return (f"{space.distance * dbu:.3f} um over a run of {space.run * dbu:.3f} um "
            f"at ({x * dbu:.3f}, {y * dbu:.3f})")


def report(dbu, judged):
    total = 0
    for rule, _, violations, _ in judged:
        for space in violations:
            print(f"wide_metal  violation  {rule.name}  {shown(dbu, space)}, less than {rule.space} um")
        total += len(violations)
    for rule, wide, _, least in judged:
        if not wide:
            print(f"wide_metal  least  {rule.name}  no wide line")
        elif least is None:
            print(f"wide_metal  least  {rule.name}  no space under {round(2 * rule.space, 3)} um beside a wide line")
        else:
            print(f"wide_metal  least  {rule.name}  {shown(dbu, least)}, limit {rule.space} um")
    print(f"summary  {counted(len(judged), 'rule')}, {counted(total, 'violation')}")
    return total == 0


def main(argv):
    parser = argparse.ArgumentParser(prog="wide_metal.py")
    parser.add_argument("gds")
    options = parser.parse_args(argv)

    def work():
        dbu, found = metals(options.gds)
        return report(dbu, [(rule, *judge(rule, dbu, found[rule.number])) for rule in RULES])
    return guarded("wide_metal", options.gds, work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

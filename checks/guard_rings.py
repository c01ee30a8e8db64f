# ==============================================================================
# guard_rings.py    Guard rings round the output switches
# ==============================================================================
import argparse
import sys
from collections import Counter

import klayout.db as db

from extraction import Failure, counted, extract, guarded

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
OUTPUTS        = ("outp", "outn")
CONTACT_GAP_UM = 2.0    # most space between neighbouring contacts of a ring
METAL_REACH_UM = 0.1    # tie Metal1 stands 0.07 um inside the diffusion edges
CLOSING_UM     = 1.5    # bridges gaps up to 3 um to find an open ring
EDGE_UM        = 0.01   # ties within this of the inner edge make the nearest ring


# ------------------------------------------------------------------------------
# Switches from the GDS
# ------------------------------------------------------------------------------
# A switch is every finger of one class with the same gate net and the same
# two end nets, one of them outp or outn. Finger places are kept in database
# units.
def switches(path, circuit, dbu):
    groups = {}
    for device in circuit.each_device() if circuit is not None else []:
        nets = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
        gate, *ends = [net.expanded_name() if net is not None else "-" for net in nets]
        outputs = sorted(set(ends) & set(OUTPUTS))
        if not outputs:
            continue
        key = (device.device_class().name, "/".join(outputs), gate, frozenset(ends))
        place = device.trans.disp
        groups.setdefault(key, []).append(db.Point(round(place.x / dbu), round(place.y / dbu)))
    if not groups:
        raise Failure(f"no transistor in {path} has a drain on {' or '.join(OUTPUTS)}")

    names = Counter((kind, output) for kind, output, _, _ in groups)
    found = []
    for (kind, output, gate, _), points in groups.items():
        name = f"{kind} {output}" if names[(kind, output)] == 1 else f"{kind} {output} gate {gate}"
        found.append({"name": name, "kind": kind, "points": points})
    return sorted(found, key=lambda switch: switch["name"])


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# Ties are diffusion outside the gates, so a poly line across a ring opens
# it. P+ ties lie outside the n-wells, N+ ties inside them.
class Layers:
    def __init__(self, extraction):
        self.extraction = extraction
        self.activ = extraction.layer_by_name("layer1").merged()
        self.cont = extraction.layer_by_name("layer6")
        self.metal1 = extraction.layer_by_name("layer8")
        self.nwell = extraction.layer_by_name("nwell").merged()
        self.p_tie = (extraction.layer_by_name("p_sd") - self.nwell).merged()
        self.n_tie = (extraction.layer_by_name("n_sd") & self.nwell).merged()


def markers(points):
    return db.Region([db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1) for point in points])


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
# The innermost polygon of a region with a hole that holds the whole
# footprint, and that hole, or None
def ring_round(region, footprint):
    best = None
    box = footprint.bbox()
    for polygon in region.merged().each():
        if polygon.holes() == 0 or not box.inside(polygon.bbox()):
            continue
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if not box.inside(hole.bbox()) or not (footprint - db.Region(hole)).is_empty():
                continue
            if best is None or hole.area() < best[0]:
                best = (hole.area(), polygon, hole)
    return None if best is None else best[1:]


# Pieces that each alone cut the ring round the footprint
def cutting(ring, pieces, footprint):
    return [piece for piece in pieces.each()
            if ring_round(ring - db.Region(piece), footprint) is None]


def centre(box):
    return db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)


# The stretch of a ring that a piece stands for, as a line along the ring:
# the piece grown back by the reach it was cut back by, kept to the middle
# band of the ring, less what covers it
def stretch(piece, middle, reach, cover):
    bare = (db.Region(piece).sized(reach) & middle) - cover
    box = piece.bbox() if bare.is_empty() else bare.bbox()
    mid = centre(box)
    if box.width() >= box.height():
        return db.Point(box.left, mid.y), db.Point(box.right, mid.y)
    return db.Point(mid.x, box.bottom), db.Point(mid.x, box.top)


# A point inside a polygon: the mean corner of its first trapezoid, which is
# convex
def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    corners = list(piece.each_point())
    return db.Point(sum(p.x for p in corners) // len(corners), sum(p.y for p in corners) // len(corners))


def net_at(extraction, layer, point):
    net = extraction.probe_net(extraction.layer_by_name(layer), point)
    return "no net" if net is None else net.expanded_name()


# ------------------------------------------------------------------------------
# Checks of one ring
# ------------------------------------------------------------------------------
class Ring:
    def __init__(self, label, closed, footprint, dbu):
        self.label, self.footprint, self.dbu = label, footprint, dbu
        self.ring, self.hole = closed
        self.box = self.ring.bbox()
        self.middle = db.Region(self.ring).sized(-round(METAL_REACH_UM / dbu))

    def place(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def span(self, box):
        return f"from {self.place(box.p1)} to {self.place(box.p2)}"

    def along(self, ends):
        return f"from {self.place(ends[0])} to {self.place(ends[1])}"

    def named(self):
        return f"{self.label} ring {self.span(self.box)}"

    # Each cut grown to a square the limit wide: the ring is contacted with no
    # longer gap when the squares still close the loop on the ring. Round a
    # corner the squares meet on the inside of the ring first, so a gap is
    # measured along the inner edge: the bare piece's length there plus the
    # reach of the two squares.
    def contacts(self, layers):
        ring = db.Region(self.ring)
        cuts = layers.cont.interacting(ring)
        if cuts.is_empty():
            return [f"{self.named()} has no contact"]
        reach = round(CONTACT_GAP_UM / 2 / self.dbu)
        squares = cuts.sized(reach)
        if ring_round(squares & ring, self.footprint) is not None:
            return []

        defects = []
        inner = db.Region(self.hole).edges()
        for piece in cutting(ring, ring - squares, self.footprint):
            gap = (db.Region(piece).edges() & inner).length() + 2 * reach
            defects.append(f"{self.named()} leaves a gap of {gap * self.dbu:.3f} um between contacts "
                           f"at {self.place(centre(piece.bbox()))}, more than {CONTACT_GAP_UM:g} um")
        return defects or [f"{self.named()} is not contacted all round"]

    # Metal1 on the ring must close the loop. Stretches without it are found
    # with Metal1 grown past its inset, then shown to the Metal1 edge.
    def metal(self, layers):
        ring = db.Region(self.ring)
        if ring_round(layers.metal1 & ring, self.footprint) is not None:
            return []
        reach = round(METAL_REACH_UM / self.dbu)
        bare = ring - layers.metal1.sized(reach)
        defects = [f"{self.named()} has no Metal1 "
                   f"{self.along(stretch(piece, self.middle, reach, layers.metal1))}"
                   for piece in cutting(ring, bare, self.footprint)]
        return defects or [f"{self.named()} is not covered by Metal1 all round"]


# A region closed by growing and shrinking bridges the gaps of an open ring.
# The bridges that each alone close it are the places where it is open. The
# closed polygon may take in tie rows near the ring, so only the places are
# shown. Closing also fills holes under twice its reach, so an open ring that
# tight shows as no ring at all.
def bridged(ties, footprint, dbu):
    reach = round(CLOSING_UM / dbu)
    return ring_round(ties.sized(reach).sized(-reach), footprint)


def open_ring(label, ties, footprint, dbu, about):
    closed = bridged(ties, footprint, dbu)
    if closed is None:
        return f"no closed {label} ring {about}"
    whole = db.Region(closed[0])
    places = sorted((centre(piece.bbox()) for piece in (whole - ties).each()
                     if ring_round(whole - db.Region(piece), footprint) is None), key=lambda p: (p.x, p.y))
    where = " and ".join(f"({point.x * dbu:.3f}, {point.y * dbu:.3f})" for point in places)
    return f"{label} ring {about} is open" + (f" at {where}" if where else "")


# The ring nearest the footprint, closed or open. Its inner edge is the hole
# of the innermost ring after closing, and its ties are those on that edge. A
# closed ring further out then cannot stand in for an open one next to the
# switch. Returns the closed ring, or None with the ties of the open one.
def nearest_ring(ties, footprint, dbu):
    inner = bridged(ties, footprint, dbu)
    if inner is None:
        return ring_round(ties, footprint), ties
    hole, reach = db.Region(inner[1]), round(EDGE_UM / dbu)
    near = ties.interacting(hole.sized(reach) - hole.sized(-reach))
    return ring_round(near, footprint), near


# ------------------------------------------------------------------------------
# Rings each switch needs
# ------------------------------------------------------------------------------
# An NMOS needs a P+ ring on vss round its diffusion. A PMOS needs two, as
# the layout draws them: an N+ ring on its own well net round its diffusion
# inside the well, and a P+ ring on vss round the whole well.
def needs(switch, layers):
    fingers = markers(switch["points"])
    diffusion = layers.activ.interacting(fingers)
    if switch["kind"] == "NMOS":
        return [("P+", layers.p_tie, diffusion, "vss", "vss", "round it")], []
    wells = layers.nwell.interacting(fingers)
    if wells.is_empty():
        return [], ["lies in no n-well"]
    well_net = net_at(layers.extraction, "nwell", switch["points"][0])
    return [("N+", layers.n_tie, diffusion, well_net, f"the well net {well_net}", "round it"),
            ("P+", layers.p_tie, wells, "vss", "vss", "round its well")], []


def judge(switch, layers, dbu):
    required, defects = needs(switch, layers)
    rings = []
    for label, ties, footprint, net, shown, about in required:
        closed, near = nearest_ring(ties, footprint, dbu)
        if closed is None:
            defects.append(open_ring(label, near, footprint, dbu, about))
            continue
        ring = Ring(label, closed, footprint, dbu)
        layer = "p_sd" if label == "P+" else "n_sd"
        found = net_at(layers.extraction, layer, inner_point(ring.ring))
        rings.append(f"{label} ring on {found} {ring.span(ring.box)}")
        defects += ring.contacts(layers)
        defects += ring.metal(layers)
        if found != net:
            defects.append(f"{ring.named()} is on {found}, not on {shown}")
    return rings, defects


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(found, dbu):
    ringed = defects_total = 0
    for switch, rings, defects in found:
        points = switch["points"]
        x = sum(p.x for p in points) / len(points) * dbu
        y = sum(p.y for p in points) / len(points) * dbu
        print(f"switch  {switch['name']}  {counted(len(points), 'finger')} at ({x:.3f}, {y:.3f}): "
              f"{', '.join(rings) if rings else 'no ring'}")
        for defect in defects:
            print(f"guard_rings  defect  {switch['name']}: {defect}")
        ringed += not defects
        defects_total += len(defects)
    print(f"summary  {counted(len(found), 'switch', 'switches')}, {ringed} ringed, "
          f"{counted(defects_total, 'defect')}")
    return defects_total == 0


def main(argv):
    parser = argparse.ArgumentParser(prog="guard_rings.py")
    parser.add_argument("gds")
    options = parser.parse_args(argv)

    def work():
        layout, top, extraction = extract(options.gds, wells=True)
        circuit = extraction.netlist().circuit_by_name(top.name)
        layers = Layers(extraction)
        found = []
        for switch in switches(options.gds, circuit, layout.dbu):
            rings, defects = judge(switch, layers, layout.dbu)
            found.append((switch, rings, defects))
        return report(found, layout.dbu)
    return guarded("guard_rings", options.gds, work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

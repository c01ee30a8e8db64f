# ==============================================================================
# guard_rings_cases.py    Small switches and rings for the guard ring tests
# ==============================================================================
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL, METAL1 = 1, 5, 6, 7, 14, 31, 8
LABEL_DATATYPE = 25
DBU = 0.001

# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------
PITCH       = 0.34      # contact pitch along the middle of a ring
HALF_WIDTH  = 0.20      # half the ring width
CUT_HALF    = 0.08      # half a contact
METAL_INSET = 0.07      # Metal1 inside the diffusion edges
PSD_GROWTH  = 0.03      # pSD past the diffusion of a P+ ring


def area(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(layer, 0)).insert(area(x1, y1, x2, y2))


def label(cell, net, x, y):
    cell.shapes(cell.layout().layer(METAL1, LABEL_DATATYPE)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def pad(cell, net, x, y):
    box(cell, CONT, x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF)
    box(cell, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    if net:
        label(cell, net, x, y)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One finger 1.0 um wide and 0.5 um long with its diffusion from x y to
# x + 2 y + 1, its gate pad above the diffusion. A PMOS lies under pSD and
# gets its n-well from the case.
def mos(cell, kind, x, y, source, drain, gate):
    box(cell, ACTIV, x, y, x + 2.0, y + 1.0)
    box(cell, GATPOLY, x + 0.75, y - 0.18, x + 1.25, y + 1.7)
    box(cell, GATPOLY, x + 0.7, y + 1.3, x + 1.3, y + 1.7)
    if kind == "PMOS":
        box(cell, PSD, x - 0.2, y - 0.2, x + 2.2, y + 1.2)
    pad(cell, source, x + 0.35, y + 0.5)
    pad(cell, drain, x + 1.65, y + 0.5)
    pad(cell, gate, x + 1.0, y + 1.5)


# N+ tie pad in an n-well
def tie(cell, net, x, y):
    box(cell, ACTIV, x - 0.25, y - 0.3, x + 0.25, y + 0.3)
    box(cell, NSD, x - 0.35, y - 0.4, x + 0.35, y + 0.4)
    pad(cell, net, x, y)


def frame(x1, y1, x2, y2, width):
    return area(x1, y1, x2, y2) - area(x1 + width, y1 + width, x2 - width, y2 - width)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
# A ring 0.4 um wide round the middle line from x y, across and up counted
# in contact pitches. Contacts sit on the middle line at every pitch. Options
# make the defects:
#   cut          y1 y2 of a gap through every layer of the right side
#   contact_gap  edge to edge space of two contacts on the right side, um
#   corner_gap   the same round the lower right corner, along the inner edge
#   bare         no Metal1 over the right side
#   contacts     "none" or "one", at the lower left corner
def ring(cell, kind, net, x, y, across, up, cut=None, contact_gap=None, corner_gap=None, bare=False,
         contacts="all"):
    x2, y2 = x + across * PITCH, y + up * PITCH
    diffusion = frame(x - HALF_WIDTH, y - HALF_WIDTH, x2 + HALF_WIDTH, y2 + HALF_WIDTH, 2 * HALF_WIDTH)
    grown = HALF_WIDTH + PSD_GROWTH
    implant = frame(x - grown, y - grown, x2 + grown, y2 + grown, 2 * grown)

    # Metal1
    inner = HALF_WIDTH - METAL_INSET
    metal = area(x - inner, y - inner, x2 + inner, y + inner)
    metal += area(x - inner, y2 - inner, x2 + inner, y2 + inner)
    metal += area(x - inner, y - inner, x + inner, y2 + inner)
    if not bare:
        metal += area(x2 - inner, y - inner, x2 + inner, y2 + inner)

    # Contacts
    centres = [(x + i * PITCH, y) for i in range(across + 1)]
    centres += [(x + i * PITCH, y2) for i in range(across + 1)]
    centres += [(x, y + j * PITCH) for j in range(1, up)]
    right = [y + j * PITCH for j in range(1, up)]
    if contact_gap is not None:
        low = y + 2 * PITCH
        high = low + 2 * CUT_HALF + contact_gap
        right = [yc for yc in right if yc <= low + 1e-9 or yc >= high + PITCH - 1e-9] + [high]
    centres += [(x2, yc) for yc in right]
    if corner_gap is not None:
        reach = corner_gap / 2 + CUT_HALF + HALF_WIDTH
        centres = [(xc, yc) for xc, yc in centres if abs(xc - x2) + abs(yc - y) >= reach + PITCH - 1e-9]
        centres += [(x2 - reach, y), (x2, y + reach)]
    if contacts == "one":
        centres = centres[:1]
    elif contacts == "none":
        centres = []
    cuts = db.Region()
    for xc, yc in centres:
        cuts += area(xc - CUT_HALF, yc - CUT_HALF, xc + CUT_HALF, yc + CUT_HALF)

    if cut is not None:
        gap = area(x2 - 0.5, cut[0], x2 + 0.5, cut[1])
        diffusion, implant, metal = diffusion - gap, implant - gap, metal - gap
        cuts = cuts.not_interacting(gap)

    layout = cell.layout()
    cell.shapes(layout.layer(ACTIV, 0)).insert(diffusion)
    cell.shapes(layout.layer(PSD if kind == "P+" else NSD, 0)).insert(implant)
    cell.shapes(layout.layer(METAL1, 0)).insert(metal)
    cell.shapes(layout.layer(CONT, 0)).insert(cuts)
    label(cell, net, (x + x2) / 2, y)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# NMOS on outp from 0 0 to 2 1, its P+ ring from -1.7 -1.7 to 3.8 3.46
def nmos(net="vss", **options):
    def draw(cell):
        mos(cell, "NMOS", 0.0, 0.0, "nbot", "outp", "gp")
        ring(cell, "P+", net, -1.5, -1.5, 15, 14, **options)
    return draw


# PMOS on outp with its N+ ring on ptop inside its well and a P+ ring on
# vss round the well
def pmos(n_ring=True, well=True):
    def draw(cell):
        mos(cell, "PMOS", 0.0, 0.0, "ptop", "outp", "gp")
        if n_ring:
            ring(cell, "N+", "ptop", -1.5, -1.5, 15, 14)
        if well:
            box(cell, NWELL, -2.2, -2.2, 4.3, 3.96)
        ring(cell, "P+", "vss", -3.5, -3.5, 27, 26)
    return draw


# The PMOS well holds a ptop tie. The N+ ring round it lies in a separate
# n-well annulus on vdd, 0.22 um clear of the PMOS well.
def foreign_well(cell):
    mos(cell, "PMOS", 0.0, 0.0, "ptop", "outp", "gp")
    box(cell, NWELL, -0.6, -0.6, 3.2, 1.6)
    tie(cell, "ptop", 2.7, 0.5)
    ring(cell, "N+", "vdd", -2.0, -2.0, 18, 16)
    cell.shapes(cell.layout().layer(NWELL, 0)).insert(frame(-2.7, -2.7, 4.82, 4.14, 1.4))
    ring(cell, "P+", "vss", -4.0, -4.0, 30, 28)


# NMOS on outp from 0 0 and on outn from 8 0, the one on the given side
# ringed, or both on outp with their own gates and rings
def pair(ringed):
    def draw(cell):
        second, gates = ("outp", ("ga", "gb")) if ringed == "both" else ("outn", ("gp", "gn"))
        mos(cell, "NMOS", 0.0, 0.0, "nbot", "outp", gates[0])
        mos(cell, "NMOS", 8.0, 0.0, "nbot", second, gates[1])
        if ringed != "right":
            ring(cell, "P+", "vss", -1.5, -1.5, 15, 14)
        if ringed != "left":
            ring(cell, "P+", "vss", 6.5, -1.5, 15, 14)
    return draw


# NMOS on outp in two P+ rings 0.64 um apart, the inner or the outer one on
# vdd or cut open on its right side
def nested(inner, outer, inner_cut=None, outer_cut=None):
    def draw(cell):
        nmos(inner, cut=inner_cut)(cell)
        ring(cell, "P+", outer, -2.5, -2.5, 21, 20, cut=outer_cut)
    return draw


def no_switch(cell):
    mos(cell, "NMOS", 0.0, 0.0, "nbot", "out", "gp")
    ring(cell, "P+", "vss", -1.5, -1.5, 15, 14)


def two_tops(cell):
    nmos()(cell)
    nmos()(cell.layout().create_cell("other"))


CASES = {
    "nmos_ring":        nmos(),
    "pmos_rings":       pmos(),
    "open":             nmos(cut=(0.03, 1.05)),
    "open_2.95":        nmos(cut=(-0.9, 2.05)),
    "open_3.05":        nmos(cut=(-0.9, 2.15)),
    "contact_gap_2.05": nmos(contact_gap=2.05),
    "contact_gap_2.00": nmos(contact_gap=2.00),
    "contact_gap_1.95": nmos(contact_gap=1.95),
    "corner_gap_2.05":  nmos(corner_gap=2.05),
    "corner_gap_1.95":  nmos(corner_gap=1.95),
    "no_contacts":      nmos(contacts="none"),
    "one_contact":      nmos(contacts="one"),
    "bare_side":        nmos(bare=True),
    "on_vdd":           nmos(net="vdd"),
    "foreign_well":     foreign_well,
    "p_ring_only":      pmos(n_ring=False),
    "no_well":          pmos(n_ring=False, well=False),
    "left_ringed":      pair("left"),
    "right_ringed":     pair("right"),
    "shared_output":    pair("both"),
    "inner_on_vdd":     nested("vdd", "vss"),
    "outer_on_vdd":     nested("vss", "vdd"),
    "inner_open":       nested("vss", "vss", inner_cut=(0.03, 1.05)),
    "outer_open":       nested("vss", "vss", outer_cut=(0.03, 1.05)),
    "no_switch":        no_switch,
    "empty":            lambda cell: None,
    "two_tops":         two_tops,
}


def main(name, path):
    layout = db.Layout()
    layout.dbu = DBU
    CASES[name](layout.create_cell("case"))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        raise SystemExit("usage: guard_rings_cases.py CASE GDS, CASE one of " + " ".join(sorted(CASES)))
    main(*sys.argv[1:])

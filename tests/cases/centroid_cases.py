# ==============================================================================
# centroid_cases.py    Small arrays for the centroid check's tests
# ==============================================================================
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------
# Each finger is an island of Activ crossed by GatPoly, with a contact and a
# labelled Metal1 pad on its source, its drain and its gate. The check names
# nets by the top cell's labels, so equal labels stand for one net.
W, L = 2.0, 0.5
PITCH = L + 1.2

ROLES = {
    "dummy":     ("NMOS", "vss", "vss", "vss"),
    "tail":      ("NMOS", "ibias", "vss", "nbot"),
    "diode":     ("NMOS", "ibias", "vss", "ibias"),
    "sense":     ("NMOS", "vcms", "otail", "omirror"),
    "reference": ("NMOS", "vref", "otail", "vcmfb"),
}


def finger(layout, cell, role, x, y):
    kind, gate, source, drain = ROLES[role]
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
    def pad(xc, yc, net):
        box(6, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(8, xc - 0.13, yc - 0.13, xc + 0.13, yc + 0.13)
        cell.shapes(layout.layer(8, 25)).insert(db.DText(net, db.DTrans(db.DVector(xc, yc))))
    box(1, x - L / 2 - 0.5, y - W / 2, x + L / 2 + 0.5, y + W / 2)
    box(5, x - L / 2, y - W / 2 - 0.3, x + L / 2, y + W / 2 + 0.6)
    if kind == "PMOS":
        box(14, x - L / 2 - 0.7, y - W / 2 - 0.2, x + L / 2 + 0.7, y + W / 2 + 0.2)
    pad(x - L / 2 - 0.3, y, source)
    pad(x + L / 2 + 0.3, y, drain)
    pad(x, y + W / 2 + 0.4, gate)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Each case is a list of rows, a row being its height and (role, x) pairs
def mirror(diode_x, right_dummy=True):
    row = [("dummy", -3 * PITCH), ("tail", -2 * PITCH), ("diode", diode_x), ("tail", 2 * PITCH)]
    if right_dummy:
        row.append(("dummy", 3 * PITCH))
    return (0.0, row)


def pair(offset):
    return (10.0, [("dummy", -4 * PITCH), ("sense", -2 * PITCH + offset), ("reference", -PITCH),
                   ("reference", PITCH), ("sense", 2 * PITCH + offset), ("dummy", 4 * PITCH)])


CASES = {
    "centred":        [mirror(0.0)],
    "moved":          [mirror(PITCH)],
    "under":          [mirror(0.045)],
    "over":           [mirror(0.055)],
    "no_dummy":       [mirror(0.0, right_dummy=False)],
    "mirror_worst":   [mirror(0.4), pair(0.1)],
    "pair_worst":     [mirror(0.1), pair(0.4)],
}


def main(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    if name != "empty":
        for y, row in CASES[name]:
            for role, x in row:
                finger(layout, top, role, x, y)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3 or (sys.argv[1] not in CASES and sys.argv[1] != "empty"):
        raise SystemExit("usage: centroid_cases.py CASE GDS, CASE one of " + " ".join(sorted(CASES)) + " empty")
    main(*sys.argv[1:])

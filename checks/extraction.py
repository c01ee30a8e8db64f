# ==============================================================================
# extraction.py    GDS reading, net extraction and exit codes for the checks
# ==============================================================================
import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
# IHP SG13G2 GDS numbers, drawing datatype 0 and labels on datatype 25
ACTIV, GATPOLY, CONT, PSD, NWELL = 1, 5, 6, 14, 31
METALS = [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4"), (67, "Metal5"), (126, "TopMetal1")]
VIAS = [19, 29, 49, 66, 125]
LABEL_DATATYPE = 25


class Failure(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def read_layout(path):
    if not os.path.isfile(path):
        raise Failure(f"cannot read {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"{path} is not a GDS file: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# Only the top cell's labels name nets, because the kit's device cells carry
# labels of their own. Each label binds to its own metal alone, so that a
# label drawn over a plate of another metal does not join the two nets. Source
# and drain are Activ minus GatPoly, so that each channel keeps the nets of
# its two ends apart.
#
# With wells, each n-well takes the net of its N+ ties, the Activ inside it
# that pSD does not cover. PMOS source and drain lie under pSD and stay off
# the well, so a well meets its PMOS nets only through the wiring.
def extract(path, wells=False):
    layout, top = read_layout(path)
    labels = {}
    for number, _ in METALS:
        labels[number] = layout.layer()
        for shape in top.shapes(layout.layer(number, LABEL_DATATYPE)).each():
            if shape.is_text():
                top.shapes(labels[number]).insert(shape.text)
    top.flatten(-1, True)

    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    def drawn(number):
        return extraction.make_layer(layout.layer(number, 0), f"layer{number}")
    activ, poly, cont, psd = drawn(ACTIV), drawn(GATPOLY), drawn(CONT), drawn(PSD)
    metals = [drawn(number) for number, _ in METALS]
    vias = [drawn(number) for number in VIAS]
    texts = [extraction.make_text_layer(labels[number], f"{name}_labels") for number, name in METALS]

    # Devices
    gate = activ & poly
    diffusion = activ - poly
    n_gate, p_gate = gate - psd, gate & psd
    n_diffusion, p_diffusion = diffusion - psd, diffusion & psd
    for region, name in ((n_gate, "n_gate"), (p_gate, "p_gate"), (n_diffusion, "n_sd"), (p_diffusion, "p_sd")):
        extraction.register(region, name)
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": n_diffusion, "G": n_gate, "P": poly})
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": p_diffusion, "G": p_gate, "P": poly})

    # Connectivity
    stack = [poly, cont, metals[0], vias[0], metals[1], vias[1], metals[2], vias[2], metals[3],
             vias[3], metals[4], vias[4], metals[5]]
    for lower, upper in zip(stack, stack[1:]):
        extraction.connect(lower)
        extraction.connect(upper)
        extraction.connect(lower, upper)
    for region in (n_diffusion, p_diffusion):
        extraction.connect(region)
        extraction.connect(region, cont)
    for metal, text in zip(metals, texts):
        extraction.connect(metal, text)

    # Wells
    if wells:
        nwell = extraction.make_layer(layout.layer(NWELL, 0), "nwell")
        tie = n_diffusion & nwell
        extraction.register(tie, "n_tie")
        extraction.connect(nwell)
        extraction.connect(tie)
        extraction.connect(nwell, tie)
        extraction.connect(tie, n_diffusion)

    extraction.extract_netlist()
    return layout, top, extraction


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def counted(number, noun, plural=None):
    return f"{number} {noun}" if number == 1 else f"{number} {plural or noun + 's'}"


# Exit code of a check's work: 0 where it passes, 1 where it fails, stops on a
# Failure or crashes, the last two printed under the check's name
def guarded(name, subject, work):
    try:
        return 0 if work() else 1
    except Failure as failure:
        print(f"{name}: {failure}")
        return 1
    except Exception as error:
        print(f"{name}: crashed on {subject}: {type(error).__name__}: {error}")
        return 1

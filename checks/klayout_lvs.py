# ==============================================================================
# klayout_lvs.py    Inputs and verdict of the kit's KLayout LVS deck
# ==============================================================================
import argparse
import os
import sys
from collections import Counter

import klayout.db as db

from extraction import Failure, counted, guarded, read_layout

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# Element letter and net count of each kit device that the engine writes as a
# subcircuit call
DEVICES = {
    "sg13_hv_nmos": ("M", 4),
    "sg13_hv_pmos": ("M", 4),
    "rhigh":        ("R", 3),
    "cap_cmim":     ("C", 2),
}


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
# The deck's reader makes devices of element lines only, and with subcircuit
# calls of the kit's devices its schematic side stays empty, so each call is
# written as the element it stands for.
def logical_lines(path):
    if not os.path.isfile(path):
        raise Failure(f"cannot read {path}")
    lines = []
    with open(path, encoding="utf-8", errors="replace") as source:
        for number, line in enumerate(source, 1):
            text = line.strip()
            if text.startswith("+"):
                if not lines:
                    raise Failure(f"{path} line {number}: continuation without a line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            else:
                lines.append((number, text))
    return lines


def element(path, number, text):
    name, *fields = text.split()
    models = [i for i, field in enumerate(fields) if field.lower() in DEVICES]
    if len(models) != 1:
        raise Failure(f"{path} line {number}: {name} calls no kit device that the deck reads as an element")
    nets, model, parameters = fields[:models[0]], fields[models[0]], fields[models[0] + 1:]
    letter, count = DEVICES[model.lower()]
    if len(nets) != count:
        raise Failure(f"{path} line {number}: {name} has {len(nets)} nets, {model} takes {count}")
    if any("=" not in parameter for parameter in parameters):
        raise Failure(f"{path} line {number}: {name} has a parameter without a value")
    rest = name[1:]
    if not rest.upper().startswith(letter):
        rest = letter + rest
    return " ".join([rest] + nets + [model] + parameters)


def schematic(path):
    out = []
    top = None
    inside = False
    for number, text in logical_lines(path):
        word = text.split()[0].lower() if text else ""
        if not text or text.startswith("*"):
            out.append(text)
        elif word == ".subckt":
            if top is not None:
                raise Failure(f"{path} line {number}: a second subcircuit, the deck's input holds one")
            top, inside = text.split()[1], True
            out.append(text)
        elif word == ".ends" and inside:
            inside = False
            out.append(text)
        elif inside and word.startswith("x"):
            out.append(element(path, number, text))
        else:
            raise Failure(f"{path} line {number}: unparsed line: {text}")
    if top is None or inside:
        raise Failure(f"{path} holds no complete subcircuit")
    return top, "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# In its flat mode the deck takes every label of the hierarchy as a net name,
# so the pin labels S, D and G of the kit's device cells rename the top
# nets. Only the top cell's labels stay. The deck's own purge then drops the
# shorted dummies, which it can see only in a flat netlist.
def layout(path, target):
    drawn, top = read_layout(path)
    removed = 0
    cells = 0
    for cell in drawn.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        count = 0
        for index in drawn.layer_indexes():
            shapes = cell.shapes(index)
            texts = list(shapes.each(db.Shapes.STexts))
            for text in texts:
                shapes.erase(text)
            count += len(texts)
        removed += count
        cells += 1 if count else 0
    kept = sum(1 for index in drawn.layer_indexes() for _ in top.shapes(index).each(db.Shapes.STexts))
    if kept == 0:
        raise Failure(f"{path} holds no label in its top cell {top.name}")
    drawn.write(target)
    return top.name, kept, removed, cells


def inputs(gds, spice, folder):
    subcircuit, text = schematic(spice)
    os.makedirs(folder, exist_ok=True)
    top, kept, removed, cells = layout(gds, os.path.join(folder, f"{subcircuit}.gds"))
    if top != subcircuit:
        raise Failure(f"{gds} has top cell {top}, {spice} the subcircuit {subcircuit}")
    with open(os.path.join(folder, f"{subcircuit}.cdl"), "w", encoding="utf-8") as target:
        target.write(f"* Written by checks/klayout_lvs.py from {os.path.basename(spice)}, do not edit\n")
        target.write(text)
    print(f"klayout_lvs  inputs  {counted(kept, 'label')} of {top} kept, "
          f"{counted(removed, 'label')} of {counted(cells, 'device cell')} removed")
    return True


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------
MATCH    = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


def deck_lines(log):
    if not os.path.isfile(log):
        raise Failure(f"cannot read {log}")
    with open(log, encoding="utf-8", errors="replace") as source:
        found = [line.rstrip("\n") for line in source if MATCH in line or MISMATCH in line]
    if not found:
        raise Failure(f"{log} holds no comparison result")
    return found


def named(item, kind):
    if item is None:
        return "(none)"
    if kind == "circuit":
        return item.name
    return item.name() if kind == "pin" else item.expanded_name()


def verdict(folder, top):
    log = os.path.join(folder, f"{top}.log")
    database = os.path.join(folder, f"{top}.lvsdb")
    found = deck_lines(log)
    if not os.path.isfile(database):
        raise Failure(f"cannot read {database}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(database)
    except RuntimeError as error:
        raise Failure(f"{database} is not an LVS database: {str(error).splitlines()[0]}")
    cross = lvs.xref()
    if cross is None:
        raise Failure(f"{database} holds no comparison")

    # Device counts
    classes = {}
    for side, netlist in (("layout", lvs.netlist()), ("schematic", lvs.reference)):
        circuits = [c for c in netlist.each_circuit() if c.name.lower() == top.lower()] if netlist else []
        if not circuits:
            raise Failure(f"{database} holds no {side} circuit {top}")
        for device in circuits[0].each_device():
            classes.setdefault(device.device_class().name.lower(), Counter())[side] += 1
    for name in sorted(classes):
        print(f"klayout_lvs  devices  {name:<13} layout {classes[name]['layout']:>3}  "
              f"schematic {classes[name]['schematic']:>3}")

    # Pairs
    status = db.NetlistCrossReference.Match
    misses = 0
    paired = 0
    counts = Counter()
    unpinned = []
    for pair in cross.each_circuit_pair():
        paired += 1
        if pair.status() != status:
            misses += 1
            print(f"klayout_lvs  mismatch  circuit {named(pair.first(), 'circuit')} against "
                  f"{named(pair.second(), 'circuit')}")
        for kind, each in (("device", cross.each_device_pair), ("net", cross.each_net_pair),
                           ("pin", cross.each_pin_pair)):
            for item in each(pair):
                if item.first() is not None and item.second() is not None:
                    counts[kind] += 1
                if item.status() != status:
                    misses += 1
                    print(f"klayout_lvs  mismatch  {kind} {named(item.first(), kind)} against "
                          f"{named(item.second(), kind)}")
                elif kind == "pin" and item.second() is None:
                    unpinned.append(named(item.first(), kind))
    if paired == 0:
        raise Failure(f"{database} pairs no circuit")

    # Internal nets labelled in the layout, such as vcms, are pins there alone
    if unpinned:
        print(f"klayout_lvs  labels  {', '.join(sorted(unpinned))} on matched nets, no pins of the schematic")
    for line in found:
        print(f"klayout_lvs  deck  {line.split(' : ', 1)[-1]}")
    matched = misses == 0 and all(MATCH in line for line in found)
    word = "match" if matched else "do not match"
    print(f"summary  {top} netlists {word}, {counts['device']} devices, {counts['net']} nets and "
          f"{counts['pin']} pins paired, {misses} mismatches")
    return matched


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="klayout_lvs.py")
    commands = parser.add_subparsers(dest="command", required=True)
    prepare = commands.add_parser("inputs")
    prepare.add_argument("gds")
    prepare.add_argument("spice")
    prepare.add_argument("folder")
    judge = commands.add_parser("verdict")
    judge.add_argument("folder")
    judge.add_argument("top")
    options = parser.parse_args(argv)
    if options.command == "inputs":
        return guarded("klayout_lvs", options.gds, lambda: inputs(options.gds, options.spice, options.folder))
    return guarded("klayout_lvs", options.folder, lambda: verdict(options.folder, options.top))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

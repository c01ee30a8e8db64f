# ==============================================================================
# centroid.py    Centroids and end dummies of the matched arrays
# ==============================================================================
import argparse
import math
import os
import sys

from extraction import Failure, extract

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
LIMIT_UM = 0.05     # most distance between the centroids of a group
ROW_GAP_UM = 10.0   # gate edges further apart end a row: islands stand under 4 um apart
SAME_UM = 0.005     # one row shares its gate centre height to this
GROUPS = ["mirror", "ota_tail", "pair", "load", "top"]


# ------------------------------------------------------------------------------
# Fingers from the GDS
# ------------------------------------------------------------------------------
# Every gate is a finger, with its class, centre, size and the nets of its
# gate and its two diffusions
def fingers(path):
    layout, top, extraction = extract(path)
    circuit = extraction.netlist().circuit_by_name(top.name)
    found = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
        names = [net.expanded_name() if net is not None else "-" for net in nets]
        found.append({
            "kind": device.device_class().name,
            "x": device.trans.disp.x, "y": device.trans.disp.y,
            "w": round(device.parameter("W"), 4), "l": round(device.parameter("L"), 4),
            "gate": names[0], "ends": (names[1], names[2]),
        })
    if not found:
        raise Failure(f"{path} holds no transistor")
    return found


# ------------------------------------------------------------------------------
# Matched groups by their nets
# ------------------------------------------------------------------------------
def other_end(finger, net):
    first, second = finger["ends"]
    return second if first == net else first


def is_dummy(finger):
    rail = "vss" if finger["kind"] == "NMOS" else "vdd"
    return finger["gate"] == rail and finger["ends"] == (rail, rail)


# The devices of each group, each a role with its fingers. ibias, vcms, vref,
# vss and vdd are labelled in the top cell. otail is the net that the two
# sides of the input pair share, omirror and vcmfb are their drains.
def classify(all_fingers):
    def where(kind, test):
        return [finger for finger in all_fingers if finger["kind"] == kind and test(finger)]

    roles = {}
    roles["pair_sense"] = where("NMOS", lambda f: f["gate"] == "vcms")
    roles["pair_reference"] = where("NMOS", lambda f: f["gate"] == "vref")
    otail = omirror = vcmfb = None
    if roles["pair_sense"] and roles["pair_reference"]:
        shared = set(roles["pair_sense"][0]["ends"]) & set(roles["pair_reference"][0]["ends"])
        if len(shared) == 1:
            otail = shared.pop()
            omirror = other_end(roles["pair_sense"][0], otail)
            vcmfb = other_end(roles["pair_reference"][0], otail)

    roles["diode"] = where("NMOS", lambda f: f["gate"] == "ibias" and "ibias" in f["ends"])
    roles["ota_tail"] = where("NMOS", lambda f: f["gate"] == "ibias" and otail is not None and otail in f["ends"])
    roles["tail"] = where("NMOS", lambda f: f["gate"] == "ibias" and "ibias" not in f["ends"]
                          and (otail is None or otail not in f["ends"]))
    roles["load_diode"] = where("PMOS", lambda f: omirror is not None and f["gate"] == omirror and omirror in f["ends"])
    roles["load_output"] = where("PMOS", lambda f: omirror is not None and f["gate"] == omirror
                                 and vcmfb is not None and vcmfb in f["ends"])
    roles["top"] = where("PMOS", lambda f: vcmfb is not None and f["gate"] == vcmfb and "vdd" in f["ends"])
    return roles


GROUP_ROLES = {
    "mirror":   ("diode", "tail", "diode against tail"),
    "ota_tail": ("ota_tail", "diode", "ota_tail against diode"),
    "pair":     ("pair_sense", "pair_reference", "sense side against reference side"),
    "load":     ("load_diode", "load_output", "diode side against output side"),
    "top":      ("top", None, "top against the centre of its row"),
}


def centroid(group_fingers):
    return (sum(f["x"] for f in group_fingers) / len(group_fingers),
            sum(f["y"] for f in group_fingers) / len(group_fingers))


# The rows that hold a group's fingers: fingers of one class and size whose
# gate centres share a height, split where neighbouring gates stand further
# apart than ROW_GAP_UM
def rows_of(all_fingers, group_fingers):
    rows = []
    for key in {(f["kind"], f["w"], f["l"], round(f["y"] / SAME_UM)) for f in group_fingers}:
        line = sorted((f for f in all_fingers
                       if (f["kind"], f["w"], f["l"], round(f["y"] / SAME_UM)) == key), key=lambda f: f["x"])
        row = [line[0]]
        for finger in line[1:]:
            if finger["x"] - row[-1]["x"] - finger["l"] > ROW_GAP_UM:
                rows.append(row)
                row = []
            row.append(finger)
        rows.append(row)
    members = {id(f) for f in group_fingers}
    return [row for row in rows if any(id(f) in members for f in row)]


def judge(all_fingers, groups):
    roles = classify(all_fingers)
    results = []
    for group in groups:
        first, second, about = GROUP_ROLES[group]
        own = roles[first]
        other = roles[second] if second else []
        if not own or (second and not other):
            missing = first if not own else second
            results.append((group, about, None, [f"no fingers of {missing}"]))
            continue
        faults = []
        for row in rows_of(all_fingers, own + other):
            for end, finger in (("left", row[0]), ("right", row[-1])):
                if not is_dummy(finger):
                    faults.append(f"a row at y {row[0]['y']:.3f} um has no dummy at its {end} end")
        if second:
            a, b = centroid(own), centroid(other)
        else:
            a = centroid(own)
            row_fingers = [f for row in rows_of(all_fingers, own) for f in row]
            xs = [f["x"] for f in row_fingers]
            ys = [f["y"] for f in row_fingers]
            b = ((min(xs) + max(xs)) / 2.0, (min(ys) + max(ys)) / 2.0)
        distance = math.hypot(a[0] - b[0], a[1] - b[1])
        if distance > LIMIT_UM + 1e-9:
            faults.append(f"centroids {distance:.3f} um apart, more than {LIMIT_UM} um")
        results.append((group, about, distance, sorted(set(faults))))
    return roles, results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(results):
    worst = None
    for group, about, distance, faults in results:
        shown = "-" if distance is None else f"{distance:.4f} um"
        print(f"centroid  {group:9s} {about:36s} {shown:>10s}  {'fail' if faults else 'pass'}")
        for fault in faults:
            print(f"centroid  {group:9s} {fault}")
        if distance is not None and (worst is None or distance > worst[1] or
                                     (distance == worst[1] and group < worst[0])):
            worst = (group, distance)
    failed = [group for group, _, _, faults in results if faults]
    if worst:
        print(f"worst  {worst[0]}  {worst[1]:.4f} um  limit {LIMIT_UM} um")
    print(f"summary  {len(results) - len(failed)} pass, {len(failed)} fail")
    return not failed


def write_positions(path, roles, source):
    with open(path, "w") as channel:
        channel.write(f"# Written by checks/centroid.py from {os.path.basename(source)}\n")
        channel.write("# role x_um y_um w_um l_um\n")
        for role in sorted(roles):
            for finger in sorted(roles[role], key=lambda f: (f["x"], f["y"])):
                channel.write(f"{role} {finger['x']:.3f} {finger['y']:.3f} {finger['w']:g} {finger['l']:g}\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="centroid.py")
    parser.add_argument("gds")
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--positions")
    options = parser.parse_args(argv)
    groups = options.groups.split(",")
    for group in groups:
        if group not in GROUP_ROLES:
            print(f"centroid: no matched group {group}")
            return 1
    try:
        all_fingers = fingers(options.gds)
        roles, results = judge(all_fingers, groups)
    except Failure as failure:
        print(f"centroid: {failure}")
        return 1
    if options.positions:
        write_positions(options.positions, roles, options.gds)
    return 0 if report(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

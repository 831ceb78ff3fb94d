import os
import sys

import klayout.db as kdb

SUPPLY = "vin"

DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# cuts and conductors from the tap upward
STACK = [
    ("licon", (66, 44)),
    ("li1", (67, 20)),
    ("mcon", (67, 44)),
    ("met1", (68, 20)),
    ("via", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
    ("via4", (71, 44)),
    ("met5", (72, 20)),
]

# Magic writes plain labels on datatype 5 and port labels on datatype 16.
LABEL_DATATYPES = (5, 16)
LABELLED = {"li1", "met1", "met2", "met3", "met4", "met5"}


class CheckFailed(Exception):
    pass


def read_top_cell(path):
    if not os.path.isfile(path):
        raise CheckFailed("file not found")

    with open(path, "rb") as stream:
        header = stream.read(4)
    if header != b"\x00\x06\x00\x02":
        raise CheckFailed("not a GDS file (no GDS header record)")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" (position")[0].split(", in file")[0]
        raise CheckFailed(f"unreadable GDS ({reason})")

    tops = layout.top_cells()
    if not tops:
        raise CheckFailed("no cell in the GDS")
    if len(tops) > 1:
        stem = os.path.splitext(os.path.basename(path))[0]
        named = [cell for cell in tops if cell.name == stem]
        if not named:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckFailed(f"several top cells ({names}) and none named {stem}")
        tops = named

    top = tops[0]
    top.flatten(True)
    return layout, top


def polygons(layout, top, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def texts(layout, top, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Texts()
    return kdb.Texts(top.begin_shapes_rec(index))


def microns(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


def inner_point(polygon):
    points = list(polygon.decompose_convex()[0].each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return kdb.Point(x, y)


def find_pass_diffusion(layout, top):
    layers = {name: polygons(layout, top, layer) for name, layer in DRAWING.items()}
    pdiff = layers["diff"] & layers["psdm"] & layers["nwell"]
    gate = pdiff & layers["poly"]
    pass_diffusion = pdiff.interacting(gate)
    if pass_diffusion.is_empty():
        raise CheckFailed("no pass device diffusion (diff under psdm in nwell crossed by poly)")
    return pass_diffusion, gate, layers


def find_rings(layout, pass_diffusion, layers):
    ntap = layers["tap"] & layers["nsdm"] & layers["nwell"]
    if ntap.is_empty():
        raise CheckFailed("no n-tap (tap under nsdm in nwell), so no guard ring")

    # Taps that meet only at a corner do not make a continuous ring.
    ntap.min_coherence = True
    ntap.merge()

    enclosed = ntap.hulls() - ntap
    outside = pass_diffusion - enclosed
    if not outside.is_empty():
        where = microns(layout, outside.bbox().center())
        raise CheckFailed(
            f"n-tap is not a closed ring around the pass device diffusion (diffusion outside the ring near {where})"
        )

    rings = []
    for polygon in ntap.each():
        hole = kdb.Region(polygon).hulls() - kdb.Region(polygon)
        if not pass_diffusion.interacting(hole).is_empty():
            rings.append(polygon)
    return rings


def ring_nets(layout, top, rings):
    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)

    ring_region = kdb.Region()
    for polygon in rings:
        ring_region.insert(polygon)
    l2n.register(ring_region, "ring")
    l2n.connect(ring_region)

    below = ring_region
    conductors = {}
    for name, layer in STACK:
        region = polygons(layout, top, layer)
        l2n.register(region, name)
        l2n.connect(region)
        l2n.connect(below, region)
        conductors[name] = region
        below = region

    label_layers = []
    for name in sorted(LABELLED):
        number = dict(STACK)[name][0]
        for datatype in LABEL_DATATYPES:
            labels = texts(layout, top, (number, datatype))
            index = l2n.register(labels, f"{name}_{datatype}")
            l2n.connect(conductors[name], labels)
            label_layers.append(index)

    l2n.extract_netlist()

    results = []
    for polygon in rings:
        net = l2n.probe_net(ring_region, inner_point(polygon))
        names = set()
        if net is not None:
            for index in label_layers:
                for text in l2n.texts_of_net(net, index, True).each():
                    names.add(text.string)
        results.append((polygon, names))
    return results


def check(path):
    layout, top = read_top_cell(path)
    pass_diffusion, gate, layers = find_pass_diffusion(layout, top)
    rings = find_rings(layout, pass_diffusion, layers)

    for polygon, names in ring_nets(layout, top, rings):
        if SUPPLY not in names:
            where = microns(layout, polygon.bbox().p1)
            net = "an unlabelled net" if not names else "net " + ", ".join(sorted(names))
            raise CheckFailed(f"n-tap ring at {where} is on {net}, not tied to {SUPPLY}")

    gate_width = (gate.edges() - pass_diffusion.edges()).length() / 2 * layout.dbu
    return (
        f"{top.name} has {gate.count()} pass device gate(s), {gate_width:.2f} um wide in total, "
        f"on {pass_diffusion.count()} diffusion region(s) enclosed by "
        f"{len(rings)} continuous n-tap ring(s) tied to {SUPPLY}"
    )


def main():
    if len(sys.argv) != 2:
        print("usage: guard_ring.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = sys.argv[1]
    try:
        summary = check(path)
    except CheckFailed as failure:
        print(f"guard ring check failed: {path}: {failure}", file=sys.stderr)
        return 1
    print(f"guard ring check passed: {path}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

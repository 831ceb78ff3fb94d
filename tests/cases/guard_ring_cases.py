"""Generator of the guard ring test layouts, written into the folder named on the command line."""

import os
import sys

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
}

RING_OUTER = (-4.0, -4.0, 14.0, 10.0)
RING_WIDTH = 1.0
CONTACT_XS = [0.0, 2.0, 4.0, 6.0, 8.0, 10.0]
TIE_X = 8.0


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)


def ring_sides(gap=False):
    left, bottom, right, top = RING_OUTER
    width = RING_WIDTH
    sides = [
        (left, top - width, right, top),
        (left, bottom + width, left + width, top - width),
        (right - width, bottom + width, right, top - width),
    ]
    if gap:
        middle = (left + right) / 2
        sides += [(left, bottom, middle - 0.1, bottom + width), (middle + 0.1, bottom, right, bottom + width)]
    else:
        sides.append((left, bottom, right, bottom + width))
    return sides


def draw_pass_device(drawing, with_gate=True):
    drawing.box("nwell", -6.0, -6.0, 16.0, 12.0)
    drawing.box("hvi", -6.0, -6.0, 16.0, 12.0)
    drawing.box("diff", 0.0, 0.0, 10.0, 6.0)
    drawing.box("psdm", -0.5, -0.5, 10.5, 6.5)
    if with_gate:
        for x in (3.0, 6.5):
            drawing.box("poly", x, -1.0, x + 0.5, 7.0)


def draw_ring(drawing, gap=False):
    for side in ring_sides(gap):
        drawing.box("tap", *side)
        left, bottom, right, top = side
        drawing.box("nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)


def draw_ring_wiring(drawing):
    for side in ring_sides():
        drawing.box("li1", *side)
        drawing.box("met1", *side)
    y = RING_OUTER[1] + RING_WIDTH / 2
    for x in CONTACT_XS:
        drawing.square("licon", x, y, 0.17)
        drawing.square("mcon", x, y, 0.17)


def draw_vin_strap(drawing, tied=True):
    y = RING_OUTER[1] + RING_WIDTH / 2
    if tied:
        drawing.square("via", TIE_X, y, 0.15)
        drawing.square("met2", TIE_X, y, 0.6)
        drawing.square("via2", TIE_X, y, 0.2)
        drawing.square("met3", TIE_X, y, 0.8)
        drawing.square("via3", TIE_X, y, 0.2)
    drawing.box("met4", TIE_X - 1.0, y - 0.5, TIE_X + 1.0, 11.0)
    drawing.box("met4_pin", TIE_X - 1.0, 9.0, TIE_X + 1.0, 11.0)
    drawing.label("met4_pin", "vin", TIE_X, 10.0)


def ring_tied(drawing):
    draw_pass_device(drawing)
    draw_ring(drawing)
    draw_ring_wiring(drawing)
    draw_vin_strap(drawing)


def ring_missing(drawing):
    draw_pass_device(drawing)
    draw_ring_wiring(drawing)
    draw_vin_strap(drawing)


def ring_gap(drawing):
    draw_pass_device(drawing)
    draw_ring(drawing, gap=True)
    draw_ring_wiring(drawing)
    draw_vin_strap(drawing)


def ring_other_net(drawing):
    draw_pass_device(drawing)
    draw_ring(drawing)
    draw_ring_wiring(drawing)
    drawing.label("met1_label", "vbias", 0.0, RING_OUTER[1] + RING_WIDTH / 2)
    draw_vin_strap(drawing, tied=False)


def no_pass_device(drawing):
    draw_pass_device(drawing, with_gate=False)
    draw_ring(drawing)
    draw_ring_wiring(drawing)
    draw_vin_strap(drawing)


CASES = {
    "ring_tied": ring_tied,
    "ring_missing": ring_missing,
    "ring_gap": ring_gap,
    "ring_other_net": ring_other_net,
    "no_pass_device": no_pass_device,
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: guard_ring_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    for name, draw in CASES.items():
        drawing = Drawing("ldo_pass")
        draw(drawing)
        drawing.write(os.path.join(folder, name + ".gds"))

    with open(os.path.join(folder, "garbled.gds"), "w") as garbled:
        garbled.write("this is a text file and not a GDS stream\n")

    # A valid header followed by a cut stream tests the reader's own error path.
    with open(os.path.join(folder, "ring_tied.gds"), "rb") as whole:
        head = whole.read(120)
    with open(os.path.join(folder, "truncated.gds"), "wb") as truncated:
        truncated.write(head)


if __name__ == "__main__":
    main()

# Drawing helpers shared by the hand-placed blocks: kit PCells, wires, vias, pins and taps, in um

import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN = 2
TEXT = 25

GRID = 0.005
WIRE = 0.2      # Metal2 to Metal5
CUT = 0.19      # Via1 to Via4
PAD = 0.29      # Metal1 under a Via1, 0.05 round the cut
LANDING = 0.39  # Metal2 to Metal4 between two cuts, large enough for the minimum area
TAP = 1.0       # tap width; an ntap1 narrower than 1 um breaks NBL.a


def snap(number):
    return round(round(number / GRID) * GRID, 3)


def microns(number):
    return f"{round(number, 3):g}u"


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.variants = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    # shapes

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, y, x1, x2, width=WIRE, end=0.15):
        # Ends reach 0.15 um past the points given, enough to cover a via there. A pair gives
        # the reach at the first point and at the second.
        start, stop = end if isinstance(end, tuple) else (end, end)
        if x1 > x2:
            x1, x2, start, stop = x2, x1, stop, start
        self.rect(layer, x1 - start, y - width / 2, x2 + stop, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE, end=0.15):
        start, stop = end if isinstance(end, tuple) else (end, end)
        if y1 > y2:
            y1, y2, start, stop = y2, y1, stop, start
        self.rect(layer, x - width / 2, y1 - start, x + width / 2, y2 + stop)

    def via(self, x, y, low, high):
        # cuts from metal low up to metal high, with pads on the metals in between
        for level in range(low, high):
            self.square(f"via{level}", x, y, CUT)
            if level > low:
                self.square(f"metal{level}", x, y, LANDING)
        if low == 1:
            self.square("metal1", x, y, PAD)

    # kit cells

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y, mirror=False):
        # mirror turns the cell round its own y axis before it is moved
        transform = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return transform

    def boxes(self, cell, layer):
        found = set()
        index = self.layer(layer)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                box = shape.dbbox()
                found.add((box.left, box.bottom, box.right, box.top))
        return [pya.DBox(*corners) for corners in sorted(found)]

    # ports and taps

    def pin(self, net, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, PIN)).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))
        self.label(net, layer, (x1 + x2) / 2, (y1 + y2) / 2)

    def label(self, net, layer, x, y):
        self.top.shapes(self.layer(layer, TEXT)).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))

    def tap(self, kind, x1, y1, x2, y2):
        # one ptap1 or ntap1 with Metal1 over its contacts
        self.place(self.pcell(kind, w=microns(x2 - x1), l=microns(y2 - y1)), x1, y1)

    def ring(self, kind, box, width=TAP):
        # four taps that do not touch, joined by a Metal1 frame
        gap = 0.3
        self.tap(kind, box.left, box.bottom, box.right, box.bottom + width)
        self.tap(kind, box.left, box.top - width, box.right, box.top)
        self.tap(kind, box.left, box.bottom + width + gap, box.left + width, box.top - width - gap)
        self.tap(kind, box.right - width, box.bottom + width + gap, box.right, box.top - width - gap)
        inset = 0.08
        self.frame("metal1", box.enlarged(-inset, -inset), width - 2 * inset)

    def frame(self, layer, box, width):
        self.rect(layer, box.left, box.bottom, box.left + width, box.top)
        self.rect(layer, box.right - width, box.bottom, box.right, box.top)
        self.rect(layer, box.left, box.bottom, box.right, box.bottom + width)
        self.rect(layer, box.left, box.top - width, box.right, box.top)

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


class Mos:
    # a placed sg13_lv MOS PCell, with its Activ, its Metal1 stripes and its gates left to right

    def __init__(self, drawing, kind, params, left, bottom, mirror=False):
        cell = drawing.pcell(kind, **params)
        activ = pya.DBox()
        for box in drawing.boxes(cell, "activ"):
            activ += box
        # a turned cell keeps its Activ between left and left + width
        x = left + activ.right if mirror else left - activ.left
        transform = drawing.place(cell, x, bottom - activ.bottom, mirror)
        self.drawing = drawing
        self.activ = activ.transformed(transform)
        inside = [box for box in drawing.boxes(cell, "metal1") if box.top <= activ.top + 1e-6]
        self.stripes = sorted({snap(box.transformed(transform).center().x) for box in inside})
        self.gates = sorted(((snap(g.left), snap(g.right)) for g in
                             (box.transformed(transform) for box in drawing.boxes(cell, "poly"))))
        self.gates = sorted(set(self.gates))

    @classmethod
    def half(cls, drawing, kind, params, inner, bottom, side):
        # placed on one side of the centre line x = 0, Activ from inner outward, turned on the left
        activ = pya.DBox()
        for box in drawing.boxes(drawing.pcell(kind, **params), "activ"):
            activ += box
        left = inner if side > 0 else -inner - activ.width()
        return cls(drawing, kind, params, left, bottom, mirror=side < 0)

    def outward(self, side):
        # stripes and gate indices on one side of the centre line, from the centre outward
        stripes = sorted((x for x in self.stripes if side * x > -1e-6), key=lambda x: side * x)
        centres = {k: (left + right) / 2 for k, (left, right) in enumerate(self.gates)}
        gates = sorted((k for k in centres if side * centres[k] > -1e-6), key=lambda k: side * centres[k])
        return stripes, gates

    @property
    def top(self):
        return self.activ.top

    @property
    def bottom(self):
        return self.activ.bottom

    def head(self, gates, up, x=None, reach=0.56, pad=0.3, narrow=False):
        # poly from the gate ends out to a contact, and a Metal1 pad over it; returns the pad centre
        # A narrow head is 0.3 um of poly round the contact, for a long gate whose head would
        # otherwise add its whole length of poly over the well.
        left = min(self.gates[k][0] for k in gates)
        right = max(self.gates[k][1] for k in gates)
        centre = (left + right) / 2 if x is None else x
        if narrow:
            assert left <= centre - 0.15 and centre + 0.15 <= right, "a narrow head must sit on its gate"
            left, right = centre - 0.15, centre + 0.15
        left, right = min(left, centre - 0.15), max(right, centre + 0.15)
        sign = 1 if up else -1
        edge = self.top if up else self.bottom
        self.drawing.rect("poly", left, edge + sign * 0.08, right, edge + sign * reach)
        y = snap(edge + sign * (reach - 0.15))
        self.drawing.square("cont", centre, y, 0.16)
        self.drawing.rect("metal1", centre - pad / 2, y - 0.15, centre + pad / 2, y + 0.15)
        return snap(centre), y

    def stripe(self, x, y):
        # Metal1 of the stripe at x drawn on from the Activ edge to y
        edge = self.top if y > self.top else self.bottom
        self.drawing.rect("metal1", x - 0.08, edge, x + 0.08, y)
        return x

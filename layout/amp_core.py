# amp_core layout: residue amplifier and constant-gm bias from SG13_dev PCells

import os

import pya

# device sizes
SIZES = {
    "XMAN": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMAP": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMRN": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMRP": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMCS": ("pmos", {"w": "28u", "l": "4u", "ng": "14"}),
    "XMEP": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "XMP1": ("pmos", {"w": "20u", "l": "1u", "ng": "2"}),
    "XMN1": ("nmos", {"w": "8u", "l": "1u", "ng": "2"}),
    "XMP2": ("pmos", {"w": "20u", "l": "1u", "ng": "2"}),
    "XMN2": ("nmos", {"w": "8u", "l": "1u", "ng": "2"}),
    "XMTP": ("nmos", {"w": "0.3u", "l": "4u", "ng": "1"}),
    "XMTN": ("nmos", {"w": "0.3u", "l": "4u", "ng": "1"}),
    "XMEN": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "XMSN": ("nmos", {"w": "0.5u", "l": "0.3u", "ng": "1"}),
    "XMSP": ("pmos", {"w": "1u", "l": "0.3u", "ng": "1"}),
    "XM1": ("nmos", {"w": "16u", "l": "2u", "ng": "4"}),
    "XM2": ("nmos", {"w": "64u", "l": "2u", "ng": "16"}),
    "XM3": ("pmos", {"w": "8u", "l": "4u", "ng": "4"}),
    "XM4": ("pmos", {"w": "8u", "l": "4u", "ng": "4"}),
    "XR": ("rppd", {"w": "0.5u", "l": "209u"}),
    "XMS1": ("pmos", {"w": "0.15u", "l": "10u", "ng": "1"}),
    "XMS2": ("pmos", {"w": "0.15u", "l": "10u", "ng": "1"}),
    "XMS3": ("pmos", {"w": "0.15u", "l": "10u", "ng": "1"}),
    "XMS4": ("nmos", {"w": "24u", "l": "2u", "ng": "6"}),
    "XMS5": ("nmos", {"w": "0.5u", "l": "0.5u", "ng": "1"}),
    "XCP": ("cmim", {"w": "25.8u", "l": "25.8u"}),
    "XCN": ("cmim", {"w": "18.2u", "l": "18.2u"}),
}

# MOS drain, gate, source; resistor ends; capacitor top plate, bottom plate
TERMINALS = {
    "XMAN": ("AMPENB", "AMPEN", "VSS"),
    "XMAP": ("AMPENB", "AMPEN", "VDDA"),
    "XMRN": ("RESRSTB", "RESRST", "VSS"),
    "XMRP": ("RESRSTB", "RESRST", "VDDA"),
    "XMCS": ("SRC", "VBP", "VDDA"),
    "XMEP": ("TOP", "AMPENB", "SRC"),
    "XMP1": ("OUTN", "INP", "TOP"),
    "XMN1": ("OUTN", "INP", "BOT"),
    "XMP2": ("OUTP", "INN", "TOP"),
    "XMN2": ("OUTP", "INN", "BOT"),
    "XMTP": ("BOT", "FBP", "TAIL"),
    "XMTN": ("BOT", "FBN", "TAIL"),
    "XMEN": ("TAIL", "AMPEN", "VSS"),
    "XMSN": ("OUTP", "RESRST", "OUTN"),
    "XMSP": ("OUTP", "RESRSTB", "OUTN"),
    "XM1": ("VBN", "VBN", "VSS"),
    "XM2": ("VBP", "VBN", "RS"),
    "XM3": ("VBN", "VBP", "VDDA"),
    "XM4": ("VBP", "VBP", "VDDA"),
    "XR": ("RS", "VSS"),
    "XMS1": ("SU1", "VSS", "VDDA"),
    "XMS2": ("SU2", "VSS", "SU1"),
    "XMS3": ("SU", "VSS", "SU2"),
    "XMS4": ("SU", "VBN", "VSS"),
    "XMS5": ("VBP", "SU", "VBN"),
    "XCP": ("VDDA", "VBP"),
    "XCN": ("VBN", "VSS"),
}

PORTS = ["INP", "INN", "OUTP", "OUTN", "FBP", "FBN", "AMPEN", "RESRST", "VDDA", "VSS"]

# differential nets, routed in mirror image about their own devices
PAIRS = [("OUTN", "OUTP"), ("INP", "INN"), ("FBP", "FBN")]

# pairs drawn as one block, in this order from the n-channel side; the tracks of a pair
# are equally long
BLOCKS = [(("OUTN", "OUTP"), ("INP", "INN"))]

# Amplifier rows: the side that the gate and the drain and source leave on, and the row edge
# that the device keeps to. "in" faces the channel between the two rows.
AMP_SIDES = {
    "XMAN": ("out", "in", "in"), "XMRN": ("in", "out", "out"), "XMEN": ("in", "out", "out"),
    "XMTP": ("out", "out", "out"), "XMTN": ("out", "out", "out"),
    "XMN1": ("in", ("in", "out"), "in"), "XMN2": ("in", ("in", "out"), "in"),
    "XMSN": ("out", "in", "in"),
    "XMAP": ("out", "in", "in"), "XMRP": ("in", "out", "out"), "XMEP": ("in", "out", "out"),
    "XMP1": ("in", ("in", "out"), "in"), "XMP2": ("in", ("in", "out"), "in"),
    "XMSP": ("out", "in", "in"),
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

GRID = 0.005
PITCH = 0.6          # Metal2 tracks
MARGIN = 0.9         # device edge to the nearest track, past a gate head
TRUNK_PITCH = 1.2    # Metal3 trunks
PAIR_PITCH = 2.4     # Metal3 trunks of the differential nets, to anything
WIRE = 0.2           # Metal2 to Metal4
CUT = 0.19           # Via1 to Via4
PIECE_GAP = 0.6      # Activ to Activ in a row
RING_MARGIN = 1.0
MAX_SEGMENT = 40.0   # rppd segment length

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("amp_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


# drawing helpers, in um
def snap(number):
    return round(round(number / GRID) * GRID, 3)


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def drawn(xs):
    # at least 1 um of wire, which keeps a lone via pad above the minimum area
    middle = (min(xs) + max(xs)) / 2
    return snap(min(min(xs), middle - 0.3) - 0.2), snap(max(max(xs), middle + 0.3) + 0.2)


def hwire(layer, y, x1, x2):
    low, high = drawn([x1, x2])
    rect(layer, low, y - WIRE / 2, high, y + WIRE / 2)


def vwire(layer, x, y1, y2):
    rect(layer, x - WIRE / 2, min(y1, y2) - 0.2, x + WIRE / 2, max(y1, y2) + 0.2)


def via(level, x, y):
    square(f"via{level}", x, y, CUT)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
        if level > low:
            square(f"metal{level}", x, y, 0.39)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def value(text):
    return float(text.rstrip("u"))


def microns(number):
    return f"{round(number, 3):g}u"


# PCell variants, one at a time
variants = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def boxes(cell, spec):
    found = set()
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if (info.layer, info.datatype) == spec:
            for shape in cell.shapes(layer_index).each():
                if not shape.is_text():
                    box = shape.dbbox()
                    found.add((box.left, box.bottom, box.right, box.top))
    return [pya.DBox(*corners) for corners in sorted(found)]


# row patterns: (instance, fingers in the piece, mirrored[, rail])
def fingers(name):
    return int(SIZES[name][1]["ng"])


def whole(*names):
    return [(name, fingers(name), False) for name in names]


def common_centroid(a, b, rail):
    order = []
    for _ in range(fingers(a) // 2):
        order += [a, b, b, a]
    if fingers(a) % 2:
        order += [a, b]
    # The first half is turned round. Each outer drain of one device then faces a dummy
    # and each inner drain of the other faces a source, which loads both alike.
    dummy = [(a, 1, False, rail)]
    return dummy + [(name, 1, 2 * i < len(order)) for i, name in enumerate(order)] + dummy


def side_by_side(a, b, rail):
    # a matched pair in mirror image between two dummies, which keep other gates away
    dummy = [(a, 1, False, rail)]
    return dummy + [(a, fingers(a), False), (b, fingers(b), True)] + dummy


def ratio_rows(large, small):
    # the two halves of a 1:4 pair, each row holding the large device split round the small one
    quarter, half = fingers(large) // 4, fingers(small) // 2
    assert quarter * 4 == fingers(large) and half * 2 == fingers(small)
    row = [(large, quarter, False), (small, half, False), (large, quarter, True)]
    return row, [(name, count, not mirrored) for name, count, mirrored in row]


def halves(name):
    return (name, fingers(name) // 2, False), (name, fingers(name) - fingers(name) // 2, True)


def shared_rows(major, *minors):
    # Two rows of one diffusion each, with common gate and source. Fingers of one device
    # pair up on a drain, the minor pairs sit between the major ones, and the second row
    # is the first turned round, so every device has its centroid in the middle.
    gate, source = TERMINALS[major][1:]
    assert all(TERMINALS[name][1:] == (gate, source) for name in minors)
    per_row = {name: fingers(name) // 2 for name in (major,) + minors}
    assert all(count * 2 == fingers(name) for name, count in per_row.items())
    spread = [name for rank in range(max(per_row.values())) for name in minors if rank < per_row[name] // 2]
    order = []
    for rank in range(per_row[major] // 2):
        order.append(major)
        if rank < len(spread):
            order.append(spread[rank])
    order += spread[per_row[major] // 2:]
    stripes = [source]
    for name in order:
        stripes += [TERMINALS[name][0], source]
    stripes += [TERMINALS[name][0] for name in per_row if per_row[name] % 2]
    count = len(stripes) - 1
    return [(major, count, False, None, stripes)], [(major, count, False, None, stripes[::-1])]


class Piece:
    def __init__(self, name, count, mirrored, rail=None, stripes=None):
        kind, params = SIZES[name]
        finger = value(params["w"]) / fingers(name)
        self.cell = pcell(kind, dict(params, w=microns(finger * count), ng=str(count)))
        self.name = name
        self.count = count
        self.mirrored = mirrored
        self.rail = rail
        self.given = stripes
        self.activ = pya.DBox()
        for box in boxes(self.cell, LAYERS["activ"]):
            self.activ += box
        self.local_stripes = boxes(self.cell, LAYERS["metal1"])
        self.local_gates = boxes(self.cell, LAYERS["poly"])
        # gate side, (drain side, source side), row edge
        self.sides = ("up", ("down", "down"), "bottom")

    def nets(self):
        if self.given:
            return self.given, TERMINALS[self.name][1]
        drain, gate, source = (self.rail,) * 3 if self.rail else TERMINALS[self.name]
        stripes = [source if i % 2 == 0 else drain for i in range(self.count + 1)]
        return (stripes[::-1] if self.mirrored else stripes), gate

    def stripe_sides(self):
        drain_side, source_side = self.sides[1]
        stripes, _ = self.nets()
        source = TERMINALS[self.name][2] if not self.rail and not self.given else None
        return [source_side if net == source else drain_side for net in stripes]

    def place(self, x, row_bottom, row_top):
        self.x = snap(x - self.activ.left)
        if self.sides[2] == "top":
            self.y = snap(row_top - self.activ.top)
        else:
            self.y = snap(row_bottom - self.activ.bottom)
        place(self.cell, self.x, self.y)
        shift = pya.DTrans(self.x, self.y)
        self.stripes = [box.transformed(shift) for box in self.local_stripes]
        self.gates = [box.transformed(shift) for box in self.local_gates]
        self.bottom = self.y + self.activ.bottom
        self.top = self.y + self.activ.top

    def gate_strap(self):
        # poly across the gate ends, a contact on each finger, Metal1 over the contacts
        up = self.sides[0] == "up"
        left = min(g.left for g in self.gates)
        right = max(g.right for g in self.gates)
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        sign = 1 if up else -1
        inner = self.top + 0.08 if up else self.bottom - 0.08
        rect("poly", left, inner, right, inner + sign * 0.48)
        centres = [g.center().x for g in self.gates]
        for cx in centres:
            square("cont", cx, inner + sign * 0.29, 0.16)
        rect("metal1", min(centres) - 0.15, inner + sign * 0.16, max(centres) + 0.15, inner + sign * 0.46)
        return snap((min(centres) + max(centres)) / 2), snap(inner + sign * 0.41)


class Channel:
    # Metal2 tracks between two rows; pins come from the row below ("lower") or above ("upper")
    def __init__(self):
        self.pins = []
        self.taps = {}
        self.y = {}

    def nets(self):
        return list(dict.fromkeys(net for net, _, _, _ in self.pins))

    def xs(self, net):
        return [x for n, x, _, _ in self.pins if n == net] + self.taps.get(net, [])

    def pack(self):
        # Nets from the upper row sit above the nets that join both rows, and those above
        # the nets from the lower row, wherever their spans overlap. Nets whose wires are
        # 0.4 um apart or more may share a track.
        origins = {}
        for net, _, origin, _ in self.pins:
            origins.setdefault(net, set()).add(origin)
        for net in self.taps:
            origins.setdefault(net, set())
        zone = {net: 1 if len(o) != 1 else (2 if "upper" in o else 0) for net, o in origins.items()}
        span = {net: drawn(self.xs(net)) for net in origins}
        groups = []
        for outside, inside in BLOCKS:
            present = [net for net in outside + inside if net in origins]
            if len(present) < 4:
                continue
            for pair in (outside, inside):
                both = span[pair[0]] + span[pair[1]]
                for net in pair:
                    span[net] = (min(both), max(both))
            groups.append((0, [outside[1], inside[1], inside[0], outside[0]]))
        grouped = {net for _, group in groups for net in group}
        groups += [(1, [net]) for net in origins if net not in grouped]
        groups.sort(key=lambda g: (zone[g[1][0]], g[0], span[g[1][0]][0] - span[g[1][0]][1], g[1][0]))
        groups = [group for _, group in groups]

        lines = []   # per track: list of (low, high, net)
        self.track = {}

        def clear(line, low, high):
            return all(high + 0.4 <= a or b + 0.4 <= low for a, b, _ in line)

        for group in groups:
            floor = 0
            for net, level in self.track.items():
                a, b = span[net]
                for member in group:
                    low, high = span[member]
                    if zone[net] < zone[member] and not (high + 0.4 <= a or b + 0.4 <= low):
                        floor = max(floor, level + 1)
            start = floor
            while True:
                while len(lines) < start + len(group):
                    lines.append([])
                if all(clear(lines[start + k], *span[net]) for k, net in enumerate(group)):
                    break
                start += 1
            for k, net in enumerate(group):
                lines[start + k].append(span[net] + (net,))
                self.track[net] = start + k
        # a net with a higher zone and an overlapping span must sit higher
        for net, level in self.track.items():
            for other, other_level in self.track.items():
                a, b = span[other]
                if zone[other] > zone[net] and not (span[net][1] + 0.4 <= a or b + 0.4 <= span[net][0]):
                    assert other_level > level, f"tracks of {net} and {other} cross"
        self.count = len(lines)
        self.span = span

    def height(self):
        return 2 * MARGIN + max(self.count - 1, 0) * PITCH if self.count else 0.6

    def settle(self, bottom):
        for net, level in self.track.items():
            self.y[net] = snap(bottom + MARGIN + level * PITCH)


# rows, bottom to top: (well, pieces, amplifier side that faces the shared channel)
xm2_a, xm2_b = ratio_rows("XM2", "XM1")
xms4_a, xms4_b = halves("XMS4")
mirror_a, mirror_b = shared_rows("XMCS", "XM3", "XM4")
ROWS = [
    ("nmos", xm2_a + [xms4_a] + whole("XMS5"), None),
    ("nmos", xm2_b + [xms4_b], None),
    ("pmos", whole("XMS1", "XMS2", "XMS3"), None),
    ("pmos", mirror_a, None),
    ("pmos", mirror_b, None),
    ("pmos", whole("XMAP", "XMEP") + common_centroid("XMP1", "XMP2", "VDDA") + whole("XMSP", "XMRP"), "up"),
    ("nmos", whole("XMAN", "XMEN") + side_by_side("XMTP", "XMTN", "VSS")
     + common_centroid("XMN1", "XMN2", "VSS") + whole("XMSN", "XMRN"), "down"),
]

# the p-channel amplifier devices sit under their n-channel partners, the others close up to
# the next device on their right
PARTNERS = {"XMAP": "XMAN", "XMRP": "XMRN", "XMP1": "XMN1", "XMP2": "XMN2", "XMSP": "XMSN"}


def amp_sides(piece, inward):
    outward = "down" if inward == "up" else "up"
    turn = {"in": inward, "out": outward}
    gate, stripes, edge = AMP_SIDES[piece.name]
    if isinstance(stripes, str):
        stripes = (stripes, stripes)
    inner_edge = "bottom" if inward == "down" else "top"
    outer_edge = "top" if inward == "down" else "bottom"
    edge = inner_edge if edge == "in" else outer_edge
    if piece.rail:
        return outward, (outward, outward), edge
    return turn[gate], (turn[stripes[0]], turn[stripes[1]]), edge


rows = []
for kind, entries, inward in ROWS:
    pieces = [Piece(*entry) for entry in entries]
    if inward:
        for piece in pieces:
            piece.sides = amp_sides(piece, inward)
    rows.append({"kind": kind, "pieces": pieces, "inward": inward})

# horizontal placement: rows centred, p-channel amplifier devices under their partners
for row in rows:
    x = 0.0
    row["offsets"] = []
    for piece in row["pieces"]:
        row["offsets"].append(x)
        x += piece.activ.width() + PIECE_GAP
    row["length"] = x - PIECE_GAP
row_width = snap(max(row["length"] for row in rows) + 0.01)
for row in rows:
    row["start"] = snap((row_width - row["length"]) / 2)
upper, lower = rows[-1], rows[-2]
partner_x = {}
for piece, offset in zip(upper["pieces"], upper["offsets"]):
    key = (piece.name, piece.rail)
    partner_x.setdefault(key, []).append(upper["start"] + offset)
taken = {}
lower["xs"] = []
for piece in lower["pieces"]:
    name = PARTNERS.get(piece.name)
    key = (name, "VSS" if piece.rail else None)
    k = taken.get(key, 0)
    taken[key] = k + 1
    lower["xs"].append(partner_x[key][k] if name else None)
for k in reversed(range(len(lower["xs"]))):
    if lower["xs"][k] is None:
        lower["xs"][k] = lower["xs"][k + 1] - PIECE_GAP - lower["pieces"][k].activ.width()
upper["xs"] = [upper["start"] + offset for offset in upper["offsets"]]
for row in rows[:-2]:
    row["xs"] = [row["start"] + offset for offset in row["offsets"]]

# channels: one below and one above every row, the amplifier rows share theirs
for number, row in enumerate(rows):
    if number and rows[number - 1]["inward"] == "up":
        row["below"] = rows[number - 1]["above"]
    else:
        row["below"] = Channel()
    row["above"] = Channel()

# pins: every gate and every source or drain stripe, with the channel it goes to
for row in rows:
    for piece, x in zip(row["pieces"], row["xs"]):
        piece.x_left = x
        local = pya.DTrans(snap(x - piece.activ.left), 0)
        stripes, gate = piece.nets()
        for stripe, net, side in zip(piece.local_stripes, stripes, piece.stripe_sides()):
            channel = row["above"] if side == "up" else row["below"]
            origin = "lower" if side == "up" else "upper"
            channel.pins.append((net, snap(stripe.transformed(local).center().x), origin, piece))
        gate_xs = [g.transformed(local).center().x for g in piece.local_gates]
        gx = snap((min(gate_xs) + max(gate_xs)) / 2)
        channel = row["above"] if piece.sides[0] == "up" else row["below"]
        channel.pins.append((gate, gx, "lower" if piece.sides[0] == "up" else "upper", piece))

# vertical order of channels and tap strips, for the trunks
strips = []
levels = []
for number, row in enumerate(rows):
    if row["below"] not in levels:
        levels.append(row["below"])
    if number + 1 < len(rows) and rows[number + 1]["kind"] == row["kind"] and not row["inward"]:
        strip = Channel()
        strips.append((row, strip))
        levels.append(row["above"])
        levels.append(strip)
    else:
        levels.append(row["above"])
level_of = {id(channel): k for k, channel in enumerate(levels)}
edge_level = len(levels)

# nets that leave their channel: ports, taps, capacitors and the resistor
reach = {}
for channel in levels:
    for net in channel.nets():
        reach.setdefault(net, set()).add(level_of[id(channel)])
for net in PORTS:
    reach.setdefault(net, set()).add(edge_level)
for net in ("VDDA", "VSS"):
    for row, strip in strips:
        if (row["kind"] == "pmos") == (net == "VDDA"):
            reach[net].add(level_of[id(strip)])
for net in ("VBP", "VBN", "VSS", "VDDA", "RS"):
    reach[net].add(0)

trunks = {}
paired = {net for pair in PAIRS for net in pair}


def free(net, x):
    low, high = min(reach[net]), max(reach[net])
    if not 0.3 <= x <= row_width - 0.3:
        return False
    for other, (tx, tlow, thigh) in trunks.items():
        pitch = PAIR_PITCH if net in paired or other in paired else TRUNK_PITCH
        if abs(x - tx) < pitch and low <= thigh and tlow <= high:
            return False
    return True


def centre_of(names):
    pieces = [p for row in rows for p in row["pieces"] if p.name in names and not p.rail]
    left = min(p.x_left for p in pieces)
    right = max(p.x_left + p.activ.width() for p in pieces)
    return snap((left + right) / 2)


def points(net):
    return [x for channel in levels for n, x, _, _ in channel.pins if n == net]


centres = {"OUTN": centre_of(("XMN1", "XMN2")), "INP": centre_of(("XMN1", "XMN2")),
           "FBP": centre_of(("XMTP", "XMTN"))}
for left, right in PAIRS:
    offset = PAIR_PITCH / 2
    centre = centres[left]
    # a pair with one pin a side rises straight from its pins
    single = [points(net) for net in (left, right)]
    if all(len(found) == 1 for found in single) and free(left, single[0][0]) and free(right, single[1][0]):
        centre = (single[0][0] + single[1][0]) / 2
        offset = abs(single[1][0] - single[0][0]) / 2
    while not (free(left, centre - offset) and free(right, centre + offset)):
        offset += 0.05
        if offset > row_width:
            raise RuntimeError(f"no room for the {left} and {right} trunks")
    for net, x in ((left, centre - offset), (right, centre + offset)):
        trunks[net] = (snap(x), min(reach[left] | reach[right]), max(reach[left] | reach[right]))


for net in sorted(reach, key=lambda n: (-len(reach[n]), n)):
    if len(reach[net]) < 2 or net in trunks:
        continue
    found = sorted(points(net)) or [0.3]
    # supplies keep to the end of the rows, away from the amplifier
    ideal = snap(found[0] if net in ("VDDA", "VSS") else found[len(found) // 2])
    candidates = sorted((snap(k * 0.05) for k in range(int(row_width / 0.05) + 1)), key=lambda x: abs(x - ideal))
    x = next((x for x in candidates if free(net, x)), None)
    if x is None:
        raise RuntimeError(f"no room for the {net} trunk")
    trunks[net] = (x, min(reach[net]), max(reach[net]))

for row, strip in strips:
    net = "VSS" if row["kind"] == "nmos" else "VDDA"
    strip.pins.append((net, trunks[net][0], "lower", None))
for channel in levels:
    for net in channel.nets():
        if net in trunks and len(reach[net]) > 1:
            channel.taps[net] = [trunks[net][0]]
for channel in levels:
    channel.pack()

# vertical placement
y = 0.0
for number, row in enumerate(rows):
    below = row["below"]
    if row["kind"] == "pmos" and rows[number - 1]["kind"] != "pmos":
        well_bottom = y
    if not getattr(below, "settled", False):
        below.settle(y)
        below.settled = True
        y = snap(y + below.height())
    pieces = row["pieces"]
    row["bottom"] = y
    row["top"] = snap(y + max(p.activ.height() for p in pieces))
    for piece, x in zip(pieces, row["xs"]):
        piece.place(x, row["bottom"], row["top"])
    above = row["above"]
    above.settle(row["top"])
    above.settled = True
    y = snap(row["top"] + above.height())
    for owner, strip in strips:
        if owner is row:
            strip.strip_y = y
            strip.y[strip.nets()[0]] = snap(y + 0.5)
            y = snap(y + 1.8)
    if number + 1 < len(rows) and rows[number + 1]["kind"] != row["kind"] and not row["inward"]:
        y = snap(y + 1.0)
rows_top = y

# wells and implants
for row in rows:
    if row["kind"] == "pmos":
        left = min(p.x + p.activ.left for p in row["pieces"])
        right = max(p.x + p.activ.right for p in row["pieces"])
        rect("psd", left - 0.18, row["bottom"] - 0.66, right + 0.18, row["top"] + 0.66)
gap_middle = snap((rows[-2]["top"] + rows[-1]["bottom"]) / 2)
rect("nwell", -1.5, well_bottom, row_width + 1.5, gap_middle)

# tap strips between rows of one well
for row, strip in strips:
    kind = "ptap1" if row["kind"] == "nmos" else "ntap1"
    length = row_width + 2.0
    sy = strip.strip_y
    place(pcell(kind, {"w": microns(length), "l": "1u"}), -1.0, sy)
    net = strip.nets()[0]
    count = int(length // 4.0) + 1
    for k in range(count):
        sx = snap(-0.5 + k * (length - 1.0) / (count - 1))
        via(1, sx, strip.y[net])
        strip.pins.append((net, sx, "lower", None))
    strip.span[net] = drawn(strip.xs(net))

# gate straps and Metal1 down or up to the tracks
for row in rows:
    for piece in row["pieces"]:
        stripes, gate = piece.nets()
        for stripe, net, side in zip(piece.stripes, stripes, piece.stripe_sides()):
            channel = row["above"] if side == "up" else row["below"]
            sx, ty = snap(stripe.center().x), channel.y[net]
            if side == "up":
                rect("metal1", stripe.left, stripe.top - 0.01, stripe.right, ty + 0.145)
            else:
                rect("metal1", stripe.left, ty - 0.145, stripe.right, stripe.bottom + 0.01)
            square("metal1", sx, ty, 0.29)
            via(1, sx, ty)
        gx, gy = piece.gate_strap()
        channel = row["above"] if piece.sides[0] == "up" else row["below"]
        ty = channel.y[gate]
        rect("metal1", gx - 0.1, gy, gx + 0.1, ty)
        square("metal1", gx, ty, 0.29)
        via(1, gx, ty)

# resistor: equal straight segments in series, with a shorted dummy at each end
kind, params = SIZES["XR"]
width, total = value(params["w"]), value(params["l"])
segments = 2
while total / segments > MAX_SEGMENT:
    segments += 2
segment = pcell("rppd", {"w": params["w"], "l": microns(snap(total / segments)), "b": "0"})
heads = boxes(segment, LAYERS["metal1"])
res_pitch = width + 1.0
res_x, res_y = snap(row_width + 4.0), 1.2
ends = []
for k in range(-1, segments + 1):
    sx = snap(res_x + k * res_pitch)
    place(segment, sx, res_y)
    ends.append([head.moved(sx, res_y) for head in heads])
for k in range(segments - 1):
    end = 1 if k % 2 == 0 else 0
    a, b = ends[k + 1][end], ends[k + 2][end]
    rect("metal1", a.left, a.bottom, b.right, b.top)
for low, high in (ends[0], ends[-1]):
    cx = snap(low.center().x)
    via(1, cx, snap(low.center().y))
    via(1, cx, snap(high.center().y))
    vwire("metal2", cx, low.center().y, high.center().y)
grounded = [ends[0][0], ends[-1][0], ends[segments][0]]
rs_head = ends[1][0]
res_right = res_x + segments * res_pitch + width

# decoupling capacitors beside the bias, plate tabs on the left
lanes = []   # Metal4: net, y, far end
cap_x, cap_y = snap(res_right + 5.0), 1.0
cap_right, cap_top = cap_x, cap_y
for name in ("XCN", "XCP"):
    kind, params = SIZES[name]
    side, height = value(params["w"]), value(params["l"])
    place(pcell("cmim", params), cap_x, cap_y)
    top_net, bottom_net = TERMINALS[name]

    by = snap(cap_y + 2.0)
    rect("metal5", cap_x - 1.6, by - 0.5, cap_x, by + 0.5)
    for dx in (-1.3, -0.8):
        via(4, cap_x + dx, by)
    rect("metal4", cap_x - 1.45, by - 0.2, cap_x - 0.65, by + 0.2)
    lanes.append((bottom_net, by, cap_x - 0.85))

    # top plate: TopMetal1 out past the bottom plate, down through a Metal5 island
    ty = snap(cap_y + height - 2.0)
    rect("topmetal1", cap_x - 2.5, ty - 0.82, cap_x + 1.0, ty + 0.82)
    rect("metal5", cap_x - 2.3, ty - 0.5, cap_x - 1.3, ty + 0.5)
    square("topvia1", cap_x - 1.8, ty, 0.42)
    via(4, cap_x - 1.8, ty)
    lanes.append((top_net, ty, cap_x - 1.8))

    cap_right = max(cap_right, cap_x + side + 0.6)
    cap_top = cap_y + height + 0.6
    cap_y = snap(cap_y + height + 3.0)

rs_x, rs_y = snap(rs_head.center().x), snap(rs_head.center().y)
stack(rs_x, rs_y, 1, 4)
lanes.append(("RS", rs_y, rs_x))

# guard rings: substrate taps inside, n-well taps outside
inner = pya.DBox(-1.5, 0.0, cap_right, max(rows_top, cap_top)).enlarged(RING_MARGIN + 1.0, RING_MARGIN + 1.0)
outer = inner.enlarged(3.0, 3.0)


def ring(kind, box):
    # four tap PCells that do not touch, joined by a Metal1 ring
    sides = [
        (box.left, box.bottom, box.width(), 1.0),
        (box.left, box.top - 1.0, box.width(), 1.0),
        (box.left, box.bottom + 1.3, 1.0, box.height() - 2.6),
        (box.right - 1.0, box.bottom + 1.3, 1.0, box.height() - 2.6),
    ]
    for x, y, w, h in sides:
        place(pcell(kind, {"w": microns(w), "l": microns(h)}), x, y)
    for edge in (0.08, box.width() - 0.92):
        rect("metal1", box.left + edge, box.bottom + 0.08, box.left + edge + 0.84, box.top - 0.08)
    for edge in (0.08, box.height() - 0.92):
        rect("metal1", box.left + 0.08, box.bottom + edge, box.right - 0.08, box.bottom + edge + 0.84)


def frame(layer, box, width):
    rect(layer, box.left, box.bottom, box.left + width, box.top)
    rect(layer, box.right - width, box.bottom, box.right, box.top)
    rect(layer, box.left, box.bottom, box.right, box.bottom + width)
    rect(layer, box.left, box.top - width, box.right, box.top)


ring("ptap1", inner)
frame("psd", inner.enlarged(0.03, 0.03), 1.06)
ring("ntap1", outer)
frame("nwell", outer.enlarged(0.24, 0.24), 1.48)
frame("nbulay", outer.enlarged(0.24, 0.24), 1.48)
ring_taps = {"VSS": snap(inner.top - 0.5), "VDDA": snap(outer.top - 0.5)}
edge = snap(outer.top + 0.04)   # ports end flush with the n-well ring

for head in grounded:
    rect("metal1", head.left, inner.bottom + 0.5, head.right, head.top)

# Metal2 tracks; the tracks of one block are drawn equally long
for channel in levels:
    for net, level in channel.track.items():
        if net in channel.y:
            low, high = channel.span[net]
            rect("metal2", low, channel.y[net] - WIRE / 2, high, channel.y[net] + WIRE / 2)
            if net in channel.taps:
                via(2, trunks[net][0], channel.y[net])

# Metal3 trunks, from the lowest track or lane to the highest, or to the edge
extent = {}
for channel in levels:
    for net in channel.taps:
        extent.setdefault(net, []).append(channel.y[net])
for net, ly, lx in lanes:
    extent.setdefault(net, []).append(ly)
for net, ry in ring_taps.items():
    extent.setdefault(net, []).append(ry)
for net in PORTS:
    extent.setdefault(net, []).append(edge)
for net, (tx, low, high) in trunks.items():
    vwire("metal3", tx, min(extent[net]), max(extent[net]))

for net, ly, lx in lanes:
    via(3, trunks[net][0], ly)
    hwire("metal4", ly, trunks[net][0], lx)

for net, ry in ring_taps.items():
    stack(trunks[net][0], ry, 1, 3)

for net in PORTS:
    tx = trunks[net][0]
    rect("metal3_pin", tx - WIRE / 2, edge - 0.5, tx + WIRE / 2, edge + 0.2)
    top.shapes(index["metal3_text"]).insert(pya.DText(net, pya.DTrans(tx, edge - 0.15)))

bbox = outer.enlarged(0.24, 0.24)
print(f"amp_core: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2")

os.makedirs("build/gds", exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write("build/gds/amp_core.gds", options)

# comparator layout: StrongARM with PMOS input pair and NAND latch from SG13_dev PCells

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, Drawing, Mos, microns  # noqa: E402

# device sizes
SIZES = {
    "XMCN": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMCP": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "XMT": ("pmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "XMIP": ("pmos", {"w": "4u", "l": "1u", "ng": "2"}),
    "XMIN": ("pmos", {"w": "4u", "l": "1u", "ng": "2"}),
    "XCXP": ("cmim", {"w": "2.55u", "l": "2.55u"}),
    "XCXN": ("cmim", {"w": "2.55u", "l": "2.55u"}),
    "XMPP": ("pmos", {"w": "1.5u", "l": "0.5u", "ng": "1"}),
    "XMPN": ("pmos", {"w": "1.5u", "l": "0.5u", "ng": "1"}),
    "XMNP": ("nmos", {"w": "3u", "l": "0.8u", "ng": "1"}),
    "XMNN": ("nmos", {"w": "3u", "l": "0.8u", "ng": "1"}),
    "XMRP": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMRN": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMRXP": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMRXN": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMBP1": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMBN1": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMBP2": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMBN2": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "XMLP1": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMLP2": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMLN1": ("nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "XMLN2": ("nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "XMLP3": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMLP4": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "XMLN3": ("nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "XMLN4": ("nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
}


def value(text):
    return float(text.rstrip("u"))


def device(name):
    kind, size = SIZES[name]
    return kind, dict(size)


def paired(first, second):
    # two devices of one size drawn as one diffusion of two fingers with separate gates
    kind, size = SIZES[first]
    assert SIZES[second] == (kind, size), f"{first} and {second} differ"
    finger = value(size["w"]) / int(size["ng"])
    return kind, {"w": microns(2 * finger), "l": size["l"], "ng": "2"}


def fingers(name):
    # one finger of a device, as its own PCell
    kind, size = SIZES[name]
    return kind, {"w": microns(value(size["w"]) / int(size["ng"])), "l": size["l"], "ng": "1"}


assert SIZES["XMIP"] == SIZES["XMIN"] and SIZES["XMIP"][1]["ng"] == "2", "the quad wants two fingers each"

draw = Drawing("comparator")
SIDES = (-1, 1)

# Nets of each half. The left half holds XP and OUTP, the right half their partners; the
# drawing of one half is the other turned over, and only the crossings differ.
HALF = {
    -1: {"X": "XP", "OUT": "OUTP", "IN": "INP", "B": "RSTB", "Q": "DECB"},
    1: {"X": "XN", "OUT": "OUTN", "IN": "INN", "B": "SETB", "Q": "DEC"},
}


def rect(layer, side, u1, y1, u2, y2):
    draw.rect(layer, side * u1, y1, side * u2, y2)


def pad(x, y):
    draw.square("metal1", x, y, 0.29)


# vertical plan, um from the top of the first input row
TOP_EDGE = 2.1
WELL_TOP = 0.5
Q1_TOP = 0.0
DRAIN_VIA = -1.75                                   # first row's drains up to the XP and XN risers
Q1_BOTTOM = -2.0
TAIL_UPPER, TAIL_LOWER = -1.0, -4.4                 # TAIL across the gap
TRACK_INP, TRACK_INN = -2.3, -3.1                   # gates of the input pair, between the rows
Q2_TOP = -3.4
Q2_BOTTOM = -5.4
SHIELD_UPPER = -5.81                                # VDDA either side of the drain tracks
TRACK_XP, TRACK_XN = -6.31, -6.81                   # drains of the second input row
SHIELD_LOWER = -7.31
T_TOP = -7.7
CAP_BOTTOM = -9.4                                   # MIM of the integration capacitors, beside the tail
T_BOTTOM = -9.7
CLKB_TAIL = -10.11                                  # tail gate strap and its CLKB track
VDDA_TAIL = -10.7
XP_LANDING = -11.3
LP_TOP = -11.6
LP_BOTTOM = -13.1
WELL_BOTTOM = -13.5
TRACK_P, TRACK_N, TRACK_R = -14.1, -14.6, -15.1     # latch crossing and resets
LN_TOP = -15.5
LN_BOTTOM = -18.5
RESET_X_LANDING = -17.5
VSS_RAIL = -19.0
CLKB_RESET = -19.5
DRAIN_LANDING = -20.05
DN_BOTTOM = -21.1
TRACK_S, TRACK_DB, TRACK_DE = -21.95, -22.4, -22.85  # output stage gates
DP_TOP = -23.7
WELL_B_TOP = -23.3
LOW_LANDING = -25.1
NTAP_B = -26.5
BOTTOM_EDGE = -28.3

# horizontal plan, um from the centre line
QUAD_HALF = 1.53        # Activ of the input rows
DUMMY_INNER = 2.03
X_RISER = 1.38          # XP and XN on Metal4 over the input rows' drains, down to the latch
IN_RISER = 0.69         # INP and INN from between the rows up to the ports, over their own gates
ROW1_HEAD, ROW2_HEAD = 0.41, 1.04                   # gate contacts of the input rows
HEAD_REACH = 0.45
STUB = 0.16
LATCH_INNER = 0.35
LATCH_DRAIN = 0.5       # OUTP and OUTN, straight from the PMOS row to the NMOS row
LATCH_GATE = 1.0
RESET_INNER, RESET_X_INNER = 2.28, 3.59
OUT_RISER = 4.2
CLKB_RISER = 5.6
NTAP_INNER, NTAP_MIDDLE, NTAP_OUTER = 6.0, 6.5, 7.0
PTAP_INNER, PTAP_MIDDLE = 7.8, 8.3
NAND_INNER = 0.9
INVERTER_INNER = 2.82
CAP_INNER = 2.62        # MIM edge; its Metal5 plate keeps 0.26 um from the tab's island (M5.e)
CAP_TAB = 1.45          # TopVia1 of the top plate; the two tabs keep 1.64 um apart
ISLAND_HALF = 0.31      # Metal5 round the 0.42 um TopVia1, 0.1 um enclosure
SHIELD_REACH = 2.5      # onto the second row's dummy straps

# input pair: a cross-quad of two rows, A B over B A, between dummies tied to VDDA
quad_kind, quad_size = paired("XMIP", "XMIN")
q1 = Mos(draw, quad_kind, quad_size, -QUAD_HALF, Q1_BOTTOM)
q2 = Mos(draw, quad_kind, quad_size, -QUAD_HALF, Q2_BOTTOM)
dummy_kind, dummy_size = fingers("XMIP")
assert abs(q1.activ.width() / 2 - QUAD_HALF) < 1e-6 and abs(q1.top - Q1_TOP) < 1e-6 and abs(q2.top - Q2_TOP) < 1e-6
assert abs(q1.outward(1)[0][1] - X_RISER) < 1e-6, "the drains want to sit under the risers"

# Both rows turn their gates into the gap between them, which keeps the INP and INN risers short,
# and their drains away from it. INP (first row left, second row right) crosses on the upper
# track and INN on the lower one, so only the right half needs stubs between the tracks. Both
# tracks span the same width, which keeps them as near XP's drains as XN's.
for side in SIDES:
    _, gates = q1.outward(side)
    x, y = q1.head([gates[0]], up=False, x=side * ROW1_HEAD, reach=HEAD_REACH, narrow=True)
    assert abs(y - TRACK_INP) < 1e-6
    if side > 0:
        draw.rect("metal1", x - STUB / 2, TRACK_INN, x + STUB / 2, y)
        pad(x, TRACK_INN)
    _, gates = q2.outward(side)
    x, y = q2.head([gates[0]], up=True, x=side * ROW2_HEAD, reach=HEAD_REACH, narrow=True)
    assert abs(y - TRACK_INN) < 1e-6
    if side > 0:
        draw.rect("metal1", x - STUB / 2, y, x + STUB / 2, TRACK_INP)
        pad(x, TRACK_INP)

for y in (TRACK_INP, TRACK_INN):
    draw.hwire("metal2", y, -ROW2_HEAD, ROW2_HEAD)
draw.via(-ROW1_HEAD, TRACK_INP, 1, 2)
draw.via(ROW2_HEAD, TRACK_INP, 1, 2)
draw.via(-ROW2_HEAD, TRACK_INN, 1, 2)
draw.via(ROW1_HEAD, TRACK_INN, 1, 2)

# risers from the lower track, so that each crosses the other net's track once
for side in SIDES:
    draw.via(side * IN_RISER, TRACK_INP if side < 0 else TRACK_INN, 2, 3)
    draw.vwire("metal3", side * IN_RISER, TRACK_INN, TOP_EDGE, end=(0.15, 0))

# TAIL crosses the gap on Metal4, away from the gate tracks, then runs down the centre line
for y in (TAIL_UPPER, TAIL_LOWER):
    draw.via(0.0, y, 1, 4)
draw.vwire("metal4", 0.0, TAIL_UPPER, TAIL_LOWER)
draw.rect("metal1", -0.08, T_TOP, 0.08, Q2_BOTTOM)

# first row's drains straight up to the risers
for side in SIDES:
    stripes, _ = q1.outward(side)
    draw.via(stripes[1], DRAIN_VIA, 1, 4)
    draw.vwire("metal4", side * X_RISER, DRAIN_VIA, XP_LANDING)

# The second row's drains come down to two tracks, XP (right) going left on the upper one and
# XN (left) going right on the lower one. Each stub reaches both tracks with a pad at each.
for side in SIDES:
    stripes, _ = q2.outward(side)
    q2.stripe(stripes[1], TRACK_XN)
    pad(stripes[1], TRACK_XP)
    pad(stripes[1], TRACK_XN)
for x_from, x_to, y in ((X_RISER, -X_RISER, TRACK_XP), (-X_RISER, X_RISER, TRACK_XN)):
    draw.via(x_from, y, 1, 2)
    draw.hwire("metal2", y, x_from, x_to)
    draw.via(x_to, y, 2, 4)

# The extraction couples a Metal2 track to the next Metal2 shape above or below it, up to 8 um,
# so without shields XP would see INN above and XN the CLKB track below. Both tracks get VDDA at
# the same spacing instead: the dummies' strap above, and a strap on the tail's outer stripes below.
draw.hwire("metal2", SHIELD_UPPER, -SHIELD_REACH, SHIELD_REACH)
draw.hwire("metal2", SHIELD_LOWER, -SHIELD_REACH, SHIELD_REACH)
for side in SIDES:
    draw.via(side * SHIELD_REACH, SHIELD_UPPER, 1, 2)

# dummies: every terminal on VDDA, gates down and Metal1 out to the side taps
for row in (q1, q2):
    for side in SIDES:
        dummy = Mos.half(draw, dummy_kind, dummy_size, DUMMY_INNER, row.bottom, side)
        stripes, gates = dummy.outward(side)
        x, y = dummy.head(gates, up=False)
        for stripe in stripes:
            dummy.stripe(stripe, y)
        rect("metal1", side, abs(stripes[0]) - 0.08, y - 0.15, NTAP_MIDDLE, y + 0.15)
dummy_outer = DUMMY_INNER + dummy.activ.width()

# tail: TAIL in the middle, VDDA outside, one strap on both gates
tail = Mos(draw, *device("XMT"), -0.66, T_BOTTOM)
assert abs(tail.stripes[1]) < 1e-6 and abs(tail.top - T_TOP) < 1e-6
x, y = tail.head([0, 1], up=False, x=0.0)
assert abs(y - CLKB_TAIL) < 1e-6
draw.via(0.0, CLKB_TAIL, 1, 2)
draw.hwire("metal2", CLKB_TAIL, -CLKB_RISER, CLKB_RISER)
for side in SIDES:
    stripes, _ = tail.outward(side)
    tail.stripe(stripes[1], SHIELD_LOWER)
    draw.via(stripes[1], SHIELD_LOWER, 1, 2)
    tail.stripe(stripes[1], VDDA_TAIL)
    pad(stripes[1], VDDA_TAIL)
    draw.via(stripes[1], VDDA_TAIL, 1, 2)
    draw.hwire("metal2", VDDA_TAIL, stripes[1], side * (NTAP_MIDDLE))
    draw.via(side * (NTAP_MIDDLE), VDDA_TAIL, 1, 2)
    draw.via(side * CLKB_RISER, CLKB_TAIL, 2, 3)
    draw.vwire("metal3", side * CLKB_RISER, CLKB_TAIL, CLKB_RESET)
    draw.via(side * CLKB_RISER, CLKB_RESET, 2, 3)

# latch: PMOS over NMOS, OUTP and the gate of each side on straight Metal1 through the channel
for side in SIDES:
    p = Mos.half(draw, *device("XMPP" if side < 0 else "XMPN"), LATCH_INNER, LP_BOTTOM, side)
    n = Mos.half(draw, *device("XMNP" if side < 0 else "XMNN"), LATCH_INNER, LN_BOTTOM, side)
    p_stripes, p_gates = p.outward(side)
    n_stripes, n_gates = n.outward(side)
    assert abs(p_stripes[0] - n_stripes[0]) < 1e-6 and abs(p_stripes[0] - side * LATCH_DRAIN) < 1e-6
    assert abs(p_stripes[1] - side * X_RISER) < 1e-6
    assert abs(p.top - LP_TOP) < 1e-6 and abs(n.top - LN_TOP) < 1e-6

    # XP from the riser onto the outer stripe
    p.stripe(p_stripes[1], XP_LANDING)
    draw.via(p_stripes[1], XP_LANDING, 1, 4)

    # drain and gate verticals, with a pad wherever a track crosses
    gx, gy_p = p.head([p_gates[0]], up=False, x=side * LATCH_GATE)
    gx, gy_n = n.head([n_gates[0]], up=True, x=side * LATCH_GATE)
    draw.rect("metal1", gx - 0.1, gy_n, gx + 0.1, gy_p)
    draw.rect("metal1", p_stripes[0] - 0.08, n.top, p_stripes[0] + 0.08, p.bottom)
    for y in (TRACK_P, TRACK_N, TRACK_R):
        pad(gx, y)
        pad(p_stripes[0], y)

    # VSS down to the rail
    n.stripe(n_stripes[1], VSS_RAIL)

# OUTP crosses to the right gates on the upper track, OUTN to the left gates on the lower one
for x_from, x_to, y in ((-LATCH_DRAIN, LATCH_GATE, TRACK_P), (LATCH_DRAIN, -LATCH_GATE, TRACK_N)):
    draw.via(x_from, y, 1, 2)
    draw.hwire("metal2", y, x_from, x_to)
    draw.via(x_to, y, 1, 2)

# resets: drains up, sources down to the rail, gates down under the rail to the CLKB track
for side in SIDES:
    reset = Mos.half(draw, *device("XMRP" if side < 0 else "XMRN"), RESET_INNER, LN_BOTTOM, side)
    stripes, gates = reset.outward(side)
    reset.stripe(stripes[0], TRACK_R)
    pad(stripes[0], TRACK_R)
    draw.via(stripes[0], TRACK_R, 1, 2)
    draw.via(side * LATCH_DRAIN, TRACK_R, 1, 2)
    reset.stripe(stripes[1], VSS_RAIL)
    x, y = reset.head(gates, up=False, reach=LN_BOTTOM - CLKB_RESET + 0.15)
    draw.via(x, y, 1, 2)

    reset_x = Mos.half(draw, *device("XMRXP" if side < 0 else "XMRXN"), RESET_X_INNER, LN_BOTTOM, side)
    stripes, gates = reset_x.outward(side)
    reset_x.stripe(stripes[0], RESET_X_LANDING)
    draw.via(stripes[0], RESET_X_LANDING, 1, 3)
    draw.vwire("metal3", stripes[0], RESET_X_LANDING, XP_LANDING)
    draw.via(stripes[0], XP_LANDING, 2, 3)
    draw.hwire("metal2", XP_LANDING, side * X_RISER, stripes[0])
    reset_x.stripe(stripes[1], VSS_RAIL)
    x, y = reset_x.head(gates, up=False, reach=LN_BOTTOM - CLKB_RESET + 0.15)
    draw.via(x, y, 1, 2)

draw.rect("metal1", -(PTAP_MIDDLE), VSS_RAIL - 0.15, PTAP_MIDDLE, VSS_RAIL + 0.15)
draw.hwire("metal2", CLKB_RESET, -CLKB_RISER, CLKB_RISER)

# Integration capacitors beside the tail, away from INP and INN. The top plate reaches down to
# the XP riser through a TopMetal1 tab and a Metal5 island beside the bottom plate.
for side in SIDES:
    name = "XCXP" if side < 0 else "XCXN"
    kind, size = device(name)
    width = value(size["w"])
    cap = draw.pcell(kind, **size)
    draw.place(cap, side * CAP_INNER, CAP_BOTTOM, mirror=side < 0)
    middle = CAP_BOTTOM + width / 2
    # the island runs 1.11 um beside the plate and both are wider than 0.39 um, so M5.e asks 0.24 um
    plate_edge = CAP_INNER + min(box.left for box in draw.boxes(cap, "metal5"))
    assert plate_edge - (CAP_TAB + ISLAND_HALF) >= 0.24 - 1e-6, "island too near the bottom plate"
    rect("topmetal1", side, CAP_TAB - 0.63, middle - 0.82, CAP_INNER + 0.02, middle + 0.82)
    draw.square("topvia1", side * CAP_TAB, middle, 0.42)
    rect("metal5", side, CAP_TAB - ISLAND_HALF, middle - 0.8, CAP_TAB + ISLAND_HALF, middle + ISLAND_HALF)
    draw.via(side * X_RISER, middle - 0.55, 4, 5)
    # bottom plate to VSS at the ring
    plate = CAP_INNER + width + 0.4
    draw.via(side * plate, middle, 4, 5)
    draw.hwire("metal4", middle, side * plate, side * (PTAP_MIDDLE))
    draw.via(side * (PTAP_MIDDLE), middle, 1, 4)

# output stage: NMOS row over PMOS row, gates joined through the channel between them
for side in SIDES:
    net = HALF[side]
    # the left NAND drives DECB from RSTB and DEC, the right one DEC from SETB and DECB
    kind, size = paired("XMLN4", "XMLN3") if side < 0 else paired("XMLN2", "XMLN1")
    nand_n = Mos.half(draw, kind, size, NAND_INNER, DN_BOTTOM, side)
    kind, size = paired("XMLP4", "XMLP3") if side < 0 else paired("XMLP2", "XMLP1")
    nand_p = Mos.half(draw, kind, size, NAND_INNER, DP_TOP - value(size["w"]) / 2, side)
    kind, size = device("XMBN2" if side < 0 else "XMBN1")
    inverter_n = Mos.half(draw, kind, size, INVERTER_INNER, DN_BOTTOM, side)
    kind, size = device("XMBP2" if side < 0 else "XMBP1")
    inverter_p = Mos.half(draw, kind, size, INVERTER_INNER, DP_TOP - value(size["w"]), side)

    # gate columns: the other half's output, then this half's set or reset, then OUTP or OUTN
    columns = []
    for n, p in ((nand_n, nand_p), (inverter_n, inverter_p)):
        _, n_gates = n.outward(side)
        _, p_gates = p.outward(side)
        for n_gate, p_gate in zip(n_gates, p_gates):
            x, y_n = n.head([n_gate], up=False)
            x, y_p = p.head([p_gate], up=True)
            draw.rect("metal1", x - 0.15, y_p, x + 0.15, y_n)
            columns.append(x)

    # NAND: VSS and VDDA to the rails, the output up and down to its riser
    n_stripes, _ = nand_n.outward(side)
    p_stripes, _ = nand_p.outward(side)
    nand_n.stripe(n_stripes[0], VSS_RAIL)
    nand_n.stripe(n_stripes[2], DRAIN_LANDING)
    draw.via(n_stripes[2], DRAIN_LANDING, 1, 2)
    draw.hwire("metal2", DRAIN_LANDING, n_stripes[2], p_stripes[1])
    draw.via(p_stripes[1], DRAIN_LANDING, 2, 3)
    nand_p.stripe(p_stripes[1], LOW_LANDING)
    draw.via(p_stripes[1], LOW_LANDING, 1, 3)
    low = BOTTOM_EDGE if net["Q"] == "DEC" else LOW_LANDING
    draw.vwire("metal3", p_stripes[1], DRAIN_LANDING, low, end=(0.15, 0.15 if low == LOW_LANDING else 0))
    for x in (p_stripes[0], p_stripes[2]):
        nand_p.stripe(x, NTAP_B + 0.5)

    # inverter: output on a riser from the NMOS drain to the PMOS drain
    n_stripes, _ = inverter_n.outward(side)
    p_stripes, _ = inverter_p.outward(side)
    inverter_n.stripe(n_stripes[0], DRAIN_LANDING)
    draw.via(n_stripes[0], DRAIN_LANDING, 1, 3)
    inverter_p.stripe(p_stripes[0], LOW_LANDING)
    draw.via(p_stripes[0], LOW_LANDING, 1, 3)
    draw.vwire("metal3", n_stripes[0], DRAIN_LANDING, LOW_LANDING)
    inverter_n.stripe(n_stripes[1], VSS_RAIL)
    inverter_p.stripe(p_stripes[1], NTAP_B + 0.5)

    # set or reset onto the NAND's outer gate, OUTP or OUTN onto the inverter
    draw.via(n_stripes[0], TRACK_S, 2, 3)
    draw.hwire("metal2", TRACK_S, n_stripes[0], columns[1])
    draw.via(columns[1], TRACK_S, 1, 2)

# OUTP and OUTN along the reset track and down to the inverters
for side in SIDES:
    riser = side * OUT_RISER
    gate = side * (INVERTER_INNER + 0.405)
    draw.hwire("metal2", TRACK_R, side * LATCH_DRAIN, riser)
    draw.via(riser, TRACK_R, 2, 3)
    draw.vwire("metal3", riser, TRACK_R, TRACK_DB)
    draw.via(riser, TRACK_DB, 2, 3)
    draw.hwire("metal2", TRACK_DB, riser, gate)
    draw.via(gate, TRACK_DB, 1, 2)

# DECB over to the right NAND's inner gate, DEC to the left one's
nand_risers = {side: side * (NAND_INNER + 0.66) for side in SIDES}
for side, y in ((-1, TRACK_DB), (1, TRACK_DE)):
    draw.via(nand_risers[side], y, 2, 3)
    draw.hwire("metal2", y, nand_risers[side], -side * (NAND_INNER + 0.405))
    draw.via(-side * (NAND_INNER + 0.405), y, 1, 2)

# clock inverter on the centre line
clock_n = Mos(draw, *device("XMCN"), -0.405, DN_BOTTOM)
kind, size = device("XMCP")
clock_p = Mos(draw, kind, size, -0.405, DP_TOP - value(size["w"]))
x, y_n = clock_n.head([0], up=False)
x, y_p = clock_p.head([0], up=True)
draw.rect("metal1", x - 0.15, y_p, x + 0.15, y_n)
left, right = clock_n.stripes
clock_n.stripe(left, CLKB_RESET)
draw.via(left, CLKB_RESET, 1, 3)
clock_n.stripe(right, VSS_RAIL)
left, right = clock_p.stripes
clock_p.stripe(left, LOW_LANDING)
draw.via(left, LOW_LANDING, 1, 3)
draw.vwire("metal3", left, LOW_LANDING, CLKB_RESET)
clock_p.stripe(right, NTAP_B + 0.5)
draw.via(0.0, TRACK_S, 1, 2)
draw.hwire("metal2", TRACK_S, 0.0, 0.7)
draw.via(0.7, TRACK_S, 2, 3)
draw.vwire("metal3", 0.7, TRACK_S, BOTTOM_EDGE, end=(0.15, 0))

# wells, implants and taps
draw.rect("nwell", -(NTAP_OUTER + 0.24), WELL_BOTTOM, NTAP_OUTER + 0.24, WELL_TOP)
draw.rect("nwell", -(NTAP_OUTER + 0.24), NTAP_B - 0.24, NTAP_OUTER + 0.24, WELL_B_TOP)
for row in (q1, q2):
    draw.rect("psd", -(dummy_outer + 0.18), row.bottom - 0.3, dummy_outer + 0.18, row.top + 0.3)
latch_outer = LATCH_INNER + p.activ.width()
draw.rect("psd", -(latch_outer + 0.18), LP_BOTTOM - 0.3, latch_outer + 0.18, LP_TOP + 0.3)
draw.rect("psd", -(INVERTER_INNER + 0.81 + 0.18), DP_TOP - 1.3, INVERTER_INNER + 0.81 + 0.18, DP_TOP + 0.3)

for side in SIDES:
    rect("nbulay", side, NTAP_INNER - 0.24, WELL_BOTTOM + 0.06, NTAP_OUTER + 0.24, WELL_TOP)
    left = NTAP_INNER if side > 0 else -NTAP_OUTER
    draw.tap("ntap1", left, WELL_BOTTOM + 0.3, left + 1.0, WELL_TOP - 0.24)
draw.tap("ntap1", -NTAP_OUTER, NTAP_B, NTAP_OUTER, NTAP_B + 1.0)

ring = pya.DBox(-(PTAP_INNER + 1.0), BOTTOM_EDGE, PTAP_INNER + 1.0, TOP_EDGE)
draw.ring("ptap1", ring)
draw.frame("psd", ring.enlarged(0.03, 0.03), 1.06)

# well B takes VDDA from the side taps of the main well
for side in SIDES:
    x = side * (NTAP_MIDDLE)
    draw.via(x, WELL_BOTTOM + 0.6, 1, 3)
    draw.vwire("metal3", x, WELL_BOTTOM + 0.6, NTAP_B + 0.5)
    draw.via(x, NTAP_B + 0.5, 1, 3)

# ports on Metal3 at the top and bottom edges
for side in SIDES:
    x = side * IN_RISER
    draw.pin(HALF[side]["IN"], "metal3", x - 0.1, TOP_EDGE - 0.5, x + 0.1, TOP_EDGE)
draw.via(-NTAP_MIDDLE, 0.0, 1, 3)
draw.vwire("metal3", -NTAP_MIDDLE, 0.0, TOP_EDGE, end=(0.15, 0))
draw.pin("VDDA", "metal3", -NTAP_MIDDLE - 0.1, TOP_EDGE - 0.5, -NTAP_MIDDLE + 0.1, TOP_EDGE)
draw.via(4.5, TOP_EDGE - 0.7, 1, 3)
draw.vwire("metal3", 4.5, TOP_EDGE - 0.7, TOP_EDGE, end=(0.15, 0))
draw.pin("VSS", "metal3", 4.4, TOP_EDGE - 0.5, 4.6, TOP_EDGE)
draw.pin("CLK", "metal3", 0.6, BOTTOM_EDGE, 0.8, BOTTOM_EDGE + 0.5)
x = NAND_INNER + 0.66
draw.pin("DEC", "metal3", x - 0.1, BOTTOM_EDGE, x + 0.1, BOTTOM_EDGE + 0.5)

# inner nets that benches probe, named in the top cell
for side in SIDES:
    draw.label(HALF[side]["OUT"], "metal2", side * 2.0, TRACK_R)
    draw.label(HALF[side]["X"], "metal4", side * X_RISER, (Q2_TOP + Q2_BOTTOM) / 2)
draw.label("TAIL", "metal1", 0.0, (Q2_BOTTOM + T_TOP) / 2)

area = ring.width() * ring.height()
print(f"comparator: {ring.width():.2f} x {ring.height():.2f} um, {area:.0f} um2")
draw.save("build/gds/comparator.gds")

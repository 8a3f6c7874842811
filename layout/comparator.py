#----------------------------------------------------------------------
# comparator.py  drawn comparator from the kit's PCells
#----------------------------------------------------------------------
import os
import sys

import pya

OUTPUT  = "build/gds/comparator.gds"
LIBRARY = "SG13_dev"

#----------------------------------------------------------------------
# Layers
#----------------------------------------------------------------------
ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
TEXT    = {METAL1: (8, 25), METAL2: (10, 25)}

#----------------------------------------------------------------------
# Floor plan, um
#----------------------------------------------------------------------
# The block is mirror-symmetric about x = 0, except the two loads.
EDGE       = 9.2     # rails and VSS straps
TOLERANCE  = 0.005   # centroid and mirror checks

# preamplifier: devices from y = 0 to 10, drains and tail above, gates below
SLOT       = 1.3
QUAD       = [("REFN", "PL"), ("REFP", "PR"), ("INN", "PR"), ("INP", "PL")]
NEAR_Y     = 10.6    # drain tracks: PL near on the left, PR near on the right
FAR_Y      = 11.15
PT_Y       = 11.7
GATE_TRACK = {"INP": -1.1, "INN": -1.65, "REFP": -2.2, "REFN": -2.75, "NBIAS": -3.3}
PRE_VSS    = (-4.3, -3.8)

# loads, left of the preamplifier, PL and PR heads at the bottom
LOAD_X     = {"PL": -12.5, "PR": -11.0}

# latch: NMOS tops at LATCH_Y, PMOS bottoms 4 um above
LATCH_Y    = 18.7
P_BOTTOM   = LATCH_Y + 4.0
TAIL_Y     = LATCH_Y - 5.3
LATCH_VSS  = (LATCH_Y - 6.3, LATCH_Y - 5.8)
VDD_RAIL   = (LATCH_Y + 7.5, LATCH_Y + 8.0)
NWELL_Y    = (LATCH_Y + 3.6, LATCH_Y + 8.2)

# gap lines, named as on the right half
# The lines cross the axis, so they are stacked as a palindrome about CLK
# to give each one the mirror image of its partner's neighbours.
SR_Y       = LATCH_Y + 0.6
CLK_Y      = LATCH_Y + 2.25
LINE_Y     = {"Q": LATCH_Y + 1.15, "OR": LATCH_Y + 1.7, "OL": LATCH_Y + 2.8, "QB": LATCH_Y + 3.35}
MIRROR     = {"OR": "OL", "OL": "OR", "Q": "QB", "QB": "Q"}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
pcells = {}


#----------------------------------------------------------------------
# Drawing helpers
#----------------------------------------------------------------------
def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), y0, max(x0, x1), y1))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))


def place(name, params, x, y, mirror=False):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, LIBRARY, params).cell_index()
    rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(pcells[key], pya.DTrans(rotation, x, y)))


def mos(kind, w, l, u, y, side):
    """Device whose inner edge is u from the axis; returns inner, gate, outer centres."""
    params = {"w": f"{w}u", "l": f"{l}u", "ng": "1"}
    place(kind, params, side * u, y, side < 0)
    return u + 0.15, u + 0.34 + l / 2, u + 0.53 + l


def strip(side, u, y0, y1):
    rect(METAL1, side * (u - 0.08), y0, side * (u + 0.08), y1)


def strap(side, u, y):
    """Via1 on a 0.16 um strip, with its Metal1 pad."""
    rect(METAL1, side * (u - 0.15), y - 0.155, side * (u + 0.15), y + 0.155)
    square(VIA1, side * u, y, 0.19)


def line(side, u0, u1, y):
    rect(METAL2, side * u0, y - 0.12, side * u1, y + 0.12)


def gate_pad(side, u, gate, l, gate_end, y, reach=None, via=True):
    """Poly from the gate's end to a contact at y (or on to reach), Metal1 pad and Via1."""
    ends = (y, gate_end, y if reach is None else reach)
    rect(POLY, side * (gate - l / 2), min(ends), side * (gate + l / 2), max(ends))
    rect(POLY, side * (u - 0.15), y - 0.15, side * (u + 0.15), y + 0.15)
    square(CONT, side * u, y, 0.16)
    rect(METAL1, side * (u - 0.15), y - 0.155, side * (u + 0.15), y + 0.155)
    if via:
        square(VIA1, side * u, y, 0.19)


def vias(x, y):
    """Via1 and Via2 with a Metal2 pad, Metal1 below and Metal3 above."""
    square(VIA1, x, y, 0.19)
    square(METAL2, x, y, 0.4)
    square(VIA2, x, y, 0.19)


def riser(x, y_from, y_to):
    """Metal3 from a Metal1 pad at y_from down or up to a Metal2 track at y_to."""
    vias(x, y_from)
    rect(METAL3, x - 0.1, min(y_from, y_to) - 0.15, x + 0.1, max(y_from, y_to) + 0.15)
    square(VIA2, x, y_to, 0.19)


def rail(y, well):
    """Metal1 rail on a plain-diffusion tap, p+ unless it sits in the well."""
    rect(METAL1, -EDGE, y[0], EDGE, y[1])
    rect(ACTIV, -EDGE + 0.3, y[0] + 0.05, EDGE - 0.3, y[1] - 0.05)
    if not well:
        rect(PSD, -EDGE + 0.05, y[0], EDGE - 0.05, y[1])
    x = -EDGE + 0.5
    while x < EDGE - 0.45:
        square(CONT, x, sum(y) / 2, 0.16)
        x += 0.5


#----------------------------------------------------------------------
# Preamplifier: D C B A dummy tail on each side of the axis
#----------------------------------------------------------------------
# Row order from the left: tail, dummy, A B C D D C B A, dummy, tail.
# Every drain strip faces one of the other output, and every source strip
# one of PT, the axis or a dummy, so PL and PR see the same neighbours.
def preamplifier(side):
    for slot, (gate_net, drain_net) in enumerate(QUAD):
        inner, gate, outer = mos("nmos", 10, 0.25, 0.2 + SLOT * slot, 0, side)
        source, drain = (inner, outer) if slot % 2 == 0 else (outer, inner)
        drain_y = NEAR_Y if (drain_net == "PL") == (side < 0) else FAR_Y
        strip(side, source, 10, PT_Y)
        strap(side, source, PT_Y)
        strip(side, drain, 10, drain_y)
        strap(side, drain, drain_y)
        gate_pad(side, gate, gate, 0.25, -0.18, -0.45, via=False)
        strip(side, gate, GATE_TRACK[gate_net], -0.45)
        strap(side, gate, GATE_TRACK[gate_net])

    # dummy, every terminal on VSS so that LVS drops it
    inner, gate, outer = mos("nmos", 10, 0.25, 0.2 + SLOT * 4, 0, side)
    gate_pad(side, gate, gate, 0.25, -0.18, -0.45, via=False)
    rect(METAL1, side * (inner - 0.08), -0.605, side * (gate + 0.15), -0.295)
    strip(side, inner, PRE_VSS[0], 0)
    for u in (inner, outer):
        strap(side, u, 5.0)
    line(side, inner - 0.15, outer + 0.15, 5.0)

    # tail half, drain to PT above, gate to NBIAS below
    inner, gate, outer = mos("nmos", 2, 1, 0.2 + SLOT * 5, 0, side)
    strip(side, inner, 2, PT_Y)
    strap(side, inner, PT_Y)
    strip(side, outer, PRE_VSS[0], 0)
    gate_pad(side, gate, gate, 1, -0.18, -0.45, via=False)
    strip(side, gate, GATE_TRACK["NBIAS"], -0.45)
    strap(side, gate, GATE_TRACK["NBIAS"])

    line(side, 0, 7.0, PT_Y)
    line(side, 0, 4.8, GATE_TRACK["INP"])
    line(side, 0, 4.8, GATE_TRACK["INN"])
    line(side, 0, 4.8, GATE_TRACK["REFP"])
    line(side, 0, 4.8, GATE_TRACK["REFN"])
    line(side, 0, gate + 0.15, GATE_TRACK["NBIAS"])


#----------------------------------------------------------------------
# Latch half, named as on the right; the left half mirrors it
#----------------------------------------------------------------------
# A strip or gate that meets a crossing line runs on to the farther line
# of the pair on both halves, so that the two halves carry equal metal.
def latch(side):
    def line_y(net):
        return LINE_Y[net if side > 0 else MIRROR[net]]

    n_top, p_bottom = LATCH_Y, P_BOTTOM

    # one pSD over the PMOS row, whose PCells leave narrow notches
    rect(PSD, side * 0.8, p_bottom - 0.3, side * 7.6, p_bottom + 1.3)

    # Mir and Mrdr share the DR strip; PL comes up from the preamplifier
    inner, gate, dr = mos("nmos", 4, 0.5, 0.8, n_top - 4, side)
    strip(side, inner, TAIL_Y, n_top)
    strap(side, inner, TAIL_Y)
    gate_pad(side, gate, gate, 0.5, n_top - 4.18, n_top - 4.45)
    riser(side * gate, n_top - 4.45, FAR_Y)
    strip(side, dr, n_top - 4.75, p_bottom)
    p_inner, p_gate, _ = mos("pmos", 0.5, 0.13, 1.17, p_bottom, side)
    strip(side, p_inner, p_bottom + 0.5, VDD_RAIL[0])
    gate_pad(side, dr - 0.43, p_gate, 0.13, p_bottom - 0.18, CLK_Y)

    # Mnr and Mpr, one gate from row to row, drains OR
    inner, gate, outer = mos("nmos", 4, 0.25, 2.5, n_top - 4, side)
    mos("pmos", 3, 0.25, 2.5, p_bottom, side)
    strip(side, inner, n_top - 4.75, n_top - 4)
    rect(METAL1, side * (dr - 0.08), n_top - 4.75, side * (inner + 0.08), n_top - 4.45)
    strip(side, inner, p_bottom + 3, VDD_RAIL[0])
    strip(side, outer, n_top, p_bottom)
    rect(POLY, side * (gate - 0.125), n_top, side * (gate + 0.125), p_bottom)
    cross_pad = outer - 0.43
    gate_pad(side, cross_pad, gate, 0.25, n_top + 0.18, line_y("OL"))
    strap(side, outer, line_y("OR"))

    # Mror, drain down to the OR line
    inner, gate, outer = mos("pmos", 0.5, 0.13, 4.0, p_bottom, side)
    strip(side, inner, p_bottom + 0.5, VDD_RAIL[0])
    strip(side, outer, LINE_Y["OR"], p_bottom)
    strap(side, outer, line_y("OR"))
    gate_pad(side, outer - 0.43, gate, 0.13, p_bottom - 0.18, CLK_Y)
    clk_end = outer - 0.43

    # latch buffer Msrn and Msrp, input OR, output SR
    inner, gate, sr = mos("nmos", 0.5, 0.13, 5.2, n_top - 0.5, side)
    mos("pmos", 1, 0.13, 5.2, p_bottom, side)
    strip(side, inner, LATCH_VSS[1], n_top - 0.5)
    strip(side, inner, p_bottom + 1, VDD_RAIL[0])
    strip(side, sr, n_top, p_bottom)
    rect(POLY, side * (gate - 0.065), n_top, side * (gate + 0.065), p_bottom)
    or_end = sr - 0.43
    gate_pad(side, or_end, gate, 0.13, n_top + 0.18, line_y("OR"))
    strap(side, sr, SR_Y)

    # SR latch: Mqn and Mkqp share the Q strip, Mkqn beside
    inner, gate, q = mos("nmos", 2, 0.13, 6.4, n_top - 2, side)
    strip(side, inner, LATCH_VSS[1], n_top - 2)
    gate_pad(side, q - 0.43, gate, 0.13, n_top + 0.18, SR_Y)
    line(side, sr - 0.15, q - 0.2, SR_Y)
    p_inner, p_gate, _ = mos("pmos", 1, 0.13, 6.4, p_bottom, side)
    strip(side, p_inner, p_bottom + 1, VDD_RAIL[0])
    gate_pad(side, q - 0.43, p_gate, 0.13, p_bottom - 0.18, line_y("QB"), LINE_Y["Q"])
    strip(side, q, n_top, p_bottom)
    strap(side, q, line_y("Q"))

    inner, gate, outer = mos("nmos", 0.3, 0.5, 7.6, n_top - 0.3, side)
    strip(side, inner, LATCH_VSS[1], n_top - 0.3)
    strip(side, outer, n_top, LINE_Y["QB"])
    strap(side, outer, line_y("Q"))
    qb_end = min(gate, outer - 0.43)
    gate_pad(side, qb_end, gate, 0.5, n_top + 0.18, line_y("QB"), LINE_Y["QB"])

    # gap lines from the axis outwards
    line(side, 0, or_end + 0.15, line_y("OR"))
    line(side, 0, cross_pad + 0.15, line_y("OL"))
    line(side, 0, outer + 0.15, line_y("Q"))
    line(side, 0, qb_end + 0.15, line_y("QB"))
    line(side, 0, clk_end + 0.15, CLK_Y)
    line(side, 0, 1.1, TAIL_Y)


#----------------------------------------------------------------------
# Comparator
#----------------------------------------------------------------------
for side in (1, -1):
    preamplifier(side)
    latch(side)

# clocked tail on the axis
place("nmos", {"w": "4u", "l": "0.13u", "ng": "1"}, -0.405, LATCH_Y - 4)
strip(1, -0.255, LATCH_VSS[1], LATCH_Y - 4)
strip(1, 0.255, TAIL_Y, LATCH_Y - 4)
strap(1, 0.255, TAIL_Y)
gate_pad(1, 0, 0, 0.13, LATCH_Y + 0.18, CLK_Y)

# loads, VDD heads in the latch's rail, PL and PR heads up to the tracks
for net, x in LOAD_X.items():
    bottom = VDD_RAIL[0] + 0.25 - 36.28
    place("rppd", {"w": "0.5u", "l": "36u", "b": "0"}, x, bottom)
    riser(x + 0.25, bottom - 0.28, NEAR_Y if net == "PL" else FAR_Y)

# drain tracks, crossed on the axis: PL in Metal3, PR in Metal2
rect(METAL2, LOAD_X["PL"] + 0.1, NEAR_Y - 0.12, -0.35, NEAR_Y + 0.12)
rect(METAL2, 0.35, FAR_Y - 0.12, 5.03, FAR_Y + 0.12)
square(VIA2, -0.5, NEAR_Y, 0.19)
square(VIA2, 0.5, FAR_Y, 0.19)
rect(METAL3, -0.6, NEAR_Y - 0.15, -0.4, FAR_Y + 0.1)
rect(METAL3, -0.6, FAR_Y - 0.1, 0.65, FAR_Y + 0.1)
rect(METAL2, LOAD_X["PR"] + 0.1, FAR_Y - 0.12, 0.12, FAR_Y + 0.12)
rect(METAL2, -0.12, NEAR_Y - 0.12, 5.03, NEAR_Y + 0.12)
rect(METAL2, -0.12, NEAR_Y - 0.12, 0.12, FAR_Y + 0.12)

# rails, taps and the straps that join the two VSS rails
# The taps are plain diffusion, because the kit's ntap1 and ptap1 would
# bring nBuLay and a Substrate marker into the rows.
rail(PRE_VSS, False)
rail(LATCH_VSS, False)
rail(VDD_RAIL, True)
rect(METAL1, LOAD_X["PL"] - 0.2, VDD_RAIL[0], -EDGE, VDD_RAIL[1])
rect(NWELL, -EDGE - 0.1, NWELL_Y[0], EDGE + 0.1, NWELL_Y[1])
for x in (-EDGE, EDGE - 0.4):
    rect(METAL1, x, PRE_VSS[0], x + 0.4, LATCH_VSS[1])

# ports
for net, y in GATE_TRACK.items():
    label(METAL2, net, 0, y)
label(METAL2, "CLK", 0, CLK_Y)
label(METAL2, "Q", 8.0, LINE_Y["Q"])
label(METAL2, "QB", -8.0, LINE_Y["QB"])
label(METAL1, "VSS", 0, sum(PRE_VSS) / 2)
label(METAL1, "VDD", 0, sum(VDD_RAIL) / 2)


#----------------------------------------------------------------------
# Checks on the drawn gates
#----------------------------------------------------------------------
def fail(message):
    print(f"{OUTPUT}: {message}", file=sys.stderr)
    sys.exit(1)


def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def label_point(text):
    for shape in top.shapes(layout.layer(*TEXT[METAL2])).each():
        if shape.is_text() and shape.text.string == text:
            return shape.text.trans.disp
    fail(f"no label {text}")


def gates_on(net):
    """Gates reached from a labelled Metal2 track through Via1, Metal1 and a contact."""
    point = label_point(net)
    seed = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    wire = region(METAL2).interacting(seed)
    metal1 = region(METAL1).interacting(region(VIA1) & wire)
    poly = region(POLY).interacting(region(CONT) & metal1)
    return (region(POLY) & region(ACTIV)).interacting(poly)


def centroid(gates):
    area = sum(polygon.area() for polygon in gates.each())
    x = sum(polygon.area() * polygon.bbox().center().x for polygon in gates.each()) / area
    y = sum(polygon.area() * polygon.bbox().center().y for polygon in gates.each()) / area
    return pya.DPoint(x * layout.dbu, y * layout.dbu)


# common centroid of the quad
centres = {}
for net in ("INP", "INN", "REFP", "REFN"):
    gates = gates_on(net)
    if gates.count() != 2:
        fail(f"{net} reaches {gates.count()} gates, not two halves")
    centres[net] = centroid(gates)
    print(f"{net:5s} gate centroid {centres[net].x:+.4f} {centres[net].y:+.4f} um")
spread = max(a.distance(b) for a in centres.values() for b in centres.values())
if spread > TOLERANCE:
    fail(f"quad centroids {spread * 1000:.1f} nm apart")

# latch mirrored about the axis
band = pya.Region(pya.DBox(-50, LATCH_VSS[0], 50, 50).to_itype(layout.dbu))
latch_gates = (region(POLY) & region(ACTIV)) & band
mismatch = latch_gates ^ latch_gates.transformed(pya.Trans(pya.Trans.M90))
mismatch = mismatch.sized(-int(TOLERANCE / 2 / layout.dbu))
if latch_gates.count() != 21 or not mismatch.is_empty():
    fail(f"latch gates not mirror-symmetric ({latch_gates.count()} gates)")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um, quad centroids within {spread * 1000:.1f} nm")

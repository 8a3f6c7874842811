#----------------------------------------------------------------------
# delay_line.py  drawn delay line from the kit's PCells
#----------------------------------------------------------------------
import os

import pya

OUTPUT  = "build/gds/delay_line.gds"
LIBRARY = "SG13_dev"

#----------------------------------------------------------------------
# Layers
#----------------------------------------------------------------------
ACTIV     = (1, 0)
POLY      = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
METALS    = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS      = [VIA1, VIA2, VIA3, VIA4]
TEXT      = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

#----------------------------------------------------------------------
# Floor plan, um
#----------------------------------------------------------------------
PITCH     = 1.8     # device column
STAGE     = 12.6    # stage width, seven columns
GAP       = 2.6     # NMOS tops at 0, PMOS bottoms here
VSS_RAIL  = (-3.05, -2.5)
VDD_RAIL  = (5.95, 6.45)
NWELL_Y   = (2.29, 6.7)
TOP_EDGE  = 6.9
R1_Y      = -4.1    # resistor bodies, bottom edge
R2_Y      = -5.4
MIM_Y     = -2.0    # MIM centres
ISLAND_Y  = 0.2     # top-plate landing, Metal5

# name, nmos w, pmos w, kind
COLUMNS = [
    ("inv1",    2.0, 3.0, "inverter"),
    ("sel",     0.5, 1.0, "inverter"),
    ("pass_a",  1.0, 1.5, "pass"),
    ("inv2",    2.0, 3.0, "inverter"),
    ("restore", 1.0, 1.5, "inverter"),
    ("out",     2.0, 3.0, "inverter"),
    ("pass_b",  1.0, 1.5, "pass"),
]
BUFFER = [("drive", 1.0, 1.5), ("out", 2.0, 3.0), ("tap", 1.0, 1.5)]

# gate contacts: inverters beside the gate, pass gates beyond its ends
GATE_Y = {"inv1": 0.5, "sel": 1.3, "inv2": 0.5, "restore": 1.3, "out": 1.3}
PASS_Y = {"pass_a": (-1.4, GAP + 1.9), "pass_b": (-2.0, GAP + 2.5)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("delay_line")
pcells = {}


#----------------------------------------------------------------------
# Drawing helpers
#----------------------------------------------------------------------
def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))


def place(name, params, x, y, rotation=0):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, LIBRARY, params).cell_index()
    top.insert(pya.DCellInstArray(pcells[key], pya.DTrans(rotation, False, x, y)))


def vias(x, y, low, high):
    """Cuts from Metal(low) up to Metal(high), with pads on the metals between."""
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.19)
        if level > low:
            square(METALS[level - 1], x, y, 0.4)


def strap_pad(x, y):
    """Metal1 widened on a 0.16 um strap to hold a Via1."""
    rect(METAL1, x - 0.15, y - 0.155, x + 0.15, y + 0.155)


def side_contact(column, y):
    """Gate contact left of the gate, between the NMOS and PMOS rows."""
    rect(POLY, column, y - 0.15, column + 0.47, y + 0.15)
    square(CONT, column + 0.15, y, 0.16)
    rect(METAL1, column, y - 0.155, column + 0.3, y + 0.155)


def end_contact(column, y, gate_end):
    """Gate contact beyond the gate's end, for a pass gate."""
    rect(POLY, column + 0.34, min(y, gate_end), column + 0.47, max(y, gate_end))
    rect(POLY, column + 0.255, y - 0.15, column + 0.555, y + 0.15)
    square(CONT, column + 0.405, y, 0.16)
    rect(METAL1, column + 0.255, y - 0.155, column + 0.555, y + 0.155)


def track(layer, x0, x1, y, width=0.24):
    rect(layer, x0, y - width / 2, x1, y + width / 2)


def pair(column, wn, wp):
    place("nmos", {"w": f"{wn}u", "l": "0.13u", "ng": "1"}, column, -wn)
    place("pmos", {"w": f"{wp}u", "l": "0.13u", "ng": "1"}, column, GAP)


def inverter(column, wn, wp, gate_y):
    pair(column, wn, wp)
    rect(POLY, column + 0.34, 0, column + 0.47, GAP)
    rect(METAL1, column + 0.07, VSS_RAIL[1], column + 0.23, -wn)
    rect(METAL1, column + 0.07, GAP + wp, column + 0.23, VDD_RAIL[0])
    rect(METAL1, column + 0.58, 0, column + 0.74, GAP)
    side_contact(column, gate_y)


def pass_gate(column, wn, wp, bottom_y, top_y):
    pair(column, wn, wp)
    rect(METAL1, column + 0.07, 0, column + 0.23, GAP)
    rect(METAL1, column + 0.58, 0, column + 0.74, GAP)
    end_contact(column, bottom_y, -wn - 0.18)
    end_contact(column, top_y, GAP + wp + 0.18)


def dummy_pair(column, wn, wp):
    """Every terminal on its rail, so that LVS drops the pair."""
    pair(column, wn, wp)
    for strip in (0.07, 0.58):
        rect(METAL1, column + strip, VSS_RAIL[1], column + strip + 0.16, -wn)
        rect(METAL1, column + strip, GAP + wp, column + strip + 0.16, VDD_RAIL[0])
    rect(POLY, column + 0.34, 0, column + 0.47, 0.5)
    side_contact(column, 0.5)
    rect(METAL1, column + 0.07, 0, column + 0.23, 0.5)
    rect(POLY, column + 0.34, GAP - 0.5, column + 0.47, GAP)
    side_contact(column, GAP - 0.5)
    rect(METAL1, column + 0.07, GAP - 0.5, column + 0.23, GAP)


def resistor(left_head, bottom):
    """rppd laid along x; the heads' centres are 5.56 um apart."""
    place("rppd", {"w": "0.5u", "l": "5u", "b": "0"}, left_head + 5.28, bottom, 1)
    return left_head, left_head + 5.56, bottom + 0.25


def band_jog(head, line, y):
    """Via1 on a resistor head, Metal2 over to a Metal3 line."""
    square(VIA1, head, y, 0.19)
    rect(METAL2, min(head, line) - 0.15, y - 0.15, max(head, line) + 0.15, y + 0.15)
    square(VIA2, line, y, 0.19)


def capacitor(x, dummy):
    """MIM centred on x, bottom plate down to the VSS rail, top plate up to an island."""
    place("cmim", {"w": "1.4u", "l": "1.4u"}, x - 0.7, MIM_Y - 0.7)
    vias(x - 1.0, sum(VSS_RAIL) / 2, 1, 5)

    # The PCell's 1.26 um top plate fails TM1.a, so TopMetal1 is drawn
    # 1.64 um wide over the MIM and down to the landing.
    rect(TOPMETAL1, x - 0.82, MIM_Y - 0.82, x + 0.82, ISLAND_Y + 0.63)
    square(TOPVIA1, x, ISLAND_Y, 0.42)
    if dummy:
        rect(METAL5, x - 0.31, MIM_Y + 1.3, x + 0.31, ISLAND_Y + 0.31)
    else:
        vias(x, ISLAND_Y, 3, 5)
        square(METAL5, x, ISLAND_Y, 0.62)


#----------------------------------------------------------------------
# Stage: select inverter, delay cell and bypass mux
#----------------------------------------------------------------------
def stage(x0, kind, select=None):
    """kind is 'stage', 'dummy' (all shorted) or 'input' (mux alone)."""
    column = {name: x0 + 0.4 + PITCH * index for index, (name, _, _, _) in enumerate(COLUMNS)}

    # devices
    for name, wn, wp, style in COLUMNS:
        if kind == "input" and name in ("inv1", "inv2"):
            continue
        if kind == "dummy":
            dummy_pair(column[name], wn, wp)
        elif style == "inverter":
            inverter(column[name], wn, wp, GATE_Y[name])
        else:
            pass_gate(column[name], wn, wp, *PASS_Y[name])

    # resistors and MIM loads
    if kind != "input":
        r1 = resistor(x0 + 0.725, R1_Y)
        r2 = resistor(x0 + 6.125, R2_Y)
        for x in (column["inv2"] + 0.15, column["pass_b"] + 0.15):
            capacitor(x, kind == "dummy")

    # dummy: resistor heads to VSS, the line passes over on Metal2
    if kind == "dummy":
        for head in r1[:2]:
            rect(METAL1, head - 0.15, r1[2] + 0.23, head + 0.15, VSS_RAIL[0])
        for head in r2[:2]:
            square(VIA1, head, r2[2], 0.19)
            rect(METAL2, head - 0.15, r2[2] - 0.15, head + 0.15, VSS_RAIL[1] - 0.125)
            square(VIA1, head, sum(VSS_RAIL) / 2, 0.19)
        track(METAL2, x0, x0 + STAGE, 0.5)
        return

    # line in, through A to the mux, and on to the next stage
    inv1, sel, pass_a = column["inv1"], column["sel"], column["pass_a"]
    inv2, restore, out, pass_b = column["inv2"], column["restore"], column["out"], column["pass_b"]
    track(METAL2, x0, pass_a + 0.3, 0.5)
    if kind == "stage":
        square(VIA1, inv1 + 0.15, 0.5, 0.19)
    strap_pad(pass_a + 0.15, 0.5)
    square(VIA1, pass_a + 0.15, 0.5, 0.19)
    track(METAL2, out + 0.51, x0 + STAGE, 0.5)
    strap_pad(out + 0.66, 0.5)
    square(VIA1, out + 0.66, 0.5, 0.19)

    # mux node and restoring pair
    track(METAL2, pass_a + 0.51, pass_b + 0.81, 1.3)
    for x in (pass_a + 0.66, pass_b + 0.66):
        strap_pad(x, 1.3)
        square(VIA1, x, 1.3, 0.19)
    square(VIA1, restore + 0.15, 1.3, 0.19)
    rect(METAL1, restore + 0.58, 1.145, out + 0.3, 1.455)

    # select and its complement
    vias(sel + 0.15, 1.3, 1, 3)
    rect(METAL3, sel + 0.05, -2.15, sel + 0.25, TOP_EDGE)
    rect(METAL2, sel, -2.15, pass_b + 0.555, -1.85)
    square(VIA2, sel + 0.15, -2.0, 0.19)
    square(VIA1, pass_b + 0.405, -2.0, 0.19)
    rect(METAL2, sel, GAP + 1.75, pass_a + 0.555, GAP + 2.05)
    square(VIA2, sel + 0.15, GAP + 1.9, 0.19)
    square(VIA1, pass_a + 0.405, GAP + 1.9, 0.19)
    label(METAL3, select, sel + 0.15, TOP_EDGE - 0.2)

    strap_pad(sel + 0.66, 2.0)
    vias(sel + 0.66, 2.0, 1, 3)
    rect(METAL3, sel + 0.56, -1.55, sel + 0.76, GAP + 2.65)
    rect(METAL2, sel + 0.51, -1.55, pass_a + 0.555, -1.25)
    square(VIA2, sel + 0.66, -1.4, 0.19)
    square(VIA1, pass_a + 0.405, -1.4, 0.19)
    rect(METAL2, sel + 0.51, GAP + 2.35, pass_b + 0.555, GAP + 2.65)
    square(VIA2, sel + 0.66, GAP + 2.5, 0.19)
    square(VIA1, pass_b + 0.405, GAP + 2.5, 0.19)

    # mux input B: the cell output, or the ring in the input mux
    strap_pad(pass_b + 0.15, 2.0)
    vias(pass_b + 0.15, 2.0, 1, 3)
    if kind == "input":
        rect(METAL3, pass_b + 0.05, -1.0, pass_b + 0.25, 2.15)
        label(METAL3, "RING", pass_b + 0.15, -0.8)
        label(METAL2, "IN", x0 + 0.2, 0.5)
        return
    rect(METAL3, pass_b + 0.05, r2[2] - 0.15, pass_b + 0.25, 2.15)
    band_jog(r2[1], pass_b + 0.15, r2[2])

    # delay cell: inverter, rppd, inverter, rppd
    strap_pad(inv1 + 0.66, 2.0)
    vias(inv1 + 0.66, 2.0, 1, 3)
    rect(METAL3, inv1 + 0.56, r1[2] - 0.15, inv1 + 0.76, 2.15)
    band_jog(r1[0], inv1 + 0.66, r1[2])

    vias(inv2 + 0.15, 0.5, 1, 3)
    rect(METAL3, inv2 + 0.05, r1[2] - 0.15, inv2 + 0.25, 0.65)
    band_jog(r1[1], inv2 + 0.15, r1[2])

    # D2 drops 0.84 um right of the strap, away from the inverter's input
    strap_pad(inv2 + 0.66, 2.0)
    square(VIA1, inv2 + 0.66, 2.0, 0.19)
    rect(METAL2, inv2 + 0.51, 1.85, inv2 + 1.65, 2.15)
    square(VIA2, inv2 + 1.5, 2.0, 0.19)
    rect(METAL3, inv2 + 1.4, r2[2] - 0.15, inv2 + 1.6, 2.15)
    band_jog(r2[0], inv2 + 1.5, r2[2])


#----------------------------------------------------------------------
# Output buffer, separate drivers for OUT and TAP
#----------------------------------------------------------------------
def buffer(x0):
    drive, out, tap = (x0 + 0.4 + PITCH * index for index in range(3))
    for column, (name, wn, wp) in zip((drive, out, tap), BUFFER):
        inverter(column, wn, wp, 0.5 if name == "drive" else 1.3)
    track(METAL2, x0, drive + 0.3, 0.5)
    square(VIA1, drive + 0.15, 0.5, 0.19)

    rect(METAL1, drive + 0.58, 1.145, out + 0.3, 1.455)
    track(METAL2, out, tap + 0.3, 1.3)
    square(VIA1, out + 0.15, 1.3, 0.19)
    square(VIA1, tap + 0.15, 1.3, 0.19)

    strap_pad(out + 0.66, 2.0)
    square(VIA1, out + 0.66, 2.0, 0.19)
    track(METAL2, out + 0.51, x0 + 5.4, 2.0)
    label(METAL2, "OUT", x0 + 5.2, 2.0)
    strap_pad(tap + 0.66, 0.5)
    square(VIA1, tap + 0.66, 0.5, 0.19)
    track(METAL2, tap + 0.51, x0 + 5.4, 0.5)
    label(METAL2, "TAP", x0 + 5.2, 0.5)


#----------------------------------------------------------------------
# Line: input mux, dummy, seven stages, dummy, buffer
#----------------------------------------------------------------------
kinds = ["input", "dummy"] + ["stage"] * 7 + ["dummy"]
selects = ["CAL", None] + [f"SEL{index}" for index in range(1, 8)] + [None]
for index, (kind, select) in enumerate(zip(kinds, selects)):
    stage(STAGE * index, kind, select)
buffer(STAGE * len(kinds))
width = STAGE * len(kinds) + 5.4

# rails and taps
# The taps are plain diffusion, because the kit's ntap1 and ptap1 would
# bring nBuLay and a Substrate marker into the rows.
rect(METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
rect(PSD, 0.05, VSS_RAIL[0], width - 0.05, VSS_RAIL[1])
rect(ACTIV, 0.3, VSS_RAIL[0] + 0.05, width - 0.3, VSS_RAIL[1] - 0.05)
rect(METAL1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
rect(ACTIV, 0.3, VDD_RAIL[0] + 0.05, width - 0.3, VDD_RAIL[1] - 0.05)
rect(NWELL, 0, NWELL_Y[0], width, NWELL_Y[1])
x = 0.5
while x < width - 0.45:
    square(CONT, x, sum(VSS_RAIL) / 2, 0.16)
    square(CONT, x, sum(VDD_RAIL) / 2, 0.16)
    x += 0.5
label(METAL1, "VSS", 0.5, sum(VSS_RAIL) / 2)
label(METAL1, "VDD", 0.5, sum(VDD_RAIL) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um")

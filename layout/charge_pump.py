#----------------------------------------------------------------------
# charge_pump.py  drawn charge pump from the kit's PCells
#----------------------------------------------------------------------
import os
import sys

import pya

OUTPUT  = "build/gds/charge_pump.gds"
LIBRARY = "SG13_dev"

#----------------------------------------------------------------------
# Layers
#----------------------------------------------------------------------
ACTIV  = (1, 0)
POLY   = (5, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
PSD    = (14, 0)
VIA1   = (19, 0)
METAL2 = (10, 0)
VIA2   = (29, 0)
METAL3 = (30, 0)
NWELL  = (31, 0)
METALS = [METAL1, METAL2, METAL3]
VIAS   = [VIA1, VIA2]
TEXT   = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

#----------------------------------------------------------------------
# Floor plan, um
#----------------------------------------------------------------------
# Rows from the bottom: NMOS sources, sink tracks, NMOS switches, the
# output channel, PMOS switches, source tracks, PMOS sources. x = 0 is
# the centre line of both arrays and the mirror line of the switches.
PITCH      = 2.2      # current-source column
VSS_RAIL   = (-1.0, -0.5)
N_SOURCE_Y = 0.0      # w 1.5
N_BAR_Y    = 2.15     # IBIAS gate bar
SNKUP_Y    = 2.7
SNKDN_Y    = 3.9
N_JOG_Y    = 4.5      # pbias from XMR1 to the centre line
N_SWITCH_Y = 5.1      # w 1
VCM_LOW_Y  = 6.7
SUMN_Y     = 7.3
SUMP_Y     = 7.9
VCM_HIGH_Y = 8.5
GATE_Y     = 9.1      # switch gate contacts
P_SWITCH_Y = 9.7      # w 2
SRCDN_Y    = 12.2
SRCUP_Y    = 13.4
P_BAR_Y    = 14.0     # pbias gate bar
P_SOURCE_Y = 14.55    # w 4
VDD_RAIL   = (18.95, 19.45)
NWELL_Y    = (9.39, 19.7)
INNER      = 0.6      # switch gate centres from the centre line
OUTER      = 1.8
VCM_X      = 2.5      # VCM straps between the two VCM tracks

# slot letters: U and D sources, R mirror, X dummy
P_ROW = "XUDDURUDDUX"
N_ROW = "XUDDUrRUDDUX"    # r = XMR1 (pbias), R = XMR0 (IBIAS diode)

P_SOURCE = {"w": "4u",   "l": "1u",    "ng": "1"}
N_SOURCE = {"w": "1.5u", "l": "1u",    "ng": "1"}
P_SWITCH = {"w": "2u",   "l": "0.13u", "ng": "1"}
N_SWITCH = {"w": "1u",   "l": "0.13u", "ng": "1"}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("charge_pump")
pcells = {}
taps = {}


#----------------------------------------------------------------------
# Drawing helpers
#----------------------------------------------------------------------
def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))


def place(name, params, x, y, mirror=False):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, LIBRARY, params).cell_index()
    code = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(pcells[key], pya.DTrans(code, x, y)))


def vias(x, y, low, high):
    """Cuts from Metal(low) up to Metal(high), with pads on the metals between."""
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.19)
        if level > low:
            square(METALS[level - 1], x, y, 0.4)


def strap_pad(x, y):
    """Metal1 widened on a 0.16 um strap to hold a Via1."""
    rect(METAL1, x - 0.15, y - 0.155, x + 0.15, y + 0.155)


def drop(x, y_from, y_to):
    """S/D strap from the device edge to a Metal2 track, with its Via1."""
    rect(METAL1, x - 0.08, y_from, x + 0.08, y_to)
    strap_pad(x, y_to)
    square(VIA1, x, y_to, 0.19)
    taps.setdefault(y_to, []).append(x)


def track(layer, x0, x1, y, width=0.24):
    rect(layer, x0, y - width / 2, x1, y + width / 2)


def tie_gate(left, y):
    """Dummy gate to the strap on its left, through a contact beyond the gate end."""
    square(CONT, left + 0.5, y, 0.16)
    rect(POLY, left + 0.34, y - 0.15, left + 1.34, y + 0.15)
    rect(METAL1, left + 0.07, y - 0.155, left + 0.65, y + 0.155)


#----------------------------------------------------------------------
# Current-source rows
#----------------------------------------------------------------------
def source_row(kind, slots, params, y0, width, rail, bar_y, tracks):
    """One row of long devices, every one in the same orientation.

    Sources strap to the rail, drains run across the gate bar to their
    track, and the gates of all but the dummies meet in one poly bar.
    """
    up = 1 if rail > y0 else -1
    edge = y0 + width if up > 0 else y0
    far = y0 if up > 0 else y0 + width
    count = len(slots)
    lefts = [(index - (count - 1) / 2) * PITCH - 0.84 for index in range(count)]
    bar = [lefts[1] + 0.34, lefts[-2] + 1.34]
    rect(POLY, bar[0], bar_y - 0.15, bar[1], bar_y + 0.15)
    drains = {}
    for left, slot in zip(lefts, slots):
        place(kind, params, left, y0)
        gate_end = far - up * 0.18
        rect(METAL1, left + 0.07, edge, left + 0.23, rail)
        if slot == "X":
            rect(METAL1, left + 1.45, edge, left + 1.61, rail)
            rect(POLY, left + 0.34, gate_end, left + 1.34, bar_y)
            rect(METAL1, left + 0.07, far, left + 0.23, bar_y)
            tie_gate(left, bar_y)
            continue
        rect(POLY, left + 0.34, gate_end, left + 1.34, bar_y)
        drains[slot] = drains.get(slot, []) + [left + 1.53]
        if slot in tracks:
            drop(left + 1.53, far, tracks[slot])
    return drains


def diode(x, far, bar_y):
    """Drain strap down onto the gate bar."""
    rect(METAL1, x - 0.08, far, x + 0.08, bar_y)
    square(CONT, x, bar_y, 0.16)
    strap_pad(x, bar_y)


#----------------------------------------------------------------------
# Steering pair of one side, drawn for side = -1 (UP) and mirrored (DN)
#----------------------------------------------------------------------
def steering(side, p_track, n_track, p_out_y, n_out_y, gates):
    """PMOS over NMOS on shared gate columns, outer and inner.

    Sources are outside the gate and go to the source tracks, drains are
    inside and go down or up into the output channel.
    """
    for offset, gate in zip((OUTER, INNER), gates):
        origin = side * (offset + 0.405)
        place("pmos", P_SWITCH, origin, P_SWITCH_Y, mirror=side > 0)
        place("nmos", N_SWITCH, origin, N_SWITCH_Y, mirror=side > 0)
        source = side * (offset + 0.255)
        drain = side * (offset - 0.255)

        # gate column with its contact in the channel
        rect(POLY, side * (offset - 0.065), N_SWITCH_Y + 1.0, side * (offset + 0.065), P_SWITCH_Y)
        rect(POLY, side * (offset - 0.065), GATE_Y - 0.15, side * (offset + 0.405), GATE_Y + 0.15)
        square(CONT, source, GATE_Y, 0.16)
        rect(METAL1, side * (offset + 0.105), GATE_Y - 0.155, side * (offset + 0.405), GATE_Y + 0.155)
        vias(source, GATE_Y, 1, 2)
        square(METAL2, source, GATE_Y, 0.4)
        label(METAL2, gate, source, GATE_Y)

        # sources to the tracks, drains into the channel
        drop(source, P_SWITCH_Y + 2.0, p_track)
        drop(source, N_SWITCH_Y, n_track)
        drop(drain, P_SWITCH_Y, p_out_y[offset])
        drop(drain, N_SWITCH_Y + 1.0, n_out_y[offset])


#----------------------------------------------------------------------
# Arrays
#----------------------------------------------------------------------
p_drains = source_row("pmos", P_ROW, P_SOURCE, P_SOURCE_Y, 4.0, VDD_RAIL[0], P_BAR_Y,
                      {"U": SRCUP_Y, "D": SRCDN_Y})
n_drains = source_row("nmos", N_ROW, N_SOURCE, N_SOURCE_Y, 1.5, VSS_RAIL[1], N_BAR_Y,
                      {"U": SNKUP_Y, "D": SNKDN_Y, "r": N_JOG_Y})
diode(p_drains["R"][0], P_SOURCE_Y, P_BAR_Y)
diode(n_drains["R"][0], N_SOURCE_Y + 1.5, N_BAR_Y)
half = PITCH * len(N_ROW) / 2

# UP: SUMP from the PMOS side, SUMN from the NMOS side; DN the reverse
steering(-1, SRCUP_Y, SNKUP_Y, {OUTER: VCM_HIGH_Y, INNER: SUMP_Y}, {OUTER: SUMN_Y, INNER: VCM_LOW_Y},
         ["UP", "UPB"])
steering(1, SRCDN_Y, SNKDN_Y, {OUTER: VCM_HIGH_Y, INNER: SUMN_Y}, {OUTER: SUMP_Y, INNER: VCM_LOW_Y},
         ["DN", "DNB"])

#----------------------------------------------------------------------
# Tracks
#----------------------------------------------------------------------
# Source, sink and output tracks end at their last via. The source nodes
# must stay small, because a switch's threshold step moves them by some
# ten millivolts at every pulse and their charge is lost to the pulse; the
# source tracks are therefore 1.2 um apart.
for y in (SRCUP_Y, SRCDN_Y, SNKUP_Y, SNKDN_Y, SUMP_Y, SUMN_Y):
    track(METAL2, min(taps[y]) - 0.2, max(taps[y]) + 0.2, y)
for y in (VCM_LOW_Y, VCM_HIGH_Y):
    track(METAL2, -VCM_X - 0.2, VCM_X + 0.2, y)
for x in (-VCM_X, VCM_X):
    vias(x, VCM_LOW_Y, 2, 3)
    vias(x, VCM_HIGH_Y, 2, 3)
    rect(METAL3, x - 0.1, VCM_LOW_Y - 0.2, x + 0.1, VCM_HIGH_Y + 0.2)

# pbias on the centre line, from the PMOS diode down to XMR1
p_diode = p_drains["R"][0]
rect(METAL1, -0.15, P_BAR_Y - 0.155, p_diode, P_BAR_Y + 0.155)
vias(0, P_BAR_Y, 1, 3)
square(METAL3, 0, P_BAR_Y, 0.4)
rect(METAL3, -0.1, N_JOG_Y, 0.1, P_BAR_Y)
rect(METAL2, n_drains["r"][0] - 0.2, N_JOG_Y - 0.15, 0.2, N_JOG_Y + 0.15)
square(VIA2, 0, N_JOG_Y, 0.19)
square(METAL3, 0, N_JOG_Y, 0.4)

# IBIAS at the NMOS diode
ibias_x = n_drains["R"][0]
square(VIA1, ibias_x, N_BAR_Y, 0.19)
square(METAL2, ibias_x, N_BAR_Y, 0.4)

#----------------------------------------------------------------------
# Rails, taps and labels
#----------------------------------------------------------------------
# One pSD over each PMOS row, because the PCells' own pSD leaves notches
# under 0.31 um between neighbours (pSD.b).
p_half = PITCH * (len(P_ROW) - 1) / 2 + 0.84 + 0.18
rect(PSD, -p_half, P_SOURCE_Y - 0.3, p_half, P_SOURCE_Y + 4.3)
rect(PSD, -OUTER - 0.585, P_SWITCH_Y - 0.3, OUTER + 0.585, P_SWITCH_Y + 2.3)

# The taps are plain diffusion, because the kit's ntap1 and ptap1 would
# bring nBuLay and a Substrate marker into the rows.
rect(METAL1, -half, VSS_RAIL[0], half, VSS_RAIL[1])
rect(PSD, -half + 0.05, VSS_RAIL[0], half - 0.05, VSS_RAIL[1])
rect(ACTIV, -half + 0.3, VSS_RAIL[0] + 0.05, half - 0.3, VSS_RAIL[1] - 0.05)
rect(METAL1, -half, VDD_RAIL[0], half, VDD_RAIL[1])
rect(ACTIV, -half + 0.3, VDD_RAIL[0] + 0.05, half - 0.3, VDD_RAIL[1] - 0.05)
rect(NWELL, -half, NWELL_Y[0], half, NWELL_Y[1])
x = -half + 0.5
while x < half - 0.45:
    square(CONT, x, sum(VSS_RAIL) / 2, 0.16)
    square(CONT, x, sum(VDD_RAIL) / 2, 0.16)
    x += 0.5

label(METAL1, "VSS", -half + 0.5, sum(VSS_RAIL) / 2)
label(METAL1, "VDD", -half + 0.5, sum(VDD_RAIL) / 2)
label(METAL2, "SUMP", 0, SUMP_Y)
label(METAL2, "SUMN", 0, SUMN_Y)
label(METAL2, "VCM", 0, VCM_HIGH_Y)
label(METAL2, "IBIAS", ibias_x, N_BAR_Y)


#----------------------------------------------------------------------
# Centroid check from the drawn geometry
#----------------------------------------------------------------------
def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def gates_on(seed, size):
    """Gates of the given size whose diffusion reaches the Metal2 track at seed."""
    probe = pya.Region(pya.Box(pya.Point(*seed), pya.Point(*seed)).enlarged(1, 1))
    metal2 = region(METAL2).interacting(probe)
    metal1 = region(METAL1).interacting(region(VIA1).interacting(metal2))
    diffusion = (region(ACTIV) - region(POLY)).interacting(region(CONT).interacting(metal1))
    gates = (region(POLY) & region(ACTIV)).interacting(diffusion)
    return [gate for gate in gates.each() if (gate.bbox().width(), gate.bbox().height()) == size]


def centroid(gates):
    area = sum(gate.area() for gate in gates)
    x = sum(gate.bbox().center().x * gate.area() for gate in gates) / area
    y = sum(gate.bbox().center().y * gate.area() for gate in gates) / area
    return x, y


failures = []
for name, up_y, down_y, size in (("PMOS", SRCUP_Y, SRCDN_Y, (1000, 4000)),
                                 ("NMOS", SNKUP_Y, SNKDN_Y, (1000, 1500))):
    up = gates_on((round(taps[up_y][0] * 1000), round(up_y * 1000)), size)
    down = gates_on((round(taps[down_y][0] * 1000), round(down_y * 1000)), size)
    if len(up) != 4 or len(down) != 4:
        failures.append(f"{name}: {len(up)} UP and {len(down)} DN source gates found, 4 each expected")
        continue
    (ux, uy), (dx, dy) = centroid(up), centroid(down)
    print(f"{name} centroids, nm: UP ({ux:.1f}, {uy:.1f}), DN ({dx:.1f}, {dy:.1f})")
    if abs(ux - dx) > 5 or abs(uy - dy) > 5:
        failures.append(f"{name}: UP and DN centroids differ by ({ux - dx:.1f}, {uy - dy:.1f}) nm")
if failures:
    print("\n".join(failures))
    sys.exit(1)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um")

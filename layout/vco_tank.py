import os
import sys

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("vco_tank")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0), "nwell": (31, 0),
}
METALS = [None, "m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# cut, size, space, enclosure by the metal below, enclosure by the metal above
CUTS = {
    1: ("via1", 0.19, 0.29, 0.05, 0.05), 2: ("via2", 0.19, 0.29, 0.05, 0.05),
    3: ("via3", 0.19, 0.29, 0.05, 0.05), 4: ("via4", 0.19, 0.29, 0.05, 0.05),
    5: ("topvia1", 0.42, 0.42, 0.10, 0.42), 6: ("topvia2", 0.9, 1.06, 0.5, 0.5),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "tm2": (134, 25)}


def layer(name):
    return ly.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, level, x1, y1, x2, y2):
    """Fills a box with an array of cuts and returns the array's extent."""
    name, size, space, _, _ = CUTS[level]
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = round((x1 + x2 - nx * size - (nx - 1) * space) / 2 / 0.005) * 0.005
    y0 = round((y1 + y2 - ny * size - (ny - 1) * space) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x = round(x0 + i * (size + space), 3)
            y = round(y0 + j * (size + space), 3)
            box(cell, name, x, y, x + size, y + size)
    return x0, y0, x0 + nx * size + (nx - 1) * space, y0 + ny * size + (ny - 1) * space


def stack(cell, x1, y1, x2, y2, low, high):
    """Metal pads from level low to high on one box, joined by cuts."""
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        _, _, _, below, above = CUTS[level]
        if level == 5:
            # TopMetal1 must enclose TopVia1 by 0.42, so only the trunk-wide boxes take it
            cx1, cy1, cx2, cy2 = cuts(cell, 5, x1 + 0.42, y1 + below, x2 - 0.42, y2 - below)
            box(cell, "tm1", cx1 - 0.42, cy1 - 0.42, cx2 + 0.42, cy2 + 0.42)
        else:
            margin = max(below, above)
            cuts(cell, level, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def label(cell, metal, text, x, y):
    cell.shapes(ly.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def device(kind, **params):
    values = {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in params.items()}
    return ly.create_cell(kind, "SG13_dev", values)


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))


def tap_line(cell, kind, x1, y1, x2, y2):
    """A ptap1 or ntap1 strip filling a box, drawn along its longer side."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if y2 - y1 >= x2 - x1:
        place(cell, device(kind, w=round(x2 - x1, 3), l=round(y2 - y1, 3)), x1, y1)
    else:
        place(cell, device(kind, w=round(y2 - y1, 3), l=round(x2 - x1, 3)), x2, y1, rotation=90)


# TRUNKS AND CROSS-QUAD GEOMETRY
TRUNK = 2.6         # trunk centres at -TRUNK (tp) and +TRUNK (tn)
TRUNK_HALF = 1.1    # half width of a trunk and of its via stacks
GAP = 4.3           # inner edge of every half device
NET_X = {"tp": -TRUNK, "tn": TRUNK}


def half(name, kind, ws, l, nf, x0, drain, gate, rail, dummy=True):
    """Left half of one pair row, active from x0 with its bottom at y = 0.

    Strip 0 and the dummy finger beside it are tied to the source, so the dummy is a
    shorted device. Sources run out to the rail over the active. The drain strap lies
    below the active and the gate bar above it, so the turned copy that forms the right
    half puts its drain strap on the gate's band, where both carry the same net.
    """
    cell = ly.create_cell(name)
    pitch = l + 0.38
    fingers = nf + (1 if dummy else 0)
    width = fingers * pitch + 0.3
    place(cell, device(kind, w=round(ws * fingers, 3), l=l, ng=fingers), x0, 0)
    first = 1 if dummy else 0
    source_band = (0.10, ws / 2 - 0.15)
    drain_band = (-1.95, -0.35) if drain else (ws / 2 + 0.15, ws - 0.10)

    # SOURCE AND DRAIN STRAPS
    drains = []
    for strip in range(fingers + 1):
        xc = x0 + 0.15 + strip * pitch
        if strip < first or (strip - first) % 2 == 0:
            band = source_band
        else:
            band = drain_band
            drains.append(xc)
            if drain:
                # short landing pads, because Metal1 fringe on the drain strips is tank capacitance
                band = (-1.15, -0.35)
                box(cell, "m1", xc - 0.08, band[1] - 0.05, xc + 0.08, 0.0)
        box(cell, "m1", xc - 0.105, band[0], xc + 0.105, band[1])
        cuts(cell, 1, xc - 0.1, band[0] + 0.05, xc + 0.1, band[1] - 0.05)
    box(cell, "m2", rail, source_band[0], x0 + width + 0.05, source_band[1])
    if drain:
        end = NET_X[drain] + TRUNK_HALF
        # A single wide Metal2 strap, because a Metal3 copy over it added 3.5 fF to each tank node
        box(cell, "m2", drains[0] - 0.155, drain_band[0], end, drain_band[1])
        stack(cell, NET_X[drain] - TRUNK_HALF, drain_band[0], NET_X[drain] + TRUNK_HALF, drain_band[1], 2, 6)

    # DUMMY GATE TO SOURCE
    if dummy:
        xf = x0 + 0.34 + l / 2
        box(cell, "poly", xf - 0.15, -0.48, xf + 0.15, -0.18)
        box(cell, "poly", x0 + 0.34, -0.3, x0 + 0.34 + l, -0.18)
        box(cell, "cont", xf - 0.08, -0.41, xf + 0.08, -0.25)
        box(cell, "m1", x0 + 0.07, -0.45, xf + 0.13, -0.21)
        box(cell, "m1", x0 + 0.07, -0.21, x0 + 0.23, 0.0)

    # GATE BAR
    xf0 = x0 + 0.34 + l / 2 + first * pitch
    xf1 = x0 + 0.34 + l / 2 + (fingers - 1) * pitch
    box(cell, "poly", xf0 - 0.15, ws + 0.18, xf1 + 0.15, ws + 0.48)
    for finger in range(first, fingers):
        xf = x0 + 0.34 + l / 2 + finger * pitch
        box(cell, "cont", xf - 0.08, ws + 0.25, xf + 0.08, ws + 0.41)
    box(cell, "m1", xf0 - 0.13, ws + 0.21, xf1 + 0.13, ws + 0.45)
    if gate in NET_X:
        # The gate runs along the half on Metal1 and leaves on Metal2 at the inner end. Its
        # line meets the turned half's drain strap, which carries it up to the trunk.
        start = xf1 - 1.2
        box(cell, "m2", start - 0.1, ws + 0.23, NET_X[gate] + TRUNK_HALF, ws + 0.63)
    else:
        start = xf0
        box(cell, "m2", xf0 - 0.13, ws + 0.23, gate, ws + 0.63)
    count = max(1, int((xf1 - start) / 1.0))
    for step in range(count + 1):
        xv = round((start + 0.1 + (xf1 - start - 0.2) * step / count) / 0.005) * 0.005
        box(cell, "via1", xv - 0.095, ws + 0.235, xv + 0.095, ws + 0.425)
    return cell, width


def pair_row(prefix, kind, ws, l, nf, y, left_drain, rail):
    other = "tn" if left_drain == "tp" else "tp"
    pitch = l + 0.38
    x0 = -GAP - ((nf + 1) * pitch + 0.3)
    cell, _ = half(prefix, kind, ws, l, nf, x0, left_drain, other, rail)
    place(top, cell, 0, y)
    place(top, cell, 0, y + ws, rotation=180)


# NMOS PAIR
# Rows 3 and 4 hold 13 and 12 fingers of each device, so each side keeps the schematic's
# 25 fingers of 2.56 um. They stack B|A over A|B, the reverse of the pmos rows, so that
# tp and tn each face the rings with two outer bands.
NWS = 2.56
Y_N4, Y_N3 = 0.0, NWS + 4.3
VSS_RAIL = -15.4
pair_row("nmos_row3", "nmos", NWS, 0.26, 13, Y_N3, "tn", VSS_RAIL)
pair_row("nmos_row4", "nmos", NWS, 0.26, 12, Y_N4, "tp", VSS_RAIL)

# ptap ring, with the source straps landing on its sides
for sign in (-1, 1):
    tap_line(top, "ptap1", sign * 15.4, -2.2, sign * 14.4, 11.4)
    box(top, "m1", sign * 15.32, -2.7, sign * 14.48, 11.9)
    box(top, "m2", sign * 15.4, -2.1, sign * 14.4, 11.3)
    cuts(top, 1, min(sign * 15.4, sign * 14.4) + 0.15, -2.0, max(sign * 15.4, sign * 14.4) - 0.15, 11.2)
tap_line(top, "ptap1", -15.4, -3.6, 15.4, -2.6)
tap_line(top, "ptap1", -15.4, 11.8, 15.4, 12.8)

# PMOS PAIR AND HEADER
PWS = 2.5
Y_P2 = 17.7
Y_P1 = Y_P2 + PWS + 4.3
TOP_RAIL = -19.9
pair_row("pmos_row1", "pmos", PWS, 0.18, 24, Y_P1, "tp", TOP_RAIL)
pair_row("pmos_row2", "pmos", PWS, 0.18, 24, Y_P2, "tn", TOP_RAIL)

# The header's outer strips feed top, its inner ones take vdd from the ring above.
HWS = 4.0
Y_H = 29.5
header, header_width = half("header", "pmos", HWS, 0.13, 25, -GAP - (25 * 0.51 + 0.3), None, 0.3, TOP_RAIL, dummy=False)
box(header, "m3", -GAP - header_width + 0.3, HWS / 2 + 0.15, -GAP - 0.2, HWS + 1.9)
cuts(header, 2, -GAP - header_width + 0.4, HWS / 2 + 0.25, -GAP - 0.3, HWS - 0.15)
box(header, "m2", -GAP - header_width + 0.3, HWS + 1.4, -GAP - 0.2, HWS + 2.2)
cuts(header, 2, -GAP - header_width + 0.4, HWS + 1.45, -GAP - 0.3, HWS + 1.85)
cuts(header, 1, -GAP - header_width + 0.4, HWS + 1.45, -GAP - 0.3, HWS + 2.15)
box(header, "m2", -GAP - header_width + 0.45, HWS / 2 + 0.15, -GAP + 0.05, HWS - 0.10)
box(header, "m2", -17.9, HWS + 0.23, -17.0, HWS + 0.63)
place(top, header, 0, Y_H)
box(top, "m2", -GAP, Y_H + 0.1, GAP, Y_H + HWS / 2 - 0.15)
place(top, header, 0, Y_H, mirror=True, rotation=180)

for sign in (-1, 1):
    box(top, "m2", sign * 19.9, Y_P2 + 0.1, sign * 19.0, Y_H + HWS)
    tap_line(top, "ntap1", sign * 21.2, 15.5, sign * 20.2, 34.4)
    box(top, "m1", sign * 21.12, 15.0, sign * 20.28, 34.9)
tap_line(top, "ntap1", -21.2, 14.1, 21.2, 15.1)
tap_line(top, "ntap1", -21.2, 34.8, 21.2, 35.8)
box(top, "nwell", -21.44, 13.86, 21.44, 36.04)
label(top, "m1", "vdd", 0.0, 35.3)
label(top, "m1", "vss", 0.0, -3.1)

# TANK TRUNKS AND COIL TERMINALS
Y_TOP = 39.0
for net, sign in (("tp", -1), ("tn", 1)):
    box(top, "tm1", sign * (TRUNK - TRUNK_HALF), -5.5, sign * (TRUNK + TRUNK_HALF), Y_TOP)
    box(top, "tm2", sign * (TRUNK - 1.0), Y_TOP - 2.9, sign * (TRUNK + 1.1), Y_TOP)
    cuts(top, 6, sign * TRUNK - 0.45, Y_TOP - 2.3, sign * TRUNK + 0.45, Y_TOP - 0.6)
    label(top, "tm2", net, sign * TRUNK, Y_TOP - 1.3)

# COUPLING CAPACITORS
# Top plates overlap the trunks, bottom plates carry gp and gn out to the varactors.
coupling = device("cmim", w=25.0, l=25.0)
place(top, coupling, -26.7, -29.2)
place(top, coupling, 1.7, -29.2)

# VARACTORS
# Two columns of four a side. Each row's gate line runs on Metal2 straight to the coupling
# capacitor's bottom plate, and each gate ring is tapped on its lower side only, which keeps
# gp and gn light. The channels go up on Metal3 to vctrl.
varactor = device("rfnmos", w=17.6, l=0.2, ng=8)
VAR_X = (-38.58, -33.78)
VAR_Y = (-29.8, -22.04, -14.28, -6.52)
varactors = ly.create_cell("varactors")
for x in VAR_X:
    for y in VAR_Y:
        place(varactors, varactor, x, y)
        for strip in range(9):
            ys = y + 1.3 + strip * 0.58
            box(varactors, "via2", x + 2.145, ys + 0.005, x + 2.335, ys + 0.195)
        cuts(varactors, 1, x + 0.8, y + 0.76, x + 3.68, y + 0.96)
        if x == VAR_X[0]:
            box(varactors, "m1", x + 4.4, y + 3.2, x + 4.85, y + 4.2)
        if y != VAR_Y[-1]:
            box(varactors, "m1", x + 1.5, y + 7.35, x + 3.0, y + 7.85)
    box(varactors, "m3", x + 1.94, VAR_Y[0] + 1.3, x + 2.54, 13.3)
for y in VAR_Y:
    box(varactors, "m2", VAR_X[0] + 0.71, y + 0.76, -27.1, y + 0.96)
    stack(varactors, -27.9, y + 0.66, -27.1, y + 1.06, 2, 5)
box(varactors, "m1", -29.6, 0.55, -14.5, 1.3)

# gate bias resistor, from the top gate line up to vvar
bias = device("rppd", w=0.5, l=4.6)
place(varactors, bias, -28.75, -5.38)
box(varactors, "via1", -28.595, -5.755, -28.405, -5.565)
box(varactors, "via1", -28.595, -0.595, -28.405, -0.405)
stack(varactors, -28.75, -0.75, -28.25, -0.25, 2, 3)
box(varactors, "m3", -28.75, -0.75, -28.25, 13.95)
box(varactors, "via3", -28.595, 13.655, -28.405, 13.845)
place(top, varactors, 0, 0)
place(top, varactors, 0, 0, mirror=True, rotation=180)

box(top, "m4", -36.6, 12.9, 36.6, 13.3)
for x in VAR_X:
    for sign in (-1, 1):
        xc = sign * (x + 2.24)
        box(top, "via3", xc - 0.095, 13.005, xc + 0.095, 13.195)
box(top, "m4", -29.0, 13.55, 29.0, 13.95)
label(top, "m4", "vctrl", -36.0, 13.1)
label(top, "m4", "vvar", -28.5, 13.75)

# BANK TRUNKS
# Below the coupling capacitors the trunks run over the bank capacitors' own top plates,
# 16 um apart, so tp and tn see no long parallel run there.
for sign in (-1, 1):
    box(top, "tm1", sign * 10.0, -69.0, sign * 8.0, -28.0)

# SWITCHED BANK
# One row a bit, tp-side capacitor on the left, tn side on the right, and the series
# switch on the axis between the two bottom plates.
BITS = ((3, 12.73, 48.0, 19), (2, 9.0, 24.0, 9), (1, 6.36, 12.0, 4), (0, 4.5, 6.0, 2))
S_X = {3: -1.2, 2: -0.4, 1: 0.4, 0: 1.2}        # switch gate lines
R_X = {3: -21.8, 2: -23.3, 1: -24.8, 0: -26.3}  # plate resistor columns
M_X = {3: -21.8, 2: -23.3, 1: -24.05, 0: -25.55}  # m drops, between columns where they pass an a end
R_BOTTOM, R_TOP = -70.7, -32.7
CELL_X = {3: -18.0, 2: -10.0, 1: 3.0, 0: 11.0}
BUS_Y = {"m3": -72.9, "m2": -73.6, "m1": -74.3, "m0": -75.0, "s3": -75.7, "s2": -76.4, "s1": -77.1, "s0": -77.8, "half": -78.5}
taps = {name: [] for name in BUS_Y}


def drop(x, y, bus):
    """M3 line from y to a channel bus, with its via2."""
    yb = BUS_Y[bus]
    box(top, "m3", x - 0.15, min(y, yb - 0.15), x + 0.15, max(y, yb + 0.15))
    box(top, "via2", x - 0.095, yb - 0.095, x + 0.095, yb + 0.095)
    taps[bus].append(x)


def resistor_end(x, y, high):
    """Pads and cuts from a resistor's end contact at (x, y) up to metal level high."""
    box(top, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(2, high + 1):
        box(top, METALS[level], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for level in range(2, high):
        box(top, CUTS[level][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


plate = R_TOP + 0.275    # centre of a top end contact
foot = R_BOTTOM - 0.275  # centre of a bottom end contact
y_row = -31.0
for bit, side, width, fingers in BITS:
    centre = y_row - (side + 1.2) / 2
    y_row -= side + 2.2

    # capacitors
    capacitor = device("cmim", w=side, l=side)
    place(top, capacitor, -7.4 - side, centre - side / 2)
    place(top, capacitor, 7.4, centre - side / 2)

    # switch
    switch = device("nmos", w=width, l=0.13, ng=fingers)
    ws = round(switch.dbbox().height() - 0.36, 3)
    span = fingers * 0.51 + 0.3
    x0 = -span / 2
    y0 = round((centre - ws / 2) / 0.005) * 0.005
    place(top, switch, x0, y0)
    tap_line(top, "ptap1", -4.5, y0 + ws + 1.3, 4.5, y0 + ws + 2.3)
    middle = round(ws / 2 / 0.005) * 0.005
    a_band = (y0 + 0.10, y0 + middle - 0.15)
    # The c strap lies above the active, away from the a strap, because the two straps
    # side by side added their coupling to the open switch.
    c_band = (y0 + ws + 0.25, y0 + ws + 0.75)
    for strip in range(fingers + 1):
        xc = x0 + 0.15 + strip * 0.51
        if strip % 2:
            box(top, "m1", xc - 0.08, y0 + ws - 0.1, xc + 0.08, y0 + ws + 0.3)
            box(top, "m1", xc - 0.105, y0 + ws + 0.3, xc + 0.105, y0 + ws + 0.7)
            box(top, "via1", xc - 0.095, y0 + ws + 0.405, xc + 0.095, y0 + ws + 0.595)
        else:
            box(top, "m1", xc - 0.105, a_band[0], xc + 0.105, a_band[1])
            cuts(top, 1, xc - 0.1, a_band[0] + 0.05, xc + 0.1, a_band[1] - 0.05)
    box(top, "m2", -6.6, a_band[0], x0 + span + 0.05, a_band[1])
    box(top, "m2", x0 - 0.05, c_band[0], 6.6, c_band[1])
    for sign, band in ((-1, a_band), (1, c_band)):
        box(top, "m5", sign * 6.0, band[0], sign * 6.9, band[1])
        stack(top, sign * 6.0, band[0], sign * 6.6, band[1], 2, 5)

    # switch gate, down to its bus
    xf0 = x0 + 0.405
    xf1 = x0 + 0.405 + (fingers - 1) * 0.51
    box(top, "poly", xf0 - 0.15, y0 - 0.48, xf1 + 0.15, y0 - 0.18)
    for finger in range(fingers):
        xf = xf0 + finger * 0.51
        box(top, "cont", xf - 0.08, y0 - 0.41, xf + 0.08, y0 - 0.25)
    xs = S_X[bit]
    box(top, "m1", min(xf0 - 0.13, xs - 0.25), y0 - 0.45, max(xf1 + 0.13, xs + 0.25), y0 - 0.21)
    box(top, "via1", xs - 0.095, y0 - 0.425, xs + 0.095, y0 - 0.235)
    box(top, "m2", xs - 0.25, y0 - 0.65, xs + 0.25, y0 - 0.15)
    box(top, "via2", xs - 0.095, y0 - 0.495, xs + 0.095, y0 - 0.305)
    drop(xs, y0 - 0.15, f"s{bit}")

    # plate bias resistors, the a end on the end nearer the row
    for sign in (-1, 1):
        xr = -sign * R_X[bit]
        place(top, device("rppd", w=0.5, l=38.0), xr - 0.25, R_BOTTOM)
        box(top, "m5", sign * (7.4 + side + 0.5), centre - 0.3, xr + sign * 0.3, centre + 0.3)
        box(top, "m4", xr - 0.3, centre - 0.3, xr + 0.3, centre + 0.3)
        box(top, "via4", xr - 0.095, centre - 0.095, xr + 0.095, centre + 0.095)
        a_end, m_end = (plate, foot) if bit >= 2 else (foot, plate)
        box(top, "m4", xr - 0.25, min(centre, a_end), xr + 0.25, max(centre, a_end))
        resistor_end(xr, a_end, 4)
        resistor_end(xr, m_end, 3)
        xm = -sign * M_X[bit]
        if xm != xr:
            box(top, "m3", xr, m_end - 0.15, xm, m_end + 0.15)
        drop(xm, m_end, f"m{bit}")

# BANK BIAS DIVIDER
# vdd to half in four segments on the left, half to vss in two on the right
DIVIDER_TOP = (-32.3, -30.8, -29.3, -27.8)
DIVIDER_BOTTOM = (27.8, 29.3)
divider_top = R_BOTTOM + 38.5 + 0.275
for column in DIVIDER_TOP + DIVIDER_BOTTOM:
    place(top, device("rppd", w=0.5, l=38.5), column - 0.25, R_BOTTOM)
for left, right, y in ((-32.3, -30.8, divider_top), (-30.8, -29.3, foot), (-29.3, -27.8, divider_top), (27.8, 29.3, divider_top)):
    box(top, "m1", left - 0.23, y - 0.15, right + 0.23, y + 0.15)
resistor_end(-27.8, foot, 3)
drop(-27.8, foot, "half")
resistor_end(27.8, foot, 3)
drop(27.8, foot, "half")

# BANK LOGIC
Y_N, Y_P = -84.0, -81.8
Y_BOTTOM = -87.6
NTAP = (-80.2, -79.2)
PTAP = (-86.6, -85.6)


def inverter(xb, fingers):
    place(top, device("nmos", w=0.5 * fingers, l=0.13, ng=fingers), xb, Y_N)
    place(top, device("pmos", w=1.0 * fingers, l=0.13, ng=fingers), xb, Y_P)
    for finger in range(fingers):
        xf = xb + 0.34 + finger * 0.51
        box(top, "poly", xf, Y_N + 0.68, xf + 0.13, Y_P - 0.18)
    box(top, "poly", xb, Y_N + 0.68, xb + 0.47 + (fingers - 1) * 0.51, Y_N + 0.98)
    box(top, "cont", xb + 0.07, Y_N + 0.75, xb + 0.23, Y_N + 0.91)
    box(top, "m1", xb - 0.03, Y_N + 0.70, xb + 0.33, Y_N + 0.96)
    box(top, "via1", xb + 0.055, Y_N + 0.735, xb + 0.245, Y_N + 0.925)
    for strip in range(fingers + 1):
        xs = xb + 0.15 + strip * 0.51
        if strip % 2:
            box(top, "m1", xs - 0.08, Y_N, xs + 0.08, Y_P + 1.0)
            box(top, "m1", xs - 0.105, Y_N + 1.305, xs + 0.105, Y_N + 1.595)
            box(top, "via1", xs - 0.095, Y_N + 1.355, xs + 0.095, Y_N + 1.545)
        else:
            box(top, "m1", xs - 0.08, PTAP[1] - 0.1, xs + 0.08, Y_N + 0.1)
            box(top, "m1", xs - 0.08, Y_P + 0.9, xs + 0.08, NTAP[0] + 0.1)


for bit, xb in CELL_X.items():
    inverter(xb, 1)

    # pass and pull devices
    place(top, device("nmos", w=0.5, l=0.13, ng=1), xb + 1.6, Y_N)
    place(top, device("nmos", w=0.5, l=0.13, ng=1), xb + 2.7, Y_N)
    for xg, yv in ((xb + 2.005, Y_N + 0.83), (xb + 3.105, Y_N + 1.45)):
        box(top, "poly", xg - 0.15, Y_N + 0.68, xg + 0.15, Y_N + 0.98)
        box(top, "cont", xg - 0.08, Y_N + 0.75, xg + 0.08, Y_N + 0.91)
        box(top, "m1", xg - 0.175, Y_N + 0.70, xg + 0.175, max(yv + 0.15, Y_N + 0.96))
        box(top, "via1", xg - 0.095, yv - 0.095, xg + 0.095, yv + 0.095)

    # b, s and m links
    box(top, "m2", xb - 0.1, Y_N + 0.63, xb + 2.25, Y_N + 1.03)
    # s link 0.24 um above the b link: both are 0.4 um lines beside each other for 1.85 um (M2.e)
    box(top, "m2", xb + 0.4, Y_N + 1.27, xb + 3.75, Y_N + 1.67)
    box(top, "via2", xb + 0.305, Y_N + 0.735, xb + 0.495, Y_N + 0.925)
    box(top, "m3", xb + 0.25, Y_BOTTOM, xb + 0.55, Y_N + 1.03)
    label(top, "m3", f"b{bit}", xb + 0.4, Y_BOTTOM + 0.2)
    box(top, "via2", xb + 3.405, Y_N + 1.355, xb + 3.595, Y_N + 1.545)
    drop(xb + 3.5, Y_N + 1.25, f"s{bit}")
    box(top, "m1", xb + 2.18, Y_N - 0.45, xb + 2.93, Y_N - 0.21)
    box(top, "m1", xb + 2.18, Y_N - 0.45, xb + 2.34, Y_N)
    box(top, "m1", xb + 2.77, Y_N - 0.45, xb + 2.93, Y_N)
    box(top, "via1", xb + 2.46, Y_N - 0.425, xb + 2.65, Y_N - 0.235)
    box(top, "m2", xb + 2.3, Y_N - 0.65, xb + 2.8, Y_N - 0.15)
    box(top, "via2", xb + 2.46, Y_N - 0.495, xb + 2.65, Y_N - 0.305)
    drop(xb + 2.555, Y_N - 0.65, f"m{bit}")

    # half to the pass device, vss from the pull device
    box(top, "m1", xb + 1.67, Y_N - 1.1, xb + 1.83, Y_N)
    box(top, "m1", xb + 1.5, Y_N - 1.1, xb + 1.9, Y_N - 0.7)
    box(top, "via1", xb + 1.605, Y_N - 0.995, xb + 1.795, Y_N - 0.805)
    box(top, "m2", xb + 1.45, Y_N - 1.15, xb + 1.95, Y_N - 0.65)
    box(top, "via2", xb + 1.605, Y_N - 0.995, xb + 1.795, Y_N - 0.805)
    drop(xb + 1.7, Y_N - 1.15, "half")
    box(top, "m1", xb + 3.28, PTAP[1] - 0.1, xb + 3.44, Y_N + 0.1)

for name, xs in taps.items():
    y = BUS_Y[name]
    box(top, "m2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

# enable inverter, enb up the left edge to the header gates
X_EN = -26.0
inverter(X_EN, 2)
box(top, "m2", X_EN - 0.1, Y_N + 0.63, X_EN + 0.6, Y_N + 1.03)
box(top, "via2", X_EN + 0.305, Y_N + 0.735, X_EN + 0.495, Y_N + 0.925)
box(top, "m3", X_EN + 0.25, Y_BOTTOM, X_EN + 0.55, Y_N + 1.03)
label(top, "m3", "en", X_EN + 0.4, Y_BOTTOM + 0.2)
box(top, "m2", -40.15, Y_N + 1.25, X_EN + 0.9, Y_N + 1.65)
box(top, "via2", -40.095, Y_N + 1.355, -39.905, Y_N + 1.545)
box(top, "m3", -40.15, Y_N + 1.25, -39.85, Y_H + HWS + 0.63)
box(top, "m3", -40.15, Y_H + HWS + 0.23, -17.6, Y_H + HWS + 0.63)
box(top, "via2", -17.845, Y_H + HWS + 0.335, -17.655, Y_H + HWS + 0.525)

# logic taps and wells
tap_line(top, "ntap1", -41.8, NTAP[0], 33.5, NTAP[1])
tap_line(top, "ptap1", -27.0, PTAP[0], 41.8, PTAP[1])
box(top, "nwell", -42.04, Y_P - 0.5, 33.74, NTAP[1] + 0.24)

# SUPPLY SPINES
# vdd down the left edge from the pmos ring, vss down the right edge from the nmos ring
box(top, "m2", -41.2, 19.5, -20.28, 20.5)
cuts(top, 1, -21.05, 19.6, -20.35, 20.4)
box(top, "via2", -41.095, 19.905, -40.905, 20.095)
box(top, "m3", -41.2, NTAP[0] + 0.2, -40.8, 20.5)
stack(top, -41.3, NTAP[0] + 0.15, -40.7, NTAP[1] - 0.15, 1, 3)
box(top, "m2", 14.48, 3.5, 41.2, 4.5)
box(top, "via2", 40.905, 3.905, 41.095, 4.095)
box(top, "m3", 40.8, PTAP[0] + 0.2, 41.2, 4.5)
stack(top, 40.7, PTAP[0] + 0.15, 41.3, PTAP[1] - 0.15, 1, 3)

# divider ends
resistor_end(-32.3, foot, 3)
box(top, "m3", -32.45, NTAP[0] + 0.2, -32.15, foot)
stack(top, -32.6, NTAP[0] + 0.15, -32.0, NTAP[1] - 0.15, 1, 3)
resistor_end(29.3, foot, 3)
box(top, "m3", 29.15, PTAP[0] + 0.2, 29.45, foot)
stack(top, 29.0, PTAP[0] + 0.15, 29.6, PTAP[1] - 0.15, 1, 3)

ly.write(sys.argv[1])

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
from blocks import Block  # noqa: E402

# PLAN
# The finger pitch is the PCell's. Every row holds 160 MP fingers, a 6-finger slot, then 160 more.
# The middle row's slot holds MR's two fingers on one drain between two dummies on either side, so
# MR's centroid is MP's. The other slots hold dummies on VIN. Dummies tied to XD beside a single MR
# finger in each of two rows stopped the operating point of two regulator benches at fast_cold.
PITCH = 0.78
FINGER = 7.0
ROWS = 5
ROW_PITCH = 9.2
HALF = 160
SLOT = 6
REPLICA_ROWS = (2,)
SLOT_START = HALF + 1
RIGHT_START = SLOT_START + SLOT + 1
COLUMNS = RIGHT_START + HALF + 1
WIDTH = (COLUMNS - 1) * PITCH + 0.3
MIDDLE = WIDTH / 2

LOWER = (0.2, 3.0)  # Via1 span on source columns
UPPER = (3.8, 6.8)  # Via1 span on drain columns
VIA = 0.19

block = Block("ldo_pass")
layout, top, box = block.layout, block.top, block.box


def via_array(name, x1, y1, x2, y2, space=0.29, size=VIA):
    """As many vias as fit, centred in the box."""
    step = size + space
    across = int((x2 - x1 - size) / step + 1e-6) + 1
    up = int((y2 - y1 - size) / step + 1e-6) + 1
    left = x1 + (x2 - x1 - (across - 1) * step - size) / 2
    bottom = y1 + (y2 - y1 - (up - 1) * step - size) / 2
    for i in range(across):
        for j in range(up):
            x, y = left + i * step, bottom + j * step
            box(name, x, y, x + size, y + size)


def column_x(index):
    return 0.15 + PITCH * index


def poly_x(index):
    """Left edge of the gate between columns index and index + 1."""
    return 0.34 + PITCH * index


# DEVICES
# The kit's PCells take string parameters, and each variant is made once.
def pmos(fingers):
    return layout.create_cell("pmosHV", "SG13_dev", {"w": f"{FINGER * fingers:g}u", "l": "0.4u", "ng": str(fingers)}).cell_index()


half_cell, slot_cell = pmos(HALF), pmos(SLOT)


def column_nets(row):
    nets = ["VIN" if k % 2 == 0 else "VOUT" for k in range(HALF + 1)]
    nets += ["VINF"] * 3 + ["XD"] + ["VINF"] * 3 if row in REPLICA_ROWS else ["VIN"] * (SLOT + 1)
    return nets + ["VIN" if k % 2 == 0 else "VOUT" for k in range(HALF + 1)]


left_gates = range(0, HALF)
right_gates = range(RIGHT_START, RIGHT_START + HALF)
replica_gates = range(SLOT_START + 2, SLOT_START + 4)
cut = (column_x(SLOT_START) - 0.75, column_x(SLOT_START + SLOT) + 0.75)  # ntap gap under the replica's dummy ties


def gate_bar(y0, gates):
    """Poly bar over the fingers' upper ends, a contact and a Via1 on each finger."""
    first, last = poly_x(gates[0]), poly_x(gates[-1]) + 0.4
    for index in gates:
        x = poly_x(index)
        box("GatPoly", x, y0 + FINGER, x + 0.4, y0 + 7.4)
        box("Cont", x + 0.12, y0 + 7.52, x + 0.28, y0 + 7.68)
        box("Via1", x + 0.105, y0 + 7.505, x + 0.295, y0 + 7.695)
    box("GatPoly", first, y0 + 7.4, last, y0 + 7.8)
    low, high = (7.45, 7.75) if len(gates) > 1 else (7.4, 7.8)  # a lone contact meets the Metal1 area
    box("Metal1", first + 0.07, y0 + low, last - 0.07, y0 + high)
    return first, last


def dummy_tie(y0, index, bottom):
    """Contact on a dummy's lower poly end, so that its gate joins its own source and drain."""
    x = poly_x(index)
    box("GatPoly", x, y0 - 0.38, x + 0.4, y0)
    box("Cont", x + 0.12, y0 - 0.31, x + 0.28, y0 - 0.15)
    box("Metal1", column_x(index) - 0.115, y0 + bottom, column_x(index + 1) + 0.115, y0 - 0.1)
    for column in (index, index + 1):
        box("Metal1", column_x(column) - 0.115, y0 + bottom, column_x(column) + 0.115, y0)


for row in range(ROWS):
    y0 = row * ROW_PITCH
    replica = row in REPLICA_ROWS
    for start, cell in ((0, half_cell), (SLOT_START, slot_cell), (RIGHT_START, half_cell)):
        top.insert(db.DCellInstArray(cell, db.DTrans(start * PITCH, y0)))
    box("pSD", -0.18, y0 - 0.4, WIDTH + 0.18, y0 + 7.4)

    # NWELL TIES
    spans = [(0, cut[0]), (cut[1], WIDTH)] if replica else [(0, WIDTH)]
    for x1, x2 in spans:
        box("Activ", x1, y0 - 0.86, x2, y0 - 0.5)
        box("Metal1", x1, y0 - 0.86, x2, y0 - 0.5)
        count = int((x2 - x1 - 0.56) / 0.52) + 1
        for n in range(count):
            x = x1 + 0.2 + n * 0.52
            box("Cont", x, y0 - 0.76, x + 0.16, y0 - 0.6)
            if n % 4 == 2:
                box("Via1", x - 0.015, y0 - 0.775, x + 0.175, y0 - 0.585)

    # SOURCE AND DRAIN COLUMNS
    for index, net in enumerate(column_nets(row)):
        x = column_x(index)
        box("Metal1", x - 0.115, y0, x + 0.115, y0 + FINGER)
        low, high = LOWER if net in ("VIN", "VINF") else UPPER
        via_array("Via1", x - 0.095, y0 + low, x + 0.095, y0 + high, space=0.22)

    # GATES
    g_left = gate_bar(y0, left_gates)
    g_right = gate_bar(y0, right_gates)
    if replica:
        vx = gate_bar(y0, replica_gates)
        for index in (0, 1, 4, 5):
            dummy_tie(y0, SLOT_START + index, -0.36)
    else:
        for index in range(SLOT_START, SLOT_START + SLOT):
            dummy_tie(y0, index, -0.86)

    # METAL2 ROW STRAPS
    if replica:
        left_end, right_start = column_x(HALF) + 0.2, column_x(RIGHT_START) - 0.2
        for y1, y2 in ((y0 - 0.86, y0 + 3.2), (y0 + 3.6, y0 + 6.95)):
            box("Metal2", -0.2, y1, left_end, y2)
            box("Metal2", right_start, y1, WIDTH + 0.2, y2)
        box("Metal2", column_x(SLOT_START) - 0.2, y0, column_x(SLOT_START + SLOT) + 0.2, y0 + 3.2)
        box("Metal2", column_x(SLOT_START) - 0.2, y0 + 3.6, column_x(SLOT_START + SLOT) + 0.2, y0 + 6.95)
        box("Metal2", -2.1, y0 + 7.4, g_left[1] + 0.2, y0 + 7.8)
        box("Metal2", g_right[0] - 0.2, y0 + 7.4, WIDTH + 2.1, y0 + 7.8)
        box("Metal2", vx[0] - 0.1, y0 + 7.4, MIDDLE + 1.25, y0 + 7.8)
    else:
        box("Metal2", -0.2, y0 - 0.86, WIDTH + 0.2, y0 + 3.2)
        box("Metal2", -0.2, y0 + 3.6, WIDTH + 0.2, y0 + 6.95)
        box("Metal2", -2.1, y0 + 7.4, WIDTH + 2.1, y0 + 7.8)

# WELL, OXIDE AND GUARD RINGS
# The drain meets 1 uF at the pin, so the array is closed by an n-tap ring on VIN inside the well
# and a p-tap ring on GND outside it.
array_top = (ROWS - 1) * ROW_PITCH + 8.0
N_RING = (-3.0, -3.0, WIDTH + 3.0, array_top + 1.6)
WELL = (N_RING[0] - 0.62, N_RING[1] - 0.62, N_RING[2] + 0.62, N_RING[3] + 0.62)
P_RING = (WELL[0] - 2.0, WELL[1] - 2.0, WELL[2] + 2.0, WELL[3] + 2.0)
for name in ("NWell", "ThickGateOx"):
    box(name, *WELL)


def ring(x1, y1, x2, y2, width=1.0):
    """Activ and Metal1 band of the given outer edge, contacted along its length."""
    bands = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for bx1, by1, bx2, by2 in bands:
        box("Activ", bx1, by1, bx2, by2)
        box("Metal1", bx1, by1, bx2, by2)
        along_x = bx2 - bx1 > by2 - by1
        length = (bx2 - bx1) if along_x else (by2 - by1)
        count = int((length - 0.56) / 0.52) + 1
        offset = (length - (count - 1) * 0.52 - 0.16) / 2
        for n in range(count):
            if along_x:
                x, y = bx1 + offset + n * 0.52, (by1 + by2) / 2 - 0.08
            else:
                x, y = (bx1 + bx2) / 2 - 0.08, by1 + offset + n * 0.52
            box("Cont", x, y, x + 0.16, y + 0.16)


ring(*N_RING)
ring(*P_RING)
box("pSD", P_RING[0] - 0.1, P_RING[1] - 0.1, P_RING[2] + 0.1, P_RING[1] + 1.1)
box("pSD", P_RING[0] - 0.1, P_RING[3] - 1.1, P_RING[2] + 0.1, P_RING[3] + 0.1)
box("pSD", P_RING[0] - 0.1, P_RING[1] + 0.9, P_RING[0] + 1.1, P_RING[3] - 0.9)
box("pSD", P_RING[2] - 1.1, P_RING[1] + 0.9, P_RING[2] + 0.1, P_RING[3] - 0.9)

# METAL3 AND METAL4 STRAPS
# Twenty-four straps each side of the middle channel, VIN and VOUT in turn. A strap on Metal4 ends
# short of the other net's bar, so it can lie over its Metal3 strap all the way.
BOTTOM_BAR = (-10.0, -2.5)
TOP_BAR = (array_top + 0.5, array_top + 8.0)
last_row = (ROWS - 1) * ROW_PITCH
straps = []
for index in range(24):
    net = "VIN" if index % 2 == 0 else "VOUT"
    x = 5.2 * index
    straps += [(net, x, x + 4.0), (net, WIDTH - x - 4.0, WIDTH - x)]
for net, x1, x2 in straps:
    if net == "VIN":
        ends, bar = (BOTTOM_BAR[0], last_row + 3.2), BOTTOM_BAR
    else:
        ends, bar = (3.6, TOP_BAR[1]), TOP_BAR
    for name in ("Metal3", "Metal4"):
        box(name, x1, ends[0], x2, ends[1])
    via_array("Via3", x1 + 0.1, bar[0] + 0.1, x2 - 0.1, bar[1] - 0.1)
    for row in range(ROWS):
        y0 = row * ROW_PITCH
        y1, y2 = (y0 - 0.86, y0 + 3.2) if net == "VIN" else (y0 + 3.6, y0 + 6.95)
        for name in ("Via2", "Via3"):
            via_array(name, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    if net == "VIN":
        box("Metal2", x1, N_RING[1], x2, N_RING[1] + 1.0)
        for name in ("Via1", "Via2"):
            via_array(name, x1 + 0.1, N_RING[1] + 0.1, x2 - 0.1, N_RING[1] + 0.9)

# BUS BARS
# VIN leaves at the bottom and VOUT at the top, each on Metal4, Metal5 and TopMetal1 together.
for y1, y2 in (BOTTOM_BAR, TOP_BAR):
    for name in ("Metal4", "Metal5", "TopMetal1"):
        box(name, -0.5, y1, WIDTH + 0.5, y2)
    via_array("Via4", -0.4, y1 + 0.1, WIDTH + 0.4, y2 - 0.1)
    via_array("TopVia1", -0.08, y1 + 0.42, WIDTH + 0.08, y2 - 0.42, space=0.42, size=0.42)

# GATE, REPLICA AND GROUND LINES
# Every signal leaves at the top, past the VOUT bar, on Metal3. XD and VX run up the middle
# channel between the strap sets, under VOUT rather than VIN.
PIN_TOP = TOP_BAR[1] + 3.0
for x in (-1.5, WIDTH + 1.5):
    box("Metal3", x - 0.3, 7.0, x + 0.3, PIN_TOP)
    for row in range(ROWS):
        y = row * ROW_PITCH + 7.6
        box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
lines = {"VINF": (MIDDLE - 0.9, LOWER), "XD": (MIDDLE, UPPER), "VX": (MIDDLE + 0.9, (7.5, 7.7))}
for net, (x, (low, high)) in lines.items():
    box("Metal3", x - 0.2, REPLICA_ROWS[0] * ROW_PITCH + low - 0.1, x + 0.2, PIN_TOP)
    for row in REPLICA_ROWS:
        y0 = row * ROW_PITCH
        via_array("Via2", x - 0.095, y0 + low, x + 0.095, y0 + high, space=0.22)
ground_x = P_RING[0] + 0.5
box("Metal3", ground_x - 0.3, P_RING[3] - 1.0, ground_x + 0.3, PIN_TOP)
box("Metal2", ground_x - 0.3, P_RING[3] - 1.0, ground_x + 0.3, P_RING[3])
for y in (P_RING[3] - 0.75, P_RING[3] - 0.25):
    for name in ("Via1", "Via2"):
        box(name, ground_x - 0.095, y - 0.095, ground_x + 0.095, y + 0.095)

# PINS
PIN = {"Metal3": (30, 2), "TopMetal1": (126, 2)}
pins = {"G": ("Metal3", -1.5, 0.3), "VINF": ("Metal3", lines["VINF"][0], 0.2),
        "XD": ("Metal3", lines["XD"][0], 0.2), "VX": ("Metal3", lines["VX"][0], 0.2),
        "GND": ("Metal3", ground_x, 0.3)}
for text, (name, x, half) in pins.items():
    pin_layer = layout.layer(*PIN[name])
    top.shapes(pin_layer).insert(db.DBox(x - half, PIN_TOP - 1.0, x + half, PIN_TOP))
    top.shapes(layout.layer(PIN[name][0], 25)).insert(db.DText(text, x, PIN_TOP - 0.5))
for text, (y1, y2) in (("VIN", BOTTOM_BAR), ("VOUT", TOP_BAR)):
    top.shapes(layout.layer(*PIN["TopMetal1"])).insert(db.DBox(-0.5, y1, WIDTH + 0.5, y2))
    top.shapes(layout.layer(126, 25)).insert(db.DText(text, MIDDLE, (y1 + y2) / 2))

block.write()

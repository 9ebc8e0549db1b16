import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# PLAN
# The finger pitch is the PCell's. Every row holds 80 MP fingers, a 4-finger slot, then 80 more.
# The slot of REPLICA_ROW holds MR between two dummies, the other slots hold dummies on VIN.
PITCH = 0.78
FINGER = 7.0
ROWS = 10
ROW_PITCH = 9.2
HALF = 80
SLOT = 4
REPLICA_ROW = 5
SLOT_START = HALF + 1
RIGHT_START = SLOT_START + SLOT + 1
COLUMNS = RIGHT_START + HALF + 1
WIDTH = (COLUMNS - 1) * PITCH + 0.3
MIDDLE = WIDTH / 2

LOWER = (0.2, 3.0)  # Via1 span on source columns
UPPER = (3.8, 6.8)  # Via1 span on drain columns
VIA = 0.19

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_pass")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Metal2": (10, 0), "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0),
          "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0), "TopMetal1": (126, 0), "TopVia1": (125, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0)}
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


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
    nets += ["VINF", "VINF", "XD", "VINF", "VINF"] if row == REPLICA_ROW else ["VIN"] * (SLOT + 1)
    return nets + ["VIN" if k % 2 == 0 else "VOUT" for k in range(HALF + 1)]


left_gates = range(0, HALF)
right_gates = range(RIGHT_START, RIGHT_START + HALF)
replica_gates = range(SLOT_START + 1, SLOT_START + 3)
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
    box("Metal1", first + 0.07, y0 + 7.45, last - 0.07, y0 + 7.75)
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
    replica = row == REPLICA_ROW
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
        dummy_tie(y0, SLOT_START, -0.36)
        dummy_tie(y0, SLOT_START + SLOT - 1, -0.36)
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
        box("Metal2", column_x(SLOT_START + 2) - 0.2, y0 + 3.6, column_x(SLOT_START + 2) + 0.2, y0 + 6.95)
        box("Metal2", -2.1, y0 + 7.4, g_left[1] + 0.2, y0 + 7.8)
        box("Metal2", g_right[0] - 0.2, y0 + 7.4, WIDTH + 2.1, y0 + 7.8)
        box("Metal2", vx[0] - 0.1, y0 + 7.4, MIDDLE + 1.25, y0 + 7.8)
    else:
        box("Metal2", -0.2, y0 - 0.86, WIDTH + 0.2, y0 + 3.2)
        box("Metal2", -0.2, y0 + 3.6, WIDTH + 0.2, y0 + 6.95)
        box("Metal2", -2.1, y0 + 7.4, WIDTH + 2.1, y0 + 7.8)

# WELL AND OXIDE
array_top = (ROWS - 1) * ROW_PITCH + 8.0
for name in ("NWell", "ThickGateOx"):
    box(name, -1.0, -1.9, WIDTH + 1.0, array_top)

# METAL3 AND METAL4 STRAPS
# Twelve straps each side of the middle channel, VIN and VOUT in turn. A strap on Metal4 ends
# short of the other net's bar, so it can lie over its Metal3 strap all the way.
BOTTOM_BAR = (-10.0, -2.5)
TOP_BAR = (array_top + 0.5, array_top + 8.0)
last_row = (ROWS - 1) * ROW_PITCH
straps = []
for index in range(12):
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

# BUS BARS
# VIN leaves at the bottom and VOUT at the top, each on Metal4, Metal5 and TopMetal1 together.
for y1, y2 in (BOTTOM_BAR, TOP_BAR):
    for name in ("Metal4", "Metal5", "TopMetal1"):
        box(name, -0.5, y1, WIDTH + 0.5, y2)
    via_array("Via4", -0.4, y1 + 0.1, WIDTH + 0.4, y2 - 0.1)
    via_array("TopVia1", -0.08, y1 + 0.42, WIDTH + 0.08, y2 - 0.42, space=0.42, size=0.42)

# GATE AND REPLICA LINES
PIN_BOTTOM = BOTTOM_BAR[0] - 3.0
replica_y = REPLICA_ROW * ROW_PITCH
for x in (-1.5, WIDTH + 1.5):
    box("Metal3", x - 0.3, PIN_BOTTOM, x + 0.3, last_row + 7.8)
    for row in range(ROWS):
        y = row * ROW_PITCH + 7.6
        box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
lines = {"VINF": (MIDDLE - 0.9, LOWER), "XD": (MIDDLE, UPPER), "VX": (MIDDLE + 0.9, (7.5, 7.7))}
for net, (x, (low, high)) in lines.items():
    box("Metal3", x - 0.2, PIN_BOTTOM, x + 0.2, replica_y + high + 0.1)
    via_array("Via2", x - 0.095, replica_y + low, x + 0.095, replica_y + high, space=0.22)

# PORT LABELS
labels = {"G": (30, -1.5, PIN_BOTTOM + 0.5), "VINF": (30, lines["VINF"][0], PIN_BOTTOM + 0.5),
          "XD": (30, lines["XD"][0], PIN_BOTTOM + 0.5), "VX": (30, lines["VX"][0], PIN_BOTTOM + 0.5),
          "VIN": (126, MIDDLE, sum(BOTTOM_BAR) / 2), "VOUT": (126, MIDDLE, sum(TOP_BAR) / 2)}
for text, (number, x, y) in labels.items():
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(os.path.join(ROOT, "build", "gds", "ldo_pass.gds"), options)

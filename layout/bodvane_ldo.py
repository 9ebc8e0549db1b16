import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bodvane_ldo")

LAYERS = {"Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
PINS = {"Metal4": (50, 2), "TopMetal2": (134, 2)}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_array(name, x1, y1, x2, y2, size, space):
    step = size + space
    across = max(1, int((x2 - x1 - size) / step + 1e-6) + 1)
    up = max(1, int((y2 - y1 - size) / step + 1e-6) + 1)
    left = (x1 + x2 - (across - 1) * step - size) / 2
    bottom = (y1 + y2 - (up - 1) * step - size) / 2
    for i in range(across):
        for j in range(up):
            box(name, left + i * step, bottom + j * step, left + i * step + size, bottom + j * step + size)


def via34(x, y):
    box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack_m4_tm2(x1, y1, x2, y2):
    """Metal4 up to TopMetal2 over one box, each cut as an array."""
    for name in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        box(name, x1, y1, x2, y2)
    cut_array("Via4", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.19, 0.29)
    cut_array("TopVia1", x1 + 0.45, y1 + 0.45, x2 - 0.45, y2 - 0.45, 0.42, 0.42)
    cut_array("TopVia2", x1 + 0.55, y1 + 0.55, x2 - 0.55, y2 - 0.55, 0.9, 1.06)


# BLOCKS
# One row, tops aligned on y = 0, so every pin meets the channel above. The feedforward amplifier
# is turned a quarter so that its pins, drawn on its left edge, face the channel, and it sits
# against the pass array's XD and VX pins. The error amplifier, divider and bias distributor take
# the quiet end, away from the VIN and VOUT straps.
ORDER = [("ldo_divider", 0), ("ldo_ea", 0), ("ldo_bias", 0), ("ldo_driver", 0), ("ldo_ffamp", 3),
         ("ldo_pass", 0)]
GAP = 12.0
pins = {}
frames = {}
cursor = 0.0
for name, turn in ORDER:
    source = db.Layout()
    source.read(os.path.join(GDS, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    rotation = db.DTrans(turn, False, 0, 0)
    bbox = cell.dbbox().transformed(rotation)
    place = db.DTrans(cursor - bbox.left, -bbox.top) * rotation
    top.insert(db.DCellInstArray(cell.cell_index(), place))
    frames[name] = cell.dbbox().transformed(place)
    for layer_index in source.layer_indexes():
        info = source.get_info(layer_index)
        if info.datatype != 25:
            continue
        for shape in source.top_cell().shapes(layer_index).each():
            if shape.is_text():
                pins[(name, shape.text_string)] = (info.layer, place * db.DPoint(shape.dtext.x, shape.dtext.y))
    cursor = frames[name].right + GAP
RIGHT = cursor - GAP

# NETS BETWEEN BLOCKS
# Each net has its own Metal4 track in the channel, joined to its pins by Metal3 risers. The
# quiet nets take the lowest tracks, nearest the blocks; VIN takes the highest, with GND between.
NETS = [
    ("XD", [("ldo_ffamp", "XD"), ("ldo_pass", "XD")]),
    ("VX", [("ldo_driver", "VX"), ("ldo_ffamp", "VX"), ("ldo_pass", "VX")]),
    ("G", [("ldo_driver", "GATE"), ("ldo_pass", "G")]),
    ("EAO", [("ldo_ea", "EAO"), ("ldo_driver", "EAO"), ("ldo_ffamp", "EAO")]),
    ("FB", [("ldo_divider", "FB"), ("ldo_ea", "FB")]),
    ("VREF", [("ldo_ea", "VREF")]),
    ("GND", []),
    ("VOUT", [("ldo_ffamp", "VOUT")]),
    ("VOUT", [("ldo_divider", "VOUT")]),
    ("ibn_ff", [("ldo_bias", "IBN_FF"), ("ldo_ffamp", "IBN")]),
    ("ibp_ff", [("ldo_bias", "IBP_FF"), ("ldo_ffamp", "IBP")]),
    ("ibn_drv", [("ldo_bias", "IBN_DRV"), ("ldo_driver", "IBN")]),
    ("ibp_drv", [("ldo_bias", "IBP_DRV"), ("ldo_driver", "IBP")]),
    ("ibn_ea", [("ldo_bias", "IBN_EA"), ("ldo_ea", "IBN")]),
    ("ibp_ea", [("ldo_bias", "IBP_EA"), ("ldo_ea", "IBP")]),
    ("IBIAS", [("ldo_bias", "IBIAS")]),
    ("RANGE", [("ldo_bias", "RANGE")]),
    ("RH", [("ldo_bias", "RH"), ("ldo_ea", "RH"), ("ldo_driver", "RH"), ("ldo_ffamp", "RH")]),
    ("RHB", [("ldo_bias", "RHB"), ("ldo_ea", "RHB"), ("ldo_driver", "RHB"), ("ldo_ffamp", "RHB"),
             ("ldo_divider", "RHB")]),
    ("GND", [(block, "GND") for block, _ in ORDER]),
    ("VIN", [("ldo_ea", "VIN"), ("ldo_bias", "VIN"), ("ldo_driver", "VIN"), ("ldo_driver", "VINF"),
             ("ldo_ffamp", "VINF"), ("ldo_pass", "VINF")]),
]
WIDE = {"GND": 2.0, "VIN": 3.0}
LEFT_PINS = ("VREF", "IBIAS", "RANGE")
LEFT = min(frame.left for frame in frames.values()) - 6.0
TURNED = "ldo_ffamp"

# The pass array's drain strap feeds the feedforward amplifier's sense line, and the strap under
# the VOUT pad the divider's. Both leave the array on Metal3 over a VOUT strap, left of its pins.
pass_frame = frames["ldo_pass"]
VOUT_TAPS = {7: pass_frame.left + 5.72 + 5.2 + 2.0, 8: pass_frame.left + 5.72 + 26.0 + 2.0}
ARRAY_TOP = pass_frame.top - 3.0

track_y = []
y = 2.0
for index, (net, _) in enumerate(NETS):
    width = WIDE.get(net, 0.4)
    y += width / 2
    track_y.append(y)
    y += width / 2 + 0.8
CHANNEL_TOP = y

riser_x = {}
for index, (net, members) in enumerate(NETS):
    width = WIDE.get(net, 0.4)
    yt = track_y[index]
    xs = []
    for member in members:
        number, point = pins[member]
        x = point.x
        wide = member[1] in WIDE and member[0] not in (TURNED, "ldo_pass")
        half = 1.0 if wide else 0.15 if member[0] == TURNED else 0.3
        if member[0] == TURNED:
            # Metal4 from the pin inside the amplifier out past its edge, then a Metal3 riser.
            edge = frames[TURNED].top
            turn_y = edge + 0.5 + 0.8 * (round((x - frames[TURNED].left) / 0.6) % 2)
            via34(x, point.y)
            box("Metal4", x - 0.15, point.y, x + 0.15, turn_y)
            via34(x, turn_y)
            start = turn_y
        else:
            start = point.y
        box("Metal3", x - half, start, x + half, yt + max(width / 2, 0.2))
        if wide:
            for offset in (-0.6, 0.0, 0.6):
                via34(x + offset, yt)
        else:
            via34(x, yt)
        xs.append(x)
    if index in VOUT_TAPS:
        x = VOUT_TAPS[index]
        box("Metal3", x - 0.3, ARRAY_TOP - 2.0, x + 0.3, yt)
        via34(x, yt)
        xs.append(x)
    if net in LEFT_PINS:
        xs.append(LEFT)
        top.shapes(layout.layer(*PINS["Metal4"])).insert(db.DBox(LEFT, yt - 0.2, LEFT + 1.0, yt + 0.2))
        top.shapes(layout.layer(50, 25)).insert(db.DText(net, LEFT + 0.5, yt))
    if net == "GND" and not members:
        xs = [pins[(block, "GND")][1].x for block, _ in ORDER]
    riser_x[index] = xs
    box("Metal4", min(xs) - max(width / 2, 0.2), yt - width / 2, max(xs) + max(width / 2, 0.2), yt + width / 2)

# The lower GND track shields the quiet group; every GND riser crosses it and is joined there.
shield = [index for index, (net, members) in enumerate(NETS) if net == "GND" and not members][0]
for block, _ in ORDER:
    x = pins[(block, "GND")][1].x
    via34(x, track_y[shield])

# SUPPLY STRAPS
# VIN and GND cross the macro on TopMetal2 above the channel. GND meets its track at one point
# only, at the quiet end. VIN comes down beside the pass array to its VIN bar, and VOUT leaves from
# a TopMetal2 pad over the array's VOUT bar. Both straps are wider than 5 um and run the macro's
# length side by side, so they keep the kit's 5 um space for such lines (TM2.bR).
gnd_index = len(NETS) - 2
vin_index = len(NETS) - 1
STRAP_LEFT = LEFT
STRAP_RIGHT = RIGHT + 30.0
gnd_strap = (CHANNEL_TOP + 2.0, CHANNEL_TOP + 8.0)
vin_strap = (gnd_strap[1] + 5.0, gnd_strap[1] + 23.0)
box("TopMetal2", STRAP_LEFT, gnd_strap[0], RIGHT, gnd_strap[1])
box("TopMetal2", STRAP_LEFT, vin_strap[0], STRAP_RIGHT, vin_strap[1])

gx = pins[("ldo_divider", "GND")][1].x
box("Metal3", gx - 1.0, track_y[gnd_index], gx + 1.0, gnd_strap[0] + 3.0)
for offset in (-0.6, 0.0, 0.6):
    via34(gx + offset, gnd_strap[0] + 2.0)
stack_m4_tm2(gx - 1.5, gnd_strap[0] + 0.5, gx + 1.5, gnd_strap[1] - 0.5)

vx_right = max(riser_x[vin_index])
for x in range(int(min(riser_x[vin_index])) + 20, int(vx_right), 60):
    box("Metal4", x - 1.5, track_y[vin_index], x + 1.5, vin_strap[0] + 1.0)
    stack_m4_tm2(x - 1.5, vin_strap[0] + 0.5, x + 1.5, vin_strap[0] + 4.5)
box("Metal4", vx_right, track_y[vin_index] - 1.5, vx_right + 4.0, track_y[vin_index] + 1.5)
box("Metal4", vx_right + 1.0, track_y[vin_index], vx_right + 4.0, vin_strap[0] + 4.5)
stack_m4_tm2(vx_right + 0.5, vin_strap[0] + 0.5, vx_right + 4.5, vin_strap[0] + 4.5)

drop = (RIGHT + 4.0, STRAP_RIGHT)
vin_bar = (pass_frame.bottom, pass_frame.bottom + 7.5)
vout_bar = (pass_frame.top - 10.5, pass_frame.top - 3.0)
box("TopMetal2", drop[0], vin_bar[0], drop[1], vin_strap[1])
box("TopMetal1", pass_frame.right - 10.0, vin_bar[0], drop[1], vin_bar[1])
cut_array("TopVia2", drop[0] + 0.6, vin_bar[0] + 0.6, drop[1] - 0.6, vin_bar[1] - 0.6, 0.9, 1.06)

pad = (pass_frame.left + 5.72, pass_frame.right - 5.72)
box("TopMetal2", pad[0], vout_bar[0], pad[1], vout_bar[1])
cut_array("TopVia2", pad[0] + 0.6, vout_bar[0] + 0.6, pad[1] - 0.6, vout_bar[1] - 0.6, 0.9, 1.06)

# PINS
for net, (x1, y1, x2, y2) in (("VIN", (STRAP_LEFT, vin_strap[0], STRAP_RIGHT, vin_strap[1])),
                              ("GND", (STRAP_LEFT, gnd_strap[0], RIGHT, gnd_strap[1])),
                              ("VOUT", (pad[0], vout_bar[0], pad[1], vout_bar[1]))):
    top.shapes(layout.layer(*PINS["TopMetal2"])).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(134, 25)).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

os.makedirs(GDS, exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(os.path.join(GDS, "bodvane_ldo.gds"), options)

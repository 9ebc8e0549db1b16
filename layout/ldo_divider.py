import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_divider")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = ["Via1", "Via2"]

TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
GAP_GROUP = 1.6                  # room for a gate contact and its riser
STRIP_TRACK_PITCH = 0.7


def um(value):
    return int(round(value * 1000))


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def via(x, y, low, high):
    for index in range(METALS.index(low), METALS.index(high)):
        square(CUTS[index], x, y, 0.095)
        square(METALS[index], x, y, 0.2)
        square(METALS[index + 1], x, y, 0.2)


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))
    return cell


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.each()))


# FLOORPLAN
# Low range row on the left, the spine channel, then the high range row over the switch rows.
LOW_PITCH = 2.0
HIGH_PITCH = 3.0
STRIP_TOP = 92.5
LOW_SEGMENT = 92.5               # four in series make one 370 um unit
HIGH_SEGMENT = 46.0              # two in series make one 92 um unit
HIGH_X = 46.0

SPINES = ["GND", "VOUT", "FB", "RHB", "tap", "foot", "on", "off"]
spine_x = {net: HIGH_X - 1.4 - SPINE_PITCH * index for index, net in enumerate(SPINES)}
spine_ys = {net: [] for net in SPINES}

PINS = {"VOUT": (1.5, 2.0), "FB": (5.5, 0.6), "GND": (9.5, 2.0), "RHB": (13.5, 0.6)}  # centre x, width, between strips


# RESISTOR ROWS
# Every unit is cut into straight segments in series, and the segments of the four units
# are interleaved ABCD DCBA so that they share one centroid. Odd segments run down and even
# ones up, so both ends of a unit land on the top side and the links alternate sides.
def unit_strips(units, order, segments):
    strips = []
    seen = {name: 0 for name, _, _ in units}
    nets = {name: (first, second) for name, first, second in units}
    for letter in order:
        name = units["ABCD".index(letter)][0]
        k = seen[name]
        seen[name] += 1
        first, second = nets[name]
        upper = first if k == 0 else second if k == segments - 1 else f"{name}_{k + (k % 2)}"
        lower = f"{name}_{k + 1 - (k % 2)}"
        strips.append((upper, lower))
    return [("GND", "GND")] + strips + [("GND", "GND")]


low_units = [("xtop", "VOUT", "FB"), ("xb1", "FB", "b1"), ("xb2", "b1", "b2"), ("xb3", "b2", "GND")]
high_units = [("xhtop", "VOUT", "tap"), ("xhb1", "tap", "h1"), ("xhb2", "h1", "h2"), ("xhb3", "h2", "foot")]
low_strips = unit_strips(low_units, "ABCDDCBAABCDDCBA", 4)
high_strips = unit_strips(high_units, "ABCDDCBA", 2)

top_points, low_bottom, high_bottom = [], [], []
for index, (upper, lower) in enumerate(low_strips):
    x = LOW_PITCH * index
    place("rppd", x, STRIP_TOP - LOW_SEGMENT, w="1u", l=f"{LOW_SEGMENT}u")
    top_points.append((upper, x + 0.5, STRIP_TOP + 0.215))
    low_bottom.append((lower, x + 0.5, STRIP_TOP - LOW_SEGMENT - 0.215))
for index, (upper, lower) in enumerate(high_strips):
    x = HIGH_X + HIGH_PITCH * index
    place("rppd", x, STRIP_TOP - HIGH_SEGMENT, w="2u", l=f"{HIGH_SEGMENT}u")
    top_points.append((upper, x + 1.0, STRIP_TOP + 0.215))
    high_bottom.append((lower, x + 1.0, STRIP_TOP - HIGH_SEGMENT - 0.215))


def pack_tracks(points, first_y, step, extra):
    """One Metal2 track a net, stacked from first_y by step; tracks that do not overlap share a level."""
    spans = {}
    for net, x, _ in points + extra:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    levels, track_y = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][1] - item[1][0], item[0])):
        for level, taken in enumerate(levels):
            if all(high + 1.0 < start or low - 1.0 > end for start, end in taken):
                taken.append((low, high))
                break
        else:
            levels.append([(low, high)])
            level = len(levels) - 1
        track_y[net] = first_y + step * level
    for net, (low, high) in spans.items():
        y = track_y[net]
        rect("Metal2", low - 0.2, y - 0.11, high + 0.2, y + 0.11)
    for net, x, y in points:
        rect("Metal1", x - 0.15, y, x + 0.15, track_y[net])
        via(x, track_y[net], "Metal1", "Metal2")
    for net, x, _ in extra:
        if net in spine_x and x == spine_x[net]:
            via(x, track_y[net], "Metal2", "Metal3")
            spine_ys[net].append(track_y[net])
    return track_y, len(levels)


def spine_points(nets, y):
    return [(net, spine_x[net], y) for net in nets]


top_extra = spine_points(["GND", "VOUT", "FB", "RHB", "tap", "foot"], 0) + [(net, x, 0) for net, (x, _) in PINS.items()]
top_tracks, top_levels = pack_tracks(top_points, STRIP_TOP + 1.4, STRIP_TRACK_PITCH, top_extra)
pack_tracks(low_bottom, STRIP_TOP - LOW_SEGMENT - 1.4, -STRIP_TRACK_PITCH, spine_points(["GND"], 0))
_, high_levels = pack_tracks(high_bottom, STRIP_TOP - HIGH_SEGMENT - 1.4, -STRIP_TRACK_PITCH,
                                       spine_points(["GND"], 0))
high_floor = STRIP_TOP - HIGH_SEGMENT - 1.4 - STRIP_TRACK_PITCH * high_levels


# TRANSISTOR ROWS
# Each instance is (model, w, l, ng, source, drain, gate). Gates are joined by a poly bar
# above the fingers, contacted left of the group, and the row's tap sits below on tap_net.
def build_row(y0, groups, above, tap_net, pmos):
    wmax = max(instance[1] / instance[3] for group in groups for instance in group)
    tracks = {net: [y0 + wmax + 1.4 + TRACK_PITCH * index, 1e9, -1e9] for index, net in enumerate(above)}
    tap_y = y0 - 2.3

    def reach(net, x):
        tracks[net][1] = min(tracks[net][1], x)
        tracks[net][2] = max(tracks[net][2], x)

    x = HIGH_X
    for group in groups:
        group_start = x
        span = [1e9, -1e9]
        finger = group[0][1] / group[0][3]
        for model, w, l, ng, source, drain, gate in group:
            cell = place(model, x, y0, w=f"{w}u", l=f"{l}u", ng=ng)
            finger = w / ng
            for index, (x0, _, x1, _) in enumerate(boxes(cell, "Metal1")):
                net, column = (drain if index % 2 else source), x + (x0 + x1) / 2
                if net == tap_net:
                    rect("Metal1", column - (x1 - x0) / 2, y0 + finger / 2, column + (x1 - x0) / 2, tap_y + 0.5)
                else:
                    rect("Metal1", column - (x1 - x0) / 2, y0 + finger / 2, column + (x1 - x0) / 2, tracks[net][0])
                    via(column, tracks[net][0], "Metal1", "Metal2")
                    reach(net, column)
            for x0, _, x1, _ in boxes(cell, "GatPoly"):
                rect("GatPoly", x + x0, y0 + finger, x + x1, y0 + finger + 0.85)
                span = [min(span[0], x + x0), max(span[1], x + x1)]
            right = x + boxes(cell, "Activ")[0][2]
            x = right + GAP_GROUP
        y = y0 + finger + 0.65
        xc = group_start - 0.5
        rect("GatPoly", xc - 0.22, y - 0.2, span[1], y + 0.2)
        square("Cont", xc, y, 0.08)
        square("Metal1", xc, y, 0.155)
        rect("Metal1", xc - 0.1, y, xc + 0.1, tracks[gate][0])
        via(xc, tracks[gate][0], "Metal1", "Metal2")
        reach(gate, xc)
    row_end = x - GAP_GROUP

    # WELL AND TAP
    rect("ThickGateOx", HIGH_X - 0.62, y0 - 1.0, row_end + 0.62, y0 + wmax + 1.0)
    if pmos:
        place("ntap1", HIGH_X, tap_y, w=f"{row_end - HIGH_X:.2f}u", l="1u")
        rect("NWell", HIGH_X - 0.8, tap_y - 0.5, row_end + 0.8, y0 + wmax + 1.0)
    else:
        place("ptap1", HIGH_X, tap_y, w=f"{row_end - HIGH_X:.2f}u", l="1u")
    rect("Metal1", spine_x[tap_net] - 0.155, tap_y + 0.03, HIGH_X + 0.5, tap_y + 0.97)
    via(spine_x[tap_net], tap_y + 0.5, "Metal1", "Metal3")
    spine_ys[tap_net].append(tap_y + 0.5)

    for net, (y, _, xmax) in tracks.items():
        via(spine_x[net], y, "Metal2", "Metal3")
        spine_ys[net].append(y)
        rect("Metal2", spine_x[net] - 0.155, y - 0.11, xmax + 0.155, y + 0.11)
    return y0 + wmax + 1.4 + TRACK_PITCH * len(above)


N = "nmosHV"
P = "pmosHV"

# NMOS: FOOT SWITCH AND INVERTER PULL-DOWNS
nmos_top = build_row(0.0, [
    [(N, 400, 0.45, 40, "GND", "foot", "on")],                   # xfoot
    [(N, 1, 0.45, 1, "GND", "on", "RHB")],                       # xonn
    [(N, 1, 0.45, 1, "GND", "off", "on")],                       # xoffn
], ["foot", "on", "off", "RHB"], "GND", False)

# PMOS: INVERTER PULL-UPS, WELL ON VOUT
inverter_top = build_row(nmos_top + 5.5, [
    [(P, 1, 0.45, 1, "VOUT", "on", "RHB")],                      # xonp
    [(P, 1, 0.45, 1, "VOUT", "off", "on")],                      # xoffp
], ["on", "off", "RHB"], "VOUT", True)

# PMOS: TAP SWITCH, WELL ON ITS SOURCE
switch_top = build_row(inverter_top + 5.5, [
    [(P, 40, 0.45, 8, "tap", "FB", "off")],                      # xtapsw
], ["FB", "off"], "tap", True)
assert switch_top + 2.0 < high_floor, (switch_top, high_floor)

# SPINES
for net, ys in spine_ys.items():
    x = spine_x[net]
    rect("Metal3", x - 0.11, min(ys), x + 0.11, max(ys))

# PINS
# Each pin drops from the top edge to its own track.
edge = STRIP_TOP + 1.4 + STRIP_TRACK_PITCH * top_levels + 2.0
for net, (x, width) in PINS.items():
    y = top_tracks[net]
    via(x, y, "Metal2", "Metal3")
    rect("Metal3", x - width / 2, y - 0.2, x + width / 2, edge)
    rect("Metal3.pin", x - width / 2, edge - 1.0, x + width / 2, edge)
    top.shapes(layer["Metal3.text"]).insert(db.Text(net, db.Trans(db.Point(um(x), um(edge - 0.5)))))

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(os.path.join(ROOT, "build", "gds", "ldo_divider.gds"), options)

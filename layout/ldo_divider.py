import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
from blocks import Block, Rows  # noqa: E402

block = Block("ldo_divider")
rect, via, place = block.rect, block.via, block.place

SPINE_PITCH = 0.8
STRIP_TRACK_PITCH = 0.7

# FLOORPLAN
# Low range row on the left, the spine channel, then the high range row over the switch rows.
LOW_PITCH = 2.0
HIGH_PITCH = 3.0
STRIP_TOP = 92.5
LOW_SEGMENT = 92.5               # four in series make one 370 um unit
HIGH_SEGMENT = 46.0              # two in series make one 92 um unit
HIGH_X = 46.0

SPINES = ["GND", "VOUT", "FB", "RHB", "tap", "foot", "on", "off"]
rows = Rows(block, {net: HIGH_X - 1.4 - SPINE_PITCH * index for index, net in enumerate(SPINES)},
            start=HIGH_X)
spine_x, spine_ys = rows.spine_x, rows.spine_ys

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

N = "nmosHV"
P = "pmosHV"

# NMOS: FOOT SWITCH AND INVERTER PULL-DOWNS
_, _, nmos_top = rows.build("nmos", 0.0, [
    [(N, 400, 0.45, 40, "GND", "foot", "on", "top")],            # xfoot
    [(N, 1, 0.45, 1, "GND", "on", "RHB", "top")],                # xonn
    [(N, 1, 0.45, 1, "GND", "off", "on", "top")],                # xoffn
], ["foot", "on", "off", "RHB"], [], "GND", False)

# PMOS: INVERTER PULL-UPS, WELL ON VOUT
_, _, inverter_top = rows.build("inverter", nmos_top + 5.5, [
    [(P, 1, 0.45, 1, "VOUT", "on", "RHB", "top")],               # xonp
    [(P, 1, 0.45, 1, "VOUT", "off", "on", "top")],               # xoffp
], ["on", "off", "RHB"], [], "VOUT", True)

# PMOS: TAP SWITCH, WELL ON ITS SOURCE
_, _, switch_top = rows.build("switch", inverter_top + 5.5, [
    [(P, 40, 0.45, 8, "tap", "FB", "off", "top")],               # xtapsw
], ["FB", "off"], [], "tap", True)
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
    block.label("Metal3.text", net, x, edge - 0.5)

block.write()

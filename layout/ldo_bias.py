import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
from blocks import TRACK_PITCH, Block, Rows, dummied  # noqa: E402

block = Block("ldo_bias")
rect, square, via, place, boxes = block.rect, block.square, block.via, block.place, block.boxes

SPINE_PITCH = 0.8
PIN_GAP = 1.6

PORTS = ["VIN", "GND", "IBIAS", "RANGE", "RH", "RHB",
         "IBN_EA", "IBP_EA", "IBN_DRV", "IBP_DRV", "IBN_FF", "IBP_FF"]
WIDE_PORTS = ["VIN", "GND"]

# ROW CONTENTS
# Every instance is one PCell given as (model, w, l, ng, source, drain, gate, gate side).
# Mirror fingers are single PCells, so a matched group interleaves its devices finger by finger.
# In rows B and C the tracks of nets that follow VIN are grouped at one end, away from ibias_ea
# and the outputs, because side by side they coupled 9 to 11 fF over the whole row.
N = "nmosHV"
P = "pmosHV"


def interleave(devices, order):
    return [devices[letter] for letter in order]


# The 4 um bottoms are drawn as two 2 um fingers in parallel, so that they can take
# common-centroid order with the others.

# Sinks from IBIAS: m (master), p (PMOS rail), d (driver), f (feedforward amplifier)
sink_bottoms = {key: (N, 2, 4, 1, "GND", drain, "IBIAS", "top")
                for key, drain in zip("mpdf", ["nm", "np", "nd", "nf"])}
sink_tops = {key: (N, 4, 1, 1, source, drain, "IBIAS", "top")
             for key, source, drain in zip("mpdf", ["nm", "np", "nd", "nf"],
                                           ["IBIAS", "pg", "IBN_DRV", "IBN_FF"])}
# The amplifier's sinks: e (IBN_EA), m (PMOS master), c (pcas bias)
ea_sink_bottoms = {"e": (N, 2, 4, 1, "GND", "nes", "ibias_ea", "top"),
                   "m": (N, 2, 4, 1, "GND", "nm2s", "ibias_ea", "top")}
ea_sink_tops = {"e": (N, 4, 1, 1, "nes", "ne", "ibias_ea", "top"),
                "m": (N, 4, 1, 1, "nm2s", "nm2", "ibias_ea", "top"),
                "c": (N, 4, 1, 1, "npc", "pcas", "ibias_ea", "top")}

# Sources from pg: p (PMOS master), d (driver), f (feedforward amplifier), n (ncas bias)
source_bottoms = {key: (P, 2, 4, 1, "VIN", drain, "pg", "top")
                  for key, drain in zip("pdf", ["pp", "pd", "pf"])}
source_tops = {key: (P, 4, 1, 1, source, drain, "pg", "top")
               for key, source, drain in zip("pdfn", ["pp", "pd", "pf", "pn"],
                                             ["pg", "IBP_DRV", "IBP_FF", "ncas"])}
ea_source_bottoms = {"m": (P, 2, 4, 1, "VIN", "pms", "pm", "top"),
                     "e": (P, 2, 4, 1, "VIN", "pe", "pm", "top")}
ea_source_tops = {"m": (P, 4, 1, 1, "pms", "pm", "pm", "top"),
                  "e": (P, 4, 1, 1, "pe", "pec", "pm", "top")}

ROWS = [
    # ROW A: LONG NMOS
    ("a", False, "GND", [
        dummied(interleave(sink_bottoms, "mpdffdpm"), "GND"),     # xnmb xnpb xndb xnfb
        dummied(interleave(ea_sink_bottoms, "emme"), "GND"),      # xneb xnm2b
        [(N, 1, 4, 1, "GND", "npc", "ibias_ea", "top")],          # xnpcb
        [(N, 0.5, 4, 1, "GND", "ncd", "ncd", "top")],             # xnca
    ], ["IBIAS", "nm", "np", "nd", "nf", "ibias_ea", "nes", "nm2s", "npc", "ncd"], []),

    # ROW B: SHORT NMOS
    ("b", False, "GND", [
        dummied(interleave(sink_tops, "mpdffdpmmpdffdpm"), "GND"),  # xnmt xnpt xndt xnft
        dummied(interleave(ea_sink_tops, "emmecemme"), "GND"),      # xnet xnm2t xnpc
        [(N, 2, 0.5, 1, "ne", "IBN_EA", "ncas", "top"),             # xnec
         (N, 2, 0.5, 1, "nm2", "pm", "ncas", "top")],               # xnmc
        [(N, 2, 0.45, 1, "GND", "rb", "RANGE", "top")],             # xlsn
        [(N, 1, 0.45, 1, "GND", "RH", "rb", "top")],                # xi1n
        [(N, 1, 0.45, 1, "GND", "RHB", "RH", "top")],               # xi2n
    ], ["ibias_ea", "ne", "nm2", "IBIAS", "IBN_DRV", "IBN_FF", "IBN_EA", "ncas",
        "RANGE", "RH", "RHB", "rb", "pg", "pcas", "pm"],
     ["nm", "np", "nd", "nf", "nes", "nm2s", "npc"]),

    # ROW C: SHORT PMOS
    ("c", True, "VIN", [
        dummied(interleave(source_tops, "pdffdpnpdffdp"), "VIN"),   # xppt xpdt xpft xpnt
        dummied(interleave(ea_source_tops, "meemmeem"), "VIN"),     # xpmt xpet
        [(P, 2, 0.5, 1, "pec", "IBP_EA", "pcas", "top")],           # xpec
        [(P, 1, 0.45, 1, "VIN", "RH", "rb", "top")],                # xi1p
        [(P, 1, 0.45, 1, "VIN", "RHB", "RH", "top")],               # xi2p
    ], ["pg", "pm", "pec", "pcas", "rb", "RH", "RHB", "IBP_DRV", "IBP_FF", "IBP_EA", "ncas"],
     ["pp", "pd", "pf", "pms", "pe", "pn"]),

    # ROW D: LONG PMOS
    ("d", True, "VIN", [
        dummied(interleave(source_bottoms, "pdffdp"), "VIN"),       # xppb xpdb xpfb
        dummied(interleave(ea_source_bottoms, "meem"), "VIN"),      # xpmb xpeb
        [(P, 1, 4, 1, "VIN", "pn", "pg", "top")],                   # xpnb
        [(P, 0.5, 4, 1, "VIN", "pcd", "pcd", "top")],               # xpca
    ], ["pg", "pm", "pp", "pd", "pf", "pms", "pe", "pn", "pcd"], []),
]

CAPS = [  # name, side, top plate, bottom plate
    ("xpcc", 18, "pcas", "VIN"),
    ("xpmc", 26, "pm", "VIN"),
    ("xfc", 26, "ibias_ea", "GND"),
]
# Magic counts each bend as 1.18 um of length, so the segments are shortened until the
# extracted total equals the schematic's l (370 and 740 um).
RESISTORS = [  # name, bends, segment length, ends
    ("xfr", 17, 19.44, ("IBIAS", "ibias_ea")),
    ("xncr", 17, 19.44, ("ncas", "ncd")),
    ("xpcr", 17, 19.44, ("pcd", "pcas")),
    ("xlsr", 35, 19.41, ("VIN", "rb")),
]

# SPINE ORDER
# A net leaves its row on a vertical Metal3 spine left of the rows when it is a port, meets
# another row, or reaches a capacitor or resistor.
rows_of = {}
for name, _, tap_net, _, above, below in ROWS:
    for net in above + below + [tap_net]:
        rows_of.setdefault(net, set()).add(name)
shared = set(PORTS)
shared |= {net for net, names in rows_of.items() if len(names) > 1}
shared |= {net for _, _, plate, bottom in CAPS for net in (plate, bottom)}
shared |= {net for _, _, _, ends in RESISTORS for net in ends}

# Nets that follow VIN take the slots beside VIN and the logic pins, and ibias_ea lies beside
# GND. Each output sits between nets of rows A and B, whose spines stop below the outputs'
# tracks, so the slots beside an output stay empty where it runs.
INNER = {
    "VIN": ["pcas", "pcd"], "GND": ["ibias_ea", "ncas"], "IBIAS": ["ncd", "nd"],
    "RANGE": ["pg", "pm"], "RH": ["pd", "pe"], "RHB": ["pf", "nes"],
    "IBN_EA": ["nf", "nm"], "IBP_EA": ["nm2s", "np"], "IBN_DRV": ["npc", "pms"],
    "IBP_DRV": ["pn", "pp"], "IBN_FF": ["rb"], "IBP_FF": [],
}
assert sorted(sum(INNER.values(), [])) == sorted(shared - set(PORTS))
SPINES = []
for port in PORTS:
    SPINES += [port] + INNER[port]


def pin_half(net):
    return 1.0 if net in WIDE_PORTS else 0.3


spine_x = {}
x = -1.6 + SPINE_PITCH
last_port = None
for net in SPINES:
    x -= SPINE_PITCH
    if net in PORTS and last_port is not None:
        x = min(x, spine_x[last_port] - pin_half(last_port) - PIN_GAP - pin_half(net))
    if net in PORTS:
        last_port = net
    spine_x[net] = x
rows = Rows(block, spine_x)
spine_ys = rows.spine_ys

# ROW STACK
# A row's tap, or its n-well, starts 1.5 um above the previous row's tracks.
rows_right = 0.0
row_top = -3.8
for name, pmos, tap_net, groups, above, below in ROWS:
    tap_depth = 1.5 + TRACK_PITCH * len(below) + 1.1 if below else 2.3
    y0 = row_top + 1.5 + tap_depth + (0.5 if pmos else 0.0)
    row_end, _, row_top = rows.build(name, y0, groups, above, below, tap_net, pmos)
    rows_right = max(rows_right, row_end)

# CAPACITORS
# The plates stack below row A. Metal5 and TopMetal1 stay at the plates, with short tabs at the
# left edge where the vias land, and Metal4 runs on to the spines.
def plate_feed(net, x, y):
    via(x, y, "Metal4", "Metal5")
    rect("Metal4", spine_x[net], y - 0.2, x, y + 0.2)
    via(spine_x[net], y, "Metal3", "Metal4")
    spine_ys[net].append(y)


cap_y = -5.0
for name, side, plate, bottom in CAPS:
    cap_y -= side + 2.5
    place("cmim", 0, cap_y, w=f"{side}u", l=f"{side}u")
    rect("Metal5", -2.6, cap_y + 2.0, -0.6, cap_y + 3.0)
    plate_feed(bottom, -2.0, cap_y + 2.5)

    plate_y = cap_y + side - 3.0
    rect("TopMetal1", -3.4, plate_y - 1.1, 1.0, plate_y + 1.1)
    square("TopVia1", -2.6, plate_y, 0.21)
    square("Metal5", -2.6, plate_y, 0.5)
    plate_feed(plate, -2.6, plate_y)
caps_bottom = cap_y - 0.6

# RESISTORS
# Each rhigh bends back to its start, so both ends sit at its foot. The end furthest right
# takes the lowest Metal2 line, so no riser crosses another end's line.
res_x = 30.0
res_y = caps_bottom + 1.0
ends = []
for name, bends, segment, nets in RESISTORS:
    resistor = place("rhigh", res_x, res_y, w="0.5u", l=f"{segment}u", b=bends, ps="0.18u")
    pads = boxes(resistor, "Metal1")
    for net, (x0, y0, x1, y1) in zip(nets, (pads[0], pads[-1])):
        ends.append((res_x + (x0 + x1) / 2, res_y + (y0 + y1) / 2, net))
    res_x += resistor.dbbox().right + 2.0
# A GND line is placed where the ends change from quiet nets to nets that follow VIN, because
# the ncd and pcd lines otherwise run side by side for about 60 um.
SUPPLY_SIDE = {"VIN", "pcas", "pcd", "rb"}
line = 0
previous = None
for end_x, pad_y, net in sorted(ends):
    if previous is not None and (net in SUPPLY_SIDE) != (previous in SUPPLY_SIDE):
        shield_y = caps_bottom - 1.0 - TRACK_PITCH * line
        rect("Metal2", spine_x["GND"] - 0.155, shield_y - 0.11, end_x - 0.6, shield_y + 0.11)
        via(spine_x["GND"], shield_y, "Metal2", "Metal3")
        spine_ys["GND"].append(shield_y)
        line += 1
    previous = net
    low_y = caps_bottom - 1.0 - TRACK_PITCH * line
    line += 1
    via(end_x, pad_y, "Metal1", "Metal2")
    rect("Metal2", end_x - 0.11, low_y, end_x + 0.11, pad_y)
    rect("Metal2", spine_x[net] - 0.155, low_y - 0.11, end_x + 0.11, low_y + 0.11)
    via(spine_x[net], low_y, "Metal2", "Metal3")
    spine_ys[net].append(low_y)

# SPINES AND PINS
pin_top = row_top + 2.0
for net, ys in spine_ys.items():
    x = spine_x[net]
    high = pin_top if net in PORTS else max(ys)
    rect("Metal3", x - 0.11, min(ys), x + 0.11, high)
for net in PORTS:
    x = spine_x[net]
    half = pin_half(net)
    for name in ("Metal3", "Metal3.pin"):
        rect(name, x - half, pin_top - 1.5, x + half, pin_top)
    block.label("Metal3.text", net, x, pin_top - 0.75)

block.write()

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
from blocks import METALS, TRACK_PITCH, Block, um  # noqa: E402

block = Block("ldo_driver")
layout, top = block.layout, block.top
rect, square, via, place, boxes = block.rect, block.square, block.via, block.place, block.boxes

GAP = 0.8                        # between neighbouring devices in a row
ROW_GAP = 1.5


# SPINES
# Every net that leaves its row runs on a vertical Metal3 spine left of the rows. The ports
# are the wide spines on the far left, and they end on the top edge as the pins.
# A free slot between na and nj holds a grounded shield, because coupling from the mirror's
# input to its output upsets the MI and MJ balance.
INNER = ["G", "e", "vcn", "vcp", "rn", "vrect", "na", None, "nj", "VXL"]
PORTS = ["VIN", "GND", "VINF", "EAO", "GATE", "VX", "IBN", "IBP", "RH", "RHB"]
spine_x, spine_width = {}, {}
x = -1.6
for net in INNER:
    if net:
        spine_x[net], spine_width[net] = x, 0.22
    else:
        mirror_shield_x = x
    x -= 0.8
x = -10.0                        # port spines fixed, so the pins stay put
for net in PORTS:
    width = 2.0 if net in ("VIN", "GND") else 0.6
    spine_x[net], spine_width[net] = x - width / 2, width
    x -= width + 1.6
spine_ys = {net: [] for net in spine_x}


def to_spine(net, y, metal):
    low, high = sorted((metal, "Metal3"), key=METALS.index)
    via(spine_x[net], y, low, high)
    spine_ys[net].append(y)


# TRANSISTOR ROWS
# An instance is (model, w, l, ng, source, drain, gate), or a dummy with every terminal on the
# row's tap net. Sources and drains rise on Metal1 to Metal2 tracks above the row. Each gate is
# contacted below its own instance and drops to a track below, so fingers with different gates
# can be interleaved freely.
def build_row(base, instances, tap_net, pmos, gate_order=(), buried=(), drain_order=()):
    wmax = max(w / ng for _, w, _, ng, *_ in instances)
    gate_nets, drain_nets = [], [tap_net]
    for _, _, _, _, source, drain, gate in instances:
        tied = source == drain == gate == tap_net
        for net, nets in ((source, drain_nets), (drain, drain_nets), (gate, gate_nets)):
            if net not in nets and not (tied and nets is gate_nets):
                nets.append(net)
    gate_nets.sort(key=lambda net: gate_order.index(net) if net in gate_order else len(gate_order))
    drain_nets.sort(key=lambda net: drain_order.index(net) if net in drain_order else len(drain_order))
    y0 = base + 3.2 + TRACK_PITCH * max(len(gate_nets) - 1, 0)
    tap_top = base + 1.0
    above = {net: y0 + wmax + 1.4 + TRACK_PITCH * index for index, net in enumerate(drain_nets)}
    below = {net: y0 - 1.5 - TRACK_PITCH * index for index, net in enumerate(gate_nets)}
    spans = {}

    def touch(key, x):
        span = spans.setdefault(key, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    x = 0.0
    for model, w, l, ng, source, drain, gate in instances:
        cell = place(model, x, y0, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        finger = w / ng
        tied = source == drain == gate == tap_net

        # SOURCE AND DRAIN RISERS
        for index, (x0, _, x1, _) in enumerate(boxes(cell, "Metal1")):
            net = drain if index % 2 else source
            xc = x + (x0 + x1) / 2
            rect("Metal1", xc - 0.08, y0 + finger / 2, xc + 0.08, above[net])
            via(xc, above[net], "Metal1", "Metal2")
            touch(("above", net), xc)

        # GATE CONTACT
        polys = boxes(cell, "GatPoly")
        for x0, _, x1, _ in polys:
            rect("GatPoly", x + x0, y0, x + x1, y0 - 0.85)
        rect("GatPoly", x + polys[0][0], y0 - 0.85, x + polys[-1][2], y0 - 0.45)
        xc = x + (polys[0][0] + polys[0][2]) / 2
        square("Cont", xc, y0 - 0.65, 0.08)
        square("Metal1", xc, y0 - 0.65, 0.155)
        if tied:
            rect("Metal1", xc - 0.1, y0 - 0.65, xc + 0.1, tap_top - 0.2)
        else:
            rect("Metal1", xc - 0.1, y0 - 0.65, xc + 0.1, below[gate])
            if gate not in buried:
                via(xc, below[gate], "Metal1", "Metal2")
            touch(("below", gate), xc)
        x += boxes(cell, "Activ")[0][2] + GAP
    row_end = x - GAP

    # WELLS AND TAPS
    rect("ThickGateOx", -0.62, y0 - 1.0, row_end + 0.62, y0 + wmax + 1.0)
    if pmos:
        place("ntap1", 0, base, w=f"{row_end:.2f}u", l="1u")
        rect("NWell", -0.8, base - 0.5, row_end + 0.8, y0 + wmax + 1.0)
    else:
        place("ptap1", 0, base, w=f"{row_end:.2f}u", l="1u")
    rect("Metal1", spine_x[tap_net] - 0.155, base + 0.03, 0.5, base + 0.97)
    to_spine(tap_net, base + 0.5, "Metal1")

    # TRACKS
    for (side, net), (x0, x1) in spans.items():
        y = (above if side == "above" else below)[net]
        if net in buried:
            rect("Metal1", spine_x[net], y - 0.09, x1 + 0.1, y + 0.09)
            to_spine(net, y, "Metal1")
            rect("Metal2", spine_x[net] + 0.6, y - 0.18, x1 + 0.2, y + 0.18)
            to_spine(tap_net, y, "Metal2")
            continue
        if net in spine_x:
            x0 = spine_x[net]
            to_spine(net, y, "Metal2")
        rect("Metal2", x0 - 0.155, y - 0.11, x1 + 0.155, y + 0.11)
    return row_end, max(above.values()) + 0.11


def dummy(model, finger, l, rail):
    return (model, finger, l, 1, rail, rail, rail)


N, P = "nmosHV", "pmosHV"
rows_end = []
base = 0.0

# ROW 1: GAIN PATH AND REGULATED DIODE SINKS
# The error amplifier's output is high-impedance, and a few fF from either supply onto EAO
# cost about half a dB of rejection. Its track runs on Metal1 under a grounded Metal2 cover,
# away from the VIN track, so the spines it passes under see the cover instead.
end, row_top = build_row(base, [
    (N, 30, 1, 6, "GND", "n1", "EAO"),           # xmn1
    (N, 60, 0.45, 6, "n1", "G", "VIN"),          # xmn1c
    (N, 16, 1, 4, "GND", "e", "e"),              # xmel
    (N, 24, 1, 6, "GND", "GATE", "e"),           # xmo
], "GND", False, gate_order=("EAO", "e", "VIN"), buried=("EAO",))
rows_end.append(end)

# ROW 2: BIAS SINKS, BOUND AND MDL SINK
base = row_top + ROW_GAP
end, row_top = build_row(base, [
    (N, 0.5, 2, 1, "GND", "vcn", "vcn"),         # xbcn
    (N, 1, 2, 1, "GND", "IBP", "IBP"),           # xbn
    (N, 1, 2, 1, "GND", "vcp", "IBP"),           # xbvk
    (N, 1, 2, 1, "GND", "vrect", "rn"),          # xrs
    (N, 10, 2, 1, "GND", "rn", "rn"),            # xrd
    (N, 0.775, 2, 1, "GND", "sa", "IBP"),        # xsa
    (N, 3, 2, 1, "GND", "sb", "IBP"),            # xsb
    (N, 2, 0.45, 1, "sb", "sa", "RH"),           # xsbs
    (N, 4, 0.45, 1, "sa", "G", "vcn"),           # xsc
    (N, 0.5, 4, 1, "VXL", "VINF", "GATE"),       # xcl
], "GND", False)
rows_end.append(end)

# ROW 3: INJECTION MIRROR
# Ten unit fingers, common-centroid, with the cascodes beside them.
unit = {name: (N, 8, 1, 1, "GND", drain, "na") for name, drain in
        (("b", "nb"), ("1", "s1"), ("2", "s2"), ("3", "s3"), ("4", "s4"))}
base = row_top + ROW_GAP
end, row_top = build_row(base, [dummy(N, 8, 1, "GND")] + [unit[name] for name in "12b3443b21"]
                         + [dummy(N, 8, 1, "GND"),
                            (N, 20, 0.45, 2, "nb", "na", "vcn"),     # xnic
                            (N, 20, 0.45, 2, "s1", "nj", "vcn"),     # xnc1
                            (N, 20, 0.45, 2, "s2", "nj", "vcn"),
                            (N, 20, 0.45, 2, "s3", "nj", "vcn"),
                            (N, 20, 0.45, 2, "s4", "nj", "vcn")], "GND", False,
                         drain_order=("GND", "s1", "s2", "nb", "s3", "na", "s4", "nj"))
rows_end.append(end)
mirror_tap_y = base + 0.5

# ROW 4: PMOS BIAS, PULL-UP AND MO SOURCES
base = row_top + ROW_GAP
end, row_top = build_row(base, [
    (P, 4, 2, 1, "VIN", "IBN", "IBN"),           # xbp
    (P, 4, 2, 1, "VIN", "vcn", "IBN"),           # xbpc
    (P, 0.5, 3, 1, "VINF", "vcp", "vcp"),        # xbvp
    (P, 1, 2, 1, "VIN", "G", "IBN"),             # xpull
    (P, 1, 2, 1, "VIN", "rn", "IBN"),            # xrp
    (P, 24, 2, 2, "VIN", "GATE", "IBN"),         # xpa
    (P, 24, 2, 2, "VIN", "pb", "IBN"),           # xpb
    (P, 4, 0.45, 1, "pb", "GATE", "RHB"),        # xpbs
], "VIN", True)
rows_end.append(end)

# ROW 5: MATCHED UNITS
# MD, MI, MJ, MDL and MA are unit fingers of the pass device. The even devices mirror about the
# centre, and the odd MI and fifth MJ finger take the two centre slots.
unit = {"D": ("VIN", "G", "GATE"), "I": ("VINF", "mid", "VX"), "J": ("VINF", "nj", "VXL"),
        "L": ("VIN", "G", "G"), "A": ("VIN", "e", "G")}
base = row_top + ROW_GAP
end, row_top = build_row(base, [dummy(P, 7, 0.4, "VIN")]
                         + [(P, 7, 0.4, 1, *unit[name]) for name in "DAJLDAJJIJADLJAD"]
                         + [dummy(P, 7, 0.4, "VIN"),
                            (P, 14, 0.4, 2, "mid", "na", "vcp")],    # xmic
                         "VIN", True)
rows_end.append(end)

# ROW 6: INJECTION BOUND IN ITS OWN WELL ON G
# xrr's five units sit at every fifth slot, symmetric about the middle of xrc's twenty.
bound = [(P, 7, 0.4, 1, "G", "vrect", "vrect") if slot % 5 == 2 else (P, 7, 0.4, 1, "nj", "G", "vrect")
         for slot in range(25)]
base = row_top + ROW_GAP
end, row_top = build_row(base, [dummy(P, 7, 0.4, "G")] + bound + [dummy(P, 7, 0.4, "G")], "G", True)
rows_end.append(end)
rows_right = max(rows_end)

# CHANNEL BELOW THE ROWS
# Metal4 lines from the capacitors and Metal2 lines from the resistor, all to their spines.
LINE = {"VINF": -2.0, "VXL": -3.5, "G": -5.0, "GATE": -6.5, "vrect": -8.0}
RES_LINE = {"VXL": -2.5, "VX": -4.5}
BAND_TOP = -10.0


def line_pad(net, x):
    y = LINE[net]
    via(x, y, "Metal4", "Metal5")
    rect("Metal4", spine_x[net], y - 0.2, x + 0.2, y + 0.2)
    to_spine(net, y, "Metal4")


def bottom_tab(net, x, plate_edge):
    rect("Metal5", x - 0.5, LINE[net], x + 0.5, plate_edge)
    square("Metal5", x, LINE[net], 0.5)
    line_pad(net, x)


def top_stub(net, x, plate_edge):
    y = LINE[net]
    if plate_edge > y:
        rect("TopMetal1", x - 1.0, y - 1.1, x + 1.0, plate_edge)
    else:
        rect("TopMetal1", x - 1.0, plate_edge, x + 1.0, y + 1.1)
    square("TopVia1", x, y, 0.21)
    square("Metal5", x, y, 0.5)
    line_pad(net, x)


# VXL CAPACITOR
# MIM.g allows 5625 um2 a plate, so the 10 pF is two plates of half the area under one top
# plate, stacked right of the rows.
PLATE = 57.98
cap_x = rows_right + 4.0
for index in range(2):
    place("cmim", cap_x, (PLATE + 1.2) * index, w=f"{PLATE}u", l=f"{PLATE}u")
rect("TopMetal1", cap_x + 0.01, 0.01, cap_x + PLATE - 0.01, 2 * PLATE + 1.19)
bottom_tab("VINF", cap_x + 2.0, -0.1)
top_stub("VXL", cap_x + 7.0, 1.0)

# VXL RESISTOR
# Four bent rhigh segments in series, turned over so that their ends face the channel. An even
# stripe count puts both ends of a segment on the same side. Magic counts the bends into the
# length, so the stripes are cut to 51.54 um to extract 5900 um in all, which LVS holds to 1%.
STRIPES = 28
STRIPE = 51.54
SEGMENTS = 4
pads = []
res_x = 0.0
for index in range(SEGMENTS):
    cell = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": f"{STRIPE}u", "b": str(STRIPES - 1), "ps": "0.18u"})
    extent = cell.dbbox()
    x0, y0, x1 = extent.left, extent.bottom, extent.right
    anchor_x, anchor_y = res_x + x1, BAND_TOP - 0.5 + y0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(2, False, db.Point(um(anchor_x), um(anchor_y)))))
    ends = sorted((anchor_x - b[2], anchor_y - b[3], anchor_x - b[0], anchor_y - b[1]) for b in boxes(cell, "Metal1"))
    pads.append(ends)
    res_x += x1 - x0 + 1.0
for (_, right), (left, _) in zip(pads[:-1], pads[1:]):
    rect("Metal1", right[0], right[1], left[2], left[3])
for net, pad in (("VX", pads[0][0]), ("VXL", pads[-1][1])):
    xc, yc = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
    via(xc, yc, "Metal1", "Metal2")
    y = RES_LINE[net]
    rect("Metal2", xc - 0.11, yc, xc + 0.11, y)
    rect("Metal2", spine_x[net], y - 0.11, xc + 0.11, y + 0.11)
    to_spine(net, y, "Metal2")

# G CAPACITORS
# xcdg (G over GATE) and xrk (vrect over G) sit in the band below, right of the resistor.
def small_cap(x, side, top_net, bottom_net):
    y = BAND_TOP - 0.6 - side
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")
    bottom_tab(bottom_net, x + 2.0, BAND_TOP - 0.3)
    top_stub(top_net, x + side - 3.0, BAND_TOP - 1.0)


small_cap(res_x + 2.0, 32.0, "G", "GATE")
small_cap(res_x + 2.0 + 32.0 + 3.0, 18.0, "vrect", "G")

# SPINES AND PINS
block_top = max(row_top, 2 * PLATE + 1.8) + 1.0
for net, ys in spine_ys.items():
    x, half = spine_x[net], spine_width[net] / 2
    high = block_top if net in PORTS else max(ys)
    rect("Metal3", x - half, min(ys), x + half, high)

# EAO SHIELDS
# Grounded Metal3 lines flank the EAO spine over its whole length, so it couples to GND rather
# than to VINF and GATE. They are tied to the GND spine by a Metal4 strap below the pins.
shield_bottom = min(spine_ys["EAO"]) - 0.5
strap_y = block_top - 3.0
eao_left = spine_x["EAO"] - spine_width["EAO"] / 2
eao_right = spine_x["EAO"] + spine_width["EAO"] / 2
shield_xs = [(eao_right + spine_x["VINF"] - spine_width["VINF"] / 2) / 2,
             (eao_left + spine_x["GATE"] + spine_width["GATE"] / 2) / 2]
for x in shield_xs:
    rect("Metal3", x - 0.2, shield_bottom, x + 0.2, block_top)
    via(x, strap_y, "Metal3", "Metal4")
via(spine_x["GND"], strap_y, "Metal3", "Metal4")
rect("Metal4", min(shield_xs) - 0.2, strap_y - 0.2, spine_x["GND"] + 0.2, strap_y + 0.2)

# MIRROR SHIELD
shield_top = min(max(spine_ys["na"]), max(spine_ys["nj"])) + 0.5
rect("Metal3", mirror_shield_x - 0.1, mirror_tap_y, mirror_shield_x + 0.1, shield_top)
via(mirror_shield_x, mirror_tap_y, "Metal1", "Metal3")

for net in PORTS:
    x, half = spine_x[net], spine_width[net] / 2
    rect("Metal3.pin", x - half, block_top - 2.0, x + half, block_top)
    block.label("Metal3.text", net, x, block_top - 1.0)

block.write()

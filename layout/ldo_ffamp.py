import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
from blocks import TRACK_PITCH, Block, Rows, dummied, pair  # noqa: E402

block = Block("ldo_ffamp")
rect, square, via, place, boxes = block.rect, block.square, block.via, block.place, block.boxes

SPINE_PITCH = 0.8

# NETS ON SPINES
# Each net that leaves its row runs on a vertical Metal3 spine left of the rows.
SPINES = ["GND", "VINF", "IBP", "IBN", "VOUT", "EAO", "EAOL", "XD", "VX",
          "vcb", "xs", "xf", "tail", "vpc", "foldl", "foldr", "mirl", "RH", "RHB"]
rows = Rows(block, {net: -1.6 - SPINE_PITCH * index for index, net in enumerate(SPINES)})
spine_x, spine_ys = rows.spine_x, rows.spine_ys

N = "nmosHV"
P = "pmosHV"

# ROW A: LONG NMOS
# The floors and the IBP diode, whose ten 1 um fingers are the 0.1 uA units.
row_a = rows.build("a", 0.0, [
    [(N, 10, 4, 10, "GND", "IBP", "IBP", "top")],                # xbp
    [(N, 1, 4, 1, "GND", "xf", "IBP", "top")],                   # xnf
    [(N, 0.5, 40, 1, "GND", "tail", "IBP", "top")],              # xntf
    [(N, 1, 60, 1, "GND", "vpc", "IBP", "top")],                 # xnrf
], ["IBP", "vpc", "tail", "xf"], [], "GND", False)

# ROW C: PMOS
# Five fingers a side cannot share one centroid in a line, so the fold pair's centroids are
# 0.2 of a finger pitch apart.
y_row_c = row_a[2] + 5.5
row_c = rows.build("c", y_row_c, [
    [(P, 10, 1, 2, "VINF", "IBN", "IBN", "top")],                # xbn
    [(P, 5, 1, 1, "VINF", "vcb", "IBN", "top")],                 # xcbs
    [(P, 1, 4, 1, "VINF", "pbk", "vpc", "top")],                 # xpb1
    [(P, 2.5, 0.4, 1, "pbk", "vpc", "vpc", "top")],              # xpb2
    dummied(pair((P, 1, 4, 1, "VINF", "foldl", "vpc", "top"),
                 (P, 1, 4, 1, "VINF", "foldr", "vpc", "top"), "ABBABAABBA"), "VINF"),
    dummied(pair((P, 2.5, 0.4, 1, "foldl", "mirl", "vpc", "top"),
                 (P, 2.5, 0.4, 1, "foldr", "VX", "vpc", "top"), "ABBAABBA"), "VINF"),
    [(P, 0.5, 2.4, 1, "VINF", "xs", "IBN", "top"),               # xpr1
     (P, 0.5, 2.4, 1, "VINF", "xs", "IBN", "top"),               # xpr2
     (P, 0.5, 2.4, 1, "VINF", "xs", "IBN", "top"),               # xpr3
     (P, 0.5, 2.4, 1, "VINF", "prh", "IBN", "top")],             # xprh
    [(P, 1, 0.45, 1, "prh", "xs", "RHB", "top")],                # xprs
], ["IBN", "vcb", "vpc", "pbk", "mirl", "VX", "xs", "prh", "RHB"], ["foldl", "foldr"], "VINF", True)

# ROW B: NMOS
below_b = ["tail", "xs", "VOUT", "mirs", "outs", "xsh", "xf"]
y_row_b = row_c[2] + 1.5 + 1.5 + TRACK_PITCH * len(below_b) + 1.1
row_b = rows.build("b", y_row_b, [
    [(N, 4, 1, 1, "GND", "cbm", "cbm", "top")],                  # xcb2
    [(N, 4, 1, 1, "cbm", "vcb", "vcb", "top")],                  # xcb1
    [(N, 10, 0.5, 2, "xs", "XD", "vcb", "top")],                 # xnc
    [(N, 1, 0.5, 1, "xf", "XD", "vcb", "top")],                  # xncf
    [(N, 2.5, 1, 1, "GND", "xs", "EAOL", "top"),                 # xns1
     (N, 2.5, 1, 1, "GND", "xs", "EAOL", "top"),                 # xns2
     (N, 2.5, 1, 1, "GND", "xsh", "EAOL", "top"),                # xnsh
     (N, 2.5, 1, 1, "GND", "xs", "EAOL", "top")],                # xns3
    [(N, 10, 0.45, 2, "xsh", "xs", "RH", "top")],                # xnss
    [(N, 0.5, 4, 1, "GND", "tail", "EAOL", "top")],              # xnt
    [(N, 0.5, 4, 1, "GND", "vpc", "EAOL", "top")],               # xnr
    dummied(pair((N, 1, 1, 1, "tail", "foldl", "XD", "top"),
                 (N, 1, 1, 1, "tail", "foldr", "VOUT", "bottom"), "ABBA"), "GND"),
    dummied(pair((N, 2, 8, 1, "GND", "mirs", "mirl", "top"),
                 (N, 2, 8, 1, "GND", "outs", "mirl", "top"), "ABBA"), "GND"),
    dummied(pair((N, 5, 1, 1, "mirs", "mirl", "mirl", "top"),
                 (N, 5, 1, 1, "outs", "VX", "mirl", "top"), "ABBA"), "GND"),
], ["EAOL", "vcb", "cbm", "vpc", "foldl", "foldr", "XD", "mirl", "VX", "RH"], below_b, "GND", False)

# EAOL LOW-PASS
# MIM.g allows 5625 um2 for one MIM, so the 20 pF is four plates under one top plate.
# The resistor beside them is bent into 52 stripes.
cap_y = row_a[1] - 3.0 - 116.8
for column in range(2):
    for line in range(2):
        place("cmim", 58.7 * column, cap_y + 58.7 * line, w="57.5u", l="57.5u")
rect("TopMetal1", 0.03, cap_y + 0.03, 116.17, cap_y + 116.17)
rect("Metal5", spine_x["GND"] - 0.5, cap_y + 2.0, 0, cap_y + 3.0)
via(spine_x["GND"], cap_y + 2.5, "Metal3", "Metal5")
spine_ys["GND"].append(cap_y + 2.5)

eaol_y = cap_y + 101.1
rect("TopMetal1", spine_x["EAOL"] - 1.0, eaol_y - 1.1, 1.0, eaol_y + 1.1)
square("TopVia1", spine_x["EAOL"], eaol_y, 0.21)
square("Metal5", spine_x["EAOL"], eaol_y, 0.5)
via(spine_x["EAOL"], eaol_y, "Metal3", "Metal5")
spine_ys["EAOL"].append(eaol_y)

res_x = 119.5
res_y = cap_y + 1.0
resistor = place("rhigh", res_x, res_y, w="0.5u", l="112.34u", b=51, ps="0.18u")
ends = boxes(resistor, "Metal1")
for net, (x0, y0, x1, y1), drop in zip(("EAO", "EAOL"), (ends[0], ends[-1]), (2.0, 3.0)):
    end_x = res_x + (x0 + x1) / 2
    pad_y = res_y + (y0 + y1) / 2
    low_y = cap_y - drop
    via(end_x, pad_y, "Metal1", "Metal2")
    rect("Metal2", end_x - 0.11, low_y, end_x + 0.11, pad_y)
    rect("Metal2", spine_x[net], low_y - 0.11, end_x + 0.11, low_y + 0.11)
    via(spine_x[net], low_y, "Metal2", "Metal3")
    spine_ys[net].append(low_y)

# COMPENSATION
# The 116 fF cap sits past the end of row B, on the XD and foldr tracks.
CC_SIDE = 8.8
cc_x = row_b[0] + 3.0
foldr_y, _, foldr_end = rows.tracks[("b", "foldr")]
xd_y, _, xd_end = rows.tracks[("b", "XD")]
cc_y = foldr_y - 2.0
xd_x = cc_x + CC_SIDE + 2.9
place("cmim", cc_x, cc_y, w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")
rect("Metal2", foldr_end, foldr_y - 0.11, cc_x - 0.3, foldr_y + 0.11)
via(cc_x - 0.3, foldr_y, "Metal2", "Metal5")
rect("Metal2", xd_end, xd_y - 0.11, xd_x, xd_y + 0.11)
via(xd_x, xd_y, "Metal2", "Metal5")
square("Metal5", xd_x, xd_y, 0.5)
square("TopVia1", xd_x, xd_y, 0.21)
rect("TopMetal1", cc_x + CC_SIDE - 0.6, xd_y - 1.1, xd_x + 1.0, xd_y + 1.1)

# SPINES AND PORTS
for net, ys in spine_ys.items():
    x = spine_x[net]
    rect("Metal3", x - 0.11, min(ys), x + 0.11, max(ys))
for net in ["VINF", "GND", "VOUT", "EAO", "VX", "XD", "IBN", "IBP", "RH", "RHB"]:
    x = spine_x[net]
    y = max(spine_ys[net])
    square("Metal3.pin", x, y, 0.155)
    block.label("Metal3.text", net, x, y)

block.write()

import os
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_ffamp")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
GAP_GROUP = 1.6                  # room for a gate contact and its riser
GAP_FINGER = 0.8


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


# NETS ON SPINES
# Each net that leaves its row runs on a vertical Metal3 spine left of the rows.
SPINES = ["GND", "VINF", "IBP", "IBN", "VOUT", "EAO", "EAOL", "XD", "VX",
          "vcb", "xs", "xf", "tail", "vpc", "foldl", "foldr", "mirl", "RH", "RHB"]
spine_x = {net: -1.6 - SPINE_PITCH * index for index, net in enumerate(SPINES)}
spine_ys = {net: [] for net in SPINES}
tracks = {}                      # (row, net) -> [y, xmin, xmax]


def track_point(row, net, x):
    entry = tracks[(row, net)]
    entry[1] = min(entry[1], x)
    entry[2] = max(entry[2], x)


# TRANSISTOR ROWS
# A group is placed as one run of instances. Every instance is one PCell given as
# (model, w, l, ng, source, drain, gate, gate side); instances with the same gate and
# side share one poly bar, contacted at the group's left end (top) or right end (bottom).
# A dummy has every terminal on the row's rail and its own gate contact, below at the
# group's left end and above at its right end, where no bar of the group passes.
def build_row(row, y0, groups, above, below, tap_net, pmos):
    wmax = max(instance[1] / instance[3] for group in groups for instance in group)
    for index, net in enumerate(above):
        tracks[(row, net)] = [y0 + wmax + 1.4 + TRACK_PITCH * index, 1e9, -1e9]
    for index, net in enumerate(below):
        tracks[(row, net)] = [y0 - 1.5 - TRACK_PITCH * index, 1e9, -1e9]
    tap_top = y0 - 1.5 - TRACK_PITCH * len(below) - 0.1 if below else y0 - 1.3
    tap_y = tap_top - 1.0

    def run_to(net, x, y_from, width):
        if net == tap_net:
            rect("Metal1", x - width / 2, y_from, x + width / 2, tap_y + 0.5)
            return
        y = tracks[(row, net)][0]
        rect("Metal1", x - width / 2, y_from, x + width / 2, y)
        via(x, y, "Metal1", "Metal2")
        track_point(row, net, x)

    def tie_dummy(cell, x, finger, below):
        metal = boxes(cell, "Metal1")
        x0, _, x1, _ = boxes(cell, "GatPoly")[0]
        xc = x + (x0 + x1) / 2
        if below:
            rect("GatPoly", x + x0, y0, x + x1, y0 - 0.85)
            y = y0 - 0.6
            block_top = y0 + finger / 2
        else:
            rect("GatPoly", x + x0, y0 + finger, x + x1, y0 + finger + 0.85)
            y = y0 + finger + 0.6
            block_top = y + 0.155
        square("Cont", xc, y, 0.08)
        rect("Metal1", x + metal[0][0], tap_y + 0.5, x + metal[-1][2], block_top)

    x = 0.0
    for group in groups:
        group_start = x
        bars = {}
        for position, (model, w, l, ng, source, drain, gate, side) in enumerate(group):
            cell = place(model, x, y0, w=f"{w}u", l=f"{l}u", ng=ng)
            finger = w / ng
            for index, (x0, _, x1, _) in enumerate(boxes(cell, "Metal1")):
                run_to(drain if index % 2 else source, x + (x0 + x1) / 2, y0 + finger / 2, x1 - x0)
            right = x + boxes(cell, "Activ")[0][2]
            if side == "dummy":
                tie_dummy(cell, x, finger, position == 0)
                x = right + GAP_FINGER
                continue
            for x0, _, x1, _ in boxes(cell, "GatPoly"):
                if side == "top":
                    rect("GatPoly", x + x0, y0 + finger, x + x1, y0 + finger + 0.85)
                else:
                    rect("GatPoly", x + x0, y0, x + x1, y0 - 0.85)
                span = bars.setdefault((gate, side, finger), [1e9, -1e9])
                span[0] = min(span[0], x + x0)
                span[1] = max(span[1], x + x1)
            x = right + GAP_FINGER
        for (gate, side, finger), (x0, x1) in bars.items():
            if side == "top":
                y = y0 + finger + 0.65
                xc = group_start - 0.5
                rect("GatPoly", xc - 0.22, y - 0.2, x1, y + 0.2)
            else:
                y = y0 - 0.65
                xc = right + 0.5
                rect("GatPoly", x0, y - 0.2, xc + 0.22, y + 0.2)
            track_y = tracks[(row, gate)][0]
            square("Cont", xc, y, 0.08)
            square("Metal1", xc, y, 0.155)
            rect("Metal1", xc - 0.1, y, xc + 0.1, track_y)
            via(xc, track_y, "Metal1", "Metal2")
            track_point(row, gate, xc)
        x = right + GAP_GROUP
    row_end = x - GAP_GROUP

    # WELLS AND TAPS
    rect("ThickGateOx", -0.62, y0 - 1.0, row_end + 0.62, y0 + wmax + 1.0)
    if pmos:
        place("ntap1", 0, tap_y, w=f"{row_end:.2f}u", l="1u")
        rect("NWell", -0.8, tap_y - 0.5, row_end + 0.8, y0 + wmax + 1.0)
    else:
        place("ptap1", 0, tap_y, w=f"{row_end:.2f}u", l="1u")
    rect("Metal1", spine_x[tap_net] - 0.155, tap_y + 0.03, 0.5, tap_y + 0.97)
    via(spine_x[tap_net], tap_y + 0.5, "Metal1", "Metal3")
    spine_ys[tap_net].append(tap_y + 0.5)

    for (track_row, net), (y, xmin, xmax) in tracks.items():
        if track_row != row:
            continue
        if net in spine_x:
            xmin = spine_x[net]
            via(xmin, y, "Metal2", "Metal3")
            spine_ys[net].append(y)
        rect("Metal2", xmin - 0.155, y - 0.11, xmax + 0.155, y + 0.11)
    return row_end, tap_y, y0 + wmax + 1.4 + TRACK_PITCH * len(above)


def pair(first, second, order):
    return [first if letter == "A" else second for letter in order]


def dummied(fingers, rail):
    model, w, l = fingers[0][:3]
    dummy = (model, w / fingers[0][3], l, 1, rail, rail, rail, "dummy")
    return [dummy] + fingers + [dummy]


N = "nmosHV"
P = "pmosHV"

# ROW A: LONG NMOS
# The floors and the IBP diode, whose ten 1 um fingers are the 0.1 uA units.
row_a = build_row("a", 0.0, [
    [(N, 10, 4, 10, "GND", "IBP", "IBP", "top")],                # xbp
    [(N, 1, 4, 1, "GND", "xf", "IBP", "top")],                   # xnf
    [(N, 0.5, 40, 1, "GND", "tail", "IBP", "top")],              # xntf
    [(N, 1, 60, 1, "GND", "vpc", "IBP", "top")],                 # xnrf
], ["IBP", "vpc", "tail", "xf"], [], "GND", False)

# ROW C: PMOS
# Five fingers a side cannot share one centroid in a line, so the fold pair's centroids are
# 0.2 of a finger pitch apart.
y_row_c = row_a[2] + 5.5
row_c = build_row("c", y_row_c, [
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
row_b = build_row("b", y_row_b, [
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
foldr_y, _, foldr_end = tracks[("b", "foldr")]
xd_y, _, xd_end = tracks[("b", "XD")]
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
    top.shapes(layer["Metal3.text"]).insert(db.Text(net, db.Trans(db.Point(um(x), um(y)))))

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "ldo_ffamp.gds"))

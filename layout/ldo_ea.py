import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
from blocks import TRACK_PITCH, Block, Rows, dummied  # noqa: E402

block = Block("ldo_ea")
rect, square, via, place, boxes = block.rect, block.square, block.via, block.place, block.boxes

SPINE_PITCH = 1.2
WIDE_PITCH = 1.2                 # tracks of the fold and bias nets, spaced for less coupling
DROP_PITCH = 2.0


# NETS ON SPINES
# Inner nets run on vertical Metal3 spines left of the rows. The ports sit further out on a
# wider pitch, because their spines end in the pins on the top edge. Nets that follow VIN
# are kept together on the VIN side, and the GND spine separates them from EAO, FB and VREF.
# The two fold nets carry the full VIN ripple, so each has the same kind of neighbour on
# every spine and track. A few femtofarads more on one side shows up at EAO.
INNER = ["balance", "gain_mid", "range_gate", "vref_soft", "tail", "mirror", "input_casc",
         "input_casc_low", "casc_n", "fold_ref_high", "fold_ref", "fold_fb", "fold_fb_high", "casc_p"]
PORTS = ["VIN", "IBN", "RHB", "RH", "GND", "VREF", "FB", "EAO", "IBP"]
PIN_HALF = {"VIN": 1.0, "GND": 1.0}       # the supply pins are 2 um wide
spine_x = {net: -1.6 - SPINE_PITCH * index for index, net in enumerate(INNER)}
x = spine_x[INNER[-1]] - 1.0
for net in PORTS:
    x -= PIN_HALF.get(net, 0.3) + 1.6
    spine_x[net] = x
    x -= PIN_HALF.get(net, 0.3)

# A VIN well is carried on under the row's tracks, so the fold tracks couple to VIN rather
# than to the substrate. Ground load on a fold net puts the ripple on EAO.
rows = Rows(block, spine_x, raised_wells=("VIN",))
spine_ys = rows.spine_ys


def groups(device, count):
    model, w, l, ng = device[:4]
    return [(model, w / count, l, ng // count) + device[4:]] * count


def interleave(first, second, order):
    first_groups = iter(first)
    second_groups = iter(second)
    return [next(first_groups) if letter == "A" else next(second_groups) for letter in order]


N = "nmosHV"
P = "pmosHV"
ROW_GAP = 3.0
extents = {}
row_top = None


def stack(row, group_list, above, below, tap_net, pmos, pitch=TRACK_PITCH):
    global row_top
    depth = 2.6 + TRACK_PITCH * len(below) + 0.5 if below else 2.8
    y0 = 0.0 if row_top is None else row_top + ROW_GAP + depth
    extents[row] = rows.build(row, y0, group_list, above, below, tap_net, pmos, pitch)
    row_top = extents[row][2]


# ROW N1: TAIL
# The switch sits beside the low-range tail, so the tail and RH tracks stay short.
stack("tail", [
    [(N, 9, 2, 9, "GND", "tail", "IBP", "top")],                          # xtail
    [(N, 8, 0.45, 2, "tail_high", "tail", "RH", "top")],                  # xtail_switch
    [(N, 84, 2, 84, "GND", "tail_high", "IBP", "top")],                   # xtail_high
], ["IBP", "tail", "tail_high", "RH"], [], "GND", False)

# ROW N2: INPUT PAIR AND CASCODES
# Four-finger groups in ABBAABBAABBA. The reference gates are contacted above, the FB gates below.
# The cascodes come first, so the fold tracks end a few microns into the row.
input_ref = (N, 120, 1, 24, "tail", "drain_ref", "vref_soft", "top")
input_fb = (N, 120, 1, 24, "tail", "drain_fb", "FB", "bottom")
stack("input", [
    dummied([(N, 12, 0.5, 3, "drain_ref", "fold_ref", "input_casc", "top"),   # xinput_casc_ref
             (N, 12, 0.5, 3, "drain_fb", "fold_fb", "input_casc", "top")],    # xinput_casc_fb
            "GND"),
    dummied(interleave(groups(input_ref, 6), groups(input_fb, 6), "ABBAABBAABBA"), "GND"),
], ["tail", "drain_ref", "fold_ref", "input_casc", "fold_fb", "drain_fb", "vref_soft"], ["FB"],
    "GND", False)

# ROWS P1 AND P2: FOLDING SOURCES
# The high-range sources are five-finger groups over two rows, ABBAABBAAB above BAABBAABBA,
# which puts both centroids at the middle of the pair of rows. In both rows the tracks run
# IBN, ref high, ref, fb, fb high, IBN, so the two sides see the same neighbours. The second
# IBN track is a shield, and both IBN tracks span the row to keep the two ends equal. RHB is
# the quiet gate of the switches and stays below the first IBN track.
# The rows sit right above the input row, and the switches and low-range sources lead their
# rows, so the low-range fold nets stay short. The fold tracks take a wider pitch, because
# in the high range the fold cascodes carry little current and the fold pole is near the
# amplifier's unity-gain frequency.
fold_ref = (P, 12, 2, 6, "VIN", "fold_ref", "IBN", "top")
fold_fb = (P, 12, 2, 6, "VIN", "fold_fb", "IBN", "top")
fold_ref_high = (P, 100, 2, 50, "VIN", "fold_ref_high", "IBN", "top")
fold_fb_high = (P, 100, 2, 50, "VIN", "fold_fb_high", "IBN", "top")
stack("fold_low", [
    dummied([(P, 16, 0.45, 4, "fold_ref_high", "fold_ref", "RHB", "top"),   # xfold_ref_switch
             (P, 16, 0.45, 4, "fold_fb_high", "fold_fb", "RHB", "top")], "VIN"),  # xfold_fb_switch
    dummied(interleave(groups(fold_ref_high, 10)[:5], groups(fold_fb_high, 10)[:5], "BAABBAABBA"), "VIN"),
], ["RHB", "IBN", "fold_ref_high", "fold_ref", "fold_fb", "fold_fb_high", "IBN/shield"], [], "VIN", True,
    WIDE_PITCH)
stack("fold_high", [
    dummied(interleave(groups(fold_ref, 2), groups(fold_fb, 2), "ABBA"), "VIN"),
    dummied(interleave(groups(fold_ref_high, 10)[5:], groups(fold_fb_high, 10)[5:], "ABBAABBAAB"), "VIN"),
], ["IBN", "fold_ref_high", "fold_ref", "fold_fb", "fold_fb_high", "IBN/shield"], [], "VIN", True,
    WIDE_PITCH)

# ROWS P3 AND P4: FOLDING CASCODES
# Each folding cascode sits in a well on its own source, so each gets a row of its own.
stack("casc_ref", [
    dummied([(P, 4, 0.5, 1, "fold_ref", "mirror", "casc_p", "top")], "fold_ref"),  # xcasc_ref
], ["casc_p", "mirror"], [], "fold_ref", True, WIDE_PITCH)
stack("casc_fb", [
    dummied([(P, 4, 0.5, 1, "fold_fb", "EAO", "casc_p", "top")], "fold_fb"),  # xcasc_fb
], ["casc_p", "EAO"], [], "fold_fb", True, WIDE_PITCH)

# ROW N3: OUTPUT MIRROR
# RH follows VIN in the high range. Its track lies between the two low mirror nodes so that
# both take the same share of it.
stack("mirror", [
    dummied([(N, 2, 0.5, 1, "mirror_low_ref", "mirror", "casc_n", "top"),     # xmirror_casc_ref
             (N, 2, 0.5, 1, "mirror_low_fb", "EAO", "casc_n", "top")], "GND"),  # xmirror_casc_fb
    dummied([(N, 0.3, 2.5, 1, "GND", "mirror_low_ref", "mirror", "top"),      # xmirror_ref
             (N, 0.3, 2.5, 1, "GND", "mirror_low_fb", "mirror", "top")], "GND"),  # xmirror_fb
    dummied([(N, 1.2, 2.5, 4, "GND", "mirror_high_ref", "mirror", "top"),     # xmirror_ref_high
             (N, 1.2, 2.5, 4, "GND", "mirror_high_fb", "mirror", "top")], "GND"),  # xmirror_fb_high
    dummied([(N, 1, 0.45, 1, "mirror_high_ref", "mirror_low_ref", "RH", "top"),  # xmirror_ref_switch
             (N, 1, 0.45, 1, "mirror_high_fb", "mirror_low_fb", "RH", "top")], "GND"),  # xmirror_fb_switch
], ["casc_n", "mirror", "mirror_low_ref", "RH", "mirror_low_fb", "mirror_high_ref",
    "mirror_high_fb", "EAO"], [], "GND", False)

# ROW N4: NMOS BIAS
# The PMOS cascode bias must follow VIN, so its track lies last, beside RH, which follows VIN in
# the high range, and away from IBP and the NMOS cascode bias.
stack("nbias", [
    [(N, 4, 2, 4, "GND", "IBP", "IBP", "top")],                           # xdiode_n
    [(N, 1, 2, 1, "GND", "casc_p", "IBP", "top")],                        # xcasc_p_sink
    [(N, 0.3, 10, 1, "GND", "casc_n", "casc_n", "top")],                  # xcasc_n_diode
    [(N, 0.3, 2, 1, "input_casc_low", "input_casc", "input_casc", "top")],  # xinput_casc_diode
    [(N, 6, 1, 1, "GND", "balance", "balance", "top")],                   # xbal_diode
    [(N, 0.3, 8, 1, "GND", "range_gate", "range_gate", "top")],           # xrange_clamp
    [(N, 1, 0.45, 1, "GND", "range_gate", "RH", "top")],                  # xrange_pull
], ["IBP", "casc_n", "input_casc", "input_casc_low", "balance", "range_gate", "RH", "casc_p"], [],
    "GND", False, WIDE_PITCH)

# ROW P5: GAIN SWITCH
# The gain switch sits in a well on the balance reference.
stack("gain_switch", [
    [(P, 10, 0.45, 2, "balance", "gain_mid", "range_gate", "top")],       # xgain_switch
], ["range_gate", "gain_mid"], [], "balance", True)

# ROW P6: PMOS BIAS
stack("pbias", [
    [(P, 8, 2, 4, "VIN", "IBN", "IBN", "top")],                           # xdiode_p
    [(P, 0.5, 4, 1, "VIN", "casc_p", "casc_p", "top")],                   # xcasc_p_diode
    [(P, 2, 2, 1, "VIN", "casc_n_top", "IBN", "top")],                    # xcasc_n_src
    [(P, 2, 0.5, 1, "casc_n_top", "casc_n", "casc_p", "top")],            # xcasc_n_cas
    [(P, 2, 2, 1, "VIN", "input_casc", "IBN", "top")],                    # xinput_casc_src
    [(P, 0.3, 0.45, 1, "vref_soft", "GND", "VIN", "top")],                # xsoft_clear
    [(P, 8, 2, 4, "VIN", "bal_top", "IBN", "top")],                       # xbal_src
    [(P, 4, 0.5, 1, "bal_top", "balance", "casc_p", "top")],              # xbal_cas
    [(P, 2, 2, 1, "VIN", "range_top", "IBN", "top")],                     # xrange_src
    [(P, 2, 0.5, 1, "range_top", "range_gate", "casc_p", "top")],         # xrange_cas
], ["VIN", "IBN", "casc_p", "casc_n_top", "casc_n", "input_casc", "range_top", "range_gate", "GND",
    "vref_soft", "bal_top", "balance"], [], "VIN", True)

# SOFT-START CAPACITORS
# Six 63 um plates in three columns and two lines, under one top plate.
CAP_PITCH = 64.2
cap_y = extents["tail"][1] - ROW_GAP - 2 * CAP_PITCH
for column in range(3):
    for line in range(2):
        place("cmim", CAP_PITCH * column, cap_y + CAP_PITCH * line, w="63u", l="63u")
# The top plate meets the PCell plates edge to edge, because an inset leaves notches under TM1.b.
rect("TopMetal1", 0, cap_y, 2 * CAP_PITCH + 63.0, cap_y + CAP_PITCH + 63.0)

rect("Metal5", spine_x["GND"] - 0.5, cap_y + 2.0, 0, cap_y + 3.0)
via(spine_x["GND"], cap_y + 2.5, "Metal3", "Metal5")
spine_ys["GND"].append(cap_y + 2.5)

soft_y = cap_y + 110.0
rect("TopMetal1", spine_x["vref_soft"] - 1.0, soft_y - 1.1, 1.0, soft_y + 1.1)
square("TopVia1", spine_x["vref_soft"], soft_y, 0.21)
square("Metal5", spine_x["vref_soft"], soft_y, 0.5)
via(spine_x["vref_soft"], soft_y, "Metal3", "Metal5")
spine_ys["vref_soft"].append(soft_y)

# DROPS TO THE SPINES
# Every resistor end and small capacitor plate drops on Metal2 to its own track below the
# capacitors. Drops further right take lower tracks, so no drop crosses a track.
drops = []


def drop(net, x, y):
    drops.append((x, y, net))


# RESISTORS
# An odd number of bends puts both ends at the bottom. The stripe length takes off about
# 1.14 um for each bend, which the bend itself adds.
RESISTORS = [
    ("rhigh", 246, 3, "VREF", "vref_soft"),               # xsoft_res
    ("rppd", 1000, 15, "input_casc_low", "tail"),         # xinput_casc_res
    ("rppd", 190, 3, "EAO", "gain_mid"),                  # xgain
    ("rppd", 1483, 23, "gain_mid", "balance"),            # xgain_low
]
res_x = 3 * CAP_PITCH + 2.0
res_y = cap_y + 1.0
for model, length, bends, first, second in RESISTORS:
    stripe = round((length - 1.14 * bends) / (bends + 1), 2)
    resistor = place(model, res_x, res_y, w="0.5u", l=f"{stripe:.3f}u", b=bends, ps="0.18u")
    ends = boxes(resistor, "Metal1")
    for net, (x0, y0, x1, y1) in zip((first, second), (ends[0], ends[-1])):
        end_x = res_x + (x0 + x1) / 2
        end_y = res_y + (y0 + y1) / 2
        via(end_x, end_y, "Metal1", "Metal2")
        drop(net, end_x, end_y)
    res_x += resistor.bbox().right / 1000 + 2.5

# ONE-PICOFARAD CAPACITORS
SMALL_CAPS = [("IBN", "VIN"), ("input_casc", "GND")]     # xibn_bypass, xinput_casc_cap
for index, (top_net, bottom_net) in enumerate(SMALL_CAPS):
    x = res_x + 1.0
    y = cap_y + 2.0 + 40.0 * index
    place("cmim", x, y, w="26u", l="26u")
    bottom_x = x + 28.0 + 4.0 * index
    top_x = bottom_x + 2.0
    rect("Metal5", x + 25.0, y + 4.0, bottom_x + 0.5, y + 5.0)
    via(bottom_x, y + 4.5, "Metal2", "Metal5")
    drop(bottom_net, bottom_x, y + 4.5)
    rect("TopMetal1", x + 24.0, y + 19.9, top_x + 1.0, y + 22.1)
    square("TopVia1", top_x, y + 21.0, 0.21)
    square("Metal5", top_x, y + 21.0, 0.5)
    via(top_x, y + 21.0, "Metal2", "Metal5")
    drop(top_net, top_x, y + 21.0)

# A shield line runs between every two tracks, because the tracks share a long run under the
# capacitors and VIN, IBN and EAO would otherwise couple side by side. The lines beside IBN are
# on VIN. IBN must follow VIN, and a GND line beside it pulled it back enough to put ripple
# on the balance reference.
ordered = sorted(drops)
for index, (x, y, net) in enumerate(ordered):
    track_y = cap_y - 2.0 - DROP_PITCH * index
    rect("Metal2", x - 0.11, track_y, x + 0.11, y)
    rect("Metal2", spine_x[net] - 0.155, track_y - 0.11, x + 0.11, track_y + 0.11)
    via(spine_x[net], track_y, "Metal2", "Metal3")
    spine_ys[net].append(track_y)
    shield_y = track_y - DROP_PITCH / 2
    below = ordered[index + 1][2] if index + 1 < len(ordered) else None
    shield = "VIN" if "IBN" in (net, below) else "GND"
    rect("Metal2", spine_x[shield] - 0.155, shield_y - 0.11, x + 0.11, shield_y + 0.11)
    via(spine_x[shield], shield_y, "Metal2", "Metal3")
    spine_ys[shield].append(shield_y)

# SPINES AND PINS
# Port spines run up to the top edge and end in their pins there.
y_top = row_top + 1.0
for net, ys in spine_ys.items():
    x = spine_x[net]
    rect("Metal3", x - 0.11, min(ys), x + 0.11, y_top if net in PORTS else max(ys))
for net in PORTS:
    x = spine_x[net]
    half = PIN_HALF.get(net, 0.3)
    length = max(2 * half, 1.0)
    rect("Metal3", x - half, y_top - length, x + half, y_top)
    rect("Metal3.pin", x - half, y_top - length, x + half, y_top)
    block.label("Metal3.text", net, x, y_top - length / 2)

block.write()

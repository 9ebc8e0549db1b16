import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

TRACK_PITCH = 0.6
GAP_GROUP = 1.6                  # room for a gate contact and its riser
GAP_FINGER = 0.8


def um(value):
    return int(round(value * 1000))


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    # SHAPES
    def rect(self, name, x0, y0, x1, y1):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.top.shapes(self.layer[name]).insert(box)

    def box(self, name, x0, y0, x1, y1):
        # KLayout snaps a DBox half away from zero, where rect() rounds half to even. A block
        # drawn with box() must stay with it, or shapes on a half grid move by 1 nm.
        self.top.shapes(self.layer[name]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, name, x, y, half):
        self.rect(name, x - half, y - half, x + half, y + half)

    def via(self, x, y, low, high):
        for index in range(METALS.index(low), METALS.index(high)):
            self.square(CUTS[index], x, y, 0.095)
            self.square(METALS[index], x, y, 0.2)
            self.square(METALS[index + 1], x, y, 0.2)

    def label(self, name, text, x, y):
        self.top.shapes(self.layer[name]).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))

    # CELLS
    def place(self, pcell, x, y, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))
        return cell

    def boxes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                      for box in (polygon.bbox() for polygon in region.each()))

    def write(self):
        folder = os.path.join(ROOT, "build", "gds")
        os.makedirs(folder, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(os.path.join(folder, self.top.name + ".gds"), options)


# TRANSISTOR ROWS
# A group is placed as one run of instances. Every instance is one PCell given as
# (model, w, l, ng, source, drain, gate, gate side); instances with the same gate and
# side share one poly bar, contacted at the group's left end (top) or right end (bottom).
# A dummy has every terminal on the row's rail and its own gate contact, below at the
# group's left end and above at its right end, where no bar of the group passes.
# The tracks above a row are spaced at pitch, the ones below always at TRACK_PITCH.
# Every net that leaves its row runs on a vertical Metal3 spine at spine_x.
class Rows:
    def __init__(self, block, spine_x, start=0.0, raised_wells=()):
        self.block = block
        self.spine_x = spine_x
        self.spine_ys = {net: [] for net in spine_x}
        self.tracks = {}             # (row, net) -> [y, xmin, xmax]
        self.start = start
        self.raised_wells = raised_wells   # tap nets whose wells run on under the row's tracks

    def track_point(self, row, net, x):
        entry = self.tracks[(row, net)]
        entry[1] = min(entry[1], x)
        entry[2] = max(entry[2], x)

    def build(self, row, y0, groups, above, below, tap_net, pmos, pitch=TRACK_PITCH):
        block, tracks, spine_x, spine_ys = self.block, self.tracks, self.spine_x, self.spine_ys
        rect, square, via, place, boxes = block.rect, block.square, block.via, block.place, block.boxes
        wmax = max(instance[1] / instance[3] for group in groups for instance in group)
        for index, net in enumerate(above):
            tracks[(row, net)] = [y0 + wmax + 1.4 + pitch * index, 1e9, -1e9]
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
            self.track_point(row, net, x)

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

        x = self.start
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
                self.track_point(row, gate, xc)
            x = right + GAP_GROUP
        row_end = x - GAP_GROUP

        # WELLS AND TAPS
        start = self.start
        rect("ThickGateOx", start - 0.62, y0 - 1.0, row_end + 0.62, y0 + wmax + 1.0)
        if pmos:
            place("ntap1", start, tap_y, w=f"{row_end - start:.2f}u", l="1u")
            well_top = y0 + wmax + 1.0
            if tap_net in self.raised_wells:
                well_top += 0.9 + pitch * len(above)
            rect("NWell", start - 0.8, tap_y - 0.5, row_end + 0.8, well_top)
        else:
            place("ptap1", start, tap_y, w=f"{row_end - start:.2f}u", l="1u")
        rect("Metal1", spine_x[tap_net] - 0.155, tap_y + 0.03, start + 0.5, tap_y + 0.97)
        via(spine_x[tap_net], tap_y + 0.5, "Metal1", "Metal3")
        spine_ys[tap_net].append(tap_y + 0.5)

        # TRACKS
        # A track named NET/shield carries NET but no device reaches it. It and NET's own track
        # run on to the end of the row.
        for (track_row, name), (y, xmin, xmax) in tracks.items():
            if track_row != row:
                continue
            net, _, role = name.partition("/")
            if xmin > xmax and role != "shield":
                continue
            if role == "shield" or (row, net + "/shield") in tracks:
                xmax = row_end
            if net in spine_x:
                xmin = spine_x[net]
                via(xmin, y, "Metal2", "Metal3")
                spine_ys[net].append(y)
            rect("Metal2", xmin - 0.155, y - 0.11, xmax + 0.155, y + 0.11)
        return row_end, tap_y, y0 + wmax + 1.4 + pitch * len(above)


def pair(first, second, order):
    return [first if letter == "A" else second for letter in order]


def dummied(fingers, rail):
    model, w, l = fingers[0][:3]
    dummy = (model, w / fingers[0][3], l, 1, rail, rail, rail, "dummy")
    return [dummy] + fingers + [dummy]

"""The kit's TopMetal2 rule TM2.bR on a drawn cell: two TopMetal2 lines that run side by side for
more than TM2_bR_cr, one of them wider than TM2_bR_w, keep at least TM2_bR apart. Values come from
the kit's KLayout rule values. The kit's deck, which sign-off runs, reports no TM2.bR on two plain
lines 6 and 20 um wide and 3 um apart over 100 um, so this check stands in for that rule.

    python3 scripts/wide_space.py build/gds/bodvane_ldo.gds

Prints each place that breaks the rule and the count, and exits 1 when there is any, or when the
GDS, its top cell or the kit's values can't be read.
"""

import json
import os
import sys

import klayout.db as db

TOPMETAL2 = (134, 0)
INDUCTOR = (27, 0)  # the kit's deck leaves TopMetal2 inside an inductor out of the rule
RULES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                     "sg13g2_tech_default.json")


def kit_values(pdk_root):
    with open(os.path.join(pdk_root, RULES)) as handle:
        rules = json.load(handle)["drc_rules"]
    return float(rules["TM2_bR"]), float(rules["TM2_bR_w"]), float(rules["TM2_bR_cr"])


def overlap(edge, other):
    """Length of `edge` projected onto `other`, within `other`'s extent (database units)."""
    length = other.length()
    ux, uy = other.dx() / length, other.dy() / length
    ends = [(point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy for point in (edge.p1, edge.p2)]
    return min(max(ends), length) - max(min(ends), 0)


def violations(metal, space, width, run, dbu):
    """Edge pairs of the merged region `metal` closer than `space`, where the part of one edge that
    bounds a part of the metal wider than `width` runs beside the other for more than `run` (um)."""
    metal = metal.merged()
    half = int(round(width / 2 / dbu))
    wide_edges = metal.sized(-half).sized(half).merged().edges()
    limit = int(round(run / dbu))
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              limit + 1, None)
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(overlap(part, other) > limit for part in (db.Edges([edge]) & wide_edges).each()):
                found.append(pair)
                break
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/wide_space.py GDS")
        return 2
    space, width, run = kit_values(os.environ.get("PDK_ROOT", "/opt/pdk"))
    layout = db.Layout()
    layout.read(argv[1])
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"{argv[1]}: {len(tops)} top cells, expected one")
        return 1
    top = tops[0]
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2)))
    metal -= db.Region(top.begin_shapes_rec(layout.layer(*INDUCTOR)))
    if metal.is_empty():
        print(f"{top.name}: no TopMetal2")
        return 1
    found = violations(metal, space, width, run, layout.dbu)
    for pair in found:
        box = pair.bbox().to_dtype(layout.dbu)
        print(f"{top.name}: TM2.bR at ({box.center().x:.2f}, {box.center().y:.2f}): "
              f"{pair.to_dtype(layout.dbu)}")
    print(f"{top.name}: {len(found)} TM2.bR violations (space {space} um beside a line wider than "
          f"{width} um over a run of more than {run} um)")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

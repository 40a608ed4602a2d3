#!/usr/bin/env python3
# Rules and values are from the SG13G2 Open Source Layout Rules (IHP), Rev. 0.4:
# LU.b from section 7.2.2 (Additional Rules for Substrate and NWell Ties), M1.e and
# M1.f from section 5.16 (Metal1), Mn.e and Mn.f from section 5.17 (Metal(n=2-5)) and
# TM2.bR from section 5.25 (TopMetal2).

import argparse
import math
import sys

import klayout.db as db

# layer names as in the kit's layer properties
LAYERS = {
    "Activ.drawing": (1, 0),
    "nSD.block": (7, 21),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub.drawing": (60, 0),
    "IND.drawing": (27, 0),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

TIE_REACH_UM = 20.0

# rule, metal, wider than (um), run above (um), minimum space (um)
SPACING_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    SPACING_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    SPACING_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

RULE_NAMES = ["LU.b"] + [rule[0] for rule in SPACING_RULES]

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


class Violation:
    def __init__(self, rule, layer, value, text, box):
        self.rule = rule
        self.layer = layer
        self.value = value
        self.text = text
        self.box = box


def load(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"{path}: can't be read ({error.strerror})")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).split(' in Layout.read')[0]})")
    return layout


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    # inscribed polygon, so the reach is never larger than the true distance
    sides = min(4096, max(64, math.ceil(math.pi / math.acos(1.0 - 0.5 / radius))))
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                 round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)])


def grown(ties, radius):
    # Minkowski sum of the ties with the circle, taken over their convex parts: the sum distributes
    # over a union, and that of two convex polygons is cheap, where that of a tie ring with its
    # holes took minutes
    disk = db.SimplePolygon(list(circle(radius).each_point_hull()))
    parts = db.Region()
    for polygon in ties.each():
        for part in polygon.decompose_convex():
            parts.insert(db.Polygon(part).minkowski_sum(disk, False))
    return parts.merged()


def within(area, ties, radius):
    return (area - grown(ties, radius)).is_empty()


def farthest_from_ties(area, ties, low, dbu):
    polygon = next(iter(area.each()))
    points = list(polygon.each_point_hull())

    # bound from one vertex of each tie
    high = None
    for tie in ties.each():
        anchor = next(iter(tie.each_point_hull()))
        reach = max(point.distance(anchor) for point in points)
        high = reach if high is None else min(high, reach)
    high = math.ceil(high) + 1

    # ties beyond the bound can't be the nearest
    near = ties.interacting(db.Region(area.bbox().enlarged(high, high)))

    while high - low > max(1, round(0.002 / dbu)):
        middle = (low + high) // 2
        if within(area, near, middle):
            high = middle
        else:
            low = middle
    return high


def tie_violations(layout, cell):
    dbu = layout.dbu
    chip = db.Region(cell.bbox())
    activ = region(layout, cell, "Activ.drawing")
    psd = region(layout, cell, "pSD.drawing")
    nsd_block = region(layout, cell, "nSD.block")
    nwell = region(layout, cell, "NWell.drawing")
    pwell_block = region(layout, cell, "PWell.block")
    digisub = region(layout, cell, "DigiSub.drawing")

    # derivations as in the kit's deck
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    ptap = (activ & psd) & pwell
    nact = (nactiv & pwell).merged()

    limit = round(TIE_REACH_UM / dbu)
    reach = grown(ptap, limit)
    found = []
    for polygon in nact.each():
        area = db.Region(polygon)
        beyond = area - reach
        if beyond.is_empty():
            continue
        box = beyond.bbox()
        if ptap.is_empty():
            found.append(Violation("LU.b", "Activ", math.inf,
                                   "N+ outside a well with no substrate tie in the layout", box))
            continue
        distance = farthest_from_ties(area, ptap, limit, dbu) * dbu
        found.append(Violation("LU.b", "Activ", distance,
                               f"N+ outside a well up to {distance:.3f} um from a substrate tie"
                               f" (limit {TIE_REACH_UM:g} um)", box))
    return found


def spacing_violations(layout, cell):
    dbu = layout.dbu
    found = []
    for rule, metal, width, run, space in SPACING_RULES:
        lines = region(layout, cell, metal + ".drawing").merged()
        if lines.is_empty():
            continue
        body = lines
        if metal == "TopMetal2":
            body = lines - region(layout, cell, "IND.drawing")

        # opening by half the width keeps only parts wider than it
        half = round(width / 2 / dbu)
        wide_edges = (body.sized(-half).sized(half) & body).edges()
        if wide_edges.is_empty():
            continue

        # the kit's deck checks lines against their own wide parts, and its shielding then
        # hides a gap between two wide lines, so all gaps are found and those beside a wide
        # part are kept
        shortest = round(run / dbu) + 1
        pairs = lines.space_check(round(space / dbu), False, db.Metrics.Projection,
                                  None, shortest, None)
        for pair in pairs.each():
            beside = max((db.Edges(edge) & wide_edges).length() for edge in (pair.first, pair.second))
            if beside < shortest:
                continue
            gap = pair.distance() * dbu
            found.append(Violation(rule, metal, gap,
                                   f"space {gap:.3f} um beside a line wider than {width:g} um"
                                   f" over a {beside * dbu:.3f} um run (limit {space:g} um)",
                                   pair.bbox()))
    return found


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f" to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check_cell(layout, cell):
    found = tie_violations(layout, cell) + spacing_violations(layout, cell)
    found.sort(key=lambda item: (RULE_NAMES.index(item.rule), item.box.bottom, item.box.left))

    for item in found:
        print(f"{item.rule} {item.layer}: {item.text} at {place(item.box, layout.dbu)}")

    for rule in RULE_NAMES:
        hits = [item.value for item in found if item.rule == rule]
        if not hits:
            print(f"count {rule} 0")
        elif rule == "LU.b" and math.isinf(max(hits)):
            print(f"count {rule} {len(hits)} with no substrate tie")
        elif rule == "LU.b":
            print(f"count {rule} {len(hits)} farthest {max(hits):.3f} um")
        else:
            print(f"count {rule} {len(hits)} closest {min(hits):.3f} um")
    return len(found)


def check_file(path, top_name):
    layout = load(path)
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top_name}")
        cells = [cell]
    else:
        cells = list(layout.top_cells())
        if not cells:
            raise CheckError(f"{path}: no top cell")

    total = 0
    for cell in cells:
        print(f"own_rules: {path} cell {cell.name}")
        total += check_cell(layout, cell)
    return total


def main():
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules of SG13G2 on flattened GDS top cells.")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--top", help="top cell name (default: every top cell)")
    arguments = parser.parse_args()

    total = 0
    failed = 0
    for path in arguments.gds:
        try:
            total += check_file(path, arguments.top)
        except CheckError as error:
            print(f"own_rules: ERROR {error}", file=sys.stderr)
            failed += 1

    if failed:
        print(f"own_rules: ERROR, {failed} of {len(arguments.gds)} files could not be checked")
        return 2
    if total:
        print(f"own_rules: FAIL, {total} violation{'s' if total > 1 else ''}")
        return 1
    print(f"own_rules: PASS, no violations in {len(arguments.gds)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())

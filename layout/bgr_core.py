import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [
    f"{KIT}/libs.tech/klayout/python",
    f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python",
]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# sizes and counts, as in spice/bgr_core.spice
Q1_UNITS = 24          # each in the middle of a 3 by 3 block of Q2 units, 8 to 1
BLOCK_COLS = 6
SEG_W = 2.0
SEG_L = 20.7
R1_SEGS = 16
R3_SEGS = 5
LONG_L = 4 * SEG_L
SHORT_L = 24.89        # the remainder of Ra, and one piece of Rb to match it
BANK_SIDE = "rb rb rb rb rb rb ra rb rb rb rb rb"
DUMMY_SEGS = 2

# pitches in um
UNIT_X = 5.8           # the kit cell's substrate rings overlap exactly at this pitch
UNIT_Y = 6.21
SEG_PITCH = 3.0
LANE = 0.8
WIRE = 0.3

CONT = (6, 0)
M1 = (8, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
M3_PIN = (30, 2)
M3_TEXT = (30, 25)
M1_PIN = (8, 2)
M1_TEXT = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bgr_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y, m1_pad=True):
    square(VIA1, x, y, 0.19)
    square(M2, x, y, 0.4)
    if m1_pad:
        square(M1, x, y, 0.4)


def via2(x, y):
    square(VIA2, x, y, 0.19)
    square(M2, x, y, 0.4)
    square(M3, x, y, 0.4)


def vwire(layer, x, y1, y2):
    box(layer, x - WIRE / 2, y1 - WIRE / 2, x + WIRE / 2, y2 + WIRE / 2)


def hwire(layer, y, x1, x2):
    box(layer, x1 - WIRE / 2, y - WIRE / 2, x2 + WIRE / 2, y + WIRE / 2)


def label(layer_pin, layer_text, name, x, y):
    square(layer_pin, x, y, WIRE)
    top.shapes(layout.layer(*layer_text)).insert(db.DText(name, x, y))
    top.shapes(layout.layer(*layer_pin)).insert(db.DText(name, x, y))


# npn array
kit_cells = db.Layout()
kit_cells.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit_cells.cell("npn13G2"))

cols = 3 * BLOCK_COLS + 2
rows = 3 * (Q1_UNITS // BLOCK_COLS) + 2
x_bus_e2 = -3.0
x_bus_x = -1.8


def unit_kind(i, j):
    if i in (0, cols - 1) or j in (0, rows - 1):
        return "dummy"
    return "X" if (i - 1) % 3 == 1 and (j - 1) % 3 == 1 else "E2"


def unit_centre(i, j):
    # the lower left rings of the array lie on x = 0 and y = 0
    return 2.9 + i * UNIT_X, 2.88 + j * UNIT_Y


tracks = {}
for j in range(rows):
    for i in range(cols):
        cx, cy = unit_centre(i, j)
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(cx, cy)))

        # base to collector on the left, emitter out to the ring on the right
        box(M1, cx - 1.65, cy - 1.26, cx - 1.25, cy + 1.25)
        box(M1, cx - 1.65, cy - 1.26, cx - 0.9, cy - 1.02)
        box(M1, cx - 1.65, cy + 1.01, cx - 0.85, cy + 1.25)
        box(M1, cx + 0.2, cy - 0.15, cx + 2.9, cy + 0.15)

        kind = unit_kind(i, j)
        if kind == "dummy":
            box(M1, cx - 2.9, cy - 0.15, cx - 1.65, cy + 0.15)
            continue
        track_y = cy + 2.2 if kind == "X" else cy - 2.0
        via1(cx - 1.45, cy, m1_pad=False)
        vwire(M2, cx - 1.45, min(cy, track_y), max(cy, track_y))
        tracks[(kind, track_y)] = max(tracks.get((kind, track_y), 0), cx - 1.45)

for (net, y), x_end in tracks.items():
    hwire(M2, y, x_bus_x if net == "X" else x_bus_e2, x_end)
    if net == "X":
        via2(x_bus_x, y)

# substrate rings as the VSS grid, contacted between crossings
ring_x = [i * UNIT_X for i in range(cols + 1)]
ring_y = [j * UNIT_Y for j in range(rows + 1)]
array_w, array_h = ring_x[-1], ring_y[-1]
for x in ring_x:
    box(M1, x - 0.18, -0.18, x + 0.18, array_h + 0.18)
for y in ring_y:
    box(M1, -0.18, y - 0.18, array_w + 0.18, y + 0.18)
for x in ring_x:
    for y1, y2 in zip(ring_y, ring_y[1:]):
        count = int((y2 - y1 - 1.2) / 0.5) + 1
        for k in range(count):
            square(CONT, x, y1 + 0.6 + 0.5 * k, 0.16)
for y in ring_y:
    for x1, x2 in zip(ring_x, ring_x[1:]):
        count = int((x2 - x1 - 1.2) / 0.5) + 1
        for k in range(count):
            square(CONT, x1 + 0.6 + 0.5 * k, y, 0.16)
label(M1_PIN, M1_TEXT, "VSS", 0, 0)

# resistor rows: unit segments above the array, the divider bank to its right
# R1 and R2 alternate in abba groups, R3 spread between them, the whole row mirrored about one R3 segment
groups = ["r1 r2 r2 r1"] * (R1_SEGS // 4)
every = len(groups) // (R3_SEGS // 2)
half = " ".join(group + (" r3" if k % every == 0 else "") for k, group in enumerate(groups)).split()
ptat = half + ["r3"] + half[::-1]
row_a = ["d"] * DUMMY_SEGS + ptat + ["d"] * DUMMY_SEGS

# the bank mirrored about its middle ra segment, with the two short pieces on either side of it
side = BANK_SIDE.split()
row_b = ["d"] * DUMMY_SEGS + side + ["ra_short", "ra", "rb_short"] + side[::-1] + ["d"] * DUMMY_SEGS
row_a_x = 1.0
chains = {
    "r1": ("C", "X", "bottom"),
    "r2": ("C", "Y", "bottom"),
    "r3": ("Y", "E2", "bottom"),
    "ra": ("VREF", "C", "top"),
    "rb": ("C", "VSS", "top"),
}


def segment_list(row, x0, y_of, row_l):
    # x and y at the lower left of the poly
    out = []
    for k, name in enumerate(row):
        length = SHORT_L if name.endswith("_short") else row_l
        out.append((name.removesuffix("_short"), x0 + k * SEG_PITCH, y_of(length), length))
    return out


def place(segments):
    for chain, x, y, length in segments:
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{SEG_W}u", "l": f"{length}u", "b": 0})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        via1(x + 1.0, y - 0.28, m1_pad=False)
        via1(x + 1.0, y + length + 0.28, m1_pad=False)
        if chain == "d":
            vwire(M2, x + 1.0, y - 0.28, y + length + 0.28)


def pins_of(segments, dummy_side):
    # each chain runs through its slots from left to right, turning at alternate ends
    pins = []
    totals = {}
    for chain, *_ in segments:
        totals[chain] = totals.get(chain, 0) + 1
    count = {}
    for chain, x, y, length in segments:
        pad = {"bottom": y - 0.28, "top": y + length + 0.28}
        if chain == "d":
            pins.append(("VSS", x + 1.0, pad[dummy_side], dummy_side))
            continue
        start, end, side = chains[chain]
        k = count.get(chain, 0)
        count[chain] = k + 1
        other = "top" if side == "bottom" else "bottom"
        first, second = (side, other) if k % 2 == 0 else (other, side)
        node_in = start if k == 0 else f"{chain}_{k}"
        node_out = end if k + 1 == totals[chain] else f"{chain}_{k + 1}"
        pins += [(node_in, x + 1.0, pad[first], first), (node_out, x + 1.0, pad[second], second)]
    return pins


def lanes(pins):
    # each net one Metal3 track, packed from the left
    spans = {}
    for net, x, _ in pins:
        lo, hi = spans.get(net, (x, x + 2.0))
        spans[net] = (min(lo, x), max(hi, x))
    ends = []
    lane = {}
    for net in sorted(spans, key=lambda n: spans[n]):
        lo, hi = spans[net]
        for k, end in enumerate(ends):
            if end + 1.2 < lo:
                break
        else:
            k = len(ends)
            ends.append(0)
        ends[k] = hi
        lane[net] = k
    return lane, len(ends), spans


def channel(pins, y0, step):
    lane, _, spans = lanes(pins)
    ys = {}
    for net, k in lane.items():
        ys[net] = y0 + step * k
        hwire(M3, ys[net], *spans[net])
    for net, x, y in pins:
        vwire(M2, x, min(y, ys[net]), max(y, ys[net]))
        via2(x, ys[net])
    return ys, spans


# divider bank, top aligned with the array
row_b_top = array_h - 0.6
segments_b = segment_list(row_b, array_w + 3.5, lambda length: row_b_top - length, LONG_L)
pins_b = pins_of(segments_b, "top")
place(segments_b)

# middle channel
tap_x = array_w - 1.5
bus_top = array_h + 0.4
vwire(M3, x_bus_x, min(y for n, y in tracks if n == "X"), bus_top)
via2(x_bus_x, bus_top)
box(M1, tap_x - 0.2, array_h, tap_x + 0.2, array_h + 0.7)
via1(tap_x, array_h + 0.5)
below = [(n, x, y) for n, x, y, s in pins_b if s == "top"] + [("X", x_bus_x, bus_top), ("VSS", tap_x, array_h + 0.5)]
probe = segment_list(row_a, row_a_x, lambda length: 0.0, SEG_L)
above = [(n, x, y) for n, x, y, s in pins_of(probe, "bottom") if s == "bottom"]
middle_y = array_h + 1.3
row_a_y = middle_y + lanes(below + above)[1] * LANE + 1.0

segments_a = segment_list(row_a, row_a_x, lambda length: row_a_y, SEG_L)
pins_a = pins_of(segments_a, "bottom")
place(segments_a)
above = [(n, x, y) for n, x, y, s in pins_a if s == "bottom"]
ys_m, spans_m = channel(below + above, middle_y, LANE)

# upper channel, with E2 up the left side on Metal2
e2_low = min(y for n, y in tracks if n == "E2")
upper = [(n, x, y) for n, x, y, s in pins_a if s == "top"] + [("E2", x_bus_e2, e2_low)]
channel(upper, row_a_y + SEG_L + 1.3, LANE)

# lower channel, under Rb
box(M1, tap_x - 0.2, -0.7, tap_x + 0.2, 0)
via1(tap_x, -0.5)
lower = [(n, x, y) for n, x, y, s in pins_b if s == "bottom"] + [("VSS", tap_x, -0.5)]
channel(lower, -1.5, -LANE)

for net in ("VREF", "X", "Y"):
    label(M3_PIN, M3_TEXT, net, spans_m[net][0], ys_m[net])

layout.write(sys.argv[1])

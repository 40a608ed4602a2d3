import math
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

# sizing, as in the schematic: every sink is a whole number of one finger
FINGER_W = 3.0
FINGER_L = 12.0
REFERENCE_FINGERS = 72
BIT_FINGERS = [2, 4, 8, 16, 32, 64]
HALF_FINGERS = 1
FIXED_HALF_FINGERS = 1
SWITCH_W = 1.0
SWITCH_L = 0.45
ROWS = 5

# pitches and spacings
COLUMN_PITCH = FINGER_L + 1.5
ROW_PITCH = FINGER_W + 1.0
TRACK_X = 0.6
TRACK_W = 0.22
TRACK_PITCH = 0.44
BUS_W = 0.6
BUS_PITCH = 1.2
RING = 0.6
RING_SPACE = 2.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("trim_dac")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
M1 = layout.layer(8, 0)
M1_PIN = layout.layer(8, 2)
VIA1 = layout.layer(19, 0)
M2 = layout.layer(10, 0)
M2_PIN = layout.layer(10, 2)
VIA2 = layout.layer(29, 0)
M3 = layout.layer(30, 0)
M3_PIN = layout.layer(30, 2)
PSD = layout.layer(14, 0)
TGO = layout.layer(44, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, size, space, x1, y1, x2, y2):
    # centred array of square cuts inside the box
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(x0 + i * (size + space), 3)
            y = round(y0 + j * (size + space), 3)
            box(layer, x, y, x + size, y + size)


def via1(x1, y1, x2, y2):
    cuts(VIA1, 0.19, 0.22, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def via2(x1, y1, x2, y2):
    cuts(VIA2, 0.19, 0.22, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def poly_contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(pin_layer, name, x1, y1, x2, y2):
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


# fingers of each net
fingers = {"IZ": REFERENCE_FINGERS}
for bit, count in enumerate(BIT_FINGERS):
    fingers[f"s{bit}"] = count
fingers["sh"] = HALF_FINGERS
fingers["sf"] = FIXED_HALF_FINGERS
nets = list(fingers)

# common-centroid placement: point-symmetric pairs, filled from the centre outwards
total = sum(fingers.values())
columns = math.ceil(total / ROWS)
centre = ((columns - 1) / 2, (ROWS - 1) / 2)


def mirror(place):
    return (columns - 1 - place[0], ROWS - 1 - place[1])


def radius(place):
    dx, dy = (place[0] - centre[0]) * COLUMN_PITCH, (place[1] - centre[1]) * ROW_PITCH
    return (round(math.hypot(dx, dy), 6), math.atan2(dy, dx))


places = [(c, r) for c in range(columns) for r in range(ROWS)]
pairs = sorted({tuple(sorted((p, mirror(p)))) for p in places}, key=lambda pair: radius(pair[0]))
grid = {}

# odd nets first, one finger each at the centre
singles = [net for net in nets if fingers[net] % 2]
while singles:
    pair = pairs.pop(0)
    for place in pair:
        if singles and place not in grid:
            grid[place] = singles.pop(0)

# then every net in turn, in proportion to its pairs, so that each spreads over all radii
wanted = {net: fingers[net] // 2 for net in nets}
needed = sum(wanted.values())
given = dict.fromkeys(nets, 0)
for index, pair in enumerate(pairs[:needed]):
    net = max(nets, key=lambda n: (wanted[n] * (index + 1) / needed - given[n], wanted[n]))
    given[net] += 1
    for place in set(pair):
        grid[place] = net

# geometry of the array, dummy ring of fingers included
ARRAY_Y = 20.0


def finger_x(column):
    return (column + 1) * COLUMN_PITCH


def finger_y(row):
    return ARRAY_Y + (row + 1) * ROW_PITCH


sink = layout.create_cell("nmosHV", "SG13_dev", {"w": f"{FINGER_W:g}u", "l": f"{FINGER_L:g}u", "ng": 1})
gate_x = (0.34, 0.34 + FINGER_L)
drain_x = (FINGER_L + 0.45, FINGER_L + 0.61)
source_x = (0.07, 0.23)
array_top = finger_y(ROWS) + FINGER_W
array_right = finger_x(columns) + FINGER_L + 0.68

# buses of the sink nets, Metal3, below the array
TIE_Y = (ARRAY_Y - 2.3, ARRAY_Y - 1.7)
bus_top = ARRAY_Y - 3.0
bus_y = {net: (bus_top - k * BUS_PITCH - BUS_W, bus_top - k * BUS_PITCH) for k, net in enumerate(nets)}
for net, (y1, y2) in bus_y.items():
    box(M3, -RING_SPACE, y1, array_right + RING_SPACE, y2)
label(M3_PIN, "IZ", -RING_SPACE, bus_y["IZ"][0], -RING_SPACE + 1.0, bus_y["IZ"][1])

for column in range(-1, columns + 1):
    x = finger_x(column)
    dummy_column = column in (-1, columns)
    for row in range(-1, ROWS + 1):
        y = finger_y(row)
        top.insert(db.DCellInstArray(sink.cell_index(), db.DTrans(db.DVector(x, y))))
        if dummy_column or row in (-1, ROWS):
            # dummy: drain to source
            box(M1, x + source_x[0], y + 0.36, x + drain_x[1], y + 0.64)

    # sources on one Metal1 line per column, from the tie strip to the ring
    box(M1, x + source_x[0], TIE_Y[0] + 0.1, x + source_x[1], array_top + RING_SPACE + 0.3)

    if dummy_column:
        box(POLY, x + gate_x[0], finger_y(-1), x + gate_x[1], finger_y(ROWS) + FINGER_W)
        gap = finger_y(ROWS // 2) - 0.5
        poly_contact(x + 1.0, gap)
        box(M1, x + source_x[0], gap - 0.15, x + 1.15, gap + 0.15)
        continue

    # dummy rows: own gate on VSS
    for y, sign in ((finger_y(-1), -1), (finger_y(ROWS) + FINGER_W, 1)):
        box(POLY, x + gate_x[0], y, x + gate_x[1], y + sign * 0.75)
        poly_contact(x + 1.0, y + sign * 0.52)
        box(M1, x + source_x[0], y + sign * 0.37, x + 1.15, y + sign * 0.67)

    # active fingers share one gate line on IZ
    box(POLY, x + gate_x[0], finger_y(0), x + gate_x[1], finger_y(ROWS - 1) + FINGER_W)
    present = [net for net in nets if any(grid.get((column, r)) == net for r in range(ROWS))]
    if "IZ" not in present:
        present.insert(0, "IZ")
    track = {net: x + TRACK_X + k * TRACK_PITCH for k, net in enumerate(present)}
    reach = dict.fromkeys(present, bus_top)

    gap = finger_y(ROWS // 2) - 1.0
    tx = track["IZ"] + TRACK_W / 2
    poly_contact(tx, gap + 0.38)
    box(M1, tx - 0.15, gap + 0.22, tx + 0.15, gap + 0.8)
    via1(tx - 0.15, gap + 0.5, tx + 0.15, gap + 0.8)
    reach["IZ"] = gap + 0.9

    for row in range(ROWS):
        net = grid.get((column, row))
        y = finger_y(row)
        if net is None:
            box(M1, x + source_x[0], y + 0.36, x + drain_x[1], y + 0.64)
            continue
        box(M1, track[net] - 0.04, y + 0.36, x + drain_x[1], y + 0.64)
        via1(track[net] - 0.04, y + 0.31, track[net] + TRACK_W + 0.04, y + 0.69)
        reach[net] = max(reach[net], y + 0.8)

    for net in present:
        y1, y2 = bus_y[net]
        box(M2, track[net], y1, track[net] + TRACK_W, reach[net])
        via2(track[net] - 0.03, y1, track[net] + TRACK_W + 0.03, y2)

# thick oxide over the array
box(TGO, finger_x(-1) - 0.6, finger_y(-1) - 1.3, array_right + 0.6, array_top + 1.3)

# steering switches, each under a gap between columns: (pins left and right of its node, node, drains)
switches = [(f"T{bit}", f"T{bit}B", f"s{bit}") for bit in range(len(BIT_FINGERS))]
switches.append(("HB", "H", "sh"))
switches.append(("VDD", None, "sf"))
pair_cell = layout.create_cell("nmosHV", "SG13_dev", {"w": f"{2 * SWITCH_W:g}u", "l": f"{SWITCH_L:g}u", "ng": 2})
single_cell = layout.create_cell("nmosHV", "SG13_dev", {"w": f"{SWITCH_W:g}u", "l": f"{SWITCH_L:g}u", "ng": 1})
step = SWITCH_L + 0.38
D1_BUS = (2.0, 2.8)
D2_BUS = (3.4, 4.2)
NODE_Y = 4.8
PIN_Y = -4.0
switch_left = switch_right = None


def drain_up(x, bus):
    box(M1, x - 0.15, 1.0, x + 0.15, bus[1])
    via1(x - 0.15, bus[0], x + 0.15, bus[1])
    box(M2, x - 0.15, bus[0], x + 0.15, bus[1])
    via2(x - 0.15, bus[0], x + 0.15, bus[1])


def gate_pin(name, gate_left, head_x):
    box(POLY, gate_left, -0.75, gate_left + SWITCH_L, 0.0)
    box(POLY, min(head_x - 0.2, gate_left), -0.75, max(head_x + 0.2, gate_left + SWITCH_L), -0.35)
    poly_contact(head_x, -0.55)
    box(M1, head_x - 0.15, -1.15, head_x + 0.15, -0.35)
    via1(head_x - 0.15, -1.15, head_x + 0.15, -0.75)
    box(M2, head_x - 0.15, PIN_Y, head_x + 0.15, -0.75)
    label(M2_PIN, name, head_x - 0.15, PIN_Y, head_x + 0.15, PIN_Y + 1.0)


for index, (left, right, node) in enumerate(switches):
    # the node's riser runs up between two columns, clear of their tracks
    gap_column = round((index + 0.5) * columns / len(switches) - 0.5)
    stub = finger_x(gap_column) + FINGER_L + 1.09
    if right is None:
        x = stub
        top.insert(db.DCellInstArray(single_cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        node_x = x + 0.15
        drain_up(x + 0.15 + step, D2_BUS)
        gate_pin(left, x + 0.34, x - 0.8)
    else:
        x = stub - step
        top.insert(db.DCellInstArray(pair_cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        node_x = x + 0.15 + step
        drain_up(x + 0.15, D1_BUS)
        drain_up(x + 0.15 + 2 * step, D2_BUS)
        gate_pin(left, x + 0.34, x - 0.8)
        gate_pin(right, x + 0.34 + step, x + 2 * step + 1.1)
    box(M1, node_x - 0.15, 1.0, node_x + 0.15, NODE_Y + 0.5)
    via1(node_x - 0.15, NODE_Y, node_x + 0.15, NODE_Y + 0.5)
    y1, y2 = bus_y[node]
    box(M2, node_x - 0.15, NODE_Y, node_x + 0.15, y2)
    via2(node_x - 0.15, y1, node_x + 0.15, y2)
    switch_left = x - 1.5 if switch_left is None else switch_left
    switch_right = x + 2 * step + 1.8

box(TGO, switch_left, -1.4, switch_right, 1.6)
for net, bus in (("D1", D1_BUS), ("D2", D2_BUS)):
    box(M3, -RING_SPACE, bus[0], switch_right, bus[1])
    label(M3_PIN, net, -RING_SPACE, bus[0], -RING_SPACE + 1.0, bus[1])

# substrate tie ring on VSS
ring_left = -RING_SPACE - RING
ring_right = array_right + RING_SPACE + RING
ring_bottom = PIN_Y - 1.5 - RING
ring_top = array_top + RING_SPACE + RING
edges = [(ring_left, ring_bottom, ring_right, ring_bottom + RING),
         (ring_left, ring_top - RING, ring_right, ring_top),
         (ring_left, ring_bottom, ring_left + RING, ring_top),
         (ring_right - RING, ring_bottom, ring_right, ring_top)]
for x1, y1, x2, y2 in edges:
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box(M1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
for x1, y1, x2, y2 in edges[:2]:
    cuts(CONT, 0.16, 0.2, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
for x1, y1, x2, y2 in edges[2:]:
    cuts(CONT, 0.16, 0.2, x1 + 0.07, y1 + RING + 0.2, x2 - 0.07, y2 - RING - 0.2)
# tie strip under the array, so that no finger is more than 20 um from a tie
box(ACTIV, ring_left, TIE_Y[0], ring_right, TIE_Y[1])
box(PSD, ring_left - 0.1, TIE_Y[0] - 0.1, ring_right + 0.1, TIE_Y[1] + 0.1)
box(M1, ring_left + 0.05, TIE_Y[0] + 0.05, ring_right - 0.05, TIE_Y[1] - 0.05)
cuts(CONT, 0.16, 0.2, ring_left + RING + 0.5, TIE_Y[0] + 0.07, ring_right - RING - 0.5, TIE_Y[1] - 0.07)

label(M1_PIN, "VSS", ring_left + 0.05, ring_top - 10.0, ring_left + RING - 0.05, ring_top - 8.0)

layout.write(sys.argv[1])

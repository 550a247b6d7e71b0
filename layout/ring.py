import os

import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
METAL1 = ly.layer(8, 0)
VIA1 = ly.layer(19, 0)
METAL2 = ly.layer(10, 0)
VIA2 = ly.layer(29, 0)
METAL3 = ly.layer(30, 0)
VIA3 = ly.layer(49, 0)
METAL4 = ly.layer(50, 0)
NWELL = ly.layer(31, 0)
LABEL = {METAL1: ly.layer(8, 25), METAL2: ly.layer(10, 25), METAL3: ly.layer(30, 25), METAL4: ly.layer(50, 25)}


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(cell, pcell, x, y, **params):
    variant = ly.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(nm(x), nm(y))))


def place(parent, child, x, y, rotation=pya.Trans.R0):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, nm(x), nm(y))))


def poly_contact(cell, x, y, dx=0.0, dy=0.0):
    # a 0.29 um pad is under the Metal1 minimum area, so it grows by dx or dy on one side
    square(cell, POLY, x, y, 0.30)
    square(cell, CONT, x, y, 0.16)
    box(cell, METAL1, x - 0.145 + min(dx, 0), y - 0.145 + min(dy, 0), x + 0.145 + max(dx, 0), y + 0.145 + max(dy, 0))


def via1(cell, x, y, pad1=True, pad2=True):
    if pad1:
        square(cell, METAL1, x, y, 0.29)
    square(cell, VIA1, x, y, 0.19)
    if pad2:
        square(cell, METAL2, x, y, 0.29)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.19)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.19)


def riser(cell, x, y, metal):
    # metal2 up to a track on metal3 or metal4, with a metal3 pad of minimum area for metal4
    via2(cell, x, y)
    if metal == METAL4:
        box(cell, METAL3, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        via3(cell, x, y)


def grid(value):
    return round(value / 0.005) * 0.005


def strip(cell, x, y1, y2):
    box(cell, METAL1, x - 0.08, y1, x + 0.08, y2)


def label(cell, layer, text, x, y):
    cell.shapes(LABEL[layer]).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


# rows, bottom to top, in um
RAIL_LOW = (0.0, 1.0)
GAP_Y = 10.7  # iosc runs along the gap between the two tail rows
GAP = 0.6  # room in the gap for both rows' gate contacts
TAIL_W = 8.6  # xtail as one finger, the narrowest unit
DIODE_W = 7.0  # each xdiode unit as two fingers of the tail's pitch, one in each row
RAIL_MID = (20.4, 21.4)
JOG = (20.0, 20.2)  # tail drains turn outwards here, under the middle rail
TAIL_STRAP = (21.7, 22.0)
SWITCH_GATE_Y = 21.75
NMOS_TOP = 24.2
GATE_Y = NMOS_TOP + 0.45  # both gates of a column are contacted between the rows
PMOS_Y = NMOS_TOP + 0.9  # gate contacts 0.3 um from the device metal on either side
RAIL_TOP = (PMOS_Y + 3.35, PMOS_Y + 5.15)  # ntap1 draws nBuLay, kept 0.5 um off the pmos diffusion

# node tracks in three rows over the nmos row, one over the gate contacts and four over
# the pmos row, where the drain columns can be tapped straight up. metal3 and metal4
# alternate, so that tracks on one metal are at least 1.4 um apart.
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.2
ROWS = [GATE_Y + TRACK_PITCH * index for index in range(-3, 5)]
ROW_METAL = [METAL3, METAL4] * 4

# every gate stub runs this far from the gate contacts, whatever row it meets, so that
# each node carries the same length of metal2
STUB = ROWS[-1] + 0.15 - GATE_Y

# half-stage, x from its outer edge; the other half of the stage is its mirror image
LATCH_X = 1.06  # latch drain faces the main drain across the drain column
MAIN_SOURCE = 0.15
LATCH_SOURCE = LATCH_X + 0.79
DRAIN = 0.66
MAIN_PAD = 0.255  # on the source side of the main gate, clear of the drain column
MAIN_STUB = 0.405  # over its own gate, clear of the source column
LATCH_PAD = LATCH_X + 0.47
DRAIN_TAP = 0.935  # between the main and latch drains, clear of both gate stubs
STRAP_VIA = 0.95  # clear of the main gate stub

# stage, x from its left edge
STAGE_PITCH = 6.16  # two tail units wide, more than a stage's inverters need
UNIT_PITCH = 3.08
CENTRE = 2.88
HALF_X = 0.2
SWITCH_X = CENTRE - 0.405
SWITCH_TAP_Y = NMOS_TOP - 0.2
TAIL_DRAIN = 2.53


def draw_half():
    half = ly.create_cell("ring_half")

    # main and latch devices, drains facing the drain column between them
    device(half, "pmos", 0, PMOS_Y, w="3u", l="0.13u", ng=1)
    device(half, "pmos", LATCH_X, PMOS_Y, w="0.5u", l="0.26u", ng=1)
    device(half, "nmos", 0, NMOS_TOP - 2.0, w="2u", l="0.13u", ng=1)
    device(half, "nmos", LATCH_X, NMOS_TOP - 0.3, w="0.3u", l="0.26u", ng=1)

    # drain straps and the column between the rows
    box(half, METAL1, DRAIN - 0.08, PMOS_Y + 0.12, LATCH_X + 0.23, PMOS_Y + 0.38)
    box(half, METAL1, DRAIN - 0.08, NMOS_TOP - 0.28, LATCH_X + 0.23, NMOS_TOP - 0.02)
    strip(half, DRAIN, NMOS_TOP - 0.28, PMOS_Y + 0.38)

    # sources up to vreg
    strip(half, MAIN_SOURCE, PMOS_Y + 3.0, RAIL_TOP[0])
    strip(half, LATCH_SOURCE, PMOS_Y + 0.5, RAIL_TOP[0])

    # sources down to the tail strap
    strip(half, MAIN_SOURCE, TAIL_STRAP[0], NMOS_TOP - 2.0)
    strip(half, LATCH_SOURCE, TAIL_STRAP[0], NMOS_TOP - 0.3)
    box(half, METAL1, MAIN_SOURCE - 0.08, TAIL_STRAP[0], LATCH_SOURCE + 0.08, TAIL_STRAP[1])
    via1(half, STRAP_VIA, sum(TAIL_STRAP) / 2)

    # one poly column for each gate pair, contacted between the rows on the source side
    for x, length, contact, grow in ((0.405, 0.13, MAIN_PAD, -0.04), (LATCH_X + 0.47, 0.26, LATCH_PAD, 0.04)):
        box(half, POLY, x - length / 2, NMOS_TOP, x + length / 2, PMOS_Y)
        poly_contact(half, contact, GATE_Y, dx=grow)
        via1(half, contact, GATE_Y)
    return half


def draw_switch():
    switch = ly.create_cell("ring_switch")
    device(switch, "nmos", 0, NMOS_TOP - 2.0, w="2u", l="0.13u", ng=1)

    # each side joins the latch gate contact beside it, which belongs to the same node
    left_pad = HALF_X + LATCH_PAD - SWITCH_X
    for x, pad in ((0.15, left_pad), (0.66, 0.81 - left_pad)):
        via1(switch, x, SWITCH_TAP_Y)
        box(switch, METAL2, x - 0.1, SWITCH_TAP_Y - 0.145, x + 0.1, GATE_Y + 0.1)
        box(switch, METAL2, min(x, pad) - 0.1, GATE_Y - 0.1, max(x, pad) + 0.1, GATE_Y + 0.1)

    # gate on the rail side, away from the nodes
    box(switch, POLY, 0.34, SWITCH_GATE_Y, 0.47, NMOS_TOP - 2.0)
    poly_contact(switch, 0.405, SWITCH_GATE_Y, dx=0.04)
    return switch


def tail_unit(cell, x, width, role):
    # one 2 um finger with its gate contacted in the gap between the two tail rows
    device(cell, "nmos", x, GAP, w=f"{width}u", l="2u", ng=1)
    box(cell, POLY, x + 0.34, 0.10, x + 2.34, GAP - 0.17)
    left = x + (0.07 if role == "dummy" else 0.44)
    right = x + (2.61 if role == "diode" else 2.24)
    # the dummies' gate strips meet across the gap and join the two vss rails
    box(cell, METAL1, left, 0.0 if role == "dummy" else 0.12, right, 0.38)
    for index in range(4):
        square(cell, CONT, x + 0.6 + index * 0.36, 0.25, 0.16)

    # source up to the rail
    strip(cell, x + 0.15, 0.12 if role == "dummy" else GAP, RAIL_MID[0] - GAP_Y)

    if role == "tail":
        via1(cell, x + TAIL_DRAIN, GAP + 0.2)
    elif role == "diode":
        strip(cell, x + TAIL_DRAIN, 0.12, GAP)
    else:
        strip(cell, x + TAIL_DRAIN, GAP, RAIL_MID[0] - GAP_Y)

    # iosc pad, met by the same pad of the unit rotated below
    if role != "dummy":
        for offset in (0.84, 1.84):
            via1(cell, x + offset, 0.25, pad1=False, pad2=False)
            box(cell, METAL2, x + offset - 0.145, 0, x + offset + 0.145, 0.395)
            via2(cell, x + offset, 0)


def draw_tails():
    # a tail and one 7 um finger of xdiode, drawn for the upper row
    pair = ly.create_cell("ring_tail_pair")
    tail_unit(pair, 0, TAIL_W, "tail")
    tail_unit(pair, UNIT_PITCH, DIODE_W, "diode")

    # unit of the other size for each row end
    end_tail = ly.create_cell("ring_end_tail")
    tail_unit(end_tail, 0, TAIL_W, "dummy")
    end_diode = ly.create_cell("ring_end_diode")
    tail_unit(end_diode, 0, DIODE_W, "dummy")
    return pair, end_tail, end_diode


def draw_stage(half, pair):
    stage = ly.create_cell("ring_stage")
    place(stage, half, HALF_X, 0)
    place(stage, half, 2 * CENTRE - HALF_X, 0, pya.Trans.M90)

    # the lower pair is the upper one turned by 180 degrees, so the stage's two tails and
    # its two diode fingers sit on the diagonals of a common-centroid quad
    place(stage, pair, 0, GAP_Y)
    place(stage, pair, 2 * CENTRE, GAP_Y, pya.Trans.R180)

    # tail drains up to the straps; the upper tail's riser also reaches across the gap, as
    # the lower tail's must, which brings the two tail nodes' wiring within about 2%
    for mirrored in (False, True):
        def at(value):
            return 2 * CENTRE - value if mirrored else value
        box(stage, METAL2, at(TAIL_DRAIN - 0.1), GAP_Y - GAP - 0.345, at(TAIL_DRAIN + 0.1), JOG[1])
        box(stage, METAL2, at(HALF_X + STRAP_VIA - 0.1), JOG[0], at(TAIL_DRAIN + 0.1), JOG[1])
        box(stage, METAL2, at(HALF_X + STRAP_VIA - 0.1), JOG[0], at(HALF_X + STRAP_VIA + 0.1), TAIL_STRAP[1])
    return stage


half = draw_half()
switch = draw_switch()
pair, end_tail, end_diode = draw_tails()
stage = draw_stage(half, pair)

top = ly.create_cell("ring")
ORIGIN = 3.4
END_LEFT = 0.0
END_RIGHT = ORIGIN + 4 * STAGE_PITCH + 2.68 + 0.3

# folded stage order: stages 0 and 1 and stages 2 and 3 are neighbours, and the links
# from 1 to 2 and from 3 back to 0 each pass over one stage
ORDER = [0, 3, 1, 2]
stages = {k: ORIGIN + position * STAGE_PITCH for position, k in enumerate(ORDER)}

# the side of each stage that drives p, chosen so that both wires of a link run the same
# distance from drain to driven gate, except in the twisted link
P_LEFT = {0: True, 1: False, 2: True, 3: False}

# stages, each with its switch or dummy switch at the same place
for x in stages.values():
    place(top, stage, x, 0)
    place(top, switch, x + SWITCH_X, 0)

# row ends: each outer unit gets a neighbour of the size it has inside the row
place(top, end_diode, ORIGIN - UNIT_PITCH, GAP_Y)
place(top, end_tail, ORIGIN - 0.4, GAP_Y, pya.Trans.R180)
place(top, end_tail, ORIGIN + 4 * STAGE_PITCH, GAP_Y)
place(top, end_diode, ORIGIN + 4 * STAGE_PITCH + 2.68, GAP_Y, pya.Trans.R180)

# rails and taps
for low, high in (RAIL_LOW, RAIL_MID, RAIL_TOP):
    box(top, METAL1, END_LEFT, low, END_RIGHT, high)
tap_length = f"{END_RIGHT - END_LEFT - 0.6:.2f}u"
device(top, "ptap1", END_LEFT + 0.3, RAIL_LOW[0] + 0.2, w=tap_length, l="0.6u")
device(top, "ptap1", END_LEFT + 0.3, RAIL_MID[0] + 0.2, w=tap_length, l="0.6u")
device(top, "ntap1", END_LEFT + 0.3, RAIL_TOP[0] + 0.4, w=tap_length, l="1u")
box(top, NWELL, END_LEFT, PMOS_Y - 0.31, END_RIGHT, RAIL_TOP[1] + 0.2)

# iosc line along the gap between the tail rows
box(top, METAL3, END_LEFT, GAP_Y - 0.15, END_RIGHT, GAP_Y + 0.15)


def tap(side, k, offset):
    left = (side == "p") == P_LEFT[k]
    if left:
        return stages[k] + HALF_X + offset
    return stages[k] + 2 * CENTRE - HALF_X - offset


# taps of each node: its drains, the latch gates of the other half and the main gates it drives
nodes = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
taps = {}
for k in range(4):
    for side, other in (("p", "n"), ("n", "p")):
        driven = (other, k + 1) if k < 3 else (side, 0)
        taps[f"{side}{k}"] = {
            "drain": tap(side, k, DRAIN_TAP),
            "gates": [tap(other, k, LATCH_PAD), tap(*driven, MAIN_STUB)],
        }

# rows in steps of three along the phase order p0 n1 p2 n3 n0 p1 n2 p3, so that neighbouring
# rows are three phases apart and the two nodes of a stage four rows apart
ROW = {"n0": 0, "p3": 1, "p2": 2, "p1": 3, "p0": 4, "n3": 5, "n2": 6, "n1": 7}

# every track has the length of the longest node's span plus via margins, and sits on its
# own span, moved off centre where the extraction showed that this brings the eight totals
# together (um)
SHIFT = {"p1": 0.4, "n1": -4.0, "n2": -2.0, "p3": 0.75, "n3": -0.75}
length = grid(max(max(t["gates"] + [t["drain"]]) - min(t["gates"] + [t["drain"]]) for t in taps.values()) + 0.4)
track = {}
for node in nodes:
    xs = taps[node]["gates"] + [taps[node]["drain"]]
    centre = (min(xs) + max(xs)) / 2 + SHIFT.get(node, 0.0)
    left = min(max(centre - length / 2, END_LEFT + 0.3), END_RIGHT - 0.3 - length)
    left = grid(min(max(left, max(xs) + 0.2 - length), min(xs) - 0.2))
    y = ROWS[ROW[node]]
    metal = ROW_METAL[ROW[node]]
    track[node] = (left, y, metal)
    box(top, metal, left, y - TRACK_WIDTH / 2, left + length, y + TRACK_WIDTH / 2)

    # drain column straight up to the track, on a metal2 pad long enough for its minimum area
    x = taps[node]["drain"]
    toward_latch = 1 if x - stages[int(node[1])] < CENTRE else -1
    reach = 0.145 if y == GATE_Y else LATCH_X + 0.23 - DRAIN_TAP
    box(top, METAL1, x - toward_latch * (DRAIN_TAP - DRAIN + 0.08), y - 0.13, x + toward_latch * reach, y + 0.13)
    via1(top, x, y, pad1=False, pad2=False)
    box(top, METAL2, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    riser(top, x, y, metal)

    # gate stubs from the contacts between the rows, towards the track's side
    sign = 1 if y > GATE_Y else -1
    for x in taps[node]["gates"]:
        box(top, METAL2, x - 0.1, GATE_Y - sign * 0.15, x + 0.1, GATE_Y + sign * STUB)
        riser(top, x, y, metal)

# switch gates: inj on stage 0, vss on the dummies. inj runs over the middle rail, clear
# of the lowest node track.
INJ_Y = sum(RAIL_MID) / 2
inj_x = stages[0] + CENTRE
via1(top, inj_x, SWITCH_GATE_Y, pad1=False)
via2(top, inj_x, INJ_Y)
box(top, METAL2, inj_x - 0.145, INJ_Y - 0.145, inj_x + 0.145, SWITCH_GATE_Y + 0.145)
box(top, METAL3, END_LEFT, INJ_Y - 0.15, inj_x + 0.15, INJ_Y + 0.15)
for k in (1, 2, 3):
    x = stages[k] + CENTRE
    box(top, METAL1, x - 0.08, RAIL_MID[1] - 0.1, x + 0.08, SWITCH_GATE_Y)

# ports
label(top, METAL1, "vss", END_LEFT + 0.5, sum(RAIL_LOW) / 2)
label(top, METAL1, "vreg", END_LEFT + 0.5, sum(RAIL_TOP) / 2)
label(top, METAL3, "iosc", END_LEFT + 0.5, GAP_Y)
label(top, METAL3, "inj", END_LEFT + 0.5, INJ_Y)
for node, (left, y, metal) in track.items():
    label(top, metal, node, left + 0.3, y)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/ring.gds")

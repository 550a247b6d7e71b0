import os

import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")

ACTIV = ly.layer(1, 0)
POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
METAL1 = ly.layer(8, 0)
VIA1 = ly.layer(19, 0)
METAL2 = ly.layer(10, 0)
VIA2 = ly.layer(29, 0)
METAL3 = ly.layer(30, 0)
NWELL = ly.layer(31, 0)
LABEL = {METAL1: ly.layer(8, 25), METAL2: ly.layer(10, 25), METAL3: ly.layer(30, 25)}


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(cell, pcell, x, y, **params):
    variant = ly.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(nm(x), nm(y))))


def place(parent, child, x, y, mirror=False):
    rotation = pya.Trans.M90 if mirror else pya.Trans.R0
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, nm(x), nm(y))))


def poly_contact(cell, x, y, dx=0.0, dy=0.0):
    # the pad grows by dx or dy on one side to reach the Metal1 minimum area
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


def label(cell, layer, text, x, y):
    cell.shapes(LABEL[layer]).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


# rows, bottom to top (um)
RAIL_LOW = (0.0, 1.0)
IOSC = (1.30, 1.56)
TAIL_Y = 1.80
TAIL_W = 8.6
DIODE_W = 7.0
RAIL_MID = (10.9, 11.9)
TAIL_STRAP = (12.2, 12.5)
SWITCH_GATE_Y = 12.25
NMOS_TOP = 14.7
NMOS_GATE_Y = 15.04
TRACK_Y0 = 15.5
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.22
TRACKS = 17
CHANNEL_TOP = TRACK_Y0 + (TRACKS - 1) * TRACK_PITCH + TRACK_WIDTH
PMOS_GATE_Y = CHANNEL_TOP + 0.42
PMOS_Y = PMOS_GATE_Y + 0.345
RAIL_TOP = (PMOS_Y + 3.0 + 0.35, PMOS_Y + 3.0 + 2.15)
STUB_LOW = NMOS_GATE_Y - 0.145
STUB_HIGH = PMOS_GATE_Y + 0.145

# half-stage, x across the p side (the n side is its mirror image)
MAIN_X = 0.0
LATCH_X = 1.06
MAIN_GATE = MAIN_X + 0.405
LATCH_GATE = LATCH_X + 0.47
OUT_STUB = 0.88
LATCH_SOURCE = LATCH_X + 0.79
MAIN_SOURCE = MAIN_X + 0.15

# stage, x from its left edge
STAGE_PITCH = 11.62
TAIL_LENGTH_X = 2.68
DIODE_X = 3.08
TAIL_N_X = 8.54
CENTRE = 5.61
HALF_X = 2.0
SWITCH_X = CENTRE - 0.405
SWITCH_STUBS = (SWITCH_X + 0.15, SWITCH_X + 0.66)
TAIL_DRAIN = 2.53


def draw_half():
    half = ly.create_cell("ring_half")

    # main and latch devices, drains facing the output stub between them
    device(half, "pmos", MAIN_X, PMOS_Y, w="3u", l="0.13u", ng=1)
    device(half, "pmos", LATCH_X, PMOS_Y, w="0.5u", l="0.26u", ng=1)
    device(half, "nmos", MAIN_X, NMOS_TOP - 2.0, w="2u", l="0.13u", ng=1)
    device(half, "nmos", LATCH_X, NMOS_TOP - 0.3, w="0.3u", l="0.26u", ng=1)

    # drain straps
    box(half, METAL1, MAIN_X + 0.58, PMOS_Y + 0.12, LATCH_X + 0.23, PMOS_Y + 0.38)
    box(half, METAL1, MAIN_X + 0.58, NMOS_TOP - 0.28, LATCH_X + 0.23, NMOS_TOP - 0.02)

    # sources up to vreg
    box(half, METAL1, MAIN_SOURCE - 0.08, PMOS_Y + 3.0, MAIN_SOURCE + 0.08, RAIL_TOP[0])
    box(half, METAL1, LATCH_SOURCE - 0.08, PMOS_Y + 0.5, LATCH_SOURCE + 0.08, RAIL_TOP[0])

    # sources down to the tail strap
    box(half, METAL1, MAIN_SOURCE - 0.08, TAIL_STRAP[0], MAIN_SOURCE + 0.08, NMOS_TOP - 2.0)
    box(half, METAL1, LATCH_SOURCE - 0.08, TAIL_STRAP[0], LATCH_SOURCE + 0.08, NMOS_TOP - 0.3)
    box(half, METAL1, MAIN_SOURCE - 0.08, TAIL_STRAP[0], LATCH_SOURCE + 0.08, TAIL_STRAP[1])

    # gates, contacted on the channel side
    for x, length in ((MAIN_GATE, 0.13), (LATCH_GATE, 0.26)):
        box(half, POLY, x - length / 2, PMOS_GATE_Y, x + length / 2, PMOS_Y)
        poly_contact(half, x, PMOS_GATE_Y, dy=-0.04)
        via1(half, x, PMOS_GATE_Y)
        box(half, POLY, x - length / 2, NMOS_TOP, x + length / 2, NMOS_GATE_Y)
        poly_contact(half, x, NMOS_GATE_Y, dy=0.04)
        via1(half, x, NMOS_GATE_Y)

    # stubs across the whole channel, so that every track sees the same crossings
    for x in (MAIN_GATE, LATCH_GATE):
        box(half, METAL2, x - 0.1, STUB_LOW, x + 0.1, STUB_HIGH)
    via1(half, OUT_STUB, PMOS_Y + 0.25, pad1=False, pad2=False)
    via1(half, OUT_STUB, NMOS_TOP - 0.15, pad1=False, pad2=False)
    via1(half, TAIL_DRAIN - HALF_X, sum(TAIL_STRAP) / 2)
    box(half, METAL2, OUT_STUB - 0.1, NMOS_TOP - 0.3, OUT_STUB + 0.1, PMOS_Y + 0.4)
    return half


def draw_switch():
    switch = ly.create_cell("ring_switch")
    device(switch, "nmos", 0, NMOS_TOP - 2.0, w="2u", l="0.13u", ng=1)

    # one stub to each node, as long as the channel
    for x in (0.15, 0.66):
        via1(switch, x, NMOS_TOP - 0.15, pad2=False)
        box(switch, METAL2, x - 0.1, NMOS_TOP - 0.3, x + 0.1, CHANNEL_TOP + 0.1)

    # gate on the rail side, away from the nodes
    box(switch, POLY, 0.34, SWITCH_GATE_Y, 0.47, NMOS_TOP - 2.0)
    poly_contact(switch, 0.405, SWITCH_GATE_Y, dx=0.04)
    return switch


def tail_gate(cell, x, fingers, tied_to_iosc=True):
    # contacts along the whole gate, so that the iosc line reaches it from below
    left = x + 0.34
    right = x + 0.34 + fingers * 2.0 + (fingers - 1) * 0.38
    box(cell, POLY, left, IOSC[0] - 0.02, right, TAIL_Y - 0.17)
    box(cell, METAL1, left + 0.1, IOSC[0], right - 0.1, IOSC[1])
    count = int((right - left - 0.36) / 0.36)
    for index in range(count):
        square(cell, CONT, left + 0.26 + index * 0.36, sum(IOSC) / 2, 0.16)
    if tied_to_iosc:
        for position in (left + 0.5, right - 0.5):
            square(cell, VIA1, position, sum(IOSC) / 2, 0.19)


def strip(cell, x, y1, y2):
    box(cell, METAL1, x - 0.08, y1, x + 0.08, y2)


def draw_tail(tied_to_iosc=True):
    # one finger of 8.6 um, source left, drain right
    tail = ly.create_cell("ring_tail" if tied_to_iosc else "ring_tail_dummy")
    device(tail, "nmos", 0, TAIL_Y, w="8.6u", l="2u", ng=1)
    tail_gate(tail, 0, 1, tied_to_iosc)
    strip(tail, 0.15, RAIL_LOW[1], RAIL_MID[0])
    if tied_to_iosc:
        via1(tail, 2.53, TAIL_Y + TAIL_W - 0.2)
        box(tail, METAL2, 2.43, TAIL_Y + TAIL_W - 0.3, 2.63, TAIL_STRAP[1])
    else:
        strip(tail, 2.53, TAIL_Y + TAIL_W, RAIL_MID[0])
        box(tail, METAL1, 0.07, IOSC[0], 0.5, IOSC[1])
    return tail


def draw_diode():
    # one unit of xdiode, two 7 um fingers with the drain in the middle
    diode = ly.create_cell("ring_diode")
    device(diode, "nmos", 0, TAIL_Y, w="14u", l="2u", ng=2)
    tail_gate(diode, 0, 2)
    strip(diode, 2.53, IOSC[1], TAIL_Y)
    for x in (0.15, 4.91):
        strip(diode, x, RAIL_LOW[1], RAIL_MID[0])
    return diode


def draw_stage(half, tail, diode):
    stage = ly.create_cell("ring_stage")
    place(stage, half, HALF_X, 0)
    place(stage, half, 2 * CENTRE - HALF_X, 0, mirror=True)

    # tails either side of the diode unit, so that the tail and diode centroids coincide
    place(stage, tail, 0, 0)
    place(stage, diode, DIODE_X, 0)
    place(stage, tail, TAIL_N_X + TAIL_LENGTH_X, 0, mirror=True)
    return stage


half = draw_half()
switch = draw_switch()
tail = draw_tail()
dummy_tail = draw_tail(tied_to_iosc=False)
diode = draw_diode()
stage = draw_stage(half, tail, diode)

top = ly.create_cell("ring")
ORIGIN = 3.5
END_LEFT = 0.0
END_RIGHT = ORIGIN + 4 * STAGE_PITCH - 0.4 + 3.5
stages = [ORIGIN + k * STAGE_PITCH for k in range(4)]

# stages and switches
for k, x in enumerate(stages):
    place(top, stage, x, 0)
    place(top, switch, x + SWITCH_X, 0)

# dummy tails at the row ends, so that every tail has a tail beside it
place(top, dummy_tail, ORIGIN - 0.4, 0, mirror=True)
place(top, dummy_tail, stages[-1] + STAGE_PITCH, 0)

# rails and taps
for low, high in (RAIL_LOW, RAIL_MID, RAIL_TOP):
    box(top, METAL1, END_LEFT, low, END_RIGHT, high)
device(top, "ptap1", END_LEFT + 0.3, RAIL_LOW[0] + 0.2, w=f"{END_RIGHT - END_LEFT - 0.6:.2f}u", l="0.6u")
device(top, "ptap1", END_LEFT + 0.3, RAIL_MID[0] + 0.2, w=f"{END_RIGHT - END_LEFT - 0.6:.2f}u", l="0.6u")
device(top, "ntap1", END_LEFT + 0.3, RAIL_TOP[0] + 0.4, w=f"{END_RIGHT - END_LEFT - 0.6:.2f}u", l="1u")
box(top, NWELL, END_LEFT, PMOS_Y - 0.35, END_RIGHT, RAIL_TOP[1] + 0.2)

# iosc line under the tail gates
box(top, METAL2, END_LEFT, IOSC[0], END_RIGHT, IOSC[1])

# node channel
nodes = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
track = {}
for index in range(TRACKS):
    y = TRACK_Y0 + index * TRACK_PITCH
    if index % 2:
        node = nodes[index // 2]
        track[node] = y + TRACK_WIDTH / 2
        box(top, METAL3, END_LEFT + 1.0, y, END_RIGHT - 1.0, y + TRACK_WIDTH)
    else:
        box(top, METAL3, END_LEFT + 0.3, y, END_RIGHT - 0.3, y + TRACK_WIDTH)

# shield combs at both ends, tied down to the middle rail
for x in (END_LEFT + 0.3, END_RIGHT - 0.7):
    box(top, METAL3, x, TRACK_Y0, x + 0.4, CHANNEL_TOP)
    box(top, METAL3, x, TRACK_Y0 - 2.0, x + 0.4, TRACK_Y0)
    box(top, METAL2, x, RAIL_MID[0], x + 0.4, TRACK_Y0 - 1.6)
    via2(top, x + 0.2, TRACK_Y0 - 1.8)
    via1(top, x + 0.2, RAIL_MID[1] - 0.3)

# stubs to tracks
for k, x in enumerate(stages):
    p, n = f"p{k}", f"n{k}"
    p_input = "p3" if k == 0 else f"n{k - 1}"
    n_input = "n3" if k == 0 else f"p{k - 1}"
    for side, node, other, source in ((1, p, n, p_input), (-1, n, p, n_input)):
        origin = x + (HALF_X if side > 0 else 2 * CENTRE - HALF_X)
        via2(top, origin + side * MAIN_GATE, track[source])
        via2(top, origin + side * LATCH_GATE, track[other])
        via2(top, origin + side * OUT_STUB, track[node])
    via2(top, x + SWITCH_STUBS[0], track[p])
    via2(top, x + SWITCH_STUBS[1], track[n])

# switch gates: inj on stage 0, vss on the dummies
inj_x = stages[0] + SWITCH_X + 0.405
via1(top, inj_x, SWITCH_GATE_Y, pad1=False)
via2(top, inj_x, SWITCH_GATE_Y)
box(top, METAL2, inj_x - 0.145, SWITCH_GATE_Y - 0.3, inj_x + 0.145, SWITCH_GATE_Y + 0.3)
box(top, METAL3, END_LEFT, SWITCH_GATE_Y - 0.15, inj_x + 0.15, SWITCH_GATE_Y + 0.15)
for x in stages[1:]:
    box(top, METAL1, x + SWITCH_X + 0.325, RAIL_MID[1] - 0.1, x + SWITCH_X + 0.485, SWITCH_GATE_Y)

# ports
label(top, METAL1, "vss", END_LEFT + 0.5, sum(RAIL_LOW) / 2)
label(top, METAL1, "vreg", END_LEFT + 0.5, sum(RAIL_TOP) / 2)
label(top, METAL2, "iosc", END_LEFT + 0.5, sum(IOSC) / 2)
label(top, METAL3, "inj", END_LEFT + 0.5, SWITCH_GATE_Y)
for node, y in track.items():
    label(top, METAL3, node, END_LEFT + 1.5, y)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/ring.gds")

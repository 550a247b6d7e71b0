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
NMOS_GATE_Y = 24.54
TRACK_Y0 = 25.0
TRACK_PITCH = 0.56  # a wider pitch takes little more off the tracks than the longer stubs add between nodes
TRACK_WIDTH = 0.22
TRACKS = 17  # eight node tracks, each between two vss shields
CHANNEL_TOP = TRACK_Y0 + (TRACKS - 1) * TRACK_PITCH + TRACK_WIDTH
PMOS_GATE_Y = CHANNEL_TOP + 0.42
PMOS_Y = PMOS_GATE_Y + 0.345
RAIL_TOP = (PMOS_Y + 3.35, PMOS_Y + 5.15)  # ntap1 draws nBuLay, kept 0.5 um off the pmos diffusion
STUB_LOW = NMOS_GATE_Y - 0.145
STUB_HIGH = PMOS_GATE_Y + 0.145

# half-stage, x across the p side; the n side is its mirror image
LATCH_X = 1.06  # latch drain faces the main drain across the output stub
MAIN_GATE = 0.405
LATCH_GATE = LATCH_X + 0.47
LATCH_STUB = LATCH_GATE + 0.39  # contacted beside the gate, away from the output stub
OUT_STUB = 0.88
MAIN_SOURCE = 0.15
LATCH_SOURCE = LATCH_X + 0.79
STRAP_VIA = 0.53

# stage, x from its left edge
STAGE_PITCH = 6.16  # two tail units wide, more than a stage's inverters need
UNIT_PITCH = 3.08
CENTRE = 2.88
HALF_X = 0.2  # as close to the switch as the stubs allow
SWITCH_X = CENTRE - 0.405
TAIL_DRAIN = 2.53


def draw_half():
    half = ly.create_cell("ring_half")

    # main and latch devices, drains facing the output stub between them
    device(half, "pmos", 0, PMOS_Y, w="3u", l="0.13u", ng=1)
    device(half, "pmos", LATCH_X, PMOS_Y, w="0.5u", l="0.26u", ng=1)
    device(half, "nmos", 0, NMOS_TOP - 2.0, w="2u", l="0.13u", ng=1)
    device(half, "nmos", LATCH_X, NMOS_TOP - 0.3, w="0.3u", l="0.26u", ng=1)

    # drain straps
    box(half, METAL1, 0.58, PMOS_Y + 0.12, LATCH_X + 0.23, PMOS_Y + 0.38)
    box(half, METAL1, 0.58, NMOS_TOP - 0.28, LATCH_X + 0.23, NMOS_TOP - 0.02)

    # sources up to vreg
    strip(half, MAIN_SOURCE, PMOS_Y + 3.0, RAIL_TOP[0])
    strip(half, LATCH_SOURCE, PMOS_Y + 0.5, RAIL_TOP[0])

    # sources down to the tail strap
    strip(half, MAIN_SOURCE, TAIL_STRAP[0], NMOS_TOP - 2.0)
    strip(half, LATCH_SOURCE, TAIL_STRAP[0], NMOS_TOP - 0.3)
    box(half, METAL1, MAIN_SOURCE - 0.08, TAIL_STRAP[0], LATCH_SOURCE + 0.08, TAIL_STRAP[1])
    via1(half, STRAP_VIA, sum(TAIL_STRAP) / 2)

    # gates, contacted on the channel side
    for x, length, contact in ((MAIN_GATE, 0.13, MAIN_GATE), (LATCH_GATE, 0.26, LATCH_STUB)):
        for gate_y, device_y, grow in ((PMOS_GATE_Y, PMOS_Y, -0.04), (NMOS_GATE_Y, NMOS_TOP, 0.04)):
            box(half, POLY, x - length / 2, gate_y, x + length / 2, device_y)
            box(half, POLY, x - length / 2, gate_y - 0.15, contact, gate_y + 0.15)
            poly_contact(half, contact, gate_y, dy=grow)
            via1(half, contact, gate_y)

    # stubs cross the whole channel, so that every node track sees the same crossings
    for x in (MAIN_GATE, LATCH_STUB):
        box(half, METAL2, x - 0.1, STUB_LOW, x + 0.1, STUB_HIGH)
    via1(half, OUT_STUB, PMOS_Y + 0.25, pad1=False, pad2=False)
    via1(half, OUT_STUB, NMOS_TOP - 0.15, pad1=False, pad2=False)
    box(half, METAL2, OUT_STUB - 0.1, NMOS_TOP - 0.3, OUT_STUB + 0.1, PMOS_Y + 0.4)
    return half


def draw_switch():
    switch = ly.create_cell("ring_switch")
    device(switch, "nmos", 0, NMOS_TOP - 2.0, w="2u", l="0.13u", ng=1)

    # each side turns outwards onto the latch gate stub of the same node, which saves the
    # switch two stubs of its own and keeps p and n stubs apart
    latch_stub = HALF_X + LATCH_STUB - SWITCH_X
    for x, stub in ((0.15, latch_stub), (0.66, 0.81 - latch_stub)):
        via1(switch, x, NMOS_TOP - 0.15)
        box(switch, METAL2, min(x, stub) - 0.1, NMOS_TOP - 0.25, max(x, stub) + 0.1, NMOS_TOP - 0.05)
        box(switch, METAL2, stub - 0.1, NMOS_TOP - 0.25, stub + 0.1, STUB_LOW + 0.05)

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
stages = [ORIGIN + k * STAGE_PITCH for k in range(4)]
END_LEFT = 0.0
END_RIGHT = stages[-1] + STAGE_PITCH + 2.68 + 0.3
TRACK_LEFT = stages[0] + HALF_X + MAIN_GATE - 0.4
TRACK_RIGHT = stages[-1] + 2 * CENTRE - HALF_X - MAIN_GATE + 0.4

# stages, each with its switch or dummy switch at the same place
for x in stages:
    place(top, stage, x, 0)
    place(top, switch, x + SWITCH_X, 0)

# row ends: each outer unit gets a neighbour of the size it has inside the row
place(top, end_diode, ORIGIN - UNIT_PITCH, GAP_Y)
place(top, end_tail, ORIGIN - 0.4, GAP_Y, pya.Trans.R180)
place(top, end_tail, stages[-1] + STAGE_PITCH, GAP_Y)
place(top, end_diode, stages[-1] + STAGE_PITCH + 2.68, GAP_Y, pya.Trans.R180)

# rails and taps
for low, high in (RAIL_LOW, RAIL_MID, RAIL_TOP):
    box(top, METAL1, END_LEFT, low, END_RIGHT, high)
tap_length = f"{END_RIGHT - END_LEFT - 0.6:.2f}u"
device(top, "ptap1", END_LEFT + 0.3, RAIL_LOW[0] + 0.2, w=tap_length, l="0.6u")
device(top, "ptap1", END_LEFT + 0.3, RAIL_MID[0] + 0.2, w=tap_length, l="0.6u")
device(top, "ntap1", END_LEFT + 0.3, RAIL_TOP[0] + 0.4, w=tap_length, l="1u")
box(top, NWELL, END_LEFT, PMOS_Y - 0.35, END_RIGHT, RAIL_TOP[1] + 0.2)

# iosc line along the gap between the tail rows
box(top, METAL3, END_LEFT, GAP_Y - 0.15, END_RIGHT, GAP_Y + 0.15)

# node channel: every node track runs the full width between two vss shields
nodes = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
track = {}
for index in range(TRACKS):
    y = TRACK_Y0 + index * TRACK_PITCH
    if index % 2:
        track[nodes[index // 2]] = y + TRACK_WIDTH / 2
        box(top, METAL3, TRACK_LEFT, y, TRACK_RIGHT, y + TRACK_WIDTH)
    else:
        box(top, METAL3, TRACK_LEFT - 0.7, y, TRACK_RIGHT + 0.7, y + TRACK_WIDTH)

# shield combs at both ends, tied down to the middle rail
for x in (TRACK_LEFT - 0.7, TRACK_RIGHT + 0.3):
    box(top, METAL3, x, TRACK_Y0 - 2.0, x + 0.4, CHANNEL_TOP)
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
        via2(top, origin + side * LATCH_STUB, track[other])
        via2(top, origin + side * OUT_STUB, track[node])

# vss stubs between stages and at both ends, so that the outer stubs of the end stages
# see the same neighbour as the others
for x in stages + [stages[-1] + STAGE_PITCH]:
    box(top, METAL2, x - 0.3, STUB_LOW, x - 0.1, STUB_HIGH)
    for index in range(0, TRACKS, 2):
        via2(top, x - 0.2, TRACK_Y0 + index * TRACK_PITCH + TRACK_WIDTH / 2)

# switch gates: inj on stage 0, vss on the dummies
inj_x = stages[0] + CENTRE
via1(top, inj_x, SWITCH_GATE_Y, pad1=False)
via2(top, inj_x, SWITCH_GATE_Y)
box(top, METAL2, inj_x - 0.145, SWITCH_GATE_Y - 0.3, inj_x + 0.145, SWITCH_GATE_Y + 0.3)
box(top, METAL3, END_LEFT, SWITCH_GATE_Y - 0.15, inj_x + 0.15, SWITCH_GATE_Y + 0.15)
for x in stages[1:]:
    box(top, METAL1, x + CENTRE - 0.08, RAIL_MID[1] - 0.1, x + CENTRE + 0.08, SWITCH_GATE_Y)

# ports
label(top, METAL1, "vss", END_LEFT + 0.5, sum(RAIL_LOW) / 2)
label(top, METAL1, "vreg", END_LEFT + 0.5, sum(RAIL_TOP) / 2)
label(top, METAL3, "iosc", END_LEFT + 0.5, GAP_Y)
label(top, METAL3, "inj", END_LEFT + 0.5, SWITCH_GATE_Y)
for node, y in track.items():
    label(top, METAL3, node, TRACK_LEFT + 0.3, y)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/ring.gds")

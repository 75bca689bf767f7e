#!/usr/bin/env python3
import argparse
from pathlib import Path

from devices import (
    DIFF, LI, LICON, MCON, MET1, MET1_RES, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY, PSDM, TAP,
    VIA1, Canvas, spread,
)


# FLOORPLAN
# Columns from left to right: a dummy, one half of every unit in the order of UNITS, the other
# halves in the reverse order, and a dummy. Columns right of the centre are drawn mirrored, so
# the two halves of every finger sit symmetrically about the array's centre.
UNITS = ["M", "X0", "X1", "T", "S0", "S1", "S2", "S3", "S4", "S5", "S6", "S7"]
FLOORPLAN = ["D"] + UNITS + UNITS[::-1] + ["D"]
PITCH = 20.0
CENTRE = len(FLOORPLAN) * PITCH / 2
DRAIN_NET = {"M": "vgm", "T": "tout", "X0": "xfer", "X1": "xfer", **{f"S{k}": f"out{k}" for k in range(8)}}

# Finger halves of one column, in the unmirrored frame: bottom device size, cascode size, and
# the source resistor as strips of STRIP_W at STRIP_PITCH (the base is one wide strip).
FINGERS = ["base", "3", "2", "1", "0"]
CURRENT = {"base": 16.0, "3": 4.0, "2": 2.0, "1": 1.0, "0": 0.5}
BOTTOM = {"base": (12.4, 6.5), "3": (3.44, 6.5), "2": (1.87, 6.5), "1": (1.0, 6.5), "0": (0.945, 13.0)}
CASCODE = {"base": (6.4, 1.0), "3": (1.6, 1.0), "2": (0.8, 1.0), "1": (0.42, 1.0), "0": (0.42, 2.0)}
STRIP_W, STRIP_L, STRIP_PITCH = 0.5, 73.7, 0.98
BASE_STRIP_W = 1.95
STRIP_X = {"base": 0.8, "3": 3.55, "2": 4.85, "1": 7.13, "0": 11.37}
STRIPS = {"3": 1, "2": 2, "1": 4, "0": 8}
TAP_X = 0.25                 # substrate tie column
DEVICE_X = 1.3               # left edge of every bottom device's diffusion
GATE_LANE = 15.5
LANE = {"base": 16.1, "3": 16.7, "2": 17.3, "1": 17.9, "0": 18.48}

# HEIGHTS
RAIL_TOP = 1.4
STRAP_LOW = -6.0
RES_BODY = 4.58
RES_TOP = RES_BODY + STRIP_L
B_VSS = 81.2                 # vss rail over the resistor heads
B_SOURCE = {"3": 82.0, "2": 82.7, "1": 83.4}
DEVICE_GAP = 2.2
DEVICE_Y0 = 85.0
T_VSS_LOW, T_VGF, T_VSS_HIGH, T_VGM = 115.4, 116.2, 117.0, 117.8
X_TRACK0, X_PITCH = 118.8, 0.7
CASCODE_TAP = 160.9
CASCODE_Y = 161.8
DRAIN_BUS, VCAS_Y, VSS_Y = 169.4, 170.2, 170.9
SWITCH_Y = 172.0
PIN_Y = 185.0
TOP_ROUTE = 190.0

# CASCODE GROUPS AND SWITCH CELLS
SLICE = 5.0                  # one trim bit of a switch cell
SLICE_X0 = 2.4               # first slice from the group's left edge
GROUP_W = SLICE_X0 + 4 * SLICE
OUT_X = GROUP_W + 0.8        # output riser from the group's left edge
VCAS_X = GROUP_W             # vcas riser to the switch cell
# Beside each sink output a strip CLAMP_W wide is kept clear for the output's clamp. Only the
# vcas, vss and vdd tracks of the cascode and switch rows cross it, in met2.
CLAMP_W = 16.0
CLAMP_X = OUT_X + 3.0        # clamp's left edge from the group's left edge
CLAMP_Y = SWITCH_Y - 0.3     # puts the clamp's vss rail on the switch cells' vss track
VGM_DROP_X = CLAMP_X - 0.4   # vgm drop from TOP_ROUTE to the clamp

CF_X = len(FLOORPLAN) * PITCH + 3.0
CF_L, CF_W, CF_SD = 14.0, 17.5, 0.5
CF_RAILS = (10.5, 50.9, 91.3)          # vss rail and tap below, between and above the row pairs
CF_ROWS = ((12.1, "top"), (31.8, "bottom"), (52.5, "top"), (72.2, "bottom"))
CF_LINES = (30.7, 71.1)              # vgf lines between the rows of a pair

RF_X = CF_X + 4 * CF_L + 5 * CF_SD + 3.6
RF_SEGMENTS, RF_LENGTH, RF_PITCH = 50, 69.185, 0.83   # Magic counts a bend as one pitch, so l is 3499.92


def extent(finger):
    return 2 * 0.29 + BOTTOM[finger][1]


def strips_width(finger):
    if finger == "base":
        return BASE_STRIP_W
    return (STRIPS[finger] - 1) * STRIP_PITCH + STRIP_W


def device_y(finger):
    y = DEVICE_Y0
    for name in FINGERS:
        if name == finger:
            return y
        y += BOTTOM[name][0] + DEVICE_GAP
    raise KeyError(finger)


def local_centres(finger):
    """Local x of a finger half's bottom device and source resistor, unmirrored column."""
    return DEVICE_X + extent(finger) / 2, STRIP_X[finger] + strips_width(finger) / 2


def finger_halves(floorplan=FLOORPLAN):
    """Every finger half of every unit: (unit, finger, device x, resistor x) in the array."""
    halves = []
    middle = len(floorplan) / 2
    for index, unit in enumerate(floorplan):
        if unit == "D":
            continue
        for finger in FINGERS:
            device, resistor = local_centres(finger)
            if index >= middle:
                device, resistor = PITCH - device, PITCH - resistor
            halves.append((unit, finger, index * PITCH + device, index * PITCH + resistor))
    return halves


class Column:
    """One column of the finger row, mirrored right of the array's centre."""

    def __init__(self, index):
        self.index = index
        self.left = index * PITCH
        self.flipped = index >= len(FLOORPLAN) / 2
        self.unit = FLOORPLAN[index]

    def x(self, local):
        return self.left + (PITCH - local if self.flipped else local)

    def start(self, local, width):
        """Drawn left edge of an object that spans [local, local + width] unmirrored."""
        return self.x(local + width) if self.flipped else self.x(local)


def column_mos(canvas, column, finger):
    w, l = BOTTOM[finger]
    y = device_y(finger)
    device = canvas.mos(column.start(DEVICE_X, extent(finger)), y, w, l, gate="top")
    if column.flipped:
        device["source"], device["drain"] = device["drain"], device["source"]
    return device, y


def jog(canvas, y, x0, x1):
    canvas.track(y, min(x0, x1), max(x0, x1), width=0.32)


def draw_resistors(canvas, column):
    """Source resistors of one column. Returns the x of each finger's source head."""
    c = canvas
    heads = {}

    # BASE AND BIT 3 STRIPS
    for finger in ("base",) if column.unit == "D" else ("base", "3"):
        width = BASE_STRIP_W if finger == "base" else STRIP_W
        left = column.start(STRIP_X[finger], width)
        c.poly_resistor(left, RES_BODY, width, STRIP_L, terminals=("top", "bottom"))
        c.box(MET1, left + 0.1, RAIL_TOP - 0.2, left + width - 0.1, RES_BODY - 1.0)
        heads[finger] = left + width / 2

    # SERPENTINES
    # Both heads sit at the top. The head nearer the lanes is the source, the other goes to
    # the vss rail over the heads.
    if column.unit == "D":
        return heads
    for finger in ("2", "1", "0"):
        left = column.start(STRIP_X[finger], strips_width(finger))
        ends = c.serpentine(left, RES_BODY, STRIP_W, STRIP_L, STRIPS[finger], STRIP_PITCH, heads="top")
        source, ground = (ends["first"], ends["last"]) if column.flipped else (ends["last"], ends["first"])
        heads[finger] = source
        c.drop(ground, RES_TOP + 1.0, B_VSS)
    return heads


def draw_column(canvas, column, gate_track):
    """Bottom devices, resistors, tie and lanes of one column. Returns each lane's x."""
    c = canvas
    heads = draw_resistors(canvas, column)

    # SUBSTRATE TIE
    tap_x = column.x(TAP_X)
    top = device_y("0") + BOTTOM["0"][0]
    c.box(TAP, tap_x - 0.25, DEVICE_Y0 - 0.3, tap_x + 0.25, top)
    c.box(PSDM, tap_x - 0.375, DEVICE_Y0 - 0.425, tap_x + 0.375, top + 0.125)
    c.contact_column(tap_x - 0.085, tap_x + 0.085, DEVICE_Y0 - 0.3, top, strap=False)
    c.box(LI, tap_x - 0.085, B_VSS - 0.1, tap_x + 0.085, DEVICE_Y0)
    c.mcon(tap_x, B_VSS)
    c.via1(tap_x, B_VSS)

    # DUMMY
    if column.unit == "D":
        device, y = column_mos(canvas, column, "base")
        w = BOTTOM["base"][0]
        c.vertical(device["source"], RES_TOP + 1.0, device["strap"][0] + 0.1)
        c.via1(device["source"], B_VSS)
        short = y - 0.75
        c.box(MET1, min(device["source"], device["drain"]) - 0.115, short - 0.15,
              max(device["source"], device["drain"]) + 0.115, short + 0.15)
        c.vertical(device["drain"], short - 0.15, y + w + 0.465)
        c.box(MET1, min(device["gate"], device["drain"]) - 0.115, y + w + 0.175,
              max(device["gate"], device["drain"]) + 0.115, y + w + 0.465)
        return None

    lanes = {finger: column.x(LANE[finger]) for finger in FINGERS}
    gate_lane = column.x(GATE_LANE)
    for finger in FINGERS:
        device, y = column_mos(canvas, column, finger)
        w = BOTTOM[finger][0]

        # SOURCE
        if finger == "base":
            c.vertical(device["source"], RES_TOP + 1.0, device["strap"][0] + 0.1)
        else:
            c.vertical(device["source"], y - 0.56, device["strap"][0] + 0.1)
            c.via1(device["source"], y - 0.4)
            jog(c, y - 0.4, device["source"], lanes[finger])
            c.via1(lanes[finger], y - 0.4)
            if finger == "0":
                c.vertical(lanes[finger], RES_TOP + 1.0, y - 0.4)
            else:
                c.vertical(lanes[finger], B_SOURCE[finger], y - 0.4)
                c.via1(lanes[finger], B_SOURCE[finger])
                c.drop(heads[finger], RES_TOP + 1.0, B_SOURCE[finger])
                jog(c, B_SOURCE[finger], heads[finger], lanes[finger])

        # DRAIN
        c.vertical(device["drain"], device["strap"][1] - 0.1, y + w + 1.06)
        c.via1(device["drain"], y + w + 0.9)
        jog(c, y + w + 0.9, device["drain"], lanes[finger])
        c.via1(lanes[finger], y + w + 0.9)

        # GATE
        c.via1(device["gate"], y + w + 0.32)
        jog(c, y + w + 0.32, device["gate"], gate_lane)
        c.via1(gate_lane, y + w + 0.32)

    base_gate = device_y("base") + BOTTOM["base"][0] + 0.32
    c.vertical(gate_lane, base_gate, gate_track)
    c.via1(gate_lane, gate_track)
    return lanes


def x_track(unit_index, finger):
    return X_TRACK0 + X_PITCH * (len(FINGERS) * unit_index + FINGERS.index(finger))


def draw_columns(canvas):
    c = canvas
    array_right = len(FLOORPLAN) * PITCH

    # SUBSTRATE RAIL
    c.box(MET1, -22.5, 0.0, RF_X - 2.0, RAIL_TOP)
    c.tap(-22.0, 0.45, RF_X - 2.5, 0.95)

    # RAIL STRAP
    # The units return their current along the rail, so it is widened and doubled in met2 to
    # keep the sources of the middle columns level with those at the ends.
    c.box(MET1, -22.5, STRAP_LOW, RF_X - 7.0, 0.0)
    c.box(MET2, -22.5, STRAP_LOW, RF_X - 7.0, RAIL_TOP - 0.2)
    for row in range(7):
        y = STRAP_LOW + 0.5 + row
        for column in range(int(RF_X - 7.5 + 22.0)):
            x = -22.0 + column
            c.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # SOURCE RESISTOR MARKERS
    c.resistor_marks(STRIP_X["base"], RES_BODY - 2.08, array_right - STRIP_X["base"], RES_TOP + 2.08)

    # COLUMNS
    lanes = {}
    for index in range(len(FLOORPLAN)):
        column = Column(index)
        gate_track = T_VGM if column.unit == "M" else T_VGF
        lanes[index] = draw_column(c, column, gate_track)
    c.track(B_VSS, -1.2, array_right - 0.25)
    for y in (B_VSS, T_VSS_LOW, T_VSS_HIGH):
        c.via1(-1.2, y)

    # GATE TRACKS
    # vgf runs between two vss tracks from the first column on it to C_f.
    gate_lanes = {index: Column(index).x(GATE_LANE) for index in lanes if lanes[index]}
    first_vgf = min(x for index, x in gate_lanes.items() if FLOORPLAN[index] != "M")
    master_lanes = [x for index, x in gate_lanes.items() if FLOORPLAN[index] == "M"]
    c.track(T_VSS_LOW, -1.2, CF_X - 1.2)
    c.track(T_VGF, first_vgf, CF_X - 0.35)
    c.track(T_VSS_HIGH, -1.2, CF_X - 1.2)
    c.track(T_VGM, min(master_lanes), array_right + 0.5)
    c.label("vgf", MET2_LABEL, first_vgf + 1.0, T_VGF)
    c.label("vgm", MET2_LABEL, min(master_lanes) + 1.0, T_VGM)

    # LANES TO THE CASCODE SOURCE TRACKS
    for index, column_lanes in lanes.items():
        if not column_lanes:
            continue
        unit_index = UNITS.index(FLOORPLAN[index])
        for finger, x in column_lanes.items():
            top = device_y(finger) + BOTTOM[finger][0] + 0.9
            c.vertical(x, top, x_track(unit_index, finger))
            c.via1(x, x_track(unit_index, finger))
    return lanes


def draw_cascode_group(canvas, unit, gx):
    """The five cascodes of one unit. Returns each one's device dict by finger."""
    c = canvas
    devices = {}
    for index, finger in enumerate(FINGERS):
        w, l = CASCODE[finger]
        if finger == "base":
            x = gx
        else:
            gate_x = gx + SLICE_X0 + SLICE * int(finger) + 4.2
            x = gate_x - 0.29 - l / 2
        devices[finger] = c.mos(x, CASCODE_Y, w, l, gate="top")

    # DRAINS
    for device in devices.values():
        c.vertical(device["drain"], device["strap"][1] - 0.1, DRAIN_BUS + 0.16)
        c.via1(device["drain"], DRAIN_BUS)
    c.track(DRAIN_BUS, devices["base"]["drain"], gx + OUT_X)

    # GATES
    # The master, test and transfer units hold n = 8. A sink's finger gates go up to its
    # switch cell.
    for finger, device in devices.items():
        edge = device["gate_edge"] - 0.1
        if finger in ("base", "3") and (finger == "base" or not unit.startswith("S")):
            c.drop(device["gate"], edge, VCAS_Y)
        elif not unit.startswith("S"):
            c.drop(device["gate"], edge, VSS_Y)
        else:
            c.vertical(device["gate"], edge, SWITCH_Y + 8.46)
    return devices


def draw_switch_cell(canvas, channel, gx):
    """Trim switches of one channel above its cascode group."""
    c = canvas
    l_vss, l_o, l_c = SWITCH_Y, SWITCH_Y + 0.7, SWITCH_Y + 1.4
    n_y = SWITCH_Y + 2.4
    m_t, m_o = SWITCH_Y + 3.9, SWITCH_Y + 4.6
    p_y = SWITCH_Y + 5.9
    u_o, u_c, u_vcas, u_vdd = SWITCH_Y + 7.6, SWITCH_Y + 8.3, SWITCH_Y + 9.0, SWITCH_Y + 9.7
    ntap = SWITCH_Y + 10.7
    left, right = gx + SLICE_X0 - 0.4, gx + SLICE_X0 + 4 * SLICE - 0.4

    # WELL, TIES
    c.box(NWELL, left - 0.6, SWITCH_Y + 4.2, right + 0.2, ntap + 0.7)
    c.tap(left - 0.2, ntap - 0.2, right, ntap + 0.2, kind="n", strap=False)
    c.tap(left - 0.2, SWITCH_Y - 0.9, right, SWITCH_Y - 0.5, kind="p", strap=False)

    for bit in range(4):
        sx = gx + SLICE_X0 + SLICE * bit
        t_riser, o_riser, c_riser = sx, sx + 1.9, sx + 4.2
        gate_track = m_t if bit == 3 else m_o

        # SWITCHES
        pull = c.mos(sx + 2.6, n_y, 0.42, 0.15, gate="top")
        passing = c.mos(sx + 2.5, p_y, 0.42, 0.35, gate="bottom", implant="p", lvt=True)
        c.drop(pull["gate"], pull["gate_edge"] - 0.1, gate_track)
        c.drop(passing["gate"], passing["gate_edge"] + 0.1, gate_track)
        c.drop(pull["source"], pull["strap"][0] + 0.1, l_vss)
        c.drop(pull["drain"], pull["strap"][0] + 0.1, l_c)
        c.drop(passing["source"], passing["strap"][1] - 0.1, u_vcas)
        c.drop(passing["drain"], passing["strap"][1] - 0.1, u_c)
        c.track(l_c, pull["drain"], c_riser)
        c.track(u_c, passing["drain"], c_riser)
        c.via1(c_riser, l_c)
        c.via1(c_riser, u_c)

        # INPUT
        c.vertical(t_riser, m_t, PIN_Y + 0.3)
        c.box(MET1, t_riser - 0.25, PIN_Y - 0.4, t_riser + 0.25, PIN_Y + 0.3)
        c.pin(f"tc{channel}_{bit}", 1, t_riser, PIN_Y)
        c.via1(t_riser, m_t)
        if bit == 3:
            c.track(m_t, t_riser, passing["gate"])
            continue

        # INVERTER
        # Bits 0 to 2 switch off on a low tc, so their switches take the inverse.
        inv_n = c.mos(sx + 0.6, n_y, 0.42, 0.15, gate="top")
        inv_p = c.mos(sx + 0.6, p_y, 0.84, 0.15, gate="bottom", implant="p")
        c.drop(inv_n["gate"], inv_n["gate_edge"] - 0.1, m_t)
        c.drop(inv_p["gate"], inv_p["gate_edge"] + 0.1, m_t)
        c.track(m_t, t_riser, inv_n["gate"])
        c.vertical(inv_n["source"], SWITCH_Y - 0.7, inv_n["strap"][0] + 0.1)
        c.via1(inv_n["source"], l_vss)
        c.mcon(inv_n["source"], SWITCH_Y - 0.7)
        c.drop(inv_n["drain"], inv_n["strap"][0] + 0.1, l_o)
        c.vertical(inv_p["source"], inv_p["strap"][1] - 0.1, ntap)
        c.via1(inv_p["source"], u_vdd)
        c.mcon(inv_p["source"], ntap)
        c.drop(inv_p["drain"], inv_p["strap"][1] - 0.1, u_o)
        c.vertical(o_riser, l_o, u_o)
        for y in (l_o, m_o, u_o):
            c.via1(o_riser, y)
        c.track(l_o, inv_n["drain"], o_riser)
        c.track(u_o, inv_p["drain"], o_riser)
        c.track(m_o, o_riser, passing["gate"])

    # VCAS FROM BELOW
    c.vertical(gx + VCAS_X, VCAS_Y, u_vcas)
    c.via1(gx + VCAS_X, VCAS_Y)
    c.via1(gx + VCAS_X, u_vcas)
    return u_vcas, u_vdd, l_vss


# OUTPUT CLAMP
# Offsets from the clamp's lower-left corner. The channel between the rows carries the out, vgm
# and pk tracks and a short det stub over the sensing device and the output device.
CLAMP_NMOS_Y = 1.3
CLAMP_PMOS_Y = 6.8
CLAMP_TRACKS = {"out": 3.3, "vgm": 4.1, "det": 4.9, "pk": 5.7}
CLAMP_VSS = (0.0, 0.6)         # met1 rail over the substrate tie
CLAMP_VDD = (7.8, 8.4)         # met1 rail over the well tie
CLAMP_WIDTH = 12.1
CLAMP_HEIGHT = 8.9
CLAMP_STACK_L = 1.8            # reference stack and sensing device


def draw_clamp(canvas, x, y):
    """One output clamp with its lower-left corner at (x, y).

    Returns where the array connects, as (metal level, x, y) for each net: out and vgm at the
    left ends of their met2 tracks, vdd and vss on the met1 rails along the top and bottom
    edges, which run the clamp's whole width.
    """
    c = canvas
    track = {net: y + offset for net, offset in CLAMP_TRACKS.items()}
    n_y, p_y = y + CLAMP_NMOS_Y, y + CLAMP_PMOS_Y
    ends = {"out": [x + 0.2], "vgm": [x + 0.2], "det": [], "pk": []}

    def up(net, terminal_x, start):
        c.drop(terminal_x, start, track[net])
        ends[net].append(terminal_x)

    def down(terminal_x, strap):
        c.vertical(terminal_x, y + CLAMP_VSS[1] - 0.1, strap[0] + 0.1)

    def rise(terminal_x, strap):
        c.vertical(terminal_x, strap[1] - 0.1, y + CLAMP_VDD[0] + 0.1)

    # RAILS AND TIES
    c.box(MET1, x, y + CLAMP_VSS[0], x + CLAMP_WIDTH, y + CLAMP_VSS[1])
    c.tap(x + 0.3, y + 0.05, x + CLAMP_WIDTH - 0.3, y + 0.55, kind="p")
    c.box(MET1, x, y + CLAMP_VDD[0], x + CLAMP_WIDTH, y + CLAMP_VDD[1])

    # NMOS ROW
    # Left to right: the reference stack (upper, lower), the sensing device, the diode that
    # shares its drain strip, and the output device. The lower stack device and the sensing
    # device are neighbours of equal size and orientation, since the trip point rests on their
    # match.
    step = 2 * 0.29 + CLAMP_STACK_L + 0.5
    upper = c.mos(x + 0.3, n_y, 0.42, CLAMP_STACK_L, gate="top", implant=None, lvt=True)
    lower = c.mos(x + 0.3 + step, n_y, 0.42, CLAMP_STACK_L, gate="top", implant=None, lvt=True)
    sense_x = x + 0.3 + 2 * step
    sense = c.mos(sense_x, n_y, 0.42, CLAMP_STACK_L, gate="top", implant=None, lvt=True)
    shifter_x = sense_x + 0.29 + CLAMP_STACK_L
    shifter = c.mos(shifter_x, n_y, 0.42, 1.0, gate="top", implant=None, lvt=True)
    switch_x = shifter_x + 2 * 0.29 + 1.0 + 0.5
    switch = c.mos(switch_x, n_y, 0.42, 0.15, gate="top", implant=None, lvt=True, sd=0.7)
    c.box(NSDM, x + 0.175, n_y - 0.125, switch_x + 1.675, n_y + 0.545)
    up("pk", upper["source"], upper["strap"][1] - 0.1)
    up("vgm", upper["gate"], upper["gate_edge"] - 0.1)
    down(lower["drain"], lower["strap"])
    down(sense["source"], sense["strap"])
    up("out", sense["gate"], sense["gate_edge"] - 0.1)
    up("out", switch["source"], switch["strap"][1] - 0.1)
    up("det", switch["gate"], switch["gate_edge"] - 0.1)
    rise(switch["drain"], switch["strap"])

    # The NMOS diode's gate pad joins its det strip in met1. The strip it shares with the
    # sensing device needs no wire, and its strap is lengthened to the minimum met1 area.
    pad_y = shifter["gate_edge"] - 0.145
    c.box(MET1, shifter["gate"] - 0.115, pad_y - 0.145, shifter["drain"] + 0.115, pad_y + 0.145)
    c.vertical(shifter["drain"], shifter["strap"][1] - 0.1, pad_y)
    c.vertical(shifter["source"], shifter["strap"][0], shifter["strap"][0] + 0.4)

    # The stack's middle node joins the upper device's right strip, the lower device's left
    # strip and its gate pad in met1 at the height of the gate pads.
    bar_y = lower["gate_edge"] - 0.145
    c.box(MET1, upper["drain"] - 0.115, bar_y - 0.145, lower["gate"] + 0.115, bar_y + 0.145)
    for terminal_x in (upper["drain"], lower["source"]):
        c.vertical(terminal_x, lower["strap"][1] - 0.1, bar_y)

    # PMOS ROW
    # The mirror diode, then the four copies on one diffusion, which alternate their strips
    # between vdd and det so that det has two strips. The second det strip sits straight over
    # the NMOS diode's det strip and joins it in met1, which keeps det short. A poly bar joins
    # every gate head to the diode's, so that no pk via sits beside a det riser, and the met1
    # pads over the copies' heads are lengthened to the minimum area.
    first = shifter["drain"] - 2 * 0.79 - 0.935
    diode = c.mos(first - 1.38, p_y, 0.42, 0.5, gate="bottom", implant=None)
    rise(diode["source"], diode["strap"])
    up("pk", diode["drain"], diode["strap"][0] + 0.1)
    pad_y = diode["gate_edge"] + 0.145
    c.box(MET1, diode["gate"] - 0.115, pad_y - 0.145, diode["drain"] + 0.115, pad_y + 0.145)
    for finger in range(4):
        copy = c.mos(first + finger * 0.79, p_y, 0.42, 0.5, gate="bottom", implant=None)
        c.vertical(copy["gate"], copy["gate_edge"] - 0.1, copy["gate_edge"] + 0.29)
        strips = (copy["source"], copy["drain"]) if finger % 2 == 0 else (copy["drain"], copy["source"])
        rise(strips[0], copy["strap"])
        det_x = strips[1]
        if abs(det_x - shifter["drain"]) < 0.01:
            c.vertical(det_x, shifter["strap"][1] - 0.1, copy["strap"][0] + 0.1)
            c.via1(det_x, track["det"])
            ends["det"].append(det_x)
        else:
            up("det", det_x, copy["strap"][0] + 0.1)
    head_y = p_y - 0.405
    c.box(POLY, diode["gate"] - 0.25, head_y - 0.08, copy["gate"] + 0.25, head_y + 0.25)
    c.box(PSDM, first - 1.505, p_y - 0.125, first + 3.575, p_y + 0.545)
    c.tap(first - 1.38, y + 7.85, first + 3.45, y + 8.35, kind="n")
    c.box(NWELL, first - 1.8, p_y - 0.6, first + 3.87, y + CLAMP_HEIGHT)

    # TRACKS
    for net, xs in ends.items():
        c.track(track[net], min(xs), max(xs))
    return {"out": (2, x + 0.2, track["out"]), "vgm": (2, x + 0.2, track["vgm"]),
            "vdd": (1, x + 0.5, y + sum(CLAMP_VDD) / 2), "vss": (1, x + 0.5, y + sum(CLAMP_VSS) / 2)}


def place_clamp(canvas, gx, u_vdd):
    """A sink's clamp in the strip right of its output riser, wired to out, vgm, vdd and vss."""
    c = canvas
    x = gx + CLAMP_X
    ends = draw_clamp(c, x, CLAMP_Y)

    # OUT
    out_x, out_y = gx + OUT_X, ends["out"][2]
    c.via1(out_x, out_y)
    c.track(out_y, out_x, ends["out"][1])

    # VGM
    # vgm comes down in met1 at the clamp's edge, away from the output riser, and turns in
    # above the out track, so it crosses no output wire.
    drop_x, vgm_y = gx + VGM_DROP_X, ends["vgm"][2]
    c.via1(drop_x, TOP_ROUTE)
    c.drop(drop_x, TOP_ROUTE, vgm_y)
    c.track(vgm_y, drop_x, ends["vgm"][1])

    # SUPPLIES
    for offset in (0.5, CLAMP_WIDTH / 2, CLAMP_WIDTH - 0.5):
        c.via1(x + offset, SWITCH_Y)
    vdd_x = x + CLAMP_WIDTH - 0.5
    c.drop(vdd_x, CLAMP_Y + CLAMP_VDD[1] - 0.1, u_vdd)


def group_start(wanted, forbidden):
    """First x at or after wanted where no cascode source drop meets a lane."""
    offsets = [0.145] + [SLICE_X0 + SLICE * bit + 4.2 - CASCODE[str(bit)][1] / 2 - 0.145 for bit in range(4)]
    x = wanted
    while any(lo <= x + offset <= hi for offset in offsets for lo, hi in forbidden):
        x += 0.05
    return round(x, 3)


def draw_cascodes(canvas, lanes):
    c = canvas
    forbidden = [(x - 0.6, x + 0.6) for column_lanes in lanes.values() if column_lanes
                 for x in column_lanes.values()]

    # CASCODE ROW TIE
    # A substrate tie under the row keeps the cascodes and switches within reach of one.
    row_right = len(FLOORPLAN) * PITCH
    c.tap(-1.4, CASCODE_TAP - 0.2, row_right, CASCODE_TAP + 0.2, strap=False)
    c.mcon(-1.2, CASCODE_TAP)

    groups = {}
    wanted = 2.0
    for unit in UNITS:
        gx = group_start(wanted, forbidden)
        groups[unit] = gx
        wanted = gx + OUT_X + 1.5 + (CLAMP_W if unit.startswith("S") else 0.0)

    switch_tracks = None
    for unit_index, unit in enumerate(UNITS):
        gx = groups[unit]
        devices = draw_cascode_group(c, unit, gx)

        # SOURCES
        for finger, device in devices.items():
            c.drop(device["source"], device["strap"][0] + 0.1, x_track(unit_index, finger))
        for finger, device in devices.items():
            ends = [device["source"]] + [lanes[index][finger] for index in lanes
                                         if lanes[index] and FLOORPLAN[index] == unit]
            c.track(x_track(unit_index, finger), min(ends), max(ends))

        # SWITCHES AND OUTPUT
        if unit.startswith("S"):
            switch_tracks = draw_switch_cell(c, int(unit[1:]), gx)
        out_x = gx + OUT_X
        if unit == "M":
            c.vertical(out_x, DRAIN_BUS, TOP_ROUTE)
            c.via1(out_x, DRAIN_BUS)
            c.via1(out_x, TOP_ROUTE)
        elif unit != "X0":
            c.vertical(out_x, DRAIN_BUS, PIN_Y + 0.3)
            c.via1(out_x, DRAIN_BUS)
            c.box(MET1, out_x - 0.25, PIN_Y - 0.4, out_x + 0.25, PIN_Y + 0.3)
            c.pin(DRAIN_NET[unit], 1, out_x, PIN_Y)
        if unit.startswith("S"):
            place_clamp(c, gx, switch_tracks[1])

    # The two transfer units share one output.
    c.track(DRAIN_BUS, groups["X0"] + OUT_X, groups["X1"] + 2.0)

    # SHARED TRACKS
    last = groups[UNITS[-1]] + GROUP_W
    c.track(VCAS_Y, -4.75, last)
    c.track(VSS_Y, -1.2, last)
    c.via1(-1.2, VSS_Y)
    c.label("vcas", MET2_LABEL, groups[UNITS[0]] + 1.0, VCAS_Y)
    u_vcas, u_vdd, l_vss = switch_tracks
    first_switch = groups["S0"] + SLICE_X0 - 0.6
    c.track(u_vcas, first_switch, last)
    c.track(l_vss, -1.2, groups[UNITS[-1]] + CLAMP_X + CLAMP_WIDTH)   # on to the last clamp
    c.via1(-1.2, l_vss)
    c.vertical(-1.2, 0.0, l_vss + 0.2, width=0.6)
    return groups[UNITS[0]] + OUT_X, u_vdd, first_switch


def draw_filter_capacitor(canvas):
    c = canvas
    width = 4 * CF_L + 5 * CF_SD
    for row_y, gate in CF_ROWS:
        c.box(DIFF, CF_X, row_y, CF_X + width, row_y + CF_W)
        c.box(NSDM, CF_X - 0.125, row_y - 0.125, CF_X + width + 0.125, row_y + CF_W + 0.125)
        for finger in range(4):
            gate0 = CF_X + CF_SD + finger * (CF_L + CF_SD)
            gate1 = gate0 + CF_L
            if gate == "top":
                cut0 = row_y + CF_W + 0.235
                c.box(POLY, gate0, row_y - 0.15, gate1, cut0 + 0.25)
            else:
                cut0 = row_y - 0.405
                c.box(POLY, gate0, cut0 - 0.08, gate1, row_y + CF_W + 0.15)
            starts = spread(gate0 + 0.08, gate1 - 0.08, 0.17, 0.34)
            for x in starts:
                c.box(LICON, x, cut0, x + 0.17, cut0 + 0.17)
            c.box(LI, starts[0] - 0.085, cut0, starts[-1] + 0.255, cut0 + 0.17)
            c.box(NPC, starts[0] - 0.1, cut0 - 0.1, starts[-1] + 0.27, cut0 + 0.27)
            for x in spread(starts[0] - 0.085, starts[-1] + 0.255, 0.17, 0.72):
                c.box(MCON, x, cut0, x + 0.17, cut0 + 0.17)
        rail = max(r for r in CF_RAILS if r < row_y) if gate == "top" else min(r for r in CF_RAILS if r > row_y)
        for strip in range(5):
            centre = CF_X + CF_SD / 2 + strip * (CF_L + CF_SD)
            y0, y1 = c.contact_column(centre - 0.085, centre + 0.085, row_y, row_y + CF_W)
            c.vertical(centre, rail, y1 if gate == "top" else y0)

    # VGF LINES
    # A substrate tie runs under each line, between the gate heads of the two rows, and
    # reaches vss at the right-hand end in li.
    for line in CF_LINES:
        c.box(MET1, CF_X - 0.3, line - 0.925, CF_X + width + 0.1, line + 0.925)
        c.box(TAP, CF_X + 0.5, line - 0.2, CF_X + width + 0.4, line + 0.2)
        c.box(PSDM, CF_X + 0.375, line - 0.325, CF_X + width + 0.525, line + 0.325)
        c.contact_row(CF_X + 0.5, CF_X + width + 0.4, line, li_only=True)
        c.box(LI, CF_X + width, line - 0.085, CF_X + width + 0.95, line + 0.085)
        c.mcon(CF_X + width + 0.8, line)
        c.via1(CF_X - 0.1, line)
    c.box(MET2, CF_X - 0.6, CF_LINES[0] - 0.16, CF_X - 0.1, T_VGF + 0.2)
    c.via1(CF_X + width - 0.1, CF_LINES[0])

    # SUBSTRATE TIES AND VSS
    for rail in CF_RAILS:
        c.box(MET1, CF_X - 0.2, rail - 0.5, CF_X + width + 1.1, rail + 0.5)
        c.tap(CF_X, rail - 0.25, CF_X + width, rail + 0.25)
    c.vertical(CF_X + width + 0.8, 0.0, CF_RAILS[-1] + 0.5, width=0.6)
    return CF_X + width - 0.1


def draw_filter_resistor(canvas):
    c = canvas
    x_last = RF_X + (RF_SEGMENTS - 1) * RF_PITCH
    c.resistor_marks(RF_X, RES_BODY - 2.08, x_last + 0.35, RES_BODY + RF_LENGTH + 0.35, kind="xhigh")
    ends = c.serpentine(RF_X, RES_BODY, 0.35, RF_LENGTH, RF_SEGMENTS, RF_PITCH)
    return ends["first"], ends["last"], x_last + 0.35


# BYPASS BLOCK
U_VGF, U_VSS, U_VGM, U_VDD, U_BYPASS, U_BYPASSB, U_ENB, U_NOR = -1.0, -1.8, -2.6, -3.4, -4.2, -5.0, -5.8, -6.6
M_BYPASSB, M_ENB, M_SETTLE, M_EN = -12.9, -13.7, -14.5, -15.3
L_BYPASS, L_ENB, L_BYPASSB, L_VSS = -20.9, -21.7, -22.5, -23.3
P_TOP, N_TOP = -8.6, -16.6


def draw_bypass(canvas, vgf_head, vgm_head, block_right):
    c = canvas
    x0 = RF_X

    # R_F TERMINALS
    c.drop(vgf_head, RES_BODY - 1.0, U_VGF)
    c.drop(vgm_head, RES_BODY - 1.0, U_VGM)

    # SWITCH AND PULL-DOWN
    # XSN and XPD take their gates from below, so that their source and drain straps reach
    # vgm, vgf and vss in the top channel, past the left end of the PMOS row.
    xsn = c.mos(x0 + 0.5, N_TOP - 3.0, 3.0, 0.15, gate="bottom", implant=None, lvt=True)
    xpd = c.mos(x0 + 2.2, N_TOP - 1.0, 1.0, 0.5, gate="bottom", implant=None)
    # The switch's vgm and vgf straps part at the diffusion edge, to keep the two lines
    # from running side by side up to the channel.
    jog_y = xsn["strap"][1] + 0.15
    c.box(MET1, vgf_head - 0.115, jog_y - 0.15, xsn["source"] + 0.115, jog_y + 0.15)
    c.box(MET1, xsn["drain"] - 0.115, jog_y - 0.15, x0 + 1.865, jog_y + 0.15)
    c.vertical(vgf_head, jog_y - 0.15, U_VGF)
    c.drop(x0 + 1.75, jog_y - 0.15, U_VGM)
    c.drop(xpd["source"], xpd["strap"][1] - 0.1, U_VSS)
    c.drop(xpd["drain"], xpd["strap"][1] - 0.1, U_VGM)
    c.drop(xsn["gate"], xsn["gate_edge"] + 0.1, L_BYPASS)
    c.drop(xpd["gate"], xpd["gate_edge"] + 0.1, L_ENB)

    # PMOS ROW
    xsp = c.mos(x0 + 4.5, P_TOP - 3.0, 3.0, 0.35, gate="bottom", implant=None, lvt=True)
    nor_p = c.mos(x0 + 7.0, P_TOP - 1.68, 1.68, 0.15, gate="bottom", implant=None)
    settle_p = c.mos(x0 + 8.6, P_TOP - 1.68, 1.68, 0.15, gate="bottom", implant=None)
    en_p = c.mos(x0 + 10.2, P_TOP - 0.84, 0.84, 0.15, gate="bottom", implant=None)
    out_p = c.mos(x0 + 11.8, P_TOP - 0.84, 0.84, 0.15, gate="bottom", implant=None)
    c.box(PSDM, x0 + 4.375, P_TOP - 3.125, x0 + 12.655, P_TOP + 0.125)
    c.box(NWELL, x0 + 3.8, P_TOP - 3.3, x0 + 13.2, P_TOP + 1.5)
    c.tap(x0 + 4.2, P_TOP + 0.65, x0 + 12.8, P_TOP + 1.05, kind="n", strap=False)
    c.mcon(x0 + 9.75, P_TOP + 0.85)
    c.drop(x0 + 9.75, P_TOP + 0.85, U_VDD)

    c.drop(xsp["source"], xsp["strap"][1] - 0.1, U_VGF)
    jog_y = xsp["strap"][1] + 0.15
    c.box(MET1, xsp["drain"] - 0.115, jog_y - 0.15, x0 + 6.315, jog_y + 0.15)
    c.drop(x0 + 6.2, jog_y - 0.15, U_VGM)
    c.drop(nor_p["source"], nor_p["strap"][1] - 0.1, U_NOR)
    c.drop(nor_p["drain"], nor_p["strap"][1] - 0.1, U_BYPASSB)
    c.drop(settle_p["source"], settle_p["strap"][1] - 0.1, U_VDD)
    c.drop(settle_p["drain"], settle_p["strap"][1] - 0.1, U_NOR)
    c.drop(en_p["source"], en_p["strap"][1] - 0.1, U_VDD)
    c.drop(en_p["drain"], en_p["strap"][1] - 0.1, U_ENB)
    c.drop(out_p["source"], out_p["strap"][1] - 0.1, U_VDD)
    c.drop(out_p["drain"], out_p["strap"][1] - 0.1, U_BYPASS)
    c.drop(xsp["gate"], xsp["gate_edge"] + 0.1, M_BYPASSB)
    c.drop(nor_p["gate"], nor_p["gate_edge"] + 0.1, M_ENB)
    c.drop(settle_p["gate"], settle_p["gate_edge"] + 0.1, M_SETTLE)
    c.drop(en_p["gate"], en_p["gate_edge"] + 0.1, M_EN)
    c.drop(out_p["gate"], out_p["gate_edge"] + 0.1, M_BYPASSB)

    # NMOS ROW
    nor_n2 = c.mos(x0 + 7.0, N_TOP - 0.42, 0.42, 0.15, gate="top", implant=None)
    nor_n1 = c.mos(x0 + 8.6, N_TOP - 0.42, 0.42, 0.15, gate="top", implant=None)
    en_n = c.mos(x0 + 10.2, N_TOP - 0.42, 0.42, 0.15, gate="top", implant=None)
    out_n = c.mos(x0 + 11.8, N_TOP - 0.42, 0.42, 0.15, gate="top", implant=None)
    c.box(NSDM, x0 + 0.375, N_TOP - 3.125, x0 + 12.655, N_TOP + 0.125)
    for device, net_y in ((nor_n2, M_ENB), (nor_n1, M_SETTLE), (en_n, M_EN), (out_n, M_BYPASSB)):
        c.drop(device["gate"], device["gate_edge"] - 0.1, net_y)
        c.drop(device["source"], device["strap"][0] + 0.1, L_VSS)
    c.drop(nor_n2["drain"], nor_n2["strap"][0] + 0.1, L_BYPASSB)
    c.drop(nor_n1["drain"], nor_n1["strap"][0] + 0.1, L_BYPASSB)
    c.drop(en_n["drain"], en_n["strap"][0] + 0.1, L_ENB)
    c.drop(out_n["drain"], out_n["strap"][0] + 0.1, L_BYPASS)

    # RISERS BETWEEN THE CHANNELS
    risers = {"bypassb": x0 + 14.0, "enb": x0 + 14.8, "bypass": x0 + 15.6, "vss": x0 + 16.4}
    c.vertical(risers["bypassb"], L_BYPASSB, U_BYPASSB)
    c.vertical(risers["enb"], L_ENB, U_ENB)
    c.vertical(risers["bypass"], L_BYPASS, U_BYPASS)
    c.vertical(risers["vss"], L_VSS - 1.0, U_VSS)
    for net, ys in (("bypassb", (U_BYPASSB, M_BYPASSB, L_BYPASSB)), ("enb", (U_ENB, M_ENB, L_ENB)),
                    ("bypass", (U_BYPASS, L_BYPASS)), ("vss", (U_VSS, L_VSS))):
        for y in ys:
            c.via1(risers[net], y)

    # CHANNEL TRACKS
    c.track(U_VGF, RF_X - 1.2, xsp["source"])
    c.track(U_VSS, RF_X - 3.0, risers["vss"])
    c.track(U_VGM, x0 + 1.75, block_right)
    c.track(U_VDD, settle_p["source"], block_right + 2.0)
    c.track(U_BYPASS, out_p["drain"], risers["bypass"])
    c.track(U_BYPASSB, nor_p["drain"], risers["bypassb"])
    c.track(U_ENB, en_p["drain"], risers["enb"])
    c.track(U_NOR, nor_p["source"], settle_p["drain"])
    c.track(M_BYPASSB, xsp["gate"], risers["bypassb"])
    c.track(M_ENB, nor_p["gate"], risers["enb"])
    c.track(M_SETTLE, settle_p["gate"], x0 + 16.0)
    c.track(M_EN, en_p["gate"], x0 + 16.0)
    c.track(L_BYPASS, xsn["gate"], risers["bypass"])
    c.track(L_ENB, xpd["gate"], risers["enb"])
    c.track(L_BYPASSB, nor_n2["drain"], risers["bypassb"])
    c.track(L_VSS, nor_n2["source"], risers["vss"])
    c.pin("vdd", 2, x0 + 9.5, U_VDD)
    c.pin("settle", 2, x0 + 15.8, M_SETTLE)
    c.pin("en", 2, x0 + 15.8, M_EN)

    # SUBSTRATE TIE
    c.tap(x0 + 0.2, L_VSS - 1.25, x0 + 16.8, L_VSS - 0.85, kind="p", strap=False)
    c.mcon(risers["vss"], L_VSS - 1.05)
    c.box(MET1, risers["vss"] - 0.115, L_VSS - 1.2, risers["vss"] + 0.115, L_VSS)

    # VSS TO THE ARRAY RAIL
    c.drop(RF_X - 3.0, RAIL_TOP - 0.3, U_VSS)

    # VGF FROM C_F
    c.track(CF_LINES[0], CF_X + 4 * CF_L + 5 * CF_SD - 0.1, RF_X - 1.2)
    c.box(MET2, RF_X - 1.4, U_VGF - 0.2, RF_X - 1.0, CF_LINES[0] + 0.2)


def draw_cascode_bias(canvas):
    c = canvas

    # R_B AND R_C STRIPS
    rb_x = [-12.0, -14.0, -16.0, -18.0, -20.0]        # in chain order from ncs
    rc_x = [-9.5, -8.0, -6.5, -5.0]                   # from icas to vcas
    rb_l, rc_l, rc_w = 43.0, 55.2, 0.5
    c.resistor_marks(-20.0, RES_BODY - 2.08, -11.0, RES_BODY + rb_l + 2.08)
    c.resistor_marks(-9.5, RES_BODY - 2.08, -4.5, RES_BODY + rc_l + 2.08)
    for index, x in enumerate(rb_x):
        ends = ("top",) if index == 0 else ("bottom",) if index == len(rb_x) - 1 else ()
        c.poly_resistor(x, RES_BODY, 1.0, rb_l, terminals=ends)
    for index, x in enumerate(rc_x):
        ends = ("top",) if index in (0, len(rc_x) - 1) else ()
        c.poly_resistor(x, RES_BODY, rc_w, rc_l, terminals=ends)
    for index in range(len(rb_x) - 1):
        left = min(rb_x[index], rb_x[index + 1]) + 1.0
        right = max(rb_x[index], rb_x[index + 1])
        if index % 2 == 0:
            c.box(LI, left, RES_BODY - 1.7, right, RES_BODY - 0.3)
        else:
            c.box(LI, left, RES_BODY + rb_l + 0.3, right, RES_BODY + rb_l + 1.7)
    for index in range(len(rc_x) - 1):
        left, right = rc_x[index] + rc_w, rc_x[index + 1]
        if index % 2 == 0:
            c.box(LI, left, RES_BODY - 1.7, right, RES_BODY - 0.3)
        else:
            c.box(LI, left, RES_BODY + rc_l + 0.3, right, RES_BODY + rc_l + 1.7)
    c.box(MET1, rb_x[-1] + 0.1, RAIL_TOP - 0.2, rb_x[-1] + 0.9, RES_BODY - 1.0)

    # REPLICA CASCODE
    replica = c.mos(-12.1, 52.0, 2.0, 1.0, gate="top")
    c.vertical(replica["source"], RES_BODY + rb_l + 1.0, replica["strap"][0] + 0.1)
    c.vertical(replica["gate"], replica["gate_edge"] - 0.1, 55.0)
    c.vertical(replica["drain"], replica["strap"][1] - 0.1, 60.7)
    c.box(MET1, replica["gate"] - 0.115, 54.6, replica["drain"] + 0.115, 55.0)
    c.box(MET1, replica["drain"] - 0.115, 60.3, rc_x[0] + rc_w / 2, 60.7)
    c.pin("icas", 1, replica["drain"], 57.0)
    c.box(TAP, -14.3, 52.0, -13.8, 54.0)
    c.box(PSDM, -14.425, 51.875, -13.675, 54.125)
    c.contact_column(-14.135, -13.965, 52.0, 54.0)
    c.box(MET1, -22.2, 52.85, -13.935, 53.15)

    # VCAS
    # vcas climbs in met2 beside the array to the cascode row.
    vcas_x = rc_x[-1] + rc_w / 2
    c.via1(vcas_x, RES_BODY + rc_l + 1.0)
    c.box(MET2, vcas_x - 0.2, RES_BODY + rc_l + 1.0, vcas_x + 0.2, VCAS_Y)
    holder = c.mos(-22.3, 67.0, 10.0, 20.0, gate="top")
    c.drop(holder["gate"], holder["gate_edge"] - 0.1, 78.2)
    c.track(78.2, holder["gate"], vcas_x)
    rail = 65.6
    for x in (holder["source"], holder["drain"]):
        c.vertical(x, rail, holder["strap"][1] - 0.1)
    c.box(MET1, -22.5, rail - 0.5, -1.5, rail + 0.5)
    c.tap(-21.5, rail - 0.25, -2.5, rail + 0.25)

    # OUTER VSS SPINE
    c.vertical(-22.2, 0.0, rail + 0.5, width=0.6)


def build(path):
    canvas = Canvas("fq_array")
    lanes = draw_columns(canvas)
    master_drain, u_vdd, first_switch = draw_cascodes(canvas, lanes)
    draw_filter_capacitor(canvas)
    vgf_head, vgm_head, rf_right = draw_filter_resistor(canvas)
    block_right = rf_right + 1.2
    draw_bypass(canvas, vgf_head, vgm_head, block_right)
    draw_cascode_bias(canvas)

    # VGM ROUTE OVER C_F
    array_right = len(FLOORPLAN) * PITCH
    riser = array_right + 0.5
    canvas.via1(riser, T_VGM)
    canvas.drop(riser, T_VGM, TOP_ROUTE)
    canvas.drop(block_right, U_VGM, TOP_ROUTE)
    canvas.via1(block_right, U_VGM)
    canvas.track(TOP_ROUTE, master_drain, block_right)

    # VDD TO THE SWITCH CELLS
    canvas.track(u_vdd, first_switch, block_right + 2.0)
    canvas.vertical(block_right + 2.0, U_VDD, u_vdd)
    canvas.via1(block_right + 2.0, U_VDD)
    canvas.via1(block_right + 2.0, u_vdd)

    # IIN PIN
    # The met1 piece between the pin and vgm carries the resistor marker, so that the pin and
    # vgm stay two nets and benches can probe vgm by name.
    pin_x = block_right - 2.0
    canvas.via1(pin_x, TOP_ROUTE)
    canvas.box(MET1, pin_x - 0.25, TOP_ROUTE, pin_x + 0.25, TOP_ROUTE + 5.0)
    canvas.box(MET1_RES, pin_x - 0.25, TOP_ROUTE + 1.0, pin_x + 0.25, TOP_ROUTE + 4.0)
    canvas.pin("iin", 1, pin_x, TOP_ROUTE + 4.6)
    canvas.pin("vss", 1, 10.0, RAIL_TOP / 2)

    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/fq_array.gds")
    build(Path(parser.parse_args().out))


if __name__ == "__main__":
    main()

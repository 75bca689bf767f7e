#!/usr/bin/env python3
import argparse
from pathlib import Path

from devices import LI, MET1, NWELL, Canvas

# FLOORPLAN
# One character a unit, top row first, inside a ring of dummies. Every leg is point
# symmetric about the centre, where the single unit of bit 0 sits: B base, 0 to 5 the
# switched legs, K cascode bias, R and r the lower and upper units of the rounding leg,
# D dummy.
FLOORPLAN = """
B5KBD3B54BK5B
4B52BK5B4B5KB
r5BDB5KB45B13
BK4B53BK5B4B5
B3BK5DB4B5KB2
B5KB45054BK5B
2BK5B4BD5KB3B
5B4B5KB35B4KB
31B54BK5BDB5R
BK5B4B5KB25B4
B5KB45B3DBK5B
"""
LEG_NET = {"B": "pb", "K": "pk", "R": "pr0", "r": "pr", **{str(k): f"p{k}" for k in range(6)}}

UNIT_W, UNIT_L = 3.0, 8.0
COLUMN_PITCH = 9.6
ROW_PITCH = 11.0
UNIT_Y = 1.2                   # diffusion above the row's vdd rail
TRACK_Y0 = 5.3                 # first track of the channel above a row
TRACK_PITCH, TRACK_WIDTH = 0.6, 0.3

# Left spines, in this order from the grid outwards. Tracks in a channel keep the same order.
SPINE_NETS = ["vbp", "pb", "p0", "p1", "p2", "p3", "p4", "p5", "pr0", "pr", "pk"]
SPINE_X0 = -1.5

# BELOW THE GRID
LEG_BUS = ["pb", "p0", "p1", "p2", "p3", "p4", "p5", "pr", "pk"]
LEG_Y0 = -1.0
VBPC_Y = -6.4
CASCODE_L, FINGER_W = 4.0, 8.0
CASCODE_Y = -15.5
CASCODE_TAP_Y = -16.5
Q_BUS = ["iout", "icas", "q0", "q1", "q2", "q3", "q4", "q5", "qr", "vss"]
Q_Y0 = -17.5
SWITCH_TAP_Y = -23.8
SWITCH_Y, SWITCH_L = -31.4, 0.35
PIN_Y = -32.8
VSS_RAIL_Y = -34.2
VSS_RISER_X = -3.0

# Cascode groups, left to right: leg, fingers, finger width, drain net.
CASCODES = [
    ("pb", 13, FINGER_W, "iout"),
    ("p5", 8, FINGER_W, "q5"),
    ("p4", 4, FINGER_W, "q4"),
    ("p3", 2, FINGER_W, "q3"),
    ("p2", 1, FINGER_W, "q2"),
    ("p1", 1, 4.0, "q1"),
    ("p0", 1, 2.0, "q0"),
    ("pr", 1, 1.0, "qr"),
    ("pk", 5, FINGER_W, "icas"),
]
CASCODE_GAP = 1.5

# Switch pairs: steered node, width, gate of the switch to iout, gate of the one to vss.
SWITCHES = [
    ("q0", 0.42, "dn0", "d0"),
    ("q1", 0.42, "dn1", "d1"),
    ("q2", 0.84, "dn2", "d2"),
    ("q3", 1.68, "dn3", "d3"),
    ("q4", 3.36, "dn4", "d4"),
    ("q5", 6.72, "dn5", "d5"),
    ("qr", 0.42, "rndn", "rnd"),
]
SWITCH_PITCH = 0.29 + CASCODE_L    # strips halfway between the cascode strips above


def cascode_row_width():
    fingers = sum(group[1] for group in CASCODES)
    return fingers * (0.29 + CASCODE_L) + len(CASCODES) * (0.29 + CASCODE_GAP) - CASCODE_GAP


VDD_X = cascode_row_width() + 1.5


def floorplan():
    rows = [line for line in FLOORPLAN.split() if line]
    width = len(rows[0]) + 2
    ring = "D" * width
    return [ring] + ["D" + row + "D" for row in reversed(rows)] + [ring]


def spine_x(net):
    return SPINE_X0 - TRACK_PITCH * SPINE_NETS.index(net)


def pmos(canvas, x, y, w, l, gate):
    return canvas.mos(x, y, w, l, gate=gate, implant="p", lvt=True)


def draw_grid(canvas):
    c = canvas
    grid = floorplan()
    columns = len(grid[0])
    right = columns * COLUMN_PITCH
    spans = {}

    for row, line in enumerate(grid):
        base = row * ROW_PITCH

        # VDD RAIL AND WELL TIE
        c.box(MET1, -0.3, base - 0.5, VDD_X, base + 0.5)
        c.tap(0.2, base - 0.25, right - 1.2, base + 0.25, kind="n")

        # CHANNEL TRACKS
        nets = set()
        for code in line:
            if code != "D":
                nets |= {"vbp", LEG_NET[code]}
            if code == "r":
                nets.add("pr0")
        order = [net for net in SPINE_NETS if net in nets]
        track = {net: base + TRACK_Y0 + TRACK_PITCH * index for index, net in enumerate(order)}
        reach = {net: spine_x(net) for net in order}

        # UNITS
        for column, code in enumerate(line):
            unit = pmos(c, column * COLUMN_PITCH, base + UNIT_Y, UNIT_W, UNIT_L, "top")
            strap_low, strap_high = unit["strap"]
            if code == "D":
                # Dummy: every terminal on vdd, through the rail and a jog to the gate pad.
                pad_low, pad_high = unit["gate_edge"] - 0.29, unit["gate_edge"]
                c.vertical(unit["source"], base, strap_low + 0.1)
                c.vertical(unit["drain"], base, pad_high)
                c.box(MET1, unit["gate"] - 0.115, pad_low, unit["drain"] + 0.115, pad_high)
                continue
            c.drop(unit["gate"], unit["gate_edge"] - 0.1, track["vbp"])
            c.drop(unit["drain"], strap_high - 0.1, track[LEG_NET[code]])
            reach["vbp"] = max(reach["vbp"], unit["gate"])
            reach[LEG_NET[code]] = max(reach[LEG_NET[code]], unit["drain"])
            if code == "r":
                c.drop(unit["source"], strap_high - 0.1, track["pr0"])
                reach["pr0"] = max(reach["pr0"], unit["source"])
            else:
                c.vertical(unit["source"], base, strap_low + 0.1)

        for net in order:
            c.track(track[net], spine_x(net), reach[net], width=TRACK_WIDTH)
            c.via1(spine_x(net), track[net])
            low, high = spans.get(net, (track[net], track[net]))
            spans[net] = (min(low, track[net]), max(high, track[net]))

    # N-WELL
    top = (len(grid) - 1) * ROW_PITCH + UNIT_Y + UNIT_W + 0.8
    c.box(NWELL, -0.6, SWITCH_Y - 0.8, VDD_X - 0.6, top)
    return spans


def draw_cascodes(canvas, spans):
    c = canvas
    leg_y = {net: LEG_Y0 - TRACK_PITCH * index for index, net in enumerate(LEG_BUS)}
    q_y = {net: Q_Y0 - TRACK_PITCH * index for index, net in enumerate(Q_BUS)}
    q_reach = {}

    # LEG SPINES
    for net, (low, high) in spans.items():
        if net in leg_y:
            low = leg_y[net]
            c.via1(spine_x(net), low)
        c.vertical(spine_x(net), low, high)

    # CASCODES
    x = 0.0
    gate_reach = 0.0
    for leg, fingers, width, drain in CASCODES:
        strips = []
        for finger in range(fingers):
            device = pmos(c, x + finger * (0.29 + CASCODE_L), CASCODE_Y, width, CASCODE_L, "top")
            c.drop(device["gate"], device["gate_edge"] - 0.1, VBPC_Y)
            gate_reach = device["gate"]
            strips += [device["source"], device["drain"]] if finger == 0 else [device["drain"]]
            strap_low, strap_high = device["strap"]
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                c.drop(strip, strap_high - 0.1, leg_y[leg])
            else:
                c.drop(strip, strap_low + 0.1, q_y[drain])
        c.track(leg_y[leg], spine_x(leg), strips[-1] if len(strips) % 2 else strips[-2], width=TRACK_WIDTH)
        q_reach[drain] = [strips[1], strips[-1] if len(strips) % 2 == 0 else strips[-2]]
        x = strips[-1] + 0.145 + CASCODE_GAP
    c.track(VBPC_Y, -1.0, gate_reach, width=TRACK_WIDTH)
    c.pin("vbpc", 2, -0.8, VBPC_Y)
    c.tap(0.2, CASCODE_TAP_Y - 0.25, x - CASCODE_GAP, CASCODE_TAP_Y + 0.25, kind="n", strap=False)
    return x - CASCODE_GAP, q_y, q_reach


def draw_switches(canvas, q_y, q_reach):
    c = canvas
    for index, (node, width, on_gate, off_gate) in enumerate(SWITCHES):
        x = 1.2 + index * SWITCH_PITCH
        on = pmos(c, x, SWITCH_Y, width, SWITCH_L, "bottom")
        off = pmos(c, x + 0.29 + SWITCH_L, SWITCH_Y, width, SWITCH_L, "bottom")
        strap_high = on["strap"][1]
        for strip, net in ((on["source"], "iout"), (on["drain"], node), (off["drain"], "vss")):
            c.drop(strip, strap_high - 0.1, q_y[net])
            q_reach.setdefault(net, []).append(strip)
        for device, gate in ((on, on_gate), (off, off_gate)):
            c.vertical(device["gate"], PIN_Y - 0.2, device["gate_edge"] + 0.1)
            c.pin(gate, 1, device["gate"], PIN_Y)
    right = 1.2 + len(SWITCHES) * SWITCH_PITCH
    c.tap(0.2, SWITCH_TAP_Y - 0.25, right, SWITCH_TAP_Y + 0.25, kind="n", strap=False)
    return right


def build(path):
    canvas = Canvas("fq_dac")
    c = canvas
    spans = draw_grid(canvas)
    cascode_right, q_y, q_reach = draw_cascodes(canvas, spans)
    switch_right = draw_switches(canvas, q_y, q_reach)

    # STEERED NODES AND OUTPUTS
    q_reach["iout"].append(-1.0)
    q_reach["icas"].append(-1.0)
    q_reach["vss"].append(VSS_RISER_X)
    for net, xs in q_reach.items():
        c.track(q_y[net], min(xs), max(xs), width=TRACK_WIDTH)
    c.pin("iout", 2, -0.8, q_y["iout"])
    c.pin("icas", 2, -0.8, q_y["icas"])
    c.pin("vbp", 1, spine_x("vbp"), spans["vbp"][0])

    # VDD SPINE AND WELL TIES BELOW THE GRID
    c.vertical(VDD_X, SWITCH_TAP_Y - 0.3, (len(floorplan()) - 1) * ROW_PITCH + 0.5, width=0.6)
    for y, end in ((CASCODE_TAP_Y, cascode_right), (SWITCH_TAP_Y, switch_right)):
        c.box(LI, end - 0.3, y - 0.085, VDD_X + 0.2, y + 0.085)
        c.mcon(VDD_X, y)
    c.pin("vdd", 1, VDD_X, ROW_PITCH * 6)

    # SUBSTRATE TIE AND VSS
    c.box(MET1, VSS_RISER_X - 0.5, VSS_RAIL_Y - 0.5, switch_right, VSS_RAIL_Y + 0.5)
    c.tap(VSS_RISER_X, VSS_RAIL_Y - 0.25, switch_right - 0.5, VSS_RAIL_Y + 0.25, kind="p")
    c.drop(VSS_RISER_X, VSS_RAIL_Y, q_y["vss"])
    c.pin("vss", 1, VSS_RISER_X + 2.0, VSS_RAIL_Y)

    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/fq_dac.gds")
    build(Path(parser.parse_args().out))


if __name__ == "__main__":
    main()

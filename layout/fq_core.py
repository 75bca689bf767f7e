#!/usr/bin/env python3
import argparse
from pathlib import Path

from devices import LI, MET1, MET2_LABEL, NWELL, Canvas

# PMOS MIRROR
# Rows of ten units between two dummies, the two branches alternating along each row and
# swapping places from row to row.
ROWS, UNITS = 8, 10
UNIT_W, UNIT_L = 3.0, 8.0
COLUMN_PITCH, ROW_PITCH = 9.6, 7.4
UNIT_Y = 1.2
TRACK_Y0, TRACK_PITCH, TRACK_WIDTH = 5.3, 0.6, 0.3
GRID_NETS = ["vbp", "pl", "pr"]
SPINE_X = {"vbp": -1.5, "pl": -2.1, "pr": -2.7}

# PMOS CASCODES AND THE SMALL PMOS
B1 = {"pl": -1.0, "pr": -1.6, "vbpc": -2.2}
P_ROW_Y = -11.3
N_TAP_Y = -12.5
NWELL_BOTTOM = -13.0

# MIDDLE BUSES
# The PMOS row drops into the upper bus and the NMOS row rises into the lower one, so the
# two never meet. Nets on both are joined at the left.
UPPER = ["vbp", "vbnc", "vbpc", "en", "enb", "kick", "vdd"]
LOWER = ["vbp", "vbnc", "vbpc", "vgn", "en", "enb", "kick", "vss"]
UPPER_Y0, LOWER_Y0 = -13.5, -17.7
JOINER_X = {"vbpc": -3.3, "vbnc": -3.9, "en": -4.5, "enb": -5.1, "kick": -5.7, "vgn": -6.3}

# NMOS
N_ROW_TOP = -22.8
P_TAP_Y = -35.8
B2 = {"n1": -36.8, "n2": -37.4, "ns": -38.0, "vgn": -38.6}
PAIR_Y, PAIR_PITCH = -51.6, 6.0
PAIR = "DAABAAAABAAD"          # B is MN1, A is MN2, D a dummy on vss
VSS_RAIL_Y = -52.8

# RESISTORS
# XRB and XRN are each two strips in series, joined at the top in li, so that both ends sit
# at the bottom next to the buses. The source resistor's strips run straight, their tops on
# a bar to ns. Dummy pairs on vss close both groups.
RES_W, RES_Y, RES_PITCH = 0.69, -10.4, 1.5
BIAS_L, SOURCE_L = 63.135, 25.21
BIAS_X = -26.0
BIAS_STRIPS = [("vss", "vss"), ("vbp", "vbpc"), ("vbnc", "vgn"), ("vbnc", "vgn"), ("vbp", "vbpc"),
               ("vss", "vss")]
SOURCE_X = -37.0
NS_SPINE_X, VSS_SPINE_X = -38.5, -39.5

VDD_X = 141.0


def bus_y(net, bus):
    y0 = UPPER_Y0 if bus is UPPER else LOWER_Y0
    return y0 - TRACK_PITCH * bus.index(net)


def pmos(canvas, x, y, w, l, gate, lvt=False, sd=0.29):
    return canvas.mos(x, y, w, l, gate=gate, implant="p", lvt=lvt, sd=sd)


def nmos(canvas, x, y, w, l, gate, sd=0.29):
    return canvas.mos(x, y, w, l, gate=gate, implant="n", sd=sd)


class Bus:
    """Horizontal met2 tracks, each drawn from its leftmost to its rightmost connection."""

    def __init__(self, canvas, tracks):
        self.canvas = canvas
        self.tracks = tracks
        self.reach = {}

    def drop(self, net, x, y_from):
        self.canvas.drop(x, y_from, self.tracks[net])
        self.touch(net, x)

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.reach.items():
            self.canvas.track(self.tracks[net], low, high, width=TRACK_WIDTH)


def draw_mirror(canvas):
    c = canvas
    columns = UNITS + 2
    for row in range(ROWS):
        base = row * ROW_PITCH
        c.box(MET1, -0.3, base - 0.5, VDD_X, base + 0.5)
        c.tap(0.2, base - 0.25, columns * COLUMN_PITCH - 1.2, base + 0.25, kind="n")
        track = {net: base + TRACK_Y0 + TRACK_PITCH * index for index, net in enumerate(GRID_NETS)}
        bus = Bus(c, track)
        for column in range(columns):
            unit = pmos(c, column * COLUMN_PITCH, base + UNIT_Y, UNIT_W, UNIT_L, "top", lvt=True)
            strap_low, strap_high = unit["strap"]
            c.vertical(unit["source"], base, strap_low + 0.1)
            if column in (0, columns - 1):
                pad_low, pad_high = unit["gate_edge"] - 0.29, unit["gate_edge"]
                c.vertical(unit["drain"], base, pad_high)
                c.box(MET1, unit["gate"] - 0.115, pad_low, unit["drain"] + 0.115, pad_high)
                continue
            branch = "pl" if (column + row) % 2 else "pr"
            bus.drop("vbp", unit["gate"], unit["gate_edge"] - 0.1)
            bus.drop(branch, unit["drain"], strap_high - 0.1)
        for net in GRID_NETS:
            bus.touch(net, SPINE_X[net])
            c.via1(SPINE_X[net], track[net])
        bus.draw()
    top = (ROWS - 1) * ROW_PITCH + UNIT_Y + UNIT_W + 0.8
    c.box(NWELL, -0.6, NWELL_BOTTOM, VDD_X - 0.6, top)

    # SPINES
    c.vertical(SPINE_X["pl"], B1["pl"], (ROWS - 1) * ROW_PITCH + TRACK_Y0 + TRACK_PITCH)
    c.vertical(SPINE_X["pr"], B1["pr"], (ROWS - 1) * ROW_PITCH + TRACK_Y0 + 2 * TRACK_PITCH)
    c.vertical(SPINE_X["vbp"], bus_y("vbp", LOWER), (ROWS - 1) * ROW_PITCH + TRACK_Y0)
    return (ROWS - 1) * ROW_PITCH + 0.5


def draw_pmos_row(canvas, upper, b1):
    c = canvas

    # CASCODES
    x = 0.0
    for source, drain in (("pl", "vbnc"), ("pr", "vbp")):
        strips = []
        for finger in range(10):
            device = pmos(c, x + finger * 4.29, P_ROW_Y, 8.0, 4.0, "top", lvt=True)
            b1.drop("vbpc", device["gate"], device["gate_edge"] - 0.1)
            strips += [device["source"], device["drain"]] if finger == 0 else [device["drain"]]
            strap_low, strap_high = device["strap"]
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                b1.drop(source, strip, strap_high - 0.1)
            else:
                upper.drop(drain, strip, strap_low + 0.1)
        x = strips[-1] + 0.145 + 1.5

    # POWER-DOWN AND ENABLE INVERTER
    # Short devices get wider strips, so that a via on a strip keeps its spacing from the gate
    # drop beside it.
    for x, drain, l, sd in ((90.0, "vbp", 0.5, 0.6), (92.5, "vbpc", 0.5, 0.6), (95.0, "enb", 0.15, 0.8)):
        w = 0.84 if drain == "enb" else 0.42
        device = pmos(c, x, P_ROW_Y, w, l, "bottom", sd=sd)
        upper.drop("vdd", device["source"], device["strap"][0] + 0.1)
        upper.drop(drain, device["drain"], device["strap"][0] + 0.1)
        upper.drop("en", device["gate"], device["gate_edge"] + 0.1)

    # START-UP PULL-UP
    # Two long devices in series share their middle strip (kp).
    first = pmos(c, 98.0, P_ROW_Y, 0.42, 20.0, "bottom")
    second = pmos(c, 98.0 + 20.29, P_ROW_Y, 0.42, 20.0, "bottom")
    c.vertical(second["source"], second["strap"][0] - 0.2, second["strap"][1] + 0.2)   # met1 area
    upper.drop("vdd", first["source"], first["strap"][0] + 0.1)
    upper.drop("kick", second["drain"], second["strap"][0] + 0.1)
    upper.drop("enb", first["gate"], first["gate_edge"] + 0.1)
    upper.drop("enb", second["gate"], second["gate_edge"] + 0.1)

    # WELL TIE
    c.tap(0.2, N_TAP_Y - 0.25, second["drain"] + 0.5, N_TAP_Y + 0.25, kind="n", strap=False)
    c.box(LI, second["drain"], N_TAP_Y - 0.085, VDD_X + 0.2, N_TAP_Y + 0.085)
    c.mcon(VDD_X, N_TAP_Y)


def draw_nmos_cascodes(canvas, lower, b2):
    c = canvas
    y = N_ROW_TOP - 12.0
    x = 0.0
    for source, drain, fingers in (("n1", "vgn", 2), ("n2", "vbpc", 8)):
        strips = []
        for finger in range(fingers):
            device = nmos(c, x + finger * 1.29, y, 12.0, 1.0, "top")
            lower.drop("vbnc", device["gate"], device["gate_edge"] - 0.1)
            strips += [device["source"], device["drain"]] if finger == 0 else [device["drain"]]
            strap_low, strap_high = device["strap"]
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                b2.drop(source, strip, strap_low + 0.1)
            else:
                lower.drop(drain, strip, strap_high - 0.1)
        x = strips[-1] + 0.145 + 1.5


def draw_nmos_small(canvas, lower):
    c = canvas
    # x, width, length, strip width, drain, gate
    devices = [
        (17.0, 0.42, 0.15, 0.8, "enb", "en"),          # enable inverter
        (20.0, 0.42, 0.5, 0.6, "vgn", "enb"),          # power-down
        (23.0, 0.42, 0.5, 0.6, "vbnc", "enb"),
        (100.5, 0.42, 0.5, 0.6, "kick", "enb"),        # start-up
        (104.0, 0.84, 10.0, 0.29, "vbp", "kick"),
        (116.0, 0.84, 10.0, 0.29, "vbpc", "kick"),
        (130.0, 12.0, 4.0, 0.29, "kick", "vgn"),
    ]
    for x, w, l, sd, drain, gate in devices:
        device = nmos(c, x, N_ROW_TOP - w, w, l, "top", sd=sd)
        lower.drop("vss", device["source"], device["strap"][1] - 0.1)
        lower.drop(drain, device["drain"], device["strap"][1] - 0.1)
        lower.drop(gate, device["gate"], device["gate_edge"] - 0.1)
    return max(entry[0] for entry in devices) + 5.0


def draw_pair(canvas, b2):
    c = canvas
    for index, kind in enumerate(PAIR):
        device = nmos(c, index * PAIR_PITCH, PAIR_Y, 12.0, 4.0, "top")
        strap_low, strap_high = device["strap"]
        if kind == "D":
            pad_low, pad_high = device["gate_edge"] - 0.29, device["gate_edge"]
            c.vertical(device["source"], VSS_RAIL_Y, strap_low + 0.1)
            c.vertical(device["drain"], VSS_RAIL_Y, pad_high)
            c.box(MET1, device["gate"] - 0.115, pad_low, device["drain"] + 0.115, pad_high)
            continue
        b2.drop("vgn", device["gate"], device["gate_edge"] - 0.1)
        b2.drop("n1" if kind == "B" else "n2", device["drain"], strap_high - 0.1)
        if kind == "B":
            c.vertical(device["source"], VSS_RAIL_Y, strap_low + 0.1)
        else:
            b2.drop("ns", device["source"], strap_high - 0.1)
    return len(PAIR) * PAIR_PITCH


def draw_resistors(canvas, upper, lower):
    c = canvas
    groups = (
        (BIAS_X, BIAS_L, BIAS_STRIPS),
        (SOURCE_X, SOURCE_L, [("vss", "vss"), ("ns", "vss"), ("vss", "vss")]),
    )
    top_heads = []
    for x0, length, pairs in groups:
        count = 2 * len(pairs)
        c.resistor_marks(x0, RES_Y - 2.08, x0 + (count - 1) * RES_PITCH + RES_W, RES_Y + length + 2.08)
        for index, (left, right) in enumerate(pairs):
            folded = (left, right) != ("ns", "vss")
            for side, net in ((0, left), (1, right)):
                x = x0 + (2 * index + side) * RES_PITCH
                ends = ("bottom",) if folded else ("bottom", "top")
                strip = c.poly_resistor(x, RES_Y, RES_W, length, terminals=ends)
                target = net if folded else "vss"
                bus = lower if target in ("vss", "vgn") else upper
                bus.drop(target, strip["centre"], strip["bottom"])
                if not folded:
                    top_heads.append(strip)
            if folded:
                c.box(LI, x0 + 2 * index * RES_PITCH + RES_W, RES_Y + length + 0.3,
                      x0 + (2 * index + 1) * RES_PITCH, RES_Y + length + 1.7)

    # SOURCE RESISTOR TOPS TO NS
    top = top_heads[0]["top"]
    c.box(MET1, NS_SPINE_X - 0.115, top - 0.3, top_heads[-1]["centre"] + 0.3, top + 0.3)
    c.vertical(NS_SPINE_X, B2["ns"], top)
    c.via1(NS_SPINE_X, B2["ns"])


def build(path):
    canvas = Canvas("fq_core")
    c = canvas
    upper = Bus(c, {net: bus_y(net, UPPER) for net in UPPER})
    lower = Bus(c, {net: bus_y(net, LOWER) for net in LOWER})
    b1 = Bus(c, B1)
    b2 = Bus(c, B2)

    top_rail = draw_mirror(canvas)
    draw_pmos_row(canvas, upper, b1)
    draw_nmos_cascodes(canvas, lower, b2)
    small_right = draw_nmos_small(canvas, lower)
    pair_right = draw_pair(canvas, b2)
    draw_resistors(canvas, upper, lower)

    # SPINES AND JOINERS
    for net in ("pl", "pr"):
        b1.touch(net, SPINE_X[net])
        c.via1(SPINE_X[net], B1[net])
    for bus in (upper, lower):
        bus.touch("vbp", SPINE_X["vbp"])
        c.via1(SPINE_X["vbp"], bus.tracks["vbp"])
    for net, x in JOINER_X.items():
        low = B2["vgn"] if net == "vgn" else lower.tracks[net]
        high = B1["vbpc"] if net == "vbpc" else lower.tracks[net] if net == "vgn" else upper.tracks[net]
        c.vertical(x, low, high)
        for bus in (b1, upper, lower, b2):
            if net in bus.tracks and low <= bus.tracks[net] <= high:
                bus.touch(net, x)
                c.via1(x, bus.tracks[net])
    b2.touch("ns", NS_SPINE_X)

    # VDD
    upper.touch("vdd", VDD_X)
    c.via1(VDD_X, upper.tracks["vdd"])
    c.vertical(VDD_X, upper.tracks["vdd"], top_rail + 0.5, width=0.6)

    # VSS
    lower.touch("vss", VSS_SPINE_X)
    c.via1(VSS_SPINE_X, lower.tracks["vss"])
    c.vertical(VSS_SPINE_X, VSS_RAIL_Y, lower.tracks["vss"], width=0.6)
    c.box(MET1, VSS_SPINE_X - 0.5, VSS_RAIL_Y - 0.5, pair_right, VSS_RAIL_Y + 0.5)
    c.tap(VSS_SPINE_X + 0.5, VSS_RAIL_Y - 0.25, pair_right - 0.5, VSS_RAIL_Y + 0.25, kind="p")
    c.tap(0.2, P_TAP_Y - 0.25, small_right, P_TAP_Y + 0.25, kind="p", strap=False)
    c.box(LI, VSS_SPINE_X - 0.2, P_TAP_Y - 0.085, 0.5, P_TAP_Y + 0.085)
    c.mcon(VSS_SPINE_X, P_TAP_Y)

    # PINS
    c.pin("vbp", 1, SPINE_X["vbp"], -6.0)
    c.pin("vbpc", 2, -3.0, B1["vbpc"])
    upper.touch("en", JOINER_X["en"] - 1.0)
    c.pin("en", 2, JOINER_X["en"] - 0.8, upper.tracks["en"])
    for bus in (upper, lower, b1, b2):
        bus.draw()
    c.pin("vdd", 1, VDD_X, top_rail / 2)
    c.pin("vss", 1, 2.0, VSS_RAIL_Y)
    c.label("kick", MET2_LABEL, JOINER_X["kick"], lower.tracks["kick"])    # probed by the startup bench

    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/fq_core.gds")
    build(Path(parser.parse_args().out))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
from pathlib import Path

from devices import (
    DIFF, LI, LICON, MCON, MET1, MET1_RES, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY, PSDM, TAP,
    VIA1, Canvas, spread,
)


# ARRAY GEOMETRY
PITCH = 9.75                   # one finger and its three resistor strips
COLUMNS = 22
UNITS = ["M", "T", "S0", "S1", "S2", "S3", "S4", "S5", "S6", "S7"]
CASCODE_ORDER = ["S0", "S1", "S2", "S3", "S4", "S5", "S6", "S7", "T", "M"]
DRAIN_NET = {"M": "vgm", "T": "tout", **{f"S{k}": f"out{k}" for k in range(8)}}

FINGER_W, FINGER_L = 15.5, 6.5
CASCODE_W, CASCODE_L = 8.0, 1.0
SOURCE_W, SOURCE_L = 2.3, 22.5
STRIP_OFFSETS = (0.3, 3.55, 6.8)   # c, b, a strips of one column

RAIL_TOP = 1.4
STRAP_LOW = -6.0
RES_BODY = 4.58
FINGER_Y = 30.4
T_VSS_LOW, T_VGF, T_VSS_HIGH, T_VGM = 47.2, 48.0, 48.8, 49.6
X_TRACK0 = 50.4
VCAS_Y = 58.6
CASCODE_Y = 60.0
PIN_Y = 70.2
TOP_ROUTE = 92.5
TAP_ROW = 69.2

CF_X = 217.0
CF_L, CF_W, CF_SD = 20.0, 17.5, 0.5
CF_RAILS = (10.5, 50.9, 91.3)          # vss rail and tap below, between and above the row pairs
CF_ROWS = ((12.1, "top"), (31.8, "bottom"), (52.5, "top"), (72.2, "bottom"))
CF_LINES = (30.7, 71.1)              # vgf lines between the rows of a pair

RF_X = CF_X + 4 * CF_L + 5 * CF_SD + 3.6
RF_SEGMENTS, RF_LENGTH, RF_PITCH = 50, 69.185, 0.83   # Magic counts a bend as one pitch, so l is 3499.92


def column_x(k):
    return k * PITCH


def unit_of_column(k):
    if k in (0, COLUMNS - 1):
        return "D"
    return UNITS[min(k, COLUMNS - 1 - k) - 1]


def draw_array(canvas):
    c = canvas
    array_right = column_x(COLUMNS)
    finger_x = {}

    # SUBSTRATE RAIL
    c.box(MET1, -22.5, 0.0, RF_X - 2.0, RAIL_TOP)
    c.tap(-22.0, 0.45, RF_X - 2.5, 0.95)

    # RAIL STRAP
    # The units return 200 uA along the rail. Alone, the 1.4 um met1 rail would sit about
    # 0.5 mV higher under the middle columns than under the end ones, which is 0.2% between
    # the test unit and the middle sinks, so it is widened and doubled in met2.
    c.box(MET1, -22.5, STRAP_LOW, RF_X - 7.0, 0.0)
    c.box(MET2, -22.5, STRAP_LOW, RF_X - 7.0, RAIL_TOP - 0.2)
    for row in range(7):
        y = STRAP_LOW + 0.5 + row
        for column in range(int(RF_X - 7.5 + 22.0)):
            x = -22.0 + column
            c.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # SOURCE RESISTORS
    c.resistor_marks(column_x(0) + STRIP_OFFSETS[0], RES_BODY - 2.08,
                     column_x(COLUMNS - 1) + STRIP_OFFSETS[2] + SOURCE_W, RES_BODY + SOURCE_L + 2.08)
    for k in range(COLUMNS):
        x = column_x(k)
        strip_c, strip_b, strip_a = (x + offset for offset in STRIP_OFFSETS)
        c.poly_resistor(strip_c, RES_BODY, SOURCE_W, SOURCE_L, terminals=("top",))
        c.poly_resistor(strip_b, RES_BODY, SOURCE_W, SOURCE_L)
        c.poly_resistor(strip_a, RES_BODY, SOURCE_W, SOURCE_L, terminals=("bottom",))
        top_li = (RES_BODY + SOURCE_L + 0.3, RES_BODY + SOURCE_L + 1.7)
        bottom_li = (RES_BODY - 1.7, RES_BODY - 0.3)
        c.box(LI, strip_b + SOURCE_W, top_li[0], strip_a, top_li[1])
        c.box(LI, strip_c + SOURCE_W, bottom_li[0], strip_b, bottom_li[1])
        c.box(MET1, strip_a + 0.1, RAIL_TOP - 0.2, strip_a + SOURCE_W - 0.1, RES_BODY - 1.0)

    # BOTTOM FINGERS
    for k in range(COLUMNS):
        x = column_x(k)
        unit = unit_of_column(k)
        finger = c.mos(x + 0.2, FINGER_Y, FINGER_W, FINGER_L, gate="top")
        finger_x[k] = finger
        c.vertical(finger["source"], RES_BODY + SOURCE_L + 1.0, finger["strap"][0] + 0.1)
        c.box(MET1, finger["source"] - 0.115, RES_BODY + SOURCE_L + 0.6, x + 1.3, RES_BODY + SOURCE_L + 1.6)
        gate_track = {"D": T_VSS_LOW, "M": T_VGM}.get(unit, T_VGF)
        c.drop(finger["gate"], finger["gate_edge"] - 0.1, gate_track)
        if unit == "D":
            short_y = FINGER_Y - 0.75
            c.box(MET1, finger["source"] - 0.115, short_y - 0.15, finger["drain"] + 0.115, short_y + 0.15)
            c.vertical(finger["drain"], short_y - 0.15, finger["strap"][0] + 0.1)
            c.drop(finger["drain"], finger["strap"][1] - 0.1, T_VSS_LOW)

    # SUBSTRATE TIES BETWEEN THE FINGERS
    for k in range(COLUMNS - 1):
        x = column_x(k) + 8.55
        c.box(TAP, x - 0.25, FINGER_Y, x + 0.25, FINGER_Y + FINGER_W)
        c.box(PSDM, x - 0.375, FINGER_Y - 0.125, x + 0.375, FINGER_Y + FINGER_W + 0.125)
        c.contact_column(x - 0.085, x + 0.085, FINGER_Y, FINGER_Y + FINGER_W, strap=False)
        c.box(LI, x - 0.085, FINGER_Y + FINGER_W - 0.5, x + 0.085, T_VSS_LOW - 0.215)
        c.mcon(x, T_VSS_LOW - 0.3)
        c.via1(x, T_VSS_LOW)

    # GATE TRACKS
    # vgf runs between two vss tracks from the first sink column to C_f.
    c.track(T_VSS_LOW, -1.2, CF_X - 1.2)
    c.track(T_VGF, finger_x[2]["gate"], CF_X - 0.35)
    c.track(T_VSS_HIGH, -1.2, CF_X - 1.2)
    c.track(T_VGM, finger_x[1]["gate"], array_right + 0.5)
    c.label("vgf", MET2_LABEL, finger_x[10]["gate"] + 1.0, T_VGF)
    c.label("vgm", MET2_LABEL, finger_x[10]["gate"] + 1.0, T_VGM)

    # LEFT VSS SPINE
    c.vertical(-1.2, 0.0, TAP_ROW + 0.2, width=0.6)
    for y in (T_VSS_LOW, T_VSS_HIGH, TAP_ROW):
        c.via1(-1.2, y)

    # CASCODES
    cascode = {}
    for j, unit in enumerate(CASCODE_ORDER):
        x = column_x(2 * j + 1) + 2.0
        cascode[unit] = c.mos(x, CASCODE_Y, CASCODE_W, CASCODE_L, gate="bottom")
        c.drop(cascode[unit]["gate"], cascode[unit]["gate_edge"] + 0.1, VCAS_Y)
    c.track(VCAS_Y, -4.75, cascode[CASCODE_ORDER[-1]]["gate"])
    c.label("vcas", MET2_LABEL, cascode[CASCODE_ORDER[0]]["gate"] + 1.0, VCAS_Y)

    # CASCODE SOURCES
    # One met2 track for each unit joins its two fingers and its cascode.
    for index, unit in enumerate(UNITS):
        y = X_TRACK0 + 0.8 * index
        left, right = index + 1, COLUMNS - 2 - index
        source = cascode[unit]["source"]
        for k in (left, right):
            c.drop(finger_x[k]["drain"], finger_x[k]["strap"][1] - 0.1, y)
        c.drop(source, cascode[unit]["strap"][0] + 0.1, y)
        xs = [finger_x[left]["drain"], finger_x[right]["drain"], source]
        c.track(y, min(xs), max(xs))

    # SUBSTRATE TIE OVER THE CASCODES
    c.tap(0.5, TAP_ROW - 0.2, column_x(19) + 8.0, TAP_ROW + 0.2, strap=False)
    c.track(TAP_ROW, -1.2, column_x(19) + 7.0)
    for j in range(len(CASCODE_ORDER)):
        x = column_x(2 * j + 1) + 6.0
        c.mcon(x, TAP_ROW)
        c.via1(x, TAP_ROW)

    # OUTPUTS
    for unit in CASCODE_ORDER:
        drain = cascode[unit]["drain"]
        if unit == "M":
            c.drop(drain, cascode[unit]["strap"][1] - 0.1, TOP_ROUTE)
            continue
        c.vertical(drain, cascode[unit]["strap"][1] - 0.1, PIN_Y + 0.3)
        c.box(MET1, drain - 0.25, PIN_Y - 0.4, drain + 0.25, PIN_Y + 0.3)
        c.pin(DRAIN_NET[unit], 1, drain, PIN_Y)

    # VGM RISER TO THE TOP ROUTE
    riser = array_right + 0.5
    c.via1(riser, T_VGM)
    c.drop(riser, T_VGM, TOP_ROUTE)
    return cascode[CASCODE_ORDER[-1]]["drain"]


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
    c.box(MET2, CF_X - 0.6, CF_LINES[0] - 0.16, CF_X - 0.1, CF_LINES[1] + 0.16)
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
    jog = xsn["strap"][1] + 0.15
    c.box(MET1, vgf_head - 0.115, jog - 0.15, xsn["source"] + 0.115, jog + 0.15)
    c.box(MET1, xsn["drain"] - 0.115, jog - 0.15, x0 + 1.865, jog + 0.15)
    c.vertical(vgf_head, jog - 0.15, U_VGF)
    c.drop(x0 + 1.75, jog - 0.15, U_VGM)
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
    jog = xsp["strap"][1] + 0.15
    c.box(MET1, xsp["drain"] - 0.115, jog - 0.15, x0 + 6.315, jog + 0.15)
    c.drop(x0 + 6.2, jog - 0.15, U_VGM)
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
    c.track(U_VDD, settle_p["source"], out_p["source"])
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
    c.drop(rc_x[-1] + rc_w / 2, RES_BODY + rc_l + 1.0, VCAS_Y)
    holder = c.mos(-13.29, 74.0, 10.0, 20.0, gate="bottom")
    c.drop(holder["gate"], holder["gate_edge"] + 0.1, VCAS_Y)
    top_rail = 85.4
    for x in (holder["source"], holder["drain"]):
        c.vertical(x, holder["strap"][0] + 0.1, top_rail)
    c.box(MET1, -22.5, top_rail - 0.5, holder["drain"] + 0.3, top_rail + 0.5)
    c.tap(-21.5, top_rail - 0.25, holder["drain"] - 0.5, top_rail + 0.25)

    # OUTER VSS SPINE
    c.vertical(-22.2, 0.0, top_rail + 0.5, width=0.6)


def build(path):
    canvas = Canvas("fq_array")
    master_drain = draw_array(canvas)
    draw_filter_capacitor(canvas)
    vgf_head, vgm_head, rf_right = draw_filter_resistor(canvas)
    block_right = rf_right + 1.2
    draw_bypass(canvas, vgf_head, vgm_head, block_right)
    draw_cascode_bias(canvas)

    # VGM ROUTE OVER C_F
    canvas.drop(block_right, U_VGM, TOP_ROUTE)
    canvas.via1(block_right, U_VGM)
    canvas.track(TOP_ROUTE, master_drain, block_right)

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

#!/usr/bin/env python3
import argparse
from pathlib import Path

from devices import LI, MET1, NSDM, NWELL, TAP, Canvas

# ROWS AND CHANNELS
# PMOS above, NMOS below. Gates meet in the middle channel; PMOS sources and drains go up to
# the top channel and NMOS ones down to the bottom channel. Risers on the right join channels.
Y_N = 0.0                      # NMOS diffusion bottom
Y_P = 32.5                     # PMOS diffusion bottom
FINGER_W = 56.0               # mirror finger height
TRACK_PITCH = 0.8

# The inverter chain's nets keep to the far side of each channel, behind static tracks, because
# their edges coupled into sense and the clamp's gates made the extracted comparator oscillate.
# In the bottom channel vdd is that static track, since clampg runs beside them across the whole
# mirror row.
# vbp and vbpc run between the vdd track and a vss shield, because edges of tmode, tmodeb and the
# mirror gate on neighbouring tracks reached the core's lines when test mode was entered or left.
SWITCHING = ["stage1", "stage2", "stage3", "cmp"]
BOTTOM_NETS = ["vss", "tmodeb", "tin", "mirror", "ref1", "ref2", "ref3", "casc", "gref", "pad", "cgd",
               "cgate", "clampg", "sense", "tmode", "vbp", "vdd", "stage1", "stage2", "stage3", "cmp"]
MIDDLE_NETS = ["sense", "clampg", "ckg", "gref", "cgate", "tin", "casc", "mirror", "tmodeb", "tmode",
               "vdd", "vbpc", "vbp", "vss", "stage1", "stage2", "stage3"]
TOP_NETS = ["stage3", "cmp", "stage2", "stage1", "tmodeb", "vdd", "park", "bias1", "bias2", "steer1",
            "steer2", "dmid", "cmid", "tin", "mirror", "sense", "casc", "clampg", "cgate", "dsrc",
            "csrc", "rd2", "ckg", "gref", "ref1", "ref2", "ref3", "vss"]

Y_BOTTOM0 = -3.0               # first bottom track, going down
Y_MIDDLE0 = 17.0               # first middle track, going up
Y_TOP0 = Y_P + FINGER_W + 2.0  # first top track, going up

# PMOS ROW: name, w, l, lvt, source, gate, drain, terminals taken down to the middle channel
# sense stays in the middle channel on a short track: the copy's cascode and the first inverter
# sit at the left end of the PMOS row, over the NMOS that share the node.
PMOS = [
    ("XI1P", 0.5, 0.5, True, "vdd", "sense", "stage1", ()),
    ("XMCU", 1, 1, True, "sense", "ckg", "vss", ("source",)),
    ("XMCC", 16, 1, True, "cmid", "casc", "sense", ("drain",)),
    ("XMDC", 16, 1, True, "dmid", "casc", "tin", ()),
    ("XMX0", 56, 14, True, "vdd", "vdd", "vdd", ()),
    ("XMD0", 56, 14, True, "dsrc", "mirror", "dmid", ()),
    ("XMC0", 56, 14, True, "csrc", "mirror", "cmid", ()),
    ("XMC1", 56, 14, True, "csrc", "mirror", "cmid", ()),
    ("XMD1", 56, 14, True, "dsrc", "mirror", "dmid", ()),
    ("XMD2", 56, 14, True, "dsrc", "mirror", "dmid", ()),
    ("XMC2", 56, 14, True, "csrc", "mirror", "cmid", ()),
    ("XMC3", 56, 14, True, "csrc", "mirror", "cmid", ()),
    ("XMD3", 56, 14, True, "dsrc", "mirror", "dmid", ()),
    ("XMX1", 56, 14, True, "vdd", "vdd", "vdd", ()),
    ("XPKD", 30, 1, True, "park", "tin", "tin", ()),
    ("XPKS", 4, 0.5, False, "vdd", "tmode", "park", ()),
    ("XGSP", 2, 2, True, "tin", "tmodeb", "mirror", ()),
    ("XGPU", 1, 0.5, False, "vdd", "tmode", "mirror", ()),
    ("XTIP", 0.84, 0.15, False, "vdd", "tmode", "tmodeb", ()),
    ("XBP", 12, 8, True, "vdd", "vbp", "bias1", ()),
    ("XBPC", 8, 4, True, "bias1", "vbpc", "steer1", ()),
    ("XBON", 1, 0.35, True, "steer1", "tmodeb", "clampg", ()),
    ("XBOFF", 0.42, 0.15, False, "steer1", "tmode", "vss", ()),
    ("XBP2", 12, 8, True, "vdd", "vbp", "bias2", ()),
    ("XBPC2", 8, 4, True, "bias2", "vbpc", "steer2", ()),
    ("XBON2", 1, 0.35, True, "steer2", "tmodeb", "cgate", ()),
    ("XBOFF2", 0.42, 0.15, False, "steer2", "tmode", "vss", ()),
    ("XMB", 0.42, 8, True, "vdd", "casc", "casc", ()),
    ("XI2P", 0.84, 0.5, False, "vdd", "stage1", "stage2", ()),
    ("XI3P", 0.84, 0.5, False, "vdd", "stage2", "stage3", ()),
    ("XI4P", 1.68, 0.5, False, "vdd", "stage3", "cmp", ()),
]

# NMOS ROW: name, w, l, source, gate, drain, terminals taken up to the middle channel
NMOS = [
    ("XMCK", 14, 1, "cgd", "ckg", "sense", ("drain",)),
    ("XMCL", 14, 1, "sense", "clampg", "vdd", ("source",)),
    ("XPDS", 0.42, 1, "vss", "tmodeb", "sense", ("drain",)),
    ("XI1N", 1, 0.5, "vss", "sense", "stage1", ()),
    ("XMCG", 14, 1, "pad", "cgate", "cgd", ()),
    ("XTIN", 0.42, 0.15, "vss", "tmode", "tmodeb", ()),
    ("XGSN", 2, 0.15, "tin", "tmode", "mirror", ()),
    ("XMN1", 0.88, 1, "ref1", "cgate", "cgate", ()),
    ("XMN2", 0.88, 1, "ref2", "cgate", "casc", ()),
    ("XMN3", 0.88, 1, "ref3", "gref", "gref", ()),
    ("XI2N", 0.42, 0.5, "vss", "stage1", "stage2", ()),
    ("XI3N", 0.42, 0.5, "vss", "stage2", "stage3", ()),
    ("XI4N", 0.84, 0.5, "vss", "stage3", "cmp", ()),
    ("XPDC", 0.42, 1, "vss", "tmodeb", "clampg", ()),
    ("XPDP", 4, 0.5, "vss", "tmodeb", "pad", ()),
]

# MIRROR RESISTORS
# Strips D D C C C C D D; a strip's bottom net, then its top net.
STRIP_W, STRIP_L, STRIP_PITCH = 9.0, 53.2, 10.0
STRIPS = [("vdd", "rd1"), ("rd2", "rd1"), ("vdd", "rc1"), ("rc2", "rc1"),
          ("rc2", "rc3"), ("csrc", "rc3"), ("rd2", "rd3"), ("dsrc", "rd3")]
TOP_JUMPERS = [(0, 1), (2, 3), (4, 5), (6, 7)]
BOTTOM_JUMPERS = [(3, 4)]

# BIAS RESISTORS: name, strips, first head net, last head net
SERPENTINE_W, SERPENTINE_L, SERPENTINE_PITCH = 0.35, 24.3, 0.83
SERPENTINES = [("XRS", 4, "clampg", "ckg"), ("XRK", 10, "ckg", "gref"), ("XRR1", 4, "ref1", "vss"),
               ("XRR2", 4, "ref2", "vss"), ("XRR3", 4, "ref3", "vss")]

PORTS = ["vdd", "vss", "tmode", "vbp", "vbpc", "tin", "pad", "cmp"]


class Channels:
    """Met2 tracks of the three channels, each net at a fixed y, spanning its drops."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.y = {}
        for name, nets, y0, step in (("bottom", BOTTOM_NETS, Y_BOTTOM0, -TRACK_PITCH),
                                     ("middle", MIDDLE_NETS, Y_MIDDLE0, TRACK_PITCH),
                                     ("top", TOP_NETS, Y_TOP0, TRACK_PITCH)):
            for index, net in enumerate(nets):
                self.y[name, net] = y0 + index * step
        self.xs = {}
        self.drops = []

    def drop(self, channel, net, x, y_from):
        y = self.y[channel, net]
        self.canvas.drop(x, y_from, y)
        self.xs.setdefault((channel, net), []).append(x)
        self.drops.append((x, min(y, y_from) - 0.16, max(y, y_from) + 0.16, net))

    def clashes(self):
        """Pairs of drops of two nets close enough in x to short in met1."""
        found = []
        for index, (x, low, high, net) in enumerate(self.drops):
            for x2, low2, high2, net2 in self.drops[index + 1:]:
                if net != net2 and abs(x - x2) < 0.42 and low < high2 and low2 < high:
                    found.append((net, net2, round(x, 3), round(x2, 3)))
        return found

    def draw(self, risers):
        for (channel, net), xs in self.xs.items():
            if net in risers:
                xs = xs + [risers[net]]
            self.canvas.track(self.y[channel, net], min(xs), max(xs))


def ntap_column(c, x, y0, y1):
    """Well tie beside a tall PMOS, joined in li to the tie row under the PMOS row."""
    c.box(TAP, x - 0.25, y0, x + 0.25, y1)
    c.box(NSDM, x - 0.375, y0 - 0.125, x + 0.375, y1 + 0.125)
    c.contact_column(x - 0.085, x + 0.085, y0, y1, strap=False)
    c.box(LI, x - 0.085, Y_P - 2.0, x + 0.085, y0 + 0.5)


def draw(c):
    ch = Channels(c)
    x = 0.0

    # PMOS ROW
    # The mirror fingers run X D C C D D C C D X, each tall device with an n-tap column after it.
    # A column reaches as high as the device after it, because the column on the far side of a
    # 14 um finger alone does not keep the finger within the latch-up distance.
    pmos_middle = []
    for index, (name, w, l, lvt, source, gate, drain, down) in enumerate(PMOS):
        device = c.mos(x, Y_P, w, l, gate="bottom", implant="p", lvt=lvt)
        for terminal, net in (("source", source), ("drain", drain)):
            if terminal in down:
                ch.drop("middle", net, device[terminal], device["strap"][0] + 0.1)
                pmos_middle.append((device[terminal], net))
            else:
                ch.drop("top", net, device[terminal], device["strap"][1] - 0.1)
        ch.drop("middle", gate, device["gate"], device["gate_edge"] + 0.1)
        pmos_middle.append((device["gate"], gate))
        width = 2 * 0.29 + l
        if w > 12:
            following = PMOS[index + 1][1] if index + 1 < len(PMOS) else 0
            ntap_column(c, x + width + 1.3, Y_P, Y_P + max(w, following))
            x += width + 2.6
        else:
            x += width + 1.2
    pmos_right = x

    # WELL AND ITS TIE ROW
    tap_row = Y_P - 2.0
    c.box(NWELL, -1.5, tap_row - 1.0, pmos_right + 0.5, Y_P + FINGER_W + 1.0)
    c.box(TAP, -1.0, tap_row - 0.25, pmos_right, tap_row + 0.25)
    c.box(NSDM, -1.125, tap_row - 0.375, pmos_right + 0.125, tap_row + 0.375)
    c.contact_row(-1.0, pmos_right, tap_row, li_only=True)
    x_tie = -0.6
    c.mcon(x_tie, tap_row)
    ch.drop("middle", "vdd", x_tie, tap_row)
    x_tie = pmos_right - 0.3
    c.mcon(x_tie, tap_row)
    ch.drop("middle", "vdd", x_tie, tap_row)

    # NMOS ROW
    # A device whose middle-channel drops would fall beside a PMOS drop of another net moves
    # right, to keep their met1 apart.
    x = 0.5
    for name, w, l, source, gate, drain, up in NMOS:
        while True:
            xs = {"source": x + 0.145, "gate": x + 0.29 + l / 2, "drain": x + 0.29 + l + 0.145}
            nets = {"source": source, "gate": gate, "drain": drain}
            middle = [(xs[t], nets[t]) for t in ("source", "gate", "drain") if t == "gate" or t in up]
            if not any(abs(xm - xp) < 0.6 and net != pnet for xm, net in middle for xp, pnet in pmos_middle):
                break
            x += 0.5
        device = c.mos(x, Y_N, w, l, gate="top", implant="n")
        for terminal, net in (("source", source), ("drain", drain)):
            if terminal in up:
                ch.drop("middle", net, device[terminal], device["strap"][1] - 0.1)
            else:
                ch.drop("bottom", net, device[terminal], device["strap"][0] + 0.1)
        ch.drop("middle", gate, device["gate"], device["gate_edge"] - 0.1)
        x += 2 * 0.29 + l + 1.6
    nmos_right = x

    # SUBSTRATE TIES
    # A row under the NMOS row, across the bottom channel, and one under the bottom channel.
    # The row above the NMOS keeps the tall devices within the latch-up distance.
    for y in (Y_N - 1.6, ch.y["bottom", BOTTOM_NETS[-1]] - 1.0, Y_N + 15.6):
        c.tap(0.0, y - 0.25, max(nmos_right, 20.0), y + 0.25, kind="p", strap=False)
        c.box(LI, -0.95, y - 0.085, 0.3, y + 0.085)
        c.mcon(-0.8, y)
        c.vertical(-0.8, y, ch.y["bottom", "vss"])
        c.via1(-0.8, ch.y["bottom", "vss"])
    ch.xs[("bottom", "vss")].append(-0.8)

    # MIRROR RESISTORS
    y_res = ch.y["top", TOP_NETS[-1]] + 4.0
    x0 = 2.0
    strips = []
    for index, (bottom, top) in enumerate(STRIPS):
        left = x0 + index * STRIP_PITCH
        terminals = ("bottom",) if index not in (3, 4) else ()
        ends = c.poly_resistor(left, y_res, STRIP_W, STRIP_L, terminals=terminals)
        strips.append(left)
        if "bottom" in terminals:
            ch.drop("top", bottom, ends["centre"], ends["bottom"])
    for a, b in TOP_JUMPERS:
        c.box(LI, strips[a] + STRIP_W, y_res + STRIP_L + 0.3, strips[b], y_res + STRIP_L + 1.7)
    for a, b in BOTTOM_JUMPERS:
        c.box(LI, strips[a] + STRIP_W, y_res - 1.7, strips[b], y_res - 0.3)
    c.resistor_marks(x0, y_res - 2.08, strips[-1] + STRIP_W, y_res + STRIP_L + 2.08)

    # BIAS RESISTORS
    x = strips[-1] + STRIP_W + 3.0
    for name, count, first, last in SERPENTINES:
        ends = c.serpentine(x, y_res, SERPENTINE_W, SERPENTINE_L, count, SERPENTINE_PITCH)
        ch.drop("top", first, ends["first"], y_res - 1.0)
        ch.drop("top", last, ends["last"], y_res - 1.0)
        right = x + (count - 1) * SERPENTINE_PITCH + SERPENTINE_W
        c.resistor_marks(x, y_res - 2.08, right, y_res + SERPENTINE_L + SERPENTINE_W)
        x = right + 2.5
    resistors_right = x

    # SUBSTRATE TIE ABOVE THE RESISTORS
    y_tie = y_res + STRIP_L + 4.0
    c.tap(x0, y_tie - 0.25, resistors_right, y_tie + 0.25, kind="p", strap=False)
    c.mcon(x0 + 0.5, y_tie)
    c.box(MET1, -3.0, y_tie - 0.3, x0 + 0.7, y_tie + 0.3)

    # SHIELD
    ch.xs["middle", "vss"] = [min(ch.xs["middle", "vbp"] + ch.xs["middle", "vbpc"])]

    # RISERS
    # Each net in more than one channel gets a met1 riser on the right, with a via at each
    # of its tracks.
    right = max(pmos_right, nmos_right, resistors_right) + 2.0
    nets = []
    for (channel, net) in ch.xs:
        if net not in nets:
            nets.append(net)
    for net in PORTS:
        if net not in nets:
            nets.append(net)
    nets = [net for net in nets if net not in SWITCHING] + [net for net in nets if net in SWITCHING]
    risers = {}
    for net in nets:
        if net == SWITCHING[0]:
            right += 3 * TRACK_PITCH
        channels = [name for name in ("bottom", "middle", "top") if (name, net) in ch.xs]
        if len(channels) > 1 or net in PORTS:
            risers[net] = right + len(risers) * TRACK_PITCH
    for net, xr in risers.items():
        ys = [ch.y[name, net] for name in ("bottom", "middle", "top") if (name, net) in ch.xs]
        if net in ("vbp", "vbpc", "tmode") and ("middle", net) in ch.xs:
            ys = [ch.y["middle", net]]
        c.vertical(xr, min(ys) - 0.16, max(ys) + 0.16)
        for y in ys:
            c.via1(xr, y)
    clashes = ch.clashes()
    if clashes:
        raise SystemExit(f"drops too close: {clashes}")
    ch.draw(risers)

    # VSS SPINE TO THE RESISTOR TIE
    c.vertical(-3.0, ch.y["bottom", "vss"], y_tie + 0.3, width=0.6)
    c.via1(-3.0, ch.y["bottom", "vss"])
    ch.xs[("bottom", "vss")].append(-3.0)
    c.track(ch.y["bottom", "vss"], -3.0, risers["vss"])

    # PORTS
    for net in PORTS:
        channel = next(name for name in ("bottom", "middle", "top") if (name, net) in ch.xs)
        c.pin(net, 2, risers[net], ch.y[channel, net])


def build(path):
    canvas = Canvas("fq_comparator")
    draw(canvas)
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/fq_comparator.gds")
    build(Path(parser.parse_args().out))


if __name__ == "__main__":
    main()

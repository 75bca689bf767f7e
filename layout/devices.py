import gdstk
# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET1_RES = (68, 13)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
URPM = (79, 20)
LVTN = (125, 44)

GRID = 0.005
SD = 0.29            # source and drain strip beside a gate
TRACK = 0.4          # met2 track width
STRAP = 0.23         # met1 strap over a contact column


def snap(value):
    return round(value / GRID) * GRID


def spread(low, high, size, pitch):
    """Start coordinates of as many cuts as fit in [low, high], centred."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = snap((low + high - (count - 1) * pitch - size) / 2)
    return [start + index * pitch for index in range(count)]


class Canvas:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def pin(self, text, level, x, y):
        """A port: pin shape and label on met1 (level 1) or met2 (level 2)."""
        layer = MET1_PIN if level == 1 else MET2_PIN
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.label(text, layer, x, y)

    # WIRES
    def vertical(self, x, y0, y1, width=STRAP):
        self.box(MET1, x - width / 2, y0, x + width / 2, y1)

    def track(self, y, x0, x1, width=TRACK):
        self.box(MET2, x0 - 0.2, y - width / 2, x1 + 0.2, y + width / 2)

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def drop(self, x, y_from, y_track):
        """met1 from a terminal to a met2 track, with its via."""
        self.vertical(x, y_from, y_track)
        self.via1(x, y_track)

    def contact_column(self, x0, x1, y0, y1, strap=True):
        """licon column on diffusion or tap, li over it, and mcons under a met1 strap."""
        centre = (x0 + x1) / 2
        starts = spread(y0 + 0.08, y1 - 0.08, 0.17, 0.34)
        for y in starts:
            self.box(LICON, centre - 0.085, y, centre + 0.085, y + 0.17)
        li0, li1 = starts[0] - 0.085, starts[-1] + 0.255
        self.box(LI, centre - 0.085, li0, centre + 0.085, li1)
        if not strap:
            return li0, li1
        cuts = spread(li0, li1, 0.17, 0.36)
        for y in cuts:
            self.box(MCON, centre - 0.085, y, centre + 0.085, y + 0.17)
        self.box(MET1, centre - STRAP / 2, cuts[0] - 0.06, centre + STRAP / 2, cuts[-1] + 0.23)
        return cuts[0] - 0.06, cuts[-1] + 0.23

    def contact_row(self, x0, x1, y_centre, li_only=False, mcon_pitch=0.36):
        """Horizontal licon row on a tap strip, li over it, mcons and a met1 strap."""
        starts = spread(x0 + 0.08, x1 - 0.08, 0.17, 0.34)
        for x in starts:
            self.box(LICON, x, y_centre - 0.085, x + 0.17, y_centre + 0.085)
        self.box(LI, starts[0] - 0.085, y_centre - 0.085, starts[-1] + 0.255, y_centre + 0.085)
        if li_only:
            return
        cuts = spread(starts[0] - 0.085, starts[-1] + 0.255, 0.17, mcon_pitch)
        for x in cuts:
            self.box(MCON, x, y_centre - 0.085, x + 0.17, y_centre + 0.085)

    def mcon(self, x, y):
        """One mcon from li to met1, with a met1 pad."""
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    # DEVICES
    def mos(self, x, y, w, l, gate="top", implant="n", lvt=False, sd=SD, strap=True):
        """Vertical-gate MOSFET, diffusion lower-left at (x, y).

        Returns the x of source, gate and drain, the y range of the source and drain
        straps, and the y of the gate pad's outer edge.
        """
        x_end = x + 2 * sd + l
        gate0, gate1 = x + sd, x + sd + l
        self.box(DIFF, x, y, x_end, y + w)
        if implant:
            self.box(NSDM if implant == "n" else PSDM, x - 0.125, y - 0.125, x_end + 0.125, y + w + 0.125)

        # GATE AND ITS CONTACT HEAD
        head = max(l, 0.33)
        head0, head1 = (gate0 + gate1 - head) / 2, (gate0 + gate1 + head) / 2
        if gate == "top":
            cut0 = y + w + 0.235
            self.box(POLY, gate0, y - 0.15, gate1, cut0)
            self.box(POLY, head0, cut0 - 0.08, head1, cut0 + 0.25)
        else:
            cut0 = y - 0.405
            self.box(POLY, gate0, cut0 + 0.17, gate1, y + w + 0.15)
            self.box(POLY, head0, cut0 - 0.08, head1, cut0 + 0.25)
        starts = spread(head0 + 0.08, head1 - 0.08, 0.17, 0.34)
        for cx in starts:
            self.box(LICON, cx, cut0, cx + 0.17, cut0 + 0.17)
        self.box(LI, starts[0] - 0.085, cut0, starts[-1] + 0.255, cut0 + 0.17)
        self.box(NPC, starts[0] - 0.1, cut0 - 0.1, starts[-1] + 0.27, cut0 + 0.27)
        gate_x = (gate0 + gate1) / 2
        self.box(MCON, gate_x - 0.085, cut0, gate_x + 0.085, cut0 + 0.17)
        self.box(MET1, gate_x - 0.115, cut0 - 0.06, gate_x + 0.115, cut0 + 0.23)
        gate_edge = cut0 + 0.23 if gate == "top" else cut0 - 0.06
        if lvt:
            self.box(LVTN, gate0 - 0.18, y - 0.18, gate1 + 0.18, y + w + 0.18)

        # SOURCE AND DRAIN
        source_x, drain_x = x + sd / 2, x_end - sd / 2
        span = None
        for centre in (source_x, drain_x):
            span = self.contact_column(centre - 0.085, centre + 0.085, y, y + w, strap)
        return dict(source=source_x, gate=gate_x, drain=drain_x, strap=span, gate_edge=gate_edge)

    def poly_resistor(self, x, y, w, l, terminals=()):
        """Straight res_high_po or res_xhigh_po strip, body from y to y + l.

        Heads named in terminals ("bottom", "top") get mcons and a met1 pad; the
        others get li only, for li jumpers. Implant and marker layers are drawn
        per group by the caller.
        """
        self.box(POLY, x, y - 2.08, x + w, y + l + 2.08)
        self.box(POLYRES, x, y, x + w, y + l)
        self.resistor_head(x, w, y - 2.0, y, "bottom" in terminals)
        self.resistor_head(x, w, y + l, y + l + 2.0, "top" in terminals)
        return dict(bottom=(y - 1.0), top=(y + l + 1.0), centre=x + w / 2)

    def resistor_head(self, x, w, y0, y1, strap):
        """Licon slots from y0 to y1 on a poly resistor's head, li over them, mcons if strapped."""
        if w < 0.9:
            slots = [x + (w - 0.19) / 2]
        else:
            slots = spread(x + 0.265, x + w - 0.265, 0.19, 0.71)
        for sx in slots:
            self.box(LICON, sx, y0, sx + 0.19, y1)
        self.box(LI, x, y0 - 0.08, x + w, y1 + 0.08)
        if not strap:
            return
        columns = spread(x, x + w, 0.17, 0.36) if w >= 0.5 else [x + (w - 0.17) / 2]
        rows = spread(y0 - 0.08, y1 + 0.08, 0.17, 0.36)
        for cx in columns:
            for cy in rows:
                self.box(MCON, cx, cy, cx + 0.17, cy + 0.17)
        self.box(MET1, columns[0] - 0.04, rows[0] - 0.06, columns[-1] + 0.21, rows[-1] + 0.23)

    def serpentine(self, x, y, w, l, count, pitch, heads="bottom"):
        """Poly resistor of count strips, bodies from y to y + l, joined by bends of width w.

        The bends alternate between top and bottom, and the two ends take contact heads
        below the first and last strips (above them with heads="top"), so count must be even.
        """
        pieces = []
        for index in range(count):
            left = x + index * pitch
            pieces.append((left, y, left + w, y + l))
            if index < count - 1:
                upper = (index % 2 == 0) == (heads == "bottom")
                bend = y + l if upper else y - w
                pieces.append((left, bend, left + pitch + w, bend + w))
        for piece in pieces:
            self.box(POLY, *piece)
            self.box(POLYRES, *piece)
        last = x + (count - 1) * pitch
        for left in (x, last):
            if heads == "bottom":
                self.box(POLY, left, y - 2.08, left + w, y)
                self.resistor_head(left, w, y - 2.0, y, strap=True)
            else:
                self.box(POLY, left, y + l, left + w, y + l + 2.08)
                self.resistor_head(left, w, y + l, y + l + 2.0, strap=True)
        return dict(first=x + w / 2, last=last + w / 2)

    def resistor_marks(self, x0, y0, x1, y1, kind="high"):
        """Marker and implants over a group of resistor strips (poly extent given)."""
        self.box(RPM if kind == "high" else URPM, x0 - 0.3, y0 - 0.2, x1 + 0.3, y1 + 0.2)
        self.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        self.box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)

    def tap(self, x0, y0, x1, y1, kind="p", strap=True):
        """Substrate or well tie strip along x, li over it, mcons to met1 if strapped."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.contact_row(x0, x1, (y0 + y1) / 2, li_only=not strap)


"""Device and contact shapes of the SKY130 kit, drawn with klayout.db.

The cell scripts (pa_stage.py, pa_bias.py) place these and strap them; this
file only knows the kit's layers and the few rules that fix each shape.
Distances are in um. The numbers are the kit's minimum rules plus a margin,
named where they first appear.
"""

import math
import klayout.db as db

# GDS layer / datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)      # marks the body of a poly resistor
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Canvas:
    """One top cell and the shapes drawn into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        li = self.layout.layer(*layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(li).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, layer, name, box):
        """A port: the metal, its pin shape and a label at its centre."""
        self.rect(layer, *box)
        self.rect(PIN[layer], *box)
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(
            db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def write(self, path):
        self.layout.write(path)


def cuts(cv, layer, size, space, box, margin):
    """An array of square cuts centred in box, kept margin inside it."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = sx + i * pitch
            cy = sy + j * pitch
            cv.rect(layer, cx, cy, cx + size, cy + size)


# cut size, cut space, enclosure by the metal below and above
VIAS = {
    (M1, M2): (VIA1, 0.15, 0.17, 0.085),
    (M2, M3): (VIA2, 0.20, 0.20, 0.085),
    (M3, M4): (VIA3, 0.20, 0.20, 0.09),
}
ORDER = [M1, M2, M3, M4]


def via(cv, lower, upper, box):
    """Cuts from lower metal to upper metal over box, with both metals drawn."""
    i0, i1 = ORDER.index(lower), ORDER.index(upper)
    for a, b in zip(ORDER[i0:i1], ORDER[i0 + 1:i1 + 1]):
        cut, size, space, enc = VIAS[(a, b)]
        cv.rect(a, *box)
        cv.rect(b, *box)
        cuts(cv, cut, size, space, box, enc)


def tap_strip(cv, x0, x1, y0, ntype):
    """A substrate (ptap) or well (ntap) tie, 0.34 um of tap, with its met1.

    Returns the met1 box. ntype=True is an n tap, which the caller puts in
    the device's nwell.
    """
    y1 = y0 + 0.34
    cv.rect(TAP, x0, y0, x1, y1)
    cv.rect(NSDM if ntype else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    # licon enclosure by tap: 0.085 long side, 0.12 at the ends
    cuts(cv, LICON, 0.17, 0.17, (x0 + 0.035, y0, x1 - 0.035, y1), 0.085)
    cv.rect(LI, x0, y0 + 0.0, x1, y1)
    cuts(cv, MCON, 0.17, 0.19, (x0, y0, x1, y1), 0.085)
    return cv.rect(M1, x0, y0 + 0.02, x1, y1 - 0.02)


class Mos:
    """A multi-finger transistor: nf gates of w x l on one diffusion.

    Source and drain strips alternate, source first, each a column of licon
    and mcon under a 0.26 um met1 strip. The gates join in a poly bar above
    the diffusion, contacted along its length to a met1 bar. A tap strip
    below ties the body. Origin is the lower left corner of the diffusion.

    With dummies, one more gate at each end shares the diffusion, so the
    outer fingers see the same neighbours as the inner ones. Its gate and
    outer strip are tied to the tap strip's met1, so the device's source must
    be its body net; with tap=False the caller draws that tap strip where
    Mos would. The outer strips count as source strips.
    """

    SD = 0.33        # contacted source/drain width between gates (licon 0.17 + 2 x 0.08)
    TAPGAP = 0.40    # diffusion to tap (difftap.3, 0.27, plus margin)
    BAR = 0.16       # diffusion to the gate bar: its licon 0.24 off a p diffusion (licon.9 + psdm.5a, 0.235)

    def __init__(self, cv, x, y, w, l, nf, pmos=False, lvt=False, tap=True, dummies=False):
        self.cv, self.x, self.y, self.w, self.l, self.nf = cv, x, y, w, l, nf
        self.pmos = pmos
        sd, pitch = self.SD, self.SD + l
        length = nf * pitch + sd
        self.length = length
        # extent of the diffusion, dummies included
        self.left = x - pitch if dummies else x
        self.right = x + length + pitch if dummies else x + length
        cv.rect(DIFF, x, y, x + length, y + w)
        cv.rect(PSDM if pmos else NSDM, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
        # gates and their bar
        bar0, bar1 = y + w + self.BAR, y + w + self.BAR + 0.33
        self.gates = []
        for i in range(nf):
            gx = x + sd + i * pitch
            cv.rect(POLY, gx, y - 0.13, gx + l, bar1)
            self.gates.append(gx)
        # the bar reaches 0.1 past the outer gates, so one short gate still
        # takes a contact (licon 0.17 with 0.08 of poly, licon.8)
        gb = (x + sd - 0.1, bar0, x + sd + (nf - 1) * pitch + l + 0.1, bar1)
        cv.rect(POLY, *gb)
        # gate contacts: licon 0.24 from the diffusion, npc 0.1 round them
        cuts(cv, LICON, 0.17, 0.17, gb, 0.08)
        cv.rect(NPC, gb[0] - 0.1, bar0 - 0.02, gb[2] + 0.1, bar1 + 0.1)
        cv.rect(LI, gb[0], bar0 + 0.08, gb[2], bar1)
        cuts(cv, MCON, 0.17, 0.19, (gb[0], bar0 + 0.08, gb[2], bar1), 0.03)
        self.gate_m1 = cv.rect(M1, gb[0], bar0 + 0.05, gb[2], bar1 + 0.03)
        # source and drain strips
        self.strips = []
        for i in range(nf + 1):
            sx = x + i * pitch
            c0, c1 = sx + 0.08, sx + 0.25
            cuts(cv, LICON, 0.17, 0.17, (c0, y, c1, y + w), 0.12)
            cv.rect(LI, c0, y + 0.04, c1, y + w - 0.04)
            cuts(cv, MCON, 0.17, 0.19, (c0, y + 0.04, c1, y + w - 0.04), 0.06)
            self.strips.append(cv.rect(M1, sx + 0.035, y + 0.04, sx + 0.295, y + w - 0.04))
        self.dummy_strips = self._dummies(bar0, bar1) if dummies else []
        self.bulk_m1 = None
        if tap:
            ty = y - self.TAPGAP - 0.34
            self.bulk_m1 = tap_strip(cv, self.left, self.right, ty, ntype=pmos)
        if lvt:
            cv.rect(LVTN, self.left - 0.18, y - 0.18, self.right + 0.18, y + w + 0.18)
        if pmos:
            ybot = (y - self.TAPGAP - 0.34 - 0.18) if tap else y - 0.18
            cv.rect(NWELL, self.left - 0.305, ybot - 0.125, self.right + 0.305, bar1 + 0.2)
        self.top = bar1 + 0.03

    def _dummies(self, bar0, bar1):
        cv, y, w, l = self.cv, self.y, self.w, self.l
        x0, x1 = self.x, self.x + self.length
        outer = self.SD + l
        tap_top = y - self.TAPGAP - 0.02
        strips = []
        # diffusion, gate, strip, gate pad, pad npc, pad li
        sides = [
            ((x0 - outer, x0), x0 - l, x0 - outer, (x0 - outer - 0.1, x0),
             (x0 - outer - 0.2, x0 + 0.2), (x0 - outer - 0.1, x0 - 0.05)),
            ((x1, x1 + outer), x1, x1 + l, (x1, x1 + outer + 0.1),
             (x1 - 0.2, x1 + outer + 0.2), (x1 + 0.05, x1 + outer + 0.1)),
        ]
        for diff, gate, strip, pad, npc, li in sides:
            cv.rect(DIFF, diff[0], y, diff[1], y + w)
            cv.rect(PSDM if self.pmos else NSDM, diff[0] - 0.125, y - 0.125, diff[1] + 0.125, y + w + 0.125)
            cv.rect(POLY, gate, y - 0.13, gate + l, bar1)
            cv.rect(POLY, pad[0], bar0, pad[1], bar1)
            cuts(cv, LICON, 0.17, 0.17, (pad[0], bar0, pad[1], bar1), 0.08)
            # the pad's npc runs into the gate bar's own, leaving no narrow gap
            cv.rect(NPC, npc[0], bar0 - 0.02, npc[1], bar1 + 0.1)
            li_box = (li[0], bar0 + 0.08, li[1], bar1)
            cv.rect(LI, *li_box)
            cuts(cv, MCON, 0.17, 0.19, li_box, 0.03)
            cv.rect(M1, li[0], bar0 + 0.05, li[1], bar1 + 0.03)
            c0, c1 = strip + 0.08, strip + 0.25
            cuts(cv, LICON, 0.17, 0.17, (c0, y, c1, y + w), 0.12)
            cv.rect(LI, c0, y + 0.04, c1, y + w - 0.04)
            cuts(cv, MCON, 0.17, 0.19, (c0, y + 0.04, c1, y + w - 0.04), 0.06)
            # strip met1 from the tap strip up to the gate pad
            strips.append(cv.rect(M1, strip + 0.035, tap_top - 0.01, strip + 0.295, bar0 + 0.06))
        return strips

    def source_strips(self):
        return self.strips[0::2] + self.dummy_strips

    def drain_strips(self):
        return self.strips[1::2]

    def strap(self, which, y0, y1, layer=M2):
        """A horizontal strap over the device joining the source or drain
        strips between y0 and y1, with via1 on each of them."""
        strips = self.source_strips() if which == "s" else self.drain_strips()
        for s in strips:
            via(self.cv, M1, M2, (s[0], y0, s[2], y1))
        box = self.cv.rect(M2, self.left, y0, self.right, y1)
        return box


def mim(cv, x, y, w, l):
    """cap_mim_m3_1 of w x l: met3 bottom plate 0.14 round the capm, a via3
    array on the capm (0.14 enclosure, here 0.3) under a met4 top plate.

    Returns (top met4 box, bottom met3 box).
    """
    cv.rect(CAPM, x, y, x + w, y + l)
    bottom = cv.rect(M3, x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    inner = (x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    # a sparse via3 field: 0.2 cuts at 1.2 um pitch carry the RF current
    x0, y0, x1, y1 = inner
    n_x = max(1, int((x1 - x0 - 0.2) / 1.2) + 1)
    n_y = max(1, int((y1 - y0 - 0.2) / 1.2) + 1)
    for i in range(n_x):
        for j in range(n_y):
            cx = x0 + i * 1.2
            cy = y0 + j * 1.2
            cv.rect(VIA3, cx, cy, cx + 0.2, cy + 0.2)
    top = cv.rect(M4, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return top, bottom


class Res:
    """res_high_po_0p35 of body length l, vertical, origin at the lower left
    of its poly. Ends are 2.08 um poly heads with a 0.19 x 2.0 licon slot.

    .a is the met1 of the lower end, .b of the upper end.
    """

    HEAD = 2.08

    def __init__(self, cv, x, y, l):
        w = 0.35
        h = self.HEAD
        top = y + 2 * h + l
        cv.rect(POLY, x, y, x + w, top)
        cv.rect(POLYRES, x, y + h, x + w, y + h + l)
        cv.rect(RPM, x - 0.46, y - 0.2, x + w + 0.46, top + 0.2)
        cv.rect(PSDM, x - 0.46, y - 0.2, x + w + 0.46, top + 0.2)
        cv.rect(NPC, x - 0.095, y - 0.095, x + w + 0.095, top + 0.095)
        ends = []
        # lower head: slot from 0.08 up to the body; upper head: body up to 0.08 short
        for e0, s0 in ((y, y + 0.08), (y + h + l, y + h + l)):
            cv.rect(LICON, x + 0.08, s0, x + 0.27, s0 + 2.0)
            cv.rect(LI, x, s0 - 0.08, x + w, s0 + 2.08)
            for k in range(6):
                cy = s0 + 0.015 + k * 0.36
                cv.rect(MCON, x + 0.09, cy, x + 0.26, cy + 0.17)
            ends.append(cv.rect(M1, x + 0.05, s0 - 0.05, x + 0.30, s0 + 2.055))
        self.a, self.b = ends
        self.width = w
        self.height = top - y

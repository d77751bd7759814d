"""Layout of pa_stage: two mirrored halves, the primary short, the common-mode
loop between them and the enable logic."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (LABEL, M1, M2, M3, M4, NSDM, NWELL, Canvas, Mos, Res, db, mim,
                        snap, tap_strip, via)

# floorplan, in um
Y0 = 39.0                 # bottom of the device and MIM region
XC = 338.5                # centre line
TOP = Y0 + 131.0          # vdd_pa rail
EDGE = TOP + 6.0          # top edge
WEST = -3.0               # outer edge of the left half (local)
TRACKS = ["en", "en_off", "en_slow", "en_late_b", "pnand", "bnor",
          "en_on", "bias_on", "bias_off", "pre", "pre_b", "vbn"]
PITCH = Mos.SD + 0.15     # finger pitch of the 0.15 um devices


def track(net):
    y = 22.5 + 1.2 * TRACKS.index(net)
    return y, y + 0.5


class Side:
    """Draws one half in local coordinates; the right half is the mirror
    image about the centre line."""

    def __init__(self, cv, mirror):
        self.cv, self.mirror = cv, mirror

    def x(self, u):
        return 2 * XC - u if self.mirror else u

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cv.rect(layer, self.x(x0), y0, self.x(x1), y1)
        return (x0, y0, x1, y1)

    def pin(self, layer, name, box):
        self.cv.pin(layer, name, (self.x(box[0]), box[1], self.x(box[2]), box[3]))

    def label(self, layer, name, u, y):
        self.cv.top.shapes(self.cv.layout.layer(*LABEL[layer])).insert(
            db.DText(name, db.DTrans(db.DVector(snap(self.x(u)), snap(y)))))


# small shapes the primitives do not draw

def gate_pad(cv, dev, upper=M2, x0=None, x1=None):
    """A 0.6 um pad on the gate bar, tall enough for vias."""
    g = dev.gate_m1
    box = (g[0] if x0 is None else x0, g[1], g[2] if x1 is None else x1, g[1] + 0.6)
    via(cv, M1, upper, box)
    return box


def tie(cv, strips, tap):
    """Source strips tied down to the tap strip below them on met1."""
    for s in strips:
        cv.rect(M1, s[0], tap[1], s[2], s[1] + 0.1)


def tap_pad(cv, tap, x0, x1, upper):
    box = (x0, tap[1] - 0.35, x1, tap[3])
    via(cv, M1, upper, box)
    return box


def res_pad(cv, end, upper, y0=None, y1=None):
    box = (end[0] - 0.07, end[1] if y0 is None else y0, end[2] + 0.07, end[3] if y1 is None else y1)
    via(cv, M1, upper, box)
    return box


def output_array(cv, x, y, nf, pmos, tap_to=None):
    """Output device of 5 um fingers with a dummy finger at each end and
    its tap strip below. Returns the device, source strap, drain strap,
    gate rail and tap met1."""
    dev = Mos(cv, x + PITCH, y, 5.0, 0.15, nf, pmos=pmos, tap=False, dummies=True)
    # the NMOS tap runs on to the centre line, under the short and the small devices
    tap = tap_strip(cv, dev.left, dev.right if tap_to is None else tap_to, y - 0.74, pmos)
    if pmos:
        cv.rect(NWELL, dev.left - 0.3, y - 1.045, dev.right + 0.3, y + 5.69)
    source = dev.strap("s", y + 0.3, y + 2.2)
    drain = dev.strap("d", y + 2.8, y + 4.7)
    tie(cv, dev.source_strips(), tap)
    rail = gate_pad(cv, dev)
    return dev, source, drain, rail, tap


def lane(cv, x, net, top):
    """A met3 lane up from a control bus."""
    y0, y1 = track(net)
    via(cv, M2, M3, (x, y0, x + 0.5, y1))
    cv.rect(M3, x, y0, x + 0.5, top)


def to_lane(cv, box, x):
    """Gate pad or strap carried right on met2 to its lane at x."""
    cv.rect(M2, box[2] - 0.1, box[1], x + 0.5, box[3])
    via(cv, M2, M3, (x, box[1], x + 0.5, box[3]))


def to_riser(cv, box, x, upper=M3):
    """Met2 carried left from box to a 0.6 um riser at x."""
    cv.rect(M2, x, box[1], box[0] + 0.1, box[3])
    via(cv, M2, upper, (x, box[1], x + 0.6, box[3]))


def gate_to_lane(cv, dev, net, **pad):
    gate = gate_pad(cv, dev, **pad)
    to_lane(cv, gate, LANE[net])
    lane(cv, LANE[net], net, gate[3])


def to_out(cv, box, y0=None):
    """Met2 carried right to the out bus and stacked up to it, widened
    down to y0 once clear of the device."""
    y0 = box[1] if y0 is None else y0
    cv.rect(M2, box[2] - 0.1, box[1], 305.8, box[3])
    cv.rect(M2, box[2] + 1.0, y0, 305.8, box[3])
    via(cv, M2, M4, (300.2, y0, 305.8, box[3]))


# one half: MIM arrays outside, switches between them, output devices inside

LANE = {"vbn": 292.5, "pre": 293.7, "bias_on": 294.9, "bias_off": 296.1,
        "en_on": 297.3, "pre_b": 298.5}
GP_X = 266.6              # gp riser beside the small devices
PB_X = 268.2              # pb riser, and the pb line across the centre
PB_Y = Y0 + 50.3
S_VSS_X, S_VDD_X = 283.0, 285.5


def half(cv, drv, out, gn, gp, neut_gn_y, neut_gp_y):
    # Met3 touching a MIM bottom plate counts as plate for capm.2b and must
    # stay 1.2 um from any other met3, so plate nets leave through short met3
    # stubs and go on in met2, and met3 near the arrays is kept sparse.

    # input coupling (11 x 30 x 30) and the dummy load pair
    for r in range(4):
        for c in range(3):
            if (r, c) != (0, 2):
                mim(cv, 1.0 + 32 * c, Y0 + 1.0 + 32 * r, 30, 30)
    cv.rect(M3, 0.86, Y0 + 0.86, 63.14, Y0 + 127.14)
    cv.rect(M3, 62.0, Y0 + 32.86, 95.14, Y0 + 127.14)
    cv.rect(M4, 1.2, Y0 + 1.2, 62.8, Y0 + 126.8)
    cv.rect(M4, 62.0, Y0 + 33.2, 94.8, Y0 + 126.8)
    cv.pin(M4, drv, (WEST, Y0 + 50.0, 2.0, Y0 + 78.0))
    for k in range(2):
        mim(cv, 65.0, Y0 + 1.0 + 12.0 * k, 30, 11)
    cv.rect(M3, 64.86, Y0 + 0.86, 95.14, Y0 + 24.14)
    cv.rect(M4, 65.2, Y0 + 1.2, 94.8, Y0 + 23.8)
    # dummy pair top to sw_in, dropped onto the switch drain feed below
    cv.rect(M4, 94.0, Y0 + 14.0, 97.3, Y0 + 23.8)
    cv.rect(M4, 96.0, Y0 + 14.0, 97.3, Y0 + 38.2)

    # series switch, dummy switch, precharge switch and their resistors
    sdum = Mos(cv, 99.0, Y0 + 3.0, 5.0, 0.15, 4)
    pcsw = Mos(cv, 99.0, Y0 + 13.0, 5.0, 0.15, 8)
    sw = Mos(cv, 99.0, Y0 + 36.0, 5.0, 0.15, 24)
    rin = Res(cv, 105.0, Y0 + 20.0, 1.1)
    rout = Res(cv, 107.5, Y0 + 20.0, 1.1)
    rsw = Res(cv, 110.0, Y0 + 19.0, 9.0)

    vss_lane = (116.6, 117.9)
    cv.rect(M3, vss_lane[0], 0.0, vss_lane[1], Y0 + 35.6)

    gate = gate_pad(cv, sdum)
    to_lane(cv, gate, 115.6)
    lane(cv, 115.6, "bias_off", gate[3])
    d = sdum.strap("d", Y0 + 5.3, Y0 + 7.5)
    cv.rect(M2, 96.8, d[1], d[0], d[3])
    via(cv, M2, M3, (96.8, d[1], 98.2, d[3]))
    cv.rect(M3, 95.0, d[1], 98.2, d[3])
    tie(cv, sdum.source_strips(), sdum.bulk_m1)
    pad = tap_pad(cv, sdum.bulk_m1, 99.0, 100.0, M2)
    to_lane(cv, pad, vss_lane[0])

    gate = gate_pad(cv, pcsw)
    to_lane(cv, gate, 114.6)
    lane(cv, 114.6, "pre", gate[3])
    d = pcsw.strap("d", Y0 + 15.3, Y0 + 17.5)
    cv.rect(M2, d[2] - 0.1, d[1], 108.4, d[3])
    via(cv, M2, M4, (106.4, d[1], 108.4, d[3]))
    cv.rect(M4, 106.4, d[1], 120.0, d[3])
    tie(cv, pcsw.source_strips(), pcsw.bulk_m1)
    pad = tap_pad(cv, pcsw.bulk_m1, 99.0, 100.0, M2)
    to_lane(cv, pad, vss_lane[0])
    # rin and rout tied to the nearest taps on met1
    bulk = pcsw.bulk_m1
    cv.rect(M1, bulk[2] - 0.1, bulk[1], rin.a[2], bulk[3])
    cv.rect(M1, rin.a[0], bulk[1], rin.a[2], rin.a[1] + 0.1)

    pad = res_pad(cv, rout.a, M3)
    cv.rect(M3, pad[0], d[3] - 0.5, pad[2], pad[3])
    cv.rect(M1, rout.b[0], rout.b[1], rout.b[2], sw.bulk_m1[3])
    pad = res_pad(cv, rsw.a, M2)
    to_lane(cv, pad, 113.6)
    lane(cv, 113.6, "bias_on", pad[3])
    pad = res_pad(cv, rsw.b, M3)

    # series switch: gate from rsw, drain sw_in, source sw_out
    gate = gate_pad(cv, sw)
    via(cv, M2, M3, (109.9, gate[1], 110.5, gate[3]))
    cv.rect(M3, 109.9, pad[1], 110.5, gate[3])
    d = sw.strap("d", Y0 + 36.3, Y0 + 38.2)
    cv.rect(M2, 97.2, d[1], d[0], d[3])
    via(cv, M2, M3, (97.2, d[1], 98.8, d[3]))
    cv.rect(M3, 95.0, d[1], 98.8, d[3])
    via(cv, M3, M4, (95.9, d[1], 97.3, d[3]))
    pad = res_pad(cv, rin.b, M2)
    cv.rect(M2, pad[0], pad[1], pad[2], d[1] + 0.2)
    s = sw.strap("s", Y0 + 38.8, Y0 + 40.7)
    via(cv, M2, M4, (103.0, s[1], 105.0, s[3]))
    cv.rect(M4, 103.0, s[1], 120.0, s[3])
    pad = tap_pad(cv, sw.bulk_m1, 109.8, sw.x + sw.length, M2)
    to_lane(cv, pad, vss_lane[0])

    # gate coupling: NMOS row 0, PMOS rows 1 and 2, all on one sw_out top
    cols = [119.5 + 32 * c for c in range(3)]
    for r in range(3):
        for c in cols:
            mim(cv, c, Y0 + 1.0 + 32 * r, 30, 30)
    cv.rect(M3, 119.36, Y0 + 0.86, 213.64, Y0 + 31.14)
    cv.rect(M3, 119.36, Y0 + 32.86, 213.64, Y0 + 95.14)
    cv.rect(M4, 119.7, Y0 + 1.2, 213.3, Y0 + 94.8)

    # NMOS output device on the shared substrate tap
    _, source, drain, gn_rail, tap = output_array(cv, 218.0, Y0 + 2.0, 64, False, tap_to=XC)
    for u in (224.0, 234.0, 244.0):
        via(cv, M2, M3, (u, source[1], u + 2.0, source[3]))
        cv.rect(M3, u, 0.0, u + 2.0, source[3])
    to_out(cv, drain, source[1])
    cv.rect(M2, 216.2, gn_rail[1], gn_rail[0] + 0.1, gn_rail[3])
    via(cv, M2, M3, (216.2, gn_rail[1], 217.4, gn_rail[3]))
    cv.rect(M3, 213.0, Y0 + 6.6, 217.4, Y0 + 8.4)
    cv.label(M2, gn, 230.0, gn_rail[1] + 0.3)

    # PMOS output device, two arrays of 96 fingers
    rails = []
    for y in (Y0 + 96.0, Y0 + 108.0):
        _, source, drain, rail, _ = output_array(cv, 218.52, y, 96, True)
        for u in (222.0, 232.0, 242.0, 252.0):
            via(cv, M2, M3, (u, source[1], u + 2.0, source[3]))
            cv.rect(M3, u, source[1], u + 2.0, TOP + 0.5)
        # the lower array's source runs out to the small PMOS under its drain
        to_out(cv, drain, source[1] if rails else None)
        cv.rect(M2, 213.0, rail[1], GP_X + 0.6, rail[3])
        via(cv, M2, M3, (213.2, rail[1], 214.2, rail[3]))
        via(cv, M2, M3, (GP_X, rail[1], GP_X + 0.6, rail[3]))
        rails.append((source, rail))
    cv.rect(M3, 213.0, Y0 + 32.86, 215.8, Y0 + 114.5)
    cv.label(M3, gp, 214.5, Y0 + 60.0)
    cv.rect(M3, GP_X, Y0 + 16.8, GP_X + 0.6, rails[1][1][3])
    source = rails[0][0]
    cv.rect(M2, source[2] - 0.1, source[1], S_VDD_X + 1.0, source[3])
    via(cv, M2, M3, (S_VDD_X, source[1], S_VDD_X + 1.0, source[3]))

    # small devices, one to a row so every route runs clear left or right
    x = 271.0
    cv.rect(M3, S_VSS_X, Y0 + 0.9, S_VSS_X + 1.0, Y0 + 23.6)
    tap_pad(cv, tap, S_VSS_X, S_VSS_X + 1.0, M3)

    rbn = Res(cv, x, Y0 + 9.0, 1.1)
    pad = res_pad(cv, rbn.a, M2)
    cv.rect(M2, pad[0], Y0 + 7.21, pad[2], pad[3])
    pad = res_pad(cv, rbn.b, M2)
    to_lane(cv, pad, LANE["vbn"])
    lane(cv, LANE["vbn"], "vbn", pad[3])

    pcn = Mos(cv, x, Y0 + 16.5, 4.0, 0.15, 12)
    to_riser(cv, pcn.strap("s", Y0 + 16.8, Y0 + 18.3), GP_X)
    to_out(cv, pcn.strap("d", Y0 + 18.7, Y0 + 20.2))
    gate_to_lane(cv, pcn, "pre")
    bulk = pcn.bulk_m1
    cv.rect(M1, bulk[2] - 0.1, bulk[1], S_VSS_X + 1.0, bulk[3])
    tap_pad(cv, bulk, S_VSS_X, S_VSS_X + 1.0, M3)

    # PMOS gate feed from pb, and its bypass for the precharge
    feed = Res(cv, x, Y0 + 24.0, 1.3)
    to_riser(cv, res_pad(cv, feed.a, M2), GP_X)
    to_riser(cv, res_pad(cv, feed.b, M2), PB_X)

    pcb = Mos(cv, x, Y0 + 61.0, 4.0, 0.15, 1, pmos=True)
    to_riser(cv, pcb.strap("s", Y0 + 61.3, Y0 + 62.5), GP_X)
    to_riser(cv, pcb.strap("d", Y0 + 62.9, Y0 + 64.1), PB_X)
    gate_to_lane(cv, pcb, "pre_b", x0=x + 0.13, x1=x + 0.68)
    cv.rect(M3, PB_X, Y0 + 27.3, PB_X + 0.6, Y0 + 64.1)
    cv.rect(M2, PB_X, PB_Y, XC, PB_Y + 0.6)
    via(cv, M2, M3, (PB_X, PB_Y, PB_X + 0.6, PB_Y + 0.6))

    pcp = Mos(cv, x, Y0 + 69.5, 5.0, 0.15, 16, pmos=True)
    to_riser(cv, pcp.strap("s", Y0 + 69.8, Y0 + 71.3), GP_X)
    to_out(cv, pcp.strap("d", Y0 + 71.8, Y0 + 73.6))
    gate_to_lane(cv, pcp, "pre_b")

    # vdd_pa for the small PMOS comes down from the first output array
    for dev in (pcb, pcp):
        bulk = dev.bulk_m1
        cv.rect(M1, bulk[2] - 0.1, bulk[1], S_VDD_X + 1.0, bulk[3])
        tap_pad(cv, bulk, S_VDD_X, S_VDD_X + 1.0, M3)
    cv.rect(M3, S_VDD_X, pcb.bulk_m1[1] - 0.35, S_VDD_X + 1.0, rails[0][0][3])

    # out bus and the neutralisation caps of this side's gates
    cv.rect(M4, 300.0, Y0 + 2.0, 306.0, EDGE)
    cv.pin(M4, out, (300.0, EDGE - 4.0, 306.0, EDGE))
    for rail, y, size in ((gn_rail, neut_gn_y, 5.5),
                          (max((r for _, r in rails if r[3] < neut_gp_y), key=lambda r: r[1]), neut_gp_y, 9.5)):
        cv.rect(M2, rail[2] - 0.1, rail[1], 310.0, rail[3])
        via(cv, M2, M3, (309.4, rail[1], 310.0, rail[3]))
        cv.rect(M3, 309.4, rail[1], 310.0, y + 0.5)
        top, _ = mim(cv, 309.5, y, size, size)
        cv.rect(M4, top[0], top[1], 2 * XC - 300.0, top[3])
    return tap


def centre(cv, tap):
    # primary short: sources on out_p, drains on out_n
    short = Mos(cv, XC - 7.845, Y0 + 44.0, 5.0, 0.15, 32)
    s = short.strap("s", Y0 + 44.3, Y0 + 46.2)
    cv.rect(M2, 300.2, s[1], s[0] + 0.1, s[3])
    via(cv, M2, M4, (300.2, s[1], 305.8, s[3]))
    d = short.strap("d", Y0 + 46.8, Y0 + 48.7)
    cv.rect(M2, d[2] - 0.1, d[1], 2 * XC - 300.2, d[3])
    via(cv, M2, M4, (2 * XC - 305.8, d[1], 2 * XC - 300.2, d[3]))
    gate = gate_pad(cv, short)
    via(cv, M2, M3, (XC - 0.3, gate[1], XC + 0.3, gate[3]))
    return short


# common-mode loop, on the centre line between the halves
PAIR_W, PAIR_NF, PAIR_L = 40.0, 8, 0.5
TAIL_W, TAIL_NF = 30.0, 6
LOAD_W, LOAD_NF = 30.0, 6
LSW_W, LSW_NF = 20.0, 4
CLAMP_W, CLAMP_NF = 10.0, 2
SWITCH_W = 1.0
SENSE_L, REF_L = 26.5, 30.0

LOOP_N_Y = Y0 + 25.0      # pair, tail and its switches, below the short
LOOP_R_Y = Y0 + 61.0      # sense and reference bars
LOOP_P_Y = Y0 + 100.5     # mirror load, loop switch and clamp

# met3 risers, as offsets from the centre line
VSS_U, EN_ON_U, PB_U, CA_U = -7.9, -8.8, -6.0, 5.4
BAR_PITCH = 2.2


def mos_length(nf, l=0.15):
    return nf * (Mos.SD + l) + Mos.SD


def label(cv, layer, name, x, y):
    cv.top.shapes(cv.layout.layer(*LABEL[layer])).insert(
        db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def loop(cv, tap, short, spans):
    lanes = []

    def lane_up(x, net, top):
        lane(cv, x, net, top)
        lanes.append((x, x + 0.5))

    def riser(u, y0, y1, w=0.6):
        return cv.rect(M3, XC + u, y0, XC + u + w, y1)

    # pair, tail and the tail's gate switches
    y = LOOP_N_Y
    pair_b = Mos(cv, XC - 1.0 - mos_length(PAIR_NF, PAIR_L), y, PAIR_W / PAIR_NF, PAIR_L, PAIR_NF, tap=False)
    pair_a = Mos(cv, XC + 1.0, y, PAIR_W / PAIR_NF, PAIR_L, PAIR_NF, tap=False)
    tail = Mos(cv, pair_a.right + 1.5 + PITCH, y, TAIL_W / TAIL_NF, 0.15, TAIL_NF, tap=False, dummies=True)
    off = Mos(cv, tail.right + 1.6, y, SWITCH_W, 0.15, 1, tap=False)
    on = Mos(cv, off.x + 1.2, y, SWITCH_W, 0.15, 1, tap=False)
    ccm_x = on.x + 4.05
    cv.rect(NSDM, off.x - 0.125, y - 0.125, on.x + mos_length(1) + 0.125, y + SWITCH_W + 0.125)
    row_tap = tap_strip(cv, pair_b.left - 0.5, ccm_x + 2.0, y - 0.74, False)
    tie(cv, tail.source_strips() + [off.strips[0]], row_tap)

    for dev in (pair_b, pair_a):
        dev.strap("s", y + 0.3, y + 1.6)
    tail.strap("d", y + 0.3, y + 1.6)
    cv.rect(M2, pair_b.left, y + 0.3, tail.right, y + 1.6)
    pair_b.strap("d", y + 2.2, y + 3.6)
    pair_a.strap("d", y + 2.2, y + 3.6)
    via(cv, M2, M3, (XC + PB_U, y + 2.2, XC + PB_U + 0.6, y + 3.6))
    via(cv, M2, M3, (XC + CA_U, y + 2.2, XC + CA_U + 0.6, y + 3.6))
    ref_gate = gate_pad(cv, pair_b)
    cm_gate = gate_pad(cv, pair_a)

    # tail_gate: the tail's gate, xtail_on's source and xtail_off's drain
    gate_x = tail.right + 0.5
    gate = gate_pad(cv, tail)
    cv.rect(M2, gate[2] - 0.1, gate[1], gate_x + 0.6, gate[3])
    via(cv, M2, M3, (gate_x, gate[1], gate_x + 0.6, gate[3]))
    cv.rect(M3, gate_x, y + 0.2, gate_x + 0.6, gate[3])
    cv.rect(M1, off.strips[1][0], y + 0.04, on.strips[0][2], y + SWITCH_W - 0.04)
    via(cv, M1, M2, (off.x + 0.6, y + 0.2, on.x + 0.2, y + 0.8))
    cv.rect(M2, gate_x, y + 0.2, on.x + 0.2, y + 0.8)
    via(cv, M2, M3, (gate_x, y + 0.2, gate_x + 0.6, y + 0.8))
    for dev, net in ((off, "bias_off"), (on, "bias_on")):
        c = dev.x + Mos.SD + 0.075
        pad = gate_pad(cv, dev, M3, c - 0.3, c + 0.3)
        lane_up(c - 0.25, net, pad[3])
    d = on.strips[1]
    via(cv, M1, M2, (d[0], y + 0.2, d[2], y + 0.8))
    vbn_x = on.x + 1.5
    cv.rect(M2, d[0], y + 0.2, vbn_x + 0.5, y + 0.8)
    via(cv, M2, M3, (vbn_x, y + 0.2, vbn_x + 0.5, y + 0.8))
    lane_up(vbn_x, "vbn", y + 0.8)

    # substrate: output taps, the loop's row and the short, on one riser
    vss_x = XC + VSS_U
    for t in (tap, row_tap, short.bulk_m1):
        tap_pad(cv, t, vss_x, vss_x + 0.6, M3)

    # sense bars round the centre line, reference bars to their left
    y = LOOP_R_Y
    bar = {}
    for k, (name, length) in enumerate((("rref3", REF_L), ("rref2", REF_L), ("rref1", REF_L),
                                        ("rcm_p", SENSE_L), ("rcm_up", SENSE_L), ("rcm_n", SENSE_L))):
        bar[name] = Res(cv, XC + BAR_PITCH * (k - 4) - 0.175, y, length)
    cv.rect(M1, bar["rcm_p"].a[0], y + 0.5, bar["rcm_n"].a[2], y + 1.5)
    cv.rect(M1, bar["rref2"].a[0], y + 0.5, bar["rref1"].a[2], y + 1.5)
    top = bar["rref2"].b
    cv.rect(M1, bar["rref3"].b[0], top[1] + 0.5, top[2], top[1] + 1.5)
    pad = res_pad(cv, bar["rref3"].a, M2)
    cv.rect(M2, pad[0], pad[1], vss_x + 0.6, pad[3])
    via(cv, M2, M3, (vss_x, pad[1], vss_x + 0.6, pad[3]))
    cv.rect(M3, vss_x, Y0 + 0.9, vss_x + 0.6, pad[3])

    ref = res_pad(cv, bar["rref1"].a, M3)
    cv.rect(M3, ref[0], ref_gate[1], ref[2], ref[3])
    via(cv, M2, M3, (ref[0], ref_gate[1], ref[2], ref_gate[3]))
    cm = res_pad(cv, bar["rcm_n"].a, M3)
    cv.rect(M3, cm[0], cm_gate[1], cm[2], cm[3])
    via(cv, M2, M3, (cm[0], cm_gate[1], cm[2], cm_gate[3]))
    label(cv, M3, "cm", (cm[0] + cm[2]) / 2, Y0 + 40.0)

    # drains' mean: each output through its own bar
    for name, x0, x1 in (("rcm_p", 300.2, 305.8), ("rcm_n", 2 * XC - 305.8, 2 * XC - 300.2)):
        pad = res_pad(cv, bar[name].b, M2)
        cv.rect(M2, min(pad[0], x0), pad[1], max(pad[2], x1), pad[3])
        via(cv, M2, M4, (x0, pad[1], x1, pad[3]))

    # vdd_loop line over the bars' upper ends
    vdd_loop = res_pad(cv, bar["rref1"].b, M2)
    line = (308.5, vdd_loop[1] + 0.2, XC + 0.245, vdd_loop[1] + 1.4)
    cv.rect(M2, *line)
    res_pad(cv, bar["rcm_up"].b, M2, y1=line[3])

    # reference caps; xcref_up has its top plate on vdd_loop, as the schematic orders its pins
    up_top, up_bottom = mim(cv, XC - 31.2, Y0 + 53.0, 20, 20)
    cv.rect(M4, line[0], up_top[3] - 0.5, line[0] + 1.2, line[3])
    via(cv, M2, M4, (line[0], line[1], line[0] + 1.2, line[3]))
    stub = (XC - 13.0, Y0 + 51.3, XC - 12.0, up_bottom[1] + 0.1)
    cv.rect(M3, *stub)
    via(cv, M2, M3, (stub[0], stub[1], stub[2], stub[1] + 0.6))
    cv.rect(M2, stub[0], stub[1], ref[2], stub[1] + 0.6)
    via(cv, M2, M3, (ref[0], stub[1], ref[2], stub[1] + 0.6))

    dn_top, dn_bottom = mim(cv, XC - 25.5, Y0 + 24.0, 14, 14)
    cv.rect(M4, dn_top[2] - 0.5, Y0 + 33.0, ref[2], Y0 + 34.0)
    via(cv, M3, M4, (ref[0], Y0 + 33.0, ref[2], Y0 + 34.0))
    stub = (XC - 14.0, Y0 + 22.4, XC - 13.0, dn_bottom[1] + 0.1)
    cv.rect(M3, *stub)
    via(cv, M2, M3, (stub[0], stub[1], stub[2], stub[1] + 0.6))
    cv.rect(M2, stub[0], stub[1], vss_x + 0.6, stub[1] + 0.6)
    via(cv, M2, M3, (vss_x, stub[1], vss_x + 0.6, stub[1] + 0.6))

    # 0.1 pF on cm beside the switches
    ccm_top, ccm_bottom = mim(cv, ccm_x, Y0 + 33.0, 7, 7)
    cv.rect(M4, cm[0], Y0 + 36.0, ccm_top[0] + 0.5, Y0 + 37.0)
    via(cv, M3, M4, (cm[0], Y0 + 36.0, cm[2], Y0 + 37.0))
    stub = (ccm_x + 0.5, Y0 + 31.0, ccm_x + 1.5, ccm_bottom[1] + 0.1)
    cv.rect(M3, *stub)
    via(cv, M2, M3, (stub[0], stub[1], stub[2], stub[1] + 0.6))
    pad = tap_pad(cv, row_tap, stub[0], stub[2], M2)
    cv.rect(M2, stub[0], pad[1], stub[2], stub[1] + 0.6)

    # mirror load, loop switch and clamp in one well
    y = LOOP_P_Y
    load_b = Mos(cv, XC - 1.0 - PITCH - mos_length(LOAD_NF), y, LOAD_W / LOAD_NF, 0.15, LOAD_NF,
                 pmos=True, tap=False, dummies=True)
    load_a = Mos(cv, XC + 1.0 + PITCH, y, LOAD_W / LOAD_NF, 0.15, LOAD_NF,
                 pmos=True, tap=False, dummies=True)
    clamp = Mos(cv, load_b.left - 1.0 - PITCH - mos_length(CLAMP_NF), y, CLAMP_W / CLAMP_NF, 0.15, CLAMP_NF,
                pmos=True, tap=False, dummies=True)
    lsw = Mos(cv, clamp.left - 1.0 - PITCH - mos_length(LSW_NF), y, LSW_W / LSW_NF, 0.15, LSW_NF,
              pmos=True, tap=False, dummies=True)
    well = (lsw.left - 2.8, load_a.right + 2.8)
    row_tap = tap_strip(cv, well[0] + 0.3, well[1] - 0.3, y - 0.74, True)
    cv.rect(NWELL, well[0], y - 1.045, well[1], y + 5.69)
    for dev in (lsw, clamp, load_b, load_a):
        tie(cv, dev.source_strips(), row_tap)
    for x in (lsw.left - 2.4, XC - 0.3, load_a.right + 1.8):
        pad = tap_pad(cv, row_tap, x, x + 0.6, M3)
        cv.rect(M3, x, pad[1], x + 0.6, TOP + 0.5)

    loop_x = lsw.left - 1.2
    d = lsw.strap("d", y + 2.8, y + 4.2)
    cv.rect(M2, loop_x, d[1], d[0], d[3])
    via(cv, M2, M3, (loop_x, d[1], loop_x + 0.6, d[3]))
    cv.rect(M3, loop_x, line[1], loop_x + 0.6, d[3])
    via(cv, M2, M3, (loop_x, line[1], loop_x + 0.6, line[3]))

    clamp.strap("d", y + 2.8, y + 4.2)
    d = load_b.strap("d", y + 2.8, y + 4.2)
    cv.rect(M2, clamp.left, d[1], d[0], d[3])
    via(cv, M2, M3, (XC + PB_U, d[1], XC + PB_U + 0.6, d[3]))
    riser(PB_U, LOOP_N_Y + 2.2, d[3])
    via(cv, M2, M3, (XC + PB_U, PB_Y, XC + PB_U + 0.6, PB_Y + 0.6))
    label(cv, M2, "pb", XC - 12.0, PB_Y + 0.3)

    d = load_a.strap("d", y + 2.8, y + 4.2)
    cv.rect(M2, d[2] - 0.1, d[1], XC + CA_U + 0.6, d[3])
    via(cv, M2, M3, (XC + CA_U, d[1], XC + CA_U + 0.6, d[3]))
    gate = gate_pad(cv, load_b)
    gate_pad(cv, load_a)
    cv.rect(M2, gate[0], gate[1], XC + CA_U + 0.6, gate[3])
    via(cv, M2, M3, (XC + CA_U, gate[1], XC + CA_U + 0.6, gate[3]))
    riser(CA_U, LOOP_N_Y + 2.2, gate[3])
    label(cv, M3, "ca", XC + CA_U + 0.3, Y0 + 80.0)

    # en_off up the centre line to the short and on to the loop switch
    gate = gate_pad(cv, lsw)
    c = (gate[0] + gate[2]) / 2
    jog = (c - 0.3, y - 2.3, XC + 0.3, y - 1.7)
    riser(-0.3, 37.0, jog[3])
    cv.rect(M2, *jog)
    via(cv, M2, M3, (XC - 0.3, jog[1], XC + 0.3, jog[3]))
    via(cv, M2, M3, (c - 0.3, jog[1], c + 0.3, jog[3]))
    via(cv, M2, M3, (c - 0.3, gate[1], c + 0.3, gate[3]))
    cv.rect(M3, c - 0.3, jog[1], c + 0.3, gate[3])

    gate = gate_pad(cv, clamp)
    cv.rect(M2, XC + EN_ON_U, gate[1], gate[2], gate[3])
    via(cv, M2, M3, (XC + EN_ON_U, gate[1], XC + EN_ON_U + 0.5, gate[3]))
    lane_up(XC + EN_ON_U, "en_on", gate[3])

    # lanes clear of the logic's risers
    for x0, x1 in lanes:
        for net, xs in spans.items():
            for a, b in xs:
                assert not (a < x1 + 0.3 and x0 - 0.3 < b), (net, x0)


# enable logic: name, width, fingers, drain, gate, source
NMOS = [("einvn", 2, 1, "en_off", "en", "vss"), ("ebufn", 4, 1, "en_on", "en_off", "vss"),
        ("dinvn", 1, 1, "en_late_b", "en_slow", "vss"), ("pnand_n1", 4, 1, "pre_b", "en_on", "pnand"),
        ("pnand_n2", 4, 1, "pnand", "en_late_b", "vss"), ("pinvn", 4, 1, "pre", "pre_b", "vss"),
        ("bnor_n1", 2, 1, "bias_on", "en_off", "vss"), ("bnor_n2", 2, 1, "bias_on", "en_late_b", "vss"),
        ("binvn", 2, 1, "bias_off", "bias_on", "vss")]
PMOS = [("einvp", 4, 1, "en_off", "en", "vdd"), ("ebufp", 10, 2, "en_on", "en_off", "vdd"),
        ("dinvp", 2, 1, "en_late_b", "en_slow", "vdd"), ("pnand_p1", 4, 1, "pre_b", "en_on", "vdd"),
        ("pnand_p2", 4, 1, "pre_b", "en_late_b", "vdd"), ("pinvp", 10, 2, "pre", "pre_b", "vdd"),
        ("bnor_p1", 8, 2, "bnor", "en_off", "vdd"), ("bnor_p2", 8, 2, "bias_on", "en_late_b", "bnor"),
        ("binvp", 4, 1, "bias_off", "bias_on", "vdd")]
LOGIC_Y = 15.0
# S lanes of both halves rise from the buses here; no riser to a bus may share their x
LANE_WINDOWS = [(292.2, 299.3), (2 * XC - 299.3, 2 * XC - 292.2)]


def logic(cv):
    spans = {}

    def riser(net, x0, x1, y0):
        t0, t1 = track(net)
        via(cv, M2, M3, (x0, t0, x1, t1))
        cv.rect(M3, x0, y0, x1, t1)
        if TRACKS.index(net) >= TRACKS.index("en_on"):
            assert not any(a < x1 and x0 < b for a, b in LANE_WINDOWS), (net, x0)
        spans.setdefault(net, []).append((x0, x1))

    def row(devices, x, pmos):
        start = x
        x += 1.5
        tied = []
        for _, w, nf, drain, gate, source in devices:
            fw = w / nf
            dev = Mos(cv, x, LOGIC_Y, fw, 0.15, nf, pmos=pmos, tap=False)
            centre = x + Mos.SD + ((nf - 1) * PITCH + 0.15) / 2
            pad = gate_pad(cv, dev, M3, centre - 0.3, centre + 0.3)
            riser(gate, centre - 0.3, centre + 0.3, pad[1])
            xd = x + dev.length + 0.55
            b0, b1 = LOGIC_Y + fw - 0.62, LOGIC_Y + fw - 0.12
            for st in dev.drain_strips():
                via(cv, M1, M2, (st[0], b0, st[2], b1))
            cv.rect(M2, dev.drain_strips()[0][0], b0, xd + 0.5, b1)
            via(cv, M2, M3, (xd, b0, xd + 0.5, b1))
            riser(drain, xd, xd + 0.5, b0)
            if source in ("vss", "vdd"):
                tied.append(dev)
            else:
                xs = x + dev.length + 1.35
                b0, b1 = LOGIC_Y + 0.12, LOGIC_Y + 0.62
                for st in dev.source_strips():
                    via(cv, M1, M2, (st[0], b0, st[2], b1))
                cv.rect(M2, dev.source_strips()[0][0], b0, xs + 0.5, b1)
                via(cv, M2, M3, (xs, b0, xs + 0.5, b1))
                riser(source, xs, xs + 0.5, b0)
            x += dev.length + 2.2
        tap = tap_strip(cv, start, x, LOGIC_Y - 0.74, pmos)
        for dev in tied:
            tie(cv, dev.source_strips(), tap)
        for u in (start + 0.1, x - 1.1):
            pad = tap_pad(cv, tap, u, u + 1.0, M2 if pmos else M3)
            if pmos:
                cv.rect(M2, u, 8.0, u + 1.0, pad[3])
            else:
                cv.rect(M3, u, 0.0, u + 1.0, pad[3])
        if pmos:
            cv.rect(NWELL, start - 0.3, LOGIC_Y - 1.05, x + 0.3, LOGIC_Y + 5.69)
        return x

    end = row(NMOS, 252.5, False)

    # en_on to en_slow delay, 20 um in four series segments
    segments = [Res(cv, end + 1.0 + 2.2 * k, 13.0, 5.0) for k in range(4)]
    for a, b, end_name in ((0, 1, "b"), (1, 2, "a"), (2, 3, "b")):
        p, q = getattr(segments[a], end_name), getattr(segments[b], end_name)
        cv.rect(M1, p[0], p[1], q[2], p[3])
    pad = res_pad(cv, segments[0].a, M3)
    riser("en_on", pad[0], pad[2], pad[1])
    pad = res_pad(cv, segments[3].a, M3)
    riser("en_slow", pad[0], pad[2], pad[1])

    end = row(PMOS, 300.0, True)
    en_off_x = end + 1.0
    t0, t1 = track("en_off")
    via(cv, M2, M3, (en_off_x, t0, en_off_x + 0.6, t1))
    cv.rect(M3, en_off_x, t0, en_off_x + 0.6, 37.6)
    spans["en_off"].append((en_off_x, en_off_x + 0.6))
    cv.rect(M2, XC - 0.3, 37.0, en_off_x + 0.6, 37.6)
    via(cv, M2, M3, (en_off_x, 37.0, en_off_x + 0.6, 37.6))
    via(cv, M2, M3, (XC - 0.3, 37.0, XC + 0.3, 37.6))

    # delay cap, top on en_slow, bottom taken to the vss rail through met4
    top, _ = mim(cv, 352.5, 15.0, 8.5, 8.5)
    t0, t1 = track("en_slow")
    cv.rect(M4, 350.0, t0, top[0] + 0.5, t1)
    cv.rect(M4, top[0], top[3] - 0.5, top[0] + 0.5, t1)
    via(cv, M2, M4, (350.0, t0, 350.6, t1))
    spans["en_slow"].append((350.0, 350.6))
    cv.rect(M3, 355.0, 12.9, 357.0, 15.0)
    via(cv, M3, M4, (355.0, 12.9, 357.0, 13.9))
    cv.rect(M4, 355.0, 0.0, 357.0, 13.9)

    for net in TRACKS[:6]:
        t0, t1 = track(net)
        x0 = min(a for a, _ in spans[net])
        x1 = max(b for _, b in spans[net])
        cv.rect(M2, x0, t0, x1, t1)
    t0, t1 = track("en")
    cv.pin(M2, "en", (min(a for a, _ in spans["en"]), t0, max(b for _, b in spans["en"]), t1))
    return spans


def rails(cv):
    far = 2 * XC - WEST
    for net in TRACKS[6:]:
        t0, t1 = track(net)
        cv.rect(M2, 1.0, t0, 2 * XC - 1.0, t1)
    t0, t1 = track("vbn")
    cv.pin(M2, "vbn", (1.0, t0, 11.0, t1))

    # vss_pa along the bottom on met3 and met4
    cv.rect(M3, 1.0, 0.0, 2 * XC - 1.0, 6.0)
    cv.rect(M4, 1.0, 0.0, 2 * XC - 1.0, 6.0)
    for k in range(32):
        x = 2.0 + 20.0 * k
        via(cv, M3, M4, (x, 0.5, x + 4.0, 5.5))
    cv.pin(M3, "vss_pa", (10.0, 0.0, 40.0, 6.0))

    # vdd_pa: a met2 rail under the logic, a met3/met4 rail along the top,
    # joined at both outer edges
    cv.rect(M2, WEST, 8.0, far, 12.0)
    for side in (Side(cv, False), Side(cv, True)):
        side.rect(M3, WEST, 8.0, -0.5, EDGE)
        via(side, M2, M3, (WEST, 8.0, -0.5, 12.0))
        side.rect(M4, WEST, TOP, 299.0, EDGE)
        for k in range(15):
            x = 0.0 + 20.0 * k
            via(side, M3, M4, (x, TOP + 0.5, x + 4.0, EDGE - 0.5))
    cv.rect(M3, WEST, TOP, far, EDGE)
    cv.rect(M4, 307.0, TOP, 2 * XC - 307.0, EDGE)
    via(cv, M3, M4, (309.0, TOP + 0.5, 2 * XC - 309.0, EDGE - 0.5))
    cv.pin(M3, "vdd_pa", (10.0, TOP, 40.0, EDGE))


def main(path):
    cv = Canvas("pa_stage")
    tap = half(Side(cv, False), "drv_p", "out_p", "gn_p", "gp_p", Y0 + 9.0, Y0 + 102.5)
    half(Side(cv, True), "drv_n", "out_n", "gn_n", "gp_n", Y0 + 16.5, Y0 + 114.5)
    spans = logic(cv)
    short = centre(cv, tap)
    loop(cv, tap, short, spans)
    rails(cv)
    cv.write(path)


if __name__ == "__main__":
    main(sys.argv[1])

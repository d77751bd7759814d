"""pa_bias layout: MIM banks on the left, rails and net trunks, device rows on the right."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (Canvas, Mos, Res, mim, via, tap_strip,
                        PSDM, NWELL, RPM, M1, M2, M3, M4, LABEL)

GAP = 1.0          # between devices in a row
PAD = 0.4          # via stack and riser width
TRACK = 0.9        # channel track pitch
TRUNK = 1.0        # trunk pitch
SLOT = 32.0        # MIM pitch
RAIL_W = 3.0
RES_PITCH = 1.5

REPLICAS = {"rep_n", "rep_d"}

# device rows, left to right: name, finger width, l, nf, drain, gate, source
# (source None: on the bulk rail, tied down to the row's tap)
N1 = [
    ("nm_p", 4.6, 1, 2, "pm", "sum", None),
    ("nm", 5, 1, 2, "sum", "sum", None),
    ("line_n", 5, 0.15, 16, "vbn", "vbn", None),
    ("rep_d", 5, 0.15, 20, "vbd", "vbd", None),
    ("rep_n", 5, 0.15, 8, "dn", "vbn", None),
]
N2 = [
    ("su_kick1", 0.5, 10, 1, "cd", "su", None),
    ("su_kick2", 0.5, 10, 1, "pb", "su2", None),
    ("mc1", 1.68, 0.15, 1, "cy", "cx", None),
    ("mc2", 4, 1, 1, "cd", "cy", None),
    ("mp2", 20, 0.5, 8, "pb", "pa", "ps"),
    ("mp1", 20, 0.5, 1, "pa", "pa", None),
    ("su_sense1", 10, 0.5, 1, "su", "cx", None),
    ("su_sense2", 10, 0.5, 1, "su2", "pa", None),
    ("ta_n", 2, 1, 1, "tn", "sum", None),
    ("ina_n", 10, 0.5, 4, "an_l", "ref", "tn"),
    ("inb_n", 10, 0.5, 4, "fn", "dn_lift", "tn"),
]
P1 = [
    ("mc3", 5, 1, 2, "cd", "cd", None),
    ("mc5", 5, 1, 2, "cx", "cd", None),
    ("src_d", 10, 1, 28, "vbd", "pb", None),
]
P2 = [
    ("pm", 10, 1, 4, "pm", "pm", None),
    ("src_n", 10, 1, 42, "dn", "pm", None),
]
P3 = [
    ("sum_p", 0.84, 1, 1, "sum", "pb", None),
    ("sum_c", 10, 1, 6, "sum", "cd", None),
    ("mc4", 4, 1, 1, "cy", "pb", None),
    ("mp3", 8, 1, 1, "pb", "pb", None),
    ("mp4", 8, 1, 1, "pa", "pb", None),
    ("lda_n", 4, 0.5, 1, "an_l", "an_l", None),
    ("ldb_n", 4, 0.5, 1, "fn", "an_l", None),
    ("feed_n", 10, 0.15, 64, "vbn", "fn", None),
]
P4 = [
    ("su_pull", 0.5, 20, 1, "su", "vss", None),
    ("su_pull2", 0.5, 20, 1, "su2", "vss", None),
]
NMOS_ROWS = [("N1", N1), ("N2", N2)]
PMOS_ROWS = [("P1", P1), ("P2", P2), ("P3", P3), ("P4", P4)]

# MIM bank, bottom row first: name, top plate, bottom plate, w, l (None: empty slot)
BANK_LOW = [
    [("cbn%d" % i, "vbn", "vss", 30, 30) for i in range(1, 7)],
    [("cbn11", "vbn", "vss", 30, 12)]
    + [("cbn%d" % i, "vbn", "vss", 30, 30) for i in range(7, 11)]
    + [("cref", "ref", "vss", 30, 30)],
]
BANK_HIGH = [
    [("cfn%d" % i, "fn", "vdd", 30, 30) for i in range(1, 5)]
    + [("cff", "dn_lift", "dn", 16, 16), ("ccy", "cy", "cx", 20, 20)],
]

PINS = {"vbn": "N1", "vbd": "N1"}
PROBES = ["dn", "dn_lift", "fn"]

# resistor chains: xrc as 12 x 11 um; the lift and the reference each as
# 6 + 12 segments of 10 um, so their 1:2 ratios match segment for segment
RC_SEGMENTS = [11.0] * 12
DIVIDER_SEGMENTS = [10.0] * 18
RP_LENGTH = 2.5
Y_RES = 0.5
RES_NETS = ["cx", "vss", "dn", "dn_lift", "vdd", "ref", "ps"]

cv = Canvas("pa_bias")


def footprint(device):
    name, w, l, nf = device[:4]
    length = nf * (Mos.SD + l) + Mos.SD
    return length + (2 * (Mos.SD + l) if name in REPLICAS else 0)


def stack(lower, x, y):
    via(cv, lower, M3, (x, y, x + PAD, y + PAD))


# trunk and channel plan
row_nets = {}
for row, devices in NMOS_ROWS + PMOS_ROWS:
    for device in devices:
        for net in device[4:]:
            if net:
                row_nets.setdefault(net, set()).add(row)
for net in RES_NETS:
    row_nets.setdefault(net, set()).add("R")
# the resistor row has no vdd rail, so its vdd trunk meets the rail on a P1 track
row_nets["vdd"].add("P1")
# cx: the Miller cap's bottom plate
mim_nets = {c[1] for r in BANK_LOW + BANK_HIGH for c in r if c} | {"cx"}
trunk_nets = sorted(n for n, rows in row_nets.items() if len(rows) > 1 or n in mim_nets)

X_RAIL = 6 * SLOT + 2.0
X_TRUNK = X_RAIL + RAIL_W + 1.5
trunk_x = {n: X_TRUNK + i * TRUNK for i, n in enumerate(trunk_nets)}
X_DEV = X_TRUNK + len(trunk_nets) * TRUNK + 1.0
width = max(sum(footprint(d) for d in devices) + GAP * (len(devices) - 1)
            for _, devices in NMOS_ROWS + PMOS_ROWS)
X_RIGHT = X_DEV + width
X_EDGE = X_RIGHT + 1.5

trunk_span = {}
labelled = set()
tap_lines = []


def reach(net, y):
    lo, hi = trunk_span.get(net, (y, y))
    trunk_span[net] = (min(lo, y), max(hi, y))


def channel(row, base, drops, rail=None, extra=()):
    """One track per net above a row, with a met3 riser from each drop."""
    nets = sorted({d[0] for d in drops} | set(extra))
    for i, net in enumerate(nets):
        y = base + i * TRACK
        xs = [x for n, x, _ in drops if n == net]
        x0 = min(xs + [X_DEV])
        x1 = max(xs) + PAD if xs else X_DEV
        if net in trunk_x:
            x0 = trunk_x[net]
            stack(M2, x0, y)
            reach(net, y)
        if net == rail:
            x0 = X_RAIL
            via(cv, M2, M3, (X_RAIL, y, X_RAIL + RAIL_W, y + PAD))
        if PINS.get(net) == row:
            x1 = X_EDGE
            cv.pin(M2, net, (X_EDGE - 1.0, y, X_EDGE, y + PAD))
        cv.rect(M2, x0, y, x1, y + PAD)
        if net in PROBES and net not in labelled:
            labelled.add(net)
            cv.top.shapes(cv.layout.layer(*LABEL[M2])).insert(
                db.DText(net, db.DTrans(db.DVector(x0 + 0.2, y + 0.2))))
        for n, x, y_from in drops:
            if n == net:
                cv.rect(M3, x, y_from, x + PAD, y + PAD)
                via(cv, M2, M3, (x, y, x + PAD, y + PAD))
    return base + len(nets) * TRACK


def device_row(row, devices, base, pmos):
    """Devices on one diffusion baseline with the tap strip below; returns
    the drops and the top of the row."""
    y0 = base + Mos.TAPGAP + 0.34
    x = X_RIGHT - sum(footprint(d) for d in devices) - GAP * (len(devices) - 1)
    x_start = x
    drops, top = [], y0
    for device in devices:
        name, w, l, nf, drain, gate, source = device
        dummy = Mos.SD + l if name in REPLICAS else 0
        m = Mos(cv, x + dummy, y0, w, l, nf, pmos=pmos, dummies=bool(dummy))
        tap_top = m.bulk_m1[3]
        x0, x1 = m.x, m.x + m.length
        gm = m.gate_m1
        top = max(top, gm[3] + 0.1)

        gx = gm[0] if gm[2] - gm[0] >= PAD else (gm[0] + gm[2] - PAD) / 2
        stack(M1, gx, gm[1])
        drops.append((gate, gx, gm[1]))

        if source is None:
            for s in m.source_strips():
                cv.rect(M1, s[0], tap_top - 0.01, s[2], s[1] + 0.01)
        if drain == gate:
            for d in m.drain_strips():
                cv.rect(M1, d[0], d[3] - 0.01, d[2], gm[3])
        else:
            h = min(1.0, w - 0.08) if source is None else min(1.0, (w - 0.38) / 2)
            strap = m.strap("d", y0 + w - 0.04 - h, y0 + w - 0.04)
            xd = max(x1 - PAD, gx + PAD + 0.3)
            if xd + PAD > x1:
                cv.rect(M2, x1 - 0.1, strap[1], xd + PAD, strap[3])
            via(cv, M2, M3, (xd, strap[1], xd + PAD, strap[3]))
            drops.append((drain, xd, strap[1]))
        if source is not None:
            h = min(1.0, (w - 0.38) / 2)
            strap = m.strap("s", y0 + 0.04, y0 + 0.04 + h)
            xs = (x0 + x1 - PAD) / 2
            via(cv, M2, M3, (xs, strap[1], xs + PAD, strap[3]))
            drops.append((source, xs, strap[1]))
        x = x1 + dummy + GAP

    tap_lines.append(cv.rect(M1, X_RAIL, m.bulk_m1[1], X_RIGHT, m.bulk_m1[3]))
    # Fingers of 20 um put their far end more than 15 um from the lower tap
    # (latch-up rule LU.2), so tall rows get a second tap above the gates.
    if max(d[1] for d in devices) > 14:
        upper = tap_strip(cv, x_start, X_RIGHT, top + 0.3, ntype=pmos)
        tap_lines.append(cv.rect(M1, X_RAIL, upper[1], X_RIGHT, upper[3]))
        top = upper[3] + 0.1
    if pmos:
        cv.rect(NWELL, x_start - 0.305, base - 0.305, X_RIGHT + 0.305, top + 0.2)
    return drops, top


def chain(x, lengths):
    """Resistor segments in series, joined alternately at the top and the bottom."""
    segments = [Res(cv, x + i * RES_PITCH, Y_RES, l) for i, l in enumerate(lengths)]
    for i in range(len(segments) - 1):
        a, b = segments[i], segments[i + 1]
        end0, end1 = (a.b, b.b) if i % 2 == 0 else (a.a, b.a)
        cv.rect(M1, end0[0], end0[1], end1[2], end1[3])
    return segments


def res_drop(drops, net, end, y):
    stack(M1, end[0] - 0.075, y)
    drops.append((net, end[0] - 0.075, y))


def bank(rows, y_first):
    """MIM rows at SLOT pitch; plates of one net are joined across the gaps."""
    placed = []
    for r, caps in enumerate(rows):
        line = []
        for c, cap in enumerate(caps):
            if cap is None:
                line.append(None)
                continue
            name, top_net, bottom_net, w, l = cap
            xc = c * SLOT + 1.0 + (5.0 if name == "ccy" else 0.0)
            top, bottom = mim(cv, xc, y_first + r * SLOT, w, l)
            line.append((top_net, bottom_net, top, bottom))
        placed.append(line)

    for r, line in enumerate(placed):
        for a, b in zip(line, line[1:]):
            if a and b and a[1] == b[1]:
                cv.rect(M3, a[3][2], max(a[3][1], b[3][1]), b[3][0], min(a[3][3], b[3][3]))
            if a and b and a[0] == b[0]:
                cv.rect(M4, a[2][2], max(a[2][1], b[2][1]), b[2][0], min(a[2][3], b[2][3]))
        if r + 1 == len(placed):
            continue
        for c, (a, b) in enumerate(zip(line, placed[r + 1])):
            x0 = c * SLOT + 6.0
            if a and b and a[1] == b[1]:
                cv.rect(M3, x0, a[3][3], x0 + 20.0, b[3][1])
            if a and b and a[0] == b[0]:
                cv.rect(M4, x0, a[2][3], x0 + 20.0, b[2][1])
    return placed


def m4_to_trunk(net, x0, y):
    tx = trunk_x[net]
    cv.rect(M4, x0, y, tx + PAD, y + 1.0)
    via(cv, M3, M4, (tx, y + 0.3, tx + PAD, y + 0.7))
    reach(net, y + 0.3)


# resistor row
drops = []
x = X_RIGHT - (len(RC_SEGMENTS) + 2 * len(DIVIDER_SEGMENTS)) * RES_PITCH - 3.0
rc = chain(x, RC_SEGMENTS)
res_drop(drops, "cx", rc[0].a, rc[0].a[1] + 0.1)
res_drop(drops, "vss", rc[-1].a, rc[-1].a[1] + 0.1)

dividers = []
for low_end, tap, high_end in (("dn", "dn_lift", "vdd"), ("vdd", "ref", "vss")):
    x += len(dividers[-1] if dividers else RC_SEGMENTS) * RES_PITCH
    segments = chain(x, DIVIDER_SEGMENTS)
    res_drop(drops, low_end, segments[0].a, segments[0].a[1] + 0.1)
    res_drop(drops, tap, segments[5].a, segments[5].a[1] + 0.1)
    res_drop(drops, high_end, segments[-1].a, segments[-1].a[1] + 0.1)
    dividers.append(segments)

x += len(DIVIDER_SEGMENTS) * RES_PITCH + 0.5
rp = Res(cv, x, Y_RES, RP_LENGTH)
# the lower end steps aside so its riser clears the upper end's stack
cv.rect(M1, rp.a[0], rp.a[1], rp.a[2] + 0.8, rp.a[1] + 0.6)
stack(M1, rp.a[0] + 0.725, rp.a[1] + 0.1)
drops.append(("ps", rp.a[0] + 0.725, rp.a[1] + 0.1))
res_drop(drops, "vss", rp.b, rp.b[3] - 0.5)

top = max(s.height for s in rc + dividers[0] + dividers[1]) + Y_RES + 0.2
# The resistors sit closer than the rpm and psdm spacing rules allow, so one
# rpm and one psdm cover the whole array.
for layer in (RPM, PSDM):
    cv.rect(layer, rc[0].a[0] - 0.51, Y_RES - 0.2, rp.a[0] + 0.76, top)
base = channel("R", top + 0.6, drops, rail="vss") + 0.8

# nmos rows
for row, devices in NMOS_ROWS:
    drops, top = device_row(row, devices, base, pmos=False)
    base = channel(row, top + 0.6, drops, rail="vss") + 0.8
y_split = base
base += 0.8

# pmos rows
for row, devices in PMOS_ROWS:
    drops, top = device_row(row, devices, base, pmos=True)
    extra = ["vdd"] if row == "P1" else []
    base = channel(row, top + 0.6, drops, rail="vdd", extra=extra) + 0.8

# MIM banks, vss plates below the split and vdd plates above
low = bank(BANK_LOW, y_split - 1.0 - SLOT - 30.0)
high = bank(BANK_HIGH, y_split + 1.0)
y_bottom = min(0.0, y_split - 1.0 - SLOT - 30.0 - 0.2)
y_top = max(base, y_split + 1.0 + (len(BANK_HIGH) - 1) * SLOT + 30.0 + 0.2)

# rails
cv.pin(M3, "vss", (X_RAIL, y_bottom, X_RAIL + RAIL_W, y_split - 0.4))
cv.pin(M3, "vdd", (X_RAIL, y_split + 0.4, X_RAIL + RAIL_W, y_top))
for tap in tap_lines:
    via(cv, M1, M3, (X_RAIL, tap[1], X_RAIL + RAIL_W, tap[3]))

# bottom plates to the rails
for line in low:
    bottom = [p for p in line if p][-1][3]
    cv.rect(M3, bottom[2] - 0.5, bottom[1] + 5.0, X_RAIL + 0.5, bottom[1] + 25.0)
# the compensation bank's vdd plates pass over the Miller cap to the rail
fn_bottom = high[0][3][3]
cv.rect(M3, fn_bottom[2] - 0.5, fn_bottom[1] + 23.0, X_RAIL + 0.5, fn_bottom[1] + 29.0)

# top plates to the trunks
for net, cap in (("vbn", low[0][-1]), ("ref", low[1][-1])):
    m4_to_trunk(net, cap[2][2] - 1.0, cap[2][1] + 14.0)
fn_top = high[0][3][2]
m4_to_trunk("fn", fn_top[2] - 1.0, fn_top[1] + 25.0)
cy_top, cx_bottom = high[0][5][2], high[0][5][3]
m4_to_trunk("cy", cy_top[2] - 1.0, cy_top[1] + 9.0)

# the lift's feed-forward cap: the bottom plate leaves on a met3 tab into
# the gap before the Miller cap, and both plates run to their trunks on met4
# above the Miller cap, the bottom's route under the top's
ff_top, ff_bottom = high[0][4][2], high[0][4][3]
riser_x = ff_bottom[2] + 2.5
cv.rect(M3, ff_bottom[2] - 0.5, ff_bottom[1] + 2.0, riser_x + 1.0, ff_bottom[1] + 3.0)
via(cv, M3, M4, (riser_x, ff_bottom[1] + 2.3, riser_x + PAD, ff_bottom[1] + 2.7))
cv.rect(M4, riser_x, ff_bottom[1] + 2.0, riser_x + 1.0, ff_top[1] + 21.8)
m4_to_trunk("dn", riser_x, ff_top[1] + 20.8)
cv.rect(M4, ff_top[2] - 1.0, ff_top[3] - 1.0, ff_top[2], ff_top[1] + 23.8)
m4_to_trunk("dn_lift", ff_top[2] - 1.0, ff_top[1] + 22.8)

# the Miller cap's bottom plate leaves on a met3 tab and crosses the vdd rail on met4
tab_x = cx_bottom[2] + 2.5
cv.rect(M3, cx_bottom[2] - 0.5, cx_bottom[1] + 2.0, tab_x + PAD + 0.2, cx_bottom[1] + 3.0)
via(cv, M3, M4, (tab_x, cx_bottom[1] + 2.3, tab_x + PAD, cx_bottom[1] + 2.7))
m4_to_trunk("cx", tab_x, cx_bottom[1] + 2.0)

# trunks
for net, (lo, hi) in trunk_span.items():
    cv.rect(M3, trunk_x[net], lo, trunk_x[net] + PAD, hi + PAD)

cv.write(sys.argv[1])

#!/usr/bin/env python3
"""Layout of lna_pair, the input pair of zapduo, on IHP SG13G2."""
from __future__ import annotations

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prims  # noqa: E402
from prims import CONT, LAYER, boxes, cuts, label, pcells, rect, snap, stack, tap_ring, um  # noqa: E402

# sizes, as spice/lna_pair.sp
M_WF, M_NF, M_L = 5.2, 25, 0.13    # m1, m2 rfnmos
CCC = 36.5                         # ccc side, 2.0 pf
RG_W, RG_L = 0.5, 25.7             # rg, 83 kohm
SW_W, SW_NF, SW_L = 500.0, 20, 0.13  # msw, mdu
RS_W, RS_L = 0.5, 15.0             # rsw, rdu, 49 kohm
INV_WN, INV_WP, INV_L = 1.0, 2.0, 0.13  # driver inverters

# floorplan, um
TRUNK = (2.0, 4.0)       # ina, inb trunks, metal4
FEED_W = 2.0             # ccc feeds, metal5
FEED_DY = 3.0            # feed offset from centre
GAP_IN = 6.0             # caps' and switches' inner edge
M_IN = 5.0               # m1, m2 inner edge
RING_W = 0.6             # tap ring width
RING_GAP = 1.0           # tap ring to switch activ
BAR_W = 2.0              # metal3 buses
STRAP = (6.0, 7.0)       # vss straps, metal1
RS_IN = 7.8              # rsw pad clear of the strap
BAR_GAP = 0.6            # switch's metal2 bars apart, Mn.f



def build(out: pathlib.Path) -> None:
    dev = pcells(out.parent / "pcells", {
        "pair_rfnmos": ("rfnmos", {"w": um(M_WF * M_NF), "l": um(M_L), "ng": str(M_NF)}),
        "pair_ccc": ("cmim", {"w": um(CCC), "l": um(CCC)}),
        "pair_rg": ("rhigh", {"w": um(RG_W), "l": um(RG_L), "b": "0"}),
        "pair_sw": ("nmos", {"w": um(SW_W), "l": um(SW_L), "ng": str(SW_NF)}),
        "pair_rs": ("rhigh", {"w": um(RS_W), "l": um(RS_L), "b": "0"}),
        "pair_invn": ("nmos", {"w": um(INV_WN), "l": um(INV_L), "ng": "1"}),
        "pair_invp": ("pmos", {"w": um(INV_WP), "l": um(INV_L), "ng": "1"}),
    })
    lib = prims.library("lna_pair", dev)
    half = lib.new_cell("lna_pair_half")
    top = lib.new_cell("lna_pair")

    # pcell geometry
    rf = dev["pair_rfnmos"]
    (rf_x0, rf_y0), (rf_x1, rf_y1) = rf.bounding_box()
    stripes = sorted(boxes(rf, "m2"), key=lambda b: b[0][1])            # s/d metal2, bottom up
    if len(stripes) != M_NF + 1:
        raise SystemExit(f"lna_pair.py: rfnmos has {len(stripes)} Metal2 stripes, not {M_NF + 1}")
    ring_m1 = [p for p in rf.polygons if (p.layer, p.datatype) == LAYER["m1"] and len(p.points) > 4]
    gate_ring = min(ring_m1, key=lambda p: p.area())                      # gate ring
    (g_x0, g_y0), (g_x1, g_y1) = gate_ring.bounding_box()
    g_side = sorted({round(x, 3) for x, _ in gate_ring.points})[1] - g_x0  # side width
    s_x0, s_x1 = stripes[0][0][0], stripes[0][1][0]

    cap = dev["pair_ccc"]
    (c_x0, c_y0), (c_x1, c_y1) = boxes(cap, "m5")[0]                     # bottom plate
    (t_x0, t_y0), (t_x1, t_y1) = boxes(cap, "tm1")[0]                    # top plate

    rg = dev["pair_rg"]
    rg_pads = sorted(boxes(rg, "m1"), key=lambda b: b[0][1])               # bottom, top pads
    (rg_x0, rg_y0), (rg_x1, rg_y1) = rg.bounding_box()

    sw = dev["pair_sw"]
    (a_x0, a_y0), (a_x1, a_y1) = max(boxes(sw, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    sd = sorted(boxes(sw, "m1"), key=lambda b: b[0][0])                    # s/d strips
    gates = sorted(boxes(sw, "poly"), key=lambda b: b[0][0])
    if len(sd) != SW_NF + 1 or len(gates) != SW_NF or SW_NF % 2:
        raise SystemExit("lna_pair.py: the switch PCell is not the even-fingered device expected")

    rs = dev["pair_rs"]
    rs_pads = sorted(boxes(rs, "m1"), key=lambda b: b[0][1])

    # vertical plan
    y_vbn = (2.0, 3.0)                               # vbn bus
    y_r = 14.0                                       # rdu, rsw axis
    y_s = 19.0                                       # switch activ bottom
    sw_h = a_y1 - a_y0
    ring_s = (y_s - 1.4, y_s + sw_h + RING_GAP)      # switch tap rings
    y_c = ring_s[1] + RING_W + 1.2 - c_y0            # cap origin
    cap_hi = y_c + c_y1                              # cap top
    y_sb = (cap_hi + 1.0, cap_hi + 1.0 + BAR_W)      # source bus
    y_m = y_sb[1] + 1.5 - rf_y0                      # rfnmos origin
    y_db = (y_m + rf_y1 + 0.7, y_m + rf_y1 + 0.7 + BAR_W)  # drain bus
    y_top = y_db[1] + 1.0                            # outer ring top
    # rg level with the gate exit
    g_mid = (g_y0 + g_y1) / 2
    y_gate = y_m + g_mid
    y_rg = y_gate - (rg_pads[1][0][1] + rg_pads[1][1][1]) / 2
    if y_rg + rg_pads[0][0][1] < y_vbn[1] + 0.5:
        raise SystemExit("lna_pair.py: Rg reaches below the vbn bus; lengthen the pair's column")

    # horizontal plan, left half
    x_m = -M_IN - (rf_x1 - rf_x0) - rf_x0            # rfnmos origin
    x_c = -GAP_IN - c_x1                             # cap origin
    x_rg = x_c + c_x0 - 2.5 - rg_x1                  # rg origin
    x_out = x_rg + rg_x0 - 1.5                       # outer ring edge
    x_sw = -GAP_IN - a_x1                            # switch origin
    ring_x = (x_sw + a_x0 - RING_GAP, -GAP_IN + RING_GAP)

    # left half: m1, ccc1, rg1, mdu, rdu
    h = half
    h.add(gdstk.Reference(rf, (x_m, y_m)))
    h.add(gdstk.Reference(cap, (x_c, y_c)))
    h.add(gdstk.Reference(rg, (x_rg, y_rg)))
    h.add(gdstk.Reference(sw, (x_sw, y_s - a_y0)))

    # m1 metal3 comb, sparse for low da-ina
    n_bar, bar_w, bar_sp = 4, 0.5, 0.95
    span = n_bar * bar_w + (n_bar - 1) * bar_sp
    bx0 = snap(x_m + (s_x0 + s_x1) / 2 - span / 2)
    src = [s for k, s in enumerate(stripes) if k % 2 == 0]
    drn = [s for k, s in enumerate(stripes) if k % 2 == 1]
    for k in range(n_bar):
        xa = bx0 + k * (bar_w + bar_sp)
        xb = xa + bar_w
        xc = (xa + xb) / 2
        mine = src if k % 2 == 0 else drn
        for (_, ya), (_, yb) in mine:
            ym = y_m + (ya + yb) / 2
            rect(h, "v2", xc - 0.095, ym - 0.095, xc + 0.095, ym + 0.095)
        lo = y_m + min(s[0][1] for s in mine) - 0.05
        hi = y_m + max(s[1][1] for s in mine) + 0.05
        if k % 2 == 0:
            rect(h, "m3", xa, y_sb[0], xb, hi)
        else:
            rect(h, "m3", xa, lo, xb, y_db[1])
    bus_x1 = bx0 + span
    rect(h, "m3", bx0, y_sb[0], -TRUNK[0], y_sb[1])          # source bus
    rect(h, "m3", bx0, y_db[0], bus_x1, y_db[1])               # drain bus, da
    stack(h, "m3", "m4", -TRUNK[1], y_sb[0], -TRUNK[0], y_sb[1])
    # ina trunk
    rect(h, "m4", -TRUNK[1], 0.3, -TRUNK[0], y_sb[1])

    # m1 gate out
    gx0 = x_m + g_x0
    gx1 = gx0 + g_side - 0.05                                   # clear of the stripes
    rect(h, "m2", gx0, y_m + g_y0 + 0.4, gx1, y_m + g_y1 - 0.4)
    cuts(h, "v1", gx0 + 0.01, y_m + g_y0 + 0.4, gx0 + g_side - 0.01, y_m + g_y1 - 0.4, 0.19, 0.29, 0.03)
    x_rgc = x_rg + (rg_pads[1][0][0] + rg_pads[1][1][0]) / 2
    rect(h, "m2", x_rgc - 0.25, y_gate - 0.25, gx1, y_gate + 0.25)
    rect(h, "v1", x_rgc - 0.095, y_gate - 0.095, x_rgc + 0.095, y_gate + 0.095)
    # gate stack, strap to ccc1 top plate
    xs = x_m + rf_x0 - 1.2
    stack(h, "m2", "tm1", xs - 1.64, y_gate - 0.82, xs, y_gate + 0.82)
    rect(h, "tm1", xs - 1.64, y_c + t_y1 - 4.0, xs, y_gate + 0.82)
    if not (x_c + t_x0 < xs - 1.64 and xs < x_c + t_x1):
        raise SystemExit("lna_pair.py: the gate strap misses Ccc's top plate")

    # guard ring to outer ring
    for xa, xb in ((x_m + rf_x0, x_m + rf_x0 + 0.9), (x_m + rf_x1 - 0.9, x_m + rf_x1)):
        rect(h, "m1", xa, y_m + rf_y1 - 0.35, xb, y_top + 0.3)

    # rg1 to the vbn bus
    x_rgb = x_rg + (rg_pads[0][0][0] + rg_pads[0][1][0]) / 2
    y_rgb = y_rg + (rg_pads[0][0][1] + rg_pads[0][1][1]) / 2
    rect(h, "v1", x_rgb - 0.095, y_rgb - 0.095, x_rgb + 0.095, y_rgb + 0.095)
    rect(h, "m2", x_rgb - 0.25, y_vbn[0], x_rgb + 0.25, y_rgb + 0.25)
    stack(h, "m2", "m3", x_rgb - 0.5, y_vbn[0], x_rgb + 0.5, y_vbn[1])
    rect(h, "m3", x_rgb - 0.5, y_vbn[0], 0.0, y_vbn[1])         # vbn bus, to the axis

    # mdu
    oy = y_s - a_y0
    gy0, gy1 = oy + gates[0][0][1] - 0.44, oy + gates[0][0][1] + 0.03
    rect(h, "poly", x_sw + gates[0][0][0] - 0.085, gy0, x_sw + gates[-1][1][0] + 0.085, gy1)
    gcy = (gy0 + gy1) / 2
    for (xa, _), (xb, _) in gates:
        xc = x_sw + (xa + xb) / 2
        rect(h, "cont", xc - 0.08, gcy - 0.08, xc + 0.08, gcy + 0.08)
    rect(h, "m1", x_sw + gates[0][0][0] - 0.065, gcy - 0.13, x_sw + gates[-1][1][0] + 0.065, gcy + 0.13)
    ya, yb = oy + a_y0, oy + a_y1
    mid = (ya + yb) / 2
    s_top, d_bot = mid - BAR_GAP / 2, mid + BAR_GAP / 2          # bars' facing edges
    for k, ((xa, _), (xb, _)) in enumerate(sd):
        # strip widened at its vias only
        xc = x_sw + (xa + xb) / 2
        lo, hi = (ya + 0.1, s_top) if k % 2 == 0 else (d_bot, yb - 0.1)
        rect(h, "m1", xc - 0.105, lo - 0.04, xc + 0.105, hi + 0.04)
        cuts(h, "v1", xc - 0.105, lo, xc + 0.105, hi, 0.19, 0.29, 0.01)
    rx0, rx1 = ring_x
    rect(h, "m2", rx0 - RING_W, ya + 0.1, rx1 + RING_W, s_top)     # source bar, vss
    for xa, xb in ((rx0 - RING_W, rx0), (rx1, rx1 + RING_W)):
        cuts(h, "v1", xa, ya + 0.1, xb, s_top, 0.19, 0.29, 0.05)
    rect(h, "m2", x_sw + a_x0, d_bot, x_sw + a_x1, yb - 0.1)     # drain bar, ina
    cuts(h, "v2", x_sw + a_x0, d_bot, x_sw + a_x1, yb - 0.1, 0.19, 0.29, 0.05)
    rect(h, "m3", x_sw + a_x0, d_bot, -TRUNK[0], yb - 0.1)
    stack(h, "m3", "m4", -TRUNK[1], d_bot, -TRUNK[0], yb - 0.1)
    tap_ring(h, rx0, ring_s[0], rx1, ring_s[1])

    # rdu below the switch
    xge = x_sw + gates[0][0][0] + 0.6                               # gate exit
    p_top = ((rs_pads[1][0][0] + rs_pads[1][1][0]) / 2, (rs_pads[1][0][1] + rs_pads[1][1][1]) / 2)
    p_bot = ((rs_pads[0][0][0] + rs_pads[0][1][0]) / 2, (rs_pads[0][0][1] + rs_pads[0][1][1]) / 2)
    x_rs_out = min(xge, -RS_IN - (p_top[1] - p_bot[1]))             # outer contact
    # rotated 90 degrees
    ox = x_rs_out + p_top[1]
    oyr = y_r - p_top[0]
    h.add(gdstk.Reference(rs, (ox, oyr), rotation=math.pi / 2))
    x_rs_in = ox - p_bot[1]                                          # inner contact
    rect(h, "v1", xge - 0.095, gcy - 0.095, xge + 0.095, gcy + 0.095)
    rect(h, "m2", xge - 0.2, y_r - 0.25, xge + 0.2, gcy + 0.15)
    rect(h, "m2", x_rs_out - 0.2, y_r - 0.25, xge + 0.2, y_r + 0.25)
    rect(h, "v1", x_rs_out - 0.095, y_r - 0.095, x_rs_out + 0.095, y_r + 0.095)

    # outer ring, left half
    x_o = x_out
    for s in ((x_o - RING_W, 0.0, 0.0, 0.6), (x_o - RING_W, y_top, 0.0, y_top + RING_W),
              (x_o - RING_W, 0.6, x_o, y_top)):
        rect(h, "activ", *s)
        rect(h, "m1", *s)
    for s in ((x_o - RING_W, 0.0, -0.3, 0.6), (x_o - RING_W, y_top, -0.3, y_top + RING_W), (x_o - RING_W, 0.6, x_o, y_top)):
        cuts(h, "cont", *s, *CONT)
    rect(h, "psd", x_o - RING_W - 0.03, -0.03, 0.0, 0.63)
    rect(h, "psd", x_o - RING_W - 0.03, y_top - 0.03, 0.0, y_top + RING_W + 0.03)
    rect(h, "psd", x_o - RING_W - 0.03, 0.6, x_o + 0.03, y_top)

    # top: halves, feeds, straps, driver
    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    # equal cross-coupling feeds
    yc = y_c + (c_y0 + c_y1) / 2
    feed(top, -1, +1, yc + FEED_DY)    # ccc1 to inb
    feed(top, +1, -1, yc - FEED_DY)    # ccc2 to ina

    # vss straps
    for sgn in (-1, 1):
        rect(top, "m1", sgn * STRAP[0], 0.3, sgn * STRAP[1], ring_s[0] - RING_W + 0.3)
    rect(top, "m1", x_rs_in, y_r - 0.2, -sum(STRAP) / 2, y_r + 0.2)  # rdu to vss

    driver(top, dev, 8.5, 6.0, -x_rs_in, y_r)

    # labels
    xd = (bx0 + bus_x1) / 2
    yd = (y_db[0] + y_db[1]) / 2
    label(top, "da", "m3", xd, yd)
    label(top, "db", "m3", -xd, yd)
    label(top, "ina", "m4", -sum(TRUNK) / 2, 1.0)
    label(top, "inb", "m4", sum(TRUNK) / 2, 1.0)
    label(top, "vbn", "m3", -25.0, sum(y_vbn) / 2)
    label(top, "vss", "m1", -25.0, 0.3)

    prims.write(lib, top, out)


def feed(cell, side_from: int, side_to: int, y: float) -> None:
    """Ccc feed from a bottom plate to a trunk."""
    x_plate = side_from * (GAP_IN + 0.5)                 # on the plate
    x_end = side_to * (TRUNK[1] if side_to != side_from else TRUNK[0])  # trunk's far edge
    xa, xb = sorted((x_plate, x_end))
    rect(cell, "m5", xa, y - FEED_W / 2, xb, y + FEED_W / 2)
    lo, hi = sorted((side_to * TRUNK[0], side_to * TRUNK[1]))
    cuts(cell, "v4", lo, y - FEED_W / 2, hi, y + FEED_W / 2, 0.19, 0.29, 0.05)


def driver(cell, dev, dx: float, dy: float, x_swd: float, y_swd: float) -> None:
    """Switch driver: two inverters, se to swd."""
    n, p = dev["pair_invn"], dev["pair_invp"]
    (_, _), (nx1, ny1) = max(boxes(n, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    (_, _), (px1, py1) = max(boxes(p, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    ns, nd = sorted(boxes(n, "m1"), key=lambda b: b[0][0])[:2]
    ps, pd = sorted({b for b in boxes(p, "m1")}, key=lambda b: b[0][0])[:2]
    (gx0, _), (gx1, _) = boxes(n, "poly")[0]
    yp = dy + ny1 + 1.0                     # pmos activ bottom
    yg = dy + ny1 + 0.5                     # gate contact row
    y_vss = (dy - 1.0, dy - 0.5)
    y_vdd = (yp + py1 + 0.6, yp + py1 + 1.0)
    pitch = 2.0
    xs = [dx, dx + pitch]
    for x in xs:
        cell.add(gdstk.Reference(n, (x, dy)))
        cell.add(gdstk.Reference(p, (x, yp)))
        rect(cell, "poly", x + gx0, dy + ny1, x + gx1, yp)                 # gates joined
        rect(cell, "poly", x - 0.15, yg - 0.15, x + gx1, yg + 0.15)         # gate contact pad
        rect(cell, "cont", x - 0.08, yg - 0.08, x + 0.08, yg + 0.08)
        rect(cell, "m1", x - 0.13, yg - 0.18, x + 0.13, yg + 0.18)
        rect(cell, "m1", x + ns[0][0], y_vss[0], x + ns[1][0], dy + 0.1)     # nmos source
        rect(cell, "m1", x + ps[0][0], yp + py1 - 0.1, x + ps[1][0], y_vdd[1])  # pmos source
        rect(cell, "m1", x + nd[0][0], dy, x + nd[1][0], yp + py1)         # output
    # seb
    rect(cell, "m1", xs[0] + nd[0][0], yg - 0.13, xs[1] + 0.13, yg + 0.13)
    # vss and vdd rails
    rect(cell, "m1", STRAP[0], y_vss[0], xs[1] + nx1 + 0.3, y_vss[1])
    x_t0, x_t1 = xs[0] - 0.4, xs[1] + px1 + 0.9
    rect(cell, "activ", x_t0, y_vdd[0], x_t1, y_vdd[1])
    rect(cell, "m1", x_t0, y_vdd[0], x_t1, y_vdd[1])
    cuts(cell, "cont", x_t0, y_vdd[0], x_t1, y_vdd[1], *CONT)
    rect(cell, "nwell", xs[0] - 0.8, yp - 0.31, x_t1 + 0.4, y_vdd[1] + 0.4)
    # se and vdd pins
    rect(cell, "v1", xs[0] - 0.095, yg - 0.095, xs[0] + 0.095, yg + 0.095)
    rect(cell, "m2", xs[0] - 0.2, 0.8, xs[0] + 0.2, yg + 0.15)
    xv = x_t1 - 0.3
    rect(cell, "v1", xv - 0.095, sum(y_vdd) / 2 - 0.095, xv + 0.095, sum(y_vdd) / 2 + 0.095)
    rect(cell, "m2", xv - 0.2, 0.8, xv + 0.2, sum(y_vdd) / 2 + 0.15)
    label(cell, "se", "m2", xs[0], 1.0)
    label(cell, "vdd", "m2", xv, 1.0)
    # swd to rsw
    xo = xs[1] + (nd[0][0] + nd[1][0]) / 2
    rect(cell, "m1", xo - 0.105, yg - 0.25, xo + 0.105, yg + 0.25)
    rect(cell, "v1", xo - 0.095, yg - 0.095, xo + 0.095, yg + 0.095)
    rect(cell, "m2", xo - 0.2, yg - 0.15, xo + 0.2, y_swd + 0.2)
    rect(cell, "m2", min(xo, x_swd) - 0.2, y_swd - 0.2, max(xo, x_swd) + 0.2, y_swd + 0.2)
    rect(cell, "v1", x_swd - 0.095, y_swd - 0.095, x_swd + 0.095, y_swd + 0.095)


if __name__ == "__main__":
    sys.exit(prims.main(build, sys.argv))

#!/usr/bin/env python3
"""Layout of lna_follower, the AC-coupled source followers of zapduo, on IHP SG13G2."""
from __future__ import annotations

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prims  # noqa: E402
from prims import LAYER, boxes, cuts, label, pcells, rect, stack, tap_ring, um  # noqa: E402

# sizes, as spice/lna_follower.sp
F_WF, F_NF, F_L = 10.0, 10, 0.13      # follower, rfnmos
T_W, T_NF, T_L = 64.0, 32, 0.5        # tail, the vtail diode's 2u finger
CAC = 36.0                            # c_ac, 1.95 pf
RB_W, RB_L = 0.5, 26.7                # gate bias, 87 kohm

# floorplan, um
CAP_IN = 4.0                          # c_ac's bottom plate from the axis
RB_X = 2.0                            # |x| of the bias resistor's pads
BAR_W, BAR_P = 0.6, 1.445             # metal3 bars over the follower
BARS = ["outp", "vdd"] * 3 + ["outp"]
STK = 1.64                            # gate stack, topmetal1's width
TAB_W = 2.0                           # oa tab, metal5
RING_W = 0.6


def build(out: pathlib.Path) -> None:
    dev = pcells(out.parent / "pcells", {
        "fol_rf": ("rfnmos", {"w": um(F_WF * F_NF), "l": um(F_L), "ng": str(F_NF)}),
        "fol_tail": ("nmos", {"w": um(T_W), "l": um(T_L), "ng": str(T_NF)}),
        "fol_cac": ("cmim", {"w": um(CAC), "l": um(CAC)}),
        "fol_rb": ("rhigh", {"w": um(RB_W), "l": um(RB_L), "b": "0"}),
    })
    lib = prims.library("lna_follower", dev)
    half = lib.new_cell("lna_follower_half")
    top = lib.new_cell("lna_follower")
    h = half

    # pcell geometry
    rf = dev["fol_rf"]
    (_, _), (rf_x1, rf_y1) = rf.bounding_box()
    stripes = sorted(boxes(rf, "m2"), key=lambda b: b[0][1])
    if len(stripes) != F_NF + 1:
        raise SystemExit(f"lna_follower.py: rfnmos has {len(stripes)} Metal2 stripes, not {F_NF + 1}")
    ring = [p for p in rf.polygons if (p.layer, p.datatype) == LAYER["m1"] and len(p.points) > 4]
    (gx0, gy0), (gx1, gy1) = min(ring, key=lambda p: p.area()).bounding_box()
    s_x0, s_x1 = stripes[0][0][0], stripes[0][1][0]
    cap = dev["fol_cac"]
    (c_x0, c_y0), (c_x1, c_y1) = boxes(cap, "m5")[0]
    (t_x0, t_y0), (t_x1, t_y1) = boxes(cap, "tm1")[0]
    rb = dev["fol_rb"]
    rb_pads = sorted(boxes(rb, "m1"), key=lambda b: b[0][1])
    tail = dev["fol_tail"]
    (a_x0, a_y0), (a_x1, a_y1) = max(boxes(tail, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    sd = sorted(boxes(tail, "m1"), key=lambda b: b[0][0])
    gates = sorted(boxes(tail, "poly"), key=lambda b: b[0][0])
    if len(sd) != T_NF + 1 or len(gates) != T_NF:
        raise SystemExit("lna_follower.py: the tail PCell is not the device expected")
    (_, p_y0), (_, p_y1) = gates[0]

    # c_ac: bottom plate's inner edge at CAP_IN
    xc, yc = -CAP_IN - c_x1, 2.0 - c_y0
    h.add(gdstk.Reference(cap, (xc, yc)))
    cap_top = yc + c_y1

    # gate stack beside the follower, topmetal1 down to the top plate
    sx1 = xc + t_x1
    sx0 = sx1 - STK
    sy0 = cap_top + 0.8
    stack(h, "m2", "tm1", sx0, sy0, sx1, sy0 + STK)
    rect(h, "tm1", sx0, yc + t_y1 - 4.0, sx1, sy0 + STK)

    # follower above the plate, gate out on the inner side
    xu = sx0 - 0.6 - rf_x1
    yu = cap_top + 1.2
    h.add(gdstk.Reference(rf, (xu, yu)))
    rect(h, "m2", xu + gx1 - 0.25, yu + gy0 + 0.4, xu + gx1, yu + gy1 - 0.4)
    cuts(h, "v1", xu + gx1 - 0.29, yu + gy0 + 0.4, xu + gx1 - 0.01, yu + gy1 - 0.4, 0.19, 0.29, 0.03)
    y_g = sy0 + STK - 0.25                       # gate line, metal2
    rect(h, "m2", xu + gx1 - 0.25, y_g - 0.25, -RB_X + 0.25, y_g + 0.25)

    # gate bias resistor between the plates, its top pad on the gate line
    p_top = ((rb_pads[1][0][0] + rb_pads[1][1][0]) / 2, (rb_pads[1][0][1] + rb_pads[1][1][1]) / 2)
    p_bot = ((rb_pads[0][0][0] + rb_pads[0][1][0]) / 2, (rb_pads[0][0][1] + rb_pads[0][1][1]) / 2)
    xr, yr = -RB_X - p_top[0], y_g - p_top[1]
    h.add(gdstk.Reference(rb, (xr, yr)))
    rect(h, "v1", -RB_X - 0.095, y_g - 0.095, -RB_X + 0.095, y_g + 0.095)
    y_sf = yr + p_bot[1]
    rect(h, "v1", -RB_X - 0.095, y_sf - 0.095, -RB_X + 0.095, y_sf + 0.095)
    rect(h, "m2", -RB_X - 0.25, y_sf - 0.25, 0.0, y_sf + 0.25)      # vsf, to the axis

    # tail above the follower: gates joined below, sources up to the ring
    xt = -CAP_IN - 0.5 - a_x1
    yt = yu + rf_y1 + 1.6 - a_y0
    h.add(gdstk.Reference(tail, (xt, yt)))
    gb0, gb1 = yt + p_y0 - 0.44, yt + p_y0 + 0.03
    rect(h, "poly", xt + gates[0][0][0], gb0, xt + gates[-1][1][0], gb1)
    gcy = (gb0 + gb1) / 2
    for (xa, _), (xb, _) in gates:
        xg = xt + (xa + xb) / 2
        rect(h, "cont", xg - 0.08, gcy - 0.08, xg + 0.08, gcy + 0.08)
    rect(h, "m1", xt + gates[0][0][0] - 0.065, gcy - 0.13, xt + gates[-1][1][0] + 0.065, gcy + 0.13)
    for (xa, _), (xb, _) in gates[::4]:
        xg = xt + (xa + xb) / 2
        rect(h, "v1", xg - 0.095, gcy - 0.095, xg + 0.095, gcy + 0.095)
    rect(h, "m2", xt + gates[0][0][0], gcy - 0.25, 0.0, gcy + 0.25)  # vtail, to the axis
    ya, yb = yt + a_y0, yt + a_y1
    y_top = yt + p_y1 + 0.5                      # ring's inner edge
    for k, ((xa, _), (xb, _)) in enumerate(sd):
        xs = xt + (xa + xb) / 2
        if k % 2 == 0:
            rect(h, "m1", xs - 0.08, ya + 0.5, xs + 0.08, y_top + 0.3)
        else:
            rect(h, "m1", xs - 0.105, ya + 0.26, xs + 0.105, yb - 0.26)
            cuts(h, "v1", xs - 0.105, ya + 0.3, xs + 0.105, yb - 0.3, 0.19, 0.29, 0.01)
    y_dr = (ya + 0.3, yb - 0.3)                  # tail drains, metal2
    rect(h, "m2", xt + sd[1][0][0] - 0.05, y_dr[0], xt + sd[-2][1][0] + 0.05, y_dr[1])

    # follower bars: sources up to the tail's drains, drains to the vdd strap
    y_lo = yu + stripes[0][0][1]
    y_hi = yu + stripes[-1][1][1]
    y_vdd = (yu + rf_y1 / 2 - 0.5, yu + rf_y1 / 2 + 0.5)
    x_bars = []
    for k, net in enumerate(BARS):
        xa = xu + s_x0 + 0.2 + k * BAR_P
        xb = xa + BAR_W
        if xb > xu + s_x1 - 0.1:
            raise SystemExit("lna_follower.py: the bars do not fit over the stripes")
        x_bars.append((net, xa, xb))
        for j, ((_, sa), (_, sb)) in enumerate(stripes):
            if (net == "outp") == (j % 2 == 0):
                ym = yu + (sa + sb) / 2
                xm = (xa + xb) / 2
                rect(h, "v2", xm - 0.095, ym - 0.095, xm + 0.095, ym + 0.095)
        if net == "outp":
            rect(h, "m3", xa, y_lo, xb, y_dr[1])
            cuts(h, "v2", xa, y_dr[0], xb, y_dr[1], 0.19, 0.29, 0.05)
        else:
            rect(h, "m3", xa, y_lo, xb, y_hi)
            stack(h, "m3", "m4", xa, y_vdd[0], xb, y_vdd[1])
    rect(h, "m4", x_bars[1][1], y_vdd[0], 0.0, y_vdd[1])          # vdd strap, to the axis

    # rings: the follower's to the outer ring's side
    x_out = xc + c_x0 - 0.8                      # outer ring's inner edge
    rect(h, "m1", x_out, yu + 2.0, xu + 0.35, yu + 3.0)

    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    ring_box = (x_out, yc + c_y0 - 0.8, -x_out, y_top)
    tap_ring(top, *ring_box)
    # oa, ob: metal5 tabs from the bottom plates across the ring
    x_tab = xc + (c_x0 + c_x1) / 2
    for sgn in (1, -1):
        xa, xb = sorted((sgn * (x_tab - TAB_W / 2), sgn * (x_tab + TAB_W / 2)))
        rect(top, "m5", xa, ring_box[1] - RING_W, xb, yc + c_y0 + 1.0)

    # labels, in the schematic's port order
    y_oa = ring_box[1] - RING_W / 2
    label(top, "oa", "m5", x_tab, y_oa)
    label(top, "ob", "m5", -x_tab, y_oa)
    xo = (x_bars[0][1] + x_bars[0][2]) / 2
    label(top, "outp", "m3", xo, yu + rf_y1 + 0.5)
    label(top, "outn", "m3", -xo, yu + rf_y1 + 0.5)
    label(top, "vsf", "m2", 0.0, y_sf)
    label(top, "vtail", "m2", 0.0, gcy)
    label(top, "vdd", "m4", 0.0, sum(y_vdd) / 2)
    label(top, "vss", "m1", ring_box[0] - RING_W / 2, (ring_box[1] + ring_box[3]) / 2)
    prims.write(lib, top, out)


if __name__ == "__main__":
    sys.exit(prims.main(build, sys.argv))

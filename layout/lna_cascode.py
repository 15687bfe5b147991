#!/usr/bin/env python3
"""Layout of lna_cascode, the steering cascode of zapduo, on IHP SG13G2."""
from __future__ import annotations

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prims  # noqa: E402
from prims import CONT, LAYER, boxes, cuts, label, pcells, rect, snap, stack, tap_ring, um  # noqa: E402

# sizes, as spice/lna_cascode.sp
U_WF, U_NF, U_L = 8.33, 3, 0.13          # one rfnmos unit, 25u
ORDER = "ODDFOOD"                         # units bottom up: each group's centroid mid-column
RG_SEG, RG_N = 31.0, 6                    # rgo, rgd: 6 x 31u rhigh in series, 186u
RD_SEG, RD_N = 31.0, 10                   # rd: 10 x 31u, 310u
R_W = 0.5
CD = 18.0                                 # cd, 0.49 pf

# floorplan, um
G_IN = 3.5                                # columns' inner ring edge from the axis
BUS_W = 0.5                               # gate buses, metal4
BUS_X = {"gd": 0.0, "go": 1.0, "vcas": 2.0}   # |x| of the gate buses; gd on the axis
BAR_W, BAR_P = 0.6, 1.445                 # metal3 bars over a column
BARS = ["vdd", "oa", "da", "vdd", "oa", "da"]  # outer to inner
FEED_W = 0.6                              # metal5 feeds from the control block
TRACK_P, TRACK_W = 0.5, 0.24              # control block tracks, metal3
R_P = 0.86                                # resistor pitch: implants abut

# control block: name, kind, (left, gate, right); n row below, p row above, one column each
MOS_KINDS = {"n1": ("nmos", 1.0, 0.13), "p1": ("pmos", 1.0, 0.13), "p2": ("pmos", 2.0, 0.13),
             "nl": ("nmos", 1.0, 1.0), "pl": ("pmos", 2.0, 1.0)}
COLUMNS = [
    (("MN1", "n1", ("gsb", "gs", "vss")), ("MP1", "p2", ("gsb", "gs", "vdd"))),
    (("MN2", "n1", ("e", "gsb", "vss")), ("MP2", "p2", ("e", "gsb", "vdd"))),
    (("MN3", "nl", ("dlb", "dl", "vss")), ("MP3", "pl", ("dlb", "dl", "vdd"))),
    (("MN4", "n1", ("l", "dlb", "vss")), ("MP4", "p2", ("l", "dlb", "vdd"))),
    (("MN5", "n1", ("aob", "e", "n5")), ("MP5", "p1", ("aob", "e", "vdd"))),
    (("MN6", "n1", ("n5", "l", "vss")), ("MP6", "p1", ("aob", "l", "vdd"))),
    (("MN7", "n1", ("ao", "aob", "vss")), ("MP7", "p2", ("ao", "aob", "vdd"))),
    (("MN8", "n1", ("ad", "e", "vss")), ("MP8", "p2", ("n8", "e", "vdd"))),
    (("MN9", "n1", ("ad", "l", "vss")), ("MP9", "p2", ("ad", "l", "n8"))),
    (("MNO", "n1", ("so", "ao", "vss")), ("MPO", "p1", ("so", "ao", "vcas"))),
    (("MND", "n1", ("sd", "ad", "vss")), ("MPD", "p1", ("sd", "ad", "vcas"))),
]
N_TRACKS = ["n5", "gs", "gsb", "e", "dl", "dlb", "l", "aob", "ao", "ad", "so", "sd"]
P_TRACKS = ["gs", "gsb", "e", "dl", "dlb", "l", "aob", "ao", "ad", "so", "sd", "n8", "vcas"]
PITCH_U = 3.98                            # unit pitch: guard rings coincide
Y_RING = 0.0                              # outer ring's bottom
BANK_X = -49.2                            # resistor bank's left end
Y_FEED = {"go": 3.0, "gd": 4.0, "vcas": 5.0}


def unit_geometry(u) -> dict:
    """Stripes, gate ring and bounding box of one rfnmos unit."""
    stripes = sorted(boxes(u, "m2"), key=lambda b: b[0][1])
    if len(stripes) != U_NF + 1:
        raise SystemExit(f"lna_cascode.py: rfnmos has {len(stripes)} Metal2 stripes, not {U_NF + 1}")
    ring = [p for p in u.polygons if (p.layer, p.datatype) == LAYER["m1"] and len(p.points) > 4]
    gate_ring = min(ring, key=lambda p: p.area())
    (gx0, gy0), (gx1, gy1) = gate_ring.bounding_box()
    (x0, y0), (x1, y1) = u.bounding_box()
    return {"stripes": stripes, "gate": (gx0, gy0, gx1, gy1), "box": (x0, y0, x1, y1)}


def column(h, u, geo, y0: float) -> dict:
    """Side A's column of units at x < 0: bars, source and drain vias, gate stubs to the buses."""
    x0, _, x1, _ = geo["box"]
    xu = -G_IN - (x1 - x0) + 0.03 - x0           # unit origin; inner ring edge at -G_IN
    s_x0, s_x1 = geo["stripes"][0][0][0], geo["stripes"][0][1][0]
    bars = []
    for k, net in enumerate(BARS):
        xa = xu + s_x0 + 0.2 + k * BAR_P
        bars.append((net, xa, xa + BAR_W))
    if bars[-1][2] > xu + s_x1 - 0.1:
        raise SystemExit("lna_cascode.py: the bars do not fit over the stripes")
    gx0, gy0, gx1, gy1 = geo["gate"]
    n = len(ORDER)
    y_lo = y0
    y_hi = y0 + (n - 1) * PITCH_U + (geo["box"][3] - geo["box"][1])
    for k, kind in enumerate(ORDER):
        yu = y0 + k * PITCH_U - geo["box"][1]
        h.add(gdstk.Reference(u, (xu, yu)))
        drain = "vdd" if kind == "D" else "oa"
        for j, ((_, sa), (_, sb)) in enumerate(geo["stripes"]):
            net = "da" if j % 2 == 0 else drain
            ym = yu + (sa + sb) / 2
            for bnet, xa, xb in bars:
                if bnet == net:
                    xc = (xa + xb) / 2
                    rect(h, "v2", xc - 0.095, ym - 0.095, xc + 0.095, ym + 0.095)
        # gate out on the inner side of the ring, metal2 stub to its bus
        gate = {"F": "vcas", "O": "go", "D": "gd"}[kind]
        ga = xu + gx1 - 0.25
        rect(h, "m2", ga, yu + gy0 + 0.4, xu + gx1, yu + gy1 - 0.4)
        cuts(h, "v1", xu + gx1 - 0.29, yu + gy0 + 0.4, xu + gx1 - 0.01, yu + gy1 - 0.4, 0.19, 0.29, 0.03)
        yg = yu + (gy0 + gy1) / 2
        xb = -BUS_X[gate]
        rect(h, "m2", ga, yg - 0.15, xb + BUS_W / 2, yg + 0.15)
        stack(h, "m2", "m4", xb - BUS_W / 2, yg - 0.25, xb + BUS_W / 2, yg + 0.25)
    return {"bars": bars, "y": (y_lo, y_hi), "xu": xu, "x": (xu + x0, xu + x1)}


def mos_geometry(c) -> dict:
    """Activ box of a plain MOS PCell (origin at its activ's lower left)."""
    (ax0, ay0), (ax1, ay1) = max(boxes(c, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    polys = boxes(c, "poly")
    (px0, _), (px1, _) = polys[0]
    return {"w": ax1 - ax0, "h": ay1 - ay0, "poly": (px0, px1)}


def via12(cell, x, y):
    """Metal1 pad, via1 and metal2 pad at (x, y)."""
    rect(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def pad_stack(cell, x, y):
    """Metal1 to metal3 on a resistor's end pad."""
    rect(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via23(cell, x, y):
    rect(cell, "m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rect(cell, "v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m3", x - 0.145, y - TRACK_W / 2, x + 0.145, y + TRACK_W / 2)


def logic(cell, dev, lx, ly) -> dict:
    """Driver and vcas-level switches: n row, vss tap, vdd tap, p row; tracks above and below."""
    geo = {k: mos_geometry(dev[f"cas_{k}"]) for k in MOS_KINDS}
    y_nt = {net: ly + 0.3 + i * TRACK_P for i, net in enumerate(N_TRACKS)}
    yn = max(y_nt.values()) + 1.3                  # n activ bottom
    hn = 1.0
    y_vss = (yn + hn + 0.6, yn + hn + 1.1)         # ptap rail
    y_nw = y_vss[1] + 0.7                          # nwell bottom
    y_vdd = (y_nw + 0.4, y_nw + 0.9)               # ntap rail
    yp = y_vdd[1] + 0.8                            # p activ bottom
    hp = 2.0
    y_pt = {net: yp + hp + 1.3 + i * TRACK_P for i, net in enumerate(P_TRACKS)}
    y_top = max(y_pt.values()) + 0.5
    pins = {}                                       # net -> [(x, row)]
    x = lx
    for col in COLUMNS:
        aw = max(geo[kind]["w"] for _, kind, _ in col)
        xg = x + aw + 0.45                          # gate contact
        for (name, kind, (ln, gn, rn)), row in zip(col, ("n", "p")):
            g = geo[kind]
            ya = yn if row == "n" else yp
            cell.add(gdstk.Reference(dev[f"cas_{kind}"], (x, ya)))
            supply = "vss" if row == "n" else "vdd"
            for xc, net in ((x + 0.15, ln), (x + g["w"] - 0.15, rn)):
                if net == supply:
                    if row == "n":
                        rect(cell, "m1", xc - 0.08, ya + g["h"] - 0.05, xc + 0.08, y_vss[0] + 0.1)
                    else:
                        rect(cell, "m1", xc - 0.08, y_vdd[1] - 0.1, xc + 0.08, ya + 0.05)
                    continue
                yv = ya + 0.2 if row == "n" else ya + g["h"] - 0.2
                via12(cell, xc, yv)
                pins.setdefault(net, []).append((xc, row, yv))
            # gate: poly jog to a contact beside the device, on the track side
            px0, px1 = x + g["poly"][0], x + g["poly"][1]
            if row == "n":
                yj = (yn - 0.6, yn - 0.3)
                rect(cell, "poly", px0, yj[0], px1, yn)
            else:
                yj = (yp + hp + 0.3, yp + hp + 0.6)
                rect(cell, "poly", px0, ya + g["h"], px1, yj[1])
            rect(cell, "poly", px0, yj[0], xg + 0.15, yj[1])
            yc = (yj[0] + yj[1]) / 2
            rect(cell, "cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
            via12(cell, xg, yc)
            pins.setdefault(gn, []).append((xg, row, yc))
        x = x + aw + 1.15
    x_end = x - 1.15 + 0.6
    # rails
    for (y0, y1), kind in ((y_vss, "p"), (y_vdd, "n")):
        rect(cell, "activ", lx - 0.6, y0, x_end, y1)
        rect(cell, "m1", lx - 0.6, y0, x_end, y1)
        cuts(cell, "cont", lx - 0.6, y0, x_end, y1, *CONT)
        if kind == "p":
            rect(cell, "psd", lx - 0.63, y0 - 0.03, x_end + 0.03, y1 + 0.03)
    rect(cell, "nwell", lx - 1.0, y_nw, x_end + 0.4, yp + hp + 0.31 + 0.2)
    # risers to the tracks; nets on both sides joined by metal2 links right of the devices
    both = [n for n in N_TRACKS if n in P_TRACKS]
    x_link = {net: x_end + 0.6 + k * 0.8 for k, net in enumerate(both)}
    for net, where in pins.items():
        for xc, row, yv in where:
            yt = y_nt[net] if row == "n" else y_pt[net]
            rect(cell, "m2", xc - 0.1, min(yt, yv) - 0.145, xc + 0.1, max(yt, yv) + 0.145)
            via23(cell, xc, yt)
    for tracks, row in ((y_nt, "n"), (y_pt, "p")):
        for net, yt in tracks.items():
            xs = [xc for xc, r, _ in pins.get(net, []) if r == row]
            if net in x_link:
                xs.append(x_link[net])
            if not xs:
                raise SystemExit(f"lna_cascode.py: track {net} has nothing on it")
            rect(cell, "m3", min(xs) - 0.145, yt - TRACK_W / 2, max(xs) + 0.145, yt + TRACK_W / 2)
    for net, xl in x_link.items():
        rect(cell, "m2", xl - 0.1, y_nt[net] - 0.145, xl + 0.1, y_pt[net] + 0.145)
        via23(cell, xl, y_nt[net])
        via23(cell, xl, y_pt[net])
    return {"y_nt": y_nt, "y_pt": y_pt, "x_link": x_link, "y_vss": y_vss, "y_vdd": y_vdd,
            "x": (lx - 1.0, max(x_link.values()) + 0.3), "y": (ly, y_top), "pins": pins}


def bank(cell, r, bx, by) -> dict:
    """The three rhigh resistors as 31u segments, bottom up rgo, rgd, rd, in series by metal1
    jumpers; each resistor's two free ends on the right.  Returns the free ends' pad centres."""
    (_, _), (_, ry1) = r.bounding_box()
    seg_l = ry1 - 0.61
    groups = [("so", "go", RG_N), ("sd", "gd", RG_N), ("e", "dl", RD_N)]
    ends = {}
    k = 0
    for a, b, n in groups:
        for j in range(n):
            y = by + (k + j) * R_P
            cell.add(gdstk.Reference(r, (bx, y + 0.5), rotation=-math.pi / 2))
            if j < n - 1:
                if j % 2 == 0:
                    x0, x1 = bx - 0.41, bx - 0.15
                else:
                    x0, x1 = bx + seg_l + 0.15, bx + seg_l + 0.41
                rect(cell, "m1", x0, y + 0.02, x1, y + R_P + 0.48)
        ends[a] = (bx + seg_l + 0.28, by + k * R_P + 0.25)
        ends[b] = (bx + seg_l + 0.28, by + (k + n - 1) * R_P + 0.25)
        k += n
    return {"ends": ends, "top": by + (k - 1) * R_P + 0.7, "x": (bx - 0.61, bx + seg_l + 0.61)}


def build(out: pathlib.Path) -> None:
    dev = pcells(out.parent / "pcells", {
        "cas_unit": ("rfnmos", {"w": um(U_WF * U_NF), "l": um(U_L), "ng": str(U_NF)}),
        "cas_r": ("rhigh", {"w": um(R_W), "l": um(RG_SEG), "b": "0"}),
        "cas_cd": ("cmim", {"w": um(CD), "l": um(CD)}),
        **{f"cas_{k}": (kind, {"w": um(w), "l": um(l), "ng": "1"}) for k, (kind, w, l) in MOS_KINDS.items()},
    })
    lib = prims.library("lna_cascode", dev)
    half = lib.new_cell("lna_cascode_half")
    top = lib.new_cell("lna_cascode")
    u = dev["cas_unit"]
    geo = unit_geometry(u)

    y_col = 8.0
    col = column(half, u, geo, y_col)
    y_lo, y_hi = col["y"]
    # bars
    y_da = (1.0, 1.6)                        # da joiner
    y_oa = (y_hi + 0.8, y_hi + 1.4)          # oa joiner
    y_vdd = (y_oa[1] + 0.8, y_oa[1] + 1.8)   # vdd strap, metal4
    da_x = [b for b in col["bars"] if b[0] == "da"]
    oa_x = [b for b in col["bars"] if b[0] == "oa"]
    vd_x = [b for b in col["bars"] if b[0] == "vdd"]
    for _, xa, xb in da_x:
        rect(half, "m3", xa, y_da[0], xb, y_hi - 0.3)
    rect(half, "m3", da_x[0][1], y_da[0], da_x[-1][2], y_da[1])
    for _, xa, xb in oa_x:
        rect(half, "m3", xa, y_lo + 0.3, xb, y_oa[1])
    rect(half, "m3", oa_x[0][1], y_oa[0], oa_x[-1][2], y_oa[1])
    for _, xa, xb in vd_x:
        rect(half, "m3", xa, y_lo + 0.3, xb, y_hi)
        stack(half, "m3", "m4", xa, y_hi - 0.6, xb, y_hi)
        rect(half, "m4", xa, y_hi - 0.6, xb, y_vdd[1])
    rect(half, "m4", vd_x[0][1], y_vdd[0], 0.0, y_vdd[1])
    # column rings to the outer ring
    xr = col["x"][0]
    rect(half, "m1", xr + 0.03, Y_RING, xr + 0.35, y_col + 0.35)

    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    # gate buses
    for net, x in BUS_X.items():
        for sgn in ((1,) if x == 0 else (-1, 1)):
            rect(top, "m4", sgn * x - BUS_W / 2, Y_FEED[net] - FEED_W / 2, sgn * x + BUS_W / 2, y_hi - 1.0)
            stack(top, "m4", "m5", sgn * x - BUS_W / 2, Y_FEED[net] - FEED_W / 2, sgn * x + BUS_W / 2,
                  Y_FEED[net] + FEED_W / 2)

    # control block: resistor bank, logic above it, delay capacitor left of the bank
    r = dev["cas_r"]
    bk = bank(top, r, BANK_X, 2.0)
    lg = logic(top, dev, -50.0, bk["top"] + 0.6)
    # resistor ends to the logic's links, metal3 at the pad
    for net in ("so", "sd", "e", "dl"):
        xp, yp = bk["ends"][net]
        xl = lg["x_link"][net]
        pad_stack(top, xp, yp)
        rect(top, "m3", xl - 0.145, yp - TRACK_W / 2, xp + 0.145, yp + TRACK_W / 2)
        via23(top, xl, yp)
        rect(top, "m2", xl - 0.1, yp - 0.145, xl + 0.1, lg["y_nt"][net])
    # gate feeds: go and gd from their resistors, vcas from its track; metal5 to the buses
    x_r = bk["x"][1]
    x_line = {"go": x_r + 0.8, "gd": x_r + 1.6, "vcas": x_r + 2.4}
    for net in ("go", "gd"):
        xp, yp = bk["ends"][net]
        via12(top, xp, yp)
        rect(top, "m2", xp - 0.16, yp - 0.16, x_line[net] + 0.1, yp + 0.16)
    yv = lg["y_pt"]["vcas"]
    x_vc = max(x for x, r_, _ in lg["pins"]["vcas"])
    rect(top, "m3", x_vc, yv - TRACK_W / 2, x_line["vcas"] + 0.145, yv + TRACK_W / 2)
    via23(top, x_line["vcas"], yv)
    for net, xl in x_line.items():
        y_src = bk["ends"][net][1] if net != "vcas" else yv
        yf = Y_FEED[net]
        rect(top, "m2", xl - 0.1, yf - 0.3, xl + 0.1, y_src + 0.1)
        stack(top, "m2", "m5", xl - 0.3, yf - FEED_W / 2, xl + 0.3, yf + FEED_W / 2)
        x_far = BUS_X[net] + BUS_W / 2
        rect(top, "m5", xl - 0.3, yf - FEED_W / 2, x_far, yf + FEED_W / 2)
    # delay capacitor: top plate to dl, bottom plate to vss
    cd = dev["cas_cd"]
    (c_x0, c_y0), (c_x1, c_y1) = boxes(cd, "m5")[0]
    (t_x0, t_y0), (t_x1, t_y1) = boxes(cd, "tm1")[0]
    cx = bk["x"][0] - 1.5 - c_x1
    cy = 2.0 - c_y0
    top.add(gdstk.Reference(cd, (cx, cy)))
    ydl = lg["y_nt"]["dl"]
    xs = cx + (t_x0 + t_x1) / 2
    stack(top, "m3", "tm1", xs - 0.9, ydl - 0.9, xs + 0.9, ydl + 0.9)
    rect(top, "tm1", xs - 0.9, cy + t_y1 - 2.0, xs + 0.9, ydl + 0.9)
    rect(top, "m3", xs, ydl - TRACK_W / 2, min(x for x, r_, _ in lg["pins"]["dl"] if r_ == "n"),
         ydl + TRACK_W / 2)

    # outer ring
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring = (bx0 - 1.2, Y_RING + 0.6, bx1 + 1.2, by1 + 1.2)
    tap_ring(top, *ring)
    # cap bottom plate and the logic's vss rail to the ring
    rect(top, "m5", ring[0] - 0.6, cy + c_y0 + 2.0, cx + c_x0 + 0.5, cy + c_y0 + 4.0)
    stack(top, "m1", "m5", ring[0] - 0.6, cy + c_y0 + 2.0, ring[0], cy + c_y0 + 4.0)
    rect(top, "m1", ring[0] - 0.3, lg["y_vss"][0], lg["x"][0] + 0.5, lg["y_vss"][1])
    # logic's vdd rail up to the vdd strap
    xv = lg["x"][0] + 1.6
    xv = lg["x_link"][min(lg["x_link"], key=lg["x_link"].get)] - 1.0
    stack(top, "m1", "m4", xv - 0.3, lg["y_vdd"][0], xv + 0.3, lg["y_vdd"][1])
    rect(top, "m4", xv - 0.3, lg["y_vdd"][0], xv + 0.3, y_vdd[1])
    rect(top, "m4", xv - 0.3, y_vdd[0], vd_x[0][1] + 0.1, y_vdd[1])

    # labels
    xd = (da_x[0][1] + da_x[-1][2]) / 2
    label(top, "da", "m3", xd, sum(y_da) / 2)
    label(top, "db", "m3", -xd, sum(y_da) / 2)
    xo = (oa_x[0][1] + oa_x[-1][2]) / 2
    label(top, "oa", "m3", xo, sum(y_oa) / 2)
    label(top, "ob", "m3", -xo, sum(y_oa) / 2)
    label(top, "vdd", "m4", -1.0, sum(y_vdd) / 2)
    label(top, "vcas", "m4", -BUS_X["vcas"], Y_FEED["vcas"] + 2.0)
    ygs = lg["y_nt"]["gs"]
    xgs = min(x for x, r_, _ in lg["pins"]["gs"] if r_ == "n")
    label(top, "gs", "m3", xgs, ygs)
    label(top, "vss", "m1", ring[0] - 0.3, (ring[1] + ring[3]) / 2)
    prims.write(lib, top, out)


if __name__ == "__main__":
    sys.exit(prims.main(build, sys.argv))

#!/usr/bin/env python3
"""Layout of lna_bias, the bias block of zapduo, on IHP SG13G2."""
from __future__ import annotations

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prims  # noqa: E402
from prims import CONT, LAYER, boxes, cuts, label, pcells, rect, stack, tap_ring, um  # noqa: E402

# devices, as spice/lna_bias.sp: kind, finger width, l, fingers
MOS = {"n8": ("nmos", 8.0, 1.0, 1), "n8x2": ("nmos", 8.0, 1.0, 2), "n8x8": ("nmos", 8.0, 1.0, 8),
       "p8": ("pmos", 8.0, 0.5, 1), "p8x3": ("pmos", 8.0, 0.5, 3), "p8x6": ("pmos", 8.0, 0.5, 6),
       "n52": ("nmos", 5.2, 0.13, 1), "n4": ("nmos", 4.0, 0.13, 1), "n2": ("nmos", 2.0, 0.13, 1),
       "n05": ("nmos", 0.5, 0.13, 1), "n03": ("nmos", 0.3, 0.13, 1), "n2l": ("nmos", 2.0, 0.5, 1)}
RES = {"rs1": ("rsil", 1.0, 143.0), "rs2": ("rppd", 1.0, 7.7), "rl": ("rppd", 0.5, 3.8),
       "rx": ("rppd", 1.0, 14.0), "rt": ("rppd", 2.0, 46.0), "rsf": ("rhigh", 1.0, 7.3)}
CAPS = {"cbn": 73.0, "ccas": 44.0, "ctl": 41.0, "csf": 58.0}

# rows bottom up, devices left to right: pcell, nets of the s/d strips, gate (the rail's net: a dummy)
D_N8 = ("n8", ["vss", "vss"], "vss")
D_P8 = ("p8", ["vdd", "vdd"], "vdd")
D_N52 = ("n52", ["vss", "vss"], "vss")
MSB = ["sb", "qd"] * 4 + ["sb"]
ROWS = [
    ("vss", [D_N8, ("n8x8", MSB, "ibias"), ("n8x2", ["sa", "ibias", "sa"], "ibias"),
             ("n8x8", MSB, "ibias"), D_N8]),                                  # msb msa msb, 8:1
    ("vdd", [D_P8, ("p8x3", ["vdd", "qd", "vdd", "qd"], "qd"), ("p8x6", ["vdd", "nr"] * 3 + ["vdd"], "qd"),
             ("p8x3", ["qd", "vdd", "qd", "vdd"], "qd"), D_P8,                # mq0 mq1 mq0, 1:1
             ("p8x3", ["vdd", "pg", "vdd", "pg"], "pg"), ("p8x3", ["vdd", "t1", "vdd", "t1"], "pg"),
             ("p8x3", ["vdd", "vcas", "vdd", "vcas"], "pg"), ("p8x3", ["t1", "vdd", "t1", "vdd"], "pg"),
             ("p8x3", ["pg", "vdd", "pg", "vdd"], "pg"), D_P8]),              # mp0 mp2 mp1 mp2 mp0, 2:1:2
    ("vss", [D_N52, ("n52", ["vss", "d1r"], "vbn"), ("n52", ["vss", "n1"], "vbn"),
             ("n52", ["d1r", "vss"], "vbn"), D_N52,                           # m1r mn0 m1r, 2:1
             ("n2", ["x", "vcas"], "vcas"), ("n4", ["d1r", "nr"], "vcas"), ("n52", ["n1", "pg"], "vcas"),
             ("n4", ["nr", "d1r"], "vcas"), ("n05", ["vss", "y"], "vcas"), ("n03", ["d1r", "pg"], "nr"),
             ("n2l", ["vss", "vtail"], "vtail")]),                            # mc m3r mnc m3r mx ms mt
]
# resistors left to right: name, left end, right end
RES_ROW = [("rt", "t1", "vtail"), ("rx", "x", "y"), ("rl", "nr", "vbn"), ("rsf", "vdd", "vsf")]
SPINE = ["vss", "vdd", "ibias", "sa", "sb", "qd", "nr", "d1r", "n1", "pg", "x", "y", "t1",
         "vbn", "vcas", "vtail", "vsf"]
PORTS = ["ibias", "vbn", "vcas", "vsf", "vtail", "vdd"]

# floorplan, um
TP = 0.6                  # track pitch, metal2; spine pitch, metal3
GAP = 0.6                 # between devices in a row
X_RS = 3.0                # rs1, rs2 left ends
Y_RS1, Y_RS2 = 2.5, 4.5   # rs1, rs2 centre lines
Y_RR = 8.0                # other resistors' centre line
RR_GAP = 4.0
X_ROWS = 150.0            # rows' right end
Y_ROWS = 16.0
CAP_GAP = 3.0


def mos_geo(c) -> dict:
    (ax0, ay0), (ax1, ay1) = max(boxes(c, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    strips = sorted({round((b[0][0] + b[1][0]) / 2, 4) for b in boxes(c, "m1")})
    polys = sorted({(round(b[0][0], 4), round(b[1][0], 4)) for b in boxes(c, "poly")})
    return {"a": (ax0, ay0, ax1, ay1), "strips": strips, "polys": polys}


def via1(cell, x, y):
    rect(cell, "m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, "v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m2", x - 0.145, y - 0.15, x + 0.145, y + 0.15)


class Spine:
    """One metal3 vertical a net right of the rows; metal2 tracks, metal1 rails and metal4 lines tap it."""

    def __init__(self, x0):
        self.x = {net: x0 + 0.15 + k * TP for k, net in enumerate(SPINE)}
        self.ys = {net: [] for net in SPINE}

    def m2(self, cell, net, x, y):
        xs = self.x[net]
        rect(cell, "m2", x - 0.145, y - 0.15, xs + 0.15, y + 0.15)
        rect(cell, "v2", xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
        self.ys[net].append(y)

    def m1(self, cell, net, x, y0, y1):
        xs = self.x[net]
        rect(cell, "m1", x, y0, xs + 0.15, y1)
        stack(cell, "m1", "m3", xs - 0.15, y0, xs + 0.15, y1)
        self.ys[net].append((y0 + y1) / 2)

    def m4(self, cell, net, x, y):
        xs = self.x[net]
        rect(cell, "m4", min(x, xs - 0.15), y - 0.15, max(x, xs + 0.15), y + 0.15)
        rect(cell, "v3", xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
        self.ys[net].append(y)

    def draw(self, cell):
        for net, ys in self.ys.items():
            if ys:
                xs = self.x[net]
                rect(cell, "m3", xs - 0.15, min(ys) - 0.25, xs + 0.15, max(ys) + 0.25)


def mos_row(cell, dev, geo, sp, y0, rail, items) -> float:
    """Tap rail, s/d tracks, devices, gate tracks; right-aligned at X_ROWS.  Returns the row's top
    and left end."""
    sd = [n for n in dict.fromkeys(n for _, nets, _ in items for n in nets) if n != rail]
    gates = [g for g in dict.fromkeys(g for _, _, g in items) if g != rail]
    y_sd = {n: y0 + 1.1 + k * TP for k, n in enumerate(sd)}
    ya = y0 + 1.1 + len(sd) * TP + 0.5
    widths = [geo[k]["a"][2] - geo[k]["a"][0] for k, _, _ in items]
    x = X_ROWS - sum(widths) - GAP * (len(items) - 1)
    x_left = x
    h_max = max(geo[k]["a"][3] - geo[k]["a"][1] for k, _, _ in items)
    y_g = {g: ya + h_max + 1.1 + k * TP for k, g in enumerate(gates)}
    pins = {}
    for (key, nets, gate), w in zip(items, widths):
        g = geo[key]
        ax0, ay0, ax1, ay1 = g["a"]
        ox, oy = x - ax0, ya - ay0
        cell.add(gdstk.Reference(dev[key], (ox, oy)))
        top = ya + ay1 - ay0
        if len(nets) != len(g["strips"]):
            raise SystemExit(f"lna_bias.py: {key} has {len(g['strips'])} strips, not {len(nets)}")
        for xs, net in zip(g["strips"], nets):
            xs += ox
            if net == rail:
                rect(cell, "m1", xs - 0.08, y0 + 0.25, xs + 0.08, ya + 0.05)
            else:
                rect(cell, "m1", xs - 0.08, y_sd[net] - 0.1, xs + 0.08, ya + 0.05)
                via1(cell, xs, y_sd[net])
                pins.setdefault(net, []).append(xs)
        # gate bar: poly over the fingers' ends, a contact a finger
        p0, p1 = g["polys"][0][0] + ox, g["polys"][-1][1] + ox
        cx = [(a + b) / 2 + ox for a, b in g["polys"]]
        bx0, bx1 = min(p0, cx[0] - 0.15), max(p1, cx[-1] + 0.15)
        yb = (top + 0.25, top + 0.55)          # metal1 bar; contacts 0.32 to 0.48
        rect(cell, "poly", bx0, top + 0.18, bx1, yb[1])
        rect(cell, "m1", bx0, yb[0], bx1, yb[1])
        for c in cx:
            rect(cell, "cont", c - 0.08, yb[0] + 0.07, c + 0.08, yb[0] + 0.23)
        if gate == rail:
            xs = g["strips"][0] + ox
            rect(cell, "m1", xs - 0.08, top - 0.05, xs + 0.08, yb[1])
            rect(cell, "m1", xs - 0.08, yb[0], bx1, yb[1])
        else:
            xm = (bx0 + bx1) / 2
            rect(cell, "m1", xm - 0.1, yb[0], xm + 0.1, y_g[gate])
            via1(cell, xm, y_g[gate])
            pins.setdefault(("g", gate), []).append(xm)
        x += w + GAP
    # tap rail
    rect(cell, "activ", x_left - 0.3, y0, X_ROWS + 0.3, y0 + 0.5)
    cuts(cell, "cont", x_left - 0.3, y0, X_ROWS + 0.3, y0 + 0.5, *CONT)
    if rail == "vss":
        rect(cell, "psd", x_left - 0.33, y0 - 0.03, X_ROWS + 0.33, y0 + 0.53)
    else:
        rect(cell, "psd", x_left - 0.18, ya - 0.3, X_ROWS + 0.18, ya + h_max + 0.3)   # one pSD a row
    sp.m1(cell, rail, x_left - 0.3, y0, y0 + 0.5)
    for net, y in y_sd.items():
        sp.m2(cell, net, min(pins[net]), y)
    for gate, y in y_g.items():
        sp.m2(cell, gate, min(pins[("g", gate)]), y)
    return max(y_g.values()) + 0.5, x_left


def res_ends(ref) -> list:
    """Centres of a placed resistor's two metal1 end pads, left to right."""
    pads = ref.get_polygons(layer=LAYER["m1"][0], datatype=0)
    cs = sorted(((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2,
                 (p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2) for p in pads)
    return [cs[0], cs[-1]]


def pad12(cell, x, y):
    rect(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def build(out: pathlib.Path) -> None:
    want = {f"bias_{k}": (kind, {"w": um(wf * nf), "l": um(l), "ng": str(nf)})
            for k, (kind, wf, l, nf) in MOS.items()}
    for k, (kind, w, l) in RES.items():
        want[f"bias_{k}"] = (kind, {"w": um(w), "l": um(l)} | ({} if kind == "rsil" else {"b": "0"}))
    for k, s in CAPS.items():
        want[f"bias_{k}"] = ("cmim", {"w": um(s), "l": um(s)})
    dev = {k[5:]: c for k, c in pcells(out.parent / "pcells", want).items()}
    lib = prims.library("lna_bias", dev)
    top = lib.new_cell("lna_bias")
    geo = {k: mos_geo(dev[k]) for k in MOS}
    sp = Spine(X_ROWS + 1.5)
    x_ring = 0.0                                      # ring's inner left edge

    # rs1 and rs2 side by side, vss ends on the ring
    for name, yc, net in (("rs1", Y_RS1, "sa"), ("rs2", Y_RS2, "sb")):
        w = RES[name][1]
        ref = gdstk.Reference(dev[name], (X_RS, yc + w / 2), rotation=-math.pi / 2)
        top.add(ref)
        (xl, yl), (xr, yr) = res_ends(ref)
        rect(top, "m1", x_ring - 0.3, yl - 0.2, xl + 0.1, yl + 0.2)
        pad12(top, xr, yr)
        sp.m2(top, net, xr, yr)
    # the other resistors in a line, both ends to tracks above
    x = X_RS
    ends = []
    for name, a, b in RES_ROW:
        w = RES[name][1]
        ref = gdstk.Reference(dev[name], (x, Y_RR + w / 2), rotation=-math.pi / 2)
        top.add(ref)
        (xl, yl), (xr, yr) = res_ends(ref)
        ends += [(a, xl, yl), (b, xr, yr)]
        x = ref.bounding_box()[1][0] + RR_GAP
    for k, (net, xe, ye) in enumerate(ends):
        yt = Y_RR + 1.8 + k * TP
        rect(top, "m1", xe - 0.1, ye, xe + 0.1, yt)
        via1(top, xe, yt)
        sp.m2(top, net, xe, yt)

    # device rows; the pmos row in one nwell
    y = Y_ROWS
    for rail, items in ROWS:
        y0 = y
        y, xl = mos_row(top, dev, geo, sp, y0, rail, items)
        if rail == "vdd":
            rect(top, "nwell", xl - 1.0, y0 - 0.5, X_ROWS + 1.0, y)
        y += 1.5
    y_rows = y

    # ccas and ctl left of the rows, cbn and csf above; top plates by metal4 lines to the spine
    def cap(name, x0, y0):
        c = dev[name]
        ((m0, n0), (m1, n1)), ((t0, u0), (t1, u1)) = boxes(c, "m5")[0], boxes(c, "tm1")[0]
        ox, oy = x0 - m0, y0 - n0
        top.add(gdstk.Reference(c, (ox, oy)))
        return {"m5": (x0, y0, x0 + m1 - m0, y0 + n1 - n0), "tm1": (ox + t0, oy + u0, ox + t1, oy + u1)}

    caps = {}
    caps["ccas"] = cap("ccas", 2.0, Y_RR + 1.8 + len(ends) * TP + 1.4)
    caps["ctl"] = cap("ctl", caps["ccas"]["m5"][2] + CAP_GAP, caps["ccas"]["m5"][1])
    y_lo = caps["ccas"]["m5"][3]
    y_up = max(y_rows + 6.0, y_lo + 13.0)
    caps["cbn"] = cap("cbn", 2.0, y_up)
    caps["csf"] = cap("csf", caps["cbn"]["m5"][2] + CAP_GAP, y_up)
    feeds = {"ccas": ("vcas", y_lo + 1.6), "ctl": ("vtail", y_lo + 4.2),
             "cbn": ("vbn", y_up - 1.6), "csf": ("vsf", y_up - 4.2)}
    for name, (net, yf) in feeds.items():
        tm = caps[name]["tm1"]
        xc = (tm[0] + tm[2]) / 2
        stack(top, "m4", "tm1", xc - 0.9, yf - 0.9, xc + 0.9, yf + 0.9)
        if yf > tm[3]:
            rect(top, "tm1", xc - 0.9, tm[3] - 2.0, xc + 0.9, yf + 0.9)
        else:
            rect(top, "tm1", xc - 0.9, yf - 0.9, xc + 0.9, tm[1] + 2.0)
        sp.m4(top, net, xc, yf)
    # bottom plates joined on metal5, to the ring's left side
    for a, b in (("ccas", "ctl"), ("cbn", "csf")):
        pa, pb = caps[a]["m5"], caps[b]["m5"]
        rect(top, "m5", pa[2] - 1.0, pb[1] + 10.0, pb[0] + 1.0, pb[1] + 14.0)
    for name in ("ccas", "cbn"):
        p = caps[name]["m5"]
        rect(top, "m5", x_ring - 0.6, p[1] + 10.0, p[0] + 1.0, p[1] + 14.0)
        stack(top, "m1", "m5", x_ring - 0.6, p[1] + 10.0, x_ring, p[1] + 14.0)

    sp.draw(top)
    # outer ring; vss spine down to it
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring = (x_ring, 0.0, bx1 + 1.2, by1 + 1.2)
    tap_ring(top, *ring)
    xv = sp.x["vss"]
    rect(top, "m3", xv - 0.15, -0.6, xv + 0.15, min(sp.ys["vss"]))
    stack(top, "m1", "m3", xv - 0.15, -0.6, xv + 0.15, 0.0)

    # labels on the spine, vss on the ring
    for net in PORTS:
        label(top, net, "m3", sp.x[net], max(sp.ys[net]))
    label(top, "vss", "m1", x_ring - 0.3, (ring[1] + ring[3]) / 2)
    prims.write(lib, top, out)


if __name__ == "__main__":
    sys.exit(prims.main(build, sys.argv))

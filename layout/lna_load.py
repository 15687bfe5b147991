#!/usr/bin/env python3
"""Layout of lna_load, the rppd loads of zapduo, on IHP SG13G2."""
from __future__ import annotations

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prims  # noqa: E402
from prims import boxes, cuts, label, pcells, rect, tap_ring, um  # noqa: E402

# sizes, as spice/lna_load.sp: rl1, rl2 w 5u l 8.1u, each as four parallel segments
SEG_W, SEG_L, SEG_N = 1.25, 8.1, 4
# left to right, d dummy: both centroids mid-row; half a turn swaps a and b, oa's wiring is ob's
ORDER = "DABBABAABD"
PITCH = SEG_W + 0.36          # implants abut
STRAP_W = 0.5                 # vdd straps, metal1
STRAP_GAP = 0.3               # pad row to vdd strap
BAR_W = 0.5                   # vdd bars, metal2
GAP = 0.5                     # dummy to vdd bar, bar to ring


def via1_on(cell, x0, y0, x1, y1):
    cuts(cell, "v1", x0, y0, x1, y1, 0.19, 0.29, 0.05)


def build(out: pathlib.Path) -> None:
    dev = pcells(out.parent / "pcells", {
        "load_seg": ("rppd", {"w": um(SEG_W), "l": um(SEG_L), "b": "0"}),
    })
    lib = prims.library("lna_load", dev)
    seg = dev["load_seg"]
    top = lib.new_cell("lna_load")

    pads = sorted(boxes(seg, "m1"), key=lambda b: b[0][1])      # bottom, top contact pads
    if len(pads) != 2:
        raise SystemExit(f"lna_load.py: rppd has {len(pads)} Metal1 pads, not 2")
    (px0, pb0), (px1, pb1) = pads[0]
    (_, pt0), (_, pt1) = pads[1]
    if ORDER.count("A") != SEG_N or ORDER.count("B") != SEG_N:
        raise SystemExit("lna_load.py: ORDER does not hold four segments a side")

    xs = [k * PITCH for k in range(len(ORDER))]
    for x in xs:
        top.add(gdstk.Reference(seg, (x, 0)))
    # vdd straps above and below the pad rows; bars left and right of the dummies
    y_top = (pt1 + STRAP_GAP, pt1 + STRAP_GAP + STRAP_W)
    y_bot = (pb0 - STRAP_GAP - STRAP_W, pb0 - STRAP_GAP)
    x_bar_l = (xs[0] - GAP - BAR_W, xs[0] - GAP)
    x_bar_r = (xs[-1] + SEG_W + GAP, xs[-1] + SEG_W + GAP + BAR_W)
    for ys in (y_top, y_bot):
        rect(top, "m1", x_bar_l[0], ys[0], x_bar_r[1], ys[1])
        for xb in (x_bar_l, x_bar_r):
            rect(top, "m2", xb[0], ys[0], xb[1], ys[1])
            via1_on(top, xb[0], ys[0], xb[1], ys[1])
    for xb in (x_bar_l, x_bar_r):
        rect(top, "m2", xb[0], y_bot[0], xb[1], y_top[1])

    # a: oa on top, vdd below; b: vdd on top, ob below
    for kind, x in zip(ORDER, xs):
        if kind == "D":
            continue
        out_pad, vdd_pad = ((pt0, pt1), (pb0, pb1)) if kind == "A" else ((pb0, pb1), (pt0, pt1))
        via1_on(top, x + px0, out_pad[0], x + px1, out_pad[1])
        ys = y_top if vdd_pad == (pt0, pt1) else y_bot
        rect(top, "m1", x + px0, min(vdd_pad[0], ys[0]), x + px1, max(vdd_pad[1], ys[1]))
    a = [x for k, x in zip(ORDER, xs) if k == "A"]
    b = [x for k, x in zip(ORDER, xs) if k == "B"]
    oa = (a[0] + px0, pt0, a[-1] + px1, pt1)
    ob = (b[0] + px0, pb0, b[-1] + px1, pb1)
    rect(top, "m2", *oa)
    rect(top, "m2", *ob)

    # guard ring; dummies' ends to it
    ring = (x_bar_l[0] - GAP, y_bot[0] - GAP, x_bar_r[1] + GAP, y_top[1] + GAP)
    tap_ring(top, *ring)
    for x, edge in ((xs[0], ring[0]), (xs[-1], ring[2])):
        for y0, y1 in ((pb0, pb1), (pt0, pt1)):
            rect(top, "m1", min(edge, x + px0), y0, max(edge, x + px1), y1)

    label(top, "oa", "m2", (oa[0] + oa[2]) / 2, (oa[1] + oa[3]) / 2)
    label(top, "ob", "m2", (ob[0] + ob[2]) / 2, (ob[1] + ob[3]) / 2)
    label(top, "vdd", "m1", (x_bar_l[0] + x_bar_r[1]) / 2, sum(y_top) / 2)
    label(top, "vss", "m1", ring[0] - 0.3, (ring[1] + ring[3]) / 2)
    prims.write(lib, top, out)


if __name__ == "__main__":
    sys.exit(prims.main(build, sys.argv))

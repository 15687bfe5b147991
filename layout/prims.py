"""Drawing primitives shared by zapduo's block layouts on IHP SG13G2: layers, rectangles, via
stacks, tap rings, labels and the kit's PCells."""
from __future__ import annotations

import math
import os
import pathlib
import sys

import gdstk

GRID = 0.005

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
         "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
# layer, size, space (vn.b1), enclosures (vn.c1)
VIAS = [("v1", 0.19, 0.29, 0.05, 0.05), ("v2", 0.19, 0.29, 0.05, 0.05), ("v3", 0.19, 0.29, 0.05, 0.05),
        ("v4", 0.19, 0.29, 0.05, 0.05), ("tv1", 0.42, 0.42, 0.10, 0.42)]
CONT = (0.16, 0.20, 0.07)  # size, space, enclosure


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, enc):
    """Square cuts filling the box, centred on the grid."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    starts = []
    for a, b in ((x0, x1), (y0, y1)):
        n = int((b - a - 2 * enc + space + 1e-9) // (size + space))
        if n < 1:
            raise ValueError(f"no {layer} cut fits in {b - a:.3f} um")
        slack = b - a - 2 * enc - n * size - (n - 1) * space
        starts.append((n, snap(a + enc + math.floor(slack / 2 / GRID + 1e-6) * GRID)))
    (nx, sx), (ny, sy) = starts
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, lo, hi, x0, y0, x1, y1):
    """Metal pads from lo to hi with their vias."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b + 1):
        rect(cell, METALS[k], x0, y0, x1, y1)
    for k in range(a, b):
        name, size, space, e0, e1 = VIAS[k]
        cuts(cell, name, x0, y0, x1, y1, size, space, max(e0, e1))


def tap_ring(cell, x0, y0, x1, y1, w=0.6):
    """P+ substrate tap ring around the box."""
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for s in sides:
        rect(cell, "activ", *s)
        rect(cell, "m1", *s)
        cuts(cell, "cont", *s, *CONT)
    rect(cell, "psd", x0 - w - 0.03, y0 - w - 0.03, x1 + w + 0.03, y0 + 0.03)
    rect(cell, "psd", x0 - w - 0.03, y1 - 0.03, x1 + w + 0.03, y1 + w + 0.03)
    rect(cell, "psd", x0 - w - 0.03, y0 - 0.03, x0 + 0.03, y1 + 0.03)
    rect(cell, "psd", x1 - 0.03, y0 - 0.03, x1 + w + 0.03, y1 + 0.03)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=25))


def pcells(folder: pathlib.Path, wanted: dict) -> dict:
    """{name: gdstk.Cell} of the kit's PCells, made by KLayout."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    os.environ["KLAYOUT"] = "1"  # klayout parameter set
    import pya  # noqa: E402
    import sg13g2_pycell_lib  # noqa: F401,E402

    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, (kind, params) in wanted.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        device = layout.create_cell(kind, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"the kit has no PCell {kind}")
        top = layout.create_cell(name)
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        top.flatten(True)
        path = folder / f"{name}.gds"
        options = pya.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(path), options)
        got = [c for c in gdstk.read_gds(str(path)).cells if c.name == name]
        if not got or not got[0].polygons:
            raise SystemExit(f"PCell {kind} {params} drew nothing")
        cells[name] = got[0]
    return cells


def library(name: str, cells: dict) -> gdstk.Library:
    """A library for block `name` holding the kit's PCells it places."""
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    for c in cells.values():
        lib.add(c)
    return lib


def write(lib, top, out) -> None:
    """Write the block's GDS and print its size."""
    lib.write_gds(str(out))
    (bx, by), (tx, ty) = top.bounding_box()
    print(f"{top.name}: {tx - bx:.2f} x {ty - by:.2f} um -> {out}")


def boxes(cell, layer):
    return [tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]]


def um(v: float) -> str:
    return f"{v:.4g}u"


def main(build, argv: list[str]) -> int:
    """A block script's command line: SCRIPT OUT.gds."""
    if len(argv) != 2:
        print(f"usage: {pathlib.Path(argv[0]).name} OUT.gds", file=sys.stderr)
        return 2
    out = pathlib.Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    build(out)
    return 0

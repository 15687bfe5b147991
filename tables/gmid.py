#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice.

One device, W = 10 um in two 5 um fingers, |VDS| = 0.6 V, VSB = 0, VGS swept.  For each point the
table gives ID/W, gm/ID, gm/gds and gmb/gm from the operating point; Cgs/W and Cgd/W with their
overlap parts (PSP's cgs and cgd leave the overlap out; it is added from cgsol and cgdol); Cgg/W
as the whole gate capacitance from an AC run at 100 MHz (gate current over j*w*vg, drain and source
held); fT = gm/(2 pi Cgg); and gamma = S_id/(4 k T gm) from a .noise run of the same device at
500 MHz (the drain current is read by a 1 ohm transresistance, so S_id includes the gate
resistance and any flicker left at 500 MHz).

Conditions: tt at 27 C, ss at 85 C (the ss_hot corner) and ff at -40 C (the ff_cold corner).
Writes tables/gmid_<nmos|pmos>_<tt|ss_hot|ff_cold>.csv.  Run by `make tables`.
"""
import csv
import os
import pathlib
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2"
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5]
CONDITIONS = {"tt": ("mos_tt", 27.0), "ss_hot": ("mos_ss", 85.0), "ff_cold": ("mos_ff", -40.0)}
VDS = 0.6
W_UM = 10.0
VGS = [round(0.20 + 0.025 * i, 3) for i in range(41)]  # 0.20 .. 1.20 V
K_B = 1.380649e-23

COLUMNS = ["l_um", "vgs_v", "id_w_ua_um", "gm_id", "ft_ghz", "gm_gds", "gmb_gm",
           "cgs_w_ff_um", "cgd_w_ff_um", "cgg_w_ff_um", "vth_v", "gamma"]


def deck(dev: str, lib: str, temp: float, l_um: float) -> str:
    s = 1.0 if dev == "nmos" else -1.0
    lines = [
        f"* gm/ID sweep {dev} L={l_um}u {lib} {temp} C",
        f".lib cornerMOSlv.lib {lib}",
        f".temp {temp}",
        f"vd d1 0 {s * VDS}",
        "vs d d1 0",
        "h1 h 0 vs 1",
        "vg g 0 0 ac 1",
        f"xm1 d g 0 0 sg13_lv_{dev} w={W_UM}u l={l_um}u ng=2",
        ".control",
        "set num_threads=1",
    ]
    dn = f"@n.xm1.nsg13_lv_{dev}"
    for v in VGS:
        lines += [
            f"alter vg dc = {s * v}",
            "op",
            f"echo op {v} $&{dn}[ids] $&{dn}[gm] $&{dn}[gds] $&{dn}[gmb] $&{dn}[cgs] "
            f"$&{dn}[cgd] $&{dn}[vth] $&{dn}[cgsol] $&{dn}[cgdol]",
            "ac lin 1 1e8 1e8",
            "let cac = -imag(i(vg)) / (2 * pi * 1e8)",
            "echo ac $&cac",
            "noise v(h) vg lin 1 5e8 5e8",
            "let sn = onoise_spectrum^2",
            "echo nz $&sn",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(dev: str, cond: str, l_um: float, work: pathlib.Path) -> list[dict]:
    lib, temp = CONDITIONS[cond]
    path = work / f"{dev}_{cond}_{l_um}.sp"
    path.write_text(deck(dev, lib, temp, l_um))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", path.name], cwd=work, env=env,
                         capture_output=True, text=True, timeout=600)
    if out.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name}:\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    ops = [ln.split() for ln in out.stdout.splitlines() if ln.startswith("op ")]
    nzs = [ln.split() for ln in out.stdout.splitlines() if ln.startswith("nz ")]
    acs = [ln.split() for ln in out.stdout.splitlines() if ln.startswith("ac ")]
    if not len(ops) == len(nzs) == len(acs) == len(VGS):
        raise RuntimeError(f"{path.name}: {len(ops)} op, {len(acs)} ac and {len(nzs)} noise lines "
                           f"for {len(VGS)} points")
    kt = K_B * (temp + 273.15)
    rows = []
    for op, nz, ac in zip(ops, nzs, acs):
        vgs = float(op[1])
        ids, gm, gds, gmb, cgs, cgd, vth, cgsol, cgdol = (abs(float(x)) for x in op[2:11])
        cgg = float(ac[1])
        sid = float(nz[1])
        w = W_UM
        rows.append({
            "l_um": l_um, "vgs_v": vgs,
            "id_w_ua_um": ids / w * 1e6,
            "gm_id": gm / ids if ids > 0 else float("nan"),
            "ft_ghz": gm / (2 * 3.141592653589793 * cgg) / 1e9,
            "gm_gds": gm / gds,
            "gmb_gm": gmb / gm,
            "cgs_w_ff_um": (cgs + cgsol) / w * 1e15,
            "cgd_w_ff_um": (cgd + cgdol) / w * 1e15,
            "cgg_w_ff_um": cgg / w * 1e15,
            "vth_v": vth,
            "gamma": sid / (4 * kt * gm),
        })
    return rows


def main() -> int:
    # ngspice needs the kit's start-up file beside the deck.
    with tempfile.TemporaryDirectory(prefix="gmid_") as tmp:
        work = pathlib.Path(tmp)
        init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
        (work / ".spiceinit").write_text(init + "\nset num_threads=1\n")
        for dev in ("nmos", "pmos"):
            for cond in CONDITIONS:
                rows = []
                for l_um in LENGTHS_UM:
                    rows += run(dev, cond, l_um, work)
                dest = HERE / f"gmid_{dev}_{cond}.csv"
                with dest.open("w", newline="") as f:
                    f.write(f"# generated by tables/gmid.py: sg13_lv_{dev}, {cond} "
                            f"({CONDITIONS[cond][0]}, {CONDITIONS[cond][1]} C), |VDS| = {VDS} V, "
                            f"VSB = 0, W = {W_UM} um (ng=2); do not edit\n")
                    wr = csv.DictWriter(f, fieldnames=COLUMNS)
                    wr.writeheader()
                    for r in rows:
                        wr.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})
                print(f"wrote {dest.relative_to(HERE.parent)} ({len(rows)} points)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

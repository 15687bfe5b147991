#!/usr/bin/env python3
"""Plot the datasheet's gain, match and NF curves from a signoff run."""
from __future__ import annotations

import datetime
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 9
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402

CORNERS = [c["name"] for c in tomllib.loads(
    (ROOT / "signoff" / "zapduo.limits.toml").read_text())["corner"]]
DRAWN = [c["name"] for c in tomllib.loads((ROOT / "signoff" / "zapduo.toml").read_text())["cell"]
         if c.get("layout")]


def finish(fig, ax, limit: float, band: bool, ylabel: str, title: str, path: pathlib.Path) -> None:
    """Limit line, the specification's band, labels and legend; write the PNG."""
    ax.axhline(limit, color="k", lw=0.8)
    if band:
        ax.axvspan(0.15, 1.0, color="0.93")
    ax.set(xlabel="frequency (GHz)", ylabel=ylabel, title=title)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main(argv: list[str]) -> int:
    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "zapduo"
    spec = run / "spec"
    try:
        se = {c: m.read_wrdata(spec / "ac_se" / c / "ac.dat") for c in CORNERS}
        df = {c: m.read_wrdata(spec / "ac_diff" / c / "ac.dat") for c in CORNERS}
        nz = {c: m.read_wrdata(spec / "noise_se" / c / "noise.dat") for c in CORNERS}
    except m.MeasureError as exc:
        print(f"plots.py: {exc}")
        return 1
    stamp = datetime.datetime.fromtimestamp((spec / "ac_se" / "tt" / "ac.dat").stat().st_mtime,
                                            datetime.timezone.utc)
    what = f"{', '.join(DRAWN)} extracted, the rest schematic" if DRAWN else "schematic"
    note = f"{what}; signoff run of {stamp:%Y-%m-%d}"
    out = ROOT / "doc" / "img"
    out.mkdir(parents=True, exist_ok=True)

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for c in CORNERS:
        f = se[c]["frequency"].real / 1e9
        ax.plot(f, m.gain_db(se[c]["v(outp)"], se[c]["v(outn)"], se[c]["v(ina)"]), label=f"SE {c}")
        g = m.gain_db(df[c]["v(outp)"], df[c]["v(outn)"], df[c]["v(ina)"] - df[c]["v(inb)"])
        ax.plot(f, g, "--", label=f"DIFF {c}")
    finish(fig, ax, 15, True, "gain over the port voltage (dB)",
           f"Voltage gain, 0.3 pF loads\n({note})", out / "gain.png")

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for c in CORNERS:
        f = se[c]["frequency"].real / 1e9
        ax.plot(f, m.db20(m.s11(se[c]["v(ina)"], se[c]["i(v.xba.vprb)"])), label=f"S11 SE {c}")
        s = m.sdd11(df[c]["v(ina)"], df[c]["v(inb)"], df[c]["i(v.xba.vprb)"], df[c]["i(v.xbb.vprb)"])
        ax.plot(f, m.db20(s), "--", label=f"Sdd11 DIFF {c}")
    finish(fig, ax, -9, True, "dB", f"Input match at the pins\n({note})", out / "match.png")

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for c in CORNERS:
        ax.plot(nz[c]["frequency"] / 1e9, m.nf_db(nz[c]["onoise_spectrum"], nz[c]["onoise_rsa"]), label=c)
    ax.axhline(3.5, color="k", lw=0.8, ls=":")
    finish(fig, ax, 4.5, False, "NF (dB)", f"SE noise figure, source at 290 K\n({note})",
           out / "nf.png")
    print(f"plots.py: wrote {', '.join(p.name for p in sorted(out.glob('*.png')))} in doc/img")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

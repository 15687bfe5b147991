#!/usr/bin/env python3
"""Plot the model against the transistors for the datasheet."""
from __future__ import annotations

import datetime
import pathlib
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 9
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402

CORNERS = ("tt", "ss_hot")
PNG = ROOT / "doc" / "img" / "model_vs_tran.png"
NF_BAND = (0.2e9, 1.0e9)


def find_chars(run: pathlib.Path, model_runs: pathlib.Path) -> dict[str, tuple[pathlib.Path, str]]:
    """Each corner's characterisation file and where it came from ('run' or 'chars')."""
    out = {}
    for c in CORNERS:
        own = run / "spec" / "model" / c / "char.json"
        other = model_runs / c / "spec" / "model" / c / "char.json"
        if own.is_file():
            out[c] = (own, "run")
        elif other.is_file():
            out[c] = (other, "chars")
    return out


def stamp(p: pathlib.Path) -> str:
    t = datetime.datetime.fromtimestamp(p.stat().st_mtime, datetime.timezone.utc)
    return f"{t:%Y-%m-%d %H:%M} UTC"


def main(argv: list[str]) -> int:
    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "zapduo"
    model_runs = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "model"
    if not (ROOT / "model" / "zapduo.py").is_file():
        print("plot_model.py: the model is not built (no model/zapduo.py); no plot")
        PNG.unlink(missing_ok=True)
        return 0
    sys.path.insert(0, str(ROOT / "model"))
    import zapduo  # noqa: E402

    chars = find_chars(run, model_runs)
    if not chars:
        print(f"plot_model.py: not run: no characterisation (char.json) at {', '.join(CORNERS)} in "
              f"{run}/spec/model or {model_runs}; no plot")
        PNG.unlink(missing_ok=True)
        return 0
    missing = [c for c in CORNERS if c not in chars]
    if missing:
        print(f"plot_model.py: no characterisation at {', '.join(missing)} (found at "
              f"{', '.join(chars)})")
        return 1
    spec = run / "spec"
    try:
        se = {c: m.read_wrdata(spec / "ac_se" / c / "ac.dat") for c in CORNERS}
        df = {c: m.read_wrdata(spec / "ac_diff" / c / "ac.dat") for c in CORNERS}
        nz = {c: m.read_wrdata(spec / "noise_se" / c / "noise.dat") for c in CORNERS}
        models = {c: zapduo.load(chars[c][0]) for c in CORNERS}
    except (m.MeasureError, zapduo.CharacterisationError) as exc:
        print(f"plot_model.py: {exc}")
        return 1

    fig, axs = plt.subplots(1, 3, figsize=(11, 3.7), dpi=90)
    for c, col in zip(CORNERS, ("C0", "C3")):
        f = se[c]["frequency"].real
        fg = f / 1e9
        try:
            g_se = m.gain_db(*m.need(se[c], "v(outp)", "v(outn)", "v(ina)"))
            va, vb, vp, vn, ia, ib = m.need(df[c], "v(ina)", "v(inb)", "v(outp)", "v(outn)",
                                            "i(v.xba.vprb)", "i(v.xbb.vprb)")
            g_df = m.gain_db(vp, vn, va - vb)
            s_se = m.db20(m.s11(*m.need(se[c], "v(ina)", "i(v.xba.vprb)")))
            s_df = m.db20(m.sdd11(va, vb, ia, ib))
            fn, tot, src = m.need(nz[c], "frequency", "onoise_spectrum", "onoise_rsa")
            nf = m.nf_db(tot, src)
        except m.MeasureError as exc:
            print(f"plot_model.py: {c}: {exc}")
            return 1
        ch = models[c]
        mse, mdf = zapduo.zapduo(ch, "se"), zapduo.zapduo(ch, "diff")
        axs[0].plot(fg, g_se, "-", color=col, label=f"SE transistors {c}")
        axs[0].plot(fg, 20 * np.log10(np.abs(mse.gain(f, "se"))), ":", color=col,
                    label=f"SE model {c}")
        axs[0].plot(fg, g_df, "-", color=col, alpha=0.5, label=f"DIFF transistors {c}")
        axs[0].plot(fg, 20 * np.log10(np.abs(mdf.gain(f, "diff"))), "--", color=col, alpha=0.6,
                    label=f"DIFF model {c}")
        axs[1].plot(fg, s_se, "-", color=col, label=f"S11 transistors {c}")
        axs[1].plot(fg, 20 * np.log10(np.abs(mse.s11(f, "se"))), ":", color=col,
                    label=f"S11 model {c}")
        axs[1].plot(fg, s_df, "-", color=col, alpha=0.5, label=f"Sdd11 transistors {c}")
        axs[1].plot(fg, 20 * np.log10(np.abs(mdf.s11(f, "diff"))), "--", color=col, alpha=0.6,
                    label=f"Sdd11 model {c}")
        fnr = np.asarray(fn, float)
        axs[2].plot(fnr / 1e9, nf, "-", color=col, label=f"transistors {c}")
        axs[2].plot(fnr / 1e9, mse.nf_db(fnr, "se"), ":", color=col, label=f"model {c}")
    for ax, yl, lim in zip(axs, ("gain over the port voltage (dB)", "S11, Sdd11 (dB)",
                                 "SE NF (dB)"), (15, -9, 4.5)):
        ax.axhline(lim, color="k", lw=0.8)
        ax.axvspan(0.15, 1.0, color="0.93", zorder=0)
        ax.set(xlabel="frequency (GHz)", ylabel=yl)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=5.5)
    src = {k for _, k in chars.values()}
    runs_name = (str(model_runs.resolve().relative_to(ROOT))
                 if model_runs.resolve().is_relative_to(ROOT) else str(model_runs))
    where = ("the `model` bench of the same signoff run" if src == {"run"} else
             f"`make chars` runs in {runs_name}/, not the plotted signoff run")
    char_date = max(stamp(p) for p, _ in chars.values())
    run_date = stamp(spec / "values.csv" if (spec / "values.csv").is_file()
                     else spec / "ac_se" / "tt" / "ac.dat")
    fig.suptitle("model/zapduo.py (dotted: SE, dashed: DIFF) against the transistors (solid; "
                 "lna_pair extracted, the rest schematic) at tt and ss_hot\n"
                 f"model characterised by {where} ({char_date}); transistors: signoff run of "
                 f"{run_date}", fontsize=8)
    fig.tight_layout(rect=(0, 0, 1, 0.93))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PNG)
    print(f"plot_model.py: wrote {PNG.relative_to(ROOT)} (model from {where})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

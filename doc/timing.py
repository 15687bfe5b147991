#!/usr/bin/env python3
"""The datasheet's serial-port timing diagram, from an Icarus run of the control logic."""
from __future__ import annotations

import pathlib
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "doc" / "timing_tb.sv", ROOT / "rtl" / "zapduo_ctrl.sv"]
SIGNALS = ["rst_n", "sclk", "sen", "sdi", "sdo", "se", "gs", "ctrl"]
LABELS = {"se": "se (ctrl[0])", "gs": "gs (ctrl[1])", "ctrl": "ctrl[7:0]"}
DRIVEN = ("sdo", "se", "gs")
PNG = ROOT / "doc" / "img" / "serial_timing.png"


class VcdError(ValueError):
    """A VCD that is missing, garbled or lacks a signal."""


def read_vcd(path: pathlib.Path) -> tuple[dict[str, list[tuple[float, str]]], float]:
    """{name: [(t_ns, value), ...]} and the last time, ns; first scope wins."""
    if not path.is_file():
        raise VcdError(f"{path}: no VCD")
    toks = path.read_text().split()
    scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
    unit, codes, out = None, {}, {}
    t, last, k = 0.0, 0.0, 0
    in_defs = True
    while k < len(toks):
        tok = toks[k]
        if tok == "$comment":
            try:
                k = toks.index("$end", k) + 1
            except ValueError:
                raise VcdError(f"{path}: unterminated $comment") from None
            continue
        if in_defs:
            if tok == "$timescale":
                end = toks.index("$end", k)
                txt = "".join(toks[k + 1:end])
                num = txt.rstrip("afmnpsu")
                try:
                    unit = float(num or 1) * scale[txt[len(num):]]
                except (KeyError, ValueError):
                    raise VcdError(f"{path}: timescale {txt!r}") from None
                k = end
            elif tok == "$var":
                end = toks.index("$end", k)
                if end - k < 5:
                    raise VcdError(f"{path}: short $var")
                code, name = toks[k + 3], toks[k + 4]
                if name not in out:
                    codes.setdefault(code, name)
                    out[name] = []
                k = end
            elif tok == "$enddefinitions":
                in_defs = False
                k = toks.index("$end", k)
            k += 1
            continue
        if unit is None:
            raise VcdError(f"{path}: no timescale")
        if tok.startswith("#"):
            try:
                t = int(tok[1:]) * unit
            except ValueError:
                raise VcdError(f"{path}: bad time {tok!r}") from None
            last = max(last, t)
        elif tok[0] in "bB":
            if k + 1 >= len(toks):
                raise VcdError(f"{path}: vector value without a signal")
            name = codes.get(toks[k + 1])
            if name is not None:
                out[name].append((t, tok[1:].lower()))
            k += 1
        elif tok[0] in "01xXzZ":
            name = codes.get(tok[1:])
            if name is not None:
                out[name].append((t, tok[0].lower()))
        elif tok.startswith("$"):
            pass  # $dumpvars, $end and the like
        else:
            raise VcdError(f"{path}: unreadable token {tok!r}")
        k += 1
    if unit is None or in_defs:
        raise VcdError(f"{path}: not a VCD (no definitions)")
    return out, last


def value_at(changes: list[tuple[float, str]], t: float, before: bool = False) -> str:
    """Value at t, or just before it."""
    v = "x"
    for tc, val in changes:
        if tc < t or (tc == t and not before):
            v = val
        else:
            break
    return v


def edges(changes: list[tuple[float, str]], rising: bool) -> list[float]:
    """0->1 or 1->0 times."""
    out, prev = [], None
    for t, v in changes:
        if prev is not None and (prev, v) == (("0", "1") if rising else ("1", "0")):
            out.append(t)
        prev = v
    return out


def frames(w: dict) -> list[dict]:
    """Each SEN-high frame as a host reads it."""
    sen_up, sen_dn = edges(w["sen"], True), edges(w["sen"], False)
    out = []
    for t0 in sen_up:
        t1 = next((t for t in sen_dn if t > t0), None)
        if t1 is None:
            raise VcdError("a frame without its SEN fall")
        rises = [t for t in edges(w["sclk"], True) if t0 < t < t1]
        bits_in = [value_at(w["sdi"], t) for t in rises]
        bits_out = [value_at(w["sdo"], t, before=True) for t in rises]
        word = lambda bits: int("".join(bits), 2) if bits and set(bits) <= {"0", "1"} else None  # noqa: E731
        stored = w["ctrl"] and value_at(w["ctrl"], t1)
        out.append({"sen": (t0, t1), "rises": rises, "sdi": word(bits_in), "sdo": word(bits_out),
                    "ctrl": int(stored, 2) if stored and set(stored) <= {"0", "1"} else None,
                    "ctrl_before": value_at(w["ctrl"], t0)})
    return out


def check(fr: list[dict], w: dict) -> list[str]:
    """The datasheet's claims against the waveform."""
    bad = []
    if len(fr) != 2:
        return [f"{len(fr)} frames in the VCD, 2 expected"]
    old = 0
    for n, f in enumerate(fr, 1):
        if len(f["rises"]) != 8:
            bad.append(f"frame {n}: {len(f['rises'])} SCLK rises, 8 expected")
        if f["sdo"] != old:
            bad.append(f"frame {n}: SDO read back {f['sdo']}, the old word is {old:#04x}")
        if f["ctrl"] != f["sdi"]:
            bad.append(f"frame {n}: stored {f['ctrl']}, sent {f['sdi']}")
        se = value_at(w["se"], f["sen"][1])
        if f["ctrl"] is not None and se != str(f["ctrl"] & 1):
            bad.append(f"frame {n}: se = {se}, bit 0 of the word is {f['ctrl'] & 1}")
        gs = value_at(w["gs"], f["sen"][1])
        if f["ctrl"] is not None and gs != str(f["ctrl"] >> 1 & 1):
            bad.append(f"frame {n}: gs = {gs}, bit 1 of the word is {f['ctrl'] >> 1 & 1}")
        old = f["ctrl"] if f["ctrl"] is not None else -1
    return bad


def simulate(work: pathlib.Path) -> pathlib.Path:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"missing tool {tool}")
    for src in SOURCES:
        if not src.is_file():
            raise RuntimeError(f"no {src.relative_to(ROOT)}")
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()
    vvp, vcd = work / "timing_tb.vvp", work / "timing.vcd"
    vcd.unlink(missing_ok=True)
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), *map(str, SOURCES)],
                       capture_output=True, text=True)
    if r.returncode != 0 or r.stdout.strip() or r.stderr.strip():
        raise RuntimeError(f"iverilog failed or warned:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], capture_output=True, text=True,
                       cwd=work)
    if r.returncode != 0 or "$finish called" not in r.stdout + r.stderr:
        raise RuntimeError(f"vvp failed:\n{r.stdout}{r.stderr}")
    return vcd


def draw(w: dict, t_end: float, fr: list[dict], path: pathlib.Path) -> None:
    fig, ax = plt.subplots(figsize=(9, 4.3), dpi=90)
    n = len(SIGNALS)
    for row, name in enumerate(SIGNALS):
        y0 = (n - 1 - row) * 1.5
        ch = w[name] + [(t_end, w[name][-1][1])]
        ax.text(-4, y0 + 0.45, LABELS.get(name, name.upper()), ha="right", va="center",
                fontsize=8)
        for (ta, va), (tb, _) in zip(ch, ch[1:]):
            if tb <= ta:
                continue
            if name == "ctrl":
                if set(va) <= {"0", "1"}:
                    ax.plot([ta, tb], [y0, y0], "k", lw=0.9)
                    ax.plot([ta, tb], [y0 + 0.9, y0 + 0.9], "k", lw=0.9)
                    ax.text((ta + tb) / 2, y0 + 0.45, f"0x{int(va, 2):02X}", ha="center",
                            va="center", fontsize=7)
                else:
                    ax.fill_between([ta, tb], y0, y0 + 0.9, color="0.75", hatch="///", lw=0)
                ax.plot([ta, ta], [y0, y0 + 0.9], "k", lw=0.9)
            elif va in ("0", "1"):
                y = y0 + (0.9 if va == "1" else 0)
                ax.plot([ta, tb], [y, y], "b" if name in DRIVEN else "k", lw=1.1)
            else:
                ax.fill_between([ta, tb], y0, y0 + 0.9, color="0.75", hatch="///", lw=0)
        for (ta, va), (tb, vb) in zip(ch, ch[1:-1]):
            if name != "ctrl" and {va, vb} == {"0", "1"}:
                ax.plot([tb, tb], [y0, y0 + 0.9], "b" if name in DRIVEN else "k", lw=1.1)
    y_clk = (n - 2) * 1.5
    for k, f in enumerate(fr, 1):
        for i, t in enumerate(f["rises"], 1):
            ax.text(t, y_clk + 1.0, str(i), ha="center", fontsize=6, color="0.3")
            ax.axvline(t, color="0.85", lw=0.5, zorder=0)
        t8 = f["rises"][-1]
        ax.annotate("stored", (t8, 0.9), (t8 + 8, 1.25),
                    fontsize=7, color="r", arrowprops={"arrowstyle": "->", "color": "r", "lw": 0.7})
        mid = (f["sen"][0] + f["sen"][1]) / 2
        sdi = "?" if f["sdi"] is None else f"0x{f['sdi']:02X}"
        sdo = "?" if f["sdo"] is None else f"0x{f['sdo']:02X}"
        ax.text(mid, (n - 1) * 1.5 + 1.1, f"frame {k}: write {sdi}, read back {sdo}",
                ha="center", fontsize=8)
    ax.set_xlim(-2, t_end)
    ax.set_ylim(-0.4, n * 1.5 + 0.3)
    ax.set_yticks([])
    for s in ("left", "right", "top"):
        ax.spines[s].set_visible(False)
    ax.set_xlabel("time (ns); SCLK 50 MHz; SDI sampled on SCLK rise, SDO moves on SCLK fall")
    ax.set_title("zapduo_ctrl serial port: reset, then two 8-bit frames, MSB first\n"
                 "(Icarus run of rtl/zapduo_ctrl.sv with doc/timing_tb.sv; drawn by doc/timing.py)",
                 fontsize=9)
    fig.subplots_adjust(left=0.11, right=0.99, top=0.87, bottom=0.12)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv: list[str]) -> int:
    work = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "datasheet" / "timing"
    try:
        vcd = simulate(work)
        w, t_end = read_vcd(vcd)
        missing = [s for s in SIGNALS if not w.get(s)]
        if missing:
            raise VcdError(f"{vcd}: no changes of {', '.join(missing)}")
        fr = frames(w)
    except (RuntimeError, VcdError) as exc:
        print(f"timing.py: {exc}")
        return 1
    bad = check(fr, w)
    if bad:
        print("timing.py: the waveform does not show what the datasheet says:\n  " + "\n  ".join(bad))
        return 1
    draw(w, t_end, fr, PNG)
    words = "; ".join(f"frame {k}: wrote 0x{f['sdi']:02X}, read back 0x{f['sdo']:02X}"
                      for k, f in enumerate(fr, 1))
    print(f"timing.py: wrote {PNG.relative_to(ROOT)} ({words})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

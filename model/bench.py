#!/usr/bin/env python3
"""The `model` bench: the model against the whole circuit at one corner, in both gains."""
from __future__ import annotations

import math
import os
import pathlib
import string
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import zapduo  # noqa: E402
import measure as m  # noqa: E402

F = 500e6
DECK = ROOT / "model" / "decks" / "whole_se.sp"
GAINS = (("high", "", "0"), ("low", "_low", "{vdd}"))     # gain, tag, level of gs


def fail(msg: str) -> None:
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


def spiceinit(d: pathlib.Path) -> None:
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        fail(f"no {kit}")
    (d / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def whole_circuit(d: pathlib.Path, tag: str, gs: str) -> tuple[float, float]:
    """SE gain and NF at F of spice/zapduo.sp with the corner's cells."""
    deck = d / f"whole{tag}.sp"
    deck.write_text(string.Template(DECK.read_text()).substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        f=f"{F:g}", gs=gs, tag=tag))
    spiceinit(d)
    log = d / f"whole{tag}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=d, stdout=fh, stderr=subprocess.STDOUT,
                           env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    if r.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        fail(f"whole-circuit simulation failed (see {log})")
    a = m.read_wrdata(d / f"whole{tag}_ac.dat")
    f, vin, vp, vn = m.need(a, "frequency", "v(ina)", "v(outp)", "v(outn)")
    if abs(f[0].real - F) > 1:
        fail(f"whole{tag}_ac.dat is at {f[0].real:g} Hz, not {F:g}")
    gain = float(m.gain_db(vp, vn, vin)[0])
    nz = m.read_wrdata(d / f"whole{tag}_noise.dat")
    _, tot, src = m.need(nz, "frequency", "onoise_spectrum", "onoise_rsa")
    return gain, float(m.nf_db(tot, src)[0])


def main() -> int:
    for var in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(var):
            fail(f"{var} is not set (run through signoff)")
    d = pathlib.Path(os.environ["SIGNOFF_DIR"])
    char = d / "char.json"
    # gain and NF need no two-tone runs; the model's records ask for them (make chars)
    two_tone = os.environ.get("ZAPDUO_TWO_TONE", "0")
    if two_tone not in ("0", "1"):
        fail(f"ZAPDUO_TWO_TONE = {two_tone!r}: 0 or 1 expected")
    r = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), "--out", str(char),
                        "--dir", str(d / "char")] + ([] if two_tone == "1" else ["--small-signal"]),
                       cwd=ROOT)
    if r.returncode != 0:
        fail("characterisation failed")
    out = []
    for gain, tag, gs in GAINS:
        try:
            se = zapduo.zapduo(zapduo.load(char), "se", gain=gain)
            model_gain = float(20 * math.log10(abs(se.gain(F, "se")[0])))
            model_nf = float(se.nf_db(F, "se")[0])
        except zapduo.CharacterisationError as e:
            fail(str(e))
        try:
            tran_gain, tran_nf = whole_circuit(d, tag, gs)
        except m.MeasureError as e:
            fail(str(e))
        out += [(f"gain_err{tag}_db", abs(model_gain - tran_gain)), (f"model_gain{tag}_db", model_gain),
                (f"tran_gain{tag}_db", tran_gain), (f"model_nf{tag}_db", model_nf),
                (f"tran_nf{tag}_db", tran_nf), (f"nf_err{tag}_db", model_nf - tran_nf)]
    for name, v in out:
        if not math.isfinite(v):
            fail(f"{name} is not finite")
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

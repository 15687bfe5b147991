#!/usr/bin/env python3
"""The `model` bench: the model against the transistors at one corner, in one command.

    model/bench.py            (run by signoff with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set)

1. model/characterise.py simulates each block alone at the corner (char.json);
2. the model (model/zapduo.py) gives the SE gain and NF at 500 MHz from it;
3. the whole circuit (spice/zapduo.sp with the same cells) is simulated in SE, AC and .noise at
   500 MHz, as the ac_se and noise_se benches set it up;
and it prints gain_err_db = |model - transistors| (the row model_match), with model_gain_db,
tran_gain_db (the transistors'), model_nf_db and tran_nf_db beside it.  Exits non-zero when any
step fails.
"""
from __future__ import annotations

import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import zapduo  # noqa: E402
import measure as m  # noqa: E402

F = 500e6

# The whole circuit in SE at 500 MHz: the ac_se and noise_se benches' set-up, one frequency.
DECK = """* zapduo model bench: the whole circuit in SE at 500 MHz (AC and .noise)
.include {header}
.include {netlist}
.include {root}/spice/zapduo.sp
.include {root}/benches/board.sp
vvdd vdd 0 dc {{vdd}}
xib ibias vdd ibias_src
xse se ctl_drive level={{vdd}}
vsa sa 0 dc 0 ac 1
rsa sa exta 50 temp=-10.15
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level=0
clp outp 0 0.3p
cln outn 0 0.3p
.control
set wr_vecnames
set wr_singlescale
op
ac lin 1 {f} {f}
wrdata whole_ac.dat v(ina) v(outp) v(outn)
noise v(outp,outn) vsa lin 1 {f} {f} 1
setplot noise1
wrdata whole_noise.dat onoise_spectrum onoise_rsa
.endc
.end
"""


def fail(msg: str) -> None:
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


def spiceinit(d: pathlib.Path) -> None:
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        fail(f"no {kit}")
    text = kit.read_text()
    (d / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def whole_circuit(d: pathlib.Path) -> tuple[float, float]:
    deck = d / "whole.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, f=F))
    spiceinit(d)
    log = d / "whole.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=d, stdout=fh, stderr=subprocess.STDOUT,
                           env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    if r.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        fail(f"whole-circuit simulation failed (see {log})")
    a = m.read_wrdata(d / "whole_ac.dat")
    f, vin, vp, vn = m.need(a, "frequency", "v(ina)", "v(outp)", "v(outn)")
    if abs(f[0].real - F) > 1:
        fail(f"whole_ac.dat is at {f[0].real:g} Hz, not {F:g}")
    gain = float(m.gain_db(vp, vn, vin)[0])
    nz = m.read_wrdata(d / "whole_noise.dat")
    _, tot, src = m.need(nz, "frequency", "onoise_spectrum", "onoise_rsa")
    nf = float(m.nf_db(tot, src)[0])
    return gain, nf


def main() -> int:
    for var in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(var):
            fail(f"{var} is not set (run through signoff)")
    d = pathlib.Path(os.environ["SIGNOFF_DIR"])
    char = d / "char.json"
    r = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), "--out", str(char),
                        "--dir", str(d / "char")], cwd=ROOT)
    if r.returncode != 0:
        fail("characterisation failed")
    try:
        ch = zapduo.load(char)
        se = zapduo.zapduo(ch, "se")
        model_gain = float(20 * math.log10(abs(se.gain(F, "se")[0])))
        model_nf = float(se.nf_db(F, "se")[0])
    except zapduo.CharacterisationError as e:
        fail(str(e))
    try:
        tran_gain, tran_nf = whole_circuit(d)
    except m.MeasureError as e:
        fail(str(e))
    for name, v in (("gain_err_db", abs(model_gain - tran_gain)), ("model_gain_db", model_gain),
                    ("tran_gain_db", tran_gain), ("model_nf_db", model_nf), ("tran_nf_db", tran_nf),
                    ("nf_err_db", model_nf - tran_nf)):
        if not math.isfinite(v):
            fail(f"{name} is not finite")
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

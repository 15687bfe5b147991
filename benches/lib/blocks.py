#!/usr/bin/env python3
"""Figures of the drawn blocks' own benches; fails on data it cannot measure."""
from __future__ import annotations

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure as m  # noqa: E402

STEP_F = 500e6
# nets held at AC ground around the cascode's shared gate nets
AC_GROUND = ("vss", "vdd", "vcas")


def emit(name: str, value: float) -> None:
    if not np.isfinite(value):
        raise m.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def cascode_step(d: pathlib.Path) -> None:
    """oa - ob over the pin in high and low gain at 500 MHz, and the step between them."""
    a = m.read_wrdata(d / "ac.dat")
    f = m.need(a, "frequency")[0].real
    g = {}
    for tag in ("hi", "lo"):
        vin, va, vb = m.need(a, f"v({tag}_ina)", f"v({tag}_oa)", f"v({tag}_ob)")
        g[tag] = float(m.at_freq(f, m.gain_db(va, vb, vin), STEP_F))
        emit(f"core_gain_{tag}_db", g[tag])
    emit("step_db", g["hi"] - g["lo"])


def subckt_caps(text: str, name: str) -> dict[frozenset, float]:
    """Capacitance between each pair of nets of subcircuit `name`, summed over its C elements,
    in farads.  An unreadable C line fails."""
    caps: dict[frozenset, float] = {}
    inside = found = False
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = tok[0].lower()
        if low == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            inside = found = True
            continue
        if inside and low == ".ends":
            inside = False
            continue
        if inside and low.startswith("c"):
            if len(tok) < 4:
                raise m.MeasureError(f"unreadable capacitor line: {line}")
            value = parse_value(tok[3])
            pair = frozenset((tok[1].lower(), tok[2].lower()))
            caps[pair] = caps.get(pair, 0.0) + value
    if not found:
        raise m.MeasureError(f"no subcircuit {name} in the netlist")
    if inside:
        raise m.MeasureError(f"subcircuit {name} has no .ends")
    return caps


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text: str) -> float:
    """A SPICE number: 5.49e-15, 5.49f, 12p."""
    hit = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not hit:
        raise m.MeasureError(f"unreadable value {text!r}")
    return float(hit.group(1)) * SUFFIX.get(hit.group(2), 1.0)


def gate_net_caps(text: str, nets=("go", "gd"), ground=AC_GROUND, name: str = "lna_cascode") -> dict[str, float]:
    """Wiring capacitance of each shared gate net to each AC-ground net, in fF."""
    caps = subckt_caps(text, name)
    seen = set().union(*caps) if caps else set()
    out = {}
    for net in nets:
        if net not in seen:
            raise m.MeasureError(f"net {net} has no capacitance in {name}")
        for gnd in ground:
            out[f"{net}_{gnd}"] = caps.get(frozenset((net, gnd)), 0.0) * 1e15
    return out


def gate_nets() -> None:
    """The command bench: reads the simulated netlist that signoff hands over."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not pathlib.Path(path).is_file():
        raise m.MeasureError("no netlist (SIGNOFF_NETLIST unset or missing)")
    caps = gate_net_caps(pathlib.Path(path).read_text())
    for k, v in caps.items():
        emit(f"c_{k}_ff", v)
    emit("c_max_ff", max(caps.values()))


def resistor_bodies(text: str, name: str = "lna_load") -> tuple[int, list[str]]:
    """The poly resistors of subcircuit `name` and those whose body (third node) is not on its
    last port, VSS."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "model"))
    from netlist import NetlistError, parse_subckt
    try:
        ports, insts = parse_subckt(text, name)
    except NetlistError as exc:
        raise m.MeasureError(str(exc)) from None
    res = [i for i in insts if i.kind == "res"]
    if not res:
        raise m.MeasureError(f"{name} has no poly resistor")
    bad = [f"{i.name} body on {i.nodes[2]}" for i in res if len(i.nodes) < 3 or i.nodes[2] != ports[-1]]
    return len(res), bad


def bodies() -> None:
    """The command bench: every resistor body of the extracted loads on VSS (signoff's LVS does
    not compare resistor bodies)."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not pathlib.Path(path).is_file():
        raise m.MeasureError("no netlist (SIGNOFF_NETLIST unset or missing)")
    n, bad = resistor_bodies(pathlib.Path(path).read_text())
    for b in bad:
        print(f"off vss: {b}")
    emit("resistors", n)
    emit("off_vss", len(bad))


def main(argv: list[str]) -> int:
    try:
        if argv[1:] == ["gate_nets"]:
            gate_nets()
            return 0
        if argv[1:] == ["bodies"]:
            bodies()
            return 0
        if len(argv) in (2, 3) and argv[1] == "cascode_step":
            where = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
            if not where:
                print("blocks.py: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
                return 2
            cascode_step(pathlib.Path(where))
            return 0
    except m.MeasureError as exc:
        print(f"blocks.py {argv[1]}: cannot measure: {exc}")
        return 1
    print("usage: blocks.py cascode_step [DIR] | gate_nets | bodies", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

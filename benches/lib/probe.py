#!/usr/bin/env python3
"""A block's transistors found by their nets in the netlist that a run simulates.

signoff renumbers an extracted block's devices, so a deck that reads a device's current finds it
by what it joins: `probe.py NETLIST SUBCKT GATE DIFF DIFF` prints, space-separated, the device
name <instance>.n<model> of every transistor of SUBCKT whose gate is GATE and whose two
diffusions are DIFF and DIFF (either way round), which the deck reads as
@n.<copy>.<block instance>.<device>[ids] and adds up (a drawn device may be several fingers).  It
exits 1, printing nothing, when it finds none; the deck's sum is then zero, which the
operating-point check refuses.
"""
from __future__ import annotations

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "model"))
from netlist import NetlistError, parse_subckt  # noqa: E402


def devices(text: str, subckt: str, gate: str, diff_a: str, diff_b: str) -> list[str]:
    """The device names of SUBCKT's transistors on GATE between DIFF_A and DIFF_B."""
    _ports, insts = parse_subckt(text, subckt)
    gate, want = gate.lower(), sorted((diff_a.lower(), diff_b.lower()))
    found = [i for i in insts if i.kind == "mos" and i.nodes[1] == gate
             and sorted((i.nodes[0], i.nodes[2])) == want]
    if not found:
        raise NetlistError(f"{subckt} has no transistor with gate {gate} between {want[0]} and {want[1]}")
    return [f"{i.name}.n{i.model}" for i in found]


def main(argv: list[str]) -> int:
    if len(argv) != 6:
        print("usage: probe.py NETLIST SUBCKT GATE DIFF DIFF", file=sys.stderr)
        return 2
    netlist, subckt, gate, diff_a, diff_b = argv[1:]
    try:
        text = pathlib.Path(netlist).read_text()
        print(" ".join(devices(text, subckt, gate, diff_a, diff_b)))
    except (OSError, UnicodeDecodeError, NetlistError) as exc:
        print(f"probe.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

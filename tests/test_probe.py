"""The benches' device finder (benches/lib/probe.py) on an extracted-like netlist."""
from __future__ import annotations

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import probe  # noqa: E402

CASE = ROOT / "tests" / "cases" / "char_follower_drawn.sp"
SCHEMATIC = ROOT / "spice" / "lna_bias.sp"


def test_fingers_found_by_their_nets_either_way_round():
    text = CASE.read_text()
    assert probe.devices(text, "lna_follower", "ga", "vdd", "outp") == [
        "x10.nsg13_lv_nmos", "x11.nsg13_lv_nmos", "x12.nsg13_lv_nmos"]
    assert probe.devices(text, "lna_follower", "gb", "outn", "vdd") == ["x13.nsg13_lv_nmos"]


def test_replica_in_the_schematic():
    assert probe.devices(SCHEMATIC.read_text(), "lna_bias", "vbn", "d1r", "vss") == ["xm1r.nsg13_lv_nmos"]


def test_resistors_and_capacitors_are_not_transistors():
    with pytest.raises(probe.NetlistError, match="no transistor"):
        probe.devices(CASE.read_text(), "lna_follower", "ra", "ga", "vsf")


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lib" / "probe.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_command_line_prints_one_line():
    r = run(CASE, "lna_follower", "ga", "vdd", "outp")
    assert r.returncode == 0
    assert r.stdout == "x10.nsg13_lv_nmos x11.nsg13_lv_nmos x12.nsg13_lv_nmos\n"


@pytest.mark.parametrize("args", [
    (CASE, "lna_follower", "gx", "vdd", "outp"),        # no such gate
    (CASE, "lna_bias", "vbn", "d1r", "vss"),           # no such subcircuit
    (ROOT / "tests" / "cases" / "no_such.sp", "lna_follower", "ga", "vdd", "outp"),
])
def test_command_line_fails_quietly_on_stdout(args):
    r = run(*args)
    assert r.returncode == 1 and r.stdout == "" and "probe.py:" in r.stderr


def test_command_line_usage():
    assert run(CASE, "lna_follower").returncode == 2

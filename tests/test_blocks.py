"""The drawn blocks' measurement code on inputs whose answer is known."""
import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "lib"))
import blocks  # noqa: E402
import measure as m  # noqa: E402


def test_gate_net_caps_sum_both_orders_and_units():
    caps = blocks.gate_net_caps((CASES / "blocks" / "cascode_caps.spice").read_text())
    assert caps["go_vss"] == pytest.approx(25.0)      # 20 fF + 5 fF, written either way round
    assert caps["go_vcas"] == pytest.approx(3.0)
    assert caps["go_vdd"] == 0.0
    assert caps["gd_vdd"] == pytest.approx(15.0)
    assert caps["gd_vss"] == pytest.approx(10.0)
    assert "go_oa" not in caps                         # oa is a signal net, not AC ground


def test_gate_net_caps_reads_only_its_subcircuit():
    caps = blocks.subckt_caps((CASES / "blocks" / "cascode_caps.spice").read_text(), "lna_other")
    assert caps[frozenset(("go", "vss"))] == pytest.approx(1e-12)


@pytest.mark.parametrize("text, match", [
    ((CASES / "blocks" / "cascode_garbled.spice").read_text(), "unreadable"),
    (".subckt lna_cascode a b\nCw0 go vss 1e-15\n", "no .ends"),
    (".subckt lna_pair a b\nCw0 go vss 1e-15\n.ends\n", "no subcircuit"),
    (".subckt lna_cascode a b\nCw0 go vss 1e-15\n.ends\n", "gd"),
    (".subckt lna_cascode a b\nCw0 go vss 1x\nCw1 gd vss 1f\n.ends\n", "unreadable value"),
])
def test_gate_net_caps_refuses_bad_netlists(text, match):
    with pytest.raises(m.MeasureError, match=match):
        blocks.gate_net_caps(text)


@pytest.mark.parametrize("text, value", [("5.49e-15", 5.49e-15), ("12p", 12e-12), ("3f", 3e-15),
                                         ("-2.5E-16", -2.5e-16), ("100", 100.0)])
def test_parse_value(text, value):
    assert blocks.parse_value(text) == pytest.approx(value)


def _ac(path, hi, lo):
    f = np.array([4e8, 5e8, 6e8])
    cols = {"v(hi_ina)": np.ones(3) * 0.5, "v(hi_oa)": hi / 2 * 0.5 * np.ones(3),
            "v(hi_ob)": -hi / 2 * 0.5 * np.ones(3), "v(lo_ina)": np.ones(3) * 0.5,
            "v(lo_oa)": lo / 2 * 0.5 * np.ones(3), "v(lo_ob)": -lo / 2 * 0.5 * np.ones(3)}
    head = ["frequency"] + [n for n in cols for _ in (0, 1)]
    rows = [[f[i]] + [x for n in cols for x in (cols[n][i], 0.0)] for i in range(3)]
    path.write_text(" ".join(head) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")


def test_cascode_step_known_gains(tmp_path, capsys):
    _ac(tmp_path / "ac.dat", hi=12.0, lo=3.0)          # a factor 4: 12.04 dB
    blocks.cascode_step(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["core_gain_hi_db"]) == pytest.approx(20 * math.log10(12), abs=1e-4)
    assert float(out["step_db"]) == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_cascode_step_swapped_gains_read_negative(tmp_path, capsys):
    _ac(tmp_path / "ac.dat", hi=3.0, lo=12.0)
    blocks.cascode_step(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["step_db"]) == pytest.approx(-20 * math.log10(4), abs=1e-4)


def test_cascode_step_missing_data_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        blocks.cascode_step(tmp_path)
    (tmp_path / "ac.dat").write_text("frequency v(hi_ina) v(hi_ina)\n5e8 1 0\n")
    with pytest.raises(m.MeasureError):
        blocks.cascode_step(tmp_path)


def test_gate_nets_needs_the_netlist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(m.MeasureError, match="SIGNOFF_NETLIST"):
        blocks.gate_nets()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(m.MeasureError):
        blocks.gate_nets()


def test_resistor_bodies_all_on_vss():
    text = (CASES / "blocks" / "load_drawn.spice").read_text()
    assert blocks.resistor_bodies(text) == (5, [])


def test_resistor_body_off_vss_is_named():
    text = (CASES / "blocks" / "load_drawn.spice").read_text().replace("X2 ob vdd vss", "X2 ob vdd vdd")
    assert blocks.resistor_bodies(text) == (5, ["x2 body on vdd"])


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("rppd", "cap_cmim"), "no poly resistor"),
    (lambda t: t.replace("lna_load", "lna_other"), "no subcircuit"),
])
def test_resistor_bodies_refuse_a_netlist_without_the_loads(edit, match):
    text = edit((CASES / "blocks" / "load_drawn.spice").read_text())
    with pytest.raises(m.MeasureError, match=match):
        blocks.resistor_bodies(text)

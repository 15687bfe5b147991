"""model/characterise.py's data-to-figure code on inputs whose answer is known: the gate divider fit,
the Taylor and single-pole fits, the slopes, the instance mapping of an extracted netlist, the data
reader, the board's DCR and the JSON writer and validator; and its refusal of bad input."""
import copy
import json
import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, SPICEINIT

sys.path.insert(0, str(ROOT / "model"))
import characterise as ch  # noqa: E402


# gate divider: alpha(f) = j w rg ccc / (1 + j w rg cg)

RG, CCC, CG = 83.5e3, 2.0e-12, 2.18e-12
F_ALPHA = np.logspace(6, math.log10(2e9), 34)


def test_gate_node_gives_rg_and_cg():
    # rg || cg at 100 kHz
    f = 1e5
    rg, cg = ch.gate_node(f, 1 / RG + 2j * math.pi * f * CG)
    assert rg == pytest.approx(RG, rel=1e-9)
    assert cg == pytest.approx(CG, rel=1e-9)


def test_divider_fit_gives_back_rc_divider():
    alpha = ch.divider(F_ALPHA, RG, CCC, CG)
    assert abs(alpha[-1]) == pytest.approx(CCC / CG, rel=1e-3)     # high-frequency limit
    ccc, cg = ch.fit_divider(F_ALPHA, alpha, RG)
    assert ccc == pytest.approx(CCC, rel=0.01)
    assert cg == pytest.approx(CG, rel=0.01)


def test_divider_fit_with_a_high_frequency_lag():
    # the measured divider lags a little at GHz (the device's own phase); the fit still holds 1 %
    alpha = ch.divider(F_ALPHA, RG, CCC, CG) * np.exp(-1j * F_ALPHA / 2e9 * 0.05)
    ccc, cg = ch.fit_divider(F_ALPHA, alpha, RG)
    assert ccc == pytest.approx(CCC, rel=0.01)
    assert cg == pytest.approx(CG, rel=0.01)


def test_divider_fit_refuses_an_inverted_divider():
    with pytest.raises(ch.CharError):
        ch.fit_divider(F_ALPHA, -ch.divider(F_ALPHA, RG, CCC, CG), RG)


def test_gate_node_refuses_no_conductance():
    with pytest.raises(ch.CharError):
        ch.gate_node(1e5, -1 / RG + 1e-6j)


# taylor coefficients and slopes

def test_taylor_fit_gives_back_a_known_polynomial():
    v = np.linspace(-0.05, 0.05, 41)
    i0, g, a2, a3, a4, a5 = 1.4e-3, 18e-3, 0.08, 0.1, -0.3, 2.0
    i = i0 + g * v + a2 * v**2 + a3 * v**3 + a4 * v**4 + a5 * v**5
    assert ch.taylor_fit(v, i) == pytest.approx((i0, g, a2, a3), rel=1e-6)


def test_taylor_fit_sign_of_a3():
    v = np.linspace(-0.05, 0.05, 41)
    _, _, a2, a3 = ch.taylor_fit(v, 1e-3 + 0.02 * v - 0.05 * v**3)
    assert a2 == pytest.approx(0, abs=1e-9)
    assert a3 == pytest.approx(-0.05, rel=1e-6)


def test_taylor_fit_needs_enough_points():
    with pytest.raises(ch.CharError):
        ch.taylor_fit(np.array([-0.01, 0, 0.01]), np.array([1.0, 2.0, 3.0]))


def test_slope_at_the_operating_point():
    x = 0.5476 + np.linspace(-2e-3, 2e-3, 9)
    y = 1.4e-3 + 18e-3 * (x - 0.5476) + 0.08 * (x - 0.5476) ** 2
    assert ch.slope_at(x, y, 0.5476) == pytest.approx(18e-3, rel=1e-9)


# single pole

def test_single_pole_fit_gives_back_a0_and_fp():
    f = np.logspace(7, math.log10(3e9), 26)
    a0, fp = ch.fit_single_pole(f, ch.single_pole(f, 0.815, 9.4e9))
    assert a0 == pytest.approx(0.815, rel=1e-3)
    assert fp == pytest.approx(9.4e9, rel=1e-3)


def test_single_pole_fit_refuses_a_rising_response():
    f = np.logspace(7, math.log10(3e9), 26)
    with pytest.raises(ch.CharError):
        ch.fit_single_pole(f, 0.8 * (1 + 1j * f / 5e9))


# instance mapping

PAIR_CASE = (CASES / "char_pair.sp").read_text()


def test_map_pair_assigns_fingers_by_their_nets():
    m = ch.map_pair(PAIR_CASE)
    assert sorted(i.name for i in m.m1) == ["x2", "x3"]      # x3 written source-first
    assert sorted(i.name for i in m.m2) == ["x4", "x5"]      # x5 on a continuation line
    assert (m.gate1, m.gate2) == ("gate_a", "gate_b")
    assert (m.rg1.name, m.rg2.name) == ("x6", "x7")
    assert [i.name for i in m.ccc1] == ["x8"] and [i.name for i in m.ccc2] == ["x9"]
    assert sorted(i.name for i in m.switch) == ["x0", "x10"]  # not the dummy on INA
    assert m.m1[1].noise_vector("xp") == "onoise_n.xp.x3.nsg13_lv_nmos"
    assert m.rg1.noise_vector("xp") == "onoise_n.xp.x6.nr1"


def test_map_pair_refuses_a_finger_on_the_wrong_pin():
    bad = PAIR_CASE.replace("X3 ina gate_a da", "X3 inb gate_a da")
    with pytest.raises(ch.CharError, match="M1"):
        ch.map_pair(bad)


def test_map_pair_refuses_split_gates():
    bad = PAIR_CASE.replace("X5 inb gate_b db", "X5 inb gate_c db")
    with pytest.raises(ch.CharError, match="M2"):
        ch.map_pair(bad)


def test_map_pair_refuses_a_missing_gate_resistor():
    with pytest.raises(ch.CharError, match="Rg1"):
        ch.map_pair(PAIR_CASE.replace("X6 gate_a vbn vss rhigh", "X6 gate_a vdd vss rhigh"))


def test_map_pair_refuses_a_missing_subcircuit():
    with pytest.raises(ch.NetlistError, match="no subcircuit"):
        ch.map_pair(PAIR_CASE.replace("lna_pair", "other_pair"))


def test_map_follower_by_nets():
    f = ch.map_follower(PAIR_CASE)
    names = {s: [[i.name for i in g] for g in (f[s].sf, f[s].tail, f[s].rbias, f[s].cac)] for s in "ab"}
    assert names["a"] == [["x4"], ["x5"], ["x3"], ["x1"]]
    assert names["b"] == [["x2"], ["x0"], ["x7"], ["x6"]]
    assert f["a"].cac[0].noise_vector("xf") == "onoise_r.xf.x1.r1"
    assert f["a"].tail[0].param_path("xf") == "n.xf.x5.nsg13_lv_nmos"


def test_map_follower_extracted_fingers_and_resistor_pieces():
    text = (CASES / "char_follower_drawn.sp").read_text()
    f = ch.map_follower(text)
    assert sorted(i.name for i in f["a"].sf) == ["x10", "x11", "x12"]     # x12 source-first
    assert [i.name for i in f["a"].rbias] == ["x20", "x21"]               # gate end first
    assert [i.name for i in f["b"].rbias] == ["x22"]
    assert sorted(i.name for i in f["b"].cac) == ["x30", "x31"]


def test_map_follower_refuses_a_resistor_piece_that_branches():
    text = (CASES / "char_follower_drawn.sp").read_text()
    with pytest.raises(ch.CharError, match="series path"):
        ch.map_follower(text.replace("X40 vdd vdd vss vss", "X40 ra vdd vss vss"))


# reading wrdata files

def test_read_data_complex_and_scale():
    d = ch.read_data(CASES / "char_good.dat", ["v(outp)", "i(voa)"], rows=2)
    assert d["scale"][1] == pytest.approx(5e8)
    assert d["v(outp)"][1] == pytest.approx(0.79 - 0.04j)
    assert d["i(voa)"][0] == pytest.approx(1e-6 + 4e-5j)


@pytest.mark.parametrize("name", ["char_garbled.dat", "char_short_row.dat", "char_nan.dat",
                                  "char_header_only.dat", "char_twice.dat", "no_such_file.dat"])
def test_read_data_refuses_bad_files(name):
    with pytest.raises(ch.CharError):
        ch.read_data(CASES / name)


def test_read_data_missing_vector_or_rows():
    with pytest.raises(ch.CharError, match="v\\(outn\\)"):
        ch.read_data(CASES / "char_good.dat", ["v(outn)"])
    with pytest.raises(ch.CharError, match="rows"):
        ch.read_data(CASES / "char_good.dat", ["v(outp)"], rows=1)


# board DCR

def test_board_dcr_and_spice_numbers():
    assert ch.board_dcr(CASES / "char_board.sp") == pytest.approx(2.2)
    assert ch.spice_number("13.8k") == pytest.approx(13.8e3)
    assert ch.spice_number("1meg") == pytest.approx(1e6)
    assert ch.spice_number("220n") == pytest.approx(220e-9)
    with pytest.raises(ch.CharError):
        ch.board_dcr(CASES / "char_board_twice.sp")
    with pytest.raises(ch.CharError):
        ch.board_dcr(CASES / "no_such_board.sp")


# jSON

def complete_doc():
    doc = {"format": ch.FORMAT, "corner": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27.0},
           "noise_f": 500e6, "extra": {"note": "test", "x": 1.0}}
    for block, keys in ch.KEYS.items():
        doc[block] = {k: 1.0 for k in keys}
    for block, keys in ch.KEYS_TWO_TONE.items():
        doc.setdefault(block, {}).update({k: 1.0 for k in keys})
    doc["pair"].update(g1=18e-3, id1=1.4e-3, gmb1=2.2e-3)
    doc["follower"].update(vn2_sf=1e-18)
    return doc


def test_write_json_round_trip(tmp_path):
    out = tmp_path / "char.json"
    ch.write_json(complete_doc(), out)
    back = json.loads(out.read_text())
    ch.validate(back)
    assert back["pair"]["g1"] == 18e-3


def small_signal_doc():
    doc = complete_doc()
    del doc["output_stage"]
    for k in ch.KEYS_TWO_TONE["low_gain"]:
        del doc["low_gain"][k]
    doc["two_tone"] = False
    return doc


def test_small_signal_characterisation_is_complete_without_two_tone_runs():
    ch.validate(small_signal_doc())


@pytest.mark.parametrize("spoil", [
    lambda d: d.__setitem__("two_tone", True),              # says two-tone, has none
    lambda d: d.__setitem__("two_tone", "no"),
    lambda d: d.__setitem__("output_stage", {"t3_re": 0.0}),  # small-signal with a two-tone part
])
def test_small_signal_characterisation_refused_when_inconsistent(spoil):
    doc = small_signal_doc()
    spoil(doc)
    with pytest.raises(ch.CharError):
        ch.validate(doc)


@pytest.mark.parametrize("spoil", [
    lambda d: d["pair"].pop("gamma1"),
    lambda d: d["load"].__setitem__("rl_a", float("nan")),
    lambda d: d["cascode"].__setitem__("g_in", float("inf")),
    lambda d: d["follower"].__setitem__("a0", "0.8"),
    lambda d: d["bias"].__setitem__("vbn", True),
    lambda d: d.__setitem__("format", "zapduo-characterisation 0"),
    lambda d: d["corner"].pop("temp"),
    lambda d: d.pop("noise_f"),
    lambda d: d["extra"].__setitem__("y", float("nan")),
])
def test_validate_refuses_incomplete_documents(spoil, tmp_path):
    doc = copy.deepcopy(complete_doc())
    spoil(doc)
    out = tmp_path / "char.json"
    with pytest.raises(ch.CharError):
        ch.write_json(doc, out)
    assert not out.exists()


def test_figures_lines():
    lines = ch.figures(complete_doc())
    d = dict(ln.split(" = ") for ln in lines)
    assert float(d["g1_ms"]) == pytest.approx(18.0)
    assert float(d["gm_over_id1"]) == pytest.approx(18e-3 / 1.4e-3, rel=1e-5)
    assert float(d["eta1"]) == pytest.approx(2.2e-3 / 18e-3, rel=1e-5)
    assert float(d["vn_sf_nv"]) == pytest.approx(1.0)          # 1e-18 V^2/Hz = 1 nV/rtHz


# the command line and a failing simulation

def test_main_without_corner_environment_fails(monkeypatch, tmp_path, capsys):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert ch.main(["--out", str(tmp_path / "c.json"), "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert not (tmp_path / "c.json").exists()


def test_main_figures_of_garbled_json_fails(tmp_path, capsys):
    p = tmp_path / "c.json"
    p.write_text('{"format": "zapduo-characterisation 1", "pair": ')
    assert ch.main(["--figures", str(p)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_failing_simulation_raises(tmp_path):
    if not SPICEINIT.is_file():
        pytest.fail(f"the kit's ngspice start-up file is missing: {SPICEINIT}")
    corner = ch.Corner("tt", "tt", 1.2, 27.0, CASES / "char_bad_header.spice", CASES / "char_pair.sp")
    sim = ch.Sim(corner, tmp_path / "run", log=open("/dev/null", "w"))
    with pytest.raises(ch.CharError, match="ngspice failed"):
        sim.run("bias", "bias", board=ch.BOARD)
    assert (tmp_path / "run" / "bias.log").is_file()


def test_deck_template_needs_every_value(tmp_path):
    corner = ch.Corner("tt", "tt", 1.2, 27.0, CASES / "char_bad_header.spice", CASES / "char_pair.sp")
    sim = ch.Sim(corner, tmp_path / "run", log=open("/dev/null", "w"))
    with pytest.raises(ch.CharError, match="missing"):
        sim.run("pair_dc", "pair_dc", vbn=0.55)


# the steering cascode

def test_map_cascode_groups_by_nets():
    m = ch.map_cascode((ROOT / "spice" / "lna_cascode.sp").read_text())
    assert [i.name for i in m["a"]["out"]] == ["xm3", "xm3o"] and [i.name for i in m["a"]["dump"]] == ["xm3d"]
    assert [i.name for i in m["b"]["out"]] == ["xm4", "xm4o"] and [i.name for i in m["b"]["dump"]] == ["xm4d"]
    assert m["a"]["dump"][0].noise_vector("xc") == "onoise_n.xc.xm3d.nsg13_lv_nmos"


def test_map_cascode_refuses_a_side_without_dump_groups():
    text = (ROOT / "spice" / "lna_cascode.sp").read_text().replace("XM4D vdd gd db", "XM4D ob gd db")
    with pytest.raises(ch.CharError, match="side b"):
        ch.map_cascode(text)


@pytest.mark.parametrize("k", [0.0, 0.25, 0.75])
def test_steering_gives_back_k(k):
    # channel conductance 20 mS, gds 1.5 mS at the output, 0.14 pF at the source
    g_c, gds, w = 20e-3, 1.5e-3, 2 * math.pi * 500e6
    y_in = g_c + gds + 1j * w * 0.14e-12
    t_out = (1 - k) * g_c + gds
    assert ch.steering(y_in, t_out / y_in, gds) == pytest.approx(k, abs=1e-12)


def test_steering_refuses_a_negative_input_conductance():
    with pytest.raises(ch.CharError):
        ch.steering(-0.02 + 0j, 0.5 + 0j, 1.5e-3)

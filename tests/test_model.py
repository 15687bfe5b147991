"""The model's equations against known answers (model/zapduo.py).

An ideal pair: no pin, drain or output capacitance beyond the gate networks, which are purely
capacitive dividers at 1 MHz (rg of 1 Tohm), a cascode that holds the drains, a follower with no
pole, no board.  There the architecture's closed forms are exact:
  G_se = (alpha + eta)*g, G_dp = (2*alpha + eta)*g, A = G_dp*RL*a0,
  S11 = (1 - a)/(1 + a), F_M1 = gamma*g*(1 - alpha*g*Rs)^2/(G_dp^2*Rs).
"""
from __future__ import annotations

import copy
import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import zapduo as z  # noqa: E402

F_LOW = 1e6
CCC, CGS = 2.0e-12, 1.0e-12          # alpha = ccc/(ccc + cgs) = 2/3, cgx = 0


def ideal(g=17.6e-3, eta=0.17, rl=434.0, a0=0.85, r_on=1e-3, a2=0.0, a3=-0.3, b2=0.0,
          b3=0.0) -> dict:
    """A characterisation of an ideal pair (see the module's docstring)."""
    return {
        "format": z.FORMAT,
        "corner": {"name": "ideal", "process": "tt", "vdd": 1.2, "temp": 16.85},
        "bias": {"vbn": 0.6, "vcas": 0.9, "vsf": 0.5, "vtail": 0.5},
        "pair": {"id1": 1.4e-3, "id2": 1.4e-3, "g1": g, "g2": g, "gmb1": eta * g,
                 "gmb2": eta * g, "gds1": 0.0, "gds2": 0.0, "a2_1": a2, "a3_1": a3,
                 "a2_2": a2, "a3_2": a3, "b2_1": b2, "b3_1": b3, "b2_2": b2, "b3_2": b3,
                 "ccc": CCC, "cg": CCC + CGS, "cgs": CGS, "cgd": 0.0, "rg": 1e12,
                 "c_pin_se": 0.0, "g_pin_se": 0.0, "c_pin_diff": 0.0, "g_pin_diff": 0.0,
                 "alpha_500_re": 2 / 3, "alpha_500_im": 0.0, "c_da": 0.0, "c_db": 0.0,
                 "r_on": r_on, "gamma1": 1.0, "gamma2": 1.0},
        "cascode": {"g_in": 1e4, "c_in": 0.0, "c_out": 0.0, "gds": 0.0},
        "load": {"rl_a": rl, "rl_b": rl, "c_a": 0.0, "c_b": 0.0},
        "output_stage": {"t3_re": 0.0, "t3_im": 0.0},
        "follower": {"a0": a0, "f_p": 1e15, "c_in": 0.0, "vn2_sf": 1e-18, "vn2_tail": 0.0,
                     "vn2_bias": 0.0},
    }


def circuit(ch: dict, mode: str) -> z.Circuit:
    c = z.zapduo(ch, mode, c_pin=0.0)
    c.board = (False, False)
    return c


def g_for_a(a: float, eta=0.17) -> float:
    """The g that gives a = (alpha + eta)*g*Rs."""
    return a / ((2 / 3 + eta) * z.RS)


# --- matching ---------------------------------------------------------------------------------

def test_a_equal_one_gives_no_reflection():
    c = circuit(ideal(g=g_for_a(1.0)), "se")
    assert abs(c.s11(F_LOW, "se")[0]) < 1e-3


@pytest.mark.parametrize("a", [0.5, 0.8, 1.6])
def test_s11_se_follows_the_closed_form(a):
    ch = ideal(g=g_for_a(a))
    got = c = circuit(ch, "se").s11(F_LOW, "se")[0]
    assert abs(abs(got) - abs(1 - a) / (1 + a)) < 1e-3
    # a below 1 is a high input impedance: a positive reflection; above 1 a negative one
    assert np.sign(c.real) == np.sign(1 - a)
    assert abs(z.closed_forms(ch)["s11_se"] - abs(1 - a) / (1 + a)) < 1e-9


def test_sdd11_follows_the_closed_form():
    for d in (0.7, 1.0, 1.45):
        g = d / ((4 / 3 + 0.17) * z.RS)
        got = abs(circuit(ideal(g=g), "diff").s11(F_LOW, "diff")[0])
        assert abs(got - abs(1 - d) / (1 + d)) < 1e-3


# --- gain and balance -------------------------------------------------------------------------

def test_gain_is_g_dp_rl_a_f_in_both_modes():
    ch = ideal()
    want = z.closed_forms(ch)["gain"]
    for mode in ("se", "diff"):
        got = abs(circuit(ch, mode).gain(F_LOW, mode)[0])
        assert got == pytest.approx(want, rel=2e-3)
    # a factor of two in RL is 6 dB
    ch2 = ideal(rl=868.0)
    assert abs(circuit(ch2, "se").gain(F_LOW, "se")[0]) == pytest.approx(2 * want, rel=2e-3)


def test_se_amplitude_imbalance_is_one_plus_eta_over_alpha():
    ch = ideal()
    phase, amp = circuit(ch, "se").balance(F_LOW)
    assert amp == pytest.approx(20 * math.log10(1 + 0.17 / (2 / 3)), abs=0.01)
    assert phase < 0.1
    # OUTP is the CG (M1) side: it is the larger
    assert amp > 0


# --- noise ------------------------------------------------------------------------------------

def test_m1_noise_vanishes_at_the_cancellation_condition():
    g = 1 / ((2 / 3) * z.RS)          # alpha*g*Rs = 1
    terms = circuit(ideal(g=g), "se").noise_terms(F_LOW)
    assert terms["M1"] < 1e-4 * terms["M2"]


@pytest.mark.parametrize("a", [0.5, 0.8])
def test_noise_terms_follow_the_closed_forms(a):
    ch = ideal(g=g_for_a(a))
    cf = z.closed_forms(ch)
    # device terms at the circuit temperature (16.85 C = 290 K here)
    terms = circuit(ch, "se").noise_terms(F_LOW)
    assert terms["M1"] == pytest.approx(cf["F_M1"], rel=0.01)
    assert terms["M2"] == pytest.approx(cf["F_M2"], rel=0.01)
    assert terms["RL_M1"] + terms["RL_M2"] == pytest.approx(cf["F_RL"], rel=0.01)


def test_noise_scales_with_temperature():
    ch = ideal()
    cold = circuit(ch, "se").noise_terms(F_LOW)["M2"]
    ch["corner"]["temp"] = 16.85 + 290.0          # twice the absolute temperature
    hot = circuit(ch, "se").noise_terms(F_LOW)["M2"]
    assert hot == pytest.approx(2 * cold, rel=1e-6)


# --- the balun LNA ----------------------------------------------------------------------------

def test_balun_with_equal_branches_is_the_symmetric_core_in_se():
    ch = ideal()
    ch["pair"]["gds1"] = ch["pair"]["gds2"] = 0.5e-3
    ch["pair"]["c_da"] = ch["pair"]["c_db"] = 0.1e-12
    ch["pair"]["rg"] = 83e3
    core = z.zapduo(ch, "se", c_pin=0.0)
    bal = z.balun(ch, "se", ratio=1.0, coupling="ccc")
    bal.c_pin = core.c_pin
    for f in (200e6, 500e6, 1e9):
        assert abs(bal.gain(f, "se")[0]) == pytest.approx(abs(core.gain(f, "se")[0]), rel=1e-3)
        assert abs(bal.s11(f, "se")[0]) == pytest.approx(abs(core.s11(f, "se")[0]), abs=1e-3)
        assert bal.nf_db(f)[0] == pytest.approx(core.nf_db(f)[0], abs=0.01)
        assert bal.balance(f)[1] == pytest.approx(core.balance(f)[1], abs=0.01)


def test_usual_balun_loses_its_gain_on_a_balanced_feed():
    ch = ideal()
    se = abs(z.balun(ch, "se").gain(F_LOW, "se")[0])
    diff = abs(z.balun(ch, "diff").gain(F_LOW, "diff")[0])
    assert diff < 0.3 * se


# --- distortion -------------------------------------------------------------------------------

def test_iip3_of_cubic_devices_follows_the_closed_form():
    # a2 = b2 = 0: IM3 from the cubic terms alone.  In SE the CS device (M2) has vg = alpha*v and
    # its source held; the CG device (M1) has vg = kappa*v (kappa = cgs/cg = 1/3 here) and vs = v.
    # The CS device's cubic current reaches the output whole; the CG device's flows into the input
    # node too and reaches the output as its noise does, times (alpha*g*Rs - 1)/(1 + a).  With
    # K = G_dp the linear differential current per volt at the pin and v the pin amplitude:
    #   out3/T = a3*(alpha*v)^3 + (a3*(kappa*v)^3 + b3*v^3)*(alpha*g*Rs - 1)/(1 + a)
    g, eta, a3, b3 = 17.6e-3, 0.17, -0.3, 0.2
    c = circuit(ideal(g=g, eta=eta, a2=0.0, a3=a3, b3=b3), "se")
    alpha, kappa = 2 / 3, 1 / 3
    k = (2 * alpha + eta) * g
    a = (alpha + eta) * g * z.RS
    k3 = abs(a3 * alpha ** 3 + (a3 * kappa ** 3 + b3) * (alpha * g * z.RS - 1) / (1 + a))
    v_iip3 = math.sqrt(4 / 3 * k / k3)                      # pin amplitude per tone
    emf = v_iip3 * (1 + a)
    want = 10 * math.log10(emf ** 2 / (8 * z.RS) / 1e-3)
    got = c.two_tone(1e6, 1.1e6, -40.0)["iip3_dbm"]
    assert got == pytest.approx(want, abs=0.05)
    # the source-driven term counts: without it IIP3 moves by more than 1 dB
    c0 = circuit(ideal(g=g, eta=eta, a2=0.0, a3=a3, b3=0.0), "se")
    assert abs(c0.two_tone(1e6, 1.1e6, -40.0)["iip3_dbm"] - got) > 1.0


def test_output_stage_product_adds_to_the_pair():
    ch = ideal(a3=-0.3)
    base = circuit(ch, "se").two_tone(1e6, 1.1e6, -40.0)
    ch["output_stage"] = {"t3_re": 1e8, "t3_im": 0.0}
    more = circuit(ch, "se").two_tone(1e6, 1.1e6, -40.0)
    assert more["im3_v"] != pytest.approx(base["im3_v"], rel=0.01)
    assert more["fund_v"] == pytest.approx(base["fund_v"], rel=1e-9)


def test_im3_grows_three_times_as_fast_as_the_input():
    c = circuit(ideal(a2=0.05), "se")
    lo, hi = c.two_tone(1e6, 1.1e6, -40.0), c.two_tone(1e6, 1.1e6, -30.0)
    assert 20 * math.log10(hi["im3_v"] / lo["im3_v"]) == pytest.approx(30.0, abs=0.01)
    assert 20 * math.log10(hi["fund_v"] / lo["fund_v"]) == pytest.approx(10.0, abs=0.01)


def test_second_order_feedback_moves_iip3():
    # a2 feeds back through the input node (the CG source): IIP3 must differ from a2 = 0
    c0 = circuit(ideal(a2=0.0, b2=0.0), "se").two_tone(100e6, 110e6, -40.0)["iip3_dbm"]
    c1 = circuit(ideal(a2=0.2, b2=0.1), "se").two_tone(100e6, 110e6, -40.0)["iip3_dbm"]
    assert abs(c1 - c0) > 0.1


# --- the characterisation file ----------------------------------------------------------------

def write(tmp_path, data) -> pathlib.Path:
    p = tmp_path / "char.json"
    p.write_text(data if isinstance(data, str) else json.dumps(data))
    return p


def test_a_good_file_loads(tmp_path):
    assert z.load(write(tmp_path, ideal()))["pair"]["g1"] == pytest.approx(17.6e-3)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(z.CharacterisationError):
        z.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "not json", "[1, 2]", '{"format": "other"}'])
def test_a_garbled_file_fails(tmp_path, text):
    with pytest.raises(z.CharacterisationError):
        z.load(write(tmp_path, text))


@pytest.mark.parametrize("sec,key,value", [("pair", "g1", None), ("pair", "ccc", "2p"),
                                           ("load", "rl_a", float("nan")),
                                           ("follower", "a0", -0.8), ("cascode", "g_in", 0.0)])
def test_a_bad_value_fails(tmp_path, sec, key, value):
    data = copy.deepcopy(ideal())
    if value is None:
        del data[sec][key]
    else:
        data[sec][key] = value
    text = json.dumps(data).replace("NaN", "NaN")
    with pytest.raises(z.CharacterisationError):
        z.load(write(tmp_path, text))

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
          b3=0.0, k=0.75, g_c=1e4, gamma_c=1.0) -> dict:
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
        "cascode": {"g_in": 1e4, "c_in": 0.0, "c_out": 0.0, "gds": 0.0, "y_x_re": 0.0, "y_x_im": 0.0,
                    "t_x_re": 0.0, "t_x_im": 0.0},
        "low_gain": {"k": k, "g_in": g_c, "c_in": 0.0, "c_out": 0.0, "gds": 0.0, "y_x_re": 0.0,
                     "y_x_im": 0.0, "t_x_re": 0.0, "t_x_im": 0.0,
                     "s_out": 4 * z.K_B * z.T0 * gamma_c * (1 - k) * g_c,
                     "s_dump": 4 * z.K_B * z.T0 * gamma_c * k * g_c,
                     "rl_a": rl, "rl_b": rl, "c_a": 0.0, "c_b": 0.0, "t3_re": 0.0, "t3_im": 0.0},
        "load": {"rl_a": rl, "rl_b": rl, "c_a": 0.0, "c_b": 0.0},
        "output_stage": {"t3_re": 0.0, "t3_im": 0.0},
        "follower": {"a0": a0, "f_p": 1e15, "c_in": 0.0, "vn2_sf": 1e-18, "vn2_tail": 0.0,
                     "vn2_bias": 0.0},
    }


def circuit(ch: dict, mode: str, gain: str = "high") -> z.Circuit:
    c = z.zapduo(ch, mode, c_pin=0.0, gain=gain)
    c.board = (False, False)
    return c


def g_for_a(a: float, eta=0.17) -> float:
    """The g that gives a = (alpha + eta)*g*Rs."""
    return a / ((2 / 3 + eta) * z.RS)


# matching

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


# gain and balance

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


# noise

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


# the gain step

def test_no_steering_is_the_high_gain_model():
    # low gain with k = 0 and the high-gain cascode, loads and output stage is the high-gain model
    ch = ideal(a2=0.05, b2=0.02, b3=0.1)
    ch["pair"].update(gds1=1.5e-3, gds2=1.6e-3, c_da=0.12e-12, c_db=0.12e-12, cgd=40e-15, rg=83e3,
                      cg=CCC + CGS + 40e-15)
    ch["cascode"].update(g_in=22e-3, c_in=0.14e-12, c_out=80e-15, gds=1.5e-3, y_x_re=-4e-3,
                         y_x_im=-1e-4, t_x_re=-4e-3, t_x_im=-9e-5)
    ch["output_stage"] = {"t3_re": 4e6, "t3_im": -1e5}
    ch["low_gain"].update({k: ch["cascode"][k] for k in ch["cascode"]})
    ch["low_gain"].update(k=0.0, s_out=0.0, s_dump=0.0, rl_a=434.0, rl_b=434.0, t3_re=4e6, t3_im=-1e5)
    for mode in ("se", "diff"):
        hi, lo = z.zapduo(ch, mode), z.zapduo(ch, mode, gain="low")
        for f in (150e6, 500e6, 1e9):
            assert lo.gain(f, mode)[0] == hi.gain(f, mode)[0]
            assert lo.s11(f, mode)[0] == hi.s11(f, mode)[0]
            assert lo.nf_db(f, mode)[0] == hi.nf_db(f, mode)[0]
            assert lo.noise_terms(f, mode) == hi.noise_terms(f, mode)
        assert lo.balance(1e9) == hi.balance(1e9)
    se_hi, se_lo = z.zapduo(ch, "se"), z.zapduo(ch, "se", gain="low")
    assert se_lo.two_tone(500e6, 510e6, -40.0) == se_hi.two_tone(500e6, 510e6, -40.0)


def test_three_quarters_steered_is_12_db():
    ch = ideal(k=0.75)
    for mode in ("se", "diff"):
        hi = abs(circuit(ch, mode).gain(F_LOW, mode)[0])
        lo = abs(circuit(ch, mode, "low").gain(F_LOW, mode)[0])
        assert 20 * math.log10(hi / lo) == pytest.approx(12.04, abs=0.005)
    assert z.closed_forms(ch)["step_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_steering_leaves_the_match():
    ch = ideal(k=0.75)
    for mode in ("se", "diff"):
        assert circuit(ch, mode, "low").s11(F_LOW, mode)[0] == pytest.approx(
            circuit(ch, mode).s11(F_LOW, mode)[0], abs=1e-9)


@pytest.mark.parametrize("k", [0.25, 0.5, 0.75])
def test_partition_noise_follows_its_closed_form(k):
    # a pair of ideal current sources at the drains: each side's cascode puts
    # 4kT*gamma*g_c*k*(1 - k) on its output, referred over (1 - k)^2 of the signal
    g_c, gamma_c = 50e-3, 1.1
    ch = ideal(g=g_for_a(0.8), k=k, g_c=g_c, gamma_c=gamma_c)
    terms = circuit(ch, "se", "low").noise_terms(F_LOW)
    got = terms["cascode_M1"] + terms["cascode_M2"]
    cf = z.closed_forms(ch)
    want = (2 * gamma_c * g_c * k * (1 + cf["a"]) ** 2
            / ((1 - k) * cf["G_dp"] ** 2 * z.RS))
    assert cf["F_part"] == pytest.approx(want, rel=1e-9)
    assert got == pytest.approx(want, rel=0.01)
    # the loads' noise grows as 1/(1 - k)^2 against the signal
    hi = circuit(ch, "se").noise_terms(F_LOW)
    assert terms["RL_M1"] == pytest.approx(hi["RL_M1"] / (1 - k) ** 2, rel=0.01)


def test_cross_terms_of_the_shared_gates():
    # the current into one drain per volt on the other: a differential drive sees g_in - y_x
    ch = ideal()
    ch["cascode"].update(g_in=20e-3, y_x_re=-4e-3, t_x_re=-4e-3)
    c = circuit(ch, "diff")
    ch0 = copy.deepcopy(ch)
    ch0["cascode"].update(g_in=24e-3, y_x_re=0.0, t_x_re=0.0)
    c0 = circuit(ch0, "diff")
    assert abs(c.gain(F_LOW, "diff")[0]) == pytest.approx(abs(c0.gain(F_LOW, "diff")[0]), rel=1e-6)


# the balun LNA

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


# distortion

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


# the characterisation file

def write(tmp_path, data) -> pathlib.Path:
    p = tmp_path / "char.json"
    p.write_text(data if isinstance(data, str) else json.dumps(data))
    return p


def test_a_file_without_low_gain_fails(tmp_path):
    data = copy.deepcopy(ideal())
    del data["low_gain"]
    with pytest.raises(z.CharacterisationError, match="low_gain"):
        z.load(write(tmp_path, data))


def test_a_good_file_loads(tmp_path):
    assert z.load(write(tmp_path, ideal()))["pair"]["g1"] == pytest.approx(17.6e-3)


def small_signal() -> dict:
    ch = copy.deepcopy(ideal())
    del ch["output_stage"]
    del ch["low_gain"]["t3_re"], ch["low_gain"]["t3_im"]
    ch["two_tone"] = False
    return ch


def test_a_small_signal_file_gives_gain_and_noise_but_no_iip3(tmp_path):
    ch = z.load(write(tmp_path, small_signal()))
    for gain in ("high", "low"):
        c = circuit(ch, "se", gain)
        assert c.gain(500e6, "se")[0] == circuit(ideal(), "se", gain).gain(500e6, "se")[0]
        assert c.nf_db(500e6, "se")[0] == circuit(ideal(), "se", gain).nf_db(500e6, "se")[0]
        with pytest.raises(z.CharacterisationError, match="two-tone"):
            c.two_tone(500e6, 510e6, -40.0)


def test_a_two_tone_file_without_its_two_tone_part_fails(tmp_path):
    ch = small_signal()
    ch["two_tone"] = True
    with pytest.raises(z.CharacterisationError, match="output_stage"):
        z.load(write(tmp_path, ch))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(z.CharacterisationError):
        z.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "not json", "[1, 2]", '{"format": "other"}'])
def test_a_garbled_file_fails(tmp_path, text):
    with pytest.raises(z.CharacterisationError):
        z.load(write(tmp_path, text))


@pytest.mark.parametrize("sec,key,value", [("pair", "g1", None), ("pair", "ccc", "2p"),
                                           ("load", "rl_a", float("nan")),
                                           ("follower", "a0", -0.8), ("cascode", "g_in", 0.0),
                                           ("low_gain", "k", None), ("low_gain", "k", 1.2),
                                           ("low_gain", "s_dump", "n/a"),
                                           ("low_gain", "rl_a", -434.0),
                                           ("cascode", "y_x_re", float("inf"))])
def test_a_bad_value_fails(tmp_path, sec, key, value):
    data = copy.deepcopy(ideal())
    if value is None:
        del data[sec][key]
    else:
        data[sec][key] = value
    text = json.dumps(data).replace("NaN", "NaN")
    with pytest.raises(z.CharacterisationError):
        z.load(write(tmp_path, text))

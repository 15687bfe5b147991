"""The benches' measurement code on inputs whose answer is known."""
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice

sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402
import post  # noqa: E402


# reading data

def test_read_wrdata_complex_and_real():
    d = m.read_wrdata(CASES / "ac_good.dat")
    assert list(d) == ["frequency", "v(ina)", "v(outp)"]
    assert d["frequency"][1] == pytest.approx(2e8)
    assert d["v(outp)"][1] == pytest.approx(0.25 + 0.25j)


@pytest.mark.parametrize("name", ["ac_garbled.dat", "ac_short_row.dat", "ac_nan.dat",
                                  "ac_header_only.dat", "no_such_file.dat"])
def test_read_wrdata_refuses_bad_input(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / name)


def test_missing_vector_fails():
    d = m.read_wrdata(CASES / "ac_good.dat")
    with pytest.raises(m.MeasureError, match="v\\(outn\\)"):
        m.need(d, "v(outp)", "v(outn)")


# closed-form checks: S11, Sdd11, gain, NF, balance

def test_s11_resistors_value_and_sign():
    # 100 ohm: +1/3; 25 ohm: -1/3 (a swapped sign or a factor 2 in z0 shows).
    assert m.s11(np.array([1.0]), np.array([1 / 100]))[0] == pytest.approx(1 / 3)
    assert m.s11(np.array([1.0]), np.array([1 / 25]))[0] == pytest.approx(-1 / 3)
    assert m.db20(m.s11(np.array([1.0]), np.array([1 / 100])))[0] == pytest.approx(-9.542, abs=1e-3)


def test_sdd11_balanced_resistor():
    # 300 ohm across the pins, pure differential drive: (300-100)/(300+100) = 0.5.
    va, vb = np.array([0.5]), np.array([-0.5])
    ia = np.array([1 / 300]); ib = -ia
    assert m.sdd11(va, vb, ia, ib)[0] == pytest.approx(0.5)
    # 50 ohm across: (50-100)/150 = -1/3.
    ia = np.array([1 / 50]); ib = -ia
    assert m.sdd11(va, vb, ia, ib)[0] == pytest.approx(-1 / 3)


def test_gain_uses_difference_of_outputs():
    g = m.gain_db(np.array([0.5]), np.array([-0.5]), np.array([0.1]))
    assert g[0] == pytest.approx(20.0)  # |0.5 - (-0.5)| / 0.1 = 10
    with pytest.raises(m.MeasureError):  # pure common mode: no differential output at all
        m.gain_db(np.array([0.5]), np.array([0.5]), np.array([0.1]))
    with pytest.raises(m.MeasureError):
        m.gain_db(np.array([0.5]), np.array([-0.5]), np.array([0.0]))


def test_nf_ratio_and_refusals():
    assert m.nf_db(np.array([2.0]), np.array([1.0]))[0] == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(m.MeasureError):
        m.nf_db(np.array([0.5]), np.array([1.0]))  # total below the source's part
    with pytest.raises(m.MeasureError):
        m.nf_db(np.array([1.0, 2.0]), np.array([1.0]))


def test_phase_and_amplitude_error():
    vp = np.array([1.0 + 0j])
    vn = np.array([-1.0 * np.exp(1j * np.radians(4.0))])
    assert m.phase_err_deg(vp, vn)[0] == pytest.approx(4.0, abs=1e-9)
    vn2 = np.array([-1.0 * np.exp(-1j * np.radians(4.0))])
    assert m.phase_err_deg(vp, vn2)[0] == pytest.approx(4.0, abs=1e-9)
    assert m.phase_err_deg(vp, -vp)[0] == pytest.approx(0.0, abs=1e-9)
    assert m.phase_err_deg(vp, vp)[0] == pytest.approx(180.0)  # in phase: the worst
    assert m.amp_err_db(np.array([1.2]), np.array([-1.0]))[0] == pytest.approx(1.5836, abs=1e-4)
    assert m.amp_err_db(np.array([1.0]), np.array([-1.2]))[0] == pytest.approx(1.5836, abs=1e-4)


@pytest.mark.parametrize("vals", [[3.0, -1.0, 2.0], [2.0, -1.0, 3.0]])
def test_worst_both_orders(vals):
    assert m.worst(vals, "max") == 3.0
    assert m.worst(vals, "min") == -1.0
    assert m.worst(list(reversed(vals)), "max") == 3.0
    assert m.worst(list(reversed(vals)), "min") == -1.0


def test_worst_refuses():
    with pytest.raises(m.MeasureError):
        m.worst([], "max")
    with pytest.raises(m.MeasureError):
        m.worst([1.0, float("nan")], "max")
    with pytest.raises(m.MeasureError):
        m.worst([1.0], "mean")


def test_band_and_point():
    f = np.linspace(0.1e9, 1.2e9, 12)
    assert m.in_band(f, 0.15e9, 1e9).sum() == 9
    with pytest.raises(m.MeasureError):
        m.in_band(f, 2e9, 3e9)
    with pytest.raises(m.MeasureError):
        m.at_freq(f, f, 0.55e9)


# attenuators through ngspice, the board model and the bench post-processing

def _shunt(f, c=0.15e-12, l=220e-9, dcr=1.5, rp=13.8e3):
    w = 2 * np.pi * f
    y = 1j * w * c + 1 / (dcr + 1j * w * l) + 1 / rp
    return 1 / y


def _par(a, b):
    return a * b / (a + b)


def test_attenuator_se(tmp_path, capsys):
    run_ngspice(CASES / "atten_se.sp", tmp_path)
    post.ac_se(tmp_path)
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    f = np.linspace(0.15e9, 1e9, 18)
    zpad = 16.61 + _par(66.93, 16.61 + 100)
    s11 = (_par(zpad, _shunt(f)) - 50) / (_par(zpad, _shunt(f)) + 50)
    gain = 20 * np.log10(_par(66.93, 116.61) / zpad * 100 / 116.61)
    assert float(out["gain_min_db"]) == pytest.approx(gain, abs=0.01)
    assert float(out["s11_max_db"]) == pytest.approx(np.max(20 * np.log10(np.abs(s11))), abs=0.02)
    # low gain: the load falls to 25 ohm
    zlow = 16.61 + _par(66.93, 16.61 + 25)
    s11_low = (_par(zlow, _shunt(f)) - 50) / (_par(zlow, _shunt(f)) + 50)
    gain_low = 20 * np.log10(_par(66.93, 41.61) / zlow * 25 / 41.61)
    assert float(out["gain_min_low_db"]) == pytest.approx(gain_low, abs=0.01)
    assert float(out["s11_max_low_db"]) == pytest.approx(np.max(20 * np.log10(np.abs(s11_low))), abs=0.02)
    assert float(out["step_db"]) == pytest.approx(gain - gain_low, abs=0.01)


def test_pair_match_reads_the_pad_s11(tmp_path, capsys):
    # pair_match's figure (SE S11 of the drawn pair at INA) on the same pad behind the SE board
    run_ngspice(CASES / "atten_se.sp", tmp_path)
    post.pair_match(tmp_path)
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    f = np.linspace(0.15e9, 1e9, 18)
    z = _par(16.61 + _par(66.93, 16.61 + 100), _shunt(f))
    s11 = np.max(20 * np.log10(np.abs((z - 50) / (z + 50))))
    assert float(out["s11_max_db"]) == pytest.approx(s11, abs=0.02)


@pytest.mark.parametrize("case", ["ac_garbled.dat", "ac_header_only.dat", "ac_nan.dat", None])
def test_pair_match_refuses_bad_or_missing_data(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "ac.dat")
    assert post.main(["post.py", "pair_match", str(tmp_path)]) == 1


def test_attenuator_diff(tmp_path, capsys):
    run_ngspice(CASES / "atten_diff.sp", tmp_path)
    post.ac_diff(tmp_path)
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    f = np.linspace(0.15e9, 1e9, 18)
    zd = 40 + _par(150, 40 + 300)
    ztot = _par(zd, 2 * _shunt(f))
    sdd = (ztot - 100) / (ztot + 100)
    gain = 20 * np.log10(_par(150, 340) / zd * 300 / 340)
    assert float(out["gain_min_db"]) == pytest.approx(gain, abs=0.01)
    assert float(out["s11_max_db"]) == pytest.approx(np.max(20 * np.log10(np.abs(sdd))), abs=0.02)
    # low gain: the load falls to 75 ohm
    zlow = 40 + _par(150, 40 + 75)
    zt = _par(zlow, 2 * _shunt(f))
    sdd_low = (zt - 100) / (zt + 100)
    gain_low = 20 * np.log10(_par(150, 115) / zlow * 75 / 115)
    assert float(out["gain_min_low_db"]) == pytest.approx(gain_low, abs=0.01)
    assert float(out["s11_max_low_db"]) == pytest.approx(np.max(20 * np.log10(np.abs(sdd_low))), abs=0.02)
    assert float(out["step_db"]) == pytest.approx(gain - gain_low, abs=0.01)


def _pad(loss_db):
    k = 10 ** (loss_db / 20)
    return 50 * (k - 1) / (k + 1), 50 * 2 * k / (k * k - 1)


@pytest.mark.parametrize("loss_db, low_db", [(3.0, 9.0), (9.0, 3.0)])
@pytest.mark.parametrize("temp", [-40, 85])
def test_balanced_pad_noise_figure(tmp_path, capsys, loss_db, low_db, temp):
    (ra, rb), (ral, rbl) = _pad(loss_db), _pad(low_db)
    run_ngspice(CASES / "pad_noise_diff.sp", tmp_path, {"ra": ra, "rb": rb, "ral": ral, "rbl": rbl},
                temp=temp)
    post.noise_diff(tmp_path)
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines() if " = " in ln)
    assert float(out["nf_max_db"]) == pytest.approx(loss_db, abs=0.03)
    assert float(out["nf_max_low_db"]) == pytest.approx(low_db, abs=0.03)


def test_noise_diff_needs_both_legs(tmp_path, capsys):
    (ra, rb) = _pad(3.0)
    run_ngspice(CASES / "pad_noise_diff.sp", tmp_path, {"ra": ra, "rb": rb, "ral": ra, "rbl": rb})
    text = (tmp_path / "noise.dat").read_text().replace("onoise_rsb", "onoise_rsx")
    (tmp_path / "noise.dat").write_text(text)
    assert post.main(["post.py", "noise_diff", str(tmp_path)]) == 1
    assert "onoise_rsb" in capsys.readouterr().out


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_matched_pad_noise_figure(tmp_path, capsys, loss_db, temp):
    k = 10 ** (loss_db / 20)
    ra = 50 * (k - 1) / (k + 1)
    rb = 50 * 2 * k / (k * k - 1)
    ral, rbl = _pad(loss_db + 6)
    run_ngspice(CASES / "pad_noise.sp", tmp_path, {"ra": ra, "rb": rb, "ral": ral, "rbl": rbl},
                temp=temp)
    post.noise_se(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    out = dict(ln.split(" = ") for ln in lines if " = " in ln)
    assert float(out["nf_max_db"]) == pytest.approx(loss_db, abs=0.03)
    assert float(out["nf_min_db"]) == pytest.approx(loss_db, abs=0.03)
    assert float(out["nf_max_low_db"]) == pytest.approx(loss_db + 6, abs=0.03)
    # the per-device table adds up to F - 1 = L - 1, and names the three pad resistors
    table = [ln.split()[2:] for ln in lines if ln.startswith("noise table: ")]
    assert table[-1][:2] == ["all", "(F-1)"]
    assert float(table[-1][2]) == pytest.approx(10 ** (loss_db / 10) - 1, rel=0.01)
    assert {r[0] for r in table[1:-1]} == {"ra1", "rb", "ra2"}


def test_raw_reader_refuses_garbage(tmp_path):
    bad = tmp_path / "noise_devices.raw"
    bad.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nFlags: real\nVariables:\n"
                   "\t0\tfrequency\tfrequency\n\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t1e8\n")
    with pytest.raises(m.MeasureError, match="values"):
        m.read_ascii_raw(bad)
    with pytest.raises(m.MeasureError):
        m.read_ascii_raw(tmp_path / "none.raw")


def test_post_fails_on_missing_data(tmp_path):
    assert post.main(["post.py", "ac_se", str(tmp_path)]) == 1
    assert post.main(["post.py", "nonsense", str(tmp_path)]) == 2


# transient measurements

def test_tone_phasor_amplitude_and_phase():
    t = np.arange(0, 40e-9, 5e-12)
    x = 0.3 * np.cos(2 * np.pi * 500e6 * t + 0.5) + 0.01
    p = m.tone_phasor(t, x, 500e6, 10e-9, 30e-9)
    assert abs(p) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(p) == pytest.approx(0.5, abs=1e-2)
    q = m.tone_phasor(t, -x, 500e6, 10e-9, 30e-9)  # a swapped sign shows as antiphase
    assert np.cos(np.angle(q / p)) == pytest.approx(-1.0, abs=1e-4)


def test_tone_window_outside_run_fails():
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(m.MeasureError):
        m.tone_phasor(t, np.sin(t), 500e6, 5e-9, 20e-9)


T_KICK = 300e-9


def _kicked(shape):
    t = np.arange(0, T_KICK + 260e-9, 5e-12)
    x = np.zeros_like(t) + 0.6  # a settled level before the kick
    r = t - T_KICK
    on = r >= 0
    x[on] += shape(r[on])
    return t, x


def test_ring_slow_exponential_reads_zero():
    t, x = _kicked(lambda r: 0.05 * np.exp(-r / 80e-9))
    ratio, direct = m.ring_ratio(t, x, T_KICK)
    assert ratio < 0.01
    assert direct > 0.01


def test_ring_sustained_reads_one():
    t, x = _kicked(lambda r: 0.05 * np.sin(2 * np.pi * 1e9 * r))
    ratio, _ = m.ring_ratio(t, x, T_KICK)
    assert ratio == pytest.approx(1.0, abs=0.05)


def test_ring_damped_reads_its_decay():
    tau = 100e-9
    t, x = _kicked(lambda r: 0.05 * np.exp(-r / tau) * np.sin(2 * np.pi * 1e9 * r))
    ratio, _ = m.ring_ratio(t, x, T_KICK)
    # direct window peaks near the kick, late window near 150 ns: ratio about exp(-150 ns / tau)
    assert ratio == pytest.approx(math.exp(-150e-9 / tau), rel=0.05)


def test_ring_floor_fails():
    t, x = _kicked(lambda r: 0.0 * r)
    with pytest.raises(m.MeasureError, match="floor"):
        m.ring_ratio(t, x, T_KICK)


def test_settled_check():
    t = np.linspace(0, 1e-6, 101)
    i = 1e-3 * (1 - np.exp(-t / 100e-9))
    errs = m.settled_at(t, {"i_a": i}, {"i_a": 1e-3}, 0.9e-6, 1e-6)
    assert errs["i_a"] < 0.02
    with pytest.raises(m.MeasureError, match="not settled"):
        m.settled_at(t, {"i_a": i}, {"i_a": 1e-3}, 0.2e-6, 0.3e-6)
    with pytest.raises(m.MeasureError):
        m.settled_at(t, {"i_a": i}, {"i_b": 1e-3}, 0.9e-6, 1e-6)


def test_settled_check_averages_a_tone():
    # a settled current carrying a tone of 5 % peak reads settled over whole periods
    t = np.arange(0, 100e-9, 10e-12)
    i = 1e-3 * (1 + 0.05 * np.sin(2 * np.pi * 500e6 * t))
    errs = m.settled_at(t, {"i_a": i}, {"i_a": 1e-3}, 20e-9, 40e-9)
    assert errs["i_a"] < 1e-3


def test_iip3_known_cubic():
    a1, a3 = 10.0, -40.0  # y = a1 x + a3 x^3: IIP3 amplitude sqrt(4/3 |a1/a3|) = 0.577 V
    amp = 0.02
    dt = 10e-12
    t = np.arange(0, 300e-9, dt)
    x = amp * (np.cos(2 * np.pi * 500e6 * t) + np.cos(2 * np.pi * 510e6 * t))
    y = a1 * x + a3 * x ** 3
    pin = m.dbm(amp)
    val, delta = m.iip3_dbm(t, y, 500e6, 510e6, pin, 100e-9, 200e-9, dt)
    expected = m.dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    assert val == pytest.approx(expected, abs=0.1)
    assert delta == pytest.approx(20 * math.log10(a1 / (0.75 * abs(a3) * amp ** 2)), abs=0.1)


def test_iip3_refuses_off_bin_window():
    t = np.arange(0, 300e-9, 10e-12)
    y = np.cos(2 * np.pi * 500e6 * t)
    with pytest.raises(m.MeasureError):
        m.iip3_dbm(t, y, 500e6, 510e6, -30.0, 100e-9, 195e-9, 10e-12)


# 1 dB compression (compress)

F0, T_ON, T_STEP, DT = 500e6, 100e-9, 40e-9, 50e-12


def _stair_emf(t, p_first, p_step, r):
    """EMF of a staircase of available power p_first + k p_step dBm from a source of r ohm."""
    k = np.floor((t - T_ON) / T_STEP)
    amp = np.where(t >= T_ON, np.sqrt(8 * r * 1e-3) * 10 ** ((p_first + p_step * k) / 20), 0.0)
    return amp * np.sin(2 * np.pi * F0 * (t - T_ON))


def _tanh_p1db(vs, r):
    """Available power (dBm, source r matched) at which the fundamental of vs*tanh(x/vs), x the
    port voltage (half the EMF), is 1 dB under x: from the Fourier integral, independently."""
    from scipy import integrate, optimize

    def b1(a):
        return integrate.quad(lambda th: vs * np.tanh(a * np.cos(th) / vs) * np.cos(th),
                              0, 2 * np.pi)[0] / np.pi

    a1 = optimize.brentq(lambda a: b1(a) / a - 10 ** (-1 / 20), 1e-3 * vs, 10 * vs)
    return 10 * math.log10(a1 ** 2 / (2 * r) / 1e-3)


def test_p1db_of_a_cubic():
    # y = a1 x - a3 x^3: the fundamental is 1 dB down at x^2 = (4/3)(a1/a3)(1 - 10^(-1/20))
    a1, a3 = 4.0, 400.0
    t = np.arange(0, T_ON + 26 * T_STEP + DT / 2, DT)
    emf = _stair_emf(t, -40.0, 1.0, 50.0)
    x = emf / 2
    e, out = m.staircase_phasors(t, emf, a1 * x - a3 * x ** 3, F0, T_ON, T_STEP, 26)
    pin = [m.dbm(abs(v) / 2) for v in e]
    assert pin[0] == pytest.approx(-40.0, abs=0.03)
    assert pin[-1] == pytest.approx(-15.0, abs=0.03)
    p1, g0 = m.p1db_dbm(pin, m.db20(out / e))
    x1 = math.sqrt(4 / 3 * a1 / a3 * (1 - 10 ** (-1 / 20)))
    assert p1 == pytest.approx(m.dbm(x1), abs=0.1)
    assert g0 == pytest.approx(20 * math.log10(a1 / 2), abs=0.01)


def test_p1db_reads_the_first_crossing_and_refuses():
    pin = np.arange(8) * 2.0 - 30
    g = np.array([20.0, 20.02, 19.9, 19.5, 18.5, 18.0, 17.0, 15.0])
    p1, g0 = m.p1db_dbm(pin, g)
    assert g0 == pytest.approx(20.01)
    assert p1 == pytest.approx(-24 + 2 * (1 - 0.51) / (1.51 - 0.51), abs=1e-9)
    # expansion before compression: the gain rising first does not shift the crossing
    g2 = np.array([20.0, 20.0, 20.3, 20.5, 19.5, 18.5, 18.0, 17.0])
    assert m.p1db_dbm(pin, g2)[0] == pytest.approx(-22 + 2 * 0.5 / 1.0, abs=1e-9)
    with pytest.raises(m.MeasureError, match="never reaches"):
        m.p1db_dbm(pin, 20.0 - np.array([0, 0, 0.1, 0.2, 0.4, 0.6, 0.8, 0.95]))
    with pytest.raises(m.MeasureError, match="small-signal"):
        m.p1db_dbm(pin, np.linspace(20, 12, 8))
    with pytest.raises(m.MeasureError, match="rise"):
        m.p1db_dbm(pin[::-1], g)
    with pytest.raises(m.MeasureError):
        m.p1db_dbm(pin[:5], g)
    with pytest.raises(m.MeasureError):
        m.p1db_dbm(pin, np.where(pin > -20, np.nan, g))


def test_staircase_refuses_windows_off_the_period():
    t = np.arange(0, T_ON + 4 * T_STEP, DT)
    x = _stair_emf(t, -30.0, 1.0, 50.0)
    with pytest.raises(m.MeasureError, match="whole number"):
        m.staircase_phasors(t, x, x, F0, T_ON, 41e-9, 3)
    with pytest.raises(m.MeasureError):  # more steps than the run holds
        m.staircase_phasors(t, x, x, F0, T_ON, T_STEP, 6)


# a settled operating point: M1, M2, the followers, Rs2 and M1r (12.5 x 0.112 mA = 1.4 mA)
OP_CURRENTS = {"m1": 1.4e-3, "m2": 1.4e-3, "fp": 0.9e-3, "fn": 0.9e-3, "rep": 0.110e-3, "m1r": 0.112e-3}


def _compress_files(where, vs, r, n=16, p_first=-40.0, p_step=2.0, op_off=0.0):
    """The files of a compress run: an ideal amplifier vs*tanh(x/vs) of gain 1 from its port
    voltage x (half its source's EMF), split into antiphase outputs; source r ohm (50: SE; 100:
    DIFF, two legs in antiphase)."""
    t = np.arange(T_ON - 60e-9, T_ON + n * T_STEP + DT / 2, DT)
    emf = _stair_emf(t, p_first, p_step, r)
    ea, eb = (emf, 0 * emf) if r == 50 else (emf / 2, -emf / 2)
    y = vs * np.tanh(emf / 2 / vs)
    cols = {"v(emfa)": ea, "v(emfb)": eb, "v(outp)": 0.6 + y / 2, "v(outn)": 0.6 - y / 2,
            **{f"i_dut_{k}": v * (1 + 1e-7 * np.sin(2 * np.pi * 5e8 * t)) for k, v in OP_CURRENTS.items()}}
    (where / "tran.dat").write_text(" ".join(["time", *cols]) + "\n" + "\n".join(
        " ".join(f"{v:.9e}" for v in row) for row in np.column_stack([t, *cols.values()])) + "\n")
    (where / "op.dat").write_text(" ".join(f"op_dut_{k}" for k in OP_CURRENTS) + "\n"
                                  + " ".join(f"{v * (1 + op_off):.6e}" for v in OP_CURRENTS.values()) + "\n")
    shutil.copy(CASES / "opcheck" / "run_clean.log", where / "run.log")
    (where / "times.dat").write_text("t_on t_step n_steps f0 r_src\n"
                                     f"{T_ON:.9e} {T_STEP:.9e} {n} {F0:.6e} {r:g}\n")


@pytest.mark.parametrize("vs, r", [(0.05, 50.0), (0.12, 50.0), (0.06, 100.0), (0.15, 100.0)])
def test_compress_reads_a_known_compressor(tmp_path, capsys, vs, r):
    _compress_files(tmp_path, vs, r)
    post.compress(tmp_path)
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines() if " = " in ln)
    assert float(out["p1db_dbm"]) == pytest.approx(_tanh_p1db(vs, r), abs=0.15)
    assert float(out["gain_ss_db"]) == pytest.approx(-6.02, abs=0.02)


def test_compress_fails_without_compression_or_data(tmp_path, capsys):
    _compress_files(tmp_path, 3.0, 100.0)  # stays linear
    assert post.main(["post.py", "compress", str(tmp_path)]) == 1
    assert "never reaches 1 dB" in capsys.readouterr().out
    _compress_files(tmp_path, 0.05, 50.0, op_off=0.05)  # 5 % away from the operating point
    assert post.main(["post.py", "compress", str(tmp_path)]) == 1
    assert "not settled" in capsys.readouterr().out
    _compress_files(tmp_path, 0.05, 50.0)
    (tmp_path / "run.log").write_text((CASES / "opcheck" / "run_tran_op.log").read_text())
    assert post.main(["post.py", "compress", str(tmp_path)]) == 1
    assert "transient operating point" in capsys.readouterr().out
    (tmp_path / "run.log").unlink()
    assert post.main(["post.py", "compress", str(tmp_path)]) == 1
    assert "cannot read the ngspice log" in capsys.readouterr().out
    _compress_files(tmp_path, 0.05, 50.0)
    text = (tmp_path / "tran.dat").read_text()
    (tmp_path / "tran.dat").write_text(text.replace("v(emfb)", "v(emfx)"))
    assert post.main(["post.py", "compress", str(tmp_path)]) == 1
    (tmp_path / "tran.dat").write_text(text.replace(" ", " x", 50))
    assert post.main(["post.py", "compress", str(tmp_path)]) == 1
    (tmp_path / "tran.dat").unlink()
    assert post.main(["post.py", "compress", str(tmp_path)]) == 1


# input admittance (stab)

def _runs(y, v1, v2):
    """Port voltages and currents of two runs of a known two-port y (2x2, siemens)."""
    i1, i2 = y @ np.asarray(v1, complex), y @ np.asarray(v2, complex)
    return [np.array([x]) for x in (v1[0], v1[1], i1[0], i1[1], v2[0], v2[1], i2[0], i2[1])]


def test_y2_recovers_a_nonreciprocal_two_port():
    # a unilateral stage: Y21 = 40 mS, Y12 = 0; the runs' pins are not ideally shorted
    y = np.array([[10e-3, 0.0], [40e-3, 10e-3 + 2e-3j]])
    got = m.y2_from_runs(*_runs(y, [1.0, 0.02j], [0.01, 0.9 + 0.1j]))
    assert got[0] == pytest.approx(y)
    assert m.y_common_mode(got)[0].real == pytest.approx(60e-3)
    # ports and common mode are positive, but a termination can draw power: (Y+Y^H)/2 has
    # eigenvalues 10 mS -+ 20 mS
    assert m.herm_min_eig(got)[0] == pytest.approx(-10e-3)


def test_y_modes_of_a_resistor_across_the_pins():
    y = np.array([[[1 / 50, -1 / 50], [-1 / 50, 1 / 50]]])
    assert m.y_diff_mode(y)[0].real == pytest.approx(1 / 50)
    assert m.y_common_mode(y)[0] == pytest.approx(0.0, abs=1e-15)


def test_y2_refuses_dependent_runs_and_bad_shapes():
    y = np.eye(2) * 1e-2
    with pytest.raises(m.MeasureError, match="independent"):
        m.y2_from_runs(*_runs(y, [1.0, 0.5], [2.0, 1.0]))
    with pytest.raises(m.MeasureError):
        m.y2_from_runs(*[np.ones(3)] * 7, np.ones(2))
    with pytest.raises(m.MeasureError):
        m.herm_min_eig(np.ones((4, 3, 3)))


def _stab_figures(tmp_path, capsys, gx):
    run_ngspice(CASES / "stab_rc.sp", tmp_path, {"gx": gx})
    post.stab(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    return {k: float(v) for k, v in (ln.split(" = ") for ln in lines if " = " in ln)}


def test_stab_known_passive_networks(tmp_path, capsys):
    out = _stab_figures(tmp_path, capsys, 0)
    assert out["re_y_ina_ms"] == pytest.approx(10.0, rel=1e-3)   # se: 100 ohm
    assert out["re_y_inb_ms"] == pytest.approx(5.0, rel=1e-3)    # se: 200 ohm
    assert out["re_y_cm_ms"] == pytest.approx(20.0, rel=1e-3)    # df: 2 x 100 ohm
    assert out["re_y_min_ms"] == pytest.approx(5.0, rel=1e-3)
    assert out["re_y_dm_ms"] == pytest.approx(25.0, rel=1e-3)    # df: 50 ohm || 200 ohm
    assert out["herm_min_ms"] == pytest.approx(5.0, rel=1e-3)


def test_stab_negative_conductance_reads_negative(tmp_path, capsys):
    out = _stab_figures(tmp_path, capsys, -40e-3)
    assert out["re_y_ina_ms"] == pytest.approx(-10.0, rel=1e-3)
    assert out["re_y_inb_ms"] == pytest.approx(5.0, rel=1e-3)
    assert out["re_y_cm_ms"] == pytest.approx(-20.0, rel=1e-3)
    assert out["re_y_min_ms"] == pytest.approx(-20.0, rel=1e-3)
    assert out["herm_min_ms"] == pytest.approx(10.0 - math.sqrt(800.0), rel=1e-3)


STAB_COLS = ("v(se_ina)", "v(se_inb)", "i(v.xpa1.vprb)", "i(v.xpb1.vprb)",
             "v(df_ina)", "v(df_inb)", "i(v.xpa2.vprb)", "i(v.xpb2.vprb)")


def _stab_files(where, freqs, cols=STAB_COLS, g=0.01, g_low=0.01):
    """ya.dat and yb.dat (high gain), ya_low.dat and yb_low.dat (low gain) in wrdata's form: each
    pin g (g_low) to VSS, INA then INB driven."""
    drive = {"ya": {"ina": 1.0, "inb": 0.0}, "yb": {"ina": 0.0, "inb": 1.0}}
    for (stem, v), (tag, gg) in ((d, t) for d in drive.items() for t in (("", g), ("_low", g_low))):
        name = f"{stem}{tag}.dat"
        vals = {}
        for c in cols:
            pin = "ina" if ("_ina" in c or ".xpa" in c) else "inb"
            vals[c] = v[pin] * (1.0 if c.startswith("v(") else gg)
        head = "frequency " + " ".join(f"{c} {c}" for c in cols)
        rows = [f"{f:g} " + " ".join(f"{vals[c]:g} 0" for c in cols) for f in freqs]
        (where / name).write_text(head + "\n" + "\n".join(rows) + "\n")


def test_stab_reads_its_own_files(tmp_path, capsys):
    _stab_files(tmp_path, (1e6, 1e9, 20e9))
    assert post.main(["post.py", "stab", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "re_y_min_ms = 10\n" in out and "herm_min_ms = 10\n" in out


@pytest.mark.parametrize("g, g_low", [(0.01, 0.004), (0.004, 0.01)])
def test_stab_takes_the_worse_gain(tmp_path, capsys, g, g_low):
    _stab_files(tmp_path, (1e6, 1e9, 20e9), g=g, g_low=g_low)
    assert post.main(["post.py", "stab", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "re_y_min_ms = 4\n" in out
    assert f"re_y_min_high_ms = {g * 1e3:g}\n" in out and f"re_y_min_low_ms = {g_low * 1e3:g}\n" in out


def test_stab_fails_on_missing_or_garbled_data(tmp_path, capsys):
    assert post.main(["post.py", "stab", str(tmp_path)]) == 1           # no files
    assert "no such data file" in capsys.readouterr().out
    _stab_files(tmp_path, (1e6, 1e9, 20e9), STAB_COLS[:-1])
    assert post.main(["post.py", "stab", str(tmp_path)]) == 1           # a vector missing
    assert "missing vectors: i(v.xpb2.vprb)" in capsys.readouterr().out
    (tmp_path / "yb.dat").write_text((CASES / "ac_garbled.dat").read_text())
    assert post.main(["post.py", "stab", str(tmp_path)]) == 1           # garbled
    assert "unreadable number" in capsys.readouterr().out


def test_stab_fails_on_a_short_sweep(tmp_path, capsys):
    _stab_files(tmp_path, (1e6, 1e8, 1e9))                              # stops at 1 GHz
    assert post.main(["post.py", "stab", str(tmp_path)]) == 1
    assert "does not span" in capsys.readouterr().out

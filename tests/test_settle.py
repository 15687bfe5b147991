"""The settle bench's figures on a synthetic gain step whose answer is known."""
import math
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402
import post  # noqa: E402

TA, TE1, TE2, TW = 2.0e-6, 2.06e-6, 4.06e-6, 20e-9
TF1 = 2.02e-6  # first write; the operating point's window ends 10 ns before it
T0, T1, DT = 1.96e-6, TE2 + 1e-6 + TW, 50e-12
F = 500e6
G_HIGH, G_LOW = 10.0, 2.5  # 20 dB and 7.96 dB


def test_period_mean_of_a_tone_is_its_dc():
    t = np.linspace(0, 100e-9, 10001)
    x = 0.4 + 0.3 * np.sin(2 * math.pi * F * t)
    tc, xm = m.period_mean(t, x, F, 0, 100e-9)
    assert np.allclose(xm, 0.4, atol=1e-4)
    assert tc[0] == pytest.approx(2e-9 - 2e-9 / 64, rel=1e-3)


def test_period_mean_follows_a_step():
    t = np.linspace(0, 100e-9, 10001)
    x = np.where(t < 50e-9, 0.0, 1.0) + 0.1 * np.sin(2 * math.pi * F * t)
    tc, xm = m.period_mean(t, x, F, 0, 100e-9)
    assert xm[tc < 49e-9].max() == pytest.approx(0.0, abs=1e-3)
    assert xm[tc > 53e-9].min() == pytest.approx(1.0, abs=1e-3)


def test_period_mean_refuses_a_short_window():
    t = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(m.MeasureError):
        m.period_mean(t, t, F, 0, 1e-9)


def _gain(t, res_low, res_high):
    """High gain; after TE1 low gain with a residual res_low that decays with 0.2 us from
    TE1 + 1 us on; after TE2 high gain with a residual -res_high, likewise."""
    g = np.full_like(t, G_HIGH)
    lo = (t >= TE1) & (t < TE2)
    g[lo] = G_LOW * (1 + res_low * np.exp(-(t[lo] - TE1 - 1e-6) / 0.2e-6))
    hi = t >= TE2
    g[hi] = G_HIGH * (1 - res_high * np.exp(-(t[hi] - TE2 - 1e-6) / 0.2e-6))
    return g


def _window_db(t0, res_low, res_high):
    t = np.arange(t0, t0 + TW, 1e-12)
    return 20 * math.log10(np.mean(_gain(t, res_low, res_high)))


def _write(where, res_low=0.02, res_high=0.05, gs_rises=True, drop=0.0, **op_kw):
    t = np.arange(T0, T1 + DT / 2, DT)
    s = np.sin(2 * math.pi * F * t)
    vin = 1e-3 * s
    cols = {"v(vdd)": np.full_like(t, 1.2),
            "v(se_gs)": np.where((t >= TE1) & (t < TE2) & gs_rises, 1.2, 0.0)}
    op = {"m1": 1.4e-3, "m2": 1.4e-3, "fp": 1.8e-3, "fn": 1.8e-3, "rep": 0.110e-3, "m1r": 0.112e-3}
    op |= op_kw
    g = _gain(t, res_low, res_high)
    for copy in ("se", "df"):
        cm = 0.57 + np.where((t >= TE2) & (t < TE2 + 0.3e-6), -drop, 0.0)
        cols |= {f"v({copy}_ina)": vin if copy == "se" else vin / 2,
                 f"v({copy}_outp)": cm + g * vin / 2, f"v({copy}_outn)": cm - g * vin / 2}
        if copy == "df":
            cols["v(df_inb)"] = -vin / 2
        cols |= {f"v(x{copy}_dut.vcas)": 0.838 - np.where((t >= TE1) & (t < TE1 + 50e-9), 0.008, 0.0),
                 f"v(x{copy}_dut.da)": np.full_like(t, 0.25),
                 f"v(x{copy}_dut.db)": np.full_like(t, 0.25),
                 **{f"i_{copy}_{k}": v * (1 + 1e-7 * np.sin(2 * np.pi * 5e8 * t)) for k, v in op.items()}}
    head = "time " + " ".join(cols)
    rows = np.column_stack([t] + list(cols.values()))
    np.savetxt(where / "tran.dat", rows, header=head, comments="", fmt="%.9g")
    (where / "times.dat").write_text(f"t_a t_e1 t_e2 t_w t_f1\n{TA:g} {TE1:g} {TE2:g} {TW:g} {TF1:g}\n")
    names = [f"op_{c}_{k}" for c in ("se", "df") for k in op]
    (where / "op.dat").write_text(" ".join(names) + "\n" + " ".join(f"{v:g}" for v in [*op.values()] * 2) + "\n")
    shutil.copy(CASES / "opcheck" / "run_clean.log", where / "run.log")


def _figures(where, capsys):
    assert post.main(["post.py", "settle", str(where)]) == 0
    out = capsys.readouterr().out
    return {k: float(v) for k, v in (ln.split(" = ") for ln in out.splitlines() if " = " in ln)}


@pytest.mark.parametrize("res_low, res_high", [(0.02, 0.05), (0.05, 0.02)])
def test_settle_errors_and_worst(tmp_path, capsys, res_low, res_high):
    _write(tmp_path, res_low, res_high)
    out = _figures(tmp_path, capsys)
    low_1us = _window_db(TE1 + 1e-6, res_low, res_high)
    low_final = _window_db(TE2 - TW - 10e-9, res_low, res_high)
    high_1us = _window_db(TE2 + 1e-6, res_low, res_high)
    assert out["err_se_to_low_db"] == pytest.approx(low_1us - low_final, rel=0.01)
    assert out["err_df_to_high_db"] == pytest.approx(20 - high_1us, rel=0.01)
    assert out["err_se_to_low_db"] > 0.1 and out["err_se_to_high_db"] > 0.1
    assert out["err_max_db"] == pytest.approx(max(out["err_se_to_low_db"], out["err_se_to_high_db"]))
    assert out["step_se_db"] == pytest.approx(20 * math.log10(G_HIGH / G_LOW), abs=0.02)
    assert out["gain_df_high_db"] == pytest.approx(20.0, abs=1e-3)
    assert out["vcas_se_dip_to_low_mv"] == pytest.approx(8.0, rel=0.02)
    assert out["vcas_se_dip_to_high_mv"] == pytest.approx(0.0, abs=1e-3)


def test_settle_output_common_mode_drop(tmp_path, capsys):
    _write(tmp_path, drop=0.3)
    out = _figures(tmp_path, capsys)
    assert out["cm_se_drop_to_high_v"] == pytest.approx(0.3, rel=1e-3)
    assert out["cm_se_min_v"] == pytest.approx(0.27, rel=1e-3)
    assert out["cm_df_rise_to_low_v"] == pytest.approx(0.0, abs=1e-4)


def test_settle_refuses_a_low_gain_still_moving(tmp_path, capsys):
    _write(tmp_path, res_low=2.0)
    assert post.main(["post.py", "settle", str(tmp_path)]) == 1
    assert "no final value" in capsys.readouterr().out


def test_settle_refuses_gs_that_never_rose(tmp_path, capsys):
    _write(tmp_path, gs_rises=False)
    assert post.main(["post.py", "settle", str(tmp_path)]) == 1
    assert "GS was not high" in capsys.readouterr().out


def test_settle_refuses_missing_or_garbled_data(tmp_path, capsys):
    assert post.main(["post.py", "settle", str(tmp_path)]) == 1
    _write(tmp_path)
    (tmp_path / "tran.dat").write_text("time v(se_gs)\n1e-6 garbage\n")
    assert post.main(["post.py", "settle", str(tmp_path)]) == 1
    assert "cannot measure" in capsys.readouterr().out


@pytest.mark.parametrize("spoil, what", [
    (lambda d: (d / "run.log").unlink(), "run.log"),
    (lambda d: (d / "times.dat").write_text(f"t_a t_e1 t_e2 t_w\n{TA:g} {TE1:g} {TE2:g} {TW:g}\n"), "t_f1"),
    (lambda d: (d / "op.dat").write_text((d / "op.dat").read_text().replace("op_df_m1r", "op_df_m1x")),
     "op_df_m1r"),
    (lambda d: shutil.copy(CASES / "opcheck" / "run_tran_op.log", d / "run.log"), "transient operating point")])
def test_settle_refuses_a_missing_or_failed_op_check(tmp_path, capsys, spoil, what):
    _write(tmp_path)
    spoil(tmp_path)
    assert post.main(["post.py", "settle", str(tmp_path)]) == 1
    assert what in capsys.readouterr().out


def test_settle_refuses_a_pair_off_m1r(tmp_path, capsys):
    _write(tmp_path, m1=1.06 * 12.5 * 0.112e-3, m2=1.06 * 12.5 * 0.112e-3)
    assert post.main(["post.py", "settle", str(tmp_path)]) == 1
    assert "m1/m1r" in capsys.readouterr().out

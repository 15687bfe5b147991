"""The operating-point check of the benches that start from their operating point."""
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402
import opcheck  # noqa: E402

OP = CASES / "opcheck"
# settled (op_settled.dat, ring at tt): M1 and M2 near 12.5 x M1r's 115.3 uA, Rs2 at 113.5 uA
GOOD = {"m1": 1.4248859561e-3, "m2": 1.4485328170e-3, "fp": 1.8213298627e-3, "fn": 1.8213298627e-3,
        "rep": 1.1353427478e-4, "m1r": 1.153e-4}
REF = 12.5 * GOOD["m1r"]


def with_(**kw):
    return {**GOOD, **kw}


def test_settled_point_passes():
    errs = opcheck.check_currents(GOOD)
    assert errs["m1/m2"] == pytest.approx(0.0165, abs=1e-3)
    assert errs["m1/m1r"] == pytest.approx(0.0114, abs=1e-3)
    assert errs["m2/m1r"] == pytest.approx(0.0050, abs=1e-3)
    assert errs["m1r/rep"] == pytest.approx(0.0154, abs=1e-3)
    assert errs["fp/fn"] == 0


@pytest.mark.parametrize("dead", ["m1", "m2"])
def test_dead_half_fails(dead):
    # the crossings' wrong solution: one half at 3e-7 mA, the other at 2.61 mA
    other = "m2" if dead == "m1" else "m1"
    with pytest.raises(m.MeasureError, match="m1/m2"):
        opcheck.check_currents(with_(**{dead: 3e-10, other: 2.61e-3}))


def test_both_halves_dead_fail():
    with pytest.raises(m.MeasureError, match="m1/m1r"):
        opcheck.check_currents(with_(m1=3e-10, m2=3e-10))


def test_m1r_dead_with_the_pair_alive_fails():
    with pytest.raises(m.MeasureError, match="m1/m1r.*m2/m1r.*m1r/rep"):
        opcheck.check_currents(with_(m1r=3e-10))


def test_bias_block_second_state_fails_on_rs2():
    # M1r and the pair off, Rs2 still carrying IBIAS's share: only Rs2 tells
    with pytest.raises(m.MeasureError, match="m1r/rep") as exc:
        opcheck.check_currents(with_(m1=3.75e-9, m2=3.75e-9, m1r=3e-10))
    assert "m1/m1r" not in str(exc.value) and "m1/m2" not in str(exc.value)


@pytest.mark.parametrize("a, b", [(1.42e-3, 1.52e-3), (1.52e-3, 1.42e-3)])
def test_unequal_halves_fail_either_way(a, b):
    # 6.8 % apart, both within 4 % of 12.5 x M1r (1.47 mA)
    with pytest.raises(m.MeasureError, match="m1/m2"):
        opcheck.check_currents(with_(m1=a, m2=b, m1r=1.47e-3 / 12.5))


@pytest.mark.parametrize("a, b", [(1.42e-3, 1.48e-3), (1.48e-3, 1.42e-3)])
def test_halves_within_five_percent_pass_either_way(a, b):
    opcheck.check_currents(with_(m1=a, m2=b, m1r=1.45e-3 / 12.5))


@pytest.mark.parametrize("scale, ok", [(1.04, True), (0.96, True), (1.06, False), (0.94, False)])
def test_pair_against_m1r(scale, ok):
    # both halves 4 % or 6 % off 12.5 x M1r, above and below
    op = with_(m1=scale * REF, m2=scale * REF)
    if ok:
        opcheck.check_currents(op)
    else:
        with pytest.raises(m.MeasureError, match="m1/m1r.*m2/m1r"):
            opcheck.check_currents(op)


@pytest.mark.parametrize("m1, m2, ok, what", [(1.04, 1.0, True, None), (1.0, 0.96, True, None),
                                              (1.06, 1.02, False, "m1/m1r"),
                                              (0.98, 0.94, False, "m2/m1r")])
def test_one_half_against_m1r(m1, m2, ok, what):
    # M1 high or M2 low, the halves within 5 % of each other
    op = with_(m1=m1 * REF, m2=m2 * REF)
    if ok:
        opcheck.check_currents(op)
        return
    with pytest.raises(m.MeasureError, match=what) as exc:
        opcheck.check_currents(op)
    assert "m1/m2" not in str(exc.value)
    assert ({"m1/m1r", "m2/m1r"} - {what}).pop() not in str(exc.value)


@pytest.mark.parametrize("scale, ok", [(1.08, True), (0.92, True), (1.12, False), (0.88, False)])
def test_m1r_against_rs2(scale, ok):
    # M1r 8 % (within the mirror's error) or 12 % off Rs2, the pair on M1r
    op = with_(m1r=scale * GOOD["rep"], m1=12.5 * scale * GOOD["rep"], m2=12.5 * scale * GOOD["rep"])
    if ok:
        opcheck.check_currents(op)
    else:
        with pytest.raises(m.MeasureError, match="m1r/rep"):
            opcheck.check_currents(op)


def test_both_halves_off_m1r_fail():
    # equal halves at twice the mirror's current, and at half of it (M1r and Rs2 doubled)
    with pytest.raises(m.MeasureError, match="m1/m1r"):
        opcheck.check_currents(with_(m1=2 * GOOD["m1"], m2=2 * GOOD["m1"]))
    with pytest.raises(m.MeasureError, match="m2/m1r"):
        opcheck.check_currents(with_(m1r=2 * GOOD["m1r"], rep=2 * GOOD["rep"], m1=GOOD["m2"]))
    # Rs2 at twice M1r's current
    with pytest.raises(m.MeasureError, match="m1r/rep"):
        opcheck.check_currents(with_(rep=2 * GOOD["rep"]))


@pytest.mark.parametrize("fp, fn", [(1.82e-3, 0.91e-3), (0.91e-3, 1.82e-3)])
def test_unequal_followers_fail_either_way(fp, fn):
    with pytest.raises(m.MeasureError, match="fp/fn"):
        opcheck.check_currents(with_(fp=fp, fn=fn))


@pytest.mark.parametrize("bad", [{"m2": -1.4485e-3}, {"m1": -1.4249e-3, "m2": -1.4485e-3},
                                 {"rep": -1.1353e-4}, {"m1r": -1.153e-4}, {"fn": -1.8213e-3},
                                 {"m1": float("nan")}, {"m2": 0.0}])
def test_swapped_sign_or_no_number_fails(bad):
    with pytest.raises(m.MeasureError, match="not a positive number"):
        opcheck.check_currents(with_(**bad))


@pytest.mark.parametrize("name", ["rep", "m1r"])
def test_missing_current_fails(name):
    op = dict(GOOD)
    del op[name]
    with pytest.raises(m.MeasureError, match=f"no operating-point current {name}"):
        opcheck.check_currents(op)


def test_log_clean_passes_and_transient_op_fails():
    opcheck.check_log(OP / "run_clean.log")
    with pytest.raises(m.MeasureError, match="transient operating point"):
        opcheck.check_log(OP / "run_tran_op.log")


@pytest.mark.parametrize("name", ["run_no_tran.log", "no_such.log"])
def test_log_missing_or_without_a_transient_fails(name):
    with pytest.raises(m.MeasureError):
        opcheck.check_log(OP / name)


def test_unreadable_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"\xff\xfe\x00garbage\x80" * 10)
    with pytest.raises(m.MeasureError, match="cannot read"):
        opcheck.check_log(log)


def _tran(scale=None, t1=200e-9, n=2001):
    """A transient at the settled point's currents, each scaled by scale[k] over its last 40 ns."""
    t = np.linspace(0.0, t1, n)
    out = {"time": t}
    for k, v in GOOD.items():
        x = v * (1 + 1e-7 * np.sin(2 * np.pi * 5e8 * t))    # a solver's ripple
        if scale and k in scale:
            x[t > t1 - 40e-9] *= scale[k]
        out[f"i_dut_{k}"] = x
    return out


def _run_dir(tmp_path, op="op_settled.dat", log="run_clean.log"):
    shutil.copy(OP / op, tmp_path / "op.dat")
    shutil.copy(OP / log, tmp_path / "run.log")
    return tmp_path


def test_run_settled_passes(tmp_path, capsys):
    worst = opcheck.check_run(_run_dir(tmp_path), _tran(), ["dut"], 180e-9, 200e-9)
    assert worst["window"] < 1e-6
    assert worst["m1/m2"] == pytest.approx(0.0165, abs=1e-3)
    assert "op check (dut)" in capsys.readouterr().out


@pytest.mark.parametrize("side, scale", [("m1", 1.03), ("m2", 0.97), ("fn", 1.03), ("rep", 0.5),
                                         ("m1r", 0.97)])
def test_run_window_off_the_operating_point_fails(tmp_path, side, scale):
    with pytest.raises(m.MeasureError, match=f"i_dut_{side}|{side} off"):
        opcheck.check_run(_run_dir(tmp_path), _tran({side: scale}), ["dut"], 180e-9, 200e-9)


@pytest.mark.parametrize("op, log, what", [("op_dead_m2.dat", "run_clean.log", "m1/m2"),
                                           ("op_settled.dat", "run_tran_op.log", "transient"),
                                           ("op_garbled.dat", "run_clean.log", "unreadable"),
                                           ("op_no_replica.dat", "run_clean.log", "op_dut_rep"),
                                           ("op_no_m1r.dat", "run_clean.log", "op_dut_m1r")])
def test_run_fails_on_a_bad_point_log_or_file(tmp_path, op, log, what):
    with pytest.raises(m.MeasureError, match=what):
        opcheck.check_run(_run_dir(tmp_path, op, log), _tran(), ["dut"], 180e-9, 200e-9)


def test_run_fails_on_a_current_the_transient_did_not_save(tmp_path):
    tran = _tran()
    tran["i_dut_fp"] = np.full(len(tran["time"]), GOOD["fp"])
    with pytest.raises(m.MeasureError, match="i_dut_fp is the same at every time point"):
        opcheck.check_run(_run_dir(tmp_path), tran, ["dut"], 180e-9, 200e-9)


def test_run_fails_without_its_files_or_currents(tmp_path):
    with pytest.raises(m.MeasureError, match="run.log"):
        opcheck.check_run(tmp_path, _tran(), ["dut"], 180e-9, 200e-9)
    d = _run_dir(tmp_path)
    (d / "op.dat").unlink()
    with pytest.raises(m.MeasureError, match="op.dat"):
        opcheck.check_run(d, _tran(), ["dut"], 180e-9, 200e-9)
    d = _run_dir(tmp_path)
    for name in ("i_dut_fn", "i_dut_m1r"):
        tran = _tran()
        del tran[name]
        with pytest.raises(m.MeasureError, match=name):
            opcheck.check_run(d, tran, ["dut"], 180e-9, 200e-9)
    with pytest.raises(m.MeasureError, match="outside the run"):
        opcheck.check_run(d, _tran(), ["dut"], 180e-9, 260e-9)

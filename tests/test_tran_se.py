"""The tran bench's check of the SE control line (post.se_levels)."""
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402
import post  # noqa: E402

T = np.linspace(0.0, 2.02e-6, 20201)          # 100 ps steps, as long as the tran bench
BEFORE = (20e-9, 328e-9)
AFTER = (2.0e-6, 2.02e-6)


def se_wave(vdd=1.2, t_write=331e-9, bump=0.0, dip=0.0):
    """SE low until t_write, then VDD; a bump at 200 ns, a dip at 2.01 us."""
    v = np.where(T < t_write, 0.0, vdd)
    v = v + bump * (np.abs(T - 200e-9) < 1e-9) - dip * (np.abs(T - 2.01e-6) < 1e-9)
    return v


def test_known_levels_pick_the_highest_before_and_the_lowest_after():
    vdd = np.full_like(T, 1.2)
    before, after = post.se_levels(T, se_wave(bump=0.05, dip=0.04), vdd, BEFORE, AFTER)
    assert before == pytest.approx(0.05, abs=1e-12)
    assert after == pytest.approx(1.16, abs=1e-12)


def test_a_write_that_never_came_or_came_early_fails():
    vdd = np.full_like(T, 1.2)
    with pytest.raises(m.MeasureError, match="not high after"):
        post.se_levels(T, se_wave(t_write=3e-6), vdd, BEFORE, AFTER)     # SE stays low
    with pytest.raises(m.MeasureError, match="not low before"):
        post.se_levels(T, se_wave(t_write=100e-9), vdd, BEFORE, AFTER)   # SE high from reset
    with pytest.raises(m.MeasureError, match="not low before"):
        post.se_levels(T, 1.2 - se_wave(), vdd, BEFORE, AFTER)          # swapped sense


def test_levels_are_held_to_the_supply():
    # half of vdd is not high
    with pytest.raises(m.MeasureError, match="not high after"):
        post.se_levels(T, se_wave(vdd=1.2), np.full_like(T, 2.4), BEFORE, AFTER)
    # bump over 10 % of vdd
    with pytest.raises(m.MeasureError, match="not low before"):
        post.se_levels(T, se_wave(bump=0.15), np.full_like(T, 1.2), BEFORE, AFTER)


def test_bad_windows_and_shapes_fail():
    vdd = np.full_like(T, 1.2)
    v = se_wave()
    with pytest.raises(m.MeasureError, match="outside"):
        post.se_levels(T, v, vdd, BEFORE, (2.0e-6, 2.5e-6))
    with pytest.raises(m.MeasureError, match="empty or outside"):
        post.se_levels(T, v, vdd, (328e-9, 20e-9), AFTER)
    with pytest.raises(m.MeasureError, match="fewer than two"):
        post.se_levels(T, v, vdd, (100.01e-9, 100.02e-9), AFTER)
    with pytest.raises(m.MeasureError, match="differ in length"):
        post.se_levels(T, v[:-1], vdd, BEFORE, AFTER)
    with pytest.raises(m.MeasureError, match="supply"):
        post.se_levels(T, v, np.zeros_like(T), BEFORE, AFTER)


def test_tran_fails_without_or_with_a_garbled_se_file(tmp_path):
    (tmp_path / "times.dat").write_text(
        " t_meas t_stop t_save t_se0 t_se1\n 2e-06 2.02e-06 1.99e-06 2e-08 3.28e-07\n")
    (tmp_path / "tran.dat").write_text(" time v(se_ina)\n 2e-06 0\n 2.01e-06 0\n")
    assert post.main(["post.py", "tran", str(tmp_path)]) == 1              # no se.dat
    (tmp_path / "se.dat").write_text(" time v(se_se) v(vdd)\n 0 0 nonsense\n")
    assert post.main(["post.py", "tran", str(tmp_path)]) == 1              # garbled
    (tmp_path / "se.dat").write_text(" time v(se_se)\n 0 0\n 1e-6 0\n")
    assert post.main(["post.py", "tran", str(tmp_path)]) == 1              # no v(vdd)

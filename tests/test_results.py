"""The README's bench-time table from a run's folders with known file times."""
import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402


def _run(folder, seconds):
    folder.mkdir(parents=True)
    for k, (name, t) in enumerate((("run.sp", 1000.0), ("post.log", 1000.0 + seconds))):
        f = folder / name
        f.write_text("x")
        os.utime(f, (t, t))


def test_bench_times_sum_runs_and_faults(tmp_path):
    _run(tmp_path / "spec" / "ring" / "tt", 120)
    _run(tmp_path / "spec" / "ring" / "ss_cold", 200)
    _run(tmp_path / "spec" / "ac_se" / "tt", 5)
    _run(tmp_path / "faults" / "cascode_gate_vbn" / "run" / "x", 30)
    t = results.bench_times(tmp_path)
    assert t["ring"] == (2, pytest.approx(320))
    assert t["ac_se"] == (1, pytest.approx(5))
    assert t["fault cascode_gate_vbn"] == (1, pytest.approx(30))
    lines = results.times_block(tmp_path, results.datetime.datetime(2026, 1, 1))
    body = [ln for ln in lines if ln.startswith("| ") and not ln.startswith("| bench")]
    assert body[0].startswith("| ring | 2 | 320 |")       # largest first
    assert body[-1].startswith("| all | 4 | 355 |")


def test_bench_times_refuse_an_empty_run(tmp_path):
    with pytest.raises(ValueError):
        results.bench_times(tmp_path)
    (tmp_path / "spec" / "ring" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no files"):
        results.bench_times(tmp_path)

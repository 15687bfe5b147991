"""pair_match's figure (SE S11 of the drawn pair at INA) on the 6 dB pad behind the SE board, whose
S11 is known, and its refusal of missing or garbled data."""
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice

sys.path.insert(0, str(ROOT / "benches" / "lib"))
import post  # noqa: E402


def _shunt(f, c=0.15e-12, l=220e-9, dcr=1.5, rp=13.8e3):
    w = 2 * np.pi * f
    return 1 / (1j * w * c + 1 / (dcr + 1j * w * l) + 1 / rp)


def _par(a, b):
    return a * b / (a + b)


def test_pair_match_reads_the_pad_s11(tmp_path, capsys):
    run_ngspice(CASES / "atten_se.sp", tmp_path)
    post.pair_match(tmp_path)
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    f = np.linspace(0.15e9, 1e9, 18)
    z = _par(16.61 + _par(66.93, 16.61 + 100), _shunt(f))
    s11 = np.max(20 * np.log10(np.abs((z - 50) / (z + 50))))
    assert float(out["s11_max_db"]) == pytest.approx(s11, abs=0.02)


@pytest.mark.parametrize("case", ["ac_garbled.dat", "ac_header_only.dat", "ac_nan.dat"])
def test_pair_match_refuses_bad_data(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "ac.dat")
    assert post.main(["post.py", "pair_match", str(tmp_path)]) == 1


def test_pair_match_refuses_a_missing_file(tmp_path):
    assert post.main(["post.py", "pair_match", str(tmp_path)]) == 1

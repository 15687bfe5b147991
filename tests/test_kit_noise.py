"""Noise of the NF benches' resistors against 4kTR."""
import pytest

from conftest import CASES, run_ngspice

K_B = 1.380649e-23


def _noise(tmp_path, element: str, temp: float) -> tuple[float, float]:
    deck = (CASES / "res_noise.sp").read_text().replace("XDUT", element)
    path = tmp_path / "res_noise_case.sp"
    path.write_text(deck)
    log = run_ngspice(path, tmp_path / "run", temp=temp)
    r = [float(ln.split()[1]) for ln in log.splitlines() if ln.startswith("rval ")]
    n = [float(ln.split()[1]) for ln in log.splitlines() if ln.startswith("nval ")]
    assert len(r) == 1 and len(n) == 1, log[-2000:]
    print(f"{element} at {temp} C: R = {r[0]:.6g} ohm, noise {n[0]:.6g} V/rtHz")
    return r[0], n[0]


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_source_resistor_is_at_290k(tmp_path, temp):
    r, n = _noise(tmp_path, "rsrc a 0 50 temp=-10.15", temp)
    assert r == pytest.approx(50.0, rel=1e-6)
    assert n ** 2 == pytest.approx(4 * K_B * 290.0 * r, rel=0.005)


@pytest.mark.parametrize("temp", [-40, 27, 85])
@pytest.mark.parametrize("dev", ["rppd w=2u l=4u b=0", "rhigh w=0.5u l=20u b=0"])
def test_kit_resistor_makes_4ktr(tmp_path, temp, dev):
    r, n = _noise(tmp_path, f"xr a 0 0 {dev}", temp)
    assert r > 100
    assert n ** 2 == pytest.approx(4 * K_B * (temp + 273.15) * r, rel=0.01)

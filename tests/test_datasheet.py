"""The datasheet's own measurement code on inputs whose answer is known: the power breakdown of
the power bench (benches/lib/post.py), the input reflection from a two-port admittance, the
Touchstone files, the board model's reading, the timing diagram's VCD reader and decoder, the
large-signal table from the linearity runs, and doc/datasheet.py on a missing or garbled run."""
import json
import pathlib
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "doc"))
import measure as m  # noqa: E402
import post  # noqa: E402
import datasheet as ds  # noqa: E402
import timing  # noqa: E402


# the power bench's breakdown (post.py power)

def figures(text: str) -> dict[str, float]:
    out = {}
    for line in text.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            out[k] = float(v)
    return out


def test_power_breakdown_known_currents(capsys):
    # 1.2 V, 7.0 mA from the supply; M1 1.3 + M2 1.5 mA, followers 1.7 + 1.9 mA, 0.1 mA into
    # IBIAS: the bias block is the 0.5 mA left; V(IBIAS) 0.55 V.
    post.power(CASES / "power_parts")
    f = figures(capsys.readouterr().out)
    assert f["power_mw"] == pytest.approx(8.4)
    assert f["v_ibias_margin_v"] == pytest.approx(0.40)
    assert f["i_vdd_ma"] == pytest.approx(7.0)
    assert f["i_pair_ma"] == pytest.approx(2.8)
    assert f["i_fol_ma"] == pytest.approx(3.6)
    assert f["i_ibias_ma"] == pytest.approx(0.1)
    assert f["i_bias_ma"] == pytest.approx(0.5)
    assert f["p_pair_mw"] == pytest.approx(3.36)
    assert f["p_bias_mw"] == pytest.approx(0.6)
    parts = f["p_pair_mw"] + f["p_fol_mw"] + f["p_bias_mw"] + f["p_ibias_mw"]
    assert parts == pytest.approx(f["power_mw"])


def copy_case(tmp_path: pathlib.Path, edit=None) -> pathlib.Path:
    d = tmp_path / "power"
    shutil.copytree(CASES / "power_parts", d)
    if edit:
        p = d / "tran.dat"
        p.write_text(edit(p.read_text()))
    return d


def test_power_breakdown_fails_without_the_ibias_probe(tmp_path):
    d = copy_case(tmp_path, lambda t: "\n".join(" ".join(ln.split()[:-1]) for ln in t.splitlines()))
    with pytest.raises(m.MeasureError, match="i\\(vibp\\)"):
        post.power(d)


def test_power_breakdown_fails_when_the_parts_exceed_the_supply(tmp_path):
    # 6.0 mA from the supply is less than the parts (6.5 mA): a wrong probe, not a bias block
    d = copy_case(tmp_path, lambda t: t.replace("-7.0e-3", "-6.0e-3"))
    with pytest.raises(m.MeasureError, match="i_bias_ma"):
        post.power(d)


def test_power_breakdown_fails_on_a_garbled_file(tmp_path):
    d = copy_case(tmp_path, lambda t: t.replace("1.9e-3", "1.9e-3x", 3))
    with pytest.raises(m.MeasureError):
        post.power(d)


# s11 from a two-port admittance

def series_r(r: float) -> np.ndarray:
    return np.array([[[1 / r, -1 / r], [-1 / r, 1 / r]]], complex)


@pytest.mark.parametrize("r, rb, s", [(30.0, 20.0, 0.0), (30.0, 70.0, 1 / 3), (5.0, 20.0, -1 / 3)])
def test_s11_from_y_series_resistor(r, rb, s):
    # R in series from A to B, B terminated in rb: Z_in = R + rb, S11 = (Z - 50) / (Z + 50).
    got = ds.s11_from_y(series_r(r), 0.0, 1 / rb)
    assert got[0] == pytest.approx(s, abs=1e-12)


def test_s11_from_y_shunt_at_port_a():
    # a lone 100 ohm shunt inside the port plane (the two-port itself open, B loaded): S11 = 1/3;
    # 25 ohm: -1/3
    y = np.zeros((1, 2, 2), complex)
    assert ds.s11_from_y(y, 1 / 100, 1.0)[0] == pytest.approx(1 / 3)
    assert ds.s11_from_y(y, 1 / 25, 1.0)[0] == pytest.approx(-1 / 3)


def test_s11_from_y_reactive_load_has_unit_magnitude():
    y = np.zeros((3, 2, 2), complex)
    s = ds.s11_from_y(y, 1j * np.array([0.01, 0.02, 0.05]), 1.0)
    assert np.abs(s) == pytest.approx(np.ones(3))


def test_s11_from_y_refuses_bad_input():
    with pytest.raises(m.MeasureError):
        ds.s11_from_y(np.zeros((2, 2)), 0.0, 0.0)
    with pytest.raises(m.MeasureError):
        ds.s11_from_y(series_r(50.0) * np.nan, 0.0, 0.02)
    with pytest.raises(m.MeasureError):
        ds.s11_from_y(np.zeros((1, 2, 2), complex), 0.02, 0.0)


def test_on_grid_interpolates_and_refuses_outside():
    f = np.array([1.0, 2.0, 4.0])
    x = np.array([1 + 1j, 2 + 0j, 4 - 2j])
    assert ds.on_grid(f, x, np.array([1.5, 3.0])) == pytest.approx(np.array([1.5 + 0.5j, 3 - 1j]))
    with pytest.raises(m.MeasureError):
        ds.on_grid(f, x, np.array([5.0]))
    with pytest.raises(m.MeasureError):
        ds.on_grid(f[::-1], x, np.array([2.0]))


# touchstone files

def test_touchstone_round_trip_of_resistors(tmp_path):
    import skrf

    f = np.linspace(0.1e9, 1.2e9, 12)
    # 75 ohm re 50 ohm: S11 = 0.2; 50 ohm re 100 ohm (a Sdd11 file): -1/3
    p = ds.write_touchstone(tmp_path / "r75.s1p", f, np.full(12, 0.2 + 0j), 50.0, "75 ohm\ntest")
    n = skrf.Network(str(p))
    assert n.f == pytest.approx(f)
    assert n.s[:, 0, 0] == pytest.approx(np.full(12, 0.2))
    assert n.z0[:, 0] == pytest.approx(np.full(12, 50.0))
    assert n.z[:, 0, 0].real == pytest.approx(np.full(12, 75.0))
    p = ds.write_touchstone(tmp_path / "r50.s1p", f, np.full(12, -1 / 3 + 0j), 100.0, "50 ohm")
    assert skrf.Network(str(p)).z[:, 0, 0].real == pytest.approx(np.full(12, 50.0))


def test_touchstone_two_port_from_admittance(tmp_path):
    import skrf

    f = np.array([1e8, 5e8, 1e9])
    y = np.repeat(series_r(30.0), 3, axis=0)
    y[:, 0, 0] += 1 / 200.0                      # and 200 ohm from port 1 to ground
    p = ds.write_touchstone(tmp_path / "y.s2p", f, skrf.network.y2s(y, z0=50.0), 50.0, "y")
    n = skrf.Network(str(p))
    assert n.y == pytest.approx(y, rel=1e-9)


def test_touchstone_refuses_mismatched_or_bad_data(tmp_path):
    with pytest.raises(m.MeasureError):
        ds.write_touchstone(tmp_path / "a.s1p", np.array([1e9, 2e9]), np.array([0.1]), 50.0, "")
    with pytest.raises(m.MeasureError):
        ds.write_touchstone(tmp_path / "b.s1p", np.array([1e9]), np.array([np.nan]), 50.0, "")


# the board model, numbers, logs, tables

def test_board_model_as_the_benches_simulate_it():
    b = ds.read_board()
    assert (b.l_h, b.dcr, b.rp, b.c_pad) == pytest.approx((220e-9, 1.5, 13.8e3, 0.15e-12))
    # at DC the choke's DCR alone (1.5 ohm)
    assert abs(1 / b.admittance(0.0)) == pytest.approx(1.5 * 13.8e3 / (13.8e3 + 1.5))


def test_board_model_refuses_a_broken_file(tmp_path):
    text = (ROOT / "benches" / "board.sp").read_text()
    bad = tmp_path / "board.sp"
    bad.write_text(text.replace("\nrp pin vss", "\n* rp pin vss"))
    with pytest.raises(ds.DatasheetError, match="rp"):
        ds.read_board(bad)
    with pytest.raises(ds.DatasheetError):
        ds.read_board(tmp_path / "none.sp")


def test_spice_numbers():
    assert ds.spice_number("220n") == pytest.approx(220e-9)
    assert ds.spice_number("13.8k") == pytest.approx(13.8e3)
    assert ds.spice_number("1meg") == pytest.approx(1e6)
    assert ds.spice_number("0.15p") == pytest.approx(0.15e-12)
    assert ds.spice_number("5.2u") == pytest.approx(5.2e-6)
    with pytest.raises(ds.DatasheetError):
        ds.spice_number("n5")


def test_figure_lines(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("settled (dut): i 0.1 %\npower_mw = 8.3\nDoing analysis at TEMP = 27\n")
    assert ds.figure_lines(p) == {"power_mw": 8.3}
    p.write_text("power_mw = 8.3x\n")
    with pytest.raises(ds.DatasheetError):
        ds.figure_lines(p)
    p.write_text("power_mw = nan\n")
    with pytest.raises(ds.DatasheetError):
        ds.figure_lines(p)


def test_markdown_tables_and_cells():
    text = "## a\n\n| x | y |\n|---|---|\n| 1 | **3.6** missed |\n\n### b\n| p |\n|---|\n| q |\n"
    t = ds.md_tables(text)
    assert [(h, head) for h, head, _ in t] == [("a", ["x", "y"]), ("b", ["p"])]
    assert ds.cell_number(t[0][2][0][1]) == pytest.approx(3.6)
    with pytest.raises(ds.DatasheetError):
        ds.md_tables("| x | y |\n|---|---|\n| 1 |\n")


def test_device_area(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(".subckt t a b\nxc a b cap_cmim w=10u l=10u\nxr a b b rppd w=1u l=5u b=0\n"
                 "xm a b a b sg13_lv_nmos w=2u l=0.4u m=3\nrx a b 1k\n.ends\n")
    # 100 + 5 + 3 * 2 * (0.4 + 0.6) = 111 um2; the plain resistor is not a kit device
    assert ds.device_area(p) == pytest.approx(111.0)


# the timing diagram's VCD

# A small value-change dump written here (two scopes, a vector with x and z, a comment between
# values), and a garbled one (an unknown value character).
VCD_SMALL = """$date today $end
$timescale 10ps $end
$scope module t $end
$var reg 1 ! clk $end
$var wire 4 " bus [3:0] $end
$upscope $end
$scope module t2 $end
$var reg 1 # clk $end
$upscope $end
$enddefinitions $end
$comment a comment between values $end
#0
$dumpvars
0!
bxxxx "
$end
#100
1!
b0101 "
#250
0!
#400
1!
b1z10 "
"""
VCD_GARBLED = """$timescale 1ns $end
$var reg 1 ! a $end
$enddefinitions $end
#0
0!
#5
q!
"""


def test_vcd_reader_times_vectors_and_scopes(tmp_path):
    (tmp_path / "small.vcd").write_text(VCD_SMALL)
    w, last = timing.read_vcd(tmp_path / "small.vcd")
    assert w["clk"] == [(0.0, "0"), (1.0, "1"), (2.5, "0"), (4.0, "1")]
    assert w["bus"] == [(0.0, "xxxx"), (1.0, "0101"), (4.0, "1z10")]
    assert last == pytest.approx(4.0)
    assert timing.edges(w["clk"], True) == [1.0, 4.0]
    assert timing.edges(w["clk"], False) == [2.5]
    assert timing.value_at(w["clk"], 2.5) == "0"
    assert timing.value_at(w["clk"], 2.5, before=True) == "1"


def test_vcd_reader_refuses_garbage(tmp_path):
    (tmp_path / "garbled.vcd").write_text(VCD_GARBLED)
    with pytest.raises(timing.VcdError):
        timing.read_vcd(tmp_path / "garbled.vcd")
    with pytest.raises(timing.VcdError):
        timing.read_vcd(tmp_path / "none.vcd")


def test_timing_run_shows_the_datasheet_frames(tmp_path):
    vcd = timing.simulate(tmp_path)
    w, _ = timing.read_vcd(vcd)
    fr = timing.frames(w)
    assert [(f["sdi"], f["sdo"], f["ctrl"]) for f in fr] == [(1, 0, 1), (3, 1, 3)]
    assert timing.check(fr, w) == []
    # a read-back that is not the old word is reported
    fr[1]["sdo"] = 0
    assert any("read back" in b for b in timing.check(fr, w))


# doc/datasheet.py on a missing or garbled run

def test_datasheet_fails_on_a_missing_run(tmp_path, capsys):
    doc = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "doc" / "datasheet.md", doc)
    before = doc.read_text()
    rc = ds.main(["datasheet.py", str(tmp_path / "no_run"), "--doc", str(doc),
                  "--touchstone", str(tmp_path / "ts")])
    assert rc == 1
    assert "missing" in capsys.readouterr().out
    assert doc.read_text() == before


def test_datasheet_fails_on_a_garbled_run(tmp_path, capsys):
    run = tmp_path / "signoff" / "zapduo"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}}))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain_se,tt,abc,dB,x\n")
    doc = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "doc" / "datasheet.md", doc)
    before = doc.read_text()
    rc = ds.main(["datasheet.py", str(run), "--doc", str(doc), "--touchstone", str(tmp_path)])
    assert rc == 1
    assert "no number" in capsys.readouterr().out
    assert doc.read_text() == before


# the large-signal table from `make linearity`'s runs (tests/cases/linearity)

LIN = CASES / "linearity"
LIN_POST = "p1db_se/spec/compress/tt_diff_0.0_glow_0.0/post.log"


def lin_runs(tmp_path, post=None):
    d = tmp_path / "linearity"
    shutil.copytree(LIN / "good", d)
    if post:
        shutil.copy(LIN / post, d / LIN_POST)
    return d


def table_row(lines, start):
    return next(ln for ln in lines if ln.startswith(f"| {start}"))


def test_large_signal_from_the_linearity_runs(tmp_path):
    lines, misses = ds.block_large_signal(lin_runs(tmp_path))
    assert misses == []
    assert table_row(lines, "input 1 dB compression, SE, high gain").endswith("| -12.9 | [N] p1db_se |")
    assert "| 6.1 | [N] iip3_low |" in table_row(lines, "IIP3, SE, low gain")
    assert "-13.0 dBm a tone in low gain" in lines[-1]
    lines, _ = ds.block_large_signal(lin_runs(tmp_path / "a"), z_run=LIN / "good" / "p1db_se")
    assert "simulated the signoff run's own netlists" in lines[-1]
    z = tmp_path / "a" / "linearity" / "p1db_se"
    (z / "netlists" / "lna_load.schematic.spice").write_text(".subckt lna_load\n* 434 ohm\n.ends\n")
    lines, _ = ds.block_large_signal(lin_runs(tmp_path / "b"), z_run=z)
    assert "did not simulate the signoff run's netlists" in lines[-1]


@pytest.mark.parametrize("post, words", [("post_no_p1db.log", "no p1db_dbm"),
                                         ("post_garbled.log", "does not read")])
def test_large_signal_missing_or_garbled_is_not_a_number(tmp_path, post, words):
    lines, misses = ds.block_large_signal(lin_runs(tmp_path, post))
    assert len(misses) == 1 and words in misses[0]
    row = table_row(lines, "input 1 dB compression, SE, high gain")
    assert row.split(" | ")[1].startswith("not available") and words in row


def test_large_signal_only_fills_its_block(tmp_path, capsys):
    doc = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "doc" / "datasheet.md", doc)
    before = doc.read_text()
    assert ds.main(["datasheet.py", "--only", "large_signal", "--linearity",
                    str(lin_runs(tmp_path, "post_no_p1db.log")), "--doc", str(doc)]) == 1
    after = doc.read_text()
    assert "not available" in capsys.readouterr().out
    head, tail = before.split(ds.begin("large_signal"))
    assert after.startswith(head) and after.endswith(tail.split(ds.end("large_signal"))[1])
    assert "| -1.0 | [N] p1db_se_low |" in after


def test_crossings_netlist_from_the_records_first_paragraph():
    head = "<!-- generated -->\n# zapduo crossings\n\nGenerated by crossings/table.py from the runs of x, on "
    drawn = head + "lna_load as its extracted layout (a.gds), lna_pair as its extracted layout (b.gds) (as the configuration names them)\n\n## Crossings\n"
    mixed = head + "lna_pair as its extracted layout (b.gds) and every other block (lna_load) as its schematic\n\n## Crossings\n"
    assert ds.crossings_netlist(drawn) == "every block extracted"
    assert ds.crossings_netlist(mixed) == "lna_pair extracted, the rest schematic"
    assert ds.crossings_netlist(head + "every block as its schematic\n") == "every block schematic"

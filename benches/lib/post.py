#!/usr/bin/env python3
"""Figures of a zapduo bench from the data its deck wrote; fails on data it cannot measure."""
from __future__ import annotations

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure as m  # noqa: E402
import opcheck  # noqa: E402

# Bands and points of the specification's rows.
GAIN_BAND = (0.15e9, 1.0e9)
S11_BAND = (0.15e9, 1.0e9)
NF_BAND = (0.2e9, 1.0e9)
MODE_F = 500e6
PHASE_F = 1.0e9
STEP_F = 500e6


def emit(name: str, value: float) -> None:
    if not np.isfinite(value):
        raise m.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def _ac_se_run(d: pathlib.Path, name: str):
    a = m.read_wrdata(d / name)
    f, vin, vp, vn, iin = m.need(a, "frequency", "v(ina)", "v(outp)", "v(outn)", "i(v.xba.vprb)")
    return f.real, m.gain_db(vp, vn, vin), m.db20(m.s11(vin, iin))


def _ac_diff_run(d: pathlib.Path, name: str):
    a = m.read_wrdata(d / name)
    f, va, vb, vp, vn, ia, ib = m.need(a, "frequency", "v(ina)", "v(inb)", "v(outp)", "v(outn)",
                                       "i(v.xba.vprb)", "i(v.xbb.vprb)")
    return f.real, m.gain_db(vp, vn, va - vb), m.db20(m.sdd11(va, vb, ia, ib))


def _ac_both_gains(d: pathlib.Path, run) -> None:
    """High gain (ac.dat) and low gain (ac_low.dat): least gain and most S11 over their bands,
    the gain at 500 MHz, and the step between the two gains there."""
    g500 = {}
    for tag, name in (("", "ac.dat"), ("_low", "ac_low.dat")):
        f, g, s = run(d, name)
        emit(f"gain_min{tag}_db", m.worst(g[m.in_band(f, *GAIN_BAND)], "min"))
        emit(f"s11_max{tag}_db", m.worst(s[m.in_band(f, *S11_BAND)], "max"))
        g500[tag] = float(m.at_freq(f, g, STEP_F))
        emit(f"gain_500m{tag}_db", g500[tag])
    emit("step_db", g500[""] - g500["_low"])


def ac_se(d: pathlib.Path) -> None:
    _ac_both_gains(d, _ac_se_run)


def ac_diff(d: pathlib.Path) -> None:
    _ac_both_gains(d, _ac_diff_run)


def pair_match(d: pathlib.Path) -> None:
    a = m.read_wrdata(d / "ac.dat")
    f, vin, iin = m.need(a, "frequency", "v(ina)", "i(v.xba.vprb)")
    s = m.db20(m.s11(vin, iin))
    emit("s11_max_db", m.worst(s[m.in_band(f.real, *S11_BAND)], "max"))


def _nf(d: pathlib.Path, name: str, sources: tuple[str, ...]):
    """NF over the band from one .noise run: all output noise over the source resistors' part."""
    a = m.read_wrdata(d / name)
    f, tot, *src = m.need(a, "frequency", "onoise_spectrum", *(f"onoise_{s}" for s in sources))
    f = np.real(f)
    nf = m.nf_db(tot, np.sqrt(sum(np.real(x) ** 2 for x in src)))
    return f, nf, m.in_band(f, *NF_BAND)


def _noise_both_gains(d: pathlib.Path, sources: tuple[str, ...]) -> None:
    f, nf, band = _nf(d, "noise.dat", sources)
    emit("nf_max_db", m.worst(nf[band], "max"))
    emit("nf_min_db", m.worst(nf[band], "min"))
    emit("nf_500m_db", float(m.at_freq(f, nf, 500e6)))
    f, nf, band = _nf(d, "noise_low.dat", sources)
    emit("nf_max_low_db", m.worst(nf[band], "max"))
    emit("nf_500m_low_db", float(m.at_freq(f, nf, 500e6)))
    noise_table(d, sources, (200e6, 1e9))


def noise_se(d: pathlib.Path) -> None:
    _noise_both_gains(d, ("rsa",))


def noise_diff(d: pathlib.Path) -> None:
    _noise_both_gains(d, ("rsa", "rsb"))


def noise_table(d: pathlib.Path, sources: tuple[str, ...], points: tuple[float, ...]) -> None:
    """Print each device's share of the noise factor, (its output noise) / (the sources'), at the
    given frequencies, largest first (a table for the design notes; not a figure)."""
    raw = m.read_ascii_raw(d / "noise_devices.raw")
    (f,) = m.need(raw, "frequency")
    dev = m.noise_by_device(raw)
    src = sum(dev[s] for s in sources if s in dev)
    if not isinstance(src, np.ndarray):
        raise m.MeasureError(f"noise table: no source device among {sources}")
    k = [int(np.argmin(np.abs(f - p))) for p in points]
    rows = sorted(((name, [float(v[i] / src[i]) for i in k]) for name, v in dev.items()
                   if name not in sources), key=lambda r: -r[1][0])
    head = "  ".join(f"F_i@{p / 1e6:.0f}MHz" for p in points)
    print(f"noise table: device  {head}")
    total = [0.0] * len(points)
    for name, vals in rows:
        total = [a + b for a, b in zip(total, vals)]
        if vals[0] >= 0.002 or any(v >= 0.002 for v in vals):
            print(f"noise table: {name}  " + "  ".join(f"{v:.4f}" for v in vals))
    print("noise table: all (F-1)  " + "  ".join(f"{v:.4f}" for v in total))


def modes(d: pathlib.Path) -> None:
    a = m.read_wrdata(d / "ac.dat")
    f, se_in, se_p, se_n, df_a, df_b, df_p, df_n = m.need(
        a, "frequency", "v(se_ina)", "v(se_outp)", "v(se_outn)",
        "v(df_ina)", "v(df_inb)", "v(df_outp)", "v(df_outn)")
    f = f.real
    g_se = m.at_freq(f, m.gain_db(se_p, se_n, se_in), MODE_F)
    g_df = m.at_freq(f, m.gain_db(df_p, df_n, df_a - df_b), MODE_F)
    emit("gain_se_db", float(g_se))
    emit("gain_diff_db", float(g_df))
    emit("delta_db", abs(float(g_se) - float(g_df)))


def balance(d: pathlib.Path) -> None:
    a = m.read_wrdata(d / "ac.dat")
    f, vp, vn = m.need(a, "frequency", "v(outp)", "v(outn)")
    f = f.real
    emit("phase_err_deg", float(m.at_freq(f, m.phase_err_deg(vp, vn), PHASE_F)))
    emit("amp_err_db", float(m.at_freq(f, m.amp_err_db(vp, vn), PHASE_F)))
    a = m.read_wrdata(d / "ac_low.dat")
    f, vp, vn = m.need(a, "frequency", "v(outp)", "v(outn)")
    f = f.real
    emit("phase_err_low_deg", float(m.at_freq(f, m.phase_err_deg(vp, vn), PHASE_F)))
    emit("amp_err_low_db", float(m.at_freq(f, m.amp_err_db(vp, vn), PHASE_F)))


def _settle(d: pathlib.Path, a: dict, prefix: str, t0: float, t1: float) -> None:
    """Currents named i_<prefix>_<dev> in the transient, mean over [t0, t1], against
    op_<prefix>_<dev> from the operating point (op.dat)."""
    cur = {k: v for k, v in a.items() if k.startswith(f"i_{prefix}")}
    if not cur:
        raise m.MeasureError(f"no settle currents i_{prefix}*")
    op = m.read_wrdata(d / "op.dat")
    targets = {}
    for k in cur:
        (val,) = m.need(op, "op" + k[1:])
        targets[k] = float(np.real(val[0]))
    errs = m.settled_at(a["time"], cur, targets, t0, t1)
    print(f"settled ({prefix}): " + ", ".join(f"{k} {100 * v:.2f} %" for k, v in sorted(errs.items())))


def _opcheck(d: pathlib.Path, a: dict, prefixes, t0: float, t1: float) -> None:
    """A bench started from its operating point: the operating point against the design and the
    window before the stimulus against the operating point (opcheck.check_run)."""
    worst = opcheck.check_run(d, a, prefixes, t0, t1)
    print("op check: largest " + ", ".join(f"{k} {100 * v:.3f} %" for k, v in worst.items()))


def _tread(d: pathlib.Path) -> tuple[dict, dict]:
    """The transient data (tran.dat) and the deck's window times and frequencies (times.dat)."""
    a = m.read_wrdata(d / "tran.dat")
    times = {k: float(np.real(v[0])) for k, v in m.read_wrdata(d / "times.dat").items()}
    return a, times


def power(d: pathlib.Path) -> None:
    a, tm = _tread(d)
    t0, t1 = tm["t_meas"], tm["t_stop"]
    _settle(d, a, "dut", t0, t1)
    t, vdd, idd, vib = m.need(a, "time", "v(vdd)", "i(vvdd)", "v(ibias)")
    tu, p = m.resample(t, -vdd * idd, 10e-12, t0, t1)
    emit("power_mw", float(np.mean(p)) * 1e3)
    _, vibu = m.resample(t, vib - vdd, 10e-12, t0, t1)
    emit("v_ibias_margin_v", -float(np.mean(vibu)) - 0.25)
    # The datasheet's breakdown, means over the same window; none enters the two figures above.
    # Currents in mA, drawn from VDD: the pair (M1 + M2, read in M3 and M4), the followers (both
    # devices, which carry their tails' current), the IBIAS pin's current (the reference draws it
    # from VDD), and the bias block as the rest of the supply current; each part's power is VDD
    # times its current, so the parts add up to power_mw.
    ipin, i1, i2, ifp, ifn = m.need(a, "i(vibp)", "i_dut_m1", "i_dut_m2", "i_dut_fp", "i_dut_fn")
    mean = lambda x: float(np.mean(m.resample(t, x, 10e-12, t0, t1)[1]))  # noqa: E731
    i_vdd = -mean(idd)
    parts = {"i_pair_ma": mean(i1) + mean(i2), "i_fol_ma": mean(ifp) + mean(ifn),
             "i_ibias_ma": mean(ipin)}
    parts["i_bias_ma"] = i_vdd - sum(parts.values())
    for name, amps in parts.items():
        if not amps > 0:
            raise m.MeasureError(f"power breakdown: {name} = {amps:g} A is not positive "
                                 f"(supply {i_vdd:g} A)")
    v_supply = mean(vdd)
    emit("i_vdd_ma", i_vdd * 1e3)
    for name, amps in parts.items():
        emit(name, amps * 1e3)
        emit("p" + name[1:-3] + "_mw", v_supply * amps * 1e3)


def ring(d: pathlib.Path) -> None:
    a, tm = _tread(d)
    t_kick = tm["t_kick"]
    t = a["time"]
    ratios, directs = {}, {}
    _opcheck(d, a, [f"s{s}" for s in range(1, 6)], t_kick - 20e-9, t_kick)
    for s in range(1, 6):
        vp, vn, va, vb = m.need(a, f"v(s{s}_outp)", f"v(s{s}_outn)", f"v(s{s}_ina)", f"v(s{s}_inb)")
        for tag, x in (("outp", vp), ("outn", vn), ("incm", (va + vb) / 2)):
            r, dpp = m.ring_ratio(t, x, t_kick)
            ratios[f"s{s}_{tag}"], directs[f"s{s}_{tag}"] = r, dpp
    for k in sorted(ratios):
        print(f"ring set-up {k}: ratio {ratios[k]:.4g}, direct p-p {directs[k]:.4g} V")
    emit("ratio", m.worst(ratios.values(), "max"))


# The SE copy's control line (driven by the control logic in the tran bench): below this share of
# VDD before the write (DIFF, the reset default), above that one after it (SE).
SE_LOW = 0.1
SE_HIGH = 0.9


def se_levels(t, v_se, v_dd, before: tuple[float, float], after: tuple[float, float]) -> tuple[float, float]:
    """Highest V(SE) over the window `before` and lowest over `after` (each (t0, t1) in s, raw
    samples), checked against the supply's mean over `after`: raises unless the first is below
    SE_LOW * VDD and the second above SE_HIGH * VDD.  Returns (highest before, lowest after)."""
    t, v_se, v_dd = (np.real(np.asarray(x, dtype=complex)) for x in (t, v_se, v_dd))
    if not (t.shape == v_se.shape == v_dd.shape) or t.size < 2:
        raise m.MeasureError("se levels: time, V(SE) and VDD differ in length or are empty")
    picks = []
    for name, (w0, w1) in (("before", before), ("after", after)):
        if not w1 > w0 or w0 < t[0] or w1 > t[-1] * (1 + 1e-9):
            raise m.MeasureError(f"se levels: window {name} {w0:g}..{w1:g} s is empty or outside "
                                 f"the run ({t[0]:g}..{t[-1]:g} s)")
        sel = (t >= w0) & (t <= w1)
        if np.count_nonzero(sel) < 2:
            raise m.MeasureError(f"se levels: fewer than two samples in window {name}")
        picks.append(sel)
    v_before = float(np.max(v_se[picks[0]]))
    v_after = float(np.min(v_se[picks[1]]))
    vdd = float(np.mean(v_dd[picks[1]]))
    if not vdd > 0:
        raise m.MeasureError(f"se levels: supply {vdd:g} V")
    if not v_before < SE_LOW * vdd:
        raise m.MeasureError(f"SE was not low before the write: {v_before:.4g} V (VDD {vdd:.4g} V)")
    if not v_after > SE_HIGH * vdd:
        raise m.MeasureError(f"SE was not high after the write: {v_after:.4g} V (VDD {vdd:.4g} V)")
    return v_before, v_after


def tran(d: pathlib.Path) -> None:
    a, tm = _tread(d)
    t0, t1 = tm["t_meas"], tm["t_stop"]
    s = m.read_wrdata(d / "se.dat")
    ts, v_se, v_dd = m.need(s, "time", "v(se_se)", "v(vdd)")
    se_before, se_after = se_levels(ts, v_se, v_dd, (tm["t_se0"], tm["t_se1"]), (t0, t1))
    emit("se_before_v", se_before)
    emit("se_after_v", se_after)
    _settle(d, a, "se", t0, t1)
    _settle(d, a, "df", t0, t1)
    t = a["time"]
    f = 500e6
    ph = lambda x: m.tone_phasor(t, x, f, t0, t1)  # noqa: E731
    (se_in, se_p, se_n, df_a, df_b, df_p, df_n) = m.need(
        a, "v(se_ina)", "v(se_outp)", "v(se_outn)", "v(df_ina)", "v(df_inb)", "v(df_outp)", "v(df_outn)")
    g_se = float(m.db20((ph(se_p) - ph(se_n)) / ph(se_in)))
    g_df = float(m.db20((ph(df_p) - ph(df_n)) / (ph(df_a) - ph(df_b))))
    emit("gain_se_db", g_se)
    emit("gain_diff_db", g_df)
    emit("gain_db", m.worst([g_se, g_df], "min"))


def iip3(d: pathlib.Path) -> None:
    a, tm = _tread(d)
    t0, t1, t_on = tm["t_meas"], tm["t_stop"], tm["t_on"]
    _opcheck(d, a, ["dut"], t_on - 50e-9, t_on)
    t, vs, vp, vn = m.need(a, "time", "v(sa)", "v(outp)", "v(outn)")
    f1, f2 = tm["f1"], tm["f2"]
    tones = m.spectrum_lines(t, vs, [f1, f2], t0, t1, 10e-12)
    pin = m.dbm(min(tones.values()) / 2.0)  # available power of one tone from 50 ohm
    value, delta = m.iip3_dbm(t, vp - vn, f1, f2, pin, t0, t1, 10e-12)
    emit("pin_tone_dbm", pin)
    emit("im3_rejection_db", delta)
    emit("iip3_dbm", value)


# Input admittance: the sweep must reach both ends of this band.
STAB_BAND = (1e6, 20e9)
STAB_MODES = {"se": "1", "df": "2"}  # copy prefix in the deck -> its probes' number


def _stab_least(d: pathlib.Path, names: tuple[str, str]) -> dict:
    """Least Re(Y) of each kind over the band for one pair of runs (INA driven, INB driven):
    name -> (value in mS, frequency, mode)."""
    runs = [m.read_wrdata(d / name) for name in names]
    f1, f2 = (r["frequency"].real if "frequency" in r else None for r in runs)
    if f1 is None or f2 is None or f1.shape != f2.shape or not np.allclose(f1, f2, rtol=1e-9):
        raise m.MeasureError("stab: the two runs' frequencies are missing or differ")
    if f1[0] > STAB_BAND[0] * (1 + 1e-6) or f1[-1] < STAB_BAND[1] * (1 - 1e-6):
        raise m.MeasureError(f"stab: sweep {f1[0]:g}..{f1[-1]:g} Hz does not span "
                             f"{STAB_BAND[0]:g}..{STAB_BAND[1]:g} Hz")
    band = m.in_band(f1, *STAB_BAND)
    f = f1[band]
    least = {}

    def keep(name: str, values: np.ndarray, mode: str) -> None:
        ms = 1e3 * np.real(values[band])
        k = int(np.argmin(ms))
        if name not in least or ms[k] < least[name][0]:
            least[name] = (float(ms[k]), float(f[k]), mode)

    for mode, k in STAB_MODES.items():
        cols = [f"v({mode}_ina)", f"v({mode}_inb)", f"i(v.xpa{k}.vprb)", f"i(v.xpb{k}.vprb)"]
        y = m.y2_from_runs(*m.need(runs[0], *cols), *m.need(runs[1], *cols))
        keep("re_y_ina_ms", y[:, 0, 0], mode)
        keep("re_y_inb_ms", y[:, 1, 1], mode)
        if mode == "df":
            keep("re_y_cm_ms", m.y_common_mode(y), mode)
            keep("re_y_dm_ms", m.y_diff_mode(y), mode)
        keep("herm_min_ms", m.herm_min_eig(y), mode)
    return least


STAB_KINDS = ("re_y_ina_ms", "re_y_inb_ms", "re_y_cm_ms")


def stab(d: pathlib.Path) -> None:
    """Least real part of the IP's admittance at each input pin (both modes) and of the DIFF common
    mode, from the two-port Y matrix of two AC runs, in high gain (ya.dat, yb.dat) and in low gain
    (ya_low.dat, yb_low.dat); re_y_min_ms is the least of both gains."""
    both = {"": _stab_least(d, ("ya.dat", "yb.dat")),
            "_low": _stab_least(d, ("ya_low.dat", "yb_low.dat"))}
    for tag, least in both.items():
        for name in (*STAB_KINDS, "re_y_dm_ms", "herm_min_ms"):
            _, fk, mode = least[name]
            print(f"stab{tag}: least of {name} at {fk / 1e6:.4g} MHz ({mode})")
        for name in STAB_KINDS:
            emit(name.replace("_ms", f"{tag}_ms"), least[name][0])
        emit(f"re_y_dm{tag}_ms", least["re_y_dm_ms"][0])
        emit(f"herm_min{tag}_ms", least["herm_min_ms"][0])
        emit(f"re_y_min{tag or '_high'}_ms", m.worst([least[n][0] for n in STAB_KINDS], "min"))
    emit("re_y_min_ms", m.worst([both[g][n][0] for g in both for n in STAB_KINDS], "min"))


def compress(d: pathlib.Path) -> None:
    """Input 1 dB compression: per step, the available power of the source (from its EMF) and
    the gain from the EMF to v(outp) - v(outn)."""
    a, tm = _tread(d)
    t_on, t_step, f0, r = tm["t_on"], tm["t_step"], tm["f0"], tm["r_src"]
    n = int(round(tm["n_steps"]))
    t = np.real(m.need(a, "time")[0])
    _opcheck(d, a, ["dut"], t_on - 50e-9, t_on)
    ea, eb, vp, vn = m.need(a, "v(emfa)", "v(emfb)", "v(outp)", "v(outn)")
    e, out = m.staircase_phasors(t, np.real(ea - eb), np.real(vp - vn), f0, t_on, t_step, n)
    pin = np.array([m.dbm(abs(x) / 2.0, r) for x in e])  # available: half the emf into r
    gain = m.db20(out / e)
    print("compress: " + " ".join(f"{pk:.2f}:{gk:.2f}" for pk, gk in zip(pin, gain)))
    p1, g0 = m.p1db_dbm(pin, gain)
    emit("gain_ss_db", g0)
    emit("p1db_dbm", p1)


# gain step settling: tone, delay after each gs edge, drift allowed in the final low-gain value
SETTLE_F = 500e6
SETTLE_AFTER = 1e-6
SETTLE_DRIFT_DB = 0.05
SETTLE_COPIES = {"se": ("v(se_ina)", None, "v(se_outp)", "v(se_outn)"),
                 "df": ("v(df_ina)", "v(df_inb)", "v(df_outp)", "v(df_outn)")}


def gs_levels(t, v_gs, windows: dict[str, tuple[float, float, bool]], vdd: float) -> None:
    """Raises unless V(GS) stays below SE_LOW * vdd over each window marked low and above
    SE_HIGH * vdd over each marked high."""
    for name, (w0, w1, high) in windows.items():
        sel = (t >= w0) & (t <= w1)
        if np.count_nonzero(sel) < 2:
            raise m.MeasureError(f"gs levels: fewer than two samples in window {name}")
        v = v_gs[sel]
        if high and not np.min(v) > SE_HIGH * vdd:
            raise m.MeasureError(f"GS was not high over {name}: {np.min(v):.4g} V")
        if not high and not np.max(v) < SE_LOW * vdd:
            raise m.MeasureError(f"GS was not low over {name}: {np.max(v):.4g} V")


def settle(d: pathlib.Path) -> None:
    a, tm = _tread(d)
    ta, te1, te2, tw = tm["t_a"], tm["t_e1"], tm["t_e2"], tm["t_w"]
    t = np.real(a["time"])
    if "t_f1" not in tm:
        raise m.MeasureError("times.dat has no t_f1, the first write's start")
    _opcheck(d, a, ["se", "df"], tm["t_f1"] - 50e-9, tm["t_f1"] - 10e-9)
    _settle(d, a, "se", ta, ta + tw)
    _settle(d, a, "df", ta, ta + tw)
    win = {"high": (ta, ta + tw),
           "low_1us": (te1 + SETTLE_AFTER, te1 + SETTLE_AFTER + tw),
           "low_early": (te2 - 0.5e-6 - tw - 10e-9, te2 - 0.5e-6 - 10e-9),
           "low": (te2 - tw - 10e-9, te2 - 10e-9),
           "high_1us": (te2 + SETTLE_AFTER, te2 + SETTLE_AFTER + tw)}
    v_gs, v_dd = m.need(a, "v(se_gs)", "v(vdd)")
    vdd = float(np.mean(np.real(v_dd)))
    gs_levels(t, np.real(v_gs), {"high": (*win["high"], False),
                                 "low gain": (win["low_1us"][0], win["low"][1], True),
                                 "high_1us": (*win["high_1us"], False)}, vdd)
    errs = []
    for copy, (pa, pb, po, pn) in SETTLE_COPIES.items():
        vin = m.need(a, pa)[0] - (m.need(a, pb)[0] if pb else 0.0)
        vp, vn = m.need(a, po, pn)
        gain = {}
        for w, (w0, w1) in win.items():
            ph = lambda x: m.tone_phasor(t, np.real(x), SETTLE_F, w0, w1)  # noqa: E731
            gain[w] = float(m.db20((ph(vp) - ph(vn)) / ph(vin)))
        drift = gain["low"] - gain["low_early"]
        if abs(drift) > SETTLE_DRIFT_DB:
            raise m.MeasureError(f"{copy}: low gain still moving {drift:.3g} dB over the last "
                                 "0.5 us, so it has no final value")
        up, down = abs(gain["low_1us"] - gain["low"]), abs(gain["high_1us"] - gain["high"])
        errs += [up, down]
        emit(f"gain_{copy}_high_db", gain["high"])
        emit(f"gain_{copy}_low_db", gain["low"])
        emit(f"step_{copy}_db", gain["high"] - gain["low"])
        emit(f"err_{copy}_to_low_db", up)
        emit(f"err_{copy}_to_high_db", down)
        tc, cm = m.period_mean(t, np.real(vp + vn) / 2, SETTLE_F, ta, t[-1])
        at = lambda w: float(np.mean(cm[(tc >= win[w][0]) & (tc <= win[w][1])]))  # noqa: E731
        after = lambda te: cm[(tc >= te) & (tc <= te + SETTLE_AFTER)]  # noqa: E731
        emit(f"cm_{copy}_rise_to_low_v", float(np.max(after(te1))) - at("high"))
        emit(f"cm_{copy}_drop_to_high_v", at("low") - float(np.min(after(te2))))
        emit(f"cm_{copy}_min_v", float(np.min(after(te2))))
        for node in ("vcas", "da", "db"):
            (x,) = m.need(a, f"v(x{copy}_dut.{node})")
            tx, xm = m.period_mean(t, np.real(x), SETTLE_F, ta, t[-1])
            for edge, te, before in (("to_low", te1, "high"), ("to_high", te2, "low")):
                pre = float(np.mean(xm[(tx >= win[before][0]) & (tx <= win[before][1])]))
                least = float(np.min(xm[(tx >= te) & (tx <= te + SETTLE_AFTER)]))
                if node == "vcas":
                    emit(f"vcas_{copy}_dip_{edge}_mv", 1e3 * (pre - least))
                else:
                    emit(f"{node}_{copy}_min_{edge}_v", least)
    emit("err_max_db", m.worst(errs, "max"))


BENCHES = {"ac_se": ac_se, "ac_diff": ac_diff, "noise_se": noise_se, "noise_diff": noise_diff, "modes": modes,
           "balance": balance, "power": power, "ring": ring, "tran": tran, "iip3": iip3,
           "stab": stab, "pair_match": pair_match, "settle": settle, "compress": compress}


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [DIR]", file=sys.stderr)
        return 2
    where = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not where:
        print("post.py: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](pathlib.Path(where))
    except m.MeasureError as exc:
        print(f"post.py {argv[1]}: cannot measure: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

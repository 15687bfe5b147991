"""Measurement code of the zapduo benches; raises MeasureError, never a stand-in value."""
from __future__ import annotations

import math
import pathlib

import numpy as np
from scipy import signal


class MeasureError(ValueError):
    """Raised when data is missing, garbled or cannot give the figure asked for."""


# Reading ngspice's wrdata files

def read_wrdata(path: str | pathlib.Path) -> dict[str, np.ndarray]:
    """Read a file written by ngspice `wrdata` with `set wr_vecnames` and `set wr_singlescale`.

    The first column is the scale.  A complex vector has two columns under the same name (real,
    imaginary); a real one has one.  Returns {name: array}, the scale under its own name.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    head, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise MeasureError(f"{path}: unreadable number ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(head) or any(len(r) != len(head) for r in rows):
        raise MeasureError(f"{path}: {len(head)} column names but rows of other widths")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    out: dict[str, np.ndarray] = {}
    k = 0
    while k < len(head):
        name = head[k]
        if k + 1 < len(head) and head[k + 1] == name:
            out[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            if name in out:
                raise MeasureError(f"{path}: column {name} twice")
            out[name] = data[:, k]
            k += 1
    return out


def read_ascii_raw(path: str | pathlib.Path) -> dict[str, np.ndarray]:
    """Read a real-valued ngspice ASCII rawfile (`set filetype=ascii`, `write FILE`)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        k_var = lines.index("Variables:")
        k_val = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII rawfile") from None
    if "Flags: real" not in lines[:k_var]:
        raise MeasureError(f"{path}: only real rawfiles are read")
    names = [ln.split()[1] for ln in lines[k_var + 1:k_val]]
    if len(names) != nvar:
        raise MeasureError(f"{path}: {len(names)} variables listed, {nvar} announced")
    toks = " ".join(lines[k_val + 1:]).split()
    if len(toks) != npts * (nvar + 1):
        raise MeasureError(f"{path}: {len(toks)} values for {npts} points of {nvar} variables")
    try:
        vals = np.array(toks, float).reshape(npts, nvar + 1)[:, 1:]
    except ValueError as exc:
        raise MeasureError(f"{path}: unreadable number ({exc})") from None
    return {n: vals[:, k] for k, n in enumerate(names)}


def noise_by_device(raw: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Output noise power density (V^2/Hz) of each device, from the onoise_<device> vectors of a
    .noise run with its summary flag: a vector that extends another one's name by "_..." is a part
    of that device (flicker, thermal, gate resistance ...) and is not counted again."""
    names = [n for n in raw if n.startswith("onoise_") and n != "onoise_spectrum"]
    if not names:
        raise MeasureError("no per-device noise vectors (was the summary flag given?)")
    nameset = set(names)
    totals = {}
    for n in names:
        parts = n.split("_")
        if any("_".join(parts[:k]) in nameset for k in range(2, len(parts))):
            continue
        dev = n[len("onoise_"):]
        for tail in (".nsg13_lv_nmos", ".nsg13_lv_pmos"):
            dev = dev.replace(tail, "")
        totals[dev] = totals.get(dev, 0.0) + raw[n] ** 2
    return totals


def need(d: dict[str, np.ndarray], *names: str) -> list[np.ndarray]:
    """The named vectors of a data set, or a MeasureError naming the missing one."""
    missing = [n for n in names if n not in d]
    if missing:
        raise MeasureError(f"missing vectors: {', '.join(missing)} (have {', '.join(d)})")
    return [d[n] for n in names]


# Small-signal figures

def _finite(*arrays: np.ndarray) -> None:
    for a in arrays:
        a = np.asarray(a)
        if a.size == 0:
            raise MeasureError("empty data")
        if not np.all(np.isfinite(a)):
            raise MeasureError("non-finite data")


def s11(v: np.ndarray, i: np.ndarray, z0: float = 50.0) -> np.ndarray:
    """Reflection at a single-ended port from the port voltage and the current into the port."""
    v, i = np.asarray(v, complex), np.asarray(i, complex)
    _finite(v, i)
    den = v + z0 * i
    if np.any(den == 0):
        raise MeasureError("s11: zero incident wave")
    return (v - z0 * i) / den


def sdd11(va, vb, ia, ib, z0: float = 50.0) -> np.ndarray:
    """Differential-mode reflection of a balanced port (two legs of z0 each, 2*z0 differential),
    from both pin voltages and both currents into the pins, valid for any excitation without
    common-mode incident wave: Sdd11 = ((va-vb) - z0(ia-ib)) / ((va-vb) + z0(ia-ib))."""
    va, vb, ia, ib = (np.asarray(x, complex) for x in (va, vb, ia, ib))
    _finite(va, vb, ia, ib)
    vd, idd = va - vb, ia - ib
    den = vd + z0 * idd
    if np.any(den == 0):
        raise MeasureError("sdd11: zero incident wave")
    return (vd - z0 * idd) / den


def db20(x) -> np.ndarray:
    x = np.abs(np.asarray(x, complex))
    _finite(x)
    if np.any(x <= 0):
        raise MeasureError("db20 of zero")
    return 20.0 * np.log10(x)


def gain_db(vout_p, vout_n, vin) -> np.ndarray:
    """Voltage gain 20 log10 |v(outp) - v(outn)| / |v(input port)|."""
    vin = np.asarray(vin, complex)
    if np.any(np.abs(vin) == 0):
        raise MeasureError("gain: zero input")
    return db20((np.asarray(vout_p, complex) - np.asarray(vout_n, complex)) / vin)


def nf_db(total, source) -> np.ndarray:
    """Noise figure from output noise densities (V/sqrt(Hz)): all of it over the part due to the
    source resistor(s) at 290 K."""
    total, source = np.asarray(total, float), np.asarray(source, float)
    _finite(total, source)
    if total.shape != source.shape:
        raise MeasureError("nf: total and source noise differ in length")
    if np.any(source <= 0) or np.any(total <= 0):
        raise MeasureError("nf: zero noise density")
    if np.any(total < source * (1 - 1e-9)):
        raise MeasureError("nf: total noise below the source's part")
    return 10.0 * np.log10(total ** 2 / source ** 2)


def phase_err_deg(vout_p, vout_n) -> np.ndarray:
    """|180 deg - phase difference| of two outputs meant to be in antiphase."""
    vp, vn = np.asarray(vout_p, complex), np.asarray(vout_n, complex)
    _finite(vp, vn)
    if np.any(np.abs(vp) == 0) or np.any(np.abs(vn) == 0):
        raise MeasureError("phase: zero output")
    diff = np.degrees(np.angle(vp / vn))  # -180 .. 180; antiphase reads +-180
    return 180.0 - np.abs(diff)


def amp_err_db(vout_p, vout_n) -> np.ndarray:
    """|20 log10 |v(outp)| / |v(outn)||."""
    return np.abs(db20(vout_p) - db20(vout_n))


def in_band(freq, lo: float, hi: float) -> np.ndarray:
    """Mask of the points within [lo, hi] (1 ppm of slack); fails if the band holds none."""
    freq = np.asarray(freq, float)
    m = (freq >= lo * (1 - 1e-6)) & (freq <= hi * (1 + 1e-6))
    if not np.any(m):
        raise MeasureError(f"no point in the band {lo:g}..{hi:g} Hz")
    return m


def at_freq(freq, values, f: float):
    """The value at the point nearest f, which must lie within 0.5 % of it."""
    freq = np.asarray(freq, float)
    k = int(np.argmin(np.abs(freq - f)))
    if abs(freq[k] - f) > 0.005 * f:
        raise MeasureError(f"no point near {f:g} Hz")
    return np.asarray(values)[k]


def worst(values, kind: str) -> float:
    """Worst of several figures: kind 'max' (an upper limit) or 'min' (a lower limit)."""
    vals = np.asarray(list(values) if not isinstance(values, np.ndarray) else values, float)
    if vals.size == 0:
        raise MeasureError("worst of nothing")
    _finite(vals)
    if kind == "max":
        return float(np.max(vals))
    if kind == "min":
        return float(np.min(vals))
    raise MeasureError(f"worst: kind {kind!r} is neither max nor min")


# Transient figures

def resample(t, x, dt: float, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Linear interpolation of a transient onto a uniform grid from t0 to t1."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    _finite(t, x)
    if t.shape != x.shape or t.size < 2:
        raise MeasureError("transient: time and values differ in length or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError("transient: time runs backwards")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasureError(f"transient: window {t0:g}..{t1:g} s outside the run {t[0]:g}..{t[-1]:g} s")
    n = int(round((t1 - t0) / dt))
    tu = t0 + dt * np.arange(n)
    return tu, np.interp(tu, t, x)


def tone_phasor(t, x, f: float, t0: float, t1: float, dt: float | None = None) -> complex:
    """Complex amplitude (peak) of the tone f in x over [t0, t1], which should hold whole periods."""
    dt = dt if dt is not None else 1.0 / (f * 64)
    tu, xu = resample(t, x, dt, t0, t1)
    periods = (t1 - t0) * f
    if periods < 1:
        raise MeasureError("tone: window shorter than a period")
    return complex(2.0 / tu.size * np.sum(xu * np.exp(-2j * math.pi * f * tu)))


def period_mean(t, x, f: float, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Mean of x over the one period of f that ends at each point of [t0 + 1/f, t1]: the DC level
    of a node that carries a tone."""
    n = 64
    tu, xu = resample(t, x, 1.0 / (f * n), t0, t1)
    if tu.size <= n:
        raise MeasureError("period mean: window shorter than a period")
    c = np.cumsum(np.concatenate(([0.0], xu)))
    return tu[n - 1:], (c[n:] - c[:-n]) / n


def spectrum_lines(t, x, freqs, t0: float, t1: float, dt: float) -> dict[float, float]:
    """Peak amplitudes at the given frequencies from a rectangular-window DFT over [t0, t1];
    each frequency must fall on a bin of that window (whole periods)."""
    tu, xu = resample(t, x, dt, t0, t1)
    span = tu.size * dt
    out = {}
    for f in freqs:
        cycles = f * span
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasureError(f"spectrum: {f:g} Hz is not on a bin of a {span:g} s window")
        out[f] = abs(2.0 / tu.size * np.sum(xu * np.exp(-2j * math.pi * f * tu)))
    return out


def highpass(t, x, fc: float, t0: float, t1: float, dt: float) -> tuple[np.ndarray, np.ndarray]:
    """Second-order Butterworth high-pass at fc, applied from t0 (where the signal is taken as its
    own reference, so a settled level gives no start-up step) to t1 on a uniform grid."""
    tu, xu = resample(t, x, dt, t0, t1)
    b, a = signal.butter(2, fc, btype="highpass", fs=1.0 / dt)
    return tu, signal.lfilter(b, a, xu - xu[0])


def ring_ratio(t, x, t_kick: float, fc: float = 50e6, pre: float = 100e-9,
               early: tuple[float, float] = (0.0, 20e-9),
               late: tuple[float, float] = (150e-9, 200e-9),
               dt: float = 10e-12, floor: float = 1e-9) -> tuple[float, float]:
    """Late over direct peak-to-peak of a kicked response after a high-pass at fc.

    The filter starts `pre` before the kick; the direct window is `early` after the kick, the late
    one `late` after it.  Returns (ratio, direct_pp).  A direct response at or under `floor` volts
    cannot give a ratio and raises."""
    tu, y = highpass(t, x, fc, t_kick - pre, t_kick + late[1], dt)
    rel = tu - t_kick

    def pp(lo: float, hi: float) -> float:
        m = (rel >= lo) & (rel <= hi)
        if not np.any(m):
            raise MeasureError("ring: empty window")
        return float(np.max(y[m]) - np.min(y[m]))

    direct = pp(*early)
    if not direct > floor:
        raise MeasureError(f"ring: direct response {direct:g} V is at the numerical floor")
    return pp(*late) / direct, direct


def settled_at(t, currents: dict[str, np.ndarray], targets: dict[str, float], t0: float,
               t1: float, tol: float = 0.02) -> dict[str, float]:
    """Relative error of each current's mean over [t0, t1] (whole periods of any tone that is on)
    against its operating-point value; raises if any is off by more than tol, since the bench may
    not measure before the circuit has settled."""
    errs = {}
    for name, target in targets.items():
        if name not in currents:
            raise MeasureError(f"settle: no current {name}")
        if target == 0 or not math.isfinite(target):
            raise MeasureError(f"settle: operating-point current {name} is {target}")
        _, x = resample(t, currents[name], (t1 - t0) / 2000.0, t0, t1)
        errs[name] = abs(float(np.mean(x)) - target) / abs(target)
    bad = {k: v for k, v in errs.items() if v > tol}
    if bad:
        raise MeasureError("not settled over %.4g..%.4g s: %s" % (
            t0, t1, ", ".join(f"{k} off by {100 * v:.1f} %" for k, v in bad.items())))
    return errs


def dbm(amplitude_v: float, r: float = 50.0) -> float:
    """Power in dBm of a sine of the given peak amplitude in r."""
    if not amplitude_v > 0:
        raise MeasureError("dbm of zero amplitude")
    return 10.0 * math.log10(amplitude_v ** 2 / (2 * r) / 1e-3)


def iip3_dbm(t, vout, f1: float, f2: float, pin_dbm: float, t0: float, t1: float,
             dt: float) -> tuple[float, float]:
    """Input third-order intercept from a two-tone output: pin + (P_fund - P_IM3) / 2, with the
    fundamentals and the IM3 products at 2f1-f2 and 2f2-f1 each taken as the weaker of the pair.
    pin_dbm is the input power of one tone.  Returns (iip3_dbm, fund_minus_im3_db)."""
    f_lo, f_hi = 2 * f1 - f2, 2 * f2 - f1
    lines = spectrum_lines(t, vout, [f1, f2, f_lo, f_hi], t0, t1, dt)
    fund = min(lines[f1], lines[f2])
    im3 = max(lines[f_lo], lines[f_hi])
    if not im3 > 0 or not fund > 0:
        raise MeasureError("iip3: zero tone or product")
    delta = 20.0 * math.log10(fund / im3)
    if delta < 10.0:
        raise MeasureError(f"iip3: products only {delta:.1f} dB under the tones; not in the cubic region")
    return pin_dbm + delta / 2.0, delta


def staircase_phasors(t, vin, vout, f: float, t_on: float, t_step: float, n_steps: int,
                      settle: float = 0.5) -> tuple[np.ndarray, np.ndarray]:
    """Tone phasors of input and output on each step of an amplitude staircase: step k spans
    t_on + k t_step .. t_on + (k + 1) t_step and is read over its last (1 - settle) part, which
    must hold whole periods of f.  Returns (input phasors, output phasors)."""
    if n_steps < 3 or not t_step > 0 or not 0 <= settle < 1:
        raise MeasureError(f"staircase: {n_steps} steps of {t_step:g} s, settle {settle:g}")
    span = (1 - settle) * t_step
    if abs(span * f - round(span * f)) > 1e-6 * span * f or round(span * f) < 1:
        raise MeasureError(f"staircase: a {span:g} s window holds no whole number of periods")
    pin, pout = [], []
    for k in range(n_steps):
        t1 = t_on + (k + 1) * t_step
        t0 = t1 - span
        pin.append(tone_phasor(t, vin, f, t0, t1))
        pout.append(tone_phasor(t, vout, f, t0, t1))
    return np.array(pin), np.array(pout)


def p1db_dbm(pin_dbm, gain_db, n_ref: int = 2, ref_tol_db: float = 0.05) -> tuple[float, float]:
    """Input 1 dB compression point of a staircase: the input power at which the gain first falls
    1 dB below its small-signal value (the mean of the first n_ref steps, which must agree within
    ref_tol_db), interpolated linearly between the steps around it.  The input powers must rise
    step by step.  Returns (p1db_dbm, small-signal gain in dB)."""
    pin, g = np.asarray(pin_dbm, float), np.asarray(gain_db, float)
    _finite(pin, g)
    if pin.shape != g.shape or pin.ndim != 1 or pin.size <= n_ref:
        raise MeasureError("p1db: input powers and gains differ in length or are too few")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("p1db: the input power does not rise at every step")
    ref = g[:n_ref]
    if np.ptp(ref) > ref_tol_db:
        raise MeasureError(f"p1db: the first {n_ref} steps differ by {np.ptp(ref):.3g} dB; "
                           "the staircase starts out of the small-signal region")
    g0 = float(np.mean(ref))
    drop = g0 - g
    over = np.nonzero(drop >= 1.0)[0]
    if over.size == 0:
        raise MeasureError(f"p1db: the staircase never reaches 1 dB of compression (most "
                           f"{np.max(drop):.3g} dB at {pin[-1]:.4g} dBm)")
    k = int(over[0])
    if k < n_ref:
        raise MeasureError("p1db: compressed within the small-signal steps")
    frac = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(pin[k - 1] + frac * (pin[k] - pin[k - 1])), g0


# Two-port admittance (input stability)

def y2_from_runs(va1, vb1, ia1, ib1, va2, vb2, ia2, ib2) -> np.ndarray:
    """2x2 admittance matrix of a two-port at every point, from two AC runs with independent
    excitations: port voltages va, vb and currents into the ports ia, ib of run 1 and of run 2.
    I = Y V for both runs at once: Y = [[ia1, ia2], [ib1, ib2]] [[va1, va2], [vb1, vb2]]^-1.
    Returns an array of shape (points, 2, 2); Y[:, 0, 1] is the current into port a per volt at
    port b.  Fails when the two runs' voltages are not independent at some point."""
    cols = [np.asarray(x, complex) for x in (va1, vb1, ia1, ib1, va2, vb2, ia2, ib2)]
    _finite(*cols)
    n = cols[0].shape
    if any(c.ndim != 1 or c.shape != n for c in cols):
        raise MeasureError("y2: the runs' vectors differ in length")
    va1, vb1, ia1, ib1, va2, vb2, ia2, ib2 = cols
    v = np.stack([np.stack([va1, va2], -1), np.stack([vb1, vb2], -1)], -2)
    i = np.stack([np.stack([ia1, ia2], -1), np.stack([ib1, ib2], -1)], -2)
    det = va1 * vb2 - va2 * vb1
    scale = np.maximum(np.abs(va1 * vb2), np.abs(va2 * vb1))
    if np.any(scale == 0) or np.any(np.abs(det) < 1e-9 * scale):
        raise MeasureError("y2: the two runs' port voltages are not independent")
    return i @ np.linalg.inv(v)


def _y2(y) -> np.ndarray:
    y = np.asarray(y, complex)
    if y.ndim != 3 or y.shape[1:] != (2, 2) or y.shape[0] == 0:
        raise MeasureError("not a set of 2x2 admittance matrices")
    _finite(y)
    return y


def y_common_mode(y) -> np.ndarray:
    """Common-mode admittance of a two-port, both ports at one voltage: Y11 + Y12 + Y21 + Y22."""
    y = _y2(y)
    return y.sum(axis=(1, 2))


def y_diff_mode(y) -> np.ndarray:
    """Differential-mode admittance across the two ports, driven in antiphase (current into a per
    volt of va - vb): (Y11 - Y12 - Y21 + Y22) / 4."""
    y = _y2(y)
    return (y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1]) / 4.0


def herm_min_eig(y) -> np.ndarray:
    """Least eigenvalue of the Hermitian part (Y + Y^H)/2 at every point: the least real power
    that the two-port takes for any pair of port voltages of unit norm.  Positive everywhere
    means no passive termination of the ports can draw power out of it."""
    y = _y2(y)
    h = (y + np.conj(np.swapaxes(y, 1, 2))) / 2.0
    return np.linalg.eigvalsh(h)[:, 0]

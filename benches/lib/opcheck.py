"""Operating-point checks of the benches that start a transient from their operating point."""
from __future__ import annotations

import math
import pathlib
import re

import numpy as np

from measure import MeasureError, read_wrdata, settled_at

# M1 (25 fingers of 5.2u) over its replica M1r in lna_bias (two fingers of 5.2u)
MIRROR_RATIO = 12.5
# pair against pair, against the mirror ratio times M1r's current, follower against follower
OP_TOL = 0.05
# M1r against Rs2's current, which the 1:1 PMOS mirror copies into the replica with up to 4.6 %
# of error (the design notes, Operating-point checks)
REPLICA_TOL = 0.10
# pre-kick window against the operating point
WINDOW_TOL = 0.02
# ngspice's fallback when the DC solution fails; printed only on that path
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
# what a log holds once a transient has started
TRAN_STARTED = "Initial Transient Solution"
DEVICES = ("m1", "m2", "fp", "fn", "rep", "m1r")


def check_log(path: str | pathlib.Path) -> None:
    """Raises unless the ngspice log can be read, shows a transient started, and holds no
    transient operating point."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"op check: cannot read the ngspice log {path} ({exc})") from None
    if TRAN_STARTED not in text:
        raise MeasureError(f"op check: {path} shows no transient started from an operating point")
    bad = [ln.strip() for ln in text.splitlines() if TRANSIENT_OP.search(ln)]
    if bad:
        raise MeasureError(f"op check: the DC solution failed and ngspice fell back to a "
                           f"transient operating point ({bad[0]!r} in {path.name})")


def _rel(a: float, b: float) -> float:
    """Difference of two positive currents over their mean."""
    return abs(a - b) / (0.5 * (a + b))


def check_currents(op: dict[str, float]) -> dict[str, float]:
    """M1 and M2 within OP_TOL of each other and of MIRROR_RATIO times M1r's current, M1r within
    REPLICA_TOL of Rs2's current, the two followers within OP_TOL of each other.  op maps m1, m2,
    fp, fn, rep (Rs2) and m1r to amperes; every current must be finite and positive.  Returns each
    comparison's relative difference."""
    missing = [k for k in DEVICES if k not in op]
    if missing:
        raise MeasureError(f"op check: no operating-point current {', '.join(missing)}")
    for k in DEVICES:
        v = op[k]
        if not isinstance(v, (int, float)) or not math.isfinite(v) or not v > 0:
            raise MeasureError(f"op check: current {k} = {v!r} A is not a positive number")
    ref = MIRROR_RATIO * op["m1r"]
    errs = {"m1/m2": _rel(op["m1"], op["m2"]),
            "m1/m1r": _rel(op["m1"], ref),
            "m2/m1r": _rel(op["m2"], ref),
            "m1r/rep": _rel(op["m1r"], op["rep"]),
            "fp/fn": _rel(op["fp"], op["fn"])}
    tol = {"m1/m2": OP_TOL, "m1/m1r": OP_TOL, "m2/m1r": OP_TOL, "m1r/rep": REPLICA_TOL,
           "fp/fn": OP_TOL}
    bad = {k: v for k, v in errs.items() if not v <= tol[k]}
    if bad:
        raise MeasureError("op check: " + ", ".join(f"{k} differ by {100 * v:.1f} %" for k, v in bad.items())
                           + f" (m1 {op['m1']:.4g} A, m2 {op['m2']:.4g} A, {MIRROR_RATIO:g} x m1r "
                           f"{ref:.4g} A, m1r {op['m1r']:.4g} A, rs2 {op['rep']:.4g} A, followers "
                           f"{op['fp']:.4g} and {op['fn']:.4g} A)")
    return errs


def op_currents(op_file: str | pathlib.Path, prefix: str) -> dict[str, float]:
    """The currents op_<prefix>_<device> of an op.dat written by wrdata."""
    data = read_wrdata(op_file)
    out = {}
    for k in DEVICES:
        name = f"op_{prefix}_{k}"
        if name not in data:
            raise MeasureError(f"op check: {op_file} has no {name}")
        out[k] = float(np.real(data[name][0]))
    return out


def check_run(d: pathlib.Path, tran: dict[str, np.ndarray], prefixes, t0: float, t1: float,
              log: str = "run.log") -> dict[str, float]:
    """The whole check of one run folder: the log, each copy's operating point against the design,
    and the currents i_<prefix>_<device> over [t0, t1] against their operating-point values.
    Prints one line per copy and returns the largest relative difference of each kind."""
    check_log(d / log)
    if "time" not in tran:
        raise MeasureError("op check: the transient has no time")
    worst: dict[str, float] = {}
    for p in prefixes:
        op = op_currents(d / "op.dat", p)
        errs = check_currents(op)
        cur = {}
        for k in DEVICES:
            name = f"i_{p}_{k}"
            if name not in tran:
                raise MeasureError(f"op check: the transient has no {name}")
            cur[k] = np.real(tran[name])
            # an @-vector that the transient did not save reads back as one value at every point
            if len(cur[k]) > 1 and np.ptp(cur[k]) == 0:
                raise MeasureError(f"op check: {name} is the same at every time point (not saved in "
                                   f"the transient?)")
        win = settled_at(np.real(tran["time"]), cur, op, t0, t1, WINDOW_TOL)
        for k, v in errs.items():
            worst[k] = max(worst.get(k, 0.0), v)
        worst["window"] = max(worst.get("window", 0.0), max(win.values()))
        print(f"op check ({p}): m1 {1e3 * op['m1']:.4f} mA, m2 {1e3 * op['m2']:.4f} mA, "
              f"{MIRROR_RATIO:g} x m1r {1e3 * MIRROR_RATIO * op['m1r']:.4f} mA, m1r "
              f"{1e6 * op['m1r']:.2f} uA, rs2 {1e6 * op['rep']:.2f} uA, followers "
              f"{1e3 * op['fp']:.4f} and {1e3 * op['fn']:.4f} mA; "
              + ", ".join(f"{k} {100 * v:.2f} %" for k, v in errs.items())
              + f"; window {t0:.4g}..{t1:.4g} s: "
              + ", ".join(f"{k} {100 * v:.3f} %" for k, v in win.items()))
    return worst

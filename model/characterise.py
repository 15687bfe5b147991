"""Block characterisation of zapduo at one corner, for the model (model/zapduo.py)."""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import shutil
import string
import subprocess
import sys
import time

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from netlist import Instance, NetlistError, parse_subckt  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = pathlib.Path(__file__).resolve().parent / "decks"
BOARD = ROOT / "benches" / "board.sp"

FORMAT = "zapduo-characterisation 2"
F_NOISE = 500e6            # the frequency of the noise and the 500 MHz figures
K_BOLTZMANN = 1.380649e-23
C_LOAD = 0.3e-12           # the benches' follower load, per side
DC_TOLERANCE = 1e-3        # the pair's DC current must move less than this between two rounds
DC_ROUNDS = 10             # rounds of pair -> load -> cascode before the DC point counts as failed
V_DRAIN_START = 0.25       # first guess of the drains' DC voltage (the cascode then sets it)
STEP_FINE = 0.5e-3         # +-2 mV sweeps in 0.5 mV steps
SPAN_FINE = 2e-3
STEP_WIDE = 2.5e-3         # +-50 mV sweep in 2.5 mV steps
SPAN_WIDE = 50e-3
TAYLOR_ORDER = 5


class CharError(RuntimeError):
    """A simulation failed, a file is missing or garbled, or a figure is missing or not finite."""


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path

    @classmethod
    def from_env(cls, env: dict[str, str] | None = None) -> "Corner":
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                               "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not env.get(k)]
        if missing:
            raise CharError(f"the corner's environment is incomplete: {', '.join(missing)} not set "
                            "(run as a signoff command bench)")
        header = pathlib.Path(env["SIGNOFF_HEADER"])
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
        for p in (header, netlist):
            if not p.is_file():
                raise CharError(f"{p}: no such file")
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], _number(env["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                   _number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP"), header.resolve(), netlist.resolve())

    @property
    def kelvin(self) -> float:
        return self.temp + 273.15


def _number(text: str, what: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise CharError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(x):
        raise CharError(f"{what}: not finite: {text!r}")
    return x


_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (1.5, 220n, 13.8k, 1meg)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise CharError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def board_dcr(path: pathlib.Path = BOARD) -> float:
    """The choke's DCR from the board model's `.param dcr=...` line."""
    if not path.is_file():
        raise CharError(f"{path}: no such file")
    found = re.findall(r"^\s*\.param\s+dcr\s*=\s*(\S+)", path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise CharError(f"{path}: expected one `.param dcr=...`, found {len(found)}")
    dcr = spice_number(found[0])
    if not dcr > 0:
        raise CharError(f"{path}: dcr must be positive, is {dcr}")
    return dcr


def read_data(path: str | pathlib.Path, names: tuple[str, ...] | list[str] = (), rows: int | None = None
              ) -> dict[str, np.ndarray]:
    """Read a file written by ngspice's wrdata with `set wr_vecnames` and `set wr_singlescale`.

    The first column is the scale (returned as "scale", whatever its name); a complex vector has two
    columns under one name (real, imaginary).  Every name in `names` must be there, with `rows` rows
    when given; every value must be finite.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such data file (did the simulation write it?)")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise CharError(f"{path}: no data rows")
    head, body = lines[0], lines[1:]
    if any(len(r) != len(head) for r in body):
        raise CharError(f"{path}: {len(head)} column names but rows of other widths")
    try:
        data = np.array([[float(x) for x in r] for r in body])
    except ValueError as exc:
        raise CharError(f"{path}: unreadable number ({exc})") from None
    if not np.all(np.isfinite(data)):
        raise CharError(f"{path}: non-finite values")
    out: dict[str, np.ndarray] = {"scale": data[:, 0]}
    k = 1
    while k < len(head):
        name = head[k].lower()
        if name in out:
            raise CharError(f"{path}: column {name} twice")
        if k + 1 < len(head) and head[k + 1].lower() == name:
            out[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            out[name] = data[:, k]
            k += 1
    missing = [n for n in names if n.lower() not in out]
    if missing:
        raise CharError(f"{path}: missing vectors {', '.join(missing)}")
    if rows is not None and len(body) != rows:
        raise CharError(f"{path}: {len(body)} rows, {rows} expected")
    return out


@dataclasses.dataclass
class PairMap:
    m1: list[Instance]
    m2: list[Instance]
    gate1: str
    gate2: str
    rg1: Instance
    rg2: Instance
    ccc1: list[Instance]
    ccc2: list[Instance]
    switch: list[Instance]


def map_pair(text: str, name: str = "lna_pair") -> PairMap:
    """Assign the pair's (possibly extracted and renumbered) instances to M1 and M2 by their nets.

    Ports, in the order of the architecture: ina inb da db vbn se vdd vss.  M1 is every transistor
    with a diffusion on da, M2 every one with a diffusion on db; the other diffusion must be the own
    pin (INA for M1, INB for M2) and all of one device's fingers must share one gate net.  The gate
    resistors join that gate net to vbn; the cross-coupling capacitors join it to the opposite pin;
    the switch's fingers sit between INB and VSS with their gate on neither device's gate net.
    """
    ports, insts = parse_subckt(text, name)
    if len(ports) != 8:
        raise CharError(f"{name} has {len(ports)} ports, 8 expected (ina inb da db vbn se vdd vss)")
    ina, inb, da, db, vbn, _se, _vdd, vss = ports
    mos = [i for i in insts if i.kind == "mos"]

    def device(drain: str, pin: str, label: str) -> tuple[list[Instance], str]:
        fingers = [i for i in mos if drain in (i.nodes[0], i.nodes[2])]
        if not fingers:
            raise CharError(f"{label}: no transistor has a diffusion on {drain}")
        gates = {i.nodes[1] for i in fingers}
        if len(gates) != 1:
            raise CharError(f"{label}: its fingers have gates on {sorted(gates)}, one net expected")
        for i in fingers:
            other = i.nodes[2] if i.nodes[0] == drain else i.nodes[0]
            if other != pin:
                raise CharError(f"{label}: {i.name} joins {drain} to {other}, not to {pin}")
        gate = gates.pop()
        if gate in ports:
            raise CharError(f"{label}: its gate is on port {gate}, an inner net expected")
        return fingers, gate

    m1, g1 = device(da, ina, "M1")
    m2, g2 = device(db, inb, "M2")
    if g1 == g2:
        raise CharError(f"M1 and M2 share the gate net {g1}")
    if len(m1) != len(m2):
        raise CharError(f"M1 has {len(m1)} fingers and M2 {len(m2)}")

    def one_resistor(gate: str, label: str) -> Instance:
        found = [i for i in insts if i.kind == "res" and set(i.nodes[:2]) == {gate, vbn}]
        if len(found) != 1:
            raise CharError(f"{label}: {len(found)} resistors between {gate} and {vbn}, one expected")
        return found[0]

    ccc1 = [i for i in insts if i.kind == "cap" and set(i.nodes[:2]) == {g1, inb}]
    ccc2 = [i for i in insts if i.kind == "cap" and set(i.nodes[:2]) == {g2, ina}]
    if not ccc1 or not ccc2:
        raise CharError("the cross-coupling capacitors (gate of M1 to INB, gate of M2 to INA) are not both there")
    switch = [i for i in mos if {i.nodes[0], i.nodes[2]} == {inb, vss} and i.nodes[1] not in (g1, g2)]
    if not switch:
        raise CharError("no switch finger between INB and VSS")
    return PairMap(m1, m2, g1, g2, one_resistor(g1, "Rg1"), one_resistor(g2, "Rg2"), ccc1, ccc2, switch)


def map_cascode(text: str, name: str = "lna_cascode") -> dict[str, dict[str, list[Instance]]]:
    """Each side's groups by their nets: a transistor with a diffusion on da is an output group when
    its other diffusion is oa and a dump group when it is vdd.  Ports: da db oa ob vcas gs vdd vss."""
    ports, insts = parse_subckt(text, name)
    if len(ports) != 8:
        raise CharError(f"{name} has {len(ports)} ports, 8 expected (da db oa ob vcas gs vdd vss)")
    da, db, oa, ob, _vcas, _gs, vdd, _vss = ports
    mos = [i for i in insts if i.kind == "mos"]
    sides = {}
    for side, src, out in (("a", da, oa), ("b", db, ob)):
        on = [i for i in mos if src in (i.nodes[0], i.nodes[2])]
        other = {i.name: i.nodes[2] if i.nodes[0] == src else i.nodes[0] for i in on}
        groups = {"out": [i for i in on if other[i.name] == out], "dump": [i for i in on if other[i.name] == vdd]}
        stray = [i.name for i in on if other[i.name] not in (out, vdd)]
        if stray or not groups["out"] or not groups["dump"]:
            raise CharError(f"{name}: side {side} needs groups from {src} to {out} and to {vdd} only "
                            f"(found {len(groups['out'])}, {len(groups['dump'])}; others: {stray})")
        sides[side] = groups
    return sides


@dataclasses.dataclass
class FollowerSide:
    sf: list[Instance]      # the follower's fingers: drain at vdd, source at the output
    tail: list[Instance]    # its tail: drain at the output, gate at vtail, source at vss
    rbias: list[Instance]   # gate bias resistor from vsf to the follower gate, in series pieces
    cac: list[Instance]     # coupling capacitor from the input to the follower gate


def series_chain(insts: list[Instance], start: str, end: str, what: str) -> list[Instance]:
    """The resistors in series from net `start` to net `end`: every net between them joins two
    resistor ends and nothing else but capacitors (an extraction's wiring)."""
    res = [i for i in insts if i.kind == "res"]
    touch: dict[str, int] = {}
    for i in insts:
        if i.kind != "cap":
            for n in set(i.nodes[:2] if i.kind == "res" else i.nodes):
                touch[n] = touch.get(n, 0) + 1
    chain, net, used = [], start, set()
    while net != end:
        step = [i for i in res if i.name not in used and net in i.nodes[:2]]
        if len(step) != 1 or (net != start and touch.get(net, 0) != 2):
            raise CharError(f"{what}: no single series path of resistors from {start} to {end}")
        chain.append(step[0])
        used.add(step[0].name)
        a, b = step[0].nodes[:2]
        net = b if a == net else a
    return chain


def map_follower(text: str, name: str = "lna_follower") -> dict[str, FollowerSide]:
    """The follower's devices per side by their nets.  Ports: oa ob outp outn vsf vtail vdd vss."""
    ports, insts = parse_subckt(text, name)
    if len(ports) != 8:
        raise CharError(f"{name} has {len(ports)} ports, 8 expected (oa ob outp outn vsf vtail vdd vss)")
    oa, ob, outp, outn, vsf, vtail, vdd, vss = ports
    mos = [i for i in insts if i.kind == "mos"]

    def some(found: list[Instance], what: str) -> list[Instance]:
        if not found:
            raise CharError(f"{name}: no instance found for {what}")
        return found

    sides = {}
    for side, vin, vout in (("a", oa, outp), ("b", ob, outn)):
        sf = some([i for i in mos if {i.nodes[0], i.nodes[2]} == {vdd, vout}], f"the follower of {vout}")
        gates = {i.nodes[1] for i in sf}
        if len(gates) != 1:
            raise CharError(f"{name}: the follower of {vout} has its fingers' gates on {sorted(gates)}")
        gate = gates.pop()
        tail = some([i for i in mos if {i.nodes[0], i.nodes[2]} == {vout, vss} and i.nodes[1] == vtail],
                    f"the tail of {vout}")
        rbias = series_chain(insts, gate, vsf, f"{name}: the gate bias resistor of {vout}")
        cac = some([i for i in insts if i.kind == "cap" and set(i.nodes[:2]) == {vin, gate}],
                   f"the coupling capacitor of {vout}")
        sides[side] = FollowerSide(sf, tail, rbias, cac)
    return sides


def slope_at(x: np.ndarray, y: np.ndarray, x0: float) -> float:
    """dy/dx at x0 from a quadratic least-squares fit (a +-2 mV sweep)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or len(x) != len(y):
        raise CharError(f"a slope needs three points or more ({len(x)} x, {len(y)} y)")
    c = np.polyfit(x - x0, y, 2)
    return _finite(float(c[1]), "slope")


def taylor_fit(v: np.ndarray, i: np.ndarray, order: int = TAYLOR_ORDER) -> tuple[float, float, float, float]:
    """(I0, g, a2, a3) of a least-squares polynomial of `order` in v (v = 0 at the operating point)."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if len(v) < order + 2 or len(v) != len(i):
        raise CharError(f"a polynomial of order {order} needs more than {order + 1} points, got {len(v)}")
    scale = float(np.max(np.abs(v)))
    if not scale > 0:
        raise CharError("the sweep has no span")
    c = np.polynomial.polynomial.polyfit(v / scale, i, order)
    coef = [c[k] / scale**k for k in range(4)]
    return tuple(_finite(float(x), "Taylor coefficient") for x in coef)


def gate_node(f: float, y: complex) -> tuple[float, float]:
    """(rg, cg) of a gate node seen as rg || cg from its admittance y at frequency f."""
    if not (y.real > 0 and f > 0):
        raise CharError(f"gate node admittance {y} at {f} Hz: no positive conductance")
    return 1.0 / y.real, y.imag / (2 * math.pi * f)


def divider(f: np.ndarray, rg: float, ccc: float, cg: float) -> np.ndarray:
    """alpha(f) = j w rg ccc / (1 + j w rg cg)."""
    jw = 2j * math.pi * np.asarray(f, float)
    return jw * rg * ccc / (1 + jw * rg * cg)


def fit_divider(f: np.ndarray, alpha: np.ndarray, rg: float) -> tuple[float, float]:
    """(ccc, cg) of alpha(f) = j w rg ccc/(1 + j w rg cg) with rg known: a linear least-squares start
    (alpha/(j w rg) = ccc - cg alpha) refined on the relative complex error."""
    f, alpha = np.asarray(f, float), np.asarray(alpha, complex)
    if len(f) < 3 or len(f) != len(alpha) or not rg > 0:
        raise CharError("the divider fit needs three frequencies or more and rg > 0")
    jw = 2j * math.pi * f
    lhs = alpha / (jw * rg)
    a = np.column_stack([np.ones_like(alpha), -alpha])
    a_ri = np.vstack([a.real, a.imag])
    b_ri = np.concatenate([lhs.real, lhs.imag])
    # unweighted: every row is a capacitance, of the size of ccc at every frequency
    (ccc0, cg0), *_ = np.linalg.lstsq(a_ri, b_ri, rcond=None)
    if not (ccc0 > 0 and cg0 > 0):
        raise CharError(f"the divider fit found no positive start (ccc {ccc0}, cg {cg0})")

    def resid(p):
        e = (divider(f, rg, p[0] * ccc0, p[1] * cg0) - alpha) / np.abs(alpha)
        return np.concatenate([e.real, e.imag])

    sol = optimize.least_squares(resid, [1.0, 1.0])
    if not (sol.success and np.all(sol.x > 0)):
        raise CharError(f"the divider fit did not converge to positive values: {sol.message} {sol.x}")
    return _finite(sol.x[0] * ccc0, "ccc"), _finite(sol.x[1] * cg0, "cg")


def single_pole(f: np.ndarray, a0: float, fp: float) -> np.ndarray:
    return a0 / (1 + 1j * np.asarray(f, float) / fp)


def fit_single_pole(f: np.ndarray, a: np.ndarray) -> tuple[float, float]:
    """(a0, f_p) of A(f) = a0/(1 + j f/f_p): a linear start (A = a0 - j (f/f_p) A) refined on the
    relative complex error."""
    f, a = np.asarray(f, float), np.asarray(a, complex)
    if len(f) < 3 or len(f) != len(a):
        raise CharError("the single-pole fit needs three frequencies or more")
    # Re: Re(A) = a0 + (f/fp) Im(A);  Im: Im(A) = -(f/fp) Re(A)
    m = np.vstack([np.column_stack([np.ones_like(f), f * a.imag]),
                   np.column_stack([np.zeros_like(f), -f * a.real])])
    rhs = np.concatenate([a.real, a.imag])
    w = 1 / np.abs(np.concatenate([a, a]))
    (a00, inv_fp), *_ = np.linalg.lstsq(m * w[:, None], rhs * w, rcond=None)
    if not (a00 > 0 and inv_fp > 0):
        raise CharError(f"the single-pole fit found no pole (a0 {a00}, 1/f_p {inv_fp})")
    fp0 = 1 / inv_fp

    def resid(p):
        e = (single_pole(f, p[0] * a00, p[1] * fp0) - a) / np.abs(a)
        return np.concatenate([e.real, e.imag])

    sol = optimize.least_squares(resid, [1.0, 1.0])
    if not (sol.success and np.all(sol.x > 0)):
        raise CharError(f"the single-pole fit did not converge to positive values: {sol.message} {sol.x}")
    return _finite(sol.x[0] * a00, "a0"), _finite(sol.x[1] * fp0, "f_p")


def _finite(x: float, what: str) -> float:
    if not math.isfinite(x):
        raise CharError(f"{what} is not finite ({x})")
    return x


KEYS = {
    "bias": ["vbn", "vcas", "vsf", "vtail"],
    "pair": ["id1", "id2", "vda", "vdb", "g1", "g2", "gmb1", "gmb2", "gds1", "gds2",
             "a2_1", "a3_1", "a2_2", "a3_2", "b2_1", "b3_1", "b2_2", "b3_2", "ccc", "cg", "rg", "ccc2", "cg2", "rg2", "cgs", "cgs2",
             "cgd", "cgd2", "alpha_500_re", "alpha_500_im", "c_pin_se", "g_pin_se", "c_pin_diff", "g_pin_diff",
             "c_da", "c_db", "r_on", "c_off", "gamma1", "gamma2", "s_rg"],
    "cascode": ["g_in", "c_in", "beta_500_re", "beta_500_im", "c_out", "gds", "y_x_re", "y_x_im", "t_x_re",
                "t_x_im"],
    "low_gain": ["k", "k_diff", "y_x_re", "y_x_im", "t_x_re", "t_x_im", "beta_500_re", "beta_500_im", "g_in",
                 "c_in", "c_out", "gds", "s_out", "s_dump", "rl_a", "rl_b", "c_a", "c_b", "vda", "vdb", "vo_a",
                 "vo_b", "io_a", "io_b"],
    "load": ["rl_a", "rl_b", "c_a", "c_b", "vo_a", "vo_b"],
    "follower": ["a0", "f_p", "c_in", "vn2_sf", "vn2_tail", "vn2_bias", "i_tail", "r_out"],
}
# the output stage's two-tone runs, left out of a small-signal characterisation
KEYS_TWO_TONE = {"output_stage": ["t1_re", "t1_im", "t3_re", "t3_im", "itone", "f1", "f2"],
                 "low_gain": ["t1_re", "t1_im", "t3_re", "t3_im"]}


def validate(doc: dict) -> None:
    """Raise CharError unless doc is a complete characterisation: the format, the corner, every key
    of every block as a finite number, noise_f, and an optional "extra" of finite numbers or text."""
    if not isinstance(doc, dict):
        raise CharError("the characterisation is not a JSON object")
    if doc.get("format") != FORMAT:
        raise CharError(f"format is {doc.get('format')!r}, {FORMAT!r} expected")
    corner = doc.get("corner")
    if not isinstance(corner, dict):
        raise CharError("corner: missing")
    for k in ("name", "process"):
        if not isinstance(corner.get(k), str) or not corner[k]:
            raise CharError(f"corner.{k}: missing")
    for k in ("vdd", "temp"):
        _check_number(corner.get(k), f"corner.{k}")
    two_tone = doc.get("two_tone", True)
    if not isinstance(two_tone, bool):
        raise CharError("two_tone: not true or false")
    blocks = list(KEYS.items()) + (list(KEYS_TWO_TONE.items()) if two_tone else [])
    if not two_tone and "output_stage" in doc:
        raise CharError("output_stage: present in a small-signal characterisation")
    for block, keys in blocks:
        sec = doc.get(block)
        if not isinstance(sec, dict):
            raise CharError(f"{block}: missing")
        for k in keys:
            _check_number(sec.get(k), f"{block}.{k}")
    _check_number(doc.get("noise_f"), "noise_f")
    extra = doc.get("extra", {})
    if not isinstance(extra, dict):
        raise CharError("extra: not an object")
    for k, v in extra.items():
        if not isinstance(v, str):
            _check_number(v, f"extra.{k}")


def _check_number(x, what: str) -> None:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise CharError(f"{what}: missing or not a number ({x!r})")
    if not math.isfinite(x):
        raise CharError(f"{what}: not finite ({x})")


def write_json(doc: dict, path: str | pathlib.Path) -> None:
    """Validate, then write (the file is written only when the document is complete)."""
    validate(doc)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc, indent=1, allow_nan=False) + "\n")


# How the figures were taken, for the reader of the JSON (under "extra").
METHODS = {
    "method_dc": "blocks alone, joined by ideal sources: pair (pins to VSS through the choke DCR) -> load "
                 "(pair currents pulled) -> cascode (same currents, oa/ob at the load's output) -> drains, "
                 "until the pair current moves < 0.1 %",
    "method_g": "DC sweep of vbn +-2 mV (gate follows vbn through Rg at DC), pins and drains held; SE",
    "method_gmb": "-(dId/dVs) - g - gds, the pin swept +-2 mV, gate and drain fixed",
    "method_taylor": "5th-order least-squares polynomial of Id over vbn +-50 mV, coefficients at the operating point",
    "method_alpha": "i_d/(g v_pin) from the opposite pin, own pin and drain AC-grounded, SE; rg = 1/Re(Y_gate) "
                    "at 100 kHz (1 A into the gate net); ccc, cg fitted over 1 MHz-2 GHz with rg held",
    "method_cgs": "v_gate/v_own_pin (opposite pin, drain, vbn AC-grounded) fitted to j w rg cgs/(1 + j w rg cg') "
                  "over 1 MHz-2 GHz with rg held",
    "method_pins": "Y at the pin with the drains AC-grounded; c_pin_se, c_pin_diff: INA; c_off: INB in DIFF "
                   "(off switch, M2's source, wiring)",
    "method_gamma": "sum of the drain-current noise of the instances on da (db) at 500 MHz over 4kTg; pins, "
                    "drains and vbn AC-grounded, gates through Rg and Ccc as in the circuit; T the corner's",
    "method_s_rg": "gate resistor's drain-current noise over |i_d/i_gate|^2 of the gate injection run",
    "method_cascode": "side A; Y_in at da with oa AC-grounded; beta = i(oa)/i(da); c_out and gds (its own, "
                      "1 MHz) at oa with da AC-grounded; y_x, t_x: the current into da and into oa per volt at "
                      "db, from da alone less da and db in antiphase (the gate nets go, gd are shared and fed "
                      "through 200 kohm, so they follow the sides' common mode)",
    "method_low_gain": "gs high: cascode -> load rounds with the pair's dc current pulled from da, db until the "
                       "current into oa, ob moves < 0.1 %; k = (g_in - Re(beta*y_in))/(g_in - gds), beta = "
                       "i(oa)/i(da) at 500 MHz with oa held, gds at oa with da held (1 MHz); the load and the "
                       "output stage's two-tone at that point",
    "method_cascode_noise": "gs high, da, db and oa, ob held: s_out the channel-current noise at oa of the "
                            "groups between da and oa, s_dump at vdd of those between da and vdd, 500 MHz",
    "method_follower": "side A (side B under follower_b_*); inputs held by ideal sources (AC-grounded for "
                       "noise and r_out); noise referred to the input by |A_f(500 MHz)|; vn2_bias = rhigh + "
                       "C_ac's series resistance; r_out = 1/Re(Y_out) at 10 MHz",
}


# The figures that the command bench prints: name, (block, key), scale.
FIGURES = [
    ("id1_ma", ("pair", "id1"), 1e3), ("id2_ma", ("pair", "id2"), 1e3),
    ("g1_ms", ("pair", "g1"), 1e3), ("g2_ms", ("pair", "g2"), 1e3),
    ("gmb1_ms", ("pair", "gmb1"), 1e3), ("gds1_ms", ("pair", "gds1"), 1e3),
    ("alpha_500_re", ("pair", "alpha_500_re"), 1), ("alpha_500_im", ("pair", "alpha_500_im"), 1),
    ("ccc_pf", ("pair", "ccc"), 1e12), ("cg_pf", ("pair", "cg"), 1e12), ("cgs_ff", ("pair", "cgs"), 1e15),
    ("rg_kohm", ("pair", "rg"), 1e-3),
    ("c_pin_se_ff", ("pair", "c_pin_se"), 1e15), ("c_pin_diff_ff", ("pair", "c_pin_diff"), 1e15),
    ("r_on_ohm", ("pair", "r_on"), 1), ("gamma1", ("pair", "gamma1"), 1), ("gamma2", ("pair", "gamma2"), 1),
    ("rl_a_ohm", ("load", "rl_a"), 1), ("vo_a_v", ("load", "vo_a"), 1),
    ("cascode_g_in_ms", ("cascode", "g_in"), 1e3),
    ("k_low", ("low_gain", "k"), 1), ("cascode_g_in_low_ms", ("low_gain", "g_in"), 1e3),
    ("cascode_c_in_low_ff", ("low_gain", "c_in"), 1e15), ("vda_low_v", ("low_gain", "vda"), 1),
    ("vo_a_low_v", ("low_gain", "vo_a"), 1),
    ("follower_a0", ("follower", "a0"), 1), ("follower_f_p_ghz", ("follower", "f_p"), 1e-9),
    ("vn_sf_nv", ("follower", "vn2_sf"), None), ("vn_tail_nv", ("follower", "vn2_tail"), None),
]


def figures(doc: dict) -> list[str]:
    """`name = number` lines of a few figures of a validated characterisation (noise as nV/rtHz)."""
    validate(doc)
    lines = []
    for name, (block, key), scale in FIGURES:
        x = doc[block][key]
        value = math.sqrt(x) * 1e9 if scale is None else x * scale
        lines.append(f"{name} = {value:.6g}")
    g1 = doc["pair"]["g1"]
    lines.append(f"gm_over_id1 = {g1 / doc['pair']['id1']:.6g}")
    lines.append(f"eta1 = {doc['pair']['gmb1'] / g1:.6g}")
    return lines


_BAD = re.compile(r"\berror\b|aborted|timestep too small|transient op|singular matrix|"
                  r"gmin stepping failed|source stepping failed|no convergence", re.I)


class Sim:
    """Writes decks from model/decks/ into one folder and runs them there, one at a time."""

    def __init__(self, corner: Corner, folder: pathlib.Path, log=sys.stdout):
        self.corner = corner
        self.folder = folder
        self.log = log
        self.times: list[tuple[str, float]] = []
        if shutil.which("ngspice") is None:
            raise CharError("ngspice is not installed")
        pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        init = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not init.is_file():
            raise CharError(f"the kit's ngspice start-up file is missing: {init}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
        self.env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")

    def run(self, template: str, name: str, **values) -> pathlib.Path:
        """Fill model/decks/<template>.sp, write it as <name>.sp and run it; returns the folder."""
        src = DECKS / f"{template}.sp"
        if not src.is_file():
            raise CharError(f"{src}: no such deck template")
        try:
            body = string.Template(src.read_text()).substitute(
                {k: (f"{v:.12g}" if isinstance(v, float) else str(v)) for k, v in values.items()})
        except (KeyError, ValueError) as exc:
            raise CharError(f"{src.name}: a value is missing for {exc}") from None
        c = self.corner
        # noopiter: the operating point starts with gmin stepping; a drawn rhigh chain's inner
        # nodes make the plain first Newton step singular, with the same solution after it
        deck = (f"* zapduo characterisation: {name} at corner {c.name} (from model/decks/{src.name})\n"
                f".include {c.header}\n.include {c.netlist}\n.options noopiter\n" + body)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        t0 = time.monotonic()
        try:
            out = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=self.env,
                                 capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise CharError(f"{path}: ngspice did not finish in 600 s") from None
        dt = time.monotonic() - t0
        self.times.append((name, dt))
        text = out.stdout + out.stderr
        (self.folder / f"{name}.log").write_text(text)
        bad = [ln.strip() for ln in text.splitlines() if _BAD.search(ln)]
        if out.returncode != 0 or bad:
            raise CharError(f"{path}: ngspice failed (exit {out.returncode}): "
                            + ("; ".join(bad[:5]) or text[-800:]))
        print(f"char: {name} ran in {dt:.2f} s", file=self.log)
        return self.folder

    def data(self, file: str, names=(), rows: int | None = None) -> dict[str, np.ndarray]:
        return read_data(self.folder / file, names, rows)


def _at(d: dict[str, np.ndarray], name: str) -> complex | float:
    """The single value of a one-row data set."""
    v = d[name]
    if len(v) != 1:
        raise CharError(f"{name}: {len(v)} rows, one expected")
    return v[0].item()


def run_bias(sim: Sim) -> dict[str, float]:
    sim.run("bias", "bias", board=BOARD)
    d = sim.data("bias.dat", ["v(vbn)", "v(vcas)", "v(vsf)", "v(vtail)", "v(ibias)"], rows=1)
    return {k: _at(d, f"v({k})") for k in ("vbn", "vcas", "vsf", "vtail", "ibias")}


def run_dc(sim: Sim, bias: dict, dcr: float) -> dict:
    """Rounds of pair -> load -> cascode until the pair's SE current moves < DC_TOLERANCE."""
    vda = vdb = V_DRAIN_START
    prev = None
    for k in range(1, DC_ROUNDS + 1):
        sim.run("pair_dc", f"pair_dc.{k}", vbn=bias["vbn"], dcr=dcr, vda=vda, vdb=vdb)
        p = sim.data("pair_dc.dat", ["i(vda_s)", "i(vdb_s)", "v(ina_s)", "v(inb_s)", "i(vda_d)", "i(vdb_d)",
                                     "v(ina_d)", "v(inb_d)"], rows=1)
        pair = {"id1": -_at(p, "i(vda_s)"), "id2": -_at(p, "i(vdb_s)"), "v_ina": _at(p, "v(ina_s)"),
                "v_inb": _at(p, "v(inb_s)"), "id1_diff": -_at(p, "i(vda_d)"), "id2_diff": -_at(p, "i(vdb_d)"),
                "v_ina_diff": _at(p, "v(ina_d)"), "v_inb_diff": _at(p, "v(inb_d)"), "vda": vda, "vdb": vdb}
        for key in ("id1", "id2", "id1_diff", "id2_diff"):
            if not pair[key] > 0:
                raise CharError(f"pair_dc.{k}: {key} = {pair[key]} A, the pair carries no current")
        sim.run("load", f"load.{k}", tag="", ia=pair["id1"], ib=pair["id2"], fn=F_NOISE)
        lo = sim.data("load_op.dat", ["v(oa)", "v(ob)"], rows=1)
        vo_a, vo_b = _at(lo, "v(oa)"), _at(lo, "v(ob)")
        sim.run("cascode_dc", f"cascode_dc.{k}", tag="", gs=GS_HIGH, vcas=bias["vcas"], ia=pair["id1"],
                ib=pair["id2"], voa=vo_a, vob=vo_b)
        c = sim.data("cascode_dc.dat", ["v(da)", "v(db)", "i(voa)", "i(vob)"], rows=1)
        moved = None if prev is None else max(abs(pair["id1"] / prev["id1"] - 1), abs(pair["id2"] / prev["id2"] - 1))
        print(f"char: round {k}: id1 {pair['id1'] * 1e3:.5f} mA, id2 {pair['id2'] * 1e3:.5f} mA at da "
              f"{vda:.5f} V, db {vdb:.5f} V" + ("" if moved is None else f"; moved {moved * 100:.4f} %"),
              file=sim.log)
        if moved is not None and moved < DC_TOLERANCE:
            return {"pair": pair, "rounds": k, "moved": moved, "vo_a": vo_a, "vo_b": vo_b,
                    "cas_vda": _at(c, "v(da)"), "cas_vdb": _at(c, "v(db)")}
        prev = pair
        vda, vdb = _at(c, "v(da)"), _at(c, "v(db)")
    raise CharError(f"the pair's DC current still moved {moved * 100:.3f} % after {DC_ROUNDS} rounds")


def _sweep(sim: Sim, file: str, names: list[str], points: int) -> dict[str, np.ndarray]:
    return sim.data(file, names, rows=points)


def run_pair(sim: Sim, corner: Corner, bias: dict, dc: dict, pmap: PairMap) -> tuple[dict, dict]:
    pd = dc["pair"]
    n_fine = int(round(2 * SPAN_FINE / STEP_FINE)) + 1
    n_wide = int(round(2 * SPAN_WIDE / STEP_WIDE)) + 1
    vbn = bias["vbn"]
    v = dict(vbn=vbn, v_ina=pd["v_ina"], v_inb=pd["v_inb"], vda=pd["vda"], vdb=pd["vdb"],
             gate1=pmap.gate1, gate2=pmap.gate2, fn=F_NOISE, step_f=STEP_FINE, step_w=STEP_WIDE,
             vbn_f0=vbn - SPAN_FINE, vbn_f1=vbn + SPAN_FINE + STEP_FINE / 10,
             vbn_w0=vbn - SPAN_WIDE, vbn_w1=vbn + SPAN_WIDE + STEP_WIDE / 10)
    for key, node in (("vina", "v_ina"), ("vinb", "v_inb"), ("vda", "vda"), ("vdb", "vdb")):
        v[f"{key}0"] = pd[node] - SPAN_FINE
        v[f"{key}1"] = pd[node] + SPAN_FINE + STEP_FINE / 10
    for key, node in (("vina", "v_ina"), ("vinb", "v_inb")):
        v[f"{key}_w0"] = pd[node] - SPAN_WIDE
        v[f"{key}_w1"] = pd[node] + SPAN_WIDE + STEP_WIDE / 10
    sim.run("pair_se", "pair_se", **v)
    g1n, g2n = f"v(xp.{pmap.gate1})", f"v(xp.{pmap.gate2})"

    op = sim.data("pair_op.dat", ["i(vda)", "i(vdb)", g1n, g2n], rows=1)
    id1, id2 = -_at(op, "i(vda)"), -_at(op, "i(vdb)")
    for key, x in (("id1", id1), ("id2", id2)):
        if abs(x / pd[key] - 1) > 1e-3:
            raise CharError(f"pair_se: {key} {x} A with the pins held, {pd[key]} A through the DCR")

    fine = _sweep(sim, "pair_vbn_fine.dat", ["i(vda)", "i(vdb)"], n_fine)
    g1 = slope_at(fine["scale"], -fine["i(vda)"], vbn)
    g2 = slope_at(fine["scale"], -fine["i(vdb)"], vbn)
    wide = _sweep(sim, "pair_vbn_wide.dat", ["i(vda)", "i(vdb)"], n_wide)
    t1 = taylor_fit(wide["scale"] - vbn, -wide["i(vda)"])
    t2 = taylor_fit(wide["scale"] - vbn, -wide["i(vdb)"])
    # against the source (gate at vbn, drain held): the common-gate drive, body and vds with it
    ws1 = _sweep(sim, "pair_vina_wide.dat", ["i(vda)"], n_wide)
    ws2 = _sweep(sim, "pair_vinb_wide.dat", ["i(vdb)"], n_wide)
    s1 = taylor_fit(ws1["scale"] - pd["v_ina"], -ws1["i(vda)"])
    s2 = taylor_fit(ws2["scale"] - pd["v_inb"], -ws2["i(vdb)"])
    sd = _sweep(sim, "pair_vda.dat", ["i(vda)"], n_fine)
    gds1 = slope_at(sd["scale"], -sd["i(vda)"], pd["vda"])
    sd = _sweep(sim, "pair_vdb.dat", ["i(vdb)"], n_fine)
    gds2 = slope_at(sd["scale"], -sd["i(vdb)"], pd["vdb"])
    ss = _sweep(sim, "pair_vina.dat", ["i(vda)", "i(vina)"], n_fine)
    gmb1 = -slope_at(ss["scale"], -ss["i(vda)"], pd["v_ina"]) - g1 - gds1
    ss = _sweep(sim, "pair_vinb.dat", ["i(vdb)", "i(vinb)"], n_fine)
    gmb2 = -slope_at(ss["scale"], -ss["i(vdb)"], pd["v_inb"]) - g2 - gds2
    g_inb = slope_at(ss["scale"], -ss["i(vinb)"], pd["v_inb"])      # current into INB per volt
    g_sw = g_inb - (g2 + gmb2 + gds2)
    if not g_sw > 0:
        raise CharError(f"pair_se: INB's DC conductance {g_inb} S is not above M2's own {g2 + gmb2 + gds2} S")
    r_on = 1 / g_sw

    w = 2 * math.pi * F_NOISE
    # alpha: drain current per volt at the opposite pin over g (the pin source is 1 V)
    sw_b = sim.data("pair_inb_sweep.dat", ["i(vda)", g1n, g2n])
    sw_a = sim.data("pair_ina_sweep.dat", ["i(vdb)", g1n, g2n])
    if len(sw_a["scale"]) != len(sw_b["scale"]):
        raise CharError("pair_se: the two AC sweeps differ in length")
    alpha1_f, alpha2_f = -sw_b["i(vda)"] / g1, -sw_a["i(vdb)"] / g2
    fb = sim.data("pair_inb_fn.dat", ["i(vda)", "i(vinb)"], rows=1)
    fa = sim.data("pair_ina_fn.dat", ["i(vdb)", "i(vina)"], rows=1)
    alpha1, alpha2 = -_at(fb, "i(vda)") / g1, -_at(fa, "i(vdb)") / g2
    y_ina_se, y_inb_se = -_at(fa, "i(vina)"), -_at(fb, "i(vinb)")
    dda = sim.data("pair_da_fn.dat", ["i(vda)", g1n], rows=1)
    ddb = sim.data("pair_db_fn.dat", ["i(vdb)", g2n], rows=1)
    c_da = (-_at(dda, "i(vda)")).imag / w
    c_db = (-_at(ddb, "i(vdb)")).imag / w

    gates = {}
    for n, node, drain in ((1, g1n, "i(vda)"), (2, g2n, "i(vdb)")):
        lf = sim.data(f"pair_g{n}_lf.dat", [node], rows=3)
        rg, _ = gate_node(lf["scale"][0], 1 / lf[node][0])       # 100 kHz
        _, cg_node = gate_node(lf["scale"][-1], 1 / lf[node][-1])  # 1 MHz
        fn = sim.data(f"pair_g{n}_fn.dat", [node, drain], rows=1)
        gates[n] = {"rg": rg, "cg_node": cg_node, "h_500": -_at(fn, drain)}  # drain current per A into the gate
    ccc1, cg1 = fit_divider(sw_b["scale"], alpha1_f, gates[1]["rg"])
    ccc2, cg2 = fit_divider(sw_a["scale"], alpha2_f, gates[2]["rg"])
    # gate-drain capacitance: the gate's voltage per volt on its drain (1 V at the drain, pins and
    # the other drain held) times the gate node's admittance: vg*(1/rg + jw*cg) = jw*cgd*vd
    cgd1 = (_at(dda, g1n) * (1 / gates[1]["rg"] + 1j * w * cg1) / (1j * w)).real
    cgd2 = (_at(ddb, g2n) * (1 / gates[2]["rg"] + 1j * w * cg2) / (1j * w)).real
    # each gate per volt on its own pin (the pin source is 1 V)
    cgs1, cg_k1 = fit_divider(sw_a["scale"], sw_a[g1n], gates[1]["rg"])
    cgs2, cg_k2 = fit_divider(sw_b["scale"], sw_b[g2n], gates[2]["rg"])
    k500 = int(np.argmin(np.abs(sw_b["scale"] - F_NOISE)))          # the sweep's point nearest 500 MHz

    # DIFF: pins +-0.5 V
    sim.run("pair_diff", "pair_diff", vbn=vbn, v_ina=pd["v_ina_diff"], v_inb=pd["v_inb_diff"],
            vda=pd["vda"], vdb=pd["vdb"], fn=F_NOISE)
    dd = sim.data("pair_diff_fn.dat", ["v(ina)", "v(inb)", "i(vina)", "i(vinb)"], rows=1)
    y_ina_d = -_at(dd, "i(vina)") / _at(dd, "v(ina)")
    y_inb_d = -_at(dd, "i(vinb)") / _at(dd, "v(inb)")

    # noise of the drain currents
    vec_a = [i.noise_vector("xp") for i in pmap.m1] + [pmap.rg1.noise_vector("xp")]
    vec_b = [i.noise_vector("xp") for i in pmap.m2] + [pmap.rg2.noise_vector("xp")]
    sim.run("pair_noise", "pair_noise", vbn=vbn, v_ina=pd["v_ina"], v_inb=pd["v_inb"], vda=pd["vda"],
            vdb=pd["vdb"], fn_lo=F_NOISE * 0.8, fn_hi=F_NOISE * 1.2, vectors_a=" ".join(vec_a),
            vectors_b=" ".join(vec_b))
    kt4 = 4 * K_BOLTZMANN * corner.kelvin
    noise = {}
    for n, vecs, g in ((1, vec_a, g1), (2, vec_b, g2)):
        nd = sim.data(f"pair_noise_d{'ab'[n - 1]}.dat", ["onoise_spectrum"] + vecs, rows=3)
        if abs(nd["scale"][1] / F_NOISE - 1) > 1e-6:
            raise CharError(f"pair_noise: middle frequency {nd['scale'][1]} Hz, {F_NOISE} Hz expected")
        s_dev = float(sum(nd[v.lower()][1] ** 2 for v in vecs[:-1]))
        s_rg_drain = float(nd[vecs[-1].lower()][1] ** 2)
        s_total = float(nd["onoise_spectrum"][1] ** 2)
        noise[n] = {"gamma": s_dev / (kt4 * g), "s_id": s_dev, "s_rg": s_rg_drain / abs(gates[n]["h_500"]) ** 2,
                    "share": s_dev / s_total}

    eta1, eta2 = gmb1 / g1, gmb2 / g2
    pair = {
        "id1": id1, "id2": id2, "vda": pd["vda"], "vdb": pd["vdb"], "g1": g1, "g2": g2,
        "gmb1": gmb1, "gmb2": gmb2, "gds1": gds1, "gds2": gds2,
        "a2_1": t1[2], "a3_1": t1[3], "a2_2": t2[2], "a3_2": t2[3],
        "b2_1": s1[2], "b3_1": s1[3], "b2_2": s2[2], "b3_2": s2[3],
        "ccc": ccc1, "cg": cg1, "rg": gates[1]["rg"], "ccc2": ccc2, "cg2": cg2, "rg2": gates[2]["rg"],
        "cgs": cgs1, "cgs2": cgs2, "cgd": cgd1, "cgd2": cgd2,
        "alpha_500_re": alpha1.real, "alpha_500_im": alpha1.imag,
        "c_pin_se": (y_ina_se - (alpha1 + eta1) * g1).imag / w, "g_pin_se": y_ina_se.real,
        "c_pin_diff": (y_ina_d - (2 * alpha1 + eta1) * g1).imag / w, "g_pin_diff": y_ina_d.real,
        "c_da": c_da, "c_db": c_db, "r_on": r_on,
        "c_off": (y_inb_d - (2 * alpha2 + eta2) * g2).imag / w,
        "gamma1": noise[1]["gamma"], "gamma2": noise[2]["gamma"], "s_rg": noise[1]["s_rg"],
    }
    extra = {
        "pair_alpha2_500_re": alpha2.real, "pair_alpha2_500_im": alpha2.imag,
        "pair_alpha_fit_500_re": complex(divider([F_NOISE], gates[1]["rg"], ccc1, cg1)[0]).real,
        "pair_alpha_fit_500_im": complex(divider([F_NOISE], gates[1]["rg"], ccc1, cg1)[0]).imag,
        "pair_cg_node1": gates[1]["cg_node"], "pair_cg_node2": gates[2]["cg_node"],
        "pair_cg_from_kappa1": cg_k1, "pair_cg_from_kappa2": cg_k2,
        "pair_sweep_f_near_500": float(sw_b["scale"][k500]),
        "pair_alpha_gate_near_500_re": complex(sw_b[g1n][k500]).real,
        "pair_alpha_gate_near_500_im": complex(sw_b[g1n][k500]).imag,
        "pair_kappa_near_500_re": complex(sw_a[g1n][k500]).real,
        "pair_kappa_near_500_im": complex(sw_a[g1n][k500]).imag,
        "pair_i0_taylor1": t1[0], "pair_g_taylor1": t1[1], "pair_i0_taylor2": t2[0], "pair_g_taylor2": t2[1],
        "pair_g_pin_diff_b": y_inb_d.real, "pair_y_inb_se_re": y_inb_se.real,
        "pair_s_rg2": noise[2]["s_rg"], "pair_s_rg_4kt_over_rg": kt4 / gates[1]["rg"],
        "pair_s_id1": noise[1]["s_id"], "pair_s_id2": noise[2]["s_id"],
        "pair_s_id1_share_of_drain_noise": noise[1]["share"], "pair_s_id2_share_of_drain_noise": noise[2]["share"],
        "pair_g_inb_dc": g_inb, "pair_fingers_m1": len(pmap.m1), "pair_fingers_m2": len(pmap.m2),
        "pair_switch_fingers": len(pmap.switch),
        "pair_v_ina_se": pd["v_ina"], "pair_v_inb_se": pd["v_inb"],
        "pair_v_ina_diff": pd["v_ina_diff"], "pair_v_inb_diff": pd["v_inb_diff"],
        "pair_id1_diff": pd["id1_diff"], "pair_id2_diff": pd["id2_diff"],
        "pair_dc_rounds": dc["rounds"], "pair_dc_last_move": dc["moved"],
        "pair_gate_dc_drop1": vbn - _at(op, g1n), "pair_gate_dc_drop2": vbn - _at(op, g2n),
        "pair_gate1_net": pmap.gate1, "pair_gate2_net": pmap.gate2,
        "pair_m1_instances": " ".join(i.name for i in pmap.m1),
        "pair_m2_instances": " ".join(i.name for i in pmap.m2),
    }
    return pair, extra


def run_load(sim: Sim, dc: dict, tag: str = "") -> dict:
    """The last round's load run (at the final currents): its data files are still there."""
    w = 2 * math.pi * F_NOISE
    out = {"vo_a": dc["vo_a"], "vo_b": dc["vo_b"]}
    for side, node in (("a", "v(oa)"), ("b", "v(ob)")):
        z1 = -_at(sim.data(f"load{tag}_{side}_1m.dat", [node], rows=1), node)
        zn = -_at(sim.data(f"load{tag}_{side}_fn.dat", [node], rows=1), node)
        out[f"rl_{side}"] = 1 / (1 / z1).real
        out[f"c_{side}"] = (1 / zn).imag / w
    return out


def cascode_ac(sim: Sim, bias: dict, pair: dict, gs: str, tag: str, vda: float, vdb: float,
               vo_a: float, vob: float) -> dict[str, dict]:
    """Each side's input admittance, the current it passes to its output, and its output."""
    name = f"cascode{tag}_ac"
    sim.run("cascode_ac", name, tag=tag, gs=gs, vcas=bias["vcas"], vda=vda, vdb=vdb, voa=vo_a, vob=vob,
            fn=F_NOISE)
    w = 2 * math.pi * F_NOISE
    op = sim.data(f"cascode{tag}_op.dat", ["i(vcda)", "i(vcdb)", "i(voa)", "i(vob)"], rows=1)
    res = {}
    for s, vin, vout, key in (("a", "i(vcda)", "i(voa)", "id1"), ("b", "i(vcdb)", "i(vob)", "id2")):
        i_dc = _at(op, vin)
        if abs(i_dc / pair[key] - 1) > 2e-3:
            raise CharError(f"{name}: side {s} carries {i_dc} A with da held, the pair {pair[key]} A")
        d = sim.data(f"cascode{tag}_in_{s}.dat", [vin, vout], rows=1)
        y_in = -_at(d, vin)
        beta = -_at(d, vout) / _at(d, vin)
        y1 = -_at(sim.data(f"cascode{tag}_out_{s}_1m.dat", [vout], rows=1), vout)
        yn = -_at(sim.data(f"cascode{tag}_out_{s}_fn.dat", [vout], rows=1), vout)
        dd = sim.data(f"cascode{tag}_in_diff.dat", [vin, vout], rows=1)
        v_own = 1 if s == "a" else -1                                   # db in antiphase
        y_diff, t_diff = -_at(dd, vin) / v_own, _at(dd, vout) / v_own
        y_x, t_x = y_in - y_diff, beta * y_in - t_diff
        res[s] = {"g_in": y_in.real, "c_in": y_in.imag / w, "beta_500_re": beta.real, "beta_500_im": beta.imag,
                  "c_out": yn.imag / w, "gds": y1.real, "k": steering(y_in, beta, y1.real),
                  "y_x_re": y_x.real, "y_x_im": y_x.imag, "t_x_re": t_x.real, "t_x_im": t_x.imag,
                  "k_diff": steering(y_diff, t_diff / y_diff, y1.real), "g_in_diff": y_diff.real}
    return res


def steering(y_in: complex, beta: complex, gds: float) -> float:
    """k of the model's cascode: of its channel current, 1 - k reaches the output.  The current into
    the output per volt at the source, beta*y_in, is (1 - k)*(g_in - gds) + gds."""
    g_in, t_out = y_in.real, (beta * y_in).real
    if not g_in > gds:
        raise CharError(f"cascode: input conductance {g_in} S not above its output's {gds} S")
    return _finite((g_in - t_out) / (g_in - gds), "steering fraction")


def run_cascode(sim: Sim, bias: dict, dc: dict) -> tuple[dict, dict]:
    res = cascode_ac(sim, bias, dc["pair"], GS_HIGH, "", dc["cas_vda"], dc["cas_vdb"], dc["vo_a"], dc["vo_b"])
    main = {k: res["a"][k] for k in KEYS["cascode"]}
    extra = {f"cascode_b_{k}": v for k, v in res["b"].items()}
    extra.update({"cascode_vda": dc["cas_vda"], "cascode_vdb": dc["cas_vdb"], "cascode_k": res["a"]["k"],
                  "cascode_k_diff": res["a"]["k_diff"], "cascode_g_in_diff": res["a"]["g_in_diff"]})
    return main, extra


def run_low_gain(sim: Sim, corner: Corner, bias: dict, dc: dict, pair: dict, cmap: dict,
                 two_tone: bool = True) -> tuple[dict, dict]:
    """The cascode and loads with gs high: the dc point (rounds of cascode -> load until the current
    into oa, ob moves < DC_TOLERANCE), the steering, the loads there, the groups' channel noise with
    da, db held, and the output stage's two-tone."""
    pd = dc["pair"]
    vo_a, vo_b, prev = dc["vo_a"], dc["vo_b"], None
    for k in range(1, DC_ROUNDS + 1):
        sim.run("cascode_dc", f"cascode_low_dc.{k}", tag="_low", gs=GS_LOW, vcas=bias["vcas"], ia=pd["id1"],
                ib=pd["id2"], voa=vo_a, vob=vo_b)
        c = sim.data("cascode_low_dc.dat", ["v(da)", "v(db)", "i(voa)", "i(vob)"], rows=1)
        io_a, io_b = -_at(c, "i(voa)"), -_at(c, "i(vob)")
        if not (io_a > 0 and io_b > 0):
            raise CharError(f"cascode_low_dc.{k}: no current into oa, ob ({io_a}, {io_b} A)")
        sim.run("load", f"load_low.{k}", tag="_low", ia=io_a, ib=io_b, fn=F_NOISE)
        lo = sim.data("load_low_op.dat", ["v(oa)", "v(ob)"], rows=1)
        moved = None if prev is None else max(abs(io_a / prev[0] - 1), abs(io_b / prev[1] - 1))
        vo_a, vo_b, prev = _at(lo, "v(oa)"), _at(lo, "v(ob)"), (io_a, io_b)
        if moved is not None and moved < DC_TOLERANCE:
            break
    else:
        raise CharError(f"low gain: the current into oa still moved {moved * 100:.3f} % after {DC_ROUNDS} rounds")
    vda, vdb = _at(c, "v(da)"), _at(c, "v(db)")
    load = run_load(sim, {"vo_a": vo_a, "vo_b": vo_b}, tag="_low")
    res = cascode_ac(sim, bias, pd, GS_LOW, "_low", vda, vdb, vo_a, vo_b)
    noise = cascode_noise(sim, corner, bias, cmap, GS_LOW, "_low", vda, vdb, vo_a, vo_b)
    a = res["a"]
    main = {"k": a["k"], "k_diff": a["k_diff"], "y_x_re": a["y_x_re"], "y_x_im": a["y_x_im"],
            "t_x_re": a["t_x_re"], "t_x_im": a["t_x_im"], "beta_500_re": a["beta_500_re"], "beta_500_im": a["beta_500_im"], "g_in": a["g_in"],
            "c_in": a["c_in"], "c_out": a["c_out"], "gds": a["gds"], "s_out": noise["s_out"],
            "s_dump": noise["s_dump"], "rl_a": load["rl_a"], "rl_b": load["rl_b"], "c_a": load["c_a"],
            "c_b": load["c_b"], "vda": vda, "vdb": vdb, "vo_a": vo_a, "vo_b": vo_b,
            "io_a": io_a, "io_b": io_b}
    if two_tone:
        out = run_output_stage(sim, bias, {"cas_vda": vda, "cas_vdb": vdb}, pair, GS_LOW, "_low")
        main.update({k: out[k] for k in KEYS_TWO_TONE["low_gain"]})
    extra = {f"low_cascode_b_{k}": v for k, v in res["b"].items()}
    extra.update({f"low_noise_{k}": v for k, v in noise.items() if k not in ("s_out", "s_dump")})
    extra.update({"low_dc_rounds": k, "low_da_shift": vda - dc["cas_vda"], "low_db_shift": vdb - dc["cas_vdb"]})
    return main, extra


def cascode_noise(sim: Sim, corner: Corner, bias: dict, cmap: dict, gs: str, tag: str, vda: float,
                  vdb: float, vo_a: float, vo_b: float) -> dict[str, dict]:
    """Side A's channel-current noise: its output groups' at oa, its dump groups' at vdd, with da, db
    held (the shared gate nets' noise moves both sides alike and is left out)."""
    out = [i.noise_vector("xc") for i in cmap["a"]["out"]]
    dump = [i.noise_vector("xc") for i in cmap["a"]["dump"]]
    sim.run("cascode_noise", f"cascode{tag}_noise", tag=tag, gs=gs, vcas=bias["vcas"], vda=vda, vdb=vdb,
            voa=vo_a, vob=vo_b, fn_lo=F_NOISE * 0.8, fn_hi=F_NOISE * 1.2, vectors_out=" ".join(out),
            vectors_dump=" ".join(dump))
    no = sim.data(f"cascode{tag}_noise_out.dat", ["onoise_spectrum"] + out, rows=3)
    nd = sim.data(f"cascode{tag}_noise_dump.dat", ["onoise_spectrum"] + dump, rows=3)
    if abs(no["scale"][1] / F_NOISE - 1) > 1e-6:
        raise CharError(f"cascode{tag}_noise: middle frequency {no['scale'][1]} Hz, {F_NOISE} Hz expected")
    s_out = float(sum(no[v.lower()][1] ** 2 for v in out))
    s_dump = float(sum(nd[v.lower()][1] ** 2 for v in dump))
    if not (s_out > 0 and s_dump > 0):
        raise CharError(f"cascode{tag}_noise: no channel noise ({s_out}, {s_dump} A^2/Hz)")
    return {"s_out": s_out, "s_dump": s_dump, "s_over_4kt": (s_out + s_dump) / (4 * K_BOLTZMANN * corner.kelvin),
            "share_of_oa_noise": s_out / float(no["onoise_spectrum"][1] ** 2),
            "share_of_vdd_noise": s_dump / float(nd["onoise_spectrum"][1] ** 2)}


def run_follower(sim: Sim, bias: dict, dc: dict, fmap: dict[str, FollowerSide]) -> tuple[dict, dict]:
    def vectors(s: FollowerSide) -> list[list[str]]:
        """Noise vectors of the follower, the tail, and the gate bias (resistor and capacitor)."""
        return [[i.noise_vector("xf") for i in s.sf], [i.noise_vector("xf") for i in s.tail],
                [i.noise_vector("xf") for i in s.rbias + s.cac]]

    def tail_sum(s: FollowerSide) -> str:
        return "+".join(f"@{i.param_path('xf')}[ids]" for i in s.tail)

    ga, gb = vectors(fmap["a"]), vectors(fmap["b"])
    va, vb = sum(ga, []), sum(gb, [])
    sim.run("follower", "follower", vsf=bias["vsf"], vtail=bias["vtail"], voa=dc["vo_a"], vob=dc["vo_b"],
            fn=F_NOISE, fn_lo=F_NOISE * 0.8, fn_hi=F_NOISE * 1.2, cload=C_LOAD,
            tail_a=tail_sum(fmap["a"]), tail_b=tail_sum(fmap["b"]),
            vectors_a=" ".join(va), vectors_b=" ".join(vb))
    w = 2 * math.pi * F_NOISE
    op = sim.data("follower_op.dat", ["id_tail_a", "id_tail_b"], rows=1)
    res = {}
    for s, out, vin, vecs, groups in (("a", "v(outp)", "i(voa)", va, ga), ("b", "v(outn)", "i(vob)", vb, gb)):
        sw = sim.data(f"follower_{s}_sweep.dat", [out])
        a0_fit, f_p = fit_single_pole(sw["scale"], sw[out])
        if abs(sw["scale"][0] / 1e7 - 1) > 1e-6:
            raise CharError(f"follower: sweep starts at {sw['scale'][0]} Hz, 10 MHz expected")
        fn = sim.data(f"follower_{s}_fn.dat", [out, vin], rows=1)
        zo = _at(sim.data(f"follower_{s}_zout.dat", [out], rows=1), out)
        nd = sim.data(f"follower_noise_{s}.dat", ["onoise_spectrum", "inoise_spectrum"] + vecs, rows=3)
        gain2 = (nd["onoise_spectrum"][1] / nd["inoise_spectrum"][1]) ** 2     # |A_f(500 MHz)|^2
        part = {v: nd[v.lower()][1] ** 2 / gain2 for v in vecs}
        i_tail = _at(op, f"id_tail_{s}")
        if not i_tail > 0:
            raise CharError(f"follower: tail {s} carries {i_tail} A")
        res[s] = {"a0": abs(sw[out][0]), "f_p": f_p, "c_in": (-_at(fn, vin)).imag / w,
                  "vn2_sf": sum(part[v] for v in groups[0]), "vn2_tail": sum(part[v] for v in groups[1]),
                  "vn2_bias": sum(part[v] for v in groups[2]),
                  "i_tail": i_tail, "r_out": 1 / (1 / zo).real,
                  "a0_fit": a0_fit, "a_500": abs(_at(fn, out)), "vn2_total": nd["inoise_spectrum"][1] ** 2}
    main = {k: res["a"][k] for k in KEYS["follower"]}
    extra = {f"follower_b_{k}": v for k, v in res["b"].items()}
    extra.update({"follower_a0_fit": res["a"]["a0_fit"], "follower_a_500": res["a"]["a_500"],
                  "follower_vn2_total": res["a"]["vn2_total"]})
    return main, extra


GS_HIGH, GS_LOW = "0", "{vdd}"      # gs for high gain and for low gain
OUT_F1, OUT_F2 = 500e6, 510e6      # the output stage's two tones (the iip3 bench's)
OUT_TONE = 0.3e-3                  # A per tone into da: about the pair's current at -30 dBm a tone
OUT_WINDOW = 100e-9                # one period of f2 - f1: every tone and product on a DFT bin


def phasor(t: np.ndarray, x: np.ndarray, f: float) -> complex:
    """Amplitude phasor X of x(t) = Re(X exp(j 2 pi f t)) over a uniform window of whole periods."""
    if len(t) < 16 or not np.all(np.isfinite(x)):
        raise CharError("output_2tone: too few or non-finite samples")
    return complex(2 * np.mean(x * np.exp(-2j * np.pi * f * t)))


def run_output_stage(sim: Sim, bias: dict, dc: dict, pair: dict, gs: str = "0", tag: str = "") -> dict:
    """The output stage's (cascode, load, follower) fundamental and third-order transfer from the
    pair's drain current to OUTP: V(f1) = t1*X1, V(2f1 - f2) = t3*X1^2*conj(X2), X the tones'
    amplitude phasors of the current drawn from da (sin drives: X = -j*I)."""
    t_stop = 2 * OUT_WINDOW
    sim.run("output_2tone", f"output{tag}_2tone", tag=tag, gs=gs, vcas=bias["vcas"], vsf=bias["vsf"], vtail=bias["vtail"],
            id1=pair["id1"], id2=pair["id2"], vda=dc["cas_vda"], vdb=dc["cas_vdb"],
            rda=1 / pair["gds1"], rdb=1 / pair["gds2"], cda=pair["c_da"], cdb=pair["c_db"],
            itone=OUT_TONE, f1=OUT_F1, f2=OUT_F2, cload=C_LOAD, tstop=t_stop, tsave=t_stop - OUT_WINDOW)
    d = sim.data(f"output{tag}_2tone.dat", ["v(outp)"])
    t, v = d["scale"], d["v(outp)"]
    keep = t < t[0] + OUT_WINDOW * (1 - 1e-9)
    t, v = t[keep], v[keep]
    if abs((t[-1] - t[0]) / OUT_WINDOW - 1) > 0.01:
        raise CharError(f"output_2tone: window {t[-1] - t[0]} s, {OUT_WINDOW} s expected")
    x = -1j * OUT_TONE
    v1 = phasor(t, v, OUT_F1)
    v3 = phasor(t, v, 2 * OUT_F1 - OUT_F2)
    t1, t3 = v1 / x, v3 / (x * x * np.conj(x))
    return {"t1_re": t1.real, "t1_im": t1.imag, "t3_re": t3.real, "t3_im": t3.imag,
            "itone": OUT_TONE, "f1": OUT_F1, "f2": OUT_F2}


def characterise(corner: Corner, folder: pathlib.Path, log=sys.stdout, two_tone: bool = True) -> dict:
    """Every block at one corner; two_tone False leaves out the output stage's two-tone runs (the
    model's IIP3), which the model bench's gain and NF do not need."""
    sim = Sim(corner, folder, log)
    netlist = corner.netlist.read_text()
    pmap = map_pair(netlist)
    fmap = map_follower(netlist)
    cmap = map_cascode(netlist)
    dcr = board_dcr()
    t0 = time.monotonic()
    bias = run_bias(sim)
    dc = run_dc(sim, bias, dcr)
    pair, extra = run_pair(sim, corner, bias, dc, pmap)
    load = run_load(sim, dc)
    cascode, ex_c = run_cascode(sim, bias, dc)
    follower, ex_f = run_follower(sim, bias, dc, fmap)
    output = run_output_stage(sim, bias, dc, pair) if two_tone else None
    low, ex_l = run_low_gain(sim, corner, bias, dc, pair, cmap, two_tone)
    extra.update(ex_l)
    extra.update(ex_c)
    extra.update(ex_f)
    extra.update(METHODS)
    extra.update({"board_dcr": dcr, "bias_v_ibias": bias["ibias"], "ngspice_runs": len(sim.times),
                  "ngspice_seconds": sum(t for _, t in sim.times), "wall_seconds": time.monotonic() - t0})
    doc = {
        "format": FORMAT,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "two_tone": two_tone,
        "bias": {k: bias[k] for k in KEYS["bias"]},
        "pair": pair,
        "cascode": cascode,
        "load": load,
        "follower": follower,
        "low_gain": low,
        "noise_f": F_NOISE,
        "extra": extra,
    }
    if two_tone:
        doc["output_stage"] = output
    return doc


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="the characterisation (JSON) to write")
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--figures", metavar="JSON", help="print a few figures of a characterisation (- for stdin)")
    ap.add_argument("--small-signal", action="store_true",
                    help="leave out the output stage's two-tone runs (the model's IIP3)")
    args = ap.parse_args(argv)
    try:
        if args.figures:
            text = sys.stdin.read() if args.figures == "-" else pathlib.Path(args.figures).read_text()
            try:
                doc = json.loads(text)
            except json.JSONDecodeError as exc:
                raise CharError(f"{args.figures}: not JSON ({exc})") from None
            print("\n".join(figures(doc)))
            return 0
        if not args.out:
            ap.error("--out or --figures is required")
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CharError("no run folder: give --dir or run as a signoff command bench ($SIGNOFF_DIR)")
        corner = Corner.from_env()
        doc = characterise(corner, pathlib.Path(folder).resolve(), two_tone=not args.small_signal)
        write_json(doc, args.out)
        print(f"char: {args.out} written ({doc['extra']['ngspice_runs']} ngspice runs, "
              f"{doc['extra']['ngspice_seconds']:.1f} s of simulation)")
        return 0
    except (CharError, NetlistError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

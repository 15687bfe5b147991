#!/usr/bin/env python3
"""zapduo: a small-signal model of the LNA from its blocks' characterisation at one corner."""
from __future__ import annotations

import dataclasses
import json
import math
import pathlib
import sys
from typing import Callable

import numpy as np

K_B = 1.380649e-23
T0 = 290.0          # the noise figure's reference temperature
RS = 50.0           # the specification's source, per leg

# The board's port model, the specification's (architecture, "Benches and port models"): per pin a
# 220 nH choke with 1.5 ohm DCR in series and Rp = Q*w0*L = 13.8 kohm across it, a 0.15 pF pad.
CHOKE_L = 220e-9
CHOKE_RP = 13.8e3
PAD_C = 0.15e-12
DCR = 1.5

FORMAT = "zapduo-characterisation 2"


class CharacterisationError(ValueError):
    """A characterisation file that is missing, garbled or incomplete."""


# Keys that the model reads, by section (the characterisation writes more).
NEEDED = {
    "corner": ("vdd", "temp"),
    "pair": ("id1", "id2", "g1", "g2", "gmb1", "gmb2", "gds1", "gds2", "a2_1", "a3_1", "a2_2",
             "a3_2", "b2_1", "b3_1", "b2_2", "b3_2", "ccc", "cg", "rg", "cgs", "cgd", "c_pin_se", "g_pin_se", "c_pin_diff",
             "g_pin_diff", "alpha_500_re", "alpha_500_im", "c_da", "c_db", "r_on",
             "gamma1", "gamma2"),
    "cascode": ("g_in", "c_in", "c_out", "gds", "y_x_re", "y_x_im", "t_x_re", "t_x_im"),
    "low_gain": ("k", "g_in", "c_in", "c_out", "gds", "y_x_re", "y_x_im", "t_x_re", "t_x_im", "s_out",
                 "s_dump", "rl_a", "rl_b", "c_a", "c_b"),
    "load": ("rl_a", "rl_b", "c_a", "c_b"),
    "follower": ("a0", "f_p", "c_in", "vn2_sf", "vn2_tail", "vn2_bias"),
}
# the output stage's two-tone runs, which a small-signal characterisation leaves out
NEEDED_TWO_TONE = {"output_stage": ("t3_re", "t3_im"), "low_gain": ("t3_re", "t3_im")}
F_MEAS = 500e6      # the frequency of the characterisation's pin admittances


def load(path: str | pathlib.Path) -> dict:
    """Read and check a characterisation file: its format line, every key the model needs,
    every value finite (and the physical ones positive)."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise CharacterisationError(f"{p}: no characterisation file")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise CharacterisationError(f"{p}: not JSON ({e})") from e
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise CharacterisationError(f"{p}: not a '{FORMAT}' file")
    if not isinstance(data.get("corner"), dict) or not isinstance(data["corner"].get("name"), str):
        raise CharacterisationError(f"{p}: no corner name")
    two_tone = data.get("two_tone", True)
    if not isinstance(two_tone, bool):
        raise CharacterisationError(f"{p}: two_tone is not true or false")
    needed = [(sec, keys) for sec, keys in NEEDED.items()]
    if two_tone:
        needed += list(NEEDED_TWO_TONE.items())
    for sec, keys in needed:
        block = data.get(sec)
        if not isinstance(block, dict):
            raise CharacterisationError(f"{p}: no section '{sec}'")
        for k in keys:
            v = block.get(k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise CharacterisationError(f"{p}: {sec}.{k} missing or not a finite number")
    for sec, keys in (("pair", ("g1", "g2", "ccc", "cg", "rg", "r_on", "gamma1", "gamma2")),
                      ("cascode", ("g_in",)), ("load", ("rl_a", "rl_b")),
                      ("low_gain", ("g_in", "rl_a", "rl_b", "s_out", "s_dump")),
                      ("follower", ("a0", "f_p"))):
        for k in keys:
            if data[sec][k] <= 0:
                raise CharacterisationError(f"{p}: {sec}.{k} = {data[sec][k]} is not positive")
    if not 0 <= data["low_gain"]["k"] < 1:
        raise CharacterisationError(f"{p}: low_gain.k = {data['low_gain']['k']} is not a fraction")
    return data


# The circuit as branches around two pins

@dataclasses.dataclass
class Branch:
    """One input device with its gate network, its drain node and cascode, its load and follower.

    src: the pin at its source (0 = A/INA, 1 = B/INB, None = VSS).
    gate_caps: capacitance from its gate to pin A and to pin B; cgd: to its drain; cgx: the
    gate's other capacitance to AC ground; rg: the gate-bias resistor to AC ground (None: the gate is AC-grounded).
    side: +1 if its output is OUTP, -1 if OUTN."""
    g: float
    gmb: float
    gds: float
    a2: float        # Taylor coefficients of the channel current against the gate's voltage
    a3: float        #   (source and drain held), A/V^2, A/V^3
    gamma: float
    src: int | None
    gate_caps: tuple[float, float]
    cgd: float       # gate to its own drain
    cgx: float
    rg: float | None
    c_d: float
    g_in: float      # cascode input conductance, output held (gm3 + gmb3 + gds3)
    c_in: float      # cascode source capacitance
    gds_cas: float
    rl: float
    c_o: float       # output node: load, cascode drain, follower input
    side: int
    width: float = 1.0   # relative to zapduo's device (the balun's branches scale)
    b2: float = 0.0      # against the source's voltage (gate and drain held): the common-gate
    b3: float = 0.0      #   drive, with the body and vds moving with it
    steer: float = 0.0   # k: the cascode's share sent to vdd
    s_out: float = 0.0   # cascode channel noise at the output, A^2/Hz
    s_dump: float = 0.0  # and at vdd


@dataclasses.dataclass
class Follower:
    a0: float
    f_p: float
    vn2: float       # input-referred noise per side, V^2/Hz (device, tail and gate bias)

    def gain(self, f):
        return self.a0 / (1 + 1j * np.asarray(f) / self.f_p)


@dataclasses.dataclass
class Circuit:
    """An input stage of two branches on pins A and B, the pins' own shunts, the board."""
    branches: list[Branch]
    c_pin: tuple[float, float]       # each pin's own capacitance (junctions, wiring, switch, dummy)
    g_pin: tuple[float, float]       # each pin's own conductance to VSS (the switch when on)
    follower: Follower
    temp_c: float
    board: tuple[bool, bool] = (True, True)   # a choke and pad at each pin
    # the output stage's (cascode, load, follower) third-order transfer from a branch's channel
    # current to its output, V(2f1 - f2) = out_t3 * X1^2 * conj(X2) (amplitude phasors), measured
    # on zapduo's stage at 500/510 MHz; a branch of relative width w (its cascode w times wider,
    # its load w times lower, the same follower) sees V(i) of zapduo's stage at i/w: t3/w^3
    out_t3: complex | None = 0j    # None: no two-tone runs in the characterisation
    # the cascode's cross terms between the two sides' drains (shared gate nets): current into one
    # drain node and into its output per volt on the other drain
    cas_x: tuple[complex, complex] = (0j, 0j)

    # node numbering: 0 = A, 1 = B, then for branch k: gate, drain, output
    def _nodes(self, k: int) -> tuple[int, int, int]:
        return 2 + 3 * k, 3 + 3 * k, 4 + 3 * k

    @property
    def n(self) -> int:
        return 2 + 3 * len(self.branches)

    def y_matrix(self, f: float, ys: tuple[complex, complex] = (0, 0)) -> np.ndarray:
        """Nodal admittance matrix at frequency f, with source admittances ys at the pins."""
        w = 2 * math.pi * f
        Y = np.zeros((self.n, self.n), complex)

        def adm(a, b, y):
            for i, j, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    Y[i, j] += s * y

        def vccs(p, q, cp, cn, gm):
            # current gm*(v(cp) - v(cn)) from node p to node q through the element
            for row, s1 in ((p, 1), (q, -1)):
                for col, s2 in ((cp, 1), (cn, -1)):
                    if row is not None and col is not None:
                        Y[row, col] += s1 * s2 * gm

        for pin in (0, 1):
            adm(pin, None, ys[pin] + self.g_pin[pin] + 1j * w * self.c_pin[pin]
                + (board_admittance(f) if self.board[pin] else 0))
        for k, b in enumerate(self.branches):
            ng, nd, no = self._nodes(k)
            s = b.src
            # gate network
            adm(ng, 0, 1j * w * b.gate_caps[0])
            adm(ng, 1, 1j * w * b.gate_caps[1])
            adm(ng, None, 1j * w * b.cgx + (1 / b.rg if b.rg else 1e3))
            adm(ng, nd, 1j * w * b.cgd)
            # the device: i = g*(vg - vs) + gmb*(0 - vs) + gds*(vd - vs), drain to source
            vccs(nd, s, ng, s, b.g)
            vccs(nd, s, None, s, b.gmb)
            adm(nd, s, b.gds)
            # drain node: its capacitance and the cascode (gate at AC ground): its channel
            # current (gm3 + gmb3)*(0 - v_d) from the output node into the drain node, with
            # gm3 + gmb3 = g_in - gds3 (g_in is the source's conductance with the output held)
            adm(nd, None, 1j * w * (b.c_d + b.c_in))
            vccs(no, nd, None, nd, (1 - b.steer) * (b.g_in - b.gds_cas))
            if b.steer:
                adm(nd, None, b.steer * (b.g_in - b.gds_cas))
            adm(no, nd, b.gds_cas)
            # output node: load and its capacitance
            adm(no, None, 1 / b.rl + 1j * w * b.c_o)
        y_x, t_x = self.cas_x
        if y_x or t_x:
            for k, j in ((0, 1), (1, 0)):
                _, nd, no = self._nodes(k)
                nd_other = self._nodes(j)[1]
                Y[nd, nd_other] += y_x
                Y[no, nd_other] -= t_x
        return Y

    def out_row(self, f: float) -> np.ndarray:
        """Row vector r with v(OUTP) - v(OUTN) = r . v (the followers' gain on the output nodes)."""
        r = np.zeros(self.n, complex)
        af = self.follower.gain(f)
        for k, b in enumerate(self.branches):
            r[self._nodes(k)[2]] += b.side * af
        return r

    # signal
    def response(self, f: float, mode: str, zs: complex = RS) -> dict:
        """Node voltages for a source of EMF 1 V: SE, at pin A (pin B on its choke and the
        switch); DIFF, two legs of zs in antiphase (+1/2 at A, -1/2 at B: 1 V across)."""
        ys = 1 / zs
        if mode == "se":
            Y = self.y_matrix(f, (ys, 0))
            i = np.zeros(self.n, complex)
            i[0] = ys
        elif mode == "diff":
            Y = self.y_matrix(f, (ys, ys))
            i = np.zeros(self.n, complex)
            i[0], i[1] = 0.5 * ys, -0.5 * ys
        else:
            raise ValueError(mode)
        v = np.linalg.solve(Y, i)
        return {"v": v, "out": self.out_row(f) @ v, "Y": Y}

    def gain(self, f, mode: str, zs: complex = RS) -> np.ndarray:
        """Voltage gain (v(OUTP) - v(OUTN)) over the port voltage (v(A), or v(A) - v(B))."""
        out = []
        for fi in np.atleast_1d(f):
            r = self.response(fi, mode, zs)
            port = r["v"][0] if mode == "se" else r["v"][0] - r["v"][1]
            out.append(r["out"] / port)
        return np.array(out)

    def gain_from_source(self, f, mode: str, zs: complex = RS) -> np.ndarray:
        """(v(OUTP) - v(OUTN)) over half the source's EMF (the port voltage a matched input
        would have): the gain over the port voltage less the input's mismatch."""
        return np.array([2 * self.response(fi, mode, zs)["out"] for fi in np.atleast_1d(f)])

    def balance(self, f: float, zs: complex = RS) -> tuple[float, float]:
        """SE output balance: (phase error from 180 degrees, amplitude ratio in dB) of OUTP, OUTN."""
        r = self.response(f, "se", zs)
        af = self.follower.gain(f)
        vp = af * r["v"][self._nodes(0)[2]] * self.branches[0].side
        vn = -af * r["v"][self._nodes(1)[2]] * self.branches[1].side
        ratio = vp / vn
        return (float(abs(np.degrees(np.angle(-ratio)))),
                float(20 * np.log10(abs(ratio))))

    def z_in(self, f: float, mode: str) -> complex:
        """Impedance at the pins, board included (the port plane of the benches): SE at pin A with
        pin B on its choke; DIFF across A and B."""
        Z = np.linalg.inv(self.y_matrix(f))
        if mode == "se":
            return complex(Z[0, 0])
        return complex(Z[0, 0] - Z[0, 1] - Z[1, 0] + Z[1, 1])

    def s11(self, f, mode: str, zs: complex = RS) -> np.ndarray:
        """Reflection at the pins for a source zs per leg (power waves: (Z - zs*)/(Z + zs));
        DIFF against 2*zs across the pins."""
        zref = zs if mode == "se" else 2 * zs
        out = []
        for fi in np.atleast_1d(f):
            z = self.z_in(fi, mode)
            out.append((z - np.conj(zref)) / (z + zref))
        return np.array(out)

    # noise
    def noise_terms(self, f: float, mode: str = "se", zs: complex = RS) -> dict[str, float]:
        """The noise factor's terms F_x (F = 1 + sum), each the output noise of source x over the
        output noise of the source resistance(s) at 290 K."""
        ys = 1 / zs
        Y = self.y_matrix(f, (ys, 0) if mode == "se" else (ys, ys))
        r = self.out_row(f)
        # transfer from a unit current injected from node p into node q to the output
        zrow = np.linalg.solve(Y.T, r)   # r . Y^-1

        def h(p, q):
            return (zrow[q] if q is not None else 0) - (zrow[p] if p is not None else 0)

        kt = 4 * K_B * (self.temp_c + 273.15)
        src = 4 * K_B * T0 * ys.real * (abs(h(None, 0)) ** 2
                                         + (abs(h(None, 1)) ** 2 if mode == "diff" else 0))
        terms: dict[str, float] = {}
        names = ("M1", "M2") if len(self.branches) == 2 else tuple(f"B{k}" for k in range(len(self.branches)))
        for k, b in enumerate(self.branches):
            ng, nd, no = self._nodes(k)
            nm = names[k]
            # channel noise, drain to source
            terms[nm] = kt * b.gamma * b.g * abs(h(nd, b.src)) ** 2 / src
            if b.rg:
                terms[f"Rg_{nm}"] = kt / b.rg * abs(h(None, ng)) ** 2 / src
            terms[f"RL_{nm}"] = kt / b.rl * abs(h(None, no)) ** 2 / src
            if b.s_out or b.s_dump:
                terms[f"cascode_{nm}"] = (b.s_out * abs(h(no, nd)) ** 2 + b.s_dump * abs(h(nd, None)) ** 2) / src
        terms["switch"] = kt * self.g_pin[1] * abs(h(None, 1)) ** 2 / src
        for pin, nm in ((0, "choke_A"), (1, "choke_B")):
            if self.board[pin]:
                terms[nm] = kt * board_admittance(f).real * abs(h(None, pin)) ** 2 / src
        af = self.follower.gain(f)
        terms["followers"] = 2 * self.follower.vn2 * abs(af) ** 2 / src
        return {k: float(v) for k, v in terms.items()}

    def nf_db(self, f, mode: str = "se", zs: complex = RS) -> np.ndarray:
        return np.array([10 * np.log10(1 + sum(self.noise_terms(fi, mode, zs).values()))
                         for fi in np.atleast_1d(f)])

    # distortion
    def two_tone(self, f1: float, f2: float, pin_dbm: float, zs: complex = RS) -> dict:
        """SE two-tone output by a Volterra series to third order: each device's channel current
        is the linear one plus a2*vg^2 + a3*vg^3 + b2*vs^2 + b3*vs^3 (vg, vs its gate's and its
        source's signal voltages; the cross terms are left out, since each device is driven
        through one of them: the CS device at its gate, the CG device at its source), its
        nonlinear parts injected drain to source and solved through the linear equations at each
        mixing frequency; the output stage adds its own product (out_t3).
        pin_dbm: the available power of each tone from zs.  Returns the fundamental and the lower
        IM3 product at the output (V peak), and IIP3 (dBm, available power per tone)."""
        if self.out_t3 is None:
            raise CharacterisationError("the characterisation has no two-tone runs (small-signal only)")
        df = math.gcd(int(round(f1)), int(round(f2)))
        n1, n2 = int(round(f1 / df)), int(round(f2 / df))
        emf = math.sqrt(8 * zs.real * 1e-3 * 10 ** (pin_dbm / 10))  # peak EMF of one tone
        ys = 1 / zs

        cache: dict[int, tuple[np.ndarray, np.ndarray]] = {}

        def solve(m: int):
            if m not in cache:
                f = m * df
                Y = self.y_matrix(f, (ys, 0))
                cache[m] = (np.linalg.inv(Y), self.out_row(f))
            return cache[m]

        # spectra as {m: complex amplitude of exp(j*2*pi*m*df*t)}, two-sided (real signals)
        def conv(x: dict, y: dict) -> dict:
            z: dict = {}
            for a, va in x.items():
                for b, vb in y.items():
                    z[a + b] = z.get(a + b, 0) + va * vb
            return z

        # first order: node voltages from the two tones (EMF/2 at +-f each)
        v1: dict[int, np.ndarray] = {}
        for m in (n1, -n1, n2, -n2):
            Zi, _ = solve(m)
            inj = np.zeros(self.n, complex)
            inj[0] = ys * emf / 2
            v1[m] = Zi @ inj

        def vg(k, v):
            return {m: vm[self._nodes(k)[0]] for m, vm in v.items()}

        def vs(k, v):
            s = self.branches[k].src
            return {m: (vm[s] if s is not None else 0) for m, vm in v.items()}

        def inject(currents: list[dict]) -> dict[int, np.ndarray]:
            # channel currents (drain to source) of each branch -> node voltages
            out: dict[int, np.ndarray] = {}
            for k, cur in enumerate(currents):
                _, nd, _ = self._nodes(k)
                s = self.branches[k].src
                for m, c in cur.items():
                    Zi, _ = solve(m)
                    inj = np.zeros(self.n, complex)
                    inj[nd] -= c
                    if s is not None:
                        inj[s] += c
                    out[m] = out.get(m, 0) + Zi @ inj
            return out

        def poly2(x: dict, c: float) -> dict:
            return {m: c * val for m, val in conv(x, x).items()}

        nb = range(len(self.branches))
        g1, s1 = [vg(k, v1) for k in nb], [vs(k, v1) for k in nb]
        i2 = []
        for k, b in enumerate(self.branches):
            sq_g, sq_s = poly2(g1[k], b.a2), poly2(s1[k], b.b2)
            i2.append({m: sq_g.get(m, 0) + sq_s.get(m, 0) for m in set(sq_g) | set(sq_s)})
        v2 = inject(i2)
        g2, s2 = [vg(k, v2) for k in nb], [vs(k, v2) for k in nb]
        m3 = 2 * n1 - n2
        i3 = []
        for k, b in enumerate(self.branches):
            val = (b.a3 * conv(conv(g1[k], g1[k]), g1[k]).get(m3, 0)
                   + 2 * b.a2 * conv(g1[k], g2[k]).get(m3, 0)
                   + b.b3 * conv(conv(s1[k], s1[k]), s1[k]).get(m3, 0)
                   + 2 * b.b2 * conv(s1[k], s2[k]).get(m3, 0))
            i3.append({m3: val})
        v3 = inject(i3)
        fund = 2 * abs(solve(n1)[1] @ v1[n1])
        # the output stage's own third-order product, from each branch's channel current (the
        # current it draws from its drain node with the drain held) at the two tones
        stage = 0j
        for k, b in enumerate(self.branches):
            ng, _, _ = self._nodes(k)
            s = b.src

            def chan(m):
                vm = v1[m]
                vs = vm[s] if s is not None else 0
                return 2 * (b.g * (vm[ng] - vs) - (b.gmb + b.gds) * vs)
            stage += b.side * self.out_t3 / b.width ** 3 * chan(n1) ** 2 * np.conj(chan(n2))
        im3 = abs(2 * (solve(m3)[1] @ v3[m3]) + stage)
        iip3 = pin_dbm + 10 * math.log10(fund / im3)   # (P_fund - P_IM3)/2 in dB of power
        return {"fund_v": fund, "im3_v": im3, "iip3_dbm": iip3}


def board_admittance(f) -> complex:
    """The board's choke (L with its DCR, Rp across) and the pad, as an admittance to VSS."""
    w = 2 * math.pi * f
    return 1 / (DCR + 1j * w * CHOKE_L) + 1 / CHOKE_RP + 1j * w * PAD_C


# zapduo from its characterisation, and the usual balun LNA at the same current

def zapduo(ch: dict, mode: str, c_pin: float | None = None, gain: str = "high") -> Circuit:
    """The symmetric core: M1 on INA (gate via Ccc1 to INB), M2 on INB (gate via Ccc2 to INA);
    in SE the switch (r_on) holds INB, in DIFF it is off.  Each pin's own capacitance (source
    junction, switch or dummy, wiring) is what the pair's measured pin admittance at 500 MHz has
    beyond the gate networks and the devices (pin_capacitance)."""
    p, cas, ld, fo = ch["pair"], ch["cascode"], ch["load"], ch["follower"]
    steer = {}
    t3 = out_t3(ch)
    if gain == "low":
        cas = ld = lo = ch["low_gain"]
        steer = dict(steer=lo["k"], s_out=lo["s_out"], s_dump=lo["s_dump"])
        t3 = complex(lo["t3_re"], lo["t3_im"]) if t3 is not None else None
    elif gain != "high":
        raise ValueError(gain)
    if c_pin is None:
        c_pin = pin_capacitance(ch, mode)
    # the characterisation's cg is the whole gate node with the drain held, and its c_da the
    # whole drain node with the gate near AC ground: both hold cgd, which is drawn apart here
    cgx = p["cg"] - p["ccc"] - p["cgs"] - p["cgd"]
    if cgx < 0:
        raise CharacterisationError(f"gate capacitance {p['cg']:g} F below ccc + cgs + cgd")
    common = dict(cgx=cgx, rg=p["rg"], g_in=cas["g_in"], c_in=cas["c_in"], gds_cas=cas["gds"],
                  cgd=p["cgd"], **steer)
    m1 = Branch(g=p["g1"], gmb=p["gmb1"], gds=p["gds1"], a2=p["a2_1"], a3=p["a3_1"],
                b2=p["b2_1"], b3=p["b3_1"],
                gamma=p["gamma1"], src=0, gate_caps=(p["cgs"], p["ccc"]), c_d=p["c_da"] - p["cgd"],
                rl=ld["rl_a"], c_o=ld["c_a"] + cas["c_out"] + fo["c_in"], side=+1, **common)
    m2 = Branch(g=p["g2"], gmb=p["gmb2"], gds=p["gds2"], a2=p["a2_2"], a3=p["a3_2"],
                b2=p["b2_2"], b3=p["b3_2"],
                gamma=p["gamma2"], src=1, gate_caps=(p["ccc"], p["cgs"]), c_d=p["c_db"] - p["cgd"],
                rl=ld["rl_b"], c_o=ld["c_b"] + cas["c_out"] + fo["c_in"], side=-1, **common)
    fol = Follower(a0=fo["a0"], f_p=fo["f_p"],
                   vn2=fo["vn2_sf"] + fo["vn2_tail"] + fo["vn2_bias"])
    g_sw = 1 / p["r_on"] if mode == "se" else 0.0
    return Circuit([m1, m2], c_pin=(c_pin, c_pin), g_pin=(0.0, g_sw), follower=fol,
                   temp_c=ch["corner"]["temp"], out_t3=t3,
                   cas_x=(complex(cas["y_x_re"], cas["y_x_im"]), complex(cas["t_x_re"], cas["t_x_im"])))


def pin_capacitance(ch: dict, mode: str) -> float:
    """Each pin's own shunt capacitance: the imaginary part of the pair's pin admittance measured
    alone at 500 MHz (drains held, pins driven as in the mode: SE at INA with the switch on, DIFF
    +-1/2) less that of the model's pair with no pin capacitance, over w."""
    p = ch["pair"]
    w = 2 * math.pi * F_MEAS
    alpha_im = p["alpha_500_im"]
    if mode == "se":
        y_meas = p["g_pin_se"] + 1j * (w * p["c_pin_se"] + p["g1"] * alpha_im)
    else:
        y_meas = p["g_pin_diff"] + 1j * (w * p["c_pin_diff"] + 2 * p["g1"] * alpha_im)
    bare = zapduo(ch, mode, c_pin=0.0)
    for b in bare.branches:         # drains held: a cascode of huge conductance
        b.g_in, b.c_in, b.c_d = 1e6, 0.0, 0.0
    bare.board = (False, False)
    bare.cas_x = (0j, 0j)
    Z = np.linalg.inv(bare.y_matrix(F_MEAS))
    if mode == "se":
        y_model = 1 / Z[0, 0]
    else:
        y_model = 2 / (Z[0, 0] - Z[0, 1] - Z[1, 0] + Z[1, 1])
    return float((y_meas.imag - y_model.imag) / w)


def balun(ch: dict, mode: str, ratio: float = 5.0, coupling: str = "usual") -> Circuit:
    """The usual noise-cancelling CG-CS balun LNA built from zapduo's own devices at the same
    current: a CG branch (gate at AC ground, source on the input) and a CS branch `ratio` times
    wider (gate on the input through a DC block, source at VSS), both at zapduo's current density,
    together carrying zapduo's pair current (CG 2/(1+ratio), CS 2*ratio/(1+ratio) of one device).
    Each branch's drain node, cascode and load scale with its width (the same IR drop as zapduo's
    loads); gate-source and gate capacitances scale too; the followers are zapduo's.
    SE: the CS gate on pin A (the one input); DIFF: the CS gate on pin B, so a balanced feed drives
    CG source and CS gate in antiphase, as such a balun would be wired to a differential feed.
    coupling = "ccc" gives both gates zapduo's networks instead (the CG gate through Ccc to a pin
    held at VSS, the CS gate through Ccc from the input): with ratio 1 this is zapduo in SE with an
    ideal switch, which the tests use."""
    p, cas, ld, fo = ch["pair"], ch["cascode"], ch["load"], ch["follower"]
    w_cg, w_cs = 2 / (1 + ratio), 2 * ratio / (1 + ratio)
    cdev = p["cg"] - p["ccc"] - p["cgd"]   # one device's own gate capacitance to AC ground

    def scaled(w, **kw):
        return Branch(g=w * p["g1"], gmb=w * p["gmb1"], gds=w * p["gds1"], a2=w * p["a2_1"],
                      a3=w * p["a3_1"], b2=w * p["b2_1"], b3=w * p["b3_1"], gamma=p["gamma1"], c_d=w * (p["c_da"] - p["cgd"]),
                      cgd=w * p["cgd"],
                      g_in=w * cas["g_in"], c_in=w * cas["c_in"], gds_cas=w * cas["gds"],
                      rl=ld["rl_a"] / w, c_o=w * (ld["c_a"] + cas["c_out"]) + fo["c_in"],
                      width=w, **kw)
    if coupling == "usual":
        # CG: gate AC-grounded (a large decoupling capacitance), cgs to its source on pin A
        cg_branch = scaled(w_cg, src=0, gate_caps=(w_cg * p["cgs"], 0.0), cgx=1e-9, rg=None,
                           side=+1)
        # CS: gate through a 10 pF DC block from its input pin, biased through rg; source at VSS
        gate_pin = (10e-12, 0.0) if mode == "se" else (0.0, 10e-12)
        cs_branch = scaled(w_cs, src=None, gate_caps=gate_pin, cgx=w_cs * cdev, rg=p["rg"],
                           side=-1)
    elif coupling == "ccc" and mode == "se":
        cgx = p["cg"] - p["ccc"] - p["cgs"] - p["cgd"]
        cg_branch = scaled(w_cg, src=0, gate_caps=(p["cgs"], 0.0), cgx=cgx + p["ccc"],
                           rg=p["rg"], side=+1)
        cs_branch = scaled(w_cs, src=None, gate_caps=(p["ccc"], 0.0), cgx=cgx + p["cgs"],
                           rg=p["rg"], side=-1)
    else:
        raise ValueError(f"balun: coupling {coupling!r} in mode {mode!r}")
    fol = Follower(a0=fo["a0"], f_p=fo["f_p"],
                   vn2=fo["vn2_sf"] + fo["vn2_tail"] + fo["vn2_bias"])
    # pin A: the CG source's junction and wiring (zapduo's pin capacitance, scaled), pin B: the CS
    # gate's pad in DIFF; in SE pin B is not used (no board, no source)
    c_a = w_cg * pin_capacitance(ch, "se")
    if mode == "se":
        return Circuit([cg_branch, cs_branch], c_pin=(c_a, 1e-15), g_pin=(0.0, 1.0),
                       follower=fol, temp_c=ch["corner"]["temp"], board=(True, False),
                       out_t3=out_t3(ch))
    return Circuit([cg_branch, cs_branch], c_pin=(c_a, 0.0), g_pin=(0.0, 0.0),
                   follower=fol, temp_c=ch["corner"]["temp"], board=(True, True),
                   out_t3=out_t3(ch))


def out_t3(ch: dict) -> complex | None:
    if not ch.get("two_tone", True):
        return None
    o = ch["output_stage"]
    return complex(o["t3_re"], o["t3_im"])


# The architecture's closed forms (the low-frequency limit of the equations above)

def closed_forms(ch: dict) -> dict:
    p, ld, fo = ch["pair"], ch["load"], ch["follower"]
    g, eta = p["g1"], p["gmb1"] / p["g1"]
    alpha = p["ccc"] / p["cg"]
    g_se = (alpha + eta) * g
    g_dp = (2 * alpha + eta) * g
    a, d = g_se * RS, g_dp * RS
    rl = 0.5 * (ld["rl_a"] + ld["rl_b"])
    return {"alpha": alpha, "eta": eta, "G_se": g_se, "G_dp": g_dp, "a": a, "d": d,
            "s11_se": abs(1 - a) / (1 + a), "sdd11": abs(1 - d) / (1 + d),
            "gain": g_dp * rl * fo["a0"],
            "F_M1": p["gamma1"] * g * (1 - alpha * g * RS) ** 2 / (g_dp ** 2 * RS),
            "F_M2": p["gamma2"] * g * (1 + a) ** 2 / (g_dp ** 2 * RS),
            "F_RL": 2 * (1 + a) ** 2 / (g_dp ** 2 * rl * RS),
            "amp_err_db": 20 * math.log10(1 + eta / alpha),
            **low_gain_forms(ch, a, g_dp)}


def low_gain_forms(ch: dict, a: float, g_dp: float) -> dict:
    """Step and partition noise with the drain node fed by ideal current sources:
    each side's output noise k^2*s_out + (1 - k)^2*s_dump (= 4kT*gamma*g_c*k*(1 - k) for groups of
    one gamma), over (1 - k)^2 of the signal."""
    lo = ch["low_gain"]
    k = lo["k"]
    part = k ** 2 * lo["s_out"] + (1 - k) ** 2 * lo["s_dump"]
    return {"step_db": -20 * math.log10(1 - k),
            "F_part": 2 * part * (1 + a) ** 2 / (4 * K_B * T0 * RS * (1 - k) ** 2 * g_dp ** 2)}


def figures(ch: dict, f: float = 500e6, gain: str = "high") -> dict:
    """The model's main figures at one frequency."""
    se, df = zapduo(ch, "se", gain=gain), zapduo(ch, "diff", gain=gain)
    ph, amp = se.balance(1e9)
    return {
        "gain_se_db": float(20 * np.log10(abs(se.gain(f, "se")[0]))),
        "gain_diff_db": float(20 * np.log10(abs(df.gain(f, "diff")[0]))),
        "s11_se_db": float(20 * np.log10(abs(se.s11(f, "se")[0]))),
        "sdd11_db": float(20 * np.log10(abs(df.s11(f, "diff")[0]))),
        "nf_se_db": float(se.nf_db(f, "se")[0]),
        "nf_diff_db": float(df.nf_db(f, "diff")[0]),
        "phase_err_1g_deg": ph,
        "amp_err_1g_db": amp,
        "iip3_dbm": se.two_tone(500e6, 510e6, -40.0)["iip3_dbm"],
    }


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: model/zapduo.py CHAR.json", file=sys.stderr)
        return 2
    try:
        ch = load(argv[1])
        for gain, tag in (("high", ""), ("low", "_low")):
            for k, v in figures(ch, gain=gain).items():
                print(f"model_{k}{tag} = {v:.6g}")
    except CharacterisationError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

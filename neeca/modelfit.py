# ==============================================================================
# modelfit.py                     model parameters from block runs
# ==============================================================================
# The fits behind model/neeca_int.va. A knot is one code's block runs (benches/
# model_rig.inc): its .ac vectors and two DC sweeps. Each knot gives the model's
# quantities at that code; across the knots each becomes a law in u = g / 1 mS,
# and the knots' own (code, vc, g) give the tuning map and g(vc). Every fit raises
# FitError on input that is missing, garbled or not physical.

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

G_UNIT   = 1e-3          # S: u = g / G_UNIT
F_FIT    = 10e6          # Hz: top of the .ac fit window
F_CODE   = 60e3          # Hz a code: the window's top, near ten times the edge
F_FLOOR  = 1e6           # Hz: lowest top of the window
ODD_FIT  = 5             # order of the odd polynomial of a DC sweep


class FitError(ValueError):
    """A fit cannot give a parameter from its data."""


# ---- checks ------------------------------------------------------------------

def _vec(x, name: str, n_min: int, complex_ok: bool = False) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if a.ndim != 1 or a.size < n_min:
        raise FitError(f"{name}: {a.size} values, need at least {n_min}")
    if not np.all(np.isfinite(a)):
        raise FitError(f"{name}: non-finite value")
    return a


def _window(f, y, f_max: float):
    f = _vec(f, "f", 3)
    y = _vec(y, "response", 3, complex_ok=True)
    if f.size != y.size:
        raise FitError(f"f has {f.size} points, the response {y.size}")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("f is not positive and rising")
    keep = f <= f_max * (1 + 1e-9)
    if keep.sum() < 3:
        raise FitError(f"fewer than 3 points up to {f_max:g} Hz")
    return f[keep], y[keep]


# ---- frequency responses -----------------------------------------------------

def fit_admittance(f, y, f_max: float = F_FIT, g_sign: int = 1, rel_tol: float = 0.05):
    """(g, C) of y = g + j w C, least squares up to f_max. g_sign (+1, -1 or 0 for either)
    is the sign that g must have; C must be positive. A residual above rel_tol of |y| at
    f_max (the response is not first order) raises FitError."""
    f, y = _window(f, y, f_max)
    w = 2 * np.pi * f
    g = float(np.mean(y.real))
    c = float(np.sum(w * y.imag) / np.sum(w * w))
    if c <= 0:
        raise FitError(f"capacitance {c:.3g} F is not positive")
    if g_sign and np.sign(g) != g_sign:
        raise FitError(f"conductance {g:.3g} S has the wrong sign")
    resid = np.max(np.abs(y - (g + 1j * w * c)))
    if resid > rel_tol * np.abs(y[-1]):
        raise FitError(f"not first order: residual {resid:.3g} S against |y| {abs(y[-1]):.3g} S")
    return g, c


def fit_lag(f, h, f_max: float = F_FIT, rel_tol: float = 0.05):
    """(h0, tau) of h = h0 / (1 + j w tau), least squares on 1/h up to f_max. h0 must be
    positive (the sink's sense); a residual above rel_tol of |h0| raises FitError."""
    f, h = _window(f, h, f_max)
    if np.any(h == 0):
        raise FitError("zero response")
    w = 2 * np.pi * f
    inv = 1 / h
    a = float(np.mean(inv.real))                 # 1 / h0
    if a <= 0:
        raise FitError(f"gain {1 / a if a else float('inf'):.3g} is not positive")
    b = float(np.sum(w * inv.imag) / np.sum(w * w))  # tau / h0
    h0, tau = 1 / a, b / a
    resid = np.max(np.abs(h - h0 / (1 + 1j * w * tau)))
    if resid > rel_tol * h0:
        raise FitError(f"not a first-order lag: residual {resid:.3g} against {h0:.3g}")
    return h0, tau


# ---- DC sweeps ---------------------------------------------------------------

def fit_odd(x, y, order: int = ODD_FIT):
    """(a1, a3) of y = a0 + a1 x + a2 x^2 + a3 x^3 + ... up to order, by least squares on x
    scaled to +-1 (a current sweep of microamperes would leave the powers unresolved), so
    y's value at x = 0 and its even part are fitted and left out."""
    x = _vec(x, "x", order + 2)
    y = _vec(y, "y", order + 2)
    if x.size != y.size:
        raise FitError(f"x has {x.size} points, y {y.size}")
    scale = float(np.max(np.abs(x)))
    if np.ptp(x) <= 0 or scale == 0:
        raise FitError("x does not vary")
    a = np.vstack([(x / scale) ** k for k in range(order + 1)]).T
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(coef[1] / scale), float(coef[3] / scale ** 3)


# ---- maps across the knots ---------------------------------------------------

N_KNOTS  = 8             # the model's g(vc) and tuning tables


def law_basis(u):
    u = np.asarray(u, dtype=float)
    return np.vstack([np.ones_like(u), u, u * u, 1 / u]).T


def fit_law(u, q):
    """(q0, q1, q2, qi) of q = q0 + q1 u + q2 u^2 + qi / u, least squares over the knots."""
    u = _vec(u, "u", 4)
    q = _vec(q, "q", 4)
    if u.size != q.size:
        raise FitError(f"u has {u.size} knots, q {q.size}")
    if np.any(u <= 0):
        raise FitError("u is not positive at every knot")
    coef, *_ = np.linalg.lstsq(law_basis(u), q, rcond=None)
    return tuple(float(c) for c in coef)


def law(c, u):
    return law_basis(u) @ np.asarray(c)


def check_tables(code, vc, g):
    """The knots' (code, vc, g), which the model interpolates: codes rising from 1, and vc
    and g rising with them."""
    code = _vec(code, "code", N_KNOTS)
    vc = _vec(vc, "vc", N_KNOTS)
    g = _vec(g, "g", N_KNOTS)
    if not code.size == vc.size == g.size == N_KNOTS:
        raise FitError(f"the model takes exactly {N_KNOTS} knots")
    if code[0] < 1 or np.any(np.diff(code) <= 0):
        raise FitError("knot codes do not rise from 1")
    if np.any(g <= 0) or np.any(np.diff(vc) <= 0) or np.any(np.diff(g) <= 0):
        raise FitError("vc and g do not rise with the code at every knot")


def pwl(x, xk, yk):
    """The model's interpolation: linear between knots, the end segments carried on."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    i = np.clip(np.searchsorted(xk, x) - 1, 0, len(xk) - 2)
    return yk[i] + (yk[i + 1] - yk[i]) * (x - xk[i]) / (xk[i + 1] - xk[i])


# ---- one knot ----------------------------------------------------------------

@dataclass
class Knot:
    """One code's block runs: vc, the .ac vectors by name, and the DC sweeps."""
    code: int
    vc: float
    f: np.ndarray
    ac: dict
    dc_end: dict = field(default_factory=dict)     # i, vd, sink_p, sink_n of block A
    dc_mir: dict = field(default_factory=dict)     # i, vd, sink_p, sink_n of block E

    @property
    def f_max(self) -> float:
        """Top of the .ac fit window: about ten times the code's ripple-band edge, so the
        fits see the band that sets the edge and not the far poles."""
        return float(np.clip(self.code * F_CODE, F_FLOOR, F_FIT))


AC_VECTORS = ["v(ap)", "v(an)", "i(va1p)", "i(va1n)", "i(va2p)", "i(va2n)",
              "v(bp)", "v(bn)", "i(vb1p)", "i(vb1n)",
              "v(cp)", "v(cn)", "i(vc1p)", "i(vc1n)", "i(vc2p)", "i(vc2n)",
              "i(vd1p)", "i(vd1n)",
              "v(ep)", "v(en)", "i(vep)", "i(ven)",
              "i(vfp)", "i(vfn)",
              "v(gp)", "v(gn)", "v(hp)", "v(hn)"]


def knot_g(k: Knot) -> float:
    """g of one knot alone: the end pole's O1 transconductance at low frequency."""
    try:
        vd = np.asarray(k.ac["v(ap)"]) - np.asarray(k.ac["v(an)"])
        h = (-np.asarray(k.ac["i(va1p)"]) + np.asarray(k.ac["i(va1n)"])) / vd
    except KeyError as exc:
        raise FitError(f"code {k.code}: no .ac vector {exc}") from None
    return fit_lag(k.f, h, f_max=k.f_max)[0]


def knot_quantities(k: Knot, need_dc: bool = True) -> dict:
    """The model's quantities at one knot (conductances in S, capacitances in F, gains and
    cubic terms as the model has them), from its .ac vectors (drive 1 A or 1 V) and DC
    sweeps. A source's current is into its + node, so a block's sink is minus it. Without
    need_dc a knot may lack its DC sweeps, and its cubic terms are then zero."""
    miss = [n for n in AC_VECTORS if n not in k.ac]
    if miss:
        raise FitError(f"code {k.code}: no .ac vector {miss[0]}")
    if need_dc and not (k.dc_end and k.dc_mir):
        raise FitError(f"code {k.code}: no DC sweep of the end pole or the mirror")
    v = {n: _vec(k.ac[n], n, 3, complex_ok=True) for n in AC_VECTORS}
    f = k.f
    q = {}

    def fit_admittance_(label, y, **kw):
        try:
            return fit_admittance(f, y, f_max=k.f_max, **kw)
        except FitError as exc:
            raise FitError(f"code {k.code}, {label}: {exc}") from None

    def fit_lag_(label, h):
        try:
            return fit_lag(f, h, f_max=k.f_max)
        except FitError as exc:
            raise FitError(f"code {k.code}, {label}: {exc}") from None

    def dm_input(p, n):
        vd = v[p] - v[n]
        return fit_admittance_(f"input at {p}", 1 / vd, g_sign=0)     # Y_d = i / v_d

    def dm_sink(vd, ip, in_):
        return (-v[ip] + v[in_]) / 2 / (vd / 2)         # sink per side over v_x

    # ---- g: the end pole's O1 transconductance ----
    vd_a = v["v(ap)"] - v["v(an)"]
    g, ce1 = fit_lag_("A, O1", dm_sink(vd_a, "i(va1p)", "i(va1n)"))
    q["g"] = g
    g2, ce2 = fit_lag_("A, O2", dm_sink(vd_a, "i(va2p)", "i(va2n)"))

    # ---- common mode: C_X and g_cm (G end, H middle), per side ----
    gcm_e, cx_e = fit_admittance_("G, common mode", 1 / v["v(gp)"])
    gcm_m, cx_m = fit_admittance_("H, common mode", 1 / v["v(hp)"])

    # ---- pole 3 (A) ----
    yr, cd = dm_input("v(ap)", "v(an)")
    q["p3"] = dict(RIN=2 * yr / g, RCM=gcm_e / g, C=cd - cx_e / 2, CX=cx_e,
                   K1=1.0, K2=g2 / g, CE=g * (ce1 + ce2) / 2)

    # ---- pole 1 (B): O2 off ----
    yr, cd = dm_input("v(bp)", "v(bn)")
    vd_b = v["v(bp)"] - v["v(bn)"]
    gb, ceb = fit_lag_("B, O1", dm_sink(vd_b, "i(vb1p)", "i(vb1n)"))
    q["p1"] = dict(RIN=2 * yr / g, RCM=gcm_e / g, C=cd - cx_e / 2, CX=cx_e,
                   K1=gb / g, K2=0.0, CE=g * ceb)

    # ---- pole 2 (C) ----
    yr, cd = dm_input("v(cp)", "v(cn)")
    vd_c = v["v(cp)"] - v["v(cn)"]
    gc1, cec1 = fit_lag_("C, O1", dm_sink(vd_c, "i(vc1p)", "i(vc1n)"))
    gc2, cec2 = fit_lag_("C, O2", dm_sink(vd_c, "i(vc2p)", "i(vc2n)"))
    q["mid"] = dict(RIN=2 * yr / g, RCM=gcm_m / g, C=cd - cx_m / 2, CX=cx_m,
                    K1=gc1 / g, K2=gc2 / g, CE=g * (cec1 + cec2) / 2)

    # ---- stack outputs (D): per side, 0.5 V a side ----
    go, co = fit_admittance_("D, output", (-v["i(vd1p)"] + v["i(vd1n)"]) / 2 / 0.5)
    for pole in ("p1", "p3", "mid"):
        q[pole].update(RO=go / g, CO=co)

    # ---- mirror (E, F) ----
    vd_e = v["v(ep)"] - v["v(en)"]
    ym, cmd = fit_admittance_("E, input", 1 / vd_e)
    hm, cem = fit_lag_("E, gain", (-v["i(vep)"] + v["i(ven)"]) / 2 / vd_e)
    gom, com = fit_admittance_("F, output", (-v["i(vfp)"] + v["i(vfn)"]) / 2 / 0.5)
    q["mir"] = dict(RM=2 * ym / g, CM=2 * cmd, KM=2 * hm / g, CEM=g * cem, ROM=gom / g, COM=com)

    # ---- cubic terms from the DC sweeps ----
    q["p3"]["GT"] = q["p1"]["GT"] = 0.0
    q["mid"]["GT"] = 0.0
    q["p3"]["AT"] = q["p1"]["AT"] = q["mid"]["AT"] = 0.0
    q["mir"]["BT"] = 0.0
    if k.dc_end:
        d = k.dc_end
        a1, a3 = fit_odd(d["vd"], d["i"])                     # i = (g_in/2) v_d + G3 v_d^3
        s1, s3 = fit_odd(np.asarray(d["vd"]) / 2,
                         (np.asarray(d["sink_p"]) - np.asarray(d["sink_n"])) / 2)
        if a1 <= 0 or s1 <= 0:
            raise FitError(f"code {k.code}: end-pole DC sweep with a slope of the wrong sign")
        for pole in ("p1", "p3"):
            q[pole]["GT"] = a3
        for pole in ("p1", "p3", "mid"):
            q[pole]["AT"] = s3 / s1
    if k.dc_mir:
        d = k.dc_mir
        c1, c3 = fit_odd(d["i"], (np.asarray(d["sink_p"]) - np.asarray(d["sink_n"])) / 2)
        if c1 <= 0:
            raise FitError(f"code {k.code}: mirror DC sweep with a slope of the wrong sign")
        gm = q["mir"]["RM"] * g
        q["mir"]["BT"] = (c3 / c1) * gm * gm / 4          # i_in = g_m v_d / 2 in the model
    return q


def save_knots(path, knots) -> None:
    """The knots' data as one .npz (a record of the run, for a fit to be read again)."""
    arrays = {}
    for k in knots:
        arrays[f"k{k.code}_vc"] = np.array([k.vc])
        arrays[f"k{k.code}_f"] = k.f
        for n, x in k.ac.items():
            arrays[f"k{k.code}_ac_{n}"] = np.asarray(x)
        for tag, d in (("end", k.dc_end), ("mir", k.dc_mir)):
            for n, x in d.items():
                arrays[f"k{k.code}_dc{tag}_{n}"] = np.asarray(x)
    np.savez(path, codes=np.array([k.code for k in knots]), **arrays)


def load_knots(path) -> list:
    """The knots saved by save_knots."""
    z = np.load(path)
    knots = []
    for c in z["codes"]:
        p = f"k{c}_"
        ac = {n[len(p) + 3:]: z[n] for n in z.files if n.startswith(p + "ac_")}
        dc = {t: {n[len(p) + 2 + len(t) + 1:]: z[n] for n in z.files if n.startswith(f"{p}dc{t}_")}
              for t in ("end", "mir")}
        knots.append(Knot(int(c), float(z[p + "vc"][0]), z[p + "f"], ac, dc["end"], dc["mir"]))
    return knots


# ---- across the knots --------------------------------------------------------

CARD_KEYS = {
    "p1":  ["RIN", "RCM", "C", "CX", "K1", "K2", "CE", "RO", "CO"],
    "p3":  ["RIN", "RCM", "C", "CX", "K1", "K2", "CE", "RO", "CO"],
    "mid": ["RIN", "RCM", "C", "CX", "K1", "K2", "CE", "RO", "CO"],
    "mir": ["RM", "CM", "KM", "CEM", "ROM", "COM"],
}
CUBIC_KEYS = {"p1": ["GT", "AT"], "p3": ["GT", "AT"], "mid": ["GT", "AT"], "mir": ["BT"]}
CARD_NAMES = {"p1": ("int_p1", "neeca_int"), "p3": ("int_p3", "neeca_int"),
              "mid": ("int_mid", "neeca_int"), "mir": ("mir", "neeca_mir")}


@dataclass
class Fit:
    code: np.ndarray                # knot codes
    vc: np.ndarray                  # vc at the knots
    g: np.ndarray                   # g at the knots
    cards: dict                     # block: {KEY0: .., KEY1: .., KEY2: .., KEYI: ..}
    resid: dict                     # each law's largest residual, % of its largest value


def fit_knots(knots: list, need_dc: bool = True) -> Fit:
    """The model's parameters from N_KNOTS knots."""
    if len(knots) != N_KNOTS:
        raise FitError(f"{len(knots)} knots, the model takes {N_KNOTS}")
    qs = [knot_quantities(k, need_dc) for k in knots]
    g = np.array([q["g"] for q in qs])
    vc = np.array([k.vc for k in knots])
    code = np.array([k.code for k in knots], dtype=float)
    check_tables(code, vc, g)
    u = g / G_UNIT
    resid = {}
    cards = {}
    for blk, keys in CARD_KEYS.items():
        card = {}
        for key in keys + CUBIC_KEYS[blk]:
            vals = np.array([q[blk][key] for q in qs])
            c = fit_law(u, vals)
            for tag, ci in zip(("0", "1", "2", "I"), c):
                card[f"{key}{tag}"] = ci
            scale = np.max(np.abs(vals))
            if scale > 0 and key in keys:
                resid[f"{blk}_{key}_pct"] = float(np.max(np.abs(law(c, u) - vals)) / scale * 100)
        card["UMIN"] = float(u.min() / 2)
        cards[blk] = card
    return Fit(code, vc, g, cards, resid)


def cards_text(fit: Fit, title: str) -> str:
    """.model cards of the model at one corner: int_p1, int_mid, int_p3, mir and tune."""
    vk = " ".join(f"V{i + 1}={v:.8g}" for i, v in enumerate(fit.vc))
    gk = " ".join(f"LG{i + 1}={np.log(x):.8g}" for i, x in enumerate(fit.g))
    nk = " ".join(f"N{i + 1}={int(c)}" for i, c in enumerate(fit.code))
    lines = [f"* {title}", "* model cards, written by benches/model.py from block runs"]
    for blk, (name, module) in CARD_NAMES.items():
        items = " ".join(f"{k}={v:.8g}" for k, v in fit.cards[blk].items())
        lines.append(f".model {name} {module} {vk} {gk} {items}")
    lines.append(f".model tune neeca_tune_m {vk} {nk}")
    return "\n".join(lines) + "\n"

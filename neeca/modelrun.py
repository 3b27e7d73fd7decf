# ==============================================================================
# modelrun.py                  block runs and the fitted model of one corner
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, measure, modeldeck, modelfit
from .ngpipe import Session
from .spice import read_wrdata

BENCHES = Path(__file__).resolve().parent.parent / "benches"
BIAS    = BENCHES / "model_bias.inc"
RIG     = BENCHES / "model_rig.inc"
DC_RIG  = BENCHES / "model_dc.inc"
KNOTS   = [8, 16, 32, 64, 112, 160, 208, 255]
FIT_AC  = "ac dec 10 100k 10meg"
SWEEP_N = 8             # DC sweep steps
SWEEP_V = 0.04          # DC sweep peak, as X's voltage a side (V)
TARGETS = {"1m5": 1.5e6, "6m": 6e6}
BAND    = (1.5e6, 6e6)  # the tuning range


# ---- block runs --------------------------------------------------------------

def dc_sweep(s, folder: Path, src, ipk, p, n, sp, sn, tag):
    """DC sweep of src over +-ipk: the sweep current, v(p) - v(n) and the sinks of the two
    held outputs (minus the currents of their sources)."""
    out = folder / f"dc_{tag}.txt"
    out.unlink(missing_ok=True)
    s.cmd(f"dc {src} {-ipk:.6g} {ipk:.6g} {2 * ipk / SWEEP_N:.6g}")
    s.cmd(f"let vd_{tag} = v({p}) - v({n})")
    s.cmd(f"wrdata {out} vd_{tag} i({sp}) i({sn})")
    i, (vd, ip, in_) = read_wrdata(out, 3)
    return {"i": i, "vd": vd, "sink_p": -ip, "sink_n": -in_}


def block_runs(env, log=print) -> list:
    """One Knot a code of KNOTS, from the rig's .ac in one session and the DC sweeps of blocks
    A and E in a second, smaller one, both through signoff's netlist."""
    decks = {}
    for name, rig in (("model_rig", RIG), ("model_dc", DC_RIG)):
        decks[name] = env.dir / f"{name}.sp"
        decks[name].write_text(bench.deck(env, f"model block runs at {env.corner}",
                                          BIAS.read_text() + rig.read_text()))
    knots = []
    out = env.dir / "rig_ac.txt"
    with Session(decks["model_rig"], env.dir) as s, \
            Session(decks["model_dc"], env.dir, log_name="session_dc.log") as d:
        for code in KNOTS:
            bench.set_code(s, env.vdd, code)
            s.cmd("op")
            vc = s.values("print v(vc)", ["v(vc)"])["v(vc)"]
            out.unlink(missing_ok=True)
            s.cmd(FIT_AC)
            s.cmd(f"wrdata {out} " + " ".join(modelfit.AC_VECTORS))
            f, vecs = read_wrdata(out, len(modelfit.AC_VECTORS), complex=True)
            k = modelfit.Knot(code, vc, f, dict(zip(modelfit.AC_VECTORS, vecs)))

            # DC sweeps about the bias point, sized by g
            g = modelfit.knot_g(k)
            bench.set_code(d, env.vdd, code)
            k.dc_end = dc_sweep(d, env.dir, "ia", SWEEP_V * g, "ap", "an", "va1p", "va1n", "end")
            k.dc_mir = dc_sweep(d, env.dir, "ie", SWEEP_V * g, "ep", "en", "vep", "ven", "mir")
            knots.append(k)
            log(f"# knot code {code}: vc = {vc:.4f} V, g = {g * 1e6:.1f} uS")
    return knots


@dataclass
class Model:
    fit: modelfit.Fit
    cards: Path
    osdi: Path


def fit_model(env, log=print) -> Model:
    """Block runs, fit, .model cards and a fresh compile, all in env.dir."""
    knots = block_runs(env, log)
    modelfit.save_knots(env.dir / "knots.npz", knots)
    fit = modelfit.fit_knots(knots)
    cards = env.dir / "model_cards.inc"
    cards.write_text(modelfit.cards_text(fit, f"NEECA model at {env.corner}"))
    return Model(fit, cards, modeldeck.compile_va(env.dir))


# ---- transistor filter -------------------------------------------------------

def filter_deck(env, tran_in: str | None = None, extra: str = "") -> Path:
    """The whole filter on transistors in the benches' environment at code 0, with extra
    lines of the bench's own."""
    body = bench.environment(env.vdd, 0, ac_in=1.0, tran_in=tran_in, cmix=bench.mixer_cap())
    deck = env.dir / "filter.sp"
    deck.write_text(bench.deck(env, f"filter at {env.corner}", body + extra))
    return deck


def transistor_edges(s, env) -> dict:
    """{name: (code, edge in Hz)} of the whole filter in session s, searched as trim does."""
    got = {}
    for name, target in TARGETS.items():
        code, f, g = bench.find_code(s, env, target)
        got[name] = (code, measure.ripple_edge(f, g, target))
    return got


# ---- model sweep -------------------------------------------------------------

def code_sweep(folder: Path, model: Model, codes=range(1, 256), cmix: float = 1e-12):
    """{code: (edge in Hz, ripple in dB)} of the model filter. Each code's edge is found
    twice: first against a target from the tuning law's proportion to the code, then
    against that edge, so G_max and the ripple floor follow the code."""
    f, gains = modeldeck.run_filters(folder, model.osdi, model.cards, list(codes), cmix)
    out = {}
    for c in codes:
        guess = 6e6 * c / 150
        edge = measure.ripple_edge(f, gains[c], guess)
        edge = measure.ripple_edge(f, gains[c], edge)
        out[c] = (edge, measure.ripple_db(f, gains[c], edge, edge))
    return out


def band_step_pct(sweep: dict, band=BAND) -> float:
    """Largest step of the edge from one code to the next (%), over the steps that start
    or end inside the band; the band must be covered by the sweep."""
    codes = sorted(sweep)
    edges = np.array([sweep[c][0] for c in codes])
    if edges.min() > band[0] or edges.max() < band[1]:
        raise ValueError(f"the sweep's edges {edges.min():g}-{edges.max():g} Hz do not cover the band")
    steps = []
    for a, b in zip(range(len(codes) - 1), range(1, len(codes))):
        if codes[b] != codes[a] + 1:
            raise ValueError(f"codes {codes[a]} and {codes[b]} are not adjacent")
        if band[0] <= edges[b] and edges[a] <= band[1]:
            steps.append(100.0 * (edges[b] / edges[a] - 1))
    return float(max(steps))

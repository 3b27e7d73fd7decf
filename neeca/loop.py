# ==============================================================================
# loop.py                        loop gain of one joint of the whole filter
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from . import bench, measure, tian
from .ngpipe import Session
from .spice import read_wrdata

AC       = "ac dec 20 1 10g"
T_KICK   = 1e-6
# held transient's print step and largest step: the kicks' edges are breakpoints, so the
# truncation-error control, not a fixed 10 ns step, resolves them
TRAN_STEP, TRAN_MAX = "10n", "100n"
PORTS_IN = ("inp", "inn")    # top-level nets of the bench, not inside the DUT


class LoopError(RuntimeError):
    """A loop measured and found not working: a failure, never a margin."""


@dataclass
class Joint:
    """One joint of the top: the net, the driver and load ports of the instance that holds
    both, and whether other lines of the top use the net too."""
    tag: str
    net: str
    ports: tuple[str, str] = ("cmo", "cmi")
    shared: bool = False


def node(joint: Joint, name: str) -> str:
    """The vector of a top-level net in the cut copy (the joint's own net is its load side)."""
    if name in PORTS_IN:
        return f"v({name})"
    return f"v(xdut.{joint.net}i)" if name == joint.net else f"v(xdut.{name})"


def probe_lines(joint: Joint, kicks) -> str:
    """Tian probe, the hold for the open-loop transient, and the kicks, inside the cut copy."""
    n = joint.net
    out = [
        "* Tian probe from the driver side to the load side",
        f"VTIAN {n}o {n}i dc 0 ac 0",
        f"ITIAN vss {n}o dc 0 ac 0",
        "* hold: 1 TOhm in the .ac runs, 1 mOhm for the held transient",
        f"RHOLD {n}o hold 1e12",
        "VHOLD hold vss dc 0",
        "* kicks, zero at DC and in .ac",
    ]
    for name, net, amp in kicks:
        at = f"{n}i" if net == n else net
        out.append(f"{name.upper()} vss {at} dc 0 pulse(0 {amp:g} {T_KICK:g} 1n 1n 10n 1)")
    return "\n".join(out) + "\n"


def measure_joint(env: bench.Env, joint: Joint, cells_text: str, kicks, watch,
                  t_tran: float, check: Callable | None = None, keep: bool = False) -> dict:
    """Return ratio T of the joint, its margins, and the open-loop count, at env's code.

    check(session) runs at the operating point and raises LoopError when the loop does not
    regulate there, where a small-signal margin would mean nothing.
    """
    top_text = (bench.CELLS / "neeca.sp").read_text()
    name = f"neeca_open_{joint.tag}"
    cut, inst = tian.break_joint(top_text, "neeca", joint.net, cells_text, name,
                                 probe_lines(joint, kicks), joint.ports, joint.shared)
    deck = env.dir / f"{joint.tag}.sp"
    body = bench.environment(env.vdd, env.code, top=name)
    deck.write_text(bench.deck(env, f"{joint.tag} ({inst}) at {env.corner}, code {env.code}",
                               body, extra_cells=cut))
    drv, vt, it = f"v(xdut.{joint.net}o)", "v.xdut.vtian", "i.xdut.itian"
    names = [node(joint, w) for w in watch]
    runs = []

    with Session(deck, env.dir) as s:
        s.cmd("op")
        vop = s.values(f"print {drv}", [drv])[drv]
        info = check(s) if check else {}

        # two .ac runs
        s.cmd(f"alter @v.xdut.vhold[dc] = {vop:.12g}")
        for vac, iac in ((1, 0), (0, 1)):
            s.cmd(f"alter @{vt}[acmag] = {vac}")
            s.cmd(f"alter @{it}[acmag] = {iac}")
            s.cmd(AC)
            out = env.dir / f"{joint.tag}_ac{len(runs) + 1}.txt"
            out.unlink(missing_ok=True)
            s.cmd(f"wrdata {out} {drv} i({vt})")
            runs.append(read_wrdata(out, 2, complex=True))
        s.cmd(f"alter @{vt}[acmag] = 0")
        s.cmd(f"alter @{it}[acmag] = 0")

        # held circuit, kicked
        s.cmd("alter @r.xdut.rhold[resistance] = 1m")
        s.cmd("save " + " ".join(names + [drv]))
        s.cmd(f"tran {TRAN_STEP} {t_tran:g} 0 {TRAN_MAX}", timeout=1800)
        out = env.dir / f"{joint.tag}_held.txt"
        out.unlink(missing_ok=True)
        s.cmd(f"wrdata {out} " + " ".join(names + [drv]))
        t, vecs = read_wrdata(out, len(names) + 1)

    # return ratio
    (f1, (v1, i1)), (f2, (v2, i2)) = runs
    if f1.shape != f2.shape or not np.allclose(f1, f2, rtol=1e-9):
        raise RuntimeError(f"{joint.tag}: the two .ac runs have different frequencies")
    T = tian.return_ratio(v1, i1, v2, i2)
    if not T[0].real > 0 or abs(np.angle(T[0], deg=True)) > 30:
        raise LoopError(f"{joint.tag}: T = {T[0]:.3g} at {f1[0]:g} Hz: not negative feedback")
    Y = tian.split_admittance(v1, i1, v2, i2)

    # open-loop count: the held circuit decays, then Y's RHP zeros
    pre = np.searchsorted(t, T_KICK) - 1
    if pre < 1:
        raise RuntimeError(f"{joint.tag}: no transient points before the kick")
    held = np.array(vecs)
    if np.max(np.abs(held[-1] - vop)) > 1e-6:
        raise RuntimeError(f"{joint.tag}: the probe's node was not held")
    dev = held[:-1] - held[:-1, pre:pre + 1]
    try:
        tail = tian.decay(t, dev, T_KICK)
    except ValueError as exc:
        raise RuntimeError(f"{joint.tag}: open loop with the probe's node held: {exc}") from None
    n_rhp = tian.rhp_excess(f1, Y)
    if n_rhp < 0:
        raise RuntimeError(f"{joint.tag}: Y has more RHP poles than zeros ({n_rhp}) while the "
                           "held circuit decays: inconsistent")

    pm = measure.phase_margin(f1, T, n_rhp)
    if keep:
        np.savetxt(env.dir / f"{joint.tag}_T.txt",
                   np.column_stack([f1, T.real, T.imag, Y.real, Y.imag]),
                   header="f T.re T.im Y.re Y.im")
    return {"pm": pm, "gm_db": measure.gain_margin_db(f1, T), "peak_db": measure.peaking_db(f1, T),
            "t0_db": 20 * np.log10(abs(T[0])), "t_max_db": 20 * np.log10(np.max(np.abs(T))),
            "n_rhp": n_rhp, "vop": vop, "tail": tail, "f": f1, "T": T, "inst": inst, **info}


def report(tag: str, r: dict) -> None:
    """Comment lines on one measured loop."""
    pm = r["pm"]
    print(f"# {tag}: {r['inst']} at {r['vop']:.4f} V, stable = {pm.stable}, encirclements = "
          f"{pm.n_encirclements}, held tail = {r['tail']:.2g} of peak")
    if not np.isfinite(pm.f_unity):
        print(f"# {tag}: |T| < 1 at every frequency (at most {r['t_max_db']:.1f} dB): no "
              "crossover, so the margin reads 180 deg")

# ==============================================================================
# tian.py                                       CMFB loop gain by the Tian probe
# ==============================================================================

# Method: M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
# stability", IEEE Circuits and Devices Magazine, 2001.

from __future__ import annotations

import math
import re

import numpy as np

from .measure import _complex_1d, _freq_axis, _real_1d

# ---- the formula -------------------------------------------------------------

# The loop is cut at one wire, between the driver side a (a CMFB output, cmo) and the load
# side b (the gates it drives, cmi). VT runs from a (+) to b (-) and IT from ground into a,
# both zero at DC, so the operating point is the closed loop's. Two AC runs are made:
#
#   run 1   VT = 1, IT = 0    v1 = v(a), i1 = i(VT)
#   run 2   VT = 0, IT = 1    v2 = v(a), i2 = i(VT)
#
#   X = 2 (i1 v2 - v1 i2) + v1 + i2,    T = -1 / (1 - 1/X),    1 + T = 1 / (1 - X)
#
# i(VT) is the current from a through VT to b. A negative-feedback loop has T > 0 at DC.
# With the short-circuit admittances of the network seen from a and b,
# T = (y12 + y21) / (y11 + y22) and the split admittance is Y = y11 + y22 = (1 - X) / v2.


def _runs(v1, i1, v2, i2):
    a = [_complex_1d(x, n, 1) for x, n in ((v1, "v1"), (i1, "i1"), (v2, "v2"), (i2, "i2"))]
    if len({x.size for x in a}) != 1:
        raise ValueError("v1, i1, v2, i2 differ in length: " + ", ".join(str(x.size) for x in a))
    return a


def tian_x(v1, i1, v2, i2) -> np.ndarray:
    """X = 2 (i1 v2 - v1 i2) + v1 + i2 of the two runs."""
    v1, i1, v2, i2 = _runs(v1, i1, v2, i2)
    return 2.0 * (i1 * v2 - v1 * i2) + v1 + i2


def return_ratio(v1, i1, v2, i2) -> np.ndarray:
    """Return ratio T = -1 / (1 - 1/X), closed loop 1 / (1 + T)."""
    x = tian_x(v1, i1, v2, i2)
    if np.any(x == 0) or np.any(x == 1):
        raise ValueError("Tian runs give X = 0 or 1: the probe sees no loop (or T = -1)")
    t = -1.0 / (1.0 - 1.0 / x)
    if not np.all(np.isfinite(t)):
        raise ValueError("Tian runs give a non-finite T")
    return t


def split_admittance(v1, i1, v2, i2) -> np.ndarray:
    """Y = y11 + y22 = (1 - X) / v2, both sides of the cut with no transmission between them."""
    x = tian_x(v1, i1, v2, i2)
    _, _, v2, _ = _runs(v1, i1, v2, i2)
    if np.any(v2 == 0):
        raise ValueError("Tian run 2 gives v2 = 0: the probe's node is shorted")
    return (1.0 - x) / v2


# ---- netlist surgery ---------------------------------------------------------

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.I)
_ENDS   = re.compile(r"^\s*\.ends\b", re.I)


def subckt_block(text: str, name: str):
    """(lines, start, end) with the line indices of `.subckt name` and its `.ends`."""
    lines = text.splitlines()
    start = None
    for n, ln in enumerate(lines):
        m = _SUBCKT.match(ln)
        if m and m.group(1).lower() == name.lower():
            if start is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            start = n
        elif start is not None and _ENDS.match(ln):
            return lines, start, n
    if start is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    raise ValueError(f"subcircuit {name} has no .ends")


def subckt_ports(text: str, name: str) -> list[str]:
    """Port names of `.subckt name` in text (no continuation lines allowed)."""
    lines, s, _ = subckt_block(text, name)
    if s + 1 < len(lines) and lines[s + 1].lstrip().startswith("+"):
        raise ValueError(f"subcircuit {name}: continuation lines are not supported")
    ports = [p for p in _SUBCKT.match(lines[s]).group(2).split() if "=" not in p]
    if not ports:
        raise ValueError(f"subcircuit {name} has no ports")
    return ports


def break_joint(top_text: str, top: str, net: str, cells_text: str, new_name: str,
                probe_lines: str = "", ports: tuple[str, str] = ("cmo", "cmi"),
                shared: bool = False) -> tuple[str, str]:
    """(copy text, instance name) of subcircuit top renamed new_name, with its joint net cut.

    The joint is the one instance of top whose ports ports[0] (the driver) and ports[1] (the
    load) both sit on net. In the copy the driver port goes to <net>o and the load port to
    <net>i, and probe_lines are placed before .ends. With shared, other lines of top may use
    net too (further loads), and move to <net>i with the joint's load port; without it, no other
    line may use net. The instance's subcircuit is looked up in cells_text or top_text. A joint
    that is missing, ambiguous or not on exactly those two ports raises ValueError.
    """
    lines, s, e = subckt_block(top_text, top)
    body = lines[s + 1:e]
    drv, load = (p.lower() for p in ports)

    # lines on the net
    tok = net.lower()
    users = [n for n, ln in enumerate(body)
             if not ln.lstrip().startswith("*") and tok in [t.lower() for t in ln.split()]]
    if not users:
        raise ValueError(f"{top}: no net {net}: the joint to break is missing")
    if any(body[n].lstrip().startswith("+") for n in users):
        raise ValueError(f"{top}: net {net} on a continuation line: not supported")
    if any(n + 1 < len(body) and body[n + 1].lstrip().startswith("+") for n in users):
        raise ValueError(f"{top}: an instance on net {net} continues on the next line: not supported")
    if len(users) != 1 and not shared:
        raise ValueError(f"{top}: net {net} is used on {len(users)} lines; a joint is one instance")

    # the joint: the one instance with both ports on the net
    joints = []
    for n in users:
        toks = body[n].split()
        if not toks[0].lower().startswith("x"):
            continue
        nodes = [t for t in toks[1:] if "=" not in t]
        cell, nodes = nodes[-1], nodes[:-1]
        names = subckt_ports(cells_text + "\n" + top_text, cell)
        if len(names) != len(nodes):
            raise ValueError(f"{toks[0]}: {len(nodes)} nodes for {cell}'s {len(names)} ports")
        low = [p.lower() for p in names]
        at = [k for k, x in enumerate(nodes) if x.lower() == tok]
        if drv in low and load in low and sorted(at) == sorted([low.index(drv), low.index(load)]):
            joints.append((n, toks, nodes, cell, low))
        elif not shared:
            if drv not in low or load not in low:
                raise ValueError(f"{cell} has no ports {ports[0]} and {ports[1]}")
            raise ValueError(f"{toks[0]}: net {net} is on ports "
                             f"{[names[k] for k in at]}, not on exactly {ports[0]} and {ports[1]}")
    if not joints:
        raise ValueError(f"{top}: no instance has both {ports[0]} and {ports[1]} on net {net}")
    if len(joints) != 1:
        raise ValueError(f"{top}: {len(joints)} instances join {ports[0]} and {ports[1]} on {net}")

    # the copy
    n, toks, nodes, cell, low = joints[0]
    nodes[low.index(drv)] = f"{net}o"
    nodes[low.index(load)] = f"{net}i"
    params = [t for t in toks[1:] if "=" in t]
    body[n] = " ".join([toks[0]] + nodes + [cell] + params)
    for m in users:
        if m != n:
            body[m] = " ".join(f"{net}i" if t.lower() == tok else t for t in body[m].split())
    head = _SUBCKT.match(lines[s])
    out = [f".subckt {new_name} {head.group(2)}".rstrip(),
           f"* copy of {top} with the joint {net} cut: {toks[0]} {ports[0]} on {net}o, "
           f"{ports[1]} on {net}i"]
    out += body
    if probe_lines:
        out += probe_lines.rstrip("\n").splitlines()
    out.append(f".ends {new_name}")
    return "\n".join(out) + "\n", toks[0]


# ---- open-loop RHP poles -----------------------------------------------------

# T = (y12 + y21) / Y, and every y is a transfer of the circuit with a and b both held, whose
# characteristic is D_h. The poles of T are then the zeros of D_h (the held circuit's own
# modes, shown by a kicked transient in decay) and the right-half-plane zeros of Y (counted
# from the measured Y in rhp_excess).

ASYM_DEG  = 20.0        # end phase window
SLOPE_TOL = 0.2         # top slope window


def rhp_excess(f, F, n_top: int = 6) -> int:
    """Right-half-plane zeros less poles of a real rational F(s), from F(j 2 pi f).

    By the argument principle, Z_rhp - P_rhp = m/2 - Delta/pi, with m the log-log slope at the
    top (zeros less poles) and Delta the phase change from DC to infinity. F must start within
    ASYM_DEG of the real axis, and over its last n_top points must reach its asymptote (slope
    within SLOPE_TOL of m, phase within ASYM_DEG of m 90 deg modulo 180), or ValueError is
    raised. The phase is unwrapped over the data, which needs 20 points a decade or more.
    """
    f = _freq_axis(f, "f", max(3, n_top))
    F = _complex_1d(F, "F", 3)
    if F.shape != f.shape:
        raise ValueError(f"f and F differ in length ({f.size} vs {F.size})")
    if np.any(F == 0):
        raise ValueError("F is zero on the axis: a root on the imaginary axis")
    ph = np.unwrap(np.angle(F))
    p0 = math.pi * round(ph[0] / math.pi)
    if abs(ph[0] - p0) > math.radians(ASYM_DEG):
        raise ValueError(f"undecided: F at {f[0]:g} Hz is at {math.degrees(ph[0]):.1f} deg, "
                         "not near the real axis; extend the sweep down")
    slope = np.polyfit(np.log(f[-n_top:]), np.log(np.abs(F[-n_top:])), 1)[0]
    m = int(round(slope))
    if abs(slope - m) > SLOPE_TOL:
        raise ValueError(f"undecided: F's log-log slope at the top is {slope:.2f}, no asymptote; "
                         "extend the sweep up")
    p_inf = m * math.pi / 2 + math.pi * round((ph[-1] - m * math.pi / 2) / math.pi)
    if abs(ph[-1] - p_inf) > math.radians(ASYM_DEG):
        raise ValueError(f"undecided: F's phase at the top {math.degrees(ph[-1]):.1f} deg is not "
                         f"near its asymptote for slope {m}; extend the sweep up")
    return int(round(m / 2 - (p_inf - p0) / math.pi))


def decay(t, dev, t_kick: float, tail: float = 0.2, ratio: float = 0.02,
          floor: float = 1e-6) -> float:
    """Tail peak over peak of a kicked transient of the held circuit, when its modes decay.

    dev holds the node deviations from their pre-kick values, one row a node. After t_kick the
    largest deviation must exceed floor, and over the last tail of the window it must stay
    below ratio times that peak and no larger than over the span before. A growing tail raises
    ValueError("grows"), and one that has neither grown nor decayed raises "undecided", so an
    unestablished open loop is never taken as stable.
    """
    t = _real_1d(t, "t", 10)
    d = np.atleast_2d(np.asarray(dev, dtype=float))
    if d.ndim != 2 or d.shape[1] != t.size:
        raise ValueError(f"dev: expected rows of {t.size} points, got shape {d.shape}")
    if not np.all(np.isfinite(d)):
        raise ValueError("dev: contains NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("t: time must not fall")
    t_kick = float(t_kick)
    if not t[0] <= t_kick < t[-1]:
        raise ValueError(f"t_kick = {t_kick:g} is outside the window")
    env = np.max(np.abs(d), axis=0)
    after = t >= t_kick
    peak = float(np.max(env[after]))
    if not peak > floor:
        raise ValueError(f"undecided: the kick moved no node by more than {floor:g} V")
    span = t[-1] - t_kick
    last = t >= t[-1] - tail * span
    prev = (t >= t[-1] - 2 * tail * span) & ~last
    if not np.any(last) or not np.any(prev):
        raise ValueError("undecided: too few points in the tail")
    tail_pk, prev_pk = float(np.max(env[last])), float(np.max(env[prev]))
    if tail_pk > prev_pk and tail_pk > ratio * peak:
        raise ValueError(f"grows: the held circuit's deviation rises from {prev_pk:.3g} to "
                         f"{tail_pk:.3g} V at the end of the window (an open-loop RHP pole)")
    if tail_pk > ratio * peak:
        raise ValueError(f"undecided: the deviation is still {tail_pk / peak:.3g} of its peak at "
                         "the end of the window; lengthen it")
    return tail_pk / peak

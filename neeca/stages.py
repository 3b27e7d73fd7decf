# ==============================================================================
# stages.py                        passband gain split into its stages
# ==============================================================================

from __future__ import annotations

import cmath
import math
import re

from .tian import subckt_block, subckt_ports

STAGES      = ("mixer", "ladder", "split", "mirror", "total")
PRODUCT_TOL = 0.01           # dB, product of the stages against the total
HOLD_F      = 1.0            # F, holds X_m in the short-circuit run

# 0 V sources of the instrumented copy (differential pairs, p first)
SRC_INPUT  = ("vfip", "vfin")                 # bench level: mixer into X1
SRC_O2     = ("v.xdut.vsop", "v.xdut.vson")   # pole 3's o2 into X_m
SRC_MIRROR = ("v.xdut.vmip", "v.xdut.vmin")   # X_m into the mirror's input
HOLD_CAPS  = ("c.xdut.chop", "c.xdut.chon")   # X_m hold, 0 F until altered

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.I)


# ---- netlist surgery ---------------------------------------------------------

def _ports(text: str, name: str) -> list[str]:
    return [p.lower() for p in subckt_ports(text, name)]


def _instances(body: list[str], cell: str) -> list[tuple[int, list[str]]]:
    """(line index, nodes + [cell]) of every instance of cell in body."""
    found = []
    for n, line in enumerate(body):
        toks = [t for t in line.split() if "=" not in t]
        if not toks or not toks[0].lower().startswith("x") or toks[-1].lower() != cell:
            continue
        if n + 1 < len(body) and body[n + 1].lstrip().startswith("+"):
            raise ValueError(f"{toks[0]}: continuation lines are not supported")
        found.append((n, toks))
    return found


def _mirror(body: list[str], mirror_ports: list[str]):
    """(line index, tokens, [X_m+ net, X_m- net]) of the one neeca_outmir in body."""
    mirrors = _instances(body, "neeca_outmir")
    if len(mirrors) != 1:
        raise ValueError(f"neeca: {len(mirrors)} instances of neeca_outmir, need one")
    m_line, m_toks = mirrors[0]
    if len(m_toks) - 2 != len(mirror_ports):
        raise ValueError(f"{m_toks[0]}: {len(m_toks) - 2} nodes for {len(mirror_ports)} ports")
    return m_line, m_toks, [m_toks[1 + mirror_ports.index(p)] for p in ("inp", "inn")]


def mirror_input_nets(top_text: str, cells_text: str) -> list[str]:
    """The nets of subcircuit neeca on the mirror's inputs (X_m+, X_m-). A mirror that is
    missing or not unique raises ValueError."""
    lines, s, e = subckt_block(top_text, "neeca")
    library = cells_text + "\n" + top_text
    return _mirror(lines[s + 1:e], _ports(library, "neeca_outmir"))[2]


def instrument_top(top_text: str, cells_text: str, new_name: str = "neeca_stages") -> str:
    """Copy of subcircuit neeca renamed new_name, with 0 V sources from pole 3's o2 ports to
    X_m (vsop, vson) and from X_m to the mirror's input (vmip, vmin), and a hold capacitor
    on each X_m net (chop, chon, 0 F until altered).

    Pole 3 is the one neeca_int_end whose o2 ports sit on the mirror's input nets. A mirror
    or a pole 3 that is missing or not unique raises ValueError.
    """
    lines, s, e = subckt_block(top_text, "neeca")
    body = lines[s + 1:e]
    library = cells_text + "\n" + top_text
    mirror_ports, pole_ports = _ports(library, "neeca_outmir"), _ports(library, "neeca_int_end")

    # the mirror and its input nets
    m_line, m_toks, xm = _mirror(body, mirror_ports)

    # pole 3: o2 on the mirror's input
    poles = []
    for n, toks in _instances(body, "neeca_int_end"):
        if len(toks) - 2 != len(pole_ports):
            raise ValueError(f"{toks[0]}: {len(toks) - 2} nodes for {len(pole_ports)} ports")
        o2 = [toks[1 + pole_ports.index(p)] for p in ("o2p", "o2n")]
        if [x.lower() for x in o2] == [x.lower() for x in xm]:
            poles.append((n, toks))
    if len(poles) != 1:
        raise ValueError(f"neeca: {len(poles)} end poles drive the mirror's input {xm}, need one")
    p_line, p_toks = poles[0]

    # rewire
    for port, net in (("o2p", "sop"), ("o2n", "son")):
        p_toks[1 + pole_ports.index(port)] = net
    for port, net in (("inp", "mip"), ("inn", "min")):
        m_toks[1 + mirror_ports.index(port)] = net
    for n, toks in ((p_line, p_toks), (m_line, m_toks)):
        body[n] = " ".join(toks + [t for t in body[n].split() if "=" in t])
    probes = [
        "* bench instruments: o2 and mirror-input currents, X_m hold",
        f"VSOP sop  {xm[0]} 0",
        f"VSON son  {xm[1]} 0",
        f"VMIP {xm[0]} mip  0",
        f"VMIN {xm[1]} min  0",
        f"CHOP {xm[0]} vss  0",
        f"CHON {xm[1]} vss  0",
    ]
    head = _SUBCKT.match(lines[s]).group(2)
    out = [f".subckt {new_name} {head}".rstrip(),
           f"* copy of neeca with {p_toks[0]}'s o2 and {m_toks[0]}'s input instrumented"]
    out += body + probes + [f".ends {new_name}"]
    return "\n".join(out) + "\n"


def instrument_input(environment_text: str) -> str:
    """The bench environment with 0 V sources (vfip, vfin) from the mixer into XDUT's inp
    and inn. An XDUT line that is missing, repeated or not on inp and inn raises ValueError."""
    lines = environment_text.splitlines()
    duts = [n for n, line in enumerate(lines) if line.split()[:1] == ["XDUT"]]
    if len(duts) != 1:
        raise ValueError(f"{len(duts)} XDUT lines in the environment, need one")
    toks = lines[duts[0]].split()
    if toks[1:3] != ["inp", "inn"]:
        raise ValueError(f"XDUT's first nodes are {toks[1:3]}, not inp inn")
    toks[1:3] = ["fip", "fin"]
    lines[duts[0]] = " ".join(toks)
    lines[duts[0]:duts[0]] = ["* bench instrument: the current into X1",
                              "VFIP inp fip 0", "VFIN inn fin 0"]
    return "\n".join(lines) + "\n"


# ---- stage ratios ------------------------------------------------------------

def _current(x, name: str) -> complex:
    try:
        c = complex(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {x!r}") from None
    if not (math.isfinite(c.real) and math.isfinite(c.imag)):
        raise ValueError(f"{name}: not finite: {c}")
    if c == 0:
        raise ValueError(f"{name}: zero current")
    return c


def differential(p, n, name: str) -> complex:
    """Loop current (p - n) / 2 of a pair read on its two sides."""
    return _current((_current(p, f"{name} p") - _current(n, f"{name} n")) / 2, name)


def stage_ratios(i_in, run: dict, held: dict) -> dict:
    """Complex ratio of each stage and the total i_out / i_in, with their product.

    run holds the currents of the loaded run: x1 (into the filter's input), mirror (into the
    mirror's input) and out. held holds x1 and o2 of the run with X_m held (o2's
    short-circuit current). The stages are the mixer x1 / i_in, the ladder
    o2 / x1 (held), the split mirror / o2 (loaded against held) and the mirror out / mirror.
    A missing, zero or non-finite current raises ValueError.
    """
    i_in = _current(i_in, "i_in")
    need = {"run": (run, ("x1", "mirror", "out")), "held": (held, ("x1", "o2"))}
    got = {}
    for tag, (values, keys) in need.items():
        for k in keys:
            if k not in values:
                raise ValueError(f"{tag}: no current {k}")
            got[f"{tag}.{k}"] = _current(values[k], f"{tag}.{k}")
    ratios = {
        "mixer":  got["run.x1"] / i_in,
        "ladder": got["held.o2"] / got["held.x1"],
        "split":  got["run.mirror"] / got["held.o2"],
        "mirror": got["run.out"] / got["run.mirror"],
        "total":  got["run.out"] / i_in,
    }
    ratios["product"] = ratios["mixer"] * ratios["ladder"] * ratios["split"] * ratios["mirror"]
    return ratios


def db_deg(h) -> tuple[float, float]:
    """(20 log10 |h|, phase in deg from -180 to 180) of a complex ratio."""
    h = _current(h, "ratio")
    return 20.0 * math.log10(abs(h)), math.degrees(cmath.phase(h))


def product_error_db(ratios: dict, tol_db: float = PRODUCT_TOL) -> float:
    """20 log10 |product / total|. The complex quotient must lie within tol_db's worth of 1
    (0.115 % for 0.01 dB), so a phase slip fails as well as a magnitude; else ValueError."""
    q = _current(ratios["product"], "product") / _current(ratios["total"], "total")
    if abs(q - 1) > 10 ** (tol_db / 20) - 1:
        mag, ph = db_deg(q)
        raise ValueError(f"stages' product differs from the total by {mag:+.4f} dB, "
                         f"{ph:+.3f} deg (limit {tol_db} dB)")
    return 20.0 * math.log10(abs(q))

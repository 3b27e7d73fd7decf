# ==============================================================================
# bench.py                           bench environment and command bench helpers
# ==============================================================================

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CELLS    = ROOT / "cells"

# I_B probe on pole 2's S1 PMOS, half p. signoff renumbers the devices of an extracted block,
# so the probe is read in the schematic twin of a deck (schematic_twin).
PROBE_IB = "@m.xdut.xp2.xs1pp.msky130_fd_pr__pfet_01v8_lvt[id]"

# main triode device of each stack family (family, instance path, model), read in the
# schematic twin
TRIODES = [
    ("p1.s1",   "xdut.xp1.xs1tp",   "nfet_01v8_lvt"),
    ("p1.sd",   "xdut.xp1.xsdtp",   "nfet_01v8_lvt"),
    ("p1.o1",   "xdut.xp1.xo1tp",   "nfet_01v8_lvt"),
    ("p2.s1",   "xdut.xp2.xs1tp",   "nfet_01v8_lvt"),
    ("p2.s2",   "xdut.xp2.xs2tp",   "nfet_01v8_lvt"),
    ("p2.o1",   "xdut.xp2.xo1tp",   "nfet_01v8_lvt"),
    ("p2.o2",   "xdut.xp2.xo2tp",   "nfet_01v8_lvt"),
    ("p3.s1",   "xdut.xp3.xs1tp",   "nfet_01v8_lvt"),
    ("p3.sd",   "xdut.xp3.xsdtp",   "nfet_01v8_lvt"),
    ("p3.o1",   "xdut.xp3.xo1tp",   "nfet_01v8_lvt"),
    ("p3.o2",   "xdut.xp3.xo2tp",   "nfet_01v8_lvt"),
    ("om.in",   "xdut.xom.xitp",    "nfet_01v8_lvt"),
    ("om.sink", "xdut.xom.xstp",    "nfet_01v8_lvt"),
    ("tune",    "xdut.xtune.xta",   "nfet_01v8_lvt"),
    ("rail",    "xdut.xrail.xrt",   "nfet_01v8_lvt"),
]

# the blocks that may be drawn, each with a device name that only its schematic holds
DRAWABLE = {"neeca_int_end": "xs1tp", "neeca_int_mid": "xs1tp"}

# the mixer's and the ADC driver's loads, shared by the transistor and model benches
R_MIX    = "100k"        # across the inputs
R_LOAD   = "1k"          # each output to vdd/2
C_LOAD   = "1p"          # each output to ground


# ---- signoff variables -------------------------------------------------------

class BenchError(RuntimeError):
    """The bench cannot run (a missing variable, file or value)."""


@dataclass
class Env:
    header: Path
    netlist: Path
    dir: Path
    corner: str
    vdd: float
    temp: float
    code: int | None


def signoff_env(need_code: bool = False) -> Env:
    """signoff's variables, of which a missing or garbled one raises BenchError."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    miss = [k for k in need if not os.environ.get(k)]
    if need_code and not os.environ.get("SIGNOFF_CODE"):
        miss.append("SIGNOFF_CODE")
    if miss:
        raise BenchError(f"not set: {', '.join(miss)} (run through `signoff sim` or `signoff run`)")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for p in (header, netlist):
        if not p.is_file():
            raise BenchError(f"{p}: no such file")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError as exc:
        raise BenchError(f"garbled signoff variable: {exc}") from None
    code = None
    if need_code:
        text = os.environ["SIGNOFF_CODE"]
        try:
            c = float(text)                        # signoff passes e.g. "255.0"
        except ValueError:
            raise BenchError(f"garbled SIGNOFF_CODE = {text!r}") from None
        if not c.is_integer():
            raise BenchError(f"SIGNOFF_CODE = {text!r}: not an integer code")
        code = int(c)
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"SIGNOFF_VDD = {vdd}: not a supply of this design")
    if code is not None and not 0 <= code <= 255:
        raise BenchError(f"SIGNOFF_CODE = {code}: not an 8-bit code")
    return Env(header, netlist, Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
               vdd, temp, code)


# ---- decks -------------------------------------------------------------------

def upper_levels(netlist_text: str) -> list[Path]:
    """cells/*.sp of the levels above signoff's leaf cells, leaves first, so that every
    .include finds what it uses."""
    defined = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    order = ["neeca_cmfb", "neeca_dac", "neeca_tune", "neeca_rail", "neeca_outmir", "neeca_int_end",
             "neeca_int_mid", "neeca"]
    files = []
    for name in order:
        path = CELLS / f"{name}.sp"
        if name not in defined:
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
            files.append(path)
    return files


def cells_text(env: Env) -> str:
    """signoff's netlist of the listed cells with the levels above it from cells/."""
    text = env.netlist.read_text()
    return text + "\n" + "\n".join(p.read_text() for p in upper_levels(text))


def code_bits(code: int) -> list[int]:
    """b0 (LSB) .. b7 of an 8-bit code."""
    if not 0 <= int(code) <= 255:
        raise BenchError(f"code {code}: not an 8-bit code")
    return [(int(code) >> k) & 1 for k in range(8)]


def mixer_cap() -> float:
    """The mixer's capacitance from each input to ground (F): 1 pF, or SIGNOFF_CMIX when a run
    sets the parameter cmix (the mixer at 0 and 2 pF, run outside CI)."""
    text = os.environ.get("SIGNOFF_CMIX")
    if text is None:
        return 1e-12
    try:
        c = float(text)
    except ValueError:
        raise BenchError(f"garbled SIGNOFF_CMIX = {text!r}") from None
    if not 0 <= c < 1e-10:
        raise BenchError(f"SIGNOFF_CMIX = {text!r}: not a mixer capacitance in F")
    return c


def mirror_dc() -> float:
    """The DC current (A) drawn out of each input of the output mirror, SIGNOFF_MIRDC, which a
    run sets by the parameter mirdc (negative pushes it in). A missing or garbled value raises
    BenchError."""
    text = os.environ.get("SIGNOFF_MIRDC")
    if text is None:
        raise BenchError("not set: SIGNOFF_MIRDC (the row's parameter mirdc)")
    try:
        idc = float(text)
    except ValueError:
        raise BenchError(f"garbled SIGNOFF_MIRDC = {text!r}") from None
    if not abs(idc) < 1e-4:
        raise BenchError(f"SIGNOFF_MIRDC = {text!r}: not a current in A below 100 uA")
    return idc


def mirror_dc_cells(idc: float) -> str:
    """The top level of cells/neeca.sp with a DC current idc (A) drawn out of each input of the
    output mirror, as pole 3's O2 delivers under mismatch. This is the bench's own copy; the
    product's file is not changed."""
    from .stages import mirror_input_nets
    text = (CELLS / "neeca.sp").read_text()
    m = _subckt(text, "neeca")
    if m is None:
        raise BenchError("cells/neeca.sp: no subcircuit neeca")
    try:
        xmp, xmn = mirror_input_nets(text, (CELLS / "neeca_outmir.sp").read_text())
    except ValueError as exc:
        raise BenchError(f"cells/neeca.sp: {exc}") from None
    body = m.group(0)
    end = re.search(r"^[ \t]*\.ends\b", body, re.M | re.I)
    loads = ("*---- DC drawn out of the mirror inputs (bench copy) ----\n"
             f"IMDP {xmp} vss dc {idc:g}\nIMDN {xmn} vss dc {idc:g}\n")
    return body[:end.start()] + loads + body[end.start():]


def environment(vdd: float, code: int, ac_in: float = 0.0, tran_in: str | None = None,
                top: str = "neeca", quiet_source: bool = False, cmix: float = 1e-12,
                ramp: float | None = None) -> str:
    """SPICE lines of the bench environment around XDUT, an instance of top.

    The supply comes through 0.5 Ohm and iref is a 10 uA Norton source with 10 MOhm. The code
    bits are DC sources through 1 kOhm, which a search sets later by alter. The input is the
    mixer (a Norton current into inp and out of inn, 100 kOhm between them and 1 pF from each
    side), with ac_in as its AC magnitude and tran_in as its waveform (a sin(...)). Each output
    drives the ADC driver's input (1 kOhm to vdd/2 and 1 pF). The output current is
    i_out = (v(outp) - v(outn)) / 2 kOhm, in the sense of the input's loop current, so the
    passband gain is i_out / i_in. quiet_source makes the mixer's 100 kOhm noiseless. With ramp
    (s), the supply, the reference, the code bits and vdd/2 rise together from zero in that time.
    """
    bits = code_bits(code)
    if ramp is not None and not 0 < ramp < 1e-2:
        raise BenchError(f"ramp = {ramp!r} s: not a supply ramp")

    def level(value, unit=""):
        return f"{value:g}{unit}" if ramp is None else f"pwl(0 0 {ramp:g} {value:g}{unit})"

    lines = [
        "* ---- bench environment ----",
        f"VSUP vsup 0 {level(vdd)}",
        "RSUP vsup vdd 0.5",
        "* 10 uA into iref, Norton source with 10 MOhm",
        f"IREF 0 iref {level(10, 'u')}",
        "RREF iref 0 10meg",
    ]
    for k, b in enumerate(bits):
        lines.append(f"VB{k} bs{k} 0 {level(vdd if b else 0)}")
        lines.append(f"RB{k} bs{k} b{k} 1k")
    src = f"dc 0 ac {ac_in}" if tran_in is None else f"dc 0 ac {ac_in} {tran_in}"
    lines += [
        "* the mixer: a Norton current into inp (out of inn), 100 kOhm, 1 pF from each side",
        f"IIN inn inp {src}",
        f"RMIX inp inn {R_MIX}" + (" noisy=0" if quiet_source else ""),
        f"CMIXP inp 0 {cmix:g}",
        f"CMIXN inn 0 {cmix:g}",
        "* the ADC driver's input: 1 kOhm to vdd/2 and 1 pF from each output",
        f"VMID vmid 0 {level(vdd / 2)}",
        f"RLP outp vmid {R_LOAD}",
        f"RLN outn vmid {R_LOAD}",
        f"CLP outp 0 {C_LOAD}",
        f"CLN outn 0 {C_LOAD}",
        f"XDUT inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 {top}",
    ]
    return "\n".join(lines) + "\n"


# KLU in place of ngspice's default Sparse 1.3: the same solution, a quarter less time. ngspice
# has no .noise with KLU, so a noise deck asks for Sparse.
SOLVER = ".options klu"
SPARSE = ".options sparse"


def deck(env: Env, title: str, body: str, netlist_text: str | None = None,
         extra_cells: str = "", netlist: Path | None = None, solver: str = SOLVER) -> str:
    """A whole deck of the corner header, signoff's cells (or the netlist file given), the levels
    above, extra cells, body and the solver's option line."""
    netlist = netlist if netlist is not None else env.netlist
    text = netlist_text if netlist_text is not None else netlist.read_text()
    inc = "\n".join(f".include {p}" for p in upper_levels(text + extra_cells))
    return (f"* {title}\n.include {env.header}\n.include {netlist}\n{inc}\n"
            f"{extra_cells}\n{body}\n{solver}\n.end\n")


# ---- schematic twin ----------------------------------------------------------

# Extraction here is capacitance only, so a drawn block's schematic has the extracted block's
# operating point. A figure that needs a device inside a drawn block (I_B, triode margins) is
# read in a DC run of the same deck with the drawn blocks' schematics put back.

def _subckt(text: str, name: str):
    return re.search(rf"^[ \t]*\.subckt[ \t]+{name}\b.*?^[ \t]*\.ends\b[^\n]*\n?", text,
                     re.M | re.S | re.I)


def drawn_blocks(netlist_text: str) -> list[str]:
    """The blocks of DRAWABLE whose subcircuit in the netlist is not their schematic."""
    out = []
    for name, mark in DRAWABLE.items():
        m = _subckt(netlist_text, name)
        if m and not re.search(rf"^[ \t]*{mark}\b", m.group(0), re.M | re.I):
            out.append(name)
    return out


def schematic_twin(netlist_text: str) -> str:
    """The netlist with each drawn block's subcircuit replaced by its schematic from cells/."""
    text = netlist_text
    for name in drawn_blocks(netlist_text):
        text = text.replace(_subckt(text, name).group(0), "")
        path = CELLS / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        text += "\n" + path.read_text()
    if _subckt(text, "neeca_cmfb") is None:
        text += "\n" + (CELLS / "neeca_cmfb.sp").read_text()
    for name in drawn_blocks(text):
        raise BenchError(f"{name}: still drawn in the schematic twin")
    return text


def twin_deck(env: Env, title: str, body: str) -> Path:
    """Write the schematic twin of signoff's cells and a deck of it with body; its path."""
    twin = env.dir / "cells_schematic.spice"
    twin.write_text(schematic_twin(env.netlist.read_text()))
    path = env.dir / "twin.sp"
    path.write_text(deck(env, title, body, netlist=twin))
    return path


# ---- session steps -----------------------------------------------------------

def set_code(sess, vdd: float, code: int) -> None:
    """Set the code on the bench's bit sources in a running session."""
    for k, b in enumerate(code_bits(code)):
        sess.cmd(f"alter vb{k} dc = {vdd if b else 0}")


def triode_margins(sess, families=TRIODES) -> dict:
    """Triode margin vgs - vth - vds (V) of each family's main triode device at .op, in a
    session of a schematic twin. A probe that names no device fails in ngspice, and so does the
    bench."""
    sess.cmd("op")
    out = {}
    for fam, path, model in families:
        dev = f"@m.{path}.msky130_fd_pr__{model}"
        var = "tm_" + fam.replace(".", "_")
        sess.cmd(f"let {var} = {dev}[vgs] - {dev}[vth] - {dev}[vds]")
        out[fam] = sess.values(f"print {var}", [var])[var]
    return out


def read_ib(sess) -> float:
    """I_B (A) at the present operating point by the device probe, in a session of a schematic
    twin. A probe that names no device fails in ngspice, and a value outside 1 uA to 1 mA
    raises BenchError."""
    sess.cmd(f"let ib = {PROBE_IB}")
    ib = abs(sess.values("print ib", ["ib"])["ib"])
    if not 1e-6 < ib < 1e-3:
        raise BenchError(f"I_B = {ib} A read by the probe: not a bias current")
    return ib


def emit(name: str, value: float) -> None:
    """Print a figure as signoff reads it (name = number)."""
    print(f"{name} = {value:.6g}", flush=True)


# ---- response and code search ------------------------------------------------

AC_SWEEP = "ac dec 50 10k 100meg"


def ac_response(sess, vdd: float, code: int, out_path):
    """(f, gain in dB of i_out / i_in) of the .ac sweep at a code."""
    from .measure import gain_db
    from .spice import read_wrdata
    out_path = Path(out_path)
    set_code(sess, vdd, code)
    sess.cmd(AC_SWEEP)
    sess.cmd("let iout = (v(outp) - v(outn)) / 2k")
    if out_path.exists():
        out_path.unlink()
    sess.cmd(f"wrdata {out_path} iout")
    f, (i,) = read_wrdata(out_path, 1, complex=True)
    return f, gain_db(f, i)


def find_code(sess, env: Env, f_target: float):
    """(code, f, gain_db) of the 8-bit search of the ripple-band edge on f_target in a running
    session of the whole filter, which is left at that code. Each code's response is kept, so
    the code found is not run again."""
    from .measure import ripple_edge, search_code
    out = env.dir / "ac.txt"
    runs = {}

    def edge_of_code(code):
        runs[code] = ac_response(sess, env.vdd, code, out)
        return ripple_edge(*runs[code], f_target)

    code, _, _ = search_code(edge_of_code, f_target)
    set_code(sess, env.vdd, code)
    f, g = runs[code]
    return code, f, g

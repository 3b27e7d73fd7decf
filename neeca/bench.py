"""The bench environment of every NEECA bench, and what command benches share.

The environment is the specification's: the supply from {vdd} through 0.5 Ohm; 10 uA into iref
through 10 MOhm (a Norton source); the code bits from {vdd}-level sources through 1 kOhm with
1 ns edges; the input as the mixer (a Norton current with 100 kOhm between inp and inn and 1 pF
from each to vss); each output into the ADC driver's input (1 kOhm to a {vdd}/2 source, 1 pF to
vss). The output current is read across the 1 kOhm resistors as the differential current
i_out = (i(outp) - i(outn)) / 2 = (v(outp) - v(outn)) / 2 kOhm, in the same sense as the input's
loop current (into inp, out of inn): the filter's passband gain is i_out / i_in.

Command benches get the corner's models and the listed cells from signoff ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST) and include the levels above them from cells/.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
# The probe of I_B: pole 2's S1 PMOS, half p (schematic blocks keep their device names).
PROBE_IB = "@m.xdut.xp2.xs1pp.msky130_fd_pr__pfet_01v8_lvt[id]"
# Triode devices, one per stack family: (family, instance path, model).
TRIODES = [
    ("p1.s1", "xdut.xp1.xs1tp", "nfet_01v8_lvt"),
    ("p1.o1", "xdut.xp1.xo1tp", "nfet_01v8_lvt"),
    ("p2.s1", "xdut.xp2.xs1tp", "nfet_01v8_lvt"),
    ("p2.s2", "xdut.xp2.xs2tp", "nfet_01v8_lvt"),
    ("p2.o1", "xdut.xp2.xo1tp", "nfet_01v8_lvt"),
    ("p2.o2", "xdut.xp2.xo2tp", "nfet_01v8_lvt"),
    ("p3.s1", "xdut.xp3.xs1tp", "nfet_01v8_lvt"),
    ("p3.o1", "xdut.xp3.xo1tp", "nfet_01v8_lvt"),
    ("p3.o2", "xdut.xp3.xo2tp", "nfet_01v8_lvt"),
    ("om.in", "xdut.xom.xitp", "nfet_01v8_lvt"),
    ("om.sink", "xdut.xom.xstp", "nfet_01v8_lvt"),
    ("tune", "xdut.xtune.xta", "nfet_01v8_lvt"),
    ("rail", "xdut.xrail.xrt", "nfet_01v8_lvt"),
]


class BenchError(RuntimeError):
    """The bench cannot run: a missing variable, file or value."""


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
    """Read signoff's variables; a missing or garbled one raises BenchError."""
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


def upper_levels(netlist_text: str) -> list[Path]:
    """cells/*.sp files whose subcircuit the netlist does not define (the levels above the
    listed leaf cells), leaves first so that every .include finds what it uses."""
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


def code_bits(code: int) -> list[int]:
    """b0 (LSB) .. b7 of an 8-bit code."""
    if not 0 <= int(code) <= 255:
        raise BenchError(f"code {code}: not an 8-bit code")
    return [(int(code) >> k) & 1 for k in range(8)]


def environment(vdd: float, code: int, ac_in: float = 0.0, tran_in: str | None = None,
                top: str = "neeca", quiet_source: bool = False) -> str:
    """SPICE lines of the bench environment around the DUT `XDUT` (an instance of `top`).

    ac_in: the Norton source's AC magnitude; tran_in: its transient waveform (e.g. a SIN(...)).
    Code bits are DC sources (vb0..vb7), set later by `alter` in a search.
    quiet_source: the mixer's 100 kOhm is noiseless (the noise bench's source resistance).
    """
    bits = code_bits(code)
    lines = [
        "* ---- bench environment ----",
        f"VSUP vsup 0 {vdd}",
        "RSUP vsup vdd 0.5",
        "* 10 uA into iref, Norton source with 10 MOhm",
        "IREF 0 iref 10u",
        "RREF iref 0 10meg",
    ]
    for k, b in enumerate(bits):
        lines.append(f"VB{k} bs{k} 0 {vdd if b else 0}")
        lines.append(f"RB{k} bs{k} b{k} 1k")
    src = f"dc 0 ac {ac_in}" if tran_in is None else f"dc 0 ac {ac_in} {tran_in}"
    lines += [
        "* the mixer: a Norton current into inp (out of inn), 100 kOhm, 1 pF from each side",
        f"IIN inn inp {src}",
        "RMIX inp inn 100k" + (" noisy=0" if quiet_source else ""),
        "CMIXP inp 0 1p",
        "CMIXN inn 0 1p",
        "* the ADC driver's input: 1 kOhm to vdd/2 and 1 pF from each output",
        f"VMID vmid 0 {vdd / 2}",
        "RLP outp vmid 1k",
        "RLN outn vmid 1k",
        "CLP outp 0 1p",
        "CLN outn 0 1p",
        f"XDUT inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 {top}",
    ]
    return "\n".join(lines) + "\n"


def deck(env: Env, title: str, body: str, netlist_text: str | None = None,
         extra_cells: str = "") -> str:
    """A whole deck: corner header, signoff's cells, the levels above, extra cell text, body."""
    text = netlist_text if netlist_text is not None else env.netlist.read_text()
    inc = "\n".join(f".include {p}" for p in upper_levels(text + extra_cells))
    return (f"* {title}\n.include {env.header}\n.include {env.netlist}\n{inc}\n"
            f"{extra_cells}\n{body}\n.end\n")


def set_code(sess, vdd: float, code: int) -> None:
    """Set the code on the bench's bit sources in a running session."""
    for k, b in enumerate(code_bits(code)):
        sess.cmd(f"alter vb{k} dc = {vdd if b else 0}")


def triode_margins(sess) -> dict:
    """Triode margin vgs - vth - vds (V) of each stack family's main triode device, from .op.
    A probe that names no device makes ngspice fail, and so the bench."""
    sess.cmd("op")
    out = {}
    for fam, path, model in TRIODES:
        dev = f"@m.{path}.msky130_fd_pr__{model}"
        var = "tm_" + fam.replace(".", "_")
        sess.cmd(f"let {var} = {dev}[vgs] - {dev}[vth] - {dev}[vds]")
        out[fam] = sess.values(f"print {var}", [var])[var]
    return out


def read_ib(sess) -> float:
    """I_B (A) at the present operating point, by the device probe of pole 2's S1 PMOS. A probe
    that names no device fails in ngspice; a value that is no bias current raises."""
    sess.cmd(f"let ib = {PROBE_IB}")
    ib = abs(sess.values("print ib", ["ib"])["ib"])
    if not 1e-6 < ib < 1e-3:
        raise BenchError(f"I_B = {ib} A read by the probe: not a bias current")
    return ib


def emit(name: str, value: float) -> None:
    """Print a figure as signoff reads it: `name = number`."""
    print(f"{name} = {value:.6g}", flush=True)


AC_SWEEP = "ac dec 50 10k 100meg"


def ac_response(sess, vdd: float, code: int, out_path):
    """Set the code, run the .ac sweep, return (f, gain in dB of i_out / i_in) from wrdata."""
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
    """The 8-bit code search (neeca.measure.search_code) of the ripple-band edge on f_target,
    in a running session of the whole filter. Returns (code, f, gain_db) at the best code,
    leaving the session at that code."""
    from .measure import ripple_edge, search_code
    out = env.dir / "ac.txt"

    def edge_of_code(code):
        f, g = ac_response(sess, env.vdd, code, out)
        return ripple_edge(f, g, f_target)

    code, _, _ = search_code(edge_of_code, f_target)
    f, g = ac_response(sess, env.vdd, code, out)
    return code, f, g

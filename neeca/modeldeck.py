# ==============================================================================
# modeldeck.py                  compile the model and run model filters
# ==============================================================================

from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np

from .bench import C_LOAD, R_LOAD, R_MIX
from .measure import gain_db
from .spice import SimulationError, read_wrdata, run

ROOT     = Path(__file__).resolve().parent.parent
VA       = ROOT / "model" / "neeca_int.va"
FILTER   = ROOT / "model" / "neeca_model.sp"
AC_SWEEP = "ac dec 50 10k 100meg"


class ModelError(RuntimeError):
    """The model cannot be compiled or run."""


def compile_va(out_dir: Path, va: Path = VA, openvaf: str = "openvaf") -> Path:
    """out_dir/neeca_int.osdi, compiled afresh from va; a failure raises ModelError."""
    out = Path(out_dir) / "neeca_int.osdi"
    out.unlink(missing_ok=True)
    try:
        proc = subprocess.run([openvaf, str(va), "-o", str(out)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ModelError(f"openvaf did not run: {exc}") from None
    if proc.returncode != 0 or not out.is_file():
        raise ModelError(f"openvaf failed on {va} (status {proc.returncode}):\n{proc.stdout[-2000:]}")
    return out


def loads(tag: str, cmix: float, source: str = "dc 0 ac 1") -> str:
    """The transistor benches' mixer and ADC loads (bench.R_MIX, R_LOAD, C_LOAD) around model
    filter X{tag}: a Norton current into inp (source, AC 1 A by default), R_MIX across, cmix
    from each input, and R_LOAD with C_LOAD from each output (to the signal ground, which the
    model's vdd/2 is)."""
    t = tag
    return "\n".join([
        f"IIN{t} n{t} p{t} {source}",
        f"RMIX{t} p{t} n{t} {R_MIX}",
        f"CMP{t} p{t} 0 {cmix:g}",
        f"CMN{t} n{t} 0 {cmix:g}",
        f"RLP{t} op{t} 0 {R_LOAD}",
        f"RLN{t} on{t} 0 {R_LOAD}",
        f"CLP{t} op{t} 0 {C_LOAD}",
        f"CLN{t} on{t} 0 {C_LOAD}",
    ]) + "\n"


def filter_deck(osdi: Path, cards: Path, codes, cmix: float = 1e-12,
                out: str = "model_ac.txt", sweep: str = AC_SWEEP) -> str:
    """A deck of one model filter a code, each in its own loads, one .ac for all; it writes
    i_out of each (the transistor benches' (v(outp) - v(outn)) / 2 kOhm) to out."""
    codes = [int(c) for c in codes]
    if not codes or any(not 0 <= c <= 255 for c in codes):
        raise ModelError(f"codes {codes}: not 8-bit codes")
    body = [f"* NEECA model filters at codes {codes[0]}..{codes[-1]}",
            f".include {cards}", f".include {FILTER}"]
    for c in codes:
        body.append(f"X{c} p{c} n{c} op{c} on{c} neeca_model code={c}")
        body.append(loads(str(c), cmix))
    lets = [f"let i{c} = (v(op{c}) - v(on{c})) / 2k" for c in codes]
    body += [".control", f"pre_osdi {osdi}", "set num_threads=1", sweep, *lets,
             f"wrdata {out} " + " ".join(f"i{c}" for c in codes), ".endc", ".end"]
    return "\n".join(body) + "\n"


def run_filters(folder: Path, osdi: Path, cards: Path, codes, cmix: float = 1e-12,
                timeout: float = 900.0):
    """(f, {code: gain in dB}) of the model filter at each code, run in folder."""
    folder = Path(folder)
    deck = folder / "model_filter.sp"
    deck.write_text(filter_deck(osdi, cards, codes, cmix))
    try:
        run(deck, folder, outputs=["model_ac.txt"], timeout=timeout)
        f, vecs = read_wrdata(folder / "model_ac.txt", len(list(codes)), complex=True)
    except (SimulationError, ValueError) as exc:
        raise ModelError(f"model filter run failed: {exc}") from None
    return f, {int(c): gain_db(f, np.asarray(v)) for c, v in zip(codes, vecs)}

# ==============================================================================
# spice.py                             ngspice batch runs and their output files
# ==============================================================================

from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

import numpy as np

# ngspice can exit 0 after an error, so these log lines void a run as well.
_ERROR_LINE = re.compile(r"^\s*Error\b|error:|simulation\(s\) aborted|timestep too small|\bfailed!"
                         r"|is not available or has zero length", re.IGNORECASE)
_VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#:()\[\]-]*)\s*=\s*(\S+)")
TAIL_LINES  = 30


class SimulationError(RuntimeError):
    """ngspice failed (non-zero exit, time-out, an error line or a missing output)."""


def _tail(text: str, n: int = TAIL_LINES) -> str:
    return "\n".join(text.rstrip().splitlines()[-n:])


def run(deck, cwd=None, outputs=(), timeout: float = 600.0, ngspice: str = "ngspice") -> str:
    """Run `ngspice -b deck` in cwd (default the deck's folder) and return the log text.

    The log is also written to <deck stem>.log in cwd. The files in outputs (relative to cwd)
    are deleted before the run, so a stale file never passes for a fresh one. A time-out, a
    non-zero exit, an error line, or an output missing or empty after the run raises
    SimulationError with the log's tail.
    """
    deck = Path(deck)
    if cwd is None:
        cwd, deck = deck.parent, Path(deck.name)
    cwd = Path(cwd)
    if not (cwd / deck).is_file():
        raise SimulationError(f"deck not found: {cwd / deck}")
    outs = [cwd / o for o in outputs]
    for o in outs:
        o.unlink(missing_ok=True)

    # batch run
    try:
        proc = subprocess.run([ngspice, "-b", str(deck)], cwd=cwd, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout or ""
        out = out.decode(errors="replace") if isinstance(out, bytes) else out
        raise SimulationError(f"ngspice timed out after {timeout:g} s on {deck}\n{_tail(out)}") from None
    except OSError as exc:
        raise SimulationError(f"cannot start {ngspice}: {exc}") from None
    log = proc.stdout
    (cwd / (deck.stem + ".log")).write_text(log)

    # verdict
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited with {proc.returncode} on {deck}\n{_tail(log)}")
    bad = [ln for ln in log.splitlines() if _ERROR_LINE.search(ln)]
    if bad:
        raise SimulationError(f"ngspice reported errors on {deck}: {bad[0].strip()}\n{_tail(log)}")
    for o in outs:
        if not o.is_file() or o.stat().st_size == 0:
            raise SimulationError(f"ngspice did not write {o}\n{_tail(log)}")
    return log


def _float(tok: str, where: str) -> float:
    try:
        v = float(tok)
    except ValueError:
        raise ValueError(f"{where}: not a number: {tok!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{where}: not finite: {tok!r}")
    return v


# wrdata (ngspice-45, checked on an RC deck) writes one row a point and, for each vector, the
# scale column and then one value column (real) or two (real, imaginary). With wr_singlescale
# the scale is written once, and wr_vecnames adds a line of names. A real expression of a
# complex vector (mag(), db(), real()) is written as real, so mixed sets go to separate files.

def read_wrdata(path, n_vectors: int, complex: bool = False):
    """(scale, vectors) of a wrdata file of n_vectors vectors, all real or all complex.

    Both layouts are read, with or without the names line. A missing or empty file, a column
    count that fits neither layout, a non-numeric token, a NaN or scale columns that disagree
    raise ValueError.
    """
    path = Path(path)
    if int(n_vectors) != n_vectors or n_vectors < 1:
        raise ValueError(f"n_vectors must be a positive integer, got {n_vectors!r}")
    n_vectors = int(n_vectors)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [ln.split() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    k = 2 if complex else 1
    multi, single = n_vectors * (1 + k), 1 + n_vectors * k
    first = lines[0]
    if all(not _is_number(tok) for tok in first):
        lines = lines[1:]
        if not lines:
            raise ValueError(f"{path}: header only, no data")
    ncol = len(lines[0])
    if ncol not in (multi, single):
        raise ValueError(
            f"{path}: {ncol} columns; {n_vectors} {'complex' if complex else 'real'} vector(s) "
            f"need {multi} (or {single} with wr_singlescale)")

    # data rows
    rows = []
    for r, toks in enumerate(lines, start=1):
        if len(toks) != ncol:
            raise ValueError(f"{path}: data row {r} has {len(toks)} columns, expected {ncol}")
        rows.append([_float(tok, f"{path}: data row {r}") for tok in toks])

    # columns
    a = np.array(rows)
    step = 1 + k if ncol == multi else k
    offset = 1 if ncol == multi else 0
    scale = a[:, 0]
    vecs = []
    for j in range(n_vectors):
        c = 1 + j * step if ncol == single else j * step + offset
        if ncol == multi and not np.array_equal(a[:, j * step], scale):
            raise ValueError(f"{path}: scale column of vector {j + 1} differs from the first")
        vecs.append(a[:, c] + 1j * a[:, c + 1] if complex else a[:, c])
    return scale, tuple(vecs)


def _is_number(tok: str) -> bool:
    try:
        float(tok)
    except ValueError:
        return False
    return True


def parse_values(text: str, names=None) -> dict:
    """{name: value} of the `name = value` lines of an ngspice log (print, meas, echo).

    Only the first token after `=` is read, because meas appends `at= ...`. With names given,
    each must appear with a finite number, repeated only with the same value, or ValueError is
    raised. Without names, every finite value is returned and the last one of a name wins.
    """
    found: dict[str, list[str]] = {}
    for ln in text.splitlines():
        m = _VALUE_LINE.match(ln)
        if m:
            found.setdefault(m.group(1), []).append(m.group(2))
    if names is None:
        out = {}
        for k, toks in found.items():
            try:
                out[k] = _float(toks[-1], k)
            except ValueError:
                continue
        return out
    if isinstance(names, str):
        names = [names]
    out = {}
    for k in names:
        if k not in found:
            raise ValueError(f"{k}: not found in the log")
        vals = {_float(tok, k) for tok in found[k]} if "," not in found[k][-1] else None
        if vals is None:
            raise ValueError(f"{k}: complex value {found[k][-1]!r}; print a real expression")
        if len(vals) > 1:
            raise ValueError(f"{k}: printed with different values {sorted(vals)}")
        out[k] = vals.pop()
    return out


def read_values(path, names=None) -> dict:
    """parse_values on a log file, which must exist and not be empty."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    return parse_values(text, names)

# ==============================================================================
# tune.py                                    block bench of the tuning generator
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from neeca.measure import settle_time  # noqa: E402
from neeca.spice import SimulationError, read_wrdata, run  # noqa: E402

HERE       = Path(__file__).resolve().parent
CELLS      = HERE.parents[1] / "cells"
HDR_DIR    = Path(os.environ.get("NEECA_HDR_DIR", HERE.parents[1] / "build" / "hdr"))
RUN_DIR    = Path(os.environ.get("NEECA_RUN_DIR", HERE.parents[1] / "build" / "blocks"))
CORNERS    = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES      = {0, 16, 64, 128, 200, 255}
TIMEOUT_S  = 900.0
SETTLE_TOL = 0.01       # vc band around its end
COND_TOL   = 0.02       # replica condition band
LATCH_TOL  = 0.10       # held off target beyond this


class TuneError(RuntimeError):
    """The block bench cannot give a figure."""


# ---- runs --------------------------------------------------------------------

def prepare(corner, deck, params=None):
    """Run folder of one deck at one corner, holding the deck, the fixture and the header."""
    if corner not in CORNERS:
        raise TuneError(f"unknown corner {corner!r} (known: {' '.join(CORNERS)})")
    header = HDR_DIR / f"hdr_{corner}.spice"
    if not header.is_file():
        raise TuneError(f"{header}: no such file (make blocks writes it)")
    params = params or {}
    folder = RUN_DIR / (f"{corner}_{Path(deck).stem}" + "".join(f"_{k}{v}" for k, v in params.items()))
    folder.mkdir(parents=True, exist_ok=True)

    # deck and fixture with their parameters set
    found = set()
    for name in (deck, "tune_common.inc"):
        text = (HERE / name).read_text().replace("../../cells", str(CELLS))
        for k, v in params.items():
            if f".param {k}=" in text:
                found.add(k)
                text = text.replace(f".param {k}=", f".param {k}={v} $ was ")
        (folder / name).write_text(text)
    if set(params) - found:
        raise TuneError(f"{deck}: no .param {sorted(set(params) - found)} to set")
    (folder / "hdr.spice").write_text(f".include {header}\n")
    return folder


def simulate(deck, outputs=(), timeout=TIMEOUT_S):
    """ngspice's log of one run of deck in its own folder.

    Each output is deleted before the run and must be written by it, so a file left by an
    earlier run never yields a number. A non-zero exit, an error line, a time-out, or an
    output missing or empty raises TuneError.
    """
    try:
        return run(deck, outputs=outputs, timeout=timeout)
    except SimulationError as exc:
        raise TuneError(str(exc)) from None


def _finite(tokens, line):
    try:
        values = [float(x) for x in tokens]
    except ValueError:
        raise TuneError(f"unparsed line {line!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise TuneError(f"non-finite value in {line!r}")
    return values


# ---- static figures ----------------------------------------------------------

def parse_static(log):
    """Rows {code: figures} of the OP and G3 lines that tune.sp echoes."""
    rows = {}
    for line in log.splitlines():
        w = line.split()
        if not w or w[0] not in ("OP", "G3"):
            continue
        if w[0] == "OP":
            if len(w) != 9:
                raise TuneError(f"unparsed line {line!r}")
            code = int(_finite(w[1:2], line)[0])
            vc, idac, irr, dx, itune, ib3, vx = _finite(w[2:9], line)
            rows[code] = dict(vc=vc, idac=idac, irr=irr, dx=dx, itune=itune, ib3=ib3, vx=vx)
        else:
            if len(w) != 3:
                raise TuneError(f"unparsed line {line!r}")
            code = int(_finite(w[1:2], line)[0])
            if code not in rows:
                raise TuneError(f"G3 of code {code} before its OP line")
            rows[code]["g3"] = _finite(w[2:3], line)[0]
    if set(rows) != CODES or any("g3" not in r for r in rows.values()):
        raise TuneError(f"static run incomplete: codes {sorted(rows)} of {sorted(CODES)}")

    # target against the third replica
    for r in rows.values():
        if r["irr"] <= 0:
            raise TuneError(f"no reference drop (I_R R = {r['irr']} V)")
        r["gt"] = 2 * r["idac"] / r["irr"]          # full I_dac into each replica
        r["err"] = 100 * (r["g3"] / r["gt"] - 1) if r["idac"] > 1e-9 else float("nan")
    return rows


def static(corner):
    folder = prepare(corner, "tune.sp")
    return parse_static(simulate(folder / "tune.sp"))


# ---- start-up ----------------------------------------------------------------

def startup(corner, code):
    folder = prepare(corner, "tune_startup.sp", {"code": code})
    simulate(folder / "tune_startup.sp", outputs=["startup.dat"])
    t, (vc, xa, xb, y, idac) = read_wrdata(folder / "startup.dat", 5)

    # end state against the replica condition
    end = slice(-20, None)
    vc_end, irr_end, dx_end = vc[end].mean(), (xa - y)[end].mean(), (xa - xb)[end].mean()
    if irr_end <= 0:
        raise TuneError(f"{corner} code {code}: no reference drop at the end (I_R R = {irr_end} V)")
    cond_err = 100 * (dx_end / irr_end - 1)
    settle = settle_time(t, vc, vc_end, SETTLE_TOL * max(abs(vc_end), 0.01))
    latched = abs(cond_err) > 100 * LATCH_TOL or vc_end < 0.05
    miss = abs(cond_err) > 100 * COND_TOL
    return dict(settle_us=(t[-1] if latched else settle) * 1e6, vc_end=vc_end,
                cond_err_pct=cond_err, idac_end=idac[end].mean(), latched=latched, miss=miss,
                t=t, vc=vc)


# ---- table -------------------------------------------------------------------

def main(corners):
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        raise TuneError(f"unknown corner {unknown} (known: {' '.join(CORNERS)})")
    missing = [str(HDR_DIR / f"hdr_{c}.spice") for c in corners
               if not (HDR_DIR / f"hdr_{c}.spice").is_file()]
    if missing:
        raise TuneError(f"no corner header {missing} (make blocks writes them)")
    print("corner   code   vc(V)  I_dac(uA) I_R*R(mV)  g_target(uS)  g3(uS)  err(%)  I_tune(uA)")
    results = {}
    for corner in corners:
        rows = static(corner)
        for c, r in sorted(rows.items()):
            print(f"{corner:8s} {c:4d} {r['vc']:7.3f} {r['idac'] * 1e6:9.3f} {r['irr'] * 1e3:8.2f} "
                  f"{r['gt'] * 1e6:12.2f} {r['g3'] * 1e6:8.2f} {r['err']:7.2f} {r['itune'] * 1e6:9.1f}")
        for code in (16, 255):
            s = startup(corner, code)
            flag = "  HELD OFF TARGET" if s["latched"] else "  MISS (> 2 %)" if s["miss"] else ""
            print(f"{corner:8s} start-up code {code:3d}: settle {s['settle_us']:5.2f} us, "
                  f"vc end {s['vc_end']:.3f} V, (xa-xb)/(I_R R)-1 = {s['cond_err_pct']:+.2f} %{flag}")
            rows[f"startup{code}"] = s
        results[corner] = rows
    return results


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or CORNERS)
    except Exception as exc:
        print(f"tune: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

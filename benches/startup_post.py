# ==============================================================================
# startup_post.py                  start-up figures from the bench's records
# ==============================================================================
# bias_err_pct is taken from voltages, the replicas' X difference (xa - xb)
# against the drop I_R R read across R (xa - y): I_dac is injected into the
# replicas, so any current balance would hold by Kirchhoff's law whatever vc does.
# A run whose end state misses the replica condition, or has a CM(X) - vx over
# 20 mV, prints its length as settle_us, so a latched circuit fails its row.
# The poles are drawn, so I_B and their triode margins come from a DC run of the
# run's own deck with the poles' schematics (startup_twin.log), which this script
# makes when the run folder has none.
#
# Usage: python3 benches/startup_post.py [DIR]   (DIR defaults to $SIGNOFF_DIR)

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from neeca.bench import PROBE_IB, TRIODES, emit, schematic_twin  # noqa: E402
from neeca.measure import settle_time, triode_margin, worst  # noqa: E402
from neeca.spice import SimulationError, parse_values, read_wrdata, run  # noqa: E402

WAVES          = "startup.txt"
TRIODE_FILE    = "startup_triode.txt"
TWIN_LOG       = "startup_twin.log"
COLUMNS        = ["vc", "vx", "vr", "x1p", "x1n", "x2p", "x2n", "x3p", "x3n", "xa", "xb", "y",
                  "ira", "irb", "idiode", "idac"]
POLES          = ("p1.", "p2.", "p3.")
FAMILIES       = [fam.replace(".", "_") for fam, _, _ in TRIODES if not fam.startswith(POLES)]
TRIODE_COLUMNS = [f"{fam}_{q}" for fam in FAMILIES for q in ("vgs", "vth", "vds")]
POLE_TRIODES   = [t for t in TRIODES if t[0].startswith(POLES)]
TWIN_NAMES     = ["ib"] + [f"{fam.replace('.', '_')}_{q}" for fam, _, _ in POLE_TRIODES
                           for q in ("vgs", "vth", "vds")]

TOL_V          = 0.010       # settling band of the voltages (vc, vr, CM(X) - vx)
TOL_REL        = 0.01        # settling band of I_dac, relative to its end value
BIAS_MAX_PCT   = 2.0         # the replica condition (row startup_bias)
CM_MAX_V       = 0.020       # the largest |CM(X) - vx| of a regulated end state


def read_columns(path: Path, names: list[str]) -> tuple[np.ndarray, dict]:
    """Read a wrdata file whose header names the columns `names` after the scale (time):
    (t, {name: array}). Raises ValueError on a missing or wrong header or bad data."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    first = path.read_text(errors="replace").split("\n", 1)[0].split()
    want = ["time"] + names
    if first != want:
        raise ValueError(f"{path}: header {' '.join(first[:6])}... is not the expected "
                         f"{' '.join(want[:6])}... ({len(want)} columns)")
    t, vecs = read_wrdata(path, len(names))
    if t.size < 3:
        raise ValueError(f"{path}: {t.size} data rows, too short for a start-up record")
    return t, dict(zip(names, vecs))


def bias_err_pct(xa: float, xb: float, y: float) -> float:
    """Signed replica error (%): 100 ((xa - xb) - (xa - y)) / (xa - y), end voltages in V."""
    drop = xa - y
    if not drop > 0:
        raise ValueError(f"reference drop xa - y = {drop * 1e3:.3g} mV is not positive: "
                         "no reference current through R")
    return 100.0 * ((xa - xb) - drop) / drop


# ---- schematic twin ----------------------------------------------------------

RAMP = re.compile(r"pwl\(\s*0\s+0\s+1u\s+(\{[^}]*\}|[^\s)]+)\s*\)", re.I)


def twin_deck(run_deck: str) -> str:
    """The run's deck on cells_schematic.spice, each 1 us ramp held at its end value, its saves
    and control replaced by a DC run that prints I_B and the poles' triode quantities."""
    if ".include cells.spice" not in run_deck:
        raise ValueError("the run's deck does not include cells.spice")
    run_deck = RAMP.sub(r"\1", run_deck)
    if "pwl(" in run_deck.lower():
        raise ValueError("the run's deck has a source that is not a 1 us ramp from zero")
    lines, skip = [], False
    for ln in run_deck.replace(".include cells.spice", ".include cells_schematic.spice").splitlines():
        low = ln.strip().lower()
        if low.startswith(".save"):
            skip = True
            continue
        if skip and low.startswith("+"):
            continue
        skip = False
        lines.append(ln)
    text = "\n".join(lines)
    start, end = text.lower().find(".control"), text.lower().find(".endc")
    if start < 0 or end < start:
        raise ValueError("the run's deck has no .control block")
    probes = [f"let ib = {PROBE_IB}"]
    for fam, path, model in POLE_TRIODES:
        dev = f"@m.{path}.msky130_fd_pr__{model}"
        for q in ("vgs", "vth", "vds"):
            probes.append(f"let {fam.replace('.', '_')}_{q} = {dev}[{q}]")
    control = "\n".join([".control", "set num_threads=1", "op", *probes,
                         "print " + " ".join(TWIN_NAMES)])
    return text[:start] + control + "\n" + text[end:]


def run_twin(folder: Path) -> Path:
    """Write and run the schematic twin of the run in folder; the path of its log."""
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise ValueError(f"{folder / name}: no such file, so no DC run of the schematic twin")
    (folder / "cells_schematic.spice").write_text(schematic_twin((folder / "cells.spice").read_text()))
    (folder / "twin.sp").write_text(twin_deck((folder / "run.sp").read_text()))
    log = run(folder / "twin.sp", folder)
    (folder / TWIN_LOG).write_text(log)
    return folder / TWIN_LOG


def read_twin(path: Path) -> dict:
    """{name: value} of TWIN_NAMES from the twin's log."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return parse_values(path.read_text(errors="replace"), TWIN_NAMES)


# ---- figures -----------------------------------------------------------------

def figures(t, w: dict, tri: dict, twin: dict) -> dict:
    """All start-up figures from the waveforms w (COLUMNS), the triode record tri and the
    schematic twin's DC values (TWIN_NAMES)."""
    end = {k: float(v[-1]) for k, v in w.items()}
    bias_signed = bias_err_pct(end["xa"], end["xb"], end["y"])
    bias = abs(bias_signed)
    cm = {f"cm{p}": (w[f"x{p}p"] + w[f"x{p}n"]) / 2.0 - w["vx"] for p in (1, 2, 3)}
    cm_end = {k: float(v[-1]) for k, v in cm.items()}
    idac_end = end["idac"]
    if idac_end == 0:
        raise ValueError("I_dac is zero at the end: a relative settling band has no width")

    times = {"vc": settle_time(t, w["vc"], end["vc"], TOL_V),
             "vr": settle_time(t, w["vr"], end["vr"], TOL_V)}
    for k, v in cm.items():
        times[k] = settle_time(t, v, cm_end[k], TOL_V)
    times["idac"] = settle_time(t, w["idac"], idac_end, TOL_REL * abs(idac_end))
    last, t_settle = worst(times, "max")
    run_length = float(t[-1])
    regulated = bias <= BIAS_MAX_PCT and all(abs(v) <= CM_MAX_V for v in cm_end.values())

    margins = {fam: triode_margin(tri[f"{fam}_vgs"][-1], tri[f"{fam}_vth"][-1],
                                  tri[f"{fam}_vds"][-1]) for fam in FAMILIES}
    for fam, _, _ in POLE_TRIODES:
        key = fam.replace(".", "_")
        margins[key] = triode_margin(twin[f"{key}_vgs"], twin[f"{key}_vth"], twin[f"{key}_vds"])
    worst_fam, margin = worst(margins, "min")

    out = {
        "settle_us": (t_settle if regulated else run_length) * 1e6,
        "bias_err_pct": bias,
        "bias_err_signed_pct": bias_signed,
        "settle_raw_us": t_settle * 1e6,
        "regulated": 1.0 if regulated else 0.0,
        "margin_mv": margin * 1e3,
    }
    out.update({f"{k}_mv": v * 1e3 for k, v in cm_end.items()})
    out["vc_v"] = end["vc"]
    out["vr_v"] = end["vr"]
    out["ib_ua"] = abs(twin["ib"]) * 1e6
    for name, col in (("irep_a_ua", "ira"), ("irep_b_ua", "irb"),
                      ("idac_ua", "idac"), ("idac_diode_ua", "idiode")):
        out[name] = abs(end[col]) * 1e6
    out.update({f"margin_{fam}_mv": v * 1e3 for fam, v in margins.items()})
    out["_last"] = last
    out["_worst_family"] = worst_fam
    return out


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("startup_post: no folder: give DIR or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        t, w = read_columns(folder / WAVES, COLUMNS)
        t2, tri = read_columns(folder / TRIODE_FILE, TRIODE_COLUMNS)
        if t2.size != t.size or not np.array_equal(t2, t):
            raise ValueError(f"{TRIODE_FILE} and {WAVES} are not of the same run (time axes differ)")
        twin_log = folder / TWIN_LOG
        if not twin_log.is_file():
            twin_log = run_twin(folder)
        figs = figures(t, w, tri, read_twin(twin_log))
    except (ValueError, SimulationError) as exc:
        print(f"startup_post: {exc}", file=sys.stderr)
        return 1
    print(f"# last to settle: {figs.pop('_last')}; smallest triode margin: "
          f"{figs.pop('_worst_family')}")
    for name, value in figs.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

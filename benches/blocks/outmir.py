# ==============================================================================
# outmir.py                          output mirror block bench runner
# ==============================================================================

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from neeca import blocks  # noqa: E402
from neeca.spice import SimulationError, run  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES = [16, 255]
DECK = "outmir.sp"
FIGURES = ["cm_pct", "sink_ua", "triode_in_mv", "rout_p_kohm", "rout_n_kohm", "gain_100k",
           "phase_100k_deg", "xm_pole_mhz", "mirror_gain_100k"]
OUTPUT_DEVICES = ["xsnp", "xscp", "xfsp", "xfkp", "xsnn", "xscn", "xfsn", "xfkn",
                  "xpsp", "xpcp", "xpsn", "xpcn"]
WORKERS = 2


class OutmirError(RuntimeError):
    """The bench gave no usable figure."""


# ---- parsing -----------------------------------------------------------------

def parse(text: str) -> dict:
    """`OM code name value` lines -> {code: {name: value}}, every figure of every code."""
    rows: dict[int, dict[str, float]] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "OM":
            continue
        if len(words) != 4:
            raise OutmirError(f"line {number}: garbled figure line {line.strip()!r}")
        try:
            code, value = int(words[1]), float(words[3])
        except ValueError:
            raise OutmirError(f"line {number}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise OutmirError(f"line {number}: {words[2]} is not finite")
        figures = rows.setdefault(code, {})
        if words[2] in figures:
            raise OutmirError(f"line {number}: {words[2]} printed twice for code {code}")
        figures[words[2]] = value
    need = FIGURES + [f"sat_{d}" for d in OUTPUT_DEVICES]
    for code in CODES:
        if code not in rows:
            raise OutmirError(f"code {code}: no figures")
        missing = [name for name in need if name not in rows[code]]
        if missing:
            raise OutmirError(f"code {code}: missing {', '.join(missing)}")
    return rows


def worst_saturation(figures: dict) -> tuple[str, float]:
    """(device, margin in mV) of the output device nearest to leaving saturation."""
    device = min(OUTPUT_DEVICES, key=lambda d: figures[f"sat_{d}"])
    return device, figures[f"sat_{device}"]


# ---- one corner --------------------------------------------------------------

def run_corner(corner: str, header_dir: Path, run_dir: Path) -> dict:
    try:
        deck = blocks.prepare(HERE / DECK, run_dir / f"outmir_{corner}",
                              header_dir / f"hdr_{corner}.spice")
    except ValueError as exc:
        raise OutmirError(str(exc)) from None
    try:
        log = run(deck, timeout=900)
    except SimulationError as exc:
        raise OutmirError(f"{corner}: {exc}") from None
    try:
        return parse(log)
    except OutmirError as exc:
        raise OutmirError(f"{corner}: {exc}") from None


# ---- report ------------------------------------------------------------------

def table(results: dict) -> str:
    head = (f"{'corner':8s} {'code':>4s} {'r_out p/n (kOhm)':>17s} {'CM (%)':>7s} "
            f"{'sat (mV)':>8s} {'device':6s} {'X_m pole (MHz)':>14s} {'gain':>6s} "
            f"{'mirror':>6s} {'triode (mV)':>11s} {'sinks (uA)':>10s}")
    lines = [head]
    for corner, rows in results.items():
        for code in CODES:
            f = rows[code]
            device, margin = worst_saturation(f)
            lines.append(
                f"{corner:8s} {code:4d} {f['rout_p_kohm']:8.0f} {f['rout_n_kohm']:8.0f} "
                f"{f['cm_pct']:7.2f} {margin:8.1f} {device:6s} {f['xm_pole_mhz']:14.1f} "
                f"{f['gain_100k']:6.3f} {f['mirror_gain_100k']:6.3f} {f['triode_in_mv']:11.1f} "
                f"{f['sink_ua']:10.1f}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="pole 3 into neeca_outmir at each corner")
    parser.add_argument("corners", nargs="*", help=" ".join(CORNERS) + " (default: all)")
    args = parser.parse_args(argv)
    unknown = [c for c in args.corners if c not in CORNERS]
    if unknown:
        raise OutmirError(f"unknown corner {', '.join(unknown)}")
    header_dir = Path(os.environ.get("NEECA_HDR_DIR", ROOT / "build" / "hdr"))
    run_dir = Path(os.environ.get("NEECA_RUN_DIR", ROOT / "build" / "blocks"))
    corners = args.corners or CORNERS
    with ThreadPoolExecutor(WORKERS) as pool:
        done = dict(zip(corners, pool.map(lambda c: run_corner(c, header_dir, run_dir), corners)))
    print(table(done))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OutmirError as exc:
        print(f"outmir: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

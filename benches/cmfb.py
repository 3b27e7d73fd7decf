# ==============================================================================
# cmfb.py                     common-mode loop of each pole, whole filter
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, loop  # noqa: E402

POLES   = (1, 2, 3)
KICKS   = [("ikx1", "inp", 2e-6), ("ikx2", "x2p", 2e-6), ("ikx3", "x3n", 2e-6),
           ("ikvc", "vc", 0.5e-6), ("ikvx", "vx", 0.5e-6), ("ikvr", "vr", 5e-6)]
WATCH   = ["inp", "inn", "x2p", "x2n", "x3p", "x3n", "vc", "vx", "vr", "cm1", "cm2", "cm3"]
X_NODES = {1: ("inp", "inn"), 2: ("x2p", "x2n"), 3: ("x3p", "x3n")}
CM_TOL  = 20e-3              # a regulating CMFB holds CM(X) within the start-up rows' 20 mV


def check_cm(k: int, joint: loop.Joint):
    """CM(X) - vx of pole k at the operating point; a CMFB out of range fails the pole."""
    def check(s):
        xp, xn = (loop.node(joint, n) for n in X_NODES[k])
        vx = loop.node(joint, "vx")
        ops = s.values(f"print {xp} {xn} {vx}", [xp, xn, vx])
        err = 0.5 * (ops[xp] + ops[xn]) - ops[vx]
        if abs(err) > CM_TOL:
            raise loop.LoopError(f"pole {k}: CM(X) - vx = {1e3 * err:.1f} mV at the operating "
                                 "point: the CMFB does not regulate, so a margin means nothing")
        return {"cm_err": err}
    return check


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--poles", default="1,2,3")
    ap.add_argument("--tran", type=float, default=150e-6, help="held transient, s")
    ap.add_argument("--keep", action="store_true", help="write each T and Y to the run folder")
    ap.add_argument("--core", action="store_true",
                    help="the end-pole core's row: poles 1 and 3, the worse as pm_deg")
    ap.add_argument("--mid", action="store_true", help="the middle pole's row: pole 2 as pm_deg")
    args = ap.parse_args(argv)
    if args.core and args.mid:
        raise bench.BenchError("--core and --mid: one drawn block's row a run")
    if args.core:
        args.poles = "1,3"
    if args.mid:
        args.poles = "2"
    try:
        poles = [int(p) for p in args.poles.split(",")]
    except ValueError:
        raise bench.BenchError(f"--poles {args.poles!r}: not a list of pole numbers") from None
    if not poles or any(p not in POLES for p in poles):
        raise bench.BenchError(f"--poles {args.poles!r}: poles are 1, 2, 3")
    env = bench.signoff_env(need_code=True)
    if env.code == 0:
        raise bench.BenchError("code 0 is the power-down state: no CMFB loop to measure")
    cells = bench.cells_text(env)

    # each pole's joint, the others closed
    results, failed = {}, []
    for k in poles:
        joint = loop.Joint(f"cut{k}", f"cm{k}")
        try:
            results[k] = loop.measure_joint(env, joint, cells, KICKS, WATCH, args.tran,
                                            check_cm(k, joint), args.keep)
        except loop.LoopError as exc:
            failed.append(str(exc))

    for k, r in results.items():
        loop.report(f"pole {k}", r)
        bench.emit(f"pm{k}_deg", r["pm"].pm_deg)
        bench.emit(f"gm{k}_db", r["gm_db"])
        bench.emit(f"peak{k}_db", round(r["peak_db"], 4))   # 1e-4 dB is below any reading
        bench.emit(f"t{k}_db", r["t0_db"])
        if np.isfinite(r["pm"].f_unity):
            bench.emit(f"f{k}_mhz", r["pm"].f_unity / 1e6)
        bench.emit(f"n{k}_rhp", r["n_rhp"])
        bench.emit(f"dx{k}_mv", 1e3 * r["cm_err"])
    if (args.core or args.mid) and not failed:
        bench.emit("pm_deg", min(r["pm"].pm_deg for r in results.values()))
    if failed:
        raise loop.LoopError("; ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"cmfb: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

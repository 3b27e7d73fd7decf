# ==============================================================================
# loops.py                       tuning and rail loops, whole filter
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, loop  # noqa: E402

KICKS    = [("ikx1", "inp", 2e-6), ("ikx2", "x2p", 2e-6), ("ikx3", "x3n", 2e-6),
            ("ikvc", "vc", 0.5e-6), ("ikvx", "vx", 0.5e-6), ("ikvr", "vr", 5e-6)]
WATCH    = ["inp", "inn", "x2p", "x2n", "x3p", "x3n", "vc", "vx", "vr", "cm1", "cm2", "cm3",
            "rg"]
BIAS_TOL = 0.02              # the replica condition of the start-up rows
RAIL_TOL = 0.5               # sr within half of V_T
RO_LOW   = 0.25              # the rail amplifier's output swing, V
RO_TOP   = 0.15


def check_tune(joint: loop.Joint):
    """The replica condition at the operating point (xb at y)."""
    def check(s):
        xa, xb, y = (f"v(xdut.xtune.{n})" for n in ("xa", "xb", "y"))
        v = s.values(f"print {xa} {xb} {y}", [xa, xb, y])
        drop = v[xa] - v[y]
        err = (v[xa] - v[xb] - drop) / drop
        if not drop > 0 or abs(err) > BIAS_TOL:
            raise loop.LoopError(f"tune: replicas' X difference {1e3 * (v[xa] - v[xb]):.2f} mV "
                                 f"against I_R R = {1e3 * drop:.2f} mV: the loop does not "
                                 "regulate, so a margin means nothing")
        return {"err": err}
    return check


def check_rail(joint: loop.Joint):
    """The rail in its linear range at the operating point: the amplifier's output off both
    rails, and sr within half of V_T (the amplifier's systematic offset is a few mV, which at
    code 16 and ff_hot is 40 % of a V_T of 11 mV)."""
    def check(s):
        sr, vt, ro, vdd = "v(xdut.xrail.sr)", "v(xdut.xrail.vt)", f"v(xdut.{joint.net}o)", "v(vdd)"
        v = s.values(f"print {sr} {vt} {ro} {vdd}", [sr, vt, ro, vdd])
        err = (v[sr] - v[vt]) / v[vt]
        if not RO_LOW < v[ro] < v[vdd] - RO_TOP or abs(err) > RAIL_TOL:
            raise loop.LoopError(f"rail: sr = {1e3 * v[sr]:.1f} mV against V_T = "
                                 f"{1e3 * v[vt]:.1f} mV, amplifier output {v[ro]:.3f} V: the "
                                 "rail does not regulate (dropout or a rail), so a margin "
                                 "means nothing")
        return {"err": err}
    return check


LOOPS = {
    "tune": (loop.Joint("tune", "vc", ("vco", "vc"), shared=True), check_tune),
    "rail": (loop.Joint("rail", "rg", ("ro", "ri")), check_rail),
}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--loops", default="tune,rail")
    ap.add_argument("--tran", type=float, default=100e-6, help="held transient, s")
    ap.add_argument("--keep", action="store_true", help="write each T and Y to the run folder")
    args = ap.parse_args(argv)
    names = args.loops.split(",")
    if not names or any(n not in LOOPS for n in names):
        raise bench.BenchError(f"--loops {args.loops!r}: loops are tune, rail")
    env = bench.signoff_env(need_code=True)
    if env.code == 0:
        raise bench.BenchError("code 0 is the power-down state: no loop to measure")
    cells = bench.cells_text(env)

    results, failed = {}, []
    for n in names:
        joint, check = LOOPS[n]
        try:
            results[n] = loop.measure_joint(env, joint, cells, KICKS, WATCH, args.tran,
                                            check(joint), args.keep)
        except loop.LoopError as exc:
            failed.append(str(exc))

    for n, r in results.items():
        loop.report(n, r)
        bench.emit(f"{n}_pm_deg", r["pm"].pm_deg)
        bench.emit(f"{n}_gm_db", r["gm_db"])
        bench.emit(f"{n}_t_db", r["t0_db"])
        if np.isfinite(r["pm"].f_unity):
            bench.emit(f"{n}_f_mhz", r["pm"].f_unity / 1e6)
        bench.emit(f"{n}_n_rhp", r["n_rhp"])
        bench.emit(f"{n}_err_pct", 100 * r["err"])
    if failed:
        raise loop.LoopError("; ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"loops: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

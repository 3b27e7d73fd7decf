# ==============================================================================
# powerup.py              slow supply ramps and the mirror's off state
# ==============================================================================
# The whole filter at the corner's 1.5 and 6 MHz codes, started three ways: supply
# ramps of 20 us and 200 us with the reference, the code bits and vdd/2 rising
# with the supply, and the operating point with the output mirror's vcn held at
# 0 V, released at 1 us. Each start's figure is the time after the supply is up
# (or vcn let go) until the supply current stays within 2 % of the operating
# point's, which .op of the same deck gives. A mirror that stays off draws 17-31 %
# less, so a start that never gets there prints the run's length after that time.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, measure, spice  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402

TARGETS  = {"1m5": 1.5e6, "6m": 6e6}
RAMPS    = {"ramp20": 20e-6, "ramp200": 200e-6}
T_HOLD   = 1e-6              # vcn let go
T_AFTER  = 40e-6             # run length after the supply is up
TOL_REL  = 0.02              # supply current's band
GMAX_MIN = -6.0              # dB: an operating point that passes the signal
VCN      = "v(xdut.xom.vcn)"  # the mirror's schematic net

# ---- hold of vcn -------------------------------------------------------------
# A switch from vcn to ground, closed in .op and open from T_HOLD: .op then finds
# the state in which the mirror carries no current, at full supply.
HOLD = f"""* ---- vcn held at 0 V until {T_HOLD:g} s ----
SHOLD xdut.xom.vcn 0 hold 0 swhold
VHOLD hold 0 pwl(0 1 {T_HOLD:g} 1 {T_HOLD + 10e-9:g} 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12
"""


def control(t_end: float, uic: bool, out: str) -> str:
    """The control block of one start: .tran to t_end and the record of the supply current
    and vcn."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"tran 20n {t_end:g} 0 100n" + (" uic" if uic else ""),
        "let idd = -i(vsup)",
        "let vcn = " + VCN,
        f"wrdata {out} idd vcn",
        ".endc",
    ])


def start(env, name: str, code: int, kind: str, i_op: float) -> dict:
    """Run one start at a code; its figures (start_us, idd_pct and vcn_v at the end)."""
    out = f"{name}_{kind}.txt"
    if kind in RAMPS:
        t_full = RAMPS[kind]
        body = bench.environment(env.vdd, code, ramp=t_full) + control(t_full + T_AFTER, True, out)
    else:
        t_full = T_HOLD
        body = bench.environment(env.vdd, code) + HOLD + control(t_full + T_AFTER, False, out)
    deck = env.dir / f"powerup_{name}_{kind}.sp"
    deck.write_text(bench.deck(env, f"powerup {kind} at {env.corner}, code {code}", body))
    spice.run(deck, env.dir, outputs=[out])
    t, (idd, vcn) = spice.read_wrdata(env.dir / out, 2)
    return {
        "start_us": 1e6 * measure.start_time(t, idd, i_op, TOL_REL, t_full),
        "idd_pct": 100.0 * (idd[-1] - i_op) / i_op,
        "vcn_v": float(vcn[-1]),
    }


def main() -> int:
    env = bench.signoff_env()

    # codes and operating points
    deck = env.dir / "powerup_search.sp"
    deck.write_text(bench.deck(env, f"powerup code search at {env.corner}",
                               bench.environment(env.vdd, 0, ac_in=1.0)))
    ops = {}
    with Session(deck, env.dir) as s:
        for name, target in TARGETS.items():
            code, f, g = bench.find_code(s, env, target)
            gmax = measure.ac_figures(f, g, target)["gmax_db"]
            if not gmax > GMAX_MIN:
                raise bench.BenchError(f"code {code}: the operating point passes no signal "
                                       f"(G_max {gmax:.1f} dB), so it is no reference")
            s.cmd("op")
            s.cmd("let idd = -i(vsup)")
            s.cmd("let vcn = " + VCN)
            v = s.values("print idd vcn", ["idd", "vcn"])
            if not v["idd"] > 0:
                raise bench.BenchError(f"code {code}: supply current {v['idd']:g} A at .op")
            ops[name] = (code, v["idd"], v["vcn"])
            bench.emit(f"code_{name}", code)
            bench.emit(f"idd_op_{name}_ua", 1e6 * v["idd"])
            bench.emit(f"vcn_op_{name}_v", v["vcn"])

    # three starts a code
    times = {}
    for name, (code, i_op, _) in ops.items():
        for kind in (*RAMPS, "held"):
            fig = start(env, name, code, kind, i_op)
            times[f"{name}_{kind}"] = fig["start_us"]
            bench.emit(f"start_{name}_{kind}_us", fig["start_us"])
            bench.emit(f"idd_{name}_{kind}_pct", fig["idd_pct"])
            bench.emit(f"vcn_{name}_{kind}_v", fig["vcn_v"])
    last, t_start = measure.worst(times, "max")
    print(f"# latest start: {last}")
    bench.emit("start_us", t_start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"powerup: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

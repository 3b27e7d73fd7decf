# ==============================================================================
# gainstage.py                 passband gain stage by stage, whole filter
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, stages  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402
from neeca.spice import read_wrdata  # noqa: E402

AC_IN   = 1.0
TOP     = "neeca_stages"
TARGETS = {"1m5": 1.5e6, "6m": 6e6}
POINTS  = [("1m5", 100e3, "1m5_100k"), ("6m", 1e6, "6m_1m"), ("6m", 100e3, "6m_100k")]
PAIRS   = {
    "x1":     tuple(f"i({s})" for s in stages.SRC_INPUT),
    "o2":     tuple(f"i({s})" for s in stages.SRC_O2),
    "mirror": tuple(f"i({s})" for s in stages.SRC_MIRROR),
    "out":    ("v(outp)", "v(outn)"),
}
R_LOAD  = 1e3                # each output's load, so i_out = (v(outp) - v(outn)) / 2 kOhm


def currents(sess, env, freq: float, tag: str) -> dict:
    """Differential currents of one .ac point at the session's code."""
    out = env.dir / f"stage_{tag}.txt"
    out.unlink(missing_ok=True)
    sess.cmd(f"ac lin 1 {freq:g} {freq:g}")
    names = [v for pair in PAIRS.values() for v in pair]
    sess.cmd(f"wrdata {out} {' '.join(names)}")
    f, values = read_wrdata(out, len(names), complex=True)
    if len(f) != 1 or abs(f[0] / freq - 1) > 1e-6:
        raise bench.BenchError(f"{out.name}: frequency {list(f)} for {freq:g} Hz")
    read = dict(zip(names, (complex(v[0]) for v in values)))
    got = {key: stages.differential(read[p], read[n], key) for key, (p, n) in PAIRS.items()}
    got["out"] /= R_LOAD
    return got


def hold(sess, farads: float) -> None:
    for cap in stages.HOLD_CAPS:
        sess.cmd(f"alter {cap} = {farads:g}")


def main() -> int:
    env = bench.signoff_env()
    cells = bench.cells_text(env)
    top = stages.instrument_top((bench.CELLS / "neeca.sp").read_text(), cells, TOP)
    body = stages.instrument_input(bench.environment(env.vdd, 0, ac_in=AC_IN, top=TOP,
                                                     cmix=bench.mixer_cap()))
    deck = env.dir / "gainstage.sp"
    deck.write_text(bench.deck(env, f"gainstage at {env.corner}", body, extra_cells=top))

    with Session(deck, env.dir) as s:
        codes = {}
        for name, target in TARGETS.items():
            codes[name], _, _ = bench.find_code(s, env, target)
            bench.emit(f"code_{name}", codes[name])

        # loaded, then X_m held
        loaded, held = {}, {}
        for name, freq, tag in POINTS:
            bench.set_code(s, env.vdd, codes[name])
            loaded[tag] = currents(s, env, freq, f"{tag}_loaded")
        hold(s, stages.HOLD_F)
        for name, freq, tag in POINTS:
            bench.set_code(s, env.vdd, codes[name])
            held[tag] = currents(s, env, freq, f"{tag}_held")
        hold(s, 0.0)

    # table
    rows = []
    for name, freq, tag in POINTS:
        ratios = stages.stage_ratios(AC_IN, loaded[tag], held[tag])
        cells_row = []
        for stage in stages.STAGES:
            db, deg = stages.db_deg(ratios[stage])
            bench.emit(f"{stage}_{tag}_db", db)
            bench.emit(f"{stage}_{tag}_deg", deg)
            cells_row.append(f"{db:+8.3f} {deg:+7.1f}")
        bench.emit(f"product_err_{tag}_db", stages.product_error_db(ratios))
        rows.append(f"# {tag:9s} {codes[name]:4d} " + "  ".join(cells_row))
    print(f"# stages at {env.corner}: dB and deg of each ratio")
    print(f"# {'point':9s} {'code':>4s} " + "  ".join(f"{st:>16s}" for st in stages.STAGES))
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"gainstage: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

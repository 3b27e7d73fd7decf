# ==============================================================================
# trim.py                      code search at 1.5 and 6 MHz, whole filter
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, measure  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402
from neeca.spice import read_wrdata  # noqa: E402

TARGETS = {"1m5": 1.5e6, "6m": 6e6}
F_LOW   = 100e3              # low-frequency gain of the 1.5 MHz setting


def gain_at(sess, env, freq: float) -> complex:
    """i_out / i_in at one frequency, at the session's present code (the source is AC 1)."""
    out = env.dir / "ac_point.txt"
    out.unlink(missing_ok=True)
    sess.cmd(f"ac lin 1 {freq:g} {freq:g}")
    sess.cmd("let iout = (v(outp) - v(outn)) / 2k")
    sess.cmd(f"wrdata {out} iout")
    _, (i,) = read_wrdata(out, 1, complex=True)
    return complex(i[0])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--only6", action="store_true", help="the 6 MHz search alone (trim6)")
    ap.add_argument("--mirror-dc", action="store_true",
                    help="the 6 MHz search with the parameter mirdc drawn out of each mirror input")
    args = ap.parse_args(argv)
    env = bench.signoff_env()
    extra = ""
    if args.mirror_dc:
        args.only6 = True
        extra = bench.mirror_dc_cells(bench.mirror_dc())
    deck = env.dir / "trim.sp"
    deck.write_text(bench.deck(env, f"trim at {env.corner}",
                               bench.environment(env.vdd, 0, ac_in=1.0,
                                                 cmix=bench.mixer_cap()),
                               extra_cells=extra))
    curves = {}

    with Session(deck, env.dir) as s:
        for name in (["6m"] if args.only6 else ["1m5", "6m"]):
            target = TARGETS[name]
            code, f, g = bench.find_code(s, env, target)
            fig = measure.ac_figures(f, g, target)
            curves[name] = (code, f, g)
            bench.emit(f"edge_{name}_err_pct", fig["err_pct"])
            bench.emit(f"ripple_{name}_db", fig["ripple_db"])
            bench.emit(f"code_{name}", code)
            bench.emit(f"edge_{name}_mhz", fig["edge_hz"] / 1e6)
            bench.emit(f"gmax_{name}_db", fig["gmax_db"])
            if args.mirror_dc:
                bench.emit("gain_1m_6m_db", measure.gain_signed_db(gain_at(s, env, 1e6)))
            if args.only6:
                continue
            bench.emit(f"atten_{name}_db", fig["atten_db"])
            if name == "1m5":
                h = gain_at(s, env, F_LOW)
                bench.emit("gain_100k_1m5_db", measure.gain_signed_db(h))

    # triode margins at each code, in the schematic twin
    if not args.only6:
        twin = bench.twin_deck(env, f"trim twin at {env.corner}",
                               bench.environment(env.vdd, 0, ac_in=1.0, cmix=bench.mixer_cap()))
        with Session(twin, env.dir) as s:
            for name, (code, _, _) in curves.items():
                bench.set_code(s, env.vdd, code)
                margins = bench.triode_margins(s)
                family, margin = measure.worst(margins, "min")
                vc = s.values("print v(xdut.vc)", ["v(xdut.vc)"])["v(xdut.vc)"]
                bench.emit(f"vc_{name}", vc)
                bench.emit(f"margin_{name}_mv", 1e3 * margin)
                print(f"# smallest triode margin at {name} (schematic twin): {family}; all (mV): "
                      + " ".join(f"{k}:{1e3 * v:.0f}" for k, v in margins.items()))

    # responses for the datasheet's plot
    with open(env.dir / "response.txt", "w") as fh:
        fh.write(f"# NEECA response at the searched codes, {env.corner}; written by benches/trim.py\n")
        for name, (code, f, g) in curves.items():
            for fi, gi in zip(f, g):
                fh.write(f"{name} {code} {fi:.6g} {gi:.6g}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"trim: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

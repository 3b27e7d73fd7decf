# ==============================================================================
# im3.py                  two-tone IM3 at the 6 MHz setting, model
# ==============================================================================
# Run by make im3 through benches/records.toml, outside CI. Tones at 1.0 and
# 1.2 MHz, each of peak I_B / 8 (half the HD3 row's amplitude), from the mixer's
# Norton source. I_B and the 6 MHz code come from the transistor filter at the
# same corner. With --transistor the transistor filter runs the same test.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, measure, modeldeck, modelrun  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402
from neeca.spice import read_wrdata, run  # noqa: E402

F_BASE    = 200e3            # tones at 5 and 6 x F_BASE
M1, M2    = 5, 6
N_PERIODS = 4                # of F_BASE: 20 us
T_SETTLE  = 8e-6
MAX_STEP  = 2e-9


def two_tone(amp: float) -> tuple:
    return f"sin(0 {amp:.6g} {M1 * F_BASE:g})", f"sin(0 {amp:.6g} {M2 * F_BASE:g})"


def write_spectrum(path, t, y, title):
    f, db = measure.spectrum_db(t, y, F_BASE, N_PERIODS)
    keep = f <= 3 * M2 * F_BASE
    with open(path, "w") as fh:
        fh.write(f"# {title}, written by benches/im3.py: f_hz peak_db\n")
        for fi, di in zip(f[keep], db[keep]):
            fh.write(f"{fi:.6g} {di:.3f}\n")


def model_run(env, model, code, amp):
    """i_out of the model filter under the two tones."""
    s1, s2 = two_tone(amp)
    cmix = bench.mixer_cap()
    deck = env.dir / "im3_model.sp"
    deck.write_text("\n".join([
        f"* NEECA model, two tones at code {code}", f".include {model.cards}",
        f".include {modeldeck.FILTER}",
        f"X1 p n op on neeca_model code={code}",
        modeldeck.loads("", cmix, source=f"dc 0 {s1}"),
        f"IIN2 n p dc 0 {s2}",
        ".control", f"pre_osdi {model.osdi}", "set num_threads=1",
        f"tran {MAX_STEP} {T_SETTLE + N_PERIODS / F_BASE} 0 {MAX_STEP}",
        "let iout = (v(op) - v(on)) / 2k", "wrdata im3_model.txt iout", ".endc", ".end"]) + "\n")
    run(deck, env.dir, outputs=["im3_model.txt"], timeout=1200)
    t, (iout,) = read_wrdata(env.dir / "im3_model.txt", 1)
    return t, iout


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--transistor", action="store_true", help="the transistor filter too")
    args = ap.parse_args(argv)
    env = bench.signoff_env()
    model = modelrun.fit_model(env, log=lambda m: print(m, flush=True))

    s1, s2 = two_tone(0.0)
    deck = modelrun.filter_deck(env, tran_in=s1,
                                extra=f"IIN2 inn inp dc 0 {s2}\n.save v(outp) v(outn)\n")
    with Session(deck, env.dir, timeout=3600) as s:
        code, _, _ = bench.find_code(s, env, 6e6)
        bench.emit("code_6m", code)
        twin = bench.twin_deck(env, f"im3 twin at {env.corner}",
                               bench.environment(env.vdd, code, ac_in=1.0))
        with Session(twin, env.dir) as t:
            t.cmd("op")
            ib = bench.read_ib(t)
        amp = ib / 8
        bench.emit("ib_ua", ib * 1e6)
        bench.emit("tone_peak_ua", amp * 1e6)

        # ---- model ----
        t, iout = model_run(env, model, code, amp)
        bench.emit("im3_model_dbc", measure.im3_dbc(t, iout, F_BASE, M1, M2, N_PERIODS))
        write_spectrum(env.dir / "im3_model_spectrum.txt", t, iout, f"model at {env.corner}")

        # ---- transistors ----
        if args.transistor:
            s.cmd(f"alter @iin[sin] = [ 0 {amp:.6g} {M1 * F_BASE:g} ]")
            s.cmd(f"alter @iin2[sin] = [ 0 {amp:.6g} {M2 * F_BASE:g} ]")
            s.cmd(f"tran {MAX_STEP} {T_SETTLE + N_PERIODS / F_BASE} 0 {MAX_STEP}")
            s.cmd("let iout = (v(outp) - v(outn)) / 2k")
            out = env.dir / "im3_tr.txt"
            out.unlink(missing_ok=True)
            s.cmd(f"wrdata {out} iout")
            t, (iout,) = read_wrdata(out, 1)
            bench.emit("im3_tr_dbc", measure.im3_dbc(t, iout, F_BASE, M1, M2, N_PERIODS))
            write_spectrum(env.dir / "im3_tr_spectrum.txt", t, iout, f"transistors at {env.corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"im3: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

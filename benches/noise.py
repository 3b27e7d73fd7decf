# ==============================================================================
# noise.py              dynamic range at the 6 MHz setting, from .noise
# ==============================================================================
# ngspice's devices are silent in transient, so the figure is a small-signal
# estimate: the output noise current, onoise / 2 kOhm with the mixer's 100 kOhm
# noiseless, integrated from 1 kHz to the edge, against a tone of peak I_B/4.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, measure  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402
from neeca.spice import read_wrdata  # noqa: E402

F_LO = 1e3                   # bottom of the noise band


def main() -> int:
    env = bench.signoff_env()
    body = bench.environment(env.vdd, 0, ac_in=1.0, quiet_source=True)
    deck = env.dir / "noise.sp"
    deck.write_text(bench.deck(env, f"noise at {env.corner}", body, solver=bench.SPARSE))
    with Session(deck, env.dir, timeout=1200) as s:
        code, f, g = bench.find_code(s, env, 6e6)
        edge = measure.ripple_edge(f, g, 6e6)
        bench.emit("code_6m", code)
        twin = bench.twin_deck(env, f"noise twin at {env.corner}",
                               bench.environment(env.vdd, code, ac_in=1.0, quiet_source=True))
        with Session(twin, env.dir) as t:
            t.cmd("op")
            ib = bench.read_ib(t)
        bench.emit("ib_ua", ib * 1e6)
        s.cmd("noise v(outp, outn) iin dec 50 1k 20meg")
        # the noise analysis leaves two plots: the densities, then the integrated noise (current)
        cur = s.cmd("echo plot=$curplot").split("plot=")[-1].split()[0]
        if not cur.startswith("noise") or not cur[5:].isdigit():
            raise RuntimeError(f"after .noise the current plot is {cur!r}, not a noise plot")
        s.cmd(f"setplot noise{int(cur[5:]) - 1}")
        s.cmd("let ion = onoise_spectrum / 2k")
        out = env.dir / "onoise.txt"
        s.cmd(f"wrdata {out} ion")
        fn, (ion,) = read_wrdata(out, 1)
        psd = ion ** 2
        i_pk = ib / 4
        dr = measure.dynamic_range_db(fn, psd, F_LO, edge, i_pk)
        rms = i_pk / np.sqrt(2) / 10 ** (dr / 20)           # the same integral, up to the edge
        bench.emit("noise_na_rms", rms * 1e9)
        bench.emit("dr_db", dr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"noise: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

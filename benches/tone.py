# ==============================================================================
# tone.py                  6 MHz setting: idle power, then a 1 MHz tone
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, measure  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402
from neeca.spice import read_wrdata  # noqa: E402

F_TONE    = 1e6
N_PERIODS = 5
T_SETTLE  = 8e-6             # the filter settles in a few us
T_IDLE    = 10e-6            # power is averaged over the last 5 us
MAX_STEP  = 2e-9             # 500 points a period of the tone


def main() -> int:
    env = bench.signoff_env()
    body = bench.environment(env.vdd, 0, ac_in=1.0, tran_in="sin(0 0 1meg)")
    body += ".save v(outp) v(outn) i(vsup)\n"
    deck = env.dir / "tone.sp"
    deck.write_text(bench.deck(env, f"tone at {env.corner}", body))

    with Session(deck, env.dir, timeout=1200) as s:
        code, _, _ = bench.find_code(s, env, 6e6)
        bench.emit("code_6m", code)

        # I_B and triode margins in the schematic twin at that code
        twin = bench.twin_deck(env, f"tone twin at {env.corner}",
                               bench.environment(env.vdd, code, ac_in=1.0))
        with Session(twin, env.dir) as t:
            margins = bench.triode_margins(t)
            ib = bench.read_ib(t)
        family, margin = measure.worst(margins, "min")
        bench.emit("margin_mv", 1e3 * margin)
        print(f"# smallest triode margin (schematic twin): {family}")
        bench.emit("ib_ua", ib * 1e6)

        # idle
        s.cmd("alter @iin[sin] = [ 0 0 1meg ]")
        s.cmd(f"tran {MAX_STEP} {T_IDLE} 0 {MAX_STEP}")
        s.cmd(f"wrdata {env.dir / 'idle.txt'} i(vsup)")
        t, (isup,) = read_wrdata(env.dir / "idle.txt", 1)
        bench.emit("power_mw", measure.mean_power_mw(t, isup, env.vdd, T_IDLE - 5e-6, T_IDLE))

        # 1 MHz tone of peak I_B / 4
        amp = ib / 4
        s.cmd(f"alter @iin[sin] = [ 0 {amp:.6g} {F_TONE:.6g} ]")
        s.cmd(f"tran {MAX_STEP} {T_SETTLE + N_PERIODS / F_TONE} 0 {MAX_STEP}")
        s.cmd("let iout = (v(outp) - v(outn)) / 2k")
        s.cmd(f"wrdata {env.dir / 'tone.txt'} iout")
        t, (iout,) = read_wrdata(env.dir / "tone.txt", 1)
        iin = amp * np.sin(2 * np.pi * F_TONE * t)   # the Norton source's own current
        bench.emit("hd3_dbc", measure.hd3_dbc(t, iout, F_TONE, N_PERIODS))
        bench.emit("gain_db", measure.gain_tone_db(t, iout, t, iin, F_TONE, N_PERIODS))
        bench.emit("phase_deg", measure.phase_tone_deg(t, iout, t, iin, F_TONE, N_PERIODS))
        bench.emit("tone_peak_ua", amp * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"tone: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

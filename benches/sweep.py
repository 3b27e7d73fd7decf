# ==============================================================================
# sweep.py                256-code model sweep with a transistor check
# ==============================================================================
# Run by make sweep through benches/records.toml, outside CI. Writes sweep.txt
# (code, edge, ripple of the model) and check.txt (the transistor filter's edge
# at CHECK codes beside the model's) in the run folder.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, measure, modelrun  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402

CHECK = [16, 48, 96, 160, 224, 255]


def main() -> int:
    env = bench.signoff_env()
    model = modelrun.fit_model(env, log=lambda m: print(m, flush=True))

    # ---- model, every code ----
    sweep = modelrun.code_sweep(env.dir, model, cmix=bench.mixer_cap())
    with open(env.dir / "sweep.txt", "w") as fh:
        fh.write(f"# NEECA model at {env.corner}, written by benches/sweep.py: code edge_hz ripple_db\n")
        for c, (edge, ripple) in sorted(sweep.items()):
            fh.write(f"{c} {edge:.6g} {ripple:.4f}\n")
    bench.emit("tune_step_pct", modelrun.band_step_pct(sweep))
    for name, target in modelrun.TARGETS.items():
        code = min(sweep, key=lambda c: abs(sweep[c][0] - target))
        bench.emit(f"code_model_{name}", code)

    # ---- transistors at a few codes ----
    worst = 0.0
    with Session(modelrun.filter_deck(env), env.dir) as s, open(env.dir / "check.txt", "w") as fh:
        fh.write(f"# NEECA at {env.corner}, written by benches/sweep.py: code edge_hz edge_model_hz\n")
        for c in CHECK:
            f, g = bench.ac_response(s, env.vdd, c, env.dir / "ac.txt")
            edge = measure.ripple_edge(f, g, sweep[c][0])
            fh.write(f"{c} {edge:.6g} {sweep[c][0]:.6g}\n")
            err = 100.0 * (sweep[c][0] / edge - 1)
            bench.emit(f"err_c{c}_pct", err)
            worst = max(worst, abs(err))
    bench.emit("check_err_pct", worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"sweep: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

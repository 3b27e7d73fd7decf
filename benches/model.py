# ==============================================================================
# model.py             model fit from block runs, cutoff against transistors
# ==============================================================================
# The blocks run in benches/model_rig.inc through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, the fit and a fresh compile give the model, and the model
# filter is held against the transistor filter at its 1.5 and 6 MHz codes. The
# model then sweeps all 256 codes for the largest edge step in the band.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, measure, modeldeck, modelrun  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402


def main() -> int:
    env = bench.signoff_env()

    # ---- model ----
    model = modelrun.fit_model(env, log=lambda m: print(m, flush=True))
    for name, value in model.fit.resid.items():
        bench.emit(f"fit_{name}", value)

    # ---- transistors ----
    with Session(modelrun.filter_deck(env), env.dir) as s:
        tr = modelrun.transistor_edges(s, env)

    # ---- model at the same codes ----
    codes = sorted({code for code, _ in tr.values()})
    f, gains = modeldeck.run_filters(env.dir, model.osdi, model.cards, codes, bench.mixer_cap())
    for name, (code, edge) in tr.items():
        edge_m = measure.ripple_edge(f, gains[code], modelrun.TARGETS[name])
        err = 100.0 * (edge_m / edge - 1)
        bench.emit(f"code_{name}", code)
        bench.emit(f"edge_{name}_mhz", edge / 1e6)
        bench.emit(f"edge_model_{name}_mhz", edge_m / 1e6)
        bench.emit(f"err_{name}_pct", err)
        bench.emit("cutoff_err_pct", abs(err))

    # ---- all codes on the model ----
    sweep = modelrun.code_sweep(env.dir, model, cmix=bench.mixer_cap())
    bench.emit("tune_step_pct", modelrun.band_step_pct(sweep))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"model: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

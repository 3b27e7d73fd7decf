# ==============================================================================
# pole2.py                  pole 2 residual at the corner's 6 MHz code
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca import bench, spice  # noqa: E402
from neeca.ngpipe import Session  # noqa: E402

FIXTURE = Path(__file__).resolve().parent / "pole2.inc"


def main() -> int:
    env = bench.signoff_env()

    # the corner's own 6 MHz code, in the whole filter
    body = bench.environment(env.vdd, 0, ac_in=1.0)
    deck = env.dir / "pole2_search.sp"
    deck.write_text(bench.deck(env, f"pole2 code search at {env.corner}", body))
    with Session(deck, env.dir) as s:
        code, _, _ = bench.find_code(s, env, 6e6)
    bench.emit("code_6m", code)

    # pole 2 in its fixture at that code
    fixture = f".param code={code}\n" + FIXTURE.read_text()
    deck = env.dir / "pole2.sp"
    deck.write_text(bench.deck(env, f"pole2 residual at {env.corner}, code {code}", fixture))
    log = spice.run(deck, env.dir)
    values = spice.parse_values(log, ["resid_pct", "g_ms"])
    bench.emit("resid_pct", values["resid_pct"])
    bench.emit("g_ms", values["g_ms"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failure is a failed bench, never a figure
        print(f"pole2: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

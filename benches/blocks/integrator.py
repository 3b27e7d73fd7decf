# ==============================================================================
# integrator.py               end-pole excess phase at 6 MHz, each corner
# ==============================================================================

import cmath
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from neeca import blocks  # noqa: E402
from neeca.spice import run  # noqa: E402

HDR_DIR = Path(os.environ.get("NEECA_HDR_DIR", ROOT / "build" / "hdr"))
RUN_DIR = Path(os.environ.get("NEECA_RUN_DIR", ROOT / "build" / "blocks"))
CODES   = {"tt": 153, "ss_cold": 187, "ss_hot": 202, "ff_cold": 111, "ff_hot": 123}
F_FIT   = 100e3
F_EDGE  = 6e6
PAIR    = re.compile(r"^(re|im)(\d)\s*=\s*(\S+)", re.M)


def excess_phase_deg(h_fit: complex, h_edge: complex) -> float:
    """arg H(edge) less the arg of H(0) / (1 + j w tau), with H(0) and tau from H at F_FIT
    (where the excess phase is negligible): 1/H = (1 + j w tau) / H(0). The fit takes a delay d
    into tau, so a delay shows as -360 f d x^2 / (1 + x^2) degrees, x = F_EDGE over the pole."""
    inv = 1 / h_fit
    h0 = 1 / inv.real
    tau = inv.imag * h0 / (2 * math.pi * F_FIT)
    ideal = h0 / (1 + 2j * math.pi * F_EDGE * tau)
    return math.degrees(cmath.phase(h_edge / ideal))


def main(corners) -> int:
    print("corner   code  excess phase at 6 MHz (deg)", flush=True)
    for corner in corners:
        deck = blocks.prepare(HERE / "integrator.sp", RUN_DIR / f"integrator_{corner}",
                              HDR_DIR / f"hdr_{corner}.spice",
                              {".param code=153": f".param code={CODES[corner]}"})
        log = run(deck)
        vals = {(k, int(i)): float(v) for k, i, v in PAIR.findall(log)}
        if len(vals) != 4:
            raise RuntimeError(f"{corner}: {len(vals)} of 4 values in the log")
        h = [complex(vals[("re", i)], vals[("im", i)]) for i in (0, 1)]
        print(f"{corner:8s} {CODES[corner]:4d}  {excess_phase_deg(h[0], h[1]):+.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:] or list(CODES)))
    except Exception as exc:  # a failure is never a figure
        print(f"integrator: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# __main__.py                                      AC figures from a wrdata file
# ==============================================================================

from __future__ import annotations

import argparse
import sys

from . import measure, spice


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m neeca", description="NEECA measurements")
    sub = p.add_subparsers(dest="cmd", required=True)
    ac = sub.add_parser("ac", help="ripple-band edge, ripple and attenuation from a wrdata file "
                                   "of the complex output current")
    ac.add_argument("file")
    ac.add_argument("f_target", type=float, help="target ripple-band edge, Hz")
    ac.add_argument("--with-input", action="store_true",
                    help="the file's second vector is the input current (else 1 A is assumed)")
    args = p.parse_args(argv)

    # figures, or none on any error
    try:
        n = 2 if args.with_input else 1
        f, vecs = spice.read_wrdata(args.file, n, complex=True)
        i_in = vecs[1] if args.with_input else 1.0
        figs = measure.ac_figures(f, measure.gain_db(f, vecs[0], i_in), args.f_target)
    except (ValueError, spice.SimulationError) as exc:
        print(f"neeca: error: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# plot_response.py                               response plot of the trim bench
# ==============================================================================

import sys

import numpy as np

USAGE = "usage: python3 tools/plot_response.py RESPONSE_TXT OUT_PNG [TITLE]"

TARGETS = {"1m5": "1.5 MHz", "6m": "6 MHz"}


def load(path):
    """{(name, code): rows of (freq_hz, gain_db)} from lines `name code freq_hz gain_db`."""
    rows = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.strip() or line.startswith("#"):
                continue
            tok = line.split()
            if len(tok) != 4:
                raise ValueError(f"{path}:{n}: expected 4 columns, got {len(tok)}")
            name, code = tok[0], int(tok[1])
            f, g = float(tok[2]), float(tok[3])
            if not (np.isfinite(f) and np.isfinite(g)):
                raise ValueError(f"{path}:{n}: not a finite number")
            rows.setdefault((name, code), []).append((f, g))
    if not rows:
        raise ValueError(f"{path}: no data")
    return {k: np.array(v) for k, v in rows.items()}


def main(argv):
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = load(argv[1])

    # one curve a searched code
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (name, code), d in sorted(curves.items(), key=lambda kv: kv[0][1]):
        target = TARGETS.get(name, name)
        ax.semilogx(d[:, 0], d[:, 1], label=f"{target} setting, code {code}")

    # axes
    ax.set_xlim(1e4, 1e8)
    ax.set_ylim(-60, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("i_out / i_in (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower left")
    ax.set_title(argv[3] if len(argv) > 3 else "NEECA response")
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as exc:
        print(f"plot_response: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

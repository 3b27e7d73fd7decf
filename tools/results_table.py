# ==============================================================================
# results_table.py                         results table of make from bench logs
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neeca.spice import read_values  # noqa: E402

USAGE = "usage: python3 tools/results_table.py CORNER BUILD_DIR"

# bench, figure, what, unit, limit of the specification or "record"
ROWS = [
    ("trim", "code_6m",          "code of the 6 MHz setting",                     "",    "record"),
    ("trim", "edge_6m_mhz",      "ripple-band edge at that code",                 "MHz", "record"),
    ("trim", "edge_6m_err_pct",  "distance from 6 MHz",                           "%",   "<= 5"),
    ("trim", "ripple_6m_db",     "passband ripple, 6 MHz setting",                "dB",  "<= 1.0"),
    ("trim", "atten_6m_db",      "attenuation at 3x the edge, 6 MHz setting",     "dB",  ">= 25"),
    ("trim", "code_1m5",         "code of the 1.5 MHz setting",                   "",    "record"),
    ("trim", "edge_1m5_mhz",     "ripple-band edge at that code",                 "MHz", "record"),
    ("trim", "edge_1m5_err_pct", "distance from 1.5 MHz",                         "%",   "<= 5"),
    ("trim", "atten_1m5_db",     "attenuation at 3x the edge, 1.5 MHz setting",   "dB",  ">= 25"),
    ("trim", "margin_6m_mv",     "smallest triode margin, 6 MHz code",            "mV",  ">= 0 (project)"),
    ("trim", "margin_1m5_mv",    "smallest triode margin, 1.5 MHz code",          "mV",  ">= 0 (project)"),
    ("tone", "hd3_dbc",          "HD3, 1 MHz tone of peak I_B/4, 6 MHz setting",  "dBc", "<= -38"),
    ("tone", "gain_db",          "passband gain at 1 MHz",                        "dB",  "-1 .. +1"),
    ("tone", "power_mw",         "supply power, idle, 6 MHz setting",             "mW",  "<= 3.4"),
    ("tone", "ib_ua",            "stack bias I_B (pole 2's S1, schematic twin)",  "uA",  "record"),
]


def log_path(build: Path, bench: str, corner: str) -> Path:
    """The command log that `signoff sim signoff/neeca.toml BENCH --corner CORNER` leaves."""
    return build / f"neeca.sim.{bench}" / "spec" / bench / corner / "command.log"


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    corner, build = argv[1], Path(argv[2])

    # transistors with kit models; poles 1, 2 and 3 extracted
    logs = {}
    out = ["| figure | value | unit | limit | bench |", "|---|---|---|---|---|"]
    for bench, name, what, unit, limit in ROWS:
        if bench not in logs:
            logs[bench] = read_values(log_path(build, bench, corner))
        if name not in logs[bench]:
            raise ValueError(f"{bench} printed no {name} at {corner}")
        v = logs[bench][name]
        val = f"{v:.0f}" if name.startswith("code") else f"{v:.3g}"
        out.append(f"| {what} | {val} | {unit} | {limit} | {bench}, {corner}, extracted poles |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as exc:
        print(f"results_table: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

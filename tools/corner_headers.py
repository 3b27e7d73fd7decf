# ==============================================================================
# corner_headers.py                         corner headers for the block benches
# ==============================================================================

import os
import sys
from pathlib import Path

USAGE = "usage: python3 tools/corner_headers.py OUT_DIR   (PDK_ROOT must be set)"

# corners of signoff/neeca.limits.toml (process, res and cap, rescap file, temp, vdd)
CORNERS = {
    "tt":      ("tt", "nom",  "typical",  27, 1.8),
    "ss_cold": ("ss", "high", "high",    -40, 1.62),
    "ss_hot":  ("ss", "high", "high",     85, 1.62),
    "ff_cold": ("ff", "low",  "low",     -40, 1.98),
    "ff_hot":  ("ff", "low",  "low",      85, 1.98),
}


def header(pdk: Path, name: str) -> str:
    """ngspice header of one corner, including the kit's models as signoff's header does."""
    proc, rc, rescap, temp, vdd = CORNERS[name]
    c = pdk / "libs.tech" / "combined"
    inc = [f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{rc}.spice",
           f"continuous/parameters_cap_{rc}.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", "continuous/models_bjt.spice",
           "continuous/models_diodes.spice", "continuous/models_resistors.spice",
           "continuous/models_capacitors.spice", f"corners/{proc}.spice",
           f"corners/{proc}/specialized_cells.spice",
           f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f"* {name}: written by tools/corner_headers.py",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for i in inc:
        p = c / i
        if not p.is_file():
            raise FileNotFoundError(f"{p}: not in the kit")
        lines.append(f".include {p}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("corner_headers: PDK_ROOT is not set", file=sys.stderr)
        return 1
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in CORNERS:
        (out / f"hdr_{name}.spice").write_text(header(Path(root) / "sky130A", name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ==============================================================================
# test_readme_deck.py                  the cells in a deck as the README says
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from neeca import spice

ROOT   = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"

# ---- bench around the README's lines -----------------------------------------

# code 153 (the 6 MHz setting at tt), mixer and ADC loads as in the benches
BENCH = """
VSUP  vdd  0    1.8
IREF  0    iref 10u
RREF  iref 0    10meg
VB0   b0   0    1.8
VB1   b1   0    0
VB2   b2   0    0
VB3   b3   0    1.8
VB4   b4   0    1.8
VB5   b5   0    0
VB6   b6   0    0
VB7   b7   0    1.8
RMIX  inp  inn  100k
VMID  vmid 0    0.9
RLP   outp vmid 1k
RLN   outn vmid 1k
.control
set num_threads=1
op
let idd_ma = -1e3 * i(vsup)
let vc = v(xf.vc)
print idd_ma vc
.endc
.end
"""


def readme_lines() -> str:
    """The README's deck lines for the cells: its spice block that calls the kit's library."""
    blocks = re.findall(r"```spice\n(.*?)```", README.read_text(), re.S)
    found = [b for b in blocks if ".lib $PDK_ROOT/" in b]
    if len(found) != 1:
        raise ValueError(f"README: {len(found)} spice blocks with the kit's library line, need 1")
    return found[0]


def run_deck(tmp_path: Path, lines: str) -> str:
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's library cannot be found")
    (tmp_path / "cells").symlink_to(ROOT / "cells")      # the deck runs beside the cells
    deck = tmp_path / "readme.sp"
    deck.write_text("* the cells as the README includes them\n" + lines + BENCH)
    return spice.run(deck, tmp_path, timeout=600)


# ---- tests -------------------------------------------------------------------

def test_readme_names_the_continuous_library():
    lines = readme_lines()
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in lines
    for cell in ("neeca_cmfb", "neeca_dac", "neeca_tune", "neeca_rail", "neeca_outmir",
                 "neeca_int_end", "neeca_int_mid", "neeca"):
        assert f".include cells/{cell}.sp" in lines
    assert re.search(r"^XF\s+inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 neeca\s*$",
                     lines, re.M)


def test_readme_deck_runs(tmp_path):
    values = spice.parse_values(run_deck(tmp_path, readme_lines()), ["idd_ma", "vc"])
    assert 0.6 < values["idd_ma"] < 1.9        # about 1.0 mA at 1.8 V: 1.83 mW in the tone bench
    assert 0.4 < values["vc"] < 1.2


def test_binned_library_stops_at_the_wide_devices(tmp_path):
    lines = readme_lines().replace("libs.tech/combined/sky130.lib.spice",
                                   "libs.tech/ngspice/sky130.lib.spice")
    with pytest.raises(spice.SimulationError, match="valid modelname"):
        run_deck(tmp_path, lines)

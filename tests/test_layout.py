# ==============================================================================
# test_layout.py                     dummies of the drawn blocks, extracted
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
BLOCKS = {"neeca_int_end": "signoff/neeca_core.toml", "neeca_int_mid": "signoff/neeca_mid.toml"}
RAILS  = {"vss", "vdd", "vr"}


def devices(text: str):
    """(name, drain, gate, source, body, model) of each MOSFET of a SPICE netlist."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and "fet" in words[5]:
            out.append(tuple(words[:6]))
    return out


def dummies_off_rails(text: str):
    """Devices with drain and source on one net (dummies) whose gate or channel is not on a
    body rail."""
    return [d for d in devices(text) if d[1] == d[3] and not {d[1], d[2], d[4]} <= RAILS]


# ---- the reader ----------------------------------------------------------------

def test_dummy_reader_in_both_orders():
    ok = "X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8\n"
    gate_on_x = "X1 inp inn inp vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8\n"
    live = "X2 inp inp s1p vss sky130_fd_pr__nfet_01v8_lvt\n+ w=30 l=0.8\n"
    assert dummies_off_rails(ok + live) == []
    assert [d[0] for d in dummies_off_rails(gate_on_x + ok)] == ["X1"]
    assert [d[0] for d in dummies_off_rails(ok + gate_on_x)] == ["X1"]
    assert len(devices(ok + gate_on_x + live)) == 3


# ---- the extracted blocks ------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_no_dummy_gate_on_a_signal_net(cell):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed: the block cannot be extracted")
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds}: no such file (make layout first)")
    p = subprocess.run(["signoff", "extract", BLOCKS[cell], cell], cwd=ROOT, capture_output=True,
                       text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    text = netlist.read_text()
    assert len(devices(text)) > 40
    assert dummies_off_rails(text) == []

# ==============================================================================
# test_stages.py                    passband gain split into its stages
# ==============================================================================

import cmath
import math
from pathlib import Path

import pytest

from neeca import bench, stages

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# stage ratios of a known filter: mixer, ladder, split, mirror
MIXER  = 0.94 * cmath.exp(0.002j)
LADDER = 0.47 * cmath.exp(1j * math.radians(160.0))
SPLIT  = 0.98 * cmath.exp(-0.003j)
MIRROR = 2.46 * cmath.exp(1j * math.radians(178.0))


def known_runs(held_x1_error: float = 0.0):
    """Currents of a loaded and a held run built from the known stages (i_in = 1)."""
    x1 = MIXER
    o2_held = LADDER * x1
    mirror = SPLIT * o2_held
    run = {"x1": x1, "mirror": mirror, "out": MIRROR * mirror}
    held = {"x1": x1 * (1 + held_x1_error), "o2": o2_held * (1 + held_x1_error)}
    return run, held


# ---- known answers -----------------------------------------------------------

def test_known_stages():
    run, held = known_runs()
    r = stages.stage_ratios(1.0, run, held)
    for name, want in (("mixer", MIXER), ("ladder", LADDER), ("split", SPLIT),
                       ("mirror", MIRROR), ("total", MIXER * LADDER * SPLIT * MIRROR)):
        assert r[name] == pytest.approx(want, rel=1e-12)
    assert stages.product_error_db(r) == pytest.approx(0.0, abs=1e-9)


def test_db_deg():
    db, deg = stages.db_deg(MIRROR)
    assert db == pytest.approx(20 * math.log10(2.46), abs=1e-9)
    assert deg == pytest.approx(178.0, abs=1e-9)
    assert stages.db_deg(-2.0) == (pytest.approx(6.0206, abs=1e-4), pytest.approx(180.0))


def test_differential():
    assert stages.differential(3 + 1j, -1 - 1j, "pair") == pytest.approx(2 + 1j)
    with pytest.raises(ValueError):
        stages.differential(1.0, 1.0, "pair")          # no differential current


def test_held_run_within_tolerance_passes():
    run, held = known_runs(held_x1_error=5e-4)       # 0.004 dB
    err = stages.product_error_db(stages.stage_ratios(1.0, run, held))
    assert err == pytest.approx(-20 * math.log10(1 + 5e-4), abs=1e-6)


# ---- errors that must be caught ----------------------------------------------

@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0, 1j, 1.002])
def test_total_off_the_product_fails(scale):
    run, held = known_runs()
    run["out"] *= scale                               # factor 2, swapped pair, 90 deg, 0.017 dB
    r = stages.stage_ratios(1.0, run, held)
    r["product"] = MIXER * LADDER * SPLIT * MIRROR    # stages read elsewhere
    with pytest.raises(ValueError, match="differs from the total"):
        stages.product_error_db(r)


def test_swapped_output_reads_the_other_sign():
    run, held = known_runs()
    run["out"] = -run["out"]
    r = stages.stage_ratios(1.0, run, held)
    assert stages.db_deg(r["mirror"])[1] == pytest.approx(-2.0, abs=1e-9)
    assert r["total"].real < 0 < (MIXER * LADDER * SPLIT * MIRROR).real


@pytest.mark.parametrize("key, value", [("out", "1.2.3"), ("x1", float("nan")), ("mirror", 0.0),
                                        ("x1", None), ("out", complex(math.inf, 0))])
def test_garbled_current_fails(key, value):
    run, held = known_runs()
    run[key] = value
    with pytest.raises(ValueError):
        stages.stage_ratios(1.0, run, held)


def test_missing_current_fails():
    run, held = known_runs()
    del held["o2"]
    with pytest.raises(ValueError, match="held: no current o2"):
        stages.stage_ratios(1.0, run, held)


# ---- netlist surgery ---------------------------------------------------------

def top_and_cells():
    cells = "\n".join((CELLS / f"{c}.sp").read_text()
                      for c in ("neeca_int_end", "neeca_int_mid", "neeca_outmir"))
    return (CELLS / "neeca.sp").read_text(), cells


def test_instrument_top_on_the_cell():
    top, cells = top_and_cells()
    text = stages.instrument_top(top, cells)
    lines = [ln.split() for ln in text.splitlines()]
    p3 = next(t for t in lines if t and t[0] == "XP3")
    om = next(t for t in lines if t and t[0] == "XOM")
    assert p3[5:7] == ["sop", "son"] and om[1:3] == ["mip", "min"]
    for src in ("VSOP sop xop 0", "VSON son xon 0", "VMIP xop mip 0", "VMIN xon min 0",
                "CHOP xop vss 0", "CHON xon vss 0"):
        assert src.split() in lines
    assert text.startswith(".subckt neeca_stages inp inn outp outn")
    assert text.rstrip().endswith(".ends neeca_stages")


def test_instrument_top_without_mirror_fails():
    top, cells = top_and_cells()
    cut = "\n".join(ln for ln in top.splitlines() if not ln.startswith("XOM"))
    with pytest.raises(ValueError, match="0 instances of neeca_outmir"):
        stages.instrument_top(cut, cells)


def test_instrument_top_with_two_drivers_fails():
    top, cells = top_and_cells()
    line = next(ln for ln in top.splitlines() if ln.startswith("XP3"))
    with pytest.raises(ValueError, match="2 end poles"):
        stages.instrument_top(top.replace(line, line + "\n" + line.replace("XP3", "XP4", 1)), cells)


def test_instrument_input():
    text = stages.instrument_input(bench.environment(1.8, 5, ac_in=1.0))
    assert "VFIP inp fip 0" in text and "VFIN inn fin 0" in text
    assert "XDUT fip fin outp outn iref" in text and "XDUT inp" not in text
    with pytest.raises(ValueError, match="0 XDUT"):
        stages.instrument_input("VSUP vsup 0 1.8\n")


def test_mirror_input_nets_on_the_cell():
    top = (ROOT / "cells" / "neeca.sp").read_text()
    cells = (ROOT / "cells" / "neeca_outmir.sp").read_text()
    assert stages.mirror_input_nets(top, cells) == ["xop", "xon"]
    swapped = top.replace("XOM   xop  xon ", "XOM   xon  xop ")
    assert stages.mirror_input_nets(swapped, cells) == ["xon", "xop"]
    with pytest.raises(ValueError):
        stages.mirror_input_nets(top.replace("neeca_outmir\n", "neeca_other\n"), cells)

# ==============================================================================
# test_blocks.py               block bench folders and the excess phase fit
# ==============================================================================

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from neeca import blocks  # noqa: E402
import integrator  # noqa: E402


# ---- run folders -------------------------------------------------------------

def test_prepare_writes_deck_and_header(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.include ../../cells/neeca_dac.sp\n.param code=153\n.end\n")
    header = tmp_path / "hdr_tt.spice"
    header.write_text("* header\n")
    out = blocks.prepare(deck, tmp_path / "run", header, {".param code=153": ".param code=99"})
    text = out.read_text()
    assert f".include {blocks.CELLS}/neeca_dac.sp" in text
    assert ".param code=99" in text and "153" not in text
    assert (tmp_path / "run" / "hdr.spice").read_text() == f".include {header}\n"


def test_prepare_fails_without_header_or_edit_target(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.param code=153\n")
    with pytest.raises(ValueError, match="no such header"):
        blocks.prepare(deck, tmp_path / "run", tmp_path / "missing.spice")
    header = tmp_path / "h.spice"
    header.write_text("*\n")
    with pytest.raises(ValueError, match="no"):
        blocks.prepare(deck, tmp_path / "run", header, {".param code=174": ".param code=1"})


# ---- excess phase ------------------------------------------------------------

def first_order(freq, h0, tau, delay=0.0):
    w = 2 * math.pi * freq
    return h0 / (1 + 1j * w * tau) * cmath.exp(-1j * w * delay)


def delay_excess_deg(f_pole, delay):
    # the fit at F_FIT takes a delay d into tau (tau + d), so at the edge, x = f_edge / f_pole,
    # the excess is the delay's -360 f_edge d less atan's share: times x^2 / (1 + x^2)
    x = integrator.F_EDGE / f_pole
    return -360 * integrator.F_EDGE * delay * x * x / (1 + x * x)


def excess(h0, f_pole, delay):
    tau = 1 / (2 * math.pi * f_pole)
    return integrator.excess_phase_deg(first_order(integrator.F_FIT, h0, tau, delay),
                                       first_order(integrator.F_EDGE, h0, tau, delay))


def test_excess_phase_known_delay():
    # 0.2 ns at a 3.5 MHz pole: -0.432 deg of delay, -0.322 deg left after the fit
    got = excess(-0.97, 3.5e6, 0.2e-9)
    assert got == pytest.approx(delay_excess_deg(3.5e6, 0.2e-9), abs=0.005)
    assert got == pytest.approx(-0.322, abs=0.005)


def test_excess_phase_zero_for_first_order_and_sign_of_a_lead():
    assert excess(-0.5, 2e6, 0.0) == pytest.approx(0.0, abs=1e-9)
    lead = excess(-0.5, 2e6, -0.4e-9)                        # a lead of twice the delay
    assert lead == pytest.approx(delay_excess_deg(2e6, -0.4e-9), abs=0.005)
    assert lead == pytest.approx(+0.778, abs=0.005)
    assert excess(-0.5, 2e6, 0.4e-9) == pytest.approx(-lead, abs=0.005)


def test_excess_phase_rejects_a_zero_response():
    with pytest.raises(ZeroDivisionError):
        integrator.excess_phase_deg(0j, 1 + 0j)

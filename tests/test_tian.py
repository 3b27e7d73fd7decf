# ==============================================================================
# test_tian.py                        Tian probe, joint surgery, open-loop count
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from neeca import measure, spice, tian

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


# ---- the formula, solved exactly ---------------------------------------------

def probe_runs(y):
    """(v1, i1, v2, i2) of a cut with 2x2 admittances y (a the driver side, b the load side),
    solved by nodal analysis for v_a, v_b and the current i through VT from a to b."""
    out = []
    for vt, it in ((1.0, 0.0), (0.0, 1.0)):
        m = np.array([[y[0, 0], y[0, 1], 1.0],       # KCL at a
                      [y[1, 0], y[1, 1], -1.0],      # KCL at b
                      [1.0, -1.0, 0.0]], complex)    # v_a - v_b = VT
        va, vb, i = np.linalg.solve(m, np.array([it, 0.0, vt], complex))
        out += [va, i]
    v1, i1, v2, i2 = out
    return v1, i1, v2, i2


@pytest.mark.parametrize("y", [
    np.array([[2e-6, 5e-4], [0.0, 1e-7j]]),                 # unilateral driver
    np.array([[1e-5 + 2e-6j, 3e-4 - 1e-5j], [-4e-6j, 2e-6 + 5e-6j]]),   # with reverse transmission
    np.array([[3e-6, -2e-4], [1e-7, 1e-6]]),                # positive feedback
])
def test_formula_on_solved_cut(y):
    v1, i1, v2, i2 = [np.array([x]) for x in probe_runs(y)]
    want = (y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1])
    assert tian.return_ratio(v1, i1, v2, i2)[0] == pytest.approx(want, rel=1e-9)
    assert tian.split_admittance(v1, i1, v2, i2)[0] == pytest.approx(y[0, 0] + y[1, 1], rel=1e-9)
    # junction impedance 1/(sum of y) against Y
    s = y.sum()
    assert (1 / (1 + tian.return_ratio(v1, i1, v2, i2)[0])) == pytest.approx(
        (y[0, 0] + y[1, 1]) / s, rel=1e-9)


def test_swapped_current_sign_is_caught():
    y = np.array([[2e-6, 5e-4], [1e-6, 3e-6j]])
    v1, i1, v2, i2 = [np.array([x]) for x in probe_runs(y)]
    right = tian.return_ratio(v1, i1, v2, i2)[0]
    assert right == pytest.approx(5.01e-4 / (2e-6 + 3e-6j), rel=1e-9) and right.real > 0
    for bad in (tian.return_ratio(v1, -i1, v2, -i2)[0],       # current read the other way
                tian.return_ratio(v2, i2, v1, i1)[0],         # runs swapped
                tian.return_ratio(-v1, i1, -v2, i2)[0]):      # voltage read on the other side
        assert abs(bad - right) > 0.5 * abs(right)


# ---- a known loop in ngspice -------------------------------------------------

G1, R1, C1 = 1e-3, 100e3, 10e-12     # stage 1 from b to m, pole at 159 kHz
G2, RA, CA = 1e-4, 10e3, 2e-12       # stage 2 from m to a, pole at 8 MHz with b
RB, CB     = 40e3, 0.5e-12           # load side b
LOOP_DECK = """* two-stage loop cut at a wire by a Tian probe
G1 m 0 b 0 {g1:g}
R1 m 0 {r1:g}
C1 m 0 {c1:g}
G2 0 a m 0 {g2:g}
RA a 0 {ra:g}
CA a 0 {ca:g}
RB b 0 {rb:g}
CB b 0 {cb:g}
VT a b dc 0 ac 1
IT 0 a dc 0 ac 0
.control
set num_threads=1
ac dec 40 1k 100g
wrdata run1.txt v(a) i(vt)
alter vt acmag = 0
alter it acmag = 1
ac dec 40 1k 100g
wrdata run2.txt v(a) i(vt)
.endc
.end
"""


def loop_t(f, sign=1.0):
    """Analytic T = G1 G2 Z1 / (Y_a + Y_b) of the deck, which has no reverse transmission."""
    s = 2j * np.pi * f
    z1 = R1 / (1 + s * R1 * C1)
    return sign * G1 * G2 * z1 / (1 / RA + s * CA + 1 / RB + s * CB)


def run_loop(tmp_path, sign=1.0):
    deck = LOOP_DECK.format(g1=G1, r1=R1, c1=C1, g2=sign * G2, ra=RA, ca=CA, rb=RB, cb=CB)
    (tmp_path / "loop.sp").write_text(deck)
    spice.run(tmp_path / "loop.sp", cwd=tmp_path, outputs=["run1.txt", "run2.txt"], timeout=60)
    f, (v1, i1) = spice.read_wrdata(tmp_path / "run1.txt", 2, complex=True)
    f2, (v2, i2) = spice.read_wrdata(tmp_path / "run2.txt", 2, complex=True)
    assert np.array_equal(f, f2)
    return f, v1, i1, v2, i2


def test_known_loop_in_ngspice(tmp_path):
    f, v1, i1, v2, i2 = run_loop(tmp_path)
    T = tian.return_ratio(v1, i1, v2, i2)
    want = loop_t(f)
    assert np.allclose(T, want, rtol=1e-4, atol=1e-6)
    assert T[0].real == pytest.approx(G1 * G2 * R1 / (1 / RA + 1 / RB), rel=1e-4)  # +80
    s = 2j * np.pi * f
    assert np.allclose(tian.split_admittance(v1, i1, v2, i2), 1 / RA + 1 / RB + s * (CA + CB),
                       rtol=1e-5)
    # analytic margin on a fine grid
    ff = np.logspace(3, 11, 200001)
    ta = loop_t(ff)
    k = np.argmin(np.abs(np.abs(ta) - 1))
    pm_want = 180 + math.degrees(np.angle(ta[k]))
    pm = measure.phase_margin(f, T, tian.rhp_excess(f, tian.split_admittance(v1, i1, v2, i2)))
    assert pm.stable and pm.pm_deg == pytest.approx(pm_want, abs=0.3)
    assert pm.f_unity == pytest.approx(ff[k], rel=0.01)
    assert 20 < pm.pm_deg < 60   # a factor of 2 in T moves it out


def test_positive_feedback_loop_fails(tmp_path):
    f, v1, i1, v2, i2 = run_loop(tmp_path, sign=-1.0)
    T = tian.return_ratio(v1, i1, v2, i2)
    assert np.allclose(T, loop_t(f, -1.0), rtol=1e-4, atol=1e-6)
    assert T[0].real < 0
    pm = measure.phase_margin(f, T, 0)
    assert not pm.stable and pm.pm_deg < 0


@pytest.mark.parametrize("bad", [
    dict(v1=[1.0, np.nan]), dict(i2=[0.1]), dict(v2=[]), dict(i1=["x", "y"]),
    dict(v1=[[1.0, 1.0]]),
])
def test_garbled_runs_raise(bad):
    runs = dict(v1=[0.5, 0.5], i1=[1e-3, 1e-3], v2=[1e3, 1e3], i2=[0.1, 0.1])
    runs.update(bad)
    with pytest.raises(ValueError):
        tian.return_ratio(**runs)


def test_no_loop_raises():
    # probe that sees nothing
    with pytest.raises(ValueError):
        tian.return_ratio([0.0], [0.0], [1.0], [0.0])


def test_split_admittance_rejects_a_shorted_node():
    y = np.array([[2e-6, 5e-4], [1e-6, 3e-6j]])
    v1, i1, v2, i2 = [np.array([x, x]) for x in probe_runs(y)]
    assert tian.split_admittance(v1, i1, v2, i2) == pytest.approx([2e-6 + 3e-6j] * 2, rel=1e-9)
    for k in (0, 1):
        v2_zero = v2.copy()
        v2_zero[k] = 0
        with pytest.raises(ValueError, match="v2 = 0"):
            tian.split_admittance(v1, i1, v2_zero, i2)
    with pytest.raises(ValueError, match="NaN"):
        tian.split_admittance(v1, i1, np.array([v2[0], np.nan]), i2)


# ---- netlist surgery ---------------------------------------------------------

def cells_text():
    return "\n".join((CELLS / f"{c}.sp").read_text() for c in ("neeca_int_end", "neeca_int_mid"))


@pytest.mark.parametrize("k,inst,cmo_pos", [(1, "XP1", 10), (2, "XP2", 9), (3, "XP3", 10)])
def test_break_joint_on_the_top(k, inst, cmo_pos):
    top = (CELLS / "neeca.sp").read_text()
    copy, name = tian.break_joint(top, "neeca", f"cm{k}", cells_text(), f"neeca_cut{k}",
                                  "VTIAN cmXo cmXi dc 0\n")
    assert name == inst
    lines = copy.splitlines()
    assert lines[0].split()[:2] == [".subckt", f"neeca_cut{k}"]
    assert lines[0].split()[2:] == (top.split(".subckt neeca ")[1].splitlines()[0].split())
    assert lines[-1] == f".ends neeca_cut{k}"
    row = [ln.split() for ln in lines if ln.split() and ln.split()[0] == inst][0]
    assert row[cmo_pos] == f"cm{k}o" and row[cmo_pos + 1] == f"cm{k}i"
    code = [ln.split() for ln in lines if ln.strip() and not ln.lstrip().startswith("*")]
    assert not any(f"cm{k}" in row for row in code)
    # the other joints stay closed
    for j in {1, 2, 3} - {k}:
        other = [ln.split() for ln in lines if ln.split() and ln.split()[0] == f"XP{j}"][0]
        assert other.count(f"cm{j}") == 2
    assert "VTIAN cmXo cmXi dc 0" in lines
    # the same element lines otherwise, in the same order
    body = [ln for ln in top.split(".subckt neeca ")[1].splitlines()[1:]
            if not ln.startswith(".ends")]
    kept = [ln for ln in lines[2:-2]]
    assert len(kept) == len(body)
    assert sum(a != b for a, b in zip(kept, body)) == 1


def test_break_joint_faults():
    top = (CELLS / "neeca.sp").read_text()
    cells = cells_text()
    with pytest.raises(ValueError, match="missing"):           # no cm1 in the netlist
        tian.break_joint(top.replace("cm1 cm1", "cmx cmx"), "neeca", "cm1", cells, "c")
    with pytest.raises(ValueError, match="used on 2 lines"):   # joint on two instances
        tian.break_joint(top.replace("CWVX  vx ", "CWVX  cm1 "), "neeca", "cm1", cells, "c")
    with pytest.raises(ValueError, match="not on exactly cmo and cmi"):  # joint on other ports
        tian.break_joint(top.replace("vss vx cm1 cm1", "cm1 vx cm1 vdd"), "neeca", "cm1", cells, "c")
    with pytest.raises(ValueError, match="no subcircuit"):     # the top missing
        tian.break_joint(top, "neeca_top", "cm1", cells, "c")
    with pytest.raises(ValueError, match="no subcircuit neeca_int_end"):  # the cell missing
        tian.break_joint(top, "neeca", "cm1", "", "c")
    with pytest.raises(ValueError, match="no ports cmo"):
        tian.break_joint(top, "neeca", "cm1", cells.replace(" cmo cmi ", " cmA cmB "), "c")


def loop_cells():
    return "\n".join((CELLS / f"{c}.sp").read_text()
                     for c in ("neeca_int_end", "neeca_int_mid", "neeca_tune", "neeca_rail",
                               "neeca_outmir"))


def test_break_joint_shared_net():
    """The tuning joint: vco of XTUNE to <net>o, every other use of vc to <net>i."""
    top = (CELLS / "neeca.sp").read_text()
    copy, name = tian.break_joint(top, "neeca", "vc", loop_cells(), "cut", "",
                                  ("vco", "vc"), shared=True)
    assert name == "XTUNE"
    rows = {ln.split()[0]: ln.split() for ln in copy.splitlines()
            if ln.strip() and not ln.lstrip().startswith(("*", "."))}
    assert rows["XTUNE"][3:5] == ["vco", "vci"]
    assert "vci" in rows["XP1"] and "vc" not in rows["XP1"]
    assert rows["XP3"].count("vci") == 2 and rows["CWVC"][1] == "vci"
    assert not any("vc" in r for r in rows.values())
    # without shared, the same net is refused
    with pytest.raises(ValueError, match="used on"):
        tian.break_joint(top, "neeca", "vc", loop_cells(), "cut", "", ("vco", "vc"))


def test_break_joint_named_ports():
    """The rail joint: ro to rgo, ri to rgi; a wrong port name is refused."""
    top = (CELLS / "neeca.sp").read_text()
    copy, name = tian.break_joint(top, "neeca", "rg", loop_cells(), "cut", "", ("ro", "ri"))
    assert name == "XRAIL"
    row = [ln.split() for ln in copy.splitlines() if ln.startswith("XRAIL")][0]
    assert row[4:6] == ["rgo", "rgi"]
    with pytest.raises(ValueError, match="no ports"):
        tian.break_joint(top, "neeca", "rg", loop_cells(), "cut", "", ("ro", "rx"))


# ---- open-loop count ---------------------------------------------------------

F = np.logspace(0, 8, 321)   # 40 points a decade
S = 2j * np.pi * F


@pytest.mark.parametrize("fn,want", [
    (lambda s: 1e-6 + s * 1e-12, 0),                          # G + sC
    (lambda s: (s - 2e3) / (s + 3e4), 1),                     # one RHP zero
    (lambda s: (s + 2e3) / (s - 3e4), -1),                    # one RHP pole
    (lambda s: (s - 2e3) * (s - 5e4) / (s + 1e3) ** 2, 2),   # two RHP zeros
    (lambda s: (s ** 2 - 1e4 * s + 4e8) / (s + 1e6) ** 2, 2),  # complex RHP pair
    (lambda s: 1 / (s + 1e3), 0),                             # slope -1
    (lambda s: -(s + 1e3) * (s + 1e6) / (s + 1e4), 0),        # negative at DC, slope +1
])
def test_rhp_excess_known(fn, want):
    assert tian.rhp_excess(F, fn(S)) == want


def test_rhp_excess_undecided():
    with pytest.raises(ValueError, match="extend the sweep down"):
        tian.rhp_excess(F, 1e5 / S + 1)                       # pole at the origin
    with pytest.raises(ValueError, match="extend the sweep up"):
        tian.rhp_excess(F, (S + 1e3) / (S + 2 * np.pi * 1e8))  # not yet asymptotic at the top
    with pytest.raises(ValueError):
        tian.rhp_excess(F[:-1], 1 + S)                        # lengths differ
    with pytest.raises(ValueError):
        tian.rhp_excess(F, np.where(F > 1e4, np.nan, 1 + S))


# ---- held transient ----------------------------------------------------------

T_AX = np.linspace(0, 40e-6, 4001)


def kicked(rate, f0=1e6):
    """Deviation e^(rate t) cos(2 pi f0 t) after a kick at 1 us, decaying for rate < 0."""
    t = np.clip(T_AX - 1e-6, 0, None)
    return np.where(T_AX >= 1e-6, 5e-3 * np.exp(rate * t) * np.cos(2 * np.pi * f0 * t), 0.0)


def test_decay_judges_both_orders():
    good, bad = kicked(-1e6), kicked(+1e5)
    assert tian.decay(T_AX, [good, 0.5 * good], 1e-6) < 0.02
    for rows in ([good, bad], [bad, good]):                   # the growing node found in either place
        with pytest.raises(ValueError, match="grows"):
            tian.decay(T_AX, rows, 1e-6)


def test_decay_undecided():
    with pytest.raises(ValueError, match="undecided"):       # too slow for the window
        tian.decay(T_AX, kicked(-2e4), 1e-6)
    with pytest.raises(ValueError, match="undecided"):       # a step that stays
        tian.decay(T_AX, np.where(T_AX > 1e-6, 1e-3, 0.0), 1e-6)
    with pytest.raises(ValueError, match="undecided"):       # nothing moved
        tian.decay(T_AX, np.zeros_like(T_AX), 1e-6)
    with pytest.raises(ValueError):
        tian.decay(T_AX, kicked(-1e6)[:-1], 1e-6)
    with pytest.raises(ValueError):
        tian.decay(T_AX, kicked(-1e6), 50e-6)


# ---- the bench's inputs ------------------------------------------------------

def run_bench(env_over):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_over)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cmfb.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("over", [
    {},                                                        # outside signoff
    {"SIGNOFF_CODE": "16"},                                    # only the code
])
def test_bench_without_signoff_fails(over):
    r = run_bench(over)
    assert r.returncode != 0 and "FAILED" in r.stderr and "pm1_deg" not in r.stdout


@pytest.mark.parametrize("code", ["", "abc", "16.5", "256", "-1", "0"])
def test_bench_bad_code_fails(tmp_path, code):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CODE": code}
    r = run_bench(env)
    assert r.returncode != 0 and "FAILED" in r.stderr and "pm1_deg" not in r.stdout
    assert "code" in r.stderr.lower()

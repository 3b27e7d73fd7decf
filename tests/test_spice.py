# ==============================================================================
# test_spice.py                          ngspice runs and readers of neeca.spice
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from neeca import spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
R, C = 1e3, 1e-9  # RC = 1 us

RC_DECK = f"""* RC low-pass for the wrdata layout
V1 in 0 dc 0 ac 1 pwl(0 0 1n 1)
R1 in out {R:g}
C1 out 0 {C:g}
.control
ac dec 10 1k 100meg
wrdata ac.txt v(out) i(v1)
tran 2n 10u
wrdata tran.txt v(out) i(v1)
meas tran vend find v(out) at=5u
let tau = {R * C:g}
print tau
set wr_singlescale
set wr_vecnames
setplot ac1
wrdata ac_single.txt v(out) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("rc")
    (d / "rc.sp").write_text(RC_DECK)
    log = spice.run(d / "rc.sp", outputs=["ac.txt", "tran.txt", "ac_single.txt"], timeout=60)
    return d, log


def test_wrdata_ac_layout(rc_run):
    d, _ = rc_run
    # default layout, scale before each vector
    raw = np.loadtxt(d / "ac.txt")
    assert raw.shape[1] == 6
    assert np.array_equal(raw[:, 0], raw[:, 3])
    f, (v, i) = spice.read_wrdata(d / "ac.txt", 2, complex=True)
    w = 2 * np.pi * f
    want = 1 / (1 + 1j * w * R * C)
    assert np.allclose(v, want, rtol=1e-5, atol=1e-9)
    # i(v1) flows into the source's + terminal, against the current it delivers
    assert np.allclose(i, -(1 - want) / R, rtol=1e-5, atol=1e-12)
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e8)


def test_wrdata_singlescale_with_names(rc_run):
    d, _ = rc_run
    lines = (d / "ac_single.txt").read_text().splitlines()
    assert lines[0].split()[0] == "frequency"
    assert len(lines[1].split()) == 5  # freq, re, im, re, im
    f1, (v1, i1) = spice.read_wrdata(d / "ac_single.txt", 2, complex=True)
    f0, (v0, i0) = spice.read_wrdata(d / "ac.txt", 2, complex=True)
    assert np.array_equal(f0, f1) and np.array_equal(v0, v1) and np.array_equal(i0, i1)


def test_wrdata_tran_layout(rc_run):
    d, _ = rc_run
    raw = np.loadtxt(d / "tran.txt")
    assert raw.shape[1] == 4  # time value, time value
    t, (v, i) = spice.read_wrdata(d / "tran.txt", 2)
    assert np.all(np.diff(t) > 0)
    sel = t > 0.1e-6
    assert np.allclose(v[sel], 1 - np.exp(-(t[sel] - 0.5e-9) / (R * C)), atol=2e-3)
    assert np.allclose(i[sel], -(1 - v[sel]) / R, atol=1e-8)


def test_log_values(rc_run):
    d, log = rc_run
    vals = spice.parse_values(log, ["vend", "tau"])
    assert vals["tau"] == pytest.approx(R * C)
    assert vals["vend"] == pytest.approx(1 - math.exp(-5), abs=2e-3)
    assert spice.read_values(d / "rc.log", ["vend"])["vend"] == vals["vend"]


def test_run_error_deck(tmp_path):
    (tmp_path / "bad.sp").write_text("* bad\nV1 in 0 dc 1\nX1 in 0 nosuch\n.op\n.end\n")
    with pytest.raises(spice.SimulationError, match="nosuch"):
        spice.run(tmp_path / "bad.sp")


def test_run_error_line_with_exit_zero(tmp_path):
    # ngspice exits 0 here, and the "Error: no such vector" line must still fail the run
    (tmp_path / "nv.sp").write_text(
        "* nv\nV1 in 0 dc 1\nR1 in 0 1k\n.control\nop\nwrdata x.txt v(nonode)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run(tmp_path / "nv.sp")


def test_run_missing_vector_warning_fails(tmp_path):
    # batch ngspice only warns, and exits 0, when print names no vector
    (tmp_path / "pw.sp").write_text(
        "* pw\nV1 in 0 dc 1\nR1 in 0 1k\n.control\nop\nprint v(nonode)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="not available"):
        spice.run(tmp_path / "pw.sp")


def test_run_missing_and_stale_output(tmp_path):
    (tmp_path / "ok.sp").write_text(
        "* ok\nV1 in 0 dc 1\nR1 in 0 1k\n.control\nop\nprint v(in)\n.endc\n.end\n")
    (tmp_path / "out.txt").write_text(" 0 1\n")  # stale file from an earlier run
    with pytest.raises(spice.SimulationError, match="did not write"):
        spice.run(tmp_path / "ok.sp", outputs=["out.txt"])
    assert not (tmp_path / "out.txt").exists()
    with pytest.raises(spice.SimulationError, match="not found"):
        spice.run(tmp_path / "none.sp")


def test_run_timeout(tmp_path):
    (tmp_path / "slow.sp").write_text(
        "* slow\nV1 in 0 sin(0 1 1g)\nR1 in out 1k\nC1 out 0 1p\n"
        ".control\ntran 1f 1m\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="timed out"):
        spice.run(tmp_path / "slow.sp", timeout=0.5)


def test_run_cwd(tmp_path):
    (tmp_path / "w.sp").write_text(
        "* w\nV1 in 0 dc 1\nR1 in 0 1k\n.control\nop\nwrdata w.txt v(in)\n.endc\n.end\n")
    spice.run("w.sp", cwd=tmp_path, outputs=["w.txt"])
    s, (v,) = spice.read_wrdata(tmp_path / "w.txt", 1)
    assert v[0] == 1.0


# ---- readers on bad input ----------------------------------------------------

def test_reader_ok_case():
    f, (v,) = spice.read_wrdata(CASES / "wr_ac_ok.txt", 1, complex=True)
    assert f.tolist() == [10.0, 31.6227766, 100.0]
    assert v[2] == pytest.approx(0.7169568 - 0.450477243j)


@pytest.mark.parametrize("name,n,cplx,msg", [
    ("no_such_file.txt", 1, True, "no such file"),
    ("wr_empty.txt", 1, True, "empty"),
    ("wr_garbled.txt", 1, True, "not a number"),
    ("wr_nan.txt", 1, True, "not finite"),
    ("wr_columns.txt", 1, True, "columns"),
    ("wr_ac_ok.txt", 1, False, "columns"),  # complex data read as real
    ("wr_ac_ok.txt", 2, True, "columns"),
    ("wr_ragged.txt", 1, True, "row 2"),
    ("wr_scale_mismatch.txt", 2, True, "scale column"),
    ("wr_header_only.txt", 1, True, "no data"),
])
def test_reader_rejects(name, n, cplx, msg):
    with pytest.raises(ValueError, match=msg):
        spice.read_wrdata(CASES / name, n, complex=cplx)


def test_values_reader():
    p = CASES / "log_values.txt"
    vals = spice.read_values(p, ["vmax", "foo", "same"])
    assert vals == {"vmax": 2.543918e-01, "foo": 3.5, "same": 5.0}
    for name, msg in [("missing", "not found"), ("broken", "not a number"), ("nanval", "not finite"),
                      ("vc", "complex"), ("twice", "different values")]:
        with pytest.raises(ValueError, match=msg):
            spice.read_values(p, [name])
    every = spice.read_values(p)
    assert "broken" not in every and "nanval" not in every and every["foo"] == 3.5
    with pytest.raises(ValueError, match="no such file"):
        spice.read_values(CASES / "no_such_log.txt", ["foo"])
    with pytest.raises(ValueError, match="empty"):
        spice.read_values(CASES / "wr_empty.txt", ["foo"])


# ---- CLI ---------------------------------------------------------------------

def cli(*args):
    return subprocess.run([sys.executable, "-m", "neeca", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_ac(tmp_path):
    b, a = signal.cheby1(3, 0.5, 2 * np.pi * 6e6, analog=True)
    f = np.logspace(3, 9, 1201)
    _, h = signal.freqs(b, a, worN=2 * np.pi * f)
    h = 0.5 * h  # doubly terminated
    np.savetxt(tmp_path / "ac.txt", np.column_stack([f, h.real, h.imag]), fmt="%.8e")
    r = cli("ac", tmp_path / "ac.txt", 6e6)
    assert r.returncode == 0, r.stderr
    vals = spice.parse_values(r.stdout, ["edge_hz", "err_pct", "ripple_db", "atten_db", "gmax_db"])
    assert vals["edge_hz"] == pytest.approx(6e6, rel=0.002)
    assert vals["gmax_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("name", ["wr_garbled.txt", "wr_nan.txt", "wr_empty.txt", "no_such_file.txt"])
def test_cli_fails_without_a_number(name):
    r = cli("ac", CASES / name, 6e6)
    assert r.returncode != 0
    assert r.stdout == ""
    assert "error" in r.stderr

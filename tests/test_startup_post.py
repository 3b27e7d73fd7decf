# ==============================================================================
# test_startup_post.py                            start-up post script and bench
# ==============================================================================

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST  = ROOT / "benches" / "startup_post.py"
sys.path.insert(0, str(ROOT / "benches"))
import startup_post as sp  # noqa: E402

FIG = re.compile(r"^(\w+) = (\S+)$", re.M)


# ---- helpers -----------------------------------------------------------------

def load(name):
    """(names, data) of a case file."""
    text = (CASES / name).read_text().splitlines()
    return text[0].split(), np.array([[float(x) for x in ln.split()] for ln in text[1:]])


def write(path: Path, names, data):
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{v:.10e}" for v in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def case(tmp_path: Path, waves=None, triode=None, twin=None) -> Path:
    """A run folder holding the known-answer case, edited by waves and triode, which map a
    column name to a function (t_us, column) giving the new column, and by twin, which maps a
    name of the schematic twin's DC run to its new value."""
    for src, dst, edits in (("startup_ok.txt", sp.WAVES, waves),
                            ("startup_triode_ok.txt", sp.TRIODE_FILE, triode)):
        names, data = load(src)
        for col, fn in (edits or {}).items():
            k = names.index(col)
            data[:, k] = fn(data[:, 0] * 1e6, data[:, k])
        write(tmp_path / dst, names, data)
    lines = (CASES / "startup_twin_ok.log").read_text().splitlines()
    for name, value in (twin or {}).items():
        lines = [f"{name} = {value:.6e}" if ln.startswith(f"{name} = ") else ln for ln in lines]
    (tmp_path / sp.TWIN_LOG).write_text("\n".join(lines) + "\n")
    return tmp_path


def run_post(folder: Path):
    p = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    figs = {m.group(1): float(m.group(2)) for m in FIG.finditer(p.stdout)}
    return p.returncode, figs, p.stdout, p.stderr


def ok(folder: Path) -> dict:
    rc, figs, out, err = run_post(folder)
    assert rc == 0, err
    return figs


def fails(folder: Path, words: str):
    rc, figs, out, err = run_post(folder)
    assert rc != 0
    assert figs == {} and " = " not in out, "a failed measurement printed a figure"
    assert words in err
    return err


# ---- known answers -----------------------------------------------------------

# startup_ok.txt and startup_triode_ok.txt are piecewise-linear records in wrdata's layout
# (wr_singlescale with wr_vecnames), and startup_twin_ok.log the schematic twin's DC values
# as ngspice prints them, whose answers are worked out by hand:
#
#   vc             0 to 1 V over 0-5 us                  leaves its 10 mV band at 4.95 us
#   CM(X1) - vx    -100 mV to 5 us, -5 mV at 8 us        7.684 us
#   CM(X2) - vx    +200 mV to 6 us, +3 mV at 10 us       6 + 4 x 187/197 = 9.797 us, the latest
#   CM(X3) - vx    0 throughout
#   I_dac          0 to 2 uA over 0-2 us                 1.98 us
#   xa, xb, y      1.52, 1.5002, 1.50 V (vx 1.51 V)      drop 20 mV, difference 19.8 mV, -1 %
#   vr             0.8 V at 2 us, 1.2 V from 5 us        2 + 3 x 39/40 = 4.925 us
#   margins        1.0 - 0.5 - vds                       400 mV, p2_o1 50 mV (twin), om_sink -100 mV
#   I_B            30 uA (twin)
#
# Each X pair is split differentially (50, 30 and 10 mV), which a CM average must cancel.

def test_known_answer(tmp_path):
    f = ok(case(tmp_path))
    assert f["settle_us"] == pytest.approx(6 + 4 * 187 / 197, abs=1e-4)  # 9.797: CM(X2)
    assert f["settle_raw_us"] == pytest.approx(f["settle_us"])
    assert f["regulated"] == 1
    assert f["bias_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert f["bias_err_signed_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert f["margin_mv"] == pytest.approx(-100.0, abs=1e-6)
    assert f["margin_p2_o1_mv"] == pytest.approx(50.0, abs=1e-6)
    assert f["cm1_mv"] == pytest.approx(-5.0, abs=1e-6)  # differential split cancelled
    assert f["cm2_mv"] == pytest.approx(3.0, abs=1e-6)
    assert f["cm3_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["vc_v"] == pytest.approx(1.0)
    assert f["vr_v"] == pytest.approx(1.2)
    assert f["ib_ua"] == pytest.approx(30.0)
    assert f["irep_a_ua"] == pytest.approx(32.0)
    assert f["irep_b_ua"] == pytest.approx(29.0)
    assert f["idac_ua"] == pytest.approx(2.0)
    assert f["idac_diode_ua"] == pytest.approx(2.0)  # the probe's negative sign is dropped


def test_each_signal_settles_as_computed():
    names, data = load("startup_ok.txt")
    t = data[:, 0]
    col = {n: data[:, k] for k, n in enumerate(names)}
    cm1 = (col["x1p"] + col["x1n"]) / 2 - col["vx"]
    assert sp.settle_time(t, col["vc"], 1.0, sp.TOL_V) == pytest.approx(4.95e-6, rel=1e-9)
    assert sp.settle_time(t, cm1, -0.005, sp.TOL_V) == pytest.approx((5 + 3 * 85 / 95) * 1e-6, rel=1e-9)
    assert sp.settle_time(t, col["idac"], 2e-6, 0.01 * 2e-6) == pytest.approx(1.98e-6, rel=1e-9)


@pytest.mark.parametrize("late, edit, expect_us", [
    # vc the latest, 0 to 1 V over 0-20 us leaves its band at 19.8 us
    ("vc", lambda t, v: np.interp(t, [0, 20, 40], [0, 1.0, 1.0]), 19.8),
    # I_dac the latest, 0 to 2 uA over 0-10 us leaves its 1 % band at 9.9 us
    ("idac", lambda t, v: np.interp(t, [0, 10, 40], [0, 2e-6, 2e-6]), 9.9),
    # vr the latest, 0.6 V at 10 us and 1.2 V from 20 us leaves its band at 10 + 10 x 59/60 us
    ("vr", lambda t, v: np.interp(t, [0, 20, 40], [0, 1.2, 1.2]), 10 + 10 * 59 / 60),
])
def test_worst_in_both_orders(tmp_path, late, edit, expect_us):
    f = ok(case(tmp_path, waves={late: edit}))
    assert f["settle_us"] == pytest.approx(expect_us, abs=1e-4)


def test_worst_pole_in_both_orders(tmp_path):
    """CM(X1) made later than CM(X2), with 100 mV more until 10 us and none from 20 us. Its
    band (-5 +- 10 mV) is left at 10 + 10 x 90/100 = 19 us."""
    extra = lambda t, v: v + np.interp(t, [0, 10, 20, 40], [0.1, 0.1, 0.0, 0.0])  # noqa: E731
    f = ok(case(tmp_path, waves={"x1p": extra, "x1n": extra}))
    assert f["settle_us"] == pytest.approx(19.0, abs=1e-6)
    assert f["cm1_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_smallest_margin_in_both_orders(tmp_path):
    """The smallest margin moved to the first family, and the last one made large."""
    edit = {"om_sink_vds": lambda t, v: np.where(t >= 5, 0.1, v)}
    f = ok(case(tmp_path, triode=edit, twin={"p1_s1_vds": 0.75}))
    assert f["margin_mv"] == pytest.approx(-250.0, abs=1e-6)
    assert f["margin_p1_s1_mv"] == pytest.approx(-250.0, abs=1e-6)
    assert f["margin_om_sink_mv"] == pytest.approx(400.0, abs=1e-6)
    f = ok(case(tmp_path, twin={"p3_o2_vds": 0.55}))
    assert f["margin_mv"] == pytest.approx(-100.0, abs=1e-6)     # om_sink still the smallest
    f = ok(case(tmp_path, twin={"p3_o2_vds": 0.65}))
    assert f["margin_mv"] == pytest.approx(-150.0, abs=1e-6)
    assert f["margin_p3_o2_mv"] == pytest.approx(-150.0, abs=1e-6)


def test_bias_sign_and_size(tmp_path):
    """xb 0.2 mV the other side of y gives +1 %, where a factor of 2 in the drop gives 98 %."""
    f = ok(case(tmp_path, waves={"xb": lambda t, v: v * 0 + 1.4998}))
    assert f["bias_err_signed_pct"] == pytest.approx(1.0, abs=1e-6)
    assert f["bias_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert sp.bias_err_pct(1.52, 1.50, 1.50) == pytest.approx(0.0)
    assert sp.bias_err_pct(1.52, 1.51, 1.50) == pytest.approx(-50.0)  # g twice too high


# ---- latched end states ------------------------------------------------------

@pytest.mark.parametrize("xb_end, signed", [
    (1.518, -90.0),  # vc stuck high
    (1.10, 2000.0),  # vc stuck at 0
])
def test_missed_replica_condition_prints_run_length(tmp_path, xb_end, signed):
    f = ok(case(tmp_path, waves={"xb": lambda t, v: v * 0 + xb_end}))
    assert f["bias_err_signed_pct"] == pytest.approx(signed, rel=1e-6)
    assert f["bias_err_pct"] > 2
    assert f["settle_us"] == pytest.approx(40.0)
    assert f["regulated"] == 0
    assert f["settle_raw_us"] == pytest.approx(9.797, abs=1e-3)


@pytest.mark.parametrize("pole, d_mv", [(3, 25.0), (3, -25.0), (1, 21.0), (2, -20.5)])
def test_cm_off_at_end_prints_run_length(tmp_path, pole, d_mv):
    """|CM(X) - vx| over 20 mV at the end fails for either sign and any pole."""
    d = d_mv * 1e-3
    old = {1: -0.005, 2: 0.003, 3: 0.0}[pole]  # end value in the known answer
    move = lambda t, v: v + np.where(t >= 20, d - old, 0.0)  # noqa: E731
    edit = {f"x{pole}p": move, f"x{pole}n": move}
    f = ok(case(tmp_path, waves=edit))
    assert f[f"cm{pole}_mv"] == pytest.approx(d_mv, abs=1e-6)
    assert f["settle_us"] == pytest.approx(40.0)
    assert f["regulated"] == 0


def test_cm_within_20mv_is_regulated(tmp_path):
    edit = {"x3p": lambda t, v: v + np.where(t >= 20, 0.019, 0.0),
            "x3n": lambda t, v: v + np.where(t >= 20, 0.019, 0.0)}
    f = ok(case(tmp_path, waves=edit))
    assert f["regulated"] == 1
    assert f["settle_us"] < 40.0


# ---- inputs that must fail ---------------------------------------------------

def test_missing_file(tmp_path):
    case(tmp_path)
    (tmp_path / sp.TRIODE_FILE).unlink()
    fails(tmp_path, "no such file")


def test_missing_folder_variable(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    p = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env)
    assert p.returncode != 0 and " = " not in p.stdout and "SIGNOFF_DIR" in p.stderr


def test_reads_signoff_dir(tmp_path):
    case(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env)
    assert p.returncode == 0 and "settle_us = 9.79" in p.stdout


def test_empty_file(tmp_path):
    case(tmp_path)
    (tmp_path / sp.WAVES).write_text("")
    fails(tmp_path, "header")


def test_header_only(tmp_path):
    case(tmp_path)
    names, _ = load("startup_ok.txt")
    (tmp_path / sp.WAVES).write_text(" " + " ".join(names) + "\n")
    fails(tmp_path, "header only")


def test_columns_swapped(tmp_path):
    """A record whose columns are not the bench's (xa and xb swapped in the header) fails."""
    case(tmp_path)
    names, data = load("startup_ok.txt")
    i, j = names.index("xa"), names.index("xb")
    names[i], names[j] = names[j], names[i]
    write(tmp_path / sp.WAVES, names, data)
    fails(tmp_path, "not the expected")


def test_nan(tmp_path):
    case(tmp_path, waves={"vc": lambda t, v: np.where(t >= 20, np.nan, v)})
    fails(tmp_path, "not finite")


def test_ragged(tmp_path):
    case(tmp_path)
    text = (tmp_path / sp.WAVES).read_text().splitlines()
    text[3] = " ".join(text[3].split()[:-2])
    (tmp_path / sp.WAVES).write_text("\n".join(text) + "\n")
    fails(tmp_path, "columns")


def test_garbled_token(tmp_path):
    case(tmp_path)
    text = (tmp_path / sp.WAVES).read_text().replace("1.5200000000e+00", "1.52O0e+00", 1)
    (tmp_path / sp.WAVES).write_text(text)
    fails(tmp_path, "not a number")


def test_too_short(tmp_path):
    case(tmp_path)
    for name in (sp.WAVES, sp.TRIODE_FILE):
        lines = (tmp_path / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(lines[:3]) + "\n")
    fails(tmp_path, "too short")


def test_files_of_different_runs(tmp_path):
    case(tmp_path)
    names, data = load("startup_triode_ok.txt")
    data[:, 0] *= 1.5
    write(tmp_path / sp.TRIODE_FILE, names, data)
    fails(tmp_path, "not of the same run")


def test_no_reference_drop(tmp_path):
    case(tmp_path, waves={"y": lambda t, v: v * 0 + 1.52})
    fails(tmp_path, "reference drop")


def test_zero_idac(tmp_path):
    case(tmp_path, waves={"idac": lambda t, v: v * 0})
    fails(tmp_path, "I_dac is zero")


# ---- schematic twin ----------------------------------------------------------

RUN_DECK = """* run at tt
.param vdd=1.8
.include cells.spice
VSUP  vsup 0    pwl(0 0 1u {vdd})
IREF  0    iref pwl(0 0 1u 10u)
.save v(a) @m.xdut.xp2.xs1pp.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(b)
RL a 0 1k
.control
set num_threads=1
tran 20n 40u 0 20n uic
wrdata startup.txt v(a)
.endc
.end
"""


def test_twin_deck_holds_the_ramps_at_their_end():
    twin = sp.twin_deck(RUN_DECK)
    assert ".include cells_schematic.spice" in twin and ".include cells.spice" not in twin
    assert "VSUP  vsup 0    {vdd}" in twin and "IREF  0    iref 10u" in twin
    assert ".save" not in twin and "+ v(b)" not in twin and "RL a 0 1k" in twin
    assert "tran" not in twin and "wrdata" not in twin
    control = twin[twin.index(".control"):twin.index(".endc")]
    assert "\nop\n" in control and "print ib p1_s1_vgs" in control
    assert twin.rstrip().endswith(".end")


@pytest.mark.parametrize("edit, words", [
    (lambda d: d.replace(".include cells.spice", ".include other.spice"), "cells.spice"),
    (lambda d: d.replace("pwl(0 0 1u 10u)", "pwl(0 0 2u 10u)"), "not a 1 us ramp"),
    (lambda d: d.replace(".control", "*").replace(".endc", "*"), "no .control"),
])
def test_twin_deck_refuses_what_it_cannot_hold(edit, words):
    with pytest.raises(ValueError, match=words):
        sp.twin_deck(edit(RUN_DECK))


def test_missing_twin_and_run_deck(tmp_path):
    case(tmp_path)
    (tmp_path / sp.TWIN_LOG).unlink()
    fails(tmp_path, "no DC run of the schematic twin")


@pytest.mark.parametrize("line, words", [
    ("ib = 3.000000e-05", "ib: not found"),
    ("p2_o2_vds = 1.000000e-01", "p2_o2_vds: not found"),
])
def test_twin_log_missing_a_value(tmp_path, line, words):
    case(tmp_path)
    log = tmp_path / sp.TWIN_LOG
    log.write_text(log.read_text().replace(line + "\n", ""))
    fails(tmp_path, words)


def test_twin_log_garbled_or_twice(tmp_path):
    case(tmp_path)
    log = tmp_path / sp.TWIN_LOG
    text = log.read_text()
    log.write_text(text.replace("ib = 3.000000e-05", "ib = 3.0x-05"))
    fails(tmp_path, "ib")
    log.write_text(text + "ib = 4.000000e-05\n")
    fails(tmp_path, "different values")


def test_ib_from_the_twin(tmp_path):
    f = ok(case(tmp_path, twin={"ib": -6.0e-05}))
    assert f["ib_ua"] == pytest.approx(60.0)


# ---- the bench itself --------------------------------------------------------

VARIANT_TOP  = CASES / "neeca_vcforced.sp"
VARIANT_DECK = CASES / "startup_vcforced.sp"
FORCE        = ("*---- deliberate test bug -----------------------------------------------------\n"
                "* An ideal source forces vc and overrides neeca_tune's output stage.\n"
                "VFORCE vc vss pwl(0 0 1u {vcfrac*vdd})\n")
VCFRAC       = "* forced vc as a share of vdd\n.param vcfrac=1\n"

CONFIG = """kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration of the start-up bench alone"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["neeca_cmfb", "neeca_dac", "neeca_tune", "neeca_rail", "neeca_outmir"]
schematic = "cells/{{cell}}.sp"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "{bench}"
deck = "{deck}"
post = "python3 benches/startup_post.py"

[[spec]]
name = "{bench}_bias"
figure = "{bench}.bias_err_pct"
max = 2
unit = "%"
at = {{code = 16}}
about = "the start-up bench's replica row, on a test variant"
"""


def signoff_sim(tmp_path: Path, bench: str, deck: Path, at: str | None = None):
    """(exit status, output) of `signoff sim` on one bench at tt."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed: the bench cannot be checked")
    cfg = tmp_path / f"{bench}.toml"
    cfg.write_text(CONFIG.format(bench=bench, deck=deck))
    cmd = ["signoff", "sim", str(cfg), bench, "--corner", "tt", "-j", "2",
           "--out", str(tmp_path / "out")]
    if at:
        cmd += ["--at", at]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return p.returncode, p.stdout + p.stderr


def test_variant_files_follow_the_product():
    """The planted top is the subcircuit of cells/neeca.sp plus the forcing source, and the
    variant deck is benches/startup.sp with the top's include and vcfrac changed. A stale copy
    fails here, so the planted run below always tests the product's netlist."""
    top = (ROOT / "cells" / "neeca.sp").read_text()
    top = top[top.index(".subckt neeca "):]
    planted = VARIANT_TOP.read_text()
    planted = planted[planted.index(".subckt neeca "):]
    assert planted == top.replace(".ends neeca\n", FORCE + ".ends neeca\n"), \
        "tests/cases/neeca_vcforced.sp is stale against cells/neeca.sp"
    deck = (ROOT / "benches" / "startup.sp").read_text()
    want = deck[deck.index(".include cells/"):]
    want = want.replace(".include cells/neeca.sp\n", ".include tests/cases/neeca_vcforced.sp\n")
    want = want.replace(".param code=16\n", ".param code=16\n" + VCFRAC)
    got = VARIANT_DECK.read_text()
    assert got[got.index(".include cells/"):] == want, \
        "tests/cases/startup_vcforced.sp is stale against benches/startup.sp"


def test_vc_forced_fails_the_replica_row(tmp_path):
    """vc forced to vdd and to 0 in the whole filter. Both miss the 2 % row, and the settling
    row gets the run length (40 us)."""
    _, out = signoff_sim(tmp_path, "vcforced", VARIANT_DECK.relative_to(ROOT), at="vcfrac=1,0")
    runs = re.findall(r"vcfrac=([01])\.0: (.*)", out)
    assert len(runs) == 2, out
    for frac, line in runs:
        figs = dict((k, float(v)) for k, v in re.findall(r"(\w+)=([-\d.e+]+)", line))
        assert figs["bias_err_pct"] > 2, (frac, line)
        assert figs["settle_us"] == pytest.approx(40.0), (frac, line)
        if frac == "1":
            assert figs["bias_err_signed_pct"] < -50  # g far too high
        else:
            assert figs["bias_err_signed_pct"] > 200  # g near zero


def test_probe_naming_no_device_voids_the_run(tmp_path):
    """A misspelt replica probe makes ngspice fail, signoff voids the run, and no figure is
    printed.

    signoff sim reports a failed deck run on a line `BENCH CORNER[ PARAMS]: ngspice: Error: ...;
    see RUN_LOG` and exits non-zero, as a copy of a small deck with a probe of a missing device
    showed."""
    deck = (ROOT / "benches" / "startup.sp").read_text()
    assert "xtune.xna.msky130" in deck
    bad = tmp_path / "startup_badprobe.sp"
    bad.write_text(deck.replace("xtune.xna.msky130", "xtune.xzz.msky130"))
    status, out = signoff_sim(tmp_path, "badprobe", bad)

    # the run failed
    assert status != 0, out
    failed = re.search(r"^badprobe tt\b[^:\n]*: ngspice: Error: (.*); see (\S+)$", out, re.M)
    assert failed, out
    assert re.search(r"no such (vector|device)", failed.group(1)), out

    # ngspice named the misspelt probe
    log = Path(failed.group(2))
    assert log.is_file(), out
    errors = [ln for ln in log.read_text().splitlines() if ln.startswith("Error")]
    assert any("xzz" in ln for ln in errors), errors

    # no figure
    assert "bias_err_pct=" not in out, out
    assert "settle_us=" not in out, out

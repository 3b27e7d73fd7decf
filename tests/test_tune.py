# ==============================================================================
# test_tune.py                       runner and parser of the tuning block bench
# ==============================================================================

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from neeca.spice import read_values, read_wrdata

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TUNE  = ROOT / "benches" / "blocks" / "tune.py"


def _load():
    spec = importlib.util.spec_from_file_location("tune", TUNE)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


tune = _load()


def deck(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / name


# ---- runner ------------------------------------------------------------------

def test_rc_deck_succeeds(tmp_path):
    log = tune.simulate(deck(tmp_path, "tiny_rc.sp"), outputs=["out.dat"], timeout=60)
    t, (v,) = read_wrdata(tmp_path / "out.dat", 1)
    assert t[-1] == pytest.approx(10e-6)
    assert v[-1] == pytest.approx(1 - math.exp(-10), abs=2e-3)
    assert read_values(tmp_path / "tiny_rc.log", ["vend"])["vend"] == pytest.approx(
        1 - math.exp(-5), abs=2e-3)
    assert "vend" in log


def test_rc_deck_replaces_a_stale_file(tmp_path):
    (tmp_path / "out.dat").write_text(" 0 9.99\n 1e-05 9.99\n")
    tune.simulate(deck(tmp_path, "tiny_rc.sp"), outputs=["out.dat"], timeout=60)
    _, (v,) = read_wrdata(tmp_path / "out.dat", 1)
    assert v.size > 2 and v.max() < 1.0


@pytest.mark.parametrize("name, words", [
    ("tiny_unknown_cell.sp", "exited with"),
    ("tiny_no_vector.sp", "reported errors"),
])
def test_error_deck_fails(tmp_path, name, words):
    with pytest.raises(tune.TuneError, match=words):
        tune.simulate(deck(tmp_path, name), outputs=["out.dat"], timeout=60)
    assert not (tmp_path / "out.dat").exists()


@pytest.mark.parametrize("name", ["tiny_silent.sp", "tiny_empty.sp"])
def test_deck_without_output_fails(tmp_path, name):
    with pytest.raises(tune.TuneError, match="did not write"):
        tune.simulate(deck(tmp_path, name), outputs=["out.dat"], timeout=60)


@pytest.mark.parametrize("name", ["tiny_silent.sp", "tiny_no_vector.sp"])
def test_stale_file_is_never_read(tmp_path, name):
    (tmp_path / "out.dat").write_text(" 0 1.5\n 1e-05 1.5\n")
    with pytest.raises(tune.TuneError):
        tune.simulate(deck(tmp_path, name), outputs=["out.dat"], timeout=60)
    assert not (tmp_path / "out.dat").exists()


def test_missing_deck_fails(tmp_path):
    with pytest.raises(tune.TuneError, match="not found"):
        tune.simulate(tmp_path / "none.sp", outputs=["out.dat"], timeout=60)


# ---- static figures ----------------------------------------------------------

def static_log():
    return (CASES / "tune_static.log").read_text()


def test_static_known_answer():
    rows = tune.parse_static(static_log())
    assert set(rows) == {0, 16, 64, 128, 200, 255}
    assert rows[16]["gt"] == pytest.approx(1e-4, rel=1e-12)      # 2 I_dac / (I_R R)
    assert rows[16]["err"] == pytest.approx(0.0, abs=1e-9)
    assert rows[64]["err"] == pytest.approx(10.0, rel=1e-9)      # g3 above the target
    assert rows[128]["err"] == pytest.approx(-10.0, rel=1e-9)    # g3 below it
    assert rows[255]["gt"] == pytest.approx(1.28e-3, rel=1e-12)  # I_R R of 25 mV
    assert rows[255]["err"] == pytest.approx(-25.0, rel=1e-9)
    assert math.isnan(rows[0]["err"])                             # code 0 is off
    assert rows[200]["itune"] == pytest.approx(7.0e-5)


@pytest.mark.parametrize("old, new, words", [
    ("OP 64 0.8 4e-06", "OP 64 0.8 4e-O6", "unparsed"),
    ("G3 128 7.2e-04", "G3 128 nan", "non-finite"),
    ("OP 200 1.2 1.25e-05 0.02 0.02 7.0e-05 3.4e-05 1.5", "OP 200 1.2 1.25e-05 0.02", "unparsed"),
    ("G3 255 9.6e-04\n", "", "incomplete"),
    ("OP 16 0.6 1e-06 0.02 0.0198 1.2e-05 3.1e-05 1.5\nG3 16 1e-04\n", "", "incomplete"),
    ("OP 0 0 0 0.02 0.0 2e-06 3e-05 1.5\nG3 0 1e-08\n", "G3 0 1e-08\n", "before its OP"),
    ("OP 255 1.6 1.6e-05 0.025", "OP 255 1.6 1.6e-05 0.0", "no reference drop"),
])
def test_static_garbled_log_fails(old, new, words):
    text = static_log()
    assert old in text
    with pytest.raises(tune.TuneError, match=words):
        tune.parse_static(text.replace(old, new))


def test_static_empty_log_fails():
    with pytest.raises(tune.TuneError, match="incomplete"):
        tune.parse_static("")


# ---- the bench without its inputs --------------------------------------------

def run_bench(tmp_path, *corners):
    env = dict(os.environ, NEECA_HDR_DIR=str(tmp_path / "hdr"), NEECA_RUN_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(TUNE), *corners], capture_output=True, text=True,
                          env=env, timeout=60)


@pytest.mark.parametrize("corners, words", [(("tt",), "no corner header"),
                                            (("tt", "typical"), "unknown corner")])
def test_bench_fails_without_its_inputs(tmp_path, corners, words):
    p = run_bench(tmp_path, *corners)
    assert p.returncode != 0
    assert "FAILED" in p.stderr and words in p.stderr
    assert not any(ch.isdigit() for ch in p.stdout)


def test_prepare_sets_the_code(tmp_path, monkeypatch):
    (tmp_path / "hdr").mkdir()
    (tmp_path / "hdr" / "hdr_tt.spice").write_text("* header\n")
    monkeypatch.setattr(tune, "HDR_DIR", tmp_path / "hdr")
    monkeypatch.setattr(tune, "RUN_DIR", tmp_path / "run")
    folder = tune.prepare("tt", "tune_startup.sp", {"code": 16})
    text = (folder / "tune_startup.sp").read_text()
    assert ".param code=16 $ was " in text
    assert str(tune.CELLS) in (folder / "tune_common.inc").read_text()
    with pytest.raises(tune.TuneError, match="no .param"):
        tune.prepare("tt", "tune_startup.sp", {"codes": 16})

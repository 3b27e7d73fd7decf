# ==============================================================================
# test_poly_licon.py                licon.8 and licon.15, cases and drawn blocks
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
TOOL  = ROOT / "tools" / "poly_licon.py"
CASES = ROOT / "tests" / "cases" / "poly_licon_cases.py"


def layout_python():
    """The Python with the klayout module, as the Makefile's LAYOUT_PY."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    p = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if p.returncode != 0:
        pytest.fail(f"{exe} has no klayout module: {p.stderr.strip()}")
    return exe


def run(*args):
    p = subprocess.run([layout_python(), str(TOOL), *map(str, args)], capture_output=True,
                       text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr


def markers(out):
    """{rule: [(x, y)]} from the tool's lines."""
    found = {}
    for line in out.splitlines():
        words = line.split(" ", 2)
        if words[0].startswith("licon."):
            places = words[2][3:] if len(words) > 2 else ""
            found[words[0]] = [tuple(float(v) for v in pair.strip("()").split(", "))
                               for pair in places.split(") (")] if places else []
            assert len(found[words[0]]) == int(words[1])
    return found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("poly_licon")
    p = subprocess.run([layout_python(), str(CASES), str(folder)], capture_output=True, text=True,
                       timeout=120)
    assert p.returncode == 0, p.stderr
    return folder


# ---- known answers -------------------------------------------------------------

def test_rules_met_at_their_limits(cases):
    rc, out, _ = run(cases / "met.gds")
    assert rc == 0
    assert "poly licons 1" in out
    assert markers(out) == {"licon.8": [], "licon.15": []}


@pytest.mark.parametrize("case, y", [("npc_top_short", 0.6175), ("npc_bottom_short", 0.3525)])
def test_npc_short_on_either_side(cases, case, y):
    rc, out, _ = run(cases / f"{case}.gds")
    assert rc == 1
    found = markers(out)
    assert found["licon.8"] == []
    assert found["licon.15"] == [pytest.approx((0.485, y), abs=0.002)]


def test_npc_at_half_the_rule(cases):
    rc, out, _ = run(cases / "npc_half.gds")
    assert rc == 1
    assert markers(out)["licon.15"] == [pytest.approx((0.595, 0.485), abs=0.002)]


def test_poly_licon_with_no_npc(cases):
    rc, out, _ = run(cases / "npc_none.gds")
    assert rc == 1
    assert markers(out)["licon.15"] == [pytest.approx((0.485, 0.485), abs=0.002)]


def test_poly_flush_with_the_cut(cases):
    rc, out, _ = run(cases / "poly_flush.gds")
    assert rc == 1
    found = markers(out)
    assert found["licon.8"] == [pytest.approx((0.485, 0.57), abs=0.002)]


@pytest.mark.parametrize("case, x", [("short_first", 0.485), ("short_second", 2.485)])
def test_one_short_of_two_in_both_orders(cases, case, x):
    rc, out, _ = run(cases / f"{case}.gds")
    assert rc == 1
    assert "poly licons 2" in out
    assert markers(out)["licon.15"] == [pytest.approx((x, 0.6175), abs=0.002)]


# ---- inputs that must fail -----------------------------------------------------

def test_nothing_to_check_fails(cases):
    rc, _, err = run(cases / "diff_only.gds")
    assert rc == 2 and "no licon on poly" in err


def test_missing_garbled_and_wrong_cell_fail(cases, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert run(tmp_path / "absent.gds")[0] == 2
    assert run(garbled)[0] == 2
    rc, _, err = run(cases / "met.gds", "nocell")
    assert rc == 2 and "no cell nocell" in err
    assert run()[0] == 2


# ---- the drawn blocks ------------------------------------------------------------

BLOCKS = ("neeca_int_end", "neeca_int_mid")


@pytest.mark.parametrize("cell", BLOCKS)
def test_poly_contacts_meet_licon_8_and_15(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds}: no such file (make layout first)")
    rc, out, err = run(gds, cell)
    assert rc == 0, out + err
    assert markers(out) == {"licon.8": [], "licon.15": []}
    assert int(out.splitlines()[0].removeprefix("poly licons ")) > 100


# ---- planted slip in the drawn blocks --------------------------------------------

@pytest.mark.parametrize("script, at", list(zip(BLOCKS, [(-54.125, 63.36), (-37.975, 90.96)])))
def test_shifted_rz_head_is_flagged(tmp_path, script, at):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "rz_head_shifted.patch"
    p = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run([layout_python(), str(tmp_path / "layout" / f"{script}.py")], cwd=tmp_path,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr
    rc, out, _ = run(tmp_path / "build" / "layout" / f"{script}.gds", script)
    assert rc == 1
    found = markers(out)
    assert found["licon.8"] == [pytest.approx(at, abs=0.002)]
    assert found["licon.15"] == [pytest.approx((at[0], at[1] + 0.0475), abs=0.002)]

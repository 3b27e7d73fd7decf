# ==============================================================================
# test_outmir_block.py               parsing of the output mirror bench
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "blocks" / "outmir.py"
sys.path.insert(0, str(RUNNER.parent))
import outmir  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "outmir_ok.txt").read_text()


def edited(old: str, new: str) -> str:
    assert KNOWN.count(old) == 1
    return KNOWN.replace(old, new)


# ---- known answers -----------------------------------------------------------

def test_known_answer():
    rows = outmir.parse(KNOWN)
    assert sorted(rows) == [16, 255]
    assert rows[16]["cm_pct"] == pytest.approx(0.57)
    assert rows[255]["cm_pct"] == pytest.approx(-3.25)
    assert rows[16]["rout_n_kohm"] == pytest.approx(12000)
    assert rows[255]["xm_pole_mhz"] == pytest.approx(146.0)
    assert rows[255]["mirror_gain_100k"] == pytest.approx(2.05)


def test_worst_saturation_in_both_orders():
    rows = outmir.parse(KNOWN)
    assert outmir.worst_saturation(rows[16]) == ("xsnp", pytest.approx(55.5))
    assert outmir.worst_saturation(rows[255]) == ("xpcn", pytest.approx(61.25))


def test_table_names_the_worst_device():
    text = outmir.table({"tt": outmir.parse(KNOWN)})
    assert "xsnp" in text.splitlines()[1] and "xpcn" in text.splitlines()[2]


# ---- inputs that must fail ---------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("OM 255 gain_100k 1.993", "OM 255 gain_100k 1.9.93"),
    ("OM 16 xm_pole_mhz 13.3", "OM 16 xm_pole_mhz"),
    ("OM 16 sat_xpcp 128", "OM 16 sat_xpcp 128 mV"),
    ("OM 255 sink_ua 154.6", "OM 2x5 sink_ua 154.6"),
    ("OM 16 cm_pct 0.57", "OM 16 cm_pct nan"),
])
def test_garbled_line_fails(old, new):
    with pytest.raises(outmir.OutmirError):
        outmir.parse(edited(old, new))


@pytest.mark.parametrize("old", ["OM 255 rout_n_kohm 1200\n", "OM 16 sat_xfkn 126\n"])
def test_missing_figure_fails(old):
    with pytest.raises(outmir.OutmirError, match="missing"):
        outmir.parse(edited(old, ""))


def test_missing_code_fails():
    text = "\n".join(ln for ln in KNOWN.splitlines() if not ln.startswith("OM 255 "))
    with pytest.raises(outmir.OutmirError, match="code 255"):
        outmir.parse(text)


def test_repeated_figure_fails():
    with pytest.raises(outmir.OutmirError, match="twice"):
        outmir.parse(edited("OM 16 gain_100k 1.824", "OM 16 gain_100k 1.824\nOM 16 gain_100k 1.9"))


def test_empty_log_fails():
    with pytest.raises(outmir.OutmirError):
        outmir.parse("")


def test_simulation_failure_fails(tmp_path, monkeypatch):
    (tmp_path / "hdr_tt.spice").write_text("* header\n")

    def failed_run(*args, **kwargs):
        raise outmir.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(outmir, "run", failed_run)
    with pytest.raises(outmir.OutmirError, match="tt: ngspice exited"):
        outmir.run_corner("tt", tmp_path, tmp_path / "run")


def test_missing_header_exits_nonzero(tmp_path):
    env = {"NEECA_HDR_DIR": str(tmp_path), "NEECA_RUN_DIR": str(tmp_path / "run"), "PATH": ""}
    done = subprocess.run([sys.executable, str(RUNNER), "tt"], capture_output=True, text=True,
                          env=env)
    assert done.returncode != 0
    assert "hdr_tt.spice" in done.stderr and "FAILED" in done.stderr
    assert done.stdout == ""

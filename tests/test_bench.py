# ==============================================================================
# test_bench.py                         bench helpers, ngspice session and tools
# ==============================================================================

import importlib.util
import os
from pathlib import Path

import pytest

from neeca import bench
from neeca.ngpipe import Session
from neeca.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def _tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---- code bits ---------------------------------------------------------------
def test_code_bits_lsb_first():
    assert bench.code_bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert bench.code_bits(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert bench.code_bits(162) == [0, 1, 0, 0, 0, 1, 0, 1]   # 2 + 32 + 128
    assert sum(b << k for k, b in enumerate(bench.code_bits(201))) == 201


@pytest.mark.parametrize("bad", [-1, 256, 1000])
def test_code_bits_out_of_range(bad):
    with pytest.raises(bench.BenchError):
        bench.code_bits(bad)


def test_environment_sets_the_code_and_loads():
    text = bench.environment(1.8, 5, ac_in=1.0)
    assert "VB0 bs0 0 1.8" in text and "VB1 bs1 0 0" in text and "VB2 bs2 0 1.8" in text
    assert "RMIX inp inn 100k\n" in text and "noisy=0" not in text
    assert "VMID vmid 0 0.9" in text and "RLP outp vmid 1k" in text
    assert "IIN inn inp dc 0 ac 1.0" in text          # current into inp, out of inn
    assert "noisy=0" in bench.environment(1.8, 5, quiet_source=True)


def test_environment_ramps_supply_reference_bits_and_mid_together():
    text = bench.environment(1.62, 5, ramp=20e-6)
    assert "VSUP vsup 0 pwl(0 0 2e-05 1.62)" in text
    assert "IREF 0 iref pwl(0 0 2e-05 10u)" in text
    assert "VB0 bs0 0 pwl(0 0 2e-05 1.62)" in text and "VB1 bs1 0 pwl(0 0 2e-05 0)" in text
    assert "VMID vmid 0 pwl(0 0 2e-05 0.81)" in text
    assert "pwl" not in bench.environment(1.62, 5)
    for bad in (0.0, -1e-6, 1.0):
        with pytest.raises(bench.BenchError):
            bench.environment(1.62, 5, ramp=bad)


# ---- signoff variables -------------------------------------------------------
def _env(tmp_path, **extra):
    h, n = tmp_path / "h.spice", tmp_path / "n.spice"
    h.write_text("* header\n")
    n.write_text(".subckt neeca_cmfb a b\n.ends\n")
    env = {"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(n), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    env.update(extra)
    return env


def test_signoff_env_reads_code_as_signoff_passes_it(tmp_path, monkeypatch):
    for k, v in _env(tmp_path, SIGNOFF_CODE="255.0").items():
        monkeypatch.setenv(k, v)
    e = bench.signoff_env(need_code=True)
    assert (e.code, e.vdd, e.corner) == (255, 1.8, "tt")


@pytest.mark.parametrize("code", ["12.5", "abc", "300"])
def test_signoff_env_rejects_a_garbled_code(tmp_path, monkeypatch, code):
    for k, v in _env(tmp_path, SIGNOFF_CODE=code).items():
        monkeypatch.setenv(k, v)
    with pytest.raises(bench.BenchError):
        bench.signoff_env(need_code=True)


def test_signoff_env_missing_variable_or_file(tmp_path, monkeypatch):
    env = _env(tmp_path)
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.signoff_env()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.signoff_env()


def test_upper_levels_skip_the_cells_signoff_supplies():
    text = ".subckt neeca_cmfb xp xn vx cmo vc vdd vss\n.ends\n.subckt neeca_dac a\n.ends\n"
    names = [p.stem for p in bench.upper_levels(text)]
    assert "neeca_cmfb" not in names and "neeca_dac" not in names
    assert names.index("neeca_int_end") < names.index("neeca")   # leaves first
    assert names[-1] == "neeca"


# ---- I_B probe ---------------------------------------------------------------

class FakeSession:
    """Stands in for an ngspice session that prints one value for ib."""

    def __init__(self, value):
        self.value = value
        self.commands = []

    def cmd(self, command):
        self.commands.append(command)
        return ""

    def values(self, command, names):
        self.commands.append(command)
        if self.value is None:
            raise SimulationError(f"ngspice: '{command}' printed no value for {names}")
        return {names[0]: self.value}


@pytest.mark.parametrize("value", [37.1e-6, -37.1e-6, 2e-6, 900e-6])
def test_read_ib_known_value(value):
    s = FakeSession(value)
    assert bench.read_ib(s) == pytest.approx(abs(value), rel=1e-12)
    assert s.commands == [f"let ib = {bench.PROBE_IB}", "print ib"]


@pytest.mark.parametrize("value", [0.0, 0.5e-6, 1e-6, -0.9e-6, 1e-3, 2e-3, -5e-3, float("nan"),
                                   float("inf")])
def test_read_ib_out_of_range(value):
    with pytest.raises(bench.BenchError, match="not a bias current"):
        bench.read_ib(FakeSession(value))


def test_read_ib_without_a_value():
    with pytest.raises(SimulationError):
        bench.read_ib(FakeSession(None))


# ---- DC drawn out of the mirror inputs ---------------------------------------
def test_mirror_dc_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_MIRDC", raising=False)
    with pytest.raises(bench.BenchError):
        bench.mirror_dc()
    for text, value in (("1.5e-05", 15e-6), ("-1.5e-05", -15e-6), ("0", 0.0)):
        monkeypatch.setenv("SIGNOFF_MIRDC", text)
        assert bench.mirror_dc() == value
    for bad in ("15u", "", "2e-4", "nan"):
        monkeypatch.setenv("SIGNOFF_MIRDC", bad)
        with pytest.raises(bench.BenchError):
            bench.mirror_dc()


def test_mirror_dc_cells_adds_two_sources_to_the_top_only():
    original = (ROOT / "cells" / "neeca.sp").read_text()
    text = bench.mirror_dc_cells(15e-6)
    assert text.lower().lstrip().startswith(".subckt neeca ")
    assert text.rstrip().lower().endswith(".ends neeca")
    added = [ln for ln in text.splitlines() if ln.startswith("IMD")]
    assert added == ["IMDP xop vss dc 1.5e-05", "IMDN xon vss dc 1.5e-05"]
    kept = "\n".join(ln for ln in text.splitlines() if not ln.startswith(("IMD", "*---- DC drawn")))
    assert kept.strip() in original


def test_mirror_dc_sources_draw_current_out_of_the_node(tmp_path):
    # 1 mA out of xop through a 1 kOhm to ground leaves xop at -1 V; pushed in, +1 V
    for idc, v_expect in ((1e-3, -1.0), (-1e-3, 1.0)):
        line = next(ln for ln in bench.mirror_dc_cells(idc).splitlines() if ln.startswith("IMDP"))
        deck = tmp_path / "imd.sp"
        deck.write_text(f"* imd\n{line}\nVGND vss 0 0\nR1 xop 0 1k\n.end\n")
        with Session(deck, tmp_path, timeout=60) as s:
            s.cmd("op")
            v = s.values("print v(xop)", ["v(xop)"])["v(xop)"]
        assert v == pytest.approx(v_expect, rel=1e-6)


# ---- one ngspice session -----------------------------------------------------
def _rc_deck(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 3k\n.end\n")
    return deck


def test_session_runs_and_reads_a_known_value(tmp_path):
    with Session(_rc_deck(tmp_path), tmp_path, timeout=60) as s:
        s.cmd("op")
        v = s.values("print v(b)", ["v(b)"])["v(b)"]
    assert v == pytest.approx(0.75, rel=1e-6)          # 3k / (1k + 3k)


def test_session_raises_on_an_error_and_on_a_missing_value(tmp_path):
    with Session(_rc_deck(tmp_path), tmp_path, timeout=60) as s:
        s.cmd("op")
        with pytest.raises(SimulationError):
            s.cmd("print v(nonexistent)")
        with pytest.raises(SimulationError):
            s.values("echo nothing", ["v(b)"])


# ---- tools reading bench output ----------------------------------------------
def test_plot_response_load(tmp_path):
    pr = _tool("plot_response")
    good = tmp_path / "r.txt"
    good.write_text("# x\n6m 162 1e4 -0.5\n6m 162 1e5 -0.5\n1m5 40 1e4 0.0\n")
    curves = pr.load(good)
    assert set(curves) == {("6m", 162), ("1m5", 40)} and curves[("6m", 162)].shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("6m 162 1e4\n")
    with pytest.raises(ValueError):
        pr.load(bad)
    bad.write_text("6m 162 1e4 nan\n")
    with pytest.raises(ValueError):
        pr.load(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# only a comment\n")
    with pytest.raises(ValueError):
        pr.load(empty)


def test_results_table_fails_without_a_log(tmp_path):
    rt = _tool("results_table")
    with pytest.raises(ValueError):
        rt.main(["results_table", "tt", str(tmp_path)])


TRIM_LOG = (CASES / "command_trim.log").read_text()
TONE_LOG = (CASES / "command_tone.log").read_text()


def _bench_logs(build, corner="tt", trim=TRIM_LOG, tone=TONE_LOG):
    for bench, text in (("trim", trim), ("tone", tone)):
        folder = build / f"neeca.sim.{bench}" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_results_table_known_answer(tmp_path, capsys):
    rt = _tool("results_table")
    _bench_logs(tmp_path)
    assert rt.main(["results_table", "tt", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| figure | value | unit | limit | bench |"
    rows = [[c.strip() for c in ln.strip("|").split("|")] for ln in lines[2:]]
    assert len(rows) == len(rt.ROWS) == 15
    table = {(r[4].split(",")[0], r[0]): r[1] for r in rows}
    assert all(r[4].endswith("tt, extracted poles") for r in rows)
    assert table[("trim", "code of the 6 MHz setting")] == "162"
    assert table[("trim", "code of the 1.5 MHz setting")] == "40"
    assert table[("trim", "distance from 6 MHz")] == "0.106"
    assert table[("trim", "passband ripple, 6 MHz setting")] == "0.444"
    assert table[("trim", "smallest triode margin, 1.5 MHz code")] == "-412"
    assert table[("tone", "passband gain at 1 MHz")] == "-0.874"
    assert table[("tone", "HD3, 1 MHz tone of peak I_B/4, 6 MHz setting")] == "-63.9"
    assert table[("tone", "supply power, idle, 6 MHz setting")] == "1.91"
    assert rows[0][0] == "code of the 6 MHz setting" and rows[-1][0].startswith("stack bias I_B")
    assert [r[3] for r in rows if r[0] == "passband gain at 1 MHz"] == ["-1 .. +1"]


@pytest.mark.parametrize("trim, tone, words", [
    (TRIM_LOG.replace("ripple_6m_db = 0.4441\n", ""), TONE_LOG, "trim printed no ripple_6m_db"),
    (TRIM_LOG, TONE_LOG.replace("gain_db = -0.87397\n", ""), "tone printed no gain_db"),
    (TRIM_LOG, TONE_LOG.replace("gain_db = -0.87397", "gain_db = nan"), "tone printed no gain_db"),
    (TRIM_LOG, "", "empty"),
])
def test_results_table_fails_without_a_figure(tmp_path, capsys, trim, tone, words):
    rt = _tool("results_table")
    _bench_logs(tmp_path, trim=trim, tone=tone)
    with pytest.raises(ValueError, match=words):
        rt.main(["results_table", "tt", str(tmp_path)])
    assert capsys.readouterr().out == ""


def test_results_table_reads_its_own_corner(tmp_path):
    rt = _tool("results_table")
    _bench_logs(tmp_path, corner="ss_cold")
    with pytest.raises(ValueError, match="no such file"):
        rt.main(["results_table", "tt", str(tmp_path)])


# ---- schematic twin ----------------------------------------------------------

EXTRACTED_END = (".subckt neeca_int_end inp inn o1p o1n o2p o2n vc vc2 vx cmo cmi iref vr vdd vss\n"
                 "X0 s1p vc vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8\n"
                 "C0 inp vss 1f\n.ends neeca_int_end\n")
EXTRACTED_MID = EXTRACTED_END.replace("neeca_int_end", "neeca_int_mid")
CMFB = ".subckt neeca_cmfb xp xn vx cmo iref vdd vss\nR1 xp xn 1\n.ends neeca_cmfb\n"


def test_drawn_blocks_in_both_orders():
    schematic_end = (bench.CELLS / "neeca_int_end.sp").read_text()
    schematic_mid = (bench.CELLS / "neeca_int_mid.sp").read_text()
    assert bench.drawn_blocks(schematic_end + schematic_mid) == []
    assert bench.drawn_blocks(EXTRACTED_END + schematic_mid) == ["neeca_int_end"]
    assert bench.drawn_blocks(schematic_end + EXTRACTED_MID) == ["neeca_int_mid"]
    assert bench.drawn_blocks(EXTRACTED_MID + EXTRACTED_END) == ["neeca_int_end", "neeca_int_mid"]
    assert bench.drawn_blocks("") == []


def test_schematic_twin_puts_the_schematics_back():
    text = EXTRACTED_END + CMFB + EXTRACTED_MID + "* tail\n"
    twin = bench.schematic_twin(text)
    assert "X0 s1p vc" not in twin and "C0 inp vss 1f" not in twin
    assert twin.count(".subckt neeca_int_end") == 1 and twin.count(".subckt neeca_int_mid") == 1
    assert twin.count(".subckt neeca_cmfb") == 1            # signoff's own kept, not doubled
    assert "XS1PP inp  inp vr" in twin and "* tail" in twin
    assert bench.drawn_blocks(twin) == []
    alone = bench.schematic_twin(EXTRACTED_MID)              # the mid configuration: no CMFB
    assert alone.count(".subckt neeca_cmfb") == 1
    assert bench.schematic_twin(CMFB) == CMFB                # nothing drawn: unchanged


def test_schematic_twin_of_a_missing_schematic_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "CELLS", tmp_path)
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.schematic_twin(EXTRACTED_MID + CMFB)


def test_mixer_cap_default_and_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CMIX", raising=False)
    assert bench.mixer_cap() == 1e-12
    assert "CMIXP inp 0 1e-12" in bench.environment(1.8, 16)
    monkeypatch.setenv("SIGNOFF_CMIX", "2e-12")
    assert bench.mixer_cap() == 2e-12
    assert "CMIXN inn 0 2e-12" in bench.environment(1.8, 16, cmix=bench.mixer_cap())
    monkeypatch.setenv("SIGNOFF_CMIX", "0")
    assert bench.mixer_cap() == 0
    for bad in ("2p", "-1e-12", "1"):
        monkeypatch.setenv("SIGNOFF_CMIX", bad)
        with pytest.raises(bench.BenchError):
            bench.mixer_cap()


# ---- solver ------------------------------------------------------------------
NOISE_BODY = """VIN in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 1k
.control
noise v(out) vin dec 5 1k 10k
print inoise_total
.endc
"""


def test_noise_runs_on_the_sparse_deck_only(tmp_path, monkeypatch):
    from neeca.spice import run
    for k, v in _env(tmp_path).items():
        monkeypatch.setenv(k, v)
    env = bench.signoff_env()
    sparse = tmp_path / "sparse.sp"
    sparse.write_text(bench.deck(env, "noise, sparse", NOISE_BODY, solver=bench.SPARSE))
    assert "klu" not in sparse.read_text().lower() and ".options sparse" in sparse.read_text()
    assert "inoise_total" in run(sparse, tmp_path)
    klu = tmp_path / "klu.sp"
    klu.write_text(bench.deck(env, "noise, klu", NOISE_BODY))
    assert ".options klu" in klu.read_text()
    with pytest.raises(SimulationError):
        run(klu, tmp_path)

# ==============================================================================
# test_modelrun.py                 code sweep figures on known edges
# ==============================================================================

import pytest

from neeca import modelrun


def sweep_of(edges):
    return {c: (e, 0.5) for c, e in enumerate(edges, start=1)}


def test_step_known():
    # edge 50 kHz a code: 1.5 MHz at code 30, so the largest step into the band is 29 -> 30
    s = sweep_of([50e3 * c for c in range(1, 256)])
    assert modelrun.band_step_pct(s) == pytest.approx(100 / 29, rel=1e-6)


@pytest.mark.parametrize("where", [60, 100])
def test_step_picks_the_largest_in_band(where):
    edges = [50e3 * c for c in range(1, 256)]
    for c in range(where, 256):
        edges[c - 1] *= 1.05                                  # a 5 % jump after code `where`
    assert modelrun.band_step_pct(sweep_of(edges)) == pytest.approx(
        100 * (1.05 * where / (where - 1) - 1), rel=1e-6)


def test_step_ignores_steps_outside_the_band():
    edges = [50e3 * c for c in range(1, 256)]
    for c in range(200, 256):
        edges[c - 1] *= 1.5                                   # above 6 MHz: not in the band
    assert modelrun.band_step_pct(sweep_of(edges)) == pytest.approx(100 / 29, rel=1e-6)


def test_step_rejects():
    with pytest.raises(ValueError):
        modelrun.band_step_pct(sweep_of([20e3 * c for c in range(1, 256)]))     # tops at 5.1 MHz
    s = sweep_of([50e3 * c for c in range(1, 256)])
    del s[77]
    with pytest.raises(ValueError):
        modelrun.band_step_pct(s)                                            # a code missing


# ---- model decks and corner libraries ------------------------------------------

def test_filter_deck_codes(tmp_path):
    from neeca import modeldeck
    text = modeldeck.filter_deck(tmp_path / "m.osdi", tmp_path / "c.inc", [38, 153])
    assert "X38 p38 n38 op38 on38 neeca_model code=38" in text
    assert "let i153 = (v(op153) - v(on153)) / 2k" in text
    for bad in ([], [256], [-1]):
        with pytest.raises(modeldeck.ModelError):
            modeldeck.filter_deck(tmp_path / "m.osdi", tmp_path / "c.inc", bad)


def test_model_lib(tmp_path):
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location(
        "model_lib", Path(__file__).resolve().parent.parent / "tools" / "model_lib.py")
    lib = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lib)
    run = tmp_path / "run"
    cards = "".join(f".model {n} x A=1\n" for n in ("int_p1", "int_mid", "int_p3", "mir", "tune"))
    for corner in lib.CORNERS:
        (run / corner).mkdir(parents=True)
        (run / corner / "model_cards.inc").write_text(cards)
    assert lib.main(["model_lib", str(run), str(tmp_path)]) == 0
    text = (tmp_path / "neeca_ss_hot.lib").read_text()
    assert ".model mir x A=1" in text and ".subckt neeca_model" in text
    (run / "ff_hot" / "model_cards.inc").write_text(cards.replace("int_mid", "int_m"))
    with pytest.raises(ValueError):
        lib.main(["model_lib", str(run), str(tmp_path)])
    (run / "tt" / "model_cards.inc").unlink()
    with pytest.raises(OSError):
        lib.main(["model_lib", str(run), str(tmp_path)])

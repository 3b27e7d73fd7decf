# ==============================================================================
# test_modelfit.py                    model fits on known responses
# ==============================================================================

import subprocess

import numpy as np
import pytest

from neeca import modelfit as mf

F = np.logspace(5, 7, 21)
S = 2j * np.pi * F

# one knot's known blocks: end pole (A, B, G), middle pole (C, H), outputs (D), mirror (E, F)
KNOWN = dict(g=5e-4, rin=1.03, rcm=2.02, c=10.7e-12, cx=2.4e-12, k2=1.0, tau=0.2e-9,
             go=8e-6, co=0.25e-12,
             rin_m=-0.035, rcm_m=2.13, c_m=6.05e-12, cx_m=2.1e-12, k_m=1.012, tau_m=0.17e-9,
             gm=5.1e-4, cm=1.0e-12, km=2.5, tau_e=1.2e-9, gom=7e-7, com=0.4e-12)


def synth_ac(p=KNOWN, scale=1.0):
    """The rig's .ac vectors of ideal first-order blocks (g scaled by scale)."""
    g = p["g"] * scale
    v = {}

    def pole(tag, rin, c, cx, k1, k2, tau, out1, out2):
        vd = 1 / (g * rin / 2 + S * (c + cx / 2))
        v[f"v({tag}p)"], v[f"v({tag}n)"] = vd / 2, -vd / 2
        for k, name in ((k1, out1), (k2, out2)):
            if name is None:
                continue
            sink = k * g * (vd / 2) / (1 + S * tau)
            v[f"i({name}p)"], v[f"i({name}n)"] = -sink, sink

    pole("a", p["rin"], p["c"], p["cx"], 1.0, p["k2"], p["tau"], "va1", "va2")
    pole("b", p["rin"], p["c"], p["cx"], 1.0, 0.0, p["tau"], "vb1", None)
    pole("c", p["rin_m"], p["c_m"], p["cx_m"], p["k_m"], p["k_m"], p["tau_m"], "vc1", "vc2")
    yo = (p["go"] * scale + S * p["co"]) * 0.5
    v["i(vd1p)"], v["i(vd1n)"] = -yo, yo
    gm = p["gm"] * scale
    vd = 1 / ((gm + S * p["cm"]) / 2)
    v["v(ep)"], v["v(en)"] = vd / 2, -vd / 2
    sink = p["km"] * g / 2 * vd / (1 + S * p["tau_e"])
    v["i(vep)"], v["i(ven)"] = -sink, sink
    yom = (p["gom"] * scale + S * p["com"]) * 0.5
    v["i(vfp)"], v["i(vfn)"] = -yom, yom
    v["v(gp)"] = v["v(gn)"] = 1 / (g * p["rcm"] + S * p["cx"])
    v["v(hp)"] = v["v(hn)"] = 1 / (g * p["rcm_m"] + S * p["cx_m"])
    return v


def knot(code=255, vc=0.7, scale=1.0, **edits):
    ac = synth_ac(scale=scale)
    ac.update(edits)
    return mf.Knot(code, vc, F.copy(), ac)


# ---- first-order fits ------------------------------------------------------------

def test_admittance_known():
    g, c = mf.fit_admittance(F, 1e-3 + S * 5e-12)
    assert g == pytest.approx(1e-3, rel=0.01)
    assert c == pytest.approx(5e-12, rel=0.01)


def test_admittance_catches_sign_and_order():
    with pytest.raises(mf.FitError):
        mf.fit_admittance(F, 1e-3 - S * 5e-12)                # negative C: swapped sign
    with pytest.raises(mf.FitError):
        mf.fit_admittance(F, -1e-3 + S * 5e-12)               # g of the wrong sign
    assert mf.fit_admittance(F, -1e-3 + S * 5e-12, g_sign=0)[0] == pytest.approx(-1e-3, rel=0.01)
    with pytest.raises(mf.FitError):                          # second order, not a g + sC
        mf.fit_admittance(F, 1e-3 + S * 5e-12 + S * S * 5e-12 / (2 * np.pi * 2e6))


def test_lag_known_and_swapped():
    h0, tau = mf.fit_lag(F, 2e-3 / (1 + S * 0.3e-9))
    assert h0 == pytest.approx(2e-3, rel=0.01)
    assert tau == pytest.approx(0.3e-9, rel=0.01)
    with pytest.raises(mf.FitError):
        mf.fit_lag(F, -2e-3 / (1 + S * 0.3e-9))               # a swapped output pair


@pytest.mark.parametrize("bad", ["nan", "short", "ragged", "falling", "text"])
def test_fits_reject_garbled(bad):
    y = 1e-3 + S * 5e-12
    f = F.copy()
    if bad == "nan":
        y = y.copy()
        y[3] = np.nan
    elif bad == "short":
        f, y = f[:2], y[:2]
    elif bad == "ragged":
        y = y[:-1]
    elif bad == "falling":
        f = f[::-1]
    elif bad == "text":
        y = ["x"] * f.size
    with pytest.raises(mf.FitError):
        mf.fit_admittance(f, y)
    with pytest.raises(mf.FitError):
        mf.fit_lag(f, y)


def test_odd_cubic_known():
    x = np.linspace(-0.04, 0.04, 11)
    a1, a3 = mf.fit_odd(x, 1e-3 + 2e-3 * x - 0.05 * x ** 3 + 0.3 * x ** 2)
    assert a1 == pytest.approx(2e-3, rel=0.01)
    assert a3 == pytest.approx(-0.05, rel=0.01)
    with pytest.raises(mf.FitError):
        mf.fit_odd(x[:4], x[:4])


# ---- maps across the knots ---------------------------------------------------

def test_law_known():
    u = np.array([0.03, 0.06, 0.13, 0.26, 0.45, 0.64, 0.83, 1.0])
    c = (1.02, 0.05, -0.01, 0.002)
    assert np.allclose(mf.fit_law(u, mf.law(c, u)), c, rtol=1e-6, atol=1e-12)
    with pytest.raises(mf.FitError):
        mf.fit_law(u[:3], u[:3])
    with pytest.raises(mf.FitError):
        mf.fit_law(-u, u)


def test_pwl_known():
    xk, yk = np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, 0.0])
    assert np.allclose(mf.pwl([-1.0, 0.5, 1.0, 2.0, 4.0], xk, yk), [-2.0, 1.0, 2.0, 1.0, -1.0])


def test_tables_rejected():
    code = np.array([8, 16, 32, 64, 112, 160, 208, 255])
    vc = np.linspace(0.45, 0.78, 8)
    g = np.linspace(3e-5, 9e-4, 8)
    mf.check_tables(code, vc, g)
    with pytest.raises(mf.FitError):
        mf.check_tables(code, vc[::-1], g)                    # vc falls
    with pytest.raises(mf.FitError):
        mf.check_tables(code, vc, g[::-1])                    # g falls
    with pytest.raises(mf.FitError):
        mf.check_tables(code[:7], vc[:7], g[:7])              # a knot short


# ---- one knot and the cards --------------------------------------------------

def test_knot_gives_the_blocks_back():
    q = mf.knot_quantities(knot(), need_dc=False)
    p = KNOWN
    assert q["g"] == pytest.approx(p["g"], rel=0.01)
    want = {"RIN": p["rin"], "RCM": p["rcm"], "C": p["c"], "CX": p["cx"], "K1": 1.0,
            "K2": p["k2"], "CE": p["g"] * p["tau"], "RO": p["go"] / p["g"], "CO": p["co"]}
    for key, val in want.items():
        assert q["p3"][key] == pytest.approx(val, rel=0.01), key
    assert q["p1"]["K2"] == 0.0
    assert q["mid"]["RIN"] == pytest.approx(p["rin_m"], rel=0.01)
    assert q["mid"]["C"] == pytest.approx(p["c_m"], rel=0.01)
    assert q["mid"]["K1"] == pytest.approx(p["k_m"], rel=0.01)
    assert q["mir"]["RM"] == pytest.approx(p["gm"] / p["g"], rel=0.01)
    assert q["mir"]["KM"] == pytest.approx(p["km"], rel=0.01)
    assert q["mir"]["CEM"] == pytest.approx(p["g"] * p["tau_e"], rel=0.01)
    assert q["mir"]["ROM"] == pytest.approx(p["gom"] / p["g"], rel=0.01)


def test_knot_catches_a_factor_two_in_c():
    doubled = mf.Knot(255, 0.7, F, synth_ac(p={**KNOWN, "c": 2 * KNOWN["c"]}))
    assert mf.knot_quantities(doubled, need_dc=False)["p3"]["C"] == pytest.approx(2 * KNOWN["c"], rel=0.01)
    assert mf.knot_quantities(knot(), need_dc=False)["p3"]["C"] == pytest.approx(KNOWN["c"], rel=0.01)


def test_knot_rejects_swapped_missing_and_garbled():
    ac = synth_ac()
    with pytest.raises(mf.FitError):                           # O1 pair swapped
        mf.knot_quantities(knot(**{"i(va1p)": ac["i(va1n)"], "i(va1n)": ac["i(va1p)"]}),
                           need_dc=False)
    missing = dict(ac)
    del missing["v(hp)"]
    with pytest.raises(mf.FitError):
        mf.knot_quantities(mf.Knot(255, 0.7, F, missing), need_dc=False)
    bad = ac["v(gp)"].copy()
    bad[4] = np.nan
    with pytest.raises(mf.FitError):
        mf.knot_quantities(knot(**{"v(gp)": bad}), need_dc=False)
    with pytest.raises(mf.FitError):                           # no DC sweeps
        mf.knot_quantities(knot())


def test_fit_knots_and_cards(tmp_path):
    codes = [8, 16, 32, 64, 112, 160, 208, 255]
    ks = [knot(code=c, vc=0.4 + c / 1000, scale=c / 160) for c in codes]
    fit = mf.fit_knots(ks, need_dc=False)
    assert fit.cards["p3"]["C0"] == pytest.approx(KNOWN["c"], rel=0.01)
    assert fit.cards["p3"]["RIN0"] == pytest.approx(KNOWN["rin"], rel=0.01)
    assert fit.cards["mir"]["KM0"] == pytest.approx(KNOWN["km"], rel=0.01)
    assert fit.g[-1] == pytest.approx(KNOWN["g"] * 255 / 160, rel=0.01)
    text = mf.cards_text(fit, "test")
    for name in ("int_p1", "int_p3", "int_mid", "mir", "tune"):
        assert f".model {name} " in text
    assert "N8=255" in text and "V1=0.408" in text
    path = tmp_path / "k.npz"
    mf.save_knots(path, ks)
    again = mf.load_knots(path)
    assert [k.code for k in again] == codes
    assert mf.fit_knots(again, need_dc=False).cards["mid"]["C0"] == pytest.approx(fit.cards["mid"]["C0"])
    with pytest.raises(mf.FitError):
        mf.fit_knots(ks[:7], need_dc=False)
    with pytest.raises(mf.FitError):
        mf.fit_knots(ks)                                        # no DC sweeps


def test_cubic_terms_from_dc_sweeps():
    # end pole: i = (g_in / 2) v_d + G3 v_d^3, sinks K g (v + A3 v^3) a side;
    # mirror: sink = c1 i + c3 i^3, so B3 = (c3 / c1) g_m^2 / 4
    g, g3, a3, c3 = KNOWN["g"], -2e-3, -20.0, 4e4
    vd = np.linspace(-0.08, 0.08, 9)
    sink = g * (vd / 2 + a3 * (vd / 2) ** 3)
    dc_end = {"i": g * KNOWN["rin"] / 2 * vd + g3 * vd ** 3, "vd": vd,
              "sink_p": 1e-5 + sink, "sink_n": 1e-5 - sink}
    i = np.linspace(-2e-5, 2e-5, 9)
    out = 2.5 * (i + c3 * i ** 3)
    dc_mir = {"i": i, "vd": i, "sink_p": out, "sink_n": -out}
    k = knot()
    k.dc_end, k.dc_mir = dc_end, dc_mir
    q = mf.knot_quantities(k)
    assert q["p3"]["GT"] == pytest.approx(g3, rel=0.01)
    assert q["mid"]["AT"] == pytest.approx(a3, rel=0.01)
    assert q["mir"]["BT"] == pytest.approx(c3 * KNOWN["gm"] ** 2 / 4, rel=0.01)
    k.dc_end = dict(dc_end, sink_p=dc_end["sink_n"], sink_n=dc_end["sink_p"])
    with pytest.raises(mf.FitError):                            # outputs swapped
        mf.knot_quantities(k)


# ---- the compiled model against its own equations ----------------------------

def test_va_integrator_equations(tmp_path):
    from neeca import modeldeck
    from neeca.spice import read_wrdata
    osdi = modeldeck.compile_va(tmp_path)
    g = 5e-4
    knots = " ".join(f"V{i}={0.4 + 0.05 * i} LG{i}={np.log(g)}" for i in range(1, 9))
    card = (f".model e neeca_int {knots} RIN0=1.03 RCM0=2.0 C0=10e-12 CX0=2e-12 CX1=0 "
            "K10=1 K20=0.5 CE0=0 RO0=0.02 CO0=0")
    deck = tmp_path / "va.sp"
    deck.write_text("\n".join([
        "* model integrator against its equations", card,
        "VC vc 0 0.7",
        "IX xn xp dc 0 ac 1",
        "N1 xp xn o1p o1n o2p o2n vc e",
        "V1P o1p 0 0", "V1N o1n 0 0", "V2P o2p 0 0", "V2N o2n 0 0",
        ".control", f"pre_osdi {osdi}", "ac lin 2 1meg 2meg",
        "let vd = v(xp) - v(xn)",
        f"wrdata {tmp_path}/va.txt vd i(v1p) i(v2p)", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    f, (vd, i1, i2) = read_wrdata(tmp_path / "va.txt", 3, complex=True)
    y = 1 / vd
    assert 2 * y.real[0] == pytest.approx(1.03 * g, rel=0.01)        # g_in per side
    assert y.imag[0] / (2 * np.pi * f[0]) == pytest.approx(11e-12, rel=0.01)   # C + C_X / 2
    assert -i1[0] / (vd[0] / 2) == pytest.approx(g, rel=0.01)        # O1 sinks g v_xp
    assert -i2[0] / (vd[0] / 2) == pytest.approx(0.5 * g, rel=0.01)

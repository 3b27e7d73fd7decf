# ==============================================================================
# test_measure.py                            known-answer tests of neeca.measure
# ==============================================================================

import math

import numpy as np
import pytest
from scipy import optimize, signal

from neeca import measure as m

RIPPLE = 0.5
EPS2   = 10 ** (RIPPLE / 10) - 1
# third order, |H(3 w_p)|^2 = 1 / (1 + eps^2 T3(3)^2) with T3(x) = 4x^3 - 3x
ATTEN_3X = 10 * math.log10(1 + EPS2 * (4 * 27 - 9) ** 2)  # 30.78 dB


def cheby(scale=1.0, gain=1.0, f_lo=1e-3, f_hi=1e2, n=2001):
    """0.5 dB Chebyshev type-I 3rd-order low-pass with its ripple-band edge at `scale` Hz."""
    b, a = signal.cheby1(3, RIPPLE, 2 * np.pi, analog=True)
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    _, h = signal.freqs(b, a, worN=2 * np.pi * f)
    return f * scale, h * gain


# ---- AC figures --------------------------------------------------------------

def test_atten_constant():
    assert ATTEN_3X == pytest.approx(30.78, abs=0.01)


@pytest.mark.parametrize("scale", [1.0, 1.5e6, 6e6])
@pytest.mark.parametrize("gain", [1.0, 0.5])  # doubly terminated ladder at 0.5
def test_chebyshev_known_answer(scale, gain):
    f, h = cheby(scale, gain)
    g = m.gain_db(f, h)
    figs = m.ac_figures(f, g, scale)
    assert figs["edge_hz"] == pytest.approx(scale, rel=0.002)
    assert figs["err_pct"] < 0.2
    assert figs["ripple_db"] == pytest.approx(0.50, abs=0.01)
    assert figs["atten_db"] == pytest.approx(30.8, abs=0.1)
    assert figs["atten_db"] == pytest.approx(ATTEN_3X, abs=0.05)
    assert figs["gmax_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_factor_of_two_in_frequency():
    f, h = cheby(1.0)
    g = m.gain_db(f, h)
    e1 = m.ripple_edge(f, g, 1.0)
    e2 = m.ripple_edge(2 * f, g, 1.0)
    assert e2 / e1 == pytest.approx(2.0, rel=1e-5)  # G_max sampled on other points
    figs = m.ac_figures(2 * f, g, 1.0)
    assert figs["err_pct"] == pytest.approx(100.0, abs=0.3)


def test_gain_db_known_values():
    f = np.array([1.0, 2.0, 3.0])
    assert m.gain_db(f, np.array([0.5j, -2.0, 1 + 1j])) == pytest.approx(
        [-6.0206, 6.0206, 3.0103], abs=1e-4)
    assert m.gain_db(f, np.array([1.0, 1.0, 1.0]), np.array([2.0, 0.5, 1j])) == pytest.approx(
        [-6.0206, 6.0206, 0.0], abs=1e-4)


@pytest.mark.parametrize("i_out,i_in", [
    ([1.0, np.nan, 1.0], 1.0),
    ([1.0, 0.0, 1.0], 1.0),
    ([1.0, 1.0, 1.0], 0.0),
    ([1.0, 1.0], 1.0),
    ([1.0, "x", 1.0], 1.0),
])
def test_gain_db_rejects(i_out, i_in):
    with pytest.raises(ValueError):
        m.gain_db([1.0, 2.0, 3.0], i_out, i_in)


def test_edge_interpolates_in_log_f():
    # -0.5 dB falls halfway in gain between 2 Hz (0 dB) and 10 Hz (-1 dB), which is sqrt(20) Hz
    # in log f and 6 Hz in linear f.
    f = np.array([1.0, 2.0, 10.0, 20.0])
    g = np.array([0.0, 0.0, -1.0, -3.0])
    assert m.ripple_edge(f, g, 2.0) == pytest.approx(math.sqrt(20.0), rel=1e-12)


def test_edge_is_the_highest_crossing():
    # A passband dip below the threshold at 2 Hz recovers, and the edge is the later crossing.
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 8.0])
    g = np.array([0.0, -0.8, 0.0, 0.0, -0.2, -2.0])
    edge = m.ripple_edge(f, g, 4.0)
    assert 5.0 < edge < 8.0
    assert m.ripple_db(f, g, 4.0, edge) == pytest.approx(0.8)


def test_gmax_only_below_1p5_target():
    f = np.array([1.0, 2.0, 3.0, 4.0])
    g = np.array([0.0, -0.1, 5.0, -10.0])
    assert m.g_max(f, g, 2.0) == 0.0  # 3 Hz is not below 3 Hz
    assert m.g_max(f, g, 2.1) == 5.0


def test_edge_rejects_bad_data():
    f, h = cheby(1.0)
    g = m.gain_db(f, h)
    with pytest.raises(ValueError, match="no ripple-band edge"):
        m.ripple_edge(f[f < 0.9], g[f < 0.9], 1.0)  # never falls 0.5 dB below G_max
    g_nan = g.copy()
    g_nan[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        m.ripple_edge(f, g_nan, 1.0)
    f_bad = f.copy()
    f_bad[[10, 11]] = f_bad[[11, 10]]
    with pytest.raises(ValueError, match="rise"):
        m.ripple_edge(f_bad, g, 1.0)
    with pytest.raises(ValueError):
        m.ripple_edge(f[:2], g[:2], 1.0)
    with pytest.raises(ValueError, match="differ in length"):
        m.ripple_edge(f, g[:-1], 1.0)
    with pytest.raises(ValueError):
        m.ripple_edge(f, g, float("nan"))
    with pytest.raises(ValueError):
        m.ripple_edge(f, g, -1.0)
    with pytest.raises(ValueError, match="no data below"):
        m.ripple_edge(f * 1e3, g, 1e-3)


def test_ripple_needs_a_point_in_its_window():
    f = np.array([1.0, 2.0, 100.0])
    g = np.array([0.0, -1.0, -2.0])
    edge = m.ripple_edge(f, g, 1000.0)  # between 1 and 2 Hz, below f_target/100 = 10 Hz
    with pytest.raises(ValueError, match="no data point"):
        m.ripple_db(f, g, 1000.0, edge)
    with pytest.raises(ValueError, match="outside the data"):
        m.ripple_db(f, g, 1.0, 500.0)


def test_atten_needs_3x_edge_in_data():
    f, h = cheby(1.0, f_hi=2.0)
    g = m.gain_db(f, h)
    edge = m.ripple_edge(f, g, 1.0)
    with pytest.raises(ValueError, match="3\\*edge"):
        m.atten_db(f, g, 1.0, edge)
    with pytest.raises(ValueError, match="3\\*edge"):
        m.ac_figures(f, g, 1.0)


# ---- code search -------------------------------------------------------------

class Counter:
    def __init__(self, fn):
        self.fn, self.calls = fn, []

    def __call__(self, c):
        self.calls.append(c)
        return self.fn(c)


def brute(fn, ft):
    return min(range(1, 256), key=lambda c: (abs(fn(c) - ft), c))


@pytest.mark.parametrize("ft,best", [
    (6.0e6, 240),      # exact
    (6.01e6, 240),     # code closer than code+1
    (6.02e6, 241),     # code+1 closer than code
    (6.0125e6, 240),   # equally far, the lower
    (6.0126e6, 241),   # just past the tie
    (1.0, 1),          # below every edge
    (1e9, 255),        # above every edge
])
def test_search_linear(ft, best):
    k = 25e3
    fn = Counter(lambda c: k * c)
    code, edge, edges = m.search_code(fn, ft)
    assert code == best
    assert edge == k * best
    assert len(fn.calls) <= 5
    assert len(set(fn.calls)) == len(fn.calls)  # no code twice
    assert 0 not in fn.calls
    assert set(edges) == set(fn.calls)
    assert code == brute(lambda c: k * c, ft)


def test_search_order_line_and_equal_keeps_lower_end():
    # mid code, then the line through the origin puts 6 MHz at 240, whose edge equals f_target
    # and so is the bracket's lower end (<=); 241 closes it, and 239 and 242 are the outer
    # neighbours.
    fn = Counter(lambda c: 25e3 * c)
    code, _, _ = m.search_code(fn, 6.0e6)
    assert code == 240
    assert fn.calls == [128, 240, 241, 239, 242]


def test_search_line_through_bracket():
    # an edge with an offset: the line through the origin misses, the line through the
    # bracket's ends hits
    fn = Counter(lambda c: 1e6 + 2e4 * c)
    code, _, _ = m.search_code(fn, 3.0e6)
    assert code == 100
    assert fn.calls[:3] == [128, 108, 100]
    assert len(fn.calls) <= 7


@pytest.mark.parametrize("lower,upper", [(127.4, 128.2), (128.2, 127.4)])
@pytest.mark.parametrize("near", ["lower", "upper"])
def test_search_reversed_carry(lower, upper, near):
    # the carry from 127 to 128 steps the edge back or forward (both orders); f_target sits
    # just above one of the two stepped edges, and the nearest edge among the codes run wins
    steps = {127: lower, 128: upper}

    def fn(c):
        return 25e3 * steps.get(c, c)

    ft = 25e3 * ((lower if near == "lower" else upper) + 0.05)
    cnt = Counter(fn)
    code, edge, edges = m.search_code(cnt, ft)
    assert set(edges) == set(cnt.calls)
    assert code == min(edges, key=lambda c: (abs(edges[c] - ft), c))
    assert abs(edge - ft) <= 25e3 * 0.05 * (1 + 1e-12)   # as near as the stepped edge itself


def test_search_random_monotonic_matches_brute():
    rng = np.random.default_rng(3)
    worst = 0
    for _ in range(400):
        e = np.cumsum(rng.exponential(1.0, 256) ** rng.uniform(0.2, 3)) * 1e4 + rng.uniform(0, 1e6)
        fn = Counter(lambda c, e=e: float(e[c]))
        ft = rng.uniform(e[0], 1.05 * e[-1])
        code, _, _ = m.search_code(fn, ft)
        assert code == brute(lambda c: float(e[c]), ft)
        worst = max(worst, len(fn.calls))
    assert worst <= 2 * 8 + 3


def test_search_non_monotonic_ends():
    # an edge that falls in places: the search still ends, never tries a code twice or code 0
    rng = np.random.default_rng(5)
    for _ in range(200):
        e = np.cumsum(rng.normal(1.0, 3.0, 256)) * 1e4
        fn = Counter(lambda c, e=e: float(e[c]))
        m.search_code(fn, rng.uniform(1e3, 3e6))
        assert len(set(fn.calls)) == len(fn.calls) and 0 not in fn.calls
        assert len(fn.calls) <= 2 * 8 + 3


@pytest.mark.parametrize("ft", [1.5e6, 2.2e6, 3.0e6, 4.2e6, 5.5e6, 6.0e6])
def test_search_nonlinear(ft):
    def fn(c):
        return 1.4e6 * 4.5 ** (c / 255) + 2e4 * math.sin(c / 9)  # monotonic, uneven steps
    assert all(fn(c + 1) > fn(c) for c in range(1, 255))
    cnt = Counter(fn)
    code, edge, _ = m.search_code(cnt, ft)
    assert code == brute(fn, ft)
    assert edge == fn(code)
    assert len(cnt.calls) <= 10


def test_search_propagates_and_rejects():
    def boom(c):
        if c == 100:                 # the second code tried
            raise RuntimeError("simulation failed")
        return 1e4 * c

    with pytest.raises(RuntimeError, match="simulation failed") as ei:
        m.search_code(boom, 1e6)
    assert any("code 100" in n for n in getattr(ei.value, "__notes__", []))
    with pytest.raises(ValueError, match="not finite"):
        m.search_code(lambda c: float("nan"), 1e6)
    with pytest.raises(ValueError):
        m.search_code(lambda c: 1e4 * c, float("nan"))


# ---- tone --------------------------------------------------------------------

F0 = 1e6
A1, A3 = 10e-6, 0.1e-6  # HD3 of -40 dBc


def tone(t, a1=A1, a3=A3, a2=0.0, dc=0.0, ph=0.3):
    w = 2 * np.pi * F0
    return dc + a1 * np.sin(w * t + ph) + a2 * np.sin(2 * w * t) + a3 * np.sin(3 * (w * t + ph))


def uniform_t(n_per=20, pts=256):
    return np.arange(n_per * pts + 1) / (pts * F0)


def nonuniform_t(n_per=20, mean_pts=400, seed=1):
    rng = np.random.default_rng(seed)
    h = rng.uniform(0.3, 1.7, size=n_per * mean_pts * 2) / (mean_pts * F0)
    t = np.concatenate(([0.0], np.cumsum(h)))
    return t[t <= n_per / F0 + 0.37 / F0]  # ends off a period boundary


@pytest.mark.parametrize("grid", [uniform_t, nonuniform_t])
def test_hd3_known(grid):
    t = grid()
    assert m.hd3_dbc(t, tone(t), F0, 10) == pytest.approx(-40.0, abs=0.05)
    # a 2nd harmonic and a DC offset leave HD3 unchanged
    assert m.hd3_dbc(t, tone(t, a2=2e-6, dc=5e-6), F0, 10) == pytest.approx(-40.0, abs=0.05)
    # swapped amplitudes give +40 dBc
    assert m.hd3_dbc(t, tone(t, a1=A3, a3=A1), F0, 10) == pytest.approx(40.0, abs=0.05)
    # twice the harmonic gives -33.98 dBc
    assert m.hd3_dbc(t, tone(t, a3=2 * A3), F0, 10) == pytest.approx(-33.98, abs=0.05)


@pytest.mark.parametrize("grid", [uniform_t, nonuniform_t])
def test_fundamental_amplitude_and_phase(grid):
    t = grid()
    c = m.fundamental(t, tone(t, ph=0.3), F0, 10)
    # A sin(wt + ph) = Re(-jA e^{j ph} e^{jwt})
    assert abs(c) == pytest.approx(A1, rel=1e-3)
    assert np.angle(c) == pytest.approx(0.3 - np.pi / 2, abs=2e-3)


def test_gain_tone_on_different_grids():
    t_in, t_out = uniform_t(), nonuniform_t(seed=7)
    g = m.gain_tone_db(t_out, 2 * tone(t_out), t_in, tone(t_in), F0, 10)
    assert g == pytest.approx(6.0206, abs=0.01)
    g = m.gain_tone_db(t_in, tone(t_in), t_out, 2 * tone(t_out), F0, 10)
    assert g == pytest.approx(-6.0206, abs=0.01)


def shifted(t, gain, phase_deg):
    """The fundamental of tone() through a response of that gain and phase at F0."""
    return gain * A1 * np.sin(2 * np.pi * F0 * t + 0.3 + math.radians(phase_deg))


@pytest.mark.parametrize("gain, phase_deg", [(1.0, 0.0), (1.0, -20.0), (0.5, 10.0), (0.5, -20.0),
                                             (2.0, -85.0)])
def test_gain_tone_is_the_magnitude(gain, phase_deg):
    t_in, t_out = uniform_t(), nonuniform_t(seed=7)
    want = 20 * math.log10(gain)
    g = m.gain_tone_db(t_out, shifted(t_out, gain, phase_deg), t_in, tone(t_in), F0, 10)
    assert g == pytest.approx(want, abs=0.01)
    phase = m.phase_tone_deg(t_out, shifted(t_out, gain, phase_deg), t_in, tone(t_in), F0, 10)
    assert phase == pytest.approx(phase_deg, abs=0.2)


def test_gain_tone_lagging_20_deg_reads_its_magnitude():
    # the in-phase part would read 0.54 dB low
    t = uniform_t()
    g = m.gain_tone_db(t, shifted(t, 1.0, -20.0), t, tone(t), F0, 10)
    assert g == pytest.approx(0.0, abs=0.01)
    g = m.gain_tone_db(t, shifted(t, 1.12, -20.0), t, tone(t), F0, 10)
    assert g == pytest.approx(20 * math.log10(1.12), abs=0.01)


@pytest.mark.parametrize("gain, phase_deg", [(1.0, 0.0), (0.5, 10.0), (1.0, -20.0)])
def test_gain_tone_fails_a_swapped_output(gain, phase_deg):
    t = uniform_t()
    g = m.gain_tone_db(t, -shifted(t, gain, phase_deg), t, tone(t), F0, 10)
    assert g < -1.0
    assert g == m.GAIN_FLOOR_DB
    phase = m.phase_tone_deg(t, -shifted(t, gain, phase_deg), t, tone(t), F0, 10)
    assert abs(phase) == pytest.approx(180 - abs(phase_deg), abs=0.2)
    assert phase * phase_deg <= 0


@pytest.mark.parametrize("phase_deg", [-100.0, 95.0, 180.0])
def test_gain_tone_floor_beyond_90_deg(phase_deg):
    t = uniform_t()
    assert m.gain_tone_db(t, shifted(t, 1.0, phase_deg), t, tone(t), F0, 10) == m.GAIN_FLOOR_DB


def test_gain_tone_factor_of_two_both_orders():
    t = uniform_t()
    up = m.gain_tone_db(t, shifted(t, 2.0, -5.0), t, tone(t), F0, 10)
    down = m.gain_tone_db(t, shifted(t, 0.5, -5.0), t, tone(t), F0, 10)
    one = m.gain_tone_db(t, shifted(t, 1.0, -5.0), t, tone(t), F0, 10)
    assert up - one == pytest.approx(6.0206, abs=0.01)
    assert one - down == pytest.approx(6.0206, abs=0.01)


def test_gain_tone_zero_output_is_the_floor():
    t = uniform_t()
    assert m.gain_tone_db(t, np.zeros_like(t), t, tone(t), F0, 10) == m.GAIN_FLOOR_DB
    with pytest.raises(ValueError, match="undefined"):
        m.phase_tone_deg(t, np.zeros_like(t), t, tone(t), F0, 10)


@pytest.mark.parametrize("fn", [m.gain_tone_db, m.phase_tone_deg])
def test_gain_and_phase_reject_garbled_tones(fn):
    t = uniform_t()
    y = tone(t)
    y_nan = y.copy()
    y_nan[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fn(t, y_nan, t, y, F0, 10)
    with pytest.raises(ValueError, match="NaN"):
        fn(t, y, t, y_nan, F0, 10)
    with pytest.raises(ValueError, match="differ in length"):
        fn(t, y[:-1], t, y, F0, 10)
    with pytest.raises(ValueError, match="shorter"):
        fn(t, y, t, y, F0, 40)
    with pytest.raises(ValueError, match="zero amplitude"):
        fn(t, y, t, np.zeros_like(t), F0, 10)
    with pytest.raises(ValueError):
        fn(t, None, t, y, F0, 10)
    with pytest.raises(ValueError):
        fn(t, y, t, y, float("nan"), 10)


def test_tone_rejects():
    t = uniform_t(n_per=5)
    y = tone(t)
    with pytest.raises(ValueError, match="shorter"):
        m.hd3_dbc(t, y, F0, 10)
    with pytest.raises(ValueError):
        m.hd3_dbc(t, y, F0, 2.5)
    y_nan = y.copy()
    y_nan[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        m.fundamental(t, y_nan, F0, 2)
    with pytest.raises(ValueError, match="fall"):
        m.fundamental(t[::-1], y, F0, 2)
    with pytest.raises(ValueError, match="no fundamental"):
        m.hd3_dbc(t, np.zeros_like(t), F0, 2)
    with pytest.raises(ValueError, match="zero amplitude"):
        m.gain_tone_db(t, y, t, np.zeros_like(t), F0, 2)


# ---- power, noise, offset ----------------------------------------------------

def test_power_known_waveform():
    t = nonuniform_t(n_per=10, mean_pts=200, seed=3)
    i = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * F0 * t)  # mean 1 mA over whole periods
    p = m.mean_power_mw(t, i, 1.8, 2e-6, 7e-6)
    assert p == pytest.approx(1.8, rel=1e-4)
    assert m.mean_power_mw(t, -i, 1.8, 2e-6, 7e-6) == pytest.approx(p, rel=1e-12)  # ngspice sign
    # ramp mean is half its end value
    t = np.array([0.0, 1e-6, 3e-6, 4e-6])
    assert m.mean_power_mw(t, 2e-3 * t / 4e-6, 1.0, 0.0, 4e-6) == pytest.approx(1.0, rel=1e-12)
    # window ends between samples (mean 0.75 mA over 1-2 us)
    assert m.mean_power_mw(t, 2e-3 * t / 4e-6, 1.0, 1e-6, 2e-6) == pytest.approx(0.75, rel=1e-12)


def test_power_rejects():
    t = np.linspace(0, 1e-6, 11)
    i = np.full_like(t, 1e-3)
    with pytest.raises(ValueError, match="empty window"):
        m.mean_power_mw(t, i, 1.8, 5e-7, 5e-7)
    with pytest.raises(ValueError, match="empty window"):
        m.mean_power_mw(t, i, 1.8, 6e-7, 5e-7)
    with pytest.raises(ValueError, match="not inside"):
        m.mean_power_mw(t, i, 1.8, 5e-7, 2e-6)
    with pytest.raises(ValueError):
        m.mean_power_mw(t, i, -1.8, 0, 5e-7)
    i[2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        m.mean_power_mw(t, i, 1.8, 0, 5e-7)


def test_dynamic_range_white_and_sloped():
    f = np.logspace(2, 9, 141)
    s0 = 1e-22
    dr = m.dynamic_range_db(f, np.full_like(f, s0), 1e3, 6e6, 10e-6)
    want = 20 * math.log10((10e-6 / math.sqrt(2)) / math.sqrt(s0 * (6e6 - 1e3)))
    assert dr == pytest.approx(want, abs=1e-9)
    assert dr == pytest.approx(49.21, abs=0.01)
    # PSD rising linearly in f, integral c (f2^2 - f1^2) / 2 exactly
    c = 1e-29
    dr = m.dynamic_range_db(f, c * f, 1e3, 6e6, 10e-6)
    want = 20 * math.log10((10e-6 / math.sqrt(2)) / math.sqrt(c * (6e6 ** 2 - 1e3 ** 2) / 2))
    assert dr == pytest.approx(want, abs=1e-6)


def test_dynamic_range_rejects():
    f = np.logspace(2, 9, 141)
    s = np.full_like(f, 1e-22)
    with pytest.raises(ValueError, match="not inside"):
        m.dynamic_range_db(f, s, 10.0, 6e6, 10e-6)
    with pytest.raises(ValueError, match="empty band"):
        m.dynamic_range_db(f, s, 6e6, 1e3, 10e-6)
    with pytest.raises(ValueError, match="zero noise"):
        m.dynamic_range_db(f, 0 * s, 1e3, 6e6, 10e-6)
    s[5] = -1e-22
    with pytest.raises(ValueError, match="negative"):
        m.dynamic_range_db(f, s, 1e3, 6e6, 10e-6)


def test_offset_and_triode():
    assert m.offset_pct(0.1e-6, 10e-6) == pytest.approx(1.0)
    assert m.offset_pct(-0.1e-6, 10e-6) == pytest.approx(-1.0)
    assert m.offset_pct(np.array([0.2e-6, -0.3e-6]), 10e-6) == pytest.approx([2.0, -3.0])
    with pytest.raises(ValueError):
        m.offset_pct(1e-6, 0.0)
    with pytest.raises(ValueError):
        m.offset_pct(float("nan"), 1e-6)
    assert m.triode_margin(1.2, 0.5, 0.3) == pytest.approx(0.4)
    assert m.triode_margin(0.5, 1.2, 0.3) == pytest.approx(-1.0)
    assert m.triode_margin(np.array([1.0, 1.5]), 0.4, np.array([0.1, 0.2])) == pytest.approx([0.5, 0.9])
    with pytest.raises(ValueError):
        m.triode_margin(float("nan"), 0.4, 0.1)


# ---- settling and worst ------------------------------------------------------

TAU = 1e-6


def test_settle_exponential():
    t = np.linspace(0, 10 * TAU, 20001)
    want = TAU * math.log(100)  # 1% band
    assert m.settle_time(t, 1 - np.exp(-t / TAU), 1.0, 0.01) == pytest.approx(want, rel=1e-4)
    assert m.settle_time(t, 1 + np.exp(-t / TAU), 1.0, 0.01) == pytest.approx(want, rel=1e-4)
    # twice the time constant settles twice as late
    assert m.settle_time(t, 1 - np.exp(-t / (2 * TAU)), 1.0, 0.01) == pytest.approx(2 * want, rel=1e-4)
    # within the band from the start
    assert m.settle_time(t, np.full_like(t, 1.005), 1.0, 0.01) == 0.0


def test_settle_never():
    t = np.linspace(0, 10 * TAU, 2001)
    y = 1 + 0.1 * np.sin(2 * np.pi * t / TAU)
    y[-1] = 1.5  # still outside the band at the last point
    assert m.settle_time(t, y, 1.0, 0.01) == t[-1]
    assert m.settle_time(t, y, 1.0, 0.01, t_end=20e-6) == 20e-6
    with pytest.raises(ValueError):
        m.settle_time(t, y, 1.0, 0.0)
    with pytest.raises(ValueError):
        m.settle_time(t, y, 1.0, 0.01, t_end=1e-6)


def test_settle_rejects_nan():
    t = np.linspace(0, 10 * TAU, 2001)
    y = 1 - np.exp(-t / TAU)
    y_nan = y.copy()
    y_nan[1500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        m.settle_time(t, y_nan, 1.0, 0.01)
    t_nan = t.copy()
    t_nan[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        m.settle_time(t_nan, y, 1.0, 0.01)
    with pytest.raises(ValueError):
        m.settle_time(t, y, float("nan"), 0.01)
    with pytest.raises(ValueError, match="differ in length"):
        m.settle_time(t, y[:-1], 1.0, 0.01)


def test_start_time_after_the_supply():
    t = np.linspace(0, 60 * TAU, 60001)
    t_full = 20 * TAU
    # a supply current that sags 30 % and recovers from t_full with tau
    y = np.where(t < t_full, 0.7, 1.0 - 0.3 * np.exp(-(t - t_full) / TAU))
    want = TAU * math.log(0.3 / 0.02)  # 2 % band
    assert m.start_time(t, y, 1.0, 0.02, t_full) == pytest.approx(want, rel=1e-3)
    # twice the time constant starts twice as late; a rise from above the same
    y2 = np.where(t < t_full, 0.7, 1.0 - 0.3 * np.exp(-(t - t_full) / (2 * TAU)))
    assert m.start_time(t, y2, 1.0, 0.02, t_full) == pytest.approx(2 * want, rel=1e-3)
    y3 = np.where(t < t_full, 1.3, 1.0 + 0.3 * np.exp(-(t - t_full) / TAU))
    assert m.start_time(t, y3, 1.0, 0.02, t_full) == pytest.approx(want, rel=1e-3)
    # a negative operating point (a supply current in SPICE's sense) and its band
    assert m.start_time(t, -y, -1.0, 0.02, t_full) == pytest.approx(want, rel=1e-3)
    # settled before the supply is up: 0
    assert m.start_time(t, np.full_like(t, 1.01), 1.0, 0.02, t_full) == 0.0


def test_start_time_never_and_bad_input():
    t = np.linspace(0, 60 * TAU, 6001)
    off = np.full_like(t, 0.8)          # a state 20 % low that stays
    assert m.start_time(t, off, 1.0, 0.02, 20 * TAU) == pytest.approx(40 * TAU)
    with pytest.raises(ValueError, match="zero"):
        m.start_time(t, off, 0.0, 0.02, 20 * TAU)
    with pytest.raises(ValueError, match="outside the run"):
        m.start_time(t, off, 1.0, 0.02, 70 * TAU)
    with pytest.raises(ValueError):
        m.start_time(t, off, 1.0, 0.0, 20 * TAU)
    with pytest.raises(ValueError):
        m.start_time(t, off, float("nan"), 0.02, 20 * TAU)
    bad = off.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        m.start_time(t, bad, 1.0, 0.02, 20 * TAU)


F_RING = 1e6
A_RING = 1.0
TOL_RING = 0.01


def ringing(t, tau, sign=1.0):
    return 1.0 + sign * A_RING * np.exp(-t / tau) * np.cos(2 * np.pi * F_RING * t)


def last_exit(tau):
    """The last time that A e^(-t/tau) |cos(w t)| falls to the tolerance, solved on the formula.
    The envelope is above it at the last peak k and well below it at peak k + 1."""
    k = math.floor(2 * F_RING * tau * math.log(A_RING / TOL_RING))
    t_k = k / (2 * F_RING)
    assert A_RING * math.exp(-(t_k + 0.5 / F_RING) / tau) < 0.95 * TOL_RING
    dev = lambda x: A_RING * math.exp(-x / tau) * abs(math.cos(2 * np.pi * F_RING * x)) - TOL_RING  # noqa: E731
    return optimize.brentq(dev, t_k, t_k + 0.25 / F_RING, xtol=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_ringing_known_answer(sign):
    t = np.linspace(0, 20e-6, 20001)
    want = last_exit(2e-6)
    assert want == pytest.approx(9.061e-6, rel=1e-3)  # after the peak at 9.0 us
    got = m.settle_time(t, ringing(t, 2e-6, sign), 1.0, TOL_RING)
    assert got == pytest.approx(want, rel=1e-3)
    assert got > 9.0e-6  # past the last peak


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_longer_ring_settles_later(sign):
    t = np.linspace(0, 20e-6, 20001)
    short, long = ringing(t, 2e-6, sign), ringing(t, 3e-6, sign)
    want = last_exit(3e-6)
    assert want == pytest.approx(13.564e-6, rel=1e-3)
    assert m.settle_time(t, long, 1.0, TOL_RING) == pytest.approx(want, rel=1e-3)
    assert m.settle_time(t, long, 1.0, TOL_RING) > m.settle_time(t, short, 1.0, TOL_RING) + 4e-6
    ends = {"short": 1.0, "long": 1.0}
    assert m.worst_settle(t, {"short": short, "long": long}, TOL_RING, ends=ends)[0] == "long"
    assert m.worst_settle(t, {"long": long, "short": short}, TOL_RING, ends=ends)[0] == "long"


def test_worst_both_orders():
    assert m.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert m.worst({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    assert m.worst({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert m.worst({"a": 2.0, "b": 1.0}, "min") == ("b", 1.0)
    assert m.worst([3.0, -1.0, 7.0]) == (2, 7.0)
    assert m.worst([7.0, -1.0, 3.0]) == (0, 7.0)
    with pytest.raises(ValueError):
        m.worst({})
    with pytest.raises(ValueError):
        m.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        m.worst([1.0], "mean")


def test_worst_settle_both_orders():
    t = np.linspace(0, 20 * TAU, 40001)
    fast = 1.2 * (1 - np.exp(-t / TAU))
    slow = 0.8 * (1 - np.exp(-t / (3 * TAU)))
    want = 3 * TAU * math.log(100)
    name, ts = m.worst_settle(t, {"vc": fast, "cmx": slow}, 0.01, ends={"vc": 1.2, "cmx": 0.8})
    assert name == "cmx" and ts == pytest.approx(want, rel=1e-3)
    name, ts = m.worst_settle(t, {"vc": slow, "cmx": fast}, 0.01, ends={"vc": 0.8, "cmx": 1.2})
    assert name == "vc" and ts == pytest.approx(want, rel=1e-3)
    with pytest.raises(ValueError, match="zero"):
        m.worst_settle(t, {"a": t * 0}, 0.01)


def test_worst_settle_ends_must_name_every_signal():
    t = np.linspace(0, 20 * TAU, 4001)
    signals = {"vc": 1.2 * (1 - np.exp(-t / TAU)), "cmx": 0.8 * (1 - np.exp(-t / TAU))}
    with pytest.raises(ValueError, match="missing \\['cmx'\\]"):
        m.worst_settle(t, signals, 0.01, ends={"vc": 1.2})
    with pytest.raises(ValueError, match="extra \\['vx'\\]"):
        m.worst_settle(t, signals, 0.01, ends={"vc": 1.2, "cmx": 0.8, "vx": 0.9})
    with pytest.raises(ValueError):
        m.worst_settle(t, signals, 0.01, ends={"vc": 1.2, "cmx": float("nan")})
    with pytest.raises(ValueError):
        m.worst_settle(t, {"vc": signals["vc"], "cmx": signals["cmx"][:-1]}, 0.01)


# ---- phase margin ------------------------------------------------------------

def sweep(f_lo=1.0, f_hi=1e10, per_dec=50):
    n = int(round(math.log10(f_hi / f_lo) * per_dec)) + 1
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    return f, 2j * np.pi * f


def test_pm_two_pole_analytic():
    a, p1, p2 = 1000.0, 2 * np.pi * 1e3, 2 * np.pi * 1e6
    f, s = sweep()
    T = a / ((1 + s / p1) * (1 + s / p2))
    # |T| = 1 solved for x = w^2 in x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a^2 = 0
    x = max(r.real for r in np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a ** 2])
            if abs(r.imag) < 1e-12 and r.real > 0)
    wc = math.sqrt(x)
    pm_want = 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))
    r = m.phase_margin(f, T)
    assert r.stable and r.n_encirclements == 0
    assert r.pm_deg == pytest.approx(pm_want, abs=0.5)
    assert r.f_unity == pytest.approx(wc / (2 * np.pi), rel=0.01)
    assert 40 < pm_want < 70  # a case that tells 180 + phase from 90 + phase


def test_pm_integrator_loop():
    wu, p2 = 2 * np.pi * 1e6, 2 * np.pi * 2e6
    f, s = sweep()
    T = wu / s / (1 + s / p2)
    # |T| = 1 solved in w^2 (1 + w^2/p2^2) = wu^2
    x = max(r.real for r in np.roots([1 / p2 ** 2, 1.0, -wu ** 2]) if r.real > 0)
    wc = math.sqrt(x)
    pm_want = 90 - math.degrees(math.atan(wc / p2))
    r = m.phase_margin(f, T)
    assert r.stable and r.n_encirclements == 0
    assert r.pm_deg == pytest.approx(pm_want, abs=0.5)


def test_pm_three_pole_unstable():
    p = 2 * np.pi * 1e6
    f, s = sweep()
    r = m.phase_margin(f, 20.0 / (1 + s / p) ** 3)  # unstable above a gain of 8
    assert not r.stable
    assert r.pm_deg < 0
    assert r.n_encirclements == -2  # two closed-loop RHP poles
    r = m.phase_margin(f, 4.0 / (1 + s / p) ** 3)  # stable at a gain of 4
    assert r.stable and r.pm_deg > 0


def test_pm_open_loop_rhp_pole():
    k, a = 3.0, 2 * np.pi * 1e3
    f, s = sweep(0.01, 1e9)
    T = k / (s / a - 1)  # closed loop stable for k > 1
    pm_want = math.degrees(math.atan(math.sqrt(k * k - 1)))
    r = m.phase_margin(f, T, n_rhp_open=1)
    assert r.stable and r.n_encirclements == 1
    assert r.pm_deg == pytest.approx(pm_want, abs=0.5)
    r = m.phase_margin(f, T, n_rhp_open=0)  # same data, wrong open-loop count
    assert not r.stable
    assert r.pm_deg == pytest.approx(-pm_want, abs=0.5)
    # k < 1 leaves one RHP pole and no crossing, which is undecided
    with pytest.raises(ValueError, match="never crosses"):
        m.phase_margin(f, 0.5 / (s / a - 1), n_rhp_open=1)


def test_pm_positive_feedback_latch():
    f, s = sweep()
    r = m.phase_margin(f, -2.0 / (1 + s / (2 * np.pi * 1e3)))  # 1 + T has a RHP zero
    assert not r.stable and r.pm_deg <= 0 and r.n_encirclements == -1


def test_pm_below_unity_everywhere():
    f, s = sweep()
    r = m.phase_margin(f, 0.5 / (1 + s / (2 * np.pi * 1e3)))
    assert r.stable and r.pm_deg == 180.0 and math.isnan(r.f_unity)


def multi_crossing(phase_pts):
    """|T| crossing 1 three times at 10^4.6, 10^5.5 and 10^6.25 Hz, phase through phase_pts."""
    lf = np.linspace(0, 9, 901)
    lx = [0.0, 3.0, 5.0, 6.0, 9.0]
    xc = [4.6, 5.5, 6.25]
    lmag = np.interp(lf, lx, [2.0, 2.0, -0.5, 0.5, -5.5])
    ph = np.interp(lf, [0.0] + xc + [9.0], phase_pts)
    return 10 ** lf, 10 ** lmag * np.exp(1j * np.radians(ph)), 10 ** np.array(xc)


def test_pm_worst_crossing_both_orders():
    f, T, fc = multi_crossing([-10, -60, -90, -130, -170])
    r = m.phase_margin(f, T)
    assert r.stable and r.pm_deg == pytest.approx(50.0, abs=0.5)
    assert r.f_unity == pytest.approx(fc[2], rel=0.01)
    f, T, fc = multi_crossing([-10, -130, -90, -60, -20])
    r = m.phase_margin(f, T)
    assert r.stable and r.pm_deg == pytest.approx(50.0, abs=0.5)
    assert r.f_unity == pytest.approx(fc[0], rel=0.01)


def test_pm_undecided_raises():
    p = 2 * np.pi * 1e3
    f, s = sweep(1.0, 1e10)
    T = 1e4 / (1 + s / p)
    f2, s2 = sweep(p / (2 * np.pi), 1e10)
    T1 = 1e4 / (1 + s2 / p)  # sweep starts at the pole
    with pytest.raises(ValueError, match="undecided"):
        m.phase_margin(f2, T1)
    f3, s3 = sweep(1.0, 1e5)
    with pytest.raises(ValueError, match="undecided"):  # sweep ends above unity gain
        m.phase_margin(f3, 1e4 / (1 + s3 / p))
    with pytest.raises(ValueError, match="NaN"):
        T_nan = T.copy()
        T_nan[3] = np.nan
        m.phase_margin(f, T_nan)
    with pytest.raises(ValueError):
        m.phase_margin(f, T, n_rhp_open=-1)
    with pytest.raises(ValueError, match="differ in length"):
        m.phase_margin(f, T[:-1])


# ---- gain margin and peaking -------------------------------------------------

def three_pole(a, p):
    f, s = sweep()
    return f, a / np.prod([1 + s / pk for pk in p], axis=0)


def test_gain_margin_three_equal_poles():
    # three equal poles reach -180 deg at sqrt(3) p, where |T| = a / 8
    p = 2 * np.pi * 1e5
    f, T = three_pole(2.0, [p, p, p])
    assert m.gain_margin_db(f, T) == pytest.approx(20 * math.log10(8 / 2.0), abs=0.05)
    f, T = three_pole(4.0, [p, p, p])              # a factor of 2 costs 6 dB
    assert m.gain_margin_db(f, T) == pytest.approx(20 * math.log10(8 / 4.0), abs=0.05)


def test_gain_margin_two_poles_is_a_bound():
    # two poles never reach -180 deg: the figure is -20 log |T| at the top of the data
    f, s = sweep()
    T = 100 / ((1 + s / 2e3) * (1 + s / 2e6))
    assert m.gain_margin_db(f, T) == pytest.approx(-20 * math.log10(abs(T[-1])), rel=1e-9)


def test_gain_margin_takes_the_least_crossing():
    # the same loop with a second, higher -180 deg crossing: the lower |T| is not chosen
    p = 2 * np.pi * 1e5
    f, T = three_pole(2.0, [p, p, p])
    f2, T2 = three_pole(2.0, [p, p, p, 50 * p, 50 * p])
    assert m.gain_margin_db(f2, T2) < m.gain_margin_db(f, T) + 0.5


def test_peaking_known_second_order():
    # T = w0^2 / (s (s + 2 z w0)) closes to a second-order low pass: peak 1/(2 z sqrt(1 - z^2))
    f, s = sweep()
    w0 = 2 * np.pi * 1e5
    for z, want in ((0.3, 1 / (2 * 0.3 * math.sqrt(1 - 0.09))), (0.5, 1 / (2 * 0.5 * math.sqrt(0.75)))):
        T = w0 ** 2 / (s * (s + 2 * z * w0))
        assert m.peaking_db(f, T) == pytest.approx(20 * math.log10(want), abs=0.05)
    T = w0 ** 2 / (s * (s + 2 * 1.0 * w0))         # critically damped: no peak
    assert m.peaking_db(f, T) == pytest.approx(0.0, abs=0.01)


def test_margin_and_peaking_reject_garbled_data():
    f, s = sweep()
    T = 10 / (1 + s / 1e4)
    bad = T.copy()
    bad[5] = np.nan
    for fn in (m.gain_margin_db, m.peaking_db):
        with pytest.raises(ValueError):
            fn(f, bad)
        with pytest.raises(ValueError):
            fn(f[:-1], T)
        with pytest.raises(ValueError):
            fn(f[::-1], T)
    with pytest.raises(ValueError, match="undecided"):
        m.gain_margin_db(f, 1e9 / (1 + s / 1e4))   # |T| still above 1 at the top


# ---- signed magnitude of a complex transfer ---------------------------------

def test_gain_signed_known_and_swapped():
    assert m.gain_signed_db(1.0) == pytest.approx(0.0)
    assert m.gain_signed_db(0.5) == pytest.approx(-6.0206, abs=1e-3)      # a factor of 2
    assert m.gain_signed_db(2.0) == pytest.approx(6.0206, abs=1e-3)
    h = 1.12 * np.exp(-1j * math.radians(20))
    assert m.gain_signed_db(h) == pytest.approx(20 * math.log10(1.12), abs=1e-9)
    assert m.gain_signed_db(h.conjugate()) == pytest.approx(20 * math.log10(1.12), abs=1e-9)
    assert m.gain_signed_db(-h) == m.GAIN_FLOOR_DB                        # outputs swapped
    assert m.gain_signed_db(-h.conjugate()) == m.GAIN_FLOOR_DB
    assert m.gain_signed_db(np.exp(1j * math.radians(91))) == m.GAIN_FLOOR_DB
    assert m.gain_signed_db(np.exp(-1j * math.radians(89))) == pytest.approx(0.0, abs=1e-9)
    assert m.gain_signed_db(0) == m.GAIN_FLOOR_DB
    for bad in (float("nan"), complex(1, float("inf")), "x", None):
        with pytest.raises(ValueError):
            m.gain_signed_db(bad)


# ---- two-tone IM3 -------------------------------------------------------------

def _two_tone(a1, a2, p_lo, p_hi, fb=200e3, m1=5, m2=6, n=8, jitter=False):
    t = np.linspace(0, n / fb, 64 * n * 8 + 1)
    if jitter:
        t = np.sort(np.concatenate([t, t[1:-1] + 0.3 * (t[1] - t[0])]))
    w = 2 * np.pi * fb
    y = (a1 * np.sin(m1 * w * t) + a2 * np.sin(m2 * w * t + 0.4)
         + p_lo * np.sin((2 * m1 - m2) * w * t + 1.0) + p_hi * np.sin((2 * m2 - m1) * w * t))
    return t, y


def test_im3_known_products():
    t, y = _two_tone(1.0, 1.0, 1e-3, 0.0)
    assert m.im3_dbc(t, y, 200e3, 5, 6, 8) == pytest.approx(-60.0, abs=0.05)
    t, y = _two_tone(1.0, 1.0, 0.0, 2e-3, jitter=True)
    assert m.im3_dbc(t, y, 200e3, 5, 6, 8) == pytest.approx(-53.98, abs=0.05)


def test_im3_from_a_cubic():
    # y = x + a x^3 on two equal tones of amplitude A: each product is 3 a A^3 / 4
    fb, a, amp = 200e3, 0.01, 1.0
    t = np.linspace(0, 8 / fb, 8 * 512 + 1)
    x = amp * (np.sin(5 * 2 * np.pi * fb * t) + np.sin(6 * 2 * np.pi * fb * t))
    y = x + a * x ** 3
    tone = amp + a * (3 * amp ** 3 / 4 + 3 * amp ** 3 / 2)
    want = 20 * np.log10(0.75 * a * amp ** 3 / tone)
    assert m.im3_dbc(t, y, fb, 5, 6, 8) == pytest.approx(want, abs=0.05)


@pytest.mark.parametrize("order", [(1.0, 0.5), (0.5, 1.0)])
def test_im3_worst_both_orders(order):
    # the products over the smaller tone, whichever tone is smaller, and the larger product
    t, y = _two_tone(order[0], order[1], 1e-3, 4e-3)
    assert m.im3_dbc(t, y, 200e3, 5, 6, 8) == pytest.approx(20 * np.log10(4e-3 / 0.5), abs=0.05)
    t, y = _two_tone(order[0], order[1], 4e-3, 1e-3)
    assert m.im3_dbc(t, y, 200e3, 5, 6, 8) == pytest.approx(20 * np.log10(4e-3 / 0.5), abs=0.05)


def test_im3_factor_two_is_seen():
    t, y = _two_tone(1.0, 1.0, 1e-3, 0.0)
    t2, y2 = _two_tone(1.0, 1.0, 2e-3, 0.0)
    d = m.im3_dbc(t2, y2, 200e3, 5, 6, 8) - m.im3_dbc(t, y, 200e3, 5, 6, 8)
    assert d == pytest.approx(6.02, abs=0.05)


def test_im3_rejects():
    t, y = _two_tone(1.0, 0.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        m.im3_dbc(t, y, 200e3, 5, 6, 8)                 # one tone missing
    t, y = _two_tone(1.0, 1.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        m.im3_dbc(t, y, 200e3, 6, 5, 8)                 # tones in the wrong order
    with pytest.raises(ValueError):
        m.im3_dbc(t, y, 200e3, 5, 6, 20)                # longer than the record
    y_bad = y.copy()
    y_bad[10] = np.nan
    with pytest.raises(ValueError):
        m.im3_dbc(t, y_bad, 200e3, 5, 6, 8)
    with pytest.raises(ValueError):
        m.im3_dbc(t[:-5], y, 200e3, 5, 6, 8)            # ragged


def test_spectrum_db_known_tone():
    t = np.linspace(0, 4 / 200e3, 4 * 512 + 1)
    y = 2e-6 * np.sin(2 * np.pi * 1e6 * t) + 1e-9 * np.sin(2 * np.pi * 1.4e6 * t)
    f, db = m.spectrum_db(t, y, 200e3, 4)
    k = int(np.argmin(np.abs(f - 1e6)))
    assert f[k] == pytest.approx(1e6)
    assert db[k] == pytest.approx(20 * np.log10(2e-6), abs=0.01)        # peak, not half of it
    j = int(np.argmin(np.abs(f - 1.4e6)))
    assert db[j] == pytest.approx(20 * np.log10(1e-9), abs=0.1)
    with pytest.raises(ValueError):
        m.spectrum_db(t, y, 200e3, 40)

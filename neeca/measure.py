# ==============================================================================
# measure.py                              response figures from simulator output
# ==============================================================================

from __future__ import annotations

import math
from collections import namedtuple
from typing import Callable, Mapping, Sequence

import numpy as np

RIPPLE_DB     = 0.5      # edge level below G_max
GMAX_SPAN     = 1.5      # G_max searched below 1.5 f_target
RIPPLE_FLOOR  = 100.0    # ripple searched from f_target / 100
ATTEN_RATIO   = 3.0      # attenuation read at 3 x edge
GAIN_FLOOR_DB = -120.0   # gain more than 90 deg off the input


# ---- input checks ------------------------------------------------------------

# Every figure below raises ValueError on missing, garbled or too short data, so a broken
# simulation never yields a number.

def _real_1d(x, name: str, n_min: int = 1) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < n_min:
        raise ValueError(f"{name}: {a.size} points, need at least {n_min}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or inf")
    return a


def _complex_1d(x, name: str, n_min: int = 1) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < n_min:
        raise ValueError(f"{name}: {a.size} points, need at least {n_min}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or inf")
    return a


def _scalar(x, name: str, positive: bool = False) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite: {v}")
    if positive and v <= 0:
        raise ValueError(f"{name}: must be > 0, got {v}")
    return v


def _freq_axis(f, name: str = "f", n_min: int = 3) -> np.ndarray:
    f = _real_1d(f, name, n_min)
    if np.any(f <= 0):
        raise ValueError(f"{name}: frequencies must be > 0")
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{name}: frequencies must rise strictly")
    return f


def _freq_gain(f, g_db):
    f = _freq_axis(f)
    g = _real_1d(g_db, "g_db")
    if g.shape != f.shape:
        raise ValueError(f"f and g_db differ in length ({f.size} vs {g.size})")
    return f, g


def _time_axis(t, y, ty_names=("t", "y"), n_min: int = 2):
    t = _real_1d(t, ty_names[0], n_min)
    y = _real_1d(y, ty_names[1], n_min)
    if y.shape != t.shape:
        raise ValueError(f"{ty_names[0]} and {ty_names[1]} differ in length ({t.size} vs {y.size})")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{ty_names[0]}: time must not fall")
    if not t[-1] > t[0]:
        raise ValueError(f"{ty_names[0]}: zero time span")
    return t, y


# ---- AC response -------------------------------------------------------------

def gain_db(f, i_out_complex, i_in=1.0) -> np.ndarray:
    """Gain 20 log10 |i_out / i_in| (dB) at each frequency.

    i_in is a scalar (the AC source magnitude, 1 A by default) or an array like i_out. A zero
    input or output current raises ValueError, since its gain is not a finite number.
    """
    f = _freq_axis(f, n_min=1)
    y = _complex_1d(i_out_complex, "i_out", 1)
    if y.shape != f.shape:
        raise ValueError(f"f and i_out differ in length ({f.size} vs {y.size})")
    x = np.asarray(i_in, dtype=complex)
    if x.ndim == 0:
        x = np.full_like(y, complex(x))
    x = _complex_1d(x, "i_in", 1)
    if x.shape != y.shape:
        raise ValueError(f"i_in and i_out differ in length ({x.size} vs {y.size})")
    if np.any(x == 0):
        raise ValueError("i_in: zero input current")
    if np.any(y == 0):
        raise ValueError("i_out: zero output current, gain is -inf")
    return 20.0 * np.log10(np.abs(y / x))


def g_max(f, g_db, f_target) -> float:
    """G_max (dB), the highest gain at frequencies below 1.5 f_target."""
    f, g = _freq_gain(f, g_db)
    ft = _scalar(f_target, "f_target", positive=True)
    below = f < GMAX_SPAN * ft
    if not np.any(below):
        raise ValueError(f"no data below 1.5*f_target = {GMAX_SPAN * ft:g} Hz")
    return float(np.max(g[below]))


def ripple_edge(f, g_db, f_target) -> float:
    """Ripple-band edge (Hz), the highest frequency with gain >= G_max - 0.5 dB.

    The crossing is interpolated linearly in gain against log f between the last point at or
    above the threshold and the next one. A gain still above the threshold at the last point
    raises ValueError, because the edge is not within the data.
    """
    f, g = _freq_gain(f, g_db)
    threshold = g_max(f, g, f_target) - RIPPLE_DB
    above = np.nonzero(g >= threshold)[0]
    i = int(above[-1])
    if i == f.size - 1:
        raise ValueError(
            f"gain is still >= G_max - {RIPPLE_DB} dB at the last frequency {f[-1]:g} Hz: "
            "no ripple-band edge within the data")
    x0, x1 = math.log(f[i]), math.log(f[i + 1])
    frac = (threshold - g[i]) / (g[i + 1] - g[i])
    return float(math.exp(x0 + frac * (x1 - x0)))


def _check_edge(f, edge) -> float:
    e = _scalar(edge, "edge", positive=True)
    if e < f[0] or e > f[-1]:
        raise ValueError(f"edge {e:g} Hz lies outside the data [{f[0]:g}, {f[-1]:g}] Hz")
    return e


def ripple_db(f, g_db, f_target, edge) -> float:
    """Ripple (dB), G_max less the lowest gain over the points with f_target/100 <= f <= edge."""
    f, g = _freq_gain(f, g_db)
    ft = _scalar(f_target, "f_target", positive=True)
    e = _check_edge(f, edge)
    band = (f >= ft / RIPPLE_FLOOR) & (f <= e * (1 + 1e-12))
    if not np.any(band):
        raise ValueError(
            f"no data point between f_target/100 = {ft / RIPPLE_FLOOR:g} Hz and the edge {e:g} Hz")
    return float(g_max(f, g, ft) - np.min(g[band]))


def atten_db(f, g_db, f_target, edge) -> float:
    """Attenuation (dB), G_max less the gain at 3 x edge, interpolated linearly against log f."""
    f, g = _freq_gain(f, g_db)
    e = _scalar(edge, "edge", positive=True)
    f3 = ATTEN_RATIO * e
    if f3 < f[0] or f3 > f[-1]:
        raise ValueError(f"3*edge = {f3:g} Hz lies outside the data [{f[0]:g}, {f[-1]:g}] Hz")
    g3 = float(np.interp(math.log(f3), np.log(f), g))
    return float(g_max(f, g, f_target) - g3)


def ac_figures(f, g_db, f_target) -> dict:
    """edge_hz, err_pct (100 |edge - f_target| / f_target), ripple_db, atten_db and gmax_db."""
    ft = _scalar(f_target, "f_target", positive=True)
    edge = ripple_edge(f, g_db, ft)
    return {
        "edge_hz":   edge,
        "err_pct":   100.0 * abs(edge - ft) / ft,
        "ripple_db": ripple_db(f, g_db, ft, edge),
        "atten_db":  atten_db(f, g_db, ft, edge),
        "gmax_db":   g_max(f, g_db, ft),
    }


# ---- code search -------------------------------------------------------------

def search_code(edge_of_code: Callable[[int], float], f_target, bits: int = 8):
    """Code whose ripple-band edge is nearest f_target, for an edge that rises with code.

    The search narrows a bracket lo < hi with edge(lo) <= f_target < edge(hi); lo = 0 and
    hi = 2**bits stand for the ends and are never evaluated. The first code tried is the mid
    code. Each next one is where a straight line puts f_target: through the bracket's two
    evaluated ends, else through the last two codes tried, else through the one code tried
    and the origin, since the edge goes as the code. It is rounded and held one code inside
    the bracket, and a step that leaves more than half of the bracket is followed by a
    halving, so the bracket at least halves every second code tried. When hi = lo + 1, the
    bracket's codes and their outer neighbours lo - 1 and hi + 1 are run too, and the code of
    the nearest edge among all codes run wins, ties to the lower code; so a carry whose edge
    steps back is taken from whichever side is nearer. For an edge that rises with the code
    this is the code of a binary search from the MSB down, found from about half as many
    codes. Each code is evaluated once at most. An exception from
    edge_of_code propagates with a note naming the code. Returns (code, edge, {code: edge}).
    """
    ft = _scalar(f_target, "f_target", positive=True)
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    bits = int(bits)
    top = (1 << bits) - 1
    edges: dict[int, float] = {}

    def edge(c: int) -> float:
        if c not in edges:
            try:
                e = edge_of_code(c)
            except Exception as exc:
                exc.add_note(f"search_code: while evaluating code {c}")
                raise
            try:
                e = float(e)
            except (TypeError, ValueError):
                raise ValueError(f"edge of code {c} is not a number: {e!r}") from None
            if not math.isfinite(e):
                raise ValueError(f"edge of code {c} is not finite: {e}")
            edges[c] = e
        return edges[c]

    def aim(lo: int, hi: int) -> int | None:
        """Code of the straight line's crossing, or None where no line is drawn."""
        pts = [(c, edges[c]) for c in (lo, hi) if 1 <= c <= top]
        if len(pts) == 1:
            pts = [(c, edges[c]) for c in list(edges)[-2:]] if len(edges) > 1 else [(0, 0.0)] + pts
        (c0, e0), (c1, e1) = sorted(pts)
        if not e1 > e0:
            return None
        x = c0 + (ft - e0) * (c1 - c0) / (e1 - e0)
        return int(round(x)) if math.isfinite(x) else None

    # bracket
    lo, hi = 0, top + 1
    trial, halve = 1 << (bits - 1), False
    while hi - lo > 1:
        width = hi - lo
        if edge(trial) <= ft:
            lo = trial
        else:
            hi = trial
        if hi - lo <= 1:
            break
        guess = None if halve else aim(lo, hi)
        trial = (lo + hi) // 2 if guess is None else min(max(guess, lo + 1), hi - 1)
        halve = guess is not None and 2 * (hi - lo) > width

    # nearest edge
    for c in (lo - 1, lo, hi, hi + 1):
        if 1 <= c <= top:
            edge(c)
    best = min(edges, key=lambda c: (abs(edges[c] - ft), c))
    return best, edges[best], dict(edges)


# ---- transient tone ----------------------------------------------------------

def _coherent_spectrum(t, y, f0, n_periods):
    """One-sided spectrum X[k] = (1/N) sum y_n exp(-j 2 pi k n / N) of the last n_periods
    periods of f0, resampled uniformly at 2**k >= 64 points a period, so that harmonic h lands
    on bin h * n_periods. Returns (X, start time of the window)."""
    t, y = _time_axis(t, y)
    f0 = _scalar(f0, "f0", positive=True)
    if int(n_periods) != n_periods or n_periods < 1:
        raise ValueError(f"n_periods must be a positive integer, got {n_periods!r}")
    n_periods = int(n_periods)
    span = n_periods / f0
    t0 = t[-1] - span
    if t0 < t[0] - 1e-9 * span:
        raise ValueError(
            f"data spans {t[-1] - t[0]:g} s, shorter than {n_periods} periods of {f0:g} Hz ({span:g} s)")
    t0 = max(t0, t[0])

    # uniform grid
    per_period = np.count_nonzero(t >= t0) / n_periods
    m = 64
    while m < per_period and m < 16384:
        m *= 2
    n = n_periods * m
    uniform = t0 + np.arange(n) * (span / n)
    x = np.fft.rfft(np.interp(uniform, t, y)) / n
    return x, t0


def fundamental(t, y, f0, n_periods) -> complex:
    """Complex peak amplitude c of f0 over the last n_periods periods, such that
    y ~ Re(c exp(j 2 pi f0 t)) with t the absolute time (A sin(2 pi f0 t) gives c = -jA).
    t may be non-uniform, as ngspice writes it."""
    x, t0 = _coherent_spectrum(t, y, f0, n_periods)
    k = int(n_periods)
    return complex(2.0 * x[k] * np.exp(-2j * np.pi * float(f0) * t0))


def spectrum_db(t, y, f0, n_periods):
    """(f, 20 log10 of each bin's peak amplitude) of the coherent spectrum over the last
    n_periods periods of f0, for a record's plot; empty bins read -600 dB."""
    x, _ = _coherent_spectrum(t, y, f0, n_periods)
    f = np.arange(x.size) * float(f0) / int(n_periods)
    return f, 20.0 * np.log10(np.maximum(2.0 * np.abs(x), 1e-30))


def hd3_dbc(t, y, f0, n_periods) -> float:
    """HD3 (dBc), 20 log10(|H3| / |H1|) from the coherent spectrum. An exactly zero H3 gives
    -inf and a zero H1 raises."""
    x, _ = _coherent_spectrum(t, y, f0, n_periods)
    k = int(n_periods)
    h1, h3 = abs(x[k]), abs(x[3 * k])
    if h1 == 0:
        raise ValueError("no fundamental in the window")
    if h3 == 0:
        return float("-inf")
    return float(20.0 * math.log10(h3 / h1))


def im3_dbc(t, y, f_base, m1, m2, n_periods) -> float:
    """Two-tone IM3 (dBc) of tones at m1 f_base and m2 f_base (m1 < m2 < 2 m1), from the
    coherent spectrum over the last n_periods periods of f_base: the larger product at
    2 f1 - f2 or 2 f2 - f1 over the smaller tone, 20 log10. A tone missing (below 1e-3 of the
    other) raises; exactly zero products give -inf."""
    for name, m in (("m1", m1), ("m2", m2)):
        if int(m) != m or m < 1:
            raise ValueError(f"{name} must be a positive integer, got {m!r}")
    m1, m2 = int(m1), int(m2)
    if not m1 < m2 < 2 * m1:
        raise ValueError(f"tones {m1} and {m2} x f_base: need m1 < m2 < 2 m1")
    x, _ = _coherent_spectrum(t, y, f_base, n_periods)
    k = int(n_periods)
    if (2 * m2 - m1) * k >= x.size:
        raise ValueError("the upper product lies above the spectrum's top")
    tones = [abs(x[m1 * k]), abs(x[m2 * k])]
    prods = [abs(x[(2 * m1 - m2) * k]), abs(x[(2 * m2 - m1) * k])]
    if min(tones) <= 1e-3 * max(tones) or max(tones) == 0:
        raise ValueError("a tone is missing from the window")
    if max(prods) == 0:
        return float("-inf")
    return float(20.0 * math.log10(max(prods) / min(tones)))


def _tone_pair(t, i_out, t_in, i_in, f0, n_periods):
    c_out = fundamental(t, i_out, f0, n_periods)
    c_in = fundamental(t_in, i_in, f0, n_periods)
    if c_in == 0:
        raise ValueError("input tone has zero amplitude")
    return c_out, c_in


def gain_tone_db(t, i_out, t_in, i_in, f0, n_periods) -> float:
    """Tone gain (dB), 20 log10 |c_out / c_in| of the fundamentals, each taken over the last
    n_periods periods of its own record, or GAIN_FLOOR_DB where the output's phase is more
    than 90 deg from the input's (a swapped output pair)."""
    c_out, c_in = _tone_pair(t, i_out, t_in, i_in, f0, n_periods)
    return gain_signed_db(c_out / c_in)


def gain_signed_db(h) -> float:
    """20 log10 |h| of a complex gain h, or GAIN_FLOOR_DB where its phase is more than 90 deg
    from zero (Re(h) < 0: a swapped output pair) or h is zero."""
    try:
        h = complex(h)
    except (TypeError, ValueError):
        raise ValueError(f"gain: not a number: {h!r}") from None
    if not (math.isfinite(h.real) and math.isfinite(h.imag)):
        raise ValueError(f"gain: not finite: {h}")
    if h.real < 0 or h == 0:
        return GAIN_FLOOR_DB
    return float(max(20.0 * math.log10(abs(h)), GAIN_FLOOR_DB))


def phase_tone_deg(t, i_out, t_in, i_in, f0, n_periods) -> float:
    """Phase (deg, -180 to 180) of the output's fundamental against the input's."""
    c_out, c_in = _tone_pair(t, i_out, t_in, i_in, f0, n_periods)
    if c_out == 0:
        raise ValueError("output tone has zero amplitude, its phase is undefined")
    return float(math.degrees(np.angle(c_out * c_in.conjugate())))


# ---- power, noise, offset ----------------------------------------------------

def mean_power_mw(t, i_supply, vdd, t0, t1) -> float:
    """Supply power (mW), vdd times |mean of i_supply over [t0, t1]|.

    The mean is a trapezoid integral over the time points, with the current interpolated at t0
    and t1. The magnitude is taken, so ngspice's i(vdd) (negative for a supply delivering
    power) may be passed as it is.
    """
    t, i = _time_axis(t, i_supply, ("t", "i_supply"))
    v = _scalar(vdd, "vdd", positive=True)
    a, b = _scalar(t0, "t0"), _scalar(t1, "t1")
    if not b > a:
        raise ValueError(f"empty window: t0 = {a:g} s, t1 = {b:g} s")
    if a < t[0] or b > t[-1]:
        raise ValueError(f"window [{a:g}, {b:g}] s is not inside the data [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    ii = np.concatenate(([np.interp(a, t, i)], i[inside], [np.interp(b, t, i)]))
    mean = np.trapezoid(ii, tt) / (b - a)
    return float(v * abs(mean) * 1e3)


def dynamic_range_db(f, psd_out, f_lo, f_hi, i_peak) -> float:
    """Dynamic range (dB), 20 log10((i_peak / sqrt 2) / i_rms), with i_rms from the output noise
    PSD (A^2/Hz) integrated over [f_lo, f_hi] by the trapezoid rule in linear frequency.

    ngspice's onoise_spectrum is a density per root hertz, so it must be squared first.
    """
    f = _freq_axis(f, n_min=2)
    s = _real_1d(psd_out, "psd_out", 2)
    if s.shape != f.shape:
        raise ValueError(f"f and psd_out differ in length ({f.size} vs {s.size})")
    if np.any(s < 0):
        raise ValueError("psd_out: negative power density (pass A^2/Hz, not A/sqrt(Hz) of a sign)")
    lo, hi = _scalar(f_lo, "f_lo", positive=True), _scalar(f_hi, "f_hi", positive=True)
    ip = _scalar(i_peak, "i_peak", positive=True)
    if not hi > lo:
        raise ValueError(f"empty band: f_lo = {lo:g} Hz, f_hi = {hi:g} Hz")
    if lo < f[0] * (1 - 1e-12) or hi > f[-1] * (1 + 1e-12):
        raise ValueError(f"band [{lo:g}, {hi:g}] Hz is not inside the data [{f[0]:g}, {f[-1]:g}] Hz")
    inside = (f > lo) & (f < hi)
    ff = np.concatenate(([lo], f[inside], [hi]))
    ss = np.concatenate(([np.interp(lo, f, s)], s[inside], [np.interp(hi, f, s)]))
    power = float(np.trapezoid(ss, ff))
    if power <= 0:
        raise ValueError("zero noise in the band")
    return float(20.0 * math.log10((ip / math.sqrt(2.0)) / math.sqrt(power)))


def offset_pct(i_diff_dc, i_full_scale):
    """Offset (%), 100 i_diff_dc / i_full_scale with its sign."""
    fs = _scalar(i_full_scale, "i_full_scale")
    if fs == 0:
        raise ValueError("i_full_scale is zero")
    d = np.asarray(i_diff_dc, dtype=float)
    if not np.all(np.isfinite(d)):
        raise ValueError("i_diff_dc: contains NaN or inf")
    r = 100.0 * d / fs
    return float(r) if r.ndim == 0 else r


def triode_margin(vgs, vth, vds):
    """Triode margin (V), vgs - vth - vds. It is positive while the device stays in triode."""
    arrays = [np.asarray(v, dtype=float) for v in (vgs, vth, vds)]
    for name, a in zip(("vgs", "vth", "vds"), arrays):
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name}: contains NaN or inf")
    r = arrays[0] - arrays[1] - arrays[2]
    return float(r) if r.ndim == 0 else r


# ---- settling and worst cases ------------------------------------------------

def settle_time(t, y, y_end, tol, t_end=None) -> float:
    """Settling time (s), after which |y - y_end| <= tol holds to the end of the data.

    The last exit from the band is interpolated linearly. A signal inside the band throughout
    gives t[0], and one still outside at the last point gives the run length (t_end if given,
    else t[-1]).
    """
    t, y = _time_axis(t, y)
    ye = _scalar(y_end, "y_end")
    tl = _scalar(tol, "tol", positive=True)
    end = t[-1] if t_end is None else _scalar(t_end, "t_end")
    if end < t[-1]:
        raise ValueError(f"t_end = {end:g} s is before the last data point {t[-1]:g} s")
    outside = np.nonzero(np.abs(y - ye) > tl)[0]
    if outside.size == 0:
        return float(t[0])
    k = int(outside[-1])
    if k == t.size - 1:
        return float(end)
    level = ye + tl if y[k] > ye else ye - tl
    frac = (level - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + frac * (t[k + 1] - t[k]))


def worst(values, pick: str = "max"):
    """(key, value) of the largest (pick="max") or smallest (pick="min") of several figures.

    values is a mapping or a sequence (keys are then indices), and ties go to the first.
    """
    if pick not in ("max", "min"):
        raise ValueError(f"pick must be 'max' or 'min', got {pick!r}")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick the worst from")
    checked = [(k, _scalar(v, f"value {k!r}")) for k, v in items]
    sign = 1.0 if pick == "max" else -1.0
    best = checked[0]
    for k, v in checked[1:]:
        if sign * v > sign * best[1]:
            best = (k, v)
    return best


def worst_settle(t, signals: Mapping[str, Sequence[float]], tol_rel, t_end=None, ends=None):
    """(name, time) of the latest settling over several signals of one run.

    Each signal settles to its end value (ends[name], else its last sample) within
    tol_rel |end value|. ends must name exactly the signals. A zero end value raises, because
    a relative band has no width there.
    """
    if not signals:
        raise ValueError("no signals")
    r = _scalar(tol_rel, "tol_rel", positive=True)
    if ends is not None and set(ends) != set(signals):
        missing = sorted(set(signals) - set(ends))
        extra = sorted(set(ends) - set(signals))
        raise ValueError(f"ends do not match the signals (missing {missing}, extra {extra})")
    times = {}
    for name, y in signals.items():
        y = _real_1d(y, name, 2)
        ye = y[-1] if ends is None else _scalar(ends[name], f"end of {name}")
        if ye == 0:
            raise ValueError(f"{name}: end value is zero, relative tolerance undefined")
        times[name] = settle_time(t, y, ye, r * abs(ye), t_end)
    return worst(times, "max")


def start_time(t, y, y_op, tol_rel, t_full) -> float:
    """Start time (s) after t_full, the time the supply is up, after which y stays within
    tol_rel |y_op| of its operating point y_op to the end of the data.

    A run still outside the band at its last point gives its length after t_full, and one
    settled before t_full gives 0. y_op may not be zero, and t_full must lie inside the data.
    """
    t, y = _time_axis(t, y)
    yo = _scalar(y_op, "y_op")
    if yo == 0:
        raise ValueError("y_op is zero, relative tolerance undefined")
    r = _scalar(tol_rel, "tol_rel", positive=True)
    tf = _scalar(t_full, "t_full")
    if not t[0] <= tf < t[-1]:
        raise ValueError(f"t_full = {tf:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return max(0.0, settle_time(t, y, yo, r * abs(yo)) - tf)


# ---- loop stability ----------------------------------------------------------

PhaseMargin = namedtuple("PhaseMargin", "pm_deg f_unity stable n_encirclements")
PhaseMargin.__doc__ = """pm_deg (180 if |T| < 1 everywhere, negative for an unstable closed
loop), f_unity (Hz, NaN if none), stable, n_encirclements (counter-clockwise, of -1)."""

_NEAR_DEG = 30.0        # low-end phase window


def phase_margin(f, T, n_rhp_open: int = 0) -> PhaseMargin:
    """Phase margin of a loop from its return ratio T(j 2 pi f), closed loop 1 / (1 + T).

    Stability follows Nyquist. The angle of 1 + T is unwrapped over the data (about 20 points
    a decade or more), mirrored for negative frequencies, and the contour closed at both ends.
    At the low end, T below unity or within 30 deg of the real axis is taken to reach the real
    axis at DC, and T above unity near -90 (+90) deg is taken as K/s with K > 0 (K < 0), closed
    through the positive (negative) real axis. Any other low end, or |T| >= 1 at the highest
    frequency, raises ValueError as undecided. The closed loop has n_rhp_open - N_ccw
    right-half-plane poles and is stable only with none.

    The margin is 180 deg plus the phase of T at each unity-gain crossing (interpolated in
    log f, wrapped into (-180, 180]), the smallest one taken, and made negative for an
    unstable loop. A loop that never crosses unity gives 180 deg if it is stable and below
    unity everywhere, and raises otherwise.
    """
    f = _freq_axis(f)
    T = _complex_1d(T, "T", 3)
    if T.shape != f.shape:
        raise ValueError(f"f and T differ in length ({f.size} vs {T.size})")
    if int(n_rhp_open) != n_rhp_open or n_rhp_open < 0:
        raise ValueError(f"n_rhp_open must be a non-negative integer, got {n_rhp_open!r}")
    w = 1.0 + T
    if np.any(w == 0):
        raise ValueError("T passes through -1: marginal loop")
    phi = np.unwrap(np.angle(w))
    two_pi = 2.0 * math.pi

    # closing the contour
    mag = np.abs(T)
    a0 = math.degrees(float(np.angle(T[0])))
    if mag[0] < 1.0:
        phi_dc = two_pi * round(phi[0] / two_pi)
    elif min(abs(a0), 180.0 - abs(a0)) < _NEAR_DEG:
        phi_dc = math.pi * round(phi[0] / math.pi)
    elif abs(a0 + 90.0) < _NEAR_DEG:
        phi_dc = two_pi * round(phi[0] / two_pi)
    elif abs(a0 - 90.0) < _NEAR_DEG:
        phi_dc = math.pi + two_pi * round((phi[0] - math.pi) / two_pi)
    else:
        raise ValueError(
            f"undecided: T at the lowest frequency {f[0]:g} Hz is |T| = {mag[0]:.3g} at {a0:.1f} deg, "
            "neither near the real axis nor integrator-like; extend the sweep down")
    if mag[-1] >= 1.0:
        raise ValueError(
            f"undecided: |T| = {mag[-1]:.3g} >= 1 at the highest frequency {f[-1]:g} Hz; extend the sweep up")
    phi_inf = two_pi * round(phi[-1] / two_pi)
    n_ccw = int(round((phi_inf - phi_dc) / math.pi))
    stable = (n_rhp_open - n_ccw) == 0

    # unity-gain crossings
    lm = np.log(mag)
    x = np.log(f)
    ph = np.degrees(np.unwrap(np.angle(T)))
    crossings = []
    for i in range(f.size - 1):
        if lm[i] == 0.0 or ((lm[i] > 0) != (lm[i + 1] > 0) and lm[i + 1] != 0.0):
            frac = 0.0 if lm[i] == 0.0 else lm[i] / (lm[i] - lm[i + 1])
            xc = x[i] + frac * (x[i + 1] - x[i])
            pc = ph[i] + frac * (ph[i + 1] - ph[i])
            margin = 180.0 + pc
            margin = -((-margin + 180.0) % 360.0 - 180.0)
            crossings.append((math.exp(xc), margin))
    if not crossings:
        if stable and np.all(mag < 1.0):
            return PhaseMargin(180.0, float("nan"), True, n_ccw)
        raise ValueError("undecided: |T| never crosses 1 within the data")
    fc, pm = min(crossings, key=lambda c: c[1])
    if not stable:
        pm = -abs(pm)
    return PhaseMargin(float(pm), float(fc), bool(stable), n_ccw)


def gain_margin_db(f, T) -> float:
    """Gain margin (dB): the least -20 log10 |T| where T crosses the negative real axis with
    |T| < 1, the phase unwrapped from the lowest frequency. With no such crossing in the data
    the figure is -20 log10 |T| at the highest frequency, a lower bound of the margin."""
    f = _freq_axis(f)
    T = _complex_1d(T, "T", 3)
    if T.shape != f.shape:
        raise ValueError(f"f and T differ in length ({f.size} vs {T.size})")
    if np.any(T == 0):
        raise ValueError("T is zero at some frequency")
    ph = np.degrees(np.unwrap(np.angle(T)))
    lm = np.log10(np.abs(T))
    x = np.log(f)
    margins = []
    for i in range(f.size - 1):
        for k in range(int(np.floor(min(ph[i], ph[i + 1]) / 360.0)) - 1,
                       int(np.ceil(max(ph[i], ph[i + 1]) / 360.0)) + 1):
            level = -180.0 + 360.0 * k
            if (ph[i] - level) * (ph[i + 1] - level) < 0 or ph[i] == level:
                frac = 0.0 if ph[i] == level else (level - ph[i]) / (ph[i + 1] - ph[i])
                g = lm[i] + frac * (lm[i + 1] - lm[i])
                if g < 0:
                    margins.append(-20.0 * g)
    if margins:
        return float(min(margins))
    if lm[-1] >= 0:
        raise ValueError("undecided: |T| >= 1 at the highest frequency; extend the sweep up")
    return float(-20.0 * lm[-1])


def peaking_db(f, T) -> float:
    """Closed-loop peaking (dB): the highest |T / (1 + T)| over its value at the lowest
    frequency."""
    f = _freq_axis(f)
    T = _complex_1d(T, "T", 3)
    if T.shape != f.shape:
        raise ValueError(f"f and T differ in length ({f.size} vs {T.size})")
    if np.any(1.0 + T == 0):
        raise ValueError("T passes through -1: marginal loop")
    h = np.abs(T / (1.0 + T))
    if h[0] == 0:
        raise ValueError("T is zero at the lowest frequency")
    return float(20.0 * math.log10(np.max(h) / h[0]))

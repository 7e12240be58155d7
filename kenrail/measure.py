"""Measurements on kenrail bench data."""

import argparse
import math
import os
import sys

import numpy as np

__all__ = [
    "MeasureError",
    "fail",
    "read_wrdata",
    "loop_gain",
    "margins",
    "final_value",
    "settling_time",
    "deviation",
    "peak_to_peak",
    "ringing",
    "overshoot",
    "main",
]

# injection tolerance (Vi AC 1 in run 1, Ii AC 1 in run 2)
_INJECTION_TOL = 1e-6
# largest phase step that still unwraps
_MAX_PHASE_STEP_DEG = 120.0


class MeasureError(Exception):
    """A measurement that cannot be made; the message is one line, without the ERROR: prefix."""


# ---------------------------------------------------------------------------------------------
# reading wrdata files
# ---------------------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Format: one header line of vector names, the scale first (``frequency`` or ``time``), then
    whitespace-separated rows of numbers. A complex vector takes two adjacent columns with the
    same name (real part, then imaginary part) and is returned as one complex array.

    Returns a dict {name: numpy array} in file order; the first entry is the scale. Names keep
    the case of the file; ``column()`` looks them up without regard to case.

    Raises MeasureError on a missing or empty file, a header that is missing or repeats a name,
    a row with the wrong number of fields or a field that is not a number, a non-finite value
    (nan, inf), a file with no data rows, or a scale that decreases.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, "r", encoding="utf-8", errors="strict") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read ({exc.__class__.__name__})") from None

    numbered = [(i + 1, line.split()) for i, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header_line, header = numbered[0]
    if all(_is_number(tok) for tok in header):
        raise MeasureError(f"{path}: line {header_line}: no header of vector names "
                           "(the deck needs 'set wr_vecnames')")
    bad = [tok for tok in header if _is_number(tok)]
    if bad:
        raise MeasureError(f"{path}: line {header_line}: garbled header (number '{bad[0]}' "
                           "among the vector names)")

    # group the header
    # A name repeated in the next column is a complex vector.
    groups = []  # (name, first column, width)
    col = 0
    while col < len(header):
        name = header[col]
        width = 2 if col + 1 < len(header) and header[col + 1] == name else 1
        groups.append((name, col, width))
        col += width
    seen = set()
    for name, _, _ in groups:
        key = name.lower()
        if key in seen:
            if key == groups[0][0].lower():
                raise MeasureError(f"{path}: the scale '{name}' repeats in the header "
                                   "(the deck needs 'set wr_singlescale')")
            raise MeasureError(f"{path}: vector name '{name}' appears more than once in the header")
        seen.add(key)
    if groups[0][2] != 1:
        raise MeasureError(f"{path}: the scale '{groups[0][0]}' takes two columns")
    if len(groups) < 2:
        raise MeasureError(f"{path}: no vector after the scale '{groups[0][0]}'")

    ncol = len(header)
    rows = []
    for line_no, fields in numbered[1:]:
        if len(fields) != ncol:
            raise MeasureError(f"{path}: line {line_no}: {len(fields)} fields, "
                               f"the header names {ncol} columns")
        try:
            row = [float(tok) for tok in fields]
        except ValueError:
            tok = next(t for t in fields if not _is_number(t))
            raise MeasureError(f"{path}: line {line_no}: '{tok}' is not a number") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}: line {line_no}: non-finite value (nan or inf)")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")

    data = np.array(rows, dtype=float)
    out = {}
    for name, first, width in groups:
        if width == 2:
            out[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            out[name] = data[:, first].copy()
    scale = out[groups[0][0]]
    if np.any(np.diff(scale) < 0):
        k = int(np.argmax(np.diff(scale) < 0))
        raise MeasureError(f"{path}: the scale '{groups[0][0]}' decreases after row {k + 1}")
    return out


def column(data, name, path="", complex_required=None):
    """Look up a vector of read_wrdata's result by name, without regard to case.

    complex_required True: the vector must be complex (two columns); False: it must be real.
    """
    where = f"{path}: " if path else ""
    lookup = {key.lower(): key for key in data}
    key = lookup.get(name.lower())
    if key is None:
        names = ", ".join(list(data)[1:])
        raise MeasureError(f"{where}no column '{name}' (columns: {names})")
    vec = data[key]
    if complex_required is True and not np.iscomplexobj(vec):
        raise MeasureError(f"{where}column '{name}' is real; it must be complex "
                           "(a real and an imaginary column of the same name)")
    if complex_required is False and np.iscomplexobj(vec):
        raise MeasureError(f"{where}column '{name}' is complex; a real signal is needed")
    return vec


def _scale(data, expected, path):
    name = next(iter(data))
    if name.lower() != expected:
        raise MeasureError(f"{path}: the first column is '{name}', expected '{expected}'")
    return data[name]


# ---------------------------------------------------------------------------------------------
# loop gain and margins
# ---------------------------------------------------------------------------------------------

def loop_gain(run1, run2):
    """Loop gain T (the return ratio) at the FBD/FBG break from the two injection runs.

    run1, run2: mappings with complex arrays 'vfbd' = v(FBD), 'vfbg' = v(FBG) and 'ivi' = i(Vi)
    on the same frequencies. The deck breaks the feedback net with ``Vi FBG FBD 0 AC a``
    (positive node FBG) and ``Ii 0 FBD 0 AC b`` (current b into FBD); i(Vi) flows from FBG
    through Vi into FBD. Run 1: a = 1, b = 0. Run 2: a = 0, b = 1.

    Derivation (after R. D. Middlebrook's general feedback theorem, and M. Tian et al.,
    "Striving for small-signal stability"). Seen from the break, the rest of the linear circuit is
    a two-port with port D (FBD) and port G (FBG); with the currents into it,

        i_D = y11 v_D + y12 v_G,    i_G = y21 v_D + y22 v_G.

    y12 carries the forward path (gate, amplifier, pass device, divider back to FBD) and y21
    any transmission from FBD back to FBG. Joined by a wire, the node has the admittance
    S = y11 + y12 + y21 + y22, whose zeros are the closed loop's poles. T is the return ratio of
    the two cross-transmissions (Bode: 1 + T = S / S with y12 = y21 = 0), so that

        T = (y12 + y21) / (y11 + y22),

    Tian's loop gain of a bidirectional loop, taken with the sign of the return ratio: one
    inverting path, v_D = -A v_G from a source of impedance Z_D into the gate's Z_G, gives
    T = A Z_G / (Z_G + Z_D), large, positive and real at low frequency for negative feedback.
    With y21 = 0 it equals Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) of the voltage loop gain
    Tv = -v_D/v_G of run 1 and the current loop gain Ti = -(1 + i)/i of run 2.

    In the runs, Kirchhoff's law at FBD and FBG gives i_D = b + i(Vi), i_G = -i(Vi), with
    v_G - v_D = a. Run 2 (a = 0, b = 1) gives v_D2 = 1/S and i2 = -(y21 + y22)/S; run 1
    (a = 1, b = 0) gives v_D1 = -(y12 + y22)/S and i1 = -(y11 y22 - y12 y21)/S. Eliminating the
    y's:

        D = 2 (i1 v_D2 - v_D1 i2) - v_D1 - i2 = (y12 + y21) / S,     T = D / (1 - D).

    v(FBG) serves as a check of the injection: v_G1 - v_D1 must be 1 and v_G2 - v_D2 must be 0.
    Returns the complex array T. Raises MeasureError on a mismatch of lengths, an injection that
    is not the project's (Vi reversed or not AC 1, Vi left on in run 2), or T infinite (D = 1).
    """
    vd1, vg1, i1 = (np.asarray(run1[k], dtype=complex) for k in ("vfbd", "vfbg", "ivi"))
    vd2, vg2, i2 = (np.asarray(run2[k], dtype=complex) for k in ("vfbd", "vfbg", "ivi"))
    n = len(vd1)
    if not all(len(x) == n for x in (vg1, i1, vd2, vg2, i2)) or n == 0:
        raise MeasureError("the two loop runs have vectors of different lengths")
    a1 = vg1 - vd1
    tol1 = _INJECTION_TOL * (1.0 + np.abs(vd1) + np.abs(vg1))
    if np.any(np.abs(a1 - 1.0) > tol1):
        k = int(np.argmax(np.abs(a1 - 1.0) > tol1))
        raise MeasureError(f"run 1: v(FBG) - v(FBD) is {_fmt_complex(a1[k])} at point {k + 1}; "
                           "it must be 1 (Vi FBG FBD 0 AC 1, positive node FBG)")
    a2 = vg2 - vd2
    tol2 = _INJECTION_TOL * (np.abs(vd2) + np.abs(vg2)) + 1e-12
    if np.any(np.abs(a2) > tol2):
        k = int(np.argmax(np.abs(a2) > tol2))
        raise MeasureError(f"run 2: v(FBG) - v(FBD) is {_fmt_complex(a2[k])} at point {k + 1}; "
                           "it must be 0 (Vi AC 0 in the current-injection run)")
    d = 2.0 * (i1 * vd2 - vd1 * i2) - vd1 - i2
    den = 1.0 - d
    if np.any(np.abs(den) <= 1e-15 * (1.0 + np.abs(d))):
        raise MeasureError("the loop gain is infinite (D equals 1) at some frequency")
    return d / den


def _fmt_complex(z):
    return f"{z.real:.6g}{z.imag:+.6g}j"


class Margins:
    """Result of margins(): the figures and where they come from."""

    def __init__(self, pm_deg, gm_db, ugf_hz, gm_hz, gm_is_bound, crossings):
        self.pm_deg = pm_deg          # least phase margin over the unity-gain crossings, deg
        self.gm_db = gm_db            # gain margin, dB (a bound when gm_is_bound)
        self.ugf_hz = ugf_hz          # highest unity-gain crossing, Hz
        self.gm_hz = gm_hz            # where gm_db is taken, Hz (top of the sweep for a bound)
        self.gm_is_bound = gm_is_bound
        self.crossings = crossings    # [(f_Hz, phase margin deg)] for every crossing, low to high

    def __repr__(self):
        return (f"Margins(pm_deg={self.pm_deg!r}, gm_db={self.gm_db!r}, ugf_hz={self.ugf_hz!r}, "
                f"gm_hz={self.gm_hz!r}, gm_is_bound={self.gm_is_bound!r})")


def unwrapped_phase_deg(T):
    """Phase of T in degrees, unwrapped from the lowest frequency, its first value in (-270, 90].

    phi_k = unwrap(arg T_k) - 360 n, n = ceil((phi_0 - 90) / 360). A loop positive at DC
    (T real and negative) starts at -180 deg.
    """
    ph = np.degrees(np.unwrap(np.angle(np.asarray(T, dtype=complex))))
    n = math.ceil((ph[0] - 90.0) / 360.0)
    return ph - 360.0 * n


def margins(f, T):
    """Phase margin, gain margin and unity-gain frequency of a loop gain T sampled at f (Hz).

    Let x = log10 f, m = log10 |T| and phi the unwrapped phase (unwrapped_phase_deg); between two
    samples m and phi are linear in x.
    - Unity-gain crossings: every interval where |T| falls from above 1 to 1 or below
      (m_k > 0 >= m_k+1), at x_c = x_k + m_k (x_k+1 - x_k) / (m_k - m_k+1). Phase margin at a
      crossing: PM = 180 + phi(x_c). pm_deg is the least PM over all crossings, ugf_hz the
      highest crossing.
    - Gain margin: GM = -20 m at the first point where phi falls through -180 deg
      (phi_k > -180 >= phi_k+1, interpolated in x), or at the lowest frequency if phi starts at
      or below -180. Where phi stays above -180 over the whole sweep, GM = -20 m at the top
      frequency and gm_is_bound is True (the true margin is at least that much larger in a
      loop whose gain keeps falling).
    Raises MeasureError when fewer than two points, f not positive and increasing, a value not
    finite or zero, |T| not above 1 at the lowest frequency, no unity-gain crossing, or a phase
    step between adjacent points above 120 deg (the sweep is too coarse to unwrap).
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or len(f) < 2:
        raise MeasureError("the loop gain needs at least two frequency points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise MeasureError("the loop gain has non-finite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    mag = np.abs(T)
    if np.any(mag == 0):
        k = int(np.argmax(mag == 0))
        raise MeasureError(f"the loop gain is zero at {f[k]:.6g} Hz")
    x = np.log10(f)
    m = np.log10(mag)
    ph = unwrapped_phase_deg(T)
    steps = np.abs(np.diff(ph))
    if np.any(steps > _MAX_PHASE_STEP_DEG):
        k = int(np.argmax(steps > _MAX_PHASE_STEP_DEG))
        raise MeasureError(f"the phase of T steps by {steps[k]:.0f} deg between {f[k]:.6g} and "
                           f"{f[k + 1]:.6g} Hz: the sweep is too coarse to unwrap it")
    if m[0] <= 0:
        raise MeasureError(f"|T| is {mag[0]:.4g}, not above 1, at the lowest frequency "
                           f"({f[0]:.6g} Hz): no loop gain to measure")

    crossings = []
    for k in np.nonzero((m[:-1] > 0) & (m[1:] <= 0))[0]:
        frac = m[k] / (m[k] - m[k + 1])
        xc = x[k] + frac * (x[k + 1] - x[k])
        phc = ph[k] + frac * (ph[k + 1] - ph[k])
        crossings.append((10.0 ** xc, 180.0 + phc))
    if not crossings:
        raise MeasureError(f"|T| never falls through 1 within the sweep (up to {f[-1]:.6g} Hz)")
    pm_deg = min(pm for _, pm in crossings)
    ugf_hz = max(fc for fc, _ in crossings)

    if ph[0] <= -180.0:
        gm_db, gm_hz, bound = -20.0 * m[0], f[0], False
    else:
        falls = np.nonzero((ph[:-1] > -180.0) & (ph[1:] <= -180.0))[0]
        if len(falls):
            k = falls[0]
            frac = (ph[k] + 180.0) / (ph[k] - ph[k + 1])
            gm_db = -20.0 * (m[k] + frac * (m[k + 1] - m[k]))
            gm_hz = 10.0 ** (x[k] + frac * (x[k + 1] - x[k]))
            bound = False
        else:
            gm_db, gm_hz, bound = -20.0 * m[-1], f[-1], True
    return Margins(float(pm_deg), float(gm_db), float(ugf_hz), float(gm_hz), bound, crossings)


# ---------------------------------------------------------------------------------------------
# transient measurements
# ---------------------------------------------------------------------------------------------

def _check_signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasureError("the signal is complex; a transient signal is real")
    v = v.astype(float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("the signal needs at least two time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the signal has non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time decreases")
    return t, v


def _window(t, v, a, b, what):
    """Samples of v on [a, b], with linearly interpolated end points. a < b, inside the data."""
    if not b > a:
        raise MeasureError(f"{what}: empty window [{a:.6g}, {b:.6g}] s")
    span = max(abs(t[0]), abs(t[-1]), b - a)
    eps = 1e-9 * span
    if a < t[0] - eps or b > t[-1] + eps:
        raise MeasureError(f"{what}: window [{a:.6g}, {b:.6g}] s is outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    a = max(a, t[0])
    b = min(b, t[-1])
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    vw = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return tw, vw


def _time_mean(tw, vw):
    """Time average: integral of v dt over the window (trapezoids) / its length."""
    width = tw[-1] - tw[0]
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / width)


def final_value(t, v, t1, hold=0.2e-6):
    """Final value: the time average of v over [t1 - hold, t1], (1/H) * integral of v dt."""
    t, v = _check_signal(t, v)
    if not hold > 0:
        raise MeasureError("the hold window must be positive")
    tw, vw = _window(t, v, t1 - hold, t1, "hold window")
    return _time_mean(tw, vw)


class Settling:
    """Result of settling_time()."""

    def __init__(self, time_s, final, band, settled):
        self.time_s = time_s      # settling time after t0, s (t1 - t0 when not settled)
        self.final = final        # final value, V
        self.band = band          # half-width of the band, V
        self.settled = settled

    def __repr__(self):
        return (f"Settling(time_s={self.time_s!r}, final={self.final!r}, band={self.band!r}, "
                f"settled={self.settled!r})")


def settling_time(t, v, t0, t1, band=None, hold=0.2e-6, band_pct=None):
    """Settling time of v after t0 into the band |v - final| <= band.

    final = final_value(t, v, t1, hold), the mean over the last `hold` seconds before t1; with
    band_pct, band = band_pct / 100 * |final|. Within [t0, t1], t_s is the end of the last
    excursion out of the band: the time after which |v - final| <= band holds up to t1, found
    between the last sample outside the band and the next one by linear interpolation of v to
    the edge final +/- band it crosses. The result is t_s - t0, 0 when v is in the band from t0
    on. If v leaves the band inside the hold window itself (it spans more than the band there),
    it never settled: time_s = t1 - t0 and settled = False.

    Example: v = V1 + (V0 - V1) exp(-(t - t0)/tau) settles in tau * ln(|V0 - V1| / band).
    """
    t, v = _check_signal(t, v)
    if not t1 > t0:
        raise MeasureError("--to must be later than --from")
    if not hold > 0 or hold > t1 - t0:
        raise MeasureError("the hold window must be positive and fit inside [from, to]")
    final = final_value(t, v, t1, hold)
    if band_pct is not None:
        if not band_pct > 0:
            raise MeasureError("the band percentage must be positive")
        band = band_pct / 100.0 * abs(final)
    if band is None or not band > 0:
        raise MeasureError(f"the band must be positive (final value {final:.6g} V)")

    th, vh = _window(t, v, t1 - hold, t1, "hold window")
    if np.any(np.abs(vh - final) > band):
        return Settling(t1 - t0, final, band, False)

    tw, vw = _window(t, v, t0, t1, "settling window")
    err = vw - final
    out = np.nonzero(np.abs(err) > band)[0]
    if len(out) == 0:
        return Settling(0.0, final, band, True)
    k = out[-1]  # the last point of the hold window is inside, so k + 1 exists
    edge = final + math.copysign(band, err[k])
    frac = (edge - vw[k]) / (vw[k + 1] - vw[k])
    ts = tw[k] + frac * (tw[k + 1] - tw[k])
    return Settling(float(ts - t0), final, band, True)


def deviation(t, v, edge, t1, direction, pre=0.2e-6):
    """Load-step deviation after an edge at `edge`, in volts.

    reference = time average of v over [edge - pre, edge].
    direction 'down' (undershoot): reference - min v over [edge, t1].
    direction 'up' (overshoot):    max v over [edge, t1] - reference.
    Extremes include the window's interpolated end points.
    """
    t, v = _check_signal(t, v)
    if direction not in ("down", "up"):
        raise MeasureError("direction must be 'down' or 'up'")
    if not pre > 0:
        raise MeasureError("the reference window must be positive")
    tr, vr = _window(t, v, edge - pre, edge, "reference window")
    reference = _time_mean(tr, vr)
    tw, vw = _window(t, v, edge, t1, "deviation window")
    if direction == "down":
        return float(reference - np.min(vw))
    return float(np.max(vw) - reference)


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1] in volts: max v - min v (interpolated end points included)."""
    t, v = _check_signal(t, v)
    tw, vw = _window(t, v, t0, t1, "ringing window")
    return float(np.max(vw) - np.min(vw))


class Ringing:
    """Result of ringing()."""

    def __init__(self, ratio, count, times, extrema, worst, final):
        self.ratio = ratio        # largest ratio of successive swings, 0 with fewer than two
        self.count = count        # number of turning points
        self.times = times        # their times, s
        self.extrema = extrema    # their e = v - final, V (alternating signs)
        self.worst = worst        # k of the swings k and k + 1 that give ratio, None if none
        self.final = final        # final value, V

    def swings(self):
        """Peak to peak of each half cycle, |e_k+1 - e_k|, V."""
        return np.abs(np.diff(self.extrema))

    def __repr__(self):
        return f"Ringing(ratio={self.ratio!r}, count={self.count!r}, final={self.final!r})"


def ringing(t, v, t0, t1, hold=0.2e-6, floor=2e-3):
    """Ringing of v about its final value over [t0, t1]: the decay of its successive half cycles.

    e = v - final, final = final_value(t, v, t1, hold). e is cut into lobes with a hysteresis of
    `floor`: a lobe of sign s opens where s * e first exceeds floor, and closes where e passes the
    floor of the opposite sign (or at t1), so that noise and wiggles inside the band +/- floor
    around final, or within one side of it, open no lobe. A lobe's extremum is its sample of largest
    |e|. It is a turning point of the response when e moves by more than floor towards it before
    it and away from it after it, both within the window. Only the first and the last lobe can
    fail that test: the first when it is where v starts (a slewing approach, or an offset before a
    load edge, with its largest |e| at t0), the last when v is still on its way at t1.

    With e_k the turning points (alternating signs) and s_k = |e_k+1 - e_k| the swing of each half
    cycle:

        ratio = max over k of s_k+1 / s_k, 0 with fewer than two swings (three turning points)
        count = number of turning points

    Swings, not |e_k|, so that a ring riding on a slower tail (an offset from final that is
    nearly constant over a cycle) gives the decay of the ring and not a false growth. A monotone
    approach gives count 0 and ratio 0, a lone overshoot count 1. A second-order step
    response with damping zeta has extrema e_k = A (-r)^k at multiples of pi / omega_d, so its
    swings decay by r = exp(-pi zeta / sqrt(1 - zeta^2)), the ratio; a lasting oscillation gives
    about 1 and a growing one more than 1. An oscillation that stays within +/- floor of final is
    not seen, nor ringing that never crosses final on a slow tail: that ringing dies out with the
    tail or, lasting, moves final onto its own mean.
    """
    t, v = _check_signal(t, v)
    if not t1 > t0:
        raise MeasureError("--to must be later than --from")
    if not hold > 0 or hold > t1 - t0:
        raise MeasureError("the hold window must be positive and fit inside [from, to]")
    if not floor > 0:
        raise MeasureError("the floor must be positive")
    final = final_value(t, v, t1, hold)
    tw, vw = _window(t, v, t0, t1, "ringing window")
    e = vw - final

    # cut into lobes
    peaks = []
    sign = 0
    for k, x in enumerate(e):
        if (sign >= 0 and x < -floor) or (sign <= 0 and x > floor):
            sign = 1 if x > 0 else -1
            peaks.append(k)
        elif sign and sign * x > sign * e[peaks[-1]]:
            peaks[-1] = k

    # keep the turning points
    low_before = np.minimum.accumulate(e)
    high_before = np.maximum.accumulate(e)
    low_after = np.minimum.accumulate(e[::-1])[::-1]
    high_after = np.maximum.accumulate(e[::-1])[::-1]
    turning = []
    for k in peaks:
        if e[k] > 0:
            moved = min(e[k] - low_before[k], e[k] - low_after[k])
        else:
            moved = min(high_before[k] - e[k], high_after[k] - e[k])
        if moved > floor:
            turning.append(k)

    result = Ringing(0.0, len(turning), tw[turning], e[turning], None, final)
    swings = result.swings()
    if len(swings) >= 2:
        ratios = swings[1:] / swings[:-1]
        result.worst = int(np.argmax(ratios))
        result.ratio = float(ratios[result.worst])
    return result


def overshoot(t, v, t0, t1, hold=0.2e-6):
    """Overshoot of v over its final value in [t0, t1], in volts: max(0, max v - final).

    final = final_value(t, v, t1, hold). Extremes include the window's interpolated end points.
    """
    t, v = _check_signal(t, v)
    if not t1 > t0:
        raise MeasureError("--to must be later than --from")
    if not hold > 0 or hold > t1 - t0:
        raise MeasureError("the hold window must be positive and fit inside [from, to]")
    final = final_value(t, v, t1, hold)
    tw, vw = _window(t, v, t0, t1, "overshoot window")
    return max(0.0, float(np.max(vw) - final))


# ---------------------------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    """argparse with usage errors as one ERROR: line."""

    def error(self, message):
        raise MeasureError(f"usage: {self.prog}: {message}")


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def _fig(value):
    return f"{value:.6g}"


def _read_transient(path, vec):
    data = read_wrdata(path)
    t = _scale(data, "time", path)
    if vec is None:
        name = list(data)[1]
        v = column(data, name, path, complex_required=False)
    else:
        v = column(data, vec, path, complex_required=False)
    return t, v


def _read_loop_run(path):
    data = read_wrdata(path)
    f = _scale(data, "frequency", path)
    run = {k: column(data, k, path, complex_required=True) for k in ("vfbd", "vfbg", "ivi")}
    return f, run


def _margin_lines(f, T):
    mg = margins(f, T)
    lines = [f"pm_deg = {_fig(mg.pm_deg)}", f"gm_db = {_fig(mg.gm_db)}",
             f"ugf_hz = {_fig(mg.ugf_hz)}"]
    if mg.gm_is_bound:
        lines.append(f"note: gm_db is a bound: the phase stays above -180 deg up to "
                     f"{_fig(mg.gm_hz)} Hz")
    return lines


def _cmd_loop(args):
    p1 = os.path.join(args.dir, "loop1.dat")
    p2 = os.path.join(args.dir, "loop2.dat")
    f1, run1 = _read_loop_run(p1)
    f2, run2 = _read_loop_run(p2)
    if len(f1) != len(f2) or np.any(np.abs(f1 - f2) > 1e-9 * np.abs(f1)):
        raise MeasureError(f"{p1} and {p2} have different frequency points")
    return _margin_lines(f1, loop_gain(run1, run2)), None


def _cmd_loopgain(args):
    path = os.path.join(args.dir, "loopgain.dat")
    data = read_wrdata(path)
    f = _scale(data, "frequency", path)
    T = column(data, "t", path, complex_required=True)
    return _margin_lines(f, T), None


def _cmd_settle(args):
    if args.band is None and args.band_pct is None:
        raise MeasureError("settle needs --band B or --band-pct P")
    t, v = _read_transient(args.file, args.vec)
    res = settling_time(t, v, args.t0, args.t1, band=args.band, hold=args.hold,
                        band_pct=args.band_pct)
    lines = [f"{args.name} = {_fig(res.time_s * 1e6)}"]
    if not res.settled:
        lines.append(f"note: {args.name}: not settled within the window")
    return lines, None


def _ring_error(name, ring_mv, limit_mv):
    return (f"{name}: VOUT still rings {_fig(ring_mv)} mV peak to peak at the end of the window "
            f"(limit {_fig(limit_mv)} mV)")


def _cmd_step(args):
    if (args.ring_window is None) != (args.ring_max_mv is None):
        raise MeasureError("--ring-window and --ring-max-mv go together")
    t, v = _read_transient(args.file, args.vec)
    dev = deviation(t, v, args.edge, args.t1, args.dir, pre=args.pre)
    lines = [f"{args.name} = {_fig(dev * 1e3)}"]
    failure = None
    if args.ring_window is not None:
        if not args.ring_window > 0:
            raise MeasureError("--ring-window must be positive")
        ring_mv = peak_to_peak(t, v, args.t1 - args.ring_window, args.t1) * 1e3
        lines.append(f"{args.name}_ring_mv = {_fig(ring_mv)}")
        if ring_mv > args.ring_max_mv:
            failure = _ring_error(args.name, ring_mv, args.ring_max_mv)
    return lines, failure


def _cmd_ring(args):
    t, v = _read_transient(args.file, args.vec)
    ring_mv = peak_to_peak(t, v, args.t0, args.t1) * 1e3
    lines = [f"{args.name} = {_fig(ring_mv)}"]
    failure = None
    if ring_mv > args.max_mv:
        failure = _ring_error(args.name, ring_mv, args.max_mv)
    return lines, failure


def _cmd_ringing(args):
    t, v = _read_transient(args.file, args.vec)
    res = ringing(t, v, args.t0, args.t1, hold=args.hold, floor=args.floor)
    lines = [f"{args.name}_ratio = {_fig(res.ratio)}", f"{args.name}_count = {res.count}"]
    if res.worst is not None:
        k = res.worst
        swings = res.swings() * 1e3
        lines.append(f"note: {args.name}: largest ratio from a swing of {_fig(swings[k])} mV at "
                     f"{_fig(res.times[k + 1] * 1e6)} us to {_fig(swings[k + 1])} mV at "
                     f"{_fig(res.times[k + 2] * 1e6)} us")
    return lines, None


def _cmd_overshoot(args):
    t, v = _read_transient(args.file, args.vec)
    peak = overshoot(t, v, args.t0, args.t1, hold=args.hold)
    return [f"{args.name} = {_fig(peak * 1e3)}"], None


def _window_parser(sub, command, help_text):
    """Subcommand reading one signal of FILE over --from to --to, printed as --name."""
    p = sub.add_parser(command, help=help_text)
    p.add_argument("file")
    p.add_argument("--from", dest="t0", type=_number, required=True)
    p.add_argument("--to", dest="t1", type=_number, required=True)
    p.add_argument("--name", required=True)
    p.add_argument("--vec")
    return p


def _parser():
    parser = _Parser(prog="python3 -m kenrail.measure",
                     description="kenrail measurements on ngspice wrdata files",
                     epilog="Files come from ngspice's wrdata after set wr_singlescale and set "
                            "wr_vecnames. Times and voltages are given in s and V; the settling "
                            "time prints in us, deviations, overshoot and ringing in mV. Input "
                            "that allows no measurement prints one line starting ERROR: and "
                            "exits non-zero before any figure.")
    sub = parser.add_subparsers(dest="command", parser_class=_Parser)
    sub.required = True

    p = sub.add_parser("loop", help="margins from the two Tian injection runs DIR/loop1.dat, loop2.dat")
    p.add_argument("dir")
    p.set_defaults(func=_cmd_loop)

    p = sub.add_parser("loopgain", help="margins from DIR/loopgain.dat (columns frequency, t)")
    p.add_argument("dir")
    p.set_defaults(func=_cmd_loopgain)

    p = sub.add_parser("settle", help="settling time in us")
    p.add_argument("file")
    p.add_argument("--from", dest="t0", type=_number, required=True)
    p.add_argument("--to", dest="t1", type=_number, required=True)
    p.add_argument("--band", type=_number)
    p.add_argument("--band-pct", dest="band_pct", type=_number)
    p.add_argument("--name", required=True)
    p.add_argument("--vec")
    p.add_argument("--hold", type=_number, default=0.2e-6)
    p.set_defaults(func=_cmd_settle)

    p = sub.add_parser("step", help="load-step deviation in mV")
    p.add_argument("file")
    p.add_argument("--edge", type=_number, required=True)
    p.add_argument("--to", dest="t1", type=_number, required=True)
    p.add_argument("--dir", choices=("down", "up"), required=True)
    p.add_argument("--name", required=True)
    p.add_argument("--vec")
    p.add_argument("--pre", type=_number, default=0.2e-6)
    p.add_argument("--ring-window", dest="ring_window", type=_number)
    p.add_argument("--ring-max-mv", dest="ring_max_mv", type=_number)
    p.set_defaults(func=_cmd_step)

    p = _window_parser(sub, "ring", "peak-to-peak in mV with a limit")
    p.add_argument("--max-mv", dest="max_mv", type=_number, required=True)
    p.set_defaults(func=_cmd_ring)

    p = _window_parser(sub, "ringing", "decay of the swings about the final value")
    p.add_argument("--hold", type=_number, default=0.2e-6)
    p.add_argument("--floor", type=_number, default=2e-3)
    p.set_defaults(func=_cmd_ringing)

    p = _window_parser(sub, "overshoot", "peak over the final value in mV")
    p.add_argument("--hold", type=_number, default=0.2e-6)
    p.set_defaults(func=_cmd_overshoot)
    return parser


def fail(message):
    """Print an ERROR: line on stdout and stderr, the message on one line."""
    line = "ERROR: " + " ".join(str(message).split())
    sys.stdout.flush()
    print(line, flush=True)
    print(line, file=sys.stderr, flush=True)


def main(argv=None):
    """Run one command; returns the exit status (0, or 1 on an ERROR line)."""
    try:
        args = _parser().parse_args(argv)
        lines, failure = args.func(args)
    except MeasureError as exc:
        fail(exc)
        return 1
    except Exception as exc:  # a bug must still void the run with one line
        fail(f"internal error: {exc.__class__.__name__}: {exc}")
        return 1
    for line in lines:
        print(line)
    if failure is not None:
        fail(failure)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The limiting amplifier's stage of the model: gain, poles, noise, limiter."""
import math
from dataclasses import dataclass

import numpy as np

from model import zt
from model.zt import FitError

F_LA = 100e6                # the frequency at which the LA's gain is stated (la_ac), Hz
NOISE_BAND = (10e3, 1e9)    # the front end's noise band, Hz
FLAT = 0.01                 # a limited end of the DC transfer moves less than this share of the swing


@dataclass
class LaModel:
    """The LA with its DC offset cancellation off (cal high):

        A(f) = a0 / ((1 + j f/p1)(1 + j f/p2)),

    p1 and p2 real or a complex pair (Hz), followed by a limiter that holds the
    differential output between the rails v_lo and v_hi (V)."""
    a0: float           # the form's gain below its poles, V/V
    p1: complex
    p2: complex
    v_lo: float         # the output rail at a large negative input, V
    v_hi: float         # at a large positive input

    def __call__(self, f):
        """A at frequencies f (Hz), complex."""
        jf = 1j * np.asarray(f, dtype=float)
        return self.a0 / ((1 + jf / self.p1) * (1 + jf / self.p2))

    @property
    def swing(self):
        """The limited differential swing, V (peak to peak)."""
        return self.v_hi - self.v_lo

    def limit(self, v):
        """The limiter: v held between the rails."""
        return np.clip(v, self.v_lo, self.v_hi)


# ---- fits ----

def fit_gain_poles(f, h, f_ref=F_LA, f_from=None):
    """(a0, p1, p2) of h = a0 / ((1 + j f/p1)(1 + j f/p2)), |p1| <= |p2|, a
    complex pair when Q > 1/2.

    With f0 = sqrt(p1 p2), Q = f0 / (p1 + p2) and x = f / f0,

        20 log10 |h| = 20 log10 a0 - 10 log10 g(x),  g(x) = (1 - x^2)^2 + (x/Q)^2.

    The model keeps h's fall to its upper -3 dB frequency: at f3, the data
    point nearest the upper -3 dB frequency relative to |h(f_ref)| (a point
    of the data: no interpolation), g(f3/f0) / g(f_ref/f0) = r, the data's
    |h(f_ref) / h(f3)|^2, which gives f0 for each Q (f0_for). Q and a0 are
    fitted in least squares on the dB of the data's points from f_from
    (default a decade below f_ref) to f3: for each Q of a grid in log Q,
    20 log10 a0 is the mean of 20 log10 |h| + 10 log10 g; the grid is
    narrowed about its best point four times. A best point on the first
    grid's upper edge (Q = 5) is no fit (FitError)."""
    f, h = zt._check(f, h)
    k3 = int(np.argmin(np.abs(np.log(f / zt.f_upper_3db(f, h, f_ref)))))
    f3 = f[k3]
    r = (abs(zt.value_at(f, h, f_ref)) / abs(h[k3])) ** 2
    f_from = f_ref / 10 if f_from is None else f_from
    sel = (f >= f_from * 0.999) & (f <= f3)
    if sel.sum() < 8:
        raise FitError(f"fewer than 8 points from {f_from:g} Hz to the upper -3 dB frequency {f3:g} Hz")
    x_f, db = f[sel], 20 * np.log10(np.abs(h[sel]))
    # search Q within 10^(-3..0.7): from one pole (the other a million times
    # beyond it, where a response with one pole or a slower fall ends) to a
    # pair that peaks 14 dB
    cq, wq = -1.15, 1.85
    for rnd in range(5):
        lq = cq + np.linspace(-wq, wq, GRID)
        fits = [_q_fit(x_f, db, 10 ** q, f3, r, f_ref) for q in lq]
        k = int(np.argmin([e for e, _, _ in fits]))
        if rnd == 0 and k == GRID - 1:
            raise FitError(f"the two-pole fit's best Q lies on its range's upper edge ({10 ** lq[k]:g})")
        cq, wq = lq[k], wq / 6
    _, f0, a_db = fits[k]
    q = 10 ** cq
    # the poles are the roots of D = 1 + (j f)/(Q f0) + (j f)^2/f0^2
    roots = np.roots([1 / f0 ** 2, 1 / (q * f0), 1.0])
    p = sorted((-complex(z) for z in roots), key=abs)
    p = [x if abs(x.imag) > 1e-9 * abs(x) else x.real for x in p]
    return 10 ** (a_db / 20), p[0], p[1]


GRID = 81           # points of the fit's grid in log Q


def _g(x, q):
    """|D|^2 of the two poles at x = f/f0."""
    return (1 - x ** 2) ** 2 + (x / q) ** 2


def f0_for(q, f3, r, f_ref):
    """f0 for which g(f3/f0) = r g(f_ref/f0): with X = (f3/f0)^2 and
    c = g(f_ref/f0), X^2 + (1/Q^2 - 2) X + 1 - r c = 0, whose one positive
    root (r c > 1) is taken; c is iterated from 1 (f_ref well below f0)."""
    c = 1.0
    for _ in range(30):
        b = 1 / q ** 2 - 2
        disc = b * b - 4 * (1 - r * c)
        if not (disc >= 0 and r * c > 1):
            raise FitError(f"no f0 gives |h(f_ref)/h|^2 = {r:g} at {f3:g} Hz for Q {q:g}")
        f0 = f3 / math.sqrt((-b + math.sqrt(disc)) / 2)
        c_new = _g(f_ref / f0, q)
        if abs(c_new - c) < 1e-12:
            break
        c = c_new
    return f0


def _q_fit(f, db, q, f3, r, f_ref):
    """(summed squared dB error, f0, 20 log10 a0) of the fit at this Q."""
    f0 = f0_for(q, f3, r, f_ref)
    res = db + 10 * np.log10(_g(f / f0, q))        # 20 log10 a0 where the form fits
    a_db = res.mean()
    return float(((res - a_db) ** 2).sum()), f0, float(a_db)


def fit_residual_db(model, f, h, f_ref=F_LA, f_from=None):
    """The rms of 20 log10 |h / model| over fit_gain_poles' band, dB."""
    f, h = zt._check(f, h)
    f3 = f[int(np.argmin(np.abs(np.log(f / zt.f_upper_3db(f, h, f_ref)))))]
    f_from = f_ref / 10 if f_from is None else f_from
    sel = (f >= f_from * 0.999) & (f <= f3)
    return math.sqrt(np.mean((20 * np.log10(np.abs(h[sel] / model(f[sel])))) ** 2))


def limiter_rails(v_in, v_out, flat=FLAT):
    """(v_lo, v_hi) of a DC transfer v_out(v_in): the outputs at the most
    negative and the most positive input. Each end must have flattened (its
    last two points within `flat` of the swing), and v_hi must exceed v_lo."""
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.ndim != 1 or v_in.shape != v_out.shape or len(v_in) < 5:
        raise FitError("the DC transfer needs matching inputs and outputs, 5 points or more")
    if not (np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))):
        raise FitError("non-finite DC transfer")
    if np.any(np.diff(v_in) <= 0) or not v_in[0] < 0 < v_in[-1]:
        raise FitError("the DC transfer's inputs must rise through zero")
    v_lo, v_hi = v_out[0], v_out[-1]
    swing = v_hi - v_lo
    if not swing > 0:
        raise FitError(f"the output falls from {v_lo:g} to {v_hi:g} V: an inverted or dead transfer")
    for name, a, b in (("negative", v_out[0], v_out[1]), ("positive", v_out[-1], v_out[-2])):
        if abs(a - b) > flat * swing:
            raise FitError(f"the transfer has not limited at its {name} end "
                           f"({abs(a - b) * 1e3:.3g} mV over its last step)")
    return float(v_lo), float(v_hi)


# ---- figures ----

def gain_db(model, f=F_LA):
    """|A(f)| in dB."""
    return 20 * math.log10(abs(model(f)))


def gain_error_db(model_db, tr_db):
    """The model's gain error against the transistors', dB: its size."""
    return abs(model_db - tr_db)


def noise_rms(f, e, band=NOISE_BAND):
    """Input-referred rms noise voltage over `band`, V:

        Vn = sqrt( integral e(f)^2 df )

    with e the differential input-referred density (V/rtHz) of .noise, on
    trapezoids of its frequencies; they must cover the band (within 0.1 %)."""
    f = np.asarray(f, dtype=float)
    e = np.asarray(e, dtype=float)
    if f.ndim != 1 or f.shape != e.shape or len(f) < 2:
        raise FitError("noise density must match its frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(e))) or np.any(e < 0):
        raise FitError("noise density must be finite and non-negative")
    if np.any(np.diff(f) <= 0):
        raise FitError("noise frequencies must rise")
    if f[0] > band[0] * 1.001 or f[-1] < band[1] * 0.999:
        raise FitError(f"the density ({f[0]:g} to {f[-1]:g} Hz) does not cover "
                       f"{band[0]:g} to {band[1]:g} Hz")
    sel = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    return math.sqrt(np.trapezoid(e[sel] ** 2, f[sel]))


def lane_noise_rms(in_fe, vn_la, zt_ref):
    """The lane's input-referred rms noise current, A, at the LA's input: the
    front end's (In, model/zt.py's input_noise_rms) and the LA's input noise
    voltage referred back through |Zt(f_ref)|, added in power:

        In_lane = sqrt( In^2 + (Vn_la / |Zt(f_ref)|)^2 )

    This is input_noise_rms of the density sqrt(s_in^2 + e^2 / |Zt(f)|^2): the
    output density s_in^2 |Zt|^2 + e^2 integrated over the band, over |Zt(f_ref)|^2."""
    if not (in_fe >= 0 and vn_la >= 0 and zt_ref > 0):
        raise ValueError("noise must be non-negative and |Zt| positive")
    return math.sqrt(in_fe ** 2 + (vn_la / zt_ref) ** 2)

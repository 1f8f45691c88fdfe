"""Transimpedance model Zt(s)."""
import math
from dataclasses import dataclass

import numpy as np

F_REF = 10e6            # the frequency at which Zt is stated, Hz
Q_BER_1E12 = 7.03       # Gaussian Q for BER 1e-12; 2 Q = 14.06, written 14.1
RESPONSIVITY = 0.9      # A/W
EXTINCTION = 5.0        # '1' power over '0' power


class FitError(Exception):
    """Data that no model of the stated form fits."""


@dataclass
class ZtModel:
    """Parameters of Zt(s); frequencies in Hz (f_in, f_d may be a complex pair).

    Zt(s) = Z0 (s/wl)/(1 + s/wl) / ((1 + s/w_in)(1 + s/w_d)(1 + s/w_sf)),
    with s = j 2 pi f, so s/wl = j f/f_l."""
    z0: float           # mid-band transimpedance at the outputs, ohm (core x follower gain)
    f_l: float          # low corner
    f_in: complex       # the core's two upper poles
    f_d: complex
    f_sf: float         # the follower's pole

    def __call__(self, f):
        """Zt at frequencies f (Hz), complex; Zt(0) = 0."""
        jf = 1j * np.asarray(f, dtype=float)
        high_pass = (jf / self.f_l) / (1 + jf / self.f_l)
        return self.z0 * high_pass / ((1 + jf / self.f_in) * (1 + jf / self.f_d) * (1 + jf / self.f_sf))


# ---- fits ----

def _check(f, h):
    """(f, h) as arrays, or FitError for data that can't be fitted."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 3:
        raise FitError("frequency and response must be matching 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise FitError("non-finite data")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("frequencies must be positive and rising")
    if np.any(h == 0):
        raise FitError("zero response")
    return f, h


def value_at(f, h, f0):
    """Complex response at f0, interpolated on log f (magnitude in dB and phase)."""
    f, h = _check(f, h)
    if not f[0] <= f0 <= f[-1]:
        raise FitError(f"{f0:g} Hz lies outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    # interpolate magnitude and unwrapped phase apart, on log f
    lf = np.log10(f)
    mag = np.interp(math.log10(f0), lf, 20 * np.log10(np.abs(h)))
    ph = np.interp(math.log10(f0), lf, np.unwrap(np.angle(h)))
    return 10 ** (mag / 20) * np.exp(1j * ph)


def core_poles(f, h, f_ref=F_REF):
    """(z, f_1, f_2) of h = z / ((1 + j f/f_1)(1 + j f/f_2)) from |h(f_ref)| and
    the complex h at the data point nearest the upper -3 dB frequency;
    |f_1| <= |f_2|, a complex pair when the data peak."""
    f, h = _check(f, h)
    # take f3, the data point nearest the upper -3 dB frequency
    k = int(np.argmin(np.abs(np.log(f / f_upper_3db(f, h, f_ref)))))
    f3 = f[k]                               # a point of the data: no interpolation
    # solve 1/h = b0 + b1 (j f) - b2 f^2 at f_ref (b0 = 1/z) and exactly at f3:
    # b2 = (b0 - Re(1/h(f3))) / f3^2, b1 = Im(1/h(f3)) / f3
    b0 = 1 / abs(value_at(f, h, f_ref))
    y = 1 / h[k]
    b2 = (b0 - y.real) / f3 ** 2
    b1 = y.imag / f3
    if b1 <= 0 or b2 <= 0:
        raise FitError(f"no stable two-pole low-pass holds at {f3:g} Hz (b1 {b1:g}, b2 {b2:g})")
    roots = np.roots([b2, b1, b0])          # x = j f where the denominator vanishes
    # sort the poles by size; keep a real pair real
    p = sorted((-complex(r) for r in roots), key=abs)
    p = [x if abs(x.imag) > 1e-9 * abs(x) else x.real for x in p]
    return 1 / b0, p[0], p[1]


def pole_q(f_1, f_2):
    """Q of the quadratic (1 + j f/f_1)(1 + j f/f_2): sqrt(f_1 f_2) / (f_1 + f_2)."""
    return abs(np.sqrt(complex(f_1 * f_2)) / (f_1 + f_2))


def follower_pole(f, h, f_at, f_ref=F_REF):
    """(gain, f_p): gain = |h(f_ref)|, f_p the single pole that gives the
    droop |h(f_ref)| / |h(f_at)| = sqrt(1 + (f_at/f_p)^2)."""
    f, h = _check(f, h)
    gain = abs(value_at(f, h, f_ref))
    droop = gain / abs(value_at(f, h, f_at))
    if not droop > 1:
        raise FitError(f"no droop from {f_ref:g} to {f_at:g} Hz (ratio {droop:g}): no pole fits")
    return gain, f_at / math.sqrt(droop ** 2 - 1)


def fit_high_pass(f, h, z, f_1, f_2, band=(10e3, 1e6)):
    """f_l of h = z (j f/f_l)/(1 + j f/f_l) / ((1 + j f/f_1)(1 + j f/f_2)), least
    squares over `band`: z/h' - 1 = -j f_l / f, with h' = h times the two
    upper poles."""
    f, h = _check(f, h)
    sel = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if sel.sum() < 4:
        raise FitError("fewer than 4 points in the high-pass fit's band")
    fs, hs = f[sel], h[sel]
    # divide the two upper poles out, then fit y = f_l x in least squares
    jf = 1j * fs
    y = z / (hs * (1 + jf / f_1) * (1 + jf / f_2)) - 1
    x = -1j / fs
    f_l = float(np.real(np.vdot(x, y) / np.vdot(x, x)))
    if not f_l > 0:
        raise FitError(f"no high-pass corner fits (f_l {f_l:g})")
    return f_l


# ---- figures ----

def f_upper_3db(f, h, f_ref=F_REF):
    """Upper -3 dB frequency relative to |h(f_ref)|: the last downward crossing,
    interpolated on log f, as the ac bench measures it."""
    f, h = _check(f, h)
    db = 20 * np.log10(np.abs(h))
    level = 20 * math.log10(abs(value_at(f, h, f_ref))) - 3
    # find the last downward crossing of the level above f_ref
    down = np.nonzero((db[:-1] >= level) & (db[1:] < level) & (f[1:] > f_ref))[0]
    if len(down) == 0:
        raise FitError("the response does not fall 3 dB below its 10 MHz value")
    # interpolate the crossing on log f
    k = down[-1]
    x = (level - db[k]) / (db[k + 1] - db[k])
    return 10 ** (math.log10(f[k]) + x * (math.log10(f[k + 1]) - math.log10(f[k])))


def input_noise_rms(f, s_in, zt, f_ref=F_REF):
    """Input-referred rms noise current, A.

    s_in is the input-referred noise density of .noise (A/rtHz) at f; the
    model's output noise density is s_in |Zt(f)| and its rms over the band is
    referred back to the input by |Zt(f_ref)|, as the noise bench refers the
    transistors' output noise:

        In = sqrt( integral s_in(f)^2 |Zt(f)|^2 df ) / |Zt(f_ref)|

    (trapezoids on the .noise frequencies).
    """
    f = np.asarray(f, dtype=float)
    s_in = np.asarray(s_in, dtype=float)
    if f.shape != s_in.shape or len(f) < 2 or not np.all(np.isfinite(s_in)) or np.any(s_in < 0):
        raise FitError("noise density must be finite, non-negative and match its frequencies")
    out_psd = s_in ** 2 * np.abs(zt(f)) ** 2
    return math.sqrt(np.trapezoid(out_psd, f)) / abs(zt(f_ref))


def sensitivity_dbm(in_rms, penalty_db=0.0, resp=RESPONSIVITY, re=EXTINCTION, q=Q_BER_1E12):
    """Average optical sensitivity at the BER of q, dBm (Architecture of
    rx_frontend, section "Model"):

        sens = 10 log10( In * 2q * (re + 1) / (2 * resp * (re - 1)) * 1000 ) + penalty

    with 2q written 14.1 for BER 1e-12. The eye needs an optical modulation
    amplitude of 2q In / resp; the average of levels P1 = re P0 with P1 - P0
    that amplitude is (re + 1)/(2 (re - 1)) times it. The penalty (dB) raises
    the needed power by the eye's closure (isi_penalty_db)."""
    if not in_rms > 0:
        raise ValueError("noise rms must be positive")
    if not re > 1:
        raise ValueError("extinction ratio must exceed 1")
    # write 2q as the datasheet's 14.1 at BER 1e-12
    two_q = 14.1 if q == Q_BER_1E12 else 2 * q
    watts = in_rms * two_q * (re + 1) / (2 * resp * (re - 1))
    return 10 * math.log10(watts * 1000) + penalty_db


def isi_penalty_db(z0, i_pp, opening):
    """The eye's closure (ISI) penalty, dB: 10 log10 of the ideal opening
    Z0 x i_pp (a flat Zt, no ISI) over the model's PRBS opening. It is an
    optical power ratio (photocurrent follows optical power), so 10 log10."""
    if not opening > 0:
        raise ValueError(f"the eye is closed ({opening:g} V): no sensitivity")
    return 10 * math.log10(z0 * i_pp / opening)


# ---- the PRBS run ----

def photocurrent(pattern, n_bits, ui, iavg, re, samples_per_ui):
    """One period of the photocurrent on a grid of samples_per_ui per bit.

    pattern(t) is the normalised optical pattern (0 = the '0' level,
    1 = the '1' level); the current is 2 iavg/(re + 1) (1 + (re - 1) pattern),
    as in the eye bench: levels 2 re iavg/(re + 1) and 2 iavg/(re + 1)."""
    dt = ui / samples_per_ui
    t = np.arange(n_bits * samples_per_ui) * dt
    return t, 2 * iavg / (re + 1) * (1 + (re - 1) * pattern(t))


def periodic_response(zt, i, dt):
    """Output of Zt to a periodic current i, one period sampled at dt.

    The pattern repeats, so its spectrum is lines at k / (N dt): the FFT over
    one whole period is exact for the band-limited part, and Zt(0) = 0 blocks
    the mean."""
    i = np.asarray(i, dtype=float)
    n = len(i)
    spec = np.fft.rfft(i)
    f = np.fft.rfftfreq(n, dt)
    # block the mean: Zt(0) = 0
    h = np.zeros(len(f), dtype=complex)
    h[1:] = zt(f[1:])
    return np.fft.irfft(spec * h, n)

"""Model equation tests."""
import math

import numpy as np
import pytest

from model import bench, zt

F = np.logspace(2, 10, 8 * 40 + 1)          # 100 Hz to 10 GHz, 40 a decade, like the block runs


def two_pole(f, z, f1, f2, f_l=None):
    jf = 1j * f
    h = z / ((1 + jf / f1) * (1 + jf / f2))
    if f_l is not None:
        h = h * (jf / f_l) / (1 + jf / f_l)
    return h


# ---- the fits ----

def test_follower_pole_comes_back():
    h = 0.87 / (1 + 1j * F / 5.5e9)
    gain, f_sf = zt.follower_pole(F, h, 1.4e9)
    assert gain == pytest.approx(0.87, rel=1e-3)
    assert f_sf == pytest.approx(5.5e9, rel=0.01)


def test_follower_pole_at_another_frequency_too():
    h = 0.5 / (1 + 1j * F / 2e9)
    _, f_sf = zt.follower_pole(F, h, 3e9)
    assert f_sf == pytest.approx(2e9, rel=0.01)


def test_follower_with_no_droop_fails():
    h = np.full(len(F), 0.9, dtype=complex)
    with pytest.raises(zt.FitError):
        zt.follower_pole(F, h, 1e9)


@pytest.mark.parametrize("f1, f2", [(1.5e9, 4e9), (4e9, 1.5e9), (2e9, 2e9)])
def test_two_real_poles_come_back(f1, f2):
    z, p1, p2 = zt.core_poles(F, two_pole(F, 1100.0, f1, f2))
    assert z == pytest.approx(1100.0, rel=1e-3)
    assert sorted([abs(p1), abs(p2)]) == pytest.approx(sorted([f1, f2]), rel=0.01)


def test_a_complex_pair_comes_back():
    # (1 + j f/p)(1 + j f/p*) with p = 1.7 - 0.9j GHz: a core that peaks a little
    p = 1.7e9 - 0.9e9j
    h = 1000.0 / ((1 + 1j * F / p) * (1 + 1j * F / np.conj(p)))
    z, p1, p2 = zt.core_poles(F, h)
    assert z == pytest.approx(1000.0, rel=1e-3)
    assert abs(p1) == pytest.approx(abs(p), rel=0.01)
    assert {round(np.sign(p1.imag)), round(np.sign(p2.imag))} == {-1, 1}
    assert p1.real == pytest.approx(p.real, rel=0.01)
    # Q of that pair: |p| / (2 Re p)
    assert zt.pole_q(p1, p2) == pytest.approx(abs(p) / (2 * p.real), rel=0.01)


def test_q_of_two_equal_real_poles_is_a_half():
    assert zt.pole_q(1e9, 1e9) == pytest.approx(0.5)


def test_high_pass_comes_back_under_the_poles():
    h = two_pole(F, 900.0, 1.5e9, 4e9, f_l=5e3)
    f_l = zt.fit_high_pass(F, h, 900.0, 1.5e9, 4e9)
    assert f_l == pytest.approx(5e3, rel=0.01)


def test_core_poles_with_a_high_pass_below():
    h = two_pole(F, 900.0, 1.5e9, 4e9, f_l=5e3)
    z, p1, p2 = zt.core_poles(F, h)
    assert (abs(p1), abs(p2)) == pytest.approx((1.5e9, 4e9), rel=0.01)


def test_a_rising_response_has_no_poles():
    h = 1000.0 * (1 + 1j * F / 1e9)
    with pytest.raises(zt.FitError):
        zt.core_poles(F, h)


@pytest.mark.parametrize("bad", ["nan", "short", "falling_f", "zero"])
def test_garbled_data_fails(bad):
    f, h = F.copy(), two_pole(F, 1000.0, 1e9, 3e9)
    if bad == "nan":
        h[50] = np.nan
    elif bad == "short":
        f, h = f[:2], h[:2]
    elif bad == "falling_f":
        f = f[::-1]
    elif bad == "zero":
        h[10] = 0
    with pytest.raises(zt.FitError):
        zt.core_poles(f, h)


# ---- the figures ----

def test_upper_3db_of_one_pole():
    h = 1000.0 / (1 + 1j * F / 1.2e9)
    assert zt.f_upper_3db(F, h) == pytest.approx(1.2e9, rel=0.01)


def test_upper_3db_of_two_equal_poles():
    # |1/(1 + j x)^2| = 1/sqrt2 at x = sqrt(sqrt2 - 1) = 0.6436
    h = two_pole(F, 1000.0, 2e9, 2e9)
    assert zt.f_upper_3db(F, h) == pytest.approx(0.6436 * 2e9, rel=0.01)


def test_model_at_mid_band_and_dc():
    m = zt.ZtModel(z0=1000.0, f_l=5e3, f_in=2e9, f_d=3e9, f_sf=8e9)
    assert abs(m(zt.F_REF)) == pytest.approx(1000.0, rel=1e-3)
    assert abs(m(np.array([1e-6]))[0]) < 1e-3
    # at f_l the high-pass alone is 3 dB down and leads by 45 degrees
    assert abs(m(5e3)) == pytest.approx(1000.0 / math.sqrt(2), rel=1e-3)
    assert np.angle(m(5e3)) == pytest.approx(math.pi / 4, abs=1e-3)


def test_noise_of_a_flat_density_through_one_pole():
    # white s_in through Z0/(1 + j f/fp): the output noise over 0..inf is
    # s_in^2 Z0^2 fp pi/2; band 10 kHz..1 GHz with fp = 100 MHz:
    # integral = fp (atan(1e9/fp) - atan(1e4/fp)) = 1e8 (1.4711 - 0.0001) = 1.4710e8 Hz
    # In = s_in sqrt(1.4710e8) = 10 pA * 12128 = 0.1213 uA
    f = np.logspace(4, 9, 5 * 400 + 1)
    m = zt.ZtModel(z0=1000.0, f_l=1e-3, f_in=1e8, f_d=1e15, f_sf=1e15)
    s = np.full(len(f), 10e-12)
    assert zt.input_noise_rms(f, s, m) == pytest.approx(0.1213e-6, rel=0.01)


def test_noise_density_garbled_fails():
    m = zt.ZtModel(z0=1000.0, f_l=1e3, f_in=1e9, f_d=2e9, f_sf=8e9)
    f = np.logspace(4, 9, 11)
    with pytest.raises(zt.FitError):
        zt.input_noise_rms(f, np.full(11, np.nan), m)
    with pytest.raises(zt.FitError):
        zt.input_noise_rms(f, np.full(10, 1e-12), m)


def test_sensitivity_by_hand():
    # In = 0.7 uA, re = 5, 0.9 A/W, 2Q = 14.1:
    # P = 0.7e-6 * 14.1 * 6 / (2 * 0.9 * 4) = 5.922e-5 / 7.2 = 8.225e-6 W
    # 10 log10(8.225e-6 * 1000) = 10 log10(8.225e-3) = -20.849 dBm
    assert zt.sensitivity_dbm(0.7e-6) == pytest.approx(-20.849, abs=0.005)
    # a 1.5 dB penalty raises it by 1.5 dB
    assert zt.sensitivity_dbm(0.7e-6, 1.5) == pytest.approx(-19.349, abs=0.005)
    # twice the noise costs 3 dB
    assert zt.sensitivity_dbm(1.4e-6) - zt.sensitivity_dbm(0.7e-6) == pytest.approx(3.0103, abs=1e-3)


def test_sensitivity_needs_noise_and_an_extinction_ratio():
    with pytest.raises(ValueError):
        zt.sensitivity_dbm(0.0)
    with pytest.raises(ValueError):
        zt.sensitivity_dbm(1e-6, re=1.0)


def test_isi_penalty():
    # ideal 1 kohm x 50 uA = 50 mV; an opening of 25 mV is 3.01 dB down
    assert zt.isi_penalty_db(1000.0, 50e-6, 25e-3) == pytest.approx(3.0103, abs=1e-3)
    assert zt.isi_penalty_db(1000.0, 50e-6, 50e-3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        zt.isi_penalty_db(1000.0, 50e-6, -1e-3)


# ---- the periodic response and the PRBS eye ----

def test_periodic_response_of_a_sine():
    # a 100 MHz sine through one pole at 100 MHz: amplitude / sqrt2, 45 degrees late
    n, dt = 4000, 25e-12                      # 100 ns: ten whole periods
    t = np.arange(n) * dt
    m = zt.ZtModel(z0=1000.0, f_l=1e-3, f_in=1e8, f_d=1e15, f_sf=1e15)
    v = zt.periodic_response(m, 1e-6 * np.sin(2 * np.pi * 1e8 * t), dt)
    want = 1e-3 / math.sqrt(2) * np.sin(2 * np.pi * 1e8 * t - math.pi / 4)
    assert np.max(np.abs(v - want)) < 1e-6


def test_periodic_response_blocks_the_mean():
    m = zt.ZtModel(z0=1000.0, f_l=5e3, f_in=1e9, f_d=2e9, f_sf=8e9)
    v = zt.periodic_response(m, np.full(1024, 37.5e-6), 25e-12)
    assert np.max(np.abs(v)) < 1e-12


BITS7 = bench.eye.read_bits(bench.ROOT / "tests/cases/prbs7.txt")


def test_eye_of_a_wide_flat_model_is_the_ideal_opening():
    # a flat 1 kohm (poles far out, high-pass far down): opening = 1 kohm x 50 uA
    m = zt.ZtModel(z0=1000.0, f_l=1e-3, f_in=1e13, f_d=1e14, f_sf=1e15)
    opening, _, _, _ = bench.prbs_eye(m, BITS7)
    assert opening == pytest.approx(50e-3, rel=0.005)


@pytest.mark.parametrize("fp", [4e8, 8e8])
def test_eye_through_one_pole_against_its_settling(fp):
    # One pole, tau = 1/(2 pi fp); PRBS7's runs (6 zeros, 7 ones) settle to
    # within exp(-12) first. A lone '1' after zeros rises as the step response
    # 1 - exp(-t/tau) and a lone '0' after ones falls alike, so sampled t after
    # its boundary the eye is 1 - 2 exp(-t/tau) of the ideal 50 mV.
    # Ideal edges, sampled at the bit's end (t = UI): the upper bound
    #   1 - 2 exp(-UI/tau).
    # Linear edges of Te = 133.3 ps centred on the boundaries, sampled before
    # the next edge begins (t = UI - Te/2, less one step of the delay search,
    # UI/64 = 12.5 ps), where the ramp's response is
    # 1 - exp(-t/tau) sinh(Te/2tau)/(Te/2tau): the lower bound
    #   1 - 2 exp(-(UI - Te/2 - UI/64)/tau) sinh(Te/2tau)/(Te/2tau).
    # fp = 400 MHz: tau = 397.9 ps; upper 1 - 2 exp(-2.0106) = 0.7322;
    # lower 1 - 2 exp(-720.8/397.9)(1.0047) = 1 - 2 (0.1634)(1.0047) = 0.6716.
    # fp = 800 MHz: tau = 198.9 ps; upper 0.9641, lower 0.9457.
    tau = 1 / (2 * math.pi * fp)
    te = bench.prbs7.EDGE
    x = te / 2 / tau
    upper = 1 - 2 * math.exp(-bench.UI / tau)
    lower = 1 - 2 * math.exp(-(bench.UI - te / 2 - bench.UI / 64) / tau) * math.sinh(x) / x
    m = zt.ZtModel(z0=1000.0, f_l=1e-3, f_in=fp, f_d=1e14, f_sf=1e15)
    opening, _, _, _ = bench.prbs_eye(m, BITS7)
    assert lower * 50e-3 <= opening <= upper * 50e-3
    assert upper - lower < 0.07


def test_eye_of_an_inverting_model_is_closed():
    m = zt.ZtModel(z0=-1000.0, f_l=1e-3, f_in=1e13, f_d=1e14, f_sf=1e15)
    opening, _, _, _ = bench.prbs_eye(m, BITS7)
    assert opening == pytest.approx(-50e-3, rel=0.005)


def test_baseline_wander_of_a_high_corner():
    # a high-pass at 1 MHz (tau 159 ns) droops through PRBS7's runs of 7 bits
    # (5.6 ns): about 5.6/159 = 3.5 % each side, so the eye loses several %
    m = zt.ZtModel(z0=1000.0, f_l=1e6, f_in=1e13, f_d=1e14, f_sf=1e15)
    opening, _, _, _ = bench.prbs_eye(m, BITS7)
    assert 0.85 * 50e-3 < opening < 0.99 * 50e-3


def test_upper_3db_takes_the_last_fall():
    # a notch that dips 6 dB at 200 MHz, then the pole at 1.2 GHz: the ac
    # bench's fall=last takes the pole, not the notch
    jf = 1j * F
    notch = (1 + jf / 2e8 / 10 + (jf / 2e8) ** 2) / (1 + jf / 2e8 / 5 + (jf / 2e8) ** 2)
    h = 1000.0 * notch / (1 + jf / 1.2e9)
    assert abs(h[np.argmin(abs(F - 2e8))]) < 1000 / math.sqrt(2)
    assert zt.f_upper_3db(F, h) == pytest.approx(1.2e9, rel=0.03)

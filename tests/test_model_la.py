"""The model's LA stage: fits, noise, limiter, the lane's sensitivity, its runs."""
import math
import textwrap
from pathlib import Path

import numpy as np
import pytest

from model import bench, la, runner, zt
from test_model_runner import fake_corner, figures  # noqa: F401 (fixture)

ROOT = Path(__file__).resolve().parent.parent
F = 10 ** (6 + np.arange(174) / 40)             # 1 MHz to 20 GHz, 40 a decade, like la_ac


def two_pole(f, a0, p1, p2):
    jf = 1j * f
    return a0 / ((1 + jf / p1) * (1 + jf / p2))


# ---- the gain and the poles ----

@pytest.mark.parametrize("p1, p2", [(1.5e9, 4e9), (4e9, 1.5e9)])
def test_two_real_poles_come_back(p1, p2):
    a0, q1, q2 = la.fit_gain_poles(F, two_pole(F, 240.0, p1, p2))
    assert a0 == pytest.approx(240.0, rel=1e-3)
    assert (q1, q2) == pytest.approx((1.5e9, 4e9), rel=0.01)
    assert isinstance(q1, float) and isinstance(q2, float)


def test_a_complex_pair_comes_back():
    # p = 2.0 - 1.4j GHz: Q = |p| / (2 Re p) = 2.441 / 4.0 = 0.610, like the LA at tt
    p = 2.0e9 - 1.4e9j
    a0, q1, q2 = la.fit_gain_poles(F, two_pole(F, 200.0, p, np.conj(p)))
    assert a0 == pytest.approx(200.0, rel=1e-3)
    assert abs(q1) == pytest.approx(abs(p), rel=0.01)
    assert q1.real == pytest.approx(2.0e9, rel=0.01)
    assert {round(np.sign(q1.imag)), round(np.sign(q2.imag))} == {-1, 1}
    assert zt.pole_q(q1, q2) == pytest.approx(0.610, abs=0.005)


def test_the_model_keeps_the_gain_and_the_3db_frequency():
    # one pole at 1 GHz and one at 3 GHz: |A(100 MHz)| = 240 / sqrt(1.01 x 1.00111)
    # = 238.68 (47.557 dB)
    m = la.LaModel(*la.fit_gain_poles(F, two_pole(F, 240.0, 1e9, 3e9)), v_lo=-0.2, v_hi=0.2)
    assert la.gain_db(m) == pytest.approx(47.557, abs=0.003)
    f = np.logspace(6, 11, 4001)
    assert zt.f_upper_3db(f, m(f), la.F_LA) == pytest.approx(zt.f_upper_3db(F, two_pole(F, 240.0, 1e9, 3e9), la.F_LA),
                                                             rel=0.003)


def test_f0_of_two_equal_poles():
    # two equal poles at p (Q = 1/2, f0 = p): -3 dB (r = 2) at p sqrt(sqrt2 - 1) = 0.64359 p
    assert la.f0_for(0.5, 0.64359e9, 2.0, 1e6) == pytest.approx(1e9, rel=1e-4)


def test_a_rising_response_has_no_fit():
    with pytest.raises(zt.FitError):
        la.fit_gain_poles(F, 100.0 * (1 + 1j * F / 1e9))


def test_one_pole_comes_back_as_one_pole():
    # 100 V/V, one pole at 1 GHz: p1 = 1 GHz, the other pole a thousand times beyond
    a0, p1, p2 = la.fit_gain_poles(F, 100.0 / (1 + 1j * F / 1e9))
    assert a0 == pytest.approx(100.0, rel=1e-3)
    assert p1 == pytest.approx(1e9, rel=0.01)
    assert abs(p2) > 1000 * abs(p1)


def test_a_peak_beyond_the_fits_range_fails():
    # a pair of Q 8 (|p| 2 GHz, peaking 18 dB): beyond the grid's Q of 5
    p = 2e9 * (1 / 16 - 1j * math.sqrt(1 - 1 / 256))
    with pytest.raises(zt.FitError, match="edge"):
        la.fit_gain_poles(F, two_pole(F, 100.0, p, np.conj(p)))


@pytest.mark.parametrize("bad", ["nan", "short", "falling_f", "zero"])
def test_garbled_gain_data_fails(bad):
    f, h = F.copy(), two_pole(F, 240.0, 1e9, 3e9)
    if bad == "nan":
        h[50] = np.nan
    elif bad == "short":
        f, h = f[:2], h[:2]
    elif bad == "falling_f":
        f = f[::-1]
    elif bad == "zero":
        h[10] = 0
    with pytest.raises(zt.FitError):
        la.fit_gain_poles(f, h)


@pytest.mark.parametrize("model_db, tr_db", [(47.3, 47.5), (47.5, 47.3)])
def test_gain_error_is_the_size_of_the_difference(model_db, tr_db):
    # the row model_la_gain judges |model - transistors|: 0.2 dB in both orders
    assert la.gain_error_db(model_db, tr_db) == pytest.approx(0.2, abs=1e-12)


# ---- the noise ----

def test_noise_of_a_flat_density():
    # 10 nV/rtHz over 10 kHz..1 GHz: 10e-9 x sqrt(1e9 - 1e4) = 0.31623 mV
    f = np.logspace(4, 9, 201)
    assert la.noise_rms(f, np.full(len(f), 10e-9)) == pytest.approx(0.31623e-3, rel=1e-4)


def test_noise_of_a_one_over_f_density():
    # e^2 = K/f with K = 1e-12 V^2: integral = K ln(1e9/1e4) = 11.513e-12 V^2, 3.393 uV
    f = np.logspace(4, 9, 201)
    assert la.noise_rms(f, np.sqrt(1e-12 / f)) == pytest.approx(3.393e-6, rel=1e-3)


def test_noise_counts_only_the_band():
    # a density from 1 kHz to 10 GHz, 10 nV/rtHz in the band and 1 uV/rtHz outside it
    f = np.logspace(3, 10, 281)
    e = np.where((f >= 1e4 * 0.999) & (f <= 1e9 * 1.001), 10e-9, 1e-6)
    assert la.noise_rms(f, e) == pytest.approx(0.31623e-3, rel=1e-4)


@pytest.mark.parametrize("bad", ["nan", "negative", "length", "narrow", "falling"])
def test_garbled_noise_fails(bad):
    f = np.logspace(4, 9, 201)
    e = np.full(len(f), 10e-9)
    if bad == "nan":
        e[3] = np.nan
    elif bad == "negative":
        e[3] = -1e-9
    elif bad == "length":
        e = e[:-1]
    elif bad == "narrow":
        f = np.logspace(4, 8, 201)
    elif bad == "falling":
        f = f[::-1]
    with pytest.raises(zt.FitError):
        la.noise_rms(f, e)


# ---- the limiter ----

VD = np.array(runner.LA_DC_VD)


def test_limiter_of_a_known_swing():
    # rails +-0.2 V (400 mVpp), 240 V/V through a follower gain of 0.88
    vi = 0.88 * VD
    lo, hi = la.limiter_rails(vi, 0.2 * np.tanh(240 * vi / 0.2))
    assert (lo, hi) == pytest.approx((-0.2, 0.2), abs=1e-6)
    m = la.LaModel(a0=240.0, p1=2e9, p2=5e9, v_lo=lo, v_hi=hi)
    assert m.swing == pytest.approx(0.4, abs=1e-6)
    assert m.limit(np.array([-1.0, -0.1, 0.0, 0.15, 3.0])) == pytest.approx([-0.2, -0.1, 0.0, 0.15, 0.2])


def test_limiter_keeps_unequal_rails():
    # rails -0.15 and +0.25 V: the swing is 0.4 V, each rail where it is
    vi = 0.88 * VD
    lo, hi = la.limiter_rails(vi, 0.05 + 0.2 * np.tanh(240 * vi / 0.2))
    assert (lo, hi) == pytest.approx((-0.15, 0.25), abs=1e-6)


def test_an_inverting_transfer_fails():
    vi = 0.88 * VD
    with pytest.raises(zt.FitError):
        la.limiter_rails(vi, -0.2 * np.tanh(240 * vi / 0.2))


def test_a_transfer_that_has_not_limited_fails():
    # 2 V/V: still linear at the sweep's ends
    vi = 0.88 * VD
    with pytest.raises(zt.FitError):
        la.limiter_rails(vi, 2 * vi)


@pytest.mark.parametrize("bad", ["nan", "short", "unsorted", "one_sign"])
def test_garbled_transfer_fails(bad):
    vi = 0.88 * VD
    vo = 0.2 * np.tanh(240 * vi / 0.2)
    if bad == "nan":
        vo[4] = np.nan
    elif bad == "short":
        vi, vo = vi[:3], vo[:3]
    elif bad == "unsorted":
        vi = vi[::-1]
    elif bad == "one_sign":
        vi, vo = vi[10:], vo[10:]
    with pytest.raises(zt.FitError):
        la.limiter_rails(vi, vo)


# ---- the lane's noise and sensitivity ----

def test_lane_sensitivity_by_hand():
    # The front end: 10 pA/rtHz flat through a flat 1 kohm (poles far out):
    #   In = 10e-12 x sqrt(1e9 - 1e4) = 0.31623 uA.
    # The LA: 30 nV/rtHz flat: Vn = 0.94868 mV, over |Zt| = 1 kohm: 0.94868 uA.
    # In_lane = sqrt(0.1 + 0.9) uA = 1.0000 uA.
    # P = 1e-6 x 14.1 x 6 / (2 x 0.9 x 4) = 11.75 uW: 10 log10(0.01175) = -19.300 dBm;
    # with a 0.5 dB penalty, -18.800 dBm.
    f = np.logspace(4, 9, 201)
    m = zt.ZtModel(z0=1000.0, f_l=1e-3, f_in=1e13, f_d=1e14, f_sf=1e15)
    in_fe = zt.input_noise_rms(f, np.full(len(f), 10e-12), m)
    vn = la.noise_rms(f, np.full(len(f), 30e-9))
    lane = la.lane_noise_rms(in_fe, vn, abs(m(zt.F_REF)))
    assert in_fe == pytest.approx(0.31623e-6, rel=1e-3)
    assert lane == pytest.approx(1.0e-6, rel=1e-4)
    assert zt.sensitivity_dbm(lane) == pytest.approx(-19.300, abs=0.003)
    assert zt.sensitivity_dbm(lane, 0.5) == pytest.approx(-18.800, abs=0.003)


def test_lane_noise_is_the_front_ends_with_the_las_density_added():
    # through a real Zt shape: the LA's density e over |Zt(f)| added to the
    # front end's, through input_noise_rms, gives the same In_lane
    f = np.logspace(4, 9, 401)
    m = zt.ZtModel(z0=900.0, f_l=5e3, f_in=1.6e9, f_d=1.6e9, f_sf=4.8e9)
    s_in = np.full(len(f), 12e-12)
    e = 20e-9 * np.sqrt(1 + 1e6 / f)
    lane = la.lane_noise_rms(zt.input_noise_rms(f, s_in, m), la.noise_rms(f, e), abs(m(zt.F_REF)))
    both = zt.input_noise_rms(f, np.sqrt(s_in ** 2 + e ** 2 / np.abs(m(f)) ** 2), m)
    assert lane == pytest.approx(both, rel=1e-6)


def test_lane_noise_is_symmetric_in_its_two_parts():
    # unequal parts, either way round: 0.3 and 0.4 uA give 0.5 uA
    assert la.lane_noise_rms(0.3e-6, 0.4e-3, 1000.0) == pytest.approx(0.5e-6, rel=1e-9)
    assert la.lane_noise_rms(0.4e-6, 0.3e-3, 1000.0) == pytest.approx(0.5e-6, rel=1e-9)


def test_lane_noise_needs_a_positive_zt():
    with pytest.raises(ValueError):
        la.lane_noise_rms(0.3e-6, 0.4e-3, 0.0)
    with pytest.raises(ValueError):
        la.lane_noise_rms(-0.3e-6, 0.4e-3, 1000.0)


# ---- the runs: results, circuits ----

@pytest.mark.parametrize("bad", ["missing", "columns", "text", "nan", "empty"])
def test_read_table_garbled_fails(tmp_path, bad):
    p = tmp_path / "t.txt"
    rows = ["0.1 0.0877 0.2231", "0.2 0.1755 0.2231"]
    if bad == "columns":
        rows[1] = "0.2 0.1755"
    elif bad == "text":
        rows[1] = "0.2 0.1755 0.2231x"
    elif bad == "nan":
        rows[1] = "0.2 nan 0.2231"
    elif bad == "empty":
        rows = []
    if bad != "missing":
        p.write_text("\n".join(rows) + "\n")
    with pytest.raises(runner.RunError):
        runner.read_table(p, 3)


def test_read_table_reads_ngspice_exponents(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("0 0 2.60066E-05\n")
    assert runner.read_table(p, 3)[0, 2] == pytest.approx(2.60066e-5)


def test_la_circuit_drops_the_las_own_copy():
    c = runner.bench_circuit(ROOT / "benches" / "la_ac.sp", cells={"limiting_amp", "bias_tree", "out_buffer"})
    lines = c.splitlines()
    assert not any(ln.startswith(".include") and "limiting_amp" in ln for ln in lines)
    assert any(ln.startswith("Xla inp inn la_outp la_outn") for ln in lines)
    # the kit's standard cells stay: the netlist does not hold them all
    assert any(ln.startswith(".include") and "sky130_fd_sc_hd.spice" in ln for ln in lines)
    assert ".param vd=0 tpd=0 tpdt=1 tcal=1" in lines


def test_la_circuit_without_the_cell_keeps_the_include():
    c = runner.bench_circuit(ROOT / "benches" / "la_ac.sp")
    assert ".include" in c and "la_source.spice" in c and "Xla" not in c


def test_old_circuits_are_unchanged_by_the_cells():
    for name in ("core_ac.sp", "buffer_ac.sp", "ac.sp", "noise.sp"):
        deck = ROOT / "benches" / name
        cells = {"tia_core", "bias_tree", "out_buffer", "trim_dac", "supply_filter", "limiting_amp"}
        assert runner.bench_circuit(deck, cells=cells) == runner.bench_circuit(deck)


def test_a_netlist_without_the_la_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* corner\n")
    (tmp_path / "c.spice").write_text("* cells\n.subckt out_buffer in out vbn_buf vdd vss\n.ends\n")
    c = runner.Corner(tmp_path / "run", tmp_path / "h.spice", tmp_path / "c.spice")
    with pytest.raises(runner.RunError, match="limiting_amp"):
        runner.la_ac(c)


def test_subckt_names_follow_includes(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt A x\n.ends\n")
    (tmp_path / "b.spice").write_text(textwrap.dedent(f"""\
        .include {tmp_path / 'a.spice'}
        .SUBCKT Bb y z
        .ends
        """))
    assert runner.subckt_names(tmp_path / "b.spice") == {"a", "bb"}


# ---- the bench on a stand-in ngspice (tests/test_model_runner.py's) ----

def test_bench_prints_the_las_figures(fake_corner, capsys):  # noqa: F811
    assert bench.main(["--lane"]) == 0
    fig = figures(capsys.readouterr().out)
    # the stand-in LA: 240 V/V, poles 2 and 5 GHz; |A(100 MHz)| = 240 / sqrt(1.0025 x 1.0004)
    # = 239.65, 47.592 dB; rails +-0.2 V; 20 nV/rtHz, so 20e-9 x sqrt(1e9 - 1e4) = 0.6325 mV
    assert fig["la_gain_tr_db"] == pytest.approx(47.592, abs=0.002)
    assert fig["la_gain_db"] == pytest.approx(47.592, abs=0.01)
    assert fig["la_gain_err_db"] < 0.01
    assert (fig["la_p1_ghz"], fig["la_p2_ghz"]) == pytest.approx((2.0, 5.0), rel=0.01)
    assert fig["la_a0_db"] == pytest.approx(20 * math.log10(240), abs=0.01)
    assert fig["la_swing_mv"] == pytest.approx(400.0, abs=0.01)
    assert fig["la_noise_mvrms"] == pytest.approx(0.6325, rel=1e-3)
    assert fig["la_f_hi_ghz"] == pytest.approx(fig["la_f_hi_tr_ghz"], rel=0.005)
    # the lane: In_lane^2 = In^2 + (Vn / |Zt(10 MHz)|)^2, and the same eye penalty
    zt_ref = 10 ** (fig["zt_model_db"] / 20)
    want = math.hypot(fig["in_rms_ua"], fig["la_noise_mvrms"] * 1e3 / zt_ref)
    assert fig["lane_in_rms_ua"] == pytest.approx(want, rel=1e-4)
    assert fig["lane_sens_dbm"] - fig["sens_dbm"] == pytest.approx(
        10 * math.log10(fig["lane_in_rms_ua"] / fig["in_rms_ua"]), abs=2e-4)
    for name in ("la_curves.txt", "la_dc.txt", "la_noise_density.txt"):
        assert (fake_corner / "run" / name).is_file()
    assert (fake_corner / "run" / "la_ac").is_dir()


def test_bench_without_lane_runs_no_la(fake_corner, capsys):  # noqa: F811
    # the bench `model`: the front end's figures alone, and no LA run at all
    assert bench.main([]) == 0
    fig = figures(capsys.readouterr().out)
    assert "zt_err_db" in fig and "sens_dbm" in fig
    assert not any(k.startswith(("la_", "lane_")) for k in fig)
    assert not (fake_corner / "run" / "la_ac").exists()


def test_bench_refuses_unknown_arguments(capsys):
    assert bench.main(["--nokit"]) == 1
    assert "--nokit" in capsys.readouterr().err


@pytest.mark.parametrize("mode", ["la_garbled", "optran"])
def test_bench_fails_on_a_bad_la_run(fake_corner, capsys, monkeypatch, mode):  # noqa: F811
    monkeypatch.setenv("FAKE_MODE", mode)
    assert bench.main(["--lane"]) == 1
    out = capsys.readouterr()
    assert " = " not in out.out
    assert "model:" in out.err


def test_bench_fails_without_the_la_in_the_netlist(fake_corner, capsys):  # noqa: F811
    (fake_corner / "cells.spice").write_text("* cells\n")
    assert bench.main(["--lane"]) == 1
    out = capsys.readouterr()
    assert " = " not in out.out and "limiting_amp" in out.err


# ---- the runs' controls in real ngspice, on circuits with known answers ----

# An ideal LA in la_ac's node names: followers of 0.88 from bp, bn to inp, inn;
# v(la_outp,la_outn) = 0.2 tanh(240 v(inp,inn) / 0.2) behind 1 kohm and a
# capacitor that puts a pole at 2 GHz (79.577 fF). tcal is there as in la_ac.
TOY_LA = """\
.param vd=0 tcal=1
Vrp rdp 0 1.3
Vrn rdn 0 1.3
Vdp bp rdp dc {vd/2} ac 0.5
Vdn bn rdn dc {-vd/2} ac -0.5
Ep inp 0 bp 0 0.88
En inn 0 bn 0 0.88
Bp xp 0 V = 0.1 * tanh(240 * (v(inp) - v(inn)) / 0.2)
Bn xn 0 V = -0.1 * tanh(240 * (v(inp) - v(inn)) / 0.2)
Rp xp la_outp 1k
Rn xn la_outn 1k
Cp la_outp 0 79.577f
Cn la_outn 0 79.577f
"""

# la_noise's drive in its node names, with a known noise: each side a
# noiseless gain of 10 behind 1 kohm (4.07 nV/rtHz at 27 C), so v(lo2p,lo2n)
# carries sqrt(2) x 4.07 nV/rtHz over a differential gain of 10
TOY_NOISE = """\
.param tcal=1 vcm_la=0.6
Vi inp 0 0.7
Vj inn 0 0.7
Vcm cmla 0 {vcm_la}
Vcp lin_p cmla dc 0 ac 1
Ecn lin_n cmla lin_p cmla -1
Ep ep 0 lin_p cmla 10
En en 0 lin_n cmla 10
Rp ep lo2p 1k
Rn en lo2n 1k
Rlp lo2p 0 1e12
Rln lo2n 0 1e12
"""


def run_toy(tmp_path, circuit, control, outputs):
    (tmp_path / "h.spice").write_text("* corner\n.temp 27\n")
    (tmp_path / "c.spice").write_text("* cells\n")
    deck = runner.write_deck(tmp_path / "toy.sp", "toy", tmp_path / "h.spice", tmp_path / "c.spice",
                             circuit, control)
    runner.run_ngspice(deck, outputs, forbid=runner.NO_OP_FALLBACK)
    return tmp_path


def test_ac_control_on_a_known_la(tmp_path):
    d = run_toy(tmp_path, TOY_LA, runner.LA_AC_CONTROL, ["la.txt"])
    f, h = runner.read_wrdata(d / "la.txt", True, *runner.LA_SWEEP)
    # 240 / (1 + j f / 2 GHz): 47.6042 dB at low f, 47.5934 dB at 100 MHz, -3 dB at 2 GHz
    assert 20 * np.log10(abs(zt.value_at(f, h, 1e8))) == pytest.approx(47.5934, abs=0.002)
    assert zt.f_upper_3db(f, h, la.F_LA) == pytest.approx(2e9, rel=0.01)


def test_gain_control_on_a_known_la(tmp_path):
    d = run_toy(tmp_path, TOY_LA, runner.LA_GAIN_CONTROL, ["la_gain.txt"])
    assert runner.read_la_gain(d) == pytest.approx(47.5934, abs=0.002)


def test_dc_control_on_a_known_la(tmp_path):
    d = run_toy(tmp_path, TOY_LA, runner.la_dc_control(), ["la_dc.txt"])
    vi, vo = runner.read_la_dc(d)
    # inp - inn = 0.88 vd (a positive vd raises inp); rails +-0.2 V
    assert vi == pytest.approx(0.88 * VD, abs=1e-9)
    assert la.limiter_rails(vi, vo) == pytest.approx((-0.2, 0.2), abs=1e-5)


def test_noise_control_on_a_known_circuit(tmp_path):
    d = run_toy(tmp_path, TOY_NOISE, runner.LA_NOISE_CONTROL, ["la_psd.txt"])
    f, e = runner.read_wrdata(d / "la_psd.txt", False, *runner.NOISE_BAND)
    # differential input-referred: sqrt(2 x 4 k T x 1 kohm) / 10 = 0.5756 nV/rtHz
    k_t = 1.380649e-23 * 300.15
    assert e == pytest.approx(np.full(len(f), math.sqrt(2 * 4 * k_t * 1e3) / 10), rel=0.01)


def test_a_wrong_count_of_dc_steps_fails(tmp_path):
    (tmp_path / "la_dc.txt").write_text("0.1 0.088 0.2\n0.2 0.176 0.2\n")
    with pytest.raises(runner.RunError):
        runner.read_la_dc(tmp_path)


@pytest.mark.parametrize("text", ["", "47.5\n47.6\n", "47.5 1\n", "nan\n"])
def test_a_garbled_gain_file_fails(tmp_path, text):
    (tmp_path / "la_gain.txt").write_text(text)
    with pytest.raises(runner.RunError):
        runner.read_la_gain(tmp_path)

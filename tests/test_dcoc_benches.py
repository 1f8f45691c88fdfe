"""dcoc_step and lane_wake bench arithmetic on ideal stand-ins with known answers."""
import math

import pytest

from test_bench_decks import run, standin  # noqa: E402  (the deck runner the bench tests share)


# ---- dcoc_step: an ideal LA with an ideal DC offset cancellation loop ----
# The followers: inp and inn are 0.6 V plus 0.85 times the series sources.
# The LA: la_out = 0.25 tanh(A0 e / 0.25) with e = v(inp,inn) - kc (vc - vref).
# The integrator: 1 nF at xla.vc, fed gi (la_out - vos - alpha (vc - vref))
# through a low-pass of tauf; vc tied to vref by 1 ohm while cal is high.
A0, KC, C = 200.0, 0.1, 1e-9
W_LO = 2 * math.pi * 10e3                 # the loop's crossover, 10 kHz
GI = W_LO * C / (A0 * KC)
VS = 0.25                                 # the output's saturated swing
# A0 as the deck reads it: 40 mV over the inputs that give +-20 mV
A0_READ = 0.04 / (2 * VS / A0 * math.atanh(0.02 / VS))
GF = 0.85


def la_net(a0=A0, kc=KC, vos=10e-3, alpha=50e-3, tauf=1e-9, clamp=None):
    net = ("Vrp rdp 0 1.3\nVrn rdn 0 1.3\n"
           "Vdp bp rdp dc {vd/2} ac 0.5\nVdn bn rdn dc {-vd/2} ac -0.5\n"
           f"Bfp inp 0 v = 0.6 + {GF} * (v(bp) - 1.3)\nBfn inn 0 v = 0.6 + {GF} * (v(bn) - 1.3)\n"
           "Vvr xla.vref 0 0.6\n"
           f"Be e 0 v = v(inp) - v(inn) - {kc} * (v(xla.vc) - v(xla.vref))\n"
           f"Bop la_outp 0 v = 1.2 + {VS / 2} * tanh({a0} * v(e) / {VS})\n"
           f"Bon la_outn 0 v = 1.2 - {VS / 2} * tanh({a0} * v(e) / {VS})\n"
           "Bf f 0 v = v(la_outp) - v(la_outn)\n"
           f"Rf f f2 1k\nCf f2 0 {tauf / 1e3}\n"
           f"Ci xla.vc 0 {C}\n"
           f"Bi 0 xla.vc i = {GI} * (1 - {{tcal}}) * (v(f2) - {vos} - {alpha} * (v(xla.vc) - v(xla.vref)))\n"
           "Rcal xla.vc xla.vref r = {1 + 1e12 * (1 - tcal)}\n")
    if clamp:
        # the integrator's output range: vref +- clamp, through sharp diodes
        net += (f"Vch ch xla.vref {clamp}\nVcl xla.vref cl {clamp}\n"
                "Dch xla.vc ch dclamp\nDcl cl xla.vc dclamp\n.model dclamp d is=1e-15 n=0.2\n")
    return net


def la_network(**kw):
    return standin("dcoc_step.sp", la_net(**kw), after=".param")


def settled_residual_mv(vin, a0=A0, kc=KC, vos=10e-3, alpha=50e-3):
    """la_out over the A0 that the deck reads, in mV, where the integrator
    rests: la_out = vos + alpha dvc."""
    e = 0.0
    for _ in range(200):
        dvc = (vin - e) / kc
        vla = vos + alpha * dvc
        e = VS / a0 * math.atanh(vla / VS)
    return vla / math.copysign(A0_READ, a0) * 1e3


def test_dcoc_step_first_order_known(tmp_path):
    p, f = run(tmp_path, la_network())
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert f["dcoc_a0"][0] == pytest.approx(A0_READ, rel=2e-3)
    assert f["dcoc_f_lo_khz"][0] == pytest.approx(10.0, rel=0.01)
    # a first-order loop: no overshoot
    assert f["dcoc_peak"] == [pytest.approx(1.0, abs=0.003)]
    pos, neg = settled_residual_mv(60e-3), settled_residual_mv(-60e-3)   # +0.200, -0.100
    assert f["dcoc_residual_pos_mv"][0] == pytest.approx(pos, abs=2e-3)
    assert f["dcoc_residual_neg_mv"][0] == pytest.approx(neg, abs=2e-3)
    assert f["dcoc_residual_mv"][0] == pytest.approx(pos, abs=2e-3)
    assert f["dcoc_vin_pos_mv"][0] == pytest.approx(60.0, abs=0.01)
    assert f["dcoc_vin_neg_mv"][0] == pytest.approx(-60.0, abs=0.01)
    # with no offset applied the output rests at vos (the alpha term is tiny)
    assert f["dcoc_out0_mv"][0] == pytest.approx(9.98, abs=0.02)


@pytest.mark.parametrize("vos, alpha", [(10e-3, -50e-3), (-10e-3, 50e-3)])
def test_dcoc_step_worse_residual_either_sign(tmp_path, vos, alpha):
    # (10 mV, -50 mV/V): -0.100 at +60 mV, +0.200 at -60 mV, the worse from the
    # negative side; (-10 mV, +50 mV/V): +0.100 and -0.200, the worse negative
    p, f = run(tmp_path, la_network(vos=vos, alpha=alpha))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    pos, neg = settled_residual_mv(60e-3, vos=vos, alpha=alpha), settled_residual_mv(-60e-3, vos=vos, alpha=alpha)
    assert abs(pos) != pytest.approx(abs(neg), abs=0.05)
    assert f["dcoc_residual_pos_mv"][0] == pytest.approx(pos, abs=2e-3)
    assert f["dcoc_residual_neg_mv"][0] == pytest.approx(neg, abs=2e-3)
    assert f["dcoc_residual_mv"][0] == pytest.approx(neg, abs=2e-3)


@pytest.mark.parametrize("zeta", [0.5, 0.7])
def test_dcoc_step_known_overshoot(tmp_path, zeta):
    # a pole of tauf before the integrator: zeta = 1 / (2 sqrt(w tauf))
    tauf = 1 / (4 * zeta ** 2 * W_LO)
    p, f = run(tmp_path, la_network(tauf=tauf))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    want = 1 + math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))   # 1.163, 1.046
    assert f["dcoc_peak"] == [pytest.approx(want, abs=0.01)]


def test_dcoc_step_out_of_range_fails_the_row(tmp_path):
    # the integrator stops 0.3 V from vref: 60 mV needs 0.6 V, so the output
    # saturates at both signs and reads as the coarse sweep's end, 85 mV
    p, f = run(tmp_path, la_network(clamp=0.3))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert f["dcoc_residual_pos_mv"][0] == pytest.approx(100 * GF, abs=0.01)
    assert f["dcoc_residual_neg_mv"][0] == pytest.approx(-100 * GF, abs=0.01)
    assert abs(f["dcoc_residual_mv"][0]) > 1
    # with no offset the loop is in range and its step is measured
    assert f["dcoc_peak"] == [pytest.approx(1.0, abs=0.003)]


def test_dcoc_step_wrong_polarity_fails_the_row(tmp_path):
    # the correction's sign swapped (the planted fault's kind): the loop runs
    # to its range's end and the output saturates
    p, f = run(tmp_path, la_network(kc=-KC, clamp=0.3))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert abs(f["dcoc_residual_mv"][0]) > 1


def test_dcoc_step_inverting_la_keeps_the_sign(tmp_path):
    # an inverting LA with the correction inverted too: A0 reads negative and
    # the residual, referred to the input, keeps its sign
    p, f = run(tmp_path, la_network(a0=-A0, kc=-KC))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert f["dcoc_a0"][0] == pytest.approx(-A0_READ, rel=2e-3)
    want = settled_residual_mv(60e-3, a0=-A0, kc=-KC)     # -20 mV over -199.6: +0.100
    assert want == pytest.approx(0.1002, abs=1e-3)
    assert f["dcoc_residual_pos_mv"][0] == pytest.approx(want, abs=2e-3)


def test_dcoc_step_dead_la_fails(tmp_path):
    # the output does not follow the input: no A0, no figure, non-zero exit
    p, f = run(tmp_path, la_network(a0=1e-3))
    assert p.returncode != 0 and not f
    assert "dcoc_step:" in p.stdout


def test_dcoc_step_missing_correction_node_fails(tmp_path):
    # no xla.vc: the correction cannot be read, no figure, non-zero exit
    p, f = run(tmp_path, standin("dcoc_step.sp", la_net().replace("xla.vc", "xla.vx"), after=".param"))
    assert p.returncode != 0 and not f
    assert "xla.vc and xla.vref are not in the circuit" in p.stdout


def test_dcoc_step_no_low_corner_fails(tmp_path):
    # the integrator never runs (gi 0): the gain stays flat, no low corner
    net = la_net().replace(f"Bi 0 xla.vc i = {GI}", "Bi 0 xla.vc i = 0")
    assert "i = 0 *" in net
    p, f = run(tmp_path, standin("dcoc_step.sp", net, after=".param"))
    assert p.returncode != 0 and not f
    assert "no low corner" in p.stdout


# ---- lane_wake: a lane whose outputs and supply currents settle on known curves ----
# The front end's outputs: 0.65 and 0.645 V through 200 ohm each, so Ila
# moves v(fe_outp,fe_outn) by 400 ohm. The LA: la_out = 0.25 tanh(A0 (vin -
# vcor) / 0.25), vcor = 0 with cal high, and with cal low vin's 5 mV less the
# residual r(t): 0 with pd low throughout, and with pd falling at tpdt, 10 mV
# while pd is high and 10 mV exp(-(t - tpdt)/tau_r) after. The supplies draw
# 3 mA and 2 mA times (1 - exp(-(t - tpdt)/tau)); hold_b rises t_hold after.

def lane_network(a0=100.0, tau_r=2e-6, tau_dd=0.5e-6, tau_la=0.5e-6, t_hold=3e-6, pd_acts=True, hold=True):
    def up(tau):
        return f"({{tpd}} < 0.5 ? 1 : (time > tpdt ? 1 - exp(-(time - tpdt) / {tau}) : 0))"
    r = ("0" if not pd_acts else
         f"({{tpd}} < 0.5 ? 0 : (time > tpdt ? 10m * exp(-(time - tpdt) / {tau_r}) : 10m))")
    net = ("Vdd vdd 0 {vdd}\nVla vdd_la 0 {vdd}\nRpd pd 0 1k\n"
           "Vfp fep 0 0.65\nRfp fep xdut.fe_outp 200\nVfn fen 0 0.645\nRfn fen xdut.fe_outn 200\n"
           f"Bcor vcor 0 v = (1 - {{tcal}}) * (5m - {r})\n"
           f"Be e 0 v = v(xdut.fe_outp) - v(xdut.fe_outn) - v(vcor)\n"
           f"Bop la_outp 0 v = 1.2 + {VS / 2} * tanh({a0} * v(e) / {VS})\n"
           f"Bon la_outn 0 v = 1.2 - {VS / 2} * tanh({a0} * v(e) / {VS})\n"
           f"Bdd vdd 0 i = 3m * {up(tau_dd) if pd_acts else '1'}\n"
           f"Bla vdd_la 0 i = 2m * {up(tau_la) if pd_acts else '1'}\n")
    if hold:
        net += f"Bh xdut.xla.hold_b 0 v = ({{tpd}} > 0.5 && time < tpdt + {t_hold}) ? 0 : v(vdd_la)\n"
    return standin("lane_wake.sp", net, after="Ila")


def lane_a0_read(a0):
    return 0.04 / (2 * VS / a0 * math.atanh(0.02 / VS))


def test_lane_wake_output_sets_it(tmp_path):
    # A0 100: the output is within 1 mV at the input (la_out under 99.8 mV)
    # once r < 0.25/100 atanh(0.3992) = 1.056 mV: 2 us ln(10/1.056) = 4.496 us;
    # the supplies reach 1 % at 0.5 us ln 100 = 2.30 us
    p, f = run(tmp_path, lane_network())
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    r_set = VS / 100 * math.atanh(1e-3 * lane_a0_read(100) / VS)
    assert f["lane_wake_us"][0] == pytest.approx(2 * math.log(10e-3 / r_set), abs=0.02)
    assert f["la_hold_us"][0] == pytest.approx(3.0, abs=0.02)
    assert f["lane_a0"][0] == pytest.approx(lane_a0_read(100), rel=2e-3)
    assert f["lane_out_mv"][0] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("tau_dd, tau_la", [(1.5e-6, 0.5e-6), (0.5e-6, 1.5e-6)])
def test_lane_wake_either_supply_sets_it(tmp_path, tau_dd, tau_la):
    # one supply at 1.5 us ln 100 = 6.908 us, past the output's 4.50 us
    p, f = run(tmp_path, lane_network(tau_dd=tau_dd, tau_la=tau_la))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert f["lane_wake_us"][0] == pytest.approx(1.5 * math.log(100), abs=0.02)


def test_lane_wake_saturated_output_is_not_settled(tmp_path):
    # A0 1000: 1 mV at the input would allow a saturated output; the output
    # must also come within half its swing, r < 0.25/1000 atanh(0.5) = 0.1373 mV:
    # 2 us ln(10/0.1373) = 8.576 us
    p, f = run(tmp_path, lane_network(a0=1000.0))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    r_set = VS / 1000 * math.atanh(0.5)
    assert f["lane_wake_us"][0] == pytest.approx(2 * math.log(10e-3 / r_set), abs=0.02)


def test_lane_wake_never_settling_fails_the_row(tmp_path):
    # a residual that decays over 1 ms: the whole 38 us, over the 20 us row
    p, f = run(tmp_path, lane_network(tau_r=1e-3))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert f["lane_wake_us"] == [38.0]


def test_lane_wake_that_ignores_pd_fails(tmp_path):
    # nothing that pd switches: no figure, non-zero exit
    p, f = run(tmp_path, lane_network(pd_acts=False))
    assert p.returncode != 0 and "lane_wake_us" not in f
    assert "sits at its operating point while pd is high" in p.stdout


def test_lane_wake_missing_hold_node_fails(tmp_path):
    p, f = run(tmp_path, lane_network(hold=False))
    assert p.returncode != 0 and not any(k in f for k in ("lane_wake_us", "la_hold_us"))


def test_lane_wake_dead_la_fails(tmp_path):
    # the LA's output does not follow its input: no A0, no figure
    p, f = run(tmp_path, lane_network(a0=1e-3))
    assert p.returncode != 0 and not f

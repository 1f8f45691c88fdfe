"""lane_pdown, lane_power and lane_eye deck arithmetic on ideal stand-ins with known answers."""
import shlex
import sys
import tomllib
from pathlib import Path

import pytest

from test_bench_decks import ROOT, run, standin  # noqa: E402  (the deck runner the bench tests share)

sys.path.insert(0, str(ROOT / "benches"))
import lane_eye  # noqa: E402

# pd high ({tpd} = 1): the LA draws 3 uA and dout sits at 2 mV; pd low, dark:
# 2.4 mA, dout at 4 mV, la_out at +12 mV about a common mode of 1.2 V
PDOWN = """Rpd pd 0 1k
Vla vdd_la 0 {vdd}
Bl vdd_la 0 i = ({tpd} > 0.5) ? 3u : 2.4m
Bd dout 0 v = ({tpd} > 0.5) ? 0.002 : 0.004
Bp la_outp 0 v = ({tpd} > 0.5) ? 0 : 1.206
Bn la_outn 0 v = ({tpd} > 0.5) ? 0 : 1.194
"""


def test_pdown_known_levels(tmp_path):
    p, f = run(tmp_path, standin("lane_pdown.sp", PDOWN))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    assert f["la_pd_ua"] == [pytest.approx(3.0, rel=1e-3)]
    assert f["dout_pd_v"] == [pytest.approx(0.002, rel=1e-3)]
    assert f["dout_dark_v"] == [pytest.approx(0.004, rel=1e-3)]
    assert f["la_dark_mv"] == [pytest.approx(12.0, rel=1e-3)]
    assert f["la_cm_dark_v"] == [pytest.approx(1.2, rel=1e-4)]


def test_pdown_slow_wander_of_la_out_is_measured(tmp_path):
    # la_outp rising 3 mV a microsecond (1.5 mV between the halves, under the
    # 5 mV limit): the second microsecond's mean is 12 + 3 x 1.5 = 16.5 mV
    net = PDOWN.replace(": 1.206", ": 1.206 + 3m * time / 1u")
    p, f = run(tmp_path, standin("lane_pdown.sp", net))
    assert p.returncode == 0, p.stdout[-2000:]
    assert f["la_dark_mv"] == [pytest.approx(12.0 + 4.5, rel=1e-3)]


def test_pdown_swapped_outputs_read_negative(tmp_path):
    net = PDOWN.replace("Bp la_outp", "Bp la_outx").replace("Bn la_outn", "Bp2 la_outp").replace("Bp la_outx", "Bn la_outn")
    p, f = run(tmp_path, standin("lane_pdown.sp", net))
    assert f["la_dark_mv"] == [pytest.approx(-12.0, rel=1e-3)]


def test_pdown_that_ignores_pd_fails_the_row(tmp_path):
    # the LA draws its full current with pd high: 2400 uA, over the 5 uA row
    p, f = run(tmp_path, standin("lane_pdown.sp", PDOWN.replace("? 3u : 2.4m", "? 2.4m : 2.4m")))
    assert p.returncode == 0, p.stdout[-2000:]
    assert f["la_pd_ua"] == [pytest.approx(2400.0, rel=1e-3)]


def test_pdown_moving_dout_prints_nothing(tmp_path):
    # dout still ramping in the dark (a metastable or unsettled state): no figure
    net = PDOWN.replace("? 0.002 : 0.004", "? 0.002 : 0.004 + 0.1 * time / 2u")
    p, f = run(tmp_path, standin("lane_pdown.sp", net))
    assert p.returncode != 0 and "dout_dark_v" not in f and "la_pd_ua" not in f


def test_pdown_unsettled_la_out_prints_nothing(tmp_path):
    # la_out drifting by 10 mV a microsecond (the DCOC unsettled): no figure
    net = PDOWN.replace(": 1.206", ": 1.206 + 10m * time / 1u")
    p, f = run(tmp_path, standin("lane_pdown.sp", net))
    assert p.returncode != 0 and "la_dark_mv" not in f


def test_pdown_missing_node_fails(tmp_path):
    net = "\n".join(l for l in PDOWN.splitlines() if not l.startswith("Bd")) + "\n"
    p, f = run(tmp_path, standin("lane_pdown.sp", net))
    assert p.returncode != 0 and "dout_dark_v" not in f


# PRBS7 stand-in: constant currents, or 2 and 3 mA alternating each 0.4 ns
def power_network(vfe="{vdd}", vla="{vdd}", ila="pulse(2m 3m 0 1p 1p 0.4n 0.8n)"):
    return (f"Rpd pd 0 1k\nVpat0 pat 0 0.5\nVdd vdd 0 {vfe}\nVla vdd_la 0 {vla}\n"
            f"Bf vdd 0 i = 3m\nIl vdd_la 0 {ila}\n")


def test_power_known_average(tmp_path):
    p, f = run(tmp_path, standin("lane_power.sp", power_network(), after="Rpat"))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    assert f["la_power_mw"] == [pytest.approx(2.5 * 1.8, rel=2e-3)]
    assert f["fe_power_mw"] == [pytest.approx(3.0 * 1.8, rel=2e-3)]
    assert f["lane_power_mw"] == [pytest.approx(5.5 * 1.8, rel=2e-3)]


@pytest.mark.parametrize("vfe,vla", [(1.7, 1.9), (1.9, 1.7)])
def test_power_each_supply_at_its_own_voltage(tmp_path, vfe, vla):
    p, f = run(tmp_path, standin("lane_power.sp", power_network(vfe, vla), after="Rpat"))
    assert f["la_power_mw"] == [pytest.approx(2.5 * vla, rel=2e-3)]
    assert f["fe_power_mw"] == [pytest.approx(3.0 * vfe, rel=2e-3)]
    assert f["lane_power_mw"] == [pytest.approx(2.5 * vla + 3.0 * vfe, rel=2e-3)]


def test_power_over_budget_reads_so(tmp_path):
    # 3 mA from vdd_la: 5.4 mW, over the 5 mW row
    p, f = run(tmp_path, standin("lane_power.sp", power_network(ila="dc 3m"), after="Rpat"))
    assert f["la_power_mw"] == [pytest.approx(5.4, rel=2e-3)]


def test_power_missing_supply_fails(tmp_path):
    net = power_network().replace("Vla vdd_la 0 {vdd}\n", "Rla vdd_la 0 1k\n")
    p, f = run(tmp_path, standin("lane_power.sp", net, after="Rpat"))
    assert p.returncode != 0 and "la_power_mw" not in f


# lane_eye: dout follows the pattern with its 133 ps 0-100 % ramps (80 ps
# 20-80 %), la_out is 8000 ohm x iavg peak-to-peak about 1.2 V
EYE = """Rpd pd 0 1k
Vla vdd_la 0 {vdd}
Bd dout 0 v = {vdd} * v(pat)
Bp la_outp 0 v = 1.2 + 4000 * {iavg} * (v(pat) - 0.5)
Bn la_outn 0 v = 1.2 - 4000 * {iavg} * (v(pat) - 0.5)
"""


def test_lane_eye_deck_and_post(tmp_path, monkeypatch, capsys):
    pwl = (ROOT / "tests/cases/prbs7_pwl.spice").read_text()
    p, _ = run(tmp_path, standin("lane_eye.sp", EYE + pwl, after="Rpat"))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the post's arguments as the configuration gives them
    cfg = tomllib.loads((ROOT / "signoff/rx_frontend.toml").read_text())
    post = next(b["post"] for b in cfg["bench"] if b["name"] == "lane_eye")
    args = shlex.split(post)[2:]
    assert "--case" in args
    assert lane_eye.main(args) == 0
    f = {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in capsys.readouterr().out.splitlines()}
    for tag, iavg in (("7u5", 7.5e-6), ("37u5", 37.5e-6), ("300u", 300e-6)):
        assert f[f"dout_eye_ui_{tag}"] == pytest.approx(1.0, abs=0.005)
        assert f[f"dout_rise_ps_{tag}"] == pytest.approx(80.0, abs=1.0)
        assert f[f"dout_fall_ps_{tag}"] == pytest.approx(80.0, abs=1.0)
        assert f[f"la_swing_mv_{tag}"] == pytest.approx(8000 * iavg * 1e3, rel=1e-3)
        assert f[f"la_eye_mv_{tag}"] == pytest.approx(8000 * iavg * 1e3, rel=1e-3)

"""The lane trim (trim/lane.py) on stand-ins with known answers."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from trim import lane
from trim.session import NgspiceError

ROOT = Path(__file__).resolve().parent.parent

# A lane whose LA input offset is raw + (1 - 2 ts) m 4.5 mV (as the front
# end's), and whose la_out is a limiter, 0.25 tanh(gain v / 0.25) V: with cal
# high v is the LA's input; with cal low the DC part is divided by k (the
# DCOC's loop gain) and the 10 MHz part passes through a 159 Hz high-pass.
# dout is high above 50 mV of la_out.
STAND_IN = """stand-in lane: known offset, gain and DCOC residual
.param iavg=0 er=5 tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0 tpd=0 tpdt=1 tcal=0 raw={raw} gain={gain} k={k}
.subckt stub pdn
Bfe fe_outp 0 v = 0.6 + 1e-3 * (raw + (1 - 2 * ts) * (tm0 + 2 * tm1 + 4 * tm2 + 8 * tm3 + 16 * tm4) * 4.5) + 1m * v(pdn)
Vfn fe_outn 0 0.6
.ends
Xdut pd stub
Iac 0 pd dc 0 ac 1
Rpd pd 0 1
Bac fp2 0 v = v(xdut.fe_outp) - v(xdut.fe_outn)
Chp fp2 hp 1u
Rhp hp 0 1k
Bla la_outp 0 v = 0.6 + 0.25 * tanh(gain * (tcal * (v(xdut.fe_outp) - v(xdut.fe_outn)) + (1 - tcal) * ((v(xdut.fe_outp) - v(xdut.fe_outn)) / k + v(hp))) / 0.25)
Vln la_outn 0 0.6
Bd dout 0 v = 1.8 * (v(la_outp) - v(la_outn) > 0.05 ? 1 : 0)
Vla vdd_la 0 1.8
.end
"""


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the lane trim's session tests can't run")


def stand_in(tmp_path, raw=40.0, gain=100, k=500):
    (tmp_path / "lane.sp").write_text(STAND_IN.format(raw=raw, gain=gain, k=k))
    return "lane.sp"


# codes as the front end's search gives them (tests/test_trim.py, LSB 4.5 mV):
# the limiter is odd and monotonic, so its saturated readings keep the signs
# and the order of the magnitudes that the search and the comparison use
@pytest.mark.parametrize("raw, gain, code, la_in", [
    (40.0, 100, 41, -0.5),
    (-13.0, 100, 3, 0.5),
    (40.0, 500, 41, -0.5),
    (20.0, 60, 36, 2.0),
])
def test_whole_procedure_known_lane(tmp_path, raw, gain, code, la_in):
    need_ngspice()
    deck = stand_in(tmp_path, raw=raw, gain=gain)
    r, (la_out, la_in_mv, g, dout), count = lane.run(deck, cwd=tmp_path, log=tmp_path / "s.log")
    assert r.code == code
    assert la_in_mv == pytest.approx(la_in, abs=1e-3)
    # the DCOC divides the DC offset by k = 500; the 10 MHz gain is the LA's
    assert la_out == pytest.approx(gain * la_in / 500, rel=2e-3)
    assert g == pytest.approx(gain, rel=5e-3)
    assert abs(la_out) / g == pytest.approx(abs(la_in) / 500, rel=5e-3)
    assert dout == pytest.approx(0.0, abs=1e-6)
    # every search reading and the four cal-low operating points were counted
    assert count == len(r.readings) + 2
    log = (tmp_path / "s.log").read_text()
    assert "alterparam tcal=1" in log and "alterparam tcal=0" in log
    assert "alterparam iavg=7.5e-06" in log
    wave = (tmp_path / lane.EYE_FILE).read_text().split("\n")[0].split()
    assert len(wave) == 6 and float(wave[0]) == pytest.approx(lane.EYE_FROM_NS * 1e-9, rel=1e-3)


def test_dout_high_in_the_dark_is_read(tmp_path):
    need_ngspice()
    # a weak DCOC (k = 0.5) leaves la_out at 100 x 0.5 mV / 0.5 = 100 mV before
    # the limiter, about 95 mV after it: dout follows its sign
    deck = stand_in(tmp_path, raw=40.0, gain=100, k=0.5)
    _, (la_out, _, _, dout), _ = lane.run(deck, cwd=tmp_path)
    assert la_out < -50.0 and dout == pytest.approx(0.0, abs=1e-6)
    deck = stand_in(tmp_path, raw=-13.0, gain=100, k=0.5)
    _, (la_out, _, _, dout), _ = lane.run(deck, cwd=tmp_path)
    assert la_out > 50.0 and dout == pytest.approx(1.8, abs=1e-6)


def test_failed_reading_raises(tmp_path):
    need_ngspice()
    # a lane whose la_out node is missing: every reading fails
    (tmp_path / "lane.sp").write_text(STAND_IN.format(raw=40, gain=100, k=500).replace("Vln la_outn 0 0.6\n", ""))
    with pytest.raises(NgspiceError):
        lane.run("lane.sp", cwd=tmp_path)


def test_deck_text_uses_the_netlist_for_the_cells(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt rx_frontend a b\n.ends\n.SUBCKT limiting_amp a b\n.ends\n")
    t = lane.deck_text("/h/header.spice", str(net), pdk_root="/kit")
    assert f".include {net}" in t and ".include /h/header.spice" in t
    assert "$ROOT" not in t and "$PDK_ROOT" not in t
    assert f".include {ROOT}/spice/rx_lane.spice" in t
    assert f"{ROOT}/spice/rx_frontend.spice" not in t
    assert f"{ROOT}/build/limiting_amp.spice" not in t
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in t
    assert "Iac 0 pd dc 0 ac 1" in t and "Bpd 0 pd i = 2*iavg/(er+1)" in t


def test_deck_text_without_a_cell_fails(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt rx_frontend a b\n.ends\n")
    with pytest.raises(lane.LaneDeckError, match="limiting_amp"):
        lane.deck_text("/h/header.spice", str(net))


def test_fixture_that_lost_an_include_fails(tmp_path, monkeypatch):
    f = tmp_path / "lane.spice"
    f.write_text(lane.FIXTURE.read_text().replace(".include $ROOT/build/limiting_amp.spice\n", ""))
    monkeypatch.setattr(lane, "FIXTURE", f)
    with pytest.raises(lane.LaneDeckError, match="limiting_amp"):
        lane.fixture_text()


def run_main(env):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env)
    return subprocess.run([sys.executable, "-m", "trim", "--lane"], cwd=ROOT, env=e,
                          capture_output=True, text=True)


def test_main_without_signoff_environment_fails():
    p = run_main({})
    assert p.returncode == 1 and "SIGNOFF_HEADER" in p.stderr
    assert "dcoc_residual_mv" not in p.stdout


def test_main_missing_netlist_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    p = run_main({"SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                  "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                  "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 1 and "none.spice" in p.stderr
    assert "dcoc_residual_mv" not in p.stdout


def test_main_netlist_without_the_la_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "c.spice").write_text(".subckt rx_frontend a b\n.ends\n")
    p = run_main({"SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                  "SIGNOFF_NETLIST": str(tmp_path / "c.spice"),
                  "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 1 and "limiting_amp" in p.stderr
    assert "dcoc_residual_mv" not in p.stdout


def test_main_unknown_argument_fails():
    p = subprocess.run([sys.executable, "-m", "trim", "--nokit"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "--nokit" in p.stderr


# ---- the 7.5 uA eye, measured as the lane eye bench measures it ----

UI = lane.EYE_UI


def eye_file(tmp_path, jitter, invert=False, vdd=1.8, name="eye.txt"):
    """dout reproducing PRBS7 with 60 ps edges, delayed 1.3 UI; the i-th
    transition moved by jitter(i) UI; from EYE_FROM_NS to EYE_STOP_NS, in the
    lane eye bench's six columns."""
    import numpy as np
    text = [ln for ln in lane.BITS.read_text().splitlines() if not ln.lstrip().startswith("#")]
    bits = [int(c) for c in "".join("".join(text).split())]
    n = len(bits)
    pts, level, i = [(0.0, bits[-1])], bits[-1], 0
    for p in range(4):
        for k in range(n):
            if bits[k] != bits[k - 1]:
                tc = (p * n + k + 1.3 + jitter(i)) * UI
                pts += [(tc - 30e-12, level), (tc + 30e-12, bits[k])]
                level, i = bits[k], i + 1
    tp, vp = np.array(pts).T
    t = np.arange(lane.EYE_FROM_NS * 1e-9, lane.EYE_STOP_NS * 1e-9, 5e-12)
    v = np.interp(t, tp, vp)
    if invert:
        v = 1 - v
    f = tmp_path / name
    np.savetxt(f, np.column_stack([t, vdd * v, t, 0.4 * v - 0.2, t, np.full_like(t, vdd)]), fmt="%.9e")
    return f


def test_eye_opening_known_spread(tmp_path):
    # crossings at +0.15 and -0.05 UI in turn: a spread of 0.2 UI, 0.8 UI open
    f = eye_file(tmp_path, lambda i: 0.15 if i % 2 else -0.05)
    assert lane.eye_opening_ui(f) == pytest.approx(0.8, abs=0.01)
    f = eye_file(tmp_path, lambda i: 0.0)
    assert lane.eye_opening_ui(f) == pytest.approx(1.0, abs=0.01)


def test_eye_of_an_inverted_dout_is_closed(tmp_path):
    # dout the pattern's complement: every edge of the wrong sense reads 0
    f = eye_file(tmp_path, lambda i: 0.0, invert=True)
    assert lane.eye_opening_ui(f) == 0.0


def test_eye_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(lane.EyeError):
        lane.eye_opening_ui(tmp_path / "none.txt")
    f = eye_file(tmp_path, lambda i: 0.0)
    lines = f.read_text().splitlines()
    f.write_text("\n".join(lines[:100] + ["1.0e-7 x 1.0e-7 0 1.0e-7 1.8"] + lines[100:]) + "\n")
    with pytest.raises(lane.EyeError):
        lane.eye_opening_ui(f)
    # four columns (the file without vdd_la) is refused
    f.write_text("\n".join(" ".join(l.split()[:4]) for l in lines) + "\n")
    with pytest.raises(lane.EyeError):
        lane.eye_opening_ui(f)

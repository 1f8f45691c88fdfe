"""The ac and noise benches' own arithmetic, run by ngspice on stand-ins for
the front end whose transimpedance and noise are known.

Each stand-in replaces the fixture (rx_frontend, the photodiode and the LA)
with ideal elements; the bench's control section runs unchanged.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")

# 1 kohm, a high-pass at 10 kHz and a low-pass at 1 GHz, outputs around 0.6 V
BANDPASS = """R1 pd 0 1k noisy=0
Eb0 pb 0 pd 0 1
Chp pb hp 1.59155n
Rhp hp 0 10k noisy=0
Ebuf hb 0 hp 0 1
Rlp hb lp 1k noisy=0
Clp lp 0 159.155f
Ep outp vcm lp 0 0.5
En vcm outn lp 0 0.5
Vcm vcm 0 0.6
"""
# a noisy 1 kohm into noiseless followers: |Zt| = 1 kohm, flat
NOISY_R = """R1 pd 0 1k
Ep outp vcm pd 0 0.5
En vcm outn pd 0 0.5
Vcm vcm 0 0.6
"""


def standin(deck, network):
    out = []
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.startswith((".lib", ".include")):
            continue
        out.append(line)
        if line.startswith("Ipd"):
            out.append(network)
    return "\n".join(out) + "\n"


def run(tmp_path, text):
    (tmp_path / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figs = {}
    for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", p.stdout, re.M):
        figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return p, figs


def test_ac_known_band(tmp_path):
    p, f = run(tmp_path, standin("ac.sp", BANDPASS))
    assert len(f.get("zt_db", [])) == 8, p.stdout[-3000:]
    for z in f["zt_db"]:
        assert z == pytest.approx(60.0, abs=0.05)
    for fh in f["f_hi_mhz"]:
        assert fh == pytest.approx(1000, rel=0.02)
    for fl in f["f_lo_khz"]:
        assert fl == pytest.approx(10, rel=0.02)
    for v in f["vcm_v"]:
        assert v == pytest.approx(0.6, abs=1e-6)
    # the curve file that the datasheet plot reads
    assert (tmp_path / "zt_00-30u.txt").is_file()


def test_ac_one_output_lost_reads_6db_down(tmp_path):
    p, f = run(tmp_path, standin("ac.sp", BANDPASS.replace("Ep outp vcm", "Ep outp_x vcm")
                                 + "Rx outp 0 1k\n"))
    # outp no longer carries the signal: half the transimpedance, 6 dB down
    assert all(z == pytest.approx(54.0, abs=0.05) for z in f["zt_db"])


def test_ac_missing_output_prints_no_figure(tmp_path):
    text = standin("ac.sp", BANDPASS).replace("let zdb = db(v(outp) - v(outn))", "let zdb = db(v(nonode) - v(outn))")
    p, f = run(tmp_path, text)
    assert "zt_db" not in f and "f_hi_mhz" not in f


def test_noise_of_a_known_resistor(tmp_path):
    p, f = run(tmp_path, standin("noise.sp", NOISY_R))
    assert len(f.get("in_rms_ua", [])) == 8, p.stdout[-3000:]
    kt4 = 4 * 1.380649e-23 * 300.15
    want = math.sqrt(kt4 / 1e3 * (1e9 - 1e4)) * 1e6   # uArms, 10 kHz to 1 GHz
    for v in f["in_rms_ua"]:
        assert v == pytest.approx(want, rel=0.02)


def test_noise_missing_output_prints_no_figure(tmp_path):
    text = standin("noise.sp", NOISY_R).replace("let zt = mag(v(outp) - v(outn))", "let zt = mag(v(nonode) - v(outn))")
    p, f = run(tmp_path, text)
    assert "in_rms_ua" not in f

"""The dac_steps bench's arithmetic, run by ngspice on a stand-in for the
front end whose output is a known function of the trim code.

The stand-in replaces rx_frontend, the photodiode and the LA with an ideal
voltage at outp: u(m) = sum of bit weights for s = 0 and d(m) = -(sum of other
weights) for s = 1, read from the trim pins' levels. The bench's own control
section, unchanged, must then print the known range, mean step, smallest and
largest step, whichever half of the sweep holds them.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches/dac_steps.sp").read_text()

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")


def standin(wu, wd):
    """Deck text: the bench with the front end replaced by a staircase."""
    bit = lambda k: f"(v(m{k}) > 0.9)"
    up = " + ".join(f"{w}e-3*{bit(k)}" for k, w in enumerate(wu))
    dn = " + ".join(f"{w}e-3*{bit(k)}" for k, w in enumerate(wd))
    model = (f"Bout outp 0 v = (v(s) > 0.9) ? -({dn}) : ({up})\n"
             "Rout outp 0 1k\nVon outn 0 0\n"
             + "".join(f"Rl{k} m{k} 0 1meg\n" for k in range(5)) + "Rls s 0 1meg\n")
    out = []
    for line in DECK.splitlines():
        if line.startswith((".lib", ".include", "Xpd", "Ipd", "Xdut", "Xla", "Iref")):
            continue
        out.append(line)
        if line.startswith("Vla"):
            out.append(model)
    return "\n".join(out) + "\n"


def run(tmp_path, text):
    deck = tmp_path / "dac_steps.sp"
    deck.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figs = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M):
        figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return p, figs


WU = [5, 10, 20, 40, 83]   # u: every step 5 mV but 15 -> 16, 8 mV
WD = [5, 10, 20, 40, 77]   # d: every step 5 mV but 15 -> 16, 2 mV


@pytest.mark.parametrize("wu, wd, big, small", [(WU, WD, 8, 2), (WD, WU, 8, 2)])
def test_known_staircase_in_both_orders(tmp_path, wu, wd, big, small):
    p, f = run(tmp_path, standin(wu, wd))
    assert "lsb_mv" in f, p.stdout[-2000:] + p.stderr[-2000:]
    ru, rd = sum(wu), sum(wd)
    assert sorted(f["range_mv"]) == pytest.approx(sorted([ru, rd]), abs=0.05)
    assert f["lsb_mv"][0] == pytest.approx((ru + rd) / 62, abs=0.01)
    assert f["lsb_max_mv"][0] == pytest.approx(big, abs=0.05)
    assert f["lsb_min_mv"][0] == pytest.approx(small, abs=0.05)
    assert f["offset0_mv"][0] == pytest.approx(0, abs=0.01)


def test_inverted_trim_gives_negative_steps(tmp_path):
    # a DAC whose sign acts the wrong way round shows as negative range and step
    p, f = run(tmp_path, standin([-w for w in WU], [-w for w in WD]))
    assert min(f["range_mv"]) < 0 and f["lsb_mv"][0] < 0 and f["lsb_min_mv"][0] < 0


def test_missing_output_prints_no_figure(tmp_path):
    text = standin(WU, WD).replace("let vd = v(outp) - v(outn)", "let vd = v(nonode) - v(outn)")
    p, f = run(tmp_path, text)
    assert "lsb_mv" not in f and "range_mv" not in f

"""dac_mono bench arithmetic."""
from pathlib import Path

import pytest

from test_bench_decks import run  # noqa: E402  (the deck runner the bench tests share)

ROOT = Path(__file__).resolve().parent.parent
# the fixture's statements, which the stand-in replaces
DROP = (".lib", ".include", "Xdac", "XRp", "XRn", "Ip ", "In ", "Iref", "XMNd")
STEP = 6.0   # mV, the stand-in's LSB


def standin(network, after="Vdd"):
    """The deck without its models and fixture (continuation lines of a
    dropped statement go with it), with `network` after the line that starts
    with `after`."""
    out, dropping = [], False
    for line in (ROOT / "benches" / "dac_mono.sp").read_text().splitlines():
        if not line.startswith("+"):
            dropping = line.startswith(DROP)
        if dropping:
            continue
        out.append(line)
        if line.startswith(after):
            out.append(network)
    return "\n".join(out) + "\n"


def dac(weights, sign=1, dn="dn"):
    """An ideal DAC: the magnitude (sum of the weights of the set bits, mV)
    pulls dp down from 1.2 V when s = 1 and dn down when s = 0; sign -1 swaps
    the two, as a DAC whose sign acts the wrong way round."""
    mag = " + ".join(f"{w}e-3*(v(m{k}) > 0.9)" for k, w in enumerate(weights))
    s1, s0 = "(v(s) > 0.9)", "(v(s) < 0.9)"
    at_dp, at_dn = (s1, s0) if sign > 0 else (s0, s1)
    return (f"Bdp dp 0 v = 1.2 - {at_dp} * ({mag})\n"
            f"Bdn {dn} 0 v = 1.2 - {at_dn} * ({mag})\n"
            + "".join(f"Rl{k} m{k} 0 1meg\n" for k in range(5)) + "Rls s 0 1meg\n")


def test_equal_steps_read_as_the_step(tmp_path):
    p, f = run(tmp_path, standin(dac([STEP * 2 ** k for k in range(5)])))
    assert p.returncode == 0 and "step_min_mv" in f, p.stdout[-2000:] + p.stderr[-2000:]
    assert f["step_min_mv"][0] == pytest.approx(STEP, rel=0.02)
    assert f["step_max_mv"][0] == pytest.approx(STEP, rel=0.02)
    assert f["range_mv"] == pytest.approx([31 * STEP, 31 * STEP], rel=0.02)


def test_one_negative_step_reads_negative(tmp_path):
    # make bit 4 one LSB short of bits 0 to 3 together: 15 -> 16 steps down by one LSB
    w = [STEP * 2 ** k for k in range(4)] + [15 * STEP - STEP]
    p, f = run(tmp_path, standin(dac(w)))
    assert f["step_min_mv"][0] == pytest.approx(-STEP, rel=0.02)
    assert f["step_max_mv"][0] == pytest.approx(STEP, rel=0.02)


def test_swapped_sign_gives_negative_steps(tmp_path):
    p, f = run(tmp_path, standin(dac([STEP * 2 ** k for k in range(5)], sign=-1)))
    assert f["step_max_mv"][0] == pytest.approx(-STEP, rel=0.02)
    assert f["step_min_mv"][0] < 0
    assert all(r < 0 for r in f["range_mv"])


def test_missing_node_fails_the_run(tmp_path):
    p, f = run(tmp_path, standin(dac([STEP * 2 ** k for k in range(5)], dn="dn_x")))
    assert p.returncode != 0
    assert not f.keys() & {"step_min_mv", "step_max_mv", "range_mv"}


def test_short_transient_fails_the_run(tmp_path):
    # stop the transient before the last codes end: their readings fail
    text = standin(dac([STEP * 2 ** k for k in range(5)])).replace("tran 1n 12.8u", "tran 1n 12u")
    assert "tran 1n 12u" in text
    p, f = run(tmp_path, text)
    assert p.returncode != 0
    assert not f.keys() & {"step_min_mv", "step_max_mv", "range_mv"}

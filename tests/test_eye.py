"""Eye measurement tests."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import eye  # noqa: E402

UI = 800e-12
BITS = eye.read_bits(ROOT / "tests/cases/prbs7.txt")
N = len(BITS)
T_START = 2 * N * UI


def nrz(bits, amp, delay, edge=100e-12, periods=3, extra_ui=6, step=2e-12, levels=None):
    """Repeating NRZ of +-amp, delayed by `delay`, with linear edges of `edge`
    (0-100 %). `levels` optionally gives each bit's own level (overrides amp)."""
    t = np.arange(0, periods * N * UI + extra_ui * UI, step)
    lv = np.where(np.asarray(bits) == 1, amp, -amp).astype(float) if levels is None else np.asarray(levels, float)
    # value of bit k, the pattern repeating
    def level_at(tt):
        k = np.floor((tt - delay) / UI).astype(int) % N
        return lv[k]
    v = level_at(t)
    # linear ramp across each boundary: average of the two neighbouring levels
    frac = ((t - delay) / UI) % 1.0
    pos = frac * UI
    near_start = pos < edge / 2
    near_end = pos > UI - edge / 2
    prev = level_at(t - UI)
    nxt = level_at(t + UI)
    w = (pos[near_start] + edge / 2) / edge
    v[near_start] = prev[near_start] + (v[near_start] - prev[near_start]) * w
    w = (pos[near_end] - (UI - edge / 2)) / edge
    v[near_end] = v[near_end] + (nxt[near_end] - v[near_end]) * w
    return t, v


def write(tmp_path, t, v, name="eye.txt"):
    p = tmp_path / name
    np.savetxt(p, np.column_stack([t, v]), fmt="%.6e")
    return p


def test_known_opening_and_delay():
    t, v = nrz(BITS, 0.010, delay=1.3 * UI)
    e, tau = eye.eye_opening(t, v, BITS, UI, T_START)
    assert e == pytest.approx(0.020, rel=0.01)        # a factor of 2 either way fails
    # the flat part of each bit starts 50 ps after the delayed boundary
    assert 1.3 * UI - 0.5 * UI + 50e-12 <= tau + 0.5 * UI <= 1.3 * UI + 0.5 * UI + UI - 50e-12


def test_swapped_polarity_closes_the_eye():
    t, v = nrz(BITS, 0.010, delay=0.4 * UI)
    e, _ = eye.eye_opening(t, -v, BITS, UI, T_START)
    assert e == pytest.approx(-0.020, rel=0.01)


def test_shifted_edge_moves_the_best_delay():
    # slow edges (a full UI): the level is reached only at the bit centre, so
    # the best delay is fixed to within one step and follows a shift of the edge
    step = UI / 64
    got = []
    for d in (0.25 * UI, 0.75 * UI):
        t, v = nrz(BITS, 0.010, delay=d, edge=UI)
        e, tau = eye.eye_opening(t, v, BITS, UI, T_START)
        assert e == pytest.approx(0.020, rel=0.05)
        got.append(tau)
    assert got[1] - got[0] == pytest.approx(0.5 * UI, abs=1.5 * step)
    # sampling a quarter UI off the centre of a full-UI edge costs half the eye
    t, v = nrz(BITS, 0.010, delay=0.25 * UI, edge=UI)
    s = np.interp(T_START + (np.arange(N) + 0.5) * UI + got[0] + 0.25 * UI, t, v)
    assert s[BITS == 1].min() - s[BITS == 0].max() == pytest.approx(0.010, rel=0.1)


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_one_and_worst_zero_in_both_orders(where):
    ones = np.flatnonzero(BITS == 1)
    zeros = np.flatnonzero(BITS == 0)
    lv = np.where(BITS == 1, 0.010, -0.010)
    k1 = ones[0] if where == "first" else ones[-1]
    k0 = zeros[-1] if where == "first" else zeros[0]
    lv[k1] = 0.004          # one weak '1'
    lv[k0] = -0.007         # one weak '0'
    t, v = nrz(BITS, None, delay=0.2 * UI, levels=lv)
    e, _ = eye.eye_opening(t, v, BITS, UI, T_START)
    assert e == pytest.approx(0.004 + 0.007, rel=0.01)


def test_cli_prints_the_figure(tmp_path, monkeypatch, capsys):
    t, v = nrz(BITS, 0.015, delay=0.9 * UI)
    write(tmp_path, t, v)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main([]) == 0
    out = capsys.readouterr().out
    val = float(out.split("eye_mv =")[1].split()[0])
    assert val == pytest.approx(30.0, rel=0.01)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main([]) != 0
    assert "eye_mv" not in capsys.readouterr().out


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    t, v = nrz(BITS, 0.015, delay=0.9 * UI)
    p = write(tmp_path, t, v)
    lines = p.read_text().splitlines()
    lines[1000] = "1.2e-9 nan?"
    p.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main([]) != 0
    assert "eye_mv" not in capsys.readouterr().out


def test_short_waveform_fails(tmp_path, monkeypatch):
    t, v = nrz(BITS, 0.015, delay=0.9 * UI)
    keep = t < 2.5 * N * UI
    write(tmp_path, t[keep], v[keep])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main([]) != 0


def test_bad_pattern_fails(tmp_path):
    p = tmp_path / "bits.txt"
    p.write_text("0101x\n")
    with pytest.raises(eye.EyeError):
        eye.read_bits(p)
    with pytest.raises(eye.EyeError):
        eye.read_bits(tmp_path / "none.txt")

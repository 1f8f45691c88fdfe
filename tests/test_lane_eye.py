"""Lane eye measurement (benches/lane_eye.py) on traces with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane_eye  # noqa: E402
from eye import EyeError, read_bits  # noqa: E402

UI = 800e-12
BITS = read_bits(ROOT / "tests/cases/prbs7.txt")
N = len(BITS)
T_START = 2 * N * UI
T_END = 3 * N * UI + 6 * UI


def transitions(bits, delay, periods=4):
    """(index, time, new level) of every change of the repeating pattern; the
    boundary before bit k of period p lies at (p N + k) UI + delay."""
    out = []
    for p in range(periods):
        for k in range(N):
            if bits[k] != bits[k - 1]:
                out.append((p * N + k, (p * N + k) * UI + delay, bits[k]))
    return out


def pwl_trace(bits, vdd, delay, jitter=None, rise=100e-12, fall=100e-12, slow=None, step=4e-12):
    """dout as straight ramps between 0 and vdd (0-100 % in `rise` or `fall`),
    each centred on its crossing time: the boundary plus jitter(i) UI for the
    i-th transition; `slow` maps a transition's index to its own ramp time."""
    pts = [(0.0, vdd * bits[-1])]
    level = bits[-1]
    for i, (idx, tb, new) in enumerate(transitions(bits, delay)):
        tc = tb + (jitter(idx) if jitter else 0.0) * UI
        e = rise if new == 1 else fall
        if slow and idx in slow:
            e = slow[idx]
        pts.append((tc - e / 2, vdd * level))
        pts.append((tc + e / 2, vdd * new))
        level = new
    pts.append((T_END + 10 * UI, vdd * level))
    tp, vp = np.array(pts).T
    t = np.arange(0.0, T_END, step)
    return t, np.interp(t, tp, vp)


def nrz(bits, amp, delay, edge=150e-12, levels=None, step=4e-12):
    """la_out: +-amp (or each bit's own level) with straight edges."""
    lv = np.where(np.asarray(bits) == 1, amp, -amp).astype(float) if levels is None else np.asarray(levels, float)
    pts = [(0.0, lv[-1])]
    for p in range(4):
        for k in range(N):
            tb = (p * N + k) * UI + delay
            pts.append((tb - edge / 2, lv[k - 1]))
            pts.append((tb + edge / 2, lv[k]))
    tp, vp = np.array(pts).T
    t = np.arange(0.0, T_END, step)
    return np.interp(t, tp, vp)


def write(tmp_path, t, dout, la, vdd, name="lane_eye_37u5.txt"):
    p = tmp_path / name
    sup = np.full_like(t, vdd)
    np.savetxt(p, np.column_stack([t, dout, t, la, t, sup]), fmt="%.9e")
    return p


def figures(out):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}


# ---- horizontal opening ----

def test_known_jitter_gives_the_opening():
    rng = np.random.default_rng(7)
    jit = {idx: rng.uniform(-0.04, 0.06) for idx in range(4 * N)}
    t, v = pwl_trace(BITS, 1.8, delay=1.37 * UI, jitter=jit.get)
    h, tau, faults = lane_eye.horizontal_eye(t, v, BITS, UI, T_START, 0.9)
    assert faults == []
    inwin = [jit[idx] for idx, tb, _ in transitions(BITS, 0) if 2 * N <= idx < 3 * N]
    want = 1 - (max(inwin) - min(inwin))
    assert 0.89 < want < 0.91
    assert h == pytest.approx(want, abs=0.002)


def test_duty_cycle_distortion_counts_both_senses():
    # rising crossings 0.06 UI late, falling 0.06 UI early: 0.88 UI
    late = {idx: (0.06 if BITS[idx % N] == 1 else -0.06) for idx in range(4 * N)}
    t, v = pwl_trace(BITS, 1.8, delay=0.3 * UI, jitter=late.get)
    h, _, faults = lane_eye.horizontal_eye(t, v, BITS, UI, T_START, 0.9)
    assert faults == [] and h == pytest.approx(0.88, abs=0.002)


@pytest.mark.parametrize("up,down", [(0.35, -0.25), (-0.25, 0.35)])
def test_distortion_beyond_half_a_ui(up, down):
    # rising 0.35 UI late and falling 0.25 early (the '1's short), or the
    # reverse (the '0's short): a spread of 0.6 UI leaves 0.4 UI, in the
    # narrower of the two gaps between the clusters
    shift = {idx: (up if BITS[idx % N] == 1 else down) for idx in range(4 * N)}
    t, v = pwl_trace(BITS, 1.8, delay=0.7 * UI, jitter=shift.get, rise=60e-12, fall=60e-12)
    h, _, faults = lane_eye.horizontal_eye(t, v, BITS, UI, T_START, 0.9)
    assert faults == [] and h == pytest.approx(0.4, abs=0.002)


def test_clean_edges_read_a_full_ui():
    t, v = pwl_trace(BITS, 1.8, delay=2.1 * UI)
    h, tau, _ = lane_eye.horizontal_eye(t, v, BITS, UI, T_START, 0.9)
    assert h == pytest.approx(1.0, abs=0.002)
    assert tau == pytest.approx(2.1 * UI, abs=0.01 * UI)


def test_inverted_dout_reads_zero():
    t, v = pwl_trace(BITS, 1.8, delay=0.8 * UI)
    h, _, faults = lane_eye.horizontal_eye(t, 1.8 - v, BITS, UI, T_START, 0.9)
    assert h == 0.0 and faults


def test_a_missed_edge_reads_zero():
    # one '1' lost (dout stays low across it): two edges missing
    bits = BITS.copy()
    k = int(np.flatnonzero((BITS == 1) & (np.roll(BITS, 1) == 0) & (np.roll(BITS, -1) == 0))[0])
    bits[k] = 0
    t, v = pwl_trace(bits, 1.8, delay=0.5 * UI)
    h, _, faults = lane_eye.horizontal_eye(t, v, BITS, UI, T_START, 0.9)
    assert h == 0.0 and faults


def test_an_added_glitch_reads_zero():
    t, v = pwl_trace(BITS, 1.8, delay=0.5 * UI)
    k = int(np.flatnonzero((BITS == 0) & (np.roll(BITS, -1) == 0))[0])
    tg = T_START + (k + 0.9) * UI + 0.5 * UI          # inside a run of zeros, off the centre
    v = np.where(np.abs(t - tg) < 30e-12, 1.8, v)
    h, _, faults = lane_eye.horizontal_eye(t, v, BITS, UI, T_START, 0.9)
    assert h == 0.0 and any("holds" in f for f in faults)


def test_short_window_fails():
    t, v = pwl_trace(BITS, 1.8, delay=0.5 * UI)
    keep = t < 3 * N * UI
    with pytest.raises(EyeError):
        lane_eye.horizontal_eye(t[keep], v[keep], BITS, UI, T_START, 0.9)


def test_no_crossing_fails():
    t = np.arange(0.0, T_END, 4e-12)
    with pytest.raises(EyeError):
        lane_eye.horizontal_eye(t, np.full_like(t, 0.01), BITS, UI, T_START, 0.9)


# ---- edges ----

@pytest.mark.parametrize("rise,fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_unequal_rise_and_fall_either_way(rise, fall):
    t, v = pwl_trace(BITS, 1.8, delay=0.5 * UI, rise=rise, fall=fall)
    r, f = lane_eye.edge_times(t, v, 1.8, T_START, T_START + N * UI)
    assert r == pytest.approx(0.6 * rise, abs=0.5e-12)
    assert f == pytest.approx(0.6 * fall, abs=0.5e-12)


@pytest.mark.parametrize("which", ["first", "last"])
def test_one_slow_rise_is_the_worst_wherever_it_is(which):
    ups = [idx for idx, tb, new in transitions(BITS, 0) if new == 1 and 2 * N <= idx < 3 * N]
    idx = ups[0] if which == "first" else ups[-1]
    t, v = pwl_trace(BITS, 1.8, delay=0.5 * UI, slow={idx: 200e-12})
    r, f = lane_eye.edge_times(t, v, 1.8, T_START, T_START + N * UI)
    assert r == pytest.approx(120e-12, abs=0.5e-12)
    assert f == pytest.approx(60e-12, abs=0.5e-12)


def test_edges_use_the_supply_of_the_file(tmp_path):
    # a 1.62 V swing: 60 ps with vdd_la = 1.62 V (66.7 ps if 1.8 V were assumed)
    t, v = pwl_trace(BITS, 1.62, delay=0.5 * UI)
    p = write(tmp_path, t, v, nrz(BITS, 0.2, 0.3 * UI), 1.62)
    m = lane_eye.measure(p, BITS, UI, 2)
    assert m["dout_rise_ps"] == pytest.approx(60.0, abs=0.5)
    assert m["dout_fall_ps"] == pytest.approx(60.0, abs=0.5)


def test_runt_edge_fails():
    # a '1' that reaches only 60 % of vdd_la: no 80 % crossing
    t, v = pwl_trace(BITS, 1.8, delay=0.5 * UI)
    k = int(np.flatnonzero((BITS == 1) & (np.roll(BITS, 1) == 0) & (np.roll(BITS, -1) == 0))[0])
    centre = T_START + (k + 0.5) * UI + 0.5 * UI
    v = np.where(np.abs(t - centre) < 0.5 * UI, np.minimum(v, 1.08), v)
    with pytest.raises(EyeError):
        lane_eye.edge_times(t, v, 1.8, T_START, T_START + N * UI)


# ---- la_out and the command line ----

def test_cli_prints_every_case(tmp_path, monkeypatch, capsys):
    t, v = pwl_trace(BITS, 1.8, delay=1.2 * UI, rise=150e-12, fall=100e-12)
    lv = np.where(BITS == 1, 0.2, -0.2)
    lv[np.flatnonzero(BITS == 1)[3]] = 0.12          # one weak '1'
    write(tmp_path, t, v, nrz(BITS, None, 0.9 * UI, levels=lv), 1.8, "a.txt")
    write(tmp_path, t, v, -nrz(BITS, 0.2, 0.9 * UI), 1.8, "b.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lane_eye.main(["--case", "37u5:a.txt", "--case", "300u:b.txt"]) == 0
    f = figures(capsys.readouterr().out)
    assert f["dout_eye_ui_37u5"] == pytest.approx(1.0, abs=0.002)
    assert f["la_eye_mv_37u5"] == pytest.approx(320.0, abs=0.5)
    assert f["la_swing_mv_37u5"] == pytest.approx(400.0, abs=0.5)
    assert f["dout_rise_ps_37u5"] == pytest.approx(90.0, abs=0.5)
    assert f["dout_fall_ps_37u5"] == pytest.approx(60.0, abs=0.5)
    # la_out inverted against the pattern: a closed eye (its best phase, and
    # so its swing, is then arbitrary); dout is the same in both files
    assert f["la_eye_mv_300u"] == pytest.approx(-400.0, abs=0.5)
    assert f["dout_rise_ps_300u"] == pytest.approx(90.0, abs=0.5)


def good_file(tmp_path, name="a.txt"):
    t, v = pwl_trace(BITS, 1.8, delay=1.2 * UI)
    return write(tmp_path, t, v, nrz(BITS, 0.2, 0.9 * UI), 1.8, name)


def run_cli(tmp_path, monkeypatch, capsys, *cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    args = [x for c in cases for x in ("--case", c)]
    rc = lane_eye.main(args)
    return rc, capsys.readouterr().out


def test_missing_file_fails_every_case(tmp_path, monkeypatch, capsys):
    good_file(tmp_path)
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt", "300u:none.txt")
    assert rc != 0 and " = " not in out


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    p = good_file(tmp_path)
    lines = p.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt")
    assert rc != 0 and " = " not in out


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    p = good_file(tmp_path)
    lines = p.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:4])
    p.write_text("\n".join(lines) + "\n")
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt")
    assert rc != 0 and " = " not in out


def test_empty_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "a.txt").write_text("")
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt")
    assert rc != 0 and " = " not in out


def test_flat_la_out_fails(tmp_path, monkeypatch, capsys):
    t, v = pwl_trace(BITS, 1.8, delay=1.2 * UI)
    write(tmp_path, t, v, np.zeros_like(t), 1.8, "a.txt")
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt")
    assert rc != 0 and " = " not in out


def test_stuck_dout_fails(tmp_path, monkeypatch, capsys):
    t = np.arange(0.0, T_END, 4e-12)
    write(tmp_path, t, 1e-3 * np.sin(t / 1e-9), nrz(BITS, 0.2, 0.9 * UI), 1.8, "a.txt")
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt")
    assert rc != 0 and " = " not in out


def test_supply_column_must_be_steady(tmp_path, monkeypatch, capsys):
    t, v = pwl_trace(BITS, 1.8, delay=1.2 * UI)
    p = tmp_path / "a.txt"
    sup = np.where(t > T_START + 50 * UI, 1.62, 1.8)
    np.savetxt(p, np.column_stack([t, v, t, nrz(BITS, 0.2, 0.9 * UI), t, sup]), fmt="%.9e")
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt")
    assert rc != 0 and " = " not in out


def test_short_file_fails(tmp_path, monkeypatch, capsys):
    t, v = pwl_trace(BITS, 1.8, delay=1.2 * UI)
    keep = t < 3 * N * UI
    write(tmp_path, t[keep], v[keep], nrz(BITS, 0.2, 0.9 * UI)[keep], 1.8, "a.txt")
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "37u5:a.txt")
    assert rc != 0 and " = " not in out


def test_bad_case_argument_fails(tmp_path, monkeypatch, capsys):
    good_file(tmp_path)
    rc, out = run_cli(tmp_path, monkeypatch, capsys, "a.txt")
    assert rc != 0 and " = " not in out


# ---- a window that starts some bits into the pattern ----

@pytest.mark.parametrize("settle, skip", [(2, 0), (0, 16), (1, 100)])
def test_skipped_bits_read_the_rotated_pattern(tmp_path, settle, skip):
    # boundaries moved by +0.1 and -0.1 UI in turn: 0.8 UI wherever the
    # window starts, since the pattern is read from the window's first bit
    t, v = pwl_trace(BITS, 1.8, delay=1.2 * UI, jitter=lambda idx: 0.1 if idx % 2 else -0.1)
    f = write(tmp_path, t, v, nrz(BITS, 0.2, 0.9 * UI), 1.8)
    r = lane_eye.measure(f, BITS, UI, settle, skip=skip)
    assert r["dout_eye_ui"] == pytest.approx(0.8, abs=0.002)
    assert r["la_swing_mv"] == pytest.approx(400.0, abs=0.5)


def test_skip_without_rotating_the_pattern_reads_closed(tmp_path):
    # the window 16 bits in, measured against the pattern from its bit 0
    # (skip counted in the time alone, as a settle of 16 bits would be):
    # wrong bits at the eye centre, a closed eye
    t, v = pwl_trace(BITS, 1.8, delay=1.2 * UI)
    f = write(tmp_path, t, v, nrz(BITS, 0.2, 0.9 * UI), 1.8)
    good = lane_eye.measure(f, BITS, UI, 0, skip=16)["dout_eye_ui"]
    h, _, faults = lane_eye.horizontal_eye(*lane_eye.read_lane_wave(f)[:2], BITS, UI, 16 * UI, 0.9)
    assert good == pytest.approx(1.0, abs=0.002)
    assert h == 0.0 and faults


@pytest.mark.parametrize("skip", [-1, N])
def test_skip_out_of_range_fails(tmp_path, skip):
    f = good_file(tmp_path)
    with pytest.raises(EyeError):
        lane_eye.measure(f, BITS, UI, 0, skip=skip)

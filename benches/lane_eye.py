#!/usr/bin/env python3
"""Lane eye: dout's horizontal opening and edges, la_out's vertical opening and swing.

Reads the wrdata files of benches/lane_eye.sp, one a photocurrent, each with
the columns time, v(dout), time, v(la_outp) - v(la_outn), time, v(vdd_la),
and the PRBS7 pattern. For each case TAG it prints

  dout_eye_ui_TAG   dout's horizontal opening at vdd_la/2, UI: 1 UI less the
                    peak-to-peak spread of the crossings' phases in the UI;
                    0 when dout misses or adds an edge against the pattern or
                    shows a wrong bit at the eye centre, after the best delay
  la_eye_mv_TAG     la_out's vertical opening at its best sampling phase, mV:
                    the smallest '1' less the largest '0' (negative: closed)
  la_swing_mv_TAG   the medians of the '1's and the '0's at that phase, apart, mV
  dout_rise_ps_TAG  dout's slowest 20-80 % rise (of vdd_la), ps
  dout_fall_ps_TAG  dout's slowest 80-20 % fall, ps

vdd_la is the file's own supply column. A missing, empty or garbled file, a
window too short, a flat trace or no crossing prints nothing and exits 1.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eye import EyeError, eye_opening, read_bits  # noqa: E402


def read_lane_wave(path):
    """(t, dout, la_out, vdd_la) from a wrdata file of three vectors."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"waveform file {path} is missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise EyeError(f"{path}:{n}: expected six columns (time dout time la_out time vdd_la), "
                           f"got {len(fields)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise EyeError(f"{path}:{n}: unparsable line {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise EyeError(f"{path}:{n}: non-finite sample")
        if not (row[0] == row[2] == row[4]):
            raise EyeError(f"{path}:{n}: the three time columns differ")
        rows.append(row)
    if len(rows) < 2:
        raise EyeError(f"{path}: fewer than two samples")
    a = np.array(rows)
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise EyeError(f"{path}: time runs backwards")
    return t, a[:, 1], a[:, 3], a[:, 5]


def crossings(t, v, level):
    """Times (linearly interpolated) and directions (+1 up, -1 down) at which
    v passes through `level`; a sample exactly on the level counts once."""
    s = v - level
    above = s > 0
    k = np.flatnonzero(above[1:] != above[:-1])
    t0, t1, s0, s1 = t[k], t[k + 1], s[k], s[k + 1]
    with np.errstate(invalid="ignore", divide="ignore"):
        tc = np.where(s1 != s0, t0 + (t1 - t0) * (-s0) / (s1 - s0), t0)
    return tc, np.where(above[k + 1], 1, -1)


def horizontal_eye(t, v, bits, ui, t_start, vth, max_delay_ui=4.0):
    """dout's horizontal opening in UI, the delay (s) of its bit boundaries
    and the list of faults found (empty when the pattern is reproduced).

    The crossings' phases in the UI (from t_start) give the eye centre: the
    middle of the widest of their gaps on the circle at which, with a latency
    of a whole number of UI, every bit is right (else the fewest wrong).
    Then each boundary k (bit k-1 to bit k), the span between the two
    centres, must hold one
    crossing of the right sense where the pattern changes and none where it
    does not; the opening is 1 less the spread of those crossings' phases."""
    bits = np.asarray(bits)
    n = len(bits)
    t_last = t_start + (n + max_delay_ui) * ui
    if t[0] > t_start - ui or t[-1] < t_last:
        raise EyeError(f"waveform spans {t[0]:.4g} to {t[-1]:.4g} s; the measurement needs "
                       f"{t_start - ui:.4g} to {t_last:.4g} s")
    tc, sense = crossings(t, v, vth)
    inwin = (tc >= t_start) & (tc < t_last)
    if not np.any(inwin):
        raise EyeError(f"no crossing of {vth:.4g} V in the measured window")
    ph = np.sort(((tc[inwin] - t_start) / ui) % 1.0)
    gaps = np.diff(np.concatenate([ph, [ph[0] + 1.0]]))
    best = None
    # each gap's middle, the widest first, is a candidate eye centre; with
    # every bit right it is taken (beyond half a UI of spread, the eye lies
    # in a gap narrower than the one between the clusters)
    for g in np.argsort(-gaps, kind="stable"):
        centre = (ph[g] + gaps[g] / 2) % 1.0       # phase in the UI
        for m in range(int(math.floor(max_delay_ui)) + 1):
            tau = (m + centre - 0.5) * ui          # delay of the bit boundaries
            if tau + (n - 0.5) * ui > t_last - t_start:
                break
            s = np.interp(t_start + (np.arange(n) + 0.5) * ui + tau, t, v)
            wrong = int(np.count_nonzero((s > vth) != (bits == 1)))
            if best is None or wrong < best[1]:
                best = (tau, wrong)
        if best[1] == 0:
            break
    tau, wrong = best
    faults = []
    if wrong:
        faults.append(f"{wrong} wrong bit(s) at the eye centre, best delay {tau * 1e12:.1f} ps")
    phases = []
    for k in range(n):
        lo = t_start + (k - 0.5) * ui + tau
        hi = lo + ui
        sel = (tc >= lo) & (tc < hi)
        got = sense[sel]
        change = bits[k] != bits[k - 1]
        want = 1 if bits[k] == 1 else -1
        if not change:
            if got.size:
                faults.append(f"boundary {k}: {got.size} edge(s) where the pattern holds")
        elif got.size != 1:
            faults.append(f"boundary {k}: {got.size} edges where the pattern changes once")
        elif got[0] != want:
            faults.append(f"boundary {k}: edge of the wrong sense")
        else:
            phases.append((tc[sel][0] - (t_start + k * ui + tau)) / ui)
    if faults or not phases:
        return 0.0, tau, faults or ["no edge"]
    spread = max(phases) - min(phases)
    return max(0.0, 1.0 - spread), tau, []


def edge_times(t, v, vdd, t_from, t_to):
    """Slowest 20-80 % rise and 80-20 % fall (s) of the edges whose vdd/2
    crossing lies in [t_from, t_to); each edge's 20 % and 80 % crossings are
    the ones next to its mid crossing, within its neighbours' mid crossings."""
    tm, sm = crossings(t, v, vdd / 2)
    t20, s20 = crossings(t, v, 0.2 * vdd)
    t80, s80 = crossings(t, v, 0.8 * vdd)
    rise, fall = [], []
    for i in np.flatnonzero((tm >= t_from) & (tm < t_to)):
        prev = tm[i - 1] if i > 0 else -math.inf
        nxt = tm[i + 1] if i + 1 < len(tm) else math.inf
        d = sm[i]
        # a rise leaves 20 % before its mid crossing and reaches 80 % after it
        lo_t, lo_s = (t20, s20) if d > 0 else (t80, s80)
        hi_t, hi_s = (t80, s80) if d > 0 else (t20, s20)
        before = lo_t[(lo_t <= tm[i]) & (lo_t > prev) & (lo_s == d)]
        after = hi_t[(hi_t >= tm[i]) & (hi_t < nxt) & (hi_s == d)]
        if before.size == 0 or after.size == 0:
            raise EyeError(f"the {'rising' if d > 0 else 'falling'} edge at {tm[i] * 1e9:.4f} ns "
                           "does not pass both 20 % and 80 % of vdd_la")
        (rise if d > 0 else fall).append(after[0] - before[-1])
    if not rise or not fall:
        raise EyeError("no rising or no falling edge of dout in the measured window")
    return max(rise), max(fall)


def measure(path, bits, ui, settle, max_delay_ui=4.0, skip=0):
    """The figures of one file. The measured window is one pattern period
    from settle periods and skip bits after t = 0 (time 0 at bit 0 of the
    pattern); with skip bits the pattern is read from its bit skip on."""
    t, dout, la, sup = read_lane_wave(path)
    n = len(bits)
    if not 0 <= skip < n:
        raise EyeError(f"skip of {skip} bits: expected 0 to {n - 1}")
    bits = np.roll(np.asarray(bits), -skip)
    t_start = (settle * n + skip) * ui
    win = (t >= t_start) & (t <= t_start + n * ui)
    if not np.any(win):
        raise EyeError(f"{path}: no sample in the measured period")
    vdd = float(np.median(sup[win]))
    if not vdd > 0 or np.ptp(sup[win]) > 0.01 * vdd:
        raise EyeError(f"{path}: vdd_la is not a steady positive level ({sup[win].min():.4g} "
                       f"to {sup[win].max():.4g} V)")
    if np.ptp(dout[win]) < 1e-6:
        raise EyeError(f"{path}: dout is flat")
    if np.ptp(la[win]) < 1e-6:
        raise EyeError(f"{path}: la_out is flat")
    h, tau, faults = horizontal_eye(t, dout, bits, ui, t_start, vdd / 2, max_delay_ui)
    for f in faults[:5]:
        print(f"lane_eye: {path.name}: {f}", file=sys.stderr)
    rise, fall = edge_times(t, dout, vdd, t_start, t_start + n * ui)
    la_eye, la_tau = eye_opening(t, la, bits, ui, t_start, max_delay_ui)
    s = np.interp(t_start + (np.arange(n) + 0.5) * ui + la_tau, t, la)
    bits = np.asarray(bits)
    swing = float(np.median(s[bits == 1]) - np.median(s[bits == 0]))
    return {"dout_eye_ui": h, "la_eye_mv": la_eye * 1e3, "la_swing_mv": swing * 1e3,
            "dout_rise_ps": rise * 1e12, "dout_fall_ps": fall * 1e12}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--case", action="append", required=True, metavar="TAG:FILE",
                    help="a photocurrent's tag and its wrdata file, relative to $SIGNOFF_DIR if set")
    ap.add_argument("--bits", default=str(Path(__file__).resolve().parent.parent / "tests/cases/prbs7.txt"))
    ap.add_argument("--ui", type=float, default=800e-12, help="bit period, s")
    ap.add_argument("--settle", type=int, default=2, help="pattern periods left to settle")
    ap.add_argument("--skip-bits", type=int, default=0, help="bits left to settle after those periods")
    ap.add_argument("--max-delay-ui", type=float, default=4.0)
    a = ap.parse_args(argv)
    out = []
    try:
        bits = read_bits(a.bits)
        for case in a.case:
            tag, sep, name = case.partition(":")
            if not sep or not tag or not name:
                raise EyeError(f"--case {case!r}: expected TAG:FILE")
            wave = Path(name)
            if not wave.is_absolute() and os.environ.get("SIGNOFF_DIR"):
                wave = Path(os.environ["SIGNOFF_DIR"]) / wave
            for k, v in measure(wave, bits, a.ui, a.settle, a.max_delay_ui, a.skip_bits).items():
                out.append(f"{k}_{tag} = {v:.4f}")
    except EyeError as e:
        # every case or none: a figure is printed only when all could be measured
        print(f"lane_eye: {e}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

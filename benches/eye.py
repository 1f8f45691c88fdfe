#!/usr/bin/env python3
"""Vertical eye opening."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class EyeError(Exception):
    """The waveform or the pattern can't be measured."""


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"pattern file {path} is missing")
    lines = [ln for ln in path.read_text().splitlines() if not ln.lstrip().startswith("#")]
    text = "".join("".join(lines).split())
    if not text or set(text) - {"0", "1"}:
        raise EyeError(f"pattern file {path} holds something other than 0s and 1s")
    bits = np.array([int(c) for c in text], dtype=int)
    if bits.min() == bits.max():
        raise EyeError(f"pattern file {path} has only one level")
    return bits


def read_wave(path):
    """Time and value columns of an ngspice wrdata file (one vector)."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"waveform file {path} is missing")
    t, v = [], []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise EyeError(f"{path}:{n}: expected two columns (time value), got {len(fields)}")
        try:
            a, b = float(fields[0]), float(fields[1])
        except ValueError:
            raise EyeError(f"{path}:{n}: unparsable line {line.strip()!r}") from None
        if not (math.isfinite(a) and math.isfinite(b)):
            raise EyeError(f"{path}:{n}: non-finite sample")
        t.append(a)
        v.append(b)
    if len(t) < 2:
        raise EyeError(f"{path}: fewer than two samples")
    t, v = np.array(t), np.array(v)
    if np.any(np.diff(t) < 0):
        raise EyeError(f"{path}: time runs backwards")
    return t, v


def eye_opening(t, v, bits, ui, t_start, max_delay_ui=4.0, steps=64):
    """Best vertical opening (same unit as v) and the delay (s) that gives it.

    Bit k is sampled at t_k = t_start + (k + 1/2) ui + tau, and
    eye(tau) = min{v(t_k) : b_k = 1} - max{v(t_k) : b_k = 0}, best over tau in
    [0, max_delay_ui ui) in steps of ui/steps; an inverted output gives a
    negative (closed) eye."""
    bits = np.asarray(bits)
    n = len(bits)
    delays = np.arange(int(round(max_delay_ui * steps))) * (ui / steps)
    last = t_start + (n - 0.5) * ui + delays[-1]
    if t[0] > t_start or t[-1] < last:
        raise EyeError(f"waveform spans {t[0]:.4g} to {t[-1]:.4g} s; the measurement needs "
                       f"{t_start:.4g} to {last:.4g} s")
    ones, zeros = bits == 1, bits == 0
    centres = t_start + (np.arange(n) + 0.5) * ui
    best, best_tau = -math.inf, None
    for tau in delays:
        s = np.interp(centres + tau, t, v)
        opening = s[ones].min() - s[zeros].max()
        if opening > best:
            best, best_tau = opening, tau
    return best, best_tau


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--wave", default="eye.txt",
                    help="wrdata file of v(outp,outn), relative to $SIGNOFF_DIR if set")
    ap.add_argument("--bits", default=str(Path(__file__).resolve().parent.parent / "tests/cases/prbs7.txt"))
    ap.add_argument("--ui", type=float, default=800e-12, help="bit period, s")
    ap.add_argument("--settle", type=int, default=2, help="pattern periods left to settle")
    ap.add_argument("--max-delay-ui", type=float, default=4.0)
    a = ap.parse_args(argv)
    # measure the period after `settle` periods; print nothing on an error
    wave = Path(a.wave)
    if not wave.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        wave = Path(os.environ["SIGNOFF_DIR"]) / wave
    try:
        bits = read_bits(a.bits)
        t, v = read_wave(wave)
        eye, tau = eye_opening(t, v, bits, a.ui, a.settle * len(bits) * a.ui, a.max_delay_ui)
    except EyeError as e:
        print(f"eye: {e}", file=sys.stderr)
        return 1
    print(f"eye_mv = {eye * 1e3:.4f}")
    print(f"eye_delay_ps = {tau * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

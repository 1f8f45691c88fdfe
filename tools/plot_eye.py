#!/usr/bin/env python3
"""Eye diagrams for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eye  # noqa: E402

UI = 800e-12


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="rx_frontend, extracted macro, tt 1.8 V 27 C, PRBS7 1.25 Gb/s, ER 5")
    ap.add_argument("waves", nargs="+", help="LABEL=path")
    a = ap.parse_args(argv)
    bits = eye.read_bits(Path(__file__).resolve().parent.parent / "tests/cases/prbs7.txt")
    # fold the third pattern period, at the delay that benches/eye.py finds
    n = len(bits)
    t0 = 2 * n * UI
    fig, axes = plt.subplots(1, len(a.waves), figsize=(4.2 * len(a.waves), 3.4), squeeze=False)
    for ax, item in zip(axes[0], a.waves):
        label, path = item.split("=", 1)
        t, v = eye.read_wave(path)
        e, tau = eye.eye_opening(t, v, bits, UI, t0)
        # fold: each trace spans two UI centred on a sampling instant
        tt = np.linspace(-UI, UI, 161)
        for k in range(n):
            centre = t0 + (k + 0.5) * UI + tau
            ax.plot(tt * 1e12, np.interp(centre + tt, t, v) * 1e3, color="C0", lw=0.5, alpha=0.5)
        ax.axvline(0, color="0.5", lw=0.5, ls="--")
        ax.set_title(f"{label} average: eye {e * 1e3:.1f} mV", fontsize=9)
        ax.set_xlabel("time from sampling instant (ps)")
        ax.set_ylabel("v(outp,outn) (mV)")
        ax.grid(True, lw=0.3)
    fig.suptitle(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Supply rejection plot for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_zt import plot_curves  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="rx_frontend, extracted macro: |v(outp,outn) / v(vdd)|, dark, code 0")
    ap.add_argument("curves", nargs="+", help="LABEL=path")
    a = ap.parse_args(argv)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    plot_curves(ax, a.curves)
    ax.axhline(-15, color="0.4", lw=0.6, ls="--", label="-15 dB budget")
    ax.set_xlim(10e3, 1e9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|v(outp,outn) / v(vdd)| (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()

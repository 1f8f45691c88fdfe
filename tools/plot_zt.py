#!/usr/bin/env python3
"""|Zt| plot for the datasheet."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def zt_axes(ax):
    """The |Zt| axes that every datasheet plot of it shares: 100 Hz to 10 GHz,
    20 to 70 dBohm, the 56 dBohm limit drawn."""
    ax.axhline(56, color="0.4", lw=0.6, ls="--", label="56 dBohm limit")
    ax.set_xlim(100, 10e9)
    ax.set_ylim(20, 70)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (dBohm)")
    ax.grid(True, which="both", lw=0.3)


def plot_curves(ax, curves):
    """Draw each LABEL=path, an ngspice wrdata of a dB value against frequency."""
    for item in curves:
        label, path = item.split("=", 1)
        # read the two columns: frequency, dB
        d = np.loadtxt(path)
        if d.ndim != 2 or d.shape[1] < 2 or len(d) < 10:
            raise SystemExit(f"{path}: not a two-column frequency response")
        ax.semilogx(d[:, 0], d[:, 1], label=label)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="rx_frontend, extracted macro: |Zt| = |v(outp,outn) / i_pd|")
    ap.add_argument("curves", nargs="+", help="LABEL=path")
    a = ap.parse_args(argv)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    plot_curves(ax, a.curves)
    zt_axes(ax)
    ax.axvline(700e6, color="0.6", lw=0.6, ls=":", label="700 MHz")
    ax.legend(fontsize=7)
    ax.set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()

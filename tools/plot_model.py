#!/usr/bin/env python3
"""Model plots for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_zt import zt_axes  # noqa: E402


def load(path, cols, rows):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the model bench first")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != cols or len(d) < rows:
        raise SystemExit(f"{path}: expected {cols} columns and {rows} rows or more")
    return d


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True, help="the model bench's run folder")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--outdir", default="doc")
    a = ap.parse_args(argv)
    run, out = Path(a.run), Path(a.outdir)
    src = f"model bench at {a.corner} (extracted macro)"

    # plot |Zt| of the model and of the transistors (f, dBohm, dBohm)
    d = load(run / "zt_curves.txt", 3, 50)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.semilogx(d[:, 0], d[:, 2], lw=2.2, color="0.7", label="transistors (whole circuit, 30 uA, code 0)")
    ax.semilogx(d[:, 0], d[:, 1], lw=1.0, color="C0", label="model Zt(s)")
    zt_axes(ax)
    ax.legend(fontsize=7)
    ax.set_title(f"|Zt|: model and transistors, {src}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / f"zt_model_{a.corner}.png", dpi=90)

    # plot the input-referred noise density from .noise (f, pA/rtHz)
    d = load(run / "noise_density.txt", 2, 50)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.loglog(d[:, 0], d[:, 1], color="C1")
    ax.set_xlim(d[0, 0], d[-1, 0])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (pA/rtHz)")
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(f"input-referred noise density (.noise, whole circuit, 30 uA, code 0), {a.corner}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "noise_density.png", dpi=90)

    # fold the PRBS15 eye over 2 UI (bit index, ps, mV)
    d = load(run / "eye_traces.txt", 3, 100)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for k in np.unique(d[:, 0]):
        s = d[:, 0] == k
        ax.plot(d[s, 1], d[s, 2], color="C0", lw=0.3, alpha=0.25)
    head = (run / "eye_traces.txt").read_text().splitlines()[0]
    head = head.split("(", 1)[1].rstrip(")") if "(" in head else ""
    ax.set_xlim(0, 1600)
    ax.set_xlabel("time (ps), 2 UI at 1.25 Gb/s")
    ax.set_ylabel("v(outp,outn) (mV)")
    ax.grid(True, lw=0.3)
    ax.set_title(f"PRBS15 eye through the model, 50 uApp at 37.5 uA, {a.corner}\n{head}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "eye_prbs15.png", dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Trim plot for the datasheet."""
import argparse
import csv
import math
from collections import defaultdict

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

IAVG_UA = (0, 30, 100, 300)
COLS = ["raw_mv"] + [f"trimmed_{i}u_mv" for i in IAVG_UA]


def read(paths):
    """{corner: [(seed, {col: value})]}, sorted by seed, from the `trim`
    bench's trim.csv files (one row each); a missing or non-finite value stops."""
    out = defaultdict(list)
    for p in paths:
        with open(p, newline="") as f:
            rows = list(csv.DictReader(f))
        if len(rows) != 1:
            raise SystemExit(f"{p}: expected one row, found {len(rows)}")
        r = rows[0]
        vals = {}
        for c in COLS:
            try:
                v = float(r[c])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"{p}: no number in column {c}")
            if not math.isfinite(v):
                raise SystemExit(f"{p}: {c} is not finite")
            vals[c] = v
        out[r["corner"]].append((int(r["seed"]), vals))
    for c in out:
        out[c].sort()
    return dict(out)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("csv", nargs="+")
    a = ap.parse_args(argv)
    data = read(a.csv)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    colours = {"ss_cold": "tab:blue", "ss_hot": "tab:red"}
    for corner, rows in sorted(data.items()):
        col = colours.get(corner, "tab:green")
        seeds = [s for s, _ in rows]
        ax1.plot(seeds, [v["raw_mv"] for _, v in rows], "o", ms=4, mfc="none", color=col,
                 label=f"{corner}, untrimmed")
        ax1.plot(seeds, [v["trimmed_0u_mv"] for _, v in rows], "s", ms=3, color=col,
                 label=f"{corner}, trimmed")
        for i, (_, v) in enumerate(rows):
            ax2.plot(IAVG_UA, [v[f"trimmed_{x}u_mv"] for x in IAVG_UA], "-", lw=0.6, alpha=0.6,
                     color=col, label=corner if i == 0 else None)
    for ax in (ax1, ax2):
        ax.axhspan(-5, 5, color="0.85", zorder=0, label="+-5 mV (dark, after trim)")
        ax.grid(True, lw=0.3)
    ax1.set_xlabel("mismatch sample (seed)")
    ax1.set_ylabel("v(outp,outn) in the dark (mV)")
    ax1.set_title("dark offset before and after the trim", fontsize=9)
    ax1.legend(fontsize=6.5)
    ax2.set_xlabel("average photocurrent (uA)")
    ax2.set_ylabel("trimmed offset v(outp,outn) (mV)")
    ax2.set_title("trimmed in the dark, then lit", fontsize=9)
    ax2.set_xticks(IAVG_UA)
    ax2.legend(fontsize=6.5)
    fig.suptitle("rx_frontend trim, operating points in the trim bench's sessions "
                 "(extracted macro)", fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)


if __name__ == "__main__":
    main()

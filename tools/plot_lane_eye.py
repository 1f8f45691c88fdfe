#!/usr/bin/env python3
"""Lane eye diagrams for the datasheet: dout and la_out at each photocurrent."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane_eye  # noqa: E402
from eye import read_bits  # noqa: E402

UI = 800e-12
SKIP = 16        # the bits that lane_eye leaves to settle (its post's --skip-bits)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="rx_lane: LA schematic, extracted front end, tt 1.8 V 27 C, "
                                       "PRBS7 1.25 Gb/s, ER 5, trim code 0, DCOC on")
    ap.add_argument("waves", nargs="+", help="LABEL=path of a lane_eye_TAG.txt")
    a = ap.parse_args(argv)
    bits = np.roll(read_bits(ROOT / "tests/cases/prbs7.txt"), -SKIP)
    n = len(bits)
    t0 = SKIP * UI
    fig, axes = plt.subplots(2, len(a.waves), figsize=(3.6 * len(a.waves), 5.4), squeeze=False)
    for col, item in enumerate(a.waves):
        label, path = item.split("=", 1)
        f = lane_eye.measure(Path(path), read_bits(ROOT / "tests/cases/prbs7.txt"), UI, 0, skip=SKIP)
        t, dout, la, sup = lane_eye.read_lane_wave(path)
        vdd = float(np.median(sup))
        # the bit boundaries' delay, from dout's crossings as the measurement finds it
        _, tau, _ = lane_eye.horizontal_eye(t, dout, bits, UI, t0, vdd / 2)
        tt = np.linspace(-UI, UI, 161)
        for k in range(n):
            centre = t0 + k * UI + tau        # a boundary: the crossings at 0
            axes[0][col].plot(tt * 1e12, np.interp(centre + tt, t, dout), color="C0", lw=0.5, alpha=0.5)
            axes[1][col].plot(tt * 1e12, np.interp(centre + tt, t, la) * 1e3, color="C1", lw=0.5, alpha=0.5)
        axes[0][col].set_title(f"{label}: dout eye {f['dout_eye_ui']:.3f} UI", fontsize=9)
        axes[0][col].set_ylabel("v(dout) (V)")
        axes[1][col].set_title(f"la_out eye {f['la_eye_mv']:.0f} mV, swing {f['la_swing_mv']:.0f} mV", fontsize=9)
        axes[1][col].set_ylabel("v(la_outp, la_outn) (mV)")
        for r in (0, 1):
            axes[r][col].set_xlabel("time from dout's bit boundary (ps)")
            axes[r][col].grid(True, lw=0.3)
    fig.suptitle(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())

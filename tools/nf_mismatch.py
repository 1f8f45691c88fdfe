#!/usr/bin/env python3
"""Mismatch against finger count."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CONTINUOUS = "sky130A/libs.tech/combined/continuous"
TT_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
            "models_global.spice", "models_fet.spice"]
CORNER_FILES = ["sky130A/libs.tech/combined/corners/tt.spice"]

# (name, W, L, fingers, Vgs, Vds): the core's devices near their dark bias (tt)
DEVICES = [("m1", 95.0, 0.25, 19, 0.76, 0.55),
           ("m2", 110.0, 0.17, 22, 0.78, 0.40)]


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class MismatchError(Exception):
    """A run failed, or a current is missing or unreadable."""


def fet(name, d, g, W, L, nf):
    """One sky130_fd_pr__nfet_01v8 with xschem's junction formulas."""
    wf = W / nf
    ad = ((nf + 1) // 2) * wf * 0.29
    as_ = ((nf + 2) // 2) * wf * 0.29
    pd = 2 * ((nf + 1) // 2) * (wf + 0.29)
    ps = 2 * ((nf + 2) // 2) * (wf + 0.29)
    return (f"X{name} {d} {g} 0 0 sky130_fd_pr__nfet_01v8 L={L} W={W} nf={nf} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


def deck(copies, seed, pdk_root):
    """The check's deck: for each device, `copies` single devices of nf fingers
    (form a) and `copies` groups of nf one-finger devices (form b), each copy
    at the core's bias (gate and drain held by ideal sources), with mismatch
    on (MC_MM_SWITCH = 1, fixed seed)."""
    lines = ["* nf_mismatch: one nf-finger device against nf one-finger devices",
             ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {pdk_root}/{CONTINUOUS}/{f}" for f in TT_FILES]
    lines += [f".include {pdk_root}/{f}" for f in CORNER_FILES]
    lines += [f".option seed={seed}", ".temp 27"]
    names = []
    for dev, W, L, nf, vgs, vds in DEVICES:
        lines.append(f"V{dev}g {dev}g 0 {vgs}")
        for k in range(copies):
            da, db = f"{dev}a{k}", f"{dev}b{k}"
            lines.append(f"V{da} {da} 0 {vds}")
            lines.append(fet(da, da, f"{dev}g", W, L, nf))
            lines.append(f"V{db} {db} 0 {vds}")
            for j in range(nf):
                lines.append(fet(f"{db}_{j}", db, f"{dev}g", W / nf, L, 1))
            names += [f"v{da}", f"v{db}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print -i({n})" for n in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_currents(text, names):
    """The printed drain currents, by source name; every name must appear once
    with a finite value."""
    found = {}
    for m in re.finditer(r"^\s*-i\((\S+)\)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise MismatchError(f"unparsable current: {m.group(0).strip()}")
    missing = [n for n in names if n not in found]
    if missing:
        raise MismatchError(f"{len(missing)} currents missing, first {missing[0]}")
    vals = {n: found[n] for n in names}
    if not all(np.isfinite(v) and v > 0 for v in vals.values()):
        raise MismatchError("a current is not finite and positive")
    return vals


def spread(values):
    """Mean and relative sigma (sample standard deviation over the mean)."""
    a = np.asarray(values, dtype=float)
    if a.size < 3:
        raise MismatchError("fewer than three copies")
    return float(a.mean()), float(a.std(ddof=1) / a.mean())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--copies", type=int, default=300)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--work", default="build/nf_mismatch")
    args = ap.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MismatchError("PDK_ROOT is not set")
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    text, names = deck(args.copies, args.seed, pdk_root)
    (work / "nf_mismatch.sp").write_text(text)
    # write the start-up settings of a sign-off run: HSPICE compatibility mode, in
    # which the kit's models and their mismatch read as in the benches
    (work / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()))
    run = subprocess.run(["ngspice", "-b", "nf_mismatch.sp"], cwd=work,
                         capture_output=True, text=True, env=env)
    (work / "nf_mismatch.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise MismatchError(f"ngspice failed (exit {run.returncode}); see {work}/nf_mismatch.log")
    cur = read_currents(run.stdout, names)
    # print each form's mean current and relative sigma, and their ratio
    for dev, W, L, nf, _, _ in DEVICES:
        ma, sa = spread([cur[f"v{dev}a{k}"] for k in range(args.copies)])
        mb, sb = spread([cur[f"v{dev}b{k}"] for k in range(args.copies)])
        print(f"{dev} {W:g}/{L:g}: one device of nf={nf}: mean {ma*1e3:.4f} mA, sigma {sa*100:.3f} %;"
              f" {nf} devices of {W/nf:g} um: mean {mb*1e3:.4f} mA, sigma {sb*100:.3f} %;"
              f" ratio {sb/sa:.3f} ({args.copies} copies each, seed {args.seed})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MismatchError as e:
        print(f"nf_mismatch: {e}", file=sys.stderr)
        sys.exit(1)

"""The model's block runs."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DONE = "model_run_done"


class RunError(Exception):
    """A block run that failed or gave no usable result."""


def bench_circuit(deck, root=ROOT):
    """The circuit of a bench deck: its lines after the title and before
    `.control`, without comments, `.lib` lines or the `vdd=` parameter."""
    deck = Path(deck)
    if not deck.is_file():
        raise RunError(f"bench deck {deck} is missing")
    # skip the title line
    lines = deck.read_text().splitlines()[1:]
    out = []
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".control"):
            return "\n".join(out) + "\n"
        if low.startswith(".lib") or low.startswith("*"):
            continue
        # drop the supply's vdd= (the corner's header sets it); keep other parameters
        if low.startswith(".param"):
            words = [w for w in re.sub(r"\bvdd\s*=\s*", "vdd=", ln, flags=re.I).split()
                     if not w.lower().startswith("vdd=")]
            if len(words) < 2:
                continue
            ln = " ".join(words)
        out.append(ln.replace("$ROOT", str(root)))
    raise RunError(f"bench deck {deck} has no .control section")


def write_deck(path, title, header, netlist, circuit, control):
    """A whole deck: title, the corner ($SIGNOFF_HEADER: models, temperature,
    seed, vdd), the cells ($SIGNOFF_NETLIST), the circuit, the control."""
    for name, f in (("corner header", header), ("cells' netlist", netlist)):
        if not f or not Path(f).is_file():
            raise RunError(f"the {name} ({f}) is missing")
    text = (f"* {title} (written by model/runner.py)\n"
            f".include {header}\n.include {netlist}\n{circuit}"
            f".control\nset num_threads=1\n{control.strip()}\necho \"{DONE}\"\n.endc\n.end\n")
    Path(path).write_text(text)
    return Path(path)


def run_ngspice(deck, outputs, ngspice="ngspice", root=ROOT):
    """Run one deck in batch mode in its own folder; return the log's text.
    `outputs` are the result files it must write (deleted first). RunError
    when ngspice is missing or exits non-zero, when its log reports an error
    or lacks the deck's closing line, or when an output is missing."""
    deck = Path(deck)
    wd = deck.parent
    for o in outputs:
        (wd / o).unlink(missing_ok=True)
    log = wd / (deck.stem + ".log")
    # run with ROOT set for the files that the circuit includes
    try:
        with open(log, "w") as fh:
            rc = subprocess.run([ngspice, "-b", deck.name], cwd=wd, stdout=fh,
                                stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=str(root))).returncode
    except FileNotFoundError:
        raise RunError(f"{ngspice} is not on PATH") from None
    text = log.read_text(errors="replace")
    if rc != 0:
        raise RunError(f"ngspice exited with {rc} on {deck} (see {log})")
    # find ngspice's own error lines and the deck's closing line
    bad = [ln for ln in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", ln, re.I) or "doAnalyses" in ln
           or "simulation(s) aborted" in ln]
    if bad:
        raise RunError(f"ngspice reported on {deck}: {bad[0].strip()} (see {log})")
    if not any(ln.strip() == DONE for ln in text.splitlines()):
        raise RunError(f"{deck} did not run to its end (see {log})")
    for o in outputs:
        if not (wd / o).is_file():
            raise RunError(f"{deck} wrote no {o} (see {log})")
    return text


def read_wrdata(path, complex_values, f_from=None, f_to=None):
    """(frequency, value) from an ngspice wrdata file of one vector: columns
    f re im for a complex vector, f value for a real one. The frequencies must
    rise and cover f_from..f_to (within 0.1 %) when given."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"result file {path} is missing")
    ncol = 3 if complex_values else 2
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncol:
            raise RunError(f"{path}:{n}: expected {ncol} columns, got {len(fields)}")
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise RunError(f"{path}:{n}: unparsable line {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise RunError(f"{path}:{n}: non-finite value")
        rows.append(vals)
    if len(rows) < 4:
        raise RunError(f"{path}: {len(rows)} rows, too few")
    a = np.array(rows)
    f = a[:, 0]
    if np.any(np.diff(f) <= 0):
        raise RunError(f"{path}: frequencies do not rise")
    if f_from is not None and f[0] > f_from * 1.001:
        raise RunError(f"{path}: starts at {f[0]:g} Hz, not {f_from:g}")
    if f_to is not None and f[-1] < f_to * 0.999:
        raise RunError(f"{path}: ends at {f[-1]:g} Hz, not {f_to:g}")
    v = a[:, 1] + 1j * a[:, 2] if complex_values else a[:, 1]
    return f, v


# ---- the block runs ----

AC_SWEEP = (100.0, 10e9)        # the ac benches' range
BUF_SWEEP = (1e6, 100e9)        # buffer_ac's range
NOISE_BAND = (10e3, 1e9)        # the noise bench's band
POINTS = 40                     # per decade


class Corner:
    """Where the runs go and what they include: signoff's environment."""

    def __init__(self, workdir, header, netlist, root=ROOT):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.root = Path(root)

    @classmethod
    def from_env(cls, env=os.environ):
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not env.get(k)]
        if missing:
            raise RunError(f"not set: {', '.join(missing)} (run as signoff's command bench)")
        return cls(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    def run(self, name, bench, control, outputs):
        """Run bench's circuit under `control` in workdir/name; return that folder."""
        d = self.workdir / name
        d.mkdir(parents=True, exist_ok=True)
        circuit = bench_circuit(self.root / "benches" / bench, self.root)
        deck = write_deck(d / f"{name}.sp", f"{name}: the circuit of benches/{bench}",
                          self.header, self.netlist, circuit, control)
        run_ngspice(deck, outputs, root=self.root)
        return d


def core_ac(corner):
    """v(dp,dn)/i_pd of core_ac's circuit: (f, complex)."""
    d = corner.run("core_ac", "core_ac.sp",
                   f"save dp dn\nac dec {POINTS} {AC_SWEEP[0]:g} {AC_SWEEP[1]:g}\n"
                   "let h = v(dp) - v(dn)\nwrdata core.txt h", ["core.txt"])
    return read_wrdata(d / "core.txt", True, *AC_SWEEP)


def buffer_ac(corner):
    """v(out)/v(in) of one follower into the LA, buffer_ac's circuit: (f, complex)."""
    d = corner.run("buffer_ac", "buffer_ac.sp",
                   f"save bin out\nac dec {POINTS} {BUF_SWEEP[0]:g} {BUF_SWEEP[1]:g}\n"
                   "let h = v(out) / v(bin)\nwrdata buffer.txt h", ["buffer.txt"])
    return read_wrdata(d / "buffer.txt", True, *BUF_SWEEP)


def frontend_ac(corner):
    """v(outp,outn)/i_pd of the whole circuit (the ac bench's, at its default
    30 uA and trim code 0): (f, complex)."""
    d = corner.run("frontend_ac", "ac.sp",
                   f"save outp outn\nac dec {POINTS} {AC_SWEEP[0]:g} {AC_SWEEP[1]:g}\n"
                   "let h = v(outp) - v(outn)\nwrdata frontend.txt h", ["frontend.txt"])
    return read_wrdata(d / "frontend.txt", True, *AC_SWEEP)


def frontend_noise(corner):
    """Input-referred noise density (A/rtHz) of the whole circuit from .noise
    (the noise bench's circuit, 30 uA, trim code 0): (f, real)."""
    d = corner.run("noise", "noise.sp",
                   f"noise v(outp,outn) Ipd dec {POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
                   "setplot noise1\nwrdata in_psd.txt inoise_spectrum", ["in_psd.txt"])
    return read_wrdata(d / "in_psd.txt", False, *NOISE_BAND)

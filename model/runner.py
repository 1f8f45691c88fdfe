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


INCLUDE = re.compile(r"\s*\.include\s+(\S+)", re.I)
SUBCKT = re.compile(r"\s*\.subckt\s+(\S+)", re.I)


def subckt_names(path, depth=0):
    """Lower-case names of the subcircuits that a SPICE file defines, with
    those of the files it includes."""
    path = Path(path)
    names = set()
    for ln in path.read_text(errors="replace").splitlines():
        m = SUBCKT.match(ln)
        if m:
            names.add(m.group(1).lower())
            continue
        inc = _include_target(ln)
        if inc is not None and depth < 4 and inc.is_file():
            names |= subckt_names(inc, depth + 1)
    return names


def _include_target(ln, root=ROOT):
    """The file an `.include` line names ($ROOT and the environment expanded), or None."""
    m = INCLUDE.match(ln)
    if not m:
        return None
    name = m.group(1).strip("\"'").replace("$ROOT", str(root))
    return Path(os.path.expandvars(name))


def _drop_cell_copies(lines, cells, root, depth=0):
    """`lines` with every `.include` of a file whose subcircuits all are in
    `cells` (the corner's netlist holds them) turned into a comment; a file of
    the project that includes one is written out in place, so that its other
    lines stay. Lines without such an include come back unchanged."""
    out = []
    for ln in lines:
        inc = _include_target(ln, root)
        if inc is not None and not inc.is_file() and inc.stem in cells:
            # a cell's netlist not built yet (a clean tree): the corner's holds it
            out.append(f"* {ln.strip()}: dropped, the corner's netlist holds {inc.stem}")
            continue
        if inc is None or not inc.is_file():
            out.append(ln)
            continue
        names = subckt_names(inc)
        if names and names <= cells:
            out.append(f"* {ln.strip()}: dropped, the corner's netlist holds {' '.join(sorted(names))}")
            continue
        inside = inc.resolve().is_relative_to(Path(root).resolve())
        if inside and depth < 4:
            text = inc.read_text().replace("$ROOT", str(root)).splitlines()
            new = _drop_cell_copies(text, cells, root, depth + 1)
            if new != text:
                out.append(f"* {ln.strip()}, written out:")
                out.extend(new)
                continue
        out.append(ln)
    return out


def bench_circuit(deck, root=ROOT, cells=frozenset()):
    """The circuit of a bench deck: its lines after the title and before
    `.control`, without comments, `.lib` lines or the `vdd=` parameter.
    Includes of the cells in `cells` (the corner's netlist) are dropped,
    also inside the project's files that the deck includes."""
    deck = Path(deck)
    if not deck.is_file():
        raise RunError(f"bench deck {deck} is missing")
    # skip the title line
    lines = deck.read_text().splitlines()[1:]
    out = []
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".control"):
            return "\n".join(_drop_cell_copies(out, set(cells), root)) + "\n"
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


def run_ngspice(deck, outputs, ngspice="ngspice", root=ROOT, forbid=()):
    """Run one deck in batch mode in its own folder; return the log's text.
    `outputs` are the result files it must write (deleted first). RunError
    when ngspice is missing or exits non-zero, when its log reports an error,
    holds a line of `forbid` or lacks the deck's closing line, or when an
    output is missing."""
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
           or "simulation(s) aborted" in ln or any(x in ln for x in forbid)]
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

    def cells(self):
        """The subcircuits of the corner's netlist (empty when it is missing)."""
        if not self.netlist or not Path(self.netlist).is_file():
            return set()
        return subckt_names(self.netlist)

    def run(self, name, bench, control, outputs, needs=(), forbid=()):
        """Run bench's circuit under `control` in workdir/name; return that
        folder. The bench's own copies of the netlist's cells are dropped;
        `needs` are cells that the netlist must hold, `forbid` log lines that
        void the run (run_ngspice)."""
        d = self.workdir / name
        d.mkdir(parents=True, exist_ok=True)
        cells = self.cells()
        missing = [c for c in needs if c.lower() not in cells]
        if missing:
            raise RunError(f"the corner's netlist ({self.netlist}) holds no {', '.join(missing)}: "
                           "list it in the model bench's cell")
        circuit = bench_circuit(self.root / "benches" / bench, self.root, cells)
        deck = write_deck(d / f"{name}.sp", f"{name}: the circuit of benches/{bench}",
                          self.header, self.netlist, circuit, control)
        run_ngspice(deck, outputs, root=self.root, forbid=forbid)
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


# ---- the limiting amplifier's runs (benches/la_ac.sp's and la_noise.sp's circuits) ----

LA_SWEEP = (1e6, 20e9)          # la_ac's range
LA_F = 100e6                    # la_ac's gain frequency
LA_CELL = "limiting_amp"
# ngspice's fallback when an operating point fails: the LA's runs take none
NO_OP_FALLBACK = ("Transient op started",)
# la_dc's DC differences between the followers' inputs (la_source's vd), V
LA_DC_VD = (-0.2, -0.1, -0.05, -0.02, -0.01, -0.005, -0.002, -0.001, -0.0005, 0.0,
            0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2)
# cal high (DCOC correction off) whatever the deck's default
CAL_HIGH = "alterparam tcal=1\nreset"


def read_table(path, ncol, min_rows=1):
    """Rows of `ncol` finite numbers from a text file, as an array (rows, ncol)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"result file {path} is missing")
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
    if len(rows) < min_rows:
        raise RunError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    return np.array(rows)


# The controls of the LA's runs and the readers of their results (apart, so
# that tests run them on known circuits).

LA_AC_CONTROL = (f"{CAL_HIGH}\nsave inp inn la_outp la_outn\n"
                 f"ac dec {POINTS} {LA_SWEEP[0]:g} {LA_SWEEP[1]:g}\n"
                 "let h = (v(la_outp) - v(la_outn)) / (v(inp) - v(inn))\nwrdata la.txt h")

# la_ac's own measure: 40 a decade from 1 MHz, the gain found at 100 MHz
LA_GAIN_CONTROL = (f"{CAL_HIGH}\nsave inp inn la_outp la_outn\n"
                   f"ac dec 40 {LA_SWEEP[0]:g} {LA_SWEEP[1]:g}\n"
                   "let g = db((v(la_outp) - v(la_outn)) / (v(inp) - v(inn)))\n"
                   f"meas ac la_gain_db find g at={LA_F:g}\n"
                   "echo \"$&la_gain_db\" > la_gain.txt")

# la_noise's steps: the followers' output common mode from an operating point
# into vcm_la, then .noise of the LA under test (Xla2) referred to Vcp, which
# drives its inputs by +v and -v: the differential density is twice that
LA_NOISE_CONTROL = (f"{CAL_HIGH}\nsave inp inn lo2p lo2n\nop\n"
                    "let vcm = (v(inp) + v(inn)) / 2\nset vcmv = \"$&vcm\"\n"
                    "alterparam vcm_la = $vcmv\nreset\n"
                    f"noise v(lo2p,lo2n) Vcp dec {POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
                    "setplot noise1\nlet la_e = 2 * inoise_spectrum\nwrdata la_psd.txt la_e")


def la_dc_control(vd=LA_DC_VD):
    """One operating point at each DC difference vd between the followers'
    inputs (Vdp at +vd/2, Vdn at -vd/2): vd, v(inp,inn), v(la_outp,la_outn)."""
    steps = "\n".join(
        f"alter vdp dc = {x / 2:g}\nalter vdn dc = {-x / 2:g}\nop\n"
        "let vi = v(inp) - v(inn)\nlet vo = v(la_outp) - v(la_outn)\n"
        f"echo \"{x:g} $&vi $&vo\" >> la_dc.txt" for x in vd)
    return f"{CAL_HIGH}\nsave inp inn la_outp la_outn\n{steps}"


def read_la_gain(d):
    a = read_table(Path(d) / "la_gain.txt", 1)
    if len(a) != 1:
        raise RunError(f"{Path(d) / 'la_gain.txt'}: {len(a)} values, not one")
    return float(a[0, 0])


def read_la_dc(d, vd=LA_DC_VD):
    a = read_table(Path(d) / "la_dc.txt", 3)
    if len(a) != len(vd) or not np.allclose(a[:, 0], vd, rtol=1e-4, atol=1e-9):
        raise RunError(f"{Path(d) / 'la_dc.txt'}: its steps are not the {len(vd)} asked for")
    return a[:, 1], a[:, 2]


def la_ac(corner):
    """v(la_outp,la_outn)/v(inp,inn) of la_ac's circuit, cal high: (f, complex)."""
    d = corner.run("la_ac", "la_ac.sp", LA_AC_CONTROL, ["la.txt"], needs=[LA_CELL],
                   forbid=NO_OP_FALLBACK)
    return read_wrdata(d / "la.txt", True, *LA_SWEEP)


def la_gain_db(corner):
    """The LA's gain at 100 MHz, dB, as la_ac measures it (cal high), in a run of its own."""
    d = corner.run("la_gain", "la_ac.sp", LA_GAIN_CONTROL, ["la_gain.txt"], needs=[LA_CELL],
                   forbid=NO_OP_FALLBACK)
    return read_la_gain(d)


def la_dc(corner, vd=LA_DC_VD):
    """DC transfer of la_ac's circuit, cal high: (v(inp,inn), v(la_outp,la_outn))
    at each DC difference vd between the followers' inputs (one operating point each)."""
    d = corner.run("la_dc", "la_ac.sp", la_dc_control(vd), ["la_dc.txt"], needs=[LA_CELL],
                   forbid=NO_OP_FALLBACK)
    return read_la_dc(d, vd)


def la_noise(corner):
    """The LA's differential input-referred noise density (V/rtHz), la_noise's
    circuit, cal high, 10 kHz to 1 GHz: (f, real); see LA_NOISE_CONTROL."""
    d = corner.run("la_noise", "la_noise.sp", LA_NOISE_CONTROL, ["la_psd.txt"], needs=[LA_CELL],
                   forbid=NO_OP_FALLBACK)
    return read_wrdata(d / "la_psd.txt", False, *NOISE_BAND)

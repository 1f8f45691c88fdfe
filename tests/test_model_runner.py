"""Model block run tests."""
import os
import stat
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from model import bench, runner

ROOT = Path(__file__).resolve().parent.parent


# ---- the circuits taken from the bench decks ----

def test_bench_circuit_keeps_the_circuit_only(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text(textwrap.dedent("""\
        * title line
        * a comment
        .lib /somewhere/sky130.lib.spice tt
        .param vdd=1.8 iavg=30u
        .param vdd=1.8
        .include $ROOT/benchlib/x.spice
        Ipd 0 pd dc {iavg} ac 1
        .control
        ac dec 10 1 1g
        .endc
        .end
        """))
    c = runner.bench_circuit(deck, root=Path("/r"))
    assert c.splitlines() == [".param iavg=30u", ".include /r/benchlib/x.spice",
                              "Ipd 0 pd dc {iavg} ac 1"]


def test_bench_circuit_of_the_real_decks():
    for name, must in (("core_ac.sp", "Xcore in dp dn"), ("buffer_ac.sp", "Xbuf bin out"),
                       ("ac.sp", "Ipd 0 pd"), ("noise.sp", "Ipd 0 pd")):
        c = runner.bench_circuit(ROOT / "benches" / name)
        assert must in c
        assert ".lib" not in c and "vdd=1.8" not in c and ".control" not in c


def test_bench_circuit_missing_or_without_control_fails(tmp_path):
    with pytest.raises(runner.RunError):
        runner.bench_circuit(tmp_path / "none.sp")
    deck = tmp_path / "b.sp"
    deck.write_text("* t\nR1 a 0 1k\n.end\n")
    with pytest.raises(runner.RunError):
        runner.bench_circuit(deck)


def test_deck_needs_the_corner_and_the_cells(tmp_path):
    with pytest.raises(runner.RunError):
        runner.write_deck(tmp_path / "d.sp", "t", tmp_path / "no_header", tmp_path / "no_cells", "", "op")


def test_corner_from_env_needs_signoffs_variables():
    with pytest.raises(runner.RunError):
        runner.Corner.from_env({"SIGNOFF_DIR": "/tmp"})


# ---- reading wrdata ----

def write(p, rows):
    p.write_text("\n".join(" ".join(f"{x:.10e}" for x in r) for r in rows) + "\n")
    return p


def test_read_complex(tmp_path):
    f = np.logspace(2, 4, 5)
    p = write(tmp_path / "h.txt", [(x, 1.0, -x / 1e4) for x in f])
    ff, h = runner.read_wrdata(p, True, 100, 1e4)
    assert np.allclose(ff, f) and np.allclose(h, 1 - 1j * f / 1e4)


@pytest.mark.parametrize("bad", ["missing", "columns", "text", "nan", "short", "falling", "range"])
def test_read_garbled_fails(tmp_path, bad):
    f = np.logspace(2, 4, 5)
    rows = [(x, 1.0, 0.5) for x in f]
    p = tmp_path / "h.txt"
    if bad == "columns":
        rows[2] = (f[2], 1.0)
    elif bad == "nan":
        rows[3] = (f[3], float("nan"), 0.0)
    elif bad == "short":
        rows = rows[:2]
    elif bad == "falling":
        rows = rows[::-1]
    if bad != "missing":
        write(p, rows)
    if bad == "text":
        p.write_text(p.read_text().replace("1.0000000000e+00", "1.0e+00x", 1))
    with pytest.raises(runner.RunError):
        runner.read_wrdata(p, True, 100, 1e5 if bad == "range" else 1e4)


def test_real_ngspice_writes_what_the_reader_reads(tmp_path):
    # 1 kohm || 1.59155 pF: pole at 100 MHz
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nI1 0 a dc 0 ac 1\nR1 a 0 1k\nC1 a 0 1.59155p\n"
                    ".control\nset num_threads=1\nac dec 10 1meg 1g\nwrdata h.txt v(a)\n"
                    f"echo \"{runner.DONE}\"\n.endc\n.end\n")
    runner.run_ngspice(deck, ["h.txt"])
    f, h = runner.read_wrdata(tmp_path / "h.txt", True, 1e6, 1e9)
    k = np.argmin(abs(f - 1e8))
    assert abs(h[k]) == pytest.approx(1000 / np.sqrt(2), rel=1e-3)
    assert np.angle(h[k]) == pytest.approx(-np.pi / 4, abs=1e-3)


# ---- a stand-in ngspice ----

FAKE = r'''#!{python}
"""Stand-in ngspice: writes, for the deck it is given, the result the model
asks for from a known model, then the closing line; MODE changes that."""
import os, sys
import numpy as np
deck = sys.argv[-1]
text = open(deck).read()
mode = os.environ.get("FAKE_MODE", "good")
if mode == "exit1":
    sys.exit(1)
if mode == "error":
    print("Error: no such vector h")
def ac(f, name, h):
    if mode == "nan" and name == "core.txt":
        h[5] = np.nan
    if mode != "nofile":
        np.savetxt(name, np.column_stack([f, h.real, h.imag]))
f_ac = np.logspace(2, 10, 321)
f_b = np.logspace(6, 11, 201)
core = lambda f: 1100.0 * (1j * f / 5e3) / (1 + 1j * f / 5e3) / ((1 + 1j * f / 1.6e9) * (1 + 1j * f / 3e9))
buf = lambda f: 0.88 / (1 + 1j * f / 6e9)
if "save dp dn" in text:
    ac(f_ac, "core.txt", core(f_ac))
elif "save bin out" in text:
    ac(f_b, "buffer.txt", buf(f_b))
elif "save outp outn" in text:
    ac(f_ac, "frontend.txt", core(f_ac) * buf(f_ac))
elif "noise v(outp,outn)" in text:
    f = np.logspace(4, 9, 201)
    np.savetxt("in_psd.txt", np.column_stack([f, np.full(len(f), 10e-12)]))
# the LA: 240 V/V with poles at 2 and 5 GHz; rails +-0.2 V; 20 nV/rtHz at its input
la = lambda f: 240.0 / ((1 + 1j * f / 2e9) * (1 + 1j * f / 5e9))
if mode == "optran" and "limiting_amp" in text:
    print("Transient op started")
if mode == "la_garbled" and "limiting_amp" in text:
    for name in ("la.txt", "la_gain.txt", "la_dc.txt", "la_psd.txt"):
        open(name, "w").write("1.0 zz\n")
elif "wrdata la.txt" in text:
    f = 10 ** (6 + np.arange(174) / 40)
    ac(f, "la.txt", la(f))
elif "la_gain.txt" in text:
    open("la_gain.txt", "w").write(f"{20 * np.log10(abs(la(1e8))):.6g}\n")
elif "la_dc.txt" in text:
    import re
    with open("la_dc.txt", "w") as fh:
        for x in re.findall(r'echo "(\S+) \$&vi \$&vo" >> la_dc.txt', text):
            vi = 0.88 * float(x)
            fh.write(f"{x} {vi:.6g} {0.2 * np.tanh(240 * vi / 0.2):.6g}\n")
elif "noise v(lo2p,lo2n)" in text:
    f = np.logspace(4, 9, 201)
    np.savetxt("la_psd.txt", np.column_stack([f, np.full(len(f), 20e-9)]))
if mode != "nodone":
    print("model_run_done")
'''


@pytest.fixture
def fake_corner(tmp_path, monkeypatch):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(FAKE.replace("{python}", sys.executable))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt limiting_amp inp inn outp outn dout iref pd cal vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "run").mkdir()
    return tmp_path


def figures(out):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}


def test_bench_on_a_known_model(fake_corner, capsys):
    assert bench.main() == 0
    fig = figures(capsys.readouterr().out)
    # the stand-in's whole circuit is exactly core x follower, and the model's
    # form holds it: no error at 10 MHz, f_hi within a few %
    assert fig["zt_err_db"] < 0.01
    assert abs(fig["f_hi_err_pct"]) < 3
    assert fig["z0_db"] == pytest.approx(20 * np.log10(1100 * 0.88), abs=0.01)
    assert fig["f_l_khz"] == pytest.approx(5.0, rel=0.01)
    assert sorted([fig["f_in_mhz"], fig["f_d_mhz"]]) == pytest.approx([1600, 3000], rel=0.02)
    # a flat 10 pA/rtHz through the model over 10 kHz..1 GHz: under 10 pA x
    # sqrt(1 GHz) = 0.316 uA, and above 10 pA x sqrt(0.9 GHz) (the model is
    # at most 1 dB down at 600 MHz)
    assert 0.28 < fig["in_rms_ua"] < 0.316
    assert fig["eye_mv"] == pytest.approx(1100 * 0.88 * 50e-3, rel=0.05)
    for name in ("zt_curves.txt", "noise_density.txt", "eye_traces.txt"):
        assert (fake_corner / "run" / name).is_file()


@pytest.mark.parametrize("mode", ["exit1", "error", "nan", "nofile", "nodone"])
def test_bench_fails_on_a_bad_run(fake_corner, capsys, monkeypatch, mode):
    monkeypatch.setenv("FAKE_MODE", mode)
    assert bench.main() == 1
    out = capsys.readouterr()
    assert " = " not in out.out
    assert "model:" in out.err


def test_bench_fails_without_ngspice(fake_corner, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_corner / "empty"))
    assert bench.main() == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_bench_fails_outside_signoff(capsys, monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert bench.main() == 1
    assert " = " not in capsys.readouterr().out


def test_bench_command_exits_non_zero(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and " = " not in r.stdout

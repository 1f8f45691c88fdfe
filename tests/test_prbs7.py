"""The PRBS7 generator and the committed pattern it wrote."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import prbs7  # noqa: E402


def test_period_and_runs():
    bits = prbs7.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    s = "".join(map(str, bits))
    assert "1" * 7 in s and "1" * 8 not in s + s[:8]
    assert "0" * 6 in s and "0" * 7 not in s + s[:7]
    # maximal length: every non-zero 7-bit word appears once in a period
    words = {(s + s[:6])[k:k + 7] for k in range(127)}
    assert len(words) == 127


def test_committed_files_are_the_generators(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/prbs7.py"), str(tmp_path)], check=True)
    for name in ("prbs7.txt", "prbs7_pwl.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "tests/cases" / name).read_text()


def test_pwl_edges_and_mean():
    bits = prbs7.prbs7()
    pts = prbs7.pwl_points(bits)
    t = [p[0] for p in pts]
    assert t == sorted(t) and t[0] == 0.0 and abs(t[-1] - 127 * prbs7.UI) < 1e-18
    # every ramp is 133 ps long (80 ps from 20 to 80 %)
    ramps = [(b[0] - a[0]) for a, b in zip(pts, pts[1:]) if a[1] != b[1]]
    full = [r for r in ramps if abs(r - prbs7.EDGE) < 1e-15]
    assert len(full) >= 60
    import numpy as np
    tt = np.linspace(0, 127 * prbs7.UI, 200001)
    v = np.interp(tt, t, [p[1] for p in pts])
    assert abs(v.mean() - 64 / 127) < 2e-3

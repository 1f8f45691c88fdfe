"""The long run's PRBS15 source: one period, levels and edges where the bits say."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import prbs15  # noqa: E402
import prbs15_pwl  # noqa: E402


def points(lines):
    pts = []
    for ln in lines:
        if ln.startswith("+ ") and ln.strip() != "+ ) r=0":
            t, v = ln[2:].split()
            pts.append((float(t.rstrip("p")) * 1e-12, float(v)))
    return pts


def test_one_period_and_levels():
    bits = prbs15.prbs15()
    pts = points(prbs15_pwl.pwl_lines(bits))
    # the period ends at 32767 bits of 800 ps
    assert abs(pts[-1][0] - 32767 * 800e-12) < 1e-15
    assert {v for _, v in pts} <= {0.0, 0.5, 1.0}
    # each change of level is one ramp of 133.3 ps centred on its boundary
    changes = sum(1 for k in range(1, len(bits)) if bits[k] != bits[k - 1])
    ramps = sum(1 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 != v1 and abs(t1 - t0 - 80e-12 / 0.6) < 1e-15)
    assert ramps == changes
    # the level just after boundary 100 is bit 100 (a swapped edge would fail)
    t = 100 * 800e-12 + 0.4e-9
    before = [v for tt, v in pts if tt <= t][-1]
    assert before == float(bits[100])


def test_times_increase():
    pts = points(prbs15_pwl.pwl_lines(prbs15.prbs15()))
    assert all(t1 >= t0 for (t0, _), (t1, _) in zip(pts, pts[1:]))


def test_usage_error():
    assert prbs15_pwl.main(["prbs15_pwl.py"]) == 2

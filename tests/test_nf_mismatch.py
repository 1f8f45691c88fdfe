"""The finger-scaling check's own arithmetic and reading (tools/nf_mismatch.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import nf_mismatch as nfm  # noqa: E402


def test_spread_known_answer():
    # mean 2 mA; sample sigma of (1, 2, 3) mA is 1 mA: 50 %
    mean, rel = nfm.spread([1e-3, 2e-3, 3e-3])
    assert mean == pytest.approx(2e-3)
    assert rel == pytest.approx(0.5)
    # a spread twice as wide reads twice the sigma (catches a factor of 2)
    assert nfm.spread([0.0e-3 + 1e-6, 2e-3, 4e-3 - 1e-6])[1] == pytest.approx(1.0, rel=1e-3)


def test_spread_needs_three_copies():
    with pytest.raises(nfm.MismatchError):
        nfm.spread([1e-3, 2e-3])


def test_deck_counts_devices():
    text, names = nfm.deck(copies=3, seed=7, pdk_root="/pdk")
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    for dev, W, L, nf, _, _ in nfm.DEVICES:
        single = [l for l in text.splitlines() if l.startswith(f"X{dev}a")]
        split = [l for l in text.splitlines() if l.startswith(f"X{dev}b")]
        assert len(single) == 3 and len(split) == 3 * nf
        assert f"W={W} nf={nf}" in single[0]
        assert f"W={W / nf} nf=1" in split[0]
    assert len(names) == 2 * 3 * len(nfm.DEVICES)


def test_read_currents_by_name_in_any_order():
    names = ["vm1a0", "vm1b0"]
    text = "-i(vm1b0) = 2.000000e-04\n-i(vm1a0) = 1.000000e-04\n"
    got = nfm.read_currents(text, names)
    assert got == {"vm1a0": 1e-4, "vm1b0": 2e-4}


@pytest.mark.parametrize("text", [
    "-i(vm1a0) = 1.0e-04\n",                        # one missing
    "-i(vm1a0) = 1.0e-04\n-i(vm1b0) = abc\n",       # garbled
    "-i(vm1a0) = 1.0e-04\n-i(vm1b0) = nan\n",       # not finite
    "-i(vm1a0) = 1.0e-04\n-i(vm1b0) = -2.0e-04\n",  # wrong sign: the source reads backwards
    "",                                             # nothing at all
])
def test_read_currents_fails(text):
    with pytest.raises(nfm.MismatchError):
        nfm.read_currents(text, ["vm1a0", "vm1b0"])

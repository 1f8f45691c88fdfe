"""Trim procedure tests."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from trim import frontend, search
from trim.search import FULL_SCALE, ReadingError
from trim.session import NgspiceError, Session

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice.py"


class StandIn:
    """A circuit whose offset and LSB are known: s = 1 moves outp down,
    offset(s, m) = raw - m lsb for s = 1 and raw + m lsb for s = 0, plus
    `carry` from m = 16 on (an error at the 15-to-16 carry)."""

    def __init__(self, raw, lsb=4.5, carry=0.0):
        self.raw, self.lsb, self.carry = raw, lsb, carry
        self.calls = []

    def dac(self, m):
        return m * self.lsb + (self.carry if m >= 16 else 0.0)

    def offset(self, s, m):
        return self.raw - self.dac(m) if s else self.raw + self.dac(m)

    def __call__(self, s, m):
        self.calls.append((s, m))
        return self.offset(s, m)


# ---- known offsets of both signs: codes worked out by hand (LSB 4.5 mV) ----
# +40: s=1; 16 -> -32 flips; 8 -> +4 kept; 12 -> -14, 10 -> -5, 9 -> -0.5 flip;
#      c = 8 (4.0) against 9 (0.5): 9, code 32 + 9 = 41
# +20: s=1; 16, 8 flip; 4 -> +2 kept; 6 -> -7, 5 -> -2.5 flip;
#      c = 4 (2.0) against 5 (2.5): 4 stays, code 36
# -13: s=0; 16, 8, 4 -> +5 flip; 2 -> -4 kept; 3 -> +0.5 flips;
#      c = 2 (4.0) against 3 (0.5): 3, code 3
# -40: the mirror of +40: code 9
# +11.25: c = 2 (+2.25) against 3 (-2.25): a tie keeps c, code 34
@pytest.mark.parametrize("raw, code, offset", [
    (40.0, 41, -0.5),
    (20.0, 36, 2.0),
    (-13.0, 3, 0.5),
    (-40.0, 9, 0.5),
    (11.25, 34, 2.25),
])
def test_known_offsets(raw, code, offset):
    r = search.search(StandIn(raw))
    assert r.code == code
    assert r.offset_mv == pytest.approx(offset, abs=1e-9)
    assert r.residual_mv == pytest.approx(abs(offset), abs=1e-9)
    assert r.raw_mv == raw


def test_readings_in_order_and_counted():
    st = StandIn(40.0)
    r = search.search(st)
    # code 0 first, then m4..m0 with the sign opposing +40; c and c + 1
    # were both read during the bit decisions, so nothing more is read
    assert st.calls == [(0, 0), (1, 16), (1, 8), (1, 12), (1, 10), (1, 9)]
    assert [x[:2] for x in r.readings] == st.calls
    # +20 ends on a kept bit 2 and dropped bits 1, 0: c = 4 and c + 1 = 5 read
    st = StandIn(20.0)
    search.search(st)
    assert st.calls == [(0, 0), (1, 16), (1, 8), (1, 4), (1, 6), (1, 5)]
    # -40 keeps bit 0: c + 1 = 10 is read once more
    st = StandIn(-40.0)
    search.search(st)
    assert st.calls == [(0, 0), (0, 16), (0, 8), (0, 12), (0, 10), (0, 9)]


def test_code_layout_matches_trim_reg():
    # sign in bit 5, magnitude in bits 4..0
    r = search.Result(sign=1, magnitude=0b10110, raw_mv=1.0, offset_mv=0.0)
    assert r.code == 0b110110 == 54
    r = search.Result(sign=0, magnitude=31, raw_mv=-1.0, offset_mv=0.0)
    assert r.code == 31


def test_zero_offset_stays_at_magnitude_zero():
    r = search.search(StandIn(0.0))
    assert r.magnitude == 0 and r.residual_mv == 0.0


def test_sign_opposes_the_offset():
    assert search.search(StandIn(3.0)).sign == 1
    assert search.search(StandIn(-3.0)).sign == 0


# ---- beyond full scale (Design review of the rx_frontend plan, R7) ----
@pytest.mark.parametrize("raw, sign", [(200.0, 1), (-200.0, 0), (142.5, 1), (-142.5, 0)])
def test_beyond_full_scale_clamps_at_31(raw, sign):
    st = StandIn(raw)
    r = search.search(st)
    assert r.magnitude == FULL_SCALE
    assert r.sign == sign
    assert r.code == sign * 32 + 31
    assert r.code < 64
    # no reading past full scale, none across the sign after the first
    assert all(0 <= m <= FULL_SCALE for _, m in st.calls)
    assert all(s == sign for s, _ in st.calls[1:])
    assert st.calls.count((sign, 31)) == 1
    assert r.residual_mv == pytest.approx(abs(raw) - 31 * 4.5, abs=1e-9)


def test_just_inside_full_scale_compares_30_and_31():
    # +138: 31 flips (-1.5); 30 gives +3.0: c = 30 against 31 (1.5): 31
    st = StandIn(138.0)
    r = search.search(st)
    assert r.code == 63 and r.offset_mv == pytest.approx(-1.5)
    # -136.5: 30 gives -1.5 (kept), 31 gives +3.0 (flips): c = 30 against
    # 31 (3.0): 30 stays
    r = search.search(StandIn(-136.5))
    assert r.code == 30 and r.offset_mv == pytest.approx(-1.5)


# ---- a missing, garbled or non-finite reading fails ----
@pytest.mark.parametrize("bad", [None, "12.5", "", b"1", float("nan"), float("inf"), -float("inf"), True, [1.0]])
@pytest.mark.parametrize("at_call", [0, 3])
def test_bad_reading_raises(bad, at_call):
    st = StandIn(40.0)

    def read(s, m):
        v = st(s, m)
        return bad if len(st.calls) - 1 == at_call else v

    with pytest.raises(ReadingError):
        search.search(read)


def test_reader_error_propagates():
    def read(s, m):
        raise NgspiceError("op failed")

    with pytest.raises(NgspiceError):
        search.search(read)


# ---- the step at the 15-to-16 carry off by half an LSB either way ----
def sweep(lo, hi, step):
    x = lo
    while x <= hi:
        yield x
        x += step


@pytest.mark.parametrize("carry", [-2.25, 0.0, 2.25])
def test_carry_error_still_within_one_lsb(carry):
    lsb = 4.5
    worst = 0.0
    span = 31 * lsb + carry
    for raw in sweep(-span, span, 0.173):
        st = StandIn(raw, lsb=lsb, carry=carry)
        r = search.search(st)
        # within one LSB; and, the DAC being monotonic, the best code of that sign
        assert r.residual_mv <= lsb + 1e-9, (raw, r)
        best = min(abs(st.offset(r.sign, m)) for m in range(32))
        assert r.residual_mv == pytest.approx(best, abs=1e-9), (raw, r)
        worst = max(worst, r.residual_mv)
    # the widest step (LSB + carry) bounds the residual at half of it
    assert worst <= (lsb + max(carry, 0.0)) / 2 + 1e-9
    if carry == 0.0:
        assert worst == pytest.approx(lsb / 2, abs=0.1)


# ---- the session: ngspice's answers ----
def fake(mode):
    return [sys.executable, str(FAKE), mode]


def test_session_reads_a_good_answer(tmp_path):
    with Session("deck.sp", command=fake("good"), cwd=tmp_path) as s:
        assert s.op_value("v(a)") == 1.5
        s.alter(tm0=1, ts=0)
        assert s.op_value("v(a)") == 1.5
        assert s.count == 2


def test_session_passes_completed_gmin_stepping(tmp_path):
    with Session("deck.sp", command=fake("gmin_ok"), cwd=tmp_path) as s:
        assert s.op_value("v(a)") == 1.5


@pytest.mark.parametrize("mode", ["garbled", "nan", "missing", "twice", "dies",
                                  "opfail", "optran", "gmin_failed"])
def test_session_bad_answer_raises(tmp_path, mode):
    s = Session("deck.sp", command=fake(mode), cwd=tmp_path)
    try:
        with pytest.raises(NgspiceError):
            s.op_value("v(a)")
    finally:
        s.kill()


def test_session_bad_parameter_raises(tmp_path):
    s = Session("deck.sp", command=fake("badparam"), cwd=tmp_path)
    try:
        with pytest.raises(NgspiceError):
            s.alter(nokit=1)
    finally:
        s.kill()


def test_session_exit_status_checked(tmp_path):
    s = Session("deck.sp", command=fake("exit3"), cwd=tmp_path)
    with pytest.raises(NgspiceError):
        s.close()


def test_session_missing_program_raises(tmp_path):
    with pytest.raises(NgspiceError):
        Session("deck.sp", command=[str(tmp_path / "no-ngspice")], cwd=tmp_path)


# ---- the session on real ngspice ----
def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the session tests can't run")


DIVIDER = """divider: a known reading per parameter
.param r2=1k
V1 a 0 1
R1 a outp 1k
R2 outp 0 {r2}
Vn outn 0 0.25
.end
"""


def test_real_ngspice_divider(tmp_path):
    need_ngspice()
    (tmp_path / "div.sp").write_text(DIVIDER)
    with Session("div.sp", cwd=tmp_path) as s:
        assert s.op_value(frontend.OFFSET_MV) == pytest.approx(250.0, abs=1e-3)
        s.alter(r2="3k")
        assert s.op_value(frontend.OFFSET_MV) == pytest.approx(500.0, abs=1e-3)
        s.alter(r2="1k")
        assert s.op_value(frontend.OFFSET_MV) == pytest.approx(250.0, abs=1e-3)
        with pytest.raises(NgspiceError):
            s.alter(nokit=2)


NO_DC = """no DC solution: the operating point fails
R1 b 0 1k
B1 0 b I = (v(b) > 0.5 ? -1m : 2m)
Vn outn 0 0
Rp outp b 1
.end
"""


def test_real_ngspice_failed_op_raises(tmp_path):
    need_ngspice()
    (tmp_path / "nodc.sp").write_text(NO_DC)
    s = Session("nodc.sp", cwd=tmp_path)
    try:
        with pytest.raises(NgspiceError):
            s.op_value(frontend.OFFSET_MV)
    finally:
        s.kill()


# a front end whose offset is raw + (1 - 2 ts) * m * 4.5 mV + 100 ohm * iavg,
# on the same pins and parameters as the real fixture
STAND_IN_FRONTEND = """stand-in front end: known offset and LSB
.param raw=40 iavg=0 tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
Vp outp 0 {0.6 + 1e-3 * (raw + (1 - 2 * ts) * (tm0 + 2 * tm1 + 4 * tm2 + 8 * tm3 + 16 * tm4) * 4.5) + 100 * iavg}
Vn outn 0 0.6
.end
"""


@pytest.mark.parametrize("raw, code, offset", [(40.0, 41, -0.5), (-13.0, 3, 0.5), (200.0, 63, 60.5)])
def test_real_ngspice_whole_procedure(tmp_path, raw, code, offset):
    need_ngspice()
    (tmp_path / "fe.sp").write_text(STAND_IN_FRONTEND.replace("raw=40", f"raw={raw}"))
    r, lit, count = frontend.run("fe.sp", cwd=tmp_path, log=tmp_path / "s.log")
    assert r.code == code
    assert r.raw_mv == pytest.approx(raw, abs=1e-3)
    assert r.offset_mv == pytest.approx(offset, abs=1e-3)
    # 100 ohm x 30, 100, 300 uA on top of the trimmed offset
    for i, extra in ((30, 3.0), (100, 10.0), (300, 30.0)):
        assert lit[i] == pytest.approx(offset + extra, abs=1e-3)
    assert count == len(r.readings) + 3
    assert "alterparam ts=" in (tmp_path / "s.log").read_text()


def test_pins_of_a_setting():
    p = frontend.pins(1, 0b10110)
    assert p == {"tm0": 0, "tm1": 1, "tm2": 1, "tm3": 0, "tm4": 1, "ts": 1}
    assert frontend.pins(0, 1) == {"tm0": 1, "tm1": 0, "tm2": 0, "tm3": 0, "tm4": 0, "ts": 0}


def test_deck_text_resolves_the_fixture():
    t = frontend.deck_text("/h/header.spice", "/n/cells.spice")
    assert ".include /h/header.spice" in t and ".include /n/cells.spice" in t
    assert "$ROOT" not in t
    assert f".include {ROOT}/spice/rx_frontend.spice" in t
    assert "Ipd 0 pd dc {iavg}" in t and "Rts  tsg s  1k" in t


# ---- the command ----
def run_main(env, tmp_path):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env)
    return subprocess.run([sys.executable, "-m", "trim"], cwd=ROOT, env=e,
                          capture_output=True, text=True)


def test_main_without_signoff_environment_fails(tmp_path):
    p = run_main({}, tmp_path)
    assert p.returncode == 1 and "SIGNOFF_HEADER" in p.stderr
    assert "residual_mv" not in p.stdout


def test_main_missing_netlist_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    p = run_main({"SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                  "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                  "SIGNOFF_DIR": str(tmp_path)}, tmp_path)
    assert p.returncode == 1 and "none.spice" in p.stderr
    assert "residual_mv" not in p.stdout


def test_main_failed_simulation_fails(tmp_path):
    need_ngspice()
    # a header with no models: the leaf cells' devices are unknown to ngspice
    (tmp_path / "h.spice").write_text("* header\n.param vdd=1.8\n")
    (tmp_path / "c.spice").write_text("* no cells\n")
    p = run_main({"SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                  "SIGNOFF_NETLIST": str(tmp_path / "c.spice"),
                  "SIGNOFF_DIR": str(tmp_path)}, tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "residual_mv" not in p.stdout
    assert not (tmp_path / "trim.csv").exists()

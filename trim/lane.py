"""The lane trim: the tester's search through the lane's own pins.

The front end's outputs are no lane pins, and with the DC offset cancellation
(DCOC) on the LA nulls its own output. So the tester raises `cal` (the DCOC's
correction off) and runs the front end's trim search (trim/search.py) on
v(la_outp, la_outn): the sign-driven search, then the one-LSB comparison. The
front end's offset and the LA's own are trimmed together. The LA's gain (about
75 to 540 over the corners) saturates la_out within half an LSB; an odd,
monotonic limiter keeps the signs and the order of the magnitudes that the
search and the comparison use, and where both neighbours of the zero crossing
sit on the rails the comparison may pick either (a residual up to one LSB),
which the DCOC corrects (Design review of the plan for speed, supply
rejection, the offset margin and the limiting amplifier, R10).

After the trim, with `cal` low, the session reads in the dark the DCOC's
residual referred to the LA input (la_out's DC level over the LA's midband
gain, both at that operating point) and dout's rest level, then runs the PRBS7
eye at 7.5 uA average and measures dout's horizontal eye."""
import importlib.util
import os
from pathlib import Path

from . import search as trim_search
from .frontend import pins
from .session import Session

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benchlib" / "lane.spice"
PATTERN = ROOT / "tests" / "cases" / "prbs7_pwl.spice"
LA_OUT_MV = "(v(la_outp) - v(la_outn)) * 1000"
LA_IN_MV = "(v(xdut.fe_outp) - v(xdut.fe_outn)) * 1000"
# the LA's midband gain: la_out over the LA's input at 10 MHz, far above the
# DCOC's low corner (at most 100 kHz) and below the LA's upper -3 dB (1.2 GHz
# or more), with the unit ac current into the photodiode node
F_MID = 10e6
GAIN_MID = ("mag((v(la_outp) - v(la_outn)) / (v(xdut.fe_outp) - v(xdut.fe_outn)))")
# the 7.5 uA eye, as the lane eye bench runs it: 16 bits settle from the
# operating point at the average current, the next 127 (one PRBS7 period,
# read from its bit 16) are measured, 5 bits more for the delay; the file
# starts two UI before the window. The largest step is 50 ps (the bench's
# 20 ps): the opening moved by 0.001 UI at tt (lane_eye's deck, 7.5 uA), the
# edges' 20-80 % times, which this eye does not use, by 20 ps
EYE_IAVG = 7.5e-6
EYE_UI_NS = 0.8
EYE_BITS = 127
EYE_SKIP = 16
EYE_STOP_NS = (EYE_SKIP + EYE_BITS + 5) * EYE_UI_NS
EYE_FROM_NS = (EYE_SKIP - 2) * EYE_UI_NS
EYE_MAX_STEP_PS = 50
EYE_FILE = "lane_eye_7u5.txt"
EYE_UI = 800e-12
BITS = ROOT / "tests" / "cases" / "prbs7.txt"
LANE_EYE = ROOT / "benches" / "lane_eye.py"
# the cells that $SIGNOFF_NETLIST holds in place of the fixture's own includes
NETLIST_CELLS = ("rx_frontend", "limiting_amp")
FROM_NETLIST = ("$ROOT/spice/rx_frontend.spice", "$ROOT/build/limiting_amp.spice")


class LaneDeckError(RuntimeError):
    """The fixture or the netlist can't make the lane's session deck."""


def netlist_cells(netlist):
    """Names of the subcircuits that a netlist file defines."""
    names = set()
    for line in Path(netlist).read_text(errors="replace").splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt":
            names.add(w[1].lower())
    return names


def fixture_text(root=ROOT, pdk_root=None):
    """benchlib/lane.spice with $ROOT and $PDK_ROOT resolved and without its
    includes of the front end's macro and the LA (the netlist holds them)."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    out, dropped = [], []
    for line in FIXTURE.read_text().splitlines():
        w = line.split()
        if len(w) == 2 and w[0].lower() == ".include" and w[1] in FROM_NETLIST:
            dropped.append(w[1])
            continue
        out.append(line.replace("$ROOT", str(root)).replace("$PDK_ROOT", pdk_root))
    missing = [f for f in FROM_NETLIST if f not in dropped]
    if missing:
        raise LaneDeckError(f"{FIXTURE} no longer includes {', '.join(missing)}")
    return "\n".join(out)


def deck_text(header, netlist, root=ROOT, pdk_root=None):
    """The session's deck: models, cells, the lane fixture, the PRBS7 light
    (mean iavg, extinction 5, dark at iavg = 0) and a unit ac current into
    the photodiode node; every trim pin, iavg and cal at 0 to start."""
    have = netlist_cells(netlist)
    lost = [c for c in NETLIST_CELLS if c not in have]
    if lost:
        raise LaneDeckError(f"{netlist} defines no {', '.join(lost)}")
    return "\n".join([
        "* lane trim session: rx_lane in the dark or under PRBS7, trim pins, cal and light as parameters",
        f".include {header}",
        f".include {netlist}",
        ".param iavg=0 er=5",
        ".param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0",
        ".param tpd=0 tpdt=1 tcal=0",
        "* operating points by Newton and then source stepping: the lane's took a",
        "* gmin-stepping homotopy every time (about 3.8 s at ss_cold), source",
        "* stepping about 1 s, to the same la_out (7 digits, ss_cold, cal high and low)",
        ".option gminsteps=0",
        fixture_text(root, pdk_root),
        f".include {PATTERN}",
        "Bpd 0 pd i = 2*iavg/(er+1) * (1 + (er-1)*v(pat))",
        "Rpat pat 0 1meg",
        "Iac 0 pd dc 0 ac 1",
        ".end",
        "",
    ])


class Lane:
    """The lane as a tester sees it: set a code and cal, read la_out."""

    def __init__(self, session):
        self.s = session

    def set(self, sign, magnitude, cal, iavg=0.0):
        self.s.alter(**pins(sign, magnitude), tcal=cal, iavg=f"{iavg:g}")

    def read_cal(self, sign, magnitude):
        """v(la_outp, la_outn) in mV with cal high, dark: the trim's reading."""
        self.set(sign, magnitude, 1)
        return self.s.op_value(LA_OUT_MV)

    def dark(self, sign, magnitude):
        """cal low, dark: (la_out mV, the LA's input mV, midband gain,
        dout V at the end of 100 ns from the operating point)."""
        self.set(sign, magnitude, 0)
        la_out = self.s.op_value(LA_OUT_MV)
        la_in = self.s.op_value(LA_IN_MV)
        gain = self.s.value(f"ac lin 1 {F_MID:g} {F_MID:g}", GAIN_MID, "trim_gain")
        dout = self.s.value("tran 1n 100n", "v(dout)[length(v(dout)) - 1]", "trim_dout")
        return la_out, la_in, gain, dout

    def eye_wave(self, sign, magnitude):
        """cal low, PRBS7 at 7.5 uA: write dout, la_out and vdd_la of the
        measured window to EYE_FILE (time, v(dout), time, v(la_outp, la_outn),
        time, v(vdd_la)), the lane eye bench's columns."""
        self.set(sign, magnitude, 0, EYE_IAVG)
        self.s.send(f"destroy all\ntran 10p {EYE_STOP_NS:g}n {EYE_FROM_NS:g}n {EYE_MAX_STEP_PS}p\n"
                    f"let trim_vla = v(la_outp) - v(la_outn)\n"
                    f"wrdata {EYE_FILE} v(dout) trim_vla v(vdd_la)")


def run(deck, command=("ngspice",), cwd=None, log=None):
    """Trim one lane; return (Result, dark figures, operating points read).
    With `log`, every command and ngspice's answer is written there."""
    s = Session(deck, command=command, cwd=cwd)
    try:
        with s:
            lane = Lane(s)
            result = trim_search.search(lane.read_cal)
            dark = lane.dark(result.sign, result.magnitude)
            lane.eye_wave(result.sign, result.magnitude)
    finally:
        if log is not None:
            Path(log).write_text("".join(f">>> {c}\n{a}" for c, a in s.log))
    return result, dark, s.count


class EyeError(RuntimeError):
    """The 7.5 uA eye's waveform can't be measured."""


def _lane_eye():
    """The lane eye bench's measurement (benches/lane_eye.py) as a module."""
    spec = importlib.util.spec_from_file_location("lane_eye_measure", LANE_EYE)
    if spec is None or not LANE_EYE.is_file():
        raise EyeError(f"the lane eye measurement {LANE_EYE} is missing")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def eye_opening_ui(path):
    """dout's horizontal eye at vdd_la/2, in UI, from EYE_FILE, measured as
    the lane eye bench measures it (benches/lane_eye.py): 0 on a missed or
    extra edge or a wrong bit; a file it can't read raises EyeError."""
    mod = _lane_eye()
    try:
        bits = mod.read_bits(BITS)
        figures = mod.measure(Path(path), bits, EYE_UI, 0, skip=EYE_SKIP)
    except mod.EyeError as e:
        raise EyeError(str(e)) from None
    return figures["dout_eye_ui"]

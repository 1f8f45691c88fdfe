"""The trim session's circuit."""
from pathlib import Path

from . import search as trim_search
from .session import Session

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benchlib" / "frontend.spice"
OFFSET_MV = "(v(outp) - v(outn)) * 1000"
# average photocurrents at which the trimmed offset is read for the
# datasheet (Design review of the rx_frontend plan, lesser finding 2)
IAVG_UA = (30, 100, 300)


def deck_text(header, netlist, root=ROOT):
    """The session's deck: models, cells, the fixture with $ROOT resolved,
    the photocurrent, every trim pin and iavg at 0. The fixture is the
    whole-circuit benches' (rx_frontend behind the photodiode, loaded by the
    LA's input, the 20 uA reference, the trim pins as static levels through
    1 kohm); tm0..tm4, ts and iavg are deck parameters."""
    fixture = FIXTURE.read_text().replace("$ROOT", str(root))
    return "\n".join([
        "* trim session: rx_frontend in the dark, trim pins and photocurrent as parameters",
        f".include {header}",
        f".include {netlist}",
        ".param iavg=0",
        ".param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0",
        ".param tpd=0 tpdt=1 acdd=0",
        fixture,
        "Ipd 0 pd dc {iavg}",
        ".end",
        "",
    ])


def pins(sign, magnitude):
    """alterparam values of the six trim pins for a setting."""
    p = {f"tm{b}": (magnitude >> b) & 1 for b in range(trim_search.BITS)}
    p["ts"] = sign
    return p


class Frontend:
    """The circuit as the tester sees it: set a code, read the outputs."""

    def __init__(self, session):
        self.s = session
        self.iavg = 0.0

    def read(self, sign, magnitude):
        """v(outp) - v(outn) in mV at a setting: alterparam, reset, an operating point."""
        self.s.alter(**pins(sign, magnitude), iavg=f"{self.iavg:g}")
        return self.s.op_value(OFFSET_MV)

    def read_light(self, sign, magnitude, iavg_ua):
        """The same reading at an average photocurrent, then back to the dark."""
        self.iavg = iavg_ua * 1e-6
        try:
            return self.read(sign, magnitude)
        finally:
            self.iavg = 0.0


def run(deck, command=("ngspice",), cwd=None, log=None):
    """Trim one sample; return (Result, {iavg_ua: trimmed offset mV},
    operating points read). With `log`, every command and ngspice's answer
    is written there, whether or not the session succeeds."""
    s = Session(deck, command=command, cwd=cwd)
    try:
        with s:
            fe = Frontend(s)
            # search in the dark, then read the result lit
            result = trim_search.search(fe.read)
            lit = {i: fe.read_light(result.sign, result.magnitude, i) for i in IAVG_UA}
    finally:
        if log is not None:
            Path(log).write_text("".join(f">>> {c}\n{a}" for c, a in s.log))
    return result, lit, s.count

"""Macro view tests: the Verilog view's ports against the SPICE top."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice" / "rx_frontend.spice"
VIEW = ROOT / "views" / "rx_frontend.v"

# the integrator's directions, port by port
DIRECTIONS = {"in": "input", "outp": "output", "outn": "output", "iref": "input",
              "m0": "input", "m1": "input", "m2": "input", "m3": "input", "m4": "input",
              "s": "input", "pd": "input", "vdd": "inout", "vss": "inout"}


def spice_ports(path, name="rx_frontend"):
    """The ports of `.subckt name` in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{path}: no .subckt {name}")


def verilog_ports(path, name="rx_frontend"):
    """The ports of module `name` in a Verilog file (ANSI header): [(direction, port)]."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{name}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise ValueError(f"{path}: no module {name}")
    ports, direction = [], None
    for item in m.group(1).split(","):
        words = item.split()
        if not words:
            raise ValueError(f"{path}: an empty port in module {name}")
        if words[0] in ("input", "output", "inout"):
            direction = words[0]
        if direction is None:
            raise ValueError(f"{path}: port {words[-1]} has no direction")
        ports.append((direction, words[-1]))
    return ports


def check(spice, view):
    """Raise AssertionError unless the view has the SPICE top's ports, in its order."""
    want = spice_ports(spice)
    got = [p for _, p in verilog_ports(view)]
    assert got == want, f"view ports {got} differ from the SPICE top's {want}"


def test_view_matches_spice_top():
    check(SPICE, VIEW)


def test_view_directions():
    assert verilog_ports(VIEW) == [(DIRECTIONS[p], p) for p in spice_ports(SPICE)]


def _garble(tmp_path, edit):
    path = tmp_path / "rx_frontend.v"
    path.write_text(edit(VIEW.read_text()))
    return path


def test_fails_on_a_missing_port(tmp_path):
    view = _garble(tmp_path, lambda t: re.sub(r"\n\s*input\s+wire\s+m2,[^\n]*", "", t))
    with pytest.raises(AssertionError):
        check(SPICE, view)


def test_fails_on_two_ports_swapped(tmp_path):
    view = _garble(tmp_path, lambda t: t.replace("wire outp,", "wire @@,").replace("wire outn,", "wire outp,").replace("wire @@,", "wire outn,"))
    assert "wire outn,   // differential output, positive" in view.read_text()
    with pytest.raises(AssertionError):
        check(SPICE, view)


def test_fails_on_no_module(tmp_path):
    view = _garble(tmp_path, lambda t: t.replace("module rx_frontend", "module rx_frontend_x"))
    with pytest.raises(ValueError):
        check(SPICE, view)


def test_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(SPICE, tmp_path / "none.v")
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "none.spice", VIEW)


def test_fails_on_a_spice_port_missing(tmp_path):
    spice = tmp_path / "rx_frontend.spice"
    spice.write_text(SPICE.read_text().replace(" pd vdd vss", " vdd vss", 1))
    with pytest.raises(AssertionError):
        check(spice, VIEW)
